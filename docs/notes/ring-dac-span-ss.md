# Ring: at ss the DAC's extra current raised the swing, not the frequency

Seen (bench ring, benches/ring.py, schematic, RING_BANDS=0,1,62,63, run v3 of
docs/notes/ring-range-junctions.md): with 64-fin PMOS loads, ss 105 C, the DAC span (code 0 to
1023) was 4.5 % at band 0 and 1.7 % at band 63, while the tail current rose ~+20 %. With 96-fin
loads (run v2) the swing at ss 105 C still rose from 0.24 to 0.30 V (peak to peak, p0) as the code
went from 0 to 1023, with vbp falling only from 0.215 to 0.181 V.

Cause: the replica holds the low level of a fully switched stage by lowering vbp as the current
grows. At ss (0.665 V, slow PMOS) a 64-fin load needs vbp near its floor already at code 0, so the
load's overdrive is small and the PMOS leaves triode at the swing's top: more current then mostly
raises the swing (f ~ I / (C V)), and the replica cannot lower vbp further.

Fix: 96-fin loads (a 48-fin replica load), which leave vbp 0.2 V or more at ss with room to fall,
plus the 6-bit bank, whose steps are half as large, so a DAC span of ~9 % covers the largest
band step (~3 %) with margin. The swing still rises with code (the load is not an ideal resistor
at 0.665 V), which is why the DAC's span is ~9 to 11 % for +13 % tail current.
