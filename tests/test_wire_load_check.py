"""Tests of benches/wire_load_check.py's reading and comparison (no ngspice)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wire_load_check as wc  # noqa: E402

UNIT = 1.8e-16  # cwire*cscale at ss: 0.15 fF x 1.2


def listing(caps):
    """A `listing e` print-out of {name: value text} between the check's markers."""
    rows = [f"    {10 + k} : {name} n{k} 0   {value}   " for k, (name, value) in enumerate(caps.items())]
    return "\n".join(["junk before", wc.BEGIN, "\t* deck title", "", *rows,
                      "    99 : r.xr.xc0.r1 a b 1k", "    98 : n.xr.xc0.n1 d g s b nmos_lvt l=21n nfin=4",
                      "   100 : .end", wc.END, "ngspice-45 done"])


ONE = {"c.xr.xc0.cw_outp": "1.800000000000000e-16", "c.xr.xbk0.c5p": "1.459200000000000e-13",
       "c.xtb0.cw_cc": "1.800000000000000e-16", "cw_ref_g": "1.800000000000000e-16",
       "cw_ref": "1.500000000000000e-16", "c.xrefg.xc.c7": "0.0123f"}
INST = {"xr": "ring_osc", "xtb0": "bbpd_dummy"}
LEVEL = ["cw_ref_g"]


def doubled(caps, skip=()):
    out = {}
    for name, value in caps.items():
        v = wc.spice_value(value)
        out[name] = 2 * v if wc.is_ip_wire_load(name, INST, LEVEL) and name not in skip else v
    return out


def test_spice_value_known_answers():
    assert wc.spice_value("1.800000000000000e-16") * 1e15 == pytest.approx(0.18, rel=1e-12, abs=0)
    assert wc.spice_value("0.15f") * 1e15 == pytest.approx(0.15, rel=1e-12, abs=0)
    assert wc.spice_value("121.6fF") * 1e15 == pytest.approx(121.6, rel=1e-12, abs=0)
    assert wc.spice_value("2p") * 1e12 == pytest.approx(2.0, rel=1e-12, abs=0)
    assert wc.spice_value("1meg") == pytest.approx(1e6, rel=1e-12, abs=0)
    assert wc.spice_value("1m") == pytest.approx(1e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("word", ["", "abc", "{cwire*cscale*wmult}", "1.5e-16*2", "f1"])
def test_spice_value_garbled_fails(word):
    with pytest.raises(wc.CheckError):
        wc.spice_value(word)


def test_read_listing_known_answer():
    caps = wc.read_listing(listing(ONE))
    assert sorted(caps) == sorted(ONE)  # capacitors only: no resistor or device line
    assert caps["c.xr.xbk0.c5p"] * 1e15 == pytest.approx(145.92, rel=1e-12, abs=0)
    assert caps["c.xrefg.xc.c7"] * 1e15 == pytest.approx(0.0123, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", [
    listing(ONE).replace(wc.BEGIN, ""),                                   # no start marker
    listing(ONE).replace(wc.END, ""),                                     # no end marker
    listing(ONE).replace(wc.BEGIN, "x").replace(wc.END, wc.BEGIN).replace("x\n", wc.END + "\n", 1),  # swapped
    listing(ONE | {"c.xr.xc0.cw_outn": "{cwire*cscale*wmult}"}),          # an unevaluated value
    listing(ONE).replace("c.xtb0.cw_cc", "c.xr.xc0.cw_outp"),            # a name printed twice
    listing(ONE).replace("1.500000000000000e-16", "-1.5e-16"),            # not a capacitance
    listing({}),                                                          # no capacitor at all
    listing(ONE).replace("    14 : cw_ref n4 0   1.500000000000000e-16", "    14 : cw_ref n4"),  # cut line
    "",
])
def test_read_listing_garbled_fails(text):
    with pytest.raises(wc.CheckError):
        wc.read_listing(text)


def test_wire_load_classes():
    assert wc.is_ip_wire_load("c.xr.xc0.cw_outp", INST, LEVEL)
    assert wc.is_ip_wire_load("c.xtb0.xin.cw_ga", INST, LEVEL)
    assert wc.is_ip_wire_load("cw_ref_g", INST, LEVEL)
    assert not wc.is_ip_wire_load("cw_ref", INST, LEVEL)            # the bench's own stimulus load
    assert not wc.is_ip_wire_load("c.xr.xbk0.c5p", INST, LEVEL)     # a leaf's own capacitor
    assert not wc.is_ip_wire_load("c.xrefg.xc.cw_a", INST, LEVEL)   # inside a kit cell, not the IP


