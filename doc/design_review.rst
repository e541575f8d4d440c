.. ============================================================================
.. design_review.rst  Review findings on the plan and their cover
.. ============================================================================

==========================
phorxclock design review
==========================

1. Scope
========

The plan was reviewed before design work by reviewers who had no part in it and
who worked concrete cases through it. A second set of cases was found later by
reading the plan and the specification. Each finding below keeps its failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. A cover marked *in place* runs today; *planned* names the part that
will carry it and stands in ``signoff/pending`` until then.

2. Findings on the first plan
=============================

The following table lists the first findings, DR-1 to DR-13.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - A fully tuned symmetric load at 0.7 V gives 15 to 70 GHz/V, so the
       planned loop is unstable and 2 mV of ripple gives -18 dBc.
     - serious
     - Each load is split into a vbp-tuned share and a share on the fixed bias
       vbf. Kvco is measured before the loop is sized.
     - osc bench prints Kvco of every band (in place); rows ref_spur (in
       place), bandwidth_low, bandwidth_high, phase_margin (planned, model).
   * - DR-2
     - The closed-loop -3 dB bandwidth is about 1.6 times the crossover, so a
       10.5 MHz crossover reads 17 MHz.
     - serious
     - Crossover near 6.6 MHz, C1 about 30 pF, pump 20 uA, zero resistance
       near 4 kOhm, vbp node 1 pF or less.
     - rows bandwidth_low, bandwidth_high, phase_margin at every corner and
       ratio (planned, model).
   * - DR-3
     - With only C1 the model's phase margin is negative, and ripple read on
       vctrl understates the spur by about 29 dB.
     - serious
     - The bias bench measures the vctrl-to-vbp gain and vbp's output
       resistance. The spur is read on vbp.
     - loop bench reads the ripple on vbp (in place); osc bench prints gain
       and output resistance (in place); model_agreement (planned).
   * - DR-4
     - Eight bands with 9 to 12 % steps and 5 % overlap need a span of 2.09,
       the plan had 1.93.
     - serious
     - Each band tunes 20 % or more, steps of 10 % or less.
     - rows range_low, range_high, band_overlap (in place, osc bench).
   * - DR-5
     - The search keeps a band that cannot reach the target, and a target
       below band 0 is never flagged.
     - serious
     - A fourth 64-cycle count keeps the nearer band, and a search-failed
       flag covers bands 0 and 7.
     - row lock_time_all_ratios (bench model, in place) and bench logic
       cases unreachable, edge_inside and edge_outside (in place).
   * - DR-6
     - Count-only lock detection declares lock while the loop slips, or hangs
       between 0.6 and 3.1 % of error.
     - serious
     - Lock also needs the PFD's win signal, loss of lock counts slip, and
       lock wait times out.
     - bench logic cases cycle_slip and unreachable, and the check at every
       rise of locked that the last 16 fb edges lie within 40 ps of the
       reference (in place). The timeout's neighbouring band is exercised
       by the RTL smoke bench alone, since the model's bands all reach.
   * - DR-7
     - Rings 2 and 3 each have four stable states, and one order bit passes a
       flipped ring that puts every third output 180 degrees off.
     - serious
     - Rings are held in a defined state, released on chosen ring-1 edges,
       and decoded with two samples a ring.
     - rows release_order and order_decode (in place, osc bench); bench
       logic cases order_retry (two wrong codes, then lock) and
       order_failure (order failed after four retries, never locked), in
       place.
   * - DR-8
     - A sampler on a ring node shifts that phase by 3 to 4 ps.
     - moderate
     - Samplers and divider take converter outputs, every other output has a
       matching dummy.
     - circuit structure (in place); row phase_spacing (planned).
   * - DR-9
     - With the reference gone the loop loses its current, and a 64-cycle
       watchdog never fires.
     - serious
     - Watchdog of 3 fb cycles, hold asserted asynchronously, minimum-current
       clamp in the replica.
     - clamp in the bias block (in place); bench logic case
       reference_loss: hold rises within 5 fb cycles of the first missing
       edge, and the loop locks again after a 200 ns gap (in place).
   * - DR-10
     - The Gray count is sampled inside its hold window at lock, so windows
       read 31 to 33 at random.
     - moderate
     - Count on fb's falling edge, allow one count, bound the crossing.
     - bench logic case window_sweep (in place); flow rows (planned).
   * - DR-11
     - The spacing budget omitted ring-to-ring lock error and gave 2.3 ps.
     - serious
     - Statistical budget, 128-fin converter pairs, ring skew sensitivity
       measured before sizing.
     - osc bench prints the skew sensitivity (in place); row phase_spacing
       (planned).
   * - DR-12
     - Settling from 100 ps takes 17 to 33 CPU minutes a corner.
     - moderate
     - One 40-cycle transistor run with a 40 ps step.
     - loop bench prints its CPU minutes (in place).
   * - DR-13
     - vbp noise of 20 nV/sqrt(Hz) alone gives 2.4 ps of jitter.
     - moderate
     - Buffer and zero resistance budgeted at 1.2 ps, buffer noise 10
       nV/sqrt(Hz) or less.
     - noise budget prints jitter by source (planned).

