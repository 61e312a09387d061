* bbpd block deck: the StrongARM bang-bang phase detector (ip/bbpd.sp) at one corner.
* Runs (one corner, header.sp from benches/run_block.sh; trap, max step 1 ps):
*  D  input capacitance per side, ac at 1 GHz, clk held low (dummy) and clk held high.
*  A  systematic input offset: bisection (10 steps over +-0.2 mV) on a DC differential input, with
*     q preset to 0 and to 1 by a first clk edge (so hysteresis shows as two thresholds).
*  A2 decisions and clk-to-q (clk 50 % rise to q 50 %) at +-0.01, +-1 and +-100 mV, q preset to the
*     opposite value, read 1 ns after the edge; kickback at the pins (active cell minus dummy).
*  B  sampling instant: a differential ramp (+-0.3 V in 100 ps, 6 mV/ps) crossing zero t0 from the
*     clk edge; bisection (10 steps over +-30 ps) for the flip; the offset is the zero crossing at
*     the pins (read on the dummy, whose pins carry no kick) minus clk's 50 % rise, so > 0 means the
*     decision reflects the input that many ps after the clk edge. Rising and falling ramps.
*  C  transistor stand-in of a ring stage at 16.5 x fref (successive decisions alternate), one copy
*     loaded by an active cell and one by a dummy: kickback (their difference, differential and
*     common mode), power at fref, dummy leakage, clk input charge per edge, decisions at a pin
*     crossing 3 ps before the edge.
* Drive: parts A, B, D: ideal sources through 3 kohm ideal resistors per side (cm = vdd - 0.15 V);
*  part C: the stand-in (source-coupled NMOS pair, PMOS triode loads at a fixed gate bias, NMOS
*  tail at a fixed bias, gates driven by 20 ps sources), about 3.4 kohm loads, 8 fF per side for the
*  rest of the node. The project's ring_cell is far stiffer than this (see ip/ring_cell.sp), so
*  the stand-in bounds the kick from the weak side.
* clk: PWL/pulse sources with 18 ps edges through a kit INVx2_ASAP7_75t_L; q loaded by a kit
*  BUFx2_ASAP7_75t_L. Kit cells from kitcells.sp in the run folder (benches/kitcells.py:
*  INVx2_ASAP7_75t_L, BUFx2_ASAP7_75t_L).
* Not run here: mismatch, noise (devices are silent in transient), supply steps, the real ring.
* Figures: name = value lines (an empty value means that measurement failed).
.include header.sp
.include kitcells.sp
.include ip/bbpd.sp
.param part=1 tper={1/fref} cm={vdd-0.15} ckop=0 tph=0 fring={16.5*fref}
* parts A/B drive: vd(t) = vpre until 0.8 ns, va from 0.82 ns to tr0, then a ramp to vb at tr1
.param vpre=-50m va=1m vb=1m tr0=0.9n tr1=0.92n
.csparam tper={1/fref}
.csparam tring={1/(16.5*fref)}
.csparam vdd={vdd}

Vdrv vdrv 0 {vdd}
.if (part == 1)
* ---------- parts A/B: ideal sources through 3 kohm; one active cell, one dummy (clk low) ----------
Vdda vdda 0 {vdd}
* clk: a first edge at 0.1 ns presets q, the test edge is at 1.1 ns; ckop=1 holds clk high (for .op/.ac)
Vcka cka 0 pwl(0 {vdd*(1-ckop)} 0.1n {vdd*(1-ckop)} 0.118n 0 0.6n 0 0.618n {vdd*(1-ckop)} 1.1n {vdd*(1-ckop)} 1.118n 0)
Xdra 0 vdrv cka clka INVx2_ASAP7_75t_L
Cwcka clka 0 {cwire*cscale}
Vpa spa 0 pwl(0 {cm+vpre/2} 0.8n {cm+vpre/2} 0.82n {cm+va/2} {tr0} {cm+va/2} {tr1} {cm+vb/2}) ac 1
Vna sna 0 pwl(0 {cm-vpre/2} 0.8n {cm-vpre/2} 0.82n {cm-va/2} {tr0} {cm-va/2} {tr1} {cm-vb/2})
Rpa spa inpax {3k}
Vsa inpax inpa 0
Rna sna inna {3k}
Xa clka inpa inna qa vdda 0 bbpd
Xla 0 vdrv qa ya BUFx2_ASAP7_75t_L
Cwya ya 0 {cwire*cscale}
Rpd spa inpdx {3k}
Vsd inpdx inpd 0
Rnd sna innd {3k}
Vddd vddd 0 {vdd}
Xd 0 inpd innd qd vddd 0 bbpd
Xld 0 vdrv qd yd BUFx2_ASAP7_75t_L
Cwyd yd 0 {cwire*cscale}

