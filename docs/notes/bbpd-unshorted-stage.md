# bbpd: a detector on a stage that no switch shorts (the injection redesign's candidate, 2026-12-21: docs/notes/injection-redesign.md)

## Built (the redesign's candidate, docs/notes/bbpd-stage3-candidate.sp)
Built on the redesign's working branch (not kept in the history); ip/ilcm_analog.sp and ip/bbpd.sp
as below are in the redesign's patch from commit 3deb68b on.
- ip/ilcm_analog.sp: the early/late detector xbb3 on stage 3, inputs crossed (n3,
  p3); the crossing-sense detector xbb1 on stage 1; bbpd_dummy on stages 0 and 2; bb = q3 XOR q1.
- ip/bbpd.sp: the input network a subcircuit bbpd_in, used by bbpd and bbpd_dummy (the
  note "bbpd: the dummy as the detector's own input network"); sized for the offset:
  pair, tail and compensation 28 fins, latch NMOS 64, latch PMOS 16, precharge 4 (the note
  "bbpd: sizing for the timing offset").
- clk_bb from the one-ramp pulse_gen (taken in on that branch), about 28 ps before the pulse
  centre at its mid code 64.
- benches/bbpd_stage.py replays the stage-3 detector through that real clock path (no shift of
  the recording), with its partner on stage 1 and the XOR, and checks bb's sign.

