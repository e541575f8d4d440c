Divide-by-2 and 7/8/9 counter chain testbench
.include header.spice
.include step.spice
.include cells.spice

* =============================================================================
* Converter stand-in and chain
* =============================================================================
.subckt phdrive in out vdd vss
Rs   in   inr  200
Np   out  inr  vdd  vdd pmos_lvt l=20n nfin=8
Nn   out  inr  vss  vss nmos_lvt l=20n nfin=6
Cl   out  vss  10f
.ends phdrive

* The PFD is the fb load, with ref held low.
.subckt chain src sel0 sel1 q fb vddd vddc vdd vss
X0   src  ph   vdd  vss  phdrive
X1   ph   q    qb   vddd vss div2
X2   q    sel0 sel1 fb   vddc vss count789
X3   vss  fb   vss  up upb dn dnb win vdd vss pfd
.ends chain

* =============================================================================
* Supplies and sources
* =============================================================================
* Supplies ramp from zero, so the counter starts from a power-up state.
vdd   vdd  0 pwl(0 0 100p {vdd})
vddd  vddd 0 pwl(0 0 100p {vdd})
vddc  vddc 0 pwl(0 0 100p {vdd})
vclk5 s5   0 pulse(0 {vdd} 200p 10p 10p 90p 200p)
vclk4 s4   0 pulse(0 {vdd} 200p 10p 10p 115p 250p)

* =============================================================================
* Chains at 5 GHz for each ratio, and at 4 GHz for N = 16
* =============================================================================
vs0_r7  s0_r7  0 0
vs1_r7  s1_r7  0 0
vs0_r8  s0_r8  0 {vdd}
vs1_r8  s1_r8  0 0
vs0_r9  s0_r9  0 0
vs1_r9  s1_r9  0 {vdd}

Xr7   s5 s0_r7 s1_r7 q_r7  fb_r7  vdd  vdd  vdd 0 chain
Xr8   s5 s0_r8 s1_r8 q_r8  fb_r8  vdd  vdd  vdd 0 chain
Xr9   s5 s0_r9 s1_r9 q_r9  fb_r9  vdd  vdd  vdd 0 chain
Xn16  s4 s0_r8 s1_r8 q_n16 fb_n16 vddd vddc vdd 0 chain

* =============================================================================
* Analysis
* =============================================================================
.control
tran 0.5p 14n 0 $&tmax
meas tran vsup find v(vdd) at=1n
let vh = vsup/2

* chain r7
meas tran c1_r7 when v(xr7.ph)=vh rise=1 from=4n
meas tran c2_r7 when v(xr7.ph)=vh rise=21 from=4n
meas tran q1_r7 when v(q_r7)=vh rise=1 from=4n
meas tran q2_r7 when v(q_r7)=vh rise=11 from=4n
meas tran f1_r7 when v(fb_r7)=vh rise=1 from=4n
meas tran f2_r7 when v(fb_r7)=vh rise=2 from=4n
meas tran f3_r7 when v(fb_r7)=vh rise=3 from=4n
meas tran g1_r7 when v(fb_r7)=vh fall=1 from=f1_r7
let tclk_r7 = (c2_r7-c1_r7)/20
let ha_r7 = f1_r7+40e-12
let hb_r7 = g1_r7-40e-12
let la_r7 = g1_r7+40e-12
let lb_r7 = f2_r7-40e-12
meas tran hmin_r7 min v(fb_r7) from=ha_r7 to=hb_r7
meas tran lmax_r7 max v(fb_r7) from=la_r7 to=lb_r7
let fb_high_min_v_r7 = hmin_r7
let fb_low_max_v_r7 = lmax_r7
let tq_r7 = (q2_r7-q1_r7)/10
let div2_ratio_r7 = tq_r7/tclk_r7
let count_ratio_a_r7 = (f2_r7-f1_r7)/tq_r7
let count_ratio_b_r7 = (f3_r7-f2_r7)/tq_r7
let fb_duty_r7 = (g1_r7-f1_r7)/(f2_r7-f1_r7)
let clk_to_q_ps_r7 = 1e12*((q1_r7-c1_r7) - tclk_r7*floor((q1_r7-c1_r7)/tclk_r7))
let clk_to_fb_ps_r7 = 1e12*((f1_r7-q1_r7) - tq_r7*floor((f1_r7-q1_r7)/tq_r7))
print div2_ratio_r7 count_ratio_a_r7 count_ratio_b_r7 fb_duty_r7 clk_to_q_ps_r7 clk_to_fb_ps_r7
print fb_high_min_v_r7 fb_low_max_v_r7

