#!/usr/bin/env python3
"""Plot every band's tuning curve (frequency against DAC code) from the ring bench's JSON output.

usage: python3 benches/plot_tuning.py [OUT.png] [RUN_DIR ...] --run-name "NAME"   (ring or wire2x run folders)
       python3 benches/plot_tuning.py OUT.png --run-name "NAME" --signoff-run build/signoff/ilcm
Default: docs/plots/tuning_curves.png from build/ring/{tt,ss,ff}_{-20,105}/ring.json (the six
corner and temperature ends that the range rows judge). --signoff-run RUN draws a sign-off run's
six ends instead, of both benches: RUN/spec/ring/CORNER_temp_T/ring.json and
RUN/spec/wire2x/CORNER_temp_T/wire2x.json for CORNER tt, ss, ff and T -20, 105 (the `at` runs, with
every band; the wire2x runs at a corner's own temperature, RUN/spec/wire2x/CORNER, sweep a few bands
only and are not drawn); each file's corner and temperature must be its folder's, its wire load 1x
(ring) or more (wire2x). The shaded stripe is the specification's range, 3.2 to 4.8 GHz. A run with
every wire load doubled (its JSON says wmult 2: bench wire2x) is drawn dashed beside the 1x run of
its end. The title says that the plot is generated, by this script, from which run (--run-name);
the PNG's text fields carry the run's name (Source) and this script (Software).

Fails (exit 1, a line saying why) when a file is missing, is not JSON or holds no table, when a
sign-off file is not of its folder's corner, temperature or wire load, and on a run name that is
empty, not one line of Latin-1, or too long for the title (benches/plot_source.py); without
--run-name it fails with its usage (exit 2), and with both RUN_DIRs and --signoff-run too.
"""
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_source  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOFTWARE = "benches/plot_tuning.py"
CORNERS = ("tt", "ss", "ff")
TEMPS = (-20, 105)
DPI = 90  # the PNG's
BENCHES = ("ring", "wire2x")  # a sign-off run's folders spec/BENCH/CORNER_temp_T/BENCH.json


def load(path):
    """A ring or wire2x JSON; fails when there is none, it is not JSON or holds no band table."""
    data = plot_source.read_json(path, "plot_tuning")
    table = data.get("table_ghz")
    if not table:
        raise SystemExit(f"plot_tuning: {path} holds no band table")
    return data


def folder_file(d):
    """A run folder's JSON: ring.json, or wire2x.json when it holds that and no ring.json."""
    d = Path(d)
    return d / "ring.json" if (d / "ring.json").exists() or not (d / "wire2x.json").exists() else d / "wire2x.json"


def signoff_files(run):
    """[(path, bench, corner, temp)] of a sign-off run's six ends of the ring and of wire2x."""
    return [(Path(run) / "spec" / bench / f"{c}_temp_{t}" / f"{bench}.json", bench, c, t)
            for bench in BENCHES for c in CORNERS for t in TEMPS]


def load_signoff(run):
    """The twelve JSONs of a sign-off run's ends; fails on a missing one and on one whose corner,
    temperature or wire load is not its folder's."""
    runs = []
    for path, bench, corner, temp in signoff_files(run):
        data = load(path)
        try:
            got_corner, got_temp, wmult = data["corner"], float(data["temp"]), float(data.get("wmult", 1))
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"plot_tuning: {path} holds no corner or temperature") from None
        if got_corner != corner or not math.isclose(got_temp, temp, abs_tol=1e-6):
            raise SystemExit(f"plot_tuning: {path} is of {got_corner} {got_temp:g} C, its folder of "
                             f"{corner} {temp} C")
        if (wmult == 1) != (bench == "ring"):
            raise SystemExit(f"plot_tuning: {path} has wire load {wmult:g}x: a {bench} run's is "
                             + ("1x" if bench == "ring" else "more than 1x"))
        runs.append(data)
    return runs


def figure(runs, name):
    """(the figure, its title's first line) of the runs' tables."""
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
    head = f"Ring tuning curves, every band run (schematic; {views})"
    title = fig.suptitle(head + "\n" + plot_source.generated(SOFTWARE, name), fontsize=9)
    plot_source.fit(fig, title, "plot_tuning", DPI)
    fig.tight_layout()
    return fig, head


def cli(argv=None):
    ap = plot_source.parser(__doc__, SOFTWARE)
    ap.add_argument("out", nargs="?", default=str(ROOT / "docs" / "plots" / "tuning_curves.png"),
                    help="the PNG to write (docs/plots/tuning_curves.png)")
    ap.add_argument("dirs", nargs="*", metavar="RUN_DIR",
                    help="ring or wire2x run folders (build/ring/{tt,ss,ff}_{-20,105})")
    ap.add_argument("--signoff-run", metavar="RUN",
                    help="a sign-off run folder (build/signoff/ilcm): its six ends of ring and wire2x")
    args = ap.parse_args(argv)
    if args.signoff_run and args.dirs:
        ap.error("give RUN_DIRs or --signoff-run, not both")
    name = plot_source.check_name(args.run_name, "plot_tuning")
    out = Path(args.out)
    if args.signoff_run:
        runs = load_signoff(args.signoff_run)
    else:
        dirs = [Path(d) for d in args.dirs] or [ROOT / "build" / "ring" / f"{c}_{t}" for c in CORNERS for t in TEMPS]
        # a ring bench run folder holds ring.json, a wire2x one wire2x.json (same table and figures)
        runs = [load(folder_file(d)) for d in dirs]
    fig, head = figure(runs, name)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI, metadata=plot_source.metadata(head, name, SOFTWARE))
    plt.close(fig)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    cli()
