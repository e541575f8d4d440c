.. ============================================================================
.. failures.rst  Design failures met, with cause and fix
.. ============================================================================

=======================
phorxclock failure notes
=======================

1. Oscillator and bias
======================

The following table lists the failures met while the delay cell and the bias
block were designed, in the order they were met. The runs were hand runs of
one ring of four cells with the real bias block and 128-fin gate stand-ins for
the converters (bench ``ring_tune.sp``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First ring ran at 10.9 GHz at 216 uA a cell.
     - Node capacitance was about 12 fF, not the planned 30 fF. The 128-fin
       stand-in is only 7.9 fF.
     - Node capacitance added to every cell output.
   * - With a designed 25 fF node capacitor, the fast-to-slow frequency ratio
       was about 2 and ss could not reach 4.5 GHz.
     - A designed capacitor moves with the passive spread on top of the
       device corners.
     - NMOS gate capacitors, which track the devices; ratio 1.2 to 1.4.
   * - A fixed load share run as a current source gave even tuning across
       bands, but pump 2 moved the frequency the other way.
     - The proportional and integral paths then had opposite signs, a
       right-half-plane zero.
     - A vbp-controlled share of about half the load, so both paths agree.
   * - Band 7 lost its tuning and turned non-monotonic.
     - The band units, on fixed bias, dilute the tuned share.
     - Larger tuned share, and vbp swings half as far as vctrl through a
       two-pair replica amplifier.
   * - The amplifier pairs saturated near the top of the window.
     - Weak inversion.
     - Source degeneration.
   * - An eighth-size vbp buffer replica squeezed band 7 to 18 % of tuning at
       ff and went flat at the top of the window.
     - It had no band units and its fixed share could not be scaled.
     - vbp is taken from the replica output through the zero resistor Rz,
       which tracks every band exactly.
   * - Hold preset 33 mV off, with 30 nA of leakage into vctrl at 125 C
       (about 6 ps of static phase error).
     - Unbalanced switch on-resistance and off-current.
     - Long switches sized so that their off-currents cancel, unequal
       resistors to balance on-resistance.
   * - vbp noise 26 nV/sqrt(Hz).
     - Amplifier PMOS mirror and the degenerated pairs.
     - 60 uA a pair, less degeneration, mirror in strong inversion; 11.6
       nV/sqrt(Hz) at 10 MHz.
   * - Band 0 to 1 step of 10.1 % at ff.
     - Base load too small against the first unit.
     - Base load raised (32/32/7 fins, tail 80), capacitors retuned; 9.0 %.
   * - Bias bench at ff aborted with "timestep too small" from a 0 V start.
     - Instant supply step.
     - Supplies ramped over 2 ns in that bench.

2. Converter
============

The following table lists the failures met on the CML-to-CMOS converter, from
hand runs of bench ``c2c_char.sp``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - PMOS input pair with an NMOS mirror: 0.64 ps rising and 1.9 ps falling
       delay spread.
     - At the crossing the tail node sits near vdd, so the pair has about
       0.17 V of drive.
     - NMOS input pair.
   * - NMOS pair straight into an inverter: 45 ps falling delay.
     - The pair's output cannot fall below its tail node, about 0.44 V.
     - PMOS second stage that shifts the swing down to vss.
   * - Mirror-loaded second stage: 0.36 ps delay spread.
     - Mirror mismatch.
     - Resistor loads with a small cross-coupled pair, 0.30 ps.
   * - Tail resistor on the second stage doubled the spread to 0.56 to 0.81 ps.
     - Lower current density in the second stage.
     - Tail resistor dropped; power kept at 217 uW a converter at tt.

3. Charge pumps
===============

The following table lists the failures met on the pumps, from hand runs of
bench ``cp_pump.sp``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - UP/DN mismatch of 24 % at vctrl 0.2 V.
     - Plain l=40n sources lose current at low drain voltage.
     - Self-cascode sources, 2 to 5 %.
   * - Net charge of +0.13 fC at 0.2 V after each pulse.
     - A switch between the two source devices let the top device discharge
       its internal node into the output.
     - Steering at the drain into a dummy node held at vctrl by a follower.
   * - Pump 1 pulse current 10 % off.
     - Pump 2's internal nodes kicked the bias line by 13 mV.
     - Pump 2 steered into the same dummy, 100 fF bypass on both bias lines.
   * - Dummy node up to 50 mV away from vctrl at the window edges.
     - Follower input devices in triode.
     - Stronger mirror diodes.
   * - Sharing one bottom source between two tops: 3 to 9 % mismatch.
     - The split then depends on the short top devices.
     - Reverted to separate sources.

4. Behavioural loop and benches
===============================

The following table lists the failures met on the behavioural loop and on the
bench decks. The loop figures come from hand runs of bench loop on the
schematic, or with the behavioural stand-ins where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Behavioural loop run stopped at 72.5 ns with no message.
     - XSPICE delays on the 1 ps grid of the analog step made an event land a
       rounding error past a time point, and ngspice stepped at 1e-21 s.
     - Digital delays set off the grid (1.41421 ps).
   * - Behavioural loop settled with a slow extra tail.
     - Trapezoidal integration at 1 ps runs the quadrature pair 53 ppm slow.
     - vctrl and vbp start 26 uV below the preset.
   * - Operating point of the oscillator core failed with singular-matrix
       warnings on the matching dummies.
     - A MOS capacitor with drain, source and bulk tied leaves the internal
       nodes of BSIM-CMG without a conductance.
     - Each dummy is an inverter with an open output.
   * - Operating points of the core and of the whole loop failed at random
       after gmin and source stepping, whenever a block changed.
     - The TSPC divider, the counter, the PFD's reset loop and the order
       samplers have dynamic nodes with no unique DC solution.
     - Every bench starts from zero with the supplies ramped over 200 ps
       (``uic``). The window-centre divider of the bias (100 ns) and vctrl
       start at their settled values.
   * - Tune bench failed with "timestep too small" at vctrl for steps above
       3 ps.
     - vctrl, driven through 10 kOhm, has only its wire load, and kicks from
       the replica amplifier's gate set the step.
     - Maximum step of 2 ps in the tune bench, 3 ps in the loop bench, where
       vctrl carries C1.
   * - The first transistor loop at tt did not lock in 40 cycles: the offset
       grew from 31 to 164 ps and came back at 2 ps a cycle.
     - The oscillator started 14 MHz slow. The hold switch pulls vctrl toward
       its preset until hold ends, and the strongly overdamped loop removes a
       frequency error only through its slow integral path.
     - The loop bench measures fb's frequency and vctrl's drift in a timing
       run with hold high, and corrects the start vctrl once.
   * - With C1 of 8 pF the tt and ss loops did not settle in 40 cycles; the
       offset reached 204 ps at tt.
     - The hold switch pulled vctrl toward its preset with a 16 ns time
       constant before the loop closed, and the start correction, which
       assumes a slow drift, left a 24 MHz error. The proportional
       correction was also about a third of the first-order estimate.
     - C1 back at 30 pF. Open: the static phase error row (section 5 of the
       design notes).
   * - The loop bench at ff stops with "timestep too small" during start-up,
       at different nodes and times (0.5 to 12 ns) in every variant tried.
     - The 3 ps maximum step. At ff and -40 C the kit's node time constants
       are 0.1 to 0.3 ps and the node charges lie far below ngspice's charge
       tolerance, so the step is never shortened, trapezoidal integration
       rings past the rails and the run stops at whichever node comes first.
       The bench's three-inverter reference buffer alone stops at 0.52 ns
       at 3 ps and runs to its end at 1 ps (hand runs).
     - Every oscillator-side bench and every hand-run block bench runs at a
       1 ps maximum step, and the bench buffers carry their wire loads. The
       loop bench keeps 3 ps until it is rebuilt on the two-run method, so
       lock_all at ff stays on the pending list.
   * - First-loop step 3 (PFD, pumps, divider and counter on transistors,
       the rest behavioural) did not lock: first offset 943 ps.
     - With the transistor divider behind the behavioural converters, the
       first settled fb edge of the timing run was not the one of the loop
       run, so the reference was placed one divider cycle away.
     - Not mended. The step stays on the pending list (first_loop_steps).
   * - Behavioural stand-ins in the core did not reach 4 GHz inside the
       window.
     - The behavioural vbp node had 1 pF behind 4 kOhm, a 4 ns time constant
       against the 3 ns start of the tune bench.
     - The stand-in takes the measured figures: 50 fF, gain 0.5 about the
       window centre, -14 GHz/V.
   * - Behavioural loop steps stopped with "timestep too small" at a 3 ps
       maximum step.
     - XSPICE events of the stand-ins.
     - 1 ps maximum step whenever a block is behavioural.
   * - Ring stuck after release, every output pair equal.
     - Pulling one node low dropped the next cell's common mode.
     - Both nodes of the held cell are forced.
   * - Hold too weak after the cell was resized, ring balanced at ss.
     - 64-fin pair with 400 uA tails against 4- and 8-fin hold devices.
     - 16-fin PMOS and 12-fin NMOS hold devices.
   * - Ring 2 released only 74 degrees after ring 1.
     - Release clocked from ring 0's first edge.
     - An arm flip-flop, so release comes about one ring-0 cycle after start.
   * - Order samplers broke with inverter-pair stand-in converters.
     - Their 0.43 V threshold moved edges by 10 to 20 ps.
     - The project's converter on all 24 outputs in the ring benches.

5. PFD, divider and counter
===========================

The following table lists the failures met on the PFD, the divider and the
counter, from hand runs of benches ``pfd_offset.sp``, ``pfd_window.sp``,
``div_chain.sp`` and ``div_start.sp``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - win was 0 at every offset.
     - idle was pulled down by two weak devices in parallel, twice as fast at
       zero offset.
     - Both switches share one sink device.
   * - Window threshold from 20 ps (ff) to 70 ps (ss).
     - A designed capacitor's spread added to the device spread, and a
       difference of two delays amplified it.
     - Delay from device gate load, window flip-flop clocked from the first
       reset-delay stage; 37.5 to 47.5 ps over corners and crossings.
   * - Reset delay 57 ps at tt.
     - 40 nm delay stages.
     - Minimum-length stages, 50 ps.
   * - upb/dnb skew of about 7 ps.
     - 4-fin pass pair faster than the inverter.
     - 2-fin pass pair, 4.4 ps or less.
   * - A plain 4-stage Johnson feedback for divide by 8 has a second
       8-state cycle.
     - Found by enumerating the 32 start states before building.
     - Other feedback: every state enters its cycle within 6 clocks.

6. Oscillator rows at 1 ps
==========================

The following table lists the failures met while the oscillator's remaining
rows were built. Figures come from hand runs on the schematic of the osc and
spacing benches, or of the new state runs, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Release enables en1 and en2 rose to 0.836 V at tt and 0.890 V at ff,
       136 to 155 mV above the supply.
     - Each enable floats high while its clock is high, and the gate overlap
       of the 16-fin hold pull-ups couples the ring swing into it.
     - A keeper of a minimum sense inverter and a 4-fin PMOS, cut by go. The
       peak is now 0.723 V at tt and 0.765 V at ff. 2 fins gave 0.773 V and 8
       fins 0.754 V at ff.
   * - At ss, states with a ring at +240 degrees decoded wrongly (codes 3, 15,
       12 and 15 for 2, 14, 8 and 11).
     - The 90-degree samplers were clocked by ph18 falling while their data
       fell from ph16 rising. The converters fall about 7 ps sooner than they
       rise, and the tap inverters add 3.5 ps, so setup fell to 11.4 ps.
     - Those samplers clock on ph6 rising through c270 and an added
       inverter. Setup is about 28 ps and hold 17 ps at ss, and all eight
       states decode at tt, ss and ff.
   * - A bench-side release block started at a random time released both
       rings at once.
     - A go edge just before c270 rises leaves the dynamic arm master half
       charged (0.31 V), and both enables creep up until the keepers latch.
     - The state runs start that block from the core's own enables. In the
       core ring 0 is held when go rises, so this needs go pulsed low for
       under a ring-0 cycle. The start-up sequencer must keep go low for
       several ring cycles on a restart.
   * - The drift sweep read the corner's own temperature at every point.
     - ngspice keeps the header's ``.temp`` over a later ``.options temp``.
     - A ``.temp`` line in an include after the header. A probe device's
       current is printed at every temperature, and the bench fails if two
       points read the same.
   * - Band 0 gave no frequency in fixed 0.25 ns windows.
     - At 2.3 GHz such a window holds no whole period.
     - The last two periods of each of the 24 outputs are read and
       averaged.
   * - Frequencies after a vctrl step still moved 0.23 % in 1.5 ns segments,
       and 0.5 % at the window's top edge.
     - vbp follows the replica with a 0.3 to 0.4 ns time constant and a long
       tail, worst in band 0.
     - Each gain run is released at the preset and steps in order of size,
       with 2 ns after each vctrl step, and every segment is checked for
       settling against its own tolerance.
   * - The spacing bench ran 1 % away from 4.0 GHz (3.968 GHz predicted
       against 3.922 GHz measured at 0.35 V, tt).
     - A straight line through two tune points misses the curvature of the
       tuning curve.
     - Three runs in the chosen band at the window middle and 50 mV either
       side are fitted with a parabola. The frequency of the short runs agrees
       with a 12 ns run to 0.02 %.
   * - Phase spacing with fixed-seed mismatch reads 3.46 ps at tt, 4.83 ps at
       ss and 3.83 ps at ff, against 2.0 ps and a prediction of 2.2 to 2.5 ps.
     - With mismatch split by block at tt, the ring cells alone give 1.09 ps
       of spacing rms and the converters alone 0.53 ps. The cells' share
       splits into ring-to-ring error and an offset between the two outputs
       of a cell, each about twice the budget's 0.35 ps. At ss the
       ring-to-ring term grows to 0.90 ps with the lower coupling.
     - Open, listed as pending. A cell with pair, loads and tails at twice
       the length and fins gave 1.93 ps at tt but 2.77 ps at ss and 3.22 ps
       at ff, and was not applied. Shorter gate capacitors with a larger cell
       lost 4 GHz from every band.

7. Loop model
=============

The following table lists the failures met while the loop model was built.
Figures come from scratch runs of the model deck at its tt defaults with flat
22.7 uA pump tables, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The quadrature pair ran slow by 0.0054 % at a 1 ps step and 0.027 %
       at 2 ps.
     - Trapezoidal integration of a rotation lags by (w h)^2 / 12 a step.
     - The rotation rate is pre-warped to (2 / h) tan(pi f h) for the run's
       maximum step h.
   * - XSPICE rejected gate delays under 1 ps.
     - The code models hold a 1 ps floor on every delay.
     - The flip-flops take 1 ps and the other delays are cut by as much, so
       the detector's delay and reset pulse keep their fitted totals.
   * - fb came one oscillator cycle early at the start (0.756 ns against
       1.006 ns).
     - Under uic, an x that starts above zero counts as a rising edge at time
       zero in d_fdiv.
     - The deck adds one to the start count in that case.
   * - The reference-to-fb offsets of a locked run spread 1.30 ps.
     - The slicer sees a zero crossing only at the next time point.
     - The step bound halves toward each rising zero of x, down to 0.1 ps,
       and the spread fell to 0.105 ps over 105 cycles.
   * - A 1.1 us run wrote 157 MB of waveform.
     - wrdata keeps every time point of the fine steps.
     - The record is resampled on a 5 ps grid before it is written (30 MB).

8. Pumps and loop sizing
========================

The following table lists the failures met while the pumps were resized and
the loop was sized on the model. Figures come from hand runs on the
schematic of the benches named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With one plain inverter on each pump input, pump 1 took +0.16 fC a
       cycle at zero offset (about 12 ps at tt, ``pump_offset.sp``).
     - up and dn came a gate ahead of upb and dnb, so each dummy opened
       before its output switch closed and dumped its drain charge.
     - Skewed inverters break after make at both edges, and 100 fF holds the
       dummy node; +0.03 fC remains.
   * - Seed 5 gave -11.0 ps of static phase error at tt.
     - The 1-fin devices of the dummy follower held the dummy node off
       vctrl.
     - Follower devices stacked four deep at four times the fins; the worst
       of 8 seeds fell to 4.42 ps.
   * - The pump table's DC sweeps failed at ff and -40 C.
     - The replica's gate-capacitor nodes and the stacks of switched-off
       units are held only by leakage, and the matrix went singular.
     - The bench sets rshunt to 1 GOhm and raises the iteration limits.
   * - The model gave 5.8 to 6.4 MHz at ss against 8.8 to 9.2 MHz at tt.
     - The pumps copied the tail's current density (15.7 uA at ss, 33.9 uA at
       ff at N = 16), while kbp x Rz also fell at ss.
     - A beta multiplier sets the pump reference (section 8 of the design
       notes); a copy of the whole tail with its band units gave no gain.
   * - The model's step response at ss, N = 18, ended at 1.031 of the step.
     - The pumps' UP over DN imbalance at that point (7 %) moves the static
       phase while the run settles from its start.
     - A run without the step is made beside each step run and its drift is
       taken off.
   * - At ff the start-up of the beta multiplier did not let go in the
       pump bench (hand run).
     - The start-up's 2-fin sense device did not outrun the two-deep vbn
       stack that pulls ref_st low, so the kick device never turned off
       and fed ref_ng.
     - A 4-fin sense device against a stack of four 1-fin devices (about
       1 uA) turns the kick off at every corner (``cp.sp``).

