# CI time: a missed aim

Aim: CI (`bash .ci/run` in a fresh clone) within 30 minutes on this machine, and within about 200
core-minutes for a later machine with 2 cores.

Seen: the CI-style run of commit 808fcba took 2734 s (46 minutes) on 8 cores, and a later one 2830 s
(47 minutes): a miss of the 30-minute aim.

Cause: the closed-loop run at tt alone cost 46 minutes of one core (9.7 s a simulated ns at a
2.9 ps maximum step, pinned there by a convergence failure at the first boosted pulse; 750
transistors, 170 of them bench kit cells; docs/notes/loop-timestep.md). The sign-off command runs
its benches side by side, so CI's wall time is the longest bench's.

Fix, in progress: the loop bench aims at 25 core-minutes a corner (a larger step through a
redesigned pulse, tie cells for static lines, no idle cycles). Until a CI run meets 30 minutes, this
stays a recorded miss; each CI run's time is written in the README.

## With every corner's benches (this state)
The sign-off run now holds the loop at three corners (about 30 to 36 core-seconds a reference
cycle, at most 90 cycles), the ring bench at six ends (16 to 18 core-minutes each under a loaded
machine), the model bench at three corners (about 16 to 20), the logic's benches (about 2), and
the faults, two of which rerun the ring bench at six ends and the model bench at three. Estimated
from those runs: over 400 core-minutes and about 80 minutes on 8 cores: both aims (30 minutes,
about 200 core-minutes) missed. The levers are the loop's cost a cycle and its cycle count, the
ring bench's settle (1 ns a run, dynamic gmin stepping each run), and aiming the circuit faults at
a shorter bench.

