# Supply rejection with the drawn reference

The rows psrr_dc and psrr_10mhz hold the supply rejection of both replicas' bias currents to at
least 26 dB at DC and 20 dB at 10 MHz. With the reference's schematic and its estimated wire
loads they are met at the three corners and the five crossings. The reference is now drawn
(`signoff run signoff/bias_ref.toml` passes DRC, LVS and its own row at DC), but with its
extraction in the whole circuit the 10 MHz row misses, so the whole circuit still simulates the
schematic. Every figure below comes from a scratch copy of `signoff/gwaps.toml` with the
reference's layout and extracted keys added, running `signoff sim COPY bias startup` at the
corner named, and the DC row holds throughout (27.5 dB at slow_cold).

| Version | psrr_10mhz, tt | psrr_10mhz, slow_cold | Start-up, slow_cold |
|---|---|---|---|
| Schematic with estimated wire loads | 25.4 dB | 22.6 dB | 440 ns |
| First drawing | | 16.0 dB | |

Taking groups of capacitors out of the extraction at slow_cold showed where the 6.5 dB went.
The devices alone give 22.8 dB, as the schematic does. The output nodes' 45 fF to vdd, mostly
inside the cascodes, cost 1.7 dB, pgate_out's 17 fF to vss 1.5 dB, coupling from the pfet lines
into the nfet lines 0.55 dB, and ncas, ngate and pout 0.3 dB each. Magic puts about a fifth of
each wire's capacitance on the substrate even over the n-well at vdd, so routing the bias lines
over the well does not keep them off vss as the schematic's estimates assumed.

## Attempt 1: the layout

The output nodes were moved out of the n-well, pgate_out's tracks were roughly halved, and the
tracks were ordered to keep lines held to vss apart from lines held to vdd.

| psrr_10mhz, tt | psrr_10mhz, slow_cold | Start-up, slow_cold |
|---|---|---|
| 19.1 dB | 16.3 dB | 460 ns |

## Attempt 2: a capacitor from pgate_out to vdd

A capacitor from pgate_out to vdd (in the copy of the extraction) makes pgate_out's 17 fF to vss
a smaller share of its capacitance and lowers the output filter's corner.

| Capacitor | psrr_10mhz, tt | psrr_10mhz, slow_cold | Start-up, slow_cold |
|---|---|---|---|
| 2 pF | 20.1 dB | 17.1 dB | 330 ns |
| 5 pF | 20.8 dB | 17.9 dB | 678 ns |

## Attempt 3: a longer filter resistor

The output filter's resistor went from 5.2 to 13 kohm (l = 25 um in both the schematic and the
extraction of the copy), alone and with a second kick device on pgate_out.

| Version | psrr_10mhz, tt | psrr_10mhz, slow_cold | Start-up, slow_cold |
|---|---|---|---|
| 13 kohm | 20.2 dB | 17.5 dB | 836 ns |
| 13 kohm and a kick on pgate_out | 20.1 dB | 17.4 dB | 1061 ns |

Neither the filter's capacitor nor its resistor reaches the output currents' own paths to vdd,
and both cost start-up time against its 500 ns row. The next step is a circuit change that
takes the output devices' junctions and the bias lines' substrate capacitance out of the
current's path at 10 MHz, for example smaller output cascodes at a higher density or a cascode
bias that follows vdd at 10 MHz. Until then the row stands in `signoff/pending`.
