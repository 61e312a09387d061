* bias_switch_op block deck: operating-point figures that the leaves' comments quote, at one corner.
* Runs (three .op; header.sp from benches/run_block.sh):
*  R  the replica bias loop of ip/replica_bias.sp inside the whole ring (ip/ring_osc.sp with all its
*     leaves), en high, band 32, DAC codes 0, 512 and 1023 (an .op each), pulse low; ibias 20 uA
*     from a bench PMOS mirror (128 fins, l=84n, fed by an ideal 20 uA), as in the ring_osc deck.
*     Prints the replica's node r, the halved r2, the reference vr2, vbp, vbn, the replica's
*     current (Nrt), the two dividers' currents, the OTA's tail current (Ntl, into the pair
*     Np1/Np2), its bias branch (Nb1/Nb2), the two sides of the pair and the gm of one, the OTA's
*     input offset r2 - vr2 and the drops across Nsw1, Nsw2. The ring's stages sit at their
*     balanced operating point (no oscillation in an .op); the replica is a DC loop whose inputs are
*     vbn and vbp only, so its levels are those of the running ring up to the tails' ripple.
*  S  on-resistance of two switches at their own bias, with a 50 uA test current between the switch's
*     inner nodes (their DC path to vss is the block's own resistors, so both inner nodes sit within
*     a few mV of vss, as in the ring): band_bank's MSB switch Ns5 (64 fins, b5 high, the other bits
*     low) and inj_switch's Nsw (48 fins, pulse at vdd). The block's parallel resistors (Ra5 + Rc5,
*     Rp + Rn, through vss) are taken out of the reading. Also the MSB capacitor's reactance at 4 GHz
*     (32 x 3.8 fF x cscale) and the injection coupling capacitor's (200 fF x cscale).
*  The switches' figures (S) come from the last operating point (S does not depend on the code).
* Not run here: transients, noise, mismatch.
* Figures (name = value; currents in uA, resistances in ohm, levels in V).
* Run: bash benches/run_block.sh bias_switch_op CORNER [--temp T]   (a few core-seconds)
.include header.sp
.include ip/ring_cell.sp
.include ip/band_bank.sp
.include ip/tail_dac.sp
.include ip/replica_bias.sp
.include ip/inj_switch.sp
.include ip/ring_osc.sp
.csparam vddv={vdd}
.csparam rsc={rscale}
.csparam csc={cscale}
.param itest=50u
.csparam itv={itest}
Vdd vdd 0 {vdd}
* ---------- R: the ring with its bias, en high, band 32 (b5 high); the DAC bits set in the control block
Vip vip 0 {vdd}
Iref pg 0 20u
Nbp1 pg pg vdd vdd pmos_lvt l=84n nfin=128
Nbp2 ibias pg vdd vdd pmos_lvt l=84n nfin=128
Ven en 0 {vdd}
Vpl pl 0 0
Vb5 b5 0 {vdd}
Vd9 d9 0 0
Vd8 d8 0 0
Vd7 d7 0 0
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
xr p0 n0 p1 n1 p2 n2 p3 n3 pl ibias en b5 0 0 0 0 0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vbn vip 0 ring_osc
* ---------- S: the two switches, each block on its own
Vcm cm 0 {vdd-0.15}
Vsb5 sb5 0 {vdd}
xbk cm cm sb5 0 0 0 0 0 vdd 0 band_bank
Itb xbk.c5 xbk.a5 {itest}
Vpu pu 0 {vdd}
xinj cm cm pu 0 inj_switch
Iti xinj.in xinj.ip {itest}
.control
set noaskquit
* R at DAC codes 0, 512 and 1023 (plain binary on d9..d0), one operating point each
foreach code 0 512 1023
  let c = $code
  let b9 = vddv*(floor(c/512) - 2*floor(c/1024))
  let b8 = vddv*(floor(c/256) - 2*floor(c/512))
  let b7 = vddv*(floor(c/128) - 2*floor(c/256))
  let b6 = vddv*(floor(c/64) - 2*floor(c/128))
  let b5 = vddv*(floor(c/32) - 2*floor(c/64))
  let b4 = vddv*(floor(c/16) - 2*floor(c/32))
  let b3 = vddv*(floor(c/8) - 2*floor(c/16))
  let b2 = vddv*(floor(c/4) - 2*floor(c/8))
  let b1 = vddv*(floor(c/2) - 2*floor(c/4))
  let b0 = vddv*(c - 2*floor(c/2))
  alter vd9 dc = $&b9
  alter vd8 dc = $&b8
  alter vd7 dc = $&b7
  alter vd6 dc = $&b6
  alter vd5 dc = $&b5
  alter vd4 dc = $&b4
  alter vd3 dc = $&b3
  alter vd2 dc = $&b2
  alter vd1 dc = $&b1
  alter vd0 dc = $&b0
  op
  let dcheck = v(d9)*512 + v(d8)*256 + v(d7)*128 + v(d6)*64 + v(d5)*32 + v(d4)*16 + v(d3)*8 + v(d2)*4 + v(d1)*2 + v(d0)
  let code_set = dcheck/vddv
  let r = v(xr.xrep.r)
  let r2 = v(xr.xrep.r2)
  let vr2 = v(xr.xrep.vr2)
  let r_rel = r/vddv
  echo "code $code: dac_code_set = $&code_set"
  echo "code $code: replica: r_v = $&r  r2_v = $&r2  vr2_v = $&vr2  r_over_vdd = $&r_rel"
  let ota_offset_mv = 1000*(r2 - vr2)
  let vbp = v(xr.vbp)
  let vbn_v = v(vbn)
  echo "code $code: replica: vbp_v = $&vbp  vbn_v = $&vbn_v  ota_input_offset_mV = $&ota_offset_mv"
  let irep = 1e6*@n.xr.xrep.nrt[ids]
  let idiv_r = 1e6*(v(xr.xrep.r) - v(xr.xrep.s1))/(400e3*rsc)
  let idiv_t = 1e6*(vddv - v(xr.xrep.s2))/(400e3*rsc)
  echo "code $code: replica: replica_current_uA = $&irep  divider_r_uA = $&idiv_r  divider_vr2_uA = $&idiv_t"
  let ds1 = 1000*v(xr.xrep.s1)
  let ds2 = 1000*v(xr.xrep.s2)
  echo "code $code: replica: switch_drop_nsw1_mV = $&ds1  switch_drop_nsw2_mV = $&ds2"
  let itail = 1e6*abs(@n.xr.xrep.ntl[ids])
  let ibias_br = 1e6*abs(@n.xr.xrep.nb1[ids])
  let ip1 = 1e6*abs(@n.xr.xrep.np1[ids])
  let ip2 = 1e6*abs(@n.xr.xrep.np2[ids])
  let gm1 = 1e3*@n.xr.xrep.np1[gm]
  let iota = itail + ibias_br
  echo "code $code: ota: tail_uA = $&itail  bias_branch_uA = $&ibias_br  in_all_uA = $&iota  np1_uA = $&ip1  np2_uA = $&ip2  np1_gm_mS = $&gm1"
