.. ============================================================================
.. design_notes.rst  Design notes of the phorxclock PLL
.. ============================================================================

=========================
phorxclock design notes
=========================

1. Design
=========

phorxclock is a self-biased charge-pump PLL. The oscillator is a triple-ring
oscillator (TRO) of twelve differential cells whose common-source nodes are
tied by coupling capacitors, following "A 1~1.5 GHz Capacitive Coupled
Inductor-less Multi-ring Oscillator with Improved Phase Noise" (Wang and Dai),
Sections II and III. The loop filter is split in the usual self-biased way.
Pump 1 charges the loop capacitor C1 on vctrl, which sets the replica bias.
Pump 2 injects into vbp, the tuned load bias, whose source resistance Rz is
the loop's zero resistor.

Every figure in these notes names its run. "Schematic" means the hand-written
transistor netlists of ``circuits/``, simulated with the 0.15 fF wire loads
and the 10 fF phase loads. A "hand run" was made outside sign-off on the
bench named, and is not repeated in CI.

2. Coupled rings at 0.7 V
=========================

The reference design runs at 1.2 V in 130 nm, with resistive loads, a tail
current source under each pair and coupling capacitors between the
common-source nodes, sized for a coupling strength M near 0.2 and a
gate-to-source delay near 40 degrees (Section III, equation 4 and Fig. 4).
Three things had to change at 0.7 V.

Tail headroom
   At 1.2 V the tail has several hundred millivolts. Here the output low
   level sits 0.30 to 0.40 V below the supply, and the input pair needs most
   of what is left, so the common-source node sits near 0.3 V at ss. The tail
   is therefore a long (40 nm) FinFET of many fins that stays in saturation at
   about 0.15 V, and the band units are separate tail devices switched at
   their gates, so that no series switch eats headroom.

Load type
   A resistive load gives a swing that moves with process and current, and
   the kit has no resistor. The loads are replica-biased symmetric loads
   (diode-connected PMOS beside a biased PMOS), so that the low level tracks
   vbp over every corner. A fully tuned symmetric load at 0.7 V gives an
   oscillator gain far too high for the loop, so each load is split into a
   vbp-tuned share, a fixed share on vbf and band units.

Coupling capacitor
   The cells run at 4 GHz, so w0 is about 3 times the reference design's,
   while the common-source node's second-harmonic amplitude As is tens of
   millivolts. From M = 4 Cc w0 As / Ibias the coupling capacitor comes to
   tens of femtofarads. Cc was set at 30 fF a pair of rings.

The following table gives the coupling figures measured on the TRO with
ideal bias stand-ins (vbp 0.35 V, band 4, vbn trimmed by a replica cell) and
the real converters, from hand runs of bench ``tro_osc.sp`` on the schematic.
As is the second-harmonic amplitude on a common-source node.

.. list-table::
   :header-rows: 1

   * - corner
     - f, GHz
     - As, mV
     - Ibias, uA
     - M
     - gate-to-source delay, degrees
   * - tt
     - 4.24
     - 18.4
     - 396
     - 0.149
     - 44.9
   * - ss
     - 3.53
     - 10.6
     - 259
     - 0.125
     - 52.8
   * - ff
     - 5.30
     - 27.1
     - 675
     - 0.137
     - 30.2

M of 0.2 and 40 degrees cannot both be reached with this cell. At 45 fF, M
rose only to 0.171 while the delay grew to 55 degrees and the frequency fell
2 %, and the skew sensitivity did not improve. A smaller Cc brings the delay
toward 40 degrees but lowers M (0.11 at 10 fF). 30 fF is the compromise, and
the spacing bench is to decide whether more coupling is needed.

Each ring is held by forcing both nodes of one cell (ring 0 at cell 0, ring 1
at cell 1, ring 2 at cell 2), since pulling one node alone let the ring latch
with every output pair equal. The release block frees ring 0 on go, then ring
1 on the next ph0 rise and ring 2 on the next ph6 rise after an arm flip-flop
has seen ring 0 run (322 and 61 ps later at tt). Two samplers a ring, clocked
by ph0 and ph6 through tap inverters, read the code 0001 for the named order.

3. Delay cell and bands
=======================

The cell is an NMOS pair (64 fins) over a tail of 80 fins at 40 nm, with
band units of 6, 12 and 24 fins. Each side's load holds a 32-fin diode, a
32-fin device on vbp, a 7-fin fixed share on vbf and band load units of 1, 2
and 4 fins, all at 40 nm. vbf sits at vss, so the fixed share runs in triode.
Its current falls with temperature while the diode's rises, which partly
cancels the frequency drift. Each output carries a 325-fin NMOS gate
capacitor, because a designed capacitor moves with the passive spread on top
of the device corners and nearly doubled the fast-to-slow frequency ratio.

The bias block holds a replica cell with its tuned gate on its own low output.
A replica amplifier of two degenerated pairs sets vbn so that the replica's
low level lies between vctrl and the window centre, so vbp moves about half
as far as vctrl. vbp is taken from the replica output through Rz (4 kOhm),
the zero resistor, which tracks every band exactly. The band switches make
the unit gate lines bf[k] and bn[k] once, in the bias block, so that no switch
sits in the cells' signal or tail paths. A minimum-current clamp and a hold
switch to a window-centre preset complete the block.

The following table gives the tuning of every band over the pumps' window
(vctrl from 0.20 V to vdd - 0.20 V), from bench osc at tt on the schematic
(the whole oscillator core with its bias, 24 converters, release and divider).

.. list-table::
   :header-rows: 1

   * - band
     - f at 0.20 V, GHz
     - f at 0.50 V, GHz
     - Kvco from vctrl, GHz/V
     - Kvco from vbp, GHz/V
   * - 0
     - 4.511
     - 2.313
     - -7.32
     - -15.0
   * - 1
     - 4.732
     - 2.572
     - -7.20
     - -14.7
   * - 2
     - 4.952
     - 2.830
     - -7.07
     - -14.3
   * - 3
     - 5.169
     - 3.086
     - -6.94
     - -14.0
   * - 4
     - 5.383
     - 3.341
     - -6.81
     - -13.6
   * - 5
     - 5.596
     - 3.594
     - -6.67
     - -13.3
   * - 6
     - 5.805
     - 3.846
     - -6.53
     - -12.9
   * - 7
     - 6.013
     - 4.096
     - -6.39
     - -12.6

The range is 2.31 to 6.01 GHz, adjacent bands overlap by 41.7 % at the least
and the largest step between band bottoms is 11.2 %. After the staggered
release every run of the bench settles in the named order, and the worst
adjacent spacing error without mismatch is 0.11 ps. The vctrl-to-vbp gain is
0.53 and vbp's output resistance 4.02 kOhm at 1 MHz (bench osc, tt). The ring
skew sensitivity is 0.39 ps of ring-to-ring error for 1 % of tail current
skew on ring 1 (bench osc, tt, 2.6 % applied).

Note that the gain from vbp is -13 to -15 GHz/V, above the 6 to 10 GHz/V of
the first plan. A larger tuned share was the only way to keep band 7 above 20
% of tuning at ff. The gain from vctrl is halved by the replica amplifier,
so the integral path sees about -7 GHz/V.

4. Loop sizing
==============

The loop was sized from the measured gains. Pump 1 and pump 2 each carry
about 21 uA (hand run of bench ``cp_pump.sp`` at tt), mirrored from vbn so
that they follow the tail current.

The proportional path is pump 2 into Rz on vbp. A phase error t_e gives a
mean vbp step of Rz I2 t_e / T_ref, so the share of the error taken out in
one reference cycle is Rz I2 abs(Kvbp) / (N f_ref) at first order, 4 kOhm x
21 uA x 14 GHz/V / 4 GHz, or 0.29. The crossover is then near 0.29 f_ref /
(2 pi), about 11.5 MHz.

The integral path is pump 1 on C1 (30 pF), seen through the vctrl-to-vbp
gain of 0.53, so the zero lies at 0.53 / (2 pi Rz C1), about 0.7 MHz, a
sixteenth of the crossover. The loop is therefore strongly overdamped. A phase
step is taken out by the proportional path within a few cycles, while a
frequency error is held by the proportional path as a phase offset and taken
out only slowly by the integral path. This is why the transistor loop at tt
ends its 40-cycle run with a 29 ps offset (section 5).

C1 of 8 pF was tried, to put the zero near a fifth of the crossover. The hold
switch then pulls vctrl toward its preset with a 16 ns time constant before
the loop closes, the bench's start correction (which assumes a slow, nearly
linear drift) left a 24 MHz error, and neither the tt nor the ss run settled
in 40 cycles (hand runs of bench loop, schematic). The loop went back to 30 pF. The measured proportional
correction was also about a third of the estimate above, which the model has
to explain before C1, I2 and Rz are set again.

The vbp node has about 54 fF (hand run of bench ``bias_noise.sp`` at tt,
schematic), so the third pole lies near 700 MHz. The
bandwidth and phase margin rows are judged on the loop model, which is not
built yet. Note that a crossover of 11.5 MHz may put the closed-loop
bandwidth above the specification's 14 MHz.

5. First closed loop
====================

The loop was first closed on behavioural stand-ins (``model/bhv``), which
keep every block's ports, and blocks were then put on transistors one at a
time. Each step is one run of bench loop at tt through the project's runner,
with the blocks named in ``PHORX_BEHAVIOURAL`` left behavioural
(``make steps`` runs them all). Steps 0 to 3 ran while C1 was 8 pF, and steps 4
and 6 with the final 30 pF. The behavioural stand-ins take the measured
oscillator and bias figures (vbp node 50 fF, gain 0.5, -14 GHz/V).

The following table lists the steps.

.. list-table::
   :header-rows: 1

   * - step
     - on transistors
     - C1
     - locked
     - static error, ps
     - first offset, ps
     - CPU, minutes
   * - 0
     - none
     - 8 pF
     - 1
     - 2.2
     - 30.7
     - 4.6
   * - 1
     - PFD
     - 8 pF
     - 1
     - 4.1
     - 30.0
     - 7.1
   * - 2
     - PFD, pumps, C1
     - 8 pF
     - 1
     - 1.5
     - 30.0
     - 8.6
   * - 3
     - PFD, pumps, C1, divider, counter
     - 8 pF
     - 0
     - 55.8
     - 942.9
     - 12.0
   * - 4
     - as step 3, and bias
     - 30 pF
     - 1
     - 31.4
     - 30.8
     - 14.4
   * - 5
     - all but the rings, converters and release
     - 30 pF
     - not run
     -
     -
     -
   * - 6
     - all
     - 30 pF
     - 1
     - 29.2
     - 31.0
     - 22.7

Step 3 did not lock because the bench placed the reference one divider cycle
away from the edge it aimed at (first offset 943 ps instead of about 40 ps):
with the transistor divider behind the behavioural converters the first
settled fb edge of the timing run was not the one of the loop run. The step
was not repeated. Step 5 was stopped after 40 CPU minutes at the 1 ps step
that the behavioural blocks need, and has no result. Steps 3 and 5 stay on
the pending list.

The 30 ps offset that the whole loop carries at the end of its run appears
in step 4, as soon as the bias block is on transistors, with the behavioural
rings. It therefore comes from the bias side of the loop (the hold release
and the start of the replica loop), not from the rings or the converters.

Step 6 is the loop bench itself (CI run at tt, schematic). The following
table lists its figures beside the run at ss. At ff the bench stops with
"timestep too small" during start-up, so ff is not closed.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - band, start vctrl
     - 3, 0.340 V
     - 6, 0.327 V
   * - start frequency error after the correction
     - -12.5 MHz
     - +8.1 MHz
   * - first offset
     - 31.0 ps
     - 31.4 ps
   * - locked (last 15 offsets within 5 ps of their mean)
     - 1
     - 1
   * - mean offset of the last 15 cycles
     - 29.2 ps
     - 4.1 ps
   * - ripple on vbp at 250 MHz, spur
     - 0.30 mV, -40.7 dBc
     - 0.026 mV, -63.8 dBc
   * - power
     - 8.92 mW
     - 7.44 mW
   * - CPU minutes, loop run and whole bench
     - 15.7, 22.7
     - 13.3, 19.8

