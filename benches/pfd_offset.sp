PFD offset, hold and lock window testbench
.include header.spice
.include step.spice
.include cells.spice

* =============================================================================
* Clock buffer and pump load
* =============================================================================
.subckt clkbuf in out vdd vss
Rs   in   inr  200
Np   out  inr  vdd  vdd pmos_lvt l=20n nfin=4
Nn   out  inr  vss  vss nmos_lvt l=20n nfin=4
.ends clkbuf

.subckt pumpload in vdd vss
Np   out  in   vdd  vdd pmos_lvt l=20n nfin=4
Nn   out  in   vss  vss nmos_lvt l=20n nfin=4
Cg   in   vss  1f
.ends pumpload

.subckt dut sref sfb hold win vddp vdd vss
Xr   sref ref  vdd  vss  clkbuf
Xf   sfb  fb   vdd  vss  clkbuf
X0   ref  fb   hold up upb dn dnb win vddp vss pfd
X1   up   vdd  vss  pumpload
X2   upb  vdd  vss  pumpload
X3   dn   vdd  vss  pumpload
X4   dnb  vdd  vss  pumpload
.ends dut

* =============================================================================
* Supplies and sources
* =============================================================================
* Supplies ramp from zero, so the run starts from a power-up state.
vdd   vdd  0 pwl(0 0 100p {vdd})
vddz  vddz 0 pwl(0 0 100p {vdd})
vlow  low  0 0

* Sources are inverted by the clock buffers. Ref rises at 1 ns and 5 ns.
vref  sref 0 pulse({vdd} 0 1n 10p 10p 1990p 4n)

* =============================================================================
* Fixed offsets, positive when fb lags ref
* =============================================================================
vfb_z     sfb_z     0 pulse({vdd} 0 1000p 10p 10p 1990p 4n)
vfb_p5    sfb_p5    0 pulse({vdd} 0 1005p 10p 10p 1990p 4n)
vfb_m5    sfb_m5    0 pulse({vdd} 0 995p 10p 10p 1990p 4n)
vfb_p20   sfb_p20   0 pulse({vdd} 0 1020p 10p 10p 1990p 4n)
vfb_m20   sfb_m20   0 pulse({vdd} 0 980p 10p 10p 1990p 4n)
vfb_p30   sfb_p30   0 pulse({vdd} 0 1030p 10p 10p 1990p 4n)
vfb_m30   sfb_m30   0 pulse({vdd} 0 970p 10p 10p 1990p 4n)
vfb_p50   sfb_p50   0 pulse({vdd} 0 1050p 10p 10p 1990p 4n)
vfb_m50   sfb_m50   0 pulse({vdd} 0 950p 10p 10p 1990p 4n)
vfb_p100  sfb_p100  0 pulse({vdd} 0 1100p 10p 10p 1990p 4n)
vfb_m100  sfb_m100  0 pulse({vdd} 0 900p 10p 10p 1990p 4n)
Xd_z     sref sfb_z     low win_z     vddz vdd 0 dut
Xd_p5    sref sfb_p5    low win_p5    vdd  vdd 0 dut
Xd_m5    sref sfb_m5    low win_m5    vdd  vdd 0 dut
Xd_p20   sref sfb_p20   low win_p20   vdd  vdd 0 dut
Xd_m20   sref sfb_m20   low win_m20   vdd  vdd 0 dut
Xd_p30   sref sfb_p30   low win_p30   vdd  vdd 0 dut
Xd_m30   sref sfb_m30   low win_m30   vdd  vdd 0 dut
Xd_p50   sref sfb_p50   low win_p50   vdd  vdd 0 dut
Xd_m50   sref sfb_m50   low win_m50   vdd  vdd 0 dut
Xd_p100  sref sfb_p100  low win_p100  vdd  vdd 0 dut
Xd_m100  sref sfb_m100  low win_m100  vdd  vdd 0 dut

