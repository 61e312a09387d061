"""The injection block bench (benches/inj_block.py): the product read from its netlists (the present
tree and the redesign's interfaces in tests/cases/inj_block), the period about a cycle, the flip's
bisection, the null's fit and the margins in sigma (both slopes, both ends as the worse), the
early/late detector's choice (both orders), sigma from the detector bench's log, the decision, the
aims and the verdict; a condition with ngspice replaced by a fake that writes known waveforms (a
ring whose period creeps from 250 to 251 ps, a pulse 40 ps wide, clk_bb 30 ps before its centre,
known timing errors, beta 0.40 / 0.75) and replays that flip at a known e_off(code); missing or
garbled inputs, which must fail. Beyond those flat fakes: a null whose line crosses zero inside the
trim while e_off at both ends has one sign (not inside, a failed verdict), the detector's levels at
30 % of each rail and read at their time, and a condition on a ring whose period still creeps at
the replayed cycle (T0 over the 16 periods about the replayed pulse), whose timing errors, pulse
widths and clk_bb places differ pulse by pulse and whose supply current rises with time."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import inj_block as ib  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
CASES = ROOT / "tests" / "cases" / "inj_block"
VDD = 0.7


# ---------------------------------------------------------------- the product
def test_tree_product():
    """The tree's own netlists (whichever trim width they carry) read without a failure."""
    p = ib.product(ROOT)
    assert p.nt == len([w for w in ib.subckt((ROOT / "ip" / "pulse_gen.sp").read_text(), "pulse_gen")[0]
                        if re.fullmatch(r"tr\d+", w)])
    assert p.mid == 1 << (p.nt - 1) and p.top == (1 << p.nt) - 1
    assert p.inj_nodes == ("p0", "n0")
    assert p.trim_nets == [f"tr{k}" for k in range(p.nt - 1, -1, -1)]


def test_product_before_the_redesign():
    p = ib.product(CASES / "old5")
    assert (p.nt, p.mid, p.top) == (5, 16, 31)
    assert p.analog_inputs == []
    assert [(i.name, s, c) for i, s, c in p.detectors] == [("xbb0", 0, False), ("xbb2", 2, False)]
    assert [d.name for d in p.dummies] == ["xbb1", "xbb3"]
    assert ib.pg_line(p) == "xpg ref tr4 tr3 tr2 tr1 tr0 pulse clk_bb vpg 0 pulse_gen wmult={wmult}\n"


def test_redesign_product():
    p = ib.product(CASES / "new7")
    assert (p.nt, p.mid, p.top) == (7, 64, 127)
    assert p.trim_nets == ["tr6", "tr5", "tr4", "tr3", "tr2", "tr1", "tr0"]
    assert p.analog_inputs == ["vbn"]
    assert [(i.name, s, c) for i, s, c in p.detectors] == [("xbb3", 3, True), ("xbb1", 1, False)]
    assert [d.name for d in p.dummies] == ["xbb0", "xbb2"]
    assert p.inj_nodes == ("p0", "n0")
    assert p.band_nets == ["b5", "b4", "b3", "b2", "b1", "b0"]
    assert len(p.dac_nets) == 10
    assert ib.pg_line(p) == ("xpg ref tr6 tr5 tr4 tr3 tr2 tr1 tr0 vbn b5 b4 b3 b2 b1 b0 pulse clk_bb vpg 0 "
                             "pulse_gen wmult={wmult}\n")


def test_trim_ports_out_of_order_fail():
    with pytest.raises(MeasureError, match="trim ports"):
        ib.product(CASES / "badtrim")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        ib.product(tmp_path)


def test_no_detector_on_clk_bb_fails(tmp_path):
    (tmp_path / "ip").mkdir()
    for f in (CASES / "new7" / "ip").iterdir():
        (tmp_path / "ip" / f.name).write_text(f.read_text())
    top = tmp_path / "ip" / "ilcm_analog.sp"
    top.write_text(top.read_text().replace("xbb3 clk_bb", "xbb3 ckx").replace("xbb1 clk_bb", "xbb1 ckx"))
    with pytest.raises(MeasureError, match="no bbpd on clk_bb"):
        ib.product(tmp_path)


def test_stage_of():
    assert ib.stage_of("p3", "n3") == (3, False)
    assert ib.stage_of("n3", "p3") == (3, True)
    assert ib.stage_of("p0", "n0") == (0, False)
    for bad in (("p3", "n2"), ("p3", "p3"), ("vdd", "n3")):
        with pytest.raises(MeasureError):
            ib.stage_of(*bad)


def test_subckt_garbled():
    with pytest.raises(MeasureError, match="has no .ends"):
        ib.subckt(".subckt a x y\nR1 x y 1\n", "a")
    with pytest.raises(MeasureError, match="no .subckt b"):
        ib.subckt(".subckt a x y\n.ends a\n", "b")


def test_bit_sources_msb_first():
    text = ib.bit_sources(["tr6", "tr5", "tr4", "tr3", "tr2", "tr1", "tr0"], 64, "t")
    assert "Vt_tr6 tr6 0 {vdd*1}" in text and text.count("{vdd*1}") == 1
    text = ib.bit_sources(["tr4", "tr3", "tr2", "tr1", "tr0"], 5, "t")
    assert [ln.split()[1] for ln in text.splitlines() if ln.endswith("{vdd*1}")] == ["tr2", "tr0"]
    for bad in (-1, 32):
        with pytest.raises(MeasureError):
            ib.bit_sources(["tr4", "tr3", "tr2", "tr1", "tr0"], bad, "t")


