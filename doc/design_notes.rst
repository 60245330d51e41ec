Design notes
============

These notes record where the transistor design departs from the plan's values, how the filter was closed at its corners, crossings and mismatch samples, the three noise attempts, the drawn stage1, and each failure met on the way, with its cause and fix. The sections up to Noise attempts give the schematic with estimated wire loads before stage1 was drawn, run on 2026-12-25 with ``signoff sim signoff/mimbiq.toml BENCH --corner CORNER --samples 0`` unless a make target is named. Drawing stage1 changed some devices and values afterwards (see Drawn stage1), so those sections are the record of that stage and not the final figures. Drawn stage1 gives the final figures, with stage1 extracted and each one's run named. No figure here comes from the model.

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
   * - C1
     - 40 pF
     - 21 units of 1.82 pF (38.2 pF)
     - The drawn array and its wiring add 1.96 pF to bp, so 21 units give about 40 pF once drawn (see Drawn stage1).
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
   * - Trim
     - IB1 = 33 + 4 code units into one OTA1 pair, the centre near the fourth root of IB1
     - OTA1 in 14 + code slices at one current density, the centre near the square root of the slices on
     - Under the fourth-root law, steps below 4 % allow at most 1.37 to 1, less than the 1.46 to 1 between the slow, high-passive and the fast, low-passive parts at 27 C (see Trim range at room temperature).
   * - Test-mode amplitude
     - 50 mV
     - 66 to 98 mV
     - The detector sink ratio sets about 50 mV at the detector, and the rectifier's loss against the reference follower adds to it. The frequency error stays within the specification's limit at every corner.

Closing the corners
-------------------

The first transistor cut carried eight defects. The table gives the figure that showed each one and the same figure now, at tt unless a corner is named. The figures come from ``make corners`` and ``make osc-codes`` on the schematic, 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Defect
     - First cut
     - Now
   * - D1, Z2 sink in triode
     - smallest margin -730 mV (modes), Z sink -126 mV, lp 36.8 mV off vcm
     - smallest margin 63.8, 54.5 and 50.25 mV at tt, ss_cold and ff_hot, lp within 8 mV of vcm
   * - D2, vr buffer capability
     - 29.4 uA return at tt and 85 C, ratio 1.29
     - worst return 2.5 uA (ff_hot), 10.6 uA over mismatch, capability above 1000 uA each way
   * - D3, bp phase at the peak
     - -5.19 deg
     - -0.52, -0.07 and -1.05 deg at tt, ss_cold and ff_hot
   * - D4, bp at 100 kHz
     - -26.3 dB
     - -34.87, -35.40 and -34.82 dB at tt, ss_cold and ff_hot
   * - D5, vcm noise into bp
     - 11.8 times R1
     - 0.13 times R1, vcmf pole near 700 Hz on 25 pF
   * - D6, supply
     - 0.863 mA read unsettled, 0.909 mA settled
     - 0.9507 mA at 2.4 ms, drift 0.0009 % over the last 10 us
   * - D7, largest trim step
     - 4.40 %
     - 3.91, 3.89 and 3.90 % at tt, ss_cold and ff_hot
   * - D8, envelope at the count
     - 5 % at ss_cold code 0, 3.53 % at tt
     - within 1 % at every corner and code (see the oscillator table)

The phase at the peak was measured before OTA1 was touched. On the ``ac`` deck of the first cut, lp/bp read 12.0 at 1 kHz, the lp/bp phase at f0 was -88.3 degrees and the X-loop lag 2.49 ns (``xloop``). On the final cells lp/bp reads 54.0 at 1 kHz, the lp/bp phase at f0 is -89.5 degrees and the lag is 1.67 ns. Without the lead network across R1 the phase at the peak of the final cells reads -2.76 degrees, and with it -0.52 degrees.

The main figures at every corner, from ``make corners`` (settled supply at tt 0.9507 mA):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Smallest saturation margin (``ac``)
     - 63.8 mV (stage1 XMNA)
     - 54.5 mV (stage2 XMNCB)
     - 50.25 mV (bias XPRC)
   * - Q
     - 3.10
     - 3.39
     - 2.88
   * - bp gain at the centre
     - -0.15 dB
     - -0.62 dB
     - +0.30 dB
   * - Trim code, centre error
     - 7, 0.35 %
     - 11, 0.33 %
     - 2, 0.76 %
   * - Spare codes below, above
     - 7, 8
     - 11, 4
     - 2, 13
   * - X-loop margin (``xloop``)
     - 50.4 deg
     - 53.8 deg
     - 47.7 deg
   * - vr-loop margin (``vrloop``)
     - 63.5 deg
     - 50.1 deg
     - 68.0 deg
   * - THD at 200 mVpp (``thd``)
     - 0.26 %
     - 0.48 %
     - 0.34 %
   * - Smallest margin at the full-scale peaks (``thd``)
     - 62.7 mV
     - -137.6 mV (stage2 XMNCB)
     - -13.0 mV (stage2 XMCB)
   * - Output noise (``noise``)
     - 69.18 uV
     - 54.09 uV
     - 86.37 uV

At ss_cold the X2 low peak puts the follower's gate at 0.18 V, and DVCCTA2's output cascode leaves saturation on that peak. The THD row judges the peaks (0.48 %), as the review decided. X2 swings from 0.965 to 1.316 V there, below the 1.09 to 1.42 V window of the plan, because vr sits at vcm. Raising vr into that window is the step that would allow a higher rho.

Crossings
---------

``make crossings`` ran ac, osc, thd, xloop and vrloop at the four crossings that the corner table leaves out. The trim figures come from the crossing trim rows in ``make corners``. The ac and osc runs are at the mid code, thd at the best code.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - ff_hot at 1.62 V
     - ss_cold at 1.98 V
     - ss_cold at 85 C
     - ff_hot at -40 C
   * - Centre at the mid code
     - 2.274 MHz
     - 1.950 MHz
     - 1.559 MHz
     - 2.828 MHz
   * - Q
     - 2.64
     - 3.57
     - 2.80
     - 3.36
   * - bp gain at the centre
     - -0.34 dB
     - -0.35 dB
     - -0.98 dB
     - +0.28 dB
   * - bp phase at the peak
     - -1.54 deg
     - +0.27 deg
     - -0.77 deg
     - -0.35 deg
   * - bp at 100 kHz
     - -34.10 dB
     - -35.92 dB
     - **-32.66 dB**
     - -37.34 dB
   * - Smallest saturation margin
     - 50.3 mV
     - 59.0 mV
     - 70.9 mV
     - 51.8 mV
   * - Test-mode error, quadrature
     - 1.43 %, 89.5 deg
     - 0.62 %, 89.1 deg
     - 0.97 %, 88.8 deg
     - 0.90 %, 89.9 deg
   * - Test-mode amplitude, settling
     - 87.6 mV, 0.12 %
     - 58.9 mV, 0.05 %
     - 83.0 mV, 0.04 %
     - 57.6 mV, 0.05 %
   * - THD, smallest peak margin
     - 0.73 %, -91.0 mV
     - 0.36 %, 56.4 mV
     - 0.67 %, -83.7 mV
     - 0.74 %, 52.7 mV
   * - X-loop margin
     - 47.9 deg
     - 53.1 deg
     - 52.7 deg
     - 48.4 deg
   * - vr-loop margin, return current
     - 64.3 deg, -2.2 uA
     - 62.6 deg, -1.9 uA
     - 63.1 deg, -0.6 uA
     - 63.9 deg, -3.5 uA
   * - Trim code, centre error
     -
     -
     - **15, 15.7 %**
     - **0, 14.3 %**

Q runs from 2.64 to 3.57 at the crossings. The function_tt row holds Q to 2.7 to 3.3 at tt alone, so this is recorded and not judged. The vr buffer carries more than 1000 uA each way at every crossing.

Two rows miss. At ss_cold and 85 C the mid-code centre is 1.559 MHz, and an ideal band-pass of that centre and Q reads -32.8 dB at 100 kHz, so bp_rejection_100k_hot_high_passives (-32.66 dB against -33.6 dB) misses because the centre is low, not because the filter is lossy. The trim crossing rows miss for the reason given in the plan. Their best codes sit at the ends of the range (15 and 0), and at ff_hot and -40 C the largest step is 4.05 %. The bp gain at ss_cold and 85 C (-0.98 dB) holds its row with little margin.


Mismatch
--------

``make mismatch`` ran ac and vrloop on the eight fixed seeds at tt. The worst figures were bp gain -0.19 dB, Q 3.04 to 3.13, phase at the peak -0.68 degrees, bp at 100 kHz -34.66 dB, smallest saturation margin 53.3 mV, lp offset -33.2 mV, and a vr return current of -10.6 uA against a capability above 1000 uA (ratio 94.6). The vr loop kept 53.3 degrees or more. The osc rows run on their own eight seeds at tt in every ``signoff run``. The oscillator was also run on eight seeds at ss_cold and 1.98 V (``signoff sim signoff/mimbiq.toml osc --corner ss_cold --at vdd=1.98 --samples 8``). Every sample started within 2.07 us and the worst error was 1.70 %, but the weakest sample settled at 25 mV with 3.2 % ripple and opened the count 1.37 % from its final envelope, outside the 1 % that the corners hold. The detector and error-pair offsets move the loop's rest point under mismatch, and a weak sample sits close to the edge of oscillation. No row judges mismatch at a crossing, so this is recorded here as a known weakness of the amplitude loop.

