# CI time: the top's configuration and the leaves'

**Symptom.** Drawing the last three leaves and the top added eight `signoff run`s to
`make check`: the top's ten rows on its flat extraction (9 osc and 3 startup runs, R30 counted
about 26 core-minutes), its DRC, LVS, extraction and abstract, and three more leaf
configurations. Before them, CI took 1428–1933 s with the spec check alone near its end.

**Timed before the rows.** One osc run at tt, 27 °C on the flat top extraction took 154 s
(`signoff sim signoff/top.toml osc --corner tt --samples 0 --at temp=27 -j 1`, with one other
run beside it), against 119 s for the same bench on the leaves' extractions
(`signoff/presco.toml`). The flat netlist holds 656 devices and 1213 capacitors. The top's
DRC took 22–25 s alone, its LVS 7–9 s, its extraction 7 s and the abstract 1 s.

**In CI.** `make check` ran every configuration at once under one limit of 8 jobs: the spec
check on 6, and beside it one lane on 2 that ran the top's configuration and then the eight
leaves' one after another (the lane runs on 3 jobs since cf5c329, `ci-time-table.md`,
section 9). The next table gives each run's time in the CI run of commit
e8fb996 (1710 s in all), from `signoff run`'s own lines and the log files' times.

| configuration | jobs | time | of which |
|---|---|---|---|
| presco.toml | 6 | 28 min 2 s | spec 1580 s, faults 102 s |
| top.toml | 2 | 13 min 25 s | DRC 107 s, spec 788 s (osc 13.2, startup 10.1 core-minutes), fault 18 s |
| comp.toml | 2 | 4 min 15 s | spec 254 s |
| interp.toml | 2 | 22 s | spec 21 s |
| mcap.toml | 2 | 1 min 38 s | DRC 53 s, spec 95 s |
| mirror.toml | 2 | 35 s | spec 34 s |
| ota_lin.toml | 2 | 59 s | spec 59 s |
| ota_nl.toml | 2 | 1 min 7 s | spec 55 s |
| sce.toml | 2 | 2 min 1 s | DRC 61 s, spec 108 s |
| sce_cap.toml | 2 | 1 min 40 s | spec 99 s |

The lane ended at 26 min and the spec check at 28 min, so the spec check still sets the time.
The CI run of commit 17f1ecf, with the model's wire loads mended, took 1649 s with the same
split: the top's configuration 12 min 39 s, the lane 25 min 53 s, the spec check 27 min 6 s
(1550 s of rows, faults 75 s). The CI run of commit 024f25f took 1450 s: the top's configuration
10 min 55 s, the lane 22 min 26 s, the spec check 23 min 48 s (1347 s of rows, faults 81 s).
Its runs summed to 145 core-minutes for the deck benches (osc 102, enable 16, startup 12,
xstart 5, supply 5, xloop 3, sce 2) besides the model and blocks benches. The DRC of one cell
took up to eight times as long under the full load as alone (the top 107 and 205 s in two CI
runs, presco_comp 9 and 210 s), which no setting of the project changes.

**Fix.** The dummies were left out of the simulated netlists (`doc/notes/ci-time-lean-netlists.md`),
which took the same checks from 2486 s to 1710 s; the 2486 s run had up to four other ngspice
runs beside it for about ten minutes, so part of the difference is load. No row, corner or
sample count was cut.