def test_decks_follow_the_product():
    p = ib.product(CASES / "new7")
    deck = ib.ring_deck(p, 27, 64, "Vrs rs 0 {vdd}\n", 5e-9, ["v(p0)", "v(vbn)"], "free run", CASES / "new7")
    assert "xbb3 clk_bb n3 p3 q3 vdd 0 bbpd wmult={wmult}" in deck
    assert "xbb0 p0 n0 vdd 0 bbpd_dummy wmult={wmult}" in deck
    assert "d0 vbn vdd 0 ring_osc" in deck
    assert "Vt_tr6 tr6 0 {vdd*1}" in deck and "Vt_tr0 tr0 0 {vdd*0}" in deck
    # the nodesets of every detector on clk_bb
    assert ".nodeset v(xbb3.xp)={vdd}" in deck and "v(xbb1.sn)=0" in deck
    rep = ib.replay_deck(p, 27, 100, 250e6, ["p0", "n0", "vbn"], "q3", root=CASES / "new7")
    # the replayed nodes are independent PWL sources from rec.sp, no filesource code model
    assert "* replayed (rec.sp): p0 n0 vbn\n.include rec.sp\n" in rep and "filesource" not in rep
    assert "wrdata out.txt v(q3) v(pulse) v(clk_bb)" in rep
    assert "Vt_tr6 tr6 0 {vdd*1}" in rep and "Vt_tr5 tr5 0 {vdd*1}" in rep and "Vt_tr2 tr2 0 {vdd*1}" in rep
    assert "xsw p0 n0 pulse 0 inj_switch" in rep
    assert "gminsteps" not in rep                     # gmin stepping kept (ss -20 C)
    # the replay's nodesets: the StrongARM's latch nodes only
    assert ".nodeset v(xbb3.xp)={vdd} v(xbb3.xn)={vdd}\n" in rep and "xbb3.sp" not in rep and "xbb1.qb" not in rep
    d, t_stop = ib.delay_deck(p, 8, 64, {"vbn": 0.321}, 250e6, CASES / "new7")
    assert "Va_vbn vbn 0 0.321" in d
    # every deck solves an op before the transient (whose own op failed with the ring-tracking pulse_gen)
    for text in (deck, rep, d):
        assert "\nop\ntran " in text
    assert t_stop == pytest.approx(0.3e-9 + 1.6 / 250e6, rel=1e-12, abs=0)


# ---------------------------------------------------------------- measurements
def chirp(t, t_change, t1, t2):
    """A sine whose period is t1 before t_change and t2 after, its phase continuous."""
    ph = np.where(t < t_change, t / t1, t_change / t1 + (t - t_change) / t2)
    return np.sin(2 * np.pi * ph)


def test_period_about_the_cycle_not_at_the_start():
    t = np.arange(0, 60e-9, 0.5 * PS)
    x = chirp(t, 20e-9, 250 * PS, 251 * PS)
    assert ib.period_about(t, x, 45e-9) / PS == pytest.approx(251.0, abs=0.005)
    assert ib.period_about(t, x, 10e-9) / PS == pytest.approx(250.0, abs=0.005)


def test_period_about_too_close_to_the_end_fails():
    t = np.arange(0, 10e-9, 0.5 * PS)
    x = np.sin(2 * np.pi * t / (250 * PS))
    with pytest.raises(MeasureError):
        ib.period_about(t, x, 9.5e-9)
    with pytest.raises(MeasureError):
        ib.period_about(t, np.ones_like(t), 5e-9)


def test_bisect_flip_both_orientations():
    calls = []

    def early_below(s):
        calls.append(s)
        return s < 3.217 * PS

    e, d_lo, runs = ib.bisect_flip(early_below, -64 * PS, 64 * PS)
    assert e / PS == pytest.approx(3.217, abs=0.1)
    assert d_lo is True and runs == len(calls) == 13
    e, d_lo, _ = ib.bisect_flip(lambda s: s > -7.5 * PS, -64 * PS, 64 * PS)
    assert e / PS == pytest.approx(-7.5, abs=0.1)
    assert d_lo is False


def test_bisect_without_flip_fails():
    with pytest.raises(MeasureError, match="no flip"):
        ib.bisect_flip(lambda s: True, -64 * PS, 64 * PS)
    with pytest.raises(MeasureError):
        ib.bisect_flip(lambda s: s > 0, 1 * PS, -1 * PS)


def test_null_fit_rising_and_falling():
    f = ib.null_fit([0, 16, 31], [-4.9, -4.9 + 0.37 * 16, -4.9 + 0.37 * 31], 31)
    assert f["slope_ps_per_code"] == pytest.approx(0.37, rel=1e-9, abs=0)
    assert f["null_code"] == pytest.approx(4.9 / 0.37, rel=1e-9, abs=0)
    assert f["fit_residual_ps"] == pytest.approx(0.0, abs=1e-9)
    assert f["inside"] is True
    f = ib.null_fit([0, 64, 127], [6.0, 6.0 - 0.2 * 64, 6.0 - 0.2 * 127], 127)
    assert f["slope_ps_per_code"] == pytest.approx(-0.2, rel=1e-9, abs=0)
    assert f["null_code"] == pytest.approx(30.0, rel=1e-9, abs=0)
    assert f["inside"] is True


def test_null_fit_outside_and_residual():
    f = ib.null_fit([0, 16, 31], [1.0, 1.0 + 0.2 * 16, 1.0 + 0.2 * 31], 31)
    assert f["null_code"] == pytest.approx(-5.0, rel=1e-9, abs=0)
    assert f["inside"] is False
    f = ib.null_fit([0, 16, 31], [-9.81, -9.81 + 0.202 * 16, -9.81 + 0.202 * 31], 31)   # the null past 31
    assert f["null_code"] == pytest.approx(9.81 / 0.202, rel=1e-9, abs=0) and f["inside"] is False
    f = ib.null_fit([0, 16, 31], [-4.0, 1.0, 4.0], 31)     # a bent curve: mid 1 ps above the ends' line
    assert f["fit_residual_ps"] > 0.5


def test_null_fit_bad_inputs_fail():
    for codes, e in (([0, 31], [-1.0, 1.0]), ([0, 16, 16], [-1, 0, 1]), ([0, 16, 31], [-1, float("nan"), 1]),
                     ([1, 16, 31], [-1, 0, 1]), ([0, 16, 31], [2.0, 2.0, 2.0])):
        with pytest.raises(MeasureError):
            ib.null_fit(codes, e, 31)


def test_margins_and_the_worse_end_in_both_orders():
    m0, mt = ib.margins(-4.9, 6.6, 0.37, 3.0)
    assert m0 == pytest.approx(4.9 / 3.0, rel=1e-12, abs=0) and mt == pytest.approx(2.2, rel=1e-12, abs=0)
    assert ib.worst_margin(m0, mt) == (pytest.approx(4.9 / 3.0, rel=1e-12, abs=0), "code0")
    m0, mt = ib.margins(6.6, -4.9, -0.37, 3.0)             # a falling trim: the same margins, ends swapped
    assert m0 == pytest.approx(2.2, rel=1e-12, abs=0) and mt == pytest.approx(4.9 / 3.0, rel=1e-12, abs=0)
    assert ib.worst_margin(m0, mt) == (pytest.approx(4.9 / 3.0, rel=1e-12, abs=0), "top")
    m0, mt = ib.margins(1.0, 7.0, 0.2, 2.0)                # null below code 0: negative margin there
    assert m0 == pytest.approx(-0.5, rel=1e-12, abs=0) and mt == pytest.approx(3.5, rel=1e-12, abs=0)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            ib.margins(-1.0, 1.0, 0.1, bad)