Oscillator at codes 0, 8 and 15
-------------------------------

``make osc-codes`` ran the oscillator at codes 0, 8 and 15 at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 14 14 16 18

   * - Corner
     - Code
     - Error
     - Start-up
     - Quadrature
     - Amplitude
     - Envelope settling
   * - tt
     - 0
     - 1.89 %
     - 0.12 us
     - 90.0 deg
     - 74.7 mV
     - 0.04 %
   * - tt
     - 8
     - 0.91 %
     - 1.05 us
     - 89.4 deg
     - 72.2 mV
     - 0.06 %
   * - tt
     - 15
     - 0.75 %
     - 1.40 us
     - 88.9 deg
     - 69.0 mV
     - 0.03 %
   * - ss_cold
     - 0
     - 1.68 %
     - 1.29 us
     - 89.4 deg
     - 70.7 mV
     - 0.03 %
   * - ss_cold
     - 8
     - 0.83 %
     - 1.58 us
     - 88.9 deg
     - 67.8 mV
     - 0.05 %
   * - ss_cold
     - 15
     - 0.77 %
     - 1.44 us
     - 88.3 deg
     - 64.1 mV
     - 0.01 %
   * - ff_hot
     - 0
     - 2.38 %
     - 0.67 us
     - 90.7 deg
     - 83.1 mV
     - 0.06 %
   * - ff_hot
     - 8
     - 1.26 %
     - 0.14 us
     - 90.0 deg
     - 81.0 mV
     - 0.07 %
   * - ff_hot
     - 15
     - 1.04 %
     - 0.12 us
     - 89.4 deg
     - 78.0 mV
     - 0.12 %

Every run holds the 4 % error, the 15 us start-up, the quadrature window and the 1 % settling. The error grows towards code 0, where it is 1.7 to 2.4 % and misses the 1.5 % stretch goal. The small loss device on bp (XMAGB) accounts for about 0.4 % of the error at ff_hot and 1.62 V.

Noise attempts
--------------

With D1 and D5 mended the output noise at tt was 76.03 uV, 60.58 times R1's power, and 94.63 uV (65.78) at ff_hot. The terms below are relative to R1, as the noise bench prints them. These four runs grouped the kit resistors of the DDA and Z copy under the DVCCTA bias terms (see Noise of the kit resistors), so the totals are exact and the split between those terms is not. The X2 window is read from ``thd`` at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Term (tt / ff_hot)
     - Before
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - C1 = C2 = 49 pF, reverted
   * - R2
     - 2.02 / 2.02
     - 2.02 / 2.02
     - 2.02 / 2.02
     - 2.02 / 2.02
     - 1.96 / 1.96
   * - OTA1
     - 12.87 / 12.62
     - 12.87 / 12.62
     - 9.61 / 9.69
     - 9.63 / 9.71
     - 11.37 / 11.46
   * - DDA1
     - 7.60 / 9.80
     - 6.68 / 8.84
     - 6.68 / 8.84
     - 5.70 / 7.54
     - 8.36 / 11.06
   * - DDA2
     - 18.42 / 23.88
     - 15.71 / 20.86
     - 15.70 / 20.86
     - 13.40 / 17.81
     - 18.46 / 24.55
   * - Z copy 1
     - 4.90 / 4.36
     - 3.88 / 3.65
     - 3.88 / 3.65
     - 3.89 / 3.65
     - 3.10 / 2.91
   * - Z copy 2
     - 7.53 / 6.43
     - 5.32 / 4.86
     - 5.32 / 4.86
     - 5.32 / 4.86
     - 4.25 / 3.88
   * - DVCCTA1 bias
     - 2.38 / 2.10
     - 3.50 / 3.10
     - 3.49 / 3.09
     - 3.41 / 3.01
     - 3.04 / 2.73
   * - DVCCTA2 bias
     - 3.04 / 2.80
     - 5.48 / 5.20
     - 5.47 / 5.18
     - 5.26 / 4.95
     - 4.89 / 4.74
   * - Total
     - 60.58 / 65.78
     - 57.41 / 63.03
     - 54.08 / 60.04
     - 50.52 / 55.36
     - 57.46 / 65.28
   * - Output
     - 76.03 / 94.63 uV
     - 73.91 / 92.50 uV
     - 72.01 / 90.45 uV
     - 69.19 / 86.39 uV
     - 67.78 / 86.03 uV
   * - Supply at tt
     - 0.918 mA
     - 0.924 mA
     - 0.942 mA
     - 0.951 mA
     - 0.942 mA
   * - X2 at ss_cold
     - 0.970 to 1.326 V
     - 0.964 to 1.318 V
     - 0.966 to 1.317 V
     - 0.965 to 1.316 V
     - 0.962 to 1.322 V

The remaining terms (mode switch 0.04, modes 0.47, vref 0.13 to 0.15, bias 0.15 to 0.27, OTA2 under 0.01) stayed put.

Noise attempt 1
   The DDA folding sources (XMPA, XMPB2) and the Z source (XMZS) were degenerated with source resistors near 1 kOhm from their own filtered pfet reference, and the fold cascode level was lowered by the same drop. The DDA and Z copy terms fell, but the degeneration is only 42 mV in DVCCTA1 and 0.1 V in DVCCTA2, because the bp peak leaves no more headroom, so the gain was 2.1 uV at tt.

Noise attempt 2
   C2 was raised from 22 to 27 units (49.1 pF) above C1, and the OTA pair widened from W = 16 to 24 to hold the centre. OTA1's term fell as C1/C2 (12.87 to 9.61). The tt trim code moved from 6 to 7. A first form of this attempt raised C1 with C2 and scaled R1, R2 and the lead network. It reached 67.78 uV at tt but broke the test mode (see Test mode after scaling C1) and was reverted.

Noise attempt 3
   The DDA tails went from 6.5 to 7.5 ibx with the input devices at W = 11.5 and the folding sources at W = 217, paid for by halving ib2, which only feeds the ibp output. DDA1 and DDA2 fell by about 15 %. A variant at 8 ibx gave 68.03 uV but 0.9693 mA, and a 470 Ohm degeneration of OTA1's load lowered its term to 8.33 but moved the ss_cold centre down 1.2 %, left no spare code above and raised THD to 2.5 %. Neither was kept.

The best figure is 69.19 uV at tt, 54.09 uV at ss_cold and 86.39 uV at ff_hot against 50 uV. At ff_hot R1, R2, OTA1 and the Z copies with their sink resistors still come to 26.2 times R1's power, which alone is 59 uV. The next levers are C1 raised with R1T scaled to match, and vr raised into the X2 window so that rho can rise.

Drawn stage1
------------

stage1 is drawn by ``layout/stage1.tcl``, one Magic script that places the kit's generated devices (``magic::gencell``) and wires them, and ``make layout`` runs it in batch Magic into ``build/layout/stage1.gds``. The cell is 350 by 734 um (0.257 mm2). It is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS (108 devices after merging, 11 ports), and its capacitance-only extraction adds 7.99 pF of wiring (``signoff run signoff/stage1.toml``, 2026-12-25). ``doc/stage1_layout.png`` is the plot that ``make layout-plot`` draws from it.

.. image:: stage1_layout.png

The capacitors fill the lower half. C1 is 21 cap_mim_m3_1 units of 30 by 30 um in a 7 by 3 array, inside a ring of 24 dummy units whose plates are tied to vss, and the reference filter capacitors, the lead capacitor XCP and (between the follower and the output mirror) the compensation capacitor XCC lie in their own rows. Each row of units is joined by metal4 bars, the top plates above the row and the bottom plates below it. Above the capacitors are the resistors and seven rows of transistors, each row in one well with a tap strip below and above every group of devices. Sources and drains drop to metal2 tracks below their row and gates rise to tracks above it, and every track ends on a metal3 spine of its net in a channel along the left edge. vdd and vss have the outer spines, and bp, x and the follower gate the spines next to the devices, away from vdd. Every port is labelled on its spine. vss is the one substrate net, and the resistor bodies sit on it.

The matching follows the plan. The Y and X pairs are four devices in two units each, placed M1 M2 M3 M4 M4 M3 M2 M1 between dummies, so that each device's centroid is the row's centre. The tails and the references of the ibx mirror are interleaved (T1 T2 repeated, with the reference units in the middle), the folding sources PA and PB are placed A B B A seven times, the OTA load and the Z source units are interleaved in the same way, and the OTA pair is O1 O2 O2 O1. Each row ends in a dummy. R1 is six res_high_po_2p85 units of l = 7.512 um with a dummy at each end, and the follower XMF has its own n-well, tapped to x. The output mirror (XMNA, XMNB2) and its cascodes (XMNCA, XMNCB) are single units side by side between dummies, because split into units of half the width they lost 7 mV of saturation margin to the narrow-width shift of the kit's model.

