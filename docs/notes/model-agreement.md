# Model agreement: the model's side of the reference phase step

The specification's model agreement row compares the output phase response to a reference phase
step, model against transistors, as a share of the step. The transistor side is the loop bench's
step (benches/loop.py, benches/measure.py step_response). The model's side is
benches/step_model.py: the blocks that a noiseless step depends on, measured on transistors at the
corner in the loop bench's run folder, the model's parameter file, `bash model/run_step.sh`, and
the comparison. Figures below are schematic (transistor block decks) unless they say model.

## The model's step mode did not settle with a noiseless detector
Seen: `bash model/run_step.sh PARAMS 25 26 460 13` with bb_sigma_ps 0 (the transistor loop is
noiseless, so the comparison's model is too; parameters typed in from the tt figures of the model
bench's note: beta 0.348 / 0.458, offset +2.88 ps, Kdac 0.384 MHz/LSB) ran to its 20000-cycle limit
and failed: "the step did not settle". The response itself had settled by cycle 10.
Cause: with no detector noise the locked loop keeps a limit cycle of one DAC LSB, about
Kdac T_ref / (f beta) of phase: here the phase went from -0.54 to +0.28 ps and back every 22
cycles, while the settling tolerance was max(2 % of |S|, 3 bb_sigma_ps, 0.5 ps) = 0.5 ps.
Fix (model/tb_model.sv, step mode): the tolerance also takes 1.25 times the largest distance of the
64 cycles before the step from their mean (the loop's own wander), and is printed
(step_tolerance_ps). The same run then settled (8 cycles, tolerance 0.68 ps).

## The model's reading of the phase sits at the pulse, the transistors' after it
Seen: the model's `k phase_ps` reads the first clk_i edge after each reference edge; its clk_i
edge is the ring's phase crossing a whole cycle, which the pulse pulls toward the pulse's centre.
After a step of +S the first edge comes before the pulse (k = 0 reads -S, none of the pull); after
-S it comes after it; and when the loop locks with the ring late of the injection null (the
detector's null late of the injection's, as at tt) the reading before the step is after the pulse
and the one after the step before it, so the mean it is taken against is off by the late pull at
the lock point (1.6 ps in a run with typed-in parameters and beta_late = 1: `k 0` read -23.44 ps
for S = 25 ps). In transistors clk_i is d2s_buf's output, 40 to 46 ps after the injected crossing,
16 to 56 ps after the pulse's centre (injection run at tt, band 26, code 460, trim 13, schematic:
pulse 82.0 ps after the ref pin through the macro's AND2, 46 ps wide; clk_i read 98 to 138 ps
after the ref pin), while the pulse still acts on the stage it reads. Against the line of clk_i
edges before the pulse, the edge read moved by 3.28 ps + 0.608 of the ring's pull (6 pulses on the
early side, rms 0.23 ps): 3.3 ps whatever the pull (the switch shorting the stage the buffer
reads), which the locked cycles carry too, and 0.61 of the pull. On the loop's other lock point
(the ring's other crossing at the pulse; the switch shorts both alike) clk_i sits half a period
later, as clk_ib does in the injection run: 0.80 ps + 1.237 of the pull (5 pulses, rms 0.48 ps),
and its locked reading sits at the wrap (224 to 250 ps, then 1 to 12 ps after the ref pin for the
late errors). A scratch transistor loop run recorded earlier (band 32, S = 27.4 ps) read -11.9 ps
at k = 0: much of the first pull already in.
Cause: the model has no output path: its clk_i is its phase at the injection null.
Fix: model/tb_model.sv's step mode also prints, for each k, the ring's timing error just before
that cycle's pulse, less its mean before the step (`pre k e_ps`; the same quantity at every k,
whichever side of the pulse clk_i falls; model/run_step.sh passes the lines on, and
measure.parse_step_lines skips them); benches/step_model.py measures the reading's share of the
pull on transistors as above and reads the model there: pre[k] + a (pre[k+1] - pre[k]) (the
constant part cancels against the locked delay). Which of the two lock points the transistor loop
took shows in its locked delay (about 100 to 140 ps after the ref pin on one, 225 to 250 on the
other at tt); the loop bench does not put that delay in loop.json yet, and without it both are
compared and the larger error is the figure. The model's printed phase is compared too
(step_error_printed_pct).

