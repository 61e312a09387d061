#!/usr/bin/env python3
"""docs/margins.md from one sign-off run: how each range and overlap margin moves when every wire
load is doubled, end by end, and the lock rows at 1x and 2x.

Reads RUN/spec/values.csv (the sign-off's table: row,where,value,unit,netlist) and the locked
limits (signoff/ilcm.limits.toml), and writes the table for the rows range_low, range_high and
band_overlap (1x: bench ring) against range_low_wire2x, range_high_wire2x and band_overlap_wire2x
(2x: bench wire2x), at every corner and temperature of the run, then lock (bench loop) against
injection_lock_wire2x (bench wire2x) at each corner.

Margin: the distance inside the limit as a share of the limit for the range rows (a maximum:
(limit - figure) / limit; a minimum: (figure - limit) / limit), and in percentage points above the
limit for band_overlap (its figure is itself a share). Move: the 2x margin minus the 1x one. The
worst end of a row is the one with the smallest 1x margin. An end that the run has no value for is
written as not run there; a row with no value at any end, a garbled line, a unit that is not the
limit's or a where that is not a corner and temperature fails.

Usage: python3 benches/margins.py --run build/signoff/ilcm --run-name "the CI-style run of commit X"
       [--out docs/margins.md] [--check]
The output is a generated file: it says so and names its run.
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402  (run_label: a run folder named from its build/ folder on)

ROOT = Path(__file__).resolve().parent.parent
PAIRS = [("range_low", "range_low_wire2x"), ("range_high", "range_high_wire2x"),
         ("band_overlap", "band_overlap_wire2x")]
LOCK = ("lock", "injection_lock_wire2x")
WHERE_RE = re.compile(r"^(\w+)(?: temp=(-?\d+(?:\.\d+)?))?$")


class MarginError(RuntimeError):
    pass


def read_values(path):
    """values.csv -> {(row, corner, temp or None): (value, unit)}; fails on a missing file, a missing
    column, a garbled value or where, or a row given twice at one place."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no values file {path}")
    out = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        need = {"row", "where", "value", "unit"}
        if rd.fieldnames is None or not need <= set(rd.fieldnames):
            raise MarginError(f"{path}: columns {rd.fieldnames}, need {sorted(need)}")
        for n, r in enumerate(rd, 2):
            m = WHERE_RE.match(r["where"] or "")
            if not m:
                raise MarginError(f"{path} line {n}: where {r['where']!r} is not 'CORNER' or 'CORNER temp=T'")
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path} line {n}: value {r['value']!r} is not a number") from None
            key = (r["row"], m.group(1), None if m.group(2) is None else float(m.group(2)))
            if key in out:
                raise MarginError(f"{path} line {n}: {key} given twice")
            out[key] = (v, r["unit"] or "")
    if not out:
        raise MarginError(f"{path}: no values")
    return out


def limits(path=ROOT / "signoff" / "ilcm.limits.toml"):
    spec = tomllib.loads(Path(path).read_text())
    return {s["name"]: s for s in spec["spec"]}


def margin(row, value):
    """(margin, kind): a share of the limit for a maximum or a minimum in a unit other than %, points
    above the limit for a minimum in %."""
    if "max" in row and "min" in row:
        raise MarginError(f"row {row['name']}: a window, not a one-sided limit")
    if "max" in row:
        lim = float(row["max"])
        return (lim - value) / abs(lim), "share"
    if "min" not in row:
        raise MarginError(f"row {row['name']}: no limit")
    lim = float(row["min"])
    if row.get("unit") == "%":
        return value - lim, "points"
    return (value - lim) / abs(lim), "share"


def fmt_margin(x, kind):
    return f"{100 * x:.1f} %" if kind == "share" else f"{x:+.1f} pp"


def fmt_move(x, kind):
    return f"{100 * x:+.1f} pp" if kind == "share" else f"{x:+.1f} pp"


def ends(values, rows):
    """Every (corner, temp) at which any of the rows has a value, in a fixed order."""
    return sorted({(c, t) for (r, c, t) in values if r in rows and t is not None},
                  key=lambda e: (e[0], e[1]))


