#!/usr/bin/env python3
"""Datasheet generator: writes docs/datasheet.md from what a sign-off run leaves.

`signoff run` and `signoff sim` leave RUN/spec/values.csv (RUN = build/signoff/NAME), one line a
figure of a row of the specification at one corner (and condition):
    row,where,value,unit,netlist
    range_low,ff temp=105,2.98,GHz,schematic
    monitor_error,tt,0.0402,%,configured
`row` is a [[spec]] name of the limits file, `where` the corner and, for a row with `at`, its
conditions (`tt temp=-20`), `value` the figure in the row's unit, `unit` the row's unit (blank when it
has none), `netlist` the view that the sign-off command gave the bench. A row that the run did not
measure in full (a run that failed or timed out) has no line at all.

The generator reads the limits file (corners, rows, limits), the pending list (signoff/pending) and
rtl/ilcm_pkg.sv (the interface widths), and writes the datasheet: ports, operating conditions, every
row of the specification with its figure at each corner, the margin to the limit and whether the
figure meets it, the modes, the plots, what is estimated and what is open. Every figure names the run
given by --run-name and the view it comes from (the bench's: schematic, model, doubled wire load).

It fails (exit 1, a line saying why) on a missing or garbled values.csv or pending list, an unparsed
line, a figure of a row or at a corner that the limits file does not have, a unit that is not the
row's, and a row with no figure at a corner where it holds that is not on the pending list. With
--partial (a run of a few benches, such as `signoff sim`), a row with no figure is written as having
no figure in this run, and the datasheet says so in its first lines.

The met / missed words are the figure against the limit of the same row, as the run printed it; the
sign-off verdict itself is the sign-off command's (its report and table in the run folder).

The logic's power and its layout plot come from a flow run (--flow DIR, flow/run.sh's folder):
the power from the flow's own power report (read as benches/flow.py reads it), the plot
docs/plots/logic_layout.png checked against that run's DEF (benches/plot_layout.py writes the DEF's
SHA-256 into it); a missing or garbled report, or a plot drawn from another DEF, fails.

Power by block and the standby current come from the power bench (benches/power.py), not from the
sign-off run: --power FILE (a power.json that `python3 benches/power.py CORNER` leaves in
build/power/CORNER/, once a corner) and --standby FILE (the standby.json of `python3
benches/power.py standby`, build/standby/). Each table names the command and the commit of the
bench code that its file records. The generator fails on such a file when it is missing or garbled,
when an instance's current or a block's sum is missing, when the blocks do not sum to the whole
supply within the bench's tolerance, when a printed figure in the file differs from what its
currents give, and when a block is not one that the datasheet describes (BLOCKS). Without them the
two sections say that no power run was given.

Usage: python3 benches/datasheet.py --run build/signoff/ilcm [--run DIR ...]
           [--run-name "sign-off run of commit abc1234"] [--partial] [--out docs/datasheet.md]
           [--flow build/flow] [--flow-name "the flow run of that sign-off run"]
           [--power build/power/tt/power.json ...] [--standby build/standby/standby.json]
           [--limits signoff/ilcm.limits.toml] [--pending signoff/pending] [--check]
--check writes nothing and fails when the file at --out differs from what would be written.

Without the run (a fresh clone: the sign-off run's folder is not in the tree), `--check-doc` reads the
published file at --out and recomputes from the figures it publishes (the rows' figures at each
corner, the power and standby tables) and the committed limits, pending list, package, netlist,
logic and plots every number and word that follows from them: margins, worst places, met / missed,
pending clauses, shares and sums, the standby run's place and largest current, the power runs'
clk_i edge counts, the corner table, the ports, the modes' reset values, the plot list, the open
list; it fails on any difference beyond the last printed digit and on a file that does not read
(make test runs it). The figures themselves, and the logic's flow section, need their runs (--check
--run); `--check` without --run is --check-doc. `--refresh-doc` writes --out again that way (after a
change of the pending list).
"""
import argparse
import csv
import fnmatch
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import netlist as nl  # noqa: E402
HEADER = ["row", "where", "value", "unit", "netlist"]

# The view of each bench's figures (what the figure comes from). A bench not listed here fails.
VIEWS = {
    "loop": "schematic",
    "ring": "schematic",
    "quadrature": "schematic",
    "model": "model fed by transistor block runs",
    "wire2x": "doubled-wire-load netlist",
    "logic": "logic on the model",
    "monitor": "logic on the model",
    "reset": "logic in Icarus",
    "flow": "routed logic, extracted",
}
# Figures that are estimates, not simulated outcomes (random jitter: devices are silent in transient).
ESTIMATES = {
    "model.jitter_ps": "estimate from sensitivities and device noise",
}
# The plots of docs/plots/, by name: what each shows and the run it was made from.
PLOTS = {
    "lock_tt.png": "the closed loop's lock transient at tt, schematic (benches/plot_lock.py, from the "
                   "loop.json of a loop run at tt; the run is named in the plot's title and its Source field: "
                   "`make plots-from-signoff` draws it from a sign-off run's spec/loop/tt)",
    "step_tt.png": "the reference phase step at tt, transistors against the model (benches/plot_step.py, "
                   "from the same run, named in its title)",
    "tuning_curves.png": "the ring's tuning curves at 1x and 2x wire load, schematic and doubled-wire-load "
                         "netlist (benches/plot_tuning.py, from the ring and wire2x runs at the six ends "
                         "of the sign-off run named in its title)",
    "phase_noise_by_source.png": "the output phase noise by source at tt, an estimate from simulated "
                                 "sensitivities and device noise (benches/plot_noise.py, from the model "
                                 "bench's model.json of the run named in its title)",
    "logic_layout.png": "the routed logic's cell outlines (benches/plot_layout.py, from the DEF of the "
                        "flow run named in the section 'The logic's power and layout', which checks it)",
}


# What each block of ilcm_analog (and of ring_osc inside it) is, for the power tables, by subcircuit.
BLOCKS = {
    "ring_osc": "the ring: four stages, their band banks, the tail DAC, the replica bias, the injection switch",
    "ring_cell": "the four ring stages (source-coupled pairs with triode PMOS loads)",
    "band_bank": "the four band banks (switched capacitors)",
    "tail_dac": "the tail-current DAC and its ibias mirror (the bias)",
    "replica_bias": "the replica bias of the loads (the bias)",
    "inj_switch": "the injection switch and its dummies",
    "and2_kit": "the reference's gate by inj_en (kit AND2)",
    "pulse_gen": "the injection pulse and the detectors' clock",
    "bbpd": "the two bang-bang detectors (stages 0 and 2)",
    "bbpd_dummy": "the detectors' dummy inputs (stages 1 and 3)",
    "xor2_kit": "bb = q0 XOR q2 (kit XOR2)",
    "d2s_buf": "the four output buffers",
    "d2s_dummy": "the output buffers' dummy input networks (stages 1 and 3)",
    "div2": "the three divide-by-2 (div8)",
    "div2_dummy": "the dividers' dummy inputs (stages 0, 2, 3)",
    "dcd": "the four duty-cycle detectors",
}
# The power bench's tolerance on the blocks' sum against the whole supply (benches/power.py).
SUM_REL, SUM_ABS = 1e-3, 1e-9


class DatasheetError(Exception):
    """An input that the datasheet cannot be made from."""


# ---------------------------------------------------------------- the logic's power and layout

LAYOUT_PLOT = "logic_layout.png"


def png_text(path):
    """{key: text} of a PNG's tEXt chunks; fails on a file that is not a PNG or is cut short."""
    import struct
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG")
    out, i = {}, 8
    while i < len(data):
        if i + 8 > len(data):
            raise DatasheetError(f"{path}: cut short in a chunk header")
        n, kind = struct.unpack(">I", data[i:i + 4])[0], data[i + 4:i + 8]
        if i + 12 + n > len(data):
            raise DatasheetError(f"{path}: cut short in a {kind!r} chunk")
        if kind == b"tEXt":
            key, _, val = data[i + 8:i + 8 + n].partition(b"\0")
            out[key.decode("latin-1")] = val.decode("latin-1")
        if kind == b"IEND":
            return out
        i += 12 + n
    raise DatasheetError(f"{path}: no IEND chunk")


