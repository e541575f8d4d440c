# =============================================================================
# constraint.sdc  Timing of the PLL controller (ps and fF, the kit's units)
# =============================================================================
current_design pll_ctrl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
# ref_clk: the 250 MHz reference
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
# fb: the divided oscillator, 250 MHz at lock; the highest band's top at ff,
# 7.13 GHz over 14, is 509 MHz, so 1900 ps (526 MHz) bounds it
create_clock -name fb -period 1900 [get_ports fb]
# clock jitter and the tree's spread, a bound for setup and for hold
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
# fb_count crosses in Gray code through two flops, lock_detect's watchdog
# through a toggle and two flops: the two clocks have no phase relation
set_clock_groups -asynchronous -group {ref_clk} -group {fb}

# -----------------------------------------------------------------------------
# Inputs and outputs, a fifth of the reference period each side
# -----------------------------------------------------------------------------
set io_delay 800
set inputs [list rst_n win reg_wr {reg_addr[*]} {reg_wdata[*]} {order[*]}]
foreach port $inputs {
  set_input_delay $io_delay -clock ref_clk [get_ports $port]
}
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports $inputs]

# -----------------------------------------------------------------------------
# Derate: 5 % either side on every cell and net, at every step
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05
