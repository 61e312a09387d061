"""Measurements of the closed-loop run, read from the waveforms that ngspice wrote.

Product code: every figure the loop bench prints comes from these functions. Each raises
MeasureError on a missing, garbled or too short input rather than return a default, so a check
that can't run fails.

Waveform file: ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`: one header line of
names, then one row a time point, the first column time.

The run that measure_loop reads (benches/loop.py): from preset codes with a phase error, the loop
settles; the co-simulated logic raises its settled flag, holds on for the lock window's 32
reference cycles, then steps the reference's phase (its step flag) and, a fixed count of
reference cycles later, raises its done flag, on which ngspice stops. The lock window is the 32
reference cycles before the stepped reference edge.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be measured from the waveforms given."""


def _finite(name, values):
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: holds values that are not finite")
    return values


def read_wrdata(path):
    """The columns of an ngspice wrdata file as {name: array}, with 'time' first. Fails on a missing,
    empty, ragged or non-numeric file, on fewer than two rows of data (blank lines are not rows) and
    on time that does not increase."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} holds {max(len(lines) - 1, 0)} rows of data, fewer than two")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"waveform file {path}: the first line names no time column: {lines[0][:80]!r}")
    if len({name.lower() for name in names}) != len(names):
        raise MeasureError(f"waveform file {path}: a column name repeats")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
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
    if keep.sum() < 2:
        raise MeasureError(f"waveform file {path}: one time point only")
    return {name.lower(): data[keep, k] for k, name in enumerate(names)}


def crossings(time, wave, threshold, rising=True, hysteresis=0.0):
    """Times at which wave crosses threshold (upward if rising, else downward), by linear
    interpolation between samples. With hysteresis h, a crossing counts only after the wave has been
    beyond threshold -/+ h on the other side since the last counted one, so ripple near the
    threshold is not counted twice."""
    time = _finite("crossings: time", time)
    wave = _finite("crossings: wave", wave)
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


def first_decisions(time, bb, ref_edges, vdd, count, before=0.1e-9):
    """The detector's decisions on the first `count` reference edges' pulses: bb (1 = ring early) as
    the set-reset latch holds it through each cycle, sampled `before` s ahead of the next reference
    edge (edges 1 .. count). Fails with too few edges, an instant outside the run, or a level between
    30 and 70 % of vdd."""
    ref_edges = np.asarray(ref_edges, float)
    if count < 1 or ref_edges.size < count + 1:
        raise MeasureError(f"first_decisions: {ref_edges.size} reference edges for {count} decisions")
    levels = _finite("first_decisions", sample_at(time, bb, ref_edges[1:count + 1] - before)) / vdd
    if np.any((levels > 0.3) & (levels < 0.7)):
        raise MeasureError("first_decisions: bb sits between the rails when read")
    return [int(x) for x in levels >= 0.5]


def decode_code(bit_levels, vdd):
    """A binary code from bit voltages, MSB first: bit_levels has one row a bit, one column an instant.
    A level between 30 % and 70 % of vdd is neither 0 nor 1 and fails."""
    bits = _finite("decode_code", bit_levels)
    if bits.ndim != 2:
        raise MeasureError("decode_code: expects one row a bit")
    frac = bits / vdd
    if np.any((frac > 0.3) & (frac < 0.7)):
        raise MeasureError("decode_code: a bit sits between the rails")
    weights = 2 ** np.arange(bits.shape[0] - 1, -1, -1)
    return (frac >= 0.5).astype(int).T @ weights


def _window_slice(n_edges, cycles, end):
    """Indices [first, end] of the reference edges that bound `cycles` cycles ending at edge `end`."""
    end = n_edges - 1 if end is None else int(end)
    if end < 0:
        end += n_edges
    if not 0 <= end < n_edges:
        raise MeasureError(f"lock window: its last edge {end} is not one of the {n_edges} reference edges")
    first = end - cycles
    if first < 0:
        raise MeasureError(f"lock window: {end + 1} reference edges up to its end, {cycles + 1} needed")
    return first, end


def unwrap_delays(delays, t_out):
    """Delays from reference edges to the next clk_i edge, unwrapped modulo the output period t_out
    about their circular mean (the mean of the unit phasors): a delay that wraps across a clk_i edge
    (near 0 or near t_out) is the same phase, so the peak-to-peak of the result is the phase's
    movement. The centre is the circular mean, not the plain median: with as many delays just above 0
    as just below t_out the median of the raw delays falls half a period away, and nothing would be
    unwrapped. The result is shifted by whole periods so that its median lies in [0, t_out).
    Returns (delays, median). Fails on no delays, a non-finite one or a period that is not positive."""
    d = _finite("unwrap_delays: delays", delays)
    if d.ndim != 1 or d.size == 0 or not (np.isfinite(t_out) and t_out > 0):
        raise MeasureError("unwrap_delays: one or more delays and a positive output period are needed")
    centre = t_out * float(np.angle(np.mean(np.exp(2j * np.pi * d / t_out)))) / (2 * np.pi)
    # whole periods added to each delay, so that the values themselves are kept exactly
    x = d + t_out * np.round((centre - d) / t_out)
    x = x - t_out * math.floor(float(np.median(x)) / t_out)
    return x, float(np.median(x))


def lock_window(ref_edges, clk_edges, codes, n_ratio=16, cycles=32, phase_pct=2.0, code_lsb=2, end=None):
    """The window part of the specification's lock criterion, over the `cycles` reference cycles
    that end at reference edge index `end` (the last edge when None).

    ref_edges: rising reference edges at the IP's pin; clk_edges: rising clk_i edges; codes: the DAC
    code read once in each reference cycle (one per reference edge: codes[k] is the code over the
    cycle that starts at ref_edges[k]). The window passes when every one of its cycles holds exactly
    n_ratio rising clk_i edges (counts_ok), the delay from each reference edge to the next clk_i edge
    moves by at most phase_pct % of the output period peak to peak (phase_ok), and every code lies
    within +/-code_lsb of the window's median (code_ok)."""
    ref_edges = _finite("lock_window: reference edges", ref_edges)
    clk_edges = _finite("lock_window: clk_i edges", clk_edges)
    codes = _finite("lock_window: codes", codes)
    if codes.size != ref_edges.size:
        raise MeasureError(f"lock_window: {codes.size} codes for {ref_edges.size} reference edges (one each)")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(clk_edges) <= 0):
        raise MeasureError("lock_window: edges must increase")
    first, end = _window_slice(ref_edges.size, cycles, end)
    window = ref_edges[first:end + 1]
    counts = counts_per_cycle(window, clk_edges)
    delays = edges_after(window[:-1], clk_edges) - window[:-1]
    if np.any(np.isnan(delays)):
        raise MeasureError("lock_window: a reference edge has no clk_i edge after it")
    t_ref = float(np.mean(np.diff(window)))
    t_out = t_ref / n_ratio
    delays, med = unwrap_delays(delays, t_out)
    pp = float(np.ptp(delays))
    wcodes = codes[first:end]
    code_med = float(np.median(wcodes))
    code_dev = float(np.max(np.abs(wcodes - code_med)))
    counts_ok = bool(np.all(counts == n_ratio))
    phase_ok = bool(pp <= phase_pct / 100 * t_out)
    code_ok = bool(code_dev <= code_lsb)
    return {"locked": int(counts_ok and phase_ok and code_ok),
            "counts_ok": int(counts_ok), "phase_ok": int(phase_ok), "code_ok": int(code_ok),
            "counts_min": int(counts.min()), "counts_max": int(counts.max()),
            "phase_pp_pct": 100 * pp / t_out, "code_median": code_med, "code_dev_lsb": code_dev,
            "delay_ps": 1e12 * med, "wander_ps": 1e12 * float(np.max(np.abs(delays - med))),
            "t_out": t_out, "window_first": first, "window_end": end,
            "window_start": float(window[0]), "window_stop": float(window[-1])}


