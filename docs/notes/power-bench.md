# Power by block: the power bench, its first run and its figures

## What it runs
`python3 benches/power.py CORNER` (make power CORNER=...; build/power/CORNER/power.json),
standalone, not in the sign-off run, schematic. The deck is generated from the macro's own
netlist: every instance of ilcm_analog (ip/ilcm_analog.sp) and of ring_osc inside it
(ip/ring_osc.sp) gets its vdd pin on a node of its own, fed through a 0 V source; the instance
lines are the file's own. The blocks' sum must equal the whole supply's current within 0.1 % +
1 nA (ilcm_analog's instances against vdda; ring_osc's parts against xring's source), and every
instance's current must be read from the run. The rest is the loop bench's: its loads, ibias
mirror (on a bench supply of its own), the reference through two kit inverters, the kit tie cells
on the static pins, the DAC pins too: the code is static (no logic, no tracking). The injected ring
at the loop's band and trim and the DAC code that the loop held (tt band 26, code 514, trim 13;
ss 9, 692, 0; ff 57, 543, 31), 20 ns free from the operating point (en high, den low, released at
100 ps; since commit 698e40c started from the same deck's with the macro unsplit, below), 6 reference cycles to pull in, then every current averaged over 4 reference cycles, in
each of which the run must show 16 rising clk_i edges (counts_ok), else the bench fails.

## First run: the ring still pulling in
Seen (tt, bench code of commit a1a36a1): with the first reference edge at 3 ns and 4 cycles to
pull in, the window held 16 to 17 clk_i edges a cycle and the phase moved 38 % of a period p-p;
the bench failed on counts_ok (7.6 core-minutes). The supply figures were already those of the
later run (3547.5 against 3546.4 uW in all).
Cause: from the operating point (en high, the ring static) the ring's bias moves towards its
oscillating state over tens of ns (docs/notes/model-bench.md), so the free frequency drifts
while the injection pulls.
Fix: the loop bench's 20 ns of free run before the first edge and wire2x's 6 cycles to pull in
(commit 0c89f4f): 16 edges in every window cycle at tt and ss (phase 8.65 % p-p at tt, 0.50 % at
ss over the window: still pulling in at tt; the lock criterion's 32-cycle window is not run here).

## Figures (uW, schematic; the runs below)

| block | tt | ss | ff |
|---|---|---|---|
| ring_osc | 3292.3 | 3165.7 | 3574.3 |
| - ring_cell (4) | 2910.8 | 2804.3 | 3159.5 |
| - replica_bias | 369.6 | 348.6 | 401.9 |
| - tail_dac | 12.0 | 12.9 | 12.9 |
| - band_bank (4) | 0.0002 | 0.0002 | 0.0002 |
| d2s_buf (4) | 109.4 | 102.9 | 133.3 |
| d2s_dummy (4) | 68.1 | 61.1 | 93.0 |
| div2 (3) | 30.1 | 28.2 | 37.1 |
| div2_dummy (3) | 34.3 | 31.3 | 45.2 |
| pulse_gen | 5.91 | 6.03 | 5.75 |
| dcd (4) | 4.32 | 4.21 | 4.74 |
| bbpd (2) | 1.62 | 1.79 | 1.54 |
| and2_kit, xor2_kit, bbpd_dummy | 0.33 | 0.40 | 0.31 |
| whole supply | 3546.4 | 3401.7 | 3895.1 |
| sum of the blocks against it | -1.4e-6 % | -1.3e-6 % | -1.4e-6 % |
| ibias pin (uA, not in the supply) | 20.47 | 20.56 | 20.60 |

The ring's four cells take 82 % of the macro (tt; 81 % at ff), its replica bias 10 %; the output buffers and
their dummy input networks 5 %, the dividers and their dummies 1.8 %. The dummies draw what their
input networks draw: a buffer's dummy about 62 % of a real buffer at tt (the real one also has
stage 3, which drives the kit INVx4's input); the three dividers' dummies 34.3 uW against the
three dividers' 30.1 uW (the second and third dividers run at a half and a quarter of the ring's
frequency). At tt the whole supply is the loop bench's power row to 0.03 % (3.5464 against
3.5454 mW over its lock window, with tracking, in the CI-style run of commit 1e4962f).

