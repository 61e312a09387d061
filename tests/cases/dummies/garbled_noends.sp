* A subcircuit that is never closed.
.subckt cp clk inp inn q vdd vss
N1 p inp s vss nmos_lvt l=21n nfin=2
