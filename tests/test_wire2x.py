"""The wire2x bench's own measurements: the lock criterion on synthetic edges, the free-running
frequency, which parts a (corner, temperature) run needs, the short sweep's bands."""
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
import wire2x as w  # noqa: E402

FREF = 250e6
T_REF = 1 / FREF
T_OUT = T_REF / 16
N_REF = w.N_SETTLE + w.N_MEAS + 1


def ref_edges(n=N_REF, t0=3e-9):
    return t0 + np.arange(n) * T_REF


def clk_locked(delay=100e-12, n_ref=N_REF, t0=3e-9, jitter=None):
    """16 clk_i edges a reference cycle, the first `delay` after each reference edge; jitter: a
    per-reference-cycle shift (s) of that cycle's 16 edges."""
    out = []
    for k in range(n_ref + 1):
        shift = 0.0 if jitter is None or k >= len(jitter) else jitter[k]
        out += list(t0 + k * T_REF + delay + shift + np.arange(16) * T_OUT)
    return np.array(out)


def test_locked_known_answer():
    r = w.lock_figures(ref_edges(), clk_locked(delay=100e-12))
    assert r["locked"] == 1 and r["counts_ok"] == 1 and r["phase_ok"] == 1
    assert r["counts_min"] == r["counts_max"] == 16
    assert r["delay_ps"] == pytest.approx(100.0, abs=1e-6)
    assert r["phase_pp_pct"] == pytest.approx(0.0, abs=1e-6)
    assert len(r["counts"]) == w.N_MEAS


def test_phase_pp_known_answer_and_sign():
    # the window's cycles alternate +-1 ps: 2 ps p-p of a 250 ps period is 0.8 %, not 0.4 or 1.6
    jit = [0.0] * w.N_SETTLE + [(1e-12 if k % 2 else -1e-12) for k in range(w.N_MEAS + 2)]
    r = w.lock_figures(ref_edges(), clk_locked(jitter=jit))
    assert r["phase_pp_pct"] == pytest.approx(0.8, rel=1e-6, abs=0)
    assert r["locked"] == 1


def test_settling_cycles_are_not_judged():
    # a large error in the settling cycles only: still locked
    jit = [40e-12, 20e-12, 10e-12, 5e-12, 2e-12, 1e-12] + [0.0] * (w.N_MEAS + 2)
    assert w.lock_figures(ref_edges(), clk_locked(jitter=jit))["locked"] == 1


def drop_one(clk, t_in):
    k = int(np.argmin(np.abs(clk - t_in)))
    return np.delete(clk, k)


def test_15_edges_fails():
    ref = ref_edges()
    clk = drop_one(clk_locked(), ref[w.N_SETTLE + 10] + 100e-12 + 7 * T_OUT)
    r = w.lock_figures(ref, clk)
    assert r["counts_min"] == 15 and r["counts_ok"] == 0 and r["locked"] == 0


def test_17_edges_fails():
    ref = ref_edges()
    clk = np.sort(np.append(clk_locked(), ref[w.N_SETTLE + 20] + 100e-12 + 7.5 * T_OUT))
    r = w.lock_figures(ref, clk)
    assert r["counts_max"] == 17 and r["counts_ok"] == 0 and r["locked"] == 0


def test_an_extra_edge_in_the_settling_cycles_is_not_judged():
    ref = ref_edges()
    clk = np.sort(np.append(clk_locked(), ref[2] + 100e-12 + 7.5 * T_OUT))
    assert w.lock_figures(ref, clk)["locked"] == 1


@pytest.mark.parametrize("pp_pct, locked", [(1.98, 1), (2.02, 0)])
def test_drift_just_inside_and_outside_2_pct(pp_pct, locked):
    # a steady drift across the measured window: the first to the last measured delay spans pp_pct
    span = pp_pct / 100 * T_OUT
    jit = [0.0] * w.N_SETTLE + list(np.linspace(0, span, w.N_MEAS)) + [span, span]
    r = w.lock_figures(ref_edges(), clk_locked(jitter=jit))
    assert r["phase_pp_pct"] == pytest.approx(pp_pct, rel=1e-6, abs=0)
    assert r["counts_ok"] == 1 and r["locked"] == locked


def test_edge_close_after_the_reference_edge():
    # the clk_i edge 0.1 to 0.9 ps after each reference edge: 16 edges a cycle, 0.32 % p-p
    jit = [0.0] * w.N_SETTLE + [(0.4e-12 if k % 2 else -0.4e-12) for k in range(w.N_MEAS + 2)]
    r = w.lock_figures(ref_edges(), clk_locked(delay=0.5e-12, jitter=jit))
    assert r["phase_pp_pct"] == pytest.approx(0.32, rel=1e-6, abs=0) and r["locked"] == 1


