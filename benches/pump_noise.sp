* phorxclock pump noise bench: both pumps on, output current noise
* =============================================================================
* pump_noise.sp  Pump current noise with up and dn both on
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param band0=1 band1=1 band2=0 sel0=1 sel1=0 vloop=0.35 vbpout=0.35
.include params.spice

* -----------------------------------------------------------------------------
* Supplies, bias and controls
* -----------------------------------------------------------------------------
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
* Pumps with up and dn both on, as in the reset overlap at lock
* -----------------------------------------------------------------------------
vup   ups  0 {vdd}
vupb  upbs 0 0
vdn   dns  0 {vdd}
vdnb  dnbs 0 0
rup   ups  up  1k
rupb  upbs upb 1k
rdn   dns  dn  1k
rdnb  dnbs dnb 1k
xcp   up upb dn dnb vbn sel0 sel1 vout1 vout2 vdd 0 cp

* outputs held at the loop's vctrl and vbp, their currents sensed
vout1 vout1 0 {vloop}
vout2 vout2 0 {vbpout}
hout1 sense1 0 vout1 1
hout2 sense2 0 vout2 1

* reference source for the noise command only, not connected to the circuit
vref  nref  0 dc 0 ac 1
rref  nref  0 1k

* As in the pump table bench, the stack nodes of off units need a DC path.
.options rshunt=1e9 itl1=1000 itl2=1000

.control
set wr_singlescale
set wr_vecnames
op
let net1 = i(vout1)
let net2 = i(vout2)
echo "pump1_net = $&net1"
echo "pump2_net = $&net2"
noise v(sense1) vref dec 10 1e6 1e8 1
setplot noise1
wrdata pump1_noise.txt all
noise v(sense2) vref dec 10 1e6 1e8 1
setplot noise3
wrdata pump2_noise.txt all
echo PHORX_RUN_COMPLETE
.endc
.end