## The faults on short checks (this state)
The CI-style run of commit eeceb4e took 6575 s (110 minutes) on 8 cores, within 10 minutes of
CI's 120-minute limit: after the main benches (the loop at three corners, the ring bench at six
ends, the model bench at three corners), the two circuit faults reran their rows' benches, the ring
bench at six ends and the model bench at three, ten runs on eight workers, two rounds of about 20
minutes. The circuit faults are now caught by their blocks' own design checks, a few core-minutes
each: band_bank's order at the bit-5 carry (benches/band_check.py, bands 31 and 32 at tt, about 2.4
core-minutes) and the tail DAC's current span (benches/tail_dac_check.py, two operating points, about
10 core-seconds). The loop bench's runs are bounded by count per corner (120 reference cycles at tt
and ss, 80 at ff), with a 20 ns free run and a pre-run of it, and it measures the model's blocks
beside its own transient (about 6 core-minutes at tt).
Estimate: the loop about 70 to 75 core-minutes at tt, 60 at ss, 70 at ff; ring 6 x 11 to 18; model 3 x
about 18; so about 370 core-minutes in all and about 80 to 90 minutes on 8 cores, the loop at tt or
ff the longest. Both aims (30 minutes; about 200 core-minutes, for a machine with 2 cores, where
this CI would take about three hours and not finish in CI's 120 minutes) are still missed.
Seen (the CI-style run of commit ba704e9, fresh clone, empty HOME, CI=true, started 15:04 UTC): the
unit tests and the logic's tests took under a minute; the sign-off command started the faults at
once beside the benches; the ring bench took 19 to 24 core-minutes at each end on the loaded
machine; the loop at tt ran at about 0.84 of a core while the ring and model benches ran, so its
116 cycles (about 92 core-minutes) put CI at about 105 minutes: inside CI's 120-minute limit with
little margin, and far above both aims. The loop at tt is the longest job: its cycle count is what
the lock needs (the slip from the other lock point and the climb of 43 LSB at the acquisition gain,
then the window and the step), so the lever is the cost of a cycle (about 40 core-seconds).

## With the flow and the doubled wire load (this state)
Added: bench flow (one job, about 25 core-minutes, most of it the detailed router) and bench
wire2x (seven jobs: the sweep at -20 and 105 C at every corner, about 10 core-minutes each, and
the injected ring's run at each corner's own temperature, one code, about 15 core-minutes at ss,
so about 24 for the ss 105 C job and about 35 for ff -20 C), and three logic bench cases (under a
second). Estimate: the loop about 62 to 65 core-minutes at tt and ff and 50 at ss (the standalone
runs of the tree of commit d42149e, on a machine with 4 to 8 jobs), ring 6 x 11 to 18, model
3 x about 20, wire2x about 110, flow 25: about 530 core-minutes in all. The sign-off command runs
the jobs side by side on 8 workers, the loops first, so the wall time stays about the longest
loop's plus the load's slowing: about 80 to 95 minutes. Both aims (30 minutes; about 200
core-minutes) are missed by more than before; a 2-core machine would need about 4.5 hours.
Seen (the CI-style run of commit b0a92d9: fresh clone, empty HOME, CI=true, no standard input,
started 20:19 UTC beside two standalone loop runs for its first 20 minutes): CI time 4275 s (71
minutes), SIGNOFF OPEN (the spec group 20 of 30 items, every failure on the pending list; faults 3
of 3). The flow job started about 45 minutes in (the queue's order) and ended last with the wire2x
ff lock run. Summed from that run's logs (each bench's own CPU minutes, or its wall minutes where it
prints no CPU figure): loops 57, 45 and 59 plus 3.6 for the model's blocks beside each, ring 61
(9.1 to 11.4 a job), wire2x 160 (9.2 to 30.6 a job), model about 36, flow 22, the faults, logic,
monitor, reset and the tests a few: about 450 core-minutes, not the 530 estimated above. Both aims
stay missed: 71 minutes against 30, about 450 core-minutes against about 200. The wire2x jobs at ss 105 C and ff -20 C ran twice each (the range rows' temperature and the
lock row's own temperature are the same there, and each run does both parts): about 60
core-minutes that a split by row would save.

## Where CI's time went, and what changed after the run of commit 81634a6 (a miss, recorded)
From the benches' own printed minutes in the clean-clone run of commit 81634a6 (462 core-minutes,
4658 s on 8 cores): wire2x 162, loop 159 (tt 58, ss 46, ff 55), ring 69, model about 37, flow about
25, the faults 3, logic, monitor and reset a few. Attempts at the cost, each with its
note and both figures:
1. Loop: a start closer to lock (code 522, 0.40 of a period late, acquisition gain 1024 and a gear of
   2 cycles a halving sized on the model), 76 cycles to its end against 116: not locked (phase 2.31 %
   p-p, settled only at the window's first cycle); a start 4 LSB closer went through the lock point
   the same way. Not taken; the preset stays the one that locked (docs/notes/loop-cost.md, "A
   shorter run tried"; docs/notes/loop-acq-gear.md).
2. Ring (and wire2x's range part): one continuous transient an end, 0.69 to 0.74 of the cost with
   settled readings; not taken, since it drove ngspice through its shared library rather than a
   plain deck (docs/notes/ring-sweep-continuous.md).
3. Model bench: frequency runs at 50 steps a period, the three trim codes in one run, no third
   injection run that cannot help at ss: 0.73 (tt), 0.77 (ff), 0.65 (ss) of its cost in the same
   hours of load; taken, with the ISF runs kept at 150 steps a period (docs/notes/model-bench.md).
4. Flow: utilisation 55 %, padded cells, routing on M2 to M5, the global route's pin access reused:
   33.7 against about 42 core-minutes in the same load; taken (docs/notes/flow-cost.md).
The whole of CI stays far above both aims: the loop at tt alone is about 121 reference cycles
(the run that locked: a start at the other lock point 43 LSB below, settled from cycle 65, the
32-cycle window, the step and 8 cycles) at 30 to 50 core-seconds a cycle.

This machine today: the CI-style run of commit 8560dc2 (fresh clone, empty HOME, CI=true, no
standard input, started 04:59 UTC beside one standalone loop run) gave the ring bench 17.9 to 21.5
CPU minutes an end (10.9 to 12.5 in the run of commit 81634a6, the same bench code): the same work
costs about 1.7 times the CPU time it did then. Its tt loop, with 16 cycles after the step (126 at
most), went at about 60 s of wall time a reference cycle, so it would have ended about 130 minutes
after its start, past the bench's own 120-minute limit and CI's: its three loop jobs were stopped
at 05:32 UTC. A standalone run of the same preset with 12 cycles after the step (build/loop/tt_v,
beside that CI-style run) cost 105.7 core-minutes and 110 minutes of wall time for 116 reference
cycles (about 52 core-seconds a cycle with the 20 ns free run); both step responses settled from
k = 7 there, so the tt loop runs 10 cycles after the step (114 cycles, 116 at most), not 16
(docs/notes/model-agreement.md). At this machine's speed the whole of CI is estimated at about 780
core-minutes and 105 to 118 minutes on 8 cores, the tt loop the longest job (about 119 cycles with
its free run, at about 52 core-seconds): inside 120 minutes with little margin, and both aims (45
minutes on 8 cores, about 200 core-minutes) missed by a factor of 2.5 to 4. On the machine of the
run of commit 81634a6 (about 30 core-seconds a cycle) the same CI would take about 75 minutes.

## The CI run of commit 43983fd failed, and why
That run (CI's own: fresh clone, CI=true, no standard input) ended in SIGNOFF FAIL after 6624 s of
wall time and 717.4 core-minutes (`CI time`, `CI CPU`). The failing check was not in the lines kept
of its log; rerunning the benches one at a time (`signoff sim`, fresh clones of that commit) found
it: the doubled-wire-load bench's jobs at ff -20 C stopped on a wall-clock limit of 1800 s on the
lock run's ngspice, which took their range figures with them (docs/notes/ci-wire2x-timeout.md).
Every held row and every other row met there (the tt loop locked with the same figures as its
standalone run). The limit is gone; the ngspice and model runs are bounded by count, each bench by
its [[bench]] minutes.
Found on the way: `signoff run --only faults` is no short check: to know that each fault's check
passes without the fault, it reruns the whole specification in a clean copy (about a CI run).

## What the fix costs, and two cuts made after the CI-style run of commit 1e4962f
With the wall-clock limit gone, the doubled-wire-load lock runs at ff -20 C run to their end, so CI
does more work than the run of commit 43983fd did. The CI-style run of commit 1e4962f (fresh clone,
empty HOME, CI=true, no standard input, started 10:47 UTC on an otherwise idle machine) shows the
order that sets the tail: the sign-off starts its runs in the order of the specification's rows
(the loops, the ring, the model, wire2x at the `at` temperatures, wire2x at each corner's own
temperature, the logic's benches, the flow last), one core each; its tt loop went at about 61
core-seconds a cycle for its first 20 cycles, while the three loop jobs' block runs ran beside the
eight jobs, and at 48 to 55 after; the jobs queued behind it (wire2x's own-temperature runs, then
the flow, about 35 minutes on one core) start only when the at-temperature sweeps end, about 70
minutes in. Two cuts, made after that run started, and not yet in a whole CI-style run:
1. wire2x: at ss 105 C and ff -20 C the sign-off runs the same corner and temperature twice (an
   `at` temperature that is also the corner's own); each of those runs did both parts. Now the run
   folder's name tells them apart (benches/wire2x.py condition_of: CORNER_temp_T for the `at` run,
   CORNER for the corner's own; any other name runs both, as before): the `at` run does the sweep,
   the corner's own run the lock with a short sweep of its own (as at tt 25 C). Saved: the ss and ff
   lock parts of the `at` runs (about 15 and 30 minutes) and the full sweeps of the own runs (about
   22 minutes each), some 90 core-minutes, most of it from the tail.
2. loop: the model's block runs beside the transient at nice 10 (benches/blockmeas.py RUN_NICE), so
   that the transient keeps its core where the machine holds more runs than cores.
Neither changes a deck or a figure (the loop's decks are byte-identical; wire2x's decks are the same,
only which of them a run makes).
Seen in that run: the tt loop 114.2 core-minutes and 114.2 minutes of wall time (114 reference
cycles, 117134 time points, locked = 1, step_error 7.04 %, the same figures as its standalone run),
from 2 minutes after CI's start: the critical path alone is about 116 minutes, close to CI's 120 (the
CI run of commit 43983fd took 110 minutes in all, so its machine ran the same loop in 108 minutes or
less). The ff loop 106.1 core-minutes for its 70 cycles (3.5 ps cap and breakpoints), the ss loop
ended at its 100 cycles (locked = 0, phase 2.26 % p-p, spur -26.9 dBc, as pending says). What would
shorten the critical path without changing the tt run's trajectory is not known here: the loop's
time step, its cycle count and its start are all part of the validated run (docs/notes/loop-cost.md);
its speed depends on the load (about 30 core-seconds a cycle on an idle machine, 48 to 61 with
every core busy).
That run's end: SIGNOFF OPEN (lock PASS, spec OPEN 27 of 37 items after 8398 s, faults PASS 4 of 4
in 306 s after the spec), `CI time: 8816 s`, `CI CPU: 926.2 core-minutes`: past CI's 120 minutes.
Estimate for the tree after the two cuts, on this machine, from that run's job times: the tt loop
ends about 112 minutes after CI's start; wire2x's ff -20 C own run (a short sweep, the 60 ns free
run and a lock run of about 40 minutes) starts only when the at-temperature sweeps end, about 72
minutes in, and ends about 117 minutes in; the faults add about 5: about 120 to 123 minutes here.
The CI run of commit 43983fd took 110 minutes for work that would have taken this machine about
125, so CI's machine is some 10 to 15 % faster: about 105 to 110 minutes there, with little margin.
Not measured in a whole run. What would cut the tail next: the ff lock run's length (100 ns free
before the reference, 3.5 ps step cap), and the tt loop's cycles (a validated shorter start).
The split checked on the tree of commit 4794593 (`signoff sim signoff/ilcm.toml wire2x --corner ss`
and `--corner ff`, fresh clones, at nice 19 beside that CI-style run, schematic, wmult 2): each
`at` run did the range part alone, with the same figures as before (ss -20 C 1.72705 GHz and
60.191 %, ss 105 C 1.55441 GHz and 67.9132 %, ff -20 C 2.81254 GHz and 68.0963 %, ff 105 C
2.97656 GHz and 68.2816 %; ss 105 C 20.8 core-minutes); each own run the lock part alone after a
5-band sweep (ss 105 C: band 8, code 576, locked = 0, phase 46.0 % p-p, as pending says; 31.0
core-minutes, 28.2 of them the lock); the ff own run had not ended when this was written.

## The landed CI run of commit 22e72c7, and the faults' tail
CI's own run of commit 22e72c7 (the two cuts above) passed in 6829 s: inside 120 minutes, with
about 6 minutes to spare; its CPU time is not on record here. The faults run after the whole
specification, and each fault's command runs twice, one after the other (clean, then patched): in
the CI-style run of commit 1e4962f they took 306 s, 5.0 minutes of it the band check (2.3 minutes
clean, 2.7 patched), the other three checks within the first minute. The band check's ring bench ran
its two calibration runs (71 s, the slowest band's 6.5 ns the most) and its two DAC-gain runs (26 s)
for nothing the check reads: it now gives the ring bench the calibration frequencies of an earlier
tt 25 C calibration (RING_CAL_GHZ, standalone only) and leaves the DAC-gain runs out (RING_NO_KDAC,
standalone only), so the sweep's five runs are the same runs as before (the same steps and lengths;
the same figures, 2.153 and 2.179 %, and with the fault -34.69 and -33.66 %, caught): 0.66
core-minutes against 2.18 (python3 benches/band_check.py on this tree and on a patched copy, 15:20
UTC 2026-12-20). The faults' tail falls from about 5 to about 1.5 minutes. The sign-off's own runs
of the ring bench always calibrate (both shortcuts are ignored under SIGNOFF_DIR).

## The wire2x lock run at ff -20 C: a shorter start tried, not taken (2026-12-20)
The tail's last job is wire2x's own run at ff -20 C (43.0 core-minutes for its free run and lock run
in the CI-style run of commit 1e4962f; the lock run 291.25 ns: 100 ns free, 6 settling and 32
measured reference cycles). A lock run started from the free run's end state (every node's
voltage, 20 ns free, 211.25 ns) cost 33.4 core-minutes at ff and 24.6 at tt (36.7 in that run), but
moved the figures (ff 2.147 -> 2.792 % p-p, tt 1.816 -> 3.763 %, tt from locked = 1 to 0): with 6
settling cycles the window sees the pull-in from wherever the first reference edge finds the ring
(docs/notes/wire2x-lock-length.md). Not taken; the sign-off's decks are unchanged, and so is the
estimate above (about 120 to 123 minutes here). The lever left on that job is a start the bench
places (a pre-run, as the loop bench does) or more settling cycles, either a design change of the
bench to rerun at tt, ss and ff.

## The CI-style run of commit c06bf94 (its cuts and additions)
Fresh clone, empty HOME, CI=true, no standard input, started 17:20:43 UTC on an otherwise idle
machine (this one, 8 cores): `CI time: 7433 s`, `CI CPU: 784.4 core-minutes`; 522 unit tests and 330
logic checks passed; SIGNOFF OPEN (lock PASS; spec OPEN, 27 of 37 items, 7241 s, every failure on
the pending list; faults PASS 4 of 4 in 85 s, against 306 s in the run of commit 1e4962f); the short
self-test bench at tt beside it met every condition (selftest_ok = 1, 10.2 core-minutes, done about
17 minutes in). The tt loop: locked = 1, spur -43.05 dBc, 3.545 mW, step_error_pct 8.46 %, 112
reference cycles, 107.3 core-minutes, the same trajectory line for line as its standalone run; it
ended 115.8 minutes in. The tail was wire2x's own run at ff -20 C: it started 70.6 minutes in (its
short sweep, then the 60 ns free run from 74.5 to 84.4, then the lock run, 43.4 core-minutes) and
ended about 122 minutes in, past the tt loop. So on this machine the whole CI is about 124 minutes;
CI's own machine ran commit 22e72c7 (the same tail, with a 5-minute faults' tail and without the
self-test) in 6829 s, so about 112 to 116 minutes are expected there: inside 120, with little room.
Made after this run, not in a whole run: the self-test bench beside the sign-off at nice 19 (it ran
at the default priority here, a ninth process for its first 17 minutes while the queue that feeds
the tail was being worked), so that it takes only the cores that the sign-off leaves idle. What
would cut the tail next: wire2x's ff lock run (a start that the bench places, docs/notes/
wire2x-lock-length.md), which the sign-off starts only once the `at` sweeps end.

## The benches' order in the sign-off configuration: tried, no effect, not kept
In the CI-style run of commit c06bf94 the run folders were made in this order: the loop's three
corners and five ring ends at 17:22:34, the sixth ring end at 17:44:56 when the first core came free,
the model's three at 17:45, wire2x's six sweeps from 17:48 to 18:12, then its own runs at tt, ss and
ff from 18:29 to 18:31, the monitor, logic and reset benches and the flow at 18:31 to 18:34. So
wire2x's own run at ff (52 minutes in that run) and the flow (41 minutes) started 69 to 72 minutes in
and ended past the loop. Replaying that run's own durations on 8 cores taken first come first served
gave its end at 121 minutes with that order (measured: about 122) and 114 minutes, set by the tt loop
alone, with the order loop, wire2x, flow, model, ring, then the logic benches.
The sign-off configuration's benches were put in that order (commit 9fbb718) and a CI-style run of
commit f02a376 started: its first runs were again the loop's three corners and five ring ends. The
queue in both runs matches the order of the specification's rows in the locked limits (lock, reference_spur,
power and model_agreement on the loop; the range rows on the ring; the model's rows; wire2x's; monitor
before logic; the flow's last), not the order of the configuration's benches, which the sign-off does
not use for its queue. The configuration's order was put back as it was; the locked limits are not
the project's to reorder. The tail (wire2x's own run at ff after its six sweeps) stands.

