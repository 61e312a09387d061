#!/usr/bin/env python3
"""Plot every band's tuning curve (frequency against DAC code) from the ring bench's JSON output.

usage: python3 benches/plot_tuning.py [OUT.png] [RUN_DIR ...]   (ring or wire2x run folders)
Default: docs/plots/tuning_curves.png from build/ring/{tt,ss,ff}_{-20,105}/ring.json (the six
corner and temperature ends that the range rows judge). Fails when a file is missing or holds no
table. The shaded stripe is the specification's range, 3.2 to 4.8 GHz. A run with every wire load
doubled (its ring.json says wmult 2: bench wire2x) is drawn dashed beside the 1x run of its end.
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
TEMPS = (-20, 105)


def load(path):
    data = json.loads(Path(path).read_text())
    table = data.get("table_ghz")
    if not table:
        raise SystemExit(f"plot_tuning: {path} holds no band table")
    return data


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "docs" / "plots" / "tuning_curves.png"
    dirs = [Path(d) for d in sys.argv[2:]] or [ROOT / "build" / "ring" / f"{c}_{t}" for c in CORNERS for t in TEMPS]
    # a ring bench run folder holds ring.json, a wire2x one wire2x.json (same table and figures)
    runs = [load(d / "ring.json" if (d / "ring.json").exists() or not (d / "wire2x.json").exists() else d / "wire2x.json")
            for d in dirs]
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.4), sharey=True)
    colours = {-20: "tab:blue", 25: "tab:green", 105: "tab:red"}
    for ax, corner in zip(axes, CORNERS):
        ax.axhspan(3.2, 4.8, color="0.9", zorder=0)
        for data in runs:
            if data["corner"] != corner:
                continue
            colour = colours.get(int(data["temp"]), "k")
            wmult = float(data.get("wmult", 1))
            style = "-" if wmult == 1 else "--"
            for b, row in data["table_ghz"].items():
                codes = sorted(int(c) for c in row)
                ax.plot(codes, [row[str(c)] for c in codes], color=colour, lw=0.5, ls=style)
            fig_ = data["figures"]
            if "f_low_ghz" in fig_:
                label = (f"{data['temp']:g} C{'' if wmult == 1 else f', {wmult:g}x wire'}: "
                         f"{fig_['f_low_ghz']:.2f}-{fig_['f_high_ghz']:.2f} GHz, overlap {fig_['overlap_pct']:.0f} %")
            else:
                bands = sorted(int(b) for b in data["table_ghz"])
                label = f"{data['temp']:g} C: bands {bands[0]}-{bands[-1]} only"
            ax.plot([], [], color=colour, ls=style, label=label)
        ax.set_title(f"{corner}", fontsize=9)
        ax.set_xlabel("DAC code", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6, loc="upper left")
        ax.grid(alpha=0.3, lw=0.4)
    axes[0].set_ylabel("free-running frequency (GHz)", fontsize=8)
    mults = sorted({float(d.get("wmult", 1)) for d in runs})
    views = " and ".join("1x wire load (bench ring)" if m == 1 else f"{m:g}x (bench wire2x, dashed)" for m in mults)
    fig.suptitle(f"Ring tuning curves, every band run (schematic; {views})", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
