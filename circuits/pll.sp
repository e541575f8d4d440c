* =============================================================================
* pll.sp  phorxclock top: core, PFD, pumps, loop capacitor, counter
* =============================================================================
.subckt pll ref
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ fb win band0 band1 band2 sel0 sel1 hold go order0 order1 order2 order3 vdd vss

* oscillator core
Xcore vctrl vbp vbf vbn band0 band1 band2 hold go div
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ order0 order1 order2 order3 vdd vss core

* detector and pumps
* The oscillator slows as vctrl rises, so the PFD's UP (reference ahead) drives
* the pumps' discharge inputs.
Xpfd  ref fb hold up upb dn dnb win vdd vss pfd
Xcp   dn dnb up upb vbn sel0 sel1 vctrl vbp vdd vss cp
Xc1   vctrl vss loopcap

* feedback counter
Xcnt  div sel0 sel1 fb vdd vss count789

* Every net here is driven by a block that carries its own wire load.
.ends pll
