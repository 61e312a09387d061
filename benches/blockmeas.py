"""Block measurements on transistors for the model: the ring's tuning, its oscillator gain, the
injection's strength, the detector's offset against the injection's null, the clk_bb trim gain,
the ring's impulse sensitivity function (ISF) from charge kicks and each ring device's noise
current from .noise at bias points of the cycle.

Two halves:
- pure measurement functions on edge lists and waveforms (tested by tests/test_blockmeas.py with
  synthetic inputs whose answers are known); each raises MeasureError on a missing, garbled or too
  short input rather than return a default;
- deck builders and a runner (measure_blocks) that simulate the leaves as they stand in ip/ at run
  time: the port lists of ring_osc, pulse_gen, bbpd and the tap dummies are read from the netlists,
  so a change of bus width or an added port either maps by name or fails with a message.

Conventions:
- e (s): the ring's timing error at the output, ring zero crossing (p0 - n0, either direction)
  minus the injection pulse's centre; e < 0: the ring is early.
- pull c (s): the change of e that one pulse makes (e after minus e before, both read from the
  free-running stretches around it, extrapolated to the pulse centre).
- bb: 1 = ring early, as the macro's bb (q0 XOR q2 of the detectors on stages 0 and 2).
- ISF h (s/C): edge shift (positive: later) per charge put into a node.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure as m  # noqa: E402
import netlist as nl  # noqa: E402
from measure import MeasureError  # noqa: E402,F401


# ----------------------------------------------------------------------------------------------
# netlist reading
# ----------------------------------------------------------------------------------------------

def subckt(text, name):
    """(ports, body lines) of `.subckt name` in text (benches/netlist.py: ports lowercase; the body's
    element and dot lines, continuation lines joined, without comments and blank lines, stripped).
    Fails when it is missing or the text does not read."""
    try:
        sub = nl.subckt(text, name)
    except nl.NetlistError as e:
        raise MeasureError(f"netlist: {e}") from e
    return [p.lower() for p in sub.ports], [ln.text.strip() for ln in sub.body if ln.kind == "netlist"]


def bus(ports, prefix):
    """The ports prefix<k> of a bus, MSB first; fails when they are not prefix<n-1> .. prefix0."""
    bits = [p for p in ports if re.fullmatch(rf"{prefix}\d+", p)]
    width = len(bits)
    if bits != [f"{prefix}{k}" for k in range(width - 1, -1, -1)]:
        raise MeasureError(f"netlist: the {prefix} bus is not {prefix}{width - 1} .. {prefix}0 in order: {bits}")
    return bits


def devices(body):
    """Device lines (N or M) of a subckt body: name, d, g, s, b, model, the rest."""
    out = []
    for s in body:
        if s[0] in "NnMm":
            w = s.split()
            if len(w) < 6:
                raise MeasureError(f"netlist: device line too short: {s[:60]}")
            out.append({"name": w[0], "d": w[1].lower(), "g": w[2].lower(), "s": w[3].lower(),
                        "b": w[4].lower(), "model": w[5], "rest": " ".join(w[6:])})
    return out


def connect(ports, nets, who):
    """Instance nodes for a port list from a {port: net} map; fails on a port it cannot map."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise MeasureError(f"{who}: no bench net for port(s) {missing}; the bench maps "
                           f"{sorted(nets)}")
    return " ".join(nets[p] for p in ports)


# ----------------------------------------------------------------------------------------------
# measurements on edges and waveforms (pure functions)
# ----------------------------------------------------------------------------------------------

def frequency(edges, t_from, periods=None):
    """Mean frequency of a list of rising edges after t_from (over `periods` periods if given)."""
    e = np.asarray(edges, float)
    e = e[e >= t_from]
    if periods is not None:
        e = e[:periods + 1]
    if e.size < 3:
        raise MeasureError(f"frequency: {e.size} edges after {t_from:g} s, at least 3 needed")
    return (e.size - 1) / (e[-1] - e[0])


def segmented_fit(edges, events, guard_after, guard_before, order=2):
    """Fit edge times of a free-running oscillator whose phase steps at given events.

    Model: t = off[s] + P(n), n the edge's whole-period index (counted across the run), s the
    segment (edges between two events), P a polynomial of the given order with P(0) = 0 shared by
    every segment (the slow drift of the period). Edges closer than guard_after after an event or
    guard_before before the next one are left out. Indices across a gap are counted from the local
    period, so a step smaller than half a period is read unambiguously.
    Returns dict: off (one a segment, len(events) + 1), coef (P's coefficients, lowest order first,
    P(n) = sum coef[j] n^(j+1)), period (P'(0)), n0 (the index origin's time off[0]), rms (s, residual),
    and a function at(s, n) giving the fitted time of edge index n in segment s."""
    edges = np.sort(np.asarray(edges, float))
    events = np.sort(np.asarray(events, float))
    if edges.size < 4:
        raise MeasureError("segmented_fit: fewer than 4 edges")
    bounds = np.concatenate([[-np.inf], events, [np.inf]])
    kept = []
    for s in range(len(bounds) - 1):
        lo, hi = bounds[s] + guard_after, bounds[s + 1] - guard_before
        sel = edges[(edges >= lo) & (edges <= hi)]
        if sel.size < 1:
            raise MeasureError(f"segmented_fit: segment {s} holds no edge")
        kept.append(sel)
    if sum(sel.size for sel in kept) < len(kept) + order + 1:
        raise MeasureError("segmented_fit: too few edges for the segments and the drift")
    inside = np.concatenate([np.diff(sel) for sel in kept if sel.size > 1] or [np.array([])])
    if inside.size == 0:
        raise MeasureError("segmented_fit: no segment holds two edges, so no period is known")
    if np.any(inside <= 0):
        raise MeasureError("segmented_fit: edges are not increasing")
    t_med = float(np.median(inside))
    if np.max(inside) > 1.5 * t_med or np.min(inside) < 0.5 * t_med:
        raise MeasureError("segmented_fit: an edge is missing or doubled inside a segment")
    # whole-period indices: consecutive inside a segment, across a gap from the median period
    # (a step below half a period, and a drift of the period over the gap below half a period)
    idx = []
    for s, sel in enumerate(kept):
        n = 0 if s == 0 else idx[-1][-1] + int(round((sel[0] - kept[s - 1][-1]) / t_med))
        idx.append(n + np.arange(sel.size))
    t_all = np.concatenate(kept)
    n_all = np.concatenate(idx).astype(float)
    s_all = np.concatenate([np.full(sel.size, s) for s, sel in enumerate(kept)])
    nseg = len(kept)
    scale = max(n_all.max(), 1.0)
    cols = [(s_all == s).astype(float) for s in range(nseg)]
    cols += [(n_all / scale) ** (j + 1) for j in range(order)]
    a = np.array(cols).T
    sol, *_ = np.linalg.lstsq(a, t_all, rcond=None)
    resid = t_all - a @ sol
    off = sol[:nseg]
    coef = np.array([sol[nseg + j] / scale ** (j + 1) for j in range(order)])

    def poly(nn):
        nn = np.asarray(nn, float)
        return sum(coef[j] * nn ** (j + 1) for j in range(order))

    def at(s, nn):
        return off[s] + poly(nn)

    def period(nn):
        nn = np.asarray(nn, float)
        return sum((j + 1) * coef[j] * nn ** j for j in range(order))

    return {"off": off, "coef": coef, "rms": float(np.sqrt(np.mean(resid ** 2))), "at": at,
            "period_at": period, "n_range": (n_all.min(), n_all.max())}


def nearest_index(fit, s, t):
    """Edge index n whose fitted time in segment s lies nearest t."""
    t_per = float(fit["period_at"](0.0))
    n = (t - fit["off"][s]) / t_per
    for _ in range(4):  # refine against the drift polynomial
        t_per = float(fit["period_at"](n))
        n = n + (t - fit["at"](s, n)) / t_per
    return int(round(float(n)))


def local_fits(edges, events, guard_after, guard_before, order=2, reach=2):
    """For each event k, a segmented_fit of the edges between event k - reach - 1 and event
    k + reach + 1 (events k - reach .. k + reach as its steps, a drift polynomial of the given
    order for that stretch alone), so a slow drift of the period over a long run needs no high
    order. Yields (k, fit, s) with s the segment just before event k in that fit."""
    edges = np.sort(np.asarray(edges, float))
    events = np.sort(np.asarray(events, float))
    for k in range(events.size):
        lo, hi = max(0, k - reach), min(events.size, k + reach + 1)
        t_lo = events[lo - 1] + guard_after if lo > 0 else -np.inf
        t_hi = events[hi] - guard_before if hi < events.size else np.inf
        sel = edges[(edges >= t_lo) & (edges <= t_hi)]
        fit = segmented_fit(sel, events[lo:hi], guard_after, guard_before, order=order)
        yield k, fit, k - lo


def kick_response(rising, kicks, t_period, guard_after=3.5, guard_before=0.2, order=2):
    """Edge shift of each charge kick. rising: rising zero crossings of the ring's differential
    output; kicks: times of the kicks; t_period: about the ring's period (sets the guards, in
    periods). Returns (phase, shift, rms, period): phase in [0, 1) of a period after the last rising
    crossing before the kick (from the fit of the stretch before it), shift (s, positive: later)
    of the edges after the kick against those before (local_fits), the worst fit's residual, and
    the local period at each kick (the drift of the period, with the kicks' steps taken out)."""
    kicks = np.sort(np.asarray(kicks, float))
    rising = np.asarray(rising, float)
    rising = rising[rising >= kicks[0] - 4 * t_period]  # the start's own settling left out
    phase, shift, rms, period = [], [], 0.0, []
    for k, fit, s in local_fits(rising, kicks, guard_after * t_period, guard_before * t_period, order):
        tk = kicks[k]
        n = nearest_index(fit, s, tk)
        t_n = float(fit["at"](s, n))
        if t_n > tk:
            n -= 1
            t_n = float(fit["at"](s, n))
        per = float(fit["period_at"](n))
        phase.append(((tk - t_n) / per) % 1.0)
        shift.append(fit["off"][s + 1] - fit["off"][s])
        period.append(per)
        rms = max(rms, fit["rms"])
    return np.array(phase), np.array(shift), rms, np.array(period)


def half_kick_ratio(h_full, h_half, h_scale):
    """Linearity of the kick response: one least-squares ratio of the ISF read with half kicks to
    the ISF read with full kicks at the same instants (1 when linear; h is shift / charge, so a
    response that halves with the charge gives 1). h_scale: the ISF's peak, to judge whether the
    pairs sit where the ISF is large enough to tell. Fails on unequal lengths, fewer than 2 pairs,
    non-finite values, or pairs where the ISF is below a tenth of its peak on average."""
    hf = np.asarray(h_full, float)
    hh = np.asarray(h_half, float)
    if hf.shape != hh.shape or hf.ndim != 1 or hf.size < 2 or not np.all(np.isfinite(np.concatenate([hf, hh]))) \
            or not math.isfinite(h_scale) or h_scale <= 0:
        raise MeasureError("half_kick_ratio: needs two or more finite (full, half) pairs of one length and a peak")
    if np.sum(hf ** 2) <= (0.1 * h_scale) ** 2 * hf.size:
        raise MeasureError("half_kick_ratio: the pairs sit where the ISF is too small to check linearity")
    return float(np.sum(hh * hf) / np.sum(hf ** 2))


