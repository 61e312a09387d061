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
pulse-share bench unchanged since), bench code of commit a626c2b (tt 25 C), 4e92a93 (ss -20 and
105 C first runs, ff), 4ca2b82 (tt -20 and 105 C, ss reruns); the figures of a condition that
passes are computed by the same code in all three (later commits changed only what a failed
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

## The redesign at tt (7-bit trim, detector on stage 3 crossed, ring-tracking pulse_gen)
Tree: blk after merging det (c0b08d4) and pg (9b2a2f6), merge commit 4159e46; schematic,
standalone, band / DAC 27 / 512, trim code 64 in the locked runs, sigma 3 ps (default).
Runs: `python3 benches/inj_block.py --corners tt --temps T --out build/inj_block/redesign`, locked
runs with bench code of commit 6795a7c, replays (`--reuse-locked`, the saved locked runs) with
534bee8.

| condition | T0 ps (at 10 ns) | width ps (share %) | beta early / late | clk_bb - centre ps | e spread ps | e_off ps at 0 / 64 / 127 | ps a code (mid residual ps) | null code | margin to 0 / 127, sigma | verdict | cost |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 258.3 (258.4) | 46.7 (18.08) | 0.376 / 0.462 | -30.51 | 0.64 | -21.22 / +1.48 / +24.82 | 0.363 (0.33) | 59.0 | 7.07 / 8.27 | ok, all aims met | 20.8 + 10.6 = 31.4 |
| tt -20 C | 247.1 (247.2) | 46.8 (18.94) | 0.363 / 0.426 | -30.65 | 0.74 | not measured | - | - | - | FAIL: a replay's op failed | 20.2 + 1.7 (stopped) |
| tt 105 C | 258.2 (258.2) | 45.2 (17.51) | 0.360 / 0.498 | -29.49 | 0.21 | not run | - | - | - | locked runs only (stopped before the replays) | 22.1 |

At tt -20 C (replays of the saved locked runs with commit 07e7776) the replay at code 0 still
failed: with gminsteps=0 the deck's `op` failed by source stepping too, and its error line failed
the run, while the transient's own operating point then solved; open (next: the replay without the
explicit `op`, or the op's failure judged by the transient's). At tt 105 C (bench code 534bee8) the
locked runs finished and were saved; the replays were stopped unrun for lack of time.

Read: at tt 25 C the redesign meets every aim: the share 18.1 %, both pulls above 0.35, clk_bb 30.5 ps
before the pulse centre, the stage-3 detector's crossing 4.7 ps from clk_bb's rise (the ring locked
with stage 0 falling at the pulse, 7.3 ps after its centre), the null at code 59 of 0..127 with
7.1 and 8.3 sigma of a 3 ps offset to the ends (21.2 and 24.8 ps). The trim moves clk_bb
0.373 ps a code and the detector's null 0.363 ps a code; the mid code sits 0.33 ps off the line
through the three codes (a slight bend, within one code). Cost: the locked runs 20.8
core-minutes (pulse_gen's ramp and trim cells, about 1.7 times the product before), the 41
replays 10.6 (each of pulse_gen's 7-bit trim and two detectors over 0.95 ns).

## Design failures met (bench; cause, fix)
- With the ring-tracking pulse_gen the transient's operating point failed (gmin and source
  stepping; "trouble with node ref"): at tt -20 C in the free run and at tt 25 C in the locked run,
  whose reference came from two pulse sources and a B-source switch (the pulse-share bench's).
  The same deck's `op` solved by source stepping. Fix: every deck runs `op` before `tran` (the
  transient's then converges from it), and the locked runs' reference is one PWL source with the
  same edges (an independent source on rs, as in the free run that solved); commits 159660d and
  6795a7c. The rows of the product before the redesign ran with the switch (the same edges).
- The redesign's pulse comes about 430 ps after the reference edge (the ramp), after the replay's
  fixed read time (0.75 ns, 0.45 ns after the edge): the replay failed ("clk_bb rises too late").
  Fix: the decision is read 0.2 ns after the recorded clk_bb rise, the replay run 50 ps beyond it
  (commit 534bee8); the saved locked runs of tt 25 and -20 C were replayed again (--reuse-locked).
- At tt -20 C a replay's `op` failed (gmin and source stepping) and its error line failed the run,
  though the transient's own operating point then solved. Fix: the replay deck takes
  `.option gminsteps=0` (source stepping alone solved it); commit 07e7776.

## Not run
Mismatch (the margins take the detector's offset sigma as a number), the doubled wire load, the
loop, supply steps, the other taps on the ring as devices (1.5 fF a side stands for them), the XOR
on the detectors' outputs.
