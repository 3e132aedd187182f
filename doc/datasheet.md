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
  switches, the termination, the drain loads and every MIM of the networks), the trim DAC, the
  detector and the comparator are simulated from their drawn layouts (`make extracted`, Magic
  with capacitance only, each group of parallel fingers simulated as one finger with m set to
  the finger count). The logic runs in d_cosim.
- **Schematic.** The bias reference is drawn too, but the whole circuit still simulates its
  transistor-level schematic with estimated wire loads, because with its extraction the supply
  rejection at 10 MHz misses (see Supporting blocks). signoff therefore prints "on the
  schematic" for every row of the whole circuit.
- **Model.** The small-signal model, fed by block simulations of the extracted core at the
  same corner.
- **Routed layout.** The SAR through the kit's stock OpenROAD flow.

Unless a table says otherwise, a figure comes from the CI run (`.ci/run`, which runs `signoff
run` on every configuration in `signoff/`) on commit 843ae4a, at the column's corner, and a
bench name refers to that run's bench of `signoff/gwaps.toml`. The calibration bench runs the
three corners and five fixed-seed mismatch samples at tt.

![The drawn core](img/core_layout.png)

Each drawn block is judged on its own by a configuration of kind analog, with DRC, LVS and one
row on the block alone, between the loads that the chip gives it (`signoff run
signoff/BLOCK.toml`, same CI run).

| Block | Area | Own row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|---|
| core | 54,969 um2 | phase difference between 50 ohm ports, code 8 | 88.0 | 90.2 | 88.1 | 78 to 102 deg |
| core | | least in-band S21, merged netlist against Magic's fingers, code 8 | 1.5e-5 | 1e-5 | 1e-5 | at most 0.01 dB |
| trim DAC | 972 um2 | cascode-gate settling after a code step | 8.7 | 8.3 | 7.6 | at most 40 ns |
| detector | 8,880 um2 | slope near -15 dBm | 4.95 | 6.10 | 4.48 | at least 3 mV/dB |
| comparator | 18,221 um2 | trip point after auto-zero, five samples at tt | -0.44 to +0.14 | | | -0.7 to 0.7 mV |
| bias reference | 55,153 um2 | supply rejection of ib_lead at DC | 30.8 | 27.5 | 33.3 | at least 26 dB |

The coils stay outside the drawn blocks as lumped parts with a Q of 10 (6.79 nH in the lag pi,
11.29 nH to ground in the lead T, and a 3.38 nH shunt coil at rf_in), and so do the 80 pF of
decoupling and the output damper.

## Pins

| Pin | Direction | Level | Load or drive | Function |
|---|---|---|---|---|
| rf_in | input | 0 V DC, -15 dBm tone during calibration | 50 ohm source. On the die, a 73 ohm termination and the 3.38 nH coil to vss | RF input |
| rf_out | output | 0 V DC | needs a 50 ohm load, and must have it during calibration | RF output |
| vdd | supply | 1.62 to 1.98 V | 80 pF of MIM on the die, 7 to 17 mW | supply of the analog blocks and the logic |
| vss | ground | 0 V | at most about 45 pH to the board's ground | ground |
| clk | input | CMOS, 0 V and vdd | 2.1 fF (clkbuf_4 input) | 25 MHz calibration clock |
| rst_n | input | CMOS, active low | 1.7 fF (buf_2 input) | calibration starts at its release. The part has no power-on reset. Hold rst_n low until vdd has reached 1.62 V, then release it. `ready` follows about 2.3 us later, within the specification's 3 us. |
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
0.94 to 1.02 degrees over the three corners (extracted, `core_sp`, `ground_shift_deg`), and in a
scratch run at tt 1 nH moved it by 10 degrees. Every bench places the same package: 0.2 ohm and 1 nH in
the supply, 45 pH in the ground and 80 pF of MIM decoupling on the die.

## RF path with the held code

