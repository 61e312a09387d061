#!/usr/bin/env python3
"""Self-test bench: the band search that cannot find its target, on transistors, from cold.

What it runs: the corner's whole transistor macro (the ten leaf blocks, ip/ring_osc.sp,
ip/ilcm_analog.sp), the deck's first lines and the output loads taken from the loop bench
(benches/loop.py macro_head, macro_loads; kit cells by benches/kitcells.py), and the product's whole
logic (rtl/ilcm_ctrl.sv: sequencer, band and fine search, tracking, lock detector, registers,
monitor) in ngspice's d_cosim through Icarus (benches/selftest_cosim.sv, built by
benches/build_selftest.sh). Every pin that the logic drives (en, den, inj_en, b5..b0, d9..d0,
tr4..tr0) goes through a kit INVx1 (the logic's output stage) from the bridge's complement. The run
starts from cold: the operating point has the logic in reset (en, den, inj_en low, band 32, DAC 512,
trim 16), the ring off, no .ic on the ring. Devices are silent in a transient, so a balanced ring
would not start: 1 fC triangular charge kicks (4 ps) into stage 0's output every ns stand for the
noise that starts it (as the model bench's bias-settling run does); each moves a period by well
under 1 %.

The reference: REF_HZ = 1 GHz, 16 x fref = 16 GHz, above the ring's top at every end that the ring
bench ran (10.81 GHz at ff -20 C, band 0, code 1023, the highest of the six): the search cannot
reach it, and a reference above the range makes the cycles short (1 ns). 18 ps edges through two kit
INVx2 into the ref pin, as in the loop bench.

The registers, written through the register port before CTRL.start by the co-simulation top's
register script (CTRL = 0, BIAS_WAIT, SRCH_WIN, SRCH_CFG, CTRL = start; docs/registers.md), as a
user running the self-test would, at their smallest sound values for this reference:
- SRCH_WIN = 8: a window of N cycles counts 2N div8 edges on target and resolves 1/(2N) of it; each
  count is within +-1 of the true number of edges (ilcm_edge_count's Gray crossing), so a decision is
  sound when the ring is more than 1/(2N) = 6.25 % from 16 fref, and the cause-1 verdict (the last
  count more than FAIL_TOL off target) when it is more than (FAIL_TOL + 1)/(2N) = 25 % below. The
  fastest trial here (band 0, code 512) is at most 10.81/16 = 68 % of the target at any end, 32 %
  below it. The bench measures each window's ring frequency and requires both margins.
- SETTLE = 1: one reference cycle (1 ns, about 5 to 8 ring periods) between a code reaching the
  pins and the window's first sample (which reads the count two cycles back through the Gray
  crossing, so the window's edges start a cycle after the code changed); the band's switched
  capacitors move the frequency within a few ring periods. The bench requires each window's ring
  frequency to agree between its two halves within 1/(2N).
- FINE_BITS = 1: the fewest that still runs the fine search (0 skips it and goes to acquisition, so
  no cause-1 verdict); its one trial is at code 512, and the code then held is 512 + 256 = 768.
- FAIL_TOL = 3: the reset value (it costs no time).
- BIAS_WAIT: the first window's edges come BIAS_WAIT + SETTLE + 2 cycles after en rises; the
  model bench measured the bias settling to 1 % of the period 31.7 ns after en at tt, 43.1 at ss
  and 28.2 at ff (schematic), so BIAS_WAIT = 36, 48, 32 at 1 GHz leave the first window's edges
  about 6 ns after it. The bench requires the first window's halves to agree (above).

Length, from the sequencer's budget (rtl/ilcm_seq.sv), in reference cycles from the first edge:
reset release 2, the register script 5, OFF 1, BIAS BIAS_WAIT + 1, BAND 6 trials and FINE
FINE_BITS trials of SETTLE + 11 cycles each (SETTLE, one to start the window, SRCH_WIN, two of
handshake), then FAIL: 2 + 5 + 1 + 37 + 7 x 12 = 129 cycles to FAIL at tt (BIAS_WAIT 36), the
run HOLD_CYCLES = 10 more to see the end state hold: about 139 reference cycles, 139 ns (the
co-simulation top alone in Icarus around a behavioural ring: FAIL on the 131st edge,
tests/rtl/tb_selftest_top.sv). The transient stops at MAX_CYCLES = estimate + 12.

Step: trap, at most MAX_STEP_PS[corner], 50.3 steps a period of the ring's fastest band at the
corner (tt 2.2 ps holds 50.3 steps up to 9.0 GHz; ss 105 C 2.8 ps up to 7.1 GHz; ff -20 C 1.8 ps up
to 11.0 GHz); the bench measures the fastest ring period of the run and requires 50 steps in it.

Figures (each required for selftest_ok = 1): state_final (STATUS.state, read through the register
port every cycle), cause_final, cal_fail_final (STATUS and the cal_fail pin), lock_seen (STATUS.lock
in any cycle or the lock pin high at any sample), en_final and inj_en_final (the macro's pins, low
over the whole hold), band_final and dac_final (decoded from the macro's pins, held over the hold:
band 0 and code 768 for a reference above the range), hold_cycles, the state sequence, and the
search's soundness: windows, counts_ok (each window's count within 1 of the div8 edges in the
waveform), decisions_ok (each decision the one that the measured ring frequency gives, beyond the
count's +-1), fail_margin_ok, drift_ok, steps_ok. Exit status non-zero when the run fails or any
condition is unmet. Not run: noise (no random jitter here), mismatch, a reference below the range
(the check takes side="below": band 63, code 256).

The short form (python3 benches/selftest.py short CORNER; make selftest-short), for CI. What it
runs: benches/selftest_core.sp in place of the macro: ring_osc whole (the four stages, their band
banks, tail_dac, replica_bias, the four inj_switch with the gate tied to vss), the three div2 that
the band search counts and the dummy first dividers, and on every stage the input network of each
tap the macro has there (bbpd_dummy four times, d2s_dummy twice a stage), so that each stage carries
the macro's load; the logic's boundary kit cells (an INVx1 on each of the 19 pins the logic drives
into these blocks, a BUFx2 from div8 and from ref into the logic, the reference's two INVx2, the
ibias mirror); the same whole logic and register script. Left out, and why none acts on the search
(benches/selftest_core.sp gives the detail): pulse_gen with its AND2 (inj_en is low from reset to
FAIL, so the AND2 holds pulse low and clk_bb low; the trim pins reach only pulse_gen, so they get no
output cell), the two bbpd with the XOR (resting precharged with clk_bb low, which their dummies
hold; bb is read only in acquisition, tracking and calibration: tied low at the logic's input), the
four d2s_buf output stages and the four dcd behind them (on the buffers' outputs, not on the ring;
the duty flags are read only by the monitor, whose st_fail is not judged outside LOCKED: tied low),
and the output loads (INVx4 on each clock, INVx1 on each flag). The ring's frequency is read from
stage 0's differential output (p0 - n0, rising zero crossings, 5 % of vdd of hysteresis).
Its registers and reference, each at its smallest sound value:
- REF 2 GHz: 16 x fref = 32 GHz, 3 times the ring's top at any end the ring bench ran (10.81 GHz
  at ff -20 C; the fastest trial, band 0 at code 512, lower still): a cycle of 0.5 ns halves the
  search's time in ns. The pins move 40 to 80 ps after an edge, so they are read at 3/8, 5/8 and
  7/8 of each cycle (1/8 is 62.5 ps).
- SRCH_WIN = 4: target 2N = 8 counts; the cause-1 verdict needs the last count more than FAIL_TOL
  = 3 off, i.e. the ring more than (3 + 1)/8 = 50 % below the target with the count's +-1: the
  fastest trial is at most 34 % of it (66 % below). SRCH_WIN = 3 would need it more than 4/6 =
  67 % below, which the fastest trial at ff need not be; the bench requires the margin from the
  measured frequency either way. A window spans 4 cycles, 2 ns, which holds 7 ring edges at tt's
  slowest trial (band 32, 3.5 GHz in the full run); a window with fewer than 5 fails (min_edges).
- SETTLE = 1 (0.5 ns, 1.5 to 4 ring periods after the code reaches the pins), FINE_BITS = 1,
  FAIL_TOL = 3 as in the full form; the bench requires each window's halves to agree within
  1/(2N) = 12.5 % and prints how far they do (drift_max_pct).
- BIAS_WAIT = 66, 89, 59 (tt, ss, ff): the first window's edges come BIAS_WAIT + 3 cycles after en,
  34.5, 46.0, 31.0 ns, 2.8 to 2.9 ns after the bias settling to 1 % that the model bench measured
  (31.7, 43.1, 28.2 ns; 1 % against the 12.5 % that a window's halves may differ by).
- Length by the same budget: 2 + 5 + 1 + (BIAS_WAIT + 1) + 7 x 8 = 131 (tt), 154 (ss), 124 (ff)
  cycles to FAIL, then HOLD_CYCLES 8 more (HOLD_MIN 6 required): 70.8 ns at tt.
- Step: at most 2.45 ps at tt (50 steps a period up to 8.16 GHz: the fastest trial, band 0 at code
  512, ran at 7.98 GHz in the first short run at tt, where the full form's 2.2 ps holds them up to
  code 1023's 9.0 GHz, which this search never sets), 2.8 ps at ss and 1.8 ps at ff as in the full
  form; the bench requires 50 steps in the fastest period it measures (steps_ok).
The figures and conditions are the full form's, each required for selftest_ok = 1.

Usage: python3 benches/selftest.py [short] [CORNER]   (make selftest [CORNER=..], make selftest-short
[CORNER=..]); run folder build/selftest/CORNER or build/selftest/short_CORNER (lowercase: d_cosim
lowercases its path).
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
from cpu_cost import cost_line  # noqa: E402

NB, ND, NT = loop.NB, loop.ND, loop.NT
REF_HZ = 1.0e9
SRCH_WIN, SETTLE, FINE_BITS, FAIL_TOL = 8, 1, 1, 3
BIAS_WAIT = {"tt": 36, "ss": 48, "ff": 32}
MAX_STEP_PS = {"tt": 2.2, "ss": 2.8, "ff": 1.8}
HOLD_CYCLES = 10        # cycles run after the estimate of FAIL, to see the end state hold
HOLD_MIN = 6            # cycles of the end state the bench requires to have seen
SAMPLE_EIGHTHS = (1, 3, 5, 7)  # where in each reference cycle the pins are read (eighths of it)
MIN_EDGES = 6           # ring edges a window must hold (fewer: the ring did not run)
# The short form (python3 benches/selftest.py short CORNER; make selftest-short): the ring, its bias,
# the dividers and the logic's boundary cells only (benches/selftest_core.sp), a 2 GHz reference,
# SRCH_WIN 4 (the reasons in the docstring's section "The short form").
SHORT = {"fref": 2.0e9, "srch_win": 4, "settle": 1, "fine_bits": 1, "fail_tol": 3,
         "bias_wait": {"tt": 66, "ss": 89, "ff": 59}, "hold_cycles": 8, "hold_min": 6,
         "sample_eighths": (3, 5, 7), "min_edges": 5, "max_step_ps": {"tt": 2.45, "ss": 2.8, "ff": 1.8}}
FULL = {"fref": REF_HZ, "srch_win": SRCH_WIN, "settle": SETTLE, "fine_bits": FINE_BITS, "fail_tol": FAIL_TOL,
        "bias_wait": BIAS_WAIT, "hold_cycles": HOLD_CYCLES, "hold_min": HOLD_MIN,
        "sample_eighths": SAMPLE_EIGHTHS, "min_edges": MIN_EDGES, "max_step_ps": MAX_STEP_PS}
SHORT_LEAVES = ["ring_cell", "band_bank", "tail_dac", "replica_bias", "inj_switch", "bbpd", "d2s_buf", "div2"]
SHORT_KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]
SHORT_PINS = ["en", "den", "inj_en"] + [f"b{k}" for k in range(NB - 1, -1, -1)] + [f"d{k}" for k in range(ND - 1, -1, -1)]
REF_DELAY_PS = 300.0    # the first reference edge
RST_RELEASE_PS = 100.0  # the logic's reset released before it
KICK_DQ, KICK_WIDTH, KICK_EVERY = 1e-15, 4e-12, 1e-9
GRAY_LAG = 2            # reference cycles between the div8 count and the window's sample of it
STATE_NAMES = {0: "OFF", 1: "BIAS", 2: "BAND", 3: "FINE", 4: "ACQ", 5: "TRK", 6: "LOCKED", 7: "CAL_SET",
               8: "CAL_AVG", 9: "CAL_CNT", 10: "FAIL", 11: "GEAR"}
PINS = ["en", "den", "inj_en"] + [f"b{k}" for k in range(NB - 1, -1, -1)] + \
       [f"d{k}" for k in range(ND - 1, -1, -1)] + [f"tr{k}" for k in range(NT - 1, -1, -1)]
RESET_LEVEL = {"en": 0, "den": 0, "inj_en": 0} | {f"b{k}": (32 >> k) & 1 for k in range(NB)} | \
              {f"d{k}": (512 >> k) & 1 for k in range(ND)} | {f"tr{k}": (16 >> k) & 1 for k in range(NT)}


class BenchError(RuntimeError):
    pass


def estimate_cycles(bias_wait, srch_win=SRCH_WIN, settle=SETTLE, fine_bits=FINE_BITS):
    """Reference cycles from the first edge to FAIL, by the sequencer's budget (docstring)."""
    return 2 + 5 + 1 + (bias_wait + 1) + (6 + fine_bits) * (settle + srch_win + 3)


