* injection block deck: the injection's strength on both sides (beta_early, beta_late), the
* detector's null against the injection's null (e_off_ps) and the trim's curve, and the pulse
* width as a share of the ring period, at one corner (header.sp from benches/run_block.sh).
*
* Part 1 (part=1): the real ring_osc (its inj_switch on stage 0, dummies on 1-3) with the real
*   pulse_gen on pulse and two real bbpd on clk_bb (inputs on stages 0 and 2, as in ilcm_analog);
*   ibias 20 uA from a bench PMOS mirror (128 fins, l=84n, fed by an ideal 20 uA reference); band,
*   DAC and trim bits static (trim at its mid code 16); en high. ref: a source with 18 ps edges
*   through a transistor stand-in for a kit INVx2 (NMOS and PMOS nfin 6). Each stage output carries
*   1.5 fF per side of placeholder load (ideal C, bench only) for the taps not in this deck. The ring
*   starts from its balanced operating point (no .ic: the AC-coupled inner nodes of the band bank
*   and of the switch then start near their running average) and a 0.6 fC bench kick on p0.
*   trap, max step 2 ps (tstep in .control: 125 steps a 4 GHz period).
*   Band and code: tt band 27, ss band 8, ff band 60, DAC 512 (near 16 x the corner's fref); the
*   deck then sets fref itself (below), so the figures hold at the ring's own frequency.
*   1a. Free run (ref held) from 0 to past reference cycle M1-1 of part 1b: the ring's period T0
*       over 16 periods centred on that cycle (the one that part 2 replays): the ring's bias
*       still creeps after start-up (ts = 10 ns), so the null is taken where it is used; f_free.
*   1b. Three locked runs at the injection null: fref = f_free/16 (the ring's free-running
*       frequency exactly 16 x fref); the first pulse is placed 10 ps after a free-running
*       crossing (part 3 gives the pulse's delay from the reference source), so the lock starts near
*       its null. e_k, the ring's timing error at pulse k: (first zero crossing of p0-n0, either
*       direction, after tp_k - 2.25 T0) + 2 T0 - tp_k, where tp_k is the pulse's centre (midpoint
*       of its vdd/2 crossings): the ring's phase read two periods before the pulse, where the last
*       pulse no longer acts. Run r0: no step; e_null = e at pulse M1-1 (M1 = 10), e_null_spread_ps
*       over pulses M1-3..M1-1 (above 1 ps the run fails: not settled). Run rp: from pulse M1 on every reference edge comes DSTEP (10 ps)
*       later (a bench switch between two sources, mid-cycle), so the ring meets pulse M1 DSTEP
*       early; run rm: DSTEP earlier (the ring late). beta = 1 - de(M1+1)/de(M1), de = e(step run)
*       - e(r0) at the same pulse: the share of a known timing error that one pulse removes, read
*       one reference cycle later; the differences cancel the ring's slow creep. beta_early (rp),
*       beta_late (rm). r0 writes the waveforms of stages 0 and 2 to wave.txt for part 2.
* Part 2 (part=2): replay. The recorded p0, n0, p2, n2 of reference cycle M1-1 of r0 (locked at the
*   injection null) drive two real bbpd (ideal sources: the recorded nodes already carry the
*   detectors' kickback) clocked by a real pulse_gen whose pulse drives a real inj_switch's gate:
*   the loads of part 1. The waveforms are shifted by tsh against the reference edge (tsh > 0: the
*   ring later); a bisection over tsh (+-25 ps, 9 steps after the two ends: 0.1 ps) finds where
*   stage 0's detector flips: that shift is the detector's null minus the injection's null, e_off,
*   in ps of ring timing, at trim codes 0, 16, 31 (e_off_ps_cCC; e_off_ps at 16). clk_bb's rise
*   minus the pulse centre at every code 0..31 (clk_ps_cCC) gives the trim's gain in ps of clock
*   (trim_ps_per_lsb over the range, trim_step_max_ps, trim_step_min_ps).
* Part 3 (part=3): pulse_gen alone with the same loads: the reference-to-pulse-centre delay.
* Figures (name = value): band, code, free_ghz, free_ghz_at_start, free_vs_corner_pct (f_free
*   against 16 x the corner's fref), fref_null_mhz, ref_to_pulse_centre_ps, pulse_width_ps (vdd/2),
*   pulse_share_pct (width / T0), clk_minus_pulse_centre_ps, pulse_peak_v, e_k lines, e_null_ps,
*   e_null_spread_ps, beta_early, beta_late, beta_ratio (larger over smaller), clk_ps_cCC,
*   trim_ps_per_lsb, trim_step_max_ps, trim_step_min_ps, e_off_ps_cCC, e_off_ps,
*   e_off_trim_ps_per_lsb (the detector's null moved per code), df_per_trim_lsb_mhz (the tracking
*   loop's settled frequency error moved by one trim step: mean beta x step x f x fref, from the
*   loop relations), check (ok when every figure was found, else FAIL and the missing ones).
* Not run here: mismatch (a scratch replay over seeds: docs/notes/bbpd-null-offset.md), supply
*   steps, noise, the other taps (d2s_buf, div2) on the ring, the tracking loop (the DAC is static).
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
.else
* part 2: the recorded stage waveforms, shifted; ref's first edge at 0.3 ns
Vrs rs 0 pulse({vdd} 0 0.3n 18p 18p {0.5/frf-18p} {1/frf})
arep %v([p0 n0 p2 n2]) wavesrc
.model wavesrc filesource (file="wave.txt" amploffset=[0 0 0 0] amplscale=[1 1 1 1] timeoffset={tsh} timescale=1 timerelative=false amplstep=false)
xbb0 clk_bb p0 n0 q0 vdd 0 bbpd
xbb2 clk_bb p2 n2 q2 vdd 0 bbpd
xsw p0 n0 pulse 0 inj_switch
.nodeset v(xbb0.xp)={vdd} v(xbb0.xn)={vdd} v(xbb0.p)={vdd} v(xbb0.n)={vdd} v(xbb0.sp)=0 v(xbb0.sn)=0 v(xbb0.qb)={vdd}
.nodeset v(xbb2.xp)={vdd} v(xbb2.xn)={vdd} v(xbb2.p)={vdd} v(xbb2.n)={vdd} v(xbb2.sp)=0 v(xbb2.sn)=0 v(xbb2.qb)={vdd}
.endif
.control
set noaskquit
set wr_singlescale
set tstep = "2p"
set nfail = 0
set failed = ""
* vectors used across runs live in the const plot (created before the first run)
let k = 0
let m = 0
let t0 = 0
let enull = 0
let ek = 0
let ek1 = 0
let tmp = 0
let bq = 27
let cq = 512
let ts = 10n
let nm1 = 10
let nend = 12
let dstepv = 10e-12
* corner settings: band and DAC code near 16 x the corner's fref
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
* ---- 1a: free run (ref held high at the source: no pulse), long enough to read the period around
* the reference cycle that part 2 replays (the ring's bias still creeps slowly after start-up)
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
  let fvc = (f0/(16*fr/1e9) - 1)*100
  echo free_vs_corner_pct = $&fvc
else
  set nfail = 1
  set failed = "$failed free_ghz"
end
set tss = "$&ts"
meas tran sa when v(p0)=v(n0) rise=1 td=$tss
meas tran sb when v(p0)=v(n0) rise=17 td=$tss
let fearly = 16/(sb-sa)/1e9
echo free_ghz_at_start = $&fearly
* the first pulse is placed 10 ps after a free-running crossing (in e's terms), so that the lock
* starts near its null: a crossing after ts + 2 T0, and the pulse delay from part 3
let xw = ts + 2*t0
set xws = "$&xw"
meas tran xc when v(p0)=v(n0) cross=1 td=$xws
set xcs = "$&xc"
let frl = 1/(16*t0)
set frls = "$&frl"
let frm = frl/1e6
echo fref_null_mhz = $&frm
alterparam part = 3
alterparam frf = $frls
reset
tran 1p 0.6n
meas tran dr when v(pulse)=h rise=1
meas tran df when v(pulse)=h fall=1
let dpul = (dr+df)/2 - 0.3n
set dpuls = "$&dpul"
echo ref_to_pulse_centre_ps = $&dpul
setplot const
let tdv = $xcs + 2*$t0s - 10p - $dpuls
set tdrefs = "$&tdv"
let trl = 1/$frls
let tsw1v = $tdrefs + (nm1 - 0.25)*trl
set tsw1s = "$&tsw1v"
let trec = $tdrefs + (nm1 - 1)*trl
set trecs = "$&trec"
echo replay_ref_edge_s = $trecs
* ---- 1b: three locked runs at the injection null: no step (r0), every edge from pulse M1 on
* DSTEP later (rp: the ring meets pulse M1 DSTEP early), DSTEP earlier (rm: DSTEP late). The step
* responses are the differences from r0 at the same pulses, so the ring's slow creep cancels.
let er0 = vector(nend)
let erp = vector(nend)
let erm = vector(nend)
let ir = 0
while ir < 3
  setplot const
  alterparam part = 1
  alterparam frf = $frls
  alterparam refon = 1
  alterparam tdref = $tdrefs
  alterparam tsw1 = $tsw1s
  alterparam tsw2 = 1
  if ir = 0
    alterparam dstep = 0
  end
  if ir = 1
    alterparam dstep = 10p
  end
  if ir = 2
    alterparam dstep = -10p
  end
  reset
  let tl = $tdrefs + (nend + 0.5)*trl
  set tls = "$&tl"
  tran $tstep $tls
  set tplot = $curplot
  let t0 = $t0s
  let trl = 1/$frls
  setplot const
  let m = 0
  while m < nend
    setplot $tplot
    let tsm = $tdrefs + m*trl - 0.1*trl
    set tsms = "$&tsm"
* a failed meas keeps its old value: drop the old ones, so a failure stops the figure (error)
    unlet prm pfm xm
    meas tran prm when v(pulse)=h rise=1 td=$tsms
    meas tran pfm when v(pulse)=h fall=1 td=$tsms
    let tpm = (prm+pfm)/2
    let wam = tpm - 2.25*t0
    set wams = "$&wam"
    meas tran xm when v(p0)=v(n0) cross=1 td=$wams
    let em = (xm + 2*t0 - tpm)*1e12
    set ems = "$&em"
    setplot const
    if ir = 0
      echo e_k = pulse $&m e_ps $ems
      let er0[m] = $ems
    end
    if ir = 1
      echo e_k_early_step = pulse $&m e_ps $ems
      let erp[m] = $ems
    end
    if ir = 2
      echo e_k_late_step = pulse $&m e_ps $ems
      let erm[m] = $ems
    end
    let m = m + 1
  end
  setplot $tplot
  if ir = 0
* pulse width and share, clk_bb against the pulse centre, at pulse M1-1 (locked)
    let tsm = $tdrefs + (nm1 - 1)*trl - 0.1*trl
    set tsms = "$&tsm"
    meas tran wpr when v(pulse)=h rise=1 td=$tsms
    meas tran wpf when v(pulse)=h fall=1 td=$tsms
    meas tran wcr when v(clk_bb)=h rise=1 td=$tsms
    let wid = (wpf - wpr)*1e12
    if wid > 0
      echo pulse_width_ps = $&wid
      let shr = wid*1e-12/t0*100
      echo pulse_share_pct = $&shr
      let ecr = (wcr - (wpr+wpf)/2)*1e12
      echo clk_minus_pulse_centre_ps = $&ecr
    else
      set nfail = 1
      set failed = "$failed pulse_width_ps"
    end
    let wpa = wpr - 20p
    let wpb = wpf + 20p
    set wpas = "$&wpa"
    set wpbs = "$&wpb"
    meas tran pk max v(pulse) from=$wpas to=$wpbs
    echo pulse_peak_v = $&pk
* the waveforms of stages 0 and 2 for part 2
    wrdata wave.txt v(p0) v(n0) v(p2) v(n2)
  end
  setplot const
  let ir = ir + 1
end
setplot const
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
* the replay is only at the null if the lock has settled: more than 1 ps over the last three
* pulses before the step fails the run
if esp > 1
  set nfail = 1
  set failed = "$failed e_null_not_settled"
end
let ee0 = erp[nm1] - er0[nm1]
let ee1 = erp[nm1+1] - er0[nm1+1]
let bearly = 1 - ee1/ee0
let el0 = erm[nm1] - er0[nm1]
let el1 = erm[nm1+1] - er0[nm1+1]
let blate = 1 - el1/el0
echo step_early_e_ps = $&ee0 then $&ee1
echo beta_early = $&bearly
echo step_late_e_ps = $&el0 then $&el1
echo beta_late = $&blate
let brat = blate/bearly
if bearly > blate
  let brat = bearly/blate
end
echo beta_ratio = $&brat
set bearlys = "$&bearly"
set blates = "$&blate"
* ---- 2: replay
alterparam part = 2
setplot const
let nbad = 0
let cc = 0
let ck = vector(32)
let eo = vector(3)
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
* clk_bb rise minus pulse centre at every code (tsh = replay at the recorded timing)
let shift0 = 0.3n - $trecs
set shift0s = "$&shift0"
while cc < 32
  alterparam tcode = $&cc
  alterparam tsh = $shift0s
  reset
  tran 1p 0.7n
  meas tran qr when v(pulse)=h rise=1
  meas tran qf when v(pulse)=h fall=1
  meas tran qc when v(clk_bb)=h rise=1
  let ckc = (qc - (qr+qf)/2)*1e12
  set ckcs = "$&ckc"
  setplot const
  let ck[cc] = $ckcs
  echo clk_ps_c$&cc = $ckcs
  let cc = cc + 1
end
let trimg = (ck[31] - ck[0])/31
echo trim_ps_per_lsb = $&trimg
let smax = ck[1] - ck[0]
let smin = smax
let cc = 1
while cc < 31
  let stp = ck[cc+1] - ck[cc]
  if stp > smax
    let smax = stp
  end
  if stp < smin
    let smin = stp
  end
  let cc = cc + 1
end
echo trim_step_max_ps = $&smax
echo trim_step_min_ps = $&smin
* detector null against the injection null by bisection over the shift, at five codes
let ic = 0
while ic < 3
  let cv = codes[ic]
  alterparam tcode = $&cv
  set lo = -25e-12
  set hi = 25e-12
* decisions at the two ends
  let sh = $shift0s - 25e-12
  alterparam tsh = $&sh
  reset
  tran 1p 0.8n
  meas tran qlo find v(q0) at=0.75n
  set qlos = "$&qlo"
  let sh = $shift0s + 25e-12
  setplot const
  alterparam tsh = $&sh
  reset
  tran 1p 0.8n
  meas tran qhi find v(q0) at=0.75n
  set qhis = "$&qhi"
  setplot const
  let dq = ($qhis - $qlos)
  if abs(dq) < h
    echo no_flip_c$&cv = q $qlos at -25 ps and $qhis at +25 ps
    set nfail = 1
    set failed = "$failed e_off_c$&cv"
  else
    repeat 9
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      let sh = $shift0s + $mid
      alterparam tsh = $&sh
      reset
      tran 1p 0.8n
      meas tran qm find v(q0) at=0.75n
      set qms = "$&qm"
      setplot const
      if abs($qms - $qlos) < h
        set lo = "$mid"
      else
        set hi = "$mid"
      end
    end
    let eoc = ($lo + $hi)/2*1e12
    let eo[ic] = eoc
    echo e_off_ps_c$&cv = $&eoc
  end
  let ic = ic + 1
end
let eo1 = eo[1]
echo e_off_ps = $&eo1
let eog = (eo[2] - eo[0])/31
echo e_off_trim_ps_per_lsb = $&eog
* the loop's settled frequency error per trim step: beta x step x f x fref (loop relations)
let bmean = ($bearlys + $blates)/2
let dft = bmean*abs(eog)*1e-12*(16*$frls)*$frls/1e6
echo df_per_trim_lsb_mhz = $&dft
if $nfail = 0
  echo check = ok
else
  echo check = FAIL $failed
end
quit
.endc
.end