def logic_power_and_layout(flow_dir, flow_name, plot_dir, partial):
    """The section on the logic's power (the flow's own power report) and its layout plot, as
    lines; fails on a missing or garbled report, a layout plot that was not drawn from this flow
    run's DEF, and (unless partial) a missing flow run or plot."""
    import flow as flow_bench
    import plot_layout
    lines = ["## The logic's power and layout", ""]
    if flow_dir is None:
        if not partial:
            raise DatasheetError("no flow run given (--flow): the logic's power and layout plot "
                                 "come from one")
        return lines + ["Not in this datasheet: no flow run was given to it.", ""]
    flow_dir = Path(flow_dir)
    name = flow_name or f"the flow run in {flow_dir}"
    try:
        report, figs = flow_bench.read_run(flow_dir)
        power = flow_bench.read_power(flow_dir)
    except flow_bench.FlowError as e:
        raise DatasheetError(f"flow run {flow_dir}: {e}")
    libs = {}
    for c in flow_bench.CORNERS:
        tags = set(re.findall(r"_RVT_([A-Z]{2})_", report["corners"][c].get("liberty", "")))
        if len(tags) != 1:
            raise DatasheetError(f"flow run {flow_dir}: corner {c}'s Liberty files name "
                                 f"{sorted(tags) or 'no'} process corner")
        libs[c] = tags.pop()
    def_file = flow_dir / plot_layout.DEF_PATH
    if not def_file.is_file():
        raise DatasheetError(f"flow run {flow_dir}: no {def_file}")
    try:
        layout = plot_layout.parse_def(def_file.read_text(errors="replace"))
    except plot_layout.LayoutError as e:
        raise DatasheetError(f"flow run {flow_dir}: {e}")
    x0, y0, x1, y1 = layout["die"]
    placed = [c for c in layout["cells"] if plot_layout.kind(c[0], c[1]) != "fill"]
    n_seq = sum(1 for c in placed if plot_layout.kind(c[0], c[1]) == "seq")
    w = lines.append
    w(f"From {name}: OpenROAD-flow-scripts' own power report for the routed and extracted "
      f"ilcm_ctrl (the 'finish report_power' section of its final report, "
      f"{flow_bench.FINISH_REPORT}: OpenSTA's report_power on the OpenRCX parasitics), at the "
      f"flow's clocks (clk_ref {fmt(figs['ref_period_ns'])} ns, div8 {fmt(figs['div_period_ns'])} "
      f"ns, the specification's fastest reference and divided clock) and OpenSTA's default "
      f"switching activity (the flow gives it no activity file, so the figures are not a "
      f"simulated workload), at the flow's two corners:")
    w("")
    w("| corner (Liberty) | total (mW) | internal (mW) | switching (mW) | leakage (mW) |")
    w("|---|---|---|---|---|")
    for c in flow_bench.CORNERS:
        t = power[c]["Total"]
        w(f"| {c} ({libs[c]}) | {fmt(t['total'] * 1e3)} | {fmt(t['internal'] * 1e3)} | "
          f"{fmt(t['switching'] * 1e3)} | {fmt(t['leakage'] * 1e3)} |")
    w("")
    w("These are the logic's own figures, beside the specification's power row (whose figure is the "
      "analog macro's, on transistors at tt); the flow reports at its slow and fast corners only.")
    w("")
    plot = Path(plot_dir) / LAYOUT_PLOT
    if not plot.is_file():
        if not partial:
            raise DatasheetError(f"no layout plot {plot} (python3 benches/plot_layout.py)")
        w("No layout plot in this datasheet.")
        w("")
        return lines
    meta = png_text(plot)
    if meta.get("Software") != plot_layout.SOFTWARE:
        raise DatasheetError(f"{plot} was not made by {plot_layout.SOFTWARE}")
    if meta.get("DEF-SHA256") != plot_layout.sha256(def_file):
        raise DatasheetError(f"{plot} was drawn from another DEF than {def_file}: draw it again "
                             f"from this flow run")
    w(f"The routed layout (docs/plots/{LAYOUT_PLOT}, generated by {plot_layout.SOFTWARE} from "
      f"this run's {plot_layout.DEF_PATH}: the plot carries that DEF's SHA-256, checked here, and "
      f"names its run '{meta.get('Source', '')}'): a {fmt(x1 - x0)} x {fmt(y1 - y0)} um die, "
      f"{len(placed)} cells besides fill and decap, {n_seq} of them flip-flops; cell outlines from "
      f"the kit's LEF sizes, nets not drawn.")
    w("")
    w(f"![the logic's routed layout](plots/{LAYOUT_PLOT})")
    w("")
    return lines


# ---------------------------------------------------------------- inputs

def read_text(path, what):
    """The text of an input file; fails, naming it, when it is not there."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{what} {path} not found")


def read_limits(path):
    """Corners and [[spec]] rows of the limits file."""
    text = read_text(path, "limits file")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"limits file {path} garbled: {e}")
    corners = data.get("corner", [])
    rows = data.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"limits file {path} has no [[corner]] or no [[spec]]")
    names = [r.get("name") for r in rows]
    if any(not n for n in names) or len(set(names)) != len(names):
        raise DatasheetError(f"limits file {path}: a [[spec]] row without a name, or a name twice")
    for r in rows:
        if "min" not in r and "max" not in r:
            raise DatasheetError(f"limits file {path}: row {r['name']} has neither min nor max")
        if "." not in r.get("figure", ""):
            raise DatasheetError(f"limits file {path}: row {r['name']} has no figure BENCH.NAME")
    return corners, rows


def _num(text):
    """A condition's value as a number where it is one (so that -20 and -20.0 compare equal)."""
    try:
        return float(text)
    except ValueError:
        return text


def parse_where(where):
    """'ff temp=105' -> ('ff', {'temp': 105.0}); fails on a garbled field."""
    parts = where.split()
    if not parts or "=" in parts[0]:
        raise DatasheetError(f"garbled where '{where}'")
    conds = {}
    for p in parts[1:]:
        key, sep, val = p.partition("=")
        if not sep or not key or not val or key in conds:
            raise DatasheetError(f"garbled where '{where}'")
        conds[key] = _num(val)
    return parts[0], conds


def expected_places(row, corners):
    """Every (corner, conditions) at which a row holds: its corners times its `at` combinations."""
    names = row.get("corners", [c["name"] for c in corners])
    at = row.get("at", {})
    keys = sorted(at)
    lists = [at[k] if isinstance(at[k], list) else [at[k]] for k in keys]
    places = []
    for c in names:
        for combo in itertools.product(*lists):
            places.append((c, tuple((k, _num(str(v))) for k, v in zip(keys, combo))))
    return places


def read_values(run_dirs, rows, corners):
    """{row: {place: (value, netlist)}} from each run's spec/values.csv; fails on anything garbled."""
    by_name = {r["name"]: r for r in rows}
    allowed = {r["name"]: set(expected_places(r, corners)) for r in rows}
    values = {r["name"]: {} for r in rows}
    for run in run_dirs:
        path = Path(run) / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{path} not found (a sign-off run leaves it in build/signoff/NAME/spec/)")
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
        if not lines or lines[0] != HEADER:
            raise DatasheetError(f"{path}: first line is not '{','.join(HEADER)}'")
        for n, fields in enumerate(lines[1:], start=2):
            where = f"{path}, line {n}"
            if len(fields) != len(HEADER):
                raise DatasheetError(f"{where}: {len(fields)} fields, not {len(HEADER)}: {fields}")
            name, place_text, value_text, unit, netlist = fields
            if name not in by_name:
                raise DatasheetError(f"{where}: row '{name}' is not a row of the limits file")
            corner, conds = parse_where(place_text)
            place = (corner, tuple(sorted(conds.items())))
            if place not in allowed[name]:
                raise DatasheetError(f"{where}: row {name} does not hold at '{place_text}'")
            try:
                value = float(value_text)
            except ValueError:
                raise DatasheetError(f"{where}: value '{value_text}' is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{where}: value '{value_text}' is not finite")
            if unit != by_name[name].get("unit", ""):
                raise DatasheetError(f"{where}: unit '{unit}' is not row {name}'s "
                                     f"'{by_name[name].get('unit', '')}'")
            if not netlist.strip():
                raise DatasheetError(f"{where}: no netlist")
            if place in values[name]:
                raise DatasheetError(f"{where}: row {name} at '{place_text}' given twice")
            values[name][place] = (value, netlist)
    return values


def read_pending(path):
    """[(key, reason)] of the pending list, a line each; fails on a line that is not 'KEY  reason'."""
    text = read_text(path, "pending list")
    items = []
    for n, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        m = re.fullmatch(r"(\S+)\s+(\S.*)", line)
        if not m:
            raise DatasheetError(f"{path}, line {n}: not 'KEY  reason': {line!r}")
        items.append((m.group(1), m.group(2).strip()))
    return items


def own_rows(path=None):
    """Names of the [[spec]] rows that the project's configuration (signoff/ilcm.toml) adds beside
    the limits file's: the sign-off judges them, the datasheet (the specification's rows) does not
    list them."""
    path = Path(path) if path else Path(__file__).resolve().parent.parent / "signoff" / "ilcm.toml"
    try:
        data = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"configuration {path} garbled: {e}")
    return [r.get("name") for r in data.get("spec", [])]


def pending_rows(items, config, rows, extra=None):
    """{row name: reason} for each pending key CONFIG:spec:ROW (ROW or NAME may hold *). A key that
    names a row of the project's configuration alone (extra, default own_rows()) is no datasheet
    row and is left out; one that names neither fails."""
    names = [r["name"] for r in rows]
    extra = own_rows() if extra is None else extra
    out = {}
    for key, reason in items:
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec" or not fnmatch.fnmatchcase(config, parts[0]):
            continue
        item = parts[2].split("/")[0]
        hit = [nm for nm in names if fnmatch.fnmatchcase(nm, item)]
        if not hit and any(fnmatch.fnmatchcase(nm, item) for nm in extra):
            continue
        if not hit:
            raise DatasheetError(f"pending key {key} names no row of the limits file")
        for nm in hit:
            out.setdefault(nm, reason)
    return out


def first_clause(reason):
    """The reason up to its first ': ', '; ' or ' (' (the clause that says met, missed, not built)."""
    cut = len(reason)
    for sep in (": ", "; ", " ("):
        i = reason.find(sep)
        if i > 0:
            cut = min(cut, i)
    return reason[:cut].strip().rstrip(",.")