def first_edge_for_phase(clk_edges, t_fit, t_earliest, lock_delay, t_out, target_ui=0.5):
    """Where to put the first reference edge so that the ring, running free, meets it target_ui
    output periods from its locked phase: the time t >= t_earliest (s) at which the next free-running
    clk_i edge comes lock_delay + target_ui t_out after t (mod t_out).

    clk_edges: the free-running clk_i rising edges (s) of a pre-run of the same deck; the edges at or
    after t_fit are fitted by a straight line (edge n = t0 + n T), which predicts the edges beyond the
    pre-run. lock_delay: the delay (s) from a reference edge to the next clk_i edge when locked
    (the corner's preset, from an earlier run). Returns (t, T): the edge time and the fitted period.
    Fails with fewer than 8 edges to fit, a fitted period off t_out by more than 10 %, or edges whose
    scatter about the line exceeds 2 % of the period (the ring not yet running steadily)."""
    edges = _finite("first_edge_for_phase: edges", clk_edges)
    if not (np.isfinite(t_fit) and np.isfinite(t_earliest) and np.isfinite(lock_delay) and t_out > 0):
        raise MeasureError("first_edge_for_phase: non-finite times or a period that is not positive")
    use = edges[edges >= t_fit]
    if use.size < 8:
        raise MeasureError(f"first_edge_for_phase: {use.size} edges after the fit's start, at least 8 needed")
    n = np.arange(use.size)
    period, t0 = np.polyfit(n, use, 1)
    if abs(period - t_out) > 0.1 * t_out:
        raise MeasureError(f"first_edge_for_phase: the ring runs at a period of {period * 1e12:.2f} ps, "
                           f"not near {t_out * 1e12:.2f} ps")
    scatter = float(np.max(np.abs(use - (t0 + period * n))))
    if scatter > 0.02 * period:
        raise MeasureError(f"first_edge_for_phase: the edges scatter {scatter * 1e12:.2f} ps about a line")
    # the reference edge t must sit lock_delay + target_ui T before an edge: t = edge_k - that
    lead = lock_delay + target_ui * period
    k = np.ceil((t_earliest + lead - t0) / period)
    return float(t0 + k * period - lead), float(period)


