* tail_dac: the ring's tail bias vbn, mirrored from ibias, plus an 8-bit current DAC (fine tuning).
*
* Ports: ibias (20 uA sunk into this pin from the SoC's reference), d7..d0 (DAC code, CMOS, MSB
*        first), en, vbn (to the ring_cell tails and replica_bias), vdd vss.
* Code direction: code up = more tail current = frequency UP.
*
* Topology:
*   ibias -> Nen/Nenp (series transmission gate, en/enb) -> vbn, where N0 (diode, 6 fins, l=42n)
*   takes it.
*   The ring tails (288 fins, l=42n each) mirror N0 at 48:1, so 20 uA gives ~0.96 mA per stage.
*   DAC: Ns (1 fin, l=42n, gate vbn) copies 1/6 of the diode current (~3.3 uA) into the PMOS
*   diode Npd (200 fins); eight binary PMOS sources (1 to 128 fins, same l as Npd) mirror it,
*   ~17 nA per fin, and each feeds vbn through an NMOS switch whose gate is the bit itself (no
*   inverters; its fins grow with the bit, 1 to 64, because its VGS is only ~0.3 V at ss -20 C). The DAC current adds to ibias in N0, so it is a positive feedback of
*   loop gain g = code*(I_unit/I_N0) <= 0.21: I_N0 = ibias/(1 - g), stable and monotonic; the top
*   code gives about +27 % tail current (+16 to 18 % frequency at tt, since the ring's frequency
*   grows slower than its current). The ratios are set by fins alone, so they hold over corners.
*   Cbn (1 pF, ideal, times cscale) with 1/gm of N0 (~2.5 kohm) filters the diode's and the DAC's
*   noise above ~60 MHz (a larger C slowed the start: docs/notes/ring-bias-headroom.md), and holds
*   vbn against the tails' switching (their gate-drain coupling at twice the ring frequency).
*   en low: Nen opens the ibias path, Npdn (gate enb) pulls vbn to vss, so the tails, the replica
*   and Ns are off, Npd floats up to vdd and the DAC sources are off: no static current.
*   Ninvp/Ninvn make enb (one-fin inverter, it drives one gate).
* Device reasons:
*   N0 6 fins l=42n: ~3.3 uA per fin, the same density as the tails, so mirror and tails share
*     VGS; l=42n as the tails (flicker, matching, output resistance).
*   Nen 64 fins + Nenp 32 fins: a few mV of drop at 20 uA even at ss -20 C (VGS ~0.3 V).
*   Ns 1 fin l=42n: the same length as N0, so the 1:6 ratio holds over corners (a longer Ns
*     lost two thirds of its ratio at ss -20 C).
*   Npd 200 fins and the sources 1..128 fins, all l=42n: the binary ratio is set by fin count alone.
* Wire load on every net driven here.
.subckt tail_dac ibias d7 d6 d5 d4 d3 d2 d1 d0 en vbn vdd vss params: wmult=1
Nen ibias en vbn vss nmos_lvt l=21n nfin=64 asej=3.205e-14 adej=5.875e-14 psej=3.316e-06 pdej=6.08e-06
Nenp ibias enb vbn vdd pmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.04e-06 pdej=3.04e-06
N0 vbn vbn vss vss nmos_lvt l=42n nfin=6 asej=2.754e-15 adej=3.004e-15 psej=2.85e-07 pdej=3.109e-07
Npdn vbn enb vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.001e-15 psej=9.5e-08 pdej=1.036e-07
Ninvp enb en vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ninvn enb en vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Cbn vbn vss {1p*cscale}
* DAC
Ns pd vbn vss vss nmos_lvt l=42n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Npd pd pd vdd vdd pmos_lvt l=42n nfin=200 asej=9.18e-14 adej=1.836e-13 psej=9.5e-06 pdej=1.9e-05
Nb0 x0 pd vdd vdd pmos_lvt l=42n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nb1 x1 pd vdd vdd pmos_lvt l=42n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Nb2 x2 pd vdd vdd pmos_lvt l=42n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
Nb3 x3 pd vdd vdd pmos_lvt l=42n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
Nb4 x4 pd vdd vdd pmos_lvt l=42n nfin=16 asej=7.344e-15 adej=1.469e-14 psej=7.6e-07 pdej=1.52e-06
Nb5 x5 pd vdd vdd pmos_lvt l=42n nfin=32 asej=1.469e-14 adej=2.938e-14 psej=1.52e-06 pdej=3.04e-06
Nb6 x6 pd vdd vdd pmos_lvt l=42n nfin=64 asej=2.938e-14 adej=5.875e-14 psej=3.04e-06 pdej=6.08e-06
Nb7 x7 pd vdd vdd pmos_lvt l=42n nfin=128 asej=5.875e-14 adej=1.175e-13 psej=6.08e-06 pdej=1.216e-05
Nw0 x0 d0 vbn vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
Nw1 x1 d1 vbn vss nmos_lvt l=21n nfin=1 asej=5.007e-16 adej=9.18e-16 psej=5.182e-08 pdej=9.5e-08
Nw2 x2 d2 vbn vss nmos_lvt l=21n nfin=2 asej=1.001e-15 adej=1.836e-15 psej=1.036e-07 pdej=1.9e-07
Nw3 x3 d3 vbn vss nmos_lvt l=21n nfin=4 asej=2.003e-15 adej=3.672e-15 psej=2.073e-07 pdej=3.8e-07
Nw4 x4 d4 vbn vss nmos_lvt l=21n nfin=8 asej=4.006e-15 adej=7.344e-15 psej=4.145e-07 pdej=7.6e-07
Nw5 x5 d5 vbn vss nmos_lvt l=21n nfin=16 asej=8.012e-15 adej=1.469e-14 psej=8.291e-07 pdej=1.52e-06
Nw6 x6 d6 vbn vss nmos_lvt l=21n nfin=32 asej=1.602e-14 adej=2.938e-14 psej=1.658e-06 pdej=3.04e-06
Nw7 x7 d7 vbn vss nmos_lvt l=21n nfin=64 asej=3.205e-14 adej=5.875e-14 psej=3.316e-06 pdej=6.08e-06
* wire loads
Cw_vbn vbn vss {cwire*cscale*wmult}
Cw_enb enb vss {cwire*cscale*wmult}
Cw_pd pd vss {cwire*cscale*wmult}
Cw_x0 x0 vss {cwire*cscale*wmult}
Cw_x1 x1 vss {cwire*cscale*wmult}
Cw_x2 x2 vss {cwire*cscale*wmult}
Cw_x3 x3 vss {cwire*cscale*wmult}
Cw_x4 x4 vss {cwire*cscale*wmult}
Cw_x5 x5 vss {cwire*cscale*wmult}
Cw_x6 x6 vss {cwire*cscale*wmult}
Cw_x7 x7 vss {cwire*cscale*wmult}
.ends tail_dac
