#!/usr/bin/env python3
"""Bench "power": the analog macro's supply current by block, running and with en low (standby).

The deck is generated from the macro's own netlist: split_supply() reads the subcircuit ilcm_analog
of ip/ilcm_analog.sp (and ring_osc of ip/ring_osc.sp, one level down) and writes a copy of it,
ilcm_analog_pwr (ring_osc_pwr), in which every instance's vdd pin is its own node vdd_INST, fed from
the subcircuit's vdd through a 0 V source Vp_INST. The instance lines are the file's own (only the
node vdd and, for xring, the subcircuit's name change), so a block added to the macro is measured
with no edit here; an element other than an instance on vdd (which no block would account for)
fails the generation. Each source's current is that instance's supply current; the whole supply's
(Vdda's) current must equal the sum of the instances' within SUM_REL of itself plus SUM_ABS
(check_sum: the 0 V sources are in the solver's equations, so the sum is exact to its tolerances;
SUM_ABS covers rshunt's 10 Gohm on the vdda node, 70 pA at 0.7 V), and ring_osc's parts must
equal xring's current the same way. A block whose current is not read from the run fails.

The rest of the deck is the loop bench's (benches/loop.py): the corner's header and leaves, the
levels above them, the kit cells at the macro's boundary (benches/kitcells.py), the bench's ibias
mirror, the loads on the outputs (loop.macro_loads), the reference through two kit INVx2; every
static pin from a kit tie cell, the DAC pins too (no logic: the code is static). The bench's ibias
mirror and the kit cells outside the macro run from a second supply, vddd, whose current is not the
macro's; the current into the ibias pin is printed apart (ibias_ua), through a 0 V source.

Mode "power" (python3 benches/power.py [CORNER], make power; run folder build/power/CORNER): the
injected ring at the loop's band and trim (loop.PRESETS) and the DAC code that the loop held there
(HELD_DAC), en, den and inj_en high (den rises from low after the operating point, as in the loop
bench, since the operating point with the dividers running does not solve at ff -20 C:
docs/notes/macro-op-cold.md). The operating point's start: the same deck with the macro unsplit
(mode presolve: ilcm_analog itself, no 0 V sources, run to its transient's operating point) solves
from zero where the split deck does not (ff -20 C: docs/notes/power-bench.md); the node voltages
that ngspice prints for it (op_table) are the split deck's .nodeset, from which the split deck
solves its own operating point. The first reference edge at FIRST_EDGE_NS, N_SETTLE reference cycles
to settle, then N_MEAS cycles over which every current is averaged (trapezoid rule). The run must
show the ring at 16 x fref in every one of those cycles (counts_ok: 16 rising clk_i edges in each,
measure.lock_window), else the bench fails; phase_pp_pct (the delay from each reference edge to
the next clk_i edge, peak to peak over the window, % of the output period) is printed, not
required: N_MEAS cycles are too few for the lock criterion's window. Step: the loop bench's (at
most T_out/50.3 and 4.2 ps; ff 3.5 ps with its two breakpoints after each reference edge).
Printed: power_total_uw (the whole vdda supply), power_<block>_uw for each block (ilcm_analog's
subcircuits, each the sum of its instances: the instances' own figures are in power.json),
power_ring_<block>_uw for ring_osc's parts, sum_error_pct, ibias_ua, counts_ok, counts_min,
counts_max, phase_pp_pct, cpu_minutes. power.json in the run folder holds every instance's
current, the window, the codes, the command and the commit of the bench code.

Mode "standby" (python3 benches/power.py standby [CORNER ...], make standby; run folder
build/standby/CORNER_TEMP): en, den and inj_en low, the reference held low, the band, DAC and trim
at the logic's reset values (rtl/ilcm_pkg.sv: 32, 512, 16); an operating point at each corner at
both temperature ends (TEMPS), with the corner's own vdd and parameters. Printed for each:
standby_ua (the whole vdda supply), standby_<block>_ua by block, ibias_ua; then standby_ua_max over
all that ran. standby.json in build/standby/ holds them all with the command and commit.

Not run here: noise, mismatch, the logic (ilcm_ctrl's power is the flow's), the doubled wire load,
the loop's tracking (the DAC is static), the lock criterion in full.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import cpu_cost  # noqa: E402
import dummies  # noqa: E402
import header as hdr  # noqa: E402
import kitcells  # noqa: E402
import loop  # noqa: E402
import measure as m  # noqa: E402
import netlist as nl  # noqa: E402

SUPPLY = "vdd"             # the supply pin of every block instance
SUM_REL = 1e-3             # the blocks' sum against the whole supply: within 0.1 % of it ...
SUM_ABS = 1e-9             # ... plus 1 nA (rshunt on the vdda node draws 70 pA at 0.7 V)
# The DAC code the closed loop held at each corner (benches/loop.py's preset notes): tt 514 (the
# run of commit b3d58df), ss 692 (ss run 6), ff 543 (ff run 5; docs/notes/loop-ss-ff-attempts.md).
HELD_DAC = {"tt": 514, "ss": 692, "ff": 543}
FIRST_EDGE_NS = loop.FREE_NS  # the first reference edge: the ring runs free this long first, its bias
                           # moving from the operating point towards the oscillating state (the loop
                           # bench's 20 ns). With the edge at 3 ns and 4 cycles to settle (the tree of
                           # commit a1a36a1, tt) the ring still pulled in over the window: 16 to 17
                           # clk_i edges a cycle, the phase 38 % of a period p-p
N_SETTLE = 6               # reference cycles for the injected ring to pull in before the window (wire2x's)
N_MEAS = 4                 # reference cycles of the window that every current is averaged over
TEMPS = (-20.0, 105.0)     # standby: the temperature ends of the specification
RESET_CODES = {"band": 32, "dac": 512, "trim": 16}  # the logic's reset values (rtl/ilcm_pkg.sv)
OPTIONS = "method=trap minbreak=1e-14 klu rshunt=1e10 itl4=40"  # the loop bench's (rshunt: macro-op-cold)
# standby's operating point: the sparse solver. With KLU the split deck's operating point at tt -20 C
# failed (gmin and source stepping), while the same deck with the macro unsplit solved with KLU
# (468.90 uA); with sparse the split deck solves (468.90 uA, the same): docs/notes/standby-current.md
OP_OPTIONS = "rshunt=1e10 sparse"
PRESOLVE_LEAST = 1000      # the unsplit deck's operating point names about 2,600 nodes (ff); far fewer is a
                           # truncated table


class PowerError(RuntimeError):
    """The deck cannot be generated, or a current cannot be measured, from what was given."""


# ---------------------------------------------------------------- the per-instance supply

def instance_nodes(line):
    """(name, nodes, subcircuit, params) of an instance line X... (params: the k=v words)."""
    try:
        x = nl.instance(line)
    except nl.NetlistError as e:
        raise PowerError(str(e)) from e
    return x.name, list(x.nodes), x.cell, list(x.params)


def split_supply(text, name, new_name, rename=None, supply=SUPPLY):
    """Subcircuit NAME of TEXT (read by benches/netlist.py) rewritten as NEW_NAME with each
    instance's supply pin on its own node, fed through a 0 V source from the subcircuit's supply:
    returns (text of NEW_NAME, {instance: subcircuit} of the instances on the supply). Every other
    line is copied as written (comments too; continuation lines joined). rename maps a subcircuit
    called inside to the name of its own split copy. Fails on a netlist that does not read or
    lacks NAME, on an element other than an instance that touches the supply, on a supply pin that
    the subcircuit does not have, and on no instance on it."""
    try:
        sub = nl.subckt(text, name)
    except nl.NetlistError as e:
        raise PowerError(str(e)) from e
    if supply not in [p.lower() for p in sub.ports]:
        raise PowerError(f".subckt {name} has no port {supply}")
    rename = rename or {}
    out = [re.sub(r"^(\s*)\S+\s+\S+", lambda mm: f"{mm[1]}.subckt {new_name}", sub.head.text, count=1),
           f"* generated by benches/power.py from .subckt {name}: each instance's {supply} through its own 0 V source"]
    found = {}
    for line in sub.body:
        words = line.words
        if line.kind != "netlist":
            out.append(line.text)
            continue
        if words[0][0].lower() != "x":
            if supply in [w.lower() for w in words[1:]]:
                raise PowerError(f".subckt {name}: element {words[0]} is on {supply} and is no block instance")
            out.append(line.text)
            continue
        inst, nodes, cell, params = instance_nodes(line)
        if supply not in [n.lower() for n in nodes]:
            out.append(line.text)
            continue
        key = inst.lower()
        if key in found:
            raise PowerError(f".subckt {name}: instance {inst} twice")
        node = f"{supply}_{key}"
        nodes = [node if n.lower() == supply else n for n in nodes]
        found[key] = cell
        out.append(f"Vp_{key} {supply} {node} 0")
        out.append(" ".join([inst] + nodes + [rename.get(cell, cell)] + params))
    if not found:
        raise PowerError(f".subckt {name}: no instance on {supply}")
    out.append(f".ends {new_name}")
    return "\n".join(out) + "\n", found


def macro_split(analog_text, ring_text):
    """The split copies of ring_osc and ilcm_analog, and their instances: (text, top {inst: sub},
    ring {inst: sub})."""
    ring, ring_inst = split_supply(ring_text, "ring_osc", "ring_osc_pwr")
    top, top_inst = split_supply(analog_text, "ilcm_analog", "ilcm_analog_pwr", {"ring_osc": "ring_osc_pwr"})
    if "ring_osc" not in top_inst.values():
        raise PowerError("ilcm_analog holds no ring_osc on its supply")
    return ring + top, top_inst, ring_inst


def current_vectors(top_inst, ring_inst, xname="xip"):
    """{label: ngspice vector} of each instance's source: 'xring' for ilcm_analog's, 'xring.xc0'
    for ring_osc's inside it."""
    ring_x = [k for k, s in top_inst.items() if s == "ring_osc"]
    vec = {k: f"i(v.{xname}.vp_{k})" for k in top_inst}
    for r in ring_x:
        vec |= {f"{r}.{k}": f"i(v.{xname}.{r}.vp_{k})" for k in ring_inst}
    return vec


