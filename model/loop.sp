phorxclock loop model, fitted blocks from a reference phase step
* =============================================================================
* loop.sp  Loop model deck around a reference phase step
* =============================================================================

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------
* Every value below is a default. The later of two .param lines wins, so the
* fit in params.spice replaces it, and the derived values further down are
* worked out from the fitted ones.

* oscillator
.param f0     = 4.0e9
.param vc0    = 0.35
.param kc1    = -8.0e9
.param kc2    = 0
.param vbp0   = 0.33
.param gbuf   = 0.53
.param kbp    = -7.3e9

* loop filter and vbp path
.param c1     = 30p
.param rz     = 4k
.param cbp    = 0.3p

* detector and divider
.param ratio  = 16
.param treset = 50p
.param tpfd   = 30p
.param tdiv   = 60p
.param tedge  = 10p
.param tslice = 1.41421p

* reference and step
.param fref   = 250e6
.param tref0  = 1n
.param tramp  = 0.1p
.param step   = 40p
.param tstep  = 100n

* run
.param vstart = {vc0}
.param tprint = 5p
.param tstop  = 1.1u

.include step.spice
.include params.spice
.include tables.spice

* block files, included by their absolute paths
.include blocks.spice

* -----------------------------------------------------------------------------
* Start in lock
* -----------------------------------------------------------------------------
* vbp starts at its replica level, so the oscillator starts at fstart. The
* first ref edge is at tref0, and x must rise through zero tdiv earlier
* for fb to meet it. phase0 puts that crossing at tcross, and icount makes it
* the kfirst-th rising edge that the counter sees. The slicer reports an x
* that starts above zero as one more rising edge at time zero, which kstart
* counts. kfirst must not exceed ratio/2, so that the counter's output starts
* low, which holds for tref0 up to 1.5 ns from 3.5 to 4.5 GHz.
.param turn     = 6.283185307179586
.param vbpstart = {vbp0 + gbuf*(vstart - vc0)}
.param fstart   = {f0 + kc1*(vstart - vc0) + kc2*(vstart - vc0)**2}
.param tcross   = {tref0 - tdiv}
.param cycles   = {fstart*tcross}
.param phase0   = {turn*(0.75 - cycles + floor(cycles))}
.param kstart   = {cos(phase0) > 0 ? 1 : 0}
.param kfirst   = {ceil(cycles) + kstart}
.param icount   = {ratio - kfirst + 1 - ratio*floor((ratio - kfirst + 1)/ratio)}
.param early    = {(tstep - tref0)*fref}
.param late     = {(tstep - tref0 - step)*fref}
.param quiet    = {(early - floor(early) > 0.5)*(late - floor(late) > 0.5)}

.ic v(vctrl)={vstart} v(vbp)={vbpstart}
.ic v(x)={cos(phase0)} v(y)={sin(phase0)}

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* Two pulse trains, tref0 and tref0 + step, each cross 0.5 V at their edge
* time. Their corners are breakpoints, so the slicer sees each edge within
* tramp of its time. tstep must fall where both trains are low.
* The slicers' delay is kept off the 1 ps grid. An event that lands a rounding
* error past an analog time point makes ngspice take steps near 1e-21 s.
Vearly  early  0  pulse(0 1 {tref0 - tramp/2} {tramp} {tramp} {0.5/fref - tramp} {1/fref})
Vlate   late   0  pulse(0 1 {tref0 - tramp/2 + step + (step < 0 ? 1/fref : 0)}
+                         {tramp} {tramp} {0.5/fref - tramp} {1/fref})
Bref    refin  0  V = time < {tstep} ? v(early) : v(late)

Aslice  [refin]  [refd]  ref_slicer
Acopy   [refd]   [ref]   ref_copy
.model ref_slicer  adc_bridge  (in_low=0.5 in_high=0.5 rise_delay={tslice} fall_delay={tslice})
.model ref_copy    dac_bridge  (out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------
* hold stays low, since the run starts in lock
Anohold    nohold                 hold_low
.model hold_low d_pulldown (load=0)

Xdetector  refd fbd nohold up dn win  detector  treset={treset} tpfd={tpfd} tedge={tedge}
Xpumps     up dn vctrl vbp        pumps
Xvbp       vctrl vbp              vbp       c1={c1} rz={rz} cbp={cbp} vbp0={vbp0} gbuf={gbuf} vc0={vc0}
Nosc       vctrl vbp x y          vco
Xdivider   x fbd fb               divider   ratio={ratio} icount={icount} tdiv={tdiv} tslice={tslice} tedge={tedge}

* The pair is pre-warped for the run's maximum step (see the oscillator model).
.model vco osc f0={f0} vc0={vc0} kc1={kc1} kc2={kc2} vbp0={vbp0} gbuf={gbuf} kbp={kbp} hstep={tmax}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.tran {tprint} {tstop} 0 {tmax} uic

.csparam kfirst = {kfirst}
.csparam khigh  = {floor(ratio/2)}
.csparam quiet  = {quiet}

.control
set num_threads=1

* start checks
if kfirst > khigh
  echo Error: the first fb edge falls in the high half of the count, so tref0 must be earlier
  quit 1
end
if quiet = 0
  echo Error: tstep falls while a reference train is high
  quit 1
end

pre_osdi osc.osdi
run
rusage time

* The record is resampled on tprint to keep it small. Twelve digits keep the
* time column to a femtosecond at a microsecond.
linearize v(x) v(y) v(vctrl) v(vbp) v(ref) v(fb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model.txt v(x) v(y) v(vctrl) v(vbp) v(ref) v(fb)
echo PHORX_RUN_COMPLETE
.endc
.end
