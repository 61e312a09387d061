"""Tests of the loop bench's own checks (benches/loop.py): the log check (a run stopped on the logic's
done flag passes; a convergence failure, an aborted analysis or a missing end marker fails), the
presets' tie cells and the macro's pin order in the deck."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

STOPPED = """Initial Transient Solution
21: condition met: stop  when v(l_done) > 0.35
doAnalyses: Too many iterations without convergence

tran simulation interrupted
LOOP_TRAN_DONE
Transient timepoints = 16965
"""

# a header whose condition the ring's steady start table holds (benches/ring_start.json)
HEADER = ".include /pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"


def write(tmp_path, text):
    (tmp_path / "loop.log").write_text(text)
    return tmp_path


def test_stop_on_done_flag_passes(tmp_path):
    assert loop.check_log(write(tmp_path, STOPPED), 0) == 16965
    ran_out = "LOOP_TRAN_DONE\nTransient timepoints = 12\n"
    assert loop.check_log(write(tmp_path, ran_out), 0) == 12


@pytest.mark.parametrize("text, code", [
    ("doAnalyses: Too many iterations without convergence\ntran simulation(s) aborted\nLOOP_TRAN_DONE\n", 0),
    ("doAnalyses: Too many iterations without convergence\nLOOP_TRAN_DONE\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\nLOOP_TRAN_DONE\n", 0),
    ("Transient timepoints = 3\n", 0),
    (STOPPED, 1),
    (STOPPED.replace("21: condition met", "21: condition xx"), 0),
    ("LOOP_TRAN_DONE\nxx.vvp: Unable to open input file\n", 0),
])
def test_failed_runs_fail(tmp_path, text, code):
    with pytest.raises(loop.BenchError):
        loop.check_log(write(tmp_path, text), code)


# ---------------------------------------------------------------- the deck's preset and ports

def deck(preset):
    text, step_ps, step_s, t_stop = loop.deck_text(Path("/tmp/run"), HEADER, "* netlist", "model.sp",
                                                   "core", 0.7, 250e6, preset)
    # the first reference edge after FREE_NS of the ring running free
    first = loop.REF_DELAY_PS + loop.FREE_NS * 1000
    vra = next(line for line in text.splitlines() if line.startswith("Vra "))
    assert vra.split()[5] == f"{first}p" or float(vra.split()[5][:-1]) == pytest.approx(first, rel=1e-6, abs=0)
    return text, step_ps, step_s, t_stop


def test_deck_ties_the_preset_bits_msb_first():
    text, step_ps, step_s, t_stop = deck({"band": 0b100101, "dac": 0b1000000011, "trim": 0b10011})
    ties = {line.split()[0][3:]: line.split()[-1] for line in text.splitlines() if line.startswith("Xt_")}
    assert ties["b5"].startswith("TIEHI") and ties["b4"].startswith("TIELO") and ties["b0"].startswith("TIEHI")
    assert ties["b1"].startswith("TIELO") and ties["b2"].startswith("TIEHI")
    assert [ties[f"tr{k}"][:5] for k in range(4, -1, -1)] == ["TIEHI", "TIELO", "TIELO", "TIEHI", "TIEHI"]
    assert ties["en"].startswith("TIEHI") and ties["inj_en"].startswith("TIEHI")
    ic = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(d9)=0.700" in ic and "v(d8)=0.000" in ic and "v(d1)=0.700" in ic and "v(d0)=0.700" in ic
    assert "v(ln_d9)=0.000" in ic and "v(ln_d0)=0.000" in ic and "v(ln_d2)=0.700" in ic
    # the macro's instance lists its pins in the fixed interface's order
    xip = next(line for line in text.splitlines() if line.startswith("xip "))
    assert xip.split()[1:-2] == ["vdda", "0"] + loop.INTERFACE[2:]
    # 50.3 steps an output period at 4 GHz, capped at MAX_STEP_PS, and the step of 0.1 of an output period
    assert step_ps == pytest.approx(min(250 / 50.3, loop.MAX_STEP_PS), abs=1e-3) and step_s == pytest.approx(25e-12, rel=1e-6, abs=0)
    assert loop.MAX_STEP_PS < 250 / 50.3  # the cap binds at 4 GHz
    # den (the dividers' enable) is low in the operating point and rises before the first reference edge
    pwl = next(line for line in text.splitlines() if line.startswith("Vden "))
    assert pwl.split()[3].startswith("pwl(0") and loop.DEN_RISE_PS < loop.REF_DELAY_PS
    assert t_stop == pytest.approx(loop.REF_DELAY_PS * 1e-12 + (loop.FREE_NS * 1e-9 + loop.MAX_CYCLES * 4e-9), rel=1e-6, abs=0)
    # a preset's own hard maximum
    text2, _, _, t_stop2 = deck({"band": 1, "dac": 3, "trim": 2, "max_cycles": 40})
    assert t_stop2 == pytest.approx(loop.REF_DELAY_PS * 1e-12 + loop.FREE_NS * 1e-9 + 40 * 4e-9, rel=1e-6, abs=0)


def test_subckt_ports_joins_lines_and_drops_params():
    text = ".subckt top a b\n+ c d params: wmult=1\nR1 a b 1\n.ends\n"
    assert loop.subckt_ports(text, "top") == ["a", "b", "c", "d"]
    with pytest.raises(loop.BenchError):
        loop.subckt_ports(text, "other")


def test_deck_first_edge_and_stop_given():
    text, _, _, t_stop = loop.deck_text(Path("/tmp/run"), HEADER, "* netlist", "model.sp", "core", 0.7,
                                        250e6, {"band": 1, "dac": 3, "trim": 2}, first_edge_ps=21234.5,
                                        t_stop_s=20e-9, waves="waves_free.txt")
    vra = next(line for line in text.splitlines() if line.startswith("Vra "))
    assert float(vra.split()[5][:-1]) == pytest.approx(21234.5, rel=1e-6, abs=0)
    assert t_stop == pytest.approx(20e-9, rel=1e-6, abs=0) and "/tmp/run/waves_free.txt" in text


def test_a_non_convergence_after_the_stop_but_not_its_reason_fails(tmp_path):
    """Only the line right after the done flag's stop is its reason; a non-convergence later is a failure."""
    later = STOPPED.replace("doAnalyses: Too many iterations without convergence\n",
                            "doAnalyses: Too many iterations without convergence\n"
                            "Warning: something else\ndoAnalyses: Too many iterations without convergence\n")
    with pytest.raises(loop.BenchError):
        loop.check_log(write(tmp_path, later), 0)


