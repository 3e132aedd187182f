Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at
the worst corner with real loads. Later sets of cases came from a reading of the plan and the
specification after the first landing, from the work on the trim, the crossed corners and the
drawn core, and from one more reading of the changed plan by hand, with no simulation. Each row
gives the failing case, how bad it was, what was done about it, and the run that now shows it.
A run is ``signoff sim signoff/gwaps.toml BENCH --corner CORNER --samples 0`` unless the row
says otherwise, and every bench simulates the extracted core.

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
     - A 12 GHz pacing tone on a spare capacitor holds the step under 20 ps for the 60 ns
       before each auto-zero opening and each latch, and the bench fails if a decision ran at
       a coarser step.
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
       and its supply rejection falls to 24.3 dB at DC and 18.0 dB at 10 MHz.
     - medium
     - Not fixed. Its cascode bias cannot rise there without taking the headroom that the
       beta multiplier's pfets need at slow_cold. Listed in ``signoff/pending``.
     - ``make crossed``.