def summary(reason, most=200):
    """The reason without its parenthesised asides, up to its first '; ', and cut at a word before
    `most` characters (with ' ...') when longer."""
    text, depth = "", 0
    for ch in reason:
        if ch == "(":
            depth += 1
        elif ch == ")" and depth:
            depth -= 1
        elif not depth:
            text += ch
    text = re.sub(r"\s+", " ", text).replace(" ,", ",").replace(" :", ":").replace(" ;", ";").replace(" .", ".")
    text = text.split("; ")[0].strip().rstrip(",.:")
    if len(text) > most:
        text = text[:most].rsplit(" ", 1)[0].rstrip(",.:;") + " ..."
    return text


# The register reset values and settings that the section Modes writes as numbers (BIAS_WAIT = 40,
# SRCH_WIN = 32 and the frequency search's 128-cycle windows (SRCH_WIN << FREQ_SH_MAX), its steps of
# 8 codes from presets, GAIN_ACQ 3 LSB a cycle = 3072 / 1024, the hold of 12, CAL_WIN = 4096,
# MON_TOL = 3, 3 balanced 32-cycle lock windows), checked against rtl/ilcm_pkg.sv: a changed value
# fails the datasheet until its text follows.
MODES_PKG = {"R_BIAS_WAIT": 40, "R_SRCH_WIN": 32, "FREQ_SH_MAX": 2, "FREQ_GALLOP": 8, "R_GAIN_ACQ": 3072,
             "ACQ_HOLD": 12, "R_CAL_WIN": 4096, "R_MON_TOL": 3, "LK_WIN": 32, "LK_GOOD": 3}


def check_modes(path):
    """Fails unless rtl/ilcm_pkg.sv holds each of MODES_PKG's values (a sized literal such as
    10'd40 or a plain number)."""
    text = read_text(path, "interface package")
    for name, want in MODES_PKG.items():
        m = re.search(rf"localparam\s+[^=;]*\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
        if not m:
            raise DatasheetError(f"{path}: no {name} (the section Modes writes it)")
        if int(m.group(1)) != want:
            raise DatasheetError(f"{path}: {name} = {m.group(1)}, the section Modes writes {want}")


def read_widths(path):
    """NB, ND, NT of rtl/ilcm_pkg.sv."""
    text = read_text(path, "interface package")
    out = {}
    for name in ("NB", "ND", "NT"):
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not m:
            raise DatasheetError(f"{path}: no localparam int {name}")
        out[name] = int(m.group(1))
    return out


def analog_ports(wd):
    """The datasheet's table of ilcm_analog's ports: (names, direction, what)."""
    nb, nd, nt = wd["NB"], wd["ND"], wd["NT"]
    return [
        ("vdd, vss", "supply", "0.7 V +/-5 %"),
        ("ref", "in", "reference clock, CMOS, 200 to 300 MHz"),
        ("ibias", "in", "bias current from the SoC's reference, 20 uA into the IP"),
        ("en", "in", "powers the ring, its bias and the buffers; low: no static current (the specification's "
                     "port table; measured: section 'Static current with en low')"),
        ("den", "in", "the dividers' reset from the logic (low: the three transistor divide-by-2 held "
                      "in reset); the one pin beyond the specification's table"),
        ("inj_en", "in", "enables injection (low during band search)"),
        (f"b{nb - 1}..b0", "in", "band-select code (the specification's band; code up = frequency down)"),
        (f"d{nd - 1}..d0", "in", "tail-current DAC code, fine tuning (the specification's dac; "
                                 "code up = frequency up)"),
        (f"tr{nt - 1}..tr0", "in", "timing trim of the detector's clock (code up = later, "
                                   f"{2 ** (nt - 1)} nominal): the calibration that the design adds"),
        ("clk_i, clk_q, clk_ib, clk_qb", "out", "4 GHz CMOS quadrature outputs (0, 90, 180, 270 degrees)"),
        ("div8", "out", "ring divided by 8, CMOS, 600 MHz at most, to the logic"),
        ("bb", "out", "bang-bang decision: ring early (1) or late (0) at the reference edge"),
        ("dcd_hi3..dcd_hi0, dcd_lo3..dcd_lo0", "out", "each output's duty cycle above 55 % / below 45 %"),
    ]


def logic_ports(wd):
    """The datasheet's table of ilcm_ctrl's ports: (names, direction, what)."""
    nb, nd, nt = wd["NB"], wd["ND"], wd["NT"]
    return [
        ("clk_ref", "in", "the reference; the logic runs on it"),
        ("rst_n", "in", "asynchronous reset, released synchronously"),
        ("div8", "in", "from the analog macro; divided by 2 here to make the 16th subharmonic"),
        ("bb, dcd_hi[3:0], dcd_lo[3:0]", "in", "from the analog macro, synchronised here"),
        (f"en, den, inj_en, band[{nb - 1}:0], dac[{nd - 1}:0], trim[{nt - 1}:0]", "out",
         "to the analog macro (trim to tr)"),
        ("lock, lol, cal_fail, st_fail", "out",
         "lock flag, loss of lock, calibration could not succeed, self-test failed"),
        ("reg_addr[4:0], reg_wdata[15:0], reg_we", "in", "register port on clk_ref"),
        ("reg_rdata[15:0]", "out", "register port on clk_ref, one clk_ref edge after the address"),
    ]


def expand(names):
    """'b5..b0, en, dac[9:0]' -> {'b5', ..., 'b0', 'en', 'dac'} (a range of bits expanded, a vector
    by its name)."""
    out = set()
    for part in names.split(","):
        part = part.strip()
        m = re.fullmatch(r"([a-z_]+?)(\d+)\.\.([a-z_]+?)(\d+)", part)
        if m and m.group(1) == m.group(3):
            hi, lo = int(m.group(2)), int(m.group(4))
            out.update(f"{m.group(1)}{i}" for i in range(lo, hi + 1))
        else:
            out.add(re.sub(r"\[.*\]$", "", part))
    return out


def netlist_ports(path, name="ilcm_analog"):
    """Ports of .subckt NAME in a SPICE file (benches/netlist.py; as written, params dropped)."""
    try:
        return list(nl.subckt(read_text(path, "netlist"), name, str(path)).ports)
    except nl.NetlistError as e:
        raise DatasheetError(str(e)) from e


def rtl_ports(path, name="ilcm_ctrl"):
    """[(direction, port)] of module NAME's port list (ANSI style, one port a line)."""
    text = read_text(path, "RTL")
    m = re.search(rf"\bmodule\s+{name}\b.*?\((.*?)\);", text, re.S)
    if not m:
        raise DatasheetError(f"{path}: no module {name}")
    body = re.sub(r"//[^\n]*", "", m.group(1))
    ports = re.findall(r"\b(input|output|inout)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", body)
    if not ports:
        raise DatasheetError(f"{path}: module {name} has no ports that can be read")
    return [(d.replace("put", ""), p) for d, p in ports]


def check_ports(widths, spice_path, rtl_path):
    """Fails unless the datasheet's port tables name exactly the subcircuit's and the module's ports,
    with their directions for the logic."""
    table = set()
    for names, _, _ in analog_ports(widths):
        table |= expand(names)
    have = set(netlist_ports(spice_path))
    if table != have:
        raise DatasheetError(f"ilcm_analog's ports differ from the datasheet's table: in the netlist only "
                             f"{sorted(have - table)}, in the table only {sorted(table - have)}")
    table = {}
    for names, d, _ in logic_ports(widths):
        for n in expand(names):
            table[n] = d
    have = dict((p, d) for d, p in rtl_ports(rtl_path))
    if table != have:
        raise DatasheetError(f"ilcm_ctrl's ports differ from the datasheet's table: module {sorted(have.items())}"
                             f", table {sorted(table.items())}")


def read_json(path, what):
    import json
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{what} {path} garbled: {e}")


def _currents(d, key, path):
    """{name: A} of d[key], each a finite number; fails otherwise."""
    got = d.get(key)
    if not isinstance(got, dict) or not got:
        raise DatasheetError(f"{path}: no {key}")
    for k, v in got.items():
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise DatasheetError(f"{path}: {key} {k} is not a finite number")
    return got


def _check_split(inst, subckts, total, path, what):
    """The blocks of one run, {subcircuit: A}, after checking that every instance has a known
    subcircuit and that they sum to the total within the bench's tolerance."""
    if not isinstance(total, (int, float)) or not math.isfinite(total):
        raise DatasheetError(f"{path}: {what}: no finite total current")
    blocks = {}
    for k, i in inst.items():
        sub = subckts.get(k) if isinstance(subckts, dict) else None
        if sub not in BLOCKS:
            raise DatasheetError(f"{path}: {what}: instance {k} has no block the datasheet describes ({sub})")
        blocks[sub] = blocks.get(sub, 0.0) + i
    if abs(sum(inst.values()) - total) > SUM_REL * abs(total) + SUM_ABS:
        raise DatasheetError(f"{path}: {what}: the blocks sum to {sum(inst.values()) * 1e6:.4f} uA, "
                             f"the supply to {total * 1e6:.4f} uA")
    return blocks


def _same(a, b):
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b)) + 1e-9


