"""Tests of what the model agreement's comparison covers (benches/step_model.py settled_from and
coverage: it runs until both responses have settled within 5 % of the step) and of the step plot's
input check (benches/plot_step.py curves), on synthetic responses with known answers, in ps. No
ngspice and no model run."""
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import plot_step  # noqa: E402
import step_model as sm  # noqa: E402

S = 25.0  # ps: 5 % of it is 1.25 ps


def decay(ratio, n, step=S):
    """-S ratio^k, k = 0 .. n - 1 (ps)."""
    return -step * ratio ** np.arange(n)


def test_settled_from_known_answers():
    # 25 * 0.7^k <= 1.25 from k = 9 (0.7^8 = 0.0576 > 0.05, 0.7^9 = 0.0404)
    assert sm.settled_from(decay(0.7, 12), S) == 9
    # twice as fast a decay: 0.49^k <= 0.05 from k = 5 (0.49^4 = 0.0576, 0.49^5 = 0.0282)
    assert sm.settled_from(decay(0.49, 12), S) == 5
    # a response inside from the start, and one that leaves the band once late on
    assert sm.settled_from(np.full(6, 0.5), S) == 0
    r = np.full(10, 0.5)
    r[6] = -1.3
    assert sm.settled_from(r, S) == 7
    # the sign of the step does not matter, the band is 5 % of |S|
    assert sm.settled_from(-decay(0.7, 12), -S) == 9


def test_settled_from_needs_its_tail_inside():
    r = decay(0.7, 10)  # k = 9 is the first inside: one value in the band at the end
    assert sm.settled_from(r, S, tail=1) == 9
    assert sm.settled_from(r, S, tail=2) is None
    assert sm.settled_from(decay(0.7, 8), S) is None  # ends outside


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_settled_from_rejects_garbled_input(bad):
    with pytest.raises(sm.StepModelError):
        sm.settled_from(bad, S)


def test_settled_from_rejects_a_zero_step():
    with pytest.raises(sm.StepModelError):
        sm.settled_from(decay(0.7, 12), 0.0)


def test_coverage_known_answers_in_both_orders():
    fast, slow = decay(0.5, 40), decay(0.7, 40)
    # transistors k = 0 .. 11: 0.7 settles at 9 (two of its last values inside), 0.5 at 5
    assert sm.coverage(slow[:12], fast, S) == (9, 5)
    assert sm.coverage(fast[:12], slow, S) == (5, 9)


def test_coverage_fails_when_the_transistors_stop_before_the_model_settles():
    fast, slow = decay(0.5, 40), decay(0.7, 40)
    assert sm.coverage(fast[:10], slow, S) == (5, 9)  # k = 0 .. 9 reaches the model's k = 9
    with pytest.raises(sm.StepModelError, match="model settles"):
        sm.coverage(fast[:9], slow, S)


def test_coverage_fails_when_the_transistors_have_not_settled():
    with pytest.raises(sm.StepModelError, match="not settled"):
        sm.coverage(decay(0.7, 10), decay(0.5, 40), S)  # only its last value inside
    with pytest.raises(sm.StepModelError, match="not settled"):
        sm.coverage(decay(0.7, 7), decay(0.5, 40), S)  # the window the comparison had before


def test_coverage_fails_when_the_model_ends_outside():
    with pytest.raises(sm.StepModelError, match="model"):
        sm.coverage(decay(0.5, 12), decay(0.95, 30), S)


def test_compare_cases_reports_what_it_covers():
    beta = 0.3
    pre = -S * (1 - beta) ** np.arange(60)
    transistor = sm.at_probe(pre, 1.0)[:14]
    figures = {"probe_clk_i": {"fraction": 1.0, "read_delay_ps": [100.0]},
               "probe_clk_ib": {"fraction": 1.0, "read_delay_ps": [225.0]}}
    got = sm.compare_cases(transistor, pre, pre, S, figures, 100.0, 250.0)
    assert got["step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert got["compare_cycles"] == 14
    # read at fraction 1 the model is pre[k + 1] = -S 0.7^(k + 1): inside from k + 1 = 9, k = 8
    assert (got["settled_k_transistor"], got["settled_k_model"]) == (8, 8)
    with pytest.raises(sm.StepModelError):
        sm.compare_cases(transistor[:8], pre, pre, S, figures, 100.0, 250.0)


def test_plot_step_curves_checks_its_input():
    trace = {"step": {"step_ps": S, "phase_ps": [-20.0, -10.0, -1.0], "model_phase_ps": [-21.0, -9.0, -0.5]},
             "figures": {"step_error_pct": 4.0}}
    k, a, b, s, f = plot_step.curves(trace)
    assert k == [0, 1, 2] and a[1] == -10.0 and b[1] == -9.0 and s == S and f["step_error_pct"] == 4.0
    with pytest.raises(SystemExit):
        plot_step.curves({"step": {"step_ps": S, "phase_ps": [-20.0, -10.0]}})  # no model response
    with pytest.raises(SystemExit):
        plot_step.curves({"step": {"step_ps": S, "phase_ps": [-20.0, -10.0], "model_phase_ps": [-20.0]}})
    with pytest.raises(SystemExit):
        plot_step.curves({})


def test_coverage_widens_the_transistors_band_by_the_loops_own_wander():
    settles_high = np.concatenate([decay(0.5, 8), np.full(4, 1.4)])  # back into a limit cycle 1.4 ps off
    model = decay(0.5, 40)
    with pytest.raises(sm.StepModelError, match="not settled"):
        sm.coverage(settles_high, model, S)  # 1.4 ps > 5 % of 25 ps
    with pytest.raises(sm.StepModelError, match="not settled"):
        sm.coverage(settles_high, model, S, wander_ps=1.0)  # 1.25 x 1.0 = 1.25 ps < 1.4
    assert sm.coverage(settles_high, model, S, wander_ps=1.2) == (5, 5)  # 1.5 ps band: inside from k = 5
    with pytest.raises(sm.StepModelError):
        sm.coverage(settles_high, model, S, wander_ps=float("nan"))
    with pytest.raises(sm.StepModelError):
        sm.coverage(settles_high, model, S, wander_ps=-1.0)


def test_lock_window_reports_its_wander_in_both_orders():
    import measure as m
    t_ref, t_out = 4e-9, 250e-12
    ref = np.arange(34) * t_ref
    for sign in (1, -1):
        delays = np.full(33, 100e-12)
        delays[10] = 100e-12 + sign * 3e-12  # one cycle 3 ps off the median, late or early
        clk = np.sort(np.concatenate([r + d + np.arange(16) * t_out for r, d in zip(ref[:-1], delays)]
                                     + [[ref[-1] + 100e-12]]))
        lock = m.lock_window(ref, clk, np.full(34, 500.0), cycles=32)
        assert lock["wander_ps"] == pytest.approx(3.0, rel=1e-6, abs=0)
        assert lock["delay_ps"] == pytest.approx(100.0, rel=1e-9, abs=0)
