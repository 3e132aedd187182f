# GWAPS

GWAPS is one 90-degree bit of a 2.4 GHz receive phase shifter for a phased-array radio, on
SKY130. Two common-source switching amplifiers share the input. The lag amplifier drives a
low-pass pi network (-45 degrees) and the lead amplifier a high-pass T network (+45 degrees),
and the two outputs join at a plain T-junction. Only one amplifier is biased on at a time, and
the off path's network is part of the output match. The lead amplifier is a base and fifteen
slices at one current density. After reset, a successive-approximation loop switches slices
until both states have the same gain, holds the code and raises `ready`.

```
                      +---------------------------- core (drawn) ----------------------------+
 rf_in ----+----------|-+-> lag amplifier --> low-pass pi, -45 deg --- lag_a    lag_b ---+   |
 50 ohm    |          | |                                                |        |      +---|--+--> rf_out
           |          | +-> lead amplifier -> high-pass T, +45 deg --- lead_m ---------+---+   |  |   50 ohm
       input coil     | 73 ohm termination, replicas, cascode bias, bias switches,      |     |  |
       3.4 nH to vss  | 15 slices and a half slice                   |        |         |     |  +-- damper to vss
                      +--^--------^-----------^-------------^--------|--------|---------|-----+  |   (55 ohm, 0.29 pF)
                 ib_lag  | ib_lead|   lag_on, |  cg0..cg14, |   vcas |    lag coil   lead coil   |
                         |        |   lead_on |  cghalf     |        v    6.8 nH    11.3 nH     |
                    +----+--------+---+       |        +----+--------+---+         to vss       v
                    |    bias_ref     |       |        |    trim_dac     |                +----------+
                    |    (drawn)      |       |        |    (drawn)      |                | detector |
                    +--+---------+----+       |        +--------^--------+                | (drawn)  |
                 ib_det|   ib_cmp|            |                 | t0..t14, half           +----+-----+
                       v         v            |                 |                    vdet, vref |
                  detector   comparator       |                 |                    +----------v---+
                                              |                 |                    |  comparator  |
                                     +--------+-----------------+--------+  decision | (drawn)      |
                                     |  cal_sar (d_cosim) and driver cells|<---------+              |
                                     |                                    |--------->|   az, latch  |
                                     +-----^--------------^-----------v---+          +--------------+
                                          clk      rst_n, sel_lead   ready
```

## Results

Every analog block is drawn. The core, the trim DAC, the detector and the comparator are
simulated from their extractions (`make extracted`) in every bench, and the SAR runs in
d_cosim. The bias reference's own configuration passes DRC, LVS and its row, but the whole
circuit still simulates its schematic, because with its extraction the supply rejection at
10 MHz misses (below). signoff therefore says "on the schematic" for every row of the whole
circuit. The figures come from the CI run (`.ci/run`, which runs `signoff run` on each
configuration) at commit 843ae4a, and are at tt unless a range over the three corners (tt,
slow_cold, fast_hot) is given. A bench name refers to that run of `signoff/gwaps.toml`. The
full tables are in `doc/datasheet.md`.

| Figure | Result | Limit | Source, run | Status |
|---|---|---|---|---|
| Phase difference at 2.4 GHz, held code | 88.7 to 90.5 deg | 78 to 102 deg | extracted, calibration | met |
| Phase step from the transient after calibration | 89.3 to 90.2 deg | 78 to 102 deg | extracted, calibration | met |
| S21, each state, 2.3 to 2.5 GHz | -0.38 dB worst (lag, tt) | at least -2 dB | extracted, calibration | met |
| S11 and S22, both states | -17.2 and -9.8 dB worst | at most -7 dB | extracted, calibration | met |
| Gain mismatch after calibration | 0.044 dB at tt, 0.127 dB worst corner, 0.145 dB worst of 5 samples | at most 0.5 dB | extracted, calibration | met |
| Calibration time | 2.32 us worst | at most 3 us | extracted, calibration | met |
| Power, worse state after calibration | 10.79 mW | at most 14 mW at tt | extracted, calibration | met |
| Stability factor mu, 0.1 to 20 GHz, codes 0, 8, 15 and held | 1.006 worst (lead, code 15, near 13.2 GHz, fast_hot) | at least 1 | extracted, calibration | met |
| Held code against its neighbours | 0.034 dB worst corner, 0.076 dB worst of 5 samples | at most 0.23 dB | extracted, calibration | met |
| Power at trim code 15 | 12.41 mW | at most 14 mW at tt | extracted, trim | met |
| Trim span, code 8 to 15 and 0 to 8 | 1.513 and 1.688 dB worst (fast_hot) | at least 1.5 dB | extracted, trim | met |
| Trim step | 0.238 dB worst (slow_cold), 0.248 dB worst of 10 samples | at most 0.25 dB | extracted, trim | met |
| Supply rejection of both replicas' bias currents | 27.4 dB DC and 22.5 dB at 10 MHz worst | at least 26 and 20 dB | schematic, bias | met on the schematic, missed with the drawn reference (pending) |
| Reference start-up | 440 ns worst | at most 500 ns | schematic, startup | met |
| Comparator preamp phase margin | 98.6 deg worst | at least 60 deg | extracted, stability | met |
| Model against transistors, differential phase, 16 codes | 0.22 deg worst | at most 3 deg | model, model | met |
| Model against transistors, phase at 2.3 and 2.5 GHz, 13 codes not used by its fit | 0.27 deg worst | at most 3 deg | model, model | met |
| Model against transistors, lead-minus-lag gain, those 13 codes | 0.037 dB worst | at most 0.08 dB | model, model | met |
| Logic testbench failures | 0 | 0 | RTL in Icarus, logic | met |
| Setup and hold slack, routing violations | 22.12 and 0.082 ns, 0 | at least 0, 0 | routed layout, flow | met |
| Noise figure (stretch) | 7.58 dB | at most 6 dB | extracted, noise | not met |
| Input P1dB (stretch) | -4.4 dBm | at least -10 dBm | extracted, compression | met |

