#!/usr/bin/env python3
"""pulse_gen against the ring: the pulse's width and its share of the ring's period, clk_bb's place
against the pulse's centre, and the pull of one pulse on each side (beta early / late), at each
corner and temperature, for the present pulse_gen (ip/pulse_gen.sp) and for the ring-tracking
candidate (docs/notes/pulse_gen-tracking-2-candidate.sp).

The decks are plain ngspice decks written here, one per run, in build/pulse_share/DESIGN/CORNER_TEMPc/:
  free  the injection deck's part 1 with ref held low (no pulse): the real ring_osc (its
        inj_switch on stage 0, dummies on 1-3; its port vbn, the tails' bias, on the deck's net vbn,
        which the candidate's pulse_gen takes), the pulse_gen on the switch's
        gate, two real bbpd on clk_bb (stages 0 and 2), 1.5 fF a side on every stage for the taps
        not in the deck, ibias 20 uA from a bench PMOS mirror, band / DAC / trim static (trim 16),
        ref from a source with 18 ps edges through a transistor stand-in for a kit INVx2; trap, 2 ps
        maximum step, from the balanced operating point with a 0.6 fC kick on p0. Run to TS (10 ns):
        the ring's period T0 over the last 16 periods before TS, f_free, and vbn (mean of the last ns).
  delay pulse_gen alone with the same loads (the switch's gate on fixed stage levels, two detector
        clocks; the candidate's vbn from a bench source at the free run's value): the delay from the
        reference source's edge to the pulse's centre, to place the first pulse.
  r0 rp rm  three locked runs at the injection null, as the injection deck's part 1b: fref =
        1/(16 T0); the first pulse placed 10 ps after a free-running crossing in e's terms; from
        pulse M1 on every reference edge DSTEP (10 ps) later (rp: the ring meets pulse M1 DSTEP
        early) or earlier (rm: DSTEP late); r0 has no step. e_k, the ring's timing error at pulse
        k: the first zero crossing of p0 - n0 (either direction) after tp_k - 2.25 T0, plus 2 T0,
        minus tp_k (tp_k: the pulse's centre, the midpoint of its vdd/2 crossings). M1 = 10 and 12
        pulses, as the injection deck. The lock must have settled: e over pulses M1-3 .. M1-1 of
        r0 within 1 ps, else the run fails (with M1 = 7 the candidate's tt run spread 1.02 ps: the
        ring's bias still creeps, e fell ~0.4 ps a cycle there).
        beta = 1 - de(M1+1) / de(M1), de = e(step run) - e(r0) at the same pulse: the share of a
        known timing error that one pulse removes, read one reference cycle later.
        At pulse M1-1 of r0 (locked): the pulse's width at vdd/2, its share of T0, clk_bb's
        rise (vdd/2) minus the pulse's centre, and pulse_gen's supply current over one reference
        period (its own supply source).
Mode `share` runs only free and delay and prints the width, share and clock place of the
pulse_gen alone against the free run's T0 (no beta).

Band and DAC code at each corner: tt band 27, ss band 8, ff band 60, DAC 512 (near 16 x the
corner's fref, as the injection deck); the deck then sets fref from the ring's own period.
Aims printed (not the specification's rows): share 15 to 20 %, beta early and late each >= 0.25.
A measurement that cannot be made (a missing edge, an aborted or short run, a garbled output
file, an unsettled lock) fails the condition; the script exits 1 when any condition failed.

usage: python3 benches/pulse_share.py [--design present|candidate|both] [--corners tt ss ff]
         [--temps nominal -20 105] [--mode full|share] [--m1 10] [--out build/pulse_share]
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu_cost  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = {"present": ROOT / "ip" / "pulse_gen.sp",
           "candidate": ROOT / "docs" / "notes" / "pulse_gen-tracking-2-candidate.sp"}
BANDS = {"tt": 27, "ss": 8, "ff": 60}
NOMINAL_TEMP = {"tt": 25, "ss": 105, "ff": -20}
DCODE = 512
TCODE = 16
TS = 10e-9
TSTEP = "2p"
DSTEP = 10e-12
SPREAD_MAX_PS = 1.0
AIM_SHARE = (15.0, 20.0)
AIM_BETA = 0.25


# ---------------------------------------------------------------- measurements (tested)
def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated; direction 'rise', 'fall' or 'both'."""
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level
    if t.ndim != 1 or t.shape != d.shape or t.size < 2:
        raise MeasureError("crossings: time and value must be 1-d arrays of one length >= 2")
    a, b = d[:-1], d[1:]
    rise = (a < 0) & (b >= 0)
    fall = (a >= 0) & (b < 0)
    sel = {"rise": rise, "fall": fall, "both": rise | fall}[direction]
    i = np.nonzero(sel)[0]
    return t[i] - a[i] * (t[i + 1] - t[i]) / (b[i] - a[i])


