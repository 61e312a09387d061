# isophase-ring

A 4 GHz quadrature forwarded-clock source for the transmit side of a die-to-die link: an
injection-locked ring clock multiplier (x16) on the ASAP7 kit's low-threshold FinFETs, 0.7 V,
pre-layout on predictive models. A four-stage differential ring (replica-biased source-coupled
cells, 64 bands of switched capacitors, a 10-bit tail-current DAC) is pulled into phase with the
200-300 MHz reference once a reference cycle by an NMOS switch across stage 0; a StrongARM
bang-bang detector, clocked through a 5-bit timing trim, tells early from late, and an integral
loop in the logic (ilcm_ctrl) trims the DAC so that the free-running ring stays at 16 x fref:
acquisition holds the code through the start's pull-in, slews at 3 LSB a cycle to its first turn,
loads the code of 4 cycles before it and tracks from there (rtl/ilcm_handover.sv). The
logic also starts the macro from cold (band and DAC search by counting), detects lock and loss of
lock, calibrates the detector's offset and runs a self-test monitor.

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

One line a row of the specification. Views: schematic (hand-written transistor netlists with
junction areas and 0.15 fF estimated wire load a net; no layout), model (fed by schematic block
runs), estimate (sensitivities and .noise device noise: random jitter is never simulated here),
2x wire (every wire load doubled), logic (RTL on the model), Icarus, routed (the logic's routed and
extracted layout). Margin: distance inside the limit, in the row's unit and as a share of the limit
(negative: missed). "CI fdd9c23" is the CI-style run of commit fdd9c23 (fresh clone, empty HOME,
CI=true, no standard input; `signoff run signoff/ilcm.toml`), the run of docs/datasheet.md; every
figure it shares with the run of commit 0b38ea8 is the same but the range rows' (now settled readings). The
full cells, older runs and costs: docs/notes/readme-detail.md; margins end by end: docs/margins.md. "CI 20e4907" is
the CI-style run of commit 20e4907 (the same way; its tt loop started from code 510, 3 LSB
from its lock, and the tree since starts from 508); the rows it marks carry its figures, the others
keep those of CI fdd9c23 (their benches unchanged; not compared figure by figure).

