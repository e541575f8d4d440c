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

CC_FIGURES

3. Delay cell and bands
=======================

BAND_TEXT

4. Loop sizing
==============

LOOP_TEXT

5. First closed loop
====================

STEPS_TEXT
