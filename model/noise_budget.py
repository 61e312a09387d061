"""Noise budget of the injection-locked ring with its integral tracking loop (numpy, scipy).

Every figure here is an estimate from simulated sensitivities and device noise (ngspice's devices
are silent in transient): the ring's timing ISF from charge kicks in one transient, each ring
device's noise current from .noise at bias points of the cycle, the injection strength and the
oscillator gain from transistor runs, the reference at its specified phase-noise floor.

Conventions
- L(fm): single-sideband phase noise in rad^2/Hz (equal to the two-sided phase PSD S_phi(fm)),
  of the output at f = N fref; dBc/Hz is 10 log10 L.
- Integrated jitter: sigma_t = sqrt(2 * integral of L from f1 to f2) / (2 pi f)  (seconds).
- Device noise: one-sided current PSD S_i(f) = S_w + K_f / f (A^2/Hz) at each bias point tau of
  the period; ISF h(tau) in s/C (edge shift per charge put into a node, positive: later).
- Timing variance per period from white sources: sigma_T^2 = sum_i integral h_i^2 S_w,i / 2 dtau;
  free-running ring L(fm) = f^3 sigma_T^2 / fm^2 (white) + f^2 G / (2 fm^3) (flicker), with
  G = sum_i ((1/T) integral h_i(tau) sqrt(K_f,i(tau)) dtau)^2: a slow current i(t) with
  cyclostationary amplitude moves the edges at the rate (1/T) integral h sqrt(K_f) dtau times i.
- The loop, per reference cycle k (z = exp(j 2 pi fm / fref), theta the output's timing, r the
  reference's, e = theta - r the timing error before a pulse):
      theta_{k+1} = theta_k - beta (theta_k - r_k) + w_k - g c_k,   g = T_ref Kdac / f,
      c = K(z) (e + n_d),   K(z) = Kbb Ki z^-D / (1 - z^-1)   (code per second of error),
  so theta = [(beta + M) r + w - M n_d - g q_dac] / (z - 1 + beta + M), M = g K(z):
      ring   (w: the free ring's per-cycle increment)  |(z - 1) / (z - 1 + beta + M)|^2 x L_free
      ref    (r: N^2 x the reference's floor)          |(beta + M) / (z - 1 + beta + M)|^2
      bb     (n_d = q / Kbb, q the +/-1 decision's residual past its linear part, variance
              1 - 2/pi a cycle)                        |M / (z - 1 + beta + M)|^2 T_ref (1 - 2/pi) / Kbb^2 (2 pi f)^2
      dac    (q_dac uniform over one LSB, variance 1/12 a cycle, white)
                                                       |g / (z - 1 + beta + M)|^2 T_ref / 12 (2 pi f)^2
  The open loop L(z) = M / (z - 1 + beta) sets the tracking bandwidth (|L| = 1) and phase margin.
  Bang-bang detector, linearised at Gaussian timing noise sigma_t: Kbb = sqrt(2/pi) / sigma_t for
  a +/-1 decision; the decision's variance is 1, its linear part's Kbb^2 sigma_t^2 = 2/pi, so the
  residual q has variance 1 - 2/pi. sigma_t is the spread of the error e that the detector sees in
  the closed loop (detector_sigma2), the injection alone (the tracking loop's share is left out, its
  bandwidth being far below fref): theta_{k+1} = (1 - beta) theta_k + beta r_k + w_k - g q_dac,k
  passes a white per-cycle increment of variance s^2 to e with the gain sum_k (1 - beta)^(2k) =
  1 / (beta (2 - beta)), and the reference's white r to e = -(z - 1) / (z - 1 + beta) r with
  1 + beta^2 / (beta (2 - beta)) = 2 / (2 - beta):
      sigma_t^2 = (n sigma_T^2 + g^2 / 12) / (beta (2 - beta)) + 2 sigma_ref^2 / (2 - beta) + sigma_extra^2.
  (Weigandt's thermal-noise result is compared separately, see weigandt_l.)

Where it is optimistic: the injection's pull is taken linear with one beta (the mean of its early
and late sides); the DAC settles within the cycle (no extra pole); the DAC quantisation is white
(the bang-bang loop's limit cycle is not modelled); the ring's noise from the bias path (tail
mirror, replica amplifier) and the detector's own input noise are not in sigma_t or L here unless
given; the z-domain model holds below fref / 2.
"""
import math

