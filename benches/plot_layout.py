#!/usr/bin/env python3
"""The logic's layout plot: the routed ilcm_ctrl's cell outlines, drawn from the flow's DEF.

Reads a flow run folder (flow/run.sh's, build/flow by default):
  RUN/results/asap7/ilcm_ctrl/base/6_final.def   the routed layout: its die, rows and placed cells
and the kit's standard-cell LEF (the cells' sizes; $FLOW_HOME/platforms/asap7/lef/, the flow's
SC_LEF for the RVT cells it placed), and draws every placed cell as its outline (the LEF's SIZE,
turned by the cell's orientation) inside the die, coloured by kind: flip-flops, clock tree (the
clock-tree step's buffers and loads), other buffers (the repair steps' input, output and hold
buffers), other logic, tie and tap cells, fill and decap. Nets are not drawn.

The PNG is a generated file: it says in its title that it is generated, by this script, from which
run, and it carries in its PNG text fields the run's name (Source), the DEF's SHA-256 (DEF-SHA256)
and this script (Software), which benches/datasheet.py compares with the flow run it is given.

Fails (exit 1, a line saying why) on a missing DEF or LEF, a DEF without units, die or
components, a component line that cannot be read, a cell that is not placed, and a cell whose size
no LEF gives.

Usage: python3 benches/plot_layout.py RUN OUT.png --run-name "NAME" [--lef FILE ...]
"""
import argparse
import hashlib
import os
import re
import sys
import textwrap
from pathlib import Path

DEF_PATH = Path("results") / "asap7" / "ilcm_ctrl" / "base" / "6_final.def"
SC_LEF = "asap7sc7p5t_28_R_1x_220121a.lef"
SOFTWARE = "benches/plot_layout.py"
# Orientations whose outline is the LEF's width across and height up; the other four turn it.
UPRIGHT = {"N", "S", "FN", "FS"}
TURNED = {"E", "W", "FE", "FW"}
KINDS = (  # (kind, colour, label), drawn in this order
    ("fill", "#e6e6e6", "fill and decap"),
    ("tie_tap", "#9e9e9e", "tie and tap cells"),
    ("logic", "#f28e2b", "other logic"),
    ("buffer", "#59a14f", "input, output and repair buffers"),
    ("clock", "#e15759", "clock tree"),
    ("seq", "#4e79a7", "flip-flops"),
)


class LayoutError(Exception):
    """An input the plot cannot be drawn from."""


def read_lef_sizes(texts):
    """{macro: (width, height) in microns} from the LEF texts; a macro without SIZE fails."""
    sizes = {}
    for text in texts:
        for m in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
            name, body = m.group(1), m.group(2)
            s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
            if not s:
                raise LayoutError(f"LEF macro {name} has no SIZE")
            sizes[name] = (float(s.group(1)), float(s.group(2)))
    if not sizes:
        raise LayoutError("no MACRO with a SIZE in the LEF files")
    return sizes


def statements(section):
    """The ';'-ended statements of a DEF section body, each as a list of words."""
    words, out = [], []
    for w in section.split():
        if w == ";":
            if words:
                out.append(words)
            words = []
        elif w.endswith(";"):
            words.append(w[:-1])
            out.append(words)
            words = []
        else:
            words.append(w)
    if words:
        raise LayoutError(f"DEF statement not closed by ';': {' '.join(words[:8])}")
    return out


def parse_def(text):
    """{"units": dbu a micron, "die": (x0, y0, x1, y1) in microns, "cells": [(name, macro, x, y,
    orient)] with x, y in microns}; fails on anything it cannot read."""
    m = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not m:
        raise LayoutError("the DEF has no UNITS DISTANCE MICRONS line")
    dbu = int(m.group(1))
    m = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;",
                  text, re.M)
    if not m:
        raise LayoutError("the DEF has no two-corner DIEAREA line")
    die = tuple(int(v) / dbu for v in m.groups())
    m = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\s*$", text, re.M | re.S)
    if not m:
        raise LayoutError("the DEF has no COMPONENTS section")
    count = int(m.group(1))
    cells = []
    for st in statements(m.group(2)):
        if st[0] != "-" or len(st) < 3:
            raise LayoutError(f"DEF component not read: {' '.join(st[:8])}")
        name, macro = st[1], st[2]
        place = None
        for i, w in enumerate(st):
            if w in ("PLACED", "FIXED", "COVER") and i > 0 and st[i - 1] == "+":
                try:
                    if st[i + 1] != "(" or st[i + 4] != ")":
                        raise IndexError
                    x, y, orient = int(st[i + 2]), int(st[i + 3]), st[i + 5]
                except (IndexError, ValueError):
                    raise LayoutError(f"DEF component {name}: placement not read: "
                                      f"{' '.join(st[i:i + 6])}") from None
                place = (x / dbu, y / dbu, orient)
        if place is None:
            raise LayoutError(f"DEF component {name} ({macro}) is not placed")
        if place[2] not in UPRIGHT | TURNED:
            raise LayoutError(f"DEF component {name}: orientation {place[2]!r}")
        cells.append((name, macro) + place)
    if len(cells) != count:
        raise LayoutError(f"the DEF announces {count} components and lists {len(cells)}")
    return {"units": dbu, "die": die, "cells": cells}