* =============================================================================
* Offset steps, window must follow the last comparison
* =============================================================================
vfb_up  sfb_up  0 pwl(0 {vdd} 1.1n {vdd} 1.11n 0 3.1n 0 3.11n {vdd} 5n {vdd} 5.01n 0)
vfb_dn  sfb_dn  0 pwl(0 {vdd} 1n {vdd} 1.01n 0 3n 0 3.01n {vdd} 5.1n {vdd} 5.11n 0)
Xd_up   sref sfb_up  low win_up  vdd vdd 0 dut
Xd_dn   sref sfb_dn  low win_dn  vdd vdd 0 dut

* =============================================================================
* Hold over the first edge, released with ref high and with ref low
* =============================================================================
vha   hold_a 0 pwl(0 {vdd} 2.0n {vdd} 2.02n 0)
vhb   hold_b 0 pwl(0 {vdd} 3.5n {vdd} 3.52n 0)
Xd_ha sref sfb_z hold_a win_ha vdd vdd 0 dut
Xd_hb sref sfb_z hold_b win_hb vdd vdd 0 dut

* =============================================================================
* Analysis
* =============================================================================
.control
tran 0.5p 6n 0 $&tmax
meas tran vsup find v(vdd) at=0.5n
let vh = vsup/2

* reset delay, alignment, delay and supply at zero offset
meas tran wz_up trig v(xd_z.x0.rq) val=vh rise=2 targ v(xd_z.x0.rq) val=vh fall=2
meas tran wz_dn trig v(xd_z.x0.fq) val=vh rise=2 targ v(xd_z.x0.fq) val=vh fall=2
meas tran tu_r  when v(xd_z.up)=vh  rise=1 from=4.5n
meas tran tub_f when v(xd_z.upb)=vh fall=1 from=4.5n
meas tran tu_f  when v(xd_z.up)=vh  fall=1 from=4.5n
meas tran tub_r when v(xd_z.upb)=vh rise=1 from=4.5n
meas tran td_r  when v(xd_z.dn)=vh  rise=1 from=4.5n
meas tran tdb_f when v(xd_z.dnb)=vh fall=1 from=4.5n
meas tran td_f  when v(xd_z.dn)=vh  fall=1 from=4.5n
meas tran tdb_r when v(xd_z.dnb)=vh rise=1 from=4.5n
meas tran tref  when v(xd_z.ref)=vh rise=1 from=4.5n
meas tran ipfd  avg i(vddz) from=2n to=6n
let reset_delay_ps  = 1e12*(wz_up + wz_dn)/2
let skew_up_rise_ps = 1e12*(tub_f - tu_r)
let skew_up_fall_ps = 1e12*(tub_r - tu_f)
let skew_dn_rise_ps = 1e12*(tdb_f - td_r)
let skew_dn_fall_ps = 1e12*(tdb_r - td_f)
let ref_to_up_ps    = 1e12*(tu_r - tref)
let supply_ua       = -1e6*ipfd
print reset_delay_ps skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps skew_dn_fall_ps ref_to_up_ps supply_ua

