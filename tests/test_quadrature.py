"""The quadrature bench's own measurements and flow on synthetic inputs with known answers: the four
spacings and duty cycles over all 16 output cycles of a reference period (the pulled one included),
the lock count and phase, the secant code search and its stop, the settling stop, a seed's flow to
each of its failure reasons on a stand-in simulation, the names printed with and without a failed
seed, the device-count check, the run status from an ngspice log and the pipe's halts in ngspice."""
import math
from types import SimpleNamespace
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as q  # noqa: E402

PS = 1e-12
VDD = 0.7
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
    """A window whose clk_i edges t0 .. t0 + (n - 2) T open n - 1 cycles, the last closed by the
    edge at t0 + (n - 1) T, the last one the waves hold."""
    return t0 - 1 * PS, t0 + (n - 2) * T + 1 * PS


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
    r = q.quad_figures(rise, fall, 1e-9 - PS, 1e-9 + (N - 2) * 240 * PS + PS)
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
    # one clk_i cycle in the window, an empty window, and a window whose closing clk_i edge (the
    # first at or after its end) the run does not reach
    with pytest.raises(q.BenchError):
        q.quad_figures(rise, fall, 1e-9 - PS, 1e-9 + PS)
    with pytest.raises(q.BenchError):
        q.quad_figures(rise, fall, 2e-9, 2e-9)
    with pytest.raises(q.BenchError, match="ends too early"):
        q.quad_figures(rise, fall, 1e-9 - PS, 1e-9 + (N - 1) * T + PS)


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


def test_run_status():
    log = "\n".join(["Circuit: x", "Initial Transient Solution", "QUAD_RUN_DONE a",
                     "Error: Transient op failed, timestep too small", "QUAD_RUN_DONE b",
                     "Note: fine", "QUAD_RUN_DONE c"])
    st = q.run_status(log, ["a", "b", "c", "d"], 0)
    assert st["a"] is None and st["c"] is None
    assert "timestep too small" in st["b"]
    assert "no end of run d" in st["d"]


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


def test_window_holds_all_16_cycles_and_the_pulled_one():
    # the measured period [ref_1, ref_2): clk_i rises 16 times in it (edges 16 .. 31), and its 16th
    # cycle, from edge 31 to edge 32 (the first at or after ref_2), holds ref_2 and so the pulse.
    # clk_q 8 ps late in that cycle alone: the mean i->q spacing error is +8/16 ps, q->ib -8/16 ps; a
    # window of the clk_i edges inside the period (15 cycles) would miss it and read 0
    ref, rise, fall = locked_edges()
    rise["clk_q"] = rise["clk_q"].copy()
    assert ref[2] > rise["clk_i"][31] and rise["clk_i"][32] > ref[2]
    rise["clk_q"][31] += 8 * PS
    r = q.quad_figures(rise, fall, ref[1], ref[2])
    assert r["cycles"] == 16
    assert r["period"] * 1e12 == pytest.approx(250.0, rel=1e-9, abs=0)
    assert [x * 1e12 for x in r["spacing_errors"]] == pytest.approx([0.5, -0.5, 0.0, 0.0], rel=0, abs=1e-6)
    assert r["spacing_err"] * 1e12 == pytest.approx(0.5, rel=1e-6, abs=0)
    assert r["spacing_err_cycle"] * 1e12 == pytest.approx(8.0, rel=1e-6, abs=0)
    # the same skew in the period's first cycle (edge 16 to 17) reads the same
    rise2, fall2 = locked_edges()[1:]
    rise2["clk_q"] = rise2["clk_q"].copy()
    rise2["clk_q"][16] += 8 * PS
    assert q.quad_figures(rise2, fall2, ref[1], ref[2])["spacing_err"] * 1e12 == pytest.approx(0.5, rel=1e-6, abs=0)
    # and through edge_figures (the bench's measured period from reference edge 1)
    e = q.edge_figures(ref, rise, fall, 1)
    assert e["cycles"] == 16 and e["spacing_err_ps"] == pytest.approx(0.5, rel=1e-6, abs=0)


def test_duty_below_50_and_worst_in_both_orders():
    ref, rise, fall = locked_edges(duty_pct=(47.0, 50.0, 50.0, 50.0))
    e = q.edge_figures(ref, rise, fall, 1)
    assert e["duty_pct"][0] == pytest.approx(47.0, rel=1e-9, abs=0)
    assert e["duty_err_pct"] == pytest.approx(3.0, rel=1e-9, abs=0)
    for duties, worst in (((47.5, 52.0, 50.0, 50.0), 2.5), ((52.5, 48.0, 50.0, 50.0), 2.5),
                          ((50.0, 50.0, 48.0, 51.5), 2.0), ((50.0, 50.0, 51.5, 48.0), 2.0)):
        ref, rise, fall = locked_edges(duty_pct=duties)
        assert q.edge_figures(ref, rise, fall, 1)["duty_err_pct"] == pytest.approx(worst, rel=1e-9, abs=0)


