.. ============================================================================
.. datasheet.rst  phorxclock 24-phase receive-clock PLL datasheet
.. ============================================================================

phorxclock datasheet
====================

1. Description
==============

phorxclock is an integer-N charge-pump PLL on ASAP7 low-threshold FinFETs
at 0.7 V. It multiplies a 250 MHz reference by 14, 16 or 18 to 3.5, 4.0 or
4.5 GHz and gives 24 CMOS clock phases at 15-degree steps for the phase
pickers of a quad-lane receiver. The oscillator is a capacitively coupled
triple-ring oscillator (TRO): three rings of four differential cells whose
common-source nodes are tied by coupling capacitors, so the rings lock 60
degrees apart. A 3-bit band current DAC sets the coarse frequency and the
loop tunes within the band. The loop is self-biased with two charge pumps.
Pump 1 charges the 30 pF loop capacitor C1 on vctrl, which sets the replica
bias of the cells, and pump 2 injects into vbp, the load bias, whose source
resistance is the loop's zero resistor. The pump current follows the divide
ratio, so the loop bandwidth stays within 8 to 14 MHz at every ratio.

A synthesisable controller (``pll_ctrl``), clocked by the reference,
releases the rings in their named order, searches the band by frequency
count, closes the loop and flags lock, loss of lock and loss of reference.
This is a pre-layout design on predictive models. Nothing analog is drawn on
this kit, so every local wire load is doubled in place of extraction
(section 6).

The block diagram below shows the signal path.

::

                 up,dn   +--------+  vctrl   +----------+ vbp,vbf,vbn +------------------+ 12 x diff +-----------+
  ref 250 MHz -->+-----+>| pump 1 |----+---->| replica  |------------>| TRO: 3 rings x 4 |---------->| 24 x CML  |--> ph[0..23]
                 | PFD |  +--------+   === C1 | bias amp |<-- vbp -----| cells, Cc on cs  |           | to CMOS   |   10 fF each
           fb -->+-----+>| pump 2 |----------+--> vbp    |             | nodes, band DAC  |           +-----+-----+
           ^              +--------+          +----------+             +--------^---------+                 | ph[0], order taps
           |      +---------------+   +--------+                                 | band, ring release      |
           +------| 7/8/9 counter |<--| TSPC/2 |<--------------------------------+-------------------------+
                  +---------------+   +--------+

2. Ports
========

The analog top (subcircuit ``pll``) has the following ports. Digital ports
swing from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference clock, CMOS levels
   * - ph0 to ph23
     - out
     - 24 CMOS phases in their named order, ph[j] 15 degrees after
       ph[j-1] (10.4 ps at 4.0 GHz), each into 10 fF
   * - fb
     - out
     - divided clock at the reference frequency, to the controller
   * - win
     - out
     - high while the PFD's UP and DN pulses differ by less than the lock
       window (37.5 to 47.5 ps over the corners, hand runs of the PFD
       window bench, schematic, design notes, section 6)
   * - band0 to band2
     - in
     - band of the current DAC, band 0 slowest
   * - sel0, sel1
     - in
     - divide ratio, sel1 sel0 = 00 for N = 14, 01 for 16, 11 for 18; the pump current
       follows the same bits
   * - hold
     - in
     - high holds vctrl at its preset and the PFD in reset
   * - go
     - in
     - low holds the rings, a rising edge releases them in their named order
   * - order0 to order3
     - out
     - ring order code from the order samplers, 0001 for the named order
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

The controller (``pll_ctrl``) has the following ports. It runs from the
reference and resets asynchronously.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - the 250 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low
   * - fb, win, order[3:0]
     - in
     - from the analog top
   * - band[2:0], sel[1:0], hold, go
     - out
     - to the analog top
   * - reg_wr, reg_addr[1:0], reg_wdata[7:0]
     - in
     - register write, taken at the reference's rising edge
   * - reg_rdata[7:0]
     - out
     - register read data, combinational from reg_addr
   * - locked, lol, search_failed, order_failed
     - out
     - lock, sticky loss of lock, and the two failure flags

3. Operating conditions
=======================

