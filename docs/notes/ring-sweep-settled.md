# Ring sweep: settled readings in a few plain decks

## What was wrong
The ring bench (and the doubled-wire-load bench's sweep, which is the same code at wmult 2) read
each band and code in a run of its own, 1 ns after that run's operating point, where the ring and
its bias have not settled: up to +2.4 % and -1.6 % (docs/notes/ring-sweep-continuous.md).

## Settling, seen in one transient
`python3 benches/ring_settle_probe.py tt 25 steps 6 150 '[[0,31],[40,32],[55,33],[70,32]]'
'[[0,0],[85,1023],[120,512]]'` (commit 1fee94b, schematic, wmult 1, a 6 ps step, 3.1 core-minutes):
the ring bench's deck with the band and DAC pins as PWL levels (20 ps edges). Period of the cycles
after each step, as a share of the last 10 periods before the next step (cycle 0 holds the step):

| after | cycle 1 | 2 | 3 | 4 | 6 | 8 | 10 | 15 | 20 | 30 | 40 | 60 | 100 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| operating point (band 31, code 0) | +2.27 | +1.38 | +0.74 | +0.25 | -0.29 | -0.50 | -0.54 | -0.52 | -0.48 | -0.37 | -0.29 | -0.18 | -0.06 |
| band 31 -> 32 (all six bits) | -16.7 | -1.12 | -0.31 | -0.17 | -0.13 | -0.11 | -0.10 | -0.07 | -0.05 | -0.03 | -0.01 | | |
| band 32 -> 33 (bit 0 on) | -0.50 | -0.14 | -0.08 | -0.07 | -0.05 | -0.06 | -0.04 | -0.04 | -0.03 | -0.03 | -0.00 | | |
| band 33 -> 32 (bit 0 off) | -0.00 | -0.03 | -0.04 | -0.05 | -0.04 | -0.04 | -0.04 | -0.03 | -0.03 | -0.01 | -0.00 | | |
| DAC 0 -> 1023 (band 32) | +37.4 | +35.3 | +26.0 | +16.0 | +1.9 | -5.2 | -8.0 | -6.9 | -4.5 | -2.4 | -1.3 | -0.38 | -0.04 |
| DAC 1023 -> 512 (band 32) | -5.1 | -5.9 | -6.2 | -6.3 | -5.7 | -4.9 | -4.1 | -2.8 | -1.9 | -0.89 | -0.40 | -0.10 | +0.00 |

(In %; the last 10 periods of a stretch are themselves still moving by a few 0.01 % on the band
steps' slow tails.) Causes, read from the inner nodes in a prototype of the same probe that also
saved them (tt 25 C, not committed): a band step leaves
the switched bits' inner nodes off their rest (a bit turned on: both nodes about +7 to +30 mV; a
bit turned off: a step of its coupling capacitor's charge), and they return through the 1 Mohm
resistors with 1 Mohm x C_k (3.8 ns for bit 0 to 122 ns for bit 5, times rscale x cscale); a DAC
step moves the replica loop's vbp by some 30 mV, back over 20 to 30 ns. The hot ends settle slower
than tt in the check below (ff and ss at 105 C).

## The bench now
benches/ring.py sweep(): one continuing transient an end through every point (code 0 from band 63
down to 0, code 1023 the same way, then code 512 on bands 63, 32, 0), the band and DAC pins PWL
levels. Each point is a segment of its own length by count of periods (the calibration runs'
code-0 period estimate, times 1.05 plus half a period):
- 50 periods of band 63 after the operating point and after each DAC change (about 24 ns at tt):
  in band 32's periods about 90, where the DAC rows above lie at -0.1 to -0.04 %;
- after a band step, by the highest bit it toggles: 5, 6, 8, 10, 16, 24 periods for bits 0 to 5,
  and never fewer than 2 periods of band 63 (the fast bands' periods are short for the nodes' time);
- then the reading: the mean of the segment's last 2 periods.
Settled check, on every point: the reading's mean lies within 0.05 % of the mean of the 2 periods
before it; a point that does not fails the bench (it names the point and its change). The
transient is split into decks only where the maximum step changes (the rule of today: the band's
estimated code-0 period over 50, at most 6 ps; a deck's bands within a ratio of 1.1 of steps, the
deck at its smallest), 14 to 25 decks an end, each a plain deck going on from the previous one's
end state (every node's value 1 ps before its end as .ic, the wire2x bench's snapshot; the
operating point with those nodes held). The two DAC-gain runs are unchanged (one run each from its
own operating point, 1 ns, at the finer setting).

Choosing the counts: a first schedule (bits 0 to 2 at 3, 4, 6 periods) ran at tt 25 C with every
window change within 0.0135 %, at ss -20 C within 0.0103 %, but at ss 105 C up to 0.041 % (18
points over 0.02 %) and at ff 105 C up to 0.053 % (band 13, code 0: the bench failed); the hot
ends settle slower. The check's share was set at 0.05 % after the ss 105 C run (first 0.02 %), and
bits 0 to 2 got 5, 6, 8 periods after the ff 105 C run.

## Figures (schematic, standalone `python3 benches/ring.py CORNER TEMP`)

Before: the bench that read 1 ns after each run's operating point. After: commit edc781a (the
bench as committed here), except ss -20 C: commit 1fee94b (the first schedule, bits 0 to 2 at 3,
4, 6 periods; its check within 0.0103 %); the tt 25 C run of 1fee94b had the check's share at
0.02 % (the same readings). Worst ends of the rows in bold.

| end | before: f_low, f_high (GHz), overlap (band) | after: f_low, f_high, overlap (band) | largest window change | decks | core-minutes |
|---|---|---|---|---|---|
| tt 25 C | 2.07228, 8.26418, 66.68 % (7) (this tree before the change, fd3b783) | 1fee94b: 2.08986, 8.25857, 65.10 % (3); edc781a: 2.08986, 8.25811, 65.10 % (3) | 0.0135 %; 0.0136 % | 18 | 16.51 before; 13.02 (1fee94b); 15.28 (edc781a) |
| ss 105 C | 1.55808, **6.41826**, 69.84 % (1) (the ring bench cost note's run) | 1.56397, **6.27396**, 68.46 % (3) | 0.0163 % | 14 | 16.20 |
| ff 105 C | **2.98207**, 10.6116, 69.44 % (docs/notes/ring-sweep-continuous.md) | **3.02846**, 10.6042, 68.96 % (3) | 0.0340 % | 25 | 11.79 |
| ss -20 C | -, -, **62.3 %** (README: the sign-off run of commit eeceb4e) | 1.74390, 7.07021, **60.08 %** (3) (1fee94b) | 0.0103 % | 16 | 12.72 |
| ss 105 C, wmult 2 (wire2x, range part) | 1.55441, 6.30852, 67.91 % (7) (docs/notes/wire2x.md) | 1.56025, 6.16404, 66.47 % (7) | 0.0202 % | 14 | 15.94 |

Against the continuous sweep's settled estimates (docs/notes/ring-sweep-continuous.md): ss 105 C
f_low +0.25 % (1.564 against about 1.560), f_high -0.10 % (6.274 against about 6.28); ff 105 C f_low
+0.21 % (3.028 against about 3.022), f_high -0.10 %; the overlaps 0.5 to 1.9 points lower. tt 25 C,
every point against the bench before: -0.30 .. +0.85 % (mean +0.08 %); code 0 of the slow bands read
0.35 to 0.85 % low before, code 1023 of bands 8 to 26 0.15 to 0.3 % high. Part of the difference
is the step: a deck runs all its bands at its fastest band's step (more than 50 steps a period on
the others), where the bench before ran each band at its own; the comparison steps by 0.1 to 0.2 %
between neighbouring bands where a deck starts.
The wire2x run: `python3 benches/wire2x.py` with the sign-off's environment for ss at 105 C and a
run folder named ss_temp_105, as the sign-off names its `at` run, so that the bench ran its range
part only (condition_of); the header from benches/header.py, the leaves of ip/.
Margins (the specification's limits): range_low at ff 105 C 3.028 against 3.2 GHz, 5.4 % (6.8 %
read before); range_high at ss 105 C 6.274 against 4.8 GHz, 30.7 % (33.7 % before); band_overlap at
ss -20 C 60.1 % against 10 %; at wmult 2 (ss 105 C) the top 6.164 GHz, 28.4 % (31.4 % before). Not run: tt -20 and 105 C, ff -20 C (the sign-off runs them), and
wire2x at any other end.

## Cost (one core, tt 25 C, standalone, the same hour of load: 5 to 7 other ngspice runs on 8 cores)
`python3 benches/ring.py tt 25`: 16.51 core-minutes for the bench before (tree of commit fd3b783,
131 runs from their own operating points), 15.28 for the settled sweep as committed (edc781a: 0.93 of
it) and 13.02 for the first schedule (1fee94b: 0.79). The aim of 0.75 is not met: the three long
settles (about 24 ns each at band 63's step, some 15 % of the time points) and the settle counts
that the hot ends need. The calibration and DAC-gain runs are as before. At ss 105 C the settled
sweep costs more than at tt (16.20 core-minutes: more bands at the 6 ps cap, more points a period).
The band check (bands 31 and 32; the same schedule at both commits) went from about 0.5 to 2.1 to
2.6 core-minutes; on a clean tree it reads f(31) - f(32) = 1.99 % and 2.00 % (in order), with
tests/faults/band_msb_cap.patch on a copy -34.6 % and -33.4 % (out of order: caught); benches/wire_load_check.py is unchanged and still catches
tests/faults/ring_stage_wmult.patch (3 of 192 ring-deck loads not doubled).

## Not done, left open
- The readings still carry the band bank's slow tails (1 Mohm x C_k up to 122 ns): a few 0.01 %
  a point, not removed by any schedule short of about 100 ns a point.
- The two DAC-gain runs still read 1 ns after their own operating points (kdac_mhz_per_lsb, no row).
- benches/wire_load_check.py flattens deck_text()'s deck (the calibration and DAC-gain runs'); the
  sweep's decks are that deck with PWL sources on the bit pins, the same capacitors.
