* A device line cut short (no model).
.subckt cp clk inp inn q vdd vss
N1 p inp s
.ends cp
.subckt cp_dummy inp inn vdd vss
N1 vdd inp s vss nmos_lvt l=21n nfin=2
.ends cp_dummy
