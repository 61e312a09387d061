# Injection: the largest time step through the pulse

Seen before (docs/notes/loop-timestep.md): the whole-loop deck stopped with "Timestep too small" at
the first boosted pulse unless the maximum step was 2.9 ps.

With the unboosted pulse and the AC-coupled switch (this design) the injection deck's part 1 (the
real ring_osc, pulse_gen, inj_switch and two bbpd, 1a free run plus the three locked runs) was run
at larger maximum steps, trap, KLU not asked for (ngspice's default solver):
- 2 ps (the deck's step): tt, ss, ff run with no "Timestep too small" and no aborted analysis.
- 4.7 ps: tt part 1 ran to its end with no "Timestep too small" or "aborted" (300 s of one core on
  the shared machine for the free run, the probe and three locked runs of 8 reference cycles);
  beta_early / beta_late 0.372 / 0.459 against 0.398 / 0.480 at 2 ps: the coarse step costs ~6 %
  of the figure, so block figures stay at 2 ps.
Not run: a larger step, the other corners at 4.7 ps, and the whole loop deck (its kit buffers and
the logic's bridges were what needed 2.9 ps before; that is for the loop deck to try again).
