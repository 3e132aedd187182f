Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at
the worst corner with real loads. A second set of cases came later from a reading of the plan
and the specification. Each row below gives the failing case, how bad it was, what was done
about it, and the run that now shows it. Figures name their run; a run is
``signoff sim signoff/gwaps.toml BENCH --corner CORNER`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - An input device of 120 um at 4.5 mA gives only 25 to 36 mS, and the gate coupling
       divider was missing from the gain budget, so S21 came out near -3.4 dB.
     - high
     - Input device of 360 um (72 fingers) with an nfet_01v8 cascode and a 5 pF coupling
       capacitor. The budget counts the divider.
     - ``core_op`` at tt prints the on amplifier's gm in each state, held to at least 50 mS by
       the project rows ``amplifier_gm_lag`` and ``amplifier_gm_lead``. At tt it gives 53.9 mS in both states at 4.61 mA.
   * - 2
     - The search keeps the highest code at which the lead is not louder, so the held error
       reaches a whole step, and with 1 mV of comparator error the total is 0.50 to 0.67 dB.
     - high
     - A half-step DAC cell switches on with ``ready`` and centres the held error. The
       comparator is budgeted at 0.7 mV (3 sigma) against a 3 mV/dB detector slope.
     - ``detector`` prints ``det_slope_mv_per_db`` (3.64, 3.93 and 3.44 mV/dB at tt, slow_cold and fast_hot, held to at least 3 mV/dB by the project row ``detector_slope``). ``comparator`` over five
       seeds prints ``cmp_trip_mv`` (-0.101 to +0.074 mV, held within 0.7 mV by the project row ``comparator_trip``). The logic bench holds a lag level of
       0.9 step above the held level of code 8 to code 9. The rows gain_mismatch and
       gain_mismatch_samples judge the whole loop.
   * - 3
     - A fixed ratio per code assumed gain follows I^0.6. With an exponent near 0.45 the span
       falls short, and one ratio that meets the span oversteps at slow_cold.
     - high
     - Cascoded amplifiers and replicas, and 15 thermometer cells sized from a simulated curve
       of lead S21 against current.
     - ``trim`` at every corner (0.232 dB largest step at tt, but 0.322 and 0.342 dB at slow_cold and fast_hot, so these rows stand on the pending list with ``doc/attempts/trim_corners.md``) and the row trim_step_samples.
   * - 4
     - R_D and the MIM move the same way at the locked corners, so the phase shifts of the on
       and off paths add, and the difference reaches 76.9 and 102.1 degrees.
     - high
     - Cascoded amplifiers, R_D drawn wide and long, and the six network values solved for the
       best worst case over the three corners.
     - ``core_sp`` at slow_cold and fast_hot (82.6 to 98.2 degrees over the three corners with the corner bias currents; the calibration bench gives 83.7 to 98.3 degrees with the held code). The rows phase_difference and
       function at every corner close it once the core is extracted.
   * - 5
     - Auto-zero opening on the edge that switches the state stores a level that the falling
       lag current has already lifted, 0.3 to 0.6 dB in the direction of a louder lead.
     - medium
     - ``az`` opens one full cycle before the state changes.
     - The logic bench checks every step, and the calibration bench prints ``az_lead_ns``,
       held to at least 39 ns by the project row ``autozero_lead``. The planted fault
       ``az_same_edge`` must fail the logic bench.
   * - 6
     - At slow_cold the die never quite reaches 1.62 V behind the package, so a crossing
       measured on the die never happens.
     - medium
     - The calibration and startup benches time the crossing at the ideal source, ahead of
       the package, and fail when it was not found.
     - ``calibration`` and ``startup`` print ``supply_cross_ns`` and their times at every
       corner.
   * - 7
     - The calibration transient is 5 to 10 minutes a run, and faults aimed at it would rerun
       it at every corner, so CI would overrun its aim.
     - medium
     - Noise and compression run at code 8 without a calibration, and every fault aims at a
       short bench.
     - One calibration run at slow_cold took about 25 minutes of wall time with one other run beside it (``signoff sim signoff/gwaps.toml calibration --corner slow_cold --samples 0``). The whole CI run (``.ci/run`` on a fresh clone with an empty HOME, 8 cores) took 1660 s, with the eight calibration runs side by side.
   * - 8
     - The noise budget left out both drain loads, which with the termination give 6.2 to
       6.7 dB against the 6 dB stretch row.
     - medium
     - None in this cut; only more gm, and so more power, would recover it. The stretch row is
       expected to print as unmet.
     - ``noise`` at tt lists the termination and both drain loads (7.95 dB, with the device at 3.2 of F - 1, the termination at 0.94 and each drain load at about 0.38).
   * - 9
     - A start-up branch that works only on fast edges leaves the reference dead after a slow
       ramp, yet the final current is then reached at once and the start-up time reads 0 ns.
     - high
     - The startup bench also compares the final current after each ramp with the started
       state of that corner.
     - ``startup`` prints ``ref_final_error_pct``, held to at most 5% by the project row
       ``reference_final``. The fault ``startup_sense_ngate`` leaves the reference dead after the 20 us ramp at slow_cold (99.96% low) and must fail this row.
   * - 10
     - Phase, S21, S11 and S22 are bound to the extracted core, but the schematic core alone
       can pass them, while wiring at ``lag_a`` could move the phase by 5 degrees.
     - high
     - Not built yet. The core will be drawn and judged by a configuration of kind analog that
       runs the S-parameter benches with the extracted core at every corner. The rows stay on
       the pending list until then.
     - Nothing yet; the layout stands on the pending list.
   * - 11
     - With ``clk`` stopped after ``ready``, a registered state select would ignore
       ``sel_lead``, and benches that keep the clock running would never see it.
     - medium
     - ``lag_on`` and ``lead_on`` follow ``sel_lead`` through gates once ``ready`` is high, so
       the clock may stop.
     - The logic bench stops the clock high and low and toggles ``sel_lead`` at each level.
