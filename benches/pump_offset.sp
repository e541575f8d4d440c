* phorxclock pump offset bench: PFD and pumps at the loop's bias, one seed
* =============================================================================
* pump_offset.sp  Net pump charge per reference cycle and static phase error
* =============================================================================
* The mismatch draws are made when the netlist is read, and the first seed
* option wins, so the seed comes ahead of the header and its own seed line.
.include seed.spice
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param band0=1 band1=1 band2=0 sel0=1 sel1=0 vloop=0.35 vloopbp=0.35
.param step=20p tr=20p
.include params.spice
.csparam delay={step}

* -----------------------------------------------------------------------------
* Supply, bias block and static controls
* -----------------------------------------------------------------------------
* The bias block is held at the loop's point with hold low, its vbp loaded
* with 1 pF for the ring load gates.
vdd   vdd  0 pwl(0 0 100p {vdd})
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
xbias vctrl_bias vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd 0 bias
cvbp  vbp  0 {1p*cap_scale}

* -----------------------------------------------------------------------------
* Clock buffers
* -----------------------------------------------------------------------------
.subckt clkbuf in out vdd vss
Rs   in   inr  200
N1p  mid  inr  vdd  vdd pmos_lvt l=20n nfin=2
N1n  mid  inr  vss  vss nmos_lvt l=20n nfin=2
N2p  out  mid  vdd  vdd pmos_lvt l=20n nfin=4
N2n  out  mid  vss  vss nmos_lvt l=20n nfin=4
Cw1  inr  vss  {cw}
Cw2  mid  vss  {cw}
Cw3  out  vss  {cw}
.ends clkbuf

* -----------------------------------------------------------------------------
* Reference and feedback
* -----------------------------------------------------------------------------
* Rising edges come every 4 ns from 1 ns. fb follows ref exactly for six
* cycles, then lags it by step, then leads it by step, then follows it again.
* The last zero cycle checks that the run had settled.
vref  refs 0 pulse(0 {vdd} 1n {tr} {tr} {2n-tr} 4n)
vfb   fbs  0 pwl(
+ 0 0  1n 0  {1n+tr} {vdd}  3n {vdd}  {3n+tr} 0
+ 5n 0  {5n+tr} {vdd}  7n {vdd}  {7n+tr} 0
+ 9n 0  {9n+tr} {vdd}  11n {vdd}  {11n+tr} 0
+ 13n 0  {13n+tr} {vdd}  15n {vdd}  {15n+tr} 0
+ 17n 0  {17n+tr} {vdd}  19n {vdd}  {19n+tr} 0
+ 21n 0  {21n+tr} {vdd}  23n {vdd}  {23n+tr} 0
+ {25n+step} 0  {25n+step+tr} {vdd}  {27n+step} {vdd}  {27n+step+tr} 0
+ {29n-step} 0  {29n-step+tr} {vdd}  {31n-step} {vdd}  {31n-step+tr} 0
+ 33n 0  {33n+tr} {vdd}  35n {vdd}  {35n+tr} 0)
xrefb refs ref vdd 0 clkbuf
xfbb  fbs  fb  vdd 0 clkbuf

* -----------------------------------------------------------------------------
* Detector and pumps
* -----------------------------------------------------------------------------
* As in the PLL top, the detector's UP drives the pumps' sink inputs. Pump 1
* works into vctrl held at the loop's point and pump 2 into vbp held at the
* loop's level; each holding source's current is its pump's net charge.
* Pump 2's charge at pump 1's zero-charge offset is a DC current into vbp in
* the locked loop, which moves the loop's own lock vctrl (DR-29).
xpfd  ref fb hold up upb dn dnb win vdd 0 pfd
xcp   dn dnb up upb vbn sel0 sel1 vctrl vbpheld vdd 0 cp
vctrl vctrl 0 {vloop}
vbph  vbpheld 0 {vloopbp}

* The run starts from zero with the supply ramped, because the PFD's dynamic
* nodes have no unique operating point. The window-centre divider of the bias
* block settles in 100 ns, so it starts settled.
.ic v(xbias.vmid)={vdd/2}
.tran 1p 37n 0 {tmax} uic

.control
run

* sentinels, since a failed measure keeps an old value
let qsettle = 1e30
let qzero = 1e30
let qcheck = 1e30
let qlag = 1e30
let qlead = 1e30
let level = 1e30
let q2zero = 1e30
let q2lag = 1e30
let q2lead = 1e30
meas tran qsettle integ i(vctrl) from=16n to=20n
meas tran qzero   integ i(vctrl) from=20n to=24n
meas tran qlag    integ i(vctrl) from=24n to=28n
meas tran qlead   integ i(vctrl) from=28n to=32n
meas tran qcheck  integ i(vctrl) from=32n to=36n
meas tran level   avg v(vbn) from=20n to=36n
meas tran q2zero  integ i(vbph) from=20n to=24n
meas tran q2lag   integ i(vbph) from=24n to=28n
meas tran q2lead  integ i(vbph) from=28n to=32n
let results = vector(9)
let results[0] = qsettle
let results[1] = qzero
let results[2] = qlag
let results[3] = qlead
let results[4] = qcheck
let results[5] = level
let results[6] = q2zero
let results[7] = q2lag
let results[8] = q2lead
if vecmax(abs(results)) > 1e29
  echo "pump_offset_measure_failed = 1"
else

  * the holding source's current is the charge into vctrl
  let zero = qzero
  let lag = qlag
  let lead = qlead
  let slope = (lead - lag)/(2*delay)
  let offset = zero/slope
  let zero_fc = zero*1e15
  let settle_fc = qsettle*1e15
  let check_fc = qcheck*1e15
  let lag_fc = lag*1e15
  let lead_fc = lead*1e15
  let current_ua = slope*1e6
  let offset_ps = offset*1e12
  let slope2 = (q2lead - q2lag)/(2*delay)
  let q2locked_fc = (q2zero - slope2*offset)*1e15
  let slope2_ua = slope2*1e6
  let q2zero_fc = q2zero*1e15
  let q2lag_fc = q2lag*1e15
  let q2lead_fc = q2lead*1e15
  let step_ps = delay*1e12
  echo "pump_vbn = $&level"
  echo "pump_charge_settle_fc = $&settle_fc"
  echo "pump_charge_zero_fc = $&zero_fc"
  echo "pump_charge_check_fc = $&check_fc"
  echo "pump_charge_lag_fc = $&lag_fc"
  echo "pump_charge_lead_fc = $&lead_fc"
  echo "pump_slope_ua = $&current_ua"
  echo "pump_offset_ps = $&offset_ps"
  echo "pump2_slope_ua = $&slope2_ua"
  echo "pump2_charge_locked_fc = $&q2locked_fc"
  echo "pump2_charge_zero_fc = $&q2zero_fc"
  echo "pump2_charge_lag_fc = $&q2lag_fc"
  echo "pump2_charge_lead_fc = $&q2lead_fc"
  echo "pump_step_ps = $&step_ps"
end
print @n.xcp.nref[delvtrand] @n.xpfd.nrqp[delvtrand]
echo PHORX_RUN_COMPLETE
.endc
.end