3. Cases from the second reading
================================

The following table lists the cases found later by reading the plan, each
checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R2-1
     - During band search hold fixes vctrl only, and pump 2 still moves vbp by
       up to 80 mV, so a wrong band can count right and the loop then sits at
       the edge of its window.
     - serious
     - The PFD has a hold input that keeps it in reset, so no pump current
       reaches vctrl or vbp during hold, search or reference loss.
     - PFD bench ``pfd_window.sp``: with hold high the largest output is 2.2
       mV at every corner, and the first pulse after release is normal (in
       place, hand run); cold start in the model (planned).
   * - R2-2
     - The band is frozen after the search, and warming from -40 to 125 C can
       use up the tuning left, so the loop restarts.
     - serious
     - vbf sits at vss, so the fixed share runs in triode and its current
       falls with temperature while the diode's rises. A hand run of the one-ring
       tuning bench ``ring_tune.sp`` at tt (schematic) gave
       -0.2 % at -40 C and +7.8 % at 125 C for band 3 at fixed vctrl, which
       is still more than the plan's 2 %.
     - row drift_margin, from the temperature sweep of the osc bench (see
       DR-14 to DR-27 below for its status).
   * - R2-3
     - Model agreement in % of the step passes a transistor loop with twice
       the model's gain.
     - serious
     - A second row divides the RMS difference by the RMS of the transistor
       response.
     - row model_agreement_relative, read from the step bench (planned with
       the model, listed as pending).
   * - R2-4
     - Static phase error is measured without mismatch, so pump and PFD
       mismatch (the larger share of the budget) is absent.
     - serious
     - Fixed-seed threshold offsets on the PFD, pumps and their bias mirrors
       in the locked run, worst seed from a short pump bench.
     - mismatch in the loop run (planned, listed as pending). A hand run of
       the pump bench over 8 seeds gave pump 1 mismatch of -7.6 to +18.1 %,
       or -6.3 to +11.7 ps of offset, so the pump sources need a higher
       current density or a trim.

4. Findings on the first closed loop
====================================

