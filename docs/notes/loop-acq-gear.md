# Loop: the acquisition gain and the gear sized on the model (a proposal, not in the tree)

Proposed (rtl/ilcm_pkg.sv, the product's reset values, which the loop bench's logic and the
product's sequencer both take): R_GAIN_ACQ 2048 -> 1024 (2 -> 1 LSB a reference cycle) and
GEAR_STEP 4 -> 2 (reference cycles a halving of the gain on the way down to R_GAIN_TRK). The
acquisition's end (ilcm_acq_bal: 3 sign changes among the last 20 decisions) and the tracking gain
R_GAIN_TRK = 64 unchanged. The gear would take 4 halvings x 2 = 8 cycles (5 x 4 = 20 now). It was
committed (commit ced290f) and taken back (commit a7cd387): the one transistor run made with it
did not lock by the whole criterion for another reason (below), and no run with it was
confirmed. The tree keeps 2048 and 4.

Why: a transistor loop run is at least the acquisition's 20 decisions, the gear, the settled flag,
the 32-cycle window and the step's response; with the transistor deck at 30 to 67 core-seconds a
reference cycle, the gear's 20 cycles were a sixth of the run. A shorter gear from the old
acquisition gain leaves the code off its null, which the tracking gain (1/16 LSB a cycle) walks back
only over a hundred cycles or more; from half the acquisition gain the dither is smaller and the gear
can be short.

## The model runs that sized it
`Vtb_model +params=P +mode=step +step_ps=25 +band=26 +dac=D +trim=13 +acq_trace` (model/tb_model.sv's
step mode, built by model/build_model.sh from scratch copies of rtl/ and model/ that change only the
two values; model, not transistors). P: a parameter file typed in from the tt block figures of
docs/notes/model-agreement.md (beta_early 0.228, beta_late 0.781, detector offset 0.84 ps at trim 13,
Kdac 0.383 MHz/LSB; the band's absolute frequency a guess, so the model holds code 443 to 444, not the
transistors' 514). Presets 437, 439, 447 and 449 (4 to 7 LSB either side of the model's held code).
Cycles counted from the sequencer's entry into ACQ; "settled": the last cycle from which the code
stays within +-2 LSB and the phase within 2 % of an output period of where the loop holds them 200 to
400 cycles into TRK (the lock window's tolerances); the same figures at all four presets:

| R_GAIN_ACQ, GEAR_STEP | ACQ | gear | tracking gain from | settled from |
|---|---|---|---|---|
| 2048, 4 (before) | 21 | 20 | 41 | 27 |
| 2048, 3 | 21 | 15 | 36 | 79 |
| 2048, 2 | 21 | 10 | 31 | 136 to 139 |
| 2048, 1 | 21 | 5 | 26 | 135 to 426 |
| 1024, 4 | 21 | 16 | 37 | 20 |
| 1024, 2 (now) | 21 | 8 | 29 | 20 |

With 2048 any gear shorter than 4 cycles a step leaves the code 2 LSB or more off the held code at
the tracking gain, which then walks it back over 100 to 400 cycles; with 1024 the code is within
tolerance by the end of the 21 acquisition cycles and the gear only has to keep it there.

## What it moves: the cold start (model)
`Vtb_model +params=tests/cases/FILE +mode=cold` on the logic bench's parameter files (model; cycles to
the lock flag and lock_time_us), before -> now:

| file | fref | before | now |
|---|---|---|---|
| model_params_fref200.txt | 200 MHz | 715, 3.5875 us | 765, 3.8375 us |
| model_params_typ.txt | 250 MHz | 748, 3.0020 us | 793, 3.1820 us |
| model_params_fref300.txt | 300 MHz | 787, 2.6317 us | 901, 3.0117 us |
| model_params_offset_neg.txt | 250 MHz | 716, 2.8740 us | 751, 3.0140 us |

The slew from the code left by the band search is twice as long at half the gain (45 to 114 cycles
more); every cold start stays within the specification's 5 us, the longest 3.84 us at 200 MHz. The
model bench's own cold_start figures (its block measurements at each corner) were not rerun; they
would move the same way (the README's 2.73 us at tt and 3.41 us at ff are with 2048 and 4).
`bash tests/rtl/run.sh` (282 passed, 0 failed) and `python3 benches/logic.py` (13 cases, 0 failures)
passed with the proposed values.

## On transistors
One tt run with these values and a start 8 LSB and 0.40 of a period from lock (docs/notes/loop-cost.md,
"A shorter run tried"): the acquisition ended at its 20-decision minimum with the code within 2 LSB
of the held 514 from cycle 22, the tracking gain from about cycle 30, as on the model; it missed the
lock on the phase, whose slow recovery on the injection's weak side outlasted a settled flag of 2
cycles (a bench setting, not these gains). To confirm: the same run with the flag after 8 cycles.
