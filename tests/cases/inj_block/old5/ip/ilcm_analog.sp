* test input: ilcm_analog's ring, pulse_gen and detector lines before the redesign
.subckt ilcm_analog vdd vss ref ibias en den inj_en b5 b4 b3 b2 b1 b0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tr4 tr3 tr2 tr1 tr0
+ clk_i clk_q clk_ib clk_qb div8 bb params: wmult=1
xring p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss
+ ring_osc wmult={wmult}
xrefg inj_en ref ref_g vdd vss and2_kit
xpg ref_g tr4 tr3 tr2 tr1 tr0 pulse clk_bb vdd vss pulse_gen wmult={wmult}
xbb0 clk_bb p0 n0 q0 vdd vss bbpd wmult={wmult}
xbb2 clk_bb p2 n2 q2 vdd vss bbpd wmult={wmult}
xbb1 p1 n1 vdd vss bbpd_dummy wmult={wmult}
xbb3 p3 n3 vdd vss bbpd_dummy wmult={wmult}
xbbx q0 q2 bb vdd vss xor2_kit
.ends ilcm_analog
