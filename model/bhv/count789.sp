* ==============================================================================
* count789.sp  Behavioural 7/8/9 counter with select
* ==============================================================================
.subckt count789 clk sel0 sel1 fb vdd vss

Ain    [clk sel0 sel1] [clkd s0 s1]     count_in

* one divider for each ratio
Adiv7  clkd f7                          count_div7
Adiv8  clkd f8                          count_div8
Adiv9  clkd f9                          count_div9

* ratio select
Apick7 [s0 s1]        pick7             count_nor
As1bar s1             s1bar             count_inv
Apick8 [s0 s1bar]     pick8             count_and
Agate7 [f7 pick7]     g7                count_and
Agate8 [f8 pick8]     g8                count_and
Agate9 [f9 s1]        g9                count_and
Amerge [g7 g8 g9]     fbd               count_or

Aout   [fbd] [fb]                       count_out

* The bridge delay is kept off the 1 ps time grid. An event that lands a
* rounding error past an analog time point makes ngspice take steps near
* 1e-21 s, and the run can abort.
.model count_in     adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=1.41421p fall_delay=1.41421p)
.model count_div7   d_fdiv      (div_factor=7 high_cycles=3 i_count=0 rise_delay=30p fall_delay=30p)
.model count_div8   d_fdiv      (div_factor=8 high_cycles=4 i_count=0 rise_delay=30p fall_delay=30p)
.model count_div9   d_fdiv      (div_factor=9 high_cycles=4 i_count=0 rise_delay=30p fall_delay=30p)
.model count_nor    d_nor       (rise_delay=1.41421p fall_delay=1.41421p)
.model count_inv    d_inverter  (rise_delay=1.41421p fall_delay=1.41421p)
.model count_and    d_and       (rise_delay=1.41421p fall_delay=1.41421p)
.model count_or     d_or        (rise_delay=1.41421p fall_delay=1.41421p)
.model count_out    dac_bridge  (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)

.ends count789