The calibration bench powers the whole chip (`gwaps`, with the pins above) from a ramp, lets
it calibrate itself with a -15 dBm tone, reads the phase step and the switching time from the
transient, and then takes S-parameters with the code that it held (extracted, `calibration`).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Phase difference, lead minus lag, 2.4 GHz | 88.7 | 90.5 | 89.5 | 78 to 102 | deg |
| Phase step from the transient | 89.3 | 90.2 | 90.0 | 78 to 102 | deg |
| rms phase error from 90 deg, 2.3 to 2.5 GHz | 3.15 | 3.39 | 2.45 | | deg |
| S21 lag, lowest in band | -0.38 | -0.34 | -0.18 | at least -2 | dB |
| S21 lead, lowest in band | -0.28 | -0.30 | -0.12 | at least -2 | dB |
| S11, highest in band, both states | -20.1 | -17.2 | -23.9 | at most -7 | dB |
| S22, highest in band, both states | -10.0 | -9.8 | -10.2 | at most -7 | dB |
| Stability factor mu, least from 0.1 to 20 GHz, see below | 1.023 | 1.028 | 1.006 | at least 1 | |
| Gain mismatch after calibration | 0.044 | 0.127 | 0.075 | at most 0.5 | dB |
| Better neighbouring code, closer to balance by | -0.124 | 0.034 | -0.053 | at most 0.23 | dB |
| Gain mismatch at code 8, before calibration | 0.055 | 0.468 | 0.658 | | dB |
| Held code | 7 | 9 | 4 | | |
| Calibration time from the supply at 1.62 V | 2.314 | 2.304 | 2.322 | at most 3 | us |
| Switching time, sel_lead to the phase within 1 deg | 43.8 | 73.3 | 30.8 | | ns |
| Supply power, worse state | 10.79 | 7.03 | 16.64 | at most 14 at tt | mW |

Over five fixed-seed mismatch samples at tt, the logic held codes 4, 6, 8, 12 and 6, and the
gain mismatch after calibration was 0.044, 0.145, 0.124, 0.133 and 0.122 dB. In those samples
a neighbouring code was closer to balance by at most 0.076 dB, and the phase step stayed
between 87.8 and 90.1 degrees.

The rms phase error is the deviation of the phase difference from 90 degrees over 21 points
across the band, which is the figure to compare between parts of an array. The switching time
runs from the edge of sel_lead at the pin to the end of the last tone period whose phase is
more than 1 degree from its final value. It is set by the bias switches charging the input
devices' gates, so it is longest at slow_cold. The neighbouring-code row takes the S-parameters
at the held code's two neighbours in the same mismatch draw, and is negative when the held code
is the closest to balance of the three.

The stability factor is taken in both states at the held code, and at codes 0, 8 and 15 and the
held code with the inductance of the cascode-gate path that the extraction leaves out (about
20 pH from the bypass capacitor to the vcas pin and 80 pH on to the amplifiers' cascode gates,
estimated from the drawn riser and bar). It is lowest in the lead state near 13 GHz at the top
code, where both ports reflect about 0.9 of the wave and each slice adds reverse transmission.
An output damper of 55 ohm and 0.29 pF from rf_out to ground, outside the drawn core, keeps it
above 1 there, with little margin (1.006 at fast_hot near 13.2 GHz), and costs about 0.3 dB of
gain in the band. These frequencies are beyond
what the coils' lumped models describe (a fixed series resistance and no self-resonance), so
the margin there should be checked again with the drawn coils.

![S-parameters with the held code](img/sparameters.png)

![S21 from 1 to 4 GHz](img/s21_wide.png)

![Stability factor](img/stability.png)

The plots are written by `doc/plots.py sparameters`, `s21` and `stability` from that run.
`make touchstone` writes the S-parameters of both states from 0.1 to 20 GHz at each corner as
Touchstone files (`build/touchstone/gwaps_CORNER_STATE.s2p`, written by `benches/touchstone.py`).

## Integration

The figures below are the ones that an RF designer placing the bit in a receive chain needs
beyond the specification's rows, with the held code (extracted, `calibration`).

| Figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Phase difference at 2.3 GHz | 83.9 | 84.9 | 85.5 | deg |
| Phase difference at 2.5 GHz | 93.4 | 96.0 | 93.3 | deg |
| Lead minus lag gain at 2.3 GHz | -0.28 | -0.38 | -0.34 | dB |
| Lead minus lag gain at 2.4 GHz | -0.04 | -0.13 | -0.08 | dB |
| Lead minus lag gain at 2.5 GHz | 0.25 | 0.21 | 0.23 | dB |
| Group delay at 2.4 GHz, lag state | 252 | 274 | 231 | ps |
| Group delay at 2.4 GHz, lead state | 120 | 120 | 121 | ps |
| Reverse transmission S12, highest in band, both states | -37.7 | -38.0 | -37.5 | dB |

