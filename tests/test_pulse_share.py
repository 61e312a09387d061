"""The pulse-share bench's measurements (benches/pulse_share.py): a trapezoid pulse and clock with
known edges (width, centre, clock place, in both signs), a sine with a known period, the timing
error at a pulse, beta from known error sequences (early and late, unequal), and missing or
garbled inputs, which must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pulse_share as ps  # noqa: E402

PS = 1e-12
VDD = 0.7


def trapezoid(t, rise_mid, fall_mid, edge=10 * PS):
    """0 .. VDD, linear edges of `edge` (0-100 %) centred on rise_mid and fall_mid."""
    up = np.clip((t - (rise_mid - edge / 2)) / edge, 0, 1)
    down = np.clip((t - (fall_mid - edge / 2)) / edge, 0, 1)
    return VDD * (up - down)


def test_pulse_width_centre_and_clock_late():
    t = np.arange(0, 400 * PS, 0.1 * PS)
    pulse = trapezoid(t, 100 * PS, 145 * PS)               # width 45 ps, centre 122.5 ps
    clk = trapezoid(t, 127.5 * PS, 300 * PS)                # rises 5 ps after the centre
    p = ps.pulse_at(t, pulse, clk, VDD, 50 * PS)
    assert p["width"] / PS == pytest.approx(45.0, abs=0.01)
    assert p["centre"] / PS == pytest.approx(122.5, abs=0.01)
    assert p["clk_minus_centre"] / PS == pytest.approx(5.0, abs=0.01)


def test_clock_early_gives_negative_place():
    t = np.arange(0, 400 * PS, 0.1 * PS)
    pulse = trapezoid(t, 100 * PS, 136 * PS)               # centre 118 ps
    clk = trapezoid(t, 110 * PS, 300 * PS)                  # 8 ps before the centre
    p = ps.pulse_at(t, pulse, clk, VDD, 50 * PS)
    assert p["width"] / PS == pytest.approx(36.0, abs=0.01)
    assert p["clk_minus_centre"] / PS == pytest.approx(-8.0, abs=0.01)


def test_pulse_without_fall_fails():
    t = np.arange(0, 400 * PS, 0.1 * PS)
    pulse = trapezoid(t, 100 * PS, 1.0)                     # never falls in the window
    clk = trapezoid(t, 120 * PS, 300 * PS)
    with pytest.raises(ps.MeasureError):
        ps.pulse_at(t, pulse, clk, VDD, 50 * PS)


def test_missing_clock_fails():
    t = np.arange(0, 400 * PS, 0.1 * PS)
    pulse = trapezoid(t, 100 * PS, 145 * PS)
    with pytest.raises(ps.MeasureError):
        ps.pulse_at(t, pulse, np.zeros_like(t), VDD, 50 * PS)


def test_clock_far_after_pulse_fails():
    t = np.arange(0, 600 * PS, 0.1 * PS)
    pulse = trapezoid(t, 100 * PS, 140 * PS)
    clk = trapezoid(t, 400 * PS, 500 * PS)                  # not this pulse's clock
    with pytest.raises(ps.MeasureError):
        ps.pulse_at(t, pulse, clk, VDD, 50 * PS)


def test_free_period_of_a_sine():
    t0 = 256 * PS
    t = np.arange(0, 8e-9, 0.5 * PS)
    x = 0.15 * np.sin(2 * np.pi * t / t0)
    assert ps.free_period(t, x, 7.9e-9) / PS == pytest.approx(256.0, abs=0.01)
    # a period twice as long is read as such (not a half-period count)
    t2 = np.arange(0, 10e-9, 0.5 * PS)
    x2 = 0.15 * np.sin(2 * np.pi * t2 / (2 * t0))
    assert ps.free_period(t2, x2, 9.9e-9) / PS == pytest.approx(512.0, abs=0.02)


def test_free_period_needs_17_crossings():
    t = np.arange(0, 2e-9, 0.5 * PS)
    x = 0.15 * np.sin(2 * np.pi * t / (256 * PS))          # 7 periods only
    with pytest.raises(ps.MeasureError):
        ps.free_period(t, x, 2e-9)


def test_timing_error_sign():
    t0 = 250 * PS
    t = np.arange(0, 3e-9, 0.2 * PS)
    late = 9.5 * PS                                         # the ring's crossings 9.5 ps after k T0
    x = 0.15 * np.sin(2 * np.pi * (t - late) / t0)
    tp = 2.0e-9                                             # a pulse centre on k T0
    assert ps.timing_error(t, x, tp, t0) / PS == pytest.approx(9.5, abs=0.01)
    early = -6.0 * PS
    x = 0.15 * np.sin(2 * np.pi * (t - early) / t0)
    assert ps.timing_error(t, x, tp, t0) / PS == pytest.approx(-6.0, abs=0.01)


def test_timing_error_without_crossing_fails():
    t = np.arange(0, 3e-9, 0.2 * PS)
    with pytest.raises(ps.MeasureError):
        ps.timing_error(t, np.full_like(t, 0.1), 2.0e-9, 250 * PS)


def test_beta_early_and_late_unequal():
    m1 = 7
    ref = [1e-12 * v for v in (10, 6, 4, 3.2, 3.0, 3.0, 3.1, 3.1, 3.2)]
    early = list(ref)
    late = list(ref)
    early[m1], early[m1 + 1] = ref[m1] - 10e-12, ref[m1 + 1] - 6e-12    # 40 % removed
    late[m1], late[m1 + 1] = ref[m1] + 10e-12, ref[m1 + 1] + 2.5e-12    # 75 % removed
    assert ps.beta_one(early, ref, m1) == pytest.approx(0.40, abs=1e-9)
    assert ps.beta_one(late, ref, m1) == pytest.approx(0.75, abs=1e-9)
    # swapped runs give other figures (not symmetric)
    assert ps.beta_one(ref, early, m1) == pytest.approx(0.40, abs=1e-9)
    assert ps.beta_one(late, early, m1) == pytest.approx(1 - 8.5 / 20, abs=1e-9)


def test_beta_without_step_or_pulses_fails():
    ref = [0.0] * 9
    with pytest.raises(ps.MeasureError):
        ps.beta_one(ref, ref, 7)
    with pytest.raises(ps.MeasureError):
        ps.beta_one(ref[:8], ref[:8], 7)


def test_spread():
    assert ps.spread([3e-12, 2.5e-12, 3.4e-12]) / PS == pytest.approx(0.9, abs=1e-9)
    with pytest.raises(ps.MeasureError):
        ps.spread([])


def test_read_wrdata_good_and_garbled(tmp_path):
    good = tmp_path / "out.txt"
    good.write_text(" time v(p0) v(n0)\n 0 0.1 0.2\n 1e-12 0.11 0.19\n 2e-12 0.12 0.18\n")
    d = ps.read_wrdata(good, ["v(p0)", "v(n0)"])
    assert d["v(n0)"][2] == pytest.approx(0.18, abs=1e-12)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" time v(p0) v(x)\n 0 0.1 0.2\n 1e-12 0.11 0.19\n 2e-12 0.12 0.18\n")
    with pytest.raises(ps.MeasureError):
        ps.read_wrdata(wrong, ["v(p0)", "v(n0)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(p0) v(n0)\n 0 0.1 0.2\n 1e-12 0.11\n 2e-12 0.12 0.18\n")
    with pytest.raises(ps.MeasureError):
        ps.read_wrdata(short, ["v(p0)", "v(n0)"])
    text = tmp_path / "text.txt"
    text.write_text(" time v(p0) v(n0)\n 0 0.1 0.2\n 1e-12 nope 0.19\n 2e-12 0.12 0.18\n")
    with pytest.raises(ps.MeasureError):
        ps.read_wrdata(text, ["v(p0)", "v(n0)"])
    with pytest.raises(ps.MeasureError):
        ps.read_wrdata(tmp_path / "missing.txt", ["v(p0)"])


def test_check_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: deck\nngspice-45 done\n")
    ps.check_log(log, 10e-9, 10e-9)
    with pytest.raises(ps.MeasureError):
        ps.check_log(log, 10e-9, 8e-9)                      # the run stopped early
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    with pytest.raises(ps.MeasureError):
        ps.check_log(log, 10e-9, 10e-9)
    with pytest.raises(ps.MeasureError):
        ps.check_log(tmp_path / "none.log", 10e-9, 10e-9)


def test_ring_line_puts_vbn_on_its_own_net_and_fails_on_other_ports(tmp_path):
    line = ps.ring_line()
    assert line == ("xr p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 "
                    "vbn vip 0 ring_osc")
    deck = ps.ring_deck("present", 27, "Vrs rs 0 {vdd}\n", 1e-9, ["v(p0)", "v(vbn)"], "free run")
    assert ".include ip/ring_osc.sp\n" in deck and line + "\n" in deck and "ring_osc_vbn" not in deck
    assert ".include ip/ring_osc.sp" not in ps.delay_deck("present", 27, 0.35, 250e6)[0]
    (tmp_path / "ip").mkdir()
    text = (ROOT / "ip" / "ring_osc.sp").read_text()
    for bad in (text.replace("+ vbn vdd vss params", "+ vdd vss params"),      # the ring before the port
                text.replace("+ vbn vdd vss params", "+ vdd vss vbn params"),  # the port elsewhere
                text.replace(".subckt ring_osc ", ".subckt ring_other ")):    # no ring_osc
        (tmp_path / "ip" / "ring_osc.sp").write_text(bad)
        with pytest.raises(ps.MeasureError):
            ps.ring_line(tmp_path)
    with pytest.raises(ps.MeasureError):
        ps.ring_line(tmp_path / "none")
