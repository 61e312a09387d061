# Loop bench: the logic's settled flag rose during the pull-in

Seen: a whole run of the bench at tt (tt models, band 32, preset 509, trim 16, first reference
edge at 472 ps, fref 228.1 MHz, scratch presets; schematic) with the settled flag of the first cut
(8 cycles of history, at least 2 changes of the synchronised decision): the flag rose at reference
cycle 12, while the ring was still being pulled in (phase from the first reference edge on: +0.31,
+0.16, -0.06, ... -0.47, a wrap to +0.47 at cycle 6, ... +0.09, -0.01 at cycle 13, and 17 clk_i
edges in cycle 12). The lock window (cycles 12 to 43) therefore held the slip: counts_ok = 0,
phase_pp_pct = 11.7, settled_before_window = 0, locked = 0. From cycle 13 on the ring stayed
locked, its phase moving from -0.02 to +0.014 UI while the code slewed down from 509 to 506 at the
tracking gain (the settling code lies below 506: start_dac_ok = 0 against the window's median).
The step came after cycle 43 (27.31 ps measured, 27.40 ps asked) and the output phase came back
within 2 % of an output period in one cycle (-11.9, -2.4, +2.2, ... +3.8 ps, still drifting with
the slewing code).
Cause: two changes of the decision in 8 cycles is also what a pull-in gives (the phase crosses
zero, wraps once, crosses again).
Fix: 16 cycles of history and at least 4 changes (rtl/ilcm_loop_core.sv, benches/loop.py). In an
Icarus check of the module alone (scratch bench, decisions fed in): constant decisions raise no
flag; three changes once (a pull-in) raise none; changes every 3 cycles raise it 16 tracked cycles
in, the step follows 32 cycles later and done 16 after that. Not yet rerun on transistors. The
measurement does not rely on the flag: a flag that comes too early shows as not locked.
