# Detector-offset calibration: a successive approximation of the 7-bit trim

(The injection redesign of docs/notes/injection-redesign.md: a candidate, not in the macro. Where this note
says ip/, rtl/ or "the product", it means the tree that the patch docs/notes/injection-redesign.patch gives.)

The sequencer (rtl/ilcm_seq.sv, its header) calibrates the clk_bb trim after the lock flag. With
the trim at 7 bits (codes 0..127, mid code 64 nominal) the walk by one code of the 5-bit trim would
take up to 65 trials from the mid code (65 x 4615 cycles, 1.2 ms at 250 MHz); it is now a
successive approximation, MSB first, whatever the start code.

## Algorithm
- A trial at a code: CAL_SET (256 + 1 cycles: 128 at GAIN_ACQ, then the gain halved every
  GEAR_STEP = 4 down to GAIN_TRK; no lock-detector window judged), CAL_AVG (the tracked code averaged
  over 256), CAL_CNT (the averaged code held, injection off, div8 counted over CAL_WIN).
- Count above 2 x CAL_WIN: the null is at a later code, the trial's bit is kept; below: cleared;
  exactly on target: the calibration ends at that code.
- Codes 64, then res | 32 .. res | 1. After the 7th, the null lies between res (read fast) and
  res + 1 (read slow); the one with the smaller count error is kept (res on a tie).
- Every trial fast: the null is above 127: cal_fail, cause 3, trim 127. Every trial slow: an 8th
  trial at 0; fast: the better of 0 and 1; slow: cal_fail, cause 3, trim 0. The lock is kept.
- Time from the edge that enters CAL_SET to cal_done: n x 4615 + 257 reference cycles at the reset
  values (T_TRIAL = 257 + 256 + SETTLE + CAL_WIN + 4), n <= 8: at most 37177 cycles, 148.7 us at
  250 MHz (185.9 us at 200, 123.9 us at 300).

## Runs (the redesign's tree: a commit of its working branch, not kept in the history)
- `bash tests/rtl/run.sh` (tests/rtl/tb_ilcm_seq_cal.sv: ilcm_seq alone, a stand-in count of
  2 x CAL_WIN + 4 (null - trim)): nulls at 0, 1, 30, 64, 100, 126, 127, 30.25, 30.75 and beyond
  either end (-0.25, -40, 127.25, 200), each from starts 0, 64 and 127, CAL_WIN 512: the end trim,
  cal_fail and cause, the trials and the cycles all at their known answers (8, 7, 6, 1, 5, 6, 7, 7,
  7, 8, 8, 7, 7 trials); CAL_WIN 4096, null 0 from 127: 37177 cycles. 444 checks pass in Icarus and
  in Verilator.
- `python3 benches/logic.py` (the whole logic around the model, test parameters: 0.5 ps a code,
  beta 0.5, 1 ps rms of detector noise): calibration (+6 ps, null at code 52): trim 52, 5 trials;
  calibration_neg (-7 ps, null 78): trim 78; cal_far_low (start 127, null 6): trim 6, 27948 cycles
  from the lock flag; cal_far_high (start 0, null 122): trim 122, 27948; cal_beyond_low (start 64,
  null -16): cal_fail, cause 3, trim 0, 37178; cal_beyond_high (start 127, null 144): cal_fail at 127,
  32563. The lock flag held in all. Model figures, not transistors.
- The same binary with seeds 2 to 5 of those files (copies in build/): all 16 runs pass; 4 of them
  end 2 codes (1 ps) from the null: a count read exactly on target there, the count's resolution
  (1 count in 8192, about 1 ps of offset at beta 0.5 and 250 MHz) being 2 codes of 0.5 ps. The band
  the calibration ends in is that resolution plus the detector's noise, not one code.

- The flow bench with this logic (`FLOW_CORES=1 python3 benches/flow.py`, one thread, 1110 s wall,
  18.48 CPU minutes): setup slack 0.650 ns slow, 1.171 ns fast; hold 0.0495 ns slow, 0.0210 ns
  fast; 5 % derate; 0 route violations; logic power 0.756 mW slow, 1.2 mW fast (the flow's report,
  default activity).

## Failure met: the settle at the tracking gain after a jump lost the lock
A trial moves the trim by up to 64 codes (32 ps with the test parameters), so the tracked code
slews by about 0.5 x 32 ps x 250 MHz = 0.4 % of f, 80 LSB of the test parameters' DAC; at GAIN_TRK
(1/16 LSB a cycle) the 256 cycles of CAL_SET slew 16. Measured on a scratch copy with CAL_SET at
GAIN_TRK all through (`python3 benches/logic.py --case cal_far_low --case cal_far_high --case
calibration` in it): all three lost the lock in CAL_AVG (a slewing window), relocked, and started
the calibration again, without end (60000 cycles, trim back at 64 each time). Fix: the first
CAL_FAST = 128 cycles of CAL_SET at GAIN_ACQ (2 LSB a cycle: 256 LSB), then the gear down, as
after acquisition; the runs above pass with it.

## Bench failures met (not the design)
- The first stand-in count used CAL_WIN 64 with 4 counts a code: 64 codes off, it went below zero
  (128 - 256) and wrapped, so every null below 64 read fast and ended at 127 with cal_fail. The
  bench now counts over 512 (at least 1024 - 508 edges).
- Icarus 13 has no unpacked structs (the cases are parallel arrays) and pads the narrower string
  of a `? :` to the wider one's length ("(  corner table)"): the model picks its label with if/else.

## Open
- A calibration that loses the lock in every trial restarts after each relock without end (as
  the walk did): no bound on calibration attempts.
- The trim's real step and range come from pulse_gen (the model's table, model/ilcm_corner_values.sv,
  holds the 5-bit trim's 0.369 ps until then); the bound above does not depend on them, the slew
  after a 64-code jump does (128 cycles at GAIN_ACQ slew 256 LSB).
