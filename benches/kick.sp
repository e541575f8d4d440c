* phorxclock kick bench: charge kicks on the rings with the bias held
* =============================================================================
* kick.sp  Ring phase shift from charge kicks, bias held
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param tgo=1.5n tstop=10n single=0
.param vbp=0.35 vbn=0.36
.param tbp=100n tbn=100n dbp=2m dbn=2m
.param band0=1 band1=1 band2=0
.include params.spice
.csparam single={single}

* -----------------------------------------------------------------------------
* Supply, held bias and static controls
* -----------------------------------------------------------------------------
* vbp, vbn and vbf are held at the bias block's levels, so that the kicks see
* the cells and converters alone. The bias block stays in place as the load
* of the band lines, its outputs overridden. tbp and tbn step the held levels
* by dbp and dbn for the gains.
vdd   vdd  0 pwl(0 0 200p {vdd})
vbps  vbp  0 pwl(0 {vbp} {tbp} {vbp} {tbp+20p} {vbp+dbp} {tbn} {vbp+dbp} {tbn+20p} {vbp})
vbns  vbn  0 pwl(0 {vbn} {tbn} {vbn} {tbn+20p} {vbn+dbn})
vbfs  vbf  0 0
vtune vts  0 {vdd/2}
rtune vts  vctrl 10k
vb0   b0s  0 {vdd*band0}
vb1   b1s  0 {vdd*band1}
vb2   b2s  0 {vdd*band2}
vhold hs   0 0
vgo   gos  0 pwl(0 0 {tgo} 0 {tgo+20p} {vdd})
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

* -----------------------------------------------------------------------------
* Kicks
* -----------------------------------------------------------------------------
* kicks.spice holds two current sources, into output o1n of cell 1 of ring 0
* and into its common-source node, each a train of short triangles.
.include kicks.spice

.include initial.spice
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames

* single ring: the coupling capacitors left out
if single > 0
  alter c.xcore.xtro.cc00 capacitance = 1e-21
  alter c.xcore.xtro.cc10 capacitance = 1e-21
  alter c.xcore.xtro.cc20 capacitance = 1e-21
  alter c.xcore.xtro.cc01 capacitance = 1e-21
  alter c.xcore.xtro.cc11 capacitance = 1e-21
  alter c.xcore.xtro.cc21 capacitance = 1e-21
  alter c.xcore.xtro.cc02 capacitance = 1e-21
  alter c.xcore.xtro.cc12 capacitance = 1e-21
  alter c.xcore.xtro.cc22 capacitance = 1e-21
  alter c.xcore.xtro.cc03 capacitance = 1e-21
  alter c.xcore.xtro.cc13 capacitance = 1e-21
  alter c.xcore.xtro.cc23 capacitance = 1e-21
end
let coupling = @c.xcore.xtro.cc00[capacitance]
echo "coupling_cap = $&coupling"

run
wrdata kick.txt v(xcore.o0p) v(xcore.o1p) v(xcore.o2p) v(xcore.o3p) v(xcore.o4p) v(xcore.o5p) v(xcore.o6p) v(xcore.o7p) v(xcore.o8p) v(xcore.o9p) v(xcore.o10p) v(xcore.o11p) v(xcore.o0n) v(xcore.o1n) v(xcore.o2n) v(xcore.o3n) v(xcore.o4n) v(xcore.o5n) v(xcore.o6n) v(xcore.o7n) v(xcore.o8n) v(xcore.o9n) v(xcore.o10n) v(xcore.o11n) v(xcore.xtro.cs1) v(vbp) v(vbn) v(xcore.bf0) v(xcore.bf1) v(xcore.bf2) v(xcore.bn0) v(xcore.bn1) v(xcore.bn2) i(vdd)
echo PHORX_RUN_COMPLETE
.endc
.end
