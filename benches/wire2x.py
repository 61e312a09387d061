#!/usr/bin/env python3
"""Bench "wire2x": the ring's range and the injected ring's lock with every wire load doubled.

The same netlists as the other benches (the leaves from $SIGNOFF_NETLIST, ip/ring_osc.sp above
them), with wmult = WMULT (2) passed down to every instance, so that every wire load
{cwire*cscale*wmult} of the leaves and levels is doubled. No second netlist. It stands in for
layout on a kit where nothing analog is drawn.

Which parts run: the temperature decides, from the specification's rows on this bench's figures
(signoff/ilcm.limits.toml, read by plan() below). The range rows sit at the `at` temperatures
(-20 and 105 C) at every corner; the lock row at each corner's own temperature. A run at an `at`
temperature runs part 1; a run at the corner's own temperature runs part 2. At ss 105 C and ff -20 C
the corner's own temperature is also an `at` one, and the sign-off runs that point twice (once for
the range rows, once for the lock row): the run folder's name tells them apart (condition_of():
CORNER_temp_T for the `at` run, CORNER for the corner's own), and each does its own part only; a run
whose folder name is neither (standalone) runs both, part 2 from part 1's table. A run at a
temperature that no row of this bench names fails. Each run prints only what its rows need (and its sub-figures); no row's figure is
missing from the run that the row is judged on.

Part 1, range and overlap: the ring bench's sweep (benches/ring.py calibrate() and sweep(), called
here with wmult = 2: every band at DAC codes 0 and 1023, the mid code on bands 0, 32 and 63, the
two DAC-gain runs about the code nearest 16 x fref). Prints f_low_ghz, f_high_ghz, overlap_pct
(the ring bench's definitions: ring.band_table_checks), overlap_band, band_step_max_pct,
dac_span_min_pct, dac_monotonic, band_monotonic, target_band, target_code, target_covered,
kdac_mhz_per_lsb.

Part 2, locked: the injected ring at wmult = 2: ring_osc (its injection switch on stage 0, dummy
switches on 1 to 3), pulse_gen behind the macro's kit AND2 (inj_en high), the real bbpd on stages 0
and 2 into the macro's kit XOR, the real d2s_buf of clk_i and clk_ib on stage 0 (each into a kit
INVx4), and the leaves' own tap input networks (bbpd_dummy, d2s_dummy, div2_dummy) wherever the
macro has a tap whose output this run does not need: benches/step_model.py inj_deck() (which builds
on benches/blockmeas.py Decks), with the two nets driven at the macro's level that the deck holds
(ref_g, bb) given the macro's wire load {cwire*cscale*wmult}. Band, DAC and trim bits are DC levels
(static CMOS); ibias 20 uA from a bench PMOS mirror; the reference a PWL source with 18 ps edges at
fref = $SIGNOFF_FREF through two kit INVx2 into the ref pin. Not in this deck (it has no bearing on
the ring's lock): the divider chain behind stage 1's first divider input and the four duty-cycle
detectors (their inputs load clk_i .. clk_qb, not the ring); clk_q and clk_qb's buffers are their
input networks (d2s_dummy).
- Band and code: the sweep's target (ring.target_point: the band whose span holds 16 x fref with
  its interpolated code nearest mid-code). At a corner's own temperature that is not an `at`
  temperature (tt 25 C), a short sweep of its own: the ring bench's two calibration runs, then
  bands SHORT_BANDS around the one whose estimated code-0 frequency lies next below 16 x fref.
- The free run: the same deck from the steady start at the target band and code. With the aimed
  start (the sign-off's) AIM_FREE_NS long with one reference edge at its end; f_free_ghz is clk_i's
  mean frequency from AIM_READ_NS to that edge (the measured free-running frequency at the target
  code; f_free_early_ghz the same over 1 to 3 ns), aim_delay_ps the delay from the reference
  source's edge to the pulse's centre. With the start from rest the reference is held low for
  FREE_RUN_NS and f_free_ghz is read from FREE_READ_NS to its end.
- Codes: CODE_OFFSETS about code_centre, the code that the free run puts at 16 x fref (the target
  code plus (16 fref - f_free) / kdac, kdac from the sweep's DAC-gain runs), in that order
  (next_codes() below), one run each in the same run folder, stopping at the first run that locks:
  the centre alone in the sign-off run (CI's time), (0, +16, -16) in the design runs of
  docs/notes/wire2x.md. The criterion is the same for every code.
- Each lock run, start "aimed" (start_of(), always in the sign-off run): the free run above is
  then AIM_FREE_NS long from the steady start, with one reference edge at its end and AIM_TAIL_NS
  after it; f_free_ghz is read from AIM_READ_NS to that edge, aim_delay_ps is the delay from the
  reference source's edge to the pulse's centre, and every node's voltage SNAP_BEFORE_PS before the
  source edge (`meas ... find ... at`, the nodes from ngspice's own flattened listing of the deck,
  less ground and the nodes its voltage sources set) is the lock runs' start: their .ic gives every
  node, so their operating points hold the whole circuit (the table start's, with only the ring's
  nodes given, failed by chance at a new code). A pre-run of the lock run's own deck from that start
  to AIM_FREE_NS, before its first reference edge, fits the ring's upward stage-0 crossings after
  AIM_READ_NS; the first reference edge is placed so that the pulse's centre (aim_delay_ps after
  it) falls on the first predicted crossing AIM_GUARD_PS or more after the pre-run's end
  (aimed_edge(), the quadrature bench's aim); the lock run then starts again from the same state
  with that edge (t_free_ns, the first edge's time; f_free_run_ghz: clk_i from AIM_READ_NS to the
  first reference edge at the pin), then N_SETTLE + N_MEAS reference cycles. The decks agree up to
  the first edge, so the pre-run's crossings are the lock run's.
- Design runs may set WIRE2X_START=rest: the ring from its steady start (.ic on every stage output
  and band-bank node, benches/ring_start.py), T_FREE_NS free (f_free_run_ghz: clk_i from
  FREE_FROM_NS to the first reference edge at the pin), the first edge wherever that puts it; the
  free run before it FREE_RUN_NS long with the reference held low, read from FREE_READ_NS. Or
  WIRE2X_START=snapshot: that free run's state SNAP_BEFORE_PS before its end starts each lock run,
  free to SNAP_FREE_NS (read from SNAP_FROM_NS), 80 ns shorter than rest; it moved the figures with the
  place where the first reference edge finds the ring (docs/notes/wire2x-lock-length.md). Step
  T_out / STEPS_PER_CYCLE at the nominal output period, at most MAX_STEP_PS (PROCESS_STEP at ff).
- locked = 1 when, over the N_MEAS reference cycles after the first N_SETTLE: each cycle holds
  exactly 16 rising clk_i edges (counts_ok) and the delay from each reference edge at the ref pin
  to the next rising clk_i edge moves by at most 2 % of the output period peak to peak (phase_ok;
  lock_figures() below, on benches/measure.py lock_window). The DAC is static here, so the loop
  criterion's code condition has no part.
  Printed: locked, band, code_free (the sweep's target code), f_free_ghz, f_free_early_ghz,
  code_centre, code (the run whose figures follow: the one that locked, else the one at
  code_centre), f_free_run_ghz, counts_ok, counts_min, counts_max, phase_ok, phase_pp_pct, delay_ps,
  codes_tried, start_nodes (the nodes the lock runs start from, 0 from rest), t_free_ns, and
  try_K_code / try_K_counts_ok / try_K_phase_pp_pct / try_K_f_free_ghz for each run.
Also printed: wmult, cpu_minutes (CPU time of every ngspice process of the run, one core),
lock_cpu_minutes (part 2's), sim_minutes (wall). wire2x.json in the run folder holds the table
and the per-cycle counts and delays.

Not run here: the tracking loop (bench loop), noise, mismatch.

Standalone: python3 benches/wire2x.py [CORNER [TEMP]] runs in build/ring/CORNER_T_wire2x (the ring
bench's standalone setup, benches/header.py and the leaves of ip/).
"""
import json
import math
import os
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import blockmeas as bm  # noqa: E402
import kitcells  # noqa: E402
import loop  # noqa: E402
import measure as m  # noqa: E402
import quadrature as q  # noqa: E402
import ring  # noqa: E402
import step_model as sm  # noqa: E402

