# The model's pulse and detector timings, measured at the corner

## What is measured
The real-number model's four block timings were constants of the pulse and detector models
(T_PULSE 80 ps from the reference edge to the pulse's centre, W_PULSE 30 ps, T_BB 60 ps from clk_bb's
edge to the pulse's centre, T_CQ 100 ps from clk_bb to bb). They are now keys of the model's
parameter file, read by model/ilcm_analog_model.sv and handed to the pulse and detector models with
their equations unchanged:

| key | what | how (every edge at vdd/2) |
|---|---|---|
| t_pulse_ps | the ref pin's rise to the pulse's centre | the centre is the mean of the pulse's rise and fall; the mean over the run's pulses |
| w_pulse_ps | the pulse's width | fall less rise, the mean over the pulses |
| t_bb_ps | clk_bb's rise to the pulse's centre, positive when clk_bb is earlier | signed as measured, the mean over the pulses |
| t_cq_ps | clk_bb's rise to bb's change, where bb changes | the mean over the changes counted (below) |

Each reference edge must be followed, before the next, by one pulse rise, one pulse fall after it
and one clk_bb rise, or the reading fails (benches/blockmeas.py one_pulse_each, also used by the
trim run's reading). For t_cq every change of bb must come less than half a clk_bb cycle after the
clk_bb rise before it, with one change a cycle at most (two are a glitch: no single delay); a run in
which bb never changes after its first decision gives no delay, and the bench fails when no run
gives one. Left out: the changes before a run's second clk_bb rise. The run starts from an
operating point at which bb is not at rest (tt: bb at 0.62 V, falling at 0.13 ns, before any
clock), and the first decision starts from that state, not from a decision before it.

The model stops ($fatal) when a timing is missing or not positive, when t_bb_ps is not below
t_pulse_ps (clk_bb would rise before its reference edge) and when t_pulse_ps + w_pulse_ps reaches
the reference period (the pulse model ends each pulse before the next edge).

## Where the values come from
- The model bench (benches/model.py): the injection runs it already makes (the injected ring as in
  the macro, trim at the mid code 16, 10 pulses a run, one to three runs; v(ref), v(pulse),
  v(clk_bb) and v(bb) were saved already, so no deck changed), pooled over its runs
  (blockmeas.block_timings). The parameter file takes them as measured; a timing that could not be
  read leaves the bench without a parameter file, with the reason.
- The step comparison (benches/step_model.py, called by the loop bench): its own injection run, at
  the loop's trim code (the model's clk_bb does not move with the code, so its edge is where the
  loop's code puts it).
- The logic's benches (benches/logic.py, benches/monitor.py), tests/rtl and model/run_*.sh on the
  files of tests/cases: the model's nominal values 80, 30, 60 and 100 ps, the former constants,
  after a comment line in each file saying that they are the model's nominal values, not a
  corner's measurement (the reader skips a line whose first field starts with #).
  tests/cases/make_model_params.py writes them, and now writes the slip cases' file too (the same
  bytes as before, but for the timings). The logic bench's 16 case logs, the monitor bench's
  output and model/run_cold_start.sh and run_step.sh on the typical file are the same as on the
  tree before, but for paths and CPU times.

Tests: tests/test_blockmeas.py (synthetic waveforms with known answers: the delay, width and
clk_bb's lead of either sign, unequal rising and falling clk-to-bb delays, two runs pooled, the
start's settling and the first decision left out; a pulse that never falls, each kind of edge
missing, the pulse's edges swapped, a clk_bb rise before its reference edge, a bb change before its
clk_bb rise, a glitch, a bb that never changes, a missing column and a NaN fail; the parameter
file's keys and its refusal of a missing timing), tests/test_step_model.py (the step comparison's
parameter file), model/test_params.sh (each timing missing, 0 or negative, t_bb_ps at -4.8, t_bb_ps
past t_pulse_ps, a pulse past the reference period: 25 checks) and five slips in tests/rtl/slips.py
(t_bb's sign, half the width, the glitch check dropped, the first decision counted, a timing of 0
taken by the model), each caught.

## Figures at tt
Run: `nice -n 5 python3 benches/model.py tt`, standalone (build/model_bench/tt), the tree that docs/notes/model-block-timings.patch gives on commit ea1741c, 14:23 to 14:31 UTC. Against: the
CI-style run of commit 20e4907, whose bench inputs (benches/blockmeas.py, benches/model.py, the
ring's start table, ip/, model/, rtl/) are those of this run's base.

| figure | this run | CI-style run of commit 20e4907 |
|---|---|---|
| t_pulse_ps | 80.66 (80.64 to 80.68 over the 10 pulses) | 80 (the constant) |
| w_pulse_ps | 44.75 (44.72 to 44.78) | 30 |
| t_bb_ps | -4.54 (-4.57 to -4.52): clk_bb after the pulse's centre | 60 |
| t_cq_ps | 73.61 over 2 changes (bb rising 80.24, falling 66.99) | 100 |
| tracking bandwidth (MHz) | 0.824242 | 0.824 |
| phase margin (deg) | 84.5152 | 84.5 |
| jitter, 1 to 100 MHz (ps rms) | 1.84806 | 1.85 |
| cold start (us) | none: the model stops on t_bb_ps = -4.5406, not positive | 3.08 |
| cost (core-minutes) | 7.39 (ngspice 6.85, model 0.53) | |

The same bench's trim run read the pulse 80.6 ps after the ref pin, 44.8 ps wide, and clk_bb 4.58
ps after its centre at code 16: the injection runs' figures within 0.1 ps.
Diagnostic cold starts (`bash model/run_cold_start.sh` on copies of this run's parameter file; not
figures of the bench): all four timings at the nominal values, 3.082 us (band 25, code 328, 768
cycles), the CI-style run's figure; the measured t_pulse_ps, w_pulse_ps and t_cq_ps with t_bb_ps at
the nominal 60, 3.082 us, the same to the cycle.

## What moved
- Tracking bandwidth, phase margin and jitter: nothing (the noise budget takes no block timing).
- The measured pulse lies 0.7 ps later and is 14.7 ps wider than the model's constants, and bb
  follows clk_bb 26 ps sooner; none of the three moves the cold start.
- clk_bb rises 4.54 ps after the pulse's centre, where the model had it 60 ps before. This is the
  design (ip/pulse_gen.sp, "Where clk_bb sits": clk_bb about 5 ps after the centre at the mid
  code, so that the detector's null falls on the injection's). The model cannot take it: its
  detector reads the ring's error before the pulse has pulled it, so the pulse model raises clk_bb
  t_pulse - t_bb after the reference edge and the pulse t_bb later, which needs t_bb > 0.
  The model refuses the measured value, and the model bench has no cold start at tt; the step
  comparison measures clk_bb the same way and would stop the same way (not run here). At ff the
  trim run has put clk_bb 0.7 ps after the centre at code 16 (the note "Model bench: the injected
  ring's decks against the specification's paragraph on benches", section "Figures before and
  after", a run of an earlier tree), so the same is to be expected there.

## Open
- A model that takes the measured clk_bb: the detector's decision referred to the pulse's centre
  at the pulse's own event (the error before the pull, as now), and bb released at the measured
  clk_bb edge plus t_cq_ps, so that t_bb_ps may have either sign; or t_bb_ps kept at a nominal
  value until then. Either changes what the model's equations or the parameter file's meaning are;
  neither is made here.
- Not run: ff and ss, and the loop bench's step comparison.

## Not in the product
The held rows cold_start_tt_ff and model_agreement_tt would fail with it (the model refuses the
measured clk_bb), so the change waits as docs/notes/model-block-timings.patch (base commit ea1741c,
its first lines say so) until the model's detector takes clk_bb on either side of the pulse.
