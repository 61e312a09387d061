#!/usr/bin/env python3
"""Plot a loop run: output phase against the reference, DAC code and supply power, per reference
cycle, from the run folder's loop.json (written by benches/loop.py from that run's waveforms), with
the lock window (green) and the reference's phase step (red) marked. The title names the corner and
the run's verdict, and says that the plot is generated, by this script, from which run (--run-name);
the PNG's text fields carry the run's name (Source), this script (Software) and the deck loop.json
names (Deck). The figure is a small PNG (7 x 5.5 in at 80 dpi).

Fails (exit 1, a line saying why) on a missing or garbled loop.json, one that lacks a key it draws,
and a run name that is empty, not one line of Latin-1, or too long for the title
(benches/plot_source.py); without --run-name it fails with its usage (exit 2).

usage: python3 benches/plot_lock.py RUN_FOLDER OUT.png --run-name "NAME"
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_source  # noqa: E402

SOFTWARE = "benches/plot_lock.py"
DPI = 80  # the PNG's (and plot_step's)
NEED = ("ref_ns", "phase_ui", "codes", "power_mw", "figures", "corner", "deck")


def read_trace(run, who="plot_lock"):
    """The run folder's loop.json; fails when there is none or it is not a JSON object."""
    path = Path(run) / "loop.json"
    return plot_source.read_json(path, who, "; run benches/loop.py first"), path


def save(fig, out, meta):
    """Write the figure as a small PNG (DPI, 80 dpi) with the text fields meta, making the folder."""
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI, metadata=meta)
    plt.close(fig)


def command(main, doc, software, who, argv=None):
    """usage: SCRIPT RUN_FOLDER OUT.png --run-name NAME; calls main(run, out, name)."""
    ap = plot_source.parser(doc, software)
    ap.add_argument("run", help="the loop run folder (its loop.json)")
    ap.add_argument("out", help="the PNG to write")
    args = ap.parse_args(argv)
    main(args.run, args.out, plot_source.check_name(args.run_name, who))


def figure(trace, path, name):
    """(the figure, its title's first line) of a loop.json; fails on a key it lacks."""
    for key in NEED:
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
    keys = [Patch(color="green", alpha=0.2, label="lock window")]
    if step is not None:
        keys.append(Line2D([], [], color="red", ls="--", lw=0.8, label="reference step"))
    ax[0].legend(handles=keys, fontsize=6, loc="upper right")
    f = trace["figures"]
    settled = f"settled in {f['settle_ns']:.0f} ns" if f.get("settle_ns") is not None else "not settled"
    head = (f"loop bench, {trace['corner']} corner, schematic (transistors): locked = {f['locked']}, "
            f"{settled}, {f['power_mw']:.2f} mW, spur {f['spur_dbc']:.1f} dBc")
    title = fig.suptitle(head + "\n" + plot_source.generated(SOFTWARE, name), fontsize=8)
    plot_source.fit(fig, title, "plot_lock", DPI)
    return fig, head


def main(run, out, name):
    trace, path = read_trace(run)
    fig, head = figure(trace, path, name)
    save(fig, out, plot_source.metadata(head, name, SOFTWARE, Deck=str(trace["deck"])))


def cli(argv=None):
    command(main, __doc__, SOFTWARE, "plot_lock", argv)


if __name__ == "__main__":
    cli()
