* dcd block bench: the duty-cycle detector (ip/dcd.sp) at one corner.
* Runs (one transient, 300 ns, trap, max step 4 ps, all from rest: every capacitor starts at the
* operating point with the clock inputs low, i.e. the averages start near 0 V):
*  dNN: seven detectors, each fed a 4 GHz clock of duty NN % (40 44 46 50 54 56 60): a pulse source
*   (18 ps edges, duty 100-NN %) through a kit INVx2_ASAP7_75t_L. The duty actually reaching the
*   detector is measured at its in pin (at vdd/2) and printed as dNN_duty_in.
*  oh/ol: offset of the hi and lo comparators: in driven by an ideal slow ramp (0.52 -> 0.58 vdd and
*   0.42 -> 0.48 vdd over 300 ns, 0.56 mV per reference cycle) with the average preset to the
*   ramp's start (.ic); the figure is the average node at the first decision flip minus the
*   divider tap it is compared with, both read inside the block. An ideal source here is a test
*   stimulus of a DC comparison, outside the block, and nothing else in this deck sees it.
* clk: the reference at fref (pulse, 18 ps edges) through a kit INVx1_ASAP7_75t_L, shared by all.
* Loads: hi and lo each drive a kit BUFx2_ASAP7_75t_L.
* Figures: dNN_hi, dNN_lo (final decision, 1/0, read over the last 8 ns), dNN_settle_ns (last
*  change of hi or lo; 0 if neither ever changed), dNN_duty_in; off_hi_mv, off_lo_mv; p_uw (one
*  detector's supply, d50, last 100 ns); ripple_mv (peak-to-peak of d50's average, last 50 ns).
* Kit cells from kitcells.sp in the run folder (benches/kitcells.py: INVx1_ASAP7_75t_L,
*  INVx2_ASAP7_75t_L, BUFx2_ASAP7_75t_L). Not run here: mismatch, 3.2/4.8 GHz inputs, noise.
.include header.sp
.include kitcells.sp
.include ip/dcd.sp
vdd vdd 0 {vdd}
vck ckr 0 pulse({vdd} 0 0.5n 18p 18p {0.5/fref-18p} {1/fref})
Xck 0 vdd ckr clk INVx1_ASAP7_75t_L

