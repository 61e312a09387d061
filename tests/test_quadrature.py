"""The quadrature bench's own measurements: the four spacings and duty cycles on synthetic edges
with known skews and duties, the lock count, the worst seed, a failed or unlocked seed, the run
status from an ngspice log, the code and band a free frequency asks for, and the reference aim.
The seed pipeline's arithmetic: the free frequency over its window, the calibration on fake runs
(kappa, Kdac over the codes run, the band ratio from either side, the delays), the prediction far
from the short run, the time step and its cap by corner, the reference's rising edges, duties below
50 %, a reference cycle of 17 edges, the worst of all four spacings, and one seed's run on a fake
ngspice pipe (free run, code, aim, figures; its failures failed seeds)."""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as q  # noqa: E402

PS = 1e-12
T = 250 * PS                    # output period
N = 20                          # output cycles in the synthetic waves


def waves(skew_ps=(0.0, 0.0, 0.0, 0.0), duty_pct=(50.0, 50.0, 50.0, 50.0), n=N, t0=1e-9, period=T):
    """Rising and falling edges of clk_i, clk_q, clk_ib, clk_qb: output j rises at t0 + j T/4 +
    skew_j + k T and stays high duty_j % of the period."""
    rise, fall = {}, {}
    for j, o in enumerate(q.OUTPUTS):
        r = t0 + j * period / 4 + skew_ps[j] * PS + np.arange(n) * period
        rise[o] = r
        fall[o] = r + duty_pct[j] / 100 * period
    return rise, fall


def window(n=N, t0=1e-9):
    return t0 - 1 * PS, t0 + (n - 1) * T + 1 * PS


def test_spacing_and_duty_known_answer():
    # clk_q 1.5 ps late, clk_ib 0.5 ps late, clk_qb 2.5 ps early: the spacings i->q, q->ib, ib->qb,
    # qb->i are off by +1.5, -1.0, -3.0, +2.5 ps; duties 50, 52.4, 48, 50.5 %
    rise, fall = waves((0.0, 1.5, 0.5, -2.5), (50.0, 52.4, 48.0, 50.5))
    r = q.quad_figures(rise, fall, *window())
    assert r["period"] * 1e12 == pytest.approx(250.0, rel=1e-9, abs=0)
    assert r["cycles"] == N - 1
    assert [x * 1e12 for x in r["spacing_errors"]] == pytest.approx([1.5, -1.0, -3.0, 2.5], rel=1e-6, abs=1e-6)
    assert r["spacing_err"] * 1e12 == pytest.approx(3.0, rel=1e-6, abs=0)
    assert r["duty_pct"] == pytest.approx([50.0, 52.4, 48.0, 50.5], rel=1e-9, abs=0)
    assert r["duty_err_pct"] == pytest.approx(2.4, rel=1e-6, abs=0)


def test_spacing_sign_and_direction():
    # the same skew on clk_q the other way: the first spacing short, the second long
    rise, fall = waves((0.0, -2.0, 0.0, 0.0))
    r = q.quad_figures(rise, fall, *window())
    assert [x * 1e12 for x in r["spacing_errors"]] == pytest.approx([-2.0, 2.0, 0.0, 0.0], rel=1e-6, abs=1e-6)
    assert r["spacing_err"] * 1e12 == pytest.approx(2.0, rel=1e-6, abs=0)


def test_quarter_of_the_measured_period():
    # a 240 ps output with clk_q placed a quarter of 250 ps after clk_i: 2.5 ps off a quarter of 240
    rise, fall = waves(period=240 * PS)
    rise["clk_q"] = rise["clk_q"] + 2.5 * PS
    fall["clk_q"] = fall["clk_q"] + 2.5 * PS
    r = q.quad_figures(rise, fall, 1e-9 - PS, 1e-9 + (N - 1) * 240 * PS + PS)
    assert r["period"] * 1e12 == pytest.approx(240.0, rel=1e-9, abs=0)
    assert r["spacing_errors"][0] * 1e12 == pytest.approx(2.5, rel=1e-6, abs=0)


def test_cycle_by_cycle_worst():
    # one cycle of clk_q 4 ps late: the mean error is 4/19 ps, the worst cycle's 4 ps
    rise, fall = waves()
    rise["clk_q"] = rise["clk_q"].copy()
    rise["clk_q"][5] += 4 * PS
    r = q.quad_figures(rise, fall, *window())
    assert r["spacing_err"] * 1e12 == pytest.approx(4.0 / (N - 1), rel=1e-6, abs=0)
    assert r["spacing_err_cycle"] * 1e12 == pytest.approx(4.0, rel=1e-6, abs=0)


def test_swapped_edge_order_fails():
    rise, fall = waves()
    rise["clk_q"], rise["clk_qb"] = rise["clk_qb"], rise["clk_q"]
    fall["clk_q"], fall["clk_qb"] = fall["clk_qb"], fall["clk_q"]
    with pytest.raises(q.BenchError, match="edge order"):
        q.quad_figures(rise, fall, *window())


def test_missing_or_garbled_edges_fail():
    rise, fall = waves()
    for broken in ({**rise, "clk_ib": np.array([])},
                   {**rise, "clk_q": np.where(np.arange(N) == 3, np.nan, rise["clk_q"])},
                   {**rise, "clk_qb": rise["clk_qb"][::-1]},
                   {k: v for k, v in rise.items() if k != "clk_q"}):
        with pytest.raises(q.BenchError):
            q.quad_figures(broken, fall, *window())
    # a missing falling edge
    short = {**fall, "clk_ib": fall["clk_ib"][:5]}
    with pytest.raises(q.BenchError, match="falling"):
        q.quad_figures(rise, short, *window())
    # too few clk_i cycles in the window, and an empty window
    with pytest.raises(q.BenchError):
        q.quad_figures(rise, fall, 1e-9 - PS, 1e-9 + T + PS)
    with pytest.raises(q.BenchError):
        q.quad_figures(rise, fall, 2e-9, 2e-9)


