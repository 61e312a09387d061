# Model bench: the ring's start creep biased the period and Kdac

The runs here were made on the redesign's working branch, a tree not kept in the history; the bench as mended is in
docs/notes/injection-redesign.patch (apply it with `git apply` to its base commit 7d613a2).

(The injection redesign's tree: docs/notes/injection-redesign.md. Schematic. Jitter, phase-noise
and loop figures are estimates from sensitivities and device noise; the lock time is from the model.)

## Seen
The ring's slow drift after a start from `.ic` is not its bias: it is the band bank's inner nodes
(ip/band_bank.sp: a_k, c_k held at vss by 1 Mohm, tau = 1 Mohm x Ck, 122 ns for bit 5). A start
with stages 0 and 2 at the rails of their swing (RING_IC, 0.69 / 0.45 V) solves the operating point
with each Ck charged to the wrong voltage, and it relaxes over about 300 ns. The model bench read
every frequency from 2 to 4.5 ns after that start.
Scratch runs of the bench's own frequency deck (Decks.free_deck, the taps' load of ilcm_analog),
one core each, 20 ns, at the bench's Kdac codes and step; the mean frequency over each window; the
reference is a start of +-3 mV about stage 0's oscillating common mode (tt 0.598 V, ff 0.65 V),
settled from 10 ns on:

| corner, band, codes | start | f at the low code, GHz: 2-4.5 / 5-7.5 / 15-20 ns | Kdac, MHz/LSB: 2-4.5 / 5-7.5 / 15-20 ns |
|---|---|---|---|
| tt, 26, 509 / 547 | RING_IC (the bench's) | 4.00018 / - / 3.98749 | 0.3861 / - / 0.3837 |
| | +-3 mV about 0.598 V | 3.96972 / - / 3.96673 | 0.3735 / - / 0.3794 |
| | balanced op, 1 fC kick at 50 ps | 3.97143 / 3.96558 / 3.96597 | 0.3818 / 0.3791 / 0.3794 |
| ff, 57, 563 / 595 | RING_IC | 3.19363 / 3.19250 / 3.18817 | 0.3284 / 0.3296 / 0.3291 |
| | +-3 mV about 0.65 V | 3.18134 / 3.18006 / 3.17993 | 0.3261 / 0.3267 / 0.3260 |
| | balanced op, 1 fC kick at 50 ps | 3.18199 / 3.17973 / 3.17975 | 0.3268 / 0.3258 / 0.3261 |

Against the settled start (15 to 20 ns), the bench's reading put the frequency 0.84 % (tt) and
0.43 % (ff) high and Kdac 1.8 % (tt) and 0.7 % (ff) high. The bench's own tolerances: the frequency
runs' step was chosen for 0.03 to 0.11 % (docs/notes/model-bench.md, Cost), and the bench counts
Kdac moves within 1 % as unchanged (same note); the tt Kdac and both frequencies are past them.
The bias also set the code the ISF, noise and injection runs are measured at: the tt ring there
ran about 0.8 % above 16 x fref once settled.

## Tried: the start from the balanced operating point (not kept)
Every deck of the model bench but the en-step run started from the balanced operating point, no
`.ic`, with one 1 fC kick into p0 at 50 ps, and the frequency runs read 5 to 7.5 ns (not kept in the history;
at 2 to 4.5 ns from that start Kdac still read 0.6 % high at tt). From that start 5 to 7.5 ns reads
the frequency within 0.01 % and Kdac within 0.1 % (tt and ff) of the 15 to 20 ns values; tt and ss
passed with it (table below), but ff failed twice on the injection runs (next section), so the start
was reverted and the bench keeps RING_IC: its period and Kdac stay biased as
measured above. Cost: the frequency runs 7.5 ns instead of 4.5 ns (tt +3.1 core-minutes).

## Then: at ff the injection runs did not reach the injection's null
Seen (the bench on the kick start, ff): the first run's errors ran -2.2 to +19.9 ps
with pulls of +4.8 down to 0.0 ps, never negative (the injection's null lies past +19.9 ps; the run
on RING_IC had reached +20.8 ps and a pull of -0.19 ps), while the detector's decisions flipped
within the errors. The beta fit failed (late side -0.003), and next_ramp, given no injection null,
saw both nulls bracketed by the decisions alone: no second run, and the bench failed on the fit.
Tried (reverted with the start, not kept in the history): with no null fitted, next_ramp reached
16 ps past the latest error when no pull fell below -3 x the fit rms. The second run, aimed at
+35.9 to +15.9 ps, landed its first pulse at +35.8 ps and then ran late to +60.7 ps (pulls -3.6 to
-10.5 ps, every pair beyond the fit's 0.1-period window of 31 ps), and the bench failed on the fit
again. Open: aim the ff ramp from the injection as measured (its null near +20 ps, the injected
ring's drift), then take the start again.

## Figures before and after (`signoff sim signoff/ilcm.toml model --corner C`, schematic)
Before (kept): RING_IC start, the bench with the rshunt fix (in the redesign's patch from commit 76a8ccd on). After (reverted): the
kick start (not kept in the history); at ff the bench failed (above), no figures.

| figure | tt before | tt after | ff before | ss before | ss after |
|---|---|---|---|---|---|
| band, code for 16 x fref | 26, 509 | 25, 373 | 57, 582 | 8, 373 | 7, 217 |
| ISF run's mean frequency (GHz; 16 x fref: 4.0 / 3.2 / 4.8) | 3.9897 | 4.0036 | 3.1961 | 4.7465 | 4.8031 |
| Kdac (MHz/LSB) | 0.3857 | 0.3759 | 0.3303 | 0.4709 | 0.4617 |
| beta_early / beta_late | 0.321 / 0.475 | 0.365 / 0.453 | 0.210 / 0.259 | 0.290 / 0.623 | 0.304 / 0.587 |
| injection null, detector null (ps) | 5.37, 14.29 | 4.81, 13.38 | 20.37, 13.65 | 2.12, 19.21 | 1.30, 19.12 |
| bb_offset (ps) | +8.92 | +8.58 | -6.72 | +17.09 | +17.82 |
| trim (ps/LSB) | 0.3634 | 0.3633 | 0.4995 | 0.2431 | 0.2379 |
| pulse after the ref pin, width (ps) | 440.5, 46.3 | 440.7, 46.3 | 362.7, 60.6 | 562.3, 33.2 | 561.2, 32.5 |
| clk_bb - pulse centre at code 64 (ps) | -23.96 | -24.01 | -31.63 | -16.79 | -16.42 |
| bias settle from en (ns) | 32.46 | 32.16 | 28.17 | 43.12 | 40.36 |
| half kicks off (%) | 1.68 | 0.45 | 3.27 | 0.36 | 3.00 |
| sigma_T a period (fs) | 419.7 | 410.7 | 400.7 | 442.3 | 433.9 |
| tracking_bandwidth (MHz; 0.5 to 2) | 0.801 | 0.823 | 1.446 | 0.643 | 0.670 |
| phase_margin (deg; >= 55) | 84.7 | 84.4 | 71.2 | 86.8 | 86.6 |
| jitter 1-100 MHz (ps rms, estimate; <= 4) | 1.887 | 1.886 | 2.746 | 1.710 | 1.726 |
| cold_start (us, model; <= 5) | 3.218 | 3.034 | 4.033 | 2.455 | 2.275 |
| cost (core-minutes) | 18.1 | 23.1 | 19.2 | 18.7 | 17.6 |

From the kick start the ISF run's ring ran at 16 x fref (on RING_IC it ran 0.26 % slow at tt and
1.1 % slow at ss: the 2 to 4.5 ns table is fast, and the ring creeps slower over the ISF run); Kdac
was read at the band next below at tt and ss. The rows moved by at most 4.2 % (ss bandwidth) and
stayed met at tt and ss.
At ss the detector's null lies 17.1 ps late of the injection's at the trim's mid code (the kept
bench; 17.8 ps on the kick start): at 0.243 ps a code it is 70 codes below the mid code 64, past
code 0 (the offset calibration's reach is 64 codes, 15.6 ps, on that side); tt (+8.92 ps, 25 codes) and ff lie within it. No row of this bench takes the
calibration (the cold start is the band and DAC search and the loop); the calibration's null at ss
is for the injection redesign (docs/notes/injection-redesign.md).