def expected_codes(side, fine_bits=FINE_BITS):
    """(band, DAC code) where the search ends when every trial goes one way: above the range every
    bit is dropped from the band (band 0) and every fine bit kept; below, the reverse. The code is
    then the trials' result plus half the last step (rtl/ilcm_seq.sv FINE)."""
    half = 1 << (ND - 1 - fine_bits)
    if side == "above":
        return 0, (((1 << fine_bits) - 1) << (ND - fine_bits)) | half
    if side == "below":
        return (1 << NB) - 1, half
    raise BenchError(f"side is 'above' or 'below', not {side!r}")


# ---- the logic's trace
CYCLE_RE = re.compile(r"^selftest: cycle (\d+) t_ns (\S+) status 0x([0-9a-fA-F]{4}) band (\d+) dac (\d+)$")
WSTART_RE = re.compile(r"^selftest: window start t_ns (\S+)$")
WDONE_RE = re.compile(r"^selftest: window done t_ns (\S+) count (\d+) band (\d+) dac (\d+)$")


def parse_trace(text):
    """The co-simulation top's lines: {"cycles": [(t_s, status, band, dac)], "windows": [(t_start_s,
    t_done_s, count, band, dac)]}. A "selftest:" line that does not parse, a done without its start,
    an unknown (x) value or no cycle line at all fails."""
    cycles, windows, start = [], [], None
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("selftest:"):
            continue
        if (c := CYCLE_RE.match(line)):
            cycles.append((float(c[2]) * 1e-9, int(c[3], 16), int(c[4]), int(c[5])))
        elif (c := WSTART_RE.match(line)):
            if start is not None:
                raise m.MeasureError(f"parse_trace: a window started twice: {line!r}")
            start = float(c[1]) * 1e-9
        elif (c := WDONE_RE.match(line)):
            if start is None:
                raise m.MeasureError(f"parse_trace: a window ended that did not start: {line!r}")
            windows.append((start, float(c[1]) * 1e-9, int(c[2]), int(c[3]), int(c[4])))
            start = None
        else:
            raise m.MeasureError(f"parse_trace: unparsed line {line!r}")
    if not cycles:
        raise m.MeasureError("parse_trace: no cycle line (the logic did not run or did not load)")
    if any(b >= a for (a, *_), (b, *_) in zip(cycles[1:], cycles)):
        raise m.MeasureError("parse_trace: cycle lines out of time order")
    return {"cycles": cycles, "windows": windows}


