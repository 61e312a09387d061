* CANDIDATE, NOT USED BY THE MACRO: a ring-tracking pulse_gen tried as a design alternative (docs/notes/pulse_gen-ring-tracking.md).
* It needs ring_osc's vbn and vbp brought out as ports and the instance line
*   xpg ref_g tr4 tr3 tr2 tr1 tr0 vbn vbp b5 b4 b3 b2 b1 b0 pulse clk_bb vdd vss pulse_gen
* in ilcm_analog; the product keeps ip/pulse_gen.sp. Kept here so that the next attempt starts from it.
* pulse_gen: one injection pulse per rising reference edge (0 .. vdd, CMOS), and the bang-bang
* detector's clock (clk_bb) from the same edge and the same delay path, with a 5-bit trim of clk_bb
* (tr4..tr0). The delay that sets the pulse's width and clk_bb's place is a scaled replica of the
* ring's own stage (ring_cell's devices at 1/16 and 1/8, biased from the ring's vbn and vbp,
* loaded by copies of band_bank's capacitors switched by the same band bits), so that the width
* and the clock's place are a share of the ring's stage delay at every corner and band, not CMOS
* inverter delays.
*
* Topology
*   ref -> Ni1 (rb) -> Ni2 (ra): CMOS complement pair into the first replica stage.
*   Replica chain (pg_cell_1: ring_cell at 1/16, pair 8 fins, loads 6 fins at vbp, tail 18 fins
*     l=42n at vbn): R1 (ra, rb -> x1), R2 (x1 -> x2), R3 (x2 -> x3). R2 and R3 carry a 1/16 band
*     copy (pg_band_1) on the band bits; R1 only shapes the edge into R2.
*   Three phase interpolators of one size (pg_int_*: ring_cell at 1/8, loads 12 fins at vbp, two
*     input pairs whose tails, 36 fins l=42n in all, are split between R2's and R3's outputs), each
*     with a 1/8 band copy (pg_band_2):
*       Ps (all on R2)            -> xs: pulse start;
*       Pe (5/11 pair, 11/25 tail on R3) -> x4: pulse end, about 0.69 of a stage after xs;
*       Pc (12/4 pair, 27/9 tail on R3)  -> xc: clk_bb, about 0.25 of a stage after xs, plus the trim.
*     The three have the same load and current, so their output edges have one shape and the
*     converters' delays cancel in the width and in the clock's place
*     (docs/notes/pulse_gen-replica-converter.md).
*   Converters (pg_d2s, one per tap): the output that rises at the reference's rising edge into an
*     inverter (N2/P4) and a second inverter (N2/P2) to c; the other output into a twin of the
*     first inverter (load balance only).
*   Pulse: pu_g = NAND(cs, e), e = INV(ce) (falls at the end tap); Npd (P16/N10) drives pulse, and
*     so the switch gate, from vdd: no boost, no node above vdd.
*   clk_bb: ck_g = NAND(cc, vdd), a replica of the pulse NAND; Nckd (a copy of Npd) drives clk_bb.
*     Its rising edge is the detector's sampling edge.
*   Trim: 31 unit cells on Pc's two outputs (one per side: 0.4 fF x cscale from the output to a
*     bottom plate, a 1-fin NMOS from the bottom plate to vss with its gate on the bit, 1 Mohm x
*     rscale holding the plate at vss); bit k drives 2^k cells. A cell whose switch is on loads Pc
*     with its capacitor, so code up = clk_bb later; mid code 16 is the nominal.
*   Band copies: per bit and side a capacitor (band_bank's CU times 1/16 or 1/8, and the fixed
*     capacitor alike) behind a transmission gate (NMOS gate = bit, PMOS gate = inverted bit, from
*     six inverters Ng*), 10 Mohm x rscale to vdd on each inner node for the operating point
*     (docs/notes/pulse_gen-switched-cap-op.md). Single-ended, not band_bank's differential switch:
*     the replica stages switch fully (0.29 .. 0.7 V at tt), and an AC-coupled switch across that
*     swing would see 0.8 V across its channel and turn on below vss.
* Why the replica stages switch fully and are slower than the ring's: a stage driven by one edge
*   settles to its full swing; its crossing-to-crossing delay is ~1.9 x the ring's T/8 at tt (55 ps
*   against 32 ps), so the width is set by the interpolation weight (0.69 of a stage), not by a
*   count of stages.
*
* Sizes (physical reasons)
*   Replica stages at 1/16 (chain) and 1/8 (interpolators) of ring_cell: the same current density
*     and vbp as the ring, so the same swing and the same C/I; 1/8 for the interpolators so that a
*     tail can be split in whole fins. Their current (~0.58 mA in all at tt) is the price of
*     tracking; half the sizes would halve it and double the mismatch (not run).
*   Converter first inverter N2/P4: trip point near 0.39 V, inside the replica's swing at every
*     corner; its static current with its input at the low level is a few uA.
*   NANDs 4 fins, drivers P16/N10 and the trim cells: as the pulse and clock loads need (48-fin
*     switch gate; two detector clocks).
*   Trim unit 0.4 fF: about 0.3 ps a code at tt in the deck's replay.
* Figures (schematic, deck injection, band/DAC tt 27/512, ss 8/512, ff 60/512, trim code 16 unless
*   named; runs SUFFIX=_c1 bash benches/run_block.sh injection tt|ss, and _c1n at ff):
*   pulse width 46.9 ps = 18.3 % of the ring period at tt, 35.6 ps = 17.1 % at ss (4.81 GHz),
*   58.5 ps = 17.9 % at ff (3.06 GHz); beta early/late 0.373/0.464 tt, 0.388/0.610 ss, 0.227/0.253 ff (ring locked 17.5 ps late against the pulse centre); pulse_gen supply
*   596 uA tt, 572 uA ss, 624 uA ff. Trim (replay): 0.30 ps a code at tt, 0.40 at ss; ff not reached (scratch, pulse_gen alone: 0.205).
*   Detector null against the injection null (e_off): tt -4.05 ps at code 0 (null near code 13);
*   ss +18.9 ps at code 0: the null lies some 47 codes below code 0, outside the trim (open: the
*   null moves ~15 ps against the pulse centre from tt to ss, more than the clock's tracking place
*   follows; docs/notes/pulse_gen-ring-tracking.md); ff: not reached in the deck; clk_bb sits 7.3 ps
*   before the pulse centre there (locked), where the old design's null was 8 ps after it, so the
*   null is likely outside the trim at ff too (an estimate, not a measurement).
* Deck pulse_gen (tt, stand-in stage, two real detectors, bench bias sources, code 16;
*   SUFFIX=_h1 bash benches/run_block.sh pulse_gen tt): width 46.8 ps, clk_bb rise 1.39 ps after
*   the pulse centre (-4.25 at code 0, +6.55 at 31: 0.348 ps a code), ref to pulse centre 141 ps,
*   pulse edges 10.4 / 8.9 ps, clk_bb rise 16.8 ps (10-90 %), pulse peak vdd + 13 mV (coupling),
*   416 uW at 250 MHz (almost all the replica stages' static current); +3.6 ps with 1.5 fF more a
*   detector, +1.7 ps with every wire load doubled.
* Junctions and stress: every node stays between vss and vdd except the trim cells' bottom plates,
*   which the coupled part of Pc's swing moves about vss (about +-0.25 V, estimated from the
*   capacitor ratio, not measured); no device sees more than vdd across its gate or channel.
* Ports: ref (in, CMOS), tr4 tr3 tr2 tr1 tr0 (trim code, CMOS, MSB first; code up = clk_bb later,
*   16 = nominal), vbn vbp (in: the ring's tail and load bias, from ring_osc; gates only),
*   b5..b0 (in: the ring's band code, CMOS, MSB first), pulse (out, 0 .. vdd, to the inj_switch
*   gate), clk_bb (out, CMOS, to both bbpd clock inputs; high from the rising to the falling
*   reference edge, delayed alike), vdd, vss. en low (vbn and vbp at vss; read from the circuit,
*   not simulated): the replica tails are off and their outputs at vdd, pulse low, clk_bb high, and
*   no static path.
* Subcircuits in this file: pg_cell_1 (replica stage), pg_int_* (interpolators), pg_band_1 and
*   pg_band_2 (band copies), pg_d2s (converter), pulse_gen.
* pg_cell_1: ring_cell at 1/16 (pair 8, loads 6 at vbp, tail 18 l=42n at vbn).
.subckt pg_cell_1 inp inn outp outn vbp vbn vdd vss params: wmult=1
Nm1 outn inp tail vss nmos_lvt l=21n nfin=8 asej=4.896e-15 adej=7.344e-15 psej=5.067e-07 pdej=7.6e-07
Nm2 outp inn tail vss nmos_lvt l=21n nfin=8 asej=4.896e-15 adej=7.344e-15 psej=5.067e-07 pdej=7.6e-07
Nl1 outn vbp vdd vdd pmos_lvt l=21n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=2.85e-07 pdej=5.7e-07
Nl2 outp vbp vdd vdd pmos_lvt l=21n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=2.85e-07 pdej=5.7e-07
Nt tail vbn vss vss nmos_lvt l=42n nfin=18 asej=1.652e-14 adej=1.102e-14 psej=1.71e-06 pdej=1.14e-06
Cw_outp outp vss {cwire*cscale*wmult}
Cw_outn outn vss {cwire*cscale*wmult}
Cw_tail tail vss {cwire*cscale*wmult}
.ends pg_cell_1
* pg_int_*: ring_cell at 1/8 with two input pairs (a from R2, b from R3) on split tails.
.subckt pg_int_16_0 ap an bp bn outp outn vbp vbn vdd vss params: wmult=1
Nma1 outn ap taila vss nmos_lvt l=21n nfin=16 asej=9.792e-15 adej=1.469e-14 psej=1.013e-06 pdej=1.52e-06
Nma2 outp an taila vss nmos_lvt l=21n nfin=16 asej=9.792e-15 adej=1.469e-14 psej=1.013e-06 pdej=1.52e-06
Nta taila vbn vss vss nmos_lvt l=42n nfin=36 asej=3.305e-14 adej=2.203e-14 psej=3.42e-06 pdej=2.28e-06
Cw_taila taila vss {cwire*cscale*wmult}
Nl1 outn vbp vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=5.7e-07 pdej=1.14e-06
Nl2 outp vbp vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=5.7e-07 pdej=1.14e-06
Cw_outp outp vss {cwire*cscale*wmult}
Cw_outn outn vss {cwire*cscale*wmult}
.ends pg_int_16_0
.subckt pg_int_5_11 ap an bp bn outp outn vbp vbn vdd vss params: wmult=1
Nma1 outn ap taila vss nmos_lvt l=21n nfin=5 asej=3.06e-15 adej=2.295e-15 psej=3.167e-07 pdej=2.375e-07
Nma2 outp an taila vss nmos_lvt l=21n nfin=5 asej=3.06e-15 adej=2.295e-15 psej=3.167e-07 pdej=2.375e-07
Nta taila vbn vss vss nmos_lvt l=42n nfin=11 asej=5.049e-15 adej=6.732e-15 psej=5.225e-07 pdej=6.967e-07
Cw_taila taila vss {cwire*cscale*wmult}
Nmb1 outn bp tailb vss nmos_lvt l=21n nfin=11 asej=6.732e-15 adej=5.049e-15 psej=6.967e-07 pdej=5.225e-07
Nmb2 outp bn tailb vss nmos_lvt l=21n nfin=11 asej=6.732e-15 adej=5.049e-15 psej=6.967e-07 pdej=5.225e-07
Ntb tailb vbn vss vss nmos_lvt l=42n nfin=25 asej=1.147e-14 adej=1.53e-14 psej=1.188e-06 pdej=1.583e-06
Cw_tailb tailb vss {cwire*cscale*wmult}
Nl1 outn vbp vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=5.7e-07 pdej=1.14e-06
Nl2 outp vbp vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=5.7e-07 pdej=1.14e-06
Cw_outp outp vss {cwire*cscale*wmult}
Cw_outn outn vss {cwire*cscale*wmult}
.ends pg_int_5_11
.subckt pg_int_12_4 ap an bp bn outp outn vbp vbn vdd vss params: wmult=1
Nma1 outn ap taila vss nmos_lvt l=21n nfin=12 asej=7.344e-15 adej=5.508e-15 psej=7.6e-07 pdej=5.7e-07
Nma2 outp an taila vss nmos_lvt l=21n nfin=12 asej=7.344e-15 adej=5.508e-15 psej=7.6e-07 pdej=5.7e-07
Nta taila vbn vss vss nmos_lvt l=42n nfin=27 asej=1.239e-14 adej=1.652e-14 psej=1.283e-06 pdej=1.71e-06
Cw_taila taila vss {cwire*cscale*wmult}
Nmb1 outn bp tailb vss nmos_lvt l=21n nfin=4 asej=2.448e-15 adej=1.836e-15 psej=2.533e-07 pdej=1.9e-07
Nmb2 outp bn tailb vss nmos_lvt l=21n nfin=4 asej=2.448e-15 adej=1.836e-15 psej=2.533e-07 pdej=1.9e-07
Ntb tailb vbn vss vss nmos_lvt l=42n nfin=9 asej=4.131e-15 adej=5.508e-15 psej=4.275e-07 pdej=5.7e-07
Cw_tailb tailb vss {cwire*cscale*wmult}
Nl1 outn vbp vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=5.7e-07 pdej=1.14e-06
Nl2 outp vbp vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=5.7e-07 pdej=1.14e-06
Cw_outp outp vss {cwire*cscale*wmult}
Cw_outn outn vss {cwire*cscale*wmult}
.ends pg_int_12_4
* pg_band_1 / pg_band_2: band_bank's capacitors at 1/16 / 1/8 behind transmission gates
* (switch fins 2*2^k times the scale, at least 1).
.subckt pg_band_1 outp outn b5 b4 b3 b2 b1 b0 g5 g4 g3 g2 g1 g0 vdd vss params: wmult=1
Cfp outp vss {3.375f*cscale}
Cfn outn vss {3.375f*cscale}
Ns0p outp g0 q0p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn0p outp b0 q0p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C0p q0p vss {0.2375f*cscale}
R0p q0p vdd {10meg*rscale}
Cw_q0p q0p vss {cwire*cscale*wmult}
Ns0n outn g0 q0n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn0n outn b0 q0n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C0n q0n vss {0.2375f*cscale}
R0n q0n vdd {10meg*rscale}
Cw_q0n q0n vss {cwire*cscale*wmult}
Ns1p outp g1 q1p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn1p outp b1 q1p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C1p q1p vss {0.475f*cscale}
R1p q1p vdd {10meg*rscale}
Cw_q1p q1p vss {cwire*cscale*wmult}
Ns1n outn g1 q1n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn1n outn b1 q1n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C1n q1n vss {0.475f*cscale}
R1n q1n vdd {10meg*rscale}
Cw_q1n q1n vss {cwire*cscale*wmult}
Ns2p outp g2 q2p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn2p outp b2 q2p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C2p q2p vss {0.95f*cscale}
R2p q2p vdd {10meg*rscale}
Cw_q2p q2p vss {cwire*cscale*wmult}
Ns2n outn g2 q2n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn2n outn b2 q2n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C2n q2n vss {0.95f*cscale}
R2n q2n vdd {10meg*rscale}
Cw_q2n q2n vss {cwire*cscale*wmult}
Ns3p outp g3 q3p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn3p outp b3 q3p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C3p q3p vss {1.9f*cscale}
R3p q3p vdd {10meg*rscale}
Cw_q3p q3p vss {cwire*cscale*wmult}
Ns3n outn g3 q3n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn3n outn b3 q3n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C3n q3n vss {1.9f*cscale}
R3n q3n vdd {10meg*rscale}
Cw_q3n q3n vss {cwire*cscale*wmult}
Ns4p outp g4 q4p vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.9e-07 pdej=9.5e-08
Nn4p outp b4 q4p vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.9e-07 pdej=9.5e-08
C4p q4p vss {3.8f*cscale}
R4p q4p vdd {10meg*rscale}
Cw_q4p q4p vss {cwire*cscale*wmult}
Ns4n outn g4 q4n vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.9e-07 pdej=9.5e-08
Nn4n outn b4 q4n vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.9e-07 pdej=9.5e-08
C4n q4n vss {3.8f*cscale}
R4n q4n vdd {10meg*rscale}
Cw_q4n q4n vss {cwire*cscale*wmult}
Ns5p outp g5 q5p vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
Nn5p outp b5 q5p vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
C5p q5p vss {7.6f*cscale}
R5p q5p vdd {10meg*rscale}
Cw_q5p q5p vss {cwire*cscale*wmult}
Ns5n outn g5 q5n vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
Nn5n outn b5 q5n vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
C5n q5n vss {7.6f*cscale}
R5n q5n vdd {10meg*rscale}
Cw_q5n q5n vss {cwire*cscale*wmult}
.ends pg_band_1
.subckt pg_band_2 outp outn b5 b4 b3 b2 b1 b0 g5 g4 g3 g2 g1 g0 vdd vss params: wmult=1
Cfp outp vss {6.75f*cscale}
Cfn outn vss {6.75f*cscale}
Ns0p outp g0 q0p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn0p outp b0 q0p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C0p q0p vss {0.475f*cscale}
R0p q0p vdd {10meg*rscale}
Cw_q0p q0p vss {cwire*cscale*wmult}
Ns0n outn g0 q0n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn0n outn b0 q0n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C0n q0n vss {0.475f*cscale}
R0n q0n vdd {10meg*rscale}
Cw_q0n q0n vss {cwire*cscale*wmult}
Ns1p outp g1 q1p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn1p outp b1 q1p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C1p q1p vss {0.95f*cscale}
R1p q1p vdd {10meg*rscale}
Cw_q1p q1p vss {cwire*cscale*wmult}
Ns1n outn g1 q1n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn1n outn b1 q1n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C1n q1n vss {0.95f*cscale}
R1n q1n vdd {10meg*rscale}
Cw_q1n q1n vss {cwire*cscale*wmult}
Ns2p outp g2 q2p vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn2p outp b2 q2p vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C2p q2p vss {1.9f*cscale}
R2p q2p vdd {10meg*rscale}
Cw_q2p q2p vss {cwire*cscale*wmult}
Ns2n outn g2 q2n vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Nn2n outn b2 q2n vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
C2n q2n vss {1.9f*cscale}
R2n q2n vdd {10meg*rscale}
Cw_q2n q2n vss {cwire*cscale*wmult}
Ns3p outp g3 q3p vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.9e-07 pdej=9.5e-08
Nn3p outp b3 q3p vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.9e-07 pdej=9.5e-08
C3p q3p vss {3.8f*cscale}
R3p q3p vdd {10meg*rscale}
Cw_q3p q3p vss {cwire*cscale*wmult}
Ns3n outn g3 q3n vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.9e-07 pdej=9.5e-08
Nn3n outn b3 q3n vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.9e-07 pdej=9.5e-08
C3n q3n vss {3.8f*cscale}
R3n q3n vdd {10meg*rscale}
Cw_q3n q3n vss {cwire*cscale*wmult}
Ns4p outp g4 q4p vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
Nn4p outp b4 q4p vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
C4p q4p vss {7.6f*cscale}
R4p q4p vdd {10meg*rscale}
Cw_q4p q4p vss {cwire*cscale*wmult}
Ns4n outn g4 q4n vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
Nn4n outn b4 q4n vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
C4n q4n vss {7.6f*cscale}
R4n q4n vdd {10meg*rscale}
Cw_q4n q4n vss {cwire*cscale*wmult}
Ns5p outp g5 q5p vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=7.6e-07 pdej=3.8e-07
Nn5p outp b5 q5p vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=7.6e-07 pdej=3.8e-07
C5p q5p vss {15.2f*cscale}
R5p q5p vdd {10meg*rscale}
Cw_q5p q5p vss {cwire*cscale*wmult}
Ns5n outn g5 q5n vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=7.6e-07 pdej=3.8e-07
Nn5n outn b5 q5n vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=3.672e-15 psej=7.6e-07 pdej=3.8e-07
C5n q5n vss {15.2f*cscale}
R5n q5n vdd {10meg*rscale}
Cw_q5n q5n vss {cwire*cscale*wmult}
.ends pg_band_2
* pg_d2s: the rising output into N2/P4 then N2/P2 (c); the other output into a twin (load only).
.subckt pg_d2s inp inn c vdd vss params: wmult=1
N1an a inp vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N1ap a inp vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
N1bn b inn vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N1bp b inn vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
N2an c a vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N2ap c a vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N2bn bo b vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N2bp bo b vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Cw_a a vss {cwire*cscale*wmult}
Cw_b b vss {cwire*cscale*wmult}
Cw_c c vss {cwire*cscale*wmult}
Cw_bo bo vss {cwire*cscale*wmult}
.ends pg_d2s
* pulse_gen itself.
.subckt pulse_gen ref tr4 tr3 tr2 tr1 tr0 vbn vbp b5 b4 b3 b2 b1 b0 pulse clk_bb vdd vss params: wmult=1
* input pair (complement first) and the band bits' inverters (PMOS gates of the band copies)
Ni1n rb ref vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ni1p rb ref vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ni2n ra rb vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ni2p ra rb vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ng0n g0 b0 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng0p g0 b0 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ng1n g1 b1 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng1p g1 b1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ng2n g2 b2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng2p g2 b2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ng3n g3 b3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng3p g3 b3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ng4n g4 b4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng4p g4 b4 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ng5n g5 b5 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ng5p g5 b5 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* replica chain R1..R3 and the band copies
xr1 ra rb x1p x1n vbp vbn vdd vss pg_cell_1 wmult={wmult}
xr2 x1p x1n x2p x2n vbp vbn vdd vss pg_cell_1 wmult={wmult}
xk2 x2p x2n b5 b4 b3 b2 b1 b0 g5 g4 g3 g2 g1 g0 vdd vss pg_band_1 wmult={wmult}
xr3 x2p x2n x3p x3n vbp vbn vdd vss pg_cell_1 wmult={wmult}
xk3 x3p x3n b5 b4 b3 b2 b1 b0 g5 g4 g3 g2 g1 g0 vdd vss pg_band_1 wmult={wmult}
* interpolators: Ps (start), Pe (end), Pc (clock), each with a 1/8 band copy
xps x2p x2n x3p x3n xsp xsn vbp vbn vdd vss pg_int_16_0 wmult={wmult}
xks xsp xsn b5 b4 b3 b2 b1 b0 g5 g4 g3 g2 g1 g0 vdd vss pg_band_2 wmult={wmult}
xpe x2p x2n x3p x3n x4p x4n vbp vbn vdd vss pg_int_5_11 wmult={wmult}
xke x4p x4n b5 b4 b3 b2 b1 b0 g5 g4 g3 g2 g1 g0 vdd vss pg_band_2 wmult={wmult}
xrc x2p x2n x3p x3n xcp xcn vbp vbn vdd vss pg_int_12_4 wmult={wmult}
xkc xcp xcn b5 b4 b3 b2 b1 b0 g5 g4 g3 g2 g1 g0 vdd vss pg_band_2 wmult={wmult}
* converters
xds xsp xsn cs vdd vss pg_d2s wmult={wmult}
xde x4p x4n ce vdd vss pg_d2s wmult={wmult}
xdc xcp xcn cc vdd vss pg_d2s wmult={wmult}
* end tap inverter e; twins: st on cs and kt on cc (copies of e's inverter), et on ce (a NAND input)
Nen e ce vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nep e ce vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nstn st_o cs vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nstp st_o cs vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nktn kt_o cc vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nktp kt_o cc vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Netn et_o ce vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Netp et_o ce vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
* pulse NAND (cs next to the output: it switches at the start) and the clock NAND replica
Npun1 pu_g cs pu_s vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Npun2 pu_s e vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Npup1 pu_g cs vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Npup2 pu_g e vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nckn1 ck_g cc ck_s vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Nckn2 ck_s vdd vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nckp1 ck_g cc vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nckp2 ck_g vdd vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
* drivers
Npdn pulse pu_g vss vss nmos_lvt l=21n nfin=10 asej=4.59e-15 adej=9.18e-15 psej=4.75e-07 pdej=9.5e-07
Npdp pulse pu_g vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
Nckdn clk_bb ck_g vss vss nmos_lvt l=21n nfin=10 asej=4.59e-15 adej=9.18e-15 psej=4.75e-07 pdej=9.5e-07
Nckdp clk_bb ck_g vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
* trim: 31 unit cells per side on Pc's outputs; tr0 drives 1, tr1 2, tr2 4, tr3 8, tr4 16
Ctu0p xcp tu0p {0.4f*cscale}
Ntu0p tu0p tr0 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu0p tu0p vss {1meg*rscale}
Cw_tu0p tu0p vss {cwire*cscale*wmult}
Ctu0n xcn tu0n {0.4f*cscale}
Ntu0n tu0n tr0 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu0n tu0n vss {1meg*rscale}
Cw_tu0n tu0n vss {cwire*cscale*wmult}
Ctu1p xcp tu1p {0.4f*cscale}
Ntu1p tu1p tr1 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu1p tu1p vss {1meg*rscale}
Cw_tu1p tu1p vss {cwire*cscale*wmult}
Ctu1n xcn tu1n {0.4f*cscale}
Ntu1n tu1n tr1 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu1n tu1n vss {1meg*rscale}
Cw_tu1n tu1n vss {cwire*cscale*wmult}
Ctu2p xcp tu2p {0.4f*cscale}
Ntu2p tu2p tr1 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu2p tu2p vss {1meg*rscale}
Cw_tu2p tu2p vss {cwire*cscale*wmult}
Ctu2n xcn tu2n {0.4f*cscale}
Ntu2n tu2n tr1 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu2n tu2n vss {1meg*rscale}
Cw_tu2n tu2n vss {cwire*cscale*wmult}
Ctu3p xcp tu3p {0.4f*cscale}
Ntu3p tu3p tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu3p tu3p vss {1meg*rscale}
Cw_tu3p tu3p vss {cwire*cscale*wmult}
Ctu3n xcn tu3n {0.4f*cscale}
Ntu3n tu3n tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu3n tu3n vss {1meg*rscale}
Cw_tu3n tu3n vss {cwire*cscale*wmult}
Ctu4p xcp tu4p {0.4f*cscale}
Ntu4p tu4p tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu4p tu4p vss {1meg*rscale}
Cw_tu4p tu4p vss {cwire*cscale*wmult}
Ctu4n xcn tu4n {0.4f*cscale}
Ntu4n tu4n tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu4n tu4n vss {1meg*rscale}
Cw_tu4n tu4n vss {cwire*cscale*wmult}
Ctu5p xcp tu5p {0.4f*cscale}
Ntu5p tu5p tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu5p tu5p vss {1meg*rscale}
Cw_tu5p tu5p vss {cwire*cscale*wmult}
Ctu5n xcn tu5n {0.4f*cscale}
Ntu5n tu5n tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu5n tu5n vss {1meg*rscale}
Cw_tu5n tu5n vss {cwire*cscale*wmult}
Ctu6p xcp tu6p {0.4f*cscale}
Ntu6p tu6p tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu6p tu6p vss {1meg*rscale}
Cw_tu6p tu6p vss {cwire*cscale*wmult}
Ctu6n xcn tu6n {0.4f*cscale}
Ntu6n tu6n tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu6n tu6n vss {1meg*rscale}
Cw_tu6n tu6n vss {cwire*cscale*wmult}
Ctu7p xcp tu7p {0.4f*cscale}
Ntu7p tu7p tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu7p tu7p vss {1meg*rscale}
Cw_tu7p tu7p vss {cwire*cscale*wmult}
Ctu7n xcn tu7n {0.4f*cscale}
Ntu7n tu7n tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu7n tu7n vss {1meg*rscale}
Cw_tu7n tu7n vss {cwire*cscale*wmult}
Ctu8p xcp tu8p {0.4f*cscale}
Ntu8p tu8p tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu8p tu8p vss {1meg*rscale}
Cw_tu8p tu8p vss {cwire*cscale*wmult}
Ctu8n xcn tu8n {0.4f*cscale}
Ntu8n tu8n tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu8n tu8n vss {1meg*rscale}
Cw_tu8n tu8n vss {cwire*cscale*wmult}
Ctu9p xcp tu9p {0.4f*cscale}
Ntu9p tu9p tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu9p tu9p vss {1meg*rscale}
Cw_tu9p tu9p vss {cwire*cscale*wmult}
Ctu9n xcn tu9n {0.4f*cscale}
Ntu9n tu9n tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu9n tu9n vss {1meg*rscale}
Cw_tu9n tu9n vss {cwire*cscale*wmult}
Ctu10p xcp tu10p {0.4f*cscale}
Ntu10p tu10p tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu10p tu10p vss {1meg*rscale}
Cw_tu10p tu10p vss {cwire*cscale*wmult}
Ctu10n xcn tu10n {0.4f*cscale}
Ntu10n tu10n tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu10n tu10n vss {1meg*rscale}
Cw_tu10n tu10n vss {cwire*cscale*wmult}
Ctu11p xcp tu11p {0.4f*cscale}
Ntu11p tu11p tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu11p tu11p vss {1meg*rscale}
Cw_tu11p tu11p vss {cwire*cscale*wmult}
Ctu11n xcn tu11n {0.4f*cscale}
Ntu11n tu11n tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu11n tu11n vss {1meg*rscale}
Cw_tu11n tu11n vss {cwire*cscale*wmult}
Ctu12p xcp tu12p {0.4f*cscale}
Ntu12p tu12p tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu12p tu12p vss {1meg*rscale}
Cw_tu12p tu12p vss {cwire*cscale*wmult}
Ctu12n xcn tu12n {0.4f*cscale}
Ntu12n tu12n tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu12n tu12n vss {1meg*rscale}
Cw_tu12n tu12n vss {cwire*cscale*wmult}
Ctu13p xcp tu13p {0.4f*cscale}
Ntu13p tu13p tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu13p tu13p vss {1meg*rscale}
Cw_tu13p tu13p vss {cwire*cscale*wmult}
Ctu13n xcn tu13n {0.4f*cscale}
Ntu13n tu13n tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu13n tu13n vss {1meg*rscale}
Cw_tu13n tu13n vss {cwire*cscale*wmult}
Ctu14p xcp tu14p {0.4f*cscale}
Ntu14p tu14p tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu14p tu14p vss {1meg*rscale}
Cw_tu14p tu14p vss {cwire*cscale*wmult}
Ctu14n xcn tu14n {0.4f*cscale}
Ntu14n tu14n tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu14n tu14n vss {1meg*rscale}
Cw_tu14n tu14n vss {cwire*cscale*wmult}
Ctu15p xcp tu15p {0.4f*cscale}
Ntu15p tu15p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu15p tu15p vss {1meg*rscale}
Cw_tu15p tu15p vss {cwire*cscale*wmult}
Ctu15n xcn tu15n {0.4f*cscale}
Ntu15n tu15n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu15n tu15n vss {1meg*rscale}
Cw_tu15n tu15n vss {cwire*cscale*wmult}
Ctu16p xcp tu16p {0.4f*cscale}
Ntu16p tu16p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu16p tu16p vss {1meg*rscale}
Cw_tu16p tu16p vss {cwire*cscale*wmult}
Ctu16n xcn tu16n {0.4f*cscale}
Ntu16n tu16n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu16n tu16n vss {1meg*rscale}
Cw_tu16n tu16n vss {cwire*cscale*wmult}
Ctu17p xcp tu17p {0.4f*cscale}
Ntu17p tu17p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu17p tu17p vss {1meg*rscale}
Cw_tu17p tu17p vss {cwire*cscale*wmult}
Ctu17n xcn tu17n {0.4f*cscale}
Ntu17n tu17n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu17n tu17n vss {1meg*rscale}
Cw_tu17n tu17n vss {cwire*cscale*wmult}
Ctu18p xcp tu18p {0.4f*cscale}
Ntu18p tu18p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu18p tu18p vss {1meg*rscale}
Cw_tu18p tu18p vss {cwire*cscale*wmult}
Ctu18n xcn tu18n {0.4f*cscale}
Ntu18n tu18n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu18n tu18n vss {1meg*rscale}
Cw_tu18n tu18n vss {cwire*cscale*wmult}
Ctu19p xcp tu19p {0.4f*cscale}
Ntu19p tu19p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu19p tu19p vss {1meg*rscale}
Cw_tu19p tu19p vss {cwire*cscale*wmult}
Ctu19n xcn tu19n {0.4f*cscale}
Ntu19n tu19n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu19n tu19n vss {1meg*rscale}
Cw_tu19n tu19n vss {cwire*cscale*wmult}
Ctu20p xcp tu20p {0.4f*cscale}
Ntu20p tu20p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu20p tu20p vss {1meg*rscale}
Cw_tu20p tu20p vss {cwire*cscale*wmult}
Ctu20n xcn tu20n {0.4f*cscale}
Ntu20n tu20n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu20n tu20n vss {1meg*rscale}
Cw_tu20n tu20n vss {cwire*cscale*wmult}
Ctu21p xcp tu21p {0.4f*cscale}
Ntu21p tu21p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu21p tu21p vss {1meg*rscale}
Cw_tu21p tu21p vss {cwire*cscale*wmult}
Ctu21n xcn tu21n {0.4f*cscale}
Ntu21n tu21n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu21n tu21n vss {1meg*rscale}
Cw_tu21n tu21n vss {cwire*cscale*wmult}
Ctu22p xcp tu22p {0.4f*cscale}
Ntu22p tu22p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu22p tu22p vss {1meg*rscale}
Cw_tu22p tu22p vss {cwire*cscale*wmult}
Ctu22n xcn tu22n {0.4f*cscale}
Ntu22n tu22n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu22n tu22n vss {1meg*rscale}
Cw_tu22n tu22n vss {cwire*cscale*wmult}
Ctu23p xcp tu23p {0.4f*cscale}
Ntu23p tu23p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu23p tu23p vss {1meg*rscale}
Cw_tu23p tu23p vss {cwire*cscale*wmult}
Ctu23n xcn tu23n {0.4f*cscale}
Ntu23n tu23n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu23n tu23n vss {1meg*rscale}
Cw_tu23n tu23n vss {cwire*cscale*wmult}
Ctu24p xcp tu24p {0.4f*cscale}
Ntu24p tu24p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu24p tu24p vss {1meg*rscale}
Cw_tu24p tu24p vss {cwire*cscale*wmult}
Ctu24n xcn tu24n {0.4f*cscale}
Ntu24n tu24n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu24n tu24n vss {1meg*rscale}
Cw_tu24n tu24n vss {cwire*cscale*wmult}
Ctu25p xcp tu25p {0.4f*cscale}
Ntu25p tu25p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu25p tu25p vss {1meg*rscale}
Cw_tu25p tu25p vss {cwire*cscale*wmult}
Ctu25n xcn tu25n {0.4f*cscale}
Ntu25n tu25n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu25n tu25n vss {1meg*rscale}
Cw_tu25n tu25n vss {cwire*cscale*wmult}
Ctu26p xcp tu26p {0.4f*cscale}
Ntu26p tu26p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu26p tu26p vss {1meg*rscale}
Cw_tu26p tu26p vss {cwire*cscale*wmult}
Ctu26n xcn tu26n {0.4f*cscale}
Ntu26n tu26n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu26n tu26n vss {1meg*rscale}
Cw_tu26n tu26n vss {cwire*cscale*wmult}
Ctu27p xcp tu27p {0.4f*cscale}
Ntu27p tu27p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu27p tu27p vss {1meg*rscale}
Cw_tu27p tu27p vss {cwire*cscale*wmult}
Ctu27n xcn tu27n {0.4f*cscale}
Ntu27n tu27n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu27n tu27n vss {1meg*rscale}
Cw_tu27n tu27n vss {cwire*cscale*wmult}
Ctu28p xcp tu28p {0.4f*cscale}
Ntu28p tu28p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu28p tu28p vss {1meg*rscale}
Cw_tu28p tu28p vss {cwire*cscale*wmult}
Ctu28n xcn tu28n {0.4f*cscale}
Ntu28n tu28n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu28n tu28n vss {1meg*rscale}
Cw_tu28n tu28n vss {cwire*cscale*wmult}
Ctu29p xcp tu29p {0.4f*cscale}
Ntu29p tu29p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu29p tu29p vss {1meg*rscale}
Cw_tu29p tu29p vss {cwire*cscale*wmult}
Ctu29n xcn tu29n {0.4f*cscale}
Ntu29n tu29n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu29n tu29n vss {1meg*rscale}
Cw_tu29n tu29n vss {cwire*cscale*wmult}
Ctu30p xcp tu30p {0.4f*cscale}
Ntu30p tu30p tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu30p tu30p vss {1meg*rscale}
Cw_tu30p tu30p vss {cwire*cscale*wmult}
Ctu30n xcn tu30n {0.4f*cscale}
Ntu30n tu30n tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Rtu30n tu30n vss {1meg*rscale}
Cw_tu30n tu30n vss {cwire*cscale*wmult}
Cw_rb rb vss {cwire*cscale*wmult}
Cw_ra ra vss {cwire*cscale*wmult}
Cw_g5 g5 vss {cwire*cscale*wmult}
Cw_g4 g4 vss {cwire*cscale*wmult}
Cw_g3 g3 vss {cwire*cscale*wmult}
Cw_g2 g2 vss {cwire*cscale*wmult}
Cw_g1 g1 vss {cwire*cscale*wmult}
Cw_g0 g0 vss {cwire*cscale*wmult}
Cw_e e vss {cwire*cscale*wmult}
Cw_st_o st_o vss {cwire*cscale*wmult}
Cw_kt_o kt_o vss {cwire*cscale*wmult}
Cw_et_o et_o vss {cwire*cscale*wmult}
Cw_pu_g pu_g vss {cwire*cscale*wmult}
Cw_pu_s pu_s vss {cwire*cscale*wmult}
Cw_ck_g ck_g vss {cwire*cscale*wmult}
Cw_ck_s ck_s vss {cwire*cscale*wmult}
Cw_pulse pulse vss {cwire*cscale*wmult}
Cw_clk_bb clk_bb vss {cwire*cscale*wmult}
.ends pulse_gen
