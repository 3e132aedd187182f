# GWAPS datasheet

GWAPS is a 90-degree active phase-shifter bit for 2.4 GHz receive paths on SKY130. Two
cascoded common-source amplifiers share the 50 ohm input. The lag amplifier drives a low-pass
pi network and the lead amplifier a high-pass T network, and only the selected one is biased.
The outputs join at a plain T-junction, where the off path's network and drain load terminate
the junction, so the output stays matched in both states. After reset, an on-chip SAR trims the
lead amplifier's current until the two states have equal gain, holds the code and raises
`ready`.

Every figure below is tagged with where it comes from. "Schematic" is a transistor-level
ngspice run of the hand-written netlists with estimated wire loads, and "model" is the
small-signal model fed by block simulations of the same corner. Nothing is extracted from
layout yet, because the core is not drawn. A run named `CORNER` below is
`signoff sim signoff/gwaps.toml BENCH --corner CORNER --samples 0`.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Frequency | 2.3 | 2.4 | 2.5 | GHz |
| Calibration clock | | 25 | | MHz |
| Calibration tone at rf_in | | -15 | | dBm |

The corners are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## RF path with the held code

From the calibration bench, which powers the chip from a ramp, lets the logic calibrate itself
and then takes S-parameters with the code that it held (schematic).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Phase difference, lead minus lag, 2.4 GHz | 89.1 | 83.7 | 98.3 | 78 to 102 | deg |
| Phase step from the transient | 89.4 | 83.8 | 98.5 | 78 to 102 | deg |
| S21 lag, lowest in band | 0.67 | 1.11 | -0.98 | at least -2 | dB |
| S21 lead, lowest in band | 0.63 | 1.35 | -0.90 | at least -2 | dB |
| S11, highest in band, both states | -10.2 | -9.6 | -10.6 | at most -7 | dB |
| S22, highest in band, both states | -30.2 | -29.4 | -25.5 | at most -7 | dB |
| Gain mismatch after calibration | 0.05 | 0.29 | 0.004 | at most 0.5 | dB |
| Gain mismatch at code 8, before calibration | 0.17 | 0.64 | 0.08 | reported | dB |
| Held code | 8 | 11 | 7 | | |
| Calibration time from the supply at 1.62 V | 2.313 | 2.304 | 2.321 | at most 3 | us |
| Supply power, worse state | 10.25 | 7.33 | 15.76 | at most 14 at tt | mW |

Over five fixed-seed mismatch samples at tt (`signoff sim signoff/gwaps.toml calibration
--corner tt --samples 5`), the logic held codes 7 to 10, the gain mismatch was 0.037 to
0.268 dB after calibration and 0.156 to 0.663 dB at code 8 before it, and the phase difference
stayed between 89.0 and 89.2 degrees.

![S-parameters with the held code](img/sparameters.png)

The plot is written by `doc/plots.py sparameters` from the tt calibration run.

## Trim DAC

The lead amplifier's replica current is set by a base current and 15 thermometer cells, each
sized for the same step in dB at tt, plus a half-step cell that is switched on with `ready`.
Figures are lead-state S21 at 2.4 GHz with the half-step cell on (schematic, `trim`).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Code 15 minus code 8 | 1.62 | 1.98 | -0.06 | at least 1.5 | dB |
| Code 8 minus code 0 | 1.86 | 2.01 | 1.31 | at least 1.5 | dB |
| Largest step between codes | 0.232 | 0.322 | 0.342 | at most 0.25 | dB |

The trim law misses at both extreme corners. The gain per unit of log current falls as the
replica current rises, and the reference moves that current by -29% and +43% over the corners,
so at fast_hot the top codes sit past the gain peak. The plot shows the model's trim law at the
three corners, written by `doc/plots.py trim` from the `model` runs. These rows stay on the
pending list, and `doc/attempts/trim_corners.md` records the first attempt.

![Trim law](img/trim.png)

## Supporting blocks

| Figure | tt | slow_cold | fast_hot | Limit | Unit | Bench |
|---|---|---|---|---|---|---|
| Bias current to the lag replica | 250.0 | 177.3 | 356.4 | | uA | `bias` |
| Supply rejection of that current, DC | 35.3 | 32.0 | 36.6 | at least 26 | dB | `bias` |
| Supply rejection, 10 MHz | 26.1 | 23.2 | 27.7 | at least 20 | dB | `bias` |
| Reference start-up after 1.62 V | 67 | 253 | 238 | at most 500 | ns | `startup` |
| Comparator preamp phase margin | 103.6 | 101.1 | 104.8 | at least 60 | deg | `stability` |
| Detector slope near -15 dBm | 3.64 | 3.93 | 3.44 | at least 3 | mV/dB | `detector` |
| On amplifier gm at 250 uA of replica current | 53.9 | | | at least 50 | mS | `core_op` |

Over five fixed-seed mismatch samples at tt (`signoff sim signoff/gwaps.toml comparator
--corner tt --samples 5`), the comparator trips at -0.101, -0.013, +0.074, +0.045 and
-0.040 mV after auto-zero.

## Stretch figures

| Figure | tt | Limit | Unit | Source |
|---|---|---|---|---|
| Noise figure, worse state, code 8 | 7.95 | at most 6 | dB | schematic, `.noise` estimate, `noise` |
| Input 1 dB compression, worse state, code 8 | -6.5 | at least -10 | dBm | schematic, `compression` |

The noise figure misses its stretch limit. At tt the input device contributes 3.2 to F - 1,
the input termination 0.94 and each drain load about 0.38 (`noise`, tt), and only more gm, and
so more power, would bring it down.

## Model

The model predicts the differential phase, both gains and the noise figure against trim code.
Its parameters come from block simulations at the same corner (`model`).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Largest phase difference from the transistors, codes 0, 8, 15 | 0.025 | 0.040 | 0.068 | at most 3 | deg |
| Differential phase at code 8 | 88.97 | 82.77 | 98.26 | | deg |
| Noise figure, lead state, code 8 | 7.96 | 6.90 | 9.40 | | dB |

## Calibration logic

The SAR passes its self-checking bench in Icarus with no failure (`logic`). Through the kit's
stock OpenROAD flow it routes with no violation, with 22.16 ns of setup slack and 0.08 ns of
hold slack, the worse of the ss -40 C 1.60 V and ff 100 C 1.95 V libraries with a 5% derate
(`flow`).
