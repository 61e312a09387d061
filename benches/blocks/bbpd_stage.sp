* bbpd_stage block deck: which ring stage a detector could read at the locked injection null, and
* how steep each stage's differential is where it crosses zero, at one corner (header.sp from
* benches/run_block.sh); the recording that benches/bbpd_stage.py replays into a detector under
* threshold mismatch (docs/notes/bbpd-unshorted-stage.md).
*
* Circuit: the injection deck's part 1 and part 3 unchanged (benches/blocks/injection.sp: the real
*   ring_osc with its inj_switch on stage 0, the real pulse_gen, two real bbpd on clk_bb on stages 0
*   and 2, 1.5 fF a side of placeholder load on every stage, trim code 16, band/DAC tt 27/512,
*   ss 8/512, ff 60/512; trap, max step 2 ps).
* Runs: 1a, the free run (ref held) to read the ring's period T0 around reference cycle M1-1
*   (M1 = 10) and f_free; part 3, pulse_gen alone, the reference-to-pulse-centre delay; r0, the
*   locked run at the injection null (fref = f_free/16, the first pulse placed 10 ps after a
*   free-running crossing), pulses 0 to M1+1, as the injection deck's run r0 (no step).
* Figures, at pulse M1-1 of r0 (locked; e_null_spread_ps over pulses M1-3..M1-1, above 1 ps the
*   run fails), times against the pulse centre tp (midpoint of the pulse's vdd/2 crossings):
*   pulse_width_ps; clk_minus_pulse_centre_ps (clk_bb's vdd/2 rise); for each stage K = 0..3,
*   its differential d_K = v(pK) - v(nK): x_a_ps_stageK and x_b_ps_stageK, its two zero crossings in
*   tp - T0/2 .. tp + T0/2 (in time order), slope_a_mv_per_ps_stageK and
*   slope_b_mv_per_ps_stageK, |dd_K/dt|
*   there (ngspice's deriv of the vector); free_slope_mv_per_ps_stageK, |dd_K/dt| at the first crossing after tp - 3 T0 (the ring free,
*   two periods and more before the pulse); e_null_ps as in the injection deck. check = ok when
*   every figure was found, else FAIL and the missing ones.
* Output: wave8.txt, v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) of r0 (time in the first
*   column), for the replay; replay_ref_edge_s, the recorded reference edge of pulse M1-1's cycle.
* Not run here: the replay and mismatch (benches/bbpd_stage.py), the steps of the injection deck
*   (beta), the other taps, the tracking loop (the DAC is static).
.include header.sp
.include ip/ring_cell.sp
.include ip/band_bank.sp
.include ip/tail_dac.sp
.include ip/replica_bias.sp
.include ip/inj_switch.sp
.include ip/ring_osc.sp
.include ip/pulse_gen.sp
.include ip/bbpd.sp
.param part=1 bandc=14 dcode=512 tcode=16 refon=0 tdref=6n frf={fref} dstep=0 tsw1=1 tsw2=1 tsh=0
.csparam fr={fref}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vpg vpg 0 {vdd}
Vt4 t4 0 {vdd*floor(tcode/16)}
Vt3 t3 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
Vt2 t2 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
Vt1 t1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vt0 t0 0 {vdd*(tcode-2*floor(tcode/2))}
Nrfn ref rs 0 0 nmos_lvt l=21n nfin=6
Nrfp ref rs vdd vdd pmos_lvt l=21n nfin=6
Cw_ref ref 0 {cwire*cscale}
xpg ref t4 t3 t2 t1 t0 pulse clk_bb vpg 0 pulse_gen
.if (part == 1)
Vip vip 0 {vdd}
Iref pg 0 20u
Nbp1 pg pg vdd vdd pmos_lvt l=84n nfin=128
Nbp2 ibias pg vdd vdd pmos_lvt l=84n nfin=128
Ven en 0 {vdd}
Vb5 b5 0 {vdd*floor(bandc/32)}
Vb4 b4 0 {vdd*(floor(bandc/16)-2*floor(bandc/32))}
Vb3 b3 0 {vdd*(floor(bandc/8)-2*floor(bandc/16))}
Vb2 b2 0 {vdd*(floor(bandc/4)-2*floor(bandc/8))}
Vb1 b1 0 {vdd*(floor(bandc/2)-2*floor(bandc/4))}
Vb0 b0 0 {vdd*(bandc-2*floor(bandc/2))}
Vd9 d9 0 {vdd*floor(dcode/512)}
Vd8 d8 0 {vdd*(floor(dcode/256)-2*floor(dcode/512))}
Vd7 d7 0 {vdd*(floor(dcode/128)-2*floor(dcode/256))}
Vd6 d6 0 {vdd*(floor(dcode/64)-2*floor(dcode/128))}
Vd5 d5 0 {vdd*(floor(dcode/32)-2*floor(dcode/64))}
Vd4 d4 0 {vdd*(floor(dcode/16)-2*floor(dcode/32))}
Vd3 d3 0 {vdd*(floor(dcode/8)-2*floor(dcode/16))}
Vd2 d2 0 {vdd*(floor(dcode/4)-2*floor(dcode/8))}
Vd1 d1 0 {vdd*(floor(dcode/2)-2*floor(dcode/4))}
Vd0 d0 0 {vdd*(dcode-2*floor(dcode/2))}
* reference: two sources, the second DSTEP later; a bench switch picks the second between tsw1 and
* tsw2 (both mid-cycle, where both sources sit high), so the edges after tsw1 move by DSTEP
Vra rsa 0 pulse({vdd} {vdd*(1-refon)} {tdref} 18p 18p {0.5/frf-18p} {1/frf})
Vrb rsb 0 pulse({vdd} {vdd*(1-refon)} {tdref+dstep} 18p 18p {0.5/frf-18p} {1/frf})
Brs rs 0 v = ((time > {tsw1}) && (time < {tsw2})) ? v(rsb) : v(rsa)
xbb0 clk_bb p0 n0 q0 vdd 0 bbpd
xbb2 clk_bb p2 n2 q2 vdd 0 bbpd
xr p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vbn vip 0 ring_osc
Cl0p p0 0 1.5f
Cl0n n0 0 1.5f
Cl1p p1 0 1.5f
Cl1n n1 0 1.5f
Cl2p p2 0 1.5f
Cl2n n2 0 1.5f
Cl3p p3 0 1.5f
Cl3n n3 0 1.5f
* start-up kick: 20 uA for 30 ps into p0 (0.6 fC, ~4 mV on the stage)
Ikick 0 p0 pulse(0 20u 50p 5p 5p 30p 1)
.nodeset v(xbb0.xp)={vdd} v(xbb0.xn)={vdd} v(xbb0.p)={vdd} v(xbb0.n)={vdd} v(xbb0.sp)=0 v(xbb0.sn)=0 v(xbb0.qb)={vdd}
.nodeset v(xbb2.xp)={vdd} v(xbb2.xn)={vdd} v(xbb2.p)={vdd} v(xbb2.n)={vdd} v(xbb2.sp)=0 v(xbb2.sn)=0 v(xbb2.qb)={vdd}
.elseif (part == 3)
* part 3: pulse_gen with its loads alone (the switch gate on fixed stage levels, two detector
* clocks): the delay from the reference source's edge to the pulse centre, to start part 1b
Vrs rs 0 pulse({vdd} 0 0.3n 18p 18p {0.5/frf-18p} {1/frf})
Vcp p0 0 {vdd-0.13}
Vcn n0 0 {vdd-0.13}
xbb0 clk_bb p0 n0 q0 vdd 0 bbpd
xbb2 clk_bb p0 n0 q2 vdd 0 bbpd
xsw p0 n0 pulse 0 inj_switch
.endif
.control
set noaskquit
set wr_singlescale
set tstep = "2p"
set nfail = 0
set failed = ""
let k = 0
let m = 0
let t0 = 0
let bq = 27
let cq = 512
let ts = 10n
let nm1 = 10
let nend = 12
if fr > 2.8e8
  let bq = 8
  let cq = 512
end
if fr < 2.2e8
  let bq = 60
  let cq = 512
end
alterparam bandc = $&bq
alterparam dcode = $&cq
echo band = $&bq
echo code = $&cq
let h = vddv/2
* ---- 1a: free run (ref held high at the source: no pulse)
alterparam part = 1
alterparam refon = 0
reset
let tmeas = ts + (nm1 - 1)/fr
let tfree = tmeas + 12/(16*fr)
set tfrees = "$&tfree"
tran $tstep $tfrees
let tmw = tmeas - 8/(16*fr)
set tmws = "$&tmw"
meas tran ra when v(p0)=v(n0) rise=1 td=$tmws
meas tran rb when v(p0)=v(n0) rise=17 td=$tmws
let t0 = (rb-ra)/16
set t0s = "$&t0"
if t0 > 0
  let f0 = 1/t0/1e9
  echo free_ghz = $&f0
else
  set nfail = 1
  set failed = "$failed free_ghz"
end
let xw = ts + 2*t0
set xws = "$&xw"
meas tran xc when v(p0)=v(n0) cross=1 td=$xws
set xcs = "$&xc"
let frl = 1/(16*t0)
set frls = "$&frl"
let frm = frl/1e6
echo fref_null_mhz = $&frm
* ---- part 3: the pulse's delay from the reference source's edge
alterparam part = 3
alterparam frf = $frls
reset
tran 1p 0.6n
meas tran dr when v(pulse)=h rise=1
meas tran df when v(pulse)=h fall=1
let dpul = (dr+df)/2 - 0.3n
set dpuls = "$&dpul"
let dpulp = dpul*1e12
echo ref_to_pulse_centre_ps = $&dpulp
setplot const
let tdv = $xcs + 2*$t0s - 10p - $dpuls
set tdrefs = "$&tdv"
let trl = 1/$frls
let trec = $tdrefs + (nm1 - 1)*trl
set trecs = "$&trec"
echo replay_ref_edge_s = $trecs
* ---- r0: locked at the injection null, no step
alterparam part = 1
alterparam frf = $frls
alterparam refon = 1
alterparam tdref = $tdrefs
alterparam tsw1 = 1
alterparam tsw2 = 1
alterparam dstep = 0
reset
let tl = $tdrefs + (nend + 0.5)*trl
set tls = "$&tl"
tran $tstep $tls
set tplot = $curplot
let er0 = vector(nend)
let t0 = $t0s
let trl = 1/$frls
let m = 0
while m < nend
  let tsm = $tdrefs + m*trl - 0.1*trl
  set tsms = "$&tsm"
  unlet prm pfm xm
  meas tran prm when v(pulse)=h rise=1 td=$tsms
  meas tran pfm when v(pulse)=h fall=1 td=$tsms
  let tpm = (prm+pfm)/2
  let wam = tpm - 2.25*t0
  set wams = "$&wam"
  meas tran xm when v(p0)=v(n0) cross=1 td=$wams
  let em = (xm + 2*t0 - tpm)*1e12
  echo e_k = pulse $&m e_ps $&em
  let er0[m] = em
  let m = m + 1
end
let enull = er0[nm1-1]
let emx = er0[nm1-3]
let emn = er0[nm1-3]
let m = nm1 - 2
while m < nm1
  if er0[m] > emx
    let emx = er0[m]
  end
  if er0[m] < emn
    let emn = er0[m]
  end
  let m = m + 1
end
let esp = emx - emn
echo e_null_ps = $&enull
echo e_null_spread_ps = $&esp
if esp > 1
  set nfail = 1
  set failed = "$failed e_null_not_settled"
end
* ---- figures at pulse M1-1
let tsm = $tdrefs + (nm1 - 1)*trl - 0.1*trl
set tsms = "$&tsm"
unlet wpr wpf wcr
meas tran wpr when v(pulse)=h rise=1 td=$tsms
meas tran wpf when v(pulse)=h fall=1 td=$tsms
meas tran wcr when v(clk_bb)=h rise=1 td=$tsms
let tp = (wpr + wpf)/2
let wid = (wpf - wpr)*1e12
if wid > 0
  echo pulse_width_ps = $&wid
else
  set nfail = 1
  set failed = "$failed pulse_width_ps"
end
let ecr = (wcr - tp)*1e12
echo clk_minus_pulse_centre_ps = $&ecr
echo pulse_centre_s = $&tp
let wa = tp - t0/2
set was = "$&wa"
let wf = tp - 3*t0
set wfs = "$&wf"
let wb = tp + t0/2
let ks = 0
while ks < 4
  let d = v(p0) - v(n0)
  if ks = 1
    let d = v(p1) - v(n1)
  end
  if ks = 2
    let d = v(p2) - v(n2)
  end
  if ks = 3
    let d = v(p3) - v(n3)
  end
  let dd = deriv(d)
  unlet xa xb xf sa sb sf
  meas tran xa when d=0 cross=1 td=$was
  meas tran xb when d=0 cross=2 td=$was
  meas tran xf when d=0 cross=1 td=$wfs
  set xas = "$&xa"
  set xbs = "$&xb"
  set xfs = "$&xf"
  meas tran sa find dd at=$xas
  meas tran sb find dd at=$xbs
  meas tran sf find dd at=$xfs
  let xap = (xa - tp)*1e12
  let xbp = (xb - tp)*1e12
  let sam = abs(sa)*1e-9
  let sbm = abs(sb)*1e-9
  let sfm = abs(sf)*1e-9
  echo x_a_ps_stage$&ks = $&xap
  echo x_b_ps_stage$&ks = $&xbp
  echo slope_a_mv_per_ps_stage$&ks = $&sam
  echo slope_b_mv_per_ps_stage$&ks = $&sbm
  echo free_slope_mv_per_ps_stage$&ks = $&sfm
  if xb > wb
    set nfail = 1
    set failed = "$failed x_b_stage$&ks"
  end
  let ks = ks + 1
end
wrdata wave8.txt v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3)
if $nfail = 0
  echo check = ok
else
  echo check = FAIL $failed
end
quit
.endc
.end
