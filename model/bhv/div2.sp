* ==============================================================================
* div2.sp  Behavioural divide-by-2 toggle stage
* ==============================================================================
.subckt div2 clk q qb vdd vss

Ain    [clk] [clkd]                     div2_in
Atog   qbd clkd NULL NULL qd qbd        div2_ff
Aout   [qd qbd] [q qb]                  div2_out

* The bridge delay is kept off the 1 ps time grid. An event that lands a
* rounding error past an analog time point makes ngspice take steps near
* 1e-21 s, and the run can abort.
.model div2_in      adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=1.41421p fall_delay=1.41421p)
.model div2_ff      d_dff       (clk_delay=20p set_delay=20p reset_delay=20p ic=0
+                                rise_delay=1.41421p fall_delay=1.41421p)
.model div2_out     dac_bridge  (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

.ends div2
