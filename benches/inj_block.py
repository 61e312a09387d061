#!/usr/bin/env python3
"""The injection block's bench: the ring (ring_osc with its switch), pulse_gen and the detectors as
ilcm_analog places them, judged at each corner and temperature: the pulse's share of the ring's
period, the pull of one pulse on each side (beta early / late), clk_bb's place about the pulse's
centre, and the detector's null on the trim with its margin to each end in sigma of the detector's
offset. The successor of the pulse-share bench's judgement (benches/pulse_share.py, whose
measurements it uses) and of the injection deck's null (benches/blocks/injection.sp).

What the product is, read from the netlists (nothing about it is fixed here):
  the trim width NT (pulse_gen's ports tr{NT-1}..tr0, MSB first; mid code 2^(NT-1)), pulse_gen's
  ports (other inputs, such as the ring's tail bias vbn, are recorded in the ring and replayed),
  ilcm_analog's ring, pulse_gen and detector lines (bbpd on clk_bb, bbpd_dummy), the stage each
  detector reads and whether its inputs are crossed, and ring_osc's injected stage (its inj_switch
  on the pulse). The deck writes ilcm_analog's own lines with vss at 0, pulse_gen's vdd on its own
  source (vpg) and its reference from the bench's driver.
Runs (one ngspice process at a time, one core; folders build/inj_block/CORNER_TEMPc/...):
  free   the ring with ref held (no pulse) from its balanced operating point with a 0.6 fC kick, to
         past the replayed cycle: T0 over the 16 periods centred on the replayed cycle's pulse (the
         ring's bias still creeps after start-up, so the period at 10 ns is not the one the lock
         meets; both are printed), f_free, fref = 1/(16 T0).
  delay  pulse_gen alone with its loads (switch gate, detector clocks on fixed stage levels): the
         delay from the reference source's edge to the pulse's centre, to place the first pulse.
  r0 rp rm  three locked runs at the injection null (fref = f_free / 16 at the replayed cycle), the
         first pulse placed 10 ps after a free-running crossing in e's terms, from pulse M1 on every
         reference edge DSTEP later (rp) or earlier (rm) (one PWL source with 18 ps edges); e_k, beta = 1 - de(M1+1)/de(M1) and the
         settled check (e over pulses M1-3..M1-1 of r0 within 1 ps) as the pulse-share bench. At
         pulse M1-1 of r0: the pulse's width at vdd/2 and share of T0, clk_bb's rise minus the
         pulse's centre, pulse_gen's supply current; r0 records every ring node (and pulse_gen's
         analog inputs) about that cycle, the replayed cycle.
  replay the recording drives ideal sources on the ring's nodes, read by every detector on clk_bb
         from a real pulse_gen (trim code c) whose pulse drives a real inj_switch on the recorded
         injected stage: the loads of the locked run. The recording is moved by a shift s (s > 0:
         the ring later); the early/late detector's output 0.2 ns after the recorded clk_bb rise is
         its decision. Which detector is the early/late one: the one whose stage crosses nearest to
         clk_bb's rise in the recording (the other, the crossing-sense one, must be at least T0/8
         from its own nearest crossing). A bisection over s (+-T0/4, halved to under 0.1 ps) finds
         the flip: e_off(c), the detector's null minus the injection's null, in ps of ring timing.
Null code: e_off at codes 0, mid and 2^NT - 1, a least-squares line through the three, its zero
  the null code (fractional); the mid code's residual from the line is printed; then one replay at
  s = 0 at a code on each side of the null (floor - 1 and ceil + 1, inside the trim) must decide
  oppositely, which confirms the null with the real detector. Cost: 3 bisections of 2 + ~11 runs
  and 2 runs, each 0.8 ns of pulse_gen and the detectors (printed: null_cpu_minutes).
Margin: a detector offset d moves every e_off(c) by d; the trim re-nulls it until the null reaches
  an end, so the margin to code 0 is -sgn x e_off(0) / sigma and to the top code sgn x e_off(top) /
  sigma (sgn the sign of the line's slope): positive inside, in sigma of the detector's offset
  (--sigma-ps, or offset_sigma_ps_sK of the detector bench's log for the early/late detector's stage
  K with --sigma-log; default 3 ps, the cap on the specification's side).
Verdict per condition: FAIL when a figure cannot be measured (a missing edge, an aborted or short
  run, a garbled file, an unsettled lock, no flip, an unconfirmed null) or when the null lies outside
  the trim; the script exits 1 when any condition failed. Aims, printed beside the verdict (not the
  specification's rows, and not in the verdict): share 15 to 20 %, beta early and late each at least
  0.25 (aim 0.35), margin at least 3 sigma to each end.
Operating point: every deck runs `op` before `tran`: with the ring-tracking pulse_gen the
  transient's own operating point failed (gmin and source stepping, tt -20 C free run, tt 25 C
  locked run) where the deck's op solved by source stepping; from it the transient's converges.
  The replay's recorded nodes are independent PWL sources, which source stepping scales with the
  supplies (with a filesource code model, which it does not scale, the op failed at tt -20 C). Where
  a replay's op still fails alone (tt -20 C: source stepping, "trouble with node ref") while its
  transient's own op solves, that replay is run again without the op (printed:
  replay_op_fallbacks); its transient must then solve and pass the log check. The replay's
  nodesets are on the StrongARM's latch nodes (xp, xn) only: with the other detector nodes too its
  op failed at tt and ss -20 C (at ss -20 C the transient's own op too), and the replay keeps
  ngspice's gmin stepping (with source stepping alone a replay at ss -20 C failed both).
Band and DAC code: tt band 27, ss band 8, ff band 60, DAC 512 (the pulse-share bench's); the trim in
  the locked runs at its mid code. Schematic; the other taps on the ring (d2s_buf, div2, dcd) as
  1.5 fF a side on every stage; the XOR on the detectors' outputs is not in the deck.

usage: python3 benches/inj_block.py [--corners tt ss ff] [--temps -20 105 nominal] [--m1 10]
         [--sigma-ps 3 | --sigma-log LOG] [--out build/inj_block] [--reuse-locked]
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import bbpd_stage as bs  # noqa: E402
import cpu_cost  # noqa: E402
import netlist as nl  # noqa: E402
import pulse_share as ps  # noqa: E402
from measure import MeasureError  # noqa: E402

TS = 10e-9
DSTEP = 10e-12
TSTEP = "2p"
SPREAD_MAX_PS = 1.0
DCODE = 512
BANDS = {"tt": 27, "ss": 8, "ff": 60}
NOMINAL_TEMP = {"tt": 25, "ss": 105, "ff": -20}
SIGMA_DEFAULT_PS = 3.0
AIM_SHARE = (15.0, 20.0)
AIM_BETA_MIN = 0.25
AIM_BETA = 0.35
AIM_MARGIN_SIGMA = 3.0
REF_EDGE = 0.3e-9          # the replay's reference source edge
READ_AFTER = 0.2e-9        # the decision is read this long after the recorded clk_bb rise
REPLAY_STOP = 0.8e-9       # the locked recording's window reaches this far after REF_EDGE + T0
RESOLUTION = 0.1e-12       # the bisection halves its bracket below this
AVOID = 0.5e-12            # no replayed PWL point this close to the reference source's corners
LEAVES = ["ring_cell", "band_bank", "tail_dac", "replica_bias", "inj_switch", "ring_osc", "pulse_gen", "bbpd"]
FIXED_PG_PORTS = {"ref", "pulse", "clk_bb", "vdd", "vss"}


# ---------------------------------------------------------------- the product, from its netlists
def subckt(text, name):
    """(ports, body lines) of `.subckt name` in a netlist's text, read by the project's netlist
    reader (benches/netlist.py: continuation lines joined, comments dropped, params after
    `params:` kept out of the ports); a missing or unreadable subcircuit fails."""
    try:
        sub = nl.subckt(text, name)
    except nl.NetlistError as err:
        raise MeasureError(str(err)) from None
    body = [ln.text.split("$")[0].strip() for ln in sub.body if ln.kind in ("netlist", "control")]
    return list(sub.ports), [ln for ln in body if ln]


@dataclass
class Inst:
    name: str
    nets: list
    sub: str
    params: list = field(default_factory=list)

    def line(self, netmap=None):
        netmap = netmap or {}
        return " ".join([self.name] + [netmap.get(n, n) for n in self.nets] + [self.sub] + self.params)


def instances(body, sub):
    """The instances of subcircuit `sub` in a subckt body (X lines)."""
    out = []
    for ln in body:
        w = ln.split()
        if not w[0].lower().startswith("x"):
            continue
        plain = [x for x in w[1:] if "=" not in x]
        if plain and plain[-1] == sub:
            out.append(Inst(w[0], plain[:-1], sub, [x for x in w[1:] if "=" in x]))
    return out


def stage_of(inp, inn):
    """(stage, crossed) of a detector's inputs on ring nodes pK / nK; crossed when inp is on nK."""
    a, b = re.fullmatch(r"([pn])(\d)", inp), re.fullmatch(r"([pn])(\d)", inn)
    if not a or not b or a[2] != b[2] or a[1] == b[1]:
        raise MeasureError(f"detector inputs {inp} {inn} are not one ring stage's pK / nK")
    return int(a[2]), a[1] == "n"


