"""DELIBERATE TEST BUGS: each entry below is a slip that a designer could make in the logic or in
the benches' and the model's Python, applied only to a copy of the tree under build/slips/NAME/,
never to the product. For each, the copy's check named with it must catch it:
  rtl     tests/rtl/run.sh fails (its Icarus stage first, then its Verilator stage: the suite
          fails when either does; lint and the parameter-file checks run in both)
  pytest  the unit tests (python3 -m pytest tests, stopped at the first failure) fail: the
          slip's own test file first (FIRST below), then the whole suite
  reset   benches/reset.sh prints unknown_outputs above 0
  logic   benches/logic.py prints failures above 0
Each check (each stage of rtl) also runs once on an unslipped copy, and must pass there: a check
that fails or does not run without a slip stops the run (it would catch every slip).
The slips are of two forms: the text edits of SLIPS below, and the patches in tests/slips/ (one a
file, NAME.patch, in the form of tests/faults/: its first line says that it is a deliberate test bug
and what it does, then 'Check: pytest' and 'Test: FILE::TEST', the test that catches it, then the
unified diff, applied to the copy with patch -p1). A patch's named test runs first, then the whole
suite: a slip caught only by another test is printed as such (its Test: line is then wrong).
Prints one line a slip (with its seconds) and 'N caught, M missed', then the CPU time of the checks
(user and system, of every check's processes, the unslipped runs too). Exits non-zero
when a slip is missed or cannot be applied, or a check fails without a slip.
Usage: python3 tests/rtl/slips.py [NAME ...]     (make slips runs them all)
"""
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = ROOT / "build" / "slips"

