"""The ring bench's settled sweep (benches/ring.py): the segment reader, the settled check and the
schedule, on edges and periods with known answers; sweep() on fake readings (an unsettled point,
either way and at the mid code, fails the bench; the worst change; the DAC-gain runs' codes) and the
segment deck's band and DAC pins, each driven by its own bit."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402
import ring  # noqa: E402


def edges_of(periods, t0=0.0):
    return t0 + np.concatenate([[0.0], np.cumsum(periods)])


# ---- segment_reading: the reading and the settled check

def test_reading_of_a_settled_segment_is_the_mean_of_its_last_periods():
    # a transient (300, 280, 260 ps) then 250 ps: the reading is 4 GHz, unmoved between windows
    e = edges_of([300e-12, 280e-12, 260e-12] + [250e-12] * 6, t0=1e-9)
    f, change, settled = ring.segment_reading(e, 1e-9, 4e-9, settle=3)
    assert f / 1e9 == pytest.approx(4.0, rel=1e-9, abs=0)
    assert change == pytest.approx(0.0, abs=1e-9)
    assert settled


def test_reading_takes_the_last_two_periods_and_compares_the_two_before():
    # ... 252, 251 | 250.5, 249.5 ps: read 250 ps (4 GHz), change 100 * (250 / 251.5 - 1) = -0.5964 %
    e = edges_of([260e-12, 255e-12, 252e-12, 251e-12, 250.5e-12, 249.5e-12])
    f, change, settled = ring.segment_reading(e, 0.0, 2e-9, settle=3)
    assert f / 1e9 == pytest.approx(4.0, rel=1e-9, abs=0)
    assert change == pytest.approx(100 * (250 / 251.5 - 1), rel=1e-9, abs=0)
    assert not settled


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_drift_either_way_is_unsettled_and_a_small_one_settled(sign):
    # periods moving by 0.03 % a period: the window means differ by 0.06 % (above 0.02 %)
    drift = [250e-12 * (1 + sign * 3e-4 * k) for k in range(8)]
    f, change, settled = ring.segment_reading(edges_of(drift), 0.0, 3e-9, settle=4)
    assert not settled and math.copysign(1, change) == sign
    assert abs(change) == pytest.approx(0.06, rel=0.01, abs=0)
    # 0.005 % a period: 0.01 % between windows, settled
    slow = [250e-12 * (1 + sign * 5e-5 * k) for k in range(8)]
    _, change, settled = ring.segment_reading(edges_of(slow), 0.0, 3e-9, settle=4)
    assert settled and abs(change) == pytest.approx(0.01, rel=0.01, abs=0)


def test_tolerance_is_the_bench_constant_and_inclusive_of_its_edge():
    base = 250e-12
    ratio = 1 + ring.SETTLE_TOL_PCT / 100 * 0.999
    per = [base, base, base * ratio, base * ratio]
    assert ring.segment_reading(edges_of(per), 0.0, 2e-9, settle=2)[2]
    per = [base, base, base * (1 + ring.SETTLE_TOL_PCT / 100 * 1.01)] * 1 + [base * (1 + ring.SETTLE_TOL_PCT / 100 * 1.01)]
    assert not ring.segment_reading(edges_of(per), 0.0, 2e-9, settle=2)[2]


def test_only_the_edges_inside_the_segment_count():
    # segment 1 at 200 ps, segment 2 (from 2 ns) at 400 ps: segment 2 reads 2.5 GHz, segment 1 5 GHz
    e1 = edges_of([200e-12] * 9, t0=0.05e-9)            # up to 1.85 ns
    e2 = edges_of([400e-12] * 6, t0=2.05e-9)            # up to 4.45 ns
    e = np.concatenate([e1, e2])
    assert ring.segment_reading(e, 0.0, 2e-9, settle=3)[0] / 1e9 == pytest.approx(5.0, rel=1e-9, abs=0)
    assert ring.segment_reading(e, 2e-9, 5e-9, settle=3)[0] / 1e9 == pytest.approx(2.5, rel=1e-9, abs=0)


def test_too_few_periods_or_garbled_edges_fail():
    e = edges_of([250e-12] * 4)
    with pytest.raises(m.MeasureError):
        ring.segment_reading(e, 0.0, 2e-9, settle=6)       # 4 periods, 7 needed
    with pytest.raises(m.MeasureError):
        ring.segment_reading(e[:4], 0.0, 2e-9, settle=1)   # 3 periods, 2 windows of 2 need 4
    with pytest.raises(m.MeasureError):
        ring.segment_reading([], 0.0, 2e-9, settle=3)
    bad = e.copy()
    bad[2] = np.nan
    with pytest.raises(m.MeasureError):
        ring.segment_reading(bad, 0.0, 2e-9, settle=1)
    with pytest.raises(m.MeasureError):
        ring.segment_reading(e[::-1], 0.0, 2e-9, settle=1)
    with pytest.raises(m.MeasureError):
        ring.segment_reading(e, 2e-9, 1e-9, settle=1)


# ---- the schedule

def period_63_0(band):
    """A linear code-0 period estimate: 125 ps (band 0) to 500 ps (band 63)."""
    return 125e-12 + 375e-12 * band / 63


def test_sweep_order_reads_every_band_at_both_codes_and_the_mid_code():
    order = ring.sweep_order(list(range(64)))
    assert len(order) == 131 and len(set(order)) == 131
    assert order[:2] == [(63, 0), (62, 0)] and order[63] == (0, 0)
    assert order[64] == (63, 1023) and order[127] == (0, 1023)
    assert order[128:] == [(63, 512), (32, 512), (0, 512)]
    assert ring.sweep_order([31, 32]) == [(32, 0), (31, 0), (32, 1023), (31, 1023), (32, 512)]
    with pytest.raises(ring.BenchError):
        ring.sweep_order([])


def test_highest_toggled_bit():
    assert ring.highest_bit(32, 31) == 5 and ring.highest_bit(31, 32) == 5
    assert ring.highest_bit(7, 6) == 0 and ring.highest_bit(8, 7) == 3 and ring.highest_bit(5, 5) == -1


def test_segment_plan_settles_by_the_step_it_follows():
    plan = ring.segment_plan(ring.sweep_order(list(range(64))), period_63_0)
    segs = [s for _, ss in plan for s in ss]
    assert [s[:2] for s in segs] == ring.sweep_order(list(range(64)))
    by = {(b, c): st for b, c, st, _ in segs}
    first_decks = {ss[0][:2] for _, ss in plan}
    assert by[(63, 0)] == ring.SEG_LONG                  # from the operating point, band 63 itself
    assert by[(63, 1023)] == ring.SEG_LONG               # a DAC step
    # bands 62 -> 61 toggles bits 0 and 1: SEG_SETTLE[1]; 33 -> 32 bit 0; 32 -> 31 bits 0..5
    for (b, c), k in (((61, 0), 1), ((32, 0), 0), ((31, 0), 5), ((55, 1023), 3), ((1, 1023), 1)):
        want = max(ring.SEG_SETTLE[k], math.ceil(ring.SEG_FLOOR * 500 / (125 + 375 * b / 63)))
        assert by[(b, c)] == (max(want, ring.SEG_RESTART) if (b, c) in first_decks else want)
    # the floor: band 0 (125 ps) at least SEG_FLOOR periods of band 63 (500 ps) after a bit-0 step
    assert by[(0, 0)] >= ring.SEG_FLOOR * 4 and by[(62, 0)] == ring.SEG_SETTLE[0]
    # band 32 -> 0 at the mid code toggles bit 5
    assert by[(0, 512)] >= ring.SEG_SETTLE[5]
    # a long settle counts periods of band 63: band 0 gets 4 x as many (500 / 125 ps)
    long0 = ring.segment_plan([(0, 0)], period_63_0)[0][1][0][2]
    assert long0 == ring.SEG_LONG * 4


def test_segment_plan_lengths_and_steps():
    plan = ring.segment_plan(ring.sweep_order(list(range(64))), period_63_0)
    for step, segs in plan:
        steps = [min(period_63_0(b) / ring.STEPS_PER_CYCLE, ring.MAX_STEP_PS * 1e-12) for b, _, _, _ in segs]
        assert step == pytest.approx(min(steps), rel=1e-12, abs=0)      # the deck's step: its smallest
        assert max(steps) / step <= ring.GROUP_RATIO * (1 + 1e-12)
        for b, c, st, length in segs:
            want = ((st + ring.SEG_READ) * ring.SEG_MARGIN + ring.SEG_EXTRA) * period_63_0(b)
            assert length == pytest.approx(want, rel=1e-12, abs=0)
    # band 0's deck: 2.5 ps (125 ps / 50); band 63's: the 6 ps cap
    assert plan[0][0] * 1e12 <= ring.MAX_STEP_PS
    assert min(s for s, _ in plan) * 1e12 == pytest.approx(2.5, rel=1e-9, abs=0)


def test_segment_plan_fails_without_a_period():
    for bad in (0.0, -1e-12, float("nan"), None):
        with pytest.raises(ring.BenchError):
            ring.segment_plan([(0, 0)], lambda b, v=bad: v)


def test_pwl_bits_step_only_the_bits_that_change():
    e = 20e-12
    pts = ring.pwl_bits([0.0, 1e-9, 2e-9], [5, 4, 6], 3, edge=e)   # 101 -> 100 -> 110
    assert pts[0] == [(0.0, 1)]                                     # bit 2 holds
    assert pts[1] == [(0.0, 0), (2e-9, 0), (2e-9 + e, 1)]          # bit 1 rises at 2 ns
    assert pts[2] == [(0.0, 1), (1e-9, 1), (1e-9 + e, 0)]          # bit 0 falls at 1 ns
    with pytest.raises(ring.BenchError):
        ring.pwl_bits([1e-9], [3], 3)
    with pytest.raises(ring.BenchError):
        ring.pwl_bits([0.0, 1e-12], [3, 2], 3, edge=e)


def test_read_segments_from_a_wave_file(tmp_path):
    # two segments: 5 GHz for 2 ns, then 2.5 GHz for 3 ns; i(vip) -1 mA, vbp 0.3 V
    t = np.arange(0, 5e-9, 1e-12)
    phase = np.where(t < 2e-9, 2 * np.pi * 5e9 * t, 2 * np.pi * 5e9 * 2e-9 + 2 * np.pi * 2.5e9 * (t - 2e-9))
    p0 = 0.45 + 0.15 * np.sin(phase + 0.2)
    n0 = 0.9 - p0
    rows = ["time v(p0) v(n0) i(vip) v(xr.vbp)"] + [f"{a:.6e} {b:.6e} {c:.6e} -1e-3 0.3" for a, b, c in zip(t, p0, n0)]
    path = tmp_path / "seg.txt"
    path.write_text("\n".join(rows) + "\n")
    bounds = [(10, 0, 3, 0.0, 2e-9), (20, 0, 3, 2e-9, 5e-9)]
    out = ring.read_segments(path, bounds, 5e-9 - 1e-12, vdd=0.7)
    assert out[(10, 0)][0] / 1e9 == pytest.approx(5.0, rel=1e-4, abs=0) and out[(10, 0)][2]
    assert out[(20, 0)][0] / 1e9 == pytest.approx(2.5, rel=1e-4, abs=0) and out[(20, 0)][2]
    assert out[(20, 0)][3]["power_mw"] == pytest.approx(0.7, rel=1e-6, abs=0)
    # a run that ended early, or a column missing, fails
    with pytest.raises(m.MeasureError):
        ring.read_segments(path, bounds, 6e-9, vdd=0.7)
    path.write_text("\n".join(r.rsplit(" ", 1)[0] for r in rows) + "\n")
    with pytest.raises(m.MeasureError):
        ring.read_segments(path, bounds, 5e-9 - 1e-12, vdd=0.7)


# ---- sweep(): where the settled check is judged, on fake readings

BANDS3 = [0, 1, 2]


def f_of(band, code):
    """A fake band table (Hz): 5.0 - 0.4 band GHz at code 0, 0.6 GHz more at 1023; the mid code off
    the line between them (band 2 at 512: 4.6 GHz, not 4.5)."""
    if (band, code) == (2, 512):
        return 4.6e9
    return (5.0 - 0.4 * band + 0.6 * code / 1023) * 1e9


def fake_sweep(monkeypatch, changes=None):
    """ring.settled_sweep replaced: a reading a point of the sweep's order, each with its change (%)
    and settled as segment_reading judges it; changes: {(band, code): change_pct}."""
    changes = changes or {}
    seen = {}

    def settled_sweep(run, header, netlist, temp, wmult, env, vdd, order, period, waves):
        seen["order"] = order
        out = {}
        for b, c in order:
            ch = changes.get((b, c), 0.01)
            out[(b, c)] = (f_of(b, c), ch, abs(ch) <= ring.SETTLE_TOL_PCT, {"change_pct": ch})
        return out, [(3e-12, [])]
    monkeypatch.setattr(ring, "settled_sweep", settled_sweep)
    return seen


def sweep3(tmp_path, fref=4.5e9 / 16, kdac_runs=False):
    return ring.sweep(tmp_path, "* h", "* n", 25.0, 1.0, {}, 0.7, fref, BANDS3, period_63_0, tmp_path, kdac_runs)


@pytest.mark.parametrize("change", [0.06, -0.06])
def test_sweep_fails_on_one_unsettled_point_either_way(monkeypatch, tmp_path, capsys, change):
    fake_sweep(monkeypatch, {(1, 1023): change})
    with pytest.raises(ring.BenchError, match=r"1 readings not settled .*\(1, 1023\)"):
        sweep3(tmp_path)
    assert "unsettled reading: band 1 code 1023" in capsys.readouterr().err


def test_sweep_fails_on_an_unsettled_mid_code_point(monkeypatch, tmp_path):
    fake_sweep(monkeypatch, {(2, 512): 0.2, (0, 0): -0.051})
    with pytest.raises(ring.BenchError, match="2 readings not settled"):
        sweep3(tmp_path)


def test_sweep_settled_figures(monkeypatch, tmp_path):
    seen = fake_sweep(monkeypatch, {(0, 0): 0.03, (1, 1023): -0.045, (2, 512): 0.05})
    figures, full, diag = sweep3(tmp_path)
    assert seen["order"] == ring.sweep_order(BANDS3)
    assert figures["settle_change_max_pct"] == pytest.approx(0.05, rel=1e-12, abs=0)
    assert full[2][512] == 4.6e9 and diag[1][1023]["change_pct"] == -0.045
    # the target from codes 0 and 1023 only: band 2 spans 4.2 .. 4.8 GHz, 4.5 GHz at code 511.5
    assert (figures["target_band"], figures["target_code"], figures["target_covered"]) == (2, 512, 1)
    assert "kdac_mhz_per_lsb" not in figures


def test_sweep_worst_change_is_the_largest_either_way(monkeypatch, tmp_path):
    fake_sweep(monkeypatch, {(0, 0): 0.03, (1, 1023): -0.045})
    assert sweep3(tmp_path)[0]["settle_change_max_pct"] == pytest.approx(0.045, rel=1e-12, abs=0)


def test_sweep_dac_gain_runs_about_the_target_code(monkeypatch, tmp_path):
    fake_sweep(monkeypatch)
    asked = []

    def read_run(waves, band, code, t_stop, step, vdd, cycles=None):
        asked.append((band, code))
        return f_of(band, code), 1e-3 * code / 1000, {}
    monkeypatch.setattr(ring, "simulate", lambda *a: None)
    monkeypatch.setattr(ring, "deck_text", lambda *a: "* the DAC-gain runs' deck")
    monkeypatch.setattr(ring, "read_run", read_run)
    figures = sweep3(tmp_path, kdac_runs=True)[0]
    assert asked == [(2, 496), (2, 528)]
    assert figures["kdac_mhz_per_lsb"] == pytest.approx(600 / 1023, rel=1e-9, abs=0)
    assert figures["power_mw"] == pytest.approx(0.528, rel=1e-12, abs=0)          # the upper run's
    # near the DAC's ends the two runs keep 32 codes apart inside it: band 0 at 5.595 GHz (code 1014),
    # band 2 at 4.205 GHz (code 9)
    for fref, want in ((5.595e9 / 16, [(0, 991), (0, 1023)]), (4.205e9 / 16, [(2, 0), (2, 32)])):
        asked.clear()
        sweep3(tmp_path, fref=fref, kdac_runs=True)
        assert asked == want


# ---- the segment deck's band and DAC pins

def test_segment_deck_drives_each_pin_with_its_own_bit(tmp_path):
    netlist = "\n".join((ring.ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in ring.LEAVES)
    base = ring.deck_text("* header\n.param vdd=0.7", netlist, 25.0, 1.0, [], tmp_path)
    # band 48 (110000) then 3 (000011); code 512 (1000000000) then 1 (0000000001), switching at 1 ns
    text, bounds = ring.segment_deck(base, 3e-12, [(48, 512, 5, 1e-9), (3, 1, 6, 2e-9)], tmp_path / "w.txt")
    pwl = {ln.split()[0]: ln for ln in text.splitlines() if " pwl(" in ln}
    fall, rise = "pwl(0.000p {1*vdd} 1000.000p {1*vdd} 1020.000p {0*vdd})", "pwl(0.000p {0*vdd} 1000.000p {0*vdd} 1020.000p {1*vdd})"
    assert pwl["Vb5"] == "Vb5 b5 0 " + fall and pwl["Vb4"] == "Vb4 b4 0 " + fall
    assert pwl["Vb3"] == "Vb3 b3 0 pwl(0.000p {0*vdd})" and pwl["Vb2"] == "Vb2 b2 0 pwl(0.000p {0*vdd})"
    assert pwl["Vb1"] == "Vb1 b1 0 " + rise and pwl["Vb0"] == "Vb0 b0 0 " + rise
    assert pwl["Vd9"] == "Vd9 d9 0 " + fall and pwl["Vd0"] == "Vd0 d0 0 " + rise
    assert all(pwl[f"Vd{k}"] == f"Vd{k} d{k} 0 pwl(0.000p {{0*vdd}})" for k in range(1, 9))
    assert len(pwl) == ring.NB + ring.ND and not any(f"{{q{n}*vdd}}" in text for n in ("b5", "b0", "d9", "d0"))
    # the pins reach the ring in the order of its ports: b5 .. b0, d9 .. d0
    xr = [ln for ln in text.splitlines() if ln.startswith("xr ")][0].split()
    assert xr[12:28] == [f"b{k}" for k in range(5, -1, -1)] + [f"d{k}" for k in range(9, -1, -1)]
    assert bounds == [(48, 512, 5, 0.0, 1e-9), (3, 1, 6, 1e-9, pytest.approx(3e-9, rel=1e-12, abs=0))]
    assert "\ntran 3.000p 3000.0p 0 3.000p\n" in text
