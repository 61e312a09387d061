#!/usr/bin/env python3
"""Bench "quadrature": the four outputs' quadrature spacing and duty cycle under threshold mismatch.

Rows: quadrature_spacing (figure spacing_err_ps) and duty_cycle (duty_err_pct), each the worst of
32 fixed mismatch seeds before any trim (the specification's section "Block benches under mismatch"),
judged at every corner of the sign-off run ([[bench]] "quadrature" in signoff/ilcm.toml). Both are
printed only when every seed locked; a seed that did not lock is a miss of both rows.

The circuit (schematic; benches/step_model.py inj_deck() on benches/blockmeas.py Decks, the deck of
bench wire2x's lock runs at wmult 1): ring_osc (its injection switch on stage 0, dummy switches on
1 to 3), pulse_gen behind the macro's kit AND2 (inj_en high), the real bbpd on stages 0 and 2 into
the macro's kit XOR, the four real d2s_buf (clk_i from (p0, n0), clk_ib from (n0, p0), clk_q from
(p2, n2), clk_qb from (n2, p2)), each into a kit INVx4_ASAP7_75t_L, and the leaves' own tap input
networks (bbpd_dummy, d2s_dummy, div2_dummy) wherever the macro has a tap whose output this run does
not need (stage 1's divider input and the other stages' taps). ibias 20 uA from a bench PMOS mirror;
band, DAC and trim bits static CMOS levels; the reference a pulse source with 18 ps edges at the
corner's fref through two kit INVx2 into the ref pin. The four duty-cycle detectors on the outputs
and the divider chain are not in the deck. Every run starts the ring steady (benches/ring_start.py:
every stage output and band-bank node at its oscillating state), at its own band: the .ic sits on
parameters that each run sets for its band (bench_deck, ic_alters).

Mismatch: every transistor of the IP leaves in the deck (ring_osc's leaves, pulse_gen, the bbpd,
the buffers and the tap dummies; ring.mismatch_deck copies each subcircuit once a place, so each
device is its own) gets delvtrand with sigma vt_sigma_2fin x sqrt(2 / nfin), vt_sigma_2fin from
$SIGNOFF_VT_SIGMA_2FIN (15 mV in the specification's corners); the kit cells (AND2, XOR, INVx2,
INVx4) and the bench's mirror have none. Seed s draws its offsets as ring.py's mismatch runs do:
numpy default_rng(s).normal(0, sigmas), one draw a device in deck order; seeds 1 to 32, and seed 0
the nominal run (no offsets) beside them. ASAP7 has no statistical models: the bench loops over
the fixed seeds itself (alterparam of the mc parameters and reset). mc_devices (the devices given
an offset) is checked against the deck's own count, the transistors with delvtrand in ngspice's
flattened listing of the deck (mc_deck_devices), and the offset parameters: a mismatch fails the
bench.

Operating points: `.option gminsteps=0` (no gmin stepping, which fails every time on this deck
before source stepping solves it) and a .nodeset of every circuit node from the nominal circuit's
initial transient solution (`python3 benches/quadrature.py opcheck tt` compares it with gmin
stepping).

Per corner, once (the nominal circuit):
- the .nodeset and the flattened listing (one process);
- the calibration (one batch): T_FREE runs at the preset band and code (the nominal free frequency
  f_nom, read as a seed's free run reads it; one reference edge after T_FREE: the delays from the
  reference source's edge to the pulse's centre and to the ref pin's edge), at the preset band and
  CAL_CODES (the nominal DAC curve) and at the next band (the band ratio);
- the nominal lock run: seed 0 through the seed's flow below, its first reference edge aimed so the
  pulse's centre falls on stage 0's next upward crossing (aim_reference), up to NOMINAL_SETTLE_MAX
  settling cycles. Its settled delay, the mean of its measured period's two delays from the ref
  pin's edge to the next rising clk_i edge (nominal_delay_settled_ps), is every seed's aim. The
  bench fails when the nominal does not lock.

Per seed, one ngspice process in pipe mode (NgPipe; the sign-off's run: one at a time), seed_flow:
- Free runs, each from the steady start with the reference held off, halted at T_FREE; the free
  frequency from a straight-line fit of stage 0's upward crossings from FREE_FROM to the halt. The
  first at the preset band and code; each next one at the code a secant step asks for
  (secant_step, on the scale of the nominal DAC curve: the seed's frequency taken as a F(code) + c,
  from its ratio to the curve with one run of the band, through the last run and the latest
  earlier one of its band at least SECANT_MIN_LSB away with two; across bands by the band ratio
  where the DAC runs out, and to the neighbouring band where two runs of the band at most
  GAP_MAX_LSB apart bracket the target across a step of the DAC, dac_step), until one lies within
  FREE_TOL_PCT (0.05 %) of 16 fref; at most MAX_FREE_RUNS (4). A free run that fails (its
  operating point, a time step) is followed by one a code up, counted among the four.
- The lock run is the last free run's continuation (no new operating point): its reference source
  is altered in the halted run so that its first edge at the pin comes the nominal's settled delay
  before clk_i's next predicted rising edge (aim_at_delay, a straight-line fit of clk_i's rising
  edges from FREE_FROM), and resumed.
- Settling: the run halts HALT_UI output periods after each reference pin edge from the second on;
  settled at the first edge n (N_SETTLE_MIN = 2 <= n <= N_SETTLE_MAX) whose cycle moved the delay
  by at most SETTLE_PCT (1 %) of the output period (cycle_moves: a cycle that holds other than 16
  clk_i edges moves it by the whole periods too). N_SETTLE_MAX = 6: aimed at the nominal's lock
  point, every locked seed of the 32-seed tt run settled at the minimum (its first cycle moved at
  most 1.2 % of a period, its second at most 0.92 %: 0.2 to 0.83 of the first where that was over
  1 ps); six leave room for a seed aimed a few ps further off (at 0.8 a cycle, 2.5 % comes under
  1 % within four more cycles); each cycle is 4 ns at tt and 5 ns at ff.
- The measured period [ref_n, ref_n+1): the run goes on to TAIL_UI output periods after ref_n+1.
  Locked: exactly 16 rising clk_i edges in it AND the delay from ref_n and from ref_n+1 to the next
  rising clk_i edge moving by at most PHASE_PCT (2 %) of the output period (the specification's
  lock criterion on the measured period). A slip of 1 % of a period a cycle or more is seen by the
  settling stop; a slower one is not (16 fref within 0.05 % keeps a seed inside the pull's range,
  about 0.13 %).
- Figures over the measured period (edge_figures, quad_figures; edges at vdd/2 by linear
  interpolation): its 16 output cycles, from the first rising clk_i edge at or after ref_n to the
  first at or after ref_n+1, so the cycle the pulse acts in is one of them. spacing_err_ps: the
  largest |mean spacing - T/4| of the four spacings clk_i -> clk_q -> clk_ib -> clk_qb -> clk_i,
  T the period's mean output period; duty_err_pct: the largest |mean duty - 50 %| of the four
  outputs, each over its own 16 cycles from its first rising edge at or after that clk_i edge. The
  largest single-cycle errors are printed too (spacing_err_cycle_ps_max, duty_err_cycle_pct_max).
- A seed that does not lock fails with one reason (failure_reason): "no band" (no free run within
  0.05 % of 16 fref in four, or no band reaches it), "pulling in" (not settled within N_SETTLE_MAX
  cycles), "slipping" (the measured period holds other than 16 clk_i edges, or its phase moves more
  than 2 %), "run failed" (an operating point, a time step, a missing end, a process that ended, or
  a waveform the figures need that is not there: an output that does not switch, a ring that does
  not oscillate). Failed seeds are counted and printed, never dropped; with any, or with the
  nominal not locked, the bench exits non-zero (the sign-off then fails both rows at that corner).

Printed (name = value): sigma_vt_2fin_mv, seeds, free_runs_limit, seed_first, seed_last, settle_pct,
settle_cycles_min, settle_cycles_limit, free_tol_pct, mc_devices, mc_deck_devices,
nominal_delay_settled_ps; nominal_locked, nominal_settle_cycles, nominal_phase_pp_pct,
nominal_spacing_err_ps, nominal_duty_err_pct; each seed's seedNN_locked,
seedNN_free_runs, seedNN_cpu_s and, locked, seedNN_settle_cycles, seedNN_phase_pp_pct,
seedNN_spacing_err_ps, seedNN_duty_err_pct, or, not, seedNN_failed = 1 (its reason and detail to
stderr); failed_no_band, failed_pulling_in, failed_slipping, failed_run, locked_seeds,
failed_seeds. With every seed locked: spacing_err_ps and duty_err_pct (the rows), each with _seed
(the worst seed), _mean and _sigma; with any seed failed the same over the locked seeds as
spacing_err_locked_ps and duty_err_locked_pct (never under the rows' names). Then
spacing_err_cycle_ps_max, duty_err_cycle_pct_max, phase_pp_pct_max, settle_cycles_max; the CPU
time by part (cpu_minutes_nodeset, _cal, _nominal_op / _free / _lock / _failed, and the seeds' _op,
_free, _lock, _failed; ngspice's own analysis times split the operating points off),
cpu_minutes_fixed (the corner's once-only parts), cpu_minutes_seed_mean and cpu_minutes_est_32
(fixed + 32 x the mean), sim_minutes, cpu_minutes_per_seed and cpu_minutes (CPU time of the bench
and its ngspice processes, one core, benches/cpu_cost.py). quadrature.json in the run folder holds
every seed's free runs, band, code, delays, counts, spacings and duties.

Cost (tt, 32 seeds, standalone, three seeds side by side, docs/notes/quadrature-bench.md): 30.7 to
33.5 core-minutes on one core: calibration 1.9, the nominal lock run 1.0, the seeds' free runs about
11 CPU s each (2 to 4 a seed) and lock runs about 30 CPU s (2 settling and 1 measured reference
cycle), a locked seed 48 to 86 CPU s.

Design runs (not the rows' figures): python3 benches/quadrature.py sensitivity [CORNER] runs the
same seeds' offsets (QUAD_SENS_SEEDS, default 4) on one group of devices at a time (GROUPS: the four
buffers, their first stages, the ring cells, the bias: tail_dac and replica_bias; QUAD_GROUPS picks
some) and prints each group's figures by seed, their largest and rms. python3
benches/quadrature.py opcheck [CORNER]: the operating point with and without gmin stepping, and a
seed's halted run against an uninterrupted one. python3 benches/quadrature.py freecheck [CORNER]:
FREECHECK_S free runs of seed 0 and seeds 1 to QUAD_SENS_SEEDS (default 2) at the preset: what the
free run reads (FREE_FROM to T_FREE) against the frequency from FREECHECK_LATE_S on. python3
benches/quadrature.py codescan [CORNER] with QUAD_SCAN=SEED:BAND:FIRST-LAST,...: a seed's free
frequency code by code (the DAC's steps under mismatch).

Standalone: python3 benches/quadrature.py [CORNER] runs in build/ring/CORNER_T_quadrature with
benches/header.py and the leaves of ip/; QUAD_SEEDS (fewer seeds), QUAD_SEED_LIST (chosen seeds),
QUAD_MAX_FREE_RUNS (another cap on the free runs) and QUAD_JOBS (seeds side by side) are for design
runs only; `make quadrature CORNER=..` runs it. In the sign-off run it takes its
32 seeds one ngspice process at a time on the one core the sign-off gives a job.
"""
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import blockmeas as bm  # noqa: E402
import cpu_cost  # noqa: E402
import kitcells  # noqa: E402
import loop  # noqa: E402
import measure as m  # noqa: E402
import ring  # noqa: E402
import step_model as sm  # noqa: E402

BENCH = "quadrature"
N_RATIO = 16
OUTPUTS = ("clk_i", "clk_q", "clk_ib", "clk_qb")   # the order of their rising edges in a period
# the four real buffers: clk_i, clk_ib from stage 0, clk_q, clk_qb from stage 2, each in place of
# the d2s_dummy tap that blockmeas' taps put there
BUFFERS = sm.BUFFERS_I + (("xoda2", "p2", "n2", "clk_q"), ("xodb2", "n2", "p2", "clk_qb"))
SEEDS = 32

# ---------------------------------------------------------------- settings

T_FREE = 4.0e-9         # each free run halts here (from the steady start, the reference held off) ...
FREE_FROM = 2.5e-9      # ... and its free frequency is read from stage 0's upward crossings from here:
                        # under mismatch the steady start's first ns run up to 1 % long (seed 2 at tt:
                        # 261.7 ps at 0.5 to 1 ns, 259.07 from 3 ns); read from 1 to 2.5 ns the free
                        # frequency was 0.06 to 0.25 % below the one from 6 to 12 ns, from 2.5 to 4 ns
                        # within about 0.02 % (the freecheck run, docs/notes/quadrature-bench.md)
