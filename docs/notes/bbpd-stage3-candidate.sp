* bbpd: sampling bang-bang phase detector, a StrongARM latch and a set-reset latch.
*
* Ports: clk (CMOS, from pulse_gen's clk_bb), inp inn (one ring stage's outputs), q (CMOS out),
*        vdd vss.
* Sense: at each rising edge of clk the cell samples (inp - inn); q = 1 when inp > inn at the
*        sampling instant, q = 0 otherwise, held until the next rising edge. In the macro: ring
*        early (1) or late (0). clk held at vss: a dummy (same input capacitance, no current).
*
* Topology:
*  StrongARM: clocked tail Ntail; NMOS input pair N1/N2 (drains p/n) under the cross-coupled
*  NMOS N3/N4 and PMOS N5/N6 (latch nodes xp/xn); four PMOS precharge devices N7..N10 pull
*  xp, xn, p, n to vdd while clk is low. inp > inn: p falls first, then xp, so xp goes low.
*  Nc1/Nc2: one NMOS per input, gate on the input, source and drain on clk: a compensation
*  capacitor. While clk is low its channel is on and the input pair is off; while clk is high it
*  is off and the input pair is on (in triode, p = n = s = 0 after a decision). So the input
*  capacitance is the same in both clock states (figures under Sizes), and
*  a cell with clk at vss is a matching dummy. It also returns its channel charge to the input at
*  the instant the input pair draws its own, which cancels most of the common-mode kick.
*  Rc (1 ohm): the compensation devices' drains sit on net cc, tied to clk by Rc, so that no
*  device has drain and source on one net: with both on clk the operating point failed at ff
*  (singular matrix on the devices' internal nodes). Physically cc is part of the clk wire.
*  Inverters N11..N14 buffer xp/xn (sp = not xp, sn = not xn): both latch nodes see the same load
*  whatever q holds. NOR SR latch N15..N22: q = nor(sn, qb), qb = nor(sp, q); during reset
*  sp = sn = 0 and the latch holds.
*
* Sizes (physical reasons):
*  In the macro the cell reads stage 3 where it crosses zero before the pulse, on its free slope,
*  4.15 mV/ps at tt (the note "bbpd: a detector on a stage that no switch shorts"). Its timing
*  offset under threshold mismatch is what the trim must cover, so the devices are sized by their
*  share of it. Share per device (scratch replay of the tt recording of that stage into one cell,
*  ideal 18 ps clock edge, one device's threshold moved by 10 mV; docs/notes/bbpd-offset-sizing.md):
*  N1/N2 2.4 to 2.5 ps (the pair enters 1:1, 10 mV / 4.15 mV/ps), N3/N4 2.0 ps (in series with the
*  pair, their mismatch enters nearly as fully), N5/N6 0.34 ps, Ntail 0.29 ps, every other device
*  0.015 ps or less; the shares barely move with the sizes (16 to 48 fins). With sigma(dVt) =
*  15 mV x sqrt(2/nfin) a device, the offset's sigma is about 7.4 ps / sqrt(nfin of N1) (the pair)
*  with 6.0 ps / sqrt(nfin of N3) (latch NMOS) and 1.0 ps / sqrt(nfin of N5) (latch PMOS), summed
*  in squares (population): 2.84 ps with the former 16/8/8 fins (16-seed replay: 2.93 ps), 1.61 ps
*  with these; on the bench's 16 fixed seeds (benches/bbpd_stage.py) the same sum gives 2.00 ps
*  (their draws fall large on the pair: 24/48/16 fins gave 2.13 ps in that replay, 2.17 by the sum).
*  N1/N2 nfin=28, l=21n: 1.39 ps of the population's 1.61. Cost: the ring's load, on all four
*   stages (the dummies are this network): 2.41 fF per side with clk low, 2.42 fF with clk high
*   (1.378 fF with 16 fins; deck bbpd, tt), which slows the ring by 0.70 % (3.9340 to 3.9066 GHz,
*   band 27, DAC 512, tt, 1 ns after the operating point; benches/ring.py mismatch without
*   offsets; 24 fins: 0.47 %). 32 fins with 48-fin latch NMOS: 1.91 ps on the 16 seeds for
*   +1.4 fF a side.
*  Nc1/Nc2 nfin=28: equal to N1/N2, so their on-state capacitance replaces the pair's (the input
*   capacitance stays nearly the same in both clock states, figures above).
*  Ntail nfin=28: scaled with the pair, so the decision still comes a few ps after the clock edge:
*   9.9 ps on deck bbpd's 6 mV/ps ramp (6.8 ps with the 16/8-fin cell), tt. Clock input 7.34 fF a
*   cell, its charge over a rising clk edge over vdd (3.96 fF with 16 fins; deck bbpd, tt).
*  N3/N4 nfin=64: 0.75 ps; more fins cost no ring load (the nodes p/n and xp/xn are inside), only
*   a slower decision: clk 50 % to q 50 % (deck bbpd, q preset opposite, ideal 18 ps edge through a
*   kit INVx2, q into a kit BUFx2), q rising / falling, ps:
*     input 1 mV:   tt 60.8 / 49.5, ss 87.0 / 70.4, ff 43.9 / 35.9;
*     input 100 mV: tt 48.3 / 37.0, ss 68.7 / 52.1, ff 34.9 / 27.0.
*  N5/N6 nfin=16: 0.25 ps; twice the 8 of the former cell, as the NMOS grew.
*  N7..N10 nfin=4: reset the four nodes within the deck's 0.5 ns of clock low (the macro's is
*   ~2 ns): with 1 fin on the 64-fin latch's nodes the reset was incomplete there, and q's preset
*   value moved the threshold by +-147 uV (hysteresis); with 4 fins +-2.1 uV at tt, +-2.5 uV at ss
*   and ff (deck bbpd).
*  N11..N14 nfin=1, N15..N22 (NMOS 1 fin, series PMOS 2 fins): drive q into one kit BUFx2 and
*   the latch's other gate within ~30-50 ps.
* Wire load {cwire*cscale*wmult} on every net the cell drives (internal nets and q).
*
* This file holds three subcircuits:
*   bbpd_in     the input network (Ntail, N1, N2, Nc1, Nc2, Rc): everything a ring stage sees of a
*               detector; bbpd's devices, their junction fields and their order are those of one
*               flat cell (only the wire loads of cc and s come earlier; docs/notes/bbpd-input-subckt.md).
*   bbpd        the detector: bbpd_in, the latch, the precharge devices, the buffers and the SR latch.
*   bbpd_dummy  a dummy tap for the ring stages that carry no detector: bbpd_in alone.
* bbpd_in: the detector's input network, everything a ring stage sees of a detector: the tail
* Ntail, the input pair N1/N2 and the compensation devices Nc1/Nc2 with Rc, and the wires of its
* own nets cc and s. Ports: clk (Ntail's gate and the compensation devices' channel), inp inn (the
* ring stage), p n (the pair's drains), vss. bbpd and bbpd_dummy both use it: a change here changes
* the dummy alike. It is drawn inside bbpd, sharing its diffusions on p, n and vss with the latch:
* the junction rule counts it there (benches/junctions.py), so its fields are those of one flat cell.
.subckt bbpd_in clk inp inn p n vss params: wmult=1
* junctions: counted in bbpd
Ntail s clk vss vss nmos_lvt l=21n nfin=28 asej=1.469e-14 adej=1.714e-14 psej=1.52e-06 pdej=1.773e-06
N1 p inp s vss nmos_lvt l=21n nfin=28 asej=1.714e-14 adej=1.285e-14 psej=1.773e-06 pdej=1.33e-06
N2 n inn s vss nmos_lvt l=21n nfin=28 asej=1.714e-14 adej=1.285e-14 psej=1.773e-06 pdej=1.33e-06
Nc1 cc inp clk vss nmos_lvt l=21n nfin=28 asej=1.285e-14 adej=1.285e-14 psej=1.33e-06 pdej=1.33e-06
Nc2 cc inn clk vss nmos_lvt l=21n nfin=28 asej=1.285e-14 adej=1.285e-14 psej=1.33e-06 pdej=1.33e-06
Rc cc clk {1*rscale}
Cw_cc cc vss {cwire*cscale*wmult}
Cw_s s vss {cwire*cscale*wmult}
.ends bbpd_in

.subckt bbpd clk inp inn q vdd vss params: wmult=1
* input network (bbpd_in, above): Ntail, N1, N2, Nc1, Nc2, Rc and the wires of cc and s
xin clk inp inn p n vss bbpd_in wmult={wmult}
N3 xp xn p vss nmos_lvt l=21n nfin=64 asej=2.938e-14 adej=5.875e-14 psej=3.04e-06 pdej=6.08e-06
N4 xn xp n vss nmos_lvt l=21n nfin=64 asej=2.938e-14 adej=5.875e-14 psej=3.04e-06 pdej=6.08e-06
N5 xp xn vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=7.6e-07 pdej=7.6e-07
N6 xn xp vdd vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=7.6e-07 pdej=7.6e-07
N7 xp clk vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
N8 xn clk vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
N9 p clk vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
N10 n clk vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
N11 sp xp vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
N12 sp xp vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
N13 sn xn vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
N14 sn xn vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=9.18e-16 psej=5.429e-08 pdej=9.5e-08
N15 q sn vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
N16 q qb vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
N17 q sn m1 vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N18 m1 qb vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N19 qb sp vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
N20 qb q vss vss nmos_lvt l=21n nfin=1 asej=5.246e-16 adej=4.59e-16 psej=5.429e-08 pdej=4.75e-08
N21 qb sp m2 vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N22 m2 q vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw_p p vss {cwire*cscale*wmult}
Cw_n n vss {cwire*cscale*wmult}
Cw_xp xp vss {cwire*cscale*wmult}
Cw_xn xn vss {cwire*cscale*wmult}
Cw_sp sp vss {cwire*cscale*wmult}
Cw_sn sn vss {cwire*cscale*wmult}
Cw_q q vss {cwire*cscale*wmult}
Cw_qb qb vss {cwire*cscale*wmult}
Cw_m1 m1 vss {cwire*cscale*wmult}
Cw_m2 m2 vss {cwire*cscale*wmult}
.ends bbpd

* bbpd_dummy: a dummy detector tap for the ring stages that carry no detector, with the load of a
* bbpd on its inputs: bbpd_in alone, as it sits between decisions (clk low): clk on vss (the tail
* off, the compensation devices' channel on vss), the pair's drains p and n on vdd (where the
* precharge devices hold them while clk is low). One netlist, used twice, so the dummy's load is the
* detector's by construction, junction fields included (the dummy's Ntail, Nc1 and Nc2 sources, on
* vss here, carry the shares they have in bbpd); tests/test_dummies.py compares the two.
* Ports: inp inn (the ring stage), vdd vss.
.subckt bbpd_dummy inp inn vdd vss params: wmult=1
xin vss inp inn vdd vdd vss bbpd_in wmult={wmult}
.ends bbpd_dummy