def test_lock_counts():
    t_ref = 16 * T
    ref = 1e-9 + np.arange(5) * t_ref
    clk = 1e-9 + 30 * PS + np.arange(16 * 5) * T
    counts, ok = q.lock_counts(ref, clk, 2, 4)
    assert counts == [16, 16] and ok
    slow = 1e-9 + 30 * PS + np.arange(16 * 5) * T * 16 / 15   # 15 edges a reference cycle
    counts, ok = q.lock_counts(ref, slow, 2, 4)
    assert not ok and min(counts) == 15
    with pytest.raises(q.BenchError):
        q.lock_counts(ref, clk, 2, 5)      # past the last reference edge
    with pytest.raises(q.BenchError):
        q.lock_counts(ref[:1], clk, 0, 1)


def rec(sp, du, locked=1):
    return {"spacing_err_ps": sp, "duty_err_pct": du, "locked": locked}


def test_worst_seed_in_both_orders():
    for a, b in ((1, 2), (2, 1)):
        res = {a: rec(2.0, 0.5), b: rec(1.0, 1.5), 3: rec(0.5, 0.25)}
        s = q.summarise(res, [1, 2, 3])
        assert s["spacing_err_ps"] == pytest.approx(2.0, rel=1e-12, abs=0)
        assert s["spacing_err_ps_seed"] == a
        assert s["duty_err_pct"] == pytest.approx(1.5, rel=1e-12, abs=0)
        assert s["duty_err_pct_seed"] == b
        assert s["spacing_err_ps_mean"] == pytest.approx(3.5 / 3, rel=1e-12, abs=0)
        assert s["duty_err_pct_sigma"] == pytest.approx(float(np.std([0.5, 1.5, 0.25], ddof=1)), rel=1e-12, abs=0)
        assert s["failed_seeds"] == 0 and s["ok"]


def test_unlocked_or_failed_seed_fails_the_run():
    results = {1: rec(1.0, 1.0), 2: rec(0.1, 0.1, locked=0), 3: (None, "ngspice run failed")}
    v = q.verdicts(results, [1, 2, 3])
    assert v[2] is None and v[3] is None
    s = q.summarise(v, [1, 2, 3])
    assert s["failed_seeds"] == 2 and s["failed"] == [2, 3] and not s["ok"]
    # an unlocked seed with the worst figures is not taken as the worst (it failed instead)
    assert s["spacing_err_ps_seed"] == 1
    with pytest.raises(q.BenchError):
        q.summarise({1: rec(1.0, 1.0)}, [1, 2])           # a seed missing
    with pytest.raises(q.BenchError):
        q.summarise({1: None, 2: None}, [1, 2])           # every seed failed
    with pytest.raises(q.BenchError):
        q.summarise({1: rec(float("nan"), 1.0)}, [1])     # a figure that is not a number


def test_run_status():
    log = "\n".join(["Circuit: x", "Initial Transient Solution", "QUAD_RUN_DONE a",
                     "Error: Transient op failed, timestep too small", "QUAD_RUN_DONE b",
                     "Note: fine", "QUAD_RUN_DONE c"])
    st = q.run_status(log, ["a", "b", "c", "d"], 0)
    assert st["a"] is None and st["c"] is None
    assert "timestep too small" in st["b"]
    assert "no end of run d" in st["d"]


def test_next_setting():
    kdac, ratio = 0.4e6, 1.03
    # 2 MHz slow at code 500: 5 LSB up; 2 MHz fast: 5 down
    assert q.next_setting(26, 500, 3.998e9, 4.0e9, kdac, ratio, 6, 10) == (26, 505)
    assert q.next_setting(26, 500, 4.002e9, 4.0e9, kdac, ratio, 6, 10) == (26, 495)
    # 3 % slow at code 900: past the DAC's top, one band down (faster by 3 %)
    b, c = q.next_setting(26, 900, 3.88e9, 4.0e9, kdac, ratio, 6, 10)
    assert b == 25 and c == round(900 + (4.0e9 - 3.88e9 * 1.03) / kdac)
    # 5 % slow at code 900: two bands down
    b, c = q.next_setting(26, 900, 3.8e9, 4.0e9, kdac, ratio, 6, 10)
    assert b == 24 and c == round(900 + (4.0e9 - 3.8e9 * 1.03 ** 2) / kdac)
    # 3 % fast at code 100: one band up
    b, c = q.next_setting(26, 100, 4.12e9, 4.0e9, kdac, ratio, 6, 10)
    assert b == 27 and c == round(100 + (4.0e9 - 4.12e9 / 1.03) / kdac)
    with pytest.raises(q.BenchError):
        q.next_setting(0, 1000, 2.0e9, 4.0e9, kdac, ratio, 6, 10)  # no band reaches
    with pytest.raises(q.BenchError):
        q.next_setting(26, 500, 4.0e9, 4.0e9, -kdac, ratio, 6, 10)


def test_aim_reference():
    # a 250 ps sine crossing upward at 1 ns + k T: the pulse centre (100 ps after the source edge)
    # falls on the first upward crossing after t_after + 100 ps (3.25 ns), not on the downward one
    # at 3.125 ns
    t = np.arange(0, 3e-9, 1 * PS)
    diff = 0.2 * np.sin(2 * np.pi * (t - 1e-9) / T)
    tref = q.aim_reference(t, diff, 3e-9, 100 * PS, 1.5e-9)
    assert (tref + 100 * PS) * 1e12 == pytest.approx(3250.0, rel=0, abs=0.05)
    # the sign of the wave swapped: its upward crossings now lie at 1.125 ns + k T
    tref = q.aim_reference(t, -diff, 3e-9, 100 * PS, 1.5e-9)
    assert (tref + 100 * PS) * 1e12 == pytest.approx(3125.0, rel=0, abs=0.05)
    with pytest.raises(q.BenchError):
        q.aim_reference(t[:100], diff[:100], 3e-9, 100 * PS, 1.5e-9)


