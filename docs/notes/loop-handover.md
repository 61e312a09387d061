# Loop: the hand-over from acquisition to tracking (the time-based gear replaced)

## Why
The transistor loop bench at tt (benches/loop.py) needed 112 reference cycles: acquisition until 3
sign changes among the last 20 decisions (at least 20 cycles), a gear of 4 halvings x 4 cycles,
then the tracking gain (1/16 LSB a cycle) walking the 6 to 14 LSB that the gear left from the
detector's balance while the settled flag waited for sign changes. The goal: the specification's
whole lock criterion (benches/measure.py lock_verdict) in at most 65 cycles in all, so the settled
flag by about cycle 20 after the first reference edge (20 + 32 + 10 + the reset).

## The rule (rtl/ilcm_handover.sv, used by ilcm_seq's ACQ state and by ilcm_loop_core)
As first built (hold 1, back 3, TRK_MIN 3); the section "The hold that ends at the pull-in's end"
gives the present hold 4, back 4, TRK_MIN 4.
- hold: ACQ_HOLD = 1 cycle with gain 0;
- acquisition at GAIN_ACQ = 3 LSB a cycle (R_GAIN_ACQ 3072, 2048 before);
- a sign change of the synchronised decision after fewer than ACQ_BLIND = 5 one-sided decisions is
  the start's pull-in ending (the injection pulls the phase for several cycles, and the decisions
  follow it, not the frequency error): the integrator is loaded back with the code the acquisition
  started from (once), undoing the moves the pull-in made, and acquisition goes on;
