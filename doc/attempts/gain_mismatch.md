# Gain mismatch over mismatch samples

The rows gain_mismatch and gain_mismatch_samples hold the lead-minus-lag gain at 2.4 GHz with
the held code to at most 0.5 dB, at the three corners and over five fixed-seed samples at tt.
They were met in the first landing, with the current DAC and the first detector.

## Attempt 1: slices, extracted core and the two-follower detector

The core is drawn and extracted, the trim is by slices at one current density, and the
detector's reference follower is a pfet follower that also takes the tone. The CI run of
`signoff run signoff/gwaps.toml` gave:

| Run | Held code | gain_mismatch_cal_db | gain_mismatch_uncal_db |
|---|---|---|---|
| tt | 8 | 0.206 | 0.092 |
| slow_cold | 10 | 0.063 | 0.494 |
| fast_hot | 3 | 0.225 | 0.727 |
| tt sample 1 | 8 | 0.581 | 0.463 |
| tt sample 2 | 5 | 0.293 | 0.240 |
| tt sample 3 | 8 | 0.051 | 0.063 |
| tt sample 4 | 9 | 0.101 | 0.443 |
| tt sample 5 | 5 | 0.357 | 0.180 |

Sample 1 misses. It held code 8 although its lead state was 0.46 dB away from the lag at code 8,
so the loop did not move where it should have. In the tt runs of the calibration bench the
RF levels at rf_out, read from the transient before each decision, disagreed with one of the
four decisions by 0.11 to 0.16 dB. The next attempt reads the detector and comparator path
decision by decision in sample 1 (vdet and vref at the auto-zero opening and at the latch),
since that path changed in this landing.
