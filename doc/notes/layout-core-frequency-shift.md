# Layout: the drawn core runs 3.9 % slow

**Symptom.** With presco_ota_lin, presco_ota_nl, presco_mcap and presco_comp simulated from
their extraction, the osc bench at tt, 27 °C read 0.96897 MHz against 1.0079 MHz with the same
cells as schematics (CI run of c47839f). The row freq_typ still held, but the same shift would take ss_cold at 85 °C
from 0.976 MHz to about 0.94 MHz (not run), below the ±5 % stretch row. Every figure below comes from
single `signoff sim` runs at tt, 27 °C on the working tree, the blocks bench for C1 and C2 and the
osc bench for f.

| cells extracted (besides the extractor) | C1 (pF) | C2 (pF) | f (MHz) |
|---|---|---|---|
| none (CI run of c47839f) | 2.2705 | 1.6960 | 1.0079 |
| presco_ota_lin, presco_ota_nl | 2.3326 | 1.6941 | |
| and presco_mcap | 2.3825 | 1.7417 | 0.96738 |
| and presco_comp | 2.3804 | 1.7316 | 0.96897 |

**Cause.** Two parts, both on the core nodes, neither of them unequal surroundings.

- V1 meets five OTA pins (lin A's INN and OUT, lin B's INP, the limiter's INP and OUT), which
  extract 9-13 fF each. Most of it is the input gates' coupling to their own TAIL well and to the
  pair's inner nodes, and the Metal2 tracks to the spines add about 1 fF a pin. Shorter tracks
  would win back little. V2 meets three such pins, whose added load is offset by the internal
  wire-load estimates (5 fF on TAIL, SA, SB and DA) that the extraction replaces.
- Each presco_mcap gains about 47 fF. The kit's Magic rules give the gate area the gate poly's
  field area and perimeter capacitance on top of the device's own gate capacitance
  (`layout-mcap-gate-area-cap.md`), so this part grows with the gate area that sets C. It is
  fixed by the size of the capacitor, not by its drawing.

The schematic level had allowed 10 fF of wiring on each core node (`spice/presco_osc.spice`), and
the extraction gives about 110 fF on V1 and 35 fF on V2.

**Fix.** The presco_mcap unit length goes from 8.8 to 8.4 µm (C 4.5 % lower), which centres f on
the extracted core again: 1.0081 MHz at tt, 27 °C, with C1 = 2.2966 pF and C2 = 1.6514 pF, inside
the blocks windows (2.044-2.497 and 1.527-1.865 pF). The mcap row of `signoff/mcap.toml` was
centred on the new cell (1.687 pF at tt). The inversion level and C-V shape of the capacitor do
not change with L. Because of the kit's gate-area term the extracted C of each capacitor is
about 47 fF above what the device alone holds, so a core without that term would run about
2.3 % faster than the figures here (an estimate from the grounded-load costs of 0.023 % per fF
on V1 and 0.027 % per fF on V2, not run), still within every frequency row.