The design is judged over the following conditions. The three sign-off
corners combine the extremes so that ss is slow and hot and ff is fast and
cold.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Value
     - Note
   * - supply
     - 0.7 V +-5 %
     - tt 0.700 V, ss 0.665 V, ff 0.735 V
   * - temperature
     - -40 to 125 C
     - tt 25 C, ss 125 C, ff -40 C
   * - resistors and capacitors
     - +-15 %
     - +15 % at ss, -15 % at ff
   * - reference
     - 250 MHz
     - CMOS edges through the bench's source impedance
   * - divide ratio N
     - 14, 16, 18
     - 3.5, 4.0 and 4.5 GHz
   * - phase load
     - 10 fF a phase
     - stands for the distribution to four lanes
   * - wire load
     - 0.15 fF a local net
     - 0.30 fF in the doubled-load study (section 6)
   * - mismatch
     - 15 mV / sqrt(nfin)
     - threshold offset, fixed seeds

Crossings of these ranges (ss devices cold, ff devices hot at low supply,
passives against transistors) were run outside sign-off. The summary
"Crossings of the operating ranges" gives their results, and the cases that
stop or miss stand in the pending list.

4. Start-up and modes
=====================

4.1 Cold start
--------------

After reset the controller holds the loop (hold high) for 40 reference
cycles while the bias settles and the hold preset charges C1. It then
raises go, and after 8 cycles reads the order code. The code 0001 goes on to
the band search; another code holds the rings for 4 cycles and releases them
again, up to 4 retries, after which order failed is set. The band search is
binary over the three bits, each trial band counted over 32 reference
cycles, and the final count keeps the nearer of the result and the band
above it over 64 cycles. The loop then closes, and lock is flagged after
four 32-cycle windows that each count within one of 32 and 32 cycles of win.
From reset to the lock flag takes 1.79 us at N = 16 (bench model, cold start
of the loop model with the RTL, every corner, section 5).

4.2 Ratios and band override
----------------------------

A write to CTRL that changes the ratio, the override enable or the override
band restarts the loop at the band search. With the override enabled the
search is skipped and the override band is used. A write of 1 to CTRL[7]
restarts from the bias state.

4.3 Hold, loss of lock and loss of reference
--------------------------------------------

Once locked, each cycle's count less one is accumulated, and two cycles of
slip end lock, set the sticky loss-of-lock bit and return the loop to the
band search. A watchdog in the fb domain raises the reference-lost flag after
3 fb cycles with no reference edge. hold and locked follow that flag at once,
with no reference clock, so vctrl is held at its preset and the outputs keep
running in the band in use. If no band locks within 512 cycles of a try and
its neighbour, the search-failed flag is set and lock is never claimed until
a restart or a register change.

4.4 Registers
-------------

The register map follows. Every register is 8 bits wide.

.. list-table::
   :header-rows: 1
   :widths: 8 12 16 64

   * - Address
     - Register
     - Access
     - Bits
   * - 0
     - CTRL
     - read, write
     - [1:0] ratio (0 for N = 14, 1 for 16, 2 for 18, 3 reserved and run at
       16; reset 1), [2] band override enable (reset 0), [5:3] override band
       (reset 3), [7] restart (write 1, reads 0)
   * - 1
     - STATUS
     - read, write 1 to clear [1] and [7]
     - [0] locked, [1] loss of lock (sticky), [2] search failed, [3] order
       failed, [6:4] band in use, [7] reference lost (sticky)
   * - 2
     - INFO
     - read
     - [2:0] order retries used, [3] hold, [7:4] sequencer state
   * - 3
     - COUNT
     - read
     - the search's last fb count

5. Performance
==============

Every row of the specification is listed below with its limit, its figure at
each corner, its worst margin and what made it. "Schematic" means the
hand-written transistor netlists, "model" the loop model fitted at each
corner to transistor runs of the blocks. Random jitter and phase noise are
estimates from simulated sensitivities and device noise, because ngspice's
devices are silent in transient. The doubled columns give the same rows with
every wire load doubled (section 6). The flow rows were measured after the
two runs that made this table, so the table gives them as not measured; the
table after it gives their figures.

.. begin rows generated by python3 -m sim.wireloads summary