def test_seed_offsets():
    sig = np.array([0.01, 0.02, 0.0])
    assert np.all(q.seed_offsets(0, sig) == 0)
    a, b = q.seed_offsets(3, sig), q.seed_offsets(3, sig)
    assert np.array_equal(a, b) and a[2] == 0 and a[0] != 0
    assert not np.array_equal(q.seed_offsets(4, sig), a)


RAW = """Title: x
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(xr.vbp)\tvoltage
\t3\tv(n.xbb0.n1#di)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t7.000000e-01
\t2.580000e-01
\t1.000000e-01
\t-1.000000e-03
 1\t1.000000e-12
\t7.100000e-01
\t2.600000e-01
\t1.000000e-01
\t-1.000000e-03
"""


def test_read_op_raw(tmp_path):
    f = tmp_path / "op.raw"
    f.write_text(RAW)
    nodes = q.read_op_raw(f)
    # the first point's node voltages only: no time, no device-internal node, no current
    assert nodes == {"vdd": pytest.approx(0.7, rel=1e-12, abs=0), "xr.vbp": pytest.approx(0.258, rel=1e-12, abs=0)}
    with pytest.raises(q.BenchError):
        q.read_op_raw(tmp_path / "missing.raw")
    f.write_text(RAW.replace("Values:", "Valuez:"))
    with pytest.raises(q.BenchError):
        q.read_op_raw(f)
    f.write_text(RAW.split("Values:")[0] + "Values:\n 0\t0.0\n\t0.7\n")
    with pytest.raises(q.BenchError):
        q.read_op_raw(f)


def test_breakpoint_source():
    text = q.breakpoint_source(60.0, 84.0, 4e-9)
    line = [x for x in text.splitlines() if x.startswith("Vbk ")][0]
    # delay tref0 + 60 ps, 1 ps edges, high 23 ps (so the falling edge ends 84 ps after), period 4 ns
    assert line == "Vbk bk 0 pulse(0 1m {tref0+6e-11} 1p 1p 23.000p 4000.0000p)"
    for bad in [(84.0, 60.0), (0.0, 84.0), (60.0, 60.5), (60.0, 5000.0)]:
        with pytest.raises(q.BenchError):
            q.breakpoint_source(*bad, 4e-9)


def test_ff_takes_the_loop_benchs_breakpoints_and_a_finer_cap():
    assert q.PROCESS_STEP["ff"]["max_step_ps"] == pytest.approx(3.0, abs=0)
    assert q.PROCESS_STEP["ff"]["breaks_ps"] == (60.0, 84.0)
    assert "tt" not in q.PROCESS_STEP and "ss" not in q.PROCESS_STEP


# ---------------------------------------------------------------- the lock criterion and the seed's figures

T_REF = 16 * T


def locked_edges(n_ref=3, t0=2e-9, delay_ps=125.0, drift_ps=0.0, skew_ps=(0.0, 0.0, 0.0, 0.0),
                 duty_pct=(50.0, 50.0, 50.0, 50.0)):
    """Reference edges at the pin (n_ref, T_REF apart) and the four outputs' edges: clk_i's first
    rising edge delay_ps after the first reference edge, its period T less drift_ps / 16 (the phase
    against the reference moves drift_ps earlier each reference cycle while each cycle still holds
    16 edges), the others placed as in waves()."""
    ref = t0 + np.arange(n_ref) * T_REF
    period = T - drift_ps * PS / 16
    n = 16 * n_ref + 4
    rise, fall = waves(skew_ps, duty_pct, n=n, t0=t0 + delay_ps * PS, period=period)
    return ref, rise, fall


def test_edge_figures_known_answer():
    # one settling and one measured cycle, clk_q 1.5 ps late, clk_qb 2.5 ps early, duties as above
    ref, rise, fall = locked_edges(skew_ps=(0.0, 1.5, 0.5, -2.5), duty_pct=(50.0, 52.4, 48.0, 50.5))
    r = q.edge_figures(ref, rise, fall, n_settle=1, n_meas=1)
    assert r["locked"] == 1 and r["counts_ok"] == 1 and r["phase_ok"] == 1
    assert r["counts"] == [16]
    assert r["delays_ps"] == pytest.approx([125.0, 125.0], rel=0, abs=1e-6)
    assert r["phase_pp_pct"] == pytest.approx(0.0, abs=1e-6)
    assert r["spacing_errors_ps"] == pytest.approx([1.5, -1.0, -3.0, 2.5], rel=0, abs=1e-6)
    assert r["spacing_err_ps"] == pytest.approx(3.0, rel=1e-6, abs=0)
    assert r["duty_err_pct"] == pytest.approx(2.4, rel=1e-6, abs=0)
    assert r["period_ps"] == pytest.approx(250.0, rel=1e-9, abs=0)
    assert r["cycles"] == 15          # the clk_i cycles with a whole period inside the measured window


def test_slow_slip_caught_by_phase_not_by_count():
    # 16 clk_i edges every reference cycle, the phase 11 ps earlier each cycle (the old bench's seed 2
    # moved from -0.3 to -91 ps over 8 cycles): 4.4 % of the output period, above 2 %
    for drift in (11.0, -11.0):
        ref, rise, fall = locked_edges(drift_ps=drift)
        r = q.edge_figures(ref, rise, fall, n_settle=1, n_meas=1)
        assert r["counts"] == [16] and r["counts_ok"] == 1
        assert r["phase_pp_pct"] == pytest.approx(100 * 11.0 / 250.0, rel=1e-3, abs=0)
        assert r["phase_ok"] == 0 and r["locked"] == 0
    # 4 ps a cycle (1.6 %) passes, 6 ps (2.4 %) does not: the bound is 2 % of the output period
    for drift, ok in ((4.0, 1), (-4.0, 1), (6.0, 0), (-6.0, 0)):
        ref, rise, fall = locked_edges(drift_ps=drift)
        assert q.edge_figures(ref, rise, fall, n_settle=1, n_meas=1)["phase_ok"] == ok