def test_edge_drifting_across_the_reference_edge_fails():
    # the first edge moves from 1 ps after to 1 ps before the reference edge: a cycle holds 17
    jit = [0.0] * w.N_SETTLE + list(np.linspace(0, -2e-12, w.N_MEAS)) + [-2e-12, -2e-12]
    r = w.lock_figures(ref_edges(), clk_locked(delay=1e-12, jitter=jit))
    assert r["counts_ok"] == 0 and r["locked"] == 0


def test_nan_edge_fails():
    clk = clk_locked()
    clk[100] = np.nan
    with pytest.raises(m.MeasureError):
        w.lock_figures(ref_edges(), clk)
    ref = ref_edges()
    ref[3] = np.nan
    with pytest.raises(m.MeasureError):
        w.lock_figures(ref, clk_locked())


def test_too_few_cycles_fail():
    with pytest.raises(m.MeasureError):
        w.lock_figures(ref_edges(N_REF - 1), clk_locked())
    with pytest.raises(m.MeasureError):
        w.lock_figures(ref_edges(), [])


def test_no_clk_edge_after_a_reference_edge_fails():
    ref = ref_edges()
    clk = clk_locked()
    clk = clk[clk < ref[w.N_SETTLE + 30]]  # the ring stopped
    with pytest.raises(m.MeasureError):
        w.lock_figures(ref, clk)


def test_free_frequency():
    clk = 1e-9 + np.arange(20) * 250e-12
    assert w.free_frequency(clk, 1e-9, 3e-9) == pytest.approx(4e9, rel=1e-9, abs=0)
    with pytest.raises(m.MeasureError):
        w.free_frequency(clk, 1e-9, 1.8e-9)


def limits():
    return tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())


def test_plan_reads_the_rows():
    lim = limits()
    assert w.plan(lim, "tt", 25.0) == (False, True)
    assert w.plan(lim, "tt", -20.0) == (True, False)
    assert w.plan(lim, "tt", 105.0) == (True, False)
    assert w.plan(lim, "ss", 105.0) == (True, True)
    assert w.plan(lim, "ss", -20.0) == (True, False)
    assert w.plan(lim, "ff", -20.0) == (True, True)
    assert w.plan(lim, "ff", 105.0) == (True, False)


def test_plan_by_condition_splits_the_twice_run_points():
    lim = limits()
    # ss 105 C and ff -20 C: the corner's own temperature is also an `at` one
    assert w.plan(lim, "ss", 105.0, condition="at") == (True, False)
    assert w.plan(lim, "ss", 105.0, condition="own") == (False, True)
    assert w.plan(lim, "ff", -20.0, condition="at") == (True, False)
    assert w.plan(lim, "ff", -20.0, condition="own") == (False, True)
    assert w.plan(lim, "ss", 105.0, condition=None) == (True, True)
    assert w.plan(lim, "tt", 25.0, condition="own") == (False, True)
    assert w.plan(lim, "tt", 105.0, condition="at") == (True, False)
    with pytest.raises(w.BenchError):  # no `at` row at tt 25 C
        w.plan(lim, "tt", 25.0, condition="at")
    with pytest.raises(w.BenchError):  # no row without `at` at ss -20 C
        w.plan(lim, "ss", -20.0, condition="own")
    with pytest.raises(w.BenchError):
        w.plan(lim, "ss", 105.0, condition="both")


def test_condition_of_the_run_folder():
    assert w.condition_of("ss", "ss", 105.0) == "own"
    assert w.condition_of("ss_temp_105", "ss", 105.0) == "at"
    assert w.condition_of("ff_temp_-20", "ff", -20.0) == "at"
    assert w.condition_of("ff_temp_-20", "ff", 105.0) is None   # the name's temperature is not the run's
    assert w.condition_of("tt_temp_105", "ss", 105.0) is None   # another corner's folder
    assert w.condition_of("ss_temp_x", "ss", 105.0) is None
    assert w.condition_of("ss_25_wire2x", "ss", 25.0) is None   # a standalone run folder
    assert w.condition_of("", "ss", 105.0) is None


def test_plan_fails_where_no_row_needs_the_run():
    lim = limits()
    with pytest.raises(w.BenchError):
        w.plan(lim, "tt", 60.0)
    with pytest.raises(w.BenchError):
        w.plan(lim, "nokit_corner", 25.0)
    bad = {"corner": [{"name": "tt", "temp": 25}],
           "spec": [{"name": "x", "figure": "wire2x.something_else", "min": 0}]}
    with pytest.raises(w.BenchError):
        w.plan(bad, "tt", 25.0)


