* an instance with a node after its parameters (written for tests/test_netlist.py)
.subckt top a b
x1 a wmult=1 b cell
.ends top
