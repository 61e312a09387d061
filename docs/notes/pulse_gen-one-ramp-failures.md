# pulse_gen (one ramp): design failures met on the way (cause, fix)

(The injection redesign of docs/notes/injection-redesign.md: a candidate, not in the macro. Where this note
says ip/, rtl/ or "the product", it means the tree that the patch docs/notes/injection-redesign.patch gives.)

Scratch decks: pulse_gen alone (the injection switch on fixed stage levels, two detector clocks),
vbn from a bench source at the free-running ring's value (tt 0.349, ss 0.363, ff 0.337 V at the
corners' temperatures, band/DAC 27/512, 8/512, 60/512), trim 64, two reference cycles at 244 MHz;
the netlist of each step as described, before the product's of the note "pulse_gen: one ramp from
the ring's tail current".

- The copy in triode at every change-over. First cut: the steering gates' high level limited by a
  diode PMOS (a sink from vbn on each gate), so that x (the copy's drain) sits near 0.2 V. The diode
  pull-up is slow near its final level (gr 0.15 to 0.45 V over 40 ps) while the pull-down is fast:
  x fell to 0.03 V at the ramp's start and 0.07 V at its end, the copy left saturation, which is the
  kick on vbn the steering was meant to remove. Fix: a gate rail von (0.78 vdd from a divider, held
  by 100 fF) feeding two plain inverters, and a make-before-break order (gr on at act, gd off three
  delays later; at the end gd on first). x then stays within 0.14 .. 0.25 V at tt.
- The share window pulled r down. c1 and c2 share their charge with z nodes through Cc (20 fF), so
  they pull r with them; the 2-fin precharge PMOS of r could not hold it (r fell from 0.70 to
  0.47 V and was still 0.14 V low when the ramp started). Fix: a 12-fin precharge and a window of
  about 0.2 ns (an RC, Rw Cwin), after which r is back at vdd within a mV.
- The ramp ran 50 ps past the end tap. done went through the latch, the act gate and the delay
  line before gd rose: r fell to 0.06 V and x to 0.04 V (the copy in triode, c1 at -0.09 V).
  Fix: tap 3's comparator output straight into the dump gate's driver (a NOR with the act path);
  r now stops near 0.19 V, x stays above 0.14 V.
- The band copy did not follow the band: from band 0 to 63 the width grew 1.85 times, the ring's
  period 3.48 times (tt). Cause: the on-plates were tied to vdd by 1-fin PMOS, about 10 kohm against
  up to 16 fF, so the large bits did not act while the ramp ran. Fix: ties of 2^k fins and a
  0.5 fF unit (plus 0.2 fF a bit for the off plate's own junctions and wire): 3.13 times.
- Comparator outputs slew slowly on a 4 mV/ps ramp (the logic after them switched 25 to 35 ps after
  the trip, and the pulse's start and end paths differed by 5 ps at ss 105 C against 2.6 ps at tt).
  Fix: two inverters after each comparator, the same on every tap.
- A gate rail from a diode NMOS on a divider (von = vf + Vgs, so that x would not move with
  temperature) left the operating point unsolved at ss -20 C (gmin and source stepping failed,
  "trouble with node ref"). Not taken: von stays a plain divider.
- Open, not fixed: the share falls with temperature at ss (16.7 % at -20 C, 13.4 % at 105 C) and
  less at tt (18.4 / 17.7 / 17.0 % at -20 / 25 / 105 C). The ring's period rises with temperature
  at ss by 11.6 % (band 8, free runs) while the ramp gets 10 % faster; with the gate rail at 0.85
  instead of 0.78 vdd (x about 47 mV higher) the ss 105 C width fell 8 %, so part of the ramp's
  temperature coefficient is the copy's drain voltage (x = von - Vgs, Vgs falling with
  temperature), the rest the ring's own (its period at a fixed tail current).
- Bench (benches/pulse_share.py): fref was set from the ring's period over the 16 periods before
  10 ns, but the period keeps moving while the bias settles (0.10 / 0.012 / 0.054 ps shorter at
  tt / ss / ff by the replayed cycle, about 50 ns), so the lock was not at the injection null
  there. Fix: in mode full a second free run goes on to the replayed cycle (pulse M1-1) and T0 is
  read over the 16 periods that end there (t0_ts_ps, the 10 ns period, is printed beside it).
- A second ramp at every reference's falling edge. act was (w delayed) AND NOT done AND NOT tap 3,
  w being s through the window's RC: when s fell, done was reset at once but w stayed high for the
  RC's discharge (about 0.35 ns at ss), so the current went back onto r in the reference's low
  half; the taps' 2-fin precharge could not hold them against r (through Cc), and when r came back
  they were pushed above vdd: c3 at 0.835 V at ss 105 C (vdd + 0.17 V), 0.832 V at tt, 0.814 V at
  ff -20 C in the locked runs (the scratch decks had stopped before the falling edge and never
  showed it; moving pc from 6 to 12 delays after done, tried first on a guess, changed nothing).
  Fix: w = s AND the RC (a NOR of its inverse and rb), so act falls two delays after s.