def first_after(times, t0, what):
    later = times[times > t0]
    if later.size == 0:
        raise MeasureError(f"no {what} after {t0 * 1e9:.4f} ns")
    return float(later[0])


def pulse_at(t, pulse, clk, vdd, t_from):
    """The first pulse after t_from: (rise, fall, centre, width, clk_bb rise - centre), at vdd/2.

    The clock's rise is the first one after the pulse's rise minus a quarter of the pulse's width
    before it (it may lead the centre), searched from t_from."""
    h = vdd / 2
    rise = first_after(crossings(t, pulse, h, "rise"), t_from, "pulse rise")
    fall = first_after(crossings(t, pulse, h, "fall"), rise, "pulse fall")
    centre = (rise + fall) / 2
    crise = first_after(crossings(t, clk, h, "rise"), t_from, "clk_bb rise")
    if crise > fall + (fall - rise):
        raise MeasureError("clk_bb rise more than a pulse width after the pulse's end")
    return {"rise": rise, "fall": fall, "centre": centre, "width": fall - rise,
            "clk_minus_centre": crise - centre}


def free_period(t, x, t_end, n=16):
    """Mean period of x (a differential output) over its last n rising zero crossings before t_end."""
    c = crossings(t, x, 0.0, "rise")
    c = c[c <= t_end]
    if c.size < n + 1:
        raise MeasureError(f"free run: {c.size} rising crossings before {t_end * 1e9:.3f} ns, need {n + 1}")
    return float((c[-1] - c[-1 - n]) / n)


def timing_error(t, x, tp, t0):
    """e at a pulse centred at tp: the first zero crossing of x (either way) after tp - 2.25 T0,
    plus 2 T0, minus tp (the ring's phase read two periods before the pulse)."""
    xc = first_after(crossings(t, x, 0.0, "both"), tp - 2.25 * t0, "zero crossing of p0 - n0")
    return xc + 2 * t0 - tp


def beta_one(e_step, e_ref, m1):
    """1 - de(M1+1)/de(M1), de = e_step - e_ref at the same pulse (lists indexed by pulse)."""
    if len(e_step) < m1 + 2 or len(e_ref) < m1 + 2:
        raise MeasureError(f"beta: need e at pulses {m1} and {m1 + 1}")
    de0 = e_step[m1] - e_ref[m1]
    de1 = e_step[m1 + 1] - e_ref[m1 + 1]
    if abs(de0) < 1e-13:
        raise MeasureError("beta: the step did not reach the ring (de at pulse M1 under 0.1 ps)")
    return 1.0 - de1 / de0


def spread(values):
    values = list(values)
    if not values:
        raise MeasureError("spread of no values")
    return max(values) - min(values)


