#!/usr/bin/env python3
"""Design check of band_bank: the band code's order at its largest carry, 31 -> 32.

What it runs: four frequency runs of benches/blockmeas.py's free-running ring (ring_osc with its
taps' input networks, the ibias mirror, ideal band and DAC pins; the model bench's tuning deck) at
tt and 25 C, bands 31 and 32 at DAC codes 0 and 1023, each from the ring's steady start
(benches/ring_start.py: every stage output and band-bank node at its oscillating state, so the
bank's slow inner nodes do not creep) and read over 2 to 4.5 ns (blockmeas free_run), in
build/ring/tt_25_bandcheck. About 0.5 minutes of one core (the ring bench's settled sweep of the
same four points, which this check ran before: 2.1 to 2.6).
Check: band code up = frequency down (docs/conventions.md), so at each DAC end f(band 32) lies below
f(band 31) by at least MIN_STEP_PCT of f(31). 32 is the code where bit 5 alone replaces bits 0 to 4
together, so a bit-5 capacitor that lost its weight (half its value, as bit 4's) turns the order
round there (band 32 then sits above band 31), while the bands either side of every other carry keep
theirs. The full sweep (the ring bench at every corner and temperature) judges the range rows; this
is the bank's own check, cheap enough to run on a planted fault. Exit 0 when it holds, 1 when not
(printing 'band_bank out of order at the bit-5 carry'), 2 when a run or its reading fails.
"""
import math
import os
import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from cpu_cost import cost_line  # noqa: E402  (the check's own cost)
BANDS = (31, 32)
CODES = (0, 1023)
MIN_STEP_PCT = 0.5  # the design's band step is about 1.6 to 3.2 % at every corner
CORNER, TEMP = "tt", 25.0


class CheckError(RuntimeError):
    pass


def check_table(table, bands=BANDS, codes=CODES):
    """The table {(band, code): GHz} itself; fails unless every pair of bands x codes is there with
    a finite, positive value."""
    missing = [(b, c) for b in bands for c in codes if (b, c) not in table]
    if missing:
        raise CheckError(f"no frequency for (band, code) {missing}")
    bad = {k: v for k, v in table.items() if not (isinstance(v, float) and math.isfinite(v) and v > 0)}
    if bad:
        raise CheckError(f"not a frequency: {bad}")
    return table


def order_steps(table, lo=BANDS[0], hi=BANDS[1], codes=CODES):
    """100 (f(lo) - f(hi)) / f(lo) at each code: positive when the higher band is slower."""
    return {c: 100 * (table[(lo, c)] - table[(hi, c)]) / table[(lo, c)] for c in codes}


def judge(steps, min_step=MIN_STEP_PCT):
    return all(s >= min_step for s in steps.values())


def measure():
    """{(band, code): GHz} of the four runs (see the module's text), in the ring bench's standalone
    setup (ring.corner_setup: tt at its specification temperature, the leaves of ip/)."""
    import blockmeas as bm
    import kitcells
    import ring
    os.environ.pop("SIGNOFF_DIR", None)        # a fault's command: the standalone setup, not the sign-off's
    os.environ["RING_TAG"] = "_bandcheck"
    shutil.rmtree(ROOT / "build" / "ring" / f"{CORNER}_{TEMP:g}_bandcheck", ignore_errors=True)  # Decks keeps
    try:                                        # the levels it finds in the folder: start clean
        run, corner, temp, header, netlist, vdd, fref, env = ring.corner_setup()
        if (corner, temp) != (CORNER, TEMP):
            raise CheckError(f"the setup gave {corner} {temp:g} C, not {CORNER} {TEMP:g} C")
        kitcells.extract(bm.KIT, run / "kit_cells.sp")   # the kit cells the deck's bias and taps use
        dk = bm.Decks(run, header, netlist, vdd, fref)
        cost, table = bm.Cost(), {}
        for b in BANDS:
            for c in CODES:
                _, rise, _ = bm.free_run(dk, run, env, cost, b, c, f"f_b{b}_c{c}")
                table[(b, c)] = float(bm.frequency(rise, bm.FREQ_T0)) / 1e9
    except (bm.BenchError, bm.MeasureError, ring.BenchError, OSError, KeyError) as error:
        raise CheckError(f"a frequency run failed: {error}") from error
    return table


def main():
    table = check_table(measure())
    for (b, c), f in sorted(table.items()):
        print(f"f_b{b}_c{c:04d}_ghz = {f:.6f}")
    steps = order_steps(table)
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