The first transistor loop was reviewed again by reading its netlists, benches
and notes, with hand runs on the ff stop and a reading of the later plan
against its budgets. The following table lists those findings and their
status.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-14
     - The pump reference copies vbn with 2 fins sized for 15.6 uA a fin while
       the tail runs near 4 uA a fin, so both pumps carry about 5.6 uA, a
       quarter of their design current.
     - serious
     - Size the pump reference from the tail's own current density and bias
       the pump bench from the bias block at the loop's operating point.
     - model bench prints the UP and DN currents of both pumps at each
       ratio's own bias (in place). The pumps now carry 23 to 30 uA at tt
       from a resistor-set reference, scaled with N (bench model,
       schematic). The loop bench's own print comes with its rebuild.
   * - DR-15
     - The proportional path moves vbp alone, where the gain is -6.3 GHz/V
       and compresses to -2.8 GHz/V over a 20 uA kick, but the loop was sized
       with -14 GHz/V measured while vctrl moves.
     - serious
     - The osc bench measures the gain from vbp alone in every band and its
       compression over one kick. Loop sizing, spur and model use it.
     - osc bench figures ``bandN_kvco_vbp_alone_ghz_per_v`` and
       ``bandN_vbp_compression_pct`` (in place). At tt the gain from vbp alone
       is -6.9 to -7.9 GHz/V and compresses by 57 to 66 % over a 20 uA kick
       (osc bench, schematic). The model bench fits kbp at each ratio's own
       point, and bench loop reads its spur with that fitted gain.
   * - DR-16
     - With 5.6 uA pumps the loop crosses near 2 MHz, a quarter of the 8 MHz
       minimum, and the spread over ratio, band and corner exceeds the
       1.75 times window.
     - serious
     - Size from the measured gains with the zero at a fourth to a fifth of
       the crossover, pump current scaled with N, a zero that tracks the
       oscillator.
     - rows bandwidth_low, bandwidth_high, phase_margin (in place, bench
       model). Pump current scales as 7 + sel0 + sel1 units and a beta
       multiplier makes I2 Rz follow the gain from vbp; the design notes
       (section 8) give the figures and the attempts.
   * - DR-17
     - The lock test passes a loop that still drifts 0.7 ps a cycle.
     - serious
     - Lock also needs the fitted slope of the last 15 offsets under 0.1 ps a
       cycle.
     - row lock_settled and a measurement test in which a drifting
       sequence reads unlocked (in place). The loop bench at tt reads
       0.006 ps a cycle (hand run, schematic, earlier single-run bench).
       Bench loop now reads it from the transistor run of the two-run
       method at every corner (design notes, section 10).
   * - DR-18
     - Converter spread, ring-to-ring error and cell mismatch predict 2.3 to
       2.5 ps of spacing error at ss.
     - serious
     - Build the spacing bench at every corner and cut the dominant term.
     - row phase_spacing, spacing bench (in place). The bench reads 3.46 ps
       at tt, 4.83 ps at ss and 3.83 ps at ff, above the prediction, with
       the cells the larger term. Still open, listed as pending with three
       attempts.
   * - DR-19
     - vbp noise of 11.6 to 15.1 nV/sqrt(Hz) gives 2 to 6 ps of jitter on its
       own.
     - serious
     - More pump 2 current with a smaller zero resistance, and filtering at
       the replica output.
     - row jitter with jitter by source, bench model (in place). The
       budget showed the replica amplifier, not the buffer alone, as the
       larger part, so the amplifier was scaled to twice its current
       instead. The bias block gives 2.51, 2.58 and 2.34 ps and the budget
       2.73, 2.93 and 2.51 ps at tt, ss and ff (hand runs of bench model at
       revision 8b7c927). vbp noise is 12.9 nV/sqrt(Hz) at ss, where Rz
       alone gives 10.1, so the smaller Rz stays open with the pumps.
   * - DR-20
     - The loop bench stops with "timestep too small" at ff.
     - serious
     - Traced to the time step (DR-21), not to a block.
     - row lock_all at ff (planned, loop bench rebuilt at 1 ps).
   * - DR-21
     - A 3 ps step rings past the rails at ff and -40 C, because the node
       charges lie far below the charge tolerance and the step is never
       shortened.
     - serious
     - A maximum step of 1 ps in every transistor bench, figures checked
       again at 1 ps, the benches' own buffers given their wire loads.
     - osc bench and every oscillator-side bench at 1 ps (in place); the
       osc figures at tt moved by under 0.1 % from the 2 ps run; the loop
       bench keeps 3 ps until it is rebuilt (listed under lock_all).
   * - DR-22
     - The release block's dynamic enable nodes are pumped about 155 mV above
       the supply at ff through the gate overlap of the hold pull-ups.
     - moderate
     - Hold each node with a weak keeper or drive it statically.
     - osc bench prints ``release_node_peak_v`` at every corner
       (in place). A gated keeper on each node holds the peak at 19 to 25 mV
       above the supply (0.722 V at tt, 0.684 V at ss, 0.760 V at ff, osc
       bench), and the release order and order decode hold.
   * - DR-23
     - A 40-cycle transistor run does not settle under the slope test, and
       passing it takes 50 to 70 cycles, over an hour a corner.
     - serious
     - The specification's two-run method: a settling run with the fitted
       behavioural oscillator and dividers, then transistors alone in lock.
     - rows lock_all, lock_settled, static_phase_error from bench loop, now
       built on the two runs (design notes, section 10). The settling runs
       pass the slope test at every corner (hand runs); the transistor run
       with its mended start locks at tt only (0.085, 0.130, 0.157 ps a
       cycle at tt, ss, ff, sign-off run of c43d7b8), and lock_all and
       lock_settled stay pending.
   * - DR-24
     - The transistor runs in one bench cost 50 to 57 CPU minutes a corner,
       beyond the CI aim.
     - serious
     - The step response is its own bench, so that the runs spread over the
       workers; the loop at 3.5 and 4.5 GHz is a make target.
     - CI wall time and the CPU table of the design notes, which now holds
       the loop and step benches at tt (hand runs): at 1 ps the whole loop
       costs about 29 CPU s a nanosecond, twice the plan's figure, so the
       60-minute aim is not met: 85.7 minutes with the step bench at tt
       alone (sign-off run of c43d7b8, pending ci_time).
   * - DR-25
     - The loop repairs did not fit one piece of work, and a bundled attempt
       landed nothing.
     - serious
     - The work is split so that each part lands on its own.
     - each landing.
   * - DR-26
     - Pump mismatch of +11.7 ps and +4.8 ps of systematic charge from unequal
       gate paths bring the static phase error to 23.5 ps at ss.
     - serious
     - One gate path for each of up, dn, upb and dnb, and pump 1 sources sized
       for under 6 ps worst of 8 seeds.
     - pump bench ``pump_offset.sp`` at the loop's bias: worst of 8 seeds
       4.42 ps at tt, 5.80 ps at ss, 3.59 ps at ff with one inverter on each
       pump input (hand runs, schematic, before the resistor-set
       reference). On the beta-multiplier reference the worst of 8 seeds is
       5.39 ps at tt, 21.08 ps at ss and 5.61 ps at ff, and 14.1 ps at ss
       without mismatch (hand runs). The ss case is mended by the stronger
       dummy follower (DR-44). Bench loop and bench step run the
       worst seed of each corner on the PFD and pumps.
   * - DR-27
     - The oscillator rows came after the loop that depends on them, so a
       spacing or noise fix would repeat the loop sizing.
     - serious
     - Spacing, order decode and drift are finished first, then the loop is
       sized.
     - rows order_decode and drift_margin (in place, met at tt in the osc
       bench), phase_spacing (in place, not met, listed as pending).