def test_phase_over_several_cycles_and_wrap():
    # three measured cycles, the delay moving +1, -3, +1 ps: peak to peak 3 ps (1.2 %), met
    ref = 2e-9 + np.arange(4) * T_REF
    delays = np.array([100.0, 101.0, 98.0, 99.0]) * PS
    clk = np.sort(np.concatenate([r + d + np.arange(16) * T for r, d in zip(ref, delays)]))
    d, pp, ok = q.phase_test(ref, clk, 0, 3)
    assert d * 1e12 == pytest.approx([100.0, 101.0, 98.0, 99.0], rel=0, abs=1e-6)
    assert pp == pytest.approx(100 * 3.0 / 250.0, rel=1e-9, abs=0) and ok
    # a delay that crosses a clk_i edge (1 ps, then 249 ps: the same phase 2 ps apart) is unwrapped
    ref = 2e-9 + np.arange(3) * T_REF
    clk = np.sort(np.concatenate([ref[0] + 1 * PS + np.arange(16) * T,
                                  ref[1] - 1 * PS + np.arange(1, 17) * T, [ref[2] + 1 * PS]]))
    d, pp, ok = q.phase_test(ref, clk, 0, 2)
    assert pp == pytest.approx(100 * 2.0 / 250.0, rel=1e-6, abs=0) and ok


def test_edge_figures_missing_or_garbled():
    ref, rise, fall = locked_edges()
    with pytest.raises(q.BenchError):                   # no clk_i edge after the closing reference edge
        cut = {**rise, "clk_i": rise["clk_i"][rise["clk_i"] < ref[2]]}
        q.edge_figures(ref, cut, fall, n_settle=1, n_meas=1)
    with pytest.raises(q.BenchError):                   # too few reference edges for the window
        q.edge_figures(ref[:2], rise, fall, n_settle=1, n_meas=1)
    with pytest.raises(q.BenchError):                   # no clk_i at all
        q.edge_figures(ref, {**rise, "clk_i": np.array([])}, fall, n_settle=1, n_meas=1)
    with pytest.raises(q.BenchError):                   # a reference edge that is not a number
        q.edge_figures(np.array([ref[0], np.nan, ref[2]]), rise, fall, n_settle=1, n_meas=1)
    with pytest.raises(q.BenchError):
        q.phase_test(ref, rise["clk_i"], 1, 1)          # an empty window
    # 15 clk_i edges in the measured cycle: counted, not locked
    few = {**rise, "clk_i": np.delete(rise["clk_i"], 20)}
    r = q.edge_figures(ref, few, fall, n_settle=1, n_meas=1)
    assert r["counts"] == [15] and r["counts_ok"] == 0 and r["locked"] == 0


def wave_dict(ref, rise, fall, vdd=0.7, ramp=1 * PS, ref_high=T_REF / 2):
    """Waveforms of the reference pin and the four outputs, each a trapezoid with 1 ps ramps centred
    on its given rising and falling edges (so each crosses vdd/2 exactly there), on one time axis;
    the reference pin high ref_high after each rising edge."""
    ref_fall = ref + ref_high
    sig = {"v(ref)": (ref, ref_fall)} | {f"v({o})": (rise[o], fall[o]) for o in q.OUTPUTS}
    t_end = max(ref_fall[-1], max(f[-1] for f in fall.values())) + 100 * PS
    pts = {}
    for name, (r_e, f_e) in sig.items():
        ev = sorted([(a, 1) for a in r_e] + [(b, 0) for b in f_e])
        tt, vv = [0.0], [0.0]
        for a, hi in ev:
            tt += [a - ramp / 2, a + ramp / 2]
            vv += [0.0, vdd] if hi else [vdd, 0.0]
        tt.append(t_end)
        vv.append(vv[-1])
        pts[name] = (np.array(tt), np.array(vv))
    t = np.unique(np.concatenate([p[0] for p in pts.values()]))
    return {"time": t} | {name: np.interp(t, *pts[name]) for name in sig}


def test_lock_figures_from_waveforms():
    ref, rise, fall = locked_edges(skew_ps=(0.0, 2.0, 0.0, 0.0))
    w = wave_dict(ref, rise, fall)
    r = q.lock_figures(w, 0.7, n_settle=1, n_meas=1)
    assert r["locked"] == 1
    assert r["spacing_err_ps"] == pytest.approx(2.0, rel=0, abs=0.01)
    with pytest.raises(q.BenchError):                   # one reference edge more than the window's
        q.lock_figures(w, 0.7, n_settle=0, n_meas=1)


def test_predict_code():
    cal = {"kappa": 0.995, "kdac": 0.4e6, "band_ratio": 1.02, "f_short": 4.02e9}
    # 4.02 GHz at code 471: times kappa 3.9999 GHz, 0.1 MHz slow, so code 471 + 0.1/0.4 = 471 (rounded)
    assert q.predict_code(4.02e9, cal, 26, 471, 4.0e9, 6, 10) == (26, 471)
    # 20 MHz fast after kappa: 50 LSB down with Kdac scaled by the seed's frequency
    f = (4.0e9 + 20e6) / 0.995
    b, c = q.predict_code(f, cal, 26, 471, 4.0e9, 6, 10)
    assert b == 26 and c == round(471 - 20e6 / (0.4e6 * f / 4.02e9))
    # 15 % fast: past the DAC's bottom, bands up
    b, c = q.predict_code(4.6e9 / 0.995, cal, 26, 471, 4.0e9, 6, 10)
    assert b > 26
    for bad in ({**cal, "kdac": -1.0}, {k: v for k, v in cal.items() if k != "kappa"}, {**cal, "kappa": float("nan")}):
        with pytest.raises(q.BenchError):
            q.predict_code(4.02e9, bad, 26, 471, 4.0e9, 6, 10)
    with pytest.raises(q.BenchError):
        q.predict_code(0.0, cal, 26, 471, 4.0e9, 6, 10)


def fig(sp, du, locked=1, pp=0.5):
    return {"spacing_err_ps": sp, "duty_err_pct": du, "locked": locked, "phase_pp_pct": pp,
            "spacing_err_cycle_ps": sp + 1, "duty_err_cycle_pct": du + 1, "counts": [16], "delays_ps": [1.0, 1.2]}


