#!/usr/bin/env python3
"""Bench "loop": the closed loop on transistors at one corner, its lock, spur, power and step response.

What it runs: the corner's whole transistor deck, built here from $SIGNOFF_HEADER (models,
temperature, parameters) and $SIGNOFF_NETLIST (the ten leaf blocks), the two levels above them
(ip/ring_osc.sp, ip/ilcm_analog.sp), the kit's standard cells at the macro's boundary, and the
logic that acts during the run (rtl/ilcm_loop_core.sv: the tracking integrator at the product's
tracking gain, the last divide-by-2 and the run's sequencing) co-simulated in ngspice through
d_cosim and Icarus Verilog.

- The macro's interface is the fixed one: NB = 6 band bits, ND = 10 DAC bits, NT = 5 trim bits
  (the bench reads ilcm_analog's ports and fails on any other list).
- The reference: two sources with 18 ps edges at fref = $SIGNOFF_FREF, the second later by the
  step, blended by the logic's step flag (a bench source: it moves while both are high, so the
  blend makes no edge of its own), then two kit INVx2 into the IP's ref pin. The logic's clock is
  that pin through a kit BUFx2. (A kit AO22x1 as the mux stopped the transient at the first
  reference edge at a 4.97 ps step: docs/notes/loop-timestep.md.)
- ibias: 20 uA from a bench current mirror (PMOS, l = 84 nm, 128 fins, fed by an ideal 20 uA
  reference), so that the pin sees a source whose compliance ends at vdd.
- Lines that do not change during a run come from kit tie cells, one a pin: the band and trim
  presets, en and inj_en (high: the run starts with the ring running at the preset codes). The DAC
  pins come from the logic through one kit INVx1 each (its output stage). Each clock output drives
  a kit INVx4 (the forwarded-clock driver's input); the duty flags (dcd_hi, dcd_lo) each drive a
  kit INVx1 (the logic's synchroniser input); bb and div8 reach the logic through a kit BUFx2.
- The start: the corner's preset (PRESETS below, the bench's documented input): band, trim, and a
  DAC code at least 4 LSB from where the loop settles; the ring started (.ic on its stage outputs)
  and the first reference edge placed (ref_delay_ps) so that the ring starts at least a quarter
  output period from its locked phase. Both distances are measured from the run (start_dac_ok,
  start_phase_ok), not assumed.
- Length: the logic raises its settled flag once its decisions alternate, holds WINDOW = 32
  reference cycles (the lock window), steps the reference by STEP_UI of an output period, and
  STEP_CYCLES cycles later raises done, on which ngspice stops (`stop when`). The hard maximum is
  MAX_CYCLES reference cycles (a run that reaches it never raised done and has no step response).
- Step: trap, at most T_out/50.3 at the corner's nominal output period 1/(16 fref) (50 steps a
  cycle for frequency) and at most MAX_STEP_PS, no simple fraction of the reference period.
- Figures (from this run's waveforms, benches/measure.py measure_loop): locked (the
  specification's whole criterion) and its parts counts_ok, phase_ok, code_ok, start_dac_ok,
  start_phase_ok, settled_before_window; settle_ns, dac_start, dac_final, start_phase_ui,
  phase_pp_pct, counts_min, counts_max, power_mw (the macro's supply over the lock window),
  spur_dbc (the largest line) and each line spur_mK_dbc / spur_pK_dbc (k = 1..8 below and above the
  carrier), period_posJJ_ps (the mean period of each of the 16 edge positions over the window: the
  pulled edge), step_ps, step_measured_ps, step_settle_cycles, and sim_minutes (one core). The
  output phase against the reference, once a reference cycle from the step on, goes to loop.json
  ("step": k, phase_ps), with the per-cycle phase, code and power.
- The model's side of the step (benches/step_model.py, its block runs beside the transient):
  step_error_pct (the row model_agreement) over k = 0 .. step_compare_cycles - 1, which is to reach
  past step_settled_k_transistor and step_settled_k_model, the cycles from which each response stays
  within 5 % of the step (the transistors' band widened to 1.25 times the loop's own wander before
  the step where that is larger, lock_wander_ps): a run whose STEP_CYCLES do not reach both
  settlings has no figure; loop.json "step" model_phase_ps (docs/plots/step_tt.png,
  benches/plot_step.py).
- While ngspice runs, the logic prints one line a reference cycle (cycle, DAC code, the delay from
  the reference edge to the next div8 edge modulo the output period, settled and step flags), which
  the bench copies to the terminal; at the end it prints its cost (core-minutes of its ngspice
  processes and the model's run).

Not run here: noise (devices are silent in transient, so this run has no random jitter), mismatch,
the band search, acquisition gain and cold start (the model's), the doubled wire load (bench
wire2x).

Standalone (outside the sign-off command): python3 benches/loop.py [CORNER] runs in build/loop/CORNER
with the header written by benches/header.py and the leaves of ip/. LOOP_MAX_CYCLES=N lowers the
hard maximum while designing (a run cut short has no step and says so); standalone only,
LOOP_PRESET='{"dac": 470}' overrides keys of the corner's preset (a key given as null is dropped),
LOOP_RUN_SUFFIX=_x names a second run folder (build/loop/CORNER_x), and LOOP_BLOCKS_AFTER=1 measures
the model's blocks after the transient instead of beside it (one ngspice process at a time).
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import dummies  # noqa: E402
import kitcells  # noqa: E402
import measure as m  # noqa: E402
import netlist as nl  # noqa: E402
import step_model  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402

LEAVES = ["ring_cell", "band_bank", "tail_dac", "replica_bias", "inj_switch",
          "pulse_gen", "bbpd", "d2s_buf", "div2", "dcd"]
KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L",
       "AND2x2_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L",
       "TIELOx1_ASAP7_75t_L"]
NB, ND, NT = 6, 10, 5
DCD = [f"dcd_hi{k}" for k in range(3, -1, -1)] + [f"dcd_lo{k}" for k in range(3, -1, -1)]
INTERFACE = (["vdd", "vss", "ref", "ibias", "en", "den", "inj_en"] + [f"b{k}" for k in range(NB - 1, -1, -1)]
             + [f"d{k}" for k in range(ND - 1, -1, -1)] + [f"tr{k}" for k in range(NT - 1, -1, -1)]
             + ["clk_i", "clk_q", "clk_ib", "clk_qb", "div8", "bb"] + DCD)

# The bench's documented input for each corner, each part from block runs at that corner and its own
# temperature (PRESET_BASIS below holds the figures; tests/test_loop_presets.py checks each preset
# against them; preset_misses):
# - band: the ring bench's band nearest 16 x fref (python3 benches/ring.py, schematic: tt 26, ss 9,
#   ff 57), kept.
# - trim: the injection block bench's null at the corner and its temperature (`python3
#   benches/inj_block.py --corners C --temps nominal`, the tree of commit 7d613a2; `make inj-block`),
#   rounded; where the null lies beyond the 5-bit trim, the trim's end (trim_at_end). tt 25 C: null
#   9.257 (26.6 core-minutes), trim 9. ss 105 C: null -31.07, beyond the trim: trim 0, e_off +20.85 ps
#   there (with --m1 18, 30.4 core-minutes: at the default 10 pulses its locked run had not settled,
#   e spreading 1.88 ps over pulses 7 to 9, beta early 0.045). ff -20 C: null 50.0, beyond the trim:
#   trim 31, e_off -3.88 ps there (31.1 core-minutes).
# - dac, the start code: START_LSB (4 to 6 LSB) from code_16fref, the code where the steady free ring
#   runs at 16 fref in this bench's own deck (the loop deck with the logic removed and the DAC pins
#   tied, from the steady start, benches/ring_start.py; docs/notes/loop-deck-drift.py's generator,
#   `build SRC RUN whole T inject_ps=P code=N`): the free periods over 10 to 12 ns at two codes,
#   interpolated. The loop deck, not the ring bench: it carries the macro's real loads (the detectors'
#   inputs slow the ring by 1.7 %, docs/notes/loop-deck-drift.md), which the ring bench's dummies do
#   not. tt: 250.303 ps at 505, 249.824 ps at 525 (4.8 core-minutes each for those 12 ns): 517.65.
#   Once the closed loop has run with this logic, the start is taken from the code it held instead
#   (code_lock), which the specification's "4 DAC LSB from lock" measures against: the detector's
#   balance at the trim lies off the 16 fref code. tt: run tt_h2 (docs/notes/loop-tt-cycles.md) held
#   515, 2.65 below 517.65, so its start at 512 was 3 LSB from lock (start_dac_ok 0); start 510, 5
#   below 515 (7.65 below 517.65). ff: run ff_h2 held 558 (settled flag at cycle 17): start 553.
# - lock_delay_ps, start_ui: the same runs go on injected (reference edges from 12 ns, the DAC tied):
#   the locked delay from the reference source edge to the next rising clk_i edge, settled to 0.05 ps
#   by cycle 12, interpolated to the start code (tt: 31.76 ps at 505, 14.04 ps at 525, stage 0
#   falling in the pulse at both: lock point A, 25.56 ps at 512). The pre-run (free_ns of the same
#   deck) places the first edge start_ui output periods from it, on the side where that lock point's
#   basin reaches farther (larger_basin): at tt, four short injected runs at 512 from 0.311 and 0.20
#   late and 0.17 and 0.295 early of A put A's basin at about +0.30 / -0.18 of a period and the other
#   lock point's (B, stage 0 rising, about 153.8 ps) at about +0.31 / -0.21
#   (docs/notes/loop-two-lock-points.md, "The two basins at tt"). Run tt_h2 (trim 9, from +0.26 of A)
#   locked at A with its clk_i edge 2.3 ps after the reference pin's edge: the loop's 1 LSB dither
#   moved it across that edge, so its window counted 15 and 17 edges (counts_ok 0). A start from
#   +0.27 of B (the CI-style run of commit 98f88ad, stopped at cycle 13) went to A instead, its
#   decisions reading early as the ring pulled in. So the tt preset keeps A's late side and moves
#   A's edge off the reference edge with the trim: trim_set 16, the product's reset value (R_TRIM),
#   1.12 ps from the injection's null in the loop bench's own step-model blocks (run tt_h2: -2.38 ps
#   at trim 9), which moves the locked phase about 3.5 ps later (0.5 ps a trim step, the same
#   figures); lock_delay_ps 28.6 (25.56 + 3.0), start_ui +0.26 as in tt_h2. code_lock 513: the
#   CI-style run of commit 20e4907 (trim 16, start 510) held 513 and missed only start_dac_ok (3 LSB;
#   it slipped to lock point B during acquisition, docs/notes/loop-tt-cycles.md): start 508, 5 below.
#   With the tail DAC's steering switches (docs/notes/loop-start-phase.md) the ring no longer jumps
#   at the DAC's carry during acquisition, and the loop holds 515 to 516, where A's clk_i edge
#   reaches the reference pin's (the standalone run of commit 9f4bc64's tree from this aim: 1.85 ps,
#   15 and 17 edges a cycle, counts_ok 0). The start is aimed at B instead, whose edge lies half a
#   period away there: lock_delay_ps 153.8 (B at 512, the two basins above), start_ui +0.26 on B's
#   larger, late side (+0.31).
#   free_ns 12: the steady start is flat from 4 ns, so the pre-run's fit (FIT_NS) reads 4 to 12 ns.
#   ss 105 C (fref 300 MHz): 209.171 ps at 680, 208.566 ps at 710 (10 to 12 ns): 16 fref at 721.54;
#   start 716, 5.54 LSB below; the injected run at 716 (reference edges from 12 ns) pulled in slowly
#   (139.8 -> 77.8 ps over 9 cycles, each step 0.70 to 0.76 of the last: beta about 0.25), stage 0
#   falling in the pulse; its settled delay by the steps' geometric fit, 70.4 ps (+-3 ps, 0.015 of a
#   period). Its start side: the run at 716 from 0.33 and a short one from 0.28 of a period late of that lock point both went to it (the first cycle -15.5 and -16.5 ps): start_ui +0.26, the late side.
#   ff -20 C (fref 200 MHz): 313.480 ps at 530, 312.522 ps at 560: 16 fref at 560.69; start 555, 5.69
#   LSB below. Injected runs at 555 (breakpoints with the edges): one from 0.18 of a period early of
#   the lock it reached crept in slowly (221.4 -> 257.5 ps over 7 cycles, beside the unstable point),
#   one placed near it settled at 278.2 ps (288.2 -> 278.7 ps over 6 cycles, steps 0.56 of the last;
#   stage 0 falling in the pulse). The early side of that lock point reaches only about 0.19 of a
#   period, so the start goes late: +0.28 (run ff_h2 from +0.26 settled; its start's distance was not
#   read, the run was stopped at cycle 29).
# - max_cycles: lock_need_cycles() (the cycles to done that every start needs: TRK_WAIT, the
#   hand-over's whole hold of ACQ_HOLD 12 and its blind decisions, the fine stage's 64 cycles, TRK_MIN,
#   WINDOW, STEP_CYCLES: 132)
#   plus acq_margin for the acquisition's slew from the start code and the loop's latency to the turn:
#   tt 13 (145; with the hold of 4 and no fine stage, run tt_h2's settled flag came at cycle 17, done at 61), ff 8
#   (140; ff_h2 with the hold of 4: flag at 17, done at 61; docs/notes/ci-time.md), ss 28 (160; ss_h2:
#   flag at 36, done at 80, with the hold of 4). No corner is capped below its need.
# The run measures how far it started (start_dac_ok, start_phase_ok) against where it settles;
# nothing here is assumed to hold.
# Optional keys: ref_delay_ps (the first edge, REF_DELAY_PS after FREE_NS, when lock_delay_ps is not
# given); start_ui (the start's distance from lock_delay_ps, output periods, positive: the ring
# late; default START_UI); max_step_ps (ff: 3.5 ps, since 4.2 ps stopped there in the first 2 ns of
# a run, docs/notes/loop-timestep.md); breaks_ps (two time-step breakpoints each reference cycle, in
# ps after its source edge: at ff the run stopped with "Timestep too small" 87 to 90 ps after an
# edge, in the pulse, at every step and integration method tried, and ran on past those points with
# breakpoints at 60 and 84 ps: docs/notes/loop-timestep.md); blocks_after (ss, ff): the model's block runs
# after the transient, only where it reached its step, instead of beside it (docs/notes/loop-cost.md);
# free_ns: the free run before the first edge (default FREE_NS).
PRESETS = {
    "tt": {"band": 26, "dac": 508, "trim": 16, "lock_delay_ps": 153.8, "start_ui": 0.26, "free_ns": 12.0,
           "max_cycles": 145},
    "ss": {"band": 9, "dac": 716, "trim": 0, "lock_delay_ps": 70.4, "start_ui": 0.26, "free_ns": 12.0,
           "max_cycles": 160, "blocks_after": True},
    "ff": {"band": 57, "dac": 553, "trim": 31, "max_step_ps": 3.5, "breaks_ps": [60.0, 84.0], "lock_delay_ps": 278.2,
           "start_ui": 0.28, "free_ns": 12.0, "max_cycles": 140, "blocks_after": True},
}
# The figures each preset is derived from (the runs named in the comment above).
PRESET_BASIS = {
    "tt": {"trim_null": 9.257, "trim_at_end": False, "trim_set": 16, "code_16fref": 517.65, "code_lock": 513,
           "lock_delay_ps": 153.8, "larger_basin": "late", "acq_margin": 13},
    "ss": {"trim_null": -31.07, "trim_at_end": True, "code_16fref": 721.54, "lock_delay_ps": 70.4,
           "larger_basin": "late", "acq_margin": 28},
    "ff": {"trim_null": 50.0, "trim_at_end": True, "code_16fref": 560.69, "code_lock": 558, "lock_delay_ps": 278.2,
           "larger_basin": "late", "acq_margin": 8},
}
# Starts beside the preset (python3 benches/loop.py --start NAME; under the sign-off the tt run starts
# far and early beside its own transient, SIDE_STARTS): the preset with these keys changed. Each names the start that the product
# can meet and that the aimed preset does not cover; the run folder is CORNER_NAME.
# - far: the code that the product's acquisition hands to the bang-bang loop at worst, below lock:
#   the frequency search (rtl/ilcm_seq.sv FREQ) ends with the free ring within 1/256 of 16 fref,
#   0.39 %: at tt 40 LSB (0.0096 % a code) below code_16fref, 477; the first edge start_ui 0.26
#   late of lock point B at that code: lock_delay_ps 180.0, the preset's 153.8 at 508 moved by the
#   lock points' 0.85 ps a code (the injected ring at fixed codes, DAC tied: A at 38.2 ps at 473 and
#   12.6 ps at 503 from the ref pin; docs/notes/loop-acquisition-range.md, where the fine search's
#   1 % start of the logic before FREQ, code 420, is recorded). Aimed from the preset's delay the
#   start lay 0.21 early of the lock reached (start_phase_ok 0).
# - far_high: the same above lock: 40 LSB above code_16fref, 558, beyond the injection's hold range
#   on the fast side at tt (about 0.15 to 0.24 % of f, narrower than the slow side's 0.43 to 0.62 %:
#   the early side pulls less), where the ring slips and the detector reads early in most cycles.
# - early: the preset's code with the first edge on the early side of the preset's lock point (B),
#   inside its basin (its early side reaches about 0.21 of a period at tt), so that the pull-in reads early
#   while the ring is slow (docs/notes/loop-start-phase.md). Its start lies less than a quarter
#   period from lock, so its row takes locked_early (every condition of locked but start_phase_ok,
#   with the detector's decisions on the first EARLY_READS pulses read early, measured) instead.
# no_model: the model's side of the step is not run (its row takes the preset's own run).
START_VARIANTS = {
    "tt": {"far": {"dac": 477, "lock_delay_ps": 180.0, "max_cycles": 164, "no_model": True},
           "far_high": {"dac": 558, "max_cycles": 194, "no_model": True},
           "early": {"start_ui": -0.15, "max_cycles": 154, "no_model": True}},
}
EARLY_READS = 4         # locked_early: the decisions on this many first pulses all read early (the pull-in)
REF_DELAY_PS = 300.0   # first reference edge: after the logic's first outputs (~50 ps) have settled
FREE_NS = 20.0         # the ring runs free (no reference edge yet) this long before the first edge: the
                       # run starts from a ring in steady oscillation, its bias near the oscillating
                       # state (it settles over about 30 ns from en: docs/notes/model-bench.md), as
                       # when the sequencer enables injection after its search
START_UI = 0.5         # the first edge is placed for a start this far (output periods) from the
                       # locked phase: the other lock point, the worst start (docs/notes/loop-two-lock-points.md)
START_UI_RANGE = (0.25, 0.35)  # a preset's start from the lock point, output periods (PRESET_BASIS)
START_LSB = (4, 6)      # a preset's start code from the steady free ring's 16 fref code, LSB
FIT_NS = 8.0           # the pre-run's last FIT_NS of clk_i edges predict the free ring's phase
RST_RELEASE_PS = 100.0  # the reset is released before the first reference edge
DEN_RISE_PS = 100.0     # the dividers leave reset (den) before the first reference edge
TRK_WAIT = 1            # reference cycles after the reset's release before tracking starts
WINDOW = 32             # reference cycles of the lock window (the specification's)
STEP_UI = 0.1           # reference phase step, in output periods (positive: the reference later)
STEP_CYCLES = 12        # reference cycles run after the step: its response k = 0 .. 10, which the model's
                        # comparison must cover until both responses stay within 5 % of the step
                        # (benches/step_model.py coverage). At tt, in the standalone run of the hand-over's
                        # logic with 10 cycles after the step (run tt_h2 of docs/notes/loop-tt-cycles.md) the
                        # model settled within 5 % only from k = 10, so 10 cycles gave no comparison; each
                        # cycle more costs about 50 core-seconds of CI's longest job
HIST, MIN_TOGGLES, TRK_MIN = 16, 1, 6  # the logic's settled flag (rtl/ilcm_loop_core.sv): 6 cycles at the
                        # tracking gain after the hand-over's load (rtl/ilcm_handover.sv) and a sign change
                        # in the last 16 decisions (the fine stage's limit cycle gives them; before the fine
                        # stage, the turn was one); on the model (hold 4, back 4, no fine stage) the flag
                        # rises by cycle 17 to 18 at beta 0.6 to 0.7, 18 to 20 at 0.5, 18 to 22 at 0.4 and
                        # 19 to 25 at 0.3 from starts 4 to 6 LSB and 0.25 to 0.35 of a period off, the loop
                        # settled from 4 cycles before the window in all 720 starts; TRK_MIN 3 missed that
                        # in 72 of 180 (docs/notes/loop-handover.md); 16, 1, 3 with hold 1 and back 3, and
                        # 16, 2, 6 with the time-based gear. 6, not 4: on transistors with the tail DAC's
                        # steering switches (tt, the standalone run of commit 8d25d0d's tree) the phase still
                        # moved 5.1 ps, past the criterion's 2 %, 4 cycles before the window (settle index 17,
                        # window at 20) while the turn's load pulled in
MAX_CYCLES = int(os.environ.get("LOOP_MAX_CYCLES", 200))  # hard maximum, reference cycles (a corner's preset may set a lower one)
STEPS_PER_CYCLE = 50.3  # maximum time step T_out/50.3: more than 50 steps an output cycle,
MAX_STEP_PS = 4.2       # and at most 4.2 ps: with the unboosted pulse, 4.97 ps stopped at the first pulse at tt, 4.4 ran
                        # (docs/notes/loop-timestep.md)
BLOCKS_NICE = "10"      # CPU priority of the model's block runs beside the transient (nice level)
RING_PORTS, RING_INST = "xip.", "xip.xring."  # the ring's stage outputs and ring_osc instance in the deck:
                        # the steady start (benches/ring_start.py) sets every stage output and band-bank
                        # node at its oscillating state (docs/notes/ring-steady-start.md)
SPICE_OPTIONS = "method=trap minbreak=1e-14 klu rshunt=1e10 itl4=40"  # LOOP_OPTIONS replaces it in standalone design runs


class BenchError(RuntimeError):
    pass


def corner_setup():
    """Run folder, header and netlist: the sign-off command's, or standalone ones."""
    if os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        # the sign-off netlist holds the leaves and what they call; the taps' dummies come from the
        # same leaf files (benches/dummies.py with_dummies)
        netlist = dummies.with_dummies(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        fref = float(os.environ["SIGNOFF_FREF"])
        return run, corner, header, netlist, vdd, fref, os.environ.copy()
    args = [a for a in sys.argv[1:] if a not in ("--start", start_name())]
    corner = args[0] if args else "tt"
    import header as hdr
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    spec = {c["name"]: c for c in limits["corner"]}[corner]
    run = ROOT / "build" / "loop" / (corner + (f"_{start_name()}" if start_name() else "")
                                     + os.environ.get("LOOP_RUN_SUFFIX", ""))
    run.mkdir(parents=True, exist_ok=True)
    netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in LEAVES)
    env = os.environ.copy()
    init = run / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                    f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n"
                    f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    env["SPICE_USERINIT_DIR"] = str(run)
    return run, corner, hdr.header(corner), netlist, spec["vdd"], spec["params"]["fref"], env


