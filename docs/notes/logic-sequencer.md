# Start-up sequencer: cold-start budget, lock time, what failed on the way

The sequencer is rtl/ilcm_seq.sv (states and budget in its header); the register defaults are in
docs/registers.md. Every figure below is from the model (model/ilcm_analog_model.sv around the RTL,
`bash model/run_cold_start.sh PARAMS`, Verilator 5.046) with the hand-made test parameters of
tests/cases/ (model_params_*.txt: 64 bands 2.8 to 5.4 GHz, DAC -2.7 % .. +2.3 % of a band's mid
frequency, beta 0.5, detector offset +6 ps, 1 ps rms detector noise, 100 ns bias settling). They are
not transistor figures; the specification's cold_start row is judged with the parameters that the
block benches measure at each corner.

## Budget (reference cycles, reset values)
| step | cycles |
|---|---|
| reset release (synchroniser) | 2 |
| BIAS_WAIT | 40 |
| band search: 6 trials x (SETTLE 2 + SRCH_WIN 64 + 3 of handshake) | 414 |
| DAC search by counting: 2 trials x 69 | 138 |
| acquisition at 2 LSB a cycle: the slew (under 100), then 3 sign changes among the last 20 decisions (ilcm_acq_bal); bound 512 | 56 to 128 in the model (before: the first balanced window, 64 to 160) |
| gear: gain halves every GEAR_STEP = 4 cycles, 2048 to 64 | 20 |
| tracking: 2 balanced windows, counted from the gear's start (the lock detector starts there) | 46 to 78 (before: 44 to 76) |
| total | about 720 to 830 (before: 770 to 830) |

At fref = 200 MHz (the fast corner) the specification's 5 us is 1000 cycles.

## Lock times (model, test parameters)
Acquisition ending on ilcm_acq_bal (3 sign changes among the last 20 decisions), GEAR_STEP 4;
`bash model/run_cold_start.sh tests/cases/FILE` (model, not transistors), Verilator 5.046; ACQ
cycles from the `+trace` lines of the binary that the command builds (ACQ entered to GEAR entered):
| parameter file | fref | lock_time_us | cycles | ACQ cycles | band, code at lock |
|---|---|---|---|---|---|
| model_params_fref200.txt | 200 MHz | 3.5875 | 715 | 56 | 49, 546 |
| model_params_typ.txt | 250 MHz | 3.0020 | 748 | 89 | 24, 514 |
| model_params_fref300.txt | 300 MHz | 2.6317 | 787 | 128 | 7, 409 |
| model_params_offset_neg.txt | 250 MHz | 2.8740 | 716 | 57 | 24, 554 |
With 3 changes among the last 12 (the first setting, the same command): the same in three files;
model_params_typ.txt 764 cycles (3.0660 us, ACQ 105, code 513). With acquisition ending on the
first balanced lock-detector window (the rule before, same GEAR_STEP 4, the same command on the
logic before the change): 723 cycles (3.6275 us, ACQ 66), 755 (3.0300 us, ACQ 98), 851 (2.8450 us,
ACQ 162), 755 (3.0300 us, ACQ 66) in the table's order: all four are shorter now. The model's loop
dithers about the null with a sign change every 7 to 9 cycles; 3 changes then span 16 to 20
decisions, so 12 held them only when the detector's noise flipped a decision near a crossing, and a
noiseless model did not leave ACQ with 12 ("End of acquisition: the sequencer on the loop bench's
rule, and where the rule does not fire", section "Failure met: on the model, acquisition ends
only on the detector's noise"). The tracking part is 2 cycles longer than before:
the lock detector's first window starts one cycle after the gear's start, and its first cycle only
opens the window.

Earlier runs with GEAR_STEP 8, the end of acquisition on a balanced window:
| parameter file | fref | lock_time_us | cycles | band, code at lock |
|---|---|---|---|---|
| model_params_fref200.txt | 200 MHz | 3.9475 | 787 | 49, 546 |
| model_params_typ.txt | 250 MHz | 3.1580 | 787 | 24, 513 |
| model_params_fref300.txt | 300 MHz | 2.8450 | 851 | 7, 408 |
| model_params_offset_neg.txt | 250 MHz | 3.1580 | 787 | 24, 553 |
Icarus 13 gave the same four lines for model_params_typ.txt (`vvp` of the same tb_model).
The margin at 200 MHz is 21 %. What moves it: SRCH_WIN (each band trial is 69 cycles), the DAC
range of a band against the count's resolution (1 count in 128 = 0.8 %: a narrower DAC range needs
a longer window), BIAS_WAIT against the measured bias settling, and Kdac (the slew in LSB).