* chain r8
meas tran c1_r8 when v(xr8.ph)=vh rise=1 from=4n
meas tran c2_r8 when v(xr8.ph)=vh rise=21 from=4n
meas tran q1_r8 when v(q_r8)=vh rise=1 from=4n
meas tran q2_r8 when v(q_r8)=vh rise=11 from=4n
meas tran f1_r8 when v(fb_r8)=vh rise=1 from=4n
meas tran f2_r8 when v(fb_r8)=vh rise=2 from=4n
meas tran f3_r8 when v(fb_r8)=vh rise=3 from=4n
meas tran g1_r8 when v(fb_r8)=vh fall=1 from=f1_r8
let tclk_r8 = (c2_r8-c1_r8)/20
let ha_r8 = f1_r8+40e-12
let hb_r8 = g1_r8-40e-12
let la_r8 = g1_r8+40e-12
let lb_r8 = f2_r8-40e-12
meas tran hmin_r8 min v(fb_r8) from=ha_r8 to=hb_r8
meas tran lmax_r8 max v(fb_r8) from=la_r8 to=lb_r8
let fb_high_min_v_r8 = hmin_r8
let fb_low_max_v_r8 = lmax_r8
let tq_r8 = (q2_r8-q1_r8)/10
let div2_ratio_r8 = tq_r8/tclk_r8
let count_ratio_a_r8 = (f2_r8-f1_r8)/tq_r8
let count_ratio_b_r8 = (f3_r8-f2_r8)/tq_r8
let fb_duty_r8 = (g1_r8-f1_r8)/(f2_r8-f1_r8)
let clk_to_q_ps_r8 = 1e12*((q1_r8-c1_r8) - tclk_r8*floor((q1_r8-c1_r8)/tclk_r8))
let clk_to_fb_ps_r8 = 1e12*((f1_r8-q1_r8) - tq_r8*floor((f1_r8-q1_r8)/tq_r8))
print div2_ratio_r8 count_ratio_a_r8 count_ratio_b_r8 fb_duty_r8 clk_to_q_ps_r8 clk_to_fb_ps_r8
print fb_high_min_v_r8 fb_low_max_v_r8

* chain r9
meas tran c1_r9 when v(xr9.ph)=vh rise=1 from=4n
meas tran c2_r9 when v(xr9.ph)=vh rise=21 from=4n
meas tran q1_r9 when v(q_r9)=vh rise=1 from=4n
meas tran q2_r9 when v(q_r9)=vh rise=11 from=4n
meas tran f1_r9 when v(fb_r9)=vh rise=1 from=4n
meas tran f2_r9 when v(fb_r9)=vh rise=2 from=4n
meas tran f3_r9 when v(fb_r9)=vh rise=3 from=4n
meas tran g1_r9 when v(fb_r9)=vh fall=1 from=f1_r9
let tclk_r9 = (c2_r9-c1_r9)/20
let ha_r9 = f1_r9+40e-12
let hb_r9 = g1_r9-40e-12
let la_r9 = g1_r9+40e-12
let lb_r9 = f2_r9-40e-12
meas tran hmin_r9 min v(fb_r9) from=ha_r9 to=hb_r9
meas tran lmax_r9 max v(fb_r9) from=la_r9 to=lb_r9
let fb_high_min_v_r9 = hmin_r9
let fb_low_max_v_r9 = lmax_r9
let tq_r9 = (q2_r9-q1_r9)/10
let div2_ratio_r9 = tq_r9/tclk_r9
let count_ratio_a_r9 = (f2_r9-f1_r9)/tq_r9
let count_ratio_b_r9 = (f3_r9-f2_r9)/tq_r9
let fb_duty_r9 = (g1_r9-f1_r9)/(f2_r9-f1_r9)
let clk_to_q_ps_r9 = 1e12*((q1_r9-c1_r9) - tclk_r9*floor((q1_r9-c1_r9)/tclk_r9))
let clk_to_fb_ps_r9 = 1e12*((f1_r9-q1_r9) - tq_r9*floor((f1_r9-q1_r9)/tq_r9))
print div2_ratio_r9 count_ratio_a_r9 count_ratio_b_r9 fb_duty_r9 clk_to_q_ps_r9 clk_to_fb_ps_r9
print fb_high_min_v_r9 fb_low_max_v_r9

* chain n16
meas tran c1_n16 when v(xn16.ph)=vh rise=1 from=4n
meas tran c2_n16 when v(xn16.ph)=vh rise=21 from=4n
meas tran q1_n16 when v(q_n16)=vh rise=1 from=4n
meas tran q2_n16 when v(q_n16)=vh rise=11 from=4n
meas tran f1_n16 when v(fb_n16)=vh rise=1 from=4n
meas tran f2_n16 when v(fb_n16)=vh rise=2 from=4n
meas tran g1_n16 when v(fb_n16)=vh fall=1 from=f1_n16
let tclk_n16 = (c2_n16-c1_n16)/20
let ha_n16 = f1_n16+40e-12
let hb_n16 = g1_n16-40e-12
let la_n16 = g1_n16+40e-12
let lb_n16 = f2_n16-40e-12
meas tran hmin_n16 min v(fb_n16) from=ha_n16 to=hb_n16
meas tran lmax_n16 max v(fb_n16) from=la_n16 to=lb_n16
let fb_high_min_v_n16 = hmin_n16
let fb_low_max_v_n16 = lmax_n16
let tq_n16 = (q2_n16-q1_n16)/10
let div2_ratio_n16 = tq_n16/tclk_n16
let count_ratio_a_n16 = (f2_n16-f1_n16)/tq_n16
let fb_duty_n16 = (g1_n16-f1_n16)/(f2_n16-f1_n16)
let clk_to_q_ps_n16 = 1e12*((q1_n16-c1_n16) - tclk_n16*floor((q1_n16-c1_n16)/tclk_n16))
let clk_to_fb_ps_n16 = 1e12*((f1_n16-q1_n16) - tq_n16*floor((f1_n16-q1_n16)/tq_n16))
print div2_ratio_n16 count_ratio_a_n16 fb_duty_n16 clk_to_q_ps_n16 clk_to_fb_ps_n16
print fb_high_min_v_n16 fb_low_max_v_n16

* supply at 4 GHz, N = 16
meas tran idiv avg i(vddd) from=4n to=16n
meas tran icnt avg i(vddc) from=4n to=16n
let div2_supply_ua_4ghz = -1e6*idiv
let count_supply_ua_4ghz = -1e6*icnt
print div2_supply_ua_4ghz count_supply_ua_4ghz
.endc
.end