## The CI-style run of commit 0b38ea8 (the netlist reader, the candidates' benches and notes)
Fresh clone, empty HOME, CI=true, no standard input, started 23:32:38 UTC on this machine (8 cores),
otherwise idle: `CI time: 5373 s`, `CI CPU: 621.4 core-minutes`; 595 unit tests and 330 logic checks
passed; SIGNOFF OPEN (lock PASS; spec OPEN, 27 of 37 items, 5221 s, every failure on the pending list;
faults PASS 4 of 4 in 62 s); the short self-test bench at tt beside it at nice 19 met every condition
(selftest_ok = 1, 7.95 core-minutes). Every figure of spec/values.csv is the same as in the run of
commit c06bf94 (the files compared line by line: no difference). Every bench took 15 to 30 % less
CPU time than in that run (ring 15.9 to 19.4 core-minutes an end against 19.9 to 23.3; model 17.0
and 17.1 against 21.2 and 22.1; wire2x's own runs 26.4 to 36.5 against 33.0 to 46.6; flow 28.8
against 35.3) with the same decks, so the machine, not the work, changed between the two runs (the
self-test at nice 19 instead of the default priority is the only change in how the runs shared the
cores). The tt and ff loops ended about 88 minutes in, the loop at ss at 67; the tail was wire2x's
own run at ff (its lock run), ending about 88 minutes in as well. CI's aims (30 minutes, about 200
core-minutes) are still missed.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `bench-cost`: missed aims (three and more recorded attempts, docs/notes/ci-time.md): the CI run of commit 43983fd took 6624 s and 717.4 core-minutes on 8 cores (and failed its sign-off on a wall-clock limit in wire2x, since removed, docs/notes/ci-wire2x-timeout.md); the CI-style run of commit 1e4962f (fresh clone, empty HOME, CI=true, no standard input, otherwise idle machine) passed its checks (SIGNOFF OPEN) in 8816 s and 926.2 core-minutes, past the 120-minute limit (wire2x's lock runs at ss 105 C and ff -20 C twice each, to their end; the faults 306 s after the spec); against about 200 core-minutes and 45 minutes; by bench in that run (core-minutes on one core): the tt loop about 105 (116 reference cycles at 48 to 61 core-seconds, the longest job), ring 20.0 to 24.7 an end, wire2x sweeps 20.9 to 23.4 an end, model tt and ff about 20 each, ss 22.6 to its failure, flow about 35; since that run: wire2x's two sign-off runs of ss 105 C and ff -20 C each do their own part (about 90 core-minutes less), the loop's block runs at a lower CPU priority (not yet in a whole CI-style run); the tt loop's settled flag after 6 cycles at the tracking gain: 112 reference cycles instead of 114, 1.7 % fewer time points (docs/notes/loop-cost.md); a 4.97 ps step stopped at tt and a start 11 LSB below lock did not reach its flag in 59 cycles; the band check (a fault's command) 0.66 core-minutes instead of 2.18 (the faults' tail about 1.5 minutes instead of 5); the short self-test bench at tt (about 10.5 core-minutes) runs beside the sign-off run; earlier rounds: the model bench 0.65 to 0.77 of its cost, the flow 33.7 against about 42 core-minutes, a shorter loop start missed the lock (docs/notes/loop-cost.md), a continuous ring sweep not taken (docs/notes/ring-sweep-continuous.md); wire2x's lock run at ff -20 C started from the free run's end state (33.4 against 43.0 core-minutes, tt 24.6 against 36.7) not taken: it moved the lock figures (docs/notes/wire2x-lock-length.md); the CI-style run of commit c06bf94 (its cuts, the self-test beside the sign-off at the default priority): 7433 s and 784.4 core-minutes on this machine, SIGNOFF OPEN, the tail wire2x's ff -20 C lock run, about 122 minutes in, past the tt loop's 116 (docs/notes/ci-time.md); the benches put in the order longest first in the sign-off configuration (a replay of that run's durations gave 114 against 121 minutes): no effect, since the sign-off queues its runs in the order of the specification's rows (a CI-style run of commit f02a376 queued the loop and the ring first again), so put back (docs/notes/ci-time.md); the CI-style run of commit 0b38ea8: 5373 s and 621.4 core-minutes on this machine, SIGNOFF OPEN, the same figures as the run of commit c06bf94 with every bench 15 to 30 % less CPU time (docs/notes/ci-time.md)

## 2026-12-21: the quadrature bench in, settled sweeps, and what paid for them
Added to every sign-off run: the quadrature bench at tt, ss and ff (three jobs, 32 seeds each, one
ngspice process a seed; 32.8, 27.5 and 43.8 core-minutes standalone, bench code of commit 43cd9a2,
docs/notes/quadrature-bench.md), and the ring and wire2x sweeps' settled readings (0.93 of the
sweep's cost at tt 25 C, 12.96 to 16.2 core-minutes an end measured; docs/notes/ring-sweep-settled.md).
A replay of the queue (the order of the specification's rows, 8 workers, each job's measured cost)
put such a run at about 100 to 115 minutes without cuts. Cuts made, each without changing a deck
that gives a held row's figure:
1. The ss and ff loop runs start from given first edges (ref_delay_ps 126.504 and 224.918 ps, where
   the sign-off's own pre-run placed them; the main decks checked identical character for character),
   so their 20 ns pre-runs (about 5 core-minutes each) are gone.
2. The ss and ff loop runs measure the model's blocks after the transient, and only where it
   reached its step (no recorded run has): 7 to 11 core-minutes each that gave no figure.
3. The flow runs on three threads at nice 10 (docs/notes/flow-cost.md): 539 s of wall time against
   about 30 minutes, the same DEF byte for byte. It is the last job queued, when cores stand idle.
4. Operating points without gmin stepping: taken in the quadrature bench (its seeds' solutions
   identical on every node, 1.4 to 3.1 s against 1.4 to 14 s); not in the model bench's decks, where
   `.option gminsteps=0` made a tuning run's operating point fail (band 26, code 434 at tt, the tree
   of commit fd3b783; the bench itself costs 13.3 core-minutes at tt today).
Tried and not taken: two starts of the tt loop nearer lock, which would have cut it to about 90
cycles: neither held A (docs/notes/loop-cost.md, the section of 2026-12-21). The tt loop (112
reference cycles, about 47 core-seconds a cycle on this machine with every core busy) stays the
floor of CI's wall time.
The CI-style run of commit fdd9c23 (fresh clone, empty HOME, CI=true, no standard input, started
08:02 UTC on this machine, otherwise idle but for power-bench runs at nice 19 in its last half hour):
`CI time: 5821 s`, `CI CPU: 606.3 core-minutes`; 749 unit tests and 330 logic checks passed;
SIGNOFF OPEN (spec 27 of 37 items in 5420 s, every failure on the pending list; faults PASS 4 of 4
in 295 s); the short self-test at tt met every condition; the datasheet's check passed. Every figure
is that of the run of commit 0b38ea8 but the range rows' (now settled) and the quadrature rows
(judged now: no figure, failed seeds). Each job (CPU minutes; minutes of wall time in brackets where
they differ by more than one): loop tt 72.6 (69; 112 cycles, 115166 time points, as its standalone
run), ss 49.5, ff 64.4; ring 11.7 to 17.2 an end; quadrature tt 32.4, ss 27.1, ff 44.2; model 11 to
12 of wall time each; wire2x at-temperature sweeps 11.0 to 15.1, own runs tt 23.1, ss 20.9, ff 27.9;
flow 17.6 (17 of wall time on three threads at nice 10); logic, monitor, reset about 2 together.
The tail: wire2x's own run at ff started about 62 minutes into the sign-off (after the six wire2x
sweeps, the order of the specification's rows) and ended at its 90th minute; the faults then took
295 s, most of it the band check's two ring runs (2.1 to 2.6 core-minutes each with the settled
sweep, 0.66 before). The tt loop ended at 69 minutes. Against the aims: 97 minutes against 90 on
8 cores (a miss, recorded), 606 core-minutes against about 200. The levers left: the band check's
settle schedule (the faults' tail), wire2x's own lock runs (100 ns free before the reference), and
the tt loop's 112 cycles (the injection redesign: a start that holds).

## The CI-style run of commit 3deb68b (the macro unchanged, the injection block bench added)
Fresh clone, empty HOME, CI=true, no standard input: 5772 s wall, 617.8 core-minutes, SIGNOFF OPEN
(spec 27 of 37 items, every failure pending; faults 4 of 4 in 290 s; 795 unit tests and 330 logic
checks pass). Every figure is that of the run of commit fdd9c23. The tail is again wire2x's ff lock
run, which started about 74 minutes in and ended the run. A still open miss of the 90-minute aim.


## The CI-style run of commit dbc4ba9 (the macro unchanged; notes, the block bench's replay mends)
Fresh clone, empty HOME, CI=true, no standard input: 4265 s wall, 463.3 core-minutes, SIGNOFF OPEN
(spec 27 of 37 items, every failure pending; faults 4 of 4 in 172 s; 810 unit tests and 330 logic
checks pass); lock_tt 1, reference_spur_tt -43.05 dBc, tracking_bandwidth_tt_ff 0.808 MHz,
injection_lock_wire2x_tt 1, as in the run of commit fdd9c23. The tt loop's job ended 56 minutes in,
wire2x's ff lock 68 minutes in. The machine held one other ngspice process (at nice 19) beside it,
against several other runs beside the run of commit 3deb68b: the same jobs cost 25 % fewer core-minutes,
so a share of the earlier runs' CPU figures was contention. Inside the 90-minute aim; the 200
core-minute aim still missed.

## The hand-over (CI-style run of commit 20e4907, a miss recorded)
6433 s wall and 673.8 core-minutes on 8 cores, with a standalone tt loop run (tt_h4, 51.7
core-minutes) beside it for its last hour. The tt loop now runs 61 cycles (48.5 core-minutes plus
8.0 for the model's blocks), ss 80 (51.5), ff 75 (76.7). The last job was wire2x's ff -20 C lock
run, which started about 70 minutes in, once the loops, model and quadrature jobs had freed their
workers. Both aims stay missed; the lever now is the ss and ff loops' length (neither locks).

## The cuts of 2026-12-22, and two CI-style runs stopped
From the CI-style run of commit 20e4907's job times (minutes of wall time from the sign-off's start:
the loops 46 / 55 / 84 at tt / ss / ff, the ring 15 to 22 an end, quadrature ss 38 and ff 64, model
15 to 23, wire2x's sweeps 17 to 23, its own runs 26 to 32, the flow 23 from 74 minutes in), a replay
of the sign-off's queue on 8 workers ended at 97 to 101 minutes; the tail was the flow and wire2x's
own runs, behind the ff loop (84) and the quadrature ff job (64). Cuts made:
1. The flow on three threads under the sign-off as well (it ran on one: the sign-off sets
   OMP_NUM_THREADS=1 and nproc honours it; docs/notes/flow-cost.md): 788 s against 1396 s, the same
   DEF byte for byte.
2. wire2x's lock part from the steady start with an aimed first edge (docs/notes/wire2x-aimed-start.md):
   13.9 core-minutes at tt against 36.9.
3. The ff loop at most 65 reference cycles (75 before; the logic's 57 and ff_h2's acquisition, done
   at 61): the sign-off's longest job.
Replayed with the 20e4907 times and cuts 1 and 2: about 88 minutes before the faults.
Two CI-style runs were started and stopped: the run of commit e3c8b93 (a regenerated ring start
table) when its ff loop had failed its operating point after 2 minutes and its model bench's ff
injection run had failed (the table was undone, docs/notes/ring-steady-start.md); the run of commit
1273d54 (the ff loop's own rshunt) 63 minutes in, when the same table's model failure at ff was found
in the first run's folder. Seen in them: the machine ran the same jobs much slower in the second
(the ring bench 25.4 to 30.9 CPU minutes an end against 14.3 to 21.1 in the first and in the run of
commit 20e4907; the tt loop about 61 core-seconds a cycle against 40 and 36), so its ff loop went at
about 94 s a cycle and would have ended about 125 minutes in. Not measured: a whole CI-style run of
the tree with cuts 1 to 3 on the table of commit 3deb363. The aims (90 minutes on 8 cores, about 200 core-minutes) stay missed.
The CI-style run of commit cfc4a29 (fresh clone, empty HOME, CI=true, no standard input, started
11:02 UTC) was read 58 minutes in, before its end. Seen by then: the ring bench 17.1 to 20.9 minutes an end; the tt loop locked = 1 (0.89 % p-p, spur -43.86
dBc, step_error_pct 5.0 %, 62 cycles) in 42.9 minutes; the ss loop locked = 0 (96.9 % p-p, spur
-21.26 dBc) in 51.0; the ff loop at cycle 54 of 65 at 57 minutes (about 68 minutes for its 65); the
model bench tt 0.824 MHz, 84.5 deg, 1.85 ps, ff 1.020 MHz, 80.1 deg, 2.25 ps, ss failing its beta fit
as pending says; quadrature at tt ran its seeds this time (its nominal operating point solved), ss
26 of 32 seeds failed (worst of the locked 3.77 ps, 3.97 %); wire2x's sweeps had started. Its end,
wire2x's own runs and the faults were not seen.
At 65 minutes the ff loop ended: 65 reference cycles, no done flag (its window began late), locked
= 0 (15 to 17 edges, 91.2 % p-p, spur -21.99 dBc, as pending says), 63.2 minutes of wall time and
62.0 core-minutes against 84.1 and 76.7 for its 73 cycles in the run of commit 20e4907.

## The CI-style run of commit ea1741c (2026-12-22): inside 90 minutes
Cuts made before it, each with its bench rerun at one corner: wire2x's lock runs from every node of
the free run's state with an aimed first edge (docs/notes/wire2x-aimed-start.md: tt 8.8
core-minutes against 36.9, locked, 0.235 % p-p); the band check (a fault's command) on four
frequency runs from the steady start (0.64 core-minutes against 2.1 to 2.6, benches/band_check.py);
the flow on up to six threads at nice 10 (273 s alone, the same DEF, docs/notes/flow-cost.md).
Run: fresh clone, empty HOME, CI=true, no standard input, started 12:52 UTC on this machine, which
carried only edits and unit tests at nice 19 beside it: `CI time: 2931 s`, `CI CPU: 313.7
core-minutes`; 885 unit tests and the logic's benches passed; SIGNOFF OPEN (lock PASS; spec 27 of 37
items in 2789 s, every failure on the pending list; faults PASS 4 of 4 in 78 s, against 172 to 295 s
before); the short self-test at tt met every condition; the datasheet's check passed.
Job ends, minutes from the sign-off's start: ring 9 to 17; model tt 19, ff and ss 27; the tt loop 27
(62 cycles, locked = 1, 0.89 % p-p, spur -43.86 dBc, step error 5.01 %, 24.6 core-minutes), ss 30,
ff 38 (65 cycles, both slipping as pending says); quadrature tt and ss 27 to 30, ff 38 (25.1
core-minutes); wire2x's sweeps 35 to 37, its own runs tt 44, ss 43, ff 46.5 (8.6, 7.8 and 10.6
core-minutes; ff now locked = 1, 0.115 % p-p; ss 0, 95.3 %); the flow 43 (16.7 core-minutes).
Every figure of values.csv that the earlier runs also gave is unchanged but wire2x's lock at ff.
The machine ran the same jobs at about half the CPU time of the run of commit 20e4907 (the ring
bench 6.6 to 9.2 core-minutes an end against 14.3 to 21.1; the tt loop 24.6 against 48.5), so part of
the fall from 6433 s is the machine's speed, which varies here by a factor of about 2 over the
days; replayed on that run's job times with this tree's cuts, the queue ends at about 84 to 88
minutes before the faults, inside the 90-minute aim with little room. The aim of about 200
core-minutes (a machine with 2 cores) is still missed: 313.7 here, about 600 at that run's speed.

## The CI-style run of commit 117d6df (2026-12-22): the tree that stops
Fresh clone, empty HOME, CI=true, no standard input, started 15:16 UTC, alone on this machine:
`CI time: 3948 s`, `CI CPU: 424.2 core-minutes`; SIGNOFF OPEN (spec 27 of 37 items, every failure
pending; faults PASS 4 of 4 in 96 s); the self-test and the datasheet's check passed. Against the
run of commit ea1741c, 110 core-minutes more: the quadrature bench's new flow (tt 37.8, ss 39.8, ff
52.6 core-minutes against 25 to 30 each; docs/notes/quadrature-bench.md), the rest the machine (the
tt loop 28.1 against 24.6 for the same trajectory). The last job was the quadrature bench at ff,
ending about 63 minutes in. Every figure of values.csv is that of the run of commit ea1741c within
its fourth digit (the dummies' junction fields of bbpd_in) but the flow's slacks (the calibration's
successive approximation: 4435 cells against 4167). Inside the 90-minute aim; the 200 core-minute
aim stays missed.

## The start benches (CI-style run of commit 5c3f428)
5586 s and 537.4 core-minutes on 8 cores, past the 90-minute aim: the sign-off queues the benches of
the project's own rows (loop_far and loop_early at tt, 38.7 and 32.8 core-minutes) after every
locked row's bench, so they started at about 53 minutes, beside the last quadrature and wire2x runs,
and ended the run. Next: cheaper start runs (no step response: the rows need only the window), or
the starts inside the loop bench's own tt run.

## The product's logic on transistors, and the starts beside the tt loop (this state)
Added: bench loop_seq's two runs (the product's whole logic on the tt macro, about 225 to 290
reference cycles, 70 to 90 core-minutes each) and about 50 cycles more in each loop bench run (the
hand-over's two pairs of turns; docs/notes/loop-handover-lag.md). Seen:
- The CI-style run of commit 6ed00dc (the loop_seq runs beside the tt loop at the other jobs'
  priority) was stopped 43 minutes in: its loop_seq runs were at cycle 87 of about 280, 34
  core-seconds a cycle on the loaded machine, on course for about 125 minutes.
- The CI-style run of commit ea7ede8 (the loop_seq runs shortened and at priority -5, the tt
  transient at +5) was stopped 97 minutes in: the benches loop_far and loop_early, the project's own
  rows and so the last in the sign-off's queue, had only then started, and the tt transient at +5
  was still running: on course for about 160 minutes.
Fix: the tt loop bench starts the far and early starts beside its own transient (with the
loop_seq runs, at t = 0), and its transient runs at the others' priority; the benches loop_far and
loop_early are gone. CI's time is then about its work over 8 cores. The CI-style run of commit
f024424 was stopped at 77 minutes, when the candidate hand-over it ran deadlocked the tt loop
(docs/notes/loop-handover-lag.md, attempt 3); the far and early starts were then at cycle 107 of
their runs beside the tt loop, so no time for a whole run of this tree was measured. The tree now
holds the logic before the candidate, on which the loop_seq runs go to their hard maximum of 250
cycles (about 70 core-minutes each).

## The hand-over's fine stage: past 120 minutes (2026-12-24)
The CI-style run of commit 4d79080 (fresh clone, empty HOME, CI=true, no standard input) took 7319
s (122 minutes) and 868.5 core-minutes on 8 cores: SIGNOFF OPEN, every failure on pending, the
datasheet's check passed, but past CI's 120-minute limit here. The fine stage adds 64 cycles to
every loop run (tt, ss, ff, far and early: about 125 core-minutes in all), and the two loop_seq runs
now lock and run their whole 272 cycles (about 105 core-minutes each, 23 core-seconds a cycle at
priority -5 beside the other jobs; 17 alone). The loop_seq runs ended 104 minutes in; the ff loop
(135 cycles, about 52 core-seconds a cycle at nice 0) 121 minutes in, the run's tail. The work
itself bounds the run at 868.5 / 8 = 108 minutes here.
Taken: the ff loop under the sign-off runs at the loop_seq runs' priority (benches/loop.py
raised_run): standalone beside six other runs it took 82 core-minutes, so it should end before the
loop_seq runs, about 106 minutes in; not measured in a whole run. Earlier runs put CI's machine
some 10 to 15 % faster than this one (above): about 95 to 105 minutes there. Next: fewer cycles in
the fine stage, each candidate rerun on transistors at tt (both loop_seq phases), ss and ff before
it is merged.
