# Mimbiq

Mimbiq is a trimmed band-pass filter IP on SKY130 that picks the 2.00 MHz supervisory pilot tone out of the monitor-photodiode path of an optical-link receiver. It is a DVCCTA biquad with two MIM capacitors (40 pF and 49 pF) and two poly resistors, and a 4-bit trim pin sets its centre frequency. For production test, `test_en` turns the same circuit into a quadrature oscillator, and a tester counts the comparator output `osc_out` in place of the band-pass centre, so no analog stimulus is needed.

## Block diagram

```
  iref, trim[3:0] --> bias --+--> ib1, ibx1 --> stage1
                             +--> ib2, ibx2 --> stage2
                             +--> ibv --> vref --+--> vcm pin (buffered divider tap)
                                                 +--> vcmf (1 kHz filter) --> core
                                                 +--> vr (class-AB buffer)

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
             +--> bp --> comparator --> osc_out

  test_en --> modes: mode matrix, R1T across R1, amplitude loop,
                     start kick, comparator enable
```

DVCCTA1 is a lossy integrator: its X terminal drives R1 and its Z current charges C1 (bp), and its OTA charges C2 (lp). DVCCTA2 drives R2 from lp and returns its Z current into C1. The notch output is X1.

| Quantity | Value |
|---|---|
| Centre frequency | 2.00 MHz after trim |
| Q | 3 (set by R1) |
| C1, C2 | 40 pF and 49.1 pF, 22 and 27 units of cap_mim_m3_1 |
| R1, R2 | 6 kOhm and 3 kOhm, units of res_high_po |
| Supply | 1.62 to 1.98 V, -40 to 85 C |

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), run by `signoff run signoff/mimbiq.toml` on 2026-12-24 (the CI command). No layout is extracted yet and no model exists yet. The trim-dependent rows are taken at the best code of each corner (tt 8, ss_cold 10, ff_hot 3), the others at the mid code 8.

| Row | Limit | tt (schematic) | ss_cold (schematic) | ff_hot (schematic) |
|---|---|---|---|---|
| Q (function_tt) | 2.7 to 3.3 | 2.98 | 3.37 | 2.74 |
| Band-pass gain at centre | -1 to 1 dB | -0.38 | -0.85 | +0.11 |
| Centre error at the best code | at most 3 % | 0.26 | 0.56 | 1.02 |
| Centre error at the mid code | reported | -0.26 | -3.51 | +10.31 |
| Test-mode error | at most 4 % | 1.52 | 1.25 | 2.63 |
| Test-mode error, 8 mismatch samples | at most 4 % | 1.24 to 1.82 | | |
| Start-up to the first full-swing cycle | at most 15 us | 2.44 | 2.53 | 1.30 |
| Quadrature | 84 to 96 deg | 89.1 | 88.8 | 89.6 |
| Test-mode amplitude at bp | | 70 mV | 61 mV | 81 mV |
| Envelope ripple | at most 10 % | 5.2 | 2.8 | 2.3 |
| Output noise, 10 kHz to 20 MHz | at most 50 uV | **86.5** | **66.1** | **110.3** |
| THD at 200 mVpp | at most 1 % | 0.43 | 0.49 | 0.49 |
| Supply current, filter mode | at most 1.0 mA | 0.864 | | |
| X-loop phase margin | at least 45 deg | 55.0 | 50.1 | 55.9 |
| +bp/R2 path lag | | 2.49 ns | 2.19 ns | 2.66 ns |
| vr-loop phase margin | at least 45 deg | 53.5 | 64.9 | 46.6 |

Figures in bold miss their limit and stand in `signoff/pending`. The trim also misses at the two crossings of passives and temperature that the ranges allow: high MIM and resistor values at 85 C give 17.3 % (code 15, 1.653 MHz) and low values at -40 C give 14.6 % (code 0, 2.292 MHz).

Output noise shares at tt, from `.noise` at the best code:

