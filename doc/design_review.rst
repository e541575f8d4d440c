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
     - row lock_time_all_ratios and the logic case of a search that cannot
       land (planned).
   * - DR-6
     - Count-only lock detection declares lock while the loop slips, or hangs
       between 0.6 and 3.1 % of error.
     - serious
     - Lock also needs the PFD's win signal, loss of lock counts slip, and
       lock wait times out.
     - logic cases of slip, timeout and unreachable target (planned); the
       PFD's win output exists (in place).
   * - DR-7
     - Rings 2 and 3 each have four stable states, and one order bit passes a
       flipped ring that puts every third output 180 degrees off.
     - serious
     - Rings are held in a defined state, released on chosen ring-1 edges,
       and decoded with two samples a ring.
     - row release_order (in place, osc bench); row order_decode (planned).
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
     - clamp in the bias block (in place); logic case of reference loss and
       relock time in the model (planned).
   * - DR-10
     - The Gray count is sampled inside its hold window at lock, so windows
       read 31 to 33 at random.
     - moderate
     - Count on fb's falling edge, allow one count, bound the crossing.
     - logic bench case with fb edges near the reference, flow rows (planned).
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
     - own row drift_margin, its temperature sweep in the osc bench
       (planned, listed as pending).
   * - R2-3
     - Model agreement in % of the step passes a transistor loop with twice
       the model's gain.
     - serious
     - A second row divides the RMS difference by the RMS of the transistor
       response.
     - own row model_agreement_relative in the configuration (planned with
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
