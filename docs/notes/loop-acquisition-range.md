# Acquisition from outside the injection's hold range: the frequency search by counting

## Seen
- Transistors (the loop bench's deck and logic, tt 25 C, band 26, trim 16; the tree of commit
  a4fe952, logic before this note's fix): from code 420, 93 LSB (0.9 % of f) below the 513 that the
  loop holds, the first edge aimed as the tt preset's, 130 cycles (`benches/loop.py tt --start far`
  with the variant then at 420, run folder tt_far): the ring slipped the whole run, the hand-over
  turned at about cycle 89 and tracking held 441, 72 LSB below lock. locked 0 (counts_ok 0, phase_ok
  0, settled_before_window 0), phase 94.6 % of a period p-p, spur -17.8 dBc, 46.2 core-minutes.
- Model (logic bench, benches/logic.sv, the same logic around the macro's model with the ring's
  pull bounded, model/ilcm_ring_model.sv): case acq_range, 27 cold starts over fref 200, 250 and
  300 MHz, three bounds and three start phases: all 9 at 300 MHz raised the lock flag on a ring
  that went on slipping (2051 to 2059 clk_i edges in 128 cycles where 2048 is locked, the delay to
  clk_i moving 183 to 206 ps p-p). Case acq_preset_far (presets 1.5 % below 16 fref, a hold range
  of 0.25 %): no lock flag in 1250 cycles.

## Cause
- The fine search left the code at the middle of a 256-code interval, up to 128 LSB plus one count
  in 128 (about 1.2 % at tt) from the code of 16 fref. The injected ring holds far less than that.