@dataclass
class Product:
    nt: int
    trim_nets: list            # ilcm_analog's trim nets, MSB first
    pg: Inst                   # pulse_gen's line in ilcm_analog
    pg_ports: list
    ring: Inst
    ring_ports: list
    detectors: list            # [(Inst, stage, crossed)] bbpd on clk_bb
    dummies: list              # [Inst] bbpd_dummy
    inj_nodes: tuple           # the injected stage's (p, n) nets
    analog_inputs: list        # pulse_gen input nets that come from the ring (e.g. vbn)
    band_nets: list
    dac_nets: list
    bb_ports: list

    @property
    def mid(self):
        return 1 << (self.nt - 1)

    @property
    def top(self):
        return (1 << self.nt) - 1

    def pg_net(self, port):
        return self.pg.nets[self.pg_ports.index(port)]


def product(root=ROOT):
    """The product as its netlists define it (ip/pulse_gen.sp, ip/ring_osc.sp, ip/bbpd.sp,
    ip/ilcm_analog.sp); fails on anything this bench cannot place."""
    ip = Path(root) / "ip"
    try:
        pg_ports, _ = subckt((ip / "pulse_gen.sp").read_text(), "pulse_gen")
        ring_ports, ring_body = subckt((ip / "ring_osc.sp").read_text(), "ring_osc")
        bb_ports, _ = subckt((ip / "bbpd.sp").read_text(), "bbpd")
        sw_ports, _ = subckt((ip / "inj_switch.sp").read_text(), "inj_switch")
        _, top = subckt((ip / "ilcm_analog.sp").read_text(), "ilcm_analog")
    except OSError as err:
        raise MeasureError(f"netlist missing: {err}") from None
    trims = [p for p in pg_ports if re.fullmatch(r"tr\d+", p)]
    nt = len(trims)
    if nt < 1 or trims != [f"tr{k}" for k in range(nt - 1, -1, -1)]:
        raise MeasureError(f"pulse_gen's trim ports {trims} are not tr(NT-1)..tr0, MSB first")
    missing = FIXED_PG_PORTS - set(pg_ports)
    if missing:
        raise MeasureError(f"pulse_gen has no port {sorted(missing)}")
    for want in (["clk", "inp", "inn", "q"], ["outp", "outn", "pulse"]):
        have = bb_ports if "clk" in want else sw_ports
        if any(w not in have for w in want):
            raise MeasureError(f"ports {have}: expected {want}")
    pgs = instances(top, "pulse_gen")
    rings = instances(top, "ring_osc")
    if len(pgs) != 1 or len(rings) != 1:
        raise MeasureError(f"ilcm_analog holds {len(pgs)} pulse_gen and {len(rings)} ring_osc, expected one each")
    pg, ring = pgs[0], rings[0]
    if len(pg.nets) != len(pg_ports) or len(ring.nets) != len(ring_ports):
        raise MeasureError("ilcm_analog's pulse_gen or ring_osc line does not match its subckt's ports")
    ringmap = dict(zip(ring_ports, ring.nets))
    if any(ringmap.get(f"{s}{k}") != f"{s}{k}" for k in range(4) for s in "pn"):
        raise MeasureError("ilcm_analog's ring stage nets are not p0 n0 .. p3 n3")
    clk = pg.nets[pg_ports.index("clk_bb")]
    dets = []
    for inst in instances(top, "bbpd"):
        if len(inst.nets) != len(bb_ports):
            raise MeasureError(f"{inst.name}: {len(inst.nets)} nets for bbpd's {len(bb_ports)} ports")
        n = dict(zip(bb_ports, inst.nets))
        if n["clk"] != clk:
            continue
        stage, crossed = stage_of(n["inp"], n["inn"])
        dets.append((inst, stage, crossed))
    if len(dets) < 1:
        raise MeasureError("no bbpd on clk_bb in ilcm_analog")
    # the injected stage: ring_osc's inj_switch whose gate is its pulse port
    sws = [i for i in instances(ring_body, "inj_switch") if dict(zip(sw_ports, i.nets))["pulse"] == "pulse"]
    if len(sws) != 1:
        raise MeasureError(f"ring_osc: {len(sws)} inj_switch on pulse, expected one")
    sw = dict(zip(sw_ports, sws[0].nets))
    inj = (ringmap[sw["outp"]], ringmap[sw["outn"]])
    band = [n for n in ring.nets if re.fullmatch(r"b\d+", n)]
    dac = [n for n in ring.nets if re.fullmatch(r"d\d+", n)]
    trim_nets = [pg.nets[pg_ports.index(p)] for p in trims]
    driven = set(trim_nets) | set(band) | set(dac)
    analog = [pg.nets[k] for k, p in enumerate(pg_ports)
              if p not in FIXED_PG_PORTS and p not in trims and pg.nets[k] not in driven]
    for a in analog:
        if a not in ring.nets:
            raise MeasureError(f"pulse_gen input {a} is neither a bench-driven bit nor a ring net")
    return Product(nt, trim_nets, pg, pg_ports, ring, ring_ports, dets, instances(top, "bbpd_dummy"),
                   inj, analog, band, dac, bb_ports)