def run_report(results, seeds):
    lines, logs = [], []
    summary, failed = q.report(results, seeds, show=lambda n, v: lines.append((n, v)), log=logs.append)
    return dict(lines), lines, logs, summary, failed


def test_report_figures_and_failed_seeds():
    # seed 2 locked with the worst spacing, seed 3 with the worst duty, seed 4 slipped, seed 5's run failed
    for a, b in ((2, 3), (3, 2)):
        res = {0: fig(0.1, 0.4), 1: fig(1.0, 1.0), a: fig(5.0, 0.5), b: fig(0.5, 4.0),
               4: fig(9.0, 9.0, locked=0, pp=4.4), 5: (None, "seed 5: ngspice: Timestep too small")}
        d, lines, logs, summary, failed = run_report(res, [1, 2, 3, 4, 5])
        assert d["spacing_err_ps"] == 5.0 and d["spacing_err_ps_seed"] == a
        assert d["duty_err_pct"] == 4.0 and d["duty_err_pct_seed"] == b
        assert d["failed_seeds"] == 2 and d["seed04_failed"] == 1 and d["seed05_failed"] == 1
        assert "seed01_failed" not in d and d["seed04_locked"] == 0 and d["seed05_locked"] == 0
        assert d["seed04_spacing_err_ps"] == 9.0      # printed, but not the row's figure
        assert d["nominal_locked"] == 1 and failed
        assert any("seed 4 did not lock" in x for x in logs) and any("Timestep too small" in x for x in logs)
    # every seed locked: not failed; the nominal seed unlocked: failed
    res = {0: fig(0.1, 0.4), 1: fig(1.0, 2.0), 2: fig(2.0, 1.0)}
    assert not run_report(res, [1, 2])[4]
    assert run_report({**res, 0: fig(0.1, 0.4, locked=0)}, [1, 2])[4]
    # every seed failed: no spacing or duty figure at all, and failed
    d, _, _, _, failed = run_report({0: fig(0.1, 0.4), 1: (None, "x"), 2: (None, "y")}, [1, 2])
    assert failed and d["failed_seeds"] == 2 and "spacing_err_ps" not in d and "duty_err_pct" not in d


TINY = """* the pipe's own test: a reference source into an RC
.param tref0=1
Vref ref 0 pulse(0 0.7 {tref0} 18p 18p 482p 1n)
R1 ref out 1k
C1 out 0 10f
"""


def test_pipe_halt_alter_resume(tmp_path):
    # the lock run's mechanics on a tiny deck in ngspice itself: halt past 1 ns, put the reference's
    # first edge at 1.3 ns, resume to the end; the edges then lie at 1.3 ns + k ns (mid-edge + 9 ps)
    with q.NgPipe(tmp_path, None, TINY + ".control\n") as ng:
        ng.setup(["alterparam tref0 = 1"], ["v(ref)", "v(out)"])
        t_halt = ng.tran_halted(1e-12, 3.2e-9, 0.0, 1e-9)
        assert 1e-9 < t_halt < 1.01e-9
        ng.alter_reference([0.0, 0.7, 1.3e-9, 18e-12, 18e-12, 482e-12, 1e-9])
        ng.resume_to_end()
        w = ng.waves("tiny", ["v(ref)", "v(out)"])
        assert ng.take_cpu() >= 0
    edges = q.m.crossings(w["time"], w["v(ref)"], 0.35, True)
    assert edges * 1e12 == pytest.approx([1309.0, 2309.0], rel=0, abs=0.5)
    # a run that never reaches its halt, a transient cut short and a bad vector all fail
    with q.NgPipe(tmp_path, None, TINY) as ng:
        ng.setup(["alterparam tref0 = 0.5n"], ["v(ref)"])
        with pytest.raises(q.BenchError, match="did not halt"):
            ng.tran_halted(1e-12, 1e-9, 0.0, 2e-9)
        with pytest.raises(q.BenchError):
            ng.waves("bad", ["v(nowhere)"])
        ng.t_stop = 5e-9
        with pytest.raises(q.BenchError, match="ended at"):
            ng.check_end()


def test_crossing_fit():
    # a 250 ps sine crossing upward at 1 ns + k T: the fit's period and first crossing after 1.1 ns
    t = np.arange(0, 3e-9, 1 * PS)
    diff = 0.2 * np.sin(2 * np.pi * (t - 1e-9) / T)
    period, first = q.crossing_fit(t, diff, 1.1e-9, 2.9e-9)
    assert period * 1e12 == pytest.approx(250.0, rel=1e-4, abs=0)
    assert first * 1e12 == pytest.approx(1250.0, rel=0, abs=0.05)
    with pytest.raises(q.BenchError):
        q.crossing_fit(t, diff, 2.0e-9, 2.5e-9)      # two crossings only


# ---------------------------------------------------------------- the seed pipeline's arithmetic

VDD = 0.7


def clock(t, phase):
    """A clock between 0 and VDD that rises through VDD/2 where `phase` (cycles) is a whole number."""
    return VDD / 2 * (1 + np.clip(20 * np.sin(2 * np.pi * phase), -1, 1))


def test_free_estimate_known_answer_over_its_window_only():
    # 3 GHz up to 1.5 ns, 4.1 GHz to 3 ns, 5 GHz after: the window [1.5, 3) ns reads 4.1 GHz
    t = np.arange(0, 4e-9, 0.5 * PS)
    a, b = 1.5e-9, 3e-9
    ph = np.where(t < a, 3e9 * t, np.where(t < b, 3e9 * a + 4.1e9 * (t - a), 3e9 * a + 4.1e9 * (b - a) + 5e9 * (t - b)))
    assert q.free_estimate(t, VDD, clock(t, ph), a, b) == pytest.approx(4.1e9, rel=1e-6, abs=0)
    assert q.free_estimate(t, VDD, clock(t, ph), b, 4e-9) == pytest.approx(5e9, rel=1e-6, abs=0)