def phase_error(ref_edges, clk_edges, t_out, final_delay):
    """Output phase against the reference, one value a reference edge, in output periods (UI),
    relative to the final locked delay and wrapped to (-0.5, 0.5]. Positive: the output is late."""
    delays = edges_after(ref_edges, clk_edges) - np.asarray(ref_edges, float)
    if np.any(np.isnan(delays)):
        raise MeasureError("phase_error: a reference edge has no clk_i edge after it")
    ui = (delays - final_delay) / t_out
    return ui - np.ceil(ui - 0.5)


def output_phase_unwrapped(ref_edges, clk_edges, t_out, n_ratio=16, upto=None):
    """The output's lateness against the reference at reference edges 0 .. upto (all when None), in
    output periods (UI), followed cycle by cycle from the first edge: the delay from each reference
    edge to the next rising clk_i edge over t_out, less the clk_i edges counted beyond n_ratio a
    cycle since the first reference edge (a cycle with n_ratio + 1 edges is a whole period gained:
    the output one UI earlier; n_ratio - 1, one UI later). So the trace neither wraps at a clk_i edge
    nor loses a slipped period. Positive: later. Fails when an edge has no clk_i edge after it."""
    ref = _finite("output_phase_unwrapped: reference edges", ref_edges)
    clk = _finite("output_phase_unwrapped: clk_i edges", clk_edges)
    if ref.ndim != 1 or ref.size == 0 or np.any(np.diff(ref) <= 0) or np.any(np.diff(clk) <= 0):
        raise MeasureError("output_phase_unwrapped: edges must increase")
    if not (np.isfinite(t_out) and t_out > 0):
        raise MeasureError("output_phase_unwrapped: the output period must be positive")
    upto = ref.size - 1 if upto is None else int(upto)
    if not 0 <= upto < ref.size:
        raise MeasureError(f"output_phase_unwrapped: edge {upto} is not one of the {ref.size} reference edges")
    ref = ref[:upto + 1]
    pos = np.searchsorted(clk, ref, side="left")
    if np.any(pos >= clk.size):
        raise MeasureError("output_phase_unwrapped: a reference edge has no clk_i edge after it")
    extra = pos - pos[0] - n_ratio * np.arange(ref.size)  # edges beyond n_ratio a cycle so far
    return (clk[pos] - ref) / t_out - extra


