"""The junction-area rule (benches/junctions.py) on known answers, and ip/ against it."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import junctions as j  # noqa: E402

A1 = 27e-9 * 34e-9      # one fin's diffusion area
P1 = 27e-9 + 2 * 34e-9  # one fin's perimeter


def fields(line):
    return {k: float(v) for k, v in (w.split("=") for w in line.split() if "=" in w and w.split("=")[0] in j.FIELDS)}


def test_lone_device_gets_its_whole_diffusion():
    out = j.annotate(".subckt a x y vss\nN1 x y vss vss nmos_lvt l=21n nfin=4\n.ends a").split("\n")[1]
    f = fields(out)
    assert f["adej"] == pytest.approx(4 * A1, rel=1e-3, abs=0) and f["pdej"] == pytest.approx(4 * P1, rel=1e-3, abs=0)
    # vss is that device's alone too: its source is whole
    assert f["asej"] == pytest.approx(4 * A1, rel=1e-3, abs=0)


def test_stack_node_shared_once_and_types_apart():
    text = (".subckt s a b vdd vss\n"
            "N1 o a m vss nmos_lvt l=21n nfin=2\n"
            "N2 m b vss vss nmos_lvt l=21n nfin=2\n"
            "N3 o a vdd vdd pmos_lvt l=21n nfin=6\n"
            ".ends s")
    lines = j.annotate(text).split("\n")
    n1, n2, n3 = fields(lines[1]), fields(lines[2]), fields(lines[3])
    assert n1["asej"] == pytest.approx(A1, rel=1e-3, abs=0)          # m: two NMOS share it, half each
    assert n2["adej"] == pytest.approx(A1, rel=1e-3, abs=0)
    assert n1["adej"] == pytest.approx(2 * A1, rel=1e-3, abs=0)      # o: one NMOS and one PMOS, not shared
    assert n3["adej"] == pytest.approx(6 * A1, rel=1e-3, abs=0)


def test_rewrite_replaces_old_fields_and_check_finds_a_changed_one(tmp_path):
    f = tmp_path / "x.sp"
    good = j.annotate(".subckt a x y vss\nN1 x y vss vss nmos_lvt l=21n nfin=4\n.ends a")
    assert j.annotate(good) == good
    f.write_text(good)
    assert j.check(f) == []
    f.write_text(good.replace("adej=", "adej=9"))
    assert j.check(f)
    f.write_text(good.replace("nfin=4", "nfin=8"))
    assert j.check(f)


def test_garbled_device_fails():
    with pytest.raises(j.JunctionError):
        j.annotate(".subckt a x y vss\nN1 x y vss vss nmos_lvt l=21n\n.ends a")
    with pytest.raises(j.JunctionError):
        j.annotate("N1 x y vss vss nmos_lvt l=21n nfin=2\n")


def test_every_ip_netlist_follows_the_rule():
    files = sorted((Path(__file__).resolve().parent.parent / "ip").glob("*.sp"))
    assert files
    for f in files:
        assert j.check(f) == [], f


FLAT = (".subckt leaf a b clk o vss\n"
        "Nt s clk vss vss nmos_lvt l=21n nfin=4\n"
        "N1 p a s vss nmos_lvt l=21n nfin=4\n"
        "N3 o b p vss nmos_lvt l=21n nfin=2\n"
        "N4 o clk vss vss nmos_lvt l=21n nfin=2\n"
        "N5 q clk vss vss nmos_lvt l=21n nfin=2\n"
        ".ends leaf")
SPLIT = (".subckt leaf_in a clk p vss\n"
         "* junctions: counted in leaf\n"
         "Nt s clk vss vss nmos_lvt l=21n nfin=4\n"
         "N1 p a s vss nmos_lvt l=21n nfin=4\n"
         ".ends leaf_in\n"
         ".subckt leaf a b clk o vss\n"
         "xin a clk p vss leaf_in\n"
         "N3 o b p vss nmos_lvt l=21n nfin=2\n"
         "N4 o clk vss vss nmos_lvt l=21n nfin=2\n"
         "N5 q clk vss vss nmos_lvt l=21n nfin=2\n"
         ".ends leaf\n"
         ".subckt leaf_dummy a vdd vss\n"
         "xin a vss vdd vss leaf_in\n"
         ".ends leaf_dummy")


def by_name(text):
    return {ln.split()[0]: fields(ln) for ln in j.annotate(text).split("\n") if ln.startswith("N")}


def test_marked_input_network_keeps_the_flat_cells_fields():
    flat, split = by_name(FLAT), by_name(SPLIT)
    assert flat == split
    # vss joins three NMOS sources (Nt, N4, N5): ceil(3/2)/3 of a diffusion each; p joins N1 and N3: half
    assert split["Nt"]["asej"] == pytest.approx(4 * A1 * 2 / 3, rel=1e-3, abs=0)
    assert split["N1"]["adej"] == pytest.approx(4 * A1 / 2, rel=1e-3, abs=0)
    assert split["N3"]["asej"] == pytest.approx(2 * A1 / 2, rel=1e-3, abs=0)


def test_unmarked_subcircuit_is_counted_on_its_own():
    text = SPLIT.replace("* junctions: counted in leaf\n", "")
    f = by_name(text)
    assert f["Nt"]["asej"] == pytest.approx(4 * A1, rel=1e-3, abs=0)     # vss alone in leaf_in
    assert f["N1"]["adej"] == pytest.approx(4 * A1, rel=1e-3, abs=0)
    assert f["N3"]["asej"] == pytest.approx(2 * A1, rel=1e-3, abs=0)     # p alone in leaf


@pytest.mark.parametrize("text", [SPLIT.replace("counted in leaf", "counted in nothing"),
                                  SPLIT.replace("xin a clk p vss leaf_in\n", ""),
                                  SPLIT.replace("xin a clk p vss leaf_in", "xin a clk p leaf_in")])
def test_a_marker_without_its_user_or_a_short_instance_fails(text):
    with pytest.raises(j.JunctionError):
        j.annotate(text)


def test_the_dummy_carries_the_leafs_fields_wherever_the_files_put_it():
    # leaf_dummy alone would give Nt's source on vss all of its diffusion (one NMOS source there)
    # and N1's drain (on vdd) all of it; counted in leaf they keep leaf's 2/3 and 1/2, and the
    # order of the subcircuits in the text does not change that
    blocks = [".subckt " + b.strip("\n") for b in SPLIT.split(".subckt ")[1:]]
    assert len(blocks) == 3
    reordered = "\n".join(reversed(blocks))
    for text in (SPLIT, reordered, SPLIT.replace(".subckt leaf_dummy a vdd vss\nxin a vss vdd vss leaf_in\n"
                                                 ".ends leaf_dummy", "")):
        f = by_name(text)
        assert f["Nt"]["asej"] == pytest.approx(4 * A1 * 2 / 3, rel=1e-3, abs=0)
        assert f["Nt"]["psej"] == pytest.approx(4 * P1 * 2 / 3, rel=1e-3, abs=0)
        assert f["N1"]["adej"] == pytest.approx(4 * A1 / 2, rel=1e-3, abs=0)
        # s, inside leaf_in: Nt's drain and N1's source, half each
        assert f["N1"]["asej"] == pytest.approx(4 * A1 / 2, rel=1e-3, abs=0)
        assert f["Nt"]["adej"] == pytest.approx(4 * A1 / 2, rel=1e-3, abs=0)


@pytest.mark.parametrize("text", [
    SPLIT.replace("* junctions: counted in leaf\n", "* junctions: counted in leaf\n* junctions: counted in leaf\n"),
    SPLIT.replace(".subckt leaf a b clk o vss\n", ".subckt leaf a b clk o vss\n* junctions: counted in leaf_in\n")])
def test_two_markers_or_a_circle_fail(text):
    with pytest.raises(j.JunctionError):
        j.annotate(text)


def test_bbpd_in_carries_the_fields_of_bbpd_drawn_flat():
    """ip/bbpd.sp with bbpd_in written into bbpd in place of its instance (the flat cell, as before
    the split): every device of bbpd and bbpd_in gets the same fields as in the file."""
    import netlist as nl
    path = Path(__file__).resolve().parent.parent / "ip" / "bbpd.sp"
    text = path.read_text()
    subs = nl.read(text, "bbpd.sp").subckts
    inner = [ln.text for ln in subs["bbpd_in"].elements()]
    assert [p.lower() for p in subs["bbpd_in"].ports] == ["clk", "inp", "inn", "p", "n", "vss"]
    (xin,) = [ln for ln in subs["bbpd"].elements() if ln.key == "xin"]
    assert [n.lower() for n in nl.instance(xin).nodes] == ["clk", "inp", "inn", "p", "n", "vss"]
    flat = "\n".join([subs["bbpd"].head.text] + inner
                     + [ln.text for ln in subs["bbpd"].elements() if ln.key != "xin"] + [".ends bbpd"])
    want = by_name(flat)
    have = by_name(text)
    assert set(want) == set(have) and len(want) == 25
    for name in want:
        assert have[name] == pytest.approx(want[name], rel=1e-3, abs=0), name
    # known answers: vss joins 7 NMOS sources in bbpd (Ntail, N12, N14, N15, N16, N19, N20): 4/7;
    # s joins Ntail's drain and the pair's sources (3): 2/3; p joins N1's drain and N3's source: 1/2
    assert have["Ntail"]["asej"] == pytest.approx(16 * A1 * 4 / 7, rel=1e-3, abs=0)
    assert have["Ntail"]["adej"] == pytest.approx(16 * A1 * 2 / 3, rel=1e-3, abs=0)
    assert have["N1"]["adej"] == pytest.approx(16 * A1 / 2, rel=1e-3, abs=0)
    assert have["Nc1"]["asej"] == pytest.approx(16 * A1 / 2, rel=1e-3, abs=0)
