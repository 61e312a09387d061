#!/usr/bin/env python3
"""Bench "model": the blocks measured on transistors at the corner, then the noise budget, the
tracking loop linearised at the estimated jitter, and the cold start on the real-number model.

What it runs (benches/blockmeas.py builds every deck from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the
levels above the leaves, ip/ring_osc.sp and ip/ilcm_analog.sp, copied once into the run folder):
- the free-running ring with its taps' load as in ilcm_analog (a detector input, two output-buffer
  inputs and a divider input on every stage: the leaves' dummies), the injection switch's gate held
  at vss: 12 short runs (bands 0, 21, 42, 63 at DAC codes 0, 512, 1023 for NB = 6, ND = 10; each
  band's frequency at the three codes is a fit, quadratic in 1/f against the band code: a fit, not
  a run, for the bands between), two runs about the code that holds 16 x fref (Kdac, both at one
  step), each 4.5 ns read from 2 ns on, at 50 or more steps a period (the step a 50th of the
  shortest period the run can have, from the runs before it); one 60 ns run from en rising (bias
  settling, 5 ps steps);
- one transient with 24 charge kicks of 1 fC into p0, 6 periods apart, at phases of a
  golden-ratio sequence over the period: the ISF; a second, shorter one, the same deck up to its
  8th kick with every kick at 0.5 fC (the same instants, so the same phases and bias state):
  linearity, as one least-squares ratio of the two ISFs at those kicks, within 20 %; stage 0's
  node voltages over one period before the kicks give 16 bias points; both at 100 steps a period;
- .noise (.option sparse) of each ring_cell device at each bias point: white and flicker current PSD;
- the injected ring (the deck of the injection runs below), one run of three reference edges with
  the trim code changing between them, each aimed at the ring's crossing: delay from the ref pin to
  the pulse centre, the pulse's width, clk_bb against the pulse centre, and the trim gain (codes
  mid - 8, mid, mid + 8, one edge each), with the detectors driven by the ring's own stage outputs
  and the pulse on the ring's own switch;
- the injected ring as in ilcm_analog (the reference from a source with 18 ps edges through two kit
  inverters into the ref pin, then the macro's kit AND2 into pulse_gen; its pulse on ring_osc's
  switch; clk_bb on the two real detectors on stages 0 and 2, their outputs into the macro's kit
  XOR; every stage's taps as in the macro, the leaves' dummies where no real detector sits), 10
  pulses on a reference whose
  edges sit 16 local ring periods apart (the period's drift read from the ISF run) and are moved
  so that the ring's error ramps from +14 to -12 ps: the error and the pull at each pulse give
  beta_early, beta_late and the injection's null; the decisions give the detector's null. When
  the errors reached do not bracket both nulls (the decisions all alike, or fewer than two errors
  on a side of the injection's null), one more run of 10 pulses (two at most) aims 16 ps past the
  last error on the side that lacks, from 4 ps inside it, with the injection as measured so far
  (betas, null, the injected ring's drift a reference cycle, the first pulse's offset from its
  aim), within 0.2 of a period; the fits take every run's pulses. No further run when the beta
  fit fails on a side that does not pull over 4 or more pairs spanning 8 ps or more (a further run
  adds errors on the other side only): the bench then fails on that fit.
Then model/noise_budget.py: the ring from the ISF and the device noise (4 stages alike), the
reference at $SIGNOFF_REF_PN_DBC through the injection's low-pass times N^2, the detector's
quantisation, the DAC's quantisation, each through its transfer (SSB, rad^2/Hz), integrated from
$SIGNOFF_JITTER_F1 to $SIGNOFF_JITTER_F2; the tracking loop's unity gain and phase margin, its
latency (3 reference cycles: two synchroniser flops and the accumulator of rtl/ilcm_track.sv) and
its gain (the tracking gain's reset value in rtl/ilcm_pkg.sv); the model's parameter file; and
`bash model/run_cold_start.sh PARAMS` for lock_time_us.

Cost: the log gives each run's CPU time on one core; the bench prints sim_core_minutes (its ngspice
runs), model_core_minutes (run_cold_start.sh: the model's Verilator build when it is not built yet,
and its run) and core_minutes (both).

Every jitter, phase-noise and loop figure is an estimate from simulated sensitivities and device
noise: ngspice's devices are silent in transient, so no run here has random jitter.
Not measured here (the parameter file carries design values, listed in PARAM_DESIGN_VALUES): the
output duty cycles (the quadrature bench measures them under mismatch) and the duty detector's
thresholds. Not in the budget: the bias path's noise (tail mirror, replica amplifier), the
detector's own input noise, supply noise; mismatch.

Standalone: python3 benches/model.py [CORNER] runs in build/model_bench/CORNER with the header of
benches/header.py and the leaves of ip/.
"""
import json
import math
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
sys.path.insert(0, str(ROOT / "model"))
import blockmeas as bm  # noqa: E402
import dummies  # noqa: E402
import noise_budget as nbud  # noqa: E402
from measure import MeasureError  # noqa: E402

