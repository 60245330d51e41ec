# Mimbiq

Mimbiq is a trimmed band-pass filter IP on SKY130 that picks the 2.00 MHz supervisory pilot tone out of the monitor-photodiode path of an optical-link receiver. It is a DVCCTA biquad with two MIM capacitors (40 pF and 49 pF) and two poly resistors, and a 4-bit trim pin sets its centre frequency. For production test, `test_en` turns the same circuit into a quadrature oscillator, and a period counter on the tester's 20 MHz clock (`rtl/period_counter.sv`) counts the comparator output `osc_out` in place of the band-pass centre, so no analog stimulus is needed. A Verilog-A model of the DVCCTA, fitted to block runs of the transistors at each corner, carries the long sweeps. The datasheet is `doc/datasheet.md`.

## Block diagram

```
  iref, trim[3:0] --> bias --+--> ib1 (5 lines), ibx1 --> stage1
                             +--> ib2 (5 lines), ibx2 --> stage2
                             +--> ibv --> vref --+--> vcmf (1 kHz filter) --> core
                                                 +--> vcm pin (buffered from vcmf)
                                                 +--> vr (class-AB buffer) --> R2
                                                 +--> vr1 (class-AB buffer) --> R1, R1T

          y1a: vin in filter mode,       y1b: vcm in filter mode,
               vcm in test mode               bp in test mode
                 |                              |
                 v                              v
          +-------------+        lp      +-------------+
          |   stage1    |--------------->|   stage2    |-----> ibp
          |   DVCCTA1   |                |   DVCCTA2   |
          |   C1, R1    |<---------------|   C2, R2    |
          +-------------+   Z2 into bp   +-------------+
             |       |
             |       +--> notch (X1)
             +--> bp --> comparator --> osc_out --> period counter (tester clock)

  test_en --> modes: mode matrix, R1T across R1, amplitude loop,
                     start kick, comparator enable
```

DVCCTA1 is a lossy integrator: its X terminal drives R1 and its Z current charges C1 (bp), and its OTA charges C2 (lp). DVCCTA2 drives R2 from lp and returns its Z current into C1. The notch output is X1. R1 returns to vr1 and R2 to vr, two buffers of the filtered level, so that R2's signal current stays off the notch.

| Quantity | Value |
|---|---|
| Centre frequency | 2.00 MHz after trim |
| Q | 3 (set by R1) |
| C1, C2 | 38.2 pF (40 pF with its drawn array) and 49.1 pF, 21 and 27 units of cap_mim_m3_1 |
| R1, R2 | 6 kOhm and 3 kOhm, units of res_high_po |
| Supply | 1.62 to 1.98 V, -40 to 85 C |

## Results

