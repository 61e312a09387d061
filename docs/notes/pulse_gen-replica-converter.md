# pulse_gen: the differential-to-CMOS step of the replica delay

## Seen: the pulse start came 330 ps late
First cut of the ring-tracking pulse_gen (scratch deck, tt): each tap (a replica stage's two
outputs) into a pseudo-differential converter (one inverter per side, a weak cross-coupled pair,
one inverter per side), the pulse start taken from the side that falls and the end from the side
that rises. The start came 330 ps after the stage's crossing, the end before it: no pulse.
Cause: a replica stage driven by a single edge switches fully; its falling output settles slowly
towards its low level (0.29 V at tt), and an inverter with its trip point near 0.35-0.39 V is
reached only at the end of that tail. The weak pair could not pull the two sides together.
Fix: every edge is taken from the output that rises at the reference's rising edge; the
converter's other side is a twin inverter that only balances the load.

## Seen: taps with different edges did not cancel
Second cut: pulse start at one 1/16 stage, end at a faster stage (1.5 and 2.5 times the current on
the same band copy), clock at a heavier stage. The pulse came out 20 to 27 ps wider than the
stages' crossings apart (tt), and clk_bb against the pulse centre moved by 10 ps from tt to ss.
Cause: the rising output passes the inverter's trip point before the differential crossing, by
an amount that grows with the edge's duration; stages with different loads or currents have
different edges, so the three converters' delays differ, and the trip point against the stage's
levels differs by corner.
Fix: the start, end and clock taps are phase interpolators of one size, one load (a 1/8 band copy
each) and one current, so their edges match and the converters' delays cancel in the width (width
minus crossings apart: 1.9 ps at tt) and in the clock's place. The fraction of the stage delay is set
by how the interpolator's tail is split between its two input pairs.
