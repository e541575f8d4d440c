* =============================================================================
* vbp.sp  Loop capacitor and the buffered vbp path
* =============================================================================
.subckt vbp vctrl vbp c1=30p rz=4k cbp=0.3p vbp0=0.33 gbuf=0.53 vc0=0.35

* loop capacitor
C1      vctrl  0    {c1}

* replica level through the buffer's output resistance
Breplica level 0    V = {vbp0} + {gbuf}*(v(vctrl) - {vc0})
Rz      level  vbp  {rz}
Cbp     vbp    0    {cbp}
.ends vbp
