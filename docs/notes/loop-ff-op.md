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