# ---------------------------------------------------------------- measurements (tested)
def period_about(t, x, t_centre, n=16):
    """Mean period of x over the n periods (rising zero crossings) centred on t_centre."""
    c = ps.crossings(t, x, 0.0, "rise")
    if c.size < n + 1:
        raise MeasureError(f"{c.size} rising crossings, need {n + 1}")
    k = int(np.argmin(np.abs(c - t_centre)))
    a, b = k - n // 2, k - n // 2 + n
    if a < 0 or b >= c.size:
        raise MeasureError(f"the run does not hold {n // 2} periods on each side of {t_centre * 1e9:.3f} ns")
    return float((c[b] - c[a]) / n)


def bisect_flip(decide, lo, hi, resolution=RESOLUTION):
    """The shift where decide(shift) (a bool) changes, between lo and hi: (shift, decision at lo,
    runs). Fails when both ends decide alike (no flip in the range)."""
    if not hi > lo:
        raise MeasureError("bisection: empty range")
    d_lo, d_hi = decide(lo), decide(hi)
    runs = 2
    if d_lo == d_hi:
        raise MeasureError(f"no flip between {lo * 1e12:+.2f} and {hi * 1e12:+.2f} ps (both {int(d_lo)})")
    while hi - lo > resolution:
        mid = (lo + hi) / 2
        runs += 1
        if decide(mid) == d_lo:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2, d_lo, runs


def null_fit(codes, e_off_ps, top):
    """A least-squares line e_off(code) through the measured codes: slope (ps a code), the null
    code (its zero), the largest residual (ps), and whether the null is inside 0..top, which needs
    e_off at code 0 and at top of opposite signs as well."""
    c = np.asarray(codes, float)
    e = np.asarray(e_off_ps, float)
    if c.size < 3 or c.size != e.size or not np.all(np.isfinite(e)) or len(set(codes)) != len(codes):
        raise MeasureError("null fit: needs e_off at three or more distinct codes")
    if 0 not in codes or top not in codes:
        raise MeasureError("null fit: needs e_off at both ends of the trim")
    slope, icpt = np.polyfit(c, e, 1)
    if abs(slope) < 1e-6:
        raise MeasureError("null fit: e_off does not move with the code (under 1e-6 ps a code)")
    null = -icpt / slope
    resid = float(np.max(np.abs(e - (icpt + slope * c))))
    e0, e1 = e[list(codes).index(0)], e[list(codes).index(top)]
    inside = bool(0 <= null <= top and e0 * e1 <= 0)
    return {"slope_ps_per_code": float(slope), "null_code": float(null), "fit_residual_ps": resid,
            "inside": inside}


def margins(e0_ps, etop_ps, slope, sigma_ps):
    """(margin to code 0, margin to the top code) in sigma: how far a detector offset can move the
    null before the trim runs out at each end; positive inside."""
    if not sigma_ps > 0 or not math.isfinite(sigma_ps):
        raise MeasureError(f"sigma {sigma_ps} ps is not a positive number")
    s = 1.0 if slope > 0 else -1.0
    return -s * e0_ps / sigma_ps, s * etop_ps / sigma_ps


def worst_margin(m0, mtop):
    """(the worse margin, which end): 'code0' or 'top'."""
    return (m0, "code0") if m0 <= mtop else (mtop, "top")


def pick_detector(crossings_by_stage, clk_rise, t0):
    """The early/late detector's index: the detector whose stage crosses nearest clk_bb's rise;
    every other must be at least T0/8 from its nearest crossing. crossings_by_stage: one array of
    crossing times per detector."""
    dist = []
    for c in crossings_by_stage:
        c = np.asarray(c, float)
        if c.size == 0:
            raise MeasureError("a detector's stage has no crossing in the recording")
        dist.append(float(np.min(np.abs(c - clk_rise))))
    k = int(np.argmin(dist))
    others = [d for j, d in enumerate(dist) if j != k]
    if others and min(others) < t0 / 8:
        raise MeasureError(f"two detectors' stages cross near clk_bb ({dist[k] * 1e12:.1f} and "
                           f"{min(others) * 1e12:.1f} ps): which one decides early or late is not clear")
    return k, dist[k]


def crossing_near(t, x, t_at):
    """(time, 'rising' or 'falling') of x's zero crossing nearest t_at."""
    r, f = ps.crossings(t, x, 0.0, "rise"), ps.crossings(t, x, 0.0, "fall")
    if r.size + f.size == 0:
        raise MeasureError("no zero crossing")
    best = min([(abs(c - t_at), c, "rising") for c in r] + [(abs(c - t_at), c, "falling") for c in f])
    return best[1], best[2]


