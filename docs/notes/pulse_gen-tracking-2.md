# pulse_gen: a width and a clock place that follow the ring (two ramps from the ring's tail current)

## The problem
The product's pulse_gen (ip/pulse_gen.sp) makes the pulse's width and clk_bb's place from CMOS
inverter delays, which do not follow the ring's period: the table below gives its share of the
period at each corner (this bench). The replica-stage candidate (docs/notes/pulse_gen-ring-tracking.md)
held the share at 17 to 18 % but drew about 0.6 mA of static current in its differential replica
stages and pulled weakly at ff (beta 0.23 / 0.25).

## The candidate (docs/notes/pulse_gen-tracking-2-candidate.sp; not in the macro)
A ramp: a node precharged to vdd and, from the reference edge, discharged by a copy of the ring's
tail current (an NMOS on the ring's vbn, l=42n as the tails) into a 1/16 copy of a ring stage's
capacitance (band_bank's Cfix and binary capacitors on the same band bits, times cscale, plus a
MOS gate load for the ring's device capacitance). Its time to an inverter's trip point is
C (vdd - Vtrip) / I, the same C / I that sets a ring stage's delay; it draws current only while it
falls. One ramp ends the pulse; a second (with the 31 trim cells on it) places clk_bb; the pulse
path has four inverters more than the clock path, so the clock leads more where CMOS is slow (the
detector's null had moved that way at ss in the replica-stage candidate). The pulse driver and the
clock driver are copies and see equal loads (a 46-fin inverter gate on pulse brings the switch's
2.25 fF to the two detectors' 7.84 fF at tt). Ports beyond the blocks page's: vbn and b5..b0 (the
ramps need the ring's current and band). Sizes and reasons are in the netlist's header.
How the copy's capacitance was split: the ring's periods at its three corner bands (256.0 ps at
tt band 27, 208.0 ps at ss band 8, 326.8 ps at ff band 60, free runs of this bench) fit
T proportional to P + cscale x (54 fF + 3.8 fF x band) with a device part P of about 118 fF a
stage, the current and swing being held by the bias (an estimate from three points).

## Design failures met (cause, fix)
- Bench: the ring did not oscillate in the first free run (p0 = n0 = 0.206 V for 12 ns). Cause:
  the bench's copy of ring_osc brings vbn out before vdd vss, and the scratch instance passed the
  supply to vbn and vbn to vdd. Fix: the bench writes the instance in the copy's port order
  (ring_deck), and a test checks the copy's port line.
- First cut (Nesrc 43 fins, MOS load 20 fins; pulse_gen alone at the ring's vbn and period,
  scratch deck, nominal temperatures): width 37.7 / 28.1 / 47.6 ps, share 14.7 / 13.5 / 14.6 % at
  tt / ss / ff: it tracked but was narrow. A larger MOS load (40, 50, 60 fins) and a smaller source
  set the share (19.0 / 18.4 / 18.8 % with 40 fins and Nesrc 36); the ss share stayed 3.5 % below
  tt's (ratio 0.965 to 0.969) whatever the MOS load, so that shortfall is not the device part of
  the copy (cause not isolated; it is inside the aim).
- Temperature: with Nesrc 40 (pulse_gen alone, scratch) the share was 19.2 % at tt -20 C and
  16.7 % at tt 105 C, and 21.5 % at ss -20 C, above the 20 % aim. Cause, as far as measured: the
  ramp is 8 to 10 % slower at -20 C than at 105 C at every corner (tt 46.9 / 42.7 ps, ss 39.9 /
  36.0, ff 57.8 / 52.6), while the ring's period moves by corner: 10.6 % shorter at ss -20 C than
  at ss 105 C, 4.2 % shorter at tt, 6.0 % longer at ff. Which part of the ramp carries the
  temperature coefficient (the trip point, the MOS load, the current copy's drain voltage) was
  not isolated; a wider switch (40 fins) did not change it. Fix taken: Nesrc 44, which centres
  the spread in the aim (pulse_gen alone: ss -20 C 19.6 %, ss 105 C 15.7 %). Not fixed: the
  temperature coefficient itself (open).
- Bench: with the step at pulse M1 = 7 the tt lock had not settled (e over pulses 4 to 6 spread
  1.02 ps against the 1 ps check; e still fell ~0.4 ps a cycle as the ring's bias settles). Fix:
  M1 = 10 and 12 pulses, as the injection deck.

## Figures
Schematic, standalone (the runs below). full: the locked ring r0 at pulse 9; share: pulse_gen alone
against the free run's period at that temperature (no beta). Aims: share 15 to 20 %, beta >= 0.25.

| design | mode | corner | temp C | T0 ps | width ps | share % | clk_bb - centre ps | beta early / late | pulse_gen uA | check |
|---|---|---|---|---|---|---|---|---|---|---|
| present | full | tt | 25 | 256.0 | 44.3 | 17.3 | +4.73 | 0.333 / 0.455 | 8.3 | ok |
| present | full | ss | 105 | - | - | - | - | - | - | FAIL lock not settled: e over pulses 7..9 spreads 2.14 ps (l |
| present | full | ff | -20 | 326.8 | 33.1 | 10.1 | +1.28 | 0.335 / 0.404 | 7.1 | ok |
| present | share | tt | -20 | 245.0 | 42.0 | 17.2 | +4.27 | - | 8.5 | ok |
| present | share | tt | 105 | 255.8 | 46.7 | 18.3 | +5.43 | - | 8.8 | ok |
| present | share | ss | -20 | 185.9 | 55.9 | 30.1 | +9.09 | - | 10.5 | ok |
| present | share | ss | 105 | 207.9 | 62.3 | 30.0 | +11.07 | - | 10.0 | ok |
| present | share | ff | -20 | 326.8 | 32.7 | 10.0 | +1.30 | - | 7.0 | ok |
| present | share | ff | 105 | 308.2 | 36.3 | 11.8 | +1.87 | - | 8.2 | ok |
| candidate | full | tt | 25 | 256.0 | 41.6 | 16.2 | -0.46 | 0.333 / 0.466 | 15.9 | ok |
| candidate | full | ss | 105 | 207.9 | 29.2 | 14.0 | -10.34 | 0.334 / 0.569 | 17.6 | ok |
| candidate | full | ff | -20 | 326.8 | 52.3 | 16.0 | +7.34 | 0.263 / 0.281 | 14.7 | ok |
| candidate | share | tt | -20 | 245.0 | 43.0 | 17.6 | +1.77 | - | 16.2 | ok |
| candidate | share | tt | 105 | 255.8 | 38.6 | 15.1 | -3.68 | - | 17.6 | ok |
| candidate | share | ss | -20 | 185.9 | 35.7 | 19.2 | -4.87 | - | 18.1 | ok |
| candidate | share | ss | 105 | 207.9 | 29.6 | 14.2 | -9.82 | - | 17.8 | ok |
| candidate | share | ff | -20 | 326.8 | 53.0 | 16.2 | +7.73 | - | 14.8 | ok |
| candidate | share | ff | 105 | 308.2 | 48.3 | 15.7 | +2.67 | - | 18.0 | ok |

Read: the candidate pulls on both sides at every corner run (ss 0.334 / 0.569 where the product's
pulse, 30 % of the period, leaves its lock unsettled), at 15 to 18 uA against the replica-stage
candidate's 0.6 mA; its share misses the aim at ss 105 C (14.0 %: the load twin on pulse, added
last, narrowed the pulse by about 3 ps at ss and 2 ps at tt against the sizing runs), and moves
with temperature (14.2 to 19.2 % with pulse_gen alone). The product's: 10.0 to 30.1 %.

## What was run and what was not
Runs (schematic, standalone, the real ring_osc with its switch, two real bbpd, band / DAC 27 / 512
at tt, 8 / 512 at ss, 60 / 512 at ff, trim code 16; bench code of commit 59cef31, candidate
netlist of commit 277f872, ip/ of the branch's base 9fbb718):
- `python3 benches/pulse_share.py --design candidate --corners tt ss ff --temps nominal` and
  `python3 benches/pulse_share.py --design present --corners tt ss ff --temps nominal` (mode full:
  free run, pulse_gen alone for the delay, three locked runs r0 / rp / rm; figures from the locked
  r0 at pulse M1-1 = 9).
- `python3 benches/pulse_share.py --design candidate --mode share --temps -20 105 --out build/pulse_share/share`
  and the same for `--design present` (mode share: the free run's T0 at the temperature and
  pulse_gen alone at the free run's vbn, second pulse; no beta).
The full figures of a design at a corner and its share figures need not agree exactly: share mode
reads pulse_gen alone against fixed stage levels, full mode the pulse in the locked ring.

Cost on one core (cpu_minutes printed by each command, CPU time of its ngspice runs, a busy
machine): full mode 44.3 (candidate, tt ss ff) and 41.2 (present, tt ss ff) core-minutes, 11 to 16 a condition; share mode 11.7 (candidate) and 11.2 (present) for six conditions each, about 2 a condition.

Not run: beta at the temperature ends (full mode at -20 and 105 C away from each corner's own
temperature; about 11 to 16 core-minutes a condition), the detector's null against the injection
null with the candidate (the injection deck's replay part; the candidate's trim range at pulse_gen
alone is tt -4.1 .. +7.5 ps, ss -14.5 .. -1.6, ff +4.0 .. +13.2 ps of clk_bb against the pulse
centre, codes 0 .. 31, scratch deck, before the load twin was added), mismatch, the doubled wire
load, and the loop. The candidate is not in the macro: ring_osc would have to bring out vbn and
ilcm_analog pass vbn and the band bits (the benches that instantiate pulse_gen or ring_osc,
benches/blockmeas.py, benches/ring.py and the block decks, would follow).

## The candidate at both temperature ends, in the locked ring (2026-12-21)
Runs: `python3 benches/pulse_share.py --design candidate --corners C --temps T --out
build/pulse_share/ends_C_T` for each corner C and T = -20 and 105 (full mode: the free run, the
delay run and the three locked runs; bench code of commit 59cef31, candidate netlist of commit
277f872, schematic, standalone, six processes side by side on an otherwise idle machine). The
ends that are the corners' own temperatures (ss 105 C, ff -20 C) repeat the runs above to the digits
printed.

| corner, temp | band, code | T0 ps | width ps | share % | clk_bb - pulse centre ps | beta early / late | supply uA | aims met | core-min |
|---|---|---|---|---|---|---|---|---|---|
| tt -20 C | 27, 512 | 245.0 | 42.65 | 17.41 | +1.48 | 0.321 / 0.439 | 16.1 | 1 | 10.7 |
| tt 105 C | 27, 512 | 255.8 | 38.29 | 14.97 | -3.96 | 0.367 / 0.528 | 17.5 | 0 | 10.9 |
| ss -20 C | 8, 512 | 185.9 | 35.43 | 19.05 | -5.16 | 0.266 / 0.521 | 17.9 | 1 | 9.1 |
| ss 105 C | 8, 512 | 207.9 | 29.16 | 14.03 | -10.34 | 0.334 / 0.569 | 17.6 | 0 | 9.4 |
| ff -20 C | 60, 512 | 326.8 | 52.32 | 16.01 | +7.34 | 0.263 / 0.281 | 14.7 | 1 | 12.8 |
| ff 105 C | 60, 512 | 308.2 | 47.76 | 15.49 | +2.35 | 0.363 / 0.408 | 18.0 | 1 | 12.2 |

So the pull is at least 0.25 on each side at all seven corner and temperature conditions run (tt 25 C
above included), the smallest 0.263 early at ff -20 C; the share lies between 14.0 and 19.1 %,
below the 15 % aim at the two hot ends of tt and ss (14.97 and 14.03 %): the share falls by 2.4 to
5.0 points from -20 to 105 C at tt and ss and by 0.5 at ff, the ramp's temperature dependence that
the note above leaves unexplained. clk_bb's place moves from +7.3 to -10.3 ps about the pulse's
centre. Not run: the detector's null with the candidate and the trim's range about it, mismatch,
the doubled wire load, the loop.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `pulse-corner-tracking`: open: the product's pulse_gen follows CMOS delay, not the ring (17.3 % of the period at tt, 10.1 % at ff in the locked ring, 30.0 % at ss with pulse_gen alone; at ss its lock does not settle in the pulse-share bench, e spread 2.14 ps; python3 benches/pulse_share.py, bench code of commit 59cef31). A two-ramp candidate (the ring's tail current from vbn into a 1/16 band-bank copy, 15 to 18 uA; docs/notes/pulse_gen-tracking-2.md, the netlist beside it, not in the macro) gives 16.2 / 14.0 / 16.0 % at tt / ss / ff in the locked ring with beta early / late 0.333 / 0.466, 0.334 / 0.569, 0.263 / 0.281, but misses the 15 % aim at ss 105 C, its share moves with temperature (14.2 to 19.2 % at -20 and 105 C, pulse_gen alone) where beta was not run, the detector's null with it and the trim's range about that null were not measured, and ring_osc would need a vbn port; at both temperature ends in the locked ring (python3 benches/pulse_share.py --design candidate --corners C --temps -20|105, same bench and candidate): share 14.03 to 19.05 % (below 15 % at tt 105 C, 14.97, and ss 105 C, 14.03), beta early 0.263 to 0.367 and late 0.281 to 0.569, at least 0.25 on each side at every corner and temperature run; clk_bb from -10.3 to +7.3 ps about the pulse's centre

## Superseded (2026-12-21)
The product's pulse_gen is now the one-ramp design of the note "pulse_gen: one ramp from the
ring's tail current" (ip/pulse_gen.sp): one ramp, three taps at capacitor-ratio levels, a steered
ramp current, a ring-tracking 7-bit trim. Where the two-ramp candidate's temperature coefficient
lived, as far as measured there: the ramp's time is C (vdd - Vtrip) / I and an inverter's trip
point moves little with temperature (0.336 / 0.337 / 0.339 V at tt -20 / 25 / 105 C, a 1-fin
inverter, DC sweep), so the trip point is not it; the copy's drain voltage (in the candidate it
started each ramp at 0 V, in triode) and the ring's own period at a fixed tail current are (see
the one-ramp note's failures). The candidate netlist beside this note keeps its 5-bit ports and is
no longer run by any bench.