def read_wrdata(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames (read by measure.read_wrdata: a
    missing, ragged or non-numeric file fails); its columns must be exactly `names` after time."""
    data = measure.read_wrdata(path)
    want = ["time"] + [n.lower() for n in names]
    if list(data) != want:
        raise MeasureError(f"{path}: columns {list(data)}, expected {want}")
    return data


def check_log(path, t_stop, t_last):
    """An ngspice run is good only if its log has no error or abort and its data reach t_stop."""
    text = Path(path).read_text() if Path(path).exists() else ""
    if not text:
        raise MeasureError(f"no log {path}")
    bad = re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|Timestep too small|aborted", text,
                    re.I | re.M)
    if bad:
        raise MeasureError(f"{path}: '{bad.group(0).strip()}'")
    if t_last < t_stop * (1 - 1e-6) - 1e-12:
        raise MeasureError(f"{path}: the run ended at {t_last * 1e9:.4f} ns, before {t_stop * 1e9:.4f} ns")


# ---------------------------------------------------------------- decks
def bits(prefix, value, n, node=None):
    node = node or prefix
    return "".join(f"V{prefix}{k} {node}{k} 0 {{vdd*{(value >> k) & 1}}}\n" for k in range(n))


RING_NETS = ("p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 "
             "vbn vip 0").split()


def ring_line(root=ROOT):
    """The deck's ring_osc instance: each port of ip/ring_osc.sp on the net of its own name (vbn,
    the tails' bias, too), vdd on the ring's own supply vip, vss on 0. Fails when the ring's ports
    are not the ones this deck connects."""
    import netlist as nl
    try:
        ports = [q.lower() for q in nl.subckt((Path(root) / "ip" / "ring_osc.sp").read_text(), "ring_osc").ports]
    except (OSError, nl.NetlistError) as e:
        raise MeasureError(f"ip/ring_osc.sp: {e}") from e
    want = RING_NETS[:-2] + ["vdd", "vss"]
    if ports != want:
        raise MeasureError(f"ip/ring_osc.sp: ring_osc's ports {ports} are not the ones this bench connects ({want})")
    return "xr " + " ".join(RING_NETS) + " ring_osc"


def pg_line(design):
    if design == "present":
        return "xpg ref t4 t3 t2 t1 t0 pulse clk_bb vpg 0 pulse_gen"
    return "xpg ref t4 t3 t2 t1 t0 vbn b5 b4 b3 b2 b1 b0 pulse clk_bb vpg 0 pulse_gen"


HEAD = """* pulse_share bench deck ({what}), written by benches/pulse_share.py
.include header.sp
.include ip/ring_cell.sp
.include ip/band_bank.sp
.include ip/tail_dac.sp
.include ip/replica_bias.sp
.include ip/inj_switch.sp
.include ip/ring_osc.sp
.include pg.sp
.include ip/bbpd.sp
Vdd vdd 0 {{vdd}}
Vpg vpg 0 {{vdd}}
"""

NODESETS = """.nodeset v(xbb0.xp)={vdd} v(xbb0.xn)={vdd} v(xbb0.p)={vdd} v(xbb0.n)={vdd} v(xbb0.sp)=0 v(xbb0.sn)=0 v(xbb0.qb)={vdd}
.nodeset v(xbb2.xp)={vdd} v(xbb2.xn)={vdd} v(xbb2.p)={vdd} v(xbb2.n)={vdd} v(xbb2.sp)=0 v(xbb2.sn)=0 v(xbb2.qb)={vdd}
"""


def ring_deck(design, band, ref_src, t_stop, names, what):
    out = HEAD.format(what=what)
    out += bits("t", TCODE, 5) + bits("b", band, 6) + bits("d", DCODE, 10)
    out += ref_src
    out += "Nrfn ref rs 0 0 nmos_lvt l=21n nfin=6\nNrfp ref rs vdd vdd pmos_lvt l=21n nfin=6\n"
    out += "Cw_ref ref 0 {cwire*cscale}\n" + pg_line(design) + "\n"
    out += ("Vip vip 0 {vdd}\nIref pg 0 20u\nNbp1 pg pg vdd vdd pmos_lvt l=84n nfin=128\n"
            "Nbp2 ibias pg vdd vdd pmos_lvt l=84n nfin=128\nVen en 0 {vdd}\n"
            "xbb0 clk_bb p0 n0 q0 vdd 0 bbpd\nxbb2 clk_bb p2 n2 q2 vdd 0 bbpd\n" + ring_line() + "\n")
    out += "".join(f"Cl{k}{s} {s}{k} 0 1.5f\n" for k in range(4) for s in "pn")
    out += "Ikick 0 p0 pulse(0 20u 50p 5p 5p 30p 1)\n" + NODESETS
    out += (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {TSTEP} {t_stop:.9g}\nwrdata out.txt {' '.join(names)}\nquit\n.endc\n.end\n")
    return out


def delay_deck(design, band, vbn, fr):
    out = HEAD.format(what="pulse_gen alone").replace(".include ip/ring_osc.sp\n", "")
    out += bits("t", TCODE, 5) + bits("b", band, 6)
    out += f"Vbn vbn 0 {vbn:.6g}\n"
    out += f"Vrs rs 0 pulse({{vdd}} 0 0.3n 18p 18p {0.5 / fr - 18e-12:.9g} {1 / fr:.9g})\n"
    out += "Nrfn ref rs 0 0 nmos_lvt l=21n nfin=6\nNrfp ref rs vdd vdd pmos_lvt l=21n nfin=6\n"
    out += "Cw_ref ref 0 {cwire*cscale}\n" + pg_line(design) + "\n"
    out += ("Vcp p0 0 {vdd-0.13}\nVcn n0 0 {vdd-0.13}\nxbb0 clk_bb p0 n0 q0 vdd 0 bbpd\n"
            "xbb2 clk_bb p0 n0 q2 vdd 0 bbpd\nxsw p0 n0 pulse 0 inj_switch\n" + NODESETS)
    t_stop = 0.3e-9 + 1.6 / fr
    out += (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 0.5p {t_stop:.9g}\nwrdata out.txt v(pulse) v(clk_bb) i(vpg)\nquit\n.endc\n.end\n")
    return out, t_stop


def run_ngspice(folder, deck, t_stop, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    log = folder / "run.log"
    with open(log, "w") as fh:
        proc = subprocess.run(["nice", "-n", "5", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if proc.returncode != 0:
        raise MeasureError(f"{log}: ngspice exit {proc.returncode}")
    data = read_wrdata(folder / "out.txt", names)
    check_log(log, t_stop, float(data["time"][-1]))
    return data


def setup(folder, corner, temp, design):
    folder.mkdir(parents=True, exist_ok=True)
    hdr = subprocess.run([sys.executable, str(ROOT / "benches" / "header.py"), corner, "--temp", str(temp)],
                         capture_output=True, text=True, check=True).stdout
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    vdd = float(re.search(r"\.param vdd=(\S+)", hdr).group(1))
    for sub in ("free", "delay", "r0", "rp", "rm"):
        d = folder / sub
        d.mkdir(exist_ok=True)
        (d / "header.sp").write_text(hdr)
        (d / ".spiceinit").write_text(init)
        (d / "pg.sp").write_text(DESIGNS[design].read_text())
    return vdd


def condition(design, corner, temp, mode, m1, out):
    folder = (out / design / f"{corner}_{temp}c").resolve()
    band = BANDS[corner]
    res = {"design": design, "corner": corner, "temp_c": temp, "band": band, "code": DCODE}
    vdd = setup(folder, corner, temp, design)
    # free run
    names = ["v(p0)", "v(n0)", "v(vbn)"]
    d = run_ngspice(folder / "free", ring_deck(design, band, "Vrs rs 0 {vdd}\n", TS, names, "free run"),
                    TS, names)
    t, x = d["time"], d["v(p0)"] - d["v(n0)"]
    t0 = free_period(t, x, TS)
    res["t0_ps"] = t0 * 1e12
    res["free_ghz"] = 1e-9 / t0
    res["vbn_v"] = float(np.mean(d["v(vbn)"][t > TS - 1e-9]))
    fr = 1 / (16 * t0)
    res["fref_null_mhz"] = fr / 1e6
    xc = first_after(crossings(t, x, 0.0, "both"), TS - 3 * t0, "free-running crossing")
    # pulse_gen alone: the delay to the pulse centre
    deck, t_stop = delay_deck(design, band, res["vbn_v"], fr)
    dd = run_ngspice(folder / "delay", deck, t_stop, ["v(pulse)", "v(clk_bb)", "i(vpg)"])
    p1 = pulse_at(dd["time"], dd["v(pulse)"], dd["v(clk_bb)"], vdd, 0.3e-9 + 1 / fr - 0.1e-9)
    p0 = pulse_at(dd["time"], dd["v(pulse)"], dd["v(clk_bb)"], vdd, 0.25e-9)
    res["ref_to_pulse_centre_ps"] = (p0["centre"] - 0.3e-9) * 1e12
    if mode == "share":
        res["pulse_width_ps"] = p1["width"] * 1e12
        res["pulse_share_pct"] = p1["width"] / t0 * 100
        res["clk_minus_pulse_centre_ps"] = p1["clk_minus_centre"] * 1e12
        sel = (dd["time"] >= 0.3e-9) & (dd["time"] <= 0.3e-9 + 1 / fr)
        res["supply_ua"] = -float(np.trapezoid(dd["i(vpg)"][sel], dd["time"][sel]) * fr) * 1e6
        res["source"] = "pulse_gen alone against the free run's T0"
        return res
    # three locked runs
    dpul = p0["centre"] - 0.3e-9
    tdref = xc - TS + TS + 2 * t0 - 10e-12 - dpul
    while tdref < TS - 1 / fr / 2:
        tdref += t0
    tref = 1 / fr
    nend = m1 + 2
    tsw1 = tdref + (m1 - 0.25) * tref
    t_stop = tdref + (nend + 0.5) * tref
    names = ["v(p0)", "v(n0)", "v(pulse)", "v(clk_bb)", "i(vpg)"]
    es = {}
    for run, step in (("r0", 0.0), ("rp", DSTEP), ("rm", -DSTEP)):
        src = (f"Vra rsa 0 pulse({{vdd}} 0 {tdref:.9g} 18p 18p {0.5 * tref - 18e-12:.9g} {tref:.9g})\n"
               f"Vrb rsb 0 pulse({{vdd}} 0 {tdref + step:.9g} 18p 18p {0.5 * tref - 18e-12:.9g} {tref:.9g})\n"
               f"Brs rs 0 v = ((time > {tsw1:.9g}) && (time < 1)) ? v(rsb) : v(rsa)\n")
        d = run_ngspice(folder / run, ring_deck(design, band, src, t_stop, names, f"locked run {run}"),
                        t_stop, names)
        t, x = d["time"], d["v(p0)"] - d["v(n0)"]
        e = []
        for k in range(nend):
            p = pulse_at(t, d["v(pulse)"], d["v(clk_bb)"], vdd, tdref + k * tref - 0.1 * tref)
            e.append(timing_error(t, x, p["centre"], t0))
            if run == "r0" and k == m1 - 1:
                res["pulse_width_ps"] = p["width"] * 1e12
                res["pulse_share_pct"] = p["width"] / t0 * 100
                res["clk_minus_pulse_centre_ps"] = p["clk_minus_centre"] * 1e12
                a, b = tdref + (k - 1) * tref, tdref + k * tref
                sel = (t >= a) & (t <= b)
                res["supply_ua"] = -float(np.trapezoid(d["i(vpg)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])) * 1e6
        es[run] = e
        res[f"e_{run}_ps"] = [round(v * 1e12, 3) for v in e]
    res["e_null_ps"] = es["r0"][m1 - 1] * 1e12
    res["e_null_spread_ps"] = spread(es["r0"][m1 - 3:m1]) * 1e12
    if res["e_null_spread_ps"] > SPREAD_MAX_PS:
        raise MeasureError(f"lock not settled: e over pulses {m1 - 3}..{m1 - 1} spreads "
                           f"{res['e_null_spread_ps']:.2f} ps (limit {SPREAD_MAX_PS} ps)")
    res["beta_early"] = beta_one(es["rp"], es["r0"], m1)
    res["beta_late"] = beta_one(es["rm"], es["r0"], m1)
    res["source"] = "locked run r0 at pulse M1-1"
    return res


def aims(res):
    ok = AIM_SHARE[0] <= res["pulse_share_pct"] <= AIM_SHARE[1]
    if "beta_early" in res:
        ok = ok and res["beta_early"] >= AIM_BETA and res["beta_late"] >= AIM_BETA
    return int(ok)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--design", choices=["present", "candidate", "both"], default="both")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=list(BANDS))
    ap.add_argument("--temps", nargs="+", default=["nominal", "-20", "105"])
    ap.add_argument("--mode", choices=["full", "share"], default="full")
    ap.add_argument("--m1", type=int, default=10)
    ap.add_argument("--out", default=str(ROOT / "build" / "pulse_share"))
    args = ap.parse_args(argv)
    if args.m1 < 3:
        ap.error("--m1 must be at least 3 (the settled check reads pulses M1-3 .. M1-1)")
    designs = ["present", "candidate"] if args.design == "both" else [args.design]
    out = Path(args.out)
    nfail = 0
    results = []
    for design in designs:
        for corner in args.corners:
            temps = []
            for tt in args.temps:
                tv = NOMINAL_TEMP[corner] if tt == "nominal" else int(tt)
                if tv not in temps:
                    temps.append(tv)
            for temp in temps:
                print(f"design = {design}\ncorner = {corner}\ntemp_c = {temp}", flush=True)
                try:
                    res = condition(design, corner, temp, args.mode, args.m1, out)
                    res["aims_met"] = aims(res)
                    res["check"] = "ok"
                except (MeasureError, subprocess.CalledProcessError) as err:
                    res = {"design": design, "corner": corner, "temp_c": temp, "check": f"FAIL {err}"}
                    nfail += 1
                for k, v in res.items():
                    if k in ("design", "corner", "temp_c"):
                        continue
                    if isinstance(v, float):
                        v = f"{v:.4g}"
                    print(f"{k} = {v}", flush=True)
                results.append(res)
                folder = out / design / f"{corner}_{temp}c"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    print(cpu_cost.cost_line())
    print(f"conditions = {len(results)}\nfailed = {nfail}")
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
