* inj_switch: the injection switch. Shorts one ring stage's differential outputs during the pulse.
*
* Ports: outp outn (the stage's outputs), pulse (CMOS 0..vdd, ~25-40 ps, one per reference cycle),
*        vss. ring_osc puts it on stage 0 and a copy with pulse at vss on stages 1 to 3 (dummies:
*        every stage then carries the same off-switch capacitance).
*
* Topology: one NMOS between outp and outn, gate at pulse, bulk at vss.
* Size and status (measured, benches/blocks/ring_osc.sp injection part, tt, scratch runs): the
* stage's outputs sit at ~0.44 to 0.68 V (common mode ~0.57 V), so with its gate at vdd the switch
* has only ~0.13 V of VGS at the zero crossing and ~0.26 V at the peaks: it stays in weak
* inversion. Measured beta (share of a timing error removed per pulse): 0.024 with 32 fins
* (e0 = +45 ps), 0.045 with 256 fins (e0 = +29 ps). An injection of beta ~0.5 is out of reach for
* an NMOS switch driven 0..vdd on this common mode; see docs/notes/ring-injection.md. 32 fins is
* kept as the first cut: ~1 fF per side of off-switch load, ~2 fF of gate on the pulse driver
* (pulse_gen is sized for an 8-fin switch: it must be resized with this cell).
* No wire load here: the switch drives no net of its own (outp/outn are loaded by the ring_cell).
.subckt inj_switch outp outn pulse vss params: wmult=1
Nsw outp pulse outn vss nmos_lvt l=21n nfin=32
.ends inj_switch
