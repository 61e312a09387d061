"""Tests of the benches' own cost line (benches/cpu_cost.py, the cost line of benches/reset.sh):
known amounts of CPU time spent in the process and in a child, measured against the clock of the
process that spent them."""
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cpu_cost  # noqa: E402
import flow  # noqa: E402

COST_RE = re.compile(r"^cpu_minutes = (\d+\.\d{4})$", re.M)
BURN_S = 0.6


def burn(seconds):
    """Spend about `seconds` of CPU time in this process; returns the CPU time spent (s)."""
    t0 = time.process_time()
    x = 0
    while time.process_time() - t0 < seconds:
        x += 1
    return time.process_time() - t0


def child_burn(seconds):
    """A child that spends about `seconds` of CPU time and prints what it spent (s)."""
    code = ("import time\nt0 = time.process_time()\n"
            f"while time.process_time() - t0 < {seconds}: pass\n"
            "print(time.process_time() - t0)\n")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    return float(out.stdout)


def test_counts_own_cpu():
    before = cpu_cost.cpu_minutes()
    spent = burn(BURN_S)
    got_s = (cpu_cost.cpu_minutes() - before) * 60
    # within 10 % and 50 ms (the rusage and process_time clocks tick apart): a factor 2 fails
    assert got_s == pytest.approx(spent, rel=0.1, abs=0.05)


def test_counts_child_cpu():
    before = cpu_cost.cpu_minutes()
    spent = child_burn(BURN_S)
    got_s = (cpu_cost.cpu_minutes() - before) * 60
    # the child's interpreter start-up counts too (under 0.2 s); a child left out reads 0
    assert spent <= got_s + 0.05
    assert got_s <= spent + 0.3


def test_cost_line_format():
    line = cpu_cost.cost_line()
    m = COST_RE.fullmatch(line)
    assert m, line
    assert float(m.group(1)) == pytest.approx(cpu_cost.cpu_minutes(), abs=2e-3)


def test_reset_bench_prints_its_cost():
    # reset.sh needs Icarus: a machine without it fails this test (never a skip)
    assert shutil.which("iverilog"), "iverilog not found"
    t0 = cpu_cost.cpu_minutes()
    out = subprocess.run(["bash", str(ROOT / "benches" / "reset.sh")], capture_output=True,
                         text=True, cwd=ROOT)
    spent = (cpu_cost.cpu_minutes() - t0) * 60
    assert out.returncode == 0, out.stderr
    found = COST_RE.findall(out.stdout)
    assert len(found) == 1, out.stdout
    got = float(found[0]) * 60
    # all of the script's CPU but its last awk: at most what this test's child used, and most of it
    assert got <= spent + 0.01
    assert got >= 0.5 * spent - 0.01


# ---- The flow bench's step times and run cost (benches/flow.py)
CASES = ROOT / "tests" / "cases" / "flow_cost"


def test_step_times_known():
    rows = {name: (wall, cpu) for name, wall, cpu in flow.step_times(CASES / "logs_ok")}
    assert set(rows) == {"1_2_yosys", "3_3_place_gp", "5_2_route"}
    assert rows["1_2_yosys"] == pytest.approx((25.62, 24.64), rel=1e-9, abs=0)
    # hours, minutes and seconds; user and system summed
    assert rows["5_2_route"] == pytest.approx((3723.5, 3620.5), rel=1e-9, abs=0)
    # the last closing line of a log is the step's
    assert rows["3_3_place_gp"] == pytest.approx((52.43, 47.86), rel=1e-9, abs=0)


def test_step_cut_short_fails():
    with pytest.raises(flow.FlowError, match="no closing time line"):
        flow.step_times(CASES / "logs_cut")


def test_no_step_logs_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no step logs"):
        flow.step_times(tmp_path)


def report_with_run(run):
    return {"run": run}


def test_run_cost_known():
    assert flow.run_cost_minutes(report_with_run({"cpu_seconds": "540"}), True) == \
        pytest.approx(9.0, rel=1e-12, abs=0)


def test_run_cost_missing():
    with pytest.raises(flow.FlowError, match="no cpu_seconds"):
        flow.run_cost_minutes(report_with_run({}), True)
    assert flow.run_cost_minutes(report_with_run({}), False) is None


def test_run_cost_garbled():
    for bad in ("x", "0", "-3", "nan"):
        with pytest.raises(flow.FlowError):
            flow.run_cost_minutes(report_with_run({"cpu_seconds": bad}), True)
