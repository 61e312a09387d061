"""Flow bench: ilcm_ctrl through the kit's stock OpenROAD flow (asap7), timed at the slow and the fast
corner with a 5 % derate, and the detailed router's violations.

Runs flow/run.sh (the flow on up to six threads in build/flow, or in FLOW_OUT if set, then flow/sta.tcl once
per corner), or with FLOW_RUN_DIR=DIR parses the run already in DIR without rerunning it (for design
work only: sign-off runs the flow). Reads
  DIR/report.txt                                 flow/sta.tcl's corner sections and the route counts
  DIR/results/asap7/ilcm_ctrl/base/6_final.sdc   the SDC the flow ended with (its clock periods)
  DIR/reports/asap7/ilcm_ctrl/base/6_finish.rpt  the flow's final report (its power section)
and prints, in ns as the limits want (the report's and the SDC's numbers are in the Liberty's time
unit, which the report states: ps on asap7),
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
  derate_pct       the smaller of the early and late derates that flow/sta.tcl applied, in %
  ref_period_ns    clk_ref's period in the flow's SDC
  div_period_ns    div8's period in the flow's SDC
  route_violations the detailed router's last count (its log and its DRC report must agree)
  logic_power_slow_mw, logic_power_fast_mw
                   the routed logic's total power at each corner in mW, from the flow's own
                   power report (the "finish report_power" section of
                   reports/asap7/ilcm_ctrl/base/6_finish.rpt: OpenSTA's report_power on the
                   extracted layout at the flow's clocks, with OpenSTA's default switching
                   activity, since the flow gives it no activity file)
  cpu_minutes      the run's own cost: the CPU time (user + system) of flow/run.sh and all that
                   it ran (the flow's steps and both timing sessions), all threads summed, as run.sh
                   measured it (its `cpu_seconds` in the report); required when this script ran
                   the flow, printed when a parsed run has it
and comment lines with the end points and each step's CPU and wall time (from the flow's logs). Exit status non-zero, with a one-line
reason, when the flow or a timing session failed, or a report, a section, a corner or a line is
missing or garbled (the power report's too), a derate that did not act, an unconstrained end point, or a period in the SDC
that disagrees with the one the timer loaded.
Usage: python3 benches/flow.py
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path("results") / "asap7" / "ilcm_ctrl" / "base"
REPORTS = Path("reports") / "asap7" / "ilcm_ctrl" / "base"
FINISH_REPORT = REPORTS / "6_finish.rpt"
CORNERS = ("slow", "fast")
CLOCKS = {"ref": "clk_ref", "div": "div8"}
CORNER_KEYS = ("time_unit_s", "derate_early", "derate_late", "period_clk_ref", "period_div8",
               "setup_slack", "hold_slack", "setup_slack_underated", "hold_slack_underated",
               "unconstrained_endpoints")
ROUTE_KEYS = ("route_log_violations", "route_drc_report_entries")
# A slack this large (in the report's unit) is OpenSTA's infinity: no path was timed.
NO_PATH = 1e9
RUN_TIMEOUT_S = 3 * 3600

KV_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
# A step's closing line in the flow's logs (logs/asap7/ilcm_ctrl/base/STEP.log).
STEP_TIME_RE = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                          r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)")
LOGS = Path("logs") / "asap7" / "ilcm_ctrl" / "base"
CLOCK_RE = re.compile(r"^create_clock\s+(.*)$")


class FlowError(Exception):
    """The run or one of its reports can't be read into the figures."""


def number(key, value):
    try:
        x = float(value)
    except ValueError:
        raise FlowError(f"{key} is not a number: {value!r}") from None
    if x != x:
        raise FlowError(f"{key} is not a number: {value!r}")
    return x


