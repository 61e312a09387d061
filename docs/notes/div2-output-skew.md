# div2: outp lags outn by about one inverter

Seen (benches/blocks/div2.sp, tt, 3-5 GHz): outp rising lags outn falling by 12.0 ps (div2 #1)
and 12.4 ps (div2 #2). outn is one inverter after q, outp one after qb, which is itself one after q.

Effect: the next div2 builds ck from outp and ckb from outn, so its clocks overlap by ~12 ps. The
C2MOS core fails only if an overlap lasts longer than a slave edge, the loop inverter and a master
edge together (three gate delays); no count error appeared at any corner run.

A weak cross-coupled pair across outp/outn was tried to pull the crossings together; it was removed
because it gave the outputs several DC solutions (see div2-operating-point.md).
