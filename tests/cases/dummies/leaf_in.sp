* A leaf whose input network is a subcircuit of its own, used by the leaf and by its dummy.
.subckt lf_in inp inn o vdd vss params: wmult=1
Cc inp a {2f*cscale}
Rb a o {200k*rscale}
N1 o a vss vss nmos_lvt l=21n nfin=1
N2 o a vdd vdd pmos_lvt l=21n nfin=2
+ asej=1e-16
.ends lf_in
.subckt lf inp inn q vdd vss params: wmult=1
xin inp inn o vdd vss lf_in wmult={wmult}
N3 q o vss vss nmos_lvt l=21n nfin=1
.ends lf
.subckt lf_dummy inp inn vdd vss params: wmult=1
xin inp inn o vdd vss lf_in wmult={wmult}
.ends lf_dummy
