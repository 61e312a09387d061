###############################################################################
# Created by write_sdc (test case: clk_ref only of the flow's final SDC)
###############################################################################
current_design ilcm_ctrl
create_clock -name clk_ref -period 3333.0000 [get_ports {clk_ref}]
set_propagated_clock [get_clocks {clk_ref}]
