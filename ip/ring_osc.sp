* ring_osc: the four-stage differential ring oscillator with its bands, tail DAC, replica bias and
* injection switch (a level above the leaves: included by the decks, not listed as a cell).
*
* Ports: p0 n0 .. p3 n3 (stage K's outputs; stage 0 is the injected one; stage K+1's input is stage
*        K's output, and stage 0 takes stage 3's output crossed, the ring's one inversion; each
*        stage adds 45 degrees, so (p0, n0) and (p2, n2) are in quadrature), pulse (injection, CMOS),
*        ibias (20 uA into the pin), en, b5..b0 (band, NB = 6: code up = frequency down), d9..d0
*        (DAC, ND = 10: code up = frequency up), vbn (out: the tails' bias, set by tail_dac and taken
*        by replica_bias and the four ring_cell tails; brought out for a block whose timing must
*        follow the ring, such as a pulse generator that mirrors the tails' current, on gates only:
*        no load beyond gate capacitance and leakage may hang on it), vdd vss.
* Needs ip/ring_cell.sp, ip/band_bank.sp, ip/tail_dac.sp, ip/replica_bias.sp, ip/inj_switch.sp.
* Every stage carries one band_bank and one inj_switch (the real one on stage 0, dummies with their
* gate at vss on stages 1 to 3), so all four see the same load. wmult passes to every instance;
* this level drives no net of its own (every net here is a leaf's port, loaded inside the leaf).
.subckt ring_osc p0 n0 p1 n1 p2 n2 p3 n3 pulse ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ vbn vdd vss params: wmult=1
xc0 n3 p3 p0 n0 vbp vbn vdd vss ring_cell wmult={wmult}
xc1 p0 n0 p1 n1 vbp vbn vdd vss ring_cell wmult={wmult}
xc2 p1 n1 p2 n2 vbp vbn vdd vss ring_cell wmult={wmult}
xc3 p2 n2 p3 n3 vbp vbn vdd vss ring_cell wmult={wmult}
xbk0 p0 n0 b5 b4 b3 b2 b1 b0 vdd vss band_bank wmult={wmult}
xbk1 p1 n1 b5 b4 b3 b2 b1 b0 vdd vss band_bank wmult={wmult}
xbk2 p2 n2 b5 b4 b3 b2 b1 b0 vdd vss band_bank wmult={wmult}
xbk3 p3 n3 b5 b4 b3 b2 b1 b0 vdd vss band_bank wmult={wmult}
xinj0 p0 n0 pulse vss inj_switch wmult={wmult}
xinj1 p1 n1 vss vss inj_switch wmult={wmult}
xinj2 p2 n2 vss vss inj_switch wmult={wmult}
xinj3 p3 n3 vss vss inj_switch wmult={wmult}
xdac ibias d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en vbn vdd vss tail_dac wmult={wmult}
xrep vbn vbp en vdd vss replica_bias wmult={wmult}
.ends ring_osc
