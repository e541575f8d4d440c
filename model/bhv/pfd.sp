* ==============================================================================
* pfd.sp  Behavioural phase-frequency detector
* ==============================================================================
.subckt pfd ref fb hold up upb dn dnb win vdd vss

* input bridges
Ain    [ref fb hold]  [refd fbd holdd]  pfd_in

* edge flip-flops
Aone   one                              pfd_one
Aupff  one refd NULL reset  upd upbd    pfd_ff
Adnff  one fbd  NULL reset  dnd dnbd    pfd_ff

* reset path
Aboth  [upd dnd]    both                pfd_and
Areset [both holdd] reset               pfd_or

* lock window
* At the later edge, wide samples whether the earlier edge came over 40 ps
* before it, which is a pulse over 90 ps. The 40 ps copies are shorter than
* any pulse (the reset delay), so every pulse passes whole.
Aupdly upd  uplate                      pfd_window
Adndly dnd  dnlate                      pfd_window
Afirst [upd dnd]       bothnow          pfd_fast_and
Alate  [uplate dnlate] late             pfd_fast_or
Awinff late bothnow NULL NULL wide wind pfd_winff

* output bridges
Aout   [upd upbd dnd dnbd wind]  [up upb dn dnb win]  pfd_out

* models
* The bridge delay is kept off the 1 ps time grid. An event that lands a
* rounding error past an analog time point makes ngspice take steps near
* 1e-21 s, and the run can abort.
.model pfd_in       adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=1.41421p fall_delay=1.41421p)
.model pfd_one      d_pullup    (load=0)
.model pfd_ff       d_dff       (clk_delay=10p set_delay=10p reset_delay=15p ic=0
+                                rise_delay=1.41421p fall_delay=1.41421p)
* reset delay 50 ps, from 29 + 5 + 15 ps and the bridge
.model pfd_and      d_and       (rise_delay=29p fall_delay=29p)
.model pfd_or       d_or        (rise_delay=5p  fall_delay=5p)
.model pfd_window   d_buffer    (rise_delay=40p fall_delay=40p)
.model pfd_fast_and d_and       (rise_delay=1p  fall_delay=1p)
.model pfd_fast_or  d_or        (rise_delay=1p  fall_delay=1p)
.model pfd_winff    d_dff       (clk_delay=10p set_delay=10p reset_delay=10p ic=1
+                                rise_delay=1.41421p fall_delay=1.41421p)
.model pfd_out      dac_bridge  (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

.ends pfd