def sigma_from_log(path, stage):
    """The detector's offset sigma (ps) for `stage` from the detector bench's log
    (offset_sigma_ps_sK = value); a missing file, figure or non-positive value fails."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"no detector bench log {p}")
    name = f"offset_sigma_ps_s{stage}"
    try:
        (sig,) = bs.need(bs.figures(p.read_text(errors="replace")), [name])
    except bs.StageError as err:
        raise MeasureError(f"{p}: {err}") from None
    if not sig > 0:
        raise MeasureError(f"{p}: {name} = {sig} is not positive")
    return sig


def decision(t, q, vdd, t_read):
    """The detector's output at t_read as a bool; fails unless it sits within 30 % of a rail."""
    v = float(np.interp(t_read, t, q))
    if abs(v - vdd / 2) < 0.2 * vdd:
        raise MeasureError(f"detector output {v:.3f} V at {t_read * 1e9:.3f} ns: undecided")
    return v > vdd / 2


def aims(res):
    """The aims missed (a list of short strings; empty when all are met)."""
    miss = []
    sh = res["pulse_share_pct"]
    if not AIM_SHARE[0] <= sh <= AIM_SHARE[1]:
        miss.append(f"share {sh:.2f} % outside {AIM_SHARE[0]:g}..{AIM_SHARE[1]:g}")
    for side in ("early", "late"):
        b = res[f"beta_{side}"]
        if b < AIM_BETA_MIN:
            miss.append(f"beta_{side} {b:.3f} < {AIM_BETA_MIN}")
        elif b < AIM_BETA:
            miss.append(f"beta_{side} {b:.3f} < aim {AIM_BETA}")
    for end in ("code0", "top"):
        m = res[f"margin_{end}_sigma"]
        if m < AIM_MARGIN_SIGMA:
            miss.append(f"margin_{end} {m:.2f} sigma < {AIM_MARGIN_SIGMA:g}")
    return miss


def verdict(res):
    """'ok' or 'FAIL reason' for one condition's result."""
    if str(res.get("check", "")).startswith("FAIL"):
        return res["check"]
    if not res.get("null_inside"):
        return f"FAIL null code {res.get('null_code', float('nan')):.2f} outside the trim 0..{res.get('trim_top')}"
    return "ok"


# ---------------------------------------------------------------- decks
def bit_sources(nets, value, tag):
    """One source a bit: nets MSB first, value's bits."""
    n = len(nets)
    if not 0 <= value < (1 << n):
        raise MeasureError(f"{tag} code {value} outside 0..{(1 << n) - 1}")
    return "".join(f"V{tag}_{net} {net} 0 {{vdd*{(value >> (n - 1 - k)) & 1}}}\n" for k, net in enumerate(nets))


def nodesets(prod, root=ROOT, only=None):
    """Each detector's StrongARM and latch nodes at their clock-low state (as the injection deck);
    only: the names to keep (the replay keeps the StrongARM's latch nodes xp and xn)."""
    _, body = subckt((Path(root) / "ip" / "bbpd.sp").read_text(), "bbpd")
    nets = {w for ln in body for w in ln.split()[1:]}
    want = [("xp", "{vdd}"), ("xn", "{vdd}"), ("p", "{vdd}"), ("n", "{vdd}"), ("sp", "0"), ("sn", "0"), ("qb", "{vdd}")]
    if only is not None:
        want = [w for w in want if w[0] in only]
    out = ""
    for inst, _, _ in prod.detectors:
        v = " ".join(f"v({inst.name}.{n})={val}" for n, val in want if n in nets)
        if v:
            out += f".nodeset {v}\n"
    return out


def includes(names, root=ROOT):
    return "".join(f".include {Path(root) / 'ip' / (n + '.sp')}\n" for n in names)


def pg_line(prod):
    return prod.pg.line({"vss": "0", "vdd": "vpg", prod.pg_net("ref"): "ref"}) + "\n"


def ref_driver():
    return ("Nrfn ref rs 0 0 nmos_lvt l=21n nfin=6\nNrfp ref rs vdd vdd pmos_lvt l=21n nfin=6\n"
            "Cw_ref ref 0 {cwire*cscale}\n")


def ring_deck(prod, band, tcode, ref_src, t_stop, names, what, root=ROOT):
    out = f"* inj_block bench deck ({what}), written by benches/inj_block.py\n.include header.sp\n"
    out += includes(LEAVES, root) + ".param wmult=1\nVdd vdd 0 {vdd}\nVpg vpg 0 {vdd}\n"
    out += bit_sources(prod.trim_nets, tcode, "t") + bit_sources(prod.band_nets, band, "b")
    out += bit_sources(prod.dac_nets, DCODE, "d")
    out += ref_src + ref_driver() + pg_line(prod)
    out += ("Iref pg 0 20u\nNbp1 pg pg vdd vdd pmos_lvt l=84n nfin=128\n"
            "Nbp2 ibias pg vdd vdd pmos_lvt l=84n nfin=128\nVen en 0 {vdd}\n")
    out += prod.ring.line({"vss": "0"}) + "\n"
    out += "".join(i.line({"vss": "0"}) + "\n" for i, _, _ in prod.detectors)
    out += "".join(i.line({"vss": "0"}) + "\n" for i in prod.dummies)
    out += "".join(f"Cl{k}{s} {s}{k} 0 1.5f\n" for k in range(4) for s in "pn")
    out += "Ikick 0 p0 pulse(0 20u 50p 5p 5p 30p 1)\n" + nodesets(prod, root)
    out += (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"op\ntran {TSTEP} {t_stop:.9g}\nwrdata out.txt {' '.join(names)}\nquit\n.endc\n.end\n")
    return out


def delay_deck(prod, band, tcode, analog_v, fr, root=ROOT):
    """pulse_gen alone with its loads; analog_v: {net: V} for its ring inputs."""
    p, n = prod.inj_nodes
    out = "* inj_block bench deck (pulse_gen alone), written by benches/inj_block.py\n.include header.sp\n"
    out += includes(["inj_switch", "pulse_gen", "bbpd"], root) + ".param wmult=1\nVdd vdd 0 {vdd}\nVpg vpg 0 {vdd}\n"
    out += bit_sources(prod.trim_nets, tcode, "t") + bit_sources(prod.band_nets, band, "b")
    out += "".join(f"Va_{net} {net} 0 {v:.6g}\n" for net, v in analog_v.items())
    out += f"Vrs rs 0 pulse({{vdd}} 0 {REF_EDGE:.9g} 18p 18p {0.5 / fr - 18e-12:.9g} {1 / fr:.9g})\n"
    out += ref_driver() + pg_line(prod)
    out += "".join(f"Vc{s}{k} {s}{k} 0 {{vdd-0.13}}\n" for k in range(4) for s in "pn")
    out += "".join(i.line({"vss": "0"}) + "\n" for i, _, _ in prod.detectors)
    out += f"xsw {p} {n} pulse 0 inj_switch\n" + nodesets(prod, root)
    t_stop = REF_EDGE + 1.6 / fr
    out += (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"op\ntran 0.5p {t_stop:.9g}\nwrdata out.txt v(pulse) v(clk_bb) i(vpg)\nquit\n.endc\n.end\n")
    return out, t_stop


