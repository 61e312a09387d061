# Injection: the NMOS switch needed a gate above vdd (bootstrapped pulse_gen output)

Superseded: the boost forward-biased the PMOS wells on bx by 0.31-0.43 V and put 1.09 V (1.56 x vdd)
across Npudp and Npudn; it was removed. The switch is now AC-coupled to the stage and driven by a
plain 0..vdd pulse (docs/notes/injection-ac-coupled-switch.md). The record below is kept as it was.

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
Near lock (e ~ 0) that part is small, but it grows about as e^2 (~ -0.013 ps/ps^2 from the two
starts), so the net correction for a ring that is early, -0.48 e - 0.013 e^2, peaks at only ~4 ps
per reference cycle near e = -18 ps: a ring running fast holds lock only for a drift of ~4 ps per
cycle (~0.1 %), one running slow up to ~0.8 % (estimate from beta_plus/beta_minus, and what the
lock runs below show). Not fixed: the pulse width and switch size set beta_odd, not this even
part, which probably comes from the ring's swing recovery (not isolated); it is for the ring's owner and the loop model
(the tracking loop must hold the ring within ~0.1 % on the fast side).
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

## Figures
Deck pulse_gen (benches/blocks/pulse_gen.sp; width at vdd/2 / above 0.82 V; e_off against the
vdd/2 midpoint / the 0.82 V midpoint; bx_over_vdd = forward bias of the PMOS junctions on bx):

| corner | peak V | boost V | bx-vdd V | width ps | e_off ps | power uW |
|---|---|---|---|---|---|---|
| tt 25 C | 1.086 | 0.386 | 0.389 | 37.0 / 26.8 | -0.45 / -0.52 | 3.32 |
| tt -20 C | 1.090 | 0.390 | 0.394 | 35.3 / 25.9 | -0.47 / -0.52 | 3.26 |
| tt 105 C | 1.073 | 0.373 | 0.378 | 39.3 / 27.7 | -0.37 / -0.50 | 3.65 |
| ss 105 C | 1.083 | 0.418 | 0.420 | 52.8 / 37.3 | -0.98 / -1.12 | 3.66 |
| ss -20 C | 1.097 | 0.432 | 0.435 | 47.2 / 34.6 | -0.95 / -0.95 | 3.36 |
| ff -20 C | 1.058 | 0.323 | 0.328 | 27.1 / 19.6 | +0.08 / -0.06 | 3.10 |
| ff 105 C | 1.037 | 0.302 | 0.308 | 30.0 / 20.6 | +0.27 / 0.00 | 3.59 |

pulse between pulses: below 1.2 mV at every corner. e_off with every wire load doubled: -0.48 to
+0.41 ps; with 1.5 fF more a detector on clk_bb: +3.7 to +6.3 ps.

Deck injection (benches/blocks/injection.sp; real ring_osc, pulse_gen, 48-fin switch, two bbpd):

| corner | band, code | free GHz | e_off ps | beta(+30 ps) | beta(-30 ps) | beta_odd |
|---|---|---|---|---|---|---|
| tt | 14, 170 | 3.990 | -0.5 | 0.87 | 0.09 | 0.48 |
| ss | 0, 0 | 4.696 | -1.3 | 0.84 | 0.20 | 0.52 |
| ff | 31, 84 | 3.198 | +0.2 | 0.70 | 0.05 | 0.38 |

(ss: band 0 code 0 only reaches 4.70 GHz, 2.2 % below 16 x 300 MHz at this point of the run;
beta subtracts the drift. ff is just under the 0.4 aim: its pulse is the narrowest.)

Lock (deck injection, tt, 16 reference cycles from the 4 ns start, ring 3.973 GHz settled):
- ring 0.5 % slow (16 x fref = 3.9934 GHz): locked; 16.00 rising edges of stage 0 per reference
  cycle over the last 3 (15.9996), e at pulses 2-16 from +19.5 to +14.1 then up to +23.4 ps, last
  4 within 0.8 ps (still creeping +0.25 ps a cycle as the bias settles). Static e = 23 ps for a
  20 ps drift: beta ~0.46.
- ring 0.5 % fast (16 x fref = 3.9537 GHz): NOT locked: slips a half period every ~5 cycles
  (16.09 edges per reference cycle), the fast-side limit of the section above. In that run the
  ring starts ~0.9 % fast (its early frequency, 3.990 GHz) and settles to 0.5 %.
- Earlier run (same deck before the settled frequency was used; 16 x fref = 3.9697 GHz, ring
  ~0.1 % fast settled): locked, 16.00 edges per cycle, e -5.1 ps at pulse 16.
The lock_e_pp_last4 figure of the tt run was computed before a bad initial value was fixed (it
printed 22.35 ps; the per-pulse e lines give 0.8 ps); the corrected deck was not rerun.
