* =============================================================================
* tro_skew.sp  Triple-ring phase error against tail skew
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice
.include $ROOT/circuits/tro.sp

* =============================================================================
* Supplies and bias stand-ins
* =============================================================================
vdd    vdd   0 {vdd}
vddt   vddt  0 {vdd}
vbp    vbp   0 0.35
vbf    vbf   0 0
vbn    vbn   0 0.36

* replica stand-in, vbn is trimmed until its low output equals vbp
Xrep   vdd 0 rp rn rcs vbp vbf vbn vdd vdd vbf 0 0 vbn vdd 0 cell

* =============================================================================
* Oscillator, band 4
* =============================================================================
Xtro   o0p o1p o2p o3p o4p o5p o6p o7p o8p o9p o10p o11p
+ o0n o1n o2n o3n o4n o5n o6n o7n o8n o9n o10n o11n
+ vbp vbf vbn vddt vddt vbf 0 0 vbn en0 en1 en2 vddt 0 tro

* =============================================================================
* Converters into 10 fF
* =============================================================================
Xc0   o0p  o0n  ph0   vdd 0 c2c
Xc1   o7n  o7p  ph1   vdd 0 c2c
Xc2   o10n o10p ph2   vdd 0 c2c
Xc3   o1p  o1n  ph3   vdd 0 c2c
Xc4   o4p  o4n  ph4   vdd 0 c2c
Xc5   o11n o11p ph5   vdd 0 c2c
Xc6   o2p  o2n  ph6   vdd 0 c2c
Xc7   o5p  o5n  ph7   vdd 0 c2c
Xc8   o8p  o8n  ph8   vdd 0 c2c
Xc9   o3p  o3n  ph9   vdd 0 c2c
Xc10  o6p  o6n  ph10  vdd 0 c2c
Xc11  o9p  o9n  ph11  vdd 0 c2c
Xc12  o0n  o0p  ph12  vdd 0 c2c
Xc13  o7p  o7n  ph13  vdd 0 c2c
Xc14  o10p o10n ph14  vdd 0 c2c
Xc15  o1n  o1p  ph15  vdd 0 c2c
Xc16  o4n  o4p  ph16  vdd 0 c2c
Xc17  o11p o11n ph17  vdd 0 c2c
Xc18  o2n  o2p  ph18  vdd 0 c2c
Xc19  o5n  o5p  ph19  vdd 0 c2c
Xc20  o8n  o8p  ph20  vdd 0 c2c
Xc21  o3n  o3p  ph21  vdd 0 c2c
Xc22  o6n  o6p  ph22  vdd 0 c2c
Xc23  o9n  o9p  ph23  vdd 0 c2c
Cl0   ph0   0 10f
Cl1   ph1   0 10f
Cl2   ph2   0 10f
Cl3   ph3   0 10f
Cl4   ph4   0 10f
Cl5   ph5   0 10f
Cl6   ph6   0 10f
Cl7   ph7   0 10f
Cl8   ph8   0 10f
Cl9   ph9   0 10f
Cl10  ph10  0 10f
Cl11  ph11  0 10f
Cl12  ph12  0 10f
Cl13  ph13  0 10f
Cl14  ph14  0 10f
Cl15  ph15  0 10f
Cl16  ph16  0 10f
Cl17  ph17  0 10f
Cl18  ph18  0 10f
Cl19  ph19  0 10f
Cl20  ph20  0 10f
Cl21  ph21  0 10f
Cl22  ph22  0 10f
Cl23  ph23  0 10f

