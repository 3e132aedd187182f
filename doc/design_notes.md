# Design notes

Each failure met while designing GWAPS is kept here with its cause and its fix, newest last
within each block. Figures of a failed version come from scratch runs of that version, which
are not kept. Figures of the design as it stands come from the project's benches at tt
(`signoff sim signoff/gwaps.toml BENCH --corner tt --samples 0`) unless another run is named.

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

**Extracted core twenty times slower.** Magic extracts each finger of a gencell transistor as a
device of its own, so the first extraction held 1,508 nfets, and `core_sp` at tt took 140 s of
CPU against 7 s on the schematic. `layout/merge_fingers.py` merges parallel fingers back into
one device, and the merged netlist is the one that the benches simulate.

**Ground inductance pulls the phase.** The output current returns through the ground, and its
phase differs by 90 degrees between the states. A scratch run of the tt S-parameters at code 8
with the package's ground at 1 fH, 45 pH and 1 nH gave 89.0, 88.2 and 78.9 degrees, while the
gain balance moved by only 0.06 dB. The datasheet asks for about 45 pH, every RF bench places
it, and `core_sp` prints the pull as `ground_shift_deg`, which the datasheet gives.

**Input match lost on the extracted core.** The first extraction gave S11 of -6.8 dB at tt and
-6.3 dB at slow_cold at code 8, against -7. The gates' wiring puts 128 and 155 fF on ground and
rf_in another 111 fF, on top of the gates themselves. A shunt coil of 3.38 nH (Q = 10) at rf_in,
outside the core like the others, now tunes them out, and the termination went from 55 to
73 ohm to absorb the coil's loss. The coil is common to both states and moved the phase
difference by under a degree.

**Networks solved over eight corners on the extracted core.** The drawn core's wiring pulled the
lag state's phase down by about 9 degrees and the lead's up by about 6, and cost the lead state
1.4 to 1.8 dB. The seven network values, the input coil and the termination were solved
together by a scratch least-squares script (not kept) from the 4-port Y-parameters of the
extracted core without its networks at code 8, over the three corners and the five crossings.
It predicted 88.2 to 91.8 degrees over all eight, which `core_sp` on the extracted core
confirmed at the three corners.

**Core bench without decoupling.** The first `core_rf` left vdd behind the package's 1 nH with no
decoupling, so both drain loads sat on 15 ohm of reactance and the phase read 75.7 degrees at
fast_hot. It now places the top level's `decoupling` subcircuit.

**Lead drain strap off its capacitor.** When c2_lead grew to 61.5 um, the layout script put
c1_lead beyond the end of the lead's drain bar, the strap landed on nothing and LVS found
drain_lead open. The script now places c1_lead next to the drain bar and c2_lead outside it.
It still cannot draw c1_lead below about 30 um: at 24.58 and 14.58 um the strap misses the
plate again and LVS fails, which a scratch copy showed. Larger values draw correctly.

**Transconductance below 50 mS.** The 0.84 um fingers left the amplifiers at 48.7 and 48.1 mS at
250 uA of replica current (`core_op`, tt). The replicas went from 24 to 22 fingers, which lifts
both above 50 mS.

**Scratch runs disagreed with signoff.** Runs without `ngbehavior=hsa` give the kit's MOSFETs
about 15% more current, which moved the first network solve by 0.5 dB. Every scratch run now
uses the same start-up file as signoff.

**Stability factor under 1 near 11 GHz.** The first run of the new stability row gave mu of
0.992 to 0.999 in the lead state between 9.5 and 13.2 GHz, where both ports reflect about 0.9
and the reverse transmission is -19 dB (`signoff sim signoff/gwaps.toml calibration`). A shunt
series RC, tried first on the Touchstone files, lifts mu most for the least in-band loss at the
output. An output damper of four termination strips (110 ohm) and a 7 x 7 um MIM (0.10 pF)
from rf_out to ground, outside the drawn core like the coils, lifted mu above 1 at the held
code for about 0.15 dB of S21 in the band. It is placed last in the analog top level, so the
mismatch samples draw every block as before.