* initial guesses for the operating point (the latches are bistable): clk low: reset state, q = 0;
* clk held high (ckop=1, inn > inp): decided to q = 0
.nodeset v(xa.xp)={vdd} v(xa.xn)={vdd*(1-ckop)} v(xa.p)={vdd*(1-ckop)} v(xa.n)={vdd*(1-ckop)} v(xa.sp)=0 v(xa.sn)={vdd*ckop} v(xa.q)=0 v(xa.qb)={vdd}
.nodeset v(xd.xp)={vdd} v(xd.xn)={vdd} v(xd.p)={vdd} v(xd.n)={vdd} v(xd.sp)=0 v(xd.sn)=0 v(xd.q)=0 v(xd.qb)={vdd}
.else
* ---------- part C: transistor stand-in of a ring stage, at 16.5 x fref so that decisions alternate ----------
* source-coupled NMOS pair (4 fins), triode PMOS loads (3 fins, gate at 0 V: about 3.4 kohm),
* NMOS tail (8 fins, l=42n, gate 0.46 V: about 80 uA), driven by sharp (20 ps) sources between
* vdd-0.35 V and vdd; Cr (8 fF per side) stands for the rest of a ring node's load.
* Two copies: one loaded by an active cell, one by a dummy (clk low).
Vbn vbn 0 0.46
Vrp rp 0 pulse({vdd-0.35} {vdd} {tph} 20p 20p {0.5/fring-20p} {1/fring})
Vrn rn 0 pulse({vdd} {vdd-0.35} {tph} 20p 20p {0.5/fring-20p} {1/fring})
NRL1 rop 0 vdd vdd pmos_lvt l=21n nfin=3
NRL2 ron 0 vdd vdd pmos_lvt l=21n nfin=3
NR1 ron rp rt 0 nmos_lvt l=21n nfin=4
NR2 rop rn rt 0 nmos_lvt l=21n nfin=4
NRT rt vbn 0 0 nmos_lvt l=42n nfin=8
Cr1 rop 0 {8f*cscale}
Cr2 ron 0 {8f*cscale}
NDL1 dop 0 vdd vdd pmos_lvt l=21n nfin=3
NDL2 don 0 vdd vdd pmos_lvt l=21n nfin=3
ND1 don rp dt 0 nmos_lvt l=21n nfin=4
ND2 dop rn dt 0 nmos_lvt l=21n nfin=4
NDT dt vbn 0 0 nmos_lvt l=42n nfin=8
Cd1 dop 0 {8f*cscale}
Cd2 don 0 {8f*cscale}
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddc2 vddc2 0 {vdd}
Vckc ckc 0 pulse({vdd} 0 0.5n 18p 18p {tper/2-18p} {tper})
Xdrc 0 vdrv ckc clkcx INVx2_ASAP7_75t_L
Vmck clkcx clkc 0
Cwckc clkcx 0 {cwire*cscale}
Xc clkc rop ron qc vddc 0 bbpd
Xlc 0 vdrv qc yc BUFx2_ASAP7_75t_L
Cwyc yc 0 {cwire*cscale}
Xc2 0 dop don qc2 vddc2 0 bbpd
Xlc2 0 vdrv qc2 yc2 BUFx2_ASAP7_75t_L
Cwyc2 yc2 0 {cwire*cscale}