def test_edge_figures_known_answer():
    # the measured period from reference edge 1, clk_q 1.5 ps late, clk_qb 2.5 ps early
    ref, rise, fall = locked_edges(skew_ps=(0.0, 1.5, 0.5, -2.5), duty_pct=(50.0, 52.4, 48.0, 50.5))
    r = q.edge_figures(ref, rise, fall, 1)
    assert r["locked"] == 1 and r["counts_ok"] == 1 and r["phase_ok"] == 1
    assert r["counts"] == [16]
    assert r["delays_ps"] == pytest.approx([125.0, 125.0], rel=0, abs=1e-6)
    assert r["delays_all_ps"] == pytest.approx([125.0, 125.0, 125.0], rel=0, abs=1e-6)
    assert r["phase_pp_pct"] == pytest.approx(0.0, abs=1e-6)
    assert r["spacing_errors_ps"] == pytest.approx([1.5, -1.0, -3.0, 2.5], rel=0, abs=1e-6)
    assert r["spacing_err_ps"] == pytest.approx(3.0, rel=1e-6, abs=0)
    assert r["duty_err_pct"] == pytest.approx(2.4, rel=1e-6, abs=0)
    assert r["period_ps"] == pytest.approx(250.0, rel=1e-9, abs=0)
    assert r["cycles"] == 16


def test_slow_slip_caught_by_phase_not_by_count():
    # 16 clk_i edges every reference cycle, the phase 11 ps earlier each cycle: 4.4 % of the
    # output period, above 2 %
    for drift in (11.0, -11.0):
        ref, rise, fall = locked_edges(drift_ps=drift)
        r = q.edge_figures(ref, rise, fall, 1)
        assert r["counts"] == [16] and r["counts_ok"] == 1
        assert r["phase_pp_pct"] == pytest.approx(100 * 11.0 / 250.0, rel=1e-3, abs=0)
        assert r["phase_ok"] == 0 and r["locked"] == 0
    # 4 ps a cycle (1.6 %) passes, 6 ps (2.4 %) does not: the bound is 2 % of the output period
    for drift, ok in ((4.0, 1), (-4.0, 1), (6.0, 0), (-6.0, 0)):
        ref, rise, fall = locked_edges(drift_ps=drift)
        assert q.edge_figures(ref, rise, fall, 1)["phase_ok"] == ok


def test_a_cycle_of_17_edges_is_not_locked():
    # one clk_i edge more in the measured period (an extra rising edge between edges 20 and 21)
    ref, rise, fall = locked_edges()
    extra = rise["clk_i"][20] + 0.5 * PS
    rise = {**rise, "clk_i": np.sort(np.append(rise["clk_i"], extra))}
    r = q.edge_figures(ref, rise, fall, 1)
    assert r["counts"] == [17] and r["counts_ok"] == 0 and r["locked"] == 0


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


def wave_dict(ref, rise, fall, vdd=0.7, ramp=1 * PS):
    """Waveforms of the reference pin and the four outputs, each a trapezoid with 1 ps ramps centred
    on its given rising and falling edges (so each crosses vdd/2 exactly there), on one time axis."""
    ref_fall = ref + T_REF / 2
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


def test_edge_figures_missing_or_garbled():
    ref, rise, fall = locked_edges()
    with pytest.raises(q.BenchError):                   # no clk_i edge after the closing reference edge
        cut = {**rise, "clk_i": rise["clk_i"][rise["clk_i"] < ref[2]]}
        q.edge_figures(ref, cut, fall, 1)
    with pytest.raises(q.BenchError):                   # too few reference edges for the period
        q.edge_figures(ref[:2], rise, fall, 1)
    with pytest.raises(q.BenchError):                   # no clk_i at all
        q.edge_figures(ref, {**rise, "clk_i": np.array([])}, fall, 1)
    with pytest.raises(q.BenchError):                   # a reference edge that is not a number
        q.edge_figures(np.array([ref[0], np.nan, ref[2]]), rise, fall, 1)
    with pytest.raises(q.BenchError):
        q.phase_test(ref, rise["clk_i"], 1, 1)          # an empty window
    with pytest.raises(q.BenchError):                   # locked, but clk_qb stops before its 16th cycle
        q.edge_figures(ref, {**rise, "clk_qb": rise["clk_qb"][:30]}, fall, 1)
    # 15 clk_i edges in the measured period: counted, not locked
    few = {**rise, "clk_i": np.delete(rise["clk_i"], 20)}
    r = q.edge_figures(ref, few, fall, 1)
    assert r["counts"] == [15] and r["counts_ok"] == 0 and r["locked"] == 0


def test_lock_figures_from_waveforms():
    ref, rise, fall = locked_edges(skew_ps=(0.0, 2.0, 0.0, 0.0))
    w = wave_dict(ref, rise, fall)
    r = q.lock_figures(w, 0.7, 1)
    assert r["locked"] == 1 and r["cycles"] == 16
    assert r["spacing_err_ps"] == pytest.approx(2.0, rel=0, abs=0.01)
    with pytest.raises(q.BenchError):                   # one reference edge more than the period's
        q.lock_figures(w, 0.7, 0)


# ---------------------------------------------------------------- settling

