* pulse_gen: one injection pulse per rising reference edge, boosted above vdd, and the bang-bang
* detector's clock (clk_bb) taken from the same edge and the same delay line, with its rising edge
* at the pulse's centre.
*
* Topology
*   ref -> Nia -> b0 -> Nib -> a0: a true (a) and a complement (b) rail from the one edge.
*   Split stages 1 and 2: each rail an inverter, with a cross-coupled pair of weak inverters
*     (Nxa, Nxb) between the two rails. The pair forces the rails to cross together, so the one
*     inverter of skew between a0 and b0 is pulled down to under 1.5 ps at a2/b2, and the crossing
*     sits between a rising and a falling edge.
*   Two plain inverter rails after the split: a2 -> a6 (4 stages) and b2 -> b10 (8 stages).
*   pu_g = NAND(a2, b10): low from a2's rise to b10's fall, 8 stages later.
*   Boosted output stage (bootstrap) on pu_g:
*     - between pulses pu_g is high: Npudn holds pulse at vss, Nbd holds Cb's bottom plate bp at
*       vss, and Npc (PMOS, gate on pulse = vss) holds the top plate bx at vdd: Cb carries vdd.
*     - pu_g falls: Nbd steps bp 0 -> vdd, which lifts bx above vdd, and Npudp (PMOS, source on
*       bx) connects bx to pulse; pulse rises to vdd*(2*Cb + Cbx)/(Cb + Cbx + Cpulse) ~ vdd + 0.4 V
*       (Cbx, Cpulse: the parasitics of bx and the switch gate). Npc turns off on its own: its gate
*       (pulse) follows bx, so it never conducts the boosted charge back to vdd.
*     - pu_g rises: bp falls (bx and pulse drop by ~vdd*Cb/Ctotal), Npudn pulls pulse to vss and
*       Npudp turns off; Npc then recharges bx to vdd (~1 ns, the reference period is 3.3-5 ns).
*     No precharge phase is needed: Cb already holds vdd when the pulse starts, so the boost and
*     the pulse's rise take the same edge of pu_g and the rise costs no extra delay.
*   clk_bb = NOT NAND(a6, vdd): rises when a6 rises, 4 stages after a2: the middle of the 8.
* Why two rails: in a single inverter chain the pulse's start and end come from nodes an odd
* number of inversions apart, so its centre falls half an inverter between two nodes, and any
* tap for clk_bb is half a stage off (1.4 to 2.1 ps here, moving with corner). With a
* complement rail the inversion costs no stage: start, middle and end are 0, 4 and 8 stages of
* identical inverters, so e_off = clk_bb - pulse centre is set by how well the rails cross
* together and by the combiners' rise-fall balance.
* The clk_bb combiner is a replica of the pulse combiner (same NAND, same driver; the NAND's
* second input tied on, its second PMOS held off as a drain-load replica; Nckb copies the gate
* load of the bottom-plate driver Nbd on pu_g), so the falling edge of ck_g is a copy of pu_g's.
* The boosted stage's rise (a PMOS from bx, ~vdd+0.4 V of drive) is faster than the clk_bb
* driver's, its fall (Npudn helped by bp's fall through Cb) about as fast: the residual offset is
* trimmed by the gate load Nld on clk_bb.
*
* Sizes (physical reasons)
*   Nia, Nib: nfin 2, a light load on ref (about 0.2 fF) and a fast first split.
*   Rail inverters: nfin 2, the smallest that keeps the wire load (0.15 fF a net) from setting the
*     delay alone; 8 stages of about 3.8 ps give a pulse of about 37 ps at vdd/2 (27 ps above
*     vcm + 0.25 V, where the switch conducts) at tt. CMOS gates: the width follows the CMOS
*     corner, wider at ss (53 ps), narrower at ff (27 ps) (deck pulse_gen).
*   Keepers Nxa, Nxb: nfin 1, half the rail drive: strong enough to align the rails, weak enough
*     that a stage still switches in one inverter delay.
*   NANDs: nfin 4 (both devices of both inputs); load twins Ndum on b2 (twin of the pulse NAND on
*     a2) and Ndmb on b6 (the end tap b10 is a NAND input too, while the clk tap a6 lies halfway:
*     the 2 extra fins at b6 put the end's extra delay back to twice the middle's).
*   Cb = 7 fF x cscale: about 3.5x what it lifts (the switch gate, the output stage's drains and
*     bx's own parasitics: ~2 fF with the 48-fin switch, inferred from the boost), for a boost of ~0.39 V at tt (0.42 V at ss,
*     0.32 V at ff: cscale moves Cb against the device capacitances). 8 fF gave 0.44 V at ss, at
*     the edge of the junction limit below.
*   Nbd (NMOS 6, PMOS 10): steps Cb's bottom plate within the pulse's rise; its PMOS is wider
*     since it lifts Cb in series with the pulse load.
*   Npudp nfin 8 (source on bx), Npudn nfin 5: pulse edges of 4-8 ps into the switch gate; the
*     NMOS also absorbs bp's falling kick at the pulse's end.
*   Npc nfin 4: recharges bx (7 fF) from ~0.44 V (its low after the pulse, tt) back to vdd well
*     within the reference period;
*     it is off during the pulse (gate on pulse ~ bx).
*   Nckb (NMOS 6, PMOS 10): twin of Nbd's gate on ck_g. Clock driver: PMOS 8, NMOS 5, as Npudp/n.
*   Nld (NMOS and PMOS nfin 3, terminals at the rails) on clk_bb: sets e_off near 0 with clk_bb
*     loaded by two bbpd clock inputs (Ntail 4, N7-N10 1 fin each, Nc1/Nc2 2 fins each); nfin 1
*     left e_off at -1.0 ps (tt) and -1.7 ps (ss). 1.5 fF more a detector moves e_off by +3.7 to
*     +6.3 ps (e_off_heavy_ps): resize Nld with any change of the bbpd's clock load.
* Junctions and stress (reliability note of this predictive-model, pre-layout design)
*   bx and pulse go above vdd by the boost (bx: 0.31-0.43 V over the corners and temperatures run,
*   deck pulse_gen, the most at ss -20 C):
*   the drain-bulk (Npc) and source/drain-bulk (Npudp) junctions of the PMOS on bx and pulse, bulk
*   at vdd, are then forward-biased by that much: below ~0.45 V, where the diode current is still
*   negligible over the ~30 ps of a pulse. Nothing else is forward-biased: Npudn and the switch
*   are NMOS with bulk at vss.
*   Oxide: during the pulse the switch's gate is at ~1.1 V (vdd + boost) with its source and
*   drain at the ring's 0.45-0.7 V: |VGS| and |VGD| stay below vdd (at most ~0.65 V), but its
*   gate-bulk voltage is vdd + boost (~1.1 V) and so is Npudn's drain-gate and drain-source
*   voltage, and Npudp's source-gate voltage (gate at vss, source on bx): these devices see
*   ~1.55 x the nominal supply across their gate or channel for ~30 ps per reference cycle. The
*   kit's predictive models say nothing about oxide lifetime; a real process would need thick-
*   oxide devices or a stacked pull-down here.
* Power: 3.1-3.7 uW over the corners (deck pulse_gen, at each corner's fref), all dynamic.
* Ports: ref (in, CMOS), pulse (out, 0 .. vdd + ~0.4 V, to the inj_switch gate), clk_bb (out,
*   CMOS, to both bbpd clock inputs; high from the rising to the falling reference edge, delayed
*   alike), vdd, vss.
* 67 devices (MOS, all l = 21 nm) and one capacitor (Cb).
.subckt pulse_gen ref pulse clk_bb vdd vss params: wmult=1
* input: the complement rail starts one inverter before the true rail
Nian b0 ref vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Niap b0 ref vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nibn a0 b0 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nibp a0 b0 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* split stage 1: rail inverters and cross-coupled keepers
Nka1n a1 a0 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nka1p a1 a0 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nkb1n b1 b0 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nkb1p b1 b0 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nxa1n b1 a1 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nxa1p b1 a1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nxb1n a1 b1 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nxb1p a1 b1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
* split stage 2
Nka2n a2 a1 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nka2p a2 a1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nkb2n b2 b1 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nkb2p b2 b1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nxa2n b2 a2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nxa2p b2 a2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nxb2n a2 b2 vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nxb2p a2 b2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
* true rail a2 -> a6 (clk_bb tap, 4 stages)
Nra3n a3 a2 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra3p a3 a2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra4n a4 a3 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra4p a4 a3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra5n a5 a4 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra5p a5 a4 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra6n a6 a5 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra6p a6 a5 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* complement rail b2 -> b10 (pulse end tap, 8 stages)
Nrb3n b3 b2 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb3p b3 b2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb4n b4 b3 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb4p b4 b3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb5n b5 b4 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb5p b5 b4 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb6n b6 b5 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb6p b6 b5 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb7n b7 b6 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb7p b7 b6 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb8n b8 b7 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb8p b8 b7 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb9n b9 b8 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb9p b9 b8 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb10n b10 b9 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb10p b10 b9 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* load twins: Ndum on b2 matches the pulse NAND input on a2; Ndmb on b6 (see the header)
Ndumn dum_o b2 vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Ndump dum_o b2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Ndmbn dmb_o b6 vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ndmbp dmb_o b6 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* pulse combiner: NAND(a2, b10), a2 (the switching input at the start) next to the output
Npun1 pu_g a2 pu_s vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Npun2 pu_s b10 vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Npup1 pu_g a2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Npup2 pu_g b10 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
* boosted output stage: Npudp's source on the boosted node bx (bulk at vdd), Nbd drives Cb's
* bottom plate bp from the same pu_g, Npc (gate on pulse) recharges bx to vdd between pulses
Npudn pulse pu_g vss vss nmos_lvt l=21n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=2.375e-07 pdej=4.75e-07
Npudp pulse pu_g bx vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Nbdn bp pu_g vss vss nmos_lvt l=21n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=2.85e-07 pdej=5.7e-07
Nbdp bp pu_g vdd vdd pmos_lvt l=21n nfin=10 asej=4.59e-15 adej=9.18e-15 psej=4.75e-07 pdej=9.5e-07
Npc bx pulse vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Cb bx bp {7f*cscale}
* clk_bb combiner: replica of the pulse combiner, second input tied on
Nckn1 ck_g a6 ck_s vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Nckn2 ck_s vdd vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nckp1 ck_g a6 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nckp2 ck_g vdd vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
* clk_bb driver, and Nckb: a replica of the bottom-plate driver's gate load on ck_g
Nckdn clk_bb ck_g vss vss nmos_lvt l=21n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=2.375e-07 pdej=4.75e-07
Nckdp clk_bb ck_g vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Nckbn ckb_o ck_g vss vss nmos_lvt l=21n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=2.85e-07 pdej=5.7e-07
Nckbp ckb_o ck_g vdd vdd pmos_lvt l=21n nfin=10 asej=4.59e-15 adej=9.18e-15 psej=4.75e-07 pdej=9.5e-07
* gate load on clk_bb: trims e_off (see the header)
Nldn vss clk_bb vss vss nmos_lvt l=21n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.425e-07 pdej=1.425e-07
Nldp vdd clk_bb vdd vdd pmos_lvt l=21n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.425e-07 pdej=1.425e-07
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
Cw_bx bx vss {cwire*cscale*wmult}
Cw_bp bp vss {cwire*cscale*wmult}
Cw_ckb_o ckb_o vss {cwire*cscale*wmult}
.ends pulse_gen