def state_sequence(states):
    """The states in the order seen, repeats collapsed."""
    seq = []
    for s in states:
        if not seq or seq[-1] != s:
            seq.append(int(s))
    return seq


def end_state(cycles, pins, vdd, side="above", fine_bits=FINE_BITS, hold_min=HOLD_MIN, lock_wave=None):
    """The end-state check. cycles: the trace's (t, status, band, dac) rows; pins: {"time", "en",
    "inj_en", "lock", "cal_fail", "band", "dac"} from the waveforms (codes decoded a sample, the
    rest volts). Returns the figures; "end_ok" is 1 only when every condition holds:
    STATUS.state 10 and cause 1 at the end, cal_fail (STATUS and pin) high at the end, no lock flag
    at any time (STATUS.lock in no cycle, the lock pin below vdd/2 at every sample), and over the
    hold (from the first cycle that reads FAIL to the end, at least hold_min cycles) en and inj_en
    low at the pins and the codes constant at the search's end. lock_wave: the lock pin at every
    point of the run (its highest level counts too)."""
    status = np.array([c[1] for c in cycles], int)
    t_cyc = np.array([c[0] for c in cycles], float)
    states = status & 0xF
    seq = state_sequence(states)
    fail_idx = np.flatnonzero(states == 10)
    t = np.asarray(pins["time"], float)
    for key in ("en", "inj_en", "lock", "cal_fail", "band", "dac"):
        if len(pins[key]) != len(t):
            raise m.MeasureError(f"end_state: pin {key} has {len(pins[key])} samples, time {len(t)}")
    band_exp, dac_exp = expected_codes(side, fine_bits)
    f = {"state_sequence": "-".join(STATE_NAMES.get(s, str(s)) for s in seq),
         "state_final": int(states[-1]), "cause_final": int((status[-1] >> 11) & 7),
         "cal_fail_status": int((status[-1] >> 6) & 1),
         "lock_status_seen": int(np.any((status >> 4) & 1)),
         "lock_pin_seen": int(np.max(pins["lock"]) > vdd / 2
                              or (lock_wave is not None and np.max(lock_wave) > vdd / 2)),
         "cal_fail_pin": int(pins["cal_fail"][-1] > vdd / 2),
         "band_expected": band_exp, "dac_expected": dac_exp}
    f["lock_seen"] = int(f["lock_status_seen"] or f["lock_pin_seen"])
    # the hold: from the first FAIL read of the final stretch of FAIL (the cycles after it all FAIL)
    if fail_idx.size and states[-1] == 10:
        first = int(fail_idx[0])
        f["fail_contiguous"] = int(np.all(states[first:] == 10))
        f["hold_cycles"] = len(states) - first
        sel = t >= t_cyc[first]
    else:
        f["fail_contiguous"] = 0
        f["hold_cycles"] = 0
        sel = np.zeros(len(t), bool)
    if sel.sum() >= 2:
        band_h, dac_h = np.asarray(pins["band"])[sel], np.asarray(pins["dac"])[sel]
        f["en_final"] = int(np.max(np.asarray(pins["en"])[sel]) > vdd / 2)
        f["inj_en_final"] = int(np.max(np.asarray(pins["inj_en"])[sel]) > vdd / 2)
        f["band_final"], f["dac_final"] = int(band_h[-1]), int(dac_h[-1])
        f["codes_held"] = int(np.all(band_h == band_h[0]) and np.all(dac_h == dac_h[0]))
    else:
        f |= {"en_final": 1, "inj_en_final": 1, "band_final": -1, "dac_final": -1, "codes_held": 0}
    f["end_ok"] = int(f["state_final"] == 10 and f["cause_final"] == 1 and f["cal_fail_status"] == 1
                      and f["cal_fail_pin"] == 1 and f["lock_seen"] == 0 and f["fail_contiguous"] == 1
                      and f["hold_cycles"] >= hold_min and f["en_final"] == 0 and f["inj_en_final"] == 0
                      and f["band_final"] == band_exp and f["dac_final"] == dac_exp and f["codes_held"] == 1)
    return f


