# d2s_buf: input capacitance against the first stage's size

Seen (ac at the operating point, one side driven, scratch deck and benches/blocks/d2s_buf.sp at tt):
1-fin first stage with Cc 1.5 fF: 0.18-0.28 fF; 2n/2p with Cc 2 fF: 0.50-0.66 fF; 2n/3p with
Cc 2 fF (committed): 0.65 fF at 4.8 GHz, 0.71 fF at 4.0 GHz, 0.80 fF at 3.2 GHz; 3n/3p: 0.81-0.96 fF.

Cause: the load is mostly the first inverter's gate-drain capacitance multiplied by its gain
(Miller); it falls with frequency as that gain rolls off. Raising Cc from 2 to 3 fF changed it
little, because the gate side, not Cc, limits it.

Outcome: the committed cell is at the 0.7 fF aim at 4 GHz and 0.1 fF above it at 3.2 GHz
(small-signal figure, the largest; the large-signal charge per swing is lower).
