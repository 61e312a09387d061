* Candidate, not in the macro (docs/notes/d2s_buf-mismatch-2.md): ip/d2s_buf.sp of commit 90e23e7, stages 1 and 2 and the latch at four times the fins.
* d2s_buf: differential-to-CMOS output buffer, one per output phase.
*
* Ports: inp inn (one ring stage's differential outputs: each side swings about 0.2-0.4 V below
* vdd, near-sinusoidal, 3.2-4.8 GHz), out (CMOS, high while inp > inn; drives the kit INVx4 of
* the forwarded-clock driver), vdd, vss.
*
* Topology (three stages, 20 devices: 16 transistors, 2 capacitors, 2 resistors, and wire loads):
*  1. AC coupling and resistor-fed-back inverters, one per side (Cca/Ccb, N1a*/N1b*, Rfa/Rfb).
*     The coupling capacitor removes the ring's common mode (vdd-0.1 .. vdd-0.25 V), which an
*     inverter could not switch around; Rf holds each inverter's input near its own trip point,
*     so the coupled sine is cut near its centre. Rf holds the average of the clipped output at
*     the input's bias, so a side's threshold offset is not cancelled: part of it moves that
*     side's duty (sizes, below). Nominally the duty is symmetric: both sides are identical, and
*     no stage decides on an absolute level.
*  2. Two inverters (N2a*, N2b*) into a weak cross-coupled pair (NL*): the pair makes c and d
*     switch together at the crossing of the two sides (pseudo-differential decision, each side's
*     residual error averaged with the other's), and it resolves the static state (ring off) to
*     full levels, so that stage 3 and the INVx4 draw no crowbar current.
*  3. Output inverter (N3*) from d drives the INVx4; an identical inverter on c (N3d*, output
*     dum) gives c and d equal loads, so that the latch stays symmetric.
*
* Sizes and their reasons (a candidate of this branch: stages 1 and 2 and the latch at four times
* the fins of the sizes before it, 2n/3p, 3 and 1; docs/notes/d2s_buf-mismatch-2.md):
*  - Mismatch sets the sizes. A threshold offset dVm of a self-biased stage 1 moves each of its
*    output's edges by about +-pi*dVm/(w*(pi*A + vdd)) (A the coupled amplitude, about 0.085 V;
*    about 120 ps/V at 4 GHz), the two edges in opposite directions; stage 2's offset moves them
*    by dVm2 over stage 1's output slope. Every offset sigma falls as sqrt(2/nfin), so four times
*    the fins on every device before stage 3 halves the spread: the quadrature rows need about
*    1 ps of spacing sigma and 0.5 % of duty sigma, about half of what the sizes before gave.
*    The internal ratios (2:3 in stage 1, stage 2 three times the latch) and so the nominal
*    waveforms are those of the sizes before; stage 3 is unchanged (its offsets move both edges
*    of out alike and by a tenth of stage 1's).
*  - Cc = 8 fF: four times the input gate, so the same fraction (about 70 %) of the ring's swing
*    reaches stage 1. The cost is the load on the ring: 2.56 fF a side at 4.0 GHz (2.95 fF at
*    3.2 GHz, 2.32 fF at 4.8 GHz; small-signal, by ac at the bias point) against 0.71 fF before.
*  - Rf = 250 kohm: the input node holds four times the capacitance, so a quarter of the
*    resistance keeps the high-pass corner near 0.3 GHz (estimate) and the bias's settling near
*    2 ns at start-up; a 600 MHz CMOS-level input still passes (its 0.7 V step is far larger than
*    the droop over a half period).
*  - Stage 1: 8 NMOS / 12 PMOS fins. The self-bias forces the average of the inverter's clipped
*    output to equal its input bias, which pulls the duty toward Vm/vdd; the 2:3 ratio puts the
*    trip point at 0.50-0.52 vdd over the corners and temperatures (2n/2p sat at 0.48 vdd and gave
*    49.1 % duty, docs/notes/d2s_buf-trip-point.md).
*  - Stage 2: 12 fins each, three times the latch's drive, so that it overturns the latch on
*    each edge with little added delay; latch 4 fins at l=42n (half drive of a 21 nm fin), strong
*    enough to pull c and d to within 0.1 V of the rails when the inputs are static.
*  - Stage 3: 4 NMOS / 5 PMOS fins: a fan-out near 3 into the INVx4 input (about 2.4 fF with
*    wire), rise and fall at out about 7.5 ps (20-80 %); the extra PMOS fin evens rise and fall.
* Static inputs (ring off): stage 1 rests at its trip point and stage 2 against the latch, so
* the buffer draws about 255 uA at tt (74 uA with the sizes before; both with the inputs at
* vdd - 0.15 V, the INVx4 input at a rail, no crowbar there).
*
* This file holds three subcircuits:
*   d2s_in     the input network: stages 1 and 2 and the latch (coupling, self-biased inverters,
*              the inverters into the latch, the latch): everything a ring stage sees of a buffer.
*   d2s_buf    the buffer: d2s_in and stage 3.
*   d2s_dummy  a dummy tap for the ring stages that carry no buffer: d2s_in alone, so that its
*              load on the ring is the real buffer's by construction (one netlist, used twice).
*   Stage 2 and the latch are part of the input network because they are stage 1's load, which
*   sets stage 1's gain and so the Miller part of the input capacitance; the split leaves no
*   source or drain net across the boundary (c and d reach stage 3's gates only), so the junction
*   rule sees the same diffusions as in one flat cell. In the dummy c and d carry their wires and
*   no stage 3 (three stages from the ring).
* d2s_in: the buffer's input network. Ports: inp inn (in), c d (out, the latch nodes), vdd vss.
* d2s_buf and d2s_dummy both use it: a change here changes the dummy alike.
.subckt d2s_in inp inn c d vdd vss params: wmult=1
Cca inp ga {8f*cscale}
Ccb inn gb {8f*cscale}
N1an a ga vss vss nmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
N1ap a ga vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=5.7e-07 pdej=1.14e-06
N1bn b gb vss vss nmos_lvt l=21n nfin=8 asej=3.672e-15 adej=7.344e-15 psej=3.8e-07 pdej=7.6e-07
N1bp b gb vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=1.102e-14 psej=5.7e-07 pdej=1.14e-06
Rfa a ga {250k*rscale}
Rfb b gb {250k*rscale}
N2an c a vss vss nmos_lvt l=21n nfin=12 asej=5.508e-15 adej=5.508e-15 psej=5.7e-07 pdej=5.7e-07
N2ap c a vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=5.508e-15 psej=5.7e-07 pdej=5.7e-07
N2bn d b vss vss nmos_lvt l=21n nfin=12 asej=5.508e-15 adej=5.508e-15 psej=5.7e-07 pdej=5.7e-07
N2bp d b vdd vdd pmos_lvt l=21n nfin=12 asej=5.508e-15 adej=5.508e-15 psej=5.7e-07 pdej=5.7e-07
NLan c d vss vss nmos_lvt l=42n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
NLap c d vdd vdd pmos_lvt l=42n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
NLbn d c vss vss nmos_lvt l=42n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
NLbp d c vdd vdd pmos_lvt l=42n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=1.9e-07 pdej=1.9e-07
Cw_ga ga vss {cwire*cscale*wmult}
Cw_gb gb vss {cwire*cscale*wmult}
Cw_a a vss {cwire*cscale*wmult}
Cw_b b vss {cwire*cscale*wmult}
Cw_c c vss {cwire*cscale*wmult}
Cw_d d vss {cwire*cscale*wmult}
.ends d2s_in

.subckt d2s_buf inp inn out vdd vss params: wmult=1
* --- stages 1 and 2 and the latch (the same subcircuit as d2s_dummy's)
xin inp inn c d vdd vss d2s_in wmult={wmult}
* --- stage 3 and its twin on c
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
