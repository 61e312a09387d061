* CANDIDATE, NOT USED BY THE MACRO: a DC-coupled first stage for d2s_buf, tried as a design
* alternative (docs/notes/d2s_buf-dc-candidate.md). Same ports and subcircuit names as
* ip/d2s_buf.sp, so that a deck can include this file in its place; the product keeps
* ip/d2s_buf.sp. Kept here so that the next attempt starts from it.
*
* d2s_buf (candidate): differential-to-CMOS output buffer, one per output phase.
* Ports: inp inn (one ring stage's differential outputs, common mode about vdd-0.1 .. vdd-0.25 V,
* each side swinging 0.2-0.4 V, 3.2-4.8 GHz), out (CMOS, high while inp > inn), vdd, vss.
*
* Topology (three stages):
*  1. Two NMOS differential pairs with PMOS current-mirror loads, DC-coupled to the ring stage
*     (no coupling capacitor, no self-bias): amp A (N1a*) gives a, low while inp > inn;
*     amp B (N1b*), the same amp with its inputs swapped, gives b, high while inp > inn.
*     The decision is made on the differential input itself, so a threshold offset of the stage
*     is an input offset Vos, which moves the two crossings of a cycle by -Vos/slope and
*     +Vos/slope: the duty error is about Vos / (pi * Ad) (Ad the differential amplitude),
*     against the committed buffer's self-biased inverters, whose offset goes into the duty in
*     full (docs/notes/d2s_buf-mismatch.md). Each pair's offset falls with its fins.
*     Tails: one NMOS each with its gate at vdd (no bias pin on the buffer), l=42n.
*  2. As in ip/d2s_buf.sp: two inverters (N2a*, N2b*) into a weak cross-coupled pair (NL*), so
*     that c and d switch together (each edge of out then carries one rising and one falling amp
*     output, which evens the two amps' slews) and the static state resolves to full levels.
*  3. As in ip/d2s_buf.sp: the output inverter on d, its twin on c.
*
* Sizes and their reasons:
*  - Pair devices 16 fins each (32 fins of pair gate on each input, one device in each amp):
*    the pair's offset is sqrt(2) x 15 mV x sqrt(2/16) = 7.5 mV sigma an amp at the
*    specification's vt_sigma_2fin, and the latch averages the two amps (about 5.3 mV); at a
*    differential amplitude of about 0.3 V that is about 0.6 % of duty sigma (estimate), against
*    0.85 % for the committed buffer. The cost is the input capacitance (measured by the block
*    mismatch run's ac case) and the stage's current.
*  - Mirror loads 4 fins each: a lower gm/I than the pair (diode-connected, larger overdrive), so
*    that their own offset adds less than the pair's; 4 fins hold the output's swing at the
*    stage's current.
*  - Tails 4 fins at l=42n with the gate at vdd: in triode at the tail node (about 0.25 V at
*    tt), some 100 uA an amp (set by the block run; it follows the input common mode).
*  - Stages 2 and 3 and the latch as committed (their reasons in ip/d2s_buf.sp).
.subckt d2s_in inp inn c d vdd vss params: wmult=1
* --- amp A: a low while inp > inn (inn on the diode side)
N1ad xa inn ta vss nmos_lvt l=21n nfin=16 asej=9.792e-15 adej=1.469e-14 psej=1.013e-06 pdej=1.52e-06
N1ao a inp ta vss nmos_lvt l=21n nfin=16 asej=9.792e-15 adej=1.469e-14 psej=1.013e-06 pdej=1.52e-06
N1at ta vdd vss vss nmos_lvt l=42n nfin=4 asej=1.836e-15 adej=2.448e-15 psej=1.9e-07 pdej=2.533e-07
N1apd xa xa vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
N1apo a xa vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
* --- amp B: b high while inp > inn (inp on the diode side)
N1bd xb inp tb vss nmos_lvt l=21n nfin=16 asej=9.792e-15 adej=1.469e-14 psej=1.013e-06 pdej=1.52e-06
N1bo b inn tb vss nmos_lvt l=21n nfin=16 asej=9.792e-15 adej=1.469e-14 psej=1.013e-06 pdej=1.52e-06
N1bt tb vdd vss vss nmos_lvt l=42n nfin=4 asej=1.836e-15 adej=2.448e-15 psej=1.9e-07 pdej=2.533e-07
N1bpd xb xb vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
N1bpo b xb vdd vdd pmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
* --- stage 2 and the latch (as in ip/d2s_buf.sp)
N2an c a vss vss nmos_lvt l=21n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.425e-07 pdej=1.425e-07
N2ap c a vdd vdd pmos_lvt l=21n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.425e-07 pdej=1.425e-07
N2bn d b vss vss nmos_lvt l=21n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.425e-07 pdej=1.425e-07
N2bp d b vdd vdd pmos_lvt l=21n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=1.425e-07 pdej=1.425e-07
NLan c d vss vss nmos_lvt l=42n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
NLap c d vdd vdd pmos_lvt l=42n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
NLbn d c vss vss nmos_lvt l=42n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
NLbp d c vdd vdd pmos_lvt l=42n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=4.75e-08 pdej=4.75e-08
Cw_xa xa vss {cwire*cscale*wmult}
Cw_xb xb vss {cwire*cscale*wmult}
Cw_ta ta vss {cwire*cscale*wmult}
Cw_tb tb vss {cwire*cscale*wmult}
Cw_a a vss {cwire*cscale*wmult}
Cw_b b vss {cwire*cscale*wmult}
Cw_c c vss {cwire*cscale*wmult}
Cw_d d vss {cwire*cscale*wmult}
.ends d2s_in

.subckt d2s_buf inp inn out vdd vss params: wmult=1
* --- stages 1 and 2 and the latch
xin inp inn c d vdd vss d2s_in wmult={wmult}
* --- stage 3 and its twin on c (as in ip/d2s_buf.sp)
N3n out d vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
N3p out d vdd vdd pmos_lvt l=21n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=2.375e-07 pdej=4.75e-07
N3dn dum c vss vss nmos_lvt l=21n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.9e-07 pdej=3.8e-07
N3dp dum c vdd vdd pmos_lvt l=21n nfin=5 asej=2.295e-15 adej=4.59e-15 psej=2.375e-07 pdej=4.75e-07
Cw_out out vss {cwire*cscale*wmult}
Cw_dum dum vss {cwire*cscale*wmult}
.ends d2s_buf

* d2s_dummy: a dummy buffer tap, d2s_in alone. Ports: inp inn (the ring stage), vdd vss.
.subckt d2s_dummy inp inn vdd vss params: wmult=1
xin inp inn c d vdd vss d2s_in wmult={wmult}
.ends d2s_dummy
