* phorxclock loop bench: the whole transistor loop from a start phase
* =============================================================================
* loop.sp  Whole transistor loop, reference placed against the first fb edge
* =============================================================================
* The mismatch draws are made when the netlist is read, and the first seed
* option wins, so the seed comes ahead of the header and its own seed line.
.include seed.spice
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param fref=250e6 tref=20n thold=19n tstop=180n vstart=0.35 jump=0 tjump=1 tfirst=0
.param band0=1 band1=1 band2=0 sel0=1 sel1=0
.include params.spice
.csparam tfirst={tfirst}
.csparam vhalf={vdd/2}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd    vdd   0  pwl(0 0 200p {vdd})
vbench vdrv  0  pwl(0 0 200p {vdd})

* -----------------------------------------------------------------------------
* Reference through a source resistance and a clock buffer
* -----------------------------------------------------------------------------
* Two pulse trains, tref and tref + jump. The source follows the later one
* from tjump on, which falls where both are low, so the reference steps in
* phase by jump there. jump is zero except in the step bench.
vearly early  0  pulse(0 {vdd} {tref} 20p 20p {0.5/fref-20p} {1/fref})
vlate  late   0  pulse(0 {vdd} {tref+jump} 20p 20p {0.5/fref-20p} {1/fref})
bref   refsrc 0  V = time < {tjump} ? v(early) : v(late)
rref   refsrc refin  100
xbuf1  refin  refmid vdrv 0 benchinv
xbuf2  refmid ref    vdrv 0 benchinv

* twin buffer, early edge, gives the buffer delay
vtwin  twinsrc 0 pulse(0 {vdd} 0.5n 20p 20p {0.5/fref-20p} {1/fref})
rtwin  twinsrc twinin 100
xtwin1 twinin  twinmid vdrv 0 benchinv
xtwin2 twinmid reftwin vdrv 0 benchinv
xtwin3 reftwin twinload vdrv 0 benchinv

.subckt benchinv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
Cw y vss {cw}
.ends benchinv

* -----------------------------------------------------------------------------
* Static controls through 1 kOhm
* -----------------------------------------------------------------------------
vb0   b0s  0 {vdd*band0}
vb1   b1s  0 {vdd*band1}
vb2   b2s  0 {vdd*band2}
vs0   s0s  0 {vdd*sel0}
vs1   s1s  0 {vdd*sel1}
vhold hs   0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
vgo   gos  0 pwl(0 0 1.5n 0 1.52n {vdd})
rb0   b0s  band0 1k
rb1   b1s  band1 1k
rb2   b2s  band2 1k
rs0   s0s  sel0  1k
rs1   s1s  sel1  1k
rhold hs   hold  1k
rgo   gos  go    1k

* -----------------------------------------------------------------------------
* PLL and its phase loads
* -----------------------------------------------------------------------------
xpll ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ fb win band0 band1 band2 sel0 sel1 hold go order0 order1 order2 order3 vdd 0 pll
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
.ic v(xpll.vctrl)={vstart}
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
* A timing run (tfirst > 0) ends 0.2 ns after fb's first rise past tfirst,
* or at tstop if fb gives none.
if $&tfirst > 0
  stop when time > $&tfirst when v(fb) < $&vhalf
end
run
if $&tfirst > 0
  delete all
  stop when v(fb) > $&vhalf
  resume
  let tend = time[length(time)-1] + 0.2e-9
  delete all
  stop when time > $&tend
  resume
end
let tlast = time[length(time)-1]
echo PHORX_RUN_END $&tlast
wrdata loop.txt v(ref) v(fb) v(xpll.vctrl) v(xpll.vbp) i(vdd) v(twinsrc) v(reftwin) v(ph0) v(win)
print @n.xpll.xcp.nref[delvtrand] @n.xpll.xpfd.nrqp[delvtrand]
echo PHORX_RUN_COMPLETE
.endc
.end
