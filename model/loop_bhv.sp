phorxclock behavioural loop, N = 16, 40 ps phase step
* ==============================================================================
* loop_bhv.sp  Behavioural PLL closed on a 40 ps step
* ==============================================================================

.include header.spice
.include step.spice
.include $ROOT/model/bhv/pfd.sp
.include $ROOT/model/bhv/cp.sp
.include $ROOT/model/bhv/loopcap.sp
.include $ROOT/model/bhv/bias.sp
.include $ROOT/model/bhv/tro.sp
.include $ROOT/model/bhv/c2c.sp
.include $ROOT/model/bhv/release.sp
.include $ROOT/model/bhv/div2.sp
.include $ROOT/model/bhv/count789.sp

* ==============================================================================
* Behavioural top
* ==============================================================================
.subckt pll ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18
+ ph19 ph20 ph21 ph22 ph23 fb win band0 band1 band2 sel0 sel1 hold go order0 order1 order2 order3
+ vdd vss

* detector and pumps
Xpfd    ref fb hold up upb dn dnb win vdd vss  pfd
* Frequency falls as vbp rises, so the detector's UP drives the pump input
* that sinks current, and DN the one that sources it.
Xcp     dn dnb up upb vbn sel0 sel1 vctrl vbp vdd vss  cp
Xcap    vctrl vss  loopcap

* bias and oscillator
Xbias   vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd vss  bias gain=1 cvbp=1p
Xtro    o0p o1p o2p o3p o4p o5p o6p o7p o8p o9p o10p o11p
+       o0n o1n o2n o3n o4n o5n o6n o7n o8n o9n o10n o11n
+       vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 en0 en1 en2 vdd vss  tro kv=-8g
Xrel    go ph0 ph6 ph12 ph16 ph18 ph20 en0 en1 en2 order0 order1 order2 order3 vdd vss  release

* converters, ph[j] with j = (4r + 3c + 12p) mod 24
Xc2c0   o0p   o0n   ph0   vdd vss  c2c
Xc2c12  o0n   o0p   ph12  vdd vss  c2c
Xc2c3   o1p   o1n   ph3   vdd vss  c2c
Xc2c15  o1n   o1p   ph15  vdd vss  c2c
Xc2c6   o2p   o2n   ph6   vdd vss  c2c
Xc2c18  o2n   o2p   ph18  vdd vss  c2c
Xc2c9   o3p   o3n   ph9   vdd vss  c2c
Xc2c21  o3n   o3p   ph21  vdd vss  c2c
Xc2c4   o4p   o4n   ph4   vdd vss  c2c
Xc2c16  o4n   o4p   ph16  vdd vss  c2c
Xc2c7   o5p   o5n   ph7   vdd vss  c2c
Xc2c19  o5n   o5p   ph19  vdd vss  c2c
Xc2c10  o6p   o6n   ph10  vdd vss  c2c
Xc2c22  o6n   o6p   ph22  vdd vss  c2c
Xc2c13  o7p   o7n   ph13  vdd vss  c2c
Xc2c1   o7n   o7p   ph1   vdd vss  c2c
Xc2c8   o8p   o8n   ph8   vdd vss  c2c
Xc2c20  o8n   o8p   ph20  vdd vss  c2c
Xc2c11  o9p   o9n   ph11  vdd vss  c2c
Xc2c23  o9n   o9p   ph23  vdd vss  c2c
Xc2c14  o10p  o10n  ph14  vdd vss  c2c
Xc2c2   o10n  o10p  ph2   vdd vss  c2c
Xc2c17  o11p  o11n  ph17  vdd vss  c2c
Xc2c5   o11n  o11p  ph5   vdd vss  c2c

* feedback divider
Xdiv2   ph0 div divb vdd vss  div2
Xcount  div sel0 sel1 fb vdd vss  count789
.ends pll

* ==============================================================================
* Testbench
* ==============================================================================
* tref0 puts the first compared ref edge 40 ps ahead of the fb edge at
* 8.598 ns, found by a run with hold kept high. Find it again after any
* change to the timing of the blocks.
.param tref0  = 8.5393n
.param thold  = 6.5n
.param tgo    = 0.2n
.csparam thold = {thold}
.csparam vhalf = {vdd/2}

* supplies
Vdd     vdd 0  {vdd}
Vss     vss 0  0