def test_cycle_moves_and_slip():
    # moves of +6 and -2 ps; then 124 -> 1 ps over a cycle of 17 edges: clk_i's 16th edge of the
    # cycle lies 249 ps before the closing reference edge, 373 ps earlier than 124 ps after it
    d = np.array([120.0, 126.0, 124.0, 1.0]) * PS
    mv = q.cycle_moves(d, [16, 16, 17], T)
    assert mv * 1e12 == pytest.approx([6.0, -2.0, -373.0], rel=0, abs=1e-9)
    # a delay that wraps across a clk_i edge: 1 -> 249 ps with 17 edges is 2 ps earlier, 249 -> 1
    # with 15 edges 2 ps later; with 16 edges either is a move of 248 ps
    assert q.cycle_moves(np.array([1.0, 249.0]) * PS, [17], T)[0] * 1e12 == pytest.approx(-2.0, rel=0, abs=1e-9)
    assert q.cycle_moves(np.array([249.0, 1.0]) * PS, [15], T)[0] * 1e12 == pytest.approx(2.0, rel=0, abs=1e-9)
    assert q.cycle_moves(np.array([249.0, 1.0]) * PS, [16], T)[0] * 1e12 == pytest.approx(-248.0, rel=0, abs=1e-9)
    assert q.cycle_moves(np.array([1.0, 249.0]) * PS, [16], T)[0] * 1e12 == pytest.approx(248.0, rel=0, abs=1e-9)
    with pytest.raises(q.BenchError):
        q.cycle_moves(d, [16, 16], T)                  # a count missing


def test_settle_index_bound_min_and_max():
    one = 0.01 * T                                      # 1 % of the output period: 2.5 ps
    c16 = [16] * 8
    # moves 10, 5, 2.4 ps: settled at edge 3 (the cycle from edge 2 to 3 moved 2.4 <= 2.5 ps)
    d = np.cumsum([120.0, 10.0, 5.0, 2.4, 1.0]) * PS
    assert q.settle_index(d, c16[:4], T) == 3
    # 2.6 ps (1.04 %) is not settled, 2.5 ps is; both signs
    for step, n in ((2.6, None), (-2.6, None), (2.5, 3), (-2.5, 3)):
        d = np.cumsum([120.0, 10.0, 5.0, step]) * PS
        assert q.settle_index(d, c16[:3], T) == n
    # a first cycle that already moves little is not enough: at least two settling cycles
    d = np.cumsum([120.0, 0.5, 0.5]) * PS
    assert q.settle_index(d, c16[:2], T) == 2
    assert q.settle_index(d[:2], c16[:1], T) is None
    d = np.cumsum([120.0, 0.5, 4.0, 0.5]) * PS
    assert q.settle_index(d, c16[:3], T) == 3
    # never within 1 %: None up to n_max, and an edge past n_max is not taken
    d = np.cumsum([120.0] + [5.0] * 6 + [0.1]) * PS
    assert q.settle_index(d, c16[:7], T, n_max=6) is None
    assert q.settle_index(d, c16[:7], T, n_max=7) == 7
    assert q.N_SETTLE_MIN == 2 and q.SETTLE_PCT == 1.0 and q.N_SETTLE_MAX >= q.N_SETTLE_MIN
    # a slip of a whole period (17 edges, the delay back where it was) is not a settled cycle
    d = np.array([120.0, 110.0, 110.0]) * PS
    assert q.settle_index(d, [16, 17], T) is None


# ---------------------------------------------------------------- the code search

# a linear nominal DAC curve at band 26: F(code) = 3.8 GHz + 0.4 MHz x code (4 GHz at code 500)
CAL = {"curve": [(0, 3.8e9), (512, 3.8e9 + 0.4e6 * 512), (1023, 3.8e9 + 0.4e6 * 1023)], "band0": 26,
       "band_ratio": 1.03, "f_nom": 4.0032e9, "delay": 100 * PS, "pin_delay": 19 * PS}
F0 = 4.0e9


def curve(code):
    return 3.8e9 + 0.4e6 * code


