# GWAPS datasheet

GWAPS is a 90-degree active phase-shifter bit for 2.4 GHz receive paths on SKY130. Two
cascoded common-source amplifiers share the 50 ohm input. The lag amplifier drives a low-pass
pi network and the lead amplifier a high-pass T network, and only the selected one is biased.
The outputs join at a plain T-junction, where the off path's network and drain load terminate
the junction, so the output stays matched in both states. The lead amplifier is a base and
fifteen slices at one current density, each switched at its own cascode gate. After reset, an
on-chip SAR switches slices until the two states have equal gain, holds the code and raises
`ready`.

Every figure below names the run that made it and where it comes from:
- **Extracted.** The core (both amplifiers, their cascodes, replicas, slices and bias
  switches, the termination, the drain loads and every MIM of the networks) is simulated from
  its drawn layout (`make extracted`, Magic with capacitance only, fingers merged into
  multi-finger devices). The other blocks are transistor-level schematics, and the logic runs
  in d_cosim.
- **Schematic.** The block's transistor-level schematic, with estimated wire loads.
- **Model.** The small-signal model, fed by block simulations of the extracted core at the
  same corner.
- **Routed layout.** The SAR through the kit's stock OpenROAD flow.

A run named after a bench is `signoff sim signoff/gwaps.toml BENCH --corner CORNER --samples 0`
at the corner of its column. The calibration figures come from
`signoff sim signoff/gwaps.toml calibration`, which runs the three corners and the five
mismatch samples that CI runs.

![The drawn core](img/core_layout.png)

The drawn core is 54,969 um2 (`signoff run signoff/core.toml`). The coils stay outside it as
lumped parts with a Q of 10 (6.79 nH in the lag pi, 11.29 nH to ground in the lead T, and a
3.38 nH shunt coil at rf_in), and so do the decoupling and the output damper.

## Pins

| Pin | Direction | Level | Load or drive | Function |
|---|---|---|---|---|
| rf_in | input | 0 V DC, -15 dBm tone during calibration | 50 ohm source. On the die, a 73 ohm termination and the 3.38 nH coil to vss | RF input |
| rf_out | output | 0 V DC | needs a 50 ohm load, and must have it during calibration | RF output |
| vdd | supply | 1.62 to 1.98 V | 80 pF of MIM on the die, 7 to 17 mW | supply of the analog blocks and the logic |
| vss | ground | 0 V | at most about 45 pH to the board's ground | ground |
| clk | input | CMOS, 0 V and vdd | 2.1 fF (clkbuf_4 input) | 25 MHz calibration clock |
| rst_n | input | CMOS, active low | 1.7 fF (buf_2 input) | calibration starts at its release |
| sel_lead | input | CMOS | 1.7 fF (buf_2 input) | state once `ready` is high: 0 lag, 1 lead |
| ready | output | CMOS | buf_2, tested with 100 fF | calibration done, code held |

Every figure below holds under these default conditions unless its table says otherwise:
50 ohm at both RF ports, 2.4 GHz, the package of the next section, and the code that the
chip held after its own calibration with a -15 dBm tone at rf_in.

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
degrees between the states, so ground inductance pulls the phase difference. 45 pH moves it by
0.87 to 0.96 degrees over the three corners (extracted, `core_sp`, `ground_shift_deg`), and in a
scratch run at tt 1 nH moved it by 10 degrees. Every bench places the same package: 0.2 ohm and 1 nH in
the supply, 45 pH in the ground and 80 pF of MIM decoupling on the die.

## RF path with the held code

The calibration bench powers the whole chip (`gwaps`, with the pins above) from a ramp, lets
it calibrate itself with a -15 dBm tone, reads the phase step and the switching time from the
transient, and then takes S-parameters with the code that it held (extracted,
`signoff sim signoff/gwaps.toml calibration`).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Phase difference, lead minus lag, 2.4 GHz | 88.8 | 90.5 | 89.6 | 78 to 102 | deg |
| Phase step from the transient | 89.5 | 90.4 | 90.1 | 78 to 102 | deg |
| rms phase error from 90 deg, 2.3 to 2.5 GHz | 3.10 | 3.38 | 2.42 | | deg |
| S21 lag, lowest in band | -0.05 | 0.15 | 0.07 | at least -2 | dB |
| S21 lead, lowest in band | 0.04 | 0.33 | 0.14 | at least -2 | dB |
| S11, highest in band, both states | -20.2 | -17.3 | -24.0 | at most -7 | dB |
| S22, highest in band, both states | -12.1 | -11.9 | -12.2 | at most -7 | dB |
| Stability factor mu, least from 0.1 to 20 GHz | 1.025 | 1.022 | 1.020 | at least 1 | |
| Gain mismatch after calibration | 0.009 | 0.063 | 0.016 | at most 0.5 | dB |
| Gain mismatch at code 8, before calibration | 0.090 | 0.493 | 0.723 | | dB |
| Held code | 7 | 10 | 4 | | |
| Calibration time from the supply at 1.62 V | 2.314 | 2.304 | 2.322 | at most 3 | us |
| Switching time, sel_lead to the phase within 1 deg | 43.8 | 72.9 | 30.8 | | ns |
| Supply power, worse state | 10.76 | 7.11 | 16.63 | at most 14 at tt | mW |

