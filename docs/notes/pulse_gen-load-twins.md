# pulse_gen: NAND inputs on the taps skew e_off; keeper stages set the polarity

Seen (scratch deck, tt): with rail inverters of nfin 2 and combiner NANDs of nfin 3, e_off = +0.5 ps
where nfin 2 NANDs gave +0.27 ps; with nfin 3 rails and nfin 3 NANDs (same input load), +0.1 ps.

Cause: the clk tap (a6) and the end tap (b10) each carry a NAND input, heavier than the rail
inverter that loads every other node. The extra delay d at a6 moves clk_bb by d, and the extra d at
b10 moves the pulse centre by d/2: e_off grows by d/2.

Fix: load twins. A dummy inverter of the extra fins (2) on b6, the rail node between the middle
and the end, gives the end a second d; and a dummy of the NAND's size (4) on b2 balances the pulse
NAND on a2, so the split stage sees equal loads on both rails.

Also seen: three split stages instead of two put the true rail's rising edge on the reference's
falling edge (delay_ps of -1.95 ns in the scratch deck): the number of split stages must be even.