BENCH = "wire2x"
WMULT = 2.0
RANGE_FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_pct")
LOCK_FIGURE = "locked"
N_RATIO = 16
N_SETTLE = 6            # reference cycles to settle before the measured ones
N_MEAS = 32             # measured reference cycles (the specification's window)
PHASE_PCT = 2.0         # peak-to-peak phase movement allowed, % of the output period
FREE_RUN_NS = 60.0      # the free run (reference held low) at the target code lasts this long ...
FREE_READ_NS = 30.0     # ... and its frequency is read from here to its end: the tail bias and the
                        # replica loop settle to the oscillating state over some 30 ns after the start
                        # (docs/notes/loop-preset.md: the loop's presets came from a free run read
                        # from 20 to 50 ns; docs/notes/wire2x-free-run-settling.md)
T_FREE_NS = 100.0       # each lock run: the ring runs free until the first reference edge, so the
                        # injection starts on a settled bias (with 20 ns, the loop bench's FREE_NS, the
                        # ss 105 C run held 16 edges a cycle but its phase moved 27 % of a period with
                        # the bias still settling: docs/notes/wire2x-free-run-settling.md) ...
FREE_FROM_NS = 50.0     # ... and its free frequency is read from here to the first reference edge
SNAP_FREE_NS = 20.0     # a lock run started from the free run's end state (start "snapshot"): every
                        # node at its value FREE_RUN_NS into the free run, so its bias has settled that
                        # long already; it runs free this long (the new code's fast nodes settle) ...
SNAP_FROM_NS = 5.0      # ... and its free frequency is read from here to the first reference edge
SNAP_BEFORE_PS = 1.0    # the snapshot: every node's value this long before the free run's end
STARTS = ("aimed", "rest", "snapshot")  # the lock runs' start. "aimed" (the sign-off's): every node
                        # from the free run's state before its one reference edge, AIM_FREE_NS free, the
                        # first reference edge placed from a pre-run of the same deck so that the pulse's
                        # centre falls on the ring's next upward stage-0 crossing (aimed_edge(); the decks'
                        # operating points then hold every node, which the table start's did not solve by
                        # chance: docs/notes/wire2x-aimed-start.md). Design runs (WIRE2X_START): "rest", the
                        # steady start, T_FREE_NS free, the first edge wherever that puts it; "snapshot",
                        # the long free run's end state, SNAP_FREE_NS free. A start left to chance moved the
                        # figures (tt 1.82 -> 3.76 % p-p, ff 2.15 -> 2.79 %, docs/notes/wire2x-lock-length.md)
