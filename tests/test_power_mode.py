"""The power bench's run mode (benches/power.py power_figures and power_mode, with ngspice replaced by a
fake): known waveforms at tt (250 MHz, 0.7 V) with a ring of two parts and two output buffers, each
current constant plus a ripple at fref that whole cycles average out, and every current 10 times
larger before the window (so that a window in the wrong place shows): 2800 uW in all, ring_osc
2100 (ring_cell 1750, replica_bias 350), d2s_buf 700, ibias 20 uA; a ring at 15 x fref in the
window fails; a short run, too few reference edges, a missing supply column fail."""
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402

FREF = 250e6
VDD = 0.7
T_REF = 1 / FREF
FIRST = power.FIRST_EDGE_NS * 1e-9
TOP = {"xring": "ring_osc", "xd0": "d2s_buf", "xd1": "d2s_buf"}
RING = {"xc0": "ring_cell", "xrb": "replica_bias"}
AMPS = {"xring": 3.0e-3, "xd0": 0.4e-3, "xd1": 0.6e-3, "xring.xc0": 2.5e-3, "xring.xrb": 0.5e-3}


def square(t, first, period, high=0.5):
    ph = ((t - first) / period) % 1.0
    return np.where((t >= first) & (ph < high), VDD, 0.0)


def waves(t_stop, ratio=16, settle=power.N_SETTLE):
    """{column: array} of a run: the ref pin's edges from FIRST, clk_i at ratio x fref, the currents."""
    t = np.arange(0, t_stop, 1e-12)
    vec = power.current_vectors(TOP, RING)
    start = FIRST + settle * T_REF                      # the window's first reference edge
    scale = np.where(t < start - 0.5 * T_REF, 10.0, 1.0)
    ripple = 1 + 0.3 * np.sin(2 * np.pi * FREF * (t - FIRST))
    w = {"time": t, "v(ref)": square(t, FIRST, T_REF), "v(clk_i)": square(t, FIRST + 20e-12, T_REF / ratio)}
    for label, amps in AMPS.items():
        w[vec[label]] = amps * scale * ripple
    w["i(vdda)"] = -(AMPS["xring"] + AMPS["xd0"] + AMPS["xd1"]) * scale * ripple
    w["i(vibias)"] = np.full_like(t, 20e-6)
    return w, vec


def t_stop():
    return FIRST + (power.N_SETTLE + power.N_MEAS) * T_REF + 0.2 * T_REF


def test_power_figures_known_answers():
    w, vec = waves(t_stop())
    fig, got = power.power_figures(w, vec, TOP, RING, VDD, t_stop())
    assert fig["power_total_uw"] == pytest.approx(2800.0, rel=1e-4, abs=0)
    assert fig["power_ring_osc_uw"] == pytest.approx(2100.0, rel=1e-4, abs=0)
    assert fig["power_d2s_buf_uw"] == pytest.approx(700.0, rel=1e-4, abs=0)
    assert fig["power_ring_ring_cell_uw"] == pytest.approx(1750.0, rel=1e-4, abs=0)
    assert fig["power_ring_replica_bias_uw"] == pytest.approx(350.0, rel=1e-4, abs=0)
    assert fig["ibias_ua"] == pytest.approx(20.0, rel=1e-6, abs=0)
    assert fig["counts_ok"] == 1 and fig["counts_min"] == 16 and fig["counts_max"] == 16
    assert fig["phase_pp_pct"] == pytest.approx(0.0, abs=0.5)
    t0, t1 = got["window"]
    assert t0 == pytest.approx(FIRST + power.N_SETTLE * T_REF, rel=0, abs=2e-12)
    assert t1 - t0 == pytest.approx(power.N_MEAS * T_REF, rel=0, abs=2e-12)
    assert got["total_a"] == pytest.approx(4.0e-3, rel=1e-4, abs=0)
    assert got["instances_a"]["xd1"] == pytest.approx(0.6e-3, rel=1e-4, abs=0)


