#!/usr/bin/env python3
"""The standby-enable candidate (docs/notes/standby-enable-candidate.sp, d2s_supply) measured with the
project's own decks on a copy of the macro, in a run folder: ip/ in the branch is not changed.

The candidate puts the vdd pin of every d2s_buf, d2s_dummy and dcd instance of ilcm_analog on a
switched supply, vddb, from one d2s_supply block driven by en (a PMOS header and a clamp to vss).
This script:
- copies benches/, ip/, signoff/, rtl/ and model/ to build/standby_candidate/tree and writes there
  (candidate_macro) tree/ip/ilcm_analog.sp: the macro with those instances on vddb, the d2s_supply
  instance, and the d2s_supply subcircuit after it; every other line is the macro's own;
- mode standby: runs the power bench's standby mode in the copy (tree/benches/power.py standby tt ss
  ff: an operating point with en, den and inj_en low at each corner at -20 and 105 C, each block's
  supply through its own 0 V source, the sum checked; build/standby/standby.json of the copy);
- mode levels: each standby run's deck again (levels_deck) with the clock outputs', vddb's, a
  buffer's inner nodes' and a dcd average's levels and the bench supply vddd's current printed (the
  kit cells beyond the outputs, the INVx4 loads among them, are on vddd, not in the macro's supply);
- mode block: runs the d2s_buf block deck (benches/blocks/d2s_buf.sp) at the corner (tt) in the
  copy twice: as it is, and as candidate_block_deck writes it (every buffer instance's supply from one d2s_supply block
  with en high, through its own 0 V source, so the deck's figures keep their meaning; the header's
  current and its output's level are printed, hdr_*): delay, duty, edges, power, static current and
  input capacitance of each case side by side;
- mode ron: the header's drop at RON_LOAD_A from an operating point of d2s_supply alone (en high,
  vddb loaded by an ideal current) at each corner at -20 and 105 C (ron_deck), and with en low the
  level of vddb and the current of the block (the header's leakage into the clamp);
- mode wake: en rising from standby (wake_deck: d2s_supply with the macro's four buffers and four
  dummies, the inputs static, at the corner): when vddb and a buffer's self-biased input settle, the inrush;
- mode power: the power bench's running mode at the corner (tt) in the copy (the injected ring at
  the loop's band, trim and held code; the d2s_supply instance's current is the eight networks' and
  the four dcd's).
Each mode prints its figures as `name = value`; the script ends with `cpu_minutes = N` (its ngspice
and bench processes on one core). A missing figure, a failed run or a macro whose buffers are not
all found fails the script (exit 1).

usage: python3 benches/standby_candidate.py [standby] [levels] [block] [ron] [wake] [power] [--corner C]
       (default: all but power; levels reads the standby runs; --corner, tt by default, sets the
       corner of block, wake and power; standby, levels and ron run every corner)
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import cpu_cost  # noqa: E402
import power as pw  # noqa: E402

CANDIDATE = ROOT / "docs" / "notes" / "standby-enable-candidate.sp"
RUN = ROOT / "build" / "standby_candidate"
COPIED = ("benches", "ip", "signoff", "rtl", "model")
MOVED = {"d2s_buf": 4, "d2s_dummy": 4, "dcd": 4}   # the instances of ilcm_analog put on vddb, and how many
SUPPLY = "vddb"
SUPPLY_LINE = f"xbsup en vdd {SUPPLY} vss d2s_supply wmult={{wmult}}"
RON_LOAD_A = 250e-6       # the eight networks' running current, about 250 uA at tt and ss (power bench)
TEMPS = (-20.0, 105.0)
CASES = ("n32", "n40", "n48", "s48", "l32", "c06")
CASE_FIGS = ("duty", "dly_r", "dly_f", "tr_ps", "tf_ps", "p_uw")
STATIC = ("off_i_ua", "mid_i_ua", "cin_ff_3g2", "cin_ff_4g0", "cin_ff_4g8")
HDR = ("hdr_i_ua", "hdr_drop_mv", "hdr_drop_max_mv")


class CandidateError(RuntimeError):
    """The candidate cannot be built from what was given, or a run or figure failed."""


def candidate_macro(analog_text, supply_text):
    """ip/ilcm_analog.sp's text with every instance of the MOVED subcircuits on SUPPLY instead of
    vdd, the d2s_supply instance before `.ends ilcm_analog`, and supply_text (the d2s_supply
    subcircuit) after the file. Fails when a MOVED subcircuit has not exactly its count of
    instances in ilcm_analog, when an instance has not exactly one vdd pin, or when SUPPLY is
    already a node of the file."""
    if re.search(rf"\b{SUPPLY}\b", analog_text):
        raise CandidateError(f"the macro already has a node {SUPPLY}")
    if ".subckt d2s_supply" not in supply_text:
        raise CandidateError("the candidate file holds no .subckt d2s_supply")
    out, inside, done = [], False, False
    found = {k: 0 for k in MOVED}
    for line in analog_text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "ilcm_analog"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            out += ["* --- candidate: the buffers' and dummies' supply, switched by en (d2s_supply)", SUPPLY_LINE]
            inside, done = False, True
        elif inside and words and words[0][0].lower() == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            if nodes and nodes[-1] in MOVED:
                if nodes.count("vdd") != 1:
                    raise CandidateError(f"instance {words[0]}: {nodes.count('vdd')} vdd pins (one needed)")
                found[nodes[-1]] += 1
                line = " ".join(SUPPLY if w == "vdd" else w for w in words)
        out.append(line)
    if not done:
        raise CandidateError("no .subckt ilcm_analog ... .ends in the macro's file")
    if found != MOVED:
        raise CandidateError(f"instances found {found}, expected {MOVED}")
    return "\n".join(out).rstrip("\n") + "\n\n" + supply_text


def candidate_block_deck(deck_text):
    """The d2s_buf block deck with every buffer instance's own supply source (`vddb_X vddb_X 0
    {vdd}`) turned into a 0 V source from the output of one d2s_supply block (en high, its vdd
    through the 0 V source vhs), and the hdr_* figures printed before the ac analysis. Fails when
    the number of supply sources turned differs from the number of d2s_buf instances, or when
    the deck lacks its include of ip/d2s_buf.sp or its ac line."""
    pat = re.compile(r"^(vddb_\w+) (vddb_\w+) 0 \{vdd\}\s*$")
    n_inst = len(re.findall(r"(?m)^X_\w+ .* d2s_buf\s*$", deck_text))
    out, turned = [], 0
    inc = ac = False
    for line in deck_text.split("\n"):
        mm = pat.match(line)
        if mm and mm[1] == mm[2]:
            line = f"{mm[1]} {mm[2]} vbh 0"
            turned += 1
        if line.strip() == ".include ip/d2s_buf.sp":
            inc = True
            out += [line, "* candidate: every buffer's supply from one d2s_supply block, en high",
                    ".include ip/d2s_supply.sp", "ven ven 0 {vdd}", "vhs vdd vhin 0",
                    "xbsup ven vhin vbh 0 d2s_supply"]
            continue
        if line.startswith("ac lin"):
            ac = True
            out += ["meas tran hdr_i avg i(vhs) from=8n to=10n",
                    "meas tran hdr_v avg v(vbh) from=8n to=10n",
                    "meas tran hdr_vmin min v(vbh) from=8n to=10n",
                    "let hdr_i_ua = 1e6*hdr_i", "let hdr_drop_mv = 1e3*(vddv-hdr_v)",
                    "let hdr_drop_max_mv = 1e3*(vddv-hdr_vmin)",
                    *[f"echo {k} = $&{k}" for k in HDR]]
        out.append(line)
    if not inc or not ac:
        raise CandidateError("the block deck has no '.include ip/d2s_buf.sp' or no 'ac lin' line")
    if n_inst == 0 or turned != n_inst:
        raise CandidateError(f"{turned} supply sources turned, {n_inst} d2s_buf instances")
    return "\n".join(out)


def ron_deck():
    """d2s_supply alone: en high with vddb loaded by RON_LOAD_A, and a second copy with en low and
    vddb open; prints ron_drop_mv, ron_ohm, off_vddb_mv, off_i_na."""
    return "\n".join([
        "* d2s_supply alone (generated by benches/standby_candidate.py): the header's drop and its leakage",
        ".include header.sp", ".include ip/d2s_supply.sp",
        "vdd vdd 0 {vdd}", "von von 0 {vdd}", "voff voff 0 0",
        "von_s vdd von_vdd 0", "voff_s vdd voff_vdd 0",
        "xon von von_vdd vb_on 0 d2s_supply", f"iload vb_on 0 {RON_LOAD_A:g}",
        "xoff voff voff_vdd vb_off 0 d2s_supply",
        ".option rshunt=1e10 sparse", ".control", "op",
        "let ron_drop_mv = 1e3*(v(vdd)-v(vb_on))", f"let ron_ohm = (v(vdd)-v(vb_on))/{RON_LOAD_A:g}",
        "let off_vddb_mv = 1e3*v(vb_off)", "let off_i_na = 1e9*i(voff_s)",
        *[f"echo {k} = $&{k}" for k in ("ron_drop_mv", "ron_ohm", "off_vddb_mv", "off_i_na")],
        "echo ron_done = 1", ".endc", ".end", ""])


WAKE_FIGS = ("wake_t_vddb_ns", "wake_t_ga_ns", "wake_ipk_ua", "wake_vddb_end_mv", "wake_i_end_ua")


def wake_deck():
    """en rising at 1 ns (18 ps edge) from standby: d2s_supply feeding the macro's four d2s_buf
    (each into a kit INVx4) and four d2s_dummy, their inputs static at vdd - 0.15 V (the ring
    biased, not yet swinging: every stage 1 at its trip point, the most current); prints when vddb
    comes within 2 mV of its level at the end (18 to 20 ns), when a buffer's ga comes within 5 mV
    of its own, the header's peak current, and the end levels."""
    bufs, dums = [], []
    for k in range(4):
        bufs += [f"X{k} inp inn o{k} vb 0 d2s_buf", f"Xl{k} 0 vdd o{k} y{k} INVx4_ASAP7_75t_L", f"Cy{k} y{k} 0 5f"]
        dums += [f"Xd{k} inn inp vb 0 d2s_dummy"]
    return "\n".join([
        "* en rising from standby (generated by benches/standby_candidate.py)",
        ".include header.sp", ".include kitcells.sp", ".include ip/d2s_buf.sp", ".include ip/d2s_supply.sp",
        "vdd vdd 0 {vdd}", "ven en 0 pwl(0 0 1n 0 1.018n {vdd})", "vhs vdd vhin 0",
        "xbsup en vhin vb 0 d2s_supply", "vi inp 0 {vdd-0.15}", "vn inn 0 {vdd-0.15}", *bufs, *dums,
        ".option method=trap", ".control", "tran 1p 20n",
        "meas tran vbf avg v(vb) from=18n to=20n", "meas tran gaf avg v(x0.xin.ga) from=18n to=20n",
        "meas tran iend avg i(vhs) from=18n to=20n", "let vb_th = vbf-0.002", "let ga_th = gaf-0.005",
        "meas tran t_vb when v(vb)=$&vb_th rise=1 td=1n", "meas tran t_ga when v(x0.xin.ga)=$&ga_th rise=1 td=1n",
        "meas tran ipk max i(vhs) from=1n to=20n",
        "let wake_t_vddb_ns = 1e9*(t_vb-1e-9)", "let wake_t_ga_ns = 1e9*(t_ga-1e-9)", "let wake_ipk_ua = 1e6*ipk",
        "let wake_vddb_end_mv = 1e3*vbf", "let wake_i_end_ua = 1e6*iend",
        *[f"echo {k} = $&{k}" for k in WAKE_FIGS], ".endc", ".end", ""])


def figures(text, names):
    """{name: value} of `name = value` lines in a log for each of names (power.read_printed; a
    current i(X) as ngspice prints it, X#branch); fails on a name that is missing, printed twice
    with different values, or not a number."""
    try:
        out = pw.read_printed(text, names)
    except pw.PowerError as e:
        raise CandidateError(str(e))
    missing = [k for k in names if k not in out]
    if missing:
        raise CandidateError(f"figure {', '.join(missing)} not printed")
    for name in names:
        vals = set(re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text))
        if len(vals) > 1:
            raise CandidateError(f"figure {name} printed with different values: {sorted(vals)}")
    return out


def make_tree():
    tree = RUN / "tree"        # its build/ (the runs of earlier modes) is kept
    for d in COPIED:
        if (tree / d).exists():
            shutil.rmtree(tree / d)
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    supply = CANDIDATE.read_text()
    (tree / "ip" / "d2s_supply.sp").write_text(supply)
    (tree / "ip" / "ilcm_analog.sp").write_text(candidate_macro((ROOT / "ip" / "ilcm_analog.sp").read_text(), supply))
    blocks = tree / "benches" / "blocks"
    (blocks / "d2s_buf_standby.sp").write_text(candidate_block_deck((blocks / "d2s_buf.sp").read_text()))
    (blocks / "d2s_supply_ron.sp").write_text(ron_deck())
    (blocks / "d2s_supply_wake.sp").write_text(wake_deck())
    return tree


def sh(cmd, tree, env=None):
    """Runs cmd in the copy under nice -n 5; returns its stdout; fails on its exit code."""
    done = subprocess.run(["nice", "-n", "5", *cmd], cwd=tree, capture_output=True, text=True, env=env)
    if done.returncode:
        raise CandidateError(f"{' '.join(cmd)} failed (exit {done.returncode}): "
                             f"{(done.stdout + done.stderr).strip().splitlines()[-3:]}")
    return done.stdout


def standby(tree, corner=None):
    sh([sys.executable, "benches/power.py", "standby", "tt", "ss", "ff"], tree)
    rec = json.loads((tree / "build" / "standby" / "standby.json").read_text())
    for r in rec["runs"]:
        tag = f"{r['corner']}_{r['temp']:g}".replace("-", "m")
        print(f"standby_{tag}_ua = {r['total_a'] * 1e6:.6g}")
        for b, i in r["blocks_a"].items():
            print(f"  standby_{tag}_{b}_ua = {i * 1e6:.6g}")
        print(f"  standby_{tag}_sum_error_pct = {r['sum_error_pct']:.3g}")
    print(f"standby_ua_max = {rec['standby_ua_max']:.6g} ({rec['worst']})")
    return rec


def block(tree, corner="tt"):
    names = [f"{c}_{f}" for c in CASES for f in CASE_FIGS] + list(STATIC)
    base = figures(sh(["bash", "benches/run_block.sh", "d2s_buf", corner], tree), names)
    cand = figures(sh(["bash", "benches/run_block.sh", "d2s_buf_standby", corner], tree), names + list(HDR))
    print(f"block d2s_buf, {corner}: committed | candidate | candidate - committed")
    for k in names:
        print(f"  {k} = {base[k]:.5g} | {cand[k]:.5g} | {cand[k] - base[k]:+.4g}")
    for k in HDR:
        print(f"{k} = {cand[k]:.5g}")
    print(f"hdr_ron_ohm = {cand['hdr_drop_mv'] * 1e-3 / (cand['hdr_i_ua'] * 1e-6):.4g}")
    return base, cand


def ron(tree, corner=None):
    out = {}
    for corner in ("tt", "ss", "ff"):
        for temp in TEMPS:
            tag = f"{corner}_{temp:g}".replace("-", "m")
            env = dict(os.environ, SUFFIX=f"_{tag}")
            text = sh(["bash", "benches/run_block.sh", "d2s_supply_ron", corner, "--temp", f"{temp:g}"], tree, env)
            f = figures(text, ("ron_drop_mv", "ron_ohm", "off_vddb_mv", "off_i_na", "ron_done"))
            out[tag] = f
            print(f"ron_{tag}: drop at {RON_LOAD_A * 1e6:g} uA = {f['ron_drop_mv']:.4g} mV ({f['ron_ohm']:.4g} ohm); "
                  f"en low: vddb = {f['off_vddb_mv']:.4g} mV, block current = {f['off_i_na']:.4g} nA")
    return out


LEVELS = ["v(clk_i)", "v(clk_q)", "v(clk_ib)", "v(clk_qb)", "v(xip.vddb)", "v(xip.xoi.xin.ga)",
          "v(xip.xoi.c)", "v(xip.xoi.d)", "v(xip.xod1a.xin.gb)", "v(xip.xdc0.avg)", "v(dcd_hi0)",
          "v(dcd_lo0)", "i(vddd)"]


def levels_deck(text):
    """The standby deck (power.sp of a standby run) with LEVELS saved and printed after its
    own prints; fails when the deck has no .save line or no end token."""
    if "echo POWER_OP_DONE" not in text or not re.search(r"(?m)^\.save ", text):
        raise CandidateError("the standby deck has no '.save' line or no POWER_OP_DONE")
    text = re.sub(r"(?m)^\.save ", ".save " + " ".join(LEVELS) + " ", text, count=1)
    return text.replace("echo POWER_OP_DONE", "echo POWER_OP_DONE\necho LEVELS\n" +
                        "\n".join(f"print {v}" for v in LEVELS), 1)


def read_levels(text):
    """{vector: value} of LEVELS printed after the LEVELS token; fails on one missing or garbled."""
    tail = text.split("\nLEVELS", 1)
    if len(tail) < 2:
        raise CandidateError("no LEVELS token in the log")
    return figures(tail[1], LEVELS)


def levels(tree, corner=None):
    """Each standby run's deck again with the outputs', vddb's and inner nodes' levels and the
    bench supply vddd's current (the kit cells beyond the outputs) printed."""
    folders = sorted(p.parent for p in (tree / "build" / "standby").glob("*/power.sp"))
    if not folders:
        raise CandidateError("no standby run in the copy (run mode standby first)")
    for f in folders:
        (f / "levels.sp").write_text(levels_deck((f / "power.sp").read_text()))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(f))
        done = subprocess.run(["nice", "-n", "5", "ngspice", "-b", "levels.sp"], cwd=f, env=env,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (f / "levels.log").write_text(log)
        if done.returncode or re.search(r"(?im)^\s*error\b|aborted|timestep too small", log):
            raise CandidateError(f"the levels run failed in {f}")
        lv = read_levels(log)
        print(f"levels_{f.name}: " + ", ".join(
            f"{k} = {v * 1e3:.4g} mV" for k, v in lv.items() if k.startswith("v(")) +
            f"; vddd = {-lv['i(vddd)'] * 1e6:.4g} uA (20 uA of it the ibias mirror's ideal reference)")


def wake(tree, corner="tt"):
    f = figures(sh(["bash", "benches/run_block.sh", "d2s_supply_wake", corner], tree), WAKE_FIGS)
    for k, v in f.items():
        print(f"{k} = {v:.5g}")
    return f


def power(tree, corner="tt"):
    text = sh([sys.executable, "benches/power.py", corner], tree)
    print(text.strip())
    return text


def main(argv):
    corner = "tt"
    if "--corner" in argv:
        k = argv.index("--corner")
        corner = argv[k + 1] if k + 1 < len(argv) else ""
        argv = argv[:k] + argv[k + 2:]
    modes = argv or ["standby", "levels", "block", "ron", "wake"]
    bad = [m for m in modes if m not in ("standby", "levels", "block", "ron", "wake", "power")]
    try:
        if bad:
            raise CandidateError(f"unknown mode {bad[0]!r}")
        if corner not in ("tt", "ss", "ff"):
            raise CandidateError(f"no corner {corner!r} (tt, ss, ff)")
        tree = make_tree()
        for mode in modes:
            {"standby": standby, "levels": levels, "block": block, "ron": ron, "wake": wake,
             "power": power}[mode](tree, corner)
    except CandidateError as e:
        print(f"standby_candidate: FAILED: {e}", file=sys.stderr)
        print(cpu_cost.cost_line())
        return 1
    print(cpu_cost.cost_line())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
