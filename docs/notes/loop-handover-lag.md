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
3. The same with pair 2 on the second and third turns after pair 1's load (not merged; its patch,
   docs/notes/loop-handover-pairs.patch on commit 0495bbc, is in the history at commit b57a757 and
   left the tree with attempt 4): the first turn after the load only follows pair 1's excursion. In
   the CI-style run of commit f024424 (stopped at 77 minutes) loop_seq phase b locked (flag at cycle
   196, one entry) but the tt loop from its preset and from the early start fell, at pair 2's 3/8
   LSB a cycle, into a limit cycle of 8 cycles (codes 511 to 513) whose halves of 4 one-sided
   decisions never reach ACQ_BLIND = 5: no turn, so no hand-over (a deadlock in acquisition, bounded
   only by ACQ_MAX). A pause with the code held after the load was tried on the model first: with
   0.5 ps of detector noise it slowed pair 2 at the null and was dropped. The logic bench's lag case
   uses beta 0.18 early and 0.4 late (the lags 2.5 and 4.6 cycles behind the code; with the
   synchroniser's 2 about the transistors' 5 and 7).
4. Merged: after the turn's load (ACQ_BACK, as before), a fine stage of fixed length that no
   decision can stall: 16 cycles at GAIN_ACQ >> 2 and 16 at GAIN_ACQ >> 3 (3/4, then 3/8 LSB a
   cycle: 18 LSB of reach) to walk into a limit cycle about the balance, then 32 cycles at 3/8 whose
   codes' mean, rounded, is loaded: the hand-over (rtl/ilcm_handover.sv; ACQ_FINE 3,
   ACQ_FINE_SETTLE 32, ACQ_FINE_GEAR 16, ACQ_FINE_AVG 5). A bang-bang loop's code averages to its
   balance over whole limit cycles, whatever its lag, so the mean does not need the lag that
   attempts 1 to 3 tried to cancel. In TRK the first lock-detector window after a hand-over clears
   the balanced count when it slews but does not go back to acquisition (rtl/ilcm_seq.sv
   trk_first); a slewing window after it still does.
   - Why the first window: on transistors at tt the mean at 3/8 LSB a cycle lies about 1.75 LSB
     below tracking's balance (the fine limit cycle 511 to 513, period 8 cycles, mean 512.25 on the
     loop bench's logic; 509 to 515, period about 22, on the product's; tracking settled at 514 in
     both). The limit cycle spends longer on the side where the injection pulls harder, so its mean
     is not the static balance; the bias shrinks with the gain, and tracking (1/16 LSB a cycle)
     walks it in about one window (2 LSB a window). In the runs below that window was neither
     balanced nor slewing; the rule gives it the margin.
   - Why the first 16 cycles at twice the gain: without them (commit 50bad4f's tree) the turn's code
     lay 3 LSB off at tt but 14 at ff and 22 at ss, and the fine stage was still walking when its
     average began: the ss loop's window moved 2.05 % of a period peak to peak (1.20 % on the logic
     before). With them the ss window moved 1.34 %.

