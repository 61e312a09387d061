"""Known answers for the block measurements of the model bench (benches/blockmeas.py): synthetic
edge lists, pulls, decisions, tuning points and noise spectra whose answers are worked out here."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blockmeas as bm  # noqa: E402
from measure import MeasureError  # noqa: E402

T = 250e-12


def ring_edges(t_end, events=(), steps=(), t0=0.1e-9, drift=2e-17, transient=(0.0, 0.0)):
    """Rising edges of a ring of period T with a slow quadratic drift (drift x n^2), stepping by
    steps[k] at events[k]; for 3 periods after each event the edges carry an extra decaying shift
    (the recovery of the amplitude, which the guards must leave out)."""
    n = np.arange(int((t_end - t0) / T) + 1)
    base = t0 + n * T + drift * n ** 2
    out = base.copy()
    for ev, st in zip(events, steps):
        out[base > ev] += st
        near = (base > ev) & (base - ev < 3 * T)
        out[near] += transient[0] * np.exp(-(base[near] - ev) / T)
    return out[out <= t_end]


def test_kick_response_known_shifts_and_phases():
    kicks = [2e-9 + k * 6 * T + (k % 12) / 12 * T for k in range(16)]
    h = lambda ph: 1e3 * np.sin(2 * np.pi * ph) + 300.0  # s/C
    # the phase of each kick after the last rising edge before it (no drift for the phases)
    edges0 = ring_edges(30e-9, drift=0.0)
    phases = np.array([((tk - 0.1e-9) / T) % 1 for tk in kicks])
    steps = h(phases) * 1e-15
    edges = ring_edges(30e-9, kicks, steps, drift=0.0, transient=(-0.4e-12, 0.0))
    assert edges0.size == edges.size
    ph, shift, rms, per = bm.kick_response(edges, kicks, T)
    # phases: the shifts before each kick move the edges, so compare with the shifted grid
    cum = np.concatenate([[0], np.cumsum(steps)[:-1]])
    exp_ph = (((np.array(kicks) - 0.1e-9 - cum) / T) % 1)
    assert np.allclose(ph, exp_ph, atol=1e-6)
    assert np.allclose(shift, steps, atol=2e-16)  # 0.2 fs against shifts of up to 1.3 ps
    assert rms < 1e-16


def test_kick_response_with_drift_and_sign():
    kicks = [2e-9 + k * 6 * T + 0.3 * T for k in range(6)]
    steps = np.array([+0.5, -0.5, +1.0, -1.0, +0.25, 0.0]) * 1e-12  # positive: later
    edges = ring_edges(13e-9, kicks, steps, drift=3e-17)
    _, shift, _, per = bm.kick_response(edges, kicks, T)
    # the local period at each kick: P'(n) = T + 2 drift n at the edge index n of the kick
    n_at = np.floor([(k - 0.1e-9) / T for k in kicks])  # the edge before the kick
    assert np.allclose(per, T + 2 * 3e-17 * n_at, rtol=0, atol=2e-18)
    assert np.allclose(shift, steps, atol=3e-16)
    assert shift[0] > 0 and shift[1] < 0


def test_kick_response_fails_without_edges_between_kicks():
    kicks = [2e-9 + k * 2 * T for k in range(5)]  # 2 periods apart: the guards leave nothing
    edges = ring_edges(4e-9, drift=0.0)
    with pytest.raises(MeasureError):
        bm.kick_response(edges, kicks, T)


def test_injection_pulls_recovers_error_and_pull():
    beta_e, beta_l, null = 0.3, 0.6, 2e-12
    tr = 16 * T
    pulses, e_true, c_true = [], [], []
    t_p, e = 2e-9, 7e-12
    for k in range(8):
        pulses.append(t_p)
        e_true.append(e)
        c = -(beta_l if e > null else beta_e) * (e - null)
        c_true.append(c)
        e = e + c + (-4e-12 if k % 2 else 3e-12)  # the reference edges dithered
        t_p += tr - (-4e-12 if k % 2 else 3e-12)
    # ring: its crossings sit e after each pulse centre; a step c at each pulse
    rising = bm_edges_from(pulses, e_true, c_true, T, 0.0)
    falling = bm_edges_from(pulses, e_true, c_true, T, 0.5 * T + 1.5e-12)
    e_m, c_m, rms = bm.injection_pulls(rising, falling, pulses, T)
    assert np.allclose(e_m, e_true, atol=1e-15)
    assert np.allclose(c_m, c_true, atol=1e-15)
    bf = bm.beta_fit(e_m, c_m)
    assert bf["beta_late"] == pytest.approx(beta_l, rel=0.02, abs=0)
    assert bf["beta_early"] == pytest.approx(beta_e, rel=0.05, abs=0)


def bm_edges_from(pulses, e_true, c_true, t_per, shift):
    """Edges of a ring that crosses zero (at 'shift' after its rising crossing) e_k after pulse k's
    centre, steps by c_k at it, and runs at t_per in between."""
    edges = []
    first = pulses[0] + e_true[0] + shift - 8 * t_per
    while first > 0.5e-9:
        first -= t_per
    t = first
    phase_off = 0.0
    k = 0
    while t < pulses[-1] + 10 * t_per:
        while k < len(pulses) and t > pulses[k] + 0.5 * t_per:
            phase_off += c_true[k]
            k += 1
        edges.append(t + phase_off)
        t += t_per
    # the run's crossings line up with pulse 0 at e_0: align the grid
    edges = np.array(edges)
    return edges


def test_beta_fit_both_orders_and_failures():
    e = np.array([-8, -5, -2, 1, 4, 7, 10]) * 1e-12
    for b_e, b_l in ((0.2, 0.7), (0.7, 0.2)):
        c = np.where(e > 0, -b_l * e, -b_e * e)
        fit = bm.beta_fit(e, c)
        assert fit["beta_early"] == pytest.approx(b_e, rel=0.01, abs=0)
        assert fit["beta_late"] == pytest.approx(b_l, rel=0.01, abs=0)
    # a pull that adds to the error fails; too few pairs fail; NaN fails
    with pytest.raises(MeasureError):
        bm.beta_fit(e, 0.5 * e)
    with pytest.raises(MeasureError):
        bm.beta_fit(e[:3], -0.5 * e[:3])
    with pytest.raises(MeasureError):
        bm.beta_fit(np.append(e, np.nan), np.append(-0.5 * e, 0.0))
    # exact with a symmetric pull about a null at +1.5 ps
    c = -0.5 * (e - 1.5e-12)
    fit = bm.beta_fit(e, c)
    assert fit["e_null"] == pytest.approx(1.5e-12, abs=1e-14)
    assert fit["beta_early"] == pytest.approx(0.5, rel=1e-3, abs=0) and fit["beta_late"] == pytest.approx(0.5, rel=1e-3, abs=0)


def test_detector_null_and_its_failures():
    e = np.array([3, -6, 1, -1, 6, -3, 2, 0.5]) * 1e-12
    bb = (e < 1.2e-12).astype(int)  # early decision below +1.2 ps
    out = bm.detector_null(e, bb)
    assert out["e_null"] == pytest.approx(1.5e-12, abs=1e-16)  # between 1 and 2 ps
    assert out["gap"] == pytest.approx(1e-12, rel=1e-6, abs=0) and out["wrong"] == 0
    # the other side: a null below zero
    bb2 = (e < -2e-12).astype(int)
    assert bm.detector_null(e, bb2)["e_null"] == pytest.approx(-2e-12, abs=1e-16)
    with pytest.raises(MeasureError):
        bm.detector_null(e, 1 - bb)  # early said for late errors: swapped sense
    with pytest.raises(MeasureError):
        bm.detector_null(e, np.ones_like(bb))
    with pytest.raises(MeasureError):
        bm.detector_null(e, np.full(e.size, 2))


def test_band_fit_and_pick_band():
    # 1/f = (C0 + band Cu) / g(code): f = g / (C0 + band Cu), g linear in the code
    c0, cu = 100e-15, 3e-15
    g = lambda code: 6e-4 * (1 + 0.2 * code / 1023)
    f = lambda band, code: g(code) / (c0 + band * cu)
    codes = [0, 512, 1023]
    pts = {(b, c): f(b, c) for b in (0, 31, 63) for c in codes}
    table, resid = bm.band_fit(pts, 64, codes)
    assert resid < 1e-12
    for b in (5, 40, 62):
        assert table[b][1] == pytest.approx(f(b, 512), rel=1e-9, abs=0)
    target = f(20, 300)
    band, code = bm.pick_band(table, target, codes)
    fs = table[band]
    assert fs[0] <= target <= fs[2]
    # the chosen band has the target nearest its middle code: 20 or a neighbour
    assert abs(band - 20) <= 2
    with pytest.raises(MeasureError):
        bm.pick_band(table, 100e9, codes)
    with pytest.raises(MeasureError):
        bm.band_fit({(0, 0): 4e9, (1, 0): 3.9e9}, 64, [0])


def test_settled_frequency_extrapolates_the_decay():
    p_inf, amp, tau = 250e-12, -3e-12, 6.0
    periods = p_inf + amp * np.exp(-np.arange(14) / tau)
    edges = 2e-9 + np.concatenate([[0], np.cumsum(periods)])
    settled, mean = bm.settled_frequency(edges, 2e-9)
    assert settled == pytest.approx(1 / p_inf, rel=2e-4, abs=0)
    assert mean > 1 / p_inf  # the still-settling periods are shorter
    with pytest.raises(MeasureError):
        bm.settled_frequency(edges[:4], 2e-9)


def test_frequency_counts_periods():
    edges = 1e-9 + np.arange(11) * T
    assert bm.frequency(edges, 0.0) == pytest.approx(1 / T, rel=1e-6, abs=0)
    assert bm.frequency(edges, 0.0, periods=4) == pytest.approx(1 / T, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        bm.frequency(edges, 5e-9)


def test_white_flicker_fit(tmp_path):
    f = np.geomspace(1e3, 1e10, 36)
    sw, kf = 1.2e-22, 1.5e-16
    got = bm.white_flicker(f, sw + kf / f)
    assert got[0] == pytest.approx(sw, rel=1e-6, abs=0) and got[1] == pytest.approx(kf, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        bm.white_flicker(f, -(sw + kf / f))
    path = tmp_path / "nz.txt"
    path.write_text("".join(f" {x:.6e}  {np.sqrt(sw + kf / x):.6e}\n" for x in f))
    ff, amp = bm.read_spectrum(path)
    assert bm.white_flicker(ff, amp ** 2)[0] == pytest.approx(sw, rel=1e-4, abs=0)
    (tmp_path / "bad.txt").write_text("1e3 abc\n")
    with pytest.raises(MeasureError):
        bm.read_spectrum(tmp_path / "bad.txt")
    with pytest.raises(MeasureError):
        bm.read_spectrum(tmp_path / "missing.txt")


NETLIST = """* test
.subckt ring_osc p0 n0 pulse en b2 b1 b0
+ d1 d0 vdd vss params: wmult=1
xc0 n3 p3 p0 n0 vbp vbn vdd vss ring_cell wmult={wmult}
.ends ring_osc
.subckt bad a b1 b0 b2
.ends bad
"""


def test_netlist_reading():
    ports, body = bm.subckt(NETLIST, "ring_osc")
    assert ports == ["p0", "n0", "pulse", "en", "b2", "b1", "b0", "d1", "d0", "vdd", "vss"]
    assert bm.bus(ports, "b") == ["b2", "b1", "b0"] and bm.bus(ports, "d") == ["d1", "d0"]
    assert bm.bus(ports, "tr") == []
    with pytest.raises(MeasureError):
        bm.bus(bm.subckt(NETLIST, "bad")[0], "b")
    with pytest.raises(MeasureError):
        bm.subckt(NETLIST, "missing")
    with pytest.raises(MeasureError):
        bm.subckt(".subckt x a b\nR1 a b 1\n", "x")  # no .ends
    assert bm.connect(["a", "b"], {"a": "n1", "b": "0"}, "x") == "n1 0"
    with pytest.raises(MeasureError):
        bm.connect(["a", "rst"], {"a": "n1"}, "x")


def test_read_op():
    text = "@n1_0[gm] = 9.74e-03\nnoise\n@n1_0[ids] = -7.5e-04\n"
    assert bm.read_op(text) == {"@n1_0[gm]": 9.74e-3, "@n1_0[ids]": -7.5e-4}


# ---- the model bench's own readers (benches/model.py)
import model as mb  # noqa: E402


def test_tracking_gain_read_from_the_package(tmp_path):
    (tmp_path / "rtl").mkdir()
    track = "bb_q1 <= bb;\n bb_q2 <= bb_q1;\n"
    (tmp_path / "rtl" / "ilcm_track.sv").write_text(track)
    ki, src = mb.tracking_gain(tmp_path)
    assert ki == pytest.approx(10 / 1024, rel=1e-6, abs=0) and "default" in src  # no package yet
    (tmp_path / "rtl" / "ilcm_pkg.sv").write_text("localparam int F = 10;\nlocalparam logic [11:0] R_GAIN_TRK = 12'd80;\n")
    assert mb.tracking_gain(tmp_path)[0] == pytest.approx(80 / 1024, rel=1e-6, abs=0)
    (tmp_path / "rtl" / "ilcm_pkg.sv").write_text("localparam int F = 8;\nlocalparam logic [11:0] R_GAIN_TRK = 12'd80;\n")
    assert mb.tracking_gain(tmp_path)[0] == pytest.approx(80 / 256, rel=1e-6, abs=0)
    (tmp_path / "rtl" / "ilcm_pkg.sv").write_text("localparam int F = 10;\n")
    with pytest.raises(mb.BenchError):
        mb.tracking_gain(tmp_path)
    (tmp_path / "rtl" / "ilcm_track.sv").write_text("bb_q1 <= bb;\n")  # one flop: the latency changed
    with pytest.raises(mb.BenchError):
        mb.tracking_gain(tmp_path)


def _cell(a_n):
    """A synthetic ring_cell measurement: pair Nm1 (drain outn) / Nm2 (drain outp) on tail, loads
    Nl1/Nl2 from vdd, tail Nt; gm of the pair set so that a' = a_n at every phase."""
    pts = lambda gm: [{"sw": 1e-22, "kf": 0.0, "gm": g, "gds": 1e-4, "ids": 1e-3} for g in gm]
    a_n = np.asarray(a_n, float)
    return {"cell_ports": ["inp", "inn", "outp", "outn", "vbp", "vbn", "vdd", "vss"],
            "noise_phase": list((np.arange(4) + 0.5) / 4),
            "isf_phase": [0.0, 0.25, 0.5, 0.75], "isf_h": [1000.0, 0.0, -1000.0, 0.0],
            "noise_devices": [
                {"name": "Nm1", "d": "outn", "g": "inp", "s": "tail", "b": "vss", "points": pts(a_n * 1e-2)},
                {"name": "Nm2", "d": "outp", "g": "inn", "s": "tail", "b": "vss", "points": pts((1 - a_n) * 1e-2)},
                {"name": "Nl1", "d": "outn", "g": "vbp", "s": "vdd", "b": "vdd", "points": pts(np.full(4, 1e-3))},
                {"name": "Nt", "d": "tail", "g": "vbn", "s": "vss", "b": "vss", "points": pts(np.full(4, 1e-2))}]}


