"""Tests of the flow bench's parsing and unit handling (benches/flow.py), on the hand-written
reports and SDCs of tests/cases/flow/."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"

# report_ok.txt's known answer (ps in the report, ns here); slow and fast are unequal in both
# directions (setup larger at fast, hold larger at slow), so a swap shows in each.
KNOWN = {
    "setup_slack_slow_ns": 0.8125,
    "hold_slack_slow_ns": 0.035,
    "setup_slack_fast_ns": 1.5,
    "hold_slack_fast_ns": 0.0125,
    "derate_pct": 5.0,
    "ref_period_ns": 3.333,
    "div_period_ns": 1.666,
    "route_violations": 0,
}


# finish_power.rpt's known answer (W in the report, mW here): a typed-in excerpt of the flow's final
# report (its last two sections); slow is lower than fast, and the fast-first copy swaps their place.
KNOWN_POWER = {"logic_power_slow_mw": 0.6, "logic_power_fast_mw": 0.9}
POWER_CASE = CASES / "finish_power.rpt"


def figs(report_name, sdc_name="final_ok.sdc"):
    report = flow.parse_report((CASES / report_name).read_text())
    periods = flow.parse_sdc_periods((CASES / sdc_name).read_text())
    return flow.figures(report, periods)


def check_known(got):
    for k, v in KNOWN.items():
        assert got[k] == pytest.approx(v, rel=1e-6, abs=1e-9), k


def test_known_answer_in_ps():
    check_known(figs("report_ok.txt"))


def test_same_run_in_ns_gives_the_same_figures():
    # A parser that took the numbers as ns (or as ps) regardless of the stated unit fails one of
    # these two by a factor of 1000.
    check_known(figs("report_ns_unit.txt", "final_ns.sdc"))


def test_corners_read_by_name_not_place():
    got = figs("report_fast_first.txt")
    check_known(got)
    assert got["setup_slack_slow_ns"] < got["setup_slack_fast_ns"]
    assert got["hold_slack_slow_ns"] > got["hold_slack_fast_ns"]


def test_sdc_in_other_unit_than_the_timer_fails():
    # the report's periods are in ps, the SDC's in ns: the periods disagree by 1000
    with pytest.raises(flow.FlowError, match="period"):
        figs("report_ok.txt", "final_ns.sdc")


def test_sdc_without_div8_fails():
    with pytest.raises(flow.FlowError, match="no clock div8"):
        figs("report_ok.txt", "final_no_div8.sdc")


@pytest.mark.parametrize("name, why", [
    ("report_cut_short.txt", "not closed"),
    ("report_no_fast.txt", "no fast corner"),
    ("report_garbled.txt", "garbled"),
])
def test_broken_reports_fail(name, why):
    with pytest.raises(flow.FlowError, match=why):
        flow.parse_report((CASES / name).read_text())


def edited(old, new):
    text = (CASES / "report_ok.txt").read_text()
    assert old in text
    return flow.parse_report(text.replace(old, new, 1))


def ok_periods():
    return flow.parse_sdc_periods((CASES / "final_ok.sdc").read_text())


def test_missing_key_fails():
    with pytest.raises(flow.FlowError, match="no hold_slack"):
        edited("hold_slack = 35.000\n", "")


def test_no_closing_end_fails():
    with pytest.raises(flow.FlowError, match="did not finish"):
        edited("\nend\n", "\n")


def test_no_route_section_fails():
    with pytest.raises(flow.FlowError, match="route_log_violations"):
        edited("route_log_violations = 0\n", "")


def test_route_counts_must_agree():
    with pytest.raises(flow.FlowError, match="violations"):
        flow.figures(edited("route_drc_report_entries = 0", "route_drc_report_entries = 3"),
                     ok_periods())


def test_route_violations_counted():
    rep = edited("route_log_violations = 0\nroute_drc_report_entries = 0",
                 "route_log_violations = 7\nroute_drc_report_entries = 7")
    assert flow.figures(rep, ok_periods())["route_violations"] == 7


def test_negative_slack_passes_through_with_its_sign():
    rep = edited("hold_slack = 12.500\n", "hold_slack = -8.000\n")
    assert flow.figures(rep, ok_periods())["hold_slack_fast_ns"] == pytest.approx(-0.008, rel=1e-6, abs=0)


def test_derate_that_did_not_act_fails():
    with pytest.raises(flow.FlowError, match="derate did not act"):
        flow.figures(edited("setup_slack_underated = 860.000", "setup_slack_underated = 812.500"),
                     ok_periods())


def test_smaller_derate_is_the_figure():
    rep = edited("derate_early = 0.95", "derate_early = 0.97")
    assert flow.figures(rep, ok_periods())["derate_pct"] == pytest.approx(3.0, rel=1e-6, abs=0)


def test_untimed_slack_fails():
    with pytest.raises(flow.FlowError, match="no setup path"):
        flow.figures(edited("setup_slack = 1500.000", "setup_slack = 1e+30"), ok_periods())


def test_unconstrained_endpoints_fail():
    with pytest.raises(flow.FlowError, match="not timed"):
        flow.figures(edited("unconstrained_endpoints = 0", "unconstrained_endpoints = 44"),
                     ok_periods())


def test_not_a_number_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(edited("setup_slack = 812.500", "setup_slack = nan"), ok_periods())


def power(text):
    return flow.power_figures(flow.parse_power(text))


def test_power_known_answer_in_mw():
    got = power(POWER_CASE.read_text())
    assert set(got) == set(KNOWN_POWER)
    for k, v in KNOWN_POWER.items():
        assert got[k] == pytest.approx(v, rel=1e-9, abs=0), k


def fast_first(text):
    """The power section with the fast corner's table before the slow one's."""
    head, rest = text.split("Corner: slow\n")
    slow, fast = rest.split("Corner: fast\n")
    return head + "Corner: fast\n" + fast.rstrip("\n") + "\nCorner: slow\n" + slow


def test_power_corners_read_by_name_not_place():
    got = power(fast_first(POWER_CASE.read_text()))
    assert got["logic_power_slow_mw"] == pytest.approx(0.6, rel=1e-9, abs=0)
    assert got["logic_power_fast_mw"] == pytest.approx(0.9, rel=1e-9, abs=0)


def test_power_reads_the_total_not_a_group():
    # the fast corner's Sequential row moved below its Total row: the figure stays the Total's
    text = POWER_CASE.read_text()
    seq = "Sequential             1.60e-04   8.00e-05   1.00e-07   2.40e-04  26.7%\n"
    tot = "Total                  5.40e-04   3.60e-04   4.00e-07   9.00e-04 100.0%\n"
    assert seq in text and tot in text
    got = power(text.replace(seq, "").replace(tot, tot + seq))
    assert got["logic_power_fast_mw"] == pytest.approx(0.9, rel=1e-9, abs=0)


def power_edited(old, new):
    text = POWER_CASE.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, why", [
    ("finish report_power", "finish report_area", "no 'finish report_power' section"),
    ("Corner: fast", "Corner: typ", "no fast corner"),
    ("Total                  5.40e-04   3.60e-04   4.00e-07   9.00e-04 100.0%", "", "no Total row"),
    ("Power (Watts)", "Power (mW)", "not \\(Watts\\)"),
    ("Clock                  4.00e-05", "Clock                  4.00e-05 x", "garbled"),
    ("Clock                  4.00e-05   2.35e-05   5.00e-07   6.40e-05",
     "Clock                  4.00e-05   2.35e-05   5.00e-07   6.40e-04", "groups' totals"),
    ("Total                  3.40e-04   2.54e-04", "Total                  3.40e-05   2.54e-04",
     "internal \\+ switching"),
    ("Total                  3.40e-04   2.54e-04   6.50e-06   6.00e-04",
     "Total                  3.40e-04   2.54e-04   6.50e-06   nan", "garbled"),
])
def test_broken_power_reports_fail(old, new, why):
    with pytest.raises(flow.FlowError, match=why):
        flow.parse_power(power_edited(old, new))


def test_power_section_twice_fails():
    text = POWER_CASE.read_text()
    with pytest.raises(flow.FlowError, match="2 times"):
        flow.parse_power(text + "\n=====================\n" + text.split("=" * 74 + "\n")[-1])


def make_run(tmp_path, report="report_ok.txt", sdc="final_ok.sdc", power_rpt=POWER_CASE):
    res = tmp_path / flow.RESULTS
    res.mkdir(parents=True)
    if power_rpt:
        (tmp_path / flow.REPORTS).mkdir(parents=True)
        shutil.copy(power_rpt, tmp_path / flow.FINISH_REPORT)
    if report:
        shutil.copy(CASES / report, tmp_path / "report.txt")
    if sdc:
        shutil.copy(CASES / sdc, res / "6_final.sdc")
    return tmp_path


def run_bench(run_dir):
    env = dict(os.environ, FLOW_RUN_DIR=str(run_dir))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_bench_prints_the_figures(tmp_path):
    res = run_bench(make_run(tmp_path))
    assert res.returncode == 0, res.stderr
    got = {}
    for line in res.stdout.splitlines():
        if line.startswith("#"):
            continue
        k, v = line.split(" = ")
        got[k] = float(v)
    assert set(got) == set(KNOWN) | set(KNOWN_POWER)
    check_known(got)
    for k, v in KNOWN_POWER.items():
        assert got[k] == pytest.approx(v, rel=1e-3, abs=0), k


def test_bench_fails_without_the_power_report(tmp_path):
    res = run_bench(make_run(tmp_path, power_rpt=None))
    assert res.returncode != 0
    assert "6_finish.rpt" in res.stderr
    assert [ln for ln in res.stdout.splitlines() if not ln.startswith("#")] == []


@pytest.mark.parametrize("report, sdc", [(None, "final_ok.sdc"), ("report_ok.txt", None),
                                         ("report_no_fast.txt", "final_ok.sdc")])
def test_bench_fails_on_a_missing_report_or_corner(tmp_path, report, sdc):
    res = run_bench(make_run(tmp_path, report, sdc))
    assert res.returncode != 0
    assert [ln for ln in res.stdout.splitlines() if not ln.startswith("#")] == []
    assert len(res.stderr.strip().splitlines()) == 1