import numpy as np
from scipy import integrate, optimize

K_BOLTZMANN = 1.380649e-23
BB_RESIDUAL = 1 - 2 / math.pi  # variance of a +/-1 decision's residual past its linear part


class BudgetError(ValueError):
    """An input to the budget is missing or out of range."""


def _check(name, value, lo=None, hi=None):
    if value is None or not np.all(np.isfinite(value)):
        raise BudgetError(f"{name} is missing or not finite")
    if lo is not None and np.any(np.asarray(value) <= lo):
        raise BudgetError(f"{name} = {value} must be above {lo}")
    if hi is not None and np.any(np.asarray(value) > hi):
        raise BudgetError(f"{name} = {value} must be at most {hi}")


# ---- ring phase noise from the ISF and the device noise ----------------------------------------

def _periodic_mean(tau, y):
    """Mean over one period of samples y at phases tau (fractions of a period in [0, 1)),
    by the trapezoid rule on the periodic extension."""
    tau = np.asarray(tau, float)
    y = np.asarray(y, float)
    if tau.ndim != 1 or tau.shape != y.shape or tau.size < 3:
        raise BudgetError("a cycle needs at least three phases, one value each")
    if np.any(tau < 0) or np.any(tau >= 1) or np.any(np.diff(tau) <= 0):
        raise BudgetError("phases must increase within [0, 1)")
    x = np.concatenate([tau, [tau[0] + 1]])  # one whole period, closed on the first sample
    v = np.concatenate([y, [y[0]]])
    return float(integrate.trapezoid(v, x))


def sigma_T2_white(tau, h_list, sw_list, t_period):
    """Timing variance a period (s^2) from white sources: sum_i integral h_i^2 S_w,i / 2 dtau.
    tau: phases (fractions of a period); h_list[i], sw_list[i]: ISF (s/C) and one-sided white PSD
    (A^2/Hz) of source i at those phases."""
    _check("t_period", t_period, 0)
    total = 0.0
    for h, sw in zip(h_list, sw_list, strict=True):
        sw = np.asarray(sw, float)
        if np.any(sw < 0):
            raise BudgetError("a white PSD is negative")
        total += _periodic_mean(tau, np.asarray(h, float) ** 2 * sw / 2) * t_period
    return total


def flicker_G(tau, h_list, kf_list):
    """G = sum_i (mean over the period of h_i sqrt(K_f,i))^2 (s^2/C^2 x A^2 = s^2 ... per period
    squared): the flicker's up-conversion factor of the free ring's L = f^2 G / (2 fm^3)."""
    total = 0.0
    for h, kf in zip(h_list, kf_list, strict=True):
        kf = np.asarray(kf, float)
        if np.any(kf < 0):
            raise BudgetError("a flicker coefficient is negative")
        total += _periodic_mean(tau, np.asarray(h, float) * np.sqrt(kf)) ** 2
    return total


def ring_l(fm, f, sigma_T2, G=0.0):
    """Free-running ring's L(fm) (rad^2/Hz): f^3 sigma_T^2 / fm^2 + f^2 G / (2 fm^3)."""
    fm = np.asarray(fm, float)
    _check("fm", fm, 0)
    _check("f", f, 0)
    return f ** 3 * sigma_T2 / fm ** 2 + f ** 2 * G / (2 * fm ** 3)


def flicker_corner(f, sigma_T2, G):
    """Offset where the flicker part of ring_l equals the white part: G / (2 f sigma_T^2)."""
    if sigma_T2 <= 0:
        raise BudgetError("no white timing noise")
    return G / (2 * f * sigma_T2)


def weigandt_l(fm, f0, iss, vov, temp_k, av=2.0, xi=2.0):
    """Weigandt 1998, section 5.2.2, equations (128) and (129): the thermal-noise phase noise of a
    source-coupled ring, L(fm) = (f0/fm)^2 F1 kT / (Iss (VGS - VT)), F1 = av xi^2 / 2."""
    _check("iss", iss, 0)
    _check("vov", vov, 0)
    f1 = av * xi ** 2 / 2
    return (f0 / np.asarray(fm, float)) ** 2 * f1 * K_BOLTZMANN * temp_k / (iss * vov)


# ---- the loop ----------------------------------------------------------------------------------