**Stability factor fell with the trim code.** The damper was sized at the held code only. In the
lead state at fast_hot mu fell as the code added slices, to 0.989 at code 15 near 13.2 GHz
(scratch runs of the calibration bench's S-parameter deck at codes 0, 8 and 15), because each
slice adds gm and with it reverse transmission. A 10 x 10 um MIM in the old damper reached 1.009
there, and nothing was left for the cascode gates' inductance. The damper is now eight
termination strips (55 ohm) and a 12 x 12 um MIM (0.29 pF). A resistance near the capacitor's
reactance at 13 GHz gives the most damping there for the least loading in the band, and it
costs about 0.28 dB of S21 at 2.4 GHz against the old damper.

**Cascode-gate inductance rang with the trim DAC.** The extraction has no inductance. With
100 pH lumped in series with the cascode bypass, the lead state at code 0 read mu of 0.80 at
20 GHz at tt, but only once the trim DAC was drawn (calibration bench at tt). Its vcas wiring
and pfet wells then sat on the gates' side of that inductance and rang with it. In the layout
the trim DAC joins vcas at the core's pin, which the bypass reaches over a 32 um riser of about
20 pH, and the amplifiers' cascode gates hang about 80 pH further along the bar. The
calibration bench now places the two parts there.

**Merged extraction not the extraction.** The finger merge first wrote each group of parallel
fingers as one device with the summed width and nf equal to the finger count. The kit scales a
corner's threshold shift, and an nfet's mismatch, by the device's whole width, so such a device
does not simulate as its fingers do. At tt the least in-band S21 of the core alone read 0.069 dB
low in the lag state and 0.047 dB low in the lead state against Magic's netlist finger by finger
(`signoff sim signoff/core.toml merged_core --corner tt`), and the extracted gains of the
whole circuit carried errors of that size. A group is now one finger of its own width and length, with m and mult set to the
finger count and the fingers' mean junction areas and perimeters, and the same run agrees within
2e-5 dB. The kit divides a device's mismatch by sqrt(mult), so one draw has the spread of the
fingers' mean. A scratch check of one mismatch sample (seed 1, not kept) read the threshold draw
of each of the core's 40 groups of 0.84 um fingers. In units of the spread expected for the
group's mean, the merged draws had an rms of 0.995 and the means of the fingers' own draws 1.064,
where the summed width had given 0.566. The samples therefore drew too little mismatch before,
and the largest trim step over ten samples at tt rose from 0.241 to 0.248 dB with the mend
(`trim_step_samples` in the CI runs before and after).

## Bias reference and trim DAC

**Low DC supply rejection.** The first cut gave 24 dB, because the cascode-bias branches hung
off uncascoded mirrors and the beta multiplier's nfets ran at 66 mV of Vds. Each bias branch is
now cascoded by the other line and the ncas diode is sized for 0.21 V across xmn1 at
slow_cold, which cleared 26 dB with several dB to spare.

**Low rejection at 10 MHz.** 8 to 15 dB at first, because 20 fF of ground-referenced wire on
pgate injected charge comparable to a 10 uA branch current. pgate and pcas are now routed over a
vdd shield, with MIM on pcas and ncas, 40 uA branches and a filter to the output gates, which
cleared 20 dB.

**Model error at ss.** A pfet_01v8 of w = 0.42 and l = 20 as the start-up pull-up hit a negative
Pclm in the ss bin. It is now a pfet_01v8_lvt of l = 8.

**Dead reference after a slow ramp.** With the start-up sensing ngate, the 20 us ramp at
slow_cold parked in a state with ngate high, ncas low and both cascodes off, which the start-up
took for a running reference. It now senses ncas. The planted fault `startup_sense_ngate` puts
the old connection back.

**Start-up overshoot.** A strong kick and large line capacitors overshot to 2.5 mA and took
490 ns to settle. A kick device of w = 1 and l = 1, smaller capacitors and the output filter
brought it to about half that.

**Mismatch of ib_lag.** pfet_01v8_lvt mirrors of 20 um2 gave a sigma of 6%. With L = 2 for both
polarities and 40 uA branches it is 2.0% over 30 seeds.

**Floating DAC diode gate.** The DAC's input diode first had its gate on a net that nothing
drove. The gate is now ib_dac itself.

**Supply rejection read through the wrong vdd.** `{vdd}` inside `.control` resolved to the AC
vector v(vdd) and inflated rejection by 5.1 dB. The bench now normalises by the die's DC voltage
from the operating point.

**Trim steps over corners.** The gain per unit of log current depended on the absolute replica
current, which the constant-gm reference moves over the corners, so no fixed set of current
cells fitted the step window at all three corners. The lead amplifier is now split into slices
at one current density, switched at their cascode gates, and a step is a ratio of finger
counts. `doc/attempts/trim_corners.md` has the three attempts and their runs.

**No model for a short lvt pfet.** The first slice switch, a pfet_01v8_lvt of l = 0.15, stopped
ngspice with "could not find a valid modelname", because that device has no bin under
l = 0.35. The switch is now 4/0.35.

**Mismatch ate the step margin.** With steps of 3% of the width already on, ten samples at tt
reached 0.253 dB against 0.25. The fast_hot gain slope was 7% below slow_cold's because the
input devices had only 0.22 V across them there, so the steps could not shrink. Narrowing the
vcas diodes from 20 um to 4 um raised vcas by 0.13 to 0.23 V, gave the input devices about
0.4 V at the three corners and brought the two slopes within 3%, so the up steps could take
2.8% and the worst sample fell under 0.25 dB. The diodes later went back to 16 um with a
stiffer feed (below, "Slices drained the cascode bias").

**Lead replica fed through a plain mirror.** The lead replica's 250 uA came from a 25 uA output
of the reference, mirrored up by an uncascoded pfet pair in the trim DAC whose Vsd followed vdd.
Its rejection was 25.7 dB at DC and 18.2 dB at 10 MHz at tt, and the bias bench measured only
the lag replica's current. Both replicas are now fed from cascoded outputs of the reference, the
trim DAC keeps only its slice switches, and the bias bench prints both currents' rejection under
each row.

**Output stack out of saturation at ff, 1.62 V, 85 C with low passives.** The weak diodes that
set ncas and pcas ran in strong inversion there, so the output stack had 0.77 V for 0.70 V of
saturation voltages and the rejection fell to 23.6 dB at DC and 17.4 dB at 10 MHz (`make
crossed`). The output cascodes now have a bias of their own (pout, at twice xmp1c's density),
the mirrors run at l = 1.5 um and 0.5 uA/um, and the diodes were resized. The four large
mirrors on pgate_out slowed the start-up, so the output filter went from 13 to 5.2 kohm and a
kick device opens pout as well.

**Cascode-gate settling timed against the wrong level.** The trim DAC's own row first timed each
slice's cascode gate to within 2 mV of its final value, which took 41 ns at tt and 64 ns at
slow_cold, because the sixteen 50 fF slice capacitors pull vcas down by about 0.33 V and the
cascode bias recovers over several time constants. That recovery belongs to the core's bias,
which `slice_settling` judges at the latch. The DAC's row now times each gate against vcas
itself (`signoff sim signoff/trim_dac.toml trim_dac_block`).

**Generic resistors cannot be drawn.** Magic has generators only for the kit's fixed widths, so
the detector's 7 kohm gate resistors became res_high_po_0p69 of l = 13.48 um (6.87 against
6.88 kohm at tt), and the reference's set resistor a res_high_po_2p85 of the same size.

**Bias lines on the substrate.** The reference's extraction puts about a fifth of each wire's
capacitance on vss, even over the n-well at vdd, so the schematic's estimate of bias lines held
to vdd does not hold. With the drawn reference in the whole circuit, the 10 MHz rejection fell
to 19.1 dB at tt and 16.3 dB at slow_cold. The whole circuit keeps the schematic for now, and
`doc/attempts/psrr_extracted_reference.md` has the three attempts.

**Merge refused a unit suffix.** Magic wrote `ps=3.74818k` for a dummy whose diffusion joined the
vdd net's taps, and `layout/merge_fingers.py` stopped on it. It now reads SPICE unit suffixes.

**Track order changed from run to run.** An early reference script ordered its output tracks
from a set, so their capacitance moved between runs. The order is now fixed, and two runs
with different hash seeds give the same GDS.

## Detector and comparator

**Preamp gain too low.** 80 kohm loads gave a gain of 14 at tt and 12 at fast_hot, because the
lvt pair's output resistance shunted them. pfet sources now carry half of each side's current,
so 160 kohm loads give the same drop, and the gain is 24 at tt.

**Auto-zero loop too slow at slow_cold.** Plain transmission gates barely conduct at 0.8 V on a
1.62 V supply, and the loop's crossover fell to 5 MHz. lvt switches bring it to 21 MHz.

**Trip point followed the previous decision.** The set-reset latch loaded the two StrongARM
outputs differently with the held state. Two inverters on each StrongARM output before the
NAND pair removed it (0.001 mV nominal trip).

**Latch offset.** An 8/0.5 input pair gave 3.6 mV of sigma over 20 scratch samples. A 16/0.5
lvt pair and 4/0.3 cross-coupled devices give about 2.1 mV, which the preamp divides by 24.

**Detector slope.** A 10 uA follower of 20 um was not deep enough in weak inversion, and its gate
capacitance ate the tone, so the slope was 3.1 mV/dB. A density of 0.25 uA/um with the body tied
to the source gives 3.64 mV/dB at tt. Our first estimate of 4.6 mV/dB assumed the full 63 mV on
the gate and an ideal slope factor.

**Detector slope with the core's real output.** The detector bench had driven the detector from
an ideal source set for +1 dB of core gain and biased it from ideal 10 uA sources. With the
whole chip, the reference's real currents and -15 dBm at rf_in, the slope was 2.65, 3.13 and
2.42 mV/dB at tt, slow_cold and fast_hot, against 3. Scratch runs of the follower alone at
fast_hot (not kept) showed that no length, width or lvt variant of one follower with about
50 mV on its gate reaches 3 mV/dB. The quiet reference follower was therefore replaced by a
pfet follower that also takes the tone, whose shift has the opposite sign, so vdet - vref moves
by both, which clears 3 mV/dB at every corner for 40 uA of supply current.

**Detector and sampling noise.** A scratch `.noise` estimate (not a project bench) put the
follower and sink noise on a 0.5 pF hold at about 0.7 mV at 3 sigma. The follower, its
capacitors and its current were scaled up by 4 and the comparator's input capacitors raised to
2 pF. The same scratch estimate then gives 0.52 mV at 3 sigma above 1 MHz, since auto-zero
removes the slower part. Transient runs are noiseless, so this part of the comparator error is
not in any simulated figure.

**Latch kickback turned wiring imbalance into offset.** The first drawing of the comparator
ordered its tracks by name in one channel, and the extracted trip point read +1.72 mV at tt
against 0.15 mV on the schematic. The latch edge pulls outp and outn down by about 0.4 V
together, so each fF of imbalance between them is about 0.2 mV at the input. The layout is now
mirrored about its axis, rows and channels alike, each pair of nets shares one track split at
the axis, and pairs that cross sit between vss and vdd shield tracks.

**Output wiring slowed the recovery from the detector's swing.** With tracks across the whole
width each preamp output carried 79 fF, and the trip point read 0.57 mV at tt. Ending the load
chains on top, placing the columns beside their rows and running tracks only to their own
columns brought the outputs to about 40 fF and the trip point to 0.27 mV (`signoff sim
signoff/comparator.toml comparator_block --corner tt`).

**Load chains shorted in the layout.** Joints drawn through the supply ends of the series load
resistors shorted two inner nodes of the chains. LVS caught it, and the pinned ends are now
kept out of the joints.

**Comparator bench on typed-in levels.** The trip-point bench drove the comparator from sources
at 0.57 V with no swing at the changes of state. It now takes the levels from a detector on the
reference and adds the detector's swing at each change of state, as a scratch whole-chip run at
tt showed it (vdet - vref falls by 20 mV within 25 ns and is back within 0.1 mV after 100 ns).
The same scratch run at slow_cold swung by 24 to 27 mV and left 0.9 mV at the latch, which the
bench does not copy, so its slow_cold figure is optimistic. The calibration transient sees the
real swing at every corner.

**The stability bench needed the comparator's inner cells.** It placed the preamp and the latch
as subcircuits of their own, which the drawn comparator's flat extraction does not have. The
bench now cuts the auto-zero loop in a copy of the netlist, between the four switches and the
preamp outputs, and injects there as before.

## Model

**Degenerate lead network fit.** lead_m's admittance alone cannot separate the T's middle
capacitance, its first capacitor and the drain conductance. The fit now holds the drain
conductance at the lag drain's off value, since both come from the same R_D drawing.

**One power law for gm.** With the current DAC, one power law of gm against current was 0.16 dB
off at code 8, because velocity saturation bends the exponent from 0.63 to 0.48. That model used
a law quadratic in log-log. Since the trim became slices at one current density, the model
takes gm against the number of fingers on instead.

**Feedback through the cascode.** Leaving out the drain-to-input term (about -j63 uS) put the
model's gain 0.03 to 0.13 dB high.

**Slow bias sweep.** gmin stepping failed at each of the 16 codes of the old model's bias sweep,
which took 21 s. The model now needs the bias at code 8 only, from one operating point.

**Noise source at 317 K.** Under ngbehavior=hsa an instance `temp` acts as a shift from the
circuit temperature, so `temp=16.85` put the noise bench's source at 317 K and read the noise
figure 0.39 dB low. The bench now sets `dtemp=-10.15`, which gives 290 K at 27 C.

**Checks that could not fail.** The transistors' phase difference moves by under a degree over
all 16 codes at 2.4 GHz, so a model that ignored the code would have passed the held-out phase
row. The model is now also compared at 2.3 and 2.5 GHz at the held-out codes, where the phase
difference moves by about 9 degrees across the band, and on the noise figure of the
transistors' own `.noise` run.

**A model fault caught at one corner.** `lead_cap_digit` moved the model's phase to 78.9 degrees
at tt and 82.5 at slow_cold and failed only at fast_hot. `lag_coil_copied` gives the lag coil
the lead coil's 11.287 nH, as a line copied and renamed would, and moves `model_phase` to 116.7
to 122.0 degrees at the three corners (a patched scratch copy, `signoff sim signoff/gwaps.toml
model`).

**A test that depended on the host.** `test_a_stiff_supply_is_no_supply` put 1 F of decoupling,
1.5e10 S at 2.4 GHz, beside loads of 0.01 S. The solve's condition number was about 3.6e12, and
on an AMD EPYC host the result differed by 1.4e-6 against a tolerance of 1e-6. The test now uses
1 mF, and a second test checks that the supply's pull falls as 1/C between 1 nF and 1 uF.

## Calibration bench

**The SAR ran at twice the clock rate.** With an adc_bridge of two thresholds, the clock's 1 ns
edges spend time between them, and ivlng takes that unknown state as an extra edge. The bridge
now has one threshold at vdd/2, and the d_cosim probe with 2 ns edges gives `ready` at the same
time as with 0.1 ns edges.

**Slices drained the cascode bias.** Switching all slices on at once drew their cascode gates'
charge from vcas, which fell by 0.43 V and was still 47 mV low at tt and 137 mV low at slow_cold
120 ns later, when the SAR latches (scratch run of a 0 to 8 step on the extracted core). vcas is
now fed at about 70 uA through 6.4 kohm with 16 um diodes, and the slice gate capacitors went
from 0.2 pF to 50 fF, which leaves microvolts of error at the latch (`slice_step`).

**Breakpoint grid cost more than it saved.** A 20 ps grid of breakpoints over the search's
decisions made the transient slower than a uniform 20 ps step, because ngspice restarts at first
order with a tenth of the spacing after each breakpoint. A tone on a spare capacitor, switched
on only over those spans, holds the step there instead.

**Coarse step biased the search.** With a 40 ps maximum step through the search, the tt run held
code 5 with 0.452 dB of gain mismatch. Its waveform showed the tone at rf_out 0.2 dB lower in
the lag state and 0.05 dB higher in the lead state than the S-parameters give, because the
trapezoidal rule runs the networks at a higher frequency, where the lead path is the louder.
The pacing tone now also covers the 60 ns before each auto-zero opening and each latch, and the
bench fails if a decision ran at a coarser step.

**The first decision was biased against the lead.** Mismatch sample 1 at tt held code 8 with
0.58 dB of gain mismatch, although its lead state was 0.5 dB louder at that trial code. Before
the first auto-zero the comparator's input capacitors float from power-up, about 0.4 V below
their auto-zero level. Closing az put that charge back onto the detector's hold capacitors, and
the preamp's common mode settled with a time constant of about 300 ns, far longer than the
two-cycle auto-zero. The stored lag level was therefore still moving, and the first decision
read up to 0.5 dB against the lead (0.3 dB at tt, where it held code 8 instead of 7). az is now
held closed through the SAR's settling wait, so the first auto-zero starts from its own
operating point. It costs no clock cycle. `doc/attempts/gain_mismatch.md` has the figures.

**One pacing tone stepped too finely.** A single tone's truncation error changes over its
cycle, so the steps it allows swing by about half. To keep the largest step under 20 ps it had
to run at 12 GHz (at 8 GHz the steps reached 25 ps), and the fine spans then ran at 11 ps, over
half of the transient's timepoints (tt run of the calibration bench). Two 7.5 GHz tones in
quadrature, on two spare capacitors, give an even 16 to 19 ps.

**Repeated times in the transient.** The new auto-zero measure refused the tt record, because
59 points sat closer together than the ten digits that wrdata prints and read as equal times.
The calibration bench now keeps the first of equal times before it measures anything.

**S-parameters of a dead chip.** The S-parameter deck reused the transient's supply, whose DC
value is 0 V, so both states read -75 dB. Each deck now gives the supply its own source value.

**Nothing tied the held code to the RF levels.** The bench saved no detector or comparator node,
so a systematic decision error of up to about 0.35 dB would have passed `gain_mismatch`. The
bench now takes the S-parameters at the held code's neighbours as well, in the same mismatch
draw, and `held_code_best` fails when a neighbour is closer to balance by more than the
comparator's 0.23 dB budget.

**The detector's swing biased the search at slow_cold.** With the drawn comparator the slow_cold
run held code 11 with the lead 0.31 dB louder, where code 10 was within 0.08 dB, and
`held_code_best` failed by 0.001 dB (`signoff run signoff/gwaps.toml`). The detector swings by
24 to 27 mV at each change of state at slow_cold and had 0.9 mV left when the latch fired,
three cycles after the change to lead, while the lag level was stored five cycles after its
own change. Auto-zero now opens four cycles after the change to lag and the latch fires four
cycles after the change to lead, in the same ten cycles a step, so both levels carry the same
remainder of the swing. The slow_cold run now holds code 9, within 0.055 dB of its better
neighbour.
