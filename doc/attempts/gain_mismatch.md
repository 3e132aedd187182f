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

## Attempt 2: the first auto-zero

We ran the calibration bench in a copy of the project at tt, for sample 1 (seed 1, the tt_mm
models, with the header that signoff writes for tt_sample_1) and for the plain tt run. The copy
saved vdet, vref, the comparator's input gates (gp, gn), the preamp outputs and tail, decision,
vcas, the bias lines and the supply. We ran the bench's command
(`python3 benches/calibration.py` with that header and the extracted core) directly, one
transient at a time, because `signoff sim --samples` takes 2 or more and would have added sample 2.

The copy had been taken just before the output damper landed. Without the damper sample 1 held
code 5 (0.063 dB), the same as the project's run of that tree, so the miss did not show. Its first
decision still went the right way by only 0.05 mV at the preamp input. With the damper, the project's
run of the current tree holds code 8 at 0.579 dB again. There the transient shows the lead state
0.498 dB louder than the lag at trial code 8, the code kept anyway, and the three later
decisions right.

Only the first decision is wrong, and the plain tt run has the same fault. Before the first
auto-zero the comparator's input capacitors float from power-up, so gp and gn sit near vdet and
vref (0.570 and 0.635 V in sample 1). That is about 0.4 V below the auto-zero level (0.98 V),
and 65 mV apart. Closing az pulls the two gates up by different amounts (69 and 11 mV), and the
charge returns through the 2 pF input capacitors onto the detector's hold capacitors, so vdet
jumps by 19 mV and vref by 5 mV. The preamp's common mode then settles with a time constant of
about 300 ns, because the tail fixes the pair's current and only the 160 kohm loads move it. That
is much longer than the two-cycle auto-zero, and it keeps dragging the followers while az is
closed. When az opens, vdet - vref is still 2.8 mV (sample 1) or 1.6 mV (tt) above its settled lag
value. It relaxes in the lag state, so the comparator sees a quieter lead. This is about 0.5 dB
in sample 1 and 0.3 dB at tt, and it always goes against the lead. Every later auto-zero starts
from the previous one and drifts by about 0.1 mV. The bias lines, vcas and the supply moved by
0.15 mV or less between the opening and the latch, alike at every step.

Sample 1 without the damper, each decision read over four tone periods before az opens and
before the latch:

| Step | Trial code | Lead - lag at rf_out | Drift of vdet - vref in the 40 ns before az opens | Change of vdet - vref, az open to latch | gp - gn at the latch | Decision |
|---|---|---|---|---|---|---|
| 1 | 8 | +0.499 dB | -4.59 mV | 0.78 mV | +0.05 mV | louder (barely) |
| 2 | 4 | -0.378 dB | -0.12 mV | -1.86 mV | -1.64 mV | not louder |
| 3 | 6 | +0.069 dB | +0.04 mV | 0.56 mV | +0.45 mV | louder |
| 4 | 5 | -0.153 dB | +0.07 mV | -0.41 mV | -0.37 mV | not louder |

At tt the first decision read 0.11 mV for a lead 0.141 dB louder, and gp - gn ended at
-0.39 mV, so it said "not louder" and the run held code 8. That is the 0.11 to 0.16 dB
disagreement that attempt 1 found. The preamp's tail sat at 0.204, 0.263, 0.307 and 0.339 V at
the four openings, so the common mode was still moving at the end.

The fix holds az from the end of the reset synchroniser through the wait and the first step,
until the first opening at cycle 5. The SAR then opens az at the same edge as before, and the
three later steps are unchanged. With it, gp - gn moves by under 0.002 mV/ns at every opening,
the tail sits at 0.440 V from the first step on, and the first decision reads 2.77 to 2.90 mV
for a lead 0.5 dB louder in sample 1. The calibration time, power and area are unchanged. The
transient has the same number of timepoints (92009 against 92003), so it costs no CPU time.

| Run at tt | Held code, present RTL | gain_mismatch_cal_db | Held code, az through the wait | gain_mismatch_cal_db |
|---|---|---|---|---|
| plain, no damper | 8 | 0.206 | 7 | 0.007 |
| sample 1, no damper | 5 | 0.063 | 5 | 0.063 |
| sample 1, with the damper | 8 (project's run) | 0.579 | 5 | 0.064 |

Sample 1 at tt with the damper was the only run of the fix on the current tree. The corners and
samples 2 to 5 have not been run with it. The logic bench in the copy passed with the fix and its
az expectation changed to match, and the planted faults az_same_edge and az_no_reset still fail
it (282 and 4 failures).

The fix then went into the project with the output damper, and
`signoff sim signoff/gwaps.toml calibration` ran the three corners and the five samples:

| Run | Held code | gain_mismatch_cal_db | gain_mismatch_uncal_db |
|---|---|---|---|
| tt | 7 | 0.009 | 0.090 |
| slow_cold | 10 | 0.063 | 0.493 |
| fast_hot | 4 | 0.016 | 0.723 |
| tt sample 1 | 5 | 0.064 | 0.461 |
| tt sample 2 | 6 | 0.068 | 0.237 |
| tt sample 3 | 7 | 0.170 | 0.065 |
| tt sample 4 | 9 | 0.103 | 0.445 |
| tt sample 5 | 6 | 0.133 | 0.178 |

Both rows are met, and gain_mismatch_samples has left `signoff/pending`.
