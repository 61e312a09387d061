+ a continuation with nothing before it (written for tests/test_netlist.py)
.subckt cell a b
.ends cell