Figures at normal loads are from the sign-off run of revision 2aaee4a at
normal loads (signoff run --only spec); with every wire load doubled, from
the sign-off run of revision 2aaee4a with every wire load doubled (make
doubled). The margin is the worst over the corners, in the row's unit,
negative where the row misses.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Made by
     - tt
     - ss
     - ff
     - Margin (corner)
     - tt doubled
     - ss doubled
     - ff doubled
     - Margin doubled (corner)
     - Status
   * - range_low
     - at most 3.5
     - GHz
     - schematic
     - 2.312
     - 2.118
     - 2.811
     - 0.6895 (ff)
     - 2.307
     - 2.111
     - 2.805
     - 0.6948 (ff)
     - met at both
   * - range_high
     - at least 4.5
     - GHz
     - schematic
     - 6.008
     - 5.053
     - 7.133
     - 0.5529 (ss)
     - 5.999
     - 5.042
     - 7.127
     - 0.542 (ss)
     - met at both
   * - band_overlap
     - at least 5
     - %
     - schematic
     - 41.62
     - 44.89
     - 34.91
     - 29.91 (ff)
     - 41.73
     - 44.99
     - 35.03
     - 30.03 (ff)
     - met at both
   * - order_decode
     - at least 8
     -
     - schematic
     - 8
     - 8
     - 8
     - 0 (ff)
     - 8
     - 8
     - 8
     - 0 (ff)
     - met at both
   * - release_order
     - at least 1
     -
     - schematic
     - 1
     - 1
     - 1
     - 0 (ff)
     - 1
     - 1
     - 1
     - 0 (ff)
     - met at both
   * - drift_margin
     - at least 0
     - %
     - schematic
     - 12.16
     - 11.3
     - 7.737
     - 7.737 (ff)
     - 12.4
     - 11.51
     - 7.931
     - 7.931 (ff)
     - met at both
   * - lock_tt
     - at least 1
     -
     - schematic
     - 1
     -
     -
     - 0 (tt)
     - 1
     -
     -
     - 0 (tt)
     - met at both
   * - lock_all
     - at least 1
     -
     - schematic
     - 1
     - 1
     - 1
     - 0 (ff)
     - 1
     - 1
     - 1
     - 0 (ff)
     - met at both
   * - static_phase_error
     - at most 20
     - ps
     - schematic
     - 4.225
     - 14.59
     - 5.866
     - 5.413 (ss)
     - 5.641
     - 19.51
     - 4.458
     - 0.494 (ss)
     - met at both
   * - ref_spur
     - at most -32
     - dBc
     - schematic
     - -50.47
     - -49.2
     - -63.86
     - 17.2 (ss)
     - -48.84
     - -45.91
     - -62.18
     - 13.91 (ss)
     - met at both
   * - ref_spur_stretch
     - at most -35
     - dBc
     - schematic
     - -50.47
     - -49.2
     - -63.86
     - 14.2 (ss)
     - -48.84
     - -45.91
     - -62.18
     - 10.91 (ss)
     - met at both (stretch)
   * - power
     - at most 20
     - mW
     - schematic
     - 9.178
     -
     -
     - 10.82 (tt)
     - 9.219
     -
     -
     - 10.78 (tt)
     - met at both
   * - model_agreement
     - at most 20
     - %
     - schematic and model
     - 1.491
     - 3.522
     - 0.4241
     - 16.48 (ss)
     - 2.114
     - 0.9982
     - 1.21
     - 17.89 (tt)
     - met at both
   * - model_agreement_relative
     - at most 20
     - %
     - schematic and model
     - 4.432
     - 9.537
     - 0.8331
     - 10.46 (ss)
     - 6.265
     - 2.723
     - 2.384
     - 13.73 (tt)
     - met at both
   * - lock_settled
     - at most 0.1
     - ps
     - schematic
     - 0.03341
     - 0.008346
     - 0.07914
     - 0.02086 (ff)
     - 0.03872
     - 0.008151
     - 0.07241
     - 0.02759 (ff)
     - met at both
   * - phase_spacing
     - at most 2
     - ps
     - schematic
     - 3.454
     - 4.78
     - 3.831
     - -2.78 (ss)
     - 3.496
     - 4.875
     - 3.877
     - -2.875 (ss)
     - missed at both
   * - bandwidth_low
     - at least 8
     - MHz
     - model fitted on schematic blocks
     - 9.928
     - 9.179
     - 10.63
     - 1.179 (ss)
     - 9.941
     - 9.069
     - 10.6
     - 1.069 (ss)
     - met at both
   * - bandwidth_high
     - at most 14
     - MHz
     - model fitted on schematic blocks
     - 10.62
     - 9.538
     - 11.08
     - 2.916 (ff)
     - 10.56
     - 9.49
     - 11
     - 2.998 (ff)
     - met at both
   * - phase_margin
     - at least 55
     - deg
     - model fitted on schematic blocks
     - 71.54
     - 73.5
     - 70.47
     - 15.47 (ff)
     - 71.53
     - 73.29
     - 70.26
     - 15.26 (ff)
     - met at both
   * - lock_time
     - at most 3
     - us
     - model fitted on schematic blocks
     - 1.787
     - 1.787
     - 1.787
     - 1.213 (ff)
     - 1.787
     - 1.787
     - 1.787
     - 1.213 (ff)
     - met at both
   * - lock_time_all_ratios
     - at most 3
     - us
     - model fitted on schematic blocks
     - 1.787
     - 1.787
     - 1.787
     - 1.213 (ff)
     - 1.787
     - 1.787
     - 1.787
     - 1.213 (ff)
     - met at both
   * - jitter
     - at most 4
     - ps
     - model fitted on schematic blocks
     - 2.728
     - 2.933
     - 2.515
     - 1.067 (ss)
     - 2.741
     - 2.934
     - 2.533
     - 1.066 (ss)
     - met at both
   * - jitter_stretch
     - at most 3
     - ps
     - model fitted on schematic blocks
     - 2.728
     - 2.933
     - 2.515
     - 0.0672 (ss)
     - 2.741
     - 2.934
     - 2.533
     - 0.0663 (ss)
     - met at both (stretch)
   * - coupling_gain
     - no limit
     - dB
     - model fitted on schematic blocks
     - 10.38
     - 5.96
     - 14.1
     -
     - 10.55
     - 5.916
     - 15.68
     -
     - no limit (stretch)
   * - logic_bench
     - at most 0
     -
     - RTL with the loop model
     - 0
     -
     -
     - 0 (tt)
     - 0
     -
     -
     - 0 (tt)
     - met at both
   * - logic_cases
     - at least 8
     -
     - RTL with the loop model
     - 13
     -
     -
     - 5 (tt)
     - 13
     -
     -
     - 5 (tt)
     - met at both
   * - logic_reset
     - at most 0
     -
     - RTL with the loop model
     - 0
     -
     -
     - 0 (tt)
     - 0
     -
     -
     - 0 (tt)
     - met at both
   * - route_violations
     - at most 0
     -
     - flow
     -
     -
     -
     -
     -
     -
     -
     -
     - not measured
   * - setup_slack
     - at least 0
     - ns
     - flow
     -
     -
     -
     -
     -
     -
     -
     -
     - not measured
   * - hold_slack
     - at least 0
     - ns
     - flow
     -
     -
     -
     -
     -
     -
     -
     -
     - not measured
   * - flow_derate
     - at least 5
     - %
     - flow
     -
     -
     -
     -
     -
     -
     -
     -
     - not measured

