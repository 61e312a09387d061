#!/usr/bin/env python3
"""Plot the reference phase step of a loop run: the output phase against the reference, once a
reference cycle from the step on, on transistors (the loop bench's transient) and on the model (the
model's response read where the transistors' clk_i edge sits, benches/step_model.py), with the band
of 5 % of the step that both must settle into and the cycles the comparison covers. Both curves come
from the run folder's loop.json (written by benches/loop.py: "step" phase_ps and model_phase_ps, and
the figures step_error_pct, step_compare_cycles, step_settled_k_transistor, step_settled_k_model);
nothing is simulated here. The title names the corner and the figure, and says that the plot is
generated, by this script, from which run (--run-name); the legend's title says from which cycle
each curve has settled; the PNG's text fields carry the run's name (Source), this script (Software)
and the deck loop.json names (Deck). The PNG is small (7 x 4 in at 80 dpi). This script generates
docs/plots/step_tt.png (make lock-tt, make plots-from-signoff).

Fails (exit 1, a line saying why) on a missing or garbled loop.json, a run with no step or no model
response, responses of different lengths, and a run name that is empty, not one line of Latin-1, or
too long for the title (benches/plot_source.py); without --run-name it fails with its usage (exit 2).

usage: python3 benches/plot_step.py RUN_FOLDER OUT.png --run-name "NAME"
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_lock import DPI, command, read_trace, save  # noqa: E402
import plot_source  # noqa: E402
import step_model  # noqa: E402

SOFTWARE = "benches/plot_step.py"

SETTLE_FRAC = 0.05  # the band drawn: benches/step_model.py SETTLE_FRAC


def curves(trace):
    """(k, transistor ps, model ps, step ps, figures) from a loop.json; fails on a run with no step
    or no model response, or on responses of different lengths."""
    step = trace.get("step")
    if not isinstance(step, dict) or "phase_ps" not in step or "step_ps" not in step:
        raise SystemExit("plot_step: the run has no step response (loop.json \"step\")")
    if "model_phase_ps" not in step:
        raise SystemExit("plot_step: the run has no model response (the model's side of the step failed)")
    a, b = step["phase_ps"], step["model_phase_ps"]
    if len(a) != len(b) or len(a) < 2:
        raise SystemExit(f"plot_step: {len(a)} transistor and {len(b)} model values (equal, at least 2)")
    return list(range(len(a))), a, b, float(step["step_ps"]), trace.get("figures", {})


def figure(trace, name):
    """(the figure, its title's first line) of a loop.json; fails as curves() does."""
    k, a, b, s, f = curves(trace)
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.plot(k, a, "o-", ms=4, label="transistors (loop bench transient)")
    ax.plot(k, b, "s--", ms=4, label="model (read at the transistors' clk_i edge)")
    band = SETTLE_FRAC * abs(s)
    ax.axhspan(-band, band, color="green", alpha=0.12, label=f"within {100 * SETTLE_FRAC:g} % of the step")
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("reference cycle k after the step")
    ax.set_ylabel("output phase against the reference (ps)")
    ax.grid(alpha=0.3)
    err = f.get("step_error_pct")
    kt, km = f.get("step_settled_k_transistor"), f.get("step_settled_k_model")
    if kt is not None and km is not None:
        cover = f"settled (the bench's coverage) from\nk = {kt} (transistors), k = {km} (model)"
    else:  # a run from before the bench recorded it: read off the curves shown, 5 % of the step
        kt, km = (step_model.settled_from(x, s, tail=t) for x, t in ((a, step_model.SETTLE_TAIL), (b, 1)))
        cover = (f"within 5 % of the step from k = {'-' if kt is None else kt} (transistors),\n"
                 f"k = {'-' if km is None else km} (model), read off these curves")
    ax.legend(fontsize=7, loc="lower right", title=cover, title_fontsize=7)
    head = (f"reference step {s:.2f} ps, {trace.get('corner', '?')} corner, schematic and model "
            f"(locked = {f.get('locked', '?')}): step_error_pct = "
            f"{'none' if err is None else f'{err:.2f} %'} over k = 0 .. {len(k) - 1}")
    title = fig.suptitle(head + "\n" + plot_source.generated(SOFTWARE, name), fontsize=8)
    plot_source.fit(fig, title, "plot_step", DPI)
    return fig, head


def main(run, out, name):
    trace, _ = read_trace(run, "plot_step")
    fig, head = figure(trace, name)
    save(fig, out, plot_source.metadata(head, name, SOFTWARE, Deck=str(trace.get("deck", "?"))))


def cli(argv=None):
    command(main, __doc__, SOFTWARE, "plot_step", argv)


if __name__ == "__main__":
    cli()