def _record(d, path, keys):
    for k in keys:
        if k not in d:
            raise DatasheetError(f"{path}: no {k}")
    if not str(d.get("command", "")).strip() or not str(d.get("commit", "")).strip():
        raise DatasheetError(f"{path}: no command or no commit of the bench code")


N_RATIO = 16        # clk_i edges a reference cycle when the ring is at 16 x fref


def _int(v):
    return isinstance(v, int) and not isinstance(v, bool)


def check_lock_block(d, path):
    """The lock block that the power section publishes for a run (its window, codes, clk_i edge
    counts and phase) against the run's own record: counts_min and counts_max whole numbers, both
    16 (what counts_ok = 1 says), the phase a finite share of a period (0 to 100 %), the window
    a positive whole number of cycles that its recorded times span at the run's fref (within a
    quarter of a cycle), settle_cycles a whole number, ibias_ua finite, and the codes whole numbers."""
    fig = d["figures"]
    lo, hi = fig.get("counts_min"), fig.get("counts_max")
    if not (_int(lo) and _int(hi)) or lo != N_RATIO or hi != N_RATIO:
        raise DatasheetError(f"{path}: clk_i edges {lo} to {hi} a cycle, not {N_RATIO} to {N_RATIO} "
                             f"as counts_ok = 1 says")
    ph = fig.get("phase_pp_pct")
    if not isinstance(ph, (int, float)) or not math.isfinite(ph) or not 0 <= ph < 100:
        raise DatasheetError(f"{path}: phase_pp_pct {ph!r} is not a share of a period (0 to 100 %)")
    ib = fig.get("ibias_ua")
    if not isinstance(ib, (int, float)) or not math.isfinite(ib):
        raise DatasheetError(f"{path}: ibias_ua {ib!r} is not a finite number")
    n = d.get("window_cycles")
    if not _int(n) or n < 1:
        raise DatasheetError(f"{path}: window_cycles {n!r} is not a positive whole number")
    if not _int(d.get("settle_cycles")) or d["settle_cycles"] < 0:
        raise DatasheetError(f"{path}: settle_cycles {d.get('settle_cycles')!r} is not a whole number")
    win, fref = d.get("window_s"), d.get("fref")
    if (not isinstance(win, list) or len(win) != 2 or not all(isinstance(x, (int, float)) for x in win)
            or not isinstance(fref, (int, float)) or not fref > 0):
        raise DatasheetError(f"{path}: no window_s [t0, t1] and fref to check the window against")
    if abs((win[1] - win[0]) * fref - n) > 0.25:
        raise DatasheetError(f"{path}: the window {win[0]:g} to {win[1]:g} s spans "
                             f"{(win[1] - win[0]) * fref:.3f} reference cycles, not window_cycles = {n}")
    codes = d["codes"]
    if not isinstance(codes, dict) or not all(_int(codes.get(k)) for k in ("band", "dac", "trim")):
        raise DatasheetError(f"{path}: codes {codes!r} are not three whole numbers (band, dac, trim)")


def read_power(paths, corners):
    """{corner: run} of the power bench's power.json files, each checked (see the module's text)."""
    names = [c["name"] for c in corners]
    out = {}
    for path in paths:
        d = read_json(path, "power run")
        if not isinstance(d, dict) or d.get("mode") != "power":
            raise DatasheetError(f"{path}: not a power run (mode power)")
        _record(d, path, ("corner", "vdd", "total_a", "subckts", "ring_subckts", "figures", "codes",
                          "window_cycles"))
        if d["corner"] not in names:
            raise DatasheetError(f"{path}: corner {d['corner']!r} is not one of the limits' corners")
        if d["corner"] in out:
            raise DatasheetError(f"{path}: a second power run at {d['corner']}")
        vdd = d["vdd"]
        inst = _currents(d, "instances_a", path)
        ring = _currents(d, "ring_instances_a", path)
        blocks = _check_split(inst, d["subckts"], d["total_a"], path, "ilcm_analog")
        ring_total = sum(i for k, i in inst.items() if d["subckts"].get(k) == "ring_osc")
        ring_blocks = _check_split(ring, d["ring_subckts"], ring_total, path, "ring_osc")
        fig = d["figures"]
        want = {"power_total_uw": d["total_a"] * vdd * 1e6}
        want |= {f"power_{b}_uw": i * vdd * 1e6 for b, i in blocks.items()}
        want |= {f"power_ring_{b}_uw": i * vdd * 1e6 for b, i in ring_blocks.items()}
        for k, v in want.items():
            if not isinstance(fig.get(k), (int, float)) or not _same(fig[k], v):
                raise DatasheetError(f"{path}: figure {k} = {fig.get(k)} differs from its currents' {v:.6g}")
        if fig.get("counts_ok") != 1:
            raise DatasheetError(f"{path}: the ring was not at 16 x fref in every window cycle (counts_ok)")
        check_lock_block(d, path)
        out[d["corner"]] = d | {"blocks_uw": {b: i * vdd * 1e6 for b, i in blocks.items()},
                                "ring_blocks_uw": {b: i * vdd * 1e6 for b, i in ring_blocks.items()},
                                "path": str(path)}
    return out


def standby_label(run):
    """'ff 105 C': a standby run's place as the power bench writes it (benches/power.py standby_mode)."""
    return f"{run['corner']} {float(run['temp']):g} C"


def read_standby(path, corners):
    """The standby run of the power bench's standby.json, each run checked (see the module's text)."""
    names = [c["name"] for c in corners]
    d = read_json(path, "standby run")
    if not isinstance(d, dict) or d.get("mode") != "standby":
        raise DatasheetError(f"{path}: not a standby run (mode standby)")
    _record(d, path, ("runs", "standby_ua_max", "codes"))
    runs = d["runs"]
    if not isinstance(runs, list) or not runs:
        raise DatasheetError(f"{path}: no runs")
    seen = set()
    for r in runs:
        if not isinstance(r, dict) or r.get("corner") not in names or not isinstance(r.get("temp"), (int, float)):
            raise DatasheetError(f"{path}: a run without a known corner and a temperature")
        key = (r["corner"], float(r["temp"]))
        if key in seen:
            raise DatasheetError(f"{path}: {r['corner']} {r['temp']:g} C twice")
        seen.add(key)
        inst = _currents(r, "instances_a", path)
        r["blocks_a_checked"] = _check_split(inst, r.get("subckts"), r.get("total_a"), path,
                                             f"{r['corner']} {r['temp']:g} C")
        ib = r.get("ibias_a")
        if not isinstance(ib, (int, float)) or not math.isfinite(ib):
            raise DatasheetError(f"{path}: {r['corner']} {r['temp']:g} C: ibias_a {ib!r} is not a finite number")
    top_run = max(runs, key=lambda r: r["total_a"])
    top = top_run["total_a"] * 1e6
    if not isinstance(d["standby_ua_max"], (int, float)) or not _same(d["standby_ua_max"], top):
        raise DatasheetError(f"{path}: standby_ua_max = {d['standby_ua_max']} differs from its runs' {top:.6g}")
    label = standby_label(top_run)
    if d.get("worst") != label:
        raise DatasheetError(f"{path}: worst = {d.get('worst')!r} is not the run of the largest current ({label})")
    if not isinstance(d["codes"], dict) or not all(_int(d["codes"].get(k)) for k in ("band", "dac", "trim")):
        raise DatasheetError(f"{path}: codes {d['codes']!r} are not three whole numbers (band, dac, trim)")
    return d | {"path": str(path)}


def power_section(power, corners):
    """The lines of the section 'Power by block'."""
    out = ["## Power by block", ""]
    if not power:
        out += ["No run of the power bench was given to this datasheet (benches/power.py; "
                "`make datasheet POWER=...`).", ""]
        return out
    names = [c["name"] for c in corners if c["name"] in power]
    out.append("From the power bench (benches/power.py: the macro's own netlist with each block instance's "
               "supply through its own 0 V source, the blocks' sum required to equal the whole supply within "
               f"{SUM_REL * 100:g} % + {SUM_ABS * 1e9:g} nA), schematic, the injected ring at the loop's band and "
               "trim and the DAC code the loop held, the DAC static (no tracking loop, no logic), every "
               "current averaged over whole reference cycles with 16 clk_i edges in each. The runs:")
    out.append("")
    for n in names:
        d = power[n]
        f, c = d["figures"], d["codes"]
        out.append(f"- {n}: `{d['command']}`, bench code of commit {d['commit']} ({d['path']}): band {c['band']}, "
                   f"code {c['dac']}, trim {c['trim']}, {d['window_cycles']} reference cycles after "
                   f"{d.get('settle_cycles', '?')}, clk_i edges {f.get('counts_min')} to {f.get('counts_max')} a "
                   f"cycle, phase {fmt(f.get('phase_pp_pct', float('nan')))} % of a period p-p over the window")
    for c in corners:
        if c["name"] not in power:
            out.append(f"- {c['name']}: not measured (no power run at {c['name']} was given to this datasheet)")
    out += ["", "| block | what it is | " + " | ".join(f"{n} (uW)" for n in names) + " | share at "
            + names[0] + " |", "|---|---|" + "---|" * len(names) + "---|"]
    first = power[names[0]]
    total0 = first["figures"]["power_total_uw"]
    order = list(first["blocks_uw"])
    for b in order:
        cells = [fmt(power[n]["blocks_uw"].get(b, float("nan"))) for n in names]
        out.append(f"| {b} | {BLOCKS[b]} | " + " | ".join(cells) + f" | {100 * first['blocks_uw'][b] / total0:.1f} % |")
        if b == "ring_osc":
            for rb in first["ring_blocks_uw"]:
                cells = [fmt(power[n]["ring_blocks_uw"].get(rb, float("nan"))) for n in names]
                out.append(f"| - {rb} | {BLOCKS[rb]} | " + " | ".join(cells)
                           + f" | {100 * first['ring_blocks_uw'][rb] / total0:.1f} % |")
    out.append("| whole supply | the macro's vdd | " + " | ".join(fmt(power[n]["figures"]["power_total_uw"])
                                                           for n in names) + " | 100 % |")
    out.append("| (ibias) | the current into the ibias pin (uA, from the SoC's reference, not in the supply) | "
               + " | ".join(fmt(power[n]["figures"].get("ibias_ua", float("nan"))) for n in names) + " | - |")
    out += ["", "The specification's power row is the loop bench's (the whole macro over the lock window, "
            "with tracking), in the table of rows above; this table is the same macro with the DAC static.",
            ""]
    return out