FREE_TOL_PCT = 0.05     # a seed's free frequency within this of 16 fref ends its code search
MAX_FREE_RUNS = 4       # at most this many free runs a seed (the first at the preset band and code)
SECANT_MIN_LSB = 16     # a secant only between two codes of one band at least this far apart: over a
                        # few LSB the DAC's binary-weighted bits' offsets make the local gain anything
                        # from 0.05 to 0.4 MHz/LSB (docs/notes/quadrature-bench.md, the earlier flow)
SECANT_GAIN_RANGE = (0.5, 2.0)    # a secant scale outside this many times the ratio's is not taken
GAP_MAX_LSB = 16        # a DAC step: two runs of a band this close that bracket the target ...
GAP_GAIN = 1.8          # ... with a gain this many times the curve's: the tail DAC under mismatch jumps
                        # 0.21 to 0.32 % at its major transitions (seed 8 at tt from code 255 to 256, seed
                        # 21 from 767 to 768), where no code of the band comes within 0.05 %; secants over
                        # 38 to 117 LSB read up to 1.74 times the curve's gain without a step
SETTLE_PCT = 1.0        # settled: one reference cycle moves the delay by at most this % of T_out
N_SETTLE_MIN = 2        # at least this many settling reference cycles ...
N_SETTLE_MAX = 6        # ... and at most this many: aimed at the nominal's settled delay, every locked
                        # seed of the 32-seed tt run moved at most 3.0 ps (1.2 %) in its first cycle and
                        # 2.3 ps (0.92 %) in its second (0.2 to 0.83 of the first where that was over 1 ps);
                        # at 0.8 a cycle a move of 2.5 % is under 1 % after 4 more; a cycle is 4 ns at tt
NOMINAL_SETTLE_MAX = 16  # the nominal lock run, aimed at stage 0's crossing (not at a known lock
                        # point), may take longer: its settled delay is what every seed is aimed at
PHASE_PCT = 2.0         # the lock criterion's phase bound over the measured period: % of T_out, p-p
AIM_GUARD_S = 5e-12     # the aimed source edge at least this long after the free run's halt
HALT_UI = 1.2           # a settling halt this many output periods after a reference pin edge
TAIL_UI = 2.5           # the measured run ends this many output periods after the period's closing
                        # reference edge (the 17th rising edge of every output and its fall before)
STEPS_PER_CYCLE = loop.STEPS_PER_CYCLE   # maximum time step: T_out / 50.3 at the nominal output period,
MAX_STEP_PS = loop.MAX_STEP_PS           # at most 4.2 ps (the loop bench's setting)
# The fast process: the loop bench's two time-step breakpoints each reference cycle (as the wire2x
# bench takes them) and a cap of 3.0 ps, finer than the loop's 3.5: at 4.2 ps the calibration's free
# runs at ff -20 C stopped on "Timestep too small" at the bench mirror's pib and ibias, 0.8 and 1.7 ns
# in; at 3.5 ps the calibration ran, but the lock runs of 3 of 32 seeds under mismatch stopped so at
# pib (3.3 to 8.6 ns in); a copy of seed 1's lock run ran to its end at 3.0 ps, and with gear
# integration, and at 3.5 ps with 1 pF from pib to vdd stopped later, 6.8 ns in (docs/notes/quadrature-bench.md)
FF_MAX_STEP_PS = 3.0
PROCESS_STEP = {"ff": {"max_step_ps": FF_MAX_STEP_PS,
                       "breaks_ps": tuple(loop.PRESETS["ff"]["breaks_ps"])}}
CAL_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)   # the nominal DAC curve's codes (with the
                        # preset's): the seeds' code steps follow its shape between them; one gain from
                        # the preset's +-64 LSB (0.37 to 0.38 MHz/LSB) stepped 0.7 to 0.9 % wrong across
                        # 300 to 450 LSB and bands (design run, docs/notes/quadrature-bench.md)
CODE_MARGIN = 8         # codes kept this far inside the DAC; beyond, the next band
CAL_TAIL_S = 0.4e-9     # the calibration's nominal run: one reference edge this long before its end
FREECHECK_S = 12e-9     # the free-run check (a design run): free runs this long ...
FREECHECK_LATE_S = 6e-9  # ... whose frequency from here to the end is the settled one
MC_BEGIN, MC_END = "QUAD_LISTING_BEGIN", "QUAD_LISTING_END"

# why a seed failed: one of these four
NO_BAND = "no band"          # the code search does not reach 16 fref within FREE_TOL_PCT
PULLING_IN = "pulling in"    # the delay still moves after N_SETTLE_MAX settling cycles
SLIPPING = "slipping"        # the measured period holds other than 16 clk_i edges, or its phase moves too far
RUN_FAILED = "run failed"    # the simulation (operating point, time step, a missing end) or a waveform
REASONS = (NO_BAND, PULLING_IN, SLIPPING, RUN_FAILED)
REASON_NAMES = {NO_BAND: "failed_no_band", PULLING_IN: "failed_pulling_in", SLIPPING: "failed_slipping",
                RUN_FAILED: "failed_run"}


class BenchError(RuntimeError):
    pass


class SeedFailure(BenchError):
    """A seed that did not lock, with its reason (one of REASONS)."""
    reason = RUN_FAILED


class NoBand(SeedFailure):
    reason = NO_BAND


class PullingIn(SeedFailure):
    reason = PULLING_IN


class Slipping(SeedFailure):
    reason = SLIPPING


class RunFailed(SeedFailure):
    reason = RUN_FAILED


def failure_reason(err):
    """The failure reason of an exception met in a seed's flow: its own for a SeedFailure, else (a
    bench or measurement error on the way: a waveform the figures need is missing) RUN_FAILED."""
    return err.reason if isinstance(err, SeedFailure) else RUN_FAILED


# ---------------------------------------------------------------- pure parts (tests/test_quadrature.py)

def _edges_array(name, edges):
    e = np.asarray(edges, float)
    if e.ndim != 1 or e.size == 0:
        raise BenchError(f"{name}: no edges")
    if not np.all(np.isfinite(e)):
        raise BenchError(f"{name}: an edge time is not finite")
    if np.any(np.diff(e) <= 0):
        raise BenchError(f"{name}: the edge times do not increase")
    return e


def quad_figures(rise, fall, t_open, t_close):
    """Spacing and duty over the output cycles of one window from each output's rising and falling
    edges at vdd/2 (s), {output: array} for OUTPUTS.

    The window's cycles: every rising clk_i edge r_k in [t_open, t_close) opens one, which runs to
    the next rising clk_i edge; the last one closes at the first rising clk_i edge at or after
    t_close (so a reference period [ref_n, ref_n+1) gives all of its output cycles, the one that
    holds ref_n+1 and the pulse included). In each cycle the first rising clk_q, clk_ib and clk_qb
    edges after r_k must come in that order before r_k+1 (else the order is wrong and it fails). The
    four spacings of a cycle: clk_i -> clk_q -> clk_ib -> clk_qb -> the next clk_i. Each spacing's
    mean over the cycles, less a quarter of the mean output period ((r_last - r_0) / cycles), is that
    spacing's error; spacing_err is the largest |error| of the four. Duty: for each output, as many
    cycles from its first rising edge at or after r_0, each (fall - rise) / period with the falling
    edge inside it; duty_err is the largest |mean duty - 50 %| of the four. The largest
    single-cycle errors (each spacing and each duty cycle by cycle) are returned as well.
    Returns a dict (times in s, duties in %)."""
    if not t_close > t_open:
        raise BenchError("quad_figures: an empty window")
    missing = [o for o in OUTPUTS if o not in rise or o not in fall]
    if missing:
        raise BenchError(f"quad_figures: no edges of {missing}")
    r = {o: _edges_array(f"{o} rising", rise[o]) for o in OUTPUTS}
    f = {o: _edges_array(f"{o} falling", fall[o]) for o in OUTPUTS}
    ri = r["clk_i"]
    k0 = int(np.searchsorted(ri, t_open, side="left"))
    k1 = int(np.searchsorted(ri, t_close, side="left"))
    n = k1 - k0
    if n < 2:
        raise BenchError(f"quad_figures: {n} rising clk_i edges in the window, at least 2 needed")
    if k1 >= ri.size:
        raise BenchError("quad_figures: no rising clk_i edge at or after the window's end (the run ends too early)")
    cyc = ri[k0:k1 + 1]
    spacings = []
    for a, b in zip(cyc[:-1], cyc[1:]):
        t = [a]
        for o in OUTPUTS[1:]:
            k = np.searchsorted(r[o], t[-1], side="right")
            if k >= r[o].size or r[o][k] >= b:
                raise BenchError(f"quad_figures: no rising {o} edge between the clk_i cycle's "
                                 f"edges at {a:.6g} and {b:.6g} s after the previous output's (edge order)")
            t.append(r[o][k])
        t.append(b)
        spacings.append(np.diff(t))
    sp = np.array(spacings)                 # cycles x 4
    period = float((cyc[-1] - cyc[0]) / n)
    err = sp.mean(axis=0) - period / 4
    cyc_err = sp - np.diff(cyc)[:, None] / 4
    duty, duty_cyc = {}, {}
    for o in OUTPUTS:
        j0 = int(np.searchsorted(r[o], cyc[0], side="left"))
        ro = r[o][j0:j0 + n + 1]
        if ro.size < n + 1:
            raise BenchError(f"quad_figures: {o} has {max(ro.size - 1, 0)} whole cycles from the window's first "
                             f"clk_i edge, {n} needed (the run ends too early)")
        d = []
        for a, b in zip(ro[:-1], ro[1:]):
            k = np.searchsorted(f[o], a, side="right")
            if k >= f[o].size or f[o][k] >= b:
                raise BenchError(f"quad_figures: {o} has no falling edge between its rising edges at {a:.6g} and {b:.6g} s")
            d.append(100.0 * (f[o][k] - a) / (b - a))
        duty[o] = float(np.mean(d))
        duty_cyc[o] = float(np.max(np.abs(np.array(d) - 50.0)))
    return {"period": period, "cycles": int(sp.shape[0]),
            "spacing_err": float(np.max(np.abs(err))), "spacing_errors": [float(x) for x in err],
            "spacing_err_cycle": float(np.max(np.abs(cyc_err))),
            "duty_pct": [duty[o] for o in OUTPUTS],
            "duty_err_pct": float(max(abs(duty[o] - 50.0) for o in OUTPUTS)),
            "duty_err_cycle_pct": float(max(duty_cyc.values()))}


def lock_counts(ref_edges, clk_edges, first, last, n_ratio=N_RATIO):
    """The clk_i rising edges in each reference cycle [ref_k, ref_k+1) for k = first .. last - 1,
    and whether every one holds exactly n_ratio. Fails unless the reference edges reach ref_last."""
    ref = _edges_array("reference", ref_edges)
    if not 0 <= first < last or last >= ref.size:
        raise BenchError(f"lock_counts: reference cycles {first} to {last} need {last + 1} reference edges, "
                         f"the run has {ref.size}")
    clk = np.asarray(clk_edges, float)
    counts = m.counts_per_cycle(ref[first:last + 1], clk)
    return [int(c) for c in counts], bool(np.all(counts == n_ratio))


def delays_and_counts(ref_edges, clk_edges):
    """The delay from each reference edge to the first rising clk_i edge at or after it (s), and the
    clk_i edges in each reference cycle between them. Fails when a reference edge has no clk_i edge
    after it (clk_i stopped, or the run ends too early)."""
    ref = _edges_array("reference", ref_edges)
    clk = np.asarray(clk_edges, float)
    nxt = m.edges_after(ref, clk)
    if np.any(np.isnan(nxt)):
        raise BenchError("a reference edge has no rising clk_i edge after it (clk_i stopped, or the run ends too early)")
    return nxt - ref, np.asarray(m.counts_per_cycle(ref, clk), int)


def cycle_moves(delays, counts, t_out, n_ratio=N_RATIO):
    """How far each reference cycle k (from edge k-1 to k) moved clk_i against the reference (s):
    d_k - d_k-1 less a whole output period for each clk_i edge the cycle holds over n_ratio (a delay
    that wraps across a clk_i edge is the same phase: a slip of one edge moves it by a period, and
    counts as that period's movement, never as none)."""
    d = np.asarray(delays, float)
    c = np.asarray(counts, float)
    if d.ndim != 1 or c.shape != (d.size - 1,) or not t_out > 0:
        raise BenchError(f"cycle_moves: {d.size} delays need {max(d.size - 1, 0)} counts and a positive period")
    return np.diff(d) - (c - n_ratio) * t_out


def settle_index(delays, counts, t_out, pct=SETTLE_PCT, n_min=N_SETTLE_MIN, n_max=N_SETTLE_MAX, n_ratio=N_RATIO):
    """The first reference edge index n, n_min <= n <= n_max, whose cycle (from edge n-1 to n) moved
    the delay by at most pct % of t_out (cycle_moves): the settling ends there and the measured
    period starts at edge n. None when no such edge is among those given (delays: one a reference
    edge from the first; counts: one a cycle between them)."""
    mv = cycle_moves(delays, counts, t_out, n_ratio)
    for n in range(max(1, n_min), min(n_max, mv.size) + 1):
        if abs(mv[n - 1]) <= pct / 100 * t_out:
            return n
    return None


