# wire2x: the ring's range and the injected ring's lock with every wire load doubled

The bench (benches/wire2x.py, [[bench]] "wire2x" in signoff/ilcm.toml) stands in for layout on a
kit where nothing analog is drawn: the same netlists as the other benches, with wmult = 2 passed
to every instance, so that every wire load {cwire*cscale*wmult} of the leaves and the levels above
them is doubled. No second netlist.

## What it runs
Which part runs follows the specification's rows on the bench's figures (plan() reads the locked
limits): the range rows (range_low_wire2x, range_high_wire2x, band_overlap_wire2x) sit at -20 and
105 C at every corner, the lock row (injection_lock_wire2x) at each corner's own temperature. A
run at an `at` temperature runs part 1, a run at the corner's own temperature runs part 2, ss 105 C
and ff -20 C run both. A run prints what its rows need; a run at a temperature that no row names
fails.

- Part 1: the ring bench's sweep, its own functions (ring.calibrate and ring.sweep, split out of
  ring.py's main without a change to what it runs or prints at wmult 1) with wmult 2: every band
  at codes 0 and 1023, the mid code on bands 0, 32, 63, the DAC gain about the code nearest
  16 x fref; f_low_ghz, f_high_ghz, overlap_pct as the ring bench defines them.
- Part 2: the injected ring (benches/step_model.py's injection deck: ring_osc with its switch on
  stage 0 and dummies on 1 to 3, pulse_gen behind the macro's kit AND2, the real detectors on
  stages 0 and 2 into the kit XOR, the real clk_i and clk_ib buffers each into a kit INVx4, the
  leaves' own input networks for every other tap; ref_g and bb given the macro's wire load; the
  reference a PWL source through two kit INVx2; band, DAC and trim static DC levels). Left out: the
  divider chain behind stage 1's divider input and the duty-cycle detectors on the clock outputs.
  The band and code come from the sweep (at tt 25 C from a short sweep of its own: the ring
  bench's calibration and 5 bands about the target). A 60 ns free run of the injection deck at
  that code (read from 30 ns) gives the free-running frequency and the code centre that puts it
  at 16 x fref; then one lock run at each of centre, +16, -16 LSB, stopping at the first that
  locks. locked = 1 when each of 32 reference cycles after the first 6 holds exactly 16 rising
  clk_i edges and the delay from the reference edge at the pin to the next rising clk_i edge moves
  by at most 2 % of the output period peak to peak (lock_figures, on measure.lock_window; tests in
  tests/test_wire2x.py). Each lock run runs free for T_FREE_NS before the first reference edge
  (a start from the free run's end state, 80 ns shorter, was tried and moved the figures with
  where the first edge finds the ring: a design-run option only, docs/notes/wire2x-lock-length.md).

## Figures
Standalone runs (`python3 benches/wire2x.py CORNER TEMP`, schematic, leaves of ip/ as committed in
d42149e, run folders build/ring/CORNER_TEMP_wire2x), on the shared machine, two at once.

Part 1 (range and overlap), with the ring bench's figures at wmult 1 beside it (the ring bench
cost note, its "new" rows: the same bench settings, standalone):

| corner, temperature | f_low_ghz | f_high_ghz | overlap_pct (band) | band step max | DAC span min | target band, code | kdac (MHz/LSB) |
|---|---|---|---|---|---|---|---|
| ss 105 C, wmult 2 | 1.55441 | 6.30852 | 67.91 % (7) | 3.44 % | 9.14 % | 9, 584 | 0.4881 |
| ss 105 C, wmult 1 | 1.55808 | 6.41826 | 69.84 % (1) | | | 9, 453 | 0.4907 |
| move | -0.24 % | -1.71 % | -1.9 pp | | | | |
| ff -20 C, wmult 2 | 2.81254 | 10.6452 | 68.10 % (3) | 3.18 % | 9.31 % | 57, 515 | 0.3259 |
| ff -20 C, wmult 1 | 2.81623 | 10.7950 | 67.75 % | | | 57, 491 | 0.3249 |
| move | -0.13 % | -1.39 % | +0.35 pp | | | | |
| ff 105 C, wmult 2 | 2.97656 | 10.4626 | 68.28 % (7) | 2.89 % | 8.69 % | 61, 538 | 0.2635 |
| ff 105 C, wmult 1 (README: the sign-off run of commit eeceb4e) | 2.98 | | | | | | |

Every end run meets its rows: the top at ss 105 C 6.31 GHz against 4.8 (31 % margin), the
bottom at ff 105 C 2.977 GHz against 3.2 (7.0 % margin; at wmult 1 the highest bottom of the six
ends, 2.98 GHz) and at ff -20 C 2.81 GHz, the overlap at least 67.9 % against 10 %. The ss 105 C
sweep ran twice with the same figures. The doubled wire load moves the top by 1.4 to 1.7 % and the
bottom by 0.1 to 0.2 % (likely: the band capacitors dominate the slow bands' load, the wire the fast
bands'; not isolated by a run). Then (the same bench, standalone, tree of commit 0b25705's
bench with leaves of d42149e, about 10 core-minutes each): tt -20 C f_low 2.1707, f_high 8.5204 GHz,
overlap 62.95 % (band 7); ss -20 C f_low 1.7271, f_high 6.9310 GHz, overlap 60.19 % (band 7), the
lowest overlap of the ends run (62.3 % at wmult 1, the sign-off run of commit eeceb4e: -2.1 pp).
Not run standalone: tt 105 C (the sign-off run runs it).

