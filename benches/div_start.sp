7/8/9 counter start from forced states testbench
.include header.spice
.include step.spice
.include cells.spice

* =============================================================================
* Clock and selects
* =============================================================================
vdd   vdd  0 {vdd}
vclk  src  0 pulse(0 {vdd} 100p 10p 10p 190p 400p)

.subckt clkdrive in out vdd vss
Rs   in   inr  200
Np   out  inr  vdd  vdd pmos_lvt l=20n nfin=6
Nn   out  inr  vss  vss nmos_lvt l=20n nfin=4
.ends clkdrive
v7s0  s0_7 0 0
v7s1  s1_7 0 0
v8s0  s0_8 0 {vdd}
v8s1  s1_8 0 0
v9s0  s0_9 0 0
v9s1  s1_9 0 {vdd}

* =============================================================================
* Counters, each forced into a state off the cycle at time zero
* =============================================================================
Xc7_0 src clk7_0 vdd 0 clkdrive
x7_0 clk7_0 s0_7 s1_7 fb7_0 vdd 0 count789
Nl7_0p fbl7_0 fb7_0 vdd vdd pmos_lvt l=20n nfin=2
Nl7_0n fbl7_0 fb7_0 0 0 nmos_lvt l=20n nfin=3
Xc7_1 src clk7_1 vdd 0 clkdrive
x7_1 clk7_1 s0_7 s1_7 fb7_1 vdd 0 count789
Nl7_1p fbl7_1 fb7_1 vdd vdd pmos_lvt l=20n nfin=2
Nl7_1n fbl7_1 fb7_1 0 0 nmos_lvt l=20n nfin=3
Xc7_2 src clk7_2 vdd 0 clkdrive
x7_2 clk7_2 s0_7 s1_7 fb7_2 vdd 0 count789
Nl7_2p fbl7_2 fb7_2 vdd vdd pmos_lvt l=20n nfin=2
Nl7_2n fbl7_2 fb7_2 0 0 nmos_lvt l=20n nfin=3
Xc7_3 src clk7_3 vdd 0 clkdrive
x7_3 clk7_3 s0_7 s1_7 fb7_3 vdd 0 count789
Nl7_3p fbl7_3 fb7_3 vdd vdd pmos_lvt l=20n nfin=2
Nl7_3n fbl7_3 fb7_3 0 0 nmos_lvt l=20n nfin=3
Xc8_0 src clk8_0 vdd 0 clkdrive
x8_0 clk8_0 s0_8 s1_8 fb8_0 vdd 0 count789
Nl8_0p fbl8_0 fb8_0 vdd vdd pmos_lvt l=20n nfin=2
Nl8_0n fbl8_0 fb8_0 0 0 nmos_lvt l=20n nfin=3
Xc8_1 src clk8_1 vdd 0 clkdrive
x8_1 clk8_1 s0_8 s1_8 fb8_1 vdd 0 count789
Nl8_1p fbl8_1 fb8_1 vdd vdd pmos_lvt l=20n nfin=2
Nl8_1n fbl8_1 fb8_1 0 0 nmos_lvt l=20n nfin=3
Xc8_2 src clk8_2 vdd 0 clkdrive
x8_2 clk8_2 s0_8 s1_8 fb8_2 vdd 0 count789
Nl8_2p fbl8_2 fb8_2 vdd vdd pmos_lvt l=20n nfin=2
Nl8_2n fbl8_2 fb8_2 0 0 nmos_lvt l=20n nfin=3
Xc8_3 src clk8_3 vdd 0 clkdrive
x8_3 clk8_3 s0_8 s1_8 fb8_3 vdd 0 count789
Nl8_3p fbl8_3 fb8_3 vdd vdd pmos_lvt l=20n nfin=2
Nl8_3n fbl8_3 fb8_3 0 0 nmos_lvt l=20n nfin=3
Xc9_0 src clk9_0 vdd 0 clkdrive
x9_0 clk9_0 s0_9 s1_9 fb9_0 vdd 0 count789
Nl9_0p fbl9_0 fb9_0 vdd vdd pmos_lvt l=20n nfin=2
Nl9_0n fbl9_0 fb9_0 0 0 nmos_lvt l=20n nfin=3
Xc9_1 src clk9_1 vdd 0 clkdrive
x9_1 clk9_1 s0_9 s1_9 fb9_1 vdd 0 count789
Nl9_1p fbl9_1 fb9_1 vdd vdd pmos_lvt l=20n nfin=2
Nl9_1n fbl9_1 fb9_1 0 0 nmos_lvt l=20n nfin=3
Xc9_2 src clk9_2 vdd 0 clkdrive
x9_2 clk9_2 s0_9 s1_9 fb9_2 vdd 0 count789
Nl9_2p fbl9_2 fb9_2 vdd vdd pmos_lvt l=20n nfin=2
Nl9_2n fbl9_2 fb9_2 0 0 nmos_lvt l=20n nfin=3
Xc9_3 src clk9_3 vdd 0 clkdrive
x9_3 clk9_3 s0_9 s1_9 fb9_3 vdd 0 count789
Nl9_3p fbl9_3 fb9_3 vdd vdd pmos_lvt l=20n nfin=2
Nl9_3n fbl9_3 fb9_3 0 0 nmos_lvt l=20n nfin=3

