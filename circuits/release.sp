* =============================================================================
* release.sp  Staggered ring release and ring order samplers
* =============================================================================
.subckt release go ph0 ph6 ph12 ph16 ph18 ph20 en0 en1 en2
+ order0 order1 order2 order3 vdd vss

* go buffers
Ngop   gob   go    vdd   vdd pmos_lvt l=20n nfin=2  $ one small gate on the sequencer output
Ngon   gob   go    vss   vss nmos_lvt l=20n nfin=1  $ as Ngop
Nenp   en0   gob   vdd   vdd pmos_lvt l=20n nfin=4  $ drives the three ring 0 hold gates
Nenn   en0   gob   vss   vss nmos_lvt l=20n nfin=2  $ as Nenp

* tap buffers
* Each converter output sees one small gate, the same as its dummies.
Nt0p   c0    ph12  vdd   vdd pmos_lvt l=20n nfin=2  $ minimum inverter, drives four clock gates
Nt0n   c0    ph12  vss   vss nmos_lvt l=20n nfin=1  $ as Nt0p
Nt1p   c90   ph18  vdd   vdd pmos_lvt l=20n nfin=2  $ as Nt0p
Nt1n   c90   ph18  vss   vss nmos_lvt l=20n nfin=1  $ as Nt0p
Nt2p   c180  ph0   vdd   vdd pmos_lvt l=20n nfin=2  $ as Nt0p
Nt2n   c180  ph0   vss   vss nmos_lvt l=20n nfin=1  $ as Nt0p
Nt3p   c270  ph6   vdd   vdd pmos_lvt l=20n nfin=2  $ as Nt0p
Nt3n   c270  ph6   vss   vss nmos_lvt l=20n nfin=1  $ as Nt0p
Nt4p   d1    ph16  vdd   vdd pmos_lvt l=20n nfin=2  $ as Nt0p, ring 1 data
Nt4n   d1    ph16  vss   vss nmos_lvt l=20n nfin=1  $ as Nt0p
Nt5p   d2    ph20  vdd   vdd pmos_lvt l=20n nfin=2  $ as Nt0p, ring 2 data
Nt5n   d2    ph20  vss   vss nmos_lvt l=20n nfin=1  $ as Nt0p

* late sampler clock
* The 90 degree samplers clock on ph6 rising through c270 rather than on ph18
* falling. The converters fall sooner than they rise, and with the ph18 edge a
* ring at +240 degrees left under 12 ps of setup at ss.
Nt6p   c90s  c270  vdd   vdd pmos_lvt l=20n nfin=2  $ as Nt0p
Nt6n   c90s  c270  vss   vss nmos_lvt l=20n nfin=1  $ as Nt0p

* arm
* c180 and c270 are high while ring 0 is held, and armb falls at the first rise of
* c270 after ring 0 starts, when both are high. en1 and en2 then rise on the next
* falls of c180 and c270, one ring 0 cycle after the start and 90 degrees apart.
Nama   aa    gob   vdd   vdd pmos_lvt l=20n nfin=1  $ minimum C2MOS master
Namb   ma    c270  aa    vdd pmos_lvt l=20n nfin=1  $ as Nama
Namc   ma    c90   ba    vss nmos_lvt l=20n nfin=1  $ as Nama
Namd   ba    gob   vss   vss nmos_lvt l=20n nfin=1  $ as Nama
Namr   ma    gob   vss   vss nmos_lvt l=20n nfin=1  $ clears the master while go is low
Nasa   ca    ma    vdd   vdd pmos_lvt l=20n nfin=1  $ minimum C2MOS slave
Nasb   armb  c90   ca    vdd pmos_lvt l=20n nfin=1  $ as Nasa
Nasc   armb  c270  ea    vss nmos_lvt l=20n nfin=1  $ as Nasa
Nasd   ea    ma    vss   vss nmos_lvt l=20n nfin=1  $ as Nasa

