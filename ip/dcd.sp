* dcd: duty-cycle detector of one clock output.
*
* Ports: in (one CMOS clock output, 0..vdd, 3.2-4.8 GHz), clk (reference clock, CMOS, 200-300 MHz),
* hi (1 while the output's average is above 55 % of vdd: duty > 55 %), lo (1 while below 45 %:
* duty < 45 %), vdd, vss. hi and lo are CMOS and each drives a kit BUFx2 input.
*
* Topology (42 devices, 7 ideal R and C):
*  - Ravg/Cavg: an RC average of the clock. For a rail-to-rail input the average is duty*vdd,
*    compared with fractions of vdd, so supply drops out of the decision.
*  - Rt/Rm/Rb: a resistor divider makes 0.55*vdd (r55) and 0.45*vdd (r45); Cr55/Cr45 hold them
*    against the comparators' kickback, equal to Cavg so that both inputs of a comparator see the
*    same kick filter.
*  - Two StrongARM latches (NMOS input pair, cross-coupled NMOS/PMOS, four precharge PMOS), one
*    comparing avg with r55 and one r45 with avg, each followed by a NAND set-reset latch that holds
*    the decision while the StrongARM precharges. They evaluate while clk is high.
*  - Two inverters (Ncka*, Nckb*) buffer clk, so the clk pin sees one small gate and both tails
*    switch on the same edge.
*
* Sizes and their reasons:
*  - Ravg = 250 kohm, Cavg = 100 fF: tau = 25 ns (36 ns at ss, 16 ns at ff with the R and C
*    spread). Ripple (estimate): vdd*T*D*(1-D)/tau = 0.7 V * 312 ps * 0.25 / 16 ns = 3.4 mV peak-to-peak at
*    3.2 GHz and ff, 0.5 % of vdd, against 5 % from the window to 50 %. Settling from 0 V to
*    within 1 % of vdd of the final value: about 4 tau (estimate); benches/blocks/dcd.sp
*    measures the slowest decision (56 % from rest). The clock output sees
*    only Ravg (the far end is held by Cavg): a 250 kohm load, +-1.4 uA, no gate capacitance.
*  - Divider 450k/100k/450k: 1 Mohm total, 0.7 uA static, Thevenin 250 kohm at each tap (equal
*    to Ravg, so both comparator inputs recover from a kick with the same time constant).
*  - Input pair 4 fins: Vgs near 0.35 V at 45-55 % of vdd keeps the pair in moderate inversion at
*    ss; the offset spread (15 mV sigma per pair) is far below the 35 mV between a threshold
*    and 50 % duty; larger pairs would add kickback for no gain here.
*  - Tail 2 fins, cross-coupled pair and precharge 1 fin: the decision has a full half reference
*    period (at least 1.6 ns); the least devices keep the clock and kickback charge small.
*  - NAND latches 1 fin: they drive a BUFx2 input (about 0.6 fF) and a wire.
.subckt dcd in clk hi lo vdd vss params: wmult=1
* --- RC average and reference divider
Ravg in avg {250k*rscale}
Cavg avg vss {100f*cscale}
Rt vdd r55 {450k*rscale}
Rm r55 r45 {100k*rscale}
Rb r45 vss {450k*rscale}
Cr55 r55 vss {100f*cscale}
Cr45 r45 vss {100f*cscale}
* --- clock buffer
Nckan ckb clk vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nckap ckb clk vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nckbn ck ckb vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nckbp ck ckb vdd vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
* --- StrongARM H: avg (gate of Nh1) against r55 (Nh2); hon falls when avg > r55
Nht sh ck vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.224e-15 psej=9.5e-08 pdej=1.267e-07
Nh1 xh1 avg sh vss nmos_lvt l=21n nfin=4 asej=2.448e-15 adej=1.836e-15 psej=2.533e-07 pdej=1.9e-07
Nh2 xh2 r55 sh vss nmos_lvt l=21n nfin=4 asej=2.448e-15 adej=1.836e-15 psej=2.533e-07 pdej=1.9e-07
Nh3 hon hop xh1 vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nh4 hop hon xh2 vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nh5 hon hop vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nh6 hop hon vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nhp1 hon ck vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nhp2 hop ck vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nhp3 xh1 ck vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nhp4 xh2 ck vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
* --- SR latch H: hi = NAND(hon, hib), hib = NAND(hop, hi)
Nhs1 hi hon vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nhs2 hi hib vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nhs3 hi hon hs1 vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nhs4 hs1 hib vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nhs5 hib hop vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nhs6 hib hi vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nhs7 hib hop hs2 vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nhs8 hs2 hi vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
* --- StrongARM L: r45 (gate of Nl1) against avg (Nl2); lon falls when avg < r45
Nlt sl ck vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.224e-15 psej=9.5e-08 pdej=1.267e-07
Nl1 xl1 r45 sl vss nmos_lvt l=21n nfin=4 asej=2.448e-15 adej=1.836e-15 psej=2.533e-07 pdej=1.9e-07
Nl2 xl2 avg sl vss nmos_lvt l=21n nfin=4 asej=2.448e-15 adej=1.836e-15 psej=2.533e-07 pdej=1.9e-07
Nl3 lon lop xl1 vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nl4 lop lon xl2 vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nl5 lon lop vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nl6 lop lon vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nlp1 lon ck vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nlp2 lop ck vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nlp3 xl1 ck vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nlp4 xl2 ck vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
* --- SR latch L: lo = NAND(lon, lob), lob = NAND(lop, lo)
Nls1 lo lon vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nls2 lo lob vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nls3 lo lon ls1 vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nls4 ls1 lob vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nls5 lob lop vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nls6 lob lo vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nls7 lob lop ls2 vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nls8 ls2 lo vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
* --- wire loads of every driven net
Cw_avg avg vss {cwire*cscale*wmult}
Cw_r55 r55 vss {cwire*cscale*wmult}
Cw_r45 r45 vss {cwire*cscale*wmult}
Cw_ckb ckb vss {cwire*cscale*wmult}
Cw_ck ck vss {cwire*cscale*wmult}
Cw_sh sh vss {cwire*cscale*wmult}
Cw_xh1 xh1 vss {cwire*cscale*wmult}
Cw_xh2 xh2 vss {cwire*cscale*wmult}
Cw_hon hon vss {cwire*cscale*wmult}
Cw_hop hop vss {cwire*cscale*wmult}
Cw_hs1 hs1 vss {cwire*cscale*wmult}
Cw_hs2 hs2 vss {cwire*cscale*wmult}
Cw_hib hib vss {cwire*cscale*wmult}
Cw_hi hi vss {cwire*cscale*wmult}
Cw_sl sl vss {cwire*cscale*wmult}
Cw_xl1 xl1 vss {cwire*cscale*wmult}
Cw_xl2 xl2 vss {cwire*cscale*wmult}
Cw_lon lon vss {cwire*cscale*wmult}
Cw_lop lop vss {cwire*cscale*wmult}
Cw_ls1 ls1 vss {cwire*cscale*wmult}
Cw_ls2 ls2 vss {cwire*cscale*wmult}
Cw_lob lob vss {cwire*cscale*wmult}
Cw_lo lo vss {cwire*cscale*wmult}
.ends dcd
