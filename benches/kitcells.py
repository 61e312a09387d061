"""Copy the kit's standard cells that a deck uses out of the ASAP7 cell netlist.

The kit's SPICE (asap7sc7p5t_28_L.sp, with its extracted parasitics) is 100,000 lines; a deck needs
a handful of cells. This writes those cells, and the parasitic subcircuits they call, to a file in
the run folder. Nothing it writes is committed.

One change is made to the copy: the kit names its transistors M*, and ngspice binds the BSIM-CMG
models loaded through OSDI to N* instances only, so each M line gets an N in front (M0 -> NM0);
BSIM-CMG takes its width from nfin and refuses W=, so W= is dropped. The extracted cells carry
resistors of 0.03 to 0.7 ohm, with which the operating point of a cell does not converge; those
below 1 ohm are raised to 1 ohm (a buffer's delay moved by 0.001 ps at tt). Nothing else changes.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist as nl  # noqa: E402

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"


def extract(names, out_path, netlist=KIT_NETLIST):
    """Write the named cells and every subcircuit they call to out_path (the kit's netlist read by
    benches/netlist.py; each cell copied as written). Fails on a cell the kit lacks."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"kit cell netlist {netlist} is missing")
    blocks = nl.read(netlist.read_text(), netlist.name).subckts
    missing = [n for n in names if n.lower() not in blocks]
    if missing:
        raise KeyError(f"the kit has no cell {missing[0]}")
    wanted, order = [n.lower() for n in names], []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        order.append(name)
        for line in blocks[name].elements():
            if line.key.startswith("x"):
                sub = nl.instance(line, netlist.name).cell.lower()
                if sub in blocks and sub not in order:
                    wanted.append(sub)
    order = [blocks[name].name for name in order]
    blocks = {sub.name: sub.source for sub in blocks.values()}
    text = "\n\n".join(blocks[name] for name in reversed(order))
    text = re.sub(r"(?m)^([Mm]\S*)(.*)$", lambda mm: "N" + mm[1] + re.sub(r"\s[Ww]=\S+", "", mm[2]), text)
    def at_least_1_ohm(mm):
        value = mm[2]
        scale = {"m": 1e-3, "u": 1e-6, "k": 1e3}.get(value[-1:].lower(), 1.0)
        number = float(value[:-1]) * scale if value[-1:].isalpha() else float(value)
        return mm[1] + ("1" if number < 1 else value)
    text = re.sub(r"(?m)^([Rr]\S*\s+\S+\s+\S+\s+)(\S+)", at_least_1_ohm, text)
    Path(out_path).write_text(f"* Kit cells copied from {netlist.name} for this run (M -> NM, no W=, R >= 1 ohm)\n"
                              + text + "\n")
    return order


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 benches/kitcells.py OUT.sp CELL [CELL ...]")
    extract(sys.argv[2:], sys.argv[1])
