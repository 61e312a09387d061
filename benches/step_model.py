#!/usr/bin/env python3
"""The model's side of the reference phase step: the blocks that a noiseless step depends on,
measured on transistors at the corner, the model's parameter file, model/run_step.sh, and the
comparison with the transistor loop's response (the specification's model agreement row).

model_step(run_dir, header_text, netlist_text, vdd, fref, corner_env, band, dac, trim, step_ps,
transistor_phase_ps, locked_delay_ps=None, blocks=None) is called by the loop bench with its own
header, netlist, corner and the band, DAC code (the one the transistor loop held before the step)
and trim of its run, and the loop's response (loop.json "step": phase_ps, k = 0 the first stepped
reference edge). It works in its own subfolder, run_dir/step_model, one ngspice process at a time.
To run the transistor part beside the loop's own transient, call measure_step_blocks (at the
preset code) first and pass what it returns as blocks; the model's run (a second) then starts from
the held code.

What it simulates (schematic; decks from benches/blockmeas.py's Decks, built from the header, the
netlist and the levels above the leaves copied into the subfolder):
- ring tuning about the loop's band and code: the free-running ring (its taps' load, the pulse held
  at vss) at codes dac - KDAC_HALF and dac + KDAC_HALF, 4.5 ns each (blockmeas.free_run): Kdac;
- the injected ring (pulse_gen behind the macro's kit AND2, the real detectors on stages 0 and 2,
  the kit XOR, and the real d2s_buf of clk_i and clk_ib on stage 0 in place of their dummies, each
  into a kit INVx4 as in the loop bench) at the loop's band, code and trim, twice, at the loop bench's 50.3 steps a period:
  - first with the reference held low but for one edge at the end (the ring runs free in the
    very circuit of the second run: its edges and the drift of its period, its mean frequency over
    the last half, f_free, and pulse_gen's delay from the ref pin and width from the one edge);
  - then INJ_PULSES reference edges, INJ_SPACING ring periods apart (10, not the loop's 16: the
    pull's own transient has died out 5 periods after a pulse and each fit keeps 4 edges a
    stretch, at 5/8 of the cost), moved so that the ring's error ramps from the late side
    (INJ_LATE_PS) across both nulls and out to INJ_PAST_STEP_PS beyond the step's first error: the
    error and pull at each pulse (blockmeas.injection_pulls) give beta_early, beta_late and the
    injection's null (blockmeas.beta_fit, from the pulses between the lock point and the step's
    first error and every pulse on the other side: the early pull is not linear, it falls off
    beyond about 20 ps), the decisions the detector's null (blockmeas.detector_null). A beta
    above 1 (a pull past the null) is written as 1, the model's limit, and logged;
  - in the same run, the clk_i and clk_ib edge that the loop bench reads (the first after each
    reference edge), its shift from the line of edges before the pulse against the ring's pull:
    d0 + a c, a the share of that cycle's pull the reading shows (probe_fraction, over the pulses
    on the step's side). The model's clk_i edge sits at the pulse, so its own reading shows all or
    none of it; the comparison reads the model where the transistors' edge sits (below).
- The detector offset is measured at the loop's own trim code; the parameter file gives it for code
  16 with a placeholder trim gain (TRIM_GAIN_PS), which cancels at the loop's code: the model
  settles at bb_offset_ps + trim_ps_per_lsb (trim - 16), the offset measured at that code.
Left out, since a noiseless step does not depend on them: the ISF run and .noise (the model's
detector noise bb_sigma_ps is 0: the transistor loop is noiseless), the bias settling from en (the
model's step starts from the presets; placeholder BIAS_SETTLE_NS), pulse_gen's trim gain (above),
the duty cycles and the duty detector's thresholds (design values, as benches/model.py writes
them), and every band but the loop's (placeholder frequencies, BAND_RATIO a band; the step mode
starts from the presets with no band search and fails rather than leave the band).

The lock band in the parameter file is the straight line through f_free at the loop's code with the
measured Kdac, at codes 0, 512 and 1023, so that the model's piecewise-linear tuning has the
measured slope about the code (its absolute frequency only moves the code the model settles at).

Sign and alignment (checked in both codes): the loop bench (benches/loop.py) steps the reference by
+STEP_UI of an output period (the second source later) and measure.step_response gives, from the
first reference edge after its step flag (k = 0, the stepped edge, whose period measure_loop checks
against the step), the delay from reference edge k to the next rising clk_i edge less the locked
delay, wrapped: about -S right after a step of +S, before the pulse has acted, negative for an
output early against the reference. model/tb_model.sv's step mode calls step_phase (+S: the next
rising edge later) a quarter period after a reference edge, so the next edge (k = 0) is the stepped
one; for each k it prints that same delay less its mean over 64 cycles before the step (`k
phase_ps`) and the ring's timing error just before pulse k less its mean before the step (`pre k
e_ps`, negative: the ring early), both starting near -S. check_pre_pulse fails unless the model's
error before pulse 0 lies within PRE_PULSE_TOL of -S (a flipped sign, or a step one cycle off).
The transistors' clk_i edge (the d2s_buf's output, about 40 to 46 ps after the injected crossing)
shows a fraction a of the pulse just before it; the model is read there: pre[k] + a (pre[k+1] -
pre[k]) (at_probe; exact for the model's whole pull at the pulse, since the phase after pulse k is
the error before pulse k + 1 less the cycle's drift, and both sides of the difference carry the
same drift). The loop locks on either of the ring's two crossings (the switch shorts both alike);
on the other one its clk_i edge sits half a period later, as clk_ib's in the injection run. The
loop's locked delay picks the case (pick_probe); without it both are compared and the larger
error is the figure. The model's printed phase, as it is, is compared too (step_error_printed_pct).

Standalone (outside the sign-off command):
    python3 benches/step_model.py CORNER --loop-json PATH [--band B --dac D --trim T]
        [--locked-delay-ps D]
measures at the corner in build/step_model/CORNER with benches/header.py and the leaves of ip/, and
compares the model's step with the response in the loop bench's loop.json (band, trim and the DAC
code before the step are read from it unless given).
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import blockmeas as bm  # noqa: E402
import measure as m  # noqa: E402

LEAVES = ["ring_cell", "band_bank", "tail_dac", "replica_bias", "inj_switch",
          "pulse_gen", "bbpd", "d2s_buf", "div2", "dcd"]
KIT = ["INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_L", "AND2x2_ASAP7_75t_L"]
N_MULT = 16
SUBDIR = "step_model"
TRIM_GAIN_PS = 0.5      # placeholder trim gain (ps/LSB): it cancels at the loop's trim code (below)
KDAC_HALF = 16          # the two Kdac runs sit this many LSB either side of the loop's code
INJ_DENSE = 6           # injection pulses across the nulls ...
INJ_FAR = 3             # ... and out to the step's first error
INJ_PULSES = INJ_DENSE + INJ_FAR
INJ_FIRST = 4.0e-9      # the first pulse (s): the ring's period drifts fastest before it
STEPS_INJ = 50.3        # time steps an output period in the injection runs (the loop bench's 50.3)
INJ_LATE_PS = 16.0      # the ramp's late end (the injection's null may lie some ps late) ...
INJ_EDGE_PS = 10.0      # ... and its dense part's early end
INJ_PAST_STEP_PS = 6.0  # ... and this far beyond the step's first error
INJ_BETA_GUESS = 0.3    # the pull assumed when aiming (the errors reached are measured)
INJ_SPACING = 10        # ring periods from one pulse to the next (the loop's 16: see the docstring)
FREE_FROM = 0.5         # f_free: the mean over the pre-run's last half
STEP_SIGN_TOL = 0.6     # the model's k = 0 must lie within this share of |S| of -S (sign and alignment)
PRE_PULSE_TOL = 0.1     # the model's k = 0 after a step of +S: within this share of S of -S
MIN_CYCLES = 4          # a transistor response shorter than this fails
SETTLE_FRAC = 0.05      # the comparison runs until both responses have settled within 5 % of the step ...
SETTLE_TAIL = 2         # ... the transistors' with at least this many of its last cycles inside
BIAS_SETTLE_NS = 30.0   # placeholder: the model's start delay after en (not measured here)
BAND_RATIO = 1.03       # placeholder: each band's frequencies this factor below the band before
DESIGN_VALUES = {"duty_pct_0": 50.0, "duty_pct_1": 50.0, "duty_pct_2": 50.0, "duty_pct_3": 50.0,
                 "dcd_hi_pct": 55.0, "dcd_lo_pct": 45.0, "seed": 1}
PROBES = ("clk_i", "clk_ib")  # clk_ib's reading in the injection run is clk_i's when locked on the other crossing


class StepModelError(RuntimeError):
    """A measurement, the model run or the comparison failed."""


# ----------------------------------------------------------------------------------------------
# pure parts (tests/test_step_model.py)
# ----------------------------------------------------------------------------------------------

def ramp_aims(step_ps, dense=INJ_DENSE, far=INJ_FAR):
    """The errors (ps) that the injection run aims at, late side first: `dense` aims from
    INJ_LATE_PS down to -INJ_EDGE_PS (the detector's and the injection's nulls lie there), then
    `far` more out to INJ_PAST_STEP_PS beyond the first error of a step of step_ps on the step's
    side (about -S: after a step of +S, the reference later, the ring is early)."""
    if not math.isfinite(step_ps) or step_ps == 0:
        raise StepModelError("ramp_aims: the step must be a finite, non-zero number of ps")
    hi, lo = INJ_LATE_PS, -INJ_EDGE_PS
    core = np.linspace(hi, lo, dense)
    if step_ps > 0:
        reach = -step_ps - INJ_PAST_STEP_PS
        if reach >= lo:
            return np.linspace(hi, lo, dense + far)
        return np.concatenate([core, np.linspace(lo, reach, far + 1)[1:]])
    reach = -step_ps + INJ_PAST_STEP_PS
    if reach <= hi:
        return np.linspace(hi, lo, dense + far)
    return np.concatenate([np.linspace(reach, hi, far + 1)[:-1], core])


def fit_window(e, e_det_null, step_ps, past_ps=INJ_PAST_STEP_PS):
    """The pulses of the beta fit (a bool a pulse): the errors e (s) from the lock point (the
    detector's null e_det_null) out to the step's first error, e_det_null - step, and past_ps
    beyond it, on the step's side, and every pulse on the other side. step_ps positive (the
    reference later): the ring's first error is early, so the window reaches down."""
    e = np.asarray(e, float)
    first = e_det_null - step_ps * 1e-12
    if step_ps > 0:
        return e >= first - past_ps * 1e-12
    return e <= first + past_ps * 1e-12


