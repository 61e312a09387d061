"""Scratch: the bench's replay (benches/inj_block.py, its own functions) at one code, with parts of the
deck taken out, bisected over the shift as the bench does. variant: full | no_bb1 | no_sw | ideal_clk"""
import sys, shutil, pathlib, re
ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / 'benches'))
import inj_block as ib
cond, variant, code = sys.argv[1], sys.argv[2], int(sys.argv[3])
src = pathlib.Path(sys.argv[-1]) / cond   # the bench's --out folder holding the saved runs
folder = ROOT / 'build' / 'ablate' / ('abl_' + cond.replace('/', '_') + '_' + variant + f'_{code}')
folder.mkdir(parents=True, exist_ok=True)
for f in ('header.sp', '.spiceinit', 'locked.json', 'rec_full.txt'):
    shutil.copy(src / f, folder / f)
prod = ib.product()
saved, rep = ib.load_locked(folder)
vdd = float(re.search(r"\.param vdd=(\S+)", (folder / 'header.sp').read_text())[1])
orig = ib.replay_deck
def deck(*a, **k):
    d = orig(*a, **k)
    if variant == 'no_bb1':
        d = '\n'.join(l for l in d.split('\n') if not l.startswith('xbb1 ') and 'xbb1.' not in l)
    if variant == 'no_sw':
        d = '\n'.join(l for l in d.split('\n') if not l.startswith('xsw '))
    return d
ib.replay_deck = deck
rec = rep['rec']; tc = rec['time']
cross = [ib.ps.crossings(tc, rec[f"p{s}"] - rec[f"n{s}"], 0.0, "both") for _, s, _ in prod.detectors]
k, dist = ib.pick_detector(cross, rec['clk_rise'], rep['t0'])
one = ib.replay_runner(prod, folder, vdd, rep, k)
place = {}
def decide(s):
    dec, p = one(code, s); place.setdefault('p', p); return dec
e, dlo, runs = ib.bisect_flip(decide, -rep['t0'] / 4, rep['t0'] / 4)
print(f"{cond} {variant} code {code} e_off_ps {e*1e12:+.2f} clk_place_ps {place['p']*1e12:+.2f} runs {runs}")
