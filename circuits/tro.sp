* =============================================================================
* tro.sp  Capacitively coupled triple-ring oscillator
* =============================================================================
.subckt tro o0p o1p o2p o3p o4p o5p o6p o7p o8p o9p o10p o11p
+ o0n o1n o2n o3n o4n o5n o6n o7n o8n o9n o10n o11n
+ vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 en0 en1 en2 vdd vss

* ring 0
X00   o3n  o3p  o0p  o0n  cs0  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X01   o0p  o0n  o1p  o1n  cs1  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X02   o1p  o1n  o2p  o2n  cs2  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X03   o2p  o2n  o3p  o3n  cs3  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell

* ring 1
X10   o7n  o7p  o4p  o4n  cs4  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X11   o4p  o4n  o5p  o5n  cs5  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X12   o5p  o5n  o6p  o6n  cs6  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X13   o6p  o6n  o7p  o7n  cs7  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell

* ring 2
X20   o11n o11p o8p  o8n  cs8  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X21   o8p  o8n  o9p  o9n  cs9  vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X22   o9p  o9n  o10p o10n cs10 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell
X23   o10p o10n o11p o11n cs11 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell

* coupling capacitors between equal cells of the three rings
Cc00  cs0  cs4  {30f*cap_scale}  $ M of 0.16 at 46 degrees of gate-to-source delay, more C adds delay but little M
Cc10  cs4  cs8  {30f*cap_scale}
Cc20  cs8  cs0  {30f*cap_scale}
Cc01  cs1  cs5  {30f*cap_scale}
Cc11  cs5  cs9  {30f*cap_scale}
Cc21  cs9  cs1  {30f*cap_scale}
Cc02  cs2  cs6  {30f*cap_scale}
Cc12  cs6  cs10 {30f*cap_scale}
Cc22  cs10 cs2  {30f*cap_scale}
Cc03  cs3  cs7  {30f*cap_scale}
Cc13  cs7  cs11 {30f*cap_scale}
Cc23  cs11 cs3  {30f*cap_scale}

* ring hold
* Both nodes of the held cell are forced. With one node pulled low the next
* cell sees a low common mode and the ring latches with every output pair equal.
* Rings 1 and 2 are held one and two cells further on than ring 0, so that their
* first edges after release fall inside the basin of the named order.
Nhi0p  hold0  en0    vdd vdd pmos_lvt l=20n nfin=2   $ asserts hold within a cycle when en falls
Nhi0n  hold0  en0    vss vss nmos_lvt l=20n nfin=1   $ sets the release edge, the release timing is measured with it
Nhu0   o0n    en0    vdd vdd pmos_lvt l=20n nfin=16  $ carries the whole tail at ss and keeps the next cell switched
Nhd0   o0p    hold0  vss vss nmos_lvt l=20n nfin=12  $ sinks the load current with the node near the low level
Nhi1p  hold1  en1    vdd vdd pmos_lvt l=20n nfin=2   $ as Nhi0p
Nhi1n  hold1  en1    vss vss nmos_lvt l=20n nfin=1   $ as Nhi0n
Nhu1   o5n    en1    vdd vdd pmos_lvt l=20n nfin=16  $ as Nhu0
Nhd1   o5p    hold1  vss vss nmos_lvt l=20n nfin=12  $ as Nhd0
Nhi2p  hold2  en2    vdd vdd pmos_lvt l=20n nfin=2   $ as Nhi0p
Nhi2n  hold2  en2    vss vss nmos_lvt l=20n nfin=1   $ as Nhi0n
Nhu2   o10n   en2    vdd vdd pmos_lvt l=20n nfin=16  $ as Nhu0
Nhd2   o10p   hold2  vss vss nmos_lvt l=20n nfin=12  $ as Nhd0

* wire loads
Cw0   hold0 vss {cw}
Cw1   hold1 vss {cw}
Cw2   hold2 vss {cw}
.ends tro
