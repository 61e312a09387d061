# Timing constraints of ilcm_ctrl for the asap7 flow. Units are asap7's: ps and fF.
# Read by the flow (SDC_FILE) and by flow/sta.tcl, which times the routed layout one corner at a time.

current_design ilcm_ctrl

# ---- Clocks
# clk_ref: the reference at 300 MHz, the top of its 200 to 300 MHz range.
set ref_period 3333
# div8: the ring divided by 8, 600 MHz at most (4.8 GHz / 8).
set div_period 1666
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name div8 -period $div_period [get_ports div8]

# ---- On-chip variation: 5 % early and late, on cell and net delays (flow/sta.tcl sets the same
# again before it reads the slacks; here, the flow repairs against it too).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Boundary: kit buffers drive the inputs, each output drives a few fF of wire and pins.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# ---- Crossing div8 -> clk_ref (ilcm_edge_count): a bound, not a false path.
# The counter's word is registered in the div8 domain as a Gray code (one bit changes a div8 edge)
# and sampled by a two-flop synchroniser on clk_ref (ilcm_sync). A sample is coherent (the count
# before or after one edge) only if the bits' paths differ by less than one div8 period, so the data
# path from the div8 registers to the first clk_ref stage is held to one div8 period, clock latency
# left out (a bus-skew bound: OpenSTA has no set_bus_skew). Hold between unrelated clocks has no
# meaning and is dropped. The same bound covers div16 (the binary counter's LSB), which crosses into
# its own single-bit two-flop synchroniser (STATUS bit 14) and needs no more than a bound.
# No path runs from clk_ref into div8: the div8 domain's reset release is synchronised to div8 from
# rst_n itself, so no exception is written for that direction.
set_max_delay -ignore_clock_latency -from [get_clocks div8] -to [get_clocks clk_ref] $div_period
set_false_path -hold -from [get_clocks div8] -to [get_clocks clk_ref]

# ---- Asynchronous inputs: bb (ilcm_track), dcd_hi and dcd_lo (ilcm_monitor) each go through a
# two-flop synchroniser on clk_ref, and rst_n asserts at once and is released through two flops in
# each domain (ilcm_ctrl, ilcm_edge_count). They keep a bound, not a false path: the input delay of
# 0 names a clock so that the path is timed, the wire to the first stage is held to one reference
# period, and their hold / removal checks (no meaning for an asynchronous edge) are dropped.
set async_inputs [get_ports {bb dcd_hi[*] dcd_lo[*] rst_n}]
set_input_delay 0 -clock clk_ref $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $ref_period
set_false_path -hold -from $async_inputs

# ---- The register port, on clk_ref: 20 % of the period outside the block on each side (the
# other 80 % is the block's own), for setup and hold alike.
set io_pct 0.20
set io_delay [expr {$ref_period * $io_pct}]
set_input_delay $io_delay -clock clk_ref [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay $io_delay -clock clk_ref [get_ports {reg_rdata[*]}]

# ---- Outputs to the macro (codes and enables) and the flags: each a flop or a multiplexer of
# flops on clk_ref (rtl/ilcm_ctrl.sv). The macro takes them as levels; they get the register port's
# budget so that every output path is timed.
set_output_delay $io_delay -clock clk_ref \
    [get_ports {en den inj_en band[*] dac[*] trim[*] lock lol cal_fail st_fail}]