Note that neither loop has reached a static phase at the end of the run. At
tt the offset rose to 34 ps within two cycles, then fell by 0.5 ps a cycle to
26.4 ps, and at ss it fell through zero to -7.7 ps. Both meet the bench's
lock test, and neither slipped a cycle, but the "static phase error" printed
is the mean of a slow tail, not a settled offset. The tail is the integral
path taking out the start frequency error (section 4). The power at tt is
split about evenly between the 24 converters (5.2 mW, hand run of bench ``c2c_char.sp`` at tt, schematic)
and the rest, within the 20 mW limit. The loop bench needs 22.7 CPU minutes
at tt, over the 20-minute budget and under 30.

6. Block figures
================

The following table gives the main figures of the other blocks from hand runs
of their own benches on the schematic, each block driven through a source
resistance and loaded by its next stage.

.. list-table::
   :header-rows: 1

   * - block, bench
     - figure
     - tt
     - ss
     - ff
   * - PFD, ``pfd_offset.sp``
     - reset delay
     - 50.3 ps
     - 67.7 ps
     - 39.3 ps
   * - PFD, ``pfd_offset.sp``
     - UP minus DN at +5 / -5 ps of offset
     - 5.59 / -5.03 ps
     - 5.74 / -5.04 ps
     - 5.48 / -5.02 ps
   * - PFD, ``pfd_window.sp``
     - win threshold
     - 42.5 ps
     - 47.5 ps
     - 37.5 ps
   * - divider and counter, ``div_chain.sp``
     - ratios at 5 GHz in
     - 14, 16, 18
     - 14, 16, 18
     - 14, 16, 18
   * - counter, ``div_chain.sp``
     - fb duty at divide by 8
     - 50.4 %
     - 50.5 %
     - 50.3 %
   * - converter, ``c2c_char.sp``
     - delay rising / falling output
     - 27.5 / 25.3 ps
     - 35.4 / 29.7 ps
     - 21.5 / 19.6 ps
   * - converter, ``c2c_char.sp``
     - duty cycle, power
     - 49.1 %, 217 uW
     - 47.7 %, 182 uW
     - 49.3 %, 278 uW
   * - pump 1, ``cp_pump.sp``
     - UP / DN at vdd/2
     - 21.65 / 21.56 uA
     - 21.08 / 20.88 uA
     - 22.09 / 22.29 uA
   * - pump 1, ``cp_pump.sp``
     - net charge a locked cycle at vdd/2
     - -0.011 fC
     - +0.039 fC
     - -0.036 fC

The counter was checked from all 32 start states at each ratio: every state
enters its cycle within 6 clocks. The PFD has no dead zone, and with hold high
its largest output is 2.2 mV at every corner.

7. Oscillator rows
==================

The oscillator rows are measured by two benches at every corner, at a 2 ps
maximum step (section 11). Bench osc makes one run a band on the whole core (bias, TRO,
24 converters into 10 fF, release, divider and dummies). Each run is
released at the preset (vctrl at vdd/2), then steps vctrl by 25 mV, injects
2 uA and then 20 uA into vbp with vctrl held, and ends at the two edges of
the pumps' window. Every segment is checked for settling before its
frequency is read. Bench spacing runs the same core at 4.0 GHz with a
threshold offset on every transistor, drawn with a sigma of 15 mV/sqrt(nfin)
from seeds 1 to 8. The following table gives their figures from the CI run
of revision 906cbd9 at a 1 ps step (schematic). Section 11 gives the row figures at the
2 ps step that both benches now run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - range, GHz
     - 2.31 to 6.01
     - 2.12 to 5.06
     - 2.81 to 7.14
   * - worst band overlap, largest band step
     - 41.7 %, 11.2 %
     - 44.9 %, 8.5 %
     - 35.1 %, 12.2 %
   * - release order, states decoded
     - 1, 8
     - 1, 8
     - 1, 8
   * - peak of the release enables
     - 0.722 V
     - 0.684 V
     - 0.760 V
   * - search band at the preset
     - 3
     - 6
     - 1
   * - drift of that band, -40 to 125 C
     - 5.41 %
     - 4.11 %
     - 7.61 %
   * - tuning left after the search, drift margin
     - 17.5 %, 12.1 %
     - 15.3 %, 11.2 %
     - 15.3 %, 7.7 %
   * - gain from vbp alone, bands 0 to 7, GHz/V
     - -6.9 to -7.9
     - -5.1 to -6.0
     - -9.2 to -10.2
   * - its compression over a 20 uA kick
     - 57 to 66 %
     - 55 to 66 %
     - 57 to 71 %
   * - gain from vctrl at the preset, GHz/V
     - -8.0 to -9.0
     - -7.2 to -7.8
     - -8.4 to -10.0
   * - ring-to-ring error per 1 % of tail skew
     - 0.33 ps
     - 0.68 ps
     - 0.22 ps
   * - spacing error without mismatch
     - 0.06 ps
     - 0.82 ps
     - 0.06 ps
   * - worst spacing error, seeds 1 to 8
     - 3.46 ps (seed 4)
     - 4.83 ps (seed 5)
     - 3.83 ps (seed 4)

The drift margin is the tuning left after the band search, less the drift.
The search lands within half the largest band step at the preset plus 1.6 %
of count error of the target, and the room is what is left between the
target and the band's reach at the tighter window edge. The drift is the
full spread of the search band's frequency over -40, 0, 25, 75 and 125 C at
fixed band, supply and vctrl. It is not monotonic: at tt the band is slowest
near 0 C and 5 % faster at 125 C, because the diode loads' current rises with
temperature while the triode share on vbf falls.

Note that the gain that the proportional path sees is about half the gain
from vbp measured while vctrl moves (-11 to -16 GHz/V), and it loses 55 to
71 % over a kick of pump 2's design current. The loop must be sized on the
small-signal figure, with the kick kept well below 20 uA times Rz.

The gains are read at the preset vctrl (vdd/2) in every band. At tt the loop
bench starts band 3 at 0.340 V, 10 mV from that point. The 20 uA kick is pump
2's design current, while the pumps carry about 5.6 uA at the loop's own bias
(design review, DR-14), so the 2 uA and 20 uA steps bracket the loop's kick.
The pump currents at the loop's own bias and the gain at its locked vctrl are
measured when the loop is resized on the model.

The spacing error without mismatch at ss (0.82 ps) is read at the end of the
preset segment, 2 ns after the release, and may still hold some of the
release transient. It is not explained yet.

The phase spacing row is not met. With the offsets applied to one block
at a time (hand runs at tt, band 3), the ring cells alone give 1.09 ps of
spacing rms and the converters alone 0.53 ps. The cells' share is split
between ring-to-ring error and an offset between the two outputs of each
cell, which moves its two crossings apart. Three cell resizes were tried in
copies (``doc/failures.rst``, section 6), and the best gave 1.93 ps at tt
but 2.77 ps at ss and 3.22 ps at ff. The next attempt needs more area in the
pair and loads together with a converter behind a buffer, checked at ss.

8. Loop model and sizing
========================

The loop model is an ngspice deck in ``model/``, one file a block. A
Verilog-A quadrature pair (compiled by OpenVAF) runs at f = f0 + kc1 (vctrl -
vc0) + kc2 (vctrl - vc0)^2 + kbp (vbp - vbp0 - gbuf (vctrl - vc0)), that is
the static tuning curve plus the gain from vbp alone on vbp's departure from
its settled level. XSPICE flip-flops form the PFD and d_fdiv the divider, with
their delays in picoseconds. The pumps are tables of current against output
voltage, and vbp is the replica level through rz with cbp to ground.

