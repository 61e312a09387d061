* pulse_gen: one injection pulse per rising reference edge (0 .. vdd, CMOS), and the bang-bang
* detector's clock (clk_bb) from the same edge and the same delay line, with a 5-bit delay trim on
* clk_bb (tr4..tr0) that sets the detector's null onto the injection's null.
*
* Topology
*   ref -> Nia -> b0 -> Nib -> a0: a true (a) and a complement (b) rail from the one edge.
*   Split stages 1 and 2: each rail an inverter, with a cross-coupled pair of weak inverters
*     (Nxa, Nxb) between the two rails, so the rails cross together (the one inverter of skew
*     between a0 and b0 is pulled to under 1.5 ps at a2/b2).
*   Two plain inverter rails after the split: a2 -> a6 and b2 -> b10 (8 stages).
*   Pulse: pu_g = NAND(a2, b10), low from a2's rise to b10's fall; an inverter (Npd, PMOS 16,
*     NMOS 10) drives pulse, and so the switch gate, from vdd: no boost, no node above vdd.
*   clk_bb: ck_g = NAND(a2, vdd), a replica of the pulse NAND on the same node a2;
*     Nt1 drives the trim node ckt, Nt2 and the clock driver (Nckd, a copy of Npd) drive clk_bb.
*     Its rising edge is the detector's sampling edge.
*   Trim: 31 unit cells on ckt, each an ideal capacitor cut x cscale (0.36 fF) in series with a
*     1-fin NMOS switch to vss; bit k (tr_k) drives 2^k cells (tr0: 1 cell ... tr4: 16 cells). A cell
*     whose switch is on loads ckt with its capacitor, so code up = more load = clk_bb LATER; mid
*     code 16 is the nominal. ckt rises at the sampling edge, so an off cell's inner node is lifted
*     from vss and never goes below it (a cell on a falling node had its off switch conduct below
*     vss, which made the first edge differ from the steady state by 2 ps: docs/notes/pulse_gen-trim.md).
*     Unit cells, not binary-sized capacitors: every inner node carries its own wire load, so
*     binary capacitors lost their ratio at the small bits (steps 0.12 to 0.51 ps); unit cells give
*     equal steps (deck injection, tt: 0.355 to 0.376 ps).
* Where clk_bb sits: the detector's null has to fall on the injection's null, not on the pulse
*   centre. At the injection null (the ring free-running at exactly 16 x fref) the ring's phase
*   sits ~9.5 ps late against the pulse centre, and stage 0's shorted differential crosses zero
*   ~10 ps after the pulse centre, inside the pulse, at about half its free-running slope; the
*   StrongARM's decision instant is ~4 ps after clk_bb's 50 % rise (deck injection, replay part,
*   tt). So clk_bb rises ~5 ps after the pulse centre at the mid code: the clock leaves from a2,
*   the node that starts the pulse, and takes the two trim-path stages (Nt1, Nt2) plus the trim's
*   mid-code load more than the pulse's start. Taps tried (deck injection, tt, replay): a0 gave
*   clk_bb -8.3 ps and e_off -14.4 ps at code 16, a4 +17.8 ps, a2 +4.5 ps and e_off -1.3 ps.
*
* Sizes (physical reasons)
*   Nia, Nib: nfin 2, a light load on ref and a fast first split.
*   Rail inverters: nfin 2, the smallest that keeps the wire load (0.15 fF a net) from setting the
*     delay alone; 8 stages set the pulse width (CMOS delays: it follows the corner, not the ring).
*   Keepers Nxa, Nxb: nfin 1, half the rail drive: strong enough to align the rails, weak enough
*     that a stage still switches in one inverter delay.
*   NANDs: nfin 4; load twins Ndum on b2 (nfin 8: twin of the two NAND inputs on a2) and Ndmb on
*     b6 (the end tap b10 carries a NAND input; the twin puts the end's extra delay back).
*   Npd and the clock driver Nckd (PMOS 16, NMOS 10): edges of a few ps into the 48-fin switch gate
*     and into two detector clocks (16-fin tail and compensation devices each); the two drivers are
*     copies, but the two NANDs do not see the same gate load: the pulse NAND drives Npd (26 fins of
*     gate), the clock NAND drives Nt1 (13 fins), and Nt2 drives Nckd. The clock's place against
*     the pulse is set by the tap and the trim path as measured (see Where clk_bb sits).
*   Nt1 (PMOS 8, NMOS 5): drives the trim node (up to 31 x 0.36 fF); Nt2 (PMOS 8, NMOS 5): drives the
*     clock driver's gate.
*   Trim cells: 0.36 fF x cscale with a 1-fin switch (on-resistance x C ~ 3 ps, inside the node's
*     edge). Trim gain (deck injection, replay part, schematic, project ring): 0.369 ps/LSB at tt
*     (steps 0.360-0.376 ps, range 11.5 ps), 0.667 at ss (0.640-0.675, 20.7 ps), 0.204 at ff
*     (0.201-0.208, 6.3 ps); the detector's null moves 1:1 with it (0.372, 0.353, 0.202 ps/LSB).
*     The ss step is above the 0.5 ps aim: the capacitors follow cscale and the drive the CMOS
*     corner, both the same way (open: docs/notes/bbpd-null-offset.md).
* Pulse width at vdd/2 (deck injection, locked at the injection null): 44.3 ps at tt (17.7 % of the
*   ring period), 62.4 ps at ss (30.2 %), 33.1 ps at ff (10.5 %): CMOS delays, not the ring's.
* Deck pulse_gen (tt, stand-in stage, two real detectors, code 16): width 44.0 ps, clk_bb rise
*   4.77 ps after the pulse centre (-1.13 ps at code 0, +10.31 ps at 31), pulse edges 10.4 / 8.8 ps,
*   clk_bb rise 14.8 ps (10-90 %), pulse peak vdd + 13 mV (coupling), 5.9 uW at 250 MHz.
* Junctions and stress: every node stays between vss and vdd, so no junction is forward-biased
*   and no device sees more than vdd across its gate or channel (the trim cells' inner nodes swing
*   between vss and below vdd).
* Ports: ref (in, CMOS), tr4 tr3 tr2 tr1 tr0 (trim code, CMOS, MSB first; code up = clk_bb later,
*   16 = nominal), pulse (out, 0 .. vdd, to the inj_switch gate), clk_bb (out, CMOS, to both bbpd
*   clock inputs; high from the rising to the falling reference edge, delayed alike), vdd, vss.
.subckt pulse_gen ref tr4 tr3 tr2 tr1 tr0 pulse clk_bb vdd vss params: wmult=1
* input: the complement rail starts one inverter before the true rail
Nian b0 ref vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Niap b0 ref vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nibn a0 b0 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nibp a0 b0 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* split stage 1: rail inverters and cross-coupled keepers
Nka1n a1 a0 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=9.18e-16 psej=9.656e-08 pdej=9.5e-08
Nka1p a1 a0 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nkb1n b1 b0 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=9.18e-16 psej=9.656e-08 pdej=9.5e-08
Nkb1p b1 b0 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nxa1n b1 a1 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=4.59e-16 psej=4.828e-08 pdej=4.75e-08
Nxa1p b1 a1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nxb1n a1 b1 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=4.59e-16 psej=4.828e-08 pdej=4.75e-08
Nxb1p a1 b1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
* split stage 2
Nka2n a2 a1 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=9.18e-16 psej=9.656e-08 pdej=9.5e-08
Nka2p a2 a1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nkb2n b2 b1 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=9.18e-16 psej=9.656e-08 pdej=9.5e-08
Nkb2p b2 b1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nxa2n b2 a2 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=4.59e-16 psej=4.828e-08 pdej=4.75e-08
Nxa2p b2 a2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nxb2n a2 b2 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=4.59e-16 psej=4.828e-08 pdej=4.75e-08
Nxb2p a2 b2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
* true rail a2 -> a6 (a2: pulse start and clock tap)
Nra3n a3 a2 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nra3p a3 a2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra4n a4 a3 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nra4p a4 a3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra5n a5 a4 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nra5p a5 a4 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nra6n a6 a5 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nra6p a6 a5 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* complement rail b2 -> b10 (pulse end tap)
Nrb3n b3 b2 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nrb3p b3 b2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb4n b4 b3 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nrb4p b4 b3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb5n b5 b4 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nrb5p b5 b4 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb6n b6 b5 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nrb6p b6 b5 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb7n b7 b6 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nrb7p b7 b6 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb8n b8 b7 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nrb8p b8 b7 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb9n b9 b8 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nrb9p b9 b8 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nrb10n b10 b9 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Nrb10p b10 b9 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* load twins: Ndum on b2 matches the two NAND inputs on a2; Ndmb on b6 (see the header)
Ndumn dum_o b2 vss vss nmos_lvt l=21n nfin=8 asej=3.732e-15 adej=7.344e-15 psej=3.862e-07 pdej=7.6e-07
Ndump dum_o b2 vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Ndmbn dmb_o b6 vss vss nmos_lvt l=21n nfin=2 asej=9.33e-16 adej=1.836e-15 psej=9.656e-08 pdej=1.9e-07
Ndmbp dmb_o b6 vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* pulse combiner: NAND(a2, b10), a2 (the switching input at the start) next to the output
Npun1 pu_g a2 pu_s vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Npun2 pu_s b10 vss vss nmos_lvt l=21n nfin=4 asej=1.866e-15 adej=1.836e-15 psej=1.931e-07 pdej=1.9e-07
Npup1 pu_g a2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Npup2 pu_g b10 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
* clock combiner: replica of the pulse combiner on a2, second input tied on
Nckn1 ck_g a2 ck_s vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Nckn2 ck_s vdd vss vss nmos_lvt l=21n nfin=4 asej=1.866e-15 adej=1.836e-15 psej=1.931e-07 pdej=1.9e-07
Nckp1 ck_g a2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nckp2 ck_g vdd vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
* pulse driver (from vdd: the pulse is 0 .. vdd)
Npdn pulse pu_g vss vss nmos_lvt l=21n nfin=10 asej=4.665e-15 adej=9.18e-15 psej=4.828e-07 pdej=9.5e-07
Npdp pulse pu_g vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
* clock driver: a copy of the pulse driver
Nckdn clk_bb ck2 vss vss nmos_lvt l=21n nfin=10 asej=4.665e-15 adej=9.18e-15 psej=4.828e-07 pdej=9.5e-07
Nckdp clk_bb ck2 vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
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
* trim path: Nt1 drives the trim node ckt, Nt2 the clock driver
Nt1n ckt ck_g vss vss nmos_lvt l=21n nfin=5 asej=2.333e-15 adej=4.59e-15 psej=2.414e-07 pdej=4.75e-07
Nt1p ckt ck_g vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Nt2n ck2 ckt vss vss nmos_lvt l=21n nfin=5 asej=2.333e-15 adej=4.59e-15 psej=2.414e-07 pdej=4.75e-07
Nt2p ck2 ckt vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Cw_ckt ckt vss {cwire*cscale*wmult}
Cw_ck2 ck2 vss {cwire*cscale*wmult}
* trim: 31 unit cells on ckt; tr0 drives 1, tr1 2, tr2 4, tr3 8, tr4 16 of them
Ctu0 ckt tu0 {0.36f*cscale}
Ntu0 tu0 tr0 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu0 tu0 vss {cwire*cscale*wmult}
Ctu1 ckt tu1 {0.36f*cscale}
Ntu1 tu1 tr1 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu1 tu1 vss {cwire*cscale*wmult}
Ctu2 ckt tu2 {0.36f*cscale}
Ntu2 tu2 tr1 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu2 tu2 vss {cwire*cscale*wmult}
Ctu3 ckt tu3 {0.36f*cscale}
Ntu3 tu3 tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu3 tu3 vss {cwire*cscale*wmult}
Ctu4 ckt tu4 {0.36f*cscale}
Ntu4 tu4 tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu4 tu4 vss {cwire*cscale*wmult}
Ctu5 ckt tu5 {0.36f*cscale}
Ntu5 tu5 tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu5 tu5 vss {cwire*cscale*wmult}
Ctu6 ckt tu6 {0.36f*cscale}
Ntu6 tu6 tr2 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu6 tu6 vss {cwire*cscale*wmult}
Ctu7 ckt tu7 {0.36f*cscale}
Ntu7 tu7 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu7 tu7 vss {cwire*cscale*wmult}
Ctu8 ckt tu8 {0.36f*cscale}
Ntu8 tu8 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu8 tu8 vss {cwire*cscale*wmult}
Ctu9 ckt tu9 {0.36f*cscale}
Ntu9 tu9 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu9 tu9 vss {cwire*cscale*wmult}
Ctu10 ckt tu10 {0.36f*cscale}
Ntu10 tu10 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu10 tu10 vss {cwire*cscale*wmult}
Ctu11 ckt tu11 {0.36f*cscale}
Ntu11 tu11 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu11 tu11 vss {cwire*cscale*wmult}
Ctu12 ckt tu12 {0.36f*cscale}
Ntu12 tu12 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu12 tu12 vss {cwire*cscale*wmult}
Ctu13 ckt tu13 {0.36f*cscale}
Ntu13 tu13 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu13 tu13 vss {cwire*cscale*wmult}
Ctu14 ckt tu14 {0.36f*cscale}
Ntu14 tu14 tr3 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu14 tu14 vss {cwire*cscale*wmult}
Ctu15 ckt tu15 {0.36f*cscale}
Ntu15 tu15 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu15 tu15 vss {cwire*cscale*wmult}
Ctu16 ckt tu16 {0.36f*cscale}
Ntu16 tu16 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu16 tu16 vss {cwire*cscale*wmult}
Ctu17 ckt tu17 {0.36f*cscale}
Ntu17 tu17 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu17 tu17 vss {cwire*cscale*wmult}
Ctu18 ckt tu18 {0.36f*cscale}
Ntu18 tu18 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu18 tu18 vss {cwire*cscale*wmult}
Ctu19 ckt tu19 {0.36f*cscale}
Ntu19 tu19 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu19 tu19 vss {cwire*cscale*wmult}
Ctu20 ckt tu20 {0.36f*cscale}
Ntu20 tu20 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu20 tu20 vss {cwire*cscale*wmult}
Ctu21 ckt tu21 {0.36f*cscale}
Ntu21 tu21 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu21 tu21 vss {cwire*cscale*wmult}
Ctu22 ckt tu22 {0.36f*cscale}
Ntu22 tu22 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu22 tu22 vss {cwire*cscale*wmult}
Ctu23 ckt tu23 {0.36f*cscale}
Ntu23 tu23 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu23 tu23 vss {cwire*cscale*wmult}
Ctu24 ckt tu24 {0.36f*cscale}
Ntu24 tu24 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu24 tu24 vss {cwire*cscale*wmult}
Ctu25 ckt tu25 {0.36f*cscale}
Ntu25 tu25 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu25 tu25 vss {cwire*cscale*wmult}
Ctu26 ckt tu26 {0.36f*cscale}
Ntu26 tu26 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu26 tu26 vss {cwire*cscale*wmult}
Ctu27 ckt tu27 {0.36f*cscale}
Ntu27 tu27 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu27 tu27 vss {cwire*cscale*wmult}
Ctu28 ckt tu28 {0.36f*cscale}
Ntu28 tu28 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu28 tu28 vss {cwire*cscale*wmult}
Ctu29 ckt tu29 {0.36f*cscale}
Ntu29 tu29 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu29 tu29 vss {cwire*cscale*wmult}
Ctu30 ckt tu30 {0.36f*cscale}
Ntu30 tu30 tr4 vss vss nmos_lvt l=21n nfin=1 asej=4.665e-16 adej=9.18e-16 psej=4.828e-08 pdej=9.5e-08
Cw_tu30 tu30 vss {cwire*cscale*wmult}
.ends pulse_gen

