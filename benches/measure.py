"""Measurements of the closed-loop run, read from the waveforms that ngspice wrote.

Product code: every figure the loop bench prints comes from these functions. Each raises
MeasureError on a missing, garbled or too short input rather than return a default, so a check
that can't run fails.

Waveform file: ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`: one header line of
names, then one row a time point, the first column time.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be measured from the waveforms given."""


def read_wrdata(path):
    """The columns of an ngspice wrdata file as {name: array}, with 'time' first. Fails on a missing,
    empty, ragged or non-numeric file and on time that does not increase."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} holds {len(lines)} lines, too few")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"waveform file {path}: the first line names no time column: {lines[0][:80]!r}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"waveform file {path}: a value is not a number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"waveform file {path}: rows do not have the {len(names)} columns that its header names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"waveform file {path}: time goes back")
    keep = np.append(np.diff(time) > 0, True)  # a repeated time point (a breakpoint) keeps its last row
    return {name.lower(): data[keep, k] for k, name in enumerate(names)}


def crossings(time, wave, threshold, rising=True, hysteresis=0.0):
    """Times at which wave crosses threshold (upward if rising, else downward), by linear
    interpolation between samples. With hysteresis h, a crossing counts only after the wave has been
    beyond threshold -/+ h on the other side since the last counted one, so ripple near the
    threshold is not counted twice."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("crossings: time and wave must be arrays of one length, at least 2")
    s = wave - threshold if rising else threshold - wave
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    times = time[idx] + (time[idx + 1] - time[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])
    if hysteresis <= 0 or idx.size == 0:
        return times
    kept, last = [], -1
    for k, i in enumerate(idx):
        if s[last + 1:i + 1].min() < -hysteresis:
            kept.append(times[k])
            last = i
    return np.array(kept)


def edges_after(reference_edges, edges):
    """For each reference edge, the first edge at or after it (nan when there is none)."""
    edges = np.asarray(edges, float)
    pos = np.searchsorted(edges, reference_edges, side="left")
    out = np.full(len(reference_edges), np.nan)
    ok = pos < edges.size
    out[ok] = edges[pos[ok]]
    return out


def counts_per_cycle(reference_edges, edges):
    """Edges in each reference cycle [r_k, r_k+1): one count fewer than the reference edges."""
    reference_edges = np.asarray(reference_edges, float)
    pos = np.searchsorted(np.asarray(edges, float), reference_edges, side="left")
    return np.diff(pos)


def sample_at(time, wave, instants):
    """The wave at given instants, by linear interpolation; fails outside the run."""
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sample_at: an instant lies outside the waveform")
    return np.interp(instants, time, wave)


def decode_code(bit_levels, vdd):
    """A binary code from bit voltages, MSB first: bit_levels has one row a bit, one column an instant.
    A level between 30 % and 70 % of vdd is neither 0 nor 1 and fails."""
    bits = np.asarray(bit_levels, float)
    if bits.ndim != 2:
        raise MeasureError("decode_code: expects one row a bit")
    frac = bits / vdd
    if np.any((frac > 0.3) & (frac < 0.7)):
        raise MeasureError("decode_code: a bit sits between the rails")
    weights = 2 ** np.arange(bits.shape[0] - 1, -1, -1)
    return (frac >= 0.5).astype(int).T @ weights


