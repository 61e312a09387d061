* band_bank: the band-select capacitor bank on one ring stage's outputs (NB = 5, 32 bands).
*
* Ports: outp outn (the stage's outputs), b4 b3 b2 b1 b0 (band code, CMOS, MSB first), vdd vss.
* Code direction: code up = more capacitance = frequency DOWN. Band 0 is the fastest, band 31 the
* slowest. A bit high switches its capacitors in.
*
* Topology, per bit k: outp -- Ck -- a_k -- Nsk -- b_k -- Ck -- outn, Ck = 2^k * CU. The switch
* Nsk (NMOS, gate = bit) sits between the two inner nodes, so for the ring's differential signal
* it sees a virtual ground: each output gets Ck to AC ground when the bit is on, and only the off
* switch's small junction capacitance in series with Ck when it is off. One switch per bit (not
* one per side) halves the switch count and, for the same loss, needs a quarter of the fins of
* two single-ended switches. Ra/Rb (1 Mohm each, ideal, times rscale) hold the inner nodes at vss
* in DC, so an on switch has its full gate drive (VGS = vdd) and an off switch sees only the
* capacitively coupled part of the swing (about +/-0.15 V about vss), too little to turn it on.
* Their time constant with Ck (>= 5 ns) is far longer than a ring period; they carry no static
* current (the inner nodes sit at vss).
* Cfix (per side, always in) sets the top of the range together with the ring's own parasitics.
*
* Sizes (from scratch sweeps of ring_osc at tt, ss, ff with 1.5 fF per side of placeholder load):
* the ring delay is ~1.8 ps per fF of load per side at ~1 mA and the replica's swing, with ~14 fF
* per side of its own parasitics (cell, off switches, dummies, wires, placeholder). The frequency
* spreads ~2x from ss to ff (docs/notes/ring-corner-spread.md), so the tt range is 2.2 to 8.2 GHz
* (band 31 code 0 to band 0 code 255) for ss to still reach 4.8 GHz and ff 3.2 GHz.
* CU = 5.8 fF (31 units = 180 fF switched), Cfix = 66 fF per side; the largest fractional band
* step (band 0 to 1) is ~5 % at tt, inside the DAC's span (~16 % at band 0).
* Switch sizes: bit k has 3*2^k fins (3 to 48). On-resistance of the MSB (48 fins, ~100 ohm) is
* ~15 % of the 93 fF capacitor's reactance at 4 GHz (~430 ohm, seen as Ron/2 per side), so the
* switched capacitor acts nearly fully; the off switch adds ~1 fF per side at the MSB.
* Wire load on every net driven here (the inner nodes); outp/outn are loaded by the ring_cell.
.subckt band_bank outp outn b4 b3 b2 b1 b0 vdd vss params: wmult=1
Cfp outp vss {66f*cscale}
Cfn outn vss {66f*cscale}
* bit 0
C0p outp a0 {5.8f*cscale}
C0n outn c0 {5.8f*cscale}
Ns0 a0 b0 c0 vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.85e-07 pdej=2.85e-07
Ra0 a0 vss {1meg*rscale}
Rc0 c0 vss {1meg*rscale}
* bit 1
C1p outp a1 {11.6f*cscale}
C1n outn c1 {11.6f*cscale}
Ns1 a1 b1 c1 vss nmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=5.7e-07 pdej=5.7e-07
Ra1 a1 vss {1meg*rscale}
Rc1 c1 vss {1meg*rscale}
* bit 2
C2p outp a2 {23.2f*cscale}
C2n outn c2 {23.2f*cscale}
Ns2 a2 b2 c2 vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=1.14e-06 pdej=1.14e-06
Ra2 a2 vss {1meg*rscale}
Rc2 c2 vss {1meg*rscale}
* bit 3
C3p outp a3 {46.4f*cscale}
C3n outn c3 {46.4f*cscale}
Ns3 a3 b3 c3 vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=2.28e-06 pdej=2.28e-06
Ra3 a3 vss {1meg*rscale}
Rc3 c3 vss {1meg*rscale}
* bit 4
C4p outp a4 {92.8f*cscale}
C4n outn c4 {92.8f*cscale}
Ns4 a4 b4 c4 vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=4.56e-06 pdej=4.56e-06
Ra4 a4 vss {1meg*rscale}
Rc4 c4 vss {1meg*rscale}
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
.ends band_bank