LEAVES = ["ring_cell", "band_bank", "tail_dac", "replica_bias", "inj_switch",
          "pulse_gen", "bbpd", "d2s_buf", "div2", "dcd"]
N_MULT = 16
STAGES = 4           # the four stages contribute alike (same cell, same load, shifted in phase)
XI = 2.0             # Weigandt's xi for the thermal-noise comparison (his range is 2 to 3)
LATENCY = 3          # reference cycles from the detector's decision to a new code
DEFAULT_KI = 10 / 1024  # LSB a cycle, used only while rtl/ilcm_pkg.sv has no tracking gain
PARAM_DESIGN_VALUES = {"duty_pct_0": 50.0, "duty_pct_1": 50.0, "duty_pct_2": 50.0, "duty_pct_3": 50.0,
                       "dcd_hi_pct": 55.0, "dcd_lo_pct": 45.0, "seed": 1}


class BenchError(RuntimeError):
    pass


def corner_setup():
    """Run folder, header, netlist, corner parameters: the sign-off command's, or standalone ones."""
    if os.environ.get("SIGNOFF_DIR"):
        e = os.environ
        run = Path(e["SIGNOFF_DIR"])
        spec = {"vdd": float(e["SIGNOFF_VDD"]), "temp": float(e.get("SIGNOFF_TEMP", "nan")),
                "fref": float(e["SIGNOFF_FREF"]), "ref_pn_dbc": float(e["SIGNOFF_REF_PN_DBC"]),
                "f1": float(e["SIGNOFF_JITTER_F1"]), "f2": float(e["SIGNOFF_JITTER_F2"])}
        header = Path(e["SIGNOFF_HEADER"]).read_text()
        # the sign-off netlist holds the leaves and what they call; the taps' dummies come from the
        # same leaf files (benches/dummies.py with_dummies)
        netlist = dummies.with_dummies(Path(e["SIGNOFF_NETLIST"]).read_text())
        return run, e["SIGNOFF_CORNER"], header, netlist, spec, os.environ.copy()
    import header as hdr
    import tomllib
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    c = {c["name"]: c for c in limits["corner"]}[corner]
    p = c["params"]
    spec = {"vdd": c["vdd"], "temp": c["temp"], "fref": p["fref"], "ref_pn_dbc": p["ref_pn_dbc"],
            "f1": p["jitter_f1"], "f2": p["jitter_f2"]}
    run = ROOT / "build" / "model_bench" / corner
    run.mkdir(parents=True, exist_ok=True)
    netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in LEAVES)
    env = os.environ.copy()
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    env["SPICE_USERINIT_DIR"] = str(run)
    return run, corner, hdr.header(corner), netlist, spec, env


def header_temp(header, fallback):
    mm = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", header)
    if mm:
        return float(mm[1])
    if math.isfinite(fallback):
        return fallback
    raise BenchError("the header gives no .temp")


def tracking_gain(root=ROOT):
    """(Ki in LSB a reference cycle, where it came from). Reads R_GAIN_TRK and F from
    rtl/ilcm_pkg.sv; while that file does not exist, 10/1024 LSB a cycle. Also checks that
    rtl/ilcm_track.sv still has the two-flop synchroniser that LATENCY assumes."""
    track = (root / "rtl" / "ilcm_track.sv").read_text()
    if not (re.search(r"bb_q1\s*<=\s*bb\s*;", track) and re.search(r"bb_q2\s*<=\s*bb_q1\s*;", track)):
        raise BenchError("rtl/ilcm_track.sv no longer has the two-flop bb synchroniser the latency assumes")
    pkg = root / "rtl" / "ilcm_pkg.sv"
    if not pkg.is_file():
        return DEFAULT_KI, "default 10/1024 LSB a cycle (rtl/ilcm_pkg.sv absent)"
    text = pkg.read_text()
    g = re.search(r"R_GAIN_TRK\s*=\s*(?:\d+\s*'\s*[dD]\s*)?(\d+)\s*;", text)
    f = re.search(r"localparam\s+int\s+F\s*=\s*(\d+)\s*;", text)
    if not g or not f:
        raise BenchError("rtl/ilcm_pkg.sv: no R_GAIN_TRK or F found")
    return int(g[1]) / 2 ** int(f[1]), f"rtl/ilcm_pkg.sv R_GAIN_TRK {g[1]} / 2^{f[1]}"