stage1 (DVCCTA1 with C1, R1, the lead network and the supply shares) is drawn in Magic, clean in DRC and LVS, and every filter figure below comes from the whole filter with the extracted stage1 inside and every other block as its schematic (transistors with junction areas and estimated wire loads). They are the values that `signoff run signoff/mimbiq.toml` judged in the clean-clone CI run of 2026-12-26 at commit 8269891. The trim-dependent rows are taken at the best code of each corner (tt 7, ss_cold 10, ff_hot 2), the others at the mid code 8. The datasheet (`doc/datasheet.md`) lists every row with its source and run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Q (function_tt) | 2.7 to 3.3, at tt alone | 3.23 | 3.48 | 3.07 |
| Band-pass gain at centre | -1 to 1 dB | +0.09 | -0.43 | +0.63 |
| Phase of bp at its peak | -2 to 2 deg | +0.11 | +1.00 | -0.90 |
| bp at 100 kHz | at most -33.6 dB | -35.48 | -35.94 | -35.52 |
| Notch depth, mid code | at most -30 dB | -38.83 | **-26.10** | **-21.66** |
| Supply rejection, (bp - vcm)/vdd at the centre, quiet input and nothing else on the vcm pin | at most -30 dB | -40.17 | -32.20 | -32.55 |
| Smallest quiescent saturation margin | at least 50 mV | 66.3 | 59.8 | 50.25 |
| Centre error at the best code | at most 3 % | 0.94 | 0.19 | 0.08 |
| Centre error at the mid code | reported | +3.27 | -3.95 | +16.66 |
| Largest trim step | at most 4 % | 3.45 | 3.43 | 3.41 |
| Spare codes below, above the best code | at least 1 each | 7, 8 | 10, 5 | 2, 13 |
| Test-mode error | at most 4 % | 0.41 | 0.57 | 0.53 |
| Test-mode error, 8 mismatch samples | at most 4 % | 0.15 to 0.91 | | |
| Start-up to the first full-swing cycle | at most 15 us | 0.52 | 1.02 | 0.89 |
| Quadrature | 84 to 96 deg | 89.8 | 89.2 | 90.4 |
| Test-mode amplitude at bp | | 73 mV | 70 mV | 82 mV |
| Envelope ripple | at most 10 % | 0.06 | 0.10 | 0.08 |
| Envelope from its final value at the count | at most 1 % | 0.05 | 0.08 | 0.06 |
| Output noise, 10 kHz to 20 MHz | at most 50 uV | **70.1** | **54.6** | **87.7** |
| THD at 200 mVpp | at most 1 % | 0.37 | 0.68 | 0.35 |
| Supply current, filter mode, settled | at most 1.0 mA | 0.982 | | |
| X-loop phase margin, both DVCCTAs, Tian probe | at least 45 deg | 57.2 | 57.4 | 56.7 |
| X-loop gain margin, both DVCCTAs | at least 10 dB | 17.7 | 17.6 | 17.8 |
| X1 loop phase margin with vr1 free, follower-gate probe | at least 45 deg | 72.2 | 79.7 | 66.2 |
| X-node kick, settling to 1 % | at most 35 ns | 18.3 | 17.4 | 19.8 |
| X-loop phase margin, extracted stage1 alone | at least 45 deg | 63.0 | 64.0 | 61.7 |
| vr and vr1 loop phase margin, the worse | at least 45 deg | 64.1 | 50.7 | 68.4 |
| vr buffer capability over the DC return | at least 2 | 331 | 339 | 377 |
| vcm pin loop margin, unloaded and with 100 pF | at least 45 deg | 90.0 | 90.5 | 89.6 |
| vcm pin shift with 0.2 uA of load | at most 10 mV | 7.7 | 7.4 | 8.1 |
| Model band-pass centre against the transistors, mid code | at most 3 % | 0.79 | 0.83 | 0.95 |
| Counter bench failures, unknown outputs after reset | 0 each | 0, 0 | | |
| Routed counter slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.578, 0.108 | | |
| Routed counter detailed-routing violations | 0 | 0 | | |

The model row comes from the filter built on the Verilog-A DVCCTA (both cores as the model, every other block as transistors) against the transistor filter, the counter rows from the RTL in Icarus and in ngspice through d_cosim on the oscillator built from the model, and the slack rows from the counter routed by the stock OpenROAD flow. Figures in bold miss their limit and stand in `signoff/pending`, with three recorded noise attempts and three notch attempts in `doc/design_notes.rst`. Q is held to 2.7 to 3.3 at tt alone, and it runs from 3.07 to 3.48 over the corners at the mid code, which sits above the best code at tt and ss_cold. The stage1-alone margins come from `signoff run signoff/stage1.toml`, which ends in SIGNOFF PASS. The notch is vin - bp, so its depth follows the band-pass gain at the centre, which spreads from -0.43 to +0.63 dB over the corners. The supply rejection holds with a quiet input and nothing else on the vcm pin, where part of bp's ripple cancels against the pin's. With the stage ahead following the pin, or capacitance on it, the difference is about that of bp alone, -37.3, -30.7 and -45.3 dB at the centre in the same run.

