# Loop bench: its cost on one core, and what sets it

All figures are ngspice's CPU time of one run on one core (one thread), on the shared machine
(8 cores, most of them busy with other runs, which inflates CPU time somewhat); schematic
(transistors).

## The deck before (NB = 5, ND = 8, the boosted pulse_gen, commit a30f81c)
46 minutes of one core at tt for 58 reference cycles: 9.7 s a simulated ns at a 2.9 ps step
(about 750 transistors, 170 of them bench kit cells).
- Step 2.9 ps -> 5.1 ps: the first 5 ns of the tt deck took 42 s at 2.9 ps (1752 time points) and
  29 s at 5.1 ps (1014 points); 13 ns at 5.1 ps took 75 s (2620 points, 5.8 s a ns, 29 ms a
  point). Why the larger step now converges: docs/notes/loop-timestep.md (the junction areas).
- Tolerances do not buy time: reltol 2e-3, and reltol 2e-3 with vntol 10 uV and abstol 0.1 nA,
  gave the same 1746 time points and the same CPU time within 5 % as the defaults (8.3 ns of the
  tt deck of the fixed interface, 4.97 ps).

## The deck of the fixed interface (NB = 6, ND = 10, NT = 5)
- Bench kit cells: the band and trim presets, en and inj_en come from one kit tie cell a pin (13
  cells, 26 devices) instead of a BUFx2 each; the DAC pins from one kit INVx1 each (the logic's
  output stage) instead of a BUFx2; the reset goes to the logic's bridge without a buffer. The
  bench then holds 122 kit devices instead of 170, and the macro about 740 (it grew with the
  10-bit DAC, the div2 enables and the dummies).