* ---- d40
vdd_d40 vdd_d40 0 {vdd}
vs_d40 src_d40 0 pulse(0 {vdd} 0 18p 18p 1.3200e-10 2.5000e-10)
Xdrv_d40 0 vdd src_d40 in_d40 INVx2_ASAP7_75t_L
X_d40 in_d40 clk hi_d40 lo_d40 vdd_d40 0 dcd
Xbh_d40 0 vdd hi_d40 bh_d40 BUFx2_ASAP7_75t_L
Xbl_d40 0 vdd lo_d40 bl_d40 BUFx2_ASAP7_75t_L
* ---- d44
vdd_d44 vdd_d44 0 {vdd}
vs_d44 src_d44 0 pulse(0 {vdd} 0 18p 18p 1.2200e-10 2.5000e-10)
Xdrv_d44 0 vdd src_d44 in_d44 INVx2_ASAP7_75t_L
X_d44 in_d44 clk hi_d44 lo_d44 vdd_d44 0 dcd
Xbh_d44 0 vdd hi_d44 bh_d44 BUFx2_ASAP7_75t_L
Xbl_d44 0 vdd lo_d44 bl_d44 BUFx2_ASAP7_75t_L
* ---- d46
vdd_d46 vdd_d46 0 {vdd}
vs_d46 src_d46 0 pulse(0 {vdd} 0 18p 18p 1.1700e-10 2.5000e-10)
Xdrv_d46 0 vdd src_d46 in_d46 INVx2_ASAP7_75t_L
X_d46 in_d46 clk hi_d46 lo_d46 vdd_d46 0 dcd
Xbh_d46 0 vdd hi_d46 bh_d46 BUFx2_ASAP7_75t_L
Xbl_d46 0 vdd lo_d46 bl_d46 BUFx2_ASAP7_75t_L
* ---- d50
vdd_d50 vdd_d50 0 {vdd}
vs_d50 src_d50 0 pulse(0 {vdd} 0 18p 18p 1.0700e-10 2.5000e-10)
Xdrv_d50 0 vdd src_d50 in_d50 INVx2_ASAP7_75t_L
X_d50 in_d50 clk hi_d50 lo_d50 vdd_d50 0 dcd
Xbh_d50 0 vdd hi_d50 bh_d50 BUFx2_ASAP7_75t_L
Xbl_d50 0 vdd lo_d50 bl_d50 BUFx2_ASAP7_75t_L
* ---- d54
vdd_d54 vdd_d54 0 {vdd}
vs_d54 src_d54 0 pulse(0 {vdd} 0 18p 18p 9.7000e-11 2.5000e-10)
Xdrv_d54 0 vdd src_d54 in_d54 INVx2_ASAP7_75t_L
X_d54 in_d54 clk hi_d54 lo_d54 vdd_d54 0 dcd
Xbh_d54 0 vdd hi_d54 bh_d54 BUFx2_ASAP7_75t_L
Xbl_d54 0 vdd lo_d54 bl_d54 BUFx2_ASAP7_75t_L
* ---- d56
vdd_d56 vdd_d56 0 {vdd}
vs_d56 src_d56 0 pulse(0 {vdd} 0 18p 18p 9.2000e-11 2.5000e-10)
Xdrv_d56 0 vdd src_d56 in_d56 INVx2_ASAP7_75t_L
X_d56 in_d56 clk hi_d56 lo_d56 vdd_d56 0 dcd
Xbh_d56 0 vdd hi_d56 bh_d56 BUFx2_ASAP7_75t_L
Xbl_d56 0 vdd lo_d56 bl_d56 BUFx2_ASAP7_75t_L
* ---- d60
vdd_d60 vdd_d60 0 {vdd}
vs_d60 src_d60 0 pulse(0 {vdd} 0 18p 18p 8.2000e-11 2.5000e-10)
Xdrv_d60 0 vdd src_d60 in_d60 INVx2_ASAP7_75t_L
X_d60 in_d60 clk hi_d60 lo_d60 vdd_d60 0 dcd
Xbh_d60 0 vdd hi_d60 bh_d60 BUFx2_ASAP7_75t_L
Xbl_d60 0 vdd lo_d60 bl_d60 BUFx2_ASAP7_75t_L
* ---- oh: offset ramp
vin_oh in_oh 0 pwl(0 {0.52*vdd} 300n {0.58*vdd})
X_oh in_oh clk hi_oh lo_oh vdd 0 dcd
Xbh_oh 0 vdd hi_oh bh_oh BUFx2_ASAP7_75t_L
Xbl_oh 0 vdd lo_oh bl_oh BUFx2_ASAP7_75t_L
.ic v(x_oh.avg)={0.52*vdd}
* ---- ol: offset ramp
vin_ol in_ol 0 pwl(0 {0.42*vdd} 300n {0.48*vdd})
X_ol in_ol clk hi_ol lo_ol vdd 0 dcd
Xbh_ol 0 vdd hi_ol bh_ol BUFx2_ASAP7_75t_L
Xbl_ol 0 vdd lo_ol bl_ol BUFx2_ASAP7_75t_L
.ic v(x_ol.avg)={0.42*vdd}
.control
tran 4p 300n
meas tran vddv avg v(vdd) from=0 to=1n
let vhalf = vddv/2
meas tran d40_hv avg v(hi_d40) from=292n to=300n
meas tran d40_lv avg v(lo_d40) from=292n to=300n
let d40_hi = d40_hv > vhalf
let d40_lo = d40_lv > vhalf
echo d40_hi = $&d40_hi
echo d40_lo = $&d40_lo
meas tran d40_r1 when v(in_d40)=$&vhalf rise=1 td=200n
meas tran d40_f1 when v(in_d40)=$&vhalf fall=1 td=$&d40_r1
meas tran d40_r2 when v(in_d40)=$&vhalf rise=1 td=$&d40_f1
let d40_duty_in = 100*(d40_f1-d40_r1)/(d40_r2-d40_r1)
echo d40_duty_in = $&d40_duty_in
let d40_th = 0
let d40_tl = 0
meas tran d40_ch when v(hi_d40)=$&vhalf cross=last
if (d40_ch > 0)
 let d40_th = d40_ch
end
meas tran d40_cl when v(lo_d40)=$&vhalf cross=last
if (d40_cl > 0)
 let d40_tl = d40_cl
end
if (d40_th > d40_tl)
 let d40_settle_ns = 1e9*d40_th
else
 let d40_settle_ns = 1e9*d40_tl