def replay_deck(prod, band, tcode, fr, cols, dut_q, t_stop=REPLAY_STOP, root=ROOT):
    """The replay: cols (ring nodes and pulse_gen's analog inputs) from rec.sp (pwl_sources)."""
    p, n = prod.inj_nodes
    out = "* inj_block bench deck (replay), written by benches/inj_block.py\n.include header.sp\n"
    out += includes(["inj_switch", "pulse_gen", "bbpd"], root) + ".param wmult=1\nVdd vdd 0 {vdd}\nVpg vpg 0 {vdd}\n"
    out += bit_sources(prod.trim_nets, tcode, "t") + bit_sources(prod.band_nets, band, "b")
    out += f"Vrs rs 0 pulse({{vdd}} 0 {REF_EDGE:.9g} 18p 18p {0.5 / fr - 18e-12:.9g} {1 / fr:.9g})\n"
    out += ref_driver() + pg_line(prod)
    # the replayed nodes: independent PWL sources (pwl_sources), which source stepping scales with the
    # supplies (a filesource code model keeps its full value there, and the op failed at tt -20 C)
    out += f"* replayed (rec.sp): {' '.join(cols)}\n.include rec.sp\n"
    out += "".join(i.line({"vss": "0"}) + "\n" for i, _, _ in prod.detectors)
    # nodesets on the StrongARM's latch nodes only: with the set-reset latch's and the input pair's
    # drains too, the replay's op failed at tt and ss -20 C, and at ss -20 C the transient's own op
    # too ("trouble with node ref"); with xp and xn alone both solved by source stepping
    out += f"xsw {p} {n} pulse 0 inj_switch\n" + nodesets(prod, root, only=("xp", "xn"))
    out += (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"op\ntran 1p {t_stop:.9g}\nwrdata out.txt v({dut_q}) v(pulse) v(clk_bb)\nquit\n.endc\n.end\n")
    # no .option gminsteps=0 (taken with the filesource at tt -20 C): with the PWL sources and these
    # nodesets, a replay at ss -20 C failed both its op and the transient's by source stepping alone,
    # and solved with gmin stepping first
    return out


def ref_corners(fr, t_stop):
    """The corners of the replay's reference source Vrs (its edges at REF_EDGE + k / fr, 18 ps, half a
    period high) up to t_stop, and the transient's start."""
    out = [0.0]
    k = 0
    while REF_EDGE + k / fr <= t_stop:
        a = REF_EDGE + k / fr
        out += [a, a + 18e-12, a + 0.5 / fr, a + 0.5 / fr + 18e-12]
        k += 1
    return [x for x in out if x <= t_stop]


def pwl_sources(time, rec, cols, t_stop, avoid=()):
    """The replayed nodes as independent sources: Vr_NODE NODE 0 pwl(...) from t = 0 (the recording's
    value there, interpolated linearly) to the first point at or past t_stop, without the points
    within AVOID of a time in avoid (the other sources' corners). Source stepping scales an
    independent source with the supplies, so its first step is the all-zero circuit; a filesource
    code model (XSPICE) keeps its full value there while vdd starts at 0, and the replay's op failed
    so (source stepping, tt -20 C). A PWL corner on the reference source's edge (the recording has a
    point at the locked run's reference edge, which falls on the replay's at shift 0) stopped the
    transient there ("Timestep too small", ss 105 C and tt 105 C)."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("replay recording: time not finite and rising")
    if time[0] > 0 or time[-1] < t_stop:
        raise MeasureError(f"replay recording spans {time[0]:.4g}..{time[-1]:.4g} s, not 0..{t_stop:.4g} s")
    keep = (time > 0) & (time <= time[np.searchsorted(time, t_stop)])
    for a in avoid:
        keep &= np.abs(time - a) > AVOID
    out = ""
    for c in cols:
        v = np.asarray(rec[c], dtype=float)
        if v.shape != time.shape or not np.all(np.isfinite(v)):
            raise MeasureError(f"replay recording: {c} garbled")
        pts = [(0.0, float(np.interp(0.0, time, v)))] + list(zip(time[keep], v[keep]))
        out += f"Vr_{c} {c} 0 pwl(" + " ".join(f"{t:.12g} {x:.9g}" for t, x in pts) + ")\n"
    return out


def op_only_failed(log):
    """Whether a run's log shows its explicit op aborted and nothing else (its transient ran)."""
    text = Path(log).read_text() if Path(log).exists() else ""
    return ("op simulation(s) aborted" in text and "tran simulation(s) aborted" not in text
            and not re.search(r"^\s*fatal", text, re.I | re.M))


def without_op(deck):
    """The deck with its explicit op line taken out (the transient then solves its own op)."""
    if "\nop\ntran " not in deck:
        raise MeasureError("replay deck: no op before tran")
    return deck.replace("\nop\ntran ", "\ntran ", 1)


def ref_edges(tdref, tref, n, m1, step):
    """The reference source's falling edges (the reference's rising ones, through the driver):
    tdref + k tref, DSTEP-stepped (step) from edge m1 on."""
    return [tdref + k * tref + (step if k >= m1 else 0.0) for k in range(n)]


def ref_pwl(tdref, tref, n, m1, step, vdd, edge=18e-12):
    """The locked runs' reference source rs as one PWL source (high, then n low half-periods with
    18 ps edges at ref_edges): the same waveform as two pulse sources and a switch at pulse m1 - 1/4,
    with an independent source on rs (with a B-source switch there the transient's operating point
    failed with the ring-tracking pulse_gen, tt 25 C)."""
    pts = [(0.0, vdd)]
    for a in ref_edges(tdref, tref, n, m1, step):
        pts += [(a, vdd), (a + edge, 0.0), (a + 0.5 * tref, 0.0), (a + 0.5 * tref + edge, vdd)]
    if any(b[0] <= a[0] for a, b in zip(pts[1:], pts[2:])):
        raise MeasureError("reference edges overlap")
    return "Vrs rs 0 pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in pts) + ")\n"