def half_kicks(kicks, count):
    """The linearity run's kicks: the first `count` of (time, charge) kicks, at the same instants,
    each with half its charge."""
    if not 2 <= count <= len(kicks):
        raise MeasureError(f"half_kicks: {count} half kicks from {len(kicks)} kicks (2 to all)")
    return [(t, q / 2) for t, q in kicks[:count]]


def injection_pulls(rising, falling, pulses, t_period, guard_after=5.0, guard_before=1.0, order=2):
    """The ring's timing error before each pulse and the pull of the pulse.

    rising, falling: zero crossings of p0 - n0; pulses: the pulse centres. For each pulse, e is
    the crossing (of the kind nearest the pulse, rising or falling) extrapolated from the stretch
    before it, minus the pulse centre; the pull c is the step of that crossing's line across the
    pulse (the stretch after it, extrapolated back). Returns (e, c) in seconds and the fits' rms."""
    pulses = np.sort(np.asarray(pulses, float))
    ga, gb = guard_after * t_period, guard_before * t_period
    # before the first pulse only its last 8 periods (the start's own settling left out)
    kept = [np.asarray(x, float)[np.asarray(x, float) >= pulses[0] - 8 * t_period] for x in (rising, falling)]
    fits = [list(local_fits(x, pulses, ga, gb, order, reach=1)) for x in kept]
    e, c, rms = [], [], 0.0
    for k, tp in enumerate(pulses):
        best = None
        for fl in fits:
            _, fit, s = fl[k]
            n = nearest_index(fit, s, tp)
            ek = float(fit["at"](s, n)) - tp
            rms = max(rms, fit["rms"])
            if best is None or abs(ek) < abs(best[0]):
                best = (ek, fit["off"][s + 1] - fit["off"][s])
        e.append(best[0])
        c.append(best[1])
    return np.array(e), np.array(c), rms


def _beta_search(e, c, e_max=None):
    """beta_fit's search: (residual, e0, {"early": b, "late": b}, e, c) for the pairs kept."""
    e = np.asarray(e, float)
    c = np.asarray(c, float)
    if e.shape != c.shape or e.size < 4 or not np.all(np.isfinite(e)) or not np.all(np.isfinite(c)):
        raise MeasureError("beta_fit: needs at least 4 finite (e, pull) pairs of one length")
    if e_max is not None:
        keep = np.abs(e) <= e_max
        e, c = e[keep], c[keep]
        if e.size < 4:
            raise MeasureError(f"beta_fit: {e.size} pairs within +/-{e_max:g} s, at least 4 needed")
    es = np.sort(e)
    best = None
    for e0 in np.linspace(es[1], es[-2], 4001):
        res, betas = 0.0, {}
        for side, sel in (("late", e > e0), ("early", e <= e0)):
            x = e[sel] - e0
            xx = float(np.sum(x * x))
            b = float(-np.sum(x * c[sel]) / xx) if xx > 0 else 0.0
            betas[side] = b
            res += float(np.sum((c[sel] + b * x) ** 2))
        if best is None or res < best[0]:
            best = (res, e0, betas)
    return best + (e, c)


def beta_fit(e, c, e_max=None):
    """Injection strength from (e, pull) pairs: the pull is taken as -beta_early (e - e0) below a
    null e0 and -beta_late (e - e0) above it; e0 is searched between the second-lowest and the
    second-highest e (so that each side keeps two pairs) and the betas are least squares at each
    e0; the e0 with the least residual is kept. Pairs with |e| > e_max are left out.
    Fails with fewer than 4 pairs, a pull that does not oppose the error, or non-finite input."""
    res, e0, betas, e, _ = _beta_search(e, c, e_max)
    if betas["late"] <= 0 or betas["early"] <= 0:
        raise MeasureError(f"beta_fit: the pull does not oppose the error (beta early {betas['early']:.3g}, "
                           f"late {betas['late']:.3g})")
    return {"e_null": float(e0), "beta_late": betas["late"], "beta_early": betas["early"],
            "rms": float(np.sqrt(res / e.size))}


def unpulled_side(e, c, e_max=None, min_pairs=4, min_span=8e-12):
    """The side ("early" or "late") whose pull does not oppose the error in beta_fit's search,
    when that side already holds min_pairs or more pairs spanning min_span (s) or more: a further
    injection run, which adds errors on the side that lacks, cannot give it a pull. None when
    both sides pull, or the side that does not is sampled too little to tell."""
    _, e0, betas, e, _ = _beta_search(e, c, e_max)
    for side, sel in (("early", e <= e0), ("late", e > e0)):
        if betas[side] <= 0 and np.count_nonzero(sel) >= min_pairs and np.ptp(e[sel]) >= min_span:
            return side
    return None


def detector_null(e, bb):
    """The error at which the detector's decision flips: bb = 1 (early) below it, 0 above.
    Returns the midpoint between the two nearest pairs either side of the best threshold, the gap
    between them (the resolution), and how many decisions the best threshold gets wrong. Fails when
    every decision is alike or the decisions do not fall off with e (a swapped sense)."""
    e = np.asarray(e, float)
    bb = np.asarray(bb)
    if e.shape != bb.shape or e.size < 2 or not np.all(np.isin(bb, (0, 1))):
        raise MeasureError("detector_null: needs (e, bb) pairs of one length with bb 0 or 1")
    if bb.min() == bb.max():
        raise MeasureError("detector_null: every decision is the same; the null lies outside the errors run")
    order = np.argsort(e)
    es, bs = e[order], bb[order]
    best = None
    for k in range(1, es.size):  # threshold between es[k-1] and es[k]
        wrong = int(np.count_nonzero(bs[:k] == 0) + np.count_nonzero(bs[k:] == 1))
        if best is None or wrong < best[0]:
            best = (wrong, k)
    wrong, k = best
    swapped = int(np.count_nonzero(bs[:k] == 1) + np.count_nonzero(bs[k:] == 0))
    if wrong >= swapped:
        raise MeasureError("detector_null: the decisions do not say early for the early errors (sense swapped?)")
    return {"e_null": 0.5 * (es[k - 1] + es[k]), "gap": float(es[k] - es[k - 1]), "wrong": wrong}


def detector_offset(e_det_null, e_inj_null):
    """The detector's offset (s): its null less the injection's null (positive: the detector's
    null, where the loop settles, lies late of the injection's)."""
    return float(e_det_null - e_inj_null)


def aim_ref_edges(t_cross, aim, delay, t_ref_at, inj=None):
    """Reference edges that aim the ring's error at aim[k] at pulse k.

    t_cross: the ring crossing the first pulse is aimed against; delay: from the ref pin's edge to
    the pulse centre; t_ref_at(t): n_mult local ring periods at time t (the free ring's reference
    cycle there). inj: the injection as an earlier run measured it, {e_null, beta_early,
    beta_late, drift, offset}: a pulse takes the error e to e_null + (1 - beta)(e - e_null) (beta
    on e's side of e_null), the error then moves by drift (s) over a reference cycle, and the first
    pulse lands offset (s) from where it is aimed. None: beta 0.5 on both sides about a null at 0,
    no drift, no offset. Returns (edges, moves): moves[k] (k >= 1) is edge k's shift from n_mult
    local periods after edge k - 1 (a later pulse makes the ring early)."""
    aim = np.asarray(aim, float)
    if aim.ndim != 1 or aim.size < 2 or not np.all(np.isfinite(aim)):
        raise MeasureError("aim_ref_edges: needs two or more finite aimed errors")
    inj = inj or {"e_null": 0.0, "beta_early": 0.5, "beta_late": 0.5, "drift": 0.0, "offset": 0.0}
    vals = [inj[k] for k in ("e_null", "beta_early", "beta_late", "drift", "offset")]
    if not all(math.isfinite(v) for v in vals) or not (0 < inj["beta_early"] <= 1 and 0 < inj["beta_late"] <= 1):
        raise MeasureError(f"aim_ref_edges: garbled injection model {inj}")
    e0 = inj["e_null"]
    edges, moves = [t_cross - (aim[0] - inj["offset"]) - delay], [0.0]
    for k in range(1, aim.size):
        beta = inj["beta_late"] if aim[k - 1] > e0 else inj["beta_early"]
        after = e0 + (1 - beta) * (aim[k - 1] - e0)
        move = after + inj["drift"] - aim[k]
        t_mid = edges[-1] + delay + 0.5 * t_ref_at(edges[-1] + delay)
        edges.append(edges[-1] + t_ref_at(t_mid) + move)
        moves.append(move)
    return edges, moves


def injection_drift(e, c, pulses, t_ref_at):
    """The error's mean change over a reference cycle that the pulls and the pulse spacing do not
    explain: e_k - (e_(k-1) + c_(k-1)) + (pulse_k - pulse_(k-1)) - t_ref_at(midpoint), i.e. how much
    the injected ring runs slower (positive: its crossings come later) than the free ring's local
    period that the aim assumed. Needs 3 or more finite pulses of one length."""
    e, c, tp = (np.asarray(x, float) for x in (e, c, pulses))
    if e.shape != c.shape or e.shape != tp.shape or e.size < 3 or not np.all(np.isfinite(np.concatenate([e, c, tp]))):
        raise MeasureError("injection_drift: needs 3 or more finite (e, pull, pulse) triples of one length")
    if np.any(np.diff(tp) <= 0):
        raise MeasureError("injection_drift: the pulses are not increasing")
    d = [e[k] - (e[k - 1] + c[k - 1]) + (tp[k] - tp[k - 1]) - t_ref_at(0.5 * (tp[k] + tp[k - 1]))
         for k in range(1, e.size)]
    return float(np.median(d))