def settle_index(phase_ui, codes, final_code, counts, n_ratio=16, phase_tol_ui=0.02, code_lsb=2, end=None):
    """First reference cycle from which every cycle holds n_ratio rising clk_i edges, the phase stays
    within +/-phase_tol_ui of its final value and the code within +/-code_lsb of the final code, up
    to cycle `end` (excluded; all when None). counts[k] is the edge count of the cycle from
    reference edge k to k + 1: a cycle of n_ratio -/+ 1 edges is a whole output period slipped,
    which the phase, taken modulo a period, does not show. Fails when the stretch ends unsettled,
    and on counts that are missing, not whole numbers or fewer than the cycles judged."""
    phase_ui = _finite("settle_index: phase", phase_ui)
    codes = _finite("settle_index: codes", codes)
    if counts is None:
        raise MeasureError("settle_index: no edge counts")
    counts = _finite("settle_index: edge counts", counts)
    if phase_ui.size != codes.size or phase_ui.size == 0:
        raise MeasureError("settle_index: one phase and one code a reference cycle are needed")
    end = phase_ui.size if end is None else int(end)
    if counts.ndim != 1 or counts.size < end or np.any(counts != np.round(counts)):
        raise MeasureError(f"settle_index: {counts.size} edge counts for {end} cycles, or counts that are not whole")
    ok = ((np.abs(phase_ui[:end]) <= phase_tol_ui) & (np.abs(codes[:end] - final_code) <= code_lsb)
          & (counts[:end] == n_ratio))
    if ok.size == 0 or not ok[-1]:
        raise MeasureError("settle_index: the run ends unsettled")
    bad = np.nonzero(~ok)[0]
    return int(bad[-1] + 1) if bad.size else 0


def lock_verdict(ref_edges, clk_edges, codes, n_ratio=16, cycles=32, end=None, phase_pct=2.0,
                 code_lsb=2, start_dac_lsb=4, start_phase_ui=0.25, settle_margin=4):
    """The specification's whole lock criterion: the window (lock_window, the `cycles` cycles that
    end at reference edge `end`) AND the run's start at least start_dac_lsb DAC LSB (start_dac_ok)
    and start_phase_ui output periods (start_phase_ok) from lock, both measured here against the
    window (its median code, its median delay), AND the loop settled before the window
    (settled_before_window: from a cycle at least settle_margin cycles before the window's first,
    every cycle up to the window's end holds n_ratio clk_i edges, has its phase within +/-phase_pct %
    of an output period of the window's median delay and its code within +/-code_lsb of the window's
    median code). The margin makes the condition more than the window's own: a loop that only
    arrives as the window opens has its reaction to the arrival (the tracking loop's latency, 3
    reference cycles from a decision to a new code, and one more until the detector sees it) inside
    the window. The start is the first cycle's code and the first reference edge's phase, followed
    cycle by cycle to the window with its edge counts (output_phase_unwrapped) and measured against
    the lock point that the window holds (the median of the same trace over the window's edges), so
    neither modulo a period (a whole period slipped on the way counts) nor modulo half a period (the
    ring has two lock points half a period apart: the one reached is the one measured against);
    start_phase_ui is signed (positive: the start was late)."""
    lock = lock_window(ref_edges, clk_edges, codes, n_ratio=n_ratio, cycles=cycles,
                       phase_pct=phase_pct, code_lsb=code_lsb, end=end)
    ref_edges = np.asarray(ref_edges, float)
    clk_edges = np.asarray(clk_edges, float)
    codes = np.asarray(codes, float)
    first, last = lock["window_first"], lock["window_end"]
    phase = phase_error(ref_edges, clk_edges, lock["t_out"], lock["delay_ps"] * 1e-12)
    track = output_phase_unwrapped(ref_edges, clk_edges, lock["t_out"], n_ratio=n_ratio, upto=last - 1)
    final_code = lock["code_median"]
    start_dac = float(codes[0])
    start_phase = float(track[0] - np.median(track[first:last]))
    try:
        settle = settle_index(phase, codes, final_code, counts_per_cycle(ref_edges, clk_edges),
                              n_ratio=n_ratio, phase_tol_ui=phase_pct / 100, code_lsb=code_lsb, end=last)
    except MeasureError:
        settle = None
    verdict = {
        "counts_ok": lock["counts_ok"], "phase_ok": lock["phase_ok"], "code_ok": lock["code_ok"],
        "start_dac_ok": int(abs(start_dac - final_code) >= start_dac_lsb),
        "start_phase_ok": int(abs(start_phase) >= start_phase_ui),
        "settled_before_window": int(settle is not None and settle <= lock["window_first"] - settle_margin),
    }
    verdict["locked"] = int(all(verdict.values()))
    return verdict | {"lock": lock, "phase_ui": phase, "settle_index": settle,
                      "dac_start": start_dac, "start_phase_ui": start_phase}


