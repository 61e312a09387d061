"""Tests of the loop bench's measurements (benches/measure.py) on signals with known answers.

Each known answer is tight enough to catch a factor of 2 or a swapped edge or sign; where a figure
picks a worst or a window, unequal values are tried in both orders and on both sides of the window;
missing, garbled and too short inputs must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE / "cases"))
import loop_waves as lw  # noqa: E402
import measure as m  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
T_OUT = 1 / (16 * F_REF)


def square(time, period, delay=0.0, duty=0.5, vdd=0.7, edge=15e-12):
    """A CMOS-like clock with finite edges: rises at delay + k*period."""
    phase = ((time - delay) / period) % 1.0
    high = duty
    ramp = edge / period
    y = np.where(phase < ramp, phase / ramp, np.where(phase < high, 1.0,
                 np.where(phase < high + ramp, 1 - (phase - high) / ramp, 0.0)))
    return vdd * y


def edges(delays, counts=None, n=16):
    """Reference edges k T_REF (one more than delays) and clk_i edges: in cycle k, counts[k] edges
    (16 by default) spread over the cycle, the first delays[k] after the reference edge."""
    delays = np.asarray(delays, float)
    counts = np.full(delays.size, n) if counts is None else np.asarray(counts)
    ref = np.arange(delays.size + 1) * T_REF
    clk = []
    for k, (d, c) in enumerate(zip(delays, counts)):
        clk.extend(ref[k] + d + np.arange(c) * (T_REF - d - 1e-12) / c if c != n else ref[k] + d + np.arange(c) * T_OUT)
    clk.append(ref[-1] + delays[-1])
    return ref, np.array(clk)


# ---------------------------------------------------------------- edges and codes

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


def test_crossings_nan_fails():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(2 * np.pi * 4e9 * t)
    v[40] = np.nan
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.0)


def test_counts_and_delay_known_answer():
    t = np.linspace(0, 40e-9, 400001)
    r = m.crossings(t, square(t, T_REF), 0.35)
    c = m.crossings(t, square(t, T_OUT, delay=37e-12), 0.35)
    assert np.all(m.counts_per_cycle(r, c) == 16)
    d = m.edges_after(r, c) - r
    assert np.nanmax(np.abs(d[:-1] - 37e-12)) < 0.2e-12


def test_decode_code_msb_first_and_mid_rail_fails():
    levels = np.array([[0.7, 0.0], [0.0, 0.7], [0.7, 0.7]])  # rows: MSB..LSB
    assert list(m.decode_code(levels, 0.7)) == [5, 3]
    with pytest.raises(m.MeasureError):
        m.decode_code(np.array([[0.35], [0.0]]), 0.7)
    with pytest.raises(m.MeasureError):
        m.decode_code(np.array([[np.nan], [0.0]]), 0.7)


# ---------------------------------------------------------------- the lock window

def test_lock_window_locked_on_square_waves():
    t = np.linspace(0, 160e-9, 1600001)
    r = m.crossings(t, square(t, T_REF), 0.35)
    c = m.crossings(t, square(t, T_OUT, delay=50e-12), 0.35)
    ok = m.lock_window(r, c, np.full(r.size, 120), cycles=32)
    assert ok["locked"] == 1 and ok["phase_pp_pct"] < 0.5
    assert ok["delay_ps"] == pytest.approx(50, abs=0.3)  # both edges cross vdd/2 half an edge late
    # an output at 15x the reference
    c15 = m.crossings(t, square(t, 1 / (15 * F_REF), delay=50e-12), 0.35)
    assert m.lock_window(r, c15, np.full(r.size, 120), cycles=32)["counts_ok"] == 0


@pytest.mark.parametrize("pp_pct, ok", [(1.8, 1), (2.2, 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_window_phase_limit_just_inside_and_outside(pp_pct, ok, sign):
    # the delay drifts linearly by pp_pct % of an output period across the window's 32 delays
    d = 100e-12 + sign * np.linspace(0, pp_pct / 100 * T_OUT, 32)
    r, c = edges(d)
    got = m.lock_window(r, c, np.full(r.size, 300), cycles=32)
    assert got["phase_ok"] == ok and got["locked"] == ok
    assert got["phase_pp_pct"] == pytest.approx(pp_pct, abs=0.01)
    assert got["counts_ok"] == 1 and got["code_ok"] == 1


@pytest.mark.parametrize("pct, ok", [(12.5, 1), (12.4, 0), (0.0, 0)])
def test_lock_window_phase_exactly_at_the_limit(pct, ok):
    """Times in units where every figure is exact in binary (T_out = 1, the reference 16): delays
    3 and 3.125 alternating (16 edges 0.75 apart in each cycle) move 0.125 of an output period,
    12.5 %: at a limit of 12.5 % the phase holds (<=), below it not."""
    ref = np.arange(33) * 16.0
    d = 3 + np.array([0.0, 0.125] * 16)
    clk = np.concatenate([ref[k] + d[k] + 0.75 * np.arange(16) for k in range(32)] + [[ref[-1] + 3]])
    got = m.lock_window(ref, clk, np.full(33, 300), cycles=32, phase_pct=pct)
    assert got["phase_pp_pct"] == 12.5 and got["counts_ok"] == 1
    assert got["phase_ok"] == ok


def test_lock_window_no_movement_at_a_zero_limit():
    ref = np.arange(33) * 16.0
    clk = np.concatenate([ref[k] + 3 + 0.75 * np.arange(16) for k in range(32)] + [[ref[-1] + 3]])
    assert m.lock_window(ref, clk, np.full(33, 300), cycles=32, phase_pct=0.0)["phase_ok"] == 1


def test_lock_window_one_outlying_delay_in_either_order():
    for where in (3, 28):
        d = np.full(32, 100e-12)
        d[where] += 0.025 * T_OUT
        r, c = edges(d)
        assert m.lock_window(r, c, np.full(r.size, 7), cycles=32)["phase_ok"] == 0


def test_lock_window_delay_wrap_is_not_movement():
    # a delay that sits at the clk_i edge (0 or T_out) wraps; the phase has not moved. The clock's
    # 50 % crossings fall on the reference's (both square waves cross half an edge late), then every
    # clk_i edge moves by -/+0.3 ps in turn: the delays read 0.3 ps or 249.7 ps, a movement of 0.6 ps
    # (0.24 %). (With the clock 7.5 ps earlier and the edges moved in turn, as this test first had
    # it, the delays all read 242.5 ps and nothing wrapped.) Here the edges of every other reference
    # cycle move: the edge that crosses the reference edge falls in one cycle or the next, so the
    # cycles hold 15 and 17 edges and the window is not locked.
    t = np.linspace(0, 160e-9, 1600001)
    r = m.crossings(t, square(t, T_REF), 0.35)
    c = m.crossings(t, square(t, T_OUT), 0.35)
    c = c + np.where((np.arange(c.size) // 16) % 2, 0.3e-12, -0.3e-12)
    d = m.edges_after(r, c) - r
    assert np.any(d[:32] < 1e-12) and np.any(d[:32] > T_OUT - 1e-12)
    got = m.lock_window(r, c, np.full(r.size, 7), cycles=32)
    assert got["phase_pp_pct"] == pytest.approx(100 * 0.6e-12 / T_OUT, abs=0.02)
    assert got["phase_ok"] == 1 and got["counts_ok"] == 0


@pytest.mark.parametrize("counts, ok", [({5: 15}, 0), ({5: 17}, 0), ({5: 15, 20: 17}, 0),
                                        ({20: 15, 5: 17}, 0), ({}, 1)])
def test_lock_window_counts_each_cycle_not_their_mean(counts, ok):
    n = np.full(32, 16)
    for k, v in counts.items():
        n[k] = v
    r, c = edges(np.full(32, 100e-12), n)
    got = m.lock_window(r, c, np.full(r.size, 7), cycles=32)
    assert got["counts_ok"] == ok and got["locked"] == ok
    assert got["counts_min"] == n.min() and got["counts_max"] == n.max()


def test_lock_window_codes_over_its_own_cycles():
    # codes[k] is the code over the cycle from reference edge k: the window of edges 8..40 holds the
    # codes 8..39; an excursion at code 8 (its first cycle) fails, at 7 (before) and 40 (the code
    # after its last edge) does not
    d = np.full(48, 100e-12)
    r, c = edges(d)
    for where, ok in ((8, 0), (39, 0), (7, 1), (40, 1)):
        codes = np.full(r.size, 500)
        codes[where] = 503
        got = m.lock_window(r, c, codes, cycles=32, end=40)
        assert got["code_ok"] == ok, where


def test_lock_window_code_spread_about_the_median_in_both_orders():
    # 118 .. 122 lie within +/-2 LSB of their median 120, whichever comes first; 3 LSB does not
    d = np.full(32, 100e-12)
    r, c = edges(d)
    for first in (122, 118):
        codes = np.full(r.size, 120)
        codes[0] = first
        codes[10] = 240 - first
        assert m.lock_window(r, c, codes, cycles=32)["code_ok"] == 1
    for dev in (3, -3):
        codes = np.full(r.size, 120)
        codes[12] += dev
        assert m.lock_window(r, c, codes, cycles=32)["code_ok"] == 0


@pytest.mark.parametrize("late_locked", [True, False])
def test_lock_window_is_the_last_cycles_not_the_first(late_locked):
    # 80 cycles: unlocked (phase drifting by 10 % of a period a cycle) in one half, locked in the other
    wander = 100e-12 + 0.1 * T_OUT * (np.arange(40) % 5)
    still = np.full(40, 100e-12)
    d = np.concatenate([wander, still] if late_locked else [still, wander])
    r, c = edges(d)
    got = m.lock_window(r, c, np.full(r.size, 9), cycles=32)
    assert got["locked"] == int(late_locked)
    # and a window that ends earlier looks at its own cycles
    early = m.lock_window(r, c, np.full(r.size, 9), cycles=32, end=36)
    assert early["locked"] == int(not late_locked)


def test_lock_window_bad_inputs_fail():
    r, c = edges(np.full(40, 100e-12))
    with pytest.raises(m.MeasureError):  # too few cycles
        m.lock_window(r[:20], c, np.zeros(20), cycles=32)
    with pytest.raises(m.MeasureError):  # one code short
        m.lock_window(r, c, np.zeros(r.size - 1), cycles=32)
    with pytest.raises(m.MeasureError):  # one code too many
        m.lock_window(r, c, np.zeros(r.size + 1), cycles=32)
    bad = c.copy(); bad[100] = np.nan
    with pytest.raises(m.MeasureError):
        m.lock_window(r, bad, np.zeros(r.size), cycles=32)
    codes = np.zeros(r.size); codes[30] = np.nan
    with pytest.raises(m.MeasureError):
        m.lock_window(r, c, codes, cycles=32)
    with pytest.raises(m.MeasureError):  # a window that would start before the run
        m.lock_window(r, c, np.zeros(r.size), cycles=32, end=20)


# ---------------------------------------------------------------- the whole criterion

def verdict_case(start_ui=0.3, code0=100, final=106, settle_at=10, n=60, step_end=None):
    """Phase starts start_ui off and is settled from cycle settle_at; the code from code0 reaches
    final at settle_at, then dithers final / final+1."""
    d = np.full(n, 100e-12)
    d[:settle_at] += start_ui * T_OUT * np.linspace(1, 0.5, settle_at)
    codes = np.full(n + 1, final) + (np.arange(n + 1) % 2)
    codes[:settle_at] = np.linspace(code0, final - 3, settle_at).round()
    r, c = edges(d)
    return r, c, codes


def test_lock_verdict_all_conditions_met():
    r, c, codes = verdict_case()
    v = m.lock_verdict(r, c, codes)
    assert v["locked"] == 1
    assert v["dac_start"] == 100 and v["start_phase_ui"] == pytest.approx(0.3, abs=1e-6)
    assert v["settle_index"] == 10


@pytest.mark.parametrize("code0, ok", [(102, 1), (103, 0), (111, 1), (110, 0)])
def test_lock_verdict_start_dac_at_least_4_lsb_either_side(code0, ok):
    # the window's median is 106.5: 102 and 111 are 4.5 LSB away, 103 and 110 3.5 LSB
    r, c, codes = verdict_case(code0=code0)
    codes[:10] = code0
    v = m.lock_verdict(r, c, codes)
    assert v["start_dac_ok"] == ok and v["locked"] == ok


@pytest.mark.parametrize("start_ui, ok", [(0.27, 1), (0.23, 0), (-0.27, 1), (-0.23, 0)])
def test_lock_verdict_start_phase_a_quarter_period_either_sign(start_ui, ok):
    r, c, codes = verdict_case(start_ui=start_ui)
    v = m.lock_verdict(r, c, codes)
    assert v["start_phase_ok"] == ok and v["locked"] == ok
    assert v["start_phase_ui"] == pytest.approx(start_ui, abs=1e-6)


@pytest.mark.parametrize("kind", ["code", "phase"])
def test_lock_verdict_settled_before_the_window(kind):
    # window: the last 32 of 60 cycles (first cycle 28). An excursion at cycle 23 (settled from 24,
    # 4 cycles before the window) passes, and one at 22; one at cycle 24 (settled from 25, one cycle
    # short of the margin) fails, and one at 25, while the window itself passes in all
    for where, ok in ((22, 1), (23, 1), (24, 0), (25, 0)):
        r, c, codes = verdict_case()
        if kind == "code":
            codes[where] = codes[where] + 5
        else:
            c = c.copy()
            c[16 * where:16 * (where + 1)] += 0.05 * T_OUT
        v = m.lock_verdict(r, c, codes)
        assert v["counts_ok"] == v["phase_ok"] == v["code_ok"] == 1
        assert v["settled_before_window"] == ok and v["locked"] == ok, (kind, where)


def test_lock_verdict_never_settled():
    r, c, codes = verdict_case(settle_at=59)
    v = m.lock_verdict(r, c, codes)
    assert v["locked"] == 0 and v["settled_before_window"] == 0


def test_phase_error_sign_and_wrap():
    r = np.arange(5) * 4e-9
    c = np.arange(100) * T_OUT + 20e-12
    # final delay 10 ps: the output is 10 ps late = +0.04 UI; and wraps into (-0.5, 0.5]
    ui = m.phase_error(r, c, T_OUT, 10e-12)
    assert ui[0] == pytest.approx(10e-12 / T_OUT, abs=1e-6)
    ui2 = m.phase_error(r, c, T_OUT, 20e-12 + 0.7 * T_OUT)
    assert ui2[0] == pytest.approx(0.3, abs=1e-6)


def test_settle_index_both_orders():
    # two excursions, large then small and small then large: the later one decides either way
    codes = np.full(8, 125)
    a = np.array([0.0, 0.25, 0.0, 0.0, 0.03, 0.0, 0.0, 0.0])
    b = np.array([0.0, 0.03, 0.0, 0.0, 0.25, 0.0, 0.0, 0.0])
    n16 = np.full(8, 16)
    assert m.settle_index(a, codes, 125, n16) == 5
    assert m.settle_index(b, codes, 125, n16) == 5
    for dev in (+3, -3):
        c = codes.copy(); c[6] += dev
        assert m.settle_index(np.zeros(8), c, 125, n16) == 7
    with pytest.raises(m.MeasureError):
        m.settle_index(np.array([0.0, 0.3]), np.array([1, 1]), 1, np.full(2, 16))


# ---------------------------------------------------------------- power, spur, positions

def test_mean_power_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    i = 1e-3 + 1e-3 * np.sin(2 * np.pi * 4e9 * t)
    p = m.mean_power(t, np.full(t.size, 0.7), i, 0, 1e-9)
    assert p == pytest.approx(0.7e-3, rel=1e-3, abs=0)
    assert m.mean_power(t, np.full(t.size, 0.7), 2 * i, 0, 1e-9) == pytest.approx(1.4e-3, rel=1e-3, abs=0)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, np.full(t.size, 0.7), i, 0, 2e-9)


@pytest.mark.parametrize("before, after", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_mean_power_only_its_window(before, after):
    # a current step at the window's start, up or down: only the window's current counts
    t = np.array([0, 10e-9 - 1e-13, 10e-9 + 1e-13, 30e-9])
    i = np.array([before, before, after, after])
    assert m.mean_power(t, np.full(4, 0.7), i, 10e-9, 30e-9) == pytest.approx(0.7 * after, rel=1e-4, abs=0)
    assert m.mean_power(t, np.full(4, 0.7), i, 0, 10e-9 - 1e-13) == pytest.approx(0.7 * before, rel=1e-4, abs=0)


def test_spur_known_answer():
    # a carrier phase-modulated at f_ref: sideband ratio J1(b)/J0(b) ~ b/2 on each side
    t = np.arange(0, 64 / F_REF, 0.25e-12)
    for beta_pm in (0.02, 0.04):
        x = np.sin(2 * np.pi * 16 * F_REF * t + beta_pm * np.sin(2 * np.pi * F_REF * t))
        want = 20 * math.log10(beta_pm / 2)
        lines = m.spur_lines(t, x, 0.0, t[-1], F_REF)
        assert lines[(1, -1)] == pytest.approx(want, abs=0.2)
        assert lines[(1, 1)] == pytest.approx(want, abs=0.2)
        assert lines[(2, 1)] < want - 20
        assert m.spur_dbc(t, x, 0.0, t[-1], F_REF) == pytest.approx(want, abs=0.2)
    clean = np.sin(2 * np.pi * 16 * F_REF * t)
    assert m.spur_dbc(t, clean, 0.0, t[-1], F_REF) < -80


def test_spur_lines_each_side_and_order():
    # one line at carrier + 3 fref, another at carrier - 5 fref, unequal, in both orders
    t = np.arange(0, 64 / F_REF, 0.25e-12)
    wc, wr = 2 * np.pi * 16 * F_REF, 2 * np.pi * F_REF
    for up, down in ((0.05, 0.01), (0.01, 0.05)):
        x = np.sin(wc * t) + up * np.sin((wc + 3 * wr) * t) + down * np.sin((wc - 5 * wr) * t)
        lines = m.spur_lines(t, x, 0.0, t[-1], F_REF)
        assert len(lines) == 16
        assert lines[(3, 1)] == pytest.approx(20 * math.log10(up), abs=0.1)
        assert lines[(5, -1)] == pytest.approx(20 * math.log10(down), abs=0.1)
        assert m.spur_dbc(t, x, 0.0, t[-1], F_REF) == pytest.approx(20 * math.log10(0.05), abs=0.1)


def test_spur_only_its_window():
    # a strong spur before t0 and none after; and the reverse
    t = np.arange(0, 96 / F_REF, 0.25e-12)
    wc, wr = 2 * np.pi * 16 * F_REF, 2 * np.pi * F_REF
    t0 = 32 / F_REF
    dirty = np.sin(wc * t) + 0.1 * np.sin((wc + wr) * t)
    clean = np.sin(wc * t)
    x = np.where(t < t0, dirty, clean)
    assert m.spur_dbc(t, x, t0, t[-1], F_REF) < -60
    y = np.where(t < t0, clean, dirty)
    assert m.spur_dbc(t, y, t0, t[-1], F_REF) == pytest.approx(-20, abs=0.2)
    # a window that ends before the spur starts
    assert m.spur_dbc(t, y, 0.0, t0, F_REF) < -60
    with pytest.raises(m.MeasureError):
        m.spur_dbc(t, x, t0, t0 + 2 / F_REF, F_REF)


def test_position_periods_show_the_pulled_edge():
    r = lw.ref_edges(step_ps=0.0, cycles=12)
    rise, _ = lw.clk_edges(r, np.zeros(r.size), pull_ps=2.0)
    p = m.position_periods(r[2:10], rise) * 1e12
    want = np.full(16, T_OUT * 1e12)
    want[3] += 2.0
    want[4] -= 2.0
    assert p == pytest.approx(want, abs=1e-3)
    rise_r, _ = lw.clk_edges(r, np.zeros(r.size), pull_ps=-2.0)
    p_r = m.position_periods(r[2:10], rise_r) * 1e12
    assert p_r[3] == pytest.approx(T_OUT * 1e12 - 2.0, abs=1e-3) and p_r[4] == pytest.approx(T_OUT * 1e12 + 2.0, abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.position_periods(r[2:10], rise[::2])


# ---------------------------------------------------------------- the step

def test_step_response_known_answer_both_signs():
    for step in (25e-12, -25e-12):
        refs = lw.ref_edges(step_ps=step * 1e12, cycles=60)
        e = lw.timing_errors(step_ps=step * 1e12, cycles=60)
        rise, _ = lw.clk_edges(refs, e, pull_ps=0.0)
        resp = m.step_response(refs, rise, lw.STEP_CYCLE, lw.DELAY, T_OUT)
        want = -step * 1e12 * 0.5 ** np.arange(resp.size)
        assert resp == pytest.approx(want, abs=1e-3)
        assert m.settled_after(resp, 5.0) == 3


def test_settled_after_fails_when_it_ends_unsettled():
    with pytest.raises(m.MeasureError):
        m.settled_after(np.array([-25, -12, -6, -3, -1, 6.0]), 5.0)
    assert m.settled_after(np.array([-25, 6, 1, 0, 0, 0.0]), 5.0) == 2


def test_step_error_pct_known_answers():
    k = np.arange(12)
    tr = -25 * 0.5 ** k
    assert m.step_error_pct(tr, tr, 25) == 0
    # the model 20 % of the step off at one cycle, early or late in the response, above or below
    for where in (1, 9):
        for sign in (1, -1):
            model = tr.copy()
            model[where] += sign * 5
            assert m.step_error_pct(tr, model, 25) == pytest.approx(20, rel=1e-6, abs=0)
            assert m.step_error_pct(model, tr, -25) == pytest.approx(20, rel=1e-6, abs=0)
    # two differences, larger first or later: the larger decides
    a = tr.copy(); a[2] += 2.5; a[7] -= 7.5
    b = tr.copy(); b[2] += 7.5; b[7] -= 2.5
    assert m.step_error_pct(tr, a, 25) == pytest.approx(30, rel=1e-6, abs=0)
    assert m.step_error_pct(tr, b, 25) == pytest.approx(30, rel=1e-6, abs=0)
    # a longer model response: compared over the common cycles
    assert m.step_error_pct(tr, np.concatenate([tr, [100.0]]), 25) == 0


def test_step_error_pct_bad_inputs_fail():
    tr = np.array([-25.0, -12.5, -6.0])
    for args in ((tr, np.array([]), 25), (tr, np.array([1.0]), 25), (tr, tr, 0),
                 (tr, np.array([-25, np.nan, 0]), 25), (tr, tr, float("nan"))):
        with pytest.raises(m.MeasureError):
            m.step_error_pct(*args)


def test_parse_step_lines_good_and_bad():
    text = "0 -25.0\n1 -12.5\nstep_settled_cycles = 2\n2 -6.25\nstep_lock = 1\n"
    assert list(m.parse_step_lines(text)) == [-25.0, -12.5, -6.25]
    for bad in ("", "step_lock = 1\n", "0 -25\n2 -6\n", "1 -25\n", "0 -25\n1 x\n", "0 -25\n1 nan\n"):
        with pytest.raises(m.MeasureError):
            m.parse_step_lines(bad)
    # a model response against a transistor one, through the comparison
    tr = np.array([-25.0, -12.5, -6.0])
    assert m.step_error_pct(tr, m.parse_step_lines("0 -25\n1 -10\n2 -6\n"), 25) == pytest.approx(10, rel=1e-6, abs=0)


# ---------------------------------------------------------------- the whole measurement

def run_file(tmp_path, name="w.txt", **kw):
    path = tmp_path / name
    info = lw.write_run(path, **kw)
    return path, info


def test_measure_loop_whole_run_known_answer(tmp_path):
    path, _ = run_file(tmp_path)
    f, trace = m.measure_loop(path, lw.VDD, lw.FREF, lw.ND, step_ps=lw.STEP_PS)
    assert f["locked"] == 1 and f["done"] == 1
    for key in ("counts_ok", "phase_ok", "code_ok", "start_dac_ok", "start_phase_ok", "settled_before_window"):
        assert f[key] == 1, key
    assert f["window_first_cycle"] == lw.WINDOW_FIRST
    assert f["dac_start"] == 100 and f["dac_final"] == 106.5
    assert f["start_phase_ui"] == pytest.approx(0.3, abs=0.002)
    assert f["settle_cycles"] == 10
    assert f["power_mw"] == pytest.approx(0.7, rel=1e-3, abs=0)
    assert f["period_pos03_ps"] == pytest.approx(T_OUT * 1e12 + 2, abs=0.01)
    assert f["period_pos04_ps"] == pytest.approx(T_OUT * 1e12 - 2, abs=0.01)
    assert f["period_pos05_ps"] == pytest.approx(T_OUT * 1e12, abs=0.01)
    assert f["spur_dbc"] == max(f[f"spur_{s}{k}_dbc"] for s in "mp" for k in range(1, 9))
    assert f["step_measured_ps"] == pytest.approx(25, abs=0.01)
    resp = trace["step"]["phase_ps"]
    assert resp[0] == pytest.approx(-25, abs=0.01) and resp[1] == pytest.approx(-12.5, abs=0.01)
    assert f["step_settle_cycles"] == 3


def test_measure_loop_column_order_does_not_matter(tmp_path):
    path, _ = run_file(tmp_path)
    names = (tmp_path / "w.txt").read_text().split("\n", 1)[0].split()[1:]
    other, _ = run_file(tmp_path, name="o.txt", order=list(reversed(names)))
    a, _ = m.measure_loop(path, lw.VDD, lw.FREF, lw.ND)
    b, _ = m.measure_loop(other, lw.VDD, lw.FREF, lw.ND)
    assert a == b


def test_measure_loop_swapped_ref_and_clk_is_not_locked(tmp_path):
    path, _ = run_file(tmp_path, swap_ref_clk=True)
    try:
        f, _ = m.measure_loop(path, lw.VDD, lw.FREF, lw.ND)
    except m.MeasureError:
        return
    assert f["locked"] == 0


def test_measure_loop_reads_rising_edges_of_clk_i(tmp_path):
    # falling edges that wobble by +/-20 ps do not matter; the same clock inverted (the wobbling
    # edges now rising) is not locked
    path, _ = run_file(tmp_path, fall_wobble_ps=20.0)
    f, _ = m.measure_loop(path, lw.VDD, lw.FREF, lw.ND)
    assert f["locked"] == 1
    inv, _ = run_file(tmp_path, name="i.txt", fall_wobble_ps=20.0, invert_clk=True)
    g, _ = m.measure_loop(inv, lw.VDD, lw.FREF, lw.ND)
    assert g["phase_ok"] == 0 and g["locked"] == 0


def test_measure_loop_start_too_close_is_not_locked(tmp_path):
    path, _ = run_file(tmp_path, start_ui=0.2)
    f, _ = m.measure_loop(path, lw.VDD, lw.FREF, lw.ND)
    assert f["start_phase_ok"] == 0 and f["locked"] == 0
    near, _ = run_file(tmp_path, name="n.txt", code0=103)
    g, _ = m.measure_loop(near, lw.VDD, lw.FREF, lw.ND)
    assert g["start_dac_ok"] == 0 and g["locked"] == 0


def test_measure_loop_without_step_takes_the_last_cycles(tmp_path):
    path, _ = run_file(tmp_path, with_step=False)
    f, trace = m.measure_loop(path, lw.VDD, lw.FREF, lw.ND)
    assert "step" not in trace and "step_ps" not in f
    assert f["window_first_cycle"] == lw.CYCLES - 32 and f["locked"] == 1


def test_measure_loop_wrong_step_fails(tmp_path):
    path, _ = run_file(tmp_path)
    with pytest.raises(m.MeasureError):
        m.measure_loop(path, lw.VDD, lw.FREF, lw.ND, step_ps=-25.0)


def test_measure_loop_bad_files_fail(tmp_path):
    nan, _ = run_file(tmp_path, name="nan.txt", nan_at=500)
    with pytest.raises(m.MeasureError):
        m.measure_loop(nan, lw.VDD, lw.FREF, lw.ND)
    short, _ = run_file(tmp_path, name="short.txt", cycles=20, with_step=False)
    with pytest.raises(m.MeasureError):
        m.measure_loop(short, lw.VDD, lw.FREF, lw.ND)
    path, _ = run_file(tmp_path)
    with pytest.raises(m.MeasureError):  # a DAC bit the file does not hold
        m.measure_loop(path, lw.VDD, lw.FREF, lw.ND + 1)
    with pytest.raises(m.MeasureError):
        m.measure_loop(tmp_path / "none.txt", lw.VDD, lw.FREF, lw.ND)


def test_read_wrdata_good_missing_and_garbled(tmp_path):
    good = tmp_path / "w.txt"
    good.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.2 0.3\n 2e-12 0.3 0.4\n")
    w = m.read_wrdata(good)
    assert list(w) == ["time", "v(a)", "v(b)"] and w["v(b)"][2] == 0.4
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.txt")
    for name, text in (("bad", " time v(a)\n 0 0.1\n 1e-12 x\n 2e-12 0.3\n"),
                       ("ragged", " time v(a)\n 0 0.1\n 1e-12\n 2e-12 0.3\n"),
                       ("nan", " time v(a)\n 0 0.1\n 1e-12 nan\n 2e-12 0.3\n"),
                       ("back", " time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n"),
                       ("twice", " time v(a) v(a)\n 0 0.1 0.1\n 1e-12 0.2 0.2\n 2e-12 0.3 0.3\n"),
                       ("notime", " v(a) time\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n")):
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_wrdata(path)
    dup = tmp_path / "dup.txt"
    dup.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.25\n 2e-12 0.3\n")
    assert list(m.read_wrdata(dup)["v(a)"]) == [0.1, 0.25, 0.3]


@pytest.mark.parametrize("text", [" time v(a)\n 0 0.1\n",                        # one row
                                  " time v(a)\n 0 0.1\n\n",                      # one row and a blank line
                                  " time v(a)\n\n 0 0.1\n   \n",
                                  " time v(a)\n 1e-12 0.1\n 1e-12 0.2\n",         # one time point twice
                                  " time v(a)\n"])
def test_read_wrdata_one_row_fails(tmp_path, text):
    path = tmp_path / "one.txt"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(path)


def test_read_wrdata_two_rows_with_blank_lines():
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        path = Path(d) / "two.txt"
        path.write_text(" time v(a)\n\n 0 0.1\n\n 1e-12 0.2\n\n")
        assert list(m.read_wrdata(path)["v(a)"]) == [0.1, 0.2]


# ---------------------------------------------------------------- the first reference edge's place

def test_first_edge_for_phase_known_answer():
    period = 250e-12
    edges = 1e-9 + 37e-12 + period * np.arange(80)  # a steady ring: edges at 1.037 ns + n T
    lock = 60e-12
    t, T = m.first_edge_for_phase(edges, 5e-9, 20e-9, lock, period, target_ui=0.5)
    assert T == pytest.approx(period, rel=1e-9, abs=0)
    assert t >= 20e-9 and t < 20e-9 + period
    # the next ring edge after t comes lock + T/2 later (mod T)
    nxt = 1e-9 + 37e-12 + period * np.ceil((t - 1.037e-9) / period)
    assert (nxt - t) % period == pytest.approx((lock + 0.5 * period) % period, abs=1e-15)
    # a quarter instead of a half: the edge moves by a quarter period
    t2, _ = m.first_edge_for_phase(edges, 5e-9, 20e-9, lock, period, target_ui=0.25)
    assert ((t - t2) % period) == pytest.approx(0.75 * period, abs=1e-15) or \
        ((t2 - t) % period) == pytest.approx(0.25 * period, abs=1e-15)


def test_first_edge_for_phase_bad_inputs():
    period = 250e-12
    edges = 1e-9 + period * np.arange(40)
    with pytest.raises(m.MeasureError):
        m.first_edge_for_phase(edges, 9.5e-9, 20e-9, 60e-12, period)  # too few edges after t_fit
    with pytest.raises(m.MeasureError):
        m.first_edge_for_phase(edges, 1e-9, 20e-9, 60e-12, 2 * period)  # a period far off
    wobbly = edges + np.where(np.arange(40) % 2, 10e-12, 0)
    with pytest.raises(m.MeasureError):
        m.first_edge_for_phase(wobbly, 1e-9, 20e-9, 60e-12, period)  # not steady
    with pytest.raises(m.MeasureError):
        m.first_edge_for_phase(edges, 1e-9, float("nan"), 60e-12, period)


# ---------------------------------------------------------------- slips, the start's distance, unwrapping

def ring_edges(late_ui, n=16):
    """Reference edges k T_REF (one a value of late_ui) and the rising clk_i edges of a ring whose
    lateness against the reference is late_ui[k] output periods at reference edge k, linear in
    between (and for one more cycle after the last edge, held): the ring's phase is continuous, so
    a change of one UI within a cycle is a whole period slipped (one clk_i edge fewer, or more)."""
    late = np.append(np.asarray(late_ui, float), late_ui[-1])
    ref = np.arange(late.size) * T_REF
    clk = []
    for k in range(late.size - 1):
        slope = 1 - (late[k + 1] - late[k]) / n  # the ring's frequency in the cycle, over n fref
        phi0 = n * k - late[k]                   # the ring's phase (cycles) at reference edge k
        j = np.arange(np.ceil(phi0), np.ceil(phi0 + n * slope))
        clk.extend(ref[k] + (j - phi0) / slope * T_OUT)
    return ref[:-1], np.array(clk)


def late_trace(start_ui, final_ui=0.4, settle_at=10, n=60, slips=()):
    """Lateness (UI) a reference edge: start_ui at edges 0 and 1 (so that the first cycle runs at
    16 fref and the first delay reads the start exactly), linear to final_ui at settle_at, then
    final_ui; each (k, s) of slips adds s whole periods over cycle k (from edge k + 1 on)."""
    late = np.full(n + 1, float(final_ui))
    late[0] = start_ui
    late[1:settle_at] = np.linspace(start_ui, final_ui, settle_at - 1, endpoint=False)
    for k, s in slips:
        late[k + 1:] += s
    return late


def slip_codes(n=60, settle_at=10):
    codes = np.full(n + 1, 106) + (np.arange(n + 1) % 2)
    codes[:settle_at] = 100
    return codes


def test_ring_edges_helper_counts_a_slip():
    ref, clk = ring_edges(late_trace(0.4, slips=((20, 1), (40, -1))))
    counts = m.counts_per_cycle(ref, clk)
    assert counts[20] == 15 and counts[40] == 17
    assert np.all(np.delete(counts, [20, 40]) == 16)


def test_settle_index_clean_settling_known_answer():
    phase = np.array([0.3, 0.1, 0.01, 0.0, -0.01, 0.0, 0.0, 0.0])
    assert m.settle_index(phase, np.full(8, 7), 7, np.full(8, 16)) == 2


@pytest.mark.parametrize("slips, want", [({5: 15}, 6), ({5: 17}, 6), ({2: 15, 5: 17}, 6),
                                         ({2: 17, 5: 15}, 6), ({5: 15, 2: 17}, 6)])
def test_settle_index_a_whole_period_slip_inside_the_phase_margin_is_not_settled(slips, want):
    # the phase (modulo a period) and the code never leave their margins; a cycle of 15 or 17 edges
    # is a slip all the same, and the later of two decides
    counts = np.full(8, 16)
    for k, c in slips.items():
        counts[k] = c
    assert m.settle_index(np.zeros(8), np.full(8, 7), 7, counts) == want
    assert m.settle_index(np.zeros(8), np.full(8, 7), 7, np.full(8, 16)) == 0


def test_settle_index_missing_or_garbled_counts_fail():
    phase, codes = np.zeros(8), np.full(8, 7)
    for counts in (None, np.full(7, 16), np.full(8, 16.5), np.array([16] * 7 + [np.nan]), np.full((2, 8), 16)):
        with pytest.raises(m.MeasureError):
            m.settle_index(phase, codes, 7, counts)
    slip_last = np.full(8, 16); slip_last[7] = 17
    with pytest.raises(m.MeasureError):  # a slip in the last cycle judged: the run ends unsettled
        m.settle_index(phase, codes, 7, slip_last)
    # a cycle beyond `end` is not judged, and the counts may then stop there
    assert m.settle_index(phase, codes, 7, slip_last, end=7) == 0
    assert m.settle_index(phase, codes, 7, np.full(5, 16), end=5) == 0


@pytest.mark.parametrize("where, ok", [(19, 1), (23, 1), (24, 0), (26, 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_verdict_a_slip_before_the_window_inside_the_phase_margin(where, ok, sign):
    # window: edges 28..60. A whole period slipped over cycle `where` leaves every phase (modulo a
    # period) and code inside its margin; settled from where + 1, which must be at most 24 (4 before 28)
    ref, clk = ring_edges(late_trace(0.7, slips=((where, sign),)))
    v = m.lock_verdict(ref, clk, slip_codes())
    assert v["counts_ok"] == v["phase_ok"] == v["code_ok"] == 1
    assert v["settle_index"] == where + 1
    assert v["settled_before_window"] == ok and v["locked"] == ok
    # the start against the lock point reached, a whole period away from where it would be without
    assert v["start_phase_ui"] == pytest.approx(0.3 - sign, abs=1e-6)


@pytest.mark.parametrize("start, final, want, ok", [
    (0.7, 0.4, 0.3, 1),     # late
    (0.1, 0.4, -0.3, 1),    # early
    (0.6, 0.4, 0.2, 0),     # 0.2 UI late: too close
    (0.2, 0.4, -0.2, 0),    # 0.2 UI early: too close
    (0.7, 0.9, -0.2, 0),    # 0.3 late of one lock point, settled at the other one, 0.2 away
    (0.1, 0.9, -0.8, 1),    # 0.3 early of that point, settled at the other one, 0.8 away (not 0.2)
    (0.95, 0.4, 0.55, 1),   # more than half a period: not wrapped to -0.45
    (1.3, 0.4, 0.9, 1),     # the ring's delay wraps at the clk_i edge on the way (0.9, not -0.1)
])
def test_lock_verdict_start_phase_against_the_lock_point_reached(start, final, want, ok):
    ref, clk = ring_edges(late_trace(start, final_ui=final))
    v = m.lock_verdict(ref, clk, slip_codes())
    assert v["start_phase_ui"] == pytest.approx(want, abs=1e-6)
    assert v["start_phase_ok"] == ok
    assert v["settled_before_window"] == 1 and v["counts_ok"] == 1 and v["locked"] == ok


def test_output_phase_unwrapped_known_answers():
    # the lateness is read back through a delay wrap (0.95 -> 1.05 UI: delays 0.95 then 0.05 T_out,
    # no slip) and through slips of either sign (15 and 17 edges)
    late = late_trace(0.3, final_ui=1.05, settle_at=10, slips=((30, 1), (45, -2)))
    ref, clk = ring_edges(late)
    track = m.output_phase_unwrapped(ref, clk, T_OUT)
    # a delay reads the lateness exactly where the ring runs at 16 fref in the cycle after the edge
    steady = np.nonzero(np.diff(np.append(late, late[-1])) == 0)[0]
    assert steady.size > 40 and 0 in steady and 9 not in steady
    assert track[steady] == pytest.approx(late[steady] - np.floor(late[0]), abs=1e-9)
    assert m.output_phase_unwrapped(ref, clk, T_OUT, upto=5)[0] == pytest.approx(late[0], abs=1e-9)
    assert m.output_phase_unwrapped(ref, clk, T_OUT, upto=5).size == 6
    for args in ((ref, clk[:-40], T_OUT), (ref, clk, 0.0), (ref[::-1], clk, T_OUT), (ref, clk, T_OUT, 16, 61)):
        with pytest.raises(m.MeasureError):
            m.output_phase_unwrapped(*args)
    bad = clk.copy(); bad[3] = np.nan
    with pytest.raises(m.MeasureError):
        m.output_phase_unwrapped(ref, bad, T_OUT)


def test_unwrap_delays_known_answer_without_a_wrap():
    d, med = m.unwrap_delays(np.array([10.0, 12.0, 11.0]) * 1e-12, T_OUT)
    assert d * 1e12 == pytest.approx([10.0, 12.0, 11.0], abs=1e-9) and med * 1e12 == pytest.approx(11.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_unwrap_delays_wrap_at_zero(order):
    # most delays just after a clk_i edge, one just before the next: that one is -1 ps, not 249
    raw = np.array([1.0, 2.0, 249.0, 1.5, 2.5])[::order]
    d, med = m.unwrap_delays(raw * 1e-12, T_OUT)
    assert d * 1e12 == pytest.approx(np.array([1.0, 2.0, -1.0, 1.5, 2.5])[::order], abs=1e-9)
    assert med * 1e12 == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_unwrap_delays_wrap_at_t_out(order):
    # most delays just before a clk_i edge, one just after it: that one is 251 ps, not 1
    raw = np.array([248.0, 249.0, 1.0, 248.5, 247.5])[::order]
    d, med = m.unwrap_delays(raw * 1e-12, T_OUT)
    assert d * 1e12 == pytest.approx(np.array([248.0, 249.0, 251.0, 248.5, 247.5])[::order], abs=1e-9)
    assert med * 1e12 == pytest.approx(248.5, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_unwrap_delays_as_many_each_side_of_the_edge(order):
    # half the delays 0.3 ps after a clk_i edge, half 0.4 ps before it: the phase moved 0.7 ps,
    # and the median lies 0.05 ps before the edge (249.95 ps, in [0, t_out)), not half a period away
    raw = np.array([0.3, 249.6] * 8)[::order]
    d, med = m.unwrap_delays(raw * 1e-12, T_OUT)
    assert d * 1e12 == pytest.approx(np.array([250.3, 249.6] * 8)[::order], abs=1e-9)
    assert med * 1e12 == pytest.approx(249.95, abs=1e-9) and np.ptp(d) * 1e12 == pytest.approx(0.7, abs=1e-9)
    # and through the lock window: the phase moved 0.7 ps (0.28 %); a ring whose edge jitters across
    # the reference edge puts that edge in one cycle or the next (17 and 15 edges), so the counts fail
    ref = np.arange(33) * T_REF
    clk = np.concatenate([ref[k] + raw[k % 16] * 1e-12 + np.arange(16) * T_OUT - (T_OUT if raw[k % 16] > 100 else 0)
                          for k in range(33)])
    clk = clk[clk >= 0]
    got = m.lock_window(ref, clk, np.full(33, 7), cycles=32)
    assert got["phase_pp_pct"] == pytest.approx(100 * 0.7e-12 / T_OUT, abs=1e-6)
    assert got["phase_ok"] == 1 and got["counts_ok"] == 0


@pytest.mark.parametrize("centre", [62.5, 187.5])
def test_unwrap_delays_away_from_the_edge_are_kept(centre):
    # delays spread 40 ps about a quarter (and three quarters) of the period: nothing wraps
    raw = centre + np.array([-20.0, 5.0, 20.0, -7.5, 0.0])
    d, med = m.unwrap_delays(raw * 1e-12, T_OUT)
    assert d * 1e12 == pytest.approx(raw, rel=0, abs=1e-9) and med * 1e12 == pytest.approx(centre, rel=0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_unwrap_delays_a_drift_through_the_edge_either_way(order):
    # the phase moves 5 ps a cycle through a clk_i edge, later (order 1) or earlier (-1): the
    # delays run on through it, 20 ps peak to peak, their median on the edge (0)
    raw = np.array([240.0, 245.0, 0.0, 5.0, 10.0])[::order]
    d, med = m.unwrap_delays(raw * 1e-12, T_OUT)
    assert d * 1e12 == pytest.approx(np.array([-10.0, -5.0, 0.0, 5.0, 10.0])[::order], rel=0, abs=1e-9)
    assert med == pytest.approx(0.0, abs=1e-21) and np.ptp(d) * 1e12 == pytest.approx(20.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("periods", [-2, -1, 1, 3])
def test_unwrap_delays_whole_periods_off_are_brought_back(periods):
    # the same delays whole periods later or earlier (either sign): the result in [0, t_out), the
    # spacings kept to the last digit
    raw = np.array([100.0, 103.0, 98.0, 101.5])
    d, med = m.unwrap_delays((raw + periods * 250.0) * 1e-12, T_OUT)
    assert d * 1e12 == pytest.approx(raw, rel=0, abs=1e-9) and med * 1e12 == pytest.approx(100.75, rel=0, abs=1e-9)


def test_unwrap_delays_bad_inputs_fail():
    for delays, t_out in ((np.array([]), T_OUT), (np.array([1e-12, np.nan]), T_OUT), (np.array([1e-12]), 0.0),
                          (np.array([1e-12]), -T_OUT), (np.array([1e-12]), float("nan"))):
        with pytest.raises(m.MeasureError):
            m.unwrap_delays(delays, t_out)


def test_first_decisions_known_answer():
    # reference edges every 4 ns from 1 ns; bb high over the first two cycles, low over the third,
    # high over the fourth: the pulses at edges 0 .. 3 read 1 1 0 1 (sampled 0.1 ns before edges 1 .. 4)
    t = np.linspace(0, 20e-9, 20001)
    ref = 1e-9 + 4e-9 * np.arange(5)
    bb = np.where((t > 9.2e-9) & (t < 13.2e-9), 0.0, 0.7)
    assert m.first_decisions(t, bb, ref, 0.7, 4) == [1, 1, 0, 1]
    # the other way round (bb low but in the third cycle): 0 0 1 0
    assert m.first_decisions(t, 0.7 - bb, ref, 0.7, 4) == [0, 0, 1, 0]
    # fewer decisions
    assert m.first_decisions(t, bb, ref, 0.7, 2) == [1, 1]


def test_first_decisions_garbled_or_short_fails():
    t = np.linspace(0, 20e-9, 20001)
    ref = 1e-9 + 4e-9 * np.arange(5)
    with pytest.raises(m.MeasureError):
        m.first_decisions(t, np.full_like(t, 0.35), ref, 0.7, 4)  # between the rails
    with pytest.raises(m.MeasureError):
        m.first_decisions(t, np.full_like(t, 0.7), ref[:3], 0.7, 4)  # too few edges
    with pytest.raises(m.MeasureError):
        m.first_decisions(t[:5000], np.full(5000, 0.7), ref, 0.7, 4)  # instants past the run
    with pytest.raises(m.MeasureError):
        m.first_decisions(t, np.full_like(t, np.nan), ref, 0.7, 4)
