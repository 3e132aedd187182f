# GWAPS

GWAPS is one 90-degree bit of a 2.4 GHz receive phase shifter for a phased-array radio, on
SKY130. Two common-source switching amplifiers share the input. The lag amplifier drives a
low-pass pi network (-45 degrees) and the lead amplifier a high-pass T network (+45 degrees),
and the two outputs join at a plain T-junction. Only one amplifier is biased on at a time, and
the off path's network is part of the output match. The lead amplifier is a base and fifteen
slices at one current density. After reset, a successive-approximation loop switches slices
until both states have the same gain, holds the code and raises `ready`.

```
              3.4 nH        +---------------------------------------------------+
  rf_in --+----^^^^--vss    |  core (drawn)                                     |
  50 ohm  |                 |           lag_a   6.8 nH   lag_b                  |
          +---- 73 ohm      |  +-------+  |  +---^^^^---+  |                    |
          |                 |  |lag amp|--+--=           +--=--||--+            |
          +-||-+------------|->|       |                          |            |
          |    |            |  +-------+    C1 lag     C2 lag DC  +--> rf_out   |
          |    |            |     ^ bias switch                   |    50 ohm   |
          +-||-+------------|->+--------+  drain   C1 lead  C2 lead|            |
                            |  |lead amp|---||----+-----||---------+            |
                            |  |+slices |   lead_m| 11.3 nH to vss              |
                            |  +--------+   ^ cg0..cg14, cghalf                 |
                            +------^--------|-----------------------------------+
                    ib_lag  |   ib_lead     | vcas
   +----------+ ------------+  +-----------+-+      +----------+  vdet, vref   +------------+
   | bias_ref | -------------->| trim_dac  |        | detector |-------------->| comparator |
   +----------+ ib_dac         +-----------+        +----------+  (rf_out)     +------------+
     |  ib_det, ib_cmp  ^ t[14:0], half                                         | decision
     +------------------|-----> detector, comparator                            v
                        |                  +---------------------------------------------+
                        +------------------|  cal_sar (25 MHz), az, latch,               |
               lag_on, lead_on to the core |  lag_on, lead_on, t[14:0], half, ready      |
                                           +---------------------------------------------+
                                    clk, rst_n, sel_lead in; ready out
```

## Results

All figures are from transistor-level runs of the schematics (nothing is drawn yet), at tt
unless a range over the three corners (tt, slow_cold, fast_hot) is given. A bench name refers
to `signoff sim signoff/gwaps.toml BENCH --corner CORNER --samples 0`. The full tables are in
`doc/datasheet.md`.

| Figure | Result | Limit | Bench | Status |
|---|---|---|---|---|
| Phase difference at 2.4 GHz, held code | 83.7 to 98.3 deg | 78 to 102 deg | calibration | met on the schematic |
| Phase step from the transient after calibration | 89.4 deg at tt, 83.8 to 98.5 deg | 78 to 102 deg | calibration | met |
| S21, each state, 2.3 to 2.5 GHz | -0.98 dB worst (fast_hot) | at least -2 dB | calibration | met on the schematic |
| S11 and S22, both states | -9.6 and -25.5 dB worst | at most -7 dB | calibration | met on the schematic |
| Gain mismatch after calibration | 0.05 dB at tt, 0.29 dB worst, 0.27 dB worst of 5 samples | at most 0.5 dB | calibration | met |
| Gain mismatch at code 8, before calibration | 0.17 dB at tt, 0.64 dB worst | reported | calibration | |
| Calibration time | 2.32 us worst | at most 3 us | calibration | met |
| Power, worse state | 10.25 mW | at most 14 mW at tt | calibration | met |
| Trim span, code 8 to 15 and 0 to 8 | 1.62 and 1.86 dB at tt, -0.06 and 1.31 dB at fast_hot | at least 1.5 dB | trim | met at tt and slow_cold only, pending |
| Trim step | 0.232 dB at tt, 0.342 dB worst | at most 0.25 dB | trim | met at tt only, pending |
| Supply rejection of the bias current | 32.0 dB DC and 23.2 dB at 10 MHz worst | at least 26 and 20 dB | bias | met |
| Reference start-up | 253 ns worst | at most 500 ns | startup | met |
| Comparator preamp phase margin | 101.1 deg worst | at least 60 deg | stability | met |
| Model against transistors, differential phase | 0.068 deg worst | at most 3 deg | model | met |
| Noise figure (stretch) | 7.95 dB | at most 6 dB | noise | not met |
| Input P1dB (stretch) | -6.5 dBm | at least -10 dBm | compression | met |
| Logic bench, routed slack and violations | 0 failures, 22.16 / 0.08 ns, 0 | 0, at least 0, 0 | logic, flow | met |

What is not met or not built yet is listed in `signoff/pending`: the trim span and step at the
extreme corners and over mismatch, and the drawn core with its layout fault.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm RF input, 0 V DC |
| rf_out | output | 50 ohm RF output, 0 V DC |
| vdd, vss | supply | 1.62 to 1.98 V, shared by the analog blocks and the logic |
| clk | input | 25 MHz calibration clock; it may stop once `ready` is high |
| rst_n | input | active-low reset; calibration starts when it is released |
| sel_lead | input | state after `ready` (0 lag, 1 lead), followed without the clock |
| ready | output | calibration done, code held |

## Using it

The project needs ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts, the
SKY130 PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and
`signoff`, the project's sign-off tool. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

Set-up and the main job, the whole circuit calibrating itself at the typical corner:

    python3 -m pip install -r requirements.txt && make calibration

The tests, which are what CI runs (unit tests, the logic bench, the flow and `signoff run` on
every configuration in `signoff/`):

    make test

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf block, and `gwaps.sp`, the top level with the coils and decoupling |
| `rtl/` | the calibration SAR in SystemVerilog, its d_cosim wrapper and its driver cells |
| `benches/` | ngspice decks, the calibration bench and the measurement code |
| `flow/` | the SAR through the kit's stock OpenROAD flow |
| `model/` | the small-signal model |
| `signoff/` | the configuration, the locked copy of the limits, and `pending` |
| `tests/` | unit tests, planted faults and test inputs |
| `doc/` | datasheet, design notes, design review and attempts |