* ring release
* en1 and en2 are charged while their clock is low. The overlap of the hold
* pull-ups in the rings pumps a floating enable above the supply every cycle, so
* a keeper holds each one at the supply once it is high. The keeper is cut while
* go is low to avoid a fight with the pull-down on a restart.
Ne1a   u1    armb  vdd   vdd pmos_lvt l=20n nfin=4  $ charges the ring 1 hold gates in about 10 ps
Ne1b   en1   c180  u1    vdd pmos_lvt l=20n nfin=4  $ as Ne1a
Ne1c   en1   gob   vss   vss nmos_lvt l=20n nfin=2  $ holds ring 1 while go is low
Nk1p   k1    en1   vdd   vdd pmos_lvt l=20n nfin=1  $ minimum keeper sense inverter, light on en1
Nk1n   k1    en1   vss   vss nmos_lvt l=20n nfin=1  $ as Nk1p
Nk1a   w1    gob   vdd   vdd pmos_lvt l=20n nfin=4  $ keeper cut, as Nk1b
Nk1b   en1   k1    w1    vdd pmos_lvt l=20n nfin=4  $ 28 mV over the supply at ff, 2 fins gave 38 and 8 gave 19
Ne2a   u2    armb  vdd   vdd pmos_lvt l=20n nfin=4  $ as Ne1a, ring 2
Ne2b   en2   c270  u2    vdd pmos_lvt l=20n nfin=4  $ as Ne1a
Ne2c   en2   gob   vss   vss nmos_lvt l=20n nfin=2  $ as Ne1c
Nk2p   k2    en2   vdd   vdd pmos_lvt l=20n nfin=1  $ as Nk1p
Nk2n   k2    en2   vss   vss nmos_lvt l=20n nfin=1  $ as Nk1p
Nk2a   w2    gob   vdd   vdd pmos_lvt l=20n nfin=4  $ as Nk1a
Nk2b   en2   k2    w2    vdd pmos_lvt l=20n nfin=4  $ as Nk1b

* order samplers
* Ring 1 (d1) and ring 2 (d2) are sampled at 0 and 90 degrees of ring 0.
* order1 order0 read 01, 00, 10, 11 for ring 1 at +60, +120, +240, +300 degrees,
* and order3 order2 the same for ring 2, so the named order reads 0001.
* The master's pull-up stack has two fins. With one, a ring at +120 degrees,
* whose data falls only 36 ps before c0 rises at ss with doubled wire loads,
* left m3 at half the supply and the named order read as no code.
N1ma   a1    d1    vdd   vdd pmos_lvt l=20n nfin=2  $ master rises inside the 36 ps setup at ss
N1mb   m1    c0    a1    vdd pmos_lvt l=20n nfin=2  $ as N1ma
N1mc   m1    c180  b1    vss nmos_lvt l=20n nfin=1  $ minimum C2MOS flip-flop, the fall is fast
N1md   b1    d1    vss   vss nmos_lvt l=20n nfin=1  $ as N1mc
N1sa   e1    m1    vdd   vdd pmos_lvt l=20n nfin=1  $ as N1mc
N1sb   order1 c180 e1    vdd pmos_lvt l=20n nfin=1  $ as N1mc
N1sc   order1 c0   f1    vss nmos_lvt l=20n nfin=1  $ as N1mc
N1sd   f1    m1    vss   vss nmos_lvt l=20n nfin=1  $ as N1mc

N0ma   a0    d1    vdd   vdd pmos_lvt l=20n nfin=2  $ as N1ma
N0mb   m0    c90s  a0    vdd pmos_lvt l=20n nfin=2  $ as N1ma
N0mc   m0    c270  b0    vss nmos_lvt l=20n nfin=1  $ as N1mc
N0md   b0    d1    vss   vss nmos_lvt l=20n nfin=1  $ as N1mc
N0sa   e0    m0    vdd   vdd pmos_lvt l=20n nfin=1  $ as N1mc
N0sb   order0 c270 e0    vdd pmos_lvt l=20n nfin=1  $ as N1mc
N0sc   order0 c90s f0    vss nmos_lvt l=20n nfin=1  $ as N1mc
N0sd   f0    m0    vss   vss nmos_lvt l=20n nfin=1  $ as N1mc