* initial guesses for the operating point: both cells in their reset state, q = 0
.nodeset v(xc.xp)={vdd} v(xc.xn)={vdd} v(xc.p)={vdd} v(xc.n)={vdd} v(xc.sp)=0 v(xc.sn)=0 v(xc.q)=0 v(xc.qb)={vdd}
.nodeset v(xc2.xp)={vdd} v(xc2.xn)={vdd} v(xc2.p)={vdd} v(xc2.n)={vdd} v(xc2.sp)=0 v(xc2.sn)=0 v(xc2.q)=0 v(xc2.qb)={vdd}
.endif
.tran 1p 2.1n
.control
set wr_singlescale
let tedge=1.1n
let tend=2.09n
let pi=3.14159265
* ---- D: input capacitance per side (ac at 1 GHz): clk held low (dummy, and active cell between decisions), clk held high ----
op
let vhalf=v(vdda)/2
set vhalf = "$&vhalf"
let vh=v(vdda)
set vh = "$&vh"
ac lin 1 1e9 1e9
let cin_low=imag(i(vsd))/(2*pi*1e9*real(v(inpd)))
let cin_lowa=imag(i(vsa))/(2*pi*1e9*real(v(inpa)))
let c1=cin_low*1e15
let c2=cin_lowa*1e15
echo "cin_clk_low_fF = $&c1 (dummy) $&c2 (active cell between decisions)"
alterparam ckop=1
reset
op
ac lin 1 1e9 1e9
let cin_high=imag(i(vsa))/(2*pi*1e9*real(v(inpa)))
let c3=cin_high*1e15
echo "cin_clk_high_fF = $&c3"
alterparam ckop=0
echo "bbpd deck: corner figures"
* (ngspice: vectors made by let vanish at each reset, so the bisection state is kept in set variables)
* ---- A: systematic offset by bisection on a DC input; q preset to 0 (threshold up) and to 1 (down) ----
foreach pre -50m 50m
  set lo = -0.2m
  set hi = 0.2m
  repeat 10
    let mid=($lo + $hi)/2
    set mid = "$&mid"
    alterparam vpre=$pre
    alterparam va=$mid
    alterparam vb=$mid
    reset
    run
    meas tran qe find v(qa) at=2.09n
    if qe > $vhalf
      set hi = "$mid"
    else
      set lo = "$mid"
    end
  end
  let thr=1e6*($lo + $hi)/2
  echo "offset_threshold_uV_preset$pre = $&thr"
end
* ---- A2: decisions and clk-to-q at +-0.1, +-1 and +-100 mV (q preset opposite), kickback at the pins ----
foreach dv 0.01m 1m 100m
  foreach sg 1 -1
    let dd=$dv*$sg
    set dd = "$&dd"
    let pp=-50m*$sg
    set pp = "$&pp"
    alterparam vpre=$pp
    alterparam va=$dd
    alterparam vb=$dd
    reset
    run
    meas tran qe find v(qa) at=2.09n
    meas tran tck when v(clka)=$vhalf rise=2
    meas tran tq when v(qa)=$vhalf cross=last
    let dly=(tq-tck)*1e12
    let dcm=((v(inpa)+v(inna))-(v(inpd)+v(innd)))/2*1000
    let ddf=((v(inpa)-v(inna))-(v(inpd)-v(innd)))*1000
    meas tran kcm_max max dcm from=1.05n to=2.09n
    meas tran kcm_min min dcm from=1.05n to=2.09n
    meas tran kdf_max max ddf from=1.05n to=2.09n
    meas tran kdf_min min ddf from=1.05n to=2.09n
    let qn=qe/$vh
    echo "dv_$dv sign $sg: q_over_vdd = $&qn, clk_to_q_ps = $&dly, kick3k_cm_mV = [$&kcm_min, $&kcm_max], kick3k_diff_mV = [$&kdf_min, $&kdf_max]"
  end
end
* ---- B: sampling instant, differential ramp (+-0.3 V over 100 ps, 6 mV/ps) crossing at t0 from the clk edge ----
foreach dir 1 -1
  set lo = -30p
  set hi = 30p
  let a0=-0.3*$dir
  set a0 = "$&a0"
  let a1=0.3*$dir
  set a1 = "$&a1"
  repeat 10
    let mid=($lo + $hi)/2
    set mid = "$&mid"
    let r0=1.1n+mid-50p
    set r0 = "$&r0"
    let r1=1.1n+mid+50p
    set r1 = "$&r1"
    alterparam vpre=$a0
    alterparam va=$a0
    alterparam vb=$a1
    alterparam tr0=$r0
    alterparam tr1=$r1
    reset
    run
    meas tran qe find v(qa) at=2.09n
    let sgq=(qe-$vhalf)*$dir
    if sgq > 0
      set lo = "$mid"
    else
      set hi = "$mid"
    end
  end
  meas tran tck when v(clka)=$vhalf rise=2
  let vdiff=v(inpd)-v(innd)
  meas tran tx when vdiff=0 cross=1 from=0.85n
  let ts=(tx-tck)*1e12
  let t0s=1e12*($lo + $hi)/2
  echo "sampling_offset_ps_ramp$dir = $&ts (t0 at the source $&t0s ps)"