def kind(name, macro):
    """The plot's kind of one cell, from its instance name and its kit cell."""
    if macro.startswith(("FILLER", "DECAP")):
        return "fill"
    if macro.startswith(("TIE", "TAPCELL")):
        return "tie_tap"
    if name.startswith(("clkbuf", "clkload")):
        return "clock"
    if macro.startswith(("DFF", "DHL", "DLL", "SDF", "ICG", "ASYNC")):
        return "seq"
    if macro.startswith("BUF"):
        return "buffer"
    return "logic"


def outlines(layout, sizes):
    """[(kind, x, y, w, h)] of every placed cell in microns; fails on a cell no LEF sizes."""
    out = []
    for name, macro, x, y, orient in layout["cells"]:
        if macro not in sizes:
            raise LayoutError(f"cell {name}: no LEF gives the size of {macro}")
        w, h = sizes[macro]
        if orient in TURNED:
            w, h = h, w
        out.append((kind(name, macro), x, y, w, h))
    return out


def sha256(path):
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def draw(layout, rects, out, run_name, def_hash):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PatchCollection
    from matplotlib.patches import Patch, Rectangle

    x0, y0, x1, y1 = layout["die"]
    fig, ax = plt.subplots(figsize=(6.4, 7.0), dpi=100)
    handles = []
    for k, colour, label in KINDS:
        boxes = [Rectangle((x, y), w, h) for kk, x, y, w, h in rects if kk == k]
        if not boxes:
            continue
        ax.add_collection(PatchCollection(boxes, facecolor=colour, edgecolor="white", linewidth=0.1))
        handles.append(Patch(facecolor=colour, label=f"{label} ({len(boxes)})"))
    ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="black", lw=0.8))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    source = textwrap.fill(f"generated by {SOFTWARE} from 6_final.def of {run_name}", 90)
    ax.set_title(f"ilcm_ctrl, routed: cell outlines ({x1 - x0:.2f} x {y1 - y0:.2f} um die)\n"
                 + source, fontsize=8)
    ax.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.09), ncol=2,
              fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(out, bbox_inches="tight", pad_inches=0.1,
                metadata={"Title": "ilcm_ctrl routed layout, cell outlines",
                          "Source": run_name, "DEF-SHA256": def_hash, "Software": SOFTWARE})
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="the flow run folder (flow/run.sh's FLOW_OUT, build/flow)")
    ap.add_argument("out", help="the PNG to write (docs/plots/logic_layout.png)")
    ap.add_argument("--run-name", required=True, help="the run's name, written into the plot")
    ap.add_argument("--lef", action="append",
                    help="a standard-cell LEF (default: the flow's SC_LEF under $FLOW_HOME)")
    args = ap.parse_args(argv)
    try:
        def_file = Path(args.run) / DEF_PATH
        if not def_file.is_file():
            raise LayoutError(f"no {def_file}")
        lefs = args.lef
        if not lefs:
            home = os.environ.get("FLOW_HOME")
            if not home:
                raise LayoutError("FLOW_HOME is not set and no --lef was given")
            lefs = [str(Path(home) / "platforms" / "asap7" / "lef" / SC_LEF)]
        texts = []
        for lef in lefs:
            if not Path(lef).is_file():
                raise LayoutError(f"no LEF {lef}")
            texts.append(Path(lef).read_text(errors="replace"))
        layout = parse_def(def_file.read_text(errors="replace"))
        rects = outlines(layout, read_lef_sizes(texts))
        draw(layout, rects, args.out, args.run_name, sha256(def_file))
    except LayoutError as e:
        print(f"plot_layout: FAILED: {e}", file=sys.stderr)
        return 1
    counts = {k: sum(1 for r in rects if r[0] == k) for k, _, _ in KINDS}
    print(f"plot_layout: wrote {args.out}: {len(rects)} cells "
          + ", ".join(f"{k} {n}" for k, n in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
