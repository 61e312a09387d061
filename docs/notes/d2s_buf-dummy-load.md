# d2s_buf: the dummy buffer input lacked the second stage's load

Seen (read from the netlists): the dummy buffer inputs on ring stages 1 and 3 were hand copies of
d2s_buf's first stage (coupling capacitors, self-biased inverters, feedback resistors) kept in the
macro's file, with the first inverters' outputs carrying only their wires. In the buffer those
outputs drive the second stage (two 3-fin inverters), which sets the first stage's gain and so the
Miller part of the input capacitance: the dummies loaded their stages less than the real buffers
loaded stages 0 and 2.

Cause: a copy of the input devices without their load.

Fix: the buffer's input network is one subcircuit, d2s_in (ip/d2s_buf.sp): stages 1 and 2 and the
latch, used by d2s_buf itself (with stage 3 after it) and by d2s_dummy (d2s_in alone). The split
leaves no source or drain net across the boundary, so the junction rule gives the same diffusions
as in the flat cell. tests/test_dummies.py fails when a dummy differs from its leaf's input network.

Load compared (benches/blocks/dummy_load.sp, schematic; a 4 GHz sine stand-in for a ring stage at
vdd - 0.15 V common mode, 0.12 V amplitude a side; input capacitance C = <i dv/dt> / <(dv/dt)^2>
over 4 to 12 ns, large signal; each corner at its own temperature; 1.2 to 2.5 core-minutes a run):

| corner | div2 / div2_dummy, fF a side | d2s_buf / d2s_dummy, fF a side | bbpd clocked / clk low / bbpd_dummy, fF a side | dummy - real: div2, d2s, bbpd |
|---|---|---|---|---|
| tt 25 C | 0.2955 / 0.2954 | 0.4563 / 0.4556 | 1.410 / 1.403 / 1.404 | -0.03 %, -0.15 %, -0.18 % |
| ss 105 C | 0.2912 / 0.2911 | 0.4353 / 0.4347 | 1.196 / 1.190 / 1.191 | -0.03 %, -0.13 %, -0.15 % |
| ff -20 C | 0.3077 / 0.3076 | 0.4848 / 0.4840 | 1.712 / 1.709 / 1.709 | -0.02 %, -0.15 %, -0.05 % |

The peak-to-peak input charge of one side at
tt: div2 0.0832 / dummy 0.0831 fC, d2s_buf 0.1134 / dummy 0.1134 fC, bbpd clk low 0.337 / dummy
0.338 fC (clocked 0.608 fC: the decisions' kickback, which a dummy does not make).

The detector's figures are for its input network as it stands in these runs (N1, N2, Nc1, Nc2 at
16 fins each, Ntail 16: the detector's input pair was enlarged for its offset): 1.2 to 1.7 fF a
side, about 0.044 fF a fin of gate as the 0.17 fF of the earlier 2-fin pair (deck bbpd, ac). The
tt and ss runs, repeated, gave the same figures to the last digit.