## Views of attempt 4
Transistors, tt, standalone runs (python3 benches/loop.py CORNER [--start NAME]; python3
benches/loop_seq.py tt --phase P):
- Tree of commit 50bad4f (the fine stage without its first 16 cycles at twice the gain, and without
  the first-window rule; no window in these runs slewed, so the rule would not have changed them):
  loop tt locked 1 (phase 0.62 % p-p, spur -41.81 dBc, code 513, model agreement 4.80 %); early
  start locked_early 1 (0.62 %, -41.75 dBc); far start counts 17 edges in the window's last cycle,
  as before (pending lock_tt_far_start); ss every window condition but phase (2.05 %) and
  start_phase_ok (0.19), spur -28.84 dBc; ff every window condition but start_phase_ok (-0.20),
  0.48 %, -47.95 dBc. loop_seq b: locked_seq 1, one entry into acquisition, the lock flag at cycle
  241 (964 ns from the first reference edge), held; the 32 cycles after it: 16 edges each, phase
  0.27 % p-p, code 514, spur -43.83 dBc, power 3.55 mW; start 0.338 of a period late of lock point
  A, which it reached. loop_seq a (its step then 222.9 ps): one entry, the flag at cycle 244, held,
  phase 0.27 %, spur -43.82 dBc, but locked_seq 0 on start_phase_ok: it started 0.41 late of B,
  beyond B's basin, and locked at A, 0.08 of a period from its start. Its step is now 252 ps: 50
  cycles at 252 ps and at 258 ps started 0.286 and 0.266 late of B (203.66 and 198.7 ps from the ref
  pin's edge) and both went to B.
- Tree of commit 1ffd591 (attempt 4 whole): loop tt locked 1 (phase 0.65 % p-p, spur -42.80 dBc,
  code 514, model agreement 2.95 %, start 0.289 late of B); ss every window condition but
  start_phase_ok (0.20): phase 1.34 %, spur -29.26 dBc, code 705; ff every window condition but
  start_phase_ok (-0.20): 0.46 %, -48.49 dBc, code 562 (its step model stopped on its time step, as
  before); early start locked_early 1 (0.65 %, -42.75 dBc); far start 17 edges in the window's last
  cycle, as before (0.09 %, -43.44 dBc, locked at A). loop_seq b: locked_seq 1, the same figures as
  on commit 50bad4f's tree (flag at cycle 241, 0.27 %, -43.83 dBc); loop_seq a at its old step
  (222.9 ps): one entry, the flag at cycle 212 (its first window balanced), held, locked at A,
  start_phase_ok 0 as above. loop_seq a at its new step (252 ps, the tree of commit 31e605b, the same
  logic): locked_seq 1: one entry, the lock flag at cycle 239 (956 ns), held; start 0.287 late of B,
  which it reached (its clk_i edge 131.87 ps after the ref pin's); the 32 cycles after the flag: 16
  edges each, 0.30 % p-p, code 514, spur -43.27 dBc; 102 core-minutes for 272 cycles.
- Model bench (python3 benches/model.py tt and ff, standalone, commit 31e605b's tree): cold start tt
  3.01 us (751 cycles; 743 on the logic before), ff 4.31 us (859 cycles; 711 before). At ff the
  turn's code lay 20 LSB above the balance, beyond the hold range's fast side (8 LSB there), so the
  ring slipped while the fine stage walked back, and the decisions stayed one-sided for all 64
  cycles: the mean landed 4 LSB low, two slewing windows, one re-entry, then lock (898 cycles
  without the stage's first 16 at twice the gain). Bandwidth, phase margin and jitter as before
  (tt 0.824 MHz, 84.5 deg, 1.85 ps; ff 1.016 MHz, 80.2 deg, 2.24 ps).
- Logic bench (model): 19 cases, 0 failures; the lag case handover_lag 0 failures (8 on the logic of
  commit 0495bbc): hand-over codes 516 and 517 against 516.64, one entry into acquisition in each of
  its 4 starts, the flag 177 to 186 cycles after acquisition began. Case handover: the hand-over 78
  to 87 cycles after acquisition began, its code within 0.7 LSB of the settling code.
- Hand-over study (model/tb_loop_model.sv +mode=handover, Kdac 0.372 MHz a code, 720 starts, TRK_MIN
  4): every start settled from 4 cycles before its window, its code within 2 LSB of the balance
  (-0.30 to +0.70 LSB), the settled flag by cycle 91 to 95 at worst over the four views (HV_FLAG_BY
  100: the loop bench's tt budget).
- Cold start on the model (model/run_cold_start.sh, test parameter files): typical 614 cycles (2.47
  us; 551 before), fref 200 MHz 745 (3.74 us; 781), 300 MHz 686 (2.30 us; 627), offset negative 613
  (2.46 us; 548), the lag case 612 (2.46 us; 733). The fine stage adds 64 cycles to the sequencer's
  budget: 1135 at most, 5.7 us at 200 MHz (pending cold-start-worst).
- The logic through the flow (python3 benches/flow.py, one thread, the tree of commit 1ffd591):
  setup slack 0.534 ns slow, 0.692 fast; hold 0.050 and 0.021 ns; no routing violation.

## Cost
A loop_seq run: about 275 reference cycles (30 to acquisition, the hold and slew about 15, the fine
stage 64, the four windows to the flag 130, the 34 after it), about 109 core-minutes at tt beside
six other ngspice runs (about 24 core-seconds a cycle; 17 alone). The two run beside the loop
bench's tt run, which starts them, at CPU priority -5 where the system allows it: they are CI's
longest job. The fine stage adds 64 cycles to each loop bench run: tt 145, ss 160, ff 140, far 164,
early 154 at most (about 59, 51, 85, 63 and 56 core-minutes in the runs above).