def table(values, lims):
    """The table's lines and the worst end of each 1x row."""
    lines = ["| row, end | limit | 1x figure | 1x margin | 2x figure | 2x margin | move |",
             "|---|---|---|---|---|---|---|"]
    worst = {}
    for r1, r2 in PAIRS:
        row1, row2 = lims[r1], lims[r2]
        es = ends(values, (r1, r2))
        if not any((r1, c, t) in values for c, t in es):
            raise MarginError(f"no value of {r1} in the run")
        lim = (f"<= {row1['max']:g}" if "max" in row1 else f">= {row1['min']:g}") + f" {row1.get('unit', '')}".rstrip()
        cells, m1s = [], {}
        for c, t in es:
            a, b = values.get((r1, c, t)), values.get((r2, c, t))
            for got, row in ((a, row1), (b, row2)):
                if got is not None and got[1] != row.get("unit", ""):
                    raise MarginError(f"{row['name']} at {c} {t:g} C: unit {got[1]!r}, the limit's is {row.get('unit')!r}")
            m1 = margin(row1, a[0]) if a else None
            m2 = margin(row2, b[0]) if b else None
            if m1:
                m1s[(c, t)] = m1[0]
            cells.append(((c, t), a, m1, b, m2))
        w = min(m1s, key=m1s.get)
        worst[r1] = w
        for (c, t), a, m1, b, m2 in cells:
            name = f"{r1}, {c} {t:g} C" + (" (worst)" if (c, t) == w else "")
            unit = row1.get("unit", "")
            f1 = f"{a[0]:.5g} {unit}" if a else "not run"
            f2 = f"{b[0]:.5g} {unit}" if b else "not run"
            mv = fmt_move(m2[0] - m1[0], m1[1]) if (m1 and m2) else "-"
            lines.append(f"| {name} | {lim} | {f1} | {fmt_margin(*m1) if m1 else '-'} | {f2} | "
                         f"{fmt_margin(*m2) if m2 else '-'} | {mv} |")
    for c in sorted({c for (r, c, t) in values if r in LOCK}):
        a, b = values.get((LOCK[0], c, None)), values.get((LOCK[1], c, None))
        def lk(x):
            return "not run" if x is None else f"{x[0]:g}" + (" (met)" if x[0] >= 1 else " (missed)")
        lines.append(f"| lock, {c} | locked = 1 | {lk(a)} (closed loop) | - | {lk(b)} (injected ring, DAC static) | - | "
                     "not the same bench |")
    return lines, worst


def render(run_name, run_label, values, lims):
    lines, worst = table(values, lims)
    head = ["## Margins at 1x and 2x wire load", "",
            f"Generated by benches/margins.py from the spec/values.csv of **{run_name}** ({run_label}) and the",
            "specification's limits; do not edit it by hand. 1x: the schematic with its estimated wire loads",
            "(0.15 fF a driven net, times cscale), bench ring; 2x: the same netlists with every wire load doubled",
            "(wmult 2, bench wire2x). Every range and overlap figure is a settled reading of the ring sweep",
            "(docs/notes/ring-sweep-settled.md). Margin: the distance inside the limit as a share of the limit",
            "(range rows), or in points above 10 % (band_overlap); move: the 2x margin minus the 1x one. The",
            "lock rows do not compare like for like: at 1x the closed loop with its tracking DAC, at 2x the",
            "injected ring at a static DAC.", ""]
    tail = ["", "Worst ends at 1x: " + "; ".join(f"{r} {c} {t:g} C" for r, (c, t) in worst.items()) + "."]
    return "\n".join(head + lines + tail) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="a sign-off run folder (holds spec/values.csv)")
    ap.add_argument("--run-name", required=True)
    ap.add_argument("--out", default=str(ROOT / "docs" / "margins.md"))
    ap.add_argument("--check", action="store_true", help="write nothing; fail when --out differs")
    args = ap.parse_args(argv)
    label = datasheet.run_label(args.run)
    try:
        text = render(args.run_name, label, read_values(Path(args.run) / "spec" / "values.csv"), limits())
    except (MarginError, KeyError, OSError) as e:
        print(f"margins: FAILED: {e}", file=sys.stderr)
        return 1
    out = Path(args.out)
    if args.check:
        if not out.is_file() or out.read_text() != text:
            print(f"margins: FAILED: {out} does not follow from {args.run}", file=sys.stderr)
            return 1
        print(f"margins: {out} follows from {args.run}")
        return 0
    out.write_text(text)
    print(f"margins: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
