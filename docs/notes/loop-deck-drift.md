# The loop deck's "remaining drift": no part of the macro drifts; the code's climb is the tracking slew

The runs here were made on the redesign's working branch (not kept in the history; its tree:
docs/notes/injection-redesign.patch applied to its base commit 7d613a2).

## Question
In the tt closed loop of the redesign (loop bench, run tt_k3, from the steady start) the held code
climbed 566 -> 573 over cycles 26 to 75 with one-sided decisions and the phase held, which was read
as the macro's free frequency at a fixed code falling by about 0.1 % over 250 ns ("The ring's start
creep", section Fix, "Still open"), from a part other than ring_osc.

## Runs
Scratch decks built from run tt_k3's pre-run deck by docs/notes/loop-deck-drift.py (its generator
and reader; not a bench): the whole loop deck (macro, bench cells, ibias mirror, tie cells), the
logic and its bridges removed, the DAC pins tied by kit tie cells, the ring's steady start (.ic),
4.2 ps step; schematic view, tt 25 C, band 26, trim 59. Variants drop parts of ilcm_analog (every
net a dropped part drove held at vss by 1 kohm). Frequency from stage 0's differential crossings
in 10 ns windows; node values are means over whole ring periods in the window. One ngspice
process each: 6 core-minutes a 200 ns ring-only run, about 28 for the whole deck. Not run alone:
ring_osc with the dividers or with pulse_gen (the whole macro holds them, and does not drift).
Leaves: this tree's ip/ (the injection redesign's, a commit of its working branch not kept in the history). Commands, from the worktree's root:
`python3 docs/notes/loop-deck-drift.py build build/loop/tt_k3/loop_free.sp RUN VARIANT 200
[inject_ps=20100.573] [code=N]`, then `measure RUN 10` or `measure-inj RUN`.

## Free runs, DAC 585 (tt_k3's pre-run code), no reference edge, 200 ns