def seq_lock_verdict(ref_edges, clk_edges, codes, states, lock, n_ratio=16, cycles=32, acq_state=4,
                     locked_state=6, **criterion):
    """The lock criterion of a run with the product's sequencer, judged after its lock flag.
    states[k], lock[k], codes[k]: the sequencer's state, the lock flag and the DAC code over
    reference cycle k (ref_edges[k] to ref_edges[k + 1]; codes one a reference edge, as lock_verdict
    takes them). The run starts where acquisition first
    starts (first_acq: the first cycle in state acq_state; the injection's first pulse is the edge
    that ends it), so the start's code and phase are those of that cycle's first edge, before any
    pulse. The window is the `cycles` cycles after the cycle in which the flag first reads high
    (flag). Figures: acq_entries (cycles in acq_state whose previous cycle was not), first_acq,
    flag (None: never), held (the flag high and the state locked_state in every cycle from the flag
    to the window's end), and lock_verdict's conditions over cycles first_acq .. the window's end
    (criterion: its tolerances). locked_seq = 1 only when lock_verdict's locked, held and a single
    entry into acquisition (no re-entry) all hold. A run that ends before the window, or that has
    no acquisition or no flag, gives locked_seq 0 with the reason; inputs of unequal or too short
    length fail."""
    ref_edges = np.asarray(ref_edges, float)
    states = np.asarray(states, int)
    lock = np.asarray(lock, int)
    codes = np.asarray(codes, float)
    n = ref_edges.size - 1
    if n < 1 or states.size < n or lock.size < n or codes.size != ref_edges.size:
        raise MeasureError(f"seq_lock_verdict: {n} cycles, {states.size} states, {lock.size} flags, "
                           f"{codes.size} codes (one a reference edge)")
    if np.any((lock != 0) & (lock != 1)):
        raise MeasureError("seq_lock_verdict: a lock flag that is neither 0 nor 1")
    states, lock = states[:n], lock[:n]
    in_acq = states == acq_state
    entries = int(np.sum(in_acq & np.concatenate([[True], ~in_acq[:-1]])))
    out = {"acq_entries": entries, "first_acq": None, "flag": None, "held": 0, "locked_seq": 0}
    if entries == 0:
        return out | {"reason": "no acquisition"}
    first = int(np.flatnonzero(in_acq)[0])
    out["first_acq"] = first
    flags = np.flatnonzero(lock[first:] == 1)
    if flags.size == 0:
        return out | {"reason": "no lock flag"}
    flag = first + int(flags[0])
    out["flag"] = flag
    end = flag + 1 + cycles  # the window's last edge
    if end > n:
        return out | {"reason": f"the run ended {end - n} cycles before the window's end"}
    out["held"] = int(np.all(lock[flag:end] == 1) and np.all(states[flag:end] == locked_state))
    v = lock_verdict(ref_edges[first:end + 1], clk_edges, codes[first:end + 1], n_ratio=n_ratio, cycles=cycles,
                     end=end - first, **criterion)
    out |= {k: v[k] for k in ("counts_ok", "phase_ok", "code_ok", "start_dac_ok", "start_phase_ok",
                              "settled_before_window", "locked", "dac_start", "start_phase_ui", "settle_index")}
    out["lock"] = v["lock"]
    out["phase_ui"] = v["phase_ui"]
    out["locked_seq"] = int(v["locked"] == 1 and out["held"] == 1 and entries == 1)
    if not out["locked_seq"]:
        out["reason"] = ("re-entered acquisition" if entries > 1 else "the flag did not hold" if not out["held"]
                         else "the lock criterion")
    return out


def mean_power(time, volts, amps, t0, t1):
    """Mean of volts * amps over [t0, t1] by the trapezoid rule (W). amps: current out of the
    supply's positive terminal into the circuit (positive when the circuit draws)."""
    time = _finite("mean_power: time", time)
    if t1 <= t0 or t0 < time[0] or t1 > time[-1]:
        raise MeasureError("mean_power: the window lies outside the run")
    p = _finite("mean_power: power", np.asarray(volts, float) * np.asarray(amps, float))
    inside = (time > t0) & (time < t1)
    grid = np.concatenate([[t0], time[inside], [t1]])
    pg = np.interp(grid, time, p)
    return float(np.sum((pg[1:] + pg[:-1]) / 2 * np.diff(grid)) / (t1 - t0))