| Source | Share |
|---|---|
| DDA of DVCCTA2 | 24.1 % |
| DVCCTA1 (DDA, follower, Z copy) | 19.6 % |
| References (vcm, vr, bias) | 15.5 % |
| OTA1 | 14.0 % |
| DVCCTA2 bias and OTA2 | 11.2 % |
| Z copy of DVCCTA2 | 9.9 % |
| Mode switches and R1T | 2.4 % |
| R2 | 2.0 % |
| R1 | 1.3 % |

X2 headroom at ss_cold, with 200 mVpp at bp at the best code (`thd` bench): X2 swings from 0.967 V to 1.331 V, the follower gate falls to 0.180 V at the low peak and the follower's bias source keeps 0.289 V below vdd at the high peak.

## Set-up

You need `signoff`, the project's sign-off command, with ngspice 45, the sky130A PDK under `PDK_ROOT`, Python 3 with its `venv` module, and make. The Makefile installs the Python packages into a virtual environment under `build/venv`, because the system Python of Debian and Ubuntu refuses pip installs. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every row is met, the run ends in SIGNOFF OPEN and `signoff/pending` lists what is missed or not built.

| Command | What it does |
|---|---|
| `make` | Creates the virtual environment and runs the filter at typical, printing its centre, Q, gain, phase at the peak, rejection at 100 kHz and smallest saturation margin. |
| `make test` | Creates the virtual environment, runs the measurement tests and `signoff run signoff/mimbiq.toml`. `.ci/run` calls it, after it installs make, python3 and python3-venv where they are missing. |
| `make corners` | Runs every bench at every corner without judging, into `build/corners`. |
| `make crossings` | Runs ac, osc, thd, xloop and vrloop at the four crossings outside the corner table, into `build/crossings`. |
| `make mismatch` | Runs ac and vrloop on the eight fixed mismatch seeds at typical, into `build/mismatch`. |
| `make osc-codes` | Runs the oscillator at codes 0, 8 and 15 at every corner, into `build/osc-codes`. |

@@CITIME@@

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference, sunk by the IP |
| vin | input | Filter input, high impedance, biased at vcm |
| bp, lp, notch | output | Band-pass, low-pass and notch voltages |
| ibp | output | Band-pass current, terminated in 2 kOhm at 0.71 VDD |
| vcm | output | Common-mode level (0.71 VDD) for the stage ahead, from its own buffer, for DC loads only |
| test_en | input | 1 selects the oscillator |
| trim3 to trim0 | input | Centre-frequency trim, binary, IB1 = (29 + 4 code) units |
| osc_out | output | Comparator output, full swing, test mode only |

## Operation

In filter mode the mode matrix connects vin to Y1 of DVCCTA1 and vcm to Y1 of DVCCTA2. The response is

    V_BP / V_in = (s / (C1 R1)) / (s^2 + s / (C1 R1) + gm1 / (C1 C2 R2))

so R1 sets Q and the OTA1 transconductance gm1 sets the centre. The trim steps the OTA bias current, and the centre follows its fourth root.

When `test_en` rises, Y1 of DVCCTA1 goes to vcm, Y1 of DVCCTA2 goes to bp and R1T is switched across R1. The net conductance on C1 turns negative and the oscillation grows from a small kick on the enable edge. An amplitude loop rectifies bp and drives a triode pfet across R1T, so the limiting acts on the loss path and leaves the frequency to gm1, C1, C2 and R2. bp leads lp by 90 degrees. The comparator squares bp for the tester, which should count 16 periods after letting the first 16 pass.

## Files

| Path | Contents |
|---|---|
| `cells/` | One subcircuit a block: `dvccta`, `stage1`, `stage2`, `bias`, `vref`, `modes`, `comparator`, and the top level `mimbiq` |
| `benches/` | ngspice decks and command benches, with their fixture |
| `mimbiq_meas/` | Measurement code (frequency, phase, THD, start-up, envelope) |
| `tests/` | Tests of the measurement code, with their cases |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design review and design notes |
