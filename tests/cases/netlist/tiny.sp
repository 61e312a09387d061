* tiny netlist: known answers for tests/test_netlist.py (written for the test)
.SUBCKT Cell inp inn
+ out vdd vss params: wmult=1 k=2
* a comment inside
N1 out inp vss vss nmos_lvt l=21n nfin=2
Cw_out out vss {cwire * cscale * wmult}

.ends cell
.subckt top a b vdd vss
X1 a b
* a comment between a line and its continuation
+ y vdd vss Cell wmult={wmult} k=3
xr2 a b z vdd vss cell
R1 y z {10k*rscale}
.ends
Xtop n1 n2 vdd 0 top
.control
tran 1p 1n
+ 0 1p
.endc
.end
