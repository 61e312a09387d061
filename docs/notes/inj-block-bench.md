# The injection block bench (benches/inj_block.py)

## What it judges
One bench for the injection block, the ring (ring_osc with its switch), pulse_gen and the
detectors as ilcm_analog places them, at each corner and temperature: the pulse's share of the
ring's period (aim 15 to 20 %), the pull of one pulse on each side (beta early and late, aim each
at least 0.25, 0.35 wanted), clk_bb's place about the pulse centre, and the detector's null code on
the trim with its margin to each end, in sigma of the detector's offset (3 ps unless given). It takes the pulse-share bench's measurements (pulse, timing
error, beta, the ngspice runner) and the injection deck's replay of a locked recording into the
real detectors, clocked by the real pulse_gen (part 2 of the injection block deck).
What the product is comes from the netlists, not from the bench: the trim width from pulse_gen's
ports, the ring, pulse_gen and detector lines from ilcm_analog (written into the deck with vss at
0, pulse_gen's supply on its own source, its reference from the bench's driver), the detectors'
stages and crossed inputs, the injected stage from ring_osc, and every pulse_gen input that comes
from the ring (the redesign's vbn), which is recorded in the locked run and replayed.
The early/late detector is the one whose stage crosses nearest clk_bb's rise in the recording; the
other must be at least T0/8 from its own crossing there, or the condition fails.

## Choices
- Period: taken over the 16 periods centred on the replayed cycle's pulse (about 46 ns at tt), not
  at 10 ns. The ring's bias still creeps: T0 moved -0.040 % at tt 25 C and +0.096 % at ff 105 C
  between the two; at tt that is 0.1 ps a period, 1.6 ps of phase a reference cycle that a lock set
  from the 10 ns period would have to absorb. The free run goes on to past the replayed cycle, which
  costs about one locked run more than the pulse-share bench's 10 ns.
- Null code: e_off (the detector's null minus the injection's null, ps of ring timing) by
  bisection over the recording's shift (+-T0/4, halved below 0.1 ps: 13 replays) at codes 0, mid
  and top, a least-squares line through the three (its zero the null code; the mid code's residual
  printed), then one replay at zero shift at floor(null) - 1 and ceil(null) + 1, which must decide
  oppositely (the null confirmed with the real detector, not only by the line). 41 replays of
  0.8 ns (39 when the null is off the trim: no confirmation). A bisection over codes at zero shift
  would take NT + 2 replays (9 for 7 bits) but gives no e_off at the ends, which the margins need
  (two more shift bisections: 35 replays in all), so it costs the same and gives no slope; the fit
  was taken. Measured cost: 1.1 to 2.3 core-minutes a condition (the same 41 replays; the spread is
  the machine's load), against 9.6 to 13.3 for the free, delay and locked runs.
- Margin: a detector offset d moves e_off at every code by d; the trim re-nulls it until the null
  reaches an end, so the margin to code 0 is -sgn x e_off(0) / sigma and to the top code
  sgn x e_off(top) / sigma, sgn the line's slope sign; negative when the null is off that end.
- Verdict: FAIL when a figure cannot be measured (a missing edge, a short or aborted run, a garbled
  file, a lock not settled within 1 ps over three pulses, no flip in +-T0/4, an unconfirmed null)
  or when the null is off the trim; exit 1 on any failed condition. The aims are printed beside it.

## Figures, the product before the redesign (5-bit trim, detector on stage 0, pulse_gen of CMOS delays)
Schematic, standalone, one ngspice process at a time, band / DAC tt 27 / 512, ss 8 / 512, ff
60 / 512, trim code 16 in the locked runs, sigma 3 ps (default). Runs: `python3 benches/inj_block.py
--corners C --temps T --out build/inj_block/present` on the tree of commit 0728d8a (ip/ and the
pulse-share bench unchanged since), bench code of three commits of the bench's working branch,
trees not kept in the history (one for tt 25 C, one for the ss -20 and 105 C first runs and ff, one
for tt -20 and 105 C and the ss reruns; the bench came to main in commit 47eacae); the figures of a
condition that passes are computed by the same code in all three (later commits changed only what a failed
condition prints and the sigma's label). Cost in core-minutes on one core: locked (free, delay,
r0 rp rm) + null (41 replays) = total.

| condition | T0 ps (at 10 ns) | width ps (share %) | beta early / late | clk_bb - centre ps | e spread ps | e_off ps at 0 / 16 / 31 | ps a code | null code | margin to 0 / 31, sigma | verdict | cost |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 257.1 (257.2) | 44.3 (17.22) | 0.390 / 0.483 | +4.71 | 0.62 | -3.36 / +2.54 / +8.13 | 0.371 | 9.09 | 1.12 / 2.71 | ok | 12.3 + 2.26 = 14.5 |
| tt -20 C | 246.0 (246.1) | 42.2 (17.17) | 0.390 / 0.471 | +4.28 | 0.68 | -3.45 / +2.13 / +7.42 | 0.351 | 9.87 | 1.15 / 2.47 | ok | 10.0 + 1.13 = 11.1 |
| tt 105 C | 257.0 (257.0) | 47.0 (18.28) | 0.364 / 0.501 | +5.40 | 0.20 | -1.29 / +5.11 / +11.14 | 0.401 | 3.22 | 0.43 / 3.71 | ok | 9.6 + 2.18 = 11.8 |
| ss -20 C | 186.9 (187.0) | 56.0 (29.94) | - | +9.15 | 2.18 | - | - | - | - | FAIL: lock not settled | 5.6 (free, delay, r0) |
| ss 105 C | 209.1 (209.1) | 62.4 (29.85) | - | +11.05 | 1.88 | - | - | - | - | FAIL: lock not settled | 5.8 (free, delay, r0) |
| ff -20 C | 328.0 (328.0) | 33.1 (10.09) | 0.356 / 0.408 | +1.27 | 0.41 | -10.13 / -6.85 / -3.80 | 0.204 | 49.61 | 3.38 / -1.27 | FAIL: null off the trim | 12.4 + 1.12 = 13.5 |
| ff 105 C | 309.6 (309.3) | 36.7 (11.86) | 0.329 / 0.424 | +1.83 | 0.37 | -9.26 / -5.56 / -2.00 | 0.234 | 39.62 | 3.09 / -0.67 | FAIL: null off the trim | 13.3 + 1.95 = 15.2 |

Read: the product before the redesign fails at ss (the lock does not settle: the pulse is 30 % of
the period) and at ff (the detector's null lies 2.0 to 3.8 ps beyond code 31), and where it passes
(tt) its margins are 0.43 to 3.71 sigma of a 3 ps offset, under 3 sigma at the low end everywhere.
At ff the ring locked to the injected stage's other crossing (the detector's decision below the
null was 1, at tt 0): the switch shorts both alike, and the crossing-sense detector undoes the
sense. These are the failures that the redesign (a 7-bit trim, the detector on stage 3, a
pulse_gen that follows the ring) addresses. The ring here carries bbpd_dummy on stages 1 and 3, as
ilcm_analog does, which the pulse-share bench's deck leaves out: T0 257.1 ps at tt 25 C against its
256.0 ps.

## The redesign at every corner (7-bit trim, detector on stage 3 crossed, ring-tracking pulse_gen)
Schematic, standalone, band / DAC tt 27, ss 8, ff 60 / 512, trim code 64 in the locked runs, sigma
3 ps (default). tt 25 C: the tree of branch blk's merge, a tree not kept in the history (its
pulse_gen and bbpd differ from the later tree's: Ctf and Ct_j, the detector's sizes), locked runs
and replays with that branch's bench code (its fixes below are in commit 47eacae), all replays with
the filesource (not rerun on the later tree). The other rows: commit d2677b9 with
docs/notes/injection-redesign.patch applied (a tree not kept in the history; the patch leaves
benches/inj_block.py as d2677b9 has it), `python3 benches/inj_block.py
--corners C --temps T --out build/inj_block/NAME`, then `--reuse-locked` (the saved locked runs
replayed) with the later bench code where the replay was mended; the column gives the bench code of
the locked runs / of the replays (the locked runs' code is the same in all; the replay's mends
change how its operating point is found, not the circuit replayed). Up to four conditions ran side
by side on a machine shared with other runs: costs are CPU minutes, inflated by the load.

| condition | T0 ps (at 10 ns) | width ps (share %) | beta early / late | clk_bb - centre ps | e spread ps | e_off ps at 0 / 64 / 127 | ps a code (mid residual ps) | null code | margin to 0 / 127, sigma | verdict | cost | bench code |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 258.3 (258.4) | 46.7 (18.08) | 0.376 / 0.462 | -30.51 | 0.64 | -21.22 / +1.48 / +24.82 | 0.363 (0.33) | 59.0 | 7.07 / 8.27 | ok, all aims met | 20.8 + 10.6 = 31.4 | branch blk (not kept in the history) |
| tt -20 C | 247.7 (247.8) | 46.9 (18.95) | 0.356 / 0.419 | -24.52 | 0.76 | -15.15 / +6.80 / +29.24 | 0.349 (0.28) | 43.7 | 5.05 / 9.75 | ok, all aims met (2 replays without the op) | 18.4 + 16.4 = 34.8 | 9b1d1e6 / 49fc801 |
| tt 105 C | 258.9 (258.9) | 45.3 (17.49) | 0.353 / 0.491 | -23.29 | 0.22 | -9.01 / +12.04 / +33.46 | 0.334 (0.24) | 27.3 | 3.00 / 11.15 | ok, all aims met | 18.2 + 12.9 = 31.1 | d2677b9 / 49fc801 |
| ss -20 C | 188.5 (188.6) | 34.3 (18.21) | 0.398 / 0.608 | -18.00 | 0.75 | +7.23 / +22.23 / not measured | 0.234 (two codes) | about -31 (two codes) | - | FAIL: at code 127 the transient's own op failed (the deck's op solved) | 17.3 + 19.8 (stopped) | 625e637 / 5e5ed59 |
| ss 105 C | 210.9 (210.9) | 32.4 (15.39) | 0.361 / 0.587 | -16.39 | 0.43 | +10.32 / +24.84 / +40.59 | 0.238 (0.49) | -42.3 | -3.44 / 13.53 | FAIL null code -42.29 outside the trim 0..127 | 15.1 + 12.7 = 27.8 | d2677b9 / 4cccd8c |
| ff -20 C | 329.8 (329.9) | 62.9 (19.08) | 0.212 / 0.254 | -32.91 | 0.40 | -39.98 / -9.38 / +21.62 | 0.485 (0.30) | 82.7 | 13.33 / 7.21 | ok, aims missed: beta_early 0.212 < 0.25; beta_late 0.254 < aim 0.35 | 21.8 + 11.0 = 32.8 | d2677b9 / 4cccd8c |
| ff 105 C | 311.4 (311.2) | 59.7 (19.16) | 0.267 / 0.321 | -31.02 | 0.38 | -27.56 / +1.33 / +30.37 | 0.456 (0.20) | 60.6 | 9.19 / 10.12 | ok, aims missed: beta_early 0.267 < aim 0.35; beta_late 0.321 < aim 0.35 | 28.3 + 12.2 = 40.5 | 4cccd8c / 5e5ed59 |

