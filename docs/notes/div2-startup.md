# div2: slow start from zero at ss with Rb = 400 kohm

Seen (benches/blocks/div2.sp, ss, 4 GHz, tran uic from all nodes at 0, Rb = 400 kohm): the
48-cycle window that starts 8 input cycles after t = 0 still held 25 div2 edges instead of 24
(and the window from cycle 4 held 23); tt and ff were exact from cycle 8 and from cycle 4 (ff).

Cause: from zero, node a must charge to the trip point through Rb; Rb*(Cc + node) is ~1.3 ns at
ss (rscale = cscale = 1.2), several input cycles, before stage 1 sees clean crossings.

Fix: Rb = 200 kohm (time constant halved). With the replica bias the smaller Rb costs nothing at
low input rates: a decaying input moves the clocks towards the rest state, never to an active
edge. Result (same deck, ss, 4 GHz, uic): every stage holds its count from input cycle 4 on (28,
14, 7 edges of div2, div4, div8 from cycle 4 to 60); the mean periods read 1.994/3.996/7.997 input
periods from cycle 4 (first edges still settling in phase) and 2.000/3.998/7.997 from cycle 12.
The bench now reads the mean period between the first and last edge of a window rather than a
bare count, after a count at a window's end had been thrown off by an edge one time step from it.
