# wire2x: what the lock run's length needs; a shorter start tried and not taken

## Seen
In the CI-style run of commit 1e4962f the doubled-wire-load bench's lock part at ff -20 C (the run
folder `ff`, the corner's own temperature; that commit still ran both parts there) cost 43.0
core-minutes (`lock_cpu_minutes`: the 60 ns free run, 8 minutes of wall time, and the lock run, 36)
and ended near CI's end; at ss 105 C 30.9, at tt 25 C 36.7. The lock run at ff was 291.25 ns: 100 ns
free, then 6 settling and 32 measured reference cycles of 5 ns, at the ff cap of 3.5 ps: about 0.123
core-minutes a simulated ns. ss and ff missed injection_lock_wire2x (locked = 0), tt met it.

## What that run shows (its logs and waves, schematic, wmult 2)
- ff, band 57: the free run (code 515, reference held low) and the lock run's free stretch (code
  573) settle along the same path, 18.8 MHz apart (3.18019 and 3.19902 GHz over 55 to 60 ns). In
  5 ns windows the free stretch read 3.22818 GHz (0 to 5 ns), 3.20302 (15 to 20), 3.19991 (45 to
  50), 3.19844 (70 to 75), 3.19755 (95 to 100): still falling about 0.9 MHz every 25 ns at the
  first reference edge.
- ff: the delay from each reference edge at the pin to the next clk_i edge was 93.09 ps at the
  first edge, 118.81 ps at the window's first cycle (steps of 8.1, 6.6, 4.5, 3.0, 2.4 ps), 125.52
  ps at its last (steps falling from 1.3 to 0.03 ps): 6.71 ps p-p, 2.147 % of the 312.5 ps period,
  16 clk_i edges in every one of the 32 cycles. A fit of two exponentials to the 38 delays (a
  reading aid, not a figure; rms residual 0.16 ps) gives a fast pull-in of 0.68 a cycle (26.5 ps)
  and a slow part of 0.944 a cycle (7.2 ps), of which 2.6 ps and 4.2 ps fall inside the window.
- tt, band 25, code 328: 48.50 ps at the first edge, 37.73 ps at the fifth, then a slow rise to
  42.32 ps: the window 37.78 to 42.32 ps, 4.54 ps, 1.816 % of 250 ps (locked, 0.18 % of a period
  to spare), all of it the slow part: that run's first edge found the ring 6 ps from its held delay.
