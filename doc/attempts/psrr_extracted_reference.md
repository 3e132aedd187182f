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
and both cost start-up time against its 500 ns row.

## Where the error comes from

At slow_cold the lag current moves by 15.1 + j7.2 uA per volt of supply at 10 MHz, where 20 dB
allows 10.9 uA/V. About 11.0 uA/V comes through the output mirrors' gate, because pgate_out
trails vdd by 0.50%: a third of that is pgate_out's 17 fF to vss and two thirds is pgate's own
1.2% error passing the 5.2 kohm filter. 4.1 uA/V comes from the output mirror at the edge of
saturation (0.187 V across xmpl against 0.136 V needed), which lets pout's 2.5% lag reach the
output. The imaginary 7.2 uA/V is capacitance on the output nodes, about 2 uA/V of it the
output cascodes' drain junctions.

## Attempts 4 to 6: sizes in the extracted netlist

These are what-if runs of the decks that signoff wrote for the scratch copy, with device sizes
changed inside the extracted reference and every wiring capacitor left as extracted, so they
are estimates and not sign-off figures. Changes to the output cascodes and pout, and to the
filter, gave 16.7 to 18.1 dB at slow_cold. A longer channel (l = 2 um) on all nine pfets on
pgate and pgate_out, with output cascodes of w = 200 um, xmp5 of w = 1.45 um and xcpout of
30 x 30 um, gave 20.5 dB at slow_cold, 23.1 dB at tt, 25.2 dB at fast_hot and 21.0 to 23.4 dB at
the five crossings, with psrr_dc at least 29.4 dB. Its start-up took 612 ns at tt and 717 ns at
fast_hot, and up to 741 ns at the crossings, against 500 ns.

## Attempts 7 and 8: start-up of the long-channel version

About 80 variants of the filter resistor, the kick and sense devices, the line capacitors, a
switch across the filter, a second kick on pgate_out and a doubled ncas branch were run. With
l = 2 um the kick lets go with pgate 15 to 40 mV above its final value, and the core creeps into
place over 0.5 to 1 us together with ncas and pcas, which looks like the slow mode of the
cascode-bias loop (not confirmed). The closest variant started within 453 ns at all eight
corners and gave 20.1 dB at slow_cold, but only 19.2 dB at ff, 1.62 V, 85 C with low passives,
where the lower pout squeezes the output stack. A sense device of w = 0.5 um let the reference
stay on its kick at 1.98 V, so xms2 must stay at w = 1 um or more.

## Next step

The long-channel sizes need a start-up that leaves the core at its final state when the kick
lets go, or a cascode bias without the slow mode, and a pout that follows the output stack's
headroom over the corners. The longer mirrors also lengthen the output array, which adds to
pgate_out's wiring. Until then the reference's extraction stands in `signoff/pending`.