The schematic carries the drawn units (W and m of each device as drawn) and no estimated wire loads, so that LVS and the simulations compare the same devices. stage2 keeps its estimates, with the follower well's 20 fF now in ``stage2.spice``.

Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both columns are the final cells. The extracted figures come from ``signoff run signoff/mimbiq.toml`` on 2026-12-25, with the extracted stage1 inside the whole filter and every other block as its schematic. The schematic figures come from ``signoff sim signoff/mimbiq.toml ac trim noise xloop --schematic`` the same day. The centre and Q are at the mid code, the noise at the best code of each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ff_hot schematic
     - ff_hot extracted
   * - Centre at code 8 (MHz)
     - 2.069
     - 2.015
     - 2.374
     - 2.305
   * - Q at code 8
     - 3.12
     - 3.17
     - 2.96
     - 3.02
   * - Phase of bp at its peak (deg)
     - -0.57
     - -0.13
     - -1.52
     - -1.11
   * - Best trim code, its error (%)
     - 6, 0.09
     - 8, 0.75
     - 0, 1.48
     - 1, 1.06
   * - X1 loop margin in the filter (deg)
     - 57.9
     - 49.5
     - 56.8
     - 48.1
   * - Output noise (uV)
     - 72.49
     - 70.82
     - 90.17
     - 88.15
   * - Noise terms: DDA2, OTA1, Z2, Z1, DDA1
     - 14.58, 9.03, 8.68, 6.23, 6.34
     - 14.57, 9.58, 8.67, 6.23, 6.46
     - 19.13, 9.09, 7.75, 5.62, 8.20
     - 19.10, 9.65, 7.74, 5.62, 8.34
   * - Noise terms: R2, R1, the rest
     - 2.02, 1.00, 2.31
     - 2.01, 1.00, 2.25
     - 2.02, 1.00, 2.34
     - 2.02, 1.00, 2.28

The drawing lowers the centre by 2.6 % at tt and 2.9 % at ff_hot. Most of it is bp's 1.96 pF of wiring and array parasitics, 4.9 % of C1, and the schematic's C1 of 21 units is sized for it, which is why the schematic alone runs high and has no spare code below its best at ff_hot. The trim code moves up by one or two codes, and ss_cold keeps one spare code above its code 14 (``trim``). The X1 loop loses about 8 degrees to the drawn folding nodes (na and nb carry 103 fF each) and the mirror node, and keeps 48.1 degrees at ff_hot in the filter and 47.6 to 51.9 degrees alone with its own loads (``signoff run signoff/stage1.toml``). The noise terms barely move, since the drawing adds no resistance (capacitance-only extraction) and the total follows the trim code.

Oscillator codes and crossings with stage1 drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make osc-codes`` and ``make crossings`` were run again on the final cells with stage1 extracted, on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 error, start-up
     - Code 8 error, start-up
     - Code 15 error, start-up
   * - tt
     - 1.67 %, 0.12 us
     - 0.71 %, 1.06 us
     - 0.51 %, 0.97 us
   * - ss_cold
     - 1.68 %, 1.34 us
     - 0.74 %, 1.09 us
     - 0.58 %, 1.50 us
   * - ff_hot
     - 1.91 %, 0.66 us
     - 0.87 %, 0.14 us
     - 0.64 %, 0.12 us

Quadrature stays within 88.6 to 90.7 degrees and the envelope within 0.23 % of its final value when the count opens. Code 0 misses the 1.5 % stretch goal at every corner, as before.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Q, bp gain (dB), phase at peak (deg)
     - Test-mode error
     - THD
     - X-loop, vr-loop margin (deg)
   * - ff_hot at 1.62 V
     - 2.75, +0.10, -1.77
     - 1.05 %
     - 0.82 %
     - 47.3, 61.8
   * - ss_cold at 1.98 V
     - 3.56, +0.09, +1.16
     - 0.60 %
     - 0.62 %
     - 52.7, 60.5
   * - ss_cold at 85 C
     - 2.86, -0.55, -0.36
     - 0.85 %
     - 0.74 %
     - 51.8, 60.7
   * - ff_hot at -40 C
     - 3.42, +0.73, +0.09
     - 0.68 %
     - 0.75 %
     - 47.7, 61.5

Q runs from 2.75 to 3.56 at the crossings, outside the 2.7 to 3.3 that function_tt holds at tt alone. bp at 100 kHz reads -32.58 dB at ss_cold and 85 C (-33.08 dB there at 1.98 V), the listed miss, and every other crossing row holds.

X loop on the loop itself
-------------------------

The X loop of each DVCCTA (DDA, follower and sense input) sits inside the two biquad loops, and ``xloop`` measures it on its own. Each loop is broken at its sense input by a Tian probe. One AC run drives a series voltage source between the X node and the sense input, a second drives a shunt current into the X node, and the two runs are combined into the loop gain (``mimbiq_meas.tian_loop_gain``). The sweep runs from 10 kHz to 1 GHz at 100 points a decade. The bench holds bp, lp, vr and vr1 with 1 mF each, which leaves the operating point alone and takes the outer loops out of the sweep. ``benches/stage1_xloop.sp`` probes stage1 alone in the same way for ``signoff/stage1.toml``. X1 is also broken at its follower gate in a copy of the netlist (``benches/gatebreak.py``), with bp, lp and vr held and vr1 free, for 0.1 to 10 pF on notch. Every path from the DDA output back to its inputs passes that break, through the sense input and through R1, vr1 and the ref input alike, so it reads the whole X1 loop with vr1 as in the filter (row x1_loop_stability_vr1_free, at 100 fF). With the returns held the gate break must read the sense-input margin within 1 degree, or the bench stops. The bench prints the largest load on notch that keeps 45 degrees.

The first bench broke each loop with a voltage source alone and swept from 15 MHz (X1) and 30 MHz (X2), because below about 20 MHz its phase wound through 180 degrees. Swept from 10 kHz with nothing held, that break shows the biquad as much as the X loop. At tt the X1 reading falls to \|T\| = 0.12 at 2.0 MHz, crosses 1 at 1.66 and 2.34 MHz and crosses -180 degrees at 6.9 MHz with \|T\| = 13, and the X2 reading starts at \|T\| = 0.009 and crosses -180 degrees at 8.7 MHz with \|T\| = 5.1. The margin code unwrapped the phase from the first point with no bound, so a negated loop read its margin plus 180 degrees (a two-pole loop of 65.5 degrees read 245.5), and such a reading passed the 45 degree row.

Holding bp and lp is not enough. x returns through R1 or R2 to its resistor return (vr1 or vr), which is also that DDA's ref input, and the vr buffer presents about 21 Ohm at low frequency. With the sense input broken, the DDA sees that return at its full open-loop gain, a gain of about 1.8 (X1) and 3.7 (X2) in phase at 10 kHz, so the broken loop starts at 180 degrees (T = -627 for X1 and -194 for X2 at 10 kHz, tt). With vr held too, both loops start within 10 degrees of 0 at every corner, and stage1 alone within 12. As a check that holding vr does not flatter the loops, each loop was also broken at its follower's gate in a copy of the netlist, a point that every path through the DDA passes, with bp and lp held and vr free. That break reads more margin at every corner (last column below), so the bench's figures err low.

The measure refuses a loop whose phase at the first point is more than 45 degrees from 0, and any phase margin above 180 degrees. It gives the phase margin at every unity crossing and the gain margin at every crossing of an odd multiple of 180 degrees. ``phase_margin_deg`` is the smallest phase margin of both loops and of X1 at its gate (row x_loop_stability), and ``gain_margin_db`` is the smallest distance of \|T\| from 1, in dB, at any such crossing (row x_loop_gain_margin, at least 10 dB). A loop with no such crossing inside the sweep stops the bench, because its gain margin is then unknown. The vr loop (``vrloop``) uses the same measure. Its sweep from 1 kHz starts at -4.5 degrees at tt, and it reads 61.1, 48.0 and 65.8 degrees at tt, ss_cold and ff_hot.

