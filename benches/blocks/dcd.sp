* dcd block bench: the duty-cycle detector (ip/dcd.sp) at one corner.
* Runs (one transient, 730 ns, trap, max step 4 ps):
*  dut: one detector fed a 4 GHz clock whose duty steps 56 (from rest, its average preset to 0 V,
*   250 ns), then 60, 54, 50, 46, 44, 40 % (80 ns each, over 3 time constants at every corner):
*   pulse sources in series, one a segment (18 ps edges; high for 100-NN % of each cycle) through
*   a kit INVx2_ASAP7_75t_L. dNN_hi/dNN_lo: the decisions over the last 8 ns of each segment;
*   dNN_duty_in: the duty reaching the in pin (at vdd/2) at the segment's end.
*   settle_ns: time at which hi first rises in the first segment (from rest: 55 % of vdd out of
*   56 %, the slowest decision of the set, about 4 tau).
*  oh/ol: offset of the hi and lo comparators: in driven by an ideal slow ramp (0.52 -> 0.58 vdd and
*   0.42 -> 0.48 vdd over the run) with the average preset to the ramp's start; the figure is the
*   average node at the decision flip (the last crossing of hi or lo; the first one can be the
*   latch leaving its power-up state) minus the divider tap it is compared with, both read
*   inside the block (resolution one reference period of ramp, about 0.2 mV at 250 MHz). The ideal
*   source is a test stimulus of a DC comparison, outside the block.
* clk: the reference at fref (pulse, 18 ps edges) through a kit INVx1_ASAP7_75t_L, shared by all.
* Loads: hi and lo each drive a kit BUFx2_ASAP7_75t_L.
* Other figures: p_uw (detector's supply over the 50 % segment's last 40 ns), ripple_mv
*  (peak-to-peak of the average over the segment's last 2 ns, after the settling), r55_frac, r45_frac (taps over vdd).
* Kit cells from kitcells.sp in the run folder (benches/kitcells.py: INVx1_ASAP7_75t_L,
*  INVx2_ASAP7_75t_L, BUFx2_ASAP7_75t_L). Not run here: mismatch, 3.2/4.8 GHz inputs, noise.
.include header.sp
.include kitcells.sp
.include ip/dcd.sp
.param tstop=7.3000e-07
vdd vdd 0 {vdd}
vck ckr 0 pulse({vdd} 0 0.5n 18p 18p {0.5/fref-18p} {1/fref})
Xck 0 vdd ckr clk INVx1_ASAP7_75t_L
* ---- dut
vdd_dut vdd_dut 0 {vdd}
* the dut's clock: seven pulse sources in series, one a duty segment (ngspice's PULSE with a pulse
* count NP: each source is 0 outside its own NP pulses), so the sum is one 4 GHz clock whose duty at
* the in pin (after the inverting kit driver) steps 56 % (1000 cycles from 0), then 60, 54, 50, 46,
* 44, 40 % (320 cycles each); the source is high for (1 - duty) of each 250 ps cycle at its 50 % level
.param tper=250p tedge=18p
vs_dut0 s0_dut 0 pulse(0 {vdd} 0 {tedge} {tedge} {(1-0.56)*tper-tedge} {tper} 1000)
vs_dut1 s1_dut s0_dut pulse(0 {vdd} {1000*tper} {tedge} {tedge} {(1-0.60)*tper-tedge} {tper} 320)
vs_dut2 s2_dut s1_dut pulse(0 {vdd} {1320*tper} {tedge} {tedge} {(1-0.54)*tper-tedge} {tper} 320)
vs_dut3 s3_dut s2_dut pulse(0 {vdd} {1640*tper} {tedge} {tedge} {(1-0.50)*tper-tedge} {tper} 320)
vs_dut4 s4_dut s3_dut pulse(0 {vdd} {1960*tper} {tedge} {tedge} {(1-0.46)*tper-tedge} {tper} 320)
vs_dut5 s5_dut s4_dut pulse(0 {vdd} {2280*tper} {tedge} {tedge} {(1-0.44)*tper-tedge} {tper} 320)
vs_dut6 src_dut s5_dut pulse(0 {vdd} {2600*tper} {tedge} {tedge} {(1-0.40)*tper-tedge} {tper} 320)
Xdrv_dut 0 vdd src_dut in_dut INVx2_ASAP7_75t_L
X_dut in_dut clk hi_dut lo_dut vdd_dut 0 dcd
Xbh_dut 0 vdd hi_dut bh_dut BUFx2_ASAP7_75t_L
Xbl_dut 0 vdd lo_dut bl_dut BUFx2_ASAP7_75t_L
.ic v(x_dut.avg)=0
* ---- oh: offset ramp
vin_oh in_oh 0 pwl(0 {0.52*vdd} 730.0n {0.58*vdd})
X_oh in_oh clk hi_oh lo_oh vdd 0 dcd
Xbh_oh 0 vdd hi_oh bh_oh BUFx2_ASAP7_75t_L
Xbl_oh 0 vdd lo_oh bl_oh BUFx2_ASAP7_75t_L
.ic v(x_oh.avg)={0.52*vdd}
* ---- ol: offset ramp
vin_ol in_ol 0 pwl(0 {0.42*vdd} 730.0n {0.48*vdd})
X_ol in_ol clk hi_ol lo_ol vdd 0 dcd
Xbh_ol 0 vdd hi_ol bh_ol BUFx2_ASAP7_75t_L
Xbl_ol 0 vdd lo_ol bl_ol BUFx2_ASAP7_75t_L
.ic v(x_ol.avg)={0.42*vdd}
.save v(in_dut) v(hi_dut) v(lo_dut) v(x_dut.avg) i(vdd_dut) v(hi_oh) v(lo_ol) v(x_oh.avg) v(x_oh.r55) v(x_ol.avg) v(x_ol.r45) v(vdd)
.control
tran 4p 730.0n
meas tran vddv avg v(vdd) from=0 to=1n
let vhalf = vddv/2
meas tran d56_hv avg v(hi_dut) from=242.00n to=250.00n
meas tran d56_lv avg v(lo_dut) from=242.00n to=250.00n
let d56_hi = 0
let d56_lo = 0
if (d56_hv > vhalf)
 let d56_hi = 1