Part 2 (locked). Only tt 25 C ran with the bench as it stands (T_FREE_NS = 100); ss 105 C and
ff -20 C ran with the earlier 20 ns free stretch, and ss 105 C once more at 100 ns as a scratch run
of the bench's lock_run at one code (the runs and their causes: docs/notes/wire2x-lock-ss-ff.md):

| run | band, sweep code | free run (from 30 ns; 1 to 3 ns) | code run | its free stretch | counts | phase p-p | locked |
|---|---|---|---|---|---|---|---|
| tt 25 C, bench (100 ns free) | 25, 331 (short sweep, 5 bands) | 4.00107 GHz; 4.03316 | 328 (centre) | 3.99531 GHz (50 to 100 ns) | 16 in all 32 | 1.82 % | 1 |
| ss 105 C, 20 ns free | 9, 584 | 4.68337 GHz; 4.82934 | 823 (centre) | 4.80720 GHz (10 to 20 ns) | 16 in all 32 | 26.9 % | 0 |
| ss 105 C, 100 ns free (scratch, one code) | 9, 584 | as above | 823 | 4.78882 GHz (50 to 100 ns) | 16 in all 32 | 46.9 % | 0 |
| ff -20 C, 20 ns free | 57, 515 | 3.18110 GHz; 3.20664 | 573 (centre) | 3.20354 GHz (10 to 20 ns) | 16 in all 32 | 7.13 % | 0 |

At tt the delay from the reference edge to clk_i pulled in within 4 cycles (48.5 to 37.7 ps) and
then moved late by a falling 0.3 to 0.0 ps a cycle (37.7 to 42.3 ps) as the bias still settled:
locked by the whole criterion with 0.18 % of a period to spare. The ss runs were stopped after
their first code (the second, 839, had started) and the ff run likewise (589 had started), for the
time: the bench would have gone on to the other codes.

Moves from 1x: the target code rose from 453 to 584 at ss 105 C and from 491 to 515 at ff -20 C (the
sweep's reading), the band stayed (9 and 57). The sweep's frequency at its target code lies 2.5 %
(ss 105 C) and 0.6 % (ff -20 C) above the injected deck's own free run read from 30 ns, and 0.03 %
below it at tt 25 C; the injected deck's own reading over 1 to 3 ns lies 0.8 to 3.1 % above its
reading from 30 ns (docs/notes/wire2x-free-run-settling.md), as the loop bench found at 1x.

## Cost (one core)
CPU time of the runs (`/usr/bin/time -v` on the standalone command; the parts from the run
folders' file times, the processes running at 99 % of a core), two runs at once on the shared
machine:

| run | part 1 | free run (60 ns) | one lock run | total |
|---|---|---|---|---|
| ss 105 C (20 ns free) | 8.7 (first run: 10.2) | 3.5 | 8.9 (20 ns free); 11.3 (100 ns, scratch) | 21.1 |
| ff -20 C (20 ns free) | 11.0 | 4.8 | 14.4 (20 ns free) | 30.2 |
| tt 25 C (bench) | 1.7 (short sweep) | 3.9 | 14.3 (100 ns free) | 19.9 |
| ff 105 C (bench, part 1 only) | 9.5 | - | - | 9.5 |

With the bench as it stands a run costs about 9 to 11 core-minutes at an `at` temperature alone
(tt -20 and 105 C, ss -20 C, ff 105 C), 20 to 49 at tt 25 C (one to three codes), about 24 to 46 at
ss 105 C and, estimated from the 20 ns run (290 ns of lock run at ff), 35 to 75 at ff -20 C: the
aim of 15 core-minutes a run is missed wherever part 2 runs. The lock runs' length is set by count
(60 ns free run, 100 ns free, 6 + 32 cycles); what costs is the 100 ns free stretch and the 32
measured cycles at 50 steps an output period. [[bench]] wire2x has minutes = 120.

## What is left open
- injection_lock_wire2x: met at tt 25 C only; at ss 105 C the search's centre lies below the
  code that holds the ring and the injection there is weak, at ff -20 C the pull-in takes more
  than 6 cycles (docs/notes/wire2x-lock-ss-ff.md: re-centring on each lock run's own free stretch,
  more settling cycles or a first edge placed at the locked phase). Not run with the bench as it
  stands at ss 105 C or ff -20 C.
- The range rows at tt -20 and 105 C and ss -20 C were not run standalone.
- The ring bench's 1 ns reading (shared with part 1 by definition) reads the frequencies high by
  up to 2.5 % (ss): pessimistic for range_low, optimistic for range_high (31 % margin at ss 105 C).
- Not in part 2's deck: the divider chain behind stage 1's divider input and the duty-cycle
  detectors (their inputs load the clock outputs, not the ring).

## One code in the sign-off run
The sign-off run tries the centre code alone (CODE_OFFSETS = (0,)): a lock run costs about 11
core-minutes at ss and 17 at ff, and the three codes of the design runs would put the ff -20 C run
near 70 core-minutes, longer than any other job of CI. At tt the centre locked on the first try;
at ss and ff the runs above missed on the phase, not on the code (docs/notes/wire2x-lock-ss-ff.md),
so the row stays pending there either way.

## The lock run's length (a shorter start tried)
What the lock run's length needs, read from the CI-style run of commit 1e4962f, and a lock run
started from the free run's end state (20 ns free instead of 100): docs/notes/wire2x-lock-length.md.
At ff -20 C it cost 33.4 against 43.0 core-minutes but moved the phase from 2.147 to 2.792 % p-p;
at tt 25 C 24.6 against 36.7, and the row went from locked = 1 (1.816 %) to 0 (3.763 %): with 6
settling cycles the figure follows where the first reference edge finds the ring. Not taken: the
sign-off keeps the start from rest.