| row | limit | figure | worst corner | margin | view | run |
|---|---|---|---|---|---|---|
| lock_tt | locked = 1 | 1 (start 508: phase 0.89 % p-p, code 513 +- 1, 16 edges a cycle, done after 62 cycles) | tt | met | schematic | `LOOP_RUN_SUFFIX=_h4 python3 benches/loop.py tt` with start 508 (the tree of commit 20e4907; run tt_t5 the same, 0.90 %); CI 20e4907 from 510: 0 on start_dac_ok alone (3 LSB) |
| lock | locked = 1 | tt 1 (run tt_h4), ss 0, ff 0 | ss, ff | missed | schematic | CI 20e4907 (ss, ff) |
| reference_spur | <= -35 dBc | tt -43.04, ss -21.26, ff -21.99 dBc | ss | -13.74 dB (-39.3 %) | schematic | CI 20e4907 |
| power | <= 10 mW | 3.55 mW | tt | +6.45 mW (64.5 %) | schematic | CI 20e4907 |
| model_agreement | <= 20 % | tt 12.31 % (k = 0 to 10); ss, ff not measured (no lock) | ss, ff | tt +7.7 % (38.5 %) | model against schematic | CI 20e4907 (held row) |
| range_low | <= 3.2 GHz, -20 and 105 C | 3.028 GHz (settled readings) | ff 105 C | +0.172 GHz (5.4 %) | schematic | CI fdd9c23 |
| range_high | >= 4.8 GHz, -20 and 105 C | 6.274 GHz | ss 105 C | +1.474 GHz (30.7 %) | schematic | CI fdd9c23 |
| band_overlap | >= 10 %, -20 and 105 C | 60.0 % | ss -20 C | +50.0 % (500 %) | schematic | CI fdd9c23 |
| quadrature_spacing | <= 3 ps, worst of 32 seeds | tt: bench fails at its operating point; ss 3.77 ps (7 of 32 seeds lock); ff 7.02 ps (8 of 32 lock) | every corner | missed | schematic, mismatch | CI 20e4907 |
| duty_cycle | <= 3 %, worst of 32 seeds | tt: no figure; ss 3.97 %; ff 2.40 % (8 of 32 lock) | every corner | missed | schematic, mismatch | CI 20e4907 |
| tracking_bandwidth | 0.5 to 2 MHz | tt 0.824, ff 1.020 MHz; ss: bench fails (beta fit) | ss | tt +0.324 MHz (64.8 %) | model | CI 20e4907 (held row) |
| phase_margin | >= 55 deg | tt 84.5, ff 80.1 deg; ss: bench fails | ss | ff +25.1 deg (45.7 %) | model | CI 20e4907 (held row) |
| cold_start | <= 5 us | tt 3.08, ff 3.73 us; ss: bench fails | ss | ff +1.27 us (25.5 %) | model | CI 20e4907 (held row) |
| jitter | <= 4 ps rms, 1-100 MHz | tt 1.85, ff 2.25 ps; ss: bench fails | ss | ff +1.75 ps (43.7 %) | estimate | CI 20e4907 (held row) |
| jitter_stretch | <= 3 ps (gates nothing) | tt 1.85, ff 2.25 ps; ss: bench fails | ss | ff +0.75 ps (24.9 %) | estimate | CI 20e4907 (the jitter row's figures) |
| range_low_wire2x | <= 3.2 GHz, -20 and 105 C | 3.022 GHz | ff 105 C | +0.178 GHz (5.6 %) | 2x wire | CI fdd9c23 |
| range_high_wire2x | >= 4.8 GHz, -20 and 105 C | 6.164 GHz | ss 105 C | +1.364 GHz (28.4 %) | 2x wire | CI fdd9c23 |
| band_overlap_wire2x | >= 10 %, -20 and 105 C | 58.1 % | ss -20 C | +48.1 % (481 %) | 2x wire | CI fdd9c23 |
| injection_lock_wire2x | locked = 1 | tt 1, ss 0, ff 1 (phase 0.235 / 95.3 / 0.115 % p-p) | ss | missed | 2x wire | CI ea1741c |
| monitor_error | <= 0.2 % | 0.040 % | - | +0.160 % (79.9 %) | logic | CI fdd9c23 |
| logic_bench | 0 failures | 0 | - | met | logic | CI fdd9c23 |
| logic_cases | >= 7 cases | 16 | - | +9 (128.6 %) | logic | CI 20e4907 |
| reset_known | 0 unknown bits | 0 | - | met | Icarus | CI fdd9c23 |
| flow_setup_slow | >= 0 ns | 0.649 ns | slow Liberty | +0.649 ns | routed | CI fdd9c23 (flow settings of commit bec88b6) |
| flow_hold_slow | >= 0 ns | 0.051 ns | slow Liberty | +0.051 ns | routed | CI fdd9c23 |
| flow_setup_fast | >= 0 ns | 1.171 ns | fast Liberty | +1.171 ns | routed | CI fdd9c23 |
| flow_hold_fast | >= 0 ns | 0.022 ns | fast Liberty | +0.022 ns | routed | CI fdd9c23 |
| flow_derate | >= 5 % | 5 % early and late | - | 0 | routed | CI fdd9c23 |
| flow_ref_clock | <= 3.3334 ns | 3.333 ns (300 MHz) | - | +0.0004 ns (0.012 %) | routed | CI fdd9c23 |
| flow_div_clock | <= 1.6667 ns | 1.666 ns (600 MHz) | - | +0.0007 ns (0.042 %) | routed | CI fdd9c23 |
| flow_route | 0 violations | 0 | - | met | routed | CI fdd9c23 |
| reference_spur_tt | <= -35 dBc at tt | -43.04 dBc | tt | +8.04 dB (23 %) | schematic | CI 20e4907 |
| model_agreement_tt | <= 20 % at tt | 12.31 % | tt | +7.69 % (38.5 %) | model against schematic | CI 20e4907 |
| tracking_bandwidth_tt_ff | 0.5 to 2 MHz at tt, ff | 0.824, 1.020 MHz | tt | +0.324 MHz (64.8 %) | model | CI 20e4907 |
| phase_margin_tt_ff | >= 55 deg at tt, ff | 84.5, 80.1 deg | ff | +25.1 deg (45.7 %) | model | CI 20e4907 |
| cold_start_tt_ff | <= 5 us at tt, ff | 3.08, 3.73 us | ff | +1.27 us (25.5 %) | model | CI 20e4907 |
| jitter_tt_ff | <= 4 ps at tt, ff | 1.85, 2.25 ps | ff | +1.75 ps (43.7 %) | estimate | CI 20e4907 |
| injection_lock_wire2x_tt | locked = 1 at tt | 1 (phase 0.235 % p-p) | tt | met | 2x wire | CI ea1741c |

The tt loop now takes 61 reference cycles in all (hold, acquisition to its turn, the code of 4
cycles before loaded, settled at cycle 17 or 18, the 32-cycle window, 12 after the step; 112
before the hand-over): docs/notes/loop-tt-cycles.md, with each run and its cost. Faults (tests/faults), each caught in CI fdd9c23 (faults PASS 4 of 4, 295 s):
the band search's comparison reversed (logic.failures = 59 with the patch on the 14-case bench, run on the hand-over's tree), band_bank's bit 5 at bit 4's value (band check),
the tail DAC's sense mirror at twice its ratio (DAC span check), a ring stage without wmult (wire-load
check); details in docs/notes/readme-detail.md. Plots: docs/plots/lock_tt.png and step_tt.png are
drawn from `LOOP_RUN_SUFFIX=_h4 python3 benches/loop.py tt` with start 508 (build/loop/tt_h4, the
tree of commit 20e4907, schematic; both titles name that deck); tuning_curves.png from the ring and wire2x runs of
the CI-style run of commit b0a92d9; phase_noise_by_source.png from a tt model bench run committed with commit
dda02a3 (estimate). Not run: noise in transient, mismatch in the loop, supply steps, the 2x wire load's spur
and power.