def spur_lines(time, wave, t0, t1, f_ref, n_ratio=16, harmonics=8, step=None):
    """Lines at f_carrier +/- k f_ref (k = 1..harmonics, k not a multiple of n_ratio) in the spectrum
    of wave over [t0, t0 + m/f_ref), m the most whole reference cycles that fit before t1, relative
    to the carrier line at n_ratio f_ref: {(k, sign): dBc}, sign -1 below the carrier, +1 above.
    The wave is resampled on a uniform grid; the window holds whole reference cycles so every line
    falls on a bin (no window function)."""
    time = _finite("spur: time", time)
    wave = _finite("spur: wave", wave)
    if not time[0] <= t0 < t1 <= time[-1]:
        raise MeasureError("spur: the window lies outside the run")
    m = int(math.floor((t1 - t0) * f_ref + 1e-6))
    if m < 4:
        raise MeasureError("spur: fewer than 4 reference cycles in the window")
    span = m / f_ref
    f_car = n_ratio * f_ref
    step = step or 1 / (f_car * 64)
    npts = int(round(span / step))
    grid = t0 + np.arange(npts) * (span / npts)
    x = np.interp(grid, time, wave)
    x = x - x.mean()
    spec = np.abs(np.fft.rfft(x)) / npts
    bin_of = lambda f: int(round(f * span))
    carrier = spec[bin_of(f_car)]
    if carrier <= 0:
        raise MeasureError("spur: no carrier line")
    return {(k, s): 20 * math.log10(max(spec[bin_of(f_car + s * k * f_ref)], 1e-30) / carrier)
            for k in range(1, harmonics + 1) if k % n_ratio for s in (-1, 1)}


def spur_dbc(time, wave, t0, t1, f_ref, n_ratio=16, harmonics=8, step=None):
    """The largest of spur_lines: the specification's spur figure (dBc)."""
    return max(spur_lines(time, wave, t0, t1, f_ref, n_ratio, harmonics, step).values())


def position_periods(window_ref_edges, clk_edges, n_ratio=16):
    """Mean period of each of the n_ratio clk_i edge positions over a window: position j is the time
    from the j-th rising clk_i edge at or after a reference edge to the next one (j = 0 .. n-1; the
    last one runs to the first edge of the next cycle), averaged over the window's cycles. The edge
    the injection pulls shows as the one position whose period differs (the sawtooth)."""
    ref = _finite("position_periods: reference edges", window_ref_edges)
    clk = _finite("position_periods: clk_i edges", clk_edges)
    if ref.size < 2:
        raise MeasureError("position_periods: at least one whole reference cycle is needed")
    if np.any(counts_per_cycle(ref, clk) != n_ratio):
        raise MeasureError(f"position_periods: a cycle does not hold {n_ratio} clk_i edges")
    periods = []
    for r in ref[:-1]:
        pos = int(np.searchsorted(clk, r, side="left"))
        if pos + n_ratio >= clk.size:
            raise MeasureError("position_periods: the clk_i edges end inside the window")
        periods.append(np.diff(clk[pos:pos + n_ratio + 1]))
    return np.mean(periods, axis=0)


def step_response(ref_edges, clk_edges, step_index, locked_delay, t_out):
    """The output phase against the reference from a reference phase step on, one value a reference
    edge (ps): the delay from reference edge step_index + k to the next rising clk_i edge minus the
    locked delay before the step, wrapped to within half an output period. Right after a step of
    +S ps (the reference later) the output has not moved yet, so k = 0 reads about -S; it settles
    back to 0 as the injection and the loop pull the ring onto the new phase."""
    ref = _finite("step_response: reference edges", ref_edges)
    if not 0 < step_index < ref.size:
        raise MeasureError("step_response: the step edge is not among the reference edges")
    ui = phase_error(ref[step_index:], clk_edges, t_out, locked_delay)
    return 1e12 * t_out * ui