* dummy loads, equal to the release tap inverters
Nd1p   dm1   ph1   vdd vdd pmos_lvt l=20n nfin=2
Nd1n   dm1   ph1   0   0   nmos_lvt l=20n nfin=1
Nd2p   dm2   ph2   vdd vdd pmos_lvt l=20n nfin=2
Nd2n   dm2   ph2   0   0   nmos_lvt l=20n nfin=1
Nd3p   dm3   ph3   vdd vdd pmos_lvt l=20n nfin=2
Nd3n   dm3   ph3   0   0   nmos_lvt l=20n nfin=1
Nd4p   dm4   ph4   vdd vdd pmos_lvt l=20n nfin=2
Nd4n   dm4   ph4   0   0   nmos_lvt l=20n nfin=1
Nd5p   dm5   ph5   vdd vdd pmos_lvt l=20n nfin=2
Nd5n   dm5   ph5   0   0   nmos_lvt l=20n nfin=1
Nd7p   dm7   ph7   vdd vdd pmos_lvt l=20n nfin=2
Nd7n   dm7   ph7   0   0   nmos_lvt l=20n nfin=1
Nd8p   dm8   ph8   vdd vdd pmos_lvt l=20n nfin=2
Nd8n   dm8   ph8   0   0   nmos_lvt l=20n nfin=1
Nd9p   dm9   ph9   vdd vdd pmos_lvt l=20n nfin=2
Nd9n   dm9   ph9   0   0   nmos_lvt l=20n nfin=1
Nd10p  dm10  ph10  vdd vdd pmos_lvt l=20n nfin=2
Nd10n  dm10  ph10  0   0   nmos_lvt l=20n nfin=1
Nd11p  dm11  ph11  vdd vdd pmos_lvt l=20n nfin=2
Nd11n  dm11  ph11  0   0   nmos_lvt l=20n nfin=1
Nd13p  dm13  ph13  vdd vdd pmos_lvt l=20n nfin=2
Nd13n  dm13  ph13  0   0   nmos_lvt l=20n nfin=1
Nd14p  dm14  ph14  vdd vdd pmos_lvt l=20n nfin=2
Nd14n  dm14  ph14  0   0   nmos_lvt l=20n nfin=1
Nd15p  dm15  ph15  vdd vdd pmos_lvt l=20n nfin=2
Nd15n  dm15  ph15  0   0   nmos_lvt l=20n nfin=1
Nd17p  dm17  ph17  vdd vdd pmos_lvt l=20n nfin=2
Nd17n  dm17  ph17  0   0   nmos_lvt l=20n nfin=1
Nd19p  dm19  ph19  vdd vdd pmos_lvt l=20n nfin=2
Nd19n  dm19  ph19  0   0   nmos_lvt l=20n nfin=1
Nd21p  dm21  ph21  vdd vdd pmos_lvt l=20n nfin=2
Nd21n  dm21  ph21  0   0   nmos_lvt l=20n nfin=1
Nd22p  dm22  ph22  vdd vdd pmos_lvt l=20n nfin=2
Nd22n  dm22  ph22  0   0   nmos_lvt l=20n nfin=1
Nd23p  dm23  ph23  vdd vdd pmos_lvt l=20n nfin=2
Nd23n  dm23  ph23  0   0   nmos_lvt l=20n nfin=1

* =============================================================================
* Release and order samplers
* =============================================================================
vgo    gos   0 pwl(0 0 100p 0 120p {vdd})
rgo    gos   go 1k
Xrel   go ph0 ph6 ph12 ph16 ph18 ph20 en0 en1 en2
+ order0 order1 order2 order3 vdd 0 release
Cord0  order0 0 1f
Cord1  order1 0 1f
Cord2  order2 0 1f
Cord3  order3 0 1f

* =============================================================================
* Run
* =============================================================================
* The shunt gives floating sampler nodes a DC path, because the cold fast
* corner finds no operating point without it.
.options method=trap rshunt=1e10
.control
set num_threads=1

* trim vbn on the replica
let lo = 0.25
let hi = 0.50
let n = 0
while n < 14
  let mid = (lo + hi)/2
  alter vbn dc = mid
  op
  if v(rn) > v(vbp)
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
echo "vbn_v = $&mid"

tran 1p 1e-08 0 $&tmax
let tend = time[length(time)-1]
if tend < 9.99e-09
  echo "run_complete = 0"
else
  echo "run_complete = 1"
end