def test_power_figures_ring_at_15_fails_the_count():
    w, vec = waves(t_stop(), ratio=15)
    fig, _ = power.power_figures(w, vec, TOP, RING, VDD, t_stop())
    assert fig["counts_ok"] == 0 and fig["counts_max"] <= 15


@pytest.mark.parametrize("edit, message", [
    (lambda w: w.pop("i(vdda)"), "i\\(vdda\\)"),
    (lambda w: w.pop("i(v.xip.vp_xd0)"), "no current read for xd0"),
    (lambda w: w.__setitem__("i(v.xip.xring.vp_xrb)", w["i(v.xip.xring.vp_xrb)"] * 2), "ring_osc"),
    (lambda w: w.__setitem__("v(ref)", np.zeros_like(w["time"])), "reference edges"),
])
def test_power_figures_missing_or_wrong_input_fails(edit, message):
    w, vec = waves(t_stop())
    edit(w)
    with pytest.raises((power.PowerError, power.m.MeasureError), match=message):
        power.power_figures(w, vec, TOP, RING, VDD, t_stop())


def test_power_figures_short_run_fails():
    w, vec = waves(t_stop() - 0.5 * T_REF)
    with pytest.raises(power.PowerError, match="ended"):
        power.power_figures(w, vec, TOP, RING, VDD, t_stop())


# ---- power_mode with the deck, ngspice and the header replaced

@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "ilcm.limits.toml", tmp_path / "signoff")
    monkeypatch.setattr(power, "ROOT", tmp_path)
    monkeypatch.setattr(power, "setup_run", lambda folder: folder.mkdir(parents=True, exist_ok=True) or {})
    monkeypatch.setattr(power.hdr, "header", lambda corner, **kw: "* header")
    monkeypatch.setattr(power, "bench_commit", lambda: "abc1234")
    return tmp_path


def use_run(monkeypatch, ratio=16):
    table = "Initial Transient Solution\n--------\n\nNode Voltage\n---- -------\n" + \
        "".join(f"n{k} 0.{k % 7}\n" for k in range(power.PRESOLVE_LEAST)) + "\n"
    seen = {}

    def deck(folder, header, vdd, fref, codes, mode, preset=None, nodeset=None, ring_ic=True):
        seen[mode if ring_ic else "balanced"] = (vdd, fref, codes, nodeset)
        return f"* {mode}", power.current_vectors(TOP, RING), TOP, RING, t_stop()

    def run(folder, text, env, token, name="power"):
        if token == "POWER_TRAN_DONE":
            w, _ = waves(t_stop(), ratio)
            names = list(w)
            np.savetxt(folder / "waves.txt", np.column_stack([w[n] for n in names]), header=" ".join(names),
                       comments="", fmt="%.12e")
        return table
    monkeypatch.setattr(power, "deck", deck)
    monkeypatch.setattr(power, "run", run)
    return seen


def test_power_mode_writes_its_record(fake_root, monkeypatch):
    seen = use_run(monkeypatch)
    rec = power.power_mode("tt")
    d = json.loads((fake_root / "build" / "power" / "tt" / "power.json").read_text())
    assert d["figures"]["power_total_uw"] == pytest.approx(2800.0, rel=1e-4, abs=0)
    assert d["figures"]["power_d2s_buf_uw"] == pytest.approx(700.0, rel=1e-4, abs=0)
    assert d["window_cycles"] == power.N_MEAS and d["settle_cycles"] == power.N_SETTLE
    assert (d["window_s"][1] - d["window_s"][0]) * FREF == pytest.approx(power.N_MEAS, abs=0.01)
    assert d["codes"] == {"band": power.loop.PRESETS["tt"]["band"], "dac": 514, "trim": power.loop.PRESETS["tt"]["trim"]}
    assert d["vdd"] == VDD and d["fref"] == FREF and rec["commit"] == "abc1234"
    # the split deck starts from the unsplit deck's operating point, that one from the balanced ring's
    assert len(seen["power"][3]) == power.PRESOLVE_LEAST and len(seen["presolve"][3]) == power.PRESOLVE_LEAST
    assert seen["balanced"][3] is None


