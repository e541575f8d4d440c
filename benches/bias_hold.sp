* phorxclock bias hold bench: preset pull-in, release and replica start-up
* =============================================================================
* bias_hold.sp  Hold preset, start-up and minimum-current clamp
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice

.param bit0=1 bit1=1 bit2=0

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vbias vddb  0 pwl(0 0 2n {vdd})
vb0   b0s   0 pwl(0 0 2n {vdd*bit0})
vb1   b1s   0 pwl(0 0 2n {vdd*bit1})
vb2   b2s   0 pwl(0 0 2n {vdd*bit2})
rb0   b0s   band0 1k
rb1   b1s   band1 1k
rb2   b2s   band2 1k
vhold hs    0 pwl(0 0 2n {vdd} 300n {vdd} 300.02n 0)
rhold hs    hold 1k

* -----------------------------------------------------------------------------
* Bias with the loop capacitor and the twelve TRO cells as its load, held
* -----------------------------------------------------------------------------
xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vddb 0 bias
cloop vctrl 0 {30p*cap_scale}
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

* Cold start: supply ramps in 2 ns, loop capacitor empty, tail bias at zero.
.ic v(vctrl)=0 v(vbn)=0
.options method=trap
.tran 1p 400n 0 {tmax} uic

* hold high until 300 ns, then released, leakage taken after the release step
.meas tran vctrl_preset find v(vctrl) at=290n
.meas tran t_settle     when v(vctrl)='vdd/2-0.04' rise=1
.meas tran vctrl_350    find v(vctrl) at=350n
.meas tran vctrl_late   find v(vctrl) at=400n
.meas tran vbn_v        find v(vbn) at=290n
.meas tran vbp_v        find v(vbp) at=290n
.meas tran t_settle_ns  param='t_settle*1e9'
.meas tran preset_err_mv param='(vctrl_preset-vdd/2)*1e3'
.meas tran leak_na      param='(vctrl_late-vctrl_350)/50n*30p*cap_scale*1e9'
.end
