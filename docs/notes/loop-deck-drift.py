#!/usr/bin/env python3
"""Scratch diagnostic for docs/notes/loop-deck-drift.md (not a bench, no figure of the sign-off).

Builds runs of the loop bench's macro from a loop bench pre-run deck (loop_free.sp written by
benches/loop.py): no logic (the DAC pins tied by kit tie cells at the pre-run's code or code=N),
the ring started from the deck's own .ic; free (the reference held low) or, with inject_ps, open
loop with reference edges every 4 ns (fref 250 MHz, 18 ps edges) from that time on. A run
writes waves.txt every 20 ns. A variant keeps the whole macro or drops groups of its parts (a
copy of ilcm_analog without those instances; every output net they drove is held at vss by 1 kohm).
measure() reads the ring's frequency from stage 0's differential crossings (and clk_i's rising
edges where the buffer is kept) in windows, and the window means of saved nodes; measure_inj()
the delay from each reference edge to the next clk_i edge, and bb before the next edge.

  python3 loop-deck-drift.py build SRC_DECK RUN_DIR VARIANT [T_STOP_NS [inject_ps=PS] [code=N]]
  python3 loop-deck-drift.py measure RUN_DIR [WINDOW_NS]
  python3 loop-deck-drift.py measure-inj RUN_DIR

VARIANT: "whole", or "-" joined names of the groups to drop (pg, bbpd, d2s, div2, dcd), or
"only-X" (drop every group but X; "only-none" drops them all: ring_osc alone with the macro's pins).
"""
import re
import sys
from pathlib import Path

import numpy as np

GROUPS = {  # instance names of ilcm_analog, by part; the nets each group drives
    "pg": (["xrefg", "xpg"], ["pulse", "clk_bb", "ref_g"]),
    "bbpd": (["xbb3", "xbb1", "xbb0", "xbb2", "xbbx"], ["q3", "q1", "bb"]),
    "d2s": (["xoi", "xoib", "xoq", "xoqb", "xod1a", "xod1b", "xod3a", "xod3b"],
            ["clk_i", "clk_ib", "clk_q", "clk_qb"]),
    "div2": (["xdv1", "xdv2", "xdv3", "xdd0", "xdd2", "xdd3"], ["dv1p", "dv1n", "dv2p", "dv2n", "div8", "dv3n"]),
    "dcd": (["xdc0", "xdc1", "xdc2", "xdc3"],
            ["dcd_hi0", "dcd_hi1", "dcd_hi2", "dcd_hi3", "dcd_lo0", "dcd_lo1", "dcd_lo2", "dcd_lo3"]),
}
# nodes saved when their part is kept (the ring's are always kept)
SAVES = {
    "ring": ["xip.p0", "xip.n0", "xip.p1", "xip.n1", "xip.p2", "xip.n2", "xip.p3", "xip.n3", "xip.vbn",
             "xip.xring.vbp", "xip.xring.xbk0.a5", "xip.xring.xbk0.c5", "xip.xring.xbk0.a4",
             "xip.xring.xbk1.a5", "xip.xring.xbk0.a0", "xip.xring.xinj0.ip", "ibias"],
    "pg": ["xip.xpg.von", "xip.xpg.nrc", "xip.xpg.r", "xip.pulse", "xip.clk_bb"],
    "bbpd": ["xip.xbb3.xin.s", "xip.xbb0.xin.s"],
    "d2s": ["clk_i", "xip.xoi.xin.ga", "xip.xoi.xin.gb", "xip.xoi.xin.a", "xip.xod1a.xin.ga"],
    "div2": ["xip.xdv1.xin.t", "xip.xdv1.xin.ap", "xip.xdd0.xin.t", "xip.xdd0.xin.ap", "div8"],
    "dcd": ["xip.xdc0.avg"],
}
DROP_TOP = re.compile(r"^(Vra|Vrb|Bmx|Vrst|Aa2d|Acore|Ad2a|Ad2an|\.model a2d|\.model d2a|\.model d2an|"
                      r"Xo_d\d|\.control|\.endc|\.end$|\.save|\.option|tran |stop |set |option |wrdata|echo|"
                      r"rusage|quit)")


