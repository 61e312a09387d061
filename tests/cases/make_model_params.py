"""Write the hand-made model parameter files of the logic benches (tests/cases/model_params_*.txt).

Plausible values, not transistor results: 64 bands whose mid-code frequency follows a switched
capacitor bank, f_mid(k) = 1 / (a + b k), from 5.27 GHz (band 0) to 2.87 GHz (band 63); inside a
band the DAC moves the ring from -2.7 % (code 0) to +2.3 % (code 1023) of f_mid (a compressive
tail DAC), so the bands reach 2.8 to 5.4 GHz and adjacent bands overlap by far more than 10 %.
beta 0.5 both ways with a pull of at most 0.084 of an output period a pulse either way (the bound
that an Adler-form fit to the injected ring on transistors gave at tt: a hold range of 0.084 / 16 =
0.53 % of f), a detector offset of +6 ps with a 1.5 ps trim step, 1 ps rms of detector
noise, 100 ns of bias settling, duty cycles within 0.5 % of 50 %.
Run: python3 tests/cases/make_model_params.py   (rewrites the files beside it)
"""
from pathlib import Path

BASE = {
    "fref_hz": "250e6",
    "nb": "6",
    "nd": "10",
    "beta_early": "0.5",
    "beta_late": "0.5",
    "pull_max_early_ui": "0.084",
    "pull_max_late_ui": "0.084",
    "bb_offset_ps": "6.0",
    "trim_ps_per_lsb": "1.5",
    "bb_sigma_ps": "1.0",
    "bias_settle_ns": "100",
    "duty_pct_0": "50.4",
    "duty_pct_1": "49.6",
    "duty_pct_2": "50.2",
    "duty_pct_3": "49.8",
    "dcd_hi_pct": "55",
    "dcd_lo_pct": "45",
    "seed": "1",
}

# name: (changes, what the case is for)
VARIANTS = {
    "typ": ({}, "the typical reference, 250 MHz (4 GHz out)"),
    "fref200": ({"fref_hz": "200e6"}, "the bottom of the reference range (3.2 GHz out)"),
    "fref300": ({"fref_hz": "300e6"}, "the top of the reference range (4.8 GHz out)"),
    "fref_low": ({"fref_hz": "150e6"}, "a reference below the range: 2.4 GHz is out of reach"),
    "fref_high": ({"fref_hz": "350e6"}, "a reference above the range: 5.6 GHz is out of reach"),
    "duty_hi": ({"duty_pct_2": "57.0"}, "clk_ib's duty cycle above the 55 % threshold"),
    "offset_neg": ({"bb_offset_ps": "-7.0", "beta_early": "0.6", "beta_late": "0.4"},
                   "a detector null 7 ps early, and unequal pulls early and late"),
    "slip": ({"bb_offset_ps": "0.0"}, "the detector's null on the injection's (the slip cases force the drift)"),
    "hold_narrow": ({"pull_max_early_ui": "0.04", "pull_max_late_ui": "0.04"},
                    "a hold range of 0.25 % of f, narrower than the 1/256 that the frequency search certifies"),
    "lag": ({"beta_early": "0.18", "beta_late": "0.4", "bb_sigma_ps": "0.2"},
            "weak pulls, weaker on the early side, so that the phase follows the code 1 + (1 - beta) / beta "
            "cycles late, 2.5 cycles after a slew up and 4.6 after a slew down (with the synchroniser's 2: "
            "the transistor loop at tt turned about 5 and 7 cycles after the code passed the detector's "
            "null in acquisition's slews up and down), and a detector almost without noise, as in a transient"),
}


def band_lines():
    f0, f63 = 5.27e9, 2.87e9
    a = 1.0 / f0
    b = (1.0 / f63 - a) / 63.0
    out = []
    for k in range(64):
        mid = 1.0 / (a + b * k)
        out.append(f"f_b{k}_lo_hz {mid * (1 - 0.027):.6e}")
        out.append(f"f_b{k}_mid_hz {mid:.6e}")
        out.append(f"f_b{k}_hi_hz {mid * (1 + 0.023):.6e}")
    return out


def main():
    here = Path(__file__).resolve().parent
    for name, (changes, _why) in VARIANTS.items():
        vals = dict(BASE)
        vals.update(changes)
        lines = [f"{k} {v}" for k, v in vals.items()] + band_lines()
        (here / f"model_params_{name}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
