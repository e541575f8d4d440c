current_design pll_ctrl
set_timing_derate -early
set_timing_derate -late 1.0500
