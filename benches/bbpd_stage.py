#!/usr/bin/env python3
"""The detector's timing offset under threshold mismatch, on the stage it reads now (stage 0, shorted
by the injection at its crossing) and on a candidate stage that no switch shorts, at one corner.

What it runs (one ngspice run at a time, one core):
1. benches/blocks/bbpd_stage.sp through benches/run_block.sh (build/blocks/bbpd_stage/CORNER): the
   ring locked at the injection null; each stage's zero crossings about the pulse centre and the
   slopes there (its figures are printed as they come), and the recording wave8.txt.
2. Two replay decks in build/bbpd_stage/CORNER, one a stage (0 and the candidate): the recorded
   differential of that stage drives one real bbpd (xbbt), clocked by a real pulse_gen at trim code
   16 whose pulse drives a real inj_switch on the recorded stage 0 and whose clk_bb also drives a
   second real bbpd on the recorded stage 2: the loads of the injection deck's replay
   (benches/blocks/injection.sp, part 2). The candidate's recording is moved by
   dsh = x0 - xK (its crossing nearest stage 0's, onto stage 0's), so that the same clock reads it
   at its own crossing: the clock's place that the candidate needs. A bisection over the shift tsh
   of the recording (+-25 ps about the recorded timing, 9 halvings after the two ends: 0.1 ps) finds
   where xbbt's output flips: e_off, the detector's null against the recorded timing, in ps. Seeds 0
   to N (seed 0: no mismatch): every transistor of xbbt (and of its input network) gets delvtrand
   drawn by numpy's default_rng(seed) with sigma vt_sigma_2fin x sqrt(2 / nfin) (benches/ring.py
   mismatch_deck, as the ring's mismatch runs); nothing else is mismatched.
Figures (name = value): the deck's figures; stage, candidate_stage, dsh_ps; e_off_ps_nominal_sK;
e_off_ps_sK_seedS; offset_sigma_ps_sK, offset_mean_ps_sK, offset_min_ps_sK, offset_max_ps_sK (the
offsets are e_off(seed) - e_off(seed 0), over seeds 1..N; sigma with N - 1); seeds; cpu_minutes.
A seed whose replay finds no flip, a missing figure or a failed run fails the bench (exit 1).
Estimates of a pre-layout schematic; devices are silent in transient.

usage: python3 benches/bbpd_stage.py [CORNER] [--stage K] [--seeds N]
"""
import argparse
import math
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

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FLIP = re.compile(r"^e_off_ps_seed(\d+)\s*=\s*(\S+)")
NOFLIP = re.compile(r"^no_flip_seed(\d+)\b")


class StageError(RuntimeError):
    pass


# ---------------------------------------------------------------- pure parts (tests/test_bbpd_stage.py)

