* phorxclock vmid ramp bench: the bias block's window centre after the supply ramp
* =============================================================================
* vmid_ramp.sp  Shift of vmid from vdd/2 that the 200 ps supply ramp leaves
* =============================================================================
* Every core deck ramps the supply from zero in 200 ps and starts vmid at
* vdd/2. While the supply is low the 50 kOhm divider pulls vmid down, and the
* 2 pF then takes 100 ns to bring it back, so the ring drifts for hundreds of
* ns. This run gives the shift at the corner; the core decks start vmid that
* far above vdd/2 (sim/deck.py). The bias block alone gives the shift of the
* whole loop within 2 uV at tt (-0.198 against -0.196 mV).
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param band0=1 band1=1 band2=0 tstop=1.2n tread=1n
.include params.spice
.csparam tread={tread}

* -----------------------------------------------------------------------------
* Supply ramp as in the core decks, controls through their source resistances
* -----------------------------------------------------------------------------
vdd   vdd  0 pwl(0 0 200p {vdd})
vtune vts  0 {vdd/2}
rtune vts  vctrl 10k
vb0   b0s  0 {vdd*band0}
vb1   b1s  0 {vdd*band1}
vb2   b2s  0 {vdd*band2}
rb0   b0s  band0 1k
rb1   b1s  band1 1k
rb2   b2s  band2 1k
vhold hs   0 0
rhold hs   hold  1k

xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd 0 bias

.ic v(xbias.vmid)={vdd/2} v(vctrl)={vdd/2}
.tran 1p {tstop} 0 {tmax} uic

.control
run
let vmid_ramped = 1e30
meas tran vmid_ramped find v(xbias.vmid) at=$&tread
* the measure's own line carries seven digits, echo fewer
if vmid_ramped > 1e29
  echo "vmid_ramp_measure_failed = 1"
end
echo PHORX_RUN_COMPLETE
.endc
.end