N3ma   a3    d2    vdd   vdd pmos_lvt l=20n nfin=2  $ as N1ma
N3mb   m3    c0    a3    vdd pmos_lvt l=20n nfin=2  $ as N1ma
N3mc   m3    c180  b3    vss nmos_lvt l=20n nfin=1  $ as N1mc
N3md   b3    d2    vss   vss nmos_lvt l=20n nfin=1  $ as N1mc
N3sa   e3    m3    vdd   vdd pmos_lvt l=20n nfin=1  $ as N1mc
N3sb   order3 c180 e3    vdd pmos_lvt l=20n nfin=1  $ as N1mc
N3sc   order3 c0   f3    vss nmos_lvt l=20n nfin=1  $ as N1mc
N3sd   f3    m3    vss   vss nmos_lvt l=20n nfin=1  $ as N1mc

N2ma   a2    d2    vdd   vdd pmos_lvt l=20n nfin=2  $ as N1ma
N2mb   m2    c90s  a2    vdd pmos_lvt l=20n nfin=2  $ as N1ma
N2mc   m2    c270  b2    vss nmos_lvt l=20n nfin=1  $ as N1mc
N2md   b2    d2    vss   vss nmos_lvt l=20n nfin=1  $ as N1mc
N2sa   e2    m2    vdd   vdd pmos_lvt l=20n nfin=1  $ as N1mc
N2sb   order2 c270 e2    vdd pmos_lvt l=20n nfin=1  $ as N1mc
N2sc   order2 c90s f2    vss nmos_lvt l=20n nfin=1  $ as N1mc
N2sd   f2    m2    vss   vss nmos_lvt l=20n nfin=1  $ as N1mc

* wire loads
Cw1     gob    vss {cw}
Cw2     en0    vss {cw}
Cw3     c0     vss {cw}
Cw4     c90    vss {cw}
Cw5     c180   vss {cw}
Cw6     c270   vss {cw}
Cw7     d1     vss {cw}
Cw8     d2     vss {cw}
Cw9     aa     vss {cw}
Cw10    ma     vss {cw}
Cw11    ba     vss {cw}
Cw12    ca     vss {cw}
Cw13    ea     vss {cw}
Cw14    armb   vss {cw}
Cw15    u1     vss {cw}
Cw16    u2     vss {cw}
Cw17    en1    vss {cw}
Cw18    en2    vss {cw}
Cw19    a0     vss {cw}
Cw20    m0     vss {cw}
Cw21    b0     vss {cw}
Cw22    e0     vss {cw}
Cw23    f0     vss {cw}
Cw24    a1     vss {cw}
Cw25    m1     vss {cw}
Cw26    b1     vss {cw}
Cw27    e1     vss {cw}
Cw28    f1     vss {cw}
Cw29    a2     vss {cw}
Cw30    m2     vss {cw}
Cw31    b2     vss {cw}
Cw32    e2     vss {cw}
Cw33    f2     vss {cw}
Cw34    a3     vss {cw}
Cw35    m3     vss {cw}
Cw36    b3     vss {cw}
Cw37    e3     vss {cw}
Cw38    f3     vss {cw}
Cw39    order0 vss {cw}
Cw40    order1 vss {cw}
Cw41    order2 vss {cw}
Cw42    order3 vss {cw}
Cw43    k1     vss {cw}
Cw44    w1     vss {cw}
Cw45    k2     vss {cw}
Cw46    w2     vss {cw}
Cw47    c90s   vss {cw}
.ends release