def test_free_estimate_counts_each_rising_edge_once():
    # 4 GHz at 25 % duty: rising edges only, whole periods between the first and the last
    t = np.arange(0, 3e-9, 0.5 * PS)
    duty = np.where(((4e9 * t) % 1.0) < 0.25, VDD, 0.0)
    assert q.free_estimate(t, VDD, duty, 1.5e-9, 3e-9) == pytest.approx(4e9, rel=1e-3, abs=0)


def test_free_estimate_too_few_edges_fails():
    t = np.arange(0, 3e-9, 0.5 * PS)
    with pytest.raises(q.BenchError, match="at least 4"):
        q.free_estimate(t, VDD, clock(t, 2e9 * t), 1.5e-9, 3e-9)          # 3 edges in 1.5 ns
    with pytest.raises(q.BenchError):
        q.free_estimate(t, VDD, np.zeros_like(t), 1.5e-9, 3e-9)


def test_predict_code_far_from_the_short_run_scales_kdac_by_the_seeds_frequency():
    cal = {"kappa": 0.91, "kdac": 0.4e6, "band_ratio": 1.02, "f_short": 4.0e9}
    # 4.4 GHz (10 % above the short run) times kappa 0.91 is 4.004 GHz; 84 MHz down to 3.92 GHz at
    # 0.44 MHz a LSB (0.4 x 4.4 / 4.0): 191 LSB down (210 with Kdac unscaled, 231 scaled the other way)
    assert q.predict_code(4.4e9, cal, 26, 500, 3.92e9, 6, 10) == (26, 309)
    # 3.6 GHz times kappa 1.1 is 3.96 GHz; 80 MHz up to 4.04 GHz at 0.36 MHz a LSB: 222 LSB up
    cal = {**cal, "kappa": 1.1}
    assert q.predict_code(3.6e9, cal, 26, 500, 4.04e9, 6, 10) == (26, 722)


@pytest.mark.parametrize("corner, fref, step_ps", [("tt", 250e6, 4.2), ("ss", 300e6, 250 / 1.2 / 50.3),
                                                   ("ff", 200e6, 3.0)])
def test_time_step_and_its_cap_by_corner(corner, fref, step_ps):
    # tt: 250 ps / 50.3 = 4.97 ps, capped at 4.2; ss: 208.3 ps / 50.3 = 4.14 ps; ff: 6.2 ps, capped at 3.0
    step = q.time_step(1 / (16 * fref), q.step_cap_ps(corner, True, {}))
    assert step * 1e12 == pytest.approx(step_ps, rel=1e-12, abs=0)


def test_step_cap_of_a_design_run_only():
    assert q.step_cap_ps("tt", False, {}) == 4.2 and q.step_cap_ps("ff", False, {}) == 3.0
    assert q.step_cap_ps("tt", False, {"QUAD_MAX_STEP_PS": "2.5"}) == 2.5
    assert q.step_cap_ps("ff", True, {"QUAD_MAX_STEP_PS": "2.5"}) == 3.0      # the sign-off keeps its cap


def test_reference_source_rises_at_tref0():
    b = SimpleNamespace(t_ref=4e-9, vdd=VDD, breaks_ps=(60.0, 84.0))
    assert q.Bench.ref_pulse(b, 1.3e-9) == pytest.approx(
        [0.0, VDD, 1.3e-9, q.bm.REF_EDGE, q.bm.REF_EDGE, 2e-9 - q.bm.REF_EDGE, 4e-9], rel=1e-12, abs=0)
    assert q.Bench.bk_pulse(b, 1.3e-9) == pytest.approx([0.0, 1e-3, 1.36e-9, 1e-12, 1e-12, 23e-12, 4e-9],
                                                       rel=1e-12, abs=0)
    assert q.Bench.bk_pulse(SimpleNamespace(breaks_ps=None), 1.3e-9) is None


def test_lock_figures_read_the_rising_reference_and_output_edges():
    # the reference pin high 2037 ps (its falling edges 88 ps before a clk_i edge), the outputs'
    # duties unequal: delays from the rising reference edges, duties of the outputs' rising edges
    ref, rise, fall = locked_edges(skew_ps=(0.0, 1.5, 0.5, -2.5), duty_pct=(50.0, 52.4, 48.0, 50.5))
    w = wave_dict(ref, rise, fall, ref_high=T_REF / 2 + 37 * PS)
    r = q.lock_figures(w, VDD, n_settle=1, n_meas=1)
    assert r["delays_ps"] == pytest.approx([125.0, 125.0], rel=0, abs=0.01)
    assert r["duty_pct"] == pytest.approx([50.0, 52.4, 48.0, 50.5], rel=0, abs=0.01)
    assert r["spacing_errors_ps"] == pytest.approx([1.5, -1.0, -3.0, 2.5], rel=0, abs=0.01)


@pytest.mark.parametrize("duty, worst", [((50.0, 51.0, 47.0, 50.0), 3.0), ((53.0, 50.0, 49.0, 50.0), 3.0),
                                         ((50.0, 50.0, 50.0, 47.5), 2.5), ((47.5, 52.0, 50.0, 50.0), 2.5)])
def test_duty_row_is_the_largest_distance_from_50_either_side(duty, worst):
    r = q.quad_figures(*waves(duty_pct=duty), *window())
    assert r["duty_err_pct"] == pytest.approx(worst, rel=1e-6, abs=0)


def test_duty_cycle_by_cycle_below_50():
    rise, fall = waves()
    fall["clk_ib"] = fall["clk_ib"].copy()
    fall["clk_ib"][7] -= 0.1 * T                       # one cycle of clk_ib at 40 %
    r = q.quad_figures(rise, fall, *window())
    assert r["duty_err_cycle_pct"] == pytest.approx(10.0, rel=1e-6, abs=0)
    # clk_ib rises N - 1 times in the window: N - 2 whole cycles, one of them 10 % short
    assert r["duty_err_pct"] == pytest.approx(10.0 / (N - 2), rel=1e-6, abs=0)


