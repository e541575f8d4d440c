* =============================================================================
* core.sp  Oscillator core: bias, TRO, converters, release, divider
* =============================================================================
.subckt core vctrl vbp vbf vbn band0 band1 band2 hold go div
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23
+ order0 order1 order2 order3 vdd vss

* bias and rings
Xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd vss bias
Xtro  o0p o1p o2p o3p o4p o5p o6p o7p o8p o9p o10p o11p
+ o0n o1n o2n o3n o4n o5n o6n o7n o8n o9n o10n o11n
+ vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 en0 en1 en2 vdd vss tro

* converters, ph[j] of ring r, cell c, polarity p at j = 4r + 3c + 12p
Xc0   o0p o0n ph0 vdd vss c2c
Xc12  o0n o0p ph12 vdd vss c2c
Xc3   o1p o1n ph3 vdd vss c2c
Xc15  o1n o1p ph15 vdd vss c2c
Xc6   o2p o2n ph6 vdd vss c2c
Xc18  o2n o2p ph18 vdd vss c2c
Xc9   o3p o3n ph9 vdd vss c2c
Xc21  o3n o3p ph21 vdd vss c2c
Xc4   o4p o4n ph4 vdd vss c2c
Xc16  o4n o4p ph16 vdd vss c2c
Xc7   o5p o5n ph7 vdd vss c2c
Xc19  o5n o5p ph19 vdd vss c2c
Xc10  o6p o6n ph10 vdd vss c2c
Xc22  o6n o6p ph22 vdd vss c2c
Xc13  o7p o7n ph13 vdd vss c2c
Xc1   o7n o7p ph1 vdd vss c2c
Xc8   o8p o8n ph8 vdd vss c2c
Xc20  o8n o8p ph20 vdd vss c2c
Xc11  o9p o9n ph11 vdd vss c2c
Xc23  o9n o9p ph23 vdd vss c2c
Xc14  o10p o10n ph14 vdd vss c2c
Xc2   o10n o10p ph2 vdd vss c2c
Xc17  o11p o11n ph17 vdd vss c2c
Xc5   o11n o11p ph5 vdd vss c2c

* ring release and order samplers
Xrel  go ph0 ph6 ph12 ph16 ph18 ph20 en0 en1 en2 order0 order1 order2 order3 vdd vss release

* divider on ph0
Xdiv  ph0 div divb vdd vss div2

* matching dummies
* Every output carries the gates of one order-sampler tap and of the divider clock
* input, so all 24 converters see the same load. ph0 carries the real pair.
Ndp1  vdd  ph1  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn1  vss  ph1  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp2  vdd  ph2  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn2  vss  ph2  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp3  vdd  ph3  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn3  vss  ph3  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp4  vdd  ph4  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn4  vss  ph4  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp5  vdd  ph5  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn5  vss  ph5  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp6  vdd  ph6  vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn6  vss  ph6  vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp7  vdd  ph7  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn7  vss  ph7  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp8  vdd  ph8  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn8  vss  ph8  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp9  vdd  ph9  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn9  vss  ph9  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp10 vdd  ph10 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn10 vss  ph10 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp11 vdd  ph11 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn11 vss  ph11 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp12 vdd  ph12 vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn12 vss  ph12 vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp13 vdd  ph13 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn13 vss  ph13 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp14 vdd  ph14 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn14 vss  ph14 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp15 vdd  ph15 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn15 vss  ph15 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp16 vdd  ph16 vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn16 vss  ph16 vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp17 vdd  ph17 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn17 vss  ph17 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp18 vdd  ph18 vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn18 vss  ph18 vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp19 vdd  ph19 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn19 vss  ph19 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp20 vdd  ph20 vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn20 vss  ph20 vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp21 vdd  ph21 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn21 vss  ph21 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp22 vdd  ph22 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn22 vss  ph22 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp23 vdd  ph23 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn23 vss  ph23 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins

* Every net here is driven by a block that carries its own wire load.
.ends core
