"""Tests of the loop_seq bench's measurements (benches/measure.py seq_lock_verdict, benches/loop_seq.py
parse_trace and states_per_cycle) on runs with known answers: the window after the flag (not the
run's last cycles), the start at acquisition's first cycle, re-entries, a flag that drops, a state
that leaves LOCKED, a run too short for its window, and missing or garbled inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import loop_seq as ls  # noqa: E402
import measure as m  # noqa: E402

T_REF = 4e-9
T_OUT = T_REF / 16
ACQ, TRK, LOCKED, FREQ = 4, 5, 6, 11


def run_case(n=130, first_acq=10, flag=70, start_ui=0.3, code0=100, final=106, settle_at=40):
    """n cycles: FREQ before first_acq, ACQ to first_acq + 20, TRK to the flag, LOCKED from it (lock
    high from the flag). The phase starts start_ui off at first_acq and is settled from settle_at;
    the code goes from code0 to final by settle_at and dithers final / final + 1 after it."""
    d = np.full(n, 100e-12)
    d[first_acq:settle_at] += start_ui * T_OUT * np.linspace(1, 0, settle_at - first_acq)
    ref = np.arange(n + 1) * T_REF
    clk = np.concatenate([ref[k] + d[k] + np.arange(16) * T_OUT for k in range(n)] + [[ref[-1] + d[-1]]])
    codes = np.full(n + 1, final) + (np.arange(n + 1) % 2)
    codes[:first_acq] = 0  # before acquisition: not the start
    codes[first_acq:settle_at] = np.linspace(code0, final, settle_at - first_acq).round()
    states = np.full(n, FREQ)
    states[first_acq:first_acq + 20] = ACQ
    states[first_acq + 20:flag] = TRK
    states[flag:] = LOCKED
    lock = (np.arange(n) >= flag).astype(int)
    return ref, clk, codes, states, lock, d


def test_all_conditions_met_known_answer():
    ref, clk, codes, states, lock, _ = run_case()
    v = m.seq_lock_verdict(ref, clk, codes, states, lock)
    assert v["locked_seq"] == 1 and v["locked"] == 1 and v["held"] == 1
    assert v["acq_entries"] == 1 and v["first_acq"] == 10 and v["flag"] == 70
    assert v["dac_start"] == 100  # acquisition's first cycle, not the run's (code 0 there)
    assert v["start_phase_ui"] == pytest.approx(0.3, abs=1e-6)
    assert v["lock"]["window_first"] == 71 - 10  # the cycle after the flag's, counted from first_acq


def test_a_re_entry_fails_even_when_the_window_passes():
    ref, clk, codes, states, lock, _ = run_case()
    states[45:50] = ACQ  # back to acquisition once, before the flag
    v = m.seq_lock_verdict(ref, clk, codes, states, lock)
    assert v["acq_entries"] == 2 and v["locked"] == 1 and v["locked_seq"] == 0
    assert v["reason"] == "re-entered acquisition"


@pytest.mark.parametrize("where, held", [(71, 0), (102, 0), (103, 1)])
def test_the_flag_must_hold_from_its_cycle_to_the_windows_end(where, held):
    # flag in cycle 70, window 71 .. 102: a drop the cycle after the flag or in the window's last cycle
    # fails (the flag is still the first high, in 70), one after the window passes
    ref, clk, codes, states, lock, _ = run_case()
    lock[where] = 0
    v = m.seq_lock_verdict(ref, clk, codes, states, lock)
    assert v["flag"] == 70
    assert v["held"] == held and v["locked_seq"] == held


@pytest.mark.parametrize("where, held", [(85, 0), (103, 1)])
def test_the_state_must_stay_locked_over_the_window(where, held):
    ref, clk, codes, states, lock, _ = run_case()
    states[where] = TRK  # the lock pin high, the state not LOCKED
    v = m.seq_lock_verdict(ref, clk, codes, states, lock)
    assert v["held"] == held and v["locked_seq"] == held


@pytest.mark.parametrize("where, ok", [(102, 0), (103, 1)])
def test_the_window_is_the_32_cycles_after_the_flag_not_the_runs_last(where, ok):
    ref, clk, codes, states, lock, _ = run_case()
    clk = clk.copy()
    clk[16 * where:16 * (where + 1)] += 0.05 * T_OUT  # a phase excursion past 2 % in one cycle
    v = m.seq_lock_verdict(ref, clk, codes, states, lock)
    assert v["phase_ok"] == ok and v["locked_seq"] == ok


def test_settled_before_the_window_counts_from_the_flag():
    # the window starts at 71: settled from 67 at the latest (4 cycles before); an excursion in cycle
    # 66 passes, one in cycle 67 fails
    for where, ok in ((66, 1), (67, 0)):
        ref, clk, codes, states, lock, _ = run_case()
        codes = codes.copy()
        codes[where] += 5
        v = m.seq_lock_verdict(ref, clk, codes, states, lock)
        assert v["settled_before_window"] == ok and v["locked_seq"] == ok, where


@pytest.mark.parametrize("code0, ok", [(102, 1), (103, 0), (111, 1), (110, 0)])
def test_the_start_code_at_least_4_lsb_either_side(code0, ok):
    # the window's median is 106.5
    ref, clk, codes, states, lock, _ = run_case(code0=code0)
    codes[10:20] = code0
    v = m.seq_lock_verdict(ref, clk, codes, states, lock)
    assert v["start_dac_ok"] == ok and v["locked_seq"] == ok


@pytest.mark.parametrize("start_ui, ok", [(0.27, 1), (0.23, 0), (-0.27, 1), (-0.23, 0)])
def test_the_start_phase_a_quarter_period_either_sign(start_ui, ok):
    ref, clk, codes, states, lock, _ = run_case(start_ui=start_ui)
    v = m.seq_lock_verdict(ref, clk, codes, states, lock)
    assert v["start_phase_ok"] == ok and v["locked_seq"] == ok
    assert v["start_phase_ui"] == pytest.approx(start_ui, abs=1e-6)


def test_no_flag_no_acquisition_and_a_short_run_give_zero():
    ref, clk, codes, states, lock, _ = run_case()
    v = m.seq_lock_verdict(ref, clk, codes, states, np.zeros_like(lock))
    assert v["locked_seq"] == 0 and v["flag"] is None and v["reason"] == "no lock flag"
    v = m.seq_lock_verdict(ref, clk, codes, np.full_like(states, TRK), lock)
    assert v["locked_seq"] == 0 and v["acq_entries"] == 0
    ref, clk, codes, states, lock, _ = run_case(n=102)  # the window would end at edge 103
    v = m.seq_lock_verdict(ref, clk, codes, states, lock)
    assert v["locked_seq"] == 0 and "before the window's end" in v["reason"]
    ref, clk, codes, states, lock, _ = run_case(n=103)  # just long enough
    assert m.seq_lock_verdict(ref, clk, codes, states, lock)["locked_seq"] == 1


def test_garbled_inputs_fail():
    ref, clk, codes, states, lock, _ = run_case()
    with pytest.raises(m.MeasureError):
        m.seq_lock_verdict(ref, clk, codes, states[:50], lock)
    with pytest.raises(m.MeasureError):
        m.seq_lock_verdict(ref, clk, codes[:50], states, lock)
    bad = lock.copy()
    bad[80] = 2
    with pytest.raises(m.MeasureError):
        m.seq_lock_verdict(ref, clk, codes, states, bad)
    with pytest.raises(m.MeasureError):
        m.seq_lock_verdict(ref[:1], clk, codes, states, lock)


# ---------------------------------------------------------------- the logic's trace

LINES = """noise before
seq: cycle 0 t_ns 36.3330 state 0 lock 0 inj 0 dac 512
seq: cycle 1 t_ns 40.3330 state 1 lock 0 inj 0 dac 512
seq: cycle 2 t_ns 44.3330 state 4 lock 1 inj 1 dac 496
"""


def test_parse_trace_known_answer():
    rows = ls.parse_trace(LINES)
    t = lambda ns: pytest.approx(ns * 1e-9, rel=1e-9, abs=0)  # noqa: E731 (seconds: no default abs)
    assert rows == [(t(36.333), 0, 0, 0, 512), (t(40.333), 1, 0, 0, 512), (t(44.333), 4, 1, 1, 496)]


@pytest.mark.parametrize("text", [
    LINES + "seq: cycle 3 t_ns 48.3 state x lock 0 inj 0 dac 5\n",   # garbled
    LINES.replace("cycle 2", "cycle 3"),                               # a cycle missing
    LINES + "seq: cycle 2 t_ns 48.3 state 4 lock 1 inj 1 dac 496\n",  # a cycle twice
    "no trace at all\n",
])
def test_parse_trace_garbled_fails(text):
    with pytest.raises(m.MeasureError):
        ls.parse_trace(text)


def test_states_per_cycle_maps_a_line_to_the_cycle_that_ends_at_its_edge():
    ref = 0.3e-9 + np.arange(12) * T_REF
    rows = [(ref[9] + 40e-12, 0, 0, 0, 512), (ref[10] + 40e-12, 11, 0, 0, 508), (ref[11] + 45e-12, 4, 1, 1, 496)]
    states, locks = ls.states_per_cycle(rows, ref, T_REF, 11)
    assert list(states[8:11]) == [0, 11, 4] and list(locks[8:11]) == [0, 0, 1]
    assert np.all(states[:8] == -1)
    # a line for a cycle beyond the n measured (the run's last edges) is left out, not an error
    states, _ = ls.states_per_cycle(rows, ref, T_REF, 9)
    assert list(states[8:9]) == [0] and states.size == 9
    with pytest.raises(m.MeasureError):  # a line far from any edge
        ls.states_per_cycle([(ref[5] + 0.4 * T_REF, 4, 0, 0, 1)], ref, T_REF, 11)
    with pytest.raises(m.MeasureError):  # a line before the first edge
        ls.states_per_cycle([(ref[0] - 1e-12, 4, 0, 0, 1)], ref, T_REF, 11)


def test_parse_args():
    assert ls.parse_args(["tt", "--phase", "a"]) == ("tt", "a")
    assert ls.parse_args(["--phase", "b"]) == ("tt", "b")
    for bad in (["tt"], ["tt", "--phase"], ["tt", "--phase", "z"], ["nokit", "--phase", "a"], ["tt", "ss", "--phase", "a"]):
        with pytest.raises(ls.BenchError):
            ls.parse_args(bad)


# ---------------------------------------------------------------- the loop bench's runs of it

import loop  # noqa: E402


def test_seq_runs_wanted_only_at_tt_from_the_preset():
    signoff = {"SIGNOFF_DIR": "x"}
    assert loop.seq_runs_wanted("tt", None, signoff) == ["a", "b"]
    assert loop.seq_runs_wanted("tt", "far", signoff) == []
    assert loop.seq_runs_wanted("ss", None, signoff) == []
    assert loop.seq_runs_wanted("tt", None, {}) == []  # standalone: only when asked
    assert loop.seq_runs_wanted("tt", None, {"LOOP_WITH_SEQ": "1"}) == ["a", "b"]


class _Done:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


def test_finish_seq_runs_names_each_figure_by_its_phase(tmp_path, capsys):
    good = tmp_path / "a.log"
    good.write_text("seq: cycle 0 t_ns 1 state 0 lock 0 inj 0 dac 5\nlocked_seq = 1\nacq_entries = 3\n"
                    "phase_pp_pct = 0.75\nstate_sequence = OFF-BIAS\nreason = re-entered acquisition\n")
    bad = tmp_path / "b.log"
    bad.write_text("locked_seq = 1\nloop_seq bench failed: no trace\n")
    f = loop.finish_seq_runs([("a", _Done(0), good), ("b", _Done(1), bad)])
    assert f == {"seq_a_locked_seq": 1, "seq_a_acq_entries": 3, "seq_a_phase_pp_pct": 0.75}
    assert "side run seq_b failed (exit 1)" in capsys.readouterr().err
    # the start variants' figures come back with their own name as the prefix
    far = tmp_path / "far.log"
    far.write_text("locked = 0\ncounts_ok = 1\nloop: cycle 3 dac 477 phase_ps 50.0 settled 0 step 0\n")
    assert loop.finish_seq_runs([("far", _Done(0), far)], prefix="") == {"far_locked": 0, "far_counts_ok": 1}


def test_only_the_ff_preset_run_under_the_signoff_raises_its_priority():
    signoff = {"SIGNOFF_DIR": "/x"}
    assert loop.raised_run("ff", None, signoff) is True
    assert loop.raised_run("ff", None, {}) is False                 # standalone
    assert loop.raised_run("ff", "far", signoff) is False           # a start variant
    assert loop.raised_run("tt", None, signoff) is False
    assert loop.raised_run("ss", None, signoff) is False


def test_side_starts_only_under_the_signoff_at_tt_from_the_preset():
    signoff = {"SIGNOFF_DIR": "x"}
    assert loop.side_starts_wanted("tt", None, signoff) == ["early", "far"]
    assert loop.side_starts_wanted("tt", "far", signoff) == []   # a start variant starts none
    assert loop.side_starts_wanted("ss", None, signoff) == []
    assert loop.side_starts_wanted("tt", None, {}) == []          # standalone: make lock-start
    # every side start is one of the corner's start variants, and each row's figure is one it prints
    assert set(loop.SIDE_STARTS["tt"]) <= set(loop.START_VARIANTS["tt"])


def test_phases_start_a_quarter_period_late_of_their_lock_points():
    for phase in ("a", "b"):
        ui = ls.aimed_ui("tt", phase)
        assert loop.START_UI_RANGE[0] <= ui <= loop.START_UI_RANGE[1], (phase, ui)
    assert {ls.PHASE_BASIS["tt"][p]["lock_point"] for p in ("a", "b")} == {"A", "B"}  # one phase at each


def test_aimed_ui_known_answer_and_wrap():
    basis = {"tt": {"lock_b_ps": 132.15, "x": {"lock_point": "B", "ref_step_ps": 252.0, "start_delay_ps": 203.66},
                    "y": {"lock_point": "A", "ref_step_ps": 97.9, "start_delay_ps": 87.79},
                    "z": {"lock_point": "B", "ref_step_ps": 10.0, "start_delay_ps": 20.0}}}
    steps = {"tt": {k: {"ref_step_ps": basis["tt"][k]["ref_step_ps"]} for k in ("x", "y", "z")}}
    # 203.66 - 132.15 = 71.51 ps = +0.28604 periods late of B
    assert ls.aimed_ui("tt", "x", steps, basis) == pytest.approx(0.28604, rel=1e-4, abs=0)
    # lock point A 125 ps before B (7.15 ps): 87.79 - 7.15 = 80.64 ps = +0.32256
    assert ls.aimed_ui("tt", "y", steps, basis) == pytest.approx(0.32256, rel=1e-4, abs=0)
    # 20 - 132.15 = -112.15 ps = -0.4486 periods: early of B, not wrapped
    assert ls.aimed_ui("tt", "z", steps, basis) == pytest.approx(-0.4486, rel=1e-4, abs=0)
    # 240 ps: 107.85 = 0.4314 late of B; 260 ps: 127.85 = 0.5114, wrapped to -0.4886
    assert ls.aimed_ui("tt", "z", steps, {"tt": basis["tt"] | {"z": basis["tt"]["z"] | {"start_delay_ps": 240.0}}}) \
        == pytest.approx(0.4314, rel=1e-4, abs=0)
    assert ls.aimed_ui("tt", "z", steps, {"tt": basis["tt"] | {"z": basis["tt"]["z"] | {"start_delay_ps": 260.0}}}) \
        == pytest.approx(-0.4886, rel=1e-4, abs=0)
    # a step that is not the one the start was measured at fails
    with pytest.raises(ls.BenchError):
        ls.aimed_ui("tt", "x", {"tt": {"x": {"ref_step_ps": 222.9}}}, basis)


def test_ref_lines_switch_while_both_sources_are_high_and_refuse_a_large_step():
    lines = ls.ref_lines(250e6, 197.4)
    sel = next(line for line in lines if line.startswith("Vsel"))
    # edge 8 of the first source at 300 + 8 x 4000 ps; the second high from 197.4 ps after it, the
    # first until 1982 ps after it: the select moves at 32300 + 197.4 + 40 ps
    assert ls.REF_STEP_EDGE == 8
    assert "32537.400p 0" in sel and "32557.400p 1" in sel
    assert any("Vrb refs 0 pulse(0 {vdd} 497.400p" in line for line in lines)
    for bad in (-1.0, 1700.0):
        with pytest.raises(ls.BenchError):
            ls.ref_lines(250e6, bad)
