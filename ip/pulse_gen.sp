* pulse_gen: one injection pulse per rising reference edge, and the bang-bang detector's clock
* (clk_bb) taken from the same edge and the same delay line, with its rising edge at the pulse's
* centre.
*
* Topology
*   ref -> Nia -> b0 -> Nib -> a0: a true (a) and a complement (b) rail from the one edge.
*   Split stages 1 and 2: each rail an inverter, with a cross-coupled pair of weak inverters
*     (Nxa, Nxb) between the two rails. The pair forces the rails to cross together, so the one
*     inverter of skew between a0 and b0 is pulled down to under 1.5 ps at a2/b2 (at every corner
*     run), and the crossing sits between a rising and a falling edge.
*   Two plain inverter rails after the split: a2 -> a6 (4 stages) and b2 -> b10 (8 stages).
*   pulse  = NOT NAND(a2, b10): rises when a2 rises, falls when b10 falls, 8 stages later.
*   clk_bb = NOT NAND(a6, vdd): rises when a6 rises, 4 stages after a2: the middle of the 8.
* Why two rails: in a single inverter chain the pulse's start and end come from nodes an odd
* number of inversions apart, so its centre falls half an inverter between two nodes, and any
* tap for clk_bb is half a stage off (1.4 to 2.1 ps here, moving with corner). With a
* complement rail the inversion costs no stage: start, middle and end are 0, 4 and 8 stages of
* identical inverters, so e_off = clk_bb - pulse centre is set by how well the rails cross
* together and by the combiners' rise-fall balance, both of which scale with the corner.
* The clk_bb combiner is a replica of the pulse combiner (same NAND, same driver; the NAND's
* second input tied on, its second PMOS held off as a drain-load replica), so the rising edge of
* clk_bb takes the same gate delays as the rising edge of pulse.
*
* Sizes (physical reasons)
*   Nia, Nib: nfin 2, a light load on ref (about 0.2 fF) and a fast first split.
*   Rail inverters: nfin 2, the smallest that keeps the wire load (0.15 fF a net) from setting the
*     delay alone; 8 stages of about 3.8 ps give a pulse of about 32 ps at tt (about 1/8 of the
*     250 ps period at 4 GHz). These are CMOS gates like the combiners, so the width follows the
*     CMOS corner: wider at ss, narrower at ff (the ring's own delay is set by its loop instead).
*   Keepers Nxa, Nxb: nfin 1, half the rail drive: strong enough to align the rails, weak enough
*     that a stage still switches in one inverter delay.
*   NANDs: nfin 4 (both devices of both inputs) so that each drives its nfin 8/5 output inverter
*     with edges under 10 ps at ss; the NAND input is heavier than a rail inverter's (4 fins
*     against 2), so every node that carries one has its twin: Ndum on b2 (twin of the pulse NAND
*     on a2), and Ndmb on b6 (the end tap b10 is a NAND input too, while the clk tap a6 lies
*     halfway: the 2 extra fins at b6 put the end's extra delay back to twice the middle's).
*   Output inverters: PMOS nfin 8, NMOS nfin 5 (the NAND output's rise and fall are balanced
*     with it): 10-90 % edges 4 to 8 ps over the corners run.
*   Nld: a gate load on pulse (NMOS and PMOS nfin 5, terminals at the rails) so that pulse and
*     clk_bb see the same load: the injection switch (nmos_lvt nfin 8, about 0.18 fF of gate
*     charge over the swing) plus Nld match two StrongARM clock inputs (NMOS nfin 4 tail and two
*     PMOS nfin 2 precharge devices each, about 0.69 fF). A bbpd with another clock load moves
*     e_off: resize Nld with it (the block deck prints the shift for a heavier load).
* Ports: ref (in, CMOS), pulse (out, CMOS, to the inj_switch gate), clk_bb (out, CMOS, to both
*   bbpd clock inputs; high from the rising to the falling reference edge, delayed alike), vdd, vss.
* 62 devices, all l = 21 nm.
.subckt pulse_gen ref pulse clk_bb vdd vss params: wmult=1
* input: the complement rail starts one inverter before the true rail
Nian b0 ref vss vss nmos_lvt l=21n nfin=2
Niap b0 ref vdd vdd pmos_lvt l=21n nfin=2
Nibn a0 b0 vss vss nmos_lvt l=21n nfin=2
Nibp a0 b0 vdd vdd pmos_lvt l=21n nfin=2
* split stage 1: rail inverters and cross-coupled keepers
Nka1n a1 a0 vss vss nmos_lvt l=21n nfin=2
Nka1p a1 a0 vdd vdd pmos_lvt l=21n nfin=2
Nkb1n b1 b0 vss vss nmos_lvt l=21n nfin=2
Nkb1p b1 b0 vdd vdd pmos_lvt l=21n nfin=2
Nxa1n b1 a1 vss vss nmos_lvt l=21n nfin=1
Nxa1p b1 a1 vdd vdd pmos_lvt l=21n nfin=1
Nxb1n a1 b1 vss vss nmos_lvt l=21n nfin=1
Nxb1p a1 b1 vdd vdd pmos_lvt l=21n nfin=1
* split stage 2
Nka2n a2 a1 vss vss nmos_lvt l=21n nfin=2
Nka2p a2 a1 vdd vdd pmos_lvt l=21n nfin=2
Nkb2n b2 b1 vss vss nmos_lvt l=21n nfin=2
Nkb2p b2 b1 vdd vdd pmos_lvt l=21n nfin=2
Nxa2n b2 a2 vss vss nmos_lvt l=21n nfin=1
Nxa2p b2 a2 vdd vdd pmos_lvt l=21n nfin=1
Nxb2n a2 b2 vss vss nmos_lvt l=21n nfin=1
Nxb2p a2 b2 vdd vdd pmos_lvt l=21n nfin=1
* true rail a2 -> a6 (clk_bb tap, 4 stages)
Nra3n a3 a2 vss vss nmos_lvt l=21n nfin=2
Nra3p a3 a2 vdd vdd pmos_lvt l=21n nfin=2
Nra4n a4 a3 vss vss nmos_lvt l=21n nfin=2
Nra4p a4 a3 vdd vdd pmos_lvt l=21n nfin=2
Nra5n a5 a4 vss vss nmos_lvt l=21n nfin=2
Nra5p a5 a4 vdd vdd pmos_lvt l=21n nfin=2
Nra6n a6 a5 vss vss nmos_lvt l=21n nfin=2
Nra6p a6 a5 vdd vdd pmos_lvt l=21n nfin=2
* complement rail b2 -> b10 (pulse end tap, 8 stages)
Nrb3n b3 b2 vss vss nmos_lvt l=21n nfin=2
Nrb3p b3 b2 vdd vdd pmos_lvt l=21n nfin=2
Nrb4n b4 b3 vss vss nmos_lvt l=21n nfin=2
Nrb4p b4 b3 vdd vdd pmos_lvt l=21n nfin=2
Nrb5n b5 b4 vss vss nmos_lvt l=21n nfin=2
Nrb5p b5 b4 vdd vdd pmos_lvt l=21n nfin=2
Nrb6n b6 b5 vss vss nmos_lvt l=21n nfin=2
Nrb6p b6 b5 vdd vdd pmos_lvt l=21n nfin=2
Nrb7n b7 b6 vss vss nmos_lvt l=21n nfin=2
Nrb7p b7 b6 vdd vdd pmos_lvt l=21n nfin=2
Nrb8n b8 b7 vss vss nmos_lvt l=21n nfin=2
Nrb8p b8 b7 vdd vdd pmos_lvt l=21n nfin=2
Nrb9n b9 b8 vss vss nmos_lvt l=21n nfin=2
Nrb9p b9 b8 vdd vdd pmos_lvt l=21n nfin=2
Nrb10n b10 b9 vss vss nmos_lvt l=21n nfin=2
Nrb10p b10 b9 vdd vdd pmos_lvt l=21n nfin=2
* load twins: Ndum on b2 matches the pulse NAND input on a2; Ndmb on b6 (see the header)
Ndumn dum_o b2 vss vss nmos_lvt l=21n nfin=4
Ndump dum_o b2 vdd vdd pmos_lvt l=21n nfin=4
Ndmbn dmb_o b6 vss vss nmos_lvt l=21n nfin=2
Ndmbp dmb_o b6 vdd vdd pmos_lvt l=21n nfin=2
* pulse combiner: NAND(a2, b10), a2 (the switching input at the start) next to the output
Npun1 pu_g a2 pu_s vss nmos_lvt l=21n nfin=4
Npun2 pu_s b10 vss vss nmos_lvt l=21n nfin=4
Npup1 pu_g a2 vdd vdd pmos_lvt l=21n nfin=4
Npup2 pu_g b10 vdd vdd pmos_lvt l=21n nfin=4
Npudn pulse pu_g vss vss nmos_lvt l=21n nfin=5
Npudp pulse pu_g vdd vdd pmos_lvt l=21n nfin=8
* clk_bb combiner: replica of the pulse combiner, second input tied on
Nckn1 ck_g a6 ck_s vss nmos_lvt l=21n nfin=4
Nckn2 ck_s vdd vss vss nmos_lvt l=21n nfin=4
Nckp1 ck_g a6 vdd vdd pmos_lvt l=21n nfin=4
Nckp2 ck_g vdd vdd vdd pmos_lvt l=21n nfin=4
Nckdn clk_bb ck_g vss vss nmos_lvt l=21n nfin=5
Nckdp clk_bb ck_g vdd vdd pmos_lvt l=21n nfin=8
* gate load on pulse: makes its load equal to clk_bb's (see the header)
Nldn vss pulse vss vss nmos_lvt l=21n nfin=5
Nldp vdd pulse vdd vdd pmos_lvt l=21n nfin=5
* wire load on every net the block drives
Cw_a0 a0 vss {cwire*cscale*wmult}
Cw_a1 a1 vss {cwire*cscale*wmult}
Cw_a2 a2 vss {cwire*cscale*wmult}
Cw_a3 a3 vss {cwire*cscale*wmult}
Cw_a4 a4 vss {cwire*cscale*wmult}
Cw_a5 a5 vss {cwire*cscale*wmult}
Cw_a6 a6 vss {cwire*cscale*wmult}
Cw_b0 b0 vss {cwire*cscale*wmult}
Cw_b1 b1 vss {cwire*cscale*wmult}
Cw_b2 b2 vss {cwire*cscale*wmult}
Cw_b3 b3 vss {cwire*cscale*wmult}
Cw_b4 b4 vss {cwire*cscale*wmult}
Cw_b5 b5 vss {cwire*cscale*wmult}
Cw_b6 b6 vss {cwire*cscale*wmult}
Cw_b7 b7 vss {cwire*cscale*wmult}
Cw_b8 b8 vss {cwire*cscale*wmult}
Cw_b9 b9 vss {cwire*cscale*wmult}
Cw_b10 b10 vss {cwire*cscale*wmult}
Cw_dum_o dum_o vss {cwire*cscale*wmult}
Cw_dmb_o dmb_o vss {cwire*cscale*wmult}
Cw_pu_g pu_g vss {cwire*cscale*wmult}
Cw_pu_s pu_s vss {cwire*cscale*wmult}
Cw_ck_g ck_g vss {cwire*cscale*wmult}
Cw_ck_s ck_s vss {cwire*cscale*wmult}
Cw_pulse pulse vss {cwire*cscale*wmult}
Cw_clk_bb clk_bb vss {cwire*cscale*wmult}
.ends pulse_gen
