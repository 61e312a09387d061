# Model bench: the injected ring's decks against the specification's paragraph on benches

The specification's paragraph on benches: "Benches feed clocks and data through a real source
impedance with real edges, load each block with its next stage ... No ideal source, switch, delay
or amplifier stands in or between the IP's analog blocks". Figures below are from the schematic
(transistor decks) unless they say model; jitter, phase-noise and loop figures are estimates from
sensitivities and device noise; the lock time is from the model.

## Which decks feed the held rows
The model bench (benches/model.py, rows tracking_bandwidth, phase_margin, cold_start, jitter at tt
and ff) and the loop bench's model side of the step (benches/step_model.py, row model_agreement at
tt) build every deck in benches/blockmeas.py (Decks) and benches/step_model.py (inj_deck). Neither
runs the injection block deck, benches/blocks/injection.sp, which is a designer's deck (`make block
NAME=injection`): no row takes a figure from it; the loop bench's trim preset was read from it
(benches/loop.py, PRESETS), and the loop measures where it settles from that preset.

## What did not meet the paragraph, and what was done
Seen (reading the decks of the tree of commit 22e72c7):
- The model bench's trim run (the pulse's delay from the ref pin, which aims the injection runs;
  clk_bb against the pulse centre; the trim gain that goes into the model's parameter file) ran
  pulse_gen alone: its pulse on an injection switch whose two sides sat on an ideal DC source at
  the ring's common mode, clk_bb on the two real detectors whose inputs sat on that same source,
  their outputs into nothing. The detectors were driven from an ideal source, not by the ring.
- In the model bench's injected ring the reference went from the bench's two kit inverters straight
  into pulse_gen, not through the macro's kit AND2 (inj_en) that drives it in ilcm_analog, so
  pulse_gen's input had another driver and the ref pin another load. The step model's injected ring
  already had the AND2.
Fix (benches/blockmeas.py):
- Decks.gated_pulse_gen: pulse_gen behind the macro's AND2 (inj_en high), as in ilcm_analog; the
  model bench's injected ring (Decks.inj_deck) and the step model's (benches/step_model.py inj_deck,
  which now calls it; its deck text is byte for byte what it was, so the step model, the
  quadrature bench and the doubled-wire-load bench run the same decks as before) take it.
- The trim run is now the injected ring itself (Decks.inj_deck with the trim bus changing between
  its three reference edges): the detectors decide on the ring's own stage outputs, through the
  ring's own impedance, the pulse drives the ring's own switch, and the detectors' outputs drive the
  macro's kit XOR. Its edges start where the injection runs start (the ISF run's first kick) and are
  aimed at the ring's crossing, with an assumed delay from the ref pin to the pulse centre of 80 ps
  (TRIM_AIM_DELAY); the errors that its pulses meet are measured (injection_pulls) and logged. The
  run's maximum step is the injection runs' (a 80th of the ring's period; the pulse_gen-alone deck
  ran at 1 ps), and it reads the pulse's width too. The reading is trim_reading (one pulse and one
  clk_bb rise after each ref pin edge, or it fails), tested in tests/test_blockmeas.py with the deck
  itself (the AND2 in front of pulse_gen, the detectors on the ring's outputs, no source on any of
  those nets, no B, E, F, G, H, S or W element).
- The injection runs are aimed with the delay that the trim run measures, as before; the delay now
  includes the AND2.

## Figures before and after
Runs: `python3 benches/model.py tt` and `python3 benches/model.py ff`, standalone, each in its own
copy of the tree (git archive), one after the other on one core beside other workers' runs, under
`nice -n 5`. Before: the tree of commit 22e72c7 (its bench code is that of commit 7da6b31 but for
the RUN_NICE option and the removed wall-clock limit, neither of which moves a figure); after: the tree of the commit that adds this note (bench code as committed
with it, commit 431b3f4). The free-running runs are the same decks in both, and their figures (band, code, Kdac,
ISF, noise, bias settling) came out the same to the last digit.

| figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| pulse delay from the ref pin (ps) | 65.7 (pulse_gen alone, no AND2) | 80.6 (through the AND2) | 50.3 | 63.3 |
| pulse width at vdd/2 (ps) | not read | 44.8 | not read | 34.8 |
| clk_bb - pulse centre at codes 8, 16, 24 (ps) | not logged | 1.650, 4.598, 7.542 | not logged | -0.836, 0.701, 2.310 |
| trim gain (ps/LSB) | 0.3710 | 0.3683 | 0.2044 | 0.1966 |
| the ring's error at the trim run's pulses (ps) | - (no ring) | -18.3, -11.7, -5.2 | - | +1.6, +6.2, +8.9 |
| errors reached by the injection run (ps) | -4.12 to +8.68 | -3.73 to +8.69 | -2.49 to +13.50 | -1.35 to +13.82 |
| beta_early / beta_late | 0.3400 / 0.4728 | 0.3439 / 0.4554 | 0.3260 / 0.5134 | 0.3253 / 0.5036 |
| injection null, detector null (ps) | 5.71, 7.81 | 5.55, 7.84 | 10.12, 3.65 | 10.18, 3.74 |
| bb_offset (ps) | +2.09 (+/- 0.14) | +2.29 (+/- 0.20) | -6.47 (+/- 1.67) | -6.43 (+/- 1.68) |
| sigma_t, the detector's timing noise (ps) | 2.138 | 2.054 | 2.235 | 2.237 |
| beta the loop takes | 0.406 (the mean: offset within sigma_t) | 0.455 (beta_late: offset above sigma_t) | 0.326 (early) | 0.325 (early) |
| tracking_bandwidth (MHz; limit 0.5 to 2) | 0.870 | 0.808 | 1.108 | 1.110 |
| phase_margin (deg; limit >= 55) | 83.8 | 84.5 | 78.9 | 78.9 |
| jitter, 1 to 100 MHz (ps rms; limit <= 4) | 2.041 | 1.938 | 2.221 | 2.223 |
| cold_start (us, model; limit <= 5) | 2.73 | 2.73 | 3.41 | 3.41 |
| cost (core-minutes on one core: ngspice, model build and run) | 18.15 (trim 0.68) | 20.57 (trim 2.25) | 19.39 (trim 0.77) | 22.20 (trim 2.49) |

Every held row stays met, with these margins (distance from the limit as a share of it; for the
bandwidth the nearer of its two limits): tracking_bandwidth tt 56.5 % before (to 2 MHz), 59.6 %
after (to 2 MHz; 61.6 % to 0.5 MHz), ff 44.6 % and 44.5 % (to 2 MHz); phase_margin tt 52.3 % and
53.7 %, ff 43.5 % and 43.4 %; jitter tt 49.0 % and 51.6 %, ff 44.5 % and 44.4 %; cold_start tt
45.4 % both, ff 31.7 % both.
What moved, and why: the AND2 adds 13 to 15 ps between the ref pin and the pulse, which the trim
run measures and the injection runs aim with, so the injection ramps land where they did (within
0.4 ps at tt and 1.1 ps at ff; the first pulse 0.4 and 1.1 ps later). The pulls and the betas follow
the errors sampled (beta_late -3.7 % at tt, -1.9 % at ff). At tt the detector's offset, +2.09 ps
before, sat just below sigma_t (2.14 ps), where the loop's linearisation takes the mean of the two
betas; at +2.29 ps against 2.05 ps it takes beta_late (0.455 against 0.406): the bandwidth falls
7 % and the jitter 5 %, since the tracking loop's open-loop gain is M / (z - 1 + beta) (the
injection corrects more of each error itself), less the part that the detector's gain wins back
as sigma_t falls with the larger beta (model/noise_budget.py, docs/notes/noise-budget.md). The choice of beta is a threshold at sigma_t, and the tt offset sits
within 0.25 ps of it in both runs: a later change of a few tenths of a ps can move the tt bandwidth
by about 7 % either way. The trim gain reads 0.7 % lower at tt and 3.8 % at ff with the detectors on
the ring (their input state at the decision moves clk_bb's load: docs/notes/bbpd-input-cap-state.md)
and at the injection runs' step; it enters the cold start only through the offset calibration,
whose lock time did not move. Cost: the trim run is now an injected ring of 14 to 17 ns from the
ring's start (the first pulse at the ISF run's first kick, 5 ns), 2.3 to 2.5 core-minutes against
0.7 to 0.8 for pulse_gen alone: the bench costs about 2.4 (tt) and 2.8 (ff) core-minutes more.

## ss (after only; the bench still fails there on its beta fit)
`python3 benches/model.py ss`, standalone, bench code of commit 431b3f4, in the same copy after the
tt and ff runs: it fails as before, on "beta_fit: the pull does not oppose the error (beta early
-0.02, late 0.327)" after two injection runs, against beta early -0.0192, late 0.331 in the model
bench at ss in the CI-style run of commit 1e4962f (the before figure; that run's bench code differs
from the before tree here only by the RUN_NICE option). The injection runs' errors moved by at most
0.2 ps (first run -6.43 to -27.84 ps against -6.26 to -27.74, every decision early in both runs).
The trim run: trim gain 0.668 ps/LSB (0.671 before), the pulse 109.6 ps after the ref pin and 62.6
ps wide; its pulses met the ring at -50.0, +43.4 and +29.8 ps: the assumed 80 ps delay lies 30 ps
short of the pulse's at ss and the injected ring starts about 18 ps apart from the ISF run's ring,
so the first pulse came a quarter period early and the ring slipped a period after it. The trim
gain is a slope over three codes and moved by 0.4 %, but at ss the detectors decided on a ring far
from its crossing: open (aim the trim run with a delay per corner, or from a first edge of its own).
24.2 core-minutes until the failure (tuning 6.65, ISF 5.01, trim 2.01, two injection runs 10.45),
against 22.6 in that CI-style run.

## The step model (row model_agreement at tt)
Its deck (benches/step_model.py inj_deck) already had the AND2, the real detectors on the ring's
outputs and the real clk_i and clk_ib buffers; it now takes the AND2 lines from
Decks.gated_pulse_gen, and the deck text is the same byte for byte. Rerun on a copy of the tt loop
run of the CI-style run of commit 1e4962f (its header, cells, loop.json; the step model's
subfolder set aside, so that it measures again), as benches/loop.py calls it (blocks at the preset
code 471, the model from the held code 514, the run's locked delay and wander), with the bench code
of commit 431b3f4: step_error_pct 7.04068 % (7.04068 % in that run; limit 20 %), compared over k = 0
to 8, both settled from k = 7; beta early 0.2279, late 0.7792, offset at trim 13 +0.846 ps, Kdac
0.3833 MHz/LSB, pulse 82.0 ps after the ref pin, 46.4 ps wide: every figure as in that run. 7.38
core-minutes for its block runs (6.92 in that run, beside the transient).

## Not changed, and why
- The free-running decks (the tuning runs, Kdac, the bias settling, the ISF and its half kicks)
  hold the switch's gate at vss with a transistor inverter (6 fins a side, input at vdd, no junction
  areas) standing for pulse_gen's output stage (10 and 16 fins): the real pulse_gen there adds its
  95 devices to decks of about 290, about a third more time in the runs that make about two thirds of
  the bench's cost. Open (signoff/pending, model-bench-free-deck).
- The static pins (band, DAC and trim codes, en) come from ideal DC sources in every deck of the
  model bench and the step model, where the loop bench drives them from kit tie cells and the
  logic's inverters; the ref pin carries neither the four duty detectors' clock inputs (a 1-fin
  inverter each) nor the logic's input buffer, which slow its edge and so move the pulse's delay,
  which the trim run measures and the injection runs aim with. Open (same pending line).
- benches/blocks/injection.sp keeps its 1.5 fF ideal placeholders for the taps it leaves out, its
  B-source switch between two reference sources for the 10 ps step, and its replay, which drives two
  detectors and the switch from the recorded stage waveforms through ideal sources (part 2) or holds
  them on ideal DC levels (part 3); its detectors' outputs drive nothing. None of its figures feeds a
  row; the offset it gave by replay is measured by the model bench on the real ring. Open
  (signoff/pending, injection-block-deck).

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `model-bench-free-deck`: open: the model bench's and the step model's free-running decks (tuning, Kdac, bias settling, ISF) hold the injection switch's gate at vss with a transistor inverter (6 fins a side, no junction areas) standing for pulse_gen's output stage (10 and 16 fins), and every deck of both drives the static pins (band, DAC, trim, en) from ideal DC sources where the loop bench uses kit tie cells and the logic's inverters; the ref pin lacks the duty detectors' clock inputs and the logic's input buffer; the injected ring and the trim run meet the specification's paragraph on benches otherwise; at ss the trim run's pulses met the ring 30 to 50 ps from its crossing (its aim assumes 80 ps from the ref pin to the pulse, 109.6 ps at ss) (docs/notes/model-bench-injection-deck.md)

- `injection-block-deck`: open: the designer's injection block deck (benches/blocks/injection.sp, make block NAME=injection; no row takes its figures, the loop's trim preset was read from it) loads the taps it leaves out with 1.5 fF ideal placeholders, steps its reference with a B-source switch between two sources, drives two detectors and the switch from recorded stage waveforms through ideal sources (part 2) or ideal DC levels (part 3), and leaves the detectors' outputs unloaded (docs/notes/model-bench-injection-deck.md)