* pulse widths and window against offset
* The widths are read on the flip-flop outputs rq and fq, which up and dn
* follow through their skewed drivers: at half swing the drivers' make-before-
* break skew would add to UP and take from DN.
meas tran wu_z trig v(xd_z.x0.rq) val=vh rise=2 targ v(xd_z.x0.rq) val=vh fall=2
meas tran wd_z trig v(xd_z.x0.fq) val=vh rise=2 targ v(xd_z.x0.fq) val=vh fall=2
meas tran vw_z find v(win_z) at=5.9n
meas tran wu_p5 trig v(xd_p5.x0.rq) val=vh rise=2 targ v(xd_p5.x0.rq) val=vh fall=2
meas tran wd_p5 trig v(xd_p5.x0.fq) val=vh rise=2 targ v(xd_p5.x0.fq) val=vh fall=2
meas tran vw_p5 find v(win_p5) at=5.9n
meas tran wu_m5 trig v(xd_m5.x0.rq) val=vh rise=2 targ v(xd_m5.x0.rq) val=vh fall=2
meas tran wd_m5 trig v(xd_m5.x0.fq) val=vh rise=2 targ v(xd_m5.x0.fq) val=vh fall=2
meas tran vw_m5 find v(win_m5) at=5.9n
meas tran wu_p20 trig v(xd_p20.x0.rq) val=vh rise=2 targ v(xd_p20.x0.rq) val=vh fall=2
meas tran wd_p20 trig v(xd_p20.x0.fq) val=vh rise=2 targ v(xd_p20.x0.fq) val=vh fall=2
meas tran vw_p20 find v(win_p20) at=5.9n
meas tran wu_m20 trig v(xd_m20.x0.rq) val=vh rise=2 targ v(xd_m20.x0.rq) val=vh fall=2
meas tran wd_m20 trig v(xd_m20.x0.fq) val=vh rise=2 targ v(xd_m20.x0.fq) val=vh fall=2
meas tran vw_m20 find v(win_m20) at=5.9n
meas tran wu_p30 trig v(xd_p30.x0.rq) val=vh rise=2 targ v(xd_p30.x0.rq) val=vh fall=2
meas tran wd_p30 trig v(xd_p30.x0.fq) val=vh rise=2 targ v(xd_p30.x0.fq) val=vh fall=2
meas tran vw_p30 find v(win_p30) at=5.9n
meas tran wu_m30 trig v(xd_m30.x0.rq) val=vh rise=2 targ v(xd_m30.x0.rq) val=vh fall=2
meas tran wd_m30 trig v(xd_m30.x0.fq) val=vh rise=2 targ v(xd_m30.x0.fq) val=vh fall=2
meas tran vw_m30 find v(win_m30) at=5.9n
meas tran wu_p50 trig v(xd_p50.x0.rq) val=vh rise=2 targ v(xd_p50.x0.rq) val=vh fall=2
meas tran wd_p50 trig v(xd_p50.x0.fq) val=vh rise=2 targ v(xd_p50.x0.fq) val=vh fall=2
meas tran vw_p50 find v(win_p50) at=5.9n
meas tran wu_m50 trig v(xd_m50.x0.rq) val=vh rise=2 targ v(xd_m50.x0.rq) val=vh fall=2
meas tran wd_m50 trig v(xd_m50.x0.fq) val=vh rise=2 targ v(xd_m50.x0.fq) val=vh fall=2
meas tran vw_m50 find v(win_m50) at=5.9n
meas tran wu_p100 trig v(xd_p100.x0.rq) val=vh rise=2 targ v(xd_p100.x0.rq) val=vh fall=2
meas tran wd_p100 trig v(xd_p100.x0.fq) val=vh rise=2 targ v(xd_p100.x0.fq) val=vh fall=2
meas tran vw_p100 find v(win_p100) at=5.9n
meas tran wu_m100 trig v(xd_m100.x0.rq) val=vh rise=2 targ v(xd_m100.x0.rq) val=vh fall=2
meas tran wd_m100 trig v(xd_m100.x0.fq) val=vh rise=2 targ v(xd_m100.x0.fq) val=vh fall=2
meas tran vw_m100 find v(win_m100) at=5.9n
let up_ps_z = 1e12*wu_z
let dn_ps_z = 1e12*wd_z
let up_minus_dn_ps_z = 1e12*(wu_z-wd_z)
let win_z = vw_z/vsup
print up_ps_z dn_ps_z up_minus_dn_ps_z win_z
let up_ps_p5 = 1e12*wu_p5
let dn_ps_p5 = 1e12*wd_p5
let up_minus_dn_ps_p5 = 1e12*(wu_p5-wd_p5)
let win_p5 = vw_p5/vsup
print up_ps_p5 dn_ps_p5 up_minus_dn_ps_p5 win_p5
let up_ps_m5 = 1e12*wu_m5
let dn_ps_m5 = 1e12*wd_m5
let up_minus_dn_ps_m5 = 1e12*(wu_m5-wd_m5)
let win_m5 = vw_m5/vsup
print up_ps_m5 dn_ps_m5 up_minus_dn_ps_m5 win_m5
let up_ps_p20 = 1e12*wu_p20
let dn_ps_p20 = 1e12*wd_p20
let up_minus_dn_ps_p20 = 1e12*(wu_p20-wd_p20)
let win_p20 = vw_p20/vsup
print up_ps_p20 dn_ps_p20 up_minus_dn_ps_p20 win_p20
let up_ps_m20 = 1e12*wu_m20
let dn_ps_m20 = 1e12*wd_m20
let up_minus_dn_ps_m20 = 1e12*(wu_m20-wd_m20)
let win_m20 = vw_m20/vsup
print up_ps_m20 dn_ps_m20 up_minus_dn_ps_m20 win_m20
let up_ps_p30 = 1e12*wu_p30
let dn_ps_p30 = 1e12*wd_p30
let up_minus_dn_ps_p30 = 1e12*(wu_p30-wd_p30)
let win_p30 = vw_p30/vsup
print up_ps_p30 dn_ps_p30 up_minus_dn_ps_p30 win_p30
let up_ps_m30 = 1e12*wu_m30
let dn_ps_m30 = 1e12*wd_m30
let up_minus_dn_ps_m30 = 1e12*(wu_m30-wd_m30)
let win_m30 = vw_m30/vsup
print up_ps_m30 dn_ps_m30 up_minus_dn_ps_m30 win_m30
let up_ps_p50 = 1e12*wu_p50
let dn_ps_p50 = 1e12*wd_p50
let up_minus_dn_ps_p50 = 1e12*(wu_p50-wd_p50)
let win_p50 = vw_p50/vsup
print up_ps_p50 dn_ps_p50 up_minus_dn_ps_p50 win_p50
let up_ps_m50 = 1e12*wu_m50
let dn_ps_m50 = 1e12*wd_m50
let up_minus_dn_ps_m50 = 1e12*(wu_m50-wd_m50)
let win_m50 = vw_m50/vsup
print up_ps_m50 dn_ps_m50 up_minus_dn_ps_m50 win_m50
let up_ps_p100 = 1e12*wu_p100
let dn_ps_p100 = 1e12*wd_p100
let up_minus_dn_ps_p100 = 1e12*(wu_p100-wd_p100)
let win_p100 = vw_p100/vsup
print up_ps_p100 dn_ps_p100 up_minus_dn_ps_p100 win_p100
let up_ps_m100 = 1e12*wu_m100
let dn_ps_m100 = 1e12*wd_m100
let up_minus_dn_ps_m100 = 1e12*(wu_m100-wd_m100)
let win_m100 = vw_m100/vsup
print up_ps_m100 dn_ps_m100 up_minus_dn_ps_m100 win_m100