* reference through a source resistance and two inverters
Vref    refsrc 0  pulse(0 {vdd} {tref0} 20p 20p 1.98n 4n)
Rref    refsrc refin  200
Nrefp1  refmid refin vdd vdd pmos_lvt l=20n nfin=3
Nrefn1  refmid refin vss vss nmos_lvt l=20n nfin=3
Nrefp2  ref refmid vdd vdd pmos_lvt l=20n nfin=6
Nrefn2  ref refmid vss vss nmos_lvt l=20n nfin=6
Cwref1  refmid vss  {cw}
Cwref2  ref vss  {cw}

* controls: band 4, N = 16, hold released mid-cycle before the step
Vband0  band0 0  0
Vband1  band1 0  0
Vband2  band2 0  {vdd}
Vsel0   sel0 0  {vdd}
Vsel1   sel1 0  0
Vhold   hold 0  pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
Vgo     go 0    pwl(0 0 {tgo} 0 {tgo+20p} {vdd})

* loop under test
Xpll    ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18
+       ph19 ph20 ph21 ph22 ph23 fb win band0 band1 band2 sel0 sel1 hold go order0 order1 order2
+       order3 vdd vss pll

* loads, 10 fF a phase
Cload0  ph0   vss  10f
Cload1  ph1   vss  10f
Cload2  ph2   vss  10f
Cload3  ph3   vss  10f
Cload4  ph4   vss  10f
Cload5  ph5   vss  10f
Cload6  ph6   vss  10f
Cload7  ph7   vss  10f
Cload8  ph8   vss  10f
Cload9  ph9   vss  10f
Cload10 ph10  vss  10f
Cload11 ph11  vss  10f
Cload12 ph12  vss  10f
Cload13 ph13  vss  10f
Cload14 ph14  vss  10f
Cload15 ph15  vss  10f
Cload16 ph16  vss  10f
Cload17 ph17  vss  10f
Cload18 ph18  vss  10f
Cload19 ph19  vss  10f
Cload20 ph20  vss  10f
Cload21 ph21  vss  10f
Cload22 ph22  vss  10f
Cload23 ph23  vss  10f

* start at 4.0 GHz
* Trap at 1 ps steps runs the quadrature pair 53 ppm slow, the (w h)^2/12
* error, so vctrl starts 26 uV below the preset to give exactly 4.0 GHz.
.ic v(xpll.vctrl)={vdd/2-26u} v(xpll.vbp)={vdd/2-26u}
.options method=trap

* ==============================================================================
* Run and measure
* ==============================================================================
.control
set wr_singlescale
set wr_vecnames
save ref fb ph0 win xpll.vctrl xpll.vbp xpll.up xpll.dn
tran 1p 168n 0 $&tmax
wrdata loop_bhv.txt v(ref) v(fb) v(xpll.vctrl) v(xpll.vbp)

* fb minus ref for each reference edge after hold
let tnext = thold
let cycle = 0
let failed = 0
let offsets = vector(40)*0
while cycle < 40
  let tref = -1
  let tfb = -1
  meas tran tref when v(ref)=$&vhalf rise=1 td=$&tnext
  if tref < 0
    break
  end
  let tfrom = tref - 2n
  meas tran tfb when v(fb)=$&vhalf rise=1 td=$&tfrom
  if tfb < 0
    let failed = failed + 1
    break
  end
  let offsets[cycle] = (tfb - tref)*1e12
  let offnow = offsets[cycle]
  echo offset_$&cycle = $&offnow
  let tnext = tref + 1n
  let cycle = cycle + 1
end
echo cycles = $&cycle
echo failed_measures = $&failed
if cycle >= 25
  let last = offsets[cycle-15,cycle-1]
  let spe = mean(last)
  let spread = maximum(last) - minimum(last)
  echo static_phase_error_ps = $&spe
  echo last15_spread_ps = $&spread
  let swing = minimum(offsets[0,cycle-1])
  echo peak_undershoot_ps = $&swing

  * first cycle from which every offset stays within 5 ps of the final mean
  let settled = cycle
  let inside = 1
  let k = cycle - 1
  while k >= 0
    let deviation = abs(offsets[k] - spe)
    if deviation > 5
      let inside = 0
    end
    if inside > 0
      let settled = k
    end
    let k = k - 1
  end
  echo settled_cycle = $&settled
end
.endc

.end