def settled_after(trace_ps, tol_ps, tail=4):
    """Index from which |trace| stays within tol_ps to its end; fails unless the last `tail` samples
    are all inside (a trace that ends unsettled has no settled step response)."""
    trace = _finite("settled_after: trace", trace_ps)
    if trace.size < tail:
        raise MeasureError(f"settled_after: {trace.size} samples, at least {tail} needed")
    ok = np.abs(trace) <= tol_ps
    if not ok[-tail:].all():
        raise MeasureError("settled_after: the step response has not settled by the run's end")
    bad = np.nonzero(~ok)[0]
    return int(bad[-1] + 1) if bad.size else 0


def step_error_pct(transistor, model, step):
    """Largest |transistor - model| of two step responses (ps, one value a reference cycle from the
    step on, k = 0 first), over the cycles both hold, as a percentage of |step| (ps). Fails on an
    empty or non-finite response, on fewer than 2 common cycles, and on a zero step."""
    a = _finite("step_error_pct: transistor", transistor)
    b = _finite("step_error_pct: model", model)
    if not np.isfinite(step) or step == 0:
        raise MeasureError("step_error_pct: the step must be a finite, non-zero number of ps")
    n = min(a.size, b.size)
    if n < 2:
        raise MeasureError(f"step_error_pct: {n} common cycles, at least 2 needed")
    return float(100 * np.max(np.abs(a[:n] - b[:n])) / abs(step))