## The early side's pull is not linear
Seen (injection run at tt, band 26, code 460, trim 13, schematic): pulls of 2.58, 3.73, 5.02, 5.35
and 3.82 ps at errors of -2.4, -6.6, -12.9, -20.3 and -29.1 ps, against an injection null at
+6.9 ps: the share pulled falls from 0.28 to 0.11 beyond about 25 ps from the null.
Cause: the pulse (46 ps wide) lands on the ring's crossing less and less as the error grows.
Fix: beta is fitted from the pulses between the lock point and the step's first error (and
6 ps beyond), and every pulse on the other side: beta_early 0.228 there, 0.166 over the whole
ramp. The model's beta is one number a side; where the step's first cycles sit beyond that range
the model pulls too hard or too weakly, and the comparison shows it.

## The first injection run's errors missed their aim by 20 ps
Seen (first try of the injection run at tt, schematic): the first pulse, aimed at +10 ps, landed
at -10.2 ps, so the ramp never reached the late side, every decision said early, and the beta fit
failed (a late beta of -0.25).
Cause: the aim placed the reference source's edge by the delay from the ref pin (after the 18 ps
edge and two kit inverters) to the pulse, measured in pulse_gen's own deck.
Fix: the free run ends with one reference edge, and the aim takes the delay from that source edge
to the pulse in the same circuit. The next run's first pulse landed at +16.5 ps for +16 aimed.

## The model's loop held its lock flag while the ring slipped (open)
Seen: `bash model/run_step.sh tests/cases/model_params_typ.txt 25 26 455 13` (the hand-made
parameter file of the logic benches, not a measured corner; band 26 reaches 4.008 GHz only at the
top of its codes) reached the lock flag from the presets, and with `+trace` the logic sat in its
locked state with the DAC at 531 to 532 and the ring at 3.921 GHz, 2 % below 16 x fref, for the
3000 cycles run: the phase went round a 4-cycle pattern (-76, -5, +30, +104 ps), the ring slipping
against the reference, and the step never settled (the run stops at its cycle limit).
Cause (read from rtl/ilcm_lock_det.sv, not changed here): a slipping ring gives early and late
decisions in turn, so the window counts as balanced and the tracking integrator gets no net drive;
the div8 check (2 x LK_WIN +/- 1 edges over 32 cycles) passes a frequency error of up to about
1.6 %, and more when the pulls move the ring's mean frequency toward 16 x fref.
Not fixed: the lock criterion is the logic's (a count of clk_i edges a reference cycle, or a
tighter div8 window, would catch it). The step with the measured tt parameters does not reach it
(the model starts 15 LSB from its settling code).
Since (branch locktests): ilcm_lock_det sums the div8 count over its windows since they started,
and a sum 2 edges off the target is a slewing window; the logic bench's slip_drop case sees the
flag drop on a model ring slipping 0.05 periods a cycle (docs/notes/lock-tests-slip.md). The run
above was not repeated with it.

## Cost
One standalone run at tt (`python3 benches/step_model.py tt --loop-json FILE`, band 26, code 460,
trim 13, S = 25 ps, schematic, on a machine with every core busy): 6.29 core-minutes of ngspice
(two 4.5 ns frequency runs, two 39 to 40 ns injection-deck runs at 50.3 steps a period), 0.002 of the
model's run once built (a Verilator build adds about a minute when a model or logic source
changed). The first version, with pulses 16 periods apart, three trim decks and 10 pulses, took
9.8.

