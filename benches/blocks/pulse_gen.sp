* pulse_gen block deck: pulse level and width, clk_bb's rise against the pulse centre over the trim,
* delay and power.
* Runs: one corner (header.sp from benches/run_block.sh), reference at the corner's fref, four
*   reference periods, trap, max step 1 ps (at least 200 steps in the pulse); figures from the 3rd
*   rising edge (repeatability against the 2nd). Then the same run with clk_bb loaded by 1.5 fF
*   more a detector (the sensitivity of e_off to the bbpd's clock load), once more with every
*   wire load doubled (cwire x 2, in the block and the bench alike), then at trim codes 0 and 31.
*   Trim code 16 (the nominal) in the first three runs.
* Source: pulse 0..vdd with 18 ps edges into a transistor stand-in for the kit's INVx2_ASAP7_75t_L
*   (one device of nfin 6 each side; the kit's cells use M devices, which the OSDI models refuse),
*   so ref has a real CMOS edge and source impedance.
* Loads: pulse drives the real injection switch (ip/inj_switch.sp); its outp/outn are a ring stage
*   stand-in: two 16 x fref sines (common mode 0.57 V, 0.12 V amplitude, opposite phase, the tt
*   ring's levels) through 400 ohm x rscale (about a triode load's resistance) with 100 fF x cscale
*   each. clk_bb drives two real bbpd cells (ip/bbpd.sp) with their inputs on outp/outn.
* Not run here: mismatch (see the notes), supply steps, the real ring (benches/blocks/injection.sp
*   runs pulse_gen on the real ring_osc and measures beta and lock).
* Figures (name = value): pulse_width_ps (at vdd/2), pulse_width_cond_ps (above 0.3 V,
*   about where the switch, its source and drain AC-coupled near vss, starts to conduct), width_repeat_ps, e_off_ps (clk_bb 50 % rise
*   minus the midpoint of the pulse's vdd/2 crossings, signed), e_off_cond_ps (the same against the
*   midpoint of the 0.3 V crossings), delay_ps (ref 50 % rise to the pulse centre), pulse_rise_ps,
*   pulse_fall_ps (10-90 % of vdd), clk_rise_ps, pulse_peak_v, pulse_over_vdd_v (peak - vdd:
*   no node above vdd), pulse_off_max_v
*   (pulse's highest value from ref's falling edge to just before the next rising one),
*   clk_high_ps, power_uw (at fref), energy_fj (per reference cycle), power_250m_uw,
*   e_off_heavy_ps, e_off_wire2_ps, e_off_c0_ps, e_off_c31_ps (trim codes 0 and 31), trim_ps_per_lsb.
.include header.sp
.include ip/pulse_gen.sp
.include ip/inj_switch.sp
.include ip/bbpd.sp
.param tref={1/fref} tcode=16
.csparam tref={1/fref}
.csparam vddv={vdd}

Vdd vdd 0 {vdd}
* the block's own supply, for its power
Vpg vpg 0 {vdd}

* reference: source with real edges, through the INVx2 stand-in
Vsrc src 0 pulse(0 {vdd} 200p 18p 18p {tref/2-18p} {tref})
Ndrvn ref src 0 0 nmos_lvt l=21n nfin=6
Ndrvp ref src vdd vdd pmos_lvt l=21n nfin=6
Cw_ref ref 0 {cwire*cscale}

Vt4 t4 0 {vdd*floor(tcode/16)}
Vt3 t3 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
Vt2 t2 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
Vt1 t1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vt0 t0 0 {vdd*(tcode-2*floor(tcode/2))}
Xpg ref t4 t3 t2 t1 t0 pulse clk_bb vpg 0 pulse_gen

* injection switch on a ring-stage stand-in: opposite 16 x fref sines through 400 ohm, 100 fF
Vsp sp 0 sin(0.57 0.12 {16*fref} 0 0 0)
Vsn sn 0 sin(0.57 -0.12 {16*fref} 0 0 0)
Rsp sp outp {400*rscale}
Rsn sn outn {400*rscale}
Cop outp 0 {100f*cscale}
Con outn 0 {100f*cscale}
Xsw outp outn pulse 0 inj_switch
* clk_bb load: two real bang-bang detectors on the same stage
Xbb1 clk_bb outp outn q1 vdd 0 bbpd
Xbb2 clk_bb outp outn q2 vdd 0 bbpd
* extra clk_bb load, 0 in the main run (set for the 1.5 fF a detector run)
Cxtra clk_bb 0 1e-21

.control
set noaskquit
let h = vddv/2
let lo = 0.1*vddv
let hi = 0.9*vddv
let lc = 0.3
let tstop = 4*tref
set ts = $&tstop
let irun = 0
repeat 5
  if irun = 1
    alter cxtra = 3e-15
  end
  if irun = 2
    alter cxtra = 1e-21
    alterparam cwire = 3e-16
    reset
  end
  if irun = 3
    alterparam cwire = 1.5e-16
    alterparam tcode = 0
    reset
  end
  if irun = 4
    alterparam tcode = 31
    reset
  end
  tran 1p $ts
  meas tran tref2 when v(ref)=h rise=2
  meas tran trf4 when v(ref)=h fall=4
  meas tran tref3 when v(ref)=h rise=3
  meas tran tref4 when v(ref)=h rise=4
  meas tran pr2 when v(pulse)=h rise=2
  meas tran pf2 when v(pulse)=h fall=2
  meas tran pr3 when v(pulse)=h rise=3
  meas tran pf3 when v(pulse)=h fall=3
  meas tran cr3 when v(clk_bb)=h rise=3
  meas tran cf4 when v(clk_bb)=h fall=4
  meas tran qr3 when v(pulse)=lc rise=3
  meas tran qf3 when v(pulse)=lc fall=3
  let cen3 = (pr3+pf3)/2
  let eoff = (cr3-cen3)*1e12
  if irun = 0
    let width3 = (pf3-pr3)*1e12
    let width2 = (pf2-pr2)*1e12
    let pulse_width_ps = width3
    set r_pulse_width_ps = "$&pulse_width_ps"
    let pulse_width_cond_ps = (qf3-qr3)*1e12
    set r_pulse_width_cond_ps = "$&pulse_width_cond_ps"
    let e_off_cond_ps = (cr3-(qr3+qf3)/2)*1e12
    set r_e_off_cond_ps = "$&e_off_cond_ps"
    let width_repeat_ps = abs(width3-width2)
    set r_width_repeat_ps = "$&width_repeat_ps"
    let e_off_ps = eoff
    set r_e_off_ps = "$&e_off_ps"
    let delay_ps = (cen3-tref3)*1e12
    set r_delay_ps = "$&delay_ps"
    let clk_high_ps = (cf4-cr3)*1e12
    set r_clk_high_ps = "$&clk_high_ps"
    meas tran a10 when v(pulse)=lo rise=3
    meas tran a90 when v(pulse)=hi rise=3
    meas tran b90 when v(pulse)=hi fall=3
    meas tran b10 when v(pulse)=lo fall=3
    meas tran c10 when v(clk_bb)=lo rise=3
    meas tran c90 when v(clk_bb)=hi rise=3
    let pulse_rise_ps = (a90-a10)*1e12
    set r_pulse_rise_ps = "$&pulse_rise_ps"
    let pulse_fall_ps = (b10-b90)*1e12
    set r_pulse_fall_ps = "$&pulse_fall_ps"
    let clk_rise_ps = (c90-c10)*1e12
    set r_clk_rise_ps = "$&clk_rise_ps"
    let tw1 = tref2
    let tw2 = tref4
    let toff1 = trf4
    let toff2 = tref4-5p
    set w1 = $&tw1
    set w2 = $&tw2
    set o1 = $&toff1
    set o2 = $&toff2
    meas tran pk max v(pulse) from=$w1 to=$w2
    let pulse_over_vdd_v = pk - vddv
    set r_pulse_over_vdd_v = "$&pulse_over_vdd_v"
    meas tran poff max v(pulse) from=$o1 to=$o2
    meas tran ipg avg i(vpg) from=$w1 to=$w2
    let pulse_peak_v = pk
    set r_pulse_peak_v = "$&pulse_peak_v"
    let pulse_off_max_v = poff
    set r_pulse_off_max_v = "$&pulse_off_max_v"
    let power_uw = -ipg*vddv*1e6
    set r_power_uw = "$&power_uw"
    let energy_fj = power_uw*1e-6*tref*1e15
    set r_energy_fj = "$&energy_fj"
    let power_250m_uw = energy_fj*1e-15*250e6*1e6
    set r_power_250m_uw = "$&power_250m_uw"
  end
  if irun = 1
    let e_off_heavy_ps = eoff
    set r_e_off_heavy_ps = "$&e_off_heavy_ps"
  end
  if irun = 2
    let e_off_wire2_ps = eoff
    set r_e_off_wire2_ps = "$&e_off_wire2_ps"
  end
  if irun = 3
    let e_off_c0_ps = eoff
    set r_e_off_c0_ps = "$&e_off_c0_ps"
  end
  if irun = 4
    let e_off_c31_ps = eoff
    set r_e_off_c31_ps = "$&e_off_c31_ps"
    let trim_ps_per_lsb = (e_off_c31_ps - $r_e_off_c0_ps)/31
    set r_trim_ps_per_lsb = "$&trim_ps_per_lsb"
  end
  destroy all
  let irun = irun + 1
end
echo "pulse_width_ps = $r_pulse_width_ps"
echo "pulse_width_cond_ps = $r_pulse_width_cond_ps"
echo "width_repeat_ps = $r_width_repeat_ps"
echo "e_off_ps = $r_e_off_ps"
echo "e_off_cond_ps = $r_e_off_cond_ps"
echo "delay_ps = $r_delay_ps"
echo "pulse_rise_ps = $r_pulse_rise_ps"
echo "pulse_fall_ps = $r_pulse_fall_ps"
echo "clk_rise_ps = $r_clk_rise_ps"
echo "pulse_peak_v = $r_pulse_peak_v"
echo "pulse_over_vdd_v = $r_pulse_over_vdd_v"
echo "pulse_off_max_v = $r_pulse_off_max_v"
echo "clk_high_ps = $r_clk_high_ps"
echo "power_uw = $r_power_uw"
echo "energy_fj = $r_energy_fj"
echo "power_250m_uw = $r_power_250m_uw"
echo "e_off_heavy_ps = $r_e_off_heavy_ps"
echo "e_off_wire2_ps = $r_e_off_wire2_ps"
echo "e_off_c0_ps = $r_e_off_c0_ps"
echo "e_off_c31_ps = $r_e_off_c31_ps"
echo "trim_ps_per_lsb = $r_trim_ps_per_lsb"
quit
.endc
.end