def _standby_top(sb):
    """', of which BLOCK X uA and ... (N %)': the blocks that draw at least 10 % of the largest run's
    current, largest first."""
    r = max(sb["runs"], key=lambda r: r["total_a"])
    top = sorted(((i, b) for b, i in r["blocks_a_checked"].items() if i >= 0.1 * r["total_a"]), reverse=True)
    if not top:
        return ""
    share = 100 * sum(i for i, _ in top) / r["total_a"]
    return (", of which " + " and ".join(f"{b} {fmt(i * 1e6)} uA" for i, b in top)
            + f" ({share:.0f} % of it)")


def standby_section(sb):
    """The lines of the section 'Static current with en low'."""
    out = ["## Static current with en low", ""]
    if not sb:
        out += ["No standby run of the power bench was given to this datasheet (`python3 benches/power.py "
                "standby`; `make datasheet STANDBY=...`).", ""]
        return out
    c = sb["codes"]
    out.append(f"From `{sb['command']}`, bench code of commit {sb['commit']} ({sb['path']}), schematic: an "
               "operating point of the macro with en, den and inj_en low and the reference held low, the "
               f"codes at the logic's reset values (band {c['band']}, DAC {c['dac']}, trim {c['trim']}), at each "
               "corner's vdd and both temperature ends; the supply current by block (uA). The largest: "
               f"**{fmt(sb['standby_ua_max'])} uA** ({sb['worst']})" + _standby_top(sb)
               + " (why, and a proposed fix: docs/notes/standby-current.md).")
    out.append("")
    runs = sb["runs"]
    worst_run = max(runs, key=lambda r: r["total_a"])
    blocks = sorted({b for r in runs for b in r["blocks_a_checked"]},
                    key=lambda b: -worst_run["blocks_a_checked"].get(b, 0.0))
    out.append("| corner | temp (C) | whole supply | " + " | ".join(blocks) + " | ibias pin |")
    out.append("|---|---|---|" + "---|" * len(blocks) + "---|")
    for r in runs:
        cells = [fmt(r["blocks_a_checked"].get(b, float("nan")) * 1e6) for b in blocks]
        out.append(f"| {r['corner']} | {fmt(float(r['temp']))} | {fmt(r['total_a'] * 1e6)} | " + " | ".join(cells)
                   + f" | {fmt(r.get('ibias_a', float('nan')) * 1e6)} |")
    out.append("")
    return out


# ---------------------------------------------------------------- figures

def margin(row, value):
    """(margin, limit) of one figure: its distance inside the limit (negative outside), in the row's
    unit, against the bound that is nearer; limit is that bound."""
    best = None
    if "max" in row:
        best = (row["max"] - value, row["max"])
    if "min" in row:
        m = (value - row["min"], row["min"])
        if best is None or m[0] < best[0]:
            best = m
    return best


def worst(row, vals):
    """The place, value, margin and limit of a row's figure with the least margin (the first of equals,
    in the order given)."""
    out = None
    for place, (value, _) in vals.items():
        m, lim = margin(row, value)
        if out is None or m < out[2]:
            out = (place, value, m, lim)
    return out


def fmt(x):
    """A figure as the run printed it, to six significant digits."""
    return f"{x:.6g}"


def fmt_margin(m, lim, unit):
    text = ("+" if m >= 0 else "") + fmt(m) + (f" {unit}" if unit else "")
    if lim != 0:
        text += f" ({100 * m / abs(lim):+.3g} %)"
    return text


def cond_label(conds):
    """A place's conditions in words: ((temp, -20.0),) -> '-20 C'."""
    words = []
    for k, v in conds:
        if k == "temp" and isinstance(v, float):
            words.append(f"{fmt(v)} C")
        else:
            words.append(f"{k}={fmt(v) if isinstance(v, float) else v}")
    return " ".join(words)


def fmt_place(place):
    """('ff', ((temp, 105.0),)) -> 'ff 105 C'."""
    corner, conds = place
    return " ".join([corner] + ([cond_label(conds)] if conds else []))


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        text = f"{fmt(lo)} to {fmt(hi)}"
    elif hi is not None:
        text = f"<= {fmt(hi)}"
    else:
        text = f">= {fmt(lo)}"
    at = row.get("at", {})
    for k in sorted(at):
        vals = at[k] if isinstance(at[k], list) else [at[k]]
        joined = " and ".join(fmt(float(v)) for v in vals)
        text += f" at {joined} C" if k == "temp" else f" at {k} = {joined}"
    return text


def row_entry(row, vals, pending_reason, corners, partial):
    """The cells of one row of the table: per corner, worst margin, view, status."""
    places = expected_places(row, corners)
    missing = [p for p in places if p not in vals]
    # a stretch row gates nothing: where its figure is missing it reads "not measured", no failure
    if missing and pending_reason is None and not partial and not row.get("stretch"):
        where = ", ".join(fmt_place(p) for p in missing)
        raise DatasheetError(f"row {row['name']} has no figure at {where} and is not on the pending list")
    bench = row["figure"].split(".")[0]
    if bench not in VIEWS:
        raise DatasheetError(f"row {row['name']}: no view known for bench '{bench}'")
    row_corners = row.get("corners", [c["name"] for c in corners])
    not_run = partial and not vals
    per_corner = {}
    for c in corners:
        name = c["name"]
        if name not in row_corners:
            per_corner[name] = "-"
            continue
        texts = []
        for p in places:
            if p[0] != name:
                continue
            label = cond_label(p[1])
            if p in vals:
                text = fmt(vals[p][0])
            else:
                text = "not run here" if not_run else "not measured"
            texts.append(text + (f" ({label})" if label else ""))
        per_corner[name] = "; ".join(texts)
    if vals:
        w = worst(row, vals)
        worst_text = fmt_margin(w[2], w[3], row.get("unit", "")) + f" at {fmt_place(w[0])}"
    else:
        worst_text = "no figure"
    outside = [fmt_place(p) for p, (v, _) in vals.items() if margin(row, v)[0] < 0]
    words = []
    if outside:
        words.append("missed at " + ", ".join(outside))
    if missing:
        if not_run:
            words.append("not run here")
        elif vals:
            words.append("not measured at " + ", ".join(fmt_place(p) for p in missing))
        else:
            words.append("not measured")
    elif not outside:
        words.append("met")
    status = "; ".join(words)
    if row.get("stretch"):
        status += " (stretch: gates nothing)"
    if pending_reason is not None:
        status += f'; pending: "{first_clause(pending_reason)}"'
    view = VIEWS[bench]
    if row["figure"] in ESTIMATES:
        view += ", " + ESTIMATES[row["figure"]]
    netlists = sorted({nl for _, nl in vals.values()})
    if netlists:
        view += f" (netlist: {', '.join(netlists)})"
    return {"per_corner": per_corner, "worst": worst_text, "status": status, "view": view}


# ---------------------------------------------------------------- the document

def corner_table(corners, rows):
    temps = sorted({float(t) for r in rows for t in (r.get("at", {}).get("temp", []) or [])})
    lines = ["| corner | process | vdd (V) | temp (C) | rscale, cscale | wire load a net | fref |",
             "|---|---|---|---|---|---|---|"]
    for c in corners:
        p = c.get("params", {})
        fref = p.get("fref")
        lines.append(f"| {c['name']} | {c['process']} | {fmt(c['vdd'])} | {fmt(c['temp'])} | "
                     f"{fmt(p.get('rscale', 1))}, {fmt(p.get('cscale', 1))} | "
                     f"{fmt(p.get('cwire', 0) * 1e15)} fF | "
                     f"{fmt(fref / 1e6) + ' MHz' if fref else '-'} |")
    note = ""
    if temps:
        at_rows = [r["name"] for r in rows if "temp" in r.get("at", {})]
        note = (f"The rows {', '.join(at_rows)} run each corner at "
                + " and ".join(fmt(t) for t in temps) + " C instead of its own temperature.")
    return "\n".join(lines), note