| deck | 10-20 ns | 20-30 | 50-60 | 90-100 | 150-160 | 190-200 | 20-30 to end |
|---|---|---|---|---|---|---|---|
| ring_osc alone (the macro's pins) | 4.07504 | 4.07486 | 4.07493 | 4.07498 | 4.07500 | 4.07501 GHz | +0.004 % |
| ring_osc + the eight d2s inputs (to 160 ns) | 4.06591 | 4.06573 | 4.06577 | 4.06582 | 4.06584 | - | +0.003 % |
| ring_osc + the four bbpd | 4.00734 | 4.00716 | 4.00723 | 4.00729 | 4.00732 | 4.00732 | +0.004 % |
| whole macro | 3.99747 | 3.99728 | 3.99733 | 3.99737 | 3.99739 | 3.99740 | +0.003 % |

- No part falls: every deck rises by 0.003 to 0.004 % from 20 to 200 ns.
- The only fall is the start's, -0.07 % from 4-6 ns to 18-20 ns with a time constant of about 3 ns,
  in ring_osc alone as in the whole macro (4.07784 -> 4.07489 GHz; whole 4.00019 -> 3.99731 GHz): it
  is over before the first reference edge at 20.1 ns. Run tt_k3's own pre-run reads the same
  (clk_i: 3.99972 GHz at 4-8 ns, 3.99741 at 16-20 ns, -0.007 % and -0.065 % of 16 fref).
- Slow nodes, whole macro: the bbpd inputs' common source s (clock low: all four, unclocked)
  613 -> 640.7 mV, time constant about 20 ns; band bank 0's a5 -2.6 -> -0.2 mV, about 60 ns; the
  dcd's average node 620 -> 344 mV (its 25 ns RC, behind the buffer). Steady from 10 ns to 0.1 mV:
  the ring's common mode (597.46 mV), vbn (350.07 mV), vbp (257.30 mV), d2s_buf's ga, div2_in's t.
  None of them moves the frequency by more than the +0.004 % above.
- The loads' share: the bbpd inputs slow the ring by 1.7 %, the d2s inputs by 0.22 %.

## Injected, open loop: tt_k3's reference edges from 20.1 ns, DAC tied, no logic
Delay from each reference edge to the next clk_i rising edge (ps); bb before the next edge (1 = early).

| code | cycle 2 | 5 | 8 | 10 | 13 | 18 | 30 | 43 (192 ns) | bb |
|---|---|---|---|---|---|---|---|---|---|
| 585 | 39.19 | 0.59 | 242.57 | 241.49 | 240.97 | 240.83 | 240.75 | 240.74 | 0 to cycle 8, then 1 |
| 579 | 77.86 | 106.73 | 118.18 | 120.05 | 120.55 | - | - | 120.61 (cycle 16) | 1 to cycle 7, then 0 |
| 573 | 102.64 | 121.45 | 124.82 | 125.10 | 125.18 | 125.18 | - | 125.17 (cycle 23) | 1 to cycle 3, then 0 |

- At a fixed code the locked phase settles with a time constant of about 2 reference cycles and then
  holds: at 585, -0.09 ps from cycle 18 to 43 (92 to 192 ns), the ring a little earlier, as the
  free runs' +0.003 %; at 573, within 0.02 ps from cycle 13 to 23. The free frequency falling 0.1 %
  over 250 ns would have moved it about 3.4 ps later over those 100 ns: no drift under injection.
- 585 locked on the other crossing (stage 0 rising in the pulse; falling at 579 and 573; bb = q3
  XOR q1 undoes that), so its lock is at 240.74 - 125 = 115.74 ps on their scale: 9.4 ps over 12
  codes, 0.76 to 0.81 ps a code, with 0.0093 % of frequency a code (the pre-runs of tt_k5, tt_k3,
  tt_k4 at codes 556, 585, 590: 3.98633, 3.99741, 3.99897 GHz at 16-20 ns).
- bb reads early at 585 and late at 579 and 573: the detector's null lies between 579 and 585. In
  tt_k3's loop the code, after the acquisition gear took it from 597 down to 566 (cycles 8 to 27),
  sits below that null and climbs at the tracking gain (1/16 LSB a cycle: 571 -> 573 over cycles 40
  to 72) on one-sided decisions, as a loop short of its null does. 566 -> 573 moves the locked
  phase about 5.5 ps; the logic reads the phase in 4.2 ps steps (160 to 164 ps), too coarse to
  tell that move from none.
- The pull-in decides first: at 585 bb reads late for 9 cycles, at 579 early for 8, at 573 early
  for 4, each against its settled sense. tt_k3's acquisition gear took the pull-in's decisions
  (585 -> 597, cycles 3 to 8) before it turned, and then ran 13 to 19 codes past the null (to 566)
  in its latency.

## Cause
No part of the macro drifts (free or injected, at a fixed code: +0.003 % and -0.09 ps over 20 to
200 ns), so no removal stops one. The code's climb is the tracking gain's slew from an acquisition
that ended below the null, after it had first followed the pull-in's decisions.

## Fix (proposed, not taken)
- The loop logic: hold the code for the pull-in (about 10 reference cycles; the longest seen here
  is 9) after injection starts, so that the acquisition gear acts on the detector's settled sense;
  and start the tracking gain from the mean of the acquisition's last turning points (tt_k3: 597,
  571, 573, mean 580) rather than from wherever the halvings leave the code (566), so that tracking
  starts near the null (579 to 585), not 13 to 19 codes below it. Both change the logic and its
  model (acquisition time, cold start): not run here.
- Nothing in the macro.

## The trim at tt (read afterwards)
The tt preset's trim 59 is the block bench's null at tt 25 C on an earlier tree (branch blk's merge,
a tree not kept in the history, whose pulse_gen and bbpd differ: docs/notes/inj-block-bench.md, "The redesign at every
corner"). On the present tree the block bench puts the null at codes 43.7 (tt -20 C) and 27.3
(105 C), about 37.8 at 25 C by a line in temperature; the balance found here (between DAC codes 579
and 585 against 16 fref near 572, 0.76 to 0.81 ps of phase a DAC code) is about 8 ps, some 21 trim
codes at 0.363 ps a code, from the injection's null: both point to a tt trim near 38. A loop run at
trim 38 (tt_k6) went to the other lock point during its acquisition and walked one-sided again
(no settled flag by cycle 94; docs/notes/loop-ss-ff-attempts.md).
