Design review
=============

The plan was reviewed before any transistor was drawn, by working concrete cases through it at the worst corner. A second reading of the plan against the specification added three cases (P1 to P3). Each finding is listed with its failing case, its severity, the fix that the design carries and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With C1 = C2 = 20 pF and R2 = 2 kOhm, R1/R2 is 6 and the R2 branch alone brings the output near 80 uV.
     - blocks output_noise
     - C1 = C2 = 40 pF, R2 = 3 kOhm, R1 = 6 kOhm (unit resistors).
     - ``noise`` at every corner, share of each resistor printed
   * - DR2
     - A plain nfet-pair DDA cannot pull the follower gate below its own tail, so the X loop rails.
     - blocks every row
     - Folded-cascode DDA with a wide-swing nfet cascode mirror at its output.
     - ``xloop`` at every corner, ``thd`` at ss_cold
   * - DR3
     - Class-A Z copies and the DDA2 pairs give a noise factor of 15 to 19, not 2.2 and 1.5.
     - blocks output_noise
     - 40 pF, Z copy folded into a degenerated constant sink (0.4 V), reference gates filtered. The noise row is still missed and listed.
     - ``noise`` prints each share at every corner
   * - DR4
     - Conductance on bp and lp lowers Q and the centre gain and can stop the oscillation.
     - blocks function, test_startup
     - Cascoded Z outputs, OTA1 load at L = 2, R1T sized after the measured conductance.
     - ``ac`` and ``osc`` at every corner
   * - DR5
     - No passive limiter conducts near 50 mV, and a late limiter compresses the R2 path and pulls the frequency.
     - blocks test_correlation
     - Amplitude loop (rectifier against a reference follower, PI error amplifier, triode pfet across R1T).
     - ``osc`` amplitude_mv and envelope_ripple_pct at every corner
   * - DR6
     - DVCCTA1's follower cuts off when X1 carries the test-mode loss current.
     - risks test_correlation
     - 40 uA follower bias in DVCCTA1, test amplitude held by the loop.
     - ``osc`` at ff_hot
   * - DR7
     - After trim at ss_cold, X2 swings about 185 mV and its bias source runs out of headroom.
     - risks thd at ss_cold
     - rho of 1.5 at typical, DVCCTA2 follower biased at 96 uA, wide follower so its gate stays above the DDA floor.
     - ``thd`` at ss_cold
   * - DR8
     - A follower with its n-well at vdd gains 0.17 V of threshold and needs a gate near 0.05 V.
     - risks thd at ss_cold
     - pfet_01v8_lvt follower in its own n-well tied to X, well capacitance in the netlist.
     - ``xloop``, ``thd`` at ss_cold
   * - DR9
     - OTA1 output conductance and lag in the +bp/R2 path move the oscillation away from the centre.
     - risks test_correlation
     - OTA1 load at L = 2, lag held under 3 ns.
     - ``osc`` error_pct, ``xloop`` lag_ns, mismatch samples on test_correlation_mismatch
   * - DR10
     - A count near either band edge can read either way, and counting while the envelope grows moves the crossings.
     - minor
     - Counting window starts 16 periods after the first full-swing cycle, as in the ``osc`` bench. The counter itself is not built yet.
     - ``osc`` (window), counter bench listed in ``signoff/pending``
   * - DR11
     - One ngspice start for each trim code puts the trim bench near 4 minutes a corner.
     - minor
     - All 16 codes run in one ngspice process with ``alterparam``.
     - ``trim``, ``noise``, ``thd`` and ``power`` share the one search
   * - P1
     - High MIM and resistor values at 85 C put the centre about 17 % low at code 15, which no code can trim.
     - blocks trim_centre at a crossing
     - None yet. At a fixed code the centre moves about 20 % with temperature and about 20 % with process, against a trim span of -18.6 % to +10.5 %. A bias that holds gm1 against temperature would still leave the spread of R and C, so the fix needs that bias and a re-centred or wider trim. The rows ``trim_centre_hot_high_passives`` (17.3 %) and ``trim_centre_cold_low_passives`` (14.6 %) hold the case and are listed as missed.
     - ``trim`` at ss_cold with temp = 85 and at ff_hot with temp = -40
   * - P2
     - The centre and the noise are only run on the schematic, so the drawn C1 array and its wiring go untested.
     - blocks trim_centre and output_noise on extracted transistors
     - The stage1 layout, when drawn, replaces the schematic in the filter for ``trim`` and ``noise`` at every corner. Listed as not built.
     - ``signoff/pending``
   * - P3
     - A degenerated Z mirror input under the X follower has no headroom at the X2 low peak at ss_cold.
     - blocks thd at ss_cold
     - Follower current folded into a constant degenerated nfet sink, Z taken through a common-gate nfet, Y inputs swapped in both stages to keep the sign.
     - ``thd`` at ss_cold, ``noise`` shares

