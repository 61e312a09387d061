# Loop bench: its cost on one core, and what sets it

All figures are ngspice's CPU time of one run on one core (one thread), on the shared machine
(8 cores, most of them busy with other runs, which inflates CPU time somewhat); schematic
(transistors).

## The deck before (NB = 5, ND = 8, the boosted pulse_gen, commit a30f81c)
46 minutes of one core at tt for 58 reference cycles: 9.7 s a simulated ns at a 2.9 ps step
(about 750 transistors, 170 of them bench kit cells).
- Step 2.9 ps -> 5.1 ps: the first 5 ns of the tt deck took 42 s at 2.9 ps (1752 time points) and
  29 s at 5.1 ps (1014 points); 13 ns at 5.1 ps took 75 s (2620 points, 5.8 s a ns, 29 ms a
  point). Why the larger step now converges: docs/notes/loop-timestep.md (the junction areas).
- Tolerances do not buy time: reltol 2e-3, and reltol 2e-3 with vntol 10 uV and abstol 0.1 nA,
  gave the same 1746 time points and the same CPU time within 5 % as the defaults (8.3 ns of the
  tt deck of the fixed interface, 4.97 ps).

## The deck of the fixed interface (NB = 6, ND = 10, NT = 5)
- Bench kit cells: the band and trim presets, en and inj_en come from one kit tie cell a pin (13
  cells, 26 devices) instead of a BUFx2 each; the DAC pins from one kit INVx1 each (the logic's
  output stage) instead of a BUFx2; the reset goes to the logic's bridge without a buffer. The
  bench then holds 122 kit devices instead of 170, and the macro about 740 (it grew with the
  10-bit DAC, the div2 enables and the dummies).
- Measured: 8.3 ns at tt (band 32, code 512, trim 16, 4.97 ps) in 63 s: 1746 time points, 4.4
  Newton iterations a point, 36 ms a point, 7.6 s a simulated ns, about 30 s a reference cycle
  (805 points a cycle at 50.3 points an output period, whatever the corner's fref).
- A 40-cycle run of the whole bench (logic, bridges, the reference blend; tt models, band 32, code
  512, trim 16, fref 230 MHz so that the ring at that band locks; 5.1 ps): 17.8 minutes of one core
  (sim_minutes), 35527 time points, 30 ms a point, 26.7 s a reference cycle.
- A whole run of the bench (settled flag, 32-cycle window, step, 16 cycles, stop on done; tt
  models, band 32, preset 509, trim 16, first reference edge at 472 ps, fref 228.1 MHz so that the
  ring at that band locks): it stopped on the done flag after 59 reference cycles (269 ns) in 35.0
  minutes of one core (sim_minutes; 37.9 wall), 53054 time points, 40 ms a point, 36 s a
  reference cycle on the loaded machine. Not locked (see docs/notes/loop-settled-flag.md).
- Idle time cut: the first reference edge at 0.3 ns (was 1 ns), the reset released before it,
  tracking from the third reference edge; the run stops on the logic's done flag instead of a
  fixed length.

## What the lock criterion itself costs (the open part)
The run must start at least 4 LSB from where it settles, and the product's tracking gain
(R_GAIN_TRK = 80, 80/1024 LSB a reference cycle) moves the code by at most 0.078 LSB a cycle:
- to within the +/-2 LSB of the criterion: at least 26 cycles; to the settling code, where the
  decisions start to alternate (the logic's settled flag): at least 51 cycles, plus the loop's
  latency of 3 to 4 cycles;
- then the 32 cycles of the window and about 10 to 16 cycles of the step response.
So a run is at least 26 + 4 + 32 + 10 = 72 reference cycles with a perfect settled flag, about
100 with the flag that the logic can compute (decisions alternating), i.e. 36 to 50 minutes of one
core at about 30 s a cycle. The target of 25 minutes a corner is not met with this deck: it needs
either half the cost a time point (about half the devices) or a faster first approach than the
tracking gain (the product's acquisition gain, R_GAIN_ACQ = 2048, slews 4 LSB in 2 cycles but
then dithers by several LSB, which the tracking gain needs 50 or more cycles to take out).