- the first sign change after at least 5 one-sided decisions is the turn: the integrator
  (rtl/ilcm_track.sv's new load port) takes the code of ACQ_BACK = 3 cycles before, and tracking at
  GAIN_TRK starts on the next edge (ilcm_seq: TRK, lk_run high, the lock flag after LK_GOOD = 2
  balanced windows as before; a slewing window goes back to ACQ);
- the bench's settled flag (ilcm_loop_core): TRK_MIN = 3 cycles at the tracking gain after the
  load, and MIN_TOGGLES = 1 sign change among the last HIST = 16 decisions (the turn is one): the
  flag rises on the 4th edge after the load (benches/loop.py HIST, MIN_TOGGLES, TRK_MIN = 16, 1, 3;
  16, 2, 6 before).
GEAR (state 11), GEAR_STEP, ilcm_acq_bal, ACQ_HIST and ACQ_TOGGLES are gone.

## The model study
`bash model/run_loop_model.sh +mode=handover +kdac=0.372e6 +fref=250e6 +code0=512.3` (model; the
logic is rtl/ilcm_loop_core.sv with the package's values, around model/ilcm_ring_bb_model.sv with
the transistor loop's latency: two synchroniser flops, the accumulator, the code read half a cycle
later; Kdac 0.0093 % of 4 GHz a code, as measured on the tt loop deck; DAC lag 0). Each start: the
preset 4, 5 or 6 LSB (plus 0.3) either side of the balance, the first edge's phase +-0.25, 0.30,
0.35 of an output period, beta 0.3 to 0.7: 180 starts a view. The run is judged as lock_verdict
judges the transistor run (the window the 32 cycles after the flag's edge; medians; settled from 4
cycles before the window; start at least 4 LSB from the window's median). Views: 0 and 1 one lock
point with the linear pull (noiseless, 0.5 ps rms at the detector); 2 and 3 two lock points a
period (the macro's injection and XOR, docs/notes/loop-two-lock-points.md) with a sinusoidal pull,
weak near the unstable point between them. Icarus gives the same lines as Verilator.

| view | flag by cycle (worst) | criterion met | window's code more than 2 LSB from the balance |
|---|---|---|---|
| 0 one point, noiseless | 20 | 180 of 180 | 144 of 180 |
| 1 one point, 0.5 ps | 20 | 180 of 180 | 143 of 180 |
| 2 two points, noiseless | 20 | 168 of 180 | 160 of 180 |
| 3 two points, 0.5 ps | 20 | 168 of 180 | 163 of 180 |

View 0 by beta ("opposite": the start's pull-in reads against the frequency error; 18 starts a
row; flag: the settled flag's cycle; settle: lock_verdict's settle index):

| beta | pull-in | flag | settle | settled before window | start_dac_ok | window code - balance (LSB) |
|---|---|---|---|---|---|---|
| 0.3 | with | 16 | 12 | 18 | 18 | -9.7 .. +9.7 |
| 0.3 | opposite | 13 .. 14 | 9 .. 10 | 18 | 18 | -14.3 .. +14.3 |
| 0.4 | with | 15 | 11 .. 12 | 18 | 18 | -6.7 .. +6.7 |
| 0.4 | opposite | 13 .. 20 | 9 .. 17 | 18 | 18 | -11.3 .. +11.3 |
| 0.5 | with | 14 .. 15 | 11 .. 12 | 18 | 18 | -4.7 .. +4.7 |
| 0.5 | opposite | 19 .. 20 | 16 .. 17 | 18 | 18 | -4.7 .. +4.7 |
| 0.6 | with | 14 | 10 | 18 | 18 | -3.7 .. +3.7 |
| 0.6 | opposite | 18 | 14 | 18 | 18 | -3.7 .. +3.7 |
| 0.7 | with | 13 .. 14 | 9 .. 10 | 18 | 18 | -2.7 .. +2.7 |
| 0.7 | opposite | 16 .. 17 | 12 .. 13 | 18 | 18 | -2.7 .. +2.7 |

View 2: flags 13 to 20, settle 9 to 17, except the 12 misses, all at beta 0.3 from +-0.25 of a
period (the unstable point between the two lock points): the ring stays there, slips 2 or 3 times,
the turn is taken during a slip, and the loop settles only from cycle 49 or 50.

What the criterion does not show: at beta 0.3 and 0.4 the loaded code lies 5 to 14 LSB from the
detector's balance (one lock point; up to 22 with two): a pull-in that lasts longer than the hold
and the 5 blind decisions gives a turn that is no turn, or the turn comes late. The window passes
because it is judged against its own median, and the code walks back at the tracking gain (2 LSB
over the window, about 1.6 ps of phase at 0.78 ps a code). Settings that land nearer the balance
cost time: ACQ_HOLD 5, ACQ_BLIND 3, ACQ_BACK 4, GAIN_ACQ 2048 left the code more than 2 LSB off in
28 of 180 starts (view 0), with flags up to cycle 24 and 40 starts missing the criterion (a flag
after cycle 20 or start_dac_ok 0). Other settings tried (scratch builds of the same study, -G):
holds 0 to 6, blind counts 2 to 5, back-offs 2 to 5, GAIN_ACQ 2048 and 3072, TRK_MIN 2 to 5;
with hold 3, blind 5 and GAIN_ACQ 3072, back-off 4 and TRK_MIN 2 missed the settled-before-window
condition in every start of view 0, back-off 4 and TRK_MIN 3 in 72 of 180.

## Cold start on the model (the product's logic, reset values)
`bash model/run_cold_start.sh tests/cases/FILE` (model, test parameter files), before (the gear) ->
now: model_params_fref200.txt 715 -> 728 cycles, 3.59 -> 3.65 us; model_params_typ.txt 748 -> 825,
3.00 -> 3.31 us; model_params_fref300.txt 787 -> 776, 2.63 -> 2.60 us; model_params_offset_neg.txt
716 -> 837, 2.87 -> 3.36 us. All within 5 us.
`python3 benches/model.py tt` (the model bench: block runs on transistors at tt, schematic, then the
model; tree of commit 40cc067, 19.6 core-minutes): cold start 929 cycles, 3.726 us (band 26, code
471; 2.73 us with the gear, CI fdd9c23), within 5 us; tracking bandwidth 0.808 MHz and phase
margin 84.5 deg as before (the tracking gain is unchanged); the blocks gave beta_early 0.344,
beta_late 0.455, Kdac 0.381 MHz/LSB. ss and ff were not run.

## Tests run (tree of this note's commit)
`bash tests/rtl/run.sh` (300 passed, 0 failed: tb_ilcm_handover new, tb_ilcm_track and
tb_ilcm_seq_acq with the hand-over's checks, the lint clean), `make unit` (810 passed),
`make datasheet-check`, `python3 tests/rtl/slips.py` on the 8 slips whose files changed (8 caught),
and `python3 benches/logic.py`: 14 cases, 2 failures, both in the new case handover (below); the 13
cases before pass. With tests/faults/band_search_compare.patch in a copy (before the new case):
59 failures, caught.

## Listed misses: the logic bench's case handover (with hold 1 and back 3; it passes with the present rule)
`python3 benches/logic.py --case handover` (model, model_params_typ.txt, trim 16, settling code
513.31): presets 5 LSB above and below it, the ring started at its seeded phase and half an output
period later. From the seeded phase the turn came 8 and 13 cycles into ACQ with the code 510 and
518 a cycle after it (3.3 and 4.7 LSB off). From half a period later the turn came 8 and 9 cycles
in with the code 528 and 521 (14.7 and 7.7 LSB off): FAIL against the case's 6 LSB. In all four
the lock flag came within 200 cycles and the mean code over 256 cycles after it was within 0.4 LSB
of 513.31 (the lock detector's slewing windows sent the loop back to ACQ, and the next turn was
nearer). Cause: from the other lock point the pull-in's decisions last longer than the hold and the
5 blind decisions, so the first turn is the pull-in's, as at beta 0.3 and 0.4 in the study. Open:
a hand-over that tells the pull-in from the turn (not built).

## Not run
No transistor loop run with the new logic (benches/loop.py at any corner): the hand-over figures
above are the model's. benches/model.py at ss and ff was not run.

## Flow
`FLOW_CORES=1 python3 benches/flow.py` (routed, tree of commit 40cc067, 34.6 CPU minutes): setup
slack 0.670 ns slow, 1.180 ns fast; hold slack 0.052 ns slow, 0.022 ns fast (5 % derate); 0 route
violations (CI fdd9c23: 0.649, 1.171, 0.051, 0.022 ns). The study has no DAC lag (tau_dac) and no
detector offset; its pull-in is the linear or sinusoidal model's, not the transistors' (docs/notes/
loop-deck-drift.md: the decisions followed the pull-in for 4 to 9 cycles at tt). No logic bench
case for the hand-over from either lock point was added (benches/logic.sv is unchanged).

## The hold that ends at the pull-in's end
Finding: in a transistor loop run at tt with the rule before commit 4cb8383 (benches/loop.py tt,
hold 1, back 3; its log is not committed) the decisions followed the start's pull-in for
6 cycles, the turn was taken on the pull-in's end, and the loaded code lay 15 LSB from the balance.

Rule now (commit 4cb8383): the hold lasts at most ACQ_HOLD = 4 cycles and ends early at the first
sign change of bb_sync from its cycle ACQ_HOLD_MIN = 3 on (cycles counted from 0; the first cycles
hold the synchroniser's reset value); ACQ_BACK = 4; the bench's settled flag TRK_MIN = 4 cycles
after the load (benches/loop.py; ilcm_loop_core's default is 4 too). ACQ_BLIND 5, the one reload,
GAIN_ACQ 3 LSB a cycle are as before. With HOLD 4 and HOLD_MIN 3 the earliest early end is after
cycle 3, which is the hold's full length: the early end does not act at the chosen setting (it
acts at holds 5 and 6 below). tests/rtl/tb_ilcm_handover.sv checks both (an instance with HOLD 6).

The sweep: the model's hand-over study (`bash model/run_loop_model.sh +mode=handover +kdac=0.372e6
+fref=250e6 +code0=512.3`, model, one Verilator build a setting with -GHV_HOLD, -GHV_BACK,
-GHV_TRK_MIN, HOLD_MIN the package's 3; rtl of commit 4cb8383). 180 starts a view; "off" is the
window's code more than 2 LSB from the balance; "not settled": lock_verdict's settled-before-window
missed; "dac": start_dac_ok 0; a flag after 22 makes the run longer than 65 cycles (done = flag +
43).

| hold | back | TRK_MIN | view 0 flag at beta 0.3 / 0.4 / 0.5 / 0.6 / 0.7 | not settled, view 0 | flag > 22, view 0 / all views | off, view 0 (worst LSB) | dac, all views | worst flag |
|---|---|---|---|---|---|---|---|---|
| 4 | 4 | 3 | 18-24 / 17-21 / 17-19 / 16-17 / 16-17 | 72 | 16 / 33 | 48 (4.7) | 52 | 24 |
| 5 | 4 | 3 | 19-24 / 18-21 / 18 / 17-18 / 16-18 | 69 | 12 / 65 | 38 (4.7) | 63 | 24 |
| 6 | 4 | 3 | 20-24 / 19-21 / 18-19 / 17-19 / 16-19 | 67 | 12 / 79 | 32 (4.7) | 44 | 25 |
| 6 | 3 | 3 | as hold 6, back 4 | 0 | 12 / 79 | 120 (7.7) | 0 | 25 |
| 6 | 5 | 3 | as hold 6, back 4 | 72 | 12 / 79 | 60 (3.3) | 203 | 25 |
| **4** | **4** | **4** | 19-25 / 18-22 / 18-20 / 17-18 / 17-18 | 0 | 18 / 85 | 48 (4.7) | 52 | 25 |
| 5 | 4 | 4 | 20-25 / 19-22 / 19 / 18-19 / 17-19 | 0 | 18 / 125 | 38 (4.7) | 63 | 25 |
| 6 | 4 | 4 | 21-25 / 20-22 / 19-20 / 18-20 / 17-20 | 0 | 18 / 142 | 32 (4.7) | 44 | 26 |
| 4 | 4 | 5 | 20-26 / 19-23 / 19-21 / 18-19 / 18-19 | 0 | 30 / 124 | 48 (4.7) | 43 | 26 |
| 5 | 4 | 5 | 21-26 / 20-23 / 20 / 19-20 / 18-20 | 0 | 24 / 155 | 38 (4.7) | 53 | 26 |
| 6 | 4 | 5 | 22-26 / 21-23 / 20-21 / 19-21 / 18-21 | 0 | 26 / 179 | 32 (4.7) | 40 | 27 |

Chosen: hold 4, back 4, TRK_MIN 4. TRK_MIN 3 misses the settled-before-window condition in about
70 of 180 starts, TRK_MIN 5 costs a cycle of every flag; back 3 leaves the code up to 7.7 LSB off,
back 5 fails start_dac_ok in 203 starts; holds 5 and 6 bring the code nearer the balance (32 to 38
starts off against 48) at later flags. The default build of the study (model/tb_loop_model.sv with
the package's values, HV_HOLD_MIN 3, HV_TRK_MIN 4) gives the same 720 case lines as the sweep's
hold 4, back 4, TRK_MIN 4 (run on this note's commit; Icarus and Verilator agree). Open: at beta
0.3 the flag comes by cycle 25, so 18 of the 36 starts of view 0 run 66 to 68 cycles, past the
65-cycle aim.

With the present rule (tree of this note's commit):
- `python3 benches/logic.py` (model): 16 cases, failures = 0; case handover 0 of 16 failed: the
  code a cycle after the turn 510, 512 (seeded phase) and 510, 518 (half a period later) against
  the settling code 513.31 (3.3, 1.3, 3.3, 4.7 LSB off; 14.7 and 7.7 before from the other lock
  point), turns 12 to 17 cycles into ACQ. With tests/faults/band_search_compare.patch in a copy:
  59 failures, caught.
- `bash model/run_cold_start.sh tests/cases/FILE` (model), hold 1 and back 3 -> now:
  model_params_fref200.txt 728 -> 699 cycles, 3.65 -> 3.51 us; model_params_typ.txt 825 -> 710,
  3.31 -> 2.85 us; model_params_fref300.txt 776 -> 808, 2.60 -> 2.70 us;
  model_params_offset_neg.txt 837 -> 728, 3.36 -> 2.92 us. All within 5 us.
- `bash tests/rtl/run.sh`: 372 passed, 0 failed. `python3 tests/rtl/slips.py sat_swap
  div16_tied_low` (the slips on the changed files): 2 caught.
- `make unit`: 861 passed, 19 failed, the same 19 as on commit 4cb8383: all in
  tests/test_loop_bench.py and tests/test_loop_presets.py, from benches/loop.py (lock_need_cycles
  still reads the gear's GEAR_STEP; no preset basis for ss and ff), left open there.
Not run: no transistor loop run with the present rule (benches/loop.py at any corner), no
benches/model.py, no flow; the figures above are the model's.
