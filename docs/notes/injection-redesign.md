# The injection redesign: built as a candidate, not in the macro

## What it is
A tree that replaces the macro's injection: the patch docs/notes/injection-redesign.patch, which
applies with `git apply` to the commit that holds this note (ip/, rtl/, model/, benches/, tests/,
the Makefile and the sign-off configuration; 881 unit tests, 1223 logic checks and the 19 model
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
| injection block bench (benches/inj_block.py), tt 25 C | every aim met: null code 59, 7.1 / 8.3 sigma of 3 ps to the trim's ends | not run | not run | |

## Why it is not in the macro (three blockers, measured on its tree)
1. The model bench at tt stops: its injection run's transient operating point fails ("Transient op
   failed, timestep too small"), after 9.65 core-minutes of its block runs (`signoff sim
   signoff/ilcm.toml model --corner tt` on the tree of commit 4cb00c3). The rows it holds at tt and
   ff (tracking_bandwidth_tt_ff, phase_margin_tt_ff, cold_start_tt_ff, jitter_tt_ff) would fail CI.
   The pulse-share, block and stage benches met the same marginal operating point and solved it
   with an op before the transient, the reference from one PWL source and nodesets on the
   detectors' latches only (notes pulse_gen-one-ramp-failures.md, inj-block-bench.md,
   bbpd-stage-deck-op.md); the model bench's decks (benches/blockmeas.py) do not have that yet.
2. The loop at tt did not lock in the runs made: from code 536 the code climbed to 569 over 33
   reference cycles (run tt_a4; tt_a3 to 562 over 39) while the injection held the phase, away from
   the 509 that gives 4.000 GHz at band 26 (the model bench's tuning run above). Cause not
   isolated: the detector's sense at the lock point the loop holds, or the trim's place; the
   rows lock_tt, reference_spur_tt and model_agreement_tt would fail CI.
   At ss (run ss_a2, 130 cycles, 78.7 core-minutes) the loop held code 480 +- 1 but did not lock:
   over its last 32 cycles 15 to 17 clk_i edges a cycle and 5.62 % p-p of phase (limits 16 and 2 %),
   reference_spur -25.7 dBc against -35, a sawtooth (each pulse advances the ring about 11 ps, 0.35 %
   slow between pulses). At ff no run reached a window (the runs were stopped to free the machine).
3. CI's time: ss (run ss_a2) raised its settled flag only at cycle 112 on the bias's creep, so the
   loop's runs were given 164 cycles at every corner; at about 48 core-seconds a cycle at tt (34 at
   ss, about 70 at ff with its 3.5 ps step) the tt job alone would take about 131 core-minutes,
   past CI's 120 minutes.

## Next
The model bench's operating point as the block benches solve it; the tt loop's sense checked in a
short run from a start on each side of its lock; the ff pulse narrower (beta) and the trim split
between a ramp step and a CMOS step; then the tree into ip/ one block at a time with each block's
benches rerun, as the held rows require.
