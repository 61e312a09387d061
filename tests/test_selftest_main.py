"""The self-test bench's main (benches/selftest.py, full form at tt) on a fake run: the logic's build,
the kit cells and ngspice replaced; the fake writes a trace and waveforms of the defined end state
(seven search windows of a ring at 8 GHz, half of 16 x 1 GHz: 8 div8 edges a window, then FAIL with
cause 1, en and inj_en low, band 0, code 768) so that main passes, and with one thing changed each
(the lock pin high once, a window short of a count, a transient that ends early, a ring at 17 GHz)
main fails; the short form (2 GHz, SRCH_WIN 4) reads the ring from stage 0's differential output."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import selftest as st  # noqa: E402

VDD = 0.70
FREF = st.REF_HZ
T = 1 / FREF
T0 = st.REF_DELAY_PS * 1e-12
FAIL_STATUS = 10 | (1 << 11) | (1 << 6)


def trace_and_waves(t_stop, f_ring=8e9, lock_glitch=False, short_count=False, cfg=st.FULL):
    """The trace and waveforms of a run of the form cfg: from cycle 40 seven windows of SRCH_WIN + 1
    cycles, one every SETTLE + SRCH_WIN + 3 cycles, each counting the ring's div8 edges (f_ring / 8
    over SRCH_WIN cycles), then FAIL; the ring on clk_i and on stage 0's differential output."""
    fref = cfg["fref"]
    t_ref = 1 / fref
    n_cyc = int((t_stop - T0) / t_ref)
    step = cfg["settle"] + cfg["srch_win"] + 3
    lines, first_fail = [], 40 + 7 * step
    count = round(f_ring / 8 * cfg["srch_win"] / fref)
    windows = []
    for k in range(7):                                   # the six band trials and one fine trial
        ws = T0 + (40 + step * k) * t_ref
        windows.append((ws, ws + (cfg["srch_win"] + 1) * t_ref, count - (short_count and k == 3) * 2, 0, 768))
    for c in range(n_cyc):
        tc = T0 + c * t_ref
        for ws, wd, cnt, band, dac in windows:
            if abs(ws - tc) < t_ref / 2:
                lines.append(f"selftest: window start t_ns {ws * 1e9:.3f}")
            if abs(wd - tc) < t_ref / 2:
                lines.append(f"selftest: window done t_ns {wd * 1e9:.3f} count {cnt} band {band} dac {dac}")
        status = FAIL_STATUS if c >= first_fail else (2 if c < 40 + 6 * step else 3)
        lines.append(f"selftest: cycle {c} t_ns {tc * 1e9:.3f} status 0x{status:04x} band 0 dac 768")
    log = "\n".join(lines) + "\nLOOP_TRAN_DONE\n"
    t = np.arange(0, t_stop + 1e-13, 5e-12)
    fail_t = T0 + first_fail * t_ref - 0.5 * t_ref
    on = np.where(t < fail_t, VDD, 0.0)
    w = {"time": t, "v(en)": on, "v(inj_en)": np.zeros_like(t), "v(l_lock)": np.zeros_like(t),
         "v(l_calf)": np.where(t >= fail_t, VDD, 0.0)}
    if lock_glitch:
        w["v(l_lock)"] = np.where((t > 50e-9) & (t < 50.4e-9), VDD, 0.0)
    for k in range(st.NB):
        w[f"v(b{k})"] = np.zeros_like(t)
    for k in range(st.ND):
        w[f"v(d{k})"] = np.full_like(t, VDD * ((768 >> k) & 1))
    w["v(clk_i)"] = np.where(((t * f_ring) % 1.0) < 0.5, VDD, 0.0)
    x = 0.15 * np.sin(2 * np.pi * f_ring * t)
    w["v(xip.p0)"], w["v(xip.n0)"] = 0.45 + x / 2, 0.45 - x / 2
    w["v(div8)"] = np.where(((t * f_ring / 8) % 1.0) < 0.5, VDD, 0.0)
    return log, w


