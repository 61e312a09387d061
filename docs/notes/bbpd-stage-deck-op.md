# bbpd_stage deck: operating point failed with the ramp pulse_gen

(The injection redesign of docs/notes/injection-redesign.md: a candidate, not in the macro. Where this note
says ip/, rtl/ or "the product", it means the tree that the patch docs/notes/injection-redesign.patch gives.)

## What was seen
`python3 benches/bbpd_stage.py tt --stage 3 --seeds 16` right after taking in the one-ramp pulse_gen (the
pulse_gen on one ramp from vbn) failed in the block deck's first transient: "Transient op failed,
timestep too small" (gmin and source stepping failed; "trouble with node ref"), 0.37 core-minutes.
The same deck as pg had it (detectors on stages 0 and 2) solved; with the detectors placed as in
the macro (stage 3 crossed, stage 1, dummies on 0 and 2) and nodesets on every internal node of
the two detectors (xp, xn, p, n at vdd, sp, sn at 0, qb at vdd) it did not; it had solved with the
former pulse_gen.

## Fix
Nodesets on the set-reset latches only (sp, sn at 0, qb at vdd: q starts at 0); the StrongARM
nodes find their precharged state alone (clk_bb is low at the operating point). The operating point
then solves (a 20 ps probe of the deck's first run, scratch, tt). The replay decks of
benches/bbpd_stage.py take the same nodesets. Why the full set failed with the ramp pulse_gen was
not found.

## Then: part 3 too short for the ramp pulse_gen
With the operating point solved, the deck failed its check (0 figures from part 3: "measure dr
... out of interval"; 3.96 core-minutes with the lock runs that followed): part 3 (pulse_gen
alone) ran 0.6 ns with the reference edge at 0.3 ns, and the ramp pulse_gen's pulse starts 0.41 ns
after that edge (its share window and ramp; scratch probe of part 3, tt, band 27: pulse 0.710 to
0.757 ns, clk_bb's rise at 0.705 ns). Fix: part 3 runs 1.2 ns. The replay decks of
benches/bbpd_stage.py read q 0.3 ns after the replayed pulse centre (from the deck's
ref_to_pulse_centre_ps) instead of at a fixed 0.75 ns, which the new pulse would have missed.
