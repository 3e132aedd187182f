# GWAPS datasheet

GWAPS is a 90-degree active phase-shifter bit for 2.4 GHz receive paths on SKY130. Two
cascoded common-source amplifiers share the 50 ohm input. The lag amplifier drives a low-pass
pi network and the lead amplifier a high-pass T network, and only the selected one is biased.
The outputs join at a plain T-junction, where the off path's network and drain load terminate
the junction, so the output stays matched in both states. The lead amplifier is a base and
fifteen slices at one current density, each switched at its own cascode gate. After reset, an
on-chip SAR switches slices until the two states have equal gain, holds the code and raises
`ready`.

Every figure below is tagged with where it comes from. "Extracted" means the core (both
amplifiers, their cascodes, replicas, slices and bias switches, the termination, the drain
loads and every MIM of the networks) is simulated from its drawn layout (`make extracted`,
Magic with capacitance only, fingers merged into multi-finger devices), with the other blocks
as transistor-level schematics. "Model" is the small-signal model fed by block simulations of
the same corner. A run named `CORNER` below is
`signoff sim signoff/gwaps.toml BENCH --corner CORNER --samples 0`.

![The drawn core](img/core_layout.png)

The drawn core is 56,346 um2 (`signoff run signoff/core.toml`). The coils stay outside it as
lumped parts with a Q of 10: 6.79 nH in the lag pi, 11.29 nH to ground in the lead T, and a
3.38 nH shunt coil at rf_in.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Frequency | 2.3 | 2.4 | 2.5 | GHz |
| Calibration clock | | 25 | | MHz |
| Calibration tone at rf_in | | -15 | | dBm |

The corners are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Five crossings of these
ranges are kept in `doc/crossed_corners.md`.

The part needs a low-inductance ground, about 45 pH, for example an exposed pad with many
downbonds. The output current returns through the ground with a phase that differs by 90
degrees between the states, so ground inductance pulls the phase difference: 45 pH moves it by
0.83 to 0.92 degrees over the three corners (`core_sp`, `ground_shift_deg`), and in a scratch
run at tt 1 nH moved it by 10 degrees. Every bench places the same package: 0.2 ohm and 1 nH in
the supply, 45 pH in the ground and 80 pF of MIM decoupling on the die.

## RF path with the held code

From the calibration bench, which powers the chip from a ramp, lets the logic calibrate itself
and then takes S-parameters with the code that it held (extracted). These figures come from the
CI run of `signoff run signoff/gwaps.toml`.

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Phase difference, lead minus lag, 2.4 GHz | 88.8 | 90.5 | 89.6 | 78 to 102 | deg |
| Phase step from the transient | 89.1 | 90.0 | 89.9 | 78 to 102 | deg |
| S21 lag, lowest in band | 0.12 | 0.36 | 0.19 | at least -2 | dB |
| S21 lead, lowest in band | 0.40 | 0.51 | 0.03 | at least -2 | dB |
| S11, highest in band, both states | -20.3 | -17.4 | -24.0 | at most -7 | dB |
| S22, highest in band, both states | -13.4 | -13.3 | -13.5 | at most -7 | dB |
| Gain mismatch after calibration | 0.206 | 0.063 | 0.225 | at most 0.5 | dB |
| Gain mismatch at code 8, before calibration | 0.092 | 0.494 | 0.727 | reported | dB |
| Held code | 8 | 10 | 3 | | |
| Calibration time from the supply at 1.62 V | 2.314 | 2.304 | 2.322 | at most 3 | us |
| Supply power, worse state | 10.75 | 7.10 | 16.63 | at most 14 at tt | mW |

Over five fixed-seed mismatch samples at tt, the logic held codes 5 to 9 and the gain mismatch
after calibration was 0.581, 0.293, 0.051, 0.101 and 0.357 dB. The first sample misses the
0.5 dB limit. It stands in `signoff/pending`, and `doc/attempts/gain_mismatch.md` records the
attempt.

![S-parameters with the held code](img/sparameters.png)

The plot is written by `doc/plots.py sparameters` from the tt calibration run of that CI run.

The drawn core alone, between 50 ohm ports with bench currents into its replicas, gives a
phase difference of 88.0, 90.4 and 88.1 degrees at tt, slow_cold and fast_hot
(`signoff run signoff/core.toml`).

## Trim DAC

