"""The buffer mismatch run's measurement (benches/d2s_mismatch.py buffer_figures): duty and the two
delays on synthetic waves with a known duty and known delays, in both orders of the two delays, and
an output or an input without edges, which must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import d2s_mismatch as dm  # noqa: E402

PS = 1e-12
T = 1 / dm.F_IN                 # 250 ps
VDD = 0.7


def synthetic(d_rise_ps, duty_pct, n=40, dt=0.05 * PS):
    """vdiff = 0.3 sin(2 pi t / T) (upward crossings at k T, downward at (k + 1/2) T) and out
    rising d_rise after each upward crossing and high duty % of the period, 1 ps linear edges."""
    t = np.arange(0, n * T, dt)
    vdiff = 0.3 * np.sin(2 * np.pi * t / T)
    phase = ((t - d_rise_ps * PS) % T) / T
    high = phase < duty_pct / 100
    out = np.where(high, VDD, 0.0)
    # 1 ps ramps centred on each edge: smooth the step by a moving average of 1 ps
    k = int(round(1 * PS / dt))
    out = np.convolve(out, np.ones(k) / k, mode="same")
    return t, vdiff, out


@pytest.mark.parametrize("d_rise, duty, d_fall", [
    # out rises 10 ps after the upward crossing, high 52 % of 250 ps: falls 10 + 130 = 140 ps after
    # the upward crossing, 15 ps after the downward one (the falling delay the larger)
    (10.0, 52.0, 15.0),
    # rises 20 ps after, high 46 %: falls 20 + 115 = 135 ps after, 10 ps after the downward one
    # (the rising delay the larger)
    (20.0, 46.0, 10.0)])
def test_known_duty_and_delays(d_rise, duty, d_fall):
    t, v, o = synthetic(d_rise, duty)
    f = dm.buffer_figures(t, v, o, VDD, 2e-9, 9e-9)
    assert f["duty_pct"] == pytest.approx(duty, abs=0.02)
    assert f["dly_r"] * 1e12 == pytest.approx(d_rise, abs=0.05)
    assert f["dly_f"] * 1e12 == pytest.approx(d_fall, abs=0.05)


def test_flat_output_fails():
    t, v, _ = synthetic(10.0, 50.0)
    with pytest.raises(dm.MismatchError):
        dm.buffer_figures(t, v, np.zeros_like(t), VDD, 2e-9, 9e-9)


def test_flat_input_fails():
    # an output without its input: no input crossing to take a delay from
    t, _, o = synthetic(10.0, 50.0)
    with pytest.raises(dm.MismatchError):
        dm.buffer_figures(t, np.full_like(t, 0.1), o, VDD, 2e-9, 9e-9)