# name: (check, [(file, text in the product, the slip), ...], what the slip does). Every entry is
# a deliberate test bug; a slip that the checks miss stays listed and is printed as MISSED.
SLIPS = {
    # ---- the logic
    "sat_swap": ("rtl", [("rtl/ilcm_loop_core.sv", "bb_sync, sat_hi, sat_lo, div16, dac}",
                          "bb_sync, sat_lo, sat_hi, div16, dac}")],
                 "the clamp flags sat_hi and sat_lo swapped in the loop core's output vector"),
    "div16_tied_low": ("rtl", [("rtl/ilcm_loop_core.sv", "bb_sync, sat_hi, sat_lo, div16, dac}",
                                "bb_sync, sat_hi, sat_lo, 1'b0, dac}")],
                       "div16 tied low in the loop core's output vector"),
    "bb_synchroniser_removed": ("rtl", [("rtl/ilcm_track.sv", "end else if (bb_q2) begin",
                                         "end else if (bb) begin")],
                                "the tracking integrator reads bb unsynchronised"),
    "bb_unknown_unreported": ("rtl", [("rtl/ilcm_track.sv", "bb_unknown <= bb_unknown + 1;",
                                       "bb_unknown <= bb_unknown;")],
                              "an unknown bb no longer counted"),
    "band_reset_missing": ("reset", [("rtl/ilcm_seq.sv", "      band          <= R_BAND;\n", "")],
                           "the sequencer's band register left out of reset"),
    "band_search_threshold": ("logic", [("rtl/ilcm_seq.sv", "assign cnt_ge = w_res >= srch_target;",
                                         "assign cnt_ge = w_res > srch_target + 16'd8;")],
                              "the band search's count compared as above the target by more than 8 (for at or above it)"),
    "cal_pick_far_side": ("rtl", [("rtl/ilcm_seq.sv", "assign cal_pick_lo = cal_lo_abs_n <= cal_hi_abs_n;",
                                   "assign cal_pick_lo = cal_lo_abs_n >= cal_hi_abs_n;")],
                          "the calibration keeps the one of its last two trims with the larger count error"),
    "cal_no_zero_trial": ("rtl", [("rtl/ilcm_seq.sv", "cal_z0 <= 1'b1;    // every trial slow: one more at code 0",
                                   "cal_fail <= 1'b1; cal_fin <= 1'b1;")],
                          "the calibration fails when every trial read slow, without the trial at code 0"),
    "duty_flag_one_sample": ("rtl", [("rtl/ilcm_monitor.sv", "logic [7:0] dcd_s, dcd_q;", "logic [7:0] dcd_s;"),
                                     ("rtl/ilcm_monitor.sv", "      dcd_q     <= '0;\n", ""),
                                     ("rtl/ilcm_monitor.sv", "      dcd_q <= dcd_s;\n", ""),
                                     ("rtl/ilcm_monitor.sv", "duty <= duty | (dcd_s & dcd_q);",
                                      "duty <= duty | dcd_s;"),
                                     ("rtl/ilcm_monitor.sv", "if ((dcd_s & dcd_q) != 8'd0)", "if (dcd_s != 8'd0)")],
                             "the monitor's duty flag taken from one synchronised sample (its second "
                             "sample's flop deleted with it)"),
    "sync_one_flop": ("rtl", [("rtl/ilcm_sync.sv", "  logic [W-1:0] s1;\n", ""),
                              ("rtl/ilcm_sync.sv", "      s1 <= RST_VAL;\n", ""),
                              ("rtl/ilcm_sync.sv", "      s1 <= d;\n      q  <= s1;", "      q  <= d;")],
                      "the synchroniser cut to one flop (the unused first flop deleted)"),
    # ---- the noise budget
    "nb_dac_variance_1_6": ("pytest", [("model/noise_budget.py", '"dac": w * h["dac"] / fref / 12}',
                                        '"dac": w * h["dac"] / fref / 6}')],
                            "the DAC's quantisation variance 1/6 for 1/12"),
    "nb_integral_factor_2": ("pytest", [("model/noise_budget.py", "return math.sqrt(2 * area) / (2 * math.pi * f)",
                                         "return math.sqrt(area) / (2 * math.pi * f)")],
                             "the integrated jitter without the factor 2 of the single sideband"),
    "nb_ref_jitter_to_fref": ("pytest", [("model/noise_budget.py", "(fref / 2 - f1) / (2 * math.pi * fref) ** 2",
                                          "(fref - f1) / (2 * math.pi * fref) ** 2")],
                              "the reference's jitter integrated to fref instead of fref/2"),
    "nb_ring_through_ref_transfer": ("pytest", [("model/noise_budget.py",
                                                 '"ring": ring_l(fm, f, p["sigma_T2"], p["G"]) * h["ring"],',
                                                 '"ring": ring_l(fm, f, p["sigma_T2"], p["G"]) * h["ref"],')],
                                     "the ring's noise through the reference's transfer"),
    "nb_band_1_10mhz": ("pytest", [("model/noise_budget.py", 'band = (p["f1"], p["f2"])',
                                    'band = (p["f1"], 10 * p["f1"])')],
                        "the jitter's band 1-10 MHz for 1-100 MHz"),
    # ---- step_model (its Kdac is blockmeas.kdac_between, shared with the model bench)
    "sm_kdac_half_span": ("pytest", [("benches/blockmeas.py", "kdac = (f[c_hi] - f[c_lo]) / (c_hi - c_lo)",
                                      "kdac = (f[c_hi] - f[c_lo]) / ((c_hi - c_lo) / 2)")],
                          "Kdac over half the code span"),
    "sm_offset_1e9": ("pytest", [("benches/step_model.py", 'figures["bb_offset"] * 1e12, figures["trim_s_per_lsb"]',
                                  'figures["bb_offset"] * 1e9, figures["trim_s_per_lsb"]')],
                      "the offset written to the parameter file x1e9 for x1e12"),
    "sm_beta_window_wrong_way": ("pytest", [("benches/step_model.py", "first = e_det_null - step_ps * 1e-12",
                                             "first = e_det_null + step_ps * 1e-12")],
                                 "the beta fit's window stepping the wrong way from the detector's null"),
    # ---- blockmeas
    "bm_tuning_kdac_x2": ("pytest", [("benches/blockmeas.py", "kdac = (f[c_hi] - f[c_lo]) / (c_hi - c_lo)",
                                      "kdac = 2 * (f[c_hi] - f[c_lo]) / (c_hi - c_lo)")],
                          "the tuning's Kdac x2"),
    "bm_offset_sign": ("pytest", [("benches/blockmeas.py", "return float(e_det_null - e_inj_null)",
                                   "return float(e_inj_null - e_det_null)")],
                       "the detector offset's sign"),
    "bm_half_kick_not_halved": ("pytest", [("benches/blockmeas.py", "return [(t, q / 2) for t, q in kicks[:count]]",
                                            "return [(t, q) for t, q in kicks[:count]]")],
                                "the ISF's half kick not halved"),
    # ---- ring
    "ring_hysteresis_dropped": ("pytest", [("benches/ring.py", "m.crossings(t, v, 0.0, rising=True, hysteresis=0.1 * pp)",
                                            "m.crossings(t, v, 0.0, rising=True)")],
                                "the frequency count's hysteresis dropped"),
    "ring_band_order_ge": ("pytest", [("benches/ring.py", "table[b][c] > table[b + 1][c] for b in bands[:-1]",
                                       "table[b][c] >= table[b + 1][c] for b in bands[:-1]")],
                           "the band order check accepting equal bands (>=)"),
    # ---- measure
    "settle_margin_off_by_one": ("pytest", [("benches/measure.py",
                                             'settle <= lock["window_first"] - settle_margin)',
                                             'settle <= lock["window_first"] - settle_margin + 1)')],
                                 "the lock criterion's settle margin off by one"),
    "settle_counts_ignored": ("pytest", [("benches/measure.py", "\n          & (counts[:end] == n_ratio))", ")")],
                              "settle_index without its edge counts (a whole-period slip passes)"),
    "start_phase_wrapped": ("pytest", [("benches/measure.py",
                                        "start_phase = float(track[0] - np.median(track[first:last]))",
                                        "start_phase = float(phase[0])")],
                            "the start's phase wrapped about the window's delay, not followed to the lock point reached"),
    "start_phase_no_counts": ("pytest", [("benches/measure.py", "    return (clk[pos] - ref) / t_out - extra",
                                          "    return (clk[pos] - ref) / t_out")],
                              "the start's phase followed without the edge counts (a slipped period lost)"),
    "unwrap_centre_half_period": ("pytest", [("benches/measure.py",
                                              "centre = t_out * float(np.angle(np.mean(np.exp(2j * np.pi * d / t_out)))) / (2 * np.pi)",
                                              "centre = t_out * float(np.angle(np.mean(np.exp(2j * np.pi * d / t_out)))) / (2 * np.pi) + t_out / 2")],
                                  "unwrap_delays about the point half a period from the delays' centre"),
    "unwrap_sign": ("pytest", [("benches/measure.py", "x = d + t_out * np.round((centre - d) / t_out)",
                                "x = d - t_out * np.round((centre - d) / t_out)")],
                    "unwrap_delays adding the whole periods with the wrong sign"),
    "unwrap_median_raw": ("pytest", [("benches/measure.py", "    return x, float(np.median(x))",
                                      "    return x, float(np.median(d))")],
                          "unwrap_delays returning the median of the raw delays"),
    "unwrap_median_not_shifted": ("pytest", [("benches/measure.py",
                                              "    x = x - t_out * math.floor(float(np.median(x)) / t_out)\n", "")],
                                  "unwrap_delays' median left outside [0, t_out)"),
    # ---- the lock detector's slip check
    "lock_slip_threshold_3": ("rtl", [("rtl/ilcm_lock_det.sv", "localparam int SLIP = 2;", "localparam int SLIP = 3;")],
                              "the lock detector's slip check at a sum of 3 edges for 2"),
    "lock_slip_sum_kept": ("rtl", [("rtl/ilcm_lock_det.sv", "        c0       <= count_h;\n        n_acc    <= '0;\n",
                                    "        c0       <= count_h;\n")],
                           "the lock detector's summed count not cleared when run rises"),
    # ---- the hand-over's fine stage
    "fine_mean_half_shift": ("rtl", [("rtl/ilcm_handover.sv", "ND'(f_tot >> FINE_AVG)", "ND'(f_tot >> (FINE_AVG - 1))")],
                             "the fine stage's mean divided by 16 for 32 (twice the mean loaded)"),
    "fine_sum_one_early": ("rtl", [("rtl/ilcm_handover.sv", "if (f_cnt >= FCW'(FINE_SETTLE)) f_sum",
                                    "if (f_cnt >= FCW'(FINE_SETTLE - 1)) f_sum")],
                           "the fine stage's sum starting one edge early (33 codes summed)"),
    "trk_first_slew_reenters": ("rtl", [("rtl/ilcm_seq.sv", "end else if (lk_slew && !trk_first) begin",
                                         "end else if (lk_slew) begin")],
                                "TRK's first window after a hand-over sent back to ACQ when slewing"),
    "trk_first_never_cleared": ("rtl", [("rtl/ilcm_seq.sv", "            if (lk_done) begin\n              trk_first <= 1'b0;\n",
                                         "            if (lk_done) begin\n")],
                                "every TRK window taken as the first after the hand-over (no re-entry on slewing)"),
    # ---- wire2x
    "wire2x_step_cap_ns": ("pytest", [("benches/wire2x.py", "cap * 1e-12)", "cap * 1e-9)")],
                           "the time step's cap in ns for ps"),
}


