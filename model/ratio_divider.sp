* =============================================================================
* ratio_divider.sp  Feedback divider that follows the ratio select
* =============================================================================
.subckt ratio_divider x sel0 sel1 fbd fb tdiv=60p tslice=1.41421p tedge=10p tgate=1p

* slicer at x = 0
Aslice  [x]    [xd]    divider_slicer

* one counter a ratio, all counting
A14     xd     d14     divider_14
A16     xd     d16     divider_16
A18     xd     d18     divider_18

* select by sel1 sel0: 14 at 00, 16 at 01, 18 at 11
Anot0   sel0   nsel0   divider_not
Anot1   sel1   nsel1   divider_not
Apick14 [d14 nsel0 nsel1] p14  divider_and
Apick16 [d16 sel0 nsel1]  p16  divider_and
Apick18 [d18 sel0 sel1]   p18  divider_and
Apick   [p14 p16 p18] fbd      divider_or
Acopy   [fbd]  [fb]    divider_copy

* models
* The counters keep the whole divider delay less the two select gates.
.model divider_slicer  adc_bridge  (in_low=0 in_high=0 rise_delay={tslice} fall_delay={tslice})
.model divider_14      d_fdiv      (div_factor=14 high_cycles=7 rise_delay={tdiv - 2*tgate} fall_delay={tdiv - 2*tgate})
.model divider_16      d_fdiv      (div_factor=16 high_cycles=8 rise_delay={tdiv - 2*tgate} fall_delay={tdiv - 2*tgate})
.model divider_18      d_fdiv      (div_factor=18 high_cycles=9 rise_delay={tdiv - 2*tgate} fall_delay={tdiv - 2*tgate})
.model divider_not     d_inverter  (rise_delay={tgate} fall_delay={tgate})
.model divider_and     d_and       (rise_delay={tgate} fall_delay={tgate})
.model divider_or      d_or        (rise_delay={tgate} fall_delay={tgate})
.model divider_copy    dac_bridge  (out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})
.ends ratio_divider
