# Loop bench: the operating point of the whole deck fails at ff (-20 C)

Seen: the loop deck of the fixed interface (NB = 6, ND = 10, NT = 5) at ff, band 62, code 564,
trim 16 (scratch presets from the ring bench's ff run), 5.1 ps: "Transient op failed" after gmin
and source stepping, before the first time point, as the previous deck did in the sign-off run.
Tried (scratch reruns of that deck, one change each):
- `.option rshunt=1e12 gminsteps=20 srcsteps=40`: the same failure.
- `tran ... uic` (no operating point; the ring held apart by .ic): 10.3 ns ran, but the ring never
  started (one clk_i crossing, 0.7 to 1.2 mW drawn, rising slowly): the bias loops start from 0 V.
- `op` at 25 C in the same run first (it converges, by source stepping), then the transient at
  -20 C: ngspice solves the transient's operating point afresh and fails.
- the 25 C solution (2491 node voltages, printed by a first run) given as .nodeset for the -20 C
  run: KLU refuses a .nodeset on nodes it has no matrix element for; with SPARSE the operating
  point still failed (163 s).
Cause: not found. The tt deck solves; the div2 and bbpd block decks had met the same failure at
-20 C, so a latch or the dividers' trip-point replicas at -20 C are the first suspects.
Still open: next steps are a .nodeset of the latch and divider nodes alone (a consistent state of
each), or starting the transient from uic with the bias nodes given (vbn, vbp, the replica's nodes)
so that only the ring and the latches settle.

## Again with the steady start off stage 0's crossing (2026-12-22)
Seen: in the CI-style run of commit e3c8b93 the ff loop's pre-run (band 57, code 553, trim 31, the
regenerated start table, whose snapshot lies 1/16 of a period after stage 0's crossing) failed its
operating point after gmin and source stepping (`rshunt=1e10 itl4=40`), so the ff run gave no
figure. With the table before (the snapshot at the crossing) the same deck had solved in every run.
Tried on a copy of that deck (7 ps transients, one change each): rshunt 1e9 solved, 1e11 solved;
without itl4=40, or without the bank nodes' .ic, it failed. The same chance at the tt quadrature and
wire2x decks with the earlier table (docs/notes/ring-steady-start.md): the operating point of these
decks with a forced ring sits where Newton finds it or not by small changes.
Taken for one CI-style run, then undone with the table (docs/notes/ring-steady-start.md): the ff
preset's own rshunt, 1e9 ohm (tt and ss kept 1e10): 0.7 nA a node at 0.735 V, next to the 1 Mohm that ties each band-bank inner node
to vss. Open: the cause, and a start that does not depend on it (the transient from uic with every
node given, from an operating point of the unforced ring).
Checked in the bench (`LOOP_MAX_CYCLES=3 LOOP_RUN_SUFFIX=_r9 python3 benches/loop.py ff`, the tree of
commit 1273d54):
the pre-run's operating point solves; clk_i's period in 2 ns windows 310.75 ps (0 to 2 ns), then
312.73 to 312.84 ps from 2 to 12 ns (+0.035 %), the DAC at 553 throughout. Copies of the deck run by
hand outside the bench lose the co-simulated logic's code (the DAC pins fell to 0 from 0.2 ns and the
ring slowed by 5.6 % over 12 ns), so from copies only the operating points were judged.
