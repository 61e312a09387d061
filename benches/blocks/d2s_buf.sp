* d2s_buf block bench: differential-to-CMOS output buffer, each instance loaded by a kit INVx4.
* Runs (one transient, 12 ns, trap, 1 ps max step):
*   n32/n40/n48: ring-stage stand-in at 3.2/4.0/4.8 GHz, tail 65 uA (swing about 0.3 V at tt);
*   s48: small swing (tail 45 uA) at 4.8 GHz; l32: large swing (tail 85 uA) at 3.2 GHz;
*   c06: CMOS-level differential input at 600 MHz from two kit INVx1 (the divided clock case);
*   off: inputs static at vdd (stand-in tail off, ring off); mid: inputs static at the common
*   mode (stand-in biased, not driven).
* The ring-stage stand-in is transistors: a source-coupled NMOS pair (4 fins) with triode PMOS
* loads (2 fins, gates at vss) and an NMOS tail mirrored from an ideal bench current, its gates
* switched differentially by sharp pulse sources (20 ps edges, 0.35 V swing below vdd), each
* output loaded by 4 fF (the next ring stage and band bank). Its swing is not regulated (no
* replica bias), so it moves with corner: the deck prints each stand-in's swing and common mode.
* Figures per case X: X_duty (%, at vdd/2 at out, the INVx4 input), X_dly_r / X_dly_f (ps, input
* differential zero crossing to out at vdd/2), X_tr / X_tf (ps, 20-80 % at out), X_p_uw (uW,
* the buffer's own supply), X_swing / X_cm (V, stand-in output inp). off/mid print the static
* current (uA) and the out level. cin_ff_*: small-signal input capacitance of one side (ac at the
* operating point, instance cin: inp at vdd-0.15 V with ac 1, inn at vdd-0.15 V).
* The project's ring_cell (ip/ring_cell.sp) is far stiffer than this stand-in: it bounds the weak side.
* Kit cells come from kitcells.sp in the run folder (benches/kitcells.py: INVx1_ASAP7_75t_L,
* INVx4_ASAP7_75t_L). Not run here: mismatch (no delvtrand), wire load doubled, noise.
.include header.sp
.include kitcells.sp
.include ip/d2s_buf.sp
.param vh={vdd/2}
vdd vdd 0 {vdd}
* ---- case cin: ac input capacitance
vddb_cin vddb_cin 0 {vdd}
vcinp inp_cin 0 dc {vdd-0.15} ac 1
vcinn inn_cin 0 dc {vdd-0.15}
X_cin inp_cin inn_cin out_cin vddb_cin 0 d2s_buf
Xl_cin 0 vdd out_cin y_cin INVx4_ASAP7_75t_L

* ---- case n32
vddb_n32 vddb_n32 0 {vdd}
vgp_n32 gp_n32 0 pulse({vdd-0.35} {vdd} 0 20p 20p 1.3625e-10 3.1250e-10)
vgn_n32 gn_n32 0 pulse({vdd} {vdd-0.35} 0 20p 20p 1.3625e-10 3.1250e-10)
ib_n32 vdd vbn_n32 6.500e-05
Nd_n32 vbn_n32 vbn_n32 0 0 nmos_lvt l=42n nfin=4
Npa_n32 inn_n32 gp_n32 tail_n32 0 nmos_lvt l=21n nfin=4
Npb_n32 inp_n32 gn_n32 tail_n32 0 nmos_lvt l=21n nfin=4
Nt_n32 tail_n32 vbn_n32 0 0 nmos_lvt l=42n nfin=4
Nla_n32 inn_n32 0 vdd vdd pmos_lvt l=21n nfin=2
Nlb_n32 inp_n32 0 vdd vdd pmos_lvt l=21n nfin=2
Clp_n32 inp_n32 0 4f
Cln_n32 inn_n32 0 4f
X_n32 inp_n32 inn_n32 out_n32 vddb_n32 0 d2s_buf
Xl_n32 0 vdd out_n32 y_n32 INVx4_ASAP7_75t_L
Cy_n32 y_n32 0 5f
* ---- case n40
vddb_n40 vddb_n40 0 {vdd}
vgp_n40 gp_n40 0 pulse({vdd-0.35} {vdd} 0 20p 20p 1.0500e-10 2.5000e-10)
vgn_n40 gn_n40 0 pulse({vdd} {vdd-0.35} 0 20p 20p 1.0500e-10 2.5000e-10)
ib_n40 vdd vbn_n40 6.500e-05
Nd_n40 vbn_n40 vbn_n40 0 0 nmos_lvt l=42n nfin=4
Npa_n40 inn_n40 gp_n40 tail_n40 0 nmos_lvt l=21n nfin=4
Npb_n40 inp_n40 gn_n40 tail_n40 0 nmos_lvt l=21n nfin=4
Nt_n40 tail_n40 vbn_n40 0 0 nmos_lvt l=42n nfin=4
Nla_n40 inn_n40 0 vdd vdd pmos_lvt l=21n nfin=2
Nlb_n40 inp_n40 0 vdd vdd pmos_lvt l=21n nfin=2
Clp_n40 inp_n40 0 4f
Cln_n40 inn_n40 0 4f
X_n40 inp_n40 inn_n40 out_n40 vddb_n40 0 d2s_buf
Xl_n40 0 vdd out_n40 y_n40 INVx4_ASAP7_75t_L
Cy_n40 y_n40 0 5f
* ---- case n48
vddb_n48 vddb_n48 0 {vdd}
vgp_n48 gp_n48 0 pulse({vdd-0.35} {vdd} 0 20p 20p 8.4167e-11 2.0833e-10)
vgn_n48 gn_n48 0 pulse({vdd} {vdd-0.35} 0 20p 20p 8.4167e-11 2.0833e-10)
ib_n48 vdd vbn_n48 6.500e-05
Nd_n48 vbn_n48 vbn_n48 0 0 nmos_lvt l=42n nfin=4
Npa_n48 inn_n48 gp_n48 tail_n48 0 nmos_lvt l=21n nfin=4
Npb_n48 inp_n48 gn_n48 tail_n48 0 nmos_lvt l=21n nfin=4
Nt_n48 tail_n48 vbn_n48 0 0 nmos_lvt l=42n nfin=4
Nla_n48 inn_n48 0 vdd vdd pmos_lvt l=21n nfin=2
Nlb_n48 inp_n48 0 vdd vdd pmos_lvt l=21n nfin=2
Clp_n48 inp_n48 0 4f
Cln_n48 inn_n48 0 4f
X_n48 inp_n48 inn_n48 out_n48 vddb_n48 0 d2s_buf
Xl_n48 0 vdd out_n48 y_n48 INVx4_ASAP7_75t_L
Cy_n48 y_n48 0 5f
* ---- case s48
vddb_s48 vddb_s48 0 {vdd}
vgp_s48 gp_s48 0 pulse({vdd-0.35} {vdd} 0 20p 20p 8.4167e-11 2.0833e-10)
vgn_s48 gn_s48 0 pulse({vdd} {vdd-0.35} 0 20p 20p 8.4167e-11 2.0833e-10)
ib_s48 vdd vbn_s48 4.500e-05
Nd_s48 vbn_s48 vbn_s48 0 0 nmos_lvt l=42n nfin=4
Npa_s48 inn_s48 gp_s48 tail_s48 0 nmos_lvt l=21n nfin=4
Npb_s48 inp_s48 gn_s48 tail_s48 0 nmos_lvt l=21n nfin=4
Nt_s48 tail_s48 vbn_s48 0 0 nmos_lvt l=42n nfin=4
Nla_s48 inn_s48 0 vdd vdd pmos_lvt l=21n nfin=2
Nlb_s48 inp_s48 0 vdd vdd pmos_lvt l=21n nfin=2
Clp_s48 inp_s48 0 4f
Cln_s48 inn_s48 0 4f
X_s48 inp_s48 inn_s48 out_s48 vddb_s48 0 d2s_buf
Xl_s48 0 vdd out_s48 y_s48 INVx4_ASAP7_75t_L
Cy_s48 y_s48 0 5f
* ---- case l32
vddb_l32 vddb_l32 0 {vdd}
vgp_l32 gp_l32 0 pulse({vdd-0.35} {vdd} 0 20p 20p 1.3625e-10 3.1250e-10)
vgn_l32 gn_l32 0 pulse({vdd} {vdd-0.35} 0 20p 20p 1.3625e-10 3.1250e-10)
ib_l32 vdd vbn_l32 8.500e-05
Nd_l32 vbn_l32 vbn_l32 0 0 nmos_lvt l=42n nfin=4
Npa_l32 inn_l32 gp_l32 tail_l32 0 nmos_lvt l=21n nfin=4
Npb_l32 inp_l32 gn_l32 tail_l32 0 nmos_lvt l=21n nfin=4
Nt_l32 tail_l32 vbn_l32 0 0 nmos_lvt l=42n nfin=4
Nla_l32 inn_l32 0 vdd vdd pmos_lvt l=21n nfin=2
Nlb_l32 inp_l32 0 vdd vdd pmos_lvt l=21n nfin=2
Clp_l32 inp_l32 0 4f
Cln_l32 inn_l32 0 4f
X_l32 inp_l32 inn_l32 out_l32 vddb_l32 0 d2s_buf
Xl_l32 0 vdd out_l32 y_l32 INVx4_ASAP7_75t_L
Cy_l32 y_l32 0 5f
* ---- case c06
vddb_c06 vddb_c06 0 {vdd}
vck_c06 ck_c06 0 pulse(0 {vdd} 0 20p 20p 8.1333e-10 1.6667e-09)
vcb_c06 cb_c06 0 pulse({vdd} 0 0 20p 20p 8.1333e-10 1.6667e-09)
Xip_c06 0 vdd cb_c06 inp_c06 INVx1_ASAP7_75t_L
Xin_c06 0 vdd ck_c06 inn_c06 INVx1_ASAP7_75t_L
X_c06 inp_c06 inn_c06 out_c06 vddb_c06 0 d2s_buf
Xl_c06 0 vdd out_c06 y_c06 INVx4_ASAP7_75t_L
Cy_c06 y_c06 0 5f
* ---- case off
vddb_off vddb_off 0 {vdd}
vgp_off gp_off 0 {vdd-0.175}
vgn_off gn_off 0 {vdd-0.175}
vbn_off vbn_off 0 0
Npa_off inn_off gp_off tail_off 0 nmos_lvt l=21n nfin=4
Npb_off inp_off gn_off tail_off 0 nmos_lvt l=21n nfin=4
Nt_off tail_off vbn_off 0 0 nmos_lvt l=42n nfin=4
Nla_off inn_off 0 vdd vdd pmos_lvt l=21n nfin=2
Nlb_off inp_off 0 vdd vdd pmos_lvt l=21n nfin=2
Clp_off inp_off 0 4f
Cln_off inn_off 0 4f
X_off inp_off inn_off out_off vddb_off 0 d2s_buf
Xl_off 0 vdd out_off y_off INVx4_ASAP7_75t_L
Cy_off y_off 0 5f
* ---- case mid
vddb_mid vddb_mid 0 {vdd}
vgp_mid gp_mid 0 {vdd-0.175}
vgn_mid gn_mid 0 {vdd-0.175}
ib_mid vdd vbn_mid 6.500e-05
Nd_mid vbn_mid vbn_mid 0 0 nmos_lvt l=42n nfin=4
Npa_mid inn_mid gp_mid tail_mid 0 nmos_lvt l=21n nfin=4
Npb_mid inp_mid gn_mid tail_mid 0 nmos_lvt l=21n nfin=4
Nt_mid tail_mid vbn_mid 0 0 nmos_lvt l=42n nfin=4
Nla_mid inn_mid 0 vdd vdd pmos_lvt l=21n nfin=2
Nlb_mid inp_mid 0 vdd vdd pmos_lvt l=21n nfin=2
Clp_mid inp_mid 0 4f
Cln_mid inn_mid 0 4f
X_mid inp_mid inn_mid out_mid vddb_mid 0 d2s_buf
Xl_mid 0 vdd out_mid y_mid INVx4_ASAP7_75t_L
Cy_mid y_mid 0 5f
.control
tran 1p 12n
meas tran vddv avg v(vdd) from=0 to=1n
let vhalf = vddv/2
let v20 = 0.2*vddv
let v80 = 0.8*vddv
* n32
let vx_n32 = v(inp_n32)-v(inn_n32)
meas tran n32_xr when vx_n32=0 rise=1 td=8.000e-09
meas tran n32_r1 when v(out_n32)=$&vhalf rise=1 td=$&n32_xr
meas tran n32_xf when vx_n32=0 fall=1 td=$&n32_xr
meas tran n32_f1 when v(out_n32)=$&vhalf fall=1 td=$&n32_xf
meas tran n32_r2 when v(out_n32)=$&vhalf rise=1 td=$&n32_f1
meas tran n32_tr trig v(out_n32) val=$&v20 rise=1 td=$&n32_xr targ v(out_n32) val=$&v80 rise=1 td=$&n32_xr
meas tran n32_tf trig v(out_n32) val=$&v80 fall=1 td=$&n32_xf targ v(out_n32) val=$&v20 fall=1 td=$&n32_xf
meas tran n32_ib avg i(vddb_n32) from=8.000e-09 to=1.050e-08
meas tran n32_vmx max v(inp_n32) from=8.000e-09 to=12n
meas tran n32_vmn min v(inp_n32) from=8.000e-09 to=12n
meas tran n32_vav avg v(inp_n32) from=8.000e-09 to=1.050e-08
let n32_duty = 100*(n32_f1-n32_r1)/(n32_r2-n32_r1)
let n32_dly_r = 1e12*(n32_r1-n32_xr)
let n32_dly_f = 1e12*(n32_f1-n32_xf)
let n32_tr_ps = 1e12*n32_tr
let n32_tf_ps = 1e12*n32_tf
let n32_p_uw = -1e6*n32_ib*vddv
echo n32_freq_ghz = 3.2
echo n32_duty = $&n32_duty
echo n32_dly_r = $&n32_dly_r
echo n32_dly_f = $&n32_dly_f
echo n32_tr_ps = $&n32_tr_ps
echo n32_tf_ps = $&n32_tf_ps
echo n32_p_uw = $&n32_p_uw
let n32_swing = n32_vmx-n32_vmn
let n32_cm = n32_vav
echo n32_swing = $&n32_swing
echo n32_cm = $&n32_cm
* n40
let vx_n40 = v(inp_n40)-v(inn_n40)
meas tran n40_xr when vx_n40=0 rise=1 td=8.000e-09
meas tran n40_r1 when v(out_n40)=$&vhalf rise=1 td=$&n40_xr
meas tran n40_xf when vx_n40=0 fall=1 td=$&n40_xr
meas tran n40_f1 when v(out_n40)=$&vhalf fall=1 td=$&n40_xf
meas tran n40_r2 when v(out_n40)=$&vhalf rise=1 td=$&n40_f1
meas tran n40_tr trig v(out_n40) val=$&v20 rise=1 td=$&n40_xr targ v(out_n40) val=$&v80 rise=1 td=$&n40_xr
meas tran n40_tf trig v(out_n40) val=$&v80 fall=1 td=$&n40_xf targ v(out_n40) val=$&v20 fall=1 td=$&n40_xf
meas tran n40_ib avg i(vddb_n40) from=8.000e-09 to=1.000e-08
meas tran n40_vmx max v(inp_n40) from=8.000e-09 to=12n
meas tran n40_vmn min v(inp_n40) from=8.000e-09 to=12n
meas tran n40_vav avg v(inp_n40) from=8.000e-09 to=1.000e-08
let n40_duty = 100*(n40_f1-n40_r1)/(n40_r2-n40_r1)
let n40_dly_r = 1e12*(n40_r1-n40_xr)
let n40_dly_f = 1e12*(n40_f1-n40_xf)
let n40_tr_ps = 1e12*n40_tr
let n40_tf_ps = 1e12*n40_tf
let n40_p_uw = -1e6*n40_ib*vddv
echo n40_freq_ghz = 4.0
echo n40_duty = $&n40_duty
echo n40_dly_r = $&n40_dly_r
echo n40_dly_f = $&n40_dly_f
echo n40_tr_ps = $&n40_tr_ps
echo n40_tf_ps = $&n40_tf_ps
echo n40_p_uw = $&n40_p_uw
let n40_swing = n40_vmx-n40_vmn
let n40_cm = n40_vav
echo n40_swing = $&n40_swing
echo n40_cm = $&n40_cm
* n48
let vx_n48 = v(inp_n48)-v(inn_n48)
meas tran n48_xr when vx_n48=0 rise=1 td=8.000e-09
meas tran n48_r1 when v(out_n48)=$&vhalf rise=1 td=$&n48_xr
meas tran n48_xf when vx_n48=0 fall=1 td=$&n48_xr
meas tran n48_f1 when v(out_n48)=$&vhalf fall=1 td=$&n48_xf
meas tran n48_r2 when v(out_n48)=$&vhalf rise=1 td=$&n48_f1
meas tran n48_tr trig v(out_n48) val=$&v20 rise=1 td=$&n48_xr targ v(out_n48) val=$&v80 rise=1 td=$&n48_xr
meas tran n48_tf trig v(out_n48) val=$&v80 fall=1 td=$&n48_xf targ v(out_n48) val=$&v20 fall=1 td=$&n48_xf
meas tran n48_ib avg i(vddb_n48) from=8.000e-09 to=9.667e-09
meas tran n48_vmx max v(inp_n48) from=8.000e-09 to=12n
meas tran n48_vmn min v(inp_n48) from=8.000e-09 to=12n
meas tran n48_vav avg v(inp_n48) from=8.000e-09 to=9.667e-09
let n48_duty = 100*(n48_f1-n48_r1)/(n48_r2-n48_r1)
let n48_dly_r = 1e12*(n48_r1-n48_xr)
let n48_dly_f = 1e12*(n48_f1-n48_xf)
let n48_tr_ps = 1e12*n48_tr
let n48_tf_ps = 1e12*n48_tf
let n48_p_uw = -1e6*n48_ib*vddv
echo n48_freq_ghz = 4.8
echo n48_duty = $&n48_duty
echo n48_dly_r = $&n48_dly_r
echo n48_dly_f = $&n48_dly_f
echo n48_tr_ps = $&n48_tr_ps
echo n48_tf_ps = $&n48_tf_ps
echo n48_p_uw = $&n48_p_uw
let n48_swing = n48_vmx-n48_vmn
let n48_cm = n48_vav
echo n48_swing = $&n48_swing
echo n48_cm = $&n48_cm
* s48
let vx_s48 = v(inp_s48)-v(inn_s48)
meas tran s48_xr when vx_s48=0 rise=1 td=8.000e-09
meas tran s48_r1 when v(out_s48)=$&vhalf rise=1 td=$&s48_xr
meas tran s48_xf when vx_s48=0 fall=1 td=$&s48_xr
meas tran s48_f1 when v(out_s48)=$&vhalf fall=1 td=$&s48_xf
meas tran s48_r2 when v(out_s48)=$&vhalf rise=1 td=$&s48_f1
meas tran s48_tr trig v(out_s48) val=$&v20 rise=1 td=$&s48_xr targ v(out_s48) val=$&v80 rise=1 td=$&s48_xr
meas tran s48_tf trig v(out_s48) val=$&v80 fall=1 td=$&s48_xf targ v(out_s48) val=$&v20 fall=1 td=$&s48_xf
meas tran s48_ib avg i(vddb_s48) from=8.000e-09 to=9.667e-09
meas tran s48_vmx max v(inp_s48) from=8.000e-09 to=12n
meas tran s48_vmn min v(inp_s48) from=8.000e-09 to=12n
meas tran s48_vav avg v(inp_s48) from=8.000e-09 to=9.667e-09
let s48_duty = 100*(s48_f1-s48_r1)/(s48_r2-s48_r1)
let s48_dly_r = 1e12*(s48_r1-s48_xr)
let s48_dly_f = 1e12*(s48_f1-s48_xf)
let s48_tr_ps = 1e12*s48_tr
let s48_tf_ps = 1e12*s48_tf
let s48_p_uw = -1e6*s48_ib*vddv
echo s48_freq_ghz = 4.8
echo s48_duty = $&s48_duty
echo s48_dly_r = $&s48_dly_r
echo s48_dly_f = $&s48_dly_f
echo s48_tr_ps = $&s48_tr_ps
echo s48_tf_ps = $&s48_tf_ps
echo s48_p_uw = $&s48_p_uw
let s48_swing = s48_vmx-s48_vmn
let s48_cm = s48_vav
echo s48_swing = $&s48_swing
echo s48_cm = $&s48_cm
* l32
let vx_l32 = v(inp_l32)-v(inn_l32)
meas tran l32_xr when vx_l32=0 rise=1 td=8.000e-09
meas tran l32_r1 when v(out_l32)=$&vhalf rise=1 td=$&l32_xr
meas tran l32_xf when vx_l32=0 fall=1 td=$&l32_xr
meas tran l32_f1 when v(out_l32)=$&vhalf fall=1 td=$&l32_xf
meas tran l32_r2 when v(out_l32)=$&vhalf rise=1 td=$&l32_f1
meas tran l32_tr trig v(out_l32) val=$&v20 rise=1 td=$&l32_xr targ v(out_l32) val=$&v80 rise=1 td=$&l32_xr
meas tran l32_tf trig v(out_l32) val=$&v80 fall=1 td=$&l32_xf targ v(out_l32) val=$&v20 fall=1 td=$&l32_xf
meas tran l32_ib avg i(vddb_l32) from=8.000e-09 to=1.050e-08
meas tran l32_vmx max v(inp_l32) from=8.000e-09 to=12n
meas tran l32_vmn min v(inp_l32) from=8.000e-09 to=12n
meas tran l32_vav avg v(inp_l32) from=8.000e-09 to=1.050e-08
let l32_duty = 100*(l32_f1-l32_r1)/(l32_r2-l32_r1)
let l32_dly_r = 1e12*(l32_r1-l32_xr)
let l32_dly_f = 1e12*(l32_f1-l32_xf)
let l32_tr_ps = 1e12*l32_tr
let l32_tf_ps = 1e12*l32_tf
let l32_p_uw = -1e6*l32_ib*vddv
echo l32_freq_ghz = 3.2
echo l32_duty = $&l32_duty
echo l32_dly_r = $&l32_dly_r
echo l32_dly_f = $&l32_dly_f
echo l32_tr_ps = $&l32_tr_ps
echo l32_tf_ps = $&l32_tf_ps
echo l32_p_uw = $&l32_p_uw
let l32_swing = l32_vmx-l32_vmn
let l32_cm = l32_vav
echo l32_swing = $&l32_swing
echo l32_cm = $&l32_cm
* c06
let vx_c06 = v(inp_c06)-v(inn_c06)
meas tran c06_xr when vx_c06=0 rise=1 td=7.500e-09
meas tran c06_r1 when v(out_c06)=$&vhalf rise=1 td=$&c06_xr
meas tran c06_xf when vx_c06=0 fall=1 td=$&c06_xr
meas tran c06_f1 when v(out_c06)=$&vhalf fall=1 td=$&c06_xf
meas tran c06_r2 when v(out_c06)=$&vhalf rise=1 td=$&c06_f1
meas tran c06_tr trig v(out_c06) val=$&v20 rise=1 td=$&c06_xr targ v(out_c06) val=$&v80 rise=1 td=$&c06_xr
meas tran c06_tf trig v(out_c06) val=$&v80 fall=1 td=$&c06_xf targ v(out_c06) val=$&v20 fall=1 td=$&c06_xf
meas tran c06_ib avg i(vddb_c06) from=7.500e-09 to=9.167e-09
let c06_duty = 100*(c06_f1-c06_r1)/(c06_r2-c06_r1)
let c06_dly_r = 1e12*(c06_r1-c06_xr)
let c06_dly_f = 1e12*(c06_f1-c06_xf)
let c06_tr_ps = 1e12*c06_tr
let c06_tf_ps = 1e12*c06_tf
let c06_p_uw = -1e6*c06_ib*vddv
echo c06_freq_ghz = 0.6
echo c06_duty = $&c06_duty
echo c06_dly_r = $&c06_dly_r
echo c06_dly_f = $&c06_dly_f
echo c06_tr_ps = $&c06_tr_ps
echo c06_tf_ps = $&c06_tf_ps
echo c06_p_uw = $&c06_p_uw
* off: static
meas tran off_ib avg i(vddb_off) from=10n to=12n
meas tran off_vo avg v(out_off) from=10n to=12n
meas tran off_vi avg v(inp_off) from=10n to=12n
let off_i_ua = -1e6*off_ib
echo off_i_ua = $&off_i_ua
echo off_out_v = $&off_vo
echo off_in_v = $&off_vi
* mid: static
meas tran mid_ib avg i(vddb_mid) from=10n to=12n
meas tran mid_vo avg v(out_mid) from=10n to=12n
meas tran mid_vi avg v(inp_mid) from=10n to=12n
let mid_i_ua = -1e6*mid_ib
echo mid_i_ua = $&mid_i_ua
echo mid_out_v = $&mid_vo
echo mid_in_v = $&mid_vi
ac lin 3 3.2g 4.8g
let cinv = -imag(i(vcinp))/(2*pi*frequency)*1e15
let cin32 = cinv[0]
let cin40 = cinv[1]
let cin48 = cinv[2]
echo cin_ff_3g2 = $&cin32
echo cin_ff_4g0 = $&cin40
echo cin_ff_4g8 = $&cin48
echo d2s_buf_bench_done = 1
.endc
.end
