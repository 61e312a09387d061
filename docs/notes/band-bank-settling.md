# The band bank's switch nodes settle over about 120 ns after an operating point

Seen (2026-12-21; schematic; a nominal 40 ns free run at tt, the quadrature bench's deck, and the
ring bench's settling probe, benches/ring_settle_probe.py): every bias node (vbp, vbn, the replica
bias and tail DAC inside) is within 0.3 mV of its end value 2 ns after the operating point, but the
band bank's switch nodes (a_j and c_j, held to vss by 1 Mohm behind C_j of 3.8 to 122 fF) start 95 mV
below to 247 mV above it: the ring moves from its DC point to its oscillating common mode through
C_j. They decay with 1 Mohm x C_j, up to about 122 ns for bit 5 (150 mV left at 36 ns), and the free
frequency falls 0.6 % from 4 to 40 ns (4.0165 to 3.9932 GHz).
What it costs: every bench that starts a ring from its operating point reads a frequency that still
moves (the ring sweep now settles each point, docs/notes/ring-sweep-settled.md; the loop and wire2x
benches run 20 and 100 ns free first; the quadrature bench's seeds pull in over more cycles than its
budget has, docs/notes/quadrature-bench.md).
Cause: the bleed resistors' value, chosen for the bank's off-state leakage and Q, not for settling.
Fix (not made; a circuit change of band_bank and every row's rerun): a bleed a tenth of the value
on the switch nodes (12 ns), or the off node held by a long-channel device switched with the bit,
with the bank's Q and the range rows rerun. A bench can start the nodes settled with an .ic from a
nominal run (the quadrature attempt of the note above), which hides the cost, not the cause.