def dropped(variant):
    if variant == "whole":
        return set()
    if variant.startswith("only-"):
        keep = variant[5:]
        if keep != "none" and keep not in GROUPS:
            raise SystemExit(f"unknown group {keep}")
        return set(GROUPS) - {keep}
    names = set(variant.split("-"))
    bad = names - set(GROUPS)
    if bad:
        raise SystemExit(f"unknown group(s) {sorted(bad)}")
    return names


def cut_macro(text, drop):
    """ilcm_analog's text without the instances of the dropped groups (continuation lines too)."""
    gone = {inst for g in drop for inst in GROUPS[g][0]}
    out, skipping = [], False
    for line in text.splitlines():
        if line.startswith("+") and skipping:
            continue
        skipping = line.split()[0].lower() in gone if line.strip() and not line.startswith("*") else False
        if skipping:
            continue
        if line.startswith(".ends ilcm_analog"):
            out += [f"Rhold_{net} {net} vss 1k" for g in sorted(drop) for net in GROUPS[g][1]]
        out.append(line)
    return "\n".join(out) + "\n"


def build(src, run, variant, t_stop_ns=200.0, dump_ns=20.0, inject_ps=None, code=None):
    """inject_ps: the first reference edge (ps; none: the reference held low); code: the DAC code
    (default: the pre-run's, from its .ic)."""
    src, run = Path(src), Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    drop = dropped(variant)
    text = src.read_text()
    ip_dir = Path(__file__).resolve().parents[2] / "ip"
    if code is None:
        code = 0
        for k, volts in re.findall(r"^\.ic v\(d(\d)\)=([0-9.]+)", text, re.M):
            code |= (float(volts) > 0.35) << int(k)
    lines = []
    for line in text.splitlines():
        if DROP_TOP.match(line) or re.match(r"^\.ic v\((ln_)?d\d\)", line) or "cosim_model.sp" in line:
            continue
        m = re.match(r'^\.include "(.*)/ip/(\w+\.sp)"', line)
        if m:
            name = m.group(2)
            if name == "ilcm_analog.sp":
                (run / name).write_text(cut_macro((ip_dir / name).read_text(), drop))
                line = f'.include "{run / name}"'
            else:
                line = f'.include "{ip_dir / name}"'
        elif line.startswith(".include") and "kit_cells.sp" in line:
            kit = Path(line.split('"')[1])
            (run / "kit_cells.sp").write_text(kit.read_text())
            line = f'.include "{run / "kit_cells.sp"}"'
        lines.append(line)
    if inject_ps is None:
        lines.append(f"* the reference held low (no edge), the DAC pins tied at code {code}, no logic")
        lines.append("Vrm refm 0 0")
    else:
        lines.append(f"* reference edges from {inject_ps} ps (18 ps edges, 4 ns), the DAC pins tied at code "
                     f"{code}, no logic (open loop)")
        lines.append(f"Vrm refm 0 pulse(0 {{vdd}} {inject_ps}p 18p 18p 1982.000p 4000.000p)")
    for k in range(10):
        cell = "TIEHIx1_ASAP7_75t_L" if (code >> k) & 1 else "TIELOx1_ASAP7_75t_L"
        lines.append(f"Xt_d{k} 0 vddd d{k} {cell}")
    saves = SAVES["ring"] + [n for g in GROUPS if g not in drop for n in SAVES[g]] + \
        (["ref"] + (["bb"] if "bbpd" not in drop else []) if inject_ps is not None else [])
    vecs = " ".join(f"v({n})" for n in saves) + " i(vdda)"
    lines += [".option method=trap minbreak=1e-14 klu rshunt=1e10 itl4=40",
              f".save {vecs}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    t = dump_ns
    first = True
    while t < t_stop_ns - 1e-9:
        lines.append(f"stop when time > {t:g}n")
        lines.append(f"tran 4.2p {t_stop_ns:g}n 0 4.2p" if first else "resume")
        lines += [f"wrdata {run / 'waves.txt'} {vecs}", f"echo DUMP {t:g}", "delete all"]
        first, t = False, t + dump_ns
    lines.append(f"tran 4.2p {t_stop_ns:g}n 0 4.2p" if first else "resume")
    lines += [f"wrdata {run / 'waves.txt'} {vecs}", "echo FREE_TRAN_DONE", "rusage totiter traniter tranpoints",
              "quit", ".endc", ".end"]
    (run / "free.sp").write_text("\n".join(lines) + "\n")
    init = src.parent / ".spiceinit"
    (run / ".spiceinit").write_text("\n".join(l for l in init.read_text().splitlines()
                                              if not l.startswith("setcs sourcepath")) + "\n")
    print(f"{run / 'free.sp'}: variant {variant}, dropped {sorted(drop)}, DAC {code}")


def crossings(t, v, level=0.0):
    """Rising crossings of v through level, linearly interpolated."""
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def measure(run, window_ns=10.0):
    path = Path(run) / "waves.txt"
    head = path.open().readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {name: data[:, k] for k, name in enumerate(head)}
    t = col["time"]
    edges = {"ring": crossings(t, col["v(xip.p0)"] - col["v(xip.n0)"])}
    if "v(clk_i)" in col:
        edges["clk_i"] = crossings(t, col["v(clk_i)"], 0.35)
    means = [n for n in head if n.startswith("v(") and n not in ("v(clk_i)",)]
    cm = 0.5 * (col["v(xip.p0)"] + col["v(xip.n0)"])
    print(f"{path}: {t[-1] * 1e9:.2f} ns")
    print("window_ns " + " ".join(f"f_{k}_GHz" for k in edges) + " cm0_mV " +
          " ".join(f"{n[2:-1].replace('xip.', '')}_mV" for n in means))
    w = window_ns * 1e-9
    for k in range(int(t[-1] / w + 1e-6)):
        lo, hi = k * w, (k + 1) * w
        fs = []
        for e in edges.values():
            e = e[(e >= lo) & (e < hi)]
            fs.append((len(e) - 1) / (e[-1] - e[0]) / 1e9 if len(e) > 2 else float("nan"))
        # node means over whole ring periods inside the window
        e = edges["ring"][(edges["ring"] >= lo) & (edges["ring"] < hi)]
        if len(e) < 3:
            continue
        sel = (t >= e[0]) & (t < e[-1])
        tt = t[sel]
        avg = lambda v: np.trapezoid(v[sel], tt) / (tt[-1] - tt[0]) * 1e3
        print(f"{lo * 1e9:4.0f}-{hi * 1e9:<4.0f} " + " ".join(f"{f:.5f}" for f in fs) + f" {avg(cm):.2f} " +
              " ".join(f"{avg(col[n]):.2f}" for n in means))


def measure_inj(run):
    """Injected runs: for each reference edge, the delay to the next rising edge of clk_i (or of
    stage 0's difference without the buffers) and bb just before the next reference edge."""
    path = Path(run) / "waves.txt"
    head = path.open().readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {name: data[:, k] for k, name in enumerate(head)}
    t = col["time"]
    ref = crossings(t, col["v(ref)"], 0.35)
    clk = crossings(t, col["v(clk_i)"], 0.35) if "v(clk_i)" in col else \
        crossings(t, col["v(xip.p0)"] - col["v(xip.n0)"])
    print(f"{path}: {t[-1] * 1e9:.2f} ns, {len(ref)} reference edges")
    print("cycle t_ref_ns delay_ps bb")
    for k, r in enumerate(ref[:-1]):
        nxt = clk[clk > r]
        if not len(nxt) or nxt[0] > t[-1]:
            break
        bb = np.interp(ref[k + 1] - 0.1e-9, t, col["v(bb)"]) if "v(bb)" in col else float("nan")
        print(f"{k:3d} {r * 1e9:8.3f} {(nxt[0] - r) * 1e12:7.2f} {bb:.2f}")


if __name__ == "__main__":
    if sys.argv[1] == "build":
        opts = dict(a.split("=") for a in sys.argv[6:])  # inject_ps=..., code=...
        build(sys.argv[2], sys.argv[3], sys.argv[4], *(float(a) for a in sys.argv[5:6]),
              inject_ps=float(opts["inject_ps"]) if "inject_ps" in opts else None,
              code=int(opts["code"]) if "code" in opts else None)
    elif sys.argv[1] == "measure-inj":
        measure_inj(sys.argv[2])
    elif sys.argv[1] == "measure":
        measure(sys.argv[2], *(float(a) for a in sys.argv[3:4]))
    else:
        raise SystemExit(__doc__)
