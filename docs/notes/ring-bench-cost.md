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

Still open. Levers: run the taps' stand-ins at their real size but fewer bands at the mid code
(the mid code is only for the plot and monotonicity), 3 cycles in the window instead of 4, and a
like-for-like check of a 3 to 4 ps step on the bottom bands; the bench also accepts RING_BANDS
while designing.
