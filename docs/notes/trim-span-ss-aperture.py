"""Scratch: the StrongARM's null (aperture) against clk_bb's rise, one bbpd alone.
The recorded stage-3 outputs of a saved locked run drive the detector (crossed, as xbb3), shifted by s;
the clock is either the replay's recorded clk_bb waveform (its vdd/2 rise put on the recording's clk
rise) or an ideal linear edge (0..vdd in EDGE ps, centred there). Bisection over s for the flip;
t_ap = (stage-3 crossing - clk rise) + s_flip: where the crossing must sit after clk's rise."""
import json, sys, subprocess, shutil, pathlib, numpy as np
ROOT = pathlib.Path(__file__).resolve().parents[2]
SRC = pathlib.Path(sys.argv[-1])      # the bench's --out folder holding the saved runs
IP = ROOT / 'ip'
cond, mode = sys.argv[1], sys.argv[2]
STEP = sys.argv[3] if len(sys.argv) > 4 else "0.5p"
out = ROOT / 'build' / 'aperture' / (cond.replace("/", "_") + "_" + mode + "_" + STEP)
out.mkdir(parents=True, exist_ok=True)
src = SRC / cond
for f in ('header.sp', '.spiceinit'):
    shutil.copy(src / f, out / f)
meta = json.load(open(src / 'locked.json'))
lines = open(src / 'rec_full.txt').read().split('\n')
cols = lines[0].split(); a = np.loadtxt(lines[1:]); rec = {c: a[:, k] for k, c in enumerate(cols)}
t = rec['time']; clk = meta['clk_rise']
vdd = float([l for l in open(src / 'header.sp') if l.startswith('.param vdd=')][0].split('=')[1])
x = rec['p3'] - rec['n3']
idx = np.where(np.sign(x[:-1]) != np.sign(x[1:]))[0]
cr = np.array([t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i]) for i in idx])
sd = cr[np.argmin(abs(cr - clk))] - clk
if mode == 'rec':
    o = np.loadtxt(src / 'replay' / 'out.txt', skiprows=1)   # the condition's last replay: clk_bb in situ
    tc, vc = o[:, 0], o[:, 3]
    i = np.where((vc[:-1] < vdd / 2) & (vc[1:] >= vdd / 2))[0][0]
    t50 = tc[i] + (vdd / 2 - vc[i]) * (tc[i + 1] - tc[i]) / (vc[i + 1] - vc[i])
    m = (tc > t50 - 80e-12) & (tc < t50 + 150e-12)
    ck = [(0.0, vc[m][0])] + [(tt - t50 + clk, v) for tt, v in zip(tc[m], vc[m])]
else:
    e = float(mode[5:]) * 1e-12
    ck = [(0.0, 0.0), (clk - e / 2, 0.0), (clk + e / 2, vdd)]
ckpwl = ' '.join(f'{tt:.6e} {v:.6e}' for tt, v in ck)
t_read = clk + 0.2e-9; t_stop = t_read + 0.02e-9

def run(s):
    m = (t + s > 1e-12) & (t + s < t_stop + 5e-12)
    tp = t[m] + s
    def pwl(v): return ' '.join(f'{tt:.6e} {vv:.6e}' for tt, vv in zip(np.r_[0.0, tp], np.r_[v[m][0], v[m]]))
    deck = f"""* aperture scratch
.include header.sp
.include {IP}/bbpd.sp
Vdd vdd 0 {{vdd}}
Vck ck 0 pwl({ckpwl})
Vp p3 0 pwl({pwl(rec['p3'])})
Vn n3 0 pwl({pwl(rec['n3'])})
xbb ck n3 p3 q vdd 0 bbpd
.nodeset v(xbb.xp)={{vdd}} v(xbb.xn)={{vdd}}
.control
op
tran {STEP} {t_stop:.6e}
wrdata out.txt v(q)
quit
.endc
.end
"""
    (out / 'deck.sp').write_text(deck)
    r = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=out, capture_output=True, text=True)
    log = r.stdout + r.stderr
    if 'aborted' in log or 'too small' in log:
        raise SystemExit('aborted: ' + log[-500:])
    o = np.loadtxt(out / 'out.txt', skiprows=1)
    if o[-1, 0] < t_stop * 0.999:
        raise SystemExit('short run')
    v = float(np.interp(t_read, o[:, 0], o[:, 1]))
    if abs(v - vdd / 2) < 0.2 * vdd:
        raise SystemExit(f'undecided {v}')
    return v > vdd / 2

T0 = meta['t0']; lo, hi = -T0 / 4, T0 / 4
dlo, dhi = run(lo), run(hi)
if dlo == dhi:
    raise SystemExit('no flip')
while hi - lo > 0.1e-12:
    mid = (lo + hi) / 2
    if run(mid) == dlo: lo = mid
    else: hi = mid
s = (lo + hi) / 2
print(f"{cond} {mode} sd_ps {sd*1e12:+.2f} s_flip_ps {s*1e12:+.2f} t_ap_ps {(sd+s)*1e12:+.2f} "
      f"e_off64_bench {json.load(open(src/'result.json'))['e_off_ps_c64']:+.2f}")
