"""Tests of the power bench's generator and measurements (benches/power.py): a tiny generated deck
with two blocks of known resistors gives their currents; a missing instance, a sum that disagrees
(either way), an element on the supply that is no instance and a garbled printout fail; the
macro's own netlist is split instance for instance."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402

TINY = """* two blocks of known resistors
.subckt load vdd vss params: r=1k
R1 vdd vss {r}
.ends load
.subckt top vdd vss
xa vdd vss load r=1k
xb vss vdd load r=4k
Cw_x nx vss 1f
.ends top
"""

# a header whose condition the ring's steady start table holds (benches/ring_start.json)
HEADER = ".include /pdk/asap7/models/ngspice/7nm_FF.pm\n.temp -20\n.param vdd=0.735\n"


def tiny_deck(extra=""):
    split, inst = power.split_supply(TINY, "top", "top_pwr")
    vec = {k: f"i(v.xt.vp_{k})" for k in inst}
    text = "\n".join(["* test deck", TINY, split, "Vdda vdda 0 0.7", "xt vdda 0 top_pwr", extra,
                      ".control", "op", "echo POWER_OP_DONE", *[f"print {v}" for v in vec.values()],
                      "print i(vdda)", "quit", ".endc", ".end"]) + "\n"
    return text, vec, inst


def run_tiny(tmp_path, extra=""):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    text, vec, inst = tiny_deck(extra)
    out = power.run(tmp_path, text, None, "POWER_OP_DONE")
    vals = power.read_printed(out, list(vec.values()) + ["i(vdda)"])
    values = {k: vals[v] for k, v in vec.items() if v in vals}
    return values, -vals["i(vdda)"], inst


def test_tiny_known_currents(tmp_path):
    values, total, inst = run_tiny(tmp_path)
    top, ring, err, ring_err = power.block_currents(values, list(inst), total, inst, {})
    assert top["xa"] * 1e3 == pytest.approx(0.7, rel=1e-6, abs=0)      # 0.7 V / 1 kohm
    assert top["xb"] * 1e3 == pytest.approx(0.175, rel=1e-6, abs=0)    # 0.7 V / 4 kohm, pins swapped
    assert total * 1e3 == pytest.approx(0.875, rel=1e-6, abs=0)
    assert abs(err) < 1e-3
    assert ring == {} and ring_err is None
    assert power.by_block(top, inst) == {"load": pytest.approx(0.875e-3, rel=1e-6, abs=0)}


def test_tiny_extra_load_on_supply_fails(tmp_path):
    # a resistor on the supply outside the blocks: the whole supply's current is not the blocks' sum
    values, total, inst = run_tiny(tmp_path, "Rx vdda 0 10k")
    assert total * 1e3 == pytest.approx(0.945, rel=1e-6, abs=0)
    with pytest.raises(power.PowerError, match="sum"):
        power.block_currents(values, list(inst), total, inst, {})


def test_missing_instance_fails(tmp_path):
    values, total, inst = run_tiny(tmp_path)
    del values["xb"]
    with pytest.raises(power.PowerError, match="xb"):
        power.block_currents(values, list(inst), total, inst, {})


@pytest.mark.parametrize("total", [1.0e-3 * 1.002, 1.0e-3 * 0.998])
def test_sum_disagrees_both_ways(total):
    with pytest.raises(power.PowerError):
        power.check_sum({"a": 0.6e-3, "b": 0.4e-3}, total, "test")


def test_sum_within_tolerance():
    err = power.check_sum({"a": 0.6e-3, "b": 0.4e-3}, 1.0e-3 * (1 + 5e-4), "test")
    assert err == pytest.approx(-0.05, rel=1e-3, abs=0)        # % of the total


def test_sum_not_finite_fails():
    with pytest.raises(power.PowerError):
        power.check_sum({"a": float("nan")}, 1e-3, "test")
    with pytest.raises(power.PowerError):
        power.check_sum({}, 1e-3, "test")


def test_ring_parts_checked_against_ring():
    top_inst = {"xring": "ring_osc", "xo": "d2s_buf"}
    ring_inst = {"xc0": "ring_cell", "xrep": "replica_bias"}
    values = {"xring": 3e-3, "xo": 1e-3, "xring.xc0": 2.9e-3, "xring.xrep": 0.1e-3}
    top, ring, err, ring_err = power.block_currents(values, list(values), 4e-3, top_inst, ring_inst)
    assert ring == {"xc0": 2.9e-3, "xrep": 0.1e-3}
    values["xring.xrep"] = 0.2e-3   # the parts now sum 3.1 mA against the ring's 3.0
    with pytest.raises(power.PowerError, match="xring"):
        power.block_currents(values, list(values), 4e-3, top_inst, ring_inst)


def test_element_on_supply_not_an_instance_fails():
    text = TINY.replace("Cw_x nx vss 1f", "Rleak vdd vss 1meg")
    with pytest.raises(power.PowerError, match="Rleak"):
        power.split_supply(text, "top", "top_pwr")


def test_missing_subckt_and_port_fail():
    with pytest.raises(power.PowerError):
        power.split_supply(TINY, "nothere", "x")
    with pytest.raises(power.PowerError, match="port"):
        power.split_supply(TINY.replace(".subckt top vdd vss", ".subckt top vcc vss"), "top", "x")


def test_garbled_printout_fails():
    with pytest.raises(power.PowerError):
        power.read_printed("POWER_OP_DONE\ni(vdda) = 1.0e-3x\n", ["i(vdda)"])


def test_failed_run_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    text, _, _ = tiny_deck()
    with pytest.raises(power.PowerError):
        power.run(tmp_path, text.replace("echo POWER_OP_DONE", "echo NOT_DONE"), None, "POWER_OP_DONE")


def test_mean_current_known():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    i = np.array([0.0, 1e-3, 1e-3, 0.0])
    assert power.mean_current(t, i, 0.0, 2e-9) * 1e3 == pytest.approx(0.75, rel=1e-9, abs=0)
    assert power.mean_current(t, i, 1e-9, 3e-9) * 1e3 == pytest.approx(0.75, rel=1e-9, abs=0)
    assert power.mean_current(t, i, 1e-9, 2e-9) * 1e3 == pytest.approx(1.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_run_both_orders(order):
    runs = [{"corner": "tt", "temp": -20.0, "total_a": 0.47e-3}, {"corner": "ff", "temp": -20.0, "total_a": 0.80e-3}]
    if order:
        runs.reverse()
    assert power.worst_run(runs)["corner"] == "ff"


def test_macro_split_every_instance():
    analog = (ROOT / "ip" / "ilcm_analog.sp").read_text()
    ring = (ROOT / "ip" / "ring_osc.sp").read_text()
    text, top, ring_inst = power.macro_split(analog, ring)
    # an independent count: the instance lines of each subcircuit that name vdd among their words
    def on_vdd(src, name):
        body = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends", re.sub(r"\n\+", " ", src))[0]
        return {ln.split()[0].lower() for ln in body.splitlines() if ln[:1].lower() == "x" and " vdd " in f" {ln} "}
    assert set(top) == on_vdd(analog, "ilcm_analog")
    assert set(ring_inst) == on_vdd(ring, "ring_osc")
    assert {"xring", "xpg", "xrefg", "xoi", "xod1a", "xdv1", "xdd0", "xdc0", "xbb0", "xbb1"} <= set(top)
    assert {"xc0", "xbk0", "xdac", "xrep"} <= set(ring_inst)
    assert top["xring"] == "ring_osc"
    assert re.search(r"(?m)^xring .* ring_osc_pwr wmult=\{wmult\}$", text)
    assert re.search(r"(?m)^Vp_xoi vdd vdd_xoi 0$", text)
    assert not re.search(r"(?m)^xoi .* vdd .*$", text)
    vec = power.current_vectors(top, ring_inst)
    assert vec["xring.xc0"] == "i(v.xip.xring.vp_xc0)"
    assert vec["xoi"] == "i(v.xip.vp_xoi)"


OP_LOG = """Doing analysis at TEMP = -20.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdda                                     0.735
pib                                   0.472595
xip.xring.n1                          0.123456
vdda#branch                        -0.00576988

 Reference value :  0.00000e+00
