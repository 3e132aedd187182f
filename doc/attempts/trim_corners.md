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
