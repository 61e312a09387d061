#!/usr/bin/env python3
"""Design check of the doubled-wire-load view: wmult reaches every wire load of the wire2x decks.

What it runs: the two decks that the wire2x bench simulates, built by the bench's own code at
wmult 1 and at wmult 2 (WMULT): the ring bench's sweep deck (benches/ring.py deck_text, with the
taps' input networks, no run in its control block) and the injected ring's lock deck
(benches/wire2x.py lock_deck on benches/blockmeas.py Decks, band 32 and code 512, the bench's own
reference edges), with the leaves of ip/ and the header of corner ss (cscale 1.2, so that a wire load that
lost its cscale shows too). ngspice reads each deck and prints it flattened (`listing e`: every
subcircuit expanded, every parameter evaluated); no analysis runs. Four ngspice reads, a few
seconds of one core (the kit's cells are read with the lock deck).
What it compares, capacitor by capacitor (flattened names such as c.xr.xc3.cw_outp):
- the IP's wire loads: every capacitor named Cw_* inside an instance, at the deck's top level, of
  a subcircuit of the leaves or of ring_osc, and the wire loads that ilcm_analog puts on the nets
  it drives at its own level (its own Cw_ lines: ref_g, bb), which the lock deck carries at the top;
  each must be exactly cwire*cscale of the corner in the wmult 1 deck (the netlist conventions:
  every driven net of a leaf carries {cwire*cscale*wmult}) and exactly WMULT times that in the wmult 2
  deck (relative tolerance REL_TOL, far below any slip: a load left at 1x is off by 50 %);
- every other capacitor (the leaves' own capacitors, the kit cells' parasitics, the bench's own
  loads on its stimulus nets) must be equal in both decks: wmult scales wire loads only;
- both decks hold the same capacitors, and every IP instance at the top of a deck holds wire loads
  (so that the count above is not empty by a change of naming).
A level or leaf that does not pass wmult down (an instance line without `wmult={wmult}`), or a
wire-load line written {cwire*cscale} without wmult, leaves its loads at 1x in the wmult 2 deck,
so that the wire2x bench would simulate that part of the ring at 1x and still print a doubled-
wire-load figure. Exit 0 when every wire load doubles and nothing else moves, 1 when not (printing
'wire load not doubled at wmult 2' for loads that did not double), 2 when a deck or its reading
fails. Not covered: a wire load missing altogether (absent at both loads).
"""
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import blockmeas as bm  # noqa: E402
import header as hdr  # noqa: E402
import kitcells  # noqa: E402
import netlist as nl  # noqa: E402
import ring  # noqa: E402
import step_model as sm  # noqa: E402
import wire2x  # noqa: E402
from cpu_cost import cost_line  # noqa: E402  (the check's own cost)

CORNER = "ss"
WMULT = wire2x.WMULT
REL_TOL = 1e-6          # ngspice prints the flattened values to 16 digits
BAND, CODE = 32, 512    # any band and code: the wire loads do not depend on them
BEGIN, END = "WIRE_LIST_BEGIN", "WIRE_LIST_END"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class CheckError(RuntimeError):
    pass


# ---------------------------------------------------------------- pure parts (tests/test_wire_load_check.py)

def spice_value(word):
    """A SPICE number (1.5e-16, 0.15f, 2.4fF, 1meg) as a float. Fails on anything else."""
    mm = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not mm:
        raise CheckError(f"not a SPICE number: {word!r}")
    return float(mm[1]) * SUFFIX.get(mm[2] or "", 1.0)


