# Mimbiq datasheet

Mimbiq is a band-pass filter IP on SKY130 that extracts the 2.00 MHz supervisory pilot tone from the monitor-photodiode path of an optical-link receiver. It is a biquad of two DVCCTAs (differential voltage current conveyor transconductance amplifiers) with grounded MIM capacitors and poly resistors, and a 4-bit trim on pins sets its centre. For production test, `test_en` turns the filter into a quadrature oscillator whose comparator output `osc_out` tracks the band-pass centre, and a period counter on the tester's 20 MHz clock tells whether that frequency lies inside 1.90 to 2.10 MHz.

## Block diagram

```
  iref, trim[3:0] --> bias --+--> ib1, ibx1 --> stage1
                             +--> ib2, ibx2 --> stage2
                             +--> ibv --> vref --+--> vcm pin (buffered divider tap)
                                                 +--> vcmf (1 kHz filter) --> core
                                                 +--> vr (class-AB buffer)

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
| vcm | output | Common-mode level (0.71 VDD) for the stage ahead, DC loads only |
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

where gm1 is the transconductance of OTA1 and alpha2 the Z current gain of DVCCTA2. R1 sets Q at 3 without moving the centre. C1 is 21 and C2 is 27 units of 30 by 30 um cap_mim_m3_1 (40 pF and 49 pF with wiring), and R1 and R2 are 6 kOhm and 3 kOhm of res_high_po. The notch output is X1, and lp is the voltage on C2.

![Band-pass, low-pass and notch responses](plots/responses.png)

## Trimming

The trim pins step the OTA1 bias, and the centre follows its fourth root, so the 16 codes span about -17 % to +9 % about the mid code 8 at tt with steps under 4 %. To trim a part, you measure the band-pass centre at each code (or the test-mode frequency, which tracks it within 1 %) and keep the code nearest 2.00 MHz. At the corners of the table below the best codes are 8 (tt), 14 (ss_cold) and 1 (ff_hot), each leaving at least one spare code at both ends.

![Band-pass centre against trim code](plots/trim.png)

## Test mode

When `test_en` rises, Y1 of DVCCTA1 goes to vcm, Y1 of DVCCTA2 goes to bp and R1T is switched across R1. The net conductance on C1 turns negative and the oscillation grows from the enable edge. An amplitude loop limits it in the R1T path, so the frequency stays set by gm1, C1, C2 and R2, and bp leads lp by 90 degrees. The comparator squares bp onto `osc_out`, which can stay high for up to 2.6 us after the enable edge.

To test a part, you assert `enable` of the period counter together with `test_en`. The counter lets 16 periods pass while the amplitude settles and the enable pulse is absorbed, then counts 20 MHz cycles over the next 16 periods. `done` rises three clock cycles after the closing edge, and `pass` says whether the count lies from 153 to 168. One count is 0.6 % of the period. If no edge arrives for 1024 cycles while periods are skipped, the counter finishes with a count of 0, and a window longer than 254 cycles finishes with 255. Both read as a fail.

![Test-mode start-up](plots/startup.png)

## Behavioural model

`model/dvccta.va` describes the DVCCTA in Verilog-A for OpenVAF (`make model`). X follows beta1 Y1 - beta2 Y2 on top of the reference, through the output resistance rx, with a second- and third-order term over the fitted span. Z sinks alpha times the X current, and O sources gm times Z against vcm, each with its own curvature. Each terminal lags by one time constant, and the Z and O nodes carry their parallel resistance and capacitance. The model is continuous-time only.

The `model` bench takes every parameter from block runs of the transistor DVCCTA at the same corner: DC sweeps of Y1, Y2, Z and O and an injected X current, and single-frequency AC runs at 2.00 MHz for the capacitances and lags. Each block runs on the IP's own bias and reference cells at the mid code, with the loads of its stage. The bench then builds the filter with both DVCCTA cores replaced by the model, and keeps stage1's drawn passives and wiring, stage2's passives and every other block as transistors. Its band-pass centre is compared with the transistor filter at the same corner and code (the `model_agreement` row).

`make model-sweeps` runs the 16-code trim sweep and THD against output swing on the model at each corner. THD runs at the code nearest 2.00 MHz on the model.

![THD against output swing](plots/thd.png)

## Results

Each figure names where it comes from. "Transistors, stage1 extracted" is the whole filter with the drawn stage1 extracted (capacitance only) and every other block as its schematic, with junction areas and estimated wire loads. "Model against transistors" is the filter on the model, held against those transistors. The counter rows come from the RTL in Icarus, and in ngspice through d_cosim on the oscillator built from the model, and from the routed counter. Rows with an `at` setting or mismatch samples are shown in the column of other runs, at their worst. The tables of this section, of the model sweeps and of the open rows are written by `doc/datasheet_table.py` from the runs that they name.

<!-- results: written by doc/datasheet_table.py -->
<!-- end of results -->

## Model sweeps

<!-- sweeps: written by doc/datasheet_table.py -->
<!-- end of sweeps -->

## Open rows

The rows below are not met and stay open in `signoff/pending`.

<!-- pending: written by doc/datasheet_table.py -->
<!-- end of pending -->

## Layout

![stage1 layout](stage1_layout.png)

stage1 (DVCCTA1 with C1, R1 and its lead network) is drawn by `layout/stage1.tcl` from the PDK's device generators in batch Magic. The cell is 350 by 734 um. C1 is an array inside a ring of dummies, R1 is six unit resistors with a dummy at each end, the differential pairs are common-centroid and the mirrors interleaved. It is clean in DRC and LVS, and `signoff/stage1.toml` judges its extracted X-follower loop alone.
