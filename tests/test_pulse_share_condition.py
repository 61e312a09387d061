"""The pulse-share bench's condition, aims and main (benches/pulse_share.py) with ngspice replaced by
a fake that writes known waveforms: a free ring of 250 ps (vbn 0.35 V), a pulse_gen whose pulse is
centred 60 ps after the reference edge, 40 ps wide, clk_bb 5 ps after its centre, 10 uA from its
supply; in the three locked runs the ring's timing error at each pulse is given (the fake reads the
reference edges and the step from the deck it is handed), so that the null, its spread and beta
early (0.40) and late (0.75) are known. The aims at their edges, in both orders. A second fake
whose free period changes before its last 16 periods, whose errors, pulse widths, clock places
differ pulse by pulse and whose supply current rises with time: the figures of pulse M1-1, the
supply over its reference cycle."""
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pulse_share as ps  # noqa: E402

PS = 1e-12
VDD = 0.7
T0 = 250 * PS
DELAY = 60 * PS
WIDTH = 40 * PS
CLK_AFTER = 5 * PS
SUPPLY = 10e-6
M1 = 10
R0 = [5.0, 3.0, 2.0, 1.5, 1.2, 1.1, 1.0, 1.0, 1.05, 1.0, 1.0, 1.0]     # e at pulses 0..11 (ps)
# the step runs: de(M1) = -10 / +10 ps (the pulse DSTEP later / earlier), de(M1+1) = -6 / +2.5 ps
EP = R0[:M1] + [R0[M1] - 10.0, R0[M1 + 1] - 6.0]
EM = R0[:M1] + [R0[M1] + 10.0, R0[M1 + 1] + 2.5]


def trapezoid(t, rise_mid, fall_mid, edge=10 * PS):
    up = np.clip((t - (rise_mid - edge / 2)) / edge, 0, 1)
    down = np.clip((t - (fall_mid - edge / 2)) / edge, 0, 1)
    return VDD * (up - down)


def pulses(t, centres):
    pulse = np.zeros_like(t)
    clk = np.zeros_like(t)
    for c in centres:
        pulse += trapezoid(t, c - WIDTH / 2, c + WIDTH / 2)
        clk += trapezoid(t, c + CLK_AFTER, c + CLK_AFTER + 100 * PS)
    return pulse, clk


class FakeNgspice:
    """run_ngspice's stand-in: known waveforms by run (the folder's name)."""

    def __init__(self, e_runs=None, t0=T0):
        self.e = e_runs or {"r0": R0, "rp": EP, "rm": EM}
        self.t0 = t0
        self.decks = {}

    def __call__(self, folder, deck, t_stop, names):
        run = Path(folder).name
        self.decks[run] = deck
        t = np.arange(0, t_stop + 0.25 * PS, 0.5 * PS)
        out = {"time": t}
        if run == "free":
            x = 0.3 * np.sin(2 * np.pi * t / self.t0)
            out |= {"v(p0)": 0.5 + x / 2, "v(n0)": 0.5 - x / 2, "v(vbn)": np.full_like(t, 0.35)}
        elif run == "delay":
            fr = 1 / float(re.search(r"pulse\(\{vdd\} 0 0\.3n 18p 18p \S+ (\S+)\)", deck)[1])
            pulse, clk = pulses(t, [0.3e-9 + DELAY, 0.3e-9 + 1 / fr + DELAY])
            out |= {"v(pulse)": pulse, "v(clk_bb)": clk, "i(vpg)": np.full_like(t, -SUPPLY)}
        else:
            a = re.search(r"Vra rsa 0 pulse\(\{vdd\} 0 (\S+) 18p 18p \S+ (\S+)\)", deck)
            b = re.search(r"Vrb rsb 0 pulse\(\{vdd\} 0 (\S+) ", deck)
            sw = float(re.search(r"\(time > (\S+)\)", deck)[1])
            tdref, tref, tdb = float(a[1]), float(a[2]), float(b[1])
            n = len(self.e[run])
            centres = [(tdb if tdref + k * tref > sw else tdref) + k * tref + DELAY for k in range(n)]
            pulse, clk = pulses(t, centres)
            x = np.zeros_like(t)
            for k, c in enumerate(centres):
                seg = (t >= c - 8 * self.t0) if k else np.ones_like(t, bool)
                cross = c - 2 * self.t0 + self.e[run][k] * PS
                x[seg] = 0.3 * np.sin(2 * np.pi * (t[seg] - cross) / self.t0)
            out |= {"v(p0)": 0.5 + x / 2, "v(n0)": 0.5 - x / 2, "v(pulse)": pulse, "v(clk_bb)": clk,
                    "i(vpg)": np.full_like(t, -SUPPLY)}
        return {k: out[k] for k in ["time"] + list(names)}


