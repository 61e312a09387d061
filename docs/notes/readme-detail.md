# The README's long sections, moved (figures with their runs and views)

The README's long cells and sections as they stood at commit fd3b783, moved here so that the README
reads in a minute; nothing else was taken out. Corrected on the way (each against the run named): the
unit-test and logic-check counts (595 and 330 in the CI-style run of commit 0b38ea8), the step
comparison's span (k = 0 to 8, benches/loop.py STEP_CYCLES = 10), the spur's tt margin (-43.05 dBc,
8.05 dB), range_low's margin (2.982 GHz at ff 105 C: 6.8 %), the doubled wire load's ends (the six
ends of the CI-style run of commit 0b38ea8), the run that docs/plots/lock_tt.png and step_tt.png
were drawn from (build/loop/tt_fa, bench code of commit eb64d0a: the deck named in both titles) and
the band-search fault's logic.failures (59 on the 13-case bench; the run that gave it is not recorded
in the tree). Figures of the ss loop: -25.2 dBc is the standalone ss run from code 700 (tree of commit
d42149e, docs/notes/loop-ss-ff-attempts.md, run 6); the sign-off's ss run (the CI-style runs of
commits 1e4962f, c06bf94 and 0b38ea8) gives -26.90 dBc, and its ff run -33.55 dBc.

## First two commands, in full

Run from the repository's root on this machine (ngspice 45, Icarus, Verilator, the kit under
$PDK_ROOT and the `signoff` command installed; `make setup`, which both call, installs numpy,
scipy, matplotlib and pytest from PyPI):
- `make test`: what CI runs (`bash .ci/run` calls it after checking every tool): the unit tests of
  every measurement (pytest: 595 tests in the CI-style run of commit 0b38ea8, under a minute), the logic's benches in Icarus and
  Verilator (330 checks in that run, about 2 minutes), then `signoff run signoff/ilcm.toml`, which reruns every
  bench at every corner and prints one line a check group and its verdict last (SIGNOFF OPEN today:
  everything that fails is on the pending list), with the short self-test bench at tt beside it
  (`make selftest-short`, below: it fails `make test` when it fails), then signoff/pending. On this machine it costs
  620 to 780 core-minutes and 90 to 125 minutes on 8 cores (the CI-style run of commit 0b38ea8:
  5373 s, 621.4 core-minutes, SIGNOFF OPEN, the same figures as the run of commit c06bf94, which took
  7433 s and 784.4 core-minutes on the same machine, every bench 15 to 30 % more CPU time; the
  landed CI run of commit 5fe1437: 6635 s; the runs named under Results, cost); `bash .ci/run`
  prints its wall time and `CI CPU: N core-minutes` at its end.
