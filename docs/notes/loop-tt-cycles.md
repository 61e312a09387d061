# The tt loop in about 61 reference cycles: where they go, and the runs that set the presets

Runs here are standalone `python3 benches/loop.py CORNER` in a worktree of the integration branch
(schematic view, one ngspice process each, run folders build/loop/CORNER_hN), on a machine running
5 to 8 other jobs, so their core-seconds a cycle are those of a loaded machine.

## Run tt_h1 (hand-over with a 1-cycle hold; not kept)
Start 512, 0.3 of a period late of lock point B. The decisions read early for 6 cycles while the
injection pulled the ring to the other lock point (the code went 512 -> 494 at 3 LSB a cycle); the
sign change at the pull-in's end was taken as the turn and the code of 3 cycles before, 503, was
loaded: about 15 LSB below the balance, a walk of 240 cycles at the tracking gain. Stopped at cycle
13. Cause: a hold shorter than the pull-in. Fix: the hold (rtl/ilcm_handover.sv, ACQ_HOLD 4) and
the loop model's sweep (docs/notes/loop-handover.md).

## Run tt_h2 (hold 4, back 4, TRK_MIN 4; preset 512, +0.26 of lock point A)
- Cycles: hold to cycle 6, acquisition 515 -> 527 (cycles 7 to 11), the turn at cycle 12 loaded
  515 (the code of 4 cycles before), the settled flag at cycle 17, the window 18 to 49, the step
  at 49, done at 59: 59 reference cycles in all (the 112-cycle run before: 3 reset, 10 at the
  other lock point, 28 of slew, 8 to the end of acquisition, 16 of gear, 7 of TRK_MIN, 33, 10).
- The code held 515 from cycle 12 to the end (516 once): the detector's balance at trim 9 lies
  2.65 LSB below the free ring's 16 fref code 517.65.
- Figures: phase 1.02 % p-p, code within +-1 LSB, spur -47.8 dBc, power 3.55 mW, start 0.273 of a
  period from the lock reached; locked = 0 on three parts:
  - counts_ok 0 (15 and 17 edges in two cycles): lock point A puts the clk_i edge 2.3 ps after the
    reference pin's edge, and the window's 2.1 ps of wander moved it across that edge;
  - start_dac_ok 0: 512 is 3 LSB from the 515 held;
  - settled_before_window 0: the settle index counts edges (benches/measure.py settle_index), so
    it came after the last 15/17 cycle (44).
  - The model's side of the step: the model settled within 5 % of the step only from k = 10, past
    the 10 cycles run after the step (no step_error_pct).
- Cost: 55.0 core-minutes for the pre-run and 59 cycles (about 53 core-seconds a cycle, loaded).
- Fixes taken into the presets (benches/loop.py): 510 (5 LSB from 515), STEP_CYCLES 12, max_cycles
  from the logic's floor (57) plus a margin, and the counts: first a start from lock point B (its
  edge mid-cycle), then, when that start went to A (below), trim 16 to move A's edge later.

## The CI-style run of commit 98f88ad (tt from +0.27 of lock point B at 510; stopped at cycle 13)
The decisions read early from the end of the hold (code 510 -> 489 over cycles 7 to 13) and the
logic's phase trace moved 127 -> 171 ps: the ring was pulling in to A from its early side, as in
tt_h1, so B's late reach is short of 0.27 in the closed loop (0.31 in a fixed-code run at 512).
The run was stopped. The preset went back to A's late side (+0.26) with trim 16 (the product's
reset value, 1.12 ps from the injection's null in tt_h2's step-model blocks), which moves A's locked
edge about 3.5 ps later, off the reference pin's edge.

## Runs ss_h2 and ff_h2 (the presets before that fix; stopped)
- ss from 716: acquisition carried the code down to 662 (the detector's null lies beyond the trim
  at ss, so its balance is far from 16 fref); settled flag at cycle 36; stopped at cycle 57 (code
  663) to free the machine for the CI-style run, which reruns it.
- ff from 555: turn at cycle 12, code 558 held, settled flag at cycle 17; stopped at cycle 29.
  555 is 3 LSB from 558: the ff start is now 553.