- The hold range at tt, measured on the loop bench's deck without the logic, the DAC tied, 24
  reference cycles from the steady start (build/sweep_inj, docs/notes/loop-deck-drift.py;
  codes about 0.0096 % of f each, 16 fref at 517.65): held at 473 to 533, the delay settled and
  the detector reading late below the balance and early above it (both lock points, half a
  period apart, held at 473, 513, 523 and 533); slipping at 453 and 463 (0.52 % and 0.62 % slow)
  and at 543 to 573 (0.24 % fast and more). So about 0.5 % slow to 0.2 % fast: the early side
  pulls far less at large errors (the model bench's hold runs below).
- A slipping ring sweeps the detector through its nulls; its decisions then carry a weak and
  irregular sign of the frequency error (read late in about 75 % of cycles just below the range,
  early in about 75 % just above it, hardly at all at 0.9 %), so the acquisition's slew and turn act
  on chance runs of one-sided decisions.
- The lock detector's slip test saw a slip only once the rising-edge count since the windows began
  reached 2 (16 to 24 output periods), and the flag needed 2 windows (64 cycles): a ring slipping a
  period in 13 cycles passed.
- The model's pull was linear over the whole cycle, so it held any offset and the logic bench never
  met the fault.

## Fix (rtl/ilcm_seq.sv, rtl/ilcm_lock_det.sv, rtl/ilcm_edge_count.sv, rtl/ilcm_pkg.sv)
- FREQ, a frequency search by counting between the searches (or the presets) and acquisition,
  injection off. A trial counts div8 over W cycles; the count is within +/-1 edge of the true one,
  so above 2W the ring is surely fast, below it surely slow, and equal within 1/(2W). Sure counts
  close a bracket (bisection; from presets a gallop of 8, 16, 32 ... codes first); an equal count
  goes on counting at the same code to twice the window, 32 to 128 cycles; an equal count at 128
  ends it: the free ring within 1/256 of 16 fref, 0.39 %. A bracket closed on both sides and at
  most 32 codes wide ends it at its middle (within 16 codes, about 0.16 %); one that closes to a
  code ends it there, or at a DAC end in FAIL, cause 1. Acquisition then starts 12 codes lower
  (FREQ_SHIFT): the hold range lies below 16 fref (below).
- Why counting and not a step from the count: the DAC's gain in fractions of f a code differs by
  two between the model's test files (0.005 %) and the transistors (0.0096 to 0.0102 %), so a step
  from a fixed gain lands up to half the error away. Why 128 and not 256 cycles: a sizing script
  (bisection, windows lengthened on an equal count, 20000 targets across the DAC, gains 0.005 to
  0.012 %) gave 316 cycles on average, 617 at the 99th percentile and 848 at most for 1/256; for a
  window of 256 the average rose to about 950, beyond the 5 us of the cold start at 200 MHz. The
  end on a bracket of 32 codes (gains 0.009 to 0.012 %, the transistors'): 310 on average, 510 at
  the 99th percentile, 607 at most, the error's 99th percentile unchanged at 0.34 %.
- Reset values: SRCH_WIN 64 to 32 (the band search 6 x 37 cycles; bands overlap by far more than
  its 1.6 %), FINE_BITS 2 to 0 (FREQ finds the code; the self-test still runs the fine search).
- The lock detector counts div8's rising and falling edges (count_h, a second Gray counter on the
  falling edge): a slip of 8 to 12 output periods trips the slip test (16 to 24 before), and the
  flag needs LK_GOOD = 3 windows (96 cycles): a ring slipping a period in 8 cycles or faster
  cannot raise it. With 4 windows the model bench's cold start at ff took 5.3 us.
- The model's pull is bounded on each side (pull_max_early_ui, pull_max_late_ui); the model bench
  measures them from two injected runs whose first pulse meets an error of +0.2 and -0.15 of a
  period (benches/blockmeas.py hold_range). At tt (the model bench run on this tree): late 0.0744
  of a period (0.465 % slow), early 0.0222 (0.139 % fast), 3.5 core-minutes. The transistor deck
  above held 0.43 % slow and slipped at 0.52 %, held 0.15 % fast and slipped at 0.24 %: the model's
  bounds lie inside both brackets, a little pessimistic. No sign-off row compares the two yet
  (pending model-hold-range).

## After the fix
- Logic bench: 18 cases, 0 failures (acq_range 108 checks, acq_preset_far 5; acq_range with the
  bounds early / late 0.024 / 0.075 of the model bench's tt run among its three); the logic before
  the fix fails 19 of those checks. Logic checks (tests/rtl/run.sh): 2822 pass.
- Cold start on the model with the test files: 2.68 us at 250 MHz, 3.42 at 200 and 2.08 at 300
  (2.85, 3.51 and 2.70 before). With the model bench's parameter files of this tree's runs (tt,
  ff, the tail DAC before its steering switches): tt 2.85 us, ff 4.80 us (958 cycles, of which
  FREQ about 400: its bracket closed at 545 to 576; the acquisition at ff, whose hold range is 0.29 % slow
  to 0.08 % fast, took two turns).
- Transistors, tt, the start that FREQ leaves at worst below lock (code 477, 40 LSB below 16 fref,
  `--start far`): held from 477, slewed up and settled at lock point A; with the tail DAC before
  its steering switches its window then met the DAC's carry kick at 511 -> 512 (locked 0), with
  them it held (docs/notes/loop-start-phase.md).
- The model bench at ff (this tree's logic, the DAC before its steering switches): the bounds 0.0127
  early, 0.0465 late: 0.079 % fast to 0.291 % slow, a narrower range than tt's.

## Cost
The loop_far bench at tt: one transistor run of up to 100 cycles, about 30 to 35 core-minutes
beside a whole sign-off run. The model bench's hold runs: about 3.5 core-minutes a corner.

## Not done
- FREQ's worst case (607 cycles) makes the cold start's worst about 5.4 us at 200 MHz, beyond the
  specification's 5 us (the model bench's runs meet it); pending cold-start-worst.
- An equal count at 128 cycles leaves up to 0.39 % either way, beyond the hold range's fast side at
  tt (0.15 %) and both sides at ff. From 40 LSB above 16 fref at tt (code 558, `--start far_high`,
  the hand-over of this tree, the DAC before its steering switches, 130 cycles, 31.4 core-minutes)
  the ring slipped throughout: the acquisition's reload and turn acted on the slipping ring's runs
  of decisions (read early in most cycles) and tracking held 551 to 552: locked 0, phase 93.5 % p-p,
  spur -25.7 dBc. Not rerun with FREQ_SHIFT, which moves such a start 12 codes lower; pending
  acq-fast-side.
