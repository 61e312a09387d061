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
