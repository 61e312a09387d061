* test input: pulse_gen's port line before the redesign (5-bit trim)
.subckt pulse_gen ref tr4 tr3 tr2 tr1 tr0 pulse clk_bb vdd vss params: wmult=1
.ends pulse_gen