At the crossings outside the corner table, which the configuration runs as rows of their own, the trim misses with high MIM and resistor values at 85 C, 8.85 % at code 15 (1.823 MHz), and with low values at -40 C, 12.80 % at code 0 (2.256 MHz). At 27 C and 1.8 V it holds at both ends, 0.58 % at code 15 with slow devices and high passives and 0.40 % at code 0 with fast devices and low passives. bp at 100 kHz reads -33.29 dB with high passives at 85 C, where the mid-code centre is 1.595 MHz. The supply rejection reads -24.18 dB fast and hot at 1.62 V, -23.17 dB with high passives at 85 C and -29.09 dB with low passives at -40 C, and -33.74 dB slow and cold at 1.98 V. Every other crossing row holds.

Output noise terms at tt, from `.noise` at the best code in the same run with stage1 extracted, relative to R1's own noise power:

| Source | Term |
|---|---|
| DDA of DVCCTA2 | 14.50 |
| OTA1 | 9.49 |
| Z copy of DVCCTA2, with its sink resistor | 8.63 |
| DDA of DVCCTA1 | 6.46 |
| Z copy of DVCCTA1, with its sink resistor | 6.19 |
| R2 | 2.00 |
| R1 | 1.00 |
| DVCCTA bias (with OTA1's filtered reference), modes, references and the rest | 3.45 |
| Total | 51.72 |

X2 headroom at ss_cold, with 200 mVpp at bp at the best code (`thd` bench in the same run): X2 swings from 0.952 V to 1.315 V, the follower gate falls to 0.179 V at the low peak, and DVCCTA2's output cascode leaves saturation there by 136 mV. THD is 0.68 %.

## Layout

![stage1 layout](doc/stage1_layout.png)

`layout/stage1.tcl` draws stage1 from the kit's device generators in batch Magic (`make layout`, into `build/layout/stage1.gds`), and `make layout-plot` draws the plot above from that GDS. The cell is 361 by 787 um. C1 is 21 units of 30 by 30 um inside a ring of dummies, R1 is six unit resistors with a dummy at each end, the DDA pairs and each group of OTA1 slices are common-centroid, and the mirrors and current sources are interleaved, each row ending in dummies. The follower sits in its own n-well, tied to x. The design notes describe the floorplan and list what the drawing changed.

## Set-up

You need `signoff`, the project's sign-off command, with ngspice 45 (with its d_cosim and ivlng libraries), Magic, Netgen, KLayout, OpenVAF, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Python 3 with its `venv` module, and make. The Makefile installs the Python packages into a virtual environment under `build/venv`, because the system Python of Debian and Ubuntu refuses pip installs. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every row is met, the run ends in SIGNOFF OPEN and `signoff/pending` lists what is missed or not built.

| Command | What it does |
|---|---|
| `make` | Creates the virtual environment, draws stage1 and runs the filter at typical with it extracted, printing its centre, Q, gain, phase at the peak, rejection at 100 kHz and smallest saturation margin. |
| `make test` | Creates the virtual environment, draws stage1, runs the measurement tests, `signoff run signoff/stage1.toml` and `signoff run signoff/mimbiq.toml`. `.ci/run` calls it, after it installs make, python3 and python3-venv where they are missing. |
| `make layout` | Draws stage1 into `build/layout/stage1.gds`. |
| `make layout-plot` | Plots the drawn stage1 into `doc/stage1_layout.png`. |
| `make corners` | Runs every bench at every corner without judging, into `build/corners`. |
| `make crossings` | Runs ac, osc, thd, xloop, xstep, vrloop and psrr at the four crossings outside the corner table, into `build/crossings`. |
| `make mismatch` | Runs ac and vrloop on the eight fixed mismatch seeds at typical, into `build/mismatch`. |
| `make osc-codes` | Runs the oscillator at codes 0, 8 and 15 at every corner, into `build/osc-codes`. |
| `make model` | Compiles `model/dvccta.va` with OpenVAF into `build/model/dvccta.osdi`. |
| `make counter` | Runs the period counter bench alone at typical: the Icarus cases, the reset test and the counter in d_cosim on the oscillator built from the model, into `build/counter`. |
| `make flow` | Runs the period counter through the stock OpenROAD flow for sky130hd, into `build/flow`, times the routed design at the slow and fast Liberty corners with a 5 % derate and prints slack_slow_ns, slack_fast_ns and drc_violations. It takes about a minute and a half. |
| `make model-sweeps` | Runs the model's 16-code trim sweep and THD against output swing at each corner, into `build/model-sweeps`. |
| `make plots` | Draws the datasheet plots into `doc/plots` from the runs under `build`. |

The whole `.ci/run` takes about 17 minutes on 8 cores: 17 minutes 11 seconds on a clean clone of commit 8269891 with an empty HOME on 2026-12-26, the run that the tables here name. It ended in SIGNOFF PASS for the drawn stage1 and in SIGNOFF OPEN for the filter, with only the rows of `signoff/pending` open, and every planted fault was caught: the vbq filter unit returned to vss by supply_rejection (-12.63 to -16.9 dB), the halved fixed trim line by trim_step (5.06 to 5.14 %), the halved fixed OTA tail in the DVCCTA schematic by model_agreement (10.24 to 10.49 %), the counter window one period long by counter_bench (106 failures) and the tied-off tail finger by LVS.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference, sunk by the IP |
| vin | input | Filter input, high impedance, biased at vcm |
| bp, lp | output | Band-pass and low-pass voltages. The figures hold with 100 fF on each of bp, lp and notch, as in the bench fixture, and more load on bp and lp lowers the centre |
| notch | output | Notch voltage, the output of the X1 follower inside its loop, which keeps 45 degrees of margin with the 100 fF of the bench fixture on the pin (`x1_loop_stability_vr1_free`); a larger load has not been shown to keep it |
| ibp | output | Band-pass current, terminated in 2 kOhm at 0.71 VDD |
| vcm | output | Common-mode level (0.71 VDD) for the stage ahead, buffered from the filtered level, for DC loads of at most 0.2 uA and up to 100 pF |
| test_en | input | 1 selects the oscillator |
| trim3 to trim0 | input | Centre-frequency trim, binary, OTA1 in (14 + code) slices at one current density |
| osc_out | output | Comparator output, full swing, test mode only |

## Operation

In filter mode the mode matrix connects vin to Y1 of DVCCTA1 and vcm to Y1 of DVCCTA2. The response is

    V_BP / V_in = (s / (C1 R1)) / (s^2 + s / (C1 R1) + gm1 / (C1 C2 R2))

so R1 sets Q and the OTA1 transconductance gm1 sets the centre. OTA1 is built of slices, 14 always on and 1, 2, 4 and 8 on the trim bits, and each group takes its own bias line at the same current a slice, so gm1 follows the number of slices on and the centre its square root.

When `test_en` rises, Y1 of DVCCTA1 goes to vcm, Y1 of DVCCTA2 goes to bp and R1T is switched across R1. The net conductance on C1 turns negative and the oscillation grows from a small kick on the enable edge. An amplitude loop rectifies bp and drives a triode pfet across R1T, so the limiting acts on the loss path and leaves the frequency to gm1, C1, C2 and R2. A small pfet on bp shares its control, returns to vr and pulls the oscillator out of a clip that the R1T path cannot clear. bp leads lp by 90 degrees. The comparator squares bp for the tester, which should count 16 periods after letting the first 16 pass.

## Files

| Path | Contents |
|---|---|
| `cells/` | One subcircuit a block: `dvccta`, `stage1`, `stage2`, `bias`, `vref`, `modes`, `comparator`, and the top level `mimbiq` |
| `layout/` | The stage1 layout script and its plot script |
| `benches/` | ngspice decks and command benches with their fixture, and the counter's testbenches |
| `mimbiq_meas/` | Measurement code (frequency, phase, THD, start-up, envelope) |
| `tests/` | Tests of the measurement code, with their cases |
| `rtl/` | The period counter in SystemVerilog |
| `model/` | The DVCCTA model in Verilog-A |
| `flow/` | The period counter's OpenROAD flow configuration, constraints, flow hooks and run script |
| `signoff/` | Sign-off configurations (the whole filter, and the drawn stage1), locked limits and the pending list |
| `doc/` | Datasheet with its plots and their generators, design review, design notes and the layout plot |
