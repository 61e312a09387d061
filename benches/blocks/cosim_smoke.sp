* cosim_smoke: the loop logic (rtl/ilcm_loop_core.sv) co-simulated in ngspice through d_cosim.
*
* What it runs: the reference (fref from the corner's header, 20 ps edges) through a kit buffer
* into the logic; a bang-bang pattern, standing in for the detector's latch (changes 0.3 ns after a
* reference edge and holds a whole cycle: 0 for 20 cycles, 1 for 16, then alternating), through a
* kit buffer; div8 (2 fref, as a ring at 16 fref divided by 8) and rst_n likewise. Each kit
* buffer's analog output enters the co-simulation through an adc_bridge (the input vector, MSB
* first: div8 bb rst_n clk_ref); each of the logic's 18 outputs (done step_n step settled bb_sync
* sat_hi sat_lo div16 d9..d0) leaves through a dac_bridge into a kit BUFx2, whose output (the net
* the analog macro would see) carries a wire load and a kit INVx1 as its next stage.
* Delays: adc_bridge 1 ps rise and fall; d_cosim output delay 25 ps (the logic's clock to output,
* set by benches/build_cosim.sh); dac_bridge 10 ps edges into the kit buffers.
* It prints the DAC code read back from the kit buffers' analog outputs once a reference cycle,
* compares it with the integrator's arithmetic for the same pattern (two synchroniser flops, steps
* of GAIN / 2^F, preset + half an LSB; the reset released between reference edges 0 and 1 reaches
* the integrator after two edges, and with TRK_WAIT = 2 the first step is taken at edge 5), checks
* that sat_hi and sat_lo stay low and that div16 runs at half div8's rate, and prints the run time.
* What it does not run: any analog block of the IP (the buffers' loads stand in for the macro's
* inputs), noise, or a closed loop.
* Build first: bash benches/build_cosim.sh --name cosim_smoke --preset 512 --gain 255 --trk-wait 2
* Run:         bash benches/run_block.sh cosim_smoke tt
* Step: 4 ps (max step 4 ps: 125 steps a div8 cycle), 48 reference cycles.
.include header.sp
.include build/cosim/kit_cells.sp
.include build/cosim/cosim_smoke.model.sp

.param tref={1/fref}
.param t0=1n
.param tbb=0.3n
.param tedge=20p
.param ncyc=48
.param preset_exp=512
.param gain_exp=255
.param f_bits=10
* the same values, as vectors for the .control section
.csparam tref={tref}
.csparam t0={t0}
.csparam ncyc={ncyc}
.csparam vsup={vdd}
.csparam preset_exp={preset_exp}
.csparam gain_exp={gain_exp}
.csparam f_bits={f_bits}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- sources with 20 ps edges, each through a kit buffer (the analog nets the logic reads)
Vref ref_s 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv div8_s 0 pulse(0 {vdd} {t0+0.13n} {tedge} {tedge} {tref/4-tedge} {tref/2})
Vrst rst_s 0 pwl(0 0 {t0+1.5n} 0 {t0+1.5n+tedge} {vdd})
* detector decision: 0 (late, code up) for cycles 0-19, 1 (early, code down) for 20-35, then
* alternating 1, 0 every cycle from 36 on (a dither)
Vbb bb_s 0 pwl(0 0
+ {t0+20*tref+tbb} 0 {t0+20*tref+tbb+tedge} {vdd}
+ {t0+36*tref+tbb} {vdd} {t0+36*tref+tbb+tedge} 0
+ {t0+37*tref+tbb} 0 {t0+37*tref+tbb+tedge} {vdd}
+ {t0+38*tref+tbb} {vdd} {t0+38*tref+tbb+tedge} 0
+ {t0+39*tref+tbb} 0 {t0+39*tref+tbb+tedge} {vdd}
+ {t0+40*tref+tbb} {vdd} {t0+40*tref+tbb+tedge} 0
+ {t0+41*tref+tbb} 0 {t0+41*tref+tbb+tedge} {vdd}
+ {t0+42*tref+tbb} {vdd} {t0+42*tref+tbb+tedge} 0
+ {t0+43*tref+tbb} 0 {t0+43*tref+tbb+tedge} {vdd}
+ {t0+44*tref+tbb} {vdd} {t0+44*tref+tbb+tedge} 0
+ {t0+45*tref+tbb} 0 {t0+45*tref+tbb+tedge} {vdd}
+ {t0+46*tref+tbb} {vdd} {t0+46*tref+tbb+tedge} 0
+ {t0+47*tref+tbb} 0 {t0+47*tref+tbb+tedge} {vdd})
Xbref vss vdd ref_s ref BUFx2_ASAP7_75t_L
Xbdiv vss vdd div8_s div8 BUFx2_ASAP7_75t_L
Xbrst vss vdd rst_s rst_n BUFx2_ASAP7_75t_L
Xbbb  vss vdd bb_s bb BUFx2_ASAP7_75t_L
Cw_ref ref vss {cwire*cscale}
Cw_div8 div8 vss {cwire*cscale}
Cw_rst rst_n vss {cwire*cscale}
Cw_bb bb vss {cwire*cscale}

* ---- into the logic: adc_bridge at half the supply, 1 ps delays
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Aa2d [div8 bb rst_n ref] [q_div8 q_bb q_rst q_ref] a2d

