"""Synthetic waveform files of a loop run, with known answers, for tests/test_measure.py.

write_run(path, **options) writes an ngspice wrdata-style file (time first, one header line of
names) that benches/measure.py's measure_loop reads, built from edge lists with linear 10 ps edges:

- the reference at fref = 250 MHz, its rising edges at REF0 + k T_ref; from cycle STEP_CYCLE on the
  reference is later by STEP_PS (the phase step), and v(l_step) rises a whole cycle before;
- clk_i: 16 rising edges a reference cycle, the first DELAY + e_k after reference edge k, where the
  timing error e_k starts at START_UI output periods and decays by DECAY each cycle; after the step
  it starts at -STEP_PS and halves each cycle (the output has not moved when the reference steps);
  position 3 of each cycle is PULL_PS longer and position 4 as much shorter (the pulled edge);
- the DAC pins d9..d0 carry CODE0 rising by one LSB every two cycles to CODE_FINAL, then dithering
  by one LSB (CODE_FINAL, CODE_FINAL + 1, ...); each code is set 0.3 reference periods after its
  reference edge;
- v(vdda) = 0.7 V and i(vdda) = -2 mA before the lock window's first edge, -1 mA from then on
  (1 mA into the macro: 0.7 mW over the window);
- v(l_done) rises after the last cycle.
"""
import numpy as np

VDD = 0.7
FREF = 250e6
T_REF = 1 / FREF
T_OUT = T_REF / 16
REF0 = 0.5e-9
EDGE = 10e-12
CYCLES = 64
STEP_CYCLE = 50
STEP_PS = 25.0
DELAY = 100e-12
START_UI = 0.3
DECAY = 0.6
CODE0 = 100
CODE_FINAL = 106
PULL_PS = 2.0
ND = 10
WINDOW_FIRST = STEP_CYCLE - 32


def ref_edges(step_ps=STEP_PS, cycles=CYCLES):
    k = np.arange(cycles + 1)
    return REF0 + k * T_REF + np.where(k >= STEP_CYCLE, step_ps * 1e-12, 0.0)


def timing_errors(step_ps=STEP_PS, cycles=CYCLES, start_ui=START_UI):
    e = np.empty(cycles + 1)
    for k in range(cycles + 1):
        if k < STEP_CYCLE:
            e[k] = start_ui * T_OUT * DECAY ** k
        else:
            e[k] = -step_ps * 1e-12 * 0.5 ** (k - STEP_CYCLE)
    return e


def codes(cycles=CYCLES, code0=CODE0, code_final=CODE_FINAL):
    c = np.array([min(code0 + k // 2, code_final) for k in range(cycles + 1)])
    settled = c == code_final
    first = int(np.argmax(settled))
    c[first:] = code_final + (np.arange(c.size - first) % 2)
    return c


def clk_edges(refs, errors, pull_ps=PULL_PS, fall_wobble_ps=0.0, seed=1):
    """Rising and falling clk_i edges. The falling edge sits half an output period after its rising
    edge, plus a seeded wobble of fall_wobble_ps peak (0: none)."""
    rng = np.random.default_rng(seed)
    rise = []
    for k in range(refs.size):  # the last reference edge gets its edges too (the run goes on)
        first = refs[k] + DELAY + errors[k]
        offsets = np.arange(16) * T_OUT
        offsets[4:] += pull_ps * 1e-12           # position 3 (edge 3 to edge 4) is longer ...
        offsets[5:] -= pull_ps * 1e-12           # ... and position 4 (edge 4 to 5) as much shorter
        rise.extend(first + offsets)
    rise = np.array(rise)
    fall = rise + T_OUT / 2 + fall_wobble_ps * 1e-12 * rng.uniform(-1, 1, rise.size)
    return rise, fall


def pwl_from_edges(rise, fall, t_end, low=0.0, high=VDD):
    """Corner points of a clock that starts low, rises at each `rise` and falls at each `fall`."""
    events = sorted([(t, 1) for t in rise if t < t_end - EDGE] + [(t, 0) for t in fall if t < t_end - EDGE])
    times, values, level = [0.0], [low], low
    for t, up in events:
        target = high if up else low
        if target == level:
            continue
        times += [t - EDGE / 2, t + EDGE / 2]
        values += [level, target]
        level = target
    times.append(t_end)
    values.append(level)
    return np.array(times), np.array(values)


def write_run(path, step_ps=STEP_PS, start_ui=START_UI, code0=CODE0, code_final=CODE_FINAL,
              fall_wobble_ps=0.0, invert_clk=False, swap_ref_clk=False, order=None, nan_at=None,
              cycles=CYCLES, with_step=True):
    refs = ref_edges(step_ps if with_step else 0.0, cycles)
    errors = timing_errors(step_ps if with_step else 0.0, cycles, start_ui)
    rise, fall = clk_edges(refs, errors, fall_wobble_ps=fall_wobble_ps)
    if invert_clk:
        rise, fall = fall, rise
    t_end = refs[-1] + 0.9 * T_REF
    cols = {}
    cols["v(ref)"] = pwl_from_edges(refs, refs + T_REF / 2, t_end)
    cols["v(clk_i)"] = pwl_from_edges(rise, fall, t_end)
    code = codes(cycles, code0, code_final)
    change = refs + 0.3 * T_REF
    for bit in range(ND):
        level = (code >> bit) & 1
        ts, vs = [0.0], [VDD * level[0]]
        for k in range(1, code.size):
            if level[k] != level[k - 1]:
                ts += [change[k] - EDGE / 2, change[k] + EDGE / 2]
                vs += [VDD * level[k - 1], VDD * level[k]]
        ts.append(t_end)
        vs.append(VDD * level[-1])
        cols[f"v(d{bit})"] = (np.array(ts), np.array(vs))
    w0 = refs[WINDOW_FIRST]
    cols["i(vdda)"] = (np.array([0.0, w0 - 1e-12, w0 + 1e-12, t_end]), np.array([-2e-3, -2e-3, -1e-3, -1e-3]))
    cols["v(vdda)"] = (np.array([0.0, t_end]), np.array([VDD, VDD]))
    if with_step:
        s0 = refs[STEP_CYCLE - 1] + 0.6 * T_REF
        cols["v(l_step)"] = (np.array([0.0, s0, s0 + EDGE, t_end]), np.array([0, 0, VDD, VDD]))
    else:
        cols["v(l_step)"] = (np.array([0.0, t_end]), np.array([0.0, 0.0]))
    d0 = refs[-1] + 0.8 * T_REF
    cols["v(l_done)"] = (np.array([0.0, d0, d0 + EDGE, t_end]), np.array([0, 0, VDD, VDD]))
    if swap_ref_clk:
        cols["v(ref)"], cols["v(clk_i)"] = cols["v(clk_i)"], cols["v(ref)"]
    grid = np.unique(np.concatenate([c[0] for c in cols.values()]))
    grid = grid[(grid >= 0) & (grid <= t_end)]
    names = order or list(cols)
    data = np.column_stack([grid] + [np.interp(grid, *cols[name]) for name in names])
    if nan_at is not None:
        data[nan_at, 1] = np.nan
    with open(path, "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for row in data:
            out.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return {"refs": refs, "errors": errors, "codes": code, "rise": rise}