| Drawn block | Area | Own row, worst of three corners | Limit | Run |
|---|---|---|---|---|
| core | 54,969 um2 | phase difference 88.0 to 90.2 deg | 78 to 102 deg | `signoff run signoff/core.toml` |
| core | | least in-band S21 of the merged netlist against Magic's fingers, 1.5e-5 dB | at most 0.01 dB | `signoff run signoff/core.toml` |
| trim DAC | 972 um2 | cascode-gate settling 8.7 ns | at most 40 ns | `signoff run signoff/trim_dac.toml` |
| detector | 8,880 um2 | slope 4.48 mV/dB | at least 3 mV/dB | `signoff run signoff/detector.toml` |
| comparator | 18,221 um2 | trip point -0.44 to +0.14 mV over 5 samples | -0.7 to 0.7 mV | `signoff run signoff/comparator.toml` |
| bias reference | 55,153 um2 | supply rejection of ib_lead at DC 27.5 dB | at least 26 dB | `signoff run signoff/bias_ref.toml` |

Every row of the specification except the supply rejection at 10 MHz with the drawn reference
is met at the three corners and over the mismatch samples. The noise figure misses its stretch
limit, which gates nothing. `signoff/pending`, the one list of what is not met, holds the 2-bit
part, which is not built yet, and three items of the 1-bit part, that stretch row among them.
With the drawn reference's extraction the supply rejection at 10 MHz falls to 19.1 dB at tt and
16.3 dB at slow_cold, so the whole circuit keeps the reference's schematic until that is
mended. At the crossed corners (`make crossed`, `doc/crossed_corners.md`) trim_up misses at
ff, 1.62 V, 85 C with R and C low, at 1.479 dB.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm RF input, 0 V DC |
| rf_out | output | 50 ohm RF output, 0 V DC |
| vdd, vss | supply | 1.62 to 1.98 V, shared by the analog blocks and the logic |
| clk | input | 25 MHz calibration clock, which may stop once `ready` is high |
| rst_n | input | active-low reset, held low until vdd reaches 1.62 V because the part has no power-on reset, and calibration starts when it is released |
| sel_lead | input | state after `ready` (0 lag, 1 lead), followed without the clock |
| ready | output | calibration done, code held |

## Using it

The project needs ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts, Magic,
Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. `signoff run` ends with one
verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending` with its reason.

Set-up and the main job, the whole circuit calibrating itself at the typical corner:

    python3 -m pip install -r requirements.txt && make calibration

The tests, which are what CI runs (the layout and its extraction, unit tests, the logic bench,
the flow and `signoff run` on every configuration in `signoff/`):

    make test

`make touchstone` writes Touchstone files of both states with the held code at the three
corners under `build/touchstone/`, and `make crossed` runs the crossed corners. Neither is part
of CI.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf block, and `gwaps.sp` with the top level `gwaps` (the pins above), its analog part, the coils, package and decoupling |
| `rtl/` | the calibration SAR in SystemVerilog, its d_cosim wrapper and its driver cells |
| `benches/` | ngspice decks, the calibration bench and the measurement code |
| `layout/` | one script a drawn block, their shared Magic module, the finger merge of the extraction and the layout plot |
| `flow/` | the SAR through the kit's stock OpenROAD flow |
| `crossed/` | the crossed-corner configuration and its table generator (`make crossed`) |
| `model/` | the small-signal model |
| `signoff/` | the configurations of the whole circuit and of the drawn core, the locked copies of the limits, and `pending` |
| `tests/` | unit tests, planted faults and test inputs |
| `doc/` | datasheet, design notes, design review and attempts |
