* ilcm_analog: the analog macro of the injection-locked clock multiplier (a level above the leaves).
*
* Ports (the specification's table of blocks and ports; buses MSB first):
*   vdd vss ref ibias en den inj_en b5..b0 (band) d9..d0 (DAC) tr4..tr0 (clk_bb timing trim, to
*   pulse_gen) clk_i clk_q clk_ib clk_qb div8 bb dcd_hi3..dcd_hi0 dcd_lo3..dcd_lo0
*   den (divider enable, from the logic) is the one port beyond the specification's table: the
*   dividers' reset (a leaf that can rest in a dead state takes a reset from en or the logic).
*
* What it holds:
* - ring_osc: four ring_cell stages with their band banks, tail DAC, replica bias, and the injection
*   switch on stage 0 (dummy switches on stages 1 to 3). Its port vbn (the tails' bias) is on the
*   net vbn here, which nothing else at this level takes yet (no load, no wire load: the net is
*   tail_dac's, loaded inside the leaves); it is there for a block whose timing must follow the ring.
* - pulse_gen: one pulse per rising reference edge, and clk_bb for the detectors from the same edge
*   and delay path, its timing trimmed by tr4..tr0. The reference reaches it through a kit AND2
*   gated by inj_en, so that injection and detection stop together during the band search.
* - Two bbpd: one on stage 0 (the injected stage: the sign of its output at the pulse centre says
*   whether the ring crossed early or late), one on stage 2 (in quadrature: at the pulse centre it
*   sits at its peak, and its sign says which of the two crossings, rising or falling, the ring has
*   locked to). The switch shorts both crossings alike, so the ring can lock to either; the
*   early/late sense flips between the two, and bb = q0 XOR q2 undoes that flip. Stages 1 and 3
*   carry a dummy detector input (bbpd_dummy), so every stage carries one detector's load.
* - Four d2s_buf: clk_i from (p0, n0), clk_ib from (n0, p0), clk_q from (p2, n2), clk_qb from
*   (n2, p2). Stages 1 and 3 carry two dummy buffer inputs each (d2s_dummy).
* - Three div2 in a chain on stage 1, each reset by den (den low holds the chain in a known state,
*   with every node at a rail, and draws no static current); stages 0, 2 and 3 each carry a dummy
*   divider input (div2_dummy, also on den, so that its bias state is the real input's), so every
*   stage sees one divider input. den comes from the logic, which raises it once en is high and
*   the ring's bias has settled, and lowers it with en. Why not en itself: with the ring biased
*   but not yet swinging, a running divider rests with its input stages at their trip points and
*   its latches half-way, and the whole macro's operating point with en high failed at ff -20 C
*   (singular matrix); with the dividers in reset it solves (docs/notes/macro-op-cold.md).
* - Four dcd, one on each clock output, clocked by the reference.
* Dummies: what loads a ring stage is each tap's input network, so a dummy is that network alone,
* not the whole block (a whole copy would add some 150 transistors that only burn power and
* simulation time). Each dummy is kept in its leaf's own file: div2_dummy, d2s_dummy and
* bbpd_dummy are the leaves' input-network subcircuits (div2_in, d2s_in, bbpd_in), which the
* leaves use themselves. tests/test_dummies.py compares every dummy with its leaf's input network.
* Each stage therefore carries: its band bank, one injection switch (or dummy), one bbpd, two
* d2s_buf and one div2 input: the same load on all four, so the taps do not skew the quadrature.
* Start-up: with en and den low the ring, its bias and the dividers are off and the dividers in
* reset, so the operating point of the macro is solved in that state; en rising starts the ring,
* den rising releases the dividers, as a real power-up does (benches/blocks/macro_op.sp); the loop
* bench solves its operating point with en high and den low (the ring biased at its preset codes,
* the dividers in reset) and releases den from the logic.
* The kit cells inside (AND2, XOR2) are the kit's own extracted netlists.
* Every net driven at this level carries {cwire*cscale*wmult}.
* Needs ip/ring_osc.sp (and its leaves), ip/pulse_gen.sp, ip/bbpd.sp, ip/d2s_buf.sp, ip/div2.sp,
* ip/dcd.sp and the kit cells AND2x2_ASAP7_75t_L, XOR2xp5_ASAP7_75t_L.
.subckt ilcm_analog vdd vss ref ibias en den inj_en b5 b4 b3 b2 b1 b0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tr4 tr3 tr2 tr1 tr0
+ clk_i clk_q clk_ib clk_qb div8 bb dcd_hi3 dcd_hi2 dcd_hi1 dcd_hi0 dcd_lo3 dcd_lo2 dcd_lo1 dcd_lo0
+ params: wmult=1
* --- ring
xring p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vbn vdd vss
+ ring_osc wmult={wmult}
* --- injection and detection
xrefg inj_en ref ref_g vdd vss and2_kit
xpg ref_g tr4 tr3 tr2 tr1 tr0 pulse clk_bb vdd vss pulse_gen wmult={wmult}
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
* --- divider chain on stage 1, reset by den; dummy first dividers on stages 0, 2, 3
xdv1 p1 n1 dv1p dv1n den vdd vss div2 wmult={wmult}
xdv2 dv1p dv1n dv2p dv2n den vdd vss div2 wmult={wmult}
xdv3 dv2p dv2n div8 dv3n den vdd vss div2 wmult={wmult}
xdd0 p0 n0 den vdd vss div2_dummy wmult={wmult}
xdd2 p2 n2 den vdd vss div2_dummy wmult={wmult}
xdd3 p3 n3 den vdd vss div2_dummy wmult={wmult}
* --- duty-cycle detectors (index 0 = clk_i, 1 = clk_q, 2 = clk_ib, 3 = clk_qb)
xdc0 clk_i ref dcd_hi0 dcd_lo0 vdd vss dcd wmult={wmult}
xdc1 clk_q ref dcd_hi1 dcd_lo1 vdd vss dcd wmult={wmult}
xdc2 clk_ib ref dcd_hi2 dcd_lo2 vdd vss dcd wmult={wmult}
xdc3 clk_qb ref dcd_hi3 dcd_lo3 vdd vss dcd wmult={wmult}
* --- wire loads of the nets driven at this level
Cw_ref_g ref_g vss {cwire*cscale*wmult}
Cw_bb bb vss {cwire*cscale*wmult}
.ends ilcm_analog

* Kit cells with the port order of the cells above (the kit's order is VSS VDD inputs output).
.subckt and2_kit a b y vdd vss
xc vss vdd b a y AND2x2_ASAP7_75t_L
.ends and2_kit
.subckt xor2_kit a b y vdd vss
xc vss vdd a b y XOR2xp5_ASAP7_75t_L
.ends xor2_kit
