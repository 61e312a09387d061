#!/usr/bin/env python3
"""Bench "loop_seq": the closed loop on transistors with the product's whole logic, started from presets.

What it runs: the corner's whole transistor macro (the ten leaf blocks, ip/ring_osc.sp,
ip/ilcm_analog.sp) with the loop bench's first lines, output loads and reference (benches/loop.py
macro_head, macro_loads; two kit INVx2 into the ref pin), and the shipped logic, rtl/ilcm_ctrl.sv
whole (sequencer, frequency search, acquisition and hand-over, tracking, lock detector, registers,
monitor), co-simulated in ngspice's d_cosim through Icarus inside benches/loop_seq_cosim.sv, whose
register script writes what a user writes before a start from presets. Every pin the logic drives
(en, den, inj_en, b5..b0, d9..d0, tr4..tr0) goes through a kit INVx1 from the bridge's complement
(benches/selftest.py's deck parts). The run starts from cold as the product does: the operating point
has the logic in reset (en, den, inj_en low, band 32, code 512, trim 16) and the ring off; 1 fC charge
kicks into stage 0's output every ns until the bias wait ends stand for the noise that starts a real
ring (devices are silent in a transient). The start phases (PHASES) differ in a step of the
reference's phase in the bias wait (the reference later by ref_step_ps from edge REF_STEP_EDGE + 1
on, injection off and no count running), which moves the free ring's phase against the reference:
acquisition starts from that phase (PHASE_BASIS: each measured a quarter period or more late of a
lock point, on that point's larger, late side).

The registers (benches/loop_seq_cosim.sv's script; docs/registers.md): CTRL = start, relock and
preset (cal_en off: the calibration starts only after a lock flag and takes about 112 us, the
model's); BAND_SET, DAC_SET and TRIM_SET the loop bench's preset at the corner (benches/loop.py
PRESETS: tt band 26, code 508, trim 16); BIAS_WAIT and SRCH_WIN shortened for the run's cost:
- BIAS_WAIT = 8 at 250 MHz (36 ns from en to the search's first count with SETTLE 2): the model bench
  measured the bias settling to 1 % of the period 31.7 ns after en at tt (schematic;
  benches/selftest.py's figures); the script writes while the sequencer waits (CTRL.start's reset
  value starts it at once), so the wait must outlast the script (BIAS_WAIT_MIN);
- SRCH_WIN = 4: the frequency search's windows 4, 8 and 16 cycles (1/32 of f at the longest) in place
  of 32, 64 and 128 (1/256): from the preset, 0.09 % below 16 fref in this deck (code_16fref 517.65),
  the search ends near it and acquisition starts FREQ_SHIFT = 12 codes below; the search at its
  reset window is the logic bench's (on the model). Both cut the run (each cycle costs about 17
  core-seconds at tt, 25 beside CI's other jobs).
Acquisition, its hand-over, tracking, the lock detector and the flag run at their reset values.

Length: the logic's done flag rises when the lock pin has been high for DONE_CYCLES = 34 edges in a
row (the 32-cycle window after the flag and two more), and ngspice stops on it; the hard maximum is
MAX_CYCLES reference cycles by count (a run that reaches it raised no held flag). A run that locks
takes about 260 cycles, about 75 core-minutes at tt (docs/notes/loop-handover-lag.md).

Figures (benches/measure.py seq_lock_verdict, from the pins and the logic's trace): locked_seq, the
row's figure, 1 only when the lock flag rose, stayed high with the state LOCKED through the 32
cycles after it (held), those 32 cycles meet the specification's lock criterion (locked: 16 clk_i
edges each cycle, phase within 2 % of a period peak to peak, code within +/-2 LSB, settled from 4
cycles before), the start (the first cycle of acquisition, before the first pulse) lies at least
4 LSB and a quarter period from the lock reached, and acquisition was entered once (acq_entries 1:
no re-entry). Also: flag_cycle and lock_ns (from the first reference edge), first_acq_cycle,
start_delay_ps (the ref pin's edge to the next rising clk_i edge at acquisition's first edge: the
start phase before any lock is measured), dac_start, dac_final, start_phase_ui, phase_pp_pct,
counts_min and counts_max, spur_dbc and power_mw over the window, the state sequence, and the cost.

Not run here: noise, mismatch, the calibration (cal_en), other corners; the loop bench (benches/loop.py)
judges lock, spur, power and the step at every corner with the co-simulation top ilcm_loop_core.

Usage: python3 benches/loop_seq.py [CORNER] --phase NAME   (run folder build/loop_seq/CORNER_NAME, plus
LOOP_SEQ_SUFFIX when set; under the sign-off command its own folder). While designing, standalone
only: LOOP_SEQ_MAX_CYCLES=N lowers the hard maximum, LOOP_SEQ_REF_STEP_PS=P sets the phase's step
(0: the start without one, to aim the phases by), and LOOP_SEQ_ANALYSE_ONLY=1 measures the last run
again without running it.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import kitcells  # noqa: E402
import loop  # noqa: E402
import measure as m  # noqa: E402
import selftest as st  # noqa: E402
from cpu_cost import cost_line  # noqa: E402

NB, ND, NT = loop.NB, loop.ND, loop.NT
CTRL = (1 << 0) | (1 << 2) | (1 << 3)   # CTRL.start, CTRL.relock, CTRL.preset (ilcm_pkg C_*)
SRCH_WIN = 4
WINDOW = 32
DONE_CYCLES = WINDOW + 2
# Start phases: the reference steps later by ref_step_ps at reference edge REF_STEP_EDGE + 1, in
# the bias wait (edges 3 to 12: injection off, no count running), which moves the free ring's phase
# against it, and so the phase from which acquisition starts (PHASE_BASIS has each phase's measure)
REF_STEP_EDGE = 8
PHASES = {"tt": {"a": {"bias_wait": 8, "ref_step_ps": 252.0}, "b": {"bias_wait": 8, "ref_step_ps": 97.9}}}
BIAS_WAIT_MIN = 8  # the cosim top's script writes CTRL (preset) on its 6th edge: inside the bias wait
# Each phase's start as measured at its step (tests/test_loop_seq.py checks PHASES against it):
# start_delay_ps, the delay from the ref pin's edge to the next rising clk_i edge at acquisition's
# first edge (cycle 30), from runs of this bench at that step, standalone: a 203.66 ps (a run of 50
# cycles, the tree of commit 1ffd591), b 87.79 ps (the whole run, the tree of commit 50bad4f; the
# path to that edge has no logic that acquisition changes). The step does not move that delay by as
# much as itself (the ring's frequency still settles after en: 222.9 ps gave 233.1, 252 gave 203.66
# and 258 gave 198.7), so the start is measured, not predicted. lock_b_ps: lock point B's delay from
# the ref pin (the loop bench's tt run from its preset, standalone: 132.15 ps at code 514; the runs
# of this bench locked at A with its edge 3.30 ps after the pin's), lock point A half a period
# before B. Each start lies START_UI_RANGE (a quarter to 0.35 of a period) late of its lock point,
# the side where that point's basin reaches farther (about 0.31 for B: the step of 222.9 ps, 0.41
# late of B, locked at A)
PHASE_BASIS = {"tt": {"lock_b_ps": 132.15,
                      "a": {"lock_point": "B", "ref_step_ps": 252.0, "start_delay_ps": 203.66},
                      "b": {"lock_point": "A", "ref_step_ps": 97.9, "start_delay_ps": 87.79}}}
# Hard maximum by count: the reset's release 2, OFF 1, BIAS 9, FREQ from the preset about 20 (SETTLE
# 2 and the windows 4 + 4 + 8), acquisition to its turn (about 30), the fine stage's ACQ_FINE_SETTLE +
# 2^ACQ_FINE_AVG = 64 to the hand-over, TRK's LK_GOOD = 3 windows (98), the 34 cycles after the flag:
# about 260 if the first hand-over holds; 300 leaves a window's margin (a run that re-enters
# acquisition reaches it: docs/notes/loop-handover-lag.md)
MAX_CYCLES = 300
KICK_DQ, KICK_WIDTH, KICK_EVERY = 1e-15, 4e-12, 1e-9
STATE_NAMES = {0: "OFF", 1: "BIAS", 2: "BAND", 3: "FINE", 4: "ACQ", 5: "TRK", 6: "LOCKED", 7: "CAL_SET",
               8: "CAL_AVG", 9: "CAL_CNT", 10: "FAIL", 11: "FREQ"}
RTL = ["ilcm_pkg", "ilcm_sync", "ilcm_edge_count", "ilcm_win_count", "ilcm_lock_det", "ilcm_monitor",
       "ilcm_regs", "ilcm_handover", "ilcm_seq", "ilcm_track", "ilcm_ctrl"]
CYCLE_RE = re.compile(r"^seq: cycle (\d+) t_ns (\S+) state (\d+) lock ([01]) inj ([01]) dac (\d+)$")


class BenchError(RuntimeError):
    pass


def parse_args(argv):
    """[CORNER] --phase NAME: (corner, phase). CORNER from $SIGNOFF_CORNER under the sign-off."""
    args = list(argv)
    if "--phase" not in args or args.index("--phase") + 1 >= len(args):
        raise BenchError("usage: loop_seq.py [CORNER] --phase NAME")
    k = args.index("--phase")
    phase = args[k + 1]
    rest = args[:k] + args[k + 2:]
    if len(rest) > 1:
        raise BenchError(f"usage: loop_seq.py [CORNER] --phase NAME, not {' '.join(argv)!r}")
    corner = rest[0] if rest else os.environ.get("SIGNOFF_CORNER", "tt")
    if os.environ.get("SIGNOFF_CORNER") and corner != os.environ["SIGNOFF_CORNER"]:
        raise BenchError(f"corner {corner} given, the sign-off's is {os.environ['SIGNOFF_CORNER']}")
    if corner not in PHASES or phase not in PHASES[corner]:
        raise BenchError(f"no start phase {phase!r} at corner {corner!r}")
    return corner, phase


def suffix():
    """Standalone runs side by side: LOOP_SEQ_SUFFIX names a run folder and a co-simulation object of
    their own (lowercase letters, digits, _); none under the sign-off, whose folder is its own."""
    if os.environ.get("SIGNOFF_DIR"):
        return ""
    return re.sub(r"[^a-z0-9_]", "", os.environ.get("LOOP_SEQ_SUFFIX", "").lower())


def aimed_ui(corner, phase, phases=None, basis=None, fref=250e6):
    """A phase's start, in output periods late of its lock point (wrapped to within half a period),
    from the start delay PHASE_BASIS measured at its step; fails when PHASES' step is not the step
    that start was measured at."""
    phases = PHASES if phases is None else phases
    basis = PHASE_BASIS if basis is None else basis
    t_out = 1e12 / (16 * fref)
    b = basis[corner]
    if abs(phases[corner][phase]["ref_step_ps"] - b[phase]["ref_step_ps"]) > 1e-9:
        raise BenchError(f"phase {phase}: step {phases[corner][phase]['ref_step_ps']} ps, but its start was measured "
                         f"at {b[phase]['ref_step_ps']} ps")
    lock = b["lock_b_ps"] - (0.5 * t_out if b[phase]["lock_point"] == "A" else 0.0)
    d = (b[phase]["start_delay_ps"] - lock) / t_out
    return d - round(d)


def parse_trace(text):
    """The top's lines: [(t_s, state, lock, inj, dac)] in time order. A "seq:" line that does not
    parse, cycle numbers out of order or no line at all fails."""
    rows, last = [], -1
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("seq:"):
            continue
        c = CYCLE_RE.match(line)
        if not c:
            raise m.MeasureError(f"parse_trace: unparsed line {line!r}")
        if int(c[1]) != last + 1:
            raise m.MeasureError(f"parse_trace: cycle {c[1]} after {last}")
        last = int(c[1])
        rows.append((float(c[2]) * 1e-9, int(c[3]), int(c[4]), int(c[5]), int(c[6])))
    if not rows:
        raise m.MeasureError("parse_trace: no cycle line (the logic did not run or did not load)")
    return rows


def states_per_cycle(rows, ref_edges, t_ref, n):
    """The trace's state and lock flag over each analog reference cycle k (ref_edges[k] to [k + 1]):
    a line at logic edge t reports the cycle that ends at the ref pin edge just before t (the
    logic's clock is that pin through a kit buffer and the bridge, tens of ps later). Cycles with no
    line hold -1. A line more than a quarter period after its pin edge, or before the first, fails."""
    ref_edges = np.asarray(ref_edges, float)
    states = np.full(n, -1, int)
    locks = np.full(n, -1, int)
    for t, s, lk, _inj, _dac in rows:
        j = int(np.searchsorted(ref_edges, t, side="right")) - 1
        if j < 1 or t - ref_edges[j] > 0.25 * t_ref:
            raise m.MeasureError(f"states_per_cycle: a trace line at {t * 1e9:.3f} ns has no ref pin edge "
                                 "just before it")
        if j - 1 < n:
            states[j - 1], locks[j - 1] = s, lk
    return states, locks


def state_sequence(states):
    seq = []
    for s in states:
        if s >= 0 and (not seq or seq[-1] != s):
            seq.append(int(s))
    return "-".join(STATE_NAMES.get(s, str(s)) for s in seq)


def build_logic(run, name, corner, phase, preset):
    top = "ilcm_loop_seq_top"
    if PHASES[corner][phase]["bias_wait"] < BIAS_WAIT_MIN:
        raise BenchError(f"BIAS_WAIT {PHASES[corner][phase]['bias_wait']} ends before the script writes CTRL "
                         f"(at least {BIAS_WAIT_MIN})")
    params = {"BIAS_WAIT_P": PHASES[corner][phase]["bias_wait"], "SRCH_WIN_P": SRCH_WIN, "BAND_SET_P": preset["band"],
              "DAC_SET_P": preset["dac"], "TRIM_SET_P": preset["trim"], "CTRL_P": CTRL,
              "DONE_CYCLES": DONE_CYCLES, "TRACE": 1}
    out_dir = ROOT / "build" / "cosim"
    out_dir.mkdir(parents=True, exist_ok=True)
    cmd = ["iverilog", "-g2012", "-o", str(out_dir / f"{name}.vvp"), "-s", top]
    for k, v in params.items():
        cmd += ["-P", f"{top}.{k}={v}"]
    cmd += [str(ROOT / "rtl" / f"{f}.sv") for f in RTL] + [str(HERE / "loop_seq_cosim.sv")]
    out = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if out.returncode:
        raise BenchError(f"building the co-simulation failed: {out.stderr.strip()[-400:]}")
    return loop.install_cosim(run, name)


def kick_lines(t_start, t_end):
    pts = ["0 0"]
    tk = t_start
    while tk < t_end:
        pts += [f"{(tk - KICK_WIDTH / 2) * 1e12:.3f}p 0", f"{tk * 1e12:.3f}p {2 * KICK_DQ / KICK_WIDTH:.6e}",
                f"{(tk + KICK_WIDTH / 2) * 1e12:.3f}p 0"]
        tk += KICK_EVERY
    return ["* charge kicks of 1 fC into stage 0's output every ns until the bias wait ends (bench",
            "* stimulus standing for the noise that starts a real ring: devices are silent in a transient)",
            f"Ikick 0 xip.p0 pwl({' '.join(pts)})"]


def ref_lines(fref, step_ps, step_edge=REF_STEP_EDGE):
    """The reference: two sources with 18 ps edges, the second later by step_ps, blended by a bench
    select that moves from the first to the second while both are high after edge step_edge (so
    the blend makes no edge of its own: the reference period that ends at edge step_edge + 1 is
    longer by step_ps), then two kit INVx2 into the IP's ref pin (as the loop bench's)."""
    t_ref = 1 / fref
    if not 0.0 <= step_ps < 0.4 * t_ref * 1e12:
        raise BenchError(f"ref_step_ps {step_ps} outside 0 to 0.4 of a reference period")
    width = t_ref / 2 * 1e12 - 18
    t_sel = st.REF_DELAY_PS + step_edge * t_ref * 1e12 + step_ps + 40.0  # both sources high here
    return ["* the reference: two sources with 18 ps edges, the second later by the start phase's step;",
            "* the bench's source moves from the first to the second while both are high, then two kit",
            "* inverters into the IP's ref pin",
            f"Vra refa 0 pulse(0 {{vdd}} {st.REF_DELAY_PS}p 18p 18p {width:.3f}p {t_ref * 1e12:.3f}p)",
            f"Vrb refs 0 pulse(0 {{vdd}} {st.REF_DELAY_PS + step_ps:.3f}p 18p 18p {width:.3f}p {t_ref * 1e12:.3f}p)",
            f"Vsel sel 0 pwl(0 0 {t_sel:.3f}p 0 {t_sel + 20:.3f}p 1)",
            "Bmx refm 0 V = v(refa) + (v(refs) - v(refa)) * v(sel)",
            "Xr1 0 vddd refm refb INVx2_ASAP7_75t_L", "Xr2 0 vddd refb ref INVx2_ASAP7_75t_L",
            "Cw_refm refm 0 {cwire*cscale}", "Cw_refb refb 0 {cwire*cscale}", "Cw_ref ref 0 {cwire*cscale}"]


def deck_text(run, header, netlist, model_file, model_name, vdd, fref, corner, phase, t_stop, step_ps):
    t_ref = 1 / fref
    ins = [f"dcd_hi{k}" for k in range(3, -1, -1)] + [f"dcd_lo{k}" for k in range(3, -1, -1)] + \
        ["div8_l", "bb_l", "rst_l", "ref_l"]
    flags = ["done", "lol", "lock"]
    q_outs = " ".join(f"q_{o}" for o in flags + st.LOGIC_OUTS)
    pins = st.PINS
    save = ["v(ref)", "v(clk_i)", "v(div8)", "v(bb)", "v(vdda)", "i(vdda)", "v(l_lock)", "v(l_lol)",
            "v(l_done)"] + [f"v({p})" for p in pins]
    # the kicks end with BIAS: the reset's release (2 edges), OFF (1) and BIAS_WAIT + 1
    kicks_end = st.REF_DELAY_PS * 1e-12 + (4 + PHASES[corner][phase]["bias_wait"]) * t_ref
    lines = [f"* loop_seq deck (generated by benches/loop_seq.py): corner {corner}, start phase {phase}, "
             f"fref {fref:g} Hz, at most {MAX_CYCLES} reference cycles",
             *loop.macro_head(run, header, netlist, model_file), *ref_lines(fref, PHASES[corner][phase]["ref_step_ps"]),
             f"xip vdda 0 ref ibias en den inj_en {' '.join(pins[3:3 + NB])} {' '.join(pins[3 + NB:3 + NB + ND])} "
             f"{' '.join(pins[3 + NB + ND:])} clk_i clk_q clk_ib clk_qb div8 bb {' '.join(loop.DCD)} ilcm_analog wmult=1",
             *st._pin_lines(pins), *loop.macro_loads(), *kick_lines(1e-9, kicks_end),
             "* reset: released before the first reference edge (a logic input only: no analog pin)",
             f"Vrst rst_l 0 pwl(0 0 {st.RST_RELEASE_PS}p 0 {st.RST_RELEASE_PS + 18}p {{vdd}})",
             ".model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             f"Aa2d [{' '.join(ins)}] [{' '.join('q_' + i for i in ins)}] a2d",
             f"Acore [{' '.join('q_' + i for i in ins)}] [{q_outs}] {model_name}",
             ".model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
             ".model d2an dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10p t_fall=10p",
             f"Ad2a [{' '.join('q_' + o for o in flags)}] [{' '.join('l_' + o for o in flags)}] d2a",
             f"Ad2an [{' '.join('q_' + o for o in st.LOGIC_OUTS)}] [{' '.join('ln_' + o for o in st.LOGIC_OUTS)}] d2an",
             "* the operating point with the logic in reset, as it drives the pins from its first event on"]
    for pin in pins:
        bit = st.RESET_LEVEL[pin]
        lines += [f".ic v({pin})={bit * vdd:.3f} v(ln_{pin})={(1 - bit) * vdd:.3f}"]
    lines += [".option " + loop.SPICE_OPTIONS, f".save {' '.join(save)}", ".control",
              f"stop when v(l_done) > {vdd / 2:.4f}",
              f"tran {step_ps}p {t_stop * 1e12:.1f}p 0 {step_ps}p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"wrdata {run}/waves.txt {' '.join(save)}",
              "echo LOOP_TRAN_DONE", "rusage totiter traniter tranpoints", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(run, rows, vdd, fref, window=WINDOW):
    """Every figure of one run from its waveforms and the logic's trace."""
    w = m.read_wrdata(run / "waves.txt")
    need = ["time", "v(ref)", "v(clk_i)", "v(vdda)", "i(vdda)", "v(l_lock)", "v(l_done)"] + \
           [f"v(d{k})" for k in range(ND - 1, -1, -1)]
    missing = [k for k in need if k not in w]
    if missing:
        raise m.MeasureError(f"measure: the waveforms lack {', '.join(missing)}")
    t, t_ref = w["time"], 1 / fref
    hyst = 0.1 * vdd
    ref_all = m.crossings(t, w["v(ref)"], vdd / 2, hysteresis=hyst)
    clk = m.crossings(t, w["v(clk_i)"], vdd / 2, hysteresis=hyst)
    ref = ref_all[ref_all + 0.75 * t_ref < t[-1]]  # the edges whose cycle's code can be read
    n = ref.size - 1
    if n < window + 2:
        raise m.MeasureError(f"measure: {ref.size} reference edges")
    inst = ref + 0.75 * t_ref  # a code each reference edge (the last cycle's too)
    codes = m.decode_code(np.array([m.sample_at(t, w[f"v(d{k})"], inst) for k in range(ND - 1, -1, -1)]), vdd)
    lock_pin = (m.sample_at(t, w["v(l_lock)"], inst[:n]) > vdd / 2).astype(int)
    states, lock_trace = states_per_cycle(rows, ref_all, t_ref, n)
    known = lock_trace >= 0
    if np.any(lock_trace[known] != lock_pin[known]):
        k = int(np.flatnonzero(known & (lock_trace != lock_pin))[0])
        raise m.MeasureError(f"measure: the lock pin and the logic's trace disagree in cycle {k}")
    v = m.seq_lock_verdict(ref, clk, codes, states, lock_pin, cycles=window)
    f = {"locked_seq": v["locked_seq"], "acq_entries": v["acq_entries"], "held": v["held"],
         "done": int(w["v(l_done)"][-1] > vdd / 2), "cycles_run": n,
         "state_sequence": state_sequence(states), "first_acq_cycle": v["first_acq"], "flag_cycle": v["flag"],
         "lock_ns": None if v["flag"] is None else (ref[v["flag"]] - ref[0]) * 1e9,
         "reason": v.get("reason", "")}
    if v["first_acq"] is not None:
        k = v["first_acq"]
        f["dac_acq_start"] = int(codes[k])
        # the start phase as a delay: ref pin edge to the next rising clk_i edge, in the cycle that
        # the first pulse ends (the two phases' starts compare by it before any lock is measured)
        after = clk[clk > ref[k]]
        f["start_delay_ps"] = None if after.size == 0 else 1e12 * float(after[0] - ref[k])
    if "locked" in v:
        lock = v["lock"]
        f |= {k: v[k] for k in ("locked", "counts_ok", "phase_ok", "code_ok", "start_dac_ok", "start_phase_ok",
                                "settled_before_window", "start_phase_ui")}
        f |= {"dac_start": int(v["dac_start"]), "dac_final": lock["code_median"], "phase_pp_pct": lock["phase_pp_pct"],
              "counts_min": lock["counts_min"], "counts_max": lock["counts_max"], "lock_delay_ps": lock["delay_ps"]}
        t0, t1 = lock["window_start"], lock["window_stop"]
        f["power_mw"] = -1e3 * m.mean_power(t, w["v(vdda)"], w["i(vdda)"], t0, t1)
        f["spur_dbc"] = max(m.spur_lines(t, w["v(clk_i)"] - vdd / 2, t0, t1, fref).values())
    # the acquisitions' codes: the code of each cycle in ACQ or TRK, for the notes
    f["codes_acq_trk"] = " ".join(str(int(c)) for c, s in zip(codes, states) if s in (4, 5))
    return f