def window_checks(windows, div8_edges, clk_edges, fref, srch_win=SRCH_WIN, fail_tol=FAIL_TOL,
                  fine_bits=FINE_BITS, max_step=None, lag=GRAY_LAG, min_edges=MIN_EDGES):
    """The search's soundness from the waveforms, window by window. windows: the trace's (t_start,
    t_done, count, band, dac); div8_edges, clk_edges: rising crossings (s) of div8 and clk_i (the
    ring's stage 0 through its buffer). The window's sample reads div8 `lag` reference cycles back,
    so its edges are those of [t_start - lag T, t_done - (lag + 1) T]. Per window: the waveform's
    div8 edges there (counts_ok: within 1 of the logic's count), the ring's frequency from clk_i
    there, the count it gives, f / 8 x srch_win / fref (decisions_ok: the logic's decision, count
    >= 2N kept in a band trial and <= 2N in a fine one, is that count's, and that count is more
    than 1 from 2N), the frequency of the window's two halves (drift_ok: within 1/(2N)); then
    fail_margin_ok (the last window's count from the frequency more than fail_tol + 1 from 2N) and
    steps_ok (50 steps in the fastest ring period, when max_step is given). A window with fewer
    than min_edges ring edges fails (the ring did not run)."""
    n_expected = 6 + fine_bits
    if len(windows) != n_expected:
        raise m.MeasureError(f"window_checks: {len(windows)} windows, the search runs {n_expected}")
    t_ref, target = 1 / fref, 2 * srch_win
    div8_edges, clk_edges = np.asarray(div8_edges, float), np.asarray(clk_edges, float)
    rows, ok_counts, ok_dec, ok_drift = [], True, True, True
    for k, (t0, t1, count, band, dac) in enumerate(windows):
        if abs((t1 - t0) - (srch_win + 1) * t_ref) > 0.25 * t_ref:
            raise m.MeasureError(f"window_checks: window {k} spans {(t1 - t0) * 1e9:.3f} ns, "
                                 f"not SRCH_WIN + 1 = {srch_win + 1} cycles")
        a, b = t0 - lag * t_ref, t1 - (lag + 1) * t_ref
        n_wave = int(np.sum((div8_edges > a) & (div8_edges <= b)))
        ck = clk_edges[(clk_edges > a) & (clk_edges <= b)]
        if len(ck) < max(min_edges, 4):
            raise m.MeasureError(f"window_checks: window {k} holds {len(ck)} clk_i edges: the ring did not run")
        f_ring = (len(ck) - 1) / (ck[-1] - ck[0])
        half = len(ck) // 2
        f_a = (half - 1) / (ck[half - 1] - ck[0])
        f_b = (len(ck) - half - 1) / (ck[-1] - ck[half])
        drift = abs(f_b - f_a) / f_ring
        c_ring = f_ring / 8 * srch_win / fref
        fine = k >= 6
        kept = (count <= target) if fine else (count >= target)
        kept_ring = (c_ring <= target) if fine else (c_ring >= target)
        counts_ok = abs(count - n_wave) <= 1
        dec_ok = kept == kept_ring and abs(c_ring - target) > 1
        ok_counts &= counts_ok
        ok_dec &= dec_ok
        ok_drift &= drift < 1 / (2 * srch_win)
        rows.append({"band": band, "dac": dac, "count": count, "edges_wave": n_wave, "f_ring_ghz": f_ring / 1e9,
                     "count_from_f": c_ring, "kept": int(kept), "drift_pct": 100 * drift})
    last = rows[-1]
    f_max = max(r["f_ring_ghz"] for r in rows) * 1e9
    figures = {"windows": len(rows), "counts_ok": int(ok_counts), "decisions_ok": int(ok_dec), "drift_ok": int(ok_drift),
               "fail_offset_counts": target - last["count_from_f"],
               "fail_margin_ok": int(abs(target - last["count_from_f"]) > fail_tol + 1),
               "ring_fastest_ghz": f_max / 1e9, "ring_fastest_ratio": f_max / (16 * fref),
               "drift_max_pct": max(r["drift_pct"] for r in rows)}
    if max_step is not None:
        figures["steps_per_period_min"] = 1 / f_max / max_step
        figures["steps_ok"] = int(figures["steps_per_period_min"] >= 50)
    return figures, rows


