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
`signoff run crossed/crossed.toml -j 2` and then the script. The core, the trim DAC, the
detector and the comparator are simulated from their extractions and the reference from its
schematic, as in `signoff/gwaps.toml`. The status is signoff's verdict on the
worst value of each row, in its own words, which says "on the schematic" while any block is a
schematic. A bench that gave no figure at a corner is shown as "none", which signoff counts as a
failure.

| Row | Figure | Limit | Unit | ss_1v62_85c_rchigh | ff_1v62_85c_rclow | ff_1v98_m40c_rclow | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh | Status |
|---|---|---|---|---|---|---|---|---|---|
| phase_difference | core_sp.phase_diff_deg | 78 to 102 | deg | 89.9 | 89.7 | 90.7 | 91.0 | 89.0 | met on the schematic |
| s21_lag | core_sp.s21_lag_min_db | at least -2 | dB | -0.357 | -0.54 | -0.647 | -1.03 | 0.544 | met on the schematic |
| s21_lead | core_sp.s21_lead_min_db | at least -2 | dB | -0.929 | 0.35 | 0.571 | 0.072 | 0.0844 | met on the schematic |
| s11 | core_sp.s11_max_db | at most -7 | dB | -16.3 | -23.8 | -25.2 | -25.2 | -16.1 | met on the schematic |
| s22 | core_sp.s22_max_db | at most -7 | dB | -9.94 | -10.1 | -10.1 | -10.0 | -9.99 | met on the schematic |
| ground_pull | core_sp.ground_shift_deg | at most 2 | deg | 1 | 0.948 | 0.956 | 0.988 | 0.979 | met on the schematic |
| trim_up | trim.trim_up_db | at least 1.5 | dB | 1.56 | 1.48 | 1.54 | 1.58 | 1.54 | missed on the schematic |
| trim_down | trim.trim_down_db | at least 1.5 | dB | 1.72 | 1.67 | 1.71 | 1.73 | 1.71 | met on the schematic |
| trim_step | trim.trim_step_max_db | at most 0.25 | dB | 0.232 | 0.218 | 0.229 | 0.235 | 0.229 | met on the schematic |
| psrr_dc | bias.psrr_dc_db | at least 26 | dB | 31.3 | 31.4 | 29.0 | 29.4 | 31.4 | met on the schematic |
| psrr_10mhz | bias.psrr_10mhz_db | at least 20 | dB | 25.3 | 26.6 | 24.5 | 24.1 | 26.0 | met on the schematic |
| reference_startup | startup.ref_start_ns | at most 500 | ns | 326.0 | 384.8 | 266.6 | 323.4 | 273.9 | met on the schematic |
| reference_final | startup.ref_final_error_pct | at most 5 | % | 0.000544 | 0.000306 | 0.000522 | 0.000298 | 0.000438 | met on the schematic |
| detector_slope | detector.det_slope_mv_per_db | at least 3 | mV/dB | 4.14 | 3.63 | 4.59 | 4.53 | 5.07 | met on the schematic |
| comparator_trip | comparator.cmp_trip_mv | -0.7 to 0.7 | mV | 0.0159 | -0.072 | -0.05 | -0.0671 | -0.011 | met on the schematic |
| preamp_stability | stability.preamp_pm_deg | at least 60 | deg | 98.3 | 101.7 | 99.6 | 94.6 | 102.9 | met on the schematic |

The run ended with FAIL.