def parse_report(text):
    """flow/run.sh's report.txt -> {"corners": {name: {key: str}}, "route": {key: str}, "run": {}}.

    Sections: "[corner NAME]" ... "end corner NAME", "[route]", "[run]", the file closed by "end".
    Lines outside a section (a header) are `key = value` or comments; any other line is garbled.
    """
    corners, route, run, head = {}, {}, {}, {}
    cur, cur_name, ended = head, None, False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if ended:
            raise FlowError(f"report line {n} after its end: {line!r}")
        m = re.fullmatch(r"\[corner (\w+)\]", line)
        if m:
            if cur_name is not None:
                raise FlowError(f"corner {cur_name} not closed before line {n}")
            cur_name = m.group(1)
            if cur_name in corners:
                raise FlowError(f"corner {cur_name} twice in the report")
            cur = corners[cur_name] = {}
            continue
        m = re.fullmatch(r"end corner (\w+)", line)
        if m:
            if m.group(1) != cur_name:
                raise FlowError(f"report line {n} closes corner {m.group(1)}, open: {cur_name}")
            cur_name, cur = None, {}
            continue
        if line in ("[route]", "[run]"):
            if cur_name is not None:
                raise FlowError(f"corner {cur_name} not closed before line {n}")
            cur = route if line == "[route]" else run
            continue
        if line == "end":
            if cur_name is not None:
                raise FlowError(f"corner {cur_name} not closed at the end")
            ended = True
            continue
        m = KV_RE.match(line)
        if not m:
            raise FlowError(f"garbled report line {n}: {line!r}")
        if m.group(1) in cur:
            raise FlowError(f"report line {n}: {m.group(1)} twice")
        cur[m.group(1)] = m.group(2).strip()
    if cur_name is not None:
        raise FlowError(f"corner {cur_name} not closed: the report is cut short")
    if not ended:
        raise FlowError("the report has no closing 'end' line: the run did not finish")
    for c in CORNERS:
        if c not in corners:
            raise FlowError(f"the report has no {c} corner")
        for k in CORNER_KEYS:
            if k not in corners[c]:
                raise FlowError(f"corner {c}: no {k}")
    for k in ROUTE_KEYS:
        if k not in route:
            raise FlowError(f"the report has no {k}")
    return {"corners": corners, "route": route, "run": run, "head": head}


def parse_sdc_periods(text):
    """{clock name: period} from an SDC's create_clock lines (numbers in the SDC's own unit)."""
    periods = {}
    for line in text.splitlines():
        m = CLOCK_RE.match(line.strip())
        if not m:
            continue
        args = m.group(1)
        name = re.search(r"-name\s+\{?([A-Za-z0-9_]+)\}?", args)
        per = re.search(r"-period\s+(\S+)", args)
        if not name or not per:
            raise FlowError(f"create_clock without a name or a period: {line.strip()!r}")
        if name.group(1) in periods:
            raise FlowError(f"clock {name.group(1)} created twice in the SDC")
        periods[name.group(1)] = number(f"{name.group(1)} period", per.group(1))
    return periods


def figures(report, sdc_periods):
    """The bench's figures (ns, %, count) from the parsed report and the SDC's periods."""
    out = {}
    derates = []
    for c in CORNERS:
        sec = report["corners"][c]
        unit = number(f"{c} time_unit_s", sec["time_unit_s"])
        if not 1e-15 < unit < 1e-6:
            raise FlowError(f"corner {c}: time unit {unit} s is not a time unit")
        to_ns = unit / 1e-9
        vals = {k: number(f"{c} {k}", sec[k]) for k in CORNER_KEYS if k != "time_unit_s"}
        for kind in ("setup", "hold"):
            s = vals[f"{kind}_slack"]
            if abs(s) >= NO_PATH:
                raise FlowError(f"corner {c}: no {kind} path was timed (slack {s})")
            if not s < vals[f"{kind}_slack_underated"]:
                raise FlowError(f"corner {c}: the derate did not act on {kind} "
                                f"({s} against {vals[f'{kind}_slack_underated']} underated)")
            out[f"{kind}_slack_{c}_ns"] = s * to_ns
        if vals["unconstrained_endpoints"] != 0:
            raise FlowError(f"corner {c}: {int(vals['unconstrained_endpoints'])} end points "
                            f"are not timed")
        early, late = vals["derate_early"], vals["derate_late"]
        if not (0 < early <= 1 <= late < 2):
            raise FlowError(f"corner {c}: derates early {early}, late {late} out of range")
        derates.append(min(100.0 * (1 - early), 100.0 * (late - 1)))
        for short, clk in CLOCKS.items():
            if clk not in sdc_periods:
                raise FlowError(f"the flow's SDC has no clock {clk}")
            loaded = vals[f"period_{clk}"]
            if abs(loaded - sdc_periods[clk]) > 1e-3 * abs(sdc_periods[clk]):
                raise FlowError(f"corner {c}: {clk} period {loaded} loaded, "
                                f"{sdc_periods[clk]} in the flow's SDC")
            ns = sdc_periods[clk] * to_ns
            key = f"{short}_period_ns"
            if key in out and abs(out[key] - ns) > 1e-9:
                raise FlowError(f"{clk}: the corners' time units disagree")
            out[key] = ns
    out["derate_pct"] = min(derates)
    route = {k: number(k, report["route"][k]) for k in ROUTE_KEYS}
    if route["route_log_violations"] != route["route_drc_report_entries"]:
        raise FlowError(f"the router's log ends on {int(route['route_log_violations'])} "
                        f"violations, its DRC report lists "
                        f"{int(route['route_drc_report_entries'])}")
    out["route_violations"] = int(route["route_log_violations"])
    return out