def test_secant_step_known_answer():
    # one run: the ratio to the curve, 4.2 GHz at code 600 (4.04 GHz nominal): the curve must read
    # 4 x 4.04 / 4.2 GHz
    b, c, g, how = q.secant_step([(26, 600, 4.2e9)], F0, CAL, 6, 10)
    assert how == "ratio" and (b, c) == (26, round((F0 * 4.04e9 / 4.2e9 - 3.8e9) / 0.4e6))
    assert g == pytest.approx(0.4e6 * 4.2e9 / 4.04e9, rel=1e-9, abs=0)
    # two runs 100 LSB apart, 30 MHz between them: the secant (0.3 MHz/LSB) from the last
    b, c, g, how = q.secant_step([(26, 600, 4.027e9), (26, 500, 3.997e9)], F0, CAL, 6, 10)
    assert how == "secant" and g == pytest.approx(0.3e6, rel=1e-9, abs=0) and (b, c) == (26, 510)
    # the runs in the other order: the same secant, the step from the last
    b, c, g, how = q.secant_step([(26, 500, 3.997e9), (26, 600, 4.027e9)], F0, CAL, 6, 10)
    assert how == "secant" and g == pytest.approx(0.3e6, rel=1e-9, abs=0) and (b, c) == (26, 510)
    # runs closer than SECANT_MIN_LSB: the ratio, not the few-LSB secant
    b, c, g, how = q.secant_step([(26, 500, 3.99e9), (26, 510, 3.995e9)], F0, CAL, 6, 10)
    assert how == "ratio" and c == round((F0 * curve(510) / 3.995e9 - 3.8e9) / 0.4e6)
    # a secant from another band is not taken; nor one whose scale is off by more than twice
    assert q.secant_step([(25, 500, 3.9e9), (26, 600, 3.95e9)], F0, CAL, 6, 10)[3] == "ratio"
    assert q.secant_step([(26, 400, 3.99e9), (26, 600, 3.991e9)], F0, CAL, 6, 10)[3] == "ratio"
    # past the DAC's top: one band down (faster by the band ratio), by the ratio
    b, c, g, how = q.secant_step([(26, 900, 3.88e9)], F0, CAL, 6, 10)
    assert b == 25 and c == round((F0 * curve(900) / 3.88e9 / 1.03 - 3.8e9) / 0.4e6)
    # far past it: two bands down
    b, c, g, how = q.secant_step([(26, 900, 3.80e9)], F0, CAL, 6, 10)
    assert b == 24 and c == round((F0 * curve(900) / 3.80e9 / 1.03 ** 2 - 3.8e9) / 0.4e6)
    # past the bottom: one band up (slower)
    b, c, g, how = q.secant_step([(26, 100, 4.12e9)], F0, CAL, 6, 10)
    assert b == 27 and c == round((F0 * curve(100) / 4.12e9 * 1.03 - 3.8e9) / 0.4e6)
    # a curved DAC: the step follows the curve's shape (4 GHz at code 700 here, not at 500)
    bent = {**CAL, "curve": [(0, 3.8e9), (512, 3.9e9), (1023, 4.1e9)]}
    b, c, g, how = q.secant_step([(26, 512, 3.9e9)], F0, bent, 6, 10)
    assert (b, c) == (26, round(512 + 511 * 0.1 / 0.2))
    with pytest.raises(q.NoBand):
        q.secant_step([(0, 1000, 2.0e9)], F0, CAL, 6, 10)
    for bad in ({**CAL, "band_ratio": float("nan")}, {**CAL, "curve": [(0, 4e9), (512, 3.9e9)]},
                {k: v for k, v in CAL.items() if k != "curve"}):
        with pytest.raises(q.BenchError):
            q.secant_step([(26, 500, 4.0e9)], F0, bad, 6, 10)


def test_dac_step_moves_band():
    # codes 255 and 256 bracket 4 GHz with a jump of 8 MHz (20 times the curve's 0.4 MHz/LSB): the
    # neighbouring band whose code lies farthest from a multiple of 128
    pts = [(26, 508, 4.0e9 + 100e6), (26, 255, 4.0e9 - 3e6), (26, 256, 4.0e9 + 5e6)]
    b, c, g, how = q.secant_step(pts, F0, CAL, 6, 10)
    assert how == "step" and b in (25, 27)
    a = (4.0e9 - 3e6) / curve(255)
    up = round((F0 / a * 1.03 - 3.8e9) / 0.4e6)          # band 27: slower, a higher code
    down = round((F0 / a / 1.03 - 3.8e9) / 0.4e6)        # band 25
    dist = lambda x: min(x % 128, 128 - x % 128)  # noqa: E731
    assert (b, c) == ((27, up) if dist(up) > dist(down) else (25, down))
    # no step: the same bracket over 20 LSB (past GAP_MAX_LSB), or a gain like the curve's
    assert q.dac_step([(26, 250, 4.0e9 - 3e6), (26, 270, 4.0e9 + 5e6)], F0, lambda c, b: curve(c)) is None
    assert q.dac_step([(26, 250, 4.0e9 - 2e6), (26, 260, 4.0e9 + 2e6)], F0, lambda c, b: curve(c)) is None
    assert q.dac_step([(26, 250, 4.0e9 - 2e6), (26, 258, 4.0e9 + 6e6)], F0, lambda c, b: curve(c)) == \
        (250, 4.0e9 - 2e6)
    # a bracket in another band than the last run's is not this band's step
    assert q.dac_step([(26, 255, 4.0e9 - 3e6), (26, 256, 4.0e9 + 5e6), (25, 100, 3.9e9)], F0,
                      lambda c, b: curve(c)) is None


def dac(f_at_0, gain, dnl=None):
    """A free-run stand-in: f = f_at_0 + gain * code (+ dnl(code)) at band 26; records the runs."""
    runs = []

    def free(band, code):
        runs.append((band, code))
        return f_at_0 + gain * code + (dnl(code) if dnl else 0.0)
    return free, runs