Bench model fits the deck at its corner from transistor runs of the same
netlists. One run at the window middle steps through the eight bands, 1.5 ns
each after the first, as the band search switches them, and picks the band
nearest the target at the window middle at N = 14, 16 and 18 (its frequencies
lie within 0.4 % of the bands' own settled runs, hand runs at tt, ss and ff).
That is the band where the counting search lands only with vctrl preset at the
window middle. At ss the bias block's own hold preset lies lower, and the
search lands one band lower at N = 14 and 16 (the controller's search closed
around tuning tables of the transistor core at ss, with the bias block's
preset from a transistor run; runs not committed, failure notes, section 13).
One gain run in each of the picked bands, released near the loop's point,
gives the tuning curve from three vctrl levels 40 mV apart, kbp and rz from
2 uA into vbp with vctrl held, and cbp from the time constant of that step.
Bench ``pump_table.sp`` gives both pumps' tables at the loop's own bias and
ratio, and bench ``timing.sp`` gives the PFD's delay and reset pulse, the
divider's delay and C1. The model is then closed on a 40 ps reference step at
each N, beside a run without the step whose drift is taken off, and the
closed-loop transfer is read from the output phase at every reference edge.
The open loop follows as H / (1 - H), so the phase margin includes the PFD's
sampling. The linear loop from the same fitted values, with a half-period
sampling delay, is printed beside it. A model run of 1.06 us takes 15 to 23
CPU seconds.

The first model runs (hand runs of bench model before the reference below)
gave 8.8 to 9.2 MHz at tt and 5.8 to 6.4 MHz at ss, because the pumps copied
the tail's current density. At N = 16 they carried 15.7 uA at ss, 22.6 uA at
tt and 33.9 uA at ff (``pump_table.sp``), while kbp x Rz fell at ss and rose
at ff, so the proportional crossover I2 Rz abs(kbp) / (2 pi N) spread 2.6
times against a window of 1.75. Three references were tried, each scored by
that crossover over the nine cases of corner and N from DC runs of the bias
block and pumps (hand runs).

.. list-table::
   :header-rows: 1

   * - attempt
     - spread of the crossover
     - result
   * - copy of the whole tail with its band units
     - 2.63
     - the lock band rises where the tail density falls, no gain
   * - beta multiplier on 8 kOhm x res_scale (current as T / R)
     - 1.16
     - applied, see below
   * - Rz as a pass pair biased at the tail density, pumps unchanged
     - 1.19
     - not applied, mismatch of the pass pair not yet run

The beta multiplier makes I2 Rz grow as absolute temperature, which follows
the oscillator's gain from vbp closely enough. C1 stays at 30 pF and the zero
lies near a fifth of the crossover. The following table gives the result
(bench model, schematic, runs of this revision before CI).

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth at N = 14 / 16 / 18
     - phase margin
     - pump current at N = 16
   * - tt
     - 9.99 / 10.29 / 10.67 MHz
     - 71.7 to 75.2 deg
     - 26.3 uA
   * - ss
     - 9.31 / 9.60 / 9.28 MHz
     - 73.7 to 74.8 deg
     - 28.4 uA
   * - ff
     - 10.67 / 10.95 / 11.12 MHz
     - 70.6 to 72.7 deg
     - 24.6 uA

The linear loop agrees with the model's response within 0.5 MHz and 2
degrees. The price of the reference is the pumps' compliance at ss: with 1.55
times the old current there, the unit stacks compress and UP over DN spans
0.84 to 1.23 over the window (7 % at the N = 18 lock point), against 0.93 to
1.05 before. The static phase error with mismatch was run on the old
reference only: 4.42 ps at tt, 5.80 ps at ss and 3.59 ps at ff, worst of
seeds 1 to 8 (hand runs of bench ``pump_offset.sp``). Both stay listed until
the mismatch run is repeated.

The loop bench at tt with the old reference locked under the slope test
(0.006 ps a cycle), with 3.8 ps of static phase error, -44.4 dBc and 9.00 mW
(hand run of bench loop, schematic).

9. Bench CPU time
=================

Each bench measures the blocks it needs once at its corner, and no run of a
bench repeats another run of the same bench. Bench osc makes one gain run a
band, four drift runs, one skew run, one bias run and eight state runs. Bench
spacing makes five tune runs to find its point and one run a seed. Bench
model makes one band sweep, one gain run for each band that N = 14, 16 and 18
land on, one timing and one pump-table run a ratio, and a model run with a
still run a ratio. Benches loop and step make the band sweep, gain, timing
and pump-table runs of their one ratio. Bench loop then runs the settling run
beside the whole chain of its transistor run: two timing runs beside the pump
bench of its seed, then the transistor run. Bench step runs its two timing
runs beside the pump bench of its seed, and then the step run and two short
model runs. Two repeats are left. The timing run of each ratio
holds the PFD and C1 beside that ratio's divider, about 0.4 CPU minutes a run
at 1 ps. Benches loop and step make the same fit and timing runs as each
other, because benches share no results.

The following table gives the CPU minutes of each bench at each corner, and
those of its whole-loop, whole-core and settling runs with the nanoseconds
they simulate, from the fresh-clone CI run of revision dde3c5e, with every bench
of the three corners sharing 8 cores. CI prints the same table at its end
(``sim/cpu.py``). A whole-loop run holds every analog block on transistors, a
whole-core run the oscillator with its bias, converters, release and divider.
The skew run sets its own stop time, so its 10 ns are not counted. The
settling run is at its own 2 ps step.

.. list-table::
   :header-rows: 1

   * - bench, step
     - whole bench, tt / ss / ff
     - whole loop, CPU minutes / ns
     - whole core, CPU minutes / ns
     - settling run, CPU minutes / ns
   * - osc, 2 ps
     - 18.0 / 17.5 / 19.8
     - none
     - 18.0 / 137, 17.5 / 137, 19.8 / 137
     - none
   * - spacing, 2 ps
     - 6.5 / 6.2 / 6.1
     - none
     - 6.4 / 58, 6.2 / 58, 6.1 / 58
     - none
   * - model, 1 ps
     - 12.5 / 11.0 / 12.3
     - none
     - 9.5 / 46, 8.2 / 46, 9.1 / 46
     - none
   * - loop, 1 ps
     - 50.9 / 46.3 / 54.5
     - 34.9 / 111, 30.1 / 110, 37.8 / 111
     - 5.1 / 24, 4.8 / 24, 5.5 / 24
     - 8.6 / 294, 8.9 / 294, 8.6 / 294
   * - step, 1 ps
     - 41.4 / 35.2 / 42.7
     - 33.6 / 107, 28.1 / 106, 35.3 / 107
     - 5.3 / 24, 4.6 / 24, 4.8 / 24
     - none

The fresh-clone CI run of revision ec43dbd, with the transistor runs
started at the loop's own lock point and the step run 8 ns shorter a corner
(section 10), took 43.7 minutes of wall time and 310.9 CPU minutes, with the
same figures as the hand runs of 0b486ed. Its CPU minutes a corner, tt / ss /
ff, were: osc 13.8 / 12.9 / 15.2, spacing 5.6 / 5.3 / 5.2, model 10.0 / 9.2 /
10.3, loop 44.8 / 38.5 / 46.3 and step 31.9 / 27.6 / 34.3; the whole loop
cost 16 CPU seconds a simulated ns against 22 in the run of 6087d53, so most
of the drop is the shared cores' load, not the change. The run meets the
45-minute limit with 1.3 minutes to spare, so a clean run on more loaded
cores may pass it again; the CPU stays above the 200 minutes aimed.
The table above is from the run of dde3c5e. That run took 53.7 minutes of
wall time and 381 CPU minutes, against
60.8 minutes and 399 CPU minutes for the run of revision 193005e. The
fresh-clone CI run of revision 6087d53, whose benches differ only in where the
start in lock is written, gave every row figure the same and took 59.2
minutes and 417 CPU minutes: the same runs cost up to 10 % more CPU from one
run of the whole sign-off to the next on these shared cores. Three
changes made the difference: the KLU solver, timing runs that end just after
fb's first settled edge, and the loop bench's settling run at 2 ps beside the
chain of its transistor run instead of ahead of it (section 11). The
sign-off run gives each bench of each corner one of the 8 cores' slots in the
order of the rows of the locked limits and starts a waiting bench whenever a
slot frees, so osc, loop and step at tt and ss start first, and step at ff,
spacing and model as slots free. Bench osc runs at nice 0 with four runs side
by side, so that its slots free early (it ended at 9 to 10 minutes, against
22 to 25 in the run of 193005e); step runs at nice 2, loop at nice 3, and
spacing and model at nice 10. The loop and step benches at tt and ff then set
the wall time: they ended between 45 and 54 minutes. Hand runs of the same
benches alone cost less CPU than in the sign-off run (loop at tt 44.4 against
50.9 CPU minutes, its transistor run 27.5 against 30.5), since the runs
slow each other on the shared cores. With model, loop and step held at 1 ps
by the step test (section 11) and the loop bench's transistor run held at 22
cycles by its start error (section 10), the 45-minute aim was not met in
the runs of dde3c5e and 6087d53; it was met in the run of ec43dbd above. The
whole loop cost about 19 CPU seconds a simulated nanosecond at 1 ps in the
run of dde3c5e, and the settling run about 1.8.

The fresh-clone CI run of revision 6ac01e4 took 72.3 minutes of wall time
and 533.6 CPU minutes on 8 cores. Its CPU minutes a corner, tt / ss / ff,
were: osc 22.8 / 21.6 / 24.3, spacing 8.5 / 8.3 / 9.3, model 18.6 / 15.8 /
17.4, loop 73.5 / 66.0 / 76.1 and step 53.7 / 47.9 / 56.9, and bench logic
took 12.8 at tt alone. Every bench that also ran at ec43dbd took about 1.65
times its CPU there (loop 215.6 against 129.6 CPU minutes over the three
corners) with every row figure the same, so the shared cores ran slower
than in that run. The new work costs about 16 CPU minutes: bench logic
(its band sweep, one gain, timing and pump-table run, and 13 cold-start runs
of 1 to 4.6 us) and the three cold starts of bench model at each corner (24
to 31 CPU seconds each). Bench model at ff and bench logic ended at 65 and
66 minutes, and the loop bench at ff at 72, so the loop and step benches
still set the wall time, and ``ci_time`` stands in ``signoff/pending``.

The fresh-clone CI run of revision 8d70bf8, the first with the noise budget
inside bench model, took 50.8 minutes of wall time and 338.6 CPU minutes on
8 cores, with hand runs of the pump bench and of core decks sharing the
machine for most of it. Its CPU minutes a corner, tt / ss / ff, were: osc
13.7 / 13.0 / 15.0, spacing 5.4 / 5.1 / 5.5, model 18.8 / 16.4 / 17.8, loop
43.3 / 37.8 / 45.3 and step 31.9 / 27.5 / 34.0, and bench logic took 8.1 at
tt alone. The whole loop cost 24.8 to 31.6 CPU minutes for 110 to 111 ns in
bench loop and 22.1 to 28.1 for 98 to 99 ns in bench step, about 15 CPU
seconds a simulated nanosecond. The loop and step benches take 220 of the
339 CPU minutes and still set the wall time, so ``ci_time`` stays in
``signoff/pending``.

The fresh-clone CI run of revision 58ca763, with the stronger dummy
follower and the crossings target, took 43.9 minutes of wall time and 337.1
CPU minutes on 8 cores with nothing else running, within the 45-minute
limit. Its CPU minutes a corner, tt / ss / ff, were: osc 14.5 / 13.5 / 15.6,
spacing 5.1 / 4.9 / 5.0, model 19.5 / 18.1 / 18.7, loop 41.2 / 36.6 / 44.0
and step 32.2 / 26.5 / 33.3, and bench logic took 8.4 at tt alone. The loop
and step benches still take 214 of the 337 CPU minutes, so the margin is
about a minute, as in the run of ec43dbd. The next fresh-clone run, of
revision a6773bd with the same benches and only documents changed, took
47.0 minutes and 347.5 CPU minutes, so ``ci_time`` stays in
``signoff/pending``.

The fresh-clone CI runs of revisions b80a135 and 4fd0daf, with the same
benches, took 52.3 and 45.3 minutes (387.6 and 350.1 CPU minutes). The
flow bench adds about 4.3 CPU minutes at tt and the four planted faults
108.3 after the benches (section 18). The release run of revision ee1a173,
on a quiet machine, took 42.6 minutes for the benches and 62.5 minutes with
its faults, 436.1 CPU minutes in all, under the 75 minutes that the run with
its faults may take, so ``ci_time`` is off ``signoff/pending``. The benches'
CPU still varies by about a tenth between runs.

The noise budget adds its runs to bench model (section 14). The following
table gives their CPU minutes a corner from the hand runs of bench model at
revision 8b7c927, three corners at once on 8 shared cores beside three loop
and step benches. The 48 cell and converter ``.noise`` runs a corner take
under 0.1 CPU minutes together. Bench model then took 23.4, 20.7 and 23.4
CPU minutes at tt, ss and ff, against 12.8 and 12.6 at tt and ss without
the budget.

.. list-table::
   :header-rows: 1

   * - run, step
     - ns simulated
     - CPU minutes, tt / ss / ff
   * - kick_tro, 1.25 ps
     - 24.6
     - 4.05 / 3.83 / 4.33
   * - kick_half, 1.25 ps
     - 13.0
     - 2.22 / 1.85 / 2.21
   * - kick_single, 1.25 ps
     - 16.8
     - 2.86 / 2.43 / 2.79
   * - bias, pump, cell and converter noise
     - none
     - 0.36 / 0.17 / 0.25

10. Transistor loop by two runs
===============================

Bench loop follows the specification's two-run method at each corner and a
1 ps step, with N = 16 (``PHORX_RATIO`` and ``make ratios`` run N = 14 and
18). It first fits the blocks as bench model does (section 8), in the band
nearest the target at the window middle, which is where the search lands
only with vctrl preset there; at ss, where the bias block's own preset lies
lower, the search lands one band lower at N = 14 and 16 (section 8). Then:

* The settling run (``settle.sp``) puts the transistor PFD, both pumps, the
  bias block and C1 around the fitted oscillator (``osc.va``) and the d_fdiv
  divider, from the fitted lock vctrl with fb 40 ps behind ref, for 72
  reference cycles. Reference and fb reach the PFD through the same source
  resistance and bench inverters, fb's last stage sized as the counter's
  output driver. Devices of the rings' total fins stand on the bias lines as
  their gate load.
* Beside the settling run, which sets no other run's start, the pump bench
  of the seed (``pump_offset.sp``) gives the transistor PFD and pumps'
  zero-charge offset at the loop's bias and pump 2's charge there, the
  release kick bench gives vctrl's step when hold falls, and two timing runs
  of the whole transistor loop with the PFD held,
  started 4 mV either side of the fitted lock point, give the start vctrl
  whose level at the end of hold is the transistor loop's own lock vctrl
  less the release kick (the three terms below), fb's first settled edge
  from there and the ring's frequency just before the release, each by
  interpolation between the two (or up to 3 mV beyond them), and the
  reference buffer's delay from its pulse's start. Hold moves vctrl before
  the release (+1.3 mV at tt, -1.9 mV at ss and about +4 mV at ff from the
  lock point, at about 0.8 of a change of the start). The ring's frequency
  over the 1.5 ns before the release is printed (``hold_ring_error_mhz``),
  but it is read while hold still moves vctrl and vbp lags it, so it is not
  the start's error: +2.5 MHz at tt and -1.3 MHz at ss in hand runs, where
  the fitted tuning puts the released vctrl on the lock point.
* The transistor run starts the whole loop there with fb the zero-charge
  offset plus 1.5 ps behind ref, for 22 reference cycles. The bench checks
  that the pump bench, the settling run and the transistor run drew the same
  offsets. Lock, slope, static phase
  error, spur (vbp ripple times the fitted gain from vbp alone) and power
  come from it. Lock counts only with 16 ph0 edges between fb edges, and the
  bench prints whether the run takes back at least a quarter of the 1.5 ps
  in its first four cycles, in the right direction (``correction_ok``).

The PFD and both pumps with their reference carry threshold offsets of
15 mV/sqrt(nfin) from one seed a corner, the worst of seeds 1 to 8 for the
static phase error of bench ``pump_offset.sp`` at the loop's bias (``make
seeds``). The following table gives those errors (hand runs, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - static phase error, seeds 1 to 8, ps
     - worst seed
     - without mismatch
   * - tt
     - -0.31, 5.39, -2.33, 0.21, 4.36, -1.37, 5.16, 2.49
     - 2 (+5.39 ps)
     - +2.03 ps
   * - ss
     - 16.88, 14.54, 6.55, 7.66, 21.08, 7.61, 12.98, 8.01
     - 5 (+21.08 ps)
     - +14.12 ps
   * - ff
     - -2.59, 2.86, -5.61, -3.81, 2.35, -4.70, 3.77, -3.34
     - 3 (-5.61 ps)
     - not run

At ss the pumps deliver 0.38 fC a cycle at zero offset against 0.05 fC at tt.
The tables' UP and DN currents at the ss lock point (27.8 and 29.0 uA) account
for 0.08 fC of it over the 63 ps reset pulse, so most of it comes from the
switching. Halving the skew of the pump drivers (their slow devices from 1 to
2 fins) raised it (17.2 ps at ss, 5.1 ps at tt, 2.5 ps at ff without
mismatch, hand runs), so it was not kept.

The following table gives the settling runs (hand runs of bench loop,
schematic around the fitted oscillator and divider, worst seed).

.. list-table::
   :header-rows: 1

   * - corner
     - first offset
     - settled offset, last 15 cycles
     - slope
     - settled vctrl
   * - tt
     - 40.2 ps
     - 5.57 ps
     - 0.028 ps a cycle
     - 0.3417 V
   * - ss
     - 39.9 ps
     - 22.40 ps
     - 0.039 ps a cycle
     - 0.3248 V
   * - ff
     - 40.5 ps
     - -5.07 ps
     - 0.012 ps a cycle
     - 0.3664 V

The first transistor runs at tt did not start in lock. The bench placed the
reference from the buffer delay read between the 50 % points of source and
output, which leaves out the source's own 10 ps to half swing, and it set the
start vctrl from fb's mean frequency over the hold, while hold still pulled
vctrl up: the loop started 9.5 ps off its phase and 2.4 MHz off its frequency
(vctrl 0.26 mV above the fitted lock point, from the timing run). The loop run
then drifted at 0.17 ps a cycle to 16.0 ps (not locked, -42.5 dBc, 9.01 mW),
and the step run's response rose to 0.43 of the step against the model's
0.13 (20.1 % and 39.8 %). The bench now reads the delay from the pulse's
start and sets the start from the hold's pull on vctrl, as described above.
The first version of that took the pull to be toward vdd/2, which holds at
tt but not at ss, where vctrl fell from 0.3246 to 0.3227 V under hold; the
two bracketing runs replaced it. The 1.5 ps displacement and 22 cycles keep
the displacement's own tail under the slope test: the model's step response
at tt (bench model, CI of revision 4bde232) gives 0.025 ps a cycle over
cycles 7 to 21 for 1.5 ps, and 0.92 ps taken back in the first four.

Bench ``pfd_offset.sp`` now reads the PFD's pulse widths on the flip-flop
outputs rq and fq, which up and dn follow through their skewed drivers: at tt
UP lasts 46.5 ps and DN 47.4 ps at zero offset, and the reset pulse is
47.0 ps (hand run, schematic); at ss 62.5, 63.3 and 62.9 ps.

The following table gives the transistor runs with the mended start, from the
sign-off run of revision c43d7b8 (bench loop, schematic, worst seed).

.. list-table::
   :header-rows: 1

   * - corner
     - first offset, last offset
     - slope, last 15 of 22
     - locked
     - static phase error
     - spur
     - power
   * - tt
     - 7.74, 9.29 ps
     - 0.085 ps a cycle
     - 1
     - 8.81 ps
     - -48.4 dBc
     - 9.01 mW
   * - ss
     - 24.75, 18.40 ps
     - 0.130 ps a cycle
     - 0
     - 17.19 ps
     - -56.2 dBc
     - 7.58 mW
   * - ff
     - -3.03 ps, see the bench log
     - 0.157 ps a cycle
     - 0
     - 1.66 ps
     - -46.7 dBc
     - 11.64 mW

The transistor loop's own lock offset is not the settling run's: at tt the
run started 1.5 ps beyond the settled 5.57 ps and climbed to 9.29 ps, so the
start was about 4 ps short of the transistor loop's lock and the 1.5 ps
displacement was lost in that (``correction_ok`` 0 at tt and ff, 1 at ss).
Lock holds at tt only, with the slope near its limit; at ss and ff the runs
are still settling, and their static phase errors are read from runs that
have not passed the slope test. Bench step in the same run gave 5.96 % and
14.98 % at tt, its first sample -0.983 of the step, the transistor loop
overshooting to 0.237 of the step against the model's 0.132.

The transistor run now starts from the pump bench's zero-charge offset instead
of the settling run's end, so that its whole chain runs beside the settling
run (design review, DR-29, first half). At tt the two agree within 0.03 ps
(5.39 and 5.42 ps), and the transistor run climbed nearly as before (7.74 to
9.29 ps): 7.57 to 9.31 ps, 0.089 ps a cycle, locked, 8.82 ps, -48.4 dBc and
9.01 mW (hand run of bench loop at tt, revision af04a22). While it climbs,
vctrl falls 2 to 3 uV a cycle, the charge that pump 1 takes off C1 at those
offsets by the pump bench's own slope, so the climb is the loop correcting a
start vctrl off the transistor loop's own lock vctrl, not a different lock
offset.

Three terms put that start off the transistor loop's own lock vctrl (DR-29,
second half). Each was found in the waveforms of the runs above and is now
taken into the start, all at the loop's bias and with the corner's seed:

