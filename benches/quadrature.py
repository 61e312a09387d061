#!/usr/bin/env python3
"""Bench "quadrature": the four outputs' quadrature spacing and duty cycle under threshold mismatch.

Rows: quadrature_spacing (figure spacing_err_ps) and duty_cycle (duty_err_pct), each the worst of
32 fixed mismatch seeds before any trim (the specification's section "Block benches under mismatch"),
judged at every corner of the sign-off run ([[bench]] "quadrature" in signoff/ilcm.toml).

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
the fixed seeds itself (alterparam of the mc parameters and reset).

Operating points: `.option gminsteps=0` (no gmin stepping, which fails every time on this deck
before source stepping solves it) and a .nodeset of every circuit node from the nominal circuit's
initial transient solution. The same solutions as with gmin stepping on seeds 0, 1 and 2 at tt
(every node voltage equal as the ascii raw file writes it) in 1.4 to 3.1 s of CPU instead of 1.4 to
14 s (`python3 benches/quadrature.py opcheck tt`). A seed whose operating point fails is a failed
seed (seed 1 at tt at band 26, code 594 fails with gmin stepping as well).

Calibration (the nominal circuit, one ngspice process, before the seeds): at the preset band and
code (loop.PRESETS), a run long enough to reach the lock runs' measured window with one reference
edge after it: its free frequency from FIT_FROM to T_FREE (what a seed's free run reads), over the
lock runs' measured window (their ratio kappa: the bias still settles) and the delay from the
reference source's edge to the pulse's centre; the preset code +- KDAC_DELTA (Kdac) and the next
band (the band ratio), T_FREE each.

Each seed, one ngspice process in pipe mode (NgPipe; the sign-off's run: one at a time):
- The free run: T_FREE (3 ns) from .ic at the preset band and code, the reference held off; its
  frequency f from clk_i's rising edges from FIT_FROM to T_FREE.
- One code prediction (predict_code): the code that puts f x kappa at 16 fref with the calibration's
  Kdac scaled by f over the nominal frequency, across bands by the band ratio where the DAC runs out.
  It is not refined: a seed whose prediction misses the injection's pull fails the lock test below.
- The lock run at that band and code, from .ic: it halts at T_AIM, reads its own upward stage-0
  crossings after FIT_AIM, aims the reference source's first edge so that the pulse's centre falls
  on the next predicted upward crossing (aim_reference; clk_i's edges then lie about half an output
  period from the reference's), alters the source so and resumes, for N_SETTLE settling and N_MEAS
  measured reference cycles; maximum step T_out / 50.3 at the nominal output period, at most 4.2 ps
  (3.0 ps and two breakpoints a reference cycle at ff, PROCESS_STEP), trap. The halted and resumed
  run gives the figures of an uninterrupted one with the same first edge within 0.07 ps and 0.006 %,
  its delays within 0.4 ps (seeds 0 and 1 at tt, the opcheck run: the time steps fall elsewhere).
- Locked (lock_figures, by the specification's lock criterion on the measured cycles): exactly 16
  rising clk_i edges in each measured reference cycle (between rising edges at the ref pin), AND the
  delay from each reference edge that opens or closes a measured cycle to the next rising clk_i edge
  moves by at most 2 % of the output period peak to peak (phase_test). With one measured cycle that
  is the phase's movement over it: a slip of more than 2 % of the output period a reference cycle
  (5 ps at tt) fails the seed, however many edges it counts; a slower one is not seen. The loop's
  criterion takes 32 cycles; the bench measures one for its cost (docs/notes/quadrature-bench.md).
- A seed whose free run or lock run fails (operating point, time step, a missing end, no code), or
  that does not lock, is a failed seed: counted and printed, never dropped; with any failed seed,
  or the nominal seed not locked, the bench prints its figures and exits non-zero (the sign-off then
  fails both rows at that corner).
- Figures over the measured cycles (quad_figures, edges at vdd/2 by linear interpolation):
  spacing_err_ps, the largest |mean spacing - T/4| of the four spacings between successive rising
  edges clk_i -> clk_q -> clk_ib -> clk_qb -> clk_i, T the mean measured output period; duty_err_pct,
  the largest |mean duty - 50 %| of the four outputs. The largest single-cycle errors of each are
  printed too (spacing_err_cycle_ps_max, duty_err_cycle_pct_max): the pulse moves the cycle it lands
  in, which a trim of the static error would not remove.

Printed (name = value): spacing_err_ps and duty_err_pct (the worst locked seed's), their worst seed
(_seed), mean (_mean) and spread (_sigma, over the seeds that locked), failed_seeds, each failed
seed's seedNN_failed = 1, seeds, seed_first, seed_last, sigma_vt_2fin_mv, mc_devices,
measured_ref_cycles, settling_ref_cycles, nominal_locked and the nominal seed's figures, each seed's
seedNN_locked, seedNN_phase_pp_pct, seedNN_spacing_err_ps, seedNN_duty_err_pct, phase_pp_pct_max,
the CPU time by part (cpu_minutes_op / _free / _lock / _failed for the seeds, cpu_minutes_nodeset
and cpu_minutes_cal for the nominal runs; ngspice's own analysis times split the operating points
off), sim_minutes, cpu_minutes_per_seed and cpu_minutes (CPU time of the bench and its ngspice
processes, one core, benches/cpu_cost.py). The reason of each failed seed goes to stderr;
quadrature.json in the run folder holds every seed's band, code, counts, delays, spacings and duties.

Sensitivity (a design run, not the rows' figure): python3 benches/quadrature.py sensitivity
[CORNER] runs the same seeds' offsets (QUAD_SENS_SEEDS, default 4) on one group of devices at a time
(GROUPS: the four buffers, their first stages, the ring cells, the bias: tail_dac and replica_bias;
QUAD_GROUPS picks some) and prints each group's figures by seed, their largest and rms.
The operating-point and halt check (a design run): python3 benches/quadrature.py opcheck [CORNER].

Standalone: python3 benches/quadrature.py [CORNER] runs in build/ring/CORNER_T_quadrature with
benches/header.py and the leaves of ip/; QUAD_SEEDS (fewer seeds) and QUAD_JOBS (seeds side by side)
are for design runs only; `make quadrature CORNER=..` runs it. In the sign-off run it takes its
32 seeds one ngspice process at a time on the one core the sign-off gives a job.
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
    deck's own: the ring's steady start at band, benches/ring_start.py; a seed whose predicted
    code moves the band keeps band's start, whose low bits' nodes then start a little off). breaks_ps: (b0, b1), two time-step breakpoints b0 and b1 ps after each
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
    # gminsteps=0: no gmin stepping, which fails every time on this deck before source stepping
    # solves it (11 to 17 s); without it the same point in about 2 s (docs/notes/quadrature-bench.md)
    text = text.replace(opt + "\n", f".option {loop.SPICE_OPTIONS} gminsteps=0\n")
    pat = re.compile(r"(?m)^\.ic .*$")
    if len(pat.findall(text)) != 1:
        raise BenchError("the injection deck has no single .ic line")
    if ic is not None:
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

T_FREE = 3.0e-9         # a seed's free run at the preset band and code (from .ic), its frequency read
FIT_FROM = 1.5e-9       # from its rising clk_i edges after this
T_AIM = 1.2e-9          # the lock run halts here (free from .ic at its predicted code); its first
FIT_AIM = 0.25e-9       # reference edge is aimed from its own upward stage-0 crossings after FIT_AIM
AIM_GUARD_S = 5e-12     # the aimed source edge at least this long after the halt
AIM_SLACK_UI = 1.5      # the aimed edge lies within this many output periods of the halt (else the seed fails)
N_SETTLE = 1            # reference cycles from the first edge at the pin before the measured ones
N_MEAS = 1              # measured reference cycles (16 output cycles each)
TAIL_UI = 1.5           # each lock run ends this many output periods after its last measured reference edge
PHASE_PCT = 2.0         # the lock criterion's phase bound: % of the output period, peak to peak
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
CODE_MARGIN = 8         # codes kept this far inside the DAC; beyond, the next band
CAL_TAIL_S = 0.4e-9     # the calibration's long run: one reference edge this long before its end


def step_cap_ps(corner, signoff, environ=os.environ):
    """The cap on the maximum time step at a corner (ps): PROCESS_STEP's (ff), else MAX_STEP_PS; a
    design run (not the sign-off's) may set QUAD_MAX_STEP_PS, a finer step for the check of the
    step's effect."""
    cap = PROCESS_STEP.get(corner, {}).get("max_step_ps", MAX_STEP_PS)
    return cap if signoff else float(environ.get("QUAD_MAX_STEP_PS", str(cap)))


def time_step(t_out, max_step_ps):
    """The runs' maximum time step (s): the nominal output period t_out over STEPS_PER_CYCLE, at
    most max_step_ps."""
    return min(t_out / STEPS_PER_CYCLE, max_step_ps * 1e-12)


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
    slope, icpt = crossing_fit(t, diff, t_from)
    k = math.ceil((t_after + delay - icpt) / slope)
    return icpt + slope * k - delay


def crossing_fit(t, diff, t_from, t_to=math.inf):
    """Straight-line fit (period, first crossing) of the upward zero crossings of diff in
    [t_from, t_to); at least 3 needed."""
    c = m.crossings(t, diff, 0.0, True, 0.02)
    c = c[(c >= t_from) & (c < t_to)]
    if c.size < 3:
        raise BenchError(f"aim_reference: {c.size} upward stage-0 crossings after {t_from:g} s, at least 3 needed")
    slope, icpt = np.polyfit(np.arange(c.size), c, 1)
    return float(slope), float(icpt)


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


def predict_code(f_free, cal, band0, code0, f_target, nb, nd):
    """The one code prediction of a seed: its free frequency f_free at the preset (band0, code0),
    times the calibration's kappa (the free frequency over the lock window against the one read
    from FIT_FROM to T_FREE), moved to f_target with the calibration's Kdac scaled by f_free over
    the nominal frequency and its band ratio (next_setting). Fails when no band reaches."""
    for key in ("kappa", "kdac", "band_ratio", "f_short"):
        if not (key in cal and math.isfinite(cal[key]) and cal[key] > 0):
            raise BenchError(f"predict_code: calibration {key} missing or not positive")
    if not (math.isfinite(f_free) and f_free > 0):
        raise BenchError(f"predict_code: free frequency {f_free!r}")
    kdac = cal["kdac"] * f_free / cal["f_short"]
    return next_setting(band0, code0, f_free * cal["kappa"], f_target, kdac, cal["band_ratio"], nb, nd)


def phase_test(ref_edges, clk_edges, first, last, n_ratio=N_RATIO, phase_pct=PHASE_PCT):
    """The lock criterion's phase condition over the reference cycles first .. last - 1: the delay
    from each reference edge ref_first .. ref_last (the edges that open and close the measured
    cycles) to the next rising clk_i edge, unwrapped about their median modulo the output period
    (the window's mean reference period over n_ratio), must move by at most phase_pct % of the output
    period peak to peak. Returns (delays in s, peak to peak in % of the output period, ok). Fails
    when a reference edge has no clk_i edge after it or the window is not inside the edges."""
    ref = _edges_array("reference", ref_edges)
    clk = _edges_array("clk_i rising", clk_edges)
    if not 0 <= first < last < ref.size:
        raise BenchError(f"phase_test: reference edges {first} to {last} of {ref.size}")
    edges = ref[first:last + 1]
    nxt = m.edges_after(edges, clk)
    if np.any(np.isnan(nxt)):
        raise BenchError("phase_test: a reference edge has no rising clk_i edge after it (clk_i stopped, or the run "
                         "ends too early)")
    d = nxt - edges
    t_out = float(np.mean(np.diff(edges))) / n_ratio
    d, _ = m.unwrap_delays(d, t_out)
    pp = 100.0 * float(np.ptp(d)) / t_out
    return d, pp, bool(pp <= phase_pct)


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
        self.step = time_step(self.t_out, max_step_ps)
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
        self.part_cpu = {}
        self.processes = 0
        self.breaks_ps = breaks_ps
        self.n_settle, self.n_meas = N_SETTLE, N_MEAS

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
        self.batch_cpu["nodeset"] = self.batch_cpu.get("nodeset", 0.0) + cpu
        if status["op"] is not None:
            raise BenchError(f"the nominal operating point failed: {status['op']}")
        nodes = read_op_raw(raw)
        lines = [".nodeset " + " ".join(f"v({k})={v:.6g}" for k, v in part)
                 for part in (list(nodes.items())[i:i + 20] for i in range(0, len(nodes), 20))]
        self.text = self.text.replace("\n.control\n", "\n* the nominal operating point\n" + "\n".join(lines) + "\n.control\n")
        self.log(f"quadrature: nominal operating point, {len(nodes)} node voltages as .nodeset")

    def op_solution(self, seed, text, tag):
        """One seed's initial transient solution at the preset band and code in a deck text (one
        ngspice process): {node: volts} and the process' CPU seconds. Fails when it fails."""
        folder = self.folders[0]
        raw = folder / f"{tag}.raw"
        ctl = ["set noaskquit", "set filetype=ascii"] + self.alters(seed, self.band0, self.code0, 1.0) + \
              ["reset", "save all", "tran 0.5p 1p", f"write {raw} all", f"echo QUAD_RUN_DONE {tag}", "quit", ".endc", ".end"]
        status, cpu = simulate(folder, tag, text + "\n".join(ctl) + "\n", self.env, [(tag,)])
        if status[tag] is not None:
            raise BenchError(f"operating point {tag}: {status[tag]}")
        return read_op_raw(raw), cpu

    def op_check(self, seeds):
        """The operating point without gmin stepping (the deck's gminsteps=0) against the one with
        ngspice's default gmin stepping, both from the nominal .nodeset, at the preset band and code:
        {seed: (largest |difference| over the circuit's nodes in V, its node, CPU s without, CPU s with)}."""
        with_gmin = self.text.replace(" gminsteps=0\n", "\n", 1)
        if with_gmin == self.text:
            raise BenchError("op_check: the deck holds no gminsteps=0")
        out = {}
        for s in seeds:
            a, ca = self.op_solution(s, self.text, f"op_nogmin_s{s}")
            b, cb = self.op_solution(s, with_gmin, f"op_gmin_s{s}")
            if set(a) != set(b):
                raise BenchError(f"op_check: seed {s}: the two solutions hold different nodes")
            k = max(a, key=lambda n: abs(a[n] - b[n]))
            out[s] = (abs(a[k] - b[k]), k, ca, cb)
        return out

    def halt_check(self, seed):
        """The seed's run (seed_run: its lock run halted at T_AIM, the reference source altered and
        resumed) against an uninterrupted lock run at the same band, code and first reference edge
        (the parameter tref0 set before the run, one batch process). Returns (halted figures,
        uninterrupted figures)."""
        r = self.seed_run(seed)
        if not isinstance(r, dict):
            raise BenchError(f"halt_check: {r[1]}")
        t_stop = T_AIM + (self.n_settle + self.n_meas) * self.t_ref + self.cal["pin_delay"] + \
            (AIM_SLACK_UI + TAIL_UI) / (N_RATIO * self.fref)
        tag = f"whole_s{seed}"
        res = self.batch(tag, [(tag, self.alters(seed, r["band"], r["code"], r["tref0"]), t_stop, FIT_AIM)])
        w, why = res[tag]
        if w is None:
            raise BenchError(f"halt_check: the uninterrupted run failed: {why}")
        return r, lock_figures(w, self.vdd, self.n_settle, self.n_meas)

    def calibrate(self):
        """Nominal runs (no offsets): the preset band and code long enough to reach the lock runs'
        measured window (kappa: the free frequency there over the one a short run reads from
        FIT_FROM to T_FREE) with one reference edge at its end (the delay from the reference source
        edge to the pulse's centre); the preset code +- KDAC_DELTA (Kdac) and the next band up (the
        band ratio), T_FREE each."""
        b0, c0 = self.band0, self.code0
        w_from = T_AIM + N_SETTLE * self.t_ref          # the rows' window (design runs with other
        w_end = T_AIM + (N_SETTLE + N_MEAS) * self.t_ref  # lengths keep the same codes)
        t_edge = max(w_end, T_FREE) + 0.05e-9
        t_long = t_edge + CAL_TAIL_S
        lo, hi = max(0, c0 - KDAC_DELTA), min(2 ** self.dk.nd - 1, c0 + KDAC_DELTA)
        b1 = b0 + 1 if b0 + 1 < 2 ** self.dk.nb else b0 - 1
        runs = [("cal_long", self.alters(0, b0, c0, t_edge), t_long, min(FIT_FROM, w_from)),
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
        f_window = free_estimate(w["time"], vdd, w["v(clk_i)"], w_from, w_end)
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

    def seed_run(self, seed):
        """One seed in one ngspice process (NgPipe): the free run at the preset band and code, the
        code prediction, the lock run at that code aimed from its own crossings. Returns its figures
        (a dict) or (None, reason); the part costs go to self.part_cpu."""
        rec = {"seed": seed}
        f_target = N_RATIO * self.fref
        with NgPipe(self.folders[0], self.env, self.text) as ng:
            try:
                # the free run: preset band and code, reference held off
                ng.setup(self.alters(seed, self.band0, self.code0, 1.0), self.saves)
                ng.tran(self.step, T_FREE, FIT_AIM)
                w = ng.waves(f"free_s{seed}", self.saves)
                self.split_cpu("free", ng)
                f_b = free_estimate(w["time"], self.vdd, w["v(clk_i)"], FIT_FROM, T_FREE)
                band, code = predict_code(f_b, self.cal, self.band0, self.code0, f_target, self.dk.nb, self.dk.nd)
                rec |= {"f_free_ghz": f_b / 1e9, "band": band, "code": code}
                # the lock run at the predicted code: free to T_AIM, the first reference edge aimed at
                # the run's own next upward stage-0 crossing, then self.n_settle + self.n_meas reference cycles
                t_stop = T_AIM + (self.n_settle + self.n_meas) * self.t_ref + self.cal["pin_delay"] + \
                    (AIM_SLACK_UI + TAIL_UI) / f_target
                ng.setup(self.alters(seed, band, code, 1.0), self.saves)
                t_halt = ng.tran_halted(self.step, t_stop, FIT_AIM, T_AIM)
                w = ng.waves(f"aim_s{seed}", ["v(p0)", "v(n0)"])
                tref0 = aim_reference(w["time"], w["v(p0)"] - w["v(n0)"], t_halt + AIM_GUARD_S,
                                      self.cal["delay"], FIT_AIM)
                rec["f_aim_ghz"] = 1e-9 / crossing_fit(w["time"], w["v(p0)"] - w["v(n0)"], FIT_AIM)[0]
                if tref0 - t_halt > AIM_SLACK_UI / f_target:
                    raise BenchError(f"the aimed reference edge {tref0:.6g} s lies more than {AIM_SLACK_UI} output "
                                     f"periods after the halt at {t_halt:.6g} s (the run would end too early)")
                ng.alter_reference(self.ref_pulse(tref0), self.bk_pulse(tref0))
                ng.resume_to_end()
                w = ng.waves(f"lock_s{seed}", self.saves)
                self.split_cpu("lock", ng)
                rec["tref0"] = tref0
                rec |= lock_figures(w, self.vdd, self.n_settle, self.n_meas)
            except (BenchError, m.MeasureError) as err:
                self.add_cpu("failed", ng.take_cpu())
                at = f" (band {rec['band']}, code {rec['code']})" if "code" in rec else ""
                return (None, f"seed {seed}{at}: {err}") if "locked" not in rec else rec
        return rec

    def add_cpu(self, part, sec):
        self.part_cpu[part] = self.part_cpu.get(part, 0.0) + sec

    def split_cpu(self, part, ng):
        """The CPU time of the process since the last reading, split into the operating point
        (ngspice's own total analysis time less its transient time, rusage) and the run."""
        cpu = ng.take_cpu()
        op = min(max(ng.op_seconds(), 0.0), cpu)
        self.add_cpu("op", op)
        self.add_cpu(part, cpu - op)

    def ref_pulse(self, tref0):
        """The reference source's pulse vector (alter) with its first edge at tref0, as bench_deck
        writes it with the parameter tref0."""
        hi = self.t_ref / 2 - bm.REF_EDGE
        return [0.0, self.vdd, tref0, bm.REF_EDGE, bm.REF_EDGE, hi, self.t_ref]

    def bk_pulse(self, tref0):
        """The breakpoint source's pulse vector (bench_deck's breakpoint_source) at tref0, or None."""
        if not self.breaks_ps:
            return None
        b0, b1 = self.breaks_ps
        return [0.0, 1e-3, tref0 + b0 * 1e-12, 1e-12, 1e-12, (b1 - b0 - 1) * 1e-12, self.t_ref]

    def seeds_runs(self, seeds):
        """Every seed's run, one ngspice process at a time (QUAD_JOBS side by side in design runs).
        Returns {seed: figures or (None, reason)}."""
        out = {}
        if self.jobs == 1:
            for s in seeds:
                out[s] = self.seed_run(s)
                self.log(f"quadrature: seed {s}: {_one_line(out[s])}")
            return out
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(self.jobs) as pool:
            for s, r in zip(seeds, pool.map(self.seed_run, seeds)):
                out[s] = r
                self.log(f"quadrature: seed {s}: {_one_line(r)}")
        return out


def _one_line(r):
    if not isinstance(r, dict):
        return f"failed: {r[1]}"
    return (f"band {r['band']} code {r['code']}, locked {r['locked']} (counts {r['counts']}, phase "
            f"{r['phase_pp_pct']:.2f} % p-p), spacing {r['spacing_err_ps']:.3f} ps, duty {r['duty_err_pct']:.3f} %")


HALT_MESSAGES = ("doAnalyses: Too many iterations without convergence",)


class NgPipe:
    """One ngspice process in pipe mode (ngspice -p) over the runs of one seed, driven command by
    command: the deck sourced once; each run its alterparam lines, reset, the saved vectors and a
    transient that halts (stop when time > T) where the bench reads it, alters the reference source
    and resumes. Every command's output is checked: a failed operating point, 'Timestep too small',
    an aborted analysis, an error line, a halt that did not come or a process that ended fails the
    run (BenchError). The CPU time of the process is read from /proc between parts (take_cpu)."""

    TOKEN = "QUAD_PIPE_DONE"
    BAD = re.compile(r"(?i)timestep too small|aborted|op failed|^\s*error\b|fatal|no such vector|"
                     r"without convergence|can't find|not found")

    def __init__(self, folder, env, deck_text):
        self.folder = Path(folder)
        self.deck = self.folder / "seed.sp"
        body = deck_text.rstrip()
        if body.endswith(".control"):
            body = body[:-len(".control")]
        self.deck.write_text(body.rstrip() + "\n.end\n")
        self.log = open(self.folder / "seed.log", "a")
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.n = 0
        self.cpu_mark = 0.0
        self.cmd(f"source {self.deck.name}")
        self.cmd("set noaskquit\nset wr_singlescale\nset wr_vecnames\noption numdgt=12")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def cmd(self, text, allow=()):
        """Send command lines and read the output up to an echoed token; fails on a bad line."""
        self.n += 1
        tok = f"{self.TOKEN}_{self.n}"
        try:
            self.proc.stdin.write(text + f"\necho {tok}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as err:
            raise BenchError(f"ngspice ended before the command {text.splitlines()[0]!r}: {err}") from None
        lines = []
        while True:
            ln = self.proc.stdout.readline()
            if not ln:
                self.log.write("".join(lines))
                raise BenchError(f"ngspice ended during {text.splitlines()[0]!r} (see seed.log)")
            if ln.strip() == tok:
                break
            lines.append(ln)
        out = "".join(lines)
        self.log.write(out)
        self.log.flush()
        bad = [ln for ln in lines if self.BAD.search(ln) and not any(a in ln for a in allow)]
        if bad:
            raise BenchError(f"ngspice: {bad[0].strip()} (in {text.splitlines()[0]!r}; seed.log)")
        return out

    def setup(self, alters, saves):
        """A run's parameters, a reset (the deck re-read with them) and the vectors to save."""
        self.cmd("destroy all\ndelete all\n" + "\n".join(alters) + "\nreset\nsave " + " ".join(saves))

    def _tran(self, step, t_stop, t_save):
        return f"tran {step * 1e12:.4f}p {t_stop * 1e12:.2f}p {t_save * 1e12:.2f}p {step * 1e12:.4f}p"

    def tran(self, step, t_stop, t_save):
        """A whole transient to t_stop (saving from t_save); fails when it ends early."""
        self.t_stop = t_stop
        self.cmd(self._tran(step, t_stop, t_save))
        self.check_end()

    def tran_halted(self, step, t_stop, t_save, t_halt):
        """Start a transient to t_stop (saving from t_save) that halts past t_halt; returns the
        time reached. Fails when the operating point fails or the halt does not come."""
        # the halt prints "condition met" and then doAnalyses' message for the paused analysis, which
        # reads "pause requested" or, on some halts, "Too many iterations without convergence"; the
        # run resumes from it to the same waveforms as an uninterrupted run (docs/notes/quadrature-bench.md)
        out = self.cmd(f"stop when time > {t_halt:.6e}\n" + self._tran(step, t_stop, t_save), allow=HALT_MESSAGES)
        if "condition met" not in out:
            raise BenchError(f"the transient did not halt at {t_halt:g} s (seed.log)")
        self.t_stop = t_stop
        return self.now()

    def check_end(self):
        t = self.now()
        if t < self.t_stop * 0.999:
            raise BenchError(f"the transient ended at {t:g} s, before {self.t_stop:g} s")

    def op_seconds(self):
        """ngspice's total analysis time less its transient analysis time for the last run (s):
        the operating point's part."""
        out = self.cmd("rusage time\nrusage trantime")
        tot = re.search(r"(?i)total analysis time[^=]*=\s*([-+0-9.eE]+)", out)
        tr = re.search(r"(?i)transient analysis time[^=]*=\s*([-+0-9.eE]+)", out)
        if not (tot and tr):
            raise BenchError(f"ngspice's rusage gave no analysis times: {out[-300:]!r}")
        return float(tot.group(1)) - float(tr.group(1))

    def resume_to_end(self):
        self.cmd("delete all\nresume")
        self.check_end()

    def now(self):
        out = self.cmd("print time[length(time)-1]")
        mt = re.search(r"=\s*([-+0-9.eE]+)", out)
        if not mt:
            raise BenchError(f"no time read from ngspice: {out[-200:]!r}")
        return float(mt.group(1))

    def waves(self, tag, vectors):
        path = self.folder / f"{tag}.txt"
        if path.exists():
            path.unlink()
        self.cmd(f"wrdata {path.name} {' '.join(vectors)}")
        return m.read_wrdata(path)

    def alter_reference(self, ref, bk=None):
        vec = lambda v: "[ " + " ".join(f"{x:.9e}" for x in v) + " ]"  # noqa: E731
        lines = [f"alter @vref[pulse] = {vec(ref)}"]
        if bk is not None:
            lines.append(f"alter @vbk[pulse] = {vec(bk)}")
        self.cmd("\n".join(lines))

    def take_cpu(self):
        """CPU seconds of the process since the last call."""
        try:
            f = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
            now = (int(f[11]) + int(f[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            now = self.cpu_mark
        d, self.cpu_mark = now - self.cpu_mark, now
        return d

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.proc.stdout.read()
        except (OSError, ValueError):
            pass
        self.proc.wait()
        self.log.close()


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


def lock_figures(w, vdd, n_settle=N_SETTLE, n_meas=N_MEAS):
    """One lock run's figures from its waveforms w (time, v(ref), v(clk_i) .. v(clk_qb)): the
    measured reference cycles are n_settle .. n_settle + n_meas - 1 after the first edge at the ref
    pin. locked = 1 when each of them holds exactly 16 rising clk_i edges (lock_counts) and the
    delay from each of their reference edges (opening and closing) to the next rising clk_i edge
    moves by at most PHASE_PCT % of the output period peak to peak (phase_test); then quad_figures
    over the measured cycles, in ps and %. Fails when the pin holds other than n_settle + n_meas + 1
    reference edges."""
    t = w["time"]
    ref = m.crossings(t, w["v(ref)"], vdd / 2, True, 0.1 * vdd)
    if ref.size != n_settle + n_meas + 1:
        raise BenchError(f"{ref.size} reference edges at the pin, {n_settle + n_meas + 1} expected")
    rise = {o: m.crossings(t, w[f"v({o})"], vdd / 2, True, 0.1 * vdd) for o in OUTPUTS}
    fall = {o: m.crossings(t, w[f"v({o})"], vdd / 2, False, 0.1 * vdd) for o in OUTPUTS}
    return edge_figures(ref, rise, fall, n_settle, n_meas)


def edge_figures(ref, rise, fall, n_settle=N_SETTLE, n_meas=N_MEAS):
    """lock_figures from edge times (s): ref, the rising edges at the ref pin; rise and fall,
    {output: edges} for OUTPUTS."""
    last = n_settle + n_meas
    counts, counts_ok = lock_counts(ref, rise.get("clk_i", []), n_settle, last)
    delays, pp, phase_ok = phase_test(ref, rise["clk_i"], n_settle, last)
    q = quad_figures(rise, fall, ref[n_settle], ref[last])
    every = m.edges_after(ref[:last + 1], rise["clk_i"]) - ref[:last + 1]   # the settling edges' too, for the log
    return {"locked": int(counts_ok and phase_ok), "counts_ok": int(counts_ok), "phase_ok": int(phase_ok),
            "counts": counts, "delays_ps": [float(x) * 1e12 for x in delays], "phase_pp_pct": pp,
            "delays_all_ps": [float(x) * 1e12 for x in every],
            "period_ps": q["period"] * 1e12, "cycles": q["cycles"],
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
    return bench.seeds_runs(everyone)


def verdicts(results, seeds):
    """{seed: figures or None} for summarise: a seed whose run failed or that did not lock is None."""
    return {s: (r if isinstance(r, dict) and r.get("locked") == 1 else None) for s, r in results.items() if s in seeds}


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def show_costs(bench):
    """The run's CPU time by part (core-minutes on one core): the nominal .nodeset and the
    calibration (their own processes), then the seeds' operating points, free runs and lock runs
    (and the runs of failed seeds past their last whole part)."""
    for name, sec in bench.batch_cpu.items():
        show(f"cpu_minutes_{name}", sec / 60)
    for part in ("op", "free", "lock", "failed"):
        show(f"cpu_minutes_{part}", bench.part_cpu.get(part, 0.0) / 60)


def report(results, seeds, show=show, log=print):
    """Print every seed's figures and the summary (name = value); returns (summary, failed): failed
    when any seed of `seeds` failed or did not lock, or the nominal seed 0 did not lock."""
    nominal = results.get(0)
    if isinstance(nominal, dict):
        show("nominal_locked", nominal["locked"])
        show("nominal_phase_pp_pct", nominal["phase_pp_pct"])
        show("nominal_spacing_err_ps", nominal["spacing_err_ps"])
        show("nominal_duty_err_pct", nominal["duty_err_pct"])
        if not nominal["locked"]:
            log(f"quadrature: the nominal seed did not lock: counts {nominal['counts']}, phase {nominal['phase_pp_pct']:.3f} % p-p")
    else:
        show("nominal_locked", 0)
        log(f"quadrature: the nominal run failed: {nominal[1] if nominal else 'no result'}")
    for s in seeds:
        r = results.get(s)
        if isinstance(r, dict):
            show(f"seed{s:02d}_locked", r["locked"])
            show(f"seed{s:02d}_phase_pp_pct", r["phase_pp_pct"])
            show(f"seed{s:02d}_spacing_err_ps", r["spacing_err_ps"])
            show(f"seed{s:02d}_duty_err_pct", r["duty_err_pct"])
            if not r["locked"]:
                log(f"quadrature: seed {s} did not lock: counts {r['counts']}, phase {r['phase_pp_pct']:.3f} % p-p "
                    f"(delays {', '.join(f'{d:.2f}' for d in r['delays_ps'])} ps)")
        else:
            show(f"seed{s:02d}_locked", 0)
            log(f"quadrature: seed {s} failed: {r[1] if r else 'no result'}")
    v = verdicts(results, seeds)
    for s in seeds:
        if v.get(s) is None:
            show(f"seed{s:02d}_failed", 1)
    good = [s for s in seeds if v.get(s) is not None]
    summary = summarise(v, seeds) if good else {"failed_seeds": len(seeds), "failed": list(seeds), "ok": False}
    if good:
        for key in ("spacing_err_ps", "duty_err_pct"):
            show(key, summary[key])
            show(f"{key}_seed", summary[f"{key}_seed"])
            show(f"{key}_mean", summary[f"{key}_mean"])
            show(f"{key}_sigma", summary[f"{key}_sigma"])
        show("spacing_err_cycle_ps_max", max(v[s]["spacing_err_cycle_ps"] for s in good))
        show("duty_err_cycle_pct_max", max(v[s]["duty_err_cycle_pct"] for s in good))
        show("phase_pp_pct_max", max(v[s]["phase_pp_pct"] for s in good))
    else:
        log("quadrature: every seed failed: no spacing or duty figure")
    show("failed_seeds", summary["failed_seeds"])
    failed = summary["failed_seeds"] > 0 or not (isinstance(nominal, dict) and nominal["locked"] == 1)
    return summary, failed


def prediction_check(folder, show=show, log=print):
    """A design run on a finished bench run's folder (no simulation): each seed's free frequency in
    its lock run before the first reference edge (the fit of its upward stage-0 crossings from
    FIT_AIM to T_AIM, as the aim reads them; lock_sNN.txt), against the nominal seed's at its own
    predicted code: the prediction's error in %, beside the seed's lock verdict. Returns the seeds."""
    rec = json.loads((Path(folder) / f"{BENCH}.json").read_text())      # the run folder's record
    res = rec["results"]
    f = {}
    for s, r in res.items():
        path = Path(folder) / BENCH / "w0" / f"lock_s{s}.txt"
        if not isinstance(r, dict) or not path.is_file():
            continue
        w = m.read_wrdata(path)
        f[int(s)] = 1.0 / crossing_fit(w["time"], w["v(p0)"] - w["v(n0)"], FIT_AIM, T_AIM)[0]
    if 0 not in f:
        raise BenchError("prediction check: the nominal seed has no lock run")
    seeds = sorted(k for k in f if k != 0)
    for s in seeds:
        err = 100 * (f[s] / f[0] - 1)
        r = res[str(s)]
        show(f"seed{s:02d}_prediction_err_pct", err)
        log(f"quadrature: seed {s}: band {r['band']} code {r['code']}: {err:+.3f} % against the nominal's "
            f"early frequency; locked {r['locked']}, counts {r['counts']}, phase {r['phase_pp_pct']:.2f} % p-p")
    return seeds


def main(argv):
    start = time.time()
    mode = "bench"
    if argv and argv[0] in ("sensitivity", "opcheck", "prediction"):
        mode, argv = argv[0], argv[1:]
    sys.argv = [sys.argv[0]] + argv
    signoff = bool(os.environ.get("SIGNOFF_DIR"))
    if signoff and mode != "bench":
        raise BenchError(f"the {mode} run is a design run, not a sign-off one")
    if not signoff and mode == "bench" and (os.environ.get("QUAD_N_SETTLE") or os.environ.get("QUAD_N_MEAS")):
        os.environ["RING_TAG"] = "_quadrature_long"     # a design run of other lengths: its own folder
    elif not signoff:
        os.environ["RING_TAG"] = {"bench": "_quadrature", "sensitivity": "_quadrature_sens", "opcheck": "_quadrature_op",
                                 "prediction": "_quadrature"}[mode]
    run, corner, temp, header, netlist, vdd, fref, env = ring.corner_setup()
    if corner not in loop.PRESETS:
        raise BenchError(f"no preset for corner {corner}")
    preset = loop.PRESETS[corner]
    sigma = sigma_2fin()
    jobs = 1 if signoff else int(os.environ.get("QUAD_JOBS", "1"))
    record = {"corner": corner, "temp": temp, "vdd": vdd, "fref": fref, "sigma_vt_2fin": sigma,
              "preset": preset, "mode": mode, "n_settle": N_SETTLE, "n_meas": N_MEAS}
    n = SEEDS if signoff else int(os.environ.get("QUAD_SEEDS", str(SEEDS)))
    max_step = step_cap_ps(corner, signoff)
    breaks = PROCESS_STEP.get(corner, {}).get("breaks_ps")
    record["max_step_ps"], record["breaks_ps"] = max_step, breaks
    # QUAD_N_SETTLE, QUAD_N_MEAS: other settling and measured cycles (design runs only: how long the
    # pull-in takes; the rows' figures come from N_SETTLE and N_MEAS)
    n_settle = N_SETTLE if signoff else int(os.environ.get("QUAD_N_SETTLE", str(N_SETTLE)))
    n_meas = N_MEAS if signoff else int(os.environ.get("QUAD_N_MEAS", str(N_MEAS)))
    record["n_settle"], record["n_meas"] = n_settle, n_meas
    log = lambda s: print(s, file=sys.stderr, flush=True)  # noqa: E731
    failed = False
    if mode == "bench":
        seeds = list(range(1, n + 1))
        bench = Bench(run / "quadrature", header, netlist, vdd, fref, env, preset, sigma, jobs=jobs, log=log,
                      max_step_ps=max_step, breaks_ps=breaks)
        bench.n_settle, bench.n_meas = n_settle, n_meas
        show("sigma_vt_2fin_mv", sigma * 1e3)
        show("mc_devices", sum(1 for x in bench.sigmas if x > 0))
        show("seeds", n)
        show("seed_first", seeds[0])
        show("seed_last", seeds[-1])
        show("measured_ref_cycles", n_meas)
        show("settling_ref_cycles", n_settle)
        results = measure_seeds(bench, seeds)
        record |= {"calibration": bench.cal, "results": {str(s): r for s, r in results.items()},
                   "batch_cpu_s": bench.batch_cpu, "part_cpu_s": bench.part_cpu}
        (run / f"{BENCH}.json").write_text(json.dumps(record, indent=1, default=float))
        summary, failed = report(results, seeds, log=log)
        record["summary"] = summary
        show_costs(bench)
    elif mode == "prediction":
        seeds = prediction_check(run, show, log)
    elif mode == "opcheck":
        seeds = [int(x) for x in os.environ.get("QUAD_OPCHECK_SEEDS", "0,1,2").split(",")]
        bench = Bench(run / "opcheck", header, netlist, vdd, fref, env, preset, sigma, log=log,
                      max_step_ps=max_step, breaks_ps=breaks)
        bench.nodeset()
        res = bench.op_check(seeds)
        record["op_check"] = {str(s): list(v) for s, v in res.items()}
        for s, (dv, node, c0, c1) in res.items():
            show(f"seed{s:02d}_op_max_dv_uv", dv * 1e6)
            log(f"quadrature: seed {s}: largest difference at {node}; CPU {c0:.2f} s without gmin stepping, {c1:.2f} s with")
            show(f"seed{s:02d}_op_cpu_s_nogmin", c0)
            show(f"seed{s:02d}_op_cpu_s_gmin", c1)
        bench.calibrate()
        record["halt_check"] = {}
        for s in [int(x) for x in os.environ.get("QUAD_HALTCHECK_SEEDS", "0,3").split(",") if x]:
            a, b = bench.halt_check(s)
            record["halt_check"][str(s)] = [a, b]
            for key in ("spacing_err_ps", "duty_err_pct", "phase_pp_pct"):
                show(f"seed{s:02d}_halted_{key}", a[key])
                show(f"seed{s:02d}_whole_{key}", b[key])
            show(f"seed{s:02d}_halt_max_delay_diff_ps", max(abs(x - y) for x, y in zip(a["delays_ps"], b["delays_ps"])))
    else:
        k = int(os.environ.get("QUAD_SENS_SEEDS", str(SENS_SEEDS)))
        seeds = list(range(1, k + 1))
        groups = os.environ.get("QUAD_GROUPS", ",".join(GROUPS)).split(",")
        base = None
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
    suffix = {"bench": "", "sensitivity": "_sensitivity", "opcheck": "_opcheck", "prediction": "_prediction"}[mode]
    (run / f"{BENCH}{suffix}.json").write_text(json.dumps(record, indent=1, default=float))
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