5. Findings on the two-run loop
===============================

A later reading took the landed netlists, the sign-off report, the offsets
of both loop runs at each corner, the model bench's fitted gains and a
fresh-clone CI run. The following table lists its findings, DR-28 to DR-32.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-28
     - At ss the transistor run has not settled (0.130 ps a cycle) and the
       bench still printed a static phase error of 17.19 ps, which read as
       met. The pumps deliver 0.38 fC a cycle of switching charge at zero
       offset at ss, 14.1 ps without mismatch and 21.08 ps at the worst seed.
     - serious
     - Bench loop prints static phase error, spur and power only from a
       transistor run that passes the lock test, and the unsettled readings
       as ``unsettled_`` figures otherwise. The switching charge is cut by
       design in the pump work.
     - rows static_phase_error and lock_settled at every corner (in place).
       The switching charge is cut by a stronger dummy follower (DR-44):
       4.22, 14.59 and 5.86 ps at tt, ss and ff (hand runs of bench loop,
       design notes, section 15).
   * - DR-29
     - The transistor run starts about 4 ps from the transistor loop's own
       lock point, and the zero at 1.69 MHz leaves a tail of about 20
       cycles, so 22 cycles cannot pass the slope test at ss and ff.
     - serious
     - Start the transistor run at the offset where the transistor PFD and
       pumps deliver no net charge at the ring's lock vctrl, or settle long
       enough to pass the slope test with a margin of 3.
     - rows lock_all and lock_settled at ss and ff. The transistor run
       starts from the pump bench's zero-charge offset, and its vctrl at the
       end of hold is the transistor loop's own lock vctrl less the release
       kick: vmid settled after the supply ramp in every core deck, pump 2's
       charge at the zero-charge offset and the step of vctrl when hold
       falls taken in (design notes, section 10). Hand runs of revision
       0b486ed lock at every corner: 0.064, 0.004 and 0.044 ps a cycle at
       tt, ss and ff, against the margin of 3 asked (0.033), which tt and
       ff do not reach yet; the runs keep 22 cycles.
   * - DR-30
     - The sign-off run took 43 minutes and 294 CPU minutes in a fresh clone,
       86 to 88 minutes in CI, and would pass CI's limit on a smaller
       machine.
     - serious
     - One maximum step a bench, set in one table and compared with 1 ps at
       every corner before a bench moves to 2 ps; every run that sets
       another's start at the same step; the CPU of every bench printed by
       CI.
     - design notes, sections 9 and 11, and the CI output (in place).
       Benches osc and spacing run at 2 ps; model, loop and step keep 1 ps,
       because a row figure of each moved by more than 0.1 % at 2 ps, so the
       45-minute wall time is not met: 60.8 minutes and 399 CPU minutes with
       the step bench at every corner (fresh-clone CI run of 193005e), then
       53.7 minutes and 381 CPU minutes with KLU, shorter timing runs and
       the settling run at 2 ps beside the transistor run's chain
       (dde3c5e); model, loop and step also moved by more than the test
       allows at 1.5 ps. The fresh-clone CI run of ec43dbd, with the step
       run cut to its 20 edges, took 43.7 minutes and 310.9 CPU minutes on 8
       cores: under 45 minutes, with 1.3 minutes to spare, and the CPU of
       the same runs has varied by up to a quarter from one clean run to the
       next (design notes, section 9). The fresh-clone CI run of 6ac01e4,
       which adds bench logic and the cold starts of bench model, took 72.3
       minutes and 533.6 CPU minutes: the benches of both runs took 1.65
       times the CPU, the new work about 16 CPU minutes, and the loop bench
       at ff set the end, so ``ci_time`` is listed again. The fresh-clone
       CI run of 58ca763, with the noise budget and the stronger pump
       follower, took 43.9 minutes and 337.1 CPU minutes on a quiet
       machine, and the run of a6773bd, with the same benches, 47.0
       minutes and 347.5 CPU minutes, so ``ci_time`` stayed listed. The
       release run of ee1a173 took 42.6 minutes for the benches and 62.5
       with the four faults (436.1 CPU minutes), under the 75 minutes of a
       run with its faults, and ``ci_time`` is off the list.
   * - DR-31
     - Phase spacing stays at 3.46, 4.83 and 3.83 ps after three attempts.
     - serious, recorded
     - The row stays listed with its attempts until the rest of the
       specification is built.
     - row phase_spacing (pending).
   * - DR-32
     - After a 40 ps step at tt the transistor loop overshoots to 0.237 of
       the step and the model to 0.132, so the model is better damped and
       its margin may read high.
     - moderate
     - Find and fit the term the model leaves out; read the step at every
       corner.
     - rows model_agreement and model_agreement_relative at tt, ss and ff,
       with both overshoots printed by bench step. With the transistor run
       started at its own lock point (revision 0b486ed, hand runs) the
       overshoots agree: 0.165 against 0.132 at tt, 0.116 against 0.115 at
       ss, 0.143 against 0.149 at ff, and the agreement is 11.68 %, 0.97 %
       and 30.58 %: at ff the transistor loop's response lags the model's
       over the first 12 edges, so the model's bandwidth at ff reads high.
       The term is the seed's pump current (DR-45). With the model's pumps
       scaled by it, the relative agreement is 4.42, 9.53 and 0.84 % at
       tt, ss and ff (hand runs of bench step, design notes, section 15).

