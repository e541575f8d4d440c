* phorxclock states bench: order code of one forced ring state
* =============================================================================
* states.sp  Order code of one forced ring state
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice
.include opencore.spice

* run settings, overridden by params.spice
.param vtune=0.35 tstop=2.6n tgo=0.3n
.param band0=1 band1=1 band2=0
.include params.spice

* -----------------------------------------------------------------------------
* Supply, control voltage and static controls
* -----------------------------------------------------------------------------
vdd    vdd  0 pwl(0 0 200p {vdd})
vtune  vts  0 {vtune}
rtune  vts  vctrl 10k
vb0    b0s  0 {vdd*band0}
vb1    b1s  0 {vdd*band1}
vb2    b2s  0 {vdd*band2}
vhold  hs   0 0
vgo    gos  0 pwl(0 0 {tgo} 0 {tgo+2e-11} {vdd})
rb0    b0s  band0 1k
rb1    b1s  band1 1k
rb2    b2s  band2 1k
rhold  hs   hold  1k
rgo    gos  go    1k

* -----------------------------------------------------------------------------
* Oscillator core and its phase loads
* -----------------------------------------------------------------------------
* opencore is the core with the enables of rings 1 and 2 brought out. Its own
* release block frees ring 0 on go and its samplers give the order code, and
* its ring enables (own1, own2) only start the forcing block.
xcore  en1 en2 own1 own2 vctrl vbp vbf vbn band0 band1 band2 hold go div
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ order0 order1 order2 order3 vdd 0 opencore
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

* -----------------------------------------------------------------------------
* Forcing release block
* -----------------------------------------------------------------------------
* A second release block frees rings 1 and 2 on the ring 0 taps that
* state.spice wires to its clock inputs. Each ring lands about as far from its
* named position as its release edge is moved, so every stable state is reached
* through the real hold and release path. The block starts on one of the core's
* own enables rather than on a bench source, because a start at a random time
* can leave its dynamic arm master half charged.
.include state.spice

* The run starts from zero with the supplies ramped, because the TSPC nodes
* have no unique operating point. The slow nodes start where they settle.
.include initial.spice
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata states.txt v(ph0) v(ph4) v(ph8) v(order0) v(order1) v(order2) v(order3) v(en1) v(en2)
echo PHORX_RUN_COMPLETE
.endc
.end