9. Transistor loop by two runs
==============================

The following table lists the failures met while the loop bench was rebuilt
on the two-run method and the step bench was added. Figures come from hand
runs on the schematic of the benches named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The transistor runs at tt started 9.5 ps off the intended phase
       (bench loop and bench step).
     - The reference buffer's delay was read between the 50 % points of
       source and output, so the source's own 10 ps to half swing was left
       out when the reference pulse was placed.
     - The delay is read from the twin pulse's start, and the bench checks
       that the twin source crosses half swing where its pulse puts it.
   * - The same runs started 2.4 MHz slow, so the loop drifted at 0.17 ps
       a cycle and the step response rose to 0.43 of the step against the
       model's 0.13.
     - The start vctrl was set from fb's mean frequency over the hold, while
       hold kept pulling vctrl toward vdd/2, which left vctrl 0.26 mV above
       the lock point when hold ended.
     - The start is set so that vctrl at the end of hold is the fitted lock
       point, between two timing runs 4 mV either side of it.
   * - At ss the worst of 8 seeds gives 21.1 ps of static phase error in the
       pump bench, and the settling run settles at 22.4 ps (seed 5).
     - The pumps deliver 0.38 fC a cycle at zero offset at ss (14.1 ps
       without mismatch), 0.08 fC of it from UP and DN unequal at the lock
       point, the rest from the switching.
     - Not mended here: halving the drivers' skew made it worse (17.2 ps).
       The stronger dummy follower of section 13 mends it.
   * - With the mended start the transistor runs still settle: 0.085 ps a
       cycle at tt, 0.130 at ss, 0.157 at ff (sign-off run of c43d7b8).
     - The settling run's settled offset lies about 4 ps off the transistor
       loop's own lock offset (tt: 5.57 ps settled, transistor run climbing
       from 7.74 to 9.29 ps), so the transistor run does not start in lock.
     - Not mended: the start offset must come from the transistor loop
       itself, or the run must be longer (rows lock_all and lock_settled
       pending).
   * - Started from the zero-charge offset of the PFD and pumps (5.39 ps at
       tt), the transistor run still climbed from 7.57 to 9.31 ps over 22
       cycles while vctrl fell 2 to 3 uV a cycle (hand run of bench loop at
       tt, revision af04a22). Set instead from the ring's frequency just
       before the release, 0.34 mV higher, the start peaked at 20.7 ps at
       tt, and the runs at ss and ff moved by 12 and 39 ps (0.22 and 0.43 ps
       a cycle; hand runs at all three corners).
     - Pump 1 delivers the pump bench's charge in the loop: at 7.6 to 9.3 ps
       it takes 0.05 to 0.08 fC a cycle off C1, as the bench's slope
       predicts. The offset climbs because the start vctrl is off the
       transistor loop's own lock vctrl; a start error of 0.34 mV gives a
       13 ps peak, so the 2 ps climb at tt is a start about 60 uV high,
       below what the fitted tuning resolves. The frequency read while hold
       still pulls vctrl points the wrong way (+2.6 MHz at tt).
     - Not mended: the start vctrl must come from the transistor loop's own
       phase slip, or the run must settle longer (rows lock_all and
       lock_settled pending). The frequency start was not kept.
   * - With the start mended for its offset, the transistor run at tt still
       slowed by about 0.15 MHz over its 22 cycles while vctrl and vbp held
       still (hand run at revision af04a22, ring frequency a reference cycle
       at a time).
     - The bias block's window-centre divider starts at vdd/2, but the 200 ps
       supply ramp pulls it 0.197 mV lower through its 50 kOhm, and its 2 pF
       bring it back in 100 ns. vmid moves the bias lines at 0.8 of vctrl's
       gain, so every core run, the fit's gain runs too, read a ring about
       1.4 MHz fast that then slowed.
     - Each core deck starts vmid at vdd/2 plus the drop that the bias block
       alone shows on the same ramp at the corner (``vmid_ramp.sp``).
   * - With vmid settled, the transistor runs started 0.35 MHz slow at tt and
       about 0.5 MHz slow at ff, and the ff run missed the slope test (0.114
       ps a cycle); at ss the run locked once pump 2's charge was taken in.
     - Two terms: pump 2's own net charge at pump 1's zero-charge offset is a
       DC current into vbp's rz (+63.5, +198.8, +33.4 uV on the lock vctrl),
       and when hold falls its switches and the PFD step vctrl by 56.6, 35.1
       and 84.5 uV, after the timing runs' last reading.
     - The pump bench holds pump 2's output at the loop's vbp and integrates
       its charge; a release kick bench gives the step; the start puts vctrl
       at the end of hold on the lock vctrl with both (design notes, section
       10). The runs of revision 0b486ed lock at every corner.
   * - With the start mended, the step bench's relative agreement at ff rose
       from 26.63 % to 30.58 % while tt and ss fell to 11.68 % and 0.97 %
       (hand runs and CI of revision 0b486ed).
     - The start's error had hidden it: at ff the transistor loop's response
       lags the model's over the first 12 edges (-0.221 of the step at edge
       8 against -0.040), though both overshoot alike (0.143 and 0.149).
     - Not mended here: the missing term, the seed's pump current, is
       found and fitted in section 13.
   * - The osc bench at ff passed its 60-minute limit in the sign-off run.
     - At nice 10 it gives way to the three loop benches for most of the run.
     - Its limit is 110 minutes, model and spacing 80. At 2 ps the osc bench
       ended within its limit in the fresh-clone CI runs of 193005e and
       baecfb2.