def band_lines(nb, nd, band, code, f_code, kdac):
    """{band: (f_lo, f_mid, f_hi)} for the parameter file: the measured band as the straight line
    f_code + kdac (c - code) at c = 0, 2^(nd-1), 2^nd - 1; every other band a placeholder, the same
    line scaled by BAND_RATIO ** (band - k) (band code up = frequency down)."""
    if not (kdac > 0 and math.isfinite(kdac) and f_code > 0 and math.isfinite(f_code)):
        raise StepModelError(f"band_lines: Kdac {kdac!r} Hz/LSB and f {f_code!r} Hz must be positive")
    if not 0 <= band < 2 ** nb or not 0 <= code < 2 ** nd:
        raise StepModelError(f"band_lines: band {band} or code {code} outside the buses")
    codes = (0, 2 ** (nd - 1), 2 ** nd - 1)
    line = [f_code + kdac * (c - code) for c in codes]
    if line[0] <= 0:
        raise StepModelError("band_lines: the line through the measured code reaches 0 Hz at code 0")
    return {k: tuple(f * BAND_RATIO ** (band - k) for f in line) for k in range(2 ** nb)}


# The pull's bound in the step model's file: 0.5 of a period, the widest the model takes (no bound
# inside a lock point's reach). The reference step (STEP_UI 0.1 of a period) and the settled lock
# stay inside the linear pull (at beta 0.5, 0.05 of a period a pulse, under the model bench's
# measured bounds: the hold range, benches/blockmeas.py hold_range), so the step response does not
# depend on it; the model bench's file carries the measured bound for the cold start.
PULL_MAX_UI = 0.5