The figures come from ``signoff sim signoff/mimbiq.toml xloop --corner CORNER --samples 0`` with stage1 extracted, and for stage1 alone from ``signoff run signoff/stage1.toml``, on 2026-12-25. Every loop crosses 1 once and -180 degrees once inside the sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - X1 crossover, phase margin
     - X1 at -180 degrees, gain margin
     - X2 crossover, phase margin
     - X2 at -180 degrees, gain margin
     - stage1 alone: crossover, phase margin; gain margin
     - Follower-gate break, vr free: X1, X2 phase margin
   * - tt
     - 28.24 MHz, 57.43 deg
     - 111.3 MHz, 17.84 dB
     - 60.10 MHz, 69.16 deg
     - 337.2 MHz, 20.35 dB
     - 22.21 MHz, 63.16 deg; 20.25 dB
     - 61.9, 76.2 deg
   * - ss_cold
     - 29.90 MHz, 57.62 deg
     - 116.1 MHz, 17.75 dB
     - 65.71 MHz, 68.89 deg
     - 371.8 MHz, 20.60 dB
     - 22.01 MHz, 64.35 deg; 20.48 dB
     - 67.2, 75.5 deg
   * - ff_hot
     - 27.72 MHz, 56.85 deg
     - 109.8 MHz, 17.92 dB
     - 57.28 MHz, 69.66 deg
     - 325.8 MHz, 20.39 dB
     - 22.88 MHz, 61.84 deg; 20.04 dB
     - 58.6, 75.8 deg

At the four crossings that ``make crossings`` runs (``signoff sim signoff/mimbiq.toml xloop xstep --corner CORNER --at ...``) the X1 loop is the weaker, with 55.37 degrees and 17.00 dB at its worst (ff_hot and -40 C), and X2 keeps 67.4 degrees or more. The table was read before stage1's returns moved to vr1 and before the supply-rejection changes to OTA1. With both in place the clean-clone CI run at commit 1702a6d reads a worst phase margin of 57.32, 57.48 and 56.75 degrees and a worst gain margin of 17.81, 17.70 and 17.90 dB at tt, ss_cold and ff_hot, stage1 alone 63.07, 64.22 and 61.74 degrees, and the vr and vr1 loops 64.08, 50.63 and 68.37 degrees at their worse.

``xstep`` shows the whole filter with its loops closed. A kick of +5 uA for 2 ns and then -5 uA for 2 ns goes into notch at 100 ns and into x2 at 600 ns, and the bench reads each loop's X error, the X node less y1 - y2 + ref, which is the difference that the DDA nulls. The kick returns its own charge. A one-sided kick reaches C1 or C2 through the Z copy and sets the biquad ringing for microseconds, and the X error follows that ringing at about 1 % of its peak, which would hide the X loop's own settling. A second run steps the source of vin by 100 mV, and bp and lp are held against the ideal band-pass and low-pass of the centre, Q and gains that the bench's own AC run measures, driven by the same recorded vin. lp's overshoot is read on lp over vin, because vin droops through the fixture's 100 pF coupling (4.7 % over the run). The settling to 1 % is read against the mean of the last 100 ns (kicks) or 500 ns (step), which must itself stay within the band. The residual there is under 0.01 % of each kick's peak and under 0.02 % of the step.

.. list-table::
   :header-rows: 1

   * - Corner
     - X1 kick: peak, decay, overshoot, settling
     - X2 kick: peak, decay, overshoot, settling
     - bp step: decay, settling (ideal)
     - bp against ideal, lp overshoot (ideal)
   * - tt
     - -6.72 mV, 0.066, 6.6 %, 20.0 ns
     - -5.71 mV, 0.228, 22.8 %, 10.4 ns
     - 0.598 (0.606), 1665 ns (1677 ns)
     - 1.88 %, 61.3 % (60.7 %)
   * - ss_cold
     - -6.60 mV, 0.082, 8.2 %, 18.6 ns
     - -5.13 mV, 0.256, 25.5 %, 9.9 ns
     - 0.615 (0.626), 1825 ns (1839 ns)
     - 1.75 %, 63.6 % (62.7 %)
   * - ff_hot
     - -6.66 mV, 0.057, 5.7 %, 21.6 ns
     - -5.98 mV, 0.211, 21.0 %, 10.9 ns
     - 0.584 (0.590), 1453 ns (1461 ns)
     - 2.52 %, 59.6 % (59.1 %)

The decay is the ratio of successive peaks from the largest on, and for a kick the overshoot is the same ratio in percent. The kicks match a two-pole loop of the crossover and margin that ``xloop`` measures, given the same kick: at tt that loop settles in 20.3 ns (X1) and 11.0 ns (X2) with overshoots of 5.2 and 17.8 %. The row x_kick_settling holds the slower kick to 35 ns. A two-pole loop with the 45 degrees that x_loop_stability allows, crossing over anywhere from 15 to 40 MHz, settles in 27 to 35 ns after the same kick, and 40 degrees takes up to 40 ns. The slowest kick at the corners and crossings is 22.4 ns (X1, ss_cold and 85 C). The bp step follows the ideal within 2.6 % of the step, of which about 0.9 % is bp's DC response to vin (0.86 to 0.92 mV), which an ideal band-pass lacks.

Notch depth
-----------

The notch output is X1, which the DDA holds at vr + bp - vin. Two things leave a residue on it at the centre. The first was vr itself: R2 returns 0.5 mA for every volt of lp into vr at the centre, and the vr buffer's 200 Ohm there moved vr by 0.105 of vin, which X1 carries onto the pin. X1 - vr alone read -29.9 dB at tt, so neither the DDA's common-mode rejection nor the X loop's gain limited the notch (the Y pair's tail current at 2 MHz is under 0.5 uA per volt, and the loop's error scales with bp - vin, which is small at the centre). The second is the band-pass gain at the centre, because the depth is exactly abs(1 - bp/vin) there. A lag of phi in the lp return acts as a conductance of -phi Q / R1 on bp, so a gain within 0.27 dB of unity needs the return path's phase within about 0.57 degrees at every corner.

stage1's returns (R1, R1T, the lead network and the amplitude loop across R1T) go to vr1, a small class-AB buffer of their own in ``vref`` (7.5 uA quiescent, 64 degrees of loop margin at tt with its 1.8 pF). In filter mode R1 carries almost no signal current at the centre, so vr1 stays quiet there and the notch sees only the gain error. The figures below are from ``signoff sim signoff/mimbiq.toml ac --corner C`` with stage1 extracted, at the mid code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Notch depth (dB), bp peak (dB)
     - tt
     - ss_cold
     - ff_hot
   * - Before, shared vr
     - -17.65, +0.29
     - -17.61, -0.16
     - -15.11, +0.75
   * - Attempt 1, vr1 for stage1's returns
     - -27.70, +0.29
     - -38.49, -0.15
     - -19.72, +0.75
   * - Attempt 2, with a 0.3 pF lead across R2
     - -50.65, -0.01
     - -25.23, -0.52
     - -23.28, +0.50
   * - Attempt 3, OTA1 pair cascoded, load at L = 1 (schematic, ideal cascode bias)
     - -29.91, -0.30
     - -22.87, -0.66
     - -38.64, +0.06

Attempt 2 is kept. The lead across R2 (XRL and XCL in ``stage2``) centres the peak between the corners but cannot narrow its spread, because the return path's phase moves by 2.2 degrees between ss_cold and ff_hot at the mid code. Read on the schematic at the centre, OTA1's phase error runs from +0.90 (ss_cold) to -0.10 degrees (ff_hot), the difference of its output-conductance lead (1.7 to 1.4 degrees) and its mirror-pole lag (0.8 to 1.5 degrees). X2 lags lp by 1.74 to 2.53 degrees and the Z2 copy with R2 and its lead adds +1.63 to +1.23 degrees. Attempt 3 cascoded OTA1's pair on an ideal bias at vcm + 0.25 V, alone and with the load at L = 1 and at L = 4. It moved the whole spread up or down but narrowed it only from 1.0 to 0.73 dB of peak gain, where 0.54 dB is the most that 30 dB allows at both ends. It was not kept, because it needs a cascode bias and a redrawn stage1 for no pass. The notch_depth row is listed in ``signoff/pending`` with the attempt 2 figures. Closing it needs the return path's phase held within 0.57 degrees over process, supply and temperature, which in this topology means a faster X2 loop and an OTA1 without its mirror pole.

Supply rejection attempt 3 later lengthened OTA1's pair and filtered its reference, which changed OTA1's output conductance and phase. The lead across R2 was left at 0.3 pF, because tt still sits in the middle of the spread. The kept design reads -38.34, -27.47 and -22.72 dB at tt, ss_cold and ff_hot, with the peak at +0.10, -0.37 and +0.57 dB (clean-clone CI run at commit 1702a6d, stage1 extracted).

The notch sits within 0.06 % (tt), 0.29 % (ss_cold) and 0.26 % (ff_hot) of the band-pass centre in that run (``ac`` prints notch_offset_pct). The notch sweep now spans 1 to 4 MHz with the centre sweep. The old 1.5 to 2.7 MHz sweep missed the notch of ff_hot at -40 C, whose centre is 2.76 MHz at the mid code, and read -9.6 dB there on the schematic (-24.9 dB on the full sweep).

