# Detector-offset calibration: a successive approximation of the trim

In the product at the macro's 5-bit trim (NT = 5: codes 0..31, mid code 16 nominal), in place of
the walk by one code. It was built first for the 7-bit trim of the injection redesign (the note
"The injection redesign: built as a candidate, not in the macro"; its runs are at the end of this
note); the sequencer's code is written for any NT, and the same bench checks it at 5 and at 7.

The sequencer (rtl/ilcm_seq.sv, its header) calibrates the clk_bb trim after the lock flag. The walk
started from the start trim (TRIM_SET) and took up to 17 trials from the mid code (17 x 4615 + 257
= 78712 reference cycles, 314.8 us at 250 MHz) and 32 from an end; the successive approximation
takes at most NT + 1 = 6, whatever the start code.

## Algorithm
- A trial at a code: CAL_SET (256 + 1 cycles: 128 at GAIN_ACQ, then the gain halved every
  CAL_GEAR_STEP = 4 cycles down to GAIN_TRK; no lock-detector window judged), CAL_AVG (the tracked
  code averaged over 256), CAL_CNT (the averaged code held, injection off, div8 counted over CAL_WIN).
- Count above 2 x CAL_WIN: the null is at a later code, the trial's bit is kept; below: cleared;
  exactly on target: the calibration ends at that code.
- Codes 16, then res | 8 .. res | 1 (NT = 7: 64, then res | 32 .. res | 1). After the NT-th trial the
  null lies between res (read fast) and res + 1 (read slow); the one with the smaller count error
  is kept (res on a tie).
- Every trial fast: the null is above the top code: cal_fail, cause 3, trim 31 (127). Every trial
  slow: one more trial at 0; fast: the better of 0 and 1; slow: cal_fail, cause 3, trim 0. The lock
  is kept.
- Time from the edge that enters CAL_SET to cal_done: n x 4615 + 257 reference cycles at the reset
  values (T_TRIAL = 257 + 256 + SETTLE + CAL_WIN + 4), n <= NT + 1: at NT = 5 at most
  6 x 4615 + 257 = 27947 cycles, 111.8 us at 250 MHz (139.7 us at 200, 93.2 us at 300); at NT = 7,
  37177 cycles.
- Why the settle starts at GAIN_ACQ: a trial moves the trim by up to half its range (8 codes from
  the mid code at NT = 5, 12 ps with the test parameters' 1.5 ps a code), so the tracked code slews
  by about 0.5 x 12 ps x 250 MHz = 0.15 % of f, some 30 LSB of the test parameters' DAC; GAIN_TRK
  (1/16 LSB a cycle) slews 16 in the 256 cycles (the failure met on the redesign, below).

## Runs at NT = 5 (the product)
- `bash tests/rtl/run.sh`: tests/rtl/tb_ilcm_seq_cal.sv (ilcm_seq alone, a stand-in count of
  2 x CAL_WIN + 4 (null - trim), CAL_WIN 512): nulls at 0, 0.25, 0.75, 1, 10.25, 10.5, 10.75, 15,
  16, 17, 30, 30.75, 31 and beyond either end (-0.25, -20, 31.25, 60), each from starts 0, 16 and
  31: the end trim, cal_fail and cause, the trial codes, their number and the cycles all at the
  answers derived in the bench's header (6, 6, 6, 5, 5, 5, 5, 5, 1, 5, 4, 5, 5, 6, 6, 5, 5 trials;
  e.g. 10.25: codes 16 8 12 10 11, trim 10; 10.75: trim 11; 10.5, a tie: 10); CAL_WIN 4096, null 0
  from 31: 27947 cycles. Each CAL_SET 128 cycles at GAIN_ACQ, 5 halvings of 4, its last 109 at
  GAIN_TRK; the lock flag high at every edge; no second calibration after cal_done. 684 checks pass
  in Icarus and in Verilator; the same bench on a copy of the package at NT = 7 (the redesign's
  table: nulls 0, 1, 30, 64, 100, 126, 127, 30.25, 30.75, -0.25, -40, 127.25, 200, 8 trials and
  37177 cycles at worst) passes its 528 in both. Planted slips (tests/rtl/slips.py): the far one of
  the last two codes kept (cal_pick_far_side) and no trial at code 0 (cal_no_zero_trial), each
  caught.
