* phorxclock bias bench: vbp output impedance and vctrl-to-vbp gain
* =============================================================================
* bias_zout.sp  Output impedance of the vbp buffer, TRO held
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param vtune=0.35
.param band0=1 band1=1 band2=0
.include params.spice

* -----------------------------------------------------------------------------
* Supply, control voltage and static controls
* -----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vtune vts  0 {vtune}
rtune vts  vctrl 10k
vb0   b0s  0 {vdd*band0}
vb1   b1s  0 {vdd*band1}
vb2   b2s  0 {vdd*band2}
rb0   b0s  band0 1k
rb1   b1s  band1 1k
rb2   b2s  band2 1k
vhold hold 0 0
ven   en   0 0

* -----------------------------------------------------------------------------
* Bias with the held TRO as its load, test current into vbp
* -----------------------------------------------------------------------------
xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd 0 bias
xtro o0p o1p o2p o3p o4p o5p o6p o7p o8p o9p o10p o11p o0n o1n o2n o3n o4n o5n o6n o7n o8n o9n o10n o11n
+ vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 en en en vdd 0 tro
itest 0 vbp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
dc vtune 0.20 0.46 0.01
wrdata bias_dc.txt v(vbp) v(vbf) v(vbn) v(vctrl)
ac dec 10 100k 10g
meas ac zout_1meg find vm(vbp) at=1e6
meas ac zout_100meg find vm(vbp) at=1e8
echo PHORX_RUN_COMPLETE
.endc
.end
