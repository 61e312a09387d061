* ilcm_analog: the analog macro of the injection-locked clock multiplier (a level above the leaves).
*
* Ports (the specification's table of blocks and ports; buses MSB first):
*   vdd vss ref ibias en inj_en b4..b0 d7..d0 clk_i clk_q clk_ib clk_qb div8 bb
*   dcd_hi3..dcd_hi0 dcd_lo3..dcd_lo0
*
* What it holds:
* - ring_osc: four ring_cell stages with their band banks, tail DAC, replica bias, and the injection
*   switch on stage 0 (dummy switches on stages 1 to 3).
* - pulse_gen: one pulse per rising reference edge, and clk_bb for the detectors from the same edge
*   and delay path. The reference reaches it through a kit AND2 gated by inj_en, so that injection
*   and detection stop together during the band search.
* - Two bbpd: one on stage 0 (the injected stage: the sign of its output at the pulse centre says
*   whether the ring crossed early or late), one on stage 2 (in quadrature: at the pulse centre it
*   sits at its peak, and its sign says which of the two crossings, rising or falling, the ring has
*   locked to). The switch shorts both crossings alike, so the ring can lock to either; the
*   early/late sense flips between the two, and bb = q0 XOR q2 undoes that flip. Stages 1 and 3
*   carry a dummy detector input (bbpd_dummy below), so every stage carries one detector's load.
* - Four d2s_buf: clk_i from (p0, n0), clk_ib from (n0, p0), clk_q from (p2, n2), clk_qb from
*   (n2, p2). Stages 1 and 3 carry two dummy buffer inputs each (d2s_dummy below).
* - Three div2 in a chain on stage 1; stages 0, 2 and 3 each carry a dummy divider input
*   (div2_dummy below), so every stage sees one divider input.
* Dummies: what loads a ring stage is each tap's input network, so a dummy is a copy of that
* network alone (the same coupling capacitors, bias resistors and first devices, in the same bias
* state), not the whole block: a whole copy would add some 150 transistors that only burn power and
* simulation time. Each dummy names the devices of its leaf that it copies; a change to a leaf's
* input network must be made in its dummy too.
* - Four dcd, one on each clock output, clocked by the reference.
* Each stage therefore carries: its band bank, one injection switch (or dummy), one bbpd, two
* d2s_buf and one div2 input: the same load on all four, so the taps do not skew the quadrature.
* The kit cells inside (AND2, XOR2) are the kit's own extracted netlists.
* Every net driven at this level carries {cwire*cscale*wmult}.
.subckt ilcm_analog vdd vss ref ibias en inj_en b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0
+ clk_i clk_q clk_ib clk_qb div8 bb dcd_hi3 dcd_hi2 dcd_hi1 dcd_hi0 dcd_lo3 dcd_lo2 dcd_lo1 dcd_lo0
+ params: wmult=1
* --- ring
xring p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss
+ ring_osc wmult={wmult}
* --- injection and detection
xrefg inj_en ref ref_g vdd vss and2_kit
xpg ref_g pulse clk_bb vdd vss pulse_gen wmult={wmult}
xbb0 clk_bb p0 n0 q0 vdd vss bbpd wmult={wmult}
xbb2 clk_bb p2 n2 q2 vdd vss bbpd wmult={wmult}
xbb1 p1 n1 vdd vss bbpd_dummy wmult={wmult}
xbb3 p3 n3 vdd vss bbpd_dummy wmult={wmult}
xbbx q0 q2 bb vdd vss xor2_kit
* --- output buffers (clk_i, clk_ib on stage 0; clk_q, clk_qb on stage 2; dummies on 1 and 3)
xoi p0 n0 clk_i vdd vss d2s_buf wmult={wmult}
xoib n0 p0 clk_ib vdd vss d2s_buf wmult={wmult}
xoq p2 n2 clk_q vdd vss d2s_buf wmult={wmult}
xoqb n2 p2 clk_qb vdd vss d2s_buf wmult={wmult}
xod1a p1 n1 vdd vss d2s_dummy wmult={wmult}
xod1b n1 p1 vdd vss d2s_dummy wmult={wmult}
xod3a p3 n3 vdd vss d2s_dummy wmult={wmult}
xod3b n3 p3 vdd vss d2s_dummy wmult={wmult}
* --- divider chain on stage 1, dummy first dividers on stages 0, 2, 3
xdv1 p1 n1 dv1p dv1n vdd vss div2 wmult={wmult}
xdv2 dv1p dv1n dv2p dv2n vdd vss div2 wmult={wmult}
xdv3 dv2p dv2n div8 dv3n vdd vss div2 wmult={wmult}
xdd0 p0 n0 vdd vss div2_dummy wmult={wmult}
xdd2 p2 n2 vdd vss div2_dummy wmult={wmult}
xdd3 p3 n3 vdd vss div2_dummy wmult={wmult}
* --- duty-cycle detectors (index 0 = clk_i, 1 = clk_q, 2 = clk_ib, 3 = clk_qb)
xdc0 clk_i ref dcd_hi0 dcd_lo0 vdd vss dcd wmult={wmult}
xdc1 clk_q ref dcd_hi1 dcd_lo1 vdd vss dcd wmult={wmult}
xdc2 clk_ib ref dcd_hi2 dcd_lo2 vdd vss dcd wmult={wmult}
xdc3 clk_qb ref dcd_hi3 dcd_lo3 vdd vss dcd wmult={wmult}
* --- wire loads of the nets driven at this level
Cw_ref_g ref_g vss {cwire*cscale*wmult}
Cw_bb bb vss {cwire*cscale*wmult}
.ends ilcm_analog

* Dummy tap inputs (see above). Each copies its leaf's input devices with the same names.
* bbpd_dummy: bbpd's input pair N1, N2 with its tail Ntail and kickback devices Nc1, Nc2, as they
* sit while the latch's clock is low (tail off, p and n precharged to vdd, clk at vss).
.subckt bbpd_dummy inp inn vdd vss params: wmult=1
Ntail s vss vss vss nmos_lvt l=21n nfin=4 asej=2.203e-15 adej=2.448e-15 psej=2.28e-07 pdej=2.533e-07
N1 vdd inp s vss nmos_lvt l=21n nfin=2 asej=1.224e-15 adej=9.18e-16 psej=1.267e-07 pdej=9.5e-08
N2 vdd inn s vss nmos_lvt l=21n nfin=2 asej=1.224e-15 adej=9.18e-16 psej=1.267e-07 pdej=9.5e-08
Nc1 vss inp vss vss nmos_lvt l=21n nfin=2 asej=1.102e-15 adej=1.102e-15 psej=1.14e-07 pdej=1.14e-07
Nc2 vss inn vss vss nmos_lvt l=21n nfin=2 asej=1.102e-15 adej=1.102e-15 psej=1.14e-07 pdej=1.14e-07
Cw_s s vss {cwire*cscale*wmult}
.ends bbpd_dummy
* d2s_buf_dummy: d2s_buf's coupling capacitors Cca, Ccb, first inverters N1a*, N1b* and their
* feedback resistors Rfa, Rfb (the inverters' outputs carry their wires, not the second stage).
.subckt d2s_dummy inp inn vdd vss params: wmult=1
Cca inp ga {2f*cscale}
Ccb inn gb {2f*cscale}
N1an a ga vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N1ap a ga vdd vdd pmos_lvt l=21n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.425e-07 pdej=2.85e-07
N1bn b gb vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
N1bp b gb vdd vdd pmos_lvt l=21n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=1.425e-07 pdej=2.85e-07
Rfa a ga {1meg*rscale}
Rfb b gb {1meg*rscale}
Cw_ga ga vss {cwire*cscale*wmult}
Cw_gb gb vss {cwire*cscale*wmult}
Cw_a a vss {cwire*cscale*wmult}
Cw_b b vss {cwire*cscale*wmult}
.ends d2s_dummy
* div2_dummy: div2's trip-point replica Nrp, Nrn, coupling capacitors Ccp, Ccn, bias resistors
* Rbp, Rbn and first inverters N1p*, N1n*.
.subckt div2_dummy inp inn vdd vss params: wmult=1
Nrp t t vdd vdd pmos_lvt l=21n nfin=1 asej=6.12e-16 adej=9.18e-16 psej=6.333e-08 pdej=9.5e-08
Nrn t t vss vss nmos_lvt l=21n nfin=1 asej=6.12e-16 adej=9.18e-16 psej=6.333e-08 pdej=9.5e-08
Ccp inp ap {2f*cscale}
Rbp ap t {400k*rscale}
N1pp bp ap vdd vdd pmos_lvt l=21n nfin=1 asej=6.12e-16 adej=9.18e-16 psej=6.333e-08 pdej=9.5e-08
N1pn bp ap vss vss nmos_lvt l=21n nfin=1 asej=6.12e-16 adej=9.18e-16 psej=6.333e-08 pdej=9.5e-08
Ccn inn an {2f*cscale}
Rbn an t {400k*rscale}
N1np bn an vdd vdd pmos_lvt l=21n nfin=1 asej=6.12e-16 adej=9.18e-16 psej=6.333e-08 pdej=9.5e-08
N1nn bn an vss vss nmos_lvt l=21n nfin=1 asej=6.12e-16 adej=9.18e-16 psej=6.333e-08 pdej=9.5e-08
Cw_t t vss {cwire*cscale*wmult}
Cw_ap ap vss {cwire*cscale*wmult}
Cw_an an vss {cwire*cscale*wmult}
Cw_bp bp vss {cwire*cscale*wmult}
Cw_bn bn vss {cwire*cscale*wmult}
.ends div2_dummy

* Kit cells with the port order of the cells above (the kit's order is VSS VDD inputs output).
.subckt and2_kit a b y vdd vss
xc vss vdd b a y AND2x2_ASAP7_75t_L
.ends and2_kit
.subckt xor2_kit a b y vdd vss
xc vss vdd a b y XOR2xp5_ASAP7_75t_L
.ends xor2_kit
