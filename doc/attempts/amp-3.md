# amp, attempt 3: weak-inversion limiter with half the sink

## 1. What was tried

Between attempts 1 and 2: the same pair on 5 mirror units, with the interpolator sinking 0.125 S
(one 1u/4u device on SUM) from the nl tail. `benches/ota.sp` at tt gave Gh0/G = 2.19, 2.21 and
2.13 at -20, 27 and 85 C.

## 2. Result

Same command as attempt 1, scratch copy, tt.

| temp | amp_mv | freq_mhz |
|---|---|---|
| -20 C | none: 18 CLK edges in 50 us, 21 needed | none |
| 27 C  | 59.3 | 0.9380 |
| 85 C  | none: 8 CLK edges in 50 us, 21 needed | none |

At -20 and 85 C the core was still growing at the end of the 50 us record, and the small-signal eps (0.13-0.19)
leaves no margin for start-up or mismatch.

## 3. Reading of the three attempts

The V1 peak follows V1 ≈ 1.39 × 4vL·sqrt(eps / (3(2 + eps))) for C1 = C2, so V1 ≤ 100 mV with a
plain pair (vL ≥ √3·n·φt, 74 mV at 85 C) needs eps ≤ 0.35 at every corner and temperature, and
the oscillation needs eps well above 0 in the slowest, coldest sample. The three attempts show
eps moving by 0.1-0.3 over temperature with every tail shape tried, and a swing that changes by
a factor of two over that range, so no tail shape within the interpolator's reach holds the swing
inside 100 mV and the start-up margin together. The best figure is attempt 2's 103.7 mV at tt,
27 C (134 mV at 85 C). The design of commit 11187c9, with 138-164 mV, stays in the product,
because each attempt also moved the frequency by about 6 %.

What would reach the row is a change of structure, not of tails: a larger C2 than C1 (V1 ≈ 1.1 u
at C2 = 3 C1, by the model) or an amplitude loop on the nl tail.
