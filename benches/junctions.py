#!/usr/bin/env python3
"""Source and drain junction areas and perimeters of every device in ip/, from the per-fin rule
of the netlist conventions (docs/conventions.md, "Junction areas").

BSIM-CMG's junction areas (asej, adej) and perimeters (psej, pdej) default to 0, so a device
without them has no junction capacitance or diode. This script writes them onto each device line
from its nfin and from how many devices of its own type share each source or drain net, and
checks that the lines in ip/ carry what the rule gives.

Rule (a device of nfin fins, one finger):
  one diffusion of a terminal: area  A1 = nfin * 27 nm * 34 nm
                               perimeter P1 = nfin * (27 nm + 2 * 34 nm)
  (27 nm: the fin pitch, FIN.S.1; 34 nm: the diffusion between two gates at the 54 nm gate
  pitch with a 20 nm gate, GATE.S.1 and GATE.W.1; the perimeter is the footprint's three edges
  that are not the gate's, counted for each fin, which errs towards more capacitance.)
  A net that joins the source or drain of k devices of one type is drawn as ceil(k/2)
  diffusions, neighbours sharing one: each of the k terminals carries ceil(k/2)/k of its own A1
  and P1 (half for a pair, all for a lone terminal), so a shared diffusion is counted once.
  A subcircuit is counted on its own, except one that carries the comment line
  `* junctions: counted in NAME`: it is drawn inside NAME (a leaf's input network split off so
  that the leaf's dummy can use it), so its terminals are counted with NAME's on the nets its ports
  join, and its fields are those counted there wherever it is used.

Generated values: the asej/adej/psej/pdej fields of ip/*.sp are written by this script
(python3 benches/junctions.py --write); tests/test_junctions.py checks them with --check.

usage: python3 benches/junctions.py --check|--write [FILE ...]   (default: every ip/*.sp)
"""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import netlist as nl  # noqa: E402

FIN_PITCH = 27e-9
DIFF_LEN = 34e-9
FIELDS = ("asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_lvt)\b(.*)$", re.I)


class JunctionError(RuntimeError):
    pass


def _strip_fields(rest):
    return re.sub(r"\s+(asej|adej|psej|pdej)\s*=\s*\S+", "", rest, flags=re.I)


def _nfin(rest, line):
    m = re.search(r"\bnfin\s*=\s*(\d+)\b", rest, re.I)
    if not m:
        raise JunctionError(f"device line without a whole nfin: {line.strip()}")
    return int(m[1])


def _fmt(x):
    return f"{x:.4g}"


MARKER = re.compile(r"^\*\s*junctions:\s*counted in\s+(\S+)\s*$", re.I)


def _parts(net):
    """{name: (ports, [(index, device match)], [Instance], marked user or None)} of every
    subcircuit, names in lowercase."""
    subs = {}
    for key, sub in net.subckts.items():
        devices, insts, marked = [], [], None
        elements = set(sub.elements())
        for line in sub.body:
            if line.kind == "comment":
                m = MARKER.match(line.text.strip())
                if m:
                    if marked is not None:
                        raise JunctionError(f"subcircuit {sub.name}: two '* junctions: counted in' lines")
                    marked = m[1].lower()
                continue
            if line not in elements:
                continue
            m = DEVICE.match(line.text.strip())
            if m:
                if line.last != line.number:
                    raise JunctionError(f"device line continued onto another line: {line.text.strip()}")
                devices.append((line.number - 1, m))
            elif line.key.startswith("x"):
                try:
                    insts.append(nl.instance(line))
                except nl.NetlistError as e:
                    raise JunctionError(str(e)) from e
        subs[key] = ([p.lower() for p in sub.ports], devices, insts, marked)
    return subs


