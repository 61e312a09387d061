"""The detector-offset replay's measurement parts (benches/bbpd_stage.py): known answers, a swapped
order, missing and garbled inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bbpd_stage as bs  # noqa: E402


def test_figures_reads_numbers_and_skips_words():
    figs = bs.figures("band = 27\nx_a_ps_stage0 = -1.25e1\ncheck = ok\nnoise\n")
    assert figs == {"band": 27.0, "x_a_ps_stage0": -12.5}


def test_nearest_crossing_picks_either_order():
    figs = {"x_a_ps_stage3": -21.0, "x_b_ps_stage3": 104.0}
    assert bs.nearest_crossing(figs, 3, 10.0) == pytest.approx(-21.0, abs=0)
    figs = {"x_a_ps_stage1": -84.0, "x_b_ps_stage1": 41.0}
    assert bs.nearest_crossing(figs, 1, 10.0) == pytest.approx(41.0, abs=0)
    with pytest.raises(bs.StageError):
        bs.nearest_crossing({"x_a_ps_stage2": 1.0}, 2, 0.0)


def test_flips_and_offset_stats_known_answer():
    log = "e_off_ps_seed0 = 1.0\ne_off_ps_seed1 = 3.0\ne_off_ps_seed2 = -1.0\ne_off_ps_seed3 = 4.0\n"
    found = bs.flips(log, 3)
    assert found == {0: 1.0, 1: 3.0, 2: -1.0, 3: 4.0}
    sig, mean, lo, hi = bs.offset_stats(found)
    # offsets 2, -2, 3: mean 1, sample sigma sqrt(((1)^2 + (3)^2 + (2)^2) / 2) = sqrt(7)
    assert sig == pytest.approx(np.sqrt(7.0), rel=1e-12, abs=0)
    assert (mean, lo, hi) == (pytest.approx(1.0, abs=1e-12), -2.0, 3.0)


@pytest.mark.parametrize("log", ["e_off_ps_seed0 = 1\ne_off_ps_seed1 = 2\n",                  # seed 2 missing
                                 "e_off_ps_seed0 = 1\ne_off_ps_seed1 = 2\ne_off_ps_seed2 = x\n",  # garbled
                                 "e_off_ps_seed0 = 1\ne_off_ps_seed1 = 2\nno_flip_seed2 = q 0 at -25\n",
                                 "e_off_ps_seed0 = 1\ne_off_ps_seed1 = 2\ne_off_ps_seed1 = 2\ne_off_ps_seed2 = 3\n"])
def test_flips_fails_on_a_missing_garbled_or_failed_seed(log):
    with pytest.raises(bs.StageError):
        bs.flips(log, 2)


def test_columns_reads_singlescale_and_fails_on_garbled(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text(" time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
    t, (b,) = bs.columns(f, [1], 3)
    assert list(t) == [0.0, 1e-12] and list(b) == [2.0, 4.0]
    f.write_text("0 1 2\n1e-12 3\n")
    with pytest.raises(bs.StageError):
        bs.columns(f, [1], 3)
    f.write_text("0 1 2\n0 3 4\n")
    with pytest.raises(bs.StageError):
        bs.columns(f, [1], 3)
    f.write_text("0 1 2\nnan? 3 4\n")
    with pytest.raises(bs.StageError):
        bs.columns(f, [1], 3)


def test_replay_deck_mismatches_the_test_detector_only():
    deck, n = bs.replay_deck(3, -31e-12, 1e-9, 250e6, 0.015, 2)
    # every transistor of bbpd (its input network's five and its own twenty) and nothing else
    assert n == 25
    assert deck.count("* seed ") == 3 and "e_off_ps_seed2" in deck
    seed1 = deck.split("* seed 1")[1].split("* seed 2")[0]
    assert seed1.count("alterparam mc") == 25
    seed0 = deck.split("* seed 0")[1].split("* seed 1")[0]
    assert all(float(ln.split("=")[1]) == 0.0 for ln in seed0.splitlines() if ln.startswith("alterparam mc"))
    assert "dsh=-3.100000e-11" in deck
