#!/usr/bin/env python3
"""Bench "loop": the closed loop on transistors at one corner.

What it runs: the corner's whole transistor deck, built here from $SIGNOFF_HEADER (models,
temperature, parameters) and $SIGNOFF_NETLIST (the ten leaf blocks), the two levels above them
(ip/ring_osc.sp, ip/ilcm_analog.sp), the kit's standard cells at the logic's boundary, and the
logic that acts during the run (rtl/ilcm_loop_core.sv: the tracking integrator and the last
divide-by-2) co-simulated in ngspice through d_cosim and Icarus Verilog.

- The reference: a source with 18 ps edges at fref = $SIGNOFF_FREF, through two kit inverters
  (INVx2) into the IP's ref pin; the logic's clock is that pin, through a kit BUFx2.
- ibias: a 20 uA bench current source into its pin (a PMOS mirror fed by an ideal reference). Each clock output drives a kit INVx4 (the
  forwarded-clock driver's input). Every logic output reaches the macro through a kit BUFx2, and
  bb and div8 reach the logic through a kit BUFx2's input; the dcd flags each drive a kit BUFx2.
- The start: the band and DAC preset of the corner (PRESETS below, the bench's documented input),
  the DAC at least 4 LSB from where it settles, and the ring started (.ic on its stage outputs)
  with its injected stage's crossing about a quarter output period away from the first pulse.
- Length: CYCLES reference cycles, a fixed count; one thread.
- Figures (from this run's waveforms, benches/measure.py): locked (the specification's criterion
  over the last 32 reference cycles), settle_ns, dac_start, dac_final, dac_offset_lsb,
  start_phase_ui, phase_pp_pct, counts_min, counts_max, power_mw (the macro's supply over the
  locked window), spur_dbc (clk_i's spectrum over the locked window), sim_minutes.
- Step: trap, at most 1/52.3 of the output period 1/(16 fref).

Not run here: noise (devices are silent in transient, so this run has no random jitter), mismatch,
the band search and cold start (the model's), the doubled wire load (bench wire2x).

Standalone (outside the sign-off command): python3 benches/loop.py [CORNER] runs in build/loop/CORNER
with the header written by benches/header.py and the leaves of ip/.
"""
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import kitcells  # noqa: E402
import measure as m  # noqa: E402

LEAVES = ["ring_cell", "band_bank", "tail_dac", "replica_bias", "inj_switch",
          "pulse_gen", "bbpd", "d2s_buf", "div2", "dcd"]
KIT = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "AND2x2_ASAP7_75t_L",
       "XOR2xp5_ASAP7_75t_L"]
NB, ND = 5, 8

# The bench's documented input for each corner: the band that holds 16 x fref, the DAC code the run
# starts from (at least 4 LSB from where it settles), the tracking gain (in 1/1024 LSB a reference
# cycle: 255 is 0.249 LSB, the fastest the integrator takes), and the delay of the first reference
# edge. tt: band 14 runs free at 3.981 GHz at code 150 and 4.028 GHz at code 180 (scratch runs of
# this deck with inj_en held low, 12 ns each), so 4 GHz sits near code 162 and the run starts 5 LSB
# above. ss and ff: first guesses from the ring's block runs (band 0 near 4.8 GHz at ss, band 31
# near 3.2 GHz at ff), not yet measured with the whole macro; those rows stay pending.
PRESETS = {
    "tt": {"band": 14, "dac": 167, "gain": 255, "ref_delay_ps": 1000.0},
    "ss": {"band": 0, "dac": 96, "gain": 255, "ref_delay_ps": 1000.0},
    "ff": {"band": 31, "dac": 110, "gain": 255, "ref_delay_ps": 1000.0},
}
CYCLES = int(os.environ.get("LOOP_CYCLES", 58))  # reference cycles simulated (a shorter run only while designing)
WINDOW = 32          # reference cycles of the lock window, at the end
STEPS_PER_CYCLE = 64.3  # maximum time step: T_out/64.3, at most MAX_STEP_PS (all three corners
MAX_STEP_PS = 2.9       # 2.9 ps): more than 50 steps a cycle, no simple fraction of the reference period
                        # (an exact fraction made ngspice's breakpoints collide), and short enough for
                        # the trapezoidal rule to converge through the latches' decisions (4.78 ps
                        # did not): docs/notes/loop-timestep.md
RING_IC = {"p0": 0.70, "n0": 0.40}  # stage-output voltages the ring starts from


class BenchError(RuntimeError):
    pass