def test_short_bands():
    # code-0 frequency 10 GHz at band 0 falling linearly in period to 2.5 GHz at band 63
    def period(b):
        return 1e-10 + (4e-10 - 1e-10) * b / 63
    bands = w.short_bands(period, 4e9)
    b_star = next(b for b in range(64) if 1 / period(b) <= 4e9)
    assert bands == list(range(b_star - 1, b_star + 4))
    assert w.short_bands(period, 1e9)[-1] == 63
    assert w.short_bands(period, 20e9)[0] == 0


def test_step():
    assert w.step_for(250e6) == pytest.approx(4.2e-12, rel=1e-6, abs=0)
    assert w.step_for(300e6) == pytest.approx(1 / 4.8e9 / 50.3, rel=1e-6, abs=0)
    assert math.isfinite(w.step_for(200e6))
    # at 200 MHz T_out / 50.3 = 6.2 ps: the cap, 4.2 ps, or the ff preset's own, 3.5 ps
    assert w.step_for(200e6) * 1e12 == pytest.approx(4.2, rel=1e-9, abs=0)
    assert w.step_for(200e6, "ff") * 1e12 == pytest.approx(3.5, rel=1e-9, abs=0)


def test_next_codes():
    # the free run 10 MHz below the target at 0.5 MHz/LSB: centre 20 LSB up
    assert w.next_codes(500, 3.99e9, 4e9, 0.5e6, [500], offsets=(0, 16, -16)) == [520, 536, 504]
    # the bench's own setting: one code, the centre
    assert w.next_codes(500, 3.99e9, 4e9, 0.5e6, [500]) == [520]
    # centre on the code already tried: it is left out
    assert w.next_codes(500, 4e9, 4e9, 0.5e6, [500], offsets=(0, 16, -16)) == [516, 484]
    # a free run above the target moves the centre down (sign)
    assert w.next_codes(500, 4.01e9, 4e9, 0.5e6, [500], offsets=(0, 16, -16)) == [480, 496, 464]
    # codes off the DAC are left out
    assert w.next_codes(1020, 3.99e9, 4e9, 0.5e6, [1020], offsets=(0, 16, -16)) == []
    with pytest.raises(w.BenchError):
        w.next_codes(500, float("nan"), 4e9, 0.5e6, [500])
    with pytest.raises(w.BenchError):
        w.next_codes(500, 4e9, 4e9, -0.5e6, [500])


# ---------------------------------------------------------------- the lock run's start from the free run

LISTING = """Circuit: * test
SNAP_LIST_BEGIN
	* test deck
    46 : .model nmos_lvt bsimcmg_va type=1 l=2.1e-008
  1441 : vdd vdd 0    7.350000000000000e-01
  1444 : iibr pib 0 20u
  1445 : nib1 pib pib vdd vdd pmos_lvt l=84n nfin=128
   100 : n.xr.xc0.nm1 n0 n3 xr.xc0.tail 0 nmos_lvt l=21n nfin=128
   200 : c.xr.xc0.cw_tail xr.xc0.tail 0 1.2e-16
   201 : r.xr.xrep.rr1 xr.xrep.r xr.xrep.r2 160000
   300 : vd0 d0 0 0.7350
SNAP_LIST_END
"""


def test_listing_nodes_known_answer():
    # every device's nodes, less ground and the nodes that a voltage source sets (vdd, d0)
    assert w.listing_nodes(LISTING) == ["n0", "n3", "pib", "xr.xc0.tail", "xr.xrep.r", "xr.xrep.r2"]


def test_listing_nodes_fails_on_a_garbled_listing():
    with pytest.raises(w.BenchError):
        w.listing_nodes(LISTING.replace("SNAP_LIST_END", ""))
    with pytest.raises(w.BenchError):   # a transistor line cut short
        w.listing_nodes(LISTING.replace("n.xr.xc0.nm1 n0 n3 xr.xc0.tail 0 nmos_lvt", "n.xr.xc0.nm1 n0 n3"))
    with pytest.raises(w.BenchError):   # an element the bench does not know (a behavioural source)
        w.listing_nodes(LISTING.replace("  1444 : iibr", "  1444 : bsrc a 0 v=1\n  1443 : iibr"))
    with pytest.raises(w.BenchError):   # nothing but sources
        w.listing_nodes("SNAP_LIST_BEGIN\n 1 : vdd vdd 0 0.7\nSNAP_LIST_END\n")


