* phorxclock bias noise bench: vbp output impedance and noise, cells held
* =============================================================================
* bias_noise.sp  vbp impedance and output noise at one vctrl
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice

.param vtune=0.35
.param bit0=1 bit1=1 bit2=0

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vbias vddb  0 {vdd}
vtune vts   0 {vtune}
rtune vts   vctrl 100k
cloop vctrl 0 {30p*cap_scale}
vb0   b0s   0 {vdd*bit0}
vb1   b1s   0 {vdd*bit1}
vb2   b2s   0 {vdd*bit2}
rb0   b0s   band0 1k
rb1   b1s   band1 1k
rb2   b2s   band2 1k
vhold hold  0 0

* -----------------------------------------------------------------------------
* Bias with the twelve TRO cells as its load, held, and a test current
* -----------------------------------------------------------------------------
xbias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vddb 0 bias
x1    vddb 0 o1p o1n cs1 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x2    vddb 0 o2p o2n cs2 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x3    vddb 0 o3p o3n cs3 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x4    vddb 0 o4p o4n cs4 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x5    vddb 0 o5p o5n cs5 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x6    vddb 0 o6p o6n cs6 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x7    vddb 0 o7p o7n cs7 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x8    vddb 0 o8p o8n cs8 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x9    vddb 0 o9p o9n cs9 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x10   vddb 0 o10p o10n cs10 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x11   vddb 0 o11p o11n cs11 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
x12   vddb 0 o12p o12n cs12 vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vddb 0 cell
itest 0 vbp dc 0 ac 1

* reference source for the noise command only, not connected to the circuit
vref  nref  0 dc 0 ac 1
rref  nref  0 1k

.control
op
print v(vbp) v(vbn) v(vctrl)

* impedance seen by the second pump
ac dec 10 100k 10g
meas ac rout_1meg  find vm(vbp) at=1e6
meas ac rout_10meg find vm(vbp) at=10e6
meas ac f_pole     when vm(vbp)='rout_1meg/1.4142' fall=1
let cnode_pf = 1/(2*pi*f_pole*rout_1meg)*1e12
print rout_1meg rout_10meg f_pole cnode_pf

* output noise at vbp
noise v(vbp) vref dec 10 100k 1g
setplot noise1
* points fall on 1, 10 and 100 MHz at ten a decade from 100 kHz
let vn_1meg_nv   = onoise_spectrum[10]*1e9
let vn_10meg_nv  = onoise_spectrum[20]*1e9
let vn_100meg_nv = onoise_spectrum[30]*1e9
print frequency[10] frequency[20] frequency[30]
print vn_1meg_nv vn_10meg_nv vn_100meg_nv
.endc
.end
