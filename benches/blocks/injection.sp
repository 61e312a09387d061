* injection block deck: the boosted pulse_gen on the real ring_osc: beta (share of a timing error
* that one pulse removes) and, at tt, lock with the ring 0.5 % off 16 x fref either way.
* Runs (one corner; header.sp from benches/run_block.sh):
*   ip/ring_osc.sp with all its leaves (the real inj_switch on stage 0, dummies on 1-3), ip/pulse_gen.sp,
*   and two real ip/bbpd.sp on clk_bb, their inputs on stage 0 and stage 2 (as in ilcm_analog).
*   ibias 20 uA from a bench PMOS mirror (128 fins, l=84n, fed by an ideal 20 uA reference); band and
*   DAC bits static; en high. ref: a source with 18 ps edges through a transistor stand-in for a kit
*   INVx2 (NMOS and PMOS nfin 6). Each stage output carries 1.5 fF per side of placeholder load
*   (ideal C, bench only). Band/code: tt band 14 code 170 (~4.0 GHz), ss band 0 code 0 (~4.9 GHz,
*   fref 300 MHz), ff band 31 code 84 (~3.2 GHz, fref 200 MHz). Start from .ic, trap, 1 ps max step.
*   1. Free-running run (ref held, pulse at vss) to 4.8 ns + 1/fref (40 ns at tt): ring frequency
*      at 2.5 ns, the ring's crossings at the instants of the pulses of the injected runs (drift
*      without injection) and, at tt, the settled frequency over 32 periods after 30 ns.
*   2. Injected runs, first reference edge at 4 ns (probe), then moved so that the first pulse
*      meets the ring e0 = +30 ps and -30 ps off. e_k = (first zero crossing of p0-n0, either
*      direction, after tp_k - 2.25 T0) + 2 T0 - tp_k, where tp_k is the pulse's centre (midpoint of
*      its vdd/2 crossings) and T0 the free-running period: the ring's timing error read two periods
*      before the pulse, where the last pulse no longer acts. e1 is read before the second pulse, one
*      reference cycle later; drift = e1 - e0 of the free-running run at the same instants;
*      beta = 1 - (e1 - drift)/e0 for each start, and beta_odd = 1 - (e1(+) - e1(-))/(e0(+) - e0(-)),
*      which removes any part of the response that does not change sign with e0.
*   3. (tt only) lock: fref set so that the settled free-running ring (part 1) is 0.5 % above,
*      then 0.5 % below 16 x fref; 16 reference cycles from the 4 ns start; e at every pulse, rising
*      edges of stage 0 per reference cycle over the last 3 cycles, e spread over the last 4 pulses.
* Not run here: mismatch, supply steps, noise, the other taps (d2s_buf, div2) on the ring, the
*   tracking loop (the DAC is static).
* Figures (name = value): band, code, free_ghz, free_err_pct, free_settled_ghz (tt), pulse_peak_v, pulse_width_ps, e_off_ps
*   (clk_bb 50 % rise minus pulse centre, on the real ring), inj_kK (tdref, e0, e1, drift in ps),
*   beta_probe, beta_plus, beta_minus, beta_odd; at tt lock_*_up and lock_*_dn (ring above / below 16 x fref).
.include header.sp
.include ip/ring_cell.sp
.include ip/band_bank.sp
.include ip/tail_dac.sp
.include ip/replica_bias.sp
.include ip/inj_switch.sp
.include ip/ring_osc.sp
.include ip/pulse_gen.sp
.include ip/bbpd.sp
.param bb4=0 bb3=0 bb2=0 bb1=0 bb0=0 dcode=0 refon=0 tdref=4n frf={fref}
.csparam fr={fref}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vip vip 0 {vdd}
Vpg vpg 0 {vdd}
Iref pg 0 20u
Nbp1 pg pg vdd vdd pmos_lvt l=84n nfin=128
Nbp2 ibias pg vdd vdd pmos_lvt l=84n nfin=128
Ven en 0 {vdd}
Vb4 b4 0 {bb4*vdd}
Vb3 b3 0 {bb3*vdd}
Vb2 b2 0 {bb2*vdd}
Vb1 b1 0 {bb1*vdd}
Vb0 b0 0 {bb0*vdd}
Vd7 d7 0 {vdd*floor(dcode/128)}
Vd6 d6 0 {vdd*(floor(dcode/64)-2*floor(dcode/128))}
Vd5 d5 0 {vdd*(floor(dcode/32)-2*floor(dcode/64))}
Vd4 d4 0 {vdd*(floor(dcode/16)-2*floor(dcode/32))}
Vd3 d3 0 {vdd*(floor(dcode/8)-2*floor(dcode/16))}
Vd2 d2 0 {vdd*(floor(dcode/4)-2*floor(dcode/8))}
Vd1 d1 0 {vdd*(floor(dcode/2)-2*floor(dcode/4))}
Vd0 d0 0 {vdd*(dcode-2*floor(dcode/2))}
Vrs rs 0 pulse({vdd} {vdd*(1-refon)} {tdref} 18p 18p {0.5/frf-18p} {1/frf})
Nrfn ref rs 0 0 nmos_lvt l=21n nfin=6
Nrfp ref rs vdd vdd pmos_lvt l=21n nfin=6
Cw_ref ref 0 {cwire*cscale}
xpg ref pulse clk_bb vpg 0 pulse_gen
xbb0 clk_bb p0 n0 q0 vdd 0 bbpd
xbb2 clk_bb p2 n2 q2 vdd 0 bbpd
xr p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 vip 0 ring_osc
Cl0p p0 0 1.5f
Cl0n n0 0 1.5f
Cl1p p1 0 1.5f
Cl1n n1 0 1.5f
Cl2p p2 0 1.5f
Cl2n n2 0 1.5f
Cl3p p3 0 1.5f
Cl3n n3 0 1.5f
.ic v(p0)=0.69 v(n0)=0.45 v(p2)=0.45 v(n2)=0.69
.control
set noaskquit
* vectors that must outlive the runs live in the const plot (created before the first run)
let k = 0
let t0 = 0
let f0 = 0
let e0p = 0
let tdn = 0
let frl = 0
let trl = 0
let ncyc = 0
let m = 0
let emax = 0
let emin = 0
let tpa = 0
let ep0 = 0
let ep1 = 0
let bodd = 0
let lk = 0
let lsign = 1
let tr = 0
let h = 0
* corner settings: band and code for 16 x fref (tt: band 14, code 170, from ring_osc.sp)
let bq = 14
let cq = 170
let islock = 1
if fr > 2.8e8
  let bq = 0
  let cq = 0
  let islock = 0