Review of the first cut on transistors
--------------------------------------

The plan was reviewed a second time against the netlists and waveforms of the first transistor cut. The findings RV1 to RV5 changed the plan's budgets, and the defects D1 to D8 were found in the cells.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - A 50 mV saturation margin at the full-scale peaks cannot hold at the X2 low peak at ss_cold, where the follower's gate sits at 0.18 V and the DDA's cascode output needs about 0.30 V.
     - bounds rho
     - The 50 mV margin holds at the quiescent point at every corner and crossing. At the peaks the THD and loop rows judge, and the smallest peak margin is printed.
     - ``saturation_margin`` rows, ``thd`` peak_margin_mv at ss_cold and the crossings
   * - RV2
     - R1, R2, OTA1 and the Z copies alone come to about 24 times R1's noise power at ff_hot (57.6 uV at 40 pF), whatever the DDAs do.
     - blocks output_noise
     - Three recorded attempts aim at the best figure (see the design notes). The row stays listed as missed with its best figure.
     - ``noise`` prints every term relative to R1 at every corner
   * - RV3
     - The -26.5 dB floor of bp below 100 kHz was read as a low OTA1 gain. It came from the bench, which biases vin from the vcm pin through 1 MOhm into the divider.
     - misdirected repair
     - vcm pin buffered, OTA1 gain, lp and bp phase at f0 measured before any change to OTA1.
     - ``bp_rejection_100k`` and ``bp_phase_at_peak`` rows at every corner
   * - RV4
     - An overshoot bar of 50 % passes the 30 % overshoot that opens the count 5 % unsettled at ss_cold, code 0.
     - risks test_correlation
     - The envelope must be within 1 % of its final value when the count window opens.
     - ``envelope_settled`` row, ``make osc-codes`` at codes 0, 8 and 15
   * - RV5
     - A 20 kHz vcm pole leaves about 70 % of the filter's kT/C in the band, and a series resistor on the pin makes the vin bias leak worse.
     - blocks output_noise
     - The internal vcm (vcmf) is filtered at 1 kHz or below on at least 20 pF, and the pin has its own buffer.
     - ``noise`` vref term, ``power`` drift of vcm and vcmf, ``bp_rejection_100k``
   * - D1
     - DVCCTA2's degenerated Z sink sat in triode (Vds 0.097 V against Vdsat 0.223 V at tt), lost 11 % of the Z2 current and put lp 37 mV off vcm.
     - blocks noise, offsets
     - See the design notes (Z sink in triode).
     - ``saturation_margin`` at every corner and crossing, ``ac`` lp_offset_mv
   * - D2
     - The vr buffer could not carry the DC return current with high passives at 85 C, so vr rose 93 mV above vcm and the test-mode frequency fell 13.6 %.
     - blocks test_correlation at a crossing
     - See the design notes (vr buffer capability).
     - ``vr_capability`` rows at every corner, crossing and mismatch sample
   * - D3
     - The phase of bp at its peak was -4.5 to -6.2 degrees, so the oscillation ran up to 3.5 % below the band-pass peak.
     - risks test_correlation
     - See the design notes (phase at the peak).
     - ``bp_phase_at_peak`` at every corner
   * - D4
     - The vcm pin was the divider's 37.7 kOhm, so vcm followed vin at -28.8 dB and bp flattened at -26.5 dB below 100 kHz.
     - misreads the response
     - vcm pin buffered apart from the internal vcmf.
     - ``bp_rejection_100k`` at every corner
   * - D5
     - The vcm divider's pole sat near 0.7 MHz and its noise reached bp as 11.8 times R1's power.
     - blocks output_noise
     - vcmf pole at 1 kHz or below on at least 20 pF.
     - ``noise`` vref term, ``power`` drift of vcmf
   * - D6
     - The power bench read the supply at 30 to 40 us while vin still settled, 0.863 mA against 0.909 mA settled.
     - misreads supply_current
     - The power run lasts 2.4 ms, ten time constants of the vcmf filter, and prints the change of the supply and of vcm, vcmf, vr, bp and lp over its last 10 us.
     - ``supply_settled`` at tt
   * - D7
     - The largest trim step was 4.40 % (code 0 to 1), above the 4 % that the specification allows.
     - blocks the trim law
     - See the design notes (trim step).
     - ``trim_step``, ``trim_spare_below`` and ``trim_spare_above``
   * - D8
     - The amplitude loop overshot to 130 % at ss_cold, and the count opened on an envelope 5 % from its final value.
     - risks test_correlation
     - See the design notes (envelope settling).
     - ``envelope_settled`` at every corner, ``make osc-codes``