# the test file a pytest slip's copy runs before the whole suite
FIRST = {"model/noise_budget.py": "tests/test_noise_budget.py", "benches/blockmeas.py": "tests/test_blockmeas.py",
         "benches/step_model.py": "tests/test_step_model.py", "benches/ring.py": "tests/test_ring_measure.py",
         "benches/measure.py": "tests/test_measure.py", "benches/wire2x.py": "tests/test_wire2x.py"}


PATCH_DIR = ROOT / "tests" / "slips"


class SlipError(RuntimeError):
    pass


def read_patch(path):
    """(check, test, what it does) of a slip patch: its first line 'Deliberate test bug: ...', then
    'Check: pytest' and 'Test: FILE::TEST' before the diff; fails on a patch without them."""
    head = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("--- "):
            break
        head.append(line)
    if not head or not head[0].startswith("Deliberate test bug: "):
        raise SlipError(f"{path}: its first line does not say that it is a deliberate test bug")
    fields = dict(ln.split(": ", 1) for ln in head[1:] if re.match(r"^(Check|Test): ", ln))
    if fields.get("Check") != "pytest" or "::" not in fields.get("Test", ""):
        raise SlipError(f"{path}: no 'Check: pytest' and 'Test: FILE::TEST' lines")
    what = head[0][len("Deliberate test bug: "):].split(". Planted")[0].rstrip(".")
    return fields["Check"], fields["Test"], what


