"""The standby-enable candidate's deck rewriting and figure reading (benches/standby_candidate.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import standby_candidate as sc  # noqa: E402

SUPPLY = ".subckt d2s_supply en vdd vddb vss params: wmult=1\n.ends d2s_supply\n"
MACRO = """* a macro
.subckt ilcm_analog vdd vss a b
+ c params: wmult=1
xring a b vdd vss ring_osc wmult={wmult}
xoi a b o1 vdd vss d2s_buf wmult={wmult}
xoib b a o2 vdd vss d2s_buf wmult={wmult}
xoq a b o3 vdd vss d2s_buf wmult={wmult}
xoqb b a o4 vdd vss d2s_buf wmult={wmult}
xod1a a b vdd vss d2s_dummy wmult={wmult}
xod1b b a vdd vss d2s_dummy wmult={wmult}
xod3a a b vdd vss d2s_dummy wmult={wmult}
xod3b b a vdd vss d2s_dummy wmult={wmult}
xdc0 o1 a h0 l0 vdd vss dcd wmult={wmult}
xdc1 o3 a h1 l1 vdd vss dcd wmult={wmult}
xdc2 o2 a h2 l2 vdd vss dcd wmult={wmult}
xdc3 o4 a h3 l3 vdd vss dcd wmult={wmult}
.ends ilcm_analog
.subckt and2_kit a b y vdd vss
xc vss vdd b a y AND2x2_ASAP7_75t_L
.ends and2_kit
"""


def test_macro_moves_every_buffer_and_nothing_else():
    out = sc.candidate_macro(MACRO, SUPPLY)
    lines = out.split("\n")
    assert "xoi a b o1 vddb vss d2s_buf wmult={wmult}" in lines
    assert "xod3b b a vddb vss d2s_dummy wmult={wmult}" in lines
    assert "xring a b vdd vss ring_osc wmult={wmult}" in lines           # the ring stays on vdd
    assert "xc vss vdd b a y AND2x2_ASAP7_75t_L" in lines                # outside ilcm_analog: untouched
    assert "xdc2 o2 a h2 l2 vddb vss dcd wmult={wmult}" in lines
    assert sum(ln.split()[-2:-1] in (["d2s_buf"], ["d2s_dummy"], ["dcd"]) and " vddb vss " in ln for ln in lines) == 12
    # the supply instance sits inside ilcm_analog, just before its .ends; the subcircuit follows
    k = lines.index(".ends ilcm_analog")
    assert lines[k - 1] == sc.SUPPLY_LINE
    assert out.rstrip().endswith(".ends d2s_supply")


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("xod3b b a vdd vss d2s_dummy wmult={wmult}\n", ""),       # a dummy missing
    lambda t: t.replace("xdc3 o4 a h3 l3 vdd vss dcd wmult={wmult}\n", ""),       # a dcd missing
    lambda t: t.replace("xoq a b o3 vdd vss d2s_buf", "xoq a b o3 vss vss d2s_buf"),  # no vdd pin
    lambda t: t.replace("xoq a b o3 vdd", "xoq vdd b o3 vdd"),                      # two vdd pins
    lambda t: t.replace("o1", "vddb"),                                              # vddb already a node
    lambda t: t.replace(".subckt ilcm_analog", ".subckt other"),                    # no macro
])
def test_macro_fails_on_a_changed_macro(edit):
    with pytest.raises(sc.CandidateError):
        sc.candidate_macro(edit(MACRO), SUPPLY)


def test_macro_fails_without_the_supply_block():
    with pytest.raises(sc.CandidateError):
        sc.candidate_macro(MACRO, "* nothing\n")


DECK = """.include header.sp
.include ip/d2s_buf.sp
vdd vdd 0 {vdd}
vddb_a vddb_a 0 {vdd}
X_a inp inn out_a vddb_a 0 d2s_buf
vddb_b vddb_b 0 {vdd}
X_b inp inn out_b vddb_b 0 d2s_buf
.control
tran 1p 12n
ac lin 3 3.2g 4.8g
.endc
"""


def test_block_deck_feeds_every_buffer_from_the_header():
    out = sc.candidate_block_deck(DECK).split("\n")
    assert "vddb_a vddb_a vbh 0" in out and "vddb_b vddb_b vbh 0" in out
    assert "vdd vdd 0 {vdd}" in out                                      # the deck's own supply stays
    assert "xbsup ven vhin vbh 0 d2s_supply" in out and "vhs vdd vhin 0" in out
    assert out.index("echo hdr_drop_mv = $&hdr_drop_mv") < out.index("ac lin 3 3.2g 4.8g")


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("vddb_b vddb_b 0 {vdd}", "vddb_b vddb_b 0 0.7"),       # one supply not turned
    lambda t: t.replace(".include ip/d2s_buf.sp", ".include ip/other.sp"),
    lambda t: t.replace("ac lin", "* ac lin"),
    lambda t: t.replace("X_a inp inn out_a vddb_a 0 d2s_buf\n", "").replace("X_b inp inn out_b vddb_b 0 d2s_buf\n", ""),
])
def test_block_deck_fails_on_a_changed_deck(edit):
    with pytest.raises(sc.CandidateError):
        sc.candidate_block_deck(edit(DECK))


def test_block_deck_of_the_project_turns_all_nine():
    text = (ROOT / "benches" / "blocks" / "d2s_buf.sp").read_text()
    out = sc.candidate_block_deck(text)
    assert out.count(" vbh 0\n") == 9


def test_figures_read_and_fail():
    log = "n40_duty = 50.25\n  hdr_drop_mv = 4.5e+00\nnoise\n"
    f = sc.figures(log, ["n40_duty", "hdr_drop_mv"])
    assert f["n40_duty"] == pytest.approx(50.25, abs=1e-9)
    assert f["hdr_drop_mv"] == pytest.approx(4.5, abs=1e-9)
    with pytest.raises(sc.CandidateError):
        sc.figures(log, ["n40_dly_r"])                                   # missing
    with pytest.raises(sc.CandidateError):
        sc.figures("x = abc\n", ["x"])                                   # garbled
    with pytest.raises(sc.CandidateError):
        sc.figures("x = 1\nx = 2\n", ["x"])                              # two values


def test_levels_deck_and_reading():
    deck = ".save i(vdda)\n.control\nop\necho POWER_OP_DONE\nprint i(vdda)\n.endc\n"
    out = sc.levels_deck(deck)
    assert out.startswith(".save " + " ".join(sc.LEVELS) + " i(vdda)")
    assert "echo POWER_OP_DONE\necho LEVELS\nprint v(clk_i)" in out
    log = "POWER_OP_DONE\nLEVELS\n" + "\n".join(
        f"{v[2:-1] + '#branch' if v.startswith('i(') else v} = {k * 1e-3}" for k, v in enumerate(sc.LEVELS))
    lv = sc.read_levels(log)
    assert lv["v(clk_i)"] == pytest.approx(0.0, abs=1e-12)
    assert lv["v(clk_q)"] == pytest.approx(1e-3, rel=1e-9, abs=0)
    assert lv["i(vddd)"] == pytest.approx((len(sc.LEVELS) - 1) * 1e-3, rel=1e-9, abs=0)
    with pytest.raises(sc.CandidateError):
        sc.read_levels(log.replace("v(clk_qb)", "v(other)"))             # one missing
    with pytest.raises(sc.CandidateError):
        sc.read_levels(log.replace("LEVELS", "X"))                      # no token
    with pytest.raises(sc.CandidateError):
        sc.read_levels(log.replace("v(clk_q) = 0.001", "v(clk_q) = nan?"))  # garbled
    with pytest.raises(sc.CandidateError):
        sc.levels_deck(deck.replace(".save", "* save"))


def test_generated_decks_hold_the_macro_load_and_print_every_figure():
    wake = sc.wake_deck().split("\n")
    assert sum(ln.endswith(" vb 0 d2s_buf") for ln in wake) == 4
    assert sum(ln.endswith(" vb 0 d2s_dummy") for ln in wake) == 4
    assert all(f"echo {k} = $&{k}" in wake for k in sc.WAKE_FIGS)
    ron = sc.ron_deck()
    assert "iload vb_on 0 0.00025" in ron and "xoff voff voff_vdd vb_off 0 d2s_supply" in ron
    assert all(f"echo {k} = $&{k}" in ron for k in ("ron_drop_mv", "ron_ohm", "off_vddb_mv", "off_i_na"))


def test_main_fails_on_an_unknown_mode_or_corner(capsys):
    assert sc.main(["nomode"]) == 1
    assert sc.main(["block", "--corner", "xx"]) == 1
    assert sc.main(["block", "--corner"]) == 1
    assert "FAILED" in capsys.readouterr().err