* ring output crossings
meas tran t0 when v(o0p)=v(o0n) rise=1 td=8e-09
meas tran t1 when v(o7p)=v(o7n) fall=1 td=8e-09
meas tran t2 when v(o10p)=v(o10n) fall=1 td=8e-09
meas tran t3 when v(o1p)=v(o1n) rise=1 td=8e-09
meas tran t4 when v(o4p)=v(o4n) rise=1 td=8e-09
meas tran t5 when v(o11p)=v(o11n) fall=1 td=8e-09
meas tran t6 when v(o2p)=v(o2n) rise=1 td=8e-09
meas tran t7 when v(o5p)=v(o5n) rise=1 td=8e-09
meas tran t8 when v(o8p)=v(o8n) rise=1 td=8e-09
meas tran t9 when v(o3p)=v(o3n) rise=1 td=8e-09
meas tran t10 when v(o6p)=v(o6n) rise=1 td=8e-09
meas tran t11 when v(o9p)=v(o9n) rise=1 td=8e-09
meas tran t12 when v(o0p)=v(o0n) fall=1 td=8e-09
meas tran t13 when v(o7p)=v(o7n) rise=1 td=8e-09
meas tran t14 when v(o10p)=v(o10n) rise=1 td=8e-09
meas tran t15 when v(o1p)=v(o1n) fall=1 td=8e-09
meas tran t16 when v(o4p)=v(o4n) fall=1 td=8e-09
meas tran t17 when v(o11p)=v(o11n) rise=1 td=8e-09
meas tran t18 when v(o2p)=v(o2n) fall=1 td=8e-09
meas tran t19 when v(o5p)=v(o5n) fall=1 td=8e-09
meas tran t20 when v(o8p)=v(o8n) fall=1 td=8e-09
meas tran t21 when v(o3p)=v(o3n) fall=1 td=8e-09
meas tran t22 when v(o6p)=v(o6n) fall=1 td=8e-09
meas tran t23 when v(o9p)=v(o9n) fall=1 td=8e-09
meas tran ta when v(o0p)=v(o0n) rise=1 td=8e-09
meas tran tb when v(o0p)=v(o0n) rise=5 td=8e-09
compose tj values $&t0 $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8 $&t9 $&t10 $&t11 $&t12 $&t13 $&t14 $&t15 $&t16 $&t17 $&t18 $&t19 $&t20 $&t21 $&t22 $&t23
let per = (tb - ta)/4
let fghz = 1e-9/per
echo "freq_ghz = $&fghz"

* converter output crossings
meas tran u0 when v(ph0)=0.35 rise=1 td=8e-09
meas tran u1 when v(ph1)=0.35 rise=1 td=8e-09
meas tran u2 when v(ph2)=0.35 rise=1 td=8e-09
meas tran u3 when v(ph3)=0.35 rise=1 td=8e-09
meas tran u4 when v(ph4)=0.35 rise=1 td=8e-09
meas tran u5 when v(ph5)=0.35 rise=1 td=8e-09
meas tran u6 when v(ph6)=0.35 rise=1 td=8e-09
meas tran u7 when v(ph7)=0.35 rise=1 td=8e-09
meas tran u8 when v(ph8)=0.35 rise=1 td=8e-09
meas tran u9 when v(ph9)=0.35 rise=1 td=8e-09
meas tran u10 when v(ph10)=0.35 rise=1 td=8e-09
meas tran u11 when v(ph11)=0.35 rise=1 td=8e-09
meas tran u12 when v(ph12)=0.35 rise=1 td=8e-09
meas tran u13 when v(ph13)=0.35 rise=1 td=8e-09
meas tran u14 when v(ph14)=0.35 rise=1 td=8e-09
meas tran u15 when v(ph15)=0.35 rise=1 td=8e-09
meas tran u16 when v(ph16)=0.35 rise=1 td=8e-09
meas tran u17 when v(ph17)=0.35 rise=1 td=8e-09
meas tran u18 when v(ph18)=0.35 rise=1 td=8e-09
meas tran u19 when v(ph19)=0.35 rise=1 td=8e-09
meas tran u20 when v(ph20)=0.35 rise=1 td=8e-09
meas tran u21 when v(ph21)=0.35 rise=1 td=8e-09
meas tran u22 when v(ph22)=0.35 rise=1 td=8e-09
meas tran u23 when v(ph23)=0.35 rise=1 td=8e-09
compose uj values $&u0 $&u1 $&u2 $&u3 $&u4 $&u5 $&u6 $&u7 $&u8 $&u9 $&u10 $&u11 $&u12 $&u13 $&u14 $&u15 $&u16 $&u17 $&u18 $&u19 $&u20 $&u21 $&u22 $&u23

