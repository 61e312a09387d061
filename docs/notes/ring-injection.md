# Ring: the NMOS injection switch is far too weak on this ring's common mode

Seen (benches/blocks/ring_osc.sp, injection part, tt, scratch copies run outside the tree): with the switch
on stage 0 pulsed by the real pulse_gen (33 ps wide at vdd/2), the share of a timing error removed
per pulse was beta = 0.024 with a 32-fin switch (e0 = +45 ps, band 15, code 128, free-running
3.75 GHz) and 0.045 with 256 fins (e0 = +29 ps, band 12, code 128, 4.12 GHz). The aim is ~0.5.

Cause: the ring's outputs sit between ~0.44 and ~0.68 V (common mode ~0.57 V at tt), set by the
triode PMOS loads hanging from vdd. An NMOS switch whose gate goes to vdd then has VGS ~0.13 V at
the zero crossing (where a locked ring is shorted) and ~0.26 V at most: weak inversion, a few
tens of uS per hundred fins against ~150 fF per side. More fins mostly add gate load on the pulse
driver (pulse_gen is sized for 8 fins) and off-state load on every stage (dummies).

Estimated consequence (from beta, not simulated): the locked static error e = d(1-beta)/beta stays
inside a quarter period only for a drift d below ~1.5 ps per reference cycle, i.e. a free-running
error of ~0.04 % (~1.5 MHz): less than one DAC LSB.

Ways out that were weighed:
- a complementary switch (NMOS with pulse, PMOS with its complement: the PMOS has VSG ~0.57 V on
  this common mode), which needs pulse_b from pulse_gen;
- a gate pulse boosted above vdd (a bootstrap capacitor in pulse_gen);
- a lower output common mode (larger load drop), which the 0.7 V supply leaves no tail headroom for.

Fix taken first: the boosted gate pulse (docs/notes/injection-boost.md). Fix now: the switch between
two inner nodes AC-coupled to the outputs and held at vss, driven by a plain CMOS pulse
(docs/notes/injection-ac-coupled-switch.md); the port lists stay as the specification gives them.
