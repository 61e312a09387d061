# Logic bench: model-level self-test cases of the monitor (monitor_tol, duty_each, ref_lost)

Three cases of the logic bench (benches/logic.sv, run by `python3 benches/logic.py`) test the
self-test monitor that the block specification describes in its logic section: div8 counted over
1024 reference cycles, a frequency error flag, and duty flags outside 45 to 55 %. They also cover
what the logic does when the reference is lost. Every figure here comes from the model
(model/ilcm_analog_model.sv around rtl/ilcm_ctrl.sv, Verilator 5.046) with the hand-made test
parameters in tests/cases/model_params_typ.txt (250 MHz). None of it comes from the transistors.

- **monitor_tol**: the ring is held by overrides (sequencer stopped, injection off, CTRL.mon_all)
  at the DAC codes whose count, f_ring / 8 x 1024 / fref, is half a count inside MON_TOL and one
  and a half counts outside it, for both signs. This is done at the reset value 3 and again at a
  written 10. A window holds floor or ceil of that count, so every point's verdict is
  unambiguous, and the case checks that too. In every window MON_COUNT was floor or ceil of the
  count (2050 and 2051 for 2050.49, 2045 and 2046 for 2045.48, and so on), MON_ERR equalled
  MON_COUNT - 2048, st_fail stayed low inside and rose after the first window outside. Counts
  exactly at the tolerance (MON_ERR +-3 and +-10) read inside, and +-4 and +-11 read beyond, which
  matches docs/registers.md ("beyond which st_fail is set").
- **duty_each**: in lock, the bench sets each output's duty at run time. It writes the duty
  detector model's duty_pct[i] (what duty_pct_i in the parameter file loads) and, for clk_i, also
  the ring model's waveform duty. The detector model compares strictly against 55 and 45 %, with
  no hysteresis, offset or lag, so 55.5 / 44.5 % are beyond and 54 / 46 % inside without
  ambiguity. For each of the four outputs, 55.5 % set that output's dcd_hi bit alone in MON_DUTY
  and st_fail, and 44.5 % set its dcd_lo bit alone. Both stayed sticky after the duty came back
  and cleared on a write of STATUS.st_fail. 54 and 46 % flagged nothing over 64 cycles, and the
  lock flag held throughout.
- **ref_lost**: the reference rests low for 2 us. The bench does this through the reference
  source's own set_fref(): a period of 4 us is set in the middle of a high half and put back
  after the falling edge. The stop is run twice: with CTRL.mon_all, then with the product's
  setting (judge = lock). Each time:
  - lol rose 7 and 27 reference cycles after the reference returned (the limit is two
    lock-detector windows plus 8);
  - the loop relocked from the present code without a band search (band 24 both times), lol
    went low again and lol_seen held;
  - the monitor's window over the stop counted 3046 and 3047, against 2048 + f_ring / 8 x 1998 ns
    = 3046.2.
  With mon_all that window set st_fail. With judge = lock it did not: by the RTL's rule, a window
  counts only if judge was high all through it, and the lock flag dropped inside this one.
  The reference was then moved to 150 MHz (2.4 GHz, below every band). lol rose, and the relock's
  band search ended in FAIL with cause 1 (ring off, st_fail set under mon_all). FAIL then held
  for 1000 cycles after the reference returned to 250 MHz. CTRL.restart brought the lock flag
  back, and a whole window in lock then gave 2048 with no st_fail.

Found: the three cases pass, and no check points at the RTL or the model being wrong. Two
properties of the RTL's design are worth knowing (they are design properties, not failures of a
check):

- While the reference is stopped, nothing in the logic can move, because every flop runs on
  clk_ref. The lock flag stayed high through the stop, while the ring ran free at the held code
  (3.99694 GHz, 0.08 % below 16 fref in this model). Only when the edges came back did lol rise.
- In the product's setting (CTRL.mon_all low), the monitor does not report a loss of the
  reference; lol does. After the search fails with the reference away, FAIL needs CTRL.restart
  even once the reference is back.

To check that the cases catch faults, three changes were made to a copy of rtl/ under
build/logic_mut/ (not in the repository) and run: a monitor comparison of >= instead of >, the
duty flags swapped, and lose_lock leaving lol low. The cases then failed 4, 16 and 3 checks.

Cost, one core (taskset -c 0): the whole bench (13 cases, the Verilator build included) took 65 s
of wall time. The build is about 60 s of that. The three new cases run for 0.7 s (monitor_tol),
0.05 s (duty_each) and 0.45 s (ref_lost).
