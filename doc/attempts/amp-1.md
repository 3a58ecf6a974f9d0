# amp, attempt 1: the limiter pair moved into weak inversion

## 1. What was tried

The limiter's linear range vL is the cause of the swing. In the design of commit 11187c9 the PMOS
pair of presco_ota_nl (2 × 10u/0.5u a side on a 3.5 uA tail) works in moderate inversion, and
`benches/ota.sp` at tt, 27 C gives vL = 119.6 mV from the cubic fit over ±140 mV. A pair in weak
inversion reaches the floor vL = √3·n·φt (about 65 mV at 27 C). The pair was widened to
12 × 10u/0.5u a side, and the nl tail was cut from 7 to 6 mirror units, so that the small-signal
Gh0/G stays near its old value (2.48 against 2.42). The interpolator still sinks 0.25 S from the
nl tail.

## 2. Result

Whole circuit, `signoff sim signoff/presco.toml osc --corner tt --samples 0 --at temp=-20,27,85`
in a scratch copy of the netlists (schematic, extractor from its extraction).

| temp | amp_mv | freq_mhz | duty_pct |
|---|---|---|---|
| -20 C | 111.1 | 0.9283 | 51.05 |
| 27 C  | 117.4 | 0.9448 | 50.01 |
| 85 C  | 79.2  | 0.9185 | 47.38 |

The swing fell from 159 to 117 mV at 27 C, and it now falls with temperature, because the weak
inversion Gh follows 1/T while the interpolator still takes current from the nl tail when hot.
The larger effective capacitance at the smaller swing lowers f by about 6 %, so freq_typ would
also need G raised. The row misses by 17 mV at tt, 27 C.
