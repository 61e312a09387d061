#!/usr/bin/env python3
"""Bench "ring": the free-running ring's tuning curves, every band, at one corner and temperature.

What it runs: ip/ring_osc.sp with its leaves (from $SIGNOFF_NETLIST), at the corner of
$SIGNOFF_HEADER and the temperature $SIGNOFF_TEMP, in plain ngspice decks run one after the other:
two calibration runs (band 63 at code 0, CAL_NS long with at most CAL_SLOW_STEP_PS; band 0 at code 0,
CAL_FAST_NS long with at most CAL_STEP_PS) that give each band's estimated period; the settled sweep,
every band (0 .. 63) at DAC codes 0 and 1023 and every MID_EVERY-th band (and band 63) at code 512
as well (the mid code is for the plot and the monotonicity only); two runs +/-KDAC_HALF codes around
the code nearest 16 x fref for the DAC gain.
- en high, the injection pulse pin held at vss by a transistor stand-in inverter (no injection).
- ibias: 20 uA from a bench PMOS mirror (l = 84 nm, 128 fins) fed by an ideal reference, so the pin
  sees a source with real compliance.
- Band and DAC bits: CMOS levels at vss or vdd (what a logic output holds): DC sources in the
  calibration and DAC-gain runs, PWL sources with EDGE_PS edges in the settled sweep.
- Each stage carries the input networks of the taps that ilcm_analog puts on it: one bang-bang
  detector input (bbpd_dummy), two output-buffer inputs (d2s_dummy, both polarities) and one
  divider input (div2_dummy), the leaves' own stand-in subcircuits; the injection switch (or its
  dummy) is inside ring_osc.
- Wire loads times $RING_WMULT (default 1; 2 for the doubled-wire-load view of the same netlist).
- The settled sweep (settled_sweep() below): one transient through every point (sweep_order():
  code 0 from band 63 down to band 0, code 1023 the same way, then the mid codes), from one
  operating point with stage 0's and stage 2's outputs set apart (.ic), trap; the band and DAC pins
  step from one point to the next, each point a segment of its own length by count of estimated
  periods (segment_plan(): SEG_LONG periods of band 63 after the operating point and after a DAC
  change, SEG_SETTLE[k] after a band step whose highest toggled bit is k, then SEG_READ periods).
  The transient is split into a few decks only where the maximum step changes (the step: the
  deck's fastest band's estimated code-0 period over STEPS_PER_CYCLE, at most MAX_STEP_PS; a deck's
  steps within GROUP_RATIO); each deck goes on from the previous one's end state (every node's
  value SNAP_BEFORE_PS before its end as .ic, benches/wire2x.py's snapshot). A point's frequency is
  the mean over its segment's last SEG_READ periods of v(p0) - v(n0) (rising zero crossings);
  it is settled when that mean lies within SETTLE_TOL_PCT of the mean of the SEG_READ periods
  before them (segment_reading()); an unsettled point fails the bench. Settling and the choice of
  these counts: docs/notes/ring-sweep-settled.md.
- The two DAC-gain runs: one run each from its own operating point, the frequency the mean over the
  rising crossings after T_MEAS_NS (frequency() below), at the finer setting KDAC_STEPS_PER_CYCLE,
  KDAC_MAX_STEP_PS, KDAC_CYCLES, since their small difference is the figure (run_setting()).
  One thread, no random element.
Figures (name = value): f_low_ghz, f_high_ghz, overlap_pct (the smallest overlap of adjacent
bands as a share of the narrower band's span; negative is a gap), overlap_band (the faster band of
that pair), dac_span_min_pct (the smallest DAC span, code 0 to 1023, as a share of the band's
code-0 frequency), band_step_max_pct, dac_monotonic, band_monotonic, target_ghz, target_band,
target_code, target_covered (16 x fref inside a band's span), kdac_mhz_per_lsb (slope over
+/-KDAC_HALF codes around target_code), power_mw (the ring's own supply, ring_osc's vdd pin, at the
upper of those two runs), settle_change_max_pct (the largest settled check's change over the sweep's
points), sweep_decks, sim_minutes (wall time), cpu_minutes (CPU time of the bench's ngspice
processes, one core), and per-band lines f_bBB_cCCCC_ghz. A JSON copy of the
table (with swing, vbp and power of each run) goes to ring.json in the run folder.
Not run here: injection, supply steps, noise (devices are silent in transient).

Mismatch (not part of the sign-off bench): python3 benches/ring.py mismatch [CORNER [TEMP]] runs
one band and code (RING_MC_BAND, RING_MC_CODE) for RING_MC_SEEDS fixed seeds: each device of the
ring and its taps gets delvtrand drawn with sigma vt_sigma_2fin * sqrt(2 / nfin) (numpy's
default_rng(seed), seeds 1..N; seed 0 is the nominal run), and prints the frequency's sigma and span.

Standalone (outside the sign-off command): python3 benches/ring.py [CORNER [TEMP]] runs in
build/ring/CORNER_T with the header written by benches/header.py and the leaves of ip/; RING_BANDS
(e.g. "0,31,63") restricts the bands while designing (no range figures are printed then);
RING_CAL_GHZ="F63,F0" (band 63's and band 0's code-0 frequencies from an earlier calibration at the
same corner and temperature) stands in for the two calibration runs, and RING_NO_KDAC=1 leaves out
the two DAC-gain runs (with their figures): both for short standalone runs while designing.
"""
import json
import math
import re
import resource
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import dummies  # noqa: E402
import measure as m  # noqa: E402
import netlist as nl  # noqa: E402

LEAVES = ["ring_cell", "band_bank", "tail_dac", "replica_bias", "inj_switch",
          "pulse_gen", "bbpd", "d2s_buf", "div2", "dcd"]
NB, ND = 6, 10
CODES = (0, 1023)       # every band at both ends of the DAC
MID_CODE = 512          # and every MID_EVERY-th band (and the last) at mid-code too
MID_EVERY = 32
KDAC_HALF = 16          # codes either side of the target code for the DAC gain
STEPS_PER_CYCLE = 50    # maximum time step: the band's estimated code-0 period over this (45 or more
                        # steps a cycle at code 1023), at most MAX_STEP_PS