## The model's step response at tt (model, from the run above)
`bash model/run_step.sh build/step_model/tt/step_model/model_params_step.txt 25 26 460 13`
(beta_early 0.228, beta_late 0.781, offset 0.84 ps at trim 13, Kdac 0.383 MHz/LSB, bb_sigma_ps 0),
the error before each pulse, k = 0 to 15 (ps): -24.85 -18.52 -13.64 -9.87 -6.96 -4.72 -2.99 -1.65
-0.62 0.07 0.22 0.25 0.26 0.26 0.26 0.26; settled in 9 cycles (step_settled_cycles). Read as the
transistors' clk_i edge (0.608 of the pull): -21.00 -15.55 -11.35 -8.10 -5.60 -3.67 -2.18 -1.03
-0.20 0.16 0.24 0.25 0.26 0.26 0.26 0.26; as on the other lock point (1.237): -17.02 -12.48 -8.98
-6.28 -4.19 -2.58 -1.34 -0.38 0.23 0.25 0.26 ...

## Not done here (before the run above)
No transistor loop run was made for this: the comparison has been run only against a synthetic
transistor response (-25 x 0.55^k and -25 x 0.75^k ps), so no step_error_pct of the design is
known yet. Not run at ss or ff.

## The first comparison on transistors (tt)
Seen (python3 benches/loop.py tt, standalone, schematic, the tree of commit d42149e; locked = 1,
then the 25 ps reference step 32 cycles after the logic's settled flag, 8 cycles run after it; the
blocks measured beside the transient in 3.5 core-minutes: beta early 0.228, late 0.779, offset 0.85
ps at trim 13): the output phase after the step, once a reference cycle, k = 0 to 6 (ps),
transistors -20.79 -14.87 -9.53 -7.17 -5.33 -3.47 -2.43, model -20.90 -15.48 -11.29 -8.06 -5.56
-3.63 -2.14; the largest difference 1.76 ps at k = 2, step_error_pct 7.04 % of the 25 ps step
(limit 20 %). The model, read at the transistors' clk_i edge, settles a little slower than the
transistors over the second and third pulses. Not run at ss or ff: no run there has reached its
settled flag, so neither has stepped (docs/notes/loop-ss-ff-attempts.md).

## What the comparison covers: until both responses have settled (not only the injection's cycles)
Seen: the first comparison on transistors (above) covered k = 0 to 6, the 8 cycles the bench ran
after the step, while the transistors' response was still at -2.43 ps of the 25 ps step at k = 6;
over those cycles only the injection acts (the tracking loop's correction comes later), so a model of
the injection alone, with any pull from 0.20 to 0.45, passes the 20 % limit there.
Fix: benches/step_model.py coverage: the comparison must reach k = max(k_t, k_m), where k_t is the
first cycle from which the transistors' response stays within 5 % of the step (its last 2 values
inside) and k_m the model's (read at the transistors' clk_i edge, over the rest of its run, which
goes on past its own settling); it fails otherwise (a run too short, or a response that has not
settled), and the row then has no figure. The transistors' band is the larger of 5 % of the step
and 1.25 times the loop's own wander before the step (the largest distance of the lock window's
delays from their median, the response's zero: measure.lock_window wander_ps), the rule the model's
step mode applies to its own wander: a bang-bang loop at the tracking gain returns to its limit
cycle, not to a point. The loop bench runs 10 cycles after the step (k = 0 to 8; 12 and then 16
were chosen first, and each cycle costs about 50 core-seconds of CI's longest job at this machine's
speed, docs/notes/ci-time.md) and prints
step_compare_cycles, step_settled_k_transistor and step_settled_k_model; loop.json holds both
curves and benches/plot_step.py plots them (docs/plots/step_tt.png).
Seen with it (the tt run of docs/notes/loop-cost.md, "A shorter run tried", schematic; not the
tree's preset, and not locked: phase 2.31 % p-p): transistors -20.49 -14.48 -9.37 -5.29 -2.40
-0.98 0.06 0.76 1.13 1.19 1.38 ps, model -20.86 -15.40 -11.17 -7.88 -5.34 -3.37 -1.84 -0.65 0.01
0.22 0.27 (k = 0 to 10); the model within 5 % from k = 7; the transistors' last values lie 1.1 to
1.4 ps above zero (the phase there was still drifting before the step, wander 4.4 ps), inside the
band with the wander and outside 5 % alone; step_error_pct 11.77 % (largest difference 2.94 ps at
k = 4, the same figure over k = 0 to 6 and 0 to 10); docs/plots/step_tt.png was then that run's plot
(`python3 benches/plot_step.py build/loop/tt_c1 docs/plots/step_tt.png`). In this run the
transistors settle faster than the model over k = 1 to 6; in the run above, slower at k = 2.
The tree's tt preset with 12 cycles after the step was run standalone (build/loop/tt_v, the tree of
commit 2f35133): its response at k = 0 to 10 is in the section below.

