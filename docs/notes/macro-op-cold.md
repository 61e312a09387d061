# The whole macro's operating point at -20 C: a singular matrix, fixed by a 10 Gohm shunt

Seen (benches/blocks/macro_op.sp, schematic, en low, band 32, DAC 512, trim 16): the operating
point solved at tt 25 C, tt 105 C, ss 105 C and ff 105 C, and failed at tt, ss and ff at -20 C:
dynamic gmin stepping, true gmin stepping and source stepping all failed, with "singular matrix:
check node xip.dv2p", "xip.xdv2.q", "xip.xpg.pu_g" and node voltages of hundreds of volts in the
last iteration, ending "trouble with node pib" (the bench's ibias mirror). Putting back the older
pulse_gen, bbpd, inj_switch or band_bank, alone or together, did not help; the dividers' block
deck solved in reset at every corner and temperature.
Cause: at -20 C the kit's models give an off FinFET next to no conductance, and in reset (and
between the latches' clocked devices) several nodes sit between off devices only; ngspice's
default gmin on the devices no longer keeps the matrix from being singular for nodes reached only
through such devices, so Newton's iterations run away.
Tried (scratch runs of macro_op at tt -20 C, one change each): a 100 Mohm resistor from ibias to
ground: failed; a .nodeset on the mirror's gate with gmin 1e-15: failed; `.option rshunt=1e9`:
solved (468 uA); `rshunt=1e10`: solved (469 uA); gmin = 1e-10 with the sparse solver: solved
(469 uA). (The loop bench had tried rshunt = 1e12 at ff: failed.)
Fix: `.option rshunt=1e10` in the macro-level decks (macro_op, the loop bench): a 10 Gohm
shunt on every node, at most 74 pA a node at 0.735 V, some 1e4 times below the smallest bias
current of the design (the replica's divider, ~1 uA); the supply current in reset moved by under
0.1 % between 1e9 and 1e10. With it the operating point in reset solves at tt (469 uA), ss
(257 uA) and ff (802 uA) at -20 C, and the dividers hold their reset levels (outp within 0.1 uV of
vss, outn within 2 uV of vdd) until en rises. It is a solver aid standing for leakage, not a
nodeset: no node voltage is given.

## With en high: the dividers, fixed by their own enable from the logic
Seen (scratch copies of the loop bench's ff deck, -20 C, en and inj_en high, band 57, DAC 492, trim
31, 5.1 ps): "Transient op failed" with rshunt = 1e8, 1e9 or 1e10, with gmin = 1e-10 and the sparse
solver, with the ring's stage 0 held apart by .ic or without any .ic; singular-matrix warnings at
the dividers' and the detectors' inner nodes. The same deck with the three dividers and their
dummies tied in reset (their en at vss, in a copy of ilcm_analog.sp) solved.
Cause: with the ring biased but its outputs static (the operating point), each divider's input
stage rests at its trip point and its latches between the rails: three high-gain loops at once,
whose DC solution ngspice does not find at -20 C.
Fix: the dividers take their reset from a pin of their own, den, driven by the logic: low in the
operating point and until the ring's bias has settled, then high. The macro's operating point is
solved with the ring running at its preset codes and the dividers in reset, and the release comes
in the transient, as the product's sequencer gives it. (A bench that solves the macro with en low
as well, benches/blocks/macro_op.sp, still solves.)
