# PRESCO corner crossings

## 1. Runs

Each block's shortest bench was run once at five crossings that the specification's ranges
allow, outside CI, with `make crossings` (configuration `signoff/crossings/presco_crossings.toml`,
commit ae74b00, 2026-12-23). The extractor core and amplifier are simulated from their extracted
layout in `osc`, `sce` and `xloop`; every other block is simulated from its schematic. The
crossings are listed in the next table.

| crossing | process | passives | VDD | temperature |
|---|---|---|---|---|
| ss_hot | ss | wcs | 3.0 V | 85 C |
| ff_cold | ff | bcs | 3.6 V | -20 C |
| ff_hot_3v0 | ff | bcs | 3.0 V | 85 C |
| ss_bcs | ss | bcs | 3.0 V | -20 C |
| ff_wcs | ff | wcs | 3.6 V | 85 C |

## 2. Whole circuit and extractor

The next table gives the whole circuit (`osc`), the extractor's loop (`xloop`) and its current
(`sce`) at each crossing.

| crossing | f (MHz) | duty (%) | swing (%) | idd (uA) | V1 (mV) | settled (us) | PM (deg) | I_X (uA) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.9763 | 48.93 | 100.16 | 53.95 | 150.8 | 16.2 | 70.8 | 1.187 |
| ff_cold | 0.9916 | 51.19 | 100.12 | 33.41 | 145.1 | 14.7 | 58.1 | 0.810 |
| ff_hot_3v0 | 0.9931 | 48.90 | 100.14 | 59.20 | 152.6 | 16.0 | 68.2 | 1.301 |
| ss_bcs | 0.9823 | 51.19 | 100.21 | 29.94 | 137.9 | 16.0 | 65.4 | 0.738 |
| ff_wcs | 0.9928 | 49.01 | 100.13 | 59.71 | 152.1 | 15.6 | 64.6 | 1.301 |

Every frequency lies within 0.95-1.05 MHz and every duty within 48.9-51.2 %, and VCHS equals
VCHW within 0.01 mV at each crossing. The start-up gate SU sits at 9-26 mV, far below its 250 mV
release level. The supply current exceeds 50 uA at the three hot crossings, because every tail
follows I_X. The idd row applies at typical process and 27 C only, so this is recorded and not
judged. The row amp misses at every crossing, as it does at the corners (`signoff/pending`).

## 3. Block benches

The MOS capacitor (`mcap`, 1.63-1.84 pF at its bias), the interpolator (`interp`) and the
comparator (`comp`, duty 48.0-49.3 %, delays 67-93 ns, rail-to-rail) work at every crossing.

The `core` and `ota` benches first failed at the three hot crossings: the limiter's Gh/G read
1.76-1.85 (eps below zero) in `ota`, and the core in `core` did not oscillate or stayed at 17 mV.
Both benches then fed the first cut's tail currents from bench sources (6 uA lin, 3 uA nl), while
the retuned mirror gives 15 and 7 units and the interpolator sinks part of the limiter's current.
In the whole circuit the core runs at every crossing (section 2).

`ota`, `core` and `comp` now take their tails and VREFF from the extractor, mirror and
interpolator, biased from the supply ramp. They were run again at every crossing
(`signoff sim signoff/crossings/presco_crossings.toml ota core comp --corner C --samples 0
--at temp=T`, schematic with the extractor from its extraction). The next table gives their
figures. The fitted eps is the cubic fit's Gh over G, less 2, over ±140 mV.

| crossing | temp | G (uS) | Gh/G fitted | core f (MHz) | core V1 (mV) | comp duty (%) | comp delay (ns) |
|---|---|---|---|---|---|---|---|
| ss_hot     | 85  | 12.04 | 2.237 | 1.0084 | 152.9 | 48.09 | 68.0 |
| ff_cold    | -20 | 13.12 | 2.316 | 1.0222 | 139.2 | 49.62 | 63.3 |
| ff_hot_3v0 | 85  | 12.99 | 2.287 | 1.0274 | 154.8 | 48.08 | 59.4 |
| ss_bcs     | -20 | 12.13 | 2.261 | 1.0129 | 133.9 | 49.61 | 70.9 |
| ff_wcs     | 85  | 13.00 | 2.285 | 1.0271 | 154.4 | 48.19 | 60.0 |

Every block works at every crossing. The core alone runs 1-3 % faster than in the whole circuit,
because the comparator's input capacitance is left off V1 and V2 here.