def test_pick_detector_both_orders_and_ambiguous():
    t0 = 256 * PS
    near, far = np.array([1.0, 2.0]) * 1e-9 + 2 * PS, np.array([1.0, 2.0]) * 1e-9 + 60 * PS
    k, d = ib.pick_detector([near, far], 1e-9, t0)
    assert k == 0 and d / PS == pytest.approx(2.0, abs=1e-6)
    k, d = ib.pick_detector([far, near], 1e-9, t0)
    assert k == 1 and d / PS == pytest.approx(2.0, abs=1e-6)
    with pytest.raises(MeasureError, match="not clear"):
        ib.pick_detector([near, near + 10 * PS], 1e-9, t0)
    with pytest.raises(MeasureError):
        ib.pick_detector([near, np.array([])], 1e-9, t0)


def test_crossing_near_both_directions():
    t = np.arange(0, 1e-9, 0.5 * PS)
    x = np.sin(2 * np.pi * (t - 100 * PS) / (256 * PS))        # rises at 100, falls at 228, rises at 356 ps
    c, way = ib.crossing_near(t, x, 240 * PS)
    assert c / PS == pytest.approx(228.0, abs=0.01) and way == "falling"
    c, way = ib.crossing_near(t, x, 330 * PS)
    assert c / PS == pytest.approx(356.0, abs=0.01) and way == "rising"
    with pytest.raises(MeasureError):
        ib.crossing_near(t, np.ones_like(t), 300 * PS)