Runs: tt `python3 benches/power.py tt`, the bench code of commit 0c89f4f (the record says "with
uncommitted changes": benches/datasheet.py, which this bench does not use, was being edited; it
went into commit 0cca01b), 13.1 core-minutes on one core; ss the same command at ss, bench code of
commit 0cca01b (benches/power.py as in 0c89f4f), 20.6 core-minutes. Both under nice on a machine
with every core busy. ff: `python3 benches/power.py ff`, bench code of commit 698e40c, 16.0
core-minutes on one core on a busy machine, after the fix below (its operating point's start).

## ff: the operating point did not solve; found, fixed, measured
Seen (`python3 benches/power.py ff`, bench code of commit 0cca01b, ff -20 C, band 57, code 543,
trim 31): "Transient op failed, timestep too small" after dynamic and true gmin stepping and source
stepping failed, "trouble with node pib" (the bench's ibias mirror), 0.45 core-minutes. Tried then
on copies of the generated deck, the operating point alone, one change each: the sparse solver
(failed, 7.8 core-minutes); the macro unsplit (failed); unsplit with the DAC pins on DC sources
instead of kit tie cells (solved); split with the DAC pins on DC sources (failed); that with gmin =
1e-10 (failed); split with the DAC pins as the loop bench drives them, a kit INVx1 each from a DC
level with an .ic on each pin (failed); split at the loop's start code 530 (failed).

Found (copies of the ff deck that the bench generates, cut to the transient's operating
point, KLU, one change each; about half a core-minute each):
- the generated deck as it is: failed as above (the failure reproduced);
- without the 0 V source between the ibias mirror and the pin: failed;
- the DAC pins driven as in the loop bench, an XSPICE dac_bridge into a kit INVx1 each, with the
  loop bench's .ic on both nodes: failed;
- the macro unsplit (the deck's xip an instance of ilcm_analog itself, with no 0 V sources in its
  supply; the tie cells on the DAC pins and everything else unchanged): solved, by source stepping
  after dynamic and true gmin stepping failed;
- the loop bench's own ff deck (the one of the CI-style run of commit c06bf94, cut the same way):
  solved the same way, by source stepping.
The earlier unsplit try above failed where this one solved; that deck was not kept, so what it had
besides is not known.
Cause: the 36 0 V sources in the supply (26 in ilcm_analog, 10 in ring_osc), which the loop bench's
deck does not have: with them this deck fails, without them (all else of this deck kept, though it
differs from the loop bench's deck in its DAC drive, reference source and ibias source too) it
solves as the loop bench's does. They change no node voltage and no current, but each adds a branch
equation, and from ngspice's zero start its gmin and source stepping no longer reach the solution
at ff -20 C, where the operating point (en high, den low) sits at the edge
(docs/notes/macro-op-cold.md). How the stepping's path differs inside was not traced.
Fix (benches/power.py, commit 698e40c): the bench first runs the same deck with the macro unsplit
(mode presolve, one time step) and reads the transient's operating point that ngspice prints; its
node voltages (2618 at ff) become the split deck's .nodeset, a start the deck states, from which
ngspice's Newton iterations solve the split deck's own operating point (no circuit changed, no
node held: ngspice holds a nodeset only in its first iterations). At ff the split deck's
operating point then took 5 iterations, no gmin or source stepping. Checked on the copies: the split
deck's operating point from that start lies within 41 uV of the unsplit deck's at every node, and
vdda's current 5.76982 against 5.76988 mA. The bench does this at every corner (one way to start);
the table reader fails on a missing or garbled table and on fewer than 1000 nodes.

Figures at ff (uW, schematic; the run of `python3 benches/power.py ff`, bench code of commit
698e40c, 16.0 core-minutes on one core on a machine with every core busy): the whole supply
3895.1 (the ring's cells 3159.5, its replica bias 401.9, its tail DAC 12.9, the four output buffers
133.3 and their dummies 93.0, the dividers 37.1 and their dummies 45.2, pulse_gen 5.75, the duty
detectors 4.74, the detectors 1.54, the kit AND2 and XOR2 and the detectors' dummies 0.31), the
blocks' sum -1.4e-6 % from it, the ibias pin 20.60 uA; 16 clk_i edges in every window cycle, the
phase 0.39 % of a period p-p over the window. The whole supply is the loop bench's ff power figure
to 0.03 % (3.8951 against 3.8963 mW over its window, with tracking and code 544 at its end, in the
CI-style run of commit c06bf94, where ff did not lock by the whole criterion).

Reruns of tt and ss with the same bench code (commit 698e40c, the start from the unsplit deck; `python3
benches/power.py tt`, then `ss`, one at a time on one core of a busy machine): the whole supply
the same to the last digit printed (tt 3546.42 uW, ss 3401.66 uW), every block as in the table
above to the digits it gives, 16 clk_i edges in every window cycle, the phase 8.65 % (tt) and 0.51 % (ss) p-p
over the window; 9.7 and 17.5 core-minutes. The start changes the operating point's path, not the
run 20 ns on. The standby mode (`python3 benches/power.py standby`, same commit, 0.72
core-minutes for the six) generates the same deck as before (compared as text) and gave the same
figures (1036.24 uA at ff 105 C the largest).

Not run: the doubled wire load, mismatch, the logic (ilcm_ctrl's power is the flow's), the
tracking loop (the code is static), other temperatures than each corner's own.

## On the steady start: the operating point from the balanced ring (2026-12-22)
Failure: with the ring's steady start (benches/ring_start.py: the 56 ring nodes held in the
operating point), the unsplit deck's operating point at tt failed after gmin and source stepping
("Timestep too small; initial timepoint: trouble with node pib", `python3 benches/power.py tt`, the
tree of commit 0e64c01). Tried on a copy of that deck: `.option gminsteps=0`, failed the same; the
deck without rshunt=1e10, solved after source stepping (chance, as the wire2x and quadrature decks'
operating points); the deck without the ring's .ic (the balanced ring), solved after source stepping;
the held deck with the balanced ring's 2,626 node voltages as .nodeset, solved directly.
Fix (benches/power.py power_mode): three operating points in turn, each the next one's .nodeset:
the balanced ring's, the held ring's (unsplit), the split deck's. Runs (schematic; bench code of
commit 21f9e3e for tt, 7ac5209 for ss and ff, the same power.py; standby from 0e64c01): tt 3545.4
uW, 16 edges a cycle, 0.155 % p-p, 4.0 core-minutes; ss 3401.3 uW, 0.160 %; ff 3894.4 uW, 2.47 %
(the same totals as their runs on the start without the balanced ring, whose operating points had
solved there); standby 1036 uW at most (ff 105 C), as before. The datasheet takes these runs.