* phases, order and spacing
let phr = (tj - tj[0])/per*360
let phr = phr - 360*floor(phr/360)
let err = phr - 15*vector(24)
let err = err - 360*floor((err + 180)/360)
let phc = (uj - uj[0])/per*360
let phc = phc - 360*floor(phc/360)
let named = 1
let worstr = 0
let worstc = 0
let k = 0
while k < 24
  if abs(err[k]) > 7.5
    let named = 0
  end
  let kn = k + 1
  if kn = 24
    let kn = 0
  end
  let sr = phr[kn] - phr[k]
  let sr = sr - 360*floor(sr/360) - 15
  let sc = phc[kn] - phc[k]
  let sc = sc - 360*floor(sc/360) - 15
  if abs(sr) > worstr
    let worstr = abs(sr)
  end
  if abs(sc) > worstc
    let worstc = abs(sc)
  end
  let k = k + 1
end
let worstr = worstr/360*per*1e12
let worstc = worstc/360*per*1e12
let ring1 = mean(err[4]+err[1]+err[10]+err[7]+err[16]+err[13]+err[22]+err[19])/8/360*per*1e12
let ring2 = mean(err[8]+err[5]+err[14]+err[11]+err[20]+err[17]+err[2]+err[23])/8/360*per*1e12
meas tran q0 avg v(order0) from=9e-09 to=1e-08
meas tran q1 avg v(order1) from=9e-09 to=1e-08
meas tran q2 avg v(order2) from=9e-09 to=1e-08
meas tran q3 avg v(order3) from=9e-09 to=1e-08
let code = 8*(q3 gt 0.35) + 4*(q2 gt 0.35) + 2*(q1 gt 0.35) + (q0 gt 0.35)
meas tran itro avg i(vddt) from=8e-09 to=1e-08
echo "order_code = $&code"
echo "release_order_ok = $&named"
echo "spacing_ring_worst_ps = $&worstr"
echo "spacing_conv_worst_ps = $&worstc"
echo "ring1_offset_ps = $&ring1"
echo "ring2_offset_ps = $&ring2"
let ibias = -itro/12

* release timing
meas tran te0 when v(en0)=0.35 rise=1
meas tran te1 when v(en1)=0.35 rise=1
meas tran te2 when v(en2)=0.35 rise=1
let dl1 = (te1 - te0)*1e12
let dl2 = (te2 - te1)*1e12
echo "en1_after_en0_ps = $&dl1"
echo "en2_after_en1_ps = $&dl2"
meas tran s1 when v(o4p)=v(o4n) rise=1 td=te1
meas tran s2 when v(o8p)=v(o8n) rise=1 td=te2
meas tran s01 when v(o0p)=v(o0n) rise=1 td=te1
meas tran s02 when v(o0p)=v(o0n) rise=1 td=te2
meas tran s00 when v(o0p)=v(o0n) rise=2 td=te1
let p0 = s00 - s01
let st1 = (s1 - s01)/p0*360
let st1 = st1 - 360*floor(st1/360)
let st2 = (s2 - s02)/p0*360
let st2 = st2 - 360*floor(st2/360)
echo "ring1_start_deg = $&st1"
echo "ring2_start_deg = $&st2"

* coupling strength and gate-to-source delay, cell 1 of ring 0
let w = 2*pi*fghz*1e9
let win = (time ge ta) * (time lt tb)
let din = v(o0p) - v(o0n)
let z1 = mean(win*din*(cos(w*time) - j(sin(w*time))))/mean(win)
let z2 = mean(win*v(xtro.cs1)*(cos(2*w*time) - j(sin(2*w*time))))/mean(win)
let as = 2*mag(z2)
let theta = (2*ph(z1) - ph(z2))*180/pi
let theta = theta - 360*floor((theta + 180)/360)
let cc = @c.xtro.cc00[capacitance]
let mc = 4*cc*w*as/ibias
let asmv = as*1e3
let ibias = ibias*1e6
echo "coupling_m = $&mc"
echo "gs_delay_deg = $&theta"
echo "cs_second_harmonic_mv = $&asmv"
echo "tail_current_ua = $&ibias"
set i0 = $&itro
set r10 = $&ring1
set r20 = $&ring2