AIM_FREE_NS = 12.0      # aimed start: the free run, the pre-run and each lock run's free stretch; the
                        # steady start is flat from 4 ns (the loop bench's free_ns, docs/notes/ring-steady-start.md)
AIM_READ_NS = 4.0       # ... read from here: the free frequency and the crossings the aim is fitted on
AIM_TAIL_NS = 0.4       # the free run ends this long after its one reference edge (the pulse's centre
                        # against the source edge: the aim's delay)
AIM_GUARD_PS = 5.0      # the aimed edge at least this long after the pre-run's end
MIN_FREE_EDGES = 5
STEPS_PER_CYCLE = loop.STEPS_PER_CYCLE  # the loop bench's maximum step: T_out / 50.3,
MAX_STEP_PS = loop.MAX_STEP_PS          # at most 4.2 ps
# The fast process takes the loop bench's ff setting (its ff preset; docs/notes/loop-timestep.md): a 3.5 ps cap (the
# lock deck at 4.2 ps stopped on "Timestep too small" at 1.7 ns at ff -20 C, docs/notes/wire2x-ff-step.md)
# and two time-step breakpoints each reference cycle, BREAKS_PS after its source edge (a source into
# a resistor, connected to nothing else), where the loop's ff runs had stopped in the pulse.
PROCESS_STEP = {"ff": {"max_step_ps": loop.PRESETS["ff"]["max_step_ps"], "breaks_ps": tuple(loop.PRESETS["ff"]["breaks_ps"])}}
CODE_OFFSETS = (0,)     # codes about the one that the injected deck's own free run puts at 16 x fref,
                        # in order, to the first lock: one code in the sign-off run, for CI's time (a
                        # lock run costs about 11 core-minutes at ss and 17 at ff); the design runs
                        # also tried (0, 16, -16): docs/notes/wire2x.md
SHORT_BANDS = (-1, 4)   # short sweep: bands b* - 1 .. b* + 3 about b*, the first band whose
                        # estimated code-0 frequency lies at or below 16 x fref
TRIM = 16               # pulse_gen's trim code (mid-code: the detector's timing has no part here)
LOCK_DIR = "lock"
SNAP_BEGIN, SNAP_END = "SNAP_LIST_BEGIN", "SNAP_LIST_END"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- pure parts (tests/test_wire2x.py)

def condition_of(folder_name, corner, temp):
    """Which of the sign-off's runs this is, from its run folder's name: "own" for the corner's own
    conditions (the folder is named by the corner alone, "ss"), "at" for a run at an `at` temperature
    (named CORNER_temp_T, "ss_temp_105", T this run's temperature), None when the name is neither
    (a standalone run, or a naming this bench does not know): then plan() takes every row at this
    temperature, as if both runs were this one. At ss 105 C and ff -20 C the corner's own
    temperature is also an `at` temperature, so the sign-off runs that point twice, once for the
    range rows and once for the lock row; the name lets each run do its own part only."""
    name = str(folder_name)
    if name == corner:
        return "own"
    prefix = f"{corner}_temp_"
    if name.startswith(prefix):
        try:
            t = float(name[len(prefix):])
        except ValueError:
            return None
        if math.isfinite(t) and math.isclose(t, float(temp), abs_tol=1e-6):
            return "at"
    return None


def plan(limits, corner, temp, bench=BENCH, condition=None):
    """(range, lock): whether this (corner, temperature) run has a row on the range figures (an `at`
    temperature) or on the lock figure (the corner's own temperature, rows without `at`). condition
    (condition_of()): "own" takes only the rows without `at`, "at" only the rows with `at`, None
    both. Fails on a corner the limits lack and on a run that no row needs."""
    corners = {c["name"]: c for c in limits.get("corner", [])}
    if corner not in corners:
        raise BenchError(f"no corner {corner!r} in the limits")
    if condition not in (None, "own", "at"):
        raise BenchError(f"unknown run condition {condition!r}")
    do_range = do_lock = False
    for row in limits.get("spec", []):
        fig = str(row.get("figure", ""))
        if not fig.startswith(bench + "."):
            continue
        if row.get("corners") is not None and corner not in row["corners"]:
            continue
        if (condition == "own" and "at" in row) or (condition == "at" and "at" not in row):
            continue
        temps = row.get("at", {}).get("temp")
        temps = [float(corners[corner]["temp"])] if temps is None else [float(t) for t in temps]
        if not any(math.isclose(temp, t, abs_tol=1e-6) for t in temps):
            continue
        name = fig.split(".", 1)[1]
        if name in RANGE_FIGURES:
            do_range = True
        elif name == LOCK_FIGURE:
            do_lock = True
        else:
            raise BenchError(f"row {row.get('name')}: figure {fig} is not one this bench prints")
    if not (do_range or do_lock):
        raise BenchError(f"no row of bench {bench} at corner {corner}, {temp:g} C")
    return do_range, do_lock


