* copy_ok.sp with the dummy's N1 of the other type.
.subckt cp clk inp inn q vdd vss params: wmult=1
Nt s clk vss vss nmos_lvt l=21n nfin=4
N1 p inp s vss nmos_lvt l=21n nfin=2
N2 n inn s vss nmos_lvt l=21n nfin=2
Rc cc clk {1*rscale}
Cw_s s vss {cwire*cscale*wmult}
N9 p clk vdd vdd pmos_lvt l=21n nfin=1
.ends cp
.subckt cp_dummy inp inn vdd vss params: wmult=1
Nt s vss vss vss nmos_lvt l=21n nfin=4
N1 vdd inp s vss pmos_lvt l=21n nfin=2
N2 vdd inn s vss nmos_lvt l=21n nfin=2
Rc cc vss {1 * rscale}
Cw_s s vss {cwire*cscale*wmult}
.ends cp_dummy
