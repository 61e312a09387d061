"""The pulse-share bench's measurements (benches/pulse_share.py): a trapezoid pulse and clock with
known edges (width, centre, clock place, in both signs), a sine with a known period, the timing
error at a pulse, beta from known error sequences (early and late, unequal), and missing or
garbled inputs, which must fail; the helpers' known answers (crossings each way, the first edge
strictly after, the pulse after t_from with a clock leading its rise, the last 16 free periods, the
timing error's window, the bits LSB first, the log's errors and end time)."""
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


# ---- the helpers' known answers

def test_crossings_each_direction_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
    v = np.array([-1.0, 1.0, -1.0, 3.0, 3.0])
    assert ps.crossings(t, v, 0.0, "rise") / PS == pytest.approx([0.5, 2.25], rel=0, abs=1e-9)
    assert ps.crossings(t, v, 0.0, "fall") / PS == pytest.approx([1.5], rel=0, abs=1e-9)
    assert ps.crossings(t, v, 0.0, "both") / PS == pytest.approx([0.5, 1.5, 2.25], rel=0, abs=1e-9)
    assert ps.crossings(t, v, 2.0, "rise") / PS == pytest.approx([2.75], rel=0, abs=1e-9)    # at its level
    for bad in ((t[:1], v[:1]), (t, v[:4]), (t.reshape(5, 1), v.reshape(5, 1))):
        with pytest.raises(ps.MeasureError):
            ps.crossings(*bad, 0.0, "rise")


def test_first_after_is_strictly_after():
    times = np.array([1.0, 2.0, 3.0])
    assert ps.first_after(times, 2.0, "edge") == 3.0 and ps.first_after(times, 0.5, "edge") == 1.0
    with pytest.raises(ps.MeasureError, match="no edge after"):
        ps.first_after(times, 3.0, "edge")


def test_pulse_at_the_first_pulse_after_t_from_and_a_clock_that_leads_its_rise():
    t = np.arange(0, 800 * PS, 0.1 * PS)
    pulse = trapezoid(t, 80 * PS, 120 * PS) + trapezoid(t, 375 * PS, 425 * PS)      # 40 ps at 100, 50 ps at 400
    clk = trapezoid(t, 60 * PS, 160 * PS) + trapezoid(t, 370 * PS, 470 * PS)        # the second 5 ps before its rise
    p = ps.pulse_at(t, pulse, clk, VDD, 200 * PS)
    assert (p["rise"] / PS, p["fall"] / PS) == (pytest.approx(375.0, abs=0.01), pytest.approx(425.0, abs=0.01))
    assert p["width"] / PS == pytest.approx(50.0, abs=0.01) and p["centre"] / PS == pytest.approx(400.0, abs=0.01)
    assert p["clk_minus_centre"] / PS == pytest.approx(-30.0, abs=0.01)
    p = ps.pulse_at(t, pulse, clk, VDD, 0.0)
    assert p["width"] / PS == pytest.approx(40.0, abs=0.01) and p["clk_minus_centre"] / PS == pytest.approx(-40.0, abs=0.01)


def test_free_period_the_last_16_before_the_end():
    # 240 ps to 4.5 ns, 250 ps to 9 ns, 300 ps after: the last 16 periods before 8.9 ns are 250 ps
    t = np.arange(0, 10e-9, 0.5 * PS)
    a, b = 4.5e-9, 9e-9
    ph = np.where(t < a, t / 240e-12, np.where(t < b, a / 240e-12 + (t - a) / 250e-12,
                                               a / 240e-12 + (b - a) / 250e-12 + (t - b) / 300e-12))
    x = 0.15 * np.sin(2 * np.pi * ph)
    assert ps.free_period(t, x, 8.9e-9) / PS == pytest.approx(250.0, abs=0.01)
    assert ps.free_period(t, x, 4.4e-9) / PS == pytest.approx(240.0, abs=0.01)


@pytest.mark.parametrize("e_ps, want_ps", [(-60.0, -60.0), (-65.0, 60.0), (40.0, 40.0), (60.0, 60.0)])
def test_timing_error_reads_the_first_crossing_after_2_25_periods_before(e_ps, want_ps):
    # crossings (either way) every half period, one at tp - 2 T0 + e: the first after tp - 562.5 ps
    t0, tp = 250 * PS, 2.0e-9
    t = np.arange(0, 3e-9, 0.1 * PS)
    x = 0.15 * np.sin(2 * np.pi * (t - (tp - 2 * t0 + e_ps * PS)) / t0)
    assert ps.timing_error(t, x, tp, t0) / PS == pytest.approx(want_ps, abs=0.01)


def test_bits_numbered_from_the_lsb():
    assert ps.bits("t", 16, 5) == "".join(f"Vt{k} t{k} 0 {{vdd*{int(k == 4)}}}\n" for k in range(5))
    text = ps.bits("b", 27, 6)                                          # 011011
    assert [ln.split()[1] for ln in text.splitlines() if ln.endswith("{vdd*1}")] == ["b0", "b1", "b3", "b4"]
    assert ps.bits("d", 512, 10, node="x").splitlines()[9] == "Vd9 x9 0 {vdd*1}"


def test_pg_line_of_each_design():
    assert ps.pg_line("present") == "xpg ref t4 t3 t2 t1 t0 pulse clk_bb vpg 0 pulse_gen"
    assert ps.pg_line("candidate") == "xpg ref t4 t3 t2 t1 t0 vbn b5 b4 b3 b2 b1 b0 pulse clk_bb vpg 0 pulse_gen"


@pytest.mark.parametrize("text", ["fatal error: no such model\n", "tran simulation(s) aborted\n",
                                  "Error: unknown subckt\n", "  ERROR while parsing\n"])
def test_check_log_fails_on_an_error_or_an_abort(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text("Circuit: deck\n" + text)
    with pytest.raises(ps.MeasureError):
        ps.check_log(log, 10e-9, 10e-9)


def test_check_log_end_time_tolerance(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: deck\n")
    ps.check_log(log, 10e-9, 10e-9 - 0.5 * PS)                          # within 1 ps (and 1e-6) of the stop
    with pytest.raises(ps.MeasureError, match="ended at"):
        ps.check_log(log, 10e-9, 10e-9 - 2 * PS)


def test_delay_deck_reference_at_the_given_frequency():
    text, t_stop = ps.delay_deck("present", 27, 0.35, 250e6)
    assert "Vrs rs 0 pulse({vdd} 0 0.3n 18p 18p 1.982e-09 4e-09)\n" in text
    assert t_stop == pytest.approx(0.3e-9 + 1.6 / 250e6, rel=1e-12, abs=0)
    assert "Vbn vbn 0 0.35\n" in text and ps.bits("b", 27, 6) in text and ps.bits("t", ps.TCODE, 5) in text