.ic v(x7_0.o0)={vdd} v(x7_0.b0)={vdd} v(x7_0.o1)={vdd} v(x7_0.b1)={vdd} v(x7_0.o2)=0 v(x7_0.b2)={vdd} v(x7_0.o3)=0 v(x7_0.b3)={vdd} v(x7_0.o4)=0 v(x7_0.b4)={vdd} v(x7_0.n3)={vdd} v(fb7_0)=0
.ic v(x7_1.o0)={vdd} v(x7_1.b0)={vdd} v(x7_1.o1)={vdd} v(x7_1.b1)={vdd} v(x7_1.o2)=0 v(x7_1.b2)={vdd} v(x7_1.o3)=0 v(x7_1.b3)={vdd} v(x7_1.o4)={vdd} v(x7_1.b4)={vdd} v(x7_1.n3)={vdd} v(fb7_1)=0
.ic v(x7_2.o0)=0 v(x7_2.b0)={vdd} v(x7_2.o1)=0 v(x7_2.b1)={vdd} v(x7_2.o2)=0 v(x7_2.b2)={vdd} v(x7_2.o3)={vdd} v(x7_2.b3)={vdd} v(x7_2.o4)=0 v(x7_2.b4)={vdd} v(x7_2.n3)=0 v(fb7_2)={vdd}
.ic v(x7_3.o0)=0 v(x7_3.b0)={vdd} v(x7_3.o1)=0 v(x7_3.b1)={vdd} v(x7_3.o2)=0 v(x7_3.b2)={vdd} v(x7_3.o3)={vdd} v(x7_3.b3)={vdd} v(x7_3.o4)={vdd} v(x7_3.b4)={vdd} v(x7_3.n3)=0 v(fb7_3)={vdd}
.ic v(x8_0.o0)={vdd} v(x8_0.b0)={vdd} v(x8_0.o1)=0 v(x8_0.b1)={vdd} v(x8_0.o2)=0 v(x8_0.b2)={vdd} v(x8_0.o3)=0 v(x8_0.b3)={vdd} v(x8_0.o4)=0 v(x8_0.b4)={vdd} v(x8_0.n3)={vdd} v(fb8_0)=0
.ic v(x8_1.o0)={vdd} v(x8_1.b0)={vdd} v(x8_1.o1)=0 v(x8_1.b1)={vdd} v(x8_1.o2)=0 v(x8_1.b2)={vdd} v(x8_1.o3)=0 v(x8_1.b3)={vdd} v(x8_1.o4)={vdd} v(x8_1.b4)={vdd} v(x8_1.n3)={vdd} v(fb8_1)=0
.ic v(x8_2.o0)={vdd} v(x8_2.b0)={vdd} v(x8_2.o1)={vdd} v(x8_2.b1)={vdd} v(x8_2.o2)=0 v(x8_2.b2)={vdd} v(x8_2.o3)=0 v(x8_2.b3)={vdd} v(x8_2.o4)=0 v(x8_2.b4)={vdd} v(x8_2.n3)={vdd} v(fb8_2)=0
.ic v(x8_3.o0)={vdd} v(x8_3.b0)={vdd} v(x8_3.o1)={vdd} v(x8_3.b1)={vdd} v(x8_3.o2)=0 v(x8_3.b2)={vdd} v(x8_3.o3)=0 v(x8_3.b3)={vdd} v(x8_3.o4)={vdd} v(x8_3.b4)={vdd} v(x8_3.n3)={vdd} v(fb8_3)=0
.ic v(x9_0.o0)={vdd} v(x9_0.b0)={vdd} v(x9_0.o1)=0 v(x9_0.b1)={vdd} v(x9_0.o2)=0 v(x9_0.b2)={vdd} v(x9_0.o3)={vdd} v(x9_0.b3)={vdd} v(x9_0.o4)={vdd} v(x9_0.b4)={vdd} v(x9_0.n3)=0 v(fb9_0)={vdd}
.ic v(x9_1.o0)={vdd} v(x9_1.b0)={vdd} v(x9_1.o1)={vdd} v(x9_1.b1)={vdd} v(x9_1.o2)=0 v(x9_1.b2)={vdd} v(x9_1.o3)={vdd} v(x9_1.b3)={vdd} v(x9_1.o4)={vdd} v(x9_1.b4)={vdd} v(x9_1.n3)=0 v(fb9_1)={vdd}
.ic v(x9_2.o0)=0 v(x9_2.b0)={vdd} v(x9_2.o1)=0 v(x9_2.b1)={vdd} v(x9_2.o2)=0 v(x9_2.b2)={vdd} v(x9_2.o3)={vdd} v(x9_2.b3)={vdd} v(x9_2.o4)=0 v(x9_2.b4)={vdd} v(x9_2.n3)=0 v(fb9_2)={vdd}
.ic v(x9_3.o0)=0 v(x9_3.b0)={vdd} v(x9_3.o1)=0 v(x9_3.b1)={vdd} v(x9_3.o2)={vdd} v(x9_3.b2)={vdd} v(x9_3.o3)={vdd} v(x9_3.b3)={vdd} v(x9_3.o4)=0 v(x9_3.b4)={vdd} v(x9_3.n3)=0 v(fb9_3)={vdd}