def param_text(fref, nb, nd, table, beta_early, beta_late, bb_offset_ps, trim_ps_per_lsb):
    """The model's parameter file (model/ilcm_analog_model.sv's format), with bb_sigma_ps 0 and the
    pull unbounded (PULL_MAX_UI)."""
    lines = [f"fref_hz {fref:.9g}", f"nb {nb}", f"nd {nd}"]
    for k in range(2 ** nb):
        lo, mid, hi = table[k]
        lines += [f"f_b{k}_lo_hz {lo:.9g}", f"f_b{k}_mid_hz {mid:.9g}", f"f_b{k}_hi_hz {hi:.9g}"]
    lines += [f"beta_early {beta_early:.6g}", f"beta_late {beta_late:.6g}", f"pull_max_early_ui {PULL_MAX_UI:g}",
              f"pull_max_late_ui {PULL_MAX_UI:g}",
              f"bb_offset_ps {bb_offset_ps:.6g}", f"trim_ps_per_lsb {trim_ps_per_lsb:.6g}",
              "bb_sigma_ps 0", f"bias_settle_ns {BIAS_SETTLE_NS:g}"]
    lines += [f"{k} {v}" for k, v in DESIGN_VALUES.items()]
    for ln in lines:
        if not math.isfinite(float(ln.split()[1])):
            raise StepModelError(f"parameter {ln.split()[0]} is not finite")
    return "\n".join(lines) + "\n"


def step_params(fref, table, figures):
    """param_text from the block figures in SI units (bb_offset in s, trim_s_per_lsb in s/LSB)."""
    return param_text(fref, figures["nb"], figures["nd"], table, figures["beta_early"], figures["beta_late"],
                      figures["bb_offset"] * 1e12, figures["trim_s_per_lsb"] * 1e12)


def parse_run_step(text):
    """The model's response from model/run_step.sh's output: the `k phase_ps` lines
    (measure.parse_step_lines), the `pre k e_ps` lines (the ring's error before each pulse, one for
    each k, in order), and the settling and lock lines, which must be there once each.
    Returns (phase, pre, settled cycles)."""
    response = m.parse_step_lines(text)
    pre = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "pre":
            continue
        try:
            if len(words) != 3:
                raise ValueError
            k, value = int(words[1]), float(words[2])
        except ValueError:
            raise StepModelError(f"run_step.sh: not a `pre k e_ps` line: {line!r}") from None
        if k != len(pre) or not math.isfinite(value):
            raise StepModelError(f"run_step.sh: `pre` line {line!r} out of order or not finite")
        pre.append(value)
    if len(pre) != response.size:
        raise StepModelError(f"run_step.sh: {len(pre)} `pre` lines for {response.size} `k phase_ps` lines")
    settled = re.findall(r"(?m)^step_settled_cycles = (\d+)$", text)
    lock = re.findall(r"(?m)^step_lock = ([01])$", text)
    if len(settled) != 1 or len(lock) != 1:
        raise StepModelError("run_step.sh: no single step_settled_cycles and step_lock line")
    if lock[0] != "1":
        raise StepModelError("run_step.sh: the model lost its lock flag during the step")
    return response, np.array(pre), int(settled[0])


