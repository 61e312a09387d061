"""The loop bench's presets against their documented derivation (benches/loop.py PRESET_BASIS and
preset_misses): each corner's trim at the injection block's null (or the trim's end), its start code
4 to 6 LSB from the steady free ring's 16 fref code, its first edge 0.25 to 0.35 of a period from
the measured lock delay on the larger basin's side, and max_cycles at least the lock's need."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

CORNERS = ["tt", "ss", "ff"]


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_has_a_basis_and_holds_it(corner):
    assert corner in loop.PRESET_BASIS, f"{corner}: no documented derivation of its preset"
    assert loop.preset_misses(corner) == []


def test_tt_known_answer():
    p, b = loop.PRESETS["tt"], loop.PRESET_BASIS["tt"]
    # trim 16 (trim_set: the product's reset value, off the injection block's null 9.257 for the
    # reason in the preset's comment), not the null's 9
    assert (p["band"], p["trim"], p["dac"]) == (26, 16, 508) and b["trim_set"] == 16
    assert loop.preset_misses("tt", p | {"trim": 9}, b)
    # 5 LSB below the code the closed loop held (the CI-style run of commit 20e4907, trim 16), 9.65
    # below the free ring's 16 fref code
    assert b["code_lock"] - p["dac"] == 5 and b["code_16fref"] - p["dac"] == pytest.approx(9.65, abs=1e-6)
    # the start aimed at lock point B (153.8 ps), whose clk_i edge lies half a period from the
    # reference pin's edge at the balance; A's (28.6 ps at 508) reaches the pin's edge at 515 to 516
    assert p["lock_delay_ps"] == pytest.approx(153.8, abs=1e-6) and p["start_ui"] == pytest.approx(0.26, abs=1e-9)
    assert p["max_cycles"] >= loop.lock_need_cycles() + b["acq_margin"]


BASIS = {"trim_null": 9.257, "trim_at_end": False, "code_16fref": 517.65, "lock_delay_ps": 25.56,
         "larger_basin": "late", "acq_margin": 15}
GOOD = {"band": 26, "dac": 512, "trim": 9, "lock_delay_ps": 25.56, "start_ui": 0.3, "max_cycles": 147}


def misses(**change):
    return loop.preset_misses("tt", GOOD | change, BASIS)


def test_a_good_preset_has_no_miss():
    assert misses() == []


@pytest.mark.parametrize("change", [
    {"trim": 10}, {"trim": 8},                      # the null rounds to 9, both sides
    {"dac": 514}, {"dac": 510}, {"dac": 524},       # 3.65 and 7.65 LSB below, 6.35 above
    {"start_ui": 0.2}, {"start_ui": 0.4},           # too near, too far
    {"start_ui": -0.3},                             # the smaller basin's side (sign swapped)
    {"lock_delay_ps": 26.56}, {"lock_delay_ps": 24.56},
    {"max_cycles": 146},                            # one below the need (132 + 15)
])
def test_each_miss_is_caught(change):
    assert misses(**change), change


def test_the_code_the_loop_held_overrides_the_16fref_code():
    held = BASIS | {"code_lock": 515}
    assert loop.preset_misses("tt", GOOD | {"dac": 510}, held) == []
    assert loop.preset_misses("tt", GOOD | {"dac": 521}, held) == []
    assert loop.preset_misses("tt", GOOD | {"dac": 512}, held)      # 3 LSB from 515, though 5.65 from 517.65
    assert loop.preset_misses("tt", GOOD | {"dac": 522}, held)      # 7 above 515


def test_start_code_above_the_16fref_code_holds_too():
    assert misses(dac=522) == [] and misses(dac=523) == []


def test_trim_beyond_its_range_takes_the_end_and_says_so():
    basis = BASIS | {"trim_null": 50.0, "trim_at_end": True}
    assert loop.preset_misses("tt", GOOD | {"trim": 31}, basis) == []
    assert loop.preset_misses("tt", GOOD | {"trim": 31}, BASIS | {"trim_null": 50.0})  # trim_at_end not said
    below = BASIS | {"trim_null": -12.0, "trim_at_end": True}
    assert loop.preset_misses("tt", GOOD | {"trim": 0}, below) == []
    assert loop.preset_misses("tt", GOOD | {"trim": 31}, below)


def test_a_missing_key_fails():
    bad = dict(GOOD)
    del bad["lock_delay_ps"]
    with pytest.raises(KeyError):
        loop.preset_misses("tt", bad, BASIS)
    basis = dict(BASIS)
    del basis["code_16fref"]
    with pytest.raises(KeyError):
        loop.preset_misses("tt", GOOD, basis)


def test_ss_and_ff_known_answers():
    ss, ff = loop.PRESETS["ss"], loop.PRESETS["ff"]
    # both nulls lie beyond the 5-bit trim: its ends, low at ss and high at ff
    assert (ss["trim"], ff["trim"]) == (0, 31)
    assert loop.PRESET_BASIS["ss"]["code_16fref"] - ss["dac"] == pytest.approx(5.54, abs=1e-6)
    assert loop.PRESET_BASIS["ff"]["code_lock"] - ff["dac"] == 5  # run ff_h2 held 558
    assert ss["lock_delay_ps"] == pytest.approx(70.4, abs=1e-6) and ff["lock_delay_ps"] == pytest.approx(278.2, abs=1e-6)
    # the logic's need of 132 plus each corner's margin: tt 145, ss 160, ff 140
    assert [loop.PRESETS[c]["max_cycles"] for c in ("tt", "ss", "ff")] == [145, 160, 140]
    assert all(loop.PRESETS[c]["max_cycles"] >= loop.lock_need_cycles() + loop.PRESET_BASIS[c]["acq_margin"]
               for c in loop.PRESETS)