So the window's phase is the pull-in left after 6 cycles, set by where the first reference edge
finds the free ring (a place no setting of the bench chooses), plus a slow part (the bias's settling
and the injection's own slow pull; not told apart by these runs). The 32 measured cycles are the
specification's window and the 6 settling cycles what the criterion allows before it; the 100 ns
free stretch is there so that the bias has settled when the injection starts, which the 60 ns free
run has already done at the sweep's code.

## The shorter form tried
The lock run goes on from the free run's oscillating state (benches/wire2x.py, WIRE2X_START=snapshot,
design runs only): the free run also prints every node's voltage 1 ps before its end (`meas tran
... find ... at`; the nodes from ngspice's own flattened listing of the deck, less ground and the
nodes its voltage sources set: 814), and the lock run's .ic gives every node that value, at the new
code, free for 20 ns (the new code's step settles: 3.218 GHz over 0 to 5 ns, 3.198 GHz over 15 to
20 ns at ff), then the same 6 + 32 cycles: 211.25 ns instead of 291.25 at ff. The criterion is
unchanged (lock_figures: counts and phase over the 32 cycles after 6). The free run's deck is the
same with the snapshot's saves and measurements added (its frequency the same to the last digit at
ff and tt), the lock deck the same with the snapshot's .ic lines instead of the four stage outputs'
and its reference edges 80 ns earlier.

Runs: a scratch driver (not committed) that calls benches/wire2x.py part_lock with the band, sweep
code and Kdac of the run of commit 1e4962f, with that run's own header and cells (its decks
compared equal with that run's before the change): `WIRE2X_START=snapshot nice -n 5 python3
build/wirelock/lockpart.py CORNER TEMP BAND CODE KDAC NAME`, schematic, wmult 2, the functions of
commit cd86e0b (run from the working tree just before it), standalone, one run at a time, about
5 other jobs on the 8 cores.

| corner | start | free before the first edge | band, code | free stretch | counts | first delay | window | phase p-p | locked | lock_cpu_minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| ff -20 C | rest (run of commit 1e4962f) | 100 ns | 57, 573 | 3.19836 GHz (50 to 100 ns) | 16 in all 32 | 93.09 ps | 118.81 to 125.52 ps | 2.147 % | 0 | 43.0 (CI-style, 8 jobs) |
| ff -20 C | free run's state | 20 ns | 57, 573 | 3.20048 GHz (5 to 20 ns) | 16 in all 32 | 84.91 ps | 116.66 to 125.38 ps | 2.792 % | 0 | 33.4 |
| tt 25 C | rest (run of commit 1e4962f) | 100 ns | 25, 328 | 3.99531 GHz | 16 in all 32 | 48.50 ps | 37.78 to 42.32 ps | 1.816 % | 1 | 36.7 (CI-style) |
| tt 25 C | free run's state | 20 ns | 25, 328 | 3.99557 GHz | 16 in all 32 | 256.97 ps (7.0 ps a period on) | 32.71 to 42.12 ps | 3.763 % | 0 | 24.6 |
| ss 105 C | rest (run of commit 1e4962f) | 100 ns | 9, 823 | 4.78882 GHz | 16 in all 32 | 56.72 ps | 72.44 to 170.09 ps | 46.87 % | 0 | 30.9 (CI-style) |
| ss 105 C | free run's state | 20 ns | 9, 823 | 4.78650 GHz | 16 in all 32 | 122.42 ps | 128.38 to 212.10 ps | 40.19 % | 0 | about 24.6 (wall time of its two runs; the driver crashed on its own summary after them, so its CPU record was lost; figures read from the run's waves with lock_figures) |

The free runs read 3.18110 GHz (ff, from 30 ns) and 4.00107 GHz (tt) in both forms, so the centre
codes (573, 328) are the same. At ff the same fit gives fast 0.72 a cycle (35.1 ps) and slow 0.970
a cycle (9.1 ps), inside the window 4.7 ps fast and 4.6 ps slow: the slow part about as before (4.2
ps), the fast part larger, since the first edge found the ring 41 ps from where the delay ends
against 33. At tt the first edge found the ring 35 ps early of its held delay (6 ps in the run from
rest), the pull-in ran through the whole window, and the row went from met to missed. Both runs at
each corner end on the same delay (ff 125.4 and 125.5 ps, tt 42.1 and 42.3 ps).

Cost on one core (free run and lock run, `lock_cpu_minutes`): ff's lock part 43.0 -> 33.4
core-minutes, tt's 36.7 -> 24.6; at ff the same rate in both, 0.123 core-minutes a simulated ns
(351.25 and 271.25 ns), so on CI's tail it would have taken about 9 to 10 minutes off.

## Decision
Not taken for the sign-off: the figure moved at both corners run, and at tt from locked = 1 to 0,
by more than any margin (tt 1.82 -> 3.76 %, ff 2.15 -> 2.79 %), because the start decides how much
of the pull-in the window sees. The sign-off keeps the start from rest (benches/wire2x.py start_of:
"rest" whenever SIGNOFF_DIR is set, and by default), its decks byte-identical to the run of commit
1e4962f, so CI's cost and every figure stay as they were. The snapshot start stays as a design-run
option, with its tests (tests/test_wire2x.py).

## What this means, and what is open
- Any change to the lock run's length before the first reference edge (the free stretch, the free
  run, the start) moves where that edge finds the ring, and with 6 settling cycles that moves the
  figure at tt and ff by more than their margins. The tt figure that meets the row (1.82 %) comes
  from a start 6 ps from the held delay; a start 35 ps away misses it. A shorter lock run needs the
  start placed by the bench first (the first reference edge at a chosen distance from the held
  delay, from a pre-run, as the loop bench does, or more settling cycles), a design change of the
  bench to be rerun at tt, ss and ff before it replaces the sign-off's.
- ss 105 C: missed with either start, on the phase only: the delay moves late by 2 to 3.6 ps every
  cycle through the window from both starts (the ring 0.28 % below 16 x fref in its free stretch,
  4.7865 GHz; docs/notes/wire2x-lock-ss-ff.md), so the start there moves the figure (46.87 -> 40.19
  %) but not the verdict.
- The sign-off's own runs now take their band and code from a short sweep of their own (since the
  split of the two runs of one point): ff -20 C picks band 56, code 395 there (centre 451), a point
  no standalone lock run has measured with either start.
