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


def annotate(text):
    """The text with every device line's junction fields set by the rule (the text read by
    benches/netlist.py; each device line rewritten in place, every other line left as it is)."""
    try:
        net = nl.read(text, "netlist")
    except nl.NetlistError as e:
        raise JunctionError(str(e)) from e
    out = text.split("\n")
    for line in net.top:
        if line.kind == "netlist" and DEVICE.match(line.text.strip()):
            raise JunctionError(f"device outside a subcircuit: {line.text.strip()}")
    for sub in net.subckts.values():
        block = []  # (index, match) of the subcircuit's devices
        for line in sub.elements():
            m = DEVICE.match(line.text.strip())
            if m:
                if line.last != line.number:
                    raise JunctionError(f"device line continued onto another line: {line.text.strip()}")
                block.append((line.number - 1, m))
        share = defaultdict(int)  # (type, net) -> terminals on it
        for _, m in block:
            kind = m[6].lower()
            for node in (m[2], m[4]):
                share[(kind, node.lower())] += 1
        for idx, m in block:
            kind = m[6].lower()
            rest = _strip_fields(m[7])
            nfin = _nfin(rest, m[0])
            vals = {}
            for term, node in (("d", m[2]), ("s", m[4])):
                k = share[(kind, node.lower())]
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