* ---- the logic: one input vector, one output vector, both listed MSB first
Acore [q_div8 q_bb q_rst q_ref]
+ [q_done q_stepn q_step q_settled q_bbs q_sath q_satl q_div16
+  q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0] cosim_smoke

* ---- out of the logic: dac_bridge with 10 ps edges into kit buffers
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
Ad2a [q_done q_stepn q_step q_settled q_bbs q_sath q_satl q_div16
+  q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0]
+ [l_done l_stepn l_step l_settled l_bbs l_sath l_satl l_div16
+  l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0] d2a

.subckt outbuf in out vdd vss
* one logic output: kit buffer, the net to the macro (wire load), a kit inverter as its next stage
Xbuf vss vdd in out BUFx2_ASAP7_75t_L
Cw_out out vss {cwire*cscale}
Xload vss vdd out nc INVx1_ASAP7_75t_L
Cw_nc nc vss {cwire*cscale}
.ends outbuf
Xo_done l_done done vdd vss outbuf
Xo_stepn l_stepn step_n vdd vss outbuf
Xo_step l_step step vdd vss outbuf
Xo_settled l_settled settled vdd vss outbuf
Xo_bbs l_bbs bb_sync vdd vss outbuf
Xo_sath l_sath sat_hi vdd vss outbuf
Xo_satl l_satl sat_lo vdd vss outbuf
Xo_div16 l_div16 div16 vdd vss outbuf
Xo_d9 l_d9 dac9 vdd vss outbuf
Xo_d8 l_d8 dac8 vdd vss outbuf
Xo_d7 l_d7 dac7 vdd vss outbuf
Xo_d6 l_d6 dac6 vdd vss outbuf
Xo_d5 l_d5 dac5 vdd vss outbuf
Xo_d4 l_d4 dac4 vdd vss outbuf
Xo_d3 l_d3 dac3 vdd vss outbuf
Xo_d2 l_d2 dac2 vdd vss outbuf
Xo_d1 l_d1 dac1 vdd vss outbuf
Xo_d0 l_d0 dac0 vdd vss outbuf

.option method=trap
* minbreak: without it, a breakpoint that d_cosim sets next to a source's corner collapses the
* step (timestep too small, 2.5e-24 s, at a div8 falling edge)
.option minbreak=1e-14
.tran 4p {t0+ncyc*tref} 0 4p

.control
run
rusage everything
let vh = vsup/2
let dcode = (v(dac9) gt vh)*512 + (v(dac8) gt vh)*256 + (v(dac7) gt vh)*128 + (v(dac6) gt vh)*64 + (v(dac5) gt vh)*32 + (v(dac4) gt vh)*16 + (v(dac3) gt vh)*8 + (v(dac2) gt vh)*4 + (v(dac1) gt vh)*2 + (v(dac0) gt vh)
let tr = tref
let nc = ncyc
* reference model of the integrator, edge by edge: bb seen by the first flop at edge k is the
* pattern's value over cycle k-1; the second flop at k+1; the accumulator uses it at k+2.
* Reset is released at edges 1 and 2 (the core's synchroniser); the wait counter counts edges 3
* and 4 (TRK_WAIT = 2), so the integrator tracks from edge 5 on.
let acc = preset_exp*2^f_bits + 2^(f_bits-1)
let accmax = 2^(10+f_bits) - 1
let q1 = 0
let q2 = 0
let bad = 0
let k = 0
let ups = 0
let downs = 0
let cprev = preset_exp
dowhile k < nc
  let bbin = 0
  if k-1 ge 20
    let bbin = 1
  end
  if k-1 ge 36
    let bbin = ((k-1) % 2) eq 1
  end
  let trk = k ge 5
  if trk
    if q2
      let acc = acc - gain_exp
    else
      let acc = acc + gain_exp
    end
    if acc lt 0
      let acc = 0
    end
    if acc gt accmax
      let acc = accmax
    end
  end
  if k ge 2
    let q2 = q1
    let q1 = bbin
  end
  let cexp = floor(acc/2^f_bits)
  let tm = t0 + k*tr + tr/2
  meas tran cread find dcode at=$&tm
  echo "cycle $&k: dac read back = $&cread, expected = $&cexp"
  if abs(cread - cexp) gt 0.01
    let bad = bad + 1
  end
  if cread gt cprev
    let ups = ups + 1
  end
  if cread lt cprev
    let downs = downs + 1
  end
  let cprev = cread
  let k = k + 1
end
let tend = t0 + (nc-1)*tr + tr/2
meas tran sath_max max v(sat_hi)
meas tran satl_max max v(sat_lo)
meas tran tdiv1 when v(div16)=$&vh rise=4
meas tran tdiv2 when v(div16)=$&vh rise=20
let div16_ratio = (tdiv2 - tdiv1)/16/(tr/2)
echo "cosim_smoke.code_mismatches = $&bad"
echo "cosim_smoke.code_up_steps = $&ups"
echo "cosim_smoke.code_down_steps = $&downs"
echo "cosim_smoke.sat_hi_max_v = $&sath_max"
echo "cosim_smoke.sat_lo_max_v = $&satl_max"
echo "cosim_smoke.div16_period_div8 = $&div16_ratio"
let ok = (bad eq 0) and (ups gt 0) and (downs gt 0) and (sath_max lt vh) and (satl_max lt vh) and (abs(div16_ratio - 2) lt 0.01)
echo "cosim_smoke.ok = $&ok"
.endc
.end
