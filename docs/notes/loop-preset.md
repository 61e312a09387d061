# Loop bench: the start preset must come from a measured settling code

Seen: the specification's start condition (at least 4 DAC LSB from lock) with the product's tracking
gain (R_GAIN_TRK = 80: 0.078 LSB a reference cycle) makes every LSB of start offset cost about 13
reference cycles, about 6 minutes of one core at tt (docs/notes/loop-cost.md). So the preset must sit
4 to 6 LSB from where the loop settles, and that code must be known to about 1 LSB.
What the free-running ring gives (scratch loop decks of the fixed interface at tt, inj_en tied low,
code 512, the first 4.3 ns): band 24 4.304 GHz, 27 4.051 GHz, 28 3.970 GHz, 32 3.65 GHz (a
period of 274.0 ps at code 514 from the unpulled edge positions of an injected run, fref 230 MHz).
One LSB is about 0.38 MHz (the ring bench's kdac at tt), 0.0095 % of the frequency, 0.026 ps of the
output period: a free-running estimate good to 0.1 % of the period (0.25 ps, the scatter of those
early periods while the bias still settles) places the settling code only within about 10 LSB, and
the injection moves it again (docs/notes/injection-boost.md: the pulse's even part).
Cause: the DAC's LSB (ND = 10) is far finer than what a short free-running run resolves.
Fix (for the presets): take the settling code from this bench's own dac_final at the corner and
band (a run that starts farther away still measures it, only slowly), then set the preset 4 to 6
LSB from it; the bench measures start_dac_ok from each run, so a preset that lands too near fails
as not locked instead of passing. Still open: no corner has a preset on the fixed interface yet
(PRESETS in benches/loop.py are None), since the ring's bands are still being redesigned.