def selftest_ok(figures):
    """The bench's verdict, 1 or 0: the end state (end_ok), the search's soundness (counts_ok,
    decisions_ok, drift_ok, fail_margin_ok, steps_ok: a run without steps_ok fails) and the ring's
    fastest trial below 16 x fref (ring_fastest_ratio < 1: a reference within the ring's range is
    no self-test of this case). A missing figure fails (KeyError, which main reports)."""
    return int(bool(figures["end_ok"] and figures["counts_ok"] and figures["decisions_ok"]
                    and figures["drift_ok"] and figures["fail_margin_ok"] and figures.get("steps_ok", 0)
                    and figures["ring_fastest_ratio"] < 1))


def ring_edges_differential(time, vp, vn, vdd):
    """Rising zero crossings (s) of vp - vn, the ring stage's differential output, counted with a
    hysteresis of 5 % of vdd (35 mV at tt: in the short runs the differential swung 0.26 to 0.37 V
    peak to peak once the ring ran, and the kicks moved it 7 mV before it started). Unequal lengths
    fail."""
    vp, vn = np.asarray(vp, float), np.asarray(vn, float)
    if vp.shape != vn.shape:
        raise m.MeasureError(f"ring_edges_differential: {vp.size} and {vn.size} samples")
    return m.crossings(time, vp - vn, 0.0, hysteresis=0.05 * vdd)


# ---- the deck
def build_logic(run, corner, cfg=FULL, name=None):
    name = name or f"selftest_{corner}"
    out = subprocess.run(["bash", str(HERE / "build_selftest.sh"), "--name", name,
                          "--bias-wait", str(cfg["bias_wait"][corner]), "--srch-win", str(cfg["srch_win"]),
                          "--settle", str(cfg["settle"]), "--fine-bits", str(cfg["fine_bits"]),
                          "--fail-tol", str(cfg["fail_tol"]), "--trace", "1"], cwd=ROOT, capture_output=True, text=True)
    if out.returncode:
        raise BenchError(f"building the co-simulation failed: {out.stderr.strip()[-400:]}")
    return loop.install_cosim(run, name)


