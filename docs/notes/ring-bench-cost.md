# Ring bench: the sweep costs ~40 minutes of one core, above its ~10-minute budget

Seen: benches/ring.py at one corner and temperature (64 bands x 2 codes, 16 mid-code runs, 2
calibration and 2 DAC-gain runs, one ngspice process each, 2 ps maximum step) took 37 to 45 minutes
of wall time, one thread each, while the machine ran ~10 other ngspice processes on 8 cores
(tt 25 C 40.0, ss 105 C 45.2, ff -20 C 37.1 minutes).

Cause: the taps' input networks. Each stage carries one bang-bang detector input, two output-buffer
inputs and one divider input; as the leaves' stand-ins now stand, that is about 48 transistors a
stage, 192 in all against ~90 in the ring, its bank, DAC and replica, so the taps make two thirds
of the device evaluations. Each run lasts 1 ns of settling plus ~6 periods.

Tried: a maximum step of the estimated period over 60 (up to 8 ps on the slowest bands). It read
band 63 at tt 6 % above the 2 ps runs, while band 0 moved 2.3 % (the taps had changed between the
two runs, which explains band 0 but not the extra on band 63), so the cap stays at 2 ps until a
like-for-like check shows a larger step holds.

Done (benches/ring.py, schematic, with the taps' stand-ins at their real size). The settings
changed, nothing in the circuit or in how a frequency is read:
- sweep runs: maximum step the band's estimated code-0 period over 50 (was 60), at most 6 ps
  (was 2 ps), and 3 whole cycles in the window (was 4): each run lasts 1 ns + 4.5 x 1.1 periods;
- the mid code (512) on bands 0, 32 and 63 only (was every 4th band and 63; it serves the plot and
  the monotonicity check only); every band still at codes 0 and 1023;
- calibration: band 63 at a 6 ps step, band 0 over 3 ns (both only size the runs);
- the two DAC-gain runs keep the old setting (period / 60, at most 2 ps, 4 cycles): a first fast
  run that gave them the sweep's setting read kdac 0.43 % low at ss 105 C, since the gain is a
  ~16 MHz difference of two ~4.8 GHz readings;
- the bench prints cpu_minutes (CPU time of its ngspice processes) beside sim_minutes (wall).
The 1 ns settle is kept: band 0 at ss 105 C still drifts ~0.2 % a cycle at 1 ns (its cycle
frequencies in a 6.5 ns run: 5.912, 5.897, 5.885 ... GHz), so a shorter settle would move the figure.
Checked offline on the same waveforms: 2 cycles instead of 3 would have moved a band by -0.28 %.

Check, like for like: both versions on one copy of ip/ taken at 07:04 UTC, standalone
(`python3 benches/ring.py CORNER TEMP`), full sweeps, wmult = 1, while 5 to 7 other ngspice runs
shared the 8 cores. Reference: the bench as it was (2 ps cap, 4 cycles). Per-band frequency
difference over every band and code that both ran (131 to 133 points):

| corner | per-band difference (min / mean / max) | f_low | f_high | overlap | kdac (MHz/LSB) | cost, CPU minutes (wall) |
|---|---|---|---|---|---|---|
| ss 105 C reference | | 1.55942 | 6.41908 | 70.52 % (band 7) | 0.49045 (band 9, code 450) | ~28 (32.4) |
| ss 105 C new | -0.147 / -0.068 / +0.080 % | 1.55808 (-0.09 %) | 6.41826 (-0.01 %) | 69.84 % (-0.67 pp; band 1) | 0.49068 (+0.05 %; code 453) | 11.0 (11.0) |
| ff -20 C reference | | 2.81819 | 10.8059 | 67.31 % (band 1) | 0.32415 (band 57, code 482) | ~27.5 (28.0) |
| ff -20 C new | -0.165 / -0.109 / +0.199 % | 2.81623 (-0.07 %) | 10.7950 (-0.10 %) | 67.75 % (+0.44 pp) | 0.32488 (+0.23 %; code 491) | 15.3 (15.4) |

The reference's CPU time is from polling its ngspice processes (the old bench did not print it);
its wall time is the bench's own sim_minutes. A first fast ss 105 C run (the same sweep settings,
the DAC-gain runs at the sweep's setting, 5 mid-code bands) read every band within -0.147 / +0.080 %
(mean -0.068 %), f_low -0.09 %, f_high -0.01 %, overlap 69.84 % (-0.67 pp), in 12.2 CPU minutes.
Every run finished; no log holds "Timestep too small" or "aborted". Monotonic in band and code in
every run.

Still open: the cost is 11 to 15 minutes of one core, above the ~10-minute budget. ff -20 C costs
most: its fast bands (up to 10.8 GHz) take ~1.85 ps steps through the 1 ns settle (about 540 of a
run's ~790 steps), and a step there costs ~13 ms of CPU against ~10 ms at ss 105 C. Levers not yet tried:
the direct solver (the runs use SPARSE 1.3, the default here; KLU is not set), the operating point
that each run redoes (every run re-loads the circuit and needs dynamic gmin stepping), and an 8 ps
cap on the slow bands at ss and tt (a 6 ps cap moved band 63 at ss 105 C by -0.03 % against 2 ps).
