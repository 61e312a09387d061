* pulse_gen: one injection pulse per rising reference edge (0 .. vdd, CMOS) and the detectors' clock
* clk_bb, both from ONE ramp whose time scale is the ring's own: a copy of the ring's tail current
* (gate on the ring's vbn, l=42n as the tails) discharges a node r loaded by a copy of a stage's band
* capacitance (the band bits b5..b0), so the ramp's time to any level is C x dV / I, the C / I that
* sets the ring's period, and dV a fraction of vdd as the ring's swing is (replica_bias: 0.6 vdd).
* Three taps of that ramp, identical comparators at three levels set by capacitor ratios, give in
* order clk_bb's rise (tap 1, with the trim), the pulse's start (tap 2) and its end (tap 3): the
* width and clk_bb's place about the pulse are shares of the ring's period, and the comparators'
* common trip point drops out of both (only level differences enter).
*
* Topology
*   Input: ref -> Ni1 -> rb -> Ni2 -> s (rises with ref); a delay line d1..d4 from s.
*   Ramp current, steered, never switched: Ncp (gate vbn, l=42n) always conducts into x; Nsr (gate
*     gr) passes it to r, Nsd (gate gd) to vdd. gr and gd swing 0 .. von (von = 0.78 vdd from the
*     divider Rva/Rvb, held by Cvon) through the inverters Ngr/Ngd, so x sits at von - Vgs (about
*     0.2 V, near the ring tails' drain) in both states and the copy stays in saturation; the change
*     over is make-before-break (gr rises at act, gd falls three delays later; at the end gd rises
*     at once, from tap 3's comparator through Ngdo (o3 at the output side of the NOR), and gr falls
*     two delays later), so x never
*     falls and vbn sees no step. r is precharged to vdd by Npr (gate gron) whenever gr is off.
*   Band copy on r: bit k's capacitor Cb_k (0.67 fF x 2^k + 0.2 fF, x cscale) has its far plate q_k
*     tied to vdd by Nbt_k (2^k fins) when the bit is on, and shorted to r by the gate Nbn_k/Nbp_k
*     when it is off: every plate is always driven (no floating plate, no bias resistor). Crf
*     (4 fF x cscale) is the copy of the stage's fixed capacitor Cfix.
*   Taps k = 1..3: c_k is coupled to r by Cc_k (20 fF x cscale; c_k follows r with a gain alpha of
*     about 0.9), precharged to vdd by Npc_k while pc is high, read by the comparator Nq_k (12 n / 24
*     p fins) and two inverters Ns_k (o_k, ob_k, oo_k).
*   Levels by charge sharing: when s rises, pc falls (c_k and r float at vdd, z nodes at vss); in the
*     window sh (from d3's fall to w's rise: w = s AND (s through Rw, Cwin), so that w, and with it
*     act, falls as soon as s falls) c2 shares with z2 (Cs2) and c1
*     with zc (Csb and the trim plates), through the gates Nsh2/Nsh1; c3 keeps vdd. r is held at
*     vdd by Npr meanwhile. Then act (from w two inverters later) steers the current onto r: c_k
*     falls from its level V_k with r, and tap k trips when c_k reaches the comparators' trip point
*     Vm: t_k = (V_k - Vm) / (alpha x slope). V_1 < V_2 < V_3 = vdd, so tap 1 trips first.
*   Trim (tr6..tr0, code up = clk_bb later, 64 = mid): the binary capacitors Ct_j (0.063 fF x 2^j)
*     from zc to plates pl_j; pl_j is at vss while pc is high (zc reset) and steps to tr_j when pc
*     falls, before the window: V_1 = vdd (C1 + sum tr_j Ct_j) / (C1 + Csb + sum Ct_j), linear in the
*     code (every plate is a driven node, so the binary ratio holds); a code up raises V_1 and so
*     delays tap 1. Ctf (0.825 fF, on pcgd: a plate always high) moves the mid code by about ten codes
*     to the middle of the detector's nulls at tt, ss and ff. The step is a level over the ramp's
*     slope: it follows the ring's period (0.36 ps a code at tt, 0.25 at ss, 0.50 at ff).
*   Outputs: clk_bb = NOT NOR(oo1, cq); cq, the clock latch (NAND pair), is set by tap 1 (or the
*     backstop) and reset when s falls, so clk_bb stays high to the reference's falling edge.
*     pulse = NOT NAND(oo2, NOT oo3, donb): high from tap 2 to tap 3; donb, the done latch's low
*     side, is set by tap 3 (or the backstop) and reset by s low. r is precharged two delays after
*     done; 12 delays after done (dd1..dd12), once r is back at vdd, pc rises: c_k back to vdd, z nodes
*     to vss (the comparators' inputs sit at vdd, no current).
*   Backstop (maximum width): bs = s AND (s through Rbs, Cbs, about 0.5 ns at tt, much longer than
*     the tracked ramp): with no ramp (vbn at vss) it sets the clock latch (clk_bb rises) and the
*     done latch (the pulse, if one started, ends); the reference's falling edge ends everything.
*   Load twin Nplt on pulse: the switch's gate is lighter than the two detectors' clocks, so a
*     46-fin inverter gate brings pulse to clk_bb's load; the drivers (PMOS 16, NMOS 10) are copies.
*
* Sizes (physical reasons)
*   Ncp 40 fins, l=42n: the tails' length and density (about 3.3 uA a fin at vbn): the ramp current
*     is the tail current over a fixed ratio (about 130 uA, drawn always: the price of steering),
*     and sets c_k's slope, so the comparators' timing sigma (see Nq_k) is bought with this current.
*   Nsr, Nsd 24 fins: about 5 uA a fin, near the ring pair's density (4 uA), so x = von - Vgs moves
*     with the tails' drain (the pair's source) over corners and temperature.
*   Comparators Nq_k 12 / 24 fins: threshold sigma 15 mV x sqrt(2/nfin) a device gives sqrt(6.1^2 +
*     4.3^2) / 2 = 3.75 mV at the trip point: about 1.1 ps on c_k's slope of 3.4 mV/ps at tt (the
*     slope is the ring-tracking current over the taps' and the band copy's capacitance, so it
*     falls where the ring is slow: 2.7 mV/ps at ff -20 C, 1.4 ps).
*   Cc_k 20 fF: alpha = Cc / (Cc + the comparator's gate) about 0.9, so that r's 0.4 V of swing above
*     x covers the taps' span.
*   Cs2 5.43 fF, Csb 2.97 fF, Ctf, Ct_j: the levels V_2 = 0.79 vdd (width about 0.18 T0) and V_1 = 0.76 vdd
*     at code 64 (clk_bb about 29 ps before the pulse centre at tt), 0.66 .. 0.89 vdd over the codes.
*   Band copy unit 0.67 fF, Crf 4 fF: the ring's band unit (3.8 fF) and Cfix (54 fF) at the ratio that
*     the ramp's fixed part (the taps and junctions, about 13 fF, plus Crf) bears to the ring's
*     (Cfix and its devices: 25 bands' worth at tt), with enough of it in capacitors (x cscale, as
*     the ring's mostly is) that the share holds from ss (cscale 1.2) to ff (0.8): without Crf the
*     share was 13.4 % at ss 105 C against 17.7 % at tt; 0.2 fF more per bit for the off plate's
*     junctions and wire; Nbt_k 2^k fins (the on plate stays within a few mV of vdd).
*   Npr 12 fins: brings r back to vdd within the share window (c1 and c2 pull it through Cc).
*   Share gates 4 fins: c_k and z settle in the window at every corner.
*   Rw 80 kohm, Cwin 3 fF: window about 0.2 ns at tt (0.69 RC x rscale x cscale), ample for the share.
*   Rva + Rvb 120 kohm (5.8 uA), Cvon 100 fF: von within a few mV of its divider value while the gate
*     drivers draw their charge (0.6 uA on average).
*   Logic 1 to 6 fins, drivers PMOS 16 / NMOS 10: edges of a few ps.
* Junctions and stress: every node is meant to stay within vss - 0.15 V .. vdd + 0.15 V (measured:
*   benches/pulse_share.py prints every node's extremes); no device sees more than vdd + 0.15 V.
* Ports: ref (in, CMOS), tr6..tr0 (trim, CMOS, MSB first, code up = clk_bb later, 64 nominal),
*   vbn (in: the ring's tail bias; gates only), b5..b0 (in: the ring's band code, CMOS, MSB first),
*   pulse (out, 0 .. vdd, to the inj_switch gate), clk_bb (out, CMOS, to both bbpd clock inputs;
*   high from the clock tap to the falling reference edge), vdd, vss.
* Static current: the ramp current (dumped to vdd between ramps) and the divider, about 140 uA at
*   tt; with en low vbn is at vss and only the divider's 5.8 uA remain.
* Figures: the note "pulse_gen: one ramp from the ring's tail current" (benches/pulse_share.py).
* The device lines' junction fields are written by python3 benches/junctions.py --write FILE.
.subckt pulse_gen ref tr6 tr5 tr4 tr3 tr2 tr1 tr0 vbn b5 b4 b3 b2 b1 b0 pulse clk_bb vdd vss params: wmult=1
* input: s rises with ref, rb = NOT s; a short delay line d1..d4
Ni1n rb ref vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ni1p rb ref vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ni2n s rb vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=3.672e-15 psej=1.92e-07 pdej=3.8e-07
Ni2p s rb vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=3.672e-15 psej=1.917e-07 pdej=3.8e-07
Ndl1n d1 s vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndl1p d1 s vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndl2n d2 d1 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndl2p d2 d1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndl3n d3 d2 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndl3p d3 d2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndl4n d4 d3 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndl4p d4 d3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
* share window sh: from d3 low (s + 4 delays) to w high (s through the RC Rw, Cwin)
Rw s nw {80k*rscale}
Cwin nw vss {3f*cscale}
Nwi1n wb nw vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Nwi1p wb nw vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Nwi2n1 w wb vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nwi2n2 w rb vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nwi2p1 wi2_m wb vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Nwi2p2 w rb wi2_m vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nshn1 sh d3 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nshn2 sh w vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nshp1 sh_m d3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Nshp2 sh w sh_m vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nshin shb sh vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Nship shb sh vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Nwd1n wd1 w vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Nwd1p wd1 w vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Nwd2n wd wd1 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Nwd2p wd wd1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
* ramp control: act (steer to the ramp) from wd until the end tap; gr on early, gd off late
Nactn1 actn wd act_m1 vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nactn2 act_m1 donb act_m2 vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nactn3 act_m2 sb3 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nactp1 actn wd vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.224e-15 psej=9.586e-08 pdej=1.267e-07
Nactp2 actn donb vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.224e-15 psej=9.586e-08 pdej=1.267e-07
Nactp3 actn sb3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.224e-15 psej=9.586e-08 pdej=1.267e-07
Nactin act actn vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Nactip act actn vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Nad1n ad1 act vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Nad1p ad1 act vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Nad2n ad2 ad1 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Nad2p ad2 ad1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Nad3n ad3 ad2 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Nad3p ad3 ad2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ngron1 grb act vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Ngron2 grb ad2 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Ngrop1 gro_m act vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Ngrop2 grb ad2 gro_m vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ngdan1 gdan act gda_m vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ngdan2 gda_m ad2 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Ngdap1 gdan act vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Ngdap2 gdan ad2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Ngdon1 gdb gdan vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=1.836e-15 psej=1.92e-07 pdej=1.9e-07
Ngdon2 gdb o3 vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=1.836e-15 psej=1.92e-07 pdej=1.9e-07
Ngdop1 gdo_m gdan vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=1.836e-15 psej=1.917e-07 pdej=1.9e-07
Ngdop2 gdb o3 gdo_m vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Ngrin gron grb vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ngrip gron grb vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
* precharge / reset pc (high: c1..c3 to vdd, zc and z2 to vss) when s is low or 6 delays after done
Ndd1n dd1 donb vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd1p dd1 donb vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd2n dd2 dd1 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd2p dd2 dd1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd3n dd3 dd2 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd3p dd3 dd2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd4n dd4 dd3 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd4p dd4 dd3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd5n dd5 dd4 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd5p dd5 dd4 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd6n dd6 dd5 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd6p dd6 dd5 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd7n dd7 dd6 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd7p dd7 dd6 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd8n dd8 dd7 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd8p dd8 dd7 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd9n dd9 dd8 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd9p dd9 dd8 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd10n dd10 dd9 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd10p dd10 dd9 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd11n dd11 dd10 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd11p dd11 dd10 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ndd12n dd12 dd11 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ndd12p dd12 dd11 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Npcn1 pc s pc_m vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Npcn2 pc_m dd12 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Npcp1 pc s vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Npcp2 pc dd12 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Npcgn pcg pc vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Npcgp pcg pc vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Npcdn pcd pcg vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Npcdp pcd pcg vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Npcgdn pcgd pcd vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Npcgdp pcgd pcd vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
* clk latch (set by tap 1 or the backstop, reset by s low), done latch (tap 3 or the backstop)
Nsb1n1 sb1 oo1 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nsb1n2 sb1 bs vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nsb1p1 sb1_m oo1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Nsb1p2 sb1 bs sb1_m vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ncqn1 cq sb1 cq_m vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Ncqn2 cq_m cqb vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=1.836e-15 psej=1.92e-07 pdej=1.9e-07
Ncqp1 cq sb1 vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=1.836e-15 psej=1.917e-07 pdej=1.9e-07
Ncqp2 cq cqb vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=1.836e-15 psej=1.917e-07 pdej=1.9e-07
Ncqbn1 cqb s cqb_m vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Ncqbn2 cqb_m cq vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=1.836e-15 psej=1.92e-07 pdej=1.9e-07
Ncqbp1 cqb s vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=1.836e-15 psej=1.917e-07 pdej=1.9e-07
Ncqbp2 cqb cq vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=1.836e-15 psej=1.917e-07 pdej=1.9e-07
Nsb3n1 sb3 oo3 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nsb3n2 sb3 bs vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Nsb3p1 sb3_m oo3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Nsb3p2 sb3 bs sb3_m vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ndqn1 dq sb3 dq_m vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ndqn2 dq_m donb vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=9.18e-16 psej=9.598e-08 pdej=9.5e-08
Ndqp1 dq sb3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Ndqp2 dq donb vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Ndqbn1 donb s dqb_m vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Ndqbn2 dqb_m dq vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=1.836e-15 psej=1.92e-07 pdej=1.9e-07
Ndqbp1 donb s vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=1.836e-15 psej=1.917e-07 pdej=1.9e-07
Ndqbp2 donb dq vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=1.836e-15 psej=1.917e-07 pdej=1.9e-07
* backstop bs = s AND (s through Rbs, Cbs): sets both latches when no ramp comes
Rbs s nrc {150k*rscale}
Cbs nrc vss {5f*cscale}
Nbsin bsi nrc vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Nbsip bsi nrc vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Nbsn1 bs rb vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Nbsn2 bs bsi vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Nbsp1 bs_m rb vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Nbsp2 bs bsi bs_m vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
* pulse = NOT NAND(tap 2, NOT tap 3, NOT done); clk_bb = NOT NOR(tap 1, clk latch); drivers and the load twin
No3bn o3b oo3 vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=3.672e-15 psej=1.92e-07 pdej=3.8e-07
No3bp o3b oo3 vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=3.672e-15 psej=1.917e-07 pdej=3.8e-07
Npun1 pu_g oo2 pu_m1 vss nmos_lvt l=21n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=2.85e-07 pdej=5.7e-07
Npun2 pu_m1 o3b pu_m2 vss nmos_lvt l=21n nfin=6 asej=2.754e-15 adej=2.754e-15 psej=2.85e-07 pdej=2.85e-07
Npun3 pu_m2 donb vss vss nmos_lvt l=21n nfin=6 asej=2.782e-15 adej=2.754e-15 psej=2.879e-07 pdej=2.85e-07
Npup1 pu_g oo2 vdd vdd pmos_lvt l=21n nfin=6 asej=2.779e-15 adej=3.672e-15 psej=2.876e-07 pdej=3.8e-07
Npup2 pu_g o3b vdd vdd pmos_lvt l=21n nfin=6 asej=2.779e-15 adej=3.672e-15 psej=2.876e-07 pdej=3.8e-07
Npup3 pu_g donb vdd vdd pmos_lvt l=21n nfin=6 asej=2.779e-15 adej=3.672e-15 psej=2.876e-07 pdej=3.8e-07
* pulse delay: four inverters from pu_g to the drivers' gate pdg, so that the pulse (both edges) comes
* a CMOS delay after its taps while clk_bb does not: the detector's null lies a device-speed delay
* after clk_bb's rise, longest at ss (docs/notes/trim-span-ss.md)
Npd1n pd1 pu_g vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Npd1p pd1 pu_g vdd vdd pmos_lvt l=21n nfin=3 asej=1.389e-15 adej=2.754e-15 psej=1.438e-07 pdej=2.85e-07
Npd2n pd2 pd1 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Npd2p pd2 pd1 vdd vdd pmos_lvt l=21n nfin=3 asej=1.389e-15 adej=2.754e-15 psej=1.438e-07 pdej=2.85e-07
Npd3n pd3 pd2 vss vss nmos_lvt l=21n nfin=3 asej=1.391e-15 adej=2.754e-15 psej=1.44e-07 pdej=2.85e-07
Npd3p pd3 pd2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=3.672e-15 psej=1.917e-07 pdej=3.8e-07
Npd4n pdg pd3 vss vss nmos_lvt l=21n nfin=6 asej=2.782e-15 adej=5.508e-15 psej=2.879e-07 pdej=5.7e-07
Npd4p pdg pd3 vdd vdd pmos_lvt l=21n nfin=8 asej=3.705e-15 adej=7.344e-15 psej=3.834e-07 pdej=7.6e-07
Npdn pulse pdg vss vss nmos_lvt l=21n nfin=10 asej=4.637e-15 adej=9.18e-15 psej=4.799e-07 pdej=9.5e-07
Npdp pulse pdg vdd vdd pmos_lvt l=21n nfin=16 asej=7.41e-15 adej=1.469e-14 psej=7.668e-07 pdej=1.52e-06
Nckgn1 ck_g oo1 vss vss nmos_lvt l=21n nfin=6 asej=2.782e-15 adej=2.754e-15 psej=2.879e-07 pdej=2.85e-07
Nckgn2 ck_g cq vss vss nmos_lvt l=21n nfin=6 asej=2.782e-15 adej=2.754e-15 psej=2.879e-07 pdej=2.85e-07
Nckgp1 ckg_m oo1 vdd vdd pmos_lvt l=21n nfin=6 asej=2.779e-15 adej=2.754e-15 psej=2.876e-07 pdej=2.85e-07
Nckgp2 ck_g cq ckg_m vdd pmos_lvt l=21n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=2.85e-07 pdej=5.7e-07
Nckdn clk_bb ck_g vss vss nmos_lvt l=21n nfin=10 asej=4.637e-15 adej=9.18e-15 psej=4.799e-07 pdej=9.5e-07
Nckdp clk_bb ck_g vdd vdd pmos_lvt l=21n nfin=16 asej=7.41e-15 adej=1.469e-14 psej=7.668e-07 pdej=1.52e-06
Npltn plt pulse vss vss nmos_lvt l=21n nfin=46 asej=2.133e-14 adej=4.223e-14 psej=2.208e-06 pdej=4.37e-06
Npltp plt pulse vdd vdd pmos_lvt l=21n nfin=46 asej=2.13e-14 adej=4.223e-14 psej=2.205e-06 pdej=4.37e-06
* steering gate rail von (0.78 vdd, divider) and the two gate drivers
Rva vdd von {26.4k*rscale}
Rvb von vss {93.6k*rscale}
Cvon von vss {100f*cscale}
Ngrn gr grb vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=3.672e-15 psej=1.92e-07 pdej=3.8e-07
Ngrp gr grb von vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Ngdn gd gdb vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=3.672e-15 psej=1.92e-07 pdej=3.8e-07
Ngdp gd gdb von vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
* ramp current: the copy of the tails (gate vbn) always conducts, steered to r (gr) or to vdd (gd)
Ncp x vbn vss vss nmos_lvt l=42n nfin=40 asej=1.855e-14 adej=2.448e-14 psej=1.92e-06 pdej=2.533e-06
Nsr r gr x vss nmos_lvt l=21n nfin=24 asej=1.469e-14 adej=1.259e-14 psej=1.52e-06 pdej=1.303e-06
Nsd vdd gd x vss nmos_lvt l=21n nfin=24 asej=1.469e-14 adej=2.203e-14 psej=1.52e-06 pdej=2.28e-06
Npr r gron vdd vdd pmos_lvt l=21n nfin=12 asej=5.558e-15 adej=6.295e-15 psej=5.751e-07 pdej=6.514e-07
Crf r vss {4f*cscale}
* band copy on r: bit k on: Cb_k to vdd through Nbt_k; off: Cb_k shorted to r by the gate Nbn_k/Nbp_k
Ngb0n gb0 b0 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Ngb0p gb0 b0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Cb0 r q0 {0.87f*cscale}
Nbt0 q0 gb0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Nbn0 q0 gb0 r vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
Nbp0 q0 b0 r vdd pmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
Ngb1n gb1 b1 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Ngb1p gb1 b1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Cb1 r q1 {1.54f*cscale}
Nbt1 q1 gb1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Nbn1 q1 gb1 r vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
Nbp1 q1 b1 r vdd pmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
Ngb2n gb2 b2 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Ngb2p gb2 b2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Cb2 r q2 {2.88f*cscale}
Nbt2 q2 gb2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=1.836e-15 psej=1.917e-07 pdej=1.9e-07
Nbn2 q2 gb2 r vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
Nbp2 q2 b2 r vdd pmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
Ngb3n gb3 b3 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Ngb3p gb3 b3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Cb3 r q3 {5.56f*cscale}
Nbt3 q3 gb3 vdd vdd pmos_lvt l=21n nfin=8 asej=3.705e-15 adej=3.672e-15 psej=3.834e-07 pdej=3.8e-07
Nbn3 q3 gb3 r vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
Nbp3 q3 b3 r vdd pmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
Ngb4n gb4 b4 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Ngb4p gb4 b4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Cb4 r q4 {10.92f*cscale}
Nbt4 q4 gb4 vdd vdd pmos_lvt l=21n nfin=16 asej=7.41e-15 adej=7.344e-15 psej=7.668e-07 pdej=7.6e-07
Nbn4 q4 gb4 r vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
Nbp4 q4 b4 r vdd pmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
Ngb5n gb5 b5 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Ngb5p gb5 b5 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Cb5 r q5 {21.64f*cscale}
Nbt5 q5 gb5 vdd vdd pmos_lvt l=21n nfin=32 asej=1.482e-14 adej=1.469e-14 psej=1.534e-06 pdej=1.52e-06
Nbn5 q5 gb5 r vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
Nbp5 q5 b5 r vdd pmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
* taps: c_k coupled to r by Cc_k, precharged to vdd (Npc_k), comparator Nq_k, two inverters
Cc1 r c1 {20f*cscale}
Nq1n o1 c1 vss vss nmos_lvt l=21n nfin=12 asej=5.565e-15 adej=1.102e-14 psej=5.759e-07 pdej=1.14e-06
Nq1p o1 c1 vdd vdd pmos_lvt l=21n nfin=24 asej=1.112e-14 adej=2.203e-14 psej=1.15e-06 pdej=2.28e-06
Npc1 c1 pcg vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Ns1an ob1 o1 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ns1ap ob1 o1 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ns1bn oo1 ob1 vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=3.672e-15 psej=1.92e-07 pdej=3.8e-07
Ns1bp oo1 ob1 vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=3.672e-15 psej=1.917e-07 pdej=3.8e-07
Cc2 r c2 {20f*cscale}
Nq2n o2 c2 vss vss nmos_lvt l=21n nfin=12 asej=5.565e-15 adej=1.102e-14 psej=5.759e-07 pdej=1.14e-06
Nq2p o2 c2 vdd vdd pmos_lvt l=21n nfin=24 asej=1.112e-14 adej=2.203e-14 psej=1.15e-06 pdej=2.28e-06
Npc2 c2 pcg vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=9.18e-16 psej=9.586e-08 pdej=9.5e-08
Ns2an ob2 o2 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ns2ap ob2 o2 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ns2bn oo2 ob2 vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=3.672e-15 psej=1.92e-07 pdej=3.8e-07
Ns2bp oo2 ob2 vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=3.672e-15 psej=1.917e-07 pdej=3.8e-07
Cc3 r c3 {20f*cscale}
Nq3n o3 c3 vss vss nmos_lvt l=21n nfin=12 asej=5.565e-15 adej=1.102e-14 psej=5.759e-07 pdej=1.14e-06
Nq3p o3 c3 vdd vdd pmos_lvt l=21n nfin=24 asej=1.112e-14 adej=2.203e-14 psej=1.15e-06 pdej=2.28e-06
Npc3 c3 pcg vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ns3an ob3 o3 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Ns3ap ob3 o3 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ns3bn oo3 ob3 vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=3.672e-15 psej=1.92e-07 pdej=3.8e-07
Ns3bp oo3 ob3 vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=3.672e-15 psej=1.917e-07 pdej=3.8e-07
* tap 2 level: c2 shares its charge with z2 (Cs2, reset to vss) in the window
Nsh2n c2 sh z2 vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Nsh2p c2 shb z2 vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
Cs2 z2 vss {5.43f*cscale}
Nzr2 z2 pc vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
* tap 1 level and trim: c1 shares with zc (Csb, reset to vss) and the binary plates Ct_j driven to tr_j
Nsh1n c1 sh zc vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Nsh1p c1 shb zc vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=3.8e-07 pdej=1.9e-07
Csb zc vss {2.214f*cscale}
Nzr1 zc pc vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Ctf zc pcgd {1.581f*cscale}
Npl0n1 plb0 tr0 pl0_m vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Npl0n2 pl0_m pcgd vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Npl0p1 plb0 tr0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npl0p2 plb0 pcgd vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npli0n pl0 plb0 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Npli0p pl0 plb0 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Ct0 zc pl0 {0.063f*cscale}
Npl1n1 plb1 tr1 pl1_m vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Npl1n2 pl1_m pcgd vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Npl1p1 plb1 tr1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npl1p2 plb1 pcgd vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npli1n pl1 plb1 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Npli1p pl1 plb1 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Ct1 zc pl1 {0.126f*cscale}
Npl2n1 plb2 tr2 pl2_m vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Npl2n2 pl2_m pcgd vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Npl2p1 plb2 tr2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npl2p2 plb2 pcgd vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npli2n pl2 plb2 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Npli2p pl2 plb2 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Ct2 zc pl2 {0.252f*cscale}
Npl3n1 plb3 tr3 pl3_m vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Npl3n2 pl3_m pcgd vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Npl3p1 plb3 tr3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npl3p2 plb3 pcgd vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npli3n pl3 plb3 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Npli3p pl3 plb3 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Ct3 zc pl3 {0.504f*cscale}
Npl4n1 plb4 tr4 pl4_m vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Npl4n2 pl4_m pcgd vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Npl4p1 plb4 tr4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npl4p2 plb4 pcgd vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npli4n pl4 plb4 vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=9.18e-16 psej=4.799e-08 pdej=9.5e-08
Npli4p pl4 plb4 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=9.18e-16 psej=4.793e-08 pdej=9.5e-08
Ct4 zc pl4 {1.008f*cscale}
Npl5n1 plb5 tr5 pl5_m vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Npl5n2 pl5_m pcgd vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Npl5p1 plb5 tr5 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npl5p2 plb5 pcgd vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npli5n pl5 plb5 vss vss nmos_lvt l=21n nfin=2 asej=9.275e-16 adej=1.836e-15 psej=9.598e-08 pdej=1.9e-07
Npli5p pl5 plb5 vdd vdd pmos_lvt l=21n nfin=2 asej=9.263e-16 adej=1.836e-15 psej=9.586e-08 pdej=1.9e-07
Ct5 zc pl5 {2.016f*cscale}
Npl6n1 plb6 tr6 pl6_m vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Npl6n2 pl6_m pcgd vss vss nmos_lvt l=21n nfin=1 asej=4.637e-16 adej=4.59e-16 psej=4.799e-08 pdej=4.75e-08
Npl6p1 plb6 tr6 vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npl6p2 plb6 pcgd vdd vdd pmos_lvt l=21n nfin=1 asej=4.631e-16 adej=4.59e-16 psej=4.793e-08 pdej=4.75e-08
Npli6n pl6 plb6 vss vss nmos_lvt l=21n nfin=4 asej=1.855e-15 adej=3.672e-15 psej=1.92e-07 pdej=3.8e-07
Npli6p pl6 plb6 vdd vdd pmos_lvt l=21n nfin=4 asej=1.853e-15 adej=3.672e-15 psej=1.917e-07 pdej=3.8e-07
Ct6 zc pl6 {4.032f*cscale}
Cw_rb rb vss {cwire*cscale*wmult}
Cw_s s vss {cwire*cscale*wmult}
Cw_d1 d1 vss {cwire*cscale*wmult}
Cw_d2 d2 vss {cwire*cscale*wmult}
Cw_d3 d3 vss {cwire*cscale*wmult}
Cw_d4 d4 vss {cwire*cscale*wmult}
Cw_nw nw vss {cwire*cscale*wmult}
Cw_wb wb vss {cwire*cscale*wmult}
Cw_w w vss {cwire*cscale*wmult}
Cw_wi2_m wi2_m vss {cwire*cscale*wmult}
Cw_sh sh vss {cwire*cscale*wmult}
Cw_sh_m sh_m vss {cwire*cscale*wmult}
Cw_shb shb vss {cwire*cscale*wmult}
Cw_wd1 wd1 vss {cwire*cscale*wmult}
Cw_wd wd vss {cwire*cscale*wmult}
Cw_actn actn vss {cwire*cscale*wmult}
Cw_act_m1 act_m1 vss {cwire*cscale*wmult}
Cw_donb donb vss {cwire*cscale*wmult}
Cw_act_m2 act_m2 vss {cwire*cscale*wmult}
Cw_sb3 sb3 vss {cwire*cscale*wmult}
Cw_act act vss {cwire*cscale*wmult}
Cw_ad1 ad1 vss {cwire*cscale*wmult}
Cw_ad2 ad2 vss {cwire*cscale*wmult}
Cw_ad3 ad3 vss {cwire*cscale*wmult}
Cw_grb grb vss {cwire*cscale*wmult}
Cw_gro_m gro_m vss {cwire*cscale*wmult}
Cw_gdan gdan vss {cwire*cscale*wmult}
Cw_gda_m gda_m vss {cwire*cscale*wmult}
Cw_gdb gdb vss {cwire*cscale*wmult}
Cw_o3 o3 vss {cwire*cscale*wmult}
Cw_gdo_m gdo_m vss {cwire*cscale*wmult}
Cw_gron gron vss {cwire*cscale*wmult}
Cw_dd1 dd1 vss {cwire*cscale*wmult}
Cw_dd2 dd2 vss {cwire*cscale*wmult}
Cw_dd3 dd3 vss {cwire*cscale*wmult}
Cw_dd4 dd4 vss {cwire*cscale*wmult}
Cw_dd5 dd5 vss {cwire*cscale*wmult}
Cw_dd6 dd6 vss {cwire*cscale*wmult}
Cw_dd7 dd7 vss {cwire*cscale*wmult}
Cw_dd8 dd8 vss {cwire*cscale*wmult}
Cw_dd9 dd9 vss {cwire*cscale*wmult}
Cw_dd10 dd10 vss {cwire*cscale*wmult}
Cw_dd11 dd11 vss {cwire*cscale*wmult}
Cw_dd12 dd12 vss {cwire*cscale*wmult}
Cw_pc pc vss {cwire*cscale*wmult}
Cw_pc_m pc_m vss {cwire*cscale*wmult}
Cw_pcg pcg vss {cwire*cscale*wmult}
Cw_pcd pcd vss {cwire*cscale*wmult}
Cw_pcgd pcgd vss {cwire*cscale*wmult}
Cw_sb1 sb1 vss {cwire*cscale*wmult}
Cw_oo1 oo1 vss {cwire*cscale*wmult}
Cw_bs bs vss {cwire*cscale*wmult}
Cw_sb1_m sb1_m vss {cwire*cscale*wmult}
Cw_cq cq vss {cwire*cscale*wmult}
Cw_cq_m cq_m vss {cwire*cscale*wmult}
Cw_cqb cqb vss {cwire*cscale*wmult}
Cw_cqb_m cqb_m vss {cwire*cscale*wmult}
Cw_oo3 oo3 vss {cwire*cscale*wmult}
Cw_sb3_m sb3_m vss {cwire*cscale*wmult}
Cw_dq dq vss {cwire*cscale*wmult}
Cw_dq_m dq_m vss {cwire*cscale*wmult}
Cw_dqb_m dqb_m vss {cwire*cscale*wmult}
Cw_nrc nrc vss {cwire*cscale*wmult}
Cw_bsi bsi vss {cwire*cscale*wmult}
Cw_bs_m bs_m vss {cwire*cscale*wmult}
Cw_o3b o3b vss {cwire*cscale*wmult}
Cw_pu_g pu_g vss {cwire*cscale*wmult}
Cw_oo2 oo2 vss {cwire*cscale*wmult}
Cw_pu_m1 pu_m1 vss {cwire*cscale*wmult}
Cw_pu_m2 pu_m2 vss {cwire*cscale*wmult}
Cw_pulse pulse vss {cwire*cscale*wmult}
Cw_pd1 pd1 vss {cwire*cscale*wmult}
Cw_pd2 pd2 vss {cwire*cscale*wmult}
Cw_pd3 pd3 vss {cwire*cscale*wmult}
Cw_pdg pdg vss {cwire*cscale*wmult}
Cw_ck_g ck_g vss {cwire*cscale*wmult}
Cw_ckg_m ckg_m vss {cwire*cscale*wmult}
Cw_clk_bb clk_bb vss {cwire*cscale*wmult}
Cw_plt plt vss {cwire*cscale*wmult}
Cw_von von vss {cwire*cscale*wmult}
Cw_gr gr vss {cwire*cscale*wmult}
Cw_gd gd vss {cwire*cscale*wmult}
Cw_x x vss {cwire*cscale*wmult}
Cw_r r vss {cwire*cscale*wmult}
Cw_gb0 gb0 vss {cwire*cscale*wmult}
Cw_q0 q0 vss {cwire*cscale*wmult}
Cw_gb1 gb1 vss {cwire*cscale*wmult}
Cw_q1 q1 vss {cwire*cscale*wmult}
Cw_gb2 gb2 vss {cwire*cscale*wmult}
Cw_q2 q2 vss {cwire*cscale*wmult}
Cw_gb3 gb3 vss {cwire*cscale*wmult}
Cw_q3 q3 vss {cwire*cscale*wmult}
Cw_gb4 gb4 vss {cwire*cscale*wmult}
Cw_q4 q4 vss {cwire*cscale*wmult}
Cw_gb5 gb5 vss {cwire*cscale*wmult}
Cw_q5 q5 vss {cwire*cscale*wmult}
Cw_c1 c1 vss {cwire*cscale*wmult}
Cw_o1 o1 vss {cwire*cscale*wmult}
Cw_ob1 ob1 vss {cwire*cscale*wmult}
Cw_c2 c2 vss {cwire*cscale*wmult}
Cw_o2 o2 vss {cwire*cscale*wmult}
Cw_ob2 ob2 vss {cwire*cscale*wmult}
Cw_c3 c3 vss {cwire*cscale*wmult}
Cw_ob3 ob3 vss {cwire*cscale*wmult}
Cw_z2 z2 vss {cwire*cscale*wmult}
Cw_zc zc vss {cwire*cscale*wmult}
Cw_plb0 plb0 vss {cwire*cscale*wmult}
Cw_pl0_m pl0_m vss {cwire*cscale*wmult}
Cw_pl0 pl0 vss {cwire*cscale*wmult}
Cw_plb1 plb1 vss {cwire*cscale*wmult}
Cw_pl1_m pl1_m vss {cwire*cscale*wmult}
Cw_pl1 pl1 vss {cwire*cscale*wmult}
Cw_plb2 plb2 vss {cwire*cscale*wmult}
Cw_pl2_m pl2_m vss {cwire*cscale*wmult}
Cw_pl2 pl2 vss {cwire*cscale*wmult}
Cw_plb3 plb3 vss {cwire*cscale*wmult}
Cw_pl3_m pl3_m vss {cwire*cscale*wmult}
Cw_pl3 pl3 vss {cwire*cscale*wmult}
Cw_plb4 plb4 vss {cwire*cscale*wmult}
Cw_pl4_m pl4_m vss {cwire*cscale*wmult}
Cw_pl4 pl4 vss {cwire*cscale*wmult}
Cw_plb5 plb5 vss {cwire*cscale*wmult}
Cw_pl5_m pl5_m vss {cwire*cscale*wmult}
Cw_pl5 pl5 vss {cwire*cscale*wmult}
Cw_plb6 plb6 vss {cwire*cscale*wmult}
Cw_pl6_m pl6_m vss {cwire*cscale*wmult}
Cw_pl6 pl6 vss {cwire*cscale*wmult}
.ends pulse_gen
