* =============================================================================
* count789.sp  Synchronous 7/8/9 counter on TSPC flip-flops
* =============================================================================
.subckt count789 clk sel0 sel1 fb vdd vss

* ratio decode
Ne7p1 e7m  sel0 vdd  vdd pmos_lvt l=20n nfin=1  $ static select, size free
Ne7p2 e7   sel1 e7m  vdd pmos_lvt l=20n nfin=1  $ as Ne7p1
Ne7n1 e7   sel0 vss  vss nmos_lvt l=20n nfin=1  $ as Ne7p1
Ne7n2 e7   sel1 vss  vss nmos_lvt l=20n nfin=1  $ as Ne7p1

* flip-flop 0 with the feedback gate
* Every flip-flop inverts, and this one computes not(n3 + o2.(o1 + e7) + sel1.o4)
* in its precharge stage. Every power-up state enters the single cycle of 7, 8
* or 9 states within six clocks. sel1 sel0 = 11 divides by 9.
Nf0n1 a0   n3   vss  vss nmos_lvt l=20n nfin=2  $ single device branch
Nf0n2 a0   o2   m0   vss nmos_lvt l=20n nfin=3  $ series branches get more fins
Nf0n3 m0   o1   vss  vss nmos_lvt l=20n nfin=3  $ as Nf0n2
Nf0n4 m0   e7   vss  vss nmos_lvt l=20n nfin=3  $ as Nf0n2
Nf0n5 a0   sel1 m1   vss nmos_lvt l=20n nfin=3  $ as Nf0n2
Nf0n6 m1   o4   vss  vss nmos_lvt l=20n nfin=3  $ as Nf0n2
Nf0p1 u1   n3   vdd  vdd pmos_lvt l=20n nfin=4  $ five-high stack must charge a0 in half a cycle
Nf0p2 u3   o2   u1   vdd pmos_lvt l=20n nfin=4  $ as Nf0p1
Nf0p3 u2   o1   u1   vdd pmos_lvt l=20n nfin=4  $ as Nf0p1
Nf0p4 u3   e7   u2   vdd pmos_lvt l=20n nfin=4  $ as Nf0p1
Nf0p5 u4   sel1 u3   vdd pmos_lvt l=20n nfin=4  $ as Nf0p1
Nf0p6 u4   o4   u3   vdd pmos_lvt l=20n nfin=4  $ as Nf0p1
Nf0p7 a0   clk  u4   vdd pmos_lvt l=20n nfin=4  $ as Nf0p1
Nf0e1 b0   clk  vdd  vdd pmos_lvt l=20n nfin=2  $ precharge within the low phase
Nf0e2 b0   a0   v0   vss nmos_lvt l=20n nfin=3  $ fast discharge of b keeps the output dip small
Nf0e3 v0   clk  vss  vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf0l1 o0   b0   vdd  vdd pmos_lvt l=20n nfin=2  $ drives two gates and the wire
Nf0l2 o0   clk  w0   vss nmos_lvt l=20n nfin=1  $ weak pull-down limits the dip while b falls
Nf0l3 w0   b0   vss  vss nmos_lvt l=20n nfin=1  $ as Nf0l2

* flip-flop 1
Nf1s1 s1   o0   vdd  vdd pmos_lvt l=20n nfin=2  $ series pair charges a1 in half a cycle
Nf1s2 a1   clk  s1   vdd pmos_lvt l=20n nfin=2  $ as Nf1s1
Nf1s3 a1   o0   vss  vss nmos_lvt l=20n nfin=1  $ single pull-down
Nf1e1 b1   clk  vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf0e1
Nf1e2 b1   a1   v1   vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf1e3 v1   clk  vss  vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf1l1 o1   b1   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf0l1
Nf1l2 o1   clk  w1   vss nmos_lvt l=20n nfin=1  $ as Nf0l2
Nf1l3 w1   b1   vss  vss nmos_lvt l=20n nfin=1  $ as Nf0l2