* vmid after the supply ramp. Every core deck ramps the supply from zero in
  200 ps with the bias block's window-centre divider (2 x 100 kOhm, 2 pF)
  preset at vdd/2. During the ramp the divider pulls vmid 0.197 mV below
  vdd/2 at tt, and it comes back with a 100 ns time constant. vmid moves the
  bias lines at 0.8 of vctrl's gain (DC runs of the bias block at tt: +0.5 mV
  on vmid moves vbp by +0.237 mV and vbn by -0.113 mV, +0.5 mV on vctrl moves
  them by +0.293 and -0.140 mV), so every core run read a ring about 1.4 MHz
  faster than the settled one, the gain runs of the fit among them, and the
  ring of a transistor run slowed by about 0.15 MHz over its 22 cycles. Each
  core deck now starts vmid at vdd/2 plus the drop that the bias block alone
  shows on the same ramp at the corner (``vmid_ramp.sp``, one run of about a
  CPU second a bench). The whole loop then sits within 1.2 uV of vdd/2 after
  the ramp at tt, against 2 uV between the two decks' drops.
* Pump 2's charge. At pump 1's zero-charge offset pump 2 still delivers its
  own net charge, because its devices draw other offsets: -0.082 fC a cycle
  at tt (seed 2), -0.230 fC at ss (seed 5) and -0.045 fC at ff (seed 3),
  from the pump bench, which now holds pump 2's output at the loop's vbp and
  integrates its current as it does pump 1's. In lock that is a DC current
  into vbp's output resistance rz: -81 uV on vbp at tt, which the loop makes
  up with vctrl, so its lock vctrl lies +63.5 uV (tt), +198.8 uV (ss) and
  +33.4 uV (ff) from the fitted tuning's (``transistor.lock_shift``:
  -kbp q F_REF rz / kvco_ctrl).
* The release kick. When hold falls, the bias block's preset switches turn
  off and the PFD leaves reset, and vctrl steps up by 56.4, 34.6 and 84.3 uV
  at tt, ss and ff (the transistor runs, across their release). A bench of
  the bias block, PFD, pumps and C1 with the rings' gate loads, one hold line
  and no clocks (``release_kick.sp``, seconds of CPU) gives 56.6, 35.1 and
  84.5 uV, and the start puts vctrl at the end of hold that much below the
  lock vctrl.

The following table gives the transistor runs of bench loop with these terms
taken in one after another (hand runs of ``signoff sim``, schematic, worst
seed, 22 cycles from the zero-charge offset plus 1.5 ps). The first rows
are the runs of revision af04a22, the second add the settled vmid and pump
2's charge, and the third are revision 0b486ed, which adds the release kick.

.. list-table::
   :header-rows: 1

   * - start
     - corner
     - offsets, first to last
     - slope, last 15 of 22
     - locked
   * - fitted vctrl, vmid preset at vdd/2
     - tt / ss / ff
     - 7.57 to 9.31 ps / see failure notes / see failure notes
     - 0.089 / 0.148 / 0.168 ps a cycle
     - 1 / 0 / 0
   * - vmid settled, pump 2's charge
     - tt / ss / ff
     - 7.66 to 8.11 ps (9.42 at cycle 9) / 23.54 to 22.09 ps / -3.60 to
       -2.54 ps (-1.01 at cycle 9)
     - 0.099 / 0.011 / 0.114 ps a cycle
     - 1 / 1 / 0
   * - and the release kick (0b486ed)
     - tt / ss / ff
     - 7.64 to 6.13 ps / 23.55 to 21.20 ps (20.98 at cycle 13) / -3.63 to
       -6.53 ps
     - 0.064 / 0.004 / 0.044 ps a cycle
     - 1 / 1 / 1

With all three terms the transistor loop locks at every corner. Read from
those runs, the static phase error is 6.56 ps at tt, 21.07 ps at ss and
6.36 ps at ff, the spur -51.4, -48.2 and -59.9 dBc, and the power 9.01,
7.58 and 11.64 mW. At ss the row static_phase_error was then missed by the
pumps' switching charge, described above, until the stronger dummy follower
of section 15. At tt the run
still falls about 0.07 ps a cycle from start to end, a start about 8 uV
(0.07 MHz) off, which is what the fit's own reading leaves: the gain run's
start segment counts as settled within 0.05 % (2 MHz). The first offset
lies 0.5 to 0.9 ps beyond the intended start at every corner, a phase error
that the loop takes back within about four cycles, so the displacement's
correction is seen at ss and ff (1.65 and 1.43 ps back in four cycles) but
not at tt (0.31 ps), where the 0.07 ps a cycle runs the other way.

Bench step starts the same way. The following table gives its agreement
and both overshoots (hand runs at revision 0b486ed, against the fresh-clone
CI run of dde3c5e from the earlier start).

.. list-table::
   :header-rows: 1

   * - corner
     - agreement, % of the step
     - relative agreement
     - overshoot, transistor loop / model
     - earlier start: agreement, relative
   * - tt
     - 4.56 %
     - 11.68 %
     - 0.165 / 0.132
     - 5.96 %, 14.98 %
   * - ss
     - 0.36 %
     - 0.97 %
     - 0.116 / 0.115
     - 9.18 %, 23.01 %
   * - ff
     - 12.88 %
     - 30.58 %
     - 0.143 / 0.149
     - 11.35 %, 26.63 %

