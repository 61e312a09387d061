# div2: the third divider fails at 1 GHz input at ff, 105 C

Seen (benches/blocks/div2.sp with the reduced grid 1 3 4 5 8 GHz, ff at 105 C): at 1 GHz input
div2 #1 and #2 divide, but div8's mean period reads 4 input periods instead of 8 (div2 #3, which
sees 250 MHz, toggles at its input rate). 3-8 GHz divide there; 1 GHz divides at every other corner
run (tt, ss, ff at their own temperatures, tt at -20 and 105 C, ss at -20 C).

Cause (not confirmed by a waveform): between edges of a slow input, node a decays to the trip point
within ~1 ns at ff (Rb*C ~ 0.3 ns), so the clocks rest at the skewed second inverters' levels for
most of each half period; hot and fast, that offset leaves ck/ckb short of the rails, and the half-
open latches (master, slave and keeper all partly on) can turn over on their own.

Not fixed: outside the specification's range (div2 #3 sees at least 750 MHz at a 3.0 GHz input).
A larger Rb, or more skew in I2, would move this limit down; the first costs start-up time.
