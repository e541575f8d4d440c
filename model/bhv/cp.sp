* ==============================================================================
* cp.sp  Behavioural dual charge pump
* ==============================================================================
.subckt cp up upb dn dnb vbn sel0 sel1 vctrl vbp vdd vss unit=2.84u

* switch levels, 0 to 1
Bupon  uplevel vss  V = min(max(v(up,vss)/v(vdd,vss), 0), 1)
Bdnon  dnlevel vss  V = min(max(v(dn,vss)/v(vdd,vss), 0), 1)

* units, 7 + sel0 + sel1
Bunits units   vss  V = 7 + min(max(v(sel0,vss)/v(vdd,vss), 0), 1) + min(max(v(sel1,vss)/v(vdd,vss), 0), 1)

* pump 1 into vctrl, pump 2 into vbp
Bpump1 vss vctrl    I = {unit}*v(units,vss)*(v(uplevel,vss) - v(dnlevel,vss))
Bpump2 vss vbp      I = {unit}*v(units,vss)*(v(uplevel,vss) - v(dnlevel,vss))

.ends cp
