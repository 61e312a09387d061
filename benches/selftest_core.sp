* selftest_core: the part of the macro that the band search acts on and reads, for the short
* self-test bench (benches/selftest.py short). A bench composition of the IP's own leaves (nothing
* here is sized: every device is in the leaves), included by the short deck only.
*
* What it holds, as in ip/ilcm_analog.sp:
* - ring_osc whole: four ring_cell stages, their four band_bank, tail_dac, replica_bias and the four
*   inj_switch. The real switch's gate (pulse) is tied to vss here; its port vbn (the tails' bias) is
*   on the net vbn, which nothing else takes, as in the macro.
* - The divider chain on stage 1: three div2, reset by den, div8 out. The dummy first dividers
*   (div2_dummy) on stages 0, 2 and 3, on den.
* - On every stage the input network of each tap that the macro has there, so each stage carries the
*   same load as in the macro: bbpd_dummy on stages 0 to 3 (the macro has the real bbpd on 0 and 2,
*   dummies on 1 and 3) and two d2s_dummy on each stage (the macro has the real d2s_buf on 0 and 2,
*   dummies on 1 and 3).
* What it leaves out, and why none of it acts on the band search:
* - pulse_gen and the kit AND2 before it: with inj_en low (OFF, BIAS, BAND, FINE and FAIL all hold
*   it low) the AND2 holds pulse_gen's input low, so pulse stays at vss (pu_g = NAND(a2, b10) high)
*   and clk_bb low. Tying pulse to vss is that state; the trim pins tr4..tr0 reach only pulse_gen.
* - the two bbpd and the XOR: with clk_bb low a bbpd rests precharged with its tail off, which is
*   what bbpd_dummy holds (its input devices with the tail gate at vss); bb is read only in
*   acquisition, tracking and calibration, which the search does not reach.
* - the output stages of the four d2s_buf and the four dcd behind them: they hang on the buffers'
*   outputs, not on the ring; the ring sees the buffers' input networks (kept as d2s_dummy). The
*   duty flags are read only by the monitor, which judges nothing outside LOCKED (CTRL.mon_all 0).
* Ports: vdd vss ibias en den b5..b0 d9..d0 div8. The ring's stage outputs are p0 n0 .. p3 n3
* inside (the bench kicks p0 and reads p0 - n0).
* Every net driven at this level: none (each is a leaf's port, loaded inside the leaf).
.subckt selftest_core vdd vss ibias en den b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 div8
+ params: wmult=1
xring p0 n0 p1 n1 p2 n2 p3 n3 vss ibias en b5 b4 b3 b2 b1 b0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vbn vdd vss
+ ring_osc wmult={wmult}
* --- detector input networks, one a stage
xbb0 p0 n0 vdd vss bbpd_dummy wmult={wmult}
xbb1 p1 n1 vdd vss bbpd_dummy wmult={wmult}
xbb2 p2 n2 vdd vss bbpd_dummy wmult={wmult}
xbb3 p3 n3 vdd vss bbpd_dummy wmult={wmult}
* --- output-buffer input networks, two a stage
xod0a p0 n0 vdd vss d2s_dummy wmult={wmult}
xod0b n0 p0 vdd vss d2s_dummy wmult={wmult}
xod1a p1 n1 vdd vss d2s_dummy wmult={wmult}
xod1b n1 p1 vdd vss d2s_dummy wmult={wmult}
xod2a p2 n2 vdd vss d2s_dummy wmult={wmult}
xod2b n2 p2 vdd vss d2s_dummy wmult={wmult}
xod3a p3 n3 vdd vss d2s_dummy wmult={wmult}
xod3b n3 p3 vdd vss d2s_dummy wmult={wmult}
* --- divider chain on stage 1, reset by den; dummy first dividers on stages 0, 2, 3
xdv1 p1 n1 dv1p dv1n den vdd vss div2 wmult={wmult}
xdv2 dv1p dv1n dv2p dv2n den vdd vss div2 wmult={wmult}
xdv3 dv2p dv2n div8 dv3n den vdd vss div2 wmult={wmult}
xdd0 p0 n0 den vdd vss div2_dummy wmult={wmult}
xdd2 p2 n2 den vdd vss div2_dummy wmult={wmult}
xdd3 p3 n3 den vdd vss div2_dummy wmult={wmult}
.ends selftest_core
