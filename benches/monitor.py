"""Monitor bench: the largest error of the self-test monitor's frequency measurement.

Builds benches/monitor.sv (the logic around the model, ring held by overrides) under Verilator in
build/monitor/ and runs it with each parameter file of PARAMS (the test parameters at 200, 250 and
300 MHz of reference). Each point gives the model's true ring frequency f and the monitor's count C
of div8 edges over 1024 reference cycles; the monitor's measured frequency is f_m = 8 C fref / 1024
and its error 100 |f_m - f| / f. Prints
  error_pct = X      the largest error over every point (both signs of the ring's offset)
  points = N
  cpu_minutes = N    the bench's own cost (build and runs, CPU of one core)
and a comment line a point. Exit status non-zero only when the bench cannot run (a build or a run
that fails, a garbled or missing point).
Usage: python3 benches/monitor.py
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402  (the shared Verilator build)
from cpu_cost import cost_line  # noqa: E402  (the bench's own cost)

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ["model_params_typ.txt", "model_params_fref200.txt", "model_params_fref300.txt"]
MON_WIN = 1024
POINT_RE = re.compile(r"^point (\S+) (\S+) (\S+)$")
POINTS_RE = re.compile(r"^points (\d+)$")


def parse_points(text):
    """[(f_true_hz, count, fref_hz)] from a run's output; ValueError when garbled or incomplete."""
    pts = []
    declared = None
    for line in text.splitlines():
        if line.startswith("point "):
            m = POINT_RE.match(line)
            if not m:
                raise ValueError(f"garbled point line: {line!r}")
            f, c, r = float(m.group(1)), int(m.group(2)), float(m.group(3))
            if not (f > 0 and r > 0 and c >= 0):
                raise ValueError(f"point out of range: {line!r}")
            pts.append((f, c, r))
        else:
            m = POINTS_RE.match(line)
            if m:
                declared = int(m.group(1))
    if declared is None:
        raise ValueError("the run did not finish (no 'points' line)")
    if declared != len(pts) or not pts:
        raise ValueError(f"{len(pts)} points read, {declared} declared")
    return pts


def error_pct(f_true, count, fref, win=MON_WIN):
    """Monitor error in % of the true frequency: f_m = 8 count fref / win."""
    f_meas = 8.0 * count * fref / win
    return 100.0 * abs(f_meas - f_true) / f_true


def worst(points):
    """The point with the largest error and that error."""
    if not points:
        raise ValueError("no points")
    errs = [error_pct(*p) for p in points]
    i = max(range(len(errs)), key=lambda k: errs[k])
    return points[i], errs[i]


def main():
    out = ROOT / "build" / "monitor"
    try:
        exe = logic.build_verilator("monitor_bench", ROOT / "benches" / "monitor.sv", out)
    except (RuntimeError, FileNotFoundError) as exc:
        print(f"monitor.py: {exc}", file=sys.stderr)
        return 1
    allpts = []
    for p in PARAMS:
        res = subprocess.run([str(exe), f"+params={ROOT / 'tests' / 'cases' / p}"],
                             capture_output=True, text=True, timeout=600, cwd=out)
        (out / f"{p}.log").write_text(res.stdout + res.stderr)
        if res.returncode != 0:
            print(f"monitor.py: the run with {p} failed (status {res.returncode})", file=sys.stderr)
            return 1
        try:
            pts = parse_points(res.stdout)
        except ValueError as exc:
            print(f"monitor.py: {p}: {exc}", file=sys.stderr)
            return 1
        for f, c, r in pts:
            print(f"# {p}: f = {f:.6e} Hz, count {c}, measured {8 * c * r / MON_WIN:.6e} Hz, "
                  f"error {error_pct(f, c, r):.4f} %")
        allpts += pts
    (f, c, r), e = worst(allpts)
    print(f"# worst: f = {f:.6e} Hz, count {c}, fref {r:.4e} Hz")
    print(f"error_pct = {e:.4f}")
    print(f"points = {len(allpts)}")
    print(cost_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