Review of the drawn stage1
--------------------------

The extracted stage1 was run inside the whole filter at every corner and held against the schematic of the same cells. These cases failed on the first drawing and changed the cells.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The X1 loop of the extracted stage1 kept 39 degrees at 35 MHz, against 49 degrees on the schematic, because the drawn folding nodes na and nb carry about 100 fF each.
     - blocks x_loop_stability
     - Shorter tracks and rows ordered by the loop nets, XCC raised to 20 um (about 0.8 pF) and XCP to 21 um for the added lag.
     - ``x_loop_stability`` in both configurations, ``bp_phase_at_peak`` at every corner
   * - L2
     - Resistors drawn in two to six series segments gained two contact heads a segment, and the folding-source resistors drew about 40 % high.
     - blocks x_loop_stability
     - Short resistors drawn as one segment.
     - LVS sizes, ``x_loop_stability``
   * - L3
     - The drawn C1 array and its wiring added 1.96 pF to bp, lowered the mid-code centre 3.1 % at tt, left ss_cold with no spare code above and raised the code 0 to 1 step to 4.13 %.
     - blocks the trim law
     - C1 of 21 units and a fixed part of 33 units in IB1.
     - ``trim_centre``, ``trim_step``, ``trim_spare_below`` and ``trim_spare_above`` with stage1 extracted
   * - L4
     - Devices split into narrower drawn units moved in the kit's model. The output mirror kept 45.1 mV at ff_hot and -40 C, and DVCCTA2's output cascode 43 mV at ss_cold.
     - blocks saturation_margin
     - Output mirror and cascodes as single units, follower as five 20 um fingers.
     - ``saturation_margin`` and its crossing rows
   * - L5
     - A finger of the tail XMT1 tied to the dummy net, a slip the row lists allow, would still simulate as a slightly weaker pair.
     - would pass unseen in simulation
     - None needed in the cell. The slip is planted on a copy of the layout script.
     - ``tests/faults/tail_finger_tied_off.patch``, caught by LVS in ``signoff run signoff/stage1.toml``

Review of the model and the period counter
------------------------------------------

The model was held against the transistor filter at each corner, and the counter's sequences were worked through cycle by cycle, before either joined CI. These cases failed or needed a guard.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's Z and O node conductances returned to the vcm pin, which in the filter is vcmf behind 9 MOhm. The model's centre read 3.9 % above the transistors at tt.
     - blocks model_agreement
     - The conductances return to vss, driven by the node voltage against vcm.
     - ``model_agreement`` at every corner
   * - M2
     - Without terminal lags the model read +3.3 degrees at the band-pass peak against -0.13 degrees, because the lead across R1 cancels a lag that the model lacked.
     - misleads the model's phase and test-mode figures
     - One lag a terminal, from the block's phase at 2.00 MHz.
     - ``model`` prints its peak and phase beside the transistors'
   * - M3
     - A schematic edit that the drawn stage1 does not carry leaves every filter row unchanged, because the filter runs the extracted stage1, while the model is fitted to the schematic DVCCTA.
     - would pass unseen in the filter rows
     - None needed in the cells. The slip is planted on a copy of the DVCCTA schematic.
     - ``tests/faults/ota_tail_halved.patch``, caught by ``model_agreement``
   * - C1
     - osc_out can stay high for 2.6 us after enable, so its first rising edge carries no period information, and the amplitude is still settling.
     - would misread test_correlation
     - The first 16 periods are skipped before the window opens.
     - ``counter`` (Icarus enable-pulse cases)
   * - C2
     - An oscillator that never starts leaves the counter waiting for an edge forever.
     - hangs the test
     - A watchdog ends the measurement after 1024 cycles without an edge, with count 0 and no pass.
     - ``counter`` (Icarus stall cases)
   * - C3
     - Next to a band edge the synchroniser's phase can give either of two counts.
     - misleads pass at the edges
     - None in the counter. The bench checks pass against the count reported there, and checks exact counts where the window is a whole number of clock periods.
     - ``counter`` (edge cases at four phases)
   * - C4
     - A window whose period count starts at 0 counts 17 periods, 170 at 2.000 MHz.
     - would pass parts outside the window
     - None needed in the RTL. The slip is planted on a copy.
     - ``tests/faults/counter_window_off_by_one.patch``, caught by ``counter_bench``
   * - C5
     - The stock flow passed the 50 ns period to ABC as 50 ps.
     - oversizes the counter
     - ``ABC_CLOCK_PERIOD_IN_PS`` set in ``flow/config.mk``.
     - ``counter_slack_slow``, ``counter_slack_fast``

