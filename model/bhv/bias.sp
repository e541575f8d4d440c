* ==============================================================================
* bias.sp  Behavioural bias lines and vbp buffer
* ==============================================================================
.subckt bias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd vss
+ gain=0.5 rout=4k cvbp=50f vbfix=0.35 vbnfix=0.45 rhold=3k

* vbp buffer
* Pump 2 injects into vbp, so rout is the loop's zero resistor.
Bbuf   vbpsrc vss  V = 0.35 + {gain}*(v(vctrl,vss) - v(vdd,vss)/2)
Rout   vbpsrc vbp  {rout}
Cvbp   vbp vss     {cvbp}

* fixed biases
Bvbf   vbf vss     V = {vbfix}
Bvbn   vbn vss     V = {vbnfix}

* band switches
Bbf0   bf0 vss     V = v(band0,vss) > v(vdd,vss)/2 ? {vbfix}  : v(vdd,vss)
Bbf1   bf1 vss     V = v(band1,vss) > v(vdd,vss)/2 ? {vbfix}  : v(vdd,vss)
Bbf2   bf2 vss     V = v(band2,vss) > v(vdd,vss)/2 ? {vbfix}  : v(vdd,vss)
Bbn0   bn0 vss     V = v(band0,vss) > v(vdd,vss)/2 ? {vbnfix} : 0
Bbn1   bn1 vss     V = v(band1,vss) > v(vdd,vss)/2 ? {vbnfix} : 0
Bbn2   bn2 vss     V = v(band2,vss) > v(vdd,vss)/2 ? {vbnfix} : 0

* hold to preset
Bhold  vctrl vss   I = (v(vctrl,vss) - v(vdd,vss)/2)/{rhold}
+                      * 0.5*(1 + tanh(40*(v(hold,vss) - v(vdd,vss)/2)))

.ends bias
