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

## The ring bench's target codes were 2 % off at ss
Seen (benches/loop.py at ss on the leaves of commit dda02a3, schematic, band 9, preset code 460 from
the ring bench's target code 450): not locked; 15 or 16 clk_i edges a reference cycle, the phase
moving 98 % of an output period, the DAC at 460 throughout; the ring ran 2.2 to 2.4 % below
4.8 GHz over the run (4.69 GHz from its clk_i edges). With the ring slipping, the detector's
decisions average out and the tracking loop has nothing to follow.
Cause (likely, not isolated by a run of its own): the ring bench reads each run 1 ns after its
start, before the tail bias and the replica loop have settled to the oscillating state (they
settle in about 30 ns, docs/notes/model-bench.md), and the loop deck carries the real taps. The
loop's own deck run free needed 8 LSB less than the ring bench's target code at tt, 41 LSB more at
ff and 212 LSB more at ss for 16 x fref.
Fix: the presets come from the loop deck itself run free (inj_en tied low, 50 ns, the frequency
read from 20 to 50 ns: 4.0069 GHz at tt code 463, 4.701 GHz at ss code 460, 3.190 GHz at ff code 492),
with the ring bench's Kdac for the code that holds 16 x fref; each run starts 10 LSB from it. The
ring bench's absolute frequencies therefore read about 2 % high at ss; its range rows have margins
of 34 % (top at ss 105 C) and 7 % (bottom at ff 105 C) and its bottom reads high too
(pessimistic), so they stand, but the bench's 1 ns settle is open (bench-cost in signoff/pending).

## The free-running preset was 18 LSB on the wrong side at tt
Seen (the sign-off run in a CI-style clone of commit eeceb4e, tt, preset 455, tracking gain 64,
90 cycles, schematic): not locked, clk_i slipping (counts_ok 0), the code 455 to 456 over the run,
power 3.52 mW, spur -19.9 dBc; at ss (preset 672) also slipping, the code at 673.
Cause: the free-running deck gave the code for 16 x fref without pulses, but the pulsed ring runs
slower (the whole tt run from code 463 settled the phase only once the code had climbed to about
473, docs/notes/loop-spur-offset.md), and a slipping ring gives the detector no mean decision, so
the loop does not move the code.
Next: take the preset from a pulsed run (the code the loop reaches), and leave acquisition on a
balanced window of decisions.
