#!/usr/bin/env python3
"""Plot a loop run: output phase against the reference, DAC code and supply power, per reference
cycle, from the run folder's loop.json (written by benches/loop.py from that run's waveforms).

usage: python3 benches/plot_lock.py RUN_FOLDER OUT.png
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(run, out):
    path = Path(run) / "loop.json"
    if not path.is_file():
        raise SystemExit(f"plot_lock: no {path}; run benches/loop.py first")
    trace = json.loads(path.read_text())
    t = trace["ref_ns"]
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].plot(t, trace["phase_ui"], ".-", ms=3)
    ax[0].set_ylabel("phase error (UI)")
    ax[1].step(t, trace["codes"], where="post")
    ax[1].set_ylabel("DAC code")
    ax[2].plot(t[:-1], trace["power_mw"], ".-", ms=3)
    ax[2].set_ylabel("power (mW)")
    ax[2].set_xlabel("time (ns)")
    for a in ax:
        a.axvline(trace["window_start_ns"], color="grey", ls="--", lw=0.8)
        a.grid(alpha=0.3)
    f = trace["figures"]
    settled = f"settled in {f['settle_ns']:.0f} ns" if f.get("settle_ns") is not None else "not settled"
    fig.suptitle(f"closed loop on transistors (schematic), locked = {f['locked']}, {settled}, "
                 f"{f['power_mw']:.2f} mW; dashed: lock window", fontsize=9)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
