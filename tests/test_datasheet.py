"""Tests of the datasheet generator (benches/datasheet.py): the known table of tests/cases/datasheet/
(known.limits.toml, known/spec/values.csv, known.pending) gives the margins worked out by hand, a
pending row is marked pending, a missing figure and a garbled values.csv or pending list fail, and
the excerpts of two `signoff sim` runs of this project (sim_logic, sim_monitor) with the project's
own limits give their figures."""
import atexit
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import datasheet as ds  # noqa: E402
import flow  # noqa: E402
import plot_layout as pl  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
KNOWN_LIMITS = CASES / "known.limits.toml"
KNOWN_PENDING = CASES / "known.pending"
KNOWN_RUN = CASES / "known"
LIMITS = ROOT / "signoff" / "ilcm.limits.toml"
PENDING = ROOT / "signoff" / "pending"


FLOW_CASES = ROOT / "tests" / "cases" / "flow"
LAYOUT_CASES = ROOT / "tests" / "cases" / "layout"


def make_flow_run(folder):
    """A flow run folder from the typed-in cases: flow/run.sh's report, the SDC, the final report's
    power section (slow 0.6 mW, fast 0.9 mW) and a small DEF."""
    folder = Path(folder)
    for sub in (flow.RESULTS, flow.REPORTS):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    shutil.copy(FLOW_CASES / "report_ok.txt", folder / "report.txt")
    shutil.copy(FLOW_CASES / "final_ok.sdc", folder / flow.RESULTS / "6_final.sdc")
    shutil.copy(FLOW_CASES / "finish_power.rpt", folder / flow.FINISH_REPORT)
    shutil.copy(LAYOUT_CASES / "tiny.def", folder / pl.DEF_PATH)
    return folder


def draw_plot(flow_dir, plot_dir, name="the test flow run"):
    lay = pl.parse_def((Path(flow_dir) / pl.DEF_PATH).read_text())
    rects = pl.outlines(lay, pl.read_lef_sizes([(LAYOUT_CASES / "tiny.lef").read_text()]))
    Path(plot_dir).mkdir(parents=True, exist_ok=True)
    pl.draw(lay, rects, Path(plot_dir) / ds.LAYOUT_PLOT, name, pl.sha256(Path(flow_dir) / pl.DEF_PATH))


_TMP = Path(tempfile.mkdtemp(prefix="test_datasheet_"))
atexit.register(shutil.rmtree, _TMP, True)
FLOW_RUN = make_flow_run(_TMP / "flow")
PLOTS = _TMP / "plots"
draw_plot(FLOW_RUN, PLOTS)


def args(runs, limits=KNOWN_LIMITS, pending=KNOWN_PENDING, partial=False, out=None, check=False,
         flow_run=FLOW_RUN, plots=PLOTS):
    a = ["--limits", str(limits), "--pending", str(pending)]
    if flow_run:
        a += ["--flow", str(flow_run), "--flow-name", "the test flow run"]
    if plots:
        a += ["--plots", str(plots)]
    for r in runs:
        a += ["--run", str(r)]
    if partial:
        a.append("--partial")
    if out:
        a += ["--out", str(out)]
    if check:
        a.append("--check")
    return a


def make(runs, **kw):
    """The datasheet's text, as main() would write it."""
    return ds.make(ds.parse_args(args(runs, **kw) + ["--run-name", "test run"]))


def table_row(text, name):
    """The cells of the datasheet's table row NAME."""
    for line in text.splitlines():
        if line.startswith(f"| {name} |"):
            return [c.strip() for c in line.strip("|").split(" | ")]
    raise AssertionError(f"no row {name}")


def known():
    corners, rows = ds.read_limits(KNOWN_LIMITS)
    values = ds.read_values([KNOWN_RUN], rows, corners)
    return corners, {r["name"]: r for r in rows}, values


def place(corner, temp=None):
    return (corner, () if temp is None else (("temp", float(temp)),))


# ---- margins of the known table (GHz, dBc, deg, MHz: scaled units)

@pytest.mark.parametrize("name, where, value, margin", [
    ("max_met", place("ff", 105), 2.98, 0.22),       # max, inside: 3.2 - 2.98
    ("max_missed", place("ss"), -25.2, -9.8),        # max, outside: -35 - (-25.2)
    ("min_met", place("tt", -20), 5.0, 0.2),         # min, inside: 5.0 - 4.8
    ("min_missed", place("ss"), 50.0, -5.0),         # min, outside: 50 - 55
    ("window", place("ss"), 0.45, -0.05),            # two bounds: the low one binds
])
def test_known_margins(name, where, value, margin):
    _, rows, values = known()
    got_place, got_value, got_margin, _ = ds.worst(rows[name], values[name])
    assert got_place == where
    assert got_value == pytest.approx(value, rel=1e-9, abs=0)
    assert got_margin == pytest.approx(margin, rel=1e-9, abs=0)


