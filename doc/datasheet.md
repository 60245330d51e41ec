# Mimbiq datasheet

Mimbiq is a band-pass filter IP on SKY130 that extracts the 2.00 MHz supervisory pilot tone from the monitor-photodiode path of an optical-link receiver. It is a biquad of two DVCCTAs (differential voltage current conveyor transconductance amplifiers) with grounded MIM capacitors and poly resistors, and a 4-bit trim on pins sets its centre. For production test, `test_en` turns the filter into a quadrature oscillator whose comparator output `osc_out` tracks the band-pass centre, and a period counter on the tester's 20 MHz clock tells whether that frequency lies inside 1.90 to 2.10 MHz.

## Block diagram

```
  iref, trim[3:0] --> bias --+--> ib1, ibx1 --> stage1
                             +--> ib2, ibx2 --> stage2
                             +--> ibv --> vref --+--> vcmf (1 kHz filter) --> core
                                                 +--> vcm pin (buffered from vcmf)
                                                 +--> vr (class-AB buffer) --> R2
                                                 +--> vr1 (class-AB buffer) --> R1, R1T

          +-------------+        lp      +-------------+
   vin -->|   stage1    |--------------->|   stage2    |-----> ibp
          |   DVCCTA1   |                |   DVCCTA2   |
          |   C1, R1    |<---------------|   C2, R2    |
          +-------------+   Z2 into bp   +-------------+
             |       |
             |       +--> notch (X1)
             +--> bp --> comparator --> osc_out --> period counter (tester clock)

  test_en --> modes: mode matrix, R1T across R1, amplitude loop, comparator enable
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference, sunk by the IP |
| vin | input | Filter input, high impedance, biased at vcm |
| bp, lp, notch | output | Band-pass, low-pass and notch voltages |
| ibp | output | Band-pass current, for a 2 kOhm load at 0.71 VDD |
| vcm | output | Common-mode level (0.71 VDD) for the stage ahead, buffered from the filtered level. DC load at most 0.2 uA either way (the level moves 7.4 to 8.1 mV, output resistance near 40 kOhm), capacitance up to 100 pF (loop margin 89.6 degrees or more, `vcmpin` bench). The buffer cannot source or sink more than its 2.5 uA tail current |
| test_en | input | 1 selects the oscillator |
| trim3 to trim0 | input | Centre trim, binary, OTA1 bias (33 + 4 code) quarter-microamp units |
| osc_out | output | Comparator output, full swing, test mode only |

The period counter is a separate digital block on the tester side of `osc_out`.

| Port | Direction | Description |
|---|---|---|
| clk | input | 20 MHz bench clock |
| rst_n | input | Asynchronous reset, active low |
| enable | input | Starts a measurement when it rises, asynchronous (two-flop synchroniser) |
| osc_out | input | Oscillator output, asynchronous (two-flop synchroniser) |
| count[7:0] | output | Clock cycles over 16 oscillator periods, 255 when the window overflows |
| done | output | The measurement has finished |
| pass | output | The count lies from 153 to 168 (2.092 to 1.905 MHz) |

## Filter mode

In filter mode the mode matrix connects vin to Y1 of DVCCTA1 and vcm to Y1 of DVCCTA2. The band-pass response is

    V_BP / V_in = (s / (C1 R1)) / (s^2 + s / (C1 R1) + alpha2 gm1 / (C1 C2 R2))

where gm1 is the transconductance of OTA1 and alpha2 the Z current gain of DVCCTA2. R1 sets Q at 3 without moving the centre. C1 is 21 and C2 is 27 units of 30 by 30 um cap_mim_m3_1 (40 pF and 49 pF with wiring), and R1 and R2 are 6 kOhm and 3 kOhm of res_high_po. The notch output is X1, and lp is the voltage on C2. R1 and R1T return to vr1 and R2 to vr, two buffers that follow the filtered level, so that R2's signal current does not reach X1.

The notch is vin - bp, so its depth equals abs(1 - bp/vin) at the centre and follows the band-pass gain there. At the mid code it reads -50.7 dB at tt, -25.2 dB at ss_cold and -23.3 dB at ff_hot, against the 30 dB that the design aims for, and its deepest point lies within 0.07 %, 0.18 % and 0.40 % of the band-pass centre (`ac` bench, `signoff sim` at each corner with stage1 extracted). At ss_cold and ff_hot the band-pass peak sits 0.5 dB below and above unity, and the notch depth there is set by that gain error.

![Band-pass, low-pass and notch responses](plots/responses.png)

## Trimming

The trim pins step the OTA1 bias, and the centre follows its fourth root, so the 16 codes span about -17 % to +9 % about the mid code 8 at tt with steps under 4 %. To trim a part, you measure the band-pass centre at each code (or the test-mode frequency, which tracks it within 1 % at the corners of the table) and keep the code nearest 2.00 MHz. At the corners of the table below the best codes are 8 (tt), 14 (ss_cold) and 1 (ff_hot), each leaving at least one spare code at both ends.

![Band-pass centre against trim code](plots/trim.png)

## Test mode

When `test_en` rises, Y1 of DVCCTA1 goes to vcm, Y1 of DVCCTA2 goes to bp and R1T is switched across R1. The net conductance on C1 turns negative and the oscillation grows from the enable edge. An amplitude loop limits it in the R1T path, so the frequency stays set by gm1, C1, C2 and R2, and bp leads lp by 90 degrees. The comparator squares bp onto `osc_out`, which can stay high for up to 2.6 us after the enable edge.

To test a part, you assert `enable` of the period counter together with `test_en`. The counter lets 16 periods pass while the amplitude settles and the enable pulse is absorbed, then counts 20 MHz cycles over the next 16 periods. In the counter bench at tt the oscillator built from the model runs at 1.9925 MHz at the mid code, and the counter reads 161 and passes. At code 15 it runs at 2.1824 MHz, and the counter reads 146 and fails. `done` rises three clock cycles after the closing edge, and `pass` says whether the count lies from 153 to 168. One count is 0.6 % of the period. If no edge arrives for 1024 cycles while periods are skipped, the counter finishes with a count of 0, and a window longer than 254 cycles finishes with 255. Both read as a fail.

![Test-mode start-up](plots/startup.png)

## Behavioural model

`model/dvccta.va` describes the DVCCTA in Verilog-A for OpenVAF (`make model`). X follows beta1 Y1 - beta2 Y2 on top of the reference, through the output resistance rx. Z sinks alpha times the X current, and O sources gm times Z against vcm. Each transfer carries curvature terms up to fifth order over its fitted span and continues along its tangent beyond it. Each terminal lags by one time constant, and the Z and O nodes carry their parallel resistance and capacitance. The X, Z and O currents fade out within about 0.1 V of either rail, so that no operating point settles outside the supply. The model is continuous-time only.

The `model` bench takes every parameter from block runs of the transistor DVCCTA at the same corner: DC sweeps of Y1, Y2, Z and O and an injected X current, and single-frequency AC runs at 2.00 MHz for the capacitances and lags. Each block runs on the IP's own bias cell at the mid code, against vcm and vr held at the levels that the reference cell settles to, with the resistor of its stage as the X load. The bench then builds the filter with both DVCCTA cores replaced by the model, and keeps stage1's drawn passives and wiring, stage2's passives and every other block as transistors. Its band-pass centre is compared with the transistor filter at the same corner and code (the `model_agreement` row).

`make model-sweeps` runs the 16-code trim sweep and THD against output swing on the model at each corner. THD runs at the code nearest 2.00 MHz on the model.

![THD against output swing](plots/thd.png)

## Results

Each figure names where it comes from. "Transistors, stage1 extracted" is the whole filter with the drawn stage1 extracted (capacitance only) and every other block as its schematic, with junction areas and estimated wire loads. "Model against transistors" is the filter on the model, held against those transistors. The counter rows come from the RTL in Icarus, and in ngspice through d_cosim on the oscillator built from the model, and from the routed counter. Rows with an `at` setting or mismatch samples are shown in the column of other runs, at their worst. The tables of this section, of the model sweeps and of the open rows are written by `doc/datasheet_table.py` from the runs that they name.

<!-- results: written by doc/datasheet_table.py -->
Figures from the CI run of signoff/mimbiq.toml and signoff/stage1.toml on a clean clone, 2026-12-25, commit fb41560.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs (worst) | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Band-pass Q at the mid trim code (`function_tt`) | ≥ 2.7 and ≤ 3.3 |  | 3.173 |  |  |  | transistors, stage1 extracted | met |
| Band-pass gain at its centre, mid trim code (`function`) | ≥ -1 and ≤ 1 | dB | 0.2861 | -0.1626 | 0.7536 |  | transistors, stage1 extracted | met |
| Band-pass centre error from 2.00 MHz at the best trim code (`trim_centre`) | ≤ 3 | % | 0.752 | 0.282 | 1.056 |  | transistors, stage1 extracted | met |
| Band-pass centre error from 2.00 MHz at the mid code, before trim (`mid_code_error`) | none | % | 0.752 | -7.801 | 15.24 |  | transistors, stage1 extracted | reported |
| Test-mode frequency against the band-pass centre, same corner and code (`test_correlation`) | ≤ 4 | % | 0.7055 | 0.7391 | 0.8662 |  | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, fixed-seed mismatch samples (`test_correlation_mismatch`) | ≤ 4 | % |  |  |  | 1.39 (tt sample 8, 8 runs) | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, stretch goal (`test_correlation_stretch`) | ≤ 1.5 | % | 0.7055 | 0.7391 | 0.8662 |  | transistors, stage1 extracted | stretch, met |
| Test enable to the first full-swing comparator cycle (`test_startup`) | ≤ 15 | us | 1.06 | 1.086 | 0.1393 |  | transistors, stage1 extracted | met |
| Phase lead of V_O1 (bp) over V_O2 (lp) in test mode (`quadrature`) | ≥ 84 and ≤ 96 | deg | 89.56 | 89.08 | 90.08 |  | transistors, stage1 extracted | met |
| Band-pass output noise from 10 kHz to 20 MHz at the best trim code, estimated from .noise (`output_noise`) | ≤ 50 | uV | 70.82 | 55.46 | 88.15 |  | transistors, stage1 extracted | missed, pending |
| Band-pass output noise at the typical corner, stretch goal (`output_noise_stretch`) | ≤ 35 | uV | 70.82 |  |  |  | transistors, stage1 extracted | stretch, missed |
| Band-pass THD at 200 mVpp output and 2.00 MHz, best trim code (`thd`) | ≤ 1 | % | 0.3154 | 0.5883 | 0.3695 |  | transistors, stage1 extracted | met |
| Filter-mode supply current at the trim code selected at the typical corner (`supply_current`) | ≤ 1 | mA | 0.9556 |  |  |  | transistors, stage1 extracted | met |
| X-follower loop phase margin, worst of both DVCCTAs with their own loads (`x_loop_stability`) | ≥ 45 | deg | 49.52 | 53.8 | 48.09 |  | transistors, stage1 extracted | met |
| Test-mode envelope ripple over the counting window, from the amplitude loop (`amplitude_loop_stability`) | ≤ 10 | % | 0.037 | 0.194 | 0.113 |  | transistors, stage1 extracted | met |
| Resistor-return buffer loop phase margin (`vr_loop_stability`) | ≥ 45 | deg | 61.11 | 47.97 | 65.79 |  | transistors, stage1 extracted | met |
| Verilog-A model band-pass centre against the transistors, same corner, mid code (`model_agreement`) | ≤ 3 | % | 0.3335 | 0.449 | 0.3775 |  | model against transistors | met |
| Self-checking period counter bench failures (`counter_bench`) | ≤ 0 |  | 0 |  |  |  | RTL in Icarus and d_cosim | met |
| Counter outputs still unknown after reset (`counter_reset`) | ≤ 0 |  | 0 |  |  |  | RTL in Icarus and d_cosim | met |
| Worst setup or hold slack of the routed counter, slow corner (`counter_slack_slow`) | ≥ 0 | ns | 0.578 |  |  |  | routed counter | met |
| Worst setup or hold slack of the routed counter, fast corner (`counter_slack_fast`) | ≥ 0 | ns | 0.108 |  |  |  | routed counter | met |
| Detailed-routing violations of the counter (`counter_routing`) | ≤ 0 |  | 0 |  |  |  | routed counter | met |
| Band-pass centre error at the best trim code, high passives at 85 C (`trim_centre_hot_high_passives`) | ≤ 3 | % |  |  |  | 16.56 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | missed, pending |
| Band-pass centre error at the best trim code, low passives at -40 C (`trim_centre_cold_low_passives`) | ≤ 3 | % |  |  |  | 12.62 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | missed, pending |
| Phase of the band-pass response at its peak, mid trim code (`bp_phase_at_peak`) | ≥ -2 and ≤ 2 | deg | -0.1326 | 0.7307 | -1.114 |  | transistors, stage1 extracted | met |
| Band-pass gain at 100 kHz, within 2 dB of the ideal Q = 3 response (`bp_rejection_100k`) | ≤ -33.6 | dB | -34.73 | -35.01 | -34.84 |  | transistors, stage1 extracted | met |
| Smallest Vds above Vdsat of any device carrying current, quiescent point (`saturation_margin`) | ≥ 50 | mV | 66.28 | 59.33 | 50.25 |  | transistors, stage1 extracted | met |
| Largest centre step between neighbouring trim codes (`trim_step`) | ≤ 4 | % | 3.552 | 3.675 | 3.447 |  | transistors, stage1 extracted | met |
| Codes left below the best code (`trim_spare_below`) | ≥ 1 |  |  | 14 | 1 |  | transistors, stage1 extracted | met |
| Codes left above the best code (`trim_spare_above`) | ≥ 1 |  |  | 1 | 14 |  | transistors, stage1 extracted | met |
| Envelope distance from its final value when the count window opens, mid code (`envelope_settled`) | ≤ 1 | % | 0.028 | 0.09 | 0.008 |  | transistors, stage1 extracted | met |
| Change of the supply current over the last 10 us of the power run (`supply_settled`) | ≤ 0.1 | % | 0.0036 |  |  |  | transistors, stage1 extracted | met |
| Band-pass gain at its centre, high passives at 85 C (`function_hot_high_passives`) | ≥ -1 and ≤ 1 | dB |  |  |  | -0.547 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| Band-pass gain at its centre, low passives at -40 C (`function_cold_low_passives`) | ≥ -1 and ≤ 1 | dB |  |  |  | 0.7262 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, high passives at 85 C (`test_correlation_hot_high_passives`) | ≤ 4 | % |  |  |  | 0.8508 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, low passives at -40 C (`test_correlation_cold_low_passives`) | ≤ 4 | % |  |  |  | 0.6781 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| Resistor-return buffer loop phase margin, high passives at 85 C (`vr_loop_stability_hot_high_passives`) | ≥ 45 | deg |  |  |  | 60.73 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| Resistor-return buffer loop phase margin, low passives at -40 C (`vr_loop_stability_cold_low_passives`) | ≥ 45 | deg |  |  |  | 61.46 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| Smallest saturation margin, fast and hot at 1.62 V (`saturation_margin_fast_low_supply`) | ≥ 50 | mV |  |  |  | 50.27 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | met |
| Smallest saturation margin, slow and cold at 1.98 V (`saturation_margin_slow_high_supply`) | ≥ 50 | mV |  |  |  | 63.12 (ss_cold vdd=1.98, 1 run) | transistors, stage1 extracted | met |
| Smallest saturation margin, high passives at 85 C (`saturation_margin_hot_high_passives`) | ≥ 50 | mV |  |  |  | 70.93 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| Smallest saturation margin, low passives at -40 C (`saturation_margin_cold_low_passives`) | ≥ 50 | mV |  |  |  | 52.21 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| vr buffer DC capability, the weaker way, over the DC return current (`vr_capability`) | ≥ 2 |  | 330.6 | 338.7 | 377.6 |  | transistors, stage1 extracted | met |
| vr buffer DC capability over the return current, high passives at 85 C (`vr_capability_hot_high_passives`) | ≥ 2 |  |  |  |  | 357.6 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| vr buffer DC capability over the return current, low passives at -40 C (`vr_capability_cold_low_passives`) | ≥ 2 |  |  |  |  | 262.4 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| Band-pass response at 100 kHz, mid trim code, high passives at 85 C (`bp_rejection_100k_hot_high_passives`) | ≤ -33.6 | dB |  |  |  | -32.57 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | missed, pending |
| Phase of the band-pass response at its peak, fast and hot at 1.62 V (`bp_phase_at_peak_fast_low_supply`) | ≥ -2 and ≤ 2 | deg |  |  |  | -1.767 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, fast and hot at 1.62 V (`test_correlation_fast_low_supply`) | ≤ 4 | % |  |  |  | 1.051 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | met |
| Phase lead of bp over lp in test mode, fast and hot at 1.62 V (`quadrature_fast_low_supply`) | ≥ 84 and ≤ 96 | deg |  |  |  | 89.54 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | met |
| vr buffer DC capability over the return current, fixed-seed mismatch samples (`vr_capability_mismatch`) | ≥ 2 |  |  |  |  | 147.6 (tt sample 8, 8 runs) | transistors, stage1 extracted | met |
| Band-pass gain at its centre, fixed-seed mismatch samples (`function_mismatch`) | ≥ -1 and ≤ 1 | dB |  |  |  | 0.2996 (tt sample 7, 8 runs) | transistors, stage1 extracted | met |

The drawn stage1 alone, with its own loads:

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs (worst) | Source | Status |
|---|---|---|---|---|---|---|---|---|
| X-follower loop phase margin of stage1 alone, with the input switch and stage2's loads (`x_loop_stability`) | ≥ 45 | deg | 51.66 | 47.6 | 51.91 |  | stage1 extracted alone | met |
<!-- end of results -->

## Model sweeps

The model follows the transistors' trim sweep within 0.5 % at every code (0.32 to 0.45 % high). Its code nearest 2.00 MHz is the transistors' at ss_cold and ff_hot, and one below it at tt, where the mid code lies 0.75 % above 2.00 MHz on transistors and 1.1 % above on the model. THD on the model reads 0.24 % at 200 mVpp at tt and ff_hot, against 0.32 % and 0.37 % on transistors, and 0.84 % against 0.59 % at ss_cold, where DVCCTA2's X terminal works near the end of its range because lp swings 1.5 times bp. At ss_cold the model passes 1 % near 205 mVpp. The model carries the static curvature of the blocks alone, so its curves above 300 mVpp are a rough guide.

<!-- sweeps: written by doc/datasheet_table.py -->
Model figures from make model-sweeps, 2026-12-25, commit 1b578fb. The transistor centres come from the trim bench of the results run.

| Code | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| 0 | 1.6672 | 1.6618 | 1.5189 | 1.5123 | 1.9201 | 1.9129 |
| 1 | 1.7264 | 1.7208 | 1.5748 | 1.5679 | 1.9863 | 1.9789 |
| 2 | 1.7799 | 1.7741 | 1.6253 | 1.6181 | 2.0459 | 2.0383 |
| 3 | 1.8287 | 1.8227 | 1.6712 | 1.6637 | 2.1000 | 2.0922 |
| 4 | 1.8733 | 1.8672 | 1.7133 | 1.7056 | 2.1496 | 2.1416 |
| 5 | 1.9145 | 1.9082 | 1.7520 | 1.7441 | 2.1952 | 2.1870 |
| 6 | 1.9528 | 1.9463 | 1.7879 | 1.7798 | 2.2375 | 2.2291 |
| 7 | 1.9884 | 1.9818 | 1.8212 | 1.8130 | 2.2767 | 2.2681 |
| 8 | 2.0218 | 2.0150 | 1.8522 | 1.8440 | 2.3135 | 2.3048 |
| 9 | 2.0531 | 2.0463 | 1.8813 | 1.8730 | 2.3479 | 2.3390 |
| 10 | 2.0826 | 2.0756 | 1.9086 | 1.9002 | 2.3803 | 2.3713 |
| 11 | 2.1105 | 2.1034 | 1.9342 | 1.9258 | 2.4108 | 2.4017 |
| 12 | 2.1369 | 2.1298 | 1.9583 | 1.9500 | 2.4398 | 2.4306 |
| 13 | 2.1620 | 2.1547 | 1.9811 | 1.9728 | 2.4672 | 2.4579 |
| 14 | 2.1858 | 2.1785 | 2.0026 | 1.9944 | 2.4934 | 2.4840 |
| 15 | 2.2085 | 2.2012 | 2.0229 | 2.0148 | 2.5183 | 2.5088 |

| Model figure (trim law limits) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code nearest 2.00 MHz | 7 | 14 | 1 |
| Centre error at that code, % | 0.5795 (met) | 0.1285 (met) | 0.6855 (met) |
| Largest step, % | 3.555 (met) | 3.683 (met) | 3.448 (met) |
| Mid-code centre against the transistors, % | 0.3335 (met) | 0.449 (met) | 0.3775 (met) |

| Target swing, mVpp | tt swing, mVpp | tt THD, % | ss_cold swing, mVpp | ss_cold THD, % | ff_hot swing, mVpp | ff_hot THD, % |
|---|---|---|---|---|---|---|
| 50 | 49.9 | 0.039 | 49.9 | 0.117 | 49.9 | 0.062 |
| 100 | 99.6 | 0.089 | 99.6 | 0.139 | 99.5 | 0.123 |
| 150 | 148.6 | 0.158 | 148.4 | 0.304 | 148.3 | 0.183 |
| 200 | 196.6 | 0.244 | 195.0 | 0.845 | 195.8 | 0.244 |
| 250 | 242.8 | 0.345 | 237.2 | 1.624 (over 1 %) | 241.1 | 0.310 |
| 300 | 286.4 | 0.453 | 273.6 | 2.505 (over 1 %) | 283.6 | 0.381 |
| 350 | 327.1 | 0.562 | 304.9 | 3.229 (over 1 %) | 322.9 | 0.455 |
| 400 | 364.6 | 0.665 | 332.8 | 3.723 (over 1 %) | 359.1 | 0.531 |
<!-- end of sweeps -->

## Open rows

The rows below are not met and stay open in `signoff/pending`.

<!-- pending: written by doc/datasheet_table.py -->
| Key | Reason and best figure |
|---|---|
| `mimbiq:spec:output_noise` | missed after three recorded attempts (design notes, Noise attempt 1 to 3): best 70.8 uV at tt, 55.5 uV at ss_cold, 88.1 uV at ff_hot against 50 uV, with stage1 extracted inside the whole filter (signoff run, 2026-12-25). R1, R2, OTA1 and the Z copies alone come to 26 times R1's power at ff_hot, so the DDAs cannot close it. Next levers: C1 raised with R1T scaled to match, and vr raised into the X2 window so rho can rise |
| `mimbiq:spec:trim_centre_hot_high_passives` | missed: 16.6 % at code 15 (1.669 MHz) with high passives at 85 C, stage1 extracted. The measured trim span at tt is -17.5 % to +9.2 % about the mid code. The passives alone spread 1.49 to 1 and a 4-bit trim that follows the fourth root of IB1 with steps under 4 % spans at most 1.37 to 1, so no bias temperature coefficient closes this crossing under the specification's trim law |
| `mimbiq:spec:trim_centre_cold_low_passives` | missed: 12.6 % at code 0 (2.253 MHz) with low passives at -40 C, stage1 extracted, for the same reason. The measured trim span at tt is -17.5 % to +9.2 % about the mid code |
| `mimbiq:spec:bp_rejection_100k_hot_high_passives` | missed: -32.57 dB at 100 kHz against -33.6 dB with high passives at 85 C (ss_cold), stage1 extracted. The mid-code centre there is 1.547 MHz (Q 2.86), and an ideal band-pass of that centre and Q reads -32.9 dB, so the miss follows the centre shift that the crossing trim rows also miss, not a loss in the filter. No fix within the trim law |
<!-- end of pending -->

## Layout

![stage1 layout](stage1_layout.png)

stage1 (DVCCTA1 with C1, R1 and its lead network) is drawn by `layout/stage1.tcl` from the PDK's device generators in batch Magic. The cell is 350 by 734 um. C1 is an array inside a ring of dummies, R1 is six unit resistors with a dummy at each end, the differential pairs are common-centroid and the mirrors interleaved. It is clean in DRC and LVS, and `signoff/stage1.toml` judges its extracted X-follower loop alone.
