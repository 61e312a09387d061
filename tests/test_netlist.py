"""Tests of benches/netlist.py, the benches' one netlist reader: known answers on the tiny netlists
of tests/cases/netlist, and every way a netlist fails to read."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blockmeas as bm  # noqa: E402
import netlist as nl  # noqa: E402
import power  # noqa: E402
import ring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist"
TINY = (CASES / "tiny.sp").read_text()


def test_lines_join_continuations_past_comments_and_keep_the_rest():
    lines = nl.lines(TINY, "tiny")
    x1 = [ln for ln in lines if ln.key == "x1"]
    assert len(x1) == 1
    # the line break and the '+' become one space; the continuation comes after the comment
    assert x1[0].text == "X1 a b  y vdd vss Cell wmult={wmult} k=3"
    assert (x1[0].number, x1[0].last) == (10, 12)
    assert [ln.number for ln in lines if ln.kind == "comment"] == [1, 4, 11]
    assert [ln.number for ln in lines if ln.kind == "blank"] == [7]
    # the control block is kept, its lines never read as elements; its continuation joins in it
    control = [ln for ln in lines if ln.kind == "control"]
    assert [ln.text for ln in control] == [".control", "tran 1p 1n  0 1p", ".endc"]
    assert lines[-1].text == ".end" and lines[-1].kind == "netlist"


def test_subckts_ports_params_body_and_case():
    subs = nl.subckts(TINY, "tiny")
    assert [s.name for s in subs] == ["Cell", "top"]
    cell = nl.subckt(TINY, "CELL")
    assert cell.name == "Cell"
    assert cell.ports == ("inp", "inn", "out", "vdd", "vss")
    assert cell.params == ("wmult=1", "k=2")
    assert [ln.kind for ln in cell.body] == ["comment", "netlist", "netlist", "blank"]
    assert [ln.key for ln in cell.elements()] == ["n1", "cw_out"]
    assert cell.elements()[1].words == ["Cw_out", "out", "vss", "{cwire * cscale * wmult}"]
    assert cell.source.splitlines()[0] == ".SUBCKT Cell inp inn"
    assert cell.source.splitlines()[-1] == ".ends cell"
    assert len(cell.source.splitlines()) == 7
    top = nl.subckt(TINY, "top")
    assert top.ports == ("a", "b", "vdd", "vss") and top.params == ()


def test_top_level_lines_are_outside_every_subcircuit():
    net = nl.read(TINY, "tiny")
    assert [ln.key for ln in net.top if ln.kind == "netlist"] == ["xtop", ".end"]
    assert list(net.subckts) == ["cell", "top"]


def test_instances_nodes_cell_and_params():
    top = nl.subckt(TINY, "top")
    x1, xr2 = [nl.instance(ln) for ln in top.elements() if ln.key.startswith("x")]
    assert x1 == nl.Instance("X1", ("a", "b", "y", "vdd", "vss"), "Cell", ("wmult={wmult}", "k=3"))
    assert xr2 == nl.Instance("xr2", ("a", "b", "z", "vdd", "vss"), "cell", ())
    assert nl.instance("xr p0 n0 vdd vss ring_osc params: wmult=2").params == ("wmult=2",)


def test_a_missing_subcircuit_fails():
    with pytest.raises(nl.NetlistError, match="no .subckt other"):
        nl.subckt(TINY, "other")


@pytest.mark.parametrize("name, match", [("unterminated.sp", "inside .subckt cell"),
                                         ("unterminated_end.sp", "cell has no .ends")])
def test_an_unterminated_subckt_fails(name, match):
    with pytest.raises(nl.NetlistError, match=match):
        nl.read((CASES / name).read_text(), name)


@pytest.mark.parametrize("name, match", [("garbled_brace.sp", "garbled_brace.sp:3: unbalanced braces"),
                                         ("garbled_continuation.sp", "garbled_continuation.sp:1: a continuation")])
def test_a_garbled_line_fails(name, match):
    with pytest.raises(nl.NetlistError, match=match):
        nl.read((CASES / name).read_text(), name)


def test_a_garbled_instance_fails():
    sub = nl.subckt((CASES / "garbled_instance.sp").read_text(), "top", "garbled_instance.sp")
    with pytest.raises(nl.NetlistError, match="garbled_instance.sp:3: an instance needs"):
        nl.instance(sub.elements()[0], "garbled_instance.sp")
    for text in ("x1 cell", "x1", "r1 a b 1k"):
        with pytest.raises(nl.NetlistError):
            nl.instance(text)


@pytest.mark.parametrize("text, match", [
    (".subckt\n.ends\n", "without a name"),
    (".subckt a p\n.ends b\n", ".ends b closes .subckt a"),
    ("R1 a b 1\n.ends\n", ".ends outside"),
    (".subckt a p\n.ends\n.subckt A q\n.ends\n", "defined twice"),
    ("R1 a b 'x*2\n", "unbalanced quote"),
    ("C1 a b {x}}\n", "unbalanced braces"),
    (".control\ntran 1p 1n\n", ".control without its .endc"),
])
def test_every_other_broken_netlist_fails(text, match):
    with pytest.raises(nl.NetlistError, match=match):
        nl.read(text, "t")


def test_the_benches_readers_give_the_same_answers_on_the_tiny_netlist():
    assert ring.subckt_ports(TINY) == {"cell": ["inp", "inn", "out", "vdd", "vss"], "top": ["a", "b", "vdd", "vss"]}
    ports, body = bm.subckt(TINY, "cell")
    assert ports == ["inp", "inn", "out", "vdd", "vss"]
    assert body == ["N1 out inp vss vss nmos_lvt l=21n nfin=2", "Cw_out out vss {cwire * cscale * wmult}"]
    split, found = power.split_supply(TINY, "top", "top_pwr")
    assert found == {"x1": "Cell", "xr2": "cell"}
    assert split.splitlines() == [
        ".subckt top_pwr a b vdd vss",
        "* generated by benches/power.py from .subckt top: each instance's vdd through its own 0 V source",
        "Vp_x1 vdd vdd_x1 0", "X1 a b y vdd_x1 vss Cell wmult={wmult} k=3",
        "* a comment between a line and its continuation",
        "Vp_xr2 vdd vdd_xr2 0", "xr2 a b z vdd_xr2 vss cell",
        "R1 y z {10k*rscale}", ".ends top_pwr"]


def test_the_benches_fail_on_a_broken_netlist_in_their_own_terms():
    text = (CASES / "unterminated_end.sp").read_text()
    with pytest.raises(power.PowerError, match="no .ends"):
        power.split_supply(text, "cell", "x")
    with pytest.raises(ring.BenchError, match="no .ends"):
        ring.subckt_ports(text)
    with pytest.raises(bm.MeasureError, match="no .ends"):
        bm.subckt(text, "cell")


def test_the_macro_reads_with_its_ports_in_order():
    sub = nl.subckt((ROOT / "ip" / "ilcm_analog.sp").read_text(), "ilcm_analog", "ilcm_analog.sp")
    assert len(sub.ports) == 42 and sub.ports[:7] == ("vdd", "vss", "ref", "ibias", "en", "den", "inj_en")
    assert sub.ports[-1] == "dcd_lo0" and sub.params == ("wmult=1",)
    xring = [nl.instance(ln) for ln in sub.elements() if ln.key == "xring"]
    assert len(xring) == 1 and xring[0].cell == "ring_osc" and xring[0].params == ("wmult={wmult}",)