Read: the null lies inside the trim at tt -20, 25 and 105 C, ff -20 and 105 C; at ss 105 C it does
not: e_off is +10.3 ps at code 0 (the line's zero at code -42.3; 3.4 sigma of a 3 ps offset short of
code 0), so the loop's trim preset there has no code; ss -20 C was not completed (at code 127 the transient's own op failed where the deck's op had solved: the bench's remaining open stop), but its codes 0 and 64 put the null near code -31, 7.2 ps beyond code 0, off the trim too. The trim presets from the
null codes (nearest code, confirmed by one replay on each side): tt -20 C 44, tt 105 C 27, ff -20 C
83, ff 105 C 61; ss has none. The trim's reach is 0.33 to 0.35 ps a code at tt, 0.24 at ss 105 C and 0.49 at ff
-20 C (e_off's slope; clk_bb's own 0.243 at ss 105 C). Aims missed: at ff -20 C the pull is weak
(beta 0.212 early, under 0.25, and 0.254 late, under 0.35), at ff 105 C both under 0.35 (0.267 /
0.321); at tt 105 C the margin to code 0 is
3.00 sigma, on the aim. The pulse_gen netlist's comment says Ctf puts the mid code in the middle of
the detector's nulls at tt, ss and ff: this bench finds the nulls at codes 27 to 83 over tt and ff
and below code 0 at ss 105 C; the cause (the detector's decision delay at ss and hot, or the
estimate behind Ctf) is not found here.

