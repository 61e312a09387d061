#!/usr/bin/env python3
"""Plot the output phase noise by source from the model bench's JSON (benches/model.py writes
model.json in its run folder: build/model_bench/CORNER standalone, spec/model/CORNER in a sign-off
run): each source's L(fm) at the output and their total, with the free ring's L(fm) for reference.
The curves are estimates from simulated sensitivities and device noise. The title names the corner
and says that the plot is generated, by this script, from which run (--run-name); the PNG's text
fields carry the run's name (Source) and this script (Software).

Fails (exit 1, a line saying why) on a missing or garbled model.json, one that lacks a curve or a
figure it draws, and a run name that is empty, not one line of Latin-1, or too long for the title
(benches/plot_source.py); without --run-name it fails with its usage (exit 2).

usage: python3 benches/plot_noise.py build/model_bench/tt/model.json docs/plots/phase_noise_by_source.png --run-name "NAME"
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_source  # noqa: E402

SOFTWARE = "benches/plot_noise.py"
NEED = ("fm", "ring_free", "ring", "ref", "bb", "dac", "total")
DPI = 100  # the PNG's
FIGURES = ("jitter_ring_ps", "jitter_ref_ps", "jitter_bb_ps", "jitter_dac_ps", "jitter_ps")


def read(src):
    """model.json's data; fails when there is none, it is not JSON, or it lacks what is drawn."""
    data = plot_source.read_json(src, "plot_noise", "; run benches/model.py first")
    if not all(isinstance(data.get(k), dict) for k in ("curves", "figures")):
        raise SystemExit(f"plot_noise: {src} holds no curves and figures")
    missing = [k for k in NEED if k not in data["curves"]]
    if missing:
        raise SystemExit(f"plot_noise: {src} lacks the curves {missing}")
    missing = [k for k in FIGURES if k not in data["figures"]] + ([] if "corner" in data else ["corner"])
    if missing:
        raise SystemExit(f"plot_noise: {src} lacks {missing}")
    return data


def figure(data, name):
    """(the figure, its title's first line) of model.json's data."""
    cur = data["curves"]
    figs = data["figures"]
    fm = np.array(cur["fm"])
    fig = plt.figure(figsize=(6.4, 4.2), dpi=DPI)
    labels = {"ring_free": "free-running ring (before injection)", "ring": f"ring, injected ({figs['jitter_ring_ps']:.3f} ps)",
              "ref": f"reference x N^2 ({figs['jitter_ref_ps']:.3f} ps)", "bb": f"detector quantisation ({figs['jitter_bb_ps']:.3f} ps)",
              "dac": f"DAC quantisation ({figs['jitter_dac_ps']:.3f} ps)", "total": f"total ({figs['jitter_ps']:.3f} ps rms)"}
    styles = {"ring_free": ":", "total": "-"}
    for key in NEED[1:]:
        y = 10 * np.log10(np.maximum(np.array(cur[key]), 1e-30))
        plt.semilogx(fm, y, styles.get(key, "--"), lw=2.2 if key == "total" else 1.3, label=labels[key])
    plt.xlabel("offset from the carrier (Hz)")
    plt.ylabel("L(fm), SSB (dBc/Hz)")
    head = f"Output phase noise by source, {data['corner']} (estimate: ISF x .noise, model)"
    title = fig.suptitle(head + "\n" + plot_source.generated(SOFTWARE, name), fontsize=9)
    plt.ylim(-175, max(-60, float(np.max(10 * np.log10(np.array(cur['ring_free'])))) + 5))
    plt.grid(True, which="both", alpha=0.3)
    plt.legend(fontsize=7, loc="lower left")
    plot_source.fit(fig, title, "plot_noise", DPI)
    plt.tight_layout()
    return fig, head


def main(src, dst, name):
    fig, head = figure(read(src), name)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(dst, dpi=DPI, metadata=plot_source.metadata(head, name, SOFTWARE))
    plt.close(fig)


def cli(argv=None):
    ap = plot_source.parser(__doc__, SOFTWARE)
    ap.add_argument("model_json", help="the model bench's model.json (RUN/model.json)")
    ap.add_argument("out", help="the PNG to write")
    args = ap.parse_args(argv)
    main(args.model_json, args.out, plot_source.check_name(args.run_name, "plot_noise"))


if __name__ == "__main__":
    cli()