def phase_test(ref_edges, clk_edges, first, last, n_ratio=N_RATIO, phase_pct=PHASE_PCT):
    """The lock criterion's phase condition over the reference cycles first .. last - 1: the delay
    from each reference edge ref_first .. ref_last (the edges that open and close the measured
    cycles) to the next rising clk_i edge, unwrapped about their median modulo the output period
    (the window's mean reference period over n_ratio), must move by at most phase_pct % of the output
    period peak to peak. Returns (delays in s, peak to peak in % of the output period, ok). Fails
    when a reference edge has no clk_i edge after it or the window is not inside the edges."""
    ref = _edges_array("reference", ref_edges)
    clk = _edges_array("clk_i rising", clk_edges)
    if not 0 <= first < last < ref.size:
        raise BenchError(f"phase_test: reference edges {first} to {last} of {ref.size}")
    edges = ref[first:last + 1]
    nxt = m.edges_after(edges, clk)
    if np.any(np.isnan(nxt)):
        raise BenchError("phase_test: a reference edge has no rising clk_i edge after it (clk_i stopped, or the run "
                         "ends too early)")
    d = nxt - edges
    t_out = float(np.mean(np.diff(edges))) / n_ratio
    d, _ = m.unwrap_delays(d, t_out)
    pp = 100.0 * float(np.ptp(d)) / t_out
    return d, pp, bool(pp <= phase_pct)


def edge_figures(ref, rise, fall, n, n_ratio=N_RATIO, phase_pct=PHASE_PCT):
    """The measured reference period [ref_n, ref_n+1) of a lock run from edge times (s): ref, the
    rising edges at the ref pin (at least n + 2); rise and fall, {output: edges} for OUTPUTS.
    locked = 1 when the period holds exactly n_ratio rising clk_i edges (lock_counts) and the delay
    from ref_n and from ref_n+1 to the next rising clk_i edge moves by at most phase_pct % of the
    output period (phase_test); then quad_figures over all of the period's output cycles, in ps and
    %. A period that is not locked keeps its counts and delays; its figures are computed where the
    edges allow (figures_error says why not)."""
    ref = _edges_array("reference", ref)
    if not 0 <= n or n + 1 >= ref.size:
        raise BenchError(f"edge_figures: the measured period from reference edge {n} needs {n + 2} edges, "
                         f"the run has {ref.size}")
    counts, counts_ok = lock_counts(ref, rise.get("clk_i", []), n, n + 1, n_ratio)
    delays, pp, phase_ok = phase_test(ref, rise["clk_i"], n, n + 1, n_ratio, phase_pct)
    every, _ = delays_and_counts(ref, rise["clk_i"])
    out = {"locked": int(counts_ok and phase_ok), "counts_ok": int(counts_ok), "phase_ok": int(phase_ok),
           "counts": counts, "delays_ps": [float(x) * 1e12 for x in delays], "phase_pp_pct": pp,
           "delays_all_ps": [float(x) * 1e12 for x in every]}
    try:
        q = quad_figures(rise, fall, ref[n], ref[n + 1])
    except BenchError as err:
        if out["locked"]:
            raise
        return out | {"figures_error": str(err)}
    return out | {"period_ps": q["period"] * 1e12, "cycles": q["cycles"],
                  "spacing_err_ps": q["spacing_err"] * 1e12, "spacing_errors_ps": [x * 1e12 for x in q["spacing_errors"]],
                  "spacing_err_cycle_ps": q["spacing_err_cycle"] * 1e12, "duty_pct": q["duty_pct"],
                  "duty_err_pct": q["duty_err_pct"], "duty_err_cycle_pct": q["duty_err_cycle_pct"]}


def within(f, f_target, tol_pct=FREE_TOL_PCT):
    """Whether a free frequency lies within tol_pct % of the target."""
    return bool(abs(f / f_target - 1) * 100 <= tol_pct)


def curve_arrays(cal):
    """The calibration's nominal DAC curve at the preset band, (codes, frequencies) as arrays;
    fails unless it has at least two codes in increasing order and a frequency that rises with the
    code (its inverse is read by interpolation)."""
    curve = cal.get("curve")
    if not curve or len(curve) < 2:
        raise BenchError("the calibration has no DAC curve")
    codes = np.array([c for c, _ in curve], float)
    fs = np.array([f for _, f in curve], float)
    if not (np.all(np.isfinite(fs)) and np.all(fs > 0) and np.all(np.diff(codes) > 0) and np.all(np.diff(fs) > 0)):
        raise BenchError("the calibration's DAC curve does not rise with the code")
    return codes, fs


def dac_step(points, f_target, curve_at, max_lsb=GAP_MAX_LSB, gain=GAP_GAIN):
    """A step of the DAC that brackets the target in the last run's band: the closest runs of that
    band below and above f_target, at most max_lsb apart with the lower code below, whose frequency
    rises at least `gain` times as fast as the curve there (scaled by the seed's ratio to it).
    Returns (code, f) of the one of the two nearer the target, or None."""
    b = points[-1][0]
    pb = [(c, f) for bb, c, f in points if bb == b]
    below = [x for x in pb if x[1] < f_target]
    above = [x for x in pb if x[1] > f_target]
    if not (below and above):
        return None
    cl, fl = max(below, key=lambda x: x[1])
    ch, fh = min(above, key=lambda x: x[1])
    if not 0 < ch - cl <= max_lsb:
        return None
    local = fl / curve_at(cl, b) * (curve_at(ch, b) - curve_at(cl, b)) / (ch - cl)
    if not (local > 0 and (fh - fl) / (ch - cl) >= gain * local):
        return None
    return (cl, fl) if f_target - fl <= fh - f_target else (ch, fh)


def secant_step(points, f_target, cal, nb, nd, min_lsb=SECANT_MIN_LSB, margin=CODE_MARGIN, gain_range=SECANT_GAIN_RANGE):
    """The next (band, code) of a seed's code search from its free runs so far, points [(band, code,
    f)] in run order, on the scale of the calibration's nominal DAC curve F(code) at the preset band
    (cal["curve"], linear between its codes; another band b takes F times band_ratio^(band0 - b)):
    the seed's frequency is taken as a F_b(code) + c. With one run of the band, the ratio a = f /
    F_b(code), c = 0; with the latest earlier run q of the same band at least min_lsb away, the
    secant through both (a = (f - f_q) / (F_b(code) - F_b(code_q))), when a lies within gain_range
    times the ratio's. The next code is where a F_b + c reaches f_target; past the DAC's ends (margin
    inside), the ratio alone, at the nearest band whose curve holds it (band code up = frequency
    down). Where a DAC step of the band brackets the target (dac_step), the neighbouring band instead.
    Returns (band, code, the step's local gain in Hz/LSB, "secant", "ratio" or "step"); fails with
    NoBand when no band reaches."""
    for key in ("band_ratio", "band0"):
        if not (key in cal and math.isfinite(cal[key]) and cal[key] > 0):
            raise BenchError(f"secant_step: calibration {key} missing or not positive")
    codes, fs = curve_arrays(cal)
    if not points:
        raise BenchError("secant_step: no free run yet")
    b, c, f = points[-1]
    if not (math.isfinite(f) and f > 0):
        raise BenchError(f"secant_step: free frequency {f!r}")
    ratio, band0 = cal["band_ratio"], cal["band0"]
    scale = lambda band: ratio ** (band0 - band)  # noqa: E731
    curve_at = lambda code, band: float(np.interp(code, codes, fs)) * scale(band)  # noqa: E731
    lo, hi = margin, 2 ** nd - 1 - margin
    step = dac_step(points, f_target, curve_at)
    if step is not None:
        # a step of the DAC between two codes of this band brackets the target: no code of the band
        # comes near it; the neighbouring band whose code (by the ratio at the run nearest the target)
        # lies inside the DAC and farthest from a multiple of 128 (where the larger bits switch)
        cq, fq = step
        a = fq / curve_at(cq, b)
        best = None
        for band in (b - 1, b + 1):
            need = f_target / a / scale(band)
            if 0 <= band < 2 ** nb and np.interp(lo, codes, fs) <= need <= np.interp(hi, codes, fs):
                code = int(round(float(np.interp(need, fs, codes))))
                dist = min(code % 128, 128 - code % 128)
                if best is None or dist > best[0]:
                    best = (dist, band, code)
        if best is None:
            raise NoBand(f"a DAC step at band {b} between the codes around {cq} brackets the target and no "
                         "neighbouring band holds it")
        _, band, code = best
        k = min(max(code, int(codes[0]) + 1), int(codes[-1]) - 1)
        gain = a * scale(band) * (float(np.interp(k + 1, codes, fs)) - float(np.interp(k - 1, codes, fs))) / 2
        return band, code, gain, "step"
    a, off, how = f / curve_at(c, b), 0.0, "ratio"
    for bq, cq, fq in reversed(points[:-1]):
        if bq == b and abs(cq - c) >= min_lsb:
            s = (f - fq) / (curve_at(c, b) - curve_at(cq, b))
            if gain_range[0] * a <= s <= gain_range[1] * a:
                a, off, how = s, f - s * curve_at(c, b), "secant"
            break
    need = (f_target - off) / a / scale(b)          # what F (the preset band's curve) must read
    band = b
    if not np.interp(lo, codes, fs) <= need <= np.interp(hi, codes, fs):
        a, off, how = f / curve_at(c, b), 0.0, "ratio"
        for _ in range(2 ** nb):
            need = f_target / a / scale(band)
            if need > np.interp(hi, codes, fs):
                band -= 1                           # too slow at the DAC's top: a faster band
            elif need < np.interp(lo, codes, fs):
                band += 1
            else:
                break
            if not 0 <= band < 2 ** nb:
                raise NoBand(f"no band reaches {f_target:g} Hz from band {b}, code {c} ({f:g} Hz)")
        else:
            raise NoBand(f"no code within the DAC from band {b}, code {c}")
    code = int(round(float(np.interp(need, fs, codes))))
    code = min(max(code, lo), hi)
    k = min(max(code, int(codes[0]) + 1), int(codes[-1]) - 1)
    gain = a * scale(band) * (float(np.interp(k + 1, codes, fs)) - float(np.interp(k - 1, codes, fs))) / 2
    return band, code, gain, how


def code_search(free_run, band0, code0, cal, f_target, nb, nd, max_runs=MAX_FREE_RUNS, tol_pct=FREE_TOL_PCT,
                log=None):
    """A seed's code search: free runs (free_run(band, code) -> free frequency, Hz) from the preset
    (band0, code0), each next one at secant_step's setting, until one lies within tol_pct % of
    f_target; at most max_runs. A free run that fails (RunFailed: its operating point, a time step)
    is followed by one at the next code up (it counts among the runs). A setting already run is moved
    one LSB further towards the target. Returns the runs [(band, code, f)], the last the one within;
    log (a list) gets a dict for every run. Fails with NoBand when the runs do not reach the target
    (or no band does), with RunFailed when the last run allowed failed."""
    points, tried = [], set()
    band, code = band0, code0
    log = [] if log is None else log
    for i in range(max_runs):
        tried.add((band, code))
        try:
            f = free_run(band, code)
        except RunFailed as err:
            log.append({"band": band, "code": code, "failed": str(err)})
            if i == max_runs - 1:
                raise
            code = code + 1 if code + 1 < 2 ** nd else code - 1
            continue
        if not (math.isfinite(f) and f > 0):
            raise RunFailed(f"free run at band {band}, code {code}: frequency {f!r}")
        points.append((band, code, f))
        log.append({"band": band, "code": code, "f_ghz": f / 1e9, "err_pct": 100 * (f / f_target - 1)})
        if within(f, f_target, tol_pct):
            return points
        if i == max_runs - 1:
            break
        band, code, gain, how = secant_step(points, f_target, cal, nb, nd)
        log[-1] |= {"gain_mhz_per_lsb": gain / 1e6, "step": how}
        if (band, code) in tried:
            code += 1 if f < f_target else -1
            if (band, code) in tried or not 0 <= code < 2 ** nd:
                raise NoBand(f"the code search repeats band {band}, code {code} ({f / 1e9:.6f} GHz, "
                             f"{100 * (f / f_target - 1):+.3f} %)")
    last = f"; the last at band {points[-1][0]}, code {points[-1][1]}: {100 * (points[-1][2] / f_target - 1):+.3f} %" \
        if points else ""
    raise NoBand(f"no free run within {tol_pct} % of {f_target / 1e9:.4f} GHz in {max_runs}{last}")


def aim_reference(t, diff, t_after, delay, t_from):
    """The reference source's first edge so that the pulse centre (delay after it) falls on a
    predicted upward zero crossing of stage 0, the first one after t_after + delay, extrapolated by
    a straight-line fit of the upward crossings after t_from. The upward one of the two lock points:
    clk_i then rises about half an output period from the reference pin's edge. On the downward one
    it rose within a few ps of that edge, where a few ps of phase movement flip a reference cycle's
    count of clk_i edges between 16 and 15 (seed 9 in the 32-seed run of commit 17288e6,
    docs/notes/quadrature-bench.md). The nominal lock run's aim (it has no lock point to aim at yet)."""
    slope, icpt = crossing_fit(t, diff, t_from)
    k = math.ceil((t_after + delay - icpt) / slope)
    return icpt + slope * k - delay


