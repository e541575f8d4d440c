* phorxclock release kick bench: the step of vctrl when hold ends
* =============================================================================
* release_kick.sp  vctrl just before and just after hold falls, no clocks
* =============================================================================
* When hold falls, the bias block's preset switches turn off and the PFD
* leaves reset, and their charge lands on C1. The start of a loop run puts
* vctrl at the end of hold that much below the lock point (sim/transistor.py).
* The mismatch draws are made when the netlist is read, and the first seed
* option wins, so the seed comes ahead of the header and its own seed line.
.include seed.spice
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param thold=1.5n tafter=0.2n vstart=0.35
.param band0=1 band1=1 band2=0 sel0=1 sel1=0
.include params.spice
.csparam thold={thold}
.csparam tread={thold+tafter}

* -----------------------------------------------------------------------------
* Supplies, reference and feedback held low
* -----------------------------------------------------------------------------
vdd    vdd   0  pwl(0 0 200p {vdd})
vref   refs  0  0
vfb    fbs   0  0
rref   refs  ref 100
rfb    fbs   fb  100

* -----------------------------------------------------------------------------
* Static controls through 1 kOhm; one hold line, as in the top
* -----------------------------------------------------------------------------
vb0   b0s  0 {vdd*band0}
vb1   b1s  0 {vdd*band1}
vb2   b2s  0 {vdd*band2}
vs0   s0s  0 {vdd*sel0}
vs1   s1s  0 {vdd*sel1}
vhold hs   0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
rb0   b0s  band0 1k
rb1   b1s  band1 1k
rb2   b2s  band2 1k
rs0   s0s  sel0  1k
rs1   s1s  sel1  1k
rhold hs   hold  1k

* -----------------------------------------------------------------------------
* Transistor blocks, connected as in the top
* -----------------------------------------------------------------------------
Xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd 0 bias
Xpfd  ref fb hold up upb dn dnb win vdd 0 pfd
Xcp   dn dnb up upb vbn sel0 sel1 vctrl vbp vdd 0 cp
Xc1   vctrl 0 loopcap

* the rings' gates on the bias lines, as in settle.sp
Nlbp  vdd vbp vdd vdd pmos_lvt l=40n nfin=768   $ Ntn and Ntp, 64 fins a cell
Nlbf  vdd vbf vdd vdd pmos_lvt l=40n nfin=168   $ Nfn and Nfp, 14 fins a cell
Nlf0  vdd bf0 vdd vdd pmos_lvt l=40n nfin=24    $ band unit 1 loads
Nlf1  vdd bf1 vdd vdd pmos_lvt l=40n nfin=48    $ band unit 2 loads
Nlf2  vdd bf2 vdd vdd pmos_lvt l=40n nfin=96    $ band unit 4 loads
Nlbn  0   vbn 0   0   nmos_lvt l=40n nfin=960   $ Ntl, 80 fins a cell
Nln0  0   bn0 0   0   nmos_lvt l=40n nfin=72    $ band unit 1 tails
Nln1  0   bn1 0   0   nmos_lvt l=40n nfin=144   $ band unit 2 tails
Nln2  0   bn2 0   0   nmos_lvt l=40n nfin=288   $ band unit 4 tails

.include initial.spice
.ic v(vctrl)={vstart}
.tran 1p {thold+tafter+0.1n} 0 {tmax} uic

.control
run
let before = 1e30
let after = 1e30
meas tran before find v(vctrl) at=$&thold
meas tran after  find v(vctrl) at=$&tread
if before > 1e29 or after > 1e29
  echo "release_kick_measure_failed = 1"
else
  let kick_uv = (after - before)*1e6
  echo "release_kick_uv = $&kick_uv"
end
print @n.xcp.nref[delvtrand] @n.xpfd.nrqp[delvtrand]
echo PHORX_RUN_COMPLETE
.endc
.end
