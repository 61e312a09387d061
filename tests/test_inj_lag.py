"""The lock's lag behind the ring's creep (benches/inj_lag.py): the fit's known answers (both ramp
signs, two betas), the detuning of a ring of known period, the pulse centres, the null code and
margins moved by the lag (both slope signs), a whole condition folder written with a creeping ring
and a lock that follows the model; missing or garbled inputs, which must fail."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import inj_lag as il  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12


def model(beta, e_null, c, d16, e0):
    e = [e0]
    for d in d16:
        e.append((1 - beta) * e[-1] + beta * e_null + c * d)
    return np.array(e)


@pytest.mark.parametrize("beta,c,slope", [(0.4, 1.0, -0.15), (0.6, 0.9, +0.2)])
def test_lag_fit_known_answers(beta, c, slope):
    d16 = (1.5 + slope * np.arange(11) + 0.01 * np.arange(11) ** 2) * PS
    e = model(beta, 6 * PS, c, d16, 9 * PS)
    fit = il.lag_fit(e, d16)
    assert fit["beta"] == pytest.approx(beta, rel=1e-9, abs=0)
    assert fit["e_null"] / PS == pytest.approx(6.0, rel=1e-9, abs=0)
    assert fit["c"] == pytest.approx(c, rel=1e-9, abs=0)
    assert fit["rms"] / PS < 1e-9


def test_lag_fit_garbled_fails():
    d16 = np.linspace(1, -1, 11) * PS
    e = model(0.4, 6 * PS, 1.0, d16, 9 * PS)
    for ee, dd in [(e, d16[:-1]), (e, np.append(d16[:-1], np.nan)), (e[:6], d16[:5])]:
        with pytest.raises(MeasureError):
            il.lag_fit(ee, dd)
    with pytest.raises(MeasureError):                  # a diverging e is no lock (beta -1.5)
        il.lag_fit(model(-1.5, 6 * PS, 1.0, d16, 9 * PS), d16)


def test_cycle_detune():
    tc = np.arange(0, 2000) * 250 * PS
    d = il.cycle_detune(tc, [10e-9, 50e-9], 16 * 250.1 * PS)
    assert d / PS == pytest.approx([-1.6, -1.6], rel=1e-6, abs=0)
    d = il.cycle_detune(tc, [10e-9], 16 * 249.9 * PS)
    assert d[0] / PS == pytest.approx(1.6, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):                  # the ring's data end within the cycle
        il.cycle_detune(tc, [498e-9], 4e-9)


def pulse_wave(t, centres, width=40 * PS, clk_lead=30 * PS, vdd=0.7):
    pulse = np.zeros_like(t)
    clk = np.zeros_like(t)
    for c in centres:
        pulse[np.abs(t - c) <= width / 2] = vdd
        clk[(t >= c - clk_lead) & (t <= c - clk_lead + 200 * PS)] = vdd
    return pulse, clk


def test_pulse_centres_last_n_and_spacing():
    t = np.arange(0, 30e-9, 0.5 * PS)
    cen = [2.5e-9] + [5e-9 + 4e-9 * k for k in range(6)]         # one early pulse before the six
    pulse, clk = pulse_wave(t, cen)
    got = il.pulse_centres(t, pulse, clk, 0.7, 6, 4e-9)
    assert got / 1e-9 == pytest.approx(np.array(cen[1:]) / 1e-9, rel=0, abs=1e-3)
    with pytest.raises(MeasureError):
        il.pulse_centres(t, pulse, clk, 0.7, 7, 4e-9)          # the early one is not a cycle before
    with pytest.raises(MeasureError):
        il.pulse_centres(t, pulse, clk, 0.7, 8, 4e-9)          # too few pulses


def test_at_null_both_slopes():
    r = {"e_off_slope_ps_per_code": 0.36, "sigma_ps": 3.0, "trim_top": 127, "null_code": 59.0,
         "e_off_ps_c0": -21.24, "e_off_ps_c127": 24.48}
    a = il.at_null(r, 0.72)
    assert a["null_code_at_null"] == pytest.approx(57.0, rel=1e-12, abs=0)
    assert a["margin_code0_sigma_at_null"] == pytest.approx(6.84, rel=1e-9, abs=0)
    assert a["margin_top_sigma_at_null"] == pytest.approx(8.4, rel=1e-9, abs=0)
    r |= {"e_off_slope_ps_per_code": -0.36, "e_off_ps_c0": 21.24, "e_off_ps_c127": -24.48}
    a = il.at_null(r, 0.72)
    assert a["null_code_at_null"] == pytest.approx(61.0, rel=1e-12, abs=0)
    assert a["margin_code0_sigma_at_null"] == pytest.approx(7.32, rel=1e-9, abs=0)
    assert a["margin_top_sigma_at_null"] == pytest.approx(7.92, rel=1e-9, abs=0)


def write(path, cols):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(cols)
    np.savetxt(path, np.column_stack([cols[n] for n in names]), fmt="%.12e", header=" ".join(names), comments="")


def folder_case(tmp_path, beta=0.45, e_null=6 * PS, n=12):
    t0, s = 250 * PS, -2e-6                          # the period creeps 2 fs a ns, from 250 ps
    tref = 16 * (t0 + s * 40e-9)
    t = np.arange(0, 56e-9, 1 * PS)
    phase = np.log1p(s * t / t0) / s
    write(tmp_path / "free" / "out.txt", {"time": t, "v(p0)": 0.6 + 0.1 * np.sin(2 * np.pi * phase),
                                          "v(n0)": 0.6 - 0.1 * np.sin(2 * np.pi * phase)})
    cen = 10e-9 + tref * np.arange(n)
    tl = t[t < cen[-1] + 1e-9]
    pulse, clk = pulse_wave(tl, cen)
    write(tmp_path / "r0" / "out.txt", {"time": tl, "v(pulse)": pulse, "v(clk_bb)": clk})
    tc = il.ps.crossings(t, np.sin(2 * np.pi * phase), 0.0, "rise")
    e = model(beta, e_null, 1.0, il.cycle_detune(tc, cen[:-1], tref), 9 * PS)
    (tmp_path / "locked.json").write_text(json.dumps({"fr": 1 / tref, "res": {"e_r0_ps": list(e / PS)}}))
    return e


def test_condition_lag_known_answer(tmp_path):
    e = folder_case(tmp_path)
    out = il.condition_lag(tmp_path)
    assert out["beta_fit"] == pytest.approx(0.45, rel=1e-4, abs=0)
    assert out["c_fit"] == pytest.approx(1.0, rel=1e-3, abs=0) and out["c_check"] == "ok"
    assert out["e_null_fit_ps"] == pytest.approx(6.0, rel=1e-4, abs=0)
    assert out["lag_ps"] == pytest.approx(e[9] / PS - 6.0, rel=1e-3, abs=0)
    assert out["lag_ps"] > 0.05                       # the period falls: the ring lags the null
    assert "null_code_at_null" not in out             # no result.json: no null
    r = {"e_off_slope_ps_per_code": 0.5, "sigma_ps": 3.0, "trim_top": 127, "null_code": 40.0,
         "e_off_ps_c0": -20.0, "e_off_ps_c127": 43.5}
    (tmp_path / "result.json").write_text(json.dumps(r))
    out = il.condition_lag(tmp_path)
    assert out["null_code_at_null"] == pytest.approx(40.0 - out["lag_ps"] / 0.5, rel=1e-12, abs=0)


def test_condition_lag_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        il.condition_lag(tmp_path)                    # no locked.json
    folder_case(tmp_path)
    (tmp_path / "r0" / "out.txt").write_text("time v(pulse)\n0 0\n1e-9 0.7\n")
    with pytest.raises(MeasureError):
        il.condition_lag(tmp_path)                    # no clk_bb column
    (tmp_path / "free" / "out.txt").write_text("time v(p0) v(n0)\n0 0.6 x\n1e-9 0.6 0.6\n")
    with pytest.raises(MeasureError):
        il.condition_lag(tmp_path)


def test_main_fails_on_a_bad_folder(tmp_path, capsys):
    assert il.main([str(tmp_path)]) == 1
    assert "check = FAIL" in capsys.readouterr().out
    assert il.main([]) == 2
