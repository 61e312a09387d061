"""Tests of the loop bench's progress lines (benches/loop.py run_ngspice): the logic's "loop: cycle"
lines that ngspice writes to its log while it runs are copied to the terminal, whole, in order, and
nothing else is. A stand-in for ngspice (a script named ngspice on PATH, in tmp_path) writes the
log in pieces, one line split across two writes."""
import io
import os
import stat
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import loop  # noqa: E402

FAKE = """#!/usr/bin/env python3
import sys, time
out = sys.stdout
out.write("Circuit: a deck\\nloop: cycle 0 dac 522 phase_ps 137.0 settled 0 step 0\\n"); out.flush()
time.sleep(0.6)
out.write("Warning: something\\nloop: cycle 1 dac 52"); out.flush()
time.sleep(0.6)
out.write("3 phase_ps 103.0 settled 0 step 0\\nnot a loop: cycle line\\n"); out.flush()
sys.exit(EXIT)
"""


def fake_ngspice(tmp_path, exit_code=0):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(FAKE.replace("EXIT", str(exit_code)))
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    env = os.environ.copy()
    env["PATH"] = f"{bin_dir}{os.pathsep}{env['PATH']}"
    deck = tmp_path / "run" / "loop.sp"
    deck.parent.mkdir()
    deck.write_text("* not read by the stand-in\n")
    return deck, env


def test_progress_lines_are_copied_whole_and_in_order(tmp_path):
    deck, env = fake_ngspice(tmp_path)
    echo = io.StringIO()
    proc = loop.run_ngspice(deck, deck.parent / "loop.log", env, echo=echo, poll_s=0.2)
    assert proc.returncode == 0
    assert echo.getvalue().splitlines() == [
        "loop: cycle 0 dac 522 phase_ps 137.0 settled 0 step 0",
        "loop: cycle 1 dac 523 phase_ps 103.0 settled 0 step 0",
    ]
    log = (deck.parent / "loop.log").read_text()
    assert "Warning: something" in log and "not a loop: cycle line" in log  # the log keeps everything


def test_the_exit_code_is_returned(tmp_path):
    deck, env = fake_ngspice(tmp_path, exit_code=3)
    proc = loop.run_ngspice(deck, deck.parent / "loop.log", env, echo=io.StringIO(), poll_s=0.2)
    assert proc.returncode == 3
