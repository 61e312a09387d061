# Injection: the NMOS switch needed a gate above vdd (bootstrapped pulse_gen output)

Seen: with pulse 0..vdd, the inj_switch NMOS on stage 0 removed only 2.4 % (32 fins) to 4.5 %
(256 fins) of a timing error per pulse (docs/notes/ring-injection.md); the loop needs 30-70 %.

Cause: the ring's outputs sit at 0.44-0.68 V (common mode ~0.57 V, tt), so a gate at vdd leaves
~0.13 V of VGS at the zero crossing: weak inversion, however wide the switch.

Fix: pulse_gen's output stage is bootstrapped (ip/pulse_gen.sp): a 7 fF x cscale capacitor Cb
holds vdd between pulses (top plate bx recharged by a PMOS whose gate is pulse itself); on the
pulse's edge one inverter steps Cb's bottom plate 0 -> vdd while the output PMOS, its source on
bx, connects bx to pulse. pulse rests at vss and rises to vdd + 0.32-0.42 V; the switch (kept an
NMOS, now 48 fins) gets ~0.5 V of VGS at the crossing. 5 devices and Cb were added (67 MOS).

Measured (deck pulse_gen, real 48-fin switch on a 400 ohm / 100 fF sine stand-in of a stage, two
real bbpd on clk_bb): see the table at the end. Measured (deck injection, real ring_osc, real
pulse_gen, two bbpd): see the table at the end.

## The single-pulse beta is lopsided; the odd part is the figure
Seen (deck injection, tt): starting e0 = +30 ps (ring late) gave beta 0.87, e0 = -30 ps (ring
early) gave 0.09, after the free-running drift was taken out.
Cause: the first pulse after a free-running stretch also moves the ring by a part that does not
change sign with e0 (about -12 ps at |e0| = 30 ps: the short collapses stage 0's swing by an amount
that grows with |e0| either way, and the ring's delay depends on its swing while it recovers).
Near lock (e ~ 0) that part is small: the lock runs settle to a few ps (table).
Fix (of the measurement): the deck prints beta_plus, beta_minus and beta_odd = 1 - (e1(+) - e1(-))
/ (e0(+) - e0(-)), the part proportional to e0, which is what the loop's linear model takes.

## The free-running ring is still settling in the first tens of ns
Seen (deck injection, tt): the drift between the first two pulse instants (4-8 ns) is 14.4 ps per
reference cycle, against 10.4 ps from the frequency read at 2.5-4.5 ns; in the lock runs e creeps
by ~1 ps a cycle after 6 cycles while the frequencies match.
Cause: the ring starts from .ic; its bias (replica loop, vbp) settles over tens of ns and the
free-running frequency moves with it.
Fix: beta subtracts the drift of a free-running run at the same instants (same start, same
settling); the lock figures are read over the last 3-4 of 16 cycles and say so.

## Cb at 8 fF came too close to the junction limit at ss
Seen (scratch deck, ss 105 C): with Cb = 8 fF x cscale the boosted node reached vdd + 0.444 V
(bulk of the PMOS on it at vdd, so that junction was forward-biased by 0.444 V).
Cause: cscale = 1.2 at ss grows Cb against the device capacitances it lifts.
Fix: Cb = 7 fF x cscale: vdd + 0.39 V at tt, 0.42 V at ss, 0.32 V at ff (deck pulse_gen).

## ngspice: vectors of one run are gone in the next plot
Seen: `tp1 - 2.25*t0` "invalid" in the second run's plot of the injection deck.
Cause: `let` puts a vector in the current plot; a new tran makes a new plot.
Fix: the vectors used across runs are created before the first run (they live in the const
plot), and values carried from one plot to another go through `set name = "$&vec"`.
