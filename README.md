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

Every figure below is from the schematic (transistors with junction areas and estimated wire loads). The per-corner figures come from `make corners` and `make osc-codes` on 2026-12-25, and `signoff run signoff/mimbiq.toml` (the CI command) judged the same runs that day with the same values. No layout is extracted yet and no model exists yet. The trim-dependent rows are taken at the best code of each corner (tt 7, ss_cold 11, ff_hot 2), the others at the mid code 8.

| Row | Limit | tt (schematic) | ss_cold (schematic) | ff_hot (schematic) |
|---|---|---|---|---|
| Q (function_tt) | 2.7 to 3.3, at tt alone | 3.10 | 3.39 | 2.88 |
| Band-pass gain at centre | -1 to 1 dB | -0.15 | -0.62 | +0.30 |
| Phase of bp at its peak | -2 to 2 deg | -0.52 | -0.07 | -1.05 |
| bp at 100 kHz | at most -33.6 dB | -34.87 | -35.40 | -34.82 |
| Smallest quiescent saturation margin | at least 50 mV | 63.8 | 54.5 | 50.25 |
| Centre error at the best code | at most 3 % | 0.35 | 0.33 | 0.76 |
| Centre error at the mid code | reported | +2.08 | -4.48 | +15.06 |
| Largest trim step | at most 4 % | 3.91 | 3.89 | 3.90 |
| Spare codes below, above the best code | at least 1 each | 7, 8 | 11, 4 | 2, 13 |
| Test-mode error | at most 4 % | 0.91 | 0.83 | 1.26 |
| Test-mode error, 8 mismatch samples | at most 4 % | 0.75 to 1.47 | | |
| Start-up to the first full-swing cycle | at most 15 us | 1.05 | 1.58 | 0.14 |
| Quadrature | 84 to 96 deg | 89.4 | 88.9 | 90.0 |
| Test-mode amplitude at bp | | 72 mV | 68 mV | 81 mV |
| Envelope ripple | at most 10 % | 0.04 | 0.06 | 0.05 |
| Envelope from its final value at the count | at most 1 % | 0.06 | 0.05 | 0.07 |
| Output noise, 10 kHz to 20 MHz | at most 50 uV | **69.2** | **54.1** | **86.4** |
| THD at 200 mVpp | at most 1 % | 0.26 | 0.48 | 0.34 |
| Supply current, filter mode, settled | at most 1.0 mA (0.97 mA design target) | 0.951 | | |
| X-loop phase margin | at least 45 deg | 50.4 | 53.8 | 47.6 |
| vr-loop phase margin | at least 45 deg | 63.5 | 50.2 | 68.0 |
| vr buffer capability over the DC return | at least 2 | 583 | 4163 | 396 |

Figures in bold miss their limit and stand in `signoff/pending`, with three recorded noise attempts in `doc/design_notes.rst`. Q is held to 2.7 to 3.3 at tt alone. It runs from 2.88 to 3.39 over the corners and from 2.64 to 3.57 at the crossings outside the corner table.

At those crossings (`make crossings`) the trim misses with high MIM and resistor values at 85 C, 15.7 % at code 15 (1.685 MHz), and with low values at -40 C, 14.3 % at code 0 (2.285 MHz). bp at 100 kHz reads -32.66 dB with high passives at 85 C, where the mid-code centre is 1.559 MHz. Every other crossing row holds. The design notes list each crossing's figures.

Output noise terms at tt, from `.noise` at the best code (`make corners`), relative to R1's own noise power:

| Source | Term |
|---|---|
| DDA of DVCCTA2 | 14.58 |
| OTA1 | 9.63 |
| Z copy of DVCCTA2, with its sink resistor | 8.75 |
| Z copy of DVCCTA1, with its sink resistor | 6.28 |
| DDA of DVCCTA1 | 6.17 |
| R2 | 2.02 |
| R1 | 1.00 |
| DVCCTA bias, modes, references and the rest | 2.05 |
| Total | 50.49 |

X2 headroom at ss_cold, with 200 mVpp at bp at the best code (`thd` bench): X2 swings from 0.965 V to 1.316 V, the follower gate falls to 0.177 V at the low peak, and DVCCTA2's output cascode leaves saturation there by 138 mV. THD is 0.48 %.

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

The whole `.ci/run` took 9 minutes 45 seconds on 8 cores, on a clean clone with an empty HOME on 2026-12-25, and ended in SIGNOFF OPEN with only the rows of `signoff/pending` open.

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

When `test_en` rises, Y1 of DVCCTA1 goes to vcm, Y1 of DVCCTA2 goes to bp and R1T is switched across R1. The net conductance on C1 turns negative and the oscillation grows from a small kick on the enable edge. An amplitude loop rectifies bp and drives a triode pfet across R1T, so the limiting acts on the loss path and leaves the frequency to gm1, C1, C2 and R2. A small pfet on bp shares its control and pulls the oscillator out of a clip that the R1T path cannot clear. bp leads lp by 90 degrees. The comparator squares bp for the tester, which should count 16 periods after letting the first 16 pass.

## Files

| Path | Contents |
|---|---|
| `cells/` | One subcircuit a block: `dvccta`, `stage1`, `stage2`, `bias`, `vref`, `modes`, `comparator`, and the top level `mimbiq` |
| `benches/` | ngspice decks and command benches, with their fixture |
| `mimbiq_meas/` | Measurement code (frequency, phase, THD, start-up, envelope) |
| `tests/` | Tests of the measurement code, with their cases |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design review and design notes |
