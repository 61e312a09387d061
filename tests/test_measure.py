"""Tests of the loop bench's measurements (benches/measure.py) on signals with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402

F_REF = 250e6
T_OUT = 1 / (16 * F_REF)


def square(time, period, delay=0.0, duty=0.5, vdd=0.7, edge=15e-12):
    """A CMOS-like clock with finite edges: rises at delay + k*period."""
    phase = ((time - delay) / period) % 1.0
    high = duty
    ramp = edge / period
    y = np.where(phase < ramp, phase / ramp, np.where(phase < high, 1.0,
                 np.where(phase < high + ramp, 1 - (phase - high) / ramp, 0.0)))
    return vdd * y


def test_crossings_rising_and_falling_are_distinct():
    t = np.linspace(0, 10e-9, 200001)
    v = square(t, 1e-9, delay=0.1e-9, duty=0.3)
    rise = m.crossings(t, v, 0.35, rising=True)
    fall = m.crossings(t, v, 0.35, rising=False)
    # rising 50 % point: delay + half the edge; falling: delay + duty*period + half the edge
    assert rise[0] == pytest.approx(0.1e-9 + 7.5e-12, abs=0.2e-12)
    assert fall[0] == pytest.approx(0.1e-9 + 0.3e-9 + 7.5e-12, abs=0.2e-12)
    assert np.diff(rise) == pytest.approx(np.full(rise.size - 1, 1e-9), abs=0.1e-12)


def test_crossings_hysteresis_drops_ripple():
    t = np.linspace(0, 4e-9, 40001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * t) + 0.01 * np.sin(2 * np.pi * 40e9 * t)
    assert m.crossings(t, v, 0.35, hysteresis=0.05).size == 4
    assert m.crossings(t, v, 0.35).size > 4


def test_counts_and_delay_known_answer():
    t = np.linspace(0, 40e-9, 400001)
    ref = square(t, 1 / F_REF)
    clk = square(t, T_OUT, delay=37e-12)
    r = m.crossings(t, ref, 0.35)
    c = m.crossings(t, clk, 0.35)
    counts = m.counts_per_cycle(r, c)
    assert np.all(counts == 16)
    d = m.edges_after(r, c) - r
    assert np.nanmax(np.abs(d[:-1] - 37e-12)) < 0.2e-12


def test_lock_window_locked_and_each_failure():
    t = np.linspace(0, 160e-9, 1600001)
    r = m.crossings(t, square(t, 1 / F_REF), 0.35)
    c = m.crossings(t, square(t, T_OUT, delay=50e-12), 0.35)
    codes = np.full(r.size, 120)
    ok = m.lock_window(r, c, codes, cycles=32)
    assert ok["locked"] == 1 and ok["phase_pp_pct"] < 0.5
    # wrong ratio: an output at 15x the reference
    c15 = m.crossings(t, square(t, 1 / (15 * F_REF), delay=50e-12), 0.35)
    assert m.lock_window(r, c15, codes, cycles=32)["locked"] == 0
    # code moving by 3 LSB from the median fails; by 2 passes
    bad = codes.copy(); bad[-5] = 123
    assert m.lock_window(r, c, bad, cycles=32)["locked"] == 0
    low = codes.copy(); low[-9] = 117
    assert m.lock_window(r, c, low, cycles=32)["locked"] == 0
    fine = codes.copy(); fine[-5] = 122; fine[-6] = 118
    assert m.lock_window(r, c, fine, cycles=32)["locked"] == 1


def test_lock_window_phase_wander_limit():
    # the output phase drifts by 3 % of a period across the window: not locked; 1 %: locked
    t = np.linspace(0, 160e-9, 1600001)
    r = m.crossings(t, square(t, 1 / F_REF), 0.35)
    for drift, want in ((0.03, 0), (0.01, 1)):
        period = T_OUT * (1 + drift / (16 * 40))  # about drift UI over 40 reference cycles
        c = m.crossings(t, square(t, period, delay=10e-12), 0.35)
        got = m.lock_window(r, c, np.full(r.size, 7), cycles=32)
        assert got["locked"] == want, (drift, got)


def test_lock_window_delay_wrap_is_not_movement():
    # a delay that sits at the clk_i edge (0 or T_out) wraps; the phase has not moved
    t = np.linspace(0, 160e-9, 1600001)
    r = m.crossings(t, square(t, 1 / F_REF), 0.35)
    c = m.crossings(t, square(t, T_OUT, delay=0.0), 0.35)
    c = c + np.where(np.arange(c.size) % 2, 0.3e-12, -0.3e-12)
    assert m.lock_window(r, c, np.full(r.size, 7), cycles=32)["locked"] == 1


def test_lock_window_needs_enough_cycles():
    with pytest.raises(m.MeasureError):
        m.lock_window(np.arange(10) * 4e-9, np.arange(200) * 0.25e-9, np.zeros(10), cycles=32)


def test_phase_error_sign_and_wrap():
    r = np.arange(5) * 4e-9
    c = np.sort(np.concatenate([np.arange(100) * T_OUT + 20e-12]))
    # final delay 10 ps: the output is 10 ps late = +0.16 UI; and wraps into (-0.5, 0.5]
    ui = m.phase_error(r, c, T_OUT, 10e-12)
    assert ui[0] == pytest.approx(10e-12 / T_OUT, abs=1e-6)
    ui2 = m.phase_error(r, c, T_OUT, 20e-12 + 0.7 * T_OUT)
    assert ui2[0] == pytest.approx(0.3, abs=1e-6)


def test_settle_index_both_orders():
    # two excursions, large then small and small then large: the later one decides either way
    codes = np.full(8, 125)
    a = np.array([0.0, 0.25, 0.0, 0.0, 0.02, 0.0, 0.0, 0.0])
    b = np.array([0.0, 0.02, 0.0, 0.0, 0.25, 0.0, 0.0, 0.0])
    assert m.settle_index(a, codes, 125) == 5
    assert m.settle_index(b, codes, 125) == 5
    # a code excursion above or below the final code counts the same
    for dev in (+3, -3):
        c = codes.copy(); c[6] += dev
        assert m.settle_index(np.zeros(8), c, 125) == 7
    with pytest.raises(m.MeasureError):
        m.settle_index(np.array([0.0, 0.3]), np.array([1, 1]), 1)


def test_mean_power_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    i = 1e-3 + 1e-3 * np.sin(2 * np.pi * 4e9 * t)
    p = m.mean_power(t, np.full(t.size, 0.7), i, 0, 1e-9)
    assert p == pytest.approx(0.7e-3, rel=1e-3)
    assert m.mean_power(t, np.full(t.size, 0.7), 2 * i, 0, 1e-9) == pytest.approx(1.4e-3, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, np.full(t.size, 0.7), i, 0, 2e-9)


def test_spur_known_answer():
    # a carrier phase-modulated at f_ref: sideband ratio J1(b)/J0(b) ~ b/2
    t = np.arange(0, 64 / F_REF, 0.25e-12)
    for beta_pm in (0.02, 0.04):
        x = np.sin(2 * np.pi * 16 * F_REF * t + beta_pm * np.sin(2 * np.pi * F_REF * t))
        want = 20 * math.log10(beta_pm / 2)
        assert m.spur_dbc(t, x, 0.0, F_REF) == pytest.approx(want, abs=0.2)
    clean = np.sin(2 * np.pi * 16 * F_REF * t)
    assert m.spur_dbc(t, clean, 0.0, F_REF) < -80


def test_spur_picks_the_larger_line_in_either_order():
    # one line at carrier + fref, another at carrier - 2 fref; the larger one is the figure, whichever it is
    t = np.arange(0, 64 / F_REF, 0.25e-12)
    wc, wr = 2 * np.pi * 16 * F_REF, 2 * np.pi * F_REF
    for up, down in ((0.05, 0.01), (0.01, 0.05)):
        x = np.sin(wc * t) + up * np.sin((wc + wr) * t) + down * np.sin((wc - 2 * wr) * t)
        assert m.spur_dbc(t, x, 0.0, F_REF) == pytest.approx(20 * math.log10(0.05), abs=0.1)


def test_decode_code_msb_first_and_mid_rail_fails():
    levels = np.array([[0.7, 0.0], [0.0, 0.7], [0.7, 0.7]])  # rows: MSB..LSB
    assert list(m.decode_code(levels, 0.7)) == [5, 3]
    with pytest.raises(m.MeasureError):
        m.decode_code(np.array([[0.35], [0.0]]), 0.7)


def test_read_wrdata_good_missing_and_garbled(tmp_path):
    good = tmp_path / "w.txt"
    good.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.2 0.3\n 2e-12 0.3 0.4\n")
    w = m.read_wrdata(good)
    assert list(w) == ["time", "v(a)", "v(b)"] and w["v(b)"][2] == 0.4
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 0.1\n 1e-12 x\n 2e-12 0.3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" time v(a)\n 0 0.1\n 1e-12\n 2e-12 0.3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(ragged)
    dup = tmp_path / "dup.txt"
    dup.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.25\n 2e-12 0.3\n")
    assert list(m.read_wrdata(dup)["v(a)"]) == [0.1, 0.25, 0.3]
    back = tmp_path / "back.txt"
    back.write_text(" time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(back)
