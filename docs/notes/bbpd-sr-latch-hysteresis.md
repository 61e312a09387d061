# bbpd: wrong decisions at 1 mV with a NAND latch straight on the StrongARM

Seen: first draft (scratch deck, tt, 3 kohm drive, +-1 mV alternating): q stuck at 0; a +1 mV input
was decided as 0.
Cause: the StrongARM nodes xp/xn drove the two NANDs of the set-reset latch directly. A NAND's
input capacitance depends on what the latch holds (the stacked NMOS on the low output is in
triode, the other is not), so the side that held the old decision carried more load and lost the
race: a state-dependent offset (hysteresis) of more than 1 mV.
Fix: one small inverter on each of xp/xn (both see the same inverter whatever q holds) and a NOR
latch behind them. Deck bbpd at tt then gives thresholds of -18 uV (q preset 0) and +21 uV (q
preset 1).
