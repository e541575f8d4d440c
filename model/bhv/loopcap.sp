* ==============================================================================
* loopcap.sp  Loop capacitor C1
* ==============================================================================
.subckt loopcap vctrl vss

C1     vctrl vss  {30p*cap_scale}

.ends loopcap