"""


def test_op_table_known():
    nodes = power.op_table(OP_LOG)
    assert nodes == {"vdda": 0.735, "pib": 0.472595, "xip.xring.n1": 0.123456}  # the branch current left out
    with pytest.raises(power.PowerError):
        power.op_table(OP_LOG, least=4)


@pytest.mark.parametrize("bad", [
    OP_LOG.replace("Initial Transient Solution", "Initial Solution"),       # no table
    OP_LOG.replace("0.472595", "0.47x595"),                                  # not a number
    OP_LOG.replace("0.472595", "0.472595 V"),                                # not a node and a value
    OP_LOG.replace("0.472595", "nan"),                                       # not finite
    OP_LOG.replace("Node                                   Voltage", "Node"),  # no header
    OP_LOG + OP_LOG,                                                         # two tables
])
def test_op_table_garbled_fails(bad):
    with pytest.raises(power.PowerError):
        power.op_table(bad)


def test_op_table_from_ngspice(tmp_path):
    """A divider of 1k and 3k from 0.8 V: ngspice's own table gives 0.6 V at the tap, 0.8 V at the top."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    text = "\n".join(["* divider", "V1 a 0 0.8", "R1 a b 1k", "R2 b 0 3k", "C1 b 0 1p", ".ic v(b)=0.6",
                      ".control", "tran 1p 1p", "echo POWER_PRESOLVE_DONE", "quit", ".endc", ".end"]) + "\n"
    nodes = power.op_table(power.run(tmp_path, text, None, "POWER_PRESOLVE_DONE", name="presolve"), least=2)
    assert nodes["b"] == pytest.approx(0.6, rel=1e-5, abs=0)
    assert nodes["a"] == pytest.approx(0.8, rel=1e-5, abs=0)


