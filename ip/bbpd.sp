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
*  N1/N2 nfin=16, l=21n: the pair's threshold mismatch sets the detector's timing offset, and
*   the crossing that the cell reads in the macro is slow: at the injection null stage 0 crosses
*   zero inside the pulse, at ~2.8 mV/ps (half the free-running 5.6 mV/ps; deck injection, replay
*   part, tt). sigma(dVt) = 15 mV x sqrt(2/16) = 5.3 mV a device, 7.5 mV for the pair: ~2.7 ps at
*   that slope (2 fins: 21 mV, 7.5 ps). Cost: input capacitance and kickback grow with the fins
*   (this 16-fin cell: 1.378 fF per side with clk low, dummy and active cell alike; 3.96 fF of
*   clock input a cell, its charge over a rising clk edge over vdd; deck bbpd, tt, schematic).
*  Nc1/Nc2 nfin=16: equal to N1/N2, so their on-state capacitance replaces the pair's (the input
*   capacitance stays nearly the same in both clock states: 1.378 fF clk low, 1.390 fF clk high,
*   deck bbpd, tt).
*  Ntail nfin=16: scaled with the pair, so the decision still comes a few ps after the clock edge
*   (decision instant ~4.1 ps after clk's 50 % rise on the injected stage's slow crossing, deck
*   injection, replay part, tt, 16-fin pair with 2-fin latch devices; 6.78 ps on deck bbpd's
*   6 mV/ps ramp with this cell, tt).
*  N3/N4, N5/N6 nfin=8: the latch's own threshold mismatch reaches the input through the pair's
*   modest gain before the latch takes over; with 2-fin latch devices it dominated the detector's
*   offset (scratch replay under mismatch on the tt recording, bbpd devices only: 6 seeds with
*   e_off from -10.8 to +23.4 ps); with 8 fins the same 6 seeds gave -6.0 to +14.1 ps (standard
*   deviation ~7 ps, against +1.32 ps without mismatch; docs/notes/bbpd-null-offset.md, open).
*   Regeneration: a few-ps time constant; the p/n and latch nodes are larger with 8 fins, and the
*   replay at tt put the detector's null 0.39 ps later than with 2-fin latch devices (e_off at
*   trim code 16: +1.32 ps against +0.93 ps).
*  N7..N10 nfin=1: reset all four nodes in well under 100 ps; the clock is low for ~2 ns.
*  N11..N14 nfin=1, N15..N22 (NMOS 1 fin, series PMOS 2 fins): drive q into one kit BUFx2 and
*   the latch's other gate within ~30-50 ps.
* Wire load {cwire*cscale*wmult} on every net the cell drives (internal nets and q).
*
* This file holds three subcircuits:
*   bbpd_in     the input network (Ntail, N1, N2, Nc1, Nc2, Rc): everything a ring stage sees of a
*               detector; bbpd's devices, their junction fields and their order are those of one
*               flat cell (only the wire loads of cc and s come earlier; the note "bbpd: the dummy
*               as the detector's own input network").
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
Ntail s clk vss vss nmos_lvt l=21n nfin=16 asej=8.393e-15 adej=9.792e-15 psej=8.686e-07 pdej=1.013e-06
N1 p inp s vss nmos_lvt l=21n nfin=16 asej=9.792e-15 adej=7.344e-15 psej=1.013e-06 pdej=7.6e-07
N2 n inn s vss nmos_lvt l=21n nfin=16 asej=9.792e-15 adej=7.344e-15 psej=1.013e-06 pdej=7.6e-07
Nc1 cc inp clk vss nmos_lvt l=21n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=7.6e-07 pdej=7.6e-07
Nc2 cc inn clk vss nmos_lvt l=21n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=7.6e-07 pdej=7.6e-07
Rc cc clk {1*rscale}
Cw_cc cc vss {cwire*cscale*wmult}
Cw_s s vss {cwire*cscale*wmult}
.ends bbpd_in

.subckt bbpd clk inp inn q vdd vss params: wmult=1
* input network (bbpd_in, above): Ntail, N1, N2, Nc1, Nc2, Rc and the wires of cc and s
xin clk inp inn p n vss bbpd_in wmult={wmult}
N3 xp xn p vss nmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
N4 xn xp n vss nmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
N5 xp xn vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=3.8e-07 pdej=3.8e-07
N6 xn xp vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=3.8e-07 pdej=3.8e-07
N7 xp clk vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
N8 xn clk vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
N9 p clk vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
N10 n clk vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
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