## Figures of the built detector (tt 25 C, schematic)
Run R: `python3 benches/bbpd_stage.py tt --stage 3 --seeds 16` (a tree of that branch, not kept in the history; nice 5; the block
deck with the ramp pulse_gen at trim 64, band 27, DAC 512, the detectors placed as in the macro;
the replays clocked by that pulse_gen's clk_bb, the recorded vbn on its vbn pin). The bench's
process ran the block deck and seeds 0 to 8 of the replay (38.8 core-minutes, printed as it was
stopped at seed 9 for time); seeds 9 to 16 ran from the replay deck it had generated, their seed
blocks cut out unchanged, in a second process (18.7 core-minutes); the figures below come from the
two logs through the bench's own flips(), offset_stats(), bb_sign() and tcq(). Today's
arrangement (stage 0), which the bench runs after, was not run on this path.
| figure | value | run, view |
|---|---|---|
| the clock reads | stage 3's crossing at -26.50 ps (clk_bb's rise -28.30 ps about the pulse centre; pulse 46.7 ps wide; e_null 5.93 ps, spread 0.67) | R |
| recording moved (dsh) | 0 ps: clock_path = real | R |
| lock | stage 0 falling in the pulse (the other crossing from the tables below; note "bbpd_stage replay: bb inverted on a ring locked to the other crossing") | R |
| bb for the ring 25 ps early / late (seed 0) | 1 / 0, the logic's convention (1 = early) | R |
| null at seed 0, e_off(0) | +5.13 ps: the detector's null 5.13 ps later than the injection null (trim code 64) | R |
| offset sigma, 16 seeds (e_off(s) - e_off(0)) | **1.91 ps** (mean +0.15, -4.69 .. +4.39 ps; the linear shares gave 2.00 on these seeds) | R |
| kick on stage 3, clk_bb's rise to the pulse centre | differential +0.43 mV at most (+0.20 mV at the decision, clk + 4 ps), common mode -4.80 mV; stage 3's crossing moved -0.025 ps, the lock +0.059 ps (detectors clocked against their clocks held) | R (runs r0, r1) |
| T_CQ, clk_bb 50 % to q 50 % / to bb 50 % | 52.4 ps / 70.6 ps (the end where each rose) | R |
| T_CQ, clk 50 % to q 50 %, q rising / falling, 1 mV | tt 60.8 / 49.5, ss 87.0 / 70.4, ff 43.9 / 35.9 ps | deck bbpd (`bash benches/run_block.sh bbpd C`, ideal 18 ps edge through a kit INVx2, q into a kit BUFx2), the tree of the sizing on that branch (not kept in the history) |
| the same, 100 mV | tt 48.3 / 37.0, ss 68.7 / 52.1, ff 34.9 / 27.0 ps | the same |
| input a side, clk low / high | 2.41 / 2.42 fF (1.378 fF before), on all four stages | deck bbpd, tt |
| the ring's frequency, band 27, DAC 512 | 3.9340 -> 3.9066 GHz: -0.70 % from the added load (one bbpd_dummy a stage, 1 ns after the operating point) | `RING_MC_SEEDS=1 RING_MC_ONLY=nomatch RING_MC_BAND=27 RING_MC_CODE=512 python3 benches/ring.py mismatch tt` on copies of the tree with the 16-fin and the 28-fin cell (scratch copies in build/) |
| clk input a cell | 7.34 fF (3.96 fF before): pulse_gen's clk_bb drives two | deck bbpd, tt |
The trim of the ramp pulse_gen spanned -17.0 to +18.0 ps at tt in the one-ramp pulse_gen's first commit on that branch (its
message; a later commit there changed the trim unit, its span not read here; neither is kept in the history): the null (+5.13 ps)
plus 3 sigma of the offset lies inside that span at tt. Not run: the mismatch at ss and
ff, stage 1's detector under mismatch, the loop with this detector.
Development figure, before the ramp pulse_gen (the 24/48-fin cell, the present pulse_gen, the
design's recording moved 32.5 ps onto stage 0's crossing: `--allow-shift`, bench code of that branch, not kept in the history; the option is in the
redesign's patch): 2.13 ps sigma over the same 16 seeds, null +6.59 ps, bb 1 early / 0 late.

## Before: the candidate
### What was seen
The detector samples stage 0 where the injection switch shorts it: at the locked injection null
stage 0 crosses zero inside the pulse, at about half its free-running slope, so the detector's
threshold mismatch becomes a large timing offset against a 5-bit trim of about -4.9 to +6.6 ps
at tt (the note "bbpd and pulse_gen: the detector's null against the injection's null", sections
Figures and Mismatch; the pending key detector-mismatch).

### How it was measured
`python3 benches/bbpd_stage.py tt --stage 3 --seeds 16` (bench code of commit 1b600ea, nice 5,
schematic; the leaf netlists of that commit except ip/bbpd.sp, which was the candidate's of the
note "bbpd: the dummy as the detector's own input network": bbpd's input network split into a
subcircuit, which leaves bbpd's flattened netlist the same lines and the injected ring's
waveforms bit-identical, that note's proof (b), run A; these decks hold no dummy):
1. benches/blocks/bbpd_stage.sp (through benches/run_block.sh): the injection block deck's ring
   (ring_osc with its inj_switch on stage 0, pulse_gen, two bbpd on clk_bb on stages 0 and 2, trim
   code 16, band 27, DAC 512 at tt) locked at the injection null (fref = f_free/16); at pulse 9
   of the locked run, each stage's zero crossings in the period about the pulse centre, the slope
   of its differential there, and the same stage's slope at a crossing three periods before the
   pulse (free-running); the run recorded for the replays.
2. Replays of one stage's recording into one real bbpd, clocked by the real pulse_gen at code 16
   whose pulse drives a real inj_switch on the recorded stage 0 and whose clk_bb drives a second
   bbpd on the recorded stage 2 (the loads of the injection deck's replay); a bisection over the
   recording's shift finds where the detector's output flips: e_off, its null against the recorded
   timing, to 0.1 ps. Seed 0: no mismatch; seeds 1 to 16: every transistor of the replayed
   detector (its 25) gets delvtrand from numpy's default_rng(seed) with sigma 15 mV x
   sqrt(2/nfin) (the mismatch copy of benches/ring.py); nothing else is mismatched. The offset is
   e_off(seed) - e_off(0). The candidate's recording is moved 32.47 ps later (its crossing onto
   stage 0's), so the same clock reads it at its own crossing: a detector clocked 32.47 ps earlier
   than now, on the stage's real waveform. The same 16 seeds, the same detector values, for both
   stages.
Cost on one core: 29.5 core-minutes in all (`cpu_minutes = 29.5364`, printed by the run); of it
the block deck about 8.1 (what an earlier run of the same deck cost up to its end, where it
failed on a measure that ngspice does not support, fixed before this run) and the replays about
21.4, about 9.4 for stage 0 and 12.0 for stage 3 (split by their run times: estimates).
With that earlier run, 37.7 core-minutes.

### Phase relation at the locked injection null (tt 25 C)
f_free 3.907 GHz (T0 = 255.9 ps, T0/8 = 32.0 ps), fref 244.204 MHz, e_null 5.66 ps (spread 0.60 ps
over the last three pulses: settled). The pulse is centred 78.4 ps after the reference source's
edge and is 44.3 ps wide at vdd/2 (-22.1 to +22.1 ps about its centre); clk_bb rises at +4.72 ps.
Times about the pulse centre, slopes of the differential |d(vp - vn)/dt|:

| stage | crossings in the period about the pulse, ps | slope there, mV/ps | free-running slope, mV/ps | shorted at that crossing |
|---|---|---|---|---|
| 0 | -122.31 (falling), +6.06 (rising) | 4.14, **2.24** | 4.15 | yes: +6.06 is inside the pulse |
| 1 | -90.39 (falling), +39.46 (rising) | 4.16, 3.95 | 4.16 | no: +39.46 is 17.3 ps after the pulse's fall |
| 2 | -58.33 (falling), +71.07 (rising) | 4.15, 4.06 | 4.15 | no |
| 3 | **-26.41 (falling)**, +102.97 (rising) | **4.15**, 4.12 | 4.16 | no: -26.41 is 4.3 ps before the pulse's rise |

The stages cross in the order 3, 0, 1, 2, T0/8 apart (32.5, 33.4 and 31.6 ps measured). At the
reference edge's pulse only stage 0 crosses (6.06 ps after the pulse centre, 1.3 ps after clk_bb's
rise: the crossing that the detector reads now, at 2.24 mV/ps, 0.54 of its free slope). No
unshorted stage crosses inside the pulse: stage 3 crosses last before it (T0/8 before stage 0,
before the pulse begins, on its free slope, so it reads the ring's phase before this cycle's
injection acts), stage 1 first after it (on a slope 5 % below the free one, after the pulse has
moved the ring). Stage 2 is at its extreme when stage 0 crosses (T0/4 away), where the
second detector sits now, and stage 1 is at its extreme when stage 3 crosses.

### The same at ff -20 C and ss 105 C (slopes only, no mismatch)
`bash benches/run_block.sh bbpd_stage ff` and `... ss` (the deck of commit 1b600ea, the leaves
as committed there, nice 5; 7.3 and 5.5 core-minutes). At ss the deck's own check fails: the ring
had not settled at the injection null (e, the ring's phase two periods before the pulse, was at
-8.7 ps and still falling by about 1 ps a pulse; spread 2.0 ps over the last three pulses against
the 1 ps allowed), so the ss column is a ring still pulling in, not the null.

| figure | tt 25 C | ff -20 C | ss 105 C (not settled) |
|---|---|---|---|
| f_free GHz (T0/8 ps) | 3.907 (32.0) | 3.060 (40.8) | 4.810 (26.0) |
| pulse width ps (half width) | 44.3 (22.1) | 33.1 (16.6) | 62.4 (31.2) |
| clk_bb rise - pulse centre ps | +4.72 | +1.28 | +11.05 |
| stage 0 crossing ps, slope there / free, mV/ps | +6.06, 2.24 / 4.15 | +10.89, 2.31 / 3.55 | -11.82, 2.40 / 4.75 |
| stage 3 crossing ps, slope / free | -26.41, 4.15 / 4.16 | -31.57, 3.56 / 3.56 | -34.74, 4.75 / 4.77 |
| stage 1 crossing ps, slope / free | +39.46, 3.95 / 4.16 | +50.47, 3.52 / 3.56 | +22.37, 2.97 / 4.77 |
| stage 3 before the pulse's rise by, ps | 4.3 | 15.0 | 3.5 |
| clock lead the candidate needs (stage 0's crossing - stage 3's), ps | 32.5 | 42.5 | 22.9 |

Stage 3 crosses before the pulse at all three corners, on its free slope (1.5 to 2.0 times stage
0's slope there); stage 1 falls inside the pulse at ss, where the pulse is 30 % of the period, so
it is no candidate. The lead that the candidate's clock needs follows the ring's period (22.9 to
42.5 ps), which a CMOS delay does not.

### Timing offset under threshold mismatch (tt 25 C, 16 seeds)
| detector on | nominal e_off, ps | offset sigma, ps | mean, ps | min .. max, ps |
|---|---|---|---|---|
| stage 0 (now) | +2.78 | **5.29** | -0.06 | -13.57 .. +10.94 |
| stage 3 (candidate) | +2.98 | **2.93** | -0.07 | -6.84 .. +7.03 |

The two stages' offsets over the same seeds correlate at -0.995 and stand in the ratio 1.80
(stage 0 over stage 3), against a slope ratio of 4.15 / 2.24 = 1.85: the detector has one input
offset in volts, and each stage turns it into time by its slope (the sign flips because stage 3
falls where stage 0 rises). With the trim's span at tt (about -4.9 to +6.6 ps about the null) the
candidate covers about -1.7 to +2.3 sigma, stage 0 about -0.9 to +1.25 sigma; neither reaches
+-3 sigma (the candidate would need some +-8.8 ps). The earlier figure for stage 0, about 7 ps
over 6 seeds, came from a recording made with 2-fin latch devices and other seeds; these 16 give
5.29 ps.

### What the candidate needed (built: see the top)
- Tap: the detector that decides early or late on stage 3, its inputs crossed (inp on n3, inn on
  p3), so that q = 1 still means the ring early (stage 3 falls where stage 0 rises at the null);
  the second detector (its q XORed with the first's into bb) on stage 1, at its extreme when stage
  3 crosses, as stage 2 is for stage 0 now.
- Dummies: bbpd_dummy moves to stages 0 and 2, so each stage still carries one detector's input
  network; the injection switch stays on stage 0.
- The clock's place: clk_bb 32.5 ps (T0/8) earlier than now, about -27.8 ps about the pulse
  centre: 5.6 ps before the pulse's vdd/2 rise, with the trim's range about it as now. pulse_gen
  would give the pulse a further delay of about T0/8 after clk_bb (its ports unchanged). That lead
  is a share of the ring's period (26 ps at the ss ring's 4.8 GHz, 39 ps at ff's 3.2 GHz), while
  pulse_gen's delays are CMOS delays: the corner term of the pending key pulse-corner-tracking
  grows unless that delay follows the ring.
- Not measured: the candidate in the ring (the detector's kickback then lands on stage 3, stage
  0's input, just before the pulse; the replay drives ideal sources), its lock and loop figures,
  the mismatch at ss and ff, stage 1's mismatch, and ss at a settled null.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `detector-mismatch`: open: the detector's timing offset under threshold mismatch is 5.29 ps sigma on stage 0, where the switch shorts it at its crossing (16 seeds, replays at tt, python3 benches/bbpd_stage.py tt --stage 3 --seeds 16, bench code of commit 1b600ea), while the trim spans about -4.9 to +6.6 ps at tt (-0.9 to +1.25 sigma, not +-3 sigma); a detector on stage 3, which no switch shorts at its crossing (4.15 mV/ps there against 2.24 on stage 0), gives 2.93 ps over the same seeds (-1.7 to +2.3 sigma): a candidate, not built (its clock T0/8 earlier, before the pulse; the second detector on stage 1; the dummies on stages 0 and 2; the note "bbpd: a detector on a stage that no switch shorts")