end
echo d40_settle_ns = $&d40_settle_ns
meas tran d44_hv avg v(hi_d44) from=292n to=300n
meas tran d44_lv avg v(lo_d44) from=292n to=300n
let d44_hi = d44_hv > vhalf
let d44_lo = d44_lv > vhalf
echo d44_hi = $&d44_hi
echo d44_lo = $&d44_lo
meas tran d44_r1 when v(in_d44)=$&vhalf rise=1 td=200n
meas tran d44_f1 when v(in_d44)=$&vhalf fall=1 td=$&d44_r1
meas tran d44_r2 when v(in_d44)=$&vhalf rise=1 td=$&d44_f1
let d44_duty_in = 100*(d44_f1-d44_r1)/(d44_r2-d44_r1)
echo d44_duty_in = $&d44_duty_in
let d44_th = 0
let d44_tl = 0
meas tran d44_ch when v(hi_d44)=$&vhalf cross=last
if (d44_ch > 0)
 let d44_th = d44_ch
end
meas tran d44_cl when v(lo_d44)=$&vhalf cross=last
if (d44_cl > 0)
 let d44_tl = d44_cl
end
if (d44_th > d44_tl)
 let d44_settle_ns = 1e9*d44_th
else
 let d44_settle_ns = 1e9*d44_tl
end
echo d44_settle_ns = $&d44_settle_ns
meas tran d46_hv avg v(hi_d46) from=292n to=300n
meas tran d46_lv avg v(lo_d46) from=292n to=300n
let d46_hi = d46_hv > vhalf
let d46_lo = d46_lv > vhalf
echo d46_hi = $&d46_hi
echo d46_lo = $&d46_lo
meas tran d46_r1 when v(in_d46)=$&vhalf rise=1 td=200n
meas tran d46_f1 when v(in_d46)=$&vhalf fall=1 td=$&d46_r1
meas tran d46_r2 when v(in_d46)=$&vhalf rise=1 td=$&d46_f1
let d46_duty_in = 100*(d46_f1-d46_r1)/(d46_r2-d46_r1)
echo d46_duty_in = $&d46_duty_in
let d46_th = 0
let d46_tl = 0
meas tran d46_ch when v(hi_d46)=$&vhalf cross=last
if (d46_ch > 0)
 let d46_th = d46_ch
end
meas tran d46_cl when v(lo_d46)=$&vhalf cross=last
if (d46_cl > 0)
 let d46_tl = d46_cl
end
if (d46_th > d46_tl)
 let d46_settle_ns = 1e9*d46_th
else
 let d46_settle_ns = 1e9*d46_tl
end
echo d46_settle_ns = $&d46_settle_ns
meas tran d50_hv avg v(hi_d50) from=292n to=300n
meas tran d50_lv avg v(lo_d50) from=292n to=300n
let d50_hi = d50_hv > vhalf
let d50_lo = d50_lv > vhalf
echo d50_hi = $&d50_hi
echo d50_lo = $&d50_lo
meas tran d50_r1 when v(in_d50)=$&vhalf rise=1 td=200n
meas tran d50_f1 when v(in_d50)=$&vhalf fall=1 td=$&d50_r1
meas tran d50_r2 when v(in_d50)=$&vhalf rise=1 td=$&d50_f1
let d50_duty_in = 100*(d50_f1-d50_r1)/(d50_r2-d50_r1)
echo d50_duty_in = $&d50_duty_in
let d50_th = 0
let d50_tl = 0
meas tran d50_ch when v(hi_d50)=$&vhalf cross=last
if (d50_ch > 0)
 let d50_th = d50_ch
end
meas tran d50_cl when v(lo_d50)=$&vhalf cross=last
if (d50_cl > 0)
 let d50_tl = d50_cl
end
if (d50_th > d50_tl)
 let d50_settle_ns = 1e9*d50_th
else
 let d50_settle_ns = 1e9*d50_tl
end
echo d50_settle_ns = $&d50_settle_ns
meas tran d54_hv avg v(hi_d54) from=292n to=300n
meas tran d54_lv avg v(lo_d54) from=292n to=300n
let d54_hi = d54_hv > vhalf
let d54_lo = d54_lv > vhalf
echo d54_hi = $&d54_hi
echo d54_lo = $&d54_lo
meas tran d54_r1 when v(in_d54)=$&vhalf rise=1 td=200n
meas tran d54_f1 when v(in_d54)=$&vhalf fall=1 td=$&d54_r1
meas tran d54_r2 when v(in_d54)=$&vhalf rise=1 td=$&d54_f1
let d54_duty_in = 100*(d54_f1-d54_r1)/(d54_r2-d54_r1)
echo d54_duty_in = $&d54_duty_in
let d54_th = 0
let d54_tl = 0
meas tran d54_ch when v(hi_d54)=$&vhalf cross=last
if (d54_ch > 0)
 let d54_th = d54_ch
