"""The detector-stage bench's main (benches/bbpd_stage.py) on a fake run folder, with its two kinds of
run (the block deck through run_block.sh, the replay decks through ngspice) replaced by logs with
known figures: stage 0 crosses 3 ps after the pulse centre (the clock at +5 ps), the candidate stage
3 at -40 ps and +85 ps (so -40 is the one nearest stage 0's: dsh = +43 ps), seeds 0..3 of the replays
with known offsets (stage 0: 1, 3, -1, 4 ps: sigma sqrt(7), mean 1, min -2, max 3); the recording's
columns reach the replay sources in their places; a block check that failed, a seed without a flip
and a missing figure fail."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bbpd_stage as bs  # noqa: E402

BLOCK_LOG = """band = 27
fref_null_mhz = 250
replay_ref_edge_s = 1.0e-9
clk_minus_pulse_centre_ps = 5
x_a_ps_stage0 = 3
x_b_ps_stage0 = 128
x_a_ps_stage3 = -40
x_b_ps_stage3 = 85
x_a_ps_stage1 = -90
x_b_ps_stage1 = 30
check = ok
"""
SEEDS = 3
OFFSETS = {0: [1.0, 3.0, -1.0, 4.0], 1: [0.0, 1.0, 2.0, 3.0], 3: [2.0, 2.5, 1.0, 2.0]}


def replay_log(stage):
    return "".join(f"e_off_ps_seed{s} = {v}\n" for s, v in enumerate(OFFSETS[stage]))


@pytest.fixture
def fake(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ilcm.limits.toml", tmp_path / "signoff")
    block = tmp_path / "build" / "blocks" / "bbpd_stage" / "tt"
    block.mkdir(parents=True)
    (block / "header.sp").write_text("* header\n")
    (block / ".spiceinit").write_text("set num_threads=1\n")
    t = np.arange(0, 50) * 1e-12
    np.savetxt(block / "wave8.txt", np.column_stack([t] + [np.full_like(t, k / 10) + t for k in range(8)]),
               header="time p0 n0 p1 n1 p2 n2 p3 n3", comments="")
    monkeypatch.setattr(bs, "ROOT", tmp_path)
    calls = []
    logs = {"block": BLOCK_LOG}

    def run(argv, cwd, env, log):
        calls.append((list(map(str, argv)), Path(cwd)))
        if "run_block.sh" in " ".join(map(str, argv)):
            return logs["block"]
        stage = int(str(argv[-1]).split("_s")[1].split(".")[0])
        # the replay source files as they are when this stage's replay runs
        calls[-1] += (np.loadtxt(Path(cwd) / "wave_t.txt"),)
        return logs.get(stage, replay_log(stage))
    monkeypatch.setattr(bs, "run", run)
    return tmp_path, calls, logs


def test_main_known_answers(fake, capsys):
    root, calls, _ = fake
    assert bs.main(["bbpd_stage.py", "tt", "--stage", "3", "--seeds", str(SEEDS)]) == 0
    out = capsys.readouterr().out
    figs = bs.figures(out)
    assert figs["x0_ps"] == 3.0 and figs["xk_ps"] == -40.0 and figs["dsh_ps"] == 43.0
    assert figs["offset_sigma_ps_s0"] == pytest.approx(np.sqrt(7), abs=0.0005)
    assert (figs["offset_mean_ps_s0"], figs["offset_min_ps_s0"], figs["offset_max_ps_s0"]) == (1.0, -2.0, 3.0)
    # stage 3: offsets 0.5, -1, 0: mean -1/6, sample sigma sqrt(7/12)
    assert figs["offset_sigma_ps_s3"] == pytest.approx(np.sqrt(7 / 12), abs=0.0005)
    assert figs["offset_mean_ps_s3"] == pytest.approx(-1 / 6, abs=0.0005)
    assert figs["e_off_ps_nominal_s3"] == 2.0 and figs["e_off_ps_s3_seed2"] == 1.0
    assert figs["seeds"] == SEEDS and figs["mismatched_devices_s0"] == 25
    folder = root / "build" / "bbpd_stage" / "tt"
    # the candidate's replay is moved by dsh, both from the recorded reference edge (0.3 ns - 1 ns)
    s3 = (folder / "replay_s3.sp").read_text()
    assert "dsh=4.300000e-11" in s3 and "let sh = -7.000000e-10 + $mid" in s3
    assert "dsh=0.000000e+00" in (folder / "replay_s0.sp").read_text()
    # the recording's columns: stage 0 and stage 2 to the loads, each stage's own to the detector
    w02 = np.loadtxt(folder / "wave02.txt")
    assert w02[0, 1:] == pytest.approx([0.0, 0.1, 0.4, 0.5], abs=1e-12)
    s0_src = next(c[2] for c in calls if c[0][-1] == "replay_s0.sp")
    s3_src = next(c[2] for c in calls if c[0][-1] == "replay_s3.sp")
    assert s0_src[0, 1:] == pytest.approx([0.0, 0.1], abs=1e-12)
    assert s3_src[0, 1:] == pytest.approx([0.6, 0.7], abs=1e-12)


def test_main_stage_1_takes_its_own_crossing(fake, capsys):
    """Stage 1 crosses at -90 and +30 ps: +30 is nearer stage 0's +3 (dsh = -27 ps)."""
    assert bs.main(["bbpd_stage.py", "tt", "--stage", "1", "--seeds", str(SEEDS)]) == 0
    figs = bs.figures(capsys.readouterr().out)
    assert figs["xk_ps"] == 30.0 and figs["dsh_ps"] == -27.0
    assert figs["offset_sigma_ps_s1"] == pytest.approx(1.0, abs=0.0005)      # offsets 1, 2, 3