6. Findings on the logic, cold-start and noise plans
====================================================

A reading of the plans for the logic with cold start and for the noise
budget, with the model decks and the design notes, gave DR-33 to DR-45. The
following table lists DR-33 to DR-38. The later findings (DR-39 to DR-45) are
listed in section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-33
     - The model detector had no hold input, so pump 2 kept kicking vbp while
       the logic held vctrl. Most bands then locked during the search's
       counts and the search was not exercised.
     - serious
     - The model detector resets both flip-flops while hold is high, as the
       transistor PFD does (``model/detector.sp``), and the hold preset pulls
       vctrl as the bias block's switches do (``model/hold.sp``). Bench
       logic checks every search count against its band's fitted frequency
       at the preset, within one count.
     - rows logic_cases and logic_bench (every case, in place), lock_time and
       lock_time_all_ratios (bench model, in place).
   * - DR-34
     - A flag raised when band 7 counts slow, or band 0 fast, fails targets
       that the edge band still reaches.
     - serious
     - The search flags only beyond the edge band's reach less drift, 8
       counts of the final 64 (12.5 %). A first setting of 5 counts flagged
       the cold start at ss and N = 18, where band 7 counts 58 (failure
       notes, section 11).
     - bench logic cases edge_inside (band 7 counting 58, locks) and
       edge_outside (band 7 counting 53, flagged, never locks), case
       unreachable; row lock_time_all_ratios at ss and ff (in place).
   * - DR-35
     - A watchdog that samples the reference on fb's rising edge samples it
       where it moves at lock, and can throw a locked loop out.
     - serious
     - The reference toggle is sampled on fb's falling edge, 2 ns away from
       the reference at lock. The fb counter also counts on fb's falling
       edge.
     - bench logic case window_sweep: with 3 ps rms of seeded per-cycle
       jitter on the reference, a leakage ramp into vctrl moves fb from
       -31.6 to +37.8 ps about the reference, and the loop stays locked (in
       place; fresh-clone CI run of revision 6ac01e4).
   * - DR-36
     - The model's d_fdiv divider had its ratio fixed when the netlist was
       read, so the ratio select drove nothing.
     - serious
     - ``model/ratio_divider.sp`` counts by 14, 16 and 18 side by side and
       selects one by the logic's select lines, through gates with delays in
       picoseconds. Bench logic checks fb's period against the selected N in
       every case.
     - bench logic cases cold_n14, cold_n16, cold_n18 and ratio_change, row
       lock_time_all_ratios (in place).
   * - DR-37
     - The noise budget would count the vbp path twice and the shared tail
       bias twelve times too low in power.
     - serious
     - The oscillator's own term from runs with ideal bias sources, the bias
       block as one source at vbp and vbn.
     - row jitter, bench model (in place): kicks with vbp, vbn and vbf held,
       the gain from vbn alone from a 2 mV step of the held level (+17.2,
       +13.5 and +16.1 GHz/V at tt, ss and ff), and the bias bench adding
       every device at vbp and vbn in amplitude (hand runs of bench model
       at revision 8b7c927).
   * - DR-38
     - Pump noise taken as continuous is about 70 times too high in power.
     - moderate
     - Each pump's noise weighted by its measured on-time, through its own
       path.
     - row jitter, bench model (in place): each pump weighted by the reset
       pulse over the reference period (45.0 ps of 4 ns at tt), pump 1 at
       0.07 ps and pump 2 at 0.17 to 0.20 ps at every corner (hand runs of
       bench model at revision 8b7c927).