def corner_setup():
    """Run folder, header and netlist: the sign-off command's, or standalone ones."""
    if os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        fref = float(os.environ["SIGNOFF_FREF"])
        return run, corner, header, netlist, vdd, fref, os.environ.copy()
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    sys.path.insert(0, str(HERE))
    import header as hdr
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    spec = {c["name"]: c for c in limits["corner"]}[corner]
    run = ROOT / "build" / "loop" / corner
    run.mkdir(parents=True, exist_ok=True)
    netlist = "\n".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in LEAVES)
    env = os.environ.copy()
    init = run / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                    f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n"
                    f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    env["SPICE_USERINIT_DIR"] = str(run)
    return run, corner, hdr.header(corner), netlist, spec["vdd"], spec["params"]["fref"], env


def build_cosim(run, corner, preset):
    """The co-simulation object of the loop logic for this run's presets (benches/build_cosim.sh),
    copied into the run folder. ngspice lowercases the netlist, sim_args' path too, so the deck
    names the object by a lowercase name relative to the run folder (ngspice's working folder):
    an absolute path with a capital in it (a clone in a mktemp folder) is not found, and d_cosim
    then only warns and runs with no logic (docs/notes/loop-cosim-path.md)."""
    name = f"loop_{corner}"
    out = subprocess.run(["bash", str(HERE / "build_cosim.sh"), "--name", name,
                          "--band", str(preset["band"]), "--preset", str(preset["dac"]),
                          "--gain", str(preset["gain"]), "--trk-wait", "2", "--en-at-reset", "1"],
                         cwd=ROOT, capture_output=True, text=True)
    if out.returncode:
        raise BenchError(f"building the co-simulation failed: {out.stderr.strip()[-400:]}")
    vvp = f"{name}.vvp".lower()
    shutil.copy(ROOT / "build" / "cosim" / f"{name}.vvp", run / vvp)
    model = run / "cosim_model.sp"
    model.write_text(f'.model {name} d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=25p\n')
    return model, name


