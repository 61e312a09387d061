# Ring: the frequency spreads ~2x over corners, more than cscale alone

Seen (scratch sweeps of ip/ring_osc.sp, band 0 code 0, placeholder 1.5 fF per side): tt 6.95 GHz,
ss 105 C 4.88 (0.70x), ss -20 C 5.64 (0.81x), ff -20 C 9.46 (1.36x), ff 105 C 8.63 (1.24x).
Cause: the replica holds the DC low level of a fully switched stage (vdd - r stays at 0.43-0.44 V),
but at these frequencies the stages do not switch fully, and the oscillation swing moves with the
process (0.31 V at ss, 0.24 V at ff against 0.26 V at tt); with cscale +/-20 % on the capacitors
that dominate the load, f ~ I/(C*swing) moves ~2x from ss to ff.
Fix taken: the band range at tt was widened to 2.2-8.2 GHz (CU 5.8 fF, Cfix 66 fF per side), so
that ss still reaches 4.8 GHz and ff 3.2 GHz. Cost: the top band step is ~5 % and the DAC span had
to grow to ~16-18 %, which puts Kdac at ~2.5 MHz per LSB near 4 GHz (above the 2 MHz aim).