def kbb(sigma_t):
    """Small-signal gain of a +/-1 bang-bang decision at Gaussian timing noise sigma_t (1/s)."""
    _check("sigma_t", sigma_t, 0)
    return math.sqrt(2 / math.pi) / sigma_t


def ref_jitter2(ref_pn_dbc, fref, f1):
    """Variance (s^2) of the reference's timing a cycle from its flat floor ref_pn_dbc (dBc/Hz at
    fref): 2 L (fref/2 - f1) / (2 pi fref)^2, the floor from f1 up to the sampled band's edge fref/2."""
    _check("fref", fref, 0)
    if not 0 <= f1 < fref / 2:
        raise BudgetError(f"f1 = {f1} must lie in [0, fref/2)")
    return 2 * 10 ** (ref_pn_dbc / 10) * (fref / 2 - f1) / (2 * math.pi * fref) ** 2


def detector_sigma2(n, sigma_T2, beta, g, sigma_ref2, sigma_extra=0.0):
    """Variance (s^2) of the timing error the detector sees in the closed loop (the module's header):
    (n sigma_T^2 + g^2 / 12) / (beta (2 - beta)) + 2 sigma_ref^2 / (2 - beta) + sigma_extra^2,
    n sigma_T^2 the ring's white jitter over a reference cycle, g^2 / 12 the DAC's dither a cycle
    (g = T_ref Kdac / f, seconds per LSB), sigma_ref^2 the reference's, sigma_extra the detector's own."""
    _check("beta", beta, 0, 1)
    for name, v in (("n", n), ("sigma_T2", sigma_T2)):
        _check(name, v, 0)
    for name, v in (("g", g), ("sigma_ref2", sigma_ref2), ("sigma_extra", sigma_extra)):
        _check(name, v)
    if sigma_ref2 < 0:
        raise BudgetError("sigma_ref2 is negative")
    return (n * sigma_T2 + g ** 2 / 12) / (beta * (2 - beta)) + 2 * sigma_ref2 / (2 - beta) + sigma_extra ** 2


def _z(fm, fref):
    return np.exp(2j * np.pi * np.asarray(fm, float) / fref)


def open_loop(fm, fref, f, beta, kdac, ki, k_bb, latency):
    """Tracking loop's open-loop gain L = M / (z - 1 + beta), M = g Kbb Ki z^-D / (1 - z^-1)."""
    z = _z(fm, fref)
    g = kdac / (fref * f)
    m = g * k_bb * ki * z ** (-latency) / (1 - 1 / z)
    return m / (z - 1 + beta), m


def unity_gain(fref, f, beta, kdac, ki, k_bb, latency):
    """(unity-gain frequency in Hz, phase margin in degrees) of open_loop, searched below fref/2.
    Fails when |L| does not cross 1 there."""
    for name, v in (("fref", fref), ("f", f), ("beta", beta), ("kdac", kdac), ("ki", ki), ("Kbb", k_bb)):
        _check(name, v, 0)
    mag = lambda x: abs(open_loop(x, fref, f, beta, kdac, ki, k_bb, latency)[0]) - 1
    lo, hi = fref * 1e-7, fref * 0.499
    if mag(lo) < 0 or mag(hi) > 0:
        raise BudgetError("the open loop does not cross unity gain below fref / 2")
    grid = np.geomspace(lo, hi, 400)
    vals = np.array([mag(x) for x in grid])
    k = int(np.nonzero(vals < 0)[0][0])
    fc = optimize.brentq(mag, grid[k - 1], grid[k], xtol=1e-9 * fref)
    phase = math.degrees(np.angle(open_loop(fc, fref, f, beta, kdac, ki, k_bb, latency)[0]))
    pm = 180.0 + phase
    while pm > 180:
        pm -= 360
    while pm <= -180:
        pm += 360
    return float(fc), float(pm)


def transfers(fm, fref, f, beta, kdac, ki, k_bb, latency):
    """|H|^2 of each source to the output (see the module's header): ring (on the free ring's L),
    ref (on N^2 x the reference's L), bb and dac (to the output's timing, s^2 per unit a cycle)."""
    z = _z(fm, fref)
    _, m = open_loop(fm, fref, f, beta, kdac, ki, k_bb, latency)
    g = kdac / (fref * f)
    den = z - 1 + beta + m
    return {"ring": np.abs((z - 1) / den) ** 2, "ref": np.abs((beta + m) / den) ** 2,
            "bb": np.abs(m / den) ** 2, "dac": np.abs(g / den) ** 2}


