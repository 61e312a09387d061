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

# dummy -> (leaf, leaf's file, the leaf's input network): a subcircuit name that the leaf
# instantiates once, or the list of the leaf's element names that the dummy copies.
DUMMIES = {
    "div2_dummy": ("div2", "div2.sp", "div2_in"),
    "d2s_dummy": ("d2s_buf", "d2s_buf.sp", "d2s_in"),
    "bbpd_dummy": ("bbpd", "bbpd.sp", ["Ntail", "N1", "N2", "Nc1", "Nc2", "Rc", "Cw_cc", "Cw_s"]),
}


class NetlistError(RuntimeError):
    pass


def with_dummies(netlist, root=ROOT):
    """The netlist text with each dummy of DUMMIES that it does not define appended from its leaf's
    own file in ip/. The sign-off command's netlist holds the listed cells and the subcircuits they
    call; a dummy is called by no leaf (the levels above call it), so a bench that builds the
    macro's stages from that netlist takes the dummies from the same files here. A dummy missing
    from its leaf's file fails."""
    for name, (_, fname, _) in DUMMIES.items():
        if re.search(rf"(?im)^\.subckt\s+{name}\b", netlist):
            continue
        src = (Path(root) / "ip" / fname).read_text()
        found = re.findall(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", src)
        if len(found) != 1:
            raise NetlistError(f"{fname}: .subckt {name} found {len(found)} times (one needed)")
        netlist = netlist.rstrip("\n") + f"\n* {name}: from ip/{fname} (benches/dummies.py with_dummies)\n" + found[0] + "\n"
    return netlist


def _logical_lines(text, where):
    out = []
    for k, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"{where}:{k}: continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((k, line))
    return out


TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")


def parse(text, where="netlist"):
    """{subcircuit name: [(line number, tokens)]} of a netlist text; raises NetlistError."""
    subckts = {}
    current = None
    for k, line in _logical_lines(text, where):
        if line.count("{") != line.count("}"):
            raise NetlistError(f"{where}:{k}: unbalanced braces")
        tok = TOKEN.findall(line)
        head = tok[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}:{k}: .subckt inside .subckt {current}")
            if len(tok) < 2:
                raise NetlistError(f"{where}:{k}: .subckt without a name")
            current = tok[1]
            if current in subckts:
                raise NetlistError(f"{where}:{k}: subcircuit {current} defined twice")
            subckts[current] = []
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}:{k}: .ends outside a subcircuit")
            if len(tok) > 1 and tok[1] != current:
                raise NetlistError(f"{where}:{k}: .ends {tok[1]} closes {current}")
            current = None
        elif current is not None:
            if head.startswith("."):
                continue
            subckts[current].append((k, tok))
    if current is not None:
        raise NetlistError(f"{where}: subcircuit {current} has no .ends")
    return subckts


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
