#!/usr/bin/env python3
"""Block-level mismatch run of an output buffer (d2s_buf): duty and edge-delay spread.

A design run, not a row's figure. N instances of the buffer, each driven by its own ring-stage
stand-in at 4 GHz (the stand-in of benches/blocks/d2s_buf.sp, case n40: a source-coupled NMOS pair
of 4 fins with triode PMOS loads of 2 fins, tail 65 uA, 4 fF on each output, gates switched by
pulse sources with 20 ps edges and 0.35 V below vdd) and loaded by a kit INVx4_ASAP7_75t_L into
5 fF. Every transistor of the buffers gets delvtrand with sigma vt_sigma_2fin x sqrt(2 / nfin)
(ring.mismatch_deck; the stand-ins, the kit cells and the sources get none), one
numpy default_rng(SEED) draw a device in deck order. One more instance, without mismatch and with
static inputs at vdd - 0.15 V, gives one side's small-signal input capacitance (ac at its
operating point, inp driven, at 3.2, 4.0 and 4.8 GHz) and, on its own supply, the buffer's static
current there (static_ua, the INVx4's input at a rail or not).

Figures of each instance over the cycles from T_FROM to T_STOP (buffer_figures, edges at vdd/2 and
input crossings at 0 by linear interpolation): duty (%), the rising and falling delays (ps, from
the input's differential crossing to out). Printed: the mean, sigma and largest |duty - 50 %|
over the instances, the mean and sigma of each delay, the nominal input capacitance, and
cpu_minutes (benches/cpu_cost.py). A missing instance, an aborted run or an unreadable waveform
fails the run.

usage: python3 benches/d2s_mismatch.py CELL_FILE [CORNER] [--n N] [--seed S] [--tag TAG]
  CELL_FILE: ip/d2s_buf.sp or a candidate with the same subcircuits; run folder
  build/blocks/d2s_mismatch/CORNER_TAG (lowercase).
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import cpu_cost  # noqa: E402
import header as hdr  # noqa: E402
import kitcells  # noqa: E402
import measure as m  # noqa: E402
import quadrature as qd  # noqa: E402
import ring  # noqa: E402

F_IN = 4.0e9
T_FROM = 8.0e-9      # the committed buffer's self-bias settles in about 2 ns; 8 ns as its block deck
T_STOP = 10.0e-9
MAX_STEP = 1e-12


class MismatchError(RuntimeError):
    pass


def buffer_figures(t, vdiff, vout, vdd, t_from, t_to):
    """One instance's figures over [t_from, t_to): duty (%) of out at vdd/2 from each rising edge
    to the next, and the mean delays (s) from the input's upward (downward) differential zero
    crossing to out's next rising (falling) edge. Fails with fewer than 3 rising out edges or an
    input crossing with no out edge after it in the window."""
    r_in = m.crossings(t, vdiff, 0.0, True, 0.02)
    f_in = m.crossings(t, vdiff, 0.0, False, 0.02)
    r_out = m.crossings(t, vout, vdd / 2, True, 0.1 * vdd)
    f_out = m.crossings(t, vout, vdd / 2, False, 0.1 * vdd)
    r_out = r_out[(r_out >= t_from) & (r_out < t_to)]
    if r_out.size < 3:
        raise MismatchError(f"{r_out.size} rising out edges from {t_from:g} to {t_to:g} s, at least 3 needed")
    duties = []
    for a, b in zip(r_out[:-1], r_out[1:]):
        fall = f_out[(f_out > a) & (f_out < b)]
        if fall.size != 1:
            raise MismatchError(f"{fall.size} falling out edges between rising edges at {a:g} and {b:g} s")
        duties.append((fall[0] - a) / (b - a))

    def delays(ins, outs):
        ins = ins[(ins >= t_from) & (ins < r_out[-1] - 0.5 / F_IN)]
        if ins.size == 0:
            raise MismatchError("no input crossing in the window")
        pos = np.searchsorted(outs, ins)
        if np.any(pos >= outs.size):
            raise MismatchError("an input crossing has no out edge after it")
        return float(np.mean(outs[pos] - ins))
    return {"duty_pct": 100.0 * float(np.mean(duties)), "dly_r": delays(r_in, r_out), "dly_f": delays(f_in, f_out)}


def instance(k, vdd_expr="{vdd}"):
    """The stand-in stage, buffer and load of instance k (the stand-in of block deck d2s_buf, n40)."""
    half, period = 1.05e-10, 1 / F_IN
    return f"""* ---- instance {k}
