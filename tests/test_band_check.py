"""Tests of benches/band_check.py's table check and judgement (no ngspice)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import band_check as bc  # noqa: E402

GOOD = {(31, 0): 4.0, (31, 1023): 4.4, (32, 0): 3.9, (32, 1023): 4.3}


def test_known_answer_and_order():
    steps = bc.order_steps(bc.check_table(dict(GOOD)))
    assert steps[0] == pytest.approx(2.5, rel=1e-6, abs=0) and steps[1023] == pytest.approx(100 * 0.1 / 4.4, rel=1e-6, abs=0)
    assert bc.judge(steps)
    # the two bands swapped (band 32 above band 31): caught at both codes
    swapped = {(63 - b, c): f for (b, c), f in GOOD.items()}
    s2 = bc.order_steps(bc.check_table(swapped))
    assert s2[0] == pytest.approx(-100 * 0.1 / 3.9, rel=1e-6, abs=0) and s2[1023] < 0 and not bc.judge(s2)


def test_one_code_out_of_order_fails():
    table = dict(GOOD) | {(32, 1023): 4.39}      # 0.23 % < 0.5 %
    assert not bc.judge(bc.order_steps(bc.check_table(table)))
    # and the other code alone out of order
    assert not bc.judge(bc.order_steps(bc.check_table(dict(GOOD) | {(32, 0): 3.99})))


@pytest.mark.parametrize("table", [
    {k: v for k, v in GOOD.items() if k != (32, 1023)},   # a pair missing
    dict(GOOD) | {(32, 0): math.nan},                      # not a number
    dict(GOOD) | {(32, 0): -3.9},                          # not a frequency
    dict(GOOD) | {(32, 0): "3.9"},                         # a garbled reading
    {},
])
def test_garbled_input_fails(table):
    with pytest.raises(bc.CheckError):
        bc.check_table(table)
