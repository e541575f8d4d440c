* =============================================================================
* hold.sp  Hold preset of vctrl, as the bias block's switches
* =============================================================================
.subckt hold_preset vctrl hold vpreset=0.35 rhold=860

* While hold is high, vctrl is pulled to the preset through the two resistors
* of the bias block in parallel. The switches' on-resistance is left out.
Bhold   0  vctrl  I = v(hold)*({vpreset} - v(vctrl))/{rhold}
.ends hold_preset
