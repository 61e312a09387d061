"""The ring bench's measurements (benches/ring.py) on signals and band tables with known answers."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402
import ring  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_frequency_of_a_sine():
    t = np.arange(0, 3e-9, 1e-12)
    f0 = 4.137e9
    wave = 0.25 * np.sin(2 * np.pi * f0 * t + 0.3)
    assert ring.frequency(t, wave, 1e-9) == pytest.approx(f0, rel=2e-4, abs=0)


def test_frequency_of_a_square_with_ripple_counts_each_cycle_once():
    t = np.arange(0, 4e-9, 0.5e-12)
    f0 = 2.9e9
    wave = np.sign(np.sin(2 * np.pi * f0 * t)) * 0.2 + 0.01 * np.sin(2 * np.pi * 97e9 * t)
    f = ring.frequency(t, wave, 0.5e-9)
    assert f == pytest.approx(f0, rel=2e-3, abs=0)  # a doubled count would read 5.8 GHz


def test_frequency_reads_the_window_after_the_start_only():
    t = np.arange(0, 4e-9, 1e-12)
    wave = np.where(t < 2e-9, np.sin(2 * np.pi * 3e9 * t), np.sin(2 * np.pi * 5e9 * t))
    assert ring.frequency(t, wave, 2.05e-9) == pytest.approx(5e9, rel=2e-3, abs=0)


def test_frequency_fails_on_a_stopped_ring():
    t = np.arange(0, 3e-9, 1e-12)
    wave = 0.2 * np.exp(-t / 0.2e-9) * np.sin(2 * np.pi * 4e9 * t)
    wave[t > 1.0e-9] = 0.0
    with pytest.raises(m.MeasureError):
        ring.frequency(t, wave, 1.2e-9)
    with pytest.raises(m.MeasureError):
        ring.frequency(t[:3], wave[:3], 0.0)


def table(rows):
    """{band: {code: f}} from [(f_code0, f_code_max), ...] with codes 0 and 1023."""
    return {b: {0: lo, 1023: hi} for b, (lo, hi) in enumerate(rows)}


def test_overlap_and_range_on_a_table_with_an_overlap():
    # band 0: 5.0..5.5, band 1: 4.8..5.3 (overlap 0.3 of spans 0.5, 0.5 -> 60 %),
    # band 2: 4.7..5.0 (overlap with band 1: 5.0 - 4.8 = 0.2 of min(0.5, 0.3) -> 66.7 %)
    out = ring.band_table_checks(table([(5.0, 5.5), (4.8, 5.3), (4.7, 5.0)]))
    assert out["f_low"] == pytest.approx(4.7, rel=1e-6, abs=0) and out["f_high"] == pytest.approx(5.5, rel=1e-6, abs=0)
    assert out["overlap_pct"] == pytest.approx(60.0, rel=1e-6, abs=0)
    assert out["overlap_band"] == 0
    assert out["dac_monotonic"] == 1 and out["band_monotonic"] == 1
    assert out["dac_span_min_pct"] == pytest.approx(100 * (5.0 / 4.7 - 1), rel=1e-6, abs=0)
    assert out["band_step_max_pct"] == pytest.approx(100 * (5.0 / 4.8 - 1), rel=1e-6, abs=0)


def test_a_gap_is_negative_and_found_in_either_order():
    gap_last = table([(5.0, 5.5), (4.8, 5.3), (4.2, 4.7)])   # band 2 tops out 0.1 below band 1
    gap_first = table([(5.0, 5.5), (4.4, 4.9), (4.2, 4.7)])  # band 1 tops out 0.1 below band 0
    a = ring.band_table_checks(gap_last)
    b = ring.band_table_checks(gap_first)
    assert a["overlap_pct"] == pytest.approx(-20.0, rel=1e-6, abs=0) and a["overlap_band"] == 1
    assert b["overlap_pct"] == pytest.approx(-20.0, rel=1e-6, abs=0) and b["overlap_band"] == 0


def test_overlap_uses_the_narrower_span():
    # band 0 spans 1.0, band 1 spans 0.25; overlap 0.2 -> 80 % of the narrower (20 % of the wider)
    out = ring.band_table_checks(table([(5.0, 6.0), (4.95, 5.2)]))
    assert out["overlap_pct"] == pytest.approx(80.0, rel=1e-6, abs=0)
    out = ring.band_table_checks(table([(5.0, 5.25), (4.8, 5.2)]))  # narrower first
    assert out["overlap_pct"] == pytest.approx(80.0, rel=1e-6, abs=0)


def test_non_monotonic_tables_are_flagged():
    dac_down = table([(5.0, 5.5), (4.9, 4.8)])
    assert ring.band_table_checks(dac_down)["dac_monotonic"] == 0
    band_up = table([(5.0, 5.5), (5.1, 5.6)])
    assert ring.band_table_checks(band_up)["band_monotonic"] == 0


def test_garbled_or_missing_tables_fail():
    with pytest.raises(m.MeasureError):
        ring.band_table_checks({})
    with pytest.raises(m.MeasureError):
        ring.band_table_checks({0: {0: 5.0, 1023: 5.5}, 2: {0: 4.8, 1023: 5.3}})  # band 1 missing
    with pytest.raises(m.MeasureError):
        ring.band_table_checks({0: {0: 5.0, 1023: 5.5}, 1: {0: 4.8}})  # a code missing
    with pytest.raises(m.MeasureError):
        ring.band_table_checks({0: {0: 5.0, 1023: float("nan")}, 1: {0: 4.8, 1023: 5.3}})
    with pytest.raises(m.MeasureError):
        ring.band_table_checks({0: {0: 5.0, 1023: "5.5"}, 1: {0: 4.8, 1023: 5.3}})


def test_target_point_picks_the_band_nearest_mid_code():
    t = {0: {0: 5.0, 512: 5.25, 1023: 5.5}, 1: {0: 4.9, 512: 5.1, 1023: 5.3}, 2: {0: 4.7, 512: 4.85, 1023: 5.0}}
    band, code, covered = ring.target_point(t, 5.1)
    assert (band, code, covered) == (1, 512, 1)
    band, code, covered = ring.target_point(t, 5.45)
    assert band == 0 and covered == 1 and code == pytest.approx(921, abs=2)
    band, code, covered = ring.target_point(t, 6.0)
    assert (band, code, covered) == (0, 1023, 0)
    band, code, covered = ring.target_point(t, 4.0)
    assert (band, code, covered) == (2, 0, 0)


def test_case_files_known_answers():
    """Hand-made band tables in tests/cases (one with a gap, one with an overlap)."""
    for name, want in (("ring_table_overlap.json", 25.0), ("ring_table_gap.json", -50.0)):
        raw = json.loads((CASES / name).read_text())
        t = {int(b): {int(c): f for c, f in row.items()} for b, row in raw["table_ghz"].items()}
        out = ring.band_table_checks(t)
        assert out["overlap_pct"] == pytest.approx(want, rel=1e-6, abs=0), name
        assert out["overlap_band"] == raw["worst_band"], name


def test_tap_line_connects_known_ports_and_fails_on_others():
    assert ring.tap_line("x1", "div2_dummy", ["inp", "inn", "en", "vdd", "vss"], "p0", "n0") == \
        "x1 p0 n0 vdd vdd 0 div2_dummy wmult={wm}"
    assert ring.tap_line("x2", "d2s_dummy", ["inp", "inn", "vdd", "vss"], "n1", "p1") == \
        "x2 n1 p1 vdd 0 d2s_dummy wmult={wm}"
    with pytest.raises(ring.BenchError):
        ring.tap_line("x3", "bbpd_dummy", ["inp", "inn", "clk", "vdd", "vss"], "p0", "n0")


def test_subckt_ports_reads_continuation_and_params():
    text = ".subckt a x y\n+ z vdd vss params: wmult=1\nR1 x y 1\n.ends a\n.SUBCKT b p q\n.ends b"
    ports = ring.subckt_ports(text)
    assert ports == {"a": ["x", "y", "z", "vdd", "vss"], "b": ["p", "q"]}


def test_codes_monotonic_over_uneven_code_sets():
    assert ring.codes_monotonic({0: {0: 5.0, 512: 5.2, 1023: 5.4}, 1: {0: 4.8, 1023: 5.1}}) == 1
    assert ring.codes_monotonic({0: {0: 5.0, 512: 5.5, 1023: 5.4}, 1: {0: 4.8, 1023: 5.1}}) == 0
    assert ring.codes_monotonic({0: {0: 5.0, 1023: 5.4}, 1: {0: 4.8, 512: 4.7, 1023: 5.1}}) == 0
    with pytest.raises(m.MeasureError):
        ring.codes_monotonic({})


def test_run_setting_scales_the_step_with_the_period_up_to_the_cap():
    # a 0.1 ns band: step = period / STEPS_PER_CYCLE (2 ps), below the cap
    band, code, t_stop, step = ring.run_setting(5, 1023, 0.1e-9)
    assert (band, code) == (5, 1023)
    assert step == pytest.approx(0.1e-9 / ring.STEPS_PER_CYCLE, rel=1e-6, abs=0)
    assert t_stop == pytest.approx(ring.T_MEAS_NS * 1e-9 + (ring.N_CYCLES + 1.5) * 1.1 * 0.1e-9, rel=1e-6, abs=0)
    # a 0.6 ns band: the period over STEPS_PER_CYCLE (12 ps) is capped at MAX_STEP_PS
    _, _, t_slow, step_slow = ring.run_setting(63, 0, 0.6e-9)
    assert step_slow == pytest.approx(ring.MAX_STEP_PS * 1e-12, rel=1e-6, abs=0)
    assert step_slow < 0.6e-9 / ring.STEPS_PER_CYCLE
    # the slower band runs longer, by the extra periods only
    assert t_slow - t_stop == pytest.approx((ring.N_CYCLES + 1.5) * 1.1 * 0.5e-9, rel=1e-6, abs=0)
    # at least 45 steps a cycle wherever the step is not capped, and never above the cap
    for p in (0.05e-9, 0.15e-9, 0.3e-9, 1e-9):
        st = ring.run_setting(0, 0, p)[3]
        assert st <= ring.MAX_STEP_PS * 1e-12 * (1 + 1e-12)
        assert p / st >= 45


def test_run_setting_fails_without_a_period():
    for bad in (0.0, -1e-10, float("nan"), float("inf"), None, "1e-10"):
        with pytest.raises(ring.BenchError):
            ring.run_setting(0, 0, bad)


def test_frequency_hysteresis_on_a_ripple_that_recrosses_zero():
    # a 3 GHz sine of 0.2 V with a 40 GHz ripple of 0.03 V: near each zero the ripple's slope
    # (7.5 V/ns) beats the sine's (3.8 V/ns), so at most edges the wave crosses zero three times;
    # the hysteresis (a tenth of the peak-to-peak, 0.046 V) counts each cycle once
    t = np.arange(0, 8e-9, 0.25e-12)
    wave = 0.2 * np.sin(2 * np.pi * 3e9 * t) + 0.03 * np.sin(2 * np.pi * 40e9 * t + 0.4)
    raw = m.crossings(t[t >= 0.5e-9], wave[t >= 0.5e-9], 0.0, rising=True)
    assert raw.size >= 33  # the bare crossings of 22.5 cycles: 37 (the case holds)
    assert ring.frequency(t, wave, 0.5e-9) / 1e9 == pytest.approx(3.0, rel=2e-3, abs=0)  # 3.0022


def test_band_order_of_two_equal_bands_fails():
    table = {0: {0: 5.0, 1023: 5.5}, 1: {0: 5.0, 1023: 5.5}, 2: {0: 4.0, 1023: 4.6}}
    out = ring.band_table_checks(table)
    assert out["band_monotonic"] == 0
    # one code equal, the other in order: still out of order
    table[1] = {0: 4.8, 1023: 5.5}
    assert ring.band_table_checks(table)["band_monotonic"] == 0
    table[1] = {0: 4.8, 1023: 5.3}
    assert ring.band_table_checks(table)["band_monotonic"] == 1


# ---- calibrate() with known calibration frequencies (the band check's shortcut)

def test_calibrate_known_frequencies_give_the_linear_period():
    period = ring.calibrate(None, None, None, None, None, None, None, None, known=(2.0e9, 8.0e9))
    assert period(0) == pytest.approx(125e-12, rel=1e-12, abs=0)
    assert period(2 ** ring.NB - 1) == pytest.approx(500e-12, rel=1e-12, abs=0)
    assert period(21) == pytest.approx(125e-12 + 375e-12 * 21 / 63, rel=1e-12, abs=0)


@pytest.mark.parametrize("known", [(8.0e9, 2.0e9), (2.0e9, 2.0e9), (0.0, 8.0e9), (float("nan"), 8.0e9),
                                   (2.0e9, float("inf"))])
def test_calibrate_known_frequencies_must_be_two_rising_positive_values(known):
    with pytest.raises(ring.BenchError):
        ring.calibrate(None, None, None, None, None, None, None, None, known=known)
