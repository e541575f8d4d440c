* =============================================================================
* div2.sp  TSPC toggle divider, divide by two
* =============================================================================
.subckt div2 clk q qb vdd vss

* precharge stage, samples qb while clk is low
Np1a  p1   qb   vdd  vdd pmos_lvt l=20n nfin=2  $ series pair must charge a inside half a 5 GHz cycle
Np1b  a    clk  p1   vdd pmos_lvt l=20n nfin=2  $ as Np1a
Nn1   a    qb   vss  vss nmos_lvt l=20n nfin=1  $ pulls a low, one fin keeps the clk load small

* evaluate stage
Np2   b    clk  vdd  vdd pmos_lvt l=20n nfin=2  $ precharges b within the low phase
Nn2a  b    a    n2   vss nmos_lvt l=20n nfin=2  $ series pair discharges b early in the high phase
Nn2b  n2   clk  vss  vss nmos_lvt l=20n nfin=2  $ as Nn2a

* output latch
* qb is the latch node itself and also feeds the first stage, so its load
* must stay within a few fF.
Np3   qb   b    vdd  vdd pmos_lvt l=20n nfin=2  $ drives qb, the feedback and the output inverter
Nn3a  qb   clk  n3   vss nmos_lvt l=20n nfin=2  $ series pair as strong as Np3
Nn3b  n3   b    vss  vss nmos_lvt l=20n nfin=2  $ as Nn3a

* output buffer
Nqp   q    qb   vdd  vdd pmos_lvt l=20n nfin=6  $ drives the clocked gates of the counter
Nqn   q    qb   vss  vss nmos_lvt l=20n nfin=4  $ balanced against Nqp

* wire loads
Cw1   p1   vss  {cw}
Cw2   a    vss  {cw}
Cw3   b    vss  {cw}
Cw4   n2   vss  {cw}
Cw5   n3   vss  {cw}
Cw6   q    vss  {cw}
Cw7   qb   vss  {cw}
.ends div2
