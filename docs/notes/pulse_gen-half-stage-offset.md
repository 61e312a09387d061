# pulse_gen: clk_bb half a stage off the pulse centre in a single inverter chain

Seen: first cut, one chain of 9 inverters (nfin 2) after the input inverter, pulse = NOR of the
chain's start and end nodes, clk_bb = a NOR replica on the 4th node. Scratch deck, reference at
the corner's fref: e_off (clk_bb rise minus pulse centre) = -0.9 ps at tt, -2.0 ps at ss, -0.2 ps at
ff; width 40 / 56 / 30 ps.

Cause: the pulse's start and end come from nodes an odd number of inversions apart (one falling,
one rising edge into the gate), so the centre lies half an inverter between two chain nodes; no
tap sits there. Sizing the clk_bb gate to make up the half stage does not track: the chain's
stages (mostly wire load, x cscale) and the NOR gates (mostly device load) scale differently over
corners (half stage 1.4 ps at tt, 2.1 ps at ss; the NOR terms moved the other way).

Fix: a complement rail. The input makes a true and a complement rail, two split stages with weak
cross-coupled inverters align their crossings, and then start (a2), middle (a6) and end (b10) are
0, 4 and 8 identical stages: the centre is on a node. Same scratch deck, final sizes: e_off within
-0.1 to +0.17 ps at tt, ss, ff and at -20 and 105 C.
