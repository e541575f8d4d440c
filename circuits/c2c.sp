* =============================================================================
* c2c.sp  Ring output to CMOS clock converter
* =============================================================================
.subckt c2c inp inn out vdd vss

* input pair
Nin1  y    inp  tail vss nmos_lvt l=20n nfin=128  $ 1.3 mV offset sigma, pair decides at the crossing
Nin2  x    inn  tail vss nmos_lvt l=20n nfin=128  $ matches Nin1
Rtail tail vss  {2k*res_scale}                    $ about 140 uA set by the ring common mode
Rld1  vdd  y    {4k*res_scale}                    $ gain near 6, resistor loads add no offset
Rld2  vdd  x    {4k*res_scale}                    $ matches Rld1

* level shift to ground
Nsp1  a    y    vdd  vdd pmos_lvt l=20n nfin=64   $ strong turn-on from the 0.45 V drop at x and y
Nsp2  b    x    vdd  vdd pmos_lvt l=20n nfin=64   $ matches Nsp1
Rld3  a    vss  {6k*res_scale}                    $ pulls the off side down
Rld4  b    vss  {6k*res_scale}                    $ matches Rld3
Nxc1  a    b    vss  vss nmos_lvt l=20n nfin=6    $ sharpens both edges, about 5 mV of hysteresis
Nxc2  b    a    vss  vss nmos_lvt l=20n nfin=6    $ matches Nxc1

* output inverter
Nodn  out  b    vss  vss nmos_lvt l=20n nfin=14   $ fall under 25 ps into 10 fF at the slow corner
Nodp  out  b    vdd  vdd pmos_lvt l=20n nfin=20   $ rise matched to the fall

* wire loads
Cw1   tail vss {cw}
Cw2   x    vss {cw}
Cw3   y    vss {cw}
Cw4   a    vss {cw}
Cw5   b    vss {cw}
Cw6   out  vss {cw}
.ends c2c
