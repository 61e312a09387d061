# d2s_buf: inputs at a static level

Seen: the .op of the scratch deck (no latch resolution) put c, d, out and the INVx4 input all at
about 0.34-0.40 V, 140 uA from the supply per buffer, because every stage of a self-biased chain
rests at its trip point when the input does not move.

Cause: AC coupling makes the first stage sit at its trip point for any static input, and each
following inverter has nearly the same trip point.

Fix: the weak cross-coupled pair after stage 2 resolves c and d to within 0.1 V of the rails, so
stage 3 and the INVx4 rest at a rail. Measured in benches/blocks/d2s_buf.sp (cases off: inputs at
vdd; mid: inputs at the stand-in's common mode) at tt: 57 uA per buffer, out at 0.70 V (or 0 V,
whichever way the latch falls). What remains is stage 1 at its trip point and stage 2 held by the
latch; a supply switch in the macro would be needed for zero current with en low.
