* phorxclock cell noise bench: device noise into outn, cs and outp, cell frozen
* =============================================================================
* cell_noise.sp  Device noise of one held delay cell
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice

* bias point, overridden by params.spice
.param vinp=0.45 vinn=0.45 voutp=0.45 voutn=0.45 vcs=0.18
.param vbp=0.35 vbf=0 vbn=0.36
.param vbf0=0 vbf1=0 vbf2=0.7
.param vbn0=0.36 vbn1=0.36 vbn2=0
.include params.spice

* -----------------------------------------------------------------------------
* Every terminal held
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vinp  inp   0 {vinp}
Vinn  inn   0 {vinn}
Voutp outp  0 {voutp}
Voutn outn  0 {voutn}
Vcs   cs    0 {vcs}
Vbp   vbp   0 {vbp}
Vbf   vbf   0 {vbf}
Vbn   vbn   0 {vbn}
Vbf0  bf0   0 {vbf0}
Vbf1  bf1   0 {vbf1}
Vbf2  bf2   0 {vbf2}
Vbn0  bn0   0 {vbn0}
Vbn1  bn1   0 {vbn1}
Vbn2  bn2   0 {vbn2}
xc    inp inn outp outn cs vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd 0 cell

* current senses
* Each CCVS turns the current into a held node into a voltage, since .noise
* takes only a node voltage as its output. A CCVS adds no noise.
Hout  sout  0 Voutn 1
Hpos  spos  0 Voutp 1
Hcs   scs   0 Vcs   1

* reference source for the noise command only, not connected to the circuit
vref  nref  0 dc 0 ac 1
rref  nref  0 1k

.control
set wr_singlescale
set wr_vecnames

* drain currents
op
print @n.xc.nin1[ids] @n.xc.nin2[ids] @n.xc.ntl[ids] @n.xc.ntl0[ids] @n.xc.ntl1[ids] @n.xc.ntl2[ids]
print @n.xc.ndn[ids] @n.xc.ntn[ids] @n.xc.nfn[ids] @n.xc.nun0[ids] @n.xc.nun1[ids] @n.xc.nun2[ids]
print @n.xc.ndp[ids] @n.xc.ntp[ids] @n.xc.nfp[ids] @n.xc.nup0[ids] @n.xc.nup1[ids] @n.xc.nup2[ids]
print @n.xc.ncp[ids] @n.xc.ncn[ids] i(voutn) i(vcs)

* noise into outn
* The model names some generators twice (one of each pair of its branches), so
* every vector of the plot is written and the reader sums repeats in power.
noise v(sout) vref dec 10 1e6 1e8 1
setplot noise1
wrdata cell_noise_outn.txt all

* noise into cs
noise v(scs) vref dec 10 1e6 1e8 1
setplot noise3
wrdata cell_noise_cs.txt all

* noise into outp
noise v(spos) vref dec 10 1e6 1e8 1
setplot noise5
wrdata cell_noise_outp.txt all
echo PHORX_RUN_COMPLETE
.endc
.end
