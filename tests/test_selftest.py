"""Tests of the self-test bench's measurements (benches/selftest.py): the end-state check on
synthetic traces (each condition unmet in turn fails), the trace parser (garbled or missing input
fails), the window checks against edges of a known frequency, the codes where the search ends, and
the co-simulation top in Icarus around a behavioural ring above and below the target."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
import selftest as st  # noqa: E402

VDD = 0.7
T = 1e-9  # reference period of the synthetic runs (1 GHz)


def synthetic(n_fail=10, n_before=20, band=0, dac=768, cause=1):
    """A trace that ends in FAIL (state 10, cal_fail, cause) after BIAS/BAND/FINE, and pins sampled
    4 a cycle: en and inj_en low from FAIL on, the codes at (band, dac) from FAIL on."""
    cycles = []
    states = [0] + [1] * 5 + [2] * (n_before - 8) + [3] * 2 + [10] * n_fail
    for k, s in enumerate(states):
        status = s | ((1 << 6) | (cause << 11) if s == 10 else 0)
        cycles.append(((k + 10) * T, status, band if s == 10 else 32, dac if s == 10 else 512))
    t = np.arange(0, (len(states) + 11) * T, T / 4)
    t_fail = cycles[len(states) - n_fail][0]
    after = t >= t_fail
    pins = {"time": t, "en": np.where(after, 0.0, VDD), "inj_en": np.zeros_like(t), "lock": np.zeros_like(t),
            "cal_fail": np.where(after, VDD, 0.0), "band": np.where(after, band, 32),
            "dac": np.where(after, dac, 512)}
    return cycles, pins


def test_end_state_passes_on_the_defined_end_state():
    cycles, pins = synthetic()
    f = st.end_state(cycles, pins, VDD)
    assert f["end_ok"] == 1
    assert f["state_sequence"] == "OFF-BIAS-BAND-FINE-FAIL"
    assert (f["state_final"], f["cause_final"], f["band_final"], f["dac_final"]) == (10, 1, 0, 768)
    assert f["hold_cycles"] == 10
    assert f["lock_seen"] == 0 and f["en_final"] == 0 and f["inj_en_final"] == 0 and f["codes_held"] == 1


def _fails(cycles, pins, **kw):
    return st.end_state(cycles, pins, VDD, **kw)["end_ok"] == 0


def test_each_end_condition_unmet_fails():
    # state not FAIL at the end
    cycles, pins = synthetic()
    cycles[-1] = (cycles[-1][0], (cycles[-1][1] & ~0xF) | 3, 0, 768)
    assert _fails(cycles, pins)
    # cause 2 instead of 1
    cycles, pins = synthetic(cause=2)
    assert _fails(cycles, pins)
    # STATUS.cal_fail low
    cycles, pins = synthetic()
    cycles[-1] = (cycles[-1][0], cycles[-1][1] & ~(1 << 6), 0, 768)
    assert _fails(cycles, pins)
    # the cal_fail pin low at the end
    cycles, pins = synthetic()
    pins["cal_fail"][-1] = 0.0
    assert _fails(cycles, pins)
    # STATUS.lock in one cycle, early
    cycles, pins = synthetic()
    cycles[8] = (cycles[8][0], cycles[8][1] | (1 << 4), 32, 512)
    assert _fails(cycles, pins)
    # the lock pin high at one sample
    cycles, pins = synthetic()
    pins["lock"][40] = VDD
    assert _fails(cycles, pins)
    # en high in the hold
    cycles, pins = synthetic()
    pins["en"][-3] = VDD
    assert _fails(cycles, pins)
    # inj_en high in the hold
    cycles, pins = synthetic()
    pins["inj_en"][-3] = VDD
    assert _fails(cycles, pins)
    # band not at its end
    cycles, pins = synthetic(band=1)
    assert _fails(cycles, pins)
    # the code not where the search ended
    cycles, pins = synthetic(dac=512)
    assert _fails(cycles, pins)
    # the code moving during the hold
    cycles, pins = synthetic()
    pins["dac"][-2] = 769
    assert _fails(cycles, pins)
    # too short a hold
    cycles, pins = synthetic(n_fail=3)
    assert _fails(cycles, pins)
    # FAIL left and entered again
    cycles, pins = synthetic()
    k = len(cycles) - 5
    cycles[k] = (cycles[k][0], 2, 0, 768)
    assert _fails(cycles, pins)


def test_end_state_side_sets_the_band():
    cycles, pins = synthetic(band=63, dac=256)
    assert st.end_state(cycles, pins, VDD, side="below")["end_ok"] == 1
    assert _fails(cycles, pins, side="above")
    cycles, pins = synthetic()
    assert _fails(cycles, pins, side="below")


def test_end_state_rejects_pins_of_unequal_length():
    cycles, pins = synthetic()
    pins["dac"] = pins["dac"][:-1]
    with pytest.raises(m.MeasureError):
        st.end_state(cycles, pins, VDD)


def test_expected_codes():
    assert st.expected_codes("above", 1) == (0, 768)
    assert st.expected_codes("below", 1) == (63, 256)
    assert st.expected_codes("above", 2) == (0, 896)
    assert st.expected_codes("below", 2) == (63, 128)
    with pytest.raises(st.BenchError):
        st.expected_codes("inside", 1)


def test_estimate_cycles():
    # 2 + 5 + 1 + (36 + 1) + 7 x (1 + 8 + 3)
    assert st.estimate_cycles(36, 8, 1, 1) == 129
    assert st.estimate_cycles(48, 8, 1, 1) == 141
    assert st.estimate_cycles(36, 16, 2, 2) == 2 + 5 + 1 + 37 + 8 * 21


GOOD_TRACE = """junk line from ngspice
selftest: cycle 0 t_ns 9.5000 status 0x0000 band 32 dac 512
selftest: window start t_ns 48.5000
selftest: cycle 1 t_ns 10.5000 status 0x0001 band 32 dac 512
selftest: window done t_ns 57.5000 count 3 band 32 dac 512
selftest: cycle 2 t_ns 11.5000 status 0x084a band 0 dac 768
"""


def test_parse_trace_reads_cycles_and_windows():
    tr = st.parse_trace(GOOD_TRACE)
    assert [c[1] for c in tr["cycles"]] == [0x0000, 0x0001, 0x084A]
    assert tr["cycles"][2][0] * 1e9 == pytest.approx(11.5, abs=1e-9)
    assert len(tr["windows"]) == 1
    t0, t1, count, band, dac = tr["windows"][0]
    assert (t0 * 1e9, t1 * 1e9) == (pytest.approx(48.5, abs=1e-9), pytest.approx(57.5, abs=1e-9))
    assert (count, band, dac) == (3, 32, 512)


@pytest.mark.parametrize("bad", [
    GOOD_TRACE.replace("count 3", "count x"),                 # an unknown value
    GOOD_TRACE.replace("status 0x0001", "status 0x00z1"),     # garbled
    GOOD_TRACE.replace("selftest: window start t_ns 48.5000\n", ""),   # done without start
    GOOD_TRACE + "selftest: cycle 3 t_ns 11.0000 status 0x084a band 0 dac 768\n",  # time going back
    "no trace at all\n",                                       # missing
    "",
])
def test_parse_trace_fails_on_garbled_or_missing(bad):
    with pytest.raises(m.MeasureError):
        st.parse_trace(bad)


def ring_edges(freqs, t_end, t_change=None):
    """Rising edges of a ring at freqs[0] (then freqs[1] from t_change) and of its div8."""
    t, edges, f = 0.0, [], freqs[0]
    while t < t_end:
        if t_change is not None and t >= t_change:
            f = freqs[1]
        t += 1 / f
        edges.append(t)
    edges = np.array(edges)
    return edges, edges[7::8]


def windows_for(counts, t_first=50e-9, n=8):
    """Seven windows of n + 1 cycles, 12 cycles apart (as the sequencer runs them)."""
    bands = [32, 16, 8, 4, 2, 1, 0]
    return [(t_first + 12 * k * T, t_first + (12 * k + n + 1) * T, c, b, 512) for k, (c, b) in enumerate(zip(counts, bands))]


def test_window_checks_known_ring():
    # a ring at 8.8 GHz: div8 at 1.1 GHz, 8.8 edges in 8 cycles of 1 GHz; 16 x fref = 16 GHz
    clk, div8 = ring_edges([8.8e9], 200e-9)
    f, rows = st.window_checks(windows_for([9] * 7), div8, clk, 1e9, max_step=2.2e-12)
    assert rows[0]["f_ring_ghz"] == pytest.approx(8.8, rel=1e-3, abs=0)
    assert rows[0]["count_from_f"] == pytest.approx(8.8, rel=1e-3, abs=0)
    assert all(r["edges_wave"] in (8, 9) for r in rows)
    assert f["counts_ok"] == 1 and f["decisions_ok"] == 1 and f["drift_ok"] == 1 and f["fail_margin_ok"] == 1
    assert f["ring_fastest_ratio"] == pytest.approx(0.55, rel=1e-3, abs=0)
    assert f["fail_offset_counts"] == pytest.approx(7.2, rel=1e-3, abs=0)
    assert f["steps_per_period_min"] == pytest.approx(1 / 8.8e9 / 2.2e-12, rel=1e-3, abs=0)
    assert f["steps_ok"] == 1


def test_window_checks_each_condition_fails():
    clk, div8 = ring_edges([8.8e9], 200e-9)
    # a count 2 away from the edges in the waveform
    f, _ = st.window_checks(windows_for([9, 9, 11, 9, 9, 9, 9]), div8, clk, 1e9)
    assert f["counts_ok"] == 0
    # a band bit kept (count >= 16) that the ring's frequency does not give: the decision differs
    f, _ = st.window_checks(windows_for([9, 16, 9, 9, 9, 9, 9]), div8, clk, 1e9)
    assert f["decisions_ok"] == 0
    # a fine trial that is not kept (count > 16) although the ring is slow
    f, _ = st.window_checks(windows_for([9, 9, 9, 9, 9, 9, 17]), div8, clk, 1e9)
    assert f["decisions_ok"] == 0
    # a ring within one count of the target: no sound decision
    clk2, div82 = ring_edges([15.5e9], 200e-9)
    f, _ = st.window_checks(windows_for([15] * 7), div82, clk2, 1e9)
    assert f["decisions_ok"] == 0
    # a ring 3.5 counts below the target: inside FAIL_TOL + 1, no sound cause-1 verdict
    clk3, div83 = ring_edges([12.5e9], 200e-9)
    f, _ = st.window_checks(windows_for([12] * 7), div83, clk3, 1e9)
    assert f["decisions_ok"] == 1 and f["fail_margin_ok"] == 0
    # the frequency moving by 10 % inside the first window
    clk4, div84 = ring_edges([8.0e9, 8.8e9], 200e-9, t_change=48e-9 + 3.5e-9)
    f, _ = st.window_checks(windows_for([8] * 7), div84, clk4, 1e9)
    assert f["drift_ok"] == 0
    # ... and inside the last one (the worst is taken over every window)
    clk5, div85 = ring_edges([8.8e9, 8.0e9], 200e-9, t_change=124e-9)
    f, _ = st.window_checks(windows_for([9] * 6 + [8]), div85, clk5, 1e9)
    assert f["drift_ok"] == 0 and f["drift_max_pct"] > 100 / 16
    # too large a step for the fastest ring
    f, _ = st.window_checks(windows_for([9] * 7), div8, clk, 1e9, max_step=2.4e-12)
    assert f["steps_ok"] == 0


def test_window_checks_fail_on_missing_input():
    clk, div8 = ring_edges([8.8e9], 200e-9)
    with pytest.raises(m.MeasureError):
        st.window_checks(windows_for([9] * 7)[:6], div8, clk, 1e9)      # a window missing
    w = windows_for([9] * 7)
    w[3] = (w[3][0], w[3][1] + 2 * T, 9, 4, 512)
    with pytest.raises(m.MeasureError):
        st.window_checks(w, div8, clk, 1e9)                              # a window of the wrong length
    with pytest.raises(m.MeasureError):
        st.window_checks(windows_for([9] * 7), div8, clk[clk < 60e-9], 1e9)  # the ring stopped


RTL = ["ilcm_pkg", "ilcm_sync", "ilcm_edge_count", "ilcm_win_count", "ilcm_lock_det", "ilcm_monitor", "ilcm_regs",
       "ilcm_handover", "ilcm_seq", "ilcm_track", "ilcm_ctrl"]


def run_top(tmp_path, f_div8_ghz, params=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    out = tmp_path / "tb.vvp"
    srcs = [str(ROOT / "rtl" / f"{f}.sv") for f in RTL] + [str(ROOT / "benches" / "selftest_cosim.sv"),
                                                           str(ROOT / "tests" / "rtl" / "tb_selftest_top.sv")]
    extra = [a for k, v in (params or {}).items() for a in ("-P", f"tb_selftest_top.{k}={v}")]
    subprocess.run(["iverilog", "-g2012", "-o", str(out), "-s", "tb_selftest_top",
                    "-P", f"tb_selftest_top.F_DIV8_GHZ={f_div8_ghz}", *extra, *srcs], check=True)
    text = subprocess.run(["vvp", "-n", str(out)], check=True, capture_output=True, text=True).stdout
    end = [ln for ln in text.splitlines() if ln.startswith("tb_selftest:")]
    assert len(end) == 1, text[-2000:]
    vals = dict(zip(end[0].split()[1::2], map(int, end[0].split()[2::2])))
    return text, vals


def test_top_in_icarus_above_the_range(tmp_path):
    text, v = run_top(tmp_path, 0.6)  # ring 4.8 GHz at band 0, 16 fref = 16 GHz
    assert (v["state"], v["cause"], v["cal_fail"], v["lock_seen"], v["en"], v["inj_en"]) == (10, 1, 1, 0, 0, 0)
    assert (v["band"], v["dac"]) == st.expected_codes("above", 1)
    tr = st.parse_trace(text)
    assert len(tr["windows"]) == 7
    first_fail = next(k for k, c in enumerate(tr["cycles"]) if c[1] & 0xF == 10)
    # the bench's estimate from the sequencer's budget (BIAS_WAIT 36): FAIL within one cycle of it
    t_fail_cycles = (tr["cycles"][first_fail][0] - 0.5e-9) / T - 1  # the STATUS read lags one edge
    assert abs(t_fail_cycles - st.estimate_cycles(36)) <= 1


def test_top_in_icarus_reference_below_the_range(tmp_path):
    # a ring faster than 16 fref at every band (div8 8 GHz / 1.63 at band 63: ring 39 GHz, 39 counts against 16), as with
    # a reference below the ring's range: every band bit kept, no fine bit
    _, v = run_top(tmp_path, 8.0)
    assert (v["state"], v["cause"], v["cal_fail"], v["lock_seen"], v["en"], v["inj_en"]) == (10, 1, 1, 0, 0, 0)
    assert (v["band"], v["dac"]) == st.expected_codes("below", 1)


def test_window_checks_fastest_in_both_orders():
    # windows 0..3 at one frequency, 4..6 at another (the change between windows 3 and 4), both ways
    t_change = 50e-9 + 12 * 3 * T + 10 * T
    for f_a, f_b in ((7.2e9, 8.8e9), (8.8e9, 7.2e9)):
        clk, div8 = ring_edges([f_a, f_b], 200e-9, t_change=t_change)
        counts = [int(round(f_a / 8 * 8 / 1e9))] * 4 + [int(round(f_b / 8 * 8 / 1e9))] * 3
        f, rows = st.window_checks(windows_for(counts), div8, clk, 1e9)
        assert f["ring_fastest_ghz"] == pytest.approx(8.8, rel=1e-3, abs=0)
        assert rows[0]["f_ring_ghz"] == pytest.approx(f_a / 1e9, rel=1e-3, abs=0)
        assert rows[6]["f_ring_ghz"] == pytest.approx(f_b / 1e9, rel=1e-3, abs=0)
        assert f["counts_ok"] == 1 and f["decisions_ok"] == 1


def test_end_state_lock_wave_glitch_fails():
    cycles, pins = synthetic()
    wave = np.zeros(1000)
    assert st.end_state(cycles, pins, VDD, lock_wave=wave)["end_ok"] == 1
    wave[500] = VDD
    assert _fails(cycles, pins, lock_wave=wave)


def test_pins_from_waves_samples_settled_levels():
    # band bit 5 switching 50 ps after the edge at 10 ns: the samples (1/8 of a cycle on) read it settled
    t = np.arange(0, 12e-9, 1e-12)
    w = {"time": t, "v(en)": np.zeros_like(t), "v(inj_en)": np.zeros_like(t), "v(l_lock)": np.zeros_like(t),
         "v(l_calf)": np.zeros_like(t)}
    for k in range(st.NB):
        w[f"v(b{k})"] = np.zeros_like(t)
    for k in range(st.ND):
        w[f"v(d{k})"] = np.full_like(t, VDD if k == 9 else 0.0)
    w["v(b5)"] = np.clip((t - 10.05e-9) / 20e-12, 0, 1) * VDD
    p = st.pins_from_waves(w, VDD, [9e-9, 10e-9, 11e-9], fref=1e9)
    assert len(p["time"]) == 12
    assert list(p["band"]) == [0] * 4 + [32] * 8
    assert set(p["dac"]) == {512}
    # sampled in the middle of the edge, the bit sits between the rails: that fails
    with pytest.raises(m.MeasureError):
        st.pins_from_waves(w, VDD, [10e-9 + 0.06e-9 - 1e-9 / 8], fref=1e9)


# ---- the short form (python3 benches/selftest.py short CORNER)
SHORT_TB = {"T_HALF_NS": 0.25, "BW": 66, "SW": 4, "ST": 1, "FB": 1, "FT": 3}


def test_parse_args():
    assert st.parse_args(["short", "ss"]) == (True, "ss")
    assert st.parse_args(["ff"]) == (False, "ff")
    assert st.parse_args(["short"])[0] is True
    for bad in (["short", "xx"], ["sf"], ["short", "tt", "ss"], ["tt", "short"]):
        with pytest.raises(st.BenchError):
            st.parse_args(bad)


def test_short_settings_estimate():
    # 2 + 5 + 1 + (66 + 1) + 7 x (1 + 4 + 3) at tt; ss 89, ff 59
    cfg = st.SHORT
    est = {c: st.estimate_cycles(cfg["bias_wait"][c], cfg["srch_win"], cfg["settle"], cfg["fine_bits"]) for c in "tt ss ff".split()}
    assert est == {"tt": 131, "ss": 154, "ff": 124}
    # the first window's edges come BIAS_WAIT + SETTLE + 2 cycles after en: at least 2.8 ns after the
    # bias settling to 1 % that the model bench measured (31.7, 43.1, 28.2 ns)
    for c, settle_ns in (("tt", 31.7), ("ss", 43.1), ("ff", 28.2)):
        t_first_ns = (cfg["bias_wait"][c] + cfg["settle"] + 2) / cfg["fref"] * 1e9
        assert 2.8 <= t_first_ns - settle_ns < 3.0


def test_short_top_in_icarus_above_the_range(tmp_path):
    # the short form's registers and 2 GHz reference; ring 8 GHz at band 0 (div8 1 GHz), 16 fref = 32 GHz
    text, v = run_top(tmp_path, 1.0, SHORT_TB)
    assert (v["state"], v["cause"], v["cal_fail"], v["lock_seen"], v["en"], v["inj_en"]) == (10, 1, 1, 0, 0, 0)
    assert (v["band"], v["dac"]) == st.expected_codes("above", 1)
    tr = st.parse_trace(text)
    assert len(tr["windows"]) == 7
    assert all(c < 2 * 4 for _, _, c, _, _ in tr["windows"])
    first_fail = next(k for k, c in enumerate(tr["cycles"]) if c[1] & 0xF == 10)
    t_half = 0.25e-9
    t_fail_cycles = (tr["cycles"][first_fail][0] - t_half) / (2 * t_half) - 1  # the STATUS read lags one edge
    assert abs(t_fail_cycles - st.estimate_cycles(66, 4, 1, 1)) <= 1
    # each window spans SRCH_WIN + 1 = 5 cycles of 0.5 ns
    for t0, t1, *_ in tr["windows"]:
        assert (t1 - t0) * 1e9 == pytest.approx(2.5, abs=0.01)


def test_ring_edges_differential():
    t = np.linspace(0, 2e-9, 20001)
    f = 5e9
    vp = 0.45 + 0.15 * np.sin(2 * np.pi * f * t)
    vn = 0.45 - 0.15 * np.sin(2 * np.pi * f * t)
    e = st.ring_edges_differential(t, vp, vn, VDD)
    # rising zero crossings of sin at k / f, k = 1 .. 9 (t = 0 is the start, not a crossing)
    assert len(e) == 9
    assert e[0] * 1e12 == pytest.approx(200.0, abs=0.05)
    assert np.diff(e) * 1e12 == pytest.approx(np.full(8, 200.0), abs=0.05)
    # swapped inputs give the other edge: half a period later
    e2 = st.ring_edges_differential(t, vn, vp, VDD)
    assert e2[0] * 1e12 == pytest.approx(100.0, abs=0.05)
    # a few mV of kick before the ring starts are no edges
    small = 0.003 * np.sin(2 * np.pi * f * t)
    assert len(st.ring_edges_differential(t, 0.45 + small, 0.45 - small, VDD)) == 0
    with pytest.raises(m.MeasureError):
        st.ring_edges_differential(t, vp, vn[:-1], VDD)
    with pytest.raises(m.MeasureError):
        st.ring_edges_differential(t, np.where(t > 1e-9, np.nan, vp), vn, VDD)


def test_window_checks_short_windows():
    # the short form: 2 GHz reference, SRCH_WIN 4 (target 8), a ring at 7.9 GHz: 1.975 counts a window
    fref, n = 2e9, 4
    tr = 1 / fref
    clk, div8 = ring_edges([7.9e9], 200e-9)
    bands = [32, 16, 8, 4, 2, 1, 0]
    wins = [(50e-9 + 8 * k * tr, 50e-9 + (8 * k + n + 1) * tr, 2, b, 512) for k, b in enumerate(bands)]
    f, rows = st.window_checks(wins, div8, clk, fref, srch_win=n, max_step=2.2e-12, min_edges=5)
    assert rows[0]["count_from_f"] == pytest.approx(1.975, rel=1e-3, abs=0)
    assert f["ring_fastest_ratio"] == pytest.approx(7.9 / 32, rel=1e-3, abs=0)
    assert f["fail_offset_counts"] == pytest.approx(6.025, rel=1e-3, abs=0)
    assert f["counts_ok"] == 1 and f["decisions_ok"] == 1 and f["drift_ok"] == 1 and f["fail_margin_ok"] == 1
    # a window of 2 ns at 2.2 GHz holds 4 edges: fewer than min_edges 5 fails
    clk2, div82 = ring_edges([2.2e9], 200e-9)
    with pytest.raises(m.MeasureError):
        st.window_checks([(a, b, 0, c, d) for a, b, _, c, d in wins], div82, clk2, fref, srch_win=n, min_edges=5)


def test_pins_from_waves_eighths():
    fref = 2e9
    t = np.linspace(0, 5e-9, 5001)
    w = {"time": t}
    for name in ["v(en)", "v(inj_en)", "v(l_lock)", "v(l_calf)"] + [f"v(b{k})" for k in range(6)] + \
            [f"v(d{k})" for k in range(10)]:
        w[name] = np.zeros_like(t)
    w["v(d9)"] = np.full_like(t, VDD)
    # d8 rises 62 ps after the edge at 1 ns: the 1/8 sample (62.5 ps) sits on the edge, 3/8 does not
    w["v(d8)"] = np.interp(t, [0, 1.05e-9, 1.07e-9, 5e-9], [0, 0, VDD, VDD])
    pins = st.pins_from_waves(w, VDD, [1e-9, 1.5e-9], fref, (3, 5, 7))
    assert list(pins["dac"]) == [768] * 6
    assert pins["time"][0] * 1e12 == pytest.approx(1187.5, abs=1e-6)
    with pytest.raises(m.MeasureError):
        st.pins_from_waves(w, VDD, [1e-9, 1.5e-9], fref, (1, 3, 5, 7))


def test_short_deck_holds_the_blocks_and_ties():
    text, save = st.short_deck_text(Path("/run"), "* header", "* leaves", Path("/m.sp"), "selftest_short_tt",
                                    VDD, "tt", 74.3e-9, 2.2, 2e9)
    lines = text.splitlines()
    assert any("selftest_core.sp" in ln and ln.startswith(".include") for ln in lines)
    assert not any("ilcm_analog.sp" in ln for ln in lines)
    xip = [ln for ln in lines if ln.startswith("xip ")]
    assert len(xip) == 1 and xip[0].split()[-2:] == ["selftest_core", "wmult=1"]
    # one kit INVx1 on each pin that reaches a block, none on the trim (it reaches only pulse_gen)
    inv = {ln.split()[4] for ln in lines if ln.startswith("Xo_")}
    assert inv == set(st.SHORT_PINS) and not any(p.startswith("tr") for p in inv)
    a2d = next(ln for ln in lines if ln.startswith("Aa2d"))
    ins, outs = (part.split("]")[0].split() for part in a2d.split("[")[1:])
    assert ins == ["tie0"] * 8 + ["div8_l", "tie0", "rst_l", "ref_l"]
    assert len(set(outs)) == 12
    core = next(ln for ln in lines if ln.startswith("Acore"))
    assert len(core.split("] [")[1].split("]")[0].split()) == 29
    assert "v(xip.p0)" in save and "v(xip.n0)" in save and "v(clk_i)" not in save
    # the reference at 2 GHz: 500 ps period
    assert "500.000p)" in next(ln for ln in lines if ln.startswith("Vra"))


def test_short_core_instances_match_the_macro():
    # the short core keeps every ring-side instance of the macro: ring_osc, the dividers and their
    # dummies as they are; a dummy input network in place of each tap it leaves out
    core = (ROOT / "benches" / "selftest_core.sp").read_text().splitlines()
    macro = (ROOT / "ip" / "ilcm_analog.sp").read_text().splitlines()

    def insts(lines):
        return {ln.split()[0]: ln.split() for ln in lines if ln.startswith("x")}
    c, a = insts(core), insts(macro)
    for name in ("xdv1", "xdv2", "xdv3", "xdd0", "xdd2", "xdd3", "xbb1", "xbb3", "xod1a", "xod1b", "xod3a", "xod3b"):
        assert c[name] == a[name], name
    for name, taps in (("xbb0", ["p0", "n0"]), ("xbb2", ["p2", "n2"])):
        assert a[name][2:4] == taps and c[name][1:3] == taps and c[name][-2] == "bbpd_dummy"
    for name, real, taps in (("xod0a", "xoi", ["p0", "n0"]), ("xod0b", "xoib", ["n0", "p0"]),
                             ("xod2a", "xoq", ["p2", "n2"]), ("xod2b", "xoqb", ["n2", "p2"])):
        assert a[real][1:3] == taps and c[name][1:3] == taps and c[name][-2] == "d2s_dummy"
    assert c["xring"][9] == "vss" and a["xring"][9] == "pulse"   # pulse tied low (injection off)
    assert [k for k in c if k not in a] == ["xod0a", "xod0b", "xod2a", "xod2b"]


# ---- the bench's verdict (selftest_ok, factored out of main)

GOOD = {"end_ok": 1, "counts_ok": 1, "decisions_ok": 1, "drift_ok": 1, "fail_margin_ok": 1, "steps_ok": 1,
        "ring_fastest_ratio": 0.68}


def test_selftest_ok_when_every_condition_holds():
    assert st.selftest_ok(dict(GOOD)) == 1
    assert st.selftest_ok(dict(GOOD, ring_fastest_ratio=0.999)) == 1


@pytest.mark.parametrize("key", ["end_ok", "counts_ok", "decisions_ok", "drift_ok", "fail_margin_ok", "steps_ok"])
def test_selftest_ok_each_condition_unmet_fails(key):
    assert st.selftest_ok(dict(GOOD, **{key: 0})) == 0


def test_selftest_ok_ratio_at_or_above_one_fails():
    # at 16 x fref exactly the search could find its target: the case is not run (< 1, not <= 1)
    assert st.selftest_ok(dict(GOOD, ring_fastest_ratio=1.0)) == 0
    assert st.selftest_ok(dict(GOOD, ring_fastest_ratio=1.3)) == 0


def test_selftest_ok_missing_figure_fails():
    no_steps = dict(GOOD)
    del no_steps["steps_ok"]
    assert st.selftest_ok(no_steps) == 0
    no_end = dict(GOOD)
    del no_end["end_ok"]
    with pytest.raises(KeyError):
        st.selftest_ok(no_end)