* skew of ring 1: 1 mV of threshold on its tail devices
alter @n.xtro.x10.ntl[delvtrand] = 1m
alter @n.xtro.x10.ntl2[delvtrand] = 1m
alter @n.xtro.x11.ntl[delvtrand] = 1m
alter @n.xtro.x11.ntl2[delvtrand] = 1m
alter @n.xtro.x12.ntl[delvtrand] = 1m
alter @n.xtro.x12.ntl2[delvtrand] = 1m
alter @n.xtro.x13.ntl[delvtrand] = 1m
alter @n.xtro.x13.ntl2[delvtrand] = 1m
tran 1p 1e-08 0 $&tmax
let tend = time[length(time)-1]
if tend < 9.99e-09
  echo "run_complete = 0"
else
  echo "run_complete = 1"
end

* ring output crossings
meas tran t0 when v(o0p)=v(o0n) rise=1 td=8e-09
meas tran t1 when v(o7p)=v(o7n) fall=1 td=8e-09
meas tran t2 when v(o10p)=v(o10n) fall=1 td=8e-09
meas tran t3 when v(o1p)=v(o1n) rise=1 td=8e-09
meas tran t4 when v(o4p)=v(o4n) rise=1 td=8e-09
meas tran t5 when v(o11p)=v(o11n) fall=1 td=8e-09
meas tran t6 when v(o2p)=v(o2n) rise=1 td=8e-09
meas tran t7 when v(o5p)=v(o5n) rise=1 td=8e-09
meas tran t8 when v(o8p)=v(o8n) rise=1 td=8e-09
meas tran t9 when v(o3p)=v(o3n) rise=1 td=8e-09
meas tran t10 when v(o6p)=v(o6n) rise=1 td=8e-09
meas tran t11 when v(o9p)=v(o9n) rise=1 td=8e-09
meas tran t12 when v(o0p)=v(o0n) fall=1 td=8e-09
meas tran t13 when v(o7p)=v(o7n) rise=1 td=8e-09
meas tran t14 when v(o10p)=v(o10n) rise=1 td=8e-09
meas tran t15 when v(o1p)=v(o1n) fall=1 td=8e-09
meas tran t16 when v(o4p)=v(o4n) fall=1 td=8e-09
meas tran t17 when v(o11p)=v(o11n) rise=1 td=8e-09
meas tran t18 when v(o2p)=v(o2n) fall=1 td=8e-09
meas tran t19 when v(o5p)=v(o5n) fall=1 td=8e-09
meas tran t20 when v(o8p)=v(o8n) fall=1 td=8e-09
meas tran t21 when v(o3p)=v(o3n) fall=1 td=8e-09
meas tran t22 when v(o6p)=v(o6n) fall=1 td=8e-09
meas tran t23 when v(o9p)=v(o9n) fall=1 td=8e-09
meas tran ta when v(o0p)=v(o0n) rise=1 td=8e-09
meas tran tb when v(o0p)=v(o0n) rise=5 td=8e-09
compose tj values $&t0 $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8 $&t9 $&t10 $&t11 $&t12 $&t13 $&t14 $&t15 $&t16 $&t17 $&t18 $&t19 $&t20 $&t21 $&t22 $&t23
let per = (tb - ta)/4
let fghz = 1e-9/per
echo "freq_ghz = $&fghz"