def start_name(argv=None):
    """The start variant named by --start NAME on the command line (None: the corner's preset)."""
    argv = sys.argv[1:] if argv is None else argv
    if "--start" not in argv:
        return None
    k = argv.index("--start")
    if k + 1 >= len(argv):
        raise BenchError("--start needs a name")
    return argv[k + 1]


def start_preset(corner, name, presets=None, variants=None):
    """The preset of a start variant: the corner's preset with the variant's keys changed (a key
    given as None is dropped). Fails on a corner or variant that has none."""
    presets = PRESETS if presets is None else presets
    variants = START_VARIANTS if variants is None else variants
    if name is None:
        return presets[corner]
    if name not in variants.get(corner, {}):
        raise BenchError(f"no start {name!r} at corner {corner}")
    preset = presets[corner] | variants[corner][name]
    return {k: v for k, v in preset.items() if v is not None}


def early_verdict(figures):
    """locked_early: every condition of the lock criterion but the start's quarter period (a start
    inside a lock point's early basin lies nearer than that), and the pull-in read early
    (pull_in_early: the decisions on the first EARLY_READS pulses all early). A figure missing from
    the run gives 0."""
    keys = ("counts_ok", "phase_ok", "code_ok", "start_dac_ok", "settled_before_window", "pull_in_early")
    if any(figures.get(k) is None for k in keys):
        return 0
    return int(all(figures[k] for k in keys))


