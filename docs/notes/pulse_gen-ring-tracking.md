# pulse_gen: a delay that follows the ring (replica stages), what was tried and measured

## The problem (deck injection, schematic, present deck; pulse_gen as in ip/pulse_gen.sp, the product's)
Runs `SUFFIX=_h1old bash benches/run_block.sh injection tt|ss|ff` (band/DAC tt 27/512, ss 8/512,
ff 60/512, trim code 16 unless named):

| figure | tt 25 C | ss 105 C | ff -20 C |
|---|---|---|---|
| f_free GHz | 3.907 | 4.810 | 3.060 |
| pulse width ps (share of period) | 44.3 (17.3 %) | 62.4 (30.0 %) | 33.1 (10.1 %) |
| beta early / late | 0.387 / 0.483 | 0.085 / 0.258 (lock not settled: spread 2.0 ps) | 0.355 / 0.408 |
| trim ps a code (replay) | 0.369 | 0.667 | 0.204 |
| e_off ps at codes 0 / 16 / 31 | -3.17 / +2.78 / +8.25 | +18.1 / no flip / no flip | -9.91 / -6.79 / -3.66 |

The width and clk_bb's place are CMOS inverter delays; the ring's period is set by the band and
the reference, so the share moves by 3x from ff to ss.

## What was built (the candidate, docs/notes/pulse_gen-ring-tracking-candidate.sp; not in the macro)
A replica of the ring's stage: ring_cell's devices at 1/16 (a chain R1..R3) and 1/8 (three phase
interpolators Ps, Pe, Pc between R2's and R3's outputs), all biased from the ring's vbn and vbp
(ring_osc now brings them out) and loaded by copies of band_bank's capacitors on the same band
bits. Pulse start at Ps, end at Pe (0.69 of a stage later), clk_bb at Pc (0.25 of a stage after
the start, plus a 5-bit capacitor trim on Pc's outputs). Each tap into a small converter, the
pulse NAND and the clock NAND replica, the drivers as before.

Steps on the way (scratch decks, pulse_gen alone with bench bias sources at the ring's values):
- A chain stage driven by one edge switches fully (0.29 .. 0.70 V at tt) and takes 55-60 ps from
  crossing to crossing at tt, ~1.9 x the ring's T/8 (32 ps). Its delay over T: 0.185 ss, 0.227 tt,
  0.252 ff (the band copy tracks the band; the rest of the spread is the different dynamics of a
  fully switched chain and a ring). So the width is set by an interpolation weight, not a count.
- Converters: see docs/notes/pulse_gen-replica-converter.md (a falling-side trigger came 330 ps
  late; taps with different edges did not cancel, so the taps are interpolators of one size).
- Band copy first with PMOS-passed capacitors: a PMOS passes the low part of the swing poorly, and
  at ff -20 C the trim on such cells gave only 0.13 ps a code; now transmission gates (band) and
  bottom-plate NMOS cells (trim).
- Operating point: docs/notes/pulse_gen-switched-cap-op.md; at ff -20 C the chain's operating
  point alone was found only with nodesets (now in the injection deck's parts 2 and 3 and in the
  pulse_gen deck; with the ring, part 1 solved without them and failed with them).
- A current-starved trim stage biased from vbn (steps nearly constant in ps over corners) was
  drafted (scratch generators v9, v10): the start and end paths then differ by one inverter
  (12.9 ps at tt), which ate the pulse; not finished.

## Measured (deck injection, schematic; new design, runs SUFFIX=_c1 at tt and ss, _c1n at ff)
| figure | tt 25 C | ss 105 C | ff -20 C |
|---|---|---|---|
| pulse width ps (share) | 46.9 (18.3 %) | 35.6 (17.1 %) | 58.5 (17.9 %) |
| beta early / late | 0.373 / 0.464 (ratio 1.24) | 0.388 / 0.610 (ratio 1.57) | 0.227 / 0.253 (ratio 1.11) |
| e_null spread ps (settled below 1) | 0.59 | 0.27 | 0.08 (e_k of pulses 8-10) |
| clk_bb - pulse centre ps, code 16 (locked) | +1.69 | +11.45 | -7.34 |
| trim ps a code (replay) | 0.30 | 0.40 | not reached |
| e_off ps at code 0 | -4.05 (null near code 13) | +18.9 (null ~47 codes below 0) | not reached |
| pulse_gen supply uA | 596 | 572 | 624 |

The tt and ss runs were stopped in their replay part once e_off at code 0 was known (the codes 16
and 31 were not bisected); the trim's gain comes from the replay's clk_ps_cCC lines. At tt one
line (code 11) printed 0: a measurement of that replay failed and the deck did not catch it
(open).
Deck pulse_gen (stand-in stage, bench bias sources at the ring's values, SUFFIX=_h1): tt width
46.8 ps, clk_bb - centre -4.25 / +1.39 / +6.55 ps at codes 0 / 16 / 31 (0.348 ps a code), 416 uW
at 250 MHz; ff width 60.0 ps, -11.2 / -7.6 / -4.3 ps (0.223 ps a code), 458 uW at 200 MHz.
Scratch (pulse_gen alone, bench bias, not the deck): width 60.1 ps at ff = 18.4 % of the ff
ring period (326.8 ps); clk_bb - centre -10.1 / -6.8 / -3.7 ps at codes 0 / 16 / 31 (0.205 ps a
code).

The ff run (SUFFIX=_c1n) was stopped at the start of its replay (part 2), so e_off and the trim's
gain at ff come only from the pulse_gen deck and the scratch run below.
Met: the width is a steady share (17.1 to 18.3 %, within -7 % .. 0 % of tt's); at ss the lock
now settles and both sides inject (0.39 / 0.61 against 0.09 / 0.26). Not met: the detector's null
at ss lies far outside the trim (as before); at ff the ring locks 17.5 ps late against the pulse centre
and both sides inject more weakly (0.23 / 0.25, old 0.36 / 0.41); the trim step still follows the corner (0.21
to 0.40 ps); pulse_gen draws ~0.58 mA (0.4 mW) where the old one drew ~6 uW.

## Why the null is still outside at ss (open)
In clk_bb-minus-pulse-centre terms (replay), the null sits at +1.7 ps at tt and -13.4 ps at ss
(old design: +2.1 tt, -17.6 ss with an unsettled lock, +8.2 ff). It moves ~15 ps earlier at ss
although the pulse is now a steady share of the period, so the part that moves is not the
ring's: most likely the StrongARM's decision delay after its clock (CMOS, slowest at ss 105 C
0.665 V), which the clock must lead. The replica's clock place moves the other way (+11.5 ps at
ss against +1.7 at tt, from the trim load and the converters on Pc). Next: put a delay that
follows the detector's decision time (a replica of its clock-to-decision path) into the pulse path,
or the same amount out of the clock path, and move the trim off Pc's outputs (a starved CMOS stage
from vbn, with the start and end paths matched), then rerun the deck at every corner.

## Other benches the new ports touch (not edited here)
ring_osc has two more ports (vbn vbp before vdd vss) and pulse_gen eight more (vbn vbp b5..b0).
These instantiate them and need the nets: benches/ring.py (its ring_osc line),
benches/blockmeas.py (pulse_gen_line maps ref, pulse, clk_bb, vdd, vss, en and the trim: it must
map vbn, vbp and the band bits; ring_osc's new ports map by name), benches/blocks/ring_osc.sp and
benches/blocks/ring_osc_tune.sp. ilcm_analog's pin list is unchanged.
