* band_bank: the band-select capacitor bank on one ring stage's outputs (NB = 6, 64 bands).
*
* Ports: outp outn (the stage's outputs), b5 b4 b3 b2 b1 b0 (band code, CMOS, MSB first), vdd vss.
* Code direction: code up = more capacitance = frequency DOWN. Band 0 is the fastest, band 63 the
* slowest. A bit high switches its capacitors in. Plain binary: the capacitors and the switches
* both scale with 2^k, so the off-state load of a bit (its capacitor in series with its switch's
* junctions) scales with 2^k too, and the load is linear in the code: monotonic with no decoder.
*
* Topology, per bit k: outp -- Ck -- a_k -- Nsk -- c_k -- Ck -- outn, Ck = 2^k * CU. The switch
* Nsk (NMOS, gate = bit) sits between the two inner nodes, so for the ring's differential signal
* it sees a virtual ground: each output gets Ck to AC ground when the bit is on, and only the off
* switch's small junction capacitance in series with Ck when it is off. One switch per bit (not
* one per side) halves the switch count and, for the same loss, needs a quarter of the fins of
* two single-ended switches. Ra/Rc (1 Mohm each, ideal, times rscale) hold the inner nodes at vss
* in DC, so an on switch has its full gate drive (VGS = vdd) and an off switch sees only the
* capacitively coupled part of the swing, too little to turn it on. Their time constant with Ck
* (>= 3.8 ns) is far longer than a ring period; they carry no static current.
* Cfix (per side, always in) sets the top of the range together with the ring's own parasitics.
*
* Sizes (bench ring, benches/ring.py, schematic, with junctions and the taps' input networks):
* CU = 3.8 fF (63 units = 239 fF switched per side), Cfix = 54 fF per side. The range must hold at
* both process ends: the slow corner at 105 C reaches its top with band 0 at code 1023, the fast
* corner at -20 C its bottom with band 63 at code 0, and the frequency moves ~1.8x between them
* (cscale 1.2 against 0.8 on these capacitors, and the swing). Cfix was cut from 66 fF (with
* junctions the slow top had fallen to 4.55 GHz) so that band 0 reaches ~6 GHz at ss 105 C, and CU
* set so that band 63 sits near 2.8 GHz at ff -20 C (docs/notes/ring-range-junctions.md). The
* fractional band step is largest at band 0 (CU over the fixed load, ~3 %) and ~1 % at band 63,
* inside the DAC's span (9.3 % or more: bench ring, ss 105 C and ff -20 C) at every corner run.
* Switch sizes: bit k has 2*2^k fins (2 to 64). On-resistance of the MSB (64 fins, VGS = vdd, inner
* nodes at vss): 83 ohm at tt, 114 ohm at ss, 64 ohm at ff; seen as Ron/2 per side it is 12.7 % of
* the 122 fF capacitor's reactance at 4 GHz (327 ohm) at tt, 20.9 % at ss and 7.9 % at ff (the
* capacitor times cscale; deck bias_switch_op, schematic), so the switched capacitor acts nearly
* fully.
* Wire load on every net driven here (the inner nodes); outp/outn are loaded by the ring_cell.
.subckt band_bank outp outn b5 b4 b3 b2 b1 b0 vdd vss params: wmult=1
Cfp outp vss {54f*cscale}
Cfn outn vss {54f*cscale}
* bit 0
C0p outp a0 {3.8f*cscale}
C0n outn c0 {3.8f*cscale}
Ns0 a0 b0 c0 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Ra0 a0 vss {1meg*rscale}
Rc0 c0 vss {1meg*rscale}
* bit 1
C1p outp a1 {7.6f*cscale}
C1n outn c1 {7.6f*cscale}
Ns1 a1 b1 c1 vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=3.8e-07 pdej=3.8e-07
Ra1 a1 vss {1meg*rscale}
Rc1 c1 vss {1meg*rscale}
* bit 2
C2p outp a2 {15.2f*cscale}
C2n outn c2 {15.2f*cscale}
Ns2 a2 b2 c2 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=7.6e-07 pdej=7.6e-07
Ra2 a2 vss {1meg*rscale}
Rc2 c2 vss {1meg*rscale}
* bit 3
C3p outp a3 {30.4f*cscale}
C3n outn c3 {30.4f*cscale}
Ns3 a3 b3 c3 vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.52e-06 pdej=1.52e-06
Ra3 a3 vss {1meg*rscale}
Rc3 c3 vss {1meg*rscale}
* bit 4
C4p outp a4 {60.8f*cscale}
C4n outn c4 {60.8f*cscale}
Ns4 a4 b4 c4 vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.04e-06 pdej=3.04e-06
Ra4 a4 vss {1meg*rscale}
Rc4 c4 vss {1meg*rscale}
* bit 5
C5p outp a5 {121.6f*cscale}
C5n outn c5 {121.6f*cscale}
Ns5 a5 b5 c5 vss nmos_lvt l=21n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=6.08e-06 pdej=6.08e-06
Ra5 a5 vss {1meg*rscale}
Rc5 c5 vss {1meg*rscale}
* wire loads of the inner nodes
Cw_a0 a0 vss {cwire*cscale*wmult}
Cw_c0 c0 vss {cwire*cscale*wmult}
Cw_a1 a1 vss {cwire*cscale*wmult}
Cw_c1 c1 vss {cwire*cscale*wmult}
Cw_a2 a2 vss {cwire*cscale*wmult}
Cw_c2 c2 vss {cwire*cscale*wmult}
Cw_a3 a3 vss {cwire*cscale*wmult}
Cw_c3 c3 vss {cwire*cscale*wmult}
Cw_a4 a4 vss {cwire*cscale*wmult}
Cw_c4 c4 vss {cwire*cscale*wmult}
Cw_a5 a5 vss {cwire*cscale*wmult}
Cw_c5 c5 vss {cwire*cscale*wmult}
.ends band_bank
