###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
set_clock_uncertainty -setup 50.0000 ref_clk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0700
