###############################################################################
# Created by write_sdc (test case: the two clocks of the flow's final SDC)
###############################################################################
current_design ilcm_ctrl
create_clock -name clk_ref -period 3333.0000 [get_ports {clk_ref}]
create_clock -name div8 -period 1666.0000 [get_ports {div8}]
set_propagated_clock [get_clocks {clk_ref}]
set_propagated_clock [get_clocks {div8}]
