* phorxclock tune bench: oscillator, bias and converters at one vctrl
* =============================================================================
* tune.sp  Oscillator frequency at one band and vctrl
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param vtune=0.35 tstop=3.5n
.param band0=1 band1=1 band2=0
.include params.spice

* -----------------------------------------------------------------------------
* Supply, control voltage and static controls
* -----------------------------------------------------------------------------
vdd   vdd  0 pwl(0 0 200p {vdd})
vtune vts  0 {vtune}
rtune vts  vctrl 10k
vb0   b0s  0 {vdd*band0}
vb1   b1s  0 {vdd*band1}
vb2   b2s  0 {vdd*band2}
vhold hs   0 0
vgo   gos  0 pwl(0 0 1.5n 0 1.52n {vdd})
rb0   b0s  band0 1k
rb1   b1s  band1 1k
rb2   b2s  band2 1k
rhold hs   hold  1k
rgo   gos  go    1k

* -----------------------------------------------------------------------------
* Oscillator core and its phase loads
* -----------------------------------------------------------------------------
xcore vctrl vbp vbf vbn band0 band1 band2 hold go div
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ order0 order1 order2 order3 vdd 0 core
cl0  ph0  0 10f
cl1  ph1  0 10f
cl2  ph2  0 10f
cl3  ph3  0 10f
cl4  ph4  0 10f
cl5  ph5  0 10f
cl6  ph6  0 10f
cl7  ph7  0 10f
cl8  ph8  0 10f
cl9  ph9  0 10f
cl10 ph10 0 10f
cl11 ph11 0 10f
cl12 ph12 0 10f
cl13 ph13 0 10f
cl14 ph14 0 10f
cl15 ph15 0 10f
cl16 ph16 0 10f
cl17 ph17 0 10f
cl18 ph18 0 10f
cl19 ph19 0 10f
cl20 ph20 0 10f
cl21 ph21 0 10f
cl22 ph22 0 10f
cl23 ph23 0 10f

* The run starts from zero with the supplies ramped, because the TSPC and PFD
* nodes have no unique operating point. The slow nodes start where they settle.
.include initial.spice
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata tune.txt v(vbp) v(vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23)
echo PHORX_RUN_COMPLETE
.endc
.end
