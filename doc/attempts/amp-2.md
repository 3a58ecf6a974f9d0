# amp, attempt 2: weak-inversion limiter with a flat tail

## 1. What was tried

Attempt 1's pair (12 × 10u/0.5u a side), with the interpolator's sink on the nl tail removed and
the tail set to 5 mirror units, so that Gh0/G no longer falls when hot. `benches/ota.sp` at tt
gave Gh0/G = 2.25, 2.40 and 2.48 at -20, 27 and 85 C (G 12.64, 12.86 and 12.54 uS).

## 2. Result

Same command as attempt 1, scratch copy, tt.

| temp | amp_mv | freq_mhz | duty_pct |
|---|---|---|---|
| -20 C | 63.5  | 0.9228 | 49.99 |
| 27 C  | 103.7 | 0.9435 | 49.73 |
| 85 C  | 134.2 | 0.9296 | 49.07 |

The swing now rises with temperature again, and it moves from 64 to 134 mV while Gh0/G moves
only from 2.25 to 2.48. The row misses by 34 mV at 85 C and by 4 mV at 27 C.
