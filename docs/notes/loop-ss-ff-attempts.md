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