7. Findings on the corners, the flow and the release
====================================================

The same reading gave DR-39 to DR-45 on the work that closes the loop at the
corners, the wire loads, the flow and the release. The following table
gives each with its status.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-39
     - Four faults rerun their benches at every corner on two cores each,
       after every bench has ended, and would take the sign-off run past
       65 minutes.
     - serious
     - Each fault's cost is worked out before it is built, and each circuit
       fault is aimed at the cheapest bench whose row passes without it.
     - in place: the release run of revision ee1a173 (``signoff run
       --release``, 8 cores) took 62.5 minutes of wall time, 42.6 for the
       benches and 19.9 for the four faults, and 436.1 CPU minutes, 108.3
       of them in the faults' reruns (model 53.1, osc 41.5, logic 8.4, flow
       5.3). CI prints the CPU of every bench and of each fault's reruns
       (``sim/cpu.py``). The circuit faults aim at bench osc and bench
       model, the cheapest whose rows pass (design notes, section 18).
   * - DR-40
     - A crossing kept as a corner of the configuration runs every bench
       there and fails the loop rows.
     - serious
     - Crossings run outside CI through ``make crossings``, benches osc,
       spacing and model once a case, each into its own folder under
       ``build/crossings``.
     - in place: the summary Crossings of the operating ranges, generated
       by ``sim/crossings.py`` from the runs it names.
   * - DR-41
     - A layout fault in the flow's configuration is never rerun, because
       the flow finds its old results up to date.
     - serious
     - The flow routes in a fresh work folder under its run's own output
       folder, and fails on a report older than the run.
     - in place: bench flow (``sim/bench_flow.py``) routes in ``orfs``
       under its run folder, emptied on every run, and fails on a missing
       report or one older than the run (``tests/test_flow.py``). The
       layout fault flow_swapped_derate, a slip in the flow's constraints,
       was caught in the release run of revision ee1a173: flow_derate read
       -5 %.
   * - DR-42
     - The remaining attempts, the crossings, the faults and the release do
       not fit one piece of work.
     - serious
     - The corners come first, then the doubled wire loads with the
       datasheet, then the flow, the faults and the release.
     - in place as the order of the work. The doubled-load study is
       ``make doubled`` (section 8).
   * - DR-43
     - A miss seen only at a crossing or at doubled loads, listed under its
       row's own key, fails CI, which finds the row met.
     - moderate
     - Such a miss is listed under a key with no colon that names the case.
     - in place: crossing misses stand in ``signoff/pending`` as
       ``crossing_CASE_ROW``, and ``sim/wireloads.py`` names a row that
       misses only at doubled loads ``doubled_loads_ROW`` (none in the
       doubled-load run of revision 2aaee4a, section 8).
   * - DR-44
     - The static phase error at ss is a switching charge, not a current
       mismatch.
     - serious
     - Chosen on the pump bench's own figures: the idle pumps' UP and DN
       difference flowed into the dummy follower, whose offset each drain
       carried into vctrl. The follower now runs at 4 times its current.
     - row static_phase_error at every corner: pump bench at ss, seed 5,
       from 21.17 to 15.79 ps, and 14.20 to 10.27 ps with no mismatch
       (hand runs, design notes, section 15); bench loop gives 4.22, 14.59
       and 5.86 ps at tt, ss and ff (fresh-clone CI run of 58ca763).
   * - DR-45
     - The model's proportional path is stronger than the transistors' at
       ff and tt.
     - serious
     - Runs of a charge into vbp alone and into C1 alone show both paths as
       strong on transistors as in the model, within 2 to 4 %. The missing
       term is the pumps' charge per ps of offset: the seed's draws in the
       pump reference move both currents of a pump together (0.66 of the
       table at ff, seed 3), and the tables carry no draws. Bench step now
       scales the model's pumps by the seed's charge per ps from the pump
       bench.
     - row model_agreement_relative at every corner (bench step: 4.42,
       9.53 and 0.84 % at tt, ss and ff, fresh-clone CI run of 58ca763). Bench
       model's bandwidth and margin rows still judge the loop without
       draws (``signoff/pending``, ``pump_reference_mismatch``).

