* phorxclock converter noise bench: input-referred noise at the crossing
* =============================================================================
* c2c_noise.sp  Converter input noise at its switching point
* =============================================================================
.include header.spice
.include step.spice
.include cells.spice

* input common mode, overridden by params.spice
.param vcm=0.45
.include params.spice

* -----------------------------------------------------------------------------
* Supply and balanced inputs
* -----------------------------------------------------------------------------
* With both inputs at vcm the latch and the output inverter sit at their trip
* points, which is the state the converter passes through at each crossing.
* The differential source drives inn alone; the cell is symmetric at balance,
* so the common-mode half of the drive reaches neither x minus y nor the noise.
Vdd   vdd  0   {vdd}
Vcm   inp  0   {vcm}
Vdif  inp  inn dc 0 ac 1
xc    inp  inn out vdd 0 c2c

* output load, as each converter in the core
Cl    out  0   10f
Ndp   dm   out vdd vdd pmos_lvt l=20n nfin=6
Ndn   dm   out 0   0   nmos_lvt l=20n nfin=5

.control
set wr_singlescale
set wr_vecnames
op
print v(xc.x) v(xc.y) v(xc.a) v(xc.b) v(out)

* first-stage gain
ac dec 10 1e6 1e8
let gain = abs(v(xc.y) - v(xc.x))
let gain_1meg = gain[0]
print gain_1meg

* input-referred density
* The noise output is the first stage's differential output, which decides the
* crossing; the input reference divides by this stage's gain at each point.
noise v(xc.y, xc.x) vdif dec 10 1e6 1e8
setplot noise1
wrdata c2c_noise.txt inoise_spectrum onoise_spectrum

* rms for the crossing
* noise2 holds integrated noise as rms, not power.
noise v(xc.y, xc.x) vdif dec 10 1e6 1e12
setplot noise3
wrdata c2c_wide.txt onoise_spectrum
setplot noise4
let vout_rms = onoise_total
let vin_rms = onoise_total / ac1.gain_1meg
print vout_rms vin_rms
echo PHORX_RUN_COMPLETE
.endc
.end
