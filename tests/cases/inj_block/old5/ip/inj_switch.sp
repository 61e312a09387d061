* test input: inj_switch's port line
.subckt inj_switch outp outn pulse vss params: wmult=1
.ends inj_switch