def _kick_lines(t_stop):
    pts = ["0 0"]
    for k in range(1, int(t_stop / KICK_EVERY) + 1):
        tk = k * KICK_EVERY
        pts += [f"{(tk - KICK_WIDTH / 2) * 1e12:.3f}p 0", f"{tk * 1e12:.3f}p {2 * KICK_DQ / KICK_WIDTH:.6e}",
                f"{(tk + KICK_WIDTH / 2) * 1e12:.3f}p 0"]
    return ["* charge kicks of 1 fC into stage 0's output every ns (bench stimulus standing for the noise",
            "* that starts a real ring: devices are silent in a transient)",
            f"Ikick 0 xip.p0 pwl({' '.join(pts)})"]


def _ref_lines(fref):
    t_ref = 1 / fref
    width = t_ref / 2 * 1e12 - 18
    return ["* the reference: 18 ps edges, then two kit inverters into the IP's ref pin",
            f"Vra refs 0 pulse(0 {{vdd}} {REF_DELAY_PS}p 18p 18p {width:.3f}p {t_ref * 1e12:.3f}p)",
            "Xr1 0 vddd refs refb INVx2_ASAP7_75t_L", "Xr2 0 vddd refb ref INVx2_ASAP7_75t_L",
            "Cw_refb refb 0 {cwire*cscale}", "Cw_ref ref 0 {cwire*cscale}"]


def _pin_lines(pins):
    lines = ["* every pin the logic drives into the blocks: the logic's output stage, a kit INVx1 each (the",
             "* bridge gives its complement)"]
    for pin in pins:
        lines += [f"Xo_{pin} 0 vddd ln_{pin} {pin} INVx1_ASAP7_75t_L", f"Cw_{pin} {pin} 0 {{cwire*cscale}}"]
    return lines


def _bridge_lines(model_name, ins, pins, nodes=None):
    """The co-simulated logic: its inputs `ins` through an adc_bridge (from the analog node of the
    same name, or nodes[name] where given), its flags to bridge outputs
    l_*, the pins in `pins` to the complements ln_* that their kit INVx1 take; the other outputs
    (the trim, in the short form) stay digital nodes that reach no block."""
    flags = ["cfg", "stf", "calf", "lol", "lock"]
    q_outs = " ".join(f"q_{o}" for o in flags + LOGIC_OUTS)
    return [
        "* reset: released before the first reference edge (a logic input only: no analog pin)",
        f"Vrst rst_l 0 pwl(0 0 {RST_RELEASE_PS}p 0 {RST_RELEASE_PS + 18}p {{vdd}})",
        ".model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"Aa2d [{' '.join((nodes or {}).get(i, i) for i in ins)}] [{' '.join('q_' + i for i in ins)}] a2d",
        f"Acore [{' '.join('q_' + i for i in ins)}] [{q_outs}] {model_name}",
        ".model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        ".model d2an dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10p t_fall=10p",
        f"Ad2a [{' '.join('q_' + o for o in flags)}] [{' '.join('l_' + o for o in flags)}] d2a",
        f"Ad2an [{' '.join('q_' + o for o in LOGIC_OUTS if o in pins)}] "
        f"[{' '.join('ln_' + o for o in LOGIC_OUTS if o in pins)}] d2an"]


def _tail_lines(run, pins, vdd, save, step_ps, t_stop):
    # the operating point with the logic in reset, as it drives the pins from its first event on
    lines = []
    for pin in pins:
        bit = RESET_LEVEL[pin]
        lines += [f".ic v({pin})={bit * vdd:.3f} v(ln_{pin})={(1 - bit) * vdd:.3f}"]
    return lines + [".option " + loop.SPICE_OPTIONS, f".save {' '.join(save)}", ".control",
                    f"tran {step_ps}p {t_stop * 1e12:.1f}p 0 {step_ps}p",
                    "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                    f"wrdata {run}/waves.txt {' '.join(save)}",
                    "echo LOOP_TRAN_DONE", "rusage totiter traniter tranpoints", "quit", ".endc", ".end"]


LOGIC_OUTS = ["inj_en", "den", "en"] + [f"tr{k}" for k in range(NT - 1, -1, -1)] + \
    [f"b{k}" for k in range(NB - 1, -1, -1)] + [f"d{k}" for k in range(ND - 1, -1, -1)]


def deck_text(run, header, netlist, model_file, model_name, vdd, corner, t_stop, step_ps):
    """The full deck: the whole macro (ilcm_analog) with the loop bench's output loads."""
    ins = [f"dcd_hi{k}" for k in range(3, -1, -1)] + [f"dcd_lo{k}" for k in range(3, -1, -1)] + \
        ["div8_l", "bb_l", "rst_l", "ref_l"]
    save = ["v(ref)", "v(clk_i)", "v(div8)", "v(l_lock)", "v(l_calf)"] + [f"v({p})" for p in PINS]
    lines = [f"* self-test deck (generated by benches/selftest.py): corner {corner}, fref {REF_HZ:g} Hz, "
             f"{t_stop * 1e9:.1f} ns", *loop.macro_head(run, header, netlist, model_file), *_ref_lines(REF_HZ),
             f"xip vdda 0 ref ibias en den inj_en {' '.join(PINS[3:3 + NB])} {' '.join(PINS[3 + NB:3 + NB + ND])} "
             f"{' '.join(PINS[3 + NB + ND:])} clk_i clk_q clk_ib clk_qb div8 bb {' '.join(loop.DCD)} ilcm_analog wmult=1",
             *_pin_lines(PINS), *loop.macro_loads(), *_kick_lines(t_stop), *_bridge_lines(model_name, ins, PINS),
             *_tail_lines(run, PINS, vdd, save, step_ps, t_stop)]
    return "\n".join(lines) + "\n", save