DECK = """* deck
Vdd vdd 0 0.7
.ic v(p0)=0.690 v(n0)=0.450
.option method=trap
.save v(p0) v(clk_i)
.control
tran 3.5000p 60000.00p 0 3.5000p
set wr_singlescale
wrdata out.txt v(p0) v(clk_i)
echo RUN_DONE
quit
.endc
.end
"""


def test_with_snapshot_measures_every_node_at_the_time():
    text = w.with_snapshot(DECK, ["n0", "xr.vbp"], 59.999e-9)
    lines = text.splitlines()
    assert ".save v(n0)" in lines and ".save v(xr.vbp)" in lines
    tran = lines.index("tran 3.5000p 60000.00p 0 3.5000p")
    # after the transient, before the rest of the control block, in the nodes' order
    assert lines[tran + 1] == "meas tran snap_0 find v(n0) at=59999.0000p"
    assert lines[tran + 2] == "meas tran snap_1 find v(xr.vbp) at=59999.0000p"
    assert lines.index("echo RUN_DONE") > tran + 2
    with pytest.raises(w.BenchError):
        w.with_snapshot(DECK.replace("tran ", "op\n* "), ["n0"], 1e-9)


def test_snapshot_values_known_answer_and_failures():
    log = "snap_0              =  3.250000e-01\nother = 1\nsnap_1 = -2.5e-03 \n"
    assert w.snapshot_values(log, ["n0", "xr.vbp"]) == {"n0": pytest.approx(0.325, rel=1e-12, abs=0),
                                                         "xr.vbp": pytest.approx(-2.5e-3, rel=1e-12, abs=0)}
    with pytest.raises(w.BenchError):   # a failed meas prints no line
        w.snapshot_values("snap_0 = 0.3\n", ["n0", "xr.vbp"])
    with pytest.raises(w.BenchError):   # printed twice
        w.snapshot_values(log + "snap_1 = 0.1\n", ["n0", "xr.vbp"])
    with pytest.raises(w.BenchError):   # not a number
        w.snapshot_values("snap_0 = 0.3\nsnap_1 = failed\n", ["n0", "xr.vbp"])
    with pytest.raises(w.BenchError):   # not a node voltage
        w.snapshot_values("snap_0 = 0.3\nsnap_1 = 1e30\n", ["n0", "xr.vbp"])
    with pytest.raises(w.BenchError):   # more values than nodes
        w.snapshot_values(log + "snap_2 = 0.1\n", ["n0", "xr.vbp"])


def test_with_start_replaces_the_ring_ic():
    start = {f"x{k}": 0.01 * k for k in range(10)}
    text = w.with_start(DECK, start, per_line=4)
    ics = [ln for ln in text.splitlines() if ln.startswith(".ic ")]
    assert len(ics) == 3 and "v(p0)=0.690" not in text
    assert ics[0] == ".ic v(x0)=0.000000 v(x1)=0.010000 v(x2)=0.020000 v(x3)=0.030000"
    assert ics[2] == ".ic v(x8)=0.080000 v(x9)=0.090000"
    assert text.splitlines().index(ics[0]) < text.splitlines().index(".option method=trap")
    with pytest.raises(w.BenchError):
        w.with_start(DECK, {})
    with pytest.raises(w.BenchError):
        w.with_start(DECK.replace(".ic ", "* "), start)


class _Dk:
    wmult = 2.0


def _fake_inj_deck(monkeypatch):
    """step_model.inj_deck replaced by a stub that records the edges and stop it was given."""
    import step_model as sm
    seen = {}

    def fake(dk, band, code, edges, t_ref, t_stop, step, trim, name):
        seen["edges"], seen["t_stop"] = edges, t_stop
        return "\nVref refs 0 pwl(0 0)\nCw_ref_g ref_g 0 {cwire*cscale}\n"
    monkeypatch.setattr(sm, "inj_deck", fake)
    return seen


def test_lock_deck_free_stretch(monkeypatch):
    # the first reference edge t_free_ns after the start, N_SETTLE + N_MEAS cycles after it the last
    _fake_inj_deck(monkeypatch)
    _, edges, t_stop = w.lock_deck(_Dk(), 57, 573, 200e6, "x", "tt", t_free_ns=w.SNAP_FREE_NS)
    assert edges[0] * 1e9 == pytest.approx(w.SNAP_FREE_NS, rel=1e-12, abs=0)
    assert len(edges) == w.N_SETTLE + w.N_MEAS + 1
    assert (edges[-1] - edges[0]) * 1e9 == pytest.approx((w.N_SETTLE + w.N_MEAS) * 5.0, rel=1e-12, abs=0)
    _, edges, _ = w.lock_deck(_Dk(), 57, 573, 200e6, "x", "tt")
    assert edges[0] * 1e9 == pytest.approx(w.T_FREE_NS, rel=1e-12, abs=0)