![lock transient at tt](docs/plots/lock_tt.png)

## First two commands
- `make test`: what CI runs (`bash .ci/run`, after checking every tool): the unit tests (1037 in
  this tree, about a minute), the logic's benches in Icarus and Verilator (2796 checks), then
  `signoff run signoff/ilcm.toml` (every bench at every corner; verdict last) with the short
  self-test at tt beside it, then signoff/pending, then the datasheet's check against its own
  published figures and the tree (`make datasheet-check`). `bash .ci/run` ends with its wall time
  and `CI CPU: N core-minutes`.
- `make lock-tt`: the closed loop on transistors at tt alone (benches/loop.py in build/loop/tt); one
  progress line a reference cycle, every lock figure and its cost at the end, then
  docs/plots/lock_tt.png and step_tt.png. About 61 reference cycles: 48.5 core-minutes with the
  model's blocks 8.0 more, beside a whole sign-off run (CI 20e4907's tt loop).

## Tools the project needs
- `signoff`, the machine's sign-off command (`signoff help`): runs every bench of
  signoff/ilcm.toml at every corner and judges the specification's rows. Its last line is the
  verdict: only **SIGNOFF PASS** is signed off. In CI 20e4907 it said **SIGNOFF FAIL**: lock_tt missed on its start's distance alone (3 LSB),
  which the start 508 mends (runs tt_h4 and tt_t5, locked); CI's own run of commit 3deb363 (start 508) passed, so its verdict
  was SIGNOFF OPEN (every failure on signoff/pending).
