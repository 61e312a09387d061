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
100 ps), 6 reference cycles to pull in, then every current averaged over 4 reference cycles, in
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

| block | tt | ss |
|---|---|---|
| ring_osc | 3292.3 | 3165.7 |
| - ring_cell (4) | 2910.8 | 2804.3 |
| - replica_bias | 369.6 | 348.6 |
| - tail_dac | 12.0 | 12.9 |
| - band_bank (4) | 0.0002 | 0.0002 |
| d2s_buf (4) | 109.4 | 102.9 |
| d2s_dummy (4) | 68.1 | 61.1 |
| div2 (3) | 30.1 | 28.2 |
| div2_dummy (3) | 34.3 | 31.3 |
| pulse_gen | 5.91 | 6.03 |
| dcd (4) | 4.32 | 4.21 |
| bbpd (2) | 1.62 | 1.79 |
| and2_kit, xor2_kit, bbpd_dummy | 0.33 | 0.40 |
| whole supply | 3546.4 | 3401.7 |
| sum of the blocks against it | -1.4e-6 % | -1.3e-6 % |
| ibias pin (uA, not in the supply) | 20.47 | 20.56 |

The ring's four cells take 82 % of the macro (tt), its replica bias 10 %; the output buffers and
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
with every core busy. ff: not measured (below).

## ff: the operating point does not solve
Seen (`python3 benches/power.py ff`, bench code of commit 0cca01b, ff -20 C, band 57, code 543,
trim 31): "Transient op failed, timestep too small" after dynamic and true gmin stepping and source
stepping failed, "trouble with node pib" (the bench's ibias mirror), 0.45 core-minutes. Tried on
copies of the generated deck, the operating point alone, one change each: the sparse solver
(failed, 7.8 core-minutes); the macro unsplit (ilcm_analog itself, no 0 V sources; failed); unsplit
with the DAC pins on DC sources instead of kit tie cells (solved); split with the DAC pins on DC
sources (failed); that with gmin = 1e-10 (failed); split with the DAC pins as the loop bench
drives them, a kit INVx1 each from a DC level with an .ic on each pin (failed); split at the loop's start
code 530 instead of 543 (failed).
Cause: not found. The macro's operating point with en high at ff -20 C is the hard one of the
design (docs/notes/macro-op-cold.md: with the dividers running it does not solve at all) and sits
at the edge here: unsplit it solved once the tie cells on the DAC pins gave way to DC sources, split
it did not, at code 543 or 530. The loop bench's ff deck solves it, with its reference through a
blend source (this deck: a pulse source) and no 0 V sources in the supply.
Not fixed in this round: ff has no power by block (signoff/pending, power-by-block). Untried: the
operating point solved at 25 C with the temperature stepped to -20 C before the transient, and the
split deck with the DAC pins on DC sources under the sparse solver.

Not run: the doubled wire load, mismatch, the logic (ilcm_ctrl's power is the flow's), the
tracking loop (the code is static), other temperatures than each corner's own.