def run_label(run_dir):
    """A run folder as the datasheet names it: from its build/ folder on (build/signoff/ilcm), so that
    the name holds in any clone and names no temporary folder; a path without build/ stays as given."""
    parts = Path(run_dir).parts
    if "build" in parts:
        return str(Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]))
    return str(Path(run_dir))


def render(run_name, run_dirs, corners, rows, values, pending_items, pend, widths, plots, partial,
           logic=(), power=None, standby=None):
    nb, nd, nt = widths["NB"], widths["ND"], widths["NT"]
    out = []
    w = out.append
    runs = ", ".join(run_label(d) for d in run_dirs)
    w("# isophase-ring datasheet")
    w("")
    w(f"Generated by benches/datasheet.py from the figures of **{run_name}** "
      f"(spec/values.csv in {runs}), the specification's limits and the pending list; do not edit it "
      f"by hand: `make datasheet RUN=... NAME=\"...\"` writes it again.")
    if partial:
        n_without = sum(1 for r in rows if not values[r["name"]])
        w("")
        w(f"**The run named above covered a few benches only: {n_without} of the {len(rows)} rows of the "
          f"specification have no figure in it** (written 'not run here'). The "
          f"datasheet of the IP is this file made again from a whole sign-off run.")
    w("")
    w("## What it is")
    w("")
    w("A 4 GHz quadrature forwarded-clock source for the transmit side of a die-to-die link: an "
      "injection-locked ring clock multiplier (x16) on the ASAP7 kit's low-threshold FinFETs "
      "(nmos_lvt, pmos_lvt), 0.7 V, pre-layout on predictive models. A four-stage differential ring "
      f"(source-coupled cells, triode PMOS loads held at constant swing by replica bias, {2 ** nb} bands of "
      f"switched capacitors, a {nd}-bit tail-current DAC) is pulled into phase with the 200 to 300 MHz "
      "reference once a reference cycle by an NMOS switch across one stage; a StrongARM bang-bang "
      "detector reads whether the ring arrived early or late, and an integral tracking loop in logic "
      "(ilcm_ctrl) trims the DAC so that the free-running ring stays at 16 times the reference. The "
      "logic also starts the macro from cold (band and DAC search by counting), detects lock and loss "
      "of lock, calibrates the detector's timing offset and runs a self-test monitor. The IP is the "
      "analog macro ilcm_analog (transistors) and the logic ilcm_ctrl (synthesisable SystemVerilog).")
    w("")
    w("## Ports")
    w("")
    w("From the specification's blocks and ports (ILCM blocks and ports, sections 'The analog macro' "
      f"and 'The logic'), with this design's widths: NB = {nb} band bits (code up = frequency down), "
      f"ND = {nd} DAC bits (code up = frequency up), NT = {nt} bits of the detector clock's timing trim "
      "(code up = the detector's clock later, mid code nominal), the trim the calibration that the "
      "design adds.")
    w("")
    w("Analog macro ilcm_analog (the ports of its subcircuit, buses MSB first as separate ports):")
    w("")
    w("| port | dir | what it is |")
    w("|---|---|---|")
    for names, d, what in analog_ports(widths):
        w(f"| {names} | {d} | {what} |")
    w("")
    w("Logic ilcm_ctrl:")
    w("")
    w("| port | dir | what it is |")
    w("|---|---|---|")
    for names, d, what in logic_ports(widths):
        w(f"| {names} | {d} | {what} |")
    w("")
    w("## Operating conditions")
    w("")
    w("Supply 0.7 V +/-5 %, -20 to 105 C, reference 200 to 300 MHz (output 3.2 to 4.8 GHz, 16 times "
      "the reference), ibias 20 uA; resistors and capacitors ideal with a +/-20 % spread over corners, "
      "an estimated wire load on every local net (ILCM specification). The corners, as the "
      "specification's limits define them:")
    w("")
    table, note = corner_table(corners, rows)
    w(table)
    w("")
    if note:
        w(note + " The mismatch of the specification is a threshold offset of sigma 15 mV for a two-fin "
          "device, scaling with the inverse square root of the fin count.")
        w("")
    w("## Rows of the specification and their figures")
    w("")
    w(f"Every figure is from {run_name}, in the view named beside it: schematic (hand-written "
      "transistor netlists with junction areas and estimated wire loads, no layout), the model fed "
      "by transistor block runs, or the doubled-wire-load netlist (every wire load doubled, standing "
      "in for layout). Margin: the worst figure's distance inside its limit (negative: outside), in "
      "the row's unit and as a share of the limit. '-': the row does not hold at that corner (the "
      "specification's limits give the reason). 'not measured': no figure at that corner in the run "
      "(a run that failed gives the row none). Pending rows carry the first clause of their reason "
      "on the pending list.")
    w("")
    names = [c["name"] for c in corners]
    w("| row | about | limit | unit | " + " | ".join(names) + " | worst margin | view | status |")
    w("|---|---|---|---|" + "---|" * len(names) + "---|---|---|")
    for r in rows:
        e = row_entry(r, values[r["name"]], pend.get(r["name"]), corners, partial)
        cells = [r["name"], r.get("about", ""), limit_text(r), r.get("unit", "") or "-"]
        cells += [e["per_corner"][n] for n in names]
        cells += [e["worst"], e["view"], e["status"]]
        w("| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |")
    w("")
    out.extend(power_section(power or {}, corners))
    out.extend(standby_section(standby))
    w("## Modes")
    w("")
    w("From the register map (docs/registers.md) and the start-up sequencer's description (the header "
      "of rtl/ilcm_seq.sv); counts in reference cycles, with the registers' reset values.")
    w("")
    w("- **Cold start** (CTRL.start = 1, the reset value: at once after reset): en rises, the "
      "bias and ring settle for BIAS_WAIT = 40 cycles (den rises half way); the band search "
      "sets the band code MSB first by counting div8 over SRCH_WIN = 32 cycles a trial "
      "(injection off, DAC at mid code); the frequency search then counts div8 at trial codes "
      "(injection off, windows of 32 to 128 cycles, a bracket closed by each sure count) until "
      "a count equals its target over 128 cycles (the free ring within 1/256 of 16 x fref) or "
      "two sure counts bracket the target within 32 codes; then acquisition with injection on: "
      "the code held 12 cycles at most (the start's pull-in), GAIN_ACQ (3 LSB a cycle) until "
      "the decisions' first turn (512 cycles at most), where the code of 4 cycles before is "
      "loaded; then 64 cycles at GAIN_ACQ / 4 and GAIN_ACQ / 8, the mean of the last 32 codes "
      "loaded, and tracking at GAIN_TRK, and the lock flag after 3 balanced 32-cycle "
      "windows whose counts of div8's rising and falling edges hold 4 a cycle (a ring that "
      "slips shows there; a slewing window sends tracking back to acquisition, except the first "
      "after the hand-over). The sequencer's budget is about 775 cycles on average and 1135 at "
      "most (3.9 us on average at 200 MHz, 5.7 us at most, beyond the specification's 5 us; 2.6 "
      "us on average at 300 MHz); LOCK_TIME holds the count. The row cold_start judges it on "
      "the model.")
    w("- **Preset** (CTRL.preset = 1): the band search is skipped; the frequency search starts "
      "from BAND_SET and DAC_SET, stepping 8, 16, 32 ... codes from the preset while the count "
      "reads one way, then as above.")
    w("- **Loss of lock and relock**: one slewing window while locked drops lock and raises lol "
      "(STATUS.lol_seen holds it); with CTRL.relock = 1 (reset value) acquisition restarts from the "
      "present code, and the band search is redone if that fails; with 0 the loop goes on tracking.")
    w("- **Calibration** (CTRL.cal_en = 1, reset value): once after the first lock flag, a successive "
      "approximation of the trim, MSB first from the mid code: each trial settles the loop, averages the "
      "tracked code, then holds it with injection off while div8 is counted over CAL_WIN = 4096 cycles; "
      "a count above target keeps the trial's bit, below clears it; after the last bit the better of "
      "the two neighbouring codes is kept (STATUS.cal_done), at most NT + 1 trials (27947 reference "
      "cycles, 111.8 us at 250 MHz); a null beyond either end of the trim raises cal_fail (cause 3) "
      "and keeps the lock.")
    w("- **Fail state**: a search that ends one-sided and off target (cause 1) or an acquisition that "
      "fails after a search or from presets (cause 2) raises cal_fail with the ring and injection off "
      "and the codes held, until CTRL.restart, CTRL.start low or reset.")
    w("- **Self-test**: the monitor counts div8 edges over 1024 reference cycles (2048 on target: "
      "MON_COUNT, MON_ERR) and sets st_fail when a count is more than MON_TOL = 3 counts (0.15 %) off "
      "or a duty flag (dcd_hi, dcd_lo of any output) is high, judged while locked or always with "
      "CTRL.mon_all; the overrides (OVR) hold the band, DAC, trim, injection and enable for a "
      "self-test with the ring held.")
    w("")
    w("## Registers")
    w("")
    w("32 words of 16 bits on clk_ref: the register map, with every reset value, is docs/registers.md "
      "(the reset values are also rtl/ilcm_pkg.sv's).")
    w("")
    out.extend(logic)
    w("## Plots")
    w("")
    if plots:
        w("In docs/plots/, each made from the run named in its title (drawn from the run of this datasheet where that run is named there):")
        w("")
        for p in plots:
            w(f"- {p}: {PLOTS[p]}" if p in PLOTS else f"- {p}")
    else:
        w("None in docs/plots/.")
    w("")
    w("## Estimates")
    w("")
    w("Devices are silent in ngspice's transient and ngspice has no periodic noise analysis, so no "
      "figure here is a simulated random jitter: the jitter rows (jitter, jitter_stretch, jitter_tt_ff) "
      "and the phase-noise plot are estimates, made by the model bench from the ring's impulse "
      "sensitivity (charge kicks in one transient) and .noise device noise at the cycle's bias points, "
      "with the reference at the corner's ref_pn_dbc, shaped by the injection and the tracking loop. "
      "The tracking bandwidth and phase margin are the loop linearised at that estimated jitter.")
    w("")
    w("## Open")
    w("")
    if pending_items:
        w("The pending list at the time of writing, each key with its reason's first part, asides left "
          "out (the whole reasons are on the list, signoff/pending):")
        w("")
        for key, reason in pending_items:
            w(f"- `{key}`: {summary(reason)}")
    else:
        w("The pending list is empty.")
    w("")
    return "\n".join(out)