def test_a_reference_cycle_of_17_edges_is_not_locked():
    t_ref = 16 * T
    ref = 1e-9 + np.arange(4) * t_ref
    for n17 in (0, 1, 2):                              # 17 edges in one of three cycles, 16 in the others
        clk = np.concatenate([ref[k] + 30 * PS + np.arange(17 if k == n17 else 16) * t_ref / (17 if k == n17 else 16)
                              for k in range(3)])
        counts, ok = q.lock_counts(ref, clk, 0, 3)
        assert counts == [17 if k == n17 else 16 for k in range(3)] and ok is False
    fast = 1e-9 + 30 * PS + np.arange(17 * 4) * t_ref / 17
    assert q.lock_counts(ref, fast, 1, 3) == ([17, 17], False)


@pytest.mark.parametrize("skew, errors", [((0.0, 1.0, 2.0, 3.0), [1.0, 1.0, 1.0, -3.0]),
                                          ((0.0, -3.0, -2.0, -1.0), [-3.0, 1.0, 1.0, 1.0])])
def test_spacing_row_is_the_worst_of_all_four_spacings(skew, errors):
    # the worst spacing the last one (clk_qb -> the next clk_i) or the first (clk_i -> clk_q)
    r = q.quad_figures(*waves(skew_ps=skew), *window())
    assert [x * 1e12 for x in r["spacing_errors"]] == pytest.approx(errors, rel=0, abs=1e-6)
    assert r["spacing_err"] * 1e12 == pytest.approx(3.0, rel=1e-6, abs=0)


# ---- calibrate on fake runs

F0, KAPPA, KDAC_REL, BAND_RATIO = 4.0e9, 0.995, 4e-4, 1.02
DELAY, PIN = 100 * PS, 30 * PS        # the pulse centre and the ref pin's edge after the source edge


def dk():
    return SimpleNamespace(nb=6, nd=10, band_bits=[f"b{k}" for k in range(5, -1, -1)],
                           dac_bits=[f"d{k}" for k in range(9, -1, -1)])


def decoded(alters, bits):
    """The code that alterparam lines set on bits (MSB first)."""
    v = {ln.split()[1][1:]: int(ln.split()[3]) for ln in alters if ln.startswith("alterparam q")}
    return sum(v[b] << (len(bits) - 1 - k) for k, b in enumerate(bits))


def ramp(t, at, edge=2 * PS):
    """0 before at, VDD after, through VDD/2 at `at` on a linear edge."""
    return VDD * np.clip((t - at) / edge + 0.5, 0, 1)


def fake_cal_batch(seen, band0, code0, extra_ref=False):
    """Bench.batch's stand-in for the calibration: a ring of F0 at (band0, code0), Kdac F0 x
    KDAC_REL a LSB, BAND_RATIO a band (band up: slower), its frequency KAPPA times that after 3.5 ns
    and 1 % above that after the lock runs' window (9.2 ns); the ref pin's edge PIN and the pulse's centre DELAY after the source edge tref0."""
    def batch(name, runs):
        out = {}
        for tag, alters, t_stop, t_save in runs:
            band, code = decoded(alters, dk().band_bits), decoded(alters, dk().dac_bits)
            tref0 = float([ln for ln in alters if "tref0" in ln][0].split()[-1])
            seen[tag] = (band, code, tref0, t_stop, t_save)
            t = np.arange(t_save, t_stop, 0.5 * PS)
            f, k, e = F0 * (1 + KDAC_REL * (code - code0)) * BAND_RATIO ** (band0 - band), 3.5e-9, 9.2e-9
            ph = np.where(t < k, f * t, f * k + KAPPA * f * (t - k))
            ph = np.where(t < e, ph, f * k + KAPPA * f * (e - k) + 1.01 * KAPPA * f * (t - e))   # past the window
            ref = ramp(t, tref0 + PIN)
            if extra_ref:
                ref = ref - ramp(t, tref0 + PIN + 0.2e-9) + ramp(t, tref0 + PIN + 0.3e-9)
            pulse = ramp(t, tref0 + DELAY - 20 * PS) - ramp(t, tref0 + DELAY + 20 * PS)
            out[tag] = ({"time": t, "v(clk_i)": clock(t, ph), "v(ref)": ref, "v(pulse)": pulse}, None)
        return out
    return batch


def cal_bench(band0=26, code0=471, extra_ref=False):
    seen = {}
    b = q.Bench.__new__(q.Bench)
    b.band0, b.code0, b.vdd, b.fref, b.t_ref = band0, code0, VDD, 250e6, 4e-9
    b.dk, b.sigmas, b.log = dk(), np.zeros(0), lambda s: None
    b.batch = fake_cal_batch(seen, band0, code0, extra_ref)
    return b, seen


def test_calibrate_known_answers():
    b, seen = cal_bench()
    cal = b.calibrate()
    # the runs: the long one with its edge after the window (1.2 + 4 + 4 ns + 0.05 ns), code +-64, band + 1
    assert seen["cal_long"][:3] == (26, 471, pytest.approx(9.25e-9, rel=1e-12, abs=0))
    assert seen["cal_lo"][:2] == (26, 407) and seen["cal_hi"][:2] == (26, 535) and seen["cal_band"][:2] == (27, 471)
    assert cal["f_short"] == pytest.approx(F0, rel=1e-6, abs=0)
    assert cal["f_window"] == pytest.approx(F0 * KAPPA, rel=1e-6, abs=0)
    assert cal["kappa"] == pytest.approx(KAPPA, rel=1e-6, abs=0)
    assert cal["kdac"] == pytest.approx(F0 * KDAC_REL, rel=1e-4, abs=0)          # 1.6 MHz a LSB
    assert cal["band_ratio"] == pytest.approx(BAND_RATIO, rel=1e-6, abs=0)
    assert cal["delay"] == pytest.approx(DELAY, rel=1e-6, abs=0)
    assert cal["pin_delay"] == pytest.approx(PIN, rel=1e-6, abs=0)


