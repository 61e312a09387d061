#!/usr/bin/env python3
"""Check that every dummy tap in ip/ is its leaf's input network, device for device.

A ring stage that carries no real tap of a block carries that block's dummy, so that all four
stages see the same load. A dummy is kept in its leaf's own file and is either an instance of the
leaf's input-network subcircuit (the leaf uses the same subcircuit, so the two cannot drift), or,
where the input network is not a subcircuit of its own, a copy of named devices of the leaf. This
script compares, for each dummy, the flattened elements of the dummy with the flattened elements
of the leaf's input network: the same element names, and for each the same kind, model, length,
fin count and value. It fails on any difference, on a subcircuit that is missing or defined twice,
and on a line it cannot read.

usage: python3 benches/dummies.py [FILE ...]   (default: every ip/*.sp; exit 1 on a difference)
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import netlist as nl  # noqa: E402

# dummy -> (leaf, leaf's file, the leaf's input network): a subcircuit name that the leaf
# instantiates once, or the list of the leaf's element names that the dummy copies.
DUMMIES = {
    "div2_dummy": ("div2", "div2.sp", "div2_in"),
    "d2s_dummy": ("d2s_buf", "d2s_buf.sp", "d2s_in"),
    "bbpd_dummy": ("bbpd", "bbpd.sp", "bbpd_in"),
}


NetlistError = nl.NetlistError   # a netlist that does not read, or a dummy that is not there


def with_dummies(netlist, root=ROOT):
    """The netlist text with each dummy of DUMMIES that it does not define appended from its leaf's
    own file in ip/. The sign-off command's netlist holds the listed cells and the subcircuits they
    call; a dummy is called by no leaf (the levels above call it), so a bench that builds the
    macro's stages from that netlist takes the dummies from the same files here. A dummy missing
    from its leaf's file fails."""
    have = nl.read(netlist, "netlist").subckts
    for name, (_, fname, _) in DUMMIES.items():
        if name in have:
            continue
        found = nl.read((Path(root) / "ip" / fname).read_text(), fname).subckts.get(name)
        if found is None:
            raise NetlistError(f"{fname}: no .subckt {name}")
        netlist = netlist.rstrip("\n") + f"\n* {name}: from ip/{fname} (benches/dummies.py with_dummies)\n" + found.source + "\n"
    return netlist


def parse(text, where="netlist"):
    """{subcircuit name: [(line number, words)]} of the element lines of every subcircuit of a
    netlist text (benches/netlist.py; dot lines, comments and blank lines left out); raises
    NetlistError."""
    return {sub.name: [(ln.number, ln.words) for ln in sub.elements()] for sub in nl.read(text, where).subckts.values()}


def _param(tokens, name, where):
    for t in tokens:
        if "=" in t:
            key, _, val = t.partition("=")
            if key.lower() == name:
                return val
    raise NetlistError(f"{where}: no {name}= on the line")


def element(tokens, where):
    """(kind, model, l, nfin, value) of one element line."""
    name = tokens[0]
    kind = name[0].upper()
    if kind in "NM":
        if len(tokens) < 6 or not re.fullmatch(r"[np]mos_lvt", tokens[5], re.I):
            raise NetlistError(f"{where}: device {name} is not 'N d g s b model ...'")
        return ("mos", tokens[5].lower(), _param(tokens, "l", where), _param(tokens, "nfin", where), None)
    if kind in "RC":
        if len(tokens) != 4:
            raise NetlistError(f"{where}: element {name} is not 'NAME a b value'")
        return (kind, None, None, None, re.sub(r"\s+", "", tokens[3]).lower())
    raise NetlistError(f"{where}: element {name} of a kind this check does not know")


def flatten(subckts, name, prefix="", depth=0):
    """{hierarchical element name: element tuple} of one subcircuit, instances expanded."""
    if name not in subckts:
        raise NetlistError(f"subcircuit {name} is not defined")
    if depth > 20:
        raise NetlistError(f"subcircuit {name}: instances nested too deep")
    out = {}
    for k, tok in subckts[name]:
        where = f"{name}:{k}"
        if tok[0][0].upper() == "X":
            words = [t for t in tok[1:] if "=" not in t and t.lower() != "params:"]
            if not words:
                raise NetlistError(f"{where}: instance {tok[0]} without a subcircuit")
            out.update(flatten(subckts, words[-1], prefix + tok[0] + ".", depth + 1))
        else:
            out[prefix + tok[0]] = element(tok, where)
    return out


def input_network(subckts, leaf, spec):
    """The flattened elements of a leaf's input network, named as the dummy names them."""
    if isinstance(spec, str):
        insts = [tok for _, tok in subckts.get(leaf, []) if tok[0][0].upper() == "X"
                 and [t for t in tok[1:] if "=" not in t][-1] == spec]
        if len(insts) != 1:
            raise NetlistError(f"{leaf} instantiates {spec} {len(insts)} times, not once")
        return flatten(subckts, spec)
    flat = flatten(subckts, leaf)
    missing = [n for n in spec if n not in flat]
    if missing:
        raise NetlistError(f"{leaf} has no element {', '.join(missing)} of its input network")
    return {n: flat[n] for n in spec}


def dummy_network(subckts, dummy, spec):
    flat = flatten(subckts, dummy)
    if isinstance(spec, str):
        # the dummy's own instance prefix is dropped, so names compare with the subcircuit's
        out = {}
        for n, e in flat.items():
            out[n.split(".", 1)[1] if "." in n else n] = e
        return out
    return flat


def compare(subckts, dummy, leaf, spec):
    """A list of differences between a dummy and its leaf's input network (empty when equal)."""
    for name in (dummy, leaf):
        if name not in subckts:
            raise NetlistError(f"subcircuit {name} is not defined")
    want = input_network(subckts, leaf, spec)
    have = dummy_network(subckts, dummy, spec)
    errs = []
    for n in sorted(set(want) - set(have)):
        errs.append(f"{dummy}: no {n} (the input network of {leaf} has it)")
    for n in sorted(set(have) - set(want)):
        errs.append(f"{dummy}: {n} is not in the input network of {leaf}")
    for n in sorted(set(want) & set(have)):
        if want[n] != have[n]:
            errs.append(f"{dummy}: {n} is {have[n]}, {leaf} has {want[n]}")
    return errs


def check(files):
    """Differences over a set of netlist files; each dummy must sit in its leaf's file."""
    per_file = {}
    for f in files:
        per_file[Path(f)] = parse(Path(f).read_text(), str(f))
    owner = {}
    for f, subs in per_file.items():
        for name in subs:
            if name in owner:
                raise NetlistError(f"subcircuit {name} defined in {owner[name]} and in {f}")
            owner[name] = f
    errs = []
    for dummy, (leaf, fname, spec) in DUMMIES.items():
        if dummy not in owner:
            errs.append(f"{dummy} is not defined")
            continue
        if owner[dummy].name != fname or leaf not in per_file[owner[dummy]]:
            errs.append(f"{dummy} is defined in {owner[dummy]}, not with {leaf} in {fname}")
            continue
        errs += compare(per_file[owner[dummy]], dummy, leaf, spec)
    return errs


if __name__ == "__main__":
    files = sys.argv[1:] or sorted(str(p) for p in (ROOT / "ip").glob("*.sp"))
    try:
        problems = check(files)
    except (NetlistError, OSError) as e:
        print(f"dummies: cannot check: {e}", file=sys.stderr)
        sys.exit(1)
    for p in problems:
        print(p)
    print(f"dummies: {len(DUMMIES)} checked, {len(problems)} differences")
    sys.exit(1 if problems else 0)
