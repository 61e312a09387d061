# div2: operating point of three dividers would not solve; a reset from en

Seen: with the stand-in, three div2 and the kit buffer, ngspice's operating point failed ("Timestep
too small; trouble with node rp", NaN on every node) at tt as soon as the third div2 or the kit buffer
was added. Found with scratch op-only decks (first cell version, then the next). Later cell
versions solved at tt and ss by source stepping only, never at -20 C (tt and ff), and the operating
point of the whole macro failed at -20 C (ff and tt), so the block deck and the loop started from
uic or nodesets.

Cause: AC coupling puts each side's first inverter at its trip point at DC, and the first version
repeated that trip point through a matched second inverter, so ck and ckb sat at mid-rail. The
C2MOS toggle flip-flop with both clocks at mid-rail is a three-stage ring at its unstable mid-rail
point. With the second inverters skewed, the clocks rested 54 and 69 mV from the rails, but the
slave and its keeper still formed a latch with two stable states and a mid-rail one behind a
high-gain first stage at its trip point: a DC problem with several solutions and little to steer
Newton to one of them, worst in the cold (more gain).

Fix: a reset from en (port order inp inn outp outn en vdd vss). en low pulls the replica's node t
to vdd (a pull-up, with the replica's diode connection opened by a pass gate), so both input
nodes sit at vdd and both first inverters' outputs at vss; the second stage is a NOR (ck side, with
enb) and a NAND (ckb side, with en), which force ck low and ckb high; a 1-fin NMOS pulls q to vss.
Every node then sits at a rail, the state is unique (q = 0, qb = 1, x = 0, outp = 0, outn = 1),
and no device conducts. The operating point is solved in that state and en is released in the
transient, as a real power-up does. No nodeset and no uic is used any more.

Results (benches/blocks/div2.sp, schematic, the chain of three div2 on the transistor stand-in; each
point an operating point with en low, en released at 0.2 ns through a kit buffer):

| corner, temp | op in reset | divides 3-5 GHz | range divided (grid 1-8 GHz) | ratios from cycle 8 after release | en low, input running | en low, static input | rest ck / ckb (en high, static) |
|---|---|---|---|---|---|---|---|
| tt 25 C | solves | all 5 points | 1-8 GHz | 2 / 4 / 8 | 0 output transitions in 9 ns, 7.2 nA | 6.6 nA | 0.109 / 0.577 V |
| ff -20 C | solves | all 5 points | 1-8 GHz | 2 / 4 / 8 | 0 transitions, 1.6 nA | 0.96 nA | 0.091 / 0.606 V |

(The other corners and temperatures: see the table of docs/notes/div2-reset-corners.md.)

From cycle 4 after the release div8 still reads one edge short at tt (ratio 7.84), as the start
from zero did before: the input nodes settle through Rb*C from vdd to the trip point in a few input
cycles. The macro's operating point in reset: benches/blocks/macro_op.sp, see
docs/notes/div2-reset-corners.md.