## Not run
The presets as changed (tt trim 16 from +0.26 of A at 510, ff 553, STEP_CYCLES 12) before the
CI-style run, which is their first run; the shift of A's edge and of the balance code with the trim
are estimates from tt_h2's step-model blocks.

## The CI-style run of commit 20e4907 (tt: trim 16, from +0.26 of A at 510)
- Cycles: hold to cycle 6; acquisition 510 -> 525 (cycles 7 to 11), in which the ring slipped
  forward through its other lock point (the logic's phase trace 177 -> 4 -> 8 -> 149 ps over cycles
  6 to 9) and pulled in to lock point B (trace 43 to 45 ps from cycle 13; clk_i 132.3 ps after the
  reference pin's edge, mid-cycle); the turn at cycle 12 loaded 513; settled flag at 17; window 18
  to 49; step at 49; done after cycle 60: 61 reference cycles in all.
- The code held 513 (514 in 8 cycles of the window): at trim 16 the balance lies 2 LSB below
  trim 9's 515, not above it as estimated.
- Figures: counts 16 in every cycle, phase 0.87 % p-p, code within +-1 LSB, settled from cycle 13
  (5 before the window), start 1.77 output periods from the lock reached (followed with the edge
  counts through the slip), spur -43.0 dBc, power 3.55 mW, step_error_pct 12.3 % (k = 0 to 10;
  both responses settled from k = 7). locked = 0 on start_dac_ok alone: 510 is 3 LSB from 513.
- Cost: 48.5 core-minutes (transient and pre-run; 8.0 more for the model's blocks beside it), 61
  cycles, about 45 core-seconds a cycle on a machine running the whole sign-off.
- Fix: the start 508, 5 LSB below 513 (code_lock 513 from this run). The slip during acquisition
  is the acquisition gain's kicks on a start 0.24 of a period from B's early edge; it is measured,
  not assumed away (start_phase_ui follows it), and it is left open here.

## Run tt_h4 (the landed preset: trim 16, from +0.26 of A at 508; tree of commit 20e4907)
`LOOP_PRESET='{"dac": 508}' LOOP_RUN_SUFFIX=_h4 python3 benches/loop.py tt`, beside the CI-style run.
- The same path as the CI-style run: hold to cycle 6, acquisition 508 -> 523, the ring slipping
  forward to lock point B during it, the turn's load at 514, the settled flag at cycle 18, the
  window 19 to 50, the step, done: 62 reference cycles in all.
- locked = 1: counts 16 every cycle, phase 0.89 % p-p, code 513 +- 1, start 5 LSB and 1.77 output
  periods (followed through the slip) from the lock reached, settled from cycle 14; spur -43.9 dBc,
  power 3.55 mW, step_error_pct 5.0 %. docs/plots/lock_tt.png and step_tt.png are drawn from it.
- Cost: 51.7 core-minutes (pre-run and transient; the model's blocks 7.8 beside it).
- Open: the slip in acquisition (the acquisition gain's kicks on a start near B's early edge).

## Run tt_t5 (the same preset on a regenerated start table, since undone; tree of commit e3c8b93)
`LOOP_RUN_SUFFIX=_t5 python3 benches/loop.py tt`, with one wire2x and one quadrature run beside it
for part of its time: the ring start's snapshot 1/16 of a period after stage 0's crossing (tried and
not kept, docs/notes/ring-steady-start.md), and the pre-run places the first edge from the ring's own phase,
so the start is the same distance from lock point A as before.
- The same path again: hold to cycle 6, acquisition 508 -> 526 with the slip forward to lock point B
  (trace 180 -> 0 -> 4 -> 149 ps over cycles 7 to 10), the turn's load at 514 (cycle 13), the settled
  flag at cycle 18, the window 19 to 50, the step, done: 62 reference cycles in all.
- locked = 1: counts 16 every cycle, phase 0.90 % p-p, code 513 +- 1, start 5 LSB and 1.77 output
  periods from the lock reached, settled from cycle 14; spur -43.9 dBc, power 3.55 mW,
  step_error_pct 10.5 % (k = 0 to 10; settled from k = 5 and 7).
- Cost: 37.2 core-minutes (the transient and pre-run 36.6, the model's blocks 5.7 beside them), 33.6
  minutes of wall time, 63944 time points: about 36 core-seconds a cycle on a lightly loaded machine.
