"""Tests of benches/tail_dac_check.py's reading and judgement (no ngspice)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tail_dac_check as tc  # noqa: E402


def test_span_known_answers_both_signs():
    assert tc.span_pct(1e-3, 1.165e-3) == pytest.approx(16.5, rel=1e-6, abs=0)
    assert tc.span_pct(-1e-3, -1.165e-3) == pytest.approx(16.5, rel=1e-6, abs=0)  # the source's sign convention
    # the codes swapped: a negative span, outside the window
    assert tc.span_pct(1.165e-3, 1e-3) == pytest.approx(-14.16, abs=0.01)
    assert not tc.judge(tc.span_pct(1.165e-3, 1e-3))


def test_window_catches_twice_the_design_and_half():
    assert tc.judge(16.5)
    assert not tc.judge(2 * 16.5 + 4)  # the doubled sense device (37.7 % in the deck)
    assert not tc.judge(16.5 / 2)


@pytest.mark.parametrize("a,b", [(0.0, 1e-3), (1e-3, -1e-3), (math.nan, 1e-3), (1e-3, math.inf)])
def test_bad_currents_fail(a, b):
    with pytest.raises(tc.CheckError):
        tc.span_pct(a, b)


def test_read_currents():
    text = "i(vmeas) = -9.84981e-04\nstuff\ni(vmeas) = -1.147224e-03\nCHECK_DONE\n"
    assert tc.read_currents(text) == [pytest.approx(-9.84981e-04, rel=1e-6, abs=0), pytest.approx(-1.147224e-03, rel=1e-6, abs=0)]
    with pytest.raises(tc.CheckError):
        tc.read_currents("i(vmeas) = -9.8e-04\nCHECK_DONE\n")  # one value
    with pytest.raises(tc.CheckError):
        tc.read_currents("i(vmeas) = -9.8e-04\ni(vmeas) = -1.1e-03\n")  # no end marker
    with pytest.raises(tc.CheckError):
        tc.read_currents("i(vmeas) = nan\ni(vmeas) = -1.1e-03\nCHECK_DONE\n")