end
meas tran d54_cl when v(lo_d54)=$&vhalf cross=last
if (d54_cl > 0)
 let d54_tl = d54_cl
end
if (d54_th > d54_tl)
 let d54_settle_ns = 1e9*d54_th
else
 let d54_settle_ns = 1e9*d54_tl
end
echo d54_settle_ns = $&d54_settle_ns
meas tran d56_hv avg v(hi_d56) from=292n to=300n
meas tran d56_lv avg v(lo_d56) from=292n to=300n
let d56_hi = d56_hv > vhalf
let d56_lo = d56_lv > vhalf
echo d56_hi = $&d56_hi
echo d56_lo = $&d56_lo
meas tran d56_r1 when v(in_d56)=$&vhalf rise=1 td=200n
meas tran d56_f1 when v(in_d56)=$&vhalf fall=1 td=$&d56_r1
meas tran d56_r2 when v(in_d56)=$&vhalf rise=1 td=$&d56_f1
let d56_duty_in = 100*(d56_f1-d56_r1)/(d56_r2-d56_r1)
echo d56_duty_in = $&d56_duty_in
let d56_th = 0
let d56_tl = 0
meas tran d56_ch when v(hi_d56)=$&vhalf cross=last
if (d56_ch > 0)
 let d56_th = d56_ch
end
meas tran d56_cl when v(lo_d56)=$&vhalf cross=last
if (d56_cl > 0)
 let d56_tl = d56_cl
end
if (d56_th > d56_tl)
 let d56_settle_ns = 1e9*d56_th
else
 let d56_settle_ns = 1e9*d56_tl
end
echo d56_settle_ns = $&d56_settle_ns
meas tran d60_hv avg v(hi_d60) from=292n to=300n
meas tran d60_lv avg v(lo_d60) from=292n to=300n
let d60_hi = d60_hv > vhalf
let d60_lo = d60_lv > vhalf
echo d60_hi = $&d60_hi
echo d60_lo = $&d60_lo
meas tran d60_r1 when v(in_d60)=$&vhalf rise=1 td=200n
meas tran d60_f1 when v(in_d60)=$&vhalf fall=1 td=$&d60_r1
meas tran d60_r2 when v(in_d60)=$&vhalf rise=1 td=$&d60_f1
let d60_duty_in = 100*(d60_f1-d60_r1)/(d60_r2-d60_r1)
echo d60_duty_in = $&d60_duty_in
let d60_th = 0
let d60_tl = 0
meas tran d60_ch when v(hi_d60)=$&vhalf cross=last
if (d60_ch > 0)
 let d60_th = d60_ch
end
meas tran d60_cl when v(lo_d60)=$&vhalf cross=last
if (d60_cl > 0)
 let d60_tl = d60_cl
end
if (d60_th > d60_tl)
 let d60_settle_ns = 1e9*d60_th
else
 let d60_settle_ns = 1e9*d60_tl
end
echo d60_settle_ns = $&d60_settle_ns
meas tran oh_tf when v(hi_oh)=$&vhalf cross=1
meas tran oh_va find v(x_oh.avg) at=$&oh_tf
meas tran oh_vr find v(x_oh.r55) at=$&oh_tf
let oh_mv = 1e3*(oh_va-oh_vr)
meas tran ol_tf when v(lo_ol)=$&vhalf cross=1
meas tran ol_va find v(x_ol.avg) at=$&ol_tf
meas tran ol_vr find v(x_ol.r45) at=$&ol_tf
let ol_mv = 1e3*(ol_va-ol_vr)
let off_hi_mv = oh_mv
let off_lo_mv = -ol_mv
echo off_hi_mv = $&off_hi_mv
echo off_lo_mv = $&off_lo_mv
meas tran oh_vr55 avg v(x_oh.r55) from=0 to=10n
meas tran ol_vr45 avg v(x_ol.r45) from=0 to=10n
let r55_frac = oh_vr55/vddv
let r45_frac = ol_vr45/vddv
echo r55_frac = $&r55_frac
echo r45_frac = $&r45_frac
meas tran ip avg i(vdd_d50) from=200n to=300n
let p_uw = -1e6*ip*vddv
echo p_uw = $&p_uw
meas tran amx max v(x_d50.avg) from=250n to=300n
meas tran amn min v(x_d50.avg) from=250n to=300n
let ripple_mv = 1e3*(amx-amn)
echo ripple_mv = $&ripple_mv
echo dcd_bench_done = 1
.endc
.end