def test_main_fails_on_a_failed_block_check(fake):
    _, _, logs = fake
    logs["block"] = BLOCK_LOG.replace("check = ok", "check = FAIL no lock")
    with pytest.raises(bs.StageError, match="check failed"):
        bs.main(["bbpd_stage.py", "tt", "--seeds", str(SEEDS)])


def test_main_fails_on_a_seed_without_a_flip(fake):
    _, _, logs = fake
    logs[3] = "e_off_ps_seed0 = 1\ne_off_ps_seed1 = 2\nno_flip_seed2 = q 0 at -25 ps\ne_off_ps_seed3 = 1\n"
    with pytest.raises(bs.StageError, match="did not flip"):
        bs.main(["bbpd_stage.py", "tt", "--seeds", str(SEEDS)])


def test_main_fails_on_a_missing_figure(fake):
    _, _, logs = fake
    logs["block"] = BLOCK_LOG.replace("replay_ref_edge_s = 1.0e-9\n", "")
    with pytest.raises(bs.StageError, match="replay_ref_edge_s"):
        bs.main(["bbpd_stage.py", "tt", "--seeds", str(SEEDS)])


@pytest.mark.parametrize("argv", [["tt", "--stage", "0"], ["tt", "--seeds", "1"], ["xx"]])
def test_main_rejects_bad_arguments(fake, argv):
    with pytest.raises(bs.StageError):
        bs.main(["bbpd_stage.py"] + argv)


@pytest.mark.parametrize("text", ["time p0 n0 p1 n1 p2 n2 p3 n3\n0 1 2 3 4 5 6 7 8\n",          # one row
                                  "time p0 n0 p1 n1 p2 n2 p3 n3\n0 1 2 3 4 5 6 7 8\n1e-12 1 2 3\n",   # ragged
                                  "time p0 n0\n0 1 2 3 4 5 6 7 8\n1e-12 1 2 3 x 5 6 7 8\n"])       # garbled
def test_main_fails_on_a_garbled_or_one_row_recording(fake, text):
    root, _, _ = fake
    (root / "build" / "blocks" / "bbpd_stage" / "tt" / "wave8.txt").write_text(text)
    with pytest.raises(bs.StageError):
        bs.main(["bbpd_stage.py", "tt", "--seeds", str(SEEDS)])


def test_main_fails_without_the_recording(fake):
    root, _, _ = fake
    (root / "build" / "blocks" / "bbpd_stage" / "tt" / "wave8.txt").unlink()
    with pytest.raises(OSError):
        bs.main(["bbpd_stage.py", "tt", "--seeds", str(SEEDS)])