def short_deck_text(run, header, netlist, model_file, model_name, vdd, corner, t_stop, step_ps, fref):
    """The short deck: benches/selftest_core.sp (the ring with its bands, tail DAC and bias, the
    dividers, the other taps' input networks) in place of the macro; the logic's boundary kit cells
    (an INVx1 on each pin it drives into these blocks, a BUFx2 from div8 and from ref into the logic,
    the reference's two INVx2); the detector decision and the duty flags tied low at the logic's
    input (the blocks that make them are not in the deck: benches/selftest_core.sp says why none
    acts on the search)."""
    ins = [f"dcd_hi{k}" for k in range(3, -1, -1)] + [f"dcd_lo{k}" for k in range(3, -1, -1)] + \
        ["div8_l", "bb_l", "rst_l", "ref_l"]
    save = ["v(ref)", "v(xip.p0)", "v(xip.n0)", "v(div8)", "v(l_lock)", "v(l_calf)"] + [f"v({p})" for p in SHORT_PINS]
    head = [line.replace(f'{ROOT}/ip/ilcm_analog.sp', f'{HERE}/selftest_core.sp')
            for line in loop.macro_head(run, header, netlist, model_file)]
    if not any("selftest_core.sp" in line for line in head):
        raise BenchError("the short deck's head does not include benches/selftest_core.sp")
    lines = [f"* short self-test deck (generated by benches/selftest.py short): corner {corner}, fref {fref:g} Hz, "
             f"{t_stop * 1e9:.1f} ns", *head, *_ref_lines(fref),
             f"xip vdda 0 ibias en den {' '.join(SHORT_PINS[3:3 + NB])} {' '.join(SHORT_PINS[3 + NB:])} div8 "
             "selftest_core wmult=1",
             *_pin_lines(SHORT_PINS),
             "* div8 and the reference reach the logic through a kit BUFx2 each (as in the full deck)",
             "Xi_div8 0 vddd div8 div8_l BUFx2_ASAP7_75t_L", "Cw_div8_l div8_l 0 {cwire*cscale}",
             "Xi_ref 0 vddd ref ref_l BUFx2_ASAP7_75t_L", "Cw_ref_l ref_l 0 {cwire*cscale}",
             "* the logic's inputs from blocks not in this deck (bb, the duty flags): tied low",
             "Vtie tie0 0 0",
             *_kick_lines(t_stop),
             *_bridge_lines(model_name, ins, SHORT_PINS, {i: "tie0" for i in ins if i.startswith(("dcd", "bb"))}),
             *_tail_lines(run, SHORT_PINS, vdd, save, step_ps, t_stop)]
    return "\n".join(lines) + "\n", save


def pins_from_waves(w, vdd, cycle_times, fref=REF_HZ, eighths=SAMPLE_EIGHTHS):
    """The pins' figures' inputs from the wrdata columns, sampled at the given eighths of each
    reference cycle of the trace (1/8, 3/8, 5/8 and 7/8 at 1 GHz; the pins move 40 to 80 ps after an
    edge, so a sample there reads a settled level: at 2 GHz 1/8 is 62.5 ps, so the short form reads
    3/8, 5/8 and 7/8; codes decoded at each sample, which fails on a bit between the rails)."""
    t_ref = 1 / fref
    inst = np.array([t + k * t_ref / 8 for t in cycle_times for k in eighths])
    inst = inst[inst <= w["time"][-1]]

    def at(name):
        return m.sample_at(w["time"], w[name], inst)

    def code(prefix, n):
        return m.decode_code(np.array([at(f"v({prefix}{k})") for k in range(n - 1, -1, -1)]), vdd)
    return {"time": inst, "en": at("v(en)"), "inj_en": at("v(inj_en)"), "lock": at("v(l_lock)"),
            "cal_fail": at("v(l_calf)"), "band": code("b", NB), "dac": code("d", ND)}


def parse_args(argv):
    """[short] [CORNER]: (short, corner). CORNER from $CORNER when not given, tt by default."""
    args = list(argv)
    short = bool(args) and args[0] == "short"
    if short:
        args = args[1:]
    if len(args) > 1:
        raise BenchError(f"usage: selftest.py [short] [CORNER], not {' '.join(argv)!r}")
    corner = args[0] if args else os.environ.get("CORNER", "tt")
    if corner not in BIAS_WAIT:
        raise BenchError(f"no settings for corner {corner!r} (tt, ss, ff)")
    return short, corner


