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
    # detector timing noise: the closed loop's error, (16 sigma_T^2 + g^2 / 12) / (beta (2 - beta))
    # plus 2 / (2 - beta) x the reference's 2 L (fref/2 - f1) / (2 pi fref)^2; g = 5e-13 s/LSB
    s_ref2 = 2 * 1e-15 * (125e6 - 1e6) / (2 * math.pi * 250e6) ** 2
    want = (16 * 3e-26 + 25e-26 / 12) / 0.75 + 2 * s_ref2 / 1.5
    assert fig["sigma_t"] * 1e12 == pytest.approx(math.sqrt(want) * 1e12, rel=1e-9, abs=0)  # 0.8954 ps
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


def test_reference_jitter_to_half_the_reference_frequency():
    # -150 dBc/Hz flat from 1 MHz to fref/2 = 125 MHz: 2e-15 x 124e6 / (2 pi 250e6)^2 = 1.00511e-25 s^2
    assert nb.ref_jitter2(-150, 250e6, 1e6) * 1e24 == pytest.approx(0.100510614, rel=1e-8, abs=0)
    # -140 dBc/Hz from 0 at 200 MHz: 2e-14 x 100e6 / (2 pi 200e6)^2 = 1.26651e-24 s^2
    assert nb.ref_jitter2(-140, 200e6, 0.0) * 1e24 == pytest.approx(1.266514796, rel=1e-8, abs=0)
    with pytest.raises(nb.BudgetError):
        nb.ref_jitter2(-150, 250e6, 130e6)  # f1 above fref / 2


def test_detector_sees_the_closed_loops_error():
    # in ps^2 (x 1e24): ring 16 x 0.03 = 0.48, DAC g^2 / 12 = 9 / 12 = 0.75 (g = 3 ps/LSB),
    # reference 0.3, the detector's own 0.5 ps (0.25 ps^2)
    args = dict(n=16, sigma_T2=3e-26, g=3e-12, sigma_ref2=0.3e-24, sigma_extra=0.5e-12)
    # beta 0.5: beta (2 - beta) = 0.75, 2 / (2 - beta) = 4/3: 0.64 + 1.0 + 0.4 + 0.25 = 2.29
    assert nb.detector_sigma2(beta=0.5, **args) * 1e24 == pytest.approx(2.29, rel=1e-9, abs=0)
    # beta 1: 1 and 2: 0.48 + 0.75 + 0.6 + 0.25 = 2.08
    assert nb.detector_sigma2(beta=1.0, **args) * 1e24 == pytest.approx(2.08, rel=1e-9, abs=0)
    # beta 0.25: 0.4375 and 8/7: (0.48 + 0.75) / 0.4375 + 0.3 x 8/7 + 0.25 = 3.4039
    want = 1.23 / 0.4375 + 0.3 * 8 / 7 + 0.25
    assert nb.detector_sigma2(beta=0.25, **args) * 1e24 == pytest.approx(want, rel=1e-9, abs=0)
    # without the DAC, the reference and the detector's own: the ring's alone, 0.48 / 0.75 = 0.64
    ring = args | {"g": 0.0, "sigma_ref2": 0.0, "sigma_extra": 0.0}
    assert nb.detector_sigma2(beta=0.5, **ring) * 1e24 == pytest.approx(0.64, rel=1e-9, abs=0)
    with pytest.raises(nb.BudgetError):
        nb.detector_sigma2(beta=0.0, **args)
    with pytest.raises(nb.BudgetError):
        nb.detector_sigma2(beta=0.5, **(args | {"sigma_ref2": -1e-25}))


