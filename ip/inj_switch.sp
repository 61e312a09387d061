* inj_switch: the injection switch. Shorts one ring stage's differential outputs during the pulse,
* through coupling capacitors, so that its gate drive is the whole supply.
*
* Ports: outp outn (the stage's outputs), pulse (from pulse_gen: vss between pulses, vdd during a
*        pulse, one per reference cycle, 33.1 ps wide at vdd/2 at ff, 44.3 ps at tt, 62.4 ps at ss:
*        deck injection, ip/pulse_gen.sp), vss. ring_osc puts it on stage 0 and a copy with pulse
*        at vss on stages 1 to 3 (dummies: every stage then carries the same off-switch load).
*
* Topology: outp -- Ccp -- ip -- Nsw -- in -- Ccn -- outn. Rp, Rn hold the inner nodes ip, in at vss
* in DC, so the switch's source and drain sit at vss +-0.12 V (the stage's swing, coupled through
* Cc) and its gate at vdd gives it VGS ~ vdd: strong inversion from a plain CMOS pulse, no boost.
* (A switch straight across outp/outn sees the stage's common mode of ~0.57 V: with its gate at vdd
* it had ~0.13 V of VGS, beta 0.02-0.05, docs/notes/ring-injection.md; the boosted gate that
* fixed it put nodes 0.3-0.43 V above vdd, docs/notes/injection-boost.md.)
* For the differential signal the short of ip to in is a short of outp to outn through Ccp and
* Ccn in series.
* Why Rp, Rn are small (5 kohm x rscale, R*Cc = 1 ns): the short equalises ip and in, and the
* capacitors keep that charge; with 200 kohm (40 ns) the capacitors "learned" the ring's phase at
* the pulse, the short then had nothing left to remove, and a ring off frequency crept away at
* ~0.9 ps a reference cycle instead of locking (docs/notes/injection-ac-coupled-switch.md).
* R*Cc is 1 ns x rscale x cscale (1 ns at tt, 1.44 ns at ss, 0.64 ns at ff), and that memory
* decays to exp(-T_ref/(R*Cc)) over a reference period: 1.8 % at tt (4 ns), 9.9 % at ss (300 MHz),
* 0.04 % at ff (200 MHz). Seen from the stage, Rp in series with Ccp is ~5 kohm to ground at
* 4 GHz (Ccp is 199 ohm there at tt), some 10 times the stage's triode load: a small resistive
* load, ~1.5 uW of loss.
* Sizes: Cc = 200 fF x cscale per side (the stage's own node is ~150 fF: the short can remove
*   about Cc/(Cc + Cstage) of the stage's differential charge), Nsw nfin 48 (on-resistance at
*   VGS = vdd with the inner nodes at vss: 111 ohm at tt, 86 ohm at ff, 152 ohm at ss; deck
*   bias_switch_op, schematic), so the short is limited by Cc and the pulse width rather than by
*   the switch (an estimate: Ron/2 a side with Cc in series with the stage's ~150 fF gives about
*   5 ps at tt and 8 ps at ss, against pulses of 44 and 62 ps). Figures (deck injection,
*   schematic, M1 = 6, steps of +-10 ps at the injection null, read one reference cycle later;
*   docs/notes/bbpd-null-offset.md): beta_early / beta_late 0.40 / 0.48 at tt, 0.36 / 0.41 at ff.
*   At ss that deck gave 0.15 / 0.29 from a lock that had not settled (its null's spread 3.85 ps
*   against the 1 ps limit), so not the null's figures; the model bench's fit at ss (python3
*   benches/model.py ss, standalone, leaves of commit 617e7c8; docs/notes/model-bench.md) found no
*   pull on the early side: beta_early -0.009, beta_late 0.307 (open: the pulse covers 30 % of the
*   period there).
* Stress: every terminal stays within vss - 0.15 V .. vdd (the inner nodes swing about vss by the
*   coupled part of the stage's swing; a drain at -0.12 V forward-biases its junction to the
*   bulk by 0.12 V, far below conduction); |VGS|, |VGD| <= vdd + 0.12 V.
* Wire load on the inner nodes (the nets this block drives); outp/outn are loaded by the ring_cell.
.subckt inj_switch outp outn pulse vss params: wmult=1
Ccp outp ip {200f*cscale}
Ccn outn in {200f*cscale}
Nsw ip pulse in vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=4.56e-06 pdej=4.56e-06
Rp ip vss {5k*rscale}
Rn in vss {5k*rscale}
Cw_ip ip vss {cwire*cscale*wmult}
Cw_in in vss {cwire*cscale*wmult}
.ends inj_switch
