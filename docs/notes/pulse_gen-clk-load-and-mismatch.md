# pulse_gen: e_off depends on the bbpd's clock load, and on mismatch

Seen (benches/blocks/pulse_gen.sp): with clk_bb loaded by two StrongARM clock inputs of the sizes in
the deck (about 0.69 fF of gate charge), e_off is -0.10 to +0.17 ps over tt, ss, ff, -20 and 105 C;
with 1.5 fF a detector instead (2.31 fF more), e_off_heavy_ps = 3.78 at tt, 5.68 at ss, 2.57 at ff.
A scratch run at tt over 20 fixed seeds (delvtrand on every device, sigma 15 mV x sqrt(2/nfin)):
e_off mean -0.09 ps, standard deviation 0.69 ps, largest 1.65 ps; width 32.2 +/- 0.7 ps.

Cause: pulse and clk_bb are held equal by identical combiners driving equal loads (the injection
switch plus the Nld gate load on pulse against the two clock inputs on clk_bb), so any load that
the dummy does not mirror shifts clk_bb alone, about 1.6 ps per fF at tt. Mismatch shifts the
rails' crossing and the two combiners independently.

Not fixed here: Nld must follow the bbpd's real clock load (resize it when the bbpd is sized);
doubling every device of the split stages and combiners should bring the mismatch spread to about
0.5 ps (not run).

Update (boosted output stage, docs/notes/injection-boost.md): pulse no longer has a CMOS driver
like clk_bb's, so Nld moved to clk_bb (NMOS and PMOS nfin 3) as a trim, and a twin of the
bottom-plate driver's gate (Nckb) sits on ck_g. With two real bbpd on clk_bb and the real 48-fin
switch on pulse (deck pulse_gen): e_off -0.98 to +0.27 ps over tt, ss, ff, -20 and 105 C;
1.5 fF more a detector: +3.7 to +6.3 ps. The mismatch spread above was not rerun.

Update (unboosted pulse, trim): Nld (drain-source-shorted MOS capacitors on clk_bb, which hurt the
operating point at -20 C) was removed; pulse and clk_bb now have copies of one driver, and the
clock's place is set by its tap (a2), two trim-path stages and the 5-bit unit-cell trim
(docs/notes/pulse_gen-trim.md, docs/notes/bbpd-null-offset.md).