@pytest.fixture
def fake(monkeypatch):
    f = FakeNgspice()
    monkeypatch.setattr(ps, "run_ngspice", f)
    monkeypatch.setattr(ps, "setup", lambda folder, corner, temp, design: VDD)
    return f


def test_condition_full_known_answers(fake, tmp_path):
    res = ps.condition("present", "tt", 25, "full", M1, tmp_path)
    assert res["t0_ps"] == pytest.approx(250.0, rel=1e-6, abs=0)
    assert res["free_ghz"] == pytest.approx(4.0, rel=1e-6, abs=0)
    assert res["fref_null_mhz"] == pytest.approx(250.0, rel=1e-6, abs=0)
    assert res["vbn_v"] == pytest.approx(0.35, rel=1e-9, abs=0)
    assert res["ref_to_pulse_centre_ps"] == pytest.approx(60.0, abs=0.01)
    assert res["pulse_width_ps"] == pytest.approx(40.0, abs=0.01)
    assert res["pulse_share_pct"] == pytest.approx(16.0, abs=0.005)
    assert res["clk_minus_pulse_centre_ps"] == pytest.approx(5.0, abs=0.01)
    assert res["supply_ua"] == pytest.approx(10.0, rel=1e-6, abs=0)
    assert res["e_r0_ps"] == pytest.approx(R0, abs=0.01)
    assert res["e_rp_ps"] == pytest.approx(EP, abs=0.01)
    assert res["e_null_ps"] == pytest.approx(1.0, abs=0.01)
    assert res["e_null_spread_ps"] == pytest.approx(0.05, abs=0.005)
    assert res["beta_early"] == pytest.approx(0.40, abs=0.002)
    assert res["beta_late"] == pytest.approx(0.75, abs=0.002)
    assert res["band"] == 27 and res["code"] == 512
    # the step runs' reference moves DSTEP at pulse M1: later for rp, earlier for rm
    tda = float(re.search(r"Vra rsa 0 pulse\(\{vdd\} 0 (\S+) ", fake.decks["rp"])[1])
    assert float(re.search(r"Vrb rsb 0 pulse\(\{vdd\} 0 (\S+) ", fake.decks["rp"])[1]) - tda == pytest.approx(10 * PS, rel=1e-6, abs=0)
    assert float(re.search(r"Vrb rsb 0 pulse\(\{vdd\} 0 (\S+) ", fake.decks["rm"])[1]) - tda == pytest.approx(-10 * PS, rel=1e-6, abs=0)
    assert ps.aims(res) == 1


def test_condition_share_mode(fake, tmp_path):
    res = ps.condition("candidate", "ff", -20, "share", M1, tmp_path)
    assert "beta_early" not in res and res["band"] == 60
    assert res["pulse_width_ps"] == pytest.approx(40.0, abs=0.01)
    assert res["pulse_share_pct"] == pytest.approx(16.0, abs=0.005)
    assert res["clk_minus_pulse_centre_ps"] == pytest.approx(5.0, abs=0.01)
    assert res["supply_ua"] == pytest.approx(10.0, rel=1e-4, abs=0)
    assert set(fake.decks) == {"free", "delay"}
    # the candidate's pulse_gen takes vbn and the band bits
    assert "vbn b5 b4 b3 b2 b1 b0 pulse clk_bb" in fake.decks["delay"]