Above the band the notch pin rises to +5.25 dB near 11 MHz at tt, +7.28 dB near 9 MHz at ss_cold and +4.66 dB near 14 MHz at ff_hot, where 0 dB is ideal (``ac --at plot=1`` on the cells of commit 1702a6d), against about +2.6 dB near 18 MHz before vr1 was split off. Out of band R1 carries vin/R1, and above vr1's 6 MHz loop bandwidth its buffer leaves a few kilohms on vr1, which X1 carries onto the pin. With vr1 held ideal the peak is +0.75 dB. A filter of 2 kOhm and 30 pF between the buffer and vr1, with the buffer sensing its own output, brought the peak to about 1 dB, but vr1's impedance at the centre then moved bp's phase at its peak to -2.16 degrees fast and hot at 1.62 V (row bp_phase_at_peak_fast_low_supply, limit -2) and cost 2 dB of notch depth at ss_cold and ff_hot, and 1 kOhm still read -2.06 degrees. It was not kept. Holding vr1 over the whole band needs an output stage of about four times the gm, which the 1.0 mA budget does not leave.

vcm pin
-------

The vcm pin buffer now follows vcmf, so the pin carries no more supply ripple than the core's level. It is a five-transistor amplifier in unity gain on a 2.5 uA tail, with its feedback gate brought out as vcms for the loop bench. ``vcmpin`` loads the pin with 0.2 uA either way and up to 100 pF: the pin moves 7.7 mV (tt), 7.4 mV (ss_cold) and 8.1 mV (ff_hot), and the loop keeps 89.6 degrees or more unloaded and 91 degrees with 100 pF. The pin's output resistance is near 40 kOhm, so a stage ahead must draw no more than 0.2 uA from it. A DC offset between vin and vcmf moves lp by half as much and eats into X2's window.

Supply rejection
----------------

The ``psrr`` bench puts 1 V of AC on vdd, with no AC at the input, and reads (bp - vcm)/vdd, where vcm is the pin, at the band-pass centre of the same netlist, at 100 kHz and at its worst from 10 kHz to 20 MHz. It also prints bp/vdd alone. The fixture keeps its source impedances, and the trim code is 8. The supply_rejection row holds (bp - vcm)/vdd at the centre to -30 dB at every corner.

Ripple paths
~~~~~~~~~~~~

With ``--at paths=1`` the bench also splits the supply. Each group of elements that touches vdd (one device with its source resistor, a capacitor array, a reference, a whole cell outside the DVCCTAs, or a wiring capacitance of the drawn stage1) gets its own supply net and AC source, and bp and lp are held by 1 F to ground, so each group's current into C1 and C2 is read alone. A pfet whose gate sits on a reference that follows vdd (vbp, vbq, vcp, or OTA1's mirror node po) gets a gate source that moves with its own group and against the reference's group. Its own row is then its ripple with the gate following its source (output conductance and drain capacitance), and the reference's row is what the reference's departure from vdd does. The bench stops with an error unless the groups add up to the direct run within 1 %. ``benches/ripplepaths.py`` rewrites the netlist.

