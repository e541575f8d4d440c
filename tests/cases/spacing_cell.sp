* mismatch input: two subcircuits, a device with a comment and one without
.subckt ring inp inn outp outn cs vdd vss
Nin1  outn inp  cs   vss nmos_lvt l=20n nfin=64   $ pair, nfin=2 in a comment is not the fin count
Nin2  outp inn  cs   vss nmos_lvt l=20n nfin=1
Rld   vdd  outn 1k
.ends ring
.subckt conv inp out vdd vss
Nodn  out  inp  vss  vss nmos_lvt l=20n nfin=4    $ output
.ends conv