@pytest.fixture
def fake(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ilcm.limits.toml", tmp_path / "signoff")
    for leaf in st.loop.LEAVES:
        (tmp_path / "ip").mkdir(exist_ok=True)
        (tmp_path / "ip" / f"{leaf}.sp").write_text(f"* {leaf}\n")
    monkeypatch.setattr(st, "ROOT", tmp_path)
    monkeypatch.setattr(st, "build_logic", lambda run, corner, cfg, name: ("logic.vpi", "top"))
    monkeypatch.setattr(st.kitcells, "extract", lambda cells, path: None)
    monkeypatch.setattr(st.loop, "check_interface", lambda: None)
    monkeypatch.setattr(st, "deck_text", lambda *a: ("* deck", None))
    monkeypatch.setattr(st, "short_deck_text", lambda *a: ("* short deck", None))
    import header
    monkeypatch.setattr(header, "header", lambda corner, **kw: "* header")
    monkeypatch.setattr(sys, "argv", ["selftest.py", "tt"])
    monkeypatch.delenv("SELFTEST_MAX_CYCLES", raising=False)
    monkeypatch.delenv("SELFTEST_ANALYSE_ONLY", raising=False)
    opts = {}

    def run_ngspice(deck, log_path, env, prefix=""):
        cfg = st.SHORT if "short" in sys.argv else st.FULL
        n_est = st.estimate_cycles(cfg["bias_wait"]["tt"], cfg["srch_win"], cfg["settle"], cfg["fine_bits"])
        t_stop = T0 + (n_est + cfg["hold_cycles"] + 2) / cfg["fref"]
        log, w = trace_and_waves(t_stop - opts.get("early", 0.0), cfg=cfg,
                                 **{k: v for k, v in opts.items() if k != "early"})
        Path(log_path).write_text(log)
        names = list(w)
        np.savetxt(Path(log_path).parent / "waves.txt", np.column_stack([w[n] for n in names]),
                   header=" ".join(names), comments="", fmt="%.12e")

        class Done:
            returncode = 0
        return Done()
    monkeypatch.setattr(st.loop, "run_ngspice", run_ngspice)
    return opts


def test_main_passes_on_the_end_state(fake, capsys):
    st.main()
    figs = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figs["selftest_ok"] == "1" and figs["end_ok"] == "1"
    assert figs["band_final"] == "0" and figs["dac_final"] == "768" and figs["windows"] == "7"
    assert float(figs["ring_fastest_ratio"]) == pytest.approx(0.5, abs=0.01)
    assert float(figs["fail_offset_counts"]) == pytest.approx(8.0, abs=0.1)
    assert figs["state_sequence"] == "BAND-FINE-FAIL"


@pytest.mark.parametrize("opts, message", [
    ({"lock_glitch": True}, "unmet"),                   # the lock pin high once
    ({"short_count": True}, "unmet"),                   # a window's count 2 short of its edges
    ({"f_ring": 17e9}, "unmet"),                        # the ring above 16 x fref: not this case
    ({"early": 2e-9}, "ended"),                          # the transient stopped 2 ns early
])
def test_main_fails_on_one_condition(fake, opts, message):
    fake.update(opts)
    with pytest.raises((st.BenchError, st.m.MeasureError), match=message):
        st.main()


def test_main_fails_on_a_garbled_trace(fake, monkeypatch):
    real = st.loop.run_ngspice

    def garbled(deck, log_path, env, prefix=""):
        done = real(deck, log_path, env, prefix)
        text = Path(log_path).read_text().replace("status 0x", "status 0xZZ", 1)
        Path(log_path).write_text(text)
        return done
    monkeypatch.setattr(st.loop, "run_ngspice", garbled)
    with pytest.raises(st.BenchError, match="trace"):
        st.main()


def test_short_form_reads_the_ring_from_stage_0(fake, monkeypatch, capsys):
    """The short form (2 GHz, SRCH_WIN 4): the ring at 8 GHz read from p0 - n0 (there is no clk_i in
    its deck: the fake's clk_i there runs at 17 GHz, which would fail the ratio if it were read)."""
    monkeypatch.setattr(sys, "argv", ["selftest.py", "short", "tt"])
    real = st.loop.run_ngspice

    def wrong_clk(deck, log_path, env, prefix=""):
        done = real(deck, log_path, env, prefix)
        w = st.m.read_wrdata(Path(log_path).parent / "waves.txt")
        w["v(clk_i)"] = np.where(((w["time"] * 17e9) % 1.0) < 0.5, VDD, 0.0)
        names = list(w)
        np.savetxt(Path(log_path).parent / "waves.txt", np.column_stack([w[n] for n in names]),
                   header=" ".join(names), comments="", fmt="%.12e")
        return done
    monkeypatch.setattr(st.loop, "run_ngspice", wrong_clk)
    st.main()
    figs = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figs["selftest_ok"] == "1" and figs["short_form"] == "1" and figs["srch_win"] == "4"
    assert float(figs["ring_fastest_ratio"]) == pytest.approx(0.25, abs=0.01)
    assert float(figs["fail_offset_counts"]) == pytest.approx(6.0, abs=0.1)
