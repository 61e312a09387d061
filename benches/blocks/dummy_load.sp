* dummy_load: the load that each real tap and its dummy put on a ring stage, compared.
*
* Question: does each dummy (div2_dummy, d2s_dummy, bbpd_dummy) load a ring stage as the real tap
* (div2, d2s_buf, bbpd) does? What it runs (at the corner in header.sp): one transient, 12 ns,
* max step 1.1 ps, from an operating point in reset (en low; en rises at 0.2 ns through a kit
* buffer). A ring stage's outputs are stood in for by ideal sine sources (a bench stimulus outside
* the IP): inp = vcm + a sin(2 pi f t), inn = vcm - a sin(2 pi f t), f = 4 GHz, vcm = vdd - 0.15 V,
* a = 0.12 V (about a ring stage's swing and common mode). Each device under test takes both inputs
* through its own zero-volt ammeters:
*   div2 (its outputs into a second div2's input network, div2_dummy, as in the chain), div2_dummy;
*   d2s_buf (its output into a kit INVx4, as in the macro), d2s_dummy;
*   bbpd clocked (clk from a kit inverter at fref, q into a kit BUFx2), bbpd with clk held low
*   (a kit inverter's output at vss), bbpd_dummy.
* Figures, for each side (p: inp, n: inn): cin_X_p_ff, cin_X_n_ff, the input capacitance as the
* current correlated with dv/dt, C = <i dv/dt> / <(dv/dt)^2> over 4 to 12 ns (large signal, at the
* stand-in's swing; the resistive part of the current averages out), and qpp_X_p_fc, the peak-to-peak
* input charge (the integral of the current over the window with its mean removed). Then
* dcin_div2_pct, dcin_d2s_pct, dcin_bbpd_pct: (dummy - real) / real of the two sides' sum (bbpd
* against the mean of its clocked and clock-low cases).
* What it does not run: mismatch, other swings or frequencies, the real ring's source impedance.
.include header.sp
.include kitcells.sp
.include ip/div2.sp
.include ip/d2s_buf.sp
.include ip/bbpd.sp
.param f0=4e9 vcm={vdd-0.15} amp=0.12
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
* the stage stand-in
Vsp sp 0 sin({vcm} {amp} {f0} 0 0 0)
Vsn sn 0 sin({vcm} {-amp} {f0} 0 0 0)
* en: low in the operating point, rising at 0.2 ns, through a kit buffer
Vens ens 0 pulse(0 {vdd} 0.2n 10p 10p 1 2)
Xenb 0 vdl ens en BUFx2_ASAP7_75t_L
Cwen en 0 {cwire*cscale}
* the detector's clock at fref through a kit inverter, and a held-low clock from a kit inverter
Vck cks 0 pulse({vdd} 0 0.5n 18p 18p {0.5/fref-18p} {1/fref})
Xck 0 vdl cks clk INVx1_ASAP7_75t_L
Cwck clk 0 {cwire*cscale}
Xck0 0 vdl vdl clk0 INVx1_ASAP7_75t_L
Cwck0 clk0 0 {cwire*cscale}
* --- div2 and div2_dummy
Vadp sp dvp 0
Vadn sn dvn 0
Xdv dvp dvn dop don en vdd 0 div2
Xdvl dop don en vdd 0 div2_dummy
Vaep sp dep 0
Vaen sn den 0
Xde dep den en vdd 0 div2_dummy
* --- d2s_buf and d2s_dummy
Vabp sp bfp 0
Vabn sn bfn 0
Xbf bfp bfn bout vdd 0 d2s_buf
Xbfl 0 vdl bout by INVx4_ASAP7_75t_L
Cwby by 0 {cwire*cscale}
Vaqp sp bqp 0
Vaqn sn bqn 0
Xbq bqp bqn vdd 0 d2s_dummy
* --- bbpd clocked, bbpd with clk low, bbpd_dummy
Vakp sp bkp 0
Vakn sn bkn 0
Xbk clk bkp bkn bkq vdd 0 bbpd
Xbkl 0 vdl bkq bky BUFx2_ASAP7_75t_L
Cwbky bky 0 {cwire*cscale}
Valp sp blp 0
Valn sn bln 0
Xbl clk0 blp bln blq vdd 0 bbpd
Xbll 0 vdl blq bly BUFx2_ASAP7_75t_L
Cwbly bly 0 {cwire*cscale}
Vamp sp bmp 0
Vamn sn bmn 0
Xbm bmp bmn vdd 0 bbpd_dummy
.option method=trap
.save v(sp) v(sn) i(vadp) i(vadn) i(vaep) i(vaen) i(vabp) i(vabn) i(vaqp) i(vaqn) i(vakp) i(vakn) i(valp) i(valn) i(vamp) i(vamn)

.control
tran 1.1p 12n
linearize v(sp) v(sn) vadp#branch vadn#branch vaep#branch vaen#branch vabp#branch vabn#branch vaqp#branch vaqn#branch vakp#branch vakn#branch valp#branch valn#branch vamp#branch vamn#branch
let w = time ge 4e-9
let nw = mean(w)*length(w)
let dp = deriv(v(sp))
let dn = deriv(v(sn))
let k = 1e15/mean(dp*dp*w)
let kn = 1e15/mean(dn*dn*w)
let c_div2_p = k*mean(vadp#branch*dp*w)
let c_div2_n = kn*mean(vadn#branch*dn*w)
let c_div2d_p = k*mean(vaep#branch*dp*w)
let c_div2d_n = kn*mean(vaen#branch*dn*w)
let c_d2s_p = k*mean(vabp#branch*dp*w)
let c_d2s_n = kn*mean(vabn#branch*dn*w)
let c_d2sd_p = k*mean(vaqp#branch*dp*w)
let c_d2sd_n = kn*mean(vaqn#branch*dn*w)
let c_bbck_p = k*mean(vakp#branch*dp*w)
let c_bbck_n = kn*mean(vakn#branch*dn*w)
let c_bblo_p = k*mean(valp#branch*dp*w)
let c_bblo_n = kn*mean(valn#branch*dn*w)
let c_bbd_p = k*mean(vamp#branch*dp*w)
let c_bbd_n = kn*mean(vamn#branch*dn*w)
echo "cin_div2_p_ff = $&c_div2_p  cin_div2_n_ff = $&c_div2_n"
echo "cin_div2_dummy_p_ff = $&c_div2d_p  cin_div2_dummy_n_ff = $&c_div2d_n"
echo "cin_d2s_buf_p_ff = $&c_d2s_p  cin_d2s_buf_n_ff = $&c_d2s_n"
echo "cin_d2s_dummy_p_ff = $&c_d2sd_p  cin_d2s_dummy_n_ff = $&c_d2sd_n"
echo "cin_bbpd_clocked_p_ff = $&c_bbck_p  cin_bbpd_clocked_n_ff = $&c_bbck_n"
echo "cin_bbpd_clk_low_p_ff = $&c_bblo_p  cin_bbpd_clk_low_n_ff = $&c_bblo_n"
echo "cin_bbpd_dummy_p_ff = $&c_bbd_p  cin_bbpd_dummy_n_ff = $&c_bbd_n"
let dcin_div2_pct = 100*((c_div2d_p + c_div2d_n) - (c_div2_p + c_div2_n))/(c_div2_p + c_div2_n)
let dcin_d2s_pct = 100*((c_d2sd_p + c_d2sd_n) - (c_d2s_p + c_d2s_n))/(c_d2s_p + c_d2s_n)
let cbb = (c_bbck_p + c_bbck_n + c_bblo_p + c_bblo_n)/2
let dcin_bbpd_pct = 100*((c_bbd_p + c_bbd_n) - cbb)/cbb
echo "dcin_div2_pct = $&dcin_div2_pct"
echo "dcin_d2s_pct = $&dcin_d2s_pct"
echo "dcin_bbpd_pct = $&dcin_bbpd_pct"
* peak-to-peak input charge of the p side over the window (mean current removed)
let ibw = vadp#branch - mean(vadp#branch*w)/mean(w)
let q = integ(ibw)
let qpp = 1e15*(vecmax(q*w - (1 - w)*1e9) - vecmin(q*w + (1 - w)*1e9))
echo "qpp_div2_p_fc = $&qpp"
let ibw = vaep#branch - mean(vaep#branch*w)/mean(w)
let q = integ(ibw)
let qpp = 1e15*(vecmax(q*w - (1 - w)*1e9) - vecmin(q*w + (1 - w)*1e9))
echo "qpp_div2_dummy_p_fc = $&qpp"
let ibw = vabp#branch - mean(vabp#branch*w)/mean(w)
let q = integ(ibw)
let qpp = 1e15*(vecmax(q*w - (1 - w)*1e9) - vecmin(q*w + (1 - w)*1e9))
echo "qpp_d2s_buf_p_fc = $&qpp"
let ibw = vaqp#branch - mean(vaqp#branch*w)/mean(w)
let q = integ(ibw)
let qpp = 1e15*(vecmax(q*w - (1 - w)*1e9) - vecmin(q*w + (1 - w)*1e9))
echo "qpp_d2s_dummy_p_fc = $&qpp"
let ibw = vakp#branch - mean(vakp#branch*w)/mean(w)
let q = integ(ibw)
let qpp = 1e15*(vecmax(q*w - (1 - w)*1e9) - vecmin(q*w + (1 - w)*1e9))
echo "qpp_bbpd_clocked_p_fc = $&qpp"
let ibw = valp#branch - mean(valp#branch*w)/mean(w)
let q = integ(ibw)
let qpp = 1e15*(vecmax(q*w - (1 - w)*1e9) - vecmin(q*w + (1 - w)*1e9))
echo "qpp_bbpd_clk_low_p_fc = $&qpp"
let ibw = vamp#branch - mean(vamp#branch*w)/mean(w)
let q = integ(ibw)
let qpp = 1e15*(vecmax(q*w - (1 - w)*1e9) - vecmin(q*w + (1 - w)*1e9))
echo "qpp_bbpd_dummy_p_fc = $&qpp"
echo "dummy_load_done = 1"
quit
.endc
.end