.ic v(clk7_0)={vdd} v(xc7_0.inr)=0 v(x7_0.e7)={vdd} v(x7_0.e7m)={vdd}
.ic v(clk7_1)={vdd} v(xc7_1.inr)=0 v(x7_1.e7)={vdd} v(x7_1.e7m)={vdd}
.ic v(clk7_2)={vdd} v(xc7_2.inr)=0 v(x7_2.e7)={vdd} v(x7_2.e7m)={vdd}
.ic v(clk7_3)={vdd} v(xc7_3.inr)=0 v(x7_3.e7)={vdd} v(x7_3.e7m)={vdd}
.ic v(clk8_0)={vdd} v(xc8_0.inr)=0 v(x8_0.e7)=0 v(x8_0.e7m)={vdd}
.ic v(clk8_1)={vdd} v(xc8_1.inr)=0 v(x8_1.e7)=0 v(x8_1.e7m)={vdd}
.ic v(clk8_2)={vdd} v(xc8_2.inr)=0 v(x8_2.e7)=0 v(x8_2.e7m)={vdd}
.ic v(clk8_3)={vdd} v(xc8_3.inr)=0 v(x8_3.e7)=0 v(x8_3.e7m)={vdd}
.ic v(clk9_0)={vdd} v(xc9_0.inr)=0 v(x9_0.e7)=0 v(x9_0.e7m)={vdd}
.ic v(clk9_1)={vdd} v(xc9_1.inr)=0 v(x9_1.e7)=0 v(x9_1.e7m)={vdd}
.ic v(clk9_2)={vdd} v(xc9_2.inr)=0 v(x9_2.e7)=0 v(x9_2.e7m)={vdd}
.ic v(clk9_3)={vdd} v(xc9_3.inr)=0 v(x9_3.e7)=0 v(x9_3.e7m)={vdd}

