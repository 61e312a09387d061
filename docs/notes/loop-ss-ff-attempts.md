# Loop at ss and ff: the recorded attempts at lock

The specification's lock row holds at every corner; the loop bench (python3 benches/loop.py CORNER,
schematic) has locked at tt only. Each attempt below is a whole run of the bench with its figures;
the causes are in the notes named.

## ss (fref 300 MHz, 4.8 GHz, 105 C)
| # | run | preset | result |
|---|---|---|---|
| 1 | standalone, leaves of commit dda02a3 | band 9, code 460 (the ring bench's target) | not locked: the ring slipped (15 or 16 clk_i edges a cycle, 2.2 to 2.4 % below 4.8 GHz); the ring bench read its runs before the bias settled (docs/notes/loop-preset.md) |
| 2 | sign-off run, CI-style clone of commit eeceb4e | code 672 (the deck run free) | not locked: slipping, the code at 673 (the pulsed ring runs slower than the free one, docs/notes/loop-preset.md) |
| 3 | standalone, leaves of commit 960e7c9 (acquisition ended on 3 changes in 12) | code 700 | not locked: acquisition ended in the pull-in (700 -> 691), the tracking gain climbed back to 704, held but the phase moving 5.9 % p-p (docs/notes/logic-acq-exit.md) |
| 4 | standalone, commit b3d58df | code 700, start at the other lock point | not locked: started 0.476 of a period away but only 1.5 LSB from the held code (median 701.5); phase 2.12 % p-p; spur -27.5 dBc (docs/notes/loop-two-lock-points.md) |
| 5 | sign-off run, CI-style clone of commit ba704e9 | code 696 | not locked: the held code 693, 3 LSB from the start; phase 2.29 % p-p; spur -25.4 dBc |
| 6 | standalone, the tree of commit d42149e, `LOOP_PRESET='{"dac": 712}' LOOP_RUN_SUFFIX=_hi` (build/loop/ss_hi), run beside run 7: its logic object was run 7's, so it started from code 700, not 712 (docs/notes/loop-cosim-shared-object.md) | code 700, start at the other lock point, 100 cycles | not locked: started 0.491 of a period and 8 LSB from lock (start_dac_ok 1, start_phase_ok 1), settled by the criterion's tolerances from cycle 57, before the window (67 to 99): 16 clk_i edges every cycle, the code within 1 LSB of 692; missed only phase_ok: 2.44 % p-p against 2 %; spur -25.2 dBc; 3.40 mW; 50.6 core-minutes |
| 7 | standalone, the tree of commit d42149e, `LOOP_PRESET='{"dac": 700, "max_cycles": 180}'` (build/loop/ss_long) | code 700, 180 cycles (the same deck as run 6 but for its length) | not locked: 16 clk_i edges every cycle and the code within 0 LSB of 703 over the window (cycles 147 to 179), but settled by the criterion's tolerances only from cycle 159, the phase moving 17.3 % of a period p-p and the start only 3 LSB from the held code; spur -29.1 dBc; 82.5 core-minutes: the same start as run 6 run longer: after resting at 692 from cycle 57 the code climbed to 703 and the phase wandered |
| 8 | standalone, the tree of commit 89044f6 with R_GAIN_ACQ 1024 and GEAR_STEP 2 (the proposal of docs/notes/loop-acq-gear.md, not the tree's values) and the settled flag after 2 cycles, `LOOP_BLOCKS_AFTER=1 LOOP_RUN_SUFFIX=_f1 LOOP_PRESET='{"dac": 700, "max_cycles": 96}'` (build/loop/ss_f1) | code 700, start at the other lock point, 96 cycles | not locked: started 0.493 of a period from lock (start_phase_ok 1) but only 2 LSB from the held code (698: start_dac_ok 0), settled by the criterion's tolerances from cycle 59, before the window (63 to 95): 16 clk_i edges every cycle, the code within 1 LSB; missed phase_ok: 2.23 % p-p; no settled flag (no step); spur -26.3 dBc; 3.40 mW; position periods 200.0 ps at 0, 216.6 ps at 15, 204.4 to 209.2 at the others; 76.7 core-minutes on a machine with every core busy (85329 time points) |

What the seven share: wherever it starts, the loop comes to rest at ss with the code within 1 to 2 LSB
and 16 edges every cycle, but the delay from the reference edge to clk_i moves by 2.1 to 2.4 % of
the period (runs 4 to 6, just outside the criterion's 2 %; 17.3 % in run 7), and the spur is a sawtooth of -25 to -29 dBc. Run 6
prints the mean period of each of the 16 output positions over the window: 199.5 ps at position 0
(the cycle that the pulse lands in) and 216.5 ps at position 15, 208.6 to 209.2 ps at the others,
against 208.33 ps: the ring between pulses runs about 0.3 % slow, and each pulse advances it by
about 8 ps. The held code is where the detector's decisions balance, not where the injection
pulls least: at ss the detector's null lies outside the clk_bb trim's range (trim 0 is its end,
docs/notes/pulse_gen-ring-tracking.md), and the injection's early side barely pulls (the model
bench's beta fit, docs/notes/model-bench.md), so a period's error of 8 ps is corrected once a
reference cycle, and the phase that the criterion reads moves with every LSB of dither, or, at a held code, wanders (run 7).
Analysis: the phase criterion at ss needs the detector's null within the trim's reach and an
injection that pulls on both sides; both follow from pulse_gen's width and clk_bb's place tracking
inverter delay rather than the ring's (the pulse is 63 ps wide at ss, 30 % of the period). The one
design tried for it (a ring-tracking pulse_gen) moved the null but not into the trim's range. Row
left pending with run 6 as its best figure (phase 2.44 % p-p; run 4's 2.12 % missed on its start
code instead).

## ff (fref 200 MHz, 3.2 GHz, -20 C)
| # | run | preset | result |
|---|---|---|---|
| 1 | sign-off run, CI-style clone of commit eeceb4e | band 57, code 492 (deck run free), 3.5 ps step | stopped: "Timestep too small" at 185.3 ns (docs/notes/loop-timestep.md) |
| 2 | standalone, leaves of commit 960e7c9, code 530 | 3.5 ps, 3.3 ps, itl4 40 | stopped at 125.4, 180.4 and 190.4 ns, each 87 to 90 ps after a reference edge, in the pulse |
| 3 | the same, gear integration | | stopped at 90.4 ns |
| 4 | the same, time-step breakpoints at 60 and 84 ps after each edge | | ran 127 core-minutes with no stop, past cycle 100, stopped by hand (no figures) |
| 5 | standalone, the tree of commit d42149e (the sign-off preset: code 530, lock_delay_ps 100, breakpoints, 70 cycles) (build/loop/ff) | | ran to its end with no stop: 16 clk_i edges every window cycle, the code within 1 LSB of 543 (13 LSB from the start), but settled only from cycle 67 (window 37 to 69: settled_before_window 0), phase 5.18 % p-p, and started only 0.082 of a period from lock (start_phase_ok 0): the locked delay is 269 ps from the ref pin, not the 100 ps estimated; 3.90 mW; 61.7 core-minutes |

| 6 | standalone, the tree of commit d42149e, `LOOP_PRESET='{"dac": 538, "lock_delay_ps": 269.0, "max_cycles": 110}'` and `'{"dac": 549, ...}'` side by side (build/loop/ff_a, ff_b): both started from code 549 (one logic object, docs/notes/loop-cosim-shared-object.md) | code 549, the first edge placed half a period from 269 ps | not locked, the two alike: the ring locked where it started, at 98.6 ps after the ref pin (start_phase_ui -0.007: start_phase_ok 0), the code within 1 LSB of 559 (10 LSB from the start), 16 edges every window cycle (77 to 109), but not settled before the window and the phase 5.96 % p-p; spur -41.05 dBc; 3.91 mW; 88 core-minutes |

Run 5 is the first ff run to reach its end: the breakpoints cured the stops. What it lacks is
cycles (acquisition, the gear and the settled flag took 67 cycles) and a start placed from the
measured locked delay.

At ff the ring held at either place it started, 269 ps (run 5) and 98.6 ps (run 6) after the ref
pin, about half a period apart: both lock points hold there, and the detector's decisions did not
move the ring from one to the other within 110 cycles. What the ff runs lack is a settled phase:
5.2 to 6.0 % p-p with the code within 1 LSB, the loop still settling at the tracking gain.

## The sign-off's own ss and ff runs (not in the tables above)
The sign-off runs the loop at ss and ff with the bench's presets (ss from code 700, 100 cycles; ff
70 cycles). The CI-style run of commit 1e4962f: ss locked = 0, phase 2.26 % p-p, spur -26.9 dBc. The
CI-style runs of commits c06bf94 and 0b38ea8 (the same values.csv line for line): lock 0 at ss and
ff, spur ss -26.90 and ff -33.55 dBc (tt -43.05). So the row reference_spur has two ss figures on
record: -26.90 dBc from the sign-off's run and -25.2 dBc from ss run 6 above (standalone, tree of
commit d42149e); the README and the pending list name each with its run.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `ilcm:spec:lock`: met at tt (the tt run of commit b3d58df, standalone, and its rerun on the tree of commit d42149e: locked = 1 by the whole criterion; the sign-off run reruns it), not met at ss and ff after seven ss and six ff attempts (docs/notes/loop-ss-ff-attempts.md): ss best (python3 benches/loop.py ss, code 700, 100 cycles, standalone, schematic, tree of commit d42149e): started 0.491 of a period and 8 LSB from lock, settled before the window, 16 clk_i edges every window cycle, the code within 1 LSB of 692, missed phase_ok only: 2.44 % of a period p-p against 2 % (each pulse advances the ring about 8 ps: the detector's null lies beyond the trim's range at ss and the early side barely pulls); ff (python3 benches/loop.py ff, the sign-off preset, same tree): the first run to reach its end (time-step breakpoints), 16 edges every window cycle, the code within 1 LSB of 543, but settled only at cycle 67 of 70 and the phase 5.18 % p-p, and its start placed from an estimated locked delay of 100 ps (measured 269 ps from the ref pin), so start_phase_ok 0

- `ilcm:spec:reference_spur`: missed at ss: -25.2 dBc in the window of the ss run from code 700, 100 cycles (standalone, schematic, tree of commit d42149e; lines -25.2, -31.5, -34.9, -37.6 dBc for k = 1 to 4: the sawtooth of a pulse that advances the ring about 8 ps each reference cycle; -27.5 dBc in the run of commit b3d58df); met at tt (-42.8 dBc, locked, in both tt runs); ff has not locked

## The new injection (ring-tracking pulse_gen, detector on stage 3, trim tr6..tr0)
Runs: `LOOP_RUN_SUFFIX=_X LOOP_BLOCKS_AFTER=1 LOOP_PRESET='{...}' python3 benches/loop.py C`
(standalone, schematic, trim 64, the redesign's tree, a commit of its working branch not kept in the history (docs/notes/injection-redesign.md), build/loop/C_X;
one ngspice process each, three side by side on a machine with every core busy). "Phase" below is
the logic's progress line (the reference edge to the next div8 edge, modulo the output period),
not a figure; "start" is start_ui about lock_delay_ps in the bench's pre-run.

What changed for the start: with the stage-3 detector read through the crossing-sense detector
(bb = q3 XOR q1), both lock points of the injection, half an output period apart, are stable in
the closed loop (the old detector read the other point with the wrong sign:
docs/notes/loop-two-lock-points.md). A start half a period from one lock is held by the other
(tt_a1, ff_a2). A start at least a quarter period from the lock it ends in lies past the midpoint
of the two and must be carried back across it. Seen: the injection's late side pulls strongly
(tt_a3 from 0.29, tt_a4 from 0.33 of a period late, onto the lock in 4 to 5 cycles against a slow
ring), its early side weakly (tt_a2 and ff_a5 went to the other point); the detector's balance at
ff lies about 40 ps late of the injection's hold (ff_a4); the lock and the held code move late
with the bias's creep for hundreds of ns.

| run | preset (band, DAC, first edge) | seen | verdict |
|---|---|---|---|
| tt_a1 | 26, 520, lock_delay 145 (the old pulse's), start 0.5 | free run 4.0111 GHz at 16 to 20 ns (+0.28 % of 16 fref, falling 0.1 % each 4 ns); held at phase 142 ps from cycle 2 (155 at cycle 0), the code 518 to 524 | stopped at cycle 7: started about 0.1 of a period and within 4 LSB of that lock |
| tt_a2 | 26, 500, lock_delay 242, start -0.30 | phase 49, 41, 41: caught by the other lock point (17 ps), held 24 ps late of it by the slow ring | stopped at cycle 2 |
| tt_a3 | 26, 536, lock_delay 242, start +0.29 | free run +0.18 %; phase 203, 181, 164, 157, 152: onto the lock from its late side; the acquisition's dither 542 to 550 at 140 to 161 ps (cycles 7 to 17), then the code creeping 552 -> 562 at 156 to 161 ps (cycles 22 to 39) | stopped at cycle 39 for tt_a4: the lock had moved late with the creep, leaving the start about 0.22 to 0.25 of a period from it |
| tt_a4 | 26, 536, ref_delay 154.899 (start +0.33 on tt_a3's free run) | phase 219, 206, 190, 173, 161, 157: onto the lock from its late side in 5 cycles; the code 544 to 550 by cycle 11, creeping to 568 at cycle 30 (152 to 157 ps) | ended at cycle 38 (the code 569, phase 156 ps, no flag) stopped (SIGTERM, ngspice exit -15) to free the machine for the CI-style run; 30.2 core-minutes to cycle 37 (about 41 core-seconds a cycle) |
| ss_a1 | 9, 745, lock_delay 207, start 0.5 | free run 4.8187 GHz (+0.39 %): 16 fref near code 700 on band 9, far from the middle | stopped after the free run: band 8 |
| ss_a2 | 8, 500, lock_delay 207, start 0.5 (first edge 20.1204 ns), 130 cycles | free run 4.8279 GHz (+0.58 %); the fast ring slipped early through the other point, held from cycle 18, the code 472 to 476 from cycle 20 creeping to 481 at 123 at about the tracking gain's slew; a phase excursion at cycles 103 to 108 (10 to 26 ps); settled flag at cycle 112 | not locked (window 97 to 129, the last 32: no flag in time): counts 15 to 17 (the lock delay 204 ps, 3 ps short of a whole period, so the excursion moved an edge across the reference edge), phase 5.62 % p-p, code 480 +- 1, started 20 LSB and 0.418 of a period away, settled from 108; spur -25.7 dBc; 3.38 mW; 78.7 core-minutes, 113811 points (36 core-seconds a cycle) |
| ff_a1 | 57, 590, 4.2 ps, no breakpoints | "Timestep too small" at 0.5695 ns, in the free run before any reference edge | failed: 3.5 ps kept |
| ff_a2 | 57, 590, 3.5 ps and breakpoints, lock_delay 287 (old), start 0.5 | free run 3.2068 GHz (+0.21 %); held at phase 197 ps from cycle 7 (244 at cycle 0), the code 594 to 598 | stopped at cycle 8: started about 0.19 of a period from that lock |
| ff_a3 | 57, 584, lock_delay 71.6, start -0.29 | stopped in its free run when tt_a2 showed that side | - |
| ff_a4 | 57, 608, lock_delay 71.6, start +0.29 | onto the hold at 197 to 204 ps from its late side (cycles 7 to 12), then the code falling 618 -> 590 while the phase went late to 243 ps, turning at cycle 21: the detector balances about 230 to 240 ps | stopped at cycle 24: the start only about 0.15 of a period from that balance |
| ff_a5 | 57, 580, lock_delay 71.6, start -0.17 | phase 132, 129, 126: drifting early, away from the hold, towards the other point | stopped at cycle 2 |
| ff_a6 | 57, 562, lock_delay 71.6, start -0.18 (first edge 20.396068 ns) | free run 3.1915 GHz (-0.27 %); phase 128, 135, 149, 171: late across the detector's boundary, past the hold and on to 240 and 254 ps at cycles 7 and 8, the code falling 564 -> 554 | ended at cycle 8 by the same SIGTERM; about 62 core-seconds a cycle; whether it holds at the detector's balance (about 235 ps, 0.3 of a period from its start) or slips on is not known |
| ff_nb | ff_a6's preset without the breakpoints, 164 cycles | ended in its first 20 ns by the same SIGTERM | not known: whether 3.5 ps needs the breakpoints with this pulse |

lock_delay_ps came from the locks held in tt_a1 and ff_a2/a4: the progress phase less the deck's
offset from the reference source edge to the logic's div8 edge (at tt 150 ps, from the run of
commit b3d58df, whose lock A read about 45 ps at lock_delay_ps 145; at ff 125 ps, the free run's
div8 edge 137.4 ps after a clk_i edge less the reference path scaled from tt).

ss_a2's spur, read in its quiet part (cycles 113 to 129, after the flag; scratch script on its
waveforms with benches/measure.py's spur_lines and position_periods): 16 edges every cycle, the delay
203.0 to 205.0 ps (0.96 % p-p), lines -25.5 / -26.1 dBc at k = -1 / +1, then -33.6, -39.9, -43.8 dBc
(k = -2 to -4), falling about 6 dB a harmonic: a sawtooth. The 16 edge positions' mean periods:
209.0 to 209.2 ps at 12 of them against 208.33 ps (the ring 0.35 % slow between pulses) and 207.2,
203.6, 206.5 ps at positions 1 to 3 (the pulse advances the ring about 11 ps once a reference
cycle). The held code is where the detector balances at trim 64, not where the injection pulls
least; the trim's null at ss is not measured.

Not run to an end on this injection: tt and ff (no run reached a window), the step and the model's
comparison at any corner, the trim's null at ss and ff. The presets in benches/loop.py are those of
tt_a4 (trim 59 in place of 64), ss_a2 and ff_a6, with 164 cycles at most.

## From a steady ring (the redesign, this start: docs/notes/ring-start-creep.md)
Runs: `LOOP_RUN_SUFFIX=_kN LOOP_BLOCKS_AFTER=1 LOOP_PRESET='{...}' python3 benches/loop.py C` on the
redesign's tree with the loop bench's ring_ic key (the preset's start: all eight stage outputs at the
corner's oscillating common mode, stage 0 split by +-3 mV; the patch docs/notes/injection-redesign.patch),
schematic, band 26 (tt) and 8 (ss), trim 59 (tt, the block bench's null at 25 C), one ngspice process
each, up to ten on eight cores. "Phase": the logic's progress line, as above.

| run | DAC, first edge | seen | verdict |
|---|---|---|---|
| tt_k1 | 545, 0.33 late of lock_delay 242 | pre-run: -0.391 % of 16 fref at 4-8 ns, -0.450 % at 16-20 ns | stopped at cycle 1: the ring slow, drifting away |
| tt_k2 | 570, the same | phase 214, 216: -0.05 %, so 16 fref near code 572 | stopped at cycle 1: within 4 LSB of lock |
| tt_k3 | 585, the same | 212, 203, 190, 177, 164, 156: onto the lock in 5 cycles; acquisition 597 at cycle 8 back to 571 at 21; from cycle 26 the phase 160 to 164 ps, the code 566 -> 573 by cycle 72 with one-sided decisions (no settled flag by cycle 83) | the start only 0.20 of a period from this lock (start_phase_ok would fail); stopped at cycle 85 with no settled flag |
| tt_k4 | 590, 0.30 late of 273.5 | 248, 6, 10, 18 ... 30: the other lock point | stopped at cycle 11 |
| tt_k5 | 556, 0.30 early of 273.5 | 88, 95, 112, 127, 144, 157, 161: onto the lock from its early side with the slow ring in 6 cycles; 576 at cycle 22, 565 at 37, then 570 to 572 at phase 162 ps with one-sided decisions | stopped at cycle 94 with no settled flag, for tt_k6 |
| tt_k6 | tt_k5's start, trim 38 (the present tree's null, estimated: docs/notes/loop-deck-drift.md) | onto 160 to 169 ps by cycle 6; the acquisition 582 at cycle 23, then the phase went early 140 -> 42 ps over cycles 31 to 43 (the other lock point), the code 566 there and walking up one-sided, 570 at cycle 94 (phase 37 ps) | stopped at cycle 94, no settled flag: the trim alone does not shorten the run; next, the acquisition's end (docs/notes/loop-deck-drift.md, its proposal) |
| ss_k1 | 510, 0.33 late of 228 | pre-run -0.316 % | stopped at cycle 1: slow |
| ss_k2 | 530, the same | phase 88.9, 88.1: 16 fref near code 528 | stopped at cycle 1: within 4 LSB |
| ss_k3 | 540, the same | 85 -> 118 by cycle 12, the code falling: going to the other lock point | stopped at cycle 12: the start 0.19 of a period from that point |
| ss_k4 | 560, 0.30 late, trim 64 | - | stopped at cycle 1 for ss_k5: the block bench put the ss null off the trim (code -42.3), code 0 nearest |
| ss_k5 | 560, 0.30 late, trim 0 | 81, 68, 48, 22, 10, 6, 206, ... 98 (cycle 24): slipped early past the nearer point, held near the other as the code came down 2 LSB a cycle | stopped at cycle 24 for the tt runs |
| ff_k1 | 600, 0.33 late of 71.6, trim 83 | 294.5 -> 233.5 by cycle 12, the code rising 600 -> 620 | stopped at cycle 12 for the tt runs |

Read: the code runaway of tt_a3/a4 was the start's creep. From the steady start the tt loop comes to
the code the pre-runs give for 16 fref (572) after its acquisition. Both lock points are stable, so a start at
least a quarter period from the lock it ends in must be carried across the midpoint: at tt the slow
ring from the early side did (tt_k5), the fast ring from the late side did not (tt_k4). What still
makes the loop long: the acquisition ends below the detector's balance, and the tracking gain
(1/16 LSB a cycle) walks the code up with one-sided decisions, so the settled flag waits (tt_k3:
none by cycle 83; tt_k5: none by cycle 94, code 572). No part of the macro drifts (docs/notes/
loop-deck-drift.md): open-loop runs at fixed codes put the detector's balance between codes 579 and
585 at trim 59, about 8 ps from the injection's null, because trim 59 is the null of an earlier
tree's pulse_gen and detector; the present tree's block bench points to about 38 at tt 25 C. At
about 48 core-seconds a cycle, a tt run that only settles after walking those 10 LSB (about 160
cycles) ends past CI's 120 minutes on one core.