* flip-flop 2
Nf2s1 s2   o1   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf1s1
Nf2s2 a2   clk  s2   vdd pmos_lvt l=20n nfin=2  $ as Nf1s1
Nf2s3 a2   o1   vss  vss nmos_lvt l=20n nfin=1  $ as Nf1s3
Nf2e1 b2   clk  vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf0e1
Nf2e2 b2   a2   v2   vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf2e3 v2   clk  vss  vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf2l1 o2   b2   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf0l1
Nf2l2 o2   clk  w2   vss nmos_lvt l=20n nfin=1  $ as Nf0l2
Nf2l3 w2   b2   vss  vss nmos_lvt l=20n nfin=1  $ as Nf0l2

* flip-flop 3
Nf3s1 s3   o2   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf1s1
Nf3s2 a3   clk  s3   vdd pmos_lvt l=20n nfin=2  $ as Nf1s1
Nf3s3 a3   o2   vss  vss nmos_lvt l=20n nfin=1  $ as Nf1s3
Nf3e1 b3   clk  vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf0e1
Nf3e2 b3   a3   v3   vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf3e3 v3   clk  vss  vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf3l1 o3   b3   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf0l1
Nf3l2 o3   clk  w3   vss nmos_lvt l=20n nfin=1  $ as Nf0l2
Nf3l3 w3   b3   vss  vss nmos_lvt l=20n nfin=1  $ as Nf0l2

* flip-flop 4
Nf4s1 s4   o3   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf1s1
Nf4s2 a4   clk  s4   vdd pmos_lvt l=20n nfin=2  $ as Nf1s1
Nf4s3 a4   o3   vss  vss nmos_lvt l=20n nfin=1  $ as Nf1s3
Nf4e1 b4   clk  vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf0e1
Nf4e2 b4   a4   v4   vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf4e3 v4   clk  vss  vss nmos_lvt l=20n nfin=3  $ as Nf0e2
Nf4l1 o4   b4   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nf0l1
Nf4l2 o4   clk  w4   vss nmos_lvt l=20n nfin=1  $ as Nf0l2
Nf4l3 w4   b4   vss  vss nmos_lvt l=20n nfin=1  $ as Nf0l2

* feedback inverter and output buffer
Nn3p  n3   o3   vdd  vdd pmos_lvt l=20n nfin=1  $ weak pull-up sets a low threshold so the o3 dip is ignored
Nn3n  n3   o3   vss  vss nmos_lvt l=20n nfin=2  $ as Nn3p
Nfbp  fb   n3   vdd  vdd pmos_lvt l=20n nfin=6  $ drives the detector input and the wire
Nfbn  fb   n3   vss  vss nmos_lvt l=20n nfin=4  $ balanced against Nfbp

* wire loads
Cw1   e7m  vss  {cw}
Cw2   e7   vss  {cw}
Cw3   m0   vss  {cw}
Cw4   m1   vss  {cw}
Cw5   u1   vss  {cw}
Cw6   u2   vss  {cw}
Cw7   u3   vss  {cw}
Cw8   u4   vss  {cw}
Cw9   n3   vss  {cw}
Cw10  fb   vss  {cw}
Cw11  a0   vss  {cw}
Cw12  b0   vss  {cw}
Cw13  v0   vss  {cw}
Cw14  w0   vss  {cw}
Cw15  o0   vss  {cw}
Cw16  s1   vss  {cw}
Cw17  a1   vss  {cw}
Cw18  b1   vss  {cw}
Cw19  v1   vss  {cw}
Cw20  w1   vss  {cw}
Cw21  o1   vss  {cw}
Cw22  s2   vss  {cw}
Cw23  a2   vss  {cw}
Cw24  b2   vss  {cw}
Cw25  v2   vss  {cw}
Cw26  w2   vss  {cw}
Cw27  o2   vss  {cw}
Cw28  s3   vss  {cw}
Cw29  a3   vss  {cw}
Cw30  b3   vss  {cw}
Cw31  v3   vss  {cw}
Cw32  w3   vss  {cw}
Cw33  o3   vss  {cw}
Cw34  s4   vss  {cw}
Cw35  a4   vss  {cw}
Cw36  b4   vss  {cw}
Cw37  v4   vss  {cw}
Cw38  w4   vss  {cw}
Cw39  o4   vss  {cw}
.ends count789