MAX_STEP_PS = 6.0       # cap (checked against a 2 ps cap: the ring bench cost note)
CAL_STEP_PS = 2.0       # maximum step of the calibration and mismatch runs (2 ps against 1 ps moved the
                        # frequency by 0.05 %, tt band 0)
T_MEAS_NS = 1.0         # the frequency is read after this (it reads ~0.6 % above a 6 ns run's last
                        # cycles, tt band 0: the bias nodes are still settling from the operating point)
N_CYCLES = 3            # whole cycles in the window: each run lasts T_MEAS + (N_CYCLES + 1.5) periods
MC_CYCLES = 4           # the same for the mismatch runs
KDAC_STEPS_PER_CYCLE = 60  # the two DAC-gain runs keep the finer setting (period / 60, at most 2 ps, 4
KDAC_MAX_STEP_PS = 2.0     # cycles): their difference is ~16 MHz, so a 0.05 % change of either run (what
KDAC_CYCLES = 4            # the sweep's coarser setting moves a frequency by) would move the gain by ~15 %
CAL_NS = 6.5            # length of the two calibration runs that estimate each band's period
CAL_FAST_NS = 3.0       # length of the fastest band's calibration run (its period is below 0.25 ns at
                        # every corner: 8 cycles or more after T_MEAS_NS)
CAL_SLOW_STEP_PS = 6.0  # maximum step of the slowest band's calibration run (its period is 0.3 ns or more:
                        # 50 steps a cycle or more; the calibration only sizes the runs, with 10 % margin)
TAPS = ("bbpd_dummy", "d2s_dummy", "div2_dummy")

# The settled sweep (sweep() below): one transient an end, split into a few decks only where the
# maximum step changes, each deck going on from the previous one's end state (every node's value),
# the band and DAC pins PWL levels stepping through the codes; each (band, code) a segment read over
# its last SEG_READ periods once the ring and its bias have settled (docs/notes/ring-sweep-settled.md).
SEG_SETTLE = (5, 6, 8, 10, 16, 24)  # periods before the read after a band step whose highest toggled
                                    # bit is k (bit 0: 5 .. bit 5: 24), the check window's included ...
SEG_FLOOR = 2           # ... and at least this many periods of band 63 (the slowest): the fast bands' few
                        # periods are too short a time for the band bank's and the bias's nodes
SEG_READ = 2            # the reading: the mean of the segment's last SEG_READ periods ...
SETTLE_TOL_PCT = 0.05   # ... settled when it lies within this share of the mean of the SEG_READ
                        # periods before them; an unsettled reading fails the bench
SEG_LONG = 50           # periods of the slowest band (63) after the operating point and after a DAC
                        # step (the bias network settles over a time, not a count of this band's periods)
SEG_RESTART = 8         # at least this many at the start of a deck (its operating point holds every
                        # node at the previous deck's end value)
SEG_MARGIN = 1.05       # segment length: (settle + read) estimated code-0 periods times this, plus
SEG_EXTRA = 0.5         # this many periods (the code-0 estimate is the longest period of a band)
GROUP_RATIO = 1.10      # a deck holds segments whose maximum steps lie within this ratio
EDGE_PS = 20.0          # the band and DAC pins' edges (a logic output's)
SNAP_BEFORE_PS = 1.0    # a deck's end state: every node this long before its end


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurement (tested)

