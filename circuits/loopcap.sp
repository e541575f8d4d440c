* =============================================================================
* loopcap.sp  Loop filter capacitor C1
* =============================================================================
.subckt loopcap vctrl vss

* The kit has no capacitor, so C1 is ideal and scaled by the corner.
C1   vctrl  vss  {30p*cap_scale}   $ first cut, to be set from the measured Kvco
.ends loopcap
