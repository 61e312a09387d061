#!/usr/bin/env python3
"""Bench "quadrature": the four outputs' quadrature spacing and duty cycle under threshold mismatch.

Rows: quadrature_spacing (figure spacing_err_ps) and duty_cycle (duty_err_pct), each the worst of
32 fixed mismatch seeds before any trim (the specification's section "Block benches under mismatch").

The circuit (schematic; benches/step_model.py inj_deck() on benches/blockmeas.py Decks, the deck of
bench wire2x's lock runs at wmult 1): ring_osc (its injection switch on stage 0, dummy switches on
1 to 3), pulse_gen behind the macro's kit AND2 (inj_en high), the real bbpd on stages 0 and 2 into
the macro's kit XOR, the four real d2s_buf (clk_i from (p0, n0), clk_ib from (n0, p0), clk_q from
(p2, n2), clk_qb from (n2, p2)), each into a kit INVx4_ASAP7_75t_L, and the leaves' own tap input
networks (bbpd_dummy, d2s_dummy, div2_dummy) wherever the macro has a tap whose output this run does
not need (stage 1's divider input and the other stages' taps). ibias 20 uA from a bench PMOS mirror;
band, DAC and trim bits static CMOS levels; the reference a pulse source with 18 ps edges at the
corner's fref through two kit INVx2 into the ref pin. The four duty-cycle detectors on the outputs
and the divider chain are not in the deck.

Mismatch: every transistor of the IP leaves in the deck (ring_osc's leaves, pulse_gen, the bbpd,
the buffers and the tap dummies; ring.mismatch_deck copies each subcircuit once a place, so each
device is its own) gets delvtrand with sigma vt_sigma_2fin x sqrt(2 / nfin), vt_sigma_2fin from
$SIGNOFF_VT_SIGMA_2FIN (15 mV in the specification's corners); the kit cells (AND2, XOR, INVx2,
INVx4) and the bench's mirror have none. Seed s draws its offsets as ring.py's mismatch runs do:
numpy default_rng(s).normal(0, sigmas), one draw a device in deck order; seeds 1 to 32, and seed 0
the nominal run (no offsets) beside them. ASAP7 has no statistical models: the bench loops over
the fixed seeds itself, in one ngspice process a pass (alterparam of the mc parameters and reset).

Each seed (one corner, the corner's own temperature):
- Its code: the ring's frequency moves several per cent under mismatch, beyond the injection's
  lock range, so each seed gets its own band and DAC code, as the macro's band search and tracking
  loop would give it. A calibration on the nominal circuit (loop.PRESETS' band and code) gives the
  free frequency from FIT_FROM to T_FREE after the start and over the lock runs' measured window
  (their ratio kappa: the bias still settles), Kdac (codes +- KDAC_DELTA) and the band ratio (the
  next band), and the delay from the reference source's edge to the pulse's centre. Then free runs
  of T_FREE (from .ic), pass after pass: the code that the seed's free frequency times kappa puts
  at 16 fref (Kdac scaled by the seed's frequency, or its own secant from two codes of one band;
  beyond the DAC, the next band), until its frequency times kappa lies within F_TOL_PCT of 16 fref
  (at most MAX_PASSES passes; a free run whose operating point fails is retried one code up).
- Its lock run: the same circuit and start as its last free run, the reference source's first
  edge aimed so that the pulse's centre falls on a predicted upward zero crossing of stage 0 (a
  lock point; clk_i's edges then lie about half an output period from the reference's), then N_SETTLE + N_MEAS reference cycles; maximum step T_out / 50.3 at the nominal
  output period, at most 4.2 ps (the loop bench's setting), trap.
- Locked: exactly 16 rising clk_i edges in each measured reference cycle (between rising edges of
  the ref pin). A seed whose free runs find no code, whose run fails (operating point, time step,
  a missing end) or that does not lock is a failed seed: counted, never dropped, and the bench
  exits non-zero.
- Figures over the measured cycles (quad_figures, edges at vdd/2 by linear interpolation):
  spacing_err_ps, the largest |mean spacing - T/4| of the four spacings between successive rising
  edges clk_i -> clk_q -> clk_ib -> clk_qb -> clk_i, T the mean measured output period; duty_err_pct,
  the largest |mean duty - 50 %| of the four outputs. The largest single-cycle errors of each are
  printed too (spacing_err_cycle_ps_max, duty_err_cycle_pct_max): the pulse moves the cycle it lands
  in, which a trim of the static error would not remove.

Printed (name = value): spacing_err_ps and duty_err_pct (the worst seed's), their worst seed
(_seed), mean (_mean) and spread (_sigma, over the seeds that locked), failed_seeds, seeds,
seed_first, seed_last, sigma_vt_2fin_mv, mc_devices, nominal_locked and the nominal seed's figures,
each seed's seedNN_locked, seedNN_spacing_err_ps, seedNN_duty_err_pct, sim_minutes,
cpu_minutes_per_seed and cpu_minutes (CPU time of the bench and its ngspice processes, one core,
benches/cpu_cost.py). quadrature.json in the run folder holds every seed's band, code, counts,
spacings and duties.

Sensitivity (a design run, not the rows' figure): python3 benches/quadrature.py sensitivity
[CORNER] runs the same seeds' offsets (QUAD_SENS_SEEDS, default 4) on one group of devices at a time
(GROUPS: the four buffers, their first stages, the ring cells, the bias: tail_dac and replica_bias;
QUAD_GROUPS picks some) and prints each group's figures by seed, their largest and rms.

Standalone: python3 benches/quadrature.py [CORNER] runs in build/ring/CORNER_T_quadrature with
benches/header.py and the leaves of ip/; QUAD_SEEDS (fewer seeds) and QUAD_JOBS (ngspice processes
side by side, each on its share of the seeds) are for design runs only. The bench is not in the
sign-off run for its cost (docs/notes/quadrature-bench.md); `make quadrature CORNER=..` runs it.
"""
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
import cpu_cost  # noqa: E402
import kitcells  # noqa: E402
import loop  # noqa: E402
import measure as m  # noqa: E402
import ring  # noqa: E402
import step_model as sm  # noqa: E402