def subckt_ports(text, name):
    """The ports of subcircuit `name` in a netlist (benches/netlist.py; lowercase, params dropped)."""
    try:
        return [p.lower() for p in nl.subckt(text, name).ports]
    except nl.NetlistError as e:
        raise BenchError(str(e)) from e


def check_interface():
    ports = subckt_ports((ROOT / "ip" / "ilcm_analog.sp").read_text(), "ilcm_analog")
    if ports != INTERFACE:
        raise BenchError("ilcm_analog's ports are not the fixed interface (NB = 6, ND = 10, NT = 5): "
                         f"{' '.join(ports)}")


def build_cosim(run, corner, preset):
    """The co-simulation object of the loop logic for this run's preset (benches/build_cosim.sh),
    copied into the run folder. ngspice lowercases the netlist, sim_args' path too, so the deck
    names the object by a lowercase name relative to the run folder (ngspice's working folder):
    an absolute path with a capital in it (a clone in a mktemp folder) is not found, and d_cosim
    then only warns and runs with no logic (docs/notes/loop-cosim-path.md). The gain is left to
    the module's default, the tracking gain's reset value in rtl/ilcm_pkg.sv."""
    # standalone runs of one corner side by side (LOOP_RUN_SUFFIX) each build their own object: with
    # one name a later build overwrote an earlier run's before it was copied (docs/notes/loop-cosim-shared-object.md)
    suffix = "" if os.environ.get("SIGNOFF_DIR") else re.sub(r"[^a-z0-9_]", "", os.environ.get("LOOP_RUN_SUFFIX", "").lower())
    name = f"loop_{corner}{'_' + start_name() if start_name() else ''}{suffix}"
    out = subprocess.run(["bash", str(HERE / "build_cosim.sh"), "--name", name,
                          "--preset", str(preset["dac"]), "--trk-wait", str(TRK_WAIT),
                          "--window", str(WINDOW), "--step-cycles", str(STEP_CYCLES),
                          "--hist", str(HIST), "--min-toggles", str(MIN_TOGGLES),
                          "--trk-min", str(TRK_MIN)],
                         cwd=ROOT, capture_output=True, text=True)
    if out.returncode:
        raise BenchError(f"building the co-simulation failed: {out.stderr.strip()[-400:]}")
    return install_cosim(run, name)


