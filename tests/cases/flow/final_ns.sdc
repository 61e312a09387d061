###############################################################################
# Created by write_sdc (test case: the clocks of final_ok.sdc in ns)
###############################################################################
current_design ilcm_ctrl
create_clock -name clk_ref -period 3.3330 [get_ports {clk_ref}]
create_clock -name div8 -period 1.6660 [get_ports {div8}]
set_propagated_clock [get_clocks {clk_ref}]
set_propagated_clock [get_clocks {div8}]