def main():
    corner, phase = parse_args(sys.argv[1:])
    if os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = loop.dummies.with_dummies(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        vdd, fref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_FREF"])
        env = os.environ.copy()
    else:
        import header as hdr
        import tomllib
        limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
        spec = {c["name"]: c for c in limits["corner"]}[corner]
        vdd, fref = spec["vdd"], spec["params"]["fref"]
        header = hdr.header(corner)
        netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in loop.LEAVES)
        run = ROOT / "build" / "loop_seq" / f"{corner}_{phase}{suffix()}"
        run.mkdir(parents=True, exist_ok=True)
        env = os.environ.copy()
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    env["SPICE_USERINIT_DIR"] = str(run)
    loop.check_interface()
    preset = loop.PRESETS[corner]
    kitcells.extract(loop.KIT, run / "kit_cells.sp")
    model_file, model_name = build_logic(run, f"loop_seq_{corner}_{phase}{suffix()}", corner, phase, preset)
    max_cycles = MAX_CYCLES
    if os.environ.get("LOOP_SEQ_MAX_CYCLES") and not os.environ.get("SIGNOFF_DIR"):
        max_cycles = int(os.environ["LOOP_SEQ_MAX_CYCLES"])  # design aid: a shorter run
    if os.environ.get("LOOP_SEQ_REF_STEP_PS") and not os.environ.get("SIGNOFF_DIR"):
        # design aid: another reference step (e.g. 0, to read the start without one and aim the phases)
        PHASES[corner][phase] = PHASES[corner][phase] | {"ref_step_ps": float(os.environ["LOOP_SEQ_REF_STEP_PS"])}
    t_out = 1 / (16 * fref)
    step_ps = min(round(1e12 * t_out / loop.STEPS_PER_CYCLE, 3), loop.MAX_STEP_PS)
    t_stop = st.REF_DELAY_PS * 1e-12 + max_cycles / fref
    deck = run / "loop_seq.sp"
    print(f"loop_seq bench: corner {corner}, start phase {phase}, preset band {preset['band']} code {preset['dac']} "
          f"trim {preset['trim']}, BIAS_WAIT {PHASES[corner][phase]['bias_wait']}, SRCH_WIN {SRCH_WIN}, at most "
          f"{max_cycles} cycles "
          f"at {step_ps} ps", flush=True)
    before, wall = os.times(), time.time()
    analyse_only = os.environ.get("LOOP_SEQ_ANALYSE_ONLY") == "1" and not os.environ.get("SIGNOFF_DIR")
    if not analyse_only:  # design aid: re-read the last run
        deck.write_text(deck_text(run, header, netlist, model_file, model_name, vdd, fref, corner, phase, t_stop,
                                  step_ps))
        proc = loop.run_ngspice(deck, run / "loop_seq.log", env, prefix="seq: cycle")
    after = os.times()
    minutes = (after.children_user + after.children_system - before.children_user - before.children_system) / 60
    log = (run / "loop_seq.log").read_text(errors="replace")
    (run / "loop.log").write_text(log)  # loop.check_log reads loop.log
    loop.check_log(run, 0 if analyse_only else proc.returncode)
    rows = parse_trace(log)
    figures = measure(run, rows, vdd, fref)
    figures |= {"sim_minutes": minutes, "wall_minutes": (time.time() - wall) / 60, "max_cycles": max_cycles,
                "ref_step_ps": PHASES[corner][phase]["ref_step_ps"], "bias_wait": PHASES[corner][phase]["bias_wait"],
                "srch_win": SRCH_WIN, "max_step_ps": step_ps}
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(cost_line())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, m.MeasureError, FileNotFoundError, KeyError) as error:
        print(f"loop_seq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