* window after 100 ps then 0, and after 0 then 100
meas tran vw_u1 find v(win_up) at=2.9n
meas tran vw_u2 find v(win_up) at=5.9n
meas tran vw_d1 find v(win_dn) at=2.9n
meas tran vw_d2 find v(win_dn) at=5.9n
let win_step_100_then_0_first  = vw_u1/vsup
let win_step_100_then_0_second = vw_u2/vsup
let win_step_0_then_100_first  = vw_d1/vsup
let win_step_0_then_100_second = vw_d2/vsup
print win_step_100_then_0_first win_step_100_then_0_second win_step_0_then_100_first win_step_0_then_100_second

* hold, no output until the first edge after release
meas tran ha_up max v(xd_ha.up) from=0.5n to=4.9n
meas tran ha_dn max v(xd_ha.dn) from=0.5n to=4.9n
meas tran hb_up max v(xd_hb.up) from=0.5n to=4.9n
meas tran hb_dn max v(xd_hb.dn) from=0.5n to=4.9n
meas tran wha_up trig v(xd_ha.up) val=vh rise=1 targ v(xd_ha.up) val=vh fall=1
meas tran whb_up trig v(xd_hb.up) val=vh rise=1 targ v(xd_hb.up) val=vh fall=1
meas tran tha_up when v(xd_ha.up)=vh rise=1
meas tran thb_up when v(xd_hb.up)=vh rise=1
let hold_max_output_v = max(max(ha_up,ha_dn),max(hb_up,hb_dn))
let after_hold_a_up_ps = 1e12*wha_up
let after_hold_b_up_ps = 1e12*whb_up
let after_hold_a_first_up_ns = 1e9*tha_up
let after_hold_b_first_up_ns = 1e9*thb_up
print hold_max_output_v after_hold_a_up_ps after_hold_b_up_ps after_hold_a_first_up_ns after_hold_b_first_up_ns
echo PHORX_RUN_COMPLETE
.endc
.end
