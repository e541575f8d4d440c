* =============================================================================
* pumps.sp  Charge pumps from the measured current tables
* =============================================================================
.subckt pumps up dn vctrl vbp

* The oscillator slows as vctrl and vbp rise, so UP sinks current from both
* nodes and DN sources it. The tables give positive amperes against the
* output voltage.
Bpump1  0  vctrl  I = v(dn)*isource1(v(vctrl)) - v(up)*isink1(v(vctrl))
Bpump2  0  vbp    I = v(dn)*isource2(v(vbp))   - v(up)*isink2(v(vbp))
.ends pumps
