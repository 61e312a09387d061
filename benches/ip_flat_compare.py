#!/usr/bin/env python3
"""Check that an edit of ip/*.sp changed comments only: the netlist ngspice builds is the same.

What it runs: for each of two trees, the ip/ files of a git commit (REF, default HEAD) and those of
the working tree, one deck that includes every ip/*.sp and instantiates every subcircuit they
define once at its top level (each port on a net of its own; ilcm_analog a second time with
wmult=2, so that the wmult paths are expanded too), with the header of corner tt and the kit cells
that ilcm_analog uses. ngspice reads each deck and prints it flattened (`listing e`: every
subcircuit expanded, every parameter evaluated); no analysis runs. Two ngspice reads, a few
seconds of one core.
What it compares: the two flattened listings line by line, after dropping ngspice's source line
numbers (which move with every comment line added or removed) and any comment line. Equal
listings mean that no device, value, node or parameter of the IP moved.
Exit 0 when equal (printing the number of lines compared), 1 when they differ (printing the
first differing lines), 2 when a tree, a deck or its reading fails (a listing without its
markers, an empty listing, an instance missing from it).
Usage: python3 benches/ip_flat_compare.py [REF]
"""
import difflib
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import header as hdr  # noqa: E402
import kitcells  # noqa: E402
import netlist as nl  # noqa: E402

BEGIN, END = "FLAT_LIST_BEGIN", "FLAT_LIST_END"
KIT = ["AND2x2_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_L"]
NUMBER_RE = re.compile(r"^\s*\d+\s*:\s?")


class CompareError(RuntimeError):
    pass


# ---------------------------------------------------------------- pure parts (tests/test_ip_flat_compare.py)

def subckts(text, where="netlist"):
    """[(name, [ports])] of the subcircuits of a SPICE text, in file order (benches/netlist.py;
    params dropped, names as written). Fails on a text that does not read."""
    try:
        return [(sub.name, list(sub.ports)) for sub in nl.subckts(text, where)]
    except nl.NetlistError as e:
        raise CompareError(str(e)) from e


def deck(header_text, ip_dir, kit_file, cells):
    """The deck: header, kit cells, every ip file, one instance of each subcircuit in cells."""
    lines = ["* ip_flat_compare deck", header_text.rstrip(), f".include {kit_file}"]
    lines += [f".include {p}" for p in sorted(Path(ip_dir).glob("*.sp"))]
    for k, (name, ports) in enumerate(cells):
        lines.append(f"xc{k} " + " ".join(f"n{k}_{p}" for p in ports) + f" {name}")
        if name == "ilcm_analog":
            lines.append(f"xw{k} " + " ".join(f"w{k}_{p}" for p in ports) + f" {name} wmult=2")
    lines += [".control", f"echo {BEGIN}", "listing e", f"echo {END}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flat_lines(text):
    """The flattened listing between the markers, without ngspice's line numbers, blank lines and
    comment lines. Fails without both markers or on an empty listing."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CompareError("the flattened listing is not there (markers missing)")
    body = text[text.index(BEGIN) + len(BEGIN):text.index(END)]
    out = []
    for line in body.splitlines():
        line = NUMBER_RE.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        out.append(re.sub(r"\s+", " ", line))
    if not out:
        raise CompareError("the flattened listing is empty")
    return out


def differences(one, two, most=20):
    """The first differing lines of two listings, as a unified diff ([] when equal)."""
    diff = [ln for ln in difflib.unified_diff(one, two, "ref", "tree", lineterm="", n=0)]
    return diff[:most]


# ---------------------------------------------------------------- runs

def ref_ip(ref, dest):
    """ip/*.sp of commit ref, written into dest."""
    names = subprocess.run(["git", "ls-tree", "--name-only", f"{ref}:ip"], cwd=ROOT,
                           capture_output=True, text=True)
    if names.returncode:
        raise CompareError(f"git: no ip/ at {ref}: {names.stderr.strip()}")
    dest.mkdir(parents=True)
    for name in names.stdout.split():
        if not name.endswith(".sp"):
            continue
        blob = subprocess.run(["git", "show", f"{ref}:ip/{name}"], cwd=ROOT, capture_output=True)
        if blob.returncode:
            raise CompareError(f"git: cannot read ip/{name} at {ref}")
        (dest / name).write_bytes(blob.stdout)
    return dest


def flatten(folder, name, ip_dir, header_text, kit_file, env):
    cells = []
    for p in sorted(Path(ip_dir).glob("*.sp")):
        cells += subckts(p.read_text(), str(p))
    if not cells:
        raise CompareError(f"no subcircuit in {ip_dir}")
    (folder / f"{name}.sp").write_text(deck(header_text, ip_dir, kit_file, cells))
    out = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True,
                         text=True, timeout=600)
    text = out.stdout + out.stderr
    bad = [ln for ln in text.splitlines()
           if re.search(r"(?i)^\s*error\b|error on line|fatal|unknown (parameter|subckt)", ln)]
    if out.returncode or bad:
        raise CompareError(f"ngspice could not read the {name} deck (exit {out.returncode}"
                           f"{'; ' + bad[0].strip() if bad else ''})")
    lines = flat_lines(text)
    for k, (cell, _) in enumerate(cells):
        if not any(f".xc{k}." in ln for ln in lines):
            raise CompareError(f"the {name} listing holds nothing of instance xc{k} ({cell})")
    return lines, len(cells)


def main(argv):
    ref = argv[1] if len(argv) > 1 else "HEAD"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header_text = hdr.header("tt")
    with tempfile.TemporaryDirectory(prefix="ip_flat_compare_") as tmp:
        run = Path(tmp)
        (run / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n"
                                        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        env = os.environ | {"SPICE_USERINIT_DIR": str(run)}
        kit_file = run / "kit_cells.sp"
        kitcells.extract(KIT, kit_file)
        one, n1 = flatten(run, "ref", ref_ip(ref, run / "ref_ip"), header_text, kit_file, env)
        two, n2 = flatten(run, "tree", ROOT / "ip", header_text, kit_file, env)
    diff = differences(one, two)
    print(f"ip_flat_compare: {ref}: {n1} subcircuits, {len(one)} flattened lines; working tree: "
          f"{n2} subcircuits, {len(two)} flattened lines")
    if diff:
        print("ip_flat_compare: the flattened netlists DIFFER:")
        print("\n".join(diff))
        return 1
    print("ip_flat_compare: the flattened netlists are identical")
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv)
    except (CompareError, FileNotFoundError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"ip_flat_compare: failed: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
