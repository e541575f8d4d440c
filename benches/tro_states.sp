* =============================================================================
* tro_states.sp  Eight forced ring states and their order codes
* =============================================================================
.include header.spice
.include cells.spice
.include $ROOT/circuits/tro.sp

* =============================================================================
* Oscillator bank: rings, converters and order samplers
* =============================================================================
.subckt bank go en1 en2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ order0 order1 order2 order3 vbp vbf vbn vdd vddt vss
Xtro   o0p o1p o2p o3p o4p o5p o6p o7p o8p o9p o10p o11p
+ o0n o1n o2n o3n o4n o5n o6n o7n o8n o9n o10n o11n
+ vbp vbf vbn vddt vddt vbf vss vss vbn en0 en1 en2 vddt vss tro
Xc0   o0p  o0n  ph0   vdd vss c2c
Cl0   ph0   vss 10f
Xc1   o7n  o7p  ph1   vdd vss c2c
Cl1   ph1   vss 10f
Xc2   o10n o10p ph2   vdd vss c2c
Cl2   ph2   vss 10f
Xc3   o1p  o1n  ph3   vdd vss c2c
Cl3   ph3   vss 10f
Xc4   o4p  o4n  ph4   vdd vss c2c
Cl4   ph4   vss 10f
Xc5   o11n o11p ph5   vdd vss c2c
Cl5   ph5   vss 10f
Xc6   o2p  o2n  ph6   vdd vss c2c
Cl6   ph6   vss 10f
Xc7   o5p  o5n  ph7   vdd vss c2c
Cl7   ph7   vss 10f
Xc8   o8p  o8n  ph8   vdd vss c2c
Cl8   ph8   vss 10f
Xc9   o3p  o3n  ph9   vdd vss c2c
Cl9   ph9   vss 10f
Xc10  o6p  o6n  ph10  vdd vss c2c
Cl10  ph10  vss 10f
Xc11  o9p  o9n  ph11  vdd vss c2c
Cl11  ph11  vss 10f
Xc12  o0n  o0p  ph12  vdd vss c2c
Cl12  ph12  vss 10f
Xc13  o7p  o7n  ph13  vdd vss c2c
Cl13  ph13  vss 10f
Xc14  o10p o10n ph14  vdd vss c2c
Cl14  ph14  vss 10f
Xc15  o1n  o1p  ph15  vdd vss c2c
Cl15  ph15  vss 10f
Xc16  o4n  o4p  ph16  vdd vss c2c
Cl16  ph16  vss 10f
Xc17  o11p o11n ph17  vdd vss c2c
Cl17  ph17  vss 10f
Xc18  o2n  o2p  ph18  vdd vss c2c
Cl18  ph18  vss 10f
Xc19  o5n  o5p  ph19  vdd vss c2c
Cl19  ph19  vss 10f
Xc20  o8n  o8p  ph20  vdd vss c2c
Cl20  ph20  vss 10f
Xc21  o3n  o3p  ph21  vdd vss c2c
Cl21  ph21  vss 10f
Xc22  o6n  o6p  ph22  vdd vss c2c
Cl22  ph22  vss 10f
Xc23  o9n  o9p  ph23  vdd vss c2c
Cl23  ph23  vss 10f
Xrel   go ph0 ph6 ph12 ph16 ph18 ph20 en0 spare1 spare2
+ order0 order1 order2 order3 vdd vss release
Cs1    spare1 vss 1f
Cs2    spare2 vss 1f
.ends bank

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
* Banks, each released at its own pair of ring 0 edges
* =============================================================================
* The second release block starts 1 ns after go, on ring 0 taps a and b,
* and its outputs may be swapped, to place rings 1 and 2 at other start phases.
vgo    gos   0 pwl(0 0 100p 0 120p {vdd})
rgo    gos   go 1k
vgt    gts   0 pwl(0 0 1n 0 1.02n {vdd})
rgt    gts   gt 1k
* state 0: ring 1 at 60, ring 2 at 120 degrees
Xb0    go r0a r0b s0p0 s0p1 s0p2 s0p3 s0p4 s0p5 s0p6 s0p7 s0p8 s0p9 s0p10 s0p11 s0p12 s0p13 s0p14 s0p15 s0p16 s0p17 s0p18 s0p19 s0p20 s0p21 s0p22 s0p23
+ s0q0 s0q1 s0q2 s0q3 vbp vbf vbn vdd vddt 0 bank
Xt0    gt s0p0 s0p6 s0p12 s0p16 s0p18 s0p20 s0e0 r0a r0b
+ s0x0 s0x1 s0x2 s0x3 vdd 0 release
* state 1: ring 1 at 60, ring 2 at 300 degrees
Xb1    go r1b r1a s1p0 s1p1 s1p2 s1p3 s1p4 s1p5 s1p6 s1p7 s1p8 s1p9 s1p10 s1p11 s1p12 s1p13 s1p14 s1p15 s1p16 s1p17 s1p18 s1p19 s1p20 s1p21 s1p22 s1p23
+ s1q0 s1q1 s1q2 s1q3 vbp vbf vbn vdd vddt 0 bank
Xt1    gt s1p18 s1p0 s1p6 s1p16 s1p12 s1p20 s1e0 r1a r1b
+ s1x0 s1x1 s1x2 s1x3 vdd 0 release
* state 2: ring 1 at 240, ring 2 at 120 degrees
Xb2    go r2b r2a s2p0 s2p1 s2p2 s2p3 s2p4 s2p5 s2p6 s2p7 s2p8 s2p9 s2p10 s2p11 s2p12 s2p13 s2p14 s2p15 s2p16 s2p17 s2p18 s2p19 s2p20 s2p21 s2p22 s2p23
+ s2q0 s2q1 s2q2 s2q3 vbp vbf vbn vdd vddt 0 bank
Xt2    gt s2p6 s2p12 s2p18 s2p16 s2p0 s2p20 s2e0 r2a r2b
+ s2x0 s2x1 s2x2 s2x3 vdd 0 release
* state 3: ring 1 at 240, ring 2 at 300 degrees
Xb3    go r3a r3b s3p0 s3p1 s3p2 s3p3 s3p4 s3p5 s3p6 s3p7 s3p8 s3p9 s3p10 s3p11 s3p12 s3p13 s3p14 s3p15 s3p16 s3p17 s3p18 s3p19 s3p20 s3p21 s3p22 s3p23
+ s3q0 s3q1 s3q2 s3q3 vbp vbf vbn vdd vddt 0 bank
Xt3    gt s3p12 s3p18 s3p0 s3p16 s3p6 s3p20 s3e0 r3a r3b
+ s3x0 s3x1 s3x2 s3x3 vdd 0 release
* state 4: ring 1 at 120, ring 2 at 60 degrees
Xb4    go r4b r4a s4p0 s4p1 s4p2 s4p3 s4p4 s4p5 s4p6 s4p7 s4p8 s4p9 s4p10 s4p11 s4p12 s4p13 s4p14 s4p15 s4p16 s4p17 s4p18 s4p19 s4p20 s4p21 s4p22 s4p23
+ s4q0 s4q1 s4q2 s4q3 vbp vbf vbn vdd vddt 0 bank
Xt4    gt s4p0 s4p3 s4p12 s4p16 s4p15 s4p20 s4e0 r4a r4b
+ s4x0 s4x1 s4x2 s4x3 vdd 0 release
* state 5: ring 1 at 120, ring 2 at 240 degrees
Xb5    go r5a r5b s5p0 s5p1 s5p2 s5p3 s5p4 s5p5 s5p6 s5p7 s5p8 s5p9 s5p10 s5p11 s5p12 s5p13 s5p14 s5p15 s5p16 s5p17 s5p18 s5p19 s5p20 s5p21 s5p22 s5p23
+ s5q0 s5q1 s5q2 s5q3 vbp vbf vbn vdd vddt 0 bank
Xt5    gt s5p3 s5p12 s5p15 s5p16 s5p0 s5p20 s5e0 r5a r5b
+ s5x0 s5x1 s5x2 s5x3 vdd 0 release
* state 6: ring 1 at 300, ring 2 at 60 degrees
Xb6    go r6a r6b s6p0 s6p1 s6p2 s6p3 s6p4 s6p5 s6p6 s6p7 s6p8 s6p9 s6p10 s6p11 s6p12 s6p13 s6p14 s6p15 s6p16 s6p17 s6p18 s6p19 s6p20 s6p21 s6p22 s6p23
+ s6q0 s6q1 s6q2 s6q3 vbp vbf vbn vdd vddt 0 bank
Xt6    gt s6p15 s6p0 s6p3 s6p16 s6p12 s6p20 s6e0 r6a r6b
+ s6x0 s6x1 s6x2 s6x3 vdd 0 release
* state 7: ring 1 at 300, ring 2 at 240 degrees
Xb7    go r7b r7a s7p0 s7p1 s7p2 s7p3 s7p4 s7p5 s7p6 s7p7 s7p8 s7p9 s7p10 s7p11 s7p12 s7p13 s7p14 s7p15 s7p16 s7p17 s7p18 s7p19 s7p20 s7p21 s7p22 s7p23
+ s7q0 s7q1 s7q2 s7q3 vbp vbf vbn vdd vddt 0 bank
Xt7    gt s7p12 s7p15 s7p0 s7p16 s7p3 s7p20 s7e0 r7a r7b
+ s7x0 s7x1 s7x2 s7x3 vdd 0 release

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
while n < 10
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

