"""Tests of the comment-only check of ip/ (benches/ip_flat_compare.py): the listing's line numbers
and comments are dropped, a moved value or node shows, a listing without its markers or empty
fails, and the subcircuits' ports are read without their params; then one ngspice read of a
small tree against a copy that differs in a comment only, and in a value."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import header as hdr  # noqa: E402
import ip_flat_compare as fc  # noqa: E402

LISTING = f"""junk before
{fc.BEGIN}
     1 : test deck
   141 : c.xc0.ccp n0_outp xc0.ip   2.000000000000000e-13
   143 : n.xc0.nsw xc0.ip n0_pulse xc0.in n0_vss nmos_lvt l=21n nfin=48
* a comment line
{fc.END}
"""


def test_line_numbers_and_comments_dropped():
    moved = LISTING.replace("   141 :", "   150 :").replace("   143 :", "   152 :")
    assert fc.flat_lines(moved) == fc.flat_lines(LISTING)
    assert fc.flat_lines(LISTING) == [
        "test deck",
        "c.xc0.ccp n0_outp xc0.ip 2.000000000000000e-13",
        "n.xc0.nsw xc0.ip n0_pulse xc0.in n0_vss nmos_lvt l=21n nfin=48"]


@pytest.mark.parametrize("old, new", [("2.000000000000000e-13", "2.400000000000000e-13"),
                                      ("nfin=48", "nfin=46"), ("n0_pulse", "n0_vss")])
def test_a_moved_value_or_node_shows(old, new):
    one = fc.flat_lines(LISTING)
    two = fc.flat_lines(LISTING.replace(old, new))
    diff = fc.differences(one, two)
    assert any(ln.startswith("-") and old in ln for ln in diff)
    assert any(ln.startswith("+") and new in ln for ln in diff)
    assert fc.differences(one, one) == []


def test_missing_markers_or_empty_listing_fail():
    with pytest.raises(fc.CompareError, match="markers"):
        fc.flat_lines(LISTING.replace(fc.END, ""))
    with pytest.raises(fc.CompareError, match="empty"):
        fc.flat_lines(f"{fc.BEGIN}\n* only a comment\n{fc.END}\n")


def test_subckt_ports_without_params():
    text = ".subckt a p q params: wmult=1\n.ends\n.subckt b x\n+ y z w=2\n.ends\n"
    assert fc.subckts(text) == [("a", ["p", "q"]), ("b", ["x", "y", "z"])]


CELL = """* cell: a test subcircuit
.subckt cell a b vss params: wmult=1
* the switch
Nsw a b vss vss nmos_lvt l=21n nfin=4
C1 a vss {2f*cscale}
Cw_a a vss {cwire*cscale*wmult}
.ends cell
"""


def test_ngspice_reads_a_comment_change_as_equal_and_a_value_change_as_not(tmp_path):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n"
                                         f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    env = os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}
    kit = tmp_path / "kit.sp"
    kit.write_text("* no kit cells\n")
    header = hdr.header("tt")
    trees = {"a": CELL, "b": CELL.replace("* the switch", "* the switch, four fins\n* more words"),
             "c": CELL.replace("{2f*cscale}", "{2.2f*cscale}")}
    lines = {}
    for name, text in trees.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "cell.sp").write_text(text)
        lines[name], n = fc.flatten(tmp_path, name, tmp_path / name, header, kit, env)
        assert n == 1
    assert fc.differences(lines["a"], lines["b"]) == []
    assert fc.differences(lines["a"], lines["c"]) != []
