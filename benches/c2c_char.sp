c2c converter testbench
* =============================================================================
* c2c_char.sp  Converter delay, duty, edges, power and input load
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice

* ring stand-in
* A sine pair behind the cell's load resistance (swing over tail current) gives
* the ring's 0.35 V swing and about 9 mV/ps of differential slope at the pins.
* The drive is raised by the loss across rsrc into about 16 fF of pin load, so
* the pins keep the swing at every frequency.
.param mhz=4000 swing=0.35 rsrc=1.5k cnode=16f
.param fclk={mhz*1e6}
.param drive={swing/2*sqrt(1+(6.2832*fclk*rsrc*cnode)**2)}
Vsup  vdd  0   {vdd}
Vld   vdl  0   {vdd}
Vsp   sp   0   sin({vdd-swing/2} {drive} {fclk} 0 0 0)
Vsn   sn   0   sin({vdd-swing/2} {drive} {fclk} 0 0 180)
Rsp   sp   p   {rsrc}
Rsn   sn   n   {rsrc}

* converters on both polarities
* Node p feeds inp of xa and inn of xb through zero-volt sources that read
* the charge each pin draws.
Vma   p    pa  0
Vmb   p    pb  0
xa    pa   n   outa vdd 0 c2c
xb    n    pb  outb vdd 0 c2c

* output loads, distribution and one small gate
Cla   outa 0   10f
Clb   outb 0   10f
Ngan  ga   outa 0   0   nmos_lvt l=20n nfin=3
Ngap  ga   outa vdl vdl pmos_lvt l=20n nfin=3
Ngbn  gb   outb 0   0   nmos_lvt l=20n nfin=3
Ngbp  gb   outb vdl vdl pmos_lvt l=20n nfin=3
Cwa   ga   0   {cw}
Cwb   gb   0   {cw}

.control
set num_threads=1
option method=trap
let nfail = 0

foreach m 3500 4000 4500
  alterparam mhz=$m
  reset
  let per = 1e-6/$m
  let tstop = 12*per
  tran 0.5p $&tstop 0 $&tmax
  let vs = v(vdd)[10]
  let vhalf = vs/2
  let vlow = 0.1*vs
  let vhigh = 0.9*vs

  * crossings and edges
  * A failed measure keeps its old value, so every result is preset to -1
  * and checked before any figure is printed.
  let txr = -1
  let txf = -1
  let txn = -1
  let tar = -1
  let taf = -1
  let tbr = -1
  let tbf = -1
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let f2 = -1
  meas tran txr when v(p)=v(n) rise=8
  meas tran txf when v(p)=v(n) fall=1 td=txr
  meas tran txn when v(p)=v(n) rise=1 td=txf
  meas tran tar when v(outa)=$&vhalf rise=1 td=txr
  meas tran taf when v(outa)=$&vhalf fall=1 td=txf
  meas tran tbr when v(outb)=$&vhalf rise=1 td=txf
  meas tran tbf when v(outb)=$&vhalf fall=1 td=txn
  meas tran r1 when v(outa)=$&vlow rise=1 td=txr
  meas tran r2 when v(outa)=$&vhigh rise=1 td=txr
  meas tran f1 when v(outa)=$&vhigh fall=1 td=txf
  meas tran f2 when v(outa)=$&vlow fall=1 td=txf
  let bad = (txr le 0) + (txf le 0) + (txn le 0) + (tar le 0) + (taf le 0) + (tbr le 0) + (tbf le 0)
  let bad = bad + (r1 le 0) + (r2 le 0) + (f1 le 0) + (f2 le 0)

  * pin swing and slope at the crossing
  let tq1 = txr - per/4
  let tq2 = txr + per/4
  let ts1 = txr - 1e-12
  let ts2 = txr + 1e-12
  let vp1 = -1
  let vp2 = -1
  let vn1 = -1
  let vn2 = -1
  let vm1 = -1
  let vm2 = -1
  let qa = -1
  let qb = -1
  let iav = -1
  meas tran vp1 find v(p) at=$&tq1
  meas tran vp2 find v(p) at=$&tq2
  meas tran vn1 find v(p) at=$&ts1
  meas tran vn2 find v(p) at=$&ts2
  meas tran vm1 find v(n) at=$&ts1
  meas tran vm2 find v(n) at=$&ts2
  meas tran qa integ i(vma) from=$&tq1 to=$&tq2
  meas tran qb integ i(vmb) from=$&tq1 to=$&tq2
  let tc2 = txr + 2*per
  meas tran iav avg i(vsup) from=$&txr to=$&tc2
  let bad = bad + (vp1 lt 0) + (vp2 le vp1) + (vn1 lt 0) + (vm1 lt 0) + (qa le 0) + (qb le 0) + (iav ge 0)

  if bad > 0
    echo "c2c_measure_failed_$m = $&bad"
    let nfail = nfail + 1
  else
    let dly_rise = (tar - txr)*1e12
    let dly_fall = (taf - txf)*1e12
    let skew_rise = (tbr - txf - tar + txr)*1e12
    let skew_fall = (tbf - txn - taf + txf)*1e12
    let duty = 100*(taf - tar)/(txn - txr)
    let t_rise = (r2 - r1)*1e12
    let t_fall = (f2 - f1)*1e12
    let pin_swing = vp2 - vp1
    let slope = 1000*(vn2 - vn1 - vm2 + vm1)/2
    let cin_inp = 1e15*qa/(vp2 - vp1)
    let cin_inn = 1e15*qb/(vp2 - vp1)
    let power = -1e6*iav*vs/2
    echo "delay_rise_$m = $&dly_rise"
    echo "delay_fall_$m = $&dly_fall"
    echo "swap_skew_rise_$m = $&skew_rise"
    echo "swap_skew_fall_$m = $&skew_fall"
    echo "duty_$m = $&duty"
    echo "rise_10_90_$m = $&t_rise"
    echo "fall_90_10_$m = $&t_fall"
    echo "power_uw_$m = $&power"
    echo "pin_swing_$m = $&pin_swing"
    echo "diff_slope_mv_ps_$m = $&slope"
    echo "cin_inp_ff_$m = $&cin_inp"
    echo "cin_inn_ff_$m = $&cin_inn"
  end
end

echo "c2c_failed_runs = $&nfail"
.endc
.end