10. Sign-off run cost
=====================

The following table lists the failures met while the sign-off run was cut
down. The runs were hand runs of ``signoff sim`` at revision 02225d7 and the
fresh-clone CI runs of revisions 193005e and baecfb2.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At a 2 ps step the model bench's bandwidth moved 0.20 %, the loop
       bench's spur 0.19 % (1 % of its 0.26 mV ripple) and the step bench's
       agreement 0.37 and 0.89 points against 1 ps at tt.
     - Trap's error grows with the step squared. The fits carry a small
       frequency change into the model, and the vbp ripple and the step
       response are small differences of large signals.
     - Those three benches keep 1 ps, and the osc and spacing benches, whose
       figures held within 0.1 %, run at 2 ps (design notes, section 11).
       The sign-off run then takes 58.9 to 60.8 minutes, so ci_time stays
       pending.
   * - At a 1.5 ps step the model bench's bandwidth and margin moved 0.16 to
       0.36 % at one corner or more, the loop bench's spur 0.49 % at tt and
       the step bench's agreement 0.22 and 0.59 points at tt (hand runs at
       revision af04a22).
     - As at 2 ps: the step's error reaches the small differences that these
       figures are read from.
     - The three benches keep 1 ps (design notes, section 11), and ci_time
       stays pending.
   * - The first fresh-clone CI run failed three tests of ``sim/cpu.py``.
     - Their input folder was named ``spec``, which ``.gitignore`` ignores
       for the sign-off run's outputs, so the clone lacked the files.
     - The folder is now ``tests/cases/cpu/benches``. The clean runs of
       193005e and baecfb2 passed.