Variants of these files (made in build/, not kept; model, `run_cold_start.sh`; GEAR_STEP 8 and the
end of acquisition on a balanced window; the variants of the present rule are in
docs/notes/logic-acq-exit.md):
| change from the test parameters | 200 MHz | 250 MHz | 300 MHz |
|---|---|---|---|
| bb_sigma_ps 0, 0.3, 3 (250 MHz) | | 3.158 us each | |
| beta 0.2 and 0.9 both ways (200 MHz) | 3.9475 us each | | |
| DAC range +/-1.5 % of the band's mid frequency | 3.9475 us | 3.1580 us | 2.9517 us (883 cycles) |
| DAC range +/-1.0 % | 3.9475 us | 3.7980 us (947 cycles) | 3.0583 us (915 cycles) |
The narrow DAC range costs acquisition windows when the search lands near a band's edge; 947
cycles at 200 MHz would be 4.7 us, inside 5 us with little to spare.

## Detector-offset calibration (after the lock flag)
A successive approximation of the trim from the mid code (the note "Detector-offset calibration: a
successive approximation of the trim"; the walk by one code before it).
`python3 benches/logic.py --case calibration --case calibration_neg`: with an offset of +6 ps and
1.5 ps a trim step the trim ends at 12 (0 ps left) after 3 trials, 14102 reference cycles from
CAL_SET to cal_done (59.3 us of simulated time); with -7 ps (beta 0.6 early, 0.4 late) at 21
(+0.5 ps left) after 5 trials, 23332 cycles (96.3 us); the lock flag stays high all through. (The
walk: 5 and 6 trials, 96.2 and 114.8 us.) Each trial costs CAL_SETTLE + 1 + 256 + SETTLE + CAL_WIN
+ 4 = 4615 cycles (18.5 us at 250 MHz), at most NT + 1 = 6 trials and one more settle: 27947 cycles
at most, 111.8 us at 250 MHz. The count over CAL_WIN = 4096 cycles resolves 1 count in 8192, about
0.5 MHz at 4 GHz, i.e. about 1 ps of detector offset at beta 0.5 and 250 MHz (df = beta e f fref).
During each count the injection is off and the ring free-runs at the tracked code (within that
resolution of 16 fref): the lock flag is held through it; a link that cannot take a free-running
clock for 16 us must run with CTRL.cal_en low and a trim found once.

## Failures met and fixed
1. Acquisition started from the wrong code. The last DAC trial's code stayed in the integrator:
   trk_en rose in the same cycle as the final preset, so the integrator never loaded it (it loads
   the preset only while trk_en is low) and slewed an extra 128 LSB (trace of a typ cold start:
   ACQ began at 768, not 640). Fix: trk_en rises on ACQ's first cycle, one cycle after the preset.
2. A direct shift from GAIN_ACQ (2 LSB a cycle) to GAIN_TRK (0.078 LSB a cycle) left the code up to
   about 8 LSB off (the acquisition limit cycle: gain x 4 cycles of latency), which the small gain
   slews only in about 100 cycles: the next window was slewing and the sequencer went back to ACQ.
   First run: lock at 963 cycles (3.862 us at 250 MHz, typ). Fix: the GEAR state halves the gain
   every 8 cycles; lock at 787 cycles (3.158 us).
3. The first band search counted nothing: the model's ring never toggled under Verilator (its
   time arithmetic, docs/notes/logic-model.md); the counts of 0 to 11 in a 64-cycle window showed it.
   Fixed in the model, not the logic.
