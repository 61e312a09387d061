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
- Why the lag differs by direction: after a slew up the phase crosses the null from the late side,
  after a slew down from the early side, where the injection pulls less (the hold range's fast side
  is 0.14 % of f at tt against 0.47 % slow). On the loop bench's deck (attempt 1 below) the slew up
  from 496 turned at 529 and the slew down at 493, 15 and 21 LSB past the code where every later
  run settled (514): 5 and 7 cycles at 3 LSB a cycle.

## Attempts
1. The mean of one pair of turns (the first turn's code kept, the slew going on to the turn back,
   the mean of the two codes loaded), TRK_MIN 10. Model: within 2 LSB in every start of the
   hand-over study and of the logic bench's lag case with beta 0.3 both ways (the study needed
   TRK_MIN 8: with 6, 36 of 180 starts a view at beta 0.3 were unsettled 4 cycles before the
   window). Transistors (python3 benches/loop.py tt, standalone, stopped at cycle 30): turns at 529
   and 493, load 511 (the integrator at 511.5), 2.5 LSB below 514: the mean carries the slew rate
   times half the lags' difference, and tracking would walk it for more than a window. Not kept.
2. Two pairs of turns: the first pair at GAIN_ACQ (3 LSB a cycle), its mean loaded; the second at
   GAIN_ACQ >> ACQ_FINE (3/8 LSB a cycle, never below GAIN_TRK) on the first two turns after that
   load, its mean loaded and handed over. The second pair's error and its excursion from the null
   are 8 times smaller, so the phase settles within TRK_MIN 6. On transistors (loop_seq, aimed
   starts, standalone): from 0.28 late of lock point A, locked_seq 1 (below); from 0.28 late of B
   the pull-in read early for 7 cycles after the hold, so pair 1 turned at 475 and 529 and loaded
   502, 12 LSB below; the decisions still followed that excursion for 7 cycles after the load, and
   that first turn (at 500) was taken as pair 2's: pair 2 ended at 516 and loaded 508, 6 LSB low,
   and the first tracking windows slewed: a re-entry. Not kept.
3. The same with pair 2 on the second and third turns after pair 1's load (not merged: the
   candidate is docs/notes/loop-handover-pairs.patch, on commit 0495bbc): the first turn after the
   load only follows pair 1's excursion. In the CI-style run of commit f024424 (stopped at 77
   minutes, see Cost) loop_seq phase b locked (flag at cycle 196, one entry) but the tt loop from
   its preset and from the early start fell, at pair 2's 3/8 LSB a cycle, into a limit cycle of 8
   cycles (codes 511 to 513) whose halves of 4 one-sided decisions never reach ACQ_BLIND = 5: no
   turn, so no hand-over (a deadlock in acquisition, bounded only by ACQ_MAX). Next: the fine pair's
   turns at fewer one-sided decisions, or its gain high enough that a half-cycle outlasts ACQ_BLIND. A pause with the code held
   after the load was tried on the model first: with 0.5 ps of detector noise it slowed pair 2 at
   the null (the hand-over study's worst settled flag 115 cycles, two starts with none) and was
   dropped. The logic bench's lag case uses beta 0.18 early and 0.4 late (the lags 2.5 and 4.6
   cycles behind the code; with the synchroniser's 2 about the transistors' 5 and 7).