11. Logic and cold start
========================

The following table lists the failures met while the logic was closed around
the loop model (bench logic, hand runs at tt).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After a loss of lock the search counted band 4 as 32 where its fitted
       frequency at the preset gives 33.17 (case cycle_slip).
     - The sequencer went from LOCKED straight into the search. hold pulls
       vctrl back to the preset with a time constant of about 26 ns, and the
       first count started 16 ns after hold rose, with vctrl still 60 mV
       away.
     - A search entered with the loop closed first waits PRESET_CYCLES (96
       ns) in a new state, RECOVER, with hold high. Every count of every
       case then lies within one of its fitted value.
   * - The first watchdog, a two-flop synchroniser of the reference toggle
       and a third flop for the previous sample, raised hold 4 to 5 fb
       cycles after the last reference edge (RTL smoke bench).
     - One flop too many between the toggle and the compare.
     - The first sample is compared with the second. hold now rises 3.5 fb
       cycles after the first missing edge in the smoke bench, and 4.4
       cycles in case reference_loss.
   * - locked came back high for a few nanoseconds after the reference
       returned, before the loss pulse reached the sequencer (RTL smoke
       bench).
     - ref_lost cleared at the first fb cycle with a reference edge, two
       reference cycles before its synchronised copy could end lock.
     - The synchronised copy is set directly by ref_lost and released through
       two flops, and hold and locked both take it.
   * - A 2 pC kick into vctrl while locked (case cycle_slip) moved the
       oscillator by 15 % and never dropped lock.
     - Not a fault of the logic. With the PFD saturated, pump 2 into vbp
       moves the oscillator by up to 0.77 GHz (DR-33), so the proportional
       path took the error back inside two cycles of slip.
     - The case kicks 6 pC, 39 % of the frequency, which slips past two
       cycles, drops lock, records the loss and relocks.
   * - The first cold-start runs cost 31 CPU seconds a simulated
       microsecond at a 1 ps step, 2.5 times the loop model's own runs.
     - d_cosim steps Icarus at every analog time point, about 17 us of CPU a
       point, and the 1 ps step set about a point a picosecond.
     - The cold-start deck runs at a 10 ps maximum step with the
       oscillator's own bound at 20 points a cycle (7 CPU seconds a
       microsecond). The divider's crossings are still refined to 0.1 ps,
       and the N = 16 cold start at tt locked at 1.787001 us at 1 ps and at
       1.787003 us at 10 ps, every search count within one of the other.
   * - The cold start at ss and N = 18 raised search failed and never locked
       (bench model, hand run at ss).
     - The search flagged band 7 beyond 5 counts slow of the final 64. Band
       7 counts 58 at the preset there (4.10 GHz against 4.5), yet reaches
       4.5 GHz at vctrl 0.282 V, inside the pumps' window, as DR-34 foresaw.
     - The edge bands are flagged only beyond 8 counts (12.5 %), and the
       edge cases of bench logic follow the setting of the logic.
   * - With the reach at 8 counts, case unreachable locked at 5.6 GHz (a 350
       MHz reference) and never raised search failed.
     - The target was no longer outside every band: band 7 counts 55 of 64
       there, inside the new reach, and the model's band 7 reaches 5.6 GHz
       at vctrl 0.283 V, so the logic rightly locked.
     - The case sets its reference from band 7's fitted frequency, 16 counts
       slow of 64 (6.4 GHz at tt), and passes. Case edge_outside keeps the
       target just past the reach.

