"""Logic bench: the self-checking bench of the whole logic closed around the model.

Builds benches/logic.sv with rtl/ (ilcm_ctrl) and model/ (the macro's real-number model) under
Verilator in build/logic/, runs each case with its parameter file from tests/cases/, and prints
  case_NAME = N      failed checks of that case (a case that could not run counts one)
  failures = N       the sum
  cases = M          cases run
  cpu_minutes = N    the bench's own cost (build and runs, CPU of one core)
Exit status: non-zero only when the bench cannot run at all (no simulator, a build that fails);
a failed or crashed case is a failure in the figures, never a skip.
Usage: python3 benches/logic.py [--case NAME ...] [--keep-logs]
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cpu_cost import cost_line  # noqa: E402  (the bench's own cost)

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"

# case name -> parameter file (tests/cases/)
CASES = {
    "registers": "model_params_typ.txt",
    "preset_lock": "model_params_typ.txt",
    "handover": "model_params_typ.txt",
    "handover_lag": "model_params_lag.txt",
    "cold_start": "model_params_typ.txt",
    "calibration": "model_params_typ.txt",
    "calibration_neg": "model_params_offset_neg.txt",
    "loss_relock": "model_params_typ.txt",
    "cal_fail_low": "model_params_fref_low.txt",
    "cal_fail_high": "model_params_fref_high.txt",
    "monitor": "model_params_typ.txt",
    "duty_flag": "model_params_duty_hi.txt",
    "monitor_tol": "model_params_typ.txt",
    "duty_each": "model_params_typ.txt",   # the duties are set at run time by the bench
    "ref_lost": "model_params_typ.txt",
    "slip_drop": "model_params_slip.txt",
    "slip_hold": "model_params_slip.txt",
    "acq_range": "model_params_typ.txt",   # fref and the pull bound are set at run time by the bench
    "acq_preset_far": "model_params_hold_narrow.txt",
}

RTL = ["ilcm_pkg.sv", "ilcm_sync.sv", "ilcm_edge_count.sv", "ilcm_win_count.sv", "ilcm_lock_det.sv",
       "ilcm_monitor.sv", "ilcm_regs.sv", "ilcm_handover.sv", "ilcm_seq.sv", "ilcm_track.sv",
       "ilcm_ctrl.sv"]
MODEL = ["ilcm_ring_model.sv", "ilcm_pulse_model.sv", "ilcm_bbpd_model.sv", "ilcm_div_model.sv",
         "ilcm_dcd_model.sv", "ilcm_analog_model.sv", "ilcm_closed_loop.sv"]

CHECK_RE = re.compile(r"^check (\S+): (PASS|FAIL) (.*)$")
END_RE = re.compile(r"^case (\S+) failed (\d+) of (\d+)$")


def sources(bench):
    return ([str(ROOT / "rtl" / f) for f in RTL] + [str(ROOT / "model" / f) for f in MODEL]
            + [str(bench)])


def build_verilator(top, bench, out):
    """Build a Verilator binary of `top`; raises RuntimeError when the build fails."""
    out.mkdir(parents=True, exist_ok=True)
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-BLKSEQ",
           "-Wno-PROCASSINIT", "--top-module", top, "-Mdir", str(out / "obj")] + sources(bench)
    log = out / "build.log"
    with open(log, "w") as fh:
        res = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT)
    exe = out / "obj" / f"V{top}"
    if res.returncode != 0 or not exe.exists():
        raise RuntimeError(f"verilator build of {top} failed, see {log}")
    return exe


def parse_case(name, text, returncode):
    """Failed checks of one case from its output: (failures, checks, lines of failed checks).

    A case counts as one failure more than it printed when its closing line is missing or
    disagrees with its check lines, or when the run ended with a non-zero status."""
    checks = 0
    failed = []
    end = None
    for line in text.splitlines():
        m = CHECK_RE.match(line)
        if m and m.group(1) == name:
            checks += 1
            if m.group(2) == "FAIL":
                failed.append(m.group(3))
            continue
        m = END_RE.match(line)
        if m and m.group(1) == name:
            end = (int(m.group(2)), int(m.group(3)))
    fails = len(failed)
    if end is None:
        failed.append("the case did not finish (no closing line)")
        fails += 1
    elif end != (len(failed), checks):
        failed.append(f"closing line {end} disagrees with the checks ({len(failed)}, {checks})")
        fails += 1
    if checks == 0 and end is not None:
        failed.append("the case ran no check")
        fails += 1
    if returncode != 0:
        failed.append(f"the run ended with status {returncode}")
        fails += 1
    return fails, checks, failed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--case", action="append", help="run only these cases")
    args = ap.parse_args(argv)
    names = args.case or list(CASES)
    for n in names:
        if n not in CASES:
            print(f"logic.py: unknown case {n}", file=sys.stderr)
            return 2
    out = ROOT / "build" / "logic"
    try:
        exe = build_verilator("logic_bench", ROOT / "benches" / "logic.sv", out)
    except (RuntimeError, FileNotFoundError) as exc:
        print(f"logic.py: {exc}", file=sys.stderr)
        return 1
    total = 0
    for n in names:
        params = CASES_DIR / CASES[n]
        try:
            res = subprocess.run([str(exe), f"+case={n}", f"+params={params}"], capture_output=True,
                                 text=True, timeout=600, cwd=out)
            text, rc = res.stdout + res.stderr, res.returncode
        except subprocess.TimeoutExpired:
            text, rc = "", -1
        (out / f"{n}.log").write_text(text)
        fails, checks, failed = parse_case(n, text, rc)
        total += fails
        for f in failed:
            print(f"# {n}: FAIL {f}")
        print(f"case_{n} = {fails}")
    print(f"failures = {total}")
    print(f"cases = {len(names)}")
    print(cost_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