# ---------------------------------------------------------------- measurements

def check_sum(parts, total, what, rel=SUM_REL, abs_tol=SUM_ABS):
    """The parts' sum against the total (A): returns the difference as a share of the total (%);
    fails when it lies beyond rel * |total| + abs_tol, or when a part or the total is not finite."""
    vals = np.asarray(list(parts.values()), float)
    if not parts or not np.all(np.isfinite(vals)) or not np.isfinite(total):
        raise PowerError(f"{what}: a current is missing or not finite")
    diff = float(np.sum(vals) - total)
    if abs(diff) > rel * abs(total) + abs_tol:
        raise PowerError(f"{what}: the blocks sum to {np.sum(vals) * 1e6:.4f} uA, the supply to "
                         f"{total * 1e6:.4f} uA (more than {rel * 100:g} % + {abs_tol * 1e9:g} nA apart)")
    return 100 * diff / total if total else 0.0


def block_currents(values, labels, total, top_inst, ring_inst):
    """From {label: current (A)} of every instance and the whole supply's current: ({instance: A},
    {ring part: A}, sum error % of the top, of the ring). Fails on an instance whose current is
    missing, and on a sum that disagrees."""
    missing = [k for k in labels if k not in values]
    if missing:
        raise PowerError(f"no current read for {', '.join(missing)}")
    top = {k: values[k] for k in top_inst}
    err = check_sum(top, total, "ilcm_analog")
    ring = {}
    ring_err = None
    for r in (k for k, s in top_inst.items() if s == "ring_osc"):
        parts = {k: values[f"{r}.{k}"] for k in ring_inst}
        ring_err = check_sum(parts, values[r], f"{r} (ring_osc)")
        ring |= parts
    return top, ring, err, ring_err