def device_isfs(meas):
    """Each ring_cell device's effective ISF at the bias points (s/C), from the ISF of p0.

    A device's noise current i flows from its drain to its source inside it: -i into the drain's
    node, +i into the source's. outp takes h_p(tau) (measured), outn h_n(tau) = h_p(tau - 1/2)
    (the differential stage's other side, half a period away). A current into the pair's common
    source (the tail) leaves through the two pair devices in the ratio of their gm, so it acts as
    a' into outn and (1 - a') into outp, a' = gm of the device draining outn / the pair's gm.
    Bias and supply nets (vdd, vss, vbp, vbn) take no charge. Any other node fails."""
    ph = np.asarray(meas["isf_phase"], float)
    hv = np.asarray(meas["isf_h"], float)
    tau = np.asarray(meas["noise_phase"], float)
    ext_ph = np.concatenate([ph - 1, ph, ph + 1])
    ext_h = np.concatenate([hv, hv, hv])
    h_p = np.interp(tau, ext_ph, ext_h)
    h_n = np.interp((tau - 0.5) % 1.0, ext_ph, ext_h)
    devs = meas["noise_devices"]
    ports = set(meas["cell_ports"])
    pair = [d for d in devs if d["d"] in ("outp", "outn") and d["s"] not in ports]
    tails = {d["s"] for d in pair}
    if len(pair) != 2 or len(tails) != 1 or {d["d"] for d in pair} != {"outp", "outn"}:
        raise BenchError("ring_cell: no source-coupled pair found (two devices draining outp and outn, sharing a source)")
    tail = tails.pop()
    gm_n = np.array([r["gm"] for r in next(d for d in pair if d["d"] == "outn")["points"]])
    gm_p = np.array([r["gm"] for r in next(d for d in pair if d["d"] == "outp")["points"]])
    a_n = gm_n / (gm_n + gm_p)

    def node_isf(node):
        if node == "outp":
            return h_p
        if node == "outn":
            return h_n
        if node == tail:
            return a_n * h_n + (1 - a_n) * h_p
        if node in ("vdd", "vss", "vbp", "vbn"):
            return np.zeros_like(tau)
        raise BenchError(f"ring_cell: node {node} has no ISF in this bench")

    out = {}
    for d in devs:
        out[d["name"]] = -node_isf(d["d"]) + node_isf(d["s"])
    return tau, out, a_n, tail


def ring_noise(meas):
    """sigma_T^2 (white, a period), G (flicker) of the ring; the share of each device; and the
    Weigandt comparison inputs (Iss, VGS - VT at balance, av at balance)."""
    tau, heff, a_n, tail = device_isfs(meas)
    t0 = meas["t0"]
    s2, g, share = 0.0, 0.0, {}
    for d in meas["noise_devices"]:
        sw = np.array([r["sw"] for r in d["points"]])
        kf = np.array([r["kf"] for r in d["points"]])
        s2d = STAGES * nbud.sigma_T2_white(tau, [heff[d["name"]]], [sw], t0)
        gd = STAGES * nbud.flicker_G(tau, [heff[d["name"]]], [kf])
        share[d["name"]] = {"sigma_T2": s2d, "G": gd}
        s2 += s2d
        g += gd
    # Weigandt's inputs: Iss = the tail device's mean current; at balance (a' nearest 1/2)
    # VGS - VT ~ 2 Id / gm = Iss / gm of one pair device, av = gm / (gds of the pair + the load)
    devs = {d["name"]: d for d in meas["noise_devices"]}
    tail_dev = [d for d in devs.values() if d["d"] == tail]
    if len(tail_dev) != 1:
        raise BenchError("ring_cell: no single tail device")
    iss = float(np.mean([abs(r["ids"]) for r in tail_dev[0]["points"]]))
    j = int(np.argmin(np.abs(a_n - 0.5)))
    pair_n = next(d for d in devs.values() if d["d"] == "outn" and d["s"] == tail)
    load_n = [d for d in devs.values() if d["d"] == "outn" and d["s"] == "vdd" or d["s"] == "outn" and d["d"] == "vdd"]
    gm = pair_n["points"][j]["gm"]
    gds = pair_n["points"][j]["gds"] + sum(d["points"][j]["gds"] for d in load_n)
    return {"sigma_T2": s2, "G": g, "by_device": share, "iss": iss, "vov": iss / gm, "av": gm / gds,
            "balance_phase": float(tau[j]), "a_n": list(a_n)}