BENCH = "quadrature"
N_RATIO = 16
OUTPUTS = ("clk_i", "clk_q", "clk_ib", "clk_qb")   # the order of their rising edges in a period
# the four real buffers: clk_i, clk_ib from stage 0, clk_q, clk_qb from stage 2, each in place of
# the d2s_dummy tap that blockmeas' taps put there
BUFFERS = sm.BUFFERS_I + (("xoda2", "p2", "n2", "clk_q"), ("xodb2", "n2", "p2", "clk_qb"))
SEEDS = 32


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- pure parts (tests/test_quadrature.py)

def _edges_array(name, edges):
    e = np.asarray(edges, float)
    if e.ndim != 1 or e.size == 0:
        raise BenchError(f"{name}: no edges")
    if not np.all(np.isfinite(e)):
        raise BenchError(f"{name}: an edge time is not finite")
    if np.any(np.diff(e) <= 0):
        raise BenchError(f"{name}: the edge times do not increase")
    return e


def quad_figures(rise, fall, t_from, t_to):
    """Spacing and duty over the window [t_from, t_to) from each output's rising and falling edges
    at vdd/2 (s), {output: array} for OUTPUTS.

    Every rising clk_i edge in the window that has a full period after it inside the window starts
    one output cycle [r_k, r_k+1); in it, the first rising clk_q, clk_ib and clk_qb edges after r_k
    must come in that order before r_k+1 (else the order is wrong and it fails). The four spacings
    of a cycle: clk_i -> clk_q -> clk_ib -> clk_qb -> the next clk_i. Each spacing's mean over the
    window's cycles, less a quarter of the mean output period (the mean of r_k+1 - r_k), is that
    spacing's error; spacing_err is the largest |error| of the four. Duty: for each output, every
    rising edge in the window with a falling edge and the next rising edge inside it gives
    (fall - rise) / period; duty_err is the largest |mean duty - 50 %| of the four. The largest
    single-cycle errors (each spacing and each duty cycle by cycle) are returned as well.
    Returns a dict (times in s, duties in %)."""
    if not t_to > t_from:
        raise BenchError("quad_figures: an empty window")
    missing = [o for o in OUTPUTS if o not in rise or o not in fall]
    if missing:
        raise BenchError(f"quad_figures: no edges of {missing}")
    r = {o: _edges_array(f"{o} rising", rise[o]) for o in OUTPUTS}
    f = {o: _edges_array(f"{o} falling", fall[o]) for o in OUTPUTS}
    ri = r["clk_i"][(r["clk_i"] >= t_from) & (r["clk_i"] < t_to)]
    if ri.size < 3:
        raise BenchError(f"quad_figures: {ri.size} rising clk_i edges in the window, at least 3 needed")
    spacings = []
    for a, b in zip(ri[:-1], ri[1:]):
        t = [a]
        for o in OUTPUTS[1:]:
            k = np.searchsorted(r[o], t[-1], side="right")
            if k >= r[o].size or r[o][k] >= b:
                raise BenchError(f"quad_figures: no rising {o} edge between the clk_i cycle's "
                                 f"edges at {a:.6g} and {b:.6g} s after the previous output's (edge order)")
            t.append(r[o][k])
        t.append(b)
        spacings.append(np.diff(t))
    sp = np.array(spacings)                 # cycles x 4
    period = float(np.mean(ri[1:] - ri[:-1]))
    err = sp.mean(axis=0) - period / 4
    cyc_err = sp - (ri[1:] - ri[:-1])[:, None] / 4
    duty, duty_cyc = {}, {}
    for o in OUTPUTS:
        ro = r[o][(r[o] >= t_from) & (r[o] < t_to)]
        d = []
        for a, b in zip(ro[:-1], ro[1:]):
            k = np.searchsorted(f[o], a, side="right")
            if k >= f[o].size or f[o][k] >= b:
                raise BenchError(f"quad_figures: {o} has no falling edge between its rising edges at {a:.6g} and {b:.6g} s")
            d.append(100.0 * (f[o][k] - a) / (b - a))
        if len(d) < 2:
            raise BenchError(f"quad_figures: {o} has {len(d)} whole cycles in the window, at least 2 needed")
        duty[o] = float(np.mean(d))
        duty_cyc[o] = float(np.max(np.abs(np.array(d) - 50.0)))
    return {"period": period, "cycles": int(sp.shape[0]),
            "spacing_err": float(np.max(np.abs(err))), "spacing_errors": [float(x) for x in err],
            "spacing_err_cycle": float(np.max(np.abs(cyc_err))),
            "duty_pct": [duty[o] for o in OUTPUTS],
            "duty_err_pct": float(max(abs(duty[o] - 50.0) for o in OUTPUTS)),
            "duty_err_cycle_pct": float(max(duty_cyc.values()))}


def lock_counts(ref_edges, clk_edges, first, last, n_ratio=N_RATIO):
    """The clk_i rising edges in each reference cycle [ref_k, ref_k+1) for k = first .. last - 1,
    and whether every one holds exactly n_ratio. Fails unless the reference edges reach ref_last."""
    ref = _edges_array("reference", ref_edges)
    if not 0 <= first < last or last >= ref.size:
        raise BenchError(f"lock_counts: reference cycles {first} to {last} need {last + 1} reference edges, "
                         f"the run has {ref.size}")
    clk = np.asarray(clk_edges, float)
    counts = m.counts_per_cycle(ref[first:last + 1], clk)
    return [int(c) for c in counts], bool(np.all(counts == n_ratio))


def summarise(results, seeds):
    """Worst seed and statistics over the seeds. results: {seed: dict with spacing_err_ps,
    duty_err_pct, or None for a failed seed}; every seed of `seeds` must be there. The worst seed of
    each figure is the one with the largest value (the lower seed number on a tie). Failed seeds
    are counted; with any failed seed the figures stand but the run fails (ok False)."""
    missing = [s for s in seeds if s not in results]
    if missing:
        raise BenchError(f"summarise: no result for seeds {missing}")
    good = [s for s in seeds if results[s] is not None]
    failed = [s for s in seeds if results[s] is None]
    out = {"seeds": len(seeds), "failed_seeds": len(failed), "failed": failed, "ok": not failed and bool(good)}
    if not good:
        raise BenchError("summarise: every seed failed")
    for key in ("spacing_err_ps", "duty_err_pct"):
        vals = np.array([results[s][key] for s in good], float)
        if not np.all(np.isfinite(vals)):
            raise BenchError(f"summarise: a {key} is not finite")
        k = int(np.argmax(vals))
        out[key] = float(vals[k])
        out[f"{key}_seed"] = good[k]
        out[f"{key}_mean"] = float(vals.mean())
        out[f"{key}_sigma"] = float(vals.std(ddof=1)) if vals.size > 1 else 0.0
    return out


