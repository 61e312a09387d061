#!/usr/bin/env python3
"""Scratch generator of the note "bbpd: sizing for the timing offset" (docs/notes/bbpd-offset-sizing.md), kept
beside it, not a bench. Design aid: the detector's timing offset on a recorded stage crossing, ideal clock:
per-device sensitivities (one device's threshold moved by +dv, the shift where q flips) and seeded
Monte Carlo, for a bbpd candidate given by its fin counts.

usage: sizing.py RECDIR OUT --fins N1=16,N3=8 [--sens DV_mV] [--seeds N] [--stage 3]
RECDIR holds wave8.txt and run.log of benches/blocks/bbpd_stage.sp."""
import argparse, math, os, re, subprocess, sys, time
from pathlib import Path
import numpy as np
ROOT = Path(__file__).resolve().parents[2]  # the tree (this file in docs/notes/)
sys.path.insert(0, str(ROOT / "benches"))
import bbpd_stage as bs, junctions, ring  # noqa

GROUPS = {"N1": ["N1", "N2"], "Nc": ["Nc1", "Nc2"], "Ntail": ["Ntail"], "N3": ["N3", "N4"], "N5": ["N5", "N6"],
          "N7": ["N7", "N8"], "N9": ["N9", "N10"], "N11": ["N11", "N13"], "N12": ["N12", "N14"]}


def candidate(fins, src=None):
    text = src or (ROOT / "ip" / "bbpd.sp").read_text()
    names = {}
    for g, v in fins.items():
        for n in GROUPS.get(g, [g]):
            names[n] = v
    out = []
    for ln in text.split("\n"):
        w = ln.split()
        if w and w[0] in names:
            ln = re.sub(r"nfin=\d+", f"nfin={names[w[0]]}", ln)
        out.append(ln)
    return junctions.annotate("\n".join(out))


