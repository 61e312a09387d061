* div2 block deck: three div2 in a chain (div8), driven by a ring-stage stand-in built of transistors.
*
* What it runs (at the corner in header.sp), each point a power-up: the operating point is solved
* with en low (the dividers in reset, the stand-in already running at its t = 0 values), and en rises
* at ten = 0.2 ns, through a kit buffer, as the logic releases it:
* - A frequency sweep of the input (the stand-in's rate): for each frequency it counts the rising
*   edges of the stand-in's differential output, of each divider's outp and of the kit buffer's
*   output after 24 input periods of settling, over 64 periods (16 and 48 for the range points
*   outside 3-5 GHz; the window starts at least 3 ns after the release), and prints each one's mean period between its first and last edge there, in
*   input periods: 2, 4, 8 when the chain divides right; a missed or extra edge, or a divide-by-1
*   or 3, moves it off (div8 by an eighth or more). It prints the levels of the
*   stand-in, of div8 and of the buffer's output. Grid: 3.0 3.2 4.0 4.8 5.0 GHz (the
*   specification's range) and 1 2 6 8 GHz (range search, counts only).
* - At each point in 3-5 GHz that divides: the chain's supply power, the delay from the stand-in's
*   differential rising crossing to div8 along the causal edges (stage by stage), the skew between
*   outp rising and outn falling of div2 #1 and #2, div8's period and duty cycle (at the div2 output
*   and at the kit buffer's output), and the input capacitance of one side of div2 #1: the current
*   into its inp correlated with dv/dt of inp, C = <i dv/dt>/<(dv/dt)^2> (large signal, at the real
*   swing, wire of the stand-in's node excluded).
* - The count at 5 GHz with a smaller stand-in swing (tail bias lowered, ~0.17 V per side).
* - The release at 4 GHz: the same counts and ratios over input cycles 4 to 60, 8 to 60 and 12 to 60
*   after en rises.
* - Reset: en held low with the stand-in running at 4 GHz: the edges of each stage (0 when the reset
*   stops the chain), the levels of the outputs, and the chain's supply current; then the stand-in
*   stopped (its gates static, tail off: its outputs at vdd, as a ring with en low) with en low: the
*   chain's supply current (leakage only, when en low draws no static current), and with en high:
*   the rest current and the clocks' rest levels (ck low, ckb high).
* What it does not run: mismatch, supply noise, the real ring; the stand-in's swing is not held by
*   replica bias, so it moves a little with corner (its levels are printed).
*
* Ring-stage stand-in: a source-coupled NMOS pair (4 fins) with triode PMOS loads (4 fins, gates at
* a fixed 0.1 V) and an NMOS tail (8 fins, l = 42 nm, gate at a fixed bias), its gates driven by
* sharp complementary pulses (15 ps edges) between vdd - 0.3 V and vdd. Its output nodes carry
* C = 1/(5.5 * 2.5 kohm * fin), the load that gives a four-stage ring of 2.5 kohm loads its period
* (RC ~ T/5.5), so its output is a rounded near-sinusoid at every frequency, about vdd - 0.03 V to
* vdd - 0.28 V at tt. A zero-volt source between it and div2 #1's inp measures the input current.
* Loads: div2 #1 and #2 drive the next div2; div2 #3's outp (div8) drives a BUFx2_ASAP7_75t_L (kit
* cell, its extracted netlist) whose output carries a wire and an INVx1 (the logic's next gate); outn
* of div2 #3 carries only its wire, as in the macro.
* The kit cells come from kitcells.sp in the run folder (benches/run_block.sh writes it with
* benches/kitcells.py).
* Every run starts from an operating point solved in reset (en low); a failed one stops the deck,
* and benches/run_block.sh fails on it.
.include header.sp
.include ip/div2.sp
.include kitcells.sp

.param fin=4e9 tr=15p vbnr=0.55 vbpr=0.1 ten=0.2n enhi=1 ggain=1

* supplies: ring stand-in, the three dividers (measured), the logic load
Vdr vdr 0 {vdd}
Vdd vddd 0 {vdd}
Vdl vdl 0 {vdd}

* --- ring-stage stand-in (transistors); ideal sources only on its gates and biases
Vbp vbpr 0 {vbpr}
Vbn vbnr 0 {vbnr}
Vgp gp 0 pulse({vdd-0.3*ggain} {vdd} 1.234p {tr} {tr} {0.5/fin-tr} {1/fin})
Vgn gn 0 pulse({vdd} {vdd-0.3*ggain} 1.234p {tr} {tr} {0.5/fin-tr} {1/fin})
Nlp rp vbpr vdr vdr pmos_lvt l=21n nfin=4
Nln rn vbpr vdr vdr pmos_lvt l=21n nfin=4
Nmp rn gp tl 0 nmos_lvt l=21n nfin=4
Nmn rp gn tl 0 nmos_lvt l=21n nfin=4
Nt tl vbnr 0 0 nmos_lvt l=42n nfin=8
Crp rp 0 {1/(fin*5.5*2.5k)}
Crn rn 0 {1/(fin*5.5*2.5k)}
* zero-volt ammeter between the stand-in and the first div2's inp, for the input capacitance
Vmp rp rpi 0

* --- the chain
X1 rpi rn d1p d1n en vddd 0 div2
X2 d1p d1n d2p d2n en vddd 0 div2
X3 d2p d2n d3p d3n en vddd 0 div2
* --- en from the logic: a source with a 10 ps edge at ten (enhi = 0 holds it low) through a kit buffer
Vens ens 0 pulse(0 {vdd*enhi} {ten} 10p 10p 1 2)
Xenb 0 vdl ens en BUFx2_ASAP7_75t_L
Cwen en 0 {cwire*cscale}

* --- the logic's input: kit buffer on div8, its output wire and next gate
Xbuf 0 vdl d3p y BUFx2_ASAP7_75t_L
Cwy y 0 {cwire*cscale}
Xinv 0 vdl y yb INVx1_ASAP7_75t_L
Cwyb yb 0 {cwire*cscale}


.control
* frequency points: the specification's range (3.0 to 5.0 GHz) with figures, then a coarse range
* search (counts only); tmax is kept off the input period (a commensurate step trips a breakpoint bug
* of ngspice's pulse source: "timestep too small" after ~80 periods)
set fspec = ( 3e9 3.2e9 4e9 4.8e9 5e9 )
set frange = ( 1e9 2e9 6e9 8e9 )
let nfail = 0
let fmin_ok = 100
let fmax_ok = 0
echo "div2 chain: frequency sweep, each point an operating point in reset and en released at 0.2 ns, stand-in tail bias vbnr = 0.55"
foreach f $fspec $frange
  alterparam fin = $f
  reset
  let per = 1/$f
  let spec = ($f ge 3e9) and ($f le 5e9)
  let nset = 24
  let nwin = 64
  if spec eq 0
    let nset = 16
    let nwin = 48
  end
  let tw0 = nset*per
  if tw0 lt 3.2e-9
    let tw0 = 3.2e-9
  end
  let tstop = tw0 + nwin*per
  let tmax = per/53.7
  if tmax gt 1.97e-12
    let tmax = 1.97e-12
  end
  tran $&tmax $&tstop
  let vh = mean(v(vddd))/2
  * rising edges after nset input periods: their count, and each stage's mean period between its
  * first and last rising edge, in input periods: exactly 2, 4, 8 unless an edge is missed or extra
  * (8 div8 edges span 7 periods: one extra reads 8*7/8 = 7, one missed 8*7/6), whatever the window ends
  let n = length(time)
  let wi = (time[1,n-1] ge tw0)
  let tz = time[1,n-1]
  let vd = v(rp) - v(rn)
  let s = vd gt 0
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let nin = mean(e)*length(e)
  let tinl = vecmax(tz*e)
  let tinf = vecmin(tz*e + 1*(1 - e))
  let rin = (tinl - tinf)/(per*(nin - 1 + 1e-9))
  let s = v(d1p) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let n1 = mean(e)*length(e)
  let t1l = vecmax(tz*e)
  let t1f = vecmin(tz*e + 1*(1 - e))
  let r1 = (t1l - t1f)/(per*(n1 - 1 + 1e-9))
  let s = v(d2p) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let n2 = mean(e)*length(e)
  let t2l = vecmax(tz*e)
  let t2f = vecmin(tz*e + 1*(1 - e))
  let r2 = (t2l - t2f)/(per*(n2 - 1 + 1e-9))
  let s = v(d3p) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let n3 = mean(e)*length(e)
  let t3l = vecmax(tz*e)
  let t3f = vecmin(tz*e + 1*(1 - e))
  let r3 = (t3l - t3f)/(per*(n3 - 1 + 1e-9))
  let s = v(y) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let ny = mean(e)*length(e)
  let tyl = vecmax(tz*e)
  let tyf = vecmin(tz*e + 1*(1 - e))
  let ry = (tyl - tyf)/(per*(ny - 1 + 1e-9))
  let ok = (abs(rin - 1) lt 0.01) and (abs(r1 - 2) lt 0.02) and (abs(r2 - 4) lt 0.04) and (abs(r3 - 8) lt 0.08) and (abs(ry - 8) lt 0.08) and (n3 gt nwin/8 - 1.5)
  meas tran vrmax max v(rp) from=$&tw0 to=$&tstop
  meas tran vrmin min v(rp) from=$&tw0 to=$&tstop
  meas tran v8max max v(d3p) from=$&tw0 to=$&tstop
  meas tran v8min min v(d3p) from=$&tw0 to=$&tstop
  meas tran vymax max v(y) from=$&tw0 to=$&tstop
  meas tran vymin min v(y) from=$&tw0 to=$&tstop
  let fg = $f/1e9
  echo "sweep: fin_ghz = $&fg  edges in = $&nin  div2 = $&n1  div4 = $&n2  div8 = $&n3  buf = $&ny"
  echo "sweep: fin_ghz = $&fg  period_in = $&rin  ratio_div2 = $&r1  ratio_div4 = $&r2  ratio_div8 = $&r3  ratio_buf = $&ry  divides = $&ok"
  echo "sweep: fin_ghz = $&fg  ring_high_v = $&vrmax  ring_low_v = $&vrmin  div8_high_v = $&v8max  div8_low_v = $&v8min  buf_high_v = $&vymax  buf_low_v = $&vymin"
  if ok
    if fg lt fmin_ok
      let fmin_ok = fg
    end
    if fg gt fmax_ok
      let fmax_ok = fg
    end
  end
  if (ok eq 0) and spec
    let nfail = nfail + 1
  end
  * figures in the specification's range, where the chain divides
  if spec and ok
    meas tran idd avg i(vdd) from=$&tw0 to=$&tstop
    let pw_uw = -idd*2*vh*1e6
    echo "point: fin_ghz = $&fg  chain_power_uw = $&pw_uw"
    * causal delay chain: a div8 rising edge, then the last rising input of each stage before it
    let v2d = v(d2p) - v(d2n)
    let v1d = v(d1p) - v(d1n)
    let v0d = v(rp) - v(rn)
    let ta = tw0 + 16*per
    meas tran t3 when v(d3p)=$&vh rise=1 from=$&ta
    let ta = t3 - 4*per
    meas tran t2 when v2d=0 rise=last from=$&ta to=$&t3
    let ta = t2 - 2*per
    meas tran t1 when v1d=0 rise=last from=$&ta to=$&t2
    let ta = t1 - per
    meas tran t0 when v0d=0 rise=last from=$&ta to=$&t1
    meas tran ty when v(y)=$&vh rise=1 from=$&t3
    let dl1 = (t1 - t0)*1e12
    let dl2 = (t2 - t1)*1e12
    let dl3 = (t3 - t2)*1e12
    let dlt = (t3 - t0)*1e12
    let dly = (ty - t0)*1e12
    echo "point: fin_ghz = $&fg  delay_stage1_ps = $&dl1  delay_stage2_ps = $&dl2  delay_stage3_ps = $&dl3"
    echo "point: fin_ghz = $&fg  delay_in_to_div8_ps = $&dlt  delay_in_to_buf_ps = $&dly"
    * skew between the complementary outputs of div2 #1 and #2 (outp rising minus outn falling)
    meas tran s1a when v(d1p)=$&vh rise=1 from=$&ta
    let ta = s1a - per/2
    meas tran s1b when v(d1n)=$&vh fall=1 from=$&ta
    let ta = t2 - 4*per
    meas tran s2a when v(d2p)=$&vh rise=1 from=$&ta
    let ta = s2a - per
    meas tran s2b when v(d2n)=$&vh fall=1 from=$&ta
    let sk1 = (s1a - s1b)*1e12
    let sk2 = (s2a - s2b)*1e12
    echo "point: fin_ghz = $&fg  skew_outp_outn_div2_ps = $&sk1  skew_outp_outn_div4_ps = $&sk2"
    * duty of div8 at the div2 output and at the kit buffer's output
    meas tran tf3 when v(d3p)=$&vh fall=1 from=$&t3
    let ta = t3 + 4*per
    meas tran t3b when v(d3p)=$&vh rise=1 from=$&ta
    meas tran tfy when v(y)=$&vh fall=1 from=$&ty
    let ta = ty + 4*per
    meas tran tyb when v(y)=$&vh rise=1 from=$&ta
    let duty8 = 100*(tf3 - t3)/(t3b - t3)
    let dutyy = 100*(tfy - ty)/(tyb - ty)
    let p8 = (t3b - t3)/per
    echo "point: fin_ghz = $&fg  div8_period_in_periods = $&p8  div8_duty_pct = $&duty8  buf_duty_pct = $&dutyy"
    * input capacitance of one side: the current into div2 #1's inp correlated with dv/dt of inp
    * (large signal, at the real swing): C = <i dv/dt> / <(dv/dt)^2> over the window
    set tws = "$&tw0"
    set fgs = "$&fg"
    linearize v(rpi) vmp#branch
    let dv = deriv(v(rpi))
    let w2 = time ge $tws
    let cin_ff = 1e15*mean(vmp#branch*dv*w2)/mean(dv*dv*w2)
    echo "point: fin_ghz = $fgs  input_cap_per_side_ff = $&cin_ff"
  end
  destroy all
end
echo "summary: lowest_fin_divided_ghz = $&fmin_ok  highest_fin_divided_ghz = $&fmax_ok  fails_3_to_5ghz = $&nfail"
echo "(grid: 1 2 3 3.2 4 4.8 5 6 8 GHz; lowest and highest grid points that divide)"

* --- smaller swing: stand-in tail bias lowered
echo "div2 chain: smaller stand-in swing, vbnr = 0.45"
alterparam vbnr = 0.45
foreach f 5e9
  alterparam fin = $f
  reset
  let per = 1/$f
  let tw0 = 3.2e-9
  let tstop = tw0 + 64*per
  let tmax = per/53.7
  tran $&tmax $&tstop
  let vh = mean(v(vddd))/2
  let n = length(time)
  let wi = (time[1,n-1] ge tw0)
  let tz = time[1,n-1]
  let vd = v(rp) - v(rn)
  let s = vd gt 0
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let nin = mean(e)*length(e)
  let tinl = vecmax(tz*e)
  let tinf = vecmin(tz*e + 1*(1 - e))
  let rin = (tinl - tinf)/(per*(nin - 1 + 1e-9))
  let s = v(d1p) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let n1 = mean(e)*length(e)
  let t1l = vecmax(tz*e)
  let t1f = vecmin(tz*e + 1*(1 - e))
  let r1 = (t1l - t1f)/(per*(n1 - 1 + 1e-9))
  let s = v(d3p) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let n3 = mean(e)*length(e)
  let t3l = vecmax(tz*e)
  let t3f = vecmin(tz*e + 1*(1 - e))
  let r3 = (t3l - t3f)/(per*(n3 - 1 + 1e-9))
  meas tran vrmax max v(rp) from=$&tw0 to=$&tstop
  meas tran vrmin min v(rp) from=$&tw0 to=$&tstop
  let fg = $f/1e9
  echo "small swing: fin_ghz = $&fg  ring_high_v = $&vrmax  ring_low_v = $&vrmin  edges in = $&nin  div8 = $&n3  ratio_div2 = $&r1  ratio_div8 = $&r3"
  destroy all
end
alterparam vbnr = 0.55

* --- the release: operating point in reset, en rising at ten
echo "div2 chain: release of en at 0.2 ns, 4 GHz"
alterparam fin = 4e9
reset
let per = 250p
let tmax = per/53.7
tran $&tmax 15.2n
let vh = mean(v(vddd))/2
let n = length(time)
foreach k 4 8 12
  let tw0 = 0.2e-9 + $k*per
  let wi = (time[1,n-1] ge tw0)
  let tz = time[1,n-1]
  let vd = v(rp) - v(rn)
  let s = vd gt 0
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let nin = mean(e)*length(e)
  let tinl = vecmax(tz*e)
  let tinf = vecmin(tz*e + 1*(1 - e))
  let rin = (tinl - tinf)/(per*(nin - 1 + 1e-9))
  let s = v(d1p) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let n1 = mean(e)*length(e)
  let t1l = vecmax(tz*e)
  let t1f = vecmin(tz*e + 1*(1 - e))
  let r1 = (t1l - t1f)/(per*(n1 - 1 + 1e-9))
  let s = v(d2p) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let n2 = mean(e)*length(e)
  let t2l = vecmax(tz*e)
  let t2f = vecmin(tz*e + 1*(1 - e))
  let r2 = (t2l - t2f)/(per*(n2 - 1 + 1e-9))
  let s = v(d3p) gt vh
  let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
  let n3 = mean(e)*length(e)
  let t3l = vecmax(tz*e)
  let t3f = vecmin(tz*e + 1*(1 - e))
  let r3 = (t3l - t3f)/(per*(n3 - 1 + 1e-9))
  echo "start: edges from input cycle $k after the release to 60: in = $&nin  div2 = $&n1  div4 = $&n2  div8 = $&n3  ratio_div2 = $&r1  ratio_div4 = $&r2  ratio_div8 = $&r3"
end
destroy all

* --- reset: en held low, the stand-in running at 4 GHz (the chain must not move)
echo "div2 chain: en held low, stand-in running at 4 GHz"
alterparam enhi = 0
reset
let per = 250p
let tmax = per/53.7
tran $&tmax 10n
let vh = mean(v(vddd))/2
let n = length(time)
let wi = (time[1,n-1] ge 1e-9)
let vd = v(rp) - v(rn)
let s = vd gt 0
let e = ((s[1,n-1] - s[0,n-2]) gt 0.5) * wi
let nin = mean(e)*length(e)
let s = v(d1p) gt vh
let e = abs(s[1,n-1] - s[0,n-2]) * wi
let n1 = mean(e)*length(e)
let s = v(d2p) gt vh
let e = abs(s[1,n-1] - s[0,n-2]) * wi
let n2 = mean(e)*length(e)
let s = v(d3p) gt vh
let e = abs(s[1,n-1] - s[0,n-2]) * wi
let n3 = mean(e)*length(e)
meas tran idd avg i(vdd) from=1n to=10n
let irst_ua = -idd*1e6
meas tran o1p max v(d1p) from=1n to=10n
meas tran o1n min v(d1n) from=1n to=10n
meas tran o3p max v(d3p) from=1n to=10n
meas tran o3n min v(d3n) from=1n to=10n
echo "reset: rising edges in = $&nin  output transitions div2 = $&n1  div4 = $&n2  div8 = $&n3 (9 ns)"
echo "reset: div2_outp_max_v = $&o1p  div2_outn_min_v = $&o1n  div8_outp_max_v = $&o3p  div8_outn_min_v = $&o3n"
echo "reset: chain_current_running_input_ua = $&irst_ua"
destroy all
* --- the stand-in stopped (gates static, tail off): en low, then en high (rest)
alterparam ggain = 0
alterparam vbnr = 0
reset
tran 5p 3n
meas tran idd avg i(vdd) from=2n to=3n
let ioff_na = -idd*1e9
echo "reset: chain_current_input_static_en_low_na = $&ioff_na"
destroy all
alterparam enhi = 1
reset
tran 5p 8n
meas tran idd avg i(vdd) from=7n to=8n
let irest_ua = -idd*1e6
meas tran ck1 avg v(x1.ck) from=7n to=8n
meas tran ckb1 avg v(x1.ckb) from=7n to=8n
meas tran ck3 avg v(x3.ck) from=7n to=8n
meas tran ckb3 avg v(x3.ckb) from=7n to=8n
let vh = mean(v(vddd))/2
let n = length(time)
let wi = (time[1,n-1] ge 1e-9)
let s = v(d1p) gt vh
let e = abs(s[1,n-1] - s[0,n-2]) * wi
let n1 = mean(e)*length(e)
let s = v(d3p) gt vh
let e = abs(s[1,n-1] - s[0,n-2]) * wi
let n3 = mean(e)*length(e)
echo "rest: output transitions from 1 to 8 ns div2 = $&n1  div8 = $&n3"
echo "rest: chain_current_input_static_en_high_ua = $&irest_ua"
echo "rest: ck_div2_v = $&ck1  ckb_div2_v = $&ckb1  ck_div8_v = $&ck3  ckb_div8_v = $&ckb3"
echo "div2_bench_done = 1"
quit
.endc
.end