def install_cosim(run, name):
    """Copy build/cosim/NAME.vvp into the run folder under a lowercase name and write the d_cosim
    model that names it relative to the run folder (ngspice lowercases sim_args); returns
    (model file, model name). Shared with the self-test bench."""
    vvp = f"{name}.vvp".lower()
    shutil.copy(ROOT / "build" / "cosim" / f"{name}.vvp", run / vvp)
    model = run / "cosim_model.sp"
    model.write_text(f'.model {name} d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=25p\n')
    return model, name


def package_value(name):
    """A reset value from rtl/ilcm_pkg.sv (e.g. R_GAIN_TRK), for the printout."""
    text = (ROOT / "rtl" / "ilcm_pkg.sv").read_text()
    match = re.search(rf"localparam\s+[^;=]*\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
    if not match:
        raise BenchError(f"rtl/ilcm_pkg.sv defines no {name}")
    return int(match[1])


def lock_need_cycles():
    """The reference cycles from the first edge to the logic's done flag that every start needs
    (rtl/ilcm_loop_core.sv with rtl/ilcm_handover.sv): TRK_WAIT; the hold's ACQ_HOLD cycles (its
    whole length, which a start whose pull-in reads the side that the frequency error does takes,
    as the presets' aimed starts do; a sign change from ACQ_HOLD_MIN on ends it sooner);
    ACQ_BLIND one-sided decisions before a sign change is the turn; the fine stage's
    ACQ_FINE_SETTLE + 2^ACQ_FINE_AVG cycles to the hand-over's load;
    TRK_MIN cycles at the tracking gain after the hand-over (the settled flag); the WINDOW and
    STEP_CYCLES. A floor: the acquisition's slew to the detector's balance and the loop's latency
    come on top (PRESET_BASIS acq_margin)."""
    hold_min, hold, blind = (package_value(n) for n in ("ACQ_HOLD_MIN", "ACQ_HOLD", "ACQ_BLIND"))
    if not 0 < hold_min <= hold or blind < 1:
        raise BenchError(f"ACQ_HOLD_MIN {hold_min}, ACQ_HOLD {hold}, ACQ_BLIND {blind}: not 0 < MIN <= HOLD, BLIND >= 1")
    fine_settle, fine_avg = (package_value(n) for n in ("ACQ_FINE_SETTLE", "ACQ_FINE_AVG"))
    if fine_settle < 0 or fine_avg < 0:
        raise BenchError(f"ACQ_FINE_SETTLE {fine_settle}, ACQ_FINE_AVG {fine_avg}: negative")
    return TRK_WAIT + hold + blind + fine_settle + 2 ** fine_avg + TRK_MIN + WINDOW + STEP_CYCLES


def preset_misses(corner, preset=None, basis=None):
    """What a corner's preset misses of its documented derivation (PRESET_BASIS): the trim at the
    injection block's null (rounded, or the trim's end when the null lies beyond it), the start code
    START_LSB from the code the closed loop held (code_lock) or, before such a run, the code where the
    steady free ring runs at 16 fref, the start START_UI_RANGE
    output periods from the lock point on its larger basin's side (start_ui's sign), lock_delay_ps
    as measured at the start code, and max_cycles at least lock_need_cycles() plus the acquisition's
    margin. Returns a list of misses (empty: the preset holds). Fails on a missing key."""
    preset = PRESETS[corner] if preset is None else preset
    basis = PRESET_BASIS[corner] if basis is None else basis
    misses = []
    top = 2 ** NT - 1
    null = float(basis["trim_null"])
    # trim_set: a trim chosen off the injection block's null for a recorded reason (the comment above)
    trim = int(basis["trim_set"]) if "trim_set" in basis else min(max(int(round(null)), 0), top)
    if preset["trim"] != trim:
        misses.append(f"trim {preset['trim']}, not {trim} (null {null:g})")
    if (null < -0.5 or null > top + 0.5) != bool(basis.get("trim_at_end")):
        misses.append("the null's place beyond the trim and trim_at_end disagree")
    # the start's distance from lock: from the code the closed loop held (code_lock, a run of this
    # logic) where one is known, else from the steady free ring's 16 fref code
    ref_code = float(basis.get("code_lock", basis["code_16fref"]))
    off = abs(preset["dac"] - ref_code)
    if not START_LSB[0] <= off <= START_LSB[1]:
        misses.append(f"start code {preset['dac']} is {off:.2f} LSB from the lock's code {ref_code:g}")
    ui = float(preset.get("start_ui", START_UI))
    if not START_UI_RANGE[0] <= abs(ui) <= START_UI_RANGE[1]:
        misses.append(f"start_ui {ui} is not {START_UI_RANGE[0]} to {START_UI_RANGE[1]} of a period from lock")
    if (ui > 0) != (basis["larger_basin"] == "late"):
        misses.append(f"start_ui {ui} is not on the larger basin's side ({basis['larger_basin']})")
    if abs(float(preset["lock_delay_ps"]) - float(basis["lock_delay_ps"])) > 0.5:
        misses.append(f"lock_delay_ps {preset['lock_delay_ps']} is not the measured {basis['lock_delay_ps']}")
    need = lock_need_cycles() + int(basis["acq_margin"])
    if preset["max_cycles"] < need:
        misses.append(f"max_cycles {preset['max_cycles']} is below the lock's need of {need}")
    return misses


def ring_ic_lines(header, band, ports=RING_PORTS, ring=RING_INST):
    """The .ic lines of the ring's steady start at this band for the header's condition
    (benches/ring_start.py); shared with the power bench. Fails when the table lacks the condition."""
    import ring_start
    try:
        return ring_start.ic_lines(header, band, NB, ports=ports, ring=ring)
    except ring_start.RingStartError as e:
        raise BenchError(str(e)) from e


def macro_head(run, header, netlist, model_file):
    """The deck's first lines, shared with the self-test bench (benches/selftest.py): the corner's
    header and leaves, the two levels above them, the kit cells and the co-simulation model, the two
    supplies and the bench's ibias mirror."""
    return [header, netlist,
            f'.include "{ROOT}/ip/ring_osc.sp"', f'.include "{ROOT}/ip/ilcm_analog.sp"',
            f'.include "{run}/kit_cells.sp"', f'.include "{model_file}"',
            "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}",
            "* ibias: a bench current source into the pin: a PMOS mirror (l = 84 nm, 128 fins) fed by an",
            "* ideal 20 uA reference, so the pin sees a source whose compliance ends at vdd",
            "Iibr pib 0 20u",
            "Nib1 pib pib vddd vddd pmos_lvt l=84n nfin=128",
            "Nib2 ibias pib vddd vddd pmos_lvt l=84n nfin=128"]


def macro_loads():
    """The loads on the macro's outputs, shared with the self-test bench: a kit INVx4 on each clock
    output, a kit INVx1 on each duty flag, and a kit BUFx2 from bb, div8 and ref to the logic (nets
    bb_l, div8_l, ref_l)."""
    lines = ["* each clock output drives the forwarded-clock driver's input, a kit INVx4"]
    for name in ("clk_i", "clk_q", "clk_ib", "clk_qb"):
        lines += [f"Xl_{name} 0 vddd {name} y_{name} INVx4_ASAP7_75t_L", f"Cw_y_{name} y_{name} 0 {{cwire*cscale}}"]
    lines += ["* the duty flags each reach a kit INVx1's input (the logic's synchroniser)"]
    for name in DCD:
        lines += [f"Xl_{name} 0 vddd {name} y_{name} INVx1_ASAP7_75t_L", f"Cw_y_{name} y_{name} 0 {{cwire*cscale}}"]
    lines += ["* bb, div8 and the reference reach the logic through a kit BUFx2 each"]
    for name in ("bb", "div8", "ref"):
        lines += [f"Xi_{name} 0 vddd {name} {name}_l BUFx2_ASAP7_75t_L", f"Cw_{name}_l {name}_l 0 {{cwire*cscale}}"]
    return lines


def deck_text(run, header, netlist, model_file, model_name, vdd, fref, preset, first_edge_ps=None,
              t_stop_s=None, waves="waves.txt"):
    """The loop deck. first_edge_ps: the first reference edge (default: ref_delay_ps after FREE_NS);
    t_stop_s: the transient's end (default: MAX_CYCLES or the preset's max_cycles after that edge);
    waves: the wrdata file in the run folder."""
    t_ref = 1 / fref
    t_out = t_ref / 16
    step_s = STEP_UI * t_out
    ref_delay = preset.get("ref_delay_ps", REF_DELAY_PS)
    max_cycles = preset.get("max_cycles", MAX_CYCLES)
    ref_delay = ref_delay + preset.get("free_ns", FREE_NS) * 1e3 if first_edge_ps is None else first_edge_ps  # the first reference edge (ps)
    t_stop = ref_delay * 1e-12 + max_cycles * t_ref if t_stop_s is None else t_stop_s
    step_ps = min(round(1e12 * t_out / STEPS_PER_CYCLE, 3), preset.get("max_step_ps", MAX_STEP_PS))
    bits_d = " ".join(f"d{k}" for k in range(ND - 1, -1, -1))
    bits_b = " ".join(f"b{k}" for k in range(NB - 1, -1, -1))
    bits_t = " ".join(f"tr{k}" for k in range(NT - 1, -1, -1))
    flags = ["done", "stepn", "step", "settled", "bbs", "sath", "satl", "div16"]
    q_flags = " ".join(f"q_{f}" for f in flags)
    q_dac = " ".join(f"q_d{k}" for k in range(ND - 1, -1, -1))
    width = t_ref / 2 * 1e12 - 18
    lines = [f"* loop bench deck (generated by benches/loop.py): fref {fref:g} Hz, at most {max_cycles} "
             "reference cycles", *macro_head(run, header, netlist, model_file),
             "* the reference: two sources with 18 ps edges, the second later by the step; the bench's",
             "* source is their blend by the logic's step flag (which moves while both are high, so the",
             "* blend makes no edge of its own), then two kit inverters into the IP's ref pin",
             f"Vra refa 0 pulse(0 {{vdd}} {ref_delay}p 18p 18p {width:.3f}p {t_ref * 1e12:.3f}p)",
             f"Vrb refs 0 pulse(0 {{vdd}} {ref_delay + step_s * 1e12:.3f}p 18p 18p {width:.3f}p {t_ref * 1e12:.3f}p)",
             f"Bmx refm 0 V = v(refa) + (v(refs) - v(refa)) * v(l_step) / {vdd:.4f}",
             "Xr1 0 vddd refm refb INVx2_ASAP7_75t_L", "Xr2 0 vddd refb ref INVx2_ASAP7_75t_L",
             *([f"* time-step breakpoints {preset['breaks_ps'][0]} and {preset['breaks_ps'][1]} ps after each reference edge "
                "(a source into a resistor, connected to nothing else): the step restarts small there",
                f"Vbk bk 0 pulse(0 1m {ref_delay + preset['breaks_ps'][0]:.3f}p 1p 1p "
                f"{preset['breaks_ps'][1] - preset['breaks_ps'][0] - 1:.3f}p {t_ref * 1e12:.3f}p)", "Rbk bk 0 1meg"]
               if "breaks_ps" in preset else []),
             "Cw_refm refm 0 {cwire*cscale}", "Cw_refb refb 0 {cwire*cscale}", "Cw_ref ref 0 {cwire*cscale}",
             f"xip vdda 0 ref ibias en den inj_en {bits_b} {bits_d} {bits_t} clk_i clk_q clk_ib clk_qb div8 bb "
             f"{' '.join(DCD)} ilcm_analog wmult=1",
             "* den, the logic's divider enable: low in the operating point (the dividers in reset, with",
             "* the ring biased at its preset codes: docs/notes/macro-op-cold.md), released by the logic",
             "* (here a bench edge through a kit BUFx2, the logic's output stage) at DEN_RISE_PS",
             f"Vden dens 0 pwl(0 0 {DEN_RISE_PS}p 0 {DEN_RISE_PS + 18}p {{vdd}})",
             "Xo_den 0 vddd dens den BUFx2_ASAP7_75t_L", "Cw_den den 0 {cwire*cscale}", "Cw_dens dens 0 {cwire*cscale}",
             "* lines that do not change in a run: one kit tie cell a pin (band, trim, en, inj_en)"]
    ties = {"en": 1, "inj_en": 1} | {f"b{k}": (preset["band"] >> k) & 1 for k in range(NB)} | \
           {f"tr{k}": (preset["trim"] >> k) & 1 for k in range(NT)}
    for pin, bit in ties.items():
        cell = "TIEHIx1_ASAP7_75t_L" if bit else "TIELOx1_ASAP7_75t_L"
        lines += [f"Xt_{pin} 0 vddd {pin} {cell}", f"Cw_{pin} {pin} 0 {{cwire*cscale}}"]
    lines += macro_loads()
    lines += [
        "* reset: released before the first reference edge (a logic input only: no analog pin)",
        f"Vrst rst_l 0 pwl(0 0 {RST_RELEASE_PS}p 0 {RST_RELEASE_PS + 18}p {{vdd}})",
        ".model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "Aa2d [div8_l bb_l rst_l ref_l] [q_div8 q_bb q_rst q_ref] a2d",
        f"Acore [q_div8 q_bb q_rst q_ref] [{q_flags} {q_dac}] {model_name}",
        ".model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        ".model d2an dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10p t_fall=10p",
        f"Ad2a [{q_flags}] [{' '.join(f'l_{f}' for f in flags)}] d2a",
        f"Ad2an [{q_dac}] [{' '.join(f'ln_d{k}' for k in range(ND - 1, -1, -1))}] d2an",
        "* the DAC pins: the logic's output stage, a kit INVx1 each (the bridge gives its complement)"]
    for k in range(ND):
        lines += [f"Xo_d{k} 0 vddd ln_d{k} d{k} INVx1_ASAP7_75t_L", f"Cw_d{k} d{k} 0 {{cwire*cscale}}"]
    # The operating point is solved with the DAC pins (and the bridges' outputs behind the kit
    # inverters) at the preset code, as the logic drives them from its first event on (about 50 ps
    # into the run), and with the ring at its steady start, so the transient starts with the bias
    # at the preset and the ring swinging at its oscillating state.
    for k in range(ND):
        bit = (preset["dac"] >> k) & 1
        lines += [f".ic v(d{k})={bit * vdd:.3f} v(ln_d{k})={(1 - bit) * vdd:.3f}"]
    lines += ring_ic_lines(header, preset["band"])
    save = ["v(ref)", "v(clk_i)", "v(vdda)", "i(vdda)", "v(xip.pulse)", "v(bb)", "v(div8)",
            "v(l_settled)", "v(l_step)", "v(l_done)"] + [f"v(d{k})" for k in range(ND - 1, -1, -1)]
    lines += [
        ".option " + (os.environ.get("LOOP_OPTIONS") if os.environ.get("LOOP_OPTIONS") and not os.environ.get("SIGNOFF_DIR")
                      else SPICE_OPTIONS),
        f".save {' '.join(save)}",
        ".control",
        f"stop when v(l_done) > {vdd / 2:.4f}",
        f"tran {step_ps}p {t_stop * 1e12:.1f}p 0 {step_ps}p",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"wrdata {run}/{waves} {' '.join(save)}",
        "echo LOOP_TRAN_DONE",
        "rusage totiter traniter tranpoints",
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", step_ps, step_s, t_stop


SEQ_JOBS = []  # the side runs this process started (start_seq_runs, start_side_starts)
SEQ_PRIORITY = -5  # the loop_seq runs' own (an increment: a raise needs the right to, else none)
# Corners whose own run under the sign-off takes SEQ_PRIORITY too: at ff the loop is CI's other
# longest job (135 cycles at about 52 core-seconds a cycle beside the others: it ended 121 minutes
# into the CI-style run of commit 4d79080, the loop_seq runs 104)
RAISED_CORNERS = ("ff",)


def raised_run(corner, name=None, environ=None):
    """Whether this run raises its own CPU priority (SEQ_PRIORITY): under the sign-off, at a corner of
    RAISED_CORNERS from its preset (no start variant)."""
    environ = os.environ if environ is None else environ
    return bool(environ.get("SIGNOFF_DIR")) and name is None and corner in RAISED_CORNERS


def seq_runs_wanted(corner, name=None, environ=None):
    """The start phases of benches/loop_seq.py (the product's whole logic on this macro) that this
    run starts beside its own transient: under the sign-off, at tt from the preset (no start variant),
    every phase of loop_seq.PHASES there; standalone only with LOOP_WITH_SEQ=1."""
    import loop_seq
    environ = os.environ if environ is None else environ
    if name is not None or corner not in loop_seq.PHASES:
        return []
    if not environ.get("SIGNOFF_DIR") and environ.get("LOOP_WITH_SEQ") != "1":
        return []
    return sorted(loop_seq.PHASES[corner])


def start_seq_runs(run, corner, env):
    """Each wanted phase of benches/loop_seq.py as its own process (one ngspice thread each) in its
    own folder run/seq_PHASE, started before this run's transient so that they run beside it (the
    sign-off starts the rows' runs in the order of the rows, and this bench's rows come first: the
    two runs, the longest of CI, start at once). Returns [(phase, process, log path)]."""
    jobs = []
    for phase in seq_runs_wanted(corner, start_name()):
        if os.environ.get("SIGNOFF_DIR"):
            folder = run / f"seq_{phase}"
            e = dict(env, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
        else:  # standalone: loop_seq.py's own folder, build/loop_seq/CORNER_PHASE_loop (and LOOP_RUN_SUFFIX)
            tag = "_loop" + re.sub(r"[^a-z0-9_]", "", os.environ.get("LOOP_RUN_SUFFIX", "").lower())
            folder = ROOT / "build" / "loop_seq" / f"{corner}_{phase}{tag}"
            e = {k: v for k, v in env.items() if not k.startswith("SIGNOFF_")} | {"LOOP_SEQ_SUFFIX": tag}
        jobs.append((phase, *_side_process([sys.executable, str(HERE / "loop_seq.py"), corner, "--phase", phase],
                                           folder, e, _seq_priority)))
    SEQ_JOBS.extend(jobs)
    return jobs


def _side_process(cmd, folder, env, preexec_fn=None):
    """A side run: cmd started in the project's root, its output to folder/bench.log (the folder made
    first). Returns (process, log path)."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "bench.log"
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT, preexec_fn=preexec_fn)
    return proc, log


def _seq_priority():
    """In a loop_seq run's process before it starts, or in this process (raised_run): CPU priority
    SEQ_PRIORITY (above the other jobs', since these runs are CI's longest), where the system allows
    it; else it stays as it is."""
    try:
        os.nice(SEQ_PRIORITY)
    except OSError:
        pass


SIDE_STARTS = {"tt": ("early", "far")}  # start variants run beside the tt preset's run (start_side_starts)


def side_starts_wanted(corner, name=None, environ=None):
    """The start variants that this run starts beside its transient: under the sign-off, at a corner
    of SIDE_STARTS from its preset (no start variant itself), each as `benches/loop.py --start NAME`
    in its own folder, so that they run from the first minutes (as benches of their own their runs
    came last in the sign-off's queue: in the CI-style run of commit ea7ede8 they started 97 minutes
    in). Standalone: none (make lock-start runs one)."""
    environ = os.environ if environ is None else environ
    if name is not None or not environ.get("SIGNOFF_DIR"):
        return []
    return list(SIDE_STARTS.get(corner, ()))


def start_side_starts(run, corner, env):
    """The runs of side_starts_wanted, each `python3 benches/loop.py --start NAME` with its own
    SIGNOFF_DIR (run/start_NAME), the rest of the sign-off's environment unchanged. Returns
    [(name, process, log path)]; their figures come back named NAME_FIGURE (finish_seq_runs)."""
    jobs = []
    for name in side_starts_wanted(corner, start_name()):
        folder = run / f"start_{name}"
        jobs.append((name, *_side_process([sys.executable, str(HERE / "loop.py"), "--start", name], folder,
                                          dict(env, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner))))
    SEQ_JOBS.extend(jobs)
    return jobs


def finish_seq_runs(jobs, prefix="seq_"):
    """Waits for the runs of start_seq_runs (or start_side_starts) and returns their figures, each
    named PREFIX + NAME + _ + FIGURE (the rows lock_tt_seq_PHASE read seq_PHASE_locked_seq, the start
    variants' rows far_locked and early_locked_early with prefix ""). A run that failed gives no
    figures (its row then has none and fails) and its last lines go to stderr."""
    figures = {}
    for phase, proc, log in jobs:
        code = proc.wait()
        text = log.read_text(errors="replace")
        if code:
            tail = "\n".join(text.splitlines()[-6:])
            print(f"loop bench: the side run {prefix}{phase} failed (exit {code}):\n{tail}", file=sys.stderr)
            continue
        for line in text.splitlines():  # the numeric figures (its words stay in its log)
            match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
            if match:
                try:
                    value = int(match[2])
                except ValueError:
                    try:
                        value = float(match[2])
                    except ValueError:
                        continue
                figures[f"{prefix}{phase}_{match[1]}"] = value
    return figures


def check_log(run, returncode):
    """Fails unless the transient ran to its end or to the logic's done flag. ngspice reports the
    stop on the done flag ("condition met") and then, as the reason of the interrupt, "Too many
    iterations without convergence" or "pause requested"; that message anywhere else, "aborted"
    or "Timestep too small" is a failed run, whatever ngspice printed after it."""
    text = (run / "loop.log").read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    stopped = [k for k, line in enumerate(lines) if "condition met: stop" in line]
    bad = [k for k, line in enumerate(lines) if "Too many iterations without convergence" in line]
    if any(not (stopped and k == stopped[0] + 1) for k in bad):
        raise BenchError(f"ngspice did not converge in the transient; see {run}/loop.log")
    if returncode or "LOOP_TRAN_DONE" not in text or "aborted" in text or "Timestep too small" in text:
        raise BenchError(f"ngspice did not finish the transient (exit {returncode}); see {run}/loop.log")
    if "Unable to open input file" in text or "co-simulator input counts" in text or "co-simulator output counts" in text:
        raise BenchError(f"the co-simulated logic did not load (d_cosim); see {run}/loop.log")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    return int(points[1]) if points else None


def run_ngspice(deck, log_path, env, echo=sys.stdout, poll_s=2.0, prefix="loop: cycle", nice=0):
    """ngspice -b DECK in the deck's folder, its output to log_path (at CPU priority nice when given);
    while it runs, the logic's progress lines ("loop: cycle N dac D phase_ps P ...", one a reference
    cycle, rtl/ilcm_loop_core.sv TRACE) are copied to `echo` as they come. Returns the finished process."""
    with open(log_path, "w") as log:
        cmd = (["nice", "-n", str(nice)] if nice else []) + ["ngspice", "-b", str(deck)]
        proc = subprocess.Popen(cmd, cwd=Path(deck).parent, env=env, stdout=log, stderr=subprocess.STDOUT)
        with open(log_path, errors="replace") as follow:
            rest = ""
            while True:
                finished = proc.poll() is not None
                *lines, rest = (rest + follow.read()).split("\n")
                for line in lines:
                    if line.startswith(prefix):
                        echo.write(line + "\n")
                        echo.flush()
                if finished:
                    break
                time.sleep(poll_s)
    return proc


def main():
    run, corner, header, netlist, vdd, fref, env = corner_setup()
    if corner not in PRESETS:
        raise BenchError(f"no preset for corner {corner}")
    preset = start_preset(corner, start_name())
    if preset is not None and os.environ.get("LOOP_PRESET") and not os.environ.get("SIGNOFF_DIR"):
        preset = preset | json.loads(os.environ["LOOP_PRESET"])  # standalone design runs only
        preset = {k: v for k, v in preset.items() if v is not None}  # a key given as null is dropped
    if preset is None:
        raise BenchError(f"no measured preset (band, DAC, trim) for corner {corner} with NB = 6, ND = 10")
    check_interface()
    if raised_run(corner, start_name()):
        _seq_priority()  # this process and the ngspice runs it starts
    gain = package_value("R_GAIN_TRK")
    kitcells.extract(KIT, run / "kit_cells.sp")
    model_file, model_name = build_cosim(run, corner, preset)
    before, wall = os.times(), time.time()
    # the model's side of the step: the blocks it depends on, measured on transistors at this corner
    # (benches/step_model.py, its own subfolder, one ngspice process) beside the loop's transient
    step_s_nom = STEP_UI / (16 * fref)
    pool = ThreadPoolExecutor(max_workers=1)
    # standalone design runs side by side may set LOOP_BLOCKS_AFTER=1: the blocks are then measured
    # after the transient (at the held code), so that the run holds one ngspice process at a time
    # A preset with blocks_after (ss, ff) measures them after the transient too, and only where the run
    # reached its step: those corners' runs have raised no settled flag in any recorded attempt, so the
    # block runs beside them (about 7 to 11 core-minutes each) were spent for no figure
    after_only = (bool(os.environ.get("LOOP_BLOCKS_AFTER")) and not os.environ.get("SIGNOFF_DIR")) \
        or bool(preset.get("blocks_after"))
    # at a lower CPU priority (RUN_NICE, benches/blockmeas.py run_ngspice): where the machine holds
    # more runs than cores, the transient, the bench's longest part and CI's longest job, keeps its core
    # (in the CI-style run of commit 1e4962f the tt transient's first 20 cycles, beside the three loop
    # jobs' block runs, went at about 61 core-seconds a cycle against about 50 after them)
    no_model = bool(preset.get("no_model"))
    blocks_job = None if (after_only or no_model) else pool.submit(
        step_model.measure_step_blocks, run, header, netlist, vdd, fref, dict(env, RUN_NICE=BLOCKS_NICE),
        preset["band"], preset["dac"], preset["trim"], step_s_nom * 1e12)
    seq_jobs = start_seq_runs(run, corner, env)
    side_jobs = start_side_starts(run, corner, env)
    first_edge_ps, free_period = None, None
    free_ns = preset.get("free_ns", FREE_NS)
    if "lock_delay_ps" in preset:
        # pre-run: the same deck up to FREE_NS (no reference edge yet), its clk_i edges fitted to
        # place the first edge START_UI from the corner's locked phase (the run measures the start)
        free = run / "loop_free.sp"
        text, *_ = deck_text(run, header, netlist, model_file, model_name, vdd, fref, preset,
                             first_edge_ps=free_ns * 1e3 + 1e6, t_stop_s=free_ns * 1e-9, waves="waves_free.txt")
        free.write_text(text)
        with open(run / "loop_free.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", str(free)], cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
        (run / "loop.log").write_text((run / "loop_free.log").read_text())
        check_log(run, done.returncode)
        w = m.read_wrdata(run / "waves_free.txt")
        clk = m.crossings(w["time"], w["v(clk_i)"], vdd / 2, hysteresis=0.1 * vdd)
        t_first, free_period = m.first_edge_for_phase(
            clk, (free_ns - FIT_NS) * 1e-9, (free_ns + 0.1) * 1e-9, preset["lock_delay_ps"] * 1e-12,
            1 / (16 * fref), preset.get("start_ui", START_UI))
        first_edge_ps = round(t_first * 1e12, 3)
    deck = run / "loop.sp"
    text, step_ps, step_s, t_stop = deck_text(run, header, netlist, model_file, model_name, vdd, fref, preset,
                                              first_edge_ps=first_edge_ps)
    deck.write_text(text)
    done = run_ngspice(deck, run / "loop.log", env)
    after = os.times()  # ngspice runs one thread: its CPU time is the core-minutes of the run
    minutes = (after.children_user + after.children_system - before.children_user - before.children_system) / 60
    points = check_log(run, done.returncode)
    figures, trace = m.measure_loop(run / "waves.txt", vdd, fref, ND, window=WINDOW, step_ps=step_s * 1e12)
    t_end = float(m.read_wrdata(run / "waves.txt")["time"][-1])
    if not figures["done"] and t_end < t_stop - 1 / (16 * fref):
        raise BenchError(f"the transient ended at {t_end * 1e9:.3f} ns, before its {t_stop * 1e9:.3f} ns, "
                         f"with no done flag; see {run}/loop.log")
    # the model's response to the same step, from the blocks measured beside the run
    if "step" in trace and not no_model:
        try:
            agree = step_model.model_step(run, header, netlist, vdd, fref, env, preset["band"],
                                          int(round(figures["dac_final"])), preset["trim"], step_s * 1e12,
                                          trace["step"]["phase_ps"], locked_delay_ps=figures["lock_delay_ps"],
                                          blocks=None if blocks_job is None else blocks_job.result(),
                                          wander_ps=figures["lock_wander_ps"])
            figures["step_error_pct"] = agree["step_error_pct"]
            # what the comparison covers: k = 0 .. step_compare_cycles - 1, past the cycles from which
            # each response stays within 5 % of the step (benches/step_model.py coverage)
            figures["step_compare_cycles"] = agree["compare_cycles"]
            figures["step_settled_k_transistor"] = agree["settled_k_transistor"]
            figures["step_settled_k_model"] = agree["settled_k_model"]
            figures["step_block_minutes"] = agree["block_minutes"]
            trace["step"]["model_phase_ps"] = [float(x) for x in agree["model_phase_ps"]]
        except Exception as error:  # the row then has no figure and fails; the lock figures stand
            print(f"loop bench: the model's side of the step failed: {error}", file=sys.stderr)
    else:
        if blocks_job is not None:
            blocks_job.cancel()
        print("loop bench: " + ("a start variant without the model" if no_model else "no step in the run")
              + ", so no model comparison (step_error_pct)", file=sys.stderr)
    pool.shutdown(wait=False, cancel_futures=True)
    end = os.times()  # every ngspice process of the run has ended (the blocks' too)
    total = (end.children_user + end.children_system - before.children_user - before.children_system) / 60
    if start_name() == "early":
        w = m.read_wrdata(run / "waves.txt")
        ref_pin = m.crossings(w["time"], w["v(ref)"], vdd / 2, hysteresis=0.1 * vdd)
        reads = m.first_decisions(w["time"], w["v(bb)"], ref_pin, vdd, EARLY_READS)
        figures["pull_in_reads"] = "".join(str(x) for x in reads)
        figures["pull_in_early"] = int(all(reads))
        figures["locked_early"] = early_verdict(figures)
    figures = {"locked": figures["locked"]} | {k: v for k, v in figures.items() if k != "locked"}
    figures |= {"sim_minutes": total, "transient_minutes": minutes, "wall_minutes": (time.time() - wall) / 60,
                "timepoints": points, "max_step_ps": step_ps, "gain_trk": gain,
                "band": preset["band"], "trim": preset["trim"], "dac_preset": preset["dac"],
                "first_edge_ns": None if first_edge_ps is None else first_edge_ps / 1e3,
                "free_period_ps": None if free_period is None else free_period * 1e12}
    trace |= {"figures": figures, "preset": preset, "corner": corner, "deck": str(deck.relative_to(ROOT)) if deck.is_relative_to(ROOT) else str(deck),
              "max_step_ps": step_ps}
    figures |= finish_seq_runs(seq_jobs) | finish_seq_runs(side_jobs, prefix="")
    (run / "loop.json").write_text(json.dumps(trace, indent=1))
    if not figures["done"]:
        print(f"loop bench: the run reached its hard maximum of {preset.get('max_cycles', MAX_CYCLES)} reference cycles without "
              "the logic's done flag: no step response", file=sys.stderr)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    blocks = figures.get("step_block_minutes")
    print(f"loop bench cost: {total:.2f} core-minutes on one core (CPU time of its ngspice processes and the "
          f"model's run: the loop's pre-run and transient {minutes:.2f}"
          + (f", the model's block runs {blocks:.2f}" if blocks is not None else "")
          + f"), {points} time points, {len(trace.get('ref_ns', []))} reference cycles")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, m.MeasureError, FileNotFoundError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:  # a loop_seq run still going when this bench fails is stopped with it
        for _phase, _proc, _log in SEQ_JOBS:
            if _proc.poll() is None:
                _proc.kill()