12. Noise budget
================

The following table lists the failures met while the noise budget was built,
from hand runs of its benches at N = 16 with the model fitted to the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Kicks from 2 ns gave phase shifts with a drift between them, and a
       fit residual several times the later one.
     - The rings were still settling from their release, so the period was
       not yet constant.
     - Crossings are taken from 3.5 ns and the first kick lands at 4.5 ns,
       after three clean periods that set the period. The residual is 31 to
       89 fs.
   * - Kick runs prepared beside each other stopped on a missing vmid
       ramp file.
     - Each run started the shared vmid ramp run of the corner at once.
     - The kick runs hold vbp, vbn and vbf by sources, so they take no
       vmid start and skip the ramp run.
   * - The first budget gave 3.39, 3.59 and 3.12 ps at tt, ss and ff, within
       4.0 ps but over the 3.0 ps stretch, with the bias block at 3.22, 3.31
       and 2.99 ps against its 1.2 ps line, and vbp noise of 11.6, 15.1 and
       9.4 nV/sqrt(Hz) at 10 MHz (hand runs at revision 9d7e01c, bias block
       of revision 1b205a3).
     - The replica amplifier, not the replica cell: at tt Rz gives 1.31 ps,
       the PMOS mirror 1.21 and 1.03 ps, the four degeneration resistors 0.75
       to 0.84 ps each, the window divider 0.86 ps each and the pairs 0.54 to
       0.70 ps each. Its noise moves vbp and vbn so that both pull the
       frequency the same way: 1.96 ps through vbp alone, 1.58 ps through
       vbn alone, 3.22 ps together.
     - Amplifier at twice the current (tails 48 fins, pairs 64, mirror 12,
       degeneration 0.625 and 0.95 kOhm) and the divider at 50 kOhm with
       4 pF. Every level stays within 7 uV and the divider keeps its 100 ns.
       The bias block gives 2.51, 2.58 and 2.34 ps and the budget 2.73,
       2.93 and 2.51 ps (hand runs of bench model at revision 8b7c927); vbp
       noise is 10.0, 12.9 and 8.2 nV/sqrt(Hz).
   * - vbp noise stays over 10 nV/sqrt(Hz) at ss after the fix.
     - Rz alone gives 10.1 nV/sqrt(Hz) at ss (4.6 kOhm at 125 C).
     - Not changed. A smaller Rz needs more pump 2 current (DR-19), which
       moves the static phase error and the spur. The jitter rows hold at
       every corner without it.

