# Layout: the interpolator's steered currents move 30 % between the corners

**Symptom.** The first runs of `benches/interp_steer.sp` (`signoff sim signoff/interp.toml steer
--corner tt,ss_cold,ff_hot --samples 0`) gave the figures below, in uA, equal on the extracted
presco_interp and on its schematic to the fourth digit. A single window of 10 % about the tt
figures, judged at every corner, would miss at both ss_cold and ff_hot.

| corner  | DIA at VT0 | DIA at VT80 | span   | lin A tail at VT0 |
|---------|------------|-------------|--------|-------------------|
| tt      | 0.69538    | 1.9858      | 1.2904 | 8.2461            |
| ss_cold | 0.50039    | 1.4665      | 0.9661 | 6.0284            |
| ff_hot  | 0.94596    | 2.5145      | 1.5685 | 10.705            |

**Cause.** The bench feeds T_I0 and T_I80 from presco_mirror, as in the circuit. Every mirror
copy is a multiple of I_X, which rises by about 30 % for every 50 K, and the corners run at
-20, 27 and 85 C. The steered current follows its tails, and the lin A tail that it trims
follows I_X as well: at VT0, DIA stays between 8.3 and 8.8 % of the lin A tail at all three
corners. The spread is the intended tracking, not an error of the interpolator.

**Fix.** Each figure has a row at each corner (`corners = [...]` with the reason written),
centred on that corner's schematic figure, with a window of 10 % rounded inward. At tt, 10 % of
DIA is 0.8 % of the lin A tail at VT0 and 2.1 % at VT80, which moves f by about 0.3 % and 0.8 %
(f follows the lin tail to the power 0.38, `osc-temp-correction-slope.md`).
