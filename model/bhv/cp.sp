* ==============================================================================
* cp.sp  Behavioural dual charge pump
* ==============================================================================
.subckt cp up upb dn dnb vbn vctrl vbp vdd vss i1=20u i2=20u

* switch levels, 0 to 1
Bupon  uplevel vss  V = min(max(v(up,vss)/v(vdd,vss), 0), 1)
Bdnon  dnlevel vss  V = min(max(v(dn,vss)/v(vdd,vss), 0), 1)

* pump 1 into vctrl, pump 2 into vbp
Bpump1 vss vctrl    I = {i1}*(v(uplevel,vss) - v(dnlevel,vss))
Bpump2 vss vbp      I = {i2}*(v(uplevel,vss) - v(dnlevel,vss))

.ends cp
