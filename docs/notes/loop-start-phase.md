# The tt loop from a start whose pull-in reads early, and the DAC's carry kick

## Seen
- Transistors (the loop bench's deck and logic, tt 25 C, band 26, trim 16, code 508; the first edge
  0.15 of a period early of lock point A, inside the basin it reached: `benches/loop.py tt --start
  early`, run folder tt_early), with the logic before this fix (hold 4; tree of commit a4fe952):
  the pull-in read early, acquisition stepped down once, reloaded 508 and slewed up to 523; the turn
  loaded 511 and the ring settled at the other lock point, B, half a period from A. At cycle 30 the
  code moved 511 -> 512 and the ring's phase jumped 123 ps in one cycle, then pulled in to A over 8
  cycles, inside the lock window. locked_early 0 (counts_ok 0, phase_ok 0, settled_before_window 0),
  phase 57.7 % of a period p-p, spur -15.5 dBc, 30.0 core-minutes.
- The same start with the hold of 12 (below): the hold ended on the pull-in's sign change after 8
  cycles, and from cycle 9 on the run went as before, to the same figures (start 4.29 periods from
  the lock reached, phase 57.7 %, spur -15.5 dBc).
- The start that the frequency search leaves at worst below lock (code 477, `--start far`, the
  logic with FREQ and the hold of 12): held from 477, slewed up, turned, settled at A and held it
  from cycle 32 to 56 (the phase within 1 ps); at cycle 57 the code moved 511 -> 512 and the ring
  jumped 115 ps to B, inside the window: locked 0, phase 58.0 % p-p, spur -30.7 dBc, 34.2
  core-minutes. The aimed preset (code 508, the first edge 0.26 late of A) slewed through 511 -> 512
  during acquisition, before its window, and locked: phase 0.89 % p-p, spur -43.86 dBc, code 513.
- In the reported deck of the whole macro at an exact 20 uA (not run here), the loop was trapped at
  codes 639/640, where "the lock points jump by a quarter period between adjacent codes": 639 ->
  640 is also a carry, of seven bits.

## Cause
- The hand-over's hold (4 cycles) was shorter than the pull-in (8 to 10 cycles on transistors), so
  acquisition acted on the pull-in's decisions: mended by the hold of 12 (rtl/ilcm_pkg.sv
  ACQ_HOLD, ended by the pull-in's sign change from cycle 3 on). The loop model's hand-over study
  (model/tb_loop_model.sv +mode=handover, tt's Kdac, 720 starts): the window's code more than 2 LSB
  from the balance in 14 to 36 starts a view against 40 to 79 with the hold of 4; the settled flag
  at cycle 27 to 31 at worst against 25.
- The phase jumps at 511 -> 512 are the tail DAC's (ip/tail_dac.sp): each bit's PMOS source feeds
  vbn through an NMOS switch, and while a bit is off its source's drain floats up to vdd. When bit
  9 turns on, that node (its 512-fin source's and 64-fin switch's junctions, about 25 fF) dumps
  about 0.4 V of charge, some 10 fC, into vbn (1 pF): about 10 mV, a fifth more tail current for
  the 2.5 ns that vbn takes to settle, which kicks the ring's phase by most of a period against
  the injection's pull. A carry of low bits dumps little; the tt balance lies at 512/513, so the
  tracking loop's dither crosses the carry.

## The kick measured (open loop: the loop bench's deck without the logic, DAC pins tied, tt)
The code stepped 2 ns after reference edge 20, each changing bit through a kit INVx1 (the loop
bench's DAC output stage), 16 cycles after it; the phase of clk_i against the reference unwrapped
by counting edges (build/dac_kick, design runs, about 15 core-minutes each):

| step | bits | vbn in the switching cycle | largest departure | where it settled |
|---|---|---|---|---|
| 511 -> 512, DAC as before | all 10 | +9.9 mV | -375 ps (1.5 periods) | the other lock point, by cycle 30 |
| 512 -> 513, as before | d0 | +0.1 mV | -2.6 ps | the same |
| 513 -> 514, as before | d0, d1 | +0.1 mV | -2.3 ps | the same |
| 509 -> 510, as before | d0, d1 | +0.1 mV | -2.5 ps | the same |
| 511 -> 512, steering switches | all 10 | -0.37 mV | -1.3 ps (the code's own static step) | the same |

An ideal source with 1 kohm in series gave the same as the inverters.

## Fix
- The hold of 12 (above), in the product and the loop bench's logic.
- tail_dac: a PMOS steering switch on each bit, gate the bit itself, to a dump diode (a one-fin
  NMOS like N0, l = 42 nm): an off bit's current flows into the dump, whose node sits near vbn,
  so no bit's node swings to vdd and none dumps charge into vbn on turning on. The DAC's span is
  unchanged (benches/tail_dac_check.py: 984.98 and 1147.22 uA at codes 0 and 1023, 16.47 %, the
  same to the last digit); the off bits' current, 2.5 uA at most, goes to vss.

## Runs after the fix (schematic, tt, standalone design runs on the tree of commit 64df5cc's tail DAC)
- The early start (code 508, first edge 0.15 early of A): the pull-in read early on its first 5
  pulses, the hold ended on its sign change, the code slewed up 508 -> 535 with the ring's phase
  within 12 ps of its lock point throughout (no jump at 511 -> 512), the turn loaded 523, and the
  ring held lock point B: counts_ok, phase_ok (0.94 % p-p), code_ok, settled_before_window all 1,
  spur -41.8 dBc, 28.5 core-minutes; start 0.083 early of B, so its row reads the pull-in
  (locked_early: the first 4 decisions early) and not the start's distance.
- The far start (code 477, the first edge aimed from the preset's 28.6 ps): held and slewed up
  from 477 to 534 with its phase within 25 ps, the turn loaded 522, the ring held A: every window
  condition 1 (phase 1.04 % p-p, spur -42.2 dBc), 31.4 core-minutes; start_phase_ok 0, since at 477
  A lies 25 ps later than at 508 and the start came out 0.21 early: the variant now aims from 55 ps
  (benches/loop.py START_VARIANTS).
- The loop holds 520 to 522 with the steering switches, 513 before: the turn-on dumps had pushed
  the ring's mean frequency up by about 0.09 %, which the tracking made up.
- The aimed preset from the same tree (start 0.26 late of A, as the preset was aimed then) locked
  at A with its clk_i edge 1.85 ps after the reference pin's at code 516: 15 and 17 edges a cycle
  (counts_ok 0). The presets now aim at B, whose edge lies half a period away (benches/loop.py).
  From B's aim the phase still moved 5.1 ps four cycles before the window (settle index 17, window
  at 20): the bench's settled flag now waits 6 cycles after the load (TRK_MIN).
- The CI-style run of commit 5c3f428 (schematic, tt): lock_tt 1 (lock point B, phase 0.78 % p-p,
  spur -44.79 dBc, step error 10.88 %, 31.1 core-minutes); lock_tt_early_start 1 (the first 4
  decisions early, B, 0.79 % p-p, -44.80 dBc, 32.8); lock_tt_far_start 0: from B's aim at 477
  the ring went to A, whose edge lay 1.5 ps after the pin's at 518 (15 and 17 edges; 0.75 % p-p,
  -47.05 dBc, 38.7). At ss and ff every window condition held (1.20 and 0.73 % p-p) but the
  start's distance (0.12 and 0.24 of a period from the lock reached); ff's spur -36.74 dBc.

## Cost
The loop_early bench at tt: one transistor run of up to 90 cycles, about 30 core-minutes beside a
whole sign-off run.
