Design notes
============

These notes record where the transistor design departs from the plan's values, and each failure met while the first cut was brought up, with its cause and fix. Every figure is from the schematic with estimated wire loads.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Quantity
     - Plan
     - Design
     - Reason
   * - R1
     - 5.97 kOhm
     - 6 x 1 kOhm units
     - Unit segments match R2 and R1T and can be drawn with dummies. Q at typical is 2.98.
   * - DVCCTA1 follower bias
     - 30 uA
     - 40 uA (8 units of 5 uA)
     - Keeps the X1 follower on when X1 carries the test-mode loss current on the amplitude peaks.
   * - DVCCTA2 follower bias
     - 56 uA peak current
     - 96 uA (8 units of 12 uA)
     - The X2 low peak at ss_cold needs class-A margin above the 56 uA signal current.
   * - R1T
     - about 8.7 kOhm
     - 10 x 1 kOhm units
     - Sized after the measured node conductance so the envelope grows in about 1.6 us and settles before the counting window.
   * - Test-mode amplitude
     - 50 mV
     - 60 to 81 mV
     - The detector sink ratio sets about 50 mV at the detector, and the rectifier's loss against the reference follower adds to it. The frequency error stays within the specification's limit at every corner.

Failures and fixes
------------------

DDA fold collapse at ss_cold
   At ss_cold the folding node of the first DDA left the folding sources without saturation margin, and the X loop railed. The pfet cascodes are now pfet_01v8_lvt at L = 0.5 and take their gate from a weak diode (vcp) that sets one source-gate voltage plus a saturation voltage below vdd, which holds the folding sources in saturation at every corner.

Offset on lp from the Z copy
   Narrow ratio devices in the references of the Z copy mismatched the sink against the pfet source, and the difference appeared as offset on lp through R2. The sink copies a 1/32 replica of itself (same length, resistor 32 times larger), and every pfet source is a multiple of the same W = 12, L = 4 unit. The ``ac`` bench prints the residual offset (lp_offset_mv, 37 mV at tt and 71 mV at ff_hot), which lies within the lp headroom.

Q and centre gain above the design value
   Lag in the +bp/R2 path of the X2 loop raised Q and the peak. Cc at the DDA output was raised to 0.35 pF, which holds the loop at 50 degrees or more and the lag near 2.5 ns.

Noise from the bias reference
   The first cut gave 208 uV at typical, most of it from the bias reference multiplied by the mirror ratios into the folding sources and the Z copy. RC filters (200 kOhm and 20 pF) on vbp and on the sink reference brought the output to 86 uV. The remaining noise is spread over DDA2, DVCCTA1, the references and OTA1, and the output_noise row is still missed.

OTA1 output conductance
   OTA1's load at L = 1 put about 20 uS on lp and cost 1.1 dB of centre gain. The load is now at L = 2.

Termination of ibp
   A 2 kOhm termination of ibp straight into vcm pulled vcm and moved every node. The benches return it to a separate source at 0.71 VDD.

pfet_01v8_lvt length
   pfet_01v8_lvt has no model below L = 0.35 in this kit, so every such switch and cascode is at 0.35 or longer.

Amplitude loop oscillation
   An envelope detector followed by an integrating error amplifier made a double integrator with the envelope's own growth, and the amplitude oscillated. A resistor in series with the integrating capacitor (PI), a small ripple capacitor and an anti-windup clamp at the loss device's threshold now hold it. At 9 units of R1T the envelope grew in 3.2 us at ff_hot, still overshot inside the counting window and gave 10.6 % of ripple. Ten units speed the growth and bring the ripple to 2.3 %.

Comparator hysteresis at ff_hot
   A cross-coupled load gave hysteresis that collapsed at ff_hot. The comparator now steers a sixteenth of its tail current into the side that is ahead, so the hysteresis (near 6 mV) is set by a current ratio and not by device thresholds.

Trim measure at a sample point
   The first trim search read the peak from the nearest sweep point, which put a step of the sweep into the centre error. The centre is now the zero crossing of the derivative of the magnitude, interpolated between points.

X-loop phase
   The loop bench at first read a phase that had wrapped past 180 degrees. The phase is now unwrapped from the low-frequency end of the sweep.

THD at ss_cold
   At ss_cold the X2 low peak drove the follower's gate into the floor of the DDA output and THD reached 1.5 %. DVCCTA2's branch current was raised to 12 uA a unit and the follower widened to W = 80, which brings THD to 0.49 %.

Trim range at the crossings
   With high passives at 85 C the best code gives 1.65 MHz, 17 % low. The trim span of the plan cannot cover the passives' spread together with the mobility loss. This is listed as missed, see ``doc/design_review.rst``.
