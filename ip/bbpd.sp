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
*  capacitance is the same in both clock states (0.172 / 0.175 fF per side at tt, deck bbpd), and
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
*  N1/N2 nfin=2, l=21n: small input capacitance and kickback (both scale with the fins; 4 fins
*   doubled the kick in deck bbpd) while a decision still starts within a few ps of the clk edge.
*   Mismatch (not simulated here): sigma(dVt) 15 mV per 2-fin device, so about 21 mV for the pair.
*  Nc1/Nc2 nfin=2: equal to N1/N2, so their on-state capacitance replaces the pair's (1 fin left
*   0.108 / 0.152 fF, 3 fins 0.237 / 0.197 fF in the two clock states, scratch ac runs at tt).
*  Ntail nfin=4: the tail current sets how fast p/n discharge, i.e. how late after the clk edge
*   the decision is taken (sampling offset +5.7 ps with 2 fins, +4.4 ps with 4, +3.6 ps with 8 at
*   tt, scratch runs of part B of deck bbpd); 8 fins would add 0.2 fF on clk for 0.8 ps.
*  N3/N4, N5/N6 nfin=2: regeneration with a few-ps time constant on ~0.3 fF latch nodes; 0.1 mV
*   resolves in ~50 ps.
*  N7..N10 nfin=1: reset all four nodes in well under 100 ps; the clock is low for ~2 ns.
*  N11..N14 nfin=1, N15..N22 (NMOS 1 fin, series PMOS 2 fins): drive q into one kit BUFx2 and
*   the latch's other gate within ~30-50 ps.
* Wire load {cwire*cscale*wmult} on every net the cell drives (internal nets and q).
.subckt bbpd clk inp inn q vdd vss params: wmult=1
Ntail s clk vss vss nmos_lvt l=21n nfin=4 asej=2.098e-15 adej=2.448e-15 psej=2.171e-07 pdej=2.533e-07
N1 p inp s vss nmos_lvt l=21n nfin=2 asej=1.224e-15 adej=9.18e-16 psej=1.267e-07 pdej=9.5e-08
N2 n inn s vss nmos_lvt l=21n nfin=2 asej=1.224e-15 adej=9.18e-16 psej=1.267e-07 pdej=9.5e-08
Nc1 cc inp clk vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nc2 cc inn clk vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Rc cc clk {1*rscale}
N3 xp xn p vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N4 xn xp n vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N5 xp xn vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
N6 xn xp vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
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
Cw_cc cc vss {cwire*cscale*wmult}
Cw_s s vss {cwire*cscale*wmult}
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