def next_ramp(e, bb, e_null, span, extend, reach, pulses, margin=1e-12):
    """The errors to aim at in one more injection run, or None when the errors run so far bracket
    both nulls: the detector's decisions flip within them (both 0 and 1 seen, the earliest error
    said early and the latest said late) and at least two errors lie more than margin on each side
    of the injection's null.
    e, bb: every pair run so far; e_null: the injection's null from them (None: not fitted);
    span: how far a new ramp reaches past the last error on the side that lacks (s); extend: its
    overlap with the errors already run (s); reach: the largest |error| aimed at (slip guard);
    pulses: pulses a run. The ramp runs from its late end to its early end (the late side pulls
    harder, so the first pulse's aim error does not slip the ring). Fails when the side that lacks
    lies beyond reach."""
    e = np.asarray(e, float)
    bb = np.asarray(bb)
    if e.shape != bb.shape or e.size < 2 or not np.all(np.isfinite(e)) or not np.all(np.isin(bb, (0, 1))):
        raise MeasureError("next_ramp: needs (e, bb) pairs of one length, e finite, bb 0 or 1")
    lo, hi = None, None  # the new ramp's early and late ends
    order = np.argsort(e)
    bs = bb[order]
    if bs.min() == bs.max() or bs[0] == 0 or bs[-1] == 1:
        if bs[-1] == 1:       # early said at the latest error: the detector's null lies later
            hi, lo = e.max() + span, e.max() - extend
        else:                 # late said at the earliest error: the null lies earlier
            hi, lo = e.min() + extend, e.min() - span
    if e_null is not None:
        if np.count_nonzero(e > e_null + margin) < 2:
            hi = max(hi if hi is not None else -np.inf, e.max() + span)
            lo = min(lo if lo is not None else np.inf, e_null - extend)
        if np.count_nonzero(e < e_null - margin) < 2:
            lo = min(lo if lo is not None else np.inf, e.min() - span)
            hi = max(hi if hi is not None else -np.inf, e_null + extend)
    if hi is None:
        return None
    if lo < -reach and e.min() <= -reach + margin or hi > reach and e.max() >= reach - margin:
        raise MeasureError(f"next_ramp: a null lies beyond the errors the ring takes without slipping "
                           f"(+/-{reach * 1e12:.1f} ps; errors run {e.min() * 1e12:.1f} to {e.max() * 1e12:.1f} ps)")
    hi, lo = min(hi, reach), max(lo, -reach)
    return np.linspace(hi, lo, pulses)