def aim_at_delay(clk_edges, t_from, t_after, delay, pin_delay):
    """The reference source's first edge so that the first rising clk_i edge after the reference
    pin's edge (pin_delay after the source's) comes `delay` after it: clk_i's rising edges from
    t_from on fitted by a straight line and extrapolated, the source edge at least at t_after.
    A seed's aim at the nominal lock run's settled delay. Fails on fewer than 3 edges."""
    c = np.asarray(clk_edges, float)
    c = c[c >= t_from]
    if c.size < 3 or not np.all(np.isfinite(c)):
        raise BenchError(f"aim_at_delay: {c.size} rising clk_i edges after {t_from:g} s, at least 3 needed")
    slope, icpt = np.polyfit(np.arange(c.size), c, 1)
    if not (0 <= delay < slope):
        raise BenchError(f"aim_at_delay: delay {delay:g} s outside one output period ({slope:g} s)")
    k = math.ceil((t_after + pin_delay + delay - icpt) / slope)
    return float(icpt + slope * k - delay - pin_delay)


def crossing_fit(t, diff, t_from, t_to=math.inf):
    """Straight-line fit (period, first crossing) of the upward zero crossings of diff in
    [t_from, t_to); at least 3 needed."""
    c = m.crossings(t, diff, 0.0, True, 0.02)
    c = c[(c >= t_from) & (c < t_to)]
    if c.size < 3:
        raise BenchError(f"{c.size} upward stage-0 crossings from {t_from:g} s, at least 3 needed (the ring "
                         "does not oscillate?)")
    slope, icpt = np.polyfit(np.arange(c.size), c, 1)
    return float(slope), float(icpt)


def seed_flow(sim, cal, band0, code0, f_target, t_ref, nb, nd, delay=None, settle_max=N_SETTLE_MAX, rec=None,
              max_runs=MAX_FREE_RUNS):
    """One seed's flow on a simulation `sim` (PipeSim, or a test's stand-in): sim.free(band, code)
    runs a free run from the steady start and halts at T_FREE (-> its free frequency; sim.t_halt,
    sim.t, sim.diff (stage 0) and sim.clk_rises then hold its waves), sim.start_reference(tref0) puts
    the reference's first edge at tref0 in the halted run, sim.advance(t, n_ref, final) resumes it to
    t and returns {"ref", "rise", "fall"} edges so far (clk_i only, all outputs when final), failing
    unless n_ref reference pin edges lie in it.
    Steps: the code search (code_search); the lock run as the last free run's continuation, its
    first reference edge aimed at `delay` (aim_at_delay), or, with delay None (the nominal's own
    run), the pulse's centre on stage 0's next upward crossing (aim_reference); settling cycles to
    the first edge n (N_SETTLE_MIN <= n <= settle_max) whose cycle moved the delay by at most
    SETTLE_PCT % of the output period; then the measured period [ref_n, ref_n+1) (edge_figures).
    rec (a dict) gathers the record as it goes. Returns rec with locked = 1; fails with NoBand,
    PullingIn, Slipping or RunFailed (a bench or measurement error on the way: failure_reason)."""
    rec = {} if rec is None else rec
    rec["free"] = []
    points = code_search(sim.free, band0, code0, cal, f_target, nb, nd, max_runs=max_runs, log=rec["free"])
    band, code, f = points[-1]
    rec |= {"band": band, "code": code, "f_free_ghz": f / 1e9, "f_err_pct": 100 * (f / f_target - 1),
            "free_runs": len(rec["free"])}
    t_after = sim.t_halt + AIM_GUARD_S
    if delay is None:
        tref0 = aim_reference(sim.t, sim.diff, t_after, cal["delay"], FREE_FROM)
    else:
        tref0 = aim_at_delay(sim.clk_rises, FREE_FROM, t_after, delay, cal["pin_delay"])
    rec["tref0"] = tref0
    sim.start_reference(tref0)
    t_out = 1 / f_target
    pin0 = tref0 + cal["pin_delay"]
    n = None
    for k in range(N_SETTLE_MIN, settle_max + 1):
        ed = sim.advance(pin0 + k * t_ref + HALT_UI * t_out, k + 1)
        d, c = delays_and_counts(ed["ref"], ed["rise"]["clk_i"])
        rec["settle_delays_ps"] = [float(x) * 1e12 for x in d]
        rec["settle_counts"] = [int(x) for x in c]
        n = settle_index(d, c, t_out, n_max=settle_max)
        if n is not None:
            break
    if n is None:
        mv = cycle_moves(d, c, t_out)
        raise PullingIn(f"the delay still moves after {settle_max} settling cycles: "
                        f"{', '.join(f'{100 * x / t_out:+.2f}' for x in mv)} % of the output period a cycle "
                        f"(counts {rec['settle_counts']})")
    rec["settle_cycles"] = n
    ed = sim.advance(pin0 + (n + 1) * t_ref + TAIL_UI * t_out, n + 2, final=True)
    rec["t_end"] = sim.t_now
    rec |= edge_figures(ed["ref"], ed["rise"], ed["fall"], n)
    if not rec["locked"]:
        raise Slipping(f"measured period from reference edge {n}: {rec['counts'][0]} clk_i edges, phase "
                       f"{rec['phase_pp_pct']:.2f} % of the output period p-p (delays "
                       f"{', '.join(f'{x:.2f}' for x in rec['delays_ps'])} ps)")
    return rec


def settled_delay(rec):
    """The nominal lock run's settled delay (s): the mean of its measured period's two delays."""
    d = rec.get("delays_ps")
    if rec.get("locked") != 1 or not d or not all(math.isfinite(x) for x in d):
        raise BenchError("the nominal lock run did not lock: no settled delay to aim the seeds at")
    return float(np.mean(d)) * 1e-12


def summarise(results, seeds):
    """Worst seed and statistics over the seeds. results: {seed: dict with spacing_err_ps,
    duty_err_pct, or None for a failed seed}; every seed of `seeds` must be there. The worst seed of
    each figure is the one with the largest value (the lower seed number on a tie). Failed seeds
    are counted; with any failed seed the figures stand for the locked seeds only (ok False)."""
    missing = [s for s in seeds if s not in results]
    if missing:
        raise BenchError(f"summarise: no result for seeds {missing}")
    good = [s for s in seeds if results[s] is not None]
    failed = [s for s in seeds if results[s] is None]
    out = {"seeds": len(seeds), "failed_seeds": len(failed), "failed": failed, "ok": not failed and bool(good)}
    if not good:
        raise BenchError("summarise: every seed failed")
    for key in ("spacing_err_ps", "duty_err_pct"):
        vals = np.array([results[s][key] for s in good], float)
        if not np.all(np.isfinite(vals)):
            raise BenchError(f"summarise: a {key} is not finite")
        k = int(np.argmax(vals))
        out[key] = float(vals[k])
        out[f"{key}_seed"] = good[k]
        out[f"{key}_mean"] = float(vals.mean())
        out[f"{key}_sigma"] = float(vals.std(ddof=1)) if vals.size > 1 else 0.0
    return out


def mc_listing_count(text, begin=MC_BEGIN, end=MC_END):
    """The transistors that carry a threshold offset (delvtrand) in ngspice's flattened listing
    (`listing e`) between the markers: element lines of a transistor (n or m) holding delvtrand=.
    Fails without both markers or on a listing with no element line."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise BenchError("the flattened listing is not there (markers missing)")
    n, elements = 0, 0
    for line in text[text.index(begin):text.index(end)].splitlines():
        mm = re.match(r"^\s*\d+\s*:\s*([a-z]\S*)\s*(.*)$", line.strip().lower())
        if not mm or mm[1].startswith("."):
            continue
        elements += 1
        if mm[1][0] in "nm" and re.search(r"\bdelvtrand\s*=", mm[2]):
            n += 1
    if not elements:
        raise BenchError("the flattened listing holds no element line")
    return n


def check_mc_devices(mc_devices, deck_devices, params):
    """mc_devices (the devices the bench gives an offset) against the deck's own count (ngspice's
    flattened listing, mc_listing_count) and the offset parameters the bench alters: all three
    must agree, else the bench fails."""
    if not (mc_devices == deck_devices == params) or mc_devices <= 0:
        raise BenchError(f"mc_devices {mc_devices}: the flattened deck holds {deck_devices} transistors with an offset "
                         f"and the bench alters {params} offset parameters")
    return mc_devices


# ---------------------------------------------------------------- decks

def breakpoint_source(b0_ps, b1_ps, t_ref):
    """A pulse source whose edges put two time-step breakpoints b0_ps and b1_ps after each rising
    edge of the reference source (its first edge at the parameter tref0), repeating at t_ref (s)."""
    if not 0 < b0_ps < b1_ps - 1 < t_ref * 1e12:
        raise BenchError(f"time-step breakpoints {b0_ps} and {b1_ps} ps do not lie inside one reference period")
    return (f"* time-step breakpoints {b0_ps:g} and {b1_ps:g} ps after each reference source edge\n"
            f"Vbk bk 0 pulse(0 1m {{tref0+{b0_ps * 1e-12:.6g}}} 1p 1p {b1_ps - b0_ps - 1:.3f}p {t_ref * 1e12:.4f}p)\n"
            "Rbk bk 0 1meg\n")


def start_state(dk, band):
    """The ring's steady start at `band` in the deck's names ({node: volts}, benches/ring_start.py:
    every stage output and band-bank node at its oscillating state for the header's condition)."""
    import ring_start
    try:
        return ring_start.ic_map(ring_start.state(dk.header, band, dk.nb), "", "xr.")
    except ring_start.RingStartError as e:
        raise BenchError(str(e)) from e


def ic_alters(nodes, state):
    """alterparam lines that put the deck's parameterised .ic (bench_deck: node k of `nodes` at
    parameter qic<k>) at `state`; fails unless the state gives exactly those nodes."""
    if set(nodes) != set(state) or len(nodes) != len(state):
        raise BenchError("the steady start of this band gives other nodes than the deck's .ic")
    return [f"alterparam qic{k} = {state[n]:.5f}" for k, n in enumerate(nodes)]


def bench_deck(dk, band, code, step, trim, name, saves=(), breaks_ps=None):
    """step_model's injected ring with all four real buffers (BUFFERS), made ready for one ngspice
    process over many runs: ring_osc.sp written into the deck (so that ring.mismatch_deck gives its
    leaves' devices their own offsets), the band and DAC bits as parameters qBIT (0 or 1,
    alterparam), the reference a pulse source at fref whose first rising edge is the parameter
    tref0 (a free run sets it past the run's end), and the ring's steady start as an .ic on
    parameters qic<k> (start_state at band by default; ic_alters moves it to another band, so every
    run starts its band bank's nodes at their own band's state). breaks_ps: (b0, b1), two time-step
    breakpoints b0 and b1 ps after each reference source edge (a pulse source tied to tref0), as
    the loop bench takes at ff. Returns (the deck text, with the control block still to be written
    (it ends at .control), and the .ic's nodes in parameter order)."""
    t_ref = 1 / dk.fref
    text = sm.inj_deck(dk, band, code, [], t_ref, 1e-9, step, trim, name, buffers=BUFFERS, saves=saves)
    text = text.split("\n.control\n")[0]
    inc = f'.include "{dk.ring_osc_file}"'
    if text.count(inc) != 1:
        raise BenchError("the injection deck does not include ring_osc.sp once")
    text = text.replace(inc, "* ring_osc.sp, written in for the mismatch copy\n" + dk.ring_osc_file.read_text())
    old = "Vref refs 0 0\n"
    if text.count(old) != 1:
        raise BenchError("the injection deck has no single held-low reference source")
    hi = t_ref / 2 - bm.REF_EDGE
    text = text.replace(old, ".param tref0=1\n"
                        f"Vref refs 0 pulse(0 {{vdd}} {{tref0}} {bm.REF_EDGE * 1e12:g}p {bm.REF_EDGE * 1e12:g}p "
                        f"{hi * 1e12:.4f}p {t_ref * 1e12:.4f}p)\n")
    if breaks_ps:
        text = text.replace(".param tref0=1\n", ".param tref0=1\n" + breakpoint_source(*breaks_ps, t_ref), 1)
    params = []
    for bit in dk.band_bits + dk.dac_bits:
        pat = re.compile(rf"(?m)^V{bit} {bit} 0 \S+$")
        if len(pat.findall(text)) != 1:
            raise BenchError(f"the injection deck has no single static source on bit {bit}")
        text = pat.sub(f"V{bit} {bit} 0 {{q{bit}*vdd}}", text)
        params.append(f".param q{bit}=0")
    opt = ".option method=trap minbreak=1e-14 klu"
    if text.count(opt + "\n") != 1:
        raise BenchError("the injection deck has no single .option line")
    # the loop bench's options: its rshunt lets the operating point of the mismatch copies converge
    # (without it, Newton and gmin stepping failed and source stepping failed on some seeds)
    # gminsteps=0: no gmin stepping, which fails every time on this deck before source stepping
    # solves it (11 to 17 s); without it the same point in about 2 s (docs/notes/quadrature-bench.md)
    text = text.replace(opt + "\n", f".option {loop.SPICE_OPTIONS} gminsteps=0\n")
    pat = re.compile(r"(?m)^\.ic .*$")
    if len(pat.findall(text)) != 1:
        raise BenchError("the injection deck has no single .ic line")
    state = start_state(dk, band)
    nodes = list(state)
    items = [f"v({n})={{qic{k}}}" for k, n in enumerate(nodes)]
    ic = "\n".join(".ic " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))
    text = pat.sub(lambda _: ic, text)
    params += [f".param qic{k}={state[n]:.5f}" for k, n in enumerate(nodes)]
    title, rest = text.split("\n", 1)
    return "\n".join([title] + params) + "\n" + rest + "\n.control\n", nodes