def test_budget_at_half_the_reference_frequency():
    # At fm = fref / 2 (the curves' last point when f2 = 125 MHz) z = -1, z^-3 = -1, 1 - z^-1 = 2:
    # M = -g Kbb Ki / 2 and den = beta + M - 2 are real, and every transfer is exact:
    #   ring  L_free x 4 / den^2, L_free = f^3 sigma_T^2 / fm^2 (G = 0)
    #   ref   256 L_ref (beta + M)^2 / den^2
    #   dac   (2 pi f)^2 g^2 / (12 fref den^2)
    #   bb    (2 pi f)^2 M^2 (1 - 2/pi) / (fref Kbb^2 den^2)
    fref, f, beta, kdac, ki, s2 = 250e6, 4e9, 0.5, 0.5e6, 80 / 1024, 3e-26
    p = dict(fref=fref, n=16, beta=beta, kdac=kdac, ki=ki, latency=3, sigma_T2=s2, G=0.0,
             ref_pn_dbc=-150, f1=1e6, f2=125e6)
    fig, cur = nb.budget(p)
    # the band's ends
    assert cur["fm"][0] == 1e6 and cur["fm"][-1] == 125e6
    g = kdac / (fref * f)                                    # 5e-13 s/LSB
    s_ref2 = 2 * 1e-15 * 124e6 / (2 * math.pi * fref) ** 2   # 1.00511e-25 s^2
    sigma_t = math.sqrt((16 * s2 + g ** 2 / 12) / (beta * (2 - beta)) + 2 * s_ref2 / (2 - beta))
    assert fig["sigma_t"] * 1e12 == pytest.approx(0.895428350, rel=1e-8, abs=0)
    assert sigma_t * 1e12 == pytest.approx(0.895428350, rel=1e-8, abs=0)
    k_bb = math.sqrt(2 / math.pi) / sigma_t                  # 8.9106e11 1/s
    m = -g * k_bb * ki / 2                                   # -0.0174036
    den = beta + m - 2                                       # -1.5174036
    l_free = f ** 3 * s2 / (fref / 2) ** 2                   # 1.2288e-13
    w = (2 * math.pi * f) ** 2
    want = {"ring_free": l_free, "ring": l_free * 4 / den ** 2,       # 2.1347e-13
            "ref": 256 * 1e-15 * (beta + m) ** 2 / den ** 2,          # 2.5894e-14
            "dac": w * g ** 2 / (12 * fref * den ** 2),               # 2.2861e-14
            "bb": w * m ** 2 * (1 - 2 / math.pi) / (fref * k_bb ** 2 * den ** 2)}  # 1.5211e-16
    for key, value in want.items():
        assert cur[key][-1] / value == pytest.approx(1.0, rel=1e-9, abs=0), key
    assert want["ring"] * 1e13 == pytest.approx(2.13471042, rel=1e-8, abs=0)
    assert want["dac"] * 1e14 == pytest.approx(2.28610540, rel=1e-8, abs=0)
    assert want["bb"] * 1e16 == pytest.approx(1.52110382, rel=1e-8, abs=0)
    # the jitter integrates each curve over the band, f1 to f2
    jit_ring = nb.integrated_jitter(cur["fm"], cur["ring"], f, 1e6, 125e6)
    assert fig["jitter_ring"] / jit_ring == pytest.approx(1.0, rel=1e-12, abs=0)
    # a band of 1 to 100 MHz ends its curves at 100 MHz, with less jitter than 1 to 125 MHz
    fig100, cur100 = nb.budget(p | {"f2": 100e6})
    assert cur100["fm"][0] == 1e6 and cur100["fm"][-1] == 100e6
    assert fig100["jitter_ring"] < fig["jitter_ring"]


@pytest.mark.parametrize("fref, beta, kdac, sigma_T, corner_hz, bw_mhz, pm_deg, sigma_ps, jitter_ps", [
    (250e6, 0.458, 0.381e6, 422e-15, 0.127e6, 0.807, 84.6, 2.05, 1.93),   # tt
    (200e6, 0.318, 0.327e6, 385e-15, 0.101e6, 1.181, 78.0, 2.15, 2.14),   # ff
])
def test_the_noise_budget_notes_figures(fref, beta, kdac, sigma_T, corner_hz, bw_mhz, pm_deg, sigma_ps, jitter_ps):
    # the inputs and the "after" figures of the noise budget's notes ("The detector linearised at
    # the closed loop's error", Ki = 64/1024): the note's table stays what this code gives
    f = 16 * fref
    p = dict(fref=fref, n=16, beta=beta, kdac=kdac, ki=64 / 1024, latency=3, sigma_T2=sigma_T ** 2,
             G=2 * f * sigma_T ** 2 * corner_hz, ref_pn_dbc=-150, f1=1e6, f2=100e6)
    fig, _ = nb.budget(p)
    assert fig["bw_hz"] / 1e6 == pytest.approx(bw_mhz, abs=0.0005)
    assert fig["pm_deg"] == pytest.approx(pm_deg, abs=0.05)
    assert fig["sigma_t"] * 1e12 == pytest.approx(sigma_ps, abs=0.005)
    assert fig["jitter"] * 1e12 == pytest.approx(jitter_ps, abs=0.005)
