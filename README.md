# isophase-ring

A 4 GHz quadrature forwarded-clock source for the transmit side of a die-to-die link: an
injection-locked ring clock multiplier (x16) on the ASAP7 kit's low-threshold FinFETs, 0.7 V,
pre-layout on predictive models. A four-stage differential ring (replica-biased source-coupled
cells, 64 bands of switched capacitors, a 10-bit tail-current DAC) is pulled into phase with the
200-300 MHz reference once a reference cycle by an NMOS switch across stage 0; a StrongARM
bang-bang detector, clocked through a 5-bit timing trim, tells early from late, and an integral
loop in the logic (ilcm_ctrl) trims the DAC so that the free-running ring stays at 16 x fref. The
logic starts the macro from cold: a band search by counting, then a frequency search by counting
that leaves the free ring within 1/256 of 16 x fref, inside the injection's hold range; acquisition
then holds the code through the start's pull-in (12 cycles at most), slews at 3 LSB a cycle to its
first turn, loads the code of 4 cycles before it, runs 16 cycles at a quarter and 48 at an eighth
of that rate and tracks from the mean of the last 32 codes (rtl/ilcm_seq.sv, rtl/ilcm_handover.sv). It detects lock and loss of lock (counts of div8's rising and falling edges,
which a slipping ring fails), calibrates the detector's offset and runs a self-test monitor.

