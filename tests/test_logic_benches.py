"""Tests of the parsing and the worst-case pick of the logic and monitor benches
(benches/logic.py, benches/monitor.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
import monitor  # noqa: E402


def test_case_all_pass():
    text = "check a: PASS one\ncheck a: PASS two\ncase a failed 0 of 2\n"
    assert logic.parse_case("a", text, 0) == (0, 2, [])


def test_case_failures_counted():
    text = "check a: PASS one\ncheck a: FAIL two\ncheck a: FAIL three\ncase a failed 2 of 3\n"
    fails, checks, failed = logic.parse_case("a", text, 0)
    assert (fails, checks) == (2, 3)
    assert failed == ["two", "three"]


def test_case_without_closing_line_fails():
    fails, _, failed = logic.parse_case("a", "check a: PASS one\n", 0)
    assert fails == 1 and "did not finish" in failed[0]


def test_case_crash_fails():
    text = "check a: PASS one\n%Fatal: the model stopped\n"
    fails, _, _ = logic.parse_case("a", text, 134)
    assert fails == 2  # no closing line, and the status


def test_case_closing_line_must_agree():
    text = "check a: FAIL one\ncase a failed 0 of 1\n"
    fails, _, failed = logic.parse_case("a", text, 0)
    assert fails == 2 and "disagrees" in failed[-1]


def test_case_lines_of_another_case_ignored():
    text = "check b: FAIL one\ncase b failed 1 of 1\n"
    fails, checks, _ = logic.parse_case("a", text, 0)
    assert checks == 0 and fails == 1


def test_case_with_no_check_fails():
    fails, _, failed = logic.parse_case("a", "case a failed 0 of 0\n", 0)
    assert fails == 1 and "no check" in failed[0]


def test_error_known_answer():
    # 4 GHz at 250 MHz: 2048 counts exactly; one count more is 1/2048 = 0.0488 %
    assert monitor.error_pct(4.0e9, 2048, 250e6) == pytest.approx(0.0, abs=1e-12)
    assert monitor.error_pct(4.0e9, 2049, 250e6) == pytest.approx(100.0 / 2048, rel=1e-9, abs=0)
    # a factor of 2 in the count is a 100 % error, not 50
    assert monitor.error_pct(4.0e9, 4096, 250e6) == pytest.approx(100.0, rel=1e-9, abs=0)


def test_error_sign_of_offset():
    # a ring 1 % fast read as 2048 counts: 1/1.01 off, both signs give the magnitude
    fast = monitor.error_pct(4.04e9, 2048, 250e6)
    slow = monitor.error_pct(3.96e9, 2048, 250e6)
    assert fast == pytest.approx(100 * 0.04e9 / 4.04e9, rel=1e-6, abs=0)
    assert slow == pytest.approx(100 * 0.04e9 / 3.96e9, rel=1e-6, abs=0)


def test_worst_either_order():
    a = (4.0e9, 2048, 250e6)   # 0 %
    b = (4.0e9, 2050, 250e6)   # 0.098 %
    assert monitor.worst([a, b])[0] == b
    assert monitor.worst([b, a])[0] == b
    assert monitor.worst([a, b])[1] == pytest.approx(200.0 / 2048, rel=1e-6, abs=0)


def test_parse_points():
    text = "point 4.0e9 2048 2.5e8\npoint 3.9e9 1997 2.5e8\npoints 2\n"
    assert monitor.parse_points(text) == [(4.0e9, 2048, 2.5e8), (3.9e9, 1997, 2.5e8)]


@pytest.mark.parametrize("text", [
    "point 4.0e9 2048 2.5e8\n",                       # no closing line
    "point 4.0e9 2048 2.5e8\npoints 2\n",             # a point missing
    "point 4.0e9 abc 2.5e8\npoints 1\n",              # garbled count
    "point 4.0e9 2048\npoints 1\n",                   # a field missing
    "points 0\n",                                     # no point at all
    "point -4.0e9 2048 2.5e8\npoints 1\n",            # a negative frequency
])
def test_parse_points_garbled_fails(text):
    with pytest.raises(ValueError):
        monitor.parse_points(text)


# ---- the reset bench samples every output bit of the logic (benches/reset.sv against rtl/ilcm_ctrl.sv)
ROOT = Path(__file__).resolve().parent.parent
WIDTHS = {"NB": 6, "ND": 10, "NT": 5, "DW": 16}


def ctrl_outputs(text):
    """Output ports of a module header as {name: width}; raises ValueError on a width it cannot read."""
    import re
    outs = {}
    for m in re.finditer(r"^\s*output\s+logic\s*(\[([^\]]+)\])?\s*(\w+)\s*[,)]?", text, re.M):
        if m.group(2) is None:
            width = 1
        else:
            hi = re.fullmatch(r"\s*(\w+)\s*-\s*1\s*:\s*0\s*", m.group(2))
            if not hi or hi.group(1) not in WIDTHS:
                raise ValueError(f"width not understood: [{m.group(2)}]")
            width = WIDTHS[hi.group(1)]
        outs[m.group(3)] = width
    if not outs:
        raise ValueError("no output port")
    return outs


def reset_bench_outputs(text):
    """Names in the reset bench's `assign outs = {...}`; raises ValueError when it is missing."""
    import re
    m = re.search(r"assign\s+outs\s*=\s*\{([^}]*)\}", text)
    if not m:
        raise ValueError("no `assign outs = {...}`")
    return [n.strip() for n in m.group(1).split(",")]


