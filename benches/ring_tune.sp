* phorxclock ring tuning bench: one ring with the real bias at one band and vctrl
* =============================================================================
* ring_tune.sp  Single-ring frequency and bias at one tuning point
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice

.param vtune=0.35
.param bit0=1 bit1=1 bit2=0

* -----------------------------------------------------------------------------
* Converter stand-in, one 128-fin input gate
* -----------------------------------------------------------------------------
.subckt c2cload in vss
Ngate vss  in   vss  vss nmos_lvt l=20n nfin=128
.ends c2cload

* -----------------------------------------------------------------------------
* Supplies and static controls
* -----------------------------------------------------------------------------
vring vdd   0 {vdd}
vbias vddb  0 {vdd}
vtune vts   0 {vtune}
rtune vts   vctrl 1k
vb0   b0s   0 {vdd*bit0}
vb1   b1s   0 {vdd*bit1}
vb2   b2s   0 {vdd*bit2}
rb0   b0s   band0 1k
rb1   b1s   band1 1k
rb2   b2s   band2 1k
vhold hs    0 0
rhold hs    hold 1k

* -----------------------------------------------------------------------------
* Bias and one ring of four cells, converter loads on every node
* -----------------------------------------------------------------------------
xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vddb 0 bias
x1    a1 b1 a2 b2 cs1 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd 0 cell
x2    a2 b2 a3 b3 cs2 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd 0 cell
x3    a3 b3 a4 b4 cs3 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd 0 cell
x4    a4 b4 b1 a1 cs4 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd 0 cell
xl1   a1 0 c2cload
xl2   b1 0 c2cload
xl3   a2 0 c2cload
xl4   b2 0 c2cload
xl5   a3 0 c2cload
xl6   b3 0 c2cload
xl7   a4 0 c2cload
xl8   b4 0 c2cload

* Start from an unbalanced state so the ring leaves its metastable point.
.ic v(a1)={vdd} v(b1)={vdd/2}
.options method=trap

.control
tran 1p 6.5n 0 $&tmax

* four periods after 2.5 ns of settling
meas tran t_first when v(a1)=v(b1) rise=1 from=2.5n
meas tran t_last  when v(a1)=v(b1) rise=5 from=2.5n
let freq_ghz = 4/(t_last-t_first)/1e9
meas tran vbp_v   avg v(vbp)     from=2.5n to=6.5n
meas tran vbn_v   avg v(vbn)     from=2.5n to=6.5n
meas tran low_v   min v(a1)      from=2.5n to=6.5n
meas tran high_v  max v(a1)      from=2.5n to=6.5n
meas tran iring   avg i(vring)   from=2.5n to=6.5n
meas tran ibias   avg i(vbias)   from=2.5n to=6.5n
let tail_ua = -iring/4*1e6
let bias_ua = -ibias*1e6
print freq_ghz tail_ua bias_ua
rusage
.endc
.end