def read_listing(text):
    """{flattened capacitor name: value (F)} from ngspice's `listing e` between the BEGIN and END
    markers. Fails without both markers, on a capacitor line whose value does not parse, on a name
    printed twice and on a listing without capacitors."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CheckError("the flattened listing is not there (markers missing)")
    body = text[text.index(BEGIN):text.index(END)]
    caps = {}
    for line in body.splitlines():
        mm = re.match(r"^\s*\d+\s*:\s*(\S+)\s*(.*)$", line)
        if not mm or mm[1][0].lower() != "c":
            continue
        words = mm[2].split()
        if len(words) < 3:
            raise CheckError(f"capacitor line without two nodes and a value: {line.strip()!r}")
        name = mm[1].lower()
        if name in caps:
            raise CheckError(f"capacitor {name} printed twice")
        value = spice_value(words[2])
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"capacitor {name}: not a capacitance ({words[2]!r})")
        caps[name] = value
    if not caps:
        raise CheckError("no capacitor in the flattened listing")
    return caps


def _read(text, where):
    try:
        return nl.read(text, where)
    except nl.NetlistError as e:
        raise CheckError(str(e)) from e


def top_instances(deck_text, subckts):
    """{instance: subcircuit} of the deck's top-level X lines whose subcircuit is in subckts (all
    names lowercase); lines inside .subckt ... .ends are not the top level (benches/netlist.py)."""
    out = {}
    for line in _read(deck_text, "deck").top:
        if line.kind == "netlist" and line.key.startswith("x"):
            cell = nl.instance(line, "deck").cell.lower()
            if cell in subckts:
                out[line.key] = cell
    return out


def subckt_names(text):
    return set(_read(text, "netlist").subckts)


def level_wire_loads(analog_text, level="ilcm_analog"):
    """The Cw_ element names (lowercase) on the nets that `level` drives at its own level."""
    sub = _read(analog_text, "netlist").subckts.get(level.lower())
    names = [ln.key for ln in sub.elements() if ln.key.startswith("cw_")] if sub else []
    if not names:
        raise CheckError(f"{level} puts no wire load on a net of its own")
    return names


def is_ip_wire_load(name, instances, level_loads):
    """A flattened capacitor name is one of the IP's wire loads: Cw_* inside an IP instance at the
    top (c.INST. ... .cw_NET), or a level's own wire load at the top (cw_NET)."""
    parts = name.split(".")
    if len(parts) == 1:
        return name in level_loads
    return parts[0] == "c" and len(parts) >= 3 and parts[1] in instances and parts[-1].startswith("cw_")


def compare(one, two, instances, level_loads, unit, wmult=WMULT, rel=REL_TOL):
    """The comparison of the wmult 1 and wmult `wmult` listings ({name: F}) of one deck. unit: the
    corner's cwire*cscale (F). Returns the counts and the names of every capacitor that breaks a
    rule: not_doubled (an IP wire load that is not wmult times its 1x value), off_unit (an IP wire
    load whose 1x value is not unit), moved (any other capacitor whose value changed), only_one
    (in one deck only), bare (IP instances with no wire load)."""
    if not (unit > 0 and wmult > 0 and math.isfinite(unit) and math.isfinite(wmult)) or wmult == 1:
        raise CheckError(f"compare: unit {unit!r} and wmult {wmult!r} must be positive, wmult not 1")
    if not instances:
        raise CheckError("compare: the deck holds no IP instance")
    wire = sorted(n for n in one if is_ip_wire_load(n, instances, level_loads))
    common = sorted(set(one) & set(two))
    out = {"wire_loads": len(wire), "others": len(common) - len([n for n in wire if n in two]),
           "only_one": sorted(set(one) ^ set(two)), "not_doubled": [], "off_unit": [], "moved": []}
    for n in common:
        if n in wire:
            if not math.isclose(two[n], wmult * one[n], rel_tol=rel, abs_tol=0):
                out["not_doubled"].append(n)
            if not math.isclose(one[n], unit, rel_tol=rel, abs_tol=0):
                out["off_unit"].append(n)
        elif not math.isclose(two[n], one[n], rel_tol=rel, abs_tol=0):
            out["moved"].append(n)
    held = {n.split(".")[1] for n in wire if "." in n}
    out["bare"] = sorted(set(instances) - held)
    out["level_missing"] = sorted(set(level_loads) - set(one))
    return out


def judge(result):
    return result["wire_loads"] > 0 and not any(
        result[k] for k in ("only_one", "not_doubled", "off_unit", "moved", "bare", "level_missing"))


def shown(names, most=4):
    return ", ".join(names[:most]) + (f" and {len(names) - most} more" if len(names) > most else "")


# ---------------------------------------------------------------- decks