def test_ctrl_outputs_known_answer():
    text = "output logic a,\n  output logic [NB-1:0] b,\n  output logic [DW-1:0] c\n);"
    assert ctrl_outputs(text) == {"a": 1, "b": 6, "c": 16}


@pytest.mark.parametrize("text", ["input logic a;\n", "output logic [7:0] x,\n"])
def test_ctrl_outputs_garbled_fails(text):
    with pytest.raises(ValueError):
        ctrl_outputs(text)


def test_reset_bench_samples_every_output():
    outs = ctrl_outputs((ROOT / "rtl" / "ilcm_ctrl.sv").read_text())
    assert "den" in outs and outs["den"] == 1
    sampled = reset_bench_outputs((ROOT / "benches" / "reset.sv").read_text())
    assert sorted(sampled) == sorted(outs)
    assert sum(outs.values()) == 44  # the reset bench's header: 44 bits
    import re
    m = re.search(r"localparam int NO = ([^;]+);", (ROOT / "benches" / "reset.sv").read_text())
    assert m, "no NO in benches/reset.sv"
    expr = m.group(1)
    for k, v in WIDTHS.items():
        expr = re.sub(rf"\b{k}\b", str(v), expr)
    assert re.fullmatch(r"[0-9 +]+", expr), expr
    assert sum(int(t) for t in expr.split("+")) == 44


# ---- every script that compiles ilcm_ctrl lists every module that ilcm_ctrl instantiates
INSTANCE_RE = r"\b(ilcm_\w+)\s*(?:#\s*\(.*?\)\s*)?(u_\w+)\s*\("


def instantiated(text):
    """Names of the ilcm_ modules instantiated in a SystemVerilog text (instances named u_...)."""
    import re
    return {m.group(1) for m in re.finditer(INSTANCE_RE, text, re.S)}


def ctrl_modules():
    """ilcm_ctrl, the package and every module below ilcm_ctrl, from the files in rtl/."""
    seen, todo = set(), ["ilcm_ctrl"]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        todo += sorted(instantiated((ROOT / "rtl" / f"{name}.sv").read_text()) - seen)
    return seen | {"ilcm_pkg"}


def shell_list(text, anchor):
    """The words of the list after `anchor` in a shell script, up to `)` or `; do`."""
    import re
    m = re.search(re.escape(anchor) + r"(.*?)(\)|; do)", text, re.S)
    if not m:
        raise ValueError(f"no list after {anchor!r}")
    names = m.group(1).replace("\\", " ").split()
    if not names:
        raise ValueError(f"empty list after {anchor!r}")
    return names


def test_instantiated_known_answer():
    text = ("ilcm_sync #(.W(1)) u_s (.clk(c));\n  ilcm_track #(\n  .ND(ND),\n  .C(int'(R_DAC))\n) u_track (\n"
            "ilcm_acq_bal u_acq_bal (\n  logic ilcm_x;\n")
    assert instantiated(text) == {"ilcm_sync", "ilcm_track", "ilcm_acq_bal"}


def test_shell_list_garbled_fails():
    with pytest.raises(ValueError):
        shell_list("srcs=()\n", "rtl=(")
    with pytest.raises(ValueError):
        shell_list("rtl=()\n", "rtl=(")


def test_ctrl_modules_include_the_end_of_acquisition():
    mods = ctrl_modules()
    assert {"ilcm_seq", "ilcm_handover", "ilcm_lock_det", "ilcm_track", "ilcm_pkg"} <= mods
    assert "ilcm_loop_core" not in mods


@pytest.mark.parametrize("script, anchor", [
    ("tests/rtl/run.sh", "ctrl=()\nfor f in"),
    ("benches/reset.sh", "rtl=("),
    ("model/build_model.sh", "rtl=("),
    ("model/test_params.sh", "rtl=("),
])
def test_shell_source_lists_complete(script, anchor):
    names = shell_list((ROOT / script).read_text(), anchor)
    assert names[0] == "ilcm_pkg"
    assert ctrl_modules() <= set(names), sorted(ctrl_modules() - set(names))


def test_logic_bench_source_list_complete():
    names = [f.removesuffix(".sv") for f in logic.RTL]
    assert names[0] == "ilcm_pkg"
    assert ctrl_modules() <= set(names), sorted(ctrl_modules() - set(names))


def dispatched_cases():
    """The case names that benches/logic.sv's dispatch (`"name", ...: case_task();`) runs."""
    import re
    text = (Path(__file__).resolve().parent.parent / "benches" / "logic.sv").read_text()
    body = text[text.index("case (cname)"):text.index("endcase")]
    names = re.findall(r'"(\w+)"', body.split("default:")[0])
    assert len(names) >= 13, names
    return names


def test_every_listed_case_is_dispatched():
    missing = [n for n in logic.CASES if n not in dispatched_cases()]
    assert not missing, f"benches/logic.py lists cases that benches/logic.sv does not run: {missing}"


def test_every_dispatched_case_is_listed():
    unlisted = [n for n in dispatched_cases() if n not in logic.CASES]
    assert not unlisted, f"benches/logic.sv runs cases that benches/logic.py does not list: {unlisted}"
    for n in dispatched_cases():
        assert (Path(__file__).resolve().parent / "cases" / logic.CASES[n]).is_file(), n
