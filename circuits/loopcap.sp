* =============================================================================
* loopcap.sp  Loop filter capacitor C1
* =============================================================================
.subckt loopcap vctrl vss

* The kit has no capacitor, so C1 is ideal and scaled by the corner.
C1   vctrl  vss  {30p*cap_scale}   $ integral zero near 0.7 MHz, the first-loop value
.ends loopcap
