# osc: comparator falling edge lagged, duty 53-55 %

## 1. Symptom

In the first cut the CLK duty read 53.0-54.6 % at every corner and temperature (osc bench,
schematic, tt / ss_cold / ff_hot at -20 / 27 / 85 C), while the zero crossings of V1 - V2 in
the same runs split the period 50.5-50.9 %. At tt the comparator delays, from a V1 - V2 zero
crossing to CLK at VDD/2, were as follows (read from the osc bench's waveforms).

| tt      | rise (ns) | fall (ns) | CLK duty (%) |
|---------|-----------|-----------|--------------|
| -20 C   | 84.5      | 125.4     | 54.46        |
| 27 C    | 71.1      | 102.0     | 53.66        |
| 85 C    | 68.6      | 88.6      | 53.04        |

## 2. Cause

A scratch bench held the whole bias chain (presco_sce, presco_mirror, presco_interp) and drove
the comparator's inputs with the core's waveform at tt, 27 C (V1 166 mV and V2 130 mV peak, V2
lagging by 43 degrees, through 10 kOhm onto 2 pF). It showed three effects.

- The first stage integrates. At 2 uA a side into about 100 fF on Y1 (the 16 um2 CS gate and its
  Miller charge) Y1 needs 50-70 mV of input to reach the CS threshold, hence delays near 100 ns.
- Y1 travels further on the fall than on the rise. It rests at 0.03 V when low and at the tail
  voltage, about 1.7 V, when high, and the CS threshold lies at 0.6-1.1 V, nearer the low end.
- Each T_C2 edge kicks PBL. The 8 copy units on T_C2 couple the 3.3 V step into PBL through Cgd,
  PBL stepped by 30 mV, and the T_C2 rise slowed. With ideal 4 uA tails the skew fell from 22
  to 13 ns.

## 3. Attempts

The table gives the scratch bench at tt, 27 C (delays in ns). Each row keeps the row before
unless it says otherwise.

| variant | change | rise | fall |
|---------|--------|------|------|
| base | first cut | 78.0 | 100.2 |
| vc | PBL decoupling 8 x 10u/10u PMOS, load and CS L from 4u to 1u | 45.0 | 62.1 |
| vd | tails 8 to 12 units (6 uA) | 39.8 | 52.9 |
| vf | CS 2 x 1u/2u on a 2u/1u mirror | 48.5 | 47.3 |
| vi | mirror 4u/2u (lower offset than 2u/1u) | 52.9 | 53.3 |
| vj | mirror 2u/4u, CS 1 x 2u/4u | 67.0 | 62.0 |

The bench understated the skew that the whole circuit shows by 5-9 ns, and the skew drifts
with temperature (Y1's high level follows the pair's threshold). The candidates were therefore
taken into the whole circuit (osc bench, tt, schematic, the temperature correction of
osc-temp-correction-slope.md in place). CLK duty in % follows, with the core's own share (V1 - V2
zero crossings) at 50.65 % at -20 C and 49.84 % at 85 C in every run.

| variant | -20 C | 27 C | 85 C |
|---------|-------|------|------|
| vj | 51.57 | 50.60 | 48.76 |
| vi | 51.79 | | 49.74 |
| vi with CS 2 x 1u/3u | 51.40 | | 48.91 |
| vi with CS 2 x 1u/4u | 51.03 | | 47.93 |
| vi with NOR pull-up 1u/0.5u | 51.52 | 50.77 | 49.46 |
| vi with NOR pull-up 1u/1u | 51.21 | 50.38 | 49.00 |

A weaker CS shifts the duty down but steepens its drift. A weaker NOR pull-up shifts it down at
nearly constant drift, because it only delays the CLK rise.

## 4. Fix

presco_comp: mirror load 4u/2u, CS 2 x 1u/2u, NOR pull-up 1u/1u in series. presco_mirror: T_C1 and
T_C2 from 8 to 12 PBL units (6 uA each, +4 uA) and 8 x 10u/10u PMOS of decoupling on PBL. The
tails still come from the separate PBL leg. The mirror load's offset (about 1.7 mV at the input
against 1 mV before) widens the duty spread under mismatch, which the ss_cold mismatch run
below covers.

The osc bench on the drawn cells (`signoff sim signoff/presco.toml osc --corner
tt,ss_cold,ff_hot --samples 0 --at temp=-20,27,85 -j 3`, schematic) gave the CLK duty below, in
%, with the comparator's rise / fall delays in ns read from the same waveforms. At tt the duty
stays within 48.98-51.20 %, inside 50 +- 1.5 %. The swing row reads 100.1-100.2 % at all nine
points.

| corner  | -20 C              | 27 C               | 85 C               |
|---------|--------------------|--------------------|--------------------|
| tt      | 51.20 (57.3 / 62.9) | 50.38 (55.1 / 54.9) | 48.98 (60.1 / 51.5) |
| ss_cold | 51.19 (62.2 / 67.5) | 50.34 (60.0 / 59.1) | 48.95 (64.9 / 55.6) |
| ff_hot  | 51.19 (52.9 / 58.3) | 50.41 (50.9 / 50.9) | 49.05 (56.7 / 47.8) |

The remaining drift of about 2.2 % over temperature is shared between the comparator (1.3 %)
and the core, whose own V1 - V2 crossings move from 50.65 % to 49.85 %.

Under mismatch, the CI run of commit 11187c9 gave duty 47.19-53.41 % over the 30 samples at
tt, and a mean of 51.02 % with a sigma of 1.51 % over the 30 samples at ss_cold.

benches/comp.sp now takes the comparator's tails from the mirror's PBL leg (6.1 uA each at tt).