def test_device_isfs_route_each_current():
    a_n = [0.9, 0.7, 0.1, 0.3]
    tau, h, a, tail = mb.device_isfs(_cell(a_n))
    assert tail == "tail" and np.allclose(a, a_n)
    hp = np.interp(tau, [-0.25, 0, 0.25, 0.5, 0.75, 1.0], [0, 1000, 0, -1000, 0, 1000])
    hn = np.interp((tau - 0.5) % 1, [-0.25, 0, 0.25, 0.5, 0.75, 1.0], [0, 1000, 0, -1000, 0, 1000])
    assert np.allclose(h["Nl1"], -hn)                      # load: drain on outn
    b = 1 - np.asarray(a_n)
    assert np.allclose(h["Nm1"], -hn + np.asarray(a_n) * hn + b * hp)  # = b (hp - hn)
    assert np.allclose(h["Nt"], -(np.asarray(a_n) * hn + b * hp))       # tail: both sides by gm
    bad = _cell(a_n)
    bad["noise_devices"][2]["s"] = "xnode"  # a node the bench cannot route
    with pytest.raises(mb.BenchError):
        mb.device_isfs(bad)
    nopair = _cell(a_n)
    nopair["noise_devices"] = nopair["noise_devices"][2:]
    with pytest.raises(mb.BenchError):
        mb.device_isfs(nopair)


