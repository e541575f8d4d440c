* =============================================================================
* cell.sp  Split symmetric-load delay cell with band units
* =============================================================================
.subckt cell inp inn outp outn cs vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss

* input pair
Nin1  outn inp  cs   vss nmos_lvt l=20n nfin=64   $ steers the band 7 tail with 0.3 V of drive
Nin2  outp inn  cs   vss nmos_lvt l=20n nfin=64   $ as Nin1

* tail
Ntl   cs   vbn  vss  vss nmos_lvt l=40n nfin=80   $ band 0 current, double length for flicker
Ntl0  cs   bn0  vss  vss nmos_lvt l=40n nfin=6    $ band unit 1, same share of the tail as its load unit
Ntl1  cs   bn1  vss  vss nmos_lvt l=40n nfin=12   $ band unit 2
Ntl2  cs   bn2  vss  vss nmos_lvt l=40n nfin=24   $ band unit 4

* load on outn
Ndn   outn outn vdd  vdd pmos_lvt l=40n nfin=32   $ diode half, with Ntn about half of band 0 current
Ntn   outn vbp  vdd  vdd pmos_lvt l=40n nfin=32   $ tuned half, sized for 20 % of band 7 tuning when cold
Nfn   outn vbf  vdd  vdd pmos_lvt l=40n nfin=7    $ fixed share in triode, offsets the diode drift over temperature
Nun0  outn bf0  vdd  vdd pmos_lvt l=40n nfin=1    $ band unit 1, one fin is a 7 % step
Nun1  outn bf1  vdd  vdd pmos_lvt l=40n nfin=2    $ band unit 2
Nun2  outn bf2  vdd  vdd pmos_lvt l=40n nfin=4    $ band unit 4

* load on outp
Ndp   outp outp vdd  vdd pmos_lvt l=40n nfin=32   $ as Ndn
Ntp   outp vbp  vdd  vdd pmos_lvt l=40n nfin=32   $ as Ntn
Nfp   outp vbf  vdd  vdd pmos_lvt l=40n nfin=7    $ as Nfn
Nup0  outp bf0  vdd  vdd pmos_lvt l=40n nfin=1    $ as Nun0
Nup1  outp bf1  vdd  vdd pmos_lvt l=40n nfin=2    $ as Nun1
Nup2  outp bf2  vdd  vdd pmos_lvt l=40n nfin=4    $ as Nun2

* node capacitors
* Gate capacitors are used rather than designed ones. A designed C moves with
* the passive spread, which gave a fast-to-slow frequency ratio near 2.
Ncp   vss  outp vss  vss nmos_lvt l=40n nfin=325  $ puts 4.0 GHz in band 3 at mid window
Ncn   vss  outn vss  vss nmos_lvt l=40n nfin=325  $ as Ncp

* wire loads
Cw1   outp vss {cw}
Cw2   outn vss {cw}
Cw3   cs   vss {cw}
.ends cell
