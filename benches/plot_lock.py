#!/usr/bin/env python3
"""Plot a loop run: output phase against the reference, DAC code and supply power, per reference
cycle, from the run folder's loop.json (written by benches/loop.py from that run's waveforms), with
the lock window and the reference's phase step marked. The title names the corner, the run and its
verdict; the figure is a small PNG (7 x 5.5 in at 80 dpi).

usage: python3 benches/plot_lock.py RUN_FOLDER OUT.png
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_trace(run, who="plot_lock"):
    """The run folder's loop.json; fails when there is none."""
    path = Path(run) / "loop.json"
    if not path.is_file():
        raise SystemExit(f"{who}: no {path}; run benches/loop.py first")
    return json.loads(path.read_text()), path


def save(fig, out):
    """Write the figure as a small PNG (80 dpi), making the folder."""
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)


def cli(main, doc):
    """usage: SCRIPT RUN_FOLDER OUT.png"""
    if len(sys.argv) != 3:
        raise SystemExit(doc)
    main(sys.argv[1], sys.argv[2])


def main(run, out):
    trace, path = read_trace(run)
    for key in ("ref_ns", "phase_ui", "codes", "power_mw", "figures", "corner", "deck"):
        if key not in trace:
            raise SystemExit(f"plot_lock: {path} holds no {key!r}")
    t = trace["ref_ns"]
    fig, ax = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    ax[0].plot(t, trace["phase_ui"], ".-", ms=3)
    ax[0].set_ylabel("phase error (UI)")
    ax[1].step(t, trace["codes"], where="post")
    ax[1].set_ylabel("DAC code")
    ax[2].plot(t[:-1], trace["power_mw"], ".-", ms=3)
    ax[2].set_ylabel("power (mW)")
    ax[2].set_xlabel("time (ns)")
    step = trace.get("step_index")
    for a in ax:
        a.axvspan(trace["window_start_ns"], trace["window_stop_ns"], color="green", alpha=0.08)
        if step is not None:
            a.axvline(t[step], color="red", ls="--", lw=0.8)
        a.grid(alpha=0.3)
    f = trace["figures"]
    settled = f"settled in {f['settle_ns']:.0f} ns" if f.get("settle_ns") is not None else "not settled"
    fig.suptitle(f"loop bench, {trace['corner']} corner, schematic (transistors), deck {trace['deck']}:\n"
                 f"locked = {f['locked']}, {settled}, {f['power_mw']:.2f} mW, spur {f['spur_dbc']:.1f} dBc; "
                 "green: lock window, red: reference step", fontsize=8)
    save(fig, out)


if __name__ == "__main__":
    cli(main, __doc__)