def lock_window(ref_edges, clk_edges, codes, n_ratio=16, cycles=32, phase_pct=2.0, code_lsb=2):
    """The lock criterion of the specification's loop rows over the last `cycles` reference cycles.

    ref_edges: rising reference edges at the IP's pin; clk_edges: rising clk_i edges; codes: the DAC
    code read once in each reference cycle (one per reference edge). Locked when every one of the
    cycles holds exactly n_ratio rising clk_i edges, the delay from each reference edge to the next
    clk_i edge moves by at most phase_pct % of the output period peak to peak, and every code lies
    within +/-code_lsb of the window's median. Returns a dict of the figures and the verdict."""
    ref_edges = np.asarray(ref_edges, float)
    codes = np.asarray(codes)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"lock_window: {ref_edges.size} reference edges, {cycles + 1} needed")
    if codes.size != ref_edges.size:
        raise MeasureError("lock_window: one code a reference edge is needed")
    window = ref_edges[-(cycles + 1):]
    counts = counts_per_cycle(window, clk_edges)
    delays = edges_after(window[:-1], clk_edges) - window[:-1]
    if np.any(np.isnan(delays)):
        raise MeasureError("lock_window: a reference edge has no clk_i edge after it")
    t_ref = float(np.mean(np.diff(window)))
    t_out = t_ref / n_ratio
    # A delay that wraps across a clk_i edge (near 0 or near t_out) is the same phase: unwrap
    # around the window's median so that the peak-to-peak is the phase's movement.
    med = float(np.median(delays))
    delays = med + (delays - med + t_out / 2) % t_out - t_out / 2
    pp = float(np.ptp(delays))
    wcodes = codes[-(cycles + 1):-1]
    code_med = float(np.median(wcodes))
    code_dev = float(np.max(np.abs(wcodes - code_med)))
    locked = bool(np.all(counts == n_ratio) and pp <= phase_pct / 100 * t_out and code_dev <= code_lsb)
    return {"locked": int(locked), "counts_min": int(counts.min()), "counts_max": int(counts.max()),
            "phase_pp_pct": 100 * pp / t_out, "code_median": code_med, "code_dev_lsb": code_dev,
            "delay_ps": 1e12 * med, "t_out": t_out, "window_start": float(window[0])}


def phase_error(ref_edges, clk_edges, t_out, final_delay):
    """Output phase against the reference, one value a reference edge, in output periods (UI),
    relative to the final locked delay and wrapped to (-0.5, 0.5]."""
    delays = edges_after(ref_edges, clk_edges) - np.asarray(ref_edges, float)
    ui = (delays - final_delay) / t_out
    return ui - np.ceil(ui - 0.5)


def settle_index(phase_ui, codes, final_code, phase_tol_ui=0.01, code_lsb=2):
    """First reference cycle from which the phase stays within +/-phase_tol_ui of its final value and
    the code within +/-code_lsb of the final code, to the end. Fails when the run never settles."""
    phase_ui = np.asarray(phase_ui, float)
    codes = np.asarray(codes, float)
    ok = (np.abs(phase_ui) <= phase_tol_ui) & (np.abs(codes - final_code) <= code_lsb)
    if not ok[-1]:
        raise MeasureError("settle_index: the run ends unsettled")
    bad = np.nonzero(~ok)[0]
    return int(bad[-1] + 1) if bad.size else 0


def mean_power(time, volts, amps, t0, t1):
    """Mean of volts * amps over [t0, t1] by the trapezoid rule (W). amps: current out of the
    supply's positive terminal into the circuit (positive when the circuit draws)."""
    time = np.asarray(time, float)
    if t1 <= t0 or t0 < time[0] or t1 > time[-1]:
        raise MeasureError("mean_power: the window lies outside the run")
    grid = np.linspace(t0, t1, 20001)
    p = np.interp(grid, time, np.asarray(volts, float) * np.asarray(amps, float))
    return float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(grid)) / (t1 - t0))


def spur_dbc(time, wave, t0, f_ref, n_ratio=16, harmonics=8, step=None):
    """Largest line at f_carrier +/- k f_ref (k = 1..harmonics, k not a multiple of n_ratio) in the
    spectrum of wave over [t0, t0 + m/f_ref), m the most whole reference cycles that fit, relative to
    the carrier line at n_ratio f_ref, in dBc. The wave is resampled on a uniform grid; the window
    holds whole reference cycles so every line falls on a bin (no window function)."""
    time = np.asarray(time, float)
    m = int(math.floor((time[-1] - t0) * f_ref + 1e-9))
    if m < 4:
        raise MeasureError("spur_dbc: fewer than 4 reference cycles in the window")
    span = m / f_ref
    f_car = n_ratio * f_ref
    step = step or 1 / (f_car * 64)
    npts = int(round(span / step))
    grid = t0 + np.arange(npts) * (span / npts)
    x = np.interp(grid, time, np.asarray(wave, float))
    x = x - x.mean()
    spec = np.abs(np.fft.rfft(x)) / npts
    bin_of = lambda f: int(round(f * span))
    carrier = spec[bin_of(f_car)]
    if carrier <= 0:
        raise MeasureError("spur_dbc: no carrier line")
    lines = [spec[bin_of(f_car + s * k * f_ref)] for k in range(1, harmonics + 1) if k % n_ratio
             for s in (-1, 1)]
    worst = max(lines)
    return 20 * math.log10(max(worst, 1e-30) / carrier)