def code_params(dk, band, code):
    """alterparam lines that set the band and DAC bits."""
    if not (0 <= band < 2 ** dk.nb and 0 <= code < 2 ** dk.nd):
        raise BenchError(f"band {band} or code {code} outside the macro's buses")
    out = [f"alterparam q{bit} = {(band >> (dk.nb - 1 - k)) & 1}" for k, bit in enumerate(dk.band_bits)]
    out += [f"alterparam q{bit} = {(code >> (dk.nd - 1 - k)) & 1}" for k, bit in enumerate(dk.dac_bits)]
    return out


def control(runs, saves, wave_dir, token="QUAD_RUN_DONE"):
    """The control block over runs [(tag, [alterparam lines], t_stop, step, t_save)], each run written
    to wave_dir/TAG.txt from t_save on."""
    lines = ["set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for tag, alters, t_stop, step, t_save in runs:
        lines += list(alters) + ["reset",
                                 f"tran {step * 1e12:.4f}p {t_stop * 1e12:.2f}p {t_save * 1e12:.2f}p {step * 1e12:.4f}p",
                                 f"wrdata {wave_dir}/{tag}.txt {' '.join(saves)}", f"echo {token} {tag}", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def simulate(folder, name, text, env, runs, token="QUAD_RUN_DONE"):
    """One ngspice process over runs [(tag, ...)]. Returns ({tag: None if the run finished cleanly,
    else the reason}, CPU seconds of the process). A run fails on a missing end token, or on
    'Timestep too small', an aborted analysis or an error line in its part of the log (ngspice goes
    on to the next run after an aborted one); every run fails when the process exits non-zero before
    reaching it."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=fh, stderr=subprocess.STDOUT)
        _, status, use = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    out = log.read_text(errors="replace")
    return run_status(out, [r[0] for r in runs], proc.returncode, token, log), use.ru_utime + use.ru_stime


def run_status(log_text, tags, returncode, token="QUAD_RUN_DONE", where="the log"):
    """{tag: None or the reason it failed} from one process's log (see simulate)."""
    status, seg = {}, []
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == token:
            bad = [ln for ln in seg if re.search(r"(?i)timestep too small|aborted|^\s*error\b|fatal", ln)]
            status[words[1]] = f"{bad[0].strip()} ({where})" if bad else None
            seg = []
        else:
            seg.append(line)
    out = {}
    for tag in tags:
        if tag in status:
            out[tag] = status[tag]
        else:
            out[tag] = f"no end of run {tag} (ngspice exit {returncode}; {where})"
    return out


def step_cap_ps(corner, signoff, environ=os.environ):
    """The cap on the maximum time step at a corner (ps): PROCESS_STEP's (ff), else MAX_STEP_PS; a
    design run (not the sign-off's) may set QUAD_MAX_STEP_PS, a finer step for the check of the
    step's effect."""
    cap = PROCESS_STEP.get(corner, {}).get("max_step_ps", MAX_STEP_PS)
    return cap if signoff else float(environ.get("QUAD_MAX_STEP_PS", str(cap)))


def time_step(t_out, max_step_ps):
    """The runs' maximum time step (s): the nominal output period t_out over STEPS_PER_CYCLE, at
    most max_step_ps."""
    return min(t_out / STEPS_PER_CYCLE, max_step_ps * 1e-12)


def sigma_2fin():
    """The mismatch sigma (V) for a two-fin device: $SIGNOFF_VT_SIGMA_2FIN, else the corner's
    vt_sigma_2fin in the specification's limits."""
    if os.environ.get("SIGNOFF_VT_SIGMA_2FIN"):
        return float(os.environ["SIGNOFF_VT_SIGMA_2FIN"])
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    corner = os.environ.get("SIGNOFF_CORNER") or (sys.argv[1] if len(sys.argv) > 1 else "tt")
    return float({c["name"]: c for c in limits["corner"]}[corner]["params"]["vt_sigma_2fin"])


def seed_offsets(seed, sigmas):
    """The offsets (V) of one seed, as ring.py's mismatch runs draw them: numpy default_rng(seed),
    one normal draw a device with its sigma; seed 0 is the nominal run (no offsets)."""
    if seed == 0:
        return np.zeros(len(sigmas))
    return np.random.default_rng(seed).normal(0.0, sigmas)


def mc_lines(values):
    return [f"alterparam mc{k} = {v:.6g}" for k, v in enumerate(values)]


def ring_frequency(w, t_from, t_to):
    """The ring's free frequency from stage 0's upward crossings in [t_from, t_to) (crossing_fit)."""
    return 1.0 / crossing_fit(w["time"], w["v(p0)"] - w["v(n0)"], t_from, t_to)[0]


# ---------------------------------------------------------------- runs

class PipeSim:
    """seed_flow's simulation in one ngspice process (NgPipe) of one seed: free runs halted at
    T_FREE, the last one's reference aimed and resumed from halt to halt."""

    def __init__(self, bench, ng, seed, settle_max, prefix=""):
        self.b, self.ng, self.seed, self.prefix = bench, ng, seed, prefix
        b = bench
        self.vdd = b.vdd
        # the longest this seed's run can go: the free part, the aim's slack, every settling cycle,
        # the measured period and its tail
        self.t_stop = T_FREE + 2 * b.t_out + AIM_GUARD_S + (settle_max + 1) * b.t_ref + (TAIL_UI + 1) * b.t_out
        self.t_halt = self.t_now = None

    def free(self, band, code):
        b, ng = self.b, self.ng
        ng.setup(b.alters(self.seed, band, code, 1.0), b.saves)
        self.t_halt = self.t_now = ng.tran_halted(b.step, self.t_stop, FREE_FROM, T_FREE)
        w = ng.waves(f"free_s{self.seed}", ["v(p0)", "v(n0)", "v(clk_i)"])
        b.split_cpu(self.prefix + "free", ng)
        self.t, self.diff = w["time"], w["v(p0)"] - w["v(n0)"]
        self.clk_rises = m.crossings(self.t, w["v(clk_i)"], self.vdd / 2, True, 0.1 * self.vdd)
        return ring_frequency(w, FREE_FROM, self.t_halt + 1.0)

    def start_reference(self, tref0):
        self.ng.alter_reference(self.b.ref_pulse(tref0), self.b.bk_pulse(tref0))

    def advance(self, t, n_ref, final=False):
        self.t_now = self.ng.halt_at(t)
        vec = self.b.saves if final else ["v(ref)", "v(clk_i)"]
        w = self.ng.waves(f"lock_s{self.seed}", vec)
        vdd = self.vdd
        ref = m.crossings(w["time"], w["v(ref)"], vdd / 2, True, 0.1 * vdd)
        if ref.size != n_ref:
            raise BenchError(f"{ref.size} reference edges at the pin by {t:.6g} s, {n_ref} expected")
        outs = OUTPUTS if final else ("clk_i",)
        rise = {o: m.crossings(w["time"], w[f"v({o})"], vdd / 2, True, 0.1 * vdd) for o in outs}
        fall = {o: m.crossings(w["time"], w[f"v({o})"], vdd / 2, False, 0.1 * vdd) for o in outs}
        if final:
            self.b.split_cpu(self.prefix + "lock", self.ng)
        return {"ref": ref, "rise": rise, "fall": fall}


class Bench:
    """The deck, the workers' folders and the cost of one corner's run."""

    def __init__(self, run, header, netlist, vdd, fref, env, preset, sigma, only=None, jobs=1, log=print,
                 max_step_ps=MAX_STEP_PS, breaks_ps=None):
        self.run, self.vdd, self.fref, self.env, self.log = Path(run), vdd, fref, env, log
        self.run.mkdir(parents=True, exist_ok=True)
        kitcells.extract(sm.KIT, self.run / "kit_cells.sp")
        self.dk = bm.Decks(self.run, header, netlist, vdd, fref)
        self.band0, self.code0, self.trim = int(preset["band"]), int(preset["dac"]), int(preset["trim"])
        self.t_ref = 1 / fref
        self.t_out = 1 / (N_RATIO * fref)
        self.step = time_step(self.t_out, max_step_ps)
        self.saves = ["v(p0)", "v(n0)", "v(ref)", "v(pulse)"] + [f"v({o})" for o in OUTPUTS]
        text, self.ic_nodes = bench_deck(self.dk, self.band0, self.code0, self.step, self.trim, BENCH,
                                         breaks_ps=breaks_ps)
        self.text, self.sigmas = ring.mismatch_deck(text + "quit\n.endc\n.end\n", sigma, only)
        self.text = self.text.split("\n.control\n")[0] + "\n.control\n"
        self.sigma, self.only = sigma, only
        self.jobs = max(1, int(jobs))
        self.folders = []
        for j in range(self.jobs):
            f = self.run / f"w{j}"
            f.mkdir(exist_ok=True)
            for old in f.glob("*.txt"):
                old.unlink()
            if (self.run / ".spiceinit").is_file():
                shutil.copy(self.run / ".spiceinit", f / ".spiceinit")
            self.folders.append(f)
        self.free_folders = queue.Queue()
        for f in self.folders:
            self.free_folders.put(f)
        self.cpu_lock = threading.Lock()
        self.cpu_s = 0.0
        self.batch_cpu = {}
        self.part_cpu = {}
        self.processes = 0
        self.breaks_ps = breaks_ps
        self.ic_cache = {}
        self.cal = None
        self.delay_nom = None
        self.deck_devices = None
        self.max_free_runs = MAX_FREE_RUNS

    def batch(self, name, runs):
        """runs [(tag, alters, t_stop, t_save)] split over the workers, one ngspice process each, side
        by side. Returns {tag: (waveform dict or None, reason or None)}."""
        parts = [runs[j::self.jobs] for j in range(self.jobs)]
        results, lock = {}, threading.Lock()

        def work(j):
            if not parts[j]:
                return
            full = [(tag, alters, t_stop, self.step, t_save) for tag, alters, t_stop, t_save in parts[j]]
            status, cpu = simulate(self.folders[j], f"{name}_w{j}", self.text + control(full, self.saves, self.folders[j]),
                                   self.env, full)
            got = {}
            for tag, _, t_stop, _, _ in full:
                w, why = None, status[tag]
                if why is None:
                    try:
                        w = m.read_wrdata(self.folders[j] / f"{tag}.txt")
                        if w["time"][-1] < t_stop * 0.999:
                            w, why = None, f"run {tag} ended at {w['time'][-1]:g} s, before {t_stop:g} s"
                    except m.MeasureError as err:
                        w, why = None, str(err)
                got[tag] = (w, why)
            with lock:
                results.update(got)
            with self.cpu_lock:
                self.cpu_s += cpu
                self.batch_cpu[name] = self.batch_cpu.get(name, 0.0) + cpu
                self.processes += 1

        threads = [threading.Thread(target=work, args=(j,)) for j in range(self.jobs)]
        for th in threads:
            th.start()
        for th in threads:
            th.join()
        missing = [r[0] for r in runs if r[0] not in results]
        if missing:
            raise BenchError(f"batch {name}: no result for runs {missing}")
        return results

    def band_ic(self, band):
        if band not in self.ic_cache:
            self.ic_cache[band] = ic_alters(self.ic_nodes, start_state(self.dk, band))
        return self.ic_cache[band]

    def alters(self, seed, band, code, tref0):
        return mc_lines(seed_offsets(seed, self.sigmas)) + code_params(self.dk, band, code) + self.band_ic(band) + \
            [f"alterparam tref0 = {tref0:.6e}"]

    def nodeset(self):
        """The nominal circuit's operating point at the preset band and code, as its transient
        finds it (with the steady start's .ic; source stepping finds it where Newton and gmin
        stepping fail), written into the deck as .nodeset for every circuit node: the seeds'
        operating points then start from it (without it, source stepping failed on some seeds'
        copies). The same process lists the flattened deck (`listing e`): its transistors with an
        offset are the deck's device count (self.deck_devices) that mc_devices is checked against."""
        folder = self.folders[0]
        raw = folder / "op.raw"
        ctl = ["set noaskquit", "set filetype=ascii"] + self.alters(0, self.band0, self.code0, 1.0) + \
              ["reset", f"echo {MC_BEGIN}", "listing e", f"echo {MC_END}",
               "save all", "tran 0.5p 1p", f"write {raw} all", "echo QUAD_RUN_DONE op", "quit", ".endc", ".end"]
        status, cpu = simulate(folder, "op", self.text + "\n".join(ctl) + "\n", self.env, [("op",)])
        with self.cpu_lock:
            self.cpu_s += cpu
            self.batch_cpu["nodeset"] = self.batch_cpu.get("nodeset", 0.0) + cpu
        if status["op"] is not None:
            raise BenchError(f"the nominal operating point failed: {status['op']}")
        self.deck_devices = mc_listing_count((folder / "op.log").read_text(errors="replace"))
        nodes = read_op_raw(raw)
        lines = [".nodeset " + " ".join(f"v({k})={v:.6g}" for k, v in part)
                 for part in (list(nodes.items())[i:i + 20] for i in range(0, len(nodes), 20))]
        self.text = self.text.replace("\n.control\n", "\n* the nominal operating point\n" + "\n".join(lines) + "\n.control\n")
        self.log(f"quadrature: nominal operating point, {len(nodes)} node voltages as .nodeset; "
                 f"{self.deck_devices} transistors with an offset in the flattened deck")

    def op_solution(self, seed, text, tag):
        """One seed's initial transient solution at the preset band and code in a deck text (one
        ngspice process): {node: volts} and the process' CPU seconds. Fails when it fails."""
        folder = self.folders[0]
        raw = folder / f"{tag}.raw"
        ctl = ["set noaskquit", "set filetype=ascii"] + self.alters(seed, self.band0, self.code0, 1.0) + \
              ["reset", "save all", "tran 0.5p 1p", f"write {raw} all", f"echo QUAD_RUN_DONE {tag}", "quit", ".endc", ".end"]
        status, cpu = simulate(folder, tag, text + "\n".join(ctl) + "\n", self.env, [(tag,)])
        if status[tag] is not None:
            raise BenchError(f"operating point {tag}: {status[tag]}")
        return read_op_raw(raw), cpu

    def op_check(self, seeds):
        """The operating point without gmin stepping (the deck's gminsteps=0) against the one with
        ngspice's default gmin stepping, both from the nominal .nodeset, at the preset band and code:
        {seed: (largest |difference| over the circuit's nodes in V, its node, CPU s without, CPU s with)}."""
        with_gmin = self.text.replace(" gminsteps=0\n", "\n", 1)
        if with_gmin == self.text:
            raise BenchError("op_check: the deck holds no gminsteps=0")
        out = {}
        for s in seeds:
            a, ca = self.op_solution(s, self.text, f"op_nogmin_s{s}")
            b, cb = self.op_solution(s, with_gmin, f"op_gmin_s{s}")
            if set(a) != set(b):
                raise BenchError(f"op_check: seed {s}: the two solutions hold different nodes")
            k = max(a, key=lambda n: abs(a[n] - b[n]))
            out[s] = (abs(a[k] - b[k]), k, ca, cb)
        return out

    def halt_check(self, seed):
        """The seed's run (seed_run: free runs halted, the lock run halted at every settling cycle
        and resumed) against one uninterrupted run at the same band, code and first reference edge
        (the parameter tref0 set before the run, one batch process) to the same end, its measured
        period the same reference edges'. Returns (halted figures, uninterrupted figures)."""
        r = self.seed_run(seed, self.delay_nom)
        if r.get("locked") != 1:
            raise BenchError(f"halt_check: seed {seed} did not lock: {r.get('reason')}: {r.get('detail')}")
        tag = f"whole_s{seed}"
        res = self.batch(tag, [(tag, self.alters(seed, r["band"], r["code"], r["tref0"]), r["t_end"], FREE_FROM)])
        w, why = res[tag]
        if w is None:
            raise BenchError(f"halt_check: the uninterrupted run failed: {why}")
        return r, lock_figures(w, self.vdd, r["settle_cycles"])

    def calibrate(self):
        """Nominal runs (no offsets), T_FREE each, their free frequency read as a seed's free run
        reads it (ring_frequency from FREE_FROM): the preset band and code with one reference edge
        after T_FREE (its nominal free frequency f_nom, the delay from the reference source's edge
        to the pulse's centre and to the reference pin's edge), the preset band at CAL_CODES (the
        nominal DAC curve, the seeds' code steps' scale) and the next band at the preset code (the
        band ratio). Fails on a failed run or a curve that does not rise with the code."""
        b0, c0 = self.band0, self.code0
        t_edge = T_FREE + 0.05e-9
        b1 = b0 + 1 if b0 + 1 < 2 ** self.dk.nb else b0 - 1
        codes = sorted(set(min(x, 2 ** self.dk.nd - 1) for x in CAL_CODES) - {c0})
        runs = [("cal_nom", self.alters(0, b0, c0, t_edge), t_edge + CAL_TAIL_S, FREE_FROM),
                ("cal_band", self.alters(0, b1, c0, 1.0), T_FREE, FREE_FROM)] + \
               [(f"cal_c{c}", self.alters(0, b0, c, 1.0), T_FREE, FREE_FROM) for c in codes]
        res = self.batch("cal", runs)
        for tag, (w, why) in res.items():
            if w is None:
                raise BenchError(f"calibration run {tag} failed: {why}")
        vdd = self.vdd
        w = res["cal_nom"][0]
        f = {tag: ring_frequency(res[tag][0], FREE_FROM, T_FREE) for tag in res}
        ref = m.crossings(w["time"], w["v(ref)"], vdd / 2, True, 0.1 * vdd)
        pc = bm._pulse_centres(w["time"], w["v(pulse)"], vdd)
        pc = pc[pc > t_edge]
        if ref.size != 1 or pc.size != 1:
            raise BenchError(f"calibration: {ref.size} reference edges at the pin and {pc.size} pulses, one each expected")
        curve = sorted([(c, f[f"cal_c{c}"]) for c in codes] + [(c0, f["cal_nom"])])
        ratio = (f["cal_nom"] / f["cal_band"]) ** (1 if b1 > b0 else -1)
        if not ratio > 1:
            raise BenchError(f"calibration: band ratio {ratio:g} not above 1")
        self.cal = {"f_nom": f["cal_nom"], "curve": curve, "band0": b0, "band_ratio": ratio,
                    "delay": float(pc[0] - t_edge), "pin_delay": float(ref[0] - t_edge)}
        curve_arrays(self.cal)
        self.log(f"quadrature: calibration at band {b0} code {c0}: {f['cal_nom'] / 1e9:.5f} GHz ({FREE_FROM * 1e9:g} to "
                 f"{T_FREE * 1e9:g} ns); DAC curve {', '.join(f'{c} {x / 1e9:.4f}' for c, x in curve)} GHz; band ratio "
                 f"{ratio:.4f}; pulse centre {self.cal['delay'] * 1e12:.1f} ps and reference pin "
                 f"{self.cal['pin_delay'] * 1e12:.1f} ps after the source edge")
        return self.cal

    def nominal(self):
        """The nominal lock run (seed 0, seed_flow aimed at stage 0's crossing, up to
        NOMINAL_SETTLE_MAX settling cycles): its settled delay (self.delay_nom) is every seed's aim.
        Returns its record; fails when it does not lock."""
        r = self.seed_run(0, None, NOMINAL_SETTLE_MAX, prefix="nominal_")
        if r.get("locked") != 1:
            raise BenchError(f"the nominal lock run failed ({r.get('reason')}): {r.get('detail')}; no settled delay "
                             "to aim the seeds at")
        self.delay_nom = settled_delay(r)
        self.log(f"quadrature: nominal lock run: settled after {r['settle_cycles']} cycles, delay "
                 f"{self.delay_nom * 1e12:.2f} ps from the reference pin's edge to clk_i")
        return r

    def seed_run(self, seed, delay, settle_max=N_SETTLE_MAX, prefix=""):
        """One seed in one ngspice process (NgPipe, seed_flow). Returns its record: locked 1 and its
        figures, or locked 0 with its reason (one of REASONS) and the detail; the part costs go to
        self.part_cpu (prefix + op, free, lock, failed), the seed's own to its record (cpu_s)."""
        rec = {"seed": seed}
        folder = self.free_folders.get()
        try:
            with NgPipe(folder, self.env, self.text) as ng:
                sim = PipeSim(self, ng, seed, settle_max, prefix)
                try:
                    seed_flow(sim, self.cal, self.band0, self.code0, N_RATIO * self.fref, self.t_ref,
                              self.dk.nb, self.dk.nd, delay, settle_max, rec, self.max_free_runs)
                except (BenchError, m.MeasureError) as err:
                    self.add_cpu(prefix + "failed", ng.take_cpu())
                    rec |= {"locked": 0, "reason": failure_reason(err), "detail": str(err),
                            "free_runs": len(rec.get("free", []))}
                rec["cpu_s"] = ng.cpu_mark
        except (BenchError, m.MeasureError, OSError) as err:
            rec |= {"locked": 0, "reason": RUN_FAILED, "detail": f"ngspice process: {err}"}
        finally:
            self.free_folders.put(folder)
        return rec

    def add_cpu(self, part, sec):
        with self.cpu_lock:
            self.part_cpu[part] = self.part_cpu.get(part, 0.0) + sec

    def split_cpu(self, part, ng):
        """The CPU time of the process since the last reading, split into the operating point
        (ngspice's own total analysis time less its transient time, rusage) and the run."""
        cpu = ng.take_cpu()
        op = min(max(ng.op_seconds(), 0.0), cpu)
        self.add_cpu(part.replace("free", "op").replace("lock", "op"), op)
        self.add_cpu(part, cpu - op)

    def ref_pulse(self, tref0):
        """The reference source's pulse vector (alter) with its first edge at tref0, as bench_deck
        writes it with the parameter tref0."""
        hi = self.t_ref / 2 - bm.REF_EDGE
        return [0.0, self.vdd, tref0, bm.REF_EDGE, bm.REF_EDGE, hi, self.t_ref]

    def bk_pulse(self, tref0):
        """The breakpoint source's pulse vector (bench_deck's breakpoint_source) at tref0, or None."""
        if not self.breaks_ps:
            return None
        b0, b1 = self.breaks_ps
        return [0.0, 1e-3, tref0 + b0 * 1e-12, 1e-12, 1e-12, (b1 - b0 - 1) * 1e-12, self.t_ref]

    def seeds_runs(self, seeds):
        """Every seed's run aimed at the nominal's settled delay, one ngspice process at a time
        (QUAD_JOBS side by side in design runs). Returns {seed: record}."""
        if self.delay_nom is None:
            raise BenchError("the seeds need the nominal lock run's settled delay first")
        out = {}
        run = lambda s: self.seed_run(s, self.delay_nom)  # noqa: E731
        if self.jobs == 1:
            for s in seeds:
                out[s] = run(s)
                self.log(f"quadrature: seed {s}: {_one_line(out[s])}")
            return out
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(self.jobs) as pool:
            for s, r in zip(seeds, pool.map(run, seeds)):
                out[s] = r
                self.log(f"quadrature: seed {s}: {_one_line(r)}")
        return out

    def free_check(self, seeds):
        """A design run: free runs of FREECHECK_S at the preset band and code from the steady start
        for seed 0 and `seeds`: each one's free frequency as a seed's free run reads it (FREE_FROM
        to T_FREE) against the one from FREECHECK_LATE_S to the end, and the ring's period in 0.5 ns
        windows. Returns {seed: (read error in %, [window periods in ps])}."""
        everyone = [0] + [s for s in seeds if s != 0]
        runs = [(f"fc_s{s}", self.alters(s, self.band0, self.code0, 1.0), FREECHECK_S, 0.0) for s in everyone]
        res = self.batch("freecheck", runs)
        out = {}
        for s in everyone:
            w, why = res[f"fc_s{s}"]
            if w is None:
                out[s] = (None, why)
                continue
            f_read = ring_frequency(w, FREE_FROM, T_FREE)
            f_late = ring_frequency(w, FREECHECK_LATE_S, FREECHECK_S)
            c = m.crossings(w["time"], w["v(p0)"] - w["v(n0)"], 0.0, True, 0.02)
            win = []
            for a in np.arange(0.0, FREECHECK_S, 0.5e-9):
                cc = c[(c >= a) & (c < a + 0.5e-9)]
                win.append(float(np.mean(np.diff(cc))) * 1e12 if cc.size > 1 else float("nan"))
            out[s] = (100 * (f_read / f_late - 1), win)
        return out


def code_scan(bench, spec):
    """A design run: free runs as a seed's (T_FREE from the steady start, read from FREE_FROM) of
    chosen seeds at chosen bands and codes, spec "SEED:BAND:FIRST-LAST,..." (QUAD_SCAN). Returns
    {(seed, band, code): free frequency in Hz, or the failure's reason}."""
    runs = []
    for part in spec.split(","):
        s, b, span = part.split(":")
        lo, hi = (int(x) for x in span.split("-"))
        runs += [(int(s), int(b), c) for c in range(lo, hi + 1)]
    res = bench.batch("scan", [(f"scan_s{s}_b{b}_c{c}", bench.alters(s, b, c, 1.0), T_FREE, FREE_FROM) for s, b, c in runs])
    out = {}
    for s, b, c in runs:
        w, why = res[f"scan_s{s}_b{b}_c{c}"]
        out[(s, b, c)] = ring_frequency(w, FREE_FROM, T_FREE) if w is not None else why
    return out


def _one_line(r):
    if r.get("locked") != 1:
        at = f" (band {r['band']}, code {r['code']})" if "code" in r else ""
        return f"failed, {r.get('reason')}{at}: {r.get('detail')}"
    return (f"band {r['band']} code {r['code']} ({r['free_runs']} free runs, {r['f_err_pct']:+.3f} %), settled after "
            f"{r['settle_cycles']} cycles, phase {r['phase_pp_pct']:.2f} % p-p, spacing {r['spacing_err_ps']:.3f} ps, "
            f"duty {r['duty_err_pct']:.3f} %, {r.get('cpu_s', 0.0):.0f} CPU s")


HALT_MESSAGES = ("doAnalyses: Too many iterations without convergence",)


class NgPipe:
    """One ngspice process in pipe mode (ngspice -p) over the runs of one seed, driven command by
    command: the deck sourced once; each run its alterparam lines, reset, the saved vectors and a
    transient that halts (stop when time > T) where the bench reads it; a halted run is left for the
    next run's reset (a free run off the target) or has its reference source altered and is resumed
    to its next halt (halt_at), as often as the bench reads it. Every command's output is checked: a
    failed operating point, 'Timestep too small', an aborted analysis, an error line, a halt that
    did not come or a process that ended fails the run (RunFailed). The CPU time of the process is
    read from /proc between parts (take_cpu)."""

    TOKEN = "QUAD_PIPE_DONE"
    BAD = re.compile(r"(?i)timestep too small|aborted|op failed|^\s*error\b|fatal|no such vector|"
                     r"without convergence|can't find|not found")

    def __init__(self, folder, env, deck_text):
        self.folder = Path(folder)
        self.deck = self.folder / "seed.sp"
        body = deck_text.rstrip()
        if body.endswith(".control"):
            body = body[:-len(".control")]
        self.deck.write_text(body.rstrip() + "\n.end\n")
        self.log = open(self.folder / "seed.log", "a")
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.n = 0
        self.cpu_mark = 0.0
        self.cmd(f"source {self.deck.name}")
        self.cmd("set noaskquit\nset wr_singlescale\nset wr_vecnames\noption numdgt=12")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def cmd(self, text, allow=()):
        """Send command lines and read the output up to an echoed token; fails on a bad line."""
        self.n += 1
        tok = f"{self.TOKEN}_{self.n}"
        try:
            self.proc.stdin.write(text + f"\necho {tok}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as err:
            raise RunFailed(f"ngspice ended before the command {text.splitlines()[0]!r}: {err}") from None
        lines = []
        while True:
            ln = self.proc.stdout.readline()
            if not ln:
                self.log.write("".join(lines))
                raise RunFailed(f"ngspice ended during {text.splitlines()[0]!r} (see seed.log)")
            if ln.strip() == tok:
                break
            lines.append(ln)
        out = "".join(lines)
        self.log.write(out)
        self.log.flush()
        bad = [ln for ln in lines if self.BAD.search(ln) and not any(a in ln for a in allow)]
        if bad:
            raise RunFailed(f"ngspice: {bad[0].strip()} (in {text.splitlines()[0]!r}; seed.log)")
        return out

    def setup(self, alters, saves):
        """A run's parameters, a reset (the deck re-read with them) and the vectors to save."""
        self.cmd("destroy all\ndelete all\n" + "\n".join(alters) + "\nreset\nsave " + " ".join(saves))

    def _tran(self, step, t_stop, t_save):
        return f"tran {step * 1e12:.4f}p {t_stop * 1e12:.2f}p {t_save * 1e12:.2f}p {step * 1e12:.4f}p"

    def tran(self, step, t_stop, t_save):
        """A whole transient to t_stop (saving from t_save); fails when it ends early."""
        self.t_stop = t_stop
        self.cmd(self._tran(step, t_stop, t_save))
        self.check_end()

    def tran_halted(self, step, t_stop, t_save, t_halt):
        """Start a transient to t_stop (saving from t_save) that halts past t_halt; returns the
        time reached. Fails when the operating point fails or the halt does not come."""
        # the halt prints "condition met" and then doAnalyses' message for the paused analysis, which
        # reads "pause requested" or, on some halts, "Too many iterations without convergence"; the
        # run resumes from it to the same waveforms as an uninterrupted run (docs/notes/quadrature-bench.md)
        out = self.cmd(f"stop when time > {t_halt:.6e}\n" + self._tran(step, t_stop, t_save), allow=HALT_MESSAGES)
        if "condition met" not in out:
            raise RunFailed(f"the transient did not halt at {t_halt:g} s (seed.log)")
        self.t_stop = t_stop
        return self.now()

    def check_end(self):
        t = self.now()
        if t < self.t_stop * 0.999:
            raise RunFailed(f"the transient ended at {t:g} s, before {self.t_stop:g} s")

    def op_seconds(self):
        """ngspice's total analysis time less its transient analysis time for the last run (s):
        the operating point's part."""
        out = self.cmd("rusage time\nrusage trantime")
        tot = re.search(r"(?i)total analysis time[^=]*=\s*([-+0-9.eE]+)", out)
        tr = re.search(r"(?i)transient analysis time[^=]*=\s*([-+0-9.eE]+)", out)
        if not (tot and tr):
            raise BenchError(f"ngspice's rusage gave no analysis times: {out[-300:]!r}")
        return float(tot.group(1)) - float(tr.group(1))

    def halt_at(self, t_halt):
        """Resume a halted transient until it halts again past t_halt; returns the time reached.
        Fails when the halt does not come (the run ended, or stopped on an error)."""
        out = self.cmd(f"delete all\nstop when time > {t_halt:.6e}\nresume", allow=HALT_MESSAGES)
        if "condition met" not in out:
            raise RunFailed(f"the resumed transient did not halt at {t_halt:g} s (seed.log)")
        return self.now()

    def resume_to_end(self):
        self.cmd("delete all\nresume")
        self.check_end()

    def now(self):
        out = self.cmd("print time[length(time)-1]")
        mt = re.search(r"=\s*([-+0-9.eE]+)", out)
        if not mt:
            raise BenchError(f"no time read from ngspice: {out[-200:]!r}")
        return float(mt.group(1))

    def waves(self, tag, vectors):
        path = self.folder / f"{tag}.txt"
        if path.exists():
            path.unlink()
        self.cmd(f"wrdata {path.name} {' '.join(vectors)}")
        return m.read_wrdata(path)

    def alter_reference(self, ref, bk=None):
        vec = lambda v: "[ " + " ".join(f"{x:.9e}" for x in v) + " ]"  # noqa: E731
        lines = [f"alter @vref[pulse] = {vec(ref)}"]
        if bk is not None:
            lines.append(f"alter @vbk[pulse] = {vec(bk)}")
        self.cmd("\n".join(lines))

    def take_cpu(self):
        """CPU seconds of the process since the last call."""
        try:
            f = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
            now = (int(f[11]) + int(f[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            now = self.cpu_mark
        d, self.cpu_mark = now - self.cpu_mark, now
        return d

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.proc.stdout.read()
        except (OSError, ValueError):
            pass
        self.proc.wait()
        self.log.close()


def read_op_raw(path):
    """{node: volts} of the circuit nodes at the first point of an ngspice ascii raw file (an
    operating point, or a transient's initial solution): the voltage vectors, without device-internal nodes (names holding '#') and branch currents. Fails
    on a file that is missing, holds no point, or a value that is not a number."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no operating-point file {path}")
    lines = path.read_text().splitlines()
    try:
        nv = int(next(ln.split(":")[1] for ln in lines if ln.startswith("No. Variables:")))
        k_var = lines.index("Variables:")
        k_val = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice ascii raw file") from None
    names = [lines[k_var + 1 + i].split() for i in range(nv)]
    vals = " ".join(lines[k_val + 1:]).split()
    if len(vals) < nv + 1:
        raise BenchError(f"{path}: {len(vals)} values for {nv} variables")
    out = {}
    for (idx, name, kind), v in zip(names, vals[1:nv + 1]):
        if kind != "voltage" or "#" in name or name.lower().startswith("i("):
            continue
        x = float(v.split(",")[0])
        if not math.isfinite(x):
            raise BenchError(f"{path}: {name} = {v}")
        nm = name[2:-1] if name.lower().startswith("v(") else name
        out[nm.lower()] = x
    if not out:
        raise BenchError(f"{path}: no node voltages")
    return out


def lock_figures(w, vdd, n):
    """edge_figures of a lock run's waveforms w (time, v(ref), v(clk_i) .. v(clk_qb)), the measured
    period from reference edge n; fails unless the pin holds n + 2 reference edges."""
    t = w["time"]
    ref = m.crossings(t, w["v(ref)"], vdd / 2, True, 0.1 * vdd)
    if ref.size != n + 2:
        raise BenchError(f"{ref.size} reference edges at the pin, {n + 2} expected")
    rise = {o: m.crossings(t, w[f"v({o})"], vdd / 2, True, 0.1 * vdd) for o in OUTPUTS}
    fall = {o: m.crossings(t, w[f"v({o})"], vdd / 2, False, 0.1 * vdd) for o in OUTPUTS}
    return edge_figures(ref, rise, fall, n)


# ---------------------------------------------------------------- main

# the sensitivity run's groups: a regular expression on the mismatch copy's instance path and device
# (ring.mismatch_deck: e.g. xclk_q_xin.n1an, xr_xc2.n..., xr_xdac.n0, xr_xrep.nrt)
GROUPS = {"buffers": r"^xclk_", "ring_cells": r"^xr_xc\d", "bias": r"^xr_x(dac|rep)",
          "buffer_stage1": r"^xclk_\w+_xin\.n1"}
SENS_SEEDS = 4


def measure_seeds(bench, seeds, base=None):
    """The nominal .nodeset, the calibration and the nominal lock run, then the seeds aimed at its
    settled delay. Returns {seed: record}, seed 0 the nominal's. base: a Bench of the same deck
    already calibrated (the sensitivity run's later groups: the deck, its .nodeset, the calibration
    and the nominal's delay are the same; seed 0 is not rerun)."""
    if base is None:
        bench.nodeset()
        bench.calibrate()
        nominal = {0: bench.nominal()}
    else:
        bench.text, bench.cal, bench.delay_nom = base.text, base.cal, base.delay_nom
        nominal = {}
    return nominal | bench.seeds_runs([s for s in seeds if s != 0])


def verdicts(results, seeds):
    """{seed: figures or None} for summarise: a seed that did not lock (or has no record) is None."""
    return {s: (results[s] if isinstance(results.get(s), dict) and results[s].get("locked") == 1 else None)
            for s in seeds}


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def show_costs(bench, seeds, show=show):
    """The run's CPU time by part (core-minutes on one core): the nominal .nodeset and the
    calibration (their own processes), the nominal lock run's operating points, free runs and
    lock run, then the seeds' (and the runs of failed seeds past their last whole part); the
    seeds' mean and the corner's cost for SEEDS seeds from them (cpu_minutes_est_32)."""
    for name, sec in bench.batch_cpu.items():
        show(f"cpu_minutes_{name}", sec / 60)
    for part in ("op", "free", "lock", "failed"):
        show(f"cpu_minutes_nominal_{part}", bench.part_cpu.get(f"nominal_{part}", 0.0) / 60)
    for part in ("op", "free", "lock", "failed"):
        show(f"cpu_minutes_{part}", bench.part_cpu.get(part, 0.0) / 60)
    fixed = sum(bench.batch_cpu.values()) + sum(v for k, v in bench.part_cpu.items() if k.startswith("nominal_"))
    per_seed = sum(v for k, v in bench.part_cpu.items() if not k.startswith("nominal_")) / max(1, len(seeds))
    show("cpu_minutes_fixed", fixed / 60)
    show("cpu_minutes_seed_mean", per_seed / 60)
    show(f"cpu_minutes_est_{SEEDS}", (fixed + SEEDS * per_seed) / 60)


def report(results, seeds, show=show, log=print):
    """Print every seed's figures and the summary (name = value); returns (summary, failed): failed
    when any seed of `seeds` did not lock, or the nominal seed 0 did not lock. The rows' own names
    (spacing_err_ps, duty_err_pct and their _seed, _mean, _sigma) only when every seed locked; with
    a failed seed the same figures over the locked seeds only as spacing_err_locked_ps and
    duty_err_locked_pct. Each failed seed's reason (one of REASONS) counted by name
    (failed_no_band, failed_pulling_in, failed_slipping, failed_run) and logged with its detail."""
    nominal = results.get(0)
    nominal_ok = isinstance(nominal, dict) and nominal.get("locked") == 1
    show("nominal_locked", int(nominal_ok))
    if nominal_ok:
        show("nominal_settle_cycles", nominal["settle_cycles"])
        show("nominal_phase_pp_pct", nominal["phase_pp_pct"])
        show("nominal_spacing_err_ps", nominal["spacing_err_ps"])
        show("nominal_duty_err_pct", nominal["duty_err_pct"])
    else:
        why = f"{nominal.get('reason')}: {nominal.get('detail')}" if isinstance(nominal, dict) else "no result"
        log(f"quadrature: the nominal lock run failed: {why}")
    reasons = {r: 0 for r in REASONS}
    for s in seeds:
        r = results.get(s)
        if not isinstance(r, dict):
            r = {"locked": 0, "reason": RUN_FAILED, "detail": "no result"}
        ok = r.get("locked") == 1
        show(f"seed{s:02d}_locked", int(ok))
        if "free_runs" in r:
            show(f"seed{s:02d}_free_runs", r["free_runs"])
        if ok:
            show(f"seed{s:02d}_settle_cycles", r["settle_cycles"])
            show(f"seed{s:02d}_phase_pp_pct", r["phase_pp_pct"])
            show(f"seed{s:02d}_spacing_err_ps", r["spacing_err_ps"])
            show(f"seed{s:02d}_duty_err_pct", r["duty_err_pct"])
        else:
            reason = r.get("reason") if r.get("reason") in REASONS else RUN_FAILED
            reasons[reason] += 1
            show(f"seed{s:02d}_failed", 1)
            at = f" at band {r['band']}, code {r['code']}" if "code" in r else ""
            log(f"quadrature: seed {s} failed ({reason}){at}: {r.get('detail')}")
        if "cpu_s" in r:
            show(f"seed{s:02d}_cpu_s", float(r["cpu_s"]))
    v = verdicts(results, seeds)
    good = [s for s in seeds if v[s] is not None]
    for reason in REASONS:
        show(REASON_NAMES[reason], reasons[reason])
    show("locked_seeds", len(good))
    show("failed_seeds", len(seeds) - len(good))
    all_ok = nominal_ok and bool(seeds) and len(good) == len(seeds)
    if good:
        summary = summarise(v, seeds)
        names = ({"spacing_err_ps": "spacing_err_ps", "duty_err_pct": "duty_err_pct"} if all_ok else
                 {"spacing_err_ps": "spacing_err_locked_ps", "duty_err_pct": "duty_err_locked_pct"})
        for key, name in names.items():
            show(name, summary[key])
            show(f"{name}_seed", summary[f"{key}_seed"])
            show(f"{name}_mean", summary[f"{key}_mean"])
            show(f"{name}_sigma", summary[f"{key}_sigma"])
        show("spacing_err_cycle_ps_max", max(v[s]["spacing_err_cycle_ps"] for s in good))
        show("duty_err_cycle_pct_max", max(v[s]["duty_err_cycle_pct"] for s in good))
        show("phase_pp_pct_max", max(v[s]["phase_pp_pct"] for s in good))
        show("settle_cycles_max", max(v[s]["settle_cycles"] for s in good))
    else:
        summary = {"failed_seeds": len(seeds), "failed": list(seeds), "ok": False}
        log("quadrature: no seed locked: no spacing or duty figure")
    if not all_ok:
        log("quadrature: not every seed locked: the rows' figures (spacing_err_ps, duty_err_pct) are not printed")
    summary["reasons"] = reasons
    return summary, not all_ok


def main(argv):
    start = time.time()
    mode = "bench"
    if argv and argv[0] in ("sensitivity", "opcheck", "freecheck", "codescan"):
        mode, argv = argv[0], argv[1:]
    sys.argv = [sys.argv[0]] + argv
    signoff = bool(os.environ.get("SIGNOFF_DIR"))
    if signoff and mode != "bench":
        raise BenchError(f"the {mode} run is a design run, not a sign-off one")
    if not signoff:
        os.environ["RING_TAG"] = {"bench": "_quadrature", "sensitivity": "_quadrature_sens", "opcheck": "_quadrature_op",
                                  "freecheck": "_quadrature_free", "codescan": "_quadrature_scan"}[mode]
    run, corner, temp, header, netlist, vdd, fref, env = ring.corner_setup()
    if corner not in loop.PRESETS:
        raise BenchError(f"no preset for corner {corner}")
    preset = loop.PRESETS[corner]
    sigma = sigma_2fin()
    jobs = 1 if signoff else int(os.environ.get("QUAD_JOBS", "1"))
    record = {"corner": corner, "temp": temp, "vdd": vdd, "fref": fref, "sigma_vt_2fin": sigma,
              "preset": preset, "mode": mode, "n_settle_min": N_SETTLE_MIN, "n_settle_max": N_SETTLE_MAX,
              "t_free": T_FREE, "free_from": FREE_FROM, "free_tol_pct": FREE_TOL_PCT}
    n = SEEDS if signoff else int(os.environ.get("QUAD_SEEDS", str(SEEDS)))
    max_step = step_cap_ps(corner, signoff)
    breaks = PROCESS_STEP.get(corner, {}).get("breaks_ps")
    record["max_step_ps"], record["breaks_ps"] = max_step, breaks
    log = lambda s: print(s, file=sys.stderr, flush=True)  # noqa: E731
    failed = False
    seeds = []
    if mode == "bench":
        seeds = list(range(1, n + 1))
        if not signoff and os.environ.get("QUAD_SEED_LIST"):     # a design run of chosen seeds
            seeds = [int(x) for x in os.environ["QUAD_SEED_LIST"].split(",") if x]
            n = len(seeds)
        bench = Bench(run / "quadrature", header, netlist, vdd, fref, env, preset, sigma, jobs=jobs, log=log,
                      max_step_ps=max_step, breaks_ps=breaks)
        # QUAD_MAX_FREE_RUNS: more free runs a seed (design runs only: what the cap of four costs)
        if not signoff and os.environ.get("QUAD_MAX_FREE_RUNS"):
            bench.max_free_runs = int(os.environ["QUAD_MAX_FREE_RUNS"])
        show("sigma_vt_2fin_mv", sigma * 1e3)
        show("seeds", n)
        show("free_runs_limit", bench.max_free_runs)
        show("seed_first", seeds[0] if seeds else 0)
        show("seed_last", seeds[-1] if seeds else 0)
        show("settle_pct", SETTLE_PCT)
        show("settle_cycles_min", N_SETTLE_MIN)
        show("settle_cycles_limit", N_SETTLE_MAX)
        show("free_tol_pct", FREE_TOL_PCT)
        bench.nodeset()
        mc = sum(1 for x in bench.sigmas if x > 0)
        show("mc_devices", mc)
        show("mc_deck_devices", bench.deck_devices)
        check_mc_devices(mc, bench.deck_devices, len(bench.sigmas))
        bench.calibrate()
        results = {0: bench.nominal()}
        show("nominal_delay_settled_ps", bench.delay_nom * 1e12)
        results |= bench.seeds_runs(seeds)
        record |= {"calibration": bench.cal, "delay_nom": bench.delay_nom,
                   "results": {str(s): r for s, r in results.items()},
                   "batch_cpu_s": bench.batch_cpu, "part_cpu_s": bench.part_cpu}
        (run / f"{BENCH}.json").write_text(json.dumps(record, indent=1, default=float))
        summary, failed = report(results, seeds, log=log)
        record["summary"] = summary
        show_costs(bench, seeds)
    elif mode == "freecheck":
        seeds = list(range(1, int(os.environ.get("QUAD_SENS_SEEDS", "2")) + 1))
        bench = Bench(run / "freecheck", header, netlist, vdd, fref, env, preset, sigma, jobs=jobs, log=log,
                      max_step_ps=max_step, breaks_ps=breaks)
        bench.nodeset()
        res = bench.free_check(seeds)
        record["free_check"] = {str(s): list(v) for s, v in res.items()}
        for s, (err, win) in res.items():
            if err is None:
                failed = True
                log(f"quadrature: free check seed {s} failed: {win}")
                continue
            show(f"seed{s:02d}_free_read_err_pct", err)
            log(f"quadrature: seed {s}: periods in 0.5 ns windows (ps) {', '.join(f'{x:.3f}' for x in win)}")
    elif mode == "codescan":
        bench = Bench(run / "codescan", header, netlist, vdd, fref, env, preset, sigma, jobs=jobs, log=log,
                      max_step_ps=max_step, breaks_ps=breaks)
        bench.nodeset()
        res = code_scan(bench, os.environ.get("QUAD_SCAN", ""))
        record["code_scan"] = {f"{s}:{b}:{c}": v for (s, b, c), v in res.items()}
        for (s, b, c), v in res.items():
            if isinstance(v, float):
                show(f"seed{s:02d}_b{b}_c{c}_err_pct", 100 * (v / (N_RATIO * fref) - 1))
            else:
                failed = True
                log(f"quadrature: scan seed {s} band {b} code {c} failed: {v}")
    elif mode == "opcheck":
        seeds = [int(x) for x in os.environ.get("QUAD_OPCHECK_SEEDS", "0,1,2").split(",") if x]
        bench = Bench(run / "opcheck", header, netlist, vdd, fref, env, preset, sigma, jobs=jobs, log=log,
                      max_step_ps=max_step, breaks_ps=breaks)
        bench.nodeset()
        res = bench.op_check(seeds)
        record["op_check"] = {str(s): list(v) for s, v in res.items()}
        for s, (dv, node, c0, c1) in res.items():
            show(f"seed{s:02d}_op_max_dv_uv", dv * 1e6)
            log(f"quadrature: seed {s}: largest difference at {node}; CPU {c0:.2f} s without gmin stepping, {c1:.2f} s with")
            show(f"seed{s:02d}_op_cpu_s_nogmin", c0)
            show(f"seed{s:02d}_op_cpu_s_gmin", c1)
        bench.calibrate()
        bench.nominal()
        record["halt_check"] = {}
        for s in [int(x) for x in os.environ.get("QUAD_HALTCHECK_SEEDS", "3").split(",") if x]:
            a, b = bench.halt_check(s)
            record["halt_check"][str(s)] = [a, b]
            for key in ("spacing_err_ps", "duty_err_pct", "phase_pp_pct"):
                show(f"seed{s:02d}_halted_{key}", a[key])
                show(f"seed{s:02d}_whole_{key}", b[key])
            show(f"seed{s:02d}_halt_max_delay_diff_ps", max(abs(x - y) for x, y in zip(a["delays_ps"], b["delays_ps"])))
    else:
        k = int(os.environ.get("QUAD_SENS_SEEDS", str(SENS_SEEDS)))
        seeds = list(range(1, k + 1))
        groups = os.environ.get("QUAD_GROUPS", ",".join(GROUPS)).split(",")
        base = None
        for g in groups:
            bench = Bench(run / f"sens_{g}", header, netlist, vdd, fref, env, preset, sigma, only=GROUPS[g],
                          jobs=jobs, log=log, max_step_ps=max_step,
                          breaks_ps=breaks)
            results = measure_seeds(bench, seeds, base)
            base = base or bench
            record[g] = {str(s): r for s, r in results.items()}
            show(f"{g}_devices", sum(1 for x in bench.sigmas if x > 0))
            ok = verdicts(results, seeds)
            for s in seeds:
                if ok[s] is None:
                    failed = True
                    log(f"quadrature: group {g} seed {s} failed ({results[s].get('reason')}): {results[s].get('detail')}")
                    continue
                show(f"{g}_seed{s}_spacing_err_ps", ok[s]["spacing_err_ps"])
                show(f"{g}_seed{s}_duty_err_pct", ok[s]["duty_err_pct"])
            vals = [ok[s] for s in seeds if ok[s] is not None]
            if vals:
                for key in ("spacing_err_ps", "duty_err_pct"):
                    show(f"{g}_{key}_max", max(v[key] for v in vals))
                    show(f"{g}_{key}_rms", float(np.sqrt(np.mean([v[key] ** 2 for v in vals]))))
    cpu = cpu_cost.cpu_minutes()
    show("sim_minutes", (time.time() - start) / 60)
    if mode == "bench":
        show("cpu_minutes_per_seed", cpu / (len(seeds) + 1))   # the nominal seed counted as one
    print(cpu_cost.cost_line(), flush=True)
    record["cpu_minutes"] = cpu
    suffix = {"bench": "", "sensitivity": "_sensitivity", "opcheck": "_opcheck", "freecheck": "_freecheck",
              "codescan": "_codescan"}[mode]
    (run / f"{BENCH}{suffix}.json").write_text(json.dumps(record, indent=1, default=float))
    if failed:
        print("quadrature bench failed: a seed did not lock (see above)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ring.BenchError, bm.BenchError, sm.StepModelError, m.MeasureError,
            FileNotFoundError, KeyError, ValueError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