end
if fr < 2.2e8
  let bq = 31
  let cq = 84
  let islock = 0
end
let r = bq
let q4 = 0
if r >= 16
  let q4 = 1
  let r = r - 16
end
let q3 = 0
if r >= 8
  let q3 = 1
  let r = r - 8
end
let q2 = 0
if r >= 4
  let q2 = 1
  let r = r - 4
end
let q1 = 0
if r >= 2
  let q1 = 1
  let r = r - 2
end
let q0 = r
alterparam bb4 = $&q4
alterparam bb3 = $&q3
alterparam bb2 = $&q2
alterparam bb1 = $&q1
alterparam bb0 = $&q0
alterparam dcode = $&cq
echo band = $&bq
echo code = $&cq
let tr = 1/fr
let h = vddv/2
* ---- free-running run (pulse_gen idle: ref held, pulse at vss; the source's edge after the run)
alterparam refon = 1
alterparam tdref = 1u
reset
let tend = 4.2n + tr + 0.6n
set tends = "$&tend"
let tfree = tend
if islock > 0.5
  let tfree = 40n
end
set tfrees = "$&tfree"
tran 1p $tfrees
set fplot = $curplot
meas tran ra when v(p0)=v(n0) rise=1 td=2.5n
meas tran rb when v(p0)=v(n0) rise=9 td=2.5n
let t0 = (rb-ra)/8
set t0s = "$&t0"
let f0 = 1/t0/1e9
echo free_ghz = $&f0
let ferr = (f0/(16*fr/1e9) - 1)*100
echo free_err_pct = $&ferr
if islock > 0.5
* the settled free-running frequency (the bias loop settles over tens of ns from .ic)
  meas tran sa when v(p0)=v(n0) rise=1 td=30n
  meas tran sb when v(p0)=v(n0) rise=33 td=30n
  let fs = 32/(sb-sa)
  set fss = "$&fs"
  let fsg = fs/1e9
  echo free_settled_ghz = $&fsg
end
* ---- injected runs: probe at tdref = 4 ns, then starts of about +30 and -30 ps
let k = 0
let dly = 4n
set tds = "4n"
while k < 3
  alterparam refon = 1
  alterparam tdref = $tds
  reset
  tran 1p $tends
  set iplot = $curplot
  let t0 = $t0s
  meas tran pr1 when v(pulse)=h rise=1
  meas tran pf1 when v(pulse)=h fall=1
  meas tran pr2 when v(pulse)=h rise=2
  meas tran pf2 when v(pulse)=h fall=2
  let pwa = pr1 - 20p
  let pwb = pf1 + 20p
  set pwas = "$&pwa"
  set pwbs = "$&pwb"
  meas tran pk1 max v(pulse) from=$pwas to=$pwbs
  let tp1 = (pr1+pf1)/2
  let tp2 = (pr2+pf2)/2
  let wid = (pf1-pr1)*1e12
  let w1a = tp1 - 2.25*t0
  let w2a = tp2 - 2.25*t0
  set w1s = "$&w1a"
  set w2s = "$&w2a"
  set tp1s = "$&tp1"
  set tp2s = "$&tp2"
  meas tran x2 when v(p0)=v(n0) cross=1 td=$w2s
  let e1 = (x2 + 2*t0 - tp2)*1e12
  set e1s = "$&e1"
  meas tran cr1 when v(clk_bb)=h rise=1
  let eoffr = (cr1 - tp1)*1e12
  echo pulse_peak_v = $&pk1
  echo e_off_ps = $&eoffr
  echo pulse_width_ps = $&wid
  setplot $fplot
  let t0f = $t0s
  meas tran y1 when v(p0)=v(n0) cross=1 td=$w1s
  meas tran y2 when v(p0)=v(n0) cross=1 td=$w2s
  let e0 = (y1 + 2*t0f - $tp1s)*1e12
  let e1f = (y2 + 2*t0f - $tp2s)*1e12
  let drift = e1f - e0
  let e1i = $e1s
  let beta = 1 - (e1i - drift)/e0
  echo inj_k$&k = tdref $tds e0_ps $&e0 e1_ps $&e1i drift_ps $&drift
  if k = 1
    echo beta_plus = $&beta
    let ep0 = e0
    let ep1 = e1i - drift
  end
  if k = 2
    echo beta_minus = $&beta
    let bodd = 1 - (ep1 - (e1i - drift))/(ep0 - e0)
    echo beta_odd = $&bodd
  end
  if k = 0
    let e0p = e0
    set e0ps = "$&e0p"
    echo beta_probe = $&beta
  end
  let e0pv = $e0ps
  let tdn = 4n + (e0pv - 30)*1e-12
  if k = 1
    let tdn = 4n + (e0pv + 30)*1e-12
  end
  set tds = "$&tdn"
  setplot $iplot
  let k = k + 1
end
* ---- lock (tt): fref set so that the free-running ring is 0.5 % above (up), then below (dn) 16 x fref
if islock > 0.5
  let lk = 0
  while lk < 2
    let lsign = 1 - 2*lk
    if lk = 0
      set lname = up
    else
      set lname = dn
    end
    let fsv = $fss
    let frl = fsv/16/(1 + lsign*0.005)
    set frls = "$&frl"
    alterparam frf = $frls
    alterparam tdref = 4n
    alterparam refon = 1
    reset
    let ncyc = 16
    let tl = 4.3n + ncyc/frl
    set tls = "$&tl"
    tran 1p $tls
    let t0 = $t0s
    let frl = $frls
    let trl = 1/frl
    let emax = -1000
    let emin = 1000
    let m = 1
    while m <= ncyc
      let tsm = 4n + (m - 1)*trl
      set tsms = "$&tsm"
      meas tran prm when v(pulse)=h rise=1 td=$tsms
      meas tran pfm when v(pulse)=h fall=1 td=$tsms
      let tpm = (prm+pfm)/2
      let wam = tpm - 2.25*t0
      set wams = "$&wam"
      meas tran xm when v(p0)=v(n0) cross=1 td=$wams
      let em = (xm + 2*t0 - tpm)*1e12
      echo lock_e_ps_$lname = pulse $&m e_ps $&em
      if m > ncyc - 4
        if em > emax
          let emax = em
        end
        if em < emin
          let emin = em
        end
      end
      if m = ncyc - 3
        let tpa = tpm
      end
      let m = m + 1
    end
    set tpas = "$&tpa"
    meas tran ua when v(p0)=v(n0) rise=1 td=$tpas
    meas tran ub when v(p0)=v(n0) rise=49 td=$tpas
    let edges = 48*trl/(ub-ua)
    let epp = emax - emin
    let flk = 48/(ub-ua)/1e9
    let f16 = 16*frl/1e9
    echo lock_16fref_ghz_$lname = $&f16
    echo lock_ring_ghz_$lname = $&flk
    echo lock_rising_edges_per_ref_$lname = $&edges
    echo lock_e_pp_last4_ps_$lname = $&epp
    let lk = lk + 1
  end
end
quit
.endc
.end