def compare(transistor_ps, model_ps, step_ps):
    """step_error_pct of the two responses, both k = 0 at the first stepped reference edge, in ps,
    negative when the output is early against the reference. Fails on a transistor response
    shorter than MIN_CYCLES, a model response shorter than the transistor's (the comparison runs
    over every cycle the transistors hold), and on a model response whose k = 0 is not near -S (a
    flipped sign or a misaligned step)."""
    a = np.asarray(transistor_ps, float)
    b = np.asarray(model_ps, float)
    if a.ndim != 1 or b.ndim != 1:
        raise StepModelError("compare: the responses must be lists of numbers")
    if a.size < MIN_CYCLES:
        raise StepModelError(f"compare: the transistor response holds {a.size} cycles, at least {MIN_CYCLES} needed")
    if b.size < a.size:
        raise StepModelError(f"compare: the model response holds {b.size} cycles, fewer than the transistors' {a.size}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise StepModelError("compare: a response holds values that are not finite")
    if not (math.isfinite(step_ps) and step_ps != 0):
        raise StepModelError("compare: the step must be a finite, non-zero number of ps")
    if abs(b[0] + step_ps) > STEP_SIGN_TOL * abs(step_ps):
        raise StepModelError(f"compare: the model's k = 0 reads {b[0]:.2f} ps, not about {-step_ps:.2f} ps "
                             "(a step of +S ps, the reference later, reads -S first)")
    return m.step_error_pct(a, b[:a.size], step_ps)


def settled_from(response_ps, step_ps, tail=1, frac=SETTLE_FRAC):
    """First k from which |response| stays within frac of |step| to the response's end; None when
    any of its last `tail` values lies outside (the response has not settled within what it holds)."""
    r = np.asarray(response_ps, float)
    if r.ndim != 1 or r.size == 0 or not np.all(np.isfinite(r)):
        raise StepModelError("settled_from: the response must be a non-empty list of finite numbers")
    if not (math.isfinite(step_ps) and step_ps != 0) or tail < 1:
        raise StepModelError("settled_from: the step must be a finite, non-zero number of ps, the tail at least 1")
    ok = np.abs(r) <= frac * abs(step_ps)
    if r.size < tail or not ok[-tail:].all():
        return None
    bad = np.nonzero(~ok)[0]
    return int(bad[-1] + 1) if bad.size else 0


def coverage(transistor_ps, model_ps, step_ps, wander_ps=0.0):
    """What the comparison covers: (k_t, k_m), the cycles from which the transistors' response (its
    last SETTLE_TAIL values inside) and the model's (the whole rest of its run, which goes on past
    its own settling) stay within SETTLE_FRAC of the step. Fails unless both have settled and the
    transistor response reaches k = max(k_t, k_m): the comparison then holds every cycle until both
    responses have settled, not only the first ones, where the injection alone acts. wander_ps: the
    transistor loop's own wander before the step (the largest distance of the lock window's delays
    from their median, which is the response's zero); the transistors' band is the larger of
    SETTLE_FRAC of the step and 1.25 times it, the rule the model's step mode applies to its own
    wander (model/tb_model.sv), since a loop that has settled back into its limit cycle has settled."""
    a = np.asarray(transistor_ps, float)
    if not (math.isfinite(wander_ps) and wander_ps >= 0):
        raise StepModelError(f"coverage: the loop's wander {wander_ps!r} ps must be a finite number >= 0")
    frac_t = max(SETTLE_FRAC, 1.25 * wander_ps / abs(step_ps)) if math.isfinite(step_ps) and step_ps else SETTLE_FRAC
    k_t = settled_from(a, step_ps, tail=SETTLE_TAIL, frac=frac_t)
    if k_t is None:
        raise StepModelError(f"the transistors' step response has not settled within {100 * SETTLE_FRAC:g} % of the "
                             f"step in its {a.size} cycles (its last {SETTLE_TAIL} must be inside): run more cycles "
                             "after the step")
    k_m = settled_from(model_ps, step_ps)
    if k_m is None:
        raise StepModelError(f"the model's step response ends outside {100 * SETTLE_FRAC:g} % of the step")
    if a.size < max(k_t, k_m) + 1:
        raise StepModelError(f"the transistors' response holds k = 0 .. {a.size - 1}, the model settles within "
                             f"{100 * SETTLE_FRAC:g} % of the step only at k = {k_m}: run more cycles after the step")
    return k_t, k_m


def check_pre_pulse(pre, step_ps):
    """The model's error before each pulse (run_step.sh's `pre` lines), k = 0 at the first stepped
    reference edge: right after a step of S ps (positive: the reference later, so the ring early)
    it reads -S, checked within PRE_PULSE_TOL of |S| (a flipped sign or a step one cycle off fails)."""
    p = np.asarray(pre, float)
    if p.ndim != 1 or p.size < 2 or not np.all(np.isfinite(p)):
        raise StepModelError("check_pre_pulse: the model's response must hold at least 2 finite values")
    if not (math.isfinite(step_ps) and step_ps != 0):
        raise StepModelError("check_pre_pulse: the step must be a finite, non-zero number of ps")
    if abs(p[0] + step_ps) > PRE_PULSE_TOL * abs(step_ps):
        raise StepModelError(f"check_pre_pulse: the model's error before pulse 0 is {p[0]:.2f} ps, not "
                             f"about {-step_ps:.2f} ps")
    return p


def at_probe(pre, fraction):
    """The model read where the transistors' clk_i edge sits: an edge that shows `fraction` of the
    pulse just before it reads pre[k] + fraction (pre[k + 1] - pre[k]) (the model's pull is whole
    at the pulse, and pre[k + 1] is the phase after pulse k). One value fewer than pre."""
    pre = np.asarray(pre, float)
    if not (math.isfinite(fraction) and -0.5 <= fraction <= 2.0):
        raise StepModelError(f"at_probe: a fraction of {fraction!r} of the pull is not a reading of the pulse")
    return pre[:-1] + fraction * (pre[1:] - pre[:-1])


def pick_probe(probes, locked_delay_ps, t_out_ps):
    """The probe case whose reading delay (median over the injection run's pulses) lies nearest the
    transistor loop's locked delay, modulo an output period; None: every case (the worst is taken)."""
    if locked_delay_ps is None:
        return list(probes)
    if not math.isfinite(locked_delay_ps):
        raise StepModelError("pick_probe: the locked delay is not finite")
    dist = {}
    for name, pr in probes.items():
        d = (float(np.median(pr["read_delay_ps"])) - locked_delay_ps) % t_out_ps
        dist[name] = min(d, t_out_ps - d)
    return [min(dist, key=dist.get)]


def local_period(rising):
    """A function t -> the ring's period about t, from free-running rising edges: the mean of the
    8 periods about each edge, interpolated (the bias still settles, so the period drifts)."""
    r = np.asarray(rising, float)
    if r.size < 20:
        raise StepModelError(f"local_period: {r.size} rising edges, at least 20 needed")
    p = np.diff(r)
    if np.any(p <= 0) or np.max(p) > 1.5 * np.median(p) or np.min(p) < 0.5 * np.median(p):
        raise StepModelError("local_period: an edge is missing or doubled in the free run")
    smooth = np.convolve(p, np.ones(8) / 8, mode="valid")
    t_mid = 0.5 * (r[:-1] + r[1:])
    t_s = np.convolve(t_mid, np.ones(8) / 8, mode="valid")
    return lambda t: float(np.interp(t, t_s, smooth))


def probe_fraction(read_edges, clk_edges, pulses, pulls, t_period, use=None):
    """How much of a pulse the loop bench's reading shows: for each pulse, the shift of the clk edge
    read (the first after that cycle's reference edge) from the line of clk edges before the pulse
    (the stretch's fit, extrapolated), against the ring's pull c of that pulse, as a straight line
    shift = d0 + fraction c by least squares over the pulses where `use` is true (all when None).
    d0 is what the pulse does to the reading edge whatever its pull (the switch on the stage that
    clk_i's buffer reads); it is the same in the locked cycles and the stepped ones, so the loop's
    phase, taken against its locked delay, keeps only fraction c. Fails with fewer than 3 pulses
    used or pulls that do not differ. Returns (fraction, d0 (s), shifts (s), residual rms (s))."""
    pulses = np.asarray(pulses, float)
    pulls = np.asarray(pulls, float)
    clk_edges = np.asarray(clk_edges, float)
    read_edges = np.asarray(read_edges, float)
    use = np.ones(pulses.size, bool) if use is None else np.asarray(use, bool)
    if not (read_edges.size == pulls.size == use.size == pulses.size):
        raise StepModelError("probe_fraction: one read edge, one pull and one flag a pulse are needed")
    clk_edges = clk_edges[clk_edges >= pulses[0] - 8 * t_period]  # the start's own settling left out
    shifts = []
    for (k, fit, s), t_read in zip(bm.local_fits(clk_edges, pulses, 5.0 * t_period, 1.0 * t_period,
                                                 order=2, reach=1), read_edges):
        n = bm.nearest_index(fit, s, t_read)
        shifts.append(t_read - float(fit["at"](s, n)))
    shifts = np.array(shifts)
    x, y = pulls[use], shifts[use]
    if x.size < 3 or np.ptp(x) <= 0:
        raise StepModelError(f"probe_fraction: {x.size} pulses with distinct pulls, at least 3 needed")
    a = np.vstack([np.ones_like(x), x]).T
    (d0, frac), *_ = np.linalg.lstsq(a, y, rcond=None)
    rms = float(np.sqrt(np.mean((y - a @ [d0, frac]) ** 2)))
    return float(frac), float(d0), shifts, rms


# ----------------------------------------------------------------------------------------------
# decks and runs
# ----------------------------------------------------------------------------------------------

# The output buffers that the injection deck makes real: (the tap it replaces in blockmeas' taps,
# inp, inn, output). clk_i, clk_ib on stage 0 here; the quadrature bench adds clk_q, clk_qb on stage 2.
BUFFERS_I = (("xoda0", "p0", "n0", "clk_i"), ("xodb0", "n0", "p0", "clk_ib"))


def inj_deck(dk, band, code, ref_edges, t_ref, t_stop, step, trim_code, name, buffers=BUFFERS_I, saves=()):
    """blockmeas' injected ring with the real d2s_buf of each of `buffers` (by default clk_i from
    (p0, n0) and clk_ib from (n0, p0) on stage 0) instead of its dummy, each into a kit INVx4 (the
    forwarded-clock driver's input), the reference into pulse_gen through the macro's kit AND2 (as
    in ilcm_analog), and the reference pin and every buffer output saved (and `saves`). No
    reference edges: the reference held low (a free run of the same circuit)."""
    lines = dk._common(band, code, f"injected ring with clk_i, band {band} code {code} trim {trim_code}")
    if ref_edges:
        lines += dk.ref_source(ref_edges, t_ref)
    else:
        lines += ["Vref refs 0 0", "Xr1 0 vdd refs refb INVx2_ASAP7_75t_L", "Xr2 0 vdd refb ref INVx2_ASAP7_75t_L",
                  "Cw_refb refb 0 {cwire*cscale}", "Cw_ref ref 0 {cwire*cscale}"]
    # the reference reaches pulse_gen through the macro's inj_en gate (its kit AND2, inj_en high)
    lines += dk.trim_lines(trim_code) + dk.gated_pulse_gen()
    taps = dk._taps(real_bbpd=True)
    d2s_ports, _ = bm.subckt(dk.netlist, "d2s_buf")
    real = []
    for inst, inp, inn, out in buffers:
        hits = [ln for ln in taps if ln.split()[0] == inst]
        if len(hits) != 1:
            raise StepModelError(f"injection deck: the tap {inst} is not in blockmeas' taps")
        taps.remove(hits[0])
        nets = {"inp": inp, "inn": inn, "out": out, "vdd": "vdd", "vss": "0"}
        real += [f"x{out} {bm.connect(d2s_ports, nets, 'd2s_buf')} d2s_buf wmult={dk.wmult}",
                 f"Xl_{out} 0 vdd {out} y_{out} INVx4_ASAP7_75t_L", f"Cw_y_{out} y_{out} 0 {{cwire*cscale}}"]
    lines += taps + real
    nets = {"a": "q0", "b": "q2", "y": "bb", "vdd": "vdd", "vss": "0"}
    lines += [f"xbbx {bm.connect(dk.xor_ports, nets, 'xor2_kit')} xor2_kit",
              "Xbbl 0 vdd bb bbl INVx2_ASAP7_75t_L", "Cw_bbl bbl 0 {cwire*cscale}"]
    saves = ["v(p0)", "v(n0)", "v(pulse)", "v(bb)", "v(clk_bb)", "v(ref)"] + [f"v({b[3]})" for b in buffers] + list(saves)
    return "\n".join(lines + dk._tail(t_stop, step, saves, name=name)) + "\n"


def measure(folder, header, netlist, vdd, fref, env, band, dac, trim_code, step_ps, log=print):
    """Every transistor measurement of the model's step at one corner, in folder (one ngspice run at
    a time). Returns (figures, cost)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    import kitcells
    kitcells.extract(KIT, folder / "kit_cells.sp")
    dk = bm.Decks(folder, header, netlist, vdd, fref)
    cost = bm.Cost()
    nd, nb, nt = dk.nd, dk.nb, dk.nt
    if not (0 <= band < 2 ** nb and 0 <= dac < 2 ** nd and 0 <= trim_code < 2 ** max(nt, 1)):
        raise StepModelError(f"band {band}, code {dac} or trim {trim_code} outside the macro's buses")
    out = {"nb": nb, "nd": nd, "nt": nt, "fref_hz": fref, "band": band, "code": dac, "trim": trim_code,
           "step_ps": step_ps}
    # --- Kdac about the loop's code
    fk = {}

    def freq_at(c):
        _, rise, _ = bm.free_run(dk, folder, env, cost, band, c, f"f_b{band}_c{c}")
        fk[c] = bm.frequency(rise, bm.FREQ_T0)
        log(f"step model: band {band} code {c}: {fk[c] / 1e9:.4f} GHz")
        return fk[c]

    try:
        kdac, (c_lo, c_hi), _ = bm.kdac_between(freq_at, max(0, dac - KDAC_HALF), min(2 ** nd - 1, dac + KDAC_HALF))
    except bm.BenchError as err:
        raise StepModelError(f"band {band}: {err}") from None
    out |= {"kdac_hz_per_lsb": kdac, "kdac_codes": [c_lo, c_hi], "kdac_f": [fk[c_lo], fk[c_hi]]}
    # --- the injected ring: first free (reference held low), then the ramp
    t0_est = 1 / (fk[c_lo] + kdac * (dac - c_lo))
    aims = ramp_aims(step_ps) * 1e-12
    # the free run reaches past the injection run's end (its last pulse and 12 periods), with room
    # for the period's drift (1 %) and the moves
    t_free = INJ_FIRST + (INJ_PULSES - 1) * INJ_SPACING * t0_est * 1.01 + 16 * t0_est
    step = t0_est / STEPS_INJ
    # one reference edge at the free stretch's end: pulse_gen's delay and width in this circuit
    bm.run_ngspice(inj_deck(dk, band, dac, [t_free], 1 / fref, t_free + 0.3e-9, step, trim_code, "free"),
                   folder, "free", env, cost, "injection")
    wf = m.read_wrdata(folder / "free.txt")
    _, rise_f, _ = bm._edges(wf, vdd)
    rise_f = rise_f[(rise_f > 1e-9) & (rise_f < t_free)]
    tf = wf["time"]
    rf = m.crossings(tf, wf["v(ref)"], vdd / 2, True)
    up = m.crossings(tf, wf["v(pulse)"], vdd / 2, True)
    dn = m.crossings(tf, wf["v(pulse)"], vdd / 2, False)
    if rf.size != 1 or up.size != 1 or dn.size != 1 or not rf[0] < up[0] < dn[0]:
        raise StepModelError(f"free run: {rf.size} reference edges, {up.size} pulse rises, {dn.size} falls (one each)")
    out["pulse_delay"] = float(0.5 * (up[0] + dn[0]) - rf[0])
    src_delay = float(0.5 * (up[0] + dn[0]) - t_free)  # from the source's edge: what the aim places
    out["pulse_width"] = float(dn[0] - up[0])
    out["trim_s_per_lsb"] = TRIM_GAIN_PS * 1e-12
    log(f"step model: pulse {out['pulse_delay'] * 1e12:.1f} ps after the ref pin, {out['pulse_width'] * 1e12:.1f} ps "
        f"wide (at vdd/2), trim {trim_code}")
    period = local_period(rise_f)
    late = rise_f[rise_f >= rise_f[0] + FREE_FROM * (rise_f[-1] - rise_f[0])]
    f_free = (late.size - 1) / (late[-1] - late[0])
    t0 = period(INJ_FIRST)
    out |= {"f_free": f_free, "t0": t0}
    log(f"step model: free run of the injection deck: {f_free / 1e9:.4f} GHz over its last half; "
        f"period {period(2e-9) * 1e12:.2f} ps at 2 ns, {t0 * 1e12:.2f} ps at {INJ_FIRST * 1e9:g} ns, "
        f"{period(rise_f[-1]) * 1e12:.2f} ps at the end")
    # the reference edges: the first pulse at the aimed error of the crossing next after INJ_FIRST,
    # then INJ_SPACING local periods apart, moved by (1 - beta_guess) e_k - e_(k+1)
    delay = src_delay
    t_cross = float(rise_f[np.searchsorted(rise_f, INJ_FIRST)])
    r_edges = [t_cross - aims[0] - delay]
    for k in range(1, INJ_PULSES):
        t_mid = r_edges[-1] + delay + 0.5 * INJ_SPACING * t0
        move = (1 - INJ_BETA_GUESS) * aims[k - 1] - aims[k]
        r_edges.append(r_edges[-1] + INJ_SPACING * period(t_mid) + move)
    t_stop_i = r_edges[-1] + delay + 12 * t0
    if t_stop_i > t_free:
        raise StepModelError("the free run ends before the injection run's last pulse")
    bm.run_ngspice(inj_deck(dk, band, dac, r_edges, INJ_SPACING * t0, t_stop_i, step, trim_code, "inj"),
                   folder, "inj", env, cost, "injection")
    wi = m.read_wrdata(folder / "inj.txt")
    ti, ri, fi = bm._edges(wi, vdd)
    tp = bm._pulse_centres(ti, wi["v(pulse)"], vdd)
    if tp.size != INJ_PULSES:
        raise StepModelError(f"injection run: {tp.size} pulses, {INJ_PULSES} expected")
    e, c, rms = bm.injection_pulls(ri, fi, tp, t0)
    bbv = m.sample_at(ti, wi["v(bb)"], np.minimum(tp + 0.6 * INJ_SPACING * t0, ti[-1]))
    if np.any((bbv > 0.3 * vdd) & (bbv < 0.7 * vdd)):
        raise StepModelError("injection run: bb sits between the rails when read")
    bb = (bbv > 0.5 * vdd).astype(int)
    log(f"step model: injection: e {np.round(e * 1e12, 2).tolist()} ps, pull {np.round(c * 1e12, 2).tolist()} ps, "
        f"bb {bb.tolist()} (fit rms {rms * 1e15:.1f} fs)")
    dn = bm.detector_null(e, bb)
    # beta from the pulses whose error lies where the step takes the ring: from the lock point (the
    # detector's null) out to the step's first error and INJ_PAST_STEP_PS beyond, on the step's
    # side, and every pulse on the other side (the pull is not linear in the error: the early side
    # pulls less at large errors, so pulses beyond the step would bias its beta)
    window = fit_window(e, dn["e_null"], step_ps)
    bf = bm.beta_fit(e[window], c[window])
    clamped = [side for side in ("beta_early", "beta_late") if bf[side] > 1.0]
    for side in clamped:  # the model takes beta in (0, 1]: a pull past the null is written as 1
        log(f"step model: {side} {bf[side]:.3f} > 1 (the pull overshoots the null): written as 1")
    off_at_trim = bm.detector_offset(dn["e_null"], bf["e_null"])
    mid = 2 ** (nt - 1)
    bb_offset = off_at_trim - out["trim_s_per_lsb"] * (trim_code - mid)
    out |= {"inj_e": list(e), "inj_pull": list(c), "inj_bb": [int(x) for x in bb], "inj_fit_rms": rms,
            "inj_aims": list(aims), "inj_fit_window": [bool(x) for x in window],
            "beta_early_fit": bf["beta_early"], "beta_late_fit": bf["beta_late"], "beta_clamped": clamped,
            "beta_early": min(bf["beta_early"], 1.0), "beta_late": min(bf["beta_late"], 1.0),
            "e_inj_null": bf["e_null"], "e_det_null": dn["e_null"], "det_null_gap": dn["gap"],
            "det_null_wrong": dn["wrong"], "bb_offset_at_trim": off_at_trim, "bb_offset": bb_offset}
    log(f"step model: beta early {bf['beta_early']:.3f}, late {bf['beta_late']:.3f} ({int(window.sum())} pulses); injection null "
        f"{bf['e_null'] * 1e12:.2f} ps, detector null {dn['e_null'] * 1e12:.2f} ps (+/- {dn['gap'] * 5e11:.2f}); "
        f"offset {off_at_trim * 1e12:.2f} ps at trim {trim_code}, {bb_offset * 1e12:.2f} ps at {mid}")
    # --- where the loop bench's reading sits against the pulse: the first clk_i (and clk_ib, for a
    # ring locked on the other crossing) edge after each reference edge, against the pull
    ref = m.crossings(ti, wi["v(ref)"], vdd / 2, True, 0.1 * vdd)
    if ref.size != INJ_PULSES:
        raise StepModelError(f"injection run: {ref.size} reference edges, {INJ_PULSES} expected")
    for name in PROBES:
        edges = m.crossings(ti, wi[f"v({name})"], vdd / 2, True, 0.1 * vdd)
        read = m.edges_after(ref, edges)
        if np.any(np.isnan(read)):
            raise StepModelError(f"injection run: a reference edge has no {name} edge after it")
        # the fraction over the pulses where the step takes the ring (beta's window on the step's
        # side) and whose read edge comes after the pulse (on the ring's other crossing at tt the
        # locked reading sits at the wrap, a period after the reference edge: near the lock point
        # the edge read may be the one before the pulse, which shows none of it)
        side = window & ((e <= dn["e_null"]) if step_ps > 0 else (e >= dn["e_null"])) & (read > tp)
        frac, d0, shifts, rms_p = probe_fraction(read, edges, tp, c, t0, use=side)
        out[f"probe_{name}"] = {"fraction": frac, "d0_ps": 1e12 * d0, "rms_ps": 1e12 * rms_p,
                                "read_delay_ps": list(1e12 * (read - ref)), "shift_ps": list(1e12 * shifts),
                                "used": [bool(x) for x in side], "pulse_minus_ref_ps": list(1e12 * (tp - ref))}
        log(f"step model: {name}: read {np.round(1e12 * (read - ref), 1).tolist()} ps after the reference edge "
            f"(pulse at {np.round(1e12 * (tp - ref), 1).tolist()}), shifted {np.round(1e12 * shifts, 2).tolist()} ps "
            f"by the pulse: {1e12 * d0:.2f} ps + {frac:.3f} of the pull over {int(side.sum())} pulses "
            f"(rms {1e12 * rms_p:.2f} ps)")
    return out, cost


def run_model(folder, params, step_ps, band, dac, trim_code):
    """bash model/run_step.sh PARAMS STEP BAND DAC TRIM; returns (phase, pre, settled cycles, CPU s)."""
    before = os.times()
    # bounded by count (the model's +max_cycles), not by seconds
    done = subprocess.run(["bash", str(ROOT / "model" / "run_step.sh"), str(params), f"{step_ps:.4f}",
                           str(band), str(dac), str(trim_code)], cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    seconds = (after.children_user + after.children_system - before.children_user - before.children_system)
    (Path(folder) / "run_step.out").write_text(done.stdout + "\n---- stderr\n" + done.stderr)
    if done.returncode:
        raise StepModelError(f"run_step.sh failed (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    response, pre, settled = parse_run_step(done.stdout)
    return response, pre, settled, seconds


def measure_step_blocks(run_dir, header_text, netlist_text, vdd, fref, corner_env, band, dac, trim,
                        step_ps):
    """The transistor part of model_step alone, in run_dir/step_model: what a caller starts beside
    the loop's transient, before the loop's held code is known (dac: the loop's preset code, a few
    LSB from the held one; Kdac and the pulls change little over that). Returns (figures, cost)."""
    folder = Path(run_dir) / SUBDIR
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from its working folder too: the run folder's goes with the runs here
    if (Path(run_dir) / ".spiceinit").is_file() and not (folder / ".spiceinit").is_file():
        shutil.copy(Path(run_dir) / ".spiceinit", folder / ".spiceinit")
    return measure(folder, header_text, netlist_text, vdd, fref, corner_env, int(band), int(dac),
                   int(trim), float(step_ps))


def model_step(run_dir, header_text, netlist_text, vdd, fref, corner_env, band, dac, trim, step_ps,
               transistor_phase_ps, locked_delay_ps=None, blocks=None, wander_ps=0.0):
    """The model's response to the loop's reference step, and its difference from the transistors'.

    run_dir: the loop bench's run folder (this works in run_dir/step_model); header_text,
    netlist_text, vdd, fref, corner_env: the loop bench's; band, dac, trim: the transistor run's
    (dac: the code the loop held before the step); step_ps: the step (ps, positive: the reference
    later); transistor_phase_ps: loop.json "step" phase_ps (k = 0 the first stepped edge);
    locked_delay_ps (optional): the loop's locked delay from the ref pin to the next rising clk_i
    edge (measure.lock_window's delay_ps), which says on which of the ring's two crossings the loop
    locked; without it both are compared and the larger difference is given. blocks (optional):
    what measure_step_blocks returned for this run (started beside the loop's transient); without
    it the blocks are measured here first, at dac. wander_ps: the transistor loop's wander before the
    step (measure.lock_window's wander_ps), which widens the transistors' settling band (coverage).

    The model's printed phase is read where the transistors' clk_i edge sits against the pulse
    (at_probe, with the fraction of the pull that the injection run's clk_i, or clk_ib for the
    other crossing, shows at the loop bench's reading).
    Returns {"step_error_pct", "model_phase_ps" (the model at the transistors' reading, as long as
    their response), "model_printed_ps" (run_step.sh's values, same length), "step_error_printed_pct"
    (the comparison with those), "probe", "probe_cases" ({case: step_error_pct}), "block_minutes"
    (CPU minutes of the transistor runs), "model_minutes" (of the model's build and run),
    "params" (the parameter file), "figures" (the block measurements)}. Raises StepModelError (or
    measure.MeasureError, blockmeas.BenchError) on any failed measurement or model run."""
    transistor = np.asarray(transistor_phase_ps, float)
    if transistor.ndim != 1 or transistor.size < MIN_CYCLES or not np.all(np.isfinite(transistor)):
        raise StepModelError(f"the transistor response must hold at least {MIN_CYCLES} finite values")
    step_ps = float(step_ps)
    folder = Path(run_dir) / SUBDIR
    if blocks is None:
        blocks = measure_step_blocks(run_dir, header_text, netlist_text, vdd, fref, corner_env, band, dac,
                                     trim, step_ps)
    figures, cost = blocks
    if (figures["band"], figures["trim"]) != (int(band), int(trim)) or \
            not math.isclose(figures["step_ps"], step_ps, rel_tol=1e-9, abs_tol=1e-9):
        raise StepModelError(f"the blocks were measured at band {figures['band']}, trim {figures['trim']}, "
                             f"step {figures['step_ps']} ps, not {band}, {trim}, {step_ps}")
    # the lock band: the line through f_free at the code the blocks were measured at
    table = band_lines(figures["nb"], figures["nd"], int(band), int(figures["code"]), figures["f_free"],
                       figures["kdac_hz_per_lsb"])
    params = folder / "model_params_step.txt"
    params.write_text(step_params(fref, table, figures))
    response, pre, settled, seconds = run_model(folder, params, step_ps, int(band), int(dac), int(trim))
    result = compare_cases(transistor, response, pre, step_ps, figures, locked_delay_ps, 1e12 / (N_MULT * fref),
                           wander_ps)
    result |= {"block_minutes": cost.minutes()["total"], "model_minutes": seconds / 60,
               "model_settled_cycles": settled, "params": str(params), "figures": figures}
    (folder / "step_model.json").write_text(json.dumps(result | {"model_printed_all_ps": [float(x) for x in response],
                                                                 "model_pre_all_ps": [float(x) for x in pre],
                                                                 "transistor_phase_ps": list(map(float, transistor)),
                                                                 "cost_minutes": cost.minutes()},
                                                       indent=1, default=float))
    return result


def compare_cases(transistor, response, pre, step_ps, figures, locked_delay_ps, t_out_ps, wander_ps=0.0):
    """The comparison of model_step: the model's error before each pulse read at each probe case's
    fraction (the case the locked delay picks, or both and the larger error), and the printed
    phases as they are."""
    transistor = np.asarray(transistor, float)
    n = transistor.size
    pre = check_pre_pulse(pre, step_ps)
    if pre.size < n + 1:
        raise StepModelError(f"the model's response holds {pre.size} cycles, {n + 1} needed")
    probes = {name: figures[f"probe_{name}"] for name in PROBES}
    cases = {}
    for name in pick_probe(probes, locked_delay_ps, t_out_ps):
        read = at_probe(pre, probes[name]["fraction"])
        cases[name] = (compare(transistor, read, step_ps), read[:n])
    worst = max(cases, key=lambda c: cases[c][0])
    # the comparison must run until both responses have settled (each case's model reading)
    settle = {name: coverage(transistor, at_probe(pre, probes[name]["fraction"]), step_ps, wander_ps)
              for name in cases}
    return {"step_error_pct": cases[worst][0], "model_phase_ps": [float(x) for x in cases[worst][1]],
            "compare_cycles": int(n), "settled_k_transistor": settle[worst][0],
            "settled_k_model": settle[worst][1],
            "probe": worst, "probe_cases": {c: v[0] for c, v in cases.items()},
            "probe_fraction": probes[worst]["fraction"],
            "model_printed_ps": [float(x) for x in np.asarray(response)[:n]],
            "step_error_printed_pct": compare(transistor, response, step_ps)}


# ----------------------------------------------------------------------------------------------
# standalone
# ----------------------------------------------------------------------------------------------

def read_loop_json(path):
    """(step_ps, phase_ps, band, trim, dac before the step) from a loop bench's loop.json."""
    path = Path(path)
    if not path.is_file():
        raise StepModelError(f"no loop.json at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StepModelError(f"{path}: not JSON ({error})") from None
    step = data.get("step")
    if not isinstance(step, dict) or "phase_ps" not in step or "step_ps" not in step:
        raise StepModelError(f"{path}: no step response (\"step\": step_ps, phase_ps)")
    phase = step["phase_ps"]
    k = step.get("k", list(range(len(phase))))
    if list(k) != list(range(len(phase))):
        raise StepModelError(f"{path}: the step's k is not 0 .. {len(phase) - 1}")
    preset = data.get("preset", {})
    codes, index = data.get("codes"), data.get("step_index")
    dac = int(codes[index - 1]) if codes and isinstance(index, int) and 0 < index <= len(codes) else None
    return float(step["step_ps"]), [float(x) for x in phase], preset.get("band"), preset.get("trim"), dac


def main():
    parser = argparse.ArgumentParser(description="the model's side of the reference phase step, standalone")
    parser.add_argument("corner")
    parser.add_argument("--loop-json", required=True, help="a loop bench's loop.json")
    parser.add_argument("--band", type=int)
    parser.add_argument("--dac", type=int)
    parser.add_argument("--trim", type=int)
    parser.add_argument("--locked-delay-ps", type=float, help="the loop's locked delay, ref pin to clk_i")
    args = parser.parse_args()
    import header as hdr
    import tomllib
    step_ps, phase, band, trim_code, dac = read_loop_json(args.loop_json)
    band = args.band if args.band is not None else band
    dac = args.dac if args.dac is not None else dac
    trim_code = args.trim if args.trim is not None else trim_code
    if band is None or dac is None or trim_code is None:
        raise StepModelError("band, DAC code or trim neither in loop.json nor given")
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    spec = {c["name"]: c for c in limits["corner"]}[args.corner]
    run = ROOT / "build" / "step_model" / args.corner
    run.mkdir(parents=True, exist_ok=True)
    (run / SUBDIR).mkdir(exist_ok=True)
    netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in LEAVES)
    env = os.environ.copy()
    (run / SUBDIR / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    env["SPICE_USERINIT_DIR"] = str(run / SUBDIR)
    start = time.time()
    result = model_step(run, hdr.header(args.corner), netlist, spec["vdd"], spec["params"]["fref"], env,
                        band, dac, trim_code, step_ps, phase, locked_delay_ps=args.locked_delay_ps)
    f = result["figures"]
    print(f"step_error_pct = {result['step_error_pct']:.4g}")
    for case, err in result["probe_cases"].items():
        print(f"step_error_{case}_pct = {err:.4g}   (model read as the transistors' {case} edge: "
              f"{f['probe_' + case]['fraction']:.3f} of the pull)")
    print(f"step_error_printed_pct = {result['step_error_printed_pct']:.4g}   (run_step.sh's values as printed)")
    for key in ("kdac_hz_per_lsb", "f_free", "beta_early", "beta_late", "e_inj_null", "e_det_null",
                "bb_offset_at_trim", "pulse_delay", "pulse_width"):
        print(f"{key} = {f[key]:.6g}")
    print(f"block_minutes = {result['block_minutes']:.4g}")
    print(f"model_minutes = {result['model_minutes']:.4g}")
    print(f"wall_minutes = {(time.time() - start) / 60:.4g}")
    print(f"params = {result['params']}")
    pre = json.loads((run / SUBDIR / "step_model.json").read_text())["model_pre_all_ps"]
    for k, (a, b, c, d) in enumerate(zip(phase, result["model_phase_ps"], result["model_printed_ps"], pre)):
        print(f"k {k:2d} transistor {a:9.3f} ps  model read as {result['probe']} {b:9.3f} ps  "
              f"(printed {c:9.3f} ps, before the pulse {d:9.3f} ps)")


if __name__ == "__main__":
    try:
        main()
    except (StepModelError, bm.BenchError, m.MeasureError, FileNotFoundError, KeyError) as error:
        print(f"step model failed: {error}", file=sys.stderr)
        sys.exit(1)
