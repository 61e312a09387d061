* macro_op: the operating point of the whole analog macro (ilcm_analog) in reset, and its release.
*
* What it runs (at the corner and temperature in header.sp):
* - .op with en low and inj_en low (the ring and its bias off, the dividers in reset; the output
*   buffers d2s_buf have no enable and rest at their trip point), the reference running at fref (at its t = 0 value in the op), band code 32, DAC code
*   512, trim code 16. It prints the supply current and the levels that say the reset state was
*   found (the dividers' outputs, the ring's outputs, the bias nodes), and op_solved = 1 once the
*   op's vectors exist (a failed op aborts the deck, and benches/run_block.sh fails on it).
* - A transient from that operating point (solved again by tran, en low at t = 0): en rises at
*   ten = 1 ns (10 ps edge through a kit buffer, as from the logic), inj_en stays low (free-running
*   ring, as in the band search), 6 ns in all at a maximum step of 2.3 ps. Before the release it
*   prints the dividers' output levels (outp low, outn high in reset) and the supply current; after
*   it, the dividers' output transitions (the ring has not started yet within 5 ns of the release:
*   its bias is still rising, so the dividers must hold still, with no spurious edge), and at 6 ns
*   the ring's bias nodes, stage 0's level and differential swing and the supply current. That the
*   dividers divide once released is the block deck's question (benches/blocks/div2.sp).
* Loads: each clock output drives a kit INVx4 (the forwarded-clock driver's input), div8 and bb a
*   kit BUFx2 each, each dcd flag a kit INVx1; the codes are static levels (DC sources at the rails,
*   as the logic's buffers hold them). ibias comes from a bench PMOS mirror (l = 84 nm, 128 fins)
*   fed by an ideal 20 uA, so the pin sees a source whose compliance ends at vdd.
* What it does not run: injection (inj_en low), the ring's start (tens of ns: its bias settles in
*   about 30 ns at tt, schematic, a scratch 30 ns run of this deck; and a noiseless balanced ring
*   grows from numerical asymmetry only: 4 uV of differential at 30 ns in that run), the logic,
*   mismatch, noise, other codes.
* Solver: rshunt = 1e10 (10 Gohm from every node to ground, at most 74 pA a node): without it the
*   operating point fails at -20 C at tt, ss and ff (docs/notes/macro-op-cold.md).
* Run: bash benches/run_block.sh macro_op CORNER [--temp T]   (about 1 core-minute a run at tt)
.include header.sp
.include kitcells.sp
.include ip/ring_cell.sp
.include ip/band_bank.sp
.include ip/tail_dac.sp
.include ip/replica_bias.sp
.include ip/inj_switch.sp
.include ip/ring_osc.sp
.include ip/pulse_gen.sp
.include ip/bbpd.sp
.include ip/d2s_buf.sp
.include ip/div2.sp
.include ip/dcd.sp
.include ip/ilcm_analog.sp

.param ten=1n
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
* ibias: bench PMOS mirror from an ideal 20 uA reference
Iibr pib 0 20u
Nib1 pib pib vddd vddd pmos_lvt l=84n nfin=128
Nib2 ibias pib vddd vddd pmos_lvt l=84n nfin=128
* the reference: 18 ps edges through two kit inverters
Vref refs 0 pulse(0 {vdd} 0.3n 18p 18p {0.5/fref-18p} {1/fref})
Xr1 0 vddd refs refb INVx2_ASAP7_75t_L
Xr2 0 vddd refb ref INVx2_ASAP7_75t_L
Cw_refb refb 0 {cwire*cscale}
Cw_ref ref 0 {cwire*cscale}
* en: low in the operating point, rising at ten, through a kit buffer, and den with it (the divider
* enable, here tied to en: the dividers leave reset with the ring); inj_en held low
Vens ens 0 pulse(0 {vdd} {ten} 10p 10p 1 2)
Xen 0 vddd ens en BUFx2_ASAP7_75t_L
Cw_en en 0 {cwire*cscale}
Vinj inj_en 0 0
* codes: band 32 (b5 high), DAC 512 (d9 high), trim 16 (tr4 high)
Vb5 b5 0 {vdd}
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vd9 d9 0 {vdd}
Vd8 d8 0 0
Vd7 d7 0 0
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vt4 tr4 0 {vdd}
Vt3 tr3 0 0
Vt2 tr2 0 0
Vt1 tr1 0 0
Vt0 tr0 0 0
xip vdda 0 ref ibias en en inj_en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tr4 tr3 tr2 tr1 tr0
+ clk_i clk_q clk_ib clk_qb div8 bb dcd_hi3 dcd_hi2 dcd_hi1 dcd_hi0 dcd_lo3 dcd_lo2 dcd_lo1 dcd_lo0
+ ilcm_analog wmult=1
* loads
Xl_i 0 vddd clk_i y_i INVx4_ASAP7_75t_L
Xl_q 0 vddd clk_q y_q INVx4_ASAP7_75t_L
Xl_ib 0 vddd clk_ib y_ib INVx4_ASAP7_75t_L
Xl_qb 0 vddd clk_qb y_qb INVx4_ASAP7_75t_L
Xl_div8 0 vddd div8 y_div8 BUFx2_ASAP7_75t_L
Xl_bb 0 vddd bb y_bb BUFx2_ASAP7_75t_L
Xl_h0 0 vddd dcd_hi0 y_h0 INVx1_ASAP7_75t_L
Xl_h1 0 vddd dcd_hi1 y_h1 INVx1_ASAP7_75t_L
Xl_h2 0 vddd dcd_hi2 y_h2 INVx1_ASAP7_75t_L
Xl_h3 0 vddd dcd_hi3 y_h3 INVx1_ASAP7_75t_L
Xl_l0 0 vddd dcd_lo0 y_l0 INVx1_ASAP7_75t_L
Xl_l1 0 vddd dcd_lo1 y_l1 INVx1_ASAP7_75t_L
Xl_l2 0 vddd dcd_lo2 y_l2 INVx1_ASAP7_75t_L
Xl_l3 0 vddd dcd_lo3 y_l3 INVx1_ASAP7_75t_L
.option method=trap klu rshunt=1e10
.save v(vdda) v(ref) v(en) v(div8) i(vdda) v(xip.p0) v(xip.n0) v(xip.dv1p) v(xip.dv1n) v(xip.dv2p) v(xip.dv2n) v(xip.dv3n) v(xip.vbn) v(xip.xring.vbp)

.control
op
let op_solved = (length(v(xip.dv1p)) eq 1)
let iop_ua = -i(vdda)*1e6
echo "op: op_solved = $&op_solved"
echo "op: supply_current_en_low_ua = $&iop_ua"
let v_dv1p = v(xip.dv1p)
let v_dv1n = v(xip.dv1n)
let v_dv2p = v(xip.dv2p)
let v_dv2n = v(xip.dv2n)
let v_div8 = v(div8)
let v_dv3n = v(xip.dv3n)
let v_p0 = v(xip.p0)
let v_n0 = v(xip.n0)
let v_vbn = v(xip.vbn)
let v_vbp = v(xip.xring.vbp)
echo "op: div2_outp_v = $&v_dv1p  div2_outn_v = $&v_dv1n  div4_outp_v = $&v_dv2p  div4_outn_v = $&v_dv2n  div8_v = $&v_div8  div8_outn_v = $&v_dv3n"
echo "op: ring_p0_v = $&v_p0  ring_n0_v = $&v_n0  vbn_v = $&v_vbn  vbp_v = $&v_vbp"
destroy all
tran 2.3p 6n
meas tran irst avg i(vdda) from=0.5n to=0.95n
let irst_ua = -irst*1e6
meas tran r1p max v(xip.dv1p) from=0.5n to=0.95n
meas tran r1n min v(xip.dv1n) from=0.5n to=0.95n
meas tran r8p max v(div8) from=0.5n to=0.95n
echo "reset: supply_current_ua = $&irst_ua  div2_outp_max_v = $&r1p  div2_outn_min_v = $&r1n  div8_max_v = $&r8p"
* after the release: the ring's bias and swing, and every transition of the dividers' outputs
let vh = mean(v(vdda))/2
let n = length(time)
let wi = (time[1,n-1] ge 1e-9)
let s = v(xip.dv1p) gt vh
let e = abs(s[1,n-1] - s[0,n-2]) * wi
let n1 = mean(e)*length(e)
let s = v(xip.dv2p) gt vh
let e = abs(s[1,n-1] - s[0,n-2]) * wi
let n2 = mean(e)*length(e)
let s = v(div8) gt vh
let e = abs(s[1,n-1] - s[0,n-2]) * wi
let n3 = mean(e)*length(e)
let vd = v(xip.p0) - v(xip.n0)
meas tran vdmax max vd from=5n to=6n
meas tran vdmin min vd from=5n to=6n
let ring_diff_pp_v = vdmax - vdmin
meas tran vbn6 find v(xip.vbn) at=6n
meas tran vbp6 find v(xip.xring.vbp) at=6n
meas tran p06 find v(xip.p0) at=6n
meas tran irun avg i(vdda) from=5n to=6n
let irun_ua = -irun*1e6
echo "release: output transitions after the release div2 = $&n1  div4 = $&n2  div8 = $&n3"
echo "release: at 6 ns vbn_v = $&vbn6  vbp_v = $&vbp6  ring_p0_v = $&p06  ring_diff_pp_v = $&ring_diff_pp_v"
echo "release: supply_current_5_to_6ns_ua = $&irun_ua"
echo "macro_op_done = 1"
quit
.endc
.end
