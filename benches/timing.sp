* phorxclock timing bench: PFD delay and reset pulse, divider delay
* =============================================================================
* timing.sp  Detector and divider delays for the loop model
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice

* run settings, overridden by params.spice
.param tstop=10n lead=200p fclk=4e9 sel0=1 sel1=0
.include params.spice

vdd   vdd  0  pwl(0 0 200p {vdd})

.subckt clkbuf in out vdd vss
Rs   in   inr  200
Np   out  inr  vdd  vdd pmos_lvt l=20n nfin=4
Nn   out  inr  vss  vss nmos_lvt l=20n nfin=4
Cw   out  vss  {cw}
.ends clkbuf

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------
* The buffers invert, so the sources fall where the PFD inputs rise. Edges 1
* and 3 arrive together and give the reset pulse, edge 2 has ref ahead by lead.
vrefs refs 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd} 5n {vdd} 5.02n 0 7n 0 7.02n {vdd}
+ 9n {vdd} 9.02n 0)
vfbs  fbs  0 pwl(0 {vdd} 1n {vdd} 1.02n 0 3n 0 3.02n {vdd} {5n+lead} {vdd} {5.02n+lead} 0 7n 0
+ 7.02n {vdd} 9n {vdd} 9.02n 0)
xbr   refs ref  vdd 0 clkbuf
xbf   fbs  fb   vdd 0 clkbuf
xpfd  ref  fb   0 up upb dn dnb win vdd 0 pfd

* pump switch gates, 16 fins a line as in the two pumps
* The PFD's up drives the pumps' nmos sink switches and dn their pmos source
* switches, as in the top.
Nlup  0    up   0    0   nmos_lvt l=20n nfin=16
Nlupb 0    upb  0    0   nmos_lvt l=20n nfin=16
Nldn  vdd  dn   vdd  vdd pmos_lvt l=20n nfin=16
Nldnb vdd  dnb  vdd  vdd pmos_lvt l=20n nfin=16

* -----------------------------------------------------------------------------
* Divider and counter from a converter-like clock
* -----------------------------------------------------------------------------
vclks clks 0 pulse({vdd} 0 0.5n 15p 15p {0.5/fclk-15p} {1/fclk})
xbc   clks clk  vdd 0 clkbuf
vs0   s0s  0 {vdd*sel0}
vs1   s1s  0 {vdd*sel1}
rs0   s0s  sel0 1k
rs1   s1s  sel1 1k
xdiv  clk  div  divb vdd 0 div2
xcnt  div  sel0 sel1 cfb vdd 0 count789
Cld   divb 0 {2*cw}

* PFD fb input as the counter's load
Nlfb  0    cfb  0    0   nmos_lvt l=20n nfin=6

* -----------------------------------------------------------------------------
* Loop capacitor on a 10 mV/ns ramp
* -----------------------------------------------------------------------------
vc1   c1top 0 pwl(0 0 {tstop} {tstop*1e7})
xc1   c1top 0 loopcap

.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata timing.txt v(ref) v(fb) v(up) v(dn) v(clk) v(div) v(cfb) v(c1top) i(vc1)
echo PHORX_RUN_COMPLETE
.endc
.end