def simulate_aimed(edges, moves_model, t_ref, delay, t_cross, e_null, b_e, b_l, drift):
    """Errors a ring reaches on the given reference edges: the pulse k sits at edges[k] + delay,
    the ring's crossing before pulse 0 at t_cross, a pulse takes e to e_null + (1 - beta)(e - e_null),
    and the free ring runs t_ref + drift from one pulse's crossing to the next."""
    del moves_model
    tp = np.asarray(edges) + delay
    cross, out = t_cross, []
    for k, t in enumerate(tp):
        e = cross - t
        out.append(e)
        beta = b_l if e > e_null else b_e
        after = e_null + (1 - beta) * (e - e_null)
        cross = t + after + t_ref + drift
    return np.array(out), tp


def test_aim_ref_edges_reaches_the_aim_with_the_model():
    t_ref = 16 * T
    aim = np.linspace(14, -12, 10) * 1e-12
    inj = {"e_null": 3e-12, "beta_early": 0.15, "beta_late": 0.4, "drift": 1.5e-12, "offset": 0.0}
    edges, moves = bm.aim_ref_edges(5e-9, aim, 40e-12, lambda t: t_ref, inj)
    e, _ = simulate_aimed(edges, moves, t_ref, 40e-12, 5e-9, 3e-12, 0.15, 0.4, 1.5e-12)
    assert np.allclose(e, aim, atol=1e-16)
    # the default (beta 0.5 about 0, no drift) is the bench's first-run aim: edge k moves by
    # 0.5 aim[k-1] - aim[k] from 16 periods
    edges0, moves0 = bm.aim_ref_edges(5e-9, aim, 40e-12, lambda t: t_ref)
    assert edges0[0] == pytest.approx(5e-9 - aim[0] - 40e-12, abs=1e-18)
    assert np.allclose(moves0[1:], 0.5 * aim[:-1] - aim[1:], atol=1e-18)
    assert np.allclose(np.diff(edges0), t_ref + np.array(moves0[1:]), atol=1e-18)
    # with that aim the measured model misses by 7 ps: the aim matters (a swapped beta would too)
    e_miss, _ = simulate_aimed(edges0, moves0, t_ref, 40e-12, 5e-9, 3e-12, 0.15, 0.4, 1.5e-12)
    assert np.max(np.abs(e_miss - aim)) > 5e-12
    swapped = inj | {"beta_early": 0.4, "beta_late": 0.15}
    e_sw, _ = simulate_aimed(bm.aim_ref_edges(5e-9, aim, 40e-12, lambda t: t_ref, swapped)[0], None, t_ref, 40e-12,
                             5e-9, 3e-12, 0.15, 0.4, 1.5e-12)
    assert np.max(np.abs(e_sw - aim)) > 1e-12
    # an offset of the first pulse is taken back
    edges_o, _ = bm.aim_ref_edges(5e-9, aim, 40e-12, lambda t: t_ref, inj | {"offset": -5e-12})
    assert edges_o[0] - edges[0] == pytest.approx(-5e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        bm.aim_ref_edges(5e-9, aim[:1], 40e-12, lambda t: t_ref)
    with pytest.raises(MeasureError):
        bm.aim_ref_edges(5e-9, np.append(aim, np.nan), 40e-12, lambda t: t_ref)
    with pytest.raises(MeasureError):
        bm.aim_ref_edges(5e-9, aim, 40e-12, lambda t: t_ref, inj | {"beta_early": 0.0})
    with pytest.raises(KeyError):
        bm.aim_ref_edges(5e-9, aim, 40e-12, lambda t: t_ref, {"e_null": 0.0})


def test_injection_drift_known_answer():
    t_ref = 16 * T
    aim = np.linspace(14, -12, 10) * 1e-12
    edges, moves = bm.aim_ref_edges(5e-9, aim, 40e-12, lambda t: t_ref)
    for drift in (2e-12, -3e-12):
        e, tp = simulate_aimed(edges, moves, t_ref, 40e-12, 5e-9, 1e-12, 0.2, 0.5, drift)
        c = np.array([-(0.5 if x > 1e-12 else 0.2) * (x - 1e-12) for x in e])
        assert bm.injection_drift(e, c, tp, lambda t: t_ref) == pytest.approx(drift, abs=1e-17)
    with pytest.raises(MeasureError):
        bm.injection_drift(e[:2], c[:2], tp[:2], lambda t: t_ref)
    with pytest.raises(MeasureError):
        bm.injection_drift(e, c[:-1], tp, lambda t: t_ref)
    with pytest.raises(MeasureError):
        bm.injection_drift(e, c, tp[::-1], lambda t: t_ref)


def test_next_ramp_brackets_both_nulls():
    ps = 1e-12
    e = np.linspace(14, -12, 10) * ps
    kw = dict(span=16 * ps, extend=4 * ps, reach=40 * ps, pulses=10)
    # both nulls inside: no further run
    assert bm.next_ramp(e, (e < 3 * ps).astype(int), 0.5 * ps, **kw) is None
    # every decision early (the detector's null lies later than +14 ps): a ramp from +30 to +10 ps
    r = bm.next_ramp(e, np.ones(10, int), 0.5 * ps, **kw)
    assert r[0] == pytest.approx(30 * ps, rel=1e-6, abs=0) and r[-1] == pytest.approx(10 * ps, rel=1e-6, abs=0) and r.size == 10
    # every decision late: a ramp from -8 to -28 ps (late end first)
    r = bm.next_ramp(e, np.zeros(10, int), 0.5 * ps, **kw)
    assert r[0] == pytest.approx(-8 * ps, rel=1e-6, abs=0) and r[-1] == pytest.approx(-28 * ps, rel=1e-6, abs=0)
    # the injection's null near the late end (one error beyond it): extend late
    r = bm.next_ramp(e, (e < 3 * ps).astype(int), 12 * ps, **kw)
    assert r[0] == pytest.approx(30 * ps, rel=1e-6, abs=0) and r[-1] == pytest.approx(8 * ps, rel=1e-6, abs=0)
    # clipped at the slip guard; beyond it when errors already sit there: fails
    r = bm.next_ramp(e, np.ones(10, int), 0.5 * ps, span=16 * ps, extend=4 * ps, reach=20 * ps, pulses=10)
    assert r[0] == pytest.approx(20 * ps, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        bm.next_ramp(np.append(e, 20 * ps), np.ones(11, int), 0.5 * ps, span=16 * ps, extend=4 * ps,
                     reach=20 * ps, pulses=10)
    with pytest.raises(MeasureError):
        bm.next_ramp(e, np.full(10, 2), 0.5 * ps, **kw)
    with pytest.raises(MeasureError):
        bm.next_ramp(e[:5], np.ones(10, int), 0.5 * ps, **kw)


def test_half_kick_ratio_known_answers():
    hf = np.array([-1.3, 1.4, 0.6, -0.9, 1.1, -1.7]) * 1e3  # s/C
    assert bm.half_kick_ratio(hf, hf, 1.8e3) == pytest.approx(1.0, abs=1e-12)
    assert bm.half_kick_ratio(hf, 0.78 * hf, 1.8e3) == pytest.approx(0.78, abs=1e-12)  # 22 % off
    # a half kick's shift not divided by its own charge reads as a factor of 2; a swapped sign as -1
    assert bm.half_kick_ratio(hf, 0.5 * hf, 1.8e3) == pytest.approx(0.5, abs=1e-12)
    assert bm.half_kick_ratio(hf, -hf, 1.8e3) == pytest.approx(-1.0, abs=1e-12)
    # least squares: an offset of 0.1e3 on every half value moves the ratio by sum(hf) 0.1e3 / sum(hf^2)
    exp = 1 + 0.1e3 * hf.sum() / np.sum(hf ** 2)
    assert bm.half_kick_ratio(hf, hf + 0.1e3, 1.8e3) == pytest.approx(exp, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        bm.half_kick_ratio(hf, hf[:-1], 1.8e3)
    with pytest.raises(MeasureError):
        bm.half_kick_ratio(hf[:1], hf[:1], 1.8e3)
    with pytest.raises(MeasureError):
        bm.half_kick_ratio(np.append(hf, np.nan), np.append(hf, 1.0), 1.8e3)
    with pytest.raises(MeasureError):
        bm.half_kick_ratio(hf * 0.05, hf * 0.05, 1.8e3)  # where the ISF is too small to tell
    with pytest.raises(MeasureError):
        bm.half_kick_ratio(hf, hf, float("nan"))


def test_kdac_between_two_codes_of_a_stub():
    # a stub DAC of 0.4 MHz/LSB about 4 GHz at code 460; the codes given high first
    calls = []

    def freq_at(c):
        calls.append(c)
        return 4.0e9 + 0.4e6 * (c - 460)

    kdac, codes, fs = bm.kdac_between(freq_at, 476, 444)
    assert kdac / 1e6 == pytest.approx(0.4, rel=1e-9, abs=0)  # MHz/LSB
    assert codes == (444, 476) and calls == [476, 444]
    assert fs[0] / 1e9 == pytest.approx(3.9936, rel=1e-12, abs=0) and fs[1] / 1e9 == pytest.approx(4.0064, rel=1e-12, abs=0)
    # a span of 32 LSB against one of 2 LSB: the same slope
    assert bm.kdac_between(freq_at, 100, 102)[0] / 1e6 == pytest.approx(0.4, rel=1e-9, abs=0)
    with pytest.raises(bm.BenchError):
        bm.kdac_between(lambda c: 4.0e9 - 0.4e6 * c, 10, 20)  # a falling DAC
    with pytest.raises(bm.BenchError):
        bm.kdac_between(freq_at, 300, 300)
    with pytest.raises(bm.BenchError):
        bm.kdac_between(lambda c: float("nan") if c == 20 else 4.0e9, 10, 20)  # a run that gave no frequency


def test_both_benches_take_kdac_and_the_offset_from_one_function():
    import inspect
    import step_model as sm
    assert "kdac_between(" in inspect.getsource(bm.tuning)
    assert "bm.kdac_between(" in inspect.getsource(sm.measure)
    assert "detector_offset(" in inspect.getsource(bm.injection)
    assert "bm.detector_offset(" in inspect.getsource(sm.measure)


def test_detector_offset_is_its_null_less_the_injections():
    # an injection null at +2 ps and a detector null at +5 ps: +3 ps (the loop settles 3 ps late)
    assert bm.detector_offset(5e-12, 2e-12) * 1e12 == pytest.approx(3.0, rel=1e-9, abs=0)
    assert bm.detector_offset(2e-12, 5e-12) * 1e12 == pytest.approx(-3.0, rel=1e-9, abs=0)
    assert bm.detector_offset(-1e-12, -4e-12) * 1e12 == pytest.approx(3.0, rel=1e-9, abs=0)


def test_model_parameter_file_writes_the_offset_in_ps(tmp_path):
    meas = {"fref_hz": 250e6, "band_table": {b: (3.9e9, 4.0e9, 4.1e9) for b in range(4)},
            "beta_early": 0.35, "beta_late": 0.46, "bb_offset": 3e-12, "trim_s_per_lsb": 0.37e-12,
            "bias_settle": 31.7e-9, "pull_max_early_ui": 0.0231, "pull_max_late_ui": 0.0731}
    path = tmp_path / "p.txt"
    mb.param_file(path, meas, 2.05e-12, 2, 10)
    values = dict(ln.split() for ln in path.read_text().splitlines())
    assert float(values["pull_max_late_ui"]) == pytest.approx(0.0731, rel=1e-6, abs=0)
    assert float(values["pull_max_early_ui"]) == pytest.approx(0.0231, rel=1e-6, abs=0)
    assert float(values["bb_offset_ps"]) == pytest.approx(3.0, rel=1e-6, abs=0)
    assert float(values["trim_ps_per_lsb"]) == pytest.approx(0.37, rel=1e-6, abs=0)
    assert float(values["bb_sigma_ps"]) == pytest.approx(2.05, rel=1e-6, abs=0)
    assert float(values["bias_settle_ns"]) == pytest.approx(31.7, rel=1e-6, abs=0)
    with pytest.raises(mb.BenchError):
        mb.param_file(path, meas | {"bb_offset": None}, 2.05e-12, 2, 10)


def test_half_kicks_halve_each_charge_at_the_same_instants():
    kicks = [(1e-9, 1e-15), (2e-9, 1e-15), (3e-9, 2e-15), (4e-9, 1e-15)]
    half = bm.half_kicks(kicks, 3)
    assert [t for t, _ in half] == [1e-9, 2e-9, 3e-9]
    assert [q * 1e15 for _, q in half] == pytest.approx([0.5, 0.5, 1.0], rel=1e-12, abs=0)  # fC
    with pytest.raises(MeasureError):
        bm.half_kicks(kicks, 1)
    with pytest.raises(MeasureError):
        bm.half_kicks(kicks, 5)
def test_step_bound_takes_the_slowest_run_that_is_surely_faster():
    # a higher band is slower, a higher code faster: for (21, 512) the runs at bands <= 21 and codes
    # >= 512 bound its period from below; the longest of them (21, 1023) sets the step
    periods = {(0, 1023): 120e-12, (0, 512): 126e-12, (0, 0): 131e-12, (21, 1023): 210e-12}
    assert bm.step_bound(periods, 21, 512) * 1e12 == pytest.approx(210 / 50, rel=1e-12, abs=0)
    # (21, 0): (0, 0) at 131 ps and (21, 1023) at 210 ps both qualify; the longer is kept
    assert bm.step_bound(periods, 21, 0) * 1e12 == pytest.approx(210 / 50, rel=1e-12, abs=0)
    # band 0 at code 0: its own faster codes, not the slower band 21
    assert bm.step_bound(periods, 0, 0) * 1e12 == pytest.approx(131 / 50, rel=1e-12, abs=0)
    assert bm.step_bound({(0, 0): 131e-12, (0, 1023): 120e-12}, 0, 512) * 1e12 == pytest.approx(120 / 50, rel=1e-12, abs=0)
    assert bm.step_bound(periods, 21, 512, steps=100) * 1e12 == pytest.approx(2.1, rel=1e-12, abs=0)
    # nothing known that is surely faster: no bound (the first run of a table, a band below all)
    assert bm.step_bound({}, 0, 1023) is None
    assert bm.step_bound({(21, 1023): 210e-12}, 0, 512) is None
    assert bm.step_bound({(0, 0): 131e-12}, 0, 512) is None
    with pytest.raises(MeasureError):
        bm.step_bound({(0, 1023): float("nan")}, 21, 512)
    with pytest.raises(MeasureError):
        bm.step_bound({(0, 1023): -1e-12}, 21, 512)


class _TrimBus:
    """The part of Decks that trim_seq_lines uses: the trim bus and vdd."""
    trim_bits = ["tr2", "tr1", "tr0"]
    nt = 3
    vdd = 0.7
    trim_seq_lines = bm.Decks.trim_seq_lines


def test_trim_seq_lines_switches_each_bit_at_its_time():
    lines = _TrimBus().trim_seq_lines([2, 4, 6], [3e-9, 7e-9], edge=20e-12)
    by_bit = {ln.split()[0]: ln for ln in lines}
    assert set(by_bit) == {"Vtr2", "Vtr1", "Vtr0"}
    # codes 2 (010), 4 (100), 6 (110): tr2 rises at 3 ns; tr1 falls at 3 ns and rises at 7 ns; tr0 stays low
    assert by_bit["Vtr2"] == "Vtr2 tr2 0 pwl(0 0.0000 3000.0000p 0.0000 3020.0000p 0.7000)"
    assert by_bit["Vtr1"] == ("Vtr1 tr1 0 pwl(0 0.7000 3000.0000p 0.7000 3020.0000p 0.0000 "
                              "7000.0000p 0.0000 7020.0000p 0.7000)")
    assert by_bit["Vtr0"] == "Vtr0 tr0 0 pwl(0 0.0000)"
    with pytest.raises(MeasureError):
        _TrimBus().trim_seq_lines([2, 4, 6], [3e-9])
    with pytest.raises(MeasureError):
        _TrimBus().trim_seq_lines([2, 4, 6], [7e-9, 3e-9])


class _FakeFreeDecks:
    vdd = 0.7

    def free_deck(self, band, code, t_stop, step, name="waves"):
        return f"{t_stop} {step}"


def _fake_runs(monkeypatch, period):
    """run_ngspice and read_wrdata stand-ins: each run gives p0 - n0 = vdd sin(2 pi t / period)
    sampled at its own step up to its own stop; returns the list of (stop, step) run."""
    runs = []

    def run(deck_text, folder, name, env, cost, part, token="RUN_DONE"):
        runs.append(tuple(float(x) for x in deck_text.split()))
        return "RUN_DONE"

    def read(path):
        stop, step = runs[-1]
        t = np.arange(0.0, stop, step)
        v = 0.35 * np.sin(2 * np.pi * t / period) if period else np.zeros_like(t)
        return {"time": t, "v(p0)": 0.35 + v, "v(n0)": 0.35 - v}

    monkeypatch.setattr(bm, "run_ngspice", run)
    monkeypatch.setattr(bm.m, "read_wrdata", read)
    return runs


def test_free_run_at_runs_again_below_the_steps_a_period(monkeypatch):
    runs = _fake_runs(monkeypatch, 250e-12)
    # 6 ps is 41.7 steps of a 250 ps period: once more at a 50th of the period read (5 ps)
    t, rise, w, step = bm.free_run_at(_FakeFreeDecks(), Path("."), {}, bm.Cost(), 26, 425, "f", 6e-12, 50)
    assert len(runs) == 2 and runs[0][1] == 6e-12
    assert step * 1e12 == pytest.approx(5.0, rel=1e-3, abs=0) and runs[1][1] == step
    assert 1 / bm.frequency(rise, bm.FREQ_T0) * 1e12 == pytest.approx(250.0, rel=1e-4, abs=0)
    # 4 ps holds 62.5 steps a period: one run, its step kept
    runs.clear()
    *_, step = bm.free_run_at(_FakeFreeDecks(), Path("."), {}, bm.Cost(), 26, 425, "f", 4e-12, 50)
    assert len(runs) == 1 and step == 4e-12
    # without steps_min a coarse step is kept (the other benches' free_run)
    runs.clear()
    *_, step = bm.free_run_at(_FakeFreeDecks(), Path("."), {}, bm.Cost(), 26, 425, "f", 6e-12)
    assert len(runs) == 1 and step == 6e-12


def test_free_run_at_fails_when_the_ring_does_not_run(monkeypatch):
    runs = _fake_runs(monkeypatch, None)
    with pytest.raises(bm.BenchError):
        bm.free_run_at(_FakeFreeDecks(), Path("."), {}, bm.Cost(), 26, 425, "f", 4e-12, 50)
    assert len(runs) == 3  # a limit by count


def test_unpulled_side_names_a_side_sampled_wide_without_pull():
    # late side pulls with beta 0.4 about a null at 0; the early side does not pull at all
    e_late = np.array([2.0, 5.0, 8.0, 11.0]) * 1e-12
    e_early = np.array([-2.0, -5.0, -9.0, -14.0, -20.0]) * 1e-12
    e = np.concatenate([e_late, e_early])
    c = np.concatenate([-0.4 * e_late, np.zeros_like(e_early)])
    assert bm.unpulled_side(e, c) == "early"
    with pytest.raises(MeasureError):
        bm.beta_fit(e, c)
    # the same with the sides swapped (the late side without pull)
    assert bm.unpulled_side(-e, np.concatenate([-0.4 * -e_late, np.zeros_like(e_early)])) == "late"
    # too few pairs or too narrow a span on the side without pull: a further run may still tell
    assert bm.unpulled_side(e, c, min_pairs=6) is None
    assert bm.unpulled_side(e, c, min_span=20e-12) is None
    # both sides pull: None
    c2 = np.concatenate([-0.4 * e_late, -0.25 * e_early])
    assert bm.unpulled_side(e, c2) is None
    assert bm.beta_fit(e, c2)["beta_early"] == pytest.approx(0.25, rel=1e-3, abs=0)
    with pytest.raises(MeasureError):
        bm.unpulled_side(e[:3], c[:3])


def test_run_nice_out_of_range_or_garbled_fails(tmp_path):
    for bad in ("0", "25", "-3", "x"):
        with pytest.raises(bm.BenchError):
            bm.run_ngspice("* deck\n.end\n", tmp_path, "nice_check", {"RUN_NICE": bad}, bm.Cost(), "t")


def _trim_edges(offsets_ps, delay_ps=80.0, width_ps=60.0, t_ref=4e-9):
    """Ref pin edges 4 ns apart from 5 ns, each with one pulse delay_ps later (centre) and one
    clk_bb rise offsets_ps[k] after that pulse's centre."""
    ref = 5e-9 + t_ref * np.arange(len(offsets_ps))
    centre = ref + delay_ps * 1e-12
    up, dn = centre - 0.5 * width_ps * 1e-12, centre + 0.5 * width_ps * 1e-12
    clk = centre + np.asarray(offsets_ps) * 1e-12
    return up, dn, clk, ref


def test_trim_reading_known_gain_delay_and_width():
    # codes 8, 16, 24 with clk_bb - pulse 1.8, 4.8, 7.8 ps: 0.375 ps/LSB; the delay and width at 16
    up, dn, clk, ref = _trim_edges([1.8, 4.8, 7.8], delay_ps=83.0, width_ps=55.0)
    up[1] -= 2e-12  # the mid code's pulse 2 ps wider, 1 ps earlier centre
    r = bm.trim_reading(up, dn, clk, ref, [8, 16, 24], 16)
    off = {c: v * 1e12 for c, v in r["offsets"].items()}
    assert off[8] == pytest.approx(1.8, abs=1e-6)
    assert off[16] == pytest.approx(4.8 + 1.0, abs=1e-6)
    assert off[24] == pytest.approx(7.8, abs=1e-6)
    assert r["gain"] * 1e12 == pytest.approx(np.polyfit([8, 16, 24], [1.8, 5.8, 7.8], 1)[0], abs=1e-6)
    assert r["delay"] * 1e12 == pytest.approx(83.0 - 1.0, abs=1e-6)
    assert r["width"] * 1e12 == pytest.approx(57.0, abs=1e-6)
    # a falling trim (clk_bb earlier with the code): the gain's sign follows
    up, dn, clk, ref = _trim_edges([7.8, 4.8, 1.8])
    assert bm.trim_reading(up, dn, clk, ref, [8, 16, 24], 16)["gain"] * 1e12 == pytest.approx(-0.375, abs=1e-6)
    # the codes in another order: each offset stays with its own code
    up, dn, clk, ref = _trim_edges([4.8, 1.8, 7.8])
    r = bm.trim_reading(up, dn, clk, ref, [16, 8, 24], 16)
    assert r["gain"] * 1e12 == pytest.approx(0.375, abs=1e-6)
    assert r["offsets"][8] * 1e12 == pytest.approx(1.8, abs=1e-6)


def test_trim_reading_fails_on_missing_doubled_or_misplaced_edges():
    up, dn, clk, ref = _trim_edges([1.8, 4.8, 7.8])
    with pytest.raises(MeasureError):       # a clk_bb rise missing
        bm.trim_reading(up, dn, clk[:2], ref, [8, 16, 24], 16)
    with pytest.raises(MeasureError):       # a pulse doubled
        bm.trim_reading(np.append(up, up[0] + 1e-9), np.append(dn, dn[0] + 1e-9), clk, ref, [8, 16, 24], 16)
    bad = clk.copy()
    bad[0] = ref[0] - 5e-12                 # clk_bb before its reference edge
    with pytest.raises(MeasureError):
        bm.trim_reading(up, dn, bad, ref, [8, 16, 24], 16)
    bad = clk.copy()
    bad[0], bad[1] = ref[1] + 1e-12, ref[1] + 2e-12  # both in the second cycle
    with pytest.raises(MeasureError):
        bm.trim_reading(up, dn, bad, ref, [8, 16, 24], 16)
    with pytest.raises(MeasureError):       # the mid code not run
        bm.trim_reading(up, dn, clk, ref, [8, 12, 24], 16)
    with pytest.raises(MeasureError):       # a pulse that falls before it rises
        bm.trim_reading(dn, up, clk, ref, [8, 16, 24], 16)


def _decks(tmp_path):
    """Decks on the leaves of ip/ and the levels above them, with a stand-in header."""
    root = Path(__file__).resolve().parent.parent
    import dummies
    leaves = ["ring_cell", "band_bank", "tail_dac", "replica_bias", "inj_switch", "pulse_gen", "bbpd",
              "d2s_buf", "div2", "dcd"]
    netlist = dummies.with_dummies("\n".join((root / "ip" / f"{leaf}.sp").read_text() for leaf in leaves))
    return bm.Decks(tmp_path, ".include /pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n", netlist, 0.7, 250e6)


def test_injected_deck_drives_pulse_gen_through_the_macros_and2_and_the_detectors_from_the_ring(tmp_path):
    dk = _decks(tmp_path)
    text = dk.inj_deck(26, 433, [5e-9, 9e-9, 13e-9], 4e-9, 14e-9, 3e-12, 8, name="trim",
                       trim_seq=([8, 16, 24], [7.5e-9, 11.5e-9]))
    netlist = text.split(".control")[0]
    lines = [ln.split() for ln in netlist.splitlines() if ln.strip() and ln.strip()[0] not in "*.+"]
    inst = {w[0].lower(): w for w in lines}
    # the ref pin into the AND2's b input, its output into pulse_gen's ref port
    assert inst["xrefg"][-1] == "and2_kit" and inst["xrefg"][1:4] == ["vdd", "ref", "ref_g"]
    assert inst["xpg"][1 + dk.pg_ports.index("ref")] == "ref_g"
    # both detectors: clock from pulse_gen, inputs on the ring's own stage outputs, no bench source there
    for k in (0, 2):
        w = inst[f"xbb{k}"]
        assert w[1 + dk.bb_ports.index("clk")] == "clk_bb"
        assert (w[1 + dk.bb_ports.index("inp")], w[1 + dk.bb_ports.index("inn")]) == (f"p{k}", f"n{k}")
    driven = {w[1].lower() for w in lines if w[0][0] in "VvIiBbEeGg"} | {w[2].lower() for w in lines if w[0][0] in "Ii"}
    assert not driven & {"p0", "n0", "p2", "n2", "clk_bb", "pulse", "ref", "ref_g", "cm"}
    assert not [w for w in lines if w[0][0] in "BbEeFfGgHhSsWw"]
    assert "v(ref)" in text.split(".save")[1].splitlines()[0]


def test_isf_aim_start_next_crossing_and_local_period():
    # free edges every 250 ps up to the first kick at 5.1 ns: the next crossing after the last one
    # before the kick is 5.25 ns; the local period interpolates between the kicks' own periods
    rise = list(0.25e-9 * np.arange(1, 21))  # 0.25 .. 5.0 ns
    out = {"t0": 250e-12, "isf_free_rise": rise, "isf_kick_times": [5.1e-9, 6.6e-9],
           "isf_local_period": [250e-12, 251e-12]}
    t_cross, local = bm.isf_aim_start(out)
    assert t_cross * 1e9 == pytest.approx(5.25, abs=1e-9)
    assert local(5.85e-9) * 1e12 == pytest.approx(250.5, abs=1e-6)
    assert local(9e-9) * 1e12 == pytest.approx(251.0, abs=1e-6)
    with pytest.raises(bm.BenchError):  # no two edges in the three periods before the first kick
        bm.isf_aim_start(out | {"isf_free_rise": rise[:10]})


def test_pull_bounds_known_answer():
    # a 250 ps period, the injection's null at +5 ps; late of it the largest pull 21 ps (0.084 of a
    # period), early of it 6 ps (0.024): each side its own bound, in periods
    t0, e0 = 250e-12, 5e-12
    e = np.array([55, 35, 15, 6, 0, -25, -40]) * 1e-12
    c = np.array([-21, -12, -4, -0.5, 2, 6, 3]) * 1e-12
    b = bm.pull_bounds(e, c, t0, e0)
    assert b["late"] == pytest.approx(0.084, rel=1e-9, abs=0)
    assert b["early"] == pytest.approx(0.024, rel=1e-9, abs=0)
    # the sides the other way round (the early side the stronger), pairs in the other order
    b2 = bm.pull_bounds(-e[::-1] + 2 * e0, -c[::-1], t0, e0)
    assert b2["early"] == pytest.approx(0.084, rel=1e-9, abs=0) and b2["late"] == pytest.approx(0.024, rel=1e-9, abs=0)
    # the split is at the null, not at zero error: with the null at -10 ps the pair at -25 ps
    # (0.06 of a period early of it) stays early, the pair at 0 ps moves to the late side
    b3 = bm.pull_bounds(e, c, t0, -10e-12)
    assert b3["early"] == pytest.approx(0.024, rel=1e-9, abs=0) and b3["late"] == pytest.approx(0.084, rel=1e-9, abs=0)
    # a period twice as long halves both
    b4 = bm.pull_bounds(2 * e, c, 2 * t0, 2 * e0)
    assert b4["late"] == pytest.approx(0.042, rel=1e-9, abs=0) and b4["early"] == pytest.approx(0.012, rel=1e-9, abs=0)


def test_pull_bounds_need_both_sides_probed():
    t0 = 250e-12
    c = np.array([-5, -3, 1, 3]) * 1e-12
    # the early side reaches only 20 ps = 0.08 of a period from the null at 0
    with pytest.raises(MeasureError):
        bm.pull_bounds(np.array([40, 20, -10, -20]) * 1e-12, c, t0, 0.0)
    with pytest.raises(MeasureError):
        bm.pull_bounds(np.array([20, 10, -30, -40]) * 1e-12, c, t0, 0.0)


def test_pull_bounds_missing_or_garbled_input_fails():
    t0 = 250e-12
    e = np.array([30, -30]) * 1e-12
    for bad in ((e, [], t0, 0.0), (e, [1e-12], t0, 0.0), ([], [], t0, 0.0), (e, [np.nan, 1e-12], t0, 0.0),
                (e, [1e-12, 2e-12], 0.0, 0.0), (e, [1e-12, 2e-12], float("nan"), 0.0), (e, [1e-12, 2e-12], t0, float("nan"))):
        with pytest.raises(MeasureError):
            bm.pull_bounds(*bad)
    # a pull beyond half a period is not a pull
    with pytest.raises(MeasureError):
        bm.pull_bounds(e, [-130e-12, 2e-12], t0, 0.0)
