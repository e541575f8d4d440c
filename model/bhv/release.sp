* ==============================================================================
* release.sp  Behavioural ring release and order code
* ==============================================================================
.subckt release go ph0 ph6 ph12 ph16 ph18 ph20 en0 en1 en2
+ order0 order1 order2 order3 vdd vss

* ring enables
Ain    [go] [god]                        release_in
Aen    [god god god] [en0 en1 en2]      release_out

* order code of the named state, 0001
Bord0  order0 vss  V = v(vdd,vss)
Bord1  order1 vss  V = 0
Bord2  order2 vss  V = 0
Bord3  order3 vss  V = 0

* The bridge delay is kept off the 1 ps time grid. An event that lands a
* rounding error past an analog time point makes ngspice take steps near
* 1e-21 s, and the run can abort.
.model release_in   adc_bridge  (in_low={vdd/2} in_high={vdd/2} rise_delay=101.41421p fall_delay=21.41421p)
.model release_out  dac_bridge  (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

.ends release