DECK = """* sizing deck
.include header.sp
{bbpd}
.param tsh=0
.csparam vddv={{vdd}}
Vdd vdd 0 {{vdd}}
Vck ck 0 pwl(0 0 {tc0} 0 {tc1} {{vdd}})
atst %v([ta tb]) wavetst
.model wavetst filesource (file="wave_t.txt" amploffset=[0 0] amplscale=[1 1] timeoffset={{tsh}} timescale=1 timerelative=false amplstep=false)
xbbt ck ta tb qt vdd 0 bbpd
.nodeset v(xbbt.xp)={{vdd}} v(xbbt.xn)={{vdd}} v(xbbt.p)={{vdd}} v(xbbt.n)={{vdd}} v(xbbt.sp)=0 v(xbbt.sn)=0 v(xbbt.qb)={{vdd}}
.control
set noaskquit
let h = vddv/2
{jobs}
quit
.endc
.end
"""
JOB = """* job {job}
{alter}
set lo = {lo}
set hi = {hi}
alterparam tsh = {lo}
reset
tran {step} {tend}
meas tran qlo find v(qt) at={tread}
set qlos = "$&qlo"
setplot const
alterparam tsh = {hi}
reset
tran {step} {tend}
meas tran qhi find v(qt) at={tread}
set qhis = "$&qhi"
setplot const
let dq = ($qhis - $qlos)
if abs(dq) < h
  echo no_flip_job{job} = $qlos $qhis
else
  repeat {nb}
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam tsh = $mid
    reset
    tran {step} {tend}
    meas tran qm find v(qt) at={tread}
    set qms = "$&qm"
    setplot const
    if abs($qms - $qlos) < h
      set lo = "$mid"
    else
      set hi = "$mid"
    end
  end
  let eoc = ($lo + $hi)/2*1e12
  echo e_off_ps_job{job} = $&eoc qlo $qlos
end
"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("rec"); ap.add_argument("out")
    ap.add_argument("--fins", default="")
    ap.add_argument("--sens", type=float, default=0.0)
    ap.add_argument("--seeds", type=int, default=0)
    ap.add_argument("--stage", type=int, default=3)
    ap.add_argument("--lead", type=float, default=4.0, help="clk 50 %% this many ps before the crossing")
    ap.add_argument("--range", type=float, default=15.0)
    ap.add_argument("--nb", type=int, default=11)
    ap.add_argument("--step", default="1p")
    args = ap.parse_args()
    fins = {k: int(v) for k, v in (kv.split("=") for kv in args.fins.split(",") if kv)}
    rec, out = Path(args.rec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    figs = bs.figures((rec / "run.log").read_text())
    tp = figs["pulse_centre_s"]
    xs = [figs[f"x_a_ps_stage{args.stage}"], figs[f"x_b_ps_stage{args.stage}"]]
    x = min(xs, key=lambda v: abs(v + 26))  # the crossing before the pulse
    tx = tp + x * 1e-12
    t, (p, n) = bs.columns(rec / "wave8.txt", [2 * args.stage, 2 * args.stage + 1], 9)
    w = (t > tx - 250e-12) & (t < tx + 250e-12)
    tt = t[w] - (tx - 200e-12)
    # crossed: inp on n, inn on p (stage 3 falls at the null)
    a, b = (n[w], p[w]) if args.stage == 3 else (p[w], n[w])
    np.savetxt(out / "wave_t.txt", np.column_stack([tt, a, b]), fmt="%.9e")
    for name in ("header.sp", ".spiceinit"):
        (out / name).write_text((rec / name).read_text())
    tc = 200e-12 - args.lead * 1e-12
    text = DECK.format(bbpd=candidate(fins), tc0=f"{tc - 9e-12:.6e}", tc1=f"{tc + 9e-12:.6e}", jobs="{jobs}")
    text, sig = ring.mismatch_deck(text, 0.015, only=r"^xbbt[._]")
    hit = [k for k, s in enumerate(sig) if s > 0]
    # device names in order
    names = re.findall(r"(?im)^(N\S+) .*delvtrand=\{mc(\d+)\}", text)
    byk = {int(k): nm for nm, k in names}
    jobs, labels = [], []
    def job(vals, label):
        alter = "\n".join(f"alterparam mc{k} = {vals.get(k, 0.0):.6e}" for k in hit)
        jobs.append(JOB.format(job=len(labels), alter=alter, lo=f"{-args.range*1e-12:.4e}", hi=f"{args.range*1e-12:.4e}",
                               nb=args.nb, step=args.step, tend="0.45n", tread="0.44n"))
        labels.append(label)
    job({}, "nominal")
    if args.sens:
        for k in hit:
            job({k: args.sens * 1e-3}, f"sens {byk.get(k, k)} sigma_mV {sig[k]*1e3:.3f}")
    for s in range(1, args.seeds + 1):
        v = np.random.default_rng(s).normal(0.0, sig)
        job({k: v[k] for k in hit}, f"seed {s}")
    (out / "deck.sp").write_text(text.replace("{jobs}", "\n".join(jobs)))
    t0 = time.time()
    r = subprocess.run(["nice", "-n", "5", "ngspice", "-b", "deck.sp"], cwd=out, capture_output=True, text=True,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(out)))
    (out / "run.log").write_text(r.stdout + r.stderr)
    res = {int(m[1]): float(m[2]) for m in re.finditer(r"e_off_ps_job(\d+) = (\S+)", r.stdout)}
    bad = re.findall(r"no_flip_job\d+.*", r.stdout)
    print(f"fins {fins} wall {time.time()-t0:.0f} s bad {bad}")
    e0 = res.get(0)
    print(f"nominal e_off {e0}")
    tot = 0.0
    seeds = []
    for j, lab in enumerate(labels[1:], 1):
        if j not in res:
            print(lab, "MISSING"); continue
        d = res[j] - e0
        if lab.startswith("sens"):
            sg = float(lab.split()[-1])
            c = d / args.sens * sg
            tot += c * c
            print(f"{lab}: d {d:+.3f} ps  contribution {c:+.3f} ps")
        else:
            seeds.append(d)
            print(f"{lab}: {d:+.3f}")
    if args.sens:
        print(f"linear sigma {math.sqrt(tot):.3f} ps")
    if len(seeds) > 1:
        print(f"seed sigma {np.std(seeds, ddof=1):.3f} ps over {len(seeds)}")


main()