def test_two_bound_row_high_side():
    _, rows, _ = known()
    m, lim = ds.margin(rows["window"], 1.9)        # 2.0 - 1.9 (the low side gives 1.4)
    assert (m, lim) == (pytest.approx(0.1, rel=1e-9, abs=0), 2.0)
    m, lim = ds.margin(rows["window"], 0.6)        # 0.6 - 0.5 (the high side gives 1.4)
    assert (m, lim) == (pytest.approx(0.1, rel=1e-9, abs=0), 0.5)


@pytest.mark.parametrize("first, second", [(("a", 2.9), ("b", 3.1)), (("b", 3.1), ("a", 2.9))])
def test_worst_either_order_max(first, second):
    row = {"name": "r", "max": 3.2}
    vals = {first[0]: (first[1], "schematic"), second[0]: (second[1], "schematic")}
    assert ds.worst(row, vals)[0] == "b"


@pytest.mark.parametrize("first, second", [(("a", 5.0), ("b", 6.0)), (("b", 6.0), ("a", 5.0))])
def test_worst_either_order_min(first, second):
    row = {"name": "r", "min": 4.8}
    vals = {first[0]: (first[1], "schematic"), second[0]: (second[1], "schematic")}
    assert ds.worst(row, vals)[0] == "a"


def test_known_table_text():
    text = make([KNOWN_RUN])
    cells = table_row(text, "max_met")
    # row, about, limit, unit, tt, ss, ff, worst margin, view, status
    assert cells[2] == "<= 3.2 at -20 and 105 C"
    assert cells[6] == "2.9 (-20 C); 2.98 (105 C)"
    assert cells[7] == "+0.22 GHz (+6.88 %) at ff 105 C"
    assert cells[8] == "schematic (netlist: schematic)"
    assert cells[9] == "met"
    cells = table_row(text, "max_missed")
    assert cells[7] == "-9.8 dBc (-28 %) at ss"
    assert cells[9] == "missed at ss"
    cells = table_row(text, "min_met")
    assert cells[7] == "+0.2 GHz (+4.17 %) at tt -20 C"
    cells = table_row(text, "window")
    assert cells[7] == "-0.05 MHz (-10 %) at ss"
    cells = table_row(text, "tt_only")
    assert cells[4:7] == ["0", "-", "-"]
    assert cells[7] == "+0 at tt"
    cells = table_row(text, "stretch_row")
    assert cells[8].startswith("model fed by transistor block runs, estimate")
    assert cells[9] == "missed at ss (stretch: gates nothing)"


def test_pending_rows_marked():
    text = make([KNOWN_RUN])
    cells = table_row(text, "not_built")
    assert cells[4:8] == ["not measured", "not measured", "not measured", "no figure"]
    assert cells[9] == 'not measured; pending: "not built yet"'
    cells = table_row(text, "min_missed")
    assert cells[9] == 'missed at ss; pending: "missed at ss"'
    assert "- `other-item`: open: a part of the design that is not done" in text


# ---- what must fail

def test_missing_figure_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(KNOWN_PENDING.read_text().replace("known:spec:not_built", "other:spec:not_built"))
    with pytest.raises(ds.DatasheetError, match="row not_built has no figure at tt, ss, ff"):
        make([KNOWN_RUN], pending=pending)


def test_missing_corner_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = (KNOWN_RUN / "spec" / "values.csv").read_text().splitlines()
    (run / "spec" / "values.csv").write_text("\n".join(l for l in lines if not l.startswith("window,ff")) + "\n")
    with pytest.raises(ds.DatasheetError, match="row window has no figure at ff and is not on the pending"):
        make([run])


def test_missing_figure_fails_on_the_command_line(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    out = tmp_path / "ds.md"
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet.py")]
                       + args([KNOWN_RUN], pending=pending, out=out), capture_output=True, text=True)
    assert r.returncode == 1
    assert "FAILED: row min_missed" not in r.stderr        # measured rows need no pending line
    assert "FAILED: row not_built has no figure" in r.stderr
    assert not out.exists()