* converter output crossings
meas tran u0 when v(ph0)=0.35 rise=1 td=8e-09
meas tran u1 when v(ph1)=0.35 rise=1 td=8e-09
meas tran u2 when v(ph2)=0.35 rise=1 td=8e-09
meas tran u3 when v(ph3)=0.35 rise=1 td=8e-09
meas tran u4 when v(ph4)=0.35 rise=1 td=8e-09
meas tran u5 when v(ph5)=0.35 rise=1 td=8e-09
meas tran u6 when v(ph6)=0.35 rise=1 td=8e-09
meas tran u7 when v(ph7)=0.35 rise=1 td=8e-09
meas tran u8 when v(ph8)=0.35 rise=1 td=8e-09
meas tran u9 when v(ph9)=0.35 rise=1 td=8e-09
meas tran u10 when v(ph10)=0.35 rise=1 td=8e-09
meas tran u11 when v(ph11)=0.35 rise=1 td=8e-09
meas tran u12 when v(ph12)=0.35 rise=1 td=8e-09
meas tran u13 when v(ph13)=0.35 rise=1 td=8e-09
meas tran u14 when v(ph14)=0.35 rise=1 td=8e-09
meas tran u15 when v(ph15)=0.35 rise=1 td=8e-09
meas tran u16 when v(ph16)=0.35 rise=1 td=8e-09
meas tran u17 when v(ph17)=0.35 rise=1 td=8e-09
meas tran u18 when v(ph18)=0.35 rise=1 td=8e-09
meas tran u19 when v(ph19)=0.35 rise=1 td=8e-09
meas tran u20 when v(ph20)=0.35 rise=1 td=8e-09
meas tran u21 when v(ph21)=0.35 rise=1 td=8e-09
meas tran u22 when v(ph22)=0.35 rise=1 td=8e-09
meas tran u23 when v(ph23)=0.35 rise=1 td=8e-09
compose uj values $&u0 $&u1 $&u2 $&u3 $&u4 $&u5 $&u6 $&u7 $&u8 $&u9 $&u10 $&u11 $&u12 $&u13 $&u14 $&u15 $&u16 $&u17 $&u18 $&u19 $&u20 $&u21 $&u22 $&u23

* phases, order and spacing
let phr = (tj - tj[0])/per*360
let phr = phr - 360*floor(phr/360)
let err = phr - 15*vector(24)
let err = err - 360*floor((err + 180)/360)
let phc = (uj - uj[0])/per*360
let phc = phc - 360*floor(phc/360)
let named = 1
let worstr = 0
let worstc = 0
let k = 0
while k < 24
  if abs(err[k]) > 7.5
    let named = 0
  end
  let kn = k + 1
  if kn = 24
    let kn = 0
  end
  let sr = phr[kn] - phr[k]
  let sr = sr - 360*floor(sr/360) - 15
  let sc = phc[kn] - phc[k]
  let sc = sc - 360*floor(sc/360) - 15
  if abs(sr) > worstr
    let worstr = abs(sr)
  end
  if abs(sc) > worstc
    let worstc = abs(sc)
  end
  let k = k + 1
end
let worstr = worstr/360*per*1e12
let worstc = worstc/360*per*1e12
let ring1 = mean(err[4]+err[1]+err[10]+err[7]+err[16]+err[13]+err[22]+err[19])/8/360*per*1e12
let ring2 = mean(err[8]+err[5]+err[14]+err[11]+err[20]+err[17]+err[2]+err[23])/8/360*per*1e12
meas tran q0 avg v(order0) from=9e-09 to=1e-08
meas tran q1 avg v(order1) from=9e-09 to=1e-08
meas tran q2 avg v(order2) from=9e-09 to=1e-08
meas tran q3 avg v(order3) from=9e-09 to=1e-08
let code = 8*(q3 gt 0.35) + 4*(q2 gt 0.35) + 2*(q1 gt 0.35) + (q0 gt 0.35)
meas tran itro avg i(vddt) from=8e-09 to=1e-08
let pct = (itro - $i0)/($i0/3)*100
let e1 = (ring1 - $r10)/pct
let e2 = (ring2 - $r20)/pct
echo "tail_skew_pct = $&pct"
echo "ring1_error_ps_per_pct = $&e1"
echo "ring2_error_ps_per_pct = $&e2"
echo "spacing_ring_worst_skewed_ps = $&worstr"
echo "skew_release_order_ok = $&named"
rusage totiter
echo "bench_end = 1"
.endc
.end