@pytest.mark.parametrize("fref, preset_step, step", [(300e6, None, 4.142), (250e6, None, loop.MAX_STEP_PS),
                                                     (300e6, 3.5, 3.5)])
def test_deck_step_is_the_output_period_over_50_3_or_its_cap(fref, preset_step, step):
    """At 300 MHz T_out / 50.3 = 208.333 / 50.3 = 4.142 ps, under the 4.2 ps cap; at 250 MHz the cap
    binds; a preset's own cap binds below both."""
    preset = {"band": 1, "dac": 3, "trim": 2} | ({"max_step_ps": preset_step} if preset_step else {})
    text, step_ps, _, _ = loop.deck_text(Path("/tmp/run"), HEADER, "* netlist", "model.sp", "core", 0.7,
                                         fref, preset)
    assert step_ps == pytest.approx(step, rel=1e-9, abs=0)
    assert f"tran {step_ps}p" in text or f"{step_ps}p" in text


def test_deck_starts_the_ring_at_its_steady_state():
    """Every stage output and every band-bank node gets its .ic (benches/ring_start.py), at the
    preset's band: bit 0 on (band 1) puts bank 0's a0 and c0 on the on line, bit 5 off."""
    text, *_ = deck({"band": 1, "dac": 3, "trim": 2})
    items = dict(kv.split("=") for line in text.splitlines() if line.startswith(".ic")
                 for kv in line.split()[1:] if "xip." in kv)
    stages = [f"v(xip.{s}{k})" for k in range(4) for s in "pn"]
    banks = [f"v(xip.xring.xbk{s}.{n}{b})" for s in range(4) for b in range(6) for n in "ac"]
    assert sorted(items) == sorted(stages + banks)
    import ring_start
    st = ring_start.state(HEADER, 1, 6)
    assert float(items["v(xip.xring.xbk0.a0)"]) == pytest.approx(st["xbk0.a0"], abs=1e-5)
    assert float(items["v(xip.p2)"]) == pytest.approx(st["p2"], abs=1e-5)
    # the stage outputs sit about the oscillating common mode, not at the rails of the swing
    assert 0.5 < sum(float(items[n]) for n in stages) / 8 < 0.65


