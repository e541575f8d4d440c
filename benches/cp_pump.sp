Charge pump bench
* =============================================================================
* cp_pump.sp  Pump currents, matching, locked charge and leakage
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

.param level=1
.param vout={level==0 ? 0.2 : (level==1 ? vdd/2 : vdd-0.2)}
.param rsource=1k tr=15p w=37p

* supply and bias block at the loop's point
* The bias block is held at vctrl = vloop with hold low, and its vbn feeds the
* pumps exactly as in the core, so the pumps run at the loop's own current.
.param band0=1 band1=1 band2=0 sel0=1 sel1=0 vloop=0.35
vsupply  vdd   0  {vdd}
vloop    vls   0  {vloop}
rloop    vls   vctrl_bias  10k
vb0      b0s   0  {vdd*band0}
vb1      b1s   0  {vdd*band1}
vb2      b2s   0  {vdd*band2}
vhold    hs    0  0
vs0      s0s   0  {vdd*sel0}
vs1      s1s   0  {vdd*sel1}
rb0      b0s   band0  1k
rb1      b1s   band1  1k
rb2      b2s   band2  1k
rhold    hs    hold   1k
rs0      s0s   sel0   1k
rs1      s1s   sel1   1k
xbias    vctrl_bias vbp_bias vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd 0 bias

* ============================================================================
* Drivers
* ============================================================================
* Each pump input comes from its own inverter, and the inverters of a pair are
* fed from complementary sources so that up and upb cross together. The PFD's
* own skewed edges are covered by the pump offset bench. The 0.5 fF on each
* line stands for the routing from the PFD. UP alone at 3 ns, DN alone at 5 ns,
* then three locked cycles with UP and DN both high for 50 ps at half swing,
* the reset pulse.
.subckt inverter in out vdd vss
Nn  out in vss vss nmos_lvt l=20n nfin=1
Np  out in vdd vdd pmos_lvt l=20n nfin=1
.ends inverter

vup_n    up_src_n  0  pwl(
+ 0 {vdd}  3n {vdd}  {3n+tr} 0  {3n+1n} 0  {3n+1n+tr} {vdd}  8n {vdd}  {8n+tr} 0  {8n+tr+w} 0
+ {8n+2*tr+w} {vdd}  12n {vdd}  {12n+tr} 0  {12n+tr+w} 0  {12n+2*tr+w} {vdd}  16n {vdd}
+ {16n+tr} 0  {16n+tr+w} 0  {16n+2*tr+w} {vdd})
vup_p    up_src_p  0  pwl(
+ 0 0  3n 0  {3n+tr} {vdd}  {3n+1n} {vdd}  {3n+1n+tr} 0  8n 0  {8n+tr} {vdd}  {8n+tr+w} {vdd}
+ {8n+2*tr+w} 0  12n 0  {12n+tr} {vdd}  {12n+tr+w} {vdd}  {12n+2*tr+w} 0  16n 0  {16n+tr} {vdd}
+ {16n+tr+w} {vdd}  {16n+2*tr+w} 0)
vdn_n    dn_src_n  0  pwl(
+ 0 {vdd}  5n {vdd}  {5n+tr} 0  {5n+1n} 0  {5n+1n+tr} {vdd}  8n {vdd}  {8n+tr} 0  {8n+tr+w} 0
+ {8n+2*tr+w} {vdd}  12n {vdd}  {12n+tr} 0  {12n+tr+w} 0  {12n+2*tr+w} {vdd}  16n {vdd}
+ {16n+tr} 0  {16n+tr+w} 0  {16n+2*tr+w} {vdd})
vdn_p    dn_src_p  0  pwl(
+ 0 0  5n 0  {5n+tr} {vdd}  {5n+1n} {vdd}  {5n+1n+tr} 0  8n 0  {8n+tr} {vdd}  {8n+tr+w} {vdd}
+ {8n+2*tr+w} 0  12n 0  {12n+tr} {vdd}  {12n+tr+w} {vdd}  {12n+2*tr+w} 0  16n 0  {16n+tr} {vdd}
+ {16n+tr+w} {vdd}  {16n+2*tr+w} 0)

Rup_n    up_src_n  up_in_n  {rsource}
Rup_p    up_src_p  up_in_p  {rsource}
Rdn_n    dn_src_n  dn_in_n  {rsource}
Rdn_p    dn_src_p  dn_in_p  {rsource}
xup      up_in_n   up   vdd 0 inverter
xupb     up_in_p   upb  vdd 0 inverter
xdn      dn_in_n   dn   vdd 0 inverter
xdnb     dn_in_p   dnb  vdd 0 inverter
Cline1   up   0 {0.5f+cw}
Cline2   upb  0 {0.5f+cw}
Cline3   dn   0 {0.5f+cw}
Cline4   dnb  0 {0.5f+cw}