def test_presolve_and_nodeset_decks(tmp_path):
    codes = {"band": 57, "dac": 543, "trim": 31}
    preset = power.loop.PRESETS["ff"]
    pre = power.deck(tmp_path, HEADER, 0.735, 200e6, codes, "presolve", preset)[0]
    xip = [ln for ln in pre.splitlines() if ln.startswith("xip ")]
    assert len(xip) == 1 and xip[0].endswith(" ilcm_analog wmult=1")
    assert "tran 3.5p 3.5p 0 3.5p" in pre and ".nodeset" not in pre and "wrdata" not in pre
    assert "Xt_en 0 vddd en TIEHIx1_ASAP7_75t_L" in pre  # en high, as in the power run
    full = power.deck(tmp_path, HEADER, 0.735, 200e6, codes, "power", preset,
                      nodeset={"xip.xring.n1": 0.123456, "pib": 0.472595})[0]
    xip = [ln for ln in full.splitlines() if ln.startswith("xip ")]
    assert len(xip) == 1 and xip[0].endswith(" ilcm_analog_pwr wmult=1")
    assert ".nodeset v(xip.xring.n1)=0.123456\n" in full and ".nodeset v(pib)=0.472595\n" in full
    assert ".nodeset" not in power.deck(tmp_path, HEADER, 0.735, 200e6, codes, "power", preset)[0]
    # the balanced ring's deck: no .ic on the ring; the held ring's deck starts from its nodes
    assert ".ic v(xip.p0)" in pre
    bal = power.deck(tmp_path, HEADER, 0.735, 200e6, codes, "presolve", preset, ring_ic=False)[0]
    assert ".ic " not in bal
    ring_start = lambda ln: ln.startswith(".ic ") or ln.startswith("* the ring's steady start")
    assert [ln for ln in bal.splitlines() if not ring_start(ln)] == [ln for ln in pre.splitlines() if not ring_start(ln)]
    held = power.deck(tmp_path, HEADER, 0.735, 200e6, codes, "presolve", preset, nodeset={"pib": 0.456622})[0]
    assert ".nodeset v(pib)=0.456622\n" in held and ".ic v(xip.p0)" in held
