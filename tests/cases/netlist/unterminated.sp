* a subcircuit without its .ends (written for tests/test_netlist.py)
.subckt cell a b
R1 a b 1k
.subckt other c d
R2 c d 1k
.ends other
