# Extractor: amplifier offset and strong-branch mismatch set most of the frequency sigma

**Symptom.** The first cut gave a frequency sigma of 2.76 % over 30 mismatch samples at tt
(schematic). With every block except the extractor at `mm_ok=0`, `benches/osc.sp` gave 0.49 %
over seeds 1-16 at tt, so nearly all of it came from presco_sce_core and presco_sce_amp.

**Cause.** The loop forces VCHS = VCHW + Vos, and VCHW is only 109 mV, so each mV of amplifier
offset moves I_X by about 2.5 % (inversion level of the strong branch roughly follows VCHS
squared). `benches/sce.sp` at tt with only the amplifier mismatched (seeds 1-28, schematic) gave
a VCHS - VCHW spread of 1.94 mV and 4.85 % in I_X. With one group of devices mismatched at a
time (seeds 1-10 or 1-12), the spread was 2.4 mV from the folding sinks (2 x 2u/5u per side,
whose gm equals the pair's), 1.3 mV from the load mirror and its cascodes (one 3u/4u unit per
side) and 0.4 mV from the input pair. In the core, a single 5u/10u S1 against three S2 units
gave 1.7 % in I_X, the four-unit ohmic S4 of each weak leg 1.5 %, and the two-unit PMOS source
MXP against the mirror 0.7 %. An offset of +2 mV and -2 mV placed at INN in a scratch copy moved
the osc frequency at tt by +1.74 % and -1.74 %.

**Fix.** Area where the offset comes from, with every ratio kept by series-parallel arrays of
the same unit: folding sinks 8 x 2 of 4u/20u per side (W/L 0.8, 1280 um2), load 2 x 2 of 3u/4u
per side, S1 as 2 x 2 and S2 as 6 x 2 units, each S4 as 8 x 2 units, MXP as 4 x 2 units. Re-run
of `benches/sce.sp` at tt (schematic): the amplifier alone gives 0.67 mV of offset and 1.68 %
in I_X (seeds 1-30), the core alone 0.86 % in I_X (seeds 1-11). I_X moved from 1.017 to
1.007 uA. The load sizing and its traps are in sce-amp-load-phase.md.
