* CANDIDATE, NOT USED BY THE MACRO: the output buffers' supply switched by en
* (the note "The output buffers' supply switched by en"). The product keeps ip/ilcm_analog.sp and ip/d2s_buf.sp;
* benches/standby_candidate.py builds a copy of the macro with this block in a run folder.
*
* d2s_supply: the switched supply of the eight d2s_buf input networks (the four buffers and the
* four dummies) and of the four dcd that read the buffers' outputs, at the macro's level.
* Ports: en (the macro's en pin), vdd (the macro's supply), vddb (the switched supply: every
* d2s_buf, d2s_dummy and dcd instance's vdd pin), vss.
*
* Topology (4 transistors):
*  - Ninv*: an inverter makes enb from en, so that the en pin sees two one-fin gates, not the
*    header's gate.
*  - Nhdr: a PMOS header from vdd to vddb, gate enb: on with en high, off with en low.
*  - Nclp: an NMOS clamp from vddb to vss, gate enb: on with en low, so that the switched domain
*    rests at vss (the header's leakage flows through it) and every node of the eight networks and
*    of the four output stages discharges to vss: c, d, a, b, ga and gb at 0 V, and each buffer's
*    out at 0 V (its stage 3's sources and drains all at 0 V), so the clock outputs rest at a rail:
*    the kit INVx4 beyond each one sees 0 V and draws nothing. Without the clamp the domain would
*    settle where the header's leakage meets the networks', part-way up, with the outputs at a
*    level that the INVx4 beyond could conduct on.
*  - The four dcd sit on vddb too: their reference dividers (1 Mohm across the supply, 0.7 uA
*    each) are the static current left once the buffers are off, and with en low their inputs
*    (the clock outputs) and all their nodes rest at 0 V, hi and lo too (a rail into the logic's
*    synchronisers). With en high a dcd compares the average of a clock that swings 0..vddb with
*    fractions of its own supply, vddb: the ratio holds (on vdd it would read a 5 mV drop as about
*    0.4 points of duty). Its clk input (the reference) only meets gates.
*  - Why a header, not an NMOS footer (about a third fewer fins for the same drop): d2s_buf's
*    PMOS bulks sit on its vdd pin, so a header switches the buffers' n-well with their supply,
*    which a layout can draw as a well of its own; a footer would put the NMOS bulks (the common
*    substrate) on a switched rail. The buffers' ports stay inp inn out vdd vss.
*
* Sizes and their reasons:
*  - Nhdr 512 fins at l=21n: a one-fin pmos_lvt at |vgs| = vdd and 5 mV across it is 5.2 kohm
*    (ff -20 C) to 10.9 kohm (ss 105 C) (an operating point of one device, the corner's header):
*    512 fins give 10 to 21 ohm, so the eight networks' running current (about 250 uA at tt and ss
*    in the power bench; the dcd add about 6 uA) drops about 3 to 5 mV. Leakage off: 5.7 nA a fin at ff 105 C, about 3 uA.
*    l=21n, not 42n: 42 nm has 1.2 to 1.4 times the resistance a fin (so as many more fins).
*  - Nclp 2 fins: holds vddb near vss against the header's leakage (up to 2.9 uA through about
*    2.5 kohm: 5.7 to 7.1 mV at 105 C, under 0.02 mV at -20 C, measured).
*  - Ninv 1 fin each: en is static while the macro runs; the header's gate (512 fins) then charges
*    over a few hundred ps, which slows the inrush into the discharged domain on en rising.
.subckt d2s_supply en vdd vddb vss params: wmult=1
Ninvn enb en vss vss nmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ninvp enb en vdd vdd pmos_lvt l=21n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Nhdr vddb enb vdd vdd pmos_lvt l=21n nfin=512 asej=2.35e-13 adej=4.7e-13 psej=2.432e-05 pdej=4.864e-05
Nclp vddb enb vss vss nmos_lvt l=21n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=9.5e-08 pdej=1.9e-07
Cw_enb enb vss {cwire*cscale*wmult}
Cw_vddb vddb vss {cwire*cscale*wmult}
.ends d2s_supply