def test_partial_run_says_not_run(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    text = make([KNOWN_RUN], pending=pending, partial=True)
    assert table_row(text, "not_built")[9] == "not run here"
    assert "1 of the 8 rows of the specification have no figure" in text


@pytest.mark.parametrize("body, message", [
    ("row,where,value,unit\nmax_met,tt temp=-20,3.0,GHz\n", "first line"),
    ("", "first line"),
    ("row,where,value,unit,netlist\nmax_met,tt temp=-20,abc,GHz,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nmax_met,tt temp=-20,nan,GHz,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nmax_met,tt temp=-20,3.0,GHz\n", "4 fields"),
    ("row,where,value,unit,netlist\nmax_mat,tt temp=-20,3.0,GHz,schematic\n", "not a row"),
    ("row,where,value,unit,netlist\nmax_met,tt temp=25,3.0,GHz,schematic\n", "does not hold at"),
    ("row,where,value,unit,netlist\nmax_met,tt,3.0,GHz,schematic\n", "does not hold at"),
    ("row,where,value,unit,netlist\ntt_only,ss,0.0,,configured\n", "does not hold at"),
    ("row,where,value,unit,netlist\nmax_met,tt temp,3.0,GHz,schematic\n", "garbled where"),
    ("row,where,value,unit,netlist\nmax_met,tt temp=-20,3.0,MHz,schematic\n", "unit 'MHz'"),
    ("row,where,value,unit,netlist\nmax_met,tt temp=-20,3.0,GHz,\n", "no netlist"),
    ("row,where,value,unit,netlist\nmax_met,tt temp=-20,3.0,GHz,schematic\n"
     "max_met,tt temp=-20.0,3.1,GHz,schematic\n", "given twice"),
])
def test_garbled_values_fail(tmp_path, body, message):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(body)
    with pytest.raises(ds.DatasheetError, match=message):
        make([run])


def test_garbled_case_file_fails():
    with pytest.raises(ds.DatasheetError, match="4 fields"):
        make([CASES / "garbled"])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="not found"):
        make([tmp_path])


@pytest.mark.parametrize("body, message", [
    ("known:spec:not_built\n", "not 'KEY  reason'"),
    ("known:spec:no_such_row  not built yet\n", "names no row"),
])
def test_garbled_pending_fails(tmp_path, body, message):
    pending = tmp_path / "pending"
    pending.write_text(body)
    with pytest.raises(ds.DatasheetError, match=message):
        make([KNOWN_RUN], pending=pending)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="not found"):
        make([KNOWN_RUN], pending=tmp_path / "none")


def test_wildcard_pending_key():
    _, rows = ds.read_limits(KNOWN_LIMITS)
    got = ds.pending_rows([("known:spec:*_missed", "why")], "known", rows)
    assert got == {"max_missed": "why", "min_missed": "why"}
    assert ds.pending_rows([("other:spec:max_missed", "why")], "known", rows) == {}


# ---- reasons' clauses

@pytest.mark.parametrize("reason, clause", [
    ("met at tt (the tt run), not met at ss", "met at tt"),
    ("missed at ss: -25.2 dBc in the window", "missed at ss"),
    ("met at tt, not measured at ss and ff: step_error_pct", "met at tt, not measured at ss and ff"),
    ("not built yet; later", "not built yet"),
    ("no separator at all", "no separator at all"),
])
def test_first_clause(reason, clause):
    assert ds.first_clause(reason) == clause


def test_summary_drops_asides_and_cuts():
    assert ds.summary("open: the ring (and wire2x's sweep) reads early; more") == "open: the ring reads early"
    long = "open: " + "word " * 100
    got = ds.summary(long, most=50)
    assert got.endswith(" ...") and len(got) <= 54


# ---- the project's own runs and limits

def test_example_runs_with_the_project_limits():
    text = make([CASES / "sim_logic", CASES / "sim_monitor"], limits=LIMITS, pending=PENDING, partial=True)
    cells = table_row(text, "monitor_error")
    assert cells[4] == "0.0402"
    assert cells[7] == "+0.1598 % (+79.9 %) at tt"
    assert cells[8] == "logic on the model (netlist: configured)"
    assert table_row(text, "logic_cases")[7] == "+6 (+85.7 %) at tt"
    assert table_row(text, "logic_bench")[4] == "0"
    assert table_row(text, "range_low")[4] == "not run here (-20 C); not run here (105 C)"
    assert "The run named above covered a few benches only" in text