The ring's creep: the bench reads T0 at the replayed cycle, but the free period is still falling
there (from 10 ns: -0.05 % at tt and ss -20 C, +0.09 % at ff 105 C, -0.002 to -0.015 % elsewhere;
a rising period gives a lag of the other sign through beta), and a first-order lock
lags a ramp: e at the recorded cycle sits off the lock's null by about 16 x (the period's fall a
reference cycle) / beta^2. `python3 benches/inj_lag.py build/inj_block/NAME/CORNER_TEMPc` fits
e[k+1] = (1 - beta) e[k] + beta e_null + c 16 dT[k] over the locked run's pulses (dT from the free
run; c near 1 checks the model) and moves every e_off by the lag (an estimate, not the bench's
figure):

| condition | lag ps (fit beta, c) | null code at the lock's null | margin to 0 / 127, sigma |
|---|---|---|---|
| tt -20 C | +0.70 (0.396, 0.96) | 41.7 (bench 43.7) | 4.82 / 9.98 |
| tt 105 C | +0.14 (0.444, 1.11) | 26.9 (bench 27.3) | 2.96 / 11.20 |
| ss -20 C | +0.52 (0.477, 0.98) | - | - |
| ss 105 C | +0.25 (0.506, 1.27; c outside 0.8..1.25: not trusted) | -43.3 (bench -42.3) | -3.52 / 13.61 |
| ff -20 C | -0.29 (0.216, 1.05) | 83.3 (bench 82.7) | 13.42 / 7.11 |
| ff 105 C | +0.54 (0.302, 0.98) | 59.5 (bench 60.6) | 9.01 / 10.30 |