def main():
    short, corner = parse_args(sys.argv[1:])
    cfg = SHORT if short else FULL
    fref, bias_wait = cfg["fref"], cfg["bias_wait"][corner]
    import header as hdr
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    vdd = {c["name"]: c for c in limits["corner"]}[corner]["vdd"]
    tag = f"short_{corner}" if short else corner
    run = ROOT / "build" / "selftest" / tag
    run.mkdir(parents=True, exist_ok=True)
    netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in (SHORT_LEAVES if short else loop.LEAVES))
    env = os.environ.copy()
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    env["SPICE_USERINIT_DIR"] = str(run)
    loop.check_interface()
    kitcells.extract(SHORT_KIT if short else loop.KIT, run / "kit_cells.sp")
    model_file, model_name = build_logic(run, corner, cfg, f"selftest_{tag}")
    n_est = estimate_cycles(bias_wait, cfg["srch_win"], cfg["settle"], cfg["fine_bits"])
    max_cycles = n_est + cfg["hold_cycles"] + 2
    if os.environ.get("SELFTEST_MAX_CYCLES"):  # design aid: a shorter run (it cannot pass)
        max_cycles = int(os.environ["SELFTEST_MAX_CYCLES"])
    t_stop = REF_DELAY_PS * 1e-12 + max_cycles / fref
    step_ps = cfg["max_step_ps"][corner]
    if short:
        text, _ = short_deck_text(run, hdr.header(corner), netlist, model_file, model_name, vdd, corner, t_stop,
                                  step_ps, fref)
    else:
        text, _ = deck_text(run, hdr.header(corner), netlist, model_file, model_name, vdd, corner, t_stop, step_ps)
    deck = run / "selftest.sp"
    deck.write_text(text)
    print(f"selftest bench{' (short form)' if short else ''}: corner {corner}, fref {fref / 1e9:g} GHz, about {n_est} "
          f"reference cycles to FAIL by the sequencer's budget, transient of {max_cycles} cycles ({t_stop * 1e9:.1f} ns) "
          f"at {step_ps} ps", flush=True)
    analyse_only = os.environ.get("SELFTEST_ANALYSE_ONLY") == "1"  # design aid: re-read the last run
    before = os.times()
    if not analyse_only:
        proc = loop.run_ngspice(deck, run / "selftest.log", env, prefix="selftest: cycle")
    after = os.times()
    ng_minutes = (after.children_user + after.children_system - before.children_user - before.children_system) / 60
    log = (run / "selftest.log").read_text(errors="replace")
    (run / "loop.log").write_text(log)  # loop.check_log reads loop.log
    try:
        trace = parse_trace(log)
        seq = state_sequence([c[1] & 0xF for c in trace["cycles"]])
        print("state_sequence_seen = " + "-".join(STATE_NAMES.get(s, str(s)) for s in seq), flush=True)
    except m.MeasureError as err:
        print(f"selftest bench: no trace: {err}", file=sys.stderr)
        trace = None
    print(f"ngspice_cpu_minutes = {ng_minutes:.2f}")
    loop.check_log(run, 0 if analyse_only else proc.returncode)
    if trace is None:
        raise BenchError("the logic's trace is missing or garbled")
    w = m.read_wrdata(run / "waves.txt")
    if abs(float(w["time"][-1]) - t_stop) > 1e-11:
        raise BenchError(f"the transient ended at {w['time'][-1] * 1e9:.3f} ns, not {t_stop * 1e9:.3f} ns")
    pins = pins_from_waves(w, vdd, [c[0] for c in trace["cycles"]], fref, cfg["sample_eighths"])
    figures = end_state(trace["cycles"], pins, vdd, side="above", fine_bits=cfg["fine_bits"],
                        hold_min=cfg["hold_min"], lock_wave=w["v(l_lock)"])
    div8 = m.crossings(w["time"], w["v(div8)"], vdd / 2, hysteresis=0.1 * vdd)
    if short:  # stage 0's differential output (no output buffer in the short deck)
        clk = ring_edges_differential(w["time"], w["v(xip.p0)"], w["v(xip.n0)"], vdd)
    else:
        clk = m.crossings(w["time"], w["v(clk_i)"], vdd / 2, hysteresis=0.1 * vdd)
    win, rows = window_checks(trace["windows"], div8, clk, fref, srch_win=cfg["srch_win"], fail_tol=cfg["fail_tol"],
                              fine_bits=cfg["fine_bits"], max_step=step_ps * 1e-12, min_edges=cfg["min_edges"])
    figures |= win
    for k, r in enumerate(rows):
        print(f"window {k}: band {r['band']} dac {r['dac']} count {r['count']} edges_wave {r['edges_wave']} "
              f"f_ring {r['f_ring_ghz']:.4f} GHz count_from_f {r['count_from_f']:.2f} kept {r['kept']} "
              f"drift {r['drift_pct']:.3f} %")
    figures["selftest_ok"] = selftest_ok(figures)
    figures |= {"cycles_traced": len(trace["cycles"]), "cycles_estimated_to_fail": n_est, "max_step_ps": step_ps,
                "bias_wait": bias_wait, "srch_win": cfg["srch_win"], "settle": cfg["settle"],
                "fine_bits": cfg["fine_bits"], "fail_tol": cfg["fail_tol"], "fref_ghz": fref / 1e9,
                "short_form": int(short)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(cost_line())
    if not figures["selftest_ok"]:
        raise BenchError("a condition of the end state or of the search's soundness is unmet (see the figures)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, m.MeasureError, FileNotFoundError, KeyError) as error:
        print(f"selftest bench failed: {error}", file=sys.stderr)
        print(cost_line())
        sys.exit(1)