def test_example_runs_fail_without_partial():
    with pytest.raises(ds.DatasheetError, match="row lock_tt has no figure at tt"):
        make([CASES / "sim_logic", CASES / "sim_monitor"], limits=LIMITS, pending=PENDING)


def test_whole_run_shape(tmp_path):
    """A values.csv with a figure at every place of every row of the project's limits that is not
    pending (as a whole sign-off run gives it) makes a datasheet with every row in it."""
    corners, rows = ds.read_limits(LIMITS)
    pend = ds.pending_rows(ds.read_pending(PENDING), "ilcm", rows)
    lines = [",".join(ds.HEADER)]
    for r in rows:
        if r["name"] in pend:
            continue
        for corner, conds in ds.expected_places(r, corners):
            where = " ".join([corner] + [f"{k}={int(v)}" for k, v in conds])
            value = r.get("min", r.get("max"))
            lines.append(f"{r['name']},{where},{value},{r.get('unit', '')},schematic")
    run = tmp_path / "ilcm"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    text = make([run], limits=LIMITS, pending=PENDING)
    for r in rows:
        status = table_row(text, r["name"])[9]
        assert ("pending" in status) == (r["name"] in pend), r["name"]
    assert table_row(text, "range_low")[5] == "3.2 (-20 C); 3.2 (105 C)"
    assert table_row(text, "range_low")[9] == "met"


def test_ports_match_the_design(tmp_path):
    widths = ds.read_widths(ROOT / "rtl" / "ilcm_pkg.sv")
    assert widths == {"NB": 6, "ND": 10, "NT": 5}
    ds.check_ports(widths, ROOT / "ip" / "ilcm_analog.sp", ROOT / "rtl" / "ilcm_ctrl.sv")
    sp = tmp_path / "a.sp"
    sp.write_text(".subckt ilcm_analog vdd vss ref\n+ extra_pin\n.ends\n")
    with pytest.raises(ds.DatasheetError, match="in the netlist only"):
        ds.check_ports(widths, sp, ROOT / "rtl" / "ilcm_ctrl.sv")