tran 1p 8e-09 0 1p
let tend = time[length(time)-1]
let done = tend gt 7.992e-09
echo "run_complete = $&done"

* ring phases from ring nodes, order code from the samplers
let good = 0
meas tran a0 when v(xb0.o0p)=v(xb0.o0n) rise=1 td=6.5e-09
meas tran b0 when v(xb0.o0p)=v(xb0.o0n) rise=2 td=6.5e-09
meas tran c0 when v(xb0.o4p)=v(xb0.o4n) rise=1 td=6.5e-09
meas tran d0 when v(xb0.o8p)=v(xb0.o8n) rise=1 td=6.5e-09
meas tran q00 avg v(s0q0) from=7e-09 to=8e-09
meas tran q01 avg v(s0q1) from=7e-09 to=8e-09
meas tran q02 avg v(s0q2) from=7e-09 to=8e-09
meas tran q03 avg v(s0q3) from=7e-09 to=8e-09
let per = b0 - a0
let th1 = (c0 - a0)/per*360
let th1 = th1 - 360*floor(th1/360)
let th2 = (d0 - a0)/per*360
let th2 = th2 - 360*floor(th2/360)
let code = 8*(q03 gt 0.35) + 4*(q02 gt 0.35) + 2*(q01 gt 0.35) + (q00 gt 0.35)
let k1 = floor(th1/90)
let k2 = floor(th2/90)
let x1 = 1*(k1 eq 0) + 0*(k1 eq 1) + 2*(k1 eq 2) + 3*(k1 eq 3)
let x2 = 1*(k2 eq 0) + 0*(k2 eq 1) + 2*(k2 eq 2) + 3*(k2 eq 3)
let expect = 4*x2 + x1
let hit = (abs(th1 - 60) lt 15) * (abs(th2 - 120) lt 15) * (code eq expect)
let good = good + hit
echo "state0_ring1_deg = $&th1"
echo "state0_ring2_deg = $&th2"
echo "state0_code = $&code"
echo "state0_ok = $&hit"
meas tran a1 when v(xb1.o0p)=v(xb1.o0n) rise=1 td=6.5e-09
meas tran b1 when v(xb1.o0p)=v(xb1.o0n) rise=2 td=6.5e-09
meas tran c1 when v(xb1.o4p)=v(xb1.o4n) rise=1 td=6.5e-09
meas tran d1 when v(xb1.o8p)=v(xb1.o8n) rise=1 td=6.5e-09
meas tran q10 avg v(s1q0) from=7e-09 to=8e-09
meas tran q11 avg v(s1q1) from=7e-09 to=8e-09
meas tran q12 avg v(s1q2) from=7e-09 to=8e-09
meas tran q13 avg v(s1q3) from=7e-09 to=8e-09
let per = b1 - a1
let th1 = (c1 - a1)/per*360
let th1 = th1 - 360*floor(th1/360)
let th2 = (d1 - a1)/per*360
let th2 = th2 - 360*floor(th2/360)
let code = 8*(q13 gt 0.35) + 4*(q12 gt 0.35) + 2*(q11 gt 0.35) + (q10 gt 0.35)
let k1 = floor(th1/90)
let k2 = floor(th2/90)
let x1 = 1*(k1 eq 0) + 0*(k1 eq 1) + 2*(k1 eq 2) + 3*(k1 eq 3)
let x2 = 1*(k2 eq 0) + 0*(k2 eq 1) + 2*(k2 eq 2) + 3*(k2 eq 3)
let expect = 4*x2 + x1
let hit = (abs(th1 - 60) lt 15) * (abs(th2 - 300) lt 15) * (code eq expect)
let good = good + hit
echo "state1_ring1_deg = $&th1"
echo "state1_ring2_deg = $&th2"
echo "state1_code = $&code"
echo "state1_ok = $&hit"
meas tran a2 when v(xb2.o0p)=v(xb2.o0n) rise=1 td=6.5e-09
meas tran b2 when v(xb2.o0p)=v(xb2.o0n) rise=2 td=6.5e-09
meas tran c2 when v(xb2.o4p)=v(xb2.o4n) rise=1 td=6.5e-09
meas tran d2 when v(xb2.o8p)=v(xb2.o8n) rise=1 td=6.5e-09
meas tran q20 avg v(s2q0) from=7e-09 to=8e-09
meas tran q21 avg v(s2q1) from=7e-09 to=8e-09
meas tran q22 avg v(s2q2) from=7e-09 to=8e-09
meas tran q23 avg v(s2q3) from=7e-09 to=8e-09
let per = b2 - a2
let th1 = (c2 - a2)/per*360
let th1 = th1 - 360*floor(th1/360)
let th2 = (d2 - a2)/per*360
let th2 = th2 - 360*floor(th2/360)
let code = 8*(q23 gt 0.35) + 4*(q22 gt 0.35) + 2*(q21 gt 0.35) + (q20 gt 0.35)
let k1 = floor(th1/90)
let k2 = floor(th2/90)
let x1 = 1*(k1 eq 0) + 0*(k1 eq 1) + 2*(k1 eq 2) + 3*(k1 eq 3)
let x2 = 1*(k2 eq 0) + 0*(k2 eq 1) + 2*(k2 eq 2) + 3*(k2 eq 3)
let expect = 4*x2 + x1
let hit = (abs(th1 - 240) lt 15) * (abs(th2 - 120) lt 15) * (code eq expect)
let good = good + hit
echo "state2_ring1_deg = $&th1"
echo "state2_ring2_deg = $&th2"
echo "state2_code = $&code"
echo "state2_ok = $&hit"
meas tran a3 when v(xb3.o0p)=v(xb3.o0n) rise=1 td=6.5e-09
meas tran b3 when v(xb3.o0p)=v(xb3.o0n) rise=2 td=6.5e-09
meas tran c3 when v(xb3.o4p)=v(xb3.o4n) rise=1 td=6.5e-09
meas tran d3 when v(xb3.o8p)=v(xb3.o8n) rise=1 td=6.5e-09
meas tran q30 avg v(s3q0) from=7e-09 to=8e-09
meas tran q31 avg v(s3q1) from=7e-09 to=8e-09
meas tran q32 avg v(s3q2) from=7e-09 to=8e-09
meas tran q33 avg v(s3q3) from=7e-09 to=8e-09
let per = b3 - a3
let th1 = (c3 - a3)/per*360
let th1 = th1 - 360*floor(th1/360)
let th2 = (d3 - a3)/per*360
let th2 = th2 - 360*floor(th2/360)
let code = 8*(q33 gt 0.35) + 4*(q32 gt 0.35) + 2*(q31 gt 0.35) + (q30 gt 0.35)
let k1 = floor(th1/90)
let k2 = floor(th2/90)
let x1 = 1*(k1 eq 0) + 0*(k1 eq 1) + 2*(k1 eq 2) + 3*(k1 eq 3)
let x2 = 1*(k2 eq 0) + 0*(k2 eq 1) + 2*(k2 eq 2) + 3*(k2 eq 3)
let expect = 4*x2 + x1
let hit = (abs(th1 - 240) lt 15) * (abs(th2 - 300) lt 15) * (code eq expect)
let good = good + hit
echo "state3_ring1_deg = $&th1"
echo "state3_ring2_deg = $&th2"
echo "state3_code = $&code"
echo "state3_ok = $&hit"
meas tran a4 when v(xb4.o0p)=v(xb4.o0n) rise=1 td=6.5e-09
meas tran b4 when v(xb4.o0p)=v(xb4.o0n) rise=2 td=6.5e-09
meas tran c4 when v(xb4.o4p)=v(xb4.o4n) rise=1 td=6.5e-09
meas tran d4 when v(xb4.o8p)=v(xb4.o8n) rise=1 td=6.5e-09
meas tran q40 avg v(s4q0) from=7e-09 to=8e-09
meas tran q41 avg v(s4q1) from=7e-09 to=8e-09
meas tran q42 avg v(s4q2) from=7e-09 to=8e-09
meas tran q43 avg v(s4q3) from=7e-09 to=8e-09
let per = b4 - a4
let th1 = (c4 - a4)/per*360
let th1 = th1 - 360*floor(th1/360)
let th2 = (d4 - a4)/per*360
let th2 = th2 - 360*floor(th2/360)
let code = 8*(q43 gt 0.35) + 4*(q42 gt 0.35) + 2*(q41 gt 0.35) + (q40 gt 0.35)
let k1 = floor(th1/90)
let k2 = floor(th2/90)
let x1 = 1*(k1 eq 0) + 0*(k1 eq 1) + 2*(k1 eq 2) + 3*(k1 eq 3)
let x2 = 1*(k2 eq 0) + 0*(k2 eq 1) + 2*(k2 eq 2) + 3*(k2 eq 3)
let expect = 4*x2 + x1
let hit = (abs(th1 - 120) lt 15) * (abs(th2 - 60) lt 15) * (code eq expect)
let good = good + hit
echo "state4_ring1_deg = $&th1"
echo "state4_ring2_deg = $&th2"
echo "state4_code = $&code"
echo "state4_ok = $&hit"
meas tran a5 when v(xb5.o0p)=v(xb5.o0n) rise=1 td=6.5e-09
meas tran b5 when v(xb5.o0p)=v(xb5.o0n) rise=2 td=6.5e-09
meas tran c5 when v(xb5.o4p)=v(xb5.o4n) rise=1 td=6.5e-09
meas tran d5 when v(xb5.o8p)=v(xb5.o8n) rise=1 td=6.5e-09
meas tran q50 avg v(s5q0) from=7e-09 to=8e-09
meas tran q51 avg v(s5q1) from=7e-09 to=8e-09
meas tran q52 avg v(s5q2) from=7e-09 to=8e-09
meas tran q53 avg v(s5q3) from=7e-09 to=8e-09
let per = b5 - a5
let th1 = (c5 - a5)/per*360
let th1 = th1 - 360*floor(th1/360)
let th2 = (d5 - a5)/per*360
let th2 = th2 - 360*floor(th2/360)
let code = 8*(q53 gt 0.35) + 4*(q52 gt 0.35) + 2*(q51 gt 0.35) + (q50 gt 0.35)
let k1 = floor(th1/90)
let k2 = floor(th2/90)
let x1 = 1*(k1 eq 0) + 0*(k1 eq 1) + 2*(k1 eq 2) + 3*(k1 eq 3)
let x2 = 1*(k2 eq 0) + 0*(k2 eq 1) + 2*(k2 eq 2) + 3*(k2 eq 3)
let expect = 4*x2 + x1
let hit = (abs(th1 - 120) lt 15) * (abs(th2 - 240) lt 15) * (code eq expect)
let good = good + hit
echo "state5_ring1_deg = $&th1"
echo "state5_ring2_deg = $&th2"
echo "state5_code = $&code"
echo "state5_ok = $&hit"
meas tran a6 when v(xb6.o0p)=v(xb6.o0n) rise=1 td=6.5e-09
meas tran b6 when v(xb6.o0p)=v(xb6.o0n) rise=2 td=6.5e-09
meas tran c6 when v(xb6.o4p)=v(xb6.o4n) rise=1 td=6.5e-09
meas tran d6 when v(xb6.o8p)=v(xb6.o8n) rise=1 td=6.5e-09
meas tran q60 avg v(s6q0) from=7e-09 to=8e-09
meas tran q61 avg v(s6q1) from=7e-09 to=8e-09
meas tran q62 avg v(s6q2) from=7e-09 to=8e-09
meas tran q63 avg v(s6q3) from=7e-09 to=8e-09
let per = b6 - a6
let th1 = (c6 - a6)/per*360
let th1 = th1 - 360*floor(th1/360)
let th2 = (d6 - a6)/per*360
let th2 = th2 - 360*floor(th2/360)
let code = 8*(q63 gt 0.35) + 4*(q62 gt 0.35) + 2*(q61 gt 0.35) + (q60 gt 0.35)
let k1 = floor(th1/90)
let k2 = floor(th2/90)
let x1 = 1*(k1 eq 0) + 0*(k1 eq 1) + 2*(k1 eq 2) + 3*(k1 eq 3)
let x2 = 1*(k2 eq 0) + 0*(k2 eq 1) + 2*(k2 eq 2) + 3*(k2 eq 3)
let expect = 4*x2 + x1
let hit = (abs(th1 - 300) lt 15) * (abs(th2 - 60) lt 15) * (code eq expect)
let good = good + hit
echo "state6_ring1_deg = $&th1"
echo "state6_ring2_deg = $&th2"
echo "state6_code = $&code"
echo "state6_ok = $&hit"
meas tran a7 when v(xb7.o0p)=v(xb7.o0n) rise=1 td=6.5e-09
meas tran b7 when v(xb7.o0p)=v(xb7.o0n) rise=2 td=6.5e-09
meas tran c7 when v(xb7.o4p)=v(xb7.o4n) rise=1 td=6.5e-09
meas tran d7 when v(xb7.o8p)=v(xb7.o8n) rise=1 td=6.5e-09
meas tran q70 avg v(s7q0) from=7e-09 to=8e-09
meas tran q71 avg v(s7q1) from=7e-09 to=8e-09
meas tran q72 avg v(s7q2) from=7e-09 to=8e-09
meas tran q73 avg v(s7q3) from=7e-09 to=8e-09
let per = b7 - a7
let th1 = (c7 - a7)/per*360
let th1 = th1 - 360*floor(th1/360)
let th2 = (d7 - a7)/per*360
let th2 = th2 - 360*floor(th2/360)
let code = 8*(q73 gt 0.35) + 4*(q72 gt 0.35) + 2*(q71 gt 0.35) + (q70 gt 0.35)
let k1 = floor(th1/90)
let k2 = floor(th2/90)
let x1 = 1*(k1 eq 0) + 0*(k1 eq 1) + 2*(k1 eq 2) + 3*(k1 eq 3)
let x2 = 1*(k2 eq 0) + 0*(k2 eq 1) + 2*(k2 eq 2) + 3*(k2 eq 3)
let expect = 4*x2 + x1
let hit = (abs(th1 - 300) lt 15) * (abs(th2 - 240) lt 15) * (code eq expect)
let good = good + hit
echo "state7_ring1_deg = $&th1"
echo "state7_ring2_deg = $&th2"
echo "state7_code = $&code"
echo "state7_ok = $&hit"
echo "order_states_decoded = $&good"
rusage totiter
echo "bench_end = 1"
.endc
.end
