# CI failed: the doubled-wire-load lock run at ff -20 C stopped by a wall-clock limit

## Seen
The CI run of commit 43983fd (fresh clone, CI=true, 6624 s, 717.4 core-minutes) ended in SIGNOFF
FAIL (`make: *** [Makefile:21: signoff] Error 1`). Its log as kept showed only the pending list and
the make line, so the failing check was found by rerunning the benches one at a time with the same
configuration, in fresh clones of that commit (`signoff sim signoff/ilcm.toml BENCH --corner C`,
which builds the same decks as the sign-off run, on a machine whose 8 cores carried 9 to 12 jobs):
- loop tt: locked = 1 by every sub-condition, spur -42.75 dBc, power 3.55 mW, step_error_pct 7.04 %
  (settled flag at cycle 72, window 73 to 104, the step at 104, done at 114 of 116): the same
  figures as the standalone run of the same preset (build/loop/tt_v, docs/notes/model-agreement.md),
  so lock_tt, reference_spur_tt and model_agreement_tt pass;
- model tt and ff: bw 0.870 and 1.108 MHz, pm 83.8 and 78.9 deg, cold start 2.73 and 3.41 us,
  jitter 2.04 and 2.22 ps (estimates): the four held rows pass;
- wire2x tt (three jobs), ss (three jobs): every range row met, locked = 1 at tt, 0 at ss (pending);
- flow, reset, logic, monitor: every row met;
- wire2x ff: the jobs at ff -20 C (the corner's own temperature, which also runs the range part)
  exited 1 with `subprocess.TimeoutExpired` on the lock run's ngspice (lock/lock_57_573.sp), so the
  range rows at ff -20 C (range_low_wire2x, range_high_wire2x, band_overlap_wire2x, none of them
  pending) had no value there: "not measured", a failure, the sign-off's FAIL.

## Cause
benches/blockmeas.py run_ngspice gave every ngspice run a wall-clock limit of 1800 s. The lock run
at ff (100 ns free, then 6 + 32 reference cycles at 200 MHz: about 290 ns at the ff step cap of
3.5 ps) costs about 17 core-minutes on an idle core and more than 30 minutes of wall time on a
machine with every core busy. A limit by seconds depends on the machine's load; the project's
limits are by count.

## Fix
No wall-clock limit on those ngspice runs (each transient ends at its own stop time, a count of
cycles) nor on the model's two runs from the model and loop benches (model/run_step.sh and
model/run_cold_start.sh, bounded by the model's own +max_cycles); the sign-off bounds each bench as
a whole with its [[bench]] minutes (wire2x 120). Commit after 43983fd: "Benches: no wall-clock
limit on ngspice and model runs".