Code k switches on lead slices 0 to k-1 at the lead replica's current density, so each step
adds a fixed share of the width already on. A half slice is off during the search and on once
`ready` is high. Figures are lead-state S21 at 2.4 GHz with the half slice on (extracted,
`trim`).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Code 15 minus code 8 | 1.569 | 1.590 | 1.527 | at least 1.5 | dB |
| Code 8 minus code 0 | 1.732 | 1.732 | 1.710 | at least 1.5 | dB |
| Largest step between codes | 0.234 | 0.238 | 0.226 | at most 0.25 | dB |
| Supply power at code 15 | 12.42 | 7.75 | 19.90 | at most 14 at tt | mW |

Over ten fixed-seed mismatch samples at tt (`signoff sim signoff/gwaps.toml trim --corner tt`)
the largest step is 0.231 to 0.242 dB, code 15 minus code 8 is 1.552 to 1.589 dB and code 8
minus code 0 is 1.706 to 1.740 dB. At the crossing ff, 1.62 V, 85 C with R and C low, code 15
minus code 8 is 1.491 dB, just under its limit (`make crossed`). `doc/attempts/trim_corners.md`
records the three attempts that led here.

## Supporting blocks

| Figure | tt | slow_cold | fast_hot | Limit | Unit | Bench |
|---|---|---|---|---|---|---|
| Bias current to the lag replica | 249.9 | 177.2 | 356.3 | | uA | `bias` |
| Supply rejection of that current, DC | 35.0 | 31.7 | 36.5 | at least 26 | dB | `bias` |
| Supply rejection, 10 MHz | 25.9 | 23.0 | 27.5 | at least 20 | dB | `bias` |
| Reference start-up after 1.62 V | 85 | 252 | 238 | at most 500 | ns | `startup` |
| Comparator preamp phase margin | 102.2 | 100.6 | 103.6 | at least 60 | deg | `stability` |
| Detector slope near -15 dBm | 5.17 | 6.57 | 4.47 | at least 3 | mV/dB | `detector` |
| Cascode bias error at the latch after a 0 to 15 code step | 0.000 | 0.014 | 0.001 | at most 2 | mV | `slice_step` |
| On amplifier gm at 250 uA of replica current, lag and lead | 51.2, 50.6 | | | at least 50 | mS | `core_op` |

The schematics of the supporting blocks are simulated as they are; only the core is drawn.
Over five fixed-seed mismatch samples at tt (`signoff sim signoff/gwaps.toml comparator
--corner tt`), the comparator trips at -0.114, -0.162, -0.038, +0.045 and +0.038 mV after
auto-zero. The supply rejection misses at the crossing ff, 1.62 V, 85 C with R and C
low (23.6 dB and 17.4 dB, `make crossed`), where the reference's output cascode leaves
saturation.

## Stretch figures

| Figure | tt | Limit | Unit | Source |
|---|---|---|---|---|
| Noise figure, worse state, code 8 | 7.62 | at most 6 | dB | extracted, `.noise` estimate, `noise` |
| Input 1 dB compression, worse state, code 8 | -4.4 | at least -10 | dBm | extracted, `compression` |

The noise figure misses its stretch limit. The input termination and both drain loads add
noise that only more gm, and so more power, would bring down. The three coils contribute 0.20
to F - 1 (`noise`, tt).

## Model

The model predicts the differential phase, both gains and the noise figure against trim code.
Its parameters come from block simulations of the extracted core at the same corner
(`model`), with the lead amplifier's on-width taken from the slice finger counts.

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Largest phase difference from the transistors | 0.282 | 0.198 | 0.406 | at most 3 | deg |
| Differential phase at code 8 | 88.52 | 90.49 | 88.98 | | deg |

![Trim law](img/trim.png)

The plot is written by `doc/plots.py trim` from the three `model` runs above. The lead-minus-lag
gain crosses zero near code 7 at tt, code 9 at slow_cold and code 4 at fast_hot, inside the
trim range at every corner.

## Calibration logic

The SAR passes its self-checking bench in Icarus with no failure (`logic`). Through the kit's
stock OpenROAD flow it routes with no violation, with 22.16 ns of setup slack and 0.08 ns of
hold slack, the worse of the ss -40 C 1.60 V and ff 100 C 1.95 V libraries with a 5% derate
(`flow`).