13. Loop at the corners
=======================

The following table lists the failures met while the loop was closed at the
corners. Pump bench figures are hand runs of the pump bench deck on the
schematic, at the loop's bias of the fresh-clone CI run of revision 8d70bf8.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Static phase error 20.63 ps at ss (bench loop, seed 5, fresh-clone
       CI run of 8d70bf8), over its 20 ps limit. Second attempt after the
       drivers' skew (section 9).
     - While both pumps idle, their UP and DN difference (about 4 % of
       2 x 27 uA at ss) flows into the dummy follower, which then sits 16 mV
       above vctrl with no mismatch and 27 mV at seed 5. Each drain carries
       that offset into vctrl when its pump steers there, the source and
       the sink with the same sign.
     - The follower at 4 times its current: 5.4 and 10.8 mV, and the pump
       bench at ss from 14.20 to 10.27 ps with no mismatch and from 21.17 to
       15.79 ps at seed 5. Bench loop then gave 4.22, 14.59 and 5.86 ps at
       tt, ss and ff, locked (hand runs, design notes, section 15).
   * - The relative step agreement at ff stays at 29.65 % (bench step,
       fresh-clone CI run of 8d70bf8): the transistor loop takes back 0.139
       of the step at the first edge, the model 0.209.
     - Neither path is weaker on transistors. Charges of +1 and -1 fC into
       vbp alone move the output 8.2 and 10.0 ps on transistors at ff
       against 7.9 ps in the model, and 10 fC into C1 alone moves the
       frequency 421 against 413 kHz (hand runs of a core deck with its
       bias and C1, and of the fitted model with the same pulses, at
       revision 8d70bf8; these decks are not committed). The pumps of seed
       3 deliver 0.66 to 0.71 of the table current per ps of offset at ff,
       0.78 at tt (seed 2) and 1.05 to 1.10 at ss (seed 5), because the
       seed's draws in the pump reference move both currents of a pump
       together, and the tables carry no draws.
     - Bench step scales the model's pumps by the seed's charge per ps from
       the pump bench of the same seed (``mismatch.pump_gains``). Scaled by
       hand in the same way, the model's relative agreement was 2.47 % at
       ff, 6.70 % at tt and 7.35 % at ss against the responses of the CI
       run of 8d70bf8. Bench step then gave 4.42, 9.53 and 0.84 % at tt,
       ss and ff with the seeds of the new follower (hand runs, design
       notes, section 15).
   * - The pump current moves by up to a third between seeds (pump bench
       slope 9.2 to 32.8 uA at ff over seeds 1 to 8; pump 1 sourcing 15.8
       to 32.3 uA at tt against 26.5 uA with no draws, in hand runs of the
       pump block alone with draws on its own devices).
     - The beta multiplier's four-fin diode, Nbm_n1, in weak inversion:
       alone it moves the current by 27 % at one draw (tt), against 8 % for
       the mirror Nref and 6 % for the pmos pair. Four and eight times the
       reference's fins left that draw at -29 and -23 %, and lowered the
       nominal current by about a fifth.
     - Not mended: the reference needs a stronger ratio against its offset,
       not only more fins (``signoff/pending``, ``pump_reference_mismatch``).
       Bench model's bandwidth and margin rows judge the loop with no draws.
   * - At the crossings, benches stopped without judging their rows: osc
       at ss and -40 C and at ff with passives high, spacing at ss and
       -40 C and at ff, 0.665 V and 125 C, model at ss and -40 C (make
       crossings, revision 2f1ef21).
     - Osc and spacing stop on their own settling guards, because the
       oscillator and its bias settle more slowly there than the runs'
       windows allow, and at ss and -40 C the ring gave only 2 edges in its
       first 2.6 ns at band 0. The model bench's pump-table run finds no
       operating point at ss and -40 C, with the earlier follower too; a
       first try had stopped at its 30-minute limit on loaded cores.
     - Not mended: each stands in ``signoff/pending`` under a key that
       names its case. Longer windows cost CPU at every corner of CI.
   * - The first fresh-clone CI run of the crossings work failed two tests:
       the test case headers were missing from the clone.
     - The ignore rule for the ``spec`` folders that signoff writes also
       matched the test cases' ``spec`` folders, so they were never
       committed.
     - The test case files were added past the rule (revision 58ca763);
       the next fresh-clone run passed.
   * - The static phase error at ss, its margin and its doubled-load
       figure were read in band 6 at N = 16, a band in which the chip does
       not lock at ss. A reading of the bias block against the band search
       found, from a transistor run of the hold preset, the controller's
       search closed around tuning tables of the transistor core at ss, and
       runs of the PFD and both pumps at each band's lock point (decks not
       committed), that the search with the bias block's own hold preset
       lands one band lower at ss, at N = 14 and 16, and that vctrl then
       locks lower in the pumps' window, where the sink's compliance adds
       charge and the error is larger.
     - The hold preset is the ratio of the bias block's two switch paths,
       not the window divider, and at ss it settles below vdd/2. Benches
       model, loop and step pick the band nearest the target from a sweep
       at the window middle, and the loop model presets vctrl at the window
       centre with the switches' resistance left out, so the band where
       the search lands at ss was never run.
     - Not mended: the README, the datasheet and the design notes (sections
       8 and 10) say where the figure is read and that its ss margins are
       not established in the band where the search lands
       (``signoff/pending``, ``static_phase_error_search_band``).