def test_check_mode(tmp_path):
    out = tmp_path / "ds.md"
    script = [sys.executable, str(ROOT / "benches" / "datasheet.py")]
    r = subprocess.run(script + args([KNOWN_RUN], out=out), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(script + args([KNOWN_RUN], out=out, check=True), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out.write_text(out.read_text().replace("+0.22 GHz", "+0.23 GHz"))
    r = subprocess.run(script + args([KNOWN_RUN], out=out, check=True), capture_output=True, text=True)
    assert r.returncode == 1
    assert "differs" in r.stderr


def test_stretch_row_without_a_figure_reads_not_measured_and_a_binding_one_fails():
    corners, rows, _ = known()
    cells = ds.row_entry(rows["stretch_row"], {}, None, corners, False)
    assert cells["status"] == "not measured (stretch: gates nothing)"
    with pytest.raises(ds.DatasheetError):
        ds.row_entry(rows["min_missed"], {}, None, corners, False)


# ---- the logic's power and layout (the flow run's power report and the layout plot)

def test_logic_power_from_the_flow_run():
    text = make([KNOWN_RUN])
    rows = [ln for ln in text.splitlines() if ln.startswith("| slow (") or ln.startswith("| fast (")]
    # total, internal, switching, leakage in mW: the typed-in report's W times 1000
    assert rows == ["| slow (SS) | 0.6 | 0.34 | 0.254 | 0.0065 |",
                    "| fast (FF) | 0.9 | 0.54 | 0.36 | 0.0004 |"]
    assert "From the test flow run:" in text
    assert "clk_ref 3.333 ns, div8 1.666 ns" in text
    assert "a 4 x 3 um die, 4 cells besides fill and decap, 1 of them flip-flops" in text
    assert "names its run 'the test flow run'" in text
    assert "![the logic's routed layout](plots/logic_layout.png)" in text


def test_no_flow_run_fails_unless_partial(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no flow run given"):
        make([KNOWN_RUN], flow_run=None)
    pending = tmp_path / "pending"
    pending.write_text("")
    text = make([KNOWN_RUN], pending=pending, partial=True, flow_run=None)
    assert "Not in this datasheet: no flow run was given to it." in text


@pytest.mark.parametrize("edit, why", [
    (lambda rpt: rpt.unlink(), "6_finish.rpt"),
    (lambda rpt: rpt.write_text(rpt.read_text().replace("Corner: fast", "Corner: typical")),
     "no fast corner"),
    (lambda rpt: rpt.write_text(rpt.read_text().replace("Power (Watts)", "Power (mW)")), "Watts"),
])
def test_missing_or_garbled_power_report_fails(tmp_path, edit, why):
    run = make_flow_run(tmp_path / "flow")
    edit(run / flow.FINISH_REPORT)
    with pytest.raises(ds.DatasheetError, match=why):
        make([KNOWN_RUN], flow_run=run)


def test_plot_from_another_def_fails(tmp_path):
    other = make_flow_run(tmp_path / "other")
    d = other / pl.DEF_PATH
    d.write_text(d.read_text().replace("( 2500 1500 )", "( 2600 1500 )"))
    draw_plot(other, tmp_path / "plots")
    with pytest.raises(ds.DatasheetError, match="drawn from another DEF"):
        make([KNOWN_RUN], plots=tmp_path / "plots")


def test_missing_plot_fails_unless_partial(tmp_path):
    (tmp_path / "plots").mkdir()
    with pytest.raises(ds.DatasheetError, match="no layout plot"):
        make([KNOWN_RUN], plots=tmp_path / "plots")


def test_check_mode_catches_a_published_power_that_differs(tmp_path):
    out = tmp_path / "ds.md"
    script = [sys.executable, str(ROOT / "benches" / "datasheet.py")]
    r = subprocess.run(script + args([KNOWN_RUN], out=out), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out.write_text(out.read_text().replace("| fast (FF) | 0.9 |", "| fast (FF) | 0.8 |"))
    r = subprocess.run(script + args([KNOWN_RUN], out=out, check=True), capture_output=True, text=True)
    assert r.returncode == 1
    assert "differs" in r.stderr
    # the same file against a run whose power moved: the published number no longer matches
    r = subprocess.run(script + args([KNOWN_RUN], out=out), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    moved = make_flow_run(tmp_path / "moved")
    rpt = moved / flow.FINISH_REPORT
    rpt.write_text(rpt.read_text().replace(
        "Combinational          3.20e-04   2.40e-04   2.00e-07   5.60e-04  62.2%",
        "Combinational          3.20e-04   2.50e-04   2.00e-07   5.70e-04  62.2%").replace(
        "Total                  5.40e-04   3.60e-04   4.00e-07   9.00e-04",
        "Total                  5.40e-04   3.70e-04   4.00e-07   9.10e-04"))
    shutil.copy(FLOW_RUN / pl.DEF_PATH, moved / pl.DEF_PATH)
    r = subprocess.run(script + args([KNOWN_RUN], out=out, check=True, flow_run=moved),
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "differs" in r.stderr


# ---- power by block and the standby current (the power bench's files)

POWER_TT = CASES / "power_tt.json"
STANDBY = CASES / "standby.json"


def make_power(tmp_path, power=None, standby=None):
    """The datasheet of the known run with the given power and standby files (dicts are written to
    tmp_path first)."""
    import json
    extra = []
    for k, p in enumerate(power or []):
        if isinstance(p, dict):
            path = tmp_path / f"power_{k}.json"
            path.write_text(json.dumps(p))
            p = path
        extra += ["--power", str(p)]
    if standby is not None:
        if isinstance(standby, dict):
            path = tmp_path / "standby.json"
            path.write_text(json.dumps(standby))
            standby = path
        extra += ["--standby", str(standby)]
    return ds.make(ds.parse_args(args([KNOWN_RUN]) + ["--run-name", "test run"] + extra))


def known_json(path):
    import json
    return json.loads(path.read_text())


def test_power_table_known(tmp_path):
    text = make_power(tmp_path, [POWER_TT], STANDBY)
    assert table_row(text, "ring_osc")[2:] == ["2100", "75.0 %"]          # 3.0 mA x 0.7 V, of 2800 uW
    assert table_row(text, "d2s_buf")[2:] == ["700", "25.0 %"]            # 0.6 + 0.4 mA
    assert table_row(text, "- ring_cell")[2:] == ["1750", "62.5 %"]
    assert table_row(text, "- replica_bias")[2:] == ["350", "12.5 %"]
    assert table_row(text, "whole supply")[2:] == ["2800", "100 %"]
    assert "`python3 benches/power.py tt`, bench code of commit abc1234" in text
    assert "- ss: not measured (no power run at ss" in text and "- ff: not measured" in text
    assert table_row(text, "tt | -20")[2:5] == ["470", "250", "210"]      # uA: whole, d2s_buf, d2s_dummy
    assert table_row(text, "ff | -20")[2:5] == ["800", "430", "350"]
    assert "**800 uA** (ff -20 C)" in text


def test_without_power_runs_says_so(tmp_path):
    text = make_power(tmp_path)
    assert "No run of the power bench was given" in text
    assert "No standby run of the power bench was given" in text


@pytest.mark.parametrize("change, message", [
    (lambda d: d["figures"].__setitem__("power_d2s_buf_uw", 701.0), "power_d2s_buf_uw"),   # published != run
    (lambda d: d["figures"].__setitem__("power_total_uw", 2799.0), "power_total_uw"),
    (lambda d: d.__setitem__("total_a", 4.1e-3), "sum"),                                # blocks != supply
    (lambda d: d["ring_instances_a"].__setitem__("xrep", 0.6e-3), "ring_osc"),          # ring parts != ring
    (lambda d: d["instances_a"].pop("xoib"), "power_d2s_buf_uw|sum"),                   # an instance missing
    (lambda d: d["subckts"].__setitem__("xoi", "mystery"), "describes"),
    (lambda d: d["figures"].__setitem__("counts_ok", 0), "counts_ok"),
    (lambda d: d.pop("commit"), "commit"),
    (lambda d: d.__setitem__("mode", "standby"), "not a power run"),
    (lambda d: d["instances_a"].__setitem__("xoi", float("nan")), "finite"),
])
def test_power_file_that_disagrees_fails(tmp_path, change, message):
    d = known_json(POWER_TT)
    change(d)
    with pytest.raises(ds.DatasheetError, match=message):
        make_power(tmp_path, [d])


def test_power_two_runs_one_corner_fail(tmp_path):
    with pytest.raises(ds.DatasheetError, match="second"):
        make_power(tmp_path, [POWER_TT, POWER_TT])


def test_power_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="not found"):
        make_power(tmp_path, [tmp_path / "none.json"])
    bad = tmp_path / "bad.json"
    bad.write_text('{"mode": "power", ')
    with pytest.raises(ds.DatasheetError, match="garbled"):
        make_power(tmp_path, [bad])


@pytest.mark.parametrize("change, message", [
    (lambda d: d.__setitem__("standby_ua_max", 470.0), "standby_ua_max"),                # not the largest
    (lambda d: d["runs"][0].__setitem__("total_a", 480e-6), "sum"),
    (lambda d: d["runs"].append(dict(d["runs"][0])), "twice"),
    (lambda d: d["runs"][1].__setitem__("corner", "xx"), "corner"),
    (lambda d: d.__setitem__("runs", []), "no runs"),
])
def test_standby_file_that_disagrees_fails(tmp_path, change, message):
    d = known_json(STANDBY)
    change(d)
    with pytest.raises(ds.DatasheetError, match=message):
        make_power(tmp_path, None, d)


@pytest.mark.parametrize("order", [0, 1])
def test_standby_max_either_order(tmp_path, order):
    d = known_json(STANDBY)
    if order:
        d["runs"].reverse()
    assert "**800 uA** (ff -20 C)" in make_power(tmp_path, None, d)


def test_check_mode_fails_on_a_changed_power_figure(tmp_path):
    out = tmp_path / "datasheet.md"
    extra = ["--run-name", "test run", "--power", str(POWER_TT), "--standby", str(STANDBY)]
    script = [sys.executable, str(ROOT / "benches" / "datasheet.py")]
    r = subprocess.run(script + args([KNOWN_RUN], out=out) + extra, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(script + args([KNOWN_RUN], out=out, check=True) + extra, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out.write_text(out.read_text().replace("| d2s_buf | the four output buffers | 700 |",
                                           "| d2s_buf | the four output buffers | 650 |"))
    r = subprocess.run(script + args([KNOWN_RUN], out=out, check=True) + extra, capture_output=True, text=True)
    assert r.returncode == 1 and "differs" in r.stderr


def test_run_label_names_the_run_folder_from_build_on():
    # a run in a temporary clone is named from its build/ folder on, never by the temporary path
    assert ds.run_label("/tmp/x1/main/build/signoff/ilcm") == "build/signoff/ilcm"
    assert ds.run_label("build/signoff/ilcm") == "build/signoff/ilcm"
    # the last build/ counts, and a path without one stays as given
    assert ds.run_label("/w/build/c/build/signoff/ilcm") == "build/signoff/ilcm"
    assert ds.run_label("runs/ilcm") == "runs/ilcm"
