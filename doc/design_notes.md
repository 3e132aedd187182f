# Design notes

Each failure met while designing GWAPS is kept here with its cause and its fix, newest last
within each block.

## Core and top level

**Cascode bias collapsed at slow_cold.** One diode fed from vdd through a resistor left only
0.16 V across the input device at slow_cold, because its current falls with the supply and with
the high resistor corner. Two wide nfet_01v8_lvt diodes in weak inversion follow the threshold
instead and keep 0.30 to 0.32 V across the input devices at every corner.

**Drain capacitance larger than the pi's shunt leg.** A cascode as wide as the input device put
0.31 pF on the drain, more than the 0.275 pF that the lag section wants there. Halving the
cascode to 180 um brought the drain to 0.18 pF.

**Network solved at a fixed bias current.** With 250 uA at every corner the solve gave
S21 = -2.37 dB at fast_hot. The networks are now solved with the bias current that the
reference really delivers at each corner (about 25% less at slow_cold and 43% more at fast_hot).

**Phase spread over corners.** Most of it comes from R_D moving by 10% against fixed coils;
the MIM spread adds only 1.5 degrees. Solving the six network values and the DC block together
over the three corners gives 82.6 to 98.2 degrees in `core_sp`, and a second solve traded half a
degree for a tighter gain balance at slow_cold.

**On switch nearly off at slow_cold.** A plain nfet passing 0.85 V with its body at vss was about
53 kohm, and the gate took 233 ns to reach 90%. An lvt transmission gate is about 0.5 kohm there.

**Gate turn-on limited by the replica current.** About 5.5 pF has to be charged from 250 uA
through the bias switch. The gate bias resistors were cut to 1 kohm, which settles the gate to
99% in 59 ns at tt and 96 ns at slow_cold, inside the three cycles that the SAR allows.

**Supply ripple coupled between paths.** With 39 pF of decoupling behind 1 nH of package, the
off path's drain load moved the state balance by 0.29 dB. 80 pF brings it to 0.14 dB.

**Scratch runs disagreed with signoff.** Runs without `ngbehavior=hsa` give the kit's MOSFETs
about 15% more current, which moved the first network solve by 0.5 dB. Every scratch run now
uses the same start-up file as signoff.

## Calibration bench

**The SAR ran at twice the clock rate.** With an adc_bridge of two thresholds, the clock's 1 ns
edges spend time between them, and ivlng takes that unknown state as an extra edge. The bridge
now has one threshold at vdd/2, and the d_cosim probe with 2 ns edges gives `ready` at the same
time as with 0.1 ns edges.

**S-parameters of a dead chip.** The S-parameter deck reused the transient's supply, whose DC
value is 0 V, so both states read -75 dB. Each deck now gives the supply its own source value.