Most of the overshoot's difference in DR-32 was the start's error: the
overshoots now agree at every corner. At ff the transistor loop's response
still lags the model's over the first 12 edges (-0.221 of the step at edge 8
against -0.040), so the model's bandwidth reads high there and the relative
agreement misses its limit; that term is the seed's pump current (section
15). Its transistor run now ends 0.5 ns after the
twentieth compared edge, 19 cycles after the first, instead of 21 cycles:
23.8 against 31.6 CPU minutes at tt.

11. Maximum time step
=====================

Every run of a bench takes the bench's own maximum step, set in one table
(``STEPS`` in ``sim/deck.py``). Each run folder gets a ``step.spice`` with
``tmax`` as a netlist parameter and as a control vector, and every deck,
hand-run block benches included, reads its step from there. A run that sets
another run's start always has the same step as that run, because a start
computed at 1 ps and run at 2 ps moves the loop's offsets by 3 to 3.5 ps
(section 10). Hand-run benches keep 1 ps. ``make step-check BENCH=... CORNER=...``
runs a bench at 1 ps for the comparison below, and ``python3 -m
sim.stepcompare`` sets the row figures of the two runs side by side.

A bench moves to 2 ps only where none of its row figures moves by more than
0.1 % of its value. A time may move 0.3 ps, and a figure that is itself a
percentage 0.1 points. The following table gives the row figures of each bench
at 1 ps and at 2 ps (hand runs of ``signoff sim`` at revision 02225d7,
schematic, each pair run side by side on the shared cores).

.. list-table::
   :header-rows: 1

   * - bench, figure
     - tt, 1 / 2 ps
     - ss, 1 / 2 ps
     - ff, 1 / 2 ps
   * - osc, range_low_ghz
     - 2.3140 / 2.3138
     - 2.1233 / 2.1232
     - 2.8111 / 2.8108
   * - osc, range_high_ghz
     - 6.0149 / 6.0121 (-0.047 %)
     - 5.0579 / 5.0564 (-0.030 %)
     - 7.1430 / 7.1382 (-0.067 %)
   * - osc, band_overlap_pct
     - 41.746 / 41.715
     - 44.871 / 44.850
     - 35.053 / 35.011
   * - osc, drift_margin_pct
     - 12.138 / 12.150
     - 11.202 / 11.215
     - 7.729 / 7.745
   * - osc, order states and release order
     - 8 and 1 at both
     - 8 and 1 at both
     - 8 and 1 at both
   * - spacing, worst_error_ps
     - 3.464 / 3.486
     - 4.827 / 4.813
     - 3.834 / 3.843
   * - model, bandwidth_min_mhz
     - 9.976 / 9.996 (+0.20 %)
     - not run at 2 ps
     - not run at 2 ps
   * - model, bandwidth_max_mhz
     - 10.653 / 10.642 (-0.10 %)
     - not run at 2 ps
     - not run at 2 ps
   * - model, phase_margin_deg
     - 71.65 / 71.74 (+0.13 %)
     - not run at 2 ps
     - not run at 2 ps
   * - loop, locked and count
     - 1 / 1
     - not run at 2 ps
     - not run at 2 ps
   * - loop, offset_slope_ps_per_cycle
     - 0.0848 / 0.0825
     - not run at 2 ps
     - not run at 2 ps
   * - loop, static_phase_error_ps
     - 8.808 / 8.662 (-0.15 ps)
     - not run at 2 ps
     - not run at 2 ps
   * - loop, ref_spur_dbc
     - -48.447 / -48.537 (-0.19 %)
     - not run at 2 ps
     - not run at 2 ps
   * - loop, power_mw
     - 9.008 / 9.010
     - not run at 2 ps
     - not run at 2 ps
   * - step, model_error_pct
     - 5.959 / 5.593 (-0.37 points)
     - not run at 2 ps
     - not run at 2 ps
   * - step, model_error_rel_pct
     - 14.98 / 14.09 (-0.89 points)
     - not run at 2 ps
     - not run at 2 ps

Benches osc and spacing therefore run at 2 ps. Bench model stays at 1 ps,
because its bandwidth and margin move by 0.10 to 0.20 % at tt. Bench loop
stays at 1 ps for its spur, whose vbp ripple of 0.26 mV moves by 1 % (0.09 dB),
though its static phase error moves only 0.15 ps and its power 0.02 %. Bench
step stays at 1 ps, because its agreement moves by 0.37 and 0.89 points. Once
a bench failed the test at tt it was not run at 2 ps at ss and ff. The
following table gives the CPU minutes of the same pairs.

.. list-table::
   :header-rows: 1

   * - bench
     - tt, 1 / 2 ps
     - ss, 1 / 2 ps
     - ff, 1 / 2 ps
   * - osc
     - 29.6 / 16.0
     - 26.0 / 17.4
     - 29.3 / 19.9
   * - spacing
     - 12.5 / 7.0
     - 9.4 / 5.8
     - 10.3 / 6.6
   * - model
     - 14.7 / 8.7
     - not run at 2 ps
     - not run at 2 ps
   * - loop
     - 56.3 / 34.8
     - not run at 2 ps
     - not run at 2 ps
   * - step
     - 36.2 / 20.7
     - not run at 2 ps
     - not run at 2 ps

The three benches kept at 1 ps were then run at 1.5 ps, every run of each
at that step (``make step-check STEP_PS=1.5``), beside their 1 ps runs. The
following table gives the figures that moved most (hand runs of ``signoff
sim`` at revision af04a22, schematic, all pairs side by side on the shared
cores, so their CPU minutes run high).

.. list-table::
   :header-rows: 1

   * - bench, figure
     - tt, 1 / 1.5 ps
     - ss, 1 / 1.5 ps
     - ff, 1 / 1.5 ps
   * - model, bandwidth_min_mhz
     - 9.9743 / 9.9772 (+0.03 %)
     - 9.2740 / 9.2523 (-0.23 %)
     - 10.660 / 10.652 (-0.08 %)
   * - model, bandwidth_max_mhz
     - 10.653 / 10.677 (+0.23 %)
     - 9.5947 / 9.5779 (-0.18 %)
     - 11.119 / 11.159 (+0.36 %)
   * - model, phase_margin_deg
     - 71.654 / 71.769 (+0.16 %)
     - 73.747 / 73.566 (-0.25 %)
     - 70.551 / 70.536 (-0.02 %)
   * - model, CPU minutes
     - 11.9 / 9.6
     - 11.2 / 8.3
     - 12.6 / 9.4
   * - loop, ref_spur_dbc
     - -48.446 / -48.207 (+0.49 %)
     - not compared
     - not compared
   * - loop, static_phase_error_ps
     - 8.815 / 8.968 (+0.15 ps)
     - not compared
     - not compared
   * - step, model_error_pct
     - 5.957 / 6.175 (+0.22 points)
     - not run at 1.5 ps
     - not run at 1.5 ps
   * - step, model_error_rel_pct
     - 14.98 / 15.57 (+0.59 points)
     - not run at 1.5 ps
     - not run at 1.5 ps

At tt the loop bench's 1 ps figures are those of a lone hand run at the same
revision, and its transistor run took 27.5 CPU minutes alone against 22.9 at
1.5 ps beside the other runs. At ss and ff the loop bench's transistor runs at
1.5 ps failed the lock test (0.139 and 0.160 ps a cycle) as they do at 1 ps,
so their static phase error and spur were not printed. A row figure of each
bench moved by more than the test allows at 1.5 ps, as at 2 ps, so the three
keep 1 ps.

The settling run of bench loop sets no other run's start, since the
transistor run now starts from the PFD and pumps' own zero-charge offset
(section 10), so it has a step of its own (``settle`` in ``STEPS``). ``make
settle-check CORNER=...`` fits the blocks once and runs the settling run at
1 ps and at its own step side by side, and ``python3 -m sim.stepcompare
settle`` compares the two. The following table gives its figures (hand runs
at revision 4eb257f, schematic around the fitted oscillator and divider, worst
seed, KLU).

.. list-table::
   :header-rows: 1

   * - settling run, figure
     - tt, 1 / 2 ps
     - ss, 1 / 2 ps
     - ff, 1 / 2 ps
   * - settle_locked
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - settle_offset_ps
     - 5.567 / 5.420 (-0.147 ps)
     - 22.401 / 22.411 (+0.010 ps)
     - -5.069 / -5.152 (-0.083 ps)
   * - settle_slope_ps_per_cycle
     - 0.0281 / 0.0253
     - 0.0394 / 0.0384
     - 0.0123 / 0.0097
   * - settle_vctrl_v
     - 0.341654 / 0.341651
     - 0.324764 / 0.324761
     - 0.366371 / 0.366368
   * - CPU minutes
     - 13.6 / 7.9
     - 13.7 / 7.9
     - 13.5 / 7.8

Every figure stays inside its limit, so the settling run takes 2 ps. Its
1 ps figures are those of the CI run of revision 193005e to the fourth digit,
made with the default solver.

Every transient run now uses the KLU solver (``.options klu`` in each run
folder's ``step.spice``, left out of a deck with a noise analysis, which KLU
breaks). On 3 ns of a timing run of the whole loop at tt the waveforms of the
two solvers differ by at most 1.4 uV, and KLU took 34.8 and 35.5 CPU seconds
against 39.1 and 39.8 with the default solver (two copies of each side by
side, hand run). Bench model at tt with KLU gave bandwidth 9.974 and
10.653 MHz and margin 71.654 degrees, against 9.976, 10.653 and 71.654 in
the CI run of 193005e (-0.017 % at most), and bench spacing at tt gave every
seed's error unchanged (worst 3.4856 ps).

A timing run of the whole loop now ends 0.2 ns after fb's first rise past
4.5 ns (``stop when`` in ``loop.sp``) instead of at 9.2 ns, since nothing is
read after that edge. Rerun from the CI's timing run at tt (revision
193005e), it read fb's edge, the ring frequency and vctrl at the release and
the buffer delay to every printed digit, and ended at 7.56 ns.

12. Logic
=========

