* phorxclock settling bench: transistor PFD, pumps, bias and C1 around the fitted oscillator and divider
* =============================================================================
* settle.sp  Loop settling from a phase error, oscillator and divider from the model
* =============================================================================
* The mismatch draws are made when the netlist is read, and the first seed
* option wins, so the seed comes ahead of the header and its own seed line.
.include seed.spice
.include header.spice
.include step.spice
.include cells.spice
.include parents.spice

* run settings, overridden by params.spice
.param fref=250e6 tref=5n thold=4.7n tstop=290n vstart=0.35
.param band0=1 band1=1 band2=0 sel0=1 sel1=0
* fitted oscillator and divider, and the start of the pair
.param f0=4e9 vc0=0.35 kc1=-8e9 kc2=0 vbp0=0.33 gbuf=0.53 kbp=-7.3e9
.param ratio=16 icount=0 tdiv=60p tslice=1.41421p tfree=3n x0=1 y0=0
.include params.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd    vdd   0  pwl(0 0 200p {vdd})
vbench vdrv  0  pwl(0 0 200p {vdd})

* -----------------------------------------------------------------------------
* Reference and feedback through equal source resistances and clock buffers
* -----------------------------------------------------------------------------
* The divider's edge leaves its bridge with the same 20 ps ramp as the
* reference source. Its last stage is sized as the counter's output driver,
* so the PFD sees the fb edge that the counter gives it in the top.
vref   refsrc 0  pulse(0 {vdd} {tref} 20p 20p {0.5/fref-20p} {1/fref})
rref   refsrc refin  100
xbuf1  refin  refmid vdrv 0 benchinv
xbuf2  refmid ref    vdrv 0 benchinv

Afb    [fbd]  [fbsrc] fb_bridge
.model fb_bridge dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
rfb    fbsrc  fbin   100
xfbuf1 fbin   fbmid  vdrv 0 benchinv
xfbuf2 fbmid  fb     vdrv 0 fbdrive

.subckt benchinv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
Cw y vss {cw}
.ends benchinv

.subckt fbdrive a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4   $ as the counter's Nfbn
Np y a vdd vdd pmos_lvt l=20n nfin=6   $ as the counter's Nfbp
Cw y vss {cw}
.ends fbdrive

* -----------------------------------------------------------------------------
* Static controls through 1 kOhm
* -----------------------------------------------------------------------------
* The bias block's hold stays low: vctrl starts at vstart on C1. The PFD is
* held in reset until just before the first compared edge.
vb0   b0s  0 {vdd*band0}
vb1   b1s  0 {vdd*band1}
vb2   b2s  0 {vdd*band2}
vs0   s0s  0 {vdd*sel0}
vs1   s1s  0 {vdd*sel1}
vhb   hbs  0 0
vhp   hps  0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
rb0   b0s  band0 1k
rb1   b1s  band1 1k
rb2   b2s  band2 1k
rs0   s0s  sel0  1k
rs1   s1s  sel1  1k
rhb   hbs  holdb 1k
rhp   hps  holdp 1k

* -----------------------------------------------------------------------------
* Transistor blocks, connected as in the top
* -----------------------------------------------------------------------------
Xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 holdb vdd 0 bias
Xpfd  ref fb holdp up upb dn dnb win vdd 0 pfd
Xcp   dn dnb up upb vbn sel0 sel1 vctrl vbp vdd 0 cp
Xc1   vctrl 0 loopcap

* the rings' gates on the bias lines
* Each line carries one device of the rings' total fins for it (12 cells),
* drain and source on its rail: the gate load that the bias drives in the top.
Nlbp  vdd vbp vdd vdd pmos_lvt l=40n nfin=768   $ Ntn and Ntp, 64 fins a cell
Nlbf  vdd vbf vdd vdd pmos_lvt l=40n nfin=168   $ Nfn and Nfp, 14 fins a cell
Nlf0  vdd bf0 vdd vdd pmos_lvt l=40n nfin=24    $ band unit 1 loads
Nlf1  vdd bf1 vdd vdd pmos_lvt l=40n nfin=48    $ band unit 2 loads
Nlf2  vdd bf2 vdd vdd pmos_lvt l=40n nfin=96    $ band unit 4 loads
Nlbn  0   vbn 0   0   nmos_lvt l=40n nfin=960   $ Ntl, 80 fins a cell
Nln0  0   bn0 0   0   nmos_lvt l=40n nfin=72    $ band unit 1 tails
Nln1  0   bn1 0   0   nmos_lvt l=40n nfin=144   $ band unit 2 tails
Nln2  0   bn2 0   0   nmos_lvt l=40n nfin=288   $ band unit 4 tails

* -----------------------------------------------------------------------------
* Oscillator and divider from the model
* -----------------------------------------------------------------------------
* The pair reads vctrl and vbp and draws no current from them. Until tfree it
* runs at its vctrl frequency, while the bias comes up with the supply.
Nosc     vctrl vbp x y  vco
.model vco osc f0={f0} vc0={vc0} kc1={kc1} kc2={kc2} vbp0={vbp0} gbuf={gbuf} kbp={kbp} hstep={tmax} tfree={tfree}

* the divider's count: its fbd edge follows the chosen rising zero of x by tdiv
Aslice  [x]    [xd]    divider_slicer
Acount  xd     fbd     divider_count
.model divider_slicer  adc_bridge  (in_low=0 in_high=0 rise_delay={tslice} fall_delay={tslice})
.model divider_count   d_fdiv      (div_factor={ratio} high_cycles={floor(ratio/2)} i_count={icount}
+                                   rise_delay={tdiv} fall_delay={tdiv})

* The run starts from zero with the supplies ramped, because the PFD nodes
* have no unique operating point. The slow nodes start where they settle.
.include initial.spice
.ic v(vctrl)={vstart} v(x)={x0} v(y)={y0}
.tran 1p {tstop} 0 {tmax} uic

.control
set num_threads=1
pre_osdi osc.osdi
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(ref) v(fb) v(vctrl) v(vbp)
print @n.xcp.nref[delvtrand] @n.xpfd.nrqp[delvtrand]
echo PHORX_RUN_COMPLETE
.endc
.end