def test_calibrate_at_the_top_band_and_near_the_dacs_end():
    # band 63: the band ratio from band 62 (faster); code 1000: Kdac over 936 .. 1023 (87 LSB)
    b, seen = cal_bench(band0=63, code0=1000)
    cal = b.calibrate()
    assert seen["cal_band"][:2] == (62, 1000) and seen["cal_lo"][:2] == (63, 936) and seen["cal_hi"][:2] == (63, 1023)
    assert cal["band_ratio"] == pytest.approx(BAND_RATIO, rel=1e-6, abs=0)
    assert cal["kdac"] == pytest.approx(F0 * KDAC_REL, rel=1e-4, abs=0)


def test_calibrate_fails_on_two_reference_edges_or_a_falling_kdac(monkeypatch):
    b, _ = cal_bench(extra_ref=True)
    with pytest.raises(q.BenchError, match="one each"):
        b.calibrate()
    monkeypatch.setattr(sys.modules[__name__], "KDAC_REL", -4e-4)
    b, _ = cal_bench()
    with pytest.raises(q.BenchError, match="Kdac"):
        b.calibrate()


# ---- one seed's run on a fake ngspice pipe

class FakePipe:
    """NgPipe's stand-in: the free run's, the halted run's and the lock run's waveforms by tag."""

    def __init__(self, plan):
        self.plan, self.setups, self.refs, self.trans = plan, [], [], []

    def __call__(self, folder, env, text):
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def setup(self, alters, saves):
        self.setups.append(list(alters))

    def tran(self, step, t_stop, t_save):
        self.trans.append((step, t_stop, t_save))

    def tran_halted(self, step, t_stop, t_save, t_halt):
        self.trans.append((step, t_stop, t_save, t_halt))
        return t_halt + 0.3 * PS

    def waves(self, tag, vectors):
        return self.plan[tag.split("_")[0]]

    def alter_reference(self, ref, bk=None):
        self.refs.append((ref, bk))

    def resume_to_end(self):
        pass

    def take_cpu(self):
        return 1.0

    def op_seconds(self):
        return 0.25


P_AIM = 246 * PS          # the halted run's period: upward stage-0 crossings at 0.31 ns + k P_AIM


def plan(f_free=4.1e9, p_aim=P_AIM):
    t = np.arange(0, q.T_FREE, 0.5 * PS)
    ta = np.arange(0, q.T_AIM + 1 * PS, 0.5 * PS)
    diff = 0.2 * np.sin(2 * np.pi * (ta - 0.31e-9) / p_aim)
    lock = wave_dict(*locked_edges(skew_ps=(0.0, 2.0, 0.0, 0.0)))
    return {"free": {"time": t, "v(clk_i)": clock(t, f_free * t)},
            "aim": {"time": ta, "v(p0)": 0.45 + diff / 2, "v(n0)": 0.45 - diff / 2}, "lock": lock}


def seed_bench(tmp_path):
    b = q.Bench.__new__(q.Bench)
    b.folders, b.env, b.text, b.saves, b.step = [tmp_path], {}, "", [], 4.2e-12
    b.fref, b.t_ref, b.vdd, b.band0, b.code0 = 250e6, 4e-9, VDD, 26, 471
    b.dk, b.sigmas, b.part_cpu, b.breaks_ps = dk(), np.zeros(0), {}, None
    b.n_settle, b.n_meas = 1, 1
    b.cal = {"kappa": 0.99, "kdac": 0.4e6, "band_ratio": 1.02, "f_short": 4.0e9, "delay": DELAY, "pin_delay": PIN}
    return b


def test_seed_run_free_run_prediction_aim_and_figures(monkeypatch, tmp_path):
    pipe = FakePipe(plan())
    monkeypatch.setattr(q, "NgPipe", pipe)
    r = seed_bench(tmp_path).seed_run(5)
    # the free run from the preset: 4.1 GHz; times kappa 4.059 GHz, 59 MHz fast at 0.41 MHz a LSB
    assert pipe.trans[0][1:] == (q.T_FREE, q.FIT_AIM)
    assert (decoded(pipe.setups[0], dk().band_bits), decoded(pipe.setups[0], dk().dac_bits)) == (26, 471)
    assert r["f_free_ghz"] == pytest.approx(4.1, rel=1e-6, abs=0)
    assert (r["band"], r["code"]) == (26, 327)
    assert (decoded(pipe.setups[1], dk().band_bits), decoded(pipe.setups[1], dk().dac_bits)) == (26, 327)
    # the aim: the first upward crossing after the halt + 5 ps + the delay (1.3053 ns) is 1.54 ns
    assert pipe.trans[1][3] == q.T_AIM
    assert r["tref0"] == pytest.approx(1.54e-9 - DELAY, rel=0, abs=0.05 * PS)
    ref, bk = pipe.refs[0]
    assert ref[:3] == pytest.approx([0.0, VDD, 1.44e-9], rel=0, abs=0.05 * PS) and bk is None
    assert r["f_aim_ghz"] == pytest.approx(1 / 0.246, rel=1e-4, abs=0)
    assert r["locked"] == 1 and r["spacing_err_ps"] == pytest.approx(2.0, rel=0, abs=0.01)


def test_seed_run_failures_are_failed_seeds(monkeypatch, tmp_path):
    # a free run with three clk_i edges after FIT_FROM: no code, a failed seed (not an exception)
    monkeypatch.setattr(q, "NgPipe", FakePipe(plan(f_free=2e9)))
    r = seed_bench(tmp_path).seed_run(5)
    assert r[0] is None and r[1].startswith("seed 5: ") and "clk_i" in r[1]
    # a halted run with one upward crossing to aim from: failed, with the predicted band and code
    monkeypatch.setattr(q, "NgPipe", FakePipe(plan(p_aim=900 * PS)))
    r = seed_bench(tmp_path).seed_run(7)
    assert r[0] is None and r[1].startswith("seed 7 (band 26, code 327): aim_reference")
