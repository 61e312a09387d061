#!/usr/bin/env python3
"""Design probe (not a sign-off bench): the free-running ring's period against time after its
operating point, after band steps and after DAC steps, in one transient.

python3 benches/ring_settle_probe.py CORNER TEMP TAG STEP_PS T_STOP_NS BANDS CODES
  BANDS, CODES: JSON lists of [t_ns, value] (the first at 0), e.g. '[[0,31],[40,32]]' '[[0,0],[100,1023]]'
It builds the ring bench's deck (benches/ring.py deck_text: the ring, its taps' input networks and
its bias mirror, wmult 1) with the band and DAC pins as PWL levels (edges of ring.EDGE_PS) stepping
at the given times, runs one transient from the operating point at a fixed maximum step, and prints
for each stretch between two steps the period of its cycles 0, 1, 2, ... as a share of that
stretch's last 10 periods' mean (cycle 0 holds the step). Run folder build/ring/probe_CORNER_T_TAG
(git-ignored); the table also goes to probe.json there. One thread, no random element.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import header as hdr  # noqa: E402
import measure as m  # noqa: E402
import ring  # noqa: E402
from cpu_cost import cost_line  # noqa: E402

SHOW = (0, 1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100)


def main():
    corner, temp, tag = sys.argv[1], float(sys.argv[2]), sys.argv[3]
    step_ps, t_stop = float(sys.argv[4]), float(sys.argv[5]) * 1e-9
    bands, codes = json.loads(sys.argv[6]), json.loads(sys.argv[7])
    run = ROOT / "build" / "ring" / f"probe_{corner}_{temp:g}_{tag}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                    f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    env = os.environ | {"SPICE_USERINIT_DIR": str(run)}
    netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in ring.LEAVES)
    base = ring.deck_text(hdr.header(corner, temp), netlist, temp, 1.0, [], run)
    pins = list(zip([f"b{k}" for k in range(ring.NB - 1, -1, -1)],
                    ring.pwl_bits([t * 1e-9 for t, _ in bands], [v for _, v in bands], ring.NB)))
    pins += list(zip([f"d{k}" for k in range(ring.ND - 1, -1, -1)],
                     ring.pwl_bits([t * 1e-9 for t, _ in codes], [v for _, v in codes], ring.ND)))
    lines = []
    for ln in base.split("\n"):
        hit = [(n, pts) for n, pts in pins if ln == f"V{n} {n} 0 {{q{n}*vdd}}"]
        if hit:
            n, pts = hit[0]
            ln = f"V{n} {n} 0 pwl(" + " ".join(f"{t * 1e12:.3f}p {{{q}*vdd}}" for t, q in pts) + ")"
        lines.append(ln)
    head = "\n".join(lines).split("\n.control\n")[0]
    wave = run / "w.txt"
    deck = head + (f"\n.control\ntran {step_ps}p {t_stop * 1e12:.1f}p 0 {step_ps}p\nset wr_singlescale\nset wr_vecnames\n"
                   f"wrdata {wave} v(p0) v(n0)\nquit\n.endc\n.end\n")
    (run / "probe.sp").write_text(deck)
    with open(run / "probe.log", "w") as out:
        subprocess.run(["ngspice", "-b", "probe.sp"], cwd=run, env=env, stdout=out, stderr=subprocess.STDOUT)
    w = m.read_wrdata(wave)
    t, d = w["time"], w["v(p0)"] - w["v(n0)"]
    if t[-1] < t_stop * 0.999:
        raise SystemExit(f"probe: the run ended at {t[-1]:g} s")
    edges = m.crossings(t, d, 0.0, rising=True, hysteresis=0.1 * float(np.ptp(d[t > 1e-9])))
    events = sorted({t0 for t0, _ in bands} | {t0 for t0, _ in codes})
    table = []
    for a, b in zip(events, events[1:] + [t_stop * 1e9 + 1]):
        e = edges[(edges * 1e9 > a) & (edges * 1e9 <= b)]
        per = np.diff(np.concatenate([[edges[edges * 1e9 <= a][-1]] if np.any(edges * 1e9 <= a) else [], e]))
        ref = per[-10:].mean()
        dev = [float(100 * (p / ref - 1)) for p in per]
        table.append({"from_ns": a, "cycles": len(per), "final_period_ps": float(ref * 1e12), "dev_pct": dev})
        print(f"from {a:g} ns: {len(per)} cycles, last 10 periods {ref * 1e12:.3f} ps; cycle: period - last (%)")
        print("  " + "  ".join(f"{i}:{dev[i]:+.3f}" for i in SHOW if i < len(dev)))
    (run / "probe.json").write_text(json.dumps({"corner": corner, "temp": temp, "step_ps": step_ps, "bands": bands,
                                                "codes": codes, "stretches": table}, indent=1))
    print(cost_line())


if __name__ == "__main__":
    main()