# ---------------------------------------------------------------- decks

def breakpoint_source(b0_ps, b1_ps, t_ref):
    """A pulse source whose edges put two time-step breakpoints b0_ps and b1_ps after each rising
    edge of the reference source (its first edge at the parameter tref0), repeating at t_ref (s)."""
    if not 0 < b0_ps < b1_ps - 1 < t_ref * 1e12:
        raise BenchError(f"time-step breakpoints {b0_ps} and {b1_ps} ps do not lie inside one reference period")
    return (f"* time-step breakpoints {b0_ps:g} and {b1_ps:g} ps after each reference source edge\n"
            f"Vbk bk 0 pulse(0 1m {{tref0+{b0_ps * 1e-12:.6g}}} 1p 1p {b1_ps - b0_ps - 1:.3f}p {t_ref * 1e12:.4f}p)\n"
            "Rbk bk 0 1meg\n")


def bench_deck(dk, band, code, step, trim, name, saves=(), ic=None, breaks_ps=None):
    """step_model's injected ring with all four real buffers (BUFFERS), made ready for one ngspice
    process over many runs: ring_osc.sp written into the deck (so that ring.mismatch_deck gives its
    leaves' devices their own offsets), the band and DAC bits as parameters qBIT (0 or 1,
    alterparam), and the reference a pulse source at fref whose first rising edge is the parameter
    tref0 (a free run sets it past the run's end). ic: {node: volts} for the .ic line (default the
    injected ring's RING_IC). breaks_ps: (b0, b1), two time-step breakpoints b0 and b1 ps after each
    reference source edge (a pulse source tied to tref0), as the loop bench takes at ff. Returns the
    deck text, with the control block still to be written (it ends at .control)."""
    t_ref = 1 / dk.fref
    text = sm.inj_deck(dk, band, code, [], t_ref, 1e-9, step, trim, name, buffers=BUFFERS, saves=saves)
    text = text.split("\n.control\n")[0]
    inc = f'.include "{dk.ring_osc_file}"'
    if text.count(inc) != 1:
        raise BenchError("the injection deck does not include ring_osc.sp once")
    text = text.replace(inc, "* ring_osc.sp, written in for the mismatch copy\n" + dk.ring_osc_file.read_text())
    old = "Vref refs 0 0\n"
    if text.count(old) != 1:
        raise BenchError("the injection deck has no single held-low reference source")
    hi = t_ref / 2 - bm.REF_EDGE
    text = text.replace(old, ".param tref0=1\n"
                        f"Vref refs 0 pulse(0 {{vdd}} {{tref0}} {bm.REF_EDGE * 1e12:g}p {bm.REF_EDGE * 1e12:g}p "
                        f"{hi * 1e12:.4f}p {t_ref * 1e12:.4f}p)\n")
    if breaks_ps:
        text = text.replace(".param tref0=1\n", ".param tref0=1\n" + breakpoint_source(*breaks_ps, t_ref), 1)
    params = []
    for bit in dk.band_bits + dk.dac_bits:
        pat = re.compile(rf"(?m)^V{bit} {bit} 0 \S+$")
        if len(pat.findall(text)) != 1:
            raise BenchError(f"the injection deck has no single static source on bit {bit}")
        text = pat.sub(f"V{bit} {bit} 0 {{q{bit}*vdd}}", text)
        params.append(f".param q{bit}=0")
    opt = ".option method=trap minbreak=1e-14 klu"
    if text.count(opt + "\n") != 1:
        raise BenchError("the injection deck has no single .option line")
    # the loop bench's options: its rshunt lets the operating point of the mismatch copies converge
    # (without it, Newton and gmin stepping failed and source stepping failed on some seeds)
    text = text.replace(opt + "\n", f".option {loop.SPICE_OPTIONS}\n")
    ic = bm.RING_IC if ic is None else ic
    pat = re.compile(r"(?m)^\.ic .*$")
    if len(pat.findall(text)) != 1:
        raise BenchError("the injection deck has no single .ic line")
    text = pat.sub(".ic " + " ".join(f"v({k})={v:.4f}" for k, v in ic.items()), text)
    title, rest = text.split("\n", 1)
    return "\n".join([title] + params) + "\n" + rest + "\n.control\n"


def code_params(dk, band, code):
    """alterparam lines that set the band and DAC bits."""
    if not (0 <= band < 2 ** dk.nb and 0 <= code < 2 ** dk.nd):
        raise BenchError(f"band {band} or code {code} outside the macro's buses")
    out = [f"alterparam q{bit} = {(band >> (dk.nb - 1 - k)) & 1}" for k, bit in enumerate(dk.band_bits)]
    out += [f"alterparam q{bit} = {(code >> (dk.nd - 1 - k)) & 1}" for k, bit in enumerate(dk.dac_bits)]
    return out


