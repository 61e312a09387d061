* test input: bbpd's port line and the internal nets the bench sets at its operating point
.subckt bbpd clk inp inn q vdd vss params: wmult=1
N3 xp xn p vss nmos_lvt l=21n nfin=8
N4 xn xp n vss nmos_lvt l=21n nfin=8
N11 sp xp vdd vdd pmos_lvt l=21n nfin=1
N13 sn xn vdd vdd pmos_lvt l=21n nfin=1
N16 q qb vss vss nmos_lvt l=21n nfin=1
.ends bbpd
.subckt bbpd_dummy inp inn vdd vss params: wmult=1
.ends bbpd_dummy