def by_block(currents, subckts):
    """{subcircuit: summed current} over the instances, in the instances' order."""
    out = {}
    for k, i in currents.items():
        out[subckts[k]] = out.get(subckts[k], 0.0) + i
    return out


def mean_current(time, amps, t0, t1):
    """Mean of amps over [t0, t1] (trapezoid rule)."""
    return m.mean_power(time, np.ones_like(np.asarray(time, float)), amps, t0, t1)


# ---------------------------------------------------------------- the deck

def bench_commit():
    """The commit of the bench code and whether the tree differs from it there (for the record)."""
    def git(*a):
        out = subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
        return out.stdout.strip() if out.returncode == 0 else ""
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--", "benches", "ip")
    return head + (" (with uncommitted changes)" if dirty else "")


def setup_run(folder):
    """The run folder with its .spiceinit (one thread, the OSDI models); returns the env."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    kitcells.extract(loop.KIT, folder / "kit_cells.sp")
    env = os.environ.copy()
    env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def leaves_netlist():
    return dummies.with_dummies("\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in loop.LEAVES))


def deck(folder, header, vdd, fref, codes, mode, preset=None, nodeset=None, ring_ic=True):
    """The deck's text and its vectors ({label: vector}, instances): mode 'power' (the injected
    ring, a transient), 'presolve' (the same deck with the macro unsplit, ilcm_analog itself with no
    0 V sources, run to its transient's operating point only: its node voltages are the start of
    mode power's operating point) or 'standby' (en, den, inj_en low, the reference low, an operating
    point). nodeset: {node: volts}, written as .nodeset lines (modes power and presolve). ring_ic
    False: mode presolve without the ring's steady start (the balanced ring, every stage at its
    common mode), the first of the two operating points (power_mode)."""
    analog = (ROOT / "ip" / "ilcm_analog.sp").read_text()
    ring = (ROOT / "ip" / "ring_osc.sp").read_text()
    split, top_inst, ring_inst = macro_split(analog, ring)
    vec = current_vectors(top_inst, ring_inst)
    t_ref = 1 / fref
    lines = [f"* power bench deck (generated by benches/power.py), mode {mode}", header, leaves_netlist(),
             f'.include "{ROOT}/ip/ring_osc.sp"', f'.include "{ROOT}/ip/ilcm_analog.sp"', split,
             f'.include "{folder}/kit_cells.sp"',
             "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}",
             "* ibias: the loop bench's PMOS mirror (l = 84 nm, 128 fins) from an ideal 20 uA, into the pin",
             "* through a 0 V source (its current: ibias_ua)",
             "Iibr pib 0 20u", "Nib1 pib pib vddd vddd pmos_lvt l=84n nfin=128",
             "Nib2 ibm pib vddd vddd pmos_lvt l=84n nfin=128", "Vibias ibm ibias 0"]
    bits_b = " ".join(f"b{k}" for k in range(loop.NB - 1, -1, -1))
    bits_d = " ".join(f"d{k}" for k in range(loop.ND - 1, -1, -1))
    bits_t = " ".join(f"tr{k}" for k in range(loop.NT - 1, -1, -1))
    lines.append(f"xip vdda 0 ref ibias en den inj_en {bits_b} {bits_d} {bits_t} clk_i clk_q clk_ib clk_qb "
                 f"div8 bb {' '.join(loop.DCD)} {'ilcm_analog' if mode == 'presolve' else 'ilcm_analog_pwr'} wmult=1")
    on = 0 if mode == "standby" else 1
    ties = {"en": on, "inj_en": on} | {f"b{k}": (codes["band"] >> k) & 1 for k in range(loop.NB)} \
        | {f"d{k}": (codes["dac"] >> k) & 1 for k in range(loop.ND)} \
        | {f"tr{k}": (codes["trim"] >> k) & 1 for k in range(loop.NT)}
    lines.append("* static pins: one kit tie cell each")
    for pin, bit in ties.items():
        cell = "TIEHIx1_ASAP7_75t_L" if bit else "TIELOx1_ASAP7_75t_L"
        lines += [f"Xt_{pin} 0 vddd {pin} {cell}", f"Cw_{pin} {pin} 0 {{cwire*cscale}}"]
    lines += loop.macro_loads()
    save = [vec[k] for k in vec] + ["i(vdda)", "i(vibias)"]
    if mode == "standby":
        lines += ["* the reference held low, den low (the logic holds both with en low)",
                  "Vrefs refs 0 0", "Xt_den 0 vddd den TIELOx1_ASAP7_75t_L", "Cw_den den 0 {cwire*cscale}"]
        ctl = ["op", "echo POWER_OP_DONE", *[f"print {v}" for v in save]]
        t_stop = None
    else:
        first = FIRST_EDGE_NS * 1e-9
        t_stop = first + (N_SETTLE + N_MEAS) * t_ref + 0.2 * t_ref
        t_out = t_ref / 16
        step_ps = min(round(1e12 * t_out / loop.STEPS_PER_CYCLE, 3), preset.get("max_step_ps", loop.MAX_STEP_PS))
        width = t_ref / 2 * 1e12 - 18
        lines += ["* den: low in the operating point, released at 100 ps through a kit BUFx2 (as in the loop bench)",
                  f"Vden dens 0 pwl(0 0 {loop.DEN_RISE_PS}p 0 {loop.DEN_RISE_PS + 18}p {{vdd}})",
                  "Xo_den 0 vddd dens den BUFx2_ASAP7_75t_L", "Cw_den den 0 {cwire*cscale}",
                  "Cw_dens dens 0 {cwire*cscale}",
                  f"Vrefs refs 0 pulse(0 {{vdd}} {first * 1e12:.3f}p 18p 18p {width:.3f}p {t_ref * 1e12:.3f}p)"]
        if "breaks_ps" in preset:
            b0, b1 = preset["breaks_ps"]
            lines += [f"* time-step breakpoints {b0:g} and {b1:g} ps after each reference edge (as in the loop bench)",
                      f"Vbk bk 0 pulse(0 1m {first * 1e12 + b0:.3f}p 1p 1p {b1 - b0 - 1:.3f}p {t_ref * 1e12:.3f}p)",
                      "Rbk bk 0 1meg"]
        ring_x = [k for k, s in top_inst.items() if s == "ring_osc"]
        if ring_ic:
            lines += loop.ring_ic_lines(header, codes["band"], ring=f"xip.{ring_x[0]}.")
        if mode == "presolve":
            if nodeset:
                lines += ["* the operating point's start: the node voltages of the same deck's balanced ring"]
                lines += [f".nodeset v({node})={volts:.9g}" for node, volts in nodeset.items()]
            # one time step: ngspice prints the transient's operating point ("Initial Transient
            # Solution"), which is all this run is for
            save = ["i(vdda)"]
            ctl = [f"tran {step_ps}p {step_ps}p 0 {step_ps}p", "echo POWER_PRESOLVE_DONE"]
        else:
            if nodeset:
                lines += ["* the operating point's start: the node voltages of the same deck with the macro unsplit",
                          "* (mode presolve), a guess that Newton's iterations start from (docs/notes/power-bench.md)"]
                lines += [f".nodeset v({node})={volts:.9g}" for node, volts in nodeset.items()]
            save = ["v(ref)", "v(clk_i)"] + save
            ctl = [f"tran {step_ps}p {t_stop * 1e12:.1f}p 0 {step_ps}p", "set wr_singlescale", "set wr_vecnames",
                   "option numdgt=10", f"wrdata {folder}/waves.txt {' '.join(save)}", "echo POWER_TRAN_DONE"]
    lines += ["* the reference: through two kit inverters into the ref pin",
              "Xr1 0 vddd refs refb INVx2_ASAP7_75t_L", "Xr2 0 vddd refb ref INVx2_ASAP7_75t_L",
              "Cw_refb refb 0 {cwire*cscale}", "Cw_ref ref 0 {cwire*cscale}",
              f".option {OP_OPTIONS if mode == 'standby' else OPTIONS}", f".save {' '.join(save)}", ".control", *ctl,
              "rusage totiter traniter tranpoints", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vec, top_inst, ring_inst, t_stop


def run(folder, text, env, token, name="power"):
    """ngspice -b on the deck in folder; fails on its exit code, an aborted analysis, 'Timestep too
    small', an error line ('Error: ...', which ngspice prints when an operating point or a transient
    fails) or a missing end token. Returns the log's text. (Singular-matrix warnings on the way to
    an operating point are not failures: ngspice goes on to gmin stepping; its failure prints an
    error.)"""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=fh,
                              stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    bad = [ln for ln in out.splitlines() if re.search(r"(?i)timestep too small|aborted|^\s*error\b|fatal|could not be simulated|dc solution failed", ln)]
    if done.returncode or token not in out or bad:
        raise PowerError(f"ngspice failed in {folder} (exit {done.returncode}"
                         f"{'; ' + bad[0].strip() if bad else ''}); see {log}")
    return out


def read_printed(text, vectors):
    """{vector: value} of `print VECTOR` lines ('name = value') after the end token; a vector that
    was not printed is left out (block_currents then fails on it)."""
    out = {}
    tail = text.split("POWER_OP_DONE", 1)[-1]
    for v in vectors:
        want = v.lower()
        key = want[2:-1] + "#branch" if want.startswith("i(") else want
        for ln in tail.splitlines():
            mm = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", ln)
            if mm and mm[1].lower() in (want, key):
                try:
                    out[v] = float(mm[2])
                except ValueError:
                    raise PowerError(f"printed value of {v} is not a number: {mm[2]!r}")
    return out


def op_table(text, least=1):
    """{node: volts} of the transient's operating point that ngspice prints ("Initial Transient
    Solution": a header, then one 'node value' line a node, to the first blank line); branch
    currents (names with '#') are left out. Fails when the table is not there, holds fewer than
    LEAST nodes, or has a line that is not a node and a number."""
    lines = text.splitlines()
    heads = [k for k, ln in enumerate(lines) if ln.strip() == "Initial Transient Solution"]
    if len(heads) != 1:
        raise PowerError(f"the operating point's table found {len(heads)} times (one needed)")
    k = heads[0] + 1
    while k < len(lines) and (not lines[k].strip() or set(lines[k].strip()) <= {"-"}):
        k += 1
    if k >= len(lines) or lines[k].split() != ["Node", "Voltage"]:
        raise PowerError("the operating point's table has no 'Node Voltage' header")
    k += 1
    if k < len(lines) and set(lines[k].split()) <= {"----", "-------"} and lines[k].split():
        k += 1
    out = {}
    for ln in lines[k:]:
        words = ln.split()
        if not words:
            break
        if len(words) != 2:
            raise PowerError(f"the operating point's table has a line that is not a node and a value: {ln!r}")
        try:
            volts = float(words[1])
        except ValueError:
            raise PowerError(f"the operating point's table: {words[0]} = {words[1]!r} is not a number")
        if not np.isfinite(volts):
            raise PowerError(f"the operating point's table: {words[0]} = {words[1]} is not finite")
        if "#" not in words[0]:
            out[words[0].lower()] = volts
    if len(out) < least:
        raise PowerError(f"the operating point's table holds {len(out)} nodes ({least} needed)")
    return out


# ---------------------------------------------------------------- the modes

def limits_corners():
    import tomllib
    return {c["name"]: c for c in tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())["corner"]}


def power_figures(w, vec, top_inst, ring_inst, vdd, t_stop):
    """The power run's figures from its waveforms (w: {column: array} of waves.txt, with time, v(ref),
    v(clk_i), every instance's source current, i(vdda) and i(vibias)): the window from the
    reference edge N_SETTLE at the ref pin to N_MEAS edges later, every current averaged over it, the
    blocks' sums checked against the supply, the clk_i edges counted in each window cycle. Returns
    (figures, {"window", "total_a", "instances_a", "ring_instances_a", "lock"}). Fails on a run that
    ended before t_stop, too few reference edges, a missing supply or ibias current, a missing
    instance current or a sum that disagrees."""
    t = w["time"]
    if t[-1] < t_stop * 0.999:
        raise PowerError(f"the run ended at {t[-1]:g} s, before {t_stop:g} s")
    ref = m.crossings(t, w["v(ref)"], vdd / 2, True, 0.1 * vdd)
    if ref.size < N_SETTLE + N_MEAS + 1:
        raise PowerError(f"{ref.size} reference edges at the ref pin, {N_SETTLE + N_MEAS + 1} needed")
    t0, t1 = ref[N_SETTLE], ref[N_SETTLE + N_MEAS]
    clk = m.crossings(t, w["v(clk_i)"], vdd / 2, True, 0.1 * vdd)
    lw = m.lock_window(ref[:N_SETTLE + N_MEAS + 1], clk, np.zeros(N_SETTLE + N_MEAS + 1), cycles=N_MEAS)
    cols = {k.lower(): k for k in w}
    values = {}
    for label, v in vec.items():
        if v.lower() in cols:
            values[label] = mean_current(t, w[cols[v.lower()]], t0, t1)
    if "i(vdda)" not in cols or "i(vibias)" not in cols:
        raise PowerError("the run wrote no i(vdda) or no i(vibias)")
    total = -mean_current(t, w[cols["i(vdda)"]], t0, t1)   # the source's current flows into its + pin
    ibias = mean_current(t, w[cols["i(vibias)"]], t0, t1)
    top, ring, err, ring_err = block_currents(values, list(vec), total, top_inst, ring_inst)
    blocks = by_block(top, top_inst)
    ring_blocks = by_block(ring, ring_inst)
    figures = {"power_total_uw": total * vdd * 1e6}
    figures |= {f"power_{b}_uw": i * vdd * 1e6 for b, i in blocks.items()}
    figures |= {f"power_ring_{b}_uw": i * vdd * 1e6 for b, i in ring_blocks.items()}
    figures |= {"sum_error_pct": err, "ring_sum_error_pct": ring_err, "ibias_ua": ibias * 1e6,
                "counts_ok": lw["counts_ok"], "counts_min": lw["counts_min"],
                "counts_max": lw["counts_max"], "phase_pp_pct": lw["phase_pp_pct"]}
    return figures, {"window": (t0, t1), "total_a": total, "instances_a": top, "ring_instances_a": ring,
                     "lock": lw}


def power_mode(corner):
    spec = limits_corners()[corner]
    vdd, fref = spec["vdd"], spec["params"]["fref"]
    preset = loop.PRESETS[corner]
    codes = {"band": preset["band"], "dac": HELD_DAC[corner], "trim": preset["trim"]}
    folder = ROOT / "build" / "power" / corner
    env = setup_run(folder)
    # the start of the operating point: the same deck with the macro unsplit (as the loop bench has
    # it) solves from zero at every corner; the split deck, with its 0 V sources in the supply, did
    # not at ff -20 C (docs/notes/power-bench.md). Its node voltages are the split deck's .nodeset.
    # That unsplit deck's own operating point, with the ring's 56 nodes held at their steady start,
    # failed by chance at tt ("trouble with node pib", the tree of commit 0e64c01); it solves directly
    # from the node voltages of the balanced ring (no .ic), whose operating point solves (source
    # stepping), so that comes first and is its .nodeset.
    pre0, _, _, _, _ = deck(folder, hdr.header(corner), vdd, fref, codes, "presolve", preset, ring_ic=False)
    balanced = op_table(run(folder, pre0, env, "POWER_PRESOLVE_DONE", name="balanced"), least=PRESOLVE_LEAST)
    pre, _, _, _, _ = deck(folder, hdr.header(corner), vdd, fref, codes, "presolve", preset, nodeset=balanced)
    start = op_table(run(folder, pre, env, "POWER_PRESOLVE_DONE", name="presolve"), least=PRESOLVE_LEAST)
    text, vec, top_inst, ring_inst, t_stop = deck(folder, hdr.header(corner), vdd, fref, codes, "power", preset,
                                                  nodeset=start)
    op_table(run(folder, text, env, "POWER_TRAN_DONE"), least=len(start))
    w = m.read_wrdata(folder / "waves.txt")
    figures, got = power_figures(w, vec, top_inst, ring_inst, vdd, t_stop)
    t0, t1 = got["window"]
    total, top, ring, lw = got["total_a"], got["instances_a"], got["ring_instances_a"], got["lock"]
    figures["cpu_minutes"] = cpu_cost.cpu_minutes()
    record = {"mode": "power", "corner": corner, "vdd": vdd, "fref": fref, "temp": spec["temp"], "codes": codes,
              "window_s": [t0, t1], "window_cycles": N_MEAS, "settle_cycles": N_SETTLE, "view": "schematic",
              "command": f"python3 benches/power.py {corner}", "commit": bench_commit(),
              "total_a": total, "instances_a": top, "ring_instances_a": ring, "subckts": top_inst,
              "ring_subckts": ring_inst, "op_start": f"nodeset of {len(start)} nodes from the unsplit deck's operating point (itself from the balanced ring's)",
              "figures": figures}
    (folder / "power.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"power: {corner}, band {codes['band']}, code {codes['dac']}, trim {codes['trim']}, "
          f"window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns ({N_MEAS} reference cycles after {N_SETTLE})")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if not lw["counts_ok"]:
        raise PowerError(f"the ring is not at 16 x fref in every window cycle (clk_i edges {lw['counts_min']} to {lw['counts_max']} a cycle)")
    return record


def standby_one(corner, temp):
    spec = limits_corners()[corner]
    vdd, fref = spec["vdd"], spec["params"]["fref"]
    folder = ROOT / "build" / "standby" / f"{corner}_{temp:g}".replace("-", "m")
    env = setup_run(folder)
    text, vec, top_inst, ring_inst, _ = deck(folder, hdr.header(corner, temp=temp), vdd, fref, RESET_CODES, "standby")
    out = run(folder, text, env, "POWER_OP_DONE")
    vals = read_printed(out, list(vec.values()) + ["i(vdda)", "i(vibias)"])
    values = {label: vals[v] for label, v in vec.items() if v in vals}
    if "i(vdda)" not in vals or "i(vibias)" not in vals:
        raise PowerError(f"{folder}: i(vdda) or i(vibias) not printed")
    total = -vals["i(vdda)"]
    top, ring, err, ring_err = block_currents(values, list(vec), total, top_inst, ring_inst)
    return {"corner": corner, "temp": temp, "vdd": vdd, "total_a": total, "ibias_a": vals["i(vibias)"],
            "sum_error_pct": err, "ring_sum_error_pct": ring_err, "instances_a": top, "ring_instances_a": ring,
            "blocks_a": by_block(top, top_inst), "ring_blocks_a": by_block(ring, ring_inst), "subckts": top_inst}


def worst_run(runs):
    """The standby run with the largest supply current (the first of equals)."""
    if not runs:
        raise PowerError("no standby run")
    return max(runs, key=lambda r: r["total_a"])


def standby_mode(corners):
    runs = []
    for corner in corners:
        for temp in TEMPS:
            r = standby_one(corner, temp)
            runs.append(r)
            print(f"standby: {corner} {temp:g} C: standby_ua = {r['total_a'] * 1e6:.6g}, "
                  f"ibias_ua = {r['ibias_a'] * 1e6:.6g}, sum_error_pct = {r['sum_error_pct']:.3g}")
            for b, i in r["blocks_a"].items():
                print(f"  standby_{b}_ua = {i * 1e6:.6g}")
            for b, i in r["ring_blocks_a"].items():
                print(f"  standby_ring_{b}_ua = {i * 1e6:.6g}")
    worst = worst_run(runs)
    minutes = cpu_cost.cpu_minutes()
    record = {"mode": "standby", "codes": RESET_CODES, "temps": list(TEMPS), "view": "schematic",
              "command": "python3 benches/power.py standby " + " ".join(corners), "commit": bench_commit(),
              "runs": runs, "standby_ua_max": worst["total_a"] * 1e6,
              "worst": f"{worst['corner']} {worst['temp']:g} C", "cpu_minutes": minutes}
    (ROOT / "build" / "standby").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "standby" / "standby.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"standby_ua_max = {record['standby_ua_max']:.6g} ({record['worst']})")
    print(cpu_cost.cost_line())
    return record


def main(argv):
    try:
        if argv and argv[0] == "standby":
            corners = argv[1:] or ["tt", "ss", "ff"]
            for c in corners:
                if c not in limits_corners():
                    raise PowerError(f"no corner {c!r} in the specification's limits")
            standby_mode(corners)
        else:
            corner = argv[0] if argv else "tt"
            if corner not in HELD_DAC:
                raise PowerError(f"no corner {corner!r} (tt, ss, ff)")
            power_mode(corner)
    except (PowerError, m.MeasureError, loop.BenchError) as e:
        print(f"power: FAILED: {e}", file=sys.stderr)
        print(cpu_cost.cost_line())
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