def slope(x, y):
    """Least-squares slope of y against x (at least two distinct x)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0:
        raise MeasureError("slope: needs two or more points with distinct x")
    return float(np.polyfit(x, y, 1)[0])


def kdac_between(freq_at, c_a, c_b):
    """The DAC's gain (Hz/LSB) between two codes of one band: (f(c_hi) - f(c_lo)) / (c_hi - c_lo),
    freq_at(code) the frequency (Hz) measured at a code (c_a first, then c_b). Returns (kdac,
    (c_lo, c_hi), (f_lo, f_hi)). Fails when the codes are equal or the frequency does not rise with
    the code."""
    c_a, c_b = int(c_a), int(c_b)
    if c_a == c_b:
        raise BenchError(f"Kdac: two different codes are needed (both {c_a})")
    f = {c_a: float(freq_at(c_a))}
    f[c_b] = float(freq_at(c_b))
    c_lo, c_hi = sorted((c_a, c_b))
    kdac = (f[c_hi] - f[c_lo]) / (c_hi - c_lo)
    if not kdac > 0:
        raise BenchError(f"the DAC does not raise the frequency (Kdac {kdac:.3g} Hz/LSB between codes {c_lo} and {c_hi})")
    return kdac, (c_lo, c_hi), (f[c_lo], f[c_hi])


def band_fit(points, n_bands, codes):
    """Each band's frequency at the given DAC codes from a few (band, code) -> f points, as a fit:
    at each code, 1/f (proportional to the stage's load capacitance) is a polynomial in the band
    code of degree min(2, bands measured - 2) (at least one spare point, so the fit has a residual).
    points: {(band, code): f}; every code in `codes` must be measured at the same bands, at least 3.
    Returns ({band: [f at each code]}, worst relative residual of the fit)."""
    fits, worst = {}, 0.0
    for code in codes:
        pts = sorted((b, f) for (b, c), f in points.items() if c == code)
        if len(pts) < 3:
            raise MeasureError(f"band_fit: code {code} is measured at {len(pts)} bands, at least 3 needed")
        b = np.array([p[0] for p in pts], float)
        inv = 1.0 / np.array([p[1] for p in pts], float)
        if np.any(~np.isfinite(inv)) or np.any(inv <= 0):
            raise MeasureError("band_fit: a frequency is not positive")
        deg = min(2, len(pts) - 2)
        poly = np.polyfit(b, inv, deg)
        worst = max(worst, float(np.max(np.abs(np.polyval(poly, b) / inv - 1))))
        fits[code] = poly
    table = {band: [float(1.0 / np.polyval(fits[c], band)) for c in codes] for band in range(n_bands)}
    return table, worst


def pick_band(table, f_target, codes):
    """Band whose span (first to last code) holds f_target nearest its middle code, and the code
    there by piecewise-linear interpolation. table: band -> f at each of codes (codes increasing)."""
    best = None
    for band, fs in table.items():
        lo, hi = min(fs), max(fs)
        if lo <= f_target <= hi:
            score = abs(f_target - fs[len(fs) // 2]) / (hi - lo)
            if best is None or score < best[0]:
                best = (score, band)
    if best is None:
        raise MeasureError(f"pick_band: no band reaches {f_target / 1e9:.4f} GHz")
    band = best[1]
    fs = np.array(table[band])
    if np.any(np.diff(fs) <= 0):
        raise MeasureError(f"pick_band: band {band} is not monotonic in the DAC code")
    code = float(np.interp(f_target, fs, np.asarray(codes, float)))
    return band, code


# ----------------------------------------------------------------------------------------------
# .noise results
# ----------------------------------------------------------------------------------------------

def read_spectrum(path):
    """(frequency, amplitude) columns of an ngspice wrdata file of onoise_spectrum (V/sqrt(Hz))."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no noise spectrum {path}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()])
    except ValueError:
        raise MeasureError(f"noise spectrum {path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 5 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"noise spectrum {path}: garbled or too short")
    return data[:, 0], data[:, 1]


def white_flicker(freq, psd, f_max=1e9):
    """Fit S(f) = S_w + K_f / f (one-sided A^2/Hz) to points up to f_max, weighting each point by
    1/S (relative error). Returns (S_w, K_f); both must come out non-negative."""
    freq = np.asarray(freq, float)
    psd = np.asarray(psd, float)
    sel = (freq > 0) & (freq <= f_max)
    if np.count_nonzero(sel) < 4 or np.any(psd[sel] <= 0):
        raise MeasureError("white_flicker: needs at least 4 positive points")
    f, s = freq[sel], psd[sel]
    a = np.array([np.ones_like(f), 1.0 / f]).T / s[:, None]
    (sw, kf), *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    if sw < 0 or kf < -1e-3 * sw * f.min():
        raise MeasureError(f"white_flicker: a negative part (S_w {sw:.3g}, K_f {kf:.3g})")
    return float(sw), float(max(kf, 0.0))


def read_op(text):
    """Values printed by ngspice as 'name = value' (e.g. '@n1[gm] = 1e-3'), as {name: float}."""
    out = {}
    for line in text.splitlines():
        mm = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if mm:
            out[mm[1].lower()] = float(mm[2])
    return out


# ----------------------------------------------------------------------------------------------
# decks and runs
# ----------------------------------------------------------------------------------------------

KIT = ["INVx2_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_L", "AND2x2_ASAP7_75t_L"]
REF_EDGE = 18e-12        # reference source edges (s), through two kit inverters into the IP's ref pin
FREQ_T0 = 2.0e-9         # frequency runs: the mean frequency from here ...
FREQ_STOP = 4.5e-9       # ... to here. The ring starts from .ic and its bias still settles then (by
                         # 0.2 to 1.5 %: docs/notes/model-bench.md); runs of one length settle alike,
                         # so Kdac (a difference) keeps little of it; the ISF run's mean frequency at
                         # the chosen code (f_free_ghz, over 5 to 40 ns) shows what the table keeps
FREQ_EDGES = 5           # at least this many rising edges after FREQ_T0 (a longer run if not)
STEP_FREQ = 2.0e-12      # maximum time step of a frequency run whose period is not known (other benches)
STEPS_FREQ = 50          # the model bench's frequency runs: at least this many steps a period (the
                         # project's rule for a frequency); the step is a 50th of the shortest period
                         # the run can have (tuning: step_bound), and a run found to hold fewer steps
                         # a period is run again at a 50th of its own period
STEP_FREQ_FIRST = 1.8e-12  # the first tuning run (band 0, the top code: the fastest of all, 10.77 GHz
                           # at ff), before any period is known: 50 steps a period down to 90 ps (a
                           # faster ring is run again at a 50th of its period)
STEPS_JITTER = 100       # steps a period for the ISF runs (local fits of its edges leave 1 to 20 fs; at
                         # tt the run at 100 gave sigma_T 0.6 % and G 1.7 % from the run at 150, within
                         # the kicks' own phase scatter: docs/notes/model-bench.md). Below the tool facts'
                         # rule for a jitter figure (200 steps a cycle): an open item (signoff/pending,
                         # isf-steps). At 150 the ff injection run, aimed from the ISF run's period,
                         # stopped on "Timestep too small" at ibias (docs/notes/model-bench.md)
STEPS_INJ = 80           # steps a period for the injection run (pulls of ps)
ISF_KICKS = 24           # kicks of dq over one period of phases ...
ISF_HALF = 8             # ... and a second run with the first eight of them at dq/2 (linearity; at ss
                         # the first four of the eight pairs alone read 0.90 at 150 steps a period and
                         # 0.88 at 100, and a run of four half kicks 1.31: docs/notes/model-bench.md)
ISF_SLOT = 6             # periods from one kick to the next (a kick's effect on the period lasts about 3)
ISF_DQ = 1.0e-15         # C, about 3 % of a stage output's swing times its capacitance
ISF_WIDTH = 4e-12        # s, base of the triangular current kick (a stage delay is ~30 ps)
ISF_START = 5.0e-9       # first kick (the period drifts fastest in the first ns after the start)
NOISE_PHASES = 16        # bias points a period for .noise
INJ_PULSES = 10          # injection pulses in the injection run
INJ_RAMP_PS = (14.0, -12.0)  # errors aimed at, first to last pulse (ps): from the late side, which
                             # pulls harder, so that the first pulse's aim error does not slip it
INJ_BETA_GUESS = 0.5     # the pull assumed when aiming the first run (the errors reached are measured)
INJ_RUNS = 3             # injection runs at most: one more while the errors run do not bracket both nulls
INJ_EXTEND_PS = 16.0     # a further run reaches this far past the errors run on the side that lacks ...
INJ_OVERLAP_PS = 4.0     # ... from this far inside them (pulses near the null for the fits)
INJ_REACH = 0.2          # |error| aimed at, at most, in periods (a quarter period slips the ring)
INJ_HOLD_AIMS = (0.2, -0.15)  # the hold-range runs' first errors, periods: inside each side's reach
                              # (lock point A's basin at tt: +0.30 / -0.18, docs/notes/loop-two-lock-points.md)
INJ_HOLD_PULSES = 6      # pulses a hold-range run (the error pulls in from its start over them)
HOLD_RETRY_STEP = 0.8    # a hold-range run that stops on "Timestep too small" runs once more at this
                         # share of the step
INJ_UNPULLED_PAIRS = 4   # no further run when the beta fit finds a side that does not pull over this
INJ_UNPULLED_SPAN_PS = 8.0  # many pairs spanning this much (unpulled_side): a further run adds errors
                            # on the side that lacks only, so the fit would fail the same way
TRIM_CODES_REL = (-8, 0, 8)  # trim codes around the middle code for the trim gain, in turn in one run
                             # (one reference edge each, the code changing between two edges); a code's
                             # pulse and clk_bb agree with a run of that code alone to 1.4 fs (tt,
                             # docs/notes/model-bench.md)
TRIM_SWITCH_EDGE = 20e-12    # edges of the trim bits where they change during the run
TRIM_AIM_DELAY = 80e-12      # the trim run (the injected ring) is aimed before any delay is measured: the
                             # ref pin to the pulse centre assumed there (tt: 65.7 ps without the macro's
                             # AND2 in the deck of commit db4e1d5, and about 15 ps more through it); its
                             # pulses' errors are measured and logged (trim_e), and the injection runs
                             # are aimed with the delay that the trim run measures
EN_AT = 0.3e-9           # en-step run: en rises here ...
EN_STOP = 60e-9          # ... and the run ends here (ibias charges the tail bias's 1 pF in tens of ns:
                         # the ring started near 31 ns at tt, 40 ns at ss)
EN_KICKS_TO = EN_STOP    # kicks to the end: the ring starts whenever its gain allows
EN_STEP = 5e-12


class BenchError(RuntimeError):
    pass


class Cost:
    """CPU time (s) of the ngspice runs, by part, and of each run (runs: [(name, part, seconds)])."""
    def __init__(self):
        self.parts = {}
        self.runs = []

    def add(self, part, seconds, name=None):
        self.parts[part] = self.parts.get(part, 0.0) + seconds
        if name is not None:
            self.runs.append((name, part, seconds))

    def minutes(self):
        return {k: v / 60 for k, v in self.parts.items()} | {"total": sum(self.parts.values()) / 60}


def run_ngspice(deck_text, folder, name, env, cost, part, token="RUN_DONE"):
    """Write and run one deck in folder (one thread, .spiceinit there); fail on ngspice's exit
    code, an aborted analysis, 'Timestep too small', an error line, or a missing end token."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    t0 = os.times()
    # No wall-clock limit: each deck's transient ends at its own stop time (a count of cycles), and
    # the sign-off bounds the bench as a whole (its [[bench]] minutes). A 1800 s limit here stopped
    # the doubled-wire-load lock run at ff -20 C on a loaded machine (docs/notes/ci-wire2x-timeout.md).
    # RUN_NICE in env (a whole number, 1 to 19): the run at that lower CPU priority, for runs that go
    # beside a longer job's own (the loop bench's block runs beside its transient); figures unchanged
    argv = ["ngspice", "-b", str(deck)]
    if env is not None and env.get("RUN_NICE"):
        level = int(env["RUN_NICE"]) if str(env["RUN_NICE"]).isdigit() else 0
        if not 1 <= level <= 19:
            raise BenchError(f"RUN_NICE must be 1 to 19, not {env['RUN_NICE']!r}")
        argv = ["nice", "-n", str(level)] + argv
    with open(log, "w") as fh:
        done = subprocess.run(argv, cwd=folder, env=env, stdout=fh, stderr=subprocess.STDOUT)
    t1 = os.times()
    cost.add(part, (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system), name)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if re.search(r"(?i)timestep too small|aborted|^\s*error\b|fatal", ln)]
    if done.returncode or token not in text or bad:
        raise BenchError(f"ngspice run {name} failed (exit {done.returncode}{'; ' + bad[0].strip() if bad else ''}); see {log}")
    return text


class Decks:
    """Builds the bench decks from the leaves and levels as they are now."""

    def __init__(self, run, header, netlist, vdd, fref, wmult=1):
        self.run = Path(run)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.fref = fref
        self.wmult = wmult
        # the levels above the leaves, copied once into the run folder, so that every deck of the
        # run sees the same netlist even if ip/ changes while the bench runs
        for name in ("ring_osc.sp", "ilcm_analog.sp"):
            if not (self.run / name).is_file():
                (self.run / name).write_text((ROOT / "ip" / name).read_text())
        self.ring_osc_file = self.run / "ring_osc.sp"
        self.analog_file = self.run / "ilcm_analog.sp"
        ro = self.ring_osc_file.read_text()
        an = self.analog_file.read_text()
        self.ring_ports, self.ring_body = subckt(ro, "ring_osc")
        self.band_bits = bus(self.ring_ports, "b")
        self.dac_bits = bus(self.ring_ports, "d")
        self.nb, self.nd = len(self.band_bits), len(self.dac_bits)
        if self.nb < 1 or self.nd < 1:
            raise MeasureError("ring_osc has no band or DAC bus")
        self.pg_ports, _ = subckt(netlist, "pulse_gen")
        self.trim_bits = bus(self.pg_ports, "tr")
        self.nt = len(self.trim_bits)
        self.bb_ports, _ = subckt(netlist, "bbpd")
        self.cell_ports, self.cell_body = subckt(netlist, "ring_cell")
        # the tap dummies: in the leaves' own files (or, before that, in ilcm_analog.sp)
        self.dummies = {name: subckt(netlist + "\n" + an, name)[0] for name in ("bbpd_dummy", "d2s_dummy", "div2_dummy")}
        self.xor_ports, _ = subckt(an, "xor2_kit")
        # the stage that the kicks and bias points are read on: the ring_cell driving p0, n0
        out_p = self.cell_ports.index("outp")
        out_n = self.cell_ports.index("outn")
        hits = [s.split() for s in self.ring_body if s.split()[0][0] in "Xx" and
                [x for x in s.split() if "=" not in x][-1].lower() == "ring_cell"]
        st0 = [h for h in hits if h[1 + out_p].lower() == "p0" and h[1 + out_n].lower() == "n0"]
        if len(st0) != 1:
            raise MeasureError("ring_osc: no single ring_cell drives (p0, n0)")
        self.stage0 = st0[0][0].lower()
        self.stage0_nodes = [x.lower() for x in st0[0][1:1 + len(self.cell_ports)]]

    # --- node names of stage 0 as the deck sees them
    def cell_node(self, node):
        """Deck vector name of a node of ring_cell stage 0 (its port map or an internal node)."""
        if node in self.cell_ports:
            net = self.stage0_nodes[self.cell_ports.index(node)]
            if net in ("vss", "0"):
                return None
            return net if net in self.ring_ports else f"xr.{net}"
        return f"xr.{self.stage0}.{node}"

    def _common(self, band, code, title):
        vdd = self.vdd
        self.deck_band = band  # the band of the deck being built: its steady start (_tail) follows it
        lines = [f"* {title} (generated by benches/blockmeas.py)", self.header, self.netlist,
                 f'.include "{self.ring_osc_file}"', f'.include "{self.analog_file}"',
                 f'.include "{self.run}/kit_cells.sp"',
                 "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
                 "* ibias: 20 uA through a bench PMOS mirror (l = 84 nm, 128 fins) fed by an ideal reference",
                 "Iibr pib 0 20u", "Nib1 pib pib vdd vdd pmos_lvt l=84n nfin=128",
                 "Nib2 ibias pib vdd vdd pmos_lvt l=84n nfin=128",
                 f"* band {band}, DAC code {code}: static CMOS levels"]
        for k, bit in enumerate(self.band_bits):
            lines.append(f"V{bit} {bit} 0 {vdd * ((band >> (self.nb - 1 - k)) & 1):.4f}")
        for k, bit in enumerate(self.dac_bits):
            lines.append(f"V{bit} {bit} 0 {vdd * ((code >> (self.nd - 1 - k)) & 1):.4f}")
        nets = {p: p for p in self.ring_ports} | {"vss": "0"}
        lines.append(f"xr {connect(self.ring_ports, nets, 'ring_osc')} ring_osc wmult={self.wmult}")
        return lines

    def _taps(self, real_bbpd):
        """Every stage's tap load as in ilcm_analog: one detector input (the real bbpd on stages 0
        and 2 when real_bbpd, else its dummy), two output-buffer inputs and one divider input (their
        dummies: the leaves' own input networks)."""
        lines = []
        for k in range(4):
            p, n = f"p{k}", f"n{k}"
            base = {"inp": p, "inn": n, "vdd": "vdd", "vss": "0", "en": "en"}
            if real_bbpd and k in (0, 2):
                nets = base | {"clk": "clk_bb", "q": f"q{k}"}
                lines.append(f"xbb{k} {connect(self.bb_ports, nets, 'bbpd')} bbpd wmult={self.wmult}")
            else:
                lines.append(f"xbbd{k} {connect(self.dummies['bbpd_dummy'], base, 'bbpd_dummy')} bbpd_dummy wmult={self.wmult}")
            rev = base | {"inp": n, "inn": p}
            lines.append(f"xoda{k} {connect(self.dummies['d2s_dummy'], base, 'd2s_dummy')} d2s_dummy wmult={self.wmult}")
            lines.append(f"xodb{k} {connect(self.dummies['d2s_dummy'], rev, 'd2s_dummy')} d2s_dummy wmult={self.wmult}")
            lines.append(f"xdd{k} {connect(self.dummies['div2_dummy'], base, 'div2_dummy')} div2_dummy wmult={self.wmult}")
        return lines

    def start_ic(self, band):
        """The ring's steady start at this band (benches/ring_start.py) as one .ic line: every stage
        output and band-bank node at its oscillating state for the header's condition, so that the
        bank's slow inner nodes do not creep after the start (docs/notes/ring-steady-start.md)."""
        import ring_start
        try:
            items = ring_start.ic_map(ring_start.state(self.header, band, self.nb), "", "xr.")
        except ring_start.RingStartError as e:
            raise BenchError(str(e)) from e
        return ".ic " + " ".join(f"v({k})={v:.5f}" for k, v in items.items())

    def _tail(self, t_stop, step, saves, token="RUN_DONE", name="waves", ic=True, band=None):
        band = getattr(self, "deck_band", None) if band is None else band
        if ic and band is None:
            raise BenchError("a deck that starts the ring from .ic needs its band for the steady start")
        ic_line = self.start_ic(band) if ic else "* no .ic: the ring starts from en"
        return [ic_line, ".option method=trap minbreak=1e-14 klu",
                f".save {' '.join(saves)}", ".control",
                f"tran {step * 1e12:.4f}p {t_stop * 1e12:.2f}p 0 {step * 1e12:.4f}p",
                "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                f"wrdata {self.run}/{name}.txt {' '.join(saves)}",
                f"echo {token}", "quit", ".endc", ".end"]

    def free_deck(self, band, code, t_stop, step, kicks=None, saves=None, name="waves", en_at=None):
        """The free-running ring with its taps' load; pulse held at vss by a transistor inverter
        (its input at vdd) standing for pulse_gen's output stage. kicks: [(time, charge)] of
        triangular current kicks into p0 (bench stimulus)."""
        lines = self._common(band, code, f"free-running ring, band {band} code {code}")
        if en_at is not None:
            lines = [ln.replace("Ven en 0 {vdd}", f"Ven en 0 pwl(0 0 {en_at * 1e12:.1f}p 0 {en_at * 1e12 + 20:.1f}p {{vdd}})")
                     for ln in lines]
        lines += ["* pulse held at vss (stand-in inverter, input at vdd)",
                  "Npn pulse vdd 0 0 nmos_lvt l=21n nfin=6", "Npp pulse vdd vdd vdd pmos_lvt l=21n nfin=6",
                  "Cw_pulse pulse 0 {cwire*cscale}"]
        lines += self._taps(real_bbpd=False)
        if kicks:
            pts = ["0 0"]
            for tk, dq in kicks:
                ipk = 2 * dq / ISF_WIDTH
                pts += [f"{(tk - ISF_WIDTH / 2) * 1e12:.4f}p 0", f"{tk * 1e12:.4f}p {ipk:.6e}",
                        f"{(tk + ISF_WIDTH / 2) * 1e12:.4f}p 0"]
            lines.append("* charge kicks into p0 (bench stimulus for the ISF)")
            lines.append(f"Ikick 0 p0 pwl({' '.join(pts)})")
        saves = saves or ["v(p0)", "v(n0)"]
        return "\n".join(lines + self._tail(t_stop, step, saves, name=name, ic=en_at is None, band=band)) + "\n"

    def ref_source(self, edges, t_ref):
        """A reference source with REF_EDGE edges rising at the given times (high for half a
        period), through two kit inverters into the IP's ref pin."""
        pts = ["0 0"]
        for t in edges:
            pts += [f"{t * 1e12:.4f}p 0", f"{(t + REF_EDGE) * 1e12:.4f}p {{vdd}}",
                    f"{(t + t_ref / 2) * 1e12:.4f}p {{vdd}}", f"{(t + t_ref / 2 + REF_EDGE) * 1e12:.4f}p 0"]
        return [f"Vref refs 0 pwl({' '.join(pts)})",
                "Xr1 0 vdd refs refb INVx2_ASAP7_75t_L", "Xr2 0 vdd refb ref INVx2_ASAP7_75t_L",
                "Cw_refb refb 0 {cwire*cscale}", "Cw_ref ref 0 {cwire*cscale}"]

    def trim_lines(self, code):
        out = []
        for k, bit in enumerate(self.trim_bits):
            out.append(f"V{bit} {bit} 0 {self.vdd * ((code >> (self.nt - 1 - k)) & 1):.4f}")
        return out

    def trim_seq_lines(self, codes, times, edge=TRIM_SWITCH_EDGE):
        """The trim bus at codes[0] from the start and at codes[k] from times[k - 1] on (each bit
        a PWL source with edges of `edge` where it changes)."""
        if len(times) != len(codes) - 1 or any(b <= a for a, b in zip(times, times[1:])):
            raise MeasureError("trim_seq_lines: one increasing switch time between two codes needed")
        out = []
        for k, bit in enumerate(self.trim_bits):
            lv = [self.vdd * ((c >> (self.nt - 1 - k)) & 1) for c in codes]
            pts = [f"0 {lv[0]:.4f}"]
            for j, t in enumerate(times):
                if lv[j + 1] != lv[j]:
                    pts += [f"{t * 1e12:.4f}p {lv[j]:.4f}", f"{(t + edge) * 1e12:.4f}p {lv[j + 1]:.4f}"]
            out.append(f"V{bit} {bit} 0 pwl({' '.join(pts)})")
        return out

    def gated_pulse_gen(self):
        """pulse_gen as in ilcm_analog: the ref pin reaches it through the macro's kit AND2 (its other
        input, inj_en, high), whose output ref_g carries its wire load."""
        and2_ports, _ = subckt(self.analog_file.read_text(), "and2_kit")
        pg_nets = {"ref": "ref_g", "pulse": "pulse", "clk_bb": "clk_bb", "vdd": "vdd", "vss": "0", "en": "en"} | \
                  {b: b for b in self.trim_bits}
        return [f"xrefg {connect(and2_ports, {'a': 'vdd', 'b': 'ref', 'y': 'ref_g', 'vdd': 'vdd', 'vss': '0'}, 'and2_kit')} and2_kit",
                "Cw_ref_g ref_g 0 {cwire*cscale}",
                f"xpg {connect(self.pg_ports, pg_nets, 'pulse_gen')} pulse_gen wmult={self.wmult}"]

    def inj_deck(self, band, code, ref_edges, t_ref, t_stop, step, trim_code, name="inj", trim_seq=None):
        """The injected ring as in ilcm_analog: the reference (ref_source) through the macro's AND2
        into pulse_gen, its pulse on ring_osc's injection switch, clk_bb on the real detectors on
        stages 0 and 2, driven by the ring's own stage outputs, combined by the macro's kit XOR into a
        kit inverter; every stage's taps as in the macro (taps). trim_seq: (codes, switch times) for a
        trim bus that changes during the run (trim_seq_lines) instead of trim_code."""
        lines = self._common(band, code, f"injected ring, band {band} code {code}")
        trim = self.trim_lines(trim_code) if trim_seq is None else self.trim_seq_lines(*trim_seq)
        lines += self.ref_source(ref_edges, t_ref) + trim + self.gated_pulse_gen()
        lines += self._taps(real_bbpd=True)
        nets = {"a": "q0", "b": "q2", "y": "bb", "vdd": "vdd", "vss": "0"}
        lines += [f"xbbx {connect(self.xor_ports, nets, 'xor2_kit')} xor2_kit",
                  "Xbbl 0 vdd bb bbl INVx2_ASAP7_75t_L", "Cw_bbl bbl 0 {cwire*cscale}"]
        saves = ["v(p0)", "v(n0)", "v(pulse)", "v(bb)", "v(clk_bb)", "v(ref)"]
        return "\n".join(lines + self._tail(t_stop, step, saves, name=name, band=band)) + "\n"

    def noise_deck(self, points, name="noise"):
        """Each ring_cell device at each bias point: gate, source and bulk held by DC sources at the
        sampled voltages, the drain through a noiseless 1 ohm to a DC source, so the drain's noise
        voltage is the device's short-circuit noise current times 1 ohm. One .noise analysis a
        device and point (KLU refuses .noise: .option sparse)."""
        devs = devices(self.cell_body)
        lines = [f"* ring_cell devices at {len(points)} bias points (generated by benches/blockmeas.py)",
                 self.header, "Vac acin 0 dc 0 ac 1", "Racin acin 0 1k"]
        ctl, names = ["op"], []
        for j, volts in enumerate(points):
            for d in devs:
                tag = f"{d['name'].lower()}_{j}"
                v = {t: (0.0 if volts.get(d[t]) is None else volts[d[t]]) for t in "dgsb"}
                lines += [f"Vg_{tag} g_{tag} 0 {v['g']:.6f}", f"Vs_{tag} s_{tag} 0 {v['s']:.6f}",
                          f"Vb_{tag} b_{tag} 0 {v['b']:.6f}", f"Vd_{tag} ds_{tag} 0 {v['d']:.6f}",
                          f"Rd_{tag} ds_{tag} d_{tag} 1 noisy=0",
                          f"{tag} d_{tag} g_{tag} s_{tag} b_{tag} {d['model']} {d['rest']}"]
                ctl.append(f"print @{tag}[gm] @{tag}[gds] @{tag}[ids]")
                names.append(tag)
        for k, tag in enumerate(names):
            ctl += [f"noise v(d_{tag}) vac dec 5 1e3 1e10", f"setplot noise{2 * k + 1}",
                    f"wrdata {self.run}/nz_{tag}.txt onoise_spectrum"]
        lines += [".option sparse", ".control"] + ctl + ["echo RUN_DONE", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", devs, names


def _edges(w, vdd, p="v(p0)", n="v(n0)"):
    t = w["time"]
    diff = w[p] - w[n]
    hyst = 0.05 * vdd
    return t, m.crossings(t, diff, 0.0, True, hyst), m.crossings(t, diff, 0.0, False, hyst)


def _pulse_centres(t, pulse, vdd):
    up = m.crossings(t, pulse, vdd / 2, True)
    dn = m.crossings(t, pulse, vdd / 2, False)
    out = []
    for u in up:
        later = dn[dn > u]
        if later.size:
            out.append(0.5 * (u + later[0]))
    return np.array(out)


def settled_frequency(edges, t_from):
    """The frequency the ring settles to, from rising edges after t_from: the periods are fitted
    as p_inf + A exp(-k / tau) (tau from a grid of 1 to 40 periods, p_inf and A by least squares),
    since the bias is still settling a few ns after the start; the mean period when the fit finds
    no decay. Returns (settled, mean over the window)."""
    e = np.asarray(edges, float)
    e = e[e >= t_from]
    if e.size < 6:
        raise MeasureError(f"settled_frequency: {e.size} edges after {t_from:g} s, at least 6 needed")
    p = np.diff(e)
    k = np.arange(p.size, dtype=float)
    best = (float(np.sum((p - p.mean()) ** 2)), p.mean())
    for tau in np.geomspace(1.0, 40.0, 60):
        a = np.array([np.ones_like(k), np.exp(-k / tau)]).T
        sol, *_ = np.linalg.lstsq(a, p, rcond=None)
        r = float(np.sum((a @ sol - p) ** 2))
        if r < best[0]:
            best = (r, sol[0])
    p_inf = best[1]
    if not (0.8 * p.min() < p_inf < 1.25 * p.max()):
        p_inf = p[-3:].mean()  # an extrapolation far outside the periods seen is not trusted
    return 1.0 / p_inf, (e.size - 1) / (e[-1] - e[0])


def settle_time(rising, t_en, tol):
    """Time from t_en until every later period lies within tol of the settled period (the
    settled_frequency fit over the last half of the edges). Fails when the ring does not run or
    settles only in the last quarter of the run (the run was too short to tell)."""
    r = np.asarray(rising, float)
    r = r[r > t_en]
    if r.size < 12:
        raise MeasureError(f"settle_time: {r.size} rising edges after en (the ring did not start?)")
    f_set, _ = settled_frequency(r, r[r.size // 2])
    p = np.diff(r)
    bad = np.nonzero(np.abs(p * f_set - 1) > tol)[0]
    k = 0 if bad.size == 0 else int(bad[-1] + 1)
    if k >= 0.75 * p.size:
        raise MeasureError("settle_time: the ring settles only at the end of the run")
    return float(r[k] - t_en)


def measure_blocks(run, header, netlist, vdd, fref, env, log=print, n_mult=16, wmult=1, parts=None, cost=None):
    """Every block measurement of the model bench at one corner. Returns a dict of figures and the
    arrays behind them, and the cost (CPU minutes by part; the given Cost, which then holds what
    was spent even when a measurement fails). parts: a dict of figures to start from (band, code,
    kdac_hz_per_lsb, ...) that skips the parts it holds (for designing only)."""
    import kitcells
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    kitcells.extract(KIT, run / "kit_cells.sp")
    dk = Decks(run, header, netlist, vdd, fref, wmult)
    cost = Cost() if cost is None else cost
    out = {"nb": dk.nb, "nd": dk.nd, "nt": dk.nt, "fref_hz": fref}
    if parts:
        out |= parts
    else:
        tuning(dk, run, env, cost, out, log, n_mult * fref)
    isf_noise(dk, run, env, cost, out, log)
    trim(dk, run, env, cost, out, log, n_mult)
    injection(dk, run, env, cost, out, log, n_mult)
    hold_range(dk, run, env, cost, out, log, n_mult)
    return out, cost


def free_run(dk, run, env, cost, band, code, name):
    """A frequency run to FREQ_STOP at STEP_FREQ; when that holds fewer than FREQ_EDGES rising
    edges after FREQ_T0 (a slow band at a slow corner), once more, long enough for FREQ_EDGES of
    them. Returns (t, rise, w)."""
    return free_run_at(dk, run, env, cost, band, code, name, STEP_FREQ)[:3]


def free_run_at(dk, run, env, cost, band, code, name, step, steps_min=None):
    """free_run at the given maximum step. steps_min: when the run's period (its mean after
    FREQ_T0) holds fewer than steps_min steps, once more at a steps_min-th of that period.
    Returns (t, rise, w, step), step the one of the run returned."""
    stop = FREQ_STOP
    for _ in range(3):
        run_ngspice(dk.free_deck(band, code, stop, step, name=name), run, name, env, cost, "tuning")
        w = m.read_wrdata(run / f"{name}.txt")
        t, rise, _ = _edges(w, dk.vdd)
        n = int(np.count_nonzero(rise >= FREQ_T0))
        if n < FREQ_EDGES:
            per = float(np.median(np.diff(rise))) if rise.size >= 2 else (FREQ_STOP - FREQ_T0) / 2
            stop = FREQ_T0 + (FREQ_EDGES + 2) * per
            continue
        period = 1.0 / frequency(rise, FREQ_T0)
        if steps_min is not None and period < steps_min * step * (1 - 1e-9):
            step = period / steps_min
            continue
        return t, rise, w, step
    raise BenchError(f"frequency run {name}: no run with {FREQ_EDGES} edges after {FREQ_T0 * 1e9:g} ns"
                     + ("" if steps_min is None else f" and {steps_min} steps a period"))


def step_bound(periods, band, code, steps=STEPS_FREQ):
    """The maximum step of a frequency run at (band, code): a steps-th of the shortest period that
    run can have, the longest one measured so far at a band no higher and a code no lower (a
    higher band code loads the ring more, a higher DAC code speeds it up). periods: {(band, code):
    s}. None when no such run was made yet."""
    known = [p for (b, c), p in periods.items() if b <= band and c >= code]
    if any(not (math.isfinite(p) and p > 0) for p in known):
        raise MeasureError("step_bound: a period is not positive")
    return max(known) / steps if known else None


def tuning(dk, run, env, cost, out, log, f_target):
    """A few bands at three codes, a fit for every band; Kdac at the code that holds f_target."""
    vdd = dk.vdd
    nbands, ncodes = 2 ** dk.nb, 2 ** dk.nd
    codes = [0, ncodes // 2, ncodes - 1]
    # --- 1. tuning: a few bands at three codes, a fit for every band
    bands = sorted({0, round((nbands - 1) / 3), round(2 * (nbands - 1) / 3), nbands - 1})
    # each band from its top code down, so that a run's step comes from a run that is faster
    # (step_bound); a run found to hold fewer than STEPS_FREQ steps a period is run again
    points, vcm, periods, steps = {}, [], {}, {}
    for b in bands:
        for c in reversed(codes):
            name = f"f_b{b}_c{c}"
            bound = step_bound(periods, b, c)
            t, rise, w, steps[(b, c)] = free_run_at(dk, run, env, cost, b, c, name, STEP_FREQ_FIRST if bound is None else bound,
                                                 STEPS_FREQ)
            points[(b, c)] = frequency(rise, FREQ_T0)
            periods[(b, c)] = 1.0 / points[(b, c)]
            sel = t >= FREQ_T0
            vcm.append(float(np.mean(0.5 * (w["v(p0)"][sel] + w["v(n0)"][sel]))))
            log(f"tuning: band {b} code {c}: {points[(b, c)] / 1e9:.4f} GHz "
                f"(mean from {FREQ_T0 * 1e9:g} to {t[-1] * 1e9:.1f} ns, step {steps[(b, c)] * 1e12:.2f} ps, "
                f"{periods[(b, c)] / steps[(b, c)]:.0f} steps a period)")
    table, resid = band_fit(points, nbands, codes)
    band, code_est = pick_band(table, f_target, codes)
    out |= {"tuning_points": {f"{b},{c}": f for (b, c), f in points.items()}, "band_table": table,
            "band_fit_resid": resid, "vcm": float(np.mean(vcm))}
    # --- 2. the oscillator gain at the code that holds n_mult * fref: a run at the fit's code, a
    # second one where that run and the fit's slope put the target (at least 2 x half LSB away)
    # Both runs at one step (Kdac is a difference of two, and a run's frequency moves with its
    # step): a STEPS_FREQ-th of the shortest period the band can have at any code; no table point
    # is reused (it ran at its own step)
    half = max(2, ncodes // 64)
    fk = {}
    kstep = [step_bound(periods, band, ncodes - 1)]

    def run_code(c):
        name = f"f_b{band}_c{c}"
        _, rise, _, s = free_run_at(dk, run, env, cost, band, c, name, kstep[0], STEPS_FREQ)
        if s != kstep[0] and fk:  # this run needed a finer step: the runs before it again at that one
            kstep[0] = s
            for c0 in list(fk):
                fk[c0] = frequency(free_run_at(dk, run, env, cost, band, c0, f"f_b{band}_c{c0}", s)[1], FREQ_T0)
        kstep[0] = s
        fk[c] = frequency(rise, FREQ_T0)
        log(f"kdac: band {band} code {c}: {fk[c] / 1e9:.4f} GHz (step {s * 1e12:.2f} ps)")

    c_a = int(min(max(round(code_est), 0), ncodes - 1))
    run_code(c_a)
    k_fit = (table[band][2] - table[band][0]) / (codes[2] - codes[0])
    c_b = c_a + (f_target - fk[c_a]) / k_fit
    if abs(c_b - c_a) < 2 * half:
        c_b = c_a + (2 * half if c_b >= c_a else -2 * half)
    c_b = int(round(min(max(c_b, 0), ncodes - 1)))
    if c_b == c_a:
        c_b = c_a - 2 * half if c_a >= 2 * half else c_a + 2 * half

    def freq_at(c):
        if c not in fk:
            run_code(c)
        return fk[c]

    try:
        kdac, (c_lo, c_hi), _ = kdac_between(freq_at, c_a, c_b)
    except BenchError as err:
        raise BenchError(f"band {band}: {err}") from None
    code = int(round(min(max(c_lo + (f_target - fk[c_lo]) / kdac, 0), ncodes - 1)))
    out |= {"band": band, "code": code, "kdac_hz_per_lsb": kdac, "kdac_codes": [c_lo, c_hi],
            "kdac_f": [fk[c_lo], fk[c_hi]], "kdac_step": kstep[0],
            "tuning_steps": {f"{b},{c}": s for (b, c), s in steps.items()}}
    log(f"band {band}, code {code} for {f_target / 1e9:.4f} GHz; Kdac {kdac / 1e6:.4f} MHz/LSB")
    # --- bias settling: en rises at EN_AT with the ring off (no .ic; 1 fC kicks into p0 every ns
    # break the balanced start, as noise would; each moves a period by well under 1 %), until the
    # period stays within 1 % of the settled one (against the same run's own settled period, so
    # the run's larger step, EN_STEP, cancels)
    kick = [(EN_AT + (k + 1) * 1e-9, 1e-15) for k in range(int(EN_KICKS_TO / 1e-9))]
    run_ngspice(dk.free_deck(band, code, EN_STOP, EN_STEP, kicks=kick, name="en_step", en_at=EN_AT),
                run, "en_step", env, cost, "tuning")
    t, rise, _ = _edges(m.read_wrdata(run / "en_step.txt"), vdd)
    out["bias_settle"] = settle_time(rise, EN_AT + 10e-12, 0.01)
    log(f"bias settle: {out['bias_settle'] * 1e9:.2f} ns from en to within 1 % of the settled period")



def isf_noise(dk, run, env, cost, out, log):
    """The ISF from charge kicks into p0 in one transient; .noise at bias points of stage 0."""
    vdd = dk.vdd
    band, code, kdac = out["band"], out["code"], out["kdac_hz_per_lsb"]
    c_lo = out["kdac_codes"][0]
    fk = {c_lo: out["kdac_f"][0]}
    # --- 3. ISF: charge kicks into p0 in one transient, stage 0's nodes saved for the bias points
    t0_est = 1 / (fk[c_lo] + kdac * (code - c_lo))
    # kick kk sits in its own slot of ISF_SLOT periods, at phase frac(j x 0.618...) of a period for
    # the j-th full kick (a golden-ratio sequence: the phases cover the period evenly even when the
    # ring's period drifts from t0_est during the run); a half kick follows every HALF_EVERY-th full
    # kick in the next slot at the same phase (one slot of drift apart: linearity)
    golden = (math.sqrt(5) - 1) / 2
    kicks = [(ISF_START + j * ISF_SLOT * t0_est + ((j * golden) % 1.0) * t0_est, ISF_DQ) for j in range(ISF_KICKS)]
    cell_nodes = sorted({x for d in devices(dk.cell_body) for x in (d["d"], d["g"], d["s"], d["b"])})
    node_vec = {x: dk.cell_node(x) for x in cell_nodes}
    saves = sorted({"v(p0)", "v(n0)"} | {f"v({v})" for v in node_vec.values() if v})
    t_stop = kicks[-1][0] + ISF_SLOT * t0_est
    step = t0_est / STEPS_JITTER
    run_ngspice(dk.free_deck(band, code, t_stop, step, kicks=kicks, saves=saves, name="isf"), run, "isf", env, cost, "isf")
    w = m.read_wrdata(run / "isf.txt")
    t, rise, fall = _edges(w, vdd)
    phase, shift, fit_rms, local_period = kick_response(rise, [k[0] for k in kicks], t0_est)
    h = shift / ISF_DQ
    sel = (rise > kicks[0][0]) & (rise < kicks[-1][0])
    t0 = float(np.mean(np.diff(rise[sel])))  # the mean period over the kicked stretch
    # linearity: the same deck up to the ISF_HALF-th kick with every kick halved (the same instants,
    # so the same phases and the same state of the ring's bias, which still settles during the run;
    # a half kick in another slot lands at another phase, since the ring's period is known only to
    # about 1 % before the run, and the ISF is steep at ss), read the same way: one least-squares
    # ratio of the half kicks' ISF to the full kicks' at the same instants (1 when linear)
    kicks_h = half_kicks(kicks, ISF_HALF)
    run_ngspice(dk.free_deck(band, code, kicks_h[-1][0] + ISF_SLOT * t0_est, step, kicks=kicks_h, name="isf_half"),
                run, "isf_half", env, cost, "isf")
    _, rise_h, _ = _edges(m.read_wrdata(run / "isf_half.txt"), vdd)
    phase_h, shift_h, rms_h, _ = kick_response(rise_h, [k[0] for k in kicks_h], t0_est)
    h_half = shift_h / np.array([q for _, q in kicks_h])
    try:
        ratio = half_kick_ratio(h[:ISF_HALF], h_half, float(np.max(np.abs(h))))
    except MeasureError as err:
        raise BenchError(f"ISF run: {err}") from None
    dph = float(np.max(np.abs((phase_h - phase[:ISF_HALF] + 0.5) % 1.0 - 0.5)))
    order_ = np.argsort(phase)
    ph_f, h_f = phase[order_], h[order_]
    full = np.ones(phase.size, bool)
    out |= {"t0": t0, "f0": 1 / t0, "isf_free_rise": list(rise[rise < kicks[0][0]]),
            "isf_kick_times": [k[0] for k in kicks], "isf_local_period": list(local_period), "isf_phase": list(ph_f), "isf_h": list(h_f), "isf_fit_rms": max(fit_rms, rms_h),
            "isf_half_phase": list(phase_h), "isf_half_h": list(h_half), "isf_half_phase_diff": dph,
            "isf_linearity_err": float(abs(ratio - 1)), "isf_half_ratio": ratio,
            "isf_half_pairs": [[float(a), float(b)] for a, b in zip(h[:ISF_HALF], h_half)]}
    log(f"ISF: {np.count_nonzero(full)} kicks, h from {h_f.min():.3g} to {h_f.max():.3g} s/C, "
        f"fit rms {fit_rms * 1e15:.2f} fs; half kicks (run isf_half, {ISF_HALF} kicks at the first kicks' instants, "
        f"phases within {dph:.4f} of a period): ratio {ratio:.3f}, linearity {out['isf_linearity_err'] * 100:.1f} %")

    # --- 4. bias points of stage 0 over the period before the first kick, and .noise at each
    first = kicks[0][0]
    r0 = rise[rise < first - 0.3 * t0]
    if r0.size < 2:
        raise BenchError("ISF run: no whole period before the first kick")
    ts = r0[-2] + (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES * (r0[-1] - r0[-2])
    points_v = []
    for tj in ts:
        pv = {}
        for node, vec in node_vec.items():
            pv[node] = None if vec is None else float(np.interp(tj, t, w[f"v({vec})"]))
        points_v.append(pv)
    text, devs, names = dk.noise_deck(points_v)
    op_text = run_ngspice(text, run, "noise", env, cost, "noise")
    op = read_op(op_text)
    dev_out = []
    for d in devs:
        rows = []
        for j in range(NOISE_PHASES):
            tag = f"{d['name'].lower()}_{j}"
            f, amp = read_spectrum(run / f"nz_{tag}.txt")
            sw, kf = white_flicker(f, amp ** 2)  # 1 ohm: V^2/Hz = A^2/Hz
            try:
                rows.append({"sw": sw, "kf": kf, "gm": op[f"@{tag}[gm]"], "gds": op[f"@{tag}[gds]"],
                             "ids": op[f"@{tag}[ids]"]})
            except KeyError as missing:
                raise BenchError(f"noise run: operating point value {missing} not printed") from None
        dev_out.append({"name": d["name"], "d": d["d"], "g": d["g"], "s": d["s"], "b": d["b"], "points": rows})
    out |= {"noise_phase": list((np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES), "noise_devices": dev_out,
            "bias_points": points_v, "cell_ports": dk.cell_ports}
    log(f"noise: {len(devs)} devices at {NOISE_PHASES} bias points")



def isf_aim_start(out):
    """Where the injected runs start their aim, from the ISF run (the same start and drift of the
    bias): the ring's rising crossing next after the last one before the first kick, and the local
    period at a time t (the kicks' local periods, their steps taken out, interpolated)."""
    t0 = out["t0"]
    rise = np.array(out["isf_free_rise"])
    t_first = out["isf_kick_times"][0]
    r_before = rise[(rise > t_first - 3 * t0) & (rise < t_first)]
    if r_before.size < 2:
        raise BenchError("ISF run: no edges before the first injection instant")
    kt, kp = np.array(out["isf_kick_times"]), np.array(out["isf_local_period"])
    return r_before[-1] + (r_before[-1] - r_before[-2]), lambda t: float(np.interp(t, kt, kp))


def trim(dk, run, env, cost, out, log, n_mult):
    """pulse_gen in the injected ring (inj_deck): delay from the ref pin to the pulse centre, clk_bb
    against it, the pulse's width, and the trim gain, with the detectors driven by the ring's own
    stage outputs and the pulse on the ring's own switch, as in the macro."""
    vdd = dk.vdd
    t0 = out["t0"]
    mid = 2 ** (dk.nt - 1) if dk.nt else None
    trims = [mid + d for d in TRIM_CODES_REL] if dk.nt else [0]
    # one run of the injected ring: edge k at trims[k], the code changing 5/8 of a reference cycle
    # after the edge before it (the pulse and clk_bb over); the edges n_mult local periods apart
    # from the ISF run's first kick on (its start and drift, as the injection runs), each aimed at
    # the ring's crossing (error 0, aim_ref_edges with its default pull) with TRIM_AIM_DELAY, so
    # that the detectors decide on a ring near its crossing, as in the loop; the run ends 12 ring
    # periods after the last pulse (the edges after it give that pulse's error, injection_pulls)
    t_cross, local = isf_aim_start(out)
    t_ref_at = lambda t: n_mult * local(t)
    tr_nom = n_mult * t0
    edges, _ = aim_ref_edges(t_cross, np.zeros(len(trims)), TRIM_AIM_DELAY, t_ref_at)
    switch = [edges[k] + 0.625 * tr_nom for k in range(len(trims) - 1)]
    run_ngspice(dk.inj_deck(out["band"], out["code"], edges, tr_nom, edges[-1] + TRIM_AIM_DELAY + 12 * t0, t0 / STEPS_INJ,
                            trims[0], name="trim", trim_seq=(trims, switch) if len(trims) > 1 else None),
                run, "trim", env, cost, "trim")
    wt = m.read_wrdata(run / "trim.txt")
    t = wt["time"]
    up = m.crossings(t, wt["v(pulse)"], vdd / 2, True)
    dn = m.crossings(t, wt["v(pulse)"], vdd / 2, False)
    ck = m.crossings(t, wt["v(clk_bb)"], vdd / 2, True)
    rf = m.crossings(t, wt["v(ref)"], vdd / 2, True)
    try:
        tr = trim_reading(up, dn, ck, rf, trims, mid if dk.nt else 0)
    except MeasureError as err:
        raise BenchError(f"trim run: {err}") from None
    _, ri, fi = _edges(wt, vdd)
    e_trim, _, _ = injection_pulls(ri, fi, tr["pulses"], t0)
    out["pulse_delay"] = tr["delay"]
    out["pulse_width"] = tr["width"]
    out["trim_mid"] = mid if dk.nt else 0
    out["clk_bb_minus_pulse"] = {str(k): v for k, v in tr["offsets"].items()}
    out["trim_e"] = list(e_trim)
    log(f"trim run (injected ring): pulse {tr['delay'] * 1e12:.1f} ps after the ref pin, {tr['width'] * 1e12:.1f} ps "
        f"wide; clk_bb - pulse {[round(v * 1e12, 3) for v in tr['offsets'].values()]} ps at codes {trims}; "
        f"the ring's error at its pulses {np.round(e_trim * 1e12, 2).tolist()} ps")
    if dk.nt:
        out["trim_s_per_lsb"] = tr["gain"]
        log(f"trim: {out['trim_s_per_lsb'] * 1e12:.3f} ps/LSB")
    else:
        out["trim_s_per_lsb"] = None
        log("trim: pulse_gen has no trim bus (tr*): trim gain not measured")


def pull_bounds(errors, pulls, t_period, e_null, e_min=0.1):
    """The injection's bound on each side: the largest |pull| of one pulse (periods) over the pairs
    whose error lies late of the injection's null e_null (e > e_null: "late") and over those at or
    early of it ("early"), each side needing a pair at least e_min periods from the null (else that
    side's bound was not probed). Fails on no pairs, unequal lengths, a non-finite value, a pull
    beyond half a period, or a side not probed."""
    e = np.asarray(errors, float)
    c = np.asarray(pulls, float)
    if e.shape != c.shape or e.size == 0 or not np.all(np.isfinite(e)) or not np.all(np.isfinite(c)):
        raise MeasureError("pull_bounds: needs finite (error, pull) pairs of one length")
    if not (math.isfinite(t_period) and t_period > 0) or not math.isfinite(e_null):
        raise MeasureError(f"pull_bounds: period {t_period!r}, null {e_null!r}")
    ue, uc = (e - e_null) / t_period, c / t_period
    out = {}
    for side, sel in (("late", ue > 0), ("early", ue <= 0)):
        if not np.any(np.abs(ue[sel]) >= e_min):
            raise MeasureError(f"pull_bounds: the {side} side's errors reach {np.max(np.abs(ue[sel]), initial=0):.3f} "
                               f"periods from the null, not {e_min}")
        out[side] = float(np.max(np.abs(uc[sel])))
        if out[side] > 0.5:
            raise MeasureError(f"pull_bounds: a pull of {out[side]:.3f} periods (more than half a period)")
    return out


def aimed_inj_run(dk, run, env, cost, out, r_edges, tr_nom, name, part, pulses, step_scale=1.0):
    """One injected run on the reference edges r_edges (nominal reference period tr_nom) at the
    measured band, code and mid trim, to 12 periods past the last pulse, at a maximum step of
    step_scale t0 / STEPS_INJ: (waves, time, pulse centres, e, pull, fit rms). Fails unless it holds
    `pulses` pulses."""
    t0, delay = out["t0"], out["pulse_delay"]
    t_stop = r_edges[-1] + delay + 12 * t0
    run_ngspice(dk.inj_deck(out["band"], out["code"], r_edges, tr_nom, t_stop, step_scale * t0 / STEPS_INJ,
                            out["trim_mid"], name=name), run, name, env, cost, part)
    wi = m.read_wrdata(run / f"{name}.txt")
    ti, ri, fi = _edges(wi, dk.vdd)
    tp = _pulse_centres(ti, wi["v(pulse)"], dk.vdd)
    if tp.size != pulses:
        raise BenchError(f"{part} run {name}: {tp.size} pulses, {pulses} expected")
    e, c, rms = injection_pulls(ri, fi, tp, t0)
    return wi, ti, tp, e, c, rms


def hold_range(dk, run, env, cost, out, log, n_mult):
    """The injection's bound, which sets its hold range: INJ_HOLD_AIMS runs whose first pulse meets
    a large error, late and early (the later edges spaced as the fitted injection pulls the ring
    in, so the errors fall from there towards the null on their own), their (error, pull) pairs
    with the ramp runs' taken together. pull_max_early_ui, pull_max_late_ui: the largest pull of one
    pulse (periods) of a ring early or late of the injection's null (pull_bounds); a free-running
    ring more than pull_max_late_ui / n_mult of f slow, or pull_max_early_ui / n_mult fast, slips
    (the model's hold range, model/ilcm_ring_model.sv). At tt the early side pulls far less at large
    errors (docs/notes/loop-acquisition-range.md), so the range is lopsided."""
    t0, delay = out["t0"], out["pulse_delay"]
    inj = out["inj_aim_model"]
    e_null = inj["e_null"]
    t_cross, local = isf_aim_start(out)
    t_ref_at = lambda t: n_mult * local(t)
    tr_nom = n_mult * t0
    e_all, c_all = list(out["inj_e"]), list(out["inj_pull"])
    runs = []
    for k_run, a0 in enumerate(INJ_HOLD_AIMS):
        # the aims follow the fitted pull from a0, so the edges stay n_mult local periods apart
        aim = [a0 * t0]
        for _ in range(INJ_HOLD_PULSES - 1):
            beta = inj["beta_late"] if aim[-1] > e_null else inj["beta_early"]
            aim.append(e_null + (1 - beta) * (aim[-1] - e_null) + inj["drift"])
        name = f"hold{k_run + 1}"
        r_edges, _ = aim_ref_edges(t_cross, np.array(aim), delay, t_ref_at, inj)
        try:
            _, _, tp, e, c, _ = aimed_inj_run(dk, run, env, cost, out, r_edges, tr_nom, name, "hold range",
                                              INJ_HOLD_PULSES)
        except BenchError as err:
            # once, at a smaller step: at ff the early run stopped on "Timestep too small" at
            # t0 / 80 (the bias mirror's node, 25 ns in) and ran at 0.8 and 0.87 of it
            if "Timestep too small" not in str(err):
                raise
            # the reason stays in the run's own log (name.log): a printed ngspice message voids the
            # whole bench in the sign-off run, though this run is replaced
            log(f"hold-range run {name}: its transient stopped at t0 / {STEPS_INJ} ({name}.log); once more at "
                f"{HOLD_RETRY_STEP:g} of the step")
            name += "r"
            _, _, tp, e, c, _ = aimed_inj_run(dk, run, env, cost, out, r_edges, tr_nom, name, "hold range",
                                              INJ_HOLD_PULSES, step_scale=HOLD_RETRY_STEP)
        log(f"hold-range run {name}: aimed {a0:+.2f} of a period; e {np.round(e * 1e12, 2).tolist()} ps, "
            f"pull {np.round(c * 1e12, 2).tolist()} ps")
        runs.append({"aim_ui": a0, "e": list(e), "pull": list(c)})
        e_all += list(e)
        c_all += list(c)
    try:
        bounds = pull_bounds(e_all, c_all, t0, e_null)
    except MeasureError as err:
        raise BenchError(f"hold range: {err}") from None
    out["pull_max_early_ui"], out["pull_max_late_ui"] = bounds["early"], bounds["late"]
    out["hold_runs"] = runs
    log(f"hold range: the largest pull a pulse {bounds['early']:.4f} of a period early, {bounds['late']:.4f} late: "
        f"a free ring from {100 * bounds['late'] / n_mult:.3f} % slow to {100 * bounds['early'] / n_mult:.3f} % fast "
        f"of {n_mult} fref holds (the model's bounds)")


def trim_reading(pulse_up, pulse_dn, clk_up, ref_up, codes, mid):
    """One run of len(codes) reference edges, edge k at trim code codes[k]: each ref pin edge must be
    followed, before the next one, by exactly one pulse (its rise and its fall) and one clk_bb rise.
    Returns {"pulses": centres, "offsets": {code: clk_bb rise - pulse centre}, "delay": pulse centre
    - ref pin edge at code mid, "width": the pulse's width (vdd/2) at mid, "gain": the least-squares
    slope of the offsets against the codes (None with fewer than two distinct codes)}. Fails on a
    missing, doubled or misplaced edge, or a mid code that was not run."""
    ref_up, pulse_up, pulse_dn, clk_up = (np.sort(np.asarray(x, float)) for x in (ref_up, pulse_up, pulse_dn, clk_up))
    n = len(codes)
    if n < 1 or ref_up.size != n or pulse_up.size != n or pulse_dn.size != n or clk_up.size != n:
        raise MeasureError(f"trim_reading: {ref_up.size} ref edges, {pulse_up.size} pulse rises, {pulse_dn.size} "
                           f"falls, {clk_up.size} clk_bb rises ({n} each needed)")
    if mid not in codes:
        raise MeasureError(f"trim_reading: the mid code {mid} is not among the codes run {list(codes)}")
    ends = np.append(ref_up[1:], np.inf)
    for name, x in (("pulse rise", pulse_up), ("pulse fall", pulse_dn), ("clk_bb rise", clk_up)):
        if np.any(x <= ref_up) or np.any(x >= ends):
            raise MeasureError(f"trim_reading: a {name} does not follow its own reference edge")
    if np.any(pulse_dn <= pulse_up):
        raise MeasureError("trim_reading: a pulse falls before it rises")
    centres = 0.5 * (pulse_up + pulse_dn)
    offs = {c: float(clk_up[k] - centres[k]) for k, c in enumerate(codes)}
    k_mid = list(codes).index(mid)
    gain = slope(list(codes), [offs[c] for c in codes]) if len(set(codes)) > 1 else None
    return {"pulses": centres, "offsets": offs, "delay": float(centres[k_mid] - ref_up[k_mid]),
            "width": float(pulse_dn[k_mid] - pulse_up[k_mid]), "gain": gain}


def injection(dk, run, env, cost, out, log, n_mult):
    """The injected ring on a reference whose edges aim the ring's error at a ramp: e, pull and
    decision at each pulse."""
    vdd = dk.vdd
    band, code, t0, delay, mid = out["band"], out["code"], out["t0"], out["pulse_delay"], out["trim_mid"]
    # --- 6. the injected ring: pulses on a reference whose edges ramp the ring's error
    # the first pulse at the ISF run's first kick (the same start, the same drift of the bias), the
    # reference edges 16 local periods apart (the ISF run's period at that time, its kicks' steps
    # taken out), moved to aim the errors at a ramp (below)
    t_cross, local = isf_aim_start(out)
    # the errors aimed at: a ramp from the late side to the early side; each reference edge moves
    # from 16 local periods so that the pulse lands at the next aimed error (aim_ref_edges: run 1
    # with a beta of 0.5 assumed, later runs with the injection as measured so far); the errors
    # reached are measured, not assumed. When the errors run do not bracket both nulls (the
    # detector's decisions all alike, or fewer than two errors on a side of the injection's null),
    # one more run aims beyond them (next_ramp), up to INJ_RUNS runs; every run's pairs enter the fits
    t_ref_at = lambda t: n_mult * local(t)
    tr_nom = n_mult * t0
    aim = np.linspace(INJ_RAMP_PS[0], INJ_RAMP_PS[1], INJ_PULSES) * 1e-12
    model = {"e_null": 0.0, "beta_early": INJ_BETA_GUESS, "beta_late": INJ_BETA_GUESS, "drift": 0.0, "offset": 0.0}
    e_all, c_all, bb_all, runs, rms = [], [], [], [], 0.0
    for k_run in range(INJ_RUNS):
        name = "inj" if k_run == 0 else f"inj{k_run + 1}"
        r_edges, _ = aim_ref_edges(t_cross, aim, delay, t_ref_at, model)
        wi, ti, tp, e, c, rms_k = aimed_inj_run(dk, run, env, cost, out, r_edges, tr_nom, name, "injection",
                                                       INJ_PULSES)
        rms = max(rms, rms_k)
        bbv = m.sample_at(ti, wi["v(bb)"], np.minimum(tp + 0.6 * tr_nom, ti[-1]))
        if np.any((bbv > 0.3 * vdd) & (bbv < 0.7 * vdd)):
            raise BenchError(f"injection run {name}: bb sits between the rails when read")
        bb = (bbv > 0.5 * vdd).astype(int)
        log(f"injection run {name}: aimed {np.round(aim * 1e12, 1).tolist()} ps; e {np.round(e * 1e12, 2).tolist()} ps, "
            f"pull {np.round(c * 1e12, 2).tolist()} ps, bb {bb.tolist()} (fit rms {rms_k * 1e15:.1f} fs)")
        runs.append({"aim": list(aim), "e": list(e), "pull": list(c), "bb": [int(x) for x in bb]})
        e_all += list(e)
        c_all += list(c)
        bb_all += list(bb)
        ea, ca = np.array(e_all), np.array(c_all)
        model = model | {"drift": injection_drift(e, c, tp, t_ref_at), "offset": float(e[0] - aim[0]) + model["offset"]}
        try:
            bf = beta_fit(ea, ca, e_max=0.1 * t0)
            model |= {"e_null": bf["e_null"], "beta_early": min(bf["beta_early"], 1.0),
                      "beta_late": min(bf["beta_late"], 1.0)}
        except MeasureError as err:  # the next run aims with the pull assumed; the final fit fails if this persists
            log(f"injection run {name}: no beta fit yet: {err}")
            bf = {"e_null": None}
            side = unpulled_side(ea, ca, e_max=0.1 * t0, min_pairs=INJ_UNPULLED_PAIRS, min_span=INJ_UNPULLED_SPAN_PS * 1e-12)
            if side is not None:  # a further run adds errors on the other side only: the fit below fails
                log(f"injection: no further run: the {side} side does not pull over {INJ_UNPULLED_PAIRS} or more "
                    f"pairs spanning {INJ_UNPULLED_SPAN_PS:g} ps or more")
                break
        if k_run == INJ_RUNS - 1:
            break
        try:
            nxt = next_ramp(ea, np.array(bb_all), bf["e_null"], INJ_EXTEND_PS * 1e-12, INJ_OVERLAP_PS * 1e-12,
                            INJ_REACH * t0, INJ_PULSES)
        except MeasureError as err:
            log(f"injection: no further run: {err}")
            break
        if nxt is None:
            break
        aim = nxt
    e, c, bb = np.array(e_all), np.array(c_all), np.array(bb_all)
    out |= {"inj_e": list(e), "inj_pull": list(c), "inj_bb": [int(x) for x in bb], "inj_fit_rms": rms,
            "inj_runs": runs, "inj_aim_model": dict(model)}
    bf = beta_fit(e, c, e_max=0.1 * t0)
    out |= {"beta_early": bf["beta_early"], "beta_late": bf["beta_late"], "e_inj_null": bf["e_null"]}
    log(f"injection: beta early {bf['beta_early']:.3f}, late {bf['beta_late']:.3f}; injection null "
        f"{bf['e_null'] * 1e12:.2f} ps")
    try:
        dn = detector_null(e, bb)
    except MeasureError as err:
        # the decisions did not straddle the detector's null (or said early for late errors):
        # no offset figure; the caller fails the bench after printing what was measured
        out |= {"bb_offset": None, "det_null_error": f"{err} (e from {e.min() * 1e12:.1f} to {e.max() * 1e12:.1f} ps, "
                f"bb {bb.tolist()})"}
        log(f"injection: detector null not found: {out['det_null_error']}")
        return
    out |= {"e_det_null": dn["e_null"], "det_null_gap": dn["gap"], "det_null_wrong": dn["wrong"],
            "bb_offset": detector_offset(dn["e_null"], bf["e_null"])}
    log(f"injection: detector null {dn['e_null'] * 1e12:.2f} ps (+/- {dn['gap'] * 5e11:.2f} ps, "
        f"{dn['wrong']} decisions off): offset {out['bb_offset'] * 1e12:.2f} ps")