def _terminals(subs, name, netmap, out, prefix="", depth=0):
    """Append (line index, terminal, kind, net) of every device of subcircuit name and of the
    subcircuits it instantiates that are marked as counted in it, nets named as in the outermost."""
    if depth > 20:
        raise JunctionError(f"subcircuit {name}: instances nested too deep")
    ports, devices, insts, _ = subs[name]

    def node(n):
        return netmap.get(n.lower(), prefix + n.lower())

    for idx, m in devices:
        kind = m[6].lower()
        out.append((idx, "d", kind, node(m[2])))
        out.append((idx, "s", kind, node(m[4])))
    for inst in insts:
        child = inst.cell.lower()
        if child not in subs or subs[child][3] != name:
            continue  # counted on its own
        cports = subs[child][0]
        if len(inst.nodes) != len(cports):
            raise JunctionError(f"instance {inst.name} of {child}: {len(inst.nodes)} nodes, {len(cports)} ports")
        cmap = {p: node(n) for p, n in zip(cports, inst.nodes)}
        _terminals(subs, child, cmap, out, prefix + inst.name.lower() + ".", depth + 1)


def annotate(text):
    """The text with every device line's junction fields set by the rule (the text read by
    benches/netlist.py; each device line rewritten in place, every other line left as it is).

    A net's terminals are counted over one subcircuit, and over the subcircuits it instantiates
    that carry a comment line `* junctions: counted in NAME` naming it (across the instance's
    ports): such a subcircuit is drawn inside NAME, sharing its diffusions, so a leaf split into its
    input network and the rest keeps the fields of one flat cell; the marked subcircuit's fields are
    those counted at NAME's first instance of it, wherever else it is used (a dummy that is the
    leaf's input network then carries the very devices of the leaf)."""
    try:
        net = nl.read(text, "netlist")
    except nl.NetlistError as e:
        raise JunctionError(str(e)) from e
    out = text.split("\n")
    for line in net.top:
        if line.kind == "netlist" and DEVICE.match(line.text.strip()):
            raise JunctionError(f"device outside a subcircuit: {line.text.strip()}")
    subs = _parts(net)
    for name, (_, _, _, user) in subs.items():
        if user is not None and (user not in subs or not any(i.cell.lower() == name for i in subs[user][2])):
            raise JunctionError(f"subcircuit {name} is counted in {user}, which does not instantiate it")

    def top(name, seen=()):
        if name in seen:
            raise JunctionError(f"subcircuit {name}: 'counted in' goes round in a circle")
        user = subs[name][3]
        return top(user, seen + (name,)) if user is not None else name

    for name, (_, devices, _, _) in subs.items():
        root = top(name)
        terms = []
        _terminals(subs, root, {p: p for p in subs[root][0]}, terms)
        share = defaultdict(int)  # (type, net) -> terminals on it
        for _, _, kind, node in terms:
            share[(kind, node)] += 1
        first = {}  # (index, terminal) -> terminals on its net, at the first place it is counted
        for idx, term, kind, node in terms:
            first.setdefault((idx, term), share[(kind, node)])
        for idx, m in devices:
            rest = _strip_fields(m[7])
            nfin = _nfin(rest, m[0])
            vals = {}
            for term in ("d", "s"):
                k = first[(idx, term)]
                f = math.ceil(k / 2) / k
                vals[f"a{term}ej"] = nfin * FIN_PITCH * DIFF_LEN * f
                vals[f"p{term}ej"] = nfin * (FIN_PITCH + 2 * DIFF_LEN) * f
            head = " ".join([m[1], m[2], m[3], m[4], m[5], m[6]])
            out[idx] = (f"{head}{rest} asej={_fmt(vals['asej'])} adej={_fmt(vals['adej'])}"
                        f" psej={_fmt(vals['psej'])} pdej={_fmt(vals['pdej'])}")
    return "\n".join(out)


def check(path):
    """Lines of path whose junction fields differ from the rule (an empty list when all agree)."""
    text = Path(path).read_text()
    want = annotate(text).split("\n")
    have = text.split("\n")
    bad = []
    for a, b in zip(have, want):
        if a != b:
            bad.append(a.strip())
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--check", action="store_true")
    g.add_argument("--write", action="store_true")
    ap.add_argument("files", nargs="*")
    args = ap.parse_args()
    files = [Path(f) for f in args.files] or sorted((ROOT / "ip").glob("*.sp"))
    if not files:
        raise SystemExit("junctions: no netlist to read")
    status = 0
    for f in files:
        if args.write:
            f.write_text(annotate(f.read_text()))
        else:
            bad = check(f)
            for line in bad:
                print(f"{f}: junction fields differ from the rule: {line}")
            status |= bool(bad)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except JunctionError as e:
        print(f"junctions: {e}", file=sys.stderr)
        sys.exit(2)