end
if (d56_lv > vhalf)
 let d56_lo = 1
end
echo d56_hi = $&d56_hi
echo d56_lo = $&d56_lo
meas tran d56_r1 when v(in_dut)=$&vhalf rise=1 td=249.250n
meas tran d56_f1 when v(in_dut)=$&vhalf fall=1 td=$&d56_r1
meas tran d56_r2 when v(in_dut)=$&vhalf rise=1 td=$&d56_f1
let d56_duty_in = 100*(d56_f1-d56_r1)/(d56_r2-d56_r1)
echo d56_duty_in = $&d56_duty_in
meas tran d60_hv avg v(hi_dut) from=322.00n to=330.00n
meas tran d60_lv avg v(lo_dut) from=322.00n to=330.00n
let d60_hi = 0
let d60_lo = 0
if (d60_hv > vhalf)
 let d60_hi = 1
end
if (d60_lv > vhalf)
 let d60_lo = 1
end
echo d60_hi = $&d60_hi
echo d60_lo = $&d60_lo
meas tran d60_r1 when v(in_dut)=$&vhalf rise=1 td=329.250n
meas tran d60_f1 when v(in_dut)=$&vhalf fall=1 td=$&d60_r1
meas tran d60_r2 when v(in_dut)=$&vhalf rise=1 td=$&d60_f1
let d60_duty_in = 100*(d60_f1-d60_r1)/(d60_r2-d60_r1)
echo d60_duty_in = $&d60_duty_in
meas tran d54_hv avg v(hi_dut) from=402.00n to=410.00n
meas tran d54_lv avg v(lo_dut) from=402.00n to=410.00n
let d54_hi = 0
let d54_lo = 0
if (d54_hv > vhalf)
 let d54_hi = 1
end
if (d54_lv > vhalf)
 let d54_lo = 1
end
echo d54_hi = $&d54_hi
echo d54_lo = $&d54_lo
meas tran d54_r1 when v(in_dut)=$&vhalf rise=1 td=409.250n
meas tran d54_f1 when v(in_dut)=$&vhalf fall=1 td=$&d54_r1
meas tran d54_r2 when v(in_dut)=$&vhalf rise=1 td=$&d54_f1
let d54_duty_in = 100*(d54_f1-d54_r1)/(d54_r2-d54_r1)
echo d54_duty_in = $&d54_duty_in
meas tran d50_hv avg v(hi_dut) from=482.00n to=490.00n
meas tran d50_lv avg v(lo_dut) from=482.00n to=490.00n
let d50_hi = 0
let d50_lo = 0
if (d50_hv > vhalf)
 let d50_hi = 1
