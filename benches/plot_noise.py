#!/usr/bin/env python3
"""Plot the output phase noise by source from the model bench's JSON (benches/model.py writes
model.json in its run folder): each source's L(fm) at the output and their total, with the free
ring's L(fm) for reference. The curves are estimates from simulated sensitivities and device noise.

usage: python3 benches/plot_noise.py build/model_bench/tt/model.json docs/plots/phase_noise_by_source.png
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(src, dst):
    data = json.loads(Path(src).read_text())
    cur = data["curves"]
    fig = data["figures"]
    need = ("fm", "ring_free", "ring", "ref", "bb", "dac", "total")
    missing = [k for k in need if k not in cur]
    if missing:
        raise SystemExit(f"plot_noise: {src} lacks the curves {missing}")
    fm = np.array(cur["fm"])
    plt.figure(figsize=(6.4, 4.2), dpi=100)
    labels = {"ring_free": "free-running ring (before injection)", "ring": f"ring, injected ({fig['jitter_ring_ps']:.3f} ps)",
              "ref": f"reference x N^2 ({fig['jitter_ref_ps']:.3f} ps)", "bb": f"detector quantisation ({fig['jitter_bb_ps']:.3f} ps)",
              "dac": f"DAC quantisation ({fig['jitter_dac_ps']:.3f} ps)", "total": f"total ({fig['jitter_ps']:.3f} ps rms)"}
    styles = {"ring_free": ":", "total": "-"}
    for key in need[1:]:
        y = 10 * np.log10(np.maximum(np.array(cur[key]), 1e-30))
        plt.semilogx(fm, y, styles.get(key, "--"), lw=2.2 if key == "total" else 1.3, label=labels[key])
    plt.xlabel("offset from the carrier (Hz)")
    plt.ylabel("L(fm), SSB (dBc/Hz)")
    plt.title(f"Output phase noise by source, {data['corner']} (estimate: ISF x .noise, model)", fontsize=9)
    plt.ylim(-175, max(-60, float(np.max(10 * np.log10(np.array(cur['ring_free'])))) + 5))
    plt.grid(True, which="both", alpha=0.3)
    plt.legend(fontsize=7, loc="lower left")
    plt.tight_layout()
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    plt.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 benches/plot_noise.py MODEL_JSON OUT_PNG")
    main(sys.argv[1], sys.argv[2])