So the creep biases the null code by up to 2.0 codes (tt -20 C: 43.7 to 41.7) and the margins by up to 0.23 sigma; no
verdict changes, but at tt 105 C the margin to code 0 falls from 3.00 to 2.96 sigma, under the aim.
The bench's start (the balanced operating point with a kick) was not changed.

## Design failures met (bench; cause, fix)
- With the ring-tracking pulse_gen the transient's operating point failed (gmin and source
  stepping; "trouble with node ref"): at tt -20 C in the free run and at tt 25 C in the locked run,
  whose reference came from two pulse sources and a B-source switch (the pulse-share bench's).
  The same deck's `op` solved by source stepping. Fix: every deck runs `op` before `tran` (the
  transient's then converges from it), and the locked runs' reference is one PWL source with the
  same edges (an independent source on rs, as in the free run that solved); both in commit
  47eacae. The rows of the product before the redesign ran with the switch (the same edges).
- The redesign's pulse comes about 430 ps after the reference edge (the ramp), after the replay's
  fixed read time (0.75 ns, 0.45 ns after the edge): the replay failed ("clk_bb rises too late").
  Fix: the decision is read 0.2 ns after the recorded clk_bb rise, the replay run 50 ps beyond it
  (in commit 47eacae); the saved locked runs of tt 25 and -20 C were replayed again (--reuse-locked).
- At tt -20 C a replay's `op` failed (gmin and source stepping) and its error line failed the run,
  though the transient's own operating point then solved. Fix then: `.option gminsteps=0` (in commit
  47eacae); it did not cure it (below) and was taken out again.
- Cause of that stop: the replay drove the recorded ring nodes and vbn from a filesource code model.
  Source stepping scales every independent source with the supplies, so it starts from the all-zero
  circuit, but it leaves a code model's outputs at their full value: vdd near 0 with the detectors'
  inputs at 0.5 to 0.7 V and vbn at 0.35 V, a start far from any solution. Fix: one independent PWL
  source a replayed node (commit 9b1d1e6); the saved tt -20 C deck of the earlier tree, which failed
  so, then solved by source stepping (node voltages the same to 1e-9 V).
- With the PWL sources the transient stopped at 0.3 ns ("Timestep too small", ss and tt 105 C): at
  shift 0 the recording's point on the locked run's reference edge fell on the replay's reference
  edge. Fix: no PWL point within 0.5 ps of the reference source's corners (commit 4cccd8c).
- On the later tree the replay's op still failed at tt and ss -20 C ("trouble with node ref", gmin
  and source stepping), at one ss -20 C shift the transient's own op too. Fixes: a replay whose op
  alone fails runs again without it (the transient's own op; printed as replay_op_fallbacks, two at
  tt -20 C; commit 49fc801); the replay's nodesets on the StrongARM's latch nodes xp and xn only
  (with the input pair's drains and the set-reset latch's nodes the op failed; commit dca317a); gmin
  stepping kept (with source stepping alone that ss -20 C replay failed both; commit 5e5ed59). The
  four saved decks that had failed then solved.

## Not run
ss -20 C's null to the end (its code-127 bisection), tt 25 C on the later tree. Mismatch (the margins take the detector's offset sigma as a number), the doubled wire load, the
loop, supply steps, the other taps on the ring as devices (1.5 fF a side stands for them), the XOR
on the detectors' outputs.
