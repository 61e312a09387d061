#!/usr/bin/env python3
"""Design check of band_bank: the band code's order at its largest carry, 31 -> 32.

What it runs: the ring bench standalone (benches/ring.py, its own deck, taps' dummies and bias) at
tt and 25 C for bands 31 and 32 only (RING_BANDS=31,32: both bands at DAC codes 0 and 1023, band 32
at mid code), in build/ring/tt_25_bandcheck. The runs' lengths and steps come from the calibration
frequencies CAL_GHZ (RING_CAL_GHZ) instead of the bench's two calibration runs, and the two DAC-gain
runs are left out (RING_NO_KDAC=1): the check needs neither, and the sweep is then the same settled
sweep that a calibrated bench makes of these bands. About 2.1 to 2.6 minutes of one core (the settled
sweep's long settles after the operating point and the two DAC changes; about 0.5 with the earlier
sweep of one run a point).
Check: band code up = frequency down (docs/conventions.md), so at each DAC end f(band 32) lies below
f(band 31) by at least MIN_STEP_PCT of f(31). 32 is the code where bit 5 alone replaces bits 0 to 4
together, so a bit-5 capacitor that lost its weight (half its value, as bit 4's) turns the order
round there (band 32 then sits above band 31), while the bands either side of every other carry keep
theirs. The full sweep (the ring bench at every corner and temperature) judges the range rows; this
is the bank's own check, cheap enough to run on a planted fault. Exit 0 when it holds, 1 when not
(printing 'band_bank out of order at the bit-5 carry'), 2 when the run or its reading fails.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from cpu_cost import cost_line  # noqa: E402  (the check's own cost)
BANDS = (31, 32)
CODES = (0, 1023)
MIN_STEP_PCT = 0.5  # the design's band step is about 1.6 to 3.2 % at every corner
# Band 63's and band 0's code-0 frequencies (GHz) at tt 25 C: the ring bench's two calibration runs
# (python3 benches/band_check.py before this shortcut, commit 22e72c7, read from its ring_cal waves:
# 2.0846068 and 7.6175507 GHz). Only the runs' lengths and steps follow from them; a patched band_bank
# that moves these two bands (its MSB or every capacitor) shortens or lengthens each run by a few
# percent and leaves at least the sweep's three whole cycles in it, since the bands checked, 31 and 32,
# run near 3.4 to 3.8 GHz, well inside the estimate's span.
CAL_GHZ = (2.0846068082915788, 7.617550651733807)


class CheckError(RuntimeError):
    pass


def read_table(text, bands=BANDS, codes=CODES):
    """{(band, code): GHz} from the ring bench's f_bBB_cCCCC_ghz lines; fails unless every pair is
    there once with a finite, positive value."""
    table = {}
    for b, c, v in re.findall(r"(?m)^f_b(\d+)_c(\d+)_ghz = (\S+)\s*$", text):
        key = (int(b), int(c))
        if key in table:
            raise CheckError(f"band {key[0]} code {key[1]} printed twice")
        table[key] = float(v)
    missing = [(b, c) for b in bands for c in codes if (b, c) not in table]
    if missing:
        raise CheckError(f"no frequency for (band, code) {missing}")
    bad = {k: table[k] for k in table if not (math.isfinite(table[k]) and table[k] > 0)}
    if bad:
        raise CheckError(f"not a frequency: {bad}")
    return table


def order_steps(table, lo=BANDS[0], hi=BANDS[1], codes=CODES):
    """100 (f(lo) - f(hi)) / f(lo) at each code: positive when the higher band is slower."""
    return {c: 100 * (table[(lo, c)] - table[(hi, c)]) / table[(lo, c)] for c in codes}


def judge(steps, min_step=MIN_STEP_PCT):
    return all(s >= min_step for s in steps.values())


def main():
    env = os.environ | {"RING_BANDS": ",".join(str(b) for b in BANDS), "RING_TAG": "_bandcheck",
                        "RING_CAL_GHZ": ",".join(repr(f) for f in CAL_GHZ), "RING_NO_KDAC": "1"}
    env.pop("SIGNOFF_DIR", None)
    out = subprocess.run([sys.executable, str(HERE / "ring.py"), "tt", "25"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    if out.returncode:
        raise CheckError(f"the ring bench failed (exit {out.returncode}): {out.stderr[-400:]}")
    steps = order_steps(read_table(out.stdout))
    for c, s in steps.items():
        print(f"step_31_32_c{c:04d}_pct = {s:.3f}")
    print(cost_line())
    if not judge(steps):
        print(f"band_bank out of order at the bit-5 carry: f(31) - f(32) = "
              f"{', '.join(f'{s:.2f} %' for s in steps.values())} of f(31) (at least {MIN_STEP_PCT} % needed)")
        return 1
    print("band_bank in order at the bit-5 carry")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"band check failed: {error}", file=sys.stderr)
        sys.exit(2)