```
 ref --AND(inj_en)--> pulse_gen --pulse--> inj_switch (stage 0)
                         |  ^ tr4..tr0 (clk_bb timing trim)
                         +--clk_bb--> bbpd on stage 0 --q0--+
                         |                                  XOR --> bb --> ilcm_ctrl (logic)
                         +--clk_bb--> bbpd on stage 2 --q2--+
 +------------- ring_osc: 4 x ring_cell, 4 x band_bank, tail_dac, replica_bias -------------+
 |   stage 0 (I)      stage 1         stage 2 (Q)      stage 3      <-- b5..b0, d9..d0 --+
 +----+-----------------+----------------+----------------------------------------------+
      | 2 x d2s_buf     | 3 x div2 (reset by den) -> div8 (to the logic)
  clk_i, clk_ib    clk_q, clk_qb (from stage 2)      4 x dcd -> dcd_hi, dcd_lo
```
Every stage carries the same taps (or the taps' own input networks as dummies), so the taps do not
skew the quadrature. One pin beyond the specification's port table: den, the dividers' reset
(docs/conventions.md).

## Results

One line a row of the specification, every figure from the CI-style run of commit 5c3f428 ("CI
5c3f428": fresh clone, empty HOME, CI=true, no standard input; `signoff run signoff/ilcm.toml`)
unless the row names another run (the rows that the hand-over's fine stage moved name the CI-style
run of commit 4d79080 or standalone runs), and
the plots from it; docs/datasheet.md is still CI 117d6df's (pending datasheet). That run said
SIGNOFF FAIL: the ring bench at tt -20 C found no operating point (the range rows) and the model
bench's ff run was voided for quoting ngspice's message of a hold-range run it then replaced (the
rows *_tt_ff); both mended in the commits after it (a nodeset for the DAC's dump node, checked on
that deck standalone; the message no longer quoted, checked by `signoff sim signoff/ilcm.toml model
--corner ff` on the tree of commit 6c7b5ef: every ff row of the model met, 1.016 MHz, 80.2 deg,
3.57 us, 2.24 ps), which no whole run has covered. Views: schematic (hand-written transistor netlists with
junction areas and 0.15 fF estimated wire load a net; no layout), model (fed by schematic block
runs), estimate (sensitivities and .noise device noise: random jitter is never simulated here),
2x wire (every wire load doubled), logic (RTL on the model), Icarus, routed (the logic's routed and
extracted layout). Margin: distance inside the limit, in the row's unit and as a share of the limit
(negative: missed). Older runs and costs: docs/notes/readme-detail.md; margins end by end:
docs/margins.md.

| row | limit | figure | worst corner | margin | view |
|---|---|---|---|---|---|
| lock_tt | locked = 1 | 1 (start 508: phase 0.65 % p-p, 16 edges a cycle, lock point B; CI-style run of commit 4d79080) | tt | met | schematic |
| lock | locked = 1 | tt 1, ss 0, ff 0 (both hold every window condition, 1.34 and 0.46 % p-p; their starts 0.20 of a period from the lock reached; standalone, commit 1ffd591's tree) | ss, ff | missed | schematic |
| reference_spur | <= -35 dBc | tt -42.80, ss -29.26, ff -48.49 dBc (ff: a run the step model's stop voided; standalone, commit 1ffd591's tree) | ss | -5.74 dB (-16.4 %) | schematic |
| power | <= 10 mW | 3.55 mW | tt | +6.45 mW (64.5 %) | schematic |
| model_agreement | <= 20 % | tt 2.95 % (k = 0 to 10; standalone, commit 1ffd591's tree); ss, ff not measured (ss: no step; ff: its step model stopped) | ss, ff | tt +17.05 % (85.3 %) | model against schematic |
| range_low | <= 3.2 GHz, -20 and 105 C | 3.028 GHz; tt -20 C: no figure (no operating point; with the nodeset after the run, standalone: 2.183 GHz) | ff 105 C | +0.172 GHz (5.4 %) | schematic |
| range_high | >= 4.8 GHz, -20 and 105 C | 6.274 GHz; tt -20 C: no figure (standalone after: 8.696 GHz) | ss 105 C | +1.474 GHz (30.7 %) | schematic |
| band_overlap | >= 10 %, -20 and 105 C | 60.0 %; tt -20 C: no figure (standalone after: 63.3 %) | ss -20 C | +50.0 % (500 %) | schematic |
| quadrature_spacing | <= 3 ps, worst of 32 seeds | no figure: seeds fail at every corner (tt 22, ss 16, ff 15 of 32 lock) | every corner | missed | schematic, mismatch |
| duty_cycle | <= 3 %, worst of 32 seeds | no figure (the quadrature bench's runs) | every corner | missed | schematic, mismatch |
| tracking_bandwidth | 0.5 to 2 MHz | tt 0.824, ff 1.016 MHz; ss: bench fails (beta fit) | ss | tt +0.324 MHz (64.8 %) | model |
| phase_margin | >= 55 deg | tt 84.5, ff 80.2 deg; ss: bench fails | ss | ff +25.2 deg (45.9 %) | model |
| cold_start | <= 5 us | tt 3.01, ff 4.31 us (CI-style run of commit 4d79080); ss: bench fails | ss | ff +0.69 us (13.9 %) | model |
| jitter | <= 4 ps rms, 1-100 MHz | tt 1.85, ff 2.24 ps; ss: bench fails | ss | ff +1.76 ps (43.9 %) | estimate |
| jitter_stretch | <= 3 ps (gates nothing) | tt 1.85, ff 2.24 ps; ss: bench fails | ss | ff +0.76 ps (25.2 %) | estimate |
| range_low_wire2x | <= 3.2 GHz, -20 and 105 C | 3.022 GHz | ff 105 C | +0.178 GHz (5.6 %) | 2x wire |
| range_high_wire2x | >= 4.8 GHz, -20 and 105 C | 6.164 GHz | ss 105 C | +1.364 GHz (28.4 %) | 2x wire |
| band_overlap_wire2x | >= 10 %, -20 and 105 C | 58.1 % | ss -20 C | +48.1 % (481 %) | 2x wire |
| injection_lock_wire2x | locked = 1 | tt 1, ss 0, ff 1 (phase 0.193 / 95.0 / 0.172 % p-p) | ss | missed | 2x wire |
| monitor_error | <= 0.2 % | 0.040 % | - | +0.160 % (79.9 %) | logic |
| logic_bench | 0 failures | 0 | - | met | logic |
| logic_cases | >= 7 cases | 18 | - | +11 (157.1 %) | logic |
| reset_known | 0 unknown bits | 0 | - | met | Icarus |
| flow_setup_slow | >= 0 ns | 0.465 ns | slow Liberty | +0.465 ns | routed |
| flow_hold_slow | >= 0 ns | 0.049 ns | slow Liberty | +0.049 ns | routed |
| flow_setup_fast | >= 0 ns | 0.699 ns | fast Liberty | +0.699 ns | routed |
| flow_hold_fast | >= 0 ns | 0.021 ns | fast Liberty | +0.021 ns | routed |
| flow_derate | >= 5 % | 5 % early and late | - | 0 | routed |
| flow_ref_clock | <= 3.3334 ns | 3.333 ns (300 MHz) | - | +0.0004 ns (0.012 %) | routed |
| flow_div_clock | <= 1.6667 ns | 1.666 ns (600 MHz) | - | +0.0007 ns (0.042 %) | routed |
| flow_route | 0 violations | 0 | - | met | routed |
| reference_spur_tt | <= -35 dBc at tt | -42.80 dBc (CI-style run of commit 4d79080) | tt | +7.80 dB (22.3 %) | schematic |
| model_agreement_tt | <= 20 % at tt | 2.95 % (CI-style run of commit 4d79080) | tt | +17.05 % (85.3 %) | model against schematic |
| tracking_bandwidth_tt_ff | 0.5 to 2 MHz at tt, ff | 0.824, 1.016 MHz (ff: run voided, below) | tt | +0.324 MHz (64.8 %) | model |
| phase_margin_tt_ff | >= 55 deg at tt, ff | 84.5, 80.2 deg (ff: run voided) | ff | +25.2 deg (45.9 %) | model |
| cold_start_tt_ff | <= 5 us at tt, ff | 3.01, 4.31 us (CI-style run of commit 4d79080) | ff | +0.69 us (13.9 %) | model |
| jitter_tt_ff | <= 4 ps at tt, ff | 1.85, 2.24 ps (ff: run voided) | ff | +1.76 ps (43.9 %) | estimate |
| injection_lock_wire2x_tt | locked = 1 at tt | 1 (phase 0.193 % p-p) | tt | met | 2x wire |
| lock_tt_far_start | locked = 1 at tt | 0 (from code 477: locked at lock point A, whose clk_i edge lay 3.2 ps after the reference pin's, 16 and 17 edges a cycle; phase 0.09 % p-p, spur -43.44 dBc; CI-style run of commit 4d79080) | tt | missed | schematic |
| lock_tt_early_start | locked_early = 1 at tt | 1 (the pull-in read early on its first 4 pulses; phase 0.65 % p-p, spur -42.75 dBc; CI-style run of commit 4d79080) | tt | met | schematic |
| lock_tt_seq_a | locked_seq = 1 at tt | 1 (the product's logic, preset mode, start 0.29 of a period late of lock point B: one entry into acquisition, the lock flag at cycle 239 (956 ns), held; the 32 cycles after it 0.30 % p-p, spur -43.27 dBc, code 514; CI-style run of commit 4d79080) | tt | met | schematic |
| lock_tt_seq_b | locked_seq = 1 at tt | 1 (the product's logic, preset mode, start 0.34 of a period late of lock point A: one entry into acquisition, the lock flag at cycle 241 (964 ns), held; the 32 cycles after it 0.27 % p-p, spur -43.83 dBc, code 514; CI-style run of commit 4d79080) | tt | met | schematic |

The tt loop takes about 130 reference cycles in all (the hold of 12 at most, acquisition to its
turn, the code of 4 cycles before loaded, the fine stage's 64, settled 6 cycles later, the 32-cycle
window, 12 after the step): docs/notes/loop-start-phase.md, loop-tt-cycles.md, loop-handover-lag.md. Faults (tests/faults), each caught in CI 5c3f428
(faults PASS 4 of 4, 130 s): the band search's
comparison reversed, band_bank's bit 5 at bit 4's value (band check), the tail DAC's sense mirror
at twice its ratio (DAC span check), a ring stage without wmult (wire-load check); details in
docs/notes/readme-detail.md. Plots in docs/plots/: lock_tt, step_tt and phase_noise_by_source from
CI 5c3f428 (the scripts of `make plots-from-signoff`; each names its run in its title), tuning_curves
from CI 117d6df (the ring bench at tt -20 C gave none in CI 5c3f428). Not run: noise in transient, mismatch in the
loop, supply steps, the 2x wire load's spur and power.

![lock transient at tt](docs/plots/lock_tt.png)

## First two commands
- `make test`: what CI runs (`bash .ci/run`, after checking every tool): the unit tests (1080 in
  this tree, about a minute), the logic's benches in Icarus and Verilator (3040 checks), then
  `signoff run signoff/ilcm.toml` (every bench at every corner; verdict last) with the short
  self-test at tt beside it, then signoff/pending, then the datasheet's check against its own
  published figures and the tree (`make datasheet-check`). `bash .ci/run` ends with its wall time
  and `CI CPU: N core-minutes`.
- `make lock-tt`: the closed loop on transistors at tt alone (benches/loop.py in build/loop/tt); one
  progress line a reference cycle, every lock figure and its cost at the end, then
  docs/plots/lock_tt.png and step_tt.png. 129 reference cycles: 60.6 core-minutes with the model's
  blocks, beside six other ngspice runs (standalone, commit 1ffd591's tree).

## Tools the project needs
- `signoff`, the machine's sign-off command (`signoff help`): runs every bench of
  signoff/ilcm.toml at every corner and judges the specification's rows. Its last line is the
  verdict: only **SIGNOFF PASS** is signed off. In CI 5c3f428 it said **SIGNOFF FAIL** (the two
  failures above, mended after it); with them mended every failure is on signoff/pending (SIGNOFF
  OPEN expected, not run whole): not signed off.
- ngspice 45 with the ASAP7 kit's OSDI BSIM-CMG models ($PDK_ROOT/asap7), d_cosim with Icarus
  Verilog 13 (ivlng) for the logic in the loop.
- Icarus Verilog and Verilator; Python 3.11 with numpy, scipy, matplotlib and pytest (`make setup`,
  from PyPI).
- OpenROAD-flow-scripts in $FLOW_HOME with its OpenROAD, Yosys and KLayout (flow bench). `.ci/run`
  checks each tool and fails with a clear line when one is missing.

## Other make targets
- `make setup`: installs the Python packages. unit (and so test), lock-tt, lock-start, ring, model, inj-block, quadrature,
  quadrature-sensitivity, slips, selftest, selftest-short, power and standby call it; rtl-test, signoff,
  datasheet-check, datasheet, block and clean do not.
- `make unit`, `make rtl-test`, `make signoff`, `make datasheet-check`: the four parts of `make test`.
- `make lock-start START=far` or `START=early`: the tt loop from the frequency search's worst code below lock, or with its first edge on the lock point's early side (the sign-off runs both beside the tt loop; standalone build/loop/tt_far, tt_early).
- `make ring CORNER=ss TEMP=105`, `make model CORNER=tt`: one bench at one corner while designing.
- `make quadrature CORNER=tt`: the sign-off's quadrature bench standalone: 32 mismatch seeds on the injected ring and its buffers, each over one whole reference period (about 31 to 34 core-minutes at tt; docs/notes/quadrature-bench.md).
- `make quadrature-sensitivity CORNER=tt`: the same seeds, mismatch on one group of devices at a time.
- `make selftest [CORNER=tt]`: the self-test (band search off target) on the whole macro and logic from cold.
- `make selftest-short [CORNER=tt]`: its short form, which CI runs at tt.
- `make power [CORNER=tt]`: the analog macro's supply current by block (benches/power.py).
- `make standby [CORNERS="tt ss ff"]`: the static current with en low, by block.
- `make slips`: 77 planted test bugs (34 listed in tests/rtl/slips.py, 43 patches in tests/slips/), each caught by the test named with it (the whole set run on the tree of commit 6ed00dc, with a candidate hand-over since taken out: 76 of 77 caught, the missed one's text, lock_slip_sum_kept, no longer in its file since an earlier commit renamed the count; mended and rerun alone: caught; docs/notes/test-slips.md).
- `make inj-block CORNER=tt [TEMPS="-20 105 nominal"] [SIGMA_PS=3|SIGMA_LOG=log]`: the injection block bench (benches/inj_block.py): share, beta early / late, clk_bb's place, the detector's null code on the trim and its margins in sigma (11 to 31 core-minutes a condition on the macro, 28 to 41 on the redesign under load; docs/notes/inj-block-bench.md).
- `make block NAME=div2 CORNER=ss`: one block deck of benches/blocks/.
- `make datasheet RUN=... NAME="..."`: docs/datasheet.md from a sign-off run (benches/datasheet.py).
- `make clean`: removes build/.

Other commands (benches/pulse_share.py, d2s_mismatch.py, bbpd_stage.py, standby_candidate.py,
ip_flat_compare.py, plot_layout.py, flow/run.sh, run_block.sh) and the figures of the runs outside
the sign-off (self-test, power by block, standby, candidates): docs/notes/readme-detail.md.

## Layout of the repository
- ip/: one transistor block a file (the ten leaves), ring_osc.sp and ilcm_analog.sp above them.
- rtl/: the logic (ilcm_ctrl and its parts; rtl/ilcm_pkg.sv holds the register reset values;
  ilcm_handover, acquisition's hand-over to tracking, shared with the loop bench's co-simulation top
  ilcm_loop_core).
- model/: real-number SystemVerilog models of the blocks, the cold-start and step scripts, the noise
  budget.
- benches/: the sign-off's benches (loop, ring, model, wire2x, logic, monitor, reset, flow), their
  measurements, the netlist reader (netlist.py), block decks (blocks/).
- flow/: the logic's flow configuration, its script and timing script.
- signoff/: the sign-off configuration, the locked limits, the pending list.
- docs/: conventions, register map, datasheet (generated), margins, notes (one a design failure),
  plots.
- tests/: unit tests, the logic's bench (tests/rtl), test inputs (tests/cases), the faults' patches
  (tests/faults).

## Unmet and pending (each in signoff/pending)
- lock: missed at ss and ff.
- lock_tt_far_start: one cycle of 17 edges in its window (the window's last, at the reference's step).
- reference_spur: missed at ss and ff.
- model_agreement: not measured at ss and ff.
- quadrature_spacing, duty_cycle: missed at every corner (seeds find no code within 0.05 % or do not pull in; the locked seeds' worst above the limits).
- tracking_bandwidth, phase_margin, cold_start, jitter: the model bench fails at ss.
- injection_lock_wire2x: missed at ss.
- selftest-band-search: ss, ff and a reference below the range not run in CI.
- datasheet: rows that failed at a corner carry no figure.
- pulse-corner-tracking: pulse_gen follows CMOS delay, not the ring (a one-ramp candidate tracks it).
- detector-mismatch: the detector's offset sigma exceeds the trim's range (a stage-3 candidate meets it at tt).
- injection-redesign: the redesigned injection is a candidate patch, not in the macro (docs/notes/injection-redesign.md).
- injection-block: the block bench's conditions not yet met or not run.
- inj-block-confirm: the block bench's null confirmation is too tight where the error bends.
- ring-start-creep: the ring bench's sweeps start off the steady state; operating points with the ring's nodes held solve by chance in some decks.
- ring-bias-mismatch: 3 sigma of the ring's frequency exceeds range_low's margin.
- bench-cost: CI misses its CPU aim (about 200 core-minutes).
- isf-steps: the ISF runs at 100 steps a period, below 200.
- standby-current: up to 1036 uA with en low.
- model-bench-free-deck, injection-block-deck: ideal parts in the model bench's and a block deck's decks.
- design-candidates-in-notes: design work kept as patches and candidate netlists in docs/notes.
- model-block-timings: the model's pulse and detector timings are constants (clk_bb measured after the pulse's centre).
- tail-dac-steps: the tail DAC's steps under mismatch at codes 256 and 768.
- cold-start-worst: the frequency search's longest case takes the cold start beyond 5 us at 200 MHz (the model runs meet it).
- acq-fast-side: the frequency search can leave the ring beyond the hold range's fast side; a tt start there slipped.
- model-hold-range: no row compares the model's hold range with the transistors' (design runs only).

CI cost: 7319 s wall and 868.5 core-minutes in the CI-style run of commit 4d79080 (8 cores; SIGNOFF OPEN, every failure on pending): past CI's 120-minute limit here, the aim of 90 missed (5586 s and 537.4 core-minutes in CI 5c3f428; the landing run of commit b57a757 took 5341 s). The two loop_seq runs (about 105 core-minutes each, 272 cycles) ended at 104 minutes, the ff loop (135 cycles) at 121; the ff loop now runs at the loop_seq runs' priority, not yet measured in a whole run (docs/notes/ci-time.md, pending bench-cost).
