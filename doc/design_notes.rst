Design notes
============

These notes record where the transistor design departs from the plan's values, how the filter was closed at its corners, crossings and mismatch samples, the three noise attempts, and each failure met on the way, with its cause and fix. Every figure is from the schematic with estimated wire loads, run on 2026-12-25 with ``signoff sim signoff/mimbiq.toml BENCH --corner CORNER --samples 0`` unless a make target is named. No figure here comes from an extracted layout or from the model.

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
     - Unit segments match R2 and R1T and can be drawn with dummies. Q at typical is 3.10.
   * - C2
     - 40 pF, equal to C1
     - 27 units of 1.82 pF (49.1 pF)
     - OTA1's noise term falls as C1/C2, and gm1 rises with C2 to hold the centre (noise attempt 2).
   * - DDA tails
     - 5 ibx
     - 7.5 ibx in 15 units, input devices W = 11.5
     - The freed current of the output mirror and of OTA2 goes into the input pairs (noise attempt 3).
   * - ib2 (OTA2)
     - a quarter of ib1
     - about an eighth of ib1
     - OTA2 only drives ibp, so its current funds the DDA pairs.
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
     - 12 x 1 kOhm units
     - The envelope still grows in about 3 us with high passives at 85 C, and the proportional amplitude loop settles before the count opens.
   * - vcm
     - one divider node
     - divider tap, buffered pin, and a 9 MOhm, 25 pF filter (vcmf) for the core
     - The pin serves the stage ahead, and the core's vcm is quiet above 1 kHz.
   * - Test-mode amplitude
     - 50 mV
     - 66 to 98 mV
     - The detector sink ratio sets about 50 mV at the detector, and the rectifier's loss against the reference follower adds to it. The frequency error stays within the specification's limit at every corner.

@@CLOSING@@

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

Z sink in triode
   DVCCTA2's degenerated Z sink sat in triode at tt (Vds 0.097 V against Vdsat 0.223 V), because two stacked diodes set the common-gate level without regard to the drop on the degeneration resistor. 11 % of the Z2 current was lost and lp sat 37 mV off vcm. The common-gate level now comes from a weak diode over a copy of the sink reference resistor (XMNG1 over XRG), so it follows the sink source with ibx. The sink is widened to W = 128 for a lower Vdsat and its resistor lowered to 1.62 kOhm. The smallest quiescent margin is now 63.0 mV at tt, 54.7 mV at ss_cold and 50.25 mV at ff_hot (``ac``), lp sits within 8 mV of vcm at every corner, and the common-gate bias no longer appears in the noise.

vr buffer capability
   The first vr buffer coupled its nfet output through capacitors and could sink only its 35 uA quiescent current at DC. With high passives at 85 C the return current of R2 cut its pfet off. The buffer now drives both output devices from a floating class-AB pair (XPA, XNA) biased from replica stacks, so either device carries the whole DC return while the other keeps a small current. ``vrloop`` sweeps a DC load of up to 1 mA each way, and vr moves less than 10 mV over the whole sweep at every corner and crossing, so the capability reads as the sweep's end (1000 uA, a lower bound). With the Z sink mended the worst return current is 2.5 uA (ff_hot), and the loop keeps 50.2 to 68.0 degrees.

Phase at the peak
   bp's phase at its peak was -5.19 degrees at tt. Before any change to OTA1 the loop was measured on the same deck: lp/bp read 12.0 at 1 kHz with the vcm pin following vin (the bench artefact of the unbuffered pin) and the plan's ideal-source run put OTA1's DC gain near 50. With the pin buffered lp/bp reads 48.3 at 1 kHz, so OTA1's gain was never the cause. The lp/bp phase at f0 was -88.3 degrees and the X-loop lag 2.49 ns. Mending the Z2 sink and the DDA mirror brought the phase at the peak to -3.23 degrees and the lag to 1.81 ns. The rest is the X1 loop and Z1 copy lag of about 3.5 ns, which a lead network across R1 (XRP, 10 kOhm, with XCP, 0.52 pF) cancels, because XCP's current passes through the Z copy beside R1's. The phase at the peak is now -0.51, -0.06 and -1.05 degrees at tt, ss_cold and ff_hot.