def with_listing(deck_text):
    """The deck with its control block replaced by one that prints the flattened netlist."""
    if deck_text.count("\n.control\n") != 1 or deck_text.count("\n.endc\n") != 1:
        raise CheckError("the deck has no single control block to replace")
    head, rest = deck_text.split("\n.control\n")
    _, tail = rest.split("\n.endc\n")
    return head + f"\n.control\necho {BEGIN}\nlisting e\necho {END}\nquit\n.endc\n" + tail


def flatten(folder, name, deck_text, env):
    (folder / f"{name}.sp").write_text(with_listing(deck_text))
    out = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True,
                         text=True, timeout=600)
    text = out.stdout + out.stderr
    bad = [ln for ln in text.splitlines() if re.search(r"(?i)^\s*error\b|error on line|fatal|unknown parameter", ln)]
    if out.returncode or bad:
        raise CheckError(f"ngspice could not read deck {name} (exit {out.returncode}"
                         f"{'; ' + bad[0].strip() if bad else ''})")
    return read_listing(text)


def decks(folder, header, netlist, vdd, fref, wmult):
    """{deck name: text} of the wire2x bench's two decks at wmult."""
    sub = folder / f"w{wmult:g}"
    sub.mkdir()
    kitcells.extract(sm.KIT, sub / "kit_cells.sp")
    dk = bm.Decks(sub, header, netlist, vdd, fref, wmult=wmult)
    sweep = ring.deck_text(header, netlist, 105, wmult, [], sub)
    lock = wire2x.lock_deck(dk, BAND, CODE, fref, "lock", CORNER)[0]
    return {"ring_deck": sweep, "lock_deck": lock}


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = hdr.header(CORNER)
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", header))
    for key in ("cwire", "cscale", "vdd", "fref"):
        if key not in params:
            raise CheckError(f"the corner's header has no {key}")
    unit = float(params["cwire"]) * float(params["cscale"])
    leaves = {leaf: (ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in ring.LEAVES}
    netlist = "\n".join(leaves.values())
    ip_cells = subckt_names(netlist + "\n" + (ROOT / "ip" / "ring_osc.sp").read_text())
    level_loads = level_wire_loads((ROOT / "ip" / "ilcm_analog.sp").read_text())
    failed = []
    with tempfile.TemporaryDirectory(prefix="wire_load_check_") as tmp:
        run = Path(tmp)
        (run / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        env = os.environ | {"SPICE_USERINIT_DIR": str(run)}
        built = {w: decks(run, header, netlist, float(params["vdd"]), float(params["fref"]), w) for w in (1, WMULT)}
        for name in ("ring_deck", "lock_deck"):
            one = flatten(run, f"{name}_1x", built[1][name], env)
            two = flatten(run, f"{name}_{WMULT:g}x", built[WMULT][name], env)
            # the lock deck carries the macro's own-level loads at its top; the ring deck has none
            loads = level_loads if name == "lock_deck" else []
            res = compare(one, two, top_instances(built[1][name], ip_cells), loads, unit)
            print(f"{name}_wire_loads = {res['wire_loads']}")
            print(f"{name}_other_capacitors = {res['others']}")
            for key in ("not_doubled", "off_unit", "moved", "only_one", "bare", "level_missing"):
                print(f"{name}_{key} = {len(res[key])}")
            if res["not_doubled"]:
                print(f"wire load not doubled at wmult {WMULT:g}: {len(res['not_doubled'])} of {res['wire_loads']} "
                      f"in the {name.replace('_', ' ')} ({shown(res['not_doubled'])})")
            for key, what in (("off_unit", f"not cwire*cscale = {unit:.4g} F at wmult 1"),
                              ("moved", f"changed with wmult, not a wire load"),
                              ("only_one", "in one of the two decks only"),
                              ("bare", "IP instances without a wire load"),
                              ("level_missing", "level wire loads missing")):
                if res[key]:
                    print(f"{name}: {len(res[key])} {what} ({shown(res[key])})")
            if not judge(res):
                failed.append(name)
    print(cost_line())
    if not failed:
        print(f"every wire load of the wire2x decks is {WMULT:g} x cwire*cscale at wmult {WMULT:g}, nothing else moves")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        status = main()
    except (CheckError, nl.NetlistError, bm.BenchError, ring.BenchError, wire2x.BenchError, FileNotFoundError, KeyError) as error:
        print(f"wire load check failed: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
