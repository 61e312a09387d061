# div2: outp lags outn by about one inverter

Seen (benches/blocks/div2.sp, 3-5 GHz): outp rising lags outn falling by 12.0 ps (div2 #1) and
12.4 ps (div2 #2) at tt with 2-fin output inverters; with the final 1-fin ones, 9.0-9.1 ps at tt,
12.6-12.8 ps at ss, 6.8-7.0 ps at ff. outn is one inverter after q, outp one after qb, which is itself one after q.

Effect: the next div2 builds ck from outp and ckb from outn, so its clocks overlap by 7-13 ps. The
C2MOS core fails only if an overlap lasts longer than a slave edge, the loop inverter and a master
edge together (three gate delays); in 3-5 GHz no count error appeared in any corner run of the
block deck.

A weak cross-coupled pair across outp/outn was tried to pull the crossings together; it was removed
because it gave the outputs several DC solutions (see div2-operating-point.md).