def param_file(path, meas, sigma_t, nb_, nd_):
    """The model's parameter file (one `key value` a line)."""
    lines = [f"fref_hz {meas['fref_hz']:.9g}", f"nb {nb_}", f"nd {nd_}"]
    for band in range(2 ** nb_):
        lo, mid, hi = meas["band_table"][band]
        lines += [f"f_b{band}_lo_hz {lo:.9g}", f"f_b{band}_mid_hz {mid:.9g}", f"f_b{band}_hi_hz {hi:.9g}"]
    if meas["trim_s_per_lsb"] is None:
        raise BenchError("pulse_gen has no trim bus: trim_ps_per_lsb is not measured, no parameter file")
    if meas["bb_offset"] is None:
        raise BenchError("the detector's offset is not measured: no parameter file")
    lines += [f"beta_early {meas['beta_early']:.6g}", f"beta_late {meas['beta_late']:.6g}",
              f"pull_max_early_ui {meas['pull_max_early_ui']:.6g}", f"pull_max_late_ui {meas['pull_max_late_ui']:.6g}",
              f"bb_offset_ps {meas['bb_offset'] * 1e12:.6g}", f"trim_ps_per_lsb {meas['trim_s_per_lsb'] * 1e12:.6g}",
              f"bb_sigma_ps {sigma_t * 1e12:.6g}", f"bias_settle_ns {meas['bias_settle'] * 1e9:.6g}"]
    lines += [f"{k} {v}" for k, v in PARAM_DESIGN_VALUES.items()]
    for ln in lines:
        value = ln.split()[1]
        if not math.isfinite(float(value)):
            raise BenchError(f"parameter {ln.split()[0]} is not finite")
    Path(path).write_text("\n".join(lines) + "\n")


def cold_start(params, log, cost=None):
    """lock_time_us from `bash model/run_cold_start.sh PARAMS`; its CPU time (the model's build
    when it is not built yet, and its run) goes into cost as part "model"."""
    script = ROOT / "model" / "run_cold_start.sh"
    if not script.is_file():
        raise BenchError("model/run_cold_start.sh does not exist: no lock_time_us")
    t0 = os.times()
    # bounded by count (run_cold_start.sh gives the model +max_cycles), not by seconds
    done = subprocess.run(["bash", str(script), str(params)], cwd=ROOT, capture_output=True, text=True)
    t1 = os.times()
    if cost is not None:
        cost.add("model", (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system),
                 "run_cold_start")
    log(done.stdout[-2000:])
    if done.returncode:
        raise BenchError(f"run_cold_start.sh failed (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    mm = re.findall(r"(?m)^\s*lock_time_us\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)
    if len(mm) != 1:
        raise BenchError("run_cold_start.sh printed no single lock_time_us")
    return float(mm[0])


