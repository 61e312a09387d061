# End of acquisition: the sequencer on the loop bench's rule, and where the rule does not fire

## What changed
ilcm_seq's ACQ state ends on ilcm_acq_bal's bal (ACQ_TOGGLES = 3 sign changes of the synchronised
decision among the last ACQ_HIST = 20 decisions taken in ACQ, 12 at first: see the failure below;
the history is cleared outside ACQ),
the rule that the transistor loop bench's logic (ilcm_loop_core) uses; before, ACQ ended on the
first balanced 32-cycle lock-detector window. The bound is counted in reference cycles: ACQ_MAX x
LK_WIN = 512 cycles in ACQ since the acquisition began (a return from TRK goes on counting), the
same length as the 16 windows before. A clamp (sat_lo / sat_hi) in any ACQ cycle ends it (before:
a clamp seen on a window's last cycle): FAIL with cause 2 after a search or from presets, the band
search after a relock. The lock detector is idle in ACQ and starts with GEAR, so the lock flag is
judged on the same windows as before (the first holds GEAR's 20 cycles), two cycles later.

## Cold start on the model
`bash model/run_cold_start.sh tests/cases/FILE` (model, not transistors; Verilator 5.046), cycles
from the sequencer's start to the lock flag and lock_time_us, for the end of acquisition on the
first balanced window (before), on 3 changes in 12 (first) and on 3 changes in 20 (now, the
package's values). ACQ cycles in brackets: the time from the `+trace` line that enters ACQ to the
one that enters GEAR, over the reference period, from the binary that the same command builds
(`Vtb_model +params=FILE +mode=cold +max_cycles=20000 +trace`):
| file | fref | before | 3 in 12 | 3 in 20 (now) |
|---|---|---|---|---|
| model_params_fref200.txt | 200 MHz | 723 (66), 3.6275 us | 715 (56), 3.5875 us | 715 (56), 3.5875 us |
| model_params_typ.txt (the logic bench's) | 250 MHz | 755 (98), 3.0300 us | 764 (105), 3.0660 us | 748 (89), 3.0020 us |
| model_params_fref300.txt | 300 MHz | 851 (162), 2.8450 us | 787 (128), 2.6317 us | 787 (128), 2.6317 us |
| model_params_offset_neg.txt | 250 MHz | 755 (66), 3.0300 us | 716 (57), 2.8740 us | 716 (57), 2.8740 us |
With 20 all four are shorter than before. Three end acquisition on the same cycle as with 12; on
the logic bench's file the 3 changes are among the last 20 decisions 16 cycles before they are
among the last 12 (band 24, code 514 at the lock flag; 513 with 12).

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
cycles apart. ilcm_acq_bal's header then expected a limit cycle of 8 to 10 cycles (the transistor
bench's); the model's is 14 to 18. With 1 ps of noise the third change comes when the noise flips
a decision near a crossing, which is what the test files' figures above are.

Cold starts on those variants with scratch copies of the logic that change only ilcm_pkg's two
values (model; first figure: runs with no lock flag in 4000 cycles of the runs in the cell; then the
range of the cycles to the lock flag of the others; beta "weak" = 0.2 and 0.3, 6 runs a cell,
"strong" = 0.5, 0.7, 1.0, 9 runs a cell):
| bb_sigma_ps, beta | window (before) | 12, 3 (first) | 16, 3 | 20, 3 (now) | 24, 3 | 12, 2 |
|---|---|---|---|---|---|---|
| 0, weak | 1/6, 691-1107 | 5/6, 672 | 5/6, 676 | 5/6, 680 | 3/6, 684-882 | 5/6, 672 |
| 0, strong | 0/9, 755-851 | 9/9 | 5/9, 733-806 | 0/9, 731-835 | 0/9, 731-835 | 0/9, 722-828 |
| 0.3, weak | 0/6, 691-3251 | 5/6, 672 | 5/6, 676 | 5/6, 680 | 2/6, 684-859 | 2/6, 672-983 |
| 0.3, strong | 0/9, 755-883 | 3/9, 849-1144 | 2/9, 731-934 | 0/9, 729-806 | 0/9, 729-806 | 0/9, 721-828 |
| 1, weak | 0/6, 691-819 | 1/6, 672-964 | 1/6, 676-1060 | 1/6, 680-873 | 0/6, 684-1095 | 1/6, 672-1008 |
| 1, strong | 0/9, 723-883 | 0/9, 715-813 | 0/9, 715-813 | 0/9, 715-809 | 0/9, 715-809 | 0/9, 714-883 |
| 3, weak | 0/6, 691-979 | 0/6, 672-958 | 0/6, 676-879 | 0/6, 680-879 | 0/6, 684-879 | 0/6, 672-889 |
| 3, strong | 0/9, 723-979 | 0/9, 716-793 | 0/9, 716-793 | 0/9, 716-793 | 0/9, 716-793 | 0/9, 710-872 |

Fix: ACQ_HIST = 20 (ACQ_TOGGLES stays 3). Three changes 7 to 9 cycles apart span 16 to 20
decisions, so 20 hold them at the slowest limit cycle seen. ACQ_HIST and ACQ_TOGGLES are shared
with the transistor bench's logic, where the change is not judged yet (below). What the model said
before the change: 3 changes among the last 20 (or 24)
decisions end acquisition in every strong-injection run, noiseless included, and keep the rule's
point (a pull-in or a slip gives 1 or 2 changes, not 3); 2 among 12 also locks them all but is what
a pull-in gives (docs/notes/loop-settled-flag.md). With weak injection (beta 0.2, 0.3) and little
noise none of the settings is safe, the window rule included (1 of 6 without noise).

## Checks
tests/rtl/tb_ilcm_acq_bal.sv (ilcm_acq_bal's known answers for 20 and 3: 20 decisions with 2
changes give no bal; 3 changes after the 3rd, 11th and 19th decisions give bal on the 20th, not
before, and it falls on the 23rd, which pushes the first change out; the decision changing every
cycle gives bal first on the 20th decision since run rose; run low clears; 24 toggling decisions in
reset give none) and tests/rtl/tb_ilcm_seq_acq.sv (the sequencer's ACQ: after 20 one-sided
decisions, 2 changes 9 apart keep ACQ and the 3rd, 9 later, moves it to GEAR on the next edge; a
dither with 3 changes by the 19th decision of a visit gives bal only on the 20th; the 512-cycle
bound over both visits of ACQ; no bal in the first 19 cycles back from TRK; the clamps; the lock
detector idle in ACQ), and the loop core's gear checks in tests/rtl/tb_ilcm_track.sv (2 changes 7
decisions apart keep the acquisition gain; a dither with a change every 9 cycles, the model's
slowest, raises bal on the edge that takes the 3rd change and starts the gear on the next), Icarus
and Verilator, in `bash tests/rtl/run.sh`: 282 passed, 0 failed. The gear check before drove a
change every 2 cycles and judged the 2 earlier changes about 40 cycles after they were taken, so it
passed with any history from 3 to about 40 decisions.

In scratch copies of the tree with one package value changed (the Icarus stage of the same script;
each also fails the benches' own check of the package values), the checks that catch it:
- ACQ_TOGGLES 2: tb_ilcm_acq_bal "20 decisions, 2 changes: no bal" and "23rd decision ... bal
  falls"; tb_ilcm_seq_acq "2 changes among the last 20 decisions: still ACQ, no bal";
  tb_ilcm_track "two sign changes do not end acquisition" and the 9-cycle dither's checks;
- ACQ_HIST 12: tb_ilcm_acq_bal "20 decisions, 3 changes (after 3, 11, 19): bal" and "toggling
  every cycle: bal first on decision 20" (it came on the 12th); tb_ilcm_seq_acq "the 3rd change,
  the first one's pair the oldest of the last 20" and "19 decisions, 3 changes: no bal yet";
  tb_ilcm_track "the 3rd change's decision taken, 3 changes among the last 20: bal";
- ACQ_HIST 21: tb_ilcm_acq_bal "20 decisions, 3 changes ...: bal", "23rd decision ... bal falls"
  and "toggling every cycle: bal first on decision 20" (none in 20); tb_ilcm_seq_acq "the 20th
  decision, 3 changes: bal" and "a dither ends ACQ"; tb_ilcm_track passes (21 decisions hold the
  9-cycle dither too);
- ACQ_HIST 19: tb_ilcm_acq_bal "21st and 22nd decisions ... still among the last 20" and "toggling
  every cycle: bal first on decision 20" (it came on the 19th); tb_ilcm_seq_acq and tb_ilcm_track
  as with 12.
With 12, ACQ_HIST 6 and 13, a bound twice as long, no clamp check, lk_run high in ACQ, a history
not cleared outside ACQ and a bound restarted on the return from TRK each failed at least one
check; those slips were not rerun with 20.

Also run on this logic: `python3 benches/logic.py` (10 cases, failures = 0), `bash benches/reset.sh`
(unknown_outputs = 0), `python3 tests/rtl/slips.py` (6 caught, 0 missed),
`python3 -m pytest tests/test_logic_benches.py` (29 passed).
Not run: the transistor loop bench, whose logic (ilcm_loop_core) now ends acquisition on 3 changes
in 20 too; the variants of the table above (noise, beta) were run before the change with scratch
copies of the package, not rerun since.

## On transistors: 3 changes in 12 fired during the pull-in
Seen (python3 benches/loop.py tt and ss, standalone, schematic, leaves of commit 960e7c9, the loop
logic then on 3 changes in 12 decisions, 130 reference cycles): in the first cycles after injection
began, the ring's phase swung while it was pulled in (tt: from +0.16 to -0.15 of a period in four
cycles), the decisions changed sign three times, and acquisition ended within about 12 cycles with
the code moved the wrong way by the acquisition gain (tt 466 -> 454, ss 700 -> 691). The tracking
gain then took the rest of the run to climb back (tt 454 -> 466 in 90 cycles, the ring slipping
about once in 50 cycles below its holding range; ss 691 -> 704, held but still climbing): neither
run settled, tt's window held 15 or 16 clk_i edges a cycle and a phase moving 66 to 98 % of a
period, ss's 16 edges and 5.9 %.
Cause: the pull-in's swing gives 3 changes in 12 decisions, the same count as a dither about the
null (and a ring that slips gives changes too: the detector cannot tell a slow beat from a dither).
Fix: ACQ_HIST 20 (above): the pull-in's changes fall out of the history before acquisition can end,
and a dither needs about 16 to 20 cycles at the null to show 3 changes. The runs with it are named
in the README.
