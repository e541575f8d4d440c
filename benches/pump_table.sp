* phorxclock pump table bench: pump currents against output level
* =============================================================================
* pump_table.sp  Pump currents over the output window at one bias
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param band0=1 band1=1 band2=0 sel0=1 sel1=0 vloop=0.35
.include params.spice

* -----------------------------------------------------------------------------
* Supply, bias block and static controls
* -----------------------------------------------------------------------------
* The bias block is held at the loop's point with hold low, and its vbn feeds
* the pumps exactly as in the core.
vdd   vdd  0 {vdd}
vloop vls  0 {vloop}
rloop vls  vctrl_bias 10k
vb0   b0s  0 {vdd*band0}
vb1   b1s  0 {vdd*band1}
vb2   b2s  0 {vdd*band2}
vhold hs   0 0
vs0   s0s  0 {vdd*sel0}
vs1   s1s  0 {vdd*sel1}
rb0   b0s  band0 1k
rb1   b1s  band1 1k
rb2   b2s  band2 1k
rhold hs   hold  1k
rs0   s0s  sel0  1k
rs1   s1s  sel1  1k
xbias vctrl_bias vbp_bias vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd 0 bias

* -----------------------------------------------------------------------------
* Pump inputs
* -----------------------------------------------------------------------------
* source is the pumps' up input high (PFD dn asserted in the PLL top, feedback
* ahead) and sink is their dn input high (PFD up asserted). The control deck
* sets each state before its sweep.
vup   ups  0 0
vupb  upbs 0 {vdd}
vdn   dns  0 0
vdnb  dnbs 0 {vdd}
rup   ups  up  1k
rupb  upbs upb 1k
rdn   dns  dn  1k
rdnb  dnbs dnb 1k
xcp   up upb dn dnb vbn sel0 sel1 vout1 vout2 vdd 0 cp

* -----------------------------------------------------------------------------
* Output levels
* -----------------------------------------------------------------------------
* Each pump output sits on its own source, and the one not swept rests at the
* loop's point.
vout1 vout1 0 {vloop}
vout2 vout2 0 {vloop}

* At -40 C the stack nodes of a switched-off unit are held only by leakage,
* and the operating point of each sweep fails within the default iteration
* limits. 1 GOhm from every node carries under 1 nA, below 0.01 % of the pump
* current, and the raised limits let source stepping finish.
.options rshunt=1e9 itl1=1000 itl2=1000

.control
set wr_singlescale
set wr_vecnames
op
let bias = v(vbn)
echo "pump_vbn = $&bias"

* levels kept as variables, since each sweep opens a plot of its own
let level = v(vdd)
let top = v(vdd) - 0.1
set level = $&level
set top = $&top

* source state, pump 1 then pump 2
alter vup dc = $level
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $level
dc vout1 0.1 $top 0.01
let source1 = i(vout1)
dc vout2 0.1 $top 0.01
let source2 = i(vout2)

* sink state, pump 1 then pump 2
alter vup dc = 0
alter vupb dc = $level
alter vdn dc = $level
alter vdnb dc = 0
dc vout1 0.1 $top 0.01
let sink1 = -i(vout1)
dc vout2 0.1 $top 0.01
let sink2 = -i(vout2)

* one table on the last sweep's scale
let vout = v(vout2)
let source1 = dc1.source1
let source2 = dc2.source2
let sink1 = dc3.sink1
setscale vout
wrdata pump_table.txt source1 sink1 source2 sink2
echo PHORX_RUN_COMPLETE
.endc
.end
