"""benches/ring_start.py: the ring's steady start (structure read from the netlists, the table's
use, the fit of a generating run), on small known inputs."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_start as rs  # noqa: E402

HEADER = ".include /pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"

BANK = """.subckt band_bank outp outn b1 b0 vdd vss
C0p outp a0 1f
C0n outn c0 1f
Ns0 a0 b0 c0 vss nmos_lvt l=21n nfin=2
Ra0 a0 vss 1meg
C1p outp x1 2f
C1n outn y1 2f
Ns1 y1 b1 x1 vss nmos_lvt l=21n nfin=4
.ends band_bank
"""


def entry(nb=2):
    return {"cm": 0.6,
            "snap": {"p0": 0.001, "n0": -0.001, "p1": 0.1, "n1": -0.1, "p2": 0.02, "n2": -0.02, "p3": -0.1, "n3": 0.1},
            "bits": {str(b): {"on": {"m": 0.001 * (b + 1), "g": 0.05}, "off": {"m": -0.002, "g": 0.9}}
                     for b in range(nb)}}


def test_bank_switches_reads_sides_by_capacitor():
    # bit 1's switch is written source-first: its p side is still the node on outp's capacitor
    assert rs.bank_switches(BANK) == [(0, "a0", "c0"), (1, "x1", "y1")]


def test_bank_switches_fails_on_a_switch_off_the_capacitors():
    bad = BANK.replace("C1p outp x1 2f", "C1p vss x1 2f")
    with pytest.raises(rs.RingStartError):
        rs.bank_switches(bad)


def test_the_real_ring_has_a_bank_on_every_stage():
    banks, switches = rs.structure()
    assert sorted(banks.values()) == [0, 1, 2, 3]
    assert [b for b, _, _ in switches] == list(range(6))


def test_ring_banks_fails_on_a_missing_stage():
    text = (ROOT / "ip" / "ring_osc.sp").read_text().replace("xbk3 p3 n3", "xbk3 p2 n2")
    with pytest.raises(rs.RingStartError):
        rs.ring_banks(text)


def test_condition_from_header():
    assert rs.condition(HEADER) == "tt_0.700V_25C"
    assert rs.condition(HEADER.replace("TT", "SS").replace("25", "105").replace("0.7", "0.665")) == "ss_0.665V_105C"
    with pytest.raises(rs.RingStartError):
        rs.condition(".temp 25\n.param vdd=0.7\n")


def test_state_uses_each_bits_line_at_the_band():
    struct = ({"xbk0": 0, "xbk1": 1, "xbk2": 2, "xbk3": 3}, [(0, "a0", "c0"), (1, "a1", "c1")])
    table = {"conditions": {"tt_0.700V_25C": entry()}}
    st = rs.state(HEADER, 0b01, 2, table, struct)  # bit 0 on, bit 1 off
    assert st["p1"] == pytest.approx(700.0e-3, abs=1e-12)
    assert st["n1"] == pytest.approx(500.0e-3, abs=1e-12)
    # bit 0 on at stage 1: m 1 mV + 0.05 x (+100 mV) = 6 mV on a, 1 - 5 = -4 mV on c
    assert st["xbk1.a0"] * 1e3 == pytest.approx(6.0, abs=1e-9)
    assert st["xbk1.c0"] * 1e3 == pytest.approx(-4.0, abs=1e-9)
    # bit 1 off at stage 1: -2 mV + 0.9 x (+-100 mV)
    assert st["xbk1.a1"] * 1e3 == pytest.approx(88.0, abs=1e-9)
    assert st["xbk1.c1"] * 1e3 == pytest.approx(-92.0, abs=1e-9)
    # the other band swaps the lines
    st2 = rs.state(HEADER, 0b10, 2, table, struct)
    assert st2["xbk1.a0"] * 1e3 == pytest.approx(88.0, abs=1e-9)
    assert len(st) == 8 + 4 * 2 * 2


def test_state_fails_on_a_missing_condition_or_a_garbled_entry():
    struct = ({"xbk0": 0, "xbk1": 1, "xbk2": 2, "xbk3": 3}, [(0, "a0", "c0"), (1, "a1", "c1")])
    with pytest.raises(rs.RingStartError, match="generate"):
        rs.state(HEADER.replace("25", "105"), 1, 2, {"conditions": {"tt_0.700V_25C": entry()}}, struct)
    bad = entry()
    bad["bits"]["1"]["off"]["g"] = float("nan")
    with pytest.raises(rs.RingStartError):
        rs.state(HEADER, 0, 2, {"conditions": {"tt_0.700V_25C": bad}}, struct)
    del bad["bits"]["1"]
    with pytest.raises(rs.RingStartError):
        rs.state(HEADER, 0, 2, {"conditions": {"tt_0.700V_25C": bad}}, struct)
    with pytest.raises(rs.RingStartError):
        rs.state(HEADER, 4, 2, {"conditions": {"tt_0.700V_25C": entry()}}, struct)  # band beyond 2 bits


def test_ic_map_names():
    got = rs.ic_map({"p0": 0.6, "xbk0.a5": 0.01}, "xip.", "xip.xring.")
    assert got == {"xip.p0": 0.6, "xip.xring.xbk0.a5": 0.01}


def test_the_committed_table_covers_the_benches_conditions():
    # the loop bench's corners at their own temperatures and the 2x-wire bench's temperatures
    table = rs.load()
    need = ["tt_0.700V_25C", "ss_0.665V_105C", "ff_0.735V_-20C"]
    assert [k for k in need if k not in table["conditions"]] == []
    for key, e in table["conditions"].items():
        assert 0.4 < e["cm"] < 0.735, key
        assert set(e["bits"]) == {str(b) for b in range(6)}, key


def synthetic_run(cm=0.598, period=250e-12, amp=0.15, n=60, band=0b01, m_on=0.002, g_on=0.04, m_off=-0.001,
                  g_off=0.93):
    t = np.linspace(0.0, n * period, n * 200 + 1)
    w = {"time": t}
    for s in range(4):
        ph = 2 * math.pi * t / period - s * math.pi / 4
        w[f"v(p{s})"] = cm + amp * np.sin(ph)
        w[f"v(n{s})"] = cm - amp * np.sin(ph)
        for bit, (a, c) in enumerate((("a0", "c0"), ("a1", "c1"))):
            mm, g = (m_on, g_on) if (band >> bit) & 1 else (m_off, g_off)
            w[f"v(xr.xbk{s}.{a})"] = mm + g * (w[f"v(p{s})"] - cm)
            w[f"v(xr.xbk{s}.{c})"] = mm + g * (w[f"v(n{s})"] - cm)
    return w


def test_fit_run_recovers_known_lines_and_snapshot():
    banks = {"xbk0": 0, "xbk1": 1, "xbk2": 2, "xbk3": 3}
    sw = [(0, "a0", "c0"), (1, "a1", "c1")]
    fit = rs.fit_run(synthetic_run(), 0.7, banks, sw, 0b01, last_s=5e-9)
    assert fit["cm"] * 1e3 == pytest.approx(598.0, abs=0.05)
    assert fit["bits"]["0"]["on"]["m"] * 1e3 == pytest.approx(2.0, abs=0.01)
    assert fit["bits"]["0"]["on"]["g"] == pytest.approx(0.04, abs=1e-4)
    assert fit["bits"]["1"]["off"]["m"] * 1e3 == pytest.approx(-1.0, abs=0.01)
    assert fit["bits"]["1"]["off"]["g"] == pytest.approx(0.93, abs=1e-4)
    # at stage 0's rising crossing: stage 0 at cm, stage 2 (90 degrees later) at its low peak
    assert fit["snap"]["p0"] * 1e3 == pytest.approx(0.0, abs=0.5)
    assert fit["snap"]["p2"] * 1e3 == pytest.approx(-150.0, abs=0.5)
    assert fit["snap"]["n2"] * 1e3 == pytest.approx(150.0, abs=0.5)
    assert fit["period_ps"][-1][1] == pytest.approx(250.0, abs=0.01)


def test_fit_run_fails_on_too_short_a_run():
    banks = {"xbk0": 0, "xbk1": 1, "xbk2": 2, "xbk3": 3}
    sw = [(0, "a0", "c0"), (1, "a1", "c1")]
    with pytest.raises(rs.RingStartError):
        rs.fit_run(synthetic_run(n=4), 0.7, banks, sw, 0b01, last_s=5e-9)


def test_merge_takes_on_and_off_from_the_two_runs_and_fails_on_a_half():
    banks = {"xbk0": 0, "xbk1": 1, "xbk2": 2, "xbk3": 3}
    sw = [(0, "a0", "c0"), (1, "a1", "c1")]
    f1 = rs.fit_run(synthetic_run(band=0b01), 0.7, banks, sw, 0b01, last_s=5e-9)
    f2 = rs.fit_run(synthetic_run(band=0b10), 0.7, banks, sw, 0b10, last_s=5e-9)
    e = rs.merge([f1, f2], [])
    assert e["bits"]["0"]["off"]["g"] == pytest.approx(0.93, abs=1e-4)
    assert e["bits"]["1"]["on"]["m"] * 1e3 == pytest.approx(2.0, abs=0.01)
    with pytest.raises(rs.RingStartError):
        rs.merge([f1], [])


def test_load_fails_on_a_garbled_table(tmp_path):
    p = tmp_path / "t.json"
    p.write_text("{not json")
    with pytest.raises(rs.RingStartError):
        rs.load(p)
    with pytest.raises(rs.RingStartError):
        rs.load(tmp_path / "missing.json")
