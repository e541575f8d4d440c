PFD lock window threshold testbench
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

.subckt dut sref sfb hold win vdd vss
Xr   sref ref  vdd  vss  clkbuf
Xf   sfb  fb   vdd  vss  clkbuf
X0   ref  fb   hold up upb dn dnb win vdd vss pfd
X1   up   vdd  vss  pumpload
X2   upb  vdd  vss  pumpload
X3   dn   vdd  vss  pumpload
X4   dnb  vdd  vss  pumpload
.ends dut

* =============================================================================
* Sources, fb lagging ref by 20 to 70 ps
* =============================================================================
* Supplies ramp from zero, so the run starts from a power-up state.
vdd   vdd  0 pwl(0 0 100p {vdd})
vlow  low  0 0
vref  sref 0 pulse({vdd} 0 1n 10p 10p 1990p 4n)

vfb20  sfb20  0 pulse({vdd} 0 1020p 10p 10p 1990p 4n)
vfb25  sfb25  0 pulse({vdd} 0 1025p 10p 10p 1990p 4n)
vfb30  sfb30  0 pulse({vdd} 0 1030p 10p 10p 1990p 4n)
vfb35  sfb35  0 pulse({vdd} 0 1035p 10p 10p 1990p 4n)
vfb40  sfb40  0 pulse({vdd} 0 1040p 10p 10p 1990p 4n)
vfb45  sfb45  0 pulse({vdd} 0 1045p 10p 10p 1990p 4n)
vfb50  sfb50  0 pulse({vdd} 0 1050p 10p 10p 1990p 4n)
vfb55  sfb55  0 pulse({vdd} 0 1055p 10p 10p 1990p 4n)
vfb60  sfb60  0 pulse({vdd} 0 1060p 10p 10p 1990p 4n)
vfb65  sfb65  0 pulse({vdd} 0 1065p 10p 10p 1990p 4n)
vfb70  sfb70  0 pulse({vdd} 0 1070p 10p 10p 1990p 4n)
Xd20   sref sfb20  low win20  vdd 0 dut
Xd25   sref sfb25  low win25  vdd 0 dut
Xd30   sref sfb30  low win30  vdd 0 dut
Xd35   sref sfb35  low win35  vdd 0 dut
Xd40   sref sfb40  low win40  vdd 0 dut
Xd45   sref sfb45  low win45  vdd 0 dut
Xd50   sref sfb50  low win50  vdd 0 dut
Xd55   sref sfb55  low win55  vdd 0 dut
Xd60   sref sfb60  low win60  vdd 0 dut
Xd65   sref sfb65  low win65  vdd 0 dut
Xd70   sref sfb70  low win70  vdd 0 dut

* =============================================================================
* Analysis
* =============================================================================
.control
tran 0.5p 1.6n 0 $&tmax
meas tran vsup find v(vdd) at=0.5n
meas tran vw20 find v(win20) at=1.55n
meas tran vw25 find v(win25) at=1.55n
meas tran vw30 find v(win30) at=1.55n
meas tran vw35 find v(win35) at=1.55n
meas tran vw40 find v(win40) at=1.55n
meas tran vw45 find v(win45) at=1.55n
meas tran vw50 find v(win50) at=1.55n
meas tran vw55 find v(win55) at=1.55n
meas tran vw60 find v(win60) at=1.55n
meas tran vw65 find v(win65) at=1.55n
meas tran vw70 find v(win70) at=1.55n
let inside = 0
let win_at_20ps = vw20/vsup
let inside = inside + (vw20 gt vsup/2)
let win_at_25ps = vw25/vsup
let inside = inside + (vw25 gt vsup/2)
let win_at_30ps = vw30/vsup
let inside = inside + (vw30 gt vsup/2)
let win_at_35ps = vw35/vsup
let inside = inside + (vw35 gt vsup/2)
let win_at_40ps = vw40/vsup
let inside = inside + (vw40 gt vsup/2)
let win_at_45ps = vw45/vsup
let inside = inside + (vw45 gt vsup/2)
let win_at_50ps = vw50/vsup
let inside = inside + (vw50 gt vsup/2)
let win_at_55ps = vw55/vsup
let inside = inside + (vw55 gt vsup/2)
let win_at_60ps = vw60/vsup
let inside = inside + (vw60 gt vsup/2)
let win_at_65ps = vw65/vsup
let inside = inside + (vw65 gt vsup/2)
let win_at_70ps = vw70/vsup
let inside = inside + (vw70 gt vsup/2)
print win_at_20ps win_at_25ps win_at_30ps win_at_35ps win_at_40ps win_at_45ps win_at_50ps win_at_55ps win_at_60ps win_at_65ps win_at_70ps
* first offset read as outside, less half a step
let window_threshold_ps = 20 + 5*inside - 2.5
print window_threshold_ps
.endc
.end
