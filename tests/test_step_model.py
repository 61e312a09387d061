"""Tests of the model's side of the reference phase step (benches/step_model.py) on inputs with known
answers: the comparison's alignment and sign, the parsing of model/run_step.sh's output, the
lengths of the responses, the parameter file and the ramp the injection run aims at. No ngspice
and no model run are needed."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import measure as m  # noqa: E402
import step_model as sm  # noqa: E402

S = 25.0  # ps, the loop bench's step at tt (0.1 of a 250 ps output period)


def transistor(step=S, beta=0.45, n=16):
    """A step response as the loop bench reads it: -S at k = 0, then (1 - beta)^k of it."""
    return -step * (1 - beta) ** np.arange(n)


def run_step_text(values, settled=70, lock=1, pre=None):
    pre = values if pre is None else pre
    lines = [x for k, (v, e) in enumerate(zip(values, pre)) for x in (f"{k} {v:.4f}", f"pre {k} {e:.4f}")]
    return "\n".join(lines + [f"step_settled_cycles = {settled}", f"step_lock = {lock}"]) + "\n"


# --- alignment and sign -------------------------------------------------------------------------

def test_equal_responses_give_zero():
    a = transistor()
    model = np.concatenate([a, np.zeros(100)])  # the model runs on until it has settled
    assert sm.compare(a, model, S) == pytest.approx(0.0, abs=1e-12)


def test_scaled_by_one_and_a_half_gives_fifty_percent():
    # the peak of the response is the step itself (k = 0 reads -S): 1.5 x differs by S/2 there
    a = transistor()
    b = np.concatenate([1.5 * a, np.zeros(10)])
    assert sm.compare(a, b, S) == pytest.approx(50.0, rel=1e-9, abs=0)
    assert m.step_error_pct(a, b[:a.size], S) == pytest.approx(50.0, rel=1e-9, abs=0)
    # and 1/1.5 of it: a third of the step at k = 0
    assert sm.compare(a, np.concatenate([a / 1.5, np.zeros(3)]), S) == pytest.approx(100 / 3, rel=1e-9, abs=0)


def test_sign_flip_is_caught():
    a = transistor()
    with pytest.raises(sm.StepModelError):
        sm.compare(a, -a, S)
    with pytest.raises(sm.StepModelError):  # the step given with the wrong sign
        sm.compare(a, a, -S)


def test_model_one_cycle_late_is_caught_or_counted():
    # a model whose k = 0 is the transistors' k = 1 (a misaligned step) fails the k = 0 check
    a = transistor(beta=0.7)
    with pytest.raises(sm.StepModelError):
        sm.compare(a, np.concatenate([a[1:], np.zeros(5)]), S)


def test_negative_step():
    a = transistor(step=-S)
    assert a[0] == pytest.approx(S, rel=1e-6, abs=0)
    assert sm.compare(a, np.concatenate([a, np.zeros(3)]), -S) == pytest.approx(0.0, abs=1e-12)


# --- lengths and garbled input --------------------------------------------------------------------

def test_model_shorter_than_transistors_fails():
    a = transistor(n=16)
    with pytest.raises(sm.StepModelError):
        sm.compare(a, a[:10], S)


def test_transistor_too_short_fails():
    a = transistor(n=3)
    with pytest.raises(sm.StepModelError):
        sm.compare(a, transistor(n=40), S)


def test_not_finite_fails():
    a = transistor()
    b = np.concatenate([a, np.zeros(4)])
    b[3] = np.nan
    with pytest.raises(sm.StepModelError):
        sm.compare(a, b, S)
    with pytest.raises(sm.StepModelError):
        sm.compare(a, np.concatenate([a, [0]]), float("nan"))


def test_run_step_output_parsed():
    values = transistor(n=70)
    pre = values - 0.5
    got, got_pre, settled = sm.parse_run_step(run_step_text(values, settled=6, pre=pre))
    assert settled == 6
    assert np.allclose(got, values, atol=1e-4)
    assert np.allclose(got_pre, pre, atol=1e-4)


@pytest.mark.parametrize("text", [
    "",                                                    # no output
    "step_settled_cycles = 5\nstep_lock = 1\n",            # no response
    "0 -25.0\n1 -12.0\n",                                  # no settling line (the run failed)
    "0 -25.0\n2 -12.0\nstep_settled_cycles = 5\nstep_lock = 1\n",   # a k skipped
    "0 -25.0\n1 abc\nstep_settled_cycles = 5\nstep_lock = 1\n",     # not a number
    "0 -25.0\n1 nan\nstep_settled_cycles = 5\nstep_lock = 1\n",     # not finite
    "0 -25.0\n1 -12.0\nstep_settled_cycles = 5\nstep_lock = 0\n",   # lock lost
    "0 -25.0\n1 -12.0\nstep_settled_cycles = 5\nstep_settled_cycles = 6\nstep_lock = 1\n",
    "0 -25.0\n1 -12.0\nstep_settled_cycles = 5\nstep_lock = 1\n",              # no `pre` lines
    "0 -25.0\npre 0 -25.1\n1 -12.0\nstep_settled_cycles = 5\nstep_lock = 1\n",  # one missing
    "0 -25.0\npre 1 -25.1\n1 -12.0\npre 0 -12.1\nstep_settled_cycles = 5\nstep_lock = 1\n",
    "0 -25.0\npre 0 x\n1 -12.0\npre 1 -12.1\nstep_settled_cycles = 5\nstep_lock = 1\n",
    "0 -25.0\npre 0 -25.1 7\n1 -12.0\npre 1 -12.1\nstep_settled_cycles = 5\nstep_lock = 1\n",
])
def test_garbled_run_step_output_fails(text):
    with pytest.raises((sm.StepModelError, m.MeasureError)):
        sm.parse_run_step(text)


def test_model_step_rejects_a_short_transistor_response_before_simulating(tmp_path):
    with pytest.raises(sm.StepModelError):
        sm.model_step(tmp_path, "", "", 0.7, 250e6, {}, 26, 460, 13, S, [-S, -10.0])
    assert not (tmp_path / sm.SUBDIR).exists()


def test_loop_json(tmp_path):
    path = tmp_path / "loop.json"
    a = transistor()
    path.write_text(json.dumps({"step": {"step_ps": S, "k": list(range(16)), "phase_ps": list(a)},
                                "preset": {"band": 26, "dac": 455, "trim": 13},
                                "codes": [455] * 10 + [470, 471, 469], "step_index": 12}))
    step, phase, band, trim, dac = sm.read_loop_json(path)
    assert (step, band, trim, dac) == (S, 26, 13, 471)  # the code over the cycle before the step
    assert np.allclose(phase, a)
    path.write_text(json.dumps({"figures": {}}))
    with pytest.raises(sm.StepModelError):
        sm.read_loop_json(path)
    path.write_text(json.dumps({"step": {"step_ps": S, "k": [0, 2], "phase_ps": [-S, 0.0]}}))
    with pytest.raises(sm.StepModelError):
        sm.read_loop_json(path)
    path.write_text("{not json")
    with pytest.raises(sm.StepModelError):
        sm.read_loop_json(path)
    with pytest.raises(sm.StepModelError):
        sm.read_loop_json(tmp_path / "missing.json")


# --- the parameter file and the ramp ---------------------------------------------------------------

def test_band_lines_slope_and_order():
    table = sm.band_lines(6, 10, 26, 460, 4.0e9, 0.4e6)
    lo, mid, hi = table[26]
    assert mid - lo == pytest.approx(0.4e6 * 512, rel=1e-6, abs=0)
    assert hi - mid == pytest.approx(0.4e6 * 511, rel=1e-6, abs=0)
    assert lo + 0.4e6 * 460 == pytest.approx(4.0e9, rel=1e-6, abs=0)
    mids = [table[k][1] for k in range(64)]
    assert all(a > b for a, b in zip(mids, mids[1:]))  # band code up = frequency down
    with pytest.raises(sm.StepModelError):
        sm.band_lines(6, 10, 26, 460, 4.0e9, -0.4e6)  # a falling DAC
    with pytest.raises(sm.StepModelError):
        sm.band_lines(6, 10, 64, 460, 4.0e9, 0.4e6)


def test_param_text_has_every_key_once():
    table = sm.band_lines(6, 10, 26, 460, 4.0e9, 0.4e6)
    text = sm.param_text(250e6, 6, 10, table, 0.35, 0.46, 2.9, 0.37)
    keys = [ln.split()[0] for ln in text.splitlines()]
    assert len(keys) == len(set(keys)) == 3 + 3 * 64 + 8 + 7
    values = dict(ln.split() for ln in text.splitlines())
    assert float(values["pull_max_early_ui"]) == float(values["pull_max_late_ui"]) == 0.5  # unbounded in a lock point's reach
    assert float(values["beta_early"]) == pytest.approx(0.35, rel=1e-6, abs=0)
    assert float(values["bb_offset_ps"]) == pytest.approx(2.9, rel=1e-6, abs=0)
    assert float(values["bb_sigma_ps"]) == 0.0
    with pytest.raises(sm.StepModelError):
        sm.param_text(250e6, 6, 10, table, float("nan"), 0.46, 2.9, 0.37)


def test_ramp_covers_the_step():
    aims = sm.ramp_aims(S)
    assert aims[0] == pytest.approx(sm.INJ_LATE_PS, rel=1e-6, abs=0) and aims[-1] == pytest.approx(-S - 6.0, rel=1e-6, abs=0)  # late side first
    assert np.all(np.diff(aims) < 0)
    aims = sm.ramp_aims(-S)
    assert aims[0] == pytest.approx(S + 6.0, rel=1e-6, abs=0) and aims[-1] == pytest.approx(-10.0, rel=1e-6, abs=0)
    with pytest.raises(sm.StepModelError):
        sm.ramp_aims(0.0)


# --- where the model is read: the transistors' clk_i edge against the pulse -----------------------

def test_pre_pulse_check_by_sign():
    beta = 0.4
    pre = -S * (1 - beta) ** np.arange(20)
    assert np.allclose(sm.check_pre_pulse(pre, S), pre)
    assert np.allclose(sm.check_pre_pulse(-pre, -S), -pre)  # a step of -S: the ring late by S
    with pytest.raises(sm.StepModelError):  # k = 0 already pulled: a step one cycle off
        sm.check_pre_pulse(pre[1:], S)
    with pytest.raises(sm.StepModelError):  # the sign flipped
        sm.check_pre_pulse(-pre, S)
    with pytest.raises(sm.StepModelError):
        sm.check_pre_pulse(pre[:1], S)


def test_at_probe_known_answer():
    pre = np.array([-25.0, -15.0, -9.0, -5.0, -3.0])
    assert np.allclose(sm.at_probe(pre, 0.0), pre[:-1])
    assert np.allclose(sm.at_probe(pre, 1.0), pre[1:])
    assert np.allclose(sm.at_probe(pre, 0.5), [-20.0, -12.0, -7.0, -4.0])
    with pytest.raises(sm.StepModelError):
        sm.at_probe(pre, 2.5)


def test_pick_probe():
    probes = {"clk_i": {"read_delay_ps": [95.0, 96.0, 97.0]}, "clk_ib": {"read_delay_ps": [220.0, 221.0]}}
    assert sm.pick_probe(probes, 100.0, 250.0) == ["clk_i"]
    assert sm.pick_probe(probes, 230.0, 250.0) == ["clk_ib"]
    assert sm.pick_probe(probes, -20.0, 250.0) == ["clk_ib"]  # modulo a period: 230 ps
    assert sm.pick_probe(probes, None, 250.0) == ["clk_i", "clk_ib"]


def test_compare_cases_takes_the_worse_case_in_either_order():
    beta = 0.4
    pre = -S * (1 - beta) ** np.arange(40)
    transistor_ = sm.at_probe(pre, 1.0)[:16]  # a loop whose reading shows the whole pull
    for first, second in ((0.0, 1.0), (1.0, 0.0)):
        figures = {"probe_clk_i": {"fraction": first, "read_delay_ps": [90.0]},
                   "probe_clk_ib": {"fraction": second, "read_delay_ps": [215.0]}}
        got = sm.compare_cases(transistor_, pre, pre, S, figures, None, 250.0)
        assert got["step_error_pct"] == pytest.approx(100 * beta, rel=1e-9, abs=0)  # beta S at k = 0
        assert got["probe"] == ("clk_i" if first == 0.0 else "clk_ib")
        assert min(got["probe_cases"].values()) == pytest.approx(0.0, abs=1e-9)
        picked = sm.compare_cases(transistor_, pre, pre, S, figures, 215.0 if second == 1.0 else 90.0, 250.0)
        assert picked["step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # the model read as printed: one cycle ahead of a reading that shows the whole pull
    assert got["step_error_printed_pct"] == pytest.approx(100 * beta, rel=1e-9, abs=0)


def synthetic_clk(f_read, d0, pulls, t=250e-12, spacing=10, lead=20):
    """clk edges every t, each pulse (between two edges) shifting every later edge by its pull;
    the first edge after each pulse moved to the line before the pulse + d0 + f_read x pull."""
    n_edges = lead + spacing * (len(pulls) + 1)
    base = np.arange(n_edges) * t
    pulses = np.array([(lead + spacing * k) * t - 0.3 * t for k in range(len(pulls))])
    edges = base.copy()
    for tp, c in zip(pulses, pulls):
        edges[base > tp] += c
    read = []
    for k, (tp, c) in enumerate(zip(pulses, pulls)):
        i = int(np.searchsorted(base, tp))
        before = edges[i] - c  # the line before the pulse at that edge
        edges[i] = before + d0 + f_read * c
        read.append(edges[i])
    return np.array(read), edges, pulses


@pytest.mark.parametrize("f_read,d0", [(0.6, 3e-12), (1.25, 0.5e-12), (0.0, 0.0)])
def test_probe_fraction_known_answer(f_read, d0):
    pulls = np.array([-7.0, -2.5, 0.0, 1.4, 2.6, 3.7, 5.0, 5.4, 3.8]) * 1e-12
    read, edges, pulses = synthetic_clk(f_read, d0, pulls)
    frac, got_d0, shifts, rms = sm.probe_fraction(read, edges, pulses, pulls, 250e-12)
    assert frac == pytest.approx(f_read, abs=1e-3)
    assert got_d0 == pytest.approx(d0, abs=1e-15)
    assert rms < 1e-15
    use = np.array([0, 0, 1, 1, 1, 1, 1, 1, 0], bool)
    frac, got_d0, _, _ = sm.probe_fraction(read, edges, pulses, pulls, 250e-12, use=use)
    assert frac == pytest.approx(f_read, abs=1e-3)


def test_probe_fraction_needs_three_pulses():
    pulls = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-12
    read, edges, pulses = synthetic_clk(0.5, 0.0, pulls)
    with pytest.raises(sm.StepModelError):
        sm.probe_fraction(read, edges, pulses, pulls, 250e-12, use=np.array([1, 1, 0, 0], bool))
    with pytest.raises(sm.StepModelError):
        sm.probe_fraction(read[:3], edges, pulses, pulls, 250e-12)


def test_blocks_of_another_run_are_refused(tmp_path):
    figures = {"band": 25, "trim": 13, "step_ps": S}
    with pytest.raises(sm.StepModelError):
        sm.model_step(tmp_path, "", "", 0.7, 250e6, {}, 26, 460, 13, S, transistor(), blocks=(figures, None))
    figures = {"band": 26, "trim": 13, "step_ps": -S}
    with pytest.raises(sm.StepModelError):
        sm.model_step(tmp_path, "", "", 0.7, 250e6, {}, 26, 460, 13, S, transistor(), blocks=(figures, None))


def test_fit_window_reaches_past_the_steps_first_error():
    # detector null +3 ps; a step of +25 ps puts the first error at 3 - 25 = -22 ps, and the window
    # reaches 6 ps past it (e >= -28 ps) and takes every error on the other side
    e = np.array([-40.0, -30.0, -28.5, -27.5, -22.0, 0.0, 3.0, 10.0, 20.0, 33.0, 35.0]) * 1e-12
    got = sm.fit_window(e, 3e-12, 25.0, past_ps=6.0)
    assert got.tolist() == [False, False, False, True, True, True, True, True, True, True, True]
    # a step of -25 ps: first error +28 ps, window e <= 34 ps
    got = sm.fit_window(e, 3e-12, -25.0, past_ps=6.0)
    assert got.tolist() == [True] * 10 + [False]


def test_step_params_write_the_figures_in_ps():
    table = sm.band_lines(6, 10, 26, 460, 4.0e9, 0.4e6)
    figures = {"nb": 6, "nd": 10, "beta_early": 0.35, "beta_late": 0.46, "bb_offset": 2.9e-12,
               "trim_s_per_lsb": 0.37e-12}
    values = dict(ln.split() for ln in sm.step_params(250e6, table, figures).splitlines())
    assert float(values["bb_offset_ps"]) == pytest.approx(2.9, rel=1e-6, abs=0)
    assert float(values["trim_ps_per_lsb"]) == pytest.approx(0.37, rel=1e-6, abs=0)
    assert float(values["beta_late"]) == pytest.approx(0.46, rel=1e-6, abs=0)
    values = dict(ln.split() for ln in sm.step_params(250e6, table, figures | {"bb_offset": -1.5e-12}).splitlines())
    assert float(values["bb_offset_ps"]) == pytest.approx(-1.5, rel=1e-6, abs=0)
