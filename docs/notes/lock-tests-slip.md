# Lock tests that see a slip (benches/measure.py, rtl/ilcm_lock_det.sv)

## Seen
- benches/measure.py settle_index took the phase modulo one output period and counted no edges: a
  whole period slipped before the lock window, inside the window's phase margin, passed
  `settled_before_window`.
- lock_verdict's start_phase_ok took the first reference edge's delay modulo one period about the
  window's median delay: a run that slipped a whole period on the way, or that settled at the
  ring's other lock point (half a period from the one it started near), was judged by the
  wrapped difference, not by its distance from the lock point it reached.
- unwrap_delays unwrapped about the median of the raw delays: with as many delays just after a
  clk_i edge as just before it, that median falls half a period away and nothing is unwrapped
  (0.3 and 249.6 ps read 249.3 ps of movement for 0.7). tests/test_measure.py's
  test_lock_window_delay_wrap_is_not_movement did not test a wrap: its delays all read 242.5 ps.
  No test read the delays that unwrap_delays returns.
- rtl/ilcm_lock_det.sv passed a slipping ring (docs/notes/model-agreement.md, "The model's loop
  held its lock flag while the ring slipped"): the decisions of a slowly slipping ring look
  balanced, and a slip of one output period moves a window's div8 count by 1/8 edge, inside its
  +/-1.

## Fix
- settle_index(phase_ui, codes, final_code, counts, ...): counts[k] is the clk_i edge count of
  cycle k; a cycle without n_ratio (16) edges is not settled. Missing counts, counts that are not
  whole, or fewer counts than the cycles judged, fail (MeasureError).
- output_phase_unwrapped: the output's lateness at each reference edge, followed from the first
  edge: the delay to the next clk_i edge over T_out, less the edges counted beyond 16 a cycle so
  far. lock_verdict's start_phase_ui is that trace at edge 0 less its median over the window's
  edges (the lock point reached), signed (positive: the start was late); start_phase_ok needs
  |start_phase_ui| >= 0.25.
- unwrap_delays centres on the circular mean of the delays, adds whole periods only (so the values
  stay exact), and shifts by whole periods so that the median lies in [0, T_out); it returns the
  median of the unwrapped delays.
- ilcm_lock_det: the count summed over the windows since run rose, less 2 x LK_WIN a window
  (n_acc, 3 bits, held to +/-2). The sum telescopes to the div8 count since run rose against its
  target: a locked ring holds it within +/-1 (where the samples fall on div8 edges), and a slip
  of 8 to 16 output periods takes it to 2, at which the window is slewing and not balanced. All in
  clk_ref; no port changed. The sum clears when run rises, so the calibration's count (run low,
  injection off) starts it again. Yosys (read_slang, generic `synth`, no Liberty): 198 cells
  before, 313 after; the stock flow was not run on it.

## What each test catches (counts of this branch)
- tests/test_measure.py (102 tests, 69 before): settle_index with a clean settling (known answer
  2), a slip of 15 or 17 edges with the phase and code inside their margins (both signs, two slips
  in both orders: settled after the later), missing or garbled counts; lock_verdict with a whole
  period slipped 19, 23, 24 or 26 cycles in (window from 28: settled only when at most 24, either
  sign) and the start read 0.3 - sign UI from the lock point reached; starts 0.3 UI late and
  early, 0.2 UI late and early (fail), 0.3 UI late of one lock point settling at the other (0.2
  away: fail), 0.3 early of it (0.8 away: pass; the wrapped reading would be 0.2), 0.55 UI (not
  wrapped to -0.45) and 0.9 UI (through a wrap of the delay); output_phase_unwrapped through a
  delay wrap and slips of +1 and -2 periods; unwrap_delays without a wrap, with a wrap at 0 and
  at T_out (both orders, every returned delay and the median), as many delays each side of the
  edge, and bad inputs.
- tests/rtl/tb_ilcm_lock_det.sv (21 checks, Icarus and Verilator, in tests/rtl/run.sh): a locked
  count, and one whose samples fall on div8 edges (63 to 65 a window): every window balanced; a
  slip of 1/8 output period a cycle, either sign: windows 1 to 3 balanced, window 4 slewing; 1/32
  a cycle: window 12 slewing; the sum cleared when run rises; a window's own count, decisions and
  clamp still act. The unchanged detector fails 4 of its checks.
- benches/logic.sv case_slip (slip_drop, slip_hold; tests/cases/model_params_slip.txt, the
  typical file with bb_offset_ps 0 so that the settling code does not move when the bench weakens
  beta to 0.05): slip_drop adds 12.5 MHz to the free ring, which slips 12.4 periods over 9 windows
  that each pass their own checks, and lol comes at the 9th; with the unchanged detector the ring
  slipped 39.3 periods over 32 windows, all balanced, and no lol (the case fails). slip_hold: lock
  held 4096 cycles, the ring's phase within 0.01 period, every window's sum 0.
- tests/rtl/slips.py: 9 new slips, each caught: settle_counts_ignored, start_phase_wrapped,
  start_phase_no_counts, unwrap_centre_half_period, unwrap_sign, unwrap_median_raw,
  unwrap_median_not_shifted (pytest), lock_slip_threshold_3, lock_slip_sum_kept (rtl).
- tests/test_logic_benches.py: every case that benches/logic.py lists is dispatched by
  benches/logic.sv; the converse is a strict xfail, a listed miss, until benches/logic.py lists
  slip_drop and slip_hold (both model_params_slip.txt; this branch does not edit that file).

## Runs (this branch, from commit 69739f8 to the commit of this note)
- `python3 -m pytest -q tests` (what `make unit` runs): 844 passed, 1 xfailed (the listed miss
  above), 95 s on a shared machine; 810 passed before this branch.
- `RTL_JOBS=1 bash tests/rtl/run.sh`: 372 passed, 0 failed.
- The logic bench, benches/logic.py's own build and cases with slip_drop and slip_hold added to
  its list (a scratch wrapper, Verilator built with one job): failures 0, cases 15 (13 listed and
  the 2 new ones); `bash benches/reset.sh`: unknown_outputs 0.
- `bash model/run_cold_start.sh tests/cases/model_params_typ.txt`: 748 cycles, 3.0020 us, as in
  docs/notes/logic-acq-exit.md (the slip check did not move the lock flag).
- `python3 tests/rtl/slips.py` on the 9 new slips and the 5 that touch benches/measure.py: 14
  caught, 0 missed.

## Not run
- No ngspice run: measure_loop's new start figure and settle stretch were not recomputed on a
  transistor loop waveform; the self-test bench (benches/selftest.py, transistors and logic) was
  not run with the new detector.
- The stock OpenROAD flow (timing, area) on the changed ilcm_lock_det; the whole `make slips`;
  `signoff run`.

## The slip test on half-edges (docs/notes/loop-acquisition-range.md)
- Seen: a ring slipping an output period every 13 reference cycles raised the lock flag (the
  sum's 2 edges are 16 to 24 periods, the flag's 2 windows 64 cycles), on the model with the
  injection's hold range and as reported for the logic around a behavioural macro.
- Fix: ilcm_edge_count counts div8's falling edges too (a second Gray counter and synchroniser);
  ilcm_lock_det judges count_h, the sum of both, against 4 a cycle: each window within +/-1 of
  128 and the sum since run rose under 2 half-edges (8 to 12 output periods); the flag takes
  LK_GOOD = 3 windows (96 cycles). tb_ilcm_lock_det's known answers on half-edges: the slip of 1/8
  period a cycle is slewing at window 2 (4 before), that of 1/32 at window 8 (12 before).