def figures(log):
    """{name: float} of the `name = value` lines of a log whose value is a number."""
    out = {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                out[m[1]] = float(m[2])
            except ValueError:
                continue
    return out


def need(figs, names):
    missing = [n for n in names if n not in figs or not math.isfinite(figs[n])]
    if missing:
        raise StageError(f"figures missing or not finite: {', '.join(missing)}")
    return [figs[n] for n in names]


def nearest_crossing(figs, stage, to_ps):
    """The crossing of `stage` (x_a or x_b, in ps about the pulse centre) nearest to to_ps."""
    xa, xb = need(figs, [f"x_a_ps_stage{stage}", f"x_b_ps_stage{stage}"])
    return xa if abs(xa - to_ps) <= abs(xb - to_ps) else xb


def flips(log, seeds):
    """{seed: e_off ps} from a replay log; fails unless every seed 0..seeds has one flip line."""
    lines = [ln.strip() for ln in log.splitlines()]
    failed = [m[1] for m in map(NOFLIP.match, lines) if m]
    if failed:
        raise StageError(f"seeds {', '.join(failed)}: the detector did not flip within the bisection's range")
    pairs = [(int(m[1]), m[2]) for m in map(FLIP.match, lines) if m]
    seen = [s for s, _ in pairs]
    if sorted(seen) != list(range(seeds + 1)):
        raise StageError(f"flip lines for seeds {sorted(seen)}, not one each for 0..{seeds}")
    try:
        return {s: float(v) for s, v in pairs}
    except ValueError:
        raise StageError(f"a flip value is not a number: {pairs}") from None


def offset_stats(found):
    """(sigma, mean, min, max) of e_off(seed) - e_off(0) over seeds 1..N (sigma with N - 1)."""
    if 0 not in found or len(found) < 3:
        raise StageError("offset statistics need the nominal run and at least two seeds")
    off = np.array([found[s] - found[0] for s in sorted(found) if s > 0])
    return float(np.std(off, ddof=1)), float(off.mean()), float(off.min()), float(off.max())


def columns(path, cols, width):
    """time and the value columns `cols` (0-based after time) of a wrdata file written with
    wr_singlescale (time, then `width` - 1 values a row); fails on a garbled or short file."""
    rows = []
    for k, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            if rows or k > 1:
                raise StageError(f"{path}:{k}: a line that is not numbers: {line[:60]}") from None
    if len(rows) < 2 or any(len(r) != width for r in rows):
        raise StageError(f"{path}: fewer than two rows, or rows not {width} numbers wide")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise StageError(f"{path}: time does not rise")
    return a[:, 0], [a[:, c + 1] for c in cols]


# ---------------------------------------------------------------- runs

REPLAY = """* bbpd_stage replay (generated by benches/bbpd_stage.py): stage {stage}'s recording into xbbt
.include header.sp
.include {root}/ip/pulse_gen.sp
.include {root}/ip/inj_switch.sp
{bbpd}
.param tcode=16 tsh=0 dsh={dsh}
.csparam vddv={{vdd}}
Vdd vdd 0 {{vdd}}
Vpg vpg 0 {{vdd}}
Vt4 t4 0 {{vdd}}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Nrfn ref rs 0 0 nmos_lvt l=21n nfin=6
Nrfp ref rs vdd vdd pmos_lvt l=21n nfin=6
Cw_ref ref 0 {{cwire*cscale}}
xpg ref t4 t3 t2 t1 t0 pulse clk_bb vpg 0 pulse_gen
Vrs rs 0 pulse({{vdd}} 0 0.3n 18p 18p {half} {period})
arep %v([p0 n0 p2 n2]) wavesrc
.model wavesrc filesource (file="wave02.txt" amploffset=[0 0 0 0] amplscale=[1 1 1 1] timeoffset={{tsh}} timescale=1 timerelative=false amplstep=false)
atst %v([ta tb]) wavetst
.model wavetst filesource (file="wave_t.txt" amploffset=[0 0] amplscale=[1 1] timeoffset={{tsh+dsh}} timescale=1 timerelative=false amplstep=false)
xbbt clk_bb ta tb qt vdd 0 bbpd
xbb2 clk_bb p2 n2 q2 vdd 0 bbpd
xsw p0 n0 pulse 0 inj_switch
.nodeset v(xbbt.xp)={{vdd}} v(xbbt.xn)={{vdd}} v(xbbt.p)={{vdd}} v(xbbt.n)={{vdd}} v(xbbt.sp)=0 v(xbbt.sn)=0 v(xbbt.qb)={{vdd}}
.nodeset v(xbb2.xp)={{vdd}} v(xbb2.xn)={{vdd}} v(xbb2.p)={{vdd}} v(xbb2.n)={{vdd}} v(xbb2.sp)=0 v(xbb2.sn)=0 v(xbb2.qb)={{vdd}}
.control
set noaskquit
let h = vddv/2
{seeds}
quit
.endc
.end
"""

BISECT = """* seed {seed}
{alter}
set lo = -25e-12
set hi = 25e-12
{ends}let dq = ($qhis - $qlos)
if abs(dq) < h
  echo no_flip_seed{seed} = q $qlos at -25 ps and $qhis at +25 ps
else
  repeat 9
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    let sh = {shift0} + $mid
    alterparam tsh = $&sh
    reset
    tran 1p 0.8n
    meas tran qm find v(qt) at=0.75n
    set qms = "$&qm"
    setplot const
    if abs($qms - $qlos) < h
      set lo = "$mid"
    else
      set hi = "$mid"
    end
  end
  let eoc = ($lo + $hi)/2*1e12
  echo e_off_ps_seed{seed} = $&eoc
end
"""


def replay_deck(stage, dsh_s, shift0_s, fref, sigma_2fin, seeds, root=ROOT):
    """The replay deck's text for one stage, with seeds 0..seeds in its control block."""
    import ring  # noqa: E402  (the project's mismatch copy of a deck)
    bbpd = (Path(root) / "ip" / "bbpd.sp").read_text()
    text = REPLAY.format(stage=stage, root=root, bbpd=bbpd, dsh=f"{dsh_s:.6e}", half=f"{0.5 / fref - 18e-12:.6e}",
                         period=f"{1 / fref:.6e}", seeds="{seeds}")
    text, sigmas = ring.mismatch_deck(text, sigma_2fin, only=r"^xbbt[._]")
    hit = [k for k, s in enumerate(sigmas) if s > 0]
    if not hit:
        raise StageError("the mismatch copy found no device of xbbt")
    blocks = []
    for seed in range(seeds + 1):
        vals = np.random.default_rng(seed).normal(0.0, sigmas) if seed else np.zeros(len(sigmas))
        alter = "\n".join(f"alterparam mc{k} = {vals[k]:.6e}" for k in hit)
        ends = "".join(f"alterparam tsh = {shift0_s + sign * 25e-12:.6e}\nreset\ntran 1p 0.8n\n"
                       f"meas tran q{end} find v(qt) at=0.75n\nset q{end}s = \"$&q{end}\"\nsetplot const\n"
                       for end, sign in (("lo", -1), ("hi", 1)))
        blocks.append(BISECT.format(seed=seed, alter=alter, ends=ends, shift0=f"{shift0_s:.6e}"))
    return text.replace("{seeds}", "\n".join(blocks)), len(hit)


def run(argv, cwd, env, log):
    with open(log, "w") as fh:
        done = subprocess.run(argv, cwd=cwd, env=env, stdout=fh, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if re.search(r"(?i)timestep too small|aborted|^\s*error\b|fatal", ln)]
    if done.returncode or bad:
        raise StageError(f"{' '.join(map(str, argv))} failed (exit {done.returncode}"
                         f"{'; ' + bad[0].strip() if bad else ''}); see {log}")
    return text


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("corner", nargs="?", default="tt")
    ap.add_argument("--stage", type=int, default=3, help="the candidate stage (1, 2 or 3)")
    ap.add_argument("--seeds", type=int, default=16)
    args = ap.parse_args(argv[1:])
    if args.stage not in (1, 2, 3) or args.seeds < 2:
        raise StageError("the candidate is stage 1, 2 or 3, and at least 2 seeds are needed")
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    corner = {c["name"]: c for c in limits["corner"]}.get(args.corner)
    if corner is None:
        raise StageError(f"no corner {args.corner!r} in the specification's limits")
    sigma_2fin = float(corner["params"]["vt_sigma_2fin"])
    block = ROOT / "build" / "blocks" / "bbpd_stage" / args.corner
    env = dict(os.environ)
    text = run(["nice", "-n", "5", "bash", str(ROOT / "benches" / "run_block.sh"), "bbpd_stage", args.corner],
               ROOT, env, ROOT / "build" / f"bbpd_stage_{args.corner}_block.log")
    figs = figures(text)
    if "check = ok" not in text:
        raise StageError(f"the block deck's check failed: see {block}/run.log")
    print("\n".join(ln for ln in text.splitlines() if FIGURE.match(ln.strip())
                    and not ln.startswith("e_k") and ln.split("=")[0].strip() in figs), flush=True)
    trec, fref_null = need(figs, ["replay_ref_edge_s", "fref_null_mhz"])
    fref_null *= 1e6
    # stage 0's crossing inside the pulse (the one that the detector reads at the null), the
    # candidate's crossing nearest it
    x0 = nearest_crossing(figs, 0, need(figs, ["clk_minus_pulse_centre_ps"])[0])
    xk = nearest_crossing(figs, args.stage, x0)
    dsh = (x0 - xk) * 1e-12
    print(f"stage = 0\ncandidate_stage = {args.stage}\nx0_ps = {x0:.3f}\nxk_ps = {xk:.3f}\n"
          f"dsh_ps = {dsh * 1e12:.3f}", flush=True)
    folder = ROOT / "build" / "bbpd_stage" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.sp", ".spiceinit"):
        (folder / name).write_text((block / name).read_text())
    t, (p0, n0, pk, nk, p2, n2) = columns(block / "wave8.txt", [0, 1, 2 * args.stage, 2 * args.stage + 1, 4, 5], 9)
    # each replay source file holds only its own columns (time first)
    np.savetxt(folder / "wave02.txt", np.column_stack([t, p0, n0, p2, n2]), fmt="%.9e")
    shift0 = 0.3e-9 - trec
    out = {}
    for stage, (pa, na, d) in ((0, (p0, n0, 0.0)), (args.stage, (pk, nk, dsh))):
        np.savetxt(folder / "wave_t.txt", np.column_stack([t, pa, na]), fmt="%.9e")
        deck, ndev = replay_deck(stage, d, shift0, fref_null, sigma_2fin, args.seeds)
        (folder / f"replay_s{stage}.sp").write_text(deck)
        log = run(["nice", "-n", "5", "ngspice", "-b", f"replay_s{stage}.sp"], folder,
                  env | {"SPICE_USERINIT_DIR": str(folder)}, folder / f"replay_s{stage}.log")
        found = flips(log, args.seeds)
        sig, mean, lo, hi = offset_stats(found)
        out[stage] = sig
        print(f"mismatched_devices_s{stage} = {ndev}\ne_off_ps_nominal_s{stage} = {found[0]:.3f}", flush=True)
        for s in range(1, args.seeds + 1):
            print(f"e_off_ps_s{stage}_seed{s} = {found[s]:.3f}")
        print(f"offset_sigma_ps_s{stage} = {sig:.3f}\noffset_mean_ps_s{stage} = {mean:.3f}\n"
              f"offset_min_ps_s{stage} = {lo:.3f}\noffset_max_ps_s{stage} = {hi:.3f}", flush=True)
    print(f"seeds = {args.seeds}\n{cpu_cost.cost_line()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (StageError, OSError, KeyError) as err:
        print(f"bbpd_stage: failed: {err}", file=sys.stderr)
        print(f"bbpd_stage: {cpu_cost.cost_line()}", file=sys.stderr)
        sys.exit(1)
