# Mimbiq datasheet

Mimbiq is a band-pass filter IP on SKY130 that extracts the 2.00 MHz supervisory pilot tone from the monitor-photodiode path of an optical-link receiver. It is a biquad of two DVCCTAs (differential voltage current conveyor transconductance amplifiers) with grounded MIM capacitors and poly resistors, and a 4-bit trim on pins sets its centre. For production test, `test_en` turns the filter into a quadrature oscillator whose comparator output `osc_out` tracks the band-pass centre, and a period counter on the tester's 20 MHz clock tells whether that frequency lies inside 1.90 to 2.10 MHz.

## Block diagram

```
  iref, trim[3:0] --> bias --+--> ib1 (5 lines), ibx1 --> stage1
                             +--> ib2 (5 lines), ibx2 --> stage2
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
| bp, lp | output | Band-pass and low-pass voltages. The figures of this datasheet hold with 100 fF on each of bp, lp and notch, as in the bench fixture. More load on bp and lp adds to C1 and C2 and lowers the centre, which the trim takes up |
| notch | output | Notch voltage, the output of the X1 follower inside its loop. The loop keeps 45 degrees of phase margin with the 100 fF of the bench fixture on the pin (`x1_loop_stability_vr1_free`); a larger load has not been shown to keep it |
| ibp | output | Band-pass current, for a 2 kOhm load at 0.71 VDD |
| vcm | output | Common-mode level (0.71 VDD) for the stage ahead, buffered from the filtered level. DC load at most 0.2 uA either way (the level moves 7.4 to 8.1 mV, output resistance near 40 kOhm), capacitance up to 100 pF (loop margin 89.6 degrees or more, `vcmpin` bench). The buffer cannot source or sink more than its 2.5 uA tail current |
| test_en | input | 1 selects the oscillator |
| trim3 to trim0 | input | Centre trim, binary, OTA1 in (14 + code) slices at one current density |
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

The notch is vin - bp, so its depth equals abs(1 - bp/vin) at the centre and follows the band-pass gain there. At the mid code it reads -38.8 dB at tt, -26.1 dB at ss_cold and -21.7 dB at ff_hot, against the 30 dB that the design aims for, and its deepest point lies within 0.03 %, 0.25 % and 0.29 % of the band-pass centre (`ac` bench in the clean-clone CI run at commit 8d4f383, stage1 extracted). At ss_cold and ff_hot the band-pass peak sits 0.43 dB below and 0.63 dB above unity, and the notch depth there is set by that gain error. Above the band the notch rises to +5.3 dB near 11 MHz at tt, +7.3 dB near 9 MHz at ss_cold and +4.7 dB near 14 MHz at ff_hot, where 0 dB is ideal, because vr1's buffer holds vr1 only up to about 6 MHz (the responses plot below).

Supply ripple at the pilot reaches the output as a difference against the vcm pin, which the stage ahead uses as its reference. With 1 V of ripple on vdd, vin AC-coupled from a grounded 500 Ohm source and biased from the pin through 1 MOhm, and nothing else on the pin, (bp - vcm)/vdd reads -40.2 dB at tt, -32.2 dB at ss_cold and -32.6 dB at ff_hot at the band-pass centre, and -30.1 to -30.4 dB at 100 kHz. Its worst point from 10 kHz to 20 MHz lies near 10 kHz, -26.5 to -28.0 dB, where bp follows the core's filtered level and the pin. Part of bp's ripple then cancels against the pin's. When the stage ahead follows the vcm pin, or the pin carries capacitance, the pin no longer carries that ripple, and the difference falls to about bp alone, which reads -37.3, -30.7 and -45.3 dB at the centre (`psrr` bench, same run). Outside the corner table the centre figure falls to -24.2 dB fast and hot at 1.62 V and -23.2 dB with high passives at 85 C, and those rows stay open.

![Band-pass, low-pass and notch responses](plots/responses.png)

## Trimming

OTA1 is built of slices, 14 always on and 1, 2, 4 and 8 switched by trim0 to trim3, and each group has its own bias line at the same current a slice. gm1 follows the number of slices on (14 + code) and the centre its square root, so the 16 codes span about -20 % to +14 % about the mid code 8 at tt, 1.43 to 1, with steps under 3.5 %. To trim a part, you measure the band-pass centre at each code (or the test-mode frequency, which tracks it within 0.6 % at the corners of the table at the mid code) and keep the code nearest 2.00 MHz. At the corners of the table below the best codes are 7 (tt), 10 (ss_cold) and 2 (ff_hot), each leaving at least one spare code at both ends. At 27 C and 1.8 V the slow part with high passives trims at code 15 (0.58 %) and the fast part with low passives at code 0 (0.40 %).

A code holds the centre within 3 % only near the temperature at which it was chosen, because at a fixed code the centre falls by about 0.15 % per kelvin. With slow transistors and high passives the mid code gives 1.921 MHz at -40 C, 1.738 MHz at 27 C and 1.595 MHz at 85 C, and code 15, chosen at 27 C, reads 9.8 % high at -40 C and 8.9 % low at 85 C. With fast transistors and low passives code 0, chosen at 27 C, reads 12.8 % high at -40 C and 6.4 % low at 85 C (`trim` bench in the CI run at commit 8d4f383, stage1 extracted). You should therefore trim a part within about 20 K of the temperature at which it will work, for example in the system through the test mode and the counter.

![Band-pass centre against trim code](plots/trim.png)

## Test mode

When `test_en` rises, Y1 of DVCCTA1 goes to vcm, Y1 of DVCCTA2 goes to bp and R1T is switched across R1. The net conductance on C1 turns negative and the oscillation grows from the enable edge. An amplitude loop limits it in the R1T path, so the frequency stays set by gm1, C1, C2 and R2, and bp leads lp by 90 degrees. The comparator squares bp onto `osc_out`, which can stay high for up to 2.6 us after the enable edge.

`test_en` must rise only after vcmf, the core's filtered common-mode level, has settled from power-up. vcmf follows the vdd divider through its 1 kHz filter and takes over 1 ms to settle (the `power` bench in the CI run at commit 8269891, stage1 extracted, runs 2.4 ms, after which vcmf moves by 3.8 uV in 10 us at tt). With `test_en` high from the start of a 5 us supply ramp, vcmf had reached only 0.29 V at tt and 0.23 V at ss_cold 60 us later, and `osc_out` made no full-swing cycle after the first 10 us, so the oscillator fails to start within the 15 us of the start-up figure (the `osc` bench deck with `test_at` and `vdd_start` at 0, run for 60 us without its AC part, stage1 extracted, cells of commit 8269891).

To test a part, you assert `enable` of the period counter together with `test_en`. The counter lets 16 periods pass while the amplitude settles and the enable pulse is absorbed, then counts 20 MHz cycles over the next 16 periods. In the counter bench at tt (CI run at commit 8d4f383) the oscillator built from the model runs at 2.0579 MHz at the mid code, and the counter reads 155 and passes. At code 15 it runs at 2.3553 MHz, and the counter reads 136 and fails. `done` rises three clock cycles after the closing edge, and `pass` says whether the count lies from 153 to 168. One count is 0.6 % of the period. If no edge arrives for 1024 cycles while periods are skipped, the counter finishes with a count of 0, and a window longer than 254 cycles finishes with 255. Both read as a fail.

![Test-mode start-up](plots/startup.png)

## Behavioural model

`model/dvccta.va` describes the DVCCTA in Verilog-A for OpenVAF (`make model`). X follows beta1 Y1 - beta2 Y2 on top of the reference, through the output resistance rx. Z sinks alpha times the X current, and O sources gm times Z against vcm. Each transfer carries curvature terms up to fifth order over its fitted span and continues along its tangent beyond it. Each terminal lags by one time constant, and the Z and O nodes carry their parallel resistance and capacitance. The X, Z and O currents fade out within about 0.1 V of either rail, so that no operating point settles outside the supply. The model is continuous-time only.

The `model` bench takes every parameter from block runs of the transistor DVCCTA at the same corner: DC sweeps of Y1, Y2, Z and O and an injected X current, and single-frequency AC runs at 2.00 MHz for the capacitances and lags. Each block runs on the IP's own bias cell at the mid code, against vcm and vr held at the levels that the reference cell settles to, with the resistor of its stage as the X load. The bench then builds the filter with both DVCCTA cores replaced by the model, and keeps stage1's drawn passives and wiring, stage2's passives and every other block as transistors. Its band-pass centre is compared with the transistor filter at the same corner and code (the `model_agreement` row).

`make model-sweeps` runs the 16-code trim sweep and THD against output swing on the model at each corner. THD runs at the code nearest 2.00 MHz on the model.

![THD against output swing](plots/thd.png)

## Results

Each figure names where it comes from. "Transistors, stage1 extracted" is the whole filter with the drawn stage1 extracted (capacitance only) and every other block as its schematic, with junction areas and estimated wire loads. "Model against transistors" is the filter on the model, held against those transistors. The counter rows come from the RTL in Icarus, and in ngspice through d_cosim on the oscillator built from the model, and from the routed counter. Rows with an `at` setting or mismatch samples are shown in the column of other runs, at their worst. The tables of this section, of the model sweeps and of the open rows are written by `doc/datasheet_table.py` from the runs that they name.

<!-- results: written by doc/datasheet_table.py -->
Figures from the CI run of signoff/mimbiq.toml and signoff/stage1.toml on a clean clone, 2026-12-26, commit 8269891.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs (worst) | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Band-pass Q at the mid trim code (`function_tt`) | ≥ 2.7 and ≤ 3.3 |  | 3.23 |  |  |  | transistors, stage1 extracted | met |
| Band-pass gain at its centre, mid trim code (`function`) | ≥ -1 and ≤ 1 | dB | 0.08931 | -0.4349 | 0.6338 |  | transistors, stage1 extracted | met |
| Band-pass centre error from 2.00 MHz at the best trim code (`trim_centre`) | ≤ 3 | % | 0.9435 | 0.188 | 0.083 |  | transistors, stage1 extracted | met |
| Band-pass centre error from 2.00 MHz at the mid code, before trim (`mid_code_error`) | none | % | 3.27 | -3.945 | 16.66 |  | transistors, stage1 extracted | reported |
| Test-mode frequency against the band-pass centre, same corner and code (`test_correlation`) | ≤ 4 | % | 0.4102 | 0.5689 | 0.5293 |  | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, fixed-seed mismatch samples (`test_correlation_mismatch`) | ≤ 4 | % |  |  |  | 0.9092 (tt sample 1, 8 runs) | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, stretch goal (`test_correlation_stretch`) | ≤ 1.5 | % | 0.4102 | 0.5689 | 0.5293 |  | transistors, stage1 extracted | stretch, met |
| Test enable to the first full-swing comparator cycle (`test_startup`) | ≤ 15 | us | 0.52 | 1.017 | 0.8913 |  | transistors, stage1 extracted | met |
| Phase lead of V_O1 (bp) over V_O2 (lp) in test mode (`quadrature`) | ≥ 84 and ≤ 96 | deg | 89.78 | 89.24 | 90.4 |  | transistors, stage1 extracted | met |
| Band-pass output noise from 10 kHz to 20 MHz at the best trim code, estimated from .noise (`output_noise`) | ≤ 50 | uV | 70.1 | 54.59 | 87.67 |  | transistors, stage1 extracted | missed, pending |
| Band-pass output noise at the typical corner, stretch goal (`output_noise_stretch`) | ≤ 35 | uV | 70.1 |  |  |  | transistors, stage1 extracted | stretch, missed |
| Band-pass THD at 200 mVpp output and 2.00 MHz, best trim code (`thd`) | ≤ 1 | % | 0.3722 | 0.6769 | 0.3481 |  | transistors, stage1 extracted | met |
| Filter-mode supply current at the trim code selected at the typical corner (`supply_current`) | ≤ 1 | mA | 0.9819 |  |  |  | transistors, stage1 extracted | met |
| X-follower loop phase margin, worst of both DVCCTAs with their own loads (`x_loop_stability`) | ≥ 45 | deg | 57.22 | 57.38 | 56.66 |  | transistors, stage1 extracted | met |
| Test-mode envelope ripple over the counting window, from the amplitude loop (`amplitude_loop_stability`) | ≤ 10 | % | 0.059 | 0.097 | 0.075 |  | transistors, stage1 extracted | met |
| Resistor-return buffer loop phase margin (`vr_loop_stability`) | ≥ 45 | deg | 64.07 | 50.67 | 68.36 |  | transistors, stage1 extracted | met |
| Verilog-A model band-pass centre against the transistors, same corner, mid code (`model_agreement`) | ≤ 3 | % | 0.7921 | 0.8318 | 0.9468 |  | model against transistors | met |
| Self-checking period counter bench failures (`counter_bench`) | ≤ 0 |  | 0 |  |  |  | RTL in Icarus and d_cosim | met |
| Counter outputs still unknown after reset (`counter_reset`) | ≤ 0 |  | 0 |  |  |  | RTL in Icarus and d_cosim | met |
| Worst setup or hold slack of the routed counter, slow corner (`counter_slack_slow`) | ≥ 0 | ns | 0.578 |  |  |  | routed counter | met |
| Worst setup or hold slack of the routed counter, fast corner (`counter_slack_fast`) | ≥ 0 | ns | 0.108 |  |  |  | routed counter | met |
| Detailed-routing violations of the counter (`counter_routing`) | ≤ 0 |  | 0 |  |  |  | routed counter | met |
| Smallest distance of |T| from 1 at any -180 degree crossing of either X loop, by Tian probe at the sense input (`x_loop_gain_margin`) | ≥ 10 | dB | 17.71 | 17.6 | 17.79 |  | transistors, stage1 extracted | met |
| X1 loop phase margin with vr1 free, by Tian probe at the follower gate, 100 fF on notch (`x1_loop_stability_vr1_free`) | ≥ 45 | deg | 72.21 | 79.72 | 66.22 |  | transistors, stage1 extracted | met |
| X error within 1 % of its peak after a charge-balanced 5 uA kick at either X node; a two-pole loop with 45 deg at 15 to 40 MHz takes 35 ns (`x_kick_settling`) | ≤ 35 | ns | 18.29 | 17.4 | 19.79 |  | transistors, stage1 extracted | met |
| Band-pass centre error at the best trim code, high passives at 85 C (`trim_centre_hot_high_passives`) | ≤ 3 | % |  |  |  | 8.849 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | missed, pending |
| Band-pass centre error at the best trim code, low passives at -40 C (`trim_centre_cold_low_passives`) | ≤ 3 | % |  |  |  | 12.8 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | missed, pending |
| Band-pass centre error at the best trim code, slow devices with high passives at 27 C and 1.8 V (`trim_centre_room_high_passives`) | ≤ 3 | % |  |  |  | 0.578 (ss_cold temp=27 vdd=1.8, 1 run) | transistors, stage1 extracted | met |
| Band-pass centre error at the best trim code, fast devices with low passives at 27 C and 1.8 V (`trim_centre_room_low_passives`) | ≤ 3 | % |  |  |  | 0.403 (ff_hot temp=27 vdd=1.8, 1 run) | transistors, stage1 extracted | met |
| Phase of the band-pass response at its peak, mid trim code (`bp_phase_at_peak`) | ≥ -2 and ≤ 2 | deg | 0.1099 | 1.003 | -0.8987 |  | transistors, stage1 extracted | met |
| Band-pass gain at 100 kHz, within 2 dB of the ideal Q = 3 response (`bp_rejection_100k`) | ≤ -33.6 | dB | -35.48 | -35.94 | -35.52 |  | transistors, stage1 extracted | met |
| Notch output at its deepest against the input, mid trim code (`notch_depth`) | ≤ -30 | dB | -38.83 | -26.1 | -21.66 |  | transistors, stage1 extracted | missed, pending |
| Smallest Vds above Vdsat of any device carrying current, quiescent point (`saturation_margin`) | ≥ 50 | mV | 66.27 | 59.78 | 50.25 |  | transistors, stage1 extracted | met |
| (bp - vcm)/vdd at the band-pass centre, mid trim code (`supply_rejection`) | ≤ -30 | dB | -40.17 | -32.2 | -32.55 |  | transistors, stage1 extracted | met |
| Largest centre step between neighbouring trim codes (`trim_step`) | ≤ 4 | % | 3.449 | 3.433 | 3.408 |  | transistors, stage1 extracted | met |
| Codes left below the best code (`trim_spare_below`) | ≥ 1 |  |  | 10 | 2 |  | transistors, stage1 extracted | met |
| Codes left above the best code (`trim_spare_above`) | ≥ 1 |  |  | 5 | 13 |  | transistors, stage1 extracted | met |
| Envelope distance from its final value when the count window opens, mid code (`envelope_settled`) | ≤ 1 | % | 0.051 | 0.075 | 0.057 |  | transistors, stage1 extracted | met |
| Change of the supply current over the last 10 us of the power run (`supply_settled`) | ≤ 0.1 | % | 0.0002 |  |  |  | transistors, stage1 extracted | met |
| Band-pass gain at its centre, high passives at 85 C (`function_hot_high_passives`) | ≥ -1 and ≤ 1 | dB |  |  |  | -0.7551 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| Band-pass gain at its centre, low passives at -40 C (`function_cold_low_passives`) | ≥ -1 and ≤ 1 | dB |  |  |  | 0.5252 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, high passives at 85 C (`test_correlation_hot_high_passives`) | ≤ 4 | % |  |  |  | 0.5539 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, low passives at -40 C (`test_correlation_cold_low_passives`) | ≤ 4 | % |  |  |  | 0.3637 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| Resistor-return buffer loop phase margin, high passives at 85 C (`vr_loop_stability_hot_high_passives`) | ≥ 45 | deg |  |  |  | 63.67 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| Resistor-return buffer loop phase margin, low passives at -40 C (`vr_loop_stability_cold_low_passives`) | ≥ 45 | deg |  |  |  | 63.13 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| Smallest saturation margin, fast and hot at 1.62 V (`saturation_margin_fast_low_supply`) | ≥ 50 | mV |  |  |  | 50.27 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | met |
| Smallest saturation margin, slow and cold at 1.98 V (`saturation_margin_slow_high_supply`) | ≥ 50 | mV |  |  |  | 63.09 (ss_cold vdd=1.98, 1 run) | transistors, stage1 extracted | met |
| Smallest saturation margin, high passives at 85 C (`saturation_margin_hot_high_passives`) | ≥ 50 | mV |  |  |  | 70.93 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| Smallest saturation margin, low passives at -40 C (`saturation_margin_cold_low_passives`) | ≥ 50 | mV |  |  |  | 52.26 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| vcm pin buffer loop phase margin, unloaded and with 100 pF on the pin (`vcm_pin_stability`) | ≥ 45 | deg | 90.01 | 90.55 | 89.56 |  | transistors, stage1 extracted | met |
| vcm pin level change with 0.2 uA drawn from or pushed into the pin, which moves lp by half as much (`vcm_pin_load_shift`) | ≤ 10 | mV | 7.695 | 7.392 | 8.052 |  | transistors, stage1 extracted | met |
| vr buffer DC capability, the weaker way, over the DC return current (`vr_capability`) | ≥ 2 |  | 330.8 | 339.4 | 377.4 |  | transistors, stage1 extracted | met |
| vr buffer DC capability over the return current, high passives at 85 C (`vr_capability_hot_high_passives`) | ≥ 2 |  |  |  |  | 359 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | met |
| vr buffer DC capability over the return current, low passives at -40 C (`vr_capability_cold_low_passives`) | ≥ 2 |  |  |  |  | 262.1 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | met |
| Band-pass response at 100 kHz, mid trim code, high passives at 85 C (`bp_rejection_100k_hot_high_passives`) | ≤ -33.6 | dB |  |  |  | -33.29 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | missed, pending |
| Phase of the band-pass response at its peak, fast and hot at 1.62 V (`bp_phase_at_peak_fast_low_supply`) | ≥ -2 and ≤ 2 | deg |  |  |  | -1.602 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | met |
| Test-mode frequency against the band-pass centre, fast and hot at 1.62 V (`test_correlation_fast_low_supply`) | ≤ 4 | % |  |  |  | 0.7607 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | met |
| Phase lead of bp over lp in test mode, fast and hot at 1.62 V (`quadrature_fast_low_supply`) | ≥ 84 and ≤ 96 | deg |  |  |  | 89.83 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | met |
| (bp - vcm)/vdd at the band-pass centre, fast and hot at 1.62 V (`supply_rejection_fast_low_supply`) | ≤ -30 | dB |  |  |  | -24.18 (ff_hot vdd=1.62, 1 run) | transistors, stage1 extracted | missed, pending |
| (bp - vcm)/vdd at the band-pass centre, slow and cold at 1.98 V (`supply_rejection_slow_high_supply`) | ≤ -30 | dB |  |  |  | -33.74 (ss_cold vdd=1.98, 1 run) | transistors, stage1 extracted | met |
| (bp - vcm)/vdd at the band-pass centre, high passives at 85 C (`supply_rejection_hot_high_passives`) | ≤ -30 | dB |  |  |  | -23.17 (ss_cold temp=85, 1 run) | transistors, stage1 extracted | missed, pending |
| (bp - vcm)/vdd at the band-pass centre, low passives at -40 C (`supply_rejection_cold_low_passives`) | ≤ -30 | dB |  |  |  | -29.09 (ff_hot temp=-40, 1 run) | transistors, stage1 extracted | missed, pending |
| vr buffer DC capability over the return current, fixed-seed mismatch samples (`vr_capability_mismatch`) | ≥ 2 |  |  |  |  | 74.08 (tt sample 4, 8 runs) | transistors, stage1 extracted | met |
| Band-pass gain at its centre, fixed-seed mismatch samples (`function_mismatch`) | ≥ -1 and ≤ 1 | dB |  |  |  | 0.2243 (tt sample 4, 8 runs) | transistors, stage1 extracted | met |

The drawn stage1 alone, with its own loads:

| Row | Limit | Unit | tt | ss_cold | ff_hot | Other runs (worst) | Source | Status |
|---|---|---|---|---|---|---|---|---|
| X-follower loop phase margin of stage1 alone, with the input switch and stage2's loads (`x_loop_stability`) | ≥ 45 | deg | 62.99 | 63.98 | 61.68 |  | stage1 extracted alone | met |
<!-- end of results -->

## Model sweeps

The model follows the transistors' trim sweep within 1.1 % at every code (0.6 to 1.1 % high). Its code nearest 2.00 MHz is the transistors' at ss_cold and ff_hot, and one code lower at tt (6 against 7), where the transistors' codes 6 and 7 lie 1.4 % below and 0.9 % above 2.00 MHz. THD on the model reads 0.25 % at 200 mVpp at tt and 0.19 % at ff_hot, against 0.37 % and 0.35 % on transistors, and 1.01 % against 0.68 % at ss_cold, where DVCCTA2's X terminal works near the end of its range because lp swings 1.5 times bp. At ss_cold the model reaches 1 % near 200 mVpp. The model carries the static curvature of the blocks alone, so its curves above 300 mVpp are a rough guide.

<!-- sweeps: written by doc/datasheet_table.py -->
Model figures from make model-sweeps, 2026-12-26, on the cells of commit 8d4f383. The transistor centres come from the trim bench of the results run.

| Code | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| 0 | 1.6653 | 1.6547 | 1.5526 | 1.5414 | 1.8885 | 1.8727 |
| 1 | 1.7231 | 1.7118 | 1.6063 | 1.5943 | 1.9532 | 1.9366 |
| 2 | 1.7790 | 1.7669 | 1.6580 | 1.6454 | 2.0157 | 1.9983 |
| 3 | 1.8331 | 1.8203 | 1.7081 | 1.6947 | 2.0763 | 2.0581 |
| 4 | 1.8856 | 1.8721 | 1.7566 | 1.7426 | 2.1352 | 2.1162 |
| 5 | 1.9366 | 1.9223 | 1.8036 | 1.7890 | 2.1923 | 2.1725 |
| 6 | 1.9862 | 1.9713 | 1.8493 | 1.8341 | 2.2480 | 2.2274 |
| 7 | 2.0346 | 2.0189 | 1.8938 | 1.8780 | 2.3022 | 2.2808 |
| 8 | 2.0818 | 2.0654 | 1.9371 | 1.9211 | 2.3553 | 2.3332 |
| 9 | 2.1278 | 2.1107 | 1.9793 | 1.9628 | 2.4070 | 2.3841 |
| 10 | 2.1729 | 2.1549 | 2.0206 | 2.0038 | 2.4576 | 2.4339 |
| 11 | 2.2169 | 2.1982 | 2.0609 | 2.0449 | 2.5071 | 2.4825 |
| 12 | 2.2601 | 2.2406 | 2.1010 | 2.0838 | 2.5557 | 2.5304 |
| 13 | 2.3024 | 2.2821 | 2.1395 | 2.1218 | 2.6033 | 2.5770 |
| 14 | 2.3438 | 2.3228 | 2.1770 | 2.1591 | 2.6499 | 2.6229 |
| 15 | 2.3845 | 2.3627 | 2.2138 | 2.1955 | 2.6957 | 2.6678 |

| Model figure (trim law limits) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code nearest 2.00 MHz | 6 | 10 | 2 |
| Centre error at that code, % | 0.689 (met) | 1.03 (met) | 0.7865 (met) |
| Largest step, % | 3.472 (met) | 3.456 (met) | 3.423 (met) |
| Mid-code centre against the transistors, % | 0.7921 (met) | 0.8318 (met) | 0.9468 (met) |

| Target swing, mVpp | tt swing, mVpp | tt THD, % | ss_cold swing, mVpp | ss_cold THD, % | ff_hot swing, mVpp | ff_hot THD, % |
|---|---|---|---|---|---|---|
| 50 | 49.9 | 0.040 | 50.0 | 0.133 | 49.9 | 0.066 |
| 100 | 99.6 | 0.091 | 99.9 | 0.183 | 99.8 | 0.123 |
| 150 | 148.8 | 0.160 | 149.3 | 0.407 | 149.5 | 0.165 |
| 200 | 197.1 | 0.247 | 196.4 | 1.009 (over 1 %) | 198.9 | 0.189 |
| 250 | 243.9 | 0.348 | 238.4 | 1.832 (over 1 %) | 247.5 | 0.202 |
| 300 | 288.5 | 0.458 | 273.8 | 2.694 (over 1 %) | 294.7 | 0.224 |
| 350 | 330.4 | 0.569 | 304.1 | 3.333 (over 1 %) | 339.9 | 0.276 |
| 400 | 369.2 | 0.675 | 330.9 | 3.753 (over 1 %) | 382.5 | 0.362 |
<!-- end of sweeps -->

## Open rows

The rows below are not met and stay open in `signoff/pending`.

<!-- pending: written by doc/datasheet_table.py -->
| Key | Reason and best figure |
|---|---|
| `mimbiq:spec:output_noise` | tool: signoff reads each entry of the locked row's out_of_reach list as the path of a record file and reports 'there is no file Attempt 1: ...', so the row shows as an error and not as out of reach. The three records stand in the design notes (Noise attempt 1 to 3), which is what the list names. The row is missed after those three attempts: 70.10 uV at tt, 54.59 uV at ss_cold, 87.67 uV at ff_hot against 50 uV, with stage1 extracted inside the whole filter (clean-clone CI run at commit 8d4f383, 2026-12-26). R1, R2, OTA1 and the Z copies alone come to 26 times R1's power at ff_hot, so the DDAs cannot close it. Next levers: C1 raised with R1T scaled to match, and vr raised into the X2 window so rho can rise |
| `mimbiq:spec:trim_centre_hot_high_passives` | missed: 8.849 % at code 15 (1.823 MHz) with high passives at 85 C, stage1 extracted (CI run at 8d4f383). OTA1 is trimmed by slices at one current density, so the centre follows the square root of 14 + code, and the codes span 1.43 to 1 with steps of 3.4 %. A binary-weighted code under that law spans at most 1.47 to 1 with steps under 4 %. The centre also falls by about 0.15 % per kelvin at a fixed code (gm1's mobility), so high passives at 85 C and low passives at -40 C lie 1.76 to 1 apart at one code and need a span of 1.66 to 1. The lever left is an IB1 that rises with temperature, or a trim at the temperature of use |
| `mimbiq:spec:trim_centre_cold_low_passives` | missed: 12.804 % at code 0 (2.256 MHz) with low passives at -40 C, stage1 extracted (CI run at 8d4f383), for the same reason. The range is centred on the parts at 27 C (0.578 % at code 15 slow with high passives, 0.403 % at code 0 fast with low passives) |
| `mimbiq:spec:bp_rejection_100k_hot_high_passives` | missed: -33.29 dB at 100 kHz against -33.6 dB with high passives at 85 C (ss_cold), stage1 extracted (CI run at 8d4f383). The mid-code centre there is 1.595 MHz (Q 2.92), and an ideal band-pass of that centre and Q reads -33.34 dB, so the miss follows the centre shift that the crossing trim rows also miss, not a loss in the filter. No fix within the trim law |
| `mimbiq:spec:notch_depth` | missed after three recorded attempts (design notes, Notch depth): -38.83 dB at tt, -26.10 dB at ss_cold, -21.66 dB at ff_hot against -30 dB, stage1 extracted at the mid code (CI run at 8d4f383). Attempt 2 read -50.65, -25.23 and -23.28 dB before OTA1's pair was lengthened for the supply rejection. The depth is abs(1 - bp/vin) at the centre once vr1 keeps R2's return current off X1, and the band-pass peak still moves from -0.43 dB (ss_cold) to +0.63 dB (ff_hot) with the phase of the lp return (OTA1, the X2 loop, Z2). 30 dB needs that phase within 0.57 degrees at every corner |
| `mimbiq:spec:supply_rejection_fast_low_supply` | missed: -24.18 dB at the centre against -30 dB, fast and hot at 1.62 V, stage1 extracted (CI run at 8d4f383). The shares of vdd that cancel the Z copies' and OTA1's flat ripple (XCFC, XCFVC) are set at the corners. At 1.62 V DVCCTA2's Z source XMZS runs about 80 mV above its saturation voltage and its flat ripple grows to 15 uA, which a fixed share does not follow. The supply-rejection attempts 1 to 3 of the design notes aimed at the corners. The levers left are more headroom for the pfet sources (the X2 window work) and a filtered rail for them, neither tried yet |
| `mimbiq:spec:supply_rejection_hot_high_passives` | missed: -23.17 dB at the centre against -30 dB, high passives at 85 C (ss_cold), stage1 extracted (CI run at 8d4f383), where the pfet sources' output conductance is highest. Same cause and levers as the fast low-supply crossing |
| `mimbiq:spec:supply_rejection_cold_low_passives` | missed: -29.09 dB at the centre against -30 dB, low passives at -40 C (ff_hot), stage1 extracted (CI run at 8d4f383), where the cancelling shares overshoot. Same cause and levers as the fast low-supply crossing |
<!-- end of pending -->

## Layout

![stage1 layout](stage1_layout.png)

stage1 (DVCCTA1 with C1, R1 and its lead network) is drawn by `layout/stage1.tcl` from the PDK's device generators in batch Magic. The cell is 361 by 787 um. C1 is an array inside a ring of dummies, R1 is six unit resistors with a dummy at each end, the differential pairs and each group of OTA1 slices are common-centroid, and the mirrors are interleaved. It is clean in DRC and LVS, and `signoff/stage1.toml` judges its extracted X-follower loop alone.
