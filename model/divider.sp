* =============================================================================
* divider.sp  Feedback divider from the oscillator pair
* =============================================================================
.subckt divider x fbd fb ratio=16 icount=0 tdiv=60p tslice=1.41421p tedge=10p

* slicer at x = 0
Aslice  [x]    [xd]    divider_slicer

* count and copy
Acount  xd     fbd     divider_count
Acopy   [fbd]  [fb]    divider_copy

* models
* The counter's output rises on the input edge that finds its count at zero.
* Its count starts at icount and advances by one on every rising edge of x.
.model divider_slicer  adc_bridge  (in_low=0 in_high=0 rise_delay={tslice} fall_delay={tslice})
.model divider_count   d_fdiv      (div_factor={ratio} high_cycles={floor(ratio/2)} i_count={icount}
+                                   rise_delay={tdiv} fall_delay={tdiv})
.model divider_copy    dac_bridge  (out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
.ends divider