The logic in ``rtl/`` is synthesisable SystemVerilog, one module a file,
clocked by the 250 MHz reference and reset asynchronously by ``rst_n``. The
top, ``pll_ctrl``, holds the register block (``pll_regs``), the sequencer
(``pll_seq``), the band search (``band_search``), the feedback counter
(``fb_count``) and the lock detector (``lock_detect``). Everything that
samples the feedback does it on fb's falling edge, 2 ns from the reference
edge at lock, and only a Gray-coded count crosses into the reference domain.
The logic compiles in Icarus 13 with ``-g2012`` and synthesises in Yosys
through read_slang to 999 generic cells, 169 of them flip-flops, with no latch (``make
rtl``, which also runs the RTL's own smoke bench ``tb/smoke_tb.sv``).

The register block is written at the reference's rising edge. The following
table gives its map.

.. list-table::
   :header-rows: 1
   :widths: 8 14 12 66

   * - Address
     - Register
     - Access
     - Bits
   * - 0
     - CTRL
     - read, write
     - [1:0] ratio (0 for N = 14, 1 for 16, 2 for 18, 3 reserved and run at
       16; reset 1), [2] band override enable (reset 0), [5:3] override band
       (reset 3), [7] restart (write 1 for a full restart from bias, reads 0)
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

A write that changes the ratio, the override enable or the override band
restarts the loop at the search, and a restart returns it to bias. The
sequencer's states follow, in the order of a cold start.

.. list-table::
   :header-rows: 1
   :widths: 6 12 10 72

   * - Code
     - State
     - hold, go
     - Action and exit
   * - 0
     - BIAS
     - 1, 0
     - 40 cycles (160 ns), so the hold preset settles from an empty C1
   * - 1
     - RELEASE
     - 1, 1
     - 8 cycles, then the synchronised order code: 0001 goes on to SEARCH,
       another code to RETRY, and a wrong code after 4 retries to FAILED
       with order failed
   * - 2
     - RETRY
     - 1, 0
     - 4 cycles with the rings held, then RELEASE
   * - 3
     - SEARCH
     - 1, 1
     - the band search, vctrl held at its preset; search failed goes to
       FAILED, with the override enabled the search is skipped
   * - 8
     - RECOVER
     - 1, 1
     - 24 cycles before a search entered with the loop closed, so vctrl is
       back at its preset before the first count
   * - 4
     - PRESET
     - 1, 1
     - 24 cycles in the chosen band, then LOCKWAIT
   * - 5
     - LOCKWAIT
     - 0, 1
     - loop closed; lock goes to LOCKED, and after 512 cycles (2.05 us)
       without lock the neighbouring band is tried once (the faster one when
       the last window counted slow), then FAILED with search failed
   * - 6
     - LOCKED
     - 0, 1
     - locked; a loss of lock sets the sticky status and returns to the
       search through RECOVER
   * - 7
     - FAILED
     - 1, 1 or 0
     - never claims lock; left only by a restart or a register change

The band search is binary over the three bits, most significant first. Each
trial band settles for 4 cycles and is counted over 32 reference cycles, and
a count above 32 (the oscillator fast) clears the bit. The final count keeps
the nearer of the result and the band above it, each counted over 64 cycles.
Band 7 is flagged as out of reach only when it counts more than 8 slow of
64, and band 0 only when it counts more than 8 fast, because the edge bands
still tune 12.5 % past their preset with the drift taken off (DR-34, section
7). Lock needs four 32-cycle windows in a row that count within one of 32,
and 32 cycles of the PFD's win, synchronised and ignored while hold is high.
Once locked, an accumulator adds each cycle's count less one, and two cycles
of slip end lock. A watchdog in the fb domain samples a toggle of the
reference on fb's falling edge and raises ``ref_lost`` after 3 fb cycles
with no reference edge. ``hold`` and ``locked`` take ``ref_lost``
combinationally, so the loop is held at once, without a reference clock.

A reset test (``tb/reset_test.sv``, Icarus) releases reset once with fb
running and once with fb stopped, and counts every output bit, the four
register reads included, that is still unknown one cycle later. Bench logic
prints the count as ``reset_unknowns``.

13. Cold start and lock time
============================

The loop model runs the logic inside it through d_cosim (``model/
coldstart.sp``). Icarus runs ``tb/cosim_top.sv``, which holds ``pll_ctrl``
with one input vector (ref, fb, win) and one output vector (band, select,
hold, go and the status pins), every bridge and gate delay in picoseconds.
Beside the logic the wrapper holds two bench drivers: the register writes of
a case, and a stand-in for the ring order samplers whose code settles 2 ns
after go and reads wrong on a case's first releases. It reports every
search count, every fb edge and every change of the logic's outputs to the
log, from which bench logic and bench model read their figures.

The cold-start deck adds four parts to the loop model of section 8. The
oscillator (``model/bands.va``) carries every band's tuning about the middle
of the window. A band that a ratio's gain run fitted keeps that fit, and
every other band takes its frequency at the middle from the band sweep and
the relative slope of the nearest fitted band. The hold preset pulls vctrl
to vdd/2 through the bias block's two resistors in parallel (1.5 and 2.0
kOhm, scaled by the corner), with the switches' on-resistance left out. The
detector (``model/detector.sp``) resets both flip-flops while hold is high,
as the transistor PFD does, and gives win from a window of 42.5, 47.5 and
37.5 ps at tt, ss and ff (PFD bench ``pfd_window.sp``, section 6). The
divider (``model/ratio_divider.sp``) counts by 14, 16 and 18 side by side
and passes the one that the select lines choose. A ratio without a fit of
its own takes the pump tables and vbp path of the nearest fitted ratio. The
run starts with C1 empty and reset released at 2 ns.

The deck runs at a 10 ps maximum step with the oscillator bounding its own
step to 20 points a cycle, because d_cosim steps Icarus at every analog time
point (failure notes, section 11). The N = 16 cold start at tt locked at
1.787003 us at that step and at 1.787001 us at 1 ps (hand runs, fits of
bench model at tt), and every search count agreed within one. A 4 us run
costs 25 to 34 CPU seconds.

Lock time runs from the release of reset to the lock flag. The sequence is
set by the logic's cycle counts, and the loop acquires inside the four lock
windows, so the time is the same at every corner and ratio where the search
lands. The search takes 0.18 us more than the plan gave it, because both
candidates of the final count are counted, and the acquisition ends inside
the lock windows, so the whole start is 0.5 us under the plan. The following
table gives the budget by phase against the N = 16 cold start at tt (bench
model, hand run, model fitted to the schematic).

.. list-table::
   :header-rows: 1

   * - Phase
     - Budget, us
     - Measured, us
     - Cycles
   * - bias and ring start (BIAS, RELEASE)
     - 0.2
     - 0.199
     - 40 + 8, and the band's first setting
   * - band search, three steps and the final counts
     - 0.8
     - 0.976
     - 3 x 36 + 2 x 68
   * - preset in the chosen band
     - included in acquisition
     - 0.096
     - 24
   * - acquisition and lock detection, overlapped
     - 0.8 + 0.5
     - 0.516
     - 4 windows of 32
   * - total (limit 3.0)
     - 2.3
     - 1.787
     -

Bench model runs the cold start at N = 14, 16 and 18 at its corner. The
following table gives the lock times and the bands the search landed in,
from hand runs of bench model (model fitted to the schematic), which the
fresh-clone CI run of revision 6ac01e4 repeated to every printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - N = 14
     - N = 16
     - N = 18
   * - tt
     - 1.787 us, band 1
     - 1.787 us, band 3
     - 1.787 us, band 5
   * - ss
     - 1.787 us, band 4
     - 1.787 us, band 6
     - 1.515 us, band 7
   * - ff
     - 1.787 us, band 0
     - 1.787 us, band 1
     - 1.787 us, band 3

At tt and N = 18 bands 5 and 6 count 62 and 66 of 64, a tie that keeps the
lower band, and band 5 reaches 4.5 GHz inside the window. At ss and N = 18
the search ends in band 7 with no band above it to count, so it locks 0.27
us sooner. Bench model runs each cold start for 3.2 us, so a lock time
under the 3 us limit is always read.

Bench logic runs the model fitted at tt (its N = 16 fit alone) with the
logic, and checks every case itself. Every case checks each search count
against its band's fitted frequency at the preset within one count, fb's
period while held against the selected N within 1 %, and, at each rise of
locked, that the last 16 fb edges lay within 40 ps of the reference. The
following table lists the cases and what each adds.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Case
     - Checks
   * - cold_n14, cold_n16, cold_n18
     - lock, the band nearest the target, no flag, lock held to the end
   * - override
     - no search, the written band kept, lock
   * - reference_loss
     - a 200 ns gap in the reference after lock: hold within 5 fb cycles of
       the first missing edge, lock dropped and recorded, lock again
   * - cycle_slip
     - 6 pC into vctrl after lock: lock dropped and recorded, a new search
       whose counts agree, lock again
   * - ratio_change
     - N = 18 written after lock: lock dropped, a new search at N = 18, lock
       again
   * - order_retry
     - two wrong order codes: three releases, then lock
   * - order_failure
     - every code wrong: order failed, never locked
   * - unreachable
     - a target twice the reach above band 7, 48 counts of 64 (6.4 GHz at
       tt): search failed, never locked
   * - edge_inside, edge_outside
     - band 7 counting 2 inside and 3 outside its reach: lock in band 7, and
       search failed with no lock
   * - window_sweep
     - after lock, 3 ps rms of seeded per-cycle jitter on the reference and
       a leakage ramp that moves fb 25 ps or more either side of it: lock
       held throughout

14. Noise budget
================

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the random jitter is an estimate. It is built from the rings'
impulse sensitivity, measured with charge kicks in transient, and from device
noise densities, taken with ``.noise`` at bias points along the cycle. Each
source is shaped by the fitted model's loop at the corner and N = 16 and
integrated from 1 to 100 MHz (``sim/phasenoise.py``, ``sim/budget.py``).
Bench model runs the budget at every corner and prints ``jitter_rms_ps``
with each source's share. No noiseless transient run is read as jitter.

14.1 Impulse sensitivity
------------------------

The kick bench (``benches/kick.sp``) holds the TRO with its converters,
release and divider at 4.0 GHz, with vbp, vbn and vbf held by ideal sources
at the bias block's levels for vctrl at the N = 16 lock point. The levels
come from an operating point of the bias block with the twelve cells as its
load (``benches/bias_fm.sp``), so that the kicks see the cells and
converters alone (DR-37). Forty kicks of 0.4 fC, triangles of 2 ps base,
alternate between output o1n of ring 0 and the common-source node of the
same cell, one every two periods at a seeded place in the cycle from 4.5 ns.
A least-squares fit over the rising and falling crossings of all twelve
pairs gives the period and each kick's step of phase, with crossings within
0.6 of a period after a kick left out. The fit's residual is 31 to 89 fs.
A four-harmonic Fourier series of phase over charge then gives each node's
sensitivity h(x), with x measured from the rising crossing of o1p - o1n.
The other output of the pair takes h half a cycle on.

Linearity is checked by repeating the first eight kicks at half the charge.
Twice their shifts differ from the full-charge shifts by 3.5, 2.5 and 2.6 %
rms at tt, ss and ff. After the kicks the same run steps the held vbp by 2 mV
and then vbn by 2 mV, which gives each gain with the other node held. A
current step, as the osc bench uses, cannot move a node held by a source, so
the held level is stepped instead. The kick runs take a maximum step of
1.25 ps (200 points a cycle), where hand runs at tt gave shifts within 3 %
of those at 1 ps. The single-ring figure comes from a third run of the same
bench with the twelve coupling capacitors set to 1e-21 F, twenty-four kicks
and ring 0's crossings alone.

The following table gives the sensitivities and gains from the hand runs of
bench model at revision 8b7c927, with the model fitted to the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - h of o1n, dc and rms, 1e12 rad/C
     - 1.00, 9.30
     - 1.43, 12.72
     - 0.82, 7.27
   * - h of cs, dc and rms, 1e12 rad/C
     - -2.45, 4.78
     - -1.51, 3.90
     - -1.75, 5.01
   * - gain from vbp alone, GHz/V
     - -8.57
     - -6.81
     - -10.86
   * - gain from vbn alone, GHz/V
     - +17.19
     - +13.49
     - +16.08

14.2 Device noise
-----------------

Sixteen points spread over one clean period of the kick run freeze the
kicked cell (``benches/cell_noise.sp``). Every terminal is held at its level
at that point, and ``.noise`` senses the current into outn, into cs and into
outp in three runs, from 1 to 100 MHz without KLU. A device between two
sensed nodes shows alike in both. Each device's channel density is split
into white and flicker (the model's 1/f generator). White noise enters the
phase through the mean over the cycle of h squared times the density at the
same point, and flicker through the square of the mean of h times its
amplitude, so the cyclostationary weighting comes from the same points. The
twelve cells add in power. Devices are grouped as input pair, tail (with the
band units) and load (diode, tuned and fixed shares, band units and the gate
capacitors).

The bias block is one source. The bias bench adds the noise at vbp and at
vbn in amplitude through two controlled sources that carry the gains from
each node alone, so that every device of the replica amplifier, the zero
resistor, the window divider and the replica cell adds once, with its sign,
and vbn reaches all twelve tails together (DR-37). vctrl sits on C1 through
100 kOhm, and the bench's vbp node holds Rz and the cells' gates, so the
vbp path's own transfer is in the result. Its frequency noise enters at the
oscillator.

Each pump's output noise is taken with up and dn both on, its output held at
the loop's vctrl or vbp (``benches/pump_noise.sp``), and weighted by the
reset pulse's measured length over the reference period (45.0 ps of 4 ns
at tt, DR-38). Pump 1 reaches the output through C1 and the gain from vctrl,
pump 2 through Rz parallel with the vbp node's capacitance and the gain from
vbp alone. The converter's input noise is taken at the ring's common mode at
the crossing (``benches/c2c_noise.sp``), once a cycle, and turned into time
by the differential slope of the ring output there (8.4, 7.3 and 8.9 mV/ps
at tt, ss and ff). The PFD and divider have no noise run. Their term is a
bound of kT/C on ten switching nodes of 0.5 fF each, turned into time by the
PFD's edge, and it is listed in ``signoff/pending`` as not taken from
``.noise``.