def test_deck_without_a_condition_in_its_header_fails():
    with pytest.raises(loop.BenchError):
        loop.deck_text(Path("/tmp/run"), "* header", "* netlist", "model.sp", "core", 0.7, 250e6,
                       {"band": 1, "dac": 3, "trim": 2})


def test_lock_need_cycles_counts_the_logics_sequence():
    # TRK_WAIT 1 + the hold's whole 12 cycles (an aimed start's pull-in reads the side its frequency
    # error does: no sign change ends it) + 5 one-sided decisions before the turn + the fine stage's
    # 32 + 2^5 + TRK_MIN 6 + 32 + 12
    assert loop.TRK_WAIT == 1 and loop.TRK_MIN == 6 and loop.STEP_CYCLES == 12
    assert loop.lock_need_cycles() == 1 + 12 + 5 + 32 + 32 + 6 + 32 + 12


def test_start_variants_change_only_their_keys():
    presets = {"tt": {"band": 3, "dac": 500, "trim": 7, "start_ui": 0.26, "max_cycles": 70}}
    variants = {"tt": {"far": {"dac": 450, "max_cycles": 100}, "early": {"start_ui": -0.15, "trim": None}}}
    far = loop.start_preset("tt", "far", presets, variants)
    assert far == {"band": 3, "dac": 450, "trim": 7, "start_ui": 0.26, "max_cycles": 100}
    early = loop.start_preset("tt", "early", presets, variants)
    assert early == {"band": 3, "dac": 500, "start_ui": -0.15, "max_cycles": 70}  # None drops the key
    assert loop.start_preset("tt", None, presets, variants) is presets["tt"]
    assert presets["tt"]["dac"] == 500  # the corner's own preset is not changed
    for corner, name in (("tt", "late"), ("ss", "far")):
        with pytest.raises(loop.BenchError):
            loop.start_preset(corner, name, presets, variants)


def test_start_name_from_the_command_line():
    assert loop.start_name(["tt", "--start", "early"]) == "early"
    assert loop.start_name(["--start", "far", "tt"]) == "far"
    assert loop.start_name(["tt"]) is None
    with pytest.raises(loop.BenchError):
        loop.start_name(["tt", "--start"])


def _early_figures(**changes):
    f = {"counts_ok": 1, "phase_ok": 1, "code_ok": 1, "start_dac_ok": 1, "settled_before_window": 1,
         "start_phase_ok": 0, "start_phase_ui": -0.05, "pull_in_early": 1}
    f.update(changes)
    return f


def test_early_verdict_known_answers():
    # every condition but the quarter period, the pull-in read early: locked_early 1 (start_phase_ok 0
    # and a start 0.05 early of the lock reached do not count against it)
    assert loop.early_verdict(_early_figures()) == 1
    assert loop.early_verdict(_early_figures(start_phase_ui=0.3)) == 1
    # a pull-in that did not read early is not the early start
    assert loop.early_verdict(_early_figures(pull_in_early=0)) == 0
    # each other condition alone fails it
    for key in ("counts_ok", "phase_ok", "code_ok", "start_dac_ok", "settled_before_window"):
        assert loop.early_verdict(_early_figures(**{key: 0})) == 0


def test_early_verdict_missing_figure_gives_zero():
    for key in ("counts_ok", "pull_in_early", "settled_before_window"):
        f = _early_figures()
        del f[key]
        assert loop.early_verdict(f) == 0
    assert loop.early_verdict(_early_figures(pull_in_early=None)) == 0