def test_clean_decks_pass():
    one = wc.read_listing(listing(ONE))
    res = wc.compare(one, doubled(ONE), INST, LEVEL, UNIT)
    assert res["wire_loads"] == 3 and res["others"] == 3
    assert wc.judge(res)


def test_one_load_left_at_1x_is_caught():
    one = wc.read_listing(listing(ONE))
    res = wc.compare(one, doubled(ONE, skip=("c.xr.xc0.cw_outp",)), INST, LEVEL, UNIT)
    assert res["not_doubled"] == ["c.xr.xc0.cw_outp"] and not wc.judge(res)
    res = wc.compare(one, doubled(ONE, skip=("cw_ref_g",)), INST, LEVEL, UNIT)
    assert res["not_doubled"] == ["cw_ref_g"] and not wc.judge(res)


def test_factor_and_order_are_caught():
    one = wc.read_listing(listing(ONE))
    two = doubled(ONE)
    # the two decks swapped: every wire load halves
    res = wc.compare(two, one, INST, LEVEL, UNIT)
    assert len(res["not_doubled"]) == 3 and not wc.judge(res)
    # a load at four times (wmult applied twice) instead of two
    res = wc.compare(one, two | {"c.xtb0.cw_cc": 4 * UNIT}, INST, LEVEL, UNIT)
    assert res["not_doubled"] == ["c.xtb0.cw_cc"] and not wc.judge(res)


def test_other_capacitor_moved_is_caught():
    one = wc.read_listing(listing(ONE))
    for name in ("c.xr.xbk0.c5p", "cw_ref", "c.xrefg.xc.c7"):
        two = doubled(ONE)
        two[name] *= 2
        res = wc.compare(one, two, INST, LEVEL, UNIT)
        assert res["moved"] == [name] and not wc.judge(res)


def test_wire_load_off_cwire_cscale_is_caught():
    # a wire load without cscale reads 0.15 fF at ss, not 0.18 (it still doubles)
    caps = ONE | {"c.xr.xc0.cw_outp": "1.5e-16"}
    res = wc.compare(wc.read_listing(listing(caps)), doubled(caps), INST, LEVEL, UNIT)
    assert res["off_unit"] == ["c.xr.xc0.cw_outp"] and not res["not_doubled"] and not wc.judge(res)


def test_decks_that_differ_or_bare_instances_fail():
    one = wc.read_listing(listing(ONE))
    two = doubled(ONE)
    del two["c.xr.xbk0.c5p"]
    res = wc.compare(one, two, INST, LEVEL, UNIT)
    assert res["only_one"] == ["c.xr.xbk0.c5p"] and not wc.judge(res)
    res = wc.compare(one, doubled(ONE), INST | {"xtd0": "div2_dummy"}, LEVEL, UNIT)
    assert res["bare"] == ["xtd0"] and not wc.judge(res)
    res = wc.compare(one, doubled(ONE), INST, ["cw_ref_g", "cw_bb"], UNIT)
    assert res["level_missing"] == ["cw_bb"] and not wc.judge(res)


@pytest.mark.parametrize("unit,wmult,inst", [(0.0, 2.0, INST), (UNIT, 1.0, INST), (float("nan"), 2.0, INST),
                                              (UNIT, 2.0, {})])
def test_compare_bad_arguments_fail(unit, wmult, inst):
    one = wc.read_listing(listing(ONE))
    with pytest.raises(wc.CheckError):
        wc.compare(one, doubled(ONE), inst, LEVEL, unit, wmult=wmult)


def test_top_instances_skip_subcircuit_bodies():
    deck = "\n".join(["* deck", ".subckt ring_osc a b params: wmult=1", "xc0 a b ring_cell wmult={wmult}",
                      ".ends ring_osc", "xr p0 n0", "+ ring_osc wmult={wm}", "Xr1 0 vdd refs refb INVx2_ASAP7_75t_L",
                      "xtb0 p0 n0 vdd 0 bbpd_dummy wmult={wm}", ".end"])
    assert wc.top_instances(deck, {"ring_osc", "ring_cell", "bbpd_dummy"}) == {"xr": "ring_osc", "xtb0": "bbpd_dummy"}


