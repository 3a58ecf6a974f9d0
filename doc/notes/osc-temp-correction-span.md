# osc: the temperature correction over- and under-shot before it was set in the whole circuit

**Symptom 1 (block bench).** The plan's budget (design review DR9) allows about 5 uA of
Delta-I for about 23 % of G. Sweeping presco_ota_lin (degenerated, gm1*Rd ~ 0.6) at fixed tails
gives G ~ I^0.29..0.36 (scratch sweep at VREFF = 0.815 V, tt: 10.4 / 12.5 / 16.0 uS at 5 / 8 /
16 uA, 27 C), so the linear tails must span about 2x over -20..85 C, not 23 %.

**Symptom 2 (whole circuit).** With the block bench's answer (DIA = DIB = 3 S on 3 uA of mirror
current), `signoff sim signoff/presco.toml osc --corner tt --at temp=-20,27,85` gave 0.811 /
0.993 / 1.110 MHz: the correction overshot, -18 % to +12 %.

**Cause.** In the whole circuit the steered sum S of presco_interp spans 0.12 / 1.85 / 4.3 uA at
-20 / 27 / 85 C (read from an operating point of presco_top: the lin A tail carried 4.81 / 9.12 /
15.24 uA with 4.5 uA + 2.5 S), against 0.63 / 1.73 / 3.15 uA in benches/interp.sp, whose pair
tails were ideal 2 uA sources at 0.92 V of common mode: the interpolator is steeper in place, and
nearly off at -20 C where VPTAT = 1.013 V lies below VT0 = 1.093 V.

**Fix (first cut).** Tails set from the in-circuit S and the G(I) sweep: lin tails 6.5 uA + 1.5 S
(13 mirror units, DIA = DIB = 6 units on the 4-unit diode), limiter 2.5 uA + S/4. Re-run, same
command: 0.962 / 1.024 / 1.061 MHz at -20 / 27 / 85 C (-6.0 % / +3.6 % against 27 C), schematic.
Then, with the limiter's share changed (osc-amplitude.md) and the lin tails at 6 uA + 1.5 S (12
units) to bring f(27 C) back towards 1.00 MHz: 0.945 / 1.014 / 1.057 MHz (-6.8 % / +4.2 %).
The residual now follows the core amplitude (80 / 143 / 199 mV of V1), which grows with
temperature (doc/notes/osc-amplitude.md); the corners are not closed.

The slope was set afterwards in osc-temp-correction-slope.md, which replaces these tail sizes.