end
if (d50_lv > vhalf)
 let d50_lo = 1
end
echo d50_hi = $&d50_hi
echo d50_lo = $&d50_lo
meas tran d50_r1 when v(in_dut)=$&vhalf rise=1 td=489.250n
meas tran d50_f1 when v(in_dut)=$&vhalf fall=1 td=$&d50_r1
meas tran d50_r2 when v(in_dut)=$&vhalf rise=1 td=$&d50_f1
let d50_duty_in = 100*(d50_f1-d50_r1)/(d50_r2-d50_r1)
echo d50_duty_in = $&d50_duty_in
meas tran d46_hv avg v(hi_dut) from=562.00n to=570.00n
meas tran d46_lv avg v(lo_dut) from=562.00n to=570.00n
let d46_hi = 0
let d46_lo = 0
if (d46_hv > vhalf)
 let d46_hi = 1
end
if (d46_lv > vhalf)
 let d46_lo = 1
end
echo d46_hi = $&d46_hi
echo d46_lo = $&d46_lo
meas tran d46_r1 when v(in_dut)=$&vhalf rise=1 td=569.250n
meas tran d46_f1 when v(in_dut)=$&vhalf fall=1 td=$&d46_r1
meas tran d46_r2 when v(in_dut)=$&vhalf rise=1 td=$&d46_f1
let d46_duty_in = 100*(d46_f1-d46_r1)/(d46_r2-d46_r1)
echo d46_duty_in = $&d46_duty_in
meas tran d44_hv avg v(hi_dut) from=642.00n to=650.00n
meas tran d44_lv avg v(lo_dut) from=642.00n to=650.00n
let d44_hi = 0
let d44_lo = 0
if (d44_hv > vhalf)
 let d44_hi = 1
end
if (d44_lv > vhalf)
 let d44_lo = 1
end
echo d44_hi = $&d44_hi
echo d44_lo = $&d44_lo
meas tran d44_r1 when v(in_dut)=$&vhalf rise=1 td=649.250n
meas tran d44_f1 when v(in_dut)=$&vhalf fall=1 td=$&d44_r1
meas tran d44_r2 when v(in_dut)=$&vhalf rise=1 td=$&d44_f1
let d44_duty_in = 100*(d44_f1-d44_r1)/(d44_r2-d44_r1)
echo d44_duty_in = $&d44_duty_in
meas tran d40_hv avg v(hi_dut) from=722.00n to=730.00n
meas tran d40_lv avg v(lo_dut) from=722.00n to=730.00n
let d40_hi = 0
let d40_lo = 0
if (d40_hv > vhalf)
 let d40_hi = 1
end
if (d40_lv > vhalf)
 let d40_lo = 1
end
echo d40_hi = $&d40_hi
echo d40_lo = $&d40_lo
meas tran d40_r1 when v(in_dut)=$&vhalf rise=1 td=729.250n
meas tran d40_f1 when v(in_dut)=$&vhalf fall=1 td=$&d40_r1
meas tran d40_r2 when v(in_dut)=$&vhalf rise=1 td=$&d40_f1
let d40_duty_in = 100*(d40_f1-d40_r1)/(d40_r2-d40_r1)
echo d40_duty_in = $&d40_duty_in
meas tran s_th when v(hi_dut)=$&vhalf rise=1
let settle_ns = 1e9*s_th
echo settle_ns = $&settle_ns
meas tran oh_tf when v(hi_oh)=$&vhalf cross=last
meas tran oh_va find v(x_oh.avg) at=$&oh_tf
meas tran oh_vr find v(x_oh.r55) at=$&oh_tf
let oh_mv = 1e3*(oh_va-oh_vr)
meas tran ol_tf when v(lo_ol)=$&vhalf cross=last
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
meas tran ip avg i(vdd_dut) from=450.00n to=490.00n
let p_uw = -1e6*ip*vddv
echo p_uw = $&p_uw
meas tran amx max v(x_dut.avg) from=488.00n to=490.00n
meas tran amn min v(x_dut.avg) from=488.00n to=490.00n
let ripple_mv = 1e3*(amx-amn)
echo ripple_mv = $&ripple_mv
echo dcd_bench_done = 1
.endc
.end
