# Model bench: what failed while it was built, and what was done

The bench (benches/model.py, measurements in benches/blockmeas.py) measures the blocks on
transistors at the corner and runs the noise budget (model/noise_budget.py). Figures below are
from the schematic (transistor runs) unless they say model; jitter and phase noise are estimates
from sensitivities and device noise.

## The free-running frequency is still settling 2 to 5 ns after the start
Seen (scratch run of the bench's frequency deck, tt, ring of that moment, band 14 code 170): the
period grew from 224.6 to 226.7 ps over the 20 periods between 2 and 5 ns, about 1 %, still
moving; the ring's tuning deck had read 4 cycles after 2 ns.
Cause: the ring starts from .ic with the bias solved for the non-oscillating circuit; the
replica loop (vbp, 0.5 pF) and the tail bias (vbn, 1 pF) settle to the oscillating state over
several ns.
First fix: the periods fitted as p_inf + A exp(-k/tau), p_inf taken (0.02 to 0.3 % from the
window's mean in the tt run of 05:10). It did not hold: with 6 to 12 periods in the window the
extrapolation was noisier than the settling itself (ff, 06:04, band 61: codes 521 and 571 gave
3.1856 and 3.1842 GHz extrapolated, a falling DAC, while their window means were 3.1619 and
3.1784 GHz, 0.33 MHz/LSB).
Fix taken: every frequency run is read as its mean from 2 ns to its end (4.5 ns, longer for a slow
band); runs of one length settle alike, so Kdac, a difference of two, keeps little of the settling.
The table of bands keeps it (0.2 to 1.5 % between corners): the bench prints f_free_ghz, the ISF
run's mean frequency at the chosen band and code over 5 to 40 ns, against 16 x fref, which shows
how much. The exponential fit is kept for the en-step run (60 ns, tens of settled periods).

## Charge kicks: the edge shift takes three periods to settle
Seen (scratch ISF run, tt): after a 1 fC kick the next periods were off by -0.74, -0.39 and
-0.04 ps: the kick moves the amplitude too, and the amplitude's recovery moves the phase for
about three periods (amplitude-to-phase conversion). With the edges fitted from two periods after
a kick the shifts scattered and half kicks did not give half shifts.
Fix: kicks 6 periods apart, edges used from 3.5 periods after a kick to 0.2 periods before the
next one; the shift is the step of a fitted line across the kick. A single fit of the whole
30 ns run (one drift polynomial of order 3, one offset a segment) left 100 fs of residual: the
period drifts faster early in the run. Each kick is now fitted locally (the two stretches either
side and their neighbours, a quadratic drift) and the first kick comes at 4 ns.

## The ring's netlist changed between two runs of one bench
Seen (scratch runs at 05:03 and 05:06, tt, band 14 code 170): the ISF run ran at 4.40 GHz, the
injection run a few minutes later at 5.12 GHz: ip/ring_osc.sp and ip/band_bank.sp were being
edited in between, and the injection run's reference (16 periods of the first run) could not
lock the ring.
Fix: the bench copies ip/ring_osc.sp and ip/ilcm_analog.sp into its run folder once, and every
deck of the run includes the copies; the leaves come from one $SIGNOFF_NETLIST.

## The ring does not start within 12 ns of en
Seen (first en-step run, tt, band 26 code 322): the outputs still sat at 0.698 V 11 ns after en.
Cause: the tail bias vbn is charged by ibias (20 uA) into the tail DAC's 1 pF (times cscale):
about 17 ns to reach 0.35 V, before the tails conduct.
Fix: the run is 40 ns with 1 fC kicks every ns up to 20 ns (a balanced ring in a noiseless
simulator does not start by itself); a 5 ps maximum step (the settle time is judged against the
same run's own settled period; the 5 ps and 2 ps steps agreed to 0.1 % on the frequency). The
first run gave 34.0 ns from en to within 1 % of the settled period (tt, band 26 code 322, the
ring of 05:15).

## The injected ring walked to its early side and slipped
Seen (bench run at tt, 05:23, band 24 code 437): the reference's edges were 16 periods of the ISF
run's mean period apart, but the ring's period still grew from 250.0 to 251.4 ps over the 30 ns of
the injection run; the ring ran about 16 ps a reference cycle fast early in the run, its error
went from -13 to -49 ps (the early side pulls weakly) and the ring slipped at the 8th pulse. The
first pulse also landed 17 ps early of its aim: the aim's sign was wrong in the deck builder.
Fix: the kick fits give the ring's local period at every kick with the kicks' steps taken out
(250.05 to 251.36 ps, smooth); the reference edges are placed 16 local periods apart from the
first kick's time on, the first pulse at the aimed error (sign fixed), and moved from there so
that the error ramps from -16 to +16 ps over 10 pulses (a beta of 0.5 assumed for the aim; the
errors reached are measured, not assumed).

## Kick phases bunched in a third of the period
Seen (bench run at tt, 05:23): the 28 kicks' phases fell between 0.90 and 0.31 of the period:
each slot advanced 1/28 of a period on the start's period, and the growing period took most of
that back.
Fix: the kick phases follow a golden-ratio sequence (frac(k x 0.618)), which covers the period
evenly whatever slow drift is added; the next run at tt covered the period and the half kicks
agreed with the full ones to 2.1 %.

## At ss the slowest band gave too few edges, and the ring did not start within 40 ns of en
Seen (bench run at ss, 06:00 and 06:04): band 63 at 1.6 GHz left 4 rising edges between 2 and
5 ns; and in the en-step run the outputs were still balanced (p0 = n0 = 0.558 V) at 40 ns: the tail
had only begun to conduct near 10 ns, and the kicks that break the balance stopped at 20 ns.
Fix: a frequency run with fewer than 7 edges after 2 ns is run again, long enough; the en-step run
is 60 ns with a 1 fC kick every ns to its end (a noiseless balanced ring needs a push to start,
as noise would give it at once).

## The half kicks' linearity check could not be read
Seen (bench runs at tt and ss, 06:13): the four half kicks, placed at the phases of the first
four full kicks, landed 24 slots of drift away from them; compared with the full-kick ISF
interpolated at their phases they were off by 24.9 % at tt, and at ss none of them sat where the
ISF was large enough to compare, so the check returned nothing (and nothing failed).
Fix: each half kick sits in the slot right after a full kick, at its phase; linearity is one
least-squares ratio of the half kicks' ISF to their partners' (1 if linear; the bench fails
beyond 20 %, and fails when the pairs sit where the ISF is too small to tell).

## At ss the injected ring slipped on its weak early side
Seen (bench run at ss, 06:13, band 8 code 318, 4.8 GHz): the first pulse, aimed at -16 ps, landed
at -35.8 ps (the injection deck's ring starts a little apart from the ISF deck's that the aim is
taken from), the second at -43.4 ps, and the ring slipped a period before the third (+52.4 ps):
the early side pulls weakly (beta_early 0.26 at tt) and a quarter period is 52 ps at 4.8 GHz.
The beta fit then failed (the pull did not oppose the error across the slip).
Fix: the ramp starts on the late side, which pulls harder (+14 ps), and ends at -12 ps.

## Figures by corner (python3 benches/model.py CORNER, standalone, schematic decks of the leaves
## as they stood when each run started; jitter, phase noise and loop figures are estimates)

| figure | tt (run of 06:34) | ff (run of 06:34) |
|---|---|---|
| band, code for 16 x fref | 26, 425 | 57, 517 |
| ISF run's mean frequency (GHz) | 3.986 | 3.194 |
| Kdac (MHz/LSB) | 0.381 | 0.327 |
| beta_early / beta_late | 0.348 / 0.458 | 0.318 / 0.460 |
| bb_offset (ps; detector null - injection null) | +2.88 (+/- 1.0) | -9.80 (+/- 1.5) |
| trim gain (ps/LSB) | 0.371 | 0.205 |
| bias settle from en (ns, to 1 %) | 31.7 | 28.2 |
| ISF half-kick ratio - 1 | -8.3 % | -1.3 % |
| sigma_T a period, white (fs) | 422 | 385 |
| free ring L(1 MHz) (dBc/Hz), ISF x .noise | -78.9 | -82.7 |
| Weigandt (128), (129), xi = 2, same operating points | -83.6 | -83.8 |
| flicker corner (MHz) | 0.127 | 0.101 |
| detector timing noise sigma_t (ps) | 1.72 | 1.58 |
| tracking bandwidth (MHz) / phase margin (deg) | 1.20 / 81.9 | 1.99 / 69.8 |
| jitter 1-100 MHz (ps): total (ring, ref, bb, dac) | 1.95 (1.93, 0.17, 0.21, 0.13) | 2.24 (2.19, 0.16, 0.34, 0.22) |
| cold start to lock flag (us, model) | 3.03 | 3.95 |
| cost (core-minutes, one core) | 15.6 | 16.2 |

The tracking gain is the logic's reset value (80/1024 LSB a cycle).
ss (run of 06:53, band 8 code 280, 4.744 GHz in the ISF run, Kdac 0.472 MHz/LSB, trim 0.671
ps/LSB, bias settle 43.1 ns): FAILED, still open. The injection pulled little: beta_early 0.034,
beta_late 0.134 from pulls of 0.05 to 2.2 ps, with 0.49 ps of fit residual (the measurement is
near its floor there); every decision said early (errors -23.7 to +0.2 ps), so the detector's
null lies above +0.2 ps and no offset or parameter file came out (no cold start); the half kicks
were 22 % off (limit 20 %). Its loop figures (bandwidth 4.38 MHz, margin 27.8 deg, jitter 5.71 ps)
follow from that beta and are not figures of the design until the injection at ss is checked with
the injection block deck. Not yet known whether the weak pull is the ss pulse or this bench.

Against the thermal-noise result: the ISF estimate is 4.7 dB above Weigandt's equation at tt and
1.1 dB at ff with xi = 2 (his range 2 to 3; xi = 3 adds 3.5 dB to his figure). The estimate holds
the load PMOS (about half the white part and nearly all the flicker at tt) and the tail, which
(128) folds into F1; the pair devices carry a third of the white part.

## At ss the half kicks were compared at another phase, and the ramp missed the detector's null
Seen (python3 benches/model.py ss, standalone, schematic, leaves of commit 617e7c8, band 8 code
280): half kicks off by 22.0 %; every decision said early (errors -23.7 to +0.2 ps), so no
detector offset. The first pulse, aimed at +14 ps, landed at -5.4 ps, and with pulls of 0.1 to
2.2 ps (beta_early 0.034, beta_late 0.134, fit rms 0.49 ps) the ramp drifted early instead of
reaching the late side.
Cause of the half kicks' error: the kicks sit ISF_SLOT periods of the period estimated before the
run (208.3 ps from the 4.5 ns tuning runs) apart, while the ISF run's ring ran at 209.3 to
211.3 ps (its bias still settles over the run), so a half kick in the slot after its partner
landed 0.05 to 0.09 of a period earlier than it. At ss the ISF is steep (-1.8 to +1.6 ps/fC,
about 15 ps/fC a period on its flanks), so the pairs were read at different ISF values (pairs,
ps/fC full against half: -1.28/-0.82, -0.87/-1.37, 0.63/0.13, 1.43/1.02). Read again from the same
run (scratch script, not the bench), the partner's value moved along a 3-harmonic fit of the
full-kick ISF to the half kick's phase gave a ratio of 0.94 instead of 0.78. Longer slots did not
help: a scratch ISF run at ss with 10-period slots (6.9 core-minutes) put the pairs 0.1 to 0.15
of a period apart and read 18 % with a fit rms of 180 fs. The ring's amplitude-to-phase transient
after a kick (1.1 ps on the first edge, falling to about 0.37 a period) is at 10 to 50 fs after
the 3.5-period guard: a few per cent, not the 22 %.
Fix (measurement only; the 20 % limit is unchanged): the half kicks get their own short run, the
ISF run's deck up to its 8th kick with every kick at 0.5 fC, at the same instants, so each pair
has the same phase and bias state; the ISF run keeps its 24 full kicks (the 4 half-kick slots
are gone). Linearity is the least-squares ratio of the two ISFs at those 8 kicks
(half_kick_ratio); the bench logs how far apart the pairs' phases are.
Cause of the missed null: one ramp, aimed with a beta of 0.5, from a first pulse whose offset from
its aim (the injection deck's ring is not the ISF deck's ring) was not known beforehand.
Fix: when the errors run do not bracket both nulls (the decisions all alike, the earliest error
said late or the latest said early, or fewer than two errors more than 1 ps on a side of the
injection's null), one more run of 10 pulses (next_ramp) aims 16 ps past the last error on the
side that lacks, from 4 ps inside it, within 0.2 of a period; it is aimed with the injection as
measured so far (aim_ref_edges: betas and null from every pair so far, the injected ring's drift
a reference cycle from injection_drift, the first pulse's offset), and every run's pairs enter
the beta fit and the detector's null. Three injection runs at most (about 4.3 core-minutes each
at ss).
Runs with the fix (python3 benches/model.py CORNER, standalone, schematic, leaves of commit
617e7c8): tt passed every check: half kicks 1.5 % (was 8.3 %, pairs within 0.0064 of a period),
one injection run (errors -4.4 to +10.3 ps, detector null +8.25 ps, bb_offset +2.71 ps),
bw 0.98 MHz, margin 83.3 deg, jitter 1.92 ps (estimate), lock 2.73 us (model), 21.7 core-minutes.
ss still FAILS, now on the beta fit: half kicks 0.2 % (pairs within 0.0077 of a period); the
second injection run landed its first pulse at +15.7 ps (aimed +15.6) and the decisions flipped
between +7.4 and +15.7 ps, but on the 20 pairs of both runs the early side does not pull
(beta_early -0.009, beta_late 0.307): from -0.6 to -24 ps the pulls stay at -2.1 to +0.2 ps,
which puts the injection's null near -12 to -15 ps, about 25 ps early of the detector's null.
Open: whether the early side's weak pull is the ss pulse (docs/notes/pulse_gen-trim.md, Corners)
or this bench's reading (fit rms 0.46 to 0.50 ps against pulls of 1 to 2 ps). ff not run.

## Cost: where the time went, what was cut, and what each cut moved
Seen (python3 benches/model.py CORNER, standalone, schematic, tree of commit db721ee, on this
machine with 6 to 8 other jobs on its 8 cores; CPU time of the ngspice runs on one core):
tt 23.4 core-minutes (14 frequency runs about 6.8, the en-step run 2.2, the ISF run 5.3 and its
half-kick run 2.1, three trim runs 2.0, one injection run 5.2, .noise 0.02); ff 25.0 (tuning
9.9, ISF 7.1, trim 2.5, injection 5.5); ss failed as pending (the beta fit after its second
injection run: beta early -0.00946, late 0.307) and printed no cost: its runs' wall times, one
core each, add up to 30.0 minutes (tuning 9.6, ISF 8.0, trim 2.1, two injection runs 10.3). The
same deck's CPU time moved by up to 13 % between runs with the machine's load (the en-step run at
tt: 132 s, 137 s and 149 s in three runs), so the figures below are good to about 10 %.
Every run held its maximum step the whole run (time points = stop / step), so a run's cost is its
steps times about 10 to 25 ms (3.3 to 4 Newton iterations a step, 88 % of it in device
evaluation: the free-running deck holds 287 devices, 192 of them the taps' dummies). The
Verilator build of the model, when build/model/tb is not built yet, costs about 1 core-minute
(58 s in a copy of model/ and rtl/) once a clone; the model's run 0.1 s.

Cuts (commits ddc02b2 and db4e1d5; each checked like for like on the same deck first):
- Frequency runs at 50 steps a period (the project's rule for a frequency; the runs had 2 ps,
  46 to 240 steps a period). The same deck (tt, band 26 code 425, 4.5 ns, mean from 2 ns) at 2, 3,
  4 and 5 ps: 4.00008, 3.99898, 3.99747, 3.99555 GHz (-0.03, -0.07, -0.11 %), 30.3, 23.6, 19.4 and
  15.6 core-seconds. The step is a 50th of the shortest period the run can have (step_bound: the
  longest period already measured at a band no higher and a code no lower; each band from its top
  code down; the first run at 1.8 ps); a run found under 50 steps a period is run again. Both Kdac
  runs share one step (a difference of two), and no table point is reused for Kdac. At tt the 14
  runs cost 3.6 core-minutes (were about 6.8); the table moved by -0.01 to -0.14 % (band 63 code 0:
  2.0885 against 2.0914 GHz), Kdac 0.3813 against 0.3811 MHz/LSB, and the code for 16 x fref by
  +8 LSB (433 against 425, band 26; ff 525 against 517, band 57; ss 284 against 280, band 8).
- The three trim codes in one run of three reference edges, the code changing 5/8 of a period
  after the edge before it (was three runs of three edges each). tt: clk_bb - pulse 1.8617,
  4.8317, 7.7969 ps at codes 8, 16, 24 against 1.8603, 4.8306, 7.7969 ps, trim gain 0.370954
  against 0.371039 ps/LSB, delay 65.7403 ps both; 0.53 core-minutes (were 2.0). A 2 ps step
  moved the offsets by 0.09 ps, so the step stays 1 ps.
- The ISF run and its half-kick run at 100 steps a period (were 150). The tt baseline's ISF deck
  itself at 100: sigma_T 418.1 against 415.4 fs (+0.6 %), flicker G 1.608e-10 against 1.635e-10
  (-1.7 %), within the kicks' own scatter (the kicks land up to 0.03 of a period apart, since the
  period moves by 0.02 %); 215 against 316 core-seconds. At 80 steps: sigma_T +2.0 % for 197
  core-seconds, so 100 was taken. The half-kick run keeps eight kicks: four were tried, and at ss
  the first four of eight pairs read 0.90 (150 steps) and 0.88 (100 steps), and a run of four half
  kicks 1.31 (its last kick has few edges after it), against 0.998 and 0.995 for eight pairs; the
  20 % limit is unchanged.
  Then put back to 150 steps a period (not kept): the tool facts' rule for a jitter figure is 200
  steps a cycle, and the bench does not go further below it than it was. The "after" figures of
  this note were measured at 100; the bench as committed runs the ISF at 150 (about 100
  core-seconds more a corner than those runs), and its figures are those of the sign-off run that
  the README names.

Not taken: the injection run at 60 steps a period (tt baseline deck: 265 against 311 core-seconds;
beta early and late -3.5 % and -1.1 %, the detector's offset 1.27 against 2.71 ps, which would
put it within sigma_t and change the beta the loop takes); a shorter en-step run (the settled
period still drifts at 60 ns: read to 45 ns the tt run gives 33.7 ns, to 60 ns 31.7 ns); 20 kicks
instead of 24 (the first 20 of the same run: G 9.2e-11 against 1.64e-10 at tt); -O0 for the
model's Verilator build (37 against 58 core-seconds to build, 0.26 against 0.1 s a cold start,
and slower for the loop bench's step runs, which share the build).

Figures before and after (python3 benches/model.py CORNER, standalone, schematic, leaves of
ip/ as in commit db721ee; before: tree of commit db721ee; after: tree of commit db4e1d5; jitter,
phase noise and loop figures are estimates from sensitivities and device noise; lock time from
the model):

| figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| band, code | 26, 425 | 26, 433 | 57, 517 | 57, 525 |
| f_free_ghz (ISF run's mean) | 3.9874 | 3.9896 | 3.1942 | 3.1960 |
| Kdac (MHz/LSB) | 0.3811 | 0.3813 | 0.3269 | 0.3269 |
| beta_early / beta_late | 0.348 / 0.454 | 0.340 / 0.473 | 0.318 / 0.462 | 0.326 / 0.513 |
| bb_offset (ps) | +2.71 (+/- 1.0) | +2.09 (+/- 0.14) | -6.63 (+/- 1.7) | -6.47 (+/- 1.7) |
| trim gain (ps/LSB) | 0.3710 | 0.3710 | 0.2045 | 0.2044 |
| bias settle (ns) | 31.69 | 31.94 | 28.17 | 28.17 |
| ISF half-kick ratio - 1 | 1.5 % | 2.1 % | 1.3 % | 3.2 % |
| band fit residual | 1.00 % | 1.00 % | 0.77 % | 0.78 % |
| sigma_T a period (fs) | 415.4 | 423.2 | 410.1 | 404.9 |
| L(1 MHz) free ring (dBc/Hz) | -79.08 | -78.89 | -82.21 | -82.27 |
| flicker corner (MHz) | 0.118 | 0.127 | 0.091 | 0.104 |
| sigma_t detector (ps) | 1.692 | 1.722 | 1.678 | 1.658 |
| bw_mhz / pm_deg | 0.983 / 83.3 | 0.929 / 83.8 | 1.507 / 74.7 | 1.490 / 75.1 |
| jitter_ps (ring, ref, bb, dac) | 1.918 (1.898, 0.166, 0.175, 0.129) | 1.917 (1.898, 0.170, 0.170, 0.127) | 2.320 (2.287, 0.156, 0.286, 0.211) | 2.266 (2.233, 0.158, 0.280, 0.209) |
| lock_time_us (model) | 2.73 | 2.73 | 3.41 | 3.41 |
| core-minutes (ngspice) | 23.4 | 17.1 | 25.0 | 19.2 |

The same bench in the sign-off command's form (`signoff sim signoff/ilcm.toml model --corner tt`,
tree of commit a6766a4, whose bench code is that of db4e1d5) printed the same figures as the
standalone tt run above and cost 16.9 core-minutes (tuning 6.6, ISF 5.0, trim 0.5, injection 4.9).

What moved, and why: the code (+8 LSB, from the frequency runs' step) and the ISF run's period
at 100 steps a period (+0.02 %), from which the injection run's reference edges are aimed, moved
the errors that the injection ramp reached by -0.9 to -1.9 ps at tt and -1.2 to -3.4 ps at ff.
The betas are a two-slope fit of the pulls over the errors reached, and the pull is not two
straight lines, so they follow the errors sampled: beta_late +4 % at tt (its late side spans 5.7
to 8.7 ps) and +11 % at ff (10.1 to 13.5 ps). The loop takes beta_late at tt (the offset stays
above sigma_t) and beta_early at ff: bw 0.929 against 0.983 MHz at tt (beta_late +4 %, sigma_t
+1.8 %), 1.490 against 1.507 at ff; the limits are 0.5 to 2.0 MHz. The ISF's kicks sit at other
phases at the new code: sigma_T +1.9 % at tt and -1.3 % at ff (the step alone: +0.6 %), jitter
1.917 against 1.918 ps at tt and 2.266 against 2.320 at ff (limit 4 ps). Trim, Kdac, bias
settling and lock time are the same to 1 %.

## At ss the bench ran a third injection run that could not help, and failed as before
Seen (python3 benches/model.py ss, standalone, schematic, tree of commit 3226e0d): band 8, code
284 (was 280), Kdac 0.4722 MHz/LSB, trim 0.671 ps/LSB, bias settle 43.09 ns, half kicks 0.5 %
(eight pairs at 100 steps a period); the first injection run's decisions all said early (errors
-27.7 to -1.9 ps), the second's too (-11.8 to +14.1 ps; the baseline's second run had said late
at +15.7 ps), so a third run aimed at +30 to +10 ps. It added late-side errors only; the beta fit
failed as in the baseline, on the early side: beta early -0.0192, late 0.331 after the second
run, -0.000811 and 0.232 after the third. 25.8 core-minutes until the failure (tuning 6.1, ISF
4.7, trim 0.5, three injection runs 14.4), against about 30.0 for the baseline's two runs.
Cause: a further run aims only at the side that lacks errors (next_ramp), so once one side holds
many pairs without a pull, no later run can give it one.
Fix: no further run when the fit fails on a side that does not pull over 4 or more pairs spanning
8 ps or more (unpulled_side; after the second run at ss: 9 early pairs spanning 14.5 ps); the bench
then fails on the fit as before. At tt and ff the fit after the first run holds, so the rule never
acts there (their runs of commit db4e1d5 stand for this tree).
Run with the fix (python3 benches/model.py ss, standalone, schematic, tree of commit 14ed6ef): the
same first two runs, no third one ("the early side does not pull"), and the bench failed on
"beta_fit: the pull does not oppose the error (beta early -0.0192, late 0.331)": 19.4
core-minutes until the failure (tuning 6.0, ISF 4.3, trim 0.6, two injection runs 8.4), against
about 30.0 before (wall time of its runs, one core each).

## At 150 steps a period the ff injection run stopped on its time step
Seen (the CI-style run of commit 8560dc2, `signoff run signoff/ilcm.toml` in a fresh clone, bench
model at ff, schematic): with the ISF runs put back to 150 steps a period, the injection run
(inj.sp) stopped at 15.09 ns with "Timestep too small ... trouble with node ibias" (ngspice exit 0;
the bench read the log and failed: tuning 8.10, ISF 7.26, trim 0.80, injection 1.69 core-minutes
until then). The same run at tt passed (bw 0.810 MHz, pm 84.5 deg, jitter 1.94 ps, cold start 2.99
us; 20.8 core-minutes). The injection run's reference edges are aimed from the ISF run's period, so
the ISF's step moves where the pulses fall against the ring; the ff run of commit db4e1d5 at 100
steps a period had passed. Cause not isolated further (no time-step study of the injection deck at
ff).
Fix: the ISF runs back at 100 steps a period, the setting with which the ff run of commit db4e1d5
passed. Run with it on the merged tree (`python3 benches/model.py CORNER` in a fresh clone,
standalone, schematic, 06:16 to 06:33 UTC, beside other runs): ff band 57, code 525, Kdac 0.3269
MHz/LSB, beta early 0.326, late 0.513, detector offset -6.47 ps, sigma_t 2.24 ps, bw 1.108 MHz, pm
78.9 deg, jitter 2.22 ps, cold start 3.41 us, 15.4 core-minutes; tt band 26, code 433, Kdac 0.3813,
beta 0.340 / 0.473, offset +2.09 ps, sigma_t 2.14 ps, bw 0.870 MHz, pm 83.8 deg, jitter 2.04 ps, cold
start 2.73 us, 15.7 core-minutes (estimates from sensitivities and device noise; bw and sigma_t with
the noise budget's detector at the closed loop's error). 100 steps a period lies below the tool
facts' rule for a jitter figure (200 steps a cycle); 150, the setting before, lay below it too. It
stays an open item (signoff/pending, isf-steps) until the injection run's time-step stop at ff is
understood and the ISF runs at 200.

The injected ring's decks against the specification's paragraph on benches (the trim run in the
injected ring, pulse_gen behind the macro's AND2): docs/notes/model-bench-injection-deck.md.

## Pending entries before 2026-12-21, moved here from signoff/pending
The list's entries were cut to 60 words; their earlier full text, with its runs:

- `ilcm:spec:tracking_bandwidth`: met at tt and ff in the sign-off run of a CI-style clone of commit ba704e9 (0.983 and 1.51 MHz); at ss the model bench fails: with the half kicks now in a run of their own (22 % -> 0.2 % off) and the injection run aimed to bracket both nulls, its beta fit finds no pull on the early side (beta early -0.009, late 0.307, the same in that run): the injection at ss is too weak and lopsided (docs/notes/model-bench.md, docs/notes/pulse_gen-ring-tracking.md)

- `ilcm:spec:phase_margin`: met at tt and ff in that run (83.3 and 74.7 deg); at ss the model bench fails on the weak early injection there (see tracking_bandwidth)

- `ilcm:spec:cold_start`: met at tt and ff in that run (2.73 and 3.41 us on the model); at ss the model bench fails on the weak early injection there (see tracking_bandwidth)

- `ilcm:spec:jitter`: met at tt and ff in that run (estimates from sensitivities and device noise: 1.92 and 2.32 ps rms); at ss the model bench fails on the weak early injection there (see tracking_bandwidth)

- `isf-steps`: open: the model bench's ISF runs (the jitter figure's sensitivity) at 100 steps a period, below the tool facts' rule for a jitter figure (200 steps a cycle; 150 from commit 8560dc2 to commit 7da6b31): at 150 the ff injection run, aimed from the ISF run's period, stopped on 'Timestep too small' at ibias in the CI-style run of commit 8560dc2; at 100 tt and ff pass (docs/notes/model-bench.md); sigma_T at 100 lies 0.6 % from 150 at tt