end
alterparam vpre=-50m
alterparam va=1m
alterparam vb=1m
alterparam tr0=0.9n
alterparam tr1=0.92n
* ---- C: ring stand-in; run 1 finds the pin crossing nearest the edge, run 2 puts it 3 ps before the edge ----
alterparam part=2
alterparam tph=0
reset
let tstop=0.5n+2*tper+0.2n
set tstop = "$&tstop"
tran 1p $tstop
let rdiff=v(dop)-v(don)
meas tran tck when v(clkc)=$vhalf rise=1
let tfr=tck-tring
meas tran tx when rdiff=0 rise=1 from=$&tfr
let sh=tck-tx-3p
set sh = "$&sh"
alterparam tph=$sh
reset
tran 1p $tstop
let rdiff=v(dop)-v(don)
meas tran tck1 when v(clkc)=$vhalf rise=1
meas tran tck2 when v(clkc)=$vhalf rise=2
meas tran tck3 when v(clkc)=$vhalf rise=3
let tfr=tck1-tring
meas tran tx1 when rdiff=0 rise=1 from=$&tfr
let t1a=tck1+1n
let t2a=tck2+1n
let w0=tck1-1n
let w1=tck1-50p
let w2=tck3-50p
let w3=tck1-40p
let w4=tck1+60p
let w5=tck1+tper/2-40p
let w6=tck1+tper/2+60p
let tsx=(tx1-tck1)*1e12
meas tran tq1 when v(qc)=$vhalf cross=1 from=$&tck1
meas tran tq2 when v(qc)=$vhalf cross=1 from=$&tck2
meas tran q1 find v(qc) at=$&t1a
meas tran q2 find v(qc) at=$&t2a
let d1=(tq1-tck1)*1e12
let d2=(tq2-tck2)*1e12
echo "ring_crossing_to_clk_ps = $&tsx"
echo "ring_decisions_q_V = $&q1 (expect 1) $&q2 (expect 0)"
echo "ring_clk_to_q_ps = $&d1 $&d2"
meas tran rmax max v(dop) from=$&tck1 to=$&tck3
meas tran rmin min v(dop) from=$&tck1 to=$&tck3
let swing=rmax-rmin
let rcm=(rmax+rmin)/2
echo "ring_swing_V = $&swing"
echo "ring_mid_level_V = $&rcm"
let kdf=((v(rop)-v(ron))-(v(dop)-v(don)))*1000
let kcm=((v(rop)+v(ron))-(v(dop)+v(don)))/2*1000
meas tran kdf_max max kdf from=$&tck1 to=$&tck3
meas tran kdf_min min kdf from=$&tck1 to=$&tck3
meas tran kcm_max max kcm from=$&tck1 to=$&tck3
meas tran kcm_min min kcm from=$&tck1 to=$&tck3
echo "kick_ring_diff_mV = [$&kdf_min, $&kdf_max]"
echo "kick_ring_cm_mV = [$&kcm_min, $&kcm_max]"
let w7=tck1-20p
let w8=tck1+100p
meas tran kdf_dmax max kdf from=$&w7 to=$&w8
meas tran kdf_dmin min kdf from=$&w7 to=$&w8
meas tran kcm_dmax max kcm from=$&w7 to=$&w8
meas tran kcm_dmin min kcm from=$&w7 to=$&w8
echo "kick_ring_at_decision_diff_mV = [$&kdf_dmin, $&kdf_dmax]"
echo "kick_ring_at_decision_cm_mV = [$&kcm_dmin, $&kcm_dmax]"
meas tran kdf_pre max kdf from=$&w0 to=$&w1
meas tran kdf_prem min kdf from=$&w0 to=$&w1
echo "clk_low_active_minus_dummy_diff_mV = [$&kdf_prem, $&kdf_pre]"
meas tran ia avg i(vddc) from=$&w1 to=$&w2
meas tran id avg i(vddc2) from=$&w1 to=$&w2
let pw=-ia*$vh*1e6
let pd=-id*$vh*1e9
echo "power_uW = $&pw"
echo "dummy_power_nW = $&pd"
meas tran qck_r integ i(vmck) from=$&w3 to=$&w4
meas tran qck_f integ i(vmck) from=$&w5 to=$&w6
let ckr=qck_r/$vh*1e15
let ckf=-qck_f/$vh*1e15
echo "clk_cin_fF = $&ckr (rise) $&ckf (fall)"
echo "bbpd deck: done"
.endc
.end
