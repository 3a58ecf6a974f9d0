# Mismatch shares of the frequency sigma

## 1. Method

Each share was taken with the kit's `mm_ok=0` on every device outside the block under test, in
a scratch copy of the netlists outside the project, with the same fixed seeds as the locked
row (sample k is `.option seed=k`). Figures come from the short benches where a block's figure
allows: `benches/sce.sp` for I_X and VCHS - VCHW, `benches/ota.sp` for G, Gh and the offset of
lin OTA, `benches/mcap.sp` for C. All runs are on the schematic at tt, 27 C, 3.3 V.

Block figures were turned into frequency with the whole circuit (`benches/osc.sp`, tt, nominal).
A source of +2 mV and -2 mV in series with the amplifier's INN moved f by +1.74 % and -1.74 %,
so f moves 0.88 % per mV of amplifier offset. The same offset moves I_X by 2.5 %, so f follows
I_X with a slope of about 0.35 wherever the extractor is the cause. Sources of +3 mV and -3 mV
at one OTA input at a time gave 0.02 % per mV for lin A, 0.11 % per mV for lin B and 0.12 % per
mV for the nl OTA. Raising every tail of `benches/ota.sp` by 5 % raised G by 1.8 %.

## 2. Shares in the first cut

The table lists each block's share of sigma(f)/f at tt and how it was found. "Samples" are
seeds 1 to N.

| block | block figure (bench, samples) | share of sigma(f)/f | from |
|---|---|---|---|
| presco_sce_amp | offset 1.94 mV, I_X 4.85 % (sce, 28) | 1.7 % | offset times 0.88 %/mV |
| presco_sce_core | I_X 2.09 % (sce, 28) | 0.7 % | I_X times 0.35 |
| presco_mirror | lin tails 0.31 %, nl tail 0.56 % (sce, 28) | about 0.1 % | tails times the G slope, two lin OTAs independent |
| presco_ota_lin | G 0.16 %, offset 2.29 mV (ota, 30) | about 0.3 % | lin B offset times 0.11 %/mV |
| presco_ota_nl | Gh 0.23 % (ota, 30) | not separated | its offset is not printed by the ota bench |
| presco_interp | G 0.23 %, DIB 2.0 % (ota, 30) | about 0.1 % | G share of one lin OTA |
| presco_mcap | C 0.026 % (mcap, 30) | below 0.03 % | C directly |
| every block but the extractor | f (osc, 16) | 0.49 % | whole circuit |
| whole first cut | f (osc, 30, README) | 2.76 % | whole circuit |

The extractor's share from the difference of the last two rows is 2.72 %, larger than the
1.85 % that the injected offsets predict from its block figures. The gap was not resolved:
either the extractor's mismatch moves f by more than a pure offset does, or the first cut's
30 samples read high.

Inside the extractor, with one group of devices mismatched at a time (sce, tt):

| device group | spread (samples) | I_X |
|---|---|---|
| amplifier folding sinks M3, M4 (2 x 2u/5u per side) | 2.4 mV at the input (11) | 6.1 % |
| amplifier load M7, M8 with cascodes M5, M6, M9, M10 | 1.3 mV (10) | 3.3 % |
| amplifier input pair M1, M2 (8 x 4u/4u per side) | 0.4 mV (10) | 1.0 % |
| strong branch S1, S2 (1 and 3 units of 5u/10u) | VCHS at VCHW (12) | 1.7 % |
| weak NMOS S4, S5 of both legs | VCHW 0.59 mV (7) | 1.5 % |
| strong PMOS source MXP, MXC | (12) | 0.7 % |
| weak PMOS sources and cascodes | (12) | 0.14 % |

## 3. After the resize of the extractor

The resized extractor is listed in `doc/notes/sce-amp-offset.md`. Its block figures, on the
same benches and seeds, are in the next table.

| block | block figure (bench, samples) | before |
|---|---|---|
| presco_sce_amp | offset 0.67 mV, I_X 1.68 % (sce, 30) | 1.94 mV, 4.85 % |
| presco_sce_core | I_X 0.86 % (sce, 11) | 2.09 % |

The whole circuit with every block mismatched gives the totals in section 4.

## 4. Whole circuit

The next table gives the frequency sigma over the locked row's seeds on the resized circuit
(`signoff sim signoff/presco.toml osc --samples 30`, schematic).

| corner | samples | sigma(f)/f | lowest | highest | first cut |
|---|---|---|---|---|---|
| tt | 30 | 1.06 % | | | 2.76 % |
| ss_cold | 30 | 1.34 % | | | 3.48 % |

Figures from the CI run of commit 11187c9, with the extractor core and amplifier extracted from
their layout. The lowest and highest samples were not read out of that run.
