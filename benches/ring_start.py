#!/usr/bin/env python3
"""Steady ring starts: the ring's stage outputs and every node of its band banks at their
oscillating state, shared by every bench that starts the ring from an operating point.

Why: band_bank holds each bit's inner nodes (a_k, c_k) at vss through 1 Mohm (tau 3.8 to 122 ns
with Ck). A start with the stage outputs at the rails of their swing (the benches' old `.ic`) leaves
every Ck charged 0.1 to 0.2 V off its oscillating state, and the ring then creeps 0.75 % slow over
300 ns as the inner nodes relax (docs/notes/ring-start-creep.md). A start is steady when each node
starts where the running ring has it.

The state (read once from long free runs, benches/ring_start.json, written by `generate` below):
  for each condition (process, vdd, temperature): the stage outputs' common mode cm in oscillation,
  the eight outputs' offsets from cm at one instant (stage 0's rising differential crossing), and
  for each bank bit k, on and off, the line that ties its inner nodes to their stage's outputs over
  whole periods: a_k(t) = m + g (outp(t) - cm), c_k(t) = m + g (outn(t) - cm) (least squares over
  the last LAST_NS of the run, pooled over the four banks; its rms residual is kept). A start is
  then band-general: a bit's inner nodes take the on or off line at the band's code, evaluated at
  the start's stage outputs, so each Ck starts with its oscillating charge.
  Two runs a condition, bands BANDS (0b010101 and 0b101010: every bit on in one, off in the other),
  DAC code CODE, RUN_NS long; the entry is the mean of the two. They start from the condition's
  entry when there is one; else a pre-pass of PRE_NS from a guess gives cm, the snapshot and the
  slopes g. The inner nodes' means start at vss (--reset-m, and always after a pre-pass): each is
  its DC balance through 1 Mohm to vss, and a start from a guessed cm would leave it off by the
  guess's error for hundreds of ns; the run then measures where it goes (m_early_mv, 5 to 15 ns,
  against m over the last LAST_NS). The band moves cm by 1 to 2 mV (both runs' cm are kept).
Deck: benches/blockmeas.py's free-running ring with its taps' input networks (ideal band and DAC
  pins, the ibias mirror), schematic, the corner's header at the condition's temperature.

  python3 benches/ring_start.py generate --corner tt [--temp 25] [--ns 60] [--out build/ring_start]
  python3 benches/ring_start.py show

A bench takes ic_lines(header, band, ports=..., ring=...) (or state() and ic_map()): the .ic lines
for its deck's node names. A condition not in the table fails (RingStartError) with the command
that generates it; nothing falls back to another start.
"""
import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
TABLE = HERE / "ring_start.json"
BANDS = (21, 42)     # 0b010101, 0b101010: each bit on in one run and off in the other
CODE = 512           # the DAC code of the generating runs (mid range)
RUN_NS = 40.0        # each generating run's length
PRE_NS = 12.0        # the pre-pass's length (a condition without an entry)
LAST_NS = 10.0       # the fit's window at the run's end
STEPS_PER_PERIOD = 60
STAGES = 4


class RingStartError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------------
# the ring's structure, read from the netlists (nothing fixed here but the port names p0..n3)
# ------------------------------------------------------------------------------------------------

