# wire2x bench: ss 105 C and ff -20 C held 16 edges a cycle but did not lock by the phase

Seen (standalone, schematic, wmult 2; the free run's code centre, figures of the runs' waveforms):
- ss 105 C, band 9, code 823 (the centre that the 60 ns free run at the sweep's code 584 gave:
  4.68337 GHz from 30 ns, Kdac 0.488 MHz/LSB), 20 ns free before the reference (the bench as it
  then was): 16 clk_i edges in every cycle, the delay pulled in from 130 to 91.5 ps in 10 cycles
  and then moved late by about 2.5 ps a cycle: 26.9 % of a period p-p over the 32 measured cycles.
  The same code with 100 ns free (a scratch run of the bench's lock_run, 11.3 core-minutes): 16
  edges a cycle, the delay moving late by 2.5 to 4 ps every cycle (56.7 to 170.1 ps), 46.9 % p-p;
  its free stretch read 4.7888 GHz from 50 to 100 ns, 0.23 % below 4.8 GHz.
- ff -20 C, band 57, code 573 (centre from 3.18110 GHz), 20 ns free: 16 edges every cycle, the
  delay still pulling in at the window's end (75.8 to 124.5 ps, the steps falling from about 5 ps
  to 0.2 ps a cycle, about 0.85 of the step before each cycle): 7.13 % p-p.
- tt 25 C, band 25, code 328, 100 ns free: locked (1.82 % p-p; docs/notes/wire2x.md).

Cause (from these runs, not isolated further): at ss the code centre lies below the code that
holds the ring: the free run at the sweep's code, 239 LSB away, put the centre about 23 LSB low
(the DAC's gain about code 584 does not hold over 239 LSB, and the bias still settles after 60
ns), and the injection at ss is the weakest of the corners (beta 0.15 / 0.29 at wmult 1,
ip/inj_switch.sp), so the ring drifts late without a fixed phase. At ff the injection pulls the
phase in with a time constant of about 6 reference cycles, so 6 settling cycles leave it still
moving (and that run's bias was still settling, 20 ns free).
Not done yet (the bench's part 2 at ss and ff): rerun with the search re-centred on each lock
run's own free stretch (the code plus (16 fref - f_free_run) / Kdac: about 846 at ss), and more
settling cycles at ff (about 18 for a residual under 2 % of a period from a 50 ps start), or the
first reference edge placed at the locked phase from a pre-run, as the loop bench does. The
criterion stays as it is.

Then (the bench of commit 0c0cb3b, one code, 100 ns free, standalone): ss 105 C, band 9, code 823:
16 edges every cycle, phase 46.87 % p-p (24.3 core-minutes for the whole ss 105 C job); ff -20 C,
band 57, code 573: 16 edges every cycle, phase 2.15 % p-p, a near miss of the 2 % (34.9
core-minutes for the whole ff -20 C job, 23.7 of them the lock run).

Then (the lock part's cost, docs/notes/wire2x-lock-length.md): the window's phase at ff is the
pull-in left after the 6 settling cycles (2.6 ps of the 6.71 ps p-p in the run of commit 1e4962f)
and a slow part (4.2 ps). A lock run started from the free run's end state (20 ns free) at the same
band and code put the first edge 41 ps from the held delay instead of 33 and read 2.792 % p-p, 16
edges every cycle; at tt the same start read 3.763 % p-p, from locked = 1 to 0. The start decides
the figure at tt and ff; the bench's start from rest stays.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `ilcm:spec:injection_lock_wire2x`: met at tt, not at ss and ff (bench wire2x, python3 benches/wire2x.py CORNER TEMP, standalone, schematic, wmult 2, leaves of commit d42149e, the bench of commit 0c0cb3b: one code, 100 ns free, 6 settling and 32 measured cycles; docs/notes/wire2x-lock-ss-ff.md): tt 25 C locked = 1 at band 25, code 328 (16 clk_i edges in all 32 cycles, phase 1.82 % p-p); ff -20 C (band 57, code 573) 16 edges every cycle, phase 2.15 % p-p against 2 % (still pulling in: about 6 cycles' time constant); ss 105 C (band 9, code 823) 16 edges every cycle, the phase drifting late 2.5 to 4 ps a cycle, 46.9 % p-p: the injection at ss and ff is the weak and lopsided one of the loop's rows (docs/notes/loop-ss-ff-attempts.md); the window's phase follows where the first reference edge finds the ring (6 settling cycles leave the pull-in unfinished): lock runs started from the free run's end state (20 ns free, WIRE2X_START=snapshot, a design-run option of the bench of commit cd86e0b, standalone, the band and code of the CI-style run of commit 1e4962f) read tt 3.76 % p-p (locked = 0, against 1.82 % from rest) and ff 2.79 % (ss 40.2 %, still drifting late every cycle), so tt's met figure rests on a start 6 ps from its held delay (docs/notes/wire2x-lock-length.md)
