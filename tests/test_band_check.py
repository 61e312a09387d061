"""Tests of benches/band_check.py's reading and judgement (no ngspice)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import band_check as bc  # noqa: E402

GOOD = """f_low_ghz = 1
f_b31_c0000_ghz = 4.00000
f_b31_c0512_ghz = 4.10000
f_b31_c1023_ghz = 4.40000
f_b32_c0000_ghz = 3.90000
f_b32_c1023_ghz = 4.30000
"""


def test_known_answer_and_order():
    steps = bc.order_steps(bc.read_table(GOOD))
    assert steps[0] == pytest.approx(2.5, rel=1e-6, abs=0) and steps[1023] == pytest.approx(100 * 0.1 / 4.4, rel=1e-6, abs=0)
    assert bc.judge(steps)
    # the two bands swapped (band 32 above band 31): caught at both codes
    swapped = GOOD.replace("f_b31_", "f_tmp_").replace("f_b32_", "f_b31_").replace("f_tmp_", "f_b32_")
    swapped = swapped.replace("f_b32_c0512_ghz", "f_b99_c0512_ghz")
    s2 = bc.order_steps(bc.read_table(swapped))
    assert s2[0] < 0 and s2[1023] < 0 and not bc.judge(s2)


def test_one_code_out_of_order_fails():
    text = GOOD.replace("f_b32_c1023_ghz = 4.30000", "f_b32_c1023_ghz = 4.39000")  # 0.23 % < 0.5 %
    assert not bc.judge(bc.order_steps(bc.read_table(text)))


@pytest.mark.parametrize("text", [
    GOOD.replace("f_b32_c1023_ghz = 4.30000\n", ""),                    # a pair missing
    GOOD + "f_b31_c0000_ghz = 4.00000\n",                               # printed twice
    GOOD.replace("f_b32_c0000_ghz = 3.90000", "f_b32_c0000_ghz = nan"),  # not a number
    GOOD.replace("f_b32_c0000_ghz = 3.90000", "f_b32_c0000_ghz = -3.9"),  # not a frequency
    "",
])
def test_garbled_input_fails(text):
    with pytest.raises(bc.CheckError):
        bc.read_table(text)