The table is the filter before the attempts below (commit efc3256 with the bench added), tt, code 8, stage1 extracted, from ``signoff sim signoff/mimbiq.toml psrr --corner tt --samples 0 --at paths=1`` on 2026-12-25. Currents are for 1 V at 2.00 MHz on vdd, split into the part in phase with vdd (flat, output conductance) and the part in quadrature (rising, capacitance to vdd). A current into bp reaches bp through 6.08 kOhm at 1 degree, one into lp through 3.29 kOhm at 91 degrees, and the last column is what each row's currents make of bp. The rows add as phasors, not as magnitudes.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Group (tt, 1 V at 2.00 MHz)
     - Into bp, flat (uA)
     - Into bp, rising (uA)
     - Into lp, flat (uA)
     - Into lp, rising (uA)
     - At bp (mV)
   * - Z source XMZS with XRZS, DVCCTA1
     - 1.26
     - 1.01
     - 0.00
     - 0.00
     - 9.8
   * - Z source XMZS with XRZS, DVCCTA2
     - 5.80
     - 1.44
     - 0.00
     - 0.00
     - 36.3
   * - X follower source XMXB, DVCCTA1
     - 1.92
     - 1.09
     - 0.00
     - 0.00
     - 13.4
   * - X follower source XMXB, DVCCTA2
     - 4.59
     - 1.11
     - 0.00
     - 0.00
     - 28.8
   * - Folding sources XMPA and XMPB2, DVCCTA1
     - -0.15
     - 0.05
     - 0.00
     - 0.00
     - 1.0
   * - Folding sources XMPA and XMPB2, DVCCTA2
     - 0.91
     - -0.06
     - 0.00
     - 0.00
     - 5.5
   * - Fold cascodes XMCA and XMCB, both DVCCTAs
     - -1.62
     - 0.32
     - -0.13
     - 0.05
     - 10.1
   * - vbp and vbq references, DVCCTA1
     - 3.56
     - 0.45
     - 0.00
     - 0.00
     - 21.8
   * - vbp and vbq references, DVCCTA2
     - 0.17
     - -0.19
     - 0.00
     - 0.00
     - 1.6
   * - OTA1 load XMOP2
     - 0.00
     - 0.00
     - 7.15
     - 0.75
     - 23.7
   * - OTA1 mirror node po (XMO1's output conductance)
     - 0.01
     - 0.12
     - 11.28
     - 1.00
     - 38.0
   * - Wiring of the drawn stage1 to vdd
     - -0.20
     - 0.73
     - 0.00
     - 0.26
     - 4.9
   * - modes
     - 1.70
     - 0.30
     - -4.94
     - 0.10
     - 17.5
   * - vref (vcm, vcmf and vr)
     - -1.15
     - -0.30
     - -0.33
     - -0.11
     - 7.2
   * - bias
     - 0.48
     - -0.33
     - 0.38
     - -0.53
     - 4.7
   * - The rest
     - -0.26
     - 0.09
     - -0.13
     - 0.00
     - 1.6
   * - All together
     - 17.02
     - 5.82
     - 13.29
     - 1.51
     - 126.5

The ripple is mostly flat: at 200 kHz the total into bp is 19.1 uA, against 17.0 uA in phase at 2 MHz. Into bp, the Z copy's two pfet sources add, since its output current is I_ZS + I_XB - I_NS - I_R: 10.4 uA flat in DVCCTA2, whose class-A currents are 2.4 times DVCCTA1's, and 3.2 uA in DVCCTA1, each with 1.0 to 1.4 uA of rising part (80 to 115 fF of drain capacitance to vdd). The folding sources and the fold cascodes nearly cancel in pairs. DVCCTA1's references put in 3.6 uA because the drawn vbp and vbq carry 55 and 67 fF of wiring to vss against their filter capacitors to vdd, so the gates fall 0.3 and 0.6 % short of the ripple. DVCCTA2's schematic references put in 0.2 uA. Into lp, OTA1's mirror load (7.2 uA) and its input pair's output conductance seen through the mirror node po (11.3 uA) put in 18.4 uA, of which modes and vref take 5.3 uA back through the ripple on vcmf at OTA1's reference input. A current into lp reaches bp in quadrature, so the lp path adds to bp's rising part, and both stand at right angles to bp's flat part. The reference gates reach bp through the references' rows (22 mV from the drawn DVCCTA1, 1.6 mV from DVCCTA2), and vr, the vcm buffer and the divider through the vref row (7.2 mV). The vcm pin itself carries 20.2 mV at 2 MHz (-33.9 dB), from its buffer in vref, and that sets how far the row can go while bp stays near zero.

Supply rejection attempt 1
   The flat part into bp was cancelled on the sink side of the Z copy. A 0.40 pF capacitor from vsn to vdd (XCFC) puts 2.0 % of vdd on the sink gate above the 40 kHz corner of its filter, and the two sinks, whose degenerated gm is close to 1/XRS, take 15 uA back out of bp at every corner within 10 %. The OTA pair went from W = 12, L = 1.2 to W = 24, L = 2.4, which lowered XMO1's term through po from 11.3 to 7.9 uA at tt. The flat part into bp fell to 0.0 uA, but the quadrature part (bp's rising currents and OTA1's flat current into lp) stayed. (bp - vcm)/vdd at the centre read -22.57 dB at tt and -22.33 dB at ff_hot, and bp/vdd -23.66 and -23.75 dB (schematic).

Supply rejection attempt 2
   The quadrature part was cancelled through the DDA's folding node nb: a 0.66 pF capacitor from nb to vdd, with the same capacitor from na to vss for balance, draws a rising current out of bp. bp/vdd fell to -46.2 dB at tt, but (bp - vcm)/vdd read -32.67 dB at tt and -28.57 dB at ff_hot, and the extra folding-node capacitance cut the X1 loop's phase margin from 57.9 to 32.9 degrees at tt. The attempt was not kept.

Supply rejection attempt 3
   OTA1's flat current into lp is cancelled at its source. The OTA's reference input (XMO2's gate) now comes from vcm through a 200 kOhm, 20 pF filter (vcmo), and a 0.57 pF capacitor from vcmo to vdd (XCFVC) puts 2.8 % of vdd on it, so that gm1 takes back the mirror's flat current and, set a little higher, also cancels bp's rising part at the centre. XCFC was trimmed to 0.35 pF, which leaves bp slightly in phase with the vcm pin's ripple at tt and ss_cold and out of phase at ff_hot, and keeps bp alone under -35 dB everywhere. A first form used 400 kOhm and 11 pF and read -39.3 dB at tt and -32.4 dB at ff_hot, with 73.84 uV of noise at tt. With 800 kOhm for less noise, vcmo lagged the kick that vcm takes when test mode starts, and the envelope was still 1.35 % from its final value when the count opened (envelope_settled, tt). At 200 kOhm and 20 pF the filter's time constant is 4 us, the envelope is within 0.16 % of its final value at the count at every corner, and the row holds at tt, ss_cold and ff_hot.

The figures below come from ``signoff sim signoff/mimbiq.toml psrr --corner CORNER --samples 0`` on 2026-12-25, with ``--schematic`` for the cells as they now stand and without it for the drawn stage1 before these attempts were drawn.

.. list-table::
   :header-rows: 1

   * - Figure (dB, frequency)
     - tt
     - ss_cold
     - ff_hot
   * - (bp - vcm)/vdd at the centre, schematic
     - -40.40
     - -44.40
     - -32.94
   * - at 100 kHz, schematic
     - -32.09
     - -31.68
     - -31.65
   * - worst from 10 kHz to 20 MHz, schematic
     - -29.20 at 10 kHz
     - -28.20 at 10 kHz
     - -29.52 at 10 kHz
   * - bp/vdd at the centre, schematic
     - -39.76
     - -35.16
     - -47.58
   * - bp/vdd at its worst, schematic
     - -32.22 at 18.2 MHz
     - -32.93 at 13.5 MHz
     - -31.54 at 20 MHz
   * - (bp - vcm)/vdd at the centre, drawn stage1 before the attempts
     - -20.67
     - -19.13
     - -21.52
   * - bp/vdd at the centre, drawn stage1 before the attempts
     - -20.34
     - -18.79
     - -21.47
   * - (bp - vcm)/vdd at the centre, schematic before the attempts
     - -19.49
     - -18.26
     - -20.49

At ff_hot the vcm pin's own ripple is most of what is left. The worst figure lies at 10 kHz at every corner, as it did before the attempts (-29.3 dB at tt), where vcmf still carries much of the divider's ripple and bp and the vcm pin follow it through different paths. The same split on the final cells (schematic, tt) gives 2.0 uA flat and 4.7 uA rising into bp and -10.7 uA into lp at 2 MHz, and 10.3 mV at bp at the centre, 9.5 mV from the vcm pin's 19.5 mV. The drawn stage1 needs the new devices before its figures follow (XCFC, XRFV, XCFV_1 to XCFV_11, XCFVC, XMO1 and XMO2 at W = 24, L = 2.4, and XMO2's gate on vcmo), and XCFC and XCFVC are then set again on the extracted cell, whose wiring to vdd and vss moves the balance.

The crossings are rows of their own (supply_rejection_fast_low_supply and the three others). On the schematic (``make crossings``) the bench reads -24.22 dB at ff_hot and 1.62 V, -23.55 dB at ss_cold and 85 C, -29.20 dB at ss_cold and 1.98 V and -27.57 dB at ff_hot and -40 C, against -16.14, -15.77, -20.63 and -21.33 dB before the attempts. At ff_hot and 1.62 V, DVCCTA2's XMZS runs 82 mV above its saturation voltage, and the flat ripple of XMZS and XMXB rises to 15.3 and 8.7 uA (5.8 and 4.6 uA at tt), which the sink's share of vdd does not follow. A filtered internal rail for XMXB, XMZS and OTA1's load is the lever that would hold the crossings too. With the shares drawn into stage1, the clean-clone CI run at commit 1702a6d reads -44.08, -38.19 and -33.53 dB at tt, ss_cold and ff_hot, and -24.17, -23.14, -33.60 and -29.55 dB at the four crossings in the same order, so three crossing rows stay listed as missed in ``signoff/pending``.

The other benches at tt, ss_cold and ff_hot (schematic, same day) hold their rows as before. The centre at code 8 is 2.041, 1.882 and 2.322 MHz and Q 3.16, 3.43 and 2.96 (3.12, 3.34 and 2.96 before), the bp peak at ff_hot +0.84 dB (+0.78 dB before), and the saturation margin 66.1, 61.6 and 50.3 mV. THD is 0.35, 0.47 and 0.40 %, X2 spans 0.962 to 1.305 V at ss_cold as before, and the supply is 0.941 mA at tt. The output noise is 73.11 uV at tt (72.49 uV before), the OTA reference filter adding 1.2 times R1's power. The X1 loop keeps 57.9, 61.5 and 56.8 degrees, and the test mode 0.69, 0.90 and 0.82 % of error.

Failures and fixes
------------------

DDA fold collapse at ss_cold
   At ss_cold the folding node of the first DDA left the folding sources without saturation margin, and the X loop railed. The pfet cascodes are now pfet_01v8_lvt at L = 0.5 and take their gate from a weak diode (vcp) that sets one source-gate voltage plus a saturation voltage below vdd, which holds the folding sources in saturation at every corner.

Offset on lp from the Z copy
   Narrow ratio devices in the references of the Z copy mismatched the sink against the pfet source, and the difference appeared as offset on lp through R2. The sink copies a 1/32 replica of itself (same length, resistor 32 times larger), and every pfet source is a multiple of the same W = 12, L = 4 unit. The ``ac`` bench prints the residual offset (lp_offset_mv). It read 37 mV at tt until the Z sink left triode (see Z sink in triode), and it is now within 10 mV at every corner and crossing.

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
   With high passives at 85 C the best code gave 1.685 MHz, 15.7 % low, and with low passives at -40 C 2.285 MHz, 14.3 % high. A 4-bit trim that follows the fourth root of IB1 with steps under 4 % could not cover the passives' spread together with the mobility loss, so both rows were listed as missed in ``signoff/pending``. The slice trim of Trim range at room temperature narrows the first miss and leaves both listed.

Z sink in triode
   DVCCTA2's degenerated Z sink sat in triode at tt (Vds 0.097 V against Vdsat 0.223 V), because two stacked diodes set the common-gate level without regard to the drop on the degeneration resistor. 11 % of the Z2 current was lost and lp sat 37 mV off vcm. The common-gate level now comes from a weak diode over a copy of the sink reference resistor (XMNG1 over XRG), so it follows the sink source with ibx. The sink is widened to W = 128 for a lower Vdsat and its resistor lowered to 1.62 kOhm. The smallest quiescent margin is now 63.8 mV at tt, 54.5 mV at ss_cold and 50.25 mV at ff_hot (``ac``), lp sits within 8 mV of vcm at every corner, and the common-gate bias no longer appears in the noise.

vr buffer capability
   The first vr buffer coupled its nfet output through capacitors and could sink only its 35 uA quiescent current at DC. With high passives at 85 C the return current of R2 cut its pfet off. The buffer now drives both output devices from a floating class-AB pair (XPA, XNA) biased from replica stacks, so either device carries the whole DC return while the other keeps a small current. ``vrloop`` sweeps a DC load of up to 1 mA each way, and vr moves less than 10 mV over the whole sweep at every corner and crossing, so the capability reads as the sweep's end (1000 uA, a lower bound). With the Z sink mended the worst return current is 2.5 uA (ff_hot), and the loop keeps 50.2 to 68.0 degrees.

Phase at the peak
   bp's phase at its peak was -5.19 degrees at tt. Before any change to OTA1 the loop was measured on the same deck: lp/bp read 12.0 at 1 kHz with the vcm pin following vin (the bench artefact of the unbuffered pin) and the plan's ideal-source run put OTA1's DC gain near 50. With the pin buffered lp/bp reads 54.0 at 1 kHz, so OTA1's gain was never the cause. The lp/bp phase at f0 was -88.3 degrees and the X-loop lag 2.49 ns. Mending the Z2 sink and the DDA mirror brought the phase at the peak to about -3 degrees (-2.76 degrees on the final cells without the lead network) and the lag to 1.67 ns. The rest is the X1 loop and Z1 copy lag of about 3.5 ns, which a lead network across R1 (XRP, 10 kOhm, with XCP, 0.52 pF) cancels, because XCP's current passes through the Z copy beside R1's. The phase at the peak is now -0.52, -0.07 and -1.05 degrees at tt, ss_cold and ff_hot.

Trim step
   With IB1 = (25 + 4 code) units the code 0 to 1 step was 4.40 %. The fixed part was raised to 29 units, and the largest step was 3.91, 3.89 and 3.90 % at tt, ss_cold and ff_hot, with codes 7, 11 and 2 chosen and spare codes at both ends (``trim``). The larger fixed part shrank the span.

Envelope settling
   The integrating amplitude loop wound up while the envelope grew, overshot to 130 % at ss_cold and opened the count on an envelope still 5 % from its final value at code 0. The loop is now proportional, with its load referred to a replica of the loss device (XMR1), so it needs no anti-windup clamp. The clamp device that fought the loop (XMOFF, XMCL, 730 mV out of saturation) is gone. The envelope is within 0.17 % of its final value when the count opens at every corner, crossing and code (``make osc-codes``, ``make crossings``).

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
   At ff_hot and 1.62 V the start-up overshoot reached 129 mV. X1 stops following bp near 115 mV, at the edge of the Y pair's linear range, so the loss current through R1T saturated and the oscillator latched at 270 mV, 25 % below the centre. The loss device across R1T had range to spare (with vctl held at 0.3 V a small oscillation dies out), but no loss through X1 can clear a clip. A small loss device on bp (XMAGB, W = 4, with its own test-mode switch XSGN and XSGP) now shares vctl, and its loss does not pass through X1, so it clears a full clip within 1 us. It is kept small because loss on bp lowers the test frequency (-0.4 % at ff_hot and 1.62 V). Widening the loss device across R1T to W = 24 was tried first. It passed every nominal run, but one of eight mismatch samples at ff_hot and 1.62 V still latched and a weak sample at tt never started, so it was dropped.

Fold cascode margin at low supply
   Noise attempt 1 degenerated the folding sources and lowered the fold cascode level (vcp) by the whole source drop, 0.1 V in DVCCTA2. The folding sources kept more than 200 mV of margin, but DVCCTA2's fold cascode XMCB, whose drain sits at the follower's gate, fell to 38 mV at ff_hot and 1.62 V. vcp is now lowered by half the drop (XRVP at half of XRQ). XMCB keeps 79 mV there, and the folding sources keep 148 mV or more at ss_cold.

Contacts of series resistor segments
   The first drawing split every long resistor into two to six segments to keep the rows short. Each segment has two contact heads (about 195 Ohm each for res_high_po_1p41 in the generator's figures), so the 974 Ohm folding-source resistors in two segments drew near 1.36 kOhm, and the cascode current, the small difference of the folding source and the tails, fell with the mirror ratio. The X1 loop margin of the extracted stage1 fell to 26 degrees, against 49 on the schematic. Short resistors are now one segment, and only the 200 kOhm filter resistors and the 51 kOhm pair XRG and XRD stay in series segments, where the contacts add under 1 %.

Loop bench loading vcmf
   The first stage1 loop bench returned lp to vcmf through 10 kOhm. OTA1's output current then flowed into vcmf's 9 MOhm filter, and vcmf sat at 1.49 V or 0.86 V depending on how the operating point converged, against 1.28 V. The bench now drives y1 and loads lp from the buffered vcm pin, and vcmf feeds only the stage's vcm input, as in the filter.

X loop with the drawn folding nodes
   With the wiring of the drawing the X1 loop crossed over at 35 MHz with 39 degrees, against 43 MHz and 49 degrees on the schematic. Removing the wiring capacitance of na and nb alone from the extracted netlist gave back 9 degrees, and most of the rest was the mirror node. Shorter tracks (each stops at its last via), the cascodes beside the folding sources and rows ordered by the loop nets brought it to 39 degrees. XCC was then raised from 14.5 to 20 um (about 0.8 pF), which puts the crossover near 27 MHz, below the folding-node pole, with 48.1 degrees or more in the filter. The lag of X1 grew from 1.7 to 2.8 ns, and XCP was raised from 16 to 21 um to keep bp's phase at its peak within -1.11 to +0.73 degrees. The X1 loop sweep now starts at 15 MHz, since the crossover lies below the former 30 MHz start.

Saturation margin with drawn units
   Writing the schematic with the drawn units moved two devices. The output mirror and its cascodes split into half-width units lost 7 mV (45.1 mV at ff_hot and -40 C). With the follower drawn as eight 10 um fingers, and again as four 20 um fingers, DVCCTA2's output cascode, whose drain is the follower's gate, kept only 43 mV at ss_cold. The mirror and cascodes are single units again, and the follower is five 20 um fingers (W = 100), whose lower overdrive lifts its gate. The smallest quiescent margin is 66.3, 59.3 and 50.25 mV at tt, ss_cold and ff_hot with stage1 extracted.

Trim step with stage1 drawn
   With stage1 extracted and IB1 = (29 + 4 code) units the code 0 to 1 step was 4.13 % at tt and 4.27 % at ss_cold, and the mid-code centre fell 3.1 % at tt, which left ss_cold without a spare code above. The fixed part was raised to 33 units (and ib2's 17), and C1 to 21 units. The largest step was then 3.55, 3.68 and 3.45 % at tt, ss_cold and ff_hot, with codes 8, 14 and 1 chosen and a spare code at each end (``trim``). The trim has since moved to OTA1 slices (Trim range at room temperature).

Capacitor placement from the abutment box
   The first script stepped the capacitor units by the generator's abutment box, which for cap_mim_m3_1 is smaller than the drawn plates. The bottom plates of neighbouring units overlapped, so every row shared one floating bottom plate and LVS found 11 capacitor groups where the schematic has 6. Units are now stepped by their drawn bounding box.

Failed layout runs
   Magic reports an error in the script and exits normally, and a failed run once left the previous GDS in place, which the checks then read. The script now deletes its GDS first, and ``make layout`` fails when the log holds an error or no GDS comes out.

Generator calls broken by a script procedure
   The first layout script defined its own ``snap`` procedure for rounding to the grid. Magic has a ``snap`` command that the kit's generators call, so every generated device failed and the script went on drawing wires alone. The procedure is now called ``grid``.

Rows drawn over each other
   The row procedure took the tallest device from the finger count in place of the width, so each row started inside the one below and LVS found shorts between bp, x, lp and vdd. It now takes the width, and each tap group records its own tallest device for its well.

DRC of the first drawing
   The first clean LVS still had eight DRC findings. Wells of neighbouring groups sat 0.9 um apart (nwell.2a), and are now 1.7 um apart, with the follower's own well as far from the rest. Tap contacts lacked 0.12 um of enclosure (licon.7), and the strips are now 0.41 um tall. Gate straps drawn over the generator's pads made 5 nm notches (m1.2), so multi-finger straps now sit above the pads and reach past them. Tall devices were more than 15 um from a tap (LU.2, LU.3), so every group has a tap strip above its devices as well as below, and the upper strip sits 0.6 um above the gate pads to clear the poly contacts (licon.9).

Subcircuits defined twice
   With ``--schematic`` the netlist holds stage1's copy of the DVCCTA and the DVCCTA cell itself. ngspice keeps the first definition, but the benches' netlist reader appended the second to the first, counted each DVCCTA device twice and stopped the ``ac`` bench (249 of 325 devices printed an operating point). The reader now keeps the first definition, as ngspice does.

Model node conductances returned to vcm
   The first model returned the Z and O node conductances to the vcm pin, which in the filter is vcmf behind its 9 MOhm filter. Their current moved vcmf by 10 mV and coupled lp into it at 2 MHz, so the model's peak read -2.9 dB and its centre 3.9 % above the transistors at tt (``model`` bench). The conductances now return to vss, driven by the node's voltage against vcm, and the centre came within 0.7 %.

Model without terminal lags
   With no lag at its terminals the model's centre was 0.67 % low at tt, but its peak read -1.05 dB and its phase at the peak +3.3 degrees against +0.29 dB and -0.13 degrees. The lead network across R1 cancels a lag of the X loop and the Z copy that the model lacked. Each terminal now lags by the time constant that the block's phase at 2 MHz gives (4.3 ns at X1, 0.2 ns at Z1 and 1.6 ns at O1 at tt), and the ``model`` bench at tt then read +0.34 dB and +0.07 degrees with its centre 0.31 % high.

Block sweeps through the vr buffer
   The block runs first took vcm and vr straight from the reference cell. During the Y1 sweep the vr buffer fell to a second solution at 0.53 V, gmin and source stepping failed at many points, and one code took 2.6 minutes. The blocks now run against sources held at the levels that the reference cell settles to in an operating point of the same deck, so the sweeps probe the DVCCTA alone.

Block sweeps inside the filter deck
   The first model bench ran the block sweeps in the deck of the transistor filter, so every sweep point solved the whole filter again, and one corner ran for 19 minutes of CPU before it was stopped. The blocks now run in their own deck with the supply and pins alone (``benches/pins.sp``, split from the fixture), a code in about 50 s, with codes shared among four workers in the trim sweep.

Synthesis clock target in ps
   The stock flow passed the SDC's 50 ns period to ABC as 50 ps, so synthesis sized the counter for 20 GHz. ``flow/config.mk`` sets ``ABC_CLOCK_PERIOD_IN_PS`` to 50000.

Co-simulation that runs without its model
   When the compiled counter is missing, or its ports do not match the instance line, ngspice only warns that the co-simulator counts differ and runs on with no counter. The counter bench treats that warning as a failure.

Model operating point outside the supply
   The first trim sweep on the model gave 1.22, 1.19 and 1.00 MHz at codes 0 to 2 at ss_cold, against 1.51 to 1.62 MHz on transistors. The operating point had settled with bp at -0.51 V and vcmf at -0.09 V, held there by the junctions of the mode switches, because nothing in the model knew the supply. The X, Z and O currents now fade out within about 0.1 V of either rail, and code 0 at ss_cold reads 1.512 MHz.

Model THD from a cubic fit
   With terms up to third order fitted over the whole ±0.25 V sweep, the model read 1.27 % THD at 200 mVpp at ss_cold against 0.59 % on transistors, and 0.35 % at 50 mVpp. The X transfer is nearly straight about the operating point (third-order term -0.05 within ±0.05 V) and compresses only near the end of the DDA range, which a cubic spreads over the whole span (-0.53). The transfers are now fitted to fifth order on a scaled variable, and the model reads 0.12 % at 50 mVpp and 0.84 % at 200 mVpp there (``make model-sweeps``).

vr capability sweep time
   In the clean-clone CI run of 2026-12-25 at commit 4ff3a2a the ``vrloop`` bench took 7.8 to 11.4 minutes a corner, crossing or sample, and its sixteen runs set most of the 28 minutes of the whole run. Every point of the ±1 mA DC sweep of the test current fell back to dynamic gmin stepping, about 2.6 s a point at tt: Newton did not converge from the neighbouring point in 50 iterations, nor in 1000, nor with 1 nA steps, nor with a 10 MOhm shunt on every node, so the cause is not a floating node. The sweep now runs at 100 uA steps and is run again at the 10 uA steps of before only between the two points on each side where vr first moves 10 mV, so the capability reads to the same resolution. At tt the bench read the same figures as before (phase margin 61.114 degrees, capability ratio 330.63, both ways beyond the sweep). A copy run with the shift set to 0.3 mV took the finer sweeps on both sides and read 11.38 uA sinking and 17.27 uA sourcing from 39 points.

Notch sweep short of the centre
   The notch was read on its own sweep from 1.5 to 2.7 MHz. With low passives at -40 C the mid-code centre is 2.76 MHz, so the sweep ended before the notch and read -9.6 dB on the schematic. The notch is now read on the 1 to 4 MHz centre sweep by ``mimbiq_meas.notch_minimum``, which interpolates the deepest point and refuses one at the end of the sweep.

vcm pin loop read from too high a frequency
   The first ``vcmpin`` sweep started at 1 kHz. With 100 pF on the pin the buffer's dominant pole lies near 400 Hz, so the loop's phase at the first point was -54.6 degrees and the checked margin measure refused it. The sweep now starts at 1 Hz.

vcmf slowed by the OTA reference filters
   The 200 kOhm and 20 pF filter in front of each OTA1 reference input hangs 40 pF on vcmf. With the 9 MOhm of the vcm filter the pole fell near 250 Hz, and at the end of the 2.4 ms power run vcmf still moved 441 uV in 10 us and sat 28 mV short of its final level. The filter resistor is now 3.5 MOhm (7 units), which puts the pole near 650 Hz again, and vcmf moves 3.7 uV in the last 10 us.

Capacitor bars crossing in the stage1 drawing
   The first drawing of the supply shares put the vsn share (13 um) before the vcmo share (16.7 um) at the end of a row of vcmo units. A row's top-plate bars run from the spines to their net's rightmost unit, and the first net's bar lies nearest the row, so the vcmo bar ran across the stub that climbs from the vsn unit to its own bar, and LVS found vsn joined to vcmo. The vcmo share now sits before the vsn share, so each net's units lie together, and stage1 passes LVS. The shares, the OTA reference filter and the longer OTA pair grow the cell from 350 by 734 um to 351 by 789 um.

Trim range at room temperature
   The trim rows of the corner table held, but slow devices with high passives at 27 C and 1.8 V, a part that the supply and temperature ranges allow, read 8.88 % at code 15 (1.822 MHz) with stage1 extracted (``signoff sim signoff/mimbiq.toml trim --corner ss_cold --at temp=27 --at vdd=1.8``). At a fixed code the centre falls by about 0.15 % per kelvin, because gm1 of a strong-inversion pair at a fixed current falls with mobility, and the -40 C of ss_cold lifts the centre by about 10 %, which had hidden the shortfall. At 27 C that part and fast devices with low passives lay 1.46 to 1 apart at the mid code, while the sixteen codes spanned 1.33 to 1. With IB1 linear in the code and the centre near its fourth root, steps under 4 % allow at most 1.37 to 1, so no other fixed part or step could close it, and a temperature coefficient on IB1 would not help, because both parts sit at 27 C. The two parts at 27 C are now rows (trim_centre_room_high_passives, trim_centre_room_low_passives). OTA1 is split into slices at one current density, 14 fixed and 1, 2, 4 and 8 on the trim bits, and each group has its own bias line, diode and tail, so the centre follows the square root of 14 + code. The codes span 1.43 to 1 at tt with a largest step of 3.45 %, the two room-temperature rows read 0.578 % at code 15 and 0.403 % at code 0, and every corner keeps a spare code at each end (clean-clone CI run at commit 8d4f383, stage1 extracted). The range is centred on the parts at 27 C, so the mid code reads 3.27 % high at tt and Q there is 3.23. The crossing with high passives at 85 C improved from 17.23 to 8.85 %, and the one with low passives at -40 C moved from 11.12 to 12.80 %, both still listed. The supply current at the tt code rose from 0.970 to 0.982 mA, because each trim group's line carries 4.5 uA. The slice groups, their tails and diodes, drawn common-centroid group by group, take stage1 from 351 by 789 um to 361 by 787 um, with 137 devices after merging and 15 ports in LVS (``signoff run signoff/stage1.toml``, SIGNOFF PASS).

Test-mode latch through vr1
   With the slices in, mismatch sample 7 at tt latched in test mode at 184 mV and 2.240 MHz against a 2.069 MHz centre (test_correlation_mismatch 8.27 %, ``signoff run signoff/mimbiq.toml`` at commit de2d3f8). The cells before the slices latched the same way in one of 16 further seeds (205 mV, 4.44 %, ``signoff sim signoff/mimbiq.toml osc --corner tt --samples 16 --seed 101`` at commit 94edd3d), so the new draws had exposed a weakness of the vr1 split and not of the trim. The start-up overshoot passed the point where X1 stops following bp, vctl fell to 0.04 V, and the loss current through R1T and XMAGC drove vr1 beyond its 7.5 uA buffer, so vr1 swung 220 mVpp in phase with bp. XMAGB, which returned to vr1, then lost the voltage that it works with, and no loss cleared the clip. Returning the whole amplitude loop to vr cleared the latch but put the test frequency 3.2 to 3.6 % below the centre at the corners, because R1T then saw vr's ripple against the vr1 that DVCCTA1's ref senses. XMAGB alone now returns to vr (the modes port vrb). The corners read 0.41 to 0.57 % and the eight samples 0.15 to 0.91 % (CI run at commit 8d4f383), and 16 further seeds 0.02 to 1.40 % with no latch. Two of those 16 still clipped at start-up and took about 7 us to recover, so their envelope was 14 and 22 % from its final value when the count opened. No row judges the envelope under mismatch, and this is recorded here as a remaining weakness of the amplitude loop.

X1 read at its sense input with vr1 free
   With vr1 free and the loop broken at its sense input, X1 read 43.87 degrees at 21.9 MHz at tt and 42.31 degrees at ff_hot at its highest unity crossing, under the 45 degrees of x_loop_stability, while ``xloop`` held vr1 and read 57.22 and 56.66 degrees. That broken loop starts at 177 degrees at 10 kHz. With the sense input open, R1's return through vr1 and the ref input closes a positive loop of its own through the DDA, above unity gain at low frequency, so the broken loop has a pole in the right half-plane and its margin does not describe the closed loop. Broken at the follower gate, which both returns pass, the loop with vr1 free reads 72.21, 79.72 and 66.22 degrees at tt, ss_cold and ff_hot, and 69.45 to 75.12 degrees at the four crossings (``signoff sim signoff/mimbiq.toml xloop --corner CORNER`` with stage1 extracted, cells of commit 058285c). The closed filter agrees: the kick in ``xstep`` rings with a damping ratio of 0.65 at tt and 0.68 at ff_hot and 6.9 and 5.5 % of overshoot, as a two-pole loop near 65 degrees would. vr1's return lowers the X1 crossover from 28 to 20 MHz and adds margin, so no cell changed. The gate break now runs in every ``xloop`` run, and with 1 pF on notch X1 keeps 62.95 degrees at tt and 56.52 degrees at ff_hot. With bp, lp and vr held by the bench, the largest load on notch that keeps 45 degrees is 2.36 pF at ff_hot, 3.36 pF at tt and 6.53 pF at ss_cold, and 2.83, 4.48, 4.30 and 2.88 pF at the crossings (ff_hot at 1.62 V, ss_cold at 1.98 V, ss_cold at 85 C, ff_hot at -40 C). The filter holds none of those nodes, so these loads are not the pin's and the pin tables give only the fixture's 100 fF.
