# Loop: the hand-over when the ring's phase lags the code (the sequencer on transistors)

## Seen
- The whole macro with the shipped ilcm_ctrl co-simulated (preset mode, an exact 20 uA ibias,
  DAC_SET 662 near that deck's 16 fref code; a reported deck, not run here): at tt every hand-over
  landed 3 to 7 LSB past the detector's null; tracking at 1/16 LSB a cycle walked 2 LSB in the lock
  detector's first window, whose decisions stayed on one side (slewing), so the sequencer went back
  to acquisition, which landed as far off on the other side: 2 and 3 re-entries in 1250 ns, no lock
  flag, the output phase moving 6.9 and 7.2 % of a period peak to peak.
- This project's benches passed because the transistor loop bench runs the co-simulation top
  ilcm_loop_core, which has no lock detector and no re-entry, and the logic bench runs the product
  around the model, whose phase followed the code within about a cycle.
- Bench loop_seq (benches/loop_seq.py: the loop bench's deck and ibias mirror, ilcm_ctrl whole,
  preset band 26, code 508, trim 16, BIAS_WAIT 10 and 11, SRCH_WIN 8; rows lock_tt_seq_a and
  lock_tt_seq_b), standalone, on the logic of commit 0495bbc, tt: in both runs the frequency search
  read equal counts at 508 and acquisition started at 496, slewed to 529 and loaded 517; tracking
  walked to 515 in the first window, which was slewing; acquisition again from 515 slewed down to
  494 and loaded 506, then 517 and 509: 4 entries into acquisition in 249 cycles, no lock flag
  (locked_seq 0). 72.5 core-minutes a run. The two runs' starts differed by 3.9 ps only (149.35 and
  145.44 ps from the ref pin's edge to the next clk_i edge at acquisition's first edge): a cycle more
  of the bias wait does not move the start phase much.

## Cause
- In acquisition's slew the decisions turn only after the code has passed the null by the slew rate
  times the loop's lag (the synchroniser's 2 cycles, the cycle the code takes to reach the phase,
  and the injection's own lag); the rule loads the code of ACQ_BACK = 4 cycles before the turn,
  right for one lag only. In loop_seq's runs the slew up turned at 529 and loaded 517, and the slew
  down turned at 494 and loaded 506: the lag is longer after a slew down.
- Tracking then starts 1.5 to 9 LSB from the null, and walks 2 LSB a lock-detector window, so the
  first window's decisions are one-sided: slewing, and back to acquisition.