def test_condition_a_ring_twice_as_slow(monkeypatch, tmp_path):
    f = FakeNgspice(t0=2 * T0)
    monkeypatch.setattr(ps, "run_ngspice", f)
    monkeypatch.setattr(ps, "setup", lambda *a: VDD)
    res = ps.condition("present", "ss", 105, "share", M1, tmp_path)
    assert res["t0_ps"] == pytest.approx(500.0, rel=1e-6, abs=0)
    assert res["pulse_share_pct"] == pytest.approx(8.0, abs=0.005)


@pytest.mark.parametrize("tail, ok", [([1.0, 1.9, 1.0], True), ([1.0, 2.1, 1.0], False),
                                      ([2.1, 1.0, 1.0], False), ([1.0, 1.0, 2.1], False),
                                      ([1.0, 1.0, 1.9], True)])
def test_condition_unsettled_lock_fails(monkeypatch, tmp_path, tail, ok):
    r0 = R0[:M1 - 3] + tail + R0[M1:]
    f = FakeNgspice({"r0": r0, "rp": r0[:M1] + EP[M1:], "rm": r0[:M1] + EM[M1:]})
    monkeypatch.setattr(ps, "run_ngspice", f)
    monkeypatch.setattr(ps, "setup", lambda *a: VDD)
    if ok:
        assert ps.condition("present", "tt", 25, "full", M1, tmp_path)["e_null_spread_ps"] == pytest.approx(0.9, abs=0.01)
    else:
        with pytest.raises(ps.MeasureError, match="not settled"):
            ps.condition("present", "tt", 25, "full", M1, tmp_path)


def test_condition_without_a_pulse_fails(monkeypatch, tmp_path):
    f = FakeNgspice()

    def no_pulse(folder, deck, t_stop, names):
        d = f(folder, deck, t_stop, names)
        if "v(pulse)" in d:
            d["v(pulse)"] = np.zeros_like(d["time"])
        return d
    monkeypatch.setattr(ps, "run_ngspice", no_pulse)
    monkeypatch.setattr(ps, "setup", lambda *a: VDD)
    with pytest.raises(ps.MeasureError):
        ps.condition("present", "tt", 25, "share", M1, tmp_path)


# ---- the aims: share 15 to 20 %, beta early and late each >= 0.25

@pytest.mark.parametrize("share, ok", [(15.0, 1), (20.0, 1), (14.99, 0), (20.01, 0), (17.5, 1)])
def test_aims_share_edges(share, ok):
    assert ps.aims({"pulse_share_pct": share}) == ok
    assert ps.aims({"pulse_share_pct": share, "beta_early": 0.5, "beta_late": 0.5}) == ok


@pytest.mark.parametrize("early, late, ok", [(0.25, 0.25, 1), (0.2499, 0.9, 0), (0.9, 0.2499, 0),
                                             (0.30, 0.26, 1), (0.26, 0.30, 1), (-0.5, 0.5, 0)])
def test_aims_beta_edges_both_sides(early, late, ok):
    assert ps.aims({"pulse_share_pct": 17.0, "beta_early": early, "beta_late": late}) == ok