def frequency(time, diff, t_from, min_cycles=3):
    """Mean frequency (Hz) of a differential wave from its rising zero crossings after t_from.

    A hysteresis of a tenth of the wave's peak-to-peak keeps ripple from counting twice. Fails when
    fewer than min_cycles whole cycles lie after t_from (a ring that stopped or never started)."""
    time = np.asarray(time, float)
    diff = np.asarray(diff, float)
    if time.size < 4 or time.shape != diff.shape:
        raise m.MeasureError("frequency: time and wave must be arrays of one length, at least 4")
    sel = time >= t_from
    if sel.sum() < 4:
        raise m.MeasureError(f"frequency: no samples after {t_from:g} s")
    t, v = time[sel], diff[sel]
    pp = float(v.max() - v.min())
    if not pp > 0:
        raise m.MeasureError("frequency: the wave is flat after the start of the window")
    edges = m.crossings(t, v, 0.0, rising=True, hysteresis=0.1 * pp)
    if edges.size < min_cycles + 1:
        raise m.MeasureError(f"frequency: {edges.size} rising crossings after {t_from:g} s, "
                             f"fewer than the {min_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def highest_bit(a, b):
    """The highest bit in which two codes differ (-1 when equal)."""
    return (int(a) ^ int(b)).bit_length() - 1


def sweep_order(bands, codes=CODES, mid_code=MID_CODE, mid_every=MID_EVERY):
    """The settled sweep's points in time order: every band at codes[0] from the slowest (highest)
    band down, then every band at codes[-1] the same way, then the mid code on every mid_every-th
    band and the last, from the slowest down. [(band, code), ...]."""
    if not bands:
        raise BenchError("sweep_order: no bands")
    down = sorted(set(bands), reverse=True)
    mids = [b for b in down if b % mid_every == 0 or b == max(bands)]
    return [(b, c) for c in (codes[0], codes[-1]) for b in down] + [(b, mid_code) for b in mids]


def segment_plan(order, period, steps_per_cycle=STEPS_PER_CYCLE, max_step_ps=MAX_STEP_PS):
    """Decks and segments of the settled sweep: [(step, [(band, code, settle, length), ...]), ...]
    in time order. settle, periods of the band before its read: SEG_LONG periods of band 63 (the
    slowest) for the first point and after a DAC change; SEG_SETTLE[k] after a band step whose
    highest toggled bit is k; at least SEG_RESTART at a deck's start; never fewer than SEG_FLOOR
    periods of band 63. length (s): (settle + SEG_READ) * SEG_MARGIN + SEG_EXTRA estimated
    periods. step: the smallest of the deck's maximum steps, each its band's period(band) over
    steps_per_cycle, at most max_step_ps; a deck holds consecutive points whose steps lie within
    GROUP_RATIO."""
    decks, prev = [], None
    for band, code in order:
        p = period(band)
        if not (isinstance(p, (int, float)) and math.isfinite(p) and p > 0):
            raise BenchError(f"band {band}: no valid period estimate ({p!r})")
        step = min(p / steps_per_cycle, max_step_ps * 1e-12)
        if prev is None or prev[1] != code:
            # the bias network settles over a time: SEG_LONG periods of the slowest band
            settle = int(math.ceil(SEG_LONG * period(2 ** NB - 1) / p))
        else:
            settle = SEG_SETTLE[highest_bit(prev[0], band)] if band != prev[0] else SEG_SETTLE[0]
        deck = decks[-1] if decks else None
        if deck is None or max(deck["hi"], step) / min(deck["lo"], step) > GROUP_RATIO:
            deck = {"hi": step, "lo": step, "segs": []}
            decks.append(deck)
            settle = max(settle, SEG_RESTART) if prev is not None else settle
        settle = max(settle, int(math.ceil(SEG_FLOOR * period(2 ** NB - 1) / p)))
        deck["hi"], deck["lo"] = max(deck["hi"], step), min(deck["lo"], step)
        length = ((settle + SEG_READ) * SEG_MARGIN + SEG_EXTRA) * p
        deck["segs"].append((band, code, settle, length))
        prev = (band, code)
    return [(d["lo"], d["segs"]) for d in decks]


def segment_reading(edges, t_start, t_end, settle, n_read=SEG_READ, tol_pct=SETTLE_TOL_PCT):
    """The reading of one segment from the rising crossings `edges` (s) of the whole run: the
    periods whose both edges lie in [t_start, t_end). Returns (frequency (Hz): n_read over the time
    of the last n_read periods; change_pct: 100 * (mean of those periods / mean of the n_read
    periods before them - 1); settled: |change_pct| <= tol_pct). Fails with fewer than
    max(settle + n_read - 1, 2 * n_read) periods in the segment (a run too short, or a ring that
    stopped) or on edges that are not finite and increasing."""
    e = np.asarray(edges, float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise m.MeasureError("segment_reading: the edges are not a list of increasing times")
    if not (math.isfinite(t_start) and math.isfinite(t_end) and t_end > t_start):
        raise m.MeasureError(f"segment_reading: no segment from {t_start!r} to {t_end!r} s")
    e = e[(e >= t_start) & (e < t_end)]
    need = max(settle + n_read - 1, 2 * n_read)
    if e.size - 1 < need:
        raise m.MeasureError(f"segment_reading: {max(e.size - 1, 0)} periods from {t_start:g} to {t_end:g} s, "
                             f"{need} needed")
    per = np.diff(e)
    read, check = per[-n_read:].mean(), per[-2 * n_read:-n_read].mean()
    change = 100.0 * (read / check - 1.0)
    return 1.0 / read, change, bool(abs(change) <= tol_pct)


def pwl_bits(times, values, width, edge=EDGE_PS * 1e-12):
    """PWL point lists (MSB first) of `width` bit pins that hold values[k] from times[k] on (times
    rising from 0): each change of a bit is a ramp of `edge` starting at its time. [[(t, bit), ...]]."""
    if not times or len(times) != len(values) or times[0] != 0 or any(b - a <= edge for a, b in zip(times, times[1:])):
        raise BenchError("pwl_bits: times must rise from 0 by more than an edge, one value each")
    out = []
    for k in range(width - 1, -1, -1):
        pts = [(0.0, (values[0] >> k) & 1)]
        for t, v in zip(times[1:], values[1:]):
            q = (v >> k) & 1
            if q != pts[-1][1]:
                pts += [(t, pts[-1][1]), (t + edge, q)]
        out.append(pts)
    return out


def band_table_checks(table):
    """Range and overlap of a band table {band: {code: f}} (any unit; bands are consecutive integers
    from 0; band up = frequency down). Each band's span is [min, max] over its codes.

    Returns f_low, f_high, overlap_pct (the smallest over adjacent pairs of (top of the slower band
    minus bottom of the faster one) / the narrower span, in %; negative is a gap), overlap_band (the
    faster band of that pair), band_step_max_pct (largest step of the code-0 frequency between
    adjacent bands, % of the slower one), dac_span_min_pct, dac_monotonic (each band's frequency
    rises with code), band_monotonic (each code's frequency falls with band)."""
    if not table:
        raise m.MeasureError("band table is empty")
    bands = sorted(table)
    if bands != list(range(len(bands))):
        raise m.MeasureError(f"band table: bands are not 0..{len(bands) - 1} ({bands[:5]} ...)")
    codes = sorted(table[bands[0]])
    if len(codes) < 2:
        raise m.MeasureError("band table: fewer than two codes a band")
    for b in bands:
        if sorted(table[b]) != codes:
            raise m.MeasureError(f"band table: band {b} has codes {sorted(table[b])}, not {codes}")
        for c in codes:
            f = table[b][c]
            if not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
                raise m.MeasureError(f"band table: band {b} code {c} has no valid frequency ({f!r})")
    lo = {b: min(table[b].values()) for b in bands}
    hi = {b: max(table[b].values()) for b in bands}
    out = {"f_low": min(lo.values()), "f_high": max(hi.values())}
    worst, worst_band = None, None
    for b in bands[:-1]:
        narrow = min(hi[b] - lo[b], hi[b + 1] - lo[b + 1])
        if narrow <= 0:
            raise m.MeasureError(f"band table: band {b} or {b + 1} spans no frequency")
        ov = 100.0 * (hi[b + 1] - lo[b]) / narrow
        if worst is None or ov < worst:
            worst, worst_band = ov, b
    out["overlap_pct"] = worst if worst is not None else float("nan")
    out["overlap_band"] = worst_band if worst_band is not None else -1
    c0 = codes[0]
    steps = [100.0 * (table[b][c0] / table[b + 1][c0] - 1.0) for b in bands[:-1]]
    out["band_step_max_pct"] = max(steps) if steps else 0.0
    out["dac_span_min_pct"] = min(100.0 * (table[b][codes[-1]] / table[b][c0] - 1.0) for b in bands)
    out["dac_monotonic"] = int(all(table[b][codes[i]] < table[b][codes[i + 1]]
                                   for b in bands for i in range(len(codes) - 1)))
    out["band_monotonic"] = int(all(table[b][c] > table[b + 1][c] for b in bands[:-1] for c in codes))
    return out


def codes_monotonic(table):
    """1 when every band's frequency rises strictly with code over whatever codes it holds."""
    if not table:
        raise m.MeasureError("band table is empty")
    ok = True
    for b, row in table.items():
        codes = sorted(row)
        ok &= all(row[codes[i]] < row[codes[i + 1]] for i in range(len(codes) - 1))
    return int(ok)


def target_point(table, f_target):
    """Band and code nearest f_target: among the bands whose code span holds f_target, the one whose
    interpolated code lies nearest mid-code; else the band whose span edge is nearest. Returns
    (band, code, covered)."""
    if not table:
        raise m.MeasureError("band table is empty")
    best = None
    for b in sorted(table):
        codes = sorted(table[b])
        fs = [table[b][c] for c in codes]
        mid = (codes[0] + codes[-1]) / 2
        if fs[0] <= f_target <= fs[-1]:
            code = float(np.interp(f_target, fs, codes)) if all(np.diff(fs) > 0) else mid
            key = (0, abs(code - mid))
            covered = 1
        else:
            edge = 0 if f_target < fs[0] else len(codes) - 1
            code = codes[edge]
            key = (1, abs(fs[edge] - f_target))
            covered = 0
        if best is None or key < best[0]:
            best = (key, b, int(round(code)), covered)
    return best[1], best[2], best[3]


# ---------------------------------------------------------------- deck

def corner_setup():
    """Run folder, header, netlist, corner, temperature, vdd, fref and environment."""
    if os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        # the sign-off netlist holds the leaves and what they call; the taps' dummies come from the
        # same leaf files (benches/dummies.py with_dummies)
        netlist = dummies.with_dummies(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        fref = float(os.environ["SIGNOFF_FREF"])
        return run, corner, temp, header, netlist, vdd, fref, os.environ.copy()
    import header as hdr
    import tomllib
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    specs = {c["name"]: c for c in limits["corner"]}
    if corner not in specs:
        raise BenchError(f"no corner {corner!r} in the specification's limits")
    spec = specs[corner]
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else float(spec["temp"])
    tag = os.environ.get("RING_TAG", "")
    run = ROOT / "build" / "ring" / f"{corner}_{temp:g}{tag}"
    run.mkdir(parents=True, exist_ok=True)
    netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in LEAVES)
    env = os.environ.copy()
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    env["SPICE_USERINIT_DIR"] = str(run)
    return run, corner, temp, hdr.header(corner, temp), netlist, spec["vdd"], spec["params"]["fref"], env


def subckt_ports(text):
    """{name: [ports]} of every .subckt in a netlist text (benches/netlist.py; names lowercase)."""
    try:
        return {sub.name.lower(): [p.lower() for p in sub.ports] for sub in nl.subckts(text)}
    except nl.NetlistError as e:
        raise BenchError(str(e)) from e


def tap_source(netlist):
    """The deck lines that define the tap stand-ins, and their port lists: the leaves' own
    subcircuits where the netlist holds them (as it does once the dummies live in the leaves' files),
    else ilcm_analog's copies (included, never instantiated whole)."""
    have = subckt_ports(netlist)
    if all(t in have for t in TAPS):
        return [], {t: have[t] for t in TAPS}
    path = ROOT / "ip" / "ilcm_analog.sp"
    if not path.is_file():
        raise BenchError(f"the tap stand-ins {TAPS} are in neither the netlist nor {path}")
    other = subckt_ports(path.read_text())
    missing = [t for t in TAPS if t not in have and t not in other]
    if missing:
        raise BenchError(f"no subcircuit for the tap stand-ins {missing}")
    clash = [t for t in TAPS if t in have]
    if clash:
        raise BenchError(f"tap stand-ins {clash} are in the netlist and in ilcm_analog.sp alike")
    return [f"* ilcm_analog.sp's tap stand-ins", path.read_text()], {t: other[t] for t in TAPS}


def tap_line(name, kind, ports, pos, neg):
    """An instance of a tap stand-in on one stage: inp/inn on the stage's outputs (pos, neg), en at
    vdd (the taps run), supplies at vdd and 0. Fails on a port it does not know."""
    where = {"inp": pos, "inn": neg, "en": "vdd", "vdd": "vdd", "vss": "0"}
    unknown = [q for q in ports if q not in where]
    if unknown or "inp" not in ports or "inn" not in ports:
        raise BenchError(f"{kind}: ports {ports} are not the ones this bench connects ({sorted(where)})")
    return f"{name} {' '.join(where[q] for q in ports)} {kind} wmult={{wm}}"


def run_setting(band, code, period, steps_per_cycle=None, max_step_ps=None, cycles=None):
    """(band, code, t_stop, maximum step) of a run whose code-0 period is estimated at period (s):
    T_MEAS_NS plus cycles + 1.5 periods with 10 % margin; the step is the period over
    steps_per_cycle, at most max_step_ps (defaults: the sweep's N_CYCLES, STEPS_PER_CYCLE,
    MAX_STEP_PS). Fails on a period that is not a positive number."""
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise BenchError(f"band {band}: no valid period estimate ({period!r})")
    spc = STEPS_PER_CYCLE if steps_per_cycle is None else steps_per_cycle
    cap = MAX_STEP_PS if max_step_ps is None else max_step_ps
    n = N_CYCLES if cycles is None else cycles
    return (band, code, T_MEAS_NS * 1e-9 + (n + 1.5) * 1.1 * period, min(period / spc, cap * 1e-12))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


RING_DAC_DUMP = "xr.xdac.dmp"  # the tail DAC's dump node (ip/tail_dac.sp) in this deck's ring_osc instance


def deck_text(header, netlist, temp, wmult, runs, wave_dir):
    """One deck: the ring with its tap loads, and a control loop over runs = [(band, code, t_stop,
    step), ...] (t_stop and the maximum step in s), each written to wave_dir/w_BAND_CODE.txt."""
    bnames = [f"b{k}" for k in range(NB - 1, -1, -1)]
    dnames = [f"d{k}" for k in range(ND - 1, -1, -1)]
    header = "\n".join(line for line in header.splitlines() if not line.lower().startswith(".temp"))
    lines = ["* ring bench deck (generated by benches/ring.py)", header, f".temp {temp:g}", netlist,
             "* ip/ring_osc.sp", (ROOT / "ip" / "ring_osc.sp").read_text()]
    tap_text, tap_ports = tap_source(netlist)
    lines += tap_text
    lines += [f".param wm={wmult:g}"]
    lines += [f".param q{n}=0" for n in bnames + dnames]
    lines += ["Vdd vdd 0 {vdd}",
              "* the ring's own supply (ring, bands, DAC, replica), for its power",
              "Vip vip 0 {vdd}",
              "* ibias: 20 uA through a bench PMOS mirror (real compliance)",
              "Iref pg 0 20u",
              "Nbp1 pg pg vdd vdd pmos_lvt l=84n nfin=128",
              "Nbp2 ibias pg vdd vdd pmos_lvt l=84n nfin=128",
              "Ven en 0 {vdd}",
              "* injection pulse held at vss by a stand-in inverter (input at vdd)",
              "Npn pulse vdd 0 0 nmos_lvt l=21n nfin=6",
              "Npp pulse vdd vdd vdd pmos_lvt l=21n nfin=6"]
    lines += [f"V{n} {n} 0 {{q{n}*vdd}}" for n in bnames + dnames]
    lines += ["* the ring; vbn, its tails' bias, on a net of its own (no load: nothing else here takes it)",
              f"xr p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en {' '.join(bnames)} {' '.join(dnames)} vbn vip 0 "
              "ring_osc wmult={wm}",
              "* the taps' input networks on every stage (as ilcm_analog loads them)"]
    for s in range(4):
        p, n = f"p{s}", f"n{s}"
        lines += [tap_line(f"xtb{s}", "bbpd_dummy", tap_ports["bbpd_dummy"], p, n),
                  tap_line(f"xto{s}a", "d2s_dummy", tap_ports["d2s_dummy"], p, n),
                  tap_line(f"xto{s}b", "d2s_dummy", tap_ports["d2s_dummy"], n, p),
                  tap_line(f"xtd{s}", "div2_dummy", tap_ports["div2_dummy"], p, n)]
    # the tail DAC's dump node near vbn for the operating point: without it the kdac deck's second
    # run at tt -20 C found no operating point ("trouble with node pg", the CI-style run of commit
    # 5c3f428); with it both ran
    lines += [".ic v(p0)=0.69 v(n0)=0.45 v(p2)=0.45 v(n2)=0.69", f".nodeset v({RING_DAC_DUMP})=0.3",
              ".option method=trap",
              ".save v(p0) v(n0) i(vip) v(xr.vbp)",
              ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for band, code, t_stop, step in runs:
        for n, q in zip(bnames, bits(band, NB)):
            lines.append(f"alterparam q{n} = {q}")
        for n, q in zip(dnames, bits(code, ND)):
            lines.append(f"alterparam q{n} = {q}")
        lines += ["reset",
                  f"tran {step * 1e12:.3f}p {t_stop * 1e12:.1f}p {T_MEAS_NS - 0.1}n {step * 1e12:.3f}p",
                  f"wrdata {wave_dir}/w_{band}_{code}.txt v(p0) v(n0) i(vip) v(xr.vbp)",
                  f"echo RING_RUN_DONE {band} {code}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def segment_deck(base, step, segs, wave_path):
    """The settled sweep's deck of one group of segments, from deck_text()'s deck with no runs
    (`base`): the band and DAC pins PWL levels stepping through segs [(band, code, settle, length),
    ...] from t = 0, one transient at maximum step `step` over the segments' whole length, the
    waveform written to wave_path. Returns (text, [(band, code, settle, t_start, t_end), ...])."""
    times, t = [], 0.0
    for seg in segs:
        times.append(t)
        t += seg[3]
    bounds = [(b, c, st, t0, t0 + ln) for (b, c, st, ln), t0 in zip(segs, times)]
    bnames = [f"b{k}" for k in range(NB - 1, -1, -1)]
    dnames = [f"d{k}" for k in range(ND - 1, -1, -1)]
    pins = list(zip(bnames, pwl_bits(times, [sg[0] for sg in segs], NB))) + \
        list(zip(dnames, pwl_bits(times, [sg[1] for sg in segs], ND)))
    sources = {f"V{n} {n} 0 {{q{n}*vdd}}": f"V{n} {n} 0 pwl(" + " ".join(f"{tt * 1e12:.3f}p {{{q}*vdd}}" for tt, q in pts) + ")"
               for n, pts in pins}
    lines = base.split("\n")
    found = [k for k, ln in enumerate(lines) if ln in sources]
    if len(found) != len(sources) or base.count("\n.control\n") != 1:
        raise BenchError("segment_deck: the base deck lacks its bit sources or its control block")
    for k in found:
        lines[k] = sources[lines[k]]
    text = "\n".join(lines)
    head = text.split("\n.control\n")[0]
    ctl = [".control", f"tran {step * 1e12:.3f}p {t * 1e12:.1f}p 0 {step * 1e12:.3f}p",
           "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
           f"wrdata {wave_path} v(p0) v(n0) i(vip) v(xr.vbp)", "echo RING_RUN_DONE", "quit", ".endc", ".end"]
    return head + "\n" + "\n".join(ctl) + "\n", bounds


def read_segments(wave_path, bounds, t_stop, vdd):
    """The readings of one deck's segments: {(band, code): (f, change_pct, settled, diag)}."""
    w = m.read_wrdata(wave_path)
    for key in ("v(p0)", "v(n0)", "i(vip)", "v(xr.vbp)"):
        if key not in w:
            raise m.MeasureError(f"{wave_path.name}: no column {key}")
    t = w["time"]
    if t[-1] < t_stop * 0.999:
        raise m.MeasureError(f"{wave_path.name} ended at {t[-1]:g} s, before {t_stop:g} s")
    diff = w["v(p0)"] - w["v(n0)"]
    out = {}
    for band, code, settle, t0, t1 in bounds:
        sel = (t >= t0) & (t < t1)
        late = sel & (t >= t0 + 0.5 * (t1 - t0))
        if sel.sum() < 4 or late.sum() < 2:
            raise m.MeasureError(f"band {band} code {code}: too few samples in its segment")
        edges = m.crossings(t[sel], diff[sel], 0.0, rising=True, hysteresis=0.1 * float(np.ptp(diff[late])))
        f, change, settled = segment_reading(edges, t0, t1, settle)
        e = edges[-SEG_READ - 1:]
        win = (t >= e[0]) & (t <= e[-1])
        power = -float(np.trapezoid(w["i(vip)"][win], t[win]) / (t[win][-1] - t[win][0])) * vdd
        out[(band, code)] = (f, change, settled, {"swing_v": float(np.ptp(w["v(p0)"][win])),
                                                  "vbp_v": float(np.mean(w["v(xr.vbp)"][win])),
                                                  "power_mw": power * 1e3, "settle_periods": settle,
                                                  "change_pct": change})
    return out


def settled_sweep(run, header, netlist, temp, wmult, env, vdd, order, period, waves):
    """The settled sweep: segment_plan()'s decks run one after the other, each from the previous
    one's end state (every node's value SNAP_BEFORE_PS before its end, as .ic; the first from the
    ring's kick and its operating point). Returns {(band, code): (f, change_pct, settled, diag)}."""
    import wire2x  # the end-state helpers (snapshot of every node); imported here: wire2x imports ring
    plan = segment_plan(order, period)
    base = deck_text(header, netlist, temp, wmult, [], waves)
    head, rest = base.split("\n.control\n")
    listing = head + f"\n.control\necho {wire2x.SNAP_BEGIN}\nlisting e\necho {wire2x.SNAP_END}\necho RING_RUN_DONE\nquit\n.endc\n.end\n"
    simulate(run, "ring_nodes", listing, env, [None])
    nodes = wire2x.listing_nodes((run / "ring_nodes.log").read_text(errors="replace"))
    readings, start = {}, None
    for k, (step, segs) in enumerate(plan):
        wave = waves / f"seg_{k:02d}.txt"
        text, bounds = segment_deck(base, step, segs, wave)
        t_stop = bounds[-1][4]
        if start is not None:
            text = wire2x.with_start(text, start)
        last = k == len(plan) - 1
        if not last:
            text = wire2x.with_snapshot(text, nodes, t_stop - SNAP_BEFORE_PS * 1e-12)
        name = f"ring_seg_{k:02d}"
        simulate(run, name, text, env, [None])
        readings.update(read_segments(wave, bounds, t_stop, vdd))
        if not last:
            start = wire2x.snapshot_values((run / f"{name}.log").read_text(errors="replace"), nodes)
    return readings, plan


def simulate(run, name, deck, env, runs):
    """Run one deck; fail on any sign of an unfinished or aborted analysis."""
    path = run / f"{name}.sp"
    path.write_text(deck)
    log = run / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=run, env=env, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [w for w in ("Timestep too small", "aborted", "Error:", "error on line")
           if w.lower() in text.lower()]
    ndone = text.count("RING_RUN_DONE")
    if done.returncode or bad or ndone != len(runs):
        raise BenchError(f"ngspice run {name} failed (exit {done.returncode}, {ndone}/{len(runs)} runs done, "
                         f"{bad}); see {log}")


def read_run(wave_dir, band, code, t_stop, step, vdd, cycles=None):
    w = m.read_wrdata(wave_dir / f"w_{band}_{code}.txt")
    for key in ("v(p0)", "v(n0)", "i(vip)"):
        if key not in w:
            raise m.MeasureError(f"run band {band} code {code}: no column {key}")
    t = w["time"]
    if t[-1] < t_stop * 0.999:
        raise m.MeasureError(f"run band {band} code {code} ended at {t[-1]:g} s")
    f = frequency(t, w["v(p0)"] - w["v(n0)"], T_MEAS_NS * 1e-9, min_cycles=N_CYCLES if cycles is None else cycles)
    sel = t >= T_MEAS_NS * 1e-9
    power = -float(np.trapezoid(w["i(vip)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])) * vdd
    return f, power, {"swing_v": float(np.ptp(w["v(p0)"][sel])), "vbp_v": float(np.mean(w["v(xr.vbp)"][sel])),
                      "power_mw": power * 1e3}


# ---------------------------------------------------------------- mismatch (fixed seeds)

def _instance_cell(line):
    """(words, index of the subcircuit's name) of an instance line (benches/netlist.py's rule: the
    last word before the parameters)."""
    try:
        nl.instance(line)
    except nl.NetlistError as e:
        raise BenchError(f"mismatch: {e}") from e
    words = line.words
    return words, max(k for k, w in enumerate(words) if "=" not in w and w.lower() != "params:")


def mismatch_deck(deck, sigma_2fin, only=None):
    """A copy of a deck in which every transistor under a top-level subcircuit instance is its
    own: each subcircuit is copied once for each place it is instantiated, and each device line
    gets delvtrand={mcK}. Returns (text, sigmas): sigmas[K] = sigma_2fin * sqrt(2 / nfin). The
    deck is read by benches/netlist.py (continuation lines joined; comments copied as written)."""
    try:
        net = nl.read(deck, "mismatch deck")
    except nl.NetlistError as e:
        raise BenchError(f"mismatch: {e}") from e
    blocks = {name: [sub.head, *sub.body, sub.end] for name, sub in net.subckts.items()}
    sigmas, made = [], []

    def copy(cell, path):
        if cell not in blocks:
            raise BenchError(f"mismatch: no subcircuit {cell} for instance {path}")
        name = f"{cell}__{path}".lower()
        body = []
        for line in blocks[cell]:
            words = line.words
            if line.kind != "netlist":
                body.append(line.text)
            elif line.key == ".subckt":
                body.append(" ".join([words[0], name] + words[2:]))
            elif words[0][0] in "Nn" and len(words) > 5 and words[5].lower() in ("nmos_lvt", "pmos_lvt"):
                fins = [w for w in words if w.lower().startswith("nfin=")]
                if not fins:
                    raise BenchError(f"mismatch: device without nfin: {line.text}")
                nfin = int(fins[0].split("=")[1])
                body.append(f"{line.text} delvtrand={{mc{len(sigmas)}}}")
                hit = only is None or re.search(only, f"{path}.{words[0]}".lower())
                sigmas.append(sigma_2fin * math.sqrt(2.0 / nfin) if hit else 0.0)
            elif line.key.startswith("x"):
                words, k = _instance_cell(line)
                words[k] = copy(words[k].lower(), f"{path}_{words[0]}")
                body.append(" ".join(words))
            elif line.key == ".ends":
                body.append(f".ends {name}")
            else:
                body.append(line.text)
        made.append("\n".join(body))
        return name

    new_top = []
    for line in net.top:
        text = line.text
        if line.kind == "netlist" and line.key.startswith("x"):
            words, k = _instance_cell(line)
            if words[k].lower() in blocks:
                words[k] = copy(words[k].lower(), words[0])
                text = " ".join(words)
        new_top.append(text)
    end = next((k for k, line in enumerate(net.top) if line.kind == "control" and line.key == ".control"), None)
    if end is None:
        raise BenchError("mismatch: the deck has no control block")
    params = [f".param mc{k}=0" for k in range(len(sigmas))]
    text = "\n".join(new_top[:end] + made + params + new_top[end:]) + "\n"
    return text, sigmas


def run_mismatch(corner_args):
    """python3 benches/ring.py mismatch [CORNER [TEMP]]: the frequency at one band and code
    (RING_MC_BAND, RING_MC_CODE) for RING_MC_SEEDS fixed seeds (seed 1..N) and the nominal run."""
    start = time.time()
    sys.argv = [sys.argv[0]] + corner_args
    run, corner, temp, header, netlist, vdd, fref, env = corner_setup()
    run = run / "mismatch"
    run.mkdir(exist_ok=True)
    band = int(os.environ.get("RING_MC_BAND", "20"))
    code = int(os.environ.get("RING_MC_CODE", "512"))
    seeds = int(os.environ.get("RING_MC_SEEDS", "16"))
    sigma = float(os.environ.get("SIGNOFF_VT_SIGMA_2FIN", "0.015"))
    waves = run / "waves"
    waves.mkdir(exist_ok=True)
    t_stop = T_MEAS_NS * 1e-9 + (MC_CYCLES + 1.5) / float(os.environ.get("RING_MC_FMIN_GHZ", "2.5")) * 1e-9
    base = deck_text(header, netlist, temp, 1.0, [(band, code, t_stop, CAL_STEP_PS * 1e-12)], waves)
    # RING_MC_ONLY (a regular expression on instance.device, e.g. "xdac.n0"): only those devices
    # get offsets, to split the sigma by source while designing
    text, sigmas = mismatch_deck(base, sigma, os.environ.get("RING_MC_ONLY"))
    # one run a seed: the deck's control block repeated with the seed's offsets
    head, ctl = text.split("\n.control\n")
    ctl_lines = ctl.splitlines()
    k0 = next(k for k, line in enumerate(ctl_lines) if line.startswith("alterparam"))
    k1 = next(k for k, line in enumerate(ctl_lines) if line.startswith("quit"))
    pre, body = ctl_lines[:k0], ctl_lines[k0:k1]
    out = [head, ".control"] + pre
    for seed in range(seeds + 1):
        rng = np.random.default_rng(seed)
        values = rng.normal(0.0, sigmas) if seed else np.zeros(len(sigmas))
        out += [f"alterparam mc{k} = {v:.6g}" for k, v in enumerate(values)]
        out += [line.replace(f"w_{band}_{code}.txt", f"w_{band}_{code}_s{seed}.txt") for line in body]
    out += ["quit", ".endc", ".end"]
    runs = [(band, code, t_stop, CAL_STEP_PS * 1e-12)] * (seeds + 1)
    simulate(run, "ring_mismatch", "\n".join(out) + "\n", env, runs)
    freqs = []
    for seed in range(seeds + 1):
        w = m.read_wrdata(waves / f"w_{band}_{code}_s{seed}.txt")
        freqs.append(frequency(w["time"], w["v(p0)"] - w["v(n0)"], T_MEAS_NS * 1e-9, min_cycles=MC_CYCLES))
    f = np.array(freqs[1:])
    print(f"mc_devices = {sum(1 for s in sigmas if s > 0)}")
    print(f"mc_band = {band}")
    print(f"mc_code = {code}")
    print(f"mc_seeds = {seeds}")
    print(f"f_nominal_ghz = {freqs[0] / 1e9:.5f}")
    print(f"f_mean_ghz = {f.mean() / 1e9:.5f}")
    print(f"f_sigma_pct = {100 * f.std(ddof=1) / f.mean():.4g}")
    print(f"f_min_ghz = {f.min() / 1e9:.5f}")
    print(f"f_max_ghz = {f.max() / 1e9:.5f}")
    print(f"f_span_pct = {100 * (f.max() - f.min()) / f.mean():.4g}")
    for seed, fs in enumerate(freqs[1:], 1):
        print(f"f_seed{seed:02d}_ghz = {fs / 1e9:.5f}")
    print(f"sim_minutes = {(time.time() - start) / 60:.3g}")


def cpu_minutes():
    """CPU time (user + system) of the ngspice processes this bench has run and waited for, minutes."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (use.ru_utime + use.ru_stime) / 60


def calibrate(run, header, netlist, temp, wmult, env, vdd, waves, known=None):
    """The two calibration runs (the slowest and fastest bands at code 0) that size each run's
    length. Returns period(band): the estimated code-0 period (s), linear in the band code (the band
    capacitance is; a higher code only shortens it). known: (f_slow, f_fast) in Hz from an earlier
    calibration at the same corner and temperature, used instead of the two runs (a standalone
    check's shortcut; the sign-off's runs always calibrate)."""
    if known is None:
        cal = [(2 ** NB - 1, 0, CAL_NS * 1e-9, CAL_SLOW_STEP_PS * 1e-12), (0, 0, CAL_FAST_NS * 1e-9, CAL_STEP_PS * 1e-12)]
        simulate(run, "ring_cal", deck_text(header, netlist, temp, wmult, cal, waves), env, cal)
        f_slow = read_run(waves, *cal[0], vdd)[0]
        f_fast = read_run(waves, *cal[1], vdd)[0]
    else:
        f_slow, f_fast = known
        if not all(isinstance(f, float) and math.isfinite(f) and f > 0 for f in known) or f_slow >= f_fast:
            raise BenchError(f"calibration frequencies (slow, fast) not two rising positive values: {known!r}")

    def period(band):
        return 1 / f_fast + (1 / f_slow - 1 / f_fast) * band / (2 ** NB - 1)
    return period


def sweep(run, header, netlist, temp, wmult, env, vdd, fref, bands, period, waves, kdac_runs=True):
    """The sweep over `bands` (codes CODES, and MID_CODE on every MID_EVERY-th band and the last)
    and the two DAC-gain runs about the code nearest 16 x fref. period: calibrate()'s. Returns
    (figures, full, diag): the range figures when `bands` is every band, the target's figures
    always (without kdac_mhz_per_lsb and power_mw when kdac_runs is false: no DAC-gain runs);
    full {band: {code: f}} of every run; diag the runs' swing, vbp and power."""
    readings, plan = settled_sweep(run, header, netlist, temp, wmult, env, vdd, sweep_order(bands), period, waves)
    unsettled = sorted((bc, r[1]) for bc, r in readings.items() if not r[2])
    for (b, c), change in unsettled:
        print(f"unsettled reading: band {b} code {c}: its last {SEG_READ} periods' mean moved {change:+.4f} % "
              f"from the {SEG_READ} before (at most {SETTLE_TOL_PCT} %)", file=sys.stderr)
    if unsettled:
        raise BenchError(f"{len(unsettled)} readings not settled (band, code: {[bc for bc, _ in unsettled][:6]})")
    table, full, diag = {}, {}, {}
    for (b, c), (f, _, _, d) in readings.items():
        full.setdefault(b, {})[c] = f
        if c in CODES:
            table.setdefault(b, {})[c] = f
        diag.setdefault(b, {})[c] = d
    figures_settle = {"settle_change_max_pct": max(abs(r[1]) for r in readings.values()), "sweep_decks": len(plan)}
    f_target = 16 * fref
    band, code, covered = target_point(table, f_target)
    figures = {"target_ghz": f_target / 1e9, "target_band": band, "target_code": code, "target_covered": covered}
    figures.update(figures_settle)
    if not kdac_runs:
        return figures, full, diag
    lo_c = max(0, code - KDAC_HALF)
    hi_c = min(2 ** ND - 1, lo_c + 2 * KDAC_HALF)
    lo_c = hi_c - 2 * KDAC_HALF
    kruns = [run_setting(b, c, period(band), KDAC_STEPS_PER_CYCLE, KDAC_MAX_STEP_PS, KDAC_CYCLES)
             for b, c in ((band, lo_c), (band, hi_c))]
    simulate(run, "ring_kdac", deck_text(header, netlist, temp, wmult, kruns, waves), env, kruns)
    f_lo = read_run(waves, *kruns[0], vdd, KDAC_CYCLES)[0]
    f_hi, power, _ = read_run(waves, *kruns[1], vdd, KDAC_CYCLES)
    kdac = (f_hi - f_lo) / (hi_c - lo_c)
    if bands == list(range(2 ** NB)):
        chk = band_table_checks(table)
        figures.update({"f_low_ghz": chk["f_low"] / 1e9, "f_high_ghz": chk["f_high"] / 1e9,
                        "overlap_pct": chk["overlap_pct"], "overlap_band": chk["overlap_band"],
                        "band_step_max_pct": chk["band_step_max_pct"],
                        "dac_span_min_pct": chk["dac_span_min_pct"],
                        "dac_monotonic": int(chk["dac_monotonic"] and codes_monotonic(full)),
                        "band_monotonic": chk["band_monotonic"]})
    figures.update({"kdac_mhz_per_lsb": kdac / 1e6, "power_mw": power * 1e3})
    return figures, full, diag


def main():
    start = time.time()
    run, corner, temp, header, netlist, vdd, fref, env = corner_setup()
    wmult = float(os.environ.get("RING_WMULT", "1"))
    if not wmult > 0:
        raise BenchError(f"RING_WMULT must be positive, not {wmult}")
    bands = list(range(2 ** NB))
    if os.environ.get("RING_BANDS") and not os.environ.get("SIGNOFF_DIR"):
        bands = [int(b) for b in os.environ["RING_BANDS"].split(",")]
    waves = run / "waves"
    waves.mkdir(exist_ok=True)
    for old in [*waves.glob("w_*.txt"), *waves.glob("seg_*.txt")]:
        old.unlink()
    known, standalone = None, not os.environ.get("SIGNOFF_DIR")
    if os.environ.get("RING_CAL_GHZ") and standalone:
        known = tuple(float(v) * 1e9 for v in os.environ["RING_CAL_GHZ"].split(","))
        if len(known) != 2:
            raise BenchError(f"RING_CAL_GHZ needs two values (band {2 ** NB - 1} and band 0 at code 0)")
    kdac_runs = not (standalone and os.environ.get("RING_NO_KDAC") == "1")
    period = calibrate(run, header, netlist, temp, wmult, env, vdd, waves, known)
    figures, full, diag = sweep(run, header, netlist, temp, wmult, env, vdd, fref, bands, period, waves, kdac_runs)
    figures.update({"wmult": wmult, "sim_minutes": (time.time() - start) / 60,
                    "cpu_minutes": cpu_minutes()})
    (run / "ring.json").write_text(json.dumps(
        {"corner": corner, "temp": temp, "wmult": wmult, "vdd": vdd, "fref": fref,
         "codes": list(CODES), "table_ghz": {str(b): {str(c): f / 1e9 for c, f in sorted(full[b].items())} for b in full},
         "diagnostics": {str(b): {str(c): d for c, d in diag[b].items()} for b in diag},
         "figures": figures}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for b in sorted(full):
        for c in sorted(full[b]):
            print(f"f_b{b:02d}_c{c:04d}_ghz = {full[b][c] / 1e9:.5f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "mismatch":
            run_mismatch(sys.argv[2:])
        else:
            main()
    except (BenchError, m.MeasureError, FileNotFoundError, KeyError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