- `python3 benches/logic.py` (the whole logic around the model, test parameters: 1.5 ps a code,
  1 ps rms of detector noise): calibration (+6 ps, null at code 12): trim 12, 3 trials (16 slow, 8
  fast, 12 on target), 14102 cycles from CAL_SET to cal_done, cal_done at 59.3 us of simulated time
  (the walk, the same bench on the tree before: 5 trials, 23332 cycles, 96.2 us); calibration_neg (-7 ps, beta 0.6 / 0.4, null at
  20.67): trim 21, 5 trials, 23332 cycles, 96.3 us (the walk: 6 trials, 27947 cycles, 114.8 us).
  Both cases now check the trials (1 to NT + 1) and the cycles (n x 4615 + 257 exactly). All 16
  cases pass.
- The same binary with seeds 2 to 8 of those two files (copies in build/): all 14 runs pass; the
  +6 ps ones end at 12 in 3 trials, the -7 ps ones in 5 trials at 21, or at 20 (-1.0 ps left) with
  seeds 3 and 4: the count's resolution (1 count in 8192, about 1 ps of offset at beta 0.5 and
  250 MHz) is two thirds of a code there.
- The same binary, scratch copies of the typical file with other offsets: +21 ps (null at 2) and
  -21 ps (null at 30): trims 2 and 30, 4 trials each, 18717 cycles, the lock flag held; +30 ps (null
  at -4): cal_fail at trim 0 after 6 trials, 27947 cycles; -30 ps (null at 36): cal_fail at 31 after
  5 trials, 23332 cycles; the lock flag held in both (the case's checks of no cal_fail and of the
  offset left fail there, as they should). Model figures, not transistors.
- Synthesis (the flow's yosys step alone: flow/config.mk's sources through ORFS's synthesis on
  asap7, one thread): 4435 cells, 608.9 um2, 654 flops, against 4167 cells, 572.0 um2, 628 flops
  with the walk; 0 problems in its check.

## Runs at NT = 7 (the redesign's tree: a commit of its working branch, not kept in the history)
- Its tests/rtl/tb_ilcm_seq_cal.sv (CAL_WIN 512): nulls at 0, 1, 30, 64, 100, 126, 127, 30.25,
  30.75 and beyond either end (-0.25, -40, 127.25, 200), each from starts 0, 64 and 127: all at
  their known answers; CAL_WIN 4096, null 0 from 127: 37177 cycles. 444 checks passed in Icarus and
  in Verilator.
- Its logic bench (0.5 ps a code, beta 0.5, 1 ps rms): calibration (+6 ps, null at code 52): trim
  52, 5 trials; calibration_neg (-7 ps, null 78): trim 78; a start at 127 with the null at 6: trim 6,
  27948 cycles from the lock flag; a start at 0 with the null at 122: trim 122, 27948; the null at
  -16: cal_fail, cause 3, trim 0, 37178; the null at 144 from 127: cal_fail at 127, 32563. The lock
  flag held in all. With seeds 2 to 5, 4 of 16 runs ended 2 codes (1 ps) from the null: the count's
  resolution there is 2 codes of 0.5 ps.
- Its flow bench (one thread): setup slack 0.650 ns slow, 1.171 ns fast; hold 0.0495 ns slow,
  0.0210 ns fast; 0 route violations; logic power 0.756 mW slow, 1.2 mW fast.

## Failure met on the redesign: the settle at the tracking gain after a jump lost the lock
A trial there moves the trim by up to 64 codes (32 ps with its test parameters), so the tracked code
slews by about 0.5 x 32 ps x 250 MHz = 0.4 % of f, 80 LSB; at GAIN_TRK the 256 cycles of CAL_SET
slew 16. With CAL_SET at GAIN_TRK all through, its three far and nominal calibration cases lost
the lock in CAL_AVG (a slewing window), relocked and started the calibration again, without end.
Fix: the first CAL_FAST = 128 cycles of CAL_SET at GAIN_ACQ, then the gear down, as its GEAR state
did after acquisition. The product has no GEAR state (acquisition ends in ilcm_handover's load):
the gear lives in CAL_SET alone (gear_sh, gear_cnt).

## Bench failures met on the redesign (not the design)
- A stand-in count over CAL_WIN 64 with 4 counts a code went below zero 64 codes off and wrapped;
  the bench counts over 512.
- Icarus 13 has no unpacked structs (the cases are parallel arrays) and pads the narrower string
  of a `? :` to the wider one's length.

## Open
- A calibration that loses the lock in every trial restarts after each relock without end (as
  the walk did): no bound on calibration attempts.
- The logic bench has no case beyond the trim's range (the scratch runs above only): one would add
  a case and a parameter file to the bench's count of cases.
- The trim's real step and range come from pulse_gen; the bound above does not depend on them, the
  slew after an 8-code jump does (128 cycles at GAIN_ACQ slew 384 LSB).
