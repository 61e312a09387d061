"""Dummy taps against their leaves' input networks (benches/dummies.py): known answers and ip/."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dummies"
sys.path.insert(0, str(ROOT / "benches"))
import dummies as d  # noqa: E402


def case(name):
    return d.parse((CASES / name).read_text(), name)


def test_ip_dummies_equal_their_input_networks():
    files = sorted((ROOT / "ip").glob("*.sp"))
    assert d.check(files) == []


def test_ip_has_every_dummy_in_its_leaf_file_once():
    owners = {}
    for f in sorted((ROOT / "ip").glob("*.sp")):
        for name in d.parse(f.read_text(), str(f)):
            owners.setdefault(name, []).append(f.name)
    for dummy, (leaf, fname, spec) in d.DUMMIES.items():
        assert owners.get(dummy) == [fname] and owners.get(leaf) == [fname]
        if isinstance(spec, str):
            assert owners.get(spec) == [fname]


def test_shared_subcircuit_passes_and_an_extra_device_fails():
    assert d.compare(case("leaf_in.sp"), "lf_dummy", "lf", "lf_in") == []
    errs = d.compare(case("leaf_in_extra.sp"), "lf_dummy", "lf", "lf_in")
    assert len(errs) == 1 and "Nx" in errs[0]


def test_copied_devices_pass_when_equal_whatever_the_spaces():
    spec = ["Nt", "N1", "N2", "Rc", "Cw_s"]
    assert d.compare(case("copy_ok.sp"), "cp_dummy", "cp", spec) == []


@pytest.mark.parametrize("name, culprit", [("copy_nfin.sp", "N2"), ("copy_value.sp", "Rc"),
                                           ("copy_length.sp", "N1"), ("copy_missing.sp", "N2"),
                                           ("copy_model.sp", "N1")])
def test_each_kind_of_difference_fails_on_its_element(name, culprit):
    spec = ["Nt", "N1", "N2", "Rc", "Cw_s"]
    errs = d.compare(case(name), "cp_dummy", "cp", spec)
    assert len(errs) == 1
    assert f"cp_dummy: {culprit} is " in errs[0] or errs[0] == f"cp_dummy: no {culprit} (the input network of cp has it)"


def test_a_device_of_the_leaf_not_copied_is_not_required():
    # N9 (a precharge device of the leaf) is outside the named input network
    spec = ["Nt", "N1", "N2", "Rc", "Cw_s", "N9"]
    errs = d.compare(case("copy_ok.sp"), "cp_dummy", "cp", spec)
    assert errs == ["cp_dummy: no N9 (the input network of cp has it)"]


@pytest.mark.parametrize("name", ["garbled_noends.sp", "garbled_device.sp", "garbled_nofin.sp"])
def test_garbled_netlist_fails(name):
    with pytest.raises(d.NetlistError):
        d.compare(case(name), "cp_dummy", "cp", ["N1"])


def test_missing_dummy_or_file_fails(tmp_path):
    f = tmp_path / "bbpd.sp"
    f.write_text((CASES / "copy_ok.sp").read_text())
    errs = d.check([f])
    assert len(errs) == len(d.DUMMIES)
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "dummies.py"), str(tmp_path / "none.sp")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "cannot check" in r.stderr


def test_with_dummies_appends_each_missing_dummy_once_and_fails_when_absent(tmp_path):
    import re
    ip = tmp_path / "ip"
    ip.mkdir()
    for name, (_, fname, _) in d.DUMMIES.items():
        (ip / fname).write_text(f".subckt leaf_{name} a b\nR1 a b 1\n.ends leaf_{name}\n"
                                f".subckt {name} a b\nR2 a b 2\n.ends {name}\n")
    net = ".subckt bbpd_dummy a b\nR9 a b 9\n.ends bbpd_dummy\n"
    out = d.with_dummies(net, root=tmp_path)
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", out)
    # the one already there is kept (its own value), the two missing ones come from their files
    assert sorted(names) == sorted(d.DUMMIES) and "R9 a b 9" in out and "R2 a b 2" in out
    assert d.with_dummies(out, root=tmp_path) == out
    (ip / "div2.sp").write_text(".subckt div2 a b\n.ends div2\n")
    with pytest.raises(d.NetlistError):
        d.with_dummies(".subckt x a\n.ends x\n", root=tmp_path)


def test_bbpd_dummy_is_bbpd_in_with_the_clock_off_and_the_drains_precharged():
    """bbpd and bbpd_dummy both instantiate bbpd_in (no copy to drift); the dummy holds it as bbpd
    does between decisions: clk on vss, the pair's drains p, n on vdd."""
    import netlist as nl
    subs = nl.read((ROOT / "ip" / "bbpd.sp").read_text(), "bbpd.sp").subckts
    assert d.DUMMIES["bbpd_dummy"] == ("bbpd", "bbpd.sp", "bbpd_in")
    ports = [p.lower() for p in subs["bbpd_in"].ports]
    assert ports == ["clk", "inp", "inn", "p", "n", "vss"]

    def uses(name):
        return [nl.instance(ln) for ln in subs[name].elements() if ln.key.startswith("x")]
    (leaf,) = [i for i in uses("bbpd") if i.cell.lower() == "bbpd_in"]
    assert [n.lower() for n in leaf.nodes] == ["clk", "inp", "inn", "p", "n", "vss"]
    (dummy,) = uses("bbpd_dummy")
    assert dummy.cell.lower() == "bbpd_in"
    assert [n.lower() for n in dummy.nodes] == ["vss", "inp", "inn", "vdd", "vdd", "vss"]
    # nothing in the dummy beside the input network
    assert len(subs["bbpd_dummy"].elements()) == 1
    # the input network's devices are not also written out in bbpd
    flat_leaf = d.flatten(d.parse((ROOT / "ip" / "bbpd.sp").read_text()), "bbpd")
    assert {n for n in flat_leaf if n.lower().startswith("xin.")} == {"xin." + n for n in d.flatten(
        d.parse((ROOT / "ip" / "bbpd.sp").read_text()), "bbpd_in")}
    assert not {"Ntail", "N1", "N2", "Nc1", "Nc2", "Rc"} & set(flat_leaf)


def test_a_bbpd_dummy_that_copies_the_network_again_fails(tmp_path):
    """The old hand copy beside bbpd_in: the dummy's element names then differ from bbpd_in's."""
    text = (ROOT / "ip" / "bbpd.sp").read_text()
    head, rest = text.split(".subckt bbpd_dummy", 1)
    copy = ("Ntail s vss vss vss nmos_lvt l=21n nfin=16\nN1 vdd inp s vss nmos_lvt l=21n nfin=16\n"
            "N2 vdd inn s vss nmos_lvt l=21n nfin=16\nNc1 cc inp vss vss nmos_lvt l=21n nfin=16\n"
            "Nc2 cc inn vss vss nmos_lvt l=21n nfin=16\nRc cc vss {1*rscale}\n")
    body = rest.split("\n", 1)
    f = tmp_path / "bbpd.sp"
    f.write_text(head + ".subckt bbpd_dummy" + body[0] + "\n" + copy + ".ends bbpd_dummy\n")
    errs = d.compare(d.parse(f.read_text()), "bbpd_dummy", "bbpd", "bbpd_in")
    assert errs and all("bbpd_dummy" in e for e in errs)