# ---------------------------------------------------------------- runs
def setup(folder, corner, temp):
    """The corner's header and .spiceinit in folder; returns (vdd, the corner's fref)."""
    folder.mkdir(parents=True, exist_ok=True)
    hdr = subprocess.run([sys.executable, str(HERE / "header.py"), corner, "--temp", str(temp)],
                         capture_output=True, text=True, check=True).stdout
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = (f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / "header.sp").write_text(hdr)
    (folder / ".spiceinit").write_text(init)
    vdd = float(re.search(r"\.param vdd=(\S+)", hdr)[1])
    fref = float(re.search(r"\.param fref=(\S+)", hdr)[1])
    return vdd, fref


def run(folder, sub, deck, t_stop, names):
    """One ngspice run in folder/sub with the condition's header (pulse_share's runner)."""
    d = folder / sub
    d.mkdir(parents=True, exist_ok=True)
    for f in ("header.sp", ".spiceinit"):
        (d / f).write_text((folder / f).read_text())
    return ps.run_ngspice(d, deck, t_stop, names)


def locked(prod, folder, corner, temp, m1, vdd, fref_corner, res):
    """free, delay and the three locked runs; fills res and returns the replay's inputs."""
    band = BANDS[corner]
    mid = prod.mid
    # free run, to past the replayed cycle (the corner's reference cycle 12 % long, a margin)
    tref_est = 1.12 / fref_corner
    t_free = TS + (m1 + 0.5) * tref_est
    names = ["v(p0)", "v(n0)"] + [f"v({a})" for a in prod.analog_inputs]
    d = run(folder, "free", ring_deck(prod, band, mid, "Vrs rs 0 {vdd}\n", t_free, names, "free run"), t_free, names)
    t, x = d["time"], d["v(p0)"] - d["v(n0)"]
    t10 = ps.free_period(t, x, TS)
    res["t0_at_10ns_ps"] = t10 * 1e12
    late = (t > TS - 1e-9) & (t <= TS)
    analog_v = {a: float(np.mean(d[f"v({a})"][late])) for a in prod.analog_inputs}
    for a, v in analog_v.items():
        res[f"{a}_v_at_10ns"] = v
    xc = ps.first_after(ps.crossings(t, x, 0.0, "both"), TS - 3 * t10, "free-running crossing")
    deck, t_delay = delay_deck(prod, band, mid, analog_v, 1 / (16 * t10))
    dd = run(folder, "delay", deck, t_delay, ["v(pulse)", "v(clk_bb)", "i(vpg)"])
    p0 = ps.pulse_at(dd["time"], dd["v(pulse)"], dd["v(clk_bb)"], vdd, REF_EDGE - 0.05e-9)
    dpul = p0["centre"] - REF_EDGE
    res["ref_to_pulse_centre_ps"] = dpul * 1e12
    tdref = xc + 2 * t10 - 10e-12 - dpul
    while tdref < TS - 8 * t10:
        tdref += t10
    # the period at the replayed cycle's pulse
    t0 = period_about(t, x, tdref + (m1 - 1) * 16 * t10 + dpul)
    res["t0_ps"] = t0 * 1e12
    res["free_ghz"] = 1e-9 / t0
    res["t0_creep_pct"] = (t0 / t10 - 1) * 100
    fr = 1 / (16 * t0)
    tref = 1 / fr
    res["fref_null_mhz"] = fr / 1e6
    nend = m1 + 2
    t_stop = tdref + (m1 + 1) * tref + dpul + 0.25e-9
    trec = tdref + (m1 - 1) * tref
    ring_nodes = [f"{s}{k}" for k in range(4) for s in "pn"]
    es = {}
    rec = None
    for rn, step in (("r0", 0.0), ("rp", DSTEP), ("rm", -DSTEP)):
        src = ref_pwl(tdref, tref, nend + 1, m1, step, vdd)
        names = ["v(p0)", "v(n0)", "v(pulse)", "v(clk_bb)", "i(vpg)"]
        if rn == "r0":
            names += [f"v({nd})" for nd in ring_nodes if nd not in ("p0", "n0")]
            names += [f"v({a})" for a in prod.analog_inputs]
        d = run(folder, rn, ring_deck(prod, band, mid, src, t_stop, names, f"locked run {rn}"), t_stop, names)
        t = d["time"]
        x = d[f"v({prod.inj_nodes[0]})"] - d[f"v({prod.inj_nodes[1]})"]
        e = []
        for k in range(nend):
            p = ps.pulse_at(t, d["v(pulse)"], d["v(clk_bb)"], vdd, tdref + k * tref - 0.1 * tref)
            e.append(ps.timing_error(t, x, p["centre"], t0))
            if rn == "r0" and k == m1 - 1:
                res["pulse_width_ps"] = p["width"] * 1e12
                res["pulse_share_pct"] = p["width"] / t0 * 100
                res["clk_minus_pulse_centre_ps"] = p["clk_minus_centre"] * 1e12
                sel = (t >= trec - tref) & (t <= trec)
                res["supply_ua"] = -float(np.trapezoid(d["i(vpg)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])) * 1e6
                pulse_centre_rec = p["centre"]
                clk_rise_rec = p["centre"] + p["clk_minus_centre"]
        es[rn] = e
        res[f"e_{rn}_ps"] = [round(v * 1e12, 3) for v in e]
        if rn == "r0":
            res["e_null_ps"] = e[m1 - 1] * 1e12
            res["e_null_spread_ps"] = ps.spread(e[m1 - 3:m1]) * 1e12
            if res["e_null_spread_ps"] > SPREAD_MAX_PS:
                raise MeasureError(f"lock not settled: e over pulses {m1 - 3}..{m1 - 1} spreads "
                                   f"{res['e_null_spread_ps']:.2f} ps (limit {SPREAD_MAX_PS} ps)")
            cols = ring_nodes + prod.analog_inputs
            win = (t >= trec - 0.3e-9 - t0) & (t <= trec + REPLAY_STOP + t0)
            rec = {"time": t[win] - trec + REF_EDGE}
            rec |= {c: d[f"v({c})"][win] for c in cols}
            rec["pulse_centre"] = pulse_centre_rec - trec + REF_EDGE
            rec["clk_rise"] = clk_rise_rec - trec + REF_EDGE
    res["beta_early"] = ps.beta_one(es["rp"], es["r0"], m1)
    res["beta_late"] = ps.beta_one(es["rm"], es["r0"], m1)
    return {"fr": fr, "t0": t0, "band": band, "rec": rec}


def save_locked(folder, res, rep):
    rec = rep["rec"]
    cols = [k for k in rec if k not in ("time", "pulse_centre", "clk_rise")]
    np.savetxt(folder / "rec_full.txt", np.column_stack([rec["time"]] + [rec[c] for c in cols]), fmt="%.12e",
               header=" ".join(["time"] + cols), comments="")
    meta = {"res": res, "fr": rep["fr"], "t0": rep["t0"], "band": rep["band"],
            "pulse_centre": rec["pulse_centre"], "clk_rise": rec["clk_rise"]}
    (folder / "locked.json").write_text(json.dumps(meta, indent=1) + "\n")


def load_locked(folder):
    try:
        meta = json.loads((folder / "locked.json").read_text())
        lines = (folder / "rec_full.txt").read_text().splitlines()
        cols = lines[0].split()
        arr = np.array([[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()])
    except (OSError, ValueError, json.JSONDecodeError) as err:
        raise MeasureError(f"{folder}: saved locked runs not readable: {err}") from None
    if arr.ndim != 2 or arr.shape[1] != len(cols) or cols[0] != "time":
        raise MeasureError(f"{folder}/rec_full.txt: garbled")
    rec = {c: arr[:, k] for k, c in enumerate(cols)}
    rec["pulse_centre"], rec["clk_rise"] = meta["pulse_centre"], meta["clk_rise"]
    return meta["res"], {"fr": meta["fr"], "t0": meta["t0"], "band": meta["band"], "rec": rec}


def t0_of(rep):
    return rep["t0"]


def replay_runner(prod, folder, vdd, rep, dut):
    """A function (code, shift) -> (decision, clk_bb rise - pulse centre) running one replay."""
    rec = rep["rec"]
    cols = [f"{s}{k}" for k in range(4) for s in "pn"] + prod.analog_inputs
    inst = prod.detectors[dut][0]
    qnet = dict(zip(prod.bb_ports, inst.nets))["q"]
    d = folder / "replay"
    d.mkdir(parents=True, exist_ok=True)
    for f in ("header.sp", ".spiceinit"):
        (d / f).write_text((folder / f).read_text())
    count = {"runs": 0, "op_fallbacks": 0}
    t_read = rec["clk_rise"] + READ_AFTER        # the decision, read after the recorded clock
    t_stop = t_read + 0.05e-9
    if t_stop + t0_of(rep) / 4 > rec["time"][-1]:
        raise MeasureError("the recording ends before the replay's read time")

    def one(code, shift):
        corners = ref_corners(rep["fr"], t_stop)
        (d / "rec.sp").write_text(pwl_sources(rec["time"] + shift, rec, cols, t_stop, corners))
        deck = replay_deck(prod, rep["band"], code, rep["fr"], cols, qnet, t_stop)
        names = [f"v({qnet})", "v(pulse)", "v(clk_bb)"]
        try:
            out = ps.run_ngspice(d, deck, t_stop, names)
        except MeasureError:
            if not op_only_failed(d / "run.log"):
                raise
            # the deck's op failed where the transient's own op solves (tt -20 C): the same deck
            # without the op; its transient must solve and pass the log check
            count["op_fallbacks"] += 1
            out = ps.run_ngspice(d, without_op(deck), t_stop, names)
        count["runs"] += 1
        t = out["time"]
        p = ps.pulse_at(t, out["v(pulse)"], out["v(clk_bb)"], vdd, REF_EDGE - 0.05e-9)
        if p["centre"] + p["clk_minus_centre"] > t_read - 0.1e-9:
            raise MeasureError("replay: clk_bb rises less than 0.1 ns before the decision's read time")
        return decision(t, out[f"v({qnet})"], vdd, t_read), p["clk_minus_centre"]

    one.count = count
    return one


def null_on_trim(prod, folder, vdd, rep, res, sigma_ps):
    """The early/late detector, e_off at codes 0, mid, top, the fit, the confirmation and margins."""
    rec, t0 = rep["rec"], rep["t0"]
    tc = rec["time"]
    cross = []
    for inst, stage, crossed in prod.detectors:
        xs = rec[f"p{stage}"] - rec[f"n{stage}"]
        cross.append(ps.crossings(tc, xs, 0.0, "both"))
    xi = rec[prod.inj_nodes[0]] - rec[prod.inj_nodes[1]]
    when, way = crossing_near(tc, xi, rec["pulse_centre"])
    res["injected_crossing_ps"] = (when - rec["pulse_centre"]) * 1e12
    res["injected_crossing"] = way
    k, dist = pick_detector(cross, rec["clk_rise"], t0)
    inst, stage, crossed = prod.detectors[k]
    res["detector"] = inst.name
    res["detector_stage"] = stage
    res["detector_inputs_crossed"] = int(crossed)
    res["detector_crossing_from_clk_ps"] = dist * 1e12
    if sigma_ps is None:
        raise MeasureError("no sigma")
    sig = sigma_ps(stage) if callable(sigma_ps) else sigma_ps
    res["sigma_ps"] = sig
    res["sigma_source"] = getattr(sigma_ps, "source", "default (the cap on the specification's side)"
                                  if sig == SIGMA_DEFAULT_PS else "command line")
    one = replay_runner(prod, folder, vdd, rep, k)
    c0 = cpu_cost.cpu_minutes()
    codes = [0, prod.mid, prod.top]
    eoff = []
    for code in codes:
        clk = {}

        def decide(s, code=code, clk=clk):
            dec, place = one(code, s)
            clk.setdefault("place", place)
            return dec

        e, d_lo, runs = bisect_flip(decide, -t0 / 4, t0 / 4)
        eoff.append(e * 1e12)
        res[f"e_off_ps_c{code}"] = e * 1e12
        res[f"clk_ps_c{code}"] = clk["place"] * 1e12
        res[f"decision_below_null_c{code}"] = int(d_lo)
    fit = null_fit(codes, eoff, prod.top)
    res["e_off_slope_ps_per_code"] = fit["slope_ps_per_code"]
    res["null_code"] = fit["null_code"]
    res["null_code_nearest"] = int(min(max(round(fit["null_code"]), 0), prod.top))
    res["fit_residual_ps"] = fit["fit_residual_ps"]
    res["null_inside"] = int(fit["inside"])
    res["trim_ps_per_lsb"] = (res[f"clk_ps_c{prod.top}"] - res["clk_ps_c0"]) / prod.top
    m0, mt = margins(eoff[0], eoff[2], fit["slope_ps_per_code"], sig)
    res["margin_code0_sigma"], res["margin_top_sigma"] = m0, mt
    res["margin_worst_sigma"], res["margin_worst_end"] = worst_margin(m0, mt)
    if fit["inside"]:
        ca = max(0, math.floor(fit["null_code"]) - 1)
        cb = min(prod.top, math.ceil(fit["null_code"]) + 1)
        da, db = one(ca, 0.0)[0], one(cb, 0.0)[0]
        res["confirm_codes"] = f"{ca} {cb}"
        res["confirm_decisions"] = f"{int(da)} {int(db)}"
        if da == db:
            raise MeasureError(f"the null is not confirmed: codes {ca} and {cb} decide alike at the null")
    res["null_runs"] = one.count["runs"]
    res["replay_op_fallbacks"] = one.count["op_fallbacks"]
    res["null_cpu_minutes"] = cpu_cost.cpu_minutes() - c0


def condition(prod, corner, temp, m1, out, sigma_ps, reuse=False, res=None):
    """One corner and temperature; fills res (a dict, so that a failure keeps what was measured)."""
    folder = (out / f"{corner}_{temp}c").resolve()
    vdd, fref_c = setup(folder, corner, temp)
    folder.mkdir(parents=True, exist_ok=True)
    res = {} if res is None else res
    res |= {"corner": corner, "temp_c": temp}
    if reuse:
        saved, rep = load_locked(folder)
        res |= saved
        res["locked_runs"] = "reused from this folder's saved runs"
    else:
        c0 = cpu_cost.cpu_minutes()
        res |= {"band": BANDS[corner], "code": DCODE, "trim_bits": prod.nt, "trim_mid": prod.mid}
        rep = locked(prod, folder, corner, temp, m1, vdd, fref_c, res)
        res["locked_cpu_minutes"] = cpu_cost.cpu_minutes() - c0
        save_locked(folder, res, rep)
    res["trim_top"] = prod.top
    null_on_trim(prod, folder, vdd, rep, res, sigma_ps)
    return res


def commit():
    try:
        h = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                           text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "ip", "benches"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return h + (" (ip/ or benches/ changed)" if dirty else "")


def temps_of(corner, temps):
    out = []
    for tt in temps:
        tv = NOMINAL_TEMP[corner] if tt == "nominal" else int(tt)
        if tv not in out:
            out.append(tv)
    return out


def fmt(v):
    return f"{v:.4g}" if isinstance(v, float) else str(v)


TABLE = [("corner", "corner"), ("temp_c", "T C"), ("t0_ps", "T0 ps"), ("pulse_share_pct", "share %"),
         ("beta_early", "beta e"), ("beta_late", "beta l"), ("clk_minus_pulse_centre_ps", "clk-ctr ps"),
         ("detector_stage", "stage"), ("null_code", "null code"), ("margin_code0_sigma", "m0 sig"),
         ("margin_top_sigma", "mtop sig"), ("verdict", "verdict")]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=list(BANDS))
    ap.add_argument("--temps", nargs="+", default=["-20", "105", "nominal"])
    ap.add_argument("--m1", type=int, default=10)
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--sigma-ps", type=float)
    g.add_argument("--sigma-log", help="the detector bench's log (offset_sigma_ps_sK lines)")
    ap.add_argument("--out", default=str(ROOT / "build" / "inj_block"))
    ap.add_argument("--reuse-locked", action="store_true", help="replay the locked runs saved in the run folders")
    args = ap.parse_args(argv)
    if args.m1 < 3:
        ap.error("--m1 must be at least 3")
    for tt in args.temps:
        if tt != "nominal" and not re.fullmatch(r"-?\d+", tt):
            ap.error(f"temperature {tt!r} is not an integer or 'nominal'")
    if args.sigma_log:
        def sigma(stage):
            return sigma_from_log(args.sigma_log, stage)
        sigma.source = f"the detector bench's log {args.sigma_log}"
    elif args.sigma_ps is None:
        sigma = SIGMA_DEFAULT_PS
    else:
        sigma = args.sigma_ps
    out = Path(args.out)
    results = []
    nfail = 0
    try:
        prod = product()
    except MeasureError as err:
        print(f"inj_block: the product cannot be read: {err}", file=sys.stderr)
        return 1
    dets = " ".join(f"{i.name}:stage{s}" + (":crossed" if c else "") for i, s, c in prod.detectors)
    print(f"commit = {commit()}\ntrim_bits = {prod.nt}\ntrim_mid = {prod.mid}\n"
          f"pulse_gen_ports = {' '.join(prod.pg_ports)}\n"
          f"detectors = {dets}\n"
          f"injected_stage = {prod.inj_nodes[0]} {prod.inj_nodes[1]}", flush=True)
    for corner in args.corners:
        for temp in temps_of(corner, args.temps):
            print(f"corner = {corner}\ntemp_c = {temp}", flush=True)
            c0 = cpu_cost.cpu_minutes()
            res = {"corner": corner, "temp_c": temp}
            try:
                condition(prod, corner, temp, args.m1, out, sigma, args.reuse_locked, res)
                res["check"] = "ok"
            except (MeasureError, subprocess.CalledProcessError, OSError, KeyError) as err:
                res["check"] = f"FAIL {err}"
            res["cpu_minutes"] = cpu_cost.cpu_minutes() - c0
            res["verdict"] = verdict(res)
            if res["verdict"] != "ok":
                nfail += 1
            else:
                miss = aims(res)
                res["aims_missed"] = "; ".join(miss) if miss else "none"
            for k, v in res.items():
                if k not in ("corner", "temp_c"):
                    print(f"{k} = {fmt(v)}", flush=True)
            results.append(res)
            folder = out / f"{corner}_{temp}c"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    print("| " + " | ".join(h for _, h in TABLE) + " |")
    for r in results:
        print("| " + " | ".join(fmt(r[k]) if k in r else "-" for k, _ in TABLE) + " |")
    print(cpu_cost.cost_line())
    print(f"conditions = {len(results)}\nfailed = {nfail}")
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
