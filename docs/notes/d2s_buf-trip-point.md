# d2s_buf: duty pulled toward the first stage's trip point

Seen: with 2 NMOS / 2 PMOS fins in the resistor-fed-back first stage, the scratch copy of the block
bench gave 49.1 % duty at out at tt for 3.2, 4.0 and 4.8 GHz alike (the same percentage at each
frequency, so not a fixed rise/fall delay difference).

Cause: Rf forces the average of the first inverter's output to equal its input bias. That output
is clipped near the rails, so its average is duty * vdd; with the trip point at 0.48 vdd the bias
settles a few mV above the trip point and the duty moves about halfway toward 48 %.

Fix: 2 NMOS / 3 PMOS fins. A self-biased inverter of that ratio sits at 0.497-0.516 vdd over
tt/ss/ff and -20/25/105 C (scratch .op sweep); benches/blocks/d2s_buf.sp at tt then gave
50.2-50.6 % at the nominal stand-in swing.
