* inj_switch: the injection switch. Shorts one ring stage's differential outputs during the pulse.
*
* Ports: outp outn (the stage's outputs), pulse (from pulse_gen: vss between pulses, boosted to
*        ~vdd + 0.4 V during a ~27-37 ps pulse, one per reference cycle), vss. ring_osc puts it on
*        stage 0 and a copy with pulse at vss on stages 1 to 3 (dummies: every stage then carries
*        the same off-switch capacitance).
*
* Topology: one NMOS between outp and outn, gate at pulse, bulk at vss.
* Why the gate is boosted: the stage's outputs sit at ~0.44 to 0.68 V (common mode ~0.57 V at tt),
* so a gate at vdd gives only ~0.13 V of VGS at the zero crossing: weak inversion, beta 0.024 with
* 32 fins and 0.045 with 256 (docs/notes/ring-injection.md). pulse_gen now lifts the gate to
* ~1.09 V at tt (1.04-1.10 V over the corners and temperatures run, deck pulse_gen): ~0.5 V of
* VGS at the crossing, strong inversion.
* Size: nfin 48, l = 21 nm. Measured (benches/blocks/injection.sp, real ring and pulse_gen, starts
* of +30 and -30 ps, odd part of the response): beta 0.48 at tt, 0.52 at ss, 0.38 at ff (the
* pulse is narrowest there, 27 ps); docs/notes/injection-boost.md has the rest. 48 fins put tt
* in the middle of the 0.4-0.7 aim with the ~27 ps conduction window (gate above vcm + 0.25 V);
* more fins would add gate load on the boosted node (Cb must grow with it, and the boost falls)
* and off-state load on all four stages (estimated ~1.5 fF per side, scaled from 1 fF at 32 fins,
* of the ~150 fF a stage carries: the ring still runs at 3.99 GHz at band 14 code 170, tt).
* Stress (predictive-model reliability note): with the gate at vdd + boost and the outputs at
* 0.45-0.7 V, |VGS| and |VGD| stay below vdd (at most ~0.65 V), but the gate-bulk voltage is
* vdd + boost (~1.1 V) for ~30 ps per reference cycle.
* No wire load here: the switch drives no net of its own (outp/outn are loaded by the ring_cell).
.subckt inj_switch outp outn pulse vss params: wmult=1
Nsw outp pulse outn vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=4.56e-06 pdej=4.56e-06
.ends inj_switch