def main():
    start = time.time()
    run, corner, header, netlist, spec, env = corner_setup()
    logf = open(run / "model_bench.log", "w")

    def log(msg):
        print(msg, file=sys.stderr)
        print(msg, file=logf, flush=True)

    errors = []
    cost = bm.Cost()
    try:
        meas, _ = bm.measure_blocks(run, header, netlist, spec["vdd"], spec["fref"], env, log=log, n_mult=N_MULT,
                                    cost=cost)
    except Exception:
        for name, part, seconds in cost.runs:
            log(f"cost: {name} ({part}) {seconds:.1f} core-seconds")
        log("cost (core-minutes) until the failure: " + ", ".join(f"{k} {v:.2f}" for k, v in cost.minutes().items()))
        raise
    ki, ki_src = tracking_gain()
    ring = ring_noise(meas)
    temp_k = header_temp(header, spec["temp"]) + 273.15
    f = N_MULT * spec["fref"]
    l_weig = float(nbud.weigandt_l(1e6, f, ring["iss"], ring["vov"], temp_k, av=ring["av"], xi=XI))
    # the loop's injection strength at its operating point: the side of the injection null where
    # the detector's null sits (both sides' mean when it sits within the timing noise)
    p = {"fref": spec["fref"], "n": N_MULT, "kdac": meas["kdac_hz_per_lsb"], "ki": ki, "latency": LATENCY,
         "sigma_T2": ring["sigma_T2"], "G": ring["G"], "ref_pn_dbc": spec["ref_pn_dbc"],
         "f1": spec["f1"], "f2": spec["f2"], "beta": 0.5 * (meas["beta_early"] + meas["beta_late"])}
    fig0, _ = nbud.budget(p)
    if meas["bb_offset"] is None:
        errors.append(f"detector offset not measured: {meas['det_null_error']}")
    elif meas["bb_offset"] > fig0["sigma_t"]:
        p["beta"] = meas["beta_late"]
    elif meas["bb_offset"] < -fig0["sigma_t"]:
        p["beta"] = meas["beta_early"]
    p["beta"] = min(p["beta"], 1.0)
    fig, curves = nbud.budget(p)
    figures = {
        "bw_mhz": fig["bw_hz"] / 1e6, "pm_deg": fig["pm_deg"], "jitter_ps": fig["jitter"] * 1e12,
        "jitter_ring_ps": fig["jitter_ring"] * 1e12, "jitter_ref_ps": fig["jitter_ref"] * 1e12,
        "jitter_bb_ps": fig["jitter_bb"] * 1e12, "jitter_dac_ps": fig["jitter_dac"] * 1e12,
        "kdac_mhz_per_lsb": meas["kdac_hz_per_lsb"] / 1e6, "beta_early": meas["beta_early"],
        "beta_late": meas["beta_late"], "pull_max_early_ui": meas["pull_max_early_ui"],
        "pull_max_late_ui": meas["pull_max_late_ui"],
        "hold_range_fast_pct": 100 * meas["pull_max_early_ui"] / N_MULT,
        "hold_range_slow_pct": 100 * meas["pull_max_late_ui"] / N_MULT,
        "bb_offset_ps": None if meas["bb_offset"] is None else meas["bb_offset"] * 1e12,
        "l_1mhz_dbc": 10 * math.log10(fig["l_1mhz_free"]),
        "flicker_corner_mhz": fig["flicker_corner"] / 1e6,
        "weigandt_l_1mhz_dbc": 10 * math.log10(l_weig), "sigma_t_ps": fig["sigma_t"] * 1e12,
        "sigma_T_period_fs": math.sqrt(ring["sigma_T2"]) * 1e15, "band": meas["band"], "code": meas["code"],
        "f_free_ghz": meas["f0"] / 1e9, "trim_ps_per_lsb": None if meas["trim_s_per_lsb"] is None else meas["trim_s_per_lsb"] * 1e12,
        "bias_settle_ns": meas["bias_settle"] * 1e9, "isf_linearity_pct": 100 * meas["isf_linearity_err"],
        "band_fit_resid_pct": 100 * meas["band_fit_resid"], "beta_loop": p["beta"], "ki_lsb": ki,
    }
    params = run / "model_params.txt"
    try:
        param_file(params, meas, fig["sigma_t"], meas["nb"], meas["nd"])
        figures["lock_time_us"] = cold_start(params, log, cost)
    except (BenchError, subprocess.TimeoutExpired) as error:
        errors.append(str(error))
    # the bench's cost on one core: each run's CPU time in the log; the ngspice runs' sum, the
    # model's (its Verilator build when not built yet, and its run) and both together as figures
    for name, part, seconds in cost.runs:
        log(f"cost: {name} ({part}) {seconds:.1f} core-seconds")
    spent = cost.minutes()
    figures["sim_core_minutes"] = spent["total"] - spent.get("model", 0.0)
    figures["model_core_minutes"] = spent.get("model", 0.0)
    figures["core_minutes"] = spent["total"]
    log("cost (core-minutes): " + ", ".join(f"{k} {v:.2f}" for k, v in spent.items()))
    figures["bench_minutes"] = (time.time() - start) / 60
    # checks on the figures as found
    if not 0 < meas["beta_early"] <= 1 or not 0 < meas["beta_late"] <= 1:
        errors.append(f"beta outside (0, 1]: early {meas['beta_early']:.3g}, late {meas['beta_late']:.3g}")
    if meas["isf_linearity_err"] > 0.2:
        errors.append(f"ISF not linear: half kicks off by {100 * meas['isf_linearity_err']:.0f} % (limit 20 %)")
    result = {"corner": corner, "figures": figures, "budget_inputs": p, "ki_source": ki_src, "ring": ring,
              "curves": {k: list(map(float, v)) for k, v in curves.items()}, "cost_minutes": cost.minutes(),
              "errors": errors,
              "measurements": {k: v for k, v in meas.items() if k not in ("isf_free_rise",)}}
    (run / "model.json").write_text(json.dumps(result, indent=1, default=float))
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("note: the jitter, phase-noise and loop figures are estimates from simulated sensitivities "
          "(ISF from charge kicks, Kdac, beta) and .noise device noise; ngspice's devices are silent "
          f"in transient. Tracking gain: {ki_src}.")
    if errors:
        for e in errors:
            print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bm.BenchError, MeasureError, nbud.BudgetError, FileNotFoundError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