def _body(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt") and len(low.split()) > 1 and low.split()[1] == name:
            inside = True
            lines.append(line)
            continue
        if inside:
            if low.startswith(".ends"):
                return lines
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    raise RingStartError(f"no subcircuit {name}")


def bank_switches(band_bank_text):
    """[(bit, p-side node, n-side node)] of band_bank: each NMOS whose gate is a band port bK, its
    drain and source; the p side is the one a capacitor ties to outp. Fails on a bank it cannot read."""
    body = _body(band_bank_text, "band_bank")
    ports = [p.lower() for p in body[0].split()[2:] if "=" not in p and p.lower() != "params:"]
    caps = {}
    for line in body[1:]:
        w = line.lower().split()
        if w[0].startswith("c") and len(w) >= 3:
            caps.setdefault(w[1], set()).add(w[2])
            caps.setdefault(w[2], set()).add(w[1])
    out = []
    for line in body[1:]:
        w = line.lower().split()
        if w[0][0] in "nm" and len(w) >= 5 and re.fullmatch(r"b\d+", w[2]) and w[2] in ports:
            d, s = w[1], w[3]
            if "outp" in caps.get(d, ()) and "outn" in caps.get(s, ()):
                out.append((int(w[2][1:]), d, s))
            elif "outp" in caps.get(s, ()) and "outn" in caps.get(d, ()):
                out.append((int(w[2][1:]), s, d))
            else:
                raise RingStartError(f"band_bank: switch {w[0]} is not between an outp and an outn capacitor")
    bits = sorted(b for b, _, _ in out)
    if not out or bits != list(range(len(bits))):
        raise RingStartError(f"band_bank: switch bits {bits} are not 0..NB-1")
    return sorted(out)


def ring_banks(ring_osc_text):
    """{bank instance: stage} of ring_osc: each band_bank instance and the stage whose outputs
    (pS, nS) it loads. Fails unless every stage 0..3 has one."""
    body = _body(ring_osc_text, "ring_osc")
    out = {}
    for line in body[1:]:
        w = [x for x in line.lower().split() if "=" not in x]
        if w[0].startswith("x") and w[-1] == "band_bank":
            mm = re.fullmatch(r"p(\d)", w[1])
            if not mm or w[2] != f"n{mm[1]}":
                raise RingStartError(f"ring_osc: bank {w[0]} is not on a stage's (pK, nK)")
            out[w[0]] = int(mm[1])
    if sorted(out.values()) != list(range(STAGES)):
        raise RingStartError(f"ring_osc: banks on stages {sorted(out.values())}, not one on each of 0..3")
    return out


def structure(ip=ROOT / "ip"):
    return ring_banks((Path(ip) / "ring_osc.sp").read_text()), bank_switches((Path(ip) / "band_bank.sp").read_text())


# ------------------------------------------------------------------------------------------------
# conditions and the table
# ------------------------------------------------------------------------------------------------

def condition(header):
    """The condition key of a deck header: process (from the kit's model file 7nm_XX.pm), vdd
    (.param vdd=) and temperature (the last .temp), e.g. "tt_0.700V_25C". Fails on a header without one."""
    import os
    proc = sorted({p.lower() for p in re.findall(r"7nm_(TT|SS|FF)\.pm", header, re.I)})
    vdd = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header)
    temp = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)", header)
    # a header that leaves one out: the sign-off command's variables for the run
    proc = proc or ([os.environ["SIGNOFF_PROCESS"].lower()] if os.environ.get("SIGNOFF_PROCESS") else [])
    vdd = vdd or ([os.environ["SIGNOFF_VDD"]] if os.environ.get("SIGNOFF_VDD") else [])
    temp = temp or ([os.environ["SIGNOFF_TEMP"]] if os.environ.get("SIGNOFF_TEMP") else [])
    if len(proc) != 1 or not vdd or not temp:
        raise RingStartError("the header names no single process model, vdd and .temp")
    try:
        return f"{proc[0]}_{float(vdd[-1]):.3f}V_{float(temp[-1]):g}C"
    except ValueError:
        raise RingStartError(f"the header's vdd {vdd[-1]!r} or temperature {temp[-1]!r} is not a number") from None


