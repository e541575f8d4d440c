* phorxclock bias frequency-noise bench: bias block noise through vbp and vbn
* =============================================================================
* bias_fm.sp  Bias block noise as ring frequency noise
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param vtune=0.35 kbp=-7 kbn=-10
.param band0=1 band1=1 band2=0
.include params.spice

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
* vctrl sits on C1 as in the loop, fed from its level through a high resistance.
vbias vddb  0 {vdd}
vtune vts   0 {vtune}
rtune vts   vctrl 100k
cloop vctrl 0 {30p*cap_scale}
vb0   b0s   0 {vdd*band0}
vb1   b1s   0 {vdd*band1}
vb2   b2s   0 {vdd*band2}
rb0   b0s   band0 1k
rb1   b1s   band1 1k
rb2   b2s   band2 1k
vhold hold  0 0

* -----------------------------------------------------------------------------
* Bias with the twelve TRO cells as its load
* -----------------------------------------------------------------------------
xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vddb 0 bias
x1    vddb 0 o1p o1n cs1 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x2    vddb 0 o2p o2n cs2 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x3    vddb 0 o3p o3n cs3 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x4    vddb 0 o4p o4n cs4 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x5    vddb 0 o5p o5n cs5 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x6    vddb 0 o6p o6n cs6 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x7    vddb 0 o7p o7n cs7 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x8    vddb 0 o8p o8n cs8 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x9    vddb 0 o9p o9n cs9 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x10   vddb 0 o10p o10n cs10 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x11   vddb 0 o11p o11n cs11 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x12   vddb 0 o12p o12n cs12 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell

* -----------------------------------------------------------------------------
* Ring frequency from vbp and vbn
* -----------------------------------------------------------------------------
* The gains are the rings' own from each node alone, in GHz/V, so fm is the
* ring frequency in GHz and every bias device adds at vbp and vbn together.
efp   fm    fmn  vbp 0 {kbp}
efn   fmn   0    vbn 0 {kbn}

* reference source for the noise command only, not connected to the circuit
vref  nref  0 dc 0 ac 1
rref  nref  0 1k

.control
set wr_singlescale
set wr_vecnames
op
let levelp = v(vbp)
let leveln = v(vbn)
echo "bias_vbp = $&levelp"
echo "bias_vbn = $&leveln"
noise v(fm) vref dec 10 1e6 1e8 1
setplot noise1
wrdata bias_fm.txt all

* vbp alone, for the vbp path's density
noise v(vbp) vref dec 10 1e6 1e8 1
setplot noise3
wrdata bias_vbp.txt onoise_spectrum
echo PHORX_RUN_COMPLETE
.endc
.end
