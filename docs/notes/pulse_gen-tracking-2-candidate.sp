* CANDIDATE, NOT USED BY THE MACRO: a pulse_gen whose pulse width and clk_bb place follow the ring
* (docs/notes/pulse_gen-tracking-2.md). The product keeps ip/pulse_gen.sp. To use it, ring_osc must
* bring out its tail bias vbn as a port and ilcm_analog must pass vbn and the band bits:
*   xpg ref_g tr4 tr3 tr2 tr1 tr0 vbn b5 b4 b3 b2 b1 b0 pulse clk_bb vdd vss pulse_gen
* (benches/pulse_share.py runs it with a bench copy of ring_osc that brings vbn out).
*
* pulse_gen: one injection pulse per rising reference edge (0 .. vdd, CMOS), and the bang-bang
* detector's clock clk_bb from the same edge, with a 5-bit trim of clk_bb (tr4..tr0).
* Why: the ring's period is set by its capacitance (fixed part + band bank, x cscale) over the tail
* current that vbn sets; a CMOS inverter chain follows neither (the product's pulse is 10 % of the
* period at ff and 30 % at ss). Here the width and the clock's place come from two ramps: a node
* precharged to vdd and discharged by a copy of the ring's tail current (gate on vbn, l=42n as the
* tails) into a scaled copy of the ring stage's capacitance (band bank at 1/16 on the same band
* bits, times cscale, plus a MOS gate load for the ring's device capacitance). A ramp's time to an
* inverter's trip point is C x (vdd - Vtrip) / I, the same C/I as a ring stage's delay.
* Unlike the replica-stage candidate (docs/notes/pulse_gen-ring-tracking.md, 0.6 mA of static
* current in differential replica stages), a ramp draws current only while it falls: ~15 uA in all.
*
* Topology
*   ref -> Ni1 -> rb -> Ni2 -> s (rises at the reference's rising edge).
*   Clock ramp rc (from s): precharge PMOS Ncpre (gate s) to vdd; when s rises, switch Ncsw (gate
*     s) lets the current source Ncsrc (gate vbn) discharge rc. Load on rc: band copy (Ccf fixed,
*     Cc0..Cc5 binary, each to a bottom plate qcK that PMOS Ncb_K ties to vdd when bit K is on),
*     MOS load Ncld, 31 trim cells. rc -> Nc1 (inverter) -> c1 rises -> clock NAND ck_g = NAND(c1,
*     vdd) falls -> Nckd -> clk_bb rises (the detector's sampling edge).
*   Pulse path: s -> four inverters (Nk1..Nk4) -> sp. Start: sp -> Na1 -> Na2 -> a2 rises. End ramp
*     re (from sp), a twin of the clock ramp without the trim cells (Nepre, Nesw, Nesrc, band copy,
*     Neld) -> Nd1 -> Nd2 -> d2 falls. pu_g = NAND(a2, d2) is low from a2's rise to d2's fall;
*     Npd drives pulse (and the switch gate) from vdd: no boost, no node above vdd.
*   Width = the end ramp's time to Nd1's trip (tracks the ring) plus the difference of two inverter
*     pairs of one size (Nd1/Nd2 against Na1/Na2, a few ps).
*   The four inverters Nk1..Nk4 delay the pulse, not the clock: clk_bb's place against the pulse
*     centre is the clock ramp's time less half the end ramp's (ring-tracking) less about five
*     CMOS inverter delays, so the clock leads more where CMOS is slow (ss 105 C). The detector's
*     null had moved the same way (about 15 ps earlier against the pulse centre at ss than at tt
*     in the replica-stage candidate, most likely the StrongARM's decision delay; not measured
*     with this design).
*   Glitch at the falling reference edge: when sp falls, a2 falls after two fast inverters while
*     re recharges through the 1-fin Nepre (tens of ps) before d2 rises, so a2 and d2 are never
*     high together after the pulse.
*   Trim: 31 unit cells on rc (0.3 fF x cscale from rc to a bottom plate, a 1-fin PMOS from the
*     plate to vdd, gate hK = NOT trK, 10 Mohm x rscale from the plate to vdd); bit k drives 2^k
*     cells. A cell whose PMOS is on loads rc with its capacitor, so code up = clk_bb later; 16 is
*     the nominal. The bottom plate sits at vdd and moves down with the falling ramp, so an off
*     PMOS (gate at vdd) stays off and no junction is forward-biased; the same holds for the band
*     copies (the NMOS-to-vss cell of a falling node conducts below vss: docs/notes/pulse_gen-trim.md).
*     The trim step is a capacitance over the ramp current, so it follows C/I too.
*   Inverters Ng0..Ng5 and Nh0..Nh4 (1 fin) make the active-low gates of the band and trim PMOS.
*   Load twin Nplt on pulse: the injection switch's gate (2.25 fF at tt) is lighter than the two
*     detectors' clock inputs (7.84 fF at tt; deck of the two loads, scratch), so an inverter gate
*     of 46 fins a side (1.90 fF per 16 fins) brings pulse to the clock's load: equal drivers
*     (Npd, Nckd: PMOS 16, NMOS 10) on equal loads, so their edges move alike over corners.
*
* Sizes (physical reasons)
*   Ncsrc 54 fins, Nesrc 44 fins, l=42n: the tails' length and density (~3.6 uA a fin at vbn), so
*     the ramp current is the tail current over a fixed ratio at every corner, code and
*     temperature (~160 and ~195 uA while a ramp runs, nothing between ramps). Nesrc sets the
*     width (~17 % of the period at tt), Ncsrc the clock's place at the mid trim code.
*   Ncsw, Nesw 20 fins: in series above the source, a cascode while rc is high; wide enough that
*     the source stays saturated down to the trip point.
*   Precharge PMOS 1 fin: recharges a ramp in tens of ps after the falling reference edge (time
*     enough in the 1.6 to 2.5 ns half period), slow enough to keep the glitch margin above.
*   Band copy: band_bank's CU (3.8 fF) and Cfix (54 fF) at 1/16 (0.2375 fF x 2^k, 3.375 fF), x
*     cscale; bottom-plate PMOS fins max(1, 2^k/2), so the largest cell's R x C stays under 10 ps,
*     inside the ramp; 10 Mohm x rscale to vdd on each plate for the operating point
*     (docs/notes/pulse_gen-switched-cap-op.md).
*   Ncld, Neld (NMOS 50, PMOS 1): the ring stage's device capacitance (~118 fF at a stage, from
*     the ring's periods at bands 8, 27, 60) at about 1/16, as MOS gate capacitance that does not
*     follow cscale, as the ring's does not; the 1-fin PMOS only keeps the output defined.
*   Rail and ramp-detector inverters 2 fins, NANDs 4 fins, drivers PMOS 16 / NMOS 10: as in
*     ip/pulse_gen.sp (edges of a few ps into the switch gate and the detector clocks).
*   Trim unit 0.3 fF: 0.37 ps a code at tt, 0.42 at ss, 0.30 at ff (pulse_gen alone at the ring's
*     vbn, scratch) against 0.37, 0.67, 0.20 in ip/pulse_gen.sp.
* Figures: docs/notes/pulse_gen-tracking-2.md (benches/pulse_share.py).
* Junctions and stress: every node stays between vss and vdd (the bottom plates move between
*   vdd and about vdd - 0.7 V x C/(C + Cplate), above vss); no device sees more than vdd.
* Ports: ref (in, CMOS), tr4..tr0 (trim, CMOS, MSB first, code up = clk_bb later, 16 nominal),
*   vbn (in: the ring's tail bias from tail_dac; gates only), b5..b0 (in: the ring's band code,
*   CMOS, MSB first), pulse (out, 0 .. vdd, to the inj_switch gate), clk_bb (out, CMOS, to both
*   bbpd clock inputs; high from the rising to the falling reference edge), vdd, vss. vbn and the
*   band bits are the ports beyond the blocks page's: the ramps need the ring's current and band.
*   en low: vbn at vss (tail_dac pulls it down), the sources carry nothing, no static current.
* The device lines' junction fields are written by python3 benches/junctions.py --write FILE.
.subckt pulse_gen ref tr4 tr3 tr2 tr1 tr0 vbn b5 b4 b3 b2 b1 b0 pulse clk_bb vdd vss params: wmult=1
Ni1n rb ref vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Ni1p rb ref vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ni2n s rb vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Ni2p s rb vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ng0n g0 b0 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Ng0p g0 b0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng1n g1 b1 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Ng1p g1 b1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng2n g2 b2 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Ng2p g2 b2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng3n g3 b3 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Ng3p g3 b3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng4n g4 b4 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Ng4p g4 b4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng5n g5 b5 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Ng5p g5 b5 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nh0n h0 tr0 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Nh0p h0 tr0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nh1n h1 tr1 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Nh1p h1 tr1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nh2n h2 tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Nh2p h2 tr2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nh3n h3 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Nh3p h3 tr3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nh4n h4 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.738e-16 adej=9.18e-16 psej=4.903e-08 pdej=9.5e-08
Nh4p h4 tr4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ncpre rc s vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ncsw rc s xc vss nmos_lvt l=21n nfin=20 asej=9.18e-15 adej=1.836e-14 psej=9.5e-07 pdej=1.9e-06
Ncsrc xc vbn vss vss nmos_lvt l=42n nfin=54 asej=2.559e-14 adej=2.479e-14 psej=2.648e-06 pdej=2.565e-06
Ccf rc vss {3.375f*cscale}
Cc0 rc qc0 {0.2375f*cscale}
Ncb0 qc0 g0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rc0 qc0 vdd {10meg*rscale}
Cc1 rc qc1 {0.475f*cscale}
Ncb1 qc1 g1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rc1 qc1 vdd {10meg*rscale}
Cc2 rc qc2 {0.95f*cscale}
Ncb2 qc2 g2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Rc2 qc2 vdd {10meg*rscale}
Cc3 rc qc3 {1.9f*cscale}
Ncb3 qc3 g3 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Rc3 qc3 vdd {10meg*rscale}
Cc4 rc qc4 {3.8f*cscale}
Ncb4 qc4 g4 vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Rc4 qc4 vdd {10meg*rscale}
Cc5 rc qc5 {7.6f*cscale}
Ncb5 qc5 g5 vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
Rc5 qc5 vdd {10meg*rscale}
Ncldn ldc rc vss vss nmos_lvt l=21n nfin=50 asej=2.369e-14 adej=4.59e-14 psej=2.452e-06 pdej=4.75e-06
Ncldp ldc rc vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ct0 rc tu0 {0.3f*cscale}
Nt0 tu0 h0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt0 tu0 vdd {10meg*rscale}
Ct1 rc tu1 {0.3f*cscale}
Nt1 tu1 h1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt1 tu1 vdd {10meg*rscale}
Ct2 rc tu2 {0.3f*cscale}
Nt2 tu2 h1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt2 tu2 vdd {10meg*rscale}
Ct3 rc tu3 {0.3f*cscale}
Nt3 tu3 h2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt3 tu3 vdd {10meg*rscale}
Ct4 rc tu4 {0.3f*cscale}
Nt4 tu4 h2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt4 tu4 vdd {10meg*rscale}
Ct5 rc tu5 {0.3f*cscale}
Nt5 tu5 h2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt5 tu5 vdd {10meg*rscale}
Ct6 rc tu6 {0.3f*cscale}
Nt6 tu6 h2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt6 tu6 vdd {10meg*rscale}
Ct7 rc tu7 {0.3f*cscale}
Nt7 tu7 h3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt7 tu7 vdd {10meg*rscale}
Ct8 rc tu8 {0.3f*cscale}
Nt8 tu8 h3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt8 tu8 vdd {10meg*rscale}
Ct9 rc tu9 {0.3f*cscale}
Nt9 tu9 h3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt9 tu9 vdd {10meg*rscale}
Ct10 rc tu10 {0.3f*cscale}
Nt10 tu10 h3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt10 tu10 vdd {10meg*rscale}
Ct11 rc tu11 {0.3f*cscale}
Nt11 tu11 h3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt11 tu11 vdd {10meg*rscale}
Ct12 rc tu12 {0.3f*cscale}
Nt12 tu12 h3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt12 tu12 vdd {10meg*rscale}
Ct13 rc tu13 {0.3f*cscale}
Nt13 tu13 h3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt13 tu13 vdd {10meg*rscale}
Ct14 rc tu14 {0.3f*cscale}
Nt14 tu14 h3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt14 tu14 vdd {10meg*rscale}
Ct15 rc tu15 {0.3f*cscale}
Nt15 tu15 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt15 tu15 vdd {10meg*rscale}
Ct16 rc tu16 {0.3f*cscale}
Nt16 tu16 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt16 tu16 vdd {10meg*rscale}
Ct17 rc tu17 {0.3f*cscale}
Nt17 tu17 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt17 tu17 vdd {10meg*rscale}
Ct18 rc tu18 {0.3f*cscale}
Nt18 tu18 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt18 tu18 vdd {10meg*rscale}
Ct19 rc tu19 {0.3f*cscale}
Nt19 tu19 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt19 tu19 vdd {10meg*rscale}
Ct20 rc tu20 {0.3f*cscale}
Nt20 tu20 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt20 tu20 vdd {10meg*rscale}
Ct21 rc tu21 {0.3f*cscale}
Nt21 tu21 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt21 tu21 vdd {10meg*rscale}
Ct22 rc tu22 {0.3f*cscale}
Nt22 tu22 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt22 tu22 vdd {10meg*rscale}
Ct23 rc tu23 {0.3f*cscale}
Nt23 tu23 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt23 tu23 vdd {10meg*rscale}
Ct24 rc tu24 {0.3f*cscale}
Nt24 tu24 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt24 tu24 vdd {10meg*rscale}
Ct25 rc tu25 {0.3f*cscale}
Nt25 tu25 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt25 tu25 vdd {10meg*rscale}
Ct26 rc tu26 {0.3f*cscale}
Nt26 tu26 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt26 tu26 vdd {10meg*rscale}
Ct27 rc tu27 {0.3f*cscale}
Nt27 tu27 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt27 tu27 vdd {10meg*rscale}
Ct28 rc tu28 {0.3f*cscale}
Nt28 tu28 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt28 tu28 vdd {10meg*rscale}
Ct29 rc tu29 {0.3f*cscale}
Nt29 tu29 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt29 tu29 vdd {10meg*rscale}
Ct30 rc tu30 {0.3f*cscale}
Nt30 tu30 h4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rt30 tu30 vdd {10meg*rscale}
Nc1n c1 rc vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Nc1p c1 rc vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nckn1 ck_g c1 ck_s vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Nckn2 ck_s vdd vss vss nmos_lvt l=21n nfin=4 asej=1.895e-15 adej=1.836e-15 psej=1.961e-07 pdej=1.9e-07
Nckp1 ck_g c1 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nckp2 ck_g vdd vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nckdn clk_bb ck_g vss vss nmos_lvt l=21n nfin=10 asej=4.738e-15 adej=9.18e-15 psej=4.903e-07 pdej=9.5e-07
Nckdp clk_bb ck_g vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
Nk1n s1 s vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Nk1p s1 s vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nk2n s2 s1 vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Nk2p s2 s1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nk3n s3 s2 vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Nk3p s3 s2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nk4n sp s3 vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Nk4p sp s3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Na1n a1 sp vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Na1p a1 sp vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Na2n a2 a1 vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Na2p a2 a1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nepre re sp vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nesw re sp xe vss nmos_lvt l=21n nfin=20 asej=9.18e-15 adej=1.836e-14 psej=9.5e-07 pdej=1.9e-06
Nesrc xe vbn vss vss nmos_lvt l=42n nfin=44 asej=2.085e-14 adej=2.02e-14 psej=2.157e-06 pdej=2.09e-06
Cef re vss {3.375f*cscale}
Ce0 re qe0 {0.2375f*cscale}
Neb0 qe0 g0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Re0 qe0 vdd {10meg*rscale}
Ce1 re qe1 {0.475f*cscale}
Neb1 qe1 g1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Re1 qe1 vdd {10meg*rscale}
Ce2 re qe2 {0.95f*cscale}
Neb2 qe2 g2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Re2 qe2 vdd {10meg*rscale}
Ce3 re qe3 {1.9f*cscale}
Neb3 qe3 g3 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Re3 qe3 vdd {10meg*rscale}
Ce4 re qe4 {3.8f*cscale}
Neb4 qe4 g4 vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Re4 qe4 vdd {10meg*rscale}
Ce5 re qe5 {7.6f*cscale}
Neb5 qe5 g5 vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
Re5 qe5 vdd {10meg*rscale}
Neldn lde re vss vss nmos_lvt l=21n nfin=50 asej=2.369e-14 adej=4.59e-14 psej=2.452e-06 pdej=4.75e-06
Neldp lde re vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nd1n d1 re vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Nd1p d1 re vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nd2n d2 d1 vss vss nmos_lvt l=21n nfin=2 asej=9.476e-16 adej=1.836e-15 psej=9.806e-08 pdej=1.9e-07
Nd2p d2 d1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Npun1 pu_g a2 pu_s vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Npun2 pu_s d2 vss vss nmos_lvt l=21n nfin=4 asej=1.895e-15 adej=1.836e-15 psej=1.961e-07 pdej=1.9e-07
Npup1 pu_g a2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Npup2 pu_g d2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Npdn pulse pu_g vss vss nmos_lvt l=21n nfin=10 asej=4.738e-15 adej=9.18e-15 psej=4.903e-07 pdej=9.5e-07
Npdp pulse pu_g vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
Npltn plt pulse vss vss nmos_lvt l=21n nfin=46 asej=2.18e-14 adej=4.223e-14 psej=2.255e-06 pdej=4.37e-06
Npltp plt pulse vdd vdd pmos_lvt l=21n nfin=46 asej=2.111e-14 adej=4.223e-14 psej=2.185e-06 pdej=4.37e-06
Cw_rb rb vss {cwire*cscale*wmult}
Cw_s s vss {cwire*cscale*wmult}
Cw_g0 g0 vss {cwire*cscale*wmult}
Cw_g1 g1 vss {cwire*cscale*wmult}
Cw_g2 g2 vss {cwire*cscale*wmult}
Cw_g3 g3 vss {cwire*cscale*wmult}
Cw_g4 g4 vss {cwire*cscale*wmult}
Cw_g5 g5 vss {cwire*cscale*wmult}
Cw_h0 h0 vss {cwire*cscale*wmult}
Cw_h1 h1 vss {cwire*cscale*wmult}
Cw_h2 h2 vss {cwire*cscale*wmult}
Cw_h3 h3 vss {cwire*cscale*wmult}
Cw_h4 h4 vss {cwire*cscale*wmult}
Cw_rc rc vss {cwire*cscale*wmult}
Cw_xc xc vss {cwire*cscale*wmult}
Cw_qc0 qc0 vss {cwire*cscale*wmult}
Cw_qc1 qc1 vss {cwire*cscale*wmult}
Cw_qc2 qc2 vss {cwire*cscale*wmult}
Cw_qc3 qc3 vss {cwire*cscale*wmult}
Cw_qc4 qc4 vss {cwire*cscale*wmult}
Cw_qc5 qc5 vss {cwire*cscale*wmult}
Cw_ldc ldc vss {cwire*cscale*wmult}
Cw_tu0 tu0 vss {cwire*cscale*wmult}
Cw_tu1 tu1 vss {cwire*cscale*wmult}
Cw_tu2 tu2 vss {cwire*cscale*wmult}
Cw_tu3 tu3 vss {cwire*cscale*wmult}
Cw_tu4 tu4 vss {cwire*cscale*wmult}
Cw_tu5 tu5 vss {cwire*cscale*wmult}
Cw_tu6 tu6 vss {cwire*cscale*wmult}
Cw_tu7 tu7 vss {cwire*cscale*wmult}
Cw_tu8 tu8 vss {cwire*cscale*wmult}
Cw_tu9 tu9 vss {cwire*cscale*wmult}
Cw_tu10 tu10 vss {cwire*cscale*wmult}
Cw_tu11 tu11 vss {cwire*cscale*wmult}
Cw_tu12 tu12 vss {cwire*cscale*wmult}
Cw_tu13 tu13 vss {cwire*cscale*wmult}
Cw_tu14 tu14 vss {cwire*cscale*wmult}
Cw_tu15 tu15 vss {cwire*cscale*wmult}
Cw_tu16 tu16 vss {cwire*cscale*wmult}
Cw_tu17 tu17 vss {cwire*cscale*wmult}
Cw_tu18 tu18 vss {cwire*cscale*wmult}
Cw_tu19 tu19 vss {cwire*cscale*wmult}
Cw_tu20 tu20 vss {cwire*cscale*wmult}
Cw_tu21 tu21 vss {cwire*cscale*wmult}
Cw_tu22 tu22 vss {cwire*cscale*wmult}
Cw_tu23 tu23 vss {cwire*cscale*wmult}
Cw_tu24 tu24 vss {cwire*cscale*wmult}
Cw_tu25 tu25 vss {cwire*cscale*wmult}
Cw_tu26 tu26 vss {cwire*cscale*wmult}
Cw_tu27 tu27 vss {cwire*cscale*wmult}
Cw_tu28 tu28 vss {cwire*cscale*wmult}
Cw_tu29 tu29 vss {cwire*cscale*wmult}
Cw_tu30 tu30 vss {cwire*cscale*wmult}
Cw_c1 c1 vss {cwire*cscale*wmult}
Cw_ck_g ck_g vss {cwire*cscale*wmult}
Cw_ck_s ck_s vss {cwire*cscale*wmult}
Cw_clk_bb clk_bb vss {cwire*cscale*wmult}
Cw_s1 s1 vss {cwire*cscale*wmult}
Cw_s2 s2 vss {cwire*cscale*wmult}
Cw_s3 s3 vss {cwire*cscale*wmult}
Cw_sp sp vss {cwire*cscale*wmult}
Cw_a1 a1 vss {cwire*cscale*wmult}
Cw_a2 a2 vss {cwire*cscale*wmult}
Cw_re re vss {cwire*cscale*wmult}
Cw_xe xe vss {cwire*cscale*wmult}
Cw_qe0 qe0 vss {cwire*cscale*wmult}
Cw_qe1 qe1 vss {cwire*cscale*wmult}
Cw_qe2 qe2 vss {cwire*cscale*wmult}
Cw_qe3 qe3 vss {cwire*cscale*wmult}
Cw_qe4 qe4 vss {cwire*cscale*wmult}
Cw_qe5 qe5 vss {cwire*cscale*wmult}
Cw_lde lde vss {cwire*cscale*wmult}
Cw_d1 d1 vss {cwire*cscale*wmult}
Cw_d2 d2 vss {cwire*cscale*wmult}
Cw_pu_g pu_g vss {cwire*cscale*wmult}
Cw_pu_s pu_s vss {cwire*cscale*wmult}
Cw_pulse pulse vss {cwire*cscale*wmult}
Cw_plt plt vss {cwire*cscale*wmult}
.ends pulse_gen
