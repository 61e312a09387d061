# wire2x bench: the lock deck at ff -20 C stopped on "Timestep too small" at 4.2 ps

Seen (python3 benches/wire2x.py ff -20, standalone, schematic, wmult 2, band 57, code 515): the
first lock run stopped at 1.698 ns, before any reference edge, with "Timestep too small; timestep
= 5.25e-24: trouble with node pib" (the bench mirror's gate) and exit code 0; the bench failed the
run on the log's words (bm.run_ngspice), as it must.

Cause: not isolated; the loop bench met the same at ff at 4.2 ps (docs/notes/loop-timestep.md,
section "With the unboosted pulse and the dividers' enable") and runs ff at a 3.5 ps cap with two
time-step breakpoints each reference cycle.

Fix: at the ff process the bench takes the loop bench's ff setting (PROCESS_STEP: 3.5 ps cap,
breakpoints 60 and 84 ps after each reference source edge). A scratch run of the lock deck at ff
-20 C with it (4 codes, 1 settling and 2 measured cycles each, 3 ns free: 5.8 core-minutes) ran
to its end, and so did the bench's free run (60 ns) and its lock run at code 573 (20 ns free,
6 + 32 cycles) at ff -20 C.
