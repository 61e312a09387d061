# bbpd and pulse_gen: the detector's null against the injection's null

## What was seen before
In the tt loop run the tracking loop nulled the detector's mean decision about 7 ps away from the
injection's null: the StrongARM decides ~4.4 ps after its clock, pulse_gen aligned clk_bb to the
pulse centre rather than to the decision instant, and the detector samples stage 0 while it is
being shorted. With beta ~0.5 at 4 GHz that is a settled frequency error of ~8.8 MHz and a
reference spur of about -29 dBc (loop relations, section Spur).

## How the offset is measured now (deck injection)
Part 1 locks the real ring at the injection null (fref = f_free/16) and records stages 0 and 2.
Part 2 replays that recording into the real detectors, clocked by the real pulse_gen, shifted by
tsh; the shift where stage 0's detector flips is e_off = detector null minus injection null, in
ps of ring timing, at trim codes 0, 16 and 31. No ideal delay sits between the blocks: the shift
is applied to the recorded waveform only.

## Which instant the detector samples
At the injection null (deck injection, tt, scratch run on the committed ring with the 16-fin
pair, clk_bb tapped from a0): the ring's phase, read two periods before the pulse, sits 9.5 to
9.9 ps late against the pulse centre; stage 0's shorted differential crosses zero 10.2 ps after the
pulse centre, inside the pulse (the pulse is ~44 ps wide at vdd/2), at 2.8 mV/ps (5.6 mV/ps
free-running). clk_bb's 50 % rise was 8.3 ps before the pulse centre and the flip came at
e_off = -14.4 ps, so the StrongARM's decision instant is 10.2 - 14.4 + 8.3 = 4.1 ps after clk_bb's
50 % rise. With clk_bb tapped from a2 (the design) its rise comes 4.5 to 4.8 ps after the pulse
centre at code 16 (tt), so the decision instant falls at ~+9 ps, next to the shorted crossing.

## Figures (deck injection, schematic, project ring, trim code 16 unless named)
Runs: benches/blocks/injection.sp with M1 = 6 (the committed deck now takes M1 = 10 and fails a
lock that has not settled), band/DAC tt 27/512, ss 8/512, ff 60/512, fref set to f_free/16.

| figure | tt 25 C | ss 105 C | ff -20 C |
|---|---|---|---|
| f_free GHz (fref_null MHz) | 4.007 (250.46) | 4.837 (302.29) | 3.181 (198.82) |
| pulse width ps (share of period) | 44.3 (17.7 %) | 62.4 (30.2 %) | 33.1 (10.5 %) |
| clk_bb rise - pulse centre ps | +4.7 | +11.0 | +1.3 |
| e_null ps (spread of the last 3) | 6.90 (0.93) | -4.66 (3.85: not settled) | 9.09 (0.42) |
| beta_early / beta_late | 0.398 / 0.480 | 0.146 / 0.287 | 0.358 / 0.411 |
| trim ps/LSB (step min-max) | 0.369 (0.360-0.376) | 0.667 (0.640-0.675) | 0.204 (0.201-0.208) |
| e_off ps at codes 0 / 16 / 31 | -4.93 / +0.93 / +6.59 | +12.94 / +23.58 / no flip | -9.81 / -6.59 / -3.56 |
| detector null per code ps | 0.372 | 0.353 (0 to 16) | 0.202 |
| settled df per trim step MHz | 0.164 | 0.112 | 0.049 |

tt at the ends of the temperature range (same deck, M1 = 6):

| figure | tt -20 C | tt 105 C |
|---|---|---|
| f_free GHz | 4.190 | 4.001 |
| pulse width ps (share) | 42.2 (17.7 %) | 47.0 (18.8 %) |
| clk_bb rise - pulse centre ps | +4.3 | +5.4 |
| e_null ps (spread) | 5.96 (1.06: just over the 1 ps settling limit) | 3.89 (0.85) |
| beta_early / beta_late | 0.384 / 0.462 | 0.356 / 0.493 |
| trim ps/LSB (step min-max) | 0.347 (0.337-0.351) | 0.402 (0.388-0.409) |
| e_off ps at codes 0 / 16 / 31 | -3.86 / +1.71 / +7.08 | -1.71 / +4.74 / +10.79 |
| settled df per trim step MHz | 0.164 | 0.171 |

These runs had the 2-fin latch (N3-N6); with the 8-fin latch of the design the replay of the tt
25 C recording gives e_off(16) = +1.32 ps (+0.39 ps).

The trim's curve is linear at every corner (clk_ps_cCC in the logs, equal steps); e_off(code) =
e_off(0) + code x (detector null per code). At tt the trim reaches the null (code 13: -0.19 ps,
code 14: +0.19 ps). At ff the null lies 3.6 ps beyond code 31, at ss (against a lock that had not
settled, so the figure is not the null's) 12.9 ps before code 0: the corner spread of e_off(16),
some 30 ps from ff to ss, is far outside a 5-bit trim of <= 0.5 ps steps. Cause: clk_bb's place and
the pulse follow CMOS delays (slow at ss), while the shorted crossing that the detector reads
follows the ring and the pulse width (see Corners below). Open.

## Mismatch (open)
Scratch replays of the tt recording at code 16 with a fixed-seed threshold offset (sigma 15 mV x
sqrt(2/nfin)) on every device, seeds 1 to N, e_off against the same replay without mismatch:
- latch devices N3-N6 at 2 fins, offsets on pulse_gen and bbpd (10 seeds, nominal +0.93 ps):
  -10.6 to +18.3 ps, standard deviation 9.3 ps;
- the same, offsets on bbpd alone (6 seeds): -10.8, +10.3, +9.5, +5.0, +23.4, -7.1 ps: the
  detector, not pulse_gen, sets the spread;
- latch devices N3-N6 at 8 fins (the design now), bbpd alone (6 seeds, nominal +1.32 ps): -6.0,
  +6.7, +2.4, +1.8, +14.1, -0.2 ps, standard deviation ~7 ps.
The pair's share alone (7.5 mV against 2.8 mV/ps) would be ~2.7 ps; the rest comes from the latch
and the other small devices of the StrongARM, read through its modest gain on a slow input. The
trim's range at tt (-4.9 to +6.6 ps about the null) covers about +-0.8 sigma, not +-3 sigma. Ways
out, not run: a larger latch and precharge devices, a preamplifier before the latch, or a detector
on a stage that is not being shorted at its crossing (stage 1 or 3, whose slope is the free-running
5.6 mV/ps, with a clock delay that follows the ring). The replays used the waveform recorded with
the 2-fin latch; the 8-fin latch's own kickback was not recorded.

## Corners (open)
pulse_gen's delays are CMOS inverter delays, slowest at ss, where the ring is fastest (4.8 GHz):
the pulse takes 30 % of the period at ss, 18 % at tt, 10.5 % at ff, the trim's step follows the
same corner (0.67 ps at ss against 0.37 at tt), and at ss the injection's strength falls
(beta_early 0.15) and the detector's null moves far from the injection's null. A delay line biased
like the ring (current-starved rails from the ring's vbn/vbp) would make the width, the clock's
place and the trim step a fixed share of the ring's delay; pulse_gen's fixed port list has no
vbn/vbp, so that change needs two more ports.
