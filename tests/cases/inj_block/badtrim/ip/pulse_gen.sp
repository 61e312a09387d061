* test input: pulse_gen's port line of the 7-bit trim
.subckt pulse_gen ref tr6 tr5 tr4 tr3 tr2 tr0 tr1 vbn b5 b4 b3 b2 b1 b0 pulse clk_bb vdd vss params: wmult=1
.ends pulse_gen