## The tree's tt preset run with the comparison until both have settled
Run: `LOOP_RUN_SUFFIX=_v python3 benches/loop.py tt` (standalone, schematic, build/loop/tt_v, tree of
commit 2f35133: the preset of the run that locked, 12 cycles after the step), on 8 cores all busy
with other runs: locked = 1 with every sub-condition (started 0.476 of a period and 43 LSB from
lock, 471 -> 514, settled from cycle 65, window from cycle 73, phase 0.83 % p-p, 16 clk_i edges
every window cycle), spur -42.8 dBc, 3.55 mW, the same figures as the runs of commits b3d58df and
d42149e. Step (25 ps), k = 0 to 10: transistors -20.79 -14.87 -9.53 -7.17 -5.33 -3.47 -2.43 -1.46
-0.85 -0.52 -0.48 ps, model -20.90 -15.48 -11.29 -8.06 -5.56 -3.63 -2.14 -1.00 -0.18 0.17 0.25 ps;
the window's wander 1.45 ps, so the transistors' band is 1.81 ps (1.25 times it) and both settle
from k = 7 (step_settled_k_transistor = step_settled_k_model = 7); step_error_pct 7.04 % (the
largest difference at k = 2, the same over k = 0 to 6, 0 to 8 and 0 to 10). Cost: 105.7 core-minutes
(transient 104.8, the model's blocks 6.4 beside it), 110 minutes of wall time, 119102 time points,
116 reference cycles. The committed bench runs 10 cycles after the step (k = 0 to 8): the same deck
up to its end, so k = 7 and 8 lie inside both bands and the comparison covers both settlings
(benches/step_model.py coverage, checked on this run's loop.json for k = 0 to 8: (7, 7)).

## With the settled flag after 6 cycles at the tracking gain
Run: `LOOP_RUN_SUFFIX=_fa python3 benches/loop.py tt` (standalone, schematic, bench code of commit
eb64d0a; the step at edge 103 instead of 105, the code at 514): transistors -20.78 -14.86 -9.44
-5.97 -3.45 -2.33 -1.30 -0.75 -0.45 ps, model -20.90 -15.48 -11.29 -8.06 -5.56 -3.63 -2.14 -1.00
-0.18 ps (k = 0 to 8; blocks measured beside the transient, 6.7 core-minutes); settled from k = 6
and 7; step_error_pct 8.46 % (7.04 % in the run before), limit 20 %. Both figures are of this
design; the transistors' response differs from k = 3 on (-5.97 against -7.17 ps).

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `ilcm:spec:model_agreement`: met at tt, not measured at ss and ff: step_error_pct 8.46 % at tt over k = 0 to 8, both responses settled within their bands from k = 6 (transistors) and 7 (model) (LOOP_RUN_SUFFIX=_fa python3 benches/loop.py tt, standalone, schematic, bench code of commit eb64d0a: the settled flag after 6 cycles at the tracking gain; 7.04 % with 8 cycles, tree of commit 2f35133; docs/notes/model-agreement.md); the step comes after the window that follows the logic's settled flag, which neither the ss nor the ff run has reached (docs/notes/loop-ss-ff-attempts.md)
