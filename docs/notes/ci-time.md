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
