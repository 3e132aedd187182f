# Crossed corners

The three locked corners move process, supply, temperature and the passives together: tt,
slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C,
resistors and capacitors low). The specification's ranges also allow them to move against each
other, and some figures are worst there. The phase, for example, depends on R_D against fixed
coils, so the hot corners with high resistors pull it down and the cold ones with low resistors
push it up.

Each block's shortest bench is therefore also run at five crossings. They are judged by a
configuration of their own, `crossed/crossed.toml`, which stays out of `signoff/` so that CI
does not run it. Its limits are copied from the specification's rows and from the project rows
of `signoff/gwaps.toml`, and the locked corners are not repeated in it. The core is judged at
trim code 8 from `core_sp`, because the calibration, the model, noise and compression are not
run at these corners. No mismatch samples are drawn here either.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v62_85c_rchigh | ss | 1.62 V | 85 C | high |
| ff_1v62_85c_rclow | ff | 1.62 V | 85 C | low |
| ff_1v98_m40c_rclow | ff | 1.98 V | -40 C | low |
| ss_1v62_m40c_rclow | ss | 1.62 V | -40 C | low |
| ff_1v98_85c_rchigh | ff | 1.98 V | 85 C | high |

## Results

The table below is written by `crossed/table.py` from the last run of `make crossed`, which runs
`signoff run crossed/crossed.toml -j 2` and then the script. The core is simulated from its
extraction and the other blocks from their schematics. The status is signoff's verdict on the
worst value of each row, in its own words, and a bench that gave no figure at a corner is shown
as "none", which signoff counts as a failure.

| Row | Figure | Limit | Unit | ss_1v62_85c_rchigh | ff_1v62_85c_rclow | ff_1v98_m40c_rclow | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh | Status |
|---|---|---|---|---|---|---|---|---|---|
| phase_difference | core_sp.phase_diff_deg | 78 to 102 | deg | 90.0 | 89.8 | 90.8 | 91.1 | 89.1 | met on the schematic |
| s21_lag | core_sp.s21_lag_min_db | at least -2 | dB | 0.124 | -0.334 | -0.453 | -0.724 | 0.956 | met on the schematic |
| s21_lead | core_sp.s21_lead_min_db | at least -2 | dB | -0.49 | 0.558 | 0.795 | 0.308 | 0.535 | met on the schematic |
| s11 | core_sp.s11_max_db | at most -7 | dB | -16.4 | -23.9 | -25.2 | -25.3 | -16.2 | met on the schematic |
| s22 | core_sp.s22_max_db | at most -7 | dB | -12.0 | -12.2 | -12.1 | -12.0 | -12.1 | met on the schematic |
| ground_pull | core_sp.ground_shift_deg | at most 2 | deg | 0.944 | 0.875 | 0.88 | 0.913 | 0.922 | met on the schematic |
| trim_up | trim.trim_up_db | at least 1.5 | dB | 1.56 | 1.49 | 1.56 | 1.58 | 1.56 | missed on the schematic |
| trim_down | trim.trim_down_db | at least 1.5 | dB | 1.72 | 1.68 | 1.74 | 1.73 | 1.73 | met on the schematic |
| trim_step | trim.trim_step_max_db | at most 0.25 | dB | 0.233 | 0.22 | 0.231 | 0.235 | 0.231 | met on the schematic |
| psrr_dc | bias.psrr_dc_db | at least 26 | dB | 31.9 | 23.6 | 33.3 | 32.2 | 36.0 | missed on the schematic |
| psrr_10mhz | bias.psrr_10mhz_db | at least 20 | dB | 22.8 | 17.4 | 24.8 | 21.7 | 27.3 | missed on the schematic |
| reference_startup | startup.ref_start_ns | at most 500 | ns | 274.3 | 241.4 | 85.1 | 164.6 | 286.5 | met on the schematic |
| reference_final | startup.ref_final_error_pct | at most 5 | % | 0.000558 | 0.0013 | 9.78e-05 | 0.000221 | 0.000482 | met on the schematic |
| detector_slope | detector.det_slope_mv_per_db | at least 3 | mV/dB | 4.67 | 3.87 | 4.89 | 4.96 | 5.59 | met on the schematic |
| comparator_trip | comparator.cmp_trip_mv | -0.7 to 0.7 | mV | 0.00122 | 0.00122 | -0.00122 | -0.00122 | 0.011 | met on the schematic |
| preamp_stability | stability.preamp_pm_deg | at least 60 | deg | 102.1 | 103.7 | 102.1 | 98.0 | 104.4 | met on the schematic |

The run ended with FAIL.
