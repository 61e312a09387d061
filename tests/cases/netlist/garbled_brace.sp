* an unbalanced brace (written for tests/test_netlist.py)
.subckt cell a b
C1 a b {cwire*cscale
.ends cell
