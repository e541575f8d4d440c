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
* input, so all 24 converters see the same load. ph0 carries the real pair. Each
* dummy is an inverter with an open output, since a MOS capacitor with drain,
* source and bulk tied leaves BSIM-CMG's internal nodes singular.
Ndp1  dm1  ph1  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn1  dm1  ph1  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp2  dm2  ph2  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn2  dm2  ph2  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp3  dm3  ph3  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn3  dm3  ph3  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp4  dm4  ph4  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn4  dm4  ph4  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp5  dm5  ph5  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn5  dm5  ph5  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp6  dm6  ph6  vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn6  dm6  ph6  vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp7  dm7  ph7  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn7  dm7  ph7  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp8  dm8  ph8  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn8  dm8  ph8  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp9  dm9  ph9  vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn9  dm9  ph9  vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp10 dm10 ph10 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn10 dm10 ph10 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp11 dm11 ph11 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn11 dm11 ph11 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp12 dm12 ph12 vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn12 dm12 ph12 vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp13 dm13 ph13 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn13 dm13 ph13 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp14 dm14 ph14 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn14 dm14 ph14 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp15 dm15 ph15 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn15 dm15 ph15 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp16 dm16 ph16 vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn16 dm16 ph16 vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp17 dm17 ph17 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn17 dm17 ph17 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp18 dm18 ph18 vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn18 dm18 ph18 vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp19 dm19 ph19 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn19 dm19 ph19 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp20 dm20 ph20 vdd vdd pmos_lvt l=20n nfin=4  $ divider clock gates, 4 PMOS fins
Ndn20 dm20 ph20 vss vss nmos_lvt l=20n nfin=4  $ divider clock gates, 4 NMOS fins
Ndp21 dm21 ph21 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn21 dm21 ph21 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp22 dm22 ph22 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn22 dm22 ph22 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins
Ndp23 dm23 ph23 vdd vdd pmos_lvt l=20n nfin=6  $ tap inverter and divider clock, 2 + 4 PMOS fins
Ndn23 dm23 ph23 vss vss nmos_lvt l=20n nfin=5  $ tap inverter and divider clock, 1 + 4 NMOS fins

* wire loads
Cw1  dm1  vss {cw}
Cw2  dm2  vss {cw}
Cw3  dm3  vss {cw}
Cw4  dm4  vss {cw}
Cw5  dm5  vss {cw}
Cw6  dm6  vss {cw}
Cw7  dm7  vss {cw}
Cw8  dm8  vss {cw}
Cw9  dm9  vss {cw}
Cw10 dm10 vss {cw}
Cw11 dm11 vss {cw}
Cw12 dm12 vss {cw}
Cw13 dm13 vss {cw}
Cw14 dm14 vss {cw}
Cw15 dm15 vss {cw}
Cw16 dm16 vss {cw}
Cw17 dm17 vss {cw}
Cw18 dm18 vss {cw}
Cw19 dm19 vss {cw}
Cw20 dm20 vss {cw}
Cw21 dm21 vss {cw}
Cw22 dm22 vss {cw}
Cw23 dm23 vss {cw}

* Every other net is driven by a block that carries its own wire load.
.ends core