def lock_figures(ref_edges, clk_edges, n_settle=N_SETTLE, n_meas=N_MEAS, n_ratio=N_RATIO, phase_pct=PHASE_PCT):
    """The lock criterion over the n_meas reference cycles after the first n_settle: ref_edges, the
    rising reference edges at the ref pin (s); clk_edges, the rising clk_i edges (s). locked = 1
    when every measured cycle holds exactly n_ratio clk_i edges and the delay from each reference
    edge to the next clk_i edge moves by at most phase_pct % of the output period peak to peak.
    Fails with fewer than n_settle + n_meas + 1 reference edges or on edges that are not finite."""
    ref = np.asarray(ref_edges, float)
    clk = np.asarray(clk_edges, float)
    if ref.ndim != 1 or clk.ndim != 1:
        raise m.MeasureError("lock_figures: the edges must be lists of times")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(clk))):
        raise m.MeasureError("lock_figures: an edge time is not finite")
    need = n_settle + n_meas + 1
    if ref.size < need:
        raise m.MeasureError(f"lock_figures: {ref.size} reference edges, {need} needed "
                             f"({n_settle} settling and {n_meas} measured cycles)")
    if clk.size < 2:
        raise m.MeasureError("lock_figures: fewer than two clk_i edges")
    end = n_settle + n_meas
    w = m.lock_window(ref[:end + 1], clk, np.zeros(end + 1), n_ratio=n_ratio, cycles=n_meas,
                      phase_pct=phase_pct, end=end)
    counts = m.counts_per_cycle(ref[n_settle:end + 1], clk)
    delays = m.edges_after(ref[:end], clk) - ref[:end]
    return {"locked": int(w["counts_ok"] and w["phase_ok"]), "counts_ok": w["counts_ok"],
            "phase_ok": w["phase_ok"], "counts_min": w["counts_min"], "counts_max": w["counts_max"],
            "phase_pp_pct": w["phase_pp_pct"], "delay_ps": w["delay_ps"],
            "counts": [int(c) for c in counts], "delays_ps": [float(d) * 1e12 for d in delays]}


def free_frequency(clk_edges, t_from, t_to, min_edges=MIN_FREE_EDGES):
    """Mean frequency (Hz) of the rising clk_i edges in [t_from, t_to). Fails with fewer than
    min_edges of them."""
    e = np.asarray(clk_edges, float)
    e = e[(e >= t_from) & (e < t_to)]
    if e.size < min_edges:
        raise m.MeasureError(f"free_frequency: {e.size} clk_i edges from {t_from:g} to {t_to:g} s, "
                             f"at least {min_edges} needed")
    return (e.size - 1) / (e[-1] - e[0])


def short_bands(period, f_target, nb=ring.NB, span=SHORT_BANDS):
    """The bands of the short sweep: b* + span[0] .. b* + span[1] - 1 within 0 .. 2^nb - 1, b* the
    first band whose estimated code-0 frequency 1 / period(b) lies at or below f_target (the last
    band when none does)."""
    n = 2 ** nb
    below = [b for b in range(n) if 1 / period(b) <= f_target]
    b0 = below[0] if below else n - 1
    return list(range(max(0, b0 + span[0]), min(n, b0 + span[1])))


def step_for(fref, process="tt", n_ratio=N_RATIO):
    """Maximum time step (s): the nominal output period over STEPS_PER_CYCLE, at most MAX_STEP_PS
    (or the process's own cap in PROCESS_STEP)."""
    cap = PROCESS_STEP.get(process, {}).get("max_step_ps", MAX_STEP_PS)
    return min(1 / (n_ratio * fref) / STEPS_PER_CYCLE, cap * 1e-12)


# ---------------------------------------------------------------- part 2: the injected ring