14.3 Jitter by source
---------------------

The oscillator and the bias block are shaped by the loop's error transfer,
the PFD and divider by its closed-loop transfer times N, and the pumps by
their own paths. The converter is not shaped, since it follows the loop.
The reference is taken as noiseless. The following table gives each source's
integrated jitter from 1 to 100 MHz at N = 16, from the hand runs of bench
model at revision 8b7c927 (model fitted to the schematic). It is an
estimate.

.. list-table::
   :header-rows: 1

   * - Source, ps rms
     - tt
     - ss
     - ff
     - plan
   * - oscillator, input pair
     - 0.61
     - 0.87
     - 0.50
     - 2.0 in all
   * - oscillator, load
     - 0.75
     - 1.02
     - 0.61
     -
   * - oscillator, tail
     - 0.39
     - 0.31
     - 0.42
     -
   * - bias block with the vbp path
     - 2.51
     - 2.58
     - 2.34
     - 1.2
   * - of which the replica cell and Rz
     - 1.43
     - 1.40
     - 1.41
     -
   * - pump 1, weighted by its on-time
     - 0.07
     - 0.07
     - 0.07
     - 0.8 for both
   * - pump 2, weighted by its on-time
     - 0.18
     - 0.20
     - 0.17
     -
   * - PFD and divider, kT/C bound
     - 0.03
     - 0.05
     - 0.02
     - 0.5
   * - converter
     - 0.02
     - 0.04
     - 0.01
     - 0.5
   * - root sum square (limit 4.0, stretch 3.0)
     - 2.73
     - 2.93
     - 2.51
     - 2.6

Both the binding row and the stretch row hold at every corner, with ss the
worst. The bias block carries 78 to 87 % of the power. Before the replica
amplifier was scaled, the budget gave 3.39, 3.59 and 3.12 ps with the bias
block at 3.22, 3.31 and 2.99 ps (failure notes, section 12). The noise on vbp
alone at 10 MHz is 10.0, 12.9 and 8.2 nV/sqrt(Hz) at tt, ss and ff, above the
10 nV/sqrt(Hz) of the plan at ss. Rz alone gives 8.1 nV/sqrt(Hz) at tt and
10.1 at ss (4.6 kOhm at 125 C), so the plan's line can hold at ss only with
a smaller Rz and more pump 2 current (DR-19), which would move the static
phase error and the spur as well. Because the total meets both rows, that
change is left for the corners' work on the pumps.

The free-running TRO gives -87.9, -85.7 and -89.1 dBc/Hz at 1 MHz from its
cells (tt, ss, ff). At 2.73 ps and the loop's 9.01 mW at tt (loop bench,
transistor run at revision af04a22), the jitter figure of merit
10 log10((sigma / 1 s)^2 (P / 1 mW)) is -221.7 dB.

The plot below, drawn by ``sim/plots.py`` from ``noise_budget.txt`` of the
hand run of bench model at ss, revision 8b7c927, gives each source's phase
noise after the loop at the worst corner.

.. image:: phase_noise.png

14.4 Coupled-ring expressions
-----------------------------

The reference paper's expressions for one, two and three coupled rings
(Wang and Dai, Section III, expressions (4), (8) and (9)) are evaluated in
``sim/coupled.py``. M is 4 Cc w0 As / Ibias with As the second-harmonic
amplitude of the common-source node over the clean period of the kick run
and Ibias the held cell's tail current averaged over its bias points. The
gate-to-source delay is twice the phase of the cell's input fundamental less
the phase of its common-source second harmonic. The expression for three
rings is used as printed, det(P^2 + C^3), which is the one reading that gives
the paper's 7.4 dB at M = 0.2 and a delay of 40 degrees (7.14 dB here) and
does not move with the offset. It grows without bound as M falls, so it is
read only near M of 0.1 to 0.2.

The single-ring figure is ring 0 of the kick bench with the coupling
capacitors removed, its four cells at its own bias points and sensitivity.
``ring_coupling_gain_db`` is its phase noise at 1 MHz less the TRO's, a
figure with no limit. It compares four cells with twelve, so 4.8 dB of it is
the power. The following table sets the runs beside the expressions (hand
runs of bench model at revision 8b7c927).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Cc, fF
     - 30.0
     - 34.5
     - 25.5
   * - cs second harmonic, mV
     - 19.6
     - 10.5
     - 29.6
   * - tail current a cell, uA
     - 373
     - 302
     - 481
   * - M
     - 0.158
     - 0.121
     - 0.158
   * - gate-to-source delay, degrees
     - 44.3
     - 52.9
     - 32.8
   * - three rings over one, expressions, dB
     - 8.57
     - 9.72
     - 10.65
   * - single ring at 1 MHz, runs, dBc/Hz
     - -77.5
     - -79.7
     - -75.0
   * - ring_coupling_gain_db, runs
     - 10.39
     - 5.96
     - 14.09

The runs and the expressions agree in size at tt but not in their spread.
The single ring runs at 3.56, 3.75 and 3.43 GHz without the coupling's load
(tt, ss, ff), with its own swing and sensitivity, and at ff its
common-source sensitivity is more than ten times the TRO's, so the single-ring
figure is not at the same operating point as the TRO's. The paper's model
takes ideal hard-limiting cells with resistive loads.

15. Switching charge of the pumps
=================================

The steered pumps idle into a dummy node, which a follower holds at vctrl.
While both pumps idle, the difference of their UP and DN currents flows
into the follower, and the follower's output resistance turns it into an
offset of the dummy node from vctrl. Each time a pump steers to vctrl, its
drain node moves by that offset, and the drain's capacitance carries the
charge into vctrl, with the same sign for the source and the sink. At ss the
pumps' UP and DN differ by about 4 % at the N = 16 lock point, and the
offset was 16 mV with no mismatch and 27 mV at seed 5, the bulk of the
charge in DR-44.

The following table gives the dummy node's offset and the pump bench's
figures at ss for the follower at its earlier size and at 2, 4 and 8 times
its fins and current (hand runs of the pump bench deck on the schematic with
each follower size, at the loop's bias of the fresh-clone CI run of revision
8d70bf8, 1 ps, the dummy offset averaged over the run; the
DC column is an operating point with both pumps idle and no mismatch).

.. list-table::
   :header-rows: 1

   * - follower
     - DC offset, no mismatch
     - offset in the run, no mismatch / seed 5
     - charge at zero offset, no mismatch / seed 5
     - static phase error, no mismatch / seed 5
   * - earlier size
     - 17.1 mV
     - 16.2 / 27.2 mV
     - 0.384 / 0.645 fC
     - 14.20 / 21.17 ps
   * - 2 times
     - 10.1 mV
     - not run
     - not run
     - not run
   * - 4 times
     - 5.6 mV
     - 5.4 / 10.8 mV
     - 0.278 / 0.482 fC
     - 10.27 / 15.79 ps
   * - 8 times
     - 3.0 mV
     - 2.9 / 6.2 mV
     - 0.255 / 0.436 fC
     - 9.33 / 14.22 ps

The follower now runs at 4 times its earlier current, about 22 uA in each
of its four branches at tt (0.046 mW more at tt). Eight times gains only
1.6 ps more at seed 5, because the rest of the charge comes from the
switches' own injection and from UP and DN unequal over the reset pulse.
The follower's own offset with the pumps steered to vctrl is under 0.2 mV
at tt and ss at the lock vctrl, so the offset was the idle current, not the
follower's matching. At tt and ff the offset sits within 4 mV at every
seed.

The worst of seeds 1 to 8 changes with the follower. The following table
gives the pump bench's static phase error of each seed at each corner with
the follower at 4 times (same runs).

.. list-table::
   :header-rows: 1

   * - seed
     - tt
     - ss
     - ff
   * - 1
     - 0.77 ps
     - 12.20 ps
     - -1.11 ps
   * - 2
     - 3.71 ps
     - 10.67 ps
     - 1.06 ps
   * - 3
     - -1.37 ps
     - 4.73 ps
     - -4.20 ps
   * - 4
     - -0.18 ps
     - 5.10 ps
     - -3.59 ps
   * - 5
     - 3.87 ps
     - 15.79 ps
     - 2.10 ps
   * - 6
     - -1.08 ps
     - 5.24 ps
     - -4.26 ps
   * - 7
     - 2.69 ps
     - 8.22 ps
     - 1.00 ps
   * - 8
     - 0.01 ps
     - 5.00 ps
     - -5.89 ps

Benches loop and step now draw seed 5 at tt and ss and seed 8 at ff.

The following table gives bench loop and bench step with the follower at 4
times and the model's pumps scaled by the seed's charge per ps (hand runs of
``signoff sim`` at 1 ps, the three corners of each bench at once on 8 shared
cores beside the crossings; seeds 5, 5 and 8). The fresh-clone CI run of
revision 58ca763 gave the same figures, and bench step there gives the
linear loop of seed 8 at ff 4.90 MHz and 56.1 degrees, against 10.96 MHz
and 68.9 degrees without draws.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - locked, slope of the last 15 offsets
     - 1, 0.033 ps a cycle
     - 1, 0.008 ps a cycle
     - 1, 0.079 ps a cycle
   * - static phase error
     - 4.22 ps
     - 14.59 ps
     - 5.86 ps
   * - zero-charge offset of the pump bench
     - 3.87 ps
     - 15.79 ps
     - -5.89 ps
   * - spur
     - -50.5 dBc
     - -49.2 dBc
     - -63.9 dBc
   * - power
     - 9.18 mW
     - 7.67 mW
     - 11.76 mW
   * - pump 1 gain against its table, source / sink
     - 1.217 / 1.237
     - 1.086 / 1.062
     - 0.375 / 0.370
   * - pump 2 gain against its table, source / sink
     - 1.220 / 1.264
     - 1.080 / 1.081
     - 0.387 / 0.368
   * - step agreement, % of the step
     - 1.49 %
     - 3.52 %
     - 0.43 %
   * - relative step agreement
     - 4.42 %
     - 9.53 %
     - 0.84 %
   * - overshoot, transistor loop / model
     - 0.120 / 0.114
     - 0.089 / 0.114
     - 0.033 / 0.037

Every row of both benches is met at every corner. Seed 8 at ff delivers
0.37 of the table current per ps of offset, so its loop is about three
times slower than the loop without draws and barely overshoots, and the
slope of its last 15 offsets is the largest of the three corners. The
pump reference's sensitivity to its draws (failure notes, section 13) is
the next thing to mend in the pumps. Bench model still judges bandwidth and
phase margin on the loop with no draws.

16. Crossings of the operating ranges
=====================================

The corners of the sign-off run put slow devices with high passives at
125 C and fast devices with low passives at -40 C. ``make crossings`` runs
benches osc, spacing and model once more where those ranges cross, outside
CI, each case into its own folder under ``build/crossings``:

* slow and cold: ss devices, 0.665 V, -40 C, passives +15 %;
* fast and hot at low supply: ff devices, 0.665 V, 125 C, passives -15 %;
* passives against devices: ss devices with passives 15 % low, and ff
  devices with passives 15 % high, each at its corner's supply and
  temperature.

