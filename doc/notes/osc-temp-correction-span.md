# osc: the temperature correction needs ~2.5x the tail current span (open, budget)

Symptom: the plan (architecture.md section 5, DR9) budgets ~5 uA of dI for ~23 % of G. Sweeping
presco_ota_lin (degenerated, gm1*Rd ~ 0.6) at 4.5, 6 and 7.5 uA gives G ~ I^0.29, and with the tail
scaled as Is(T) ~ T^0.31, G still moves +12.9 % at -20 C and -13.3 % at 85 C against 27 C.

Cause: source degeneration makes G follow the tail current weakly (G = gm1/(1+gm1 Rd)); the plan's
figure assumed G ~ I.

Fix (first cut): presco_interp delivers DIA = DIB = 3 S and DIN = S/4 (S = the steered sum,
0.64 .. 3.1 uA), with 3 uA (lin) and 2.5 uA (nl) from the mirror: lin tails 5.0 / 8.2 / 12.6 uA at
-20 / 27 / 85 C. At 27 C the two lin tails take 16.4 uA. The residual over temperature has not been
run on the core yet (only the interp bench at -20, 27, 85 C). A lighter degeneration, or a lin OTA
whose G follows I more closely, would cut this current.