14. Doubled wire loads
======================

The following table lists the failures met with every wire load doubled
(``signoff run --only spec -D wire_scale=2``, revision 7dace21).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - order_decode gave 6 of 8 states at ss (8 at normal loads). States 0
       and 2, ring 2 at +120 degrees, read no code, and state 0 is the named
       order, so the sequencer would have retried the release and set order
       failed.
     - Ring 2's data d2 falls 36 ps before c0 rises at ss (the converters
       fall sooner than they rise, which takes the setup from 60 degrees
       to 36 ps). The master of the sampler pulls m3 up through two one-fin
       pmos devices and reached only half the supply by the clock edge, so
       order3 sat near 0.17 V (a copy of the state 0 run, 5 ns long,
       showed it held there).
     - The master's pull-up stack of all four samplers has two fins
       (revision 2aaee4a). The same copy of the state 0 run then read
       0001 from 1.8 ns on, with m3 at 0.64 V.
   * - With every wire load doubled, at the crossing of ss devices,
       0.665 V, 125 C and passives 15 % low, order_decode read 7 of 8
       states: state 1, expected code 13, read no code (make crossings
       WIRE_SCALE=2, revision eb9dfb5). At normal loads all 8 decode there.
     - Not found yet: no run of the sampler nodes was made at this point.
       The earlier loss of states 0 and 2 at ss with doubled loads (above)
       came from the samplers' setup.
     - Not mended: listed in ``signoff/pending``
       (``crossing_doubled_ss_passives_low_osc``). The named order reads
       0001 there, and the sequencer retries a state that reads no code as
       a wrong order.
   * - At ff devices with passives 15 % high and doubled loads, bench model
       stopped in its cold start at N = 18: ngspice stepped back in time
       (5.002 to 5.001 ns), and the Icarus shim of d_cosim refused it
       (same run).
     - A rejected time step inside a co-simulated run; the logic cannot go
       back in time, so the bench stops rather than read on.
     - Not mended: listed in ``signoff/pending``
       (``crossing_doubled_ff_passives_high_model``). At normal loads the
       same run ends, and every model row is met there.