The lag path has about 130 ps more group delay than the lead path, which is why the phase
difference runs from about 84 degrees at 2.3 GHz to 93 to 96 degrees at 2.5 GHz. The trim
moves the gain by about 0.22 dB a code and the phase difference by well under a degree over
the whole range, as the transistors give it at 2.4 GHz at tt (model bench, transistor columns
of `model_against_code.csv`):

| Code | 0 | 4 | 7 | 8 | 11 | 15 |
|---|---|---|---|---|---|---|
| Lead S21 (dB) | -1.71 | -0.85 | -0.20 | 0.01 | 0.68 | 1.57 |
| Lead minus lag phase (deg) | 89.05 | 88.86 | 88.71 | 88.67 | 88.48 | 88.23 |

The lag state's S21 stays between -0.15 and -0.16 dB over the codes. The drawn blocks take 138,000 um2 together
(table above). The SAR routes in 1,642 um2 of standard cells at 41% utilization (routed
layout, `flow`), about 4,000 um2 of core. The 80 pF of decoupling is four 100 x 100 um MIM
capacitors, 40,000 um2 of metal 3 and 4, which can sit over the logic but not over the drawn
blocks' own MIMs. The three coils and the decoupling are not drawn here. They are the
integrator's to draw (for example as spirals on the top metal, or in the package), with the
values and Q above, and the coils' self-resonance and their coupling to each other were not
simulated.

## Calibration

![Calibration at tt](img/calibration.png)

The supply ramps to 1.8 V in 100 ns, and rst_n is released when it crosses 1.62 V. The SAR
waits 18 cycles for the bias to settle, with az already closed so that the comparator's first
auto-zero starts from its own operating point, then makes four decisions of ten cycles each. In
each decision the lag state is selected for two cycles, the comparator stores its detector
level while az is high for two more, az opens, and one cycle later the lead state follows with
the trial code. The latch fires four cycles after that, so the lag level is stored and the lead
level decided at the same distance from their changes of state, and the detector's swing at a
change of state is alike in both. `ready` rises with the code held and the half slice on, after
which sel_lead selects the state. The plot is written by `doc/plots.py waveform` from the tt run
above. The auto-zero switch opens at least 40.0 ns before every change of state at the three
corners, against the 39 ns that the auto-zero needs.

Recalibration (a second release of rst_n with the tone present) and stopping the clock once
`ready` is high are shown by the logic's testbench in Icarus only. Neither was simulated on
transistors.

## Trim DAC

Code k switches on lead slices 0 to k-1 at the lead replica's current density, so each step
adds a fixed share of the width already on. A half slice is off during the search and on once
`ready` is high. Figures are lead-state S21 at 2.4 GHz with the half slice on (extracted,
`trim`).

| Figure | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Code 15 minus code 8 | 1.560 | 1.594 | 1.513 | at least 1.5 | dB |
| Code 8 minus code 0 | 1.722 | 1.746 | 1.688 | at least 1.5 | dB |
| Largest step between codes | 0.232 | 0.238 | 0.224 | at most 0.25 | dB |
| Supply power at code 15 | 12.41 | 7.75 | 19.67 | at most 14 at tt | mW |

Over ten fixed-seed mismatch samples at tt the largest step is 0.232 to 0.248 dB, code 15 minus
code 8 is 1.531 to 1.586 dB and code 8 minus code 0 is 1.674 to 1.736 dB. At the crossing
ff, 1.62 V, 85 C with R and C low, code 15 minus code 8 is 1.479 dB, just under its limit
(`make crossed`, `doc/crossed_corners.md`). `doc/attempts/trim_corners.md` records the three
attempts that led here.

## Supporting blocks

Figures of the whole circuit's benches, where the reference is its schematic and the other
blocks their extractions.

