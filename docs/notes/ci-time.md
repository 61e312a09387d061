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
