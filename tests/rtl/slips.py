"""DELIBERATE TEST BUGS: each entry below is a slip that a designer could make in the logic,
applied only to a copy of rtl/, model/, benches/ and tests/ under build/slips/NAME/, never to the
product. For each, the copy's check named with it must catch it: tests/rtl/run.sh must fail
("rtl"), benches/reset.sh must print unknown_outputs above 0 ("reset"), or benches/logic.py must
print failures above 0 ("logic"). Prints one line a slip and 'N caught, M missed'; exits non-zero
when a slip is missed or cannot be applied.
Usage: python3 tests/rtl/slips.py [NAME ...]
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# name: (file, text in the product, the slip[, the check that must catch it; default "rtl"])
SLIPS = {
    "sat_swap": ("rtl/ilcm_loop_core.sv", "bb_sync, sat_hi, sat_lo, div16, dac}",
                 "bb_sync, sat_lo, sat_hi, div16, dac}"),
    "div16_tied_low": ("rtl/ilcm_loop_core.sv", "bb_sync, sat_hi, sat_lo, div16, dac}",
                       "bb_sync, sat_hi, sat_lo, 1'b0, dac}"),
    "bb_synchroniser_removed": ("rtl/ilcm_track.sv", "end else if (bb_q2) begin",
                                "end else if (bb) begin"),
    "bb_unknown_unreported": ("rtl/ilcm_track.sv", "bb_unknown <= bb_unknown + 1;",
                              "bb_unknown <= bb_unknown;"),
    "band_reset_missing": ("rtl/ilcm_seq.sv", "      band          <= R_BAND;\n", "", "reset"),
    "band_search_threshold": ("rtl/ilcm_seq.sv", "assign cnt_ge = w_res >= srch_target;",
                              "assign cnt_ge = w_res > srch_target + 16'd8;", "logic"),
}


def caught_by(kind, dst):
    """(caught, last line of the check's output)."""
    if kind == "rtl":
        cmd = ["bash", str(dst / "tests" / "rtl" / "run.sh")]
    elif kind == "reset":
        cmd = ["bash", str(dst / "benches" / "reset.sh")]
    else:
        cmd = [sys.executable, str(dst / "benches" / "logic.py")]
    res = subprocess.run(cmd, capture_output=True, text=True, cwd=dst)
    (dst / "run.log").write_text(res.stdout + res.stderr)
    last = (res.stdout.strip().splitlines() or ["(no output)"])[-1]
    if kind == "rtl":
        return res.returncode != 0, last
    key = "unknown_outputs" if kind == "reset" else "failures"
    m = re.search(rf"(?m)^{key} = (\d+)$", res.stdout)
    if res.returncode != 0 or not m:
        return False, f"the check did not run ({last})"
    return int(m.group(1)) > 0, f"{key} = {m.group(1)}"


def main():
    caught = missed = 0
    names = sys.argv[1:] or list(SLIPS)
    for name in names:
        rel, old, new, *kind = SLIPS[name]
        kind = kind[0] if kind else "rtl"
        dst = ROOT / "build" / "slips" / name
        shutil.rmtree(dst, ignore_errors=True)
        dst.mkdir(parents=True)
        for sub in ("rtl", "model", "benches"):
            shutil.copytree(ROOT / sub, dst / sub)
        (dst / "tests").mkdir()
        shutil.copytree(ROOT / "tests" / "rtl", dst / "tests" / "rtl")
        shutil.copytree(ROOT / "tests" / "cases", dst / "tests" / "cases")
        f = dst / rel
        text = f.read_text()
        if text.count(old) != 1:
            print(f"slip {name}: cannot apply (the text is not in {rel} once)")
            missed += 1
            continue
        f.write_text(text.replace(old, new))
        ok, last = caught_by(kind, dst)
        if ok:
            caught += 1
            print(f"slip {name}: caught ({last})")
        else:
            missed += 1
            print(f"slip {name}: MISSED ({last})")
    print(f"{caught} caught, {missed} missed")
    return 0 if missed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
