"""The datasheet's checks of what it publishes (benches/datasheet.py): the power runs' lock block
(clk_i edge counts, phase, window, settle cycles, codes) and the standby run's place against their
files, the modes' reset values against the package, and --check-doc, which recomputes every derived
number and word of a published datasheet from its own figures and the tree: a datasheet made from
the known case passes, and each planted change (a label, a margin, a share, a status, a count, a
garbled figure, a missing section) fails."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import datasheet as ds  # noqa: E402
from test_datasheet import (KNOWN_LIMITS, KNOWN_PENDING, KNOWN_RUN, PLOTS, POWER_TT, STANDBY,  # noqa: E402
                            args, known_json, make_power)

SCRIPT = [sys.executable, str(ROOT / "benches" / "datasheet.py")]


# ---- the power runs' lock block

@pytest.mark.parametrize("change, message", [
    (lambda d: d["figures"].__setitem__("counts_min", 15), "clk_i edges 15 to 16"),
    (lambda d: d["figures"].__setitem__("counts_max", 17), "clk_i edges 16 to 17"),
    (lambda d: d["figures"].__setitem__("counts_max", 16.0), "clk_i edges"),          # not a whole number
    (lambda d: d["figures"].__setitem__("phase_pp_pct", float("nan")), "phase_pp_pct"),
    (lambda d: d["figures"].__setitem__("phase_pp_pct", 100.0), "phase_pp_pct"),     # a whole period: not < 100
    (lambda d: d["figures"].__setitem__("phase_pp_pct", -0.1), "phase_pp_pct"),
    (lambda d: d["figures"].pop("ibias_ua"), "ibias_ua"),
    (lambda d: d.__setitem__("window_cycles", 5), "spans 4.000 reference cycles"),     # the times span 4
    (lambda d: d.__setitem__("window_cycles", 0), "window_cycles"),
    (lambda d: d.__setitem__("window_s", [1.9e-08, 3.9e-08]), "spans 5.000"),          # 20 ns at 250 MHz
    (lambda d: d.__setitem__("window_s", [1.9e-08]), "window_s"),
    (lambda d: d.pop("settle_cycles"), "settle_cycles"),
    (lambda d: d["codes"].__setitem__("dac", "514"), "codes"),
])
def test_power_lock_block_that_disagrees_fails(tmp_path, change, message):
    d = known_json(POWER_TT)
    change(d)
    with pytest.raises(ds.DatasheetError, match=message):
        make_power(tmp_path, [d])


def test_power_lock_block_known(tmp_path):
    d = known_json(POWER_TT)
    d["figures"]["phase_pp_pct"] = 99.9                 # just under a whole period: still a share
    text = make_power(tmp_path, [d])
    assert ("band 26, code 514, trim 13, 4 reference cycles after 4, clk_i edges 16 to 16 a cycle, "
            "phase 99.9 % of a period p-p") in text
    # a window a fifth of a cycle off its count still reads as that count (times at the ref pin)
    d["window_s"] = [1.9e-08, 3.58e-08]
    make_power(tmp_path, [d])


# ---- the standby run's place

def test_standby_label_must_name_the_largest_run(tmp_path):
    d = known_json(STANDBY)
    assert "(ff -20 C)" in make_power(tmp_path, None, d)
    for wrong in ("tt -20 C", "ff 105 C", "", None):
        d["worst"] = wrong
        with pytest.raises(ds.DatasheetError, match="worst"):
            make_power(tmp_path, None, d)


@pytest.mark.parametrize("order", [0, 1])
def test_standby_label_either_order(tmp_path, order):
    """The label of the largest run, with the largest run first and last."""
    d = known_json(STANDBY)
    big = max(d["runs"], key=lambda r: r["total_a"])
    d["runs"].remove(big)
    d["runs"].insert(0 if order else len(d["runs"]), big)
    assert "**800 uA** (ff -20 C)" in make_power(tmp_path, None, d)


def test_standby_run_without_ibias_fails(tmp_path):
    d = known_json(STANDBY)
    d["runs"][0].pop("ibias_a")
    with pytest.raises(ds.DatasheetError, match="ibias_a"):
        make_power(tmp_path, None, d)


def test_standby_label_form():
    assert ds.standby_label({"corner": "ff", "temp": 105.0}) == "ff 105 C"
    assert ds.standby_label({"corner": "tt", "temp": -20}) == "tt -20 C"


# ---- the modes' reset values

def test_modes_against_the_package(tmp_path):
    pkg = (ROOT / "rtl" / "ilcm_pkg.sv").read_text()
    ds.check_modes(ROOT / "rtl" / "ilcm_pkg.sv")
    f = tmp_path / "pkg.sv"
    f.write_text(pkg.replace("R_BIAS_WAIT = 10'd40;", "R_BIAS_WAIT = 10'd41;"))
    with pytest.raises(ds.DatasheetError, match="R_BIAS_WAIT = 41"):
        ds.check_modes(f)
    f.write_text(pkg.replace("R_CAL_WIN = 15'd4096;", "R_CAL_WIN = 15'd2048;"))
    with pytest.raises(ds.DatasheetError, match="R_CAL_WIN"):
        ds.check_modes(f)
    f.write_text(pkg.replace("localparam int LK_WIN = 32;", ""))
    with pytest.raises(ds.DatasheetError, match="no LK_WIN"):
        ds.check_modes(f)


# ---- --check-doc on a datasheet made from the known case

def doc_args(out, pending=KNOWN_PENDING):
    return ["--limits", str(KNOWN_LIMITS), "--pending", str(pending), "--plots", str(PLOTS), "--out", str(out)]


@pytest.fixture
def published(tmp_path):
    """A datasheet written from the known run with its flow run, power and standby files."""
    out = tmp_path / "datasheet.md"
    r = subprocess.run(SCRIPT + args([KNOWN_RUN], out=out) + ["--run-name", "test run", "--power", str(POWER_TT),
                                                              "--standby", str(STANDBY)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


def check_doc(out, pending=KNOWN_PENDING):
    return subprocess.run(SCRIPT + ["--check-doc"] + doc_args(out, pending), capture_output=True, text=True)


def test_check_doc_passes_on_what_the_generator_wrote(published):
    r = check_doc(published)
    assert r.returncode == 0, r.stderr
    # --refresh-doc writes the same file again
    before = published.read_text()
    r = subprocess.run(SCRIPT + ["--refresh-doc"] + doc_args(published), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert published.read_text() == before


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("**800 uA** (ff -20 C)", "**800 uA** (tt -20 C)"),                      # the standby place
    ("**800 uA** (ff -20 C)", "**0.8 uA** (ff -20 C)"),                      # its current, 1e3 off
    ("clk_i edges 16 to 16 a cycle", "clk_i edges 16 to 17 a cycle"),        # the lock block's counts
    ("2.9 (-20 C); 2.98 (105 C) |", "2.9 (-20 C); 2.99 (105 C) |"),           # a figure whose margin is printed
    ("+0.22 GHz (+6.88 %) at ff 105 C", "+0.22 GHz (+6.88 %) at tt -20 C"),  # the worst place
    ("+0.22 GHz (+6.88 %)", "+0.44 GHz (+13.8 %)"),                          # the margin x2
    ("| met |", "| missed |"),
    ("| 25.0 % |", "| 75.0 % |"),                                             # a share of the supply
    ("| 2800 | 100 % |", "| 2900 | 100 % |"),                                 # the whole supply off its blocks
])
def test_check_doc_catches_a_changed_number_or_word(published, old, new):
    text = published.read_text()
    if old not in text:
        pytest.fail(f"the known datasheet has no {old!r}: {text[:0]}")
    published.write_text(text.replace(old, new, 1))
    r = check_doc(published)
    assert r.returncode == 1, r.stdout
    assert "FAILED" in r.stderr


def test_check_doc_catches_a_stale_pending_list(published, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(KNOWN_PENDING.read_text() + "fault-extra  not built yet: a new entry\n")
    r = check_doc(published, pending)
    assert r.returncode == 1 and "fault-extra" in r.stderr


@pytest.mark.parametrize("old, new, message", [
    ("; 2.98 (105 C) |", "; 2.9x8 (105 C) |", "row"),                     # garbled figure
    ("## Power by block", "## Power", "Power by block"),                      # a missing section
    ("Generated by benches/datasheet.py", "Written by hand", "Generated by"),
])
def test_check_doc_garbled_fails(published, old, new, message):
    edit(published, old, new)
    r = check_doc(published)
    assert r.returncode == 1 and message in r.stderr


def test_check_doc_missing_file_fails(tmp_path):
    r = check_doc(tmp_path / "none.md")
    assert r.returncode == 1 and "not" in r.stderr


def test_same_text_last_digit_only():
    assert ds.same_text("a +0.21793 GHz (+6.81 %)", "a +0.217929 GHz (+6.81 %)") is None
    assert ds.same_text("a +0.21793 GHz", "a +0.43586 GHz") is not None          # x2
    assert ds.same_text("a 1036.24 uA", "a 1.03624 uA") is not None              # 1e3
    assert ds.same_text("a -1 (-100 %)", "a +1 (+100 %)") is not None            # sign
    assert ds.same_text("x\ny", "x") is not None                                 # a line more


def test_run_is_required_without_a_check():
    with pytest.raises(SystemExit):
        ds.parse_args(["--out", "x.md"])


# ---- the worst place among equal margins

@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_first_of_equal_margins(order):
    """Two places with the same margin: the worst is the first in the order given (the table's
    corner order), whichever it is; a smaller margin after them still wins."""
    row = {"name": "r", "max": 3.2}
    a, b = ("tt", ()), ("ff", ())
    vals = {a: (3.0, "schematic"), b: (3.0, "schematic")} if order == 0 else {b: (3.0, "schematic"), a: (3.0, "schematic")}
    assert ds.worst(row, vals)[0] == (a if order == 0 else b)
    vals[("ss", ())] = (3.1, "schematic")
    assert ds.worst(row, vals)[0] == ("ss", ())


def test_check_without_run_is_check_doc(published):
    r = subprocess.run(SCRIPT + ["--check"] + doc_args(published), capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    edit(published, "**800 uA** (ff -20 C)", "**800 uA** (tt -20 C)")
    r = subprocess.run(SCRIPT + ["--check"] + doc_args(published), capture_output=True, text=True)
    assert r.returncode == 1 and "FAILED" in r.stderr


def test_pending_rows_leave_out_the_projects_own_rows():
    # a pending key that names a row of the project's configuration alone is no datasheet row; one
    # that names a limits row is kept; one that names neither fails
    rows = [{"name": "lock_tt"}, {"name": "lock"}]
    items = [("ilcm:spec:lock", "missed at ss"), ("ilcm:spec:lock_tt_far_start", "missed")]
    out = ds.pending_rows(items, "ilcm", rows, extra=["lock_tt_far_start", "lock_tt_early_start"])
    assert out == {"lock": "missed at ss"}
    with pytest.raises(ds.DatasheetError):
        ds.pending_rows(items, "ilcm", rows, extra=["lock_tt_early_start"])
    # the project's configuration as it stands holds both start rows
    assert {"lock_tt_far_start", "lock_tt_early_start"} <= set(ds.own_rows())