15. Logic through the OpenROAD flow
===================================

The following table lists the failures of the first runs of the stock
OpenROAD flow on the logic (flow configuration of revision 1e56e97, run by
hand in a scratch work folder).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The clock-tree step stopped with RSZ-0060 (maximum buffer count)
       after inserting 275 hold buffers, with hold still 8.5 ps short at
       ``u_lock.ref_toggle``.
     - One 50 ps clock uncertainty served setup and hold alike. Together
       with the 20 ps hold margin it asked every short path, such as the
       toggle flop's own inverter, for 70 ps of delay, which buffers at the
       fast corner could not add.
     - Setup keeps 50 ps of uncertainty and hold takes 10 ps, a bound on
       the tree's spread between two flops of one clock. The tree step then
       needed 15 hold buffers, and the routed run ended with 21.7 ps of hold
       slack at the fast corner.
   * - The fb clock was constrained at 2500 ps (400 MHz) in every run up to
       the release run of revision ee1a173, under the fastest fb: the
       highest band's top at ff over 14 is 509 MHz (7.13 GHz, osc bench),
       and band 7's preset at ff over 14 is 411 MHz.
     - The bound came from a 4.9 GHz top of range, near the ss figure
       (5.05 GHz), and not from the fastest corner.
     - fb at 1900 ps (526 MHz), revision 9c26156. The fb logic closes at
       1.67 GHz at the slow corner and sets the worst setup slack, which
       moved from 1.896 to 1.300 ns; hold moved from 0.0217 to 0.0192 ns.
   * - A trial with 90 % core utilisation (placement density 0.97), tried
       as a layout slip for the planted faults, stopped in global placement.
     - The core had no room for the cells at that density.
     - Not used as a fault, since a flow that stops is no catch; the
       planted layout slip is a swapped derate (design notes, section 17).