def parse_step_lines(text):
    """The step response printed by a model run (model/run_step.sh): one line `k phase_ps` a
    reference cycle, k = 0, 1, 2, ... in order; other lines (`name = value`) are skipped. Fails on
    no response, a k out of order and a value that is not a finite number."""
    ks, values = [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2 or "=" in line:
            continue
        try:
            k, value = int(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"parse_step_lines: not a `k phase_ps` line: {line!r}") from None
        if k != len(ks):
            raise MeasureError(f"parse_step_lines: k = {k} where {len(ks)} comes next")
        ks.append(k)
        values.append(value)
    if not values:
        raise MeasureError("parse_step_lines: no `k phase_ps` line")
    return _finite("parse_step_lines", values)


def measure_loop(path, vdd, fref, nd, n_ratio=16, window=32, step_ps=None, hysteresis_frac=0.1,
                 code_delay_frac=0.75):
    """Every figure of one loop run from its waveform file.

    Columns read (by name): time, v(ref) (the IP's ref pin), v(clk_i), v(vdda) and i(vdda) (the
    macro's supply), v(d<nd-1>) .. v(d0) (the DAC pins, read code_delay_frac of a reference period
    after each reference edge: the code over that cycle), v(l_step) (the logic's step flag: the
    first reference edge after it rises is the stepped one) and v(l_done) (the logic's done flag,
    which stops the run: low at the end means the run hit its hard maximum).
    Without a step in the run, the window is the last `window` cycles and no step figures are
    given. Returns (figures, trace)."""
    w = read_wrdata(path)
    need = ["time", "v(ref)", "v(clk_i)", "v(vdda)", "i(vdda)", "v(l_step)", "v(l_done)"] + \
           [f"v(d{k})" for k in range(nd - 1, -1, -1)]
    missing = [name for name in need if name not in w]
    if missing:
        raise MeasureError(f"measure_loop: the waveforms lack {', '.join(missing)}")
    t = w["time"]
    t_ref = 1 / fref
    hyst = hysteresis_frac * vdd
    ref = crossings(t, w["v(ref)"], vdd / 2, hysteresis=hyst)
    clk = crossings(t, w["v(clk_i)"], vdd / 2, hysteresis=hyst)
    ref = ref[ref + code_delay_frac * t_ref < t[-1]]
    if ref.size < window + 2:
        raise MeasureError(f"measure_loop: {ref.size} reference edges, at least {window + 2} needed")
    levels = np.array([sample_at(t, w[f"v(d{k})"], ref + code_delay_frac * t_ref) for k in range(nd - 1, -1, -1)])
    codes = decode_code(levels, vdd)
    done = int(w["v(l_done)"][-1] > vdd / 2)
    step_at = crossings(t, w["v(l_step)"], vdd / 2)
    step_index = None
    if step_at.size:
        after = np.nonzero(ref > step_at[0])[0]
        if after.size == 0:
            raise MeasureError("measure_loop: the step flag rose after the last reference edge")
        step_index = int(after[0])
    figures = {"done": done}
    if clk.size == 0 or clk[-1] < ref[-2]:
        # the ring stopped (no clk_i edge in the last reference cycle): a finished run that is
        # plainly not locked; nothing else of the lock window can be measured
        figures |= {"locked": 0, "dac_start": int(codes[0])}
        return figures, {"figures": figures}
    end = step_index if step_index is not None else ref.size - 1
    v = lock_verdict(ref, clk, codes, n_ratio=n_ratio, cycles=window, end=end)
    lock = v["lock"]
    t0, t1 = lock["window_start"], lock["window_stop"]
    power = mean_power(t, w["v(vdda)"], w["i(vdda)"], t0, t1)
    lines = spur_lines(t, w["v(clk_i)"] - vdd / 2, t0, t1, fref, n_ratio=n_ratio)
    # the 16 positions are defined only when every window cycle holds 16 edges
    periods = position_periods(ref[lock["window_first"]:end + 1], clk, n_ratio) if lock["counts_ok"] else []
    settle = v["settle_index"]
    figures |= {k: v[k] for k in ("locked", "counts_ok", "phase_ok", "code_ok", "start_dac_ok",
                                  "start_phase_ok", "settled_before_window")}
    figures |= {
        "settle_ns": None if settle is None else (ref[settle] - ref[0]) * 1e9,
        "settle_cycles": settle,
        "window_first_cycle": lock["window_first"],
        "dac_start": int(codes[0]),
        "dac_final": lock["code_median"],
        "dac_offset_lsb": abs(float(codes[0]) - lock["code_median"]),
        "start_phase_ui": v["start_phase_ui"],
        "phase_pp_pct": lock["phase_pp_pct"],
        "lock_delay_ps": lock["delay_ps"],  # ref pin to the next clk_i edge, the window's median
        "lock_wander_ps": lock["wander_ps"],  # the largest distance of the window's delays from it
        "code_dev_lsb": lock["code_dev_lsb"],
        "counts_min": lock["counts_min"],
        "counts_max": lock["counts_max"],
        "power_mw": -power * 1e3,  # i(vdda) is the source's current, into its positive terminal
        "spur_dbc": max(lines.values()),
    }
    for (k, s), dbc in sorted(lines.items()):
        figures[f"spur_{'m' if s < 0 else 'p'}{k}_dbc"] = dbc
    for j, p in enumerate(periods):
        figures[f"period_pos{j:02d}_ps"] = 1e12 * p
    per_cycle_mw = [-1e3 * mean_power(t, w["v(vdda)"], w["i(vdda)"], a, b) for a, b in zip(ref[:-1], ref[1:])]
    trace = {"ref_ns": list(ref * 1e9), "phase_ui": list(v["phase_ui"]), "codes": [int(c) for c in codes],
             "power_mw": per_cycle_mw, "step_index": step_index,
             "settle_index": settle, "window_start_ns": t0 * 1e9, "window_stop_ns": t1 * 1e9,
             "position_periods_ps": [1e12 * p for p in periods],
             "spur_lines_dbc": {f"{k * s:+d}": dbc for (k, s), dbc in lines.items()}}
    if step_index is not None:
        if step_index < 2:
            raise MeasureError("measure_loop: the step comes before two whole reference cycles")
        # the step shows as one reference period longer (or shorter) by the step
        jump = (ref[step_index] - ref[step_index - 1]) - (ref[step_index - 1] - ref[step_index - 2])
        figures["step_measured_ps"] = 1e12 * jump
        if step_ps is not None and abs(1e12 * jump - step_ps) > 0.1 * abs(step_ps):
            raise MeasureError(f"measure_loop: the reference moved by {1e12 * jump:.2f} ps at the step, "
                               f"not the {step_ps} ps asked for")
        response = step_response(ref, clk, step_index, lock["delay_ps"] * 1e-12, lock["t_out"])
        trace["step"] = {"step_ps": step_ps, "k": list(range(response.size)),
                         "phase_ps": [float(x) for x in response]}
        figures["step_ps"] = step_ps
        try:  # settled: within the lock window's phase tolerance (2 % of an output period)
            figures["step_settle_cycles"] = settled_after(response, 0.02 * 1e12 * lock["t_out"])
        except MeasureError:
            figures["step_settle_cycles"] = None
    trace["figures"] = figures
    return figures, trace
