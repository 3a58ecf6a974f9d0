# osc: temperature correction slope set so that f(T) is flat

## 1. Symptom

The first cut ran fast when hot. The osc bench (schematic, `signoff sim signoff/presco.toml osc
--corner tt,ss_cold,ff_hot --samples 0 --at temp=-20,27,85`) gave the frequencies below, in MHz,
a slope of about +1000 ppm/K at every corner and five of the nine points outside the 0.95-1.05 MHz
of the stretch row freq_stretch.

| corner  | -20 C  | 27 C   | 85 C   |
|---------|--------|--------|--------|
| tt      | 0.9454 | 1.0143 | 1.0565 |
| ss_cold | 0.9380 | 1.0051 | 1.0346 |
| ff_hot  | 0.9480 | 1.0193 | 1.0751 |

## 2. Cause

The correction was sized as if the fixed part of each tail were constant over temperature, so
the interpolator carried the whole 23 % of G. It is not constant. Every mirror copy is a multiple
of the extracted current I_X, which rises by about 30 % for every 50 K. A scratch run of the whole
circuit (osc deck with zero-volt sources in the tails, 30 us, schematic, tt) read the 12-unit lin
A copy as 4.66 / 6.10 / 7.54 uA and DIA = 1.5 S as 0.69 / 2.64 / 5.85 uA at -20 / 27 / 85 C, so the
lin tail spanned 5.35 to 13.39 uA, a factor of 2.5. The nine first-cut points fit f as T^-0.69
times I_lin^0.38, the exponent holding the G(I) of the degenerated pair and the amplitude term
together. A tail that follows T^1.8 is what flattens f, and the mirror copies alone nearly give
that.

Flattening G alone then raised the swing in the hot. With G held flat, the limiter tail
(6 units + S/8, from 2.39 to 4.27 uA) made Gh/G and so eps rise with temperature, and V1 grew
from 112 mV at -20 C to 237 mV at 85 C (attempt 1 below). Through the MOS capacitor's C(V) the
larger swing raised f by about 2 % at 85 C.

## 3. Attempts

Each attempt was run on the osc bench as a scratch copy of the leaf netlists (schematic, no
mismatch), then drawn. Frequencies are in MHz, V1 is the amp_mv figure.

| run | change from the one before | tt -20 / 27 / 85 C | V1 at tt (mV) |
|-----|----------------------------|--------------------|---------------|
| 1 | lin tails 12 to 15 units, DIA = DIB from 1.5 S to 0.5 S | 0.9912 / 1.0045 / 1.0112 | 112 / 181 / 237 |
| 2 | limiter tail 6 to 7 units, DIN from +S/8 sourced to 0.25 S sunk | 0.9908 / 1.0041 / 0.9785 | 143 / 165 / 164 |
| 3 | DIA = DIB from 0.5 S to 0.625 S (with the comparator change of osc-comp-skew.md) | 0.9917 / 1.0111 / 0.9898 | 142 / 161 / 156 |

Run 1 at ss_cold gave 0.9837 / 0.9961 / 0.9879 MHz. Run 1 set the slope from the fit in
section 2 (15 units and 0.5 S predicted 0.991 / 1.004 / 0.993 MHz at tt). Its hot point was
1.8 % high because the swing grew, which run 2 removed by letting the limiter tail rise less
than the lin tails. Run 3 tilted the line back by 1.2 % to centre the two ends.

## 4. Fix

The drawn cells carry run 3: lin A and lin B tails of 15 mirror units plus 0.625 S (five
half-width 2u/4u units on the 4-unit PMOS diode in presco_interp), the limiter tail of 7 units
less 0.25 S (one half-width NMOS unit on the SUM diode). The whole run on the drawn cells:

The osc bench on the drawn cells (`signoff sim signoff/presco.toml osc --corner
tt,ss_cold,ff_hot --samples 0 --at temp=-20,27,85 -j 3`, schematic) gave the frequencies below,
in MHz, with V1 (amp_mv) in brackets. Every point lies within 0.9803-1.0151 MHz, so freq_stretch
is met, and the spread against the 1.0113 MHz of tt at 27 C is -3.1 / +0.4 %.

| corner  | -20 C          | 27 C           | 85 C           |
|---------|----------------|----------------|----------------|
| tt      | 0.9915 (141 mV) | 1.0113 (161 mV) | 0.9902 (155 mV) |
| ss_cold | 0.9835 (139 mV) | 1.0028 (158 mV) | 0.9803 (154 mV) |
| ff_hot  | 0.9940 (146 mV) | 1.0151 (166 mV) | 0.9987 (155 mV) |

At tt, 27 C the supply current is 43.4 uA (first cut 40.5 uA).

The residual is the curvature that remains after a straight-line correction (f peaks near
27 C). Note that idd rises from 32 to 57 uA over -20 to 85 C at tt because every tail follows
I_X. Only the 27 C figure is a row.
