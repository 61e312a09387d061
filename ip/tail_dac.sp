* tail_dac: the ring's tail bias vbn, mirrored from ibias, plus a 10-bit current DAC (fine tuning).
*
* Ports: ibias (20 uA sunk into this pin from the SoC's reference), d9..d0 (DAC code, CMOS, MSB
*        first), en, vbn (to the ring_cell tails and replica_bias), vdd vss.
* Code direction: code up = more tail current = frequency UP.
*
* Topology:
*   ibias -> Nen/Nenp (series transmission gate, en/enb) -> vbn, where N0 (diode, 6 fins, l=42n)
*   takes it.
*   The ring tails (288 fins, l=42n each) mirror N0 at 48:1, so 20 uA gives ~0.96 mA per stage at
*   code 0; the replica's tail (144 fins) copies half of it.
*   DAC: Ns (4 fins, l=42n, gate vbn) copies 2/3 of the diode current (~13 uA) into the PMOS
*   diode Npd (5600 fins); ten binary PMOS sources (1 to 512 fins, same l as Npd) mirror it,
*   ~2.4 nA per fin, and each is steered by its bit: into vbn through an NMOS switch Nw whose gate
*   is the bit (its fins grow with the bit, 1 to 64, because its VGS is only ~0.3 V at ss -20 C),
*   or, while the bit is low, into the dump dmp through a PMOS switch Nv of the same fins whose gate
*   is the bit too (no inverters). Ndmp, a one-fin diode of N0's length, carries the off bits'
*   current (2.5 uA at most) and holds dmp near vbn where the bits are large: at the major carry
*   (codes 511 and 512, tt operating points) dmp sits at 0.304 V against vbn's 0.349 V, so bit 9's
*   node moves 45 mV where it moved 350 mV before; the tail current from 511 to 512 rises by one
*   LSB (1.0603 -> 1.0605 mA in the span check's deck). Why: with the bit's source left open, its
*   node rose to vdd while the bit was off, and at turn-on dumped that charge into vbn; at the
*   major carry (511 -> 512) bit 9's 25 fF node moved vbn by about 10 mV for the 2.5 ns that vbn
*   takes to settle and kicked the injected ring by half a period, in the tt loop's own lock window
*   (docs/notes/loop-start-phase.md). Steered, no bit's node swings more than vbn and dmp differ.
*   The DAC current adds to ibias in N0, so it is a positive feedback of loop gain
*   g = code*(I_unit/I_N0) <= ~0.12: I_N0 = ibias/(1 - g), stable and monotonic; the top code gives
*   about +13 % tail current and +9.3 % frequency or more (bench ring, schematic, ss 105 C and ff -20 C:
*   every band), wider than the largest band step (3.15 %) at both, and a step of
*   ~0.4 MHz per LSB near 4 GHz at tt (the ring bench prints kdac_mhz_per_lsb at each corner).
*   The ratios are set by fins alone, so they hold over corners.
*   Cbn (1 pF, ideal, times cscale) with 1/gm of N0 (~2.5 kohm) filters the diode's and the DAC's
*   noise above ~60 MHz (a larger C slowed the start: docs/notes/ring-bias-headroom.md), and holds
*   vbn against the tails' switching (their gate-drain coupling at twice the ring frequency).
*   en low: Nen opens the ibias path, Npdn (gate enb) pulls vbn to vss, so the tails, the replica
*   and Ns are off, Npd floats up to vdd and the DAC sources (and so the dump) are off: no static
*   current.
*   Ninvp/Ninvn make enb (one-fin inverter, it drives one gate).
* Device reasons:
*   N0 6 fins l=42n: ~3.3 uA per fin, the same density as the tails, so mirror and tails share
*     VGS; l=42n as the tails (flicker, matching, output resistance). Its threshold mismatch
*     (8.7 mV sigma) moves every current of the ring alike and is the largest single source of the
*     frequency's mismatch spread (docs/notes/ring-bias-mismatch.md); at this length and a 20 uA
*     input, more fins do not lower the current's sigma (strong inversion: the sigma of a fixed
*     current is set by the length), so it stays as it is.
*   Nen 64 fins + Nenp 32 fins: a few mV of drop at 20 uA even at ss -20 C (VGS ~0.3 V).
*   Ns 4 fins l=42n: the same length as N0, so its ratio holds over corners (a longer Ns lost two
*     thirds of its ratio at ss -20 C); 4 fins (not 1) halve its mismatch, which scales the whole
*     DAC span.
*   Npd 5600 fins and the sources 1..512 fins, all l=42n: the binary ratio is set by fin count
*     alone; Npd's size sets the unit current (the DAC's span).
* Wire load on every net driven here.
.subckt tail_dac ibias d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en vbn vdd vss params: wmult=1
Nen ibias en vbn vss nmos_lvt l=21n nfin=64 asej=3.164e-14 adej=5.875e-14 psej=3.274e-06 pdej=6.08e-06
Nenp ibias enb vbn vdd pmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=3.04e-06 pdej=3.04e-06
N0 vbn vbn vss vss nmos_lvt l=42n nfin=6 asej=3.305e-15 adej=2.966e-15 psej=3.42e-07 pdej=3.069e-07
Npdn vbn enb vss vss nmos_lvt l=21n nfin=2 asej=1.102e-15 adej=9.886e-16 psej=1.14e-07 pdej=1.023e-07
Ninvp enb en vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ninvn enb en vss vss nmos_lvt l=21n nfin=1 asej=5.508e-16 adej=9.18e-16 psej=5.7e-08 pdej=9.5e-08
Cbn vbn vss {1p*cscale}
* DAC
Ns pd vbn vss vss nmos_lvt l=42n nfin=4 asej=2.203e-15 adej=3.672e-15 psej=2.28e-07 pdej=3.8e-07
Npd pd pd vdd vdd pmos_lvt l=42n nfin=5600 asej=2.57e-12 adej=5.141e-12 psej=0.000266 pdej=0.000532
Nb0 x0 pd vdd vdd pmos_lvt l=42n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nb1 x1 pd vdd vdd pmos_lvt l=42n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb2 x2 pd vdd vdd pmos_lvt l=42n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nb3 x3 pd vdd vdd pmos_lvt l=42n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=3.8e-07 pdej=3.8e-07
Nb4 x4 pd vdd vdd pmos_lvt l=42n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=7.6e-07 pdej=7.6e-07
Nb5 x5 pd vdd vdd pmos_lvt l=42n nfin=32 asej=1.469e-14 adej=1.469e-14 psej=1.52e-06 pdej=1.52e-06
Nb6 x6 pd vdd vdd pmos_lvt l=42n nfin=64 asej=2.938e-14 adej=2.938e-14 psej=3.04e-06 pdej=3.04e-06
Nb7 x7 pd vdd vdd pmos_lvt l=42n nfin=128 asej=5.875e-14 adej=5.875e-14 psej=6.08e-06 pdej=6.08e-06
Nb8 x8 pd vdd vdd pmos_lvt l=42n nfin=256 asej=1.175e-13 adej=1.175e-13 psej=1.216e-05 pdej=1.216e-05
Nb9 x9 pd vdd vdd pmos_lvt l=42n nfin=512 asej=2.35e-13 adej=2.35e-13 psej=2.432e-05 pdej=2.432e-05
Nw0 x0 d0 vbn vss nmos_lvt l=21n nfin=1 asej=4.943e-16 adej=9.18e-16 psej=5.115e-08 pdej=9.5e-08
Nv0 x0 d0 dmp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nw1 x1 d1 vbn vss nmos_lvt l=21n nfin=1 asej=4.943e-16 adej=9.18e-16 psej=5.115e-08 pdej=9.5e-08
Nv1 x1 d1 dmp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nw2 x2 d2 vbn vss nmos_lvt l=21n nfin=1 asej=4.943e-16 adej=9.18e-16 psej=5.115e-08 pdej=9.5e-08
Nv2 x2 d2 dmp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nw3 x3 d3 vbn vss nmos_lvt l=21n nfin=1 asej=4.943e-16 adej=9.18e-16 psej=5.115e-08 pdej=9.5e-08
Nv3 x3 d3 dmp vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Nw4 x4 d4 vbn vss nmos_lvt l=21n nfin=2 asej=9.886e-16 adej=1.836e-15 psej=1.023e-07 pdej=1.9e-07
Nv4 x4 d4 dmp vdd pmos_lvt l=21n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nw5 x5 d5 vbn vss nmos_lvt l=21n nfin=4 asej=1.977e-15 adej=3.672e-15 psej=2.046e-07 pdej=3.8e-07
Nv5 x5 d5 dmp vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Nw6 x6 d6 vbn vss nmos_lvt l=21n nfin=8 asej=3.954e-15 adej=7.344e-15 psej=4.092e-07 pdej=7.6e-07
Nv6 x6 d6 dmp vdd pmos_lvt l=21n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=3.8e-07 pdej=3.8e-07
Nw7 x7 d7 vbn vss nmos_lvt l=21n nfin=16 asej=7.909e-15 adej=1.469e-14 psej=8.185e-07 pdej=1.52e-06
Nv7 x7 d7 dmp vdd pmos_lvt l=21n nfin=16 asej=7.344e-15 adej=7.344e-15 psej=7.6e-07 pdej=7.6e-07
Nw8 x8 d8 vbn vss nmos_lvt l=21n nfin=32 asej=1.582e-14 adej=2.938e-14 psej=1.637e-06 pdej=3.04e-06
Nv8 x8 d8 dmp vdd pmos_lvt l=21n nfin=32 asej=1.469e-14 adej=1.469e-14 psej=1.52e-06 pdej=1.52e-06
Nw9 x9 d9 vbn vss nmos_lvt l=21n nfin=64 asej=3.164e-14 adej=5.875e-14 psej=3.274e-06 pdej=6.08e-06
Nv9 x9 d9 dmp vdd pmos_lvt l=21n nfin=64 asej=2.938e-14 adej=2.938e-14 psej=3.04e-06 pdej=3.04e-06
* the dump of the bits that are off: a diode like N0, so that an off bit's node sits near vbn
Ndmp dmp dmp vss vss nmos_lvt l=42n nfin=1 asej=5.508e-16 adej=9.18e-16 psej=5.7e-08 pdej=9.5e-08
* wire loads
Cw_vbn vbn vss {cwire*cscale*wmult}
Cw_dmp dmp vss {cwire*cscale*wmult}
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
Cw_x8 x8 vss {cwire*cscale*wmult}
Cw_x9 x9 vss {cwire*cscale*wmult}
.ends tail_dac