def patches():
    """{name: (check, test, what, path)} of tests/slips/*.patch."""
    return {p.stem: (*read_patch(p), p) for p in sorted(PATCH_DIR.glob("*.patch"))}


def apply_patch(dst, path):
    """Apply a slip patch to the copy; None when done, else why not."""
    res = subprocess.run(["patch", "-p1", "-s", "--forward", "--no-backup-if-mismatch", "-r", "-", "-d", str(dst),
                          "-i", str(path)], capture_output=True, text=True)
    return None if res.returncode == 0 else f"patch: {(res.stdout + res.stderr).strip()[:200]}"


def copy_tree(dst):
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(ROOT, dst, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.pyc",
                                                             ".pytest_cache"))


def apply(dst, edits):
    """Apply the edits to the copy; None when done, else what could not be applied."""
    for rel, old, new in edits:
        f = dst / rel
        text = f.read_text() if f.is_file() else ""
        if text.count(old) != 1:
            return f"the text is not in {rel} once"
        f.write_text(text.replace(old, new))
    return None


def stages(kind, first=None):
    """The commands of a check, cheapest first; the check fails when any of them fails. first: a
    test file for pytest to run before the whole suite."""
    if kind == "rtl":
        return [("rtl icarus", ["bash", "tests/rtl/run.sh", "icarus"]),
                ("rtl verilator", ["bash", "tests/rtl/run.sh", "verilator"])]
    if kind == "pytest":
        cmd = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider"]
        return ([(f"pytest {first}", cmd + [first])] if first else []) + [("pytest", cmd + ["tests"])]
    if kind == "reset":
        return [("reset", ["bash", "benches/reset.sh"])]
    if kind == "logic":
        return [("logic", [sys.executable, "benches/logic.py"])]
    raise ValueError(f"unknown check {kind}")