* =============================================================================
* Analysis
* =============================================================================
.control
tran 0.5p 11n 0 $&tmax uic
meas tran a7_0 when v(fb7_0)=0.35 rise=1 from=2.9n
meas tran b7_0 when v(fb7_0)=0.35 rise=2 from=2.9n
let start_ratio_7_state_11000 = (b7_0-a7_0)/0.4n
print start_ratio_7_state_11000
meas tran a7_1 when v(fb7_1)=0.35 rise=1 from=2.9n
meas tran b7_1 when v(fb7_1)=0.35 rise=2 from=2.9n
let start_ratio_7_state_11001 = (b7_1-a7_1)/0.4n
print start_ratio_7_state_11001
meas tran a7_2 when v(fb7_2)=0.35 rise=1 from=2.9n
meas tran b7_2 when v(fb7_2)=0.35 rise=2 from=2.9n
let start_ratio_7_state_00010 = (b7_2-a7_2)/0.4n
print start_ratio_7_state_00010
meas tran a7_3 when v(fb7_3)=0.35 rise=1 from=2.9n
meas tran b7_3 when v(fb7_3)=0.35 rise=2 from=2.9n
let start_ratio_7_state_00011 = (b7_3-a7_3)/0.4n
print start_ratio_7_state_00011
meas tran a8_0 when v(fb8_0)=0.35 rise=1 from=2.9n
meas tran b8_0 when v(fb8_0)=0.35 rise=2 from=2.9n
let start_ratio_8_state_10000 = (b8_0-a8_0)/0.4n
print start_ratio_8_state_10000
meas tran a8_1 when v(fb8_1)=0.35 rise=1 from=2.9n
meas tran b8_1 when v(fb8_1)=0.35 rise=2 from=2.9n
let start_ratio_8_state_10001 = (b8_1-a8_1)/0.4n
print start_ratio_8_state_10001
meas tran a8_2 when v(fb8_2)=0.35 rise=1 from=2.9n
meas tran b8_2 when v(fb8_2)=0.35 rise=2 from=2.9n
let start_ratio_8_state_11000 = (b8_2-a8_2)/0.4n
print start_ratio_8_state_11000
meas tran a8_3 when v(fb8_3)=0.35 rise=1 from=2.9n
meas tran b8_3 when v(fb8_3)=0.35 rise=2 from=2.9n
let start_ratio_8_state_11001 = (b8_3-a8_3)/0.4n
print start_ratio_8_state_11001
meas tran a9_0 when v(fb9_0)=0.35 rise=1 from=2.9n
meas tran b9_0 when v(fb9_0)=0.35 rise=2 from=2.9n
let start_ratio_9_state_10011 = (b9_0-a9_0)/0.4n
print start_ratio_9_state_10011
meas tran a9_1 when v(fb9_1)=0.35 rise=1 from=2.9n
meas tran b9_1 when v(fb9_1)=0.35 rise=2 from=2.9n
let start_ratio_9_state_11011 = (b9_1-a9_1)/0.4n
print start_ratio_9_state_11011
meas tran a9_2 when v(fb9_2)=0.35 rise=1 from=2.9n
meas tran b9_2 when v(fb9_2)=0.35 rise=2 from=2.9n
let start_ratio_9_state_00010 = (b9_2-a9_2)/0.4n
print start_ratio_9_state_00010
meas tran a9_3 when v(fb9_3)=0.35 rise=1 from=2.9n
meas tran b9_3 when v(fb9_3)=0.35 rise=2 from=2.9n
let start_ratio_9_state_00110 = (b9_3-a9_3)/0.4n
print start_ratio_9_state_00110
.endc
.end