Over five fixed-seed mismatch samples at tt, the logic held codes 5, 6, 7, 9 and 6, and the
gain mismatch after calibration was 0.064, 0.068, 0.170, 0.103 and 0.133 dB. The phase step
stayed between 88.8 and 89.9 degrees, and mu above 1.022.

The rms phase error is the deviation of the phase difference from 90 degrees over 21 points
across the band, which is the figure to compare between parts of an array. The switching time
runs from the edge of sel_lead at the pin to the end of the last tone period whose phase is
more than 1 degree from its final value. It is set by the bias switches charging the input
devices' gates, so it is longest at slow_cold.

The stability factor is lowest in the lead state between 10 and 13 GHz, where both ports
reflect about 0.9 of the wave. An output damper (92 ohm and 0.12 pF from rf_out to ground,
outside the drawn core) holds it at 1.02 or more there for about 0.15 dB of gain in the band. These
frequencies are beyond what the coils' lumped models describe (a fixed series resistance and no
self-resonance), so the margin there should be checked again with the drawn coils.

![S-parameters with the held code](img/sparameters.png)

![S21 from 1 to 4 GHz](img/s21_wide.png)

![Stability factor](img/stability.png)

The plots are written by `doc/plots.py sparameters`, `s21` and `stability` from that run.
`make touchstone` writes the S-parameters of both states from 0.1 to 20 GHz at each corner as
Touchstone files (`build/touchstone/gwaps_CORNER_STATE.s2p`, written by `benches/touchstone.py`).

The drawn core alone, between 50 ohm ports with bench currents into its replicas, gives a
phase difference of 88.0, 90.4 and 88.1 degrees at tt, slow_cold and fast_hot
(`signoff run signoff/core.toml`).

## Calibration

![Calibration at tt](img/calibration.png)

The supply ramps to 1.8 V in 100 ns, and rst_n is released when it crosses 1.62 V. The SAR
waits 18 cycles for the bias to settle, with az already closed so that the comparator's first
auto-zero starts from its own operating point, then makes four decisions of ten cycles each. In each
decision the comparator stores the lag state's detector level while az is high, the lead state
follows with the trial code, and the latch decides whether the lead is louder. `ready` rises
with the code held and the half slice on, after which sel_lead selects the state. The plot is
written by `doc/plots.py waveform` from the tt run above. The auto-zero switch opens at least
40.0 ns before every change of state at the three corners, against the 39 ns that the
auto-zero needs.

## Trim DAC

Code k switches on lead slices 0 to k-1 at the lead replica's current density, so each step
adds a fixed share of the width already on. A half slice is off during the search and on once
`ready` is high. Figures are lead-state S21 at 2.4 GHz with the half slice on (extracted,
`trim`).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Code 15 minus code 8 | 1.567 | 1.588 | 1.525 | at least 1.5 | dB |
| Code 8 minus code 0 | 1.730 | 1.730 | 1.707 | at least 1.5 | dB |
| Largest step between codes | 0.233 | 0.238 | 0.225 | at most 0.25 | dB |
| Supply power at code 15 | 12.42 | 7.75 | 19.90 | at most 14 at tt | mW |

Over ten fixed-seed mismatch samples at tt (`signoff sim signoff/gwaps.toml trim --corner tt`)
the largest step is 0.230 to 0.242 dB, code 15 minus code 8 is 1.550 to 1.586 dB and code 8
minus code 0 is 1.704 to 1.738 dB. At the crossing ff, 1.62 V, 85 C with R and C low, code 15
minus code 8 is 1.488 dB, just under its limit (`make crossed`). `doc/attempts/trim_corners.md`
records the three attempts that led here.

## Supporting blocks

The reference, trim DAC, detector and comparator are transistor-level schematics. Where their
bench also places the core, the core is its extraction.