def listing_nodes(text, begin=SNAP_BEGIN, end=SNAP_END):
    """Every node of a flattened deck (ngspice's `listing e` between the begin and end markers) whose
    voltage a snapshot can give: the nodes of every device (four for a transistor, two for any other
    element), less ground and every node of a voltage source (those the deck itself sets). Fails
    without both markers, on an element line with too few nodes and on a listing without nodes."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise BenchError("the flattened listing is not there (markers missing)")
    nodes, fixed = set(), {"0", "gnd"}
    for line in text[text.index(begin):text.index(end)].splitlines():
        mm = re.match(r"^\s*\d+\s*:\s*([a-z]\S*)\s*(.*)$", line.strip().lower())
        if not mm or mm[1].startswith("."):
            continue
        kind, words = mm[1][0], mm[2].split()
        if kind not in "nmcrvi":
            raise BenchError(f"flattened listing: an element this bench does not know: {line.strip()!r}")
        count = 4 if kind in "nm" else 2
        if len(words) < count + (kind in "nmcr"):
            raise BenchError(f"flattened listing: too few nodes on {line.strip()!r}")
        (fixed if kind == "v" else nodes).update(words[:count])
    out = sorted(nodes - fixed)
    if not out:
        raise BenchError("flattened listing: no node")
    return out


def with_snapshot(deck_text, nodes, t_snap):
    """The deck with every node of `nodes` saved and its value at t_snap printed after the
    transient (`snap_K = value`, K its place in `nodes`)."""
    if deck_text.count("\n.control\ntran ") != 1:
        raise BenchError("the deck has no single transient to take a snapshot of")
    saves = "".join(f".save v({n})\n" for n in nodes)
    meas = "".join(f"meas tran snap_{k} find v({n}) at={t_snap * 1e12:.4f}p\n" for k, n in enumerate(nodes))
    head, tail = deck_text.split("\n.control\n")
    tran, rest = tail.split("\n", 1)
    return head + "\n" + saves + ".control\n" + tran + "\n" + meas + rest


def snapshot_values(log_text, nodes):
    """{node: volts} from the `snap_K = value` lines of a run of with_snapshot(). Fails on a node
    whose line is missing, printed twice or not a finite voltage (a failed meas prints no line)."""
    found = {}
    for mm in re.finditer(r"(?m)^\s*snap_(\d+)\s*=\s*(\S+)", log_text):
        k = int(mm[1])
        if k in found:
            raise BenchError(f"snapshot: snap_{k} printed twice")
        try:
            found[k] = float(mm[2])
        except ValueError:
            raise BenchError(f"snapshot: snap_{k} is not a number ({mm[2]!r})") from None
    missing = [nodes[k] for k in range(len(nodes)) if k not in found]
    if missing:
        raise BenchError(f"snapshot: no value for {len(missing)} of {len(nodes)} nodes ({', '.join(missing[:3])})")
    if set(found) - set(range(len(nodes))):
        raise BenchError("snapshot: more values than nodes")
    bad = [nodes[k] for k, v in found.items() if not (math.isfinite(v) and abs(v) < 10)]
    if bad:
        raise BenchError(f"snapshot: not a node voltage at {', '.join(bad[:3])}")
    return {nodes[k]: found[k] for k in range(len(nodes))}


def with_start(deck_text, start, per_line=8):
    """The deck with its ring's .ic (four stage outputs) replaced by .ic lines giving every node of
    `start` ({node: volts}) its value: the run goes on from that state."""
    lines = deck_text.split("\n")
    ics = [k for k, ln in enumerate(lines) if ln.lower().startswith(".ic ")]
    if len(ics) != 1 or not start:
        raise BenchError("the deck has no single .ic line to replace, or the start is empty")
    items = [f"v({n})={v:.6f}" for n, v in start.items()]
    new = [".ic " + " ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
    return "\n".join(lines[:ics[0]] + [f"* start: {len(items)} nodes at their values in the free run"] + new
                      + lines[ics[0] + 1:])


def start_of(env):
    """The lock runs' start: "aimed" in the sign-off run (SIGNOFF_DIR set) and by default;
    WIRE2X_START (aimed, rest or snapshot) in a standalone design run. Fails on any other value."""
    if env.get("SIGNOFF_DIR"):
        return STARTS[0]
    start = env.get("WIRE2X_START") or STARTS[0]
    if start not in STARTS:
        raise BenchError(f"WIRE2X_START must be one of {', '.join(STARTS)}, not {start!r}")
    return start


def lock_deck(dk, band, code, fref, name, process="tt", free_only=False, t_free_ns=T_FREE_NS,
              t_first=None, edges=None, t_stop=None):
    """step_model's injected ring with clk_i at band, code, the reference edges of this bench, and
    the macro's wire load on the nets driven at its level (ref_g, bb); at a process of PROCESS_STEP
    its step cap and breakpoints. free_only: the reference held low for FREE_RUN_NS (the free run);
    else N_SETTLE + N_MEAS + 1 edges from t_first (s), or t_free_ns free before the first one.
    edges and t_stop, when given, replace them (the aimed start's free run and pre-run).
    Returns (text, ref source edges, t_stop)."""
    t_ref = 1 / fref
    if edges is not None:
        edges = list(edges)
        if t_stop is None:
            raise BenchError("lock_deck: given edges need a given t_stop")
    elif free_only:
        edges, t_stop = [], FREE_RUN_NS * 1e-9
    else:
        t0 = t_free_ns * 1e-9 if t_first is None else t_first
        edges = [t0 + k * t_ref for k in range(N_SETTLE + N_MEAS + 1)]
        t_stop = edges[-1] + 4 / (N_RATIO * fref) if t_stop is None else t_stop
    text = sm.inj_deck(dk, band, code, edges, t_ref, t_stop, step_for(fref, process), TRIM, name)
    breaks = PROCESS_STEP.get(process, {}).get("breaks_ps")
    if breaks and edges:
        b0, b1 = breaks
        src = (f"* time-step breakpoints {b0:g} and {b1:g} ps after each reference source edge\n"
               f"Vbk bk 0 pulse(0 1m {edges[0] * 1e12 + b0:.3f}p 1p 1p {b1 - b0 - 1:.3f}p {t_ref * 1e12:.3f}p)\n"
               "Rbk bk 0 1meg\n")
        if text.count("\nVref refs 0 pwl(") != 1:
            raise BenchError("the injection deck has no single reference source to add breakpoints beside")
        text = text.replace("\nVref refs 0 pwl(", "\n" + src + "Vref refs 0 pwl(")
    old = "Cw_ref_g ref_g 0 {cwire*cscale}"
    if text.count(old + "\n") != 1:
        raise BenchError("the injection deck has no single wire load on ref_g to scale")
    text = text.replace(old + "\n", f"Cw_ref_g ref_g 0 {{cwire*cscale*{dk.wmult:g}}}\n"
                                    f"* bb: driven at the macro's level\nCw_bb bb 0 {{cwire*cscale*{dk.wmult:g}}}\n")
    return text, edges, t_stop


def read_run(folder, name, t_stop):
    """The waveforms of run `name` (its wrdata file in folder); fails on a run that ended before t_stop."""
    w = m.read_wrdata(folder / f"{name}.txt")
    if w["time"][-1] < t_stop * 0.999:
        raise BenchError(f"run {name} ended at {w['time'][-1]:g} s, before {t_stop:g} s")
    return w


def free_run(dk, folder, env, cost, band, code, fref, vdd, process, snapshot=False):
    """The injected ring's deck with the reference held low at band, code: (the mean frequency of
    clk_i from FREE_READ_NS to the end, the mean over the first 1 to 3 ns, what the ring bench's
    short runs see, and with snapshot every node's value SNAP_BEFORE_PS before its end, else None)."""
    name = f"free_{band}_{code}"
    text, _, t_stop = lock_deck(dk, band, code, fref, name, process, free_only=True)
    nodes = None
    if snapshot:
        nodes = deck_nodes(dk, folder, env, cost, text, name)
        text = with_snapshot(text, nodes, t_stop - SNAP_BEFORE_PS * 1e-12)
    log = bm.run_ngspice(text, folder, name, env, cost, "free")
    w = read_run(folder, name, t_stop)
    clk = m.crossings(w["time"], w["v(clk_i)"], vdd / 2, True, 0.1 * vdd)
    return (free_frequency(clk, FREE_READ_NS * 1e-9, t_stop), free_frequency(clk, 1e-9, 3e-9),
            snapshot_values(log, nodes) if snapshot else None)


def lock_run(dk, folder, env, cost, band, code, fref, vdd, tag, process, start=None):
    """One lock run at band, code: from `start` ({node: volts}, the free run's end state) with
    SNAP_FREE_NS free before the first reference edge, or (start None) from the ring at rest with
    T_FREE_NS free. Returns lock_figures() with the free stretch's frequency and the code."""
    name = f"lock_{tag}"
    t_free, t_from = (SNAP_FREE_NS, SNAP_FROM_NS) if start else (T_FREE_NS, FREE_FROM_NS)
    text, edges, t_stop = lock_deck(dk, band, code, fref, name, process, t_free_ns=t_free)
    if start:
        text = with_start(text, start)
    return run_lock(folder, env, cost, text, name, edges, t_stop, vdd, t_from * 1e-9) | {"code": code}


def run_lock(folder, env, cost, text, name, edges, t_stop, vdd, t_from):
    """Run one lock deck and judge it: lock_figures() over its reference pin's and clk_i's rising
    edges, with f_free, clk_i's mean frequency from t_from (s) to the first edge at the pin. Fails on
    a run that ends early or whose pin holds another number of edges than the source."""
    bm.run_ngspice(text, folder, name, env, cost, "lock")
    w = read_run(folder, name, t_stop)
    t = w["time"]
    ref = m.crossings(t, w["v(ref)"], vdd / 2, True, 0.1 * vdd)
    clk = m.crossings(t, w["v(clk_i)"], vdd / 2, True, 0.1 * vdd)
    if ref.size != len(edges):
        raise BenchError(f"run {name}: {ref.size} reference edges at the pin, {len(edges)} in the source")
    out = lock_figures(ref, clk, N_SETTLE, N_MEAS)
    out["f_free"] = free_frequency(clk, t_from, ref[0])
    return out


def aimed_edge(t, diff, t_pre, delay, t_from=AIM_READ_NS * 1e-9, guard=AIM_GUARD_PS * 1e-12):
    """The aimed start's first reference source edge (s): the pulse's centre (delay after the
    source edge) on the first upward stage-0 crossing that falls at least guard after the pre-run's
    end t_pre, predicted by a straight-line fit of the pre-run's upward crossings of diff (p0 - n0)
    after t_from (benches/quadrature.py aim_reference, the quadrature bench's aim): the lock point
    where clk_i rises about half an output period from the reference pin's edge."""
    if not (math.isfinite(delay) and delay > 0):
        raise BenchError(f"aimed_edge: the pulse's delay after the source edge is not positive ({delay!r} s)")
    return q.aim_reference(t, diff, t_pre + guard, delay, t_from)


def deck_nodes(dk, folder, env, cost, text, name):
    """The deck's nodes that a snapshot gives (listing_nodes), from ngspice's own flattening of the
    deck (`listing e`, no analysis)."""
    head, rest = text.split("\n.control\n")
    listing = (head + f"\n.control\necho {SNAP_BEGIN}\nlisting e\necho {SNAP_END}\necho RUN_DONE\nquit\n.endc\n"
               + rest.split("\n.endc\n", 1)[1])
    return listing_nodes(bm.run_ngspice(listing, folder, f"{name}_nodes", env, cost, "free"))


def aimed_free_run(dk, folder, env, cost, band, code, fref, vdd, process):
    """The aimed start's free run at (band, code): the lock deck from the steady start with one
    reference edge at AIM_FREE_NS and AIM_TAIL_NS after it. Returns (clk_i's mean frequency from
    AIM_READ_NS to that edge at the pin, the mean over 1 to 3 ns, every node's value SNAP_BEFORE_PS
    before the source edge (the lock runs' start), the delay from the source edge to the pulse's
    centre (s))."""
    name = f"free_{band}_{code}"
    t_edge = AIM_FREE_NS * 1e-9
    t_stop = t_edge + AIM_TAIL_NS * 1e-9
    text, _, _ = lock_deck(dk, band, code, fref, name, process, edges=[t_edge], t_stop=t_stop)
    nodes = deck_nodes(dk, folder, env, cost, text, name)
    log = bm.run_ngspice(with_snapshot(text, nodes, t_edge - SNAP_BEFORE_PS * 1e-12), folder, name, env, cost, "free")
    w = read_run(folder, name, t_stop)
    t = w["time"]
    ref = m.crossings(t, w["v(ref)"], vdd / 2, True, 0.1 * vdd)
    pc = bm._pulse_centres(t, w["v(pulse)"], vdd)
    pc = pc[pc > t_edge]
    if ref.size != 1 or pc.size != 1:
        raise BenchError(f"run {name}: {ref.size} reference edges at the pin and {pc.size} pulses after "
                         f"the source edge, one each expected")
    clk = m.crossings(t, w["v(clk_i)"], vdd / 2, True, 0.1 * vdd)
    return (free_frequency(clk, AIM_READ_NS * 1e-9, ref[0]), free_frequency(clk, 1e-9, 3e-9),
            snapshot_values(log, nodes), float(pc[0] - t_edge))


def aimed_lock_run(dk, folder, env, cost, band, code, fref, vdd, tag, process, delay, start):
    """One lock run at band, code with the aimed start, every node from `start` (the free run's
    state, {node: volts}): a pre-run of the same deck to AIM_FREE_NS (its reference edges not yet
    reached), the first edge from aimed_edge(), then the run from the start with that edge. Returns
    lock_figures() with the free stretch's frequency, the code and the first edge's time."""
    t_pre = AIM_FREE_NS * 1e-9
    pre = f"pre_{tag}"
    text, _, _ = lock_deck(dk, band, code, fref, pre, process, t_first=t_pre + 1 / fref, t_stop=t_pre)
    bm.run_ngspice(with_start(text, start), folder, pre, env, cost, "lock")
    w = read_run(folder, pre, t_pre)
    t1 = aimed_edge(w["time"], w["v(p0)"] - w["v(n0)"], t_pre, delay)
    name = f"lock_{tag}"
    text, edges, t_stop = lock_deck(dk, band, code, fref, name, process, t_first=t1)
    return run_lock(folder, env, cost, with_start(text, start), name, edges, t_stop, vdd, AIM_READ_NS * 1e-9) | \
        {"code": code, "t_first_ns": t1 * 1e9}


def next_codes(code_free, f_free, f_target, kdac, tried=(), nd=ring.ND, offsets=None):
    """The codes of the search: CODE_OFFSETS about the code that the injected deck's own free run
    puts at f_target (code_free + (f_target - f_free) / kdac, rounded; f_free the free run's
    frequency at code_free), in that order, leaving out codes already tried and codes off the DAC."""
    offsets = CODE_OFFSETS if offsets is None else offsets
    if not (kdac > 0 and math.isfinite(kdac) and math.isfinite(f_free) and f_free > 0):
        raise BenchError(f"next_codes: no valid Kdac ({kdac!r} Hz/LSB) or free frequency ({f_free!r} Hz)")
    centre = code_free + int(round((f_target - f_free) / kdac))
    out = []
    for off in offsets:
        c = centre + off
        if 0 <= c < 2 ** nd and c not in tried and c not in out:
            out.append(c)
    return out


def part_lock(run, header, netlist, temp, vdd, fref, env, band, code_free, kdac, log, process="tt"):
    """The free run at (band, code_free), then the injected ring at next_codes() to the first lock.
    Returns (free run's (settled, early) frequencies, the lock runs, CPU minutes)."""
    folder = run / LOCK_DIR
    folder.mkdir(parents=True, exist_ok=True)
    if (run / ".spiceinit").is_file():
        shutil.copy(run / ".spiceinit", folder / ".spiceinit")
    kitcells.extract(sm.KIT, folder / "kit_cells.sp")
    header = "\n".join(ln for ln in header.splitlines() if not ln.lower().startswith(".temp")) + f"\n.temp {temp:g}\n"
    dk = bm.Decks(folder, header, netlist, vdd, fref, wmult=WMULT)
    cost = bm.Cost()
    start = start_of(env)
    if start == "aimed":
        free = aimed_free_run(dk, folder, env, cost, band, code_free, fref, vdd, process)
        log(f"wire2x: free run, band {band} code {code_free}: {free[0] / 1e9:.5f} GHz from {AIM_READ_NS:g} ns "
            f"({free[1] / 1e9:.5f} GHz from 1 to 3 ns), pulse centre {free[3] * 1e12:.1f} ps after the source edge")
    else:
        free = free_run(dk, folder, env, cost, band, code_free, fref, vdd, process, snapshot=start == "snapshot")
        log(f"wire2x: free run, band {band} code {code_free}: {free[0] / 1e9:.5f} GHz from {FREE_READ_NS:g} ns "
            f"({free[1] / 1e9:.5f} GHz from 1 to 3 ns)")
    codes = next_codes(code_free, free[0], N_RATIO * fref, kdac)
    if not codes:
        raise BenchError(f"no code of the search about {code_free} lies on the DAC")
    tries = []
    for code in codes:
        if start == "aimed":
            res = aimed_lock_run(dk, folder, env, cost, band, code, fref, vdd, f"{band}_{code}", process, free[3],
                                 free[2])
        else:
            res = lock_run(dk, folder, env, cost, band, code, fref, vdd, f"{band}_{code}", process, start=free[2])
        tries.append(res)
        log(f"wire2x: band {band} code {code}: free {res['f_free'] / 1e9:.5f} GHz, counts {res['counts_min']}.."
            f"{res['counts_max']}, phase {res['phase_pp_pct']:.3f} % p-p, locked {res['locked']}")
        if res["locked"]:
            break
    return free, tries, cost.minutes()["total"]


# ---------------------------------------------------------------- main

def main():
    start = time.time()
    if not os.environ.get("SIGNOFF_DIR"):
        os.environ["RING_TAG"] = "_wire2x"
    run, corner, temp, header, netlist, vdd, fref, env = ring.corner_setup()
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    condition = condition_of(Path(os.environ["SIGNOFF_DIR"]).name, corner, temp) if os.environ.get("SIGNOFF_DIR") else None
    do_range, do_lock = plan(limits, corner, temp, condition=condition)
    print(f"wire2x: {corner} {temp:g} C, run {condition or 'standalone or unnamed'}: "
          f"{'range' if do_range else ''}{' and ' if do_range and do_lock else ''}{'lock' if do_lock else ''}",
          file=sys.stderr, flush=True)
    process = os.environ.get("SIGNOFF_PROCESS") or {c["name"]: c for c in limits["corner"]}[corner]["process"]
    waves = run / "waves"
    waves.mkdir(exist_ok=True)
    for old in waves.glob("w_*.txt"):
        old.unlink()
    figures, record = {}, {"corner": corner, "temp": temp, "wmult": WMULT, "vdd": vdd, "fref": fref}
    period = ring.calibrate(run, header, netlist, temp, WMULT, env, vdd, waves)
    if do_range:
        bands = list(range(2 ** ring.NB))
    else:
        bands = short_bands(period, N_RATIO * fref)
    sweep, full, _ = ring.sweep(run, header, netlist, temp, WMULT, env, vdd, fref, bands, period, waves)
    record["table_ghz"] = {str(b): {str(c): f / 1e9 for c, f in sorted(full[b].items())} for b in full}
    record["sweep"] = sweep
    if do_range:
        for key in ("f_low_ghz", "f_high_ghz", "overlap_pct", "overlap_band", "band_step_max_pct",
                    "dac_span_min_pct", "dac_monotonic", "band_monotonic"):
            figures[key] = sweep[key]
    figures |= {"target_ghz": sweep["target_ghz"], "target_band": sweep["target_band"],
                "target_code": sweep["target_code"], "target_covered": sweep["target_covered"],
                "kdac_mhz_per_lsb": sweep["kdac_mhz_per_lsb"], "sweep_bands": len(bands)}
    show(figures)
    shown = len(figures)
    if do_lock:
        band, code_free = int(sweep["target_band"]), int(sweep["target_code"])
        free, tries, lock_minutes = part_lock(run, header, netlist, temp, vdd, fref, env, band, code_free,
                                        sweep["kdac_mhz_per_lsb"] * 1e6, lambda s: print(s, file=sys.stderr),
                                        process)
        won = [t for t in tries if t["locked"]]
        main_try = won[0] if won else tries[0]
        figures |= {"locked": int(bool(won)), "band": band, "code_free": code_free,
                    "f_free_ghz": free[0] / 1e9, "f_free_early_ghz": free[1] / 1e9,
                    "code_centre": tries[0]["code"], "code": main_try["code"],
                    "f_free_run_ghz": main_try["f_free"] / 1e9, "counts_ok": main_try["counts_ok"],
                    "counts_min": main_try["counts_min"], "counts_max": main_try["counts_max"],
                    "phase_ok": main_try["phase_ok"], "phase_pp_pct": main_try["phase_pp_pct"],
                    "delay_ps": main_try["delay_ps"], "codes_tried": len(tries),
                    "start_nodes": len(free[2]) if free[2] else 0,
                    "t_free_ns": main_try.get("t_first_ns", SNAP_FREE_NS if free[2] else T_FREE_NS)}
        if len(free) > 3:
            figures["aim_delay_ps"] = free[3] * 1e12
        for k, t in enumerate(tries):
            figures |= {f"try_{k}_code": t["code"], f"try_{k}_counts_ok": t["counts_ok"],
                        f"try_{k}_phase_pp_pct": t["phase_pp_pct"], f"try_{k}_f_free_ghz": t["f_free"] / 1e9}
        figures["lock_cpu_minutes"] = lock_minutes
        record["lock"] = tries
        record["free_run_hz"] = list(free[:2])
    figures |= {"wmult": WMULT, "cpu_minutes": ring.cpu_minutes(), "sim_minutes": (time.time() - start) / 60}
    record["figures"] = figures
    (run / "wire2x.json").write_text(json.dumps(record, indent=1, default=float))
    show(dict(list(figures.items())[shown:]))


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring.BenchError, bm.BenchError, sm.StepModelError, m.MeasureError,
            FileNotFoundError, KeyError, ValueError) as error:
        print(f"wire2x bench failed: {error}", file=sys.stderr)
        sys.exit(1)
