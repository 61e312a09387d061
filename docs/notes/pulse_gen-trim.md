# pulse_gen: the clk_bb delay trim

## Seen: a trim bank on a falling node behaved differently on the first edge
First cut: binary capacitors (0.2 fF unit x 1..16) from ck_g (the clock NAND's output, which
falls at the sampling edge) to inner nodes, each switched to vss by an NMOS. In the injection
deck's replay (pulse_gen alone, from its operating point) clk_bb came 2.2 ps later against the
pulse centre than in the ring run (steady state), and the pulse 3.9 ps narrower.
Cause: an off cell's inner node floats; when ck_g falls it is pushed ~0.6 V below vss, where its
"off" NMOS (gate at vss) conducts, so off cells loaded the node by an amount that depended on
the history of the node (first edge against steady state).
Fix: the bank sits on a node that rises at the sampling edge (ckt, after one inverter): an off
cell's inner node then moves between vss and below vdd, its switch stays off, no junction is
forward-biased.

## Seen: binary capacitors lost their ratio at the small bits
Second cut: binary capacitors (0.22 fF unit) with 2^k-fin switches on clk_bb: steps from 0.12 ps
(bit 0) to 0.51 ps (bit 4) at tt, 0.197 ps/LSB over the range (deck injection, replay part).
Cause: every inner node carries its wire load (0.15 fF x cscale) and its switch's junction, which
do not scale with the bit, so an off small bit still loads the node through its capacitor.
Fix: 31 unit cells (one capacitor, one 1-fin switch, one wire load each), bit k driving 2^k of
them: steps 0.355 to 0.376 ps at tt, 0.369 ps/LSB (cut = 0.36 fF, deck injection, replay part).
