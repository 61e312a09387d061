# End of acquisition: the sequencer on the loop bench's rule, and where the rule does not fire

## What changed
ilcm_seq's ACQ state ends on ilcm_acq_bal's bal (ACQ_TOGGLES = 3 sign changes of the synchronised
decision among the last ACQ_HIST = 12 decisions taken in ACQ; the history is cleared outside ACQ),
the rule that the transistor loop bench's logic (ilcm_loop_core) uses; before, ACQ ended on the
first balanced 32-cycle lock-detector window. The bound is counted in reference cycles: ACQ_MAX x
LK_WIN = 512 cycles in ACQ since the acquisition began (a return from TRK goes on counting), the
same length as the 16 windows before. A clamp (sat_lo / sat_hi) in any ACQ cycle ends it (before:
a clamp seen on a window's last cycle): FAIL with cause 2 after a search or from presets, the band
search after a relock. The lock detector is idle in ACQ and starts with GEAR, so the lock flag is
judged on the same windows as before (the first holds GEAR's 20 cycles), two cycles later.

## Cold start on the model
`bash model/run_cold_start.sh tests/cases/FILE` (model, Verilator 5.046), cycles to the lock flag,
the rule before and now (ACQ cycles in brackets, from the `+trace` lines of the same binary):
| file | fref | before | now |
|---|---|---|---|
| model_params_fref200.txt | 200 MHz | 723 (66), 3.6275 us | 715 (56), 3.5875 us |
| model_params_typ.txt (the logic bench's) | 250 MHz | 755 (98), 3.0300 us | 764 (105), 3.0660 us |
| model_params_fref300.txt | 300 MHz | 851 (162), 2.8450 us | 787 (128), 2.6317 us |
| model_params_offset_neg.txt | 250 MHz | 755 (66), 3.0300 us | 716 (57), 2.8740 us |
Three are shorter; the logic bench's file is 9 cycles longer.

## Failure met: on the model, acquisition ends only on the detector's noise
Seen: variants of the test files (build/var/, not kept: beta_early = beta_late = 0.2 to 1.0,
bb_sigma_ps 0 to 3, fref 200, 250, 300 MHz) under the logic with the rule: with bb_sigma_ps = 0 no
cold start with beta 0.5 to 1.0 (9 of 9) reaches the lock flag in 4000 cycles; each ends in FAIL,
cause 2, 512 cycles after entering ACQ (typ at beta 0.5: ACQ at 2401 ns, FAIL at 4449 ns). The rule
before locked all 9 in 755 to 851 cycles.
Cause: the acquisition's limit cycle in the model is slower than the rule needs. Noiseless at
beta 1.0 (typ) the code runs 492 to 506 and back, a sign change every 7 cycles (period 14): a loop
delay of about 3.5 cycles (two synchroniser flops, the accumulator, and the detector reading the
phase that the last cycle's frequency made), and the half period of a bang-bang integrator with
that delay is twice it. With beta 0.5 the ring's phase follows the code later still: a change
every 8 to 9 cycles. Twelve decisions then hold at most 2 changes; 3 need changes at most about 5
cycles apart. ilcm_acq_bal's header expects a limit cycle of 8 to 10 cycles (the transistor
bench's); the model's is 14 to 18. With 1 ps of noise the third change comes when the noise flips
a decision near a crossing, which is what the test files' figures above are.

Cold starts on those variants with scratch copies of the logic that change only ilcm_pkg's two
values (model; first figure: runs with no lock flag in 4000 cycles of the runs in the cell; then the
range of the cycles to the lock flag of the others; beta "weak" = 0.2 and 0.3, 6 runs a cell,
"strong" = 0.5, 0.7, 1.0, 9 runs a cell):
| bb_sigma_ps, beta | window (before) | 12, 3 (now) | 16, 3 | 20, 3 | 24, 3 | 12, 2 |
|---|---|---|---|---|---|---|
| 0, weak | 1/6, 691-1107 | 5/6, 672 | 5/6, 676 | 5/6, 680 | 3/6, 684-882 | 5/6, 672 |
| 0, strong | 0/9, 755-851 | 9/9 | 5/9, 733-806 | 0/9, 731-835 | 0/9, 731-835 | 0/9, 722-828 |
| 0.3, weak | 0/6, 691-3251 | 5/6, 672 | 5/6, 676 | 5/6, 680 | 2/6, 684-859 | 2/6, 672-983 |
| 0.3, strong | 0/9, 755-883 | 3/9, 849-1144 | 2/9, 731-934 | 0/9, 729-806 | 0/9, 729-806 | 0/9, 721-828 |
| 1, weak | 0/6, 691-819 | 1/6, 672-964 | 1/6, 676-1060 | 1/6, 680-873 | 0/6, 684-1095 | 1/6, 672-1008 |
| 1, strong | 0/9, 723-883 | 0/9, 715-813 | 0/9, 715-813 | 0/9, 715-809 | 0/9, 715-809 | 0/9, 714-883 |
| 3, weak | 0/6, 691-979 | 0/6, 672-958 | 0/6, 676-879 | 0/6, 680-879 | 0/6, 684-879 | 0/6, 672-889 |
| 3, strong | 0/9, 723-979 | 0/9, 716-793 | 0/9, 716-793 | 0/9, 716-793 | 0/9, 716-793 | 0/9, 710-872 |

Fix: not applied here. ACQ_HIST and ACQ_TOGGLES are shared with the transistor bench's logic, and
a change must be judged there too. What the model says: 3 changes among the last 20 (or 24)
decisions end acquisition in every strong-injection run, noiseless included, and keep the rule's
point (a pull-in or a slip gives 1 or 2 changes, not 3); 2 among 12 also locks them all but is what
a pull-in gives (docs/notes/loop-settled-flag.md). With weak injection (beta 0.2, 0.3) and little
noise none of the settings is safe, the window rule included (1 of 6 without noise).

## Checks
tests/rtl/tb_ilcm_acq_bal.sv (ilcm_acq_bal's known answers: 2 changes in 12 no bal, 3 spread over
12 bal, fewer than 12 decisions no bal, run low clears, known in reset) and
tests/rtl/tb_ilcm_seq_acq.sv (the sequencer's ACQ: the exit on the 3rd change, the 512-cycle bound
over both visits of ACQ, the clamps, the lock detector idle in ACQ), Icarus and Verilator, in
`bash tests/rtl/run.sh`. In scratch copies, ACQ_TOGGLES 2, ACQ_HIST 6 and 13, a bound twice as
long, no clamp check, lk_run high in ACQ, a history not cleared outside ACQ and a bound restarted
on the return from TRK each fail at least one check besides the benches' own check of the
package values. Not run: the transistor loop bench (its logic is unchanged).
