# Injection: the AC-coupled switch (no boost), and the memory of its coupling capacitors

## Why the boost went
The boosted pulse (docs/notes/injection-boost.md) put pulse_gen's bx node and the pulse 0.31-0.43 V
above vdd: the wells of the PMOS on bx (at vdd) were forward-biased by that much, and Npudp's
|VGS| and Npudn's drain reached 1.09 V (1.56 x vdd). The whole-loop run's step was also held at
2.9 ps by a convergence failure at the first boosted pulse (docs/notes/loop-timestep.md).

Fix taken: inj_switch shorts two inner nodes, each AC-coupled to one output (Cc per side) and
held at vss in DC by a resistor, so a plain 0..vdd gate pulse gives the switch VGS ~ vdd; pulse_gen
drives the gate from an inverter (the boost stage, Cb and the Nld gate load were removed).

## Seen: with 200 kohm on the inner nodes the ring crept instead of locking
Scratch deck (the injection deck's first version, tt, committed ring at band 14, DAC 170 of 8 bits,
Cc = 200 fF, R = 200 kohm): e moved by -0.85 to -0.9 ps every reference cycle over 9 pulses, with
no sign of settling, through a range of e (-14 to +9 ps) where the first scratch run had locked.
Cause: the short sets ip = in at the pulse, and the coupling capacitors keep that charge: with
R*Cc = 40 ns (10 reference cycles) they remember the ring's phase at the last pulses, so a ring
that sits off the null is soon shorted at a point where ip - in is already zero: the correction
fades and the ring creeps at its own frequency error.
Fix: R = 5 kohm x rscale (R*Cc = 1 ns): the memory decays to 1.8 % over a 4 ns reference period.
Same scratch setup: locked, e_null spread over 3 pulses 0.49 ps, beta_early 0.30, beta_late 0.50
(steps of 10 ps either way). The resistors load each stage with ~5 kohm at 4 GHz (Cc is 200 ohm
there): the free-running ring rose from 3.705 to 3.905 GHz against the 200 kohm case at the same
band and code (the inner nodes no longer float).

## The injection's null is not at the pulse centre
Seen (deck injection, tt, every version run): at the injection null (ring free-running at exactly
16 x fref) the ring's phase sits 8.8 to 9.9 ps late against the pulse centre (e_null, read two
periods before the pulse). The pulse acts on the ring even at e = 0 (an even part: the short
removes swing whichever way the ring is off, and the stage is slower while its swing recovers),
so the null is where the odd part cancels it. Consequence: the detector has to be aimed at that
null, not at the pulse centre; the trim and the tap of clk_bb do that (docs/notes/bbpd-null-offset.md).
