"""The ring bench's settled sweep (benches/ring.py): the segment reader, the settled check and the
schedule, on edges and periods with known answers."""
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