def load(path=TABLE):
    """The table ({"conditions": {key: entry}}); fails on a missing or garbled file."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise RingStartError(f"ring start table {path}: {e}") from None
    if not isinstance(table, dict) or not isinstance(table.get("conditions"), dict):
        raise RingStartError(f"ring start table {path}: no conditions")
    return table


def _number(x, what):
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise RingStartError(f"ring start: {what} is not a finite number ({x!r})")
    return float(x)


def state(header, band, nb, table=None, structure_=None):
    """{node: volts} of the steady start in ring_osc's own names (p0..n3; BANK.NODE for the bank
    nodes), for the header's condition and this band code. Fails on a missing condition or entry."""
    table = load() if table is None else table
    key = condition(header)
    entry = table["conditions"].get(key)
    if entry is None:
        raise RingStartError(f"no steady ring start for {key}: run `python3 benches/ring_start.py generate "
                             f"--corner {key.split('_')[0]} --temp {key.rsplit('_', 1)[1][:-1]}`")
    if not (isinstance(band, int) and 0 <= band < 2 ** nb):
        raise RingStartError(f"band {band!r} is not a code of {nb} bits")
    banks, switches = structure() if structure_ is None else structure_
    if len(switches) != nb:
        raise RingStartError(f"band_bank has {len(switches)} bits, the bench {nb}")
    cm = _number(entry.get("cm"), f"{key} cm")
    snap = entry.get("snap", {})
    out = {}
    for s in range(STAGES):
        for side in "pn":
            out[f"{side}{s}"] = cm + _number(snap.get(f"{side}{s}"), f"{key} snap {side}{s}")
    for inst, s in banks.items():
        for bit, node_p, node_n in switches:
            line = entry.get("bits", {}).get(str(bit), {}).get("on" if (band >> bit) & 1 else "off")
            if not isinstance(line, dict):
                raise RingStartError(f"{key}: no line for bank bit {bit}")
            m, g = _number(line.get("m"), f"{key} bit {bit} m"), _number(line.get("g"), f"{key} bit {bit} g")
            out[f"{inst}.{node_p}"] = m + g * (out[f"p{s}"] - cm)
            out[f"{inst}.{node_n}"] = m + g * (out[f"n{s}"] - cm)
    return out


def ic_map(st, ports="", ring="xr."):
    """The state in a deck's names: stage outputs as ports+pK, bank nodes as ring+BANK.NODE."""
    return {(ports + k if "." not in k else ring + k): v for k, v in st.items()}