end
* S: G = I/V of the switch and the block's resistors through vss in parallel; the resistors taken out
let vb = v(xbk.a5) - v(xbk.c5)
let ron_b = 1/(itv/vb - 1/(2e6*rsc))
let xc_b = 1/(2*pi*4e9*32*3.8e-15*csc)
let ratio_b = 100*(ron_b/2)/xc_b
echo "band_bank: msb_ron_ohm = $&ron_b  msb_xc_4ghz_ohm = $&xc_b  half_ron_over_xc_pct = $&ratio_b"
let a5 = 1000*v(xbk.a5)
let c5 = 1000*v(xbk.c5)
echo "band_bank: inner nodes a5_mV = $&a5  c5_mV = $&c5"
let vi = v(xinj.ip) - v(xinj.in)
let ron_i = 1/(itv/vi - 1/(10e3*rsc))
let xc_i = 1/(2*pi*4e9*200e-15*csc)
echo "inj_switch: nsw_ron_ohm = $&ron_i  cc_xc_4ghz_ohm = $&xc_i"
let vip = 1000*v(xinj.ip)
let vin = 1000*v(xinj.in)
echo "inj_switch: inner nodes ip_mV = $&vip  in_mV = $&vin"
echo "bias_switch_op_done = 1"
.endc
.end
