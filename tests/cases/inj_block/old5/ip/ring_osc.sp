* test input: ring_osc before the redesign (no vbn port)
.subckt ring_osc p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ vdd vss params: wmult=1
xinj0 p0 n0 pulse vss inj_switch wmult={wmult}
xinj1 p1 n1 vss vss inj_switch wmult={wmult}
xinj2 p2 n2 vss vss inj_switch wmult={wmult}
xinj3 p3 n3 vss vss inj_switch wmult={wmult}
.ends ring_osc