def test_main_records_and_fails_on_a_failed_condition(monkeypatch, tmp_path, capsys):
    calls = []

    def cond(design, corner, temp, mode, m1, out):
        calls.append((design, corner, temp))
        if corner == "ss":
            raise ps.MeasureError("no pulse fall")
        return {"design": design, "corner": corner, "temp_c": temp, "pulse_share_pct": 14.0}
    monkeypatch.setattr(ps, "condition", cond)
    rc = ps.main(["--design", "present", "--corners", "tt", "ss", "--temps", "nominal", "-20", "25",
                  "--mode", "share", "--out", str(tmp_path)])
    assert rc == 1
    # tt: nominal is 25 C, given once; ss: nominal 105 C, then -20 and 25 C
    assert calls == [("present", "tt", 25), ("present", "tt", -20), ("present", "ss", 105), ("present", "ss", -20),
                     ("present", "ss", 25)]
    r = json.loads((tmp_path / "present" / "tt_25c" / "result.json").read_text())
    assert r["aims_met"] == 0 and r["check"] == "ok"                 # 14 % is under the aim
    r = json.loads((tmp_path / "present" / "ss_105c" / "result.json").read_text())
    assert r["check"].startswith("FAIL no pulse fall")
    out = capsys.readouterr().out
    assert "conditions = 5\nfailed = 3" in out


def test_main_passes_when_every_condition_runs(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ps, "condition", lambda *a: {"pulse_share_pct": 16.0})
    assert ps.main(["--design", "candidate", "--corners", "ff", "--temps", "nominal", "--out", str(tmp_path)]) == 0
    assert json.loads((tmp_path / "candidate" / "ff_-20c" / "result.json").read_text())["aims_met"] == 1
    with pytest.raises(SystemExit):
        ps.main(["--m1", "2", "--out", str(tmp_path)])


def test_condition_with_a_one_row_free_run_fails(monkeypatch, tmp_path):
    f = FakeNgspice()

    def one_row(folder, deck, t_stop, names):
        d = f(folder, deck, t_stop, names)
        return {k: v[:1] for k, v in d.items()}
    monkeypatch.setattr(ps, "run_ngspice", one_row)
    monkeypatch.setattr(ps, "setup", lambda *a: VDD)
    with pytest.raises(ps.MeasureError):
        ps.condition("present", "tt", 25, "share", M1, tmp_path)


# ---- a condition on fakes that are not flat: the free ring's period changes before its last 16
# periods, the timing errors differ pulse by pulse, as do the pulses' widths and clk_bb's places,
# and pulse_gen's supply current rises with time

R0U = [5.0, 3.0, 2.0, 1.5, 1.2, 0.9, 1.3, 0.7, 1.4, 0.6, 0.2, 0.8]
EPU = R0U[:M1] + [R0U[M1] - 10.0, R0U[M1 + 1] - 6.0]
EMU = R0U[:M1] + [R0U[M1] + 10.0, R0U[M1 + 1] + 2.5]
I0, DI = 10e-6, 0.5e-6 / 1e-9          # the supply current: 10 uA at 0, 0.5 uA more a ns


def uneven_pulses(t, centres):
    """Pulse k 40 + 0.5 k ps wide, clk_bb rising 5 + 0.2 k ps after its centre."""
    pulse, clk = np.zeros_like(t), np.zeros_like(t)
    for k, c in enumerate(centres):
        w, ck = WIDTH + 0.5 * k * PS, CLK_AFTER + 0.2 * k * PS
        pulse += trapezoid(t, c - w / 2, c + w / 2)
        clk += trapezoid(t, c + ck, c + ck + 100 * PS)
    return pulse, clk