def integrated_jitter(fm, l_ssb, f, f1, f2):
    """sqrt(2 * integral of L from f1 to f2) / (2 pi f) (s), trapezoid on log-spaced points."""
    fm = np.asarray(fm, float)
    l_ssb = np.asarray(l_ssb, float)
    if fm.shape != l_ssb.shape or fm.size < 2:
        raise BudgetError("integrated_jitter: fm and L must be arrays of one length")
    if f1 < fm[0] * (1 - 1e-9) or f2 > fm[-1] * (1 + 1e-9) or f2 <= f1:
        raise BudgetError("integrated_jitter: the band is not inside the points given")
    sel = (fm >= f1 * (1 - 1e-12)) & (fm <= f2 * (1 + 1e-12))
    if np.any(l_ssb[sel] < 0) or not np.all(np.isfinite(l_ssb[sel])):
        raise BudgetError("integrated_jitter: L is negative or not finite")
    area = integrate.trapezoid(l_ssb[sel], fm[sel])
    return math.sqrt(2 * area) / (2 * math.pi * f)


def budget(p, points=400):
    """The whole budget from a dict of inputs:
    fref, n (multiplication), beta, kdac (Hz/LSB), ki (LSB a cycle per decision), latency (cycles),
    sigma_T2 (s^2 a period, white), G (flicker factor), ref_pn_dbc, f1, f2,
    sigma_extra (s, the detector's own timing noise: its latch; 0 if not known).
    The detector's timing noise sigma_t: detector_sigma2, the closed loop's error from the ring's
    white jitter over a reference cycle, the DAC's dither, the reference's jitter (its floor from f1
    to fref/2) and sigma_extra.
    Returns figures, and curves (fm and the output L of each source and the total), each from f1 to f2."""
    need = ["fref", "n", "beta", "kdac", "ki", "latency", "sigma_T2", "G", "ref_pn_dbc", "f1", "f2"]
    missing = [k for k in need if k not in p]
    if missing:
        raise BudgetError(f"budget: missing input(s) {missing}")
    fref, n = p["fref"], p["n"]
    _check("beta", p["beta"], 0, 1)
    _check("sigma_T2", p["sigma_T2"], 0)
    if p["G"] < 0:
        raise BudgetError("G is negative")
    f = n * fref
    l_ref_floor = 10 ** (p["ref_pn_dbc"] / 10)
    sig_ref2 = ref_jitter2(p["ref_pn_dbc"], fref, p["f1"])
    g = p["kdac"] / (fref * f)
    sigma_t = math.sqrt(detector_sigma2(n, p["sigma_T2"], p["beta"], g, sig_ref2, p.get("sigma_extra", 0.0)))
    k_bb = kbb(sigma_t)
    fc, pm = unity_gain(fref, f, p["beta"], p["kdac"], p["ki"], k_bb, p["latency"])
    band = (p["f1"], p["f2"])
    fm = np.geomspace(*band, points)
    h = transfers(fm, fref, f, p["beta"], p["kdac"], p["ki"], k_bb, p["latency"])
    w = (2 * math.pi * f) ** 2
    curves = {"fm": fm,
              "ring_free": ring_l(fm, f, p["sigma_T2"], p["G"]),
              "ring": ring_l(fm, f, p["sigma_T2"], p["G"]) * h["ring"],
              "ref": n ** 2 * l_ref_floor * h["ref"],
              "bb": w * h["bb"] / fref * BB_RESIDUAL / k_bb ** 2,
              "dac": w * h["dac"] / fref / 12}
    curves["total"] = curves["ring"] + curves["ref"] + curves["bb"] + curves["dac"]
    jit = {k: integrated_jitter(fm, curves[k], f, *band) for k in ("ring", "ref", "bb", "dac", "total")}
    figures = {"bw_hz": fc, "pm_deg": pm, "sigma_t": sigma_t, "kbb": k_bb, "jitter": jit["total"],
               "jitter_ring": jit["ring"], "jitter_ref": jit["ref"], "jitter_bb": jit["bb"],
               "jitter_dac": jit["dac"], "l_1mhz_free": float(ring_l(1e6, f, p["sigma_T2"], p["G"])),
               "flicker_corner": flicker_corner(f, p["sigma_T2"], p["G"])}
    return figures, curves