| Figure | tt | slow_cold | fast_hot | Limit | Unit | Source, run |
|---|---|---|---|---|---|---|
| Bias current to each replica | 250.6 | 177.1 | 353.7 | | uA | schematic, `bias` |
| Supply rejection of the worse replica current, DC | 30.8 | 27.4 | 33.3 | at least 26 | dB | schematic, `bias` |
| Supply rejection, 10 MHz | 25.4 | 22.5 | 27.8 | at least 20 | dB | schematic, `bias` |
| Reference start-up after 1.62 V, worse ramp | 304 | 440 | 344 | at most 500 | ns | schematic, `startup` |
| Comparator preamp phase margin | 98.8 | 98.6 | 101.9 | at least 60 | deg | extracted, `stability` |
| Comparator preamp gain in auto-zero | 24.3 | 22.7 | 25.3 | | | extracted, `stability` |
| Detector slope near -15 dBm | 4.58 | 5.64 | 4.04 | at least 3 | mV/dB | extracted, `detector` |
| Cascode bias error at the latch after a 0 to 15 code step | 0.000 | 0.014 | 0.000 | at most 2 | mV | extracted, `slice_step` |
| On amplifier gm at the reference's current, lag and lead | 51.3, 50.7 | | | at least 50 | mS | extracted, `core_op` |

Over five fixed-seed mismatch samples at tt the comparator trips at -0.045, -0.092, +0.170,
-0.060 and +0.138 mV after auto-zero (extracted, `comparator`). Its bench drives it from a
detector on the reference and adds the detector's swing at each change of state as a scratch
whole-chip run at tt gave it. At slow_cold the swing is larger and slower, which the bench does
not copy, so its figure there is optimistic. The calibration transient sees the real swing at
every corner.

Both replicas are fed from cascoded outputs of the reference, and the reference's
supply rejection holds at the five crossings as well (`make crossed`). With the drawn
reference's extraction in place of its schematic, the rejection at 10 MHz falls to 19.1 dB at
tt and 16.3 dB at slow_cold, because about a fifth of each bias line's wiring capacitance lands
on vss. That integration stands in `signoff/pending`, and
`doc/attempts/psrr_extracted_reference.md` has the attempts so far.

## Stretch figures

| Figure | tt | Limit | Unit | Source |
|---|---|---|---|---|
| Noise figure, worse state, code 8 | 7.58 | at most 6 | dB | extracted, `.noise` estimate, `noise` |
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
| Largest phase difference from the transistors, 16 codes | 0.173 | 0.220 | 0.089 | at most 3 | deg |
| The same over the 13 codes the block runs did not use | 0.172 | 0.218 | 0.089 | at most 3 | deg |
| The same at 2.3 and 2.5 GHz, those 13 codes | 0.224 | 0.269 | 0.131 | at most 3 | deg |
| Largest lead-minus-lag gain difference, those 13 codes | 0.026 | 0.037 | 0.025 | at most 0.08 | dB |
| Noise figure against the transistors' .noise, code 8 | 0.030 | 0.044 | 0.019 | at most 0.5 | dB |
| Differential phase at code 8 | 88.81 | 90.76 | 89.33 | 78 to 102 | deg |

![Trim law](img/trim.png)

The plot is written by `doc/plots.py trim` from the three `model` runs above. The lead-minus-lag
gain crosses zero near code 7 at tt, code 9 at slow_cold and code 4 at fast_hot, inside the
trim range at every corner.

## Calibration logic

The SAR passes its self-checking testbench in Icarus with no failure (RTL, `logic`). The
testbench checks every output at every cycle against a reference model of the search over all
16 target codes, and its reset test checks each output for an unknown value. Through the kit's
stock OpenROAD flow it routes with no violation, with 22.12 ns of setup slack and 0.082 ns of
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

**Reset and recalibration.** The part has no power-on reset. Hold rst_n low until vdd has
reached 1.62 V, then release it. `ready` follows about 2.3 us later, within the specification's
3 us (58 clock cycles at 25 MHz, of which the first 18 synchronise the reset and let the bias
settle). rst_n clears the logic at once, without the clock. To recalibrate, for
example after a large change of temperature or supply, pull rst_n low with the tone present
and release it. The held code is lost during reset.

**Stopping the clock.** Once `ready` is high the code is held in flip-flops and the state
follows sel_lead through logic that needs no clock, so clk may be stopped for the rest of the
operation, which removes the logic's switching current from the shared supply. This was shown
in the logic's testbench only, not on transistors.

**The shared supply.** The analog blocks and the logic share vdd. Clock edges during
calibration put current steps on the supply that the bias reference must reject (at least
26 dB at DC and 20 dB at 10 MHz). Stopping the clock after `ready` removes them in normal
operation. Give vdd the same low-inductance ground return as the RF ports.
