* smoke: one inverter, to check the block runner
.include header.sp
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} 10p 15p 15p 100p 250p)
Nn1 b a 0 0 nmos_lvt l=21n nfin=2
Np1 b a vdd vdd pmos_lvt l=21n nfin=2
Cl b 0 {1f*cscale}
.control
tran 1p 1n
meas tran tpd trig v(a) val={vdd/2} rise=2 targ v(b) val={vdd/2} fall=2
quit
.endc
.end