class UnevenNgspice(FakeNgspice):
    def __init__(self):
        super().__init__({"r0": R0U, "rp": EPU, "rm": EMU})
        self.edges = {}

    def __call__(self, folder, deck, t_stop, names):
        run = Path(folder).name
        d = super().__call__(folder, deck, t_stop, names)
        t = d["time"]
        if "i(vpg)" in d:
            d["i(vpg)"] = -(I0 + DI * t)
        if run == "free":                     # 240 ps up to 5 ns, then 250 ps (T0)
            ph = np.where(t < 5e-9, t / (240 * PS), 5e-9 / (240 * PS) + (t - 5e-9) / T0)
            x = 0.3 * np.sin(2 * np.pi * ph)
            d["v(p0)"], d["v(n0)"] = 0.5 + x / 2, 0.5 - x / 2
        elif run == "delay":
            fr = 1 / float(re.search(r"pulse\(\{vdd\} 0 0\.3n 18p 18p \S+ (\S+)\)", deck)[1])
            d["v(pulse)"], d["v(clk_bb)"] = uneven_pulses(t, [0.3e-9 + DELAY, 0.3e-9 + 1 / fr + DELAY])
            self.edges[run] = [0.3e-9, 0.3e-9 + 1 / fr]
        else:
            # the reference edges as the base fake places them (the step runs' from the switch on)
            a = re.search(r"Vra rsa 0 pulse\(\{vdd\} 0 (\S+) 18p 18p \S+ (\S+)\)", deck)
            tdb = float(re.search(r"Vrb rsb 0 pulse\(\{vdd\} 0 (\S+) ", deck)[1])
            sw = float(re.search(r"\(time > (\S+)\)", deck)[1])
            tdref, tref = float(a[1]), float(a[2])
            self.edges[run] = [(tdb if tdref + k * tref > sw else tdref) + k * tref for k in range(len(self.e[run]))]
            d["v(pulse)"], d["v(clk_bb)"] = uneven_pulses(t, [e + DELAY for e in self.edges[run]])
        return d


@pytest.fixture
def uneven(monkeypatch):
    f = UnevenNgspice()
    monkeypatch.setattr(ps, "run_ngspice", f)
    monkeypatch.setattr(ps, "setup", lambda *a: VDD)
    return f


def test_uneven_condition_t0_over_the_last_16_free_periods(uneven, tmp_path):
    res = ps.condition("present", "tt", 25, "full", M1, tmp_path)
    assert res["t0_ps"] == pytest.approx(250.0, rel=1e-6, abs=0)
    assert res["fref_null_mhz"] == pytest.approx(250.0, rel=1e-6, abs=0)


def test_uneven_condition_reads_pulse_m1_minus_1(uneven, tmp_path):
    res = ps.condition("present", "tt", 25, "full", M1, tmp_path)
    assert res["e_r0_ps"] == pytest.approx(R0U, abs=0.01)
    assert res["e_null_ps"] == pytest.approx(0.6, abs=0.01)
    assert res["e_null_spread_ps"] == pytest.approx(0.8, abs=0.01)          # pulses 7..9: 0.7, 1.4, 0.6
    assert res["pulse_width_ps"] == pytest.approx(44.5, abs=0.01)           # pulse 9
    assert res["pulse_share_pct"] == pytest.approx(44.5 / 250 * 100, abs=0.005)
    assert res["clk_minus_pulse_centre_ps"] == pytest.approx(6.8, abs=0.01)
    assert res["beta_early"] == pytest.approx(0.40, abs=0.002) and res["beta_late"] == pytest.approx(0.75, abs=0.002)


def test_uneven_condition_supply_over_the_cycle_before_pulse_m1_minus_1(uneven, tmp_path):
    res = ps.condition("present", "tt", 25, "full", M1, tmp_path)
    e = uneven.edges["r0"]
    assert res["supply_ua"] == pytest.approx((I0 + DI * (e[M1 - 2] + e[M1 - 1]) / 2) * 1e6, rel=1e-5, abs=0)


def test_uneven_share_mode_reads_the_second_pulse_and_its_cycle(uneven, tmp_path):
    res = ps.condition("present", "tt", 25, "share", M1, tmp_path)
    assert res["ref_to_pulse_centre_ps"] == pytest.approx(60.0, abs=0.01)    # from the first pulse
    assert res["pulse_width_ps"] == pytest.approx(40.5, abs=0.01)           # the second
    assert res["clk_minus_pulse_centre_ps"] == pytest.approx(5.2, abs=0.01)
    e = uneven.edges["delay"]
    assert res["supply_ua"] == pytest.approx((I0 + DI * (e[0] + e[1]) / 2) * 1e6, rel=1e-4, abs=0)