vgp{k} gp{k} 0 pulse({{vdd-0.35}} {vdd_expr} 0 20p 20p {half:.4e} {period:.4e})
vgn{k} gn{k} 0 pulse({vdd_expr} {{vdd-0.35}} 0 20p 20p {half:.4e} {period:.4e})
ib{k} vdd vbn{k} 6.500e-05
Nd{k} vbn{k} vbn{k} 0 0 nmos_lvt l=42n nfin=4
Npa{k} inn{k} gp{k} tail{k} 0 nmos_lvt l=21n nfin=4
Npb{k} inp{k} gn{k} tail{k} 0 nmos_lvt l=21n nfin=4
Nt{k} tail{k} vbn{k} 0 0 nmos_lvt l=42n nfin=4
Nla{k} inn{k} 0 vdd vdd pmos_lvt l=21n nfin=2
Nlb{k} inp{k} 0 vdd vdd pmos_lvt l=21n nfin=2
Clp{k} inp{k} 0 4f
Cln{k} inn{k} 0 4f
Xb{k} inp{k} inn{k} out{k} vdd 0 d2s_buf
Xl{k} 0 vdd out{k} y{k} INVx4_ASAP7_75t_L
Cy{k} y{k} 0 5f
"""


def deck(cell_file, n, wave):
    # the cell's text inline: ring.mismatch_deck copies the subcircuits that the deck itself holds
    body = [".include header.sp", ".include kitcells.sp", f"* ---- {cell_file}", Path(cell_file).read_text(),
            "vdd vdd 0 {vdd}",
            "* ---- input capacitance: no mismatch (instance name outside the mismatch's pattern)",
            "vcinp inp_cin 0 dc {vdd-0.15} ac 1", "vcinn inn_cin 0 dc {vdd-0.15}",
            "vddc vddc 0 {vdd}", "Xcin inp_cin inn_cin out_cin vddc 0 d2s_buf", "Xlcin 0 vdd out_cin y_cin INVx4_ASAP7_75t_L"]
    body += [instance(k) for k in range(n)]
    saves = " ".join(f"v(inp{k}) v(inn{k}) v(out{k})" for k in range(n))
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", f"tran {MAX_STEP:.3g} {T_STOP:.4g}", f"wrdata {wave} {saves}",
           "ac lin 3 3.2g 4.8g", "let cinv = -imag(i(vcinp))/(2*pi*frequency)*1e15",
           "let cin0 = cinv[0]", "let cin1 = cinv[1]", "let cin2 = cinv[2]",
           "echo cin_ff_3g2 = $&cin0", "echo cin_ff_4g0 = $&cin1", "echo cin_ff_4g8 = $&cin2",
           "op", "let istat = -1e6*i(vddc)", "echo static_ua = $&istat",
           "echo D2S_MISMATCH_DONE", "quit", ".endc", ".end"]
    return "\n".join(body + ctl) + "\n"


def parse_cin(log):
    out = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("cin_ff_") and words[1] == "=":
            out[words[0]] = float(words[2])
        if len(words) == 3 and words[0] == "static_ua" and words[1] == "=":
            out["static_ua"] = float(words[2])
    if len(out) != 4:
        raise MismatchError(f"input capacitance and static current: {len(out)} of 4 lines in the log")
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("corner", nargs="?", default="tt")
    ap.add_argument("--n", type=int, default=32)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--tag", default="")
    a = ap.parse_args(argv)
    cell = (ROOT / a.cell).resolve()
    if not cell.is_file():
        raise MismatchError(f"no cell file {cell}")
    run = ROOT / "build" / "blocks" / "d2s_mismatch" / f"{a.corner}_{a.tag or cell.stem}".lower()
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.sp").write_text(hdr.header(a.corner))
    kitcells.extract(["INVx4_ASAP7_75t_L"], run / "kitcells.sp")
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    os.environ["SIGNOFF_CORNER"] = a.corner
    sigma = qd.sigma_2fin()
    wave = run / "wave.txt"
    if wave.exists():
        wave.unlink()
    text, sigmas = ring.mismatch_deck(deck(cell, a.n, wave), sigma, only=r"^xb\d+[._]")
    offsets = np.random.default_rng(a.seed).normal(0.0, sigmas)
    for k, v in enumerate(offsets):
        text = text.replace(f"\n.param mc{k}=0\n", f"\n.param mc{k}={v:.6g}\n", 1)
    (run / "deck.sp").write_text(text)
    env = os.environ.copy()
    env["SPICE_USERINIT_DIR"] = str(run)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run / "run.log").write_text(log)
    if proc.returncode != 0 or "D2S_MISMATCH_DONE" not in log or "aborted" in log.lower() \
            or "timestep too small" in log.lower():
        raise MismatchError(f"ngspice run failed (exit {proc.returncode}), see {run / 'run.log'}")
    w = m.read_wrdata(wave)
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    vdd = float({c["name"]: c for c in limits["corner"]}[a.corner]["vdd"])
    figs = [buffer_figures(w["time"], w[f"v(inp{k})"] - w[f"v(inn{k})"], w[f"v(out{k})"], vdd, T_FROM, T_STOP)
            for k in range(a.n)]
    duty = np.array([f["duty_pct"] for f in figs])
    dr = np.array([f["dly_r"] for f in figs]) * 1e12
    df = np.array([f["dly_f"] for f in figs]) * 1e12
    cin = parse_cin(log)

    def show(name, value):
        print(f"{name} = {value:.6g}", flush=True)
    print(f"cell = {a.cell}")
    show("instances", a.n)
    show("mc_devices", sum(1 for s in sigmas if s > 0))
    show("sigma_vt_2fin_mv", sigma * 1e3)
    show("duty_mean_pct", duty.mean())
    show("duty_sigma_pct", duty.std(ddof=1))
    show("duty_err_worst_pct", np.abs(duty - 50).max())
    show("dly_r_mean_ps", dr.mean())
    show("dly_r_sigma_ps", dr.std(ddof=1))
    show("dly_f_mean_ps", df.mean())
    show("dly_f_sigma_ps", df.std(ddof=1))
    for key in ("cin_ff_3g2", "cin_ff_4g0", "cin_ff_4g8", "static_ua"):
        show(key, cin[key])
    print(cpu_cost.cost_line(), flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MismatchError, m.MeasureError, ring.BenchError, FileNotFoundError, KeyError, ValueError) as error:
        print(f"d2s_mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)