4. The lock flag dropped during the calibration (logic bench, calibration_neg, after the end of
   acquisition moved to ilcm_acq_bal): after the count at trim 17 the first window (not judged)
   had 23 early decisions of 32, the second 30: slewing, a loss of lock, a relock. After each trim
   step the code slews about 4 LSB to the new null at the tracking gain (1/16 LSB a cycle), which
   gives 2 or 3 windows of mostly one-sided decisions (30, 26, 23 early at trim 18; 31, 26, 20 at
   19); only the first was exempt, so whether the second reached 30 was up to the noise. The logic
   before the change failed the same way with other seeds of the same files (the logic bench's
   binary with `+case=... +params=` on copies of model_params_typ.txt and
   model_params_offset_neg.txt with seeds 1 to 8: 4 of the 16 runs before, 5 of 16 after). Cause:
   one skipped window is shorter than the settling after a trim step. Fix: after a count, no
   window of CAL_SET's CAL_SETTLE = 256 cycles is judged; CAL_AVG, which follows, judges again.
   With it, 16 of 16 of those runs hold the lock flag, with the same trims (12 and 21) and
   96.3 to 96.6 us and 114.7 to 114.9 us to the end of the calibration. A real loss in those
   256 cycles is seen at most 256 cycles later, in CAL_AVG (tests/rtl/tb_ilcm_seq_acq.sv checks
   both: 3 slewing windows in CAL_SET after a count keep the lock flag; one in CAL_AVG drops it).

## Divider enable (den)
The macro's three transistor div2 take a reset from their own pin, den, so that the macro's
operating point is solved with the dividers held. The sequencer raises den in BIAS when its timer
reaches BIAS_WAIT / 2: 21 reference edges after en with BIAS_WAIT = 40, 24 edges before the band
search's first sample (logic bench, cold_start case, model_params_typ.txt). Half the wait rather
than its end: with SETTLE programmable down to 0, a release at the end of BIAS would leave as
little as two reference cycles for the two div8 edges of the edge counter's reset synchroniser and
the Gray crossing; half the wait is 67 ns at 300 MHz, against a bias settling of 31.7 ns (tt) and
28.2 ns (ff) from en in the schematic (benches/model.py runs of 06:34, docs/notes/model-bench.md's
table). The model's cold starts (model/run_cold_start.sh, acquisition then ending on a balanced
window) lock in the same cycles with den at half the wait as with den tied to en (a scratch copy of
the logic): 723 cycles at 200 MHz (model_params_fref200.txt, 3.63 us), 755 at 250 MHz
(model_params_typ.txt), 851 at 300 MHz (model_params_fref300.txt). With OVR.en set, den takes the forced en value at once (a test mode
whose register write comes long after the operating point).

## Open
- The budget rests on the test parameters' DAC range (5 % of f) against the band step (1.1 to
  1.3 % of f); with the transistor bands, check that the search still lands in a band whose DAC
  range holds the target with the count's 0.8 % resolution.
- The calibration's counts free-run the ring with the lock flag high (above).
- Lock and loss-of-lock thresholds (rtl/ilcm_pkg.sv) were checked on the model with 1 ps of
  detector noise only; a noiseless transistor run dithers with a pattern, not at random.
- The end of acquisition (3 changes in 20) is not safe with weak injection (beta 0.2, 0.3) and
  little detector noise on the model, and 20 is not yet judged on the transistor loop bench ("End
  of acquisition: the sequencer on the loop bench's rule, and where the rule does not fire").