- Measured: 8.3 ns at tt (band 32, code 512, trim 16, 4.97 ps) in 63 s: 1746 time points, 4.4
  Newton iterations a point, 36 ms a point, 7.6 s a simulated ns, about 30 s a reference cycle
  (805 points a cycle at 50.3 points an output period, whatever the corner's fref).
- A 40-cycle run of the whole bench (logic, bridges, the reference blend; tt models, band 32, code
  512, trim 16, fref 230 MHz so that the ring at that band locks; 5.1 ps): 17.8 minutes of one core
  (sim_minutes), 35527 time points, 30 ms a point, 26.7 s a reference cycle.
- A whole run of the bench (settled flag, 32-cycle window, step, 16 cycles, stop on done; tt
  models, band 32, preset 509, trim 16, first reference edge at 472 ps, fref 228.1 MHz so that the
  ring at that band locks): it stopped on the done flag after 59 reference cycles (269 ns) in 35.0
  minutes of one core (sim_minutes; 37.9 wall), 53054 time points, 40 ms a point, 36 s a
  reference cycle on the loaded machine. Not locked (see docs/notes/loop-settled-flag.md).
- Idle time cut: the first reference edge at 0.3 ns (was 1 ns), the reset released before it,
  tracking from the third reference edge; the run stops on the logic's done flag instead of a
  fixed length.

## What the lock criterion itself costs (the open part)
The run must start at least 4 LSB from where it settles, and the product's tracking gain
(R_GAIN_TRK = 80, 80/1024 LSB a reference cycle) moves the code by at most 0.078 LSB a cycle:
- to within the +/-2 LSB of the criterion: at least 26 cycles; to the settling code, where the
  decisions start to alternate (the logic's settled flag): at least 51 cycles, plus the loop's
  latency of 3 to 4 cycles;
- then the 32 cycles of the window and about 10 to 16 cycles of the step response.
So a run is at least 26 + 4 + 32 + 10 = 72 reference cycles with a perfect settled flag, about
100 with the flag that the logic can compute (decisions alternating), i.e. 36 to 50 minutes of one
core at about 30 s a cycle. The target of 25 minutes a corner is not met with this deck: it needs
either half the cost a time point (about half the devices) or a faster first approach than the
tracking gain (the product's acquisition gain, R_GAIN_ACQ = 2048, slews 4 LSB in 2 cycles but
then dithers by several LSB, which the tracking gain needs 50 or more cycles to take out).

## Where the time of the tt run goes (the run of commit b3d58df, rerun on the tree of d42149e)
Cycles by phase (its loop.json as then plotted in docs/plots/lock_tt.png, and the notes of those runs;
schematic): the ring free for FREE_NS = 20 ns before the first edge (5 reference cycles of
simulated time, no pre-run at tt); cycles 0 to 2 before tracking starts (the reset's synchroniser
and TRK_WAIT); held at the other lock point B for about 10 cycles while the code walked the wrong
way (471 -> 459); the slip, then the acquisition walking the code up at 2 LSB a cycle to about 515
by cycle 38, with three more slips on the way (the ring outside the injection's hold range); the
dither and the gear (5 halvings x 4 cycles) to about cycle 60; settled by the criterion's
tolerances from cycle 65; the settled flag (8 cycles at the tracking gain, 2 changes in 16) about
cycle 72; the window 73 to 105; the step and 8 cycles: 116 at most. CI's run of that state cost
58 core-minutes at tt (about 29 core-seconds a reference cycle on a busy machine, the model's
block runs included).
A cycle, measured on this tree (scratch copies of the tt deck, 12 ns each: three reference cycles
from 2.19 ns, one core, the machine's 8 cores all busy): at the 4.2 ps cap 2947 time points (982 a
reference cycle; 952 of them are what the cap alone gives, the rest come at the sources' and the
bridges' breakpoints: the cap pins the step), 4.2 Newton iterations a point, 187 core-seconds
(63 ms a point on this loaded machine, against 30 to 40 ms in the runs above); at T_out/50.3 =
4.97 ps (the frequency rule alone) 2514 points, 165 core-seconds (12 % less), with no stop in those
12 ns. A 20 ns pre-run of the free ring: 100 s for 6 ns (1451 points).
The model's blocks beside the transient: 10.9 core-minutes on this machine (two 4.5 ns free runs,
the injection deck's free run and 9 pulses; 3.5 to 6.3 on the earlier machine) and 0.9 for the
model's build and run.

## A shorter run tried: a start 0.40 of a period late of lock, 8 LSB above, acquisition 1024 and 2
Seen (`LOOP_RUN_SUFFIX=_c1 LOOP_PRESET='{"dac": 522, "lock_delay_ps": 145.0, "start_ui": 0.38}'
python3 benches/loop.py tt`, standalone, schematic, the tree of commit 89044f6 with rtl/ilcm_pkg.sv
at R_GAIN_ACQ 1024 and GEAR_STEP 2 (docs/notes/loop-acq-gear.md), the settled flag after 2 cycles
at the tracking gain, 12 cycles after the step): the pre-run placed the first edge at 20.1198 ns;
locked = 0: counts_ok 1, code_ok 1 (514 to 515, median 514), start_dac_ok 1 (8 LSB), start_phase_ok
1 (0.395 of a period), but phase_ok 0 (2.31 % p-p) and settled_before_window 0 (settled from cycle
33, the window's first); spur -45.4 dBc, 3.55 mW; the step: k = 0 .. 10 on transistors -20.49
-14.48 -9.37 -5.29 -2.40 -0.98 0.06 0.76 1.13 1.19 1.38 ps, model (read at clk_i, 0.625 of the
pull) -20.86 -15.40 -11.17 -7.88 -5.34 -3.37 -1.84 -0.65 0.01 0.22 0.27, step_error_pct 11.77 %
(the largest difference at k = 4; the same over k = 0 .. 6); done after 76 reference cycles;
80.65 core-minutes (10.9 of them the model's block runs, the pre-run's 20 ns about 5 more; 79650
time points) against the 116 cycles of the run before.
Where it went (per cycle, from the logic's progress lines and loop.json): the ring, fast at code 522,
drifted early through A at cycle 3 without being held, passed B slowly (cycles 8 to 13, not held),
came back onto A from its late side and was held from cycle 19 at code 516 to 517; the acquisition
ended at the 20-decision minimum, the tracking gain from about cycle 30, the flag at 32, the window
33 to 64. Cause of the miss: after the code's swing (519 at cycle 21) the phase came back from
-10.6 ps only slowly at a constant code (-7.6 ps at cycle 30, -4.4 at 33, -1.3 at 40, +1.3 at 58):
the ring sits on A's early side, where the pull is weak (beta_early 0.225 in this run's block
measurement), a time constant of about 4.5 cycles, so a flag 2 cycles after the tracking gain
opened the window on the tail of that recovery. From cycle 39 on the phase stayed within 3 ps.
The same start at a 4.97 ps step (`LOOP_PRESET='{"dac": 522, "ref_delay_ps": 119.791,
"max_step_ps": 5.0}'`, the same first edge) went another way from cycle 14: held at B with the code
walking down (522 -> 512 by cycle 27), stopped by hand: a start late of A that passes B ends where
it does by small differences, so it is no preset for a run that must lock by count.
What a later flag would have done, read off this run (its detector decisions sampled just before
each reference edge, from the waveforms; the transient up to the flag does not depend on the flag):
the decisions were one-sided ("early") from cycle 19 to 48, "late" from 49 to 60, "early" again from
61: the tracking gain's limit cycle of about one LSB takes some 30 cycles a half, so the flag's rule
of 2 sign changes in the last 16 decisions holds at cycle 32 (with the gear's dither still in the
history) and then not again until about cycle 62. With 8 cycles at the tracking gain the flag would
have risen at about 62 (done at about 107, no shorter than the run that locked); a flag on the count
of cycles at the tracking gain alone (about 10) would open the window at about 40, where this run's
phase stayed within 2.8 ps (1.1 % of a period) up to its step at 65, settled from cycle 33.
A start 4 LSB closer (`LOOP_RUN_SUFFIX=_x1 LOOP_PRESET='{"dac": 518, "lock_delay_ps": 145.0,
"start_ui": 0.38, "ref_delay_ps": null, "max_cycles": 24}'`, the same tree, stopped by hand after 13
cycles) went the same way: the progress lines' phase (reference to div8, modulo a period) read 137,
108, 66, 43, 26, 14, 1, 217, 184, 167, 159, 154, 150 ps (the run above: 137, 103, 61, 39, 22, 5, 234, 196,
171, 159, 154, 146, 138): through A at cycle 5 to 6 without being held and on towards B, so the
ring's drift through A is not set by the code's 4 LSB.
Not done (no time for a full run): the run with the flag on its count alone (about 85
cycles to done), and a start whose path does not pass B. The tree keeps the preset, gains and flag of the run that locked (code 471, 2048 and 4, 8
cycles), with 10 cycles after the step and 116 at most: 12 and then 16 cycles after the step were
chosen first (so that the comparison reaches both responses' settling), and at this machine's
speed each cycle costs about 50 core-seconds of CI's longest job; the run with 12 showed both
settled from k = 7 (docs/notes/model-agreement.md), so 10 suffice (docs/notes/ci-time.md).

## The settled flag's rule, read off the CI-style run of commit 1e4962f
Data: that run's tt, ss and ff run folders (build/signoff/ilcm/spec/loop/CORNER of a CI-style clone
of commit 1e4962f; schematic; the loop deck and the logic of this tree but for the flag's count).
Method (scratch scripts, not in the tree): the waveforms' ref pin and v(bb) edges (bb without
hysteresis: the detector's partial swings at the slips, up to 0.38 V at tt, cross the adc
bridge's vdd/2 and count) fed as a timed stimulus into rtl/ilcm_loop_core.sv in Icarus, the state
printed after each reference edge. The replay gives back every progress line's DAC code and settled
flag of all three runs (tt 114, ss 99, ff 69 cycles, no difference), so the logic's own state
(synchronised decisions, gear, cycles at the tracking gain, sign changes in its history) is known
for every cycle. The transient up to the flag does not depend on the flag, and up to the step
(reference edge 105 at tt) not on where the window lies: so for a flag at edge f the window is
edges f+1 to f+33, and measure.lock_verdict, mean_power and spur_lines of this tree, run on the
same waveforms, give the whole criterion there.
tt, the logic's history: acquisition ended by ilcm_acq_bal at edge 46 (sign changes of the
synchronised decision after edges 38, 43, 45), the gear from 47, the tracking gain from 63 (the
last gear changes of sign after 61 and 63), then one-sided decisions until 91: at the tracking gain
the loop's limit cycle takes some 30 cycles a half, so once there no rule on the decisions can say
more than the last changes of the gear did. The ring sat at the other lock point (B) from cycle 0
to 57 but for cycles 38 to 46 (phase 0.45 to 0.55 of a period from the final lock), went to A at
cycle 58 and was pulled in (phase from the final delay: 111.7, 76.0, 55.1, 33.2, 15.8, 8.0, 4.5,
2.8, 1.7 ps at cycles 59 to 67): within 2 % of a period (5 ps) from cycle 65, the code within 2 LSB
from long before. The criterion wants that from at least 4 cycles before the window's first, so a
flag at edge f needs f >= 65 + 3 = 68: no rule can gain more than 4 cycles over the flag at 72.
The criterion for a flag at each edge (window f+1 .. f+33):

| flag at | window | locked | phase p-p | code (median, dev) | settled from (needed by) | spur | power |
|---|---|---|---|---|---|---|---|
| 64 | 65..97 | 0 | 2.40 % | 513, 1 | 65 (61) | -42.49 dBc | 3.545 mW |
| 66 | 67..99 | 0 | 1.26 % | 513, 1 | 65 (63) | -42.75 | 3.545 |
| 67 | 68..100 | 0 | 1.13 % | 513, 1 | 65 (64) | -42.84 | 3.545 |
| 68 | 69..101 | 1 | 1.07 % | 513, 1 | 65 (65) | -42.92 | 3.545 |
| 69 | 70..102 | 1 | 1.03 % | 513, 1 | 65 (66) | -42.99 | 3.545 |
| 70 | 71..103 | 1 | 0.91 % | 513.5, 0.5 | 65 (67) | -43.06 | 3.545 |
| 72 (the run) | 73..105 | 1 | 0.83 % | 514, 1 | 65 (69) | -42.75 | 3.545 |

16 clk_i edges in every window cycle in each row; the start 42 to 43 LSB and 0.476 of a period from
lock in each. The row of 72 gives back the run's own figures.
The rule taken: the one of the tree with TRK_MIN = 6 (was 8): the gear at the tracking gain, 6
cycles at it, and 2 sign changes in the last 16 decisions. The flag then rises on the 7th edge
after the one that reaches the tracking gain: at tt on edge 70, which leaves every condition with
margin (settled 2 cycles before the criterion needs it, phase 0.91 % against 2 %, code 0.5 LSB
against 2). Why 6 and not a count fitted to this run: a decision reaches the code 3 cycles later and
the detector sees the new code one cycle after that (the criterion's own margin of 4), so 4 cycles
at the tracking gain are the least after which every code step of the gear's larger gains has
reached the ring; the 2 more are margin. What the count cannot see is a slip late in the gear, as
at tt (the ring's pull-in from B ended 2 cycles after the tracking gain); the criterion measures it
and a flag too early shows as not locked. Predicted for the run of this tree: locked = 1 with the
row of 70 above, the step at edge 102 and done 10 cycles later, 2 reference cycles fewer than the
run of commit 1e4962f.
ss and ff (the same replay of their runs): the tracking gain from edge 39 at both; the last sign
change of the synchronised decision after edge 22 (ss) and 25 (ff), so from edge 38 (ss) and 41 (ff)
the last 16 decisions hold none: the code still slews at the tracking gain, one-sided (ss 697 to 701
over cycles 33 to 98, ff 543 to 545), and the flag with 2 sign changes in 16 rises in neither run
for any TRK_MIN of at least 1 (a count of cycles at the tracking gain alone, 10 say, would raise it
at edge 50 on both slewing loops). So the rule leaves both runs as they are: no flag, the transient
to their hard maximum (ss 100, ff 70 cycles), no window after a flag and no step. What the rule's 2
sign changes rest on is that a slewing loop's decisions are one-sided, the rule of ilcm_acq_bal.

## Three candidate runs side by side (2026-12-20; standalone, schematic, tt, the tree of commit eb64d0a)
All three with the settled flag after 6 cycles at the tracking gain (the rule above), started
15:20 to 15:23 UTC on the shared machine (8 cores, 9 to 12 runs on them: 0.6 to 0.8 of a core a
run at first).
- Flag only (`LOOP_RUN_SUFFIX=_fa python3 benches/loop.py tt`, the model's blocks beside the
  transient as in CI): see the next section.
- The flag and a 4.97 ps maximum step (T_out/50.3; `LOOP_RUN_SUFFIX=_fb LOOP_BLOCKS_AFTER=1
  LOOP_PRESET='{"max_step_ps": 5.0}'`): stopped with "Timestep too small" at 156.3 ns, cycle 34, in
  the pulse: a failed run, not taken (docs/notes/loop-timestep.md, "tt at T_out/50.3").
- The flag and a start 11 LSB below the held code instead of 43 (`LOOP_RUN_SUFFIX=_fc
  LOOP_BLOCKS_AFTER=1 LOOP_PRESET='{"dac": 503, "ref_delay_ps": null, "lock_delay_ps": 145.0}'`:
  the bench's pre-run placed the first edge at 20.1276 ns for a start half a period from lock_delay
  145 ps, at the other lock point B as in the preset): the ring left B at once (progress-line phase
  162, 149, 137, 123, 93, 60, 47 ps at cycles 0 to 6, then 30 to 39 ps), was held at A from about
  cycle 6 while the acquisition walked the code down from 503 to 479 (cycle 20) and back, the
  acquisition and the gear over by about cycle 44 (the code 488 to 489 from cycle 33); then the code
  crept at the tracking gain (489 to 490 over cycles 39 to 59, the phase steady at 55 to 57 ps
  against 44 to 50 ps where the run of commit 1e4962f held its lock), its decisions one-sided, so
  the flag (2 sign changes in 16 decisions) had not risen by cycle 59. Stopped by hand at cycle 59
  (16:35 UTC, 56.6 core-minutes of ngspice and about 4 for its pre-run), since no flag after cycle
  about 60 could reach its done flag in the time left and it held the core that the flag-only
  run needed. Not locked, not measured (no waveforms: the bench writes them at the transient's end).
  What it shows: from 11 LSB below, the ring reaches A within 6 cycles (against 58 from 43 LSB
  below), and the acquisition ends by cycle 24; but it then ends on A's late side with the code
  still creeping at the tracking gain, where the flag correctly waits, and what follows is a
  limit cycle of the tracking gain (some 30 cycles a half), not a settled window by a count.
  A start closer in code is the lever with the most cycles in it (some 30 of the 58 to A); it needs
  a run to its end, with the flag's wait on the tracking gain's creep seen there.

## The flag-only run: the prediction held; taken
Run: `LOOP_RUN_SUFFIX=_fa python3 benches/loop.py tt` (standalone, schematic, build/loop/tt_fa,
the bench code of commit eb64d0a: the tt preset, TRK_MIN = 6; the model's blocks beside the
transient). The settled flag rose at cycle 70 and the step came at edge 103 (window 71 to 103), as
predicted; locked = 1 by the whole criterion: 16 clk_i edges in every window cycle, phase 0.83 % of
a period p-p (0.91 % predicted; the transient after the flag differs from the earlier run's in its
time steps only), code median 513.5 within 0.5 LSB, settled from cycle 65 (needed by 67), started
42.5 LSB and 0.476 of a period from lock; spur -43.05 dBc (-43.06 predicted), 3.545 mW (as
predicted). The step: transistors -20.78 -14.86 -9.44 -5.97 -3.45 -2.33 -1.30 -0.75 -0.45 ps at k =
0 to 8, model -20.90 -15.48 -11.29 -8.06 -5.56 -3.63 -2.14 -1.00 -0.18; settled from k = 6
(transistors) and 7 (model), the comparison over k = 0 to 8 covers both; step_error_pct 8.46 %
(limit 20 %). Done after 112 reference cycles.
Before and after (a design change of the bench's logic: both figures; schematic, tt):

| | the CI-style run of commit 1e4962f (TRK_MIN 8) | the run above (TRK_MIN 6) |
|---|---|---|
| flag, window | 72, 73..105 | 70, 71..103 |
| reference cycles to done | 114 | 112 |
| time points | 117134 | 115166 (1.7 % fewer) |
| cost on one core | 114.2 core-minutes (CI's load) | 104.7 core-minutes (103.8 the transient, 6.7 the blocks beside it; 9 to 12 runs on 8 cores) |
| phase p-p, code, settled from | 0.83 %, 514 +- 1, 65 | 0.83 %, 513.5 +- 0.5, 65 |
| spur, power | -42.75 dBc, 3.55 mW | -43.05 dBc, 3.55 mW |
| step_error_pct | 7.04 % (largest at k = 2) | 8.46 % |

The costs come from different loads of the machine and do not compare by themselves; the time
points do: 1.7 % fewer, two reference cycles of some 50 core-seconds each at CI's load.
The ss and ff runs are unchanged by the rule (see above): no flag in either history.

## Two more starts near lock, 6 LSB below and 0.30 of a period late: neither held (2026-12-21)
Runs (standalone, schematic, tt, the tree of the loop branch after commit fd3b783, the model's blocks
after the transient): `LOOP_RUN_SUFFIX=_e1 LOOP_BLOCKS_AFTER=1 LOOP_PRESET='{"dac": 508,
"ref_delay_ps": null, "lock_delay_ps": 145.0, "start_ui": 0.30, "max_cycles": 100}' python3
benches/loop.py tt` (the pre-run placed the first edge at 20.1673 ns), and the same with
`"free_ns": 40.0` (e2: the ring free for 40 ns before the first edge, so that its bias has settled
further; free_ns is a preset key added for this). The aim: a run of about 90 cycles instead of 112,
the start on A's late side, where the pull is strong, with a slow code against the early drift of
the unsettled bias.
Seen (progress lines, cycle:code:phase_ps; A holds about 45 ps, B about 170 ps in these lines):
- e1: 108, 70, 45, 31 (through A at cycle 2 to 3 without being held), then 101, 88, 199, 211, 226,
  80, 29, 12, 0, 237, ..., and held at B from cycle 17 (166 to 170 ps, the code walking 500 -> 510 ->
  505 on B's inverted decisions), as the preset's own run was for 58 cycles;
- e2: 110, 84, 59, 45 (through A again), 106, 123, 1, 188, 163, 179, 10, 38, 96, 160, 139, 131: no
  lock point held in 16 cycles with 40 ns free.
Both stopped by hand (e1 at cycle 24, e2 at 15; about 18 and 12 core-minutes). Cause: from a start a
quarter period or more from A the ring crosses A within 3 cycles with the acquisition gain's code
swings (2 LSB a cycle) behind it, and where it lands (A, B or neither) turns on small differences, as
the earlier starts showed; the start distance the criterion asks for leaves it half way to B. Not
taken: the tt preset stays the one that locked (112 cycles). The lever left is the loop itself (an
injection that holds over more than a quarter period: the pulse and detector redesign of docs/notes/pulse_gen-tracking-2.md), not the
start.
