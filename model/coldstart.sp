phorxclock loop model with the logic, from a cold start
* =============================================================================
* coldstart.sp  Loop model around the logic in d_cosim
* =============================================================================

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* Every value below is a default, replaced by the fit in params.spice.

* oscillator, every band about vc0
.param vc0    = 0.35
.param f0_0 = 2.9e9  k1_0 = -6e9  k2_0 = 0
.param f0_1 = 3.2e9  k1_1 = -6e9  k2_1 = 0
.param f0_2 = 3.5e9  k1_2 = -7e9  k2_2 = 0
.param f0_3 = 3.8e9  k1_3 = -7e9  k2_3 = 0
.param f0_4 = 4.1e9  k1_4 = -8e9  k2_4 = 0
.param f0_5 = 4.4e9  k1_5 = -8e9  k2_5 = 0
.param f0_6 = 4.7e9  k1_6 = -9e9  k2_6 = 0
.param f0_7 = 5.0e9  k1_7 = -9e9  k2_7 = 0
.param vbp0   = 0.33
.param gbuf   = 0.53
.param kbp    = -7.3e9

* loop filter, vbp path and hold preset
.param c1      = 30p
.param rz      = 4k
.param cbp     = 0.3p
.param vpreset = 0.35
.param rhold   = 860

* detector and divider
.param treset = 50p
.param tpfd   = 30p
.param tdiv   = 60p
.param tedge  = 10p
.param tslice = 1.41421p
.param twin   = 40p

* run
* Twenty points a cycle serve lock and the logic, since the divider's crossings
* are refined to a tenth of a picosecond whatever the step.
.param points = 20
.param tprint = 1n
.param tstop  = 4u

.include step.spice
.include params.spice
.include tables.spice
.include blocks.spice

* -----------------------------------------------------------------------------
* Cold start
* -----------------------------------------------------------------------------
* The loop capacitor starts empty. The logic holds the loop until the preset
* has settled, so vctrl and vbp come up through the hold switch.
.ic v(vctrl)=0 v(vbp)={vbp0 - gbuf*vc0}
.ic v(x)=1 v(y)=0

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* ref.spice holds the reference as a piecewise-linear source refin, one edge
* pair a cycle, so that gaps, offsets and seeded jitter can be written in.
.include ref.spice
Aslice  [refin]  [refd]  ref_slicer
.model ref_slicer  adc_bridge  (in_low=0.5 in_high=0.5 rise_delay={tslice} fall_delay={tslice})

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* One input and one output vector, most significant bit first, as the
* wrapper in logic.vvp declares them.
Alogic  [refd fbd wind]  [band2 band1 band0 sel1 sel0 hold go locked failed badorder lol]  logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=1p

Abands  [band0 band1 band2 hold]  [b0 b1 b2 holda]  logic_dac
.model logic_dac dac_bridge (out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------
Xdetector  refd fbd hold up dn win  detector  treset={treset} tpfd={tpfd} tedge={tedge} twin={twin}
Aslicew    [win]  [wind]  win_slicer
.model win_slicer  adc_bridge  (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Xpumps     up dn vctrl vbp        pumps
Xvbp       vctrl vbp              vbp          c1={c1} rz={rz} cbp={cbp} vbp0={vbp0} gbuf={gbuf} vc0={vc0}
Xhold      vctrl holda            hold_preset  vpreset={vpreset} rhold={rhold}
Nosc       vctrl vbp b0 b1 b2 x y vco
Xdivider   x sel0 sel1 fbd fb     ratio_divider  tdiv={tdiv} tslice={tslice} tedge={tedge}

.model vco bands vc0={vc0} vbp0={vbp0} gbuf={gbuf} kbp={kbp} hstep={tmax} points={points}
+ f0_0={f0_0} k1_0={k1_0} k2_0={k2_0} f0_1={f0_1} k1_1={k1_1} k2_1={k2_1}
+ f0_2={f0_2} k1_2={k1_2} k2_2={k2_2} f0_3={f0_3} k1_3={k1_3} k2_3={k2_3}
+ f0_4={f0_4} k1_4={k1_4} k2_4={k2_4} f0_5={f0_5} k1_5={k1_5} k2_5={k2_5}
+ f0_6={f0_6} k1_6={k1_6} k2_6={k2_6} f0_7={f0_7} k1_7={k1_7} k2_7={k2_7}

* disturbances of a logic case
.include stimulus.spice

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.tran {tprint} {tstop} 0 {tmax} uic

.control
set num_threads=1
pre_osdi bands.osdi
run
rusage time
linearize v(vctrl) v(vbp) v(holda)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata coldstart.txt v(vctrl) v(vbp) v(holda)
echo PHORX_RUN_COMPLETE
.endc
.end