def test_level_wire_loads_of_the_macro():
    assert wc.level_wire_loads((ROOT / "ip" / "ilcm_analog.sp").read_text()) == ["cw_ref_g", "cw_bb"]
    with pytest.raises(wc.CheckError):
        wc.level_wire_loads(".subckt ilcm_analog a b\nxr a b ring_osc\n.ends\n")


def test_with_listing_replaces_the_control_block():
    deck = "* d\nR1 a 0 1k\n.control\ntran 1p 1n\nquit\n.endc\n.end\n"
    out = wc.with_listing(deck)
    assert "tran" not in out and "listing e" in out and out.endswith(".endc\n.end\n")
    with pytest.raises(wc.CheckError):
        wc.with_listing("* d\nR1 a 0 1k\n.end\n")


# ---- main, with ngspice's flattening replaced by a fake built from the decks' own instances

SS_UNIT = 0.15e-15 * 1.2          # the ss corner's cwire x cscale


def fake_flatten(slip=None):
    """flatten's stand-in: for each IP instance at a deck's top a wire load of SS_UNIT x wmult (the
    deck's name ends in _1x or _2x) and a capacitor of its own (1 fF, not scaled), and the macro's
    level loads in the lock deck; slip(name, caps) may change the result."""
    ip = None

    def flatten(folder, name, deck_text, env):
        nonlocal ip
        if ip is None:
            leaves = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in wc.ring.LEAVES)
            ip = wc.subckt_names(leaves + "\n" + (ROOT / "ip" / "ring_osc.sp").read_text())
        w = 2.0 if name.endswith("_2x") else 1.0
        caps = {}
        for inst in wc.top_instances(deck_text, ip):
            caps[f"c.{inst}.cw_out"] = SS_UNIT * w
            caps[f"c.{inst}.c_own"] = 1e-15
        if name.startswith("lock_deck"):
            for load in wc.level_wire_loads((ROOT / "ip" / "ilcm_analog.sp").read_text()):
                caps[load] = SS_UNIT * w
        if slip:
            slip(name, caps)
        return caps
    return flatten


def test_main_passes_when_every_load_doubles(monkeypatch, capsys):
    monkeypatch.setattr(wc, "flatten", fake_flatten())
    assert wc.main() == 0
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if " = " in line and "cpu" not in line)
    assert int(figs["ring_deck_wire_loads"]) > 0 and int(figs["lock_deck_wire_loads"]) > 0
    assert all(figs[f"{d}_{k}"] == "0" for d in ("ring_deck", "lock_deck")
               for k in ("not_doubled", "off_unit", "moved", "only_one", "bare", "level_missing"))
    assert "every wire load of the wire2x decks is 2 x cwire*cscale" in out


def first_inst(caps):
    return next(k for k in caps if k.endswith(".cw_out"))


@pytest.mark.parametrize("slip, key", [
    (lambda name, caps: name == "ring_deck_2x" and caps.__setitem__(first_inst(caps), SS_UNIT), "ring_deck_not_doubled"),
    (lambda name, caps: name == "lock_deck_2x" and caps.__setitem__("cw_ref_g", SS_UNIT), "lock_deck_not_doubled"),
    (lambda name, caps: name.endswith("_1x") and caps.__setitem__(first_inst(caps), 1e3 * SS_UNIT) or
     name.endswith("_2x") and caps.__setitem__(first_inst(caps), 2e3 * SS_UNIT), "ring_deck_off_unit"),
    (lambda name, caps: name == "lock_deck_2x" and caps.__setitem__(next(k for k in caps if k.endswith("c_own")), 2e-15),
     "lock_deck_moved"),
    (lambda name, caps: name == "lock_deck_1x" and caps.pop("cw_ref_g"), "lock_deck_level_missing"),
])
def test_main_fails_on_each_slip(monkeypatch, capsys, slip, key):
    monkeypatch.setattr(wc, "flatten", fake_flatten(slip))
    assert wc.main() == 1
    figs = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and "cpu" not in line)
    assert int(figs[key]) >= 1


def test_main_fails_when_a_listing_does_not_read(monkeypatch):
    def broken(folder, name, deck_text, env):
        return wc.read_listing("no markers here")
    monkeypatch.setattr(wc, "flatten", broken)
    with pytest.raises(wc.CheckError):
        wc.main()
