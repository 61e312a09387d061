* replica_bias: sets the ring loads' gate vbp so that the swing stays constant over code, corner and
* temperature.
*
* Ports: vbn (tail bias from tail_dac), vbp (to the ring_cell loads), en, vdd vss.
*
* Topology:
*   Replica half cell, a 1/2 copy of ring_cell with its input fully on: Nrl (PMOS load, 48 fins,
*   gate vbp), Nri (NMOS, 64 fins, gate at vdd: the on side of a fully switched stage), Nrt (tail,
*   144 fins l=42n, gate vbn). Its drain r is the low level a fully switched stage output would
*   reach with this vbp and this tail current: the DAC code, the corner and the temperature all
*   reach r as they reach the ring.
*   Level shift: r is halved by Rr1/Rr2 (200 kohm each, ideal, times rscale; 0.71 uA at tt, 0.13
*   to 0.15 % of the replica's 470 to 543 uA) to r2 = 0.143 V at tt (code 0; 0.142 V at codes 512
*   and 1023), and the reference vr2 = 0.2*vdd comes from Rt/Rb (320k/80k). Both ratios are of like
*   resistors, so rscale drops out. The halving puts both OTA inputs near 0.14 V (0.130 to 0.151 V
*   over the corners and codes), where a PMOS pair has headroom at 0.665 V; r itself is held at
*   ~0.4*vdd (the fully switched swing vdd - r is ~0.6*vdd: it tracks vdd, as the taps' thresholds
*   do). Deck bias_switch_op (en high, band 32, codes 0, 512, 1023, schematic): r 0.283 to 0.285 V
*   at tt (0.404 to 0.407 vdd), 0.258 to 0.264 V at ss (0.388 to 0.397 vdd), 0.300 to 0.302 V at ff
*   (0.408 to 0.411 vdd); r2 - vr2, the OTA's residual input offset, +1.0 to 0.0 mV at tt, -2.4 to
*   -5.5 mV at ss, +2.5 to +1.6 mV at ff (code 0 to 1023).
*   OTA (five transistors): PMOS pair Np1 (gate r2) / Np2 (gate vr2), NMOS mirror Nm3 (diode, Np1
*   side) / Nm4, output vbp at Np2/Nm4. vbp rises when r2 rises above vr2: a higher vbp weakens the
*   load and lowers r, so the loop is negative. Its tail Ntl (PMOS) is biased from vbn through Nb1
*   (NMOS, gate vbn) into the diode Nb2, so the OTA's current follows the tails and turns off with
*   them: 20.1 uA in all at tt, code 0 (6.8 uA in Nb1/Nb2, 13.3 uA in the 4-fin tail Ntl, 6.6 uA
*   each side of the pair), 23.2 uA at code 1023; 19.8 to 23.5 uA at ss, 20.6 to 24.0 uA at ff
*   (deck bias_switch_op).
*   Cbp (0.5 pF, ideal, times cscale) on vbp is the dominant pole (the replica's own node r sits at
*   GHz; a pair device's gm is 0.19 to 0.22 mS at tt over the codes, 0.14 to 0.27 mS over the
*   corners, deck bias_switch_op; the loop's unity gain, ~10 MHz by an earlier estimate from a gm of
*   ~0.1 mS, was not measured again), and holds vbp against the ring loads' gate-drain
*   coupling. The ring's 768 load fins and the replica's 48 add their gate capacitance to it.
*   en low: vbn is at vss (tail_dac pulls it), so the replica, the OTA and its bias carry nothing;
*   Nsw1/Nsw2 open the two dividers; Npb (gate enb) pulls vbp to vss. Safe state: the loads fully on
*   and the tails off, so every ring output sits at vdd (defined levels for the taps, no current),
*   and at en rise the loop starts from the strongest load (small swing) and raises vbp.
* Device reasons: the ring's frequency follows the replica's current over its target swing
* (f ~ I_rep / (C V_target): the loop gives the ring's loads the resistance that drops V_target at
* I_rep), so every threshold offset of the replica and of its OTA moves the whole ring. With a 1/8
* replica and 4-fin OTA devices this path alone spread the frequency by 16.6 % sigma (16 seeds, tt,
* band 20, code 512, benches/ring.py mismatch, schematic; docs/notes/ring-bias-mismatch.md). So:
* the replica is a 1/2 copy (its tail 144 fins, 1.8 mV sigma; its load 48 fins), at ~0.5 mA, a
* quarter of a milliwatt more; Np1/Np2 l=84n 64 fins at 6.6 to 7.7 uA (2.7 mV sigma each), weak
* inversion near 0.14 V inputs; Nm3/Nm4 l=168n 64 fins (2.7 mV each), whose VGS sits near vbp
* (0.2-0.3 V) so the systematic offset stays small. The OTA devices are long for gain and lower
* flicker (its noise reaches vbp inside the loop bandwidth). An offset at the OTA's input counts
* twice at r (the halving divider). With these sizes every device of the ring and its taps together
* spread the frequency by 5.4 % sigma (same bench and point, 16 seeds), now mostly tail_dac's N0.
* Nsw1/Nsw2 4 fins each, the same size in both dividers, which carry unlike currents (0.71 and
* 1.74 uA at tt): drops of 0.94 and 2.32 mV at tt, which lift r2 by 0.47 mV and vr2 by 1.85 mV, so
* they hold r about 2.8 mV above 0.4*vdd (deck bias_switch_op). Ninvp/Ninvn: one-fin inverter
* for enb.
* Wire load on every net driven here.
.subckt replica_bias vbn vbp en vdd vss params: wmult=1
* replica half cell (1/2 of ring_cell)
Nrl r vbp vdd vdd pmos_lvt l=21n nfin=48 asej=2.203e-14 adej=4.406e-14 psej=2.28e-06 pdej=4.56e-06
Nri r vdd rt vss nmos_lvt l=21n nfin=64 asej=2.938e-14 adej=5.875e-14 psej=3.04e-06 pdej=6.08e-06
Nrt rt vbn vss vss nmos_lvt l=42n nfin=144 asej=6.61e-14 adej=6.61e-14 psej=6.84e-06 pdej=6.84e-06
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
Np1 o1 r2 ts vdd pmos_lvt l=84n nfin=64 asej=3.917e-14 adej=5.875e-14 psej=4.053e-06 pdej=6.08e-06
Np2 vbp vr2 ts vdd pmos_lvt l=84n nfin=64 asej=3.917e-14 adej=5.875e-14 psej=4.053e-06 pdej=6.08e-06
Nm3 o1 o1 vss vss nmos_lvt l=168n nfin=64 asej=2.938e-14 adej=5.875e-14 psej=3.04e-06 pdej=6.08e-06
Nm4 vbp o1 vss vss nmos_lvt l=168n nfin=64 asej=2.938e-14 adej=2.938e-14 psej=3.04e-06 pdej=3.04e-06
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