Review of the built filter
--------------------------

The built filter, with stage1 drawn and extracted, was reviewed against its netlists, benches and waveforms, and the review measured what the benches did not show. R1 to R7 are its findings on the loops, the supply, the notch, the trim and the documents, and RW4 is the plan's own review of the supply-rejection budget.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The X-loop bench broke the loop at the sense input and swept from 15 and 30 MHz. Swept from 10 kHz the same break crosses -180 degrees with \|T\| of 5 to 13 between 5.8 and 10.3 MHz, because the biquad loops mix in, and the margin code unwrapped from the first point with no bound, so a negated loop read 245.5 degrees and passed.
     - hid the X loop
     - Tian probe at each sense input from 10 kHz to 1 GHz with bp, lp, vr and vr1 held, the margin at every crossing, and a measure that refuses a loop not starting near 0 degrees or a margin above 180. A kick and step bench shows the closed filter.
     - ``xloop`` (x_loop_stability, x_loop_gain_margin), ``stage1_xloop`` in ``signoff/stage1.toml``, ``xstep`` (x_kick_settling), ``tests/test_loop.py``, ``tests/test_step.py``
   * - R2
     - 1 V of ripple at 2.00 MHz on vdd reached bp at -18 dB, 126 uV for 1 mV of ripple in the band that the IP passes, and the vcm pin followed vdd at -3.4 dB.
     - blocks the pilot's noise budget
     - A path-by-path table of the ripple current into C1 and C2 first. The vcm pin buffered from vcmf. A share of vdd on the Z sink's gate (XCFC) cancels the flat ripple of XMZS and XMXB, and a filtered OTA1 reference with a share of vdd (XCFVC) cancels the mirror load's, with OTA1's pair at L = 2.4. The row holds at every corner, and three of the four crossings are listed as missed.
     - ``psrr`` (supply_rejection) at every corner and crossing, ``tests/faults/vbq_filter_to_vss.patch``, caught by supply_rejection
   * - R3
     - The notch read -17.7 dB at tt and -14.9 to -20.7 dB over the corners. X1 carried vr, which R2's signal current moved by a tenth of vin at the centre, and the rest is abs(1 - bp/vin) at the centre.
     - misses its own figure
     - stage1's returns on a buffer of their own (vr1), a lead across R2 that centres the peak gain. The peak gain still spreads by about 0.9 dB over the corners, which limits the depth, and the row stays listed with three attempts. Out of band the notch now rises to +4.7 to +7.3 dB near 9 to 14 MHz, because vr1's buffer is weak above 6 MHz. A filter on vr1 that removed the rise moved bp's phase at its peak past its limit and was not kept.
     - ``ac`` (notch_depth, listed in ``signoff/pending``), ``vrloop`` (vr1's margin), ``vcmpin`` (vcm_pin_stability, vcm_pin_load_shift)
   * - RW4
     - A -30 dB budget fails at 10 kHz on bp alone, because bp follows vcmf, and at the centre through an unfiltered vr. In the class-A Z copy the ripple of XMZS and XMXB adds.
     - blocks the supply-rejection row
     - Rejection judged on bp - vcm with the pin buffered from vcmf. A table of ripple currents path by path came first (design notes, Supply rejection). vr and vr1 follow the filtered level, and bp's ripple through them is in the table. The filtered rail for the pfet sources stays the next lever for the crossings.
     - ``psrr`` prints bp - vcm and bp alone, at the centre, at 100 kHz and the worst from 10 kHz to 20 MHz
   * - R4
     - Slow devices with high passives at 27 C read 8.9 % low at code 15, hidden by the cold of ss_cold.
     - misses trim_centre
     - OTA1 trimmed by slices at one current density.
     - ``trim`` (trim_centre_room_high_passives, trim_centre_room_low_passives)
   * - R5
     - With vr1 free, X1 broken at its sense input read 43.9 degrees, because R1's return through the ref input closes a loop of its own there.
     - misreads x_loop_stability
     - X1 broken at its follower gate, 66 degrees or more.
     - ``xloop`` (x1_loop_stability_vr1_free)
   * - R6
     - Supply rejection without its input and pin load, trim without temperature, no test_en wait after power-up, no output loads.
     - misleads an integrator
     - Stated where a reader looks.
     - ``doc/datasheet.md`` (Pins, Filter mode, Trimming, Test mode)
   * - R7
     - The pin tables gave 2.3 pF on notch from a sweep that holds bp, lp and vr, which the filter does not hold.
     - misleads an integrator
     - The notch row gives the fixture's 100 fF.
     - ``README.md``, ``doc/datasheet.md`` (Pins, notch)