## Views of the candidates
The logic in the tree is still the one before these attempts (ACQ_BACK); none was merged. Figures
marked (attempt 2) come from runs with attempt 2's rule (pair 2 on the first two turns after pair
1's load); the rest of this section is attempt 3's, the candidate patch's.
- Transistors, loop_seq at the fault runs' starts (attempt 2; tt, standalone, the phases BIAS_WAIT
  10 and 11 of the commit before): acquisition from 496, pair 1 at 529 and 493 (load 511), pair 2
  at 516 and 511 (load 513, the integrator at 513.5); tracking reached 514, one entry into acquisition,
  the lock flag at cycle 204 and 205 (816 and 820 ns from the first reference edge), held; the 32
  cycles after it: 16 edges each, phase 0.30 % p-p, code 514, spur -43.07 dBc, power 3.55 mW.
  locked_seq 0 in both, on start_phase_ok alone: those starts lay 0.07 and 0.05 of a period from
  lock point B (the bench's phases were not yet aimed). About 70 core-minutes each.
- Transistors, loop_seq at its aimed phases (a reference step in the bias wait: a 0.28 late of B,
  b 0.28 late of A; attempt 2, standalone): b locked_seq 1: one entry, the flag at
  cycle 204 (816 ns), held, start 0.287 of a period late of A, 16 edges a cycle, phase 0.27 % p-p,
  code 514, A's clk_i edge 3.3 ps after the ref pin's, spur -43.85 dBc; a re-entered acquisition
  (attempt 2's miss).
- Transistors, the loop bench (attempt 2; standalone, ilcm_loop_core with that hand-over): tt locked 1 (phase 0.65 % p-p, spur -42.80 dBc, code 514, settled at cycle 52 of 60);
  tt early start locked_early 1 (pull-in 1111, 0.65 %, -42.75 dBc); ff every window condition but
  start_phase_ok (-0.20 of a period), spur -55.56 dBc, 114 cycles of 126 (its step model's free run
  stopped on its time step, as before); ss every window condition but start_phase_ok (0.19 of a
  period), phase 0.96 % p-p, spur -28.78 dBc (settled flag at cycle 97);
  tt far start (code 477) locked at lock point A, its clk_i edge 3.2 ps after the ref pin's, one
  cycle of 17 edges and not settled 4 cycles before its window (locked 0, as before: pending
  lock_tt_far_start), spur -43.80 dBc. The 17 edges are the window's last cycle, the one that ends
  at the reference's step edge: 25 ps longer, it takes in the clk_i edge that A places 3.2 ps after
  the ref pin's (lock point B's edge, 132 ps after it, stays inside); the loop bench's window ends at
  the step edge (benches/measure.py measure_loop), not changed here (pending lock_tt_far_start's next step).
- Logic bench (model): case handover_lag 0 failures; on the logic before this fix (tree of commit
  0495bbc) 8 failures: hand-over codes 519 against 516.64, two entries into acquisition in each of
  its 4 starts (with beta 0.3 both ways: 11 failures, 4 to 10 entries). Case handover (typical
  parameters): the hand-over within 2 LSB (was 6), at most 120 cycles after acquisition began (was
  40; 100 at worst).
- Cold start on the model (model/run_cold_start.sh, test parameter files): typical 666 cycles
  (2.67 us; 551 before), fref 200 MHz 713 (3.58 us; 781), 300 MHz 704 (2.36 us; 627), offset
  negative 577 (2.32 us; 548), the lag case 585 (2.35 us; 733). The model bench at tt (python3
  benches/model.py tt, standalone, attempt 2's rule): cold start 3.21 us (2.98 in CI 5c3f428),
  bandwidth 0.824 MHz, phase margin 84.5 deg, jitter 1.85 ps, as before.
- Hand-over study (model/tb_loop_model.sv +mode=handover, Kdac 0.372 MHz a code, 720 starts, TRK_MIN
  6): noiseless, every window's code within 2 LSB of the balance (14 to 36 starts a view more than
  2 LSB off before) and every start settled from 4 cycles before its window, the settled flag by
  cycle 75 and 78 at worst (27 to 31 before); with 0.5 ps of detector noise by cycle 124, and 2 and
  3 starts of 180 whose flag came too late for the study's run to judge their window. The loop
  bench's max_cycles: tt 136, ss 165, ff 136, far 155, early 145.

## Cost
A loop_seq run: about 225 to 255 reference cycles (the bias wait of 8 with the register script
written inside it, the frequency search's windows 4 to 16: about 30 cycles to acquisition), 65 to
75 core-minutes at tt; with the bias wait of 10 after a stop-and-start script and windows of 8 to
32 it took 55 cycles to acquisition (the fault runs: 72.5 core-minutes for 250 cycles). The two
run beside the loop bench's tt run, which starts them (the sign-off starts the runs in the order of
the rows, and the project's own rows come last), at CPU priority -5 where the system allows it,
its own transient at +5: they are CI's longest job. A CI-style run of the tree before these cuts,
with both at the same priority as the other jobs, was stopped 43 minutes in with the runs at cycle
87 of about 280 (34 core-seconds a cycle on the loaded machine): it would have passed 120 minutes.
The second pair of turns adds about 50 reference cycles to each loop bench run (about 14
core-minutes at tt).