def control(runs, saves, wave_dir, token="QUAD_RUN_DONE"):
    """The control block over runs [(tag, [alterparam lines], t_stop, step, t_save)], each run written
    to wave_dir/TAG.txt from t_save on."""
    lines = ["set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for tag, alters, t_stop, step, t_save in runs:
        lines += list(alters) + ["reset",
                                 f"tran {step * 1e12:.4f}p {t_stop * 1e12:.2f}p {t_save * 1e12:.2f}p {step * 1e12:.4f}p",
                                 f"wrdata {wave_dir}/{tag}.txt {' '.join(saves)}", f"echo {token} {tag}", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def simulate(folder, name, text, env, runs, token="QUAD_RUN_DONE"):
    """One ngspice process over runs [(tag, ...)]. Returns ({tag: None if the run finished cleanly,
    else the reason}, CPU seconds of the process). A run fails on a missing end token, or on
    'Timestep too small', an aborted analysis or an error line in its part of the log (ngspice goes
    on to the next run after an aborted one); every run fails when the process exits non-zero before
    reaching it."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=fh, stderr=subprocess.STDOUT)
        _, status, use = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    out = log.read_text(errors="replace")
    return run_status(out, [r[0] for r in runs], proc.returncode, token, log), use.ru_utime + use.ru_stime


def run_status(log_text, tags, returncode, token="QUAD_RUN_DONE", where="the log"):
    """{tag: None or the reason it failed} from one process's log (see simulate)."""
    status, seg = {}, []
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == token:
            bad = [ln for ln in seg if re.search(r"(?i)timestep too small|aborted|^\s*error\b|fatal", ln)]
            status[words[1]] = f"{bad[0].strip()} ({where})" if bad else None
            seg = []
        else:
            seg.append(line)
    out = {}
    for tag in tags:
        if tag in status:
            out[tag] = status[tag]
        else:
            out[tag] = f"no end of run {tag} (ngspice exit {returncode}; {where})"
    return out


# ---------------------------------------------------------------- settings

T_FREE = 3.0e-9         # the ring runs free (from .ic) this long before the first reference edge
FIT_FROM = 1.5e-9       # a free run's frequency and phase from its edges after this
N_SETTLE = 1            # reference cycles after the first before the measured one
N_MEAS = 1              # measured reference cycles (16 output cycles each)
STEPS_PER_CYCLE = loop.STEPS_PER_CYCLE   # maximum time step: T_out / 50.3 at the nominal output period,
MAX_STEP_PS = loop.MAX_STEP_PS           # at most 4.2 ps (the loop bench's setting)
# The fast process: the loop bench's two time-step breakpoints each reference cycle (as the wire2x
# bench takes them) and a cap of 3.0 ps, finer than the loop's 3.5: at 4.2 ps the calibration's free
# runs at ff -20 C stopped on "Timestep too small" at the bench mirror's pib and ibias, 0.8 and 1.7 ns
# in; at 3.5 ps the calibration ran, but the lock runs of 3 of 32 seeds under mismatch stopped so at
# pib (3.3 to 8.6 ns in); a copy of seed 1's lock run ran to its end at 3.0 ps, and with gear
# integration, and at 3.5 ps with 1 pF from pib to vdd stopped later, 6.8 ns in (docs/notes/quadrature-bench.md)
FF_MAX_STEP_PS = 3.0
PROCESS_STEP = {"ff": {"max_step_ps": FF_MAX_STEP_PS,
                       "breaks_ps": tuple(loop.PRESETS["ff"]["breaks_ps"])}}
KDAC_DELTA = 64         # the calibration's DAC-gain runs sit this many LSB either side of the preset
F_TOL_PCT = 0.15        # a seed's code is taken once its free frequency (times kappa) lies this close
                        # to 16 fref (0.15 %: 6 ps of drift a reference cycle at tt, well inside the
                        # injection's pull; a tolerance of 4 LSB was not reached in 4 passes by 19
                        # of 33 seeds: the DAC's bits carry mismatch too, docs/notes/quadrature-bench.md)
SECANT_MIN = 32         # a seed's own Kdac from two codes of one band at least this far apart
CODE_MARGIN = 8         # codes kept this far inside the DAC; beyond, the next band
MAX_PASSES = 4          # free runs a seed at most to find its code (a run whose operating point fails
                        # is retried one code up in the next pass)
TAIL_S = 0.3e-9         # each lock run ends this long after its last measured reference edge at the pin
CAL_TAIL_S = 0.4e-9     # the calibration's long run: one reference edge this long before its end


def sigma_2fin():
    """The mismatch sigma (V) for a two-fin device: $SIGNOFF_VT_SIGMA_2FIN, else the corner's
    vt_sigma_2fin in the specification's limits."""
    if os.environ.get("SIGNOFF_VT_SIGMA_2FIN"):
        return float(os.environ["SIGNOFF_VT_SIGMA_2FIN"])
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    corner = os.environ.get("SIGNOFF_CORNER") or (sys.argv[1] if len(sys.argv) > 1 else "tt")
    return float({c["name"]: c for c in limits["corner"]}[corner]["params"]["vt_sigma_2fin"])


def seed_offsets(seed, sigmas):
    """The offsets (V) of one seed, as ring.py's mismatch runs draw them: numpy default_rng(seed),
    one normal draw a device with its sigma; seed 0 is the nominal run (no offsets)."""
    if seed == 0:
        return np.zeros(len(sigmas))
    return np.random.default_rng(seed).normal(0.0, sigmas)


def mc_lines(values):
    return [f"alterparam mc{k} = {v:.6g}" for k, v in enumerate(values)]


def free_estimate(t, vdd, clk, t_from, t_to):
    """Mean frequency of clk_i's rising edges in [t_from, t_to)."""
    r = m.crossings(t, clk, vdd / 2, True, 0.1 * vdd)
    r = r[(r >= t_from) & (r < t_to)]
    if r.size < 4:
        raise BenchError(f"{r.size} rising clk_i edges from {t_from:g} to {t_to:g} s, at least 4 needed")
    return (r.size - 1) / (r[-1] - r[0])


def aim_reference(t, diff, t_after, delay, t_from):
    """The reference source's first edge so that the pulse centre (delay after it) falls on a
    predicted upward zero crossing of stage 0, the first one after t_after + delay, extrapolated by
    a straight-line fit of the upward crossings after t_from. The upward one of the two lock points:
    clk_i then rises about half an output period from the reference pin's edge. On the downward one
    it rose within a few ps of that edge, where a few ps of phase movement flip a reference cycle's
    count of clk_i edges between 16 and 15 (seed 9 in the 32-seed run of commit 17288e6,
    docs/notes/quadrature-bench.md)."""
    c = m.crossings(t, diff, 0.0, True, 0.02)
    c = c[c >= t_from]
    if c.size < 3:
        raise BenchError(f"aim_reference: {c.size} upward stage-0 crossings after {t_from:g} s, at least 3 needed")
    n = np.arange(c.size)
    slope, icpt = np.polyfit(n, c, 1)
    k = math.ceil((t_after + delay - icpt) / slope)
    return icpt + slope * k - delay


def next_setting(band, code, f_est, f_target, kdac, band_ratio, nb, nd, margin=CODE_MARGIN):
    """(band, code) that a free frequency f_est at (band, code) asks for: the code moved by
    (f_target - f_est) / kdac; outside [margin, 2^nd - 1 - margin], the band moved by the whole bands
    that bring it back (band code up = frequency down by band_ratio a band) and the code from the
    frequency at the new band. Fails when no band reaches."""
    if not (kdac > 0 and band_ratio > 1 and f_est > 0):
        raise BenchError(f"next_setting: Kdac {kdac!r}, band ratio {band_ratio!r}, f {f_est!r}")
    hi = 2 ** nd - 1 - margin
    c_new = code + (f_target - f_est) / kdac
    b = band
    f_at = f_est
    for _ in range(2 ** nb):
        if margin <= c_new <= hi:
            break
        step = 1 if c_new > hi else -1    # too slow: a lower band code (faster)
        b -= step
        if not 0 <= b < 2 ** nb:
            raise BenchError(f"next_setting: no band reaches {f_target:g} Hz from band {band}, code {code}")
        f_at = f_at * band_ratio ** step
        c_new = code + (f_target - f_at) / kdac
    else:
        raise BenchError(f"next_setting: no code within the DAC from band {band}, code {code}")
    return b, int(round(c_new))


# ---------------------------------------------------------------- runs

class Bench:
    """The deck, the workers' folders and the cost of one corner's run."""

    def __init__(self, run, header, netlist, vdd, fref, env, preset, sigma, only=None, jobs=1, log=print,
                 max_step_ps=MAX_STEP_PS, breaks_ps=None):
        self.run, self.vdd, self.fref, self.env, self.log = Path(run), vdd, fref, env, log
        self.run.mkdir(parents=True, exist_ok=True)
        kitcells.extract(sm.KIT, self.run / "kit_cells.sp")
        self.dk = bm.Decks(self.run, header, netlist, vdd, fref)
        self.band0, self.code0, self.trim = int(preset["band"]), int(preset["dac"]), int(preset["trim"])
        self.t_ref = 1 / fref
        self.t_out = 1 / (N_RATIO * fref)
        self.step = min(self.t_out / STEPS_PER_CYCLE, max_step_ps * 1e-12)
        self.saves = ["v(p0)", "v(n0)", "v(ref)", "v(pulse)"] + [f"v({o})" for o in OUTPUTS]
        text = bench_deck(self.dk, self.band0, self.code0, self.step, self.trim, BENCH, breaks_ps=breaks_ps)
        self.text, self.sigmas = ring.mismatch_deck(text + "quit\n.endc\n.end\n", sigma, only)
        self.text = self.text.split("\n.control\n")[0] + "\n.control\n"
        self.sigma, self.only = sigma, only
        self.jobs = max(1, int(jobs))
        self.folders = []
        for j in range(self.jobs):
            f = self.run / f"w{j}"
            f.mkdir(exist_ok=True)
            for old in f.glob("*.txt"):
                old.unlink()
            if (self.run / ".spiceinit").is_file():
                shutil.copy(self.run / ".spiceinit", f / ".spiceinit")
            self.folders.append(f)
        self.cpu_s = 0.0
        self.batch_cpu = {}
        self.processes = 0

    def batch(self, name, runs):
        """runs [(tag, alters, t_stop, t_save)] split over the workers, one ngspice process each, side
        by side. Returns {tag: (waveform dict or None, reason or None)}."""
        import threading
        parts = [runs[j::self.jobs] for j in range(self.jobs)]
        results, lock = {}, threading.Lock()

        def work(j):
            if not parts[j]:
                return
            full = [(tag, alters, t_stop, self.step, t_save) for tag, alters, t_stop, t_save in parts[j]]
            status, cpu = simulate(self.folders[j], f"{name}_w{j}", self.text + control(full, self.saves, self.folders[j]),
                                   self.env, full)
            got = {}
            for tag, _, t_stop, _, _ in full:
                w, why = None, status[tag]
                if why is None:
                    try:
                        w = m.read_wrdata(self.folders[j] / f"{tag}.txt")
                        if w["time"][-1] < t_stop * 0.999:
                            w, why = None, f"run {tag} ended at {w['time'][-1]:g} s, before {t_stop:g} s"
                    except m.MeasureError as err:
                        w, why = None, str(err)
                got[tag] = (w, why)
            with lock:
                results.update(got)
                self.cpu_s += cpu
                self.batch_cpu[name] = self.batch_cpu.get(name, 0.0) + cpu
                self.processes += 1

        threads = [threading.Thread(target=work, args=(j,)) for j in range(self.jobs)]
        for th in threads:
            th.start()
        for th in threads:
            th.join()
        missing = [r[0] for r in runs if r[0] not in results]
        if missing:
            raise BenchError(f"batch {name}: no result for runs {missing}")
        return results

    def alters(self, seed, band, code, tref0):
        return mc_lines(seed_offsets(seed, self.sigmas)) + code_params(self.dk, band, code) + [f"alterparam tref0 = {tref0:.6e}"]

    def nodeset(self):
        """The nominal circuit's operating point at the preset band and code, as its transient
        finds it (with the .ic on stage 0 and 2; source stepping finds it where Newton and gmin
        stepping fail), written into the deck as .nodeset for every circuit node: the seeds'
        operating points then start from it (without it, source stepping failed on some seeds'
        copies)."""
        folder = self.folders[0]
        raw = folder / "op.raw"
        ctl = ["set noaskquit", "set filetype=ascii"] + self.alters(0, self.band0, self.code0, 1.0) + \
              ["reset", "save all", "tran 0.5p 1p", f"write {raw} all", "echo QUAD_RUN_DONE op", "quit", ".endc", ".end"]
        status, cpu = simulate(folder, "op", self.text + "\n".join(ctl) + "\n", self.env, [("op",)])
        self.cpu_s += cpu
        if status["op"] is not None:
            raise BenchError(f"the nominal operating point failed: {status['op']}")
        nodes = read_op_raw(raw)
        lines = [".nodeset " + " ".join(f"v({k})={v:.6g}" for k, v in part)
                 for part in (list(nodes.items())[i:i + 20] for i in range(0, len(nodes), 20))]
        self.text = self.text.replace("\n.control\n", "\n* the nominal operating point\n" + "\n".join(lines) + "\n.control\n")
        self.log(f"quadrature: nominal operating point, {len(nodes)} node voltages as .nodeset")

    def calibrate(self):
        """Nominal runs (no offsets): the preset band and code long enough to reach the lock runs'
        measured window (kappa: the free frequency there over the one a short run reads from
        FIT_FROM to T_FREE) with one reference edge at its end (the delay from the reference source
        edge to the pulse's centre); the preset code +- KDAC_DELTA (Kdac) and the next band up (the
        band ratio), T_FREE each."""
        b0, c0 = self.band0, self.code0
        w_end = T_FREE + (N_SETTLE + N_MEAS) * self.t_ref
        t_edge = w_end + 0.05e-9
        t_long = w_end + CAL_TAIL_S
        lo, hi = max(0, c0 - KDAC_DELTA), min(2 ** self.dk.nd - 1, c0 + KDAC_DELTA)
        b1 = b0 + 1 if b0 + 1 < 2 ** self.dk.nb else b0 - 1
        runs = [("cal_long", self.alters(0, b0, c0, t_edge), t_long, FIT_FROM),
                ("cal_lo", self.alters(0, b0, lo, 1.0), T_FREE, FIT_FROM),
                ("cal_hi", self.alters(0, b0, hi, 1.0), T_FREE, FIT_FROM),
                ("cal_band", self.alters(0, b1, c0, 1.0), T_FREE, FIT_FROM)]
        res = self.batch("cal", runs)
        for tag, (w, why) in res.items():
            if w is None:
                raise BenchError(f"calibration run {tag} failed: {why}")
        vdd = self.vdd
        w = res["cal_long"][0]
        f_short = free_estimate(w["time"], vdd, w["v(clk_i)"], FIT_FROM, T_FREE)
        f_window = free_estimate(w["time"], vdd, w["v(clk_i)"], T_FREE + N_SETTLE * self.t_ref, w_end)
        ref = m.crossings(w["time"], w["v(ref)"], vdd / 2, True, 0.1 * vdd)
        pc = bm._pulse_centres(w["time"], w["v(pulse)"], vdd)
        pc = pc[pc > t_edge]
        if ref.size != 1 or pc.size != 1:
            raise BenchError(f"calibration: {ref.size} reference edges at the pin and {pc.size} pulses, one each expected")
        f = {tag: free_estimate(res[tag][0]["time"], vdd, res[tag][0]["v(clk_i)"], FIT_FROM, T_FREE)
             for tag in ("cal_lo", "cal_hi", "cal_band")}
        kdac = (f["cal_hi"] - f["cal_lo"]) / (hi - lo)
        ratio = (f_short / f["cal_band"]) ** (1 if b1 > b0 else -1)
        if not (kdac > 0 and ratio > 1):
            raise BenchError(f"calibration: Kdac {kdac:g} Hz/LSB or band ratio {ratio:g} not positive and rising")
        self.cal = {"f_short": f_short, "f_window": f_window, "kappa": f_window / f_short, "kdac": kdac,
                    "band_ratio": ratio, "delay": float(pc[0] - t_edge), "pin_delay": float(ref[0] - t_edge)}
        self.log(f"quadrature: calibration at band {b0} code {c0}: {f_short / 1e9:.5f} GHz ({FIT_FROM * 1e9:g} to "
                 f"{T_FREE * 1e9:g} ns), {f_window / 1e9:.5f} GHz over the window (kappa {self.cal['kappa']:.5f}), "
                 f"Kdac {kdac / 1e6:.4f} MHz/LSB, band ratio {ratio:.4f}, pulse centre {self.cal['delay'] * 1e12:.1f} ps "
                 f"after the source edge")
        return self.cal

    def find_codes(self, seeds):
        """Free runs (T_FREE, reference held low) of every seed at its band and code, pass after pass:
        each asks for the code that its frequency, times kappa, puts at 16 fref (Kdac scaled by the
        seed's frequency over the calibration's, or the seed's own secant from two codes of one band
        SECANT_MIN or more apart); a seed is done when its frequency times kappa lies within
        F_TOL_PCT of 16 fref. A run that fails (its operating point) is retried one code up. Returns {seed: (band, code, waveform of its last free run, passes) or (None, reason)}."""
        f_target = N_RATIO * self.fref
        state = {s: {"band": self.band0, "code": self.code0, "passes": 0, "hist": []} for s in seeds}
        out = {}
        pending = list(seeds)
        for p in range(MAX_PASSES):
            if not pending:
                break
            runs = [(f"free_s{s}_p{p}", self.alters(s, state[s]["band"], state[s]["code"], 1.0), T_FREE, FIT_FROM - 0.2e-9)
                    for s in pending]
            res = self.batch(f"free_p{p}", runs)
            still = []
            for s in pending:
                st = state[s]
                w, why = res[f"free_s{s}_p{p}"]
                st["passes"] += 1
                if w is None:
                    st["fails"] = st.get("fails", []) + [f"pass {p}: {why}"]
                    if p + 1 < MAX_PASSES and st["code"] + 1 < 2 ** self.dk.nd:
                        st["code"] += 1
                        still.append(s)
                    else:
                        out[s] = (None, f"free runs failed: {st['fails']}")
                    continue
                try:
                    f_b = free_estimate(w["time"], self.vdd, w["v(clk_i)"], FIT_FROM, T_FREE)
                    st["hist"].append((st["band"], st["code"], f_b))
                    same = [h for h in st["hist"] if h[0] == st["band"]]
                    kdac = self.cal["kdac"] * f_b / self.cal["f_short"]
                    if len(same) >= 2 and abs(same[-1][1] - same[-2][1]) >= SECANT_MIN:
                        k2 = (same[-1][2] - same[-2][2]) / (same[-1][1] - same[-2][1])
                        if k2 > 0:
                            kdac = k2
                    nb_, nc = next_setting(st["band"], st["code"], f_b * self.cal["kappa"], f_target, kdac,
                                           self.cal["band_ratio"], self.dk.nb, self.dk.nd)
                except (BenchError, m.MeasureError) as err:
                    out[s] = (None, f"free run, pass {p}: {err}")
                    continue
                if abs(f_b * self.cal["kappa"] / f_target - 1) * 100 <= F_TOL_PCT:
                    out[s] = (st["band"], st["code"], w, st["passes"], f_b)
                else:
                    st["band"], st["code"] = nb_, nc
                    still.append(s)
            self.log(f"quadrature: free pass {p}: {len(pending) - len(still)} of {len(pending)} seeds settled on a code")
            pending = still
        for s in pending:
            out[s] = (None, f"no code within {F_TOL_PCT} % of 16 fref after {MAX_PASSES} free runs "
                            f"(last {state[s]['hist'][-1:]}; {state[s].get('fails', [])})")
        return out

    def lock_runs(self, codes):
        """The injected ring of each seed at its code: free to T_FREE (the very run of its last free
        run), the reference source's first edge aimed so that the pulse's centre falls on an upward
        stage-0 crossing, then N_SETTLE + N_MEAS reference cycles. Returns {seed: figures or (None, reason)}."""
        vdd = self.vdd
        runs, meta = [], {}
        for s, c in codes.items():
            if c[0] is None:
                continue
            band, code, w, passes, f_b = c
            t = w["time"]
            tref0 = aim_reference(t, w["v(p0)"] - w["v(n0)"], T_FREE, self.cal["delay"], FIT_FROM)
            n_edges = N_SETTLE + N_MEAS + 1
            t_stop = tref0 + (n_edges - 1) * self.t_ref + self.cal["pin_delay"] + TAIL_S
            runs.append((f"lock_s{s}", self.alters(s, band, code, tref0), t_stop, tref0 - 0.1e-9))
            meta[s] = {"band": band, "code": code, "passes": passes, "f_free_ghz": f_b / 1e9, "tref0": tref0}
        res = self.batch("lock", runs) if runs else {}
        out = {}
        for s, c in codes.items():
            if c[0] is None:
                out[s] = (None, c[1])
                continue
            w, why = res[f"lock_s{s}"]
            if w is None:
                out[s] = (None, f"lock run: {why}")
                continue
            try:
                out[s] = meta[s] | lock_figures(w, vdd, meta[s]["tref0"])
            except (BenchError, m.MeasureError) as err:
                out[s] = (None, f"lock run: {err}")
        return out


def read_op_raw(path):
    """{node: volts} of the circuit nodes at the first point of an ngspice ascii raw file (an
    operating point, or a transient's initial solution): the voltage vectors, without device-internal nodes (names holding '#') and branch currents. Fails
    on a file that is missing, holds no point, or a value that is not a number."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no operating-point file {path}")
    lines = path.read_text().splitlines()
    try:
        nv = int(next(ln.split(":")[1] for ln in lines if ln.startswith("No. Variables:")))
        k_var = lines.index("Variables:")
        k_val = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice ascii raw file") from None
    names = [lines[k_var + 1 + i].split() for i in range(nv)]
    vals = " ".join(lines[k_val + 1:]).split()
    if len(vals) < nv + 1:
        raise BenchError(f"{path}: {len(vals)} values for {nv} variables")
    out = {}
    for (idx, name, kind), v in zip(names, vals[1:nv + 1]):
        if kind != "voltage" or "#" in name or name.lower().startswith("i("):
            continue
        x = float(v.split(",")[0])
        if not math.isfinite(x):
            raise BenchError(f"{path}: {name} = {v}")
        nm = name[2:-1] if name.lower().startswith("v(") else name
        out[nm.lower()] = x
    if not out:
        raise BenchError(f"{path}: no node voltages")
    return out


def lock_figures(w, vdd, tref0, n_settle=N_SETTLE, n_meas=N_MEAS):
    """One lock run's figures: the counts of rising clk_i edges in each measured reference cycle
    (the cycles n_settle .. n_settle + n_meas - 1 after the first edge at the pin), locked (16 in
    each), and quad_figures over the measured cycles, in ps and %. Fails when the pin holds other
    than n_settle + n_meas + 1 reference edges."""
    t = w["time"]
    ref = m.crossings(t, w["v(ref)"], vdd / 2, True, 0.1 * vdd)
    if ref.size != n_settle + n_meas + 1:
        raise BenchError(f"{ref.size} reference edges at the pin, {n_settle + n_meas + 1} expected")
    rise = {o: m.crossings(t, w[f"v({o})"], vdd / 2, True, 0.1 * vdd) for o in OUTPUTS}
    fall = {o: m.crossings(t, w[f"v({o})"], vdd / 2, False, 0.1 * vdd) for o in OUTPUTS}
    counts, locked = lock_counts(ref, rise["clk_i"], n_settle, n_settle + n_meas)
    q = quad_figures(rise, fall, ref[n_settle], ref[n_settle + n_meas])
    return {"locked": int(locked), "counts": counts, "period_ps": q["period"] * 1e12, "cycles": q["cycles"],
            "spacing_err_ps": q["spacing_err"] * 1e12, "spacing_errors_ps": [x * 1e12 for x in q["spacing_errors"]],
            "spacing_err_cycle_ps": q["spacing_err_cycle"] * 1e12, "duty_pct": q["duty_pct"],
            "duty_err_pct": q["duty_err_pct"], "duty_err_cycle_pct": q["duty_err_cycle_pct"]}


# ---------------------------------------------------------------- main

# the sensitivity run's groups: a regular expression on the mismatch copy's instance path and device
# (ring.mismatch_deck: e.g. xclk_q_xin.n1an, xr_xc2.n..., xr_xdac.n0, xr_xrep.nrt)
GROUPS = {"buffers": r"^xclk_", "ring_cells": r"^xr_xc\d", "bias": r"^xr_x(dac|rep)",
          "buffer_stage1": r"^xclk_\w+_xin\.n1"}
SENS_SEEDS = 4


def measure_seeds(bench, seeds, base=None):
    """Calibration, codes and lock runs of seed 0 (nominal) and `seeds`. Returns {seed: figures or
    (None, reason)}. base: a Bench of the same deck already calibrated (the sensitivity run's later
    groups: the deck, its .nodeset and the nominal calibration are the same; seed 0 is not rerun)."""
    if base is None:
        bench.nodeset()
        bench.calibrate()
        everyone = [0] + [s for s in seeds if s != 0]
    else:
        bench.text, bench.cal = base.text, base.cal
        everyone = [s for s in seeds if s != 0]
    codes = bench.find_codes(everyone)
    return bench.lock_runs(codes)


def verdicts(results, seeds):
    """{seed: figures or None} for summarise: a seed whose run failed or that did not lock is None."""
    return {s: (r if isinstance(r, dict) and r.get("locked") == 1 else None) for s, r in results.items() if s in seeds}


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main(argv):
    start = time.time()
    mode = "bench"
    if argv and argv[0] == "sensitivity":
        mode, argv = "sensitivity", argv[1:]
    sys.argv = [sys.argv[0]] + argv
    signoff = bool(os.environ.get("SIGNOFF_DIR"))
    if not signoff:
        os.environ["RING_TAG"] = "_quadrature" if mode == "bench" else "_quadrature_sens"
    run, corner, temp, header, netlist, vdd, fref, env = ring.corner_setup()
    if corner not in loop.PRESETS:
        raise BenchError(f"no preset for corner {corner}")
    preset = loop.PRESETS[corner]
    sigma = sigma_2fin()
    jobs = 1 if signoff else int(os.environ.get("QUAD_JOBS", "1"))
    record = {"corner": corner, "temp": temp, "vdd": vdd, "fref": fref, "sigma_vt_2fin": sigma,
              "preset": preset, "mode": mode}
    n = SEEDS if signoff else int(os.environ.get("QUAD_SEEDS", str(SEEDS)))
    # QUAD_MAX_STEP_PS: a finer step for the check of the step's effect (design runs only)
    cap = PROCESS_STEP.get(corner, {}).get("max_step_ps", MAX_STEP_PS)
    max_step = cap if signoff else float(os.environ.get("QUAD_MAX_STEP_PS", str(cap)))
    breaks = PROCESS_STEP.get(corner, {}).get("breaks_ps")
    record["max_step_ps"], record["breaks_ps"] = max_step, breaks
    log = lambda s: print(s, file=sys.stderr, flush=True)  # noqa: E731
    if mode == "bench":
        seeds = list(range(1, n + 1))
        bench = Bench(run / "quadrature", header, netlist, vdd, fref, env, preset, sigma, jobs=jobs, log=log,
                      max_step_ps=max_step, breaks_ps=breaks)
        results = measure_seeds(bench, seeds)
        record |= {"calibration": bench.cal, "results": {str(s): r for s, r in results.items()},
                   "batch_cpu_s": bench.batch_cpu}
        for name, sec in bench.batch_cpu.items():
            log(f"quadrature: {name}: {sec / 60:.2f} core-minutes")
        show("sigma_vt_2fin_mv", sigma * 1e3)
        show("mc_devices", sum(1 for x in bench.sigmas if x > 0))
        show("seeds", n)
        show("seed_first", seeds[0])
        show("seed_last", seeds[-1])
        nominal = results[0]
        if isinstance(nominal, dict):
            show("nominal_locked", nominal["locked"])
            show("nominal_spacing_err_ps", nominal["spacing_err_ps"])
            show("nominal_duty_err_pct", nominal["duty_err_pct"])
        else:
            show("nominal_locked", 0)
            log(f"quadrature: the nominal run failed: {nominal[1]}")
        (run / f"{BENCH}.json").write_text(json.dumps(record, indent=1, default=float))
        for s in seeds:
            r = results[s]
            if isinstance(r, dict):
                show(f"seed{s:02d}_locked", r["locked"])
                show(f"seed{s:02d}_spacing_err_ps", r["spacing_err_ps"])
                show(f"seed{s:02d}_duty_err_pct", r["duty_err_pct"])
            else:
                show(f"seed{s:02d}_locked", 0)
                log(f"quadrature: seed {s} failed: {r[1]}")
        summary = summarise(verdicts(results, seeds), seeds)
        record["summary"] = summary
        for key in ("spacing_err_ps", "duty_err_pct"):
            show(key, summary[key])
            show(f"{key}_seed", summary[f"{key}_seed"])
            show(f"{key}_mean", summary[f"{key}_mean"])
            show(f"{key}_sigma", summary[f"{key}_sigma"])
        good = [results[s] for s in seeds if isinstance(results[s], dict) and results[s]["locked"] == 1]
        show("spacing_err_cycle_ps_max", max(r["spacing_err_cycle_ps"] for r in good))
        show("duty_err_cycle_pct_max", max(r["duty_err_cycle_pct"] for r in good))
        show("failed_seeds", summary["failed_seeds"])
        failed = summary["failed_seeds"] > 0 or not (isinstance(nominal, dict) and nominal["locked"] == 1)
    else:
        k = int(os.environ.get("QUAD_SENS_SEEDS", str(SENS_SEEDS)))
        seeds = list(range(1, k + 1))
        groups = os.environ.get("QUAD_GROUPS", ",".join(GROUPS)).split(",")
        failed, base = False, None
        for g in groups:
            bench = Bench(run / f"sens_{g}", header, netlist, vdd, fref, env, preset, sigma, only=GROUPS[g],
                          jobs=jobs, log=log, max_step_ps=max_step,
                          breaks_ps=breaks)
            results = measure_seeds(bench, seeds, base)
            base = base or bench
            record[g] = {str(s): r for s, r in results.items()}
            show(f"{g}_devices", sum(1 for x in bench.sigmas if x > 0))
            ok = verdicts(results, seeds)
            for s in seeds:
                if ok[s] is None:
                    failed = True
                    log(f"quadrature: group {g} seed {s} failed: {results[s]}")
                    continue
                show(f"{g}_seed{s}_spacing_err_ps", ok[s]["spacing_err_ps"])
                show(f"{g}_seed{s}_duty_err_pct", ok[s]["duty_err_pct"])
            vals = [ok[s] for s in seeds if ok[s] is not None]
            if vals:
                for key in ("spacing_err_ps", "duty_err_pct"):
                    show(f"{g}_{key}_max", max(v[key] for v in vals))
                    show(f"{g}_{key}_rms", float(np.sqrt(np.mean([v[key] ** 2 for v in vals]))))
    cpu = cpu_cost.cpu_minutes()
    show("sim_minutes", (time.time() - start) / 60)
    if mode == "bench":
        show("cpu_minutes_per_seed", cpu / (len(seeds) + 1))   # the nominal seed counted as one
    print(cpu_cost.cost_line(), flush=True)
    record["cpu_minutes"] = cpu
    (run / f"{BENCH}{'' if mode == 'bench' else '_sensitivity'}.json").write_text(json.dumps(record, indent=1, default=float))
    if failed:
        print("quadrature bench failed: a seed's run failed or did not lock (see above)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ring.BenchError, bm.BenchError, sm.StepModelError, m.MeasureError,
            FileNotFoundError, KeyError, ValueError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
