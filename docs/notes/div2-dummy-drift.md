# div2: the dummy divider input had drifted from the divider

Seen (read from the netlists): the dummy divider inputs on ring stages 0, 2 and 3 were hand copies
of div2's input devices kept in the macro's file; their bias resistors were still 400 kohm after
div2's had gone to 200 kohm (docs/notes/div2-startup.md), and their junction areas were the ones
of an older count. The stage with the real divider and the stages with dummies then carried
different input networks, against the rule that every stage carries the same load.

Cause: two copies of one network, edited in one place.

Fix: div2's input network is one subcircuit, div2_in (ip/div2.sp), used by div2 itself and by
div2_dummy, which is div2_in alone (its clocks and enb carry their wires only). The dummy also
takes en, so that with en low it is off as the real divider is. tests/test_dummies.py compares
every dummy with its leaf's input network and fails on any difference of an element's name,
model, length, fins or value.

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