def test_start_of():
    assert w.start_of({}) == "aimed"
    assert w.start_of({"WIRE2X_START": "snapshot"}) == "snapshot"
    assert w.start_of({"WIRE2X_START": "rest"}) == "rest"
    # the sign-off run always takes the aimed start, whatever the environment says
    assert w.start_of({"WIRE2X_START": "snapshot", "SIGNOFF_DIR": "/x/ff"}) == "aimed"
    assert w.start_of({"WIRE2X_START": "rest", "SIGNOFF_DIR": "/x/ff"}) == "aimed"
    with pytest.raises(w.BenchError):
        w.start_of({"WIRE2X_START": "Snapshot"})


def test_lock_deck_first_edge_and_given_edges(monkeypatch):
    # t_first places the first of N_SETTLE + N_MEAS + 1 edges; given edges and t_stop replace them
    seen = _fake_inj_deck(monkeypatch)
    _, edges, t_stop = w.lock_deck(_Dk(), 26, 355, 250e6, "x", "tt", t_first=12.1e-9)
    assert edges[0] == pytest.approx(12.1e-9, rel=1e-12, abs=0)
    assert edges[1] - edges[0] == pytest.approx(4e-9, rel=1e-12, abs=0)
    assert len(edges) == w.N_SETTLE + w.N_MEAS + 1
    assert t_stop == pytest.approx(edges[-1] + 1e-9, rel=1e-12, abs=0)   # 4 output periods of 250 ps
    # the pre-run: the same edges, stopped before the first
    _, edges, t_stop = w.lock_deck(_Dk(), 26, 355, 250e6, "x", "tt", t_first=12.25e-9, t_stop=12e-9)
    assert edges[0] == pytest.approx(12.25e-9, rel=1e-12, abs=0) and t_stop == 12e-9
    _, edges, t_stop = w.lock_deck(_Dk(), 26, 355, 250e6, "x", "tt", edges=[12e-9], t_stop=12.4e-9)
    assert edges == [12e-9] and seen["edges"] == [12e-9] and seen["t_stop"] == 12.4e-9
    with pytest.raises(w.BenchError):
        w.lock_deck(_Dk(), 26, 355, 250e6, "x", "tt", edges=[12e-9])


def test_aimed_edge_known_answer():
    # a stage-0 difference crossing upward at 0.1 ns + k * 250 ps; pulse centre 90 ps after the
    # source edge; pre-run ends at 12 ns: the first crossing at least 12.005 ns + 90 ps is 12.1 ns
    # (k = 48), so the source edge is at 12.01 ns. The downward crossings (-diff) are half a period on.
    t = np.arange(0, 12e-9, 0.5e-12)
    diff = np.sin(2 * np.pi * (t - 0.1e-9) / 250e-12)
    t1 = w.aimed_edge(t, diff, 12e-9, 90e-12)
    assert t1 == pytest.approx(12.01e-9, rel=0, abs=0.05e-12)
    t1 = w.aimed_edge(t, -diff, 12e-9, 90e-12)
    assert t1 == pytest.approx(12.135e-9, rel=0, abs=0.05e-12)
    # a longer delay moves the edge earlier by the same amount, a crossing further on where needed
    t1 = w.aimed_edge(t, diff, 12e-9, 60e-12)
    assert t1 == pytest.approx(12.04e-9, rel=0, abs=0.05e-12)
    with pytest.raises(w.BenchError):
        w.aimed_edge(t, diff, 12e-9, 0.0)          # no pulse delay measured
    with pytest.raises(w.BenchError):
        w.aimed_edge(t, diff, 12e-9, float("nan"))
    with pytest.raises(Exception):
        w.aimed_edge(t[:4000], diff[:4000], 12e-9, 90e-12)   # no crossing after AIM_READ_NS to fit


def test_read_run_fails_on_a_short_or_missing_run(tmp_path):
    (tmp_path / "r.txt").write_text("time v(clk_i)\n0 0\n1e-9 0.7\n2e-9 0\n")
    w_ok = w.read_run(tmp_path, "r", 2e-9)
    assert list(w_ok["time"]) == [0.0, 1e-9, 2e-9]
    with pytest.raises(w.BenchError):
        w.read_run(tmp_path, "r", 3e-9)        # ended a ns early
    with pytest.raises(m.MeasureError):
        w.read_run(tmp_path, "missing", 1e-9)