def deck_text(run, header, netlist, model_file, model_name, vdd, fref, preset):
    t_ref = 1 / fref
    t_stop = preset["ref_delay_ps"] * 1e-12 + CYCLES * t_ref
    step_ps = min(round(1e12 * t_ref / 16 / STEPS_PER_CYCLE, 3), MAX_STEP_PS)
    bits_d = " ".join(f"d{k}" for k in range(ND - 1, -1, -1))
    bits_b = " ".join(f"b{k}" for k in range(NB - 1, -1, -1))
    dcd = " ".join([f"dcd_hi{k}" for k in range(3, -1, -1)] + [f"dcd_lo{k}" for k in range(3, -1, -1)])
    q_out = " ".join(["q_bbs", "q_sath", "q_satl", "q_div16", "q_inj", "q_en"] +
                     [f"q_b{k}" for k in range(NB - 1, -1, -1)] + [f"q_d{k}" for k in range(ND - 1, -1, -1)])
    l_out = q_out.replace("q_", "l_")
    lines = [f"* loop bench deck (generated by benches/loop.py): fref {fref:g} Hz, {CYCLES} reference cycles",
             header, netlist,
             f'.include "{ROOT}/ip/ring_osc.sp"', f'.include "{ROOT}/ip/ilcm_analog.sp"',
             f'.include "{run}/kit_cells.sp"', f'.include "{model_file}"',
             "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}",
             "* ibias: a bench current source into the pin: a PMOS mirror (l = 84 nm, 128 fins) fed by an",
             "* ideal 20 uA reference, so the pin sees a source whose compliance ends at vdd (an ideal",
             "* current source alone drives the pin to kilovolts whenever the macro opens its path)",
             "Iibr pib 0 20u",
             "Nib1 pib pib vddd vddd pmos_lvt l=84n nfin=128",
             "Nib2 ibias pib vddd vddd pmos_lvt l=84n nfin=128",
             "* the reference: 18 ps edges through two kit inverters into the IP's ref pin",
             f"Vref refs 0 pulse(0 {{vdd}} {preset['ref_delay_ps']}p 18p 18p {t_ref / 2 * 1e12 - 18:.3f}p {t_ref * 1e12:.3f}p)",
             "Xr1 0 vddd refs refb INVx2_ASAP7_75t_L", "Xr2 0 vddd refb ref INVx2_ASAP7_75t_L",
             "Cw_refb refb 0 {cwire*cscale}", "Cw_ref ref 0 {cwire*cscale}",
             f"xip vdda 0 ref ibias en inj_en {bits_b} {bits_d} clk_i clk_q clk_ib clk_qb div8 bb {dcd} ilcm_analog wmult=1",
             "* each clock output drives the forwarded-clock driver's input, a kit INVx4"]
    for name in ("clk_i", "clk_q", "clk_ib", "clk_qb"):
        lines += [f"Xl_{name} 0 vddd {name} y_{name} INVx4_ASAP7_75t_L", f"Cw_y_{name} y_{name} 0 {{cwire*cscale}}"]
    lines += ["* the duty flags each reach a kit INVx1's input (the logic's synchroniser stands there later)"]
    for name in dcd.split():
        lines += [f"Xl_{name} 0 vddd {name} y_{name} INVx1_ASAP7_75t_L", f"Cw_y_{name} y_{name} 0 {{cwire*cscale}}"]
    lines += ["* bb, div8 and the reference reach the logic through a kit BUFx2 each"]
    for name in ("bb", "div8", "ref"):
        lines += [f"Xi_{name} 0 vddd {name} {name}_l BUFx2_ASAP7_75t_L", f"Cw_{name}_l {name}_l 0 {{cwire*cscale}}"]
    lines += [
        "* reset: released after the first reference edge; tracking on from the start",
        f"Vrst rsts 0 pwl(0 0 {preset['ref_delay_ps'] + 500}p 0 {preset['ref_delay_ps'] + 518}p {{vdd}})",
        "Xi_rst 0 vddd rsts rst_l BUFx2_ASAP7_75t_L", "Cw_rst_l rst_l 0 {cwire*cscale}",
        "Vtrk trk_l 0 {vdd}",
        ".model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "Aa2d [trk_l div8_l bb_l rst_l ref_l] [q_trk q_div8 q_bb q_rst q_ref] a2d",
        f"Acore [q_trk q_div8 q_bb q_rst q_ref] [{q_out}] {model_name}",
        ".model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        f"Ad2a [{q_out}] [{l_out}] d2a",
        "* the logic's outputs reach the macro through kit BUFx2 cells"]
    for k in range(ND):
        lines += [f"Xo_d{k} 0 vddd l_d{k} d{k} BUFx2_ASAP7_75t_L", f"Cw_d{k} d{k} 0 {{cwire*cscale}}"]
    for k in range(NB):
        lines += [f"Xo_b{k} 0 vddd l_b{k} b{k} BUFx2_ASAP7_75t_L", f"Cw_b{k} b{k} 0 {{cwire*cscale}}"]
    lines += ["Xo_en 0 vddd l_en en BUFx2_ASAP7_75t_L", "Cw_en en 0 {cwire*cscale}",
              "Xo_inj 0 vddd l_inj inj_en BUFx2_ASAP7_75t_L", "Cw_inj inj_en 0 {cwire*cscale}"]
    # The operating point is solved with the macro's control pins (and the bridges' outputs behind
    # the kit buffers) held at the preset codes, as the logic drives them from its first event on
    # (about 50 ps into the run; until then its outputs read 0), and with the ring's stage 0 held
    # apart, so the transient starts with the bias at the preset and the ring swinging.
    levels = {"en": 1, "inj": 1} | {f"b{k}": (preset["band"] >> k) & 1 for k in range(NB)} | \
             {f"d{k}": (preset["dac"] >> k) & 1 for k in range(ND)}
    pins = {"en": "en", "inj": "inj_en"} | {f"b{k}": f"b{k}" for k in range(NB)} | {f"d{k}": f"d{k}" for k in range(ND)}
    for key, bit in levels.items():
        lines += [f".ic v({pins[key]})={bit * vdd:.3f} v(l_{key})={bit * vdd:.3f}"]
    lines += [f".ic v(xip.{node})={volts:.4f}" for node, volts in RING_IC.items()]
    save = ["v(ref)", "v(clk_i)", "v(vdda)", "i(vdda)", "v(xip.pulse)", "v(bb)", "v(div8)"] + \
           [f"v(d{k})" for k in range(ND - 1, -1, -1)]
    lines += [
        ".option method=trap minbreak=1e-14 klu",
        f".save {' '.join(save)}",
        ".control",
        f"tran {step_ps}p {t_stop * 1e12:.1f}p 0 {step_ps}p",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"wrdata {run}/waves.txt {' '.join(save)}",
        "echo LOOP_TRAN_DONE",
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_run(run, vdd, fref, preset):
    w = m.read_wrdata(run / "waves.txt")
    t = w["time"]
    hyst = 0.1 * vdd
    ref = m.crossings(t, w["v(ref)"], vdd / 2, hysteresis=hyst)
    clk = m.crossings(t, w["v(clk_i)"], vdd / 2, hysteresis=hyst)
    if ref.size < WINDOW + 8:
        raise BenchError(f"only {ref.size} reference edges in the run")
    t_ref = 1 / fref
    # the DAC code as the macro sees it, read 3/4 of a cycle after each reference edge
    inst = ref + 0.75 * t_ref
    ref, inst = ref[inst < t[-1]], inst[inst < t[-1]]
    levels = np.array([m.sample_at(t, w[f"v(d{k})"], inst) for k in range(ND - 1, -1, -1)])
    codes = m.decode_code(levels, vdd)
    if clk.size == 0 or clk[-1] < ref[-2]:
        # the ring stopped (no clk_i edge after the last reference edges): a finished run that is
        # plainly not locked; nothing else of the lock window can be measured
        print("loop bench: clk_i has no edge in the last reference cycles: not locked", file=sys.stderr)
        return {"locked": 0, "dac_start": int(codes[0])}, {"figures": {"locked": 0}}
    lock = m.lock_window(ref, clk, codes, n_ratio=16, cycles=WINDOW)
    t_out = lock["t_out"]
    phase = m.phase_error(ref, clk, t_out, lock["delay_ps"] * 1e-12)
    final_code = lock["code_median"]
    try:
        settle = m.settle_index(phase, codes, final_code, phase_tol_ui=0.01, code_lsb=2)
        settle_ns = (ref[settle] - ref[0]) * 1e9
    except m.MeasureError:
        settle, settle_ns = None, None  # never settled: no settle_ns is printed
    t0, t1 = lock["window_start"], ref[-1]
    power = -m.mean_power(t, w["v(vdda)"], w["i(vdda)"], t0, t1)
    spur = m.spur_dbc(t, w["v(clk_i)"] - vdd / 2, t0, fref, n_ratio=16)
    per_cycle_power = [-m.mean_power(t, w["v(vdda)"], w["i(vdda)"], a, b) for a, b in zip(ref[:-1], ref[1:])]
    figures = {
        "locked": lock["locked"],
        "settled": int(settle is not None),
        "settle_ns": settle_ns,
        "settle_cycles_before_window": None if settle is None else int(len(ref) - WINDOW - 1 - settle),
        "dac_start": int(codes[0]),
        "dac_final": final_code,
        "dac_offset_lsb": abs(int(codes[0]) - final_code),
        "start_phase_ui": abs(float(phase[0])),
        "phase_pp_pct": lock["phase_pp_pct"],
        "counts_min": lock["counts_min"],
        "counts_max": lock["counts_max"],
        "power_mw": power * 1e3,
        "spur_dbc": spur,
    }
    trace = {"ref_ns": list(ref * 1e9), "phase_ui": list(phase), "codes": [int(c) for c in codes],
             "power_mw": [p * 1e3 for p in per_cycle_power], "settle_index": settle,
             "window_start_ns": t0 * 1e9, "figures": figures, "preset": preset}
    return figures, trace


def main():
    run, corner, header, netlist, vdd, fref, env = corner_setup()
    if corner not in PRESETS:
        raise BenchError(f"no preset for corner {corner}")
    preset = PRESETS[corner]
    kitcells.extract(KIT, run / "kit_cells.sp")
    model_file, model_name = build_cosim(run, corner, preset)
    deck = run / "loop.sp"
    deck.write_text(deck_text(run, header, netlist, model_file, model_name, vdd, fref, preset))
    start = time.time()
    with open(run / "loop.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.time() - start) / 60
    text = (run / "loop.log").read_text(errors="replace")
    if done.returncode or "LOOP_TRAN_DONE" not in text or "aborted" in text or "Timestep too small" in text:
        raise BenchError(f"ngspice did not finish the transient (exit {done.returncode}); see {run}/loop.log")
    if "Unable to open input file" in text or "co-simulator input counts" in text or "co-simulator output counts" in text:
        raise BenchError(f"the co-simulated logic did not load (d_cosim); see {run}/loop.log")
    figures, trace = measure_run(run, vdd, fref, preset)
    figures["sim_minutes"] = minutes
    (run / "loop.json").write_text(json.dumps(trace, indent=1))
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, m.MeasureError, FileNotFoundError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