.. end rows generated by python3 -m sim.wireloads summary

At ss the static_phase_error row is read in band 6 at both loads. The bias
block's hold preset lies below vdd/2 at ss, so the band search lands one band
lower and vctrl locks lower in the pumps' window, where the error is larger;
its ss margins at both loads are not established there.

The flow rows come from the flow bench, the logic through the stock
OpenROAD flow on asap7, routed, with the slow and fast Liberty corners in
one run (hand run of revision 9c26156, ``signoff sim signoff/pll.toml
flow``, with fb constrained at 1900 ps). The wire scale does not reach the
flow. The following table gives them.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Row
     - Limit
     - Figure
     - Where it binds
   * - route_violations
     - at most 0
     - 0
     - the detailed router's last pass
   * - setup_slack
     - at least 0 ns
     - 1.300 ns
     - slow corner, fb domain
   * - hold_slack
     - at least 0 ns
     - 0.0192 ns
     - fast corner, after repair with a 20 ps hold margin
   * - flow_derate
     - at least 5 %
     - 5 %
     - early 0.95 and late 1.05 on every step

6. Every wire load doubled
==========================

The doubled-load run is ``make doubled``, which runs every specification row
through ``signoff run --only spec -D wire_scale=2`` into ``build/doubled``.
Every local net then carries 0.30 fF and the 10 fF phase loads stay. Every
start value of the loop and step benches is made inside the run at its own
loads. The summary "Every wire load doubled" gives the same rows with the
run folders whose loads were read, and the printed figures behind them.

Both columns of section 5 are from revision 2aaee4a, run side by side on 8
cores. Every row that is met at normal loads is met with every wire load
doubled. The margins move as follows.

* Static phase error at ss rises from 14.59 to 19.51 ps, leaving 0.49 ps to
  its 20 ps limit. The pump bench of the same seed shows why: its
  zero-charge offset rises from 15.79 to 19.37 ps, and pump 2's charge a
  cycle moves the lock point by 237 uV in place of 198 uV, because the
  pumps' switched nodes carry twice the wire capacitance. This is the
  thinnest margin of the design at doubled loads.