# ---------------------------------------------------------------- the published document (--check-doc)

def _cells(line):
    """The cells of a markdown table line (an escaped pipe inside a cell kept as written)."""
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    return [c.strip() for c in re.split(r"(?<!\\)\|", inner[1:-1])]


def _float(text, what):
    try:
        v = float(text)
    except ValueError:
        raise DatasheetError(f"the datasheet: {what}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise DatasheetError(f"the datasheet: {what}: {text!r} is not finite")
    return v


def doc_sections(text):
    """{title: [lines]} of the '## ' sections, and the lines before the first."""
    out, head, cur = {}, [], None
    for line in text.splitlines():
        if line.startswith("## "):
            cur = line[3:].strip()
            if cur in out:
                raise DatasheetError(f"the datasheet: section {cur!r} twice")
            out[cur] = []
        elif cur is None:
            head.append(line)
        else:
            out[cur].append(line)
    return head, out


def _section(secs, title):
    if title not in secs:
        raise DatasheetError(f"the datasheet has no section {title!r}")
    return secs[title]


def _table(lines, first):
    """The rows (cells) of the table whose header's first cell is `first`."""
    for k, line in enumerate(lines):
        if line.startswith("|") and _cells(line)[0] == first:
            rows = []
            for ln in lines[k + 2:]:
                if not ln.startswith("|"):
                    break
                rows.append(_cells(ln))
            return _cells(line), rows
    raise DatasheetError(f"the datasheet: no table headed {first!r}")


def doc_values(lines, rows, corners):
    """{row: {place: (value, netlist)}} from the table of rows as published."""
    head, table = _table(lines, "row")
    names = [c["name"] for c in corners]
    if head[4:4 + len(names)] != names:
        raise DatasheetError(f"the datasheet's table of rows has corners {head[4:-3]}, the limits {names}")
    by_name = {}
    for cells in table:
        if len(cells) != len(head):
            raise DatasheetError(f"the datasheet: row {cells[0]!r} has {len(cells)} cells, not {len(head)}")
        if cells[0] in by_name:
            raise DatasheetError(f"the datasheet: row {cells[0]} twice")
        by_name[cells[0]] = cells
    if list(by_name) != [r["name"] for r in rows]:
        raise DatasheetError("the datasheet's rows are not the limits' rows in their order")
    values = {}
    for r in rows:
        cells = by_name[r["name"]]
        nl_m = re.search(r"\(netlist: ([^)]*)\)", cells[-2])
        netlist = nl_m.group(1) if nl_m else ""
        vals = {}
        for name, cell in zip(names, cells[4:4 + len(names)]):
            if cell == "-":
                continue
            for part in cell.split("; "):
                if re.fullmatch(r"not (measured|run here)(?: \(.*\))?", part):
                    continue
                m = re.fullmatch(r"(\S+)(?: \((.*)\))?", part)
                if not m:
                    raise DatasheetError(f"the datasheet: row {r['name']} at {name}: {part!r}")
                label = m.group(2) or ""
                place = next((p for p in expected_places(r, corners) if p[0] == name
                              and cond_label(p[1]) == label), None)
                if place is None:
                    raise DatasheetError(f"the datasheet: row {r['name']} at {name}: no place {label!r}")
                if not netlist:
                    raise DatasheetError(f"the datasheet: row {r['name']} has a figure and no netlist")
                vals[place] = (_float(m.group(1), f"row {r['name']} at {name}"), netlist)
        values[r["name"]] = vals
    return values


RUN_LINE = re.compile(r"^- (\w+): `([^`]+)`, bench code of commit (.+?) \((\S+)\): band (\d+), code (\d+), "
                      r"trim (\d+), (\d+) reference cycles after (\d+), clk_i edges (\d+) to (\d+) a cycle, "
                      r"phase (\S+) % of a period p-p over the window$")


def doc_power(lines, corners):
    """{corner: run} of the section Power by block as published (its blocks in uW)."""
    runs = {}
    for line in lines:
        m = RUN_LINE.match(line)
        if m:
            c = m.group(1)
            runs[c] = {"command": m.group(2), "commit": m.group(3), "path": m.group(4),
                       "codes": {"band": int(m.group(5)), "dac": int(m.group(6)), "trim": int(m.group(7))},
                       "window_cycles": int(m.group(8)), "settle_cycles": int(m.group(9)),
                       "figures": {"counts_min": int(m.group(10)), "counts_max": int(m.group(11)),
                                   "phase_pp_pct": _float(m.group(12), f"power {c} phase")},
                       "blocks_uw": {}, "ring_blocks_uw": {}}
        elif line.startswith("- ") and "bench code of commit" in line:
            raise DatasheetError(f"the datasheet: a power run line that does not read: {line!r}")
    if not runs:
        return {}
    head, table = _table(lines, "block")
    names = [h.split(" ")[0] for h in head[2:-1]]
    if sorted(names) != sorted(runs):
        raise DatasheetError(f"the datasheet: power table corners {names}, run lines {list(runs)}")
    for cells in table:
        if len(cells) != len(head):
            raise DatasheetError(f"the datasheet: power table line {cells[0]!r} has {len(cells)} cells")
        vals = cells[2:-1]
        for n, v in zip(names, vals):
            if v == "nan":
                continue
            x = _float(v, f"power {cells[0]} at {n}")
            if cells[0] == "whole supply":
                runs[n]["figures"]["power_total_uw"] = x
            elif cells[0] == "(ibias)":
                runs[n]["figures"]["ibias_ua"] = x
            elif cells[0].startswith("- "):
                runs[n]["ring_blocks_uw"][cells[0][2:]] = x
            else:
                runs[n]["blocks_uw"][cells[0]] = x
    for n, d in runs.items():
        for b in list(d["blocks_uw"]) + list(d["ring_blocks_uw"]):
            if b not in BLOCKS:
                raise DatasheetError(f"the datasheet: power block {b} is not one that it describes")
        total = d["figures"].get("power_total_uw")
        if total is None or "ibias_ua" not in d["figures"]:
            raise DatasheetError(f"the datasheet: power at {n}: no whole supply or no ibias")
        tol = 1e-5 * (len(d["blocks_uw"]) + 1)      # each published figure rounded to six digits
        if abs(sum(d["blocks_uw"].values()) - total) > (SUM_REL + tol) * abs(total):
            raise DatasheetError(f"the datasheet: power at {n}: the blocks sum to {sum(d['blocks_uw'].values()):.6g}"
                                 f" uW, the whole supply is {total:.6g} uW")
        ring = d["blocks_uw"].get("ring_osc")
        if ring is not None and abs(sum(d["ring_blocks_uw"].values()) - ring) > (SUM_REL + tol) * abs(ring):
            raise DatasheetError(f"the datasheet: power at {n}: ring_osc's parts do not sum to ring_osc")
        if d["figures"]["counts_min"] != N_RATIO or d["figures"]["counts_max"] != N_RATIO:
            raise DatasheetError(f"the datasheet: power at {n}: clk_i edges not {N_RATIO} in every cycle")
    return runs


STANDBY_LINE = re.compile(r"^From `([^`]+)`, bench code of commit (.+?) \((\S+)\), schematic: .*\(band (\d+), "
                          r"DAC (\d+), trim (\d+)\).* The largest: \*\*(\S+) uA\*\* \(([^)]*)\)")


def doc_standby(lines):
    """The standby run as published (its runs' currents in A), with its largest current and the
    place of it taken from its table, not from its text (which the regenerated text is compared with)."""
    text = [ln for ln in lines if ln.startswith("From `")]
    if not text:
        return None
    m = STANDBY_LINE.match(text[0])
    if not m:
        raise DatasheetError("the datasheet: the standby section's first line does not read")
    head, table = _table(lines, "corner")
    blocks = head[3:-1]
    runs = []
    for cells in table:
        if len(cells) != len(head):
            raise DatasheetError(f"the datasheet: standby line {cells[:2]} has {len(cells)} cells")
        total = _float(cells[2], "standby whole supply") * 1e-6
        bl = {b: _float(v, f"standby {b}") * 1e-6 for b, v in zip(blocks, cells[3:-1]) if v != "nan"}
        for b in bl:
            if b not in BLOCKS:
                raise DatasheetError(f"the datasheet: standby block {b} is not one that it describes")
        if abs(sum(bl.values()) - total) > (SUM_REL + 1e-5 * (len(bl) + 1)) * abs(total) + SUM_ABS:
            raise DatasheetError(f"the datasheet: standby {cells[0]} {cells[1]} C: the blocks do not sum "
                                 f"to the whole supply")
        runs.append({"corner": cells[0], "temp": _float(cells[1], "standby temp"), "total_a": total,
                     "blocks_a_checked": bl, "ibias_a": _float(cells[-1], "standby ibias") * 1e-6})
    if not runs:
        raise DatasheetError("the datasheet: the standby table has no run")
    top = max(runs, key=lambda r: r["total_a"])
    return {"command": m.group(1), "commit": m.group(2), "path": m.group(3),
            "codes": {"band": int(m.group(4)), "dac": int(m.group(5)), "trim": int(m.group(6))},
            "runs": runs, "standby_ua_max": top["total_a"] * 1e6, "worst": standby_label(top)}


NUMBER = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def _ulp(tok):
    """Half a unit of the last digit printed in a number's text."""
    mant, _, exp = tok.lower().partition("e")
    dec = len(mant.split(".")[1]) if "." in mant else 0
    return 0.5 * 10.0 ** (-dec + (int(exp) if exp else 0))


def same_text(a, b):
    """None when two texts are the same but for the last printed digit of their numbers (a figure
    recomputed from six-digit published figures may round its sixth digit the other way), else the
    first line that differs."""
    la, lb = a.splitlines(), b.splitlines()
    for k in range(max(len(la), len(lb))):
        x = la[k] if k < len(la) else ""
        y = lb[k] if k < len(lb) else ""
        if x == y:
            continue
        if NUMBER.sub("#", x) == NUMBER.sub("#", y):
            nx, ny = NUMBER.findall(x), NUMBER.findall(y)
            if all(abs(float(p) - float(q)) <= 2 * max(_ulp(p), _ulp(q)) + 1e-5 * max(abs(float(p)), abs(float(q)))
                   for p, q in zip(nx, ny)):
                continue
        return f"line {k + 1}: published {x[:160]!r}, recomputed {y[:160]!r}"
    return None


HEAD_LINE = re.compile(r"^Generated by benches/datasheet\.py from the figures of \*\*(.+)\*\* \(spec/values\.csv in "
                       r"(.+)\), the specification's limits and the pending list")


def tree_inputs(args, config, rows):
    """What the datasheet takes from the tree beside its runs: the pending list (its items and
    rows), the interface widths (after checking the modes' values and the ports), the plots."""
    items = read_pending(args.pending)
    pend = pending_rows(items, config, rows)
    widths = read_widths(args.pkg)
    check_modes(args.pkg)
    check_ports(widths, args.netlist, args.rtl)
    plot_dir = Path(args.plots)
    plots = sorted(p.name for p in plot_dir.glob("*.png")) if plot_dir.is_dir() else []
    return items, pend, widths, plot_dir, plots


def check_doc(args):
    """The published datasheet (--out) against everything it can be checked against without its
    runs: every derived number and word (margins, worst places, met / missed, pending clauses,
    shares, sums, the standby run's place and largest current, the corner table, the ports, the
    modes' reset values, the plots, the open list) recomputed from the figures it publishes and the
    committed limits, pending list, package, netlist and logic; the logic's flow section taken as
    published (its flow run is not in the tree), with its layout plot's source name checked against
    the plot. Returns (None when they agree, else what differs; the recomputed text)."""
    out = Path(args.out)
    doc = read_text(out, "datasheet")
    limits = Path(args.limits)
    config = limits.name.split(".")[0]
    corners, rows = read_limits(limits)
    head, secs = doc_sections(doc)
    m = next((HEAD_LINE.match(ln) for ln in head if HEAD_LINE.match(ln)), None)
    if not m:
        raise DatasheetError(f"{out}: no 'Generated by benches/datasheet.py from the figures of **NAME** ...' line")
    run_name, run_dirs = m.group(1), m.group(2).split(", ")
    partial = any("covered a few benches only" in ln for ln in head)
    values = doc_values(_section(secs, "Rows of the specification and their figures"), rows, corners)
    items, pend, widths, plot_dir, plots = tree_inputs(args, config, rows)
    logic = []
    title = "The logic's power and layout"
    if title in secs:
        logic = ["## " + title] + secs[title]
        src = re.search(r"names its run '([^']*)'", "\n".join(secs[title]))
        plot = plot_dir / LAYOUT_PLOT
        if src:
            if not plot.is_file():
                raise DatasheetError(f"{out} names a layout plot, and there is no {plot}")
            meta = png_text(plot)
            if meta.get("Source", "") != src.group(1):
                raise DatasheetError(f"{plot} names its run {meta.get('Source', '')!r}, the datasheet {src.group(1)!r}")
    elif not partial:
        raise DatasheetError(f"{out} has no section {title!r}")
    power = doc_power(_section(secs, "Power by block"), corners)
    standby = doc_standby(_section(secs, "Static current with en low"))
    text = render(run_name, run_dirs, corners, rows, values, items, pend, widths, plots, partial, logic,
                  power, standby)
    return same_text(doc, text), text


def parse_args(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", action="append",
                    help="a sign-off run folder (build/signoff/NAME); may be given more than once")
    ap.add_argument("--run-name", help="the run's name in the datasheet (default: its folders)")
    ap.add_argument("--partial", action="store_true",
                    help="a run of a few benches: a row with no figure is written as not run here")
    ap.add_argument("--limits", default=str(ROOT / "signoff" / "ilcm.limits.toml"))
    ap.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    ap.add_argument("--pkg", default=str(ROOT / "rtl" / "ilcm_pkg.sv"))
    ap.add_argument("--netlist", default=str(ROOT / "ip" / "ilcm_analog.sp"))
    ap.add_argument("--rtl", default=str(ROOT / "rtl" / "ilcm_ctrl.sv"))
    ap.add_argument("--plots", default=str(ROOT / "docs" / "plots"))
    ap.add_argument("--flow", help="the flow run folder (flow/run.sh's, build/flow in a sign-off "
                                   "run): the logic's power and layout plot; required unless --partial")
    ap.add_argument("--flow-name", help="the flow run's name in the datasheet")
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    ap.add_argument("--power", action="append", default=[],
                    help="a power.json of the power bench (benches/power.py CORNER); once a corner")
    ap.add_argument("--standby", help="the standby.json of the power bench (benches/power.py standby)")
    ap.add_argument("--check", action="store_true",
                    help="write nothing; fail when --out differs from what would be written")
    ap.add_argument("--check-doc", action="store_true",
                    help="no run needed: fail when a number or word of --out does not follow from the "
                         "figures it publishes and the committed limits, pending list, package, netlist, "
                         "logic and plots (make test runs it)")
    ap.add_argument("--refresh-doc", action="store_true",
                    help="no run needed: write --out again from the figures it publishes and the tree "
                         "(a changed pending list, limit or plot), what --check-doc compares it with")
    args = ap.parse_args(argv)
    if args.check and not args.run:
        args.check_doc = True       # no run given: check the published file against itself and the tree
    if not (args.check_doc or args.refresh_doc) and not args.run:
        ap.error("--run is required (or --check, --check-doc, --refresh-doc)")
    return args


def main(argv=None):
    args = parse_args(argv)
    if args.check_doc or args.refresh_doc:
        try:
            why, text = check_doc(args)
        except DatasheetError as e:
            print(f"datasheet: FAILED: {e}", file=sys.stderr)
            return 1
        if args.refresh_doc:
            Path(args.out).write_text(text)
            print(f"datasheet: wrote {args.out} from its own published figures and the tree")
            return 0
        if why:
            print(f"datasheet: FAILED: {args.out} does not follow from its own figures and the tree: {why}",
                  file=sys.stderr)
            return 1
        print(f"datasheet: {args.out}: every derived number and word follows from its published figures "
              f"and the tree (its figures themselves need their run: --check --run)")
        return 0
    try:
        text = make(args)
    except DatasheetError as e:
        print(f"datasheet: FAILED: {e}", file=sys.stderr)
        return 1
    out = Path(args.out)
    if args.check:
        if not out.is_file() or out.read_text() != text:
            print(f"datasheet: FAILED: {out} differs from the datasheet of these runs", file=sys.stderr)
            return 1
        print(f"datasheet: {out} matches the runs")
        return 0
    out.write_text(text)
    print(f"datasheet: wrote {out}")
    return 0


def make(args):
    """The datasheet's text from the arguments (raises DatasheetError)."""
    limits = Path(args.limits)
    config = limits.name.split(".")[0]
    corners, rows = read_limits(limits)
    values = read_values(args.run, rows, corners)
    items, pend, widths, plot_dir, plots = tree_inputs(args, config, rows)
    run_name = args.run_name or ("the sign-off run in " + ", ".join(args.run))
    logic = logic_power_and_layout(args.flow, args.flow_name, plot_dir, args.partial)
    power = read_power(args.power, corners)
    standby = read_standby(args.standby, corners) if args.standby else None
    return render(run_name, args.run, corners, rows, values, items, pend, widths, plots, args.partial,
                  logic, power, standby)


if __name__ == "__main__":
    sys.exit(main())
