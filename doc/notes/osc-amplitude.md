# osc: V1 swings 80-200 mV, above the 100 mV target, and grows with temperature (open)

**Symptom.** Whole circuit, `signoff sim signoff/presco.toml osc --corner tt --at temp=-20,27,85`
(schematic): V1 peak about VREFF 80 / 143 / 199 mV and V1 - V2 54 / 98 / 139 mV at -20 / 27 /
85 C, against V1 <= 100 mV (DR3, project row `amp`). The frequency follows the amplitude. With
that limiter one mismatch sample at ss_cold (sample 11 of the first whole run) had not reached
21 clock periods by the end of the 85 us record: eps was too small in the cold.

**Cause.** The swing is set by the limiter: V1 - V2 ~ 4 vL sqrt(eps/(3(eps+2))) (reference eq. 8),
and a plain PMOS pair in or near weak inversion has vL ~ sqrt(3) n phit (69 mV with n = 1.54 at
27 C), so with eps 0.35..0.55 V1 - V2 is 60-110 mV and V1 is about 1.45 times that. The swing
also follows phit (x1.41 over -20..85 C, as the second review's case 1 says), and eps rises with
temperature in the whole circuit. Over the swing presco_mcap leaves strong inversion on the low
half-cycle (scratch C-V at tt, 27 C: 1.72 pF at VREFF = 0.81 V, 1.52 pF at 0.65 V, 1.37 pF at
0.60 V), so the effective C falls and f rises with the amplitude.

**Tried.** (1) A wider limiter pair (8 x 10u/0.5u a side, if ~ 0.35): small-signal eps rose to
~0.65 and V1 stayed at 165 mV (27 C); reverted to 3 units a side with the tail retuned. (2) A
higher strong-branch inversion level (S2/S1 from 4 to 3: if 35 -> 47, VREFF 773 -> 814 mV), which
moves the MOS capacitor's knee further below the swing; kept.

(3) A larger share of fixed limiter current (3 uA + S/8 instead of 2.5 uA + S/4, pair of 2 units
a side), which raises eps in the cold: V1 133 / 177 / 211 mV at -20 / 27 / 85 C (same command),
a faster start in the cold at the cost of a larger swing; kept.

**Left to do.** Hold eps flat over temperature (the nl tail's share of Delta-I), run eps at the
low end (0.35), or sharpen the limiter (a larger plain pair less a linear OTA, so that Gh stays
while the cubic term grows). Until then the row `amp` is pending with its figure.
