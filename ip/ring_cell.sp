* ring_cell: one differential delay stage of the four-stage ring oscillator.
*
* Ports: inp inn (differential input, from the previous stage's outputs), outp outn (outputs),
*        vbp (PMOS load gate, from replica_bias), vbn (tail gate, from tail_dac), vdd vss.
*        outp follows inp (the stage does not invert); the ring gets its inversion from one crossed
*        connection in ring_osc.
*
* Topology: NMOS source-coupled pair (Nm1, Nm2) into triode PMOS loads (Nl1, Nl2, gates at vbp),
* NMOS tail current source (Nt, gate at vbn). The replica bias moves vbp so that the low level of a
* fully switched output stays at its reference; the tail DAC sets the current and so the delay.
*
* Sizing (thermal-noise result, Weigandt 1998, section 5.2.2, equations (128) and (129)):
*   L(fm) = (f0/fm)^2 * F1*kT / (Iss*(VGS-VT)),  F1 = av*xi^2/2.
*   Budget at tt, 4 GHz (bench ring, benches/ring.py, tt 25 C, schematic, with the taps' inputs):
*   - Iss = 0.97 mA per stage at DAC code 0 (ibias 20 uA times the mirror ratio 48 of tail_dac),
*     1.05 mA at code 512, 1.10 mA at code 1023 (from the ring's supply current, 4.39, 4.77 and
*     5.21 mA at 0.7 V, less the half-scale replica's share, 0.5 Iss, and ~20 uA of bias). Ring,
*     replica and DAC draw 3.07 to 3.65 mW at tt (code 0 to 1023), under the ~5 mW that the
*     macro's 10 mW leaves the ring. The phase noise falls 10 dB per decade of Iss, while a fifth or
*     sixth stage would only add current without changing the per-stage figure (the stage count
*     is fixed at four for quadrature), so the current goes into stronger stages.
*   - VGS-VT of the pair: the effective overdrive 2*Id/gm = Iss/gm at balance, ~0.13 V (gm/Id about
*     15 /V at 4 uA per fin in moderate inversion). A larger overdrive would lower the noise, but at
*     0.7 V the stage then has too little small-signal gain at balance (a four-stage ring needs more
*     than sqrt(2) per stage to start) and the tail loses its saturation headroom.
*   - av = 2 (interstage gain at balance), xi^2 = 4 (xi = 2, Weigandt's range is 2 to 3): F1 = 4.
*   - Predicted (from the formula, not a simulation): with Iss = 1.05 mA, L(1 MHz) = 72.0 dB +
*     10*log10(4 * 4.11e-21 / (1.05e-3 * 0.13)) = -87.2 dBc/Hz at 4 GHz, 25 C (-86.2 dBc/Hz at
*     105 C; with xi = 3, F1 = 9: -83.7 dBc/Hz). This is ~3 dB short of the -90 dBc/Hz aim; the
*     next 3 dB would cost another ~4 mA (about 3 mW). Injection every 16 cycles removes the ring's
*     noise below about 20 to 40 MHz, so the integrated 1-100 MHz jitter from this floor is a
*     fraction of a ps (estimate from the formula, not a simulation).
* Device reasons:
*   Nm1, Nm2 (128 fins, l=21n): ~4 uA per fin at balance, moderate inversion, for gm/Id ~15 /V and
*     so a gain above sqrt(2) at balance with a 0.2 V swing; minimum length for the least gate
*     capacitance per unit gm (the stage is cap-loaded by the band bank anyway).
*   Nl1, Nl2 (96 fins, l=21n): triode loads; the replica sets vbp (0.27 V at tt code 0, 0.25 V at
*     code 1023; ~0.2 V at ss 105 C) so that the full tail current makes the replica's fully
*     switched drop of ~0.6*vdd. 64 fins needed vbp near its floor at ss, where the load left
*     triode and more DAC current raised the swing instead of the frequency (the DAC span fell to
*     1.7 % at band 63, ss 105 C: docs/notes/ring-dac-span-ss.md); 96 fins leave vbp room to fall.
*   Nt (288 fins, l=42n): twice the minimum length for lower flicker noise and a higher output
*     resistance; sized for ~3.3 uA per fin so that its VGS (~0.35 V) leaves it saturated with
*     its drain at ~0.27 V (tt), ~0.2 V (ss) during oscillation. 288 = 2 x 144 so replica_bias holds
*     an exact 1/2 copy.
* Wire load {cwire*cscale*wmult} on every net the cell drives (outp, outn, tail).
.subckt ring_cell inp inn outp outn vbp vbn vdd vss params: wmult=1
Nm1 outn inp tail vss nmos_lvt l=21n nfin=128 asej=7.834e-14 adej=1.175e-13 psej=8.107e-06 pdej=1.216e-05
Nm2 outp inn tail vss nmos_lvt l=21n nfin=128 asej=7.834e-14 adej=1.175e-13 psej=8.107e-06 pdej=1.216e-05
Nl1 outn vbp vdd vdd pmos_lvt l=21n nfin=96 asej=4.406e-14 adej=8.813e-14 psej=4.56e-06 pdej=9.12e-06
Nl2 outp vbp vdd vdd pmos_lvt l=21n nfin=96 asej=4.406e-14 adej=8.813e-14 psej=4.56e-06 pdej=9.12e-06
Nt tail vbn vss vss nmos_lvt l=42n nfin=288 asej=2.644e-13 adej=1.763e-13 psej=2.736e-05 pdej=1.824e-05
Cw_outp outp vss {cwire*cscale*wmult}
Cw_outn outn vss {cwire*cscale*wmult}
Cw_tail tail vss {cwire*cscale*wmult}
.ends ring_cell