def ic_lines(header, band, nb, ports="", ring="xr.", per_line=8, table=None):
    """The .ic lines of the steady start (every stage output and bank node) for a deck."""
    items = [f"v({n})={v:.5f}" for n, v in ic_map(state(header, band, nb, table), ports, ring).items()]
    return ([f"* the ring's steady start (benches/ring_start.py, {condition(header)}, band {band}): every "
             "stage output and band-bank node at its oscillating state"] +
            [".ic " + " ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)])


# ------------------------------------------------------------------------------------------------
# reading a generating run
# ------------------------------------------------------------------------------------------------

def fit_run(w, vdd, banks, switches, band, last_s=LAST_NS * 1e-9):
    """From one free run's waveforms w ({name: array}, names as in the generating deck): cm, the
    snapshot offsets at the last rising crossing of p0 - n0, each bit's (m, g, rms residual) for
    its state at this band (pooled over the banks), and the period in windows. Fails on a run
    with too few periods in the window."""
    import measure as m
    t = np.asarray(w["time"], float)
    rise = m.crossings(t, w["v(p0)"] - w["v(n0)"], 0.0, True, 0.05 * vdd)
    t_end = t[-1]
    last = rise[rise >= t_end - last_s]
    if last.size < 6:
        raise RingStartError(f"generating run: {last.size} periods in the last {last_s * 1e9:g} ns")
    sel = (t >= last[0]) & (t <= last[-1])
    tt = t[sel]

    def mean(v):
        v = np.asarray(v, float)[sel]
        return float(np.trapezoid(v, tt) / (tt[-1] - tt[0]))
    outs = {f"{side}{s}": w[f"v({side}{s})"] for s in range(STAGES) for side in "pn"}
    cms = {k: mean(v) for k, v in outs.items()}
    cm = float(np.mean(list(cms.values())))
    t_snap = last[-1]
    snap = {k: float(np.interp(t_snap, t, v)) - cm for k, v in outs.items()}
    bits = {}
    for bit, node_p, node_n in switches:
        xs, ys = [], []
        for inst, s in banks.items():
            for node, side in ((node_p, "p"), (node_n, "n")):
                xs.append(np.asarray(outs[f"{side}{s}"], float)[sel] - cm)
                ys.append(np.asarray(w[f"v(xr.{inst}.{node})"], float)[sel])
        x, y = np.concatenate(xs), np.concatenate(ys)
        a = np.array([np.ones_like(x), x]).T
        sol, *_ = np.linalg.lstsq(a, y, rcond=None)
        res = float(np.sqrt(np.mean((a @ sol - y) ** 2)))
        bits[str(bit)] = {"on" if (band >> bit) & 1 else "off": {"m": float(sol[0]), "g": float(sol[1]), "rms": res}}
    # each line's mean over the run's first 10 ns from 5 ns on, with the slope of the end: how far the
    # inner nodes moved over the run
    early = (t >= 5e-9) & (t < 15e-9)
    m_early = {}
    for bit, node_p, node_n in switches:
        line = list(bits[str(bit)].values())[0]
        vals = [np.asarray(w[f"v(xr.{inst}.{node})"], float)[early]
                - line["g"] * (np.asarray(outs[f"{side}{s}"], float)[early] - cm)
                for inst, s in banks.items() for node, side in ((node_p, "p"), (node_n, "n"))]
        m_early[str(bit)] = float(np.mean(np.concatenate(vals))) * 1e3 if early.any() else float("nan")
    windows = []
    for lo in np.arange(0.0, t_end - 1e-12, 5e-9):
        e = rise[(rise >= lo) & (rise < lo + 5e-9)]
        if e.size >= 3:
            windows.append([float(lo * 1e9), float((e[-1] - e[0]) / (e.size - 1) * 1e12)])
    return {"cm": cm, "cm_spread": float(max(cms.values()) - min(cms.values())), "snap": snap, "bits": bits,
            "period_ps": windows, "m_early_mv": m_early}


def merge(fits, meta):
    """One table entry from the fits of the runs at BANDS: cm and the snapshot their means, each
    bit's on and off lines from the run where it was on or off."""
    if not fits:
        raise RingStartError("no run to merge")
    entry = {"cm": float(np.mean([f["cm"] for f in fits])),
             "snap": {k: float(np.mean([f["snap"][k] for f in fits])) for k in fits[0]["snap"]},
             "bits": {}, "runs": meta}
    for f in fits:
        for bit, lines in f["bits"].items():
            entry["bits"].setdefault(bit, {}).update(lines)
    missing = [b for b, lines in entry["bits"].items() if set(lines) != {"on", "off"}]
    if missing:
        raise RingStartError(f"bits {missing} lack an on or an off line (bands {BANDS})")
    return entry


# ------------------------------------------------------------------------------------------------
# generating
# ------------------------------------------------------------------------------------------------

def guess(nb):
    """The first start of a condition without an entry: all outputs at 0.6 V, stage 0 split by
    +-3 mV, the inner nodes at vss."""
    return {"cm": 0.6, "snap": {f"{side}{s}": (0.003 if side == "p" else -0.003) if s == 0 else 0.0
                                for s in range(STAGES) for side in "pn"},
            "bits": {str(b): {"on": {"m": 0.0, "g": 0.0}, "off": {"m": 0.0, "g": 0.0}} for b in range(nb)}}


def generate(corner, temp, run_ns, out, table_path=TABLE, log=print, reuse=False, reset_m=False):
    sys.path.insert(0, str(HERE))
    import blockmeas as bm
    import header as hdr
    import kitcells
    import measure as m
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    spec = {c["name"]: c for c in limits["corner"]}[corner]
    temp = spec["temp"] if temp is None else temp
    header = hdr.header(corner, temp=temp)
    vdd = spec["vdd"]
    key = condition(header)
    run = Path(out) / key
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    f"osdi {__import__('os').environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    import os
    env = os.environ.copy()
    env["SPICE_USERINIT_DIR"] = str(run)
    import loop
    netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in loop.LEAVES)
    import dummies
    netlist = dummies.with_dummies(netlist)
    kitcells.extract(bm.KIT, run / "kit_cells.sp")
    dk = bm.Decks(run, header, netlist, vdd, spec["params"]["fref"])
    banks, switches = structure()
    table = load(table_path) if Path(table_path).is_file() else {"conditions": {}}
    saves = [f"v({s}{k})" for k in range(STAGES) for s in "pn"] + \
        [f"v(xr.{inst}.{node})" for inst in banks for _, a, c in switches for node in (a, c)]

    def runs(start, ns, tag):
        fits, meta = [], []
        for band in BANDS:
            st = ic_map(state(header, band, dk.nb, {"conditions": {key: start}}, (banks, switches)), "", "xr.")
            # the deck's start is this run's (the entry so far, or the guess), not the table's
            dk.start_ic = lambda _band, st=st: ".ic " + " ".join(f"v({n})={v:.5f}" for n, v in st.items())
            # the period is not known before the run: 2 ps is more than STEPS_PER_PERIOD steps a period
            # for any ring below 8 GHz (the range tops near 6.3 GHz)
            name = f"w_{band}{tag}"
            text = dk.free_deck(band, CODE, ns * 1e-9, 2e-12, saves=saves, name=name)
            cost = bm.Cost()
            t0 = time.time()
            deck, log_file = run / f"{name}.sp", run / f"{name}.log"
            if reuse and deck.is_file() and deck.read_text() == text and log_file.is_file() \
                    and "RUN_DONE" in log_file.read_text(errors="replace"):
                log(f"{key} band {band}: the run of this very deck reused ({deck})")
            else:
                bm.run_ngspice(text, run, name, env, cost, "ring_start")
            w = m.read_wrdata(run / f"{name}.txt")
            fit = fit_run(w, vdd, banks, switches, band, last_s=min(LAST_NS, ns / 3) * 1e-9)
            fits.append(fit)
            meta.append({"band": band, "code": CODE, "ns": ns, "cm": fit["cm"], "cm_spread": fit["cm_spread"],
                         "period_ps": fit["period_ps"], "core_minutes": cost.minutes()["total"],
                         "wall_s": time.time() - t0, "m_early_mv": fit["m_early_mv"],
                         "bit_rms_mv": {b: 1e3 * list(v.values())[0]["rms"] for b, v in fit["bits"].items()}})
            log(f"{key} band {band}{tag}: cm {fit['cm'] * 1e3:.2f} mV, periods "
                + " ".join(f"{p:.3f}" for _, p in fit["period_ps"]) + f" ps, {cost.minutes()['total']:.2f} core-minutes")
        return fits, meta

    start = table["conditions"].get(key)
    if start is None:
        # no entry yet: a short pass from the guess gives cm, the snapshot and the lines' slopes
        fits, pre_meta = runs(guess(dk.nb), PRE_NS, "_pre")
        start, how = merge(fits, pre_meta), "pre-pass from the guess"
    else:
        how = "the entry before"
    if reset_m or how.startswith("pre-pass"):
        # each inner node's mean is its DC balance through its 1 Mohm to vss, near vss; a start
        # from a guessed cm leaves it off by the guess's error for hundreds of ns (bit 5's tau is
        # 122 ns at tt, 175 ns at ss), so the main runs start it at vss and measure where it goes
        start = json.loads(json.dumps(start))
        for lines in start["bits"].values():
            for line in lines.values():
                line["m"] = 0.0
        how += ", inner-node means at vss"
    fits, meta = runs(start, run_ns, "")
    for item in meta:
        item["start"] = how
    entry = merge(fits, meta)
    table = load(table_path) if Path(table_path).is_file() else {"conditions": {}}
    table["about"] = ("benches/ring_start.py generate: the ring's oscillating state by condition "
                      "(cm, snapshot offsets, bank bit lines m + g (out - cm)); do not edit by hand")
    table["conditions"][key] = entry
    Path(table_path).write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    log(f"{key}: written to {table_path}")
    return entry


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("generate")
    g.add_argument("--corner", required=True)
    g.add_argument("--temp", type=float)
    g.add_argument("--ns", type=float, default=RUN_NS)
    g.add_argument("--out", default=str(ROOT / "build" / "ring_start"))
    g.add_argument("--reuse", action="store_true", help="reuse a finished run of the very same deck")
    g.add_argument("--reset-m", action="store_true", help="start the inner nodes' means at vss")
    sub.add_parser("show")
    a = ap.parse_args(argv)
    if a.cmd == "generate":
        generate(a.corner, a.temp, a.ns, a.out, reuse=a.reuse, reset_m=a.reset_m)
    else:
        for key, e in sorted(load()["conditions"].items()):
            print(f"{key}: cm {e['cm'] * 1e3:.2f} mV, runs " + ", ".join(
                f"band {r['band']} cm {r['cm'] * 1e3:.2f} mV, last period {r['period_ps'][-1][1]:.3f} ps"
                for r in e["runs"]))


if __name__ == "__main__":
    try:
        main()
    except RingStartError as error:
        print(f"ring_start failed: {error}", file=sys.stderr)
        sys.exit(1)
