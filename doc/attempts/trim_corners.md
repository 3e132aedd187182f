# Trim span and step over corners

The trim rows ask for at least 1.5 dB of lead gain above and below code 8 and for no step over
0.25 dB, at every corner and over ten mismatch samples at tt.

## Attempt 1: cells sized from the tt gain curve

The 15 thermometer cells were sized from a simulated curve of lead S21 against replica current
at tt, then corrected twice against the trim bench. The base carries 178 uA and the cells grow
from 7.4 uA to 26 uA, so every step adds about 0.23 dB at tt.

| Run | trim_up_db | trim_down_db | trim_step_max_db |
|---|---|---|---|
| `signoff sim signoff/gwaps.toml trim --corner tt --samples 0` | 1.619 | 1.856 | 0.232 |
| `... trim --corner slow_cold --samples 0` | 1.978 | 2.007 | 0.322 |
| `... trim --corner fast_hot --samples 0` | -0.058 | 1.310 | 0.342 |

Ten samples at tt (`signoff sim signoff/gwaps.toml trim --corner tt`) gave steps of 0.222 to
0.263 dB, one over the limit.

The cause is outside the DAC. Lead S21 per unit of ln(current) depends on the absolute replica
current and hardly on the corner: about 6.3 dB at 150 uA, 5.2 dB at 250 uA, 3.8 dB at 350 uA
and 1.7 dB at 450 uA, and the gain peaks near 500 uA. The constant-gm reference sets code 8 at
177 uA at slow_cold and 356 uA at fast_hot, so one set of ratios cannot give 0.215 to 0.25 dB
steps at all three corners, and at fast_hot the top codes sit past the gain peak.

Two ways out remain for the next attempt. Either the core keeps its gain slope up to about
1.6 times the fast_hot code-8 current, or the amplifier's current is held to a few percent over
corners while S21 stays above -2 dB at fast_hot.

## Attempt 2: constant-density slices, switched at their cascode gates

The lead amplifier is now a base of 341 fingers plus 15 trim slices and a half slice, every
finger 0.84 um wide (the middle of one model bin) in both amplifiers and both replicas. Each
slice has its own cascode, and the trim DAC switches that cascode's gate between vcas and
ground, so an off slice carries no current. The lead replica runs at a fixed 250 uA, the same
as the lag replica, so the on-slices run at one current density at every code and a step is a
ratio of finger counts. It no longer depends on the reference's absolute current.

The slice sizes came from an integer search. The first set aimed at 3.0% of the width already
on per step and was checked with the trim bench:

| Run | trim_up_db | trim_down_db | trim_step_max_db |
|---|---|---|---|
| `signoff sim signoff/gwaps.toml trim --corner tt --samples 0` | 1.626 | 1.763 | 0.239 |
| `... trim --corner slow_cold --samples 0` | 1.648 | 1.762 | 0.243 |
| `... trim --corner fast_hot --samples 0` | 1.536 | 1.711 | 0.229 |

Every corner passed, but ten samples at tt (`signoff sim signoff/gwaps.toml trim --corner tt`)
reached 0.253 dB at sample 7. A step's sigma is about 0.0065 dB there, and the nominal
0.239 dB left less than two sigmas. fast_hot's gain per unit of ln(width) was 7% below
slow_cold's, which left no room to shrink the steps, and the input devices had only 0.22 V
across them at fast_hot.

## Attempt 3: a higher cascode bias and smaller up steps

The two lvt diodes that set vcas were narrowed from 20 um to 4 um. vcas rose by 0.13 to
0.23 V, and the input devices now keep 0.41 to 0.42 V at every corner. The gain slope at
fast_hot came within 3% of slow_cold's, so the up steps could shrink to about 2.8% of the
width already on. The slices are 9, 9, 10, 10, 10, 11, 11, 11, 12, 12, 12, 13, 13, 14 and 14
fingers with a half slice of 6. The replicas went from 24 to 22 fingers so that the amplifiers
keep 50 mS of gm at 250 uA, and the core is now simulated from its drawn and extracted layout
with the networks solved again for it:

| Run | trim_up_db | trim_down_db | trim_step_max_db | power_code15_mw |
|---|---|---|---|---|
| `signoff sim signoff/gwaps.toml trim --corner tt --samples 0` | 1.551 | 1.746 | 0.229 | 12.28 |
| `... trim --corner slow_cold --samples 0` | 1.568 | 1.744 | 0.230 | 7.68 |
| `... trim --corner fast_hot --samples 0` | 1.514 | 1.727 | 0.226 | 19.66 |

Ten samples at tt (`signoff sim signoff/gwaps.toml trim --corner tt`) gave steps of 0.229 to
0.238 dB, trim_up of 1.518 to 1.564 dB and trim_down of 1.725 to 1.754 dB, so every trim row
is met. The tightest figures are trim_up at fast_hot and in sample 2 at tt, about 1% above
the limit. A further gain in margin would need finer slices, and so narrower fingers, because a
whole finger is about 8% of a slice.