- ngspice 45 with the ASAP7 kit's OSDI BSIM-CMG models ($PDK_ROOT/asap7), d_cosim with Icarus
  Verilog 13 (ivlng) for the logic in the loop.
- Icarus Verilog and Verilator; Python 3.11 with numpy, scipy, matplotlib and pytest (`make setup`,
  from PyPI).
- OpenROAD-flow-scripts in $FLOW_HOME with its OpenROAD, Yosys and KLayout (flow bench). `.ci/run`
  checks each tool and fails with a clear line when one is missing.

## Other make targets
- `make setup`: installs the Python packages. unit (and so test), lock-tt, ring, model, inj-block, quadrature,
  quadrature-sensitivity, slips, selftest, selftest-short, power and standby call it; rtl-test, signoff,
  datasheet-check, datasheet, block and clean do not.
- `make unit`, `make rtl-test`, `make signoff`, `make datasheet-check`: the four parts of `make test`.
- `make ring CORNER=ss TEMP=105`, `make model CORNER=tt`: one bench at one corner while designing.
- `make quadrature CORNER=tt`: the sign-off's quadrature bench standalone: 32 mismatch seeds on the injected ring and its buffers, each over one whole reference period (about 31 to 34 core-minutes at tt; docs/notes/quadrature-bench.md).
- `make quadrature-sensitivity CORNER=tt`: the same seeds, mismatch on one group of devices at a time.
- `make selftest [CORNER=tt]`: the self-test (band search off target) on the whole macro and logic from cold.
- `make selftest-short [CORNER=tt]`: its short form, which CI runs at tt.
- `make power [CORNER=tt]`: the analog macro's supply current by block (benches/power.py).
- `make standby [CORNERS="tt ss ff"]`: the static current with en low, by block.
- `make slips`: 75 planted test bugs (34 listed in tests/rtl/slips.py, 41 patches in tests/slips/), each caught by the test named with it (the whole set last run on the tree of commit 36b286b: 64 of 64 caught; the 11 added since and those whose files changed were each run and caught, the whole set not rerun; docs/notes/test-slips.md).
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
- reference_spur: missed at ss and ff.
- model_agreement: not measured at ss and ff.
- quadrature_spacing, duty_cycle: missed at every corner (at tt the bench fails at its operating point with the steady start).
- tracking_bandwidth, phase_margin, cold_start, jitter: the model bench fails at ss.
- injection_lock_wire2x: missed at ss.
- selftest-band-search: ss, ff and a reference below the range not run in CI.
- datasheet: rows that failed at a corner carry no figure.
- pulse-corner-tracking: pulse_gen follows CMOS delay, not the ring (a one-ramp candidate tracks it).
- detector-mismatch: the detector's offset sigma exceeds the trim's range (a stage-3 candidate meets it at tt).
- injection-redesign: the redesigned injection is a candidate patch, not in the macro (docs/notes/injection-redesign.md).
- injection-block: the block bench's conditions not yet met or not run.
- inj-block-confirm: the block bench's null confirmation is too tight where the error bends.
- ring-start-creep: the ring bench's sweeps start off the steady state; the start's snapshot at stage 0's crossing fails some decks' operating points (quadrature at tt).
- ring-bias-mismatch: 3 sigma of the ring's frequency exceeds range_low's margin.
- bench-cost: CI misses its time and CPU aims.
- isf-steps: the ISF runs at 100 steps a period, below 200.
- standby-current: up to 1036 uA with en low.
- model-bench-free-deck, injection-block-deck: ideal parts in the model bench's and a block deck's decks.

CI cost: 2931 s wall and 313.7 core-minutes in the CI-style run of commit ea1741c (this machine, otherwise idle, running the same jobs at about half the CPU time of the run of commit 20e4907: 6433 s, 673.8 core-minutes); CI's own run of commit 3deb363 took 6882 s; the longest job is wire2x's ff lock run (docs/notes/ci-time.md)
