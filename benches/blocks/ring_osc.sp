* ring_osc block deck: free-running range, DAC step, swing, power, vbp settling after en, and (at tt)
* injection: lock to 16 x fref, beta, and lock range.
* Runs (one corner; header.sp from benches/run_block.sh):
*   ip/ring_osc.sp with all its leaves. ibias: 20 uA from a bench PMOS mirror (128 fins, l=84n, fed
*   by an ideal 20 uA reference), i.e. a real source with a compliance ending at vdd. Band and DAC
*   bits are static CMOS levels (DC sources at vss or vdd, what a logic output holds). en comes
*   from a source with an 18 ps edge through a transistor stand-in for a kit inverter (INVx2: NMOS
*   and PMOS nfin 6; the kit's own cells use M devices, which the OSDI models refuse). Each stage
*   output carries 1.5 fF per side of placeholder load (ideal C, bench only) for the outside taps.
*   1. Free running (pulse held low): bands 0, 1, 62, 63 at codes 0 and 1023, and band BQ (the band
*      holding 16 x fref at tt) at codes 0, 496, 512, 528, 1023; start from .ic, trap, 1 ps max step,
*      4.5 ns a run, frequency over 4 cycles after 2 ns. At BQ code 512: output levels, common
*      mode, supply current; then without the placeholder load, and with wmult = 2.
*   2. en rise at 1 ns from off (band BQ, code 1023, the last setting of part 1), 100 ns: vbp settling to within 2 mV of its end.
*   3. Injection (tt only, fref = 250 MHz): ref from a source with 18 ps edges through the INVx2
*      stand-in into the real pulse_gen (ip/pulse_gen.sp), its pulse on stage 0's switch, clk_bb
*      loaded by two StrongARM clock inputs' worth of gates. Code CQ puts the free-running ring at
*      about 4 GHz. Beta: the ring's zero crossing (either direction) two ring periods before each
*      pulse centre, extrapolated to the centre, is its timing error e_k; a free-running run gives
*      e at pulses 1 and 2 without injection (the drift); with injection beta = 1 - (e1 - drift)/e0,
*      for two starting errors. Lock: 24 reference cycles from a -30 ps start; the error over the
*      last 4 and the ring frequency over the last 16 ns. Lock range: the same at codes that put the
*      free-running frequency about 2 and 4 % below and above (bands BQ-2, BQ+2 and codes).
* Not run here: mismatch, supply steps, noise (silent devices: no random jitter from this deck),
*   the real taps (d2s_buf, div2, bbpd) on the outputs.
* Figures (name = value): see the echo lines (f_* in GHz, kdac_mhz, levels in V, power_mw,
*   vbp_settle_ns, beta_*, inj_*).
.include header.sp
.include ip/ring_cell.sp
.include ip/band_bank.sp
.include ip/tail_dac.sp
.include ip/replica_bias.sp
.include ip/inj_switch.sp
.include ip/ring_osc.sp
.include ip/pulse_gen.sp
.param bb5=0 bb4=0 bb3=0 bb2=0 bb1=0 bb0=0 dcode=0 wm=1 cph=1.5f e0v=0 refon=0 tdref=1n
.csparam fr={fref}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
* the IP's own supply (ring, bands, DAC, replica), for its power
Vip vip 0 {vdd}
Iref pg 0 20u
Nbp1 pg pg vdd vdd pmos_lvt l=84n nfin=128
Nbp2 ibias pg vdd vdd pmos_lvt l=84n nfin=128
* en: source (e0v = 1: en starts low and rises at 1 ns) into the INVx2 stand-in
Vens ens 0 pwl(0 {e0v*vdd} 1n {e0v*vdd} 1.018n 0)
Nenn en ens 0 0 nmos_lvt l=21n nfin=6
Nenp en ens vdd vdd pmos_lvt l=21n nfin=6
Cw_en en 0 {cwire*cscale}
* band bits
Vb5 b5 0 {bb5*vdd}
Vb4 b4 0 {bb4*vdd}
Vb3 b3 0 {bb3*vdd}
Vb2 b2 0 {bb2*vdd}
Vb1 b1 0 {bb1*vdd}
Vb0 b0 0 {bb0*vdd}
* DAC bits from dcode (plain binary)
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
* reference (refon = 0: held low) through the INVx2 stand-in into pulse_gen
Vrs rs 0 pulse({vdd} {vdd*(1-refon)} {tdref} 18p 18p {0.5/fref-18p} {1/fref})
Nrfn ref rs 0 0 nmos_lvt l=21n nfin=6
Nrfp ref rs vdd vdd pmos_lvt l=21n nfin=6
Cw_ref ref 0 {cwire*cscale}
* clk_bb timing trim at its mid code 16 (nominal): tr4 high, tr3..tr0 low (static CMOS levels)
Vtr4 tr4 0 {vdd}
Vtr3 tr3 0 0
Vtr2 tr2 0 0
Vtr1 tr1 0 0
Vtr0 tr0 0 0
xpg ref tr4 tr3 tr2 tr1 tr0 pulse clk_bb vdd 0 pulse_gen
* clk_bb load: two StrongARM clock inputs (NMOS nfin 4 tail, two PMOS nfin 2 precharge each)
Ntl1 t1 clk_bb 0 0 nmos_lvt l=21n nfin=4
Npc1a o1a clk_bb vdd vdd pmos_lvt l=21n nfin=2
Npc1b o1b clk_bb vdd vdd pmos_lvt l=21n nfin=2
Ntl2 t2 clk_bb 0 0 nmos_lvt l=21n nfin=4
Npc2a o2a clk_bb vdd vdd pmos_lvt l=21n nfin=2
Npc2b o2b clk_bb vdd vdd pmos_lvt l=21n nfin=2
Ct1 t1 0 {0.3f*cscale}
Ct2 t2 0 {0.3f*cscale}
Co1a o1a 0 {0.3f*cscale}
Co1b o1b 0 {0.3f*cscale}
Co2a o2a 0 {0.3f*cscale}
Co2b o2b 0 {0.3f*cscale}
xr p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vbn vip 0 ring_osc wmult={wm}
* placeholder for the outside taps: 1.5 fF per side (ideal C, bench only)
Cl0p p0 0 {cph}
Cl0n n0 0 {cph}
Cl1p p1 0 {cph}
Cl1n n1 0 {cph}
Cl2p p2 0 {cph}
Cl2n n2 0 {cph}
Cl3p p3 0 {cph}
Cl3n n3 0 {cph}
.ic v(p0)=0.69 v(n0)=0.45 v(p2)=0.45 v(n2)=0.69
.control
set noaskquit
* band holding 16 x fref at tt, and the code putting it at about 4 GHz (bench ring, tt 25 C, schematic:
* band 26, code 453; that bench loads each stage with the taps' input networks, this deck with 1.5 fF)
let bq = 26
let cq = 453
* vectors that must outlive the runs live in the const plot (created before the first run)
let f120 = 0
let f136 = 0
let f128 = 0
let t0 = 0
let tref = 0
let k = 0
let lk = 0
let lock_b = vector(5)
let lock_c = vector(5)
let lock_b[0] = bq
let lock_c[0] = cq
let lock_b[1] = bq + 1
let lock_c[1] = cq
let lock_b[2] = bq - 1
let lock_c[2] = cq
let lock_b[3] = bq + 2
let lock_c[3] = cq
let lock_b[4] = bq - 2
let lock_c[4] = cq
let istt = (fr > 2.4e8) * (fr < 2.6e8)
* ---------------- 1. free running
let nb = 0
let runs_b = vector(13)
let runs_c = vector(13)
let runs_b[0] = 0
let runs_c[0] = 0
let runs_b[1] = 0
let runs_c[1] = 1023
let runs_b[2] = 1
let runs_c[2] = 0
let runs_b[3] = 1
let runs_c[3] = 1023
let runs_b[4] = 62
let runs_c[4] = 0
let runs_b[5] = 62
let runs_c[5] = 1023
let runs_b[6] = 63
let runs_c[6] = 0
let runs_b[7] = 63
let runs_c[7] = 1023
let runs_b[8] = 0
let runs_c[8] = 0
let runs_b[9] = 0
let runs_c[9] = 496
let runs_b[10] = 0
let runs_c[10] = 512
let runs_b[11] = 0
let runs_c[11] = 528
let runs_b[12] = 0
let runs_c[12] = 1023
let runs_b[8] = bq
let runs_b[9] = bq
let runs_b[10] = bq
let runs_b[11] = bq
let runs_b[12] = bq
let i = 0
while i < 13
  let band = runs_b[i]
  let code = runs_c[i]
  let r = band
  let q5 = 0
  if r >= 32
    let q5 = 1
    let r = r - 32
  end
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
  alterparam bb5 = $&q5
  alterparam bb4 = $&q4
  alterparam bb3 = $&q3
  alterparam bb2 = $&q2
  alterparam bb1 = $&q1
  alterparam bb0 = $&q0
  alterparam dcode = $&code
  reset
  tran 1p 4.5n
  meas tran ta when v(p0)=v(n0) rise=1 td=2n
  meas tran tb when v(p0)=v(n0) rise=5 td=2n
  let fg = 4/(tb-ta)/1e9
  set nmc = _c$&code
  if i < 8
    set nm = f_b$&band$nmc
  else
    set nm = f_bq$nmc
  end
  echo $nm = $&fg
  if i eq 9
    let f120 = fg
  end
  if i eq 11
    let f136 = fg
  end
  if i eq 10
    let f128 = fg
    meas tran vhi max v(p0) from=2.5n to=4.5n
    meas tran vlo min v(p0) from=2.5n to=4.5n
    meas tran vcm avg v(p0) from=ta to=tb
    meas tran idd avg i(Vip) from=ta to=tb
    meas tran vbpv avg v(xr.vbp) from=ta to=tb
    meas tran vbnv avg v(vbn) from=ta to=tb
    let swing = vhi - vlo
    let power_mw = -idd*vddv*1e3
    echo out_high_v = $&vhi
    echo out_low_v = $&vlo
    echo swing_v = $&swing
    echo out_cm_v = $&vcm
    echo vbp_v = $&vbpv
    echo vbn_v = $&vbnv
    echo power_mw = $&power_mw
  end
  let i = i + 1
end
let kdac_mhz = (f136 - f120)/32*1e3
echo kdac_mhz = $&kdac_mhz
* placeholder load off, then wire loads doubled (band BQ, code 512)
alterparam dcode = 512
alterparam cph = 1e-21
reset
tran 1p 4.5n
meas tran ta when v(p0)=v(n0) rise=1 td=2n
meas tran tb when v(p0)=v(n0) rise=5 td=2n
let fg = 4/(tb-ta)/1e9
echo f_bq_c128_noload = $&fg
let dfl = (f128/fg - 1)*100
echo placeholder_shift_pct = $&dfl
alterparam cph = 1.5f
alterparam wm = 2
reset
tran 1p 4.5n
meas tran ta when v(p0)=v(n0) rise=1 td=2n
meas tran tb when v(p0)=v(n0) rise=5 td=2n
let fg = 4/(tb-ta)/1e9
echo f_bq_c128_wmult2 = $&fg
let dfw = (fg/f128 - 1)*100
echo wmult2_shift_pct = $&dfw
alterparam wm = 1
* ---------------- 2. en rise
alterparam e0v = 1
reset
tran 1p 100n
meas tran vbpend avg v(xr.vbp) from=95n to=100n
let vb_hi = vbpend + 2m
let vb_lo = vbpend - 2m
meas tran tset1 when v(xr.vbp)=vb_lo cross=last
meas tran tset2 when v(xr.vbp)=vb_hi cross=last
let tset = tset1
if tset2 > tset1
  let tset = tset2
end
let vbp_settle_ns = (tset - 1n)*1e9
echo vbp_final_v = $&vbpend
echo vbp_settle_ns = $&vbp_settle_ns
meas tran iddoff avg i(Vip) from=0.2n to=0.9n
let off_ua = -iddoff*1e6
echo supply_off_ua = $&off_ua
meas tran vbnend avg v(vbn) from=95n to=100n
let vn_lo = vbnend - 2m
meas tran tsn when v(vbn)=vn_lo cross=1
let vbn_settle_ns = (tsn - 1n)*1e9
echo vbn_settle_ns = $&vbn_settle_ns
alterparam e0v = 0
* ---------------- 3. injection (tt only)
if istt > 0.5
* free-running reference run at BQ/CQ (no injection): crossings for e without injection
  let band = bq
  let r = band
  let q5 = 0
  if r >= 32
    let q5 = 1
    let r = r - 32
  end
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
  alterparam bb5 = $&q5
  alterparam bb4 = $&q4
  alterparam bb3 = $&q3
  alterparam bb2 = $&q2
  alterparam bb1 = $&q1
  alterparam bb0 = $&q0
  alterparam dcode = $&cq
  alterparam refon = 0
  reset
  tran 1p 16n
  meas tran ra when v(p0)=v(n0) rise=1 td=3n
  meas tran rb when v(p0)=v(n0) rise=9 td=3n
  let t0 = (rb-ra)/8
  let ffree = 1/t0/1e9
  echo inj_free_ghz = $&ffree
  set t0s = "$&t0"
  let tref = 1/fr
  set trefs = "$&tref"
* beta: injection runs, first reference edge at 4 ns + k*50 ps
  alterparam refon = 1
  let k = 0
  while k < 5
    let td = 4n + k*50p
    alterparam tdref = $&td
    reset
    tran 1p 14n
    let h = vddv/2
    meas tran pr1 when v(pulse)=h rise=1
    meas tran pf1 when v(pulse)=h fall=1
    meas tran pr2 when v(pulse)=h rise=2
    meas tran pf2 when v(pulse)=h fall=2
    let tp1 = (pr1+pf1)/2
    let tp2 = (pr2+pf2)/2
    let w1 = (pf1-pr1)*1e12
    let w1a = tp1 - 2.25*t0
    let w2a = tp2 - 2.25*t0
    meas tran x1 when v(p0)=v(n0) cross=1 td=$&w1a
    meas tran x2 when v(p0)=v(n0) cross=1 td=$&w2a
    let e1b = (x2 + 2*t0 - tp2)*1e12
    set tp1s = "$&w1a"
    set tp2s = "$&w2a"
    let tp1k = tp1
    let tp2k = tp2
    set tp1c = "$&tp1k"
    set tp2c = "$&tp2k"
    set e1bs = "$&e1b"
    set ws = "$&w1"
* the same instants in the free-running run (plot tran of the run above: recomputed here)
    alterparam refon = 0
    reset
    tran 1p 13n
    meas tran y1 when v(p0)=v(n0) cross=1 td=$tp1s
    meas tran y2 when v(p0)=v(n0) cross=1 td=$tp2s
    let e0a = (y1 + 2*t0 - $tp1c)*1e12
    let e1a = (y2 + 2*t0 - $tp2c)*1e12
    let drift = e1a - e0a
    let e1bv = $e1bs
    let beta = 1 - (e1bv - drift)/e0a
    echo inj_k$&k = e0_ps $&e0a e1_ps $&e1bv drift_ps $&drift
    echo beta_k$&k = $&beta
    echo pulse_width_ps = $ws
    alterparam refon = 1
    let k = k + 1
  end
* lock runs: codes around CQ and neighbour bands, 16 reference cycles, error over the last 4
  let lk = 0
  alterparam tdref = 4n
  while lk < 5
    let band = lock_b[lk]
    let r = band
    let q5 = 0
    if r >= 32
      let q5 = 1
      let r = r - 32
    end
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
    alterparam bb5 = $&q5
    alterparam bb4 = $&q4
    alterparam bb3 = $&q3
    alterparam bb2 = $&q2
    alterparam bb1 = $&q1
    alterparam bb0 = $&q0
    let code = lock_c[lk]
    alterparam dcode = $&code
    alterparam refon = 0
    reset
    tran 1p 6n
    meas tran ra when v(p0)=v(n0) rise=1 td=3n
    meas tran rb when v(p0)=v(n0) rise=9 td=3n
    let ffr = 8/(rb-ra)/1e9
    let fer = (ffr/(16*fr/1e9) - 1)*100
    alterparam refon = 1
    reset
    tran 1p 68n
    let h = vddv/2
    meas tran q1s when v(p0)=v(n0) rise=1 td=52n
    meas tran q2s when v(p0)=v(n0) rise=65 td=52n
    let flk = 64/(q2s-q1s)/1e9
    let emax = -1
    let emin = 1
    let m = 13
    while m < 17
      meas tran prm when v(pulse)=h rise=$&m
      meas tran pfm when v(pulse)=h fall=$&m
      let tpm = (prm+pfm)/2
      let wam = tpm - 2.25*t0
      meas tran xm when v(p0)=v(n0) cross=1 td=$&wam
      let em = (xm + 2*t0 - tpm)*1e12
      if em > emax
        let emax = em
      end
      if em < emin
        let emin = em
      end
      let m = m + 1
    end
    let epp = emax - emin
    echo lock_b$&band = free_ghz $&ffr free_err_pct $&fer ring_ghz_last16ns $&flk e_min_ps $&emin e_pp_ps $&epp
    let lk = lk + 1
  end
else
  echo inj_skipped = 1
end
quit
.endc
.end