* ============================================================================
* Pumps and loads
* ============================================================================
* The 4 kOhm resistor to a fixed source and 1 pF stand in for the vbp buffer.
* The source follows the level, so pump 2 is measured over the same window.
vpump    vdd_pump  0  {vdd}
xpump    up upb dn dnb vbn sel0 sel1 vctrl vbp vdd_pump 0 cp
vsense1  vctrl  c1  0
xloop    c1  0  loopcap
vsense2  vbp  vbp_load  0
Rbuffer  vbp_load  vbp_ref  {4k*res_scale}
Cbuffer  vbp_load  0  {1p*cap_scale}
vbp_src  vbp_ref  0  {vout}
.ic v(c1)={vout} v(vctrl)={vout} v(vbp_load)={vout} v(vbp)={vout} v(xbias.vmid)={vdd/2}

.options method=trap
.control
let failed = 0
foreach level 0 1 2
  if $level = 0
    set tag = lo
  end
  if $level = 1
    set tag = mid
  end
  if $level = 2
    set tag = hi
  end
  alterparam level = $level
  reset
  tran 1p 26n 0 $&tmax

  * sentinels, since a failed measure keeps an old value
  let vlevel = 1e30
  let iup1 = 1e30
  let idn1 = 1e30
  let q1 = 1e30
  let il1 = 1e30
  let iup2 = 1e30
  let idn2 = 1e30
  let q2 = 1e30
  let il2 = 1e30
  let edge = 1e30
  let width = 1e30
  let ipump = 1e30
  meas tran vlevel find v(vctrl) at=2n
  meas tran iup1 avg i(vsense1) from=3.5n to=4n
  meas tran idn1 avg i(vsense1) from=5.5n to=6n
  meas tran q1   integ i(vsense1) from=15n to=19n
  meas tran il1  avg i(vsense1) from=20n to=26n
  meas tran iup2 avg i(vsense2) from=3.5n to=4n
  meas tran idn2 avg i(vsense2) from=5.5n to=6n
  meas tran q2   integ i(vsense2) from=15n to=19n
  meas tran il2  avg i(vsense2) from=20n to=26n
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
  let half = 0.5*v(vdd)[0]
  meas tran width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
  meas tran ipump avg i(vpump) from=20n to=26n
  meas tran edge trig v(up) val=$&low rise=2 targ v(up) val=$&high rise=2
  let results = vector(12)
  let results[0] = vlevel
  let results[1] = iup1
  let results[2] = idn1
  let results[3] = q1
  let results[4] = il1
  let results[5] = iup2
  let results[6] = idn2
  let results[7] = q2
  let results[8] = il2
  let results[9] = edge
  let results[10] = width
  let results[11] = ipump
  if vecmax(abs(results)) > 1e29
    let failed = failed + 1
    echo "cp_measure_failed_$tag = 1"
  else
    let up1 = iup1*1e6
    let dn1 = -idn1*1e6
    let up2 = iup2*1e6
    let dn2 = -idn2*1e6
    let mismatch1 = 200*(up1 - dn1)/(up1 + dn1)
    let mismatch2 = 200*(up2 - dn2)/(up2 + dn2)
    let charge1 = q1*1e15
    let charge2 = q2*1e15
    let offset1 = 2*q1/(iup1 - idn1)*1e12
    let leak1 = il1*1e9
    let leak2 = il2*1e9
    let edgeps = edge*1e12
    let widthps = width*1e12
    let power = -ipump*v(vdd)[0]*1e6
    echo "cp_vctrl_$tag = $&vlevel"
    echo "cp1_up_ua_$tag = $&up1"
    echo "cp1_dn_ua_$tag = $&dn1"
    echo "cp1_mismatch_pct_$tag = $&mismatch1"
    echo "cp1_charge_fc_$tag = $&charge1"
    echo "cp1_offset_ps_$tag = $&offset1"
    echo "cp1_leak_na_$tag = $&leak1"
    echo "cp2_up_ua_$tag = $&up2"
    echo "cp2_dn_ua_$tag = $&dn2"
    echo "cp2_mismatch_pct_$tag = $&mismatch2"
    echo "cp2_charge_fc_$tag = $&charge2"
    echo "cp2_leak_na_$tag = $&leak2"
    echo "cp_drive_edge_ps_$tag = $&edgeps"
    echo "cp_pulse_ps_$tag = $&widthps"
    echo "cp_power_uw_$tag = $&power"
  end
end
echo "cp_measure_failures = $&failed"
.endc
.end
