* replica_bias: sets the ring loads' gate vbp so that the swing stays constant over code, corner and
* temperature.
*
* Ports: vbn (tail bias from tail_dac), vbp (to the ring_cell loads), en, vdd vss.
*
* Topology:
*   Replica half cell, a 1/8 copy of ring_cell with its input fully on: Nrl (PMOS load, 6 fins,
*   gate vbp), Nri (NMOS, 16 fins, gate at vdd: the on side of a fully switched stage), Nrt (tail,
*   36 fins l=42n, gate vbn). Its drain r is the low level a fully switched stage output would
*   reach with this vbp and this tail current: the DAC code, the corner and the temperature all
*   reach r as they reach the ring.
*   Level shift: r is halved by Rr1/Rr2 (200 kohm each, ideal, times rscale; ~1 uA, 1 % of the
*   replica's current) to r2 ~0.17 V, and the reference vr2 = 0.2*vdd comes from Rt/Rb (320k/80k). Both
*   ratios are of like resistors, so rscale drops out. The halving puts both OTA inputs near
*   0.17 V, where a PMOS pair has headroom at 0.665 V; r itself is held at ~0.4*vdd
*   (the fully switched swing vdd - r is ~0.6*vdd: it tracks vdd, as the taps' thresholds do;
*   measured r 0.27 V tt, 0.23 V ss, 0.30 V ff: the OTA's systematic offset is ~5 mV tt, ~19 mV ss).
*   OTA (five transistors): PMOS pair Np1 (gate r2) / Np2 (gate vr2), NMOS mirror Nm3 (diode, Np1
*   side) / Nm4, output vbp at Np2/Nm4. vbp rises when r2 rises above vr2: a higher vbp weakens the
*   load and lowers r, so the loop is negative. Its tail Ntl (PMOS) is biased from vbn through Nb1
*   (NMOS, gate vbn) into the diode Nb2, so the OTA's current follows the tails and turns off with
*   them: ~8 uA in all (Nb1 2 fins).
*   Cbp (0.5 pF, ideal, times cscale) on vbp is the dominant pole (gm ~0.1 mS: loop unity gain
*   ~10 MHz, the replica's own node r sits at GHz), and holds vbp against the ring loads' gate-drain
*   coupling. The ring's 384 load fins add their gate capacitance to it.
*   en low: vbn is at vss (tail_dac pulls it), so the replica, the OTA and its bias carry nothing;
*   Nsw1/Nsw2 open the two dividers; Npb (gate enb) pulls vbp to vss. Safe state: the loads fully on
*   and the tails off, so every ring output sits at vdd (defined levels for the taps, no current),
*   and at en rise the loop starts from the strongest load (small swing) and raises vbp.
* Device reasons: the OTA devices are long for gain and lower flicker (its noise reaches vbp
* inside the loop bandwidth): Np1/Np2 l=84n 4 fins at ~4 uA, weak inversion near 0.17 V inputs;
* Nm3/Nm4 l=168n 8 fins, so the mirror's VGS (~0.29 V) sits close to vbp (0.1-0.28 V) and the
* systematic offset stays small. Nrl 8 fins: 1/8 of the ring's 64-fin loads.
* Nsw1/Nsw2 4 fins each: equal drops in both dividers. Ninvp/Ninvn: one-fin inverter for enb.
* Wire load on every net driven here.
.subckt replica_bias vbn vbp en vdd vss params: wmult=1
* replica half cell (1/8 of ring_cell)
Nrl r vbp vdd vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Nri r vdd rt vss nmos_lvt l=21n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
Nrt rt vbn vss vss nmos_lvt l=42n nfin=36 asej=1.652e-14 adej=1.652e-14 psej=1.71e-06 pdej=1.71e-06
* level shift and reference
Rr1 r r2 {200k*rscale}
Rr2 r2 s1 {200k*rscale}
Nsw1 s1 en vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Rt vdd vr2 {320k*rscale}
Rb vr2 s2 {80k*rscale}
Nsw2 s2 en vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
* OTA bias from vbn
Nb1 pb vbn vss vss nmos_lvt l=42n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nb2 pb pb vdd vdd pmos_lvt l=42n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Ntl ts pb vdd vdd pmos_lvt l=42n nfin=4 asej=1.836e-15 adej=2.448e-15 psej=1.9e-07 pdej=2.533e-07
* OTA
Np1 o1 r2 ts vdd pmos_lvt l=84n nfin=4 asej=2.448e-15 adej=3.672e-15 psej=2.533e-07 pdej=3.8e-07
Np2 vbp vr2 ts vdd pmos_lvt l=84n nfin=4 asej=2.448e-15 adej=3.672e-15 psej=2.533e-07 pdej=3.8e-07
Nm3 o1 o1 vss vss nmos_lvt l=168n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Nm4 vbp o1 vss vss nmos_lvt l=168n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=3.8e-07 pdej=3.8e-07
Cbp vbp vss {0.5p*cscale}
* off state
Npb vbp enb vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvp enb en vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ninvn enb en vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
* wire loads
Cw_vbp vbp vss {cwire*cscale*wmult}
Cw_r r vss {cwire*cscale*wmult}
Cw_rt rt vss {cwire*cscale*wmult}
Cw_r2 r2 vss {cwire*cscale*wmult}
Cw_s1 s1 vss {cwire*cscale*wmult}
Cw_vr2 vr2 vss {cwire*cscale*wmult}
Cw_s2 s2 vss {cwire*cscale*wmult}
Cw_pb pb vss {cwire*cscale*wmult}
Cw_ts ts vss {cwire*cscale*wmult}
Cw_o1 o1 vss {cwire*cscale*wmult}
Cw_enb enb vss {cwire*cscale*wmult}
.ends replica_bias