# The power section of the flow's final report (ORFS's report_metrics: "finish report_power", then
# for each corner of CORNERS a "Corner: NAME" line and OpenSTA's report_power table in Watts).
POWER_TITLE = "finish report_power"
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_COLUMNS = ("internal", "switching", "leakage", "total")
# The table prints 3 significant digits: the groups' sum and the columns' sum meet the total to
# within their rounding (0.5 % a term at most); a larger gap is a row read wrongly.
POWER_SUM_REL = 0.02
_FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POWER_ROW_RE = re.compile(rf"^(\w+)\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+"
                          rf"({_FLOAT})%$")


def parse_power(text):
    """The power section of the flow's final report -> {corner: {group or "Total": {column: W}}}.

    Fails on a report without the section, a corner without its Total row or its unit (Watts), a
    line of the section that is not one of the table's, and sums that do not meet the total."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.strip() == POWER_TITLE]
    if not starts:
        raise FlowError(f"the flow's final report has no '{POWER_TITLE}' section")
    if len(starts) > 1:
        raise FlowError(f"the flow's final report has '{POWER_TITLE}' {len(starts)} times")
    corners, cur, unit_seen = {}, None, set()
    for n in range(starts[0] + 1, len(lines)):
        line = lines[n].strip()
        if line.startswith("=" * 10):
            break
        if not line or re.fullmatch(r"-+", line):
            continue
        m = re.fullmatch(r"Corner: (\w+)", line)
        if m:
            cur = m.group(1)
            if cur in corners:
                raise FlowError(f"power report: corner {cur} twice")
            corners[cur] = {}
            continue
        if cur is None:
            raise FlowError(f"power report line {n + 1} before any corner: {line!r}")
        if line.split() == ["Group", "Internal", "Switching", "Leakage", "Total"]:
            continue
        if line.split()[:4] == ["Power"] * 4:
            if line.split()[4:] != ["(Watts)"]:
                raise FlowError(f"power report, corner {cur}: unit {' '.join(line.split()[4:])!r}, "
                                f"not (Watts)")
            unit_seen.add(cur)
            continue
        if re.fullmatch(rf"(?:{_FLOAT}%\s*){{3}}", line):
            continue  # the shares of internal, switching and leakage under the Total row
        m = POWER_ROW_RE.match(line)
        if not m or (m.group(1) not in POWER_GROUPS and m.group(1) != "Total"):
            raise FlowError(f"garbled power report line {n + 1}: {line!r}")
        if m.group(1) in corners[cur]:
            raise FlowError(f"power report, corner {cur}: row {m.group(1)} twice")
        corners[cur][m.group(1)] = {c: number(f"power {cur} {m.group(1)} {c}", v)
                                    for c, v in zip(POWER_COLUMNS, m.groups()[1:5])}
    for c in CORNERS:
        if c not in corners:
            raise FlowError(f"the power report has no {c} corner")
        rows = corners[c]
        if c not in unit_seen:
            raise FlowError(f"power report, corner {c}: no unit line")
        if "Total" not in rows:
            raise FlowError(f"power report, corner {c}: no Total row")
        tot = rows["Total"]
        if not tot["total"] > 0:
            raise FlowError(f"power report, corner {c}: total {tot['total']} W is not a power")
        groups = sum(rows[g]["total"] for g in rows if g != "Total")
        cols = tot["internal"] + tot["switching"] + tot["leakage"]
        for what, val in (("the groups' totals", groups), ("internal + switching + leakage", cols)):
            if abs(val - tot["total"]) > POWER_SUM_REL * tot["total"]:
                raise FlowError(f"power report, corner {c}: {what} {val:.3e} W against the "
                                f"total {tot['total']:.3e} W")
    return corners


def power_figures(power):
    """{logic_power_CORNER_mw: total in mW} of each corner of the parsed power report."""
    return {f"logic_power_{c}_mw": power[c]["Total"]["total"] * 1e3 for c in CORNERS}


def read_power(run_dir):
    rpt = Path(run_dir) / FINISH_REPORT
    if not rpt.is_file():
        raise FlowError(f"no {rpt} (the flow's final report, with its power section)")
    return parse_power(rpt.read_text(errors="replace"))


def step_times(log_dir):
    """[(step, wall_s, cpu_s)] from the closing line of each of the flow's step logs, in name
    order; a log without one (a step cut short) raises FlowError."""
    rows = []
    for log in sorted(Path(log_dir).glob("*.log")):
        found = STEP_TIME_RE.findall(log.read_text(errors="replace"))
        if not found:
            raise FlowError(f"{log} has no closing time line")
        h, m, s, user, sys_ = found[-1]
        rows.append((log.stem, int(h or 0) * 3600 + int(m) * 60 + float(s), float(user) + float(sys_)))
    if not rows:
        raise FlowError(f"no step logs in {log_dir}")
    return rows


def run_cost_minutes(report, required):
    """The run's CPU minutes from the report's `cpu_seconds` ([run]); None when absent and not
    required."""
    if "cpu_seconds" not in report["run"]:
        if required:
            raise FlowError("the report has no cpu_seconds: the run's cost is unknown")
        return None
    sec = number("cpu_seconds", report["run"]["cpu_seconds"])
    if not sec > 0:
        raise FlowError(f"cpu_seconds {sec} is not a cost")
    return sec / 60


def read_run(run_dir):
    run_dir = Path(run_dir)
    rep = run_dir / "report.txt"
    sdc = run_dir / RESULTS / "6_final.sdc"
    for f in (rep, sdc):
        if not f.is_file():
            raise FlowError(f"no {f}")
    report = parse_report(rep.read_text())
    return report, figures(report, parse_sdc_periods(sdc.read_text()))


def run_flow(run_dir):
    env = dict(os.environ, FLOW_OUT=str(run_dir))
    try:
        res = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=env,
                             capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"flow/run.sh ran past {RUN_TIMEOUT_S} s") from None
    if res.returncode != 0:
        lines = [ln for ln in res.stderr.splitlines() if ln.startswith("run.sh:")]
        why = lines[0] if lines else (res.stderr.strip().splitlines() or ["no message"])[-1]
        raise FlowError(f"flow/run.sh failed (status {res.returncode}): {why}")


def main():
    given = os.environ.get("FLOW_RUN_DIR")
    out = os.environ.get("FLOW_OUT")
    run_dir = Path(given) if given else (Path(out) if out else ROOT / "build" / "flow")
    try:
        if not given:
            run_flow(run_dir)
        report, figs = read_run(run_dir)
        power = read_power(run_dir)
        cost = run_cost_minutes(report, required=not given)
        # the step times are comments: required of a run this script made, optional in a parsed one
        steps = step_times(run_dir / LOGS) if not given or (run_dir / LOGS).is_dir() else []
    except FlowError as exc:
        print(f"flow.py: {exc}", file=sys.stderr)
        return 1
    if given:
        print(f"# parsed the existing run in {run_dir} (FLOW_RUN_DIR): the flow was not rerun")
    for c in CORNERS:
        sec = report["corners"][c]
        print(f"# {c}: setup end point {sec.get('setup_endpoint', '?')}, "
              f"hold end point {sec.get('hold_endpoint', '?')}; {sec.get('liberty', '')}")
    for k in ("flow_seconds",):
        if k in report["head"]:
            print(f"# {k.replace('_', ' ')}: {report['head'][k]} (NUM_CORES={report['head'].get('num_cores', '?')})")
    if "total_seconds" in report["run"]:
        print(f"# flow and timing, wall: {report['run']['total_seconds']} s")
    for name, wall, cpu in steps:
        print(f"# step {name}: {cpu:.1f} s CPU, {wall:.1f} s wall")
    if steps:
        print(f"# the steps' CPU in all: {sum(c for _, _, c in steps) / 60:.2f} minutes")
    else:
        print(f"# no step logs in {run_dir / LOGS}")
    for k in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
              "hold_slack_fast_ns"):
        print(f"{k} = {figs[k]:.4f}")
    print(f"derate_pct = {figs['derate_pct']:.2f}")
    print(f"ref_period_ns = {figs['ref_period_ns']:.4f}")
    print(f"div_period_ns = {figs['div_period_ns']:.4f}")
    print(f"route_violations = {figs['route_violations']}")
    for c in CORNERS:
        t = power[c]["Total"]
        print(f"# power at {c}, {FINISH_REPORT}: internal {t['internal'] * 1e3:.4g} mW, switching "
              f"{t['switching'] * 1e3:.4g} mW, leakage {t['leakage'] * 1e3:.4g} mW; "
              + ", ".join(f"{g} {power[c][g]['total'] * 1e3:.4g} mW" for g in power[c] if g != "Total"))
    for k, v in power_figures(power).items():
        print(f"{k} = {v:.4g}")
    if cost is not None:
        print(f"cpu_minutes = {cost:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