Trim step
   With IB1 = (25 + 4 code) units the code 0 to 1 step was 4.40 %. The fixed part is now 29 units, and the largest step is 3.91, 3.89 and 3.90 % at tt, ss_cold and ff_hot, with codes 7, 11 and 2 chosen and spare codes at both ends (``trim``). The larger fixed part shrinks the span, which is why the crossing trim rows stay out of reach.

Envelope settling
   The integrating amplitude loop wound up while the envelope grew, overshot to 130 % at ss_cold and opened the count on an envelope still 5 % from its final value at code 0. The loop is now proportional, with its load referred to a replica of the loss device (XMR1), so it needs no anti-windup clamp. The clamp device that fought the loop (XMOFF, XMCL, 730 mV out of saturation) is gone. The envelope is within 0.03 % at tt, 0.01 % at ss_cold and 0.11 % at ff_hot when the count opens (``osc``, mid code).

Loading of the vcm pin
   The bench biases vin from the vcm pin through 1 MOhm, and with the pin on the divider's 37.7 kOhm vcm followed vin at -28.8 dB. bp then flattened at -26.3 dB below 100 kHz. The pin now has its own 2 uA buffer from the divider tap, apart from the filtered vcmf, and bp reads -34.87 dB at 100 kHz at tt (an ideal Q = 3 band-pass reads -35.6 dB).

Settling of the core's vcm
   vcmf's filter (9 MOhm, 25 pF) has a time constant near 225 us at tt, and it starts from 0 V with the supply. A 1.2 ms power run still saw vr drift 366 uV in its last 10 us. The power run now lasts 2.4 ms, and vcmf and vr drift 2.5 uV in the last 10 us.

Centre sweep of the oscillator bench
   With low passives at -40 C the mid-code centre is 2.85 MHz, above the osc bench's 2.8 MHz sweep, and the bench found no centre. The sweep now runs from 1 to 4 MHz at the same resolution.

Noise of the kit resistors
   The noise bench grouped devices by their instance path. A kit resistor adds its own instance to that path, so the DDA's and the Z copy's resistors fell into the DVCCTA bias terms. The groups now accept that suffix. The noise attempts below used the old grouping, and the totals are the same either way.

Test mode after scaling C1
   Noise attempt 2 raised C1 with C2 and scaled R1 and R2 down, but R1T stayed at 12 kOhm. The net negative conductance on C1 rose from about 50 to about 82 uS, and at tt the oscillator clipped at 253 mV and ran at 1.400 MHz against a 2.037 MHz centre. The change was reverted, and only C2 was raised.

Amplitude latch at low supply
   At ff_hot and 1.62 V the start-up overshoot reached 129 mV. X1 stops following bp near 115 mV, at the edge of the Y pair's linear range, so the loss current through R1T saturated and the oscillator latched at 270 mV, 25 % below the centre. The loss device and its replica are now W = 24, which triples the loop gain and holds the overshoot near 91 mV. A small switched loss device on bp (XMAGB) pulls the oscillator out of a full clip, since its loss does not pass through X1.

Fold cascode margin at low supply
   Noise attempt 1 degenerated the folding sources and lowered the fold cascode level (vcp) by the whole source drop, 0.1 V in DVCCTA2. The folding sources kept more than 200 mV of margin, but DVCCTA2's fold cascode XMCB, whose drain sits at the follower's gate, fell to 38 mV at ff_hot and 1.62 V. vcp is now lowered by half the drop (XRVP at half of XRQ). XMCB keeps 79 mV there, and the folding sources keep 148 mV or more at ss_cold.
