* ring_osc tuning-curve deck: free-running frequency of the ring at every band (0..63) and DAC codes
* 0, 256, 512, 768, 1023, at one corner (320 short runs; benches/ring.py is the faster sweep with the
* taps' real input networks: this deck keeps the 1.5 fF placeholders).
* Runs: ip/ring_osc.sp with all its leaves, en high, no injection (pulse held at vss by a transistor
*   stand-in inverter whose input is low), ibias 20 uA from a bench PMOS mirror (128 fins, l=84n, fed
*   by an ideal 20 uA reference: a real source impedance and a compliance that ends at vdd).
*   Band and DAC bits are static CMOS levels (DC sources at vss or vdd: what a logic output holds).
*   Each stage output carries 1.5 fF per side of placeholder load (ideal C, bench only) standing for
*   the outside taps (output buffer, divider input, StrongARM input or their dummies).
*   Start from .ic (stage 0 and 2 outputs set apart), trap, max step 1 ps, 4.5 ns per run; the
*   frequency is read over 4 cycles after 2 ns (a check against 6 ns gave 0.04 % at band 31, tt).
* Not run here: injection, en sequencing, mismatch (see benches/blocks/ring_osc.sp).
* Figures: f_bB_cC = frequency in GHz at band B, code C.
.include header.sp
.include ip/ring_cell.sp
.include ip/band_bank.sp
.include ip/tail_dac.sp
.include ip/replica_bias.sp
.include ip/inj_switch.sp
.include ip/ring_osc.sp
.param bb5=0 bb4=0 bb3=0 bb2=0 bb1=0 bb0=0 d9p=0 d8p=0 dlo=0
Vdd vdd 0 {vdd}
Iref pg 0 20u
Nbp1 pg pg vdd vdd pmos_lvt l=84n nfin=128
Nbp2 ibias pg vdd vdd pmos_lvt l=84n nfin=128
Ven en 0 {vdd}
Vb5 b5 0 {bb5*vdd}
Vb4 b4 0 {bb4*vdd}
Vb3 b3 0 {bb3*vdd}
Vb2 b2 0 {bb2*vdd}
Vb1 b1 0 {bb1*vdd}
Vb0 b0 0 {bb0*vdd}
Vd9 d9 0 {d9p*vdd}
Vd8 d8 0 {d8p*vdd}
Vd7 d7 0 {dlo*vdd}
Vd6 d6 0 {dlo*vdd}
Vd5 d5 0 {dlo*vdd}
Vd4 d4 0 {dlo*vdd}
Vd3 d3 0 {dlo*vdd}
Vd2 d2 0 {dlo*vdd}
Vd1 d1 0 {dlo*vdd}
Vd0 d0 0 {dlo*vdd}
* pulse held low by a stand-in inverter (input at vdd)
Npn pulse vdd 0 0 nmos_lvt l=21n nfin=6
Npp pulse vdd vdd vdd pmos_lvt l=21n nfin=6
xr p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vbn vdd 0 ring_osc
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
let band = 0
while band < 64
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
  foreach code 0 256 512 768 1023
    if $code eq 0
      alterparam d9p = 0
      alterparam d8p = 0
      alterparam dlo = 0
    end
    if $code eq 256
      alterparam d8p = 1
    end
    if $code eq 512
      alterparam d9p = 1
      alterparam d8p = 0
    end
    if $code eq 768
      alterparam d8p = 1
    end
    if $code eq 1023
      alterparam dlo = 1
    end
    reset
    tran 1p 4.5n
    meas tran ta when v(p0)=v(n0) rise=1 td=2n
    meas tran tb when v(p0)=v(n0) rise=5 td=2n
    let fg = 4/(tb-ta)/1e9
    set nmc = _c$code
    set nm = f_b$&band$nmc
    echo $nm = $&fg
  end
  let band = band + 1
end
quit
.endc
.end
