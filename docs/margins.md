## Margins at 1x and 2x wire load

How each margin moves when every wire load is doubled. 1x: the schematic with its estimated wire
loads (0.15 fF a driven net, times cscale); 2x: the same netlists with wmult = 2 passed down to
every wire load (the doubled-wire-load view; that every wire load of its decks doubles and nothing
else moves is checked by `python3 benches/wire_load_check.py`). Margin: the distance from the
limit as a share of the limit (range rows, and the lock's phase as a share of the 2 % of a period
allowed); for band_overlap in percentage points above 10 %. Move: the 2x margin minus the 1x one.
No figure here is new: each comes from the run named below it.

| row, end | limit | 1x figure | 1x margin | 2x figure | 2x margin | move |
|---|---|---|---|---|---|---|
| range_low, ss 105 C | <= 3.2 GHz | 1.55808 GHz | 51.3 % | 1.55441 GHz | 51.4 % | +0.1 pp (bottom -0.24 %) |
| range_low, ff -20 C | <= 3.2 GHz | 2.81623 GHz | 12.0 % | 2.81254 GHz | 12.1 % | +0.1 pp (-0.13 %) |
| range_low, ff 105 C (worst) | <= 3.2 GHz | 2.98207 GHz | 6.8 % | 2.97656 GHz | 7.0 % | +0.2 pp (-0.18 %) |
| range_low, ss -20 C | <= 3.2 GHz | not recorded | - | 1.7271 GHz | 46.0 % | - |
| range_low, tt -20 C | <= 3.2 GHz | not recorded | - | 2.1707 GHz | 32.2 % | - |
| range_low, tt 105 C | <= 3.2 GHz | not recorded | - | not recorded | - | - |
| range_high, ss 105 C (worst) | >= 4.8 GHz | 6.41826 GHz | 33.7 % | 6.30852 GHz | 31.4 % | -2.3 pp (top -1.71 %) |
| range_high, ff -20 C | >= 4.8 GHz | 10.7950 GHz | 124.9 % | 10.6452 GHz | 121.8 % | -3.1 pp (-1.39 %) |
| range_high, ff 105 C | >= 4.8 GHz | 10.6116 GHz | 121.1 % | 10.4626 GHz | 118.0 % | -3.1 pp (-1.40 %) |
| range_high, ss -20 C | >= 4.8 GHz | not recorded | - | 6.9310 GHz | 44.4 % | - |
| range_high, tt -20 C | >= 4.8 GHz | not recorded | - | 8.5204 GHz | 77.5 % | - |
| range_high, tt 105 C | >= 4.8 GHz | not recorded | - | not recorded | - | - |
| band_overlap, ss 105 C | >= 10 % | 69.84 % | +59.8 pp | 67.91 % | +57.9 pp | -1.9 pp |
| band_overlap, ff -20 C | >= 10 % | 67.75 % | +57.8 pp | 68.10 % | +58.1 pp | +0.3 pp |
| band_overlap, ff 105 C | >= 10 % | 69.44 % | +59.4 pp | 68.28 % | +58.3 pp | -1.2 pp |
| band_overlap, ss -20 C (worst) | >= 10 % | 62.3 % | +52.3 pp | 60.19 % | +50.2 pp | -2.1 pp |
| band_overlap, tt -20 C | >= 10 % | not recorded | - | 62.95 % | +53.0 pp | - |
| band_overlap, tt 105 C | >= 10 % | not recorded | - | not recorded | - | - |
| lock, tt 25 C | locked = 1, phase <= 2 % p-p | 1, 0.83 % p-p (closed loop) | 59 % | 1, 1.82 % p-p (injected ring, DAC static) | 9 % | not the same bench (see below) |
| lock, ss 105 C | as above | 0, best 2.44 % p-p (closed loop) | missed | 0, 46.87 % p-p (injected ring) | missed | not the same bench |
| lock, ff -20 C | as above | 0, 5.18 % p-p, settled late (closed loop) | missed | 0, 2.15 % p-p (injected ring) | missed | not the same bench |

Runs (schematic at 1x, doubled wire load at 2x; every range and overlap figure a reading of the
ring bench's sweep 1 ns after each run's operating point, which both views share):
- 1x ss 105 C and ff -20 C: the "new" rows of the note "Ring bench: the sweep costs ~40 minutes of
  one core, above its ~10-minute budget", section "Check, like for like" (`python3 benches/ring.py
  CORNER TEMP`, standalone, full sweeps, wmult 1); the sign-off run of a CI-style clone of commit
  eeceb4e read the same ends as 1.56 and 6.42 GHz (ss 105 C) and 10.80 GHz (ff -20 C) (README,
  Results). 1x ff 105 C: the committed bench's readings in the note "Ring and wire2x sweeps: the
  reading 1 ns after an operating point is not settled, and a continuous sweep tried", section
  "What was seen" (standalone, wmult 1); the sign-off run of commit eeceb4e read 2.98 GHz. 1x
  ss -20 C overlap: that sign-off run's worst end; it gives 64.1 to 72.6 % at the other ends without
  naming them, so their per-end figures are not recorded here, nor its tt -20 C, tt 105 C and
  ss -20 C ranges.
- 2x: `python3 benches/wire2x.py CORNER TEMP`, standalone, leaves of commit d42149e (the note
  "wire2x: the ring's range and the injected ring's lock with every wire load doubled", section
  "Figures"); tt 105 C was not run standalone.
- Lock at 1x: the loop bench, `python3 benches/loop.py CORNER` (tt: commit b3d58df, 120 cycles,
  rerun on the tree of commit d42149e with the same figures; ss from code 700, and ff: the tree of
  commit d42149e; README, Results). Lock at 2x: the wire2x bench's part 2 (tt 25 C: 100 ns free,
  band 25, code 328, the same note; ss 105 C and ff -20 C: the bench of commit 0c0cb3b, one code,
  the note "wire2x bench: ss 105 C and ff -20 C held 16 edges a cycle but did not lock by the
  phase").

The 1x range runs name no commit and the 2x runs used the leaves of commit d42149e, so a move
may mix the wire load with a change of the leaves between them. Like for like on one tree (commit
43983fd, `RING_WMULT=W RING_BANDS=0 python3 benches/ring.py tt 25` with W = 1 and 2, standalone,
band 0 only, the fastest band, 2.6 and 2.7 core-minutes): 7.58486 -> 7.46282 GHz at code 0, 8.26418 -> 8.13098
GHz at code 1023, -1.61 % at both, in line with the top's move above (tt 25 C is no row's end).

What moved: doubling the wire loads takes the top of the range down by 1.4 to 1.7 % and the
bottom by 0.1 to 0.2 %, so range_high loses 2.3 to 3.1 points of margin and range_low gains 0.1
to 0.2 (its worst end, ff 105 C, 7.0 % at 2x); the overlap moves by -2.1 to +0.3 points and stays
above 50 points at every end recorded. Every range and overlap figure recorded meets its limit at
both loads. The lock figures do not compare like for like: at 1x the closed loop (tracking DAC)
was run, at 2x the injected ring at a static DAC; the injected ring at a static DAC at 1x is not
recorded. At tt the 2x lock holds with 0.18 % of a period to spare; ss and ff lock at neither load
(pending rows lock and injection_lock_wire2x). Not measured at 2x: reference_spur, power.
The 1 ns reading is not settled (pending row ring-reading-settle): settled, the worst bottom
at 1x is about 3.02 GHz (5.6 %) and the worst top about 6.28 GHz (31 %).
