* As leaf_in.sp, with one device too many in the dummy.
.subckt lf_in inp inn o vdd vss params: wmult=1
Cc inp a {2f*cscale}
N1 o a vss vss nmos_lvt l=21n nfin=1
.ends lf_in
.subckt lf inp inn q vdd vss params: wmult=1
xin inp inn o vdd vss lf_in wmult={wmult}
.ends lf
.subckt lf_dummy inp inn vdd vss params: wmult=1
xin inp inn o vdd vss lf_in wmult={wmult}
Nx o inp vss vss nmos_lvt l=21n nfin=1
.ends lf_dummy