def test_sigma_from_log(tmp_path):
    log = tmp_path / "bbpd_stage.log"
    log.write_text("stage = 0\noffset_sigma_ps_s0 = 5.29\noffset_sigma_ps_s3 = 2.93\ncpu_minutes = 29.5\n")
    assert ib.sigma_from_log(log, 3) == pytest.approx(2.93, rel=1e-12, abs=0)
    assert ib.sigma_from_log(log, 0) == pytest.approx(5.29, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        ib.sigma_from_log(log, 1)
    log.write_text("offset_sigma_ps_s3 = abc\n")
    with pytest.raises(MeasureError):
        ib.sigma_from_log(log, 3)
    log.write_text("offset_sigma_ps_s3 = -2.0\n")
    with pytest.raises(MeasureError):
        ib.sigma_from_log(log, 3)
    with pytest.raises(MeasureError):
        ib.sigma_from_log(tmp_path / "none.log", 3)


def test_decision():
    t = np.array([0.0, 1e-9])
    assert ib.decision(t, np.array([0.7, 0.69]), VDD, 0.5e-9) is True
    assert ib.decision(t, np.array([0.01, 0.0]), VDD, 0.5e-9) is False
    with pytest.raises(MeasureError, match="undecided"):
        ib.decision(t, np.array([0.35, 0.36]), VDD, 0.5e-9)


def good():
    return {"pulse_share_pct": 17.0, "beta_early": 0.4, "beta_late": 0.5, "margin_code0_sigma": 3.5,
            "margin_top_sigma": 4.0, "null_inside": 1, "null_code": 60.2, "trim_top": 127, "check": "ok"}


def test_aims_each_side_and_order():
    assert ib.aims(good()) == []
    for k, v in (("pulse_share_pct", 14.99), ("pulse_share_pct", 20.01)):
        assert len(ib.aims(good() | {k: v})) == 1
    a = ib.aims(good() | {"beta_early": 0.24, "beta_late": 0.30})
    assert a == ["beta_early 0.240 < 0.25", "beta_late 0.300 < aim 0.35"]
    a = ib.aims(good() | {"beta_early": 0.30, "beta_late": 0.24})
    assert a == ["beta_early 0.300 < aim 0.35", "beta_late 0.240 < 0.25"]
    assert ib.aims(good() | {"margin_code0_sigma": 2.9}) == ["margin_code0 2.90 sigma < 3"]
    assert ib.aims(good() | {"margin_top_sigma": 2.9}) == ["margin_top 2.90 sigma < 3"]


def test_verdict():
    assert ib.verdict(good()) == "ok"
    assert ib.verdict(good() | {"null_inside": 0, "null_code": 140.5}).startswith("FAIL null code 140.50 outside")
    assert ib.verdict({"check": "FAIL no flip"}) == "FAIL no flip"


# ---------------------------------------------------------------- a condition on fake runs
T10 = 250 * PS          # the free ring's period up to 20 ns
T0 = 251 * PS           # after: the period the lock meets
DELAY = 60 * PS
WIDTH = 40 * PS
CLK = -30 * PS          # clk_bb before the pulse centre (the redesign's order)
SUPPLY = 12e-6
M1 = 10
R0 = [5.0, 3.0, 2.0, 1.5, 1.2, 1.1, 1.0, 1.0, 1.05, 1.0, 1.0, 1.0]
EP = R0[:M1] + [R0[M1] - 10.0, R0[M1 + 1] - 6.0]
EM = R0[:M1] + [R0[M1] + 10.0, R0[M1 + 1] + 2.5]
E_OFF0, E_SLOPE = -7.1, 0.25        # e_off(code) ps of the fake replays: null at code 28.4


def trapezoid(t, a, b, edge=10 * PS):
    return VDD * (np.clip((t - (a - edge / 2)) / edge, 0, 1) - np.clip((t - (b - edge / 2)) / edge, 0, 1))


def pulses(t, centres, clk_at=CLK):
    pulse, clk = np.zeros_like(t), np.zeros_like(t)
    for c in centres:
        pulse += trapezoid(t, c - WIDTH / 2, c + WIDTH / 2)
        clk += trapezoid(t, c + clk_at, c + clk_at + 100 * PS)
    return pulse, clk


def pwl_edges(deck):
    """The falling edges (vdd to 0) of the deck's reference PWL source."""
    body = re.search(r"^Vrs rs 0 pwl\(([^)]*)\)", deck, re.M)[1].split()
    pts = [(float(body[k]), float(body[k + 1])) for k in range(0, len(body), 2)]
    return [a[0] for a, b in zip(pts, pts[1:]) if a[1] > 0.5 and b[1] < 0.1]


def test_ref_pwl_edges_and_step():
    text = ib.ref_pwl(10e-9, 4e-9, 12, 10, 10 * PS, VDD)
    edges = pwl_edges(text)
    want = [10e-9 + k * 4e-9 + (10 * PS if k >= 10 else 0.0) for k in range(12)]
    assert np.allclose(edges, want, rtol=0, atol=1e-16)
    edges = pwl_edges(ib.ref_pwl(10e-9, 4e-9, 12, 10, -10 * PS, VDD))
    assert (edges[10] - 10e-9 - 40e-9) / PS == pytest.approx(-10.0, abs=1e-6)
    assert (edges[9] - 10e-9 - 36e-9) / PS == pytest.approx(0.0, abs=1e-6)
    body = re.search(r"pwl\(([^)]*)\)", text)[1].split()
    assert float(body[1]) == VDD and float(body[-1]) == VDD        # high before and after
    with pytest.raises(MeasureError):
        ib.ref_pwl(10e-9, 20 * PS, 3, 10, 0.0, VDD)                # edges overlap


def pwl_points(text, node):
    body = re.search(rf"^Vr_{node} {node} 0 pwl\(([^)]*)\)$", text, re.M)[1].split()
    return np.array([float(w) for w in body]).reshape(-1, 2)


def test_pwl_sources_from_zero_to_past_the_stop():
    t = np.array([-3, -1, 2, 4, 6, 8]) * PS
    rec = {"p0": np.array([0.1, 0.3, 0.6, 0.5, 0.2, 0.0]), "vbn": np.array([0.35, 0.35, 0.36, 0.36, 0.37, 0.37])}
    text = ib.pwl_sources(t, rec, ["p0", "vbn"], 3.5 * PS)
    assert text.count("\n") == 2
    pts = pwl_points(text, "p0")
    # the value at 0 interpolated between -1 ps (0.3 V) and 2 ps (0.6 V), then the points to 4 ps
    assert pts[:, 0] / PS == pytest.approx([0, 2, 4], abs=1e-9)
    assert pts[:, 1] == pytest.approx([0.4, 0.6, 0.5], rel=1e-9, abs=0)
    assert pwl_points(text, "vbn")[:, 1] == pytest.approx([0.35 + 0.01 / 3, 0.36, 0.36], rel=1e-9, abs=0)
    # a stop on a point ends there
    assert pwl_points(ib.pwl_sources(t, rec, ["p0"], 4 * PS), "p0")[-1, 0] / PS == pytest.approx(4, abs=1e-9)
    # points within 0.5 ps of another source's corner are left out (2 ps on, 4.4 ps not)
    pts = pwl_points(ib.pwl_sources(t, rec, ["p0"], 7 * PS, avoid=[2.3 * PS, 4.6 * PS]), "p0")
    assert pts[:, 0] / PS == pytest.approx([0, 4, 6, 8], abs=1e-9)
    assert pts[0, 1] == pytest.approx(0.4, rel=1e-9, abs=0)


def test_ref_corners():
    # the replay's Vrs: edges at 0.3 ns + k / fr, 18 ps, half a period (2 ns at 250 MHz) high
    c = ib.ref_corners(250e6, 2.5e-9)
    assert np.array(c) / PS == pytest.approx([0, 300, 318, 2300, 2318], rel=0, abs=1e-6)
    assert np.array(ib.ref_corners(250e6, 1e-9)) / PS == pytest.approx([0, 300, 318], rel=0, abs=1e-6)


def test_pwl_sources_garbled_or_short_fail():
    t = np.array([-3, -1, 2, 4]) * PS
    good = {"p0": np.array([0.1, 0.3, 0.6, 0.5])}
    for tt, rec, stop in [(t, good, 5 * PS),                               # ends before the stop
                          (t + 4 * PS, good, 5 * PS),                      # starts after 0
                          (t[[0, 2, 1, 3]], good, 3 * PS),                 # time not rising
                          (t, {"p0": np.array([0.1, np.nan, 0.6, 0.5])}, 3 * PS),
                          (t, {"p0": np.array([0.1, 0.3, 0.6])}, 3 * PS)]:
        with pytest.raises(MeasureError):
            ib.pwl_sources(tt, rec, ["p0"], stop)
    with pytest.raises(KeyError):
        ib.pwl_sources(t, good, ["n0"], 3 * PS)


class FakeRuns:
    def __init__(self, r0=R0, clk_at=CLK):
        self.e = {"r0": r0, "rp": EP, "rm": EM}
        self.clk_at = clk_at
        self.decks = {}

    def __call__(self, folder, sub, deck, t_stop, names):
        self.decks[sub] = deck
        t = np.arange(0, t_stop + 0.25 * PS, 0.5 * PS)
        out = {"time": t, "v(vbn)": np.full_like(t, 0.35), "i(vpg)": np.full_like(t, -SUPPLY)}
        if sub == "free":
            x = chirp(t, 20e-9, T10, T0)
            for k in range(4):
                xk = chirp(t - k * T10 / 8, 20e-9, T10, T0)
                out[f"v(p{k})"], out[f"v(n{k})"] = 0.5 + 0.15 * xk, 0.5 - 0.15 * xk
            out["v(p0)"], out["v(n0)"] = 0.5 + 0.15 * x, 0.5 - 0.15 * x
        elif sub == "delay":
            fr = 1 / float(re.search(r"Vrs rs 0 pulse\(\{vdd\} 0 \S+ 18p 18p \S+ (\S+)\)", deck)[1])
            out["v(pulse)"], out["v(clk_bb)"] = pulses(t, [0.3e-9 + DELAY, 0.3e-9 + 1 / fr + DELAY], self.clk_at)
        else:
            centres = [a + DELAY for a in pwl_edges(deck)]
            n = len(self.e[sub])
            assert len(centres) >= n
            centres = centres[:n]
            out["v(pulse)"], out["v(clk_bb)"] = pulses(t, centres, self.clk_at)
            for s in range(4):
                x = np.zeros_like(t)
                for k, c in enumerate(centres):
                    seg = (t >= c - 8 * T0) if k else np.ones_like(t, bool)
                    cross = c - 2 * T0 + self.e[sub][k] * PS + s * T0 / 8
                    x[seg] = np.sin(2 * np.pi * (t[seg] - cross) / T0)
                out[f"v(p{s})"], out[f"v(n{s})"] = 0.5 + 0.15 * x, 0.5 - 0.15 * x
        return {k: out[k] for k in ["time"] + list(names)}


class FakeReplay:
    """replay_runner's stand-in: the decision flips at e_off(code) (early below it)."""

    def __init__(self, e_off0=E_OFF0, slope=E_SLOPE, bend=0.0):
        self.e0, self.slope, self.bend = e_off0, slope, bend
        self.calls = []

    def __call__(self, prod, folder, vdd, rep, k):
        self.k = k

        def one(code, shift):
            one.count["runs"] += 1
            self.calls.append((code, shift))
            e = self.e0 + self.slope * code + (self.bend if code not in (0, prod.mid, prod.top) else 0.0)
            return shift < e * PS, (-31.0 + 0.3 * code) * PS

        one.count = {"runs": 0, "op_fallbacks": 0}
        return one


@pytest.fixture
def fakes(monkeypatch):
    runs, rep = FakeRuns(), FakeReplay()
    monkeypatch.setattr(ib, "run", runs)
    monkeypatch.setattr(ib, "replay_runner", rep)
    monkeypatch.setattr(ib, "setup", lambda folder, corner, temp: (VDD, 250e6))
    return runs, rep


def test_condition_known_answers(fakes, tmp_path):
    runs, rep = fakes
    prod = ib.product(CASES / "new7")
    res = ib.condition(prod, "tt", 25, M1, tmp_path, 3.0)
    assert res["t0_at_10ns_ps"] == pytest.approx(250.0, abs=0.005)
    assert res["t0_ps"] == pytest.approx(251.0, abs=0.005)          # at the replayed cycle, not at 10 ns
    assert res["free_ghz"] == pytest.approx(1e3 / 251.0, rel=2e-5, abs=0)
    assert res["fref_null_mhz"] == pytest.approx(1e6 / (16 * 251.0), rel=2e-5, abs=0)
    assert res["t0_creep_pct"] == pytest.approx(0.4, abs=0.003)
    assert res["vbn_v_at_10ns"] == pytest.approx(0.35, rel=1e-9, abs=0)
    assert "Va_vbn vbn 0 0.35" in runs.decks["delay"]
    assert res["ref_to_pulse_centre_ps"] == pytest.approx(60.0, abs=0.01)
    assert res["pulse_width_ps"] == pytest.approx(40.0, abs=0.01)
    assert res["pulse_share_pct"] == pytest.approx(40.0 / 251.0 * 100, abs=0.005)
    assert res["clk_minus_pulse_centre_ps"] == pytest.approx(-30.0, abs=0.01)
    assert res["supply_ua"] == pytest.approx(12.0, rel=1e-6, abs=0)
    assert res["e_r0_ps"] == pytest.approx(R0, abs=0.01)
    assert res["e_null_ps"] == pytest.approx(1.0, abs=0.01)
    assert res["e_null_spread_ps"] == pytest.approx(0.05, abs=0.005)
    assert res["beta_early"] == pytest.approx(0.40, abs=0.002)
    assert res["beta_late"] == pytest.approx(0.75, abs=0.002)
    # the step runs' reference moves DSTEP at pulse M1: later for rp, earlier for rm
    e0 = pwl_edges(runs.decks["r0"])
    for run, sign in (("rp", 1), ("rm", -1)):
        e = pwl_edges(runs.decks[run])
        assert (e[M1 - 1] - e0[M1 - 1]) / PS == pytest.approx(0.0, abs=1e-6)
        assert (e[M1] - e0[M1]) / PS == pytest.approx(sign * 10.0, abs=1e-6)
    # the early/late detector: stage 3 crosses 31.4 ps before stage 0, next to clk_bb at -30 ps
    assert res["detector"] == "xbb3" and res["detector_stage"] == 3 and res["detector_inputs_crossed"] == 1
    # the injected stage crosses e(M1-1) = 1 ps after the pulse centre (the fake's sine rises there)
    assert res["injected_crossing_ps"] == pytest.approx(1.0, abs=0.02) and res["injected_crossing"] == "rising"
    assert rep.k == 0
    assert res["detector_crossing_from_clk_ps"] == pytest.approx(0.4 + 0.0, abs=0.1)
    for c, want in ((0, -7.1), (64, -7.1 + 0.25 * 64), (127, -7.1 + 0.25 * 127)):
        assert res[f"e_off_ps_c{c}"] == pytest.approx(want, abs=0.1)
        assert res[f"clk_ps_c{c}"] == pytest.approx(-31.0 + 0.3 * c, abs=1e-9)
    assert res["null_code"] == pytest.approx(28.4, abs=0.2)
    assert res["null_code_nearest"] == 28
    assert res["e_off_slope_ps_per_code"] == pytest.approx(0.25, abs=0.002)
    assert res["trim_ps_per_lsb"] == pytest.approx(0.3, rel=1e-9, abs=0)
    assert res["margin_code0_sigma"] == pytest.approx(7.1 / 3.0, abs=0.04)
    assert res["margin_top_sigma"] == pytest.approx((0.25 * 127 - 7.1) / 3.0, abs=0.04)
    assert res["margin_worst_end"] == "code0"
    assert res["null_inside"] == 1 and res["confirm_codes"] == "27 30"
    assert res["confirm_decisions"] == "0 1"
    assert res["null_runs"] == 3 * 13 + 2
    assert ib.verdict(res) == "ok"
    aims = ib.aims(res)
    assert len(aims) == 1 and re.fullmatch(r"margin_code0 2\.3[67] sigma < 3", aims[0])


def test_condition_before_the_redesign(monkeypatch, fakes, tmp_path):
    """clk_bb 5 ps after the pulse centre: the detector on stage 0 decides (stage 2 is at its extreme)."""
    monkeypatch.setattr(ib, "run", FakeRuns(clk_at=5 * PS))
    rep = FakeReplay(e_off0=-4.9, slope=0.37)
    monkeypatch.setattr(ib, "replay_runner", rep)
    res = ib.condition(ib.product(CASES / "old5"), "ss", 105, M1, tmp_path, 3.0)
    assert res["detector"] == "xbb0" and res["detector_stage"] == 0 and res["detector_inputs_crossed"] == 0
    assert rep.k == 0 and res["detector_crossing_from_clk_ps"] == pytest.approx(4.0, abs=0.1)
    assert res["clk_minus_pulse_centre_ps"] == pytest.approx(5.0, abs=0.01)
    assert res["band"] == 8 and res["trim_mid"] == 16 and res["trim_top"] == 31
    assert res["null_code"] == pytest.approx(4.9 / 0.37, abs=0.3)
    assert res["margin_code0_sigma"] == pytest.approx(4.9 / 3, abs=0.04)
    assert res["margin_top_sigma"] == pytest.approx((0.37 * 31 - 4.9) / 3, abs=0.04)


def test_condition_sigma_from_the_detector_stage(fakes, tmp_path):
    prod = ib.product(CASES / "new7")
    seen = []
    res = ib.condition(prod, "tt", 25, M1, tmp_path, lambda stage: seen.append(stage) or 1.75)
    assert seen == [3]
    assert res["margin_code0_sigma"] == pytest.approx(7.1 / 1.75, abs=0.06)


def test_condition_null_outside_the_trim(monkeypatch, fakes, tmp_path):
    runs, _ = fakes
    monkeypatch.setattr(ib, "replay_runner", FakeReplay(e_off0=2.0, slope=0.25))
    res = ib.condition(ib.product(CASES / "new7"), "tt", 25, M1, tmp_path, 3.0)
    assert res["null_inside"] == 0 and res["margin_code0_sigma"] < 0
    assert ib.verdict(res).startswith("FAIL null code")


def test_condition_unconfirmed_null_fails(monkeypatch, fakes, tmp_path):
    # codes about the null decide alike: e_off there is 20 ps above the line through 0, mid, top
    monkeypatch.setattr(ib, "replay_runner", FakeReplay(bend=20.0))
    with pytest.raises(MeasureError, match="not confirmed"):
        ib.condition(ib.product(CASES / "new7"), "tt", 25, M1, tmp_path, 3.0)


def test_condition_unsettled_lock_fails_and_keeps_what_was_measured(monkeypatch, fakes, tmp_path):
    monkeypatch.setattr(ib, "run", FakeRuns(r0=R0[:7] + [2.0, 1.0, 0.5] + R0[10:]))
    res = {}
    with pytest.raises(MeasureError, match="not settled"):
        ib.condition(ib.product(CASES / "new7"), "tt", 25, M1, tmp_path, 3.0, res=res)
    assert res["e_null_spread_ps"] == pytest.approx(1.5, abs=0.01)
    assert res["pulse_share_pct"] == pytest.approx(40.0 / 251.0 * 100, abs=0.005)
    assert "beta_early" not in res and "null_code" not in res


def test_reuse_locked_round_trip(fakes, tmp_path):
    prod = ib.product(CASES / "new7")
    res = ib.condition(prod, "tt", 25, M1, tmp_path, 3.0)
    again = ib.condition(prod, "tt", 25, M1, tmp_path, 3.0, reuse=True)
    assert again["beta_late"] == res["beta_late"] and again["null_code"] == pytest.approx(res["null_code"], rel=1e-12, abs=0)
    (tmp_path / "tt_25c" / "rec_full.txt").write_text("time p0\n1 2 3\n")
    with pytest.raises(MeasureError):
        ib.condition(prod, "tt", 25, M1, tmp_path, 3.0, reuse=True)


def test_replay_runner_moves_the_recording_by_the_shift(monkeypatch, tmp_path):
    """replay_runner writes the recording shifted by s (s > 0: later) and reads the detector's
    output and clk_bb's place from the run."""
    prod = ib.product(CASES / "new7")
    (tmp_path / "header.sp").write_text("* h\n")
    (tmp_path / ".spiceinit").write_text("* i\n")
    t = np.arange(-100, 1200, 1) * PS
    rec = {"time": t, "pulse_centre": 0.36e-9, "clk_rise": 0.33e-9}     # read at 0.53 ns
    for c in [f"{s}{k}" for k in range(4) for s in "pn"] + ["vbn"]:
        rec[c] = np.full_like(t, 0.4)
    rec["p1"] = 0.4 + 1e8 * t                                          # 0.1 mV a ps
    seen = {}

    def fake_run(d, deck, t_stop, names):
        text = (Path(d) / "rec.sp").read_text()
        seen["p1"] = pwl_points(text, "p1")
        # p1 = 0.4 + 1e8 t on the recording's time, so a PWL point (tau, v) gives the shift tau - t
        seen["shift"] = seen["p1"][-1, 0] - (seen["p1"][-1, 1] - 0.4) / 1e8
        seen["cols"] = len(re.findall(r"^Vr_\S+ ", text, re.M))
        seen["deck"] = deck
        tt = np.arange(0, t_stop + 0.5 * PS, 0.5 * PS)
        pulse, clk = pulses(tt, [0.36e-9])
        q = np.full_like(tt, VDD if seen["shift"] < 2 * PS else 0.0)
        return {"time": tt, "v(q3)": q, "v(pulse)": pulse, "v(clk_bb)": clk}

    monkeypatch.setattr(ib.ps, "run_ngspice", fake_run)
    one = ib.replay_runner(prod, tmp_path, VDD, {"rec": rec, "band": 27, "fr": 250e6, "t0": T0}, 0)
    dec, place = one(64, 5 * PS)
    assert seen["shift"] / PS == pytest.approx(5.0, abs=1e-6) and seen["cols"] == 9
    # the PWL source at 0 holds the recording's value 5 ps before its own 0 (the ring 5 ps later)
    assert seen["p1"][0, 0] == 0.0 and seen["p1"][0, 1] == pytest.approx(0.4 - 5e-4, rel=1e-9, abs=0)
    assert 580 - 1e-6 <= seen["p1"][-1, 0] / PS <= 581 + 1e-6      # to the run's stop (0.58 ns), 1 ps points
    # no point on the reference edge (0.3 ns: 295 ps of the recording) or its end (0.318 ns)
    assert np.min(np.abs(seen["p1"][1:, 0] / PS - 300)) > 0.5 and np.min(np.abs(seen["p1"][1:, 0] / PS - 318)) > 0.5
    assert np.min(np.abs(seen["p1"][:, 0] / PS - 299)) < 1e-6        # its neighbours kept
    assert dec is False and place / PS == pytest.approx(-30.0, abs=0.01)
    dec, _ = one(64, -5 * PS)
    assert seen["shift"] / PS == pytest.approx(-5.0, abs=1e-6) and dec is True
    assert "Vt_tr6 tr6 0 {vdd*1}" in seen["deck"] and one.count["runs"] == 2
    # the run lasts to 50 ps past the read time, 0.2 ns after the recorded clk_bb rise (0.33 ns)
    assert re.search(r"^tran 1p (\S+)$", seen["deck"], re.M)[1] == "5.8e-10"


OP_FAILED = ("Error: The operating point could not be simulated successfully.\n"
             "doAnalyses: OP:  Timestep too small; trouble with node \"ref\"\nop simulation(s) aborted\n")


def test_op_only_failed_and_without_op(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(OP_FAILED + "Note: Source stepping completed\n")
    assert ib.op_only_failed(log) is True
    log.write_text(OP_FAILED + "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
    assert ib.op_only_failed(log) is False
    log.write_text("Note: Source stepping completed\n")
    assert ib.op_only_failed(log) is False
    assert ib.op_only_failed(tmp_path / "none.log") is False
    assert ib.without_op("x\nop\ntran 1p 1n\nquit\n") == "x\ntran 1p 1n\nquit\n"
    with pytest.raises(MeasureError):
        ib.without_op("x\ntran 1p 1n\n")


@pytest.mark.parametrize("tran_fails", [False, True])
def test_replay_runner_reruns_without_the_op_only_when_the_op_alone_failed(monkeypatch, tmp_path, tran_fails):
    prod = ib.product(CASES / "new7")
    (tmp_path / "header.sp").write_text("* h\n")
    (tmp_path / ".spiceinit").write_text("* i\n")
    t = np.arange(-100, 1200, 1) * PS
    rec = {"time": t, "pulse_centre": 0.36e-9, "clk_rise": 0.33e-9}
    for c in [f"{s}{k}" for k in range(4) for s in "pn"] + ["vbn"]:
        rec[c] = np.full_like(t, 0.4)
    decks = []

    def fake_run(d, deck, t_stop, names):
        decks.append(deck)
        if "\nop\ntran " in deck or tran_fails:
            (Path(d) / "run.log").write_text(OP_FAILED if not tran_fails else "tran simulation(s) aborted\n")
            raise MeasureError("run.log: 'Error'")
        tt = np.arange(0, t_stop + 0.5 * PS, 0.5 * PS)
        pulse, clk = pulses(tt, [0.36e-9])
        return {"time": tt, "v(q3)": np.full_like(tt, VDD), "v(pulse)": pulse, "v(clk_bb)": clk}

    monkeypatch.setattr(ib.ps, "run_ngspice", fake_run)
    one = ib.replay_runner(prod, tmp_path, VDD, {"rec": rec, "band": 27, "fr": 250e6, "t0": T0}, 0)
    if tran_fails:
        with pytest.raises(MeasureError):
            one(64, 0.0)
        assert len(decks) == 1 and one.count["op_fallbacks"] == 0
        return
    assert one(64, 0.0)[0] is True
    assert len(decks) == 2 and "\nop\n" not in decks[1] and decks[1] == ib.without_op(decks[0])
    assert one.count["op_fallbacks"] == 1 and one.count["runs"] == 1


def test_main_exits_1_on_a_failed_condition(monkeypatch, tmp_path, capsys):
    def boom(*a, **k):
        raise MeasureError("no zero crossing")
    monkeypatch.setattr(ib, "condition", boom)
    assert ib.main(["--corners", "tt", "--temps", "nominal", "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "verdict = FAIL no zero crossing" in out and "failed = 1" in out


def test_main_prints_the_verdict_and_aims(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ib, "condition", lambda *a: a[-1].update(good()))
    assert ib.main(["--corners", "tt", "--temps", "nominal", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "verdict = ok" in out and "aims_missed = none" in out and "failed = 0" in out


def test_main_garbled_temperature_fails():
    with pytest.raises(SystemExit):
        ib.main(["--temps", "hot"])


# ---------------------------------------------------------------- verdicts the flat fakes above do not reach
def test_null_fit_same_sign_ends_is_not_inside_though_the_line_crosses_inside():
    # a bent e_off: the line through 0, mid and top crosses zero inside the trim (code 70.8 / 56.7),
    # but e_off at code 0 and at the top have one sign: the trim cannot reach the null at either end
    for e in ([1.0, -30.0, 25.0], [-25.0, 30.0, -1.0], [25.0, -30.0, 1.0]):
        f = ib.null_fit([0, 64, 127], e, 127)
        assert 0 < f["null_code"] < 127 and f["inside"] is False
    assert ib.null_fit([0, 64, 127], [-1.0, -4.0, 25.0], 127)["inside"] is True          # ends of two signs


@pytest.mark.parametrize("vdd", [0.63, 0.7, 0.77])
@pytest.mark.parametrize("frac, want", [(0.0, False), (0.29, False), (0.31, None), (0.5, None), (0.69, None),
                                        (0.71, True), (1.0, True)])
def test_decision_within_30_pct_of_a_rail_else_undecided(vdd, frac, want):
    t = np.array([0.0, 1e-9])
    q = np.full(2, frac * vdd)
    if want is None:
        with pytest.raises(MeasureError, match="undecided"):
            ib.decision(t, q, vdd, 0.5e-9)
    else:
        assert ib.decision(t, q, vdd, 0.5e-9) is want


def test_decision_is_read_at_its_time():
    # the output falls from vdd to 0 between 0.4 and 0.6 ns: high at 0.3 ns, low at 0.7 ns
    t = np.array([0.0, 0.4e-9, 0.6e-9, 1e-9])
    q = np.array([VDD, VDD, 0.0, 0.0])
    assert ib.decision(t, q, VDD, 0.3e-9) is True
    assert ib.decision(t, q, VDD, 0.7e-9) is False
    with pytest.raises(MeasureError, match="undecided"):
        ib.decision(t, q, VDD, 0.5e-9)


class BentReplay(FakeReplay):
    """replay_runner's stand-in with e_off (ps) given at each code: {code: e_off}."""

    def __init__(self, e_off):
        super().__init__()
        self.e_off = e_off

    def __call__(self, prod, folder, vdd, rep, k):
        def one(code, shift):
            one.count["runs"] += 1
            return shift < self.e_off[code] * PS, (-31.0 + 0.3 * code) * PS
        one.count = {"runs": 0, "op_fallbacks": 0}
        return one


def test_condition_same_sign_ends_fail_the_verdict(monkeypatch, fakes, tmp_path):
    # e_off +1 ps at code 0, -30 at mid, +25 at the top: the line's zero lies inside the trim (70.8),
    # the ends do not straddle it: not inside, no confirmation runs, a failed verdict
    monkeypatch.setattr(ib, "replay_runner", BentReplay({0: 1.0, 64: -30.0, 127: 25.0}))
    res = ib.condition(ib.product(CASES / "new7"), "tt", 25, M1, tmp_path, 3.0)
    assert res["null_code"] == pytest.approx(70.79, abs=0.1) and res["null_inside"] == 0
    assert "confirm_codes" not in res and res["null_runs"] == 3 * 13
    assert ib.verdict(res).startswith("FAIL null code")
    assert res["margin_code0_sigma"] == pytest.approx(-1.0 / 3.0, abs=0.04) and res["margin_worst_end"] == "code0"
    assert res["margin_top_sigma"] == pytest.approx(25.0 / 3.0, abs=0.04)


# A ring whose free period still creeps at the replayed cycle: 250 ps up to 10 ns, then 0.02 ps
# longer every ns (250.72 ps at 46 ns). The locked runs meet the free period at their replayed
# pulse; their timing errors differ pulse by pulse, as do the pulse's width and clk_bb's place, and
# pulse_gen's supply current rises linearly with time.
TS = ib.TS                    # 10 ns
CREEP = 2e-5                  # the period's growth: s a s (0.02 ps a ns)
PHASE0 = 37 * PS              # the free run's first rising crossing (no crossing on 10 ns itself)
R0C = [5.0, 3.0, 2.0, 1.5, 1.2, 0.9, 1.3, 0.7, 1.4, 0.6, 0.2, 0.8]     # e at pulses 0..11 (ps)
EPC = R0C[:M1] + [R0C[M1] - 10.0, R0C[M1 + 1] - 6.0]                    # beta early 0.40
EMC = R0C[:M1] + [R0C[M1] + 10.0, R0C[M1 + 1] + 2.5]                    # beta late 0.75
SUPPLY0, SUPPLY_SLOPE = 12e-6, 0.5e-6 / 1e-9                           # A, A a s


def creep_phase(t):
    """Cycles of the free ring at t: period T10 before TS, T10 + CREEP (t - TS) after."""
    t = np.asarray(t, float)
    before = (t - PHASE0) / T10
    after = (TS - PHASE0) / T10 + np.log1p(CREEP * np.clip(t - TS, 0, None) / T10) / CREEP
    return np.where(t < TS, before, after)


def creep_rise(k):
    """The free ring's k-th rising crossing (phase k), exactly."""
    k0 = (TS - PHASE0) / T10
    return PHASE0 + k * T10 if k <= k0 else TS + T10 / CREEP * math.expm1(CREEP * (k - k0))


def creep_period(t):
    return T10 + CREEP * max(t - TS, 0.0)


class CreepRuns(FakeRuns):
    def __init__(self):
        super().__init__(r0=R0C)
        self.e = {"r0": R0C, "rp": EPC, "rm": EMC}
        self.centres = {}

    def __call__(self, folder, sub, deck, t_stop, names):
        if sub == "delay":
            return super().__call__(folder, sub, deck, t_stop, names)
        self.decks[sub] = deck
        t = np.arange(0, t_stop + 0.25 * PS, 0.5 * PS)
        out = {"time": t, "v(vbn)": np.full_like(t, 0.35), "i(vpg)": -(SUPPLY0 + SUPPLY_SLOPE * t)}
        if sub == "free":
            x = np.sin(2 * np.pi * creep_phase(t))
            out["v(p0)"], out["v(n0)"] = 0.5 + 0.15 * x, 0.5 - 0.15 * x
            return {k: out[k] for k in ["time"] + list(names)}
        n = len(self.e[sub])
        centres = [a + DELAY for a in pwl_edges(deck)][:n]
        self.centres[sub] = centres
        tl = creep_period(centres[M1 - 1])               # the lock meets the period at the replayed pulse
        pulse, clk = np.zeros_like(t), np.zeros_like(t)
        for k, c in enumerate(centres):                  # pulse k: 40 + 0.5 k ps wide, clk_bb -30 + 0.2 k ps
            w, ck = WIDTH + 0.5 * k * PS, CLK + 0.2 * k * PS
            pulse += trapezoid(t, c - w / 2, c + w / 2)
            clk += trapezoid(t, c + ck, c + ck + 100 * PS)
        out["v(pulse)"], out["v(clk_bb)"] = pulse, clk
        for s in range(4):
            x = np.zeros_like(t)
            for k, c in enumerate(centres):
                seg = (t >= c - 8 * tl) if k else np.ones_like(t, bool)
                x[seg] = np.sin(2 * np.pi * (t[seg] - (c - 2 * tl + self.e[sub][k] * PS + s * tl / 8)) / tl)
            out[f"v(p{s})"], out[f"v(n{s})"] = 0.5 + 0.15 * x, 0.5 - 0.15 * x
        return {k: out[k] for k in ["time"] + list(names)}


@pytest.fixture
def creep(monkeypatch, tmp_path):
    runs = CreepRuns()
    monkeypatch.setattr(ib, "run", runs)
    monkeypatch.setattr(ib, "replay_runner", FakeReplay())
    monkeypatch.setattr(ib, "setup", lambda folder, corner, temp: (VDD, 250e6))
    res = ib.condition(ib.product(CASES / "new7"), "tt", 25, M1, tmp_path, 3.0)
    return res, runs


def test_creeping_period_t0_over_the_16_periods_centred_on_the_replayed_pulse(creep):
    res, runs = creep
    assert res["t0_at_10ns_ps"] == pytest.approx(250.0, abs=1e-4)
    # the replayed pulse as the bench places it from T0 at 10 ns: edge 0 + (M1 - 1) x 16 T(10 ns) + delay
    tc = runs.centres["r0"][0] + (M1 - 1) * 16 * T10
    k = int(np.floor(float(creep_phase(tc))))
    k = min((k, k + 1), key=lambda j: abs(creep_rise(j) - tc))          # the rising crossing nearest it
    want = (creep_rise(k + 8) - creep_rise(k - 8)) / 16
    assert res["t0_ps"] == pytest.approx(want / PS, abs=1e-3)
    assert res["t0_ps"] - 250.0 == pytest.approx(0.70, abs=0.05)          # not the period at 10 ns
    assert res["t0_creep_pct"] == pytest.approx((want / T10 - 1) * 100, abs=1e-6)
    assert res["fref_null_mhz"] == pytest.approx(1e-6 / (16 * want), rel=1e-6, abs=0)


def test_creeping_period_share_of_t0_at_the_replayed_pulse(creep):
    res, _ = creep
    width = WIDTH + 0.5 * (M1 - 1) * PS                                  # pulse M1 - 1: 44.5 ps
    assert res["pulse_width_ps"] == pytest.approx(width / PS, abs=0.01)
    assert res["pulse_share_pct"] == pytest.approx(width / (res["t0_ps"] * PS) * 100, abs=1e-3)
    assert res["pulse_share_pct"] == pytest.approx(44.5 / 250.7 * 100, abs=0.01)
    assert res["clk_minus_pulse_centre_ps"] == pytest.approx(-30.0 + 0.2 * (M1 - 1), abs=0.01)


def test_errors_read_pulse_by_pulse_with_the_replayed_period(creep):
    res, _ = creep
    # e at each pulse within 0.02 ps (T0 read at the replayed pulse, not at 10 ns: 1.4 ps off)
    assert res["e_r0_ps"] == pytest.approx(R0C, abs=0.02)
    assert res["e_null_ps"] == pytest.approx(0.6, abs=0.02)              # pulse M1 - 1
    assert res["e_null_spread_ps"] == pytest.approx(0.8, abs=0.02)       # pulses M1-3 .. M1-1: 0.7, 1.4, 0.6
    assert res["beta_early"] == pytest.approx(0.40, abs=0.005)
    assert res["beta_late"] == pytest.approx(0.75, abs=0.005)
    # the recording is of pulse M1 - 1: the injected stage crosses e(M1 - 1) after its centre
    assert res["injected_crossing_ps"] == pytest.approx(0.6, abs=0.03)


def test_supply_over_the_reference_cycle_before_the_replayed_edge(creep):
    res, runs = creep
    # the current rises 0.5 uA a ns: its mean over [edge M1-2, edge M1-1] of r0
    edges = [c - DELAY for c in runs.centres["r0"]]
    mid = (edges[M1 - 2] + edges[M1 - 1]) / 2
    assert res["supply_ua"] == pytest.approx((SUPPLY0 + SUPPLY_SLOPE * mid) * 1e6, abs=0.01)
    assert SUPPLY_SLOPE * (edges[M1 - 1] - edges[M1 - 2]) * 1e6 > 1.9              # a cycle off shows