8. Covers at doubled wire loads
===============================

Every serious finding whose cover is a row or a bench run was run again
with every wire load doubled, in the sign-off run of revision 2aaee4a with
``-D wire_scale=2`` (``make doubled``), beside the same run at normal loads.
The summary "Every wire load doubled" holds every figure. The following
table gives the result for each group of covers. Findings covered by the CI
time, the order of the work or the faults are not simulations and are left
out here.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Findings
     - Cover at doubled loads
     - Result, normal to doubled loads
   * - DR-1, DR-2, DR-15, DR-16
     - rows bandwidth_low, bandwidth_high, phase_margin; gains from vctrl
       and vbp at the loop's band
     - met: least bandwidth 9.18 to 9.07 MHz (ss), most 11.08 to 11.00 MHz
       (ff), margin 70.5 to 70.3 deg (ff); gains within 0.5 %
   * - DR-3, DR-45
     - rows model_agreement and model_agreement_relative
     - met: relative agreement at most 9.54 % (ss) at normal loads, at most
       6.27 % (tt) doubled
   * - DR-4, DR-27
     - rows range_low, range_high, band_overlap, drift_margin
     - met: range_high 5.053 to 5.042 GHz at ss, overlap at least 29.9 %,
       drift margin at least 7.7 %
   * - DR-5, DR-6, DR-9, DR-33 to DR-36
     - rows lock_time, lock_time_all_ratios, logic_bench, logic_cases,
       logic_reset
     - met: 1.787 us at every corner, 13 cases with no failure, no
       unknown output after reset
   * - DR-7
     - rows order_decode and release_order
     - met after a fix: 6 of 8 states at ss on the first doubled run
       (revision 7dace21), 8 at every corner at both loads once the
       samplers' master pull-up had two fins (failure notes, section 14)
   * - DR-11, DR-18, DR-31
     - row phase_spacing; ring skew sensitivity
     - missed at both, as at normal loads: 4.78 to 4.87 ps at ss; skew
       sensitivity 0.68 to 0.69 ps per % at ss
   * - DR-14, DR-26, DR-28, DR-44
     - row static_phase_error; pump currents and pump bench at the loop's
       bias
     - met with 0.49 ps to spare: 14.59 to 19.51 ps at ss, because the
       pump bench's zero-charge offset rises from 15.79 to 19.37 ps; pump
       currents within 0.1 %
   * - DR-14, DR-44
     - row static_phase_error at ss in the band the search lands on
     - not run: both figures are read in band 6; with the bias block's own
       hold preset the search lands one band lower at ss
       (``static_phase_error_search_band``)
   * - DR-17, DR-20, DR-21, DR-23, DR-29
     - rows lock_tt, lock_all, lock_settled
     - met: locked at every corner, slope at most 0.079 to 0.072 ps a cycle
       (ff)
   * - DR-19, DR-37
     - row jitter, with jitter by source
     - met: 2.93 ps at ss at both loads (estimates), bias share 2.58 to
       2.59 ps
   * - DR-40
     - the crossings summary
     - run at doubled loads (Crossings of the operating ranges, wire loads
       times 2, ``make crossings WIRE_SCALE=2`` at revision eb9dfb5): the
       benches that stop at normal loads stop the same way, and two cases
       change. At ss devices, 0.665 V, 125 C and passives low,
       order_decode reads 7 of 8 and bench spacing stops on its settling
       guard; at ff devices with passives high, bench model stops on a
       d_cosim time reversal. Each stands in ``signoff/pending``.
