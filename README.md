# isophase-ring

A 4 GHz quadrature forwarded-clock source for the transmit side of a die-to-die link: an
injection-locked ring clock multiplier (x16) on the ASAP7 kit's low-threshold FinFETs, 0.7 V, pre-layout
on predictive models. A four-stage differential ring (source-coupled cells with triode PMOS loads held
at constant swing by replica bias) is pulled into phase with the 200-300 MHz reference once a reference
cycle by an NMOS switch that shorts one stage's outputs during a short pulse; a StrongARM bang-bang
detector clocked from the same edge reads whether the ring arrived early or late, and an integral
tracking loop in logic trims the ring's tail-current DAC so its free-running frequency stays at 16 times
the reference. Bands of switched capacitors set the range; each phase has a differential-to-CMOS buffer,
and a duty-cycle detector watches each output.

```
 ref --AND(inj_en)--> pulse_gen --pulse (boosted)--> inj_switch on stage 0
                         |
                         +--clk_bb--> bbpd on stage 0 --q0--+
                         |                                  XOR --> bb --> ilcm_ctrl (logic)
                         +--clk_bb--> bbpd on stage 2 --q2--+        (tracking integrator, /2)
 +------------- ring_osc: 4 x ring_cell, 4 x band_bank, tail_dac, replica_bias -------------+
 |   stage 0 (I)      stage 1         stage 2 (Q)      stage 3            <-- band, dac --+
 +----+-----------------+----------------+----------------------------------------------+
      | 2 x d2s_buf     | 3 x div2 -> div8 (to the logic)
  clk_i, clk_ib    clk_q, clk_qb (from stage 2)      4 x dcd -> dcd_hi, dcd_lo
```
Every stage carries the same taps (or dummies of their input networks), so the taps do not skew the
quadrature. The ring can lock to either crossing of stage 0 (the switch shorts both alike); the
detector on stage 2 tells which, and bb = q0 XOR q2 keeps the early/late sense right in both.

## Results

Figures from the schematic (hand-written transistor netlists with estimated wire loads of 0.15 fF
a net; no layout, no extraction), from the runs named. A figure not yet met or not built stands in
signoff/pending with its reason; CI prints that list after every sign-off run.

| row of the specification | limit | figure | corner | run |
|---|---|---|---|---|
| lock_tt: closed loop on transistors locks | locked = 1 | 1 (16 clk_i edges in each of the last 32 reference cycles, phase moving 0.86 % of a period peak to peak, DAC 171-174 about a median of 172) | tt | `python3 benches/loop.py tt` (`make lock-tt`) on the circuit of commit 8aa1d7f (device lines unchanged since), schematic |
| lock: the same at every corner | locked = 1 | pending: ss not locked (15 or 16 clk_i edges a reference cycle, DAC 96 -> 87.5; first-guess preset, no band search yet); at ff (-20 C) the whole deck's operating point does not solve, so that run stops before its transient | ss, ff | `signoff run signoff/ilcm.toml` in a CI-style clone of commit 808fcba (SIGNOFF OPEN; tt reproduced locked = 1, 3.47 mW, -28.9 dBc) |
| power, locked at 4 GHz | <= 10 mW | 3.47 mW (the analog macro over the lock window) | tt | `python3 benches/loop.py tt` (`make lock-tt`) on the circuit of commit 8aa1d7f (device lines unchanged since), schematic |
| reference_spur | <= -35 dBc | missed: -28.9 dBc at tt; ss and ff not locked | all | `python3 benches/loop.py tt` (`make lock-tt`) on the circuit of commit 8aa1d7f (device lines unchanged since), schematic |
| model_agreement | <= 20 % | pending: no real-number model yet | all | - |
| range_low, range_high, band_overlap | <= 3.2 GHz, >= 4.8 GHz, >= 10 % | pending: no ring bench yet | all, -20 and 105 C | - |
| quadrature_spacing, duty_cycle | <= 3 ps, <= 3 % | pending: no mismatch bench yet | tt, 32 seeds | - |
| tracking_bandwidth, phase_margin | 0.5-2 MHz, >= 55 deg | pending: no model bench yet | all | - |
| cold_start | <= 5 us | pending: no sequencer or band search yet | all | - |
| jitter (stretch: 3 ps) | <= 4 ps rms | pending: no noise budget yet | worst | - |
| *_wire2x (range, overlap, injection lock) | as above | pending: no doubled-wire-load bench yet | all | - |
| monitor_error, logic_bench, logic_cases, reset_known | <= 0.2 %, 0, >= 7, 0 | pending: no monitor, no whole-logic bench yet | - | - |
| flow_* (slack, derate, clocks, route) | >= 0 ns etc. | pending: no flow script yet | - | - |

The loop run at tt (docs/plots/lock_tt.png, made by benches/plot_lock.py from that run's loop.json):
the run starts at DAC code 167 in band 14, 5 LSB from the code it settles at (172), with the ring
0.33 of an output period from the injection; the phase settles within a few reference cycles and
the DAC within 60 ns; the run is 58 reference cycles (233 ns) at a 2.9 ps maximum step, and took
46 minutes of one core. The loop's figures at ss and ff come from CI's sign-off run and stay
pending (their presets are first guesses, the band search that finds them is not built yet, and the
ff deck's operating point does not yet solve at -20 C).

![lock transient at tt](docs/plots/lock_tt.png)

What these runs do not cover: noise (devices are silent in transient, so no figure here is random
jitter), mismatch, supply steps, the doubled wire load, cold start and band search, and every row
marked pending.

## Tools the project needs
- `signoff`, the project's sign-off command, installed on this machine (`signoff help`). It runs
  every bench of signoff/ilcm.toml at every corner and judges the specification's rows. Its last
  line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
  that failed is on the pending list, signoff/pending, which is printed after every run.
- ngspice 45 with the OSDI BSIM-CMG models of the ASAP7 kit ($PDK_ROOT/asap7), and d_cosim with
  Icarus Verilog 13 (ivlng) for the logic in the loop.
- Icarus Verilog and Verilator for the logic's bench; Python 3.11 with numpy, scipy, matplotlib and
  pytest (installed by `make setup` from PyPI).

## Two commands
- `make lock-tt`: the main job. Runs the closed loop on transistors at the typical corner
  (benches/loop.py in build/loop/tt, about 46 minutes on one core) and writes docs/plots/lock_tt.png
  (phase error, DAC code and power against time).
- `make test`: the tests, what `.ci/run` calls: the measurement code's unit tests, the logic's bench
  in Icarus and Verilator, then `signoff run signoff/ilcm.toml` whole, then the pending list. It
  took 2734 s (46 minutes) in a fresh clone on 8 cores, the loop run at tt being the longest part.

Both install what they need first (`make setup`). `make block NAME=div2 CORNER=ss` runs one
block's deck from benches/blocks/ at one corner while designing.

## Layout of the repository
- ip/: one transistor block a file (the ten leaves), ring_osc.sp and ilcm_analog.sp above them.
- rtl/: the logic that acts during the loop run (tracking integrator, divide-by-2, the co-simulation top).
- model/: the behavioural loop model used to choose the tracking gain.
- benches/: the loop bench (loop.py) and its measurements (measure.py), block decks (blocks/).
- signoff/: the sign-off configuration, the locked limits and the pending list.
- docs/notes/: one short note for each design failure met, with its cause and fix.
- tests/: unit tests of the measurements (pytest) and the logic's bench (tests/rtl).