def test_power_mode_fails_when_the_ring_is_not_at_16(fake_root, monkeypatch):
    use_run(monkeypatch, ratio=15)
    with pytest.raises(power.PowerError, match="not at 16 x fref"):
        power.power_mode("tt")
    assert power.main(["tt"]) == 1


def test_power_main_rejects_an_unknown_corner(fake_root, monkeypatch):
    use_run(monkeypatch)
    assert power.main(["xx"]) == 1
    assert power.main(["standby", "xx"]) == 1
    assert power.main(["tt"]) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_worst_standby_run_either_order(order):
    runs = [{"total_a": 4e-4, "corner": "tt"}, {"total_a": 9e-4, "corner": "ff"}, {"total_a": 5e-4, "corner": "ss"}]
    if order:
        runs.reverse()
    assert power.worst_run(runs)["corner"] == "ff"
    with pytest.raises(power.PowerError):
        power.worst_run([])


def test_power_mode_fails_without_or_with_a_one_row_waves_file(fake_root, monkeypatch):
    use_run(monkeypatch)
    real_run = power.run

    def no_waves(folder, text, env, token, name="power"):
        out = real_run(folder, text, env, token, name)
        if token == "POWER_TRAN_DONE":
            (folder / "waves.txt").unlink()
        return out
    monkeypatch.setattr(power, "run", no_waves)
    with pytest.raises(power.m.MeasureError):
        power.power_mode("tt")
    assert power.main(["tt"]) == 1

    def one_row(folder, text, env, token, name="power"):
        out = real_run(folder, text, env, token, name)
        if token == "POWER_TRAN_DONE":
            lines = (folder / "waves.txt").read_text().splitlines()
            (folder / "waves.txt").write_text("\n".join(lines[:2]) + "\n\n")
        return out
    monkeypatch.setattr(power, "run", one_row)
    with pytest.raises(power.m.MeasureError):
        power.power_mode("tt")


def test_power_mode_fails_on_a_truncated_operating_point(fake_root, monkeypatch):
    use_run(monkeypatch)
    monkeypatch.setattr(power, "run", lambda folder, text, env, token, name="power":
                        "Initial Transient Solution\n\nNode Voltage\n---- -------\nn1 0.1\n\n")
    with pytest.raises(power.PowerError, match="nodes"):
        power.power_mode("tt")


def test_standby_mode_record_reads_in_the_datasheet(fake_root, monkeypatch):
    """standby_mode with its operating points replaced by known runs: the largest current and its
    place, in both orders of the runs, and the record that the datasheet reads and checks."""
    import datasheet as ds
    amps = {("tt", -20.0): 469e-6, ("tt", 105.0): 670e-6, ("ff", -20.0): 802e-6, ("ff", 105.0): 1036e-6}

    def one(corner, temp):
        total = amps[(corner, temp)]
        return {"corner": corner, "temp": temp, "vdd": VDD, "total_a": total, "ibias_a": 1e-9,
                "sum_error_pct": 0.0, "ring_sum_error_pct": 0.0, "instances_a": {"xd0": total},
                "ring_instances_a": {}, "blocks_a": {"d2s_buf": total}, "ring_blocks_a": {},
                "subckts": {"xd0": "d2s_buf"}}
    monkeypatch.setattr(power, "standby_one", one)
    corners, _ = ds.read_limits(ROOT / "signoff" / "ilcm.limits.toml")
    for order in (["tt", "ff"], ["ff", "tt"]):
        rec = power.standby_mode(order)
        assert rec["worst"] == "ff 105 C"
        assert rec["standby_ua_max"] == pytest.approx(1036.0, rel=1e-9, abs=0)
        d = ds.read_standby(fake_root / "build" / "standby" / "standby.json", corners)
        assert "**1036 uA** (ff 105 C)" in "\n".join(ds.standby_section(d))