- `make lock-tt`: the closed loop on transistors at the typical corner alone (benches/loop.py in
  build/loop/tt, one ngspice process and one for the model's blocks beside it). While it runs it
  prints one line a reference cycle, `loop: cycle N dac D phase_ps P settled S step T` (the DAC
  code, the delay from the reference edge to the next div8 edge modulo the output period, and the
  logic's settled and step flags); at its end every lock figure (`locked = 1` and each
  sub-condition, phase_pp_pct, spur_dbc, power_mw, step_error_pct) and `loop bench cost: N
  core-minutes`, then it draws docs/plots/lock_tt.png and docs/plots/step_tt.png. About 112
  reference cycles: about an hour of one core on an otherwise idle machine (30 core-seconds a
  cycle), about 100 minutes with every core busy (50).

## Results, in full

Figures from the schematic (hand-written transistor netlists with junction areas and estimated
wire loads of 0.15 fF a net; no layout, no extraction) or from the model, from the runs named. The
sign-off run of CI (`signoff run signoff/ilcm.toml`) reruns every bench at every corner; its
figures are in build/signoff/ilcm/report.json of that run. A figure not yet met or not built
stands in signoff/pending with its reason.

| row of the specification | limit | figure | corner | view | run |
|---|---|---|---|---|---|
| range_low, range_high | <= 3.2 GHz, >= 4.8 GHz at -20 and 105 C | bottom 1.56 (ss 105 C) to 2.98 GHz (ff 105 C), top 6.42 (ss 105 C) to 10.80 GHz (ff -20 C) over the six ends; the worst ends have 6.8 % (ff 105 C bottom) and 34 % (ss 105 C top) margin, read 1 ns after each run's operating point, where the ring has not settled: settled readings put the bottom at about 3.02 GHz (5.6 %) and the top at about 6.28 GHz (31 %) (signoff/pending, ring-reading-settle; docs/notes/ring-sweep-continuous.md) | tt, ss, ff at -20 and 105 C | schematic | `signoff run signoff/ilcm.toml` in a CI-style clone of commit eeceb4e (bench ring; it reads each run 1 ns after its start, docs/notes/loop-preset.md) |
| band_overlap | >= 10 % | 62.3 % at worst (ss -20 C); 64.1 to 72.6 % at the other ends; band step at most 3.15 %, DAC span at least 9.3 % (ss 105 C and ff -20 C) | all six ends | schematic | as above |
| power | <= 10 mW at tt, 4 GHz | 3.55 mW, the whole analog macro over the lock window (locked) | tt | schematic | `python3 benches/loop.py tt` as below |
| tracking_bandwidth | 0.5 to 2 MHz | 0.808 MHz at tt and 1.110 MHz at ff (0.870 and 1.108 before the trim run was moved into the injected ring, docs/notes/model-bench-injection-deck.md; tracking gain 64; the detector linearised at the closed loop's error, docs/notes/noise-budget.md); ss: the bench fails (the injection's early side pulls too little for its beta fit) | tt, ff | model from schematic block measurements | `python3 benches/model.py tt` and `ff`, standalone, each in a copy of the tree of the commit that adds docs/notes/model-bench-injection-deck.md (bench code as committed there; docs/notes/model-bench.md) |
| phase_margin | >= 55 deg | 84.5 deg at tt, 78.9 deg at ff (83.8 and 78.9 before) | tt, ff | as above | as above |
| cold_start | <= 5 us | 2.73 us at tt, 3.41 us at ff (acquisition ends on 3 sign changes in 20 decisions) | tt, ff | model (RTL ilcm_ctrl around the real-number model fed by the bench's block measurements) | as above |
| jitter (stretch: 3 ps) | <= 4 ps rms, 1 to 100 MHz | 1.94 ps at tt, 2.22 ps at ff (2.04 and 2.22 before; the ISF at 100 steps a period, below the rule's 200: signoff/pending, isf-steps): an estimate from the ring's impulse sensitivity (charge kicks) and .noise device noise; the ring's own share dominates | tt, ff | estimate from schematic sensitivities | as above |
| free ring phase noise (for comparison) | - | -78.9 dBc/Hz at 1 MHz (tt), against -83.6 from Weigandt 1998, section 5.2.2, equations (128) and (129) at the same bias | tt | estimate | as above |
| lock_tt, lock | locked = 1 | tt: 1, by the whole criterion: started 0.476 of a period from the lock it reached (at the other lock point, the worst start) and 43 LSB below the code it held (471 -> 514), settled by the criterion's tolerances from cycle 65, before the window (71 to 103, the settled flag after 6 cycles at the tracking gain): 16 clk_i edges in each of the 32 window cycles, phase 0.83 % of a period p-p, code within 0.5 LSB of its median 513.5; then the reference step, settled in 4 cycles (the run before, flag after 8 cycles: window 73 to 105, phase 0.83 %, code 514 +- 1, step settled in 5). ss: 0 in seven attempts, best: started 0.491 of a period and 8 LSB from lock (code 700 -> 692), settled before the window, 16 edges every cycle, code within 1 LSB, but phase 2.44 % p-p against 2 %; ff: 0, the first run to reach its end (70 cycles, time-step breakpoints): 16 edges every window cycle and the code within 1 LSB of 543, but settled only at cycle 67 and phase 5.18 % p-p; every attempt in docs/notes/loop-ss-ff-attempts.md | tt, ss, ff | schematic | tt: `LOOP_RUN_SUFFIX=_fa python3 benches/loop.py tt`, standalone, bench code of commit eb64d0a (112 cycles, 104.7 core-minutes; the runs of commits b3d58df, d42149e and 1e4962f with the flag after 8 cycles: 114 to 120 cycles, docs/notes/loop-cost.md); ss and ff: the tree of commit d42149e, standalone (`python3 benches/loop.py ss` from code 700, `python3 benches/loop.py ff`) |
| reference_spur | <= -35 dBc | tt: -43.0 dBc over the locked window (-42.8 with the flag after 8 cycles); ss: -25.2 dBc (the run from code 700, 100 cycles; -27.5 dBc in the run of commit b3d58df), a sawtooth (lines -25.2, -31.5, -34.9, -37.6 dBc for k = 1 to 4): each pulse advances the ring by about 8 ps (docs/notes/loop-ss-ff-attempts.md) | tt, ss | schematic | as above |
| model_agreement | <= 20 % | tt: 8.46 % (7.04 % with the flag after 8 cycles, its step 3 cycles later; a 25 ps reference step after lock; the model, fed the blocks that the same run measured at tt, against the transistors' output phase, sampled once a reference cycle), compared over k = 0 to 8, past both responses' settling within 5 % of the step (from k = 6 and 7; in the run before both from k = 7, the transistors' band 1.25 times the loop's wander, 1.81 ps; the bench runs k = 0 to 8 and fails unless the comparison covers both settlings; docs/plots/step_tt.png); ss and ff: not measured (no run has locked and stepped there) | tt | model against schematic | `LOOP_RUN_SUFFIX=_fa python3 benches/loop.py tt`, standalone, bench code of commit eb64d0a (112 cycles, 104.7 core-minutes on a busy machine); before: `LOOP_RUN_SUFFIX=_v python3 benches/loop.py tt`, tree of commit 2f35133 (116 cycles, 105.7 core-minutes) |
| monitor_error | <= 0.2 % | 0.040 % over 39 points (+-3 % at 200, 250, 300 MHz) | - | model | `python3 benches/monitor.py` |
| logic_bench, logic_cases | 0 failures, >= 7 cases | 0 failures in 13 cases (preset lock, cold start, two offset calibrations, loss of lock and relock, two calibrations that can't succeed, registers, monitor, duty flag, and the self-test's: the monitor's tolerance just inside and outside both ways, each duty flag of each output at 45 and 55 %, the reference stopped, moved and restored; docs/notes/logic-selftest-cases.md) | - | model | `python3 benches/logic.py` (commit 46a39b8) |
| reset_known | 0 unknown bits | 0 of 44 output bits | - | Icarus | `bash benches/reset.sh` |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | >= 0 ns | setup 0.649 ns (slow), 1.171 ns (fast); hold 0.051 ns (slow), 0.022 ns (fast) (before this flow's settings: 0.660, 1.175, 0.052, 0.023); worst setup the div8 counter's carry chain, worst hold a Gray-word synchroniser stage | kit's slow and fast Liberty | routed layout, extracted | `signoff sim signoff/ilcm.toml flow --corner tt` (flow settings of commit bec88b6: utilisation 55 %, padded cells, routing on M2 to M5; docs/notes/flow-cost.md) |
| flow_derate, flow_ref_clock, flow_div_clock, flow_route | >= 5 %, <= 3.3334 ns, <= 1.6667 ns, 0 | 5 % early and late; 3.333 ns (300 MHz); 1.666 ns (600 MHz); 0 violations | - | as above | as above |
| range_low_wire2x, range_high_wire2x | <= 3.2 GHz, >= 4.8 GHz at -20 and 105 C | bottom 2.977 GHz (ff 105 C) and top 6.309 GHz (ss 105 C) at the worst ends; bottoms 1.554 (ss 105 C) to 2.977 GHz and tops 6.309 to 10.645 GHz (ff -20 C) over the six ends (the standalone runs of leaves of commit d42149e gave the same worst ends and did not run tt 105 C) | all six ends | doubled wire load (schematic, wmult 2) | the CI-style run of commit 0b38ea8 (wire2x's sweeps); before: `python3 benches/wire2x.py CORNER TEMP`, standalone, leaves of commit d42149e (docs/notes/wire2x.md) |
| band_overlap_wire2x | >= 10 % | 60.2 % at worst (ss -20 C); 62.9 to 71.3 % at the other five ends (CI-style run of commit 0b38ea8) | all six ends | as above | as above |
| injection_lock_wire2x | locked = 1 | tt: 1 (the injected ring at band 25, code 328, DAC static: 16 clk_i edges in all 32 cycles, phase 1.82 % p-p; again in the CI-style run of commit 8560dc2); ss, ff: 0 (16 edges a cycle, the phase drifting or still pulling in) | tt, ss, ff | as above | as above (docs/notes/wire2x-lock-ss-ff.md) |
| quadrature_spacing, duty_cycle | <= 3 ps, <= 3 %, worst of 32 seeds | missed at every corner: tt 6.27 ps and 3.11 % (seed 25; means 3.31 ps and 1.67 %, sigmas 1.41 ps and 0.66 %), all 32 seeds locked, nominal 0.13 ps, 0.45 %; ss 22.09 ps and 21.22 % (seed 11; sigmas 3.68 ps and 3.36 %), 2 seeds failed, nominal 0.23 ps, 2.03 %; ff 7.23 ps and 2.66 % (sigmas 1.77 ps and 0.46 %), 8 seeds failed (four with no band down to 3.2 GHz under mismatch), nominal 0.09 ps, 0.47 %; the buffers' mismatch sets both (a candidate at four times the fins halves their share at tt, not in the macro: docs/notes/d2s_buf-mismatch-2.md); not in the sign-off run: 90 to 113 core-minutes a corner (docs/notes/quadrature-bench.md) | tt, ss 105 C, ff -20 C | schematic, threshold mismatch 15 mV x sqrt(2/nfin) | tt: `QUAD_JOBS=2 make quadrature CORNER=tt`, standalone, tree of commit 22e72c7 (bench code of commit 796ff49); ss: `QUAD_JOBS=3 python3 benches/quadrature.py ss`, tree of commit 5fe1437; ff: `QUAD_JOBS=4 python3 benches/quadrature.py ff`, tree of commit cefa180 |

### Margins at 1x and 2x wire load (docs/margins.md holds them end by end)
Margin = distance from the limit as a share of the limit (for the lock's phase, of the 2 %
allowed). 1x: the schematic with its estimated wire loads; 2x: the same netlists with every wire
load doubled (wmult 2). Runs as in the table above.

| row | 1x (worst end) | 2x (worst end) | move |
|---|---|---|---|
| range_low (bottom <= 3.2 GHz) | 2.982 GHz at ff 105 C: 6.8 % | 2.977 GHz at ff 105 C: 7.0 % | +0.2 pp (the bottom 0.1 to 0.2 % lower) |
| range_high (top >= 4.8 GHz) | 6.42 GHz at ss 105 C: 33.7 % | 6.31 GHz at ss 105 C: 31.4 % | -2.3 pp (the top 1.4 to 1.7 % lower) |
| band_overlap (>= 10 %) | 62.3 % at ss -20 C: +52.3 pp | 60.2 % at ss -20 C: +50.2 pp | -2.1 pp |
| lock at tt (phase <= 2 % p-p) | 0.83 % (closed loop): 59 % | 1.82 % (injected ring, DAC static, no tracking): 9 % | not the same bench: the 2x figure has no tracking loop |
| lock at ss, ff | not locked | not locked | - |
| reference_spur (<= -35 dBc, tt) | -43.05 dBc: 8.05 dB (CI-style run of commit 0b38ea8 and the standalone tt run of bench code eb64d0a; -42.8 dBc with the flag after 8 cycles) | not measured at 2x | - |
| power (<= 10 mW, tt) | 3.55 mW: 65 % | not measured at 2x | - |
| quadrature_spacing, duty_cycle | 6.27 ps: -109 %, 3.11 %: -4 % (tt); 22.09 ps: -636 %, 21.22 %: -607 % (ss 105 C); ff -20 C: 8 of 32 seeds failed | not run | - |

Faults (tests/faults, each a patch that the sign-off command applies to a copy): the band
search's comparison the wrong way round (caught by the logic bench: logic.failures = 59 with the patch on the 13-case bench; the README of commit 4369aea gave 24, with the 10-case bench before commit 46a39b8);
band_bank's bit-5 capacitors at bit 4's value (the ring bench on a patched copy gave a bottom of
3.50 GHz at ff -20 C, above 3.2 GHz; caught in the sign-off by the bank's own order check,
`python3 benches/band_check.py`: bands 31 and 32 at tt, f(31) - f(32) = -34.8 % of f(31) with the
patch, +2.2 % without); the tail DAC's sense mirror at twice its ratio (moves the model's tracking
bandwidth at tt from 1.21 to 2.67 MHz with the gain at 80; caught by the DAC's own span check,
`python3 benches/tail_dac_check.py`: the top code adds 37.7 % of tail current with the patch, 16.5 %
without, against its design window of 11 to 22 %); ring_osc's fourth stage instanced without
`wmult={wmult}`, so that the doubled-wire-load view keeps three of its wire loads at 1x (caught by
the wire-load check, `python3 benches/wire_load_check.py`: the wire2x bench's ring and lock decks
built at wmult 1 and 2 and flattened by ngspice, every IP wire load required at exactly twice its
1x value and every other capacitor unchanged; with the patch 3 of 192 loads in the ring deck not
doubled, none without; about 2 core-seconds; the ring's frequency would not catch it: the slip
undoes 2.3 % of the wire loads' -1.61 % at band 0, docs/notes/wire2x-wire-load-check.md). The
three circuit checks cost a few core-minutes, where rerunning the rows' benches cost about 100.

How every margin moves with the wire load doubled, end by end: docs/margins.md (from the recorded
runs; range_high loses 2.3 to 3.1 points, range_low gains 0.1 to 0.2, band overlap moves -2.1 to
+0.3 points; several 1x ends are not recorded there).

Margins and misses to know: the ring's frequency under bias mismatch is 5.4 % sigma (16 seeds,
`python3 benches/ring.py mismatch`), three sigma more than the 6.8 % range margin at the bottom (ff 105 C, 2.98 GHz); the
detector's timing offset under mismatch is 5.29 ps sigma on stage 0 (16 seeds, tt; 2.93 ps for a
candidate detector on stage 3, which no switch shorts, not built) against a trim range of about
-4.9 to +6.6 ps at tt; pulse_gen's width follows CMOS delay (30 % of the ring's period at ss, where the
injection is weakest and the detector's null lies beyond the trim's range). Each has its note in
docs/notes/ and its row in signoff/pending.

Cost of the benches on one core (each bench prints its own; measured on this machine with every
core busy, where the same work costs about 1.7 times the CPU time of the run of commit 81634a6):
loop about 52 core-seconds a reference cycle at tt (the standalone tt run of the tree of commit
2f35133: 116 cycles, 105.7 core-minutes, 110 minutes of wall time; CI runs at most 116, 100 and 70
cycles at tt, ss and ff); ring 17.9 to 21.5 core-minutes an end (the CI-style run of commit 8560dc2;
10.9 to 12.5 in the run of commit 81634a6); wire2x 17.7 to 21.1 an end for the sweep in that run and
about 33 for the tt 25 C job with its lock run; model 20.6 (tt) and 22.2 (ff) core-minutes
standalone with the trim run in the injected ring (18.1 and 19.4 for the bench code before it in
the same conditions, docs/notes/model-bench-injection-deck.md), 20.8 at tt in the CI-style run of
commit 1e4962f; flow 33.7
(docs/notes/flow-cost.md); quadrature 3.4 core-minutes a seed, 113.4 a corner at tt, 89.6 at ss, 102.2 at ff (outside the sign-off run; docs/notes/quadrature-bench.md); logic 1.6, monitor 1.1, reset under 0.01, the faults' checks 259 s in
all. CI misses its aims (45 minutes on 8 cores, about 200 core-minutes). The CI run of commit 43983fd
failed its sign-off (6624 s, 717.4 core-minutes): the doubled-wire-load lock run at ff -20 C stopped
on a wall-clock limit of 1800 s, and took that end's range figures with it; that limit is gone
(docs/notes/ci-wire2x-timeout.md). The CI-style run of commit 1e4962f (fresh clone, empty HOME,
CI=true, no standard input, on an otherwise idle machine) passed its checks (SIGNOFF OPEN: lock and faults pass, 27 of 37 spec items, everything else on the pending list) but took 8816 s and 926.2 core-minutes, past the 120-minute limit: with the limit gone, wire2x's lock runs at ss 105 C and ff -20 C ran to their end twice each, and the last of them, queued behind the other runs, set the tail; the faults took 306 s after the spec. Since then
(not yet in a whole CI-style run): wire2x's two sign-off runs of one corner and temperature (ss 105 C,
ff -20 C) each do their own part (about 90 core-minutes less, most of it from the run's tail), and
the loop's block runs beside its transient run at a lower CPU priority (docs/notes/ci-time.md). The
tt loop, about 116 reference cycles at 48 to 61 core-seconds, about 105 minutes, is the longest job (112 since the settled flag after 6 cycles at the tracking gain, 1.7 % fewer time points: docs/notes/loop-cost.md):
CI stays close to its 120-minute limit on this machine.

Tuning curves at 1x and 2x wire load (docs/plots/tuning_curves.png) and the phase noise by source (an
estimate), drawn by `make plots-from-signoff` from the CI-style run of commit 117d6df (its ring and
wire2x runs at the six ends, its model bench at tt; schematic):

![ring tuning curves](../plots/tuning_curves.png)
![phase noise by source at tt](../plots/phase_noise_by_source.png)

The loop run at tt (docs/plots/lock_tt.png and step_tt.png, drawn by `make plots-from-signoff` from the tt loop of the CI-style run of commit 117d6df, schematic; the title names the run, the Deck text field the deck):

![lock transient at tt](../plots/lock_tt.png)

What these runs do not cover: noise in transient (devices are silent in ngspice's transient, so no
figure here is random jitter; the jitter row is an estimate from sensitivities and device noise),
mismatch in the loop (the ring's bias mismatch was run by `python3 benches/ring.py mismatch`, the
detector's by replays of the locked ring into one detector, `python3 benches/bbpd_stage.py tt`),
supply steps, the doubled wire load's spur and power, and every row marked
pending. The list of what is not met or not built is signoff/pending, which CI prints after the
sign-off run.


## Commands, in full
- `make test`: the tests, what `.ci/run` calls: the unit tests of every measurement (pytest), the
  logic's bench in Icarus and Verilator, then `signoff run signoff/ilcm.toml` whole, then the
  pending list.
- `make lock-tt`: the closed loop on transistors at the typical corner (benches/loop.py in
  build/loop/tt), docs/plots/lock_tt.png and docs/plots/step_tt.png (see First two commands).
- `make ring CORNER=ss TEMP=105`, `make model CORNER=tt`: one bench at one corner while designing.
- `make quadrature CORNER=tt`: the quadrature bench (benches/quadrature.py: the injected ring with its four output
  buffers under threshold mismatch, 32 fixed seeds, a code a seed), outside the sign-off run for its cost;
  `make quadrature-sensitivity CORNER=tt`: the same seeds' offsets on one group of devices at a time.
- `python3 benches/d2s_mismatch.py CELL_FILE tt --n 32`: a block-level mismatch run of one output buffer
  netlist (ip/d2s_buf.sp or a candidate), its duty and edge-delay spread (docs/notes/d2s_buf-dc-candidate.md).
- `python3 benches/pulse_share.py [--design present|candidate|both] [--corners tt ss ff] [--temps nominal -20 105]
  [--mode full|share]`: pulse_gen in the injected ring (the injection deck's part 1 method): the pulse's width and
  share of the ring's period, clk_bb's place against the pulse centre, beta early / late, pulse_gen's supply current,
  for ip/pulse_gen.sp and for the ring-tracking candidate beside docs/notes/pulse_gen-tracking-2.md; about 11 to 16
  core-minutes a condition in full mode, under 1 in share mode (no beta).
- `make block NAME=div2 CORNER=ss`: one block's deck from benches/blocks/ at one corner.
- `make datasheet RUN=build/signoff/ilcm NAME="sign-off run of commit HASH"`: docs/datasheet.md,
  generated by benches/datasheet.py from the spec/values.csv that a sign-off run (or `signoff sim`,
  with PARTIAL=1) leaves in its run folder, the specification's limits and the pending list: every
  row with its figure at each corner, its margin and its view. It fails on a missing or garbled
  values.csv and on a row with no figure that is not pending. FLOW=DIR (build/flow by default; with
  FLOW_NAME) names the flow run whose power report gives the logic's power and whose routed DEF the
  layout plot docs/plots/logic_layout.png must have been drawn from (the plot carries the DEF's
  SHA-256): a missing or garbled report, or a plot of another DEF, fails. POWER="build/power/tt/power.json ..."
  and STANDBY=build/standby/standby.json add the power bench's tables (power by block, the static
  current with en low), each naming its run. The docs/datasheet.md in the tree is made from the
  CI-style run of commit 0b38ea8 and that run's
  build/flow (the command below is the one of the earlier datasheet, of the run of commit c06bf94, its run folders outside the tree written RUN and FLOW here), with the power bench's tt, ss and ff runs and its standby run (all of the bench code
  of commit 698e40c), and says so; it was written by `python3 benches/datasheet.py --run
  RUN --run-name "the CI-style run of commit c06bf94 (fresh clone,
  empty HOME, CI=true, no standard input)" --flow FLOW --flow-name "the flow
  run of that CI-style run (its build/flow)" --power build/power/tt/power.json --power
  build/power/ss/power.json --power build/power/ff/power.json --standby build/standby/standby.json`.
- `make selftest [CORNER=tt]`: the self-test where the band search cannot find its target, on
  transistors: the whole macro with the whole logic (ilcm_ctrl) co-simulated from cold, a 1 GHz
  reference (16 GHz, above the ring's range); it prints each condition of the logic's end state (FAIL,
  cal_fail with cause 1, no lock flag, ring and injection off, codes held at band 0 and code 768)
  and `selftest_ok`, and exits non-zero when any is unmet (benches/selftest.py; not in the sign-off).
  At tt (schematic; the transient of the bench code of commit 64a1005, read by the analysis of commit
  eb6697c): OFF - BIAS - BAND - FINE - FAIL, FAIL on the 129th reference edge as the sequencer's
  budget gave, cause 1, no lock flag, every condition met (selftest_ok = 1); 44.2 core-minutes on one
  core on a busy machine (docs/notes/selftest-band-search.md). Not run at ss or ff.
- `make selftest-short [CORNER=tt]`: its short form, which CI runs at tt beside the sign-off run
  (`python3 benches/selftest.py short CORNER`): only the ring with its bands, tail DAC and bias, the dividers, the other taps' input
  networks (benches/selftest_core.sp) and the logic's boundary kit cells, the whole logic
  co-simulated from cold, a 2 GHz reference (32 GHz, above the ring's range), SRCH_WIN 4; the same
  conditions, each required. At tt (schematic, bench code of commit c09638a): OFF - BIAS - BAND -
  FINE - FAIL on the 131st reference edge as the budget gave, cause 1, no lock flag, band 0 and code
  768 held, selftest_ok = 1; 10.53 core-minutes on one core on a busy machine (the aim was 10).
  At ss and ff (same commit) every condition met too (FAIL on the 154th and 124th edge), 8.96 and
  12.75 core-minutes. A reference below the range not run in either form (docs/notes/selftest-band-search.md).
- `make power [CORNER=tt]`: the analog macro's supply current by block (benches/power.py, run folder
  build/power/CORNER, power.json; not in the sign-off): a deck generated from the macro's own
  netlist with every instance of ilcm_analog and of ring_osc on its own vdd node through a 0 V
  source, the blocks' sum required to equal the whole supply within 0.1 % + 1 nA; the injected
  ring at the loop's band and trim and the DAC code the loop held (static), 20 ns free, 6 reference
  cycles to pull in, then 4 over which every current is averaged, each with 16 clk_i edges
  (required); the operating point started from the same deck's with the macro unsplit, which
  solves where the split deck alone did not (ff -20 C; docs/notes/power-bench.md). Schematic,
  standalone: tt 3546 uW in all (the ring's cells 2911, its replica bias 370, the four output
  buffers 109 and their dummies 68, the dividers 30 and their dummies 34; bench code of commit
  0c89f4f, 13.1 core-minutes on one core), ss 3402 uW (commit 0cca01b, 20.6 core-minutes), ff
  3895 uW (the ring's cells 3160, its replica bias 402, the buffers 133 and their dummies 93, the
  dividers 37 and their dummies 45; commit 698e40c, 16.0 core-minutes); tt and ss rerun at commit
  698e40c give the same figures (9.7 and 17.5 core-minutes; docs/notes/power-bench.md).
- `make standby [CORNERS="tt ss ff"]`: the static current with en, den and inj_en low, by block: an
  operating point at each corner at -20 and 105 C (the same generated deck, build/standby/).
  Schematic, bench code of commit 0c89f4f, 1.1 core-minutes for the six: 257 uA (ss -20 C) to
  1036 uA (ff 105 C), 469 uA at tt -20 C, 99 % of it in the eight d2s_buf input networks, which
  have no enable: not the "no static current" of the specification's port table (signoff/pending,
  standby-current; the fix proposed in docs/notes/standby-current.md).
- `python3 benches/standby_candidate.py [standby levels block ron wake power]`: a candidate that
  switches the output buffers', their dummies' and the dcd's supply with en (d2s_supply, a PMOS
  header and a clamp, docs/notes/standby-enable-candidate.sp; not in the macro), measured with the
  power bench, the d2s_buf block deck and small decks of its own on a copy of the macro in
  build/standby_candidate/tree (ip/ is not changed). Schematic, bench code of commit 15bb0a7,
  16.1 core-minutes for all six modes at tt: standby 0.053 uA (ss -20 C) to 6.9 uA (ff 105 C),
  leakage only; at tt the buffers' delays 0.1 to 0.7 ps longer, duty within 0.13 points, the supply
  about 3.6 mV low at the running current, the ring still at 16 x fref in the power bench; at ss
  (`--corner ss`, commit 89b1e79, 14.9 core-minutes) 0.2 to 0.9 ps, 0.14 points, 5.3 mV
  (docs/notes/standby-enable-candidate.md).
- `make slips`: 23 deliberate test bugs (8 in the logic, 15 in the benches' measurements and the
  noise budget), each planted one at a time in a copy under build/slips, each caught by the test
  named with it, which also runs on an unslipped copy and must pass there; prints a line a slip
  and 'N caught, M missed' (23 caught, 0 missed; 4.9 CPU minutes on one core, commit 365c244;
  docs/notes/test-slips.md).
- `bash flow/run.sh`: the logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
  asap7; run folder build/flow, one core), then flow/sta.tcl times the routed layout at the slow
  and at the fast Liberty, one corner a session, with a 5 % derate early and late;
  `python3 benches/flow.py` runs both and prints the slacks, the derate, the two clock periods
  (300 MHz reference, 600 MHz div8), the detailed router's violations and the routed logic's power
  at each corner from the flow's own power report (logic_power_slow_mw, logic_power_fast_mw: the
  "finish report_power" section of reports/asap7/ilcm_ctrl/base/6_finish.rpt, OpenSTA on the
  extracted layout at the flow's clocks with its default switching activity; 0.798 and 1.27 mW in
  the CI-style run of commit 1e4962f, read by `FLOW_RUN_DIR=... python3 benches/flow.py`). The
  flow's `make lvs` fails as installed and is not used.
  `python3 benches/plot_layout.py build/flow docs/plots/logic_layout.png --run-name NAME` draws the
  routed logic's cell outlines from that run's DEF and the kit's LEF sizes (a generated file: it
  names its run and carries its DEF's SHA-256).
- `python3 benches/ip_flat_compare.py [REF]`: checks that an edit of ip/*.sp changed comments only:
  ngspice flattens a deck of every subcircuit of ip/ at REF (default HEAD) and in the working tree
  (`listing e`), and the two listings, without line numbers and comments, must be equal.
- `python3 benches/bbpd_stage.py [CORNER] [--stage K] [--seeds N]`: the detector's timing offset
  under threshold mismatch on stage 0 and on a candidate stage K (default 3): the block deck
  benches/blocks/bbpd_stage.sp locks the ring at the injection null and prints each stage's
  crossings and slopes, then replays of its recording into one bbpd over seeds 0..N (about 30
  core-minutes at tt with 16 seeds).
- `bash benches/run_block.sh bias_switch_op CORNER`: the operating-point figures that the leaves'
  comments quote (replica bias levels and the OTA's currents; the band MSB's and the injection
  switch's on-resistance); about a core-second a corner.
The project's make targets above but `make block` and `make datasheet` install what they need first (`make
setup`); the python3 and bash commands do not.
