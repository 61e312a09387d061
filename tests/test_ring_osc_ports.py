"""ring_osc's ports (ip/ring_osc.sp) and every place that instantiates it: the macro, the short
self-test core, the block decks and the decks the benches write. vbn, the tails' bias, is a port
before vdd; each instance puts it on a net of its own named vbn that nothing else in the deck
touches (no load, no source), and no bench reads the ring's former inner node (xr.vbn)."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blockmeas as bm  # noqa: E402
import dummies  # noqa: E402
import header as hdr  # noqa: E402
import netlist as nl  # noqa: E402
import pulse_share as ps  # noqa: E402
import ring  # noqa: E402

PORTS = (["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3", "pulse", "ibias", "en"]
         + [f"b{k}" for k in range(5, -1, -1)] + [f"d{k}" for k in range(9, -1, -1)] + ["vbn", "vdd", "vss"])


def ring_ports():
    return [p.lower() for p in nl.subckt((ROOT / "ip" / "ring_osc.sp").read_text(), "ring_osc").ports]


def ring_instances(text, where):
    """[(scope, instance, {port: node}, [other element lines of the scope])] of every ring_osc
    instance in a text (its top level and its subcircuits)."""
    net = nl.read(text, where)
    scopes = [("top", [ln for ln in net.top if ln.kind == "netlist" and not ln.key.startswith(".")])]
    scopes += [(s.name, s.elements()) for s in net.subckts.values()]
    ports = ring_ports()
    out = []
    for scope, elements in scopes:
        for ln in elements:
            if ln.key.startswith("x") and nl.instance(ln, where).cell.lower() == "ring_osc":
                inst = nl.instance(ln, where)
                assert len(inst.nodes) == len(ports), f"{where}: {inst.name} has {len(inst.nodes)} nodes"
                others = [e.text for e in elements if e is not ln]
                out.append((scope, inst.name, dict(zip(ports, [n.lower() for n in inst.nodes])), others))
    return out


def vbn_alone(text, where, count=1):
    found = ring_instances(text, where)
    assert len(found) == count, f"{where}: {len(found)} ring_osc instances"
    for scope, name, nodes, others in found:
        assert nodes["vbn"] == "vbn", f"{where} {scope}: {name} puts vbn on {nodes['vbn']}"
        assert not [t for t in others if "vbn" in [w.lower() for w in nl.words(t)]], \
            f"{where} {scope}: something else is on the net vbn"
    return found


def test_ring_osc_ports_in_order():
    assert ring_ports() == PORTS


def test_the_macro_connects_every_ring_port_to_its_own_name():
    (found,) = vbn_alone((ROOT / "ip" / "ilcm_analog.sp").read_text(), "ilcm_analog.sp")
    scope, name, nodes, _ = found
    assert scope == "ilcm_analog" and name == "xring"
    assert nodes == {p: p for p in PORTS}


@pytest.mark.parametrize("path", sorted([ROOT / "benches" / "selftest_core.sp"]
                                         + [p for p in (ROOT / "benches" / "blocks").glob("*.sp")
                                            if re.search(r"(?m)^x\S*\s.*\bring_osc\b", p.read_text())]),
                         ids=lambda p: p.name)
def test_plain_decks_put_vbn_on_its_own_net(path):
    found = vbn_alone(path.read_text(), path.name)
    for _, _, nodes, _ in found:
        assert [nodes[p] for p in PORTS[:8]] == PORTS[:8]      # the stages on their own names


def test_the_plain_decks_that_hold_the_ring_are_the_known_ones():
    names = sorted(p.name for p in (ROOT / "benches" / "blocks").glob("*.sp")
                   if re.search(r"(?m)^x\S*\s.*\bring_osc\b", p.read_text()))
    assert names == ["bbpd_stage.sp", "bias_switch_op.sp", "injection.sp", "ring_osc.sp", "ring_osc_tune.sp"]


def test_no_bench_reads_the_rings_former_inner_vbn():
    files = [p for p in (ROOT / "benches").rglob("*") if p.suffix in (".py", ".sp", ".sh") and p.is_file()]
    assert len(files) > 40
    hits = [f"{p.name}: {m[0]}" for p in files for m in re.finditer(r"\b(xr|xring)\.vbn\b", p.read_text())]
    assert hits == []


def leaves():
    return dummies.with_dummies("\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in ring.LEAVES))


def test_the_ring_bench_deck_puts_vbn_on_its_own_net(tmp_path):
    text = ring.deck_text(hdr.header("tt"), leaves(), 25, 1, [], tmp_path)
    ((_, name, nodes, _),) = vbn_alone(text, "ring deck")
    assert name == "xr" and nodes["vdd"] == "vip" and nodes["vss"] == "0"


def test_the_pulse_share_deck_puts_vbn_on_its_own_net():
    text = ps.ring_deck("present", 27, "Vrs rs 0 {vdd}\n", 1e-9, ["v(p0)"], "free run")
    vbn_alone(text, "pulse_share deck")


def test_blockmeas_decks_put_vbn_on_its_own_net(tmp_path):
    dk = bm.Decks(tmp_path, hdr.header("tt"), leaves(), 0.7, 250e6)
    assert dk.ring_ports == PORTS
    assert dk.cell_node("vbn") == "vbn"          # stage 0's tail gate: the deck's own net now
    for text in (dk.free_deck(32, 512, 1e-9, 2e-12), dk.inj_deck(32, 512, [2e-9], 4e-9, 6e-9, 2e-12, 16)):
        ((_, name, nodes, _),) = vbn_alone(text, "blockmeas deck")
        assert name == "xr" and nodes == {p: p for p in PORTS} | {"vss": "0"}