The summary Crossings of the operating ranges holds every row of each case
as ``signoff sim`` judged it, generated by ``sim/crossings.py`` from the runs of revision
2f1ef21, four cases at once on 8 shared cores beside hand runs of the loop
and step benches. The following table gives what each case showed.

.. list-table::
   :header-rows: 1

   * - case
     - rows judged
     - findings
   * - slow and cold
     - none
     - Bench osc stops on its own settling guard: the preset segments of
       bands 0 to 2 still move at the end of their gain runs. Its printed
       figures show the oscillator working, 1.96 to 4.87 GHz with 22.1 %
       band overlap and a drift margin of 0.84 %. Bench spacing stops
       because the ring gave 2 edges in its first 2.6 ns at band 0. Bench
       model stops because its pump-table run finds no operating point,
       with the earlier follower too.
   * - fast and hot at low supply
     - osc and model rows met
     - 2.60 to 6.05 GHz, bandwidth 12.16 to 12.74 MHz, margin 66.9 deg,
       jitter 2.72 ps. Bench spacing stops on its settling guard (seed 1
       still moving 0.252 ps over its last two periods).
   * - ss devices, passives low
     - every row but phase_spacing met
     - Drift margin 5.36 %, bandwidth 9.01 to 9.61 MHz, margin 63.1 deg,
       jitter 2.83 ps; phase spacing 5.05 ps, as at the corners.
   * - ff devices, passives high
     - model rows met
     - Bandwidth 8.21 to 8.81 MHz, 0.21 MHz over its limit, and jitter
       3.001 ps, just over the 3 ps stretch line. Bench osc stops on its settling guard
       at band 0's low edge. Phase spacing 3.60 ps.

Each stop is a guard of the bench that cannot decide, not a row that reads
met, so each stands in ``signoff/pending`` under a key that names its case.


17. Logic through the OpenROAD flow
===================================

Bench flow runs the kit's stock OpenROAD flow (``$FLOW_HOME``, platform
asap7) on the logic from synthesis to the finish report, with
``flow/config.mk`` and ``flow/constraint.sdc``. It routes in a fresh work
folder, ``orfs`` under the bench's own run folder, on every run: the flow's
stages depend on their inputs' results and not on the configuration, so a
work folder kept from an earlier run would give that run's reports after a
change to the configuration or the constraints. Each report the bench reads
must be newer than the run's start, and one that is missing or older stops
the bench. The following table gives the settings and the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 30 24 46

   * - Setting
     - Value
     - Reason
   * - synthesis corner
     - CORNER = WC
     - the platform's default is the fast corner
   * - timing corners
     - CORNERS = slow fast, with the platform's WC and BC NLDM Liberty
     - every repair and every report sees both; setup binds at slow, hold at
       fast
   * - derate
     - early 0.95, late 1.05 (in the constraints)
     - carried into every step of the flow, and read back from its final
       constraints
   * - hold margin
     - HOLD_SLACK_MARGIN = 20 ps
     - the repair leaves 20 ps past zero at each corner
   * - clocks
     - ref_clk 4000 ps; fb 1900 ps; asynchronous to each other
     - the highest band's top at ff over 14 is 509 MHz (7.13 GHz, osc
       bench); only Gray-coded counts and synchronised flags cross
   * - uncertainty
     - 50 ps for setup, 10 ps for hold
     - one 50 ps figure for both stopped the clock-tree step (failure
       notes, section 15)
   * - inputs and outputs
     - 800 ps, a fifth of the reference period, each side; 2 fF loads
     - the register port and the analog top's flags are timed, not cut
   * - floorplan
     - 40 % utilisation, density 0.60
     - room for the hold buffers and the routes of a 1,400-cell block

The bench prints four figures read from the flow's own reports: the last
violation count of the detailed-route log, which must equal the route
metrics' ``detailedroute__route__drc_errors``; the worst setup and hold
slack over both corners from the final metrics (``finish__timing__setup__ws``
and ``finish__timing__hold__ws``, in ps on this kit, printed in ns); and the
smaller of the early and late derate in the flow's final constraints. It
also checks that the finish report's power section names both corners, so
a run that timed one corner alone cannot pass for one that timed two. The
following table gives the figures of the hand run of revision 9c26156
(``signoff sim signoff/pll.toml flow``), which the sign-off run repeats. The
runs of revision 1e56e97 to ee1a173, the release run included, had fb at
2500 ps and gave 1.896 ns of setup slack, also in the fb domain, and
0.0217 ns of hold slack.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Where it binds
   * - route violations
     - 0
     - the router's third pass (224, 10, then 0; the runs with fb at
       2500 ps reached 0 on the fifth pass: 218, 5, 7, 1, 0)
   * - worst setup slack
     - 1.300 ns
     - slow corner, fb domain, whose logic closes at 1.67 GHz
   * - worst hold slack
     - 0.0192 ns
     - fast corner; in the earlier runs ``u_lock.toggle_sample`` to
       ``u_lock.toggle_last`` in the fb domain
   * - derate
     - 5 %
     - both sides
   * - standard cells, their area
     - 1,385, 161.9 um2
     - 59 of them timing-repair buffers
   * - CPU
     - 4.3 minutes
     - two OpenROAD threads

The flow's ``make lvs`` fails as installed on this machine, so no step
depends on it, and the routed block has no layout-versus-schematic check.
No GDS, database or report of the flow is committed.


18. Planted faults
==================

Four faults are planted by the sign-off run, each a patch in
``tests/faults/`` applied to a copy of the project, whose first lines say
that it is a deliberate test bug. Each must turn a row that passes into one
that fails. Sign-off runs the faults after every bench has ended, two cores
a fault, and a fault aimed at a row reruns that row's bench at each of the
row's corners. Before a fault was built its cost was worked out as its
bench's CPU at the row's corners over two cores, from the fresh-clone CI run
of revision 4fd0daf, and each circuit fault was aimed at the cheapest bench
whose row passes without it. The following table gives the benches that a
fault could aim at.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 40

   * - Bench
     - CPU minutes, its corners
     - Wall minutes on two cores, at least
     - Use
   * - flow
     - 4.9 (one run)
     - 2.5
     - the layout fault
   * - logic
     - 8.0 (tt alone)
     - 4
     - the logic fault
   * - spacing
     - 16.2 (tt, ss, ff)
     - 8
     - no target: phase_spacing fails without a fault
   * - osc
     - 45.0 (tt, ss, ff)
     - 22.5
     - the circuit fault of a short bench
   * - model
     - 53.9 (tt, ss, ff)
     - 27
     - the circuit fault that moves a row of the model
   * - step, loop
     - 96.8 and 130.2 (tt, ss, ff)
     - 48 and 65
     - too costly

Each fault was tried by hand on a scratch copy with its patch applied, with
``signoff sim`` at tt (the flow at its one run), at revision 1e56e97 and
before. The following table gives each fault and what caught it there.

.. list-table::
   :header-rows: 1
   :widths: 20 36 16 28

   * - Fault
     - Slip
     - Row
     - Hand run of the patched copy
   * - pump2_four_units
     - pump 2's seven always-on units, the proportional path into vbp,
       drawn with four units' fins, so pump 2 carries 5 of its 8 units at
       N = 16
     - bandwidth_low
     - least bandwidth 7.44 MHz at N = 14 (limit 8), phase margin 57.0 deg;
       pump 2 at 17.1 to 17.4 uA at N = 16 against pump 1's 26.3 uA
   * - order_taps_swapped
     - the order samplers' data taps of rings 1 and 2 (ph16 and ph20)
       swapped in the core
     - order_decode
     - none of the eight forced ring states reads its own code (0 of 8);
       release_order still 1
   * - logic_any_order
     - the sequencer takes any code that the samplers read as the named
       order
     - logic_bench
     - 2 failures: case order_retry made 1 release for 2 wrong codes, case
       order_failure never raised order failed
   * - flow_swapped_derate
     - early and late derate swapped in the flow's constraints
     - flow_derate
     - -5 % read from the flow's final constraints; route, setup and hold
       still met

A first try of the pump fault with a single unit's fins in place of seven
was not kept: bench model stopped at tt because the loop's step response
had not settled at the end of its run (1.024 of the step), and a bench that
stops is no catch. The four patches change no file of the product, and
``make build`` in a copy with the logic fault stops at the RTL smoke bench,
which also sees it.

In the release run of revision ee1a173 (``signoff run --release``) the
faults check passed with all four faults caught: bandwidth_low fell to 6.82
MHz at ss and read 6.82 to 7.88 MHz over the three corners with pump 2 at
four units; order_decode read 0 of 8 at every corner with the taps swapped;
logic_bench gave 2 failures; flow_derate read -5 %. The four reruns took
108.3 CPU minutes (model 53.1, osc 41.5, logic 8.4, flow 5.3) and 19.9
minutes of wall time after the benches' 42.6, 62.5 minutes in all on 8
cores, under the 75 minutes that the run with its faults may take. The
model fault sets the faults' wall time. Were bench model split in two, its
fits and loop responses (bandwidth, margin, lock time) in one bench and its
noise budget (the kick runs, about 9 of its 18 CPU minutes a corner) in
another, the pump fault would rerun only the first, about 30 CPU minutes,
and bench osc's fault would set the faults' time; that split changes the
benches that the locked figures name, so it is left.


19. Release
===========

The closing run is the release run of revision ee1a173, ``signoff run
signoff/pll.toml --release`` in a scratch copy on 8 cores. Its verdict is
SIGNOFF FAIL, because the release bars allow no open item and one row of
the specification is open: 27 of 28 specification items pass, lock passes,
and the faults check passes. Every figure but the flow rows equals that of
the fresh-clone CI run of revision b80a135 to the digits of the sign-off
table.

Phase spacing is the open row, at 3.45 ps at tt, 4.78 ps at ss and 3.83 ps
at ff against 2.0 ps (worst of seeds 1 to 8, spacing bench, schematic). The
analysis and the three attempts follow. The error is set by threshold
mismatch: the ring cells alone give 1.09 ps rms at tt and the converters
0.53 ps (section 7). Offsets fall as the inverse root of the device area, so
bringing the worst of eight seeds from 4.78 ps to 2.0 ps at ss takes 2.4
times less error, or about 5.7 times the area of every device that sets it.
The attempts, recorded in the pending list and in the failure notes
(section 6), bear that out.
(1) Fixed share and band units 4 times longer and wider gave 3.20 ps at tt.
(2) Pair, loads and tails at twice their length, with fewer gate capacitor
fins, left no band that reaches 4 GHz. (3) Pair, diode, tuned loads and
tails at twice their length and fins (four times the area) gave 1.93 ps at
tt, 2.77 ps at ss and 3.22 ps at ff, a gain of 1.7 to 1.8 where the area
alone predicts 2. Reaching 2.0 ps at ss from attempt 3 takes about twice
the area again, some 8 times the first design's. The ring's node capacitance
grows with that gate area, so holding 4.5 GHz at ss takes the tail and
converter currents up in proportion, and the converters alone draw 5.2 mW at
tt today (section 5): at 8 times the current the power row (20 mW at tt)
cannot hold. Without a trim, which the row excludes, phase spacing is out
of reach at this supply and topology. It stays in ``signoff/pending`` with
its best figure and attempts; the locked limits name a row out of reach
only from outside the project.

The two stretch rows were each judged in the release run, and both are met:
the reference spur is at most -49.2 dBc (ss) against -35 dBc, and the
jitter estimate at most 2.93 ps (ss) against 3 ps, from simulated
sensitivities and device noise. The jitter line has 0.07 ps to spare at ss
and is missed at one crossing (ff devices with passives 15 % high, 3.001 ps,
Crossings of the operating ranges), so it holds at the corners but not with
margin.

