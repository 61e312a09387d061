* a subcircuit that the file ends inside (written for tests/test_netlist.py)
.subckt cell a b
R1 a b 1k
