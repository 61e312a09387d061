# The injection redesign: built as a candidate, not in the macro

## What it is
A tree that replaces the macro's injection: the patch docs/notes/injection-redesign.patch, which
applies with `git apply` to its base commit 7d613a2, named in its first lines (ip/, rtl/, model/, benches/, tests/,
the Makefile and the sign-off configuration; 897 unit tests, 1223 logic checks and the 19 model
parameter tests pass on that tree).
- pulse_gen (docs/notes/pulse_gen-one-ramp-candidate.sp, note pulse_gen-one-ramp.md): one ramp, a
  steered copy of the ring's tail current (vbn) into a copy of a stage's band capacitance (b5..b0),
  with three capacitively levelled taps: clk_bb, the pulse's start and its end; a 7-bit trim
  (tr6..tr0, mid 64) on clk_bb's tap level; an RC backstop when vbn is off. ring_osc brings vbn out.
- bbpd (docs/notes/bbpd-stage3-candidate.sp, notes bbpd-unshorted-stage.md, bbpd-offset-sizing.md):
  the input network a subcircuit (bbpd_in) that bbpd and bbpd_dummy both use; pair, tail and
  compensation 28 fins, latch NMOS 64; the early/late detector on stage 3 (inputs crossed), the
  crossing sense on stage 1, dummies on stages 0 and 2, bb = q3 XOR q1.
- Logic (note logic-calibration.md): NT = 7; the calibration a successive approximation of the trim
  from any start, at most 8 counts, 37177 reference cycles (148.7 us at 250 MHz); cal_fail beyond
  either end. Model: the block timings a table by corner (model/ilcm_corner_values.sv of the tree).
- Benches: every deck that instantiates pulse_gen, ring_osc or ilcm_analog, the model bench's
  detector placement, the loop's presets (note loop-ss-ff-attempts.md, "The new injection").

## Figures of the blocks (schematic, standalone; each with its run in the notes named)
| block, figure | tt | ss | ff | aim |
|---|---|---|---|---|
| share of the period, % (15.8 to 19.3 over the corners, both ends and tt bands 0 to 63) | 18.16 | 15.80 (105 C) | 19.10 (-20 C) | 15 to 20 |
| beta early / late | 0.369 / 0.455 | 0.362 / 0.588 | **0.206 / 0.245** | each >= 0.25 |
| trim, ps a code | 0.36 | 0.26 | **0.52** | <= 0.5 |
| pulse_gen supply with ref stopped, uA | 132 to 164 over the corners | | | about 20 |
| detector offset, ps sigma (16 seeds, real clock path) | 1.91 | not run | not run | <= 3 |
| injection block bench (benches/inj_block.py): null code (margins to the ends, sigma of 3 ps) | 59 (7.1 / 8.3) at 25 C; 43.7 (5.05 / 9.75) at -20 C; 27.3 (3.00 / 11.15) at 105 C | **-42.3 (-3.44 / 13.53) at 105 C; about -31 at -20 C (incomplete)** | 82.7 (13.33 / 7.21) at -20 C; 60.6 (9.19 / 10.12) at 105 C | inside, 3 sigma |

## Why it is not in the macro (measured on its tree)
The blockers as they stood, and what the later runs showed (the tree: the patch applied; it now
holds the bench mends named below):
1. The model bench's operating point at tt: solved with `.option rshunt=1e12` in its injected decks
   (the op before the transient and latch nodesets did not reach it; docs/notes/model-bench-inj-op.md).
   With it the model bench passes its four rows at tt, ff and ss on the redesign (standalone,
   `signoff sim signoff/ilcm.toml model --corner C`, schematic-fed model; jitter an estimate):
   tracking_bandwidth 0.801 / 1.446 / 0.643 MHz, phase_margin 84.7 / 71.2 / 86.8 deg, cold_start
   3.22 / 4.03 / 2.46 us, jitter 1.89 / 2.75 / 1.71 ps (tt / ff / ss; 18 to 19 core-minutes each).
   Its frequency runs still read the rail start's creep (+0.84 % frequency, +1.8 % Kdac at tt); a
   kick start passed tt and ss but its ff injection runs did not reach the null, so it was not kept
   (docs/notes/model-bench-start-creep.md).
2. The tt loop's code runaway (536 -> 569, run tt_a4) was the ring's start creep, not the detector's
   sense: from a steady start (the loop bench's ring_ic) the loop holds code 572, where the pre-runs
   put 16 fref, with trim 59 (docs/notes/loop-ss-ff-attempts.md, "From a steady ring").
3. CI's time, still: the acquisition ends below the detector's balance and the tracking gain walks
   the code up at 1/16 LSB a cycle with one-sided decisions, so the settled flag waits (runs tt_k3
   and tt_k5: none by cycles 83 and 94). No part of the macro drifts (docs/notes/loop-deck-drift.md);
   the balance lies about 10 DAC LSB (8 ps) from the injection's null because the tt preset's trim 59
   is an earlier tree's null: the present tree's points to about 38, but run tt_k6 at 38 went to the
   other lock point in its acquisition and walked one-sided again (no flag by cycle 94). At
   about 48 core-seconds a cycle a tt run that walks 10 LSB ends past 120 minutes.
4. The trim's span at ss (docs/notes/inj-block-bench.md, "The redesign at every corner"): the
   detector's null lies off the trim at ss 105 C (code -42.3, 10.3 ps past code 0; 0.238 ps a code)
   and ss -20 C (about -31). The trim spans about 15 % of the ring's period at every corner
   (30 ps at ss), while the null moves 34 ps over tt, ss and ff relative to the mid code
   (-1.8, -25.2, +9.2 ps at tt 25 C, ss 105 C, ff -20 C): the detector's aperture does not follow
   the ring. No one placement of the mid code covers the three with 3 sigma of the offset.

## Next
The tt trim from the present tree's block bench at 25 C (about 38) and a loop run with it; the
acquisition's end (the drift note's proposal: hold the code through the pull-in, start tracking from
the acquisition's turning points); the ss trim span (an eighth trim bit, or clk_bb's tap placed by a delay that follows the
detector's aperture); the model bench's kick start with an ff injection aim that reaches the null; then the tree into
ip/ one block at a time with each block's benches rerun, as the held rows require.