def run_stage(name, cmd, dst):
    """(failed, ran, what it said): failed is the check's verdict, ran False when it could not run."""
    res = subprocess.run(cmd, capture_output=True, text=True, cwd=dst)
    text = res.stdout + res.stderr
    (dst / (re.sub(r"[^A-Za-z0-9_.]+", "_", name) + ".log")).write_text(text)
    last = (res.stdout.strip().splitlines() or ["(no output)"])[-1]
    if name.startswith("rtl"):
        return res.returncode != 0, True, last
    if name.startswith("pytest"):
        failed = re.findall(r"(?m)^FAILED (\S+)", text)
        if res.returncode == 1 and failed:
            return True, True, f"{failed[0]}"
        if res.returncode == 0:
            return False, True, last
        return False, False, f"pytest exit {res.returncode}: {last}"
    key = "unknown_outputs" if name == "reset" else "failures"
    m = re.search(rf"(?m)^{key} = (\d+)$", res.stdout)
    if res.returncode != 0 or not m:
        return False, False, f"the check did not run ({last})"
    return int(m.group(1)) > 0, True, f"{key} = {m.group(1)}"


class Baseline:
    """Each stage once on an unslipped copy (build/slips/_none), on first use."""

    def __init__(self):
        self.done = {}
        self.dst = OUT / "_none"
        self.copied = False

    def passes(self, name, cmd):
        if name not in self.done:
            if not self.copied:
                copy_tree(self.dst)
                self.copied = True
            failed, ran, last = run_stage(name, cmd, self.dst)
            self.done[name] = (ran and not failed, last)
            if not self.done[name][0]:
                print(f"check {name} fails without a slip ({last}): see {self.dst}")
        return self.done[name][0]


def main():
    try:
        from_patches = patches()
    except SlipError as e:
        print(f"slips: {e}")
        return 2
    names = sys.argv[1:] or list(SLIPS) + list(from_patches)
    unknown = [n for n in names if n not in SLIPS and n not in from_patches]
    if unknown:
        print(f"slips: unknown slip(s) {unknown}")
        return 2
    base = Baseline()
    caught = missed = 0
    for name in names:
        start = time.time()
        dst = OUT / name
        copy_tree(dst)
        if name in SLIPS:
            kind, edits, about = SLIPS[name]
            first, named = FIRST.get(edits[0][0]), None
            why = apply(dst, edits)
        else:
            kind, named, about, path = from_patches[name]
            first = named
            why = apply_patch(dst, path)
        if why:
            print(f"slip {name}: cannot apply ({why})")
            missed += 1
            continue
        verdict = None
        for stage, cmd in stages(kind, first):
            if not base.passes(stage, cmd):
                print("slips: stopped (a check fails without a slip)")
                return 1
            failed, ran, last = run_stage(stage, cmd, dst)
            if not ran:
                verdict = f"MISSED ({stage} did not run: {last})"
                break
            if failed:
                verdict = f"caught by {stage} ({last})"
                if named and stage != f"pytest {named}":
                    verdict += f", not by its named test {named}"
                break
        if verdict is None:
            verdict = f"MISSED ({kind} passes)"
        if verdict.startswith("caught"):
            caught += 1
        else:
            missed += 1
        print(f"slip {name} [{about}]: {verdict}, {time.time() - start:.0f} s", flush=True)
    print(f"{caught} caught, {missed} missed")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cost: {(ru.ru_utime + ru.ru_stime) / 60:.2f} CPU minutes of the checks (user and system)")
    return 0 if missed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