| Figure | tt | slow_cold | fast_hot | Limit | Unit | Source, run |
|---|---|---|---|---|---|---|
| Bias current to the lag replica | 249.9 | 177.2 | 356.3 | | uA | extracted, `bias` |
| Supply rejection of that current, DC | 35.0 | 31.7 | 36.5 | at least 26 | dB | extracted, `bias` |
| Supply rejection, 10 MHz | 25.9 | 23.0 | 27.5 | at least 20 | dB | extracted, `bias` |
| Reference start-up after 1.62 V | 85 | 252 | 238 | at most 500 | ns | extracted, `startup` |
| Comparator preamp phase margin | 102.2 | 100.6 | 103.6 | at least 60 | deg | schematic, `stability` |
| Detector slope near -15 dBm | 5.00 | 6.32 | 4.35 | at least 3 | mV/dB | extracted, `detector` |
| Cascode bias error at the latch after a 0 to 15 code step | 0.000 | 0.014 | 0.001 | at most 2 | mV | extracted, `slice_step` |
| On amplifier gm at 250 uA of replica current, lag and lead | 51.2, 50.6 | | | at least 50 | mS | extracted, `core_op` |

Over five fixed-seed mismatch samples at tt (`signoff sim signoff/gwaps.toml comparator
--corner tt`, schematic), the comparator trips at +0.004, -0.204, +0.131, -0.316 and
+0.057 mV after auto-zero. The supply rejection misses at the crossing ff, 1.62 V, 85 C with R
and C low (23.6 dB and 17.4 dB, `make crossed`), where the reference's output cascode leaves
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
Its parameters come from block simulations of the extracted core at the same corner, with the
lead amplifier's on-width taken from the slice finger counts of the extraction, the supply
with its decoupling and package lead as a node of its own, and the output damper's admittance
from a block run of its own. The model's block runs use codes
0, 8 and 15, and it is compared with the transistors at all 16 codes (model against
extracted, `model`).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Largest phase difference from the transistors, 16 codes | 0.188 | 0.245 | 0.096 | at most 3 | deg |
| The same over the 13 codes the block runs did not use | 0.188 | 0.245 | 0.096 | at most 3 | deg |
| Largest lead-minus-lag gain difference, those 13 codes | 0.021 | 0.035 | 0.029 | at most 0.08 | dB |
| Differential phase at code 8 | 88.95 | 90.87 | 89.46 | 78 to 102 | deg |

![Trim law](img/trim.png)

The plot is written by `doc/plots.py trim` from the three `model` runs above. The lead-minus-lag
gain crosses zero near code 7 at tt, code 9 at slow_cold and code 4 at fast_hot, inside the
trim range at every corner.

## Calibration logic

The SAR passes its self-checking testbench in Icarus with no failure (RTL, `logic`). The
testbench checks every output at every cycle against a reference model of the search over all
16 target codes, and its reset test checks each output for an unknown value. Through the kit's
stock OpenROAD flow it routes with no violation, with 22.02 ns of setup slack and 0.095 ns of
hold slack, the worse of the ss -40 C 1.60 V and ff 100 C 1.95 V libraries with a 5% derate
(routed layout, `flow`).

## Application notes

**The calibration tone.** The SAR compares the output level of the two states, so rf_in must
carry a continuous 2.4 GHz tone of about -15 dBm from the release of rst_n until `ready`
rises. In an array this is usually the calibration source that is coupled into every element's
receive path, or an injected test tone of the receiver. The detector's slope was measured
around -15 dBm (3 mV/dB or more), and a much weaker tone leaves the comparator's offset as a
larger share of the decision.

**The output load.** The detector senses rf_out, so the stage after GWAPS must present its
50 ohm load during calibration. An open or reflective output changes the two states' levels
differently and the held code with them.

**Reset and recalibration.** Calibration starts when rst_n is released and ends with `ready`
about 2.3 us later (58 clock cycles at 25 MHz, of which the first 18 synchronise the reset and
let the bias settle). rst_n clears the logic at once, without the clock. To recalibrate, for
example after a large change of temperature or supply, pull rst_n low with the tone present
and release it. The held code is lost during reset.

**Stopping the clock.** Once `ready` is high the code is held in flip-flops and the state
follows sel_lead through logic that needs no clock, so clk may be stopped for the rest of the
operation, which removes the logic's switching current from the shared supply.

**The shared supply.** The analog blocks and the logic share vdd. Clock edges during
calibration put current steps on the supply that the bias reference must reject (at least
26 dB at DC and 20 dB at 10 MHz). Stopping the clock after `ready` removes them in normal
operation. Give vdd the same low-inductance ground return as the RF ports.
