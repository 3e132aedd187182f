Design review
=============

Before any circuit was drawn, we worked concrete cases through the first sizing of each block
at the worst corner with real loads. Later cases came from reading the first landing's circuits
and benches against the specification's limits, from the work on the trim, the crossed corners
and the drawn core, and from reading the changed circuits once more without simulating them.
Each row gives the failing case, how bad it was, what was done about it, and the run that now
shows it. A run is ``signoff sim signoff/gwaps.toml BENCH --corner CORNER --samples 0`` unless
the row says otherwise, and every bench simulates the extracted core, trim DAC, detector and
comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An input device of 120 um at 4.5 mA gives only 25 to 36 mS, and the gate coupling
       divider was missing from the gain budget, so S21 came out near -3.4 dB.
     - high
     - Input devices of 428 fingers of 0.84 um with an nfet_01v8 cascode and a 5 pF coupling
       capacitor. The budget counts the divider.
     - ``core_op`` at tt, held to at least 50 mS by ``amplifier_gm_lag`` and
       ``amplifier_gm_lead``.
   * - 2
     - The search keeps the highest code at which the lead is not louder, so the held error
       reaches a whole step, and with 1 mV of comparator error the total is 0.50 to 0.67 dB.
     - high
     - A half slice switches on with ``ready`` and centres the held error. The comparator is
       budgeted at 0.7 mV (3 sigma) against a detector slope of at least 3 mV/dB.
     - ``detector`` at every corner (``detector_slope``), ``comparator`` over five seeds
       (``comparator_trip``), the logic bench's case of a lag level 0.9 step above code 8,
       and the rows gain_mismatch and gain_mismatch_samples.
   * - 3
     - A fixed ratio per code assumed gain follows I^0.6. With an exponent near 0.45 the span
       falls short, and one ratio that meets the span oversteps at slow_cold.
     - high
     - The current DAC was replaced by slices of the lead amplifier at one current density
       (rows 12 and 13).
     - ``trim`` at every corner and over ten samples at tt.
   * - 4
     - R_D and the MIM move the same way at the locked corners, so the phase shifts of the on
       and off paths add, and the difference reaches 76.9 and 102.1 degrees.
     - high
     - Cascoded amplifiers, and the network values solved for the best worst case over the
       three corners and five crossings on the extracted core (row 17).
     - ``core_sp`` at every corner, ``signoff run signoff/core.toml`` (core_phase),
       ``make crossed``, and the rows phase_difference and function.
   * - 5
     - Auto-zero opening on the edge that switches the state stores a level that the falling
       lag current has already lifted, 0.3 to 0.6 dB in the direction of a louder lead.
     - medium
     - ``az`` opens one full cycle before the state changes.
     - The logic bench checks every step, and ``calibration`` prints ``az_lead_ns``, held to
       at least 39 ns by ``autozero_lead``. The fault ``az_same_edge`` fails the logic bench.
   * - 6
     - At slow_cold the die never quite reaches 1.62 V behind the package, so a crossing
       measured on the die never happens.
     - medium
     - The calibration and startup benches time the crossing at the ideal source, ahead of
       the package, and fail when it was not found.
     - ``calibration`` and ``startup`` print ``supply_cross_ns`` at every corner.
   * - 7
     - The calibration transient is 5 to 10 minutes a run, and faults aimed at it would rerun
       it at every corner, so CI would overrun its aim.
     - medium
     - Noise and compression run at code 8 without a calibration, and every fault aims at a
       short bench.
     - The recorded CPU time of the whole CI run (row 15).
   * - 8
     - The noise budget left out both drain loads, which with the termination give 6.2 to
       6.7 dB against the 6 dB stretch row.
     - medium
     - None; only more gm, and so more power, would recover it. The stretch row prints as
       unmet.
     - ``noise`` at tt. Its breakdown by device was taken on the schematic in the first
       landing; the extracted core does not keep the schematic's device names.
   * - 9
     - A start-up branch that works only on fast edges leaves the reference dead after a slow
       ramp, yet the final current is reached at once and the start-up time reads 0 ns.
     - high
     - The startup bench also compares the final current after each ramp with the started
       state of that corner.
     - ``startup`` prints ``ref_final_error_pct``, held to at most 5% by
       ``reference_final``. The fault ``startup_sense_ngate`` fails this row.
   * - 10
     - Phase, S21, S11 and S22 are bound to the extracted core, but the schematic alone could
       pass them, while wiring at ``lag_a`` could move the phase by 5 degrees.
     - high
     - The core is drawn by ``layout/draw_core.py``. ``signoff/gwaps.toml`` gives it its
       layout, so every bench simulates the extracted core.
     - ``signoff run signoff/core.toml`` (DRC, LVS and core_phase) and every RF row of
       ``signoff/gwaps.toml``.
   * - 11
     - With ``clk`` stopped after ``ready``, a registered state select would ignore
       ``sel_lead``, and benches that keep the clock running would never see it.
     - medium
     - ``lag_on`` and ``lead_on`` follow ``sel_lead`` through gates once ``ready`` is high.
     - The logic bench stops the clock high and low and toggles ``sel_lead`` at each level.
   * - 12
     - With 72 whole fingers of 5 um, a slice of two fingers gives trim_up of 1.30 dB at
       fast_hot, and one of three fingers a step of 0.33 dB.
     - high
     - One finger of 0.84 um in both amplifiers and both replicas, 428 fingers at code 8, and
       slices of 9 to 15 fingers from an integer search over the corners.
     - ``trim`` at every corner. ``doc/attempts/trim_corners.md`` keeps the three attempts.
   * - 13
     - A replica that gains current cells while the amplifier gains slices moves the density
       with the code, and the slopes at slow_cold and fast_hot differ by 26%.
     - high
     - Both replicas run at a fixed 250 uA, and each slice, switched at its own cascode gate,
       is a current cell at one density.
     - ``trim_step_samples``, ``trim_up_samples`` and ``trim_down_samples`` over ten samples.
   * - 14
     - A shared ground inductance is not common to both states. A ground like the supply's
       1 nH moved the phase difference by 10 degrees in a scratch run at tt.
     - high
     - The datasheet asks for about 45 pH of ground, every bench places one package model
       with it, and both amplifiers' sources meet vss on one bar in the layout.
     - ``core_sp`` prints ``ground_shift_deg``, held to at most 2 degrees by ``ground_pull``.
   * - 15
     - Eight calibration transients took most of 10,489 CPU-seconds on 2 cores, and a uniform
       40 or 50 ps step reads the phase step 1.1 or 1.75 degrees high.
     - medium
     - ngspice had cut trtol to 1 for the XSPICE devices, so ``xtrtol=7`` puts it back and
       KLU solves the matrix. The step is 40 ps except where row 23 needs 20 ps, which a pacing
       tone holds, because a 20 ps grid of breakpoints took four steps per 20 ps. The
       extracted core's fingers are merged, and one clkbuf_4 drives the SAR's clock tree.
     - The CPU time of the whole CI run, given with each landing.
   * - 16
     - With a fixed cascode bias, the input devices had 0.22 V across them at fast_hot, and the
       gain slope there was 7% below slow_cold's, which left no step size that fits.
     - high
     - Narrower vcas diodes raise vcas, so the input devices keep 0.41 V at every corner.
     - ``trim`` at fast_hot (trim_up) and ``core_op`` at tt (``vmid_lag_v``).
   * - 17
     - At the crossings the phase came within about 2 degrees of its limits before layout, and
       the drawn core's wiring moved it by 6 to 9 degrees in each state.
     - high
     - The seven network values, the input coil and the termination were solved on the
       extracted core over the three corners and five crossings.
     - ``core_sp`` at every corner and ``make crossed`` (``doc/crossed_corners.md``).
   * - 18
     - The detector bench drove the detector from an ideal +1 dB source with ideal bias
       currents. With the real chip the slope was 2.42 mV/dB at fast_hot, against 3.
     - high
     - The detector, comparator and stability benches take their currents from ``bias_ref``,
       the detector bench drives the whole chip, and the reference follower is now a pfet
       follower that takes the tone with the opposite sign.
     - ``detector`` at every corner (``detector_slope``) and at the crossings.
   * - 19
     - The extracted core's gates and wiring put S11 at -6.8 dB at tt and -6.3 dB at
       slow_cold.
     - high
     - A shunt coil of 3.38 nH (Q = 10) at rf_in, outside the core, and a 73 ohm termination.
     - ``core_sp`` at every corner and the row s11.
   * - 20
     - Magic extracts 1,500 single-finger devices, and every simulation of the extracted core
       ran about 20 times slower.
     - medium
     - ``layout/merge_fingers.py`` merges parallel fingers back into one device. signoff checks
       that the merged netlist matches the schematic.
     - ``tests/test_merge_fingers.py`` and the pex item of ``signoff/core.toml``.
   * - 21
     - Turning on all slices at once drew their cascode gates' charge from vcas, which dropped
       by 0.43 V and was still 47 mV low at the latch at tt and 137 mV at slow_cold.
     - high
     - vcas is fed at about 70 uA through 6.4 kohm with wider diodes, and the slice gate
       capacitors are 50 fF.
     - ``slice_step`` at every corner, held to at most 2 mV at the latch by
       ``slice_settling``.
   * - 22
     - By hand, a slice of 1.1 to 1.8 um2 has a current sigma of 2.8 to 5%, so some step would
       pass 0.25 dB in most mismatch samples.
     - high
     - None beyond the sizing. Ten simulated samples at tt give a step sigma of about
       0.004 dB, well below the hand estimate.
     - ``trim_step_samples`` over ten samples at tt.
   * - 23
     - A coarse step through the search runs the tone fast, and the lead-minus-lag gain that
       the comparator sees moves by 0.2 to 0.4 dB at a 50 ps step.
     - high
     - Pacing tones on spare capacitors hold the step under 20 ps for the 60 ns before each
       auto-zero opening and each latch, and the bench fails if a decision ran at a coarser
       step.
     - ``calibration`` at every corner and over five samples (gain_mismatch and
       gain_mismatch_samples).
   * - 24
     - The planted fault ``lead_cap_digit`` patched only the schematic, which no longer reaches
       the extracted netlist that the benches simulate.
     - medium
     - The layout script reads every size from ``cells/core.sp``, and the fault rebuilds the
       layout and its extraction.
     - The fault ``lead_cap_digit`` fails ``model_phase``.
   * - 25
     - At ff, 1.62 V, 85 C with R and C low, the reference's output cascode leaves saturation
       and its supply rejection falls to 23.6 dB at DC and 17.4 dB at 10 MHz.
     - medium
     - Not fixed. Its cascode bias cannot rise there without taking the headroom that the
       beta multiplier's pfets need at slow_cold. Listed in ``signoff/pending``.
     - ``make crossed``.
   * - 26
     - The model bench fitted the lead amplifier at codes 0, 8 and 15 and compared the phase
       only there, so it agreed by construction. At the other codes its lead-minus-lag gain was
       0.12 dB off at tt, because the drain loads returned to the chip's ground with no
       decoupling and no supply lead.
     - medium
     - The model has vdd as a node of its own, with the decoupling from a block run at the same
       corner and the package's supply lead. Finger counts come from the extracted core. The
       bench compares all 16 codes with the transistors and reports the worst phase and gain
       errors over the 13 codes that its block runs did not use.
     - ``model`` at every corner, held by ``model_agreement``, ``model_phase_held_out`` and
       ``model_gain_held_out``, and ``tests/test_model.py``. The fault ``lead_cap_digit`` still
       fails ``model_phase`` (at fast_hot).
   * - 27
     - ``measure.az_lead_times`` paired each fall of az with the next state change only. Had az
       opened just after a change on the same clock edge, it would have read about 160 ns and
       passed.
     - medium
     - At every change of lag_on or lead_on the figure is how long az has been low, and it is
       negative when az is still high.
     - ``tests/test_measure.py`` (az falling 40 ns before a change reads 40 ns, 0.1 ns after it
       reads -0.1 ns) and ``autozero_lead`` in ``calibration``.
   * - 28
     - The logic bench's unknown check tested the 21 outputs as one concatenation, and Icarus
       reported it unknown while every output printed 0 or 1 (143 false failures under
       ``az_same_edge``).
     - medium
     - Each output is tested on its own, in the reset test and at every cycle.
     - The fault ``az_no_reset`` (az left out of the reset) fails ``logic_bench`` on four
       unknown outputs, and ``az_same_edge`` now fails only on the auto-zero rule.
   * - 29
     - The logic bench's auto-zero check relied on lag_on updating one delta cycle after az.
     - low
     - The check runs 1 ps after each change of state, and the outputs are sampled halfway
       through the cycle, so the order of events at a clock edge does not matter.
     - ``logic`` and the fault ``az_same_edge``.
   * - 30
     - The logic bench checked hand-typed expected codes for a few lag levels.
     - medium
     - A reference model of the search in the testbench checks every output at every cycle,
       over all 16 target codes on both sides of the half step and both ends of the range, and
       the bench fails if a step never saw both decisions.
     - ``logic`` (``logic_bench``).
   * - 31
     - With no clock or no output delays constrained, the flow's slack script read about 1e39
       ns or 30.4 ns and passed.
     - high
     - ``flow/slack.tcl`` runs OpenROAD's ``check_setup`` and fails on any unconstrained
       endpoint before it reads the slack.
     - ``flow`` (``logic_setup_slack`` and ``logic_hold_slack``).
   * - 32
     - The README's pins (clk, rst_n, sel_lead and ready) existed only in a deck that the
       calibration bench wrote as a string, so no netlist of the IP had them.
     - medium
     - ``cells/gwaps.sp`` holds ``gwaps`` with exactly those pins, with the analog blocks, the
       driver cells and the SAR in d_cosim, and the calibration bench places it.
     - ``calibration`` at every corner, and ``tests/test_calibration.py`` for the order of the
       blocks that both of its decks share.
   * - 33
     - A switching time read while the phase still moves at the end of its span, or over a
       non-finite sample, would have come out short or zero.
     - medium
     - ``measure.phase_settling_time`` fails when the phase moves more than its tolerance in
       the last ten tone periods, and on a non-finite sample.
     - ``tests/test_measure.py``.
   * - 34
     - ngspice writes points closer together than its printed precision, which read as repeated
       times, and the new auto-zero measure refused the record.
     - low
     - The calibration bench keeps the first of equal times.
     - ``calibration`` at every corner.
   * - 35
     - A single 12 GHz pacing tone held the fine spans at 11 ps steps, over half of the
       calibration transient's timepoints, because one tone's steps swing by half over its cycle.
     - low
     - Two 7.5 GHz tones in quadrature give steps of 16 to 19 ps, and the trim lines are driven
       by inv_1 cells from inverted logic outputs in place of buf_1 cells.
     - The fine-step check of ``calibration`` at every corner, and the CPU time of the CI run.
   * - 36
     - In the lead state the stability factor mu fell to 0.992 to 0.999 between 9.5 and 13.2
       GHz, where both ports reflect about 0.9, so some passive source and load could make the
       bit oscillate.
     - medium
     - An output damper of 92 ohm and 0.12 pF from rf_out to ground, outside the drawn core, at
       about 0.15 dB of in-band gain. The model takes its admittance from its own block run.
     - ``calibration`` at every corner, held to at least 1 by ``rf_stability``, and ``model``.
   * - 37
     - The first decision of the search read up to about 0.5 dB against the lead, because the
       first two-cycle auto-zero started from the power-up charge on the comparator's input
       capacitors. Sample 1 at tt held code 8 with 0.58 dB of mismatch, and the plain tt run
       held one code high.
     - high
     - az is held closed through the SAR's settling wait, at no cost in time, power, area or
       CPU.
     - The logic bench's az expectation, and ``calibration`` at every corner and over five
       samples (gain_mismatch and gain_mismatch_samples).
   * - 38
     - The lead replica's current came from the reference through an uncascoded pfet mirror
       in the trim DAC, whose Vsd followed vdd, so its supply rejection was 25.7 dB at DC
       and 18.2 dB at 10 MHz at tt, and the bias bench measured only the lag replica's
       current.
     - high
     - Both replicas are fed from cascoded outputs of the reference, and the trim DAC keeps
       only its slice switches. The bias bench prints the rejection of both currents under
       each row, so the worse is judged.
     - ``bias`` at every corner (psrr_dc and psrr_10mhz), and ``make crossed`` at the five
       crossings.
   * - 39
     - At ff, 1.62 V, 85 C with R and C low the weak diodes that set ncas and pcas ran in
       strong inversion, the output stack had 0.77 V for 0.70 V of saturation voltages, and
       the rejection fell to 23.6 and 17.4 dB.
     - high
     - The output cascodes have a bias of their own (pout) at twice xmp1c's density, the
       mirrors run at l = 1.5 um, and the diodes were resized, which was checked at
       slow_cold too. The start-up filter and kick were adjusted for the larger mirrors.
     - ``make crossed`` (bias and startup at the five crossings), and ``bias`` and
       ``startup`` at every corner.
   * - 40
     - The stability factor was computed at the held code only. In the lead state at
       fast_hot it fell with the code to 0.989 at code 15 near 13 GHz, and the extraction
       leaves out the cascode gates' inductance.
     - high
     - mu is judged in both states at codes 0, 8 and 15 and at the held code, with about 20
       pH from the bypass to the vcas pin and 80 pH on to the amplifiers' cascode gates,
       estimated from the drawn riser and bar. The output damper is 55 ohm and 0.29 pF,
       sized for code 15 at fast_hot.
     - ``calibration`` at every corner, held to at least 1 by ``rf_stability``, and
       ``tests/test_calibration.py`` for where the inductance is put.
   * - 41
     - The transistors' phase moves by under a degree over all codes at 2.4 GHz, so a model
       that ignored the code would pass the held-out phase row.
     - medium
     - The model is also compared at 2.3 and 2.5 GHz at the held-out codes, and on noise
       figure against the transistors' own .noise run.
     - ``model`` at every corner (``model_phase_band_held_out`` and ``model_noise_figure``).
   * - 42
     - The model fault lead_cap_digit failed its row only at fast_hot, by 0.85 degrees.
     - medium
     - A second fault, lag_coil_copied, gives the lag coil the lead coil's value and moves
       ``model_phase`` by 27 to 31 degrees at every corner.
     - ``signoff run signoff/gwaps.toml`` (faults).
   * - 43
     - Nothing tied the held code to the RF levels, so a systematic decision error of up to
       about 0.35 dB would have passed gain_mismatch.
     - medium
     - The calibration bench takes the S-parameters at the held code's neighbours in the
       same mismatch draw and prints how much closer to balance the better neighbour is.
     - ``calibration`` at every corner and over five samples (``held_code_best`` and
       ``held_code_best_samples``), and ``tests/test_measure.py``.
   * - 44
     - A model test put 1 F of decoupling beside loads of 0.01 S, a condition number of
       about 3.6e12, and failed by 1.4e-6 against 1e-6 on another host's LAPACK build.
     - medium
     - 1 mF of decoupling, and a test that the supply's pull falls as 1/C. The ground
       inductance test moved from 1e-18 to 1e-16 H for the same reason.
     - ``tests/test_model.py``.
   * - 45
     - Benches ran on typed-in conditions: ``core_op`` fed 250 uA at every corner where the
       reference gives 177 to 354 uA, the comparator bench's sources missed the detector's
       excursion at each change of state, and ``slice_settling`` named the wrong settling
       time.
     - medium
     - ``core_op`` takes its replica currents from the reference and its cascode gates from
       the trim DAC. The comparator bench follows the detector's real levels.
       ``slice_settling`` says that the trim lines change 360 ns before the latch.
     - ``core_op``, ``comparator`` and ``slice_step``.
   * - 46
     - Worst-case picks inside the startup, trim, core_sp, noise and compression decks had
       no test in either order.
     - low
     - The decks no longer pick. Each case is printed under its row's name, and signoff
       judges every value it reads. The crossed-corner table keeps the worst value of a row
       per corner, with tests in both orders.
     - Those benches at every corner, and ``tests/test_crossed_table.py``.
   * - 47
     - The first drawn comparator's tracks were ordered by name, and the latch's kickback
       turned their imbalance into +1.72 mV of offset at tt against 0.7 mV at 3 sigma.
     - high
     - The layout is mirrored about its axis, each pair of nets shares a split track, and
       crossing pairs sit between shields.
     - ``signoff run signoff/comparator.toml`` (``comparator_block_trip`` over five
       samples), and ``comparator`` in the whole circuit.
   * - 48
     - The stability bench placed the preamp and the latch as subcircuits of their own,
       which the drawn comparator's flat extraction does not have, so the bench could not
       run on the drawn block.
     - medium
     - The bench cuts the auto-zero loop in a copy of the netlist between the switches and
       the preamp outputs, in the extraction and in the schematic alike.
     - ``stability`` at every corner, and ``tests/test_stability.py``.
   * - 49
     - With the drawn reference's extraction in the whole circuit the 10 MHz supply
       rejection is 19.1 dB at tt and 16.3 dB at slow_cold, because a fifth of each bias
       line's wiring capacitance lands on vss.
     - high
     - None yet. The whole circuit keeps the reference's schematic, and the integration
       stands in ``signoff/pending``.
     - Scratch copies of ``signoff/gwaps.toml`` with the layout key,
       ``doc/attempts/psrr_extracted_reference.md``.
   * - 50
     - With 100 pH lumped in series with the cascode bypass, the drawn trim DAC's vcas
       wiring and wells sat on the gates' side and rang with it, and mu fell to 0.80 at 20
       GHz at code 0.
     - medium
     - The bench places the inductance as drawn, about 20 pH from the bypass to the vcas pin
       where the trim DAC joins and 80 pH on to the amplifiers' cascode gates.
     - ``calibration`` at every corner (``rf_stability``), and
       ``tests/test_calibration.py``.
   * - 51
     - With the drawn comparator the slow_cold search held code 11 with the lead 0.31 dB
       louder, where code 10 was within 0.08 dB, because the latch fired three cycles after
       the change to lead while the lag level was stored five cycles after its own change,
       and the detector's larger swing at slow_cold had not died away.
     - medium
     - Auto-zero opens four cycles after the change to lag and the latch fires four cycles
       after the change to lead, within the same ten cycles a step.
     - ``calibration`` at every corner and over five samples (``held_code_best``), the logic
       bench, and ``comparator``.
   * - 52
     - The merge wrote each finger group as one summed-width device, which the kit simulates
       unlike its fingers, so S21 read 0.07 dB low at tt.
     - low
     - One finger with m and mult set to the finger count.
     - ``merged_s21`` at every corner, and ``tests/test_merge_fingers.py``.
