# Mimbiq

Mimbiq is a trimmed band-pass filter IP on SKY130 that picks the 2.00 MHz supervisory pilot tone out of the monitor-photodiode path of an optical-link receiver. It is a DVCCTA biquad with two MIM capacitors (40 pF and 49 pF) and two poly resistors, and a 4-bit trim pin sets its centre frequency. For production test, `test_en` turns the same circuit into a quadrature oscillator, and a period counter on the tester's 20 MHz clock (`rtl/period_counter.sv`) counts the comparator output `osc_out` in place of the band-pass centre, so no analog stimulus is needed. A Verilog-A model of the DVCCTA, fitted to block runs of the transistors at each corner, carries the long sweeps. The datasheet is `doc/datasheet.md`.

## Block diagram

```
  iref, trim[3:0] --> bias --+--> ib1, ibx1 --> stage1
                             +--> ib2, ibx2 --> stage2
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

DVCCTA1 is a lossy integrator: its X terminal drives R1 and its Z current charges C1 (bp), and its OTA charges C2 (lp). DVCCTA2 drives R2 from lp and returns its Z current into C1. The notch output is X1.

| Quantity | Value |
|---|---|
| Centre frequency | 2.00 MHz after trim |
| Q | 3 (set by R1) |
| C1, C2 | 38.2 pF (40 pF with its drawn array) and 49.1 pF, 21 and 27 units of cap_mim_m3_1 |
| R1, R2 | 6 kOhm and 3 kOhm, units of res_high_po |
| Supply | 1.62 to 1.98 V, -40 to 85 C |

## Results

stage1 (DVCCTA1 with C1, R1 and the lead network) is drawn in Magic, clean in DRC and LVS, and every filter figure below comes from the whole filter with the extracted stage1 inside and every other block as its schematic (transistors with junction areas and estimated wire loads). They are the values that `signoff run signoff/mimbiq.toml` judged in the CI run of 2026-12-25 at commit fb41560. The trim-dependent rows are taken at the best code of each corner (tt 8, ss_cold 14, ff_hot 1), the others at the mid code 8. The datasheet (`doc/datasheet.md`) lists every row with its source and run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Q (function_tt) | 2.7 to 3.3, at tt alone | 3.17 | 3.38 | 3.02 |
| Band-pass gain at centre | -1 to 1 dB | +0.29 | -0.16 | +0.75 |
| Phase of bp at its peak | -2 to 2 deg | -0.13 | +0.73 | -1.11 |
| bp at 100 kHz | at most -33.6 dB | -34.73 | -35.01 | -34.84 |
| Smallest quiescent saturation margin | at least 50 mV | 66.3 | 59.3 | 50.25 |
| Centre error at the best code | at most 3 % | 0.75 | 0.28 | 1.06 |
| Centre error at the mid code | reported | +0.75 | -7.80 | +15.24 |
| Largest trim step | at most 4 % | 3.55 | 3.68 | 3.45 |
| Spare codes below, above the best code | at least 1 each | 8, 7 | 14, 1 | 1, 14 |
| Test-mode error | at most 4 % | 0.71 | 0.74 | 0.87 |
| Test-mode error, 8 mismatch samples | at most 4 % | 0.29 to 1.39 | | |
| Start-up to the first full-swing cycle | at most 15 us | 1.06 | 1.09 | 0.14 |
| Quadrature | 84 to 96 deg | 89.6 | 89.1 | 90.1 |
| Test-mode amplitude at bp | | 74 mV | 70 mV | 84 mV |
| Envelope ripple | at most 10 % | 0.04 | 0.19 | 0.11 |
| Envelope from its final value at the count | at most 1 % | 0.03 | 0.09 | 0.01 |
| Output noise, 10 kHz to 20 MHz | at most 50 uV | **70.8** | **55.5** | **88.1** |
| THD at 200 mVpp | at most 1 % | 0.32 | 0.59 | 0.37 |
| Supply current, filter mode, settled | at most 1.0 mA (0.97 mA design target) | 0.956 | | |
| X-loop phase margin, both DVCCTAs | at least 45 deg | 49.5 | 53.8 | 48.1 |
| X-loop phase margin, extracted stage1 alone | at least 45 deg | 51.7 | 47.6 | 51.9 |
| vr-loop phase margin | at least 45 deg | 61.1 | 48.0 | 65.8 |
| vr buffer capability over the DC return | at least 2 | 331 | 339 | 378 |
| Model band-pass centre against the transistors, mid code | at most 3 % | 0.33 | 0.45 | 0.38 |
| Counter bench failures, unknown outputs after reset | 0 each | 0, 0 | | |
| Routed counter slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.578, 0.108 | | |
| Routed counter detailed-routing violations | 0 | 0 | | |

The model row comes from the filter built on the Verilog-A DVCCTA (both cores as the model, every other block as transistors) against the transistor filter, the counter rows from the RTL in Icarus and in ngspice through d_cosim on the oscillator built from the model, and the slack rows from the counter routed by the stock OpenROAD flow. Figures in bold miss their limit and stand in `signoff/pending`, with three recorded noise attempts in `doc/design_notes.rst`. Q is held to 2.7 to 3.3 at tt alone, and it runs from 3.02 to 3.38 over the corners. The stage1-alone margins come from `signoff run signoff/stage1.toml`, which ends in SIGNOFF PASS. The design notes hold the schematic against the extracted stage1 at tt and ff_hot.

At the crossings outside the corner table, which the configuration runs as rows of their own, the trim misses with high MIM and resistor values at 85 C, 16.6 % at code 15 (1.669 MHz), and with low values at -40 C, 12.6 % at code 0 (2.253 MHz). bp at 100 kHz reads -32.57 dB with high passives at 85 C, where the mid-code centre is 1.547 MHz. Every other crossing row holds.

Output noise terms at tt, from `.noise` at the best code in the same run with stage1 extracted, relative to R1's own noise power:

| Source | Term |
|---|---|
| DDA of DVCCTA2 | 14.57 |
| OTA1 | 9.58 |
| Z copy of DVCCTA2, with its sink resistor | 8.67 |
| DDA of DVCCTA1 | 6.46 |
| Z copy of DVCCTA1, with its sink resistor | 6.23 |
| R2 | 2.01 |
| R1 | 1.00 |
| DVCCTA bias, modes, references and the rest | 2.25 |
| Total | 50.77 |

X2 headroom at ss_cold, with 200 mVpp at bp at the best code (`thd` bench in the same run): X2 swings from 0.955 V to 1.309 V, the follower gate falls to 0.183 V at the low peak, and DVCCTA2's output cascode leaves saturation there by 133 mV. THD is 0.59 %.

## Layout

![stage1 layout](doc/stage1_layout.png)

`layout/stage1.tcl` draws stage1 from the kit's device generators in batch Magic (`make layout`, into `build/layout/stage1.gds`), and `make layout-plot` draws the plot above from that GDS. The cell is 350 by 734 um. C1 is 21 units of 30 by 30 um inside a ring of dummies, R1 is six unit resistors with a dummy at each end, the DDA pairs are common-centroid and the mirrors and current sources are interleaved, each row ending in dummies. The follower sits in its own n-well, tied to x. The design notes describe the floorplan and list what the drawing changed.

## Set-up

You need `signoff`, the project's sign-off command, with ngspice 45 (with its d_cosim and ivlng libraries), Magic, Netgen, KLayout, OpenVAF, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Python 3 with its `venv` module, and make. The Makefile installs the Python packages into a virtual environment under `build/venv`, because the system Python of Debian and Ubuntu refuses pip installs. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every row is met, the run ends in SIGNOFF OPEN and `signoff/pending` lists what is missed or not built.

| Command | What it does |
|---|---|
| `make` | Creates the virtual environment, draws stage1 and runs the filter at typical with it extracted, printing its centre, Q, gain, phase at the peak, rejection at 100 kHz and smallest saturation margin. |
| `make test` | Creates the virtual environment, draws stage1, runs the measurement tests, `signoff run signoff/stage1.toml` and `signoff run signoff/mimbiq.toml`. `.ci/run` calls it, after it installs make, python3 and python3-venv where they are missing. |
| `make layout` | Draws stage1 into `build/layout/stage1.gds`. |
| `make layout-plot` | Plots the drawn stage1 into `doc/stage1_layout.png`. |
| `make corners` | Runs every bench at every corner without judging, into `build/corners`. |
| `make crossings` | Runs ac, osc, thd, xloop and vrloop at the four crossings outside the corner table, into `build/crossings`. |
| `make mismatch` | Runs ac and vrloop on the eight fixed mismatch seeds at typical, into `build/mismatch`. |
| `make osc-codes` | Runs the oscillator at codes 0, 8 and 15 at every corner, into `build/osc-codes`. |
| `make model` | Compiles `model/dvccta.va` with OpenVAF into `build/model/dvccta.osdi`. |
| `make counter` | Runs the period counter bench alone at typical: the Icarus cases, the reset test and the counter in d_cosim on the oscillator built from the model, into `build/counter`. |
| `make flow` | Runs the period counter through the stock OpenROAD flow for sky130hd, into `build/flow`, times the routed design at the slow and fast Liberty corners with a 5 % derate and prints slack_slow_ns, slack_fast_ns and drc_violations. It takes about a minute and a half. |
| `make model-sweeps` | Runs the model's 16-code trim sweep and THD against output swing at each corner, into `build/model-sweeps`. |
| `make plots` | Draws the datasheet plots into `doc/plots` from the runs under `build`. |

The whole `.ci/run` took 15 minutes 9 seconds on 8 cores, on a clean clone of commit 46f7167 with an empty HOME on 2026-12-25; its results table and pending rows, written out by `doc/datasheet_table.py`, came out the same as those of the run at fb41560 that the tables here name. It ended in SIGNOFF PASS for the drawn stage1 and in SIGNOFF OPEN for the filter, with only the four rows of `signoff/pending` open, and every planted fault was caught: the halved fixed trim current by trim_step, the halved OTA tail in the DVCCTA schematic by model_agreement (17.4 to 18.1 %), the counter window one period long by counter_bench (108 failures) and the tied-off tail finger by LVS.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference, sunk by the IP |
| vin | input | Filter input, high impedance, biased at vcm |
| bp, lp, notch | output | Band-pass, low-pass and notch voltages |
| ibp | output | Band-pass current, terminated in 2 kOhm at 0.71 VDD |
| vcm | output | Common-mode level (0.71 VDD) for the stage ahead, buffered from the filtered level, for DC loads of at most 0.2 uA and up to 100 pF |
| test_en | input | 1 selects the oscillator |
| trim3 to trim0 | input | Centre-frequency trim, binary, IB1 = (33 + 4 code) units |
| osc_out | output | Comparator output, full swing, test mode only |

## Operation

In filter mode the mode matrix connects vin to Y1 of DVCCTA1 and vcm to Y1 of DVCCTA2. The response is

    V_BP / V_in = (s / (C1 R1)) / (s^2 + s / (C1 R1) + gm1 / (C1 C2 R2))

so R1 sets Q and the OTA1 transconductance gm1 sets the centre. The trim steps the OTA bias current, and the centre follows its fourth root.

When `test_en` rises, Y1 of DVCCTA1 goes to vcm, Y1 of DVCCTA2 goes to bp and R1T is switched across R1. The net conductance on C1 turns negative and the oscillation grows from a small kick on the enable edge. An amplitude loop rectifies bp and drives a triode pfet across R1T, so the limiting acts on the loss path and leaves the frequency to gm1, C1, C2 and R2. A small pfet on bp shares its control and pulls the oscillator out of a clip that the R1T path cannot clear. bp leads lp by 90 degrees. The comparator squares bp for the tester, which should count 16 periods after letting the first 16 pass.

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
