"""Known answers for the noise budget (model/noise_budget.py), worked by hand from its equations."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise_budget as nb  # noqa: E402

K = 1.380649e-23
TAU = (np.arange(16) + 0.5) / 16


def test_white_ring_source_gives_f3_sigma2_over_fm2():
    # one source, h = 2e3 s/C and S_w = 1e-22 A^2/Hz all over the period T = 250 ps:
    # sigma_T^2 = h^2 S_w / 2 T = 4e6 * 1e-22 / 2 * 250e-12 = 5e-26 s^2
    t = 250e-12
    s2 = nb.sigma_T2_white(TAU, [np.full(16, 2e3)], [np.full(16, 1e-22)], t)
    assert s2 == pytest.approx(5e-26, rel=1e-9, abs=0)
    # two sources add; h alive over half the period halves the variance
    half = np.where(TAU < 0.5, 2e3, 0.0)
    assert nb.sigma_T2_white(TAU, [half], [np.full(16, 1e-22)], t) == pytest.approx(2.5e-26, rel=0.07, abs=0)
    assert nb.sigma_T2_white(TAU, [np.full(16, 2e3)] * 2, [np.full(16, 1e-22)] * 2, t) == pytest.approx(1e-25, rel=1e-6, abs=0)
    # L = f^3 sigma_T^2 / fm^2 at f = 4 GHz, 1 MHz: 6.4e28 * 5e-26 / 1e12 = 3.2e-9 (-84.95 dBc/Hz)
    assert nb.ring_l(1e6, 4e9, s2) == pytest.approx(3.2e-9, rel=1e-9, abs=0)
    assert nb.ring_l(2e6, 4e9, s2) == pytest.approx(0.8e-9, rel=1e-9, abs=0)


def test_flicker_factor_and_corner():
    # h = 1e3 s/C, K_f = 1e-16 A^2 everywhere: G = (h sqrt(K_f))^2 = 1e6 * 1e-16 = 1e-10
    g = nb.flicker_G(TAU, [np.full(16, 1e3)], [np.full(16, 1e-16)])
    assert g == pytest.approx(1e-10, rel=1e-9, abs=0)
    # an ISF whose mean is zero converts no flicker (a symmetric waveform)
    odd = 1e3 * np.sin(2 * np.pi * TAU)
    assert nb.flicker_G(TAU, [odd], [np.full(16, 1e-16)]) == pytest.approx(0.0, abs=1e-20)
    # L_flicker = f^2 G / (2 fm^3); corner where it equals f^3 s2 / fm^2: G / (2 f s2)
    f, s2 = 4e9, 5e-26
    fc = nb.flicker_corner(f, s2, g)
    assert fc == pytest.approx(1e-10 / (2 * 4e9 * 5e-26), rel=1e-9, abs=0)  # 250 kHz
    lw = f ** 3 * s2 / fc ** 2
    assert nb.ring_l(fc, f, s2, g) == pytest.approx(2 * lw, rel=1e-9, abs=0)


def test_injection_high_pass_and_low_pass_ends():
    fref, f, beta = 250e6, 4e9, 0.5
    off = dict(fref=fref, f=f, beta=beta, kdac=1e5, ki=1e-12, k_bb=1e12, latency=3)  # loop off
    lo = nb.transfers(1e3, **off)
    # ring: |(z - 1) / (z - 1 + beta)|^2 -> (2 pi fm / fref)^2 / beta^2 as fm -> 0
    assert lo["ring"] == pytest.approx((2 * math.pi * 1e3 / fref) ** 2 / beta ** 2, rel=1e-4, abs=0)
    assert lo["ref"] == pytest.approx(1.0, rel=1e-6, abs=0)
    hi = nb.transfers(fref / 2, **off)
    # at fm = fref / 2, z = -1: ring 4 / (2 - beta)^2, ref beta^2 / (2 - beta)^2
    assert hi["ring"] == pytest.approx(4 / (2 - beta) ** 2, rel=1e-6, abs=0)
    assert hi["ref"] == pytest.approx(beta ** 2 / (2 - beta) ** 2, rel=1e-6, abs=0)
    # a weaker injection passes more of the ring at low offsets
    assert nb.transfers(1e3, **(off | {"beta": 0.25}))["ring"] == pytest.approx(4 * lo["ring"], rel=1e-3, abs=0)


def test_integrating_a_flat_psd():
    fm = np.geomspace(1e6, 100e6, 500)
    l0 = 1e-13
    sigma = nb.integrated_jitter(fm, np.full_like(fm, l0), 4e9, 1e6, 100e6)
    assert sigma == pytest.approx(math.sqrt(2 * l0 * 99e6) / (2 * math.pi * 4e9), rel=1e-9, abs=0)  # 0.177 ps
    # a 1/fm^2 PSD: integral L0 f1^2 (1/f1 - 1/f2)
    l2 = 1e-10 * (1e6 / fm) ** 2
    exact = math.sqrt(2 * 1e-10 * 1e12 * (1 / 1e6 - 1 / 100e6)) / (2 * math.pi * 4e9)
    assert nb.integrated_jitter(fm, l2, 4e9, 1e6, 100e6) == pytest.approx(exact, rel=1e-3, abs=0)
    with pytest.raises(nb.BudgetError):
        nb.integrated_jitter(fm, np.full_like(fm, l0), 4e9, 1e5, 100e6)  # band outside the points
    with pytest.raises(nb.BudgetError):
        nb.integrated_jitter(fm, -np.full_like(fm, l0), 4e9, 1e6, 100e6)


def test_kbb_is_the_slope_of_the_mean_decision():
    sigma = 0.8e-12
    assert nb.kbb(sigma) == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=1e-6, abs=0)
    de = 1e-16
    mean = lambda e: erf(e / (math.sqrt(2) * sigma))  # mean of a +/-1 decision
    assert nb.kbb(sigma) == pytest.approx((mean(de) - mean(-de)) / (2 * de), rel=1e-6, abs=0)
    with pytest.raises(nb.BudgetError):
        nb.kbb(0.0)


def test_unity_gain_of_a_known_integrator():
    # beta = 1, no latency: L(z) = G / (z - 1), G = kdac kbb ki / (fref f).
    # |G / (e^jw - 1)| = 1 at w = 2 asin(G / 2); its phase is -(90 deg + w / 2).
    fref, f = 250e6, 4e9
    kdac, k_bb, ki = 1e6, 1e12, 0.05
    g = kdac * k_bb * ki / (fref * f)  # 0.05
    fc, pm = nb.unity_gain(fref, f, 1.0, kdac, ki, k_bb, 0)
    w = 2 * math.asin(g / 2)
    assert fc == pytest.approx(w * fref / (2 * math.pi), rel=1e-6, abs=0)  # ~1.99 MHz
    assert pm == pytest.approx(90 - math.degrees(w) / 2, abs=1e-6)
    # latency D costs D w of phase
    _, pm3 = nb.unity_gain(fref, f, 1.0, kdac, ki, k_bb, 3)
    fc3, _ = nb.unity_gain(fref, f, 1.0, kdac, ki, k_bb, 3)
    assert fc3 == pytest.approx(fc, rel=1e-9, abs=0)
    assert pm3 == pytest.approx(pm - 3 * math.degrees(w), abs=1e-6)
    # below fc ~ G fref / (2 pi) with beta < 1 the gain is G / beta
    fcb, _ = nb.unity_gain(fref, f, 0.5, kdac, ki / 2, k_bb, 0)
    assert fcb == pytest.approx(fc, rel=0.02, abs=0)
    with pytest.raises(nb.BudgetError):
        nb.unity_gain(fref, f, 1.0, kdac, 0.0, k_bb, 0)


def test_weigandt_thermal_result():
    # F1 = av xi^2 / 2 = 4, Iss = 1.08 mA, VGS - VT = 0.13 V, 298.15 K, 4 GHz at 1 MHz:
    # 10 log10(16e6 * 4 * 4.1164e-21 / 1.404e-4) = -87.27 dBc/Hz
    l1 = nb.weigandt_l(1e6, 4e9, 1.08e-3, 0.13, 298.15)
    assert 10 * math.log10(l1) == pytest.approx(-87.27, abs=0.02)
    assert nb.weigandt_l(1e6, 4e9, 1.08e-3, 0.13, 298.15, xi=3) == pytest.approx(l1 * 9 / 4, rel=1e-6, abs=0)


def test_budget_adds_the_sources_and_fails_on_missing_input():
    p = dict(fref=250e6, n=16, beta=0.5, kdac=0.5e6, ki=80 / 1024, latency=3, sigma_T2=3e-26, G=1e-11,
             ref_pn_dbc=-150, f1=1e6, f2=100e6)
    fig, cur = nb.budget(p)
    tot = math.sqrt(fig["jitter_ring"] ** 2 + fig["jitter_ref"] ** 2 + fig["jitter_bb"] ** 2 + fig["jitter_dac"] ** 2)
    assert fig["jitter"] == pytest.approx(tot, rel=1e-9, abs=0)
    assert np.allclose(cur["total"], cur["ring"] + cur["ref"] + cur["bb"] + cur["dac"], rtol=1e-12, atol=0)
    # detector timing noise: 16 sigma_T^2 plus the reference's 2 L (fref/2 - f1) / (2 pi fref)^2
    s_ref2 = 2 * 1e-15 * (125e6 - 1e6) / (2 * math.pi * 250e6) ** 2
    assert fig["sigma_t"] == pytest.approx(math.sqrt(16 * 3e-26 + s_ref2), rel=1e-9, abs=0)
    # the reference, flat at -150 dBc/Hz, times N^2 and low-passed: below 1 MHz offsets it passes whole
    assert cur["ref"][0] == pytest.approx(256 * 1e-15, rel=0.05, abs=0)
    for key in ("beta", "kdac", "ki"):
        q = dict(p)
        del q[key]
        with pytest.raises(nb.BudgetError):
            nb.budget(q)
    with pytest.raises(nb.BudgetError):
        nb.budget(p | {"beta": 1.5})
    with pytest.raises(nb.BudgetError):
        nb.sigma_T2_white(TAU[::-1], [np.ones(16)], [np.ones(16)], 1e-10)  # phases not increasing
    with pytest.raises(nb.BudgetError):
        nb.sigma_T2_white(TAU, [np.ones(16)], [-np.ones(16)], 1e-10)
