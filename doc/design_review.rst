Design review
=============

The plan was reviewed before any transistor was drawn, by working concrete cases through it at the worst corner. A second reading of the plan against the specification added three cases (R1 to R3). Each finding is listed with its failing case, its severity, the fix that the design carries and the bench or run that covers it.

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
   * - R1
     - High MIM and resistor values at 85 C put the centre about 17 % low at code 15, which no code can trim.
     - blocks trim_centre at a crossing
     - None yet. At a fixed code the centre moves about 20 % with temperature and about 20 % with process, against a trim span of -18.6 % to +10.5 %. A bias that holds gm1 against temperature would still leave the spread of R and C, so the fix needs that bias and a re-centred or wider trim. The rows ``trim_centre_hot_high_passives`` (17.3 %) and ``trim_centre_cold_low_passives`` (14.6 %) hold the case and are listed as missed.
     - ``trim`` at ss_cold with temp = 85 and at ff_hot with temp = -40
   * - R2
     - The centre and the noise are only run on the schematic, so the drawn C1 array and its wiring go untested.
     - blocks trim_centre and output_noise on extracted transistors
     - The stage1 layout, when drawn, replaces the schematic in the filter for ``trim`` and ``noise`` at every corner. Listed as not built.
     - ``signoff/pending``
   * - R3
     - A degenerated Z mirror input under the X follower has no headroom at the X2 low peak at ss_cold.
     - blocks thd at ss_cold
     - Follower current folded into a constant degenerated nfet sink, Z taken through a common-gate nfet, Y inputs swapped in both stages to keep the sign.
     - ``thd`` at ss_cold, ``noise`` shares