def test_code_search_stops_within_005_pct_and_at_four():
    # a linear DAC of 0.35 MHz/LSB (the model says 0.4): 508 reads -0.555 %, the model's step to 564
    # -0.065 %, the secant's to 571 -0.004 %: three runs
    free, runs = dac(3.8e9, 0.35e6)
    log = []
    pts = q.code_search(free, 26, 508, CAL, F0, 6, 10, log=log)
    assert len(pts) == len(runs) == len(log) == 3 and [r[1] for r in runs] == [508, 564, 571]
    assert abs(pts[-1][2] / F0 - 1) * 100 <= 0.05
    assert all(abs(p[2] / F0 - 1) * 100 > 0.05 for p in pts[:-1])
    # the stop: 0.049 % off stops at once, 0.051 % does not
    for err_pct, n_runs in ((0.049, 1), (-0.049, 1), (0.051, 2), (-0.051, 2)):
        free, runs = dac(F0 * (1 + err_pct / 100) - 0.35e6 * 508, 0.35e6)
        pts = q.code_search(free, 26, 508, CAL, F0, 6, 10)
        assert len(runs) == n_runs
    # a DAC whose frequency never comes within 0.05 % (12 MHz steps: 3.997 and 4.009 GHz next to
    # 4 GHz, -0.075 and +0.225 %): NoBand after four runs
    free, runs = dac(3.8e9, 0.0, dnl=lambda c: 12e6 * (c // 32) + 5e6)
    with pytest.raises(q.NoBand, match="in 4"):
        q.code_search(free, 26, 508, CAL, F0, 6, 10)
    assert len(runs) == 4 == q.MAX_FREE_RUNS
    assert q.FREE_TOL_PCT == 0.05


def test_code_search_failed_run_and_no_band():
    # the first run at the preset fails (its operating point): the next one a code up, counted
    calls = []

    def free(band, code):
        calls.append(code)
        if len(calls) == 1:
            raise q.RunFailed("ngspice: Transient op failed")
        return 3.8e9 + 0.4e6 * code
    log = []
    pts = q.code_search(free, 26, 508, CAL, F0, 6, 10, log=log)
    assert calls == [508, 509, 500] and "failed" in log[0]
    assert abs(pts[-1][2] / F0 - 1) * 100 <= 0.05
    # every run fails: the last failure is the seed's (run failed)
    def broken(band, code):
        raise q.RunFailed("ngspice: Timestep too small")
    with pytest.raises(q.RunFailed):
        q.code_search(broken, 26, 508, CAL, F0, 6, 10)
    # a ring far too fast at the slowest band: no band
    with pytest.raises(q.NoBand):
        q.code_search(lambda b, c: 6.0e9, 63, 508, CAL, F0, 6, 10)


def test_aim_at_delay():
    # clk_i rising at 1 ns + k T: the first source edge at or after 3 ns whose pin edge (19 ps
    # later) is 120 ps before a clk_i edge: clk_i at 3.25 ns, pin at 3.13, source at 3.111 ns
    clk = 1e-9 + np.arange(10) * T
    t = q.aim_at_delay(clk, 1.0e-9, 3.0e-9, 120 * PS, 19 * PS)
    assert t * 1e12 == pytest.approx(3250.0 - 120.0 - 19.0, rel=0, abs=1e-6)
    # a delay of 200 ps: clk_i at 3.25 ns again (3.0 + 0.019 + 0.2 > 3.0 ... the pin at 3.05 ns)
    assert q.aim_at_delay(clk, 1.0e-9, 3.0e-9, 200 * PS, 19 * PS) * 1e12 == pytest.approx(3031.0, rel=0, abs=1e-6)
    with pytest.raises(q.BenchError):
        q.aim_at_delay(clk[:2], 1.0e-9, 3.0e-9, 120 * PS, 19 * PS)
    with pytest.raises(q.BenchError):
        q.aim_at_delay(clk, 1.0e-9, 3.0e-9, 300 * PS, 19 * PS)   # more than a period


# ---------------------------------------------------------------- a seed's flow on a stand-in simulation

class FakeSim:
    """seed_flow's simulation on synthetic edges: free runs at f_of(band, code); in the lock run,
    reference pin edges every T_REF from the aimed source edge plus the pin delay, and clk_i's
    first edge after pin edge k at delays[k] (the last repeated), counts[k] edges in cycle k (16 by
    default), the other outputs placed as in waves() with skews and duties."""

    def __init__(self, f_of, delays_ps, counts=None, skew_ps=(0.0, 0.0, 0.0, 0.0), duty_pct=(50.0,) * 4,
                 fail_lock=False):
        self.f_of, self.delays, self.counts = f_of, list(delays_ps), counts
        self.skew, self.duty, self.fail_lock = skew_ps, duty_pct, fail_lock
        self.halts = []

    def free(self, band, code):
        self.t_halt = self.t_now = q.T_FREE + 1 * PS
        f = self.f_of(band, code)
        self.t = np.arange(0.0, self.t_halt, 1 * PS)
        self.diff = 0.2 * np.sin(2 * np.pi * f * self.t)
        self.clk_rises = np.arange(1, 20) / f
        self.clk_rises = self.clk_rises[self.clk_rises < self.t_halt]
        return f

    def start_reference(self, tref0):
        self.tref0 = tref0

    def edges(self, n_ref):
        pin = self.tref0 + CAL["pin_delay"] + np.arange(n_ref + 1) * T_REF
        d = [self.delays[min(k, len(self.delays) - 1)] * PS for k in range(n_ref + 1)]
        clk = []
        for k in range(n_ref):
            c = self.counts[k] if self.counts and k < len(self.counts) else 16
            per = (T_REF + d[k + 1] - d[k]) / c
            clk += list(pin[k] + d[k] + np.arange(c) * per)
        clk += list(pin[n_ref] + d[n_ref] + np.arange(4) * T)
        clk = np.array(clk)
        rise = {o: clk + j * T / 4 + self.skew[j] * PS for j, o in enumerate(q.OUTPUTS)}
        fall = {o: rise[o] + self.duty[j] / 100 * T for j, o in enumerate(q.OUTPUTS)}
        return pin, rise, fall

    def advance(self, t, n_ref, final=False):
        if self.fail_lock:
            raise q.RunFailed("ngspice: Timestep too small (in 'resume')")
        self.halts.append(t)
        self.t_now = t
        pin, rise, fall = self.edges(n_ref + 2)
        ref = pin[pin <= t]
        if ref.size != n_ref:
            raise q.BenchError(f"{ref.size} reference edges, {n_ref} expected")
        keep = lambda e: e[e <= t]  # noqa: E731
        outs = q.OUTPUTS if final else ("clk_i",)
        return {"ref": ref, "rise": {o: keep(rise[o]) for o in outs}, "fall": {o: keep(fall[o]) for o in outs}}


def flow(sim, delay=120 * PS, settle_max=6):
    rec = {}
    try:
        q.seed_flow(sim, CAL, 26, 508, F0, T_REF, 6, 10, delay, settle_max, rec)
    except q.BenchError as err:
        rec |= {"locked": 0, "reason": q.failure_reason(err), "detail": str(err)}
    return rec


def on_target(band, code):
    return 3.8e9 + 0.4e6 * code           # code 500 is 4 GHz


def test_seed_flow_locks_with_known_figures():
    sim = FakeSim(on_target, [140.0, 128.0, 123.0, 122.0, 122.0], skew_ps=(0.0, 1.5, 0.0, 0.0),
                  duty_pct=(48.0, 50.0, 50.0, 50.0))
    rec = flow(sim)
    assert rec["locked"] == 1 and rec["code"] == 500 and rec["free_runs"] == 2
    # moves -12, -5, -1 ps: settled at edge 3 (1 ps <= 2.5 ps), the measured period from edge 3
    assert rec["settle_cycles"] == 3
    assert rec["counts"] == [16] and rec["delays_ps"] == pytest.approx([122.0, 122.0], rel=0, abs=1e-6)
    assert rec["spacing_err_ps"] == pytest.approx(1.5, rel=1e-6, abs=0)
    assert rec["duty_err_pct"] == pytest.approx(2.0, rel=1e-6, abs=0)
    # halts at edges 2 and 3 (settling) and once past edge 4 (the measured period's end)
    assert len(sim.halts) == 3
    # the aim: the source edge after the halt, its pin edge 120 ps before a free clk_i edge (k T)
    pin = rec["tref0"] + CAL["pin_delay"]
    assert rec["tref0"] >= sim.t_halt + q.AIM_GUARD_S
    x = (pin + 120 * PS) / T
    assert abs(x - round(x)) < 1e-6 and (pin + 120 * PS) - T < sim.t_halt + q.AIM_GUARD_S + CAL["pin_delay"] + 120 * PS


def test_seed_flow_failure_reasons():
    # no band: every code far from the target (a DAC of no gain)
    rec = flow(FakeSim(lambda b, c: 4.1e9, [120.0]))
    assert rec["locked"] == 0 and rec["reason"] == q.NO_BAND
    # pulling in: the delay moves 5 ps (2 %) every cycle, never within 1 %
    rec = flow(FakeSim(on_target, [120.0 + 5 * k for k in range(12)]), settle_max=6)
    assert rec["reason"] == q.PULLING_IN and "after 6 settling cycles" in rec["detail"]
    # slipping: settled, then 17 edges in the measured period
    rec = flow(FakeSim(on_target, [120.0, 121.0, 121.5, 121.5, 121.5], counts=[16, 16, 17]))
    assert rec["reason"] == q.SLIPPING and rec["counts"] == [17]
    # slipping: settled (1 % moved), then 6 ps (2.4 %) in the measured period
    rec = flow(FakeSim(on_target, [120.0, 122.0, 124.0, 130.0, 130.0]))
    assert rec["reason"] == q.SLIPPING and rec["phase_pp_pct"] == pytest.approx(2.4, rel=1e-6, abs=0)
    # run failed: the lock run stops on the time step; a free run's operating point, every time
    rec = flow(FakeSim(on_target, [120.0], fail_lock=True))
    assert rec["reason"] == q.RUN_FAILED and "Timestep" in rec["detail"]

    def no_op(band, code):
        raise q.RunFailed("ngspice: Transient op failed")
    rec = flow(FakeSim(no_op, [120.0]))
    assert rec["reason"] == q.RUN_FAILED
    # a measurement error on the way (a ring that does not oscillate) is a run failure too
    assert q.failure_reason(q.m.MeasureError("x")) == q.RUN_FAILED
    assert q.failure_reason(q.BenchError("x")) == q.RUN_FAILED
    assert [c.reason for c in (q.NoBand, q.PullingIn, q.Slipping, q.RunFailed)] == list(q.REASONS)


def test_settled_delay():
    assert q.settled_delay({"locked": 1, "delays_ps": [120.0, 124.0]}) == pytest.approx(122e-12, rel=1e-12, abs=0)
    with pytest.raises(q.BenchError):
        q.settled_delay({"locked": 0, "delays_ps": [120.0, 124.0]})
    with pytest.raises(q.BenchError):
        q.settled_delay({"locked": 1, "delays_ps": [float("nan"), 1.0]})


# ---------------------------------------------------------------- what the bench prints

def fig(sp, du, pp=0.5):
    return {"spacing_err_ps": sp, "duty_err_pct": du, "locked": 1, "phase_pp_pct": pp, "settle_cycles": 2,
            "spacing_err_cycle_ps": sp + 1, "duty_err_cycle_pct": du + 1, "counts": [16], "delays_ps": [1.0, 1.2],
            "free_runs": 2, "cpu_s": 60.0}


def failed(reason, detail="x"):
    return {"locked": 0, "reason": reason, "detail": detail, "free_runs": 4}


def run_report(results, seeds):
    lines, logs = [], []
    summary, bad = q.report(results, seeds, show=lambda n, v: lines.append((n, v)), log=logs.append)
    return dict(lines), lines, logs, summary, bad


def test_report_names_with_a_failed_seed():
    for a, b in ((2, 3), (3, 2)):
        res = {0: fig(0.1, 0.4), 1: fig(1.0, 1.0), a: fig(5.0, 0.5), b: fig(0.5, 4.0),
               4: failed(q.SLIPPING, "17 clk_i edges"), 5: failed(q.RUN_FAILED, "ngspice: Timestep too small"),
               6: failed(q.NO_BAND), 7: failed(q.PULLING_IN)}
        d, lines, logs, summary, bad = run_report(res, [1, 2, 3, 4, 5, 6, 7])
        # the rows' names are not printed: the locked seeds' worst under other names
        names = [n for n, _ in lines]
        assert "spacing_err_ps" not in names and "duty_err_pct" not in names
        assert not any(n.startswith("spacing_err_ps") or n.startswith("duty_err_pct") for n in names)
        assert d["spacing_err_locked_ps"] == 5.0 and d["spacing_err_locked_ps_seed"] == a
        assert d["duty_err_locked_pct"] == 4.0 and d["duty_err_locked_pct_seed"] == b
        assert d["failed_seeds"] == 4 and d["locked_seeds"] == 3
        assert (d["failed_slipping"], d["failed_run"], d["failed_no_band"], d["failed_pulling_in"]) == (1, 1, 1, 1)
        assert all(d[f"seed0{s}_failed"] == 1 for s in (4, 5, 6, 7)) and "seed01_failed" not in d
        assert "seed04_spacing_err_ps" not in d and d["seed04_locked"] == 0
        assert bad and d["nominal_locked"] == 1
        assert any("seed 4 failed (slipping)" in x for x in logs) and any("Timestep too small" in x for x in logs)


def test_report_names_when_every_seed_locked():
    res = {0: fig(0.1, 0.4), 1: fig(1.0, 2.0), 2: fig(2.0, 1.0)}
    d, lines, logs, summary, bad = run_report(res, [1, 2])
    assert not bad
    assert d["spacing_err_ps"] == 2.0 and d["spacing_err_ps_seed"] == 2
    assert d["duty_err_pct"] == 2.0 and d["duty_err_pct_seed"] == 1
    assert "spacing_err_locked_ps" not in d and d["failed_seeds"] == 0 and d["locked_seeds"] == 2
    assert sum(d[n] for n in q.REASON_NAMES.values()) == 0
    # the nominal not locked: failed, and no row names
    d, _, _, _, bad = run_report({**res, 0: failed(q.PULLING_IN)}, [1, 2])
    assert bad and "spacing_err_ps" not in d and d["spacing_err_locked_ps"] == 2.0
    # every seed failed: no spacing or duty figure at all
    d, _, _, _, bad = run_report({0: fig(0.1, 0.4), 1: failed(q.NO_BAND), 2: (None, "old")}, [1, 2])
    assert bad and d["failed_seeds"] == 2 and d["failed_run"] == 1 and d["failed_no_band"] == 1
    assert not any(n.startswith(("spacing_err", "duty_err")) for n in d)


def test_worst_seed_in_both_orders():
    for a, b in ((1, 2), (2, 1)):
        res = {a: fig(2.0, 0.5), b: fig(1.0, 1.5), 3: fig(0.5, 0.25)}
        s = q.summarise(res, [1, 2, 3])
        assert s["spacing_err_ps"] == pytest.approx(2.0, rel=1e-12, abs=0)
        assert s["spacing_err_ps_seed"] == a
        assert s["duty_err_pct"] == pytest.approx(1.5, rel=1e-12, abs=0)
        assert s["duty_err_pct_seed"] == b
        assert s["spacing_err_ps_mean"] == pytest.approx(3.5 / 3, rel=1e-12, abs=0)
        assert s["duty_err_pct_sigma"] == pytest.approx(float(np.std([0.5, 1.5, 0.25], ddof=1)), rel=1e-12, abs=0)
        assert s["failed_seeds"] == 0 and s["ok"]


def test_unlocked_or_failed_seed_fails_the_run():
    results = {1: fig(1.0, 1.0), 2: {**fig(0.1, 0.1), "locked": 0}, 3: failed(q.RUN_FAILED)}
    v = q.verdicts(results, [1, 2, 3])
    assert v[2] is None and v[3] is None
    s = q.summarise(v, [1, 2, 3])
    assert s["failed_seeds"] == 2 and s["failed"] == [2, 3] and not s["ok"]
    assert s["spacing_err_ps_seed"] == 1
    assert q.verdicts({1: fig(1.0, 1.0)}, [1, 2])[2] is None      # a seed with no record
    with pytest.raises(q.BenchError):
        q.summarise({1: fig(1.0, 1.0)}, [1, 2])           # a seed missing
    with pytest.raises(q.BenchError):
        q.summarise({1: None, 2: None}, [1, 2])           # every seed failed
    with pytest.raises(q.BenchError):
        q.summarise({1: fig(float("nan"), 1.0)}, [1])     # a figure that is not a number


# ---------------------------------------------------------------- the device count

LISTING = """Circuit: x
QUAD_LISTING_BEGIN
        1 : quadrature x
       12 : n.xr.xc0.n1 xr.p0 xr.a xr.b 0 nmos_lvt l=2.1e-08 nfin=2 delvtrand=1.2e-03
       13 : n.xr.xc0.n2 xr.p0 xr.a xr.b vdd pmos_lvt l=2.1e-08 nfin=2 delvtrand=0.0e+00
       14 : n.xand.n1 a b c 0 nmos_lvt l=2.1e-08 nfin=2
       15 : rbk bk 0 1meg
       16 : .ic v(p0)=0.6
QUAD_LISTING_END
"""


def test_mc_device_count_and_mismatch():
    assert q.mc_listing_count(LISTING) == 2
    assert q.check_mc_devices(2, 2, 2) == 2
    for bad in ((434, 433, 434), (434, 434, 433), (433, 434, 434), (0, 0, 0)):
        with pytest.raises(q.BenchError, match="mc_devices"):
            q.check_mc_devices(*bad)
    with pytest.raises(q.BenchError):
        q.mc_listing_count(LISTING.replace("QUAD_LISTING_END", ""))
    with pytest.raises(q.BenchError):
        q.mc_listing_count("QUAD_LISTING_BEGIN\nQUAD_LISTING_END\n")


def test_ic_alters():
    assert q.ic_alters(["p0", "xr.xbk0.a0"], {"xr.xbk0.a0": 0.01, "p0": 0.6}) == \
        ["alterparam qic0 = 0.60000", "alterparam qic1 = 0.01000"]
    with pytest.raises(q.BenchError):
        q.ic_alters(["p0", "n0"], {"p0": 0.6})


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


def test_pipe_halts_and_a_left_run(tmp_path):
    # a seed's mechanics in ngspice itself: a first run halted and left, a second one from its own
    # reset halted, its reference altered, then halted at two later times (the settling halts) and
    # read each time: the edges of the second run only, at 1.3 ns + k ns
    with q.NgPipe(tmp_path, None, TINY + ".control\n") as ng:
        ng.setup(["alterparam tref0 = 0.2n"], ["v(ref)", "v(out)"])
        t0 = ng.tran_halted(1e-12, 3.2e-9, 0.0, 0.9e-9)
        assert 0.9e-9 < t0 < 0.91e-9
        ng.setup(["alterparam tref0 = 1"], ["v(ref)", "v(out)"])
        t1 = ng.tran_halted(1e-12, 3.2e-9, 0.0, 1e-9)
        assert 1e-9 < t1 < 1.01e-9
        w = ng.waves("left", ["v(ref)"])
        assert q.m.crossings(w["time"], w["v(ref)"], 0.35, True).size == 0    # nothing of the first run
        ng.alter_reference([0.0, 0.7, 1.3e-9, 18e-12, 18e-12, 482e-12, 1e-9])
        t2 = ng.halt_at(1.5e-9)
        assert 1.5e-9 < t2 < 1.51e-9
        w = ng.waves("h2", ["v(ref)"])
        assert q.m.crossings(w["time"], w["v(ref)"], 0.35, True) * 1e12 == pytest.approx([1309.0], rel=0, abs=0.5)
        t3 = ng.halt_at(2.5e-9)
        assert 2.5e-9 < t3 < 2.51e-9
        w = ng.waves("h3", ["v(ref)", "v(out)"])
        assert q.m.crossings(w["time"], w["v(ref)"], 0.35, True) * 1e12 == pytest.approx([1309.0, 2309.0], rel=0, abs=0.5)
        assert w["time"][-1] == pytest.approx(t3, rel=1e-9, abs=0)
        # a halt past the run's end does not come
        with pytest.raises(q.RunFailed, match="did not halt"):
            ng.halt_at(5e-9)


# ---- kept from the earlier flow's tests: the step cap, the reference source, a cycle of 17 edges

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
