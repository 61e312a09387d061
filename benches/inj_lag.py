"""The lock's lag behind the ring's creep in the injection block bench's locked run (reads a
condition folder of benches/inj_block.py; runs no simulation).

The bench sets fref to the free-running period at the replayed cycle, but the ring's free period
still creeps there (the band bank's inner nodes relax for hundreds of ns from the bench's rail
start: docs/notes/ring-start-creep.md), so the locked ring's timing error
e is still moving when the bench records it: a first-order lock lags a ramp. Model, one reference
cycle k to the next:

    e[k+1] = (1 - beta) e[k] + beta e_null + c d16[k],   d16[k] = 16 (T0(k) - Tref / 16)

with T0(k) the free run's mean period over reference cycle k (from pulse k's centre); c is 1 when
the model holds (the ring drifts 16 periods' detuning a cycle). A least-squares fit over pulses
k0.. gives beta, e_null (the lock's null at fref = f_free, held) and c; the lag is e at the replayed
pulse minus e_null. The detector's e_off is read against the recorded ring, so the lag adds to
every e_off (e_off at the null = e_off read + lag): the null code moves by -lag / slope and the
margins by -sgn lag / sigma (code 0) and +sgn lag / sigma (top code). An estimate from one run's
pulses; the bench's figures are not changed by it.

usage: python3 benches/inj_lag.py FOLDER [FOLDER ...]   (build/inj_block/NAME/CORNER_TEMPc)
"""
import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import pulse_share as ps  # noqa: E402
from measure import MeasureError  # noqa: E402

K0 = 2            # the first pulses (the pull-in) are left out of the fit
C_RANGE = (0.8, 1.25)


def lag_fit(e, d16, k0=K0):
    """beta, e_null, c and the fit's rms (s) of e[k+1] = (1 - beta) e[k] + beta e_null + c d16[k]
    (d16: one value a step, one fewer than e)."""
    e, d16 = np.asarray(e, dtype=float), np.asarray(d16, dtype=float)
    if e.ndim != 1 or d16.shape != (len(e) - 1,) or not (np.all(np.isfinite(e)) and np.all(np.isfinite(d16))):
        raise MeasureError("lag fit: e and d16 garbled")
    n = len(e) - 1 - k0
    if n < 4:
        raise MeasureError(f"lag fit: {len(e)} pulses, need at least {k0 + 5}")
    a = np.column_stack([e[k0:-1], np.ones(n), d16[k0:]])
    sol, *_ = np.linalg.lstsq(a, e[k0 + 1:], rcond=None)
    beta = 1.0 - sol[0]
    if not 0.02 < beta < 1.98:
        raise MeasureError(f"lag fit: beta {beta:.3f} is no lock")
    rms = float(np.sqrt(np.mean((e[k0 + 1:] - a @ sol) ** 2)))
    return {"beta": float(beta), "e_null": float(sol[1] / beta), "c": float(sol[2]), "rms": rms}


def cycle_detune(tc, centres, tref):
    """d16 for each pulse centre: 16 (the mean period of the rising crossings tc within the reference
    cycle after the centre - tref / 16)."""
    tc = np.asarray(tc, dtype=float)
    tm, per = 0.5 * (tc[1:] + tc[:-1]), np.diff(tc)
    out = []
    for a in centres:
        sel = (tm > a) & (tm <= a + tref)
        if sel.sum() < 8:
            raise MeasureError(f"free run: {sel.sum()} periods in the reference cycle after {a * 1e9:.3f} ns")
        out.append(16 * (per[sel].mean() - tref / 16))
    return np.array(out)


def pulse_centres(t, pulse, clk, vdd, n, tref):
    """The centres of the last n pulses, which must come one a reference cycle (within 5 %)."""
    cs, t_from = [], 0.0
    while True:
        try:
            p = ps.pulse_at(t, pulse, clk, vdd, t_from)
        except MeasureError:
            break
        cs.append(p["centre"])
        t_from = p["fall"] + 1e-12
    if len(cs) < n:
        raise MeasureError(f"locked run: {len(cs)} pulses, need {n}")
    cs = np.array(cs[-n:])
    if np.any(np.abs(np.diff(cs) / tref - 1) > 0.05):
        raise MeasureError("locked run: pulses not one a reference cycle")
    return cs


def condition_lag(folder, vdd=0.7):
    """The lag at one condition folder: the fit, e at the replayed pulse, the lag, and with the
    condition's result.json (if its null was measured) the null code and margins at the null."""
    folder = Path(folder)
    try:
        meta = json.loads((folder / "locked.json").read_text())
    except (OSError, ValueError) as err:
        raise MeasureError(f"{folder}: no locked runs ({err})") from None
    res, tref = meta["res"], 1.0 / meta["fr"]
    e = np.array(res["e_r0_ps"]) * 1e-12
    free = waves(folder / "free" / "out.txt", ["v(p0)", "v(n0)"])
    tc = ps.crossings(free["time"], free["v(p0)"] - free["v(n0)"], 0.0, "rise")
    r0 = waves(folder / "r0" / "out.txt", ["v(pulse)", "v(clk_bb)"])
    cen = pulse_centres(r0["time"], r0["v(pulse)"], r0["v(clk_bb)"], vdd, len(e), tref)
    fit = lag_fit(e, cycle_detune(tc, cen[:-1], tref))
    krec = len(e) - 3                          # the replayed pulse, M1 - 1 of M1 + 2
    out = {"beta_fit": fit["beta"], "c_fit": fit["c"], "fit_rms_fs": fit["rms"] * 1e15,
           "e_null_fit_ps": fit["e_null"] * 1e12, "e_recorded_ps": e[krec] * 1e12,
           "lag_ps": (e[krec] - fit["e_null"]) * 1e12,
           "c_check": "ok" if C_RANGE[0] <= fit["c"] <= C_RANGE[1] else "FAIL c outside 0.8..1.25"}
    rp = folder / "result.json"
    if rp.exists():
        r = json.loads(rp.read_text())
        if "null_code" in r:
            out |= at_null(r, out["lag_ps"])
    return out


def waves(path, names):
    """A run's wrdata file (measure.read_wrdata), which must hold the columns names."""
    data = measure.read_wrdata(path)
    miss = [n for n in names if n not in data]
    if miss:
        raise MeasureError(f"{path}: no column {' '.join(miss)}")
    return data


def at_null(r, lag_ps):
    """The null code and margins with every e_off moved by lag_ps (from a condition's result)."""
    slope, sig, top = r["e_off_slope_ps_per_code"], r["sigma_ps"], r["trim_top"]
    sgn = math.copysign(1.0, slope)
    e0 = r["e_off_ps_c0"] + lag_ps
    et = r[f"e_off_ps_c{top}"] + lag_ps
    return {"null_code_at_null": r["null_code"] - lag_ps / slope,
            "margin_code0_sigma_at_null": -sgn * e0 / sig, "margin_top_sigma_at_null": sgn * et / sig}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    bad = 0
    for f in argv:
        print(f"folder = {f}")
        try:
            out = condition_lag(f)
        except (MeasureError, KeyError) as err:
            print(f"check = FAIL {err}")
            bad += 1
            continue
        for k, v in out.items():
            print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
        bad += out["c_check"] != "ok"
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