* The reference spur at ss rises from -49.2 to -45.9 dBc, still 13.9 dB
  inside its limit and 10.9 dB inside the stretch line.
* The oscillator rows, bandwidth, phase margin, lock time, jitter and
  power move by under 3 % of their figures. The least margin among them,
  bandwidth_low at ss, goes from 1.18 to 1.07 MHz. The vctrl and vbp gains
  at the loop's band change by under 0.5 %.
* Order decode gave 6 of 8 states at ss on the first doubled run (revision
  7dace21), because ring 2's data left the sampler 36 ps of setup. The
  samplers' master pull-up now has two fins, and all 8 states decode at
  every corner at both loads.
* Phase spacing, already over its limit, rises from 4.78 to 4.87 ps at ss.

7. Plots
========

The plots below are drawn by ``sim/plots.py`` (``make plots``) and committed
as generated files. The tuning curves and the lock transient are from the
hand runs of revision 0b486ed at tt (osc bench at 2 ps, loop bench at 1 ps,
schematic). The lock plot shows the settling run and then the transistor run
of the loop bench.

.. image:: tuning_tt.png

.. image:: lock_tt.png

The phase noise by source is from the noise budget of the hand run of bench
model at ss, the worst corner, at revision 8b7c927. It is an estimate from
impulse sensitivities and device noise.

.. image:: phase_noise.png

8. Open items
=============

The following rows and parts are not met or not built, each with its
reason in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - phase spacing
     - 3.45 ps at tt, 4.78 ps at ss and 3.83 ps at ff against 2.0 ps, worst
       of seeds 1 to 8 (sign-off run of 2aaee4a, spacing bench, schematic); three
       attempts are recorded in the design notes
   * - pump reference
     - the pump current moves by up to a third between mismatch seeds, so
       the linear loop of the worst seed at ff has a bandwidth of 4.9 MHz
       (bench step, CI run of 58ca763), although the bandwidth rows, judged
       with no draws, are met
   * - noise of the detector and divider
     - their term of the noise budget is a kT/C bound (0.02 to 0.05 ps),
       not a .noise run of their devices
   * - crossings
     - five benches stop on a guard at the crossings of the operating
       ranges (Crossings of the operating ranges); with every wire load
       doubled the same stop, bench spacing stops and order_decode reads 7
       of 8 states at ss devices, 125 C and passives low, and bench model
       stops at ff devices with passives high (Crossings of the operating
       ranges, wire loads times 2, revision eb9dfb5)

9. Interface to the phase interpolators
=======================================

Per-lane phase interpolators are to sit between adjacent outputs. This
section gives what the 24 outputs offer them; it is a note for that work,
not a row of the specification. Each output ph[k] is the output inverter
of its own CML-to-CMOS converter, and ph[k] lags ph[k-1] by a 24th of the
period. The following table gives the nominal step at each ratio.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 44

   * - Ratio
     - Output
     - Nominal step
     - Spacing error measured
   * - 14
     - 3.5 GHz
     - 11.90 ps
     - not measured
   * - 16
     - 4.0 GHz
     - 10.42 ps
     - 3.45 ps at tt, 4.78 ps at ss, 3.83 ps at ff, worst of seeds 1 to 8
       (spacing bench, schematic, fresh-clone CI run of b80a135), against
       the 2.0 ps limit
   * - 18
     - 4.5 GHz
     - 9.26 ps
     - not measured

The following table gives the drive and the load that the design assumes.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Value
   * - driver
     - one inverter a phase, nmos 14 fins and pmos 20 fins at 20 nm, sized
       for a fall under 25 ps into 10 fF at ss (``circuits/c2c.sp``)
   * - load the design is judged with
     - 10 fF a phase plus the 0.15 fF local wire load, standing for the
       distribution to all four lanes; the 10 fF is the whole load of one
       phase, so the four lanes' interpolator inputs and wires must share
       it, or each lane must buffer its phases, which adds its own skew
   * - equal loads
     - ph0 also drives the divider and one order-sampler tap, and the
       other outputs carry dummies of the same gates, so every phase sees
       the same load; an interpolator that loads phases unequally moves
       their spacing
   * - spacing
     - the spacing error is over its limit at every corner (section 8);
       an interpolator that trims per phase would meet a fixed error that
       the mismatch draws set, mostly in the cells (ring-to-ring and output
       polarity terms, design notes)
   * - not measured
     - edge rate and duty cycle of the outputs, the spacing at N = 14 and
       18, and the spacing into any load other than 10 fF; the spacing
       bench runs at 4.0 GHz alone

