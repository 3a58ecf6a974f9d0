# PRESCO: an untrimmed 1 MHz on-chip frequency reference (IHP SG13G2, sg13_hv, 3.3 V)

PRESCO is a 1 MHz clock for the serial LVDS address-event link of an event-based vision sensor,
with no crystal and no trim. It is an OTA-C Van der Pol oscillator whose transconductors run at
inversion levels fixed by a specific-current extractor (two tapped-transistor branches, one in
weak and one in strong inversion, held at equal channel voltage by a folded-cascode amplifier),
with NMOS capacitors biased at the strong branch's gate voltage, so that f = G / (2 pi C) is set
by mobility, thermal voltage and size ratios rather than by a threshold or a resistor; a
PTAT-steered current interpolator corrects the remaining temperature drift. Inputs: VDD (3.0 to
3.6 V), VSS, EN, VPTAT (the sensor's temperature channel, 4 mV/K), VT0 and VT80 (the crossover
voltages of the correction at 0 C and 80 C). Output: CLK, rail to rail into 200 fF. The design
follows "OTA-C oscillator with low frequency variations for on-chip clock generation in serial
LVDS-AER links" (Zamarreno-Ramos, Serrano-Gotarredona, Linares-Barranco), sections II-IV.

## Block diagram

```
 EN ───────┬───────────────────┬──────────────────────────┬───────────────────┐
           ▼                   ▼                          ▼                   ▼
 ┌──────────────────┐ VCHS,VCHW ┌────────────────┐ PB,PBC,NB,NBC ┌───────────────┐ T_* tails
 │ presco_sce_core  │──────────►│ presco_sce_amp │──────────────►│ presco_mirror │──────────►
 │ tapped branches, │◄── PB ────│ folded cascode │               │ cascode copies│ PBL (comp)
 │ start-up, filter │           └────────────────┘               └───────────────┘
 └───┬──────────────┘
     │ VREFF (filtered VREF)        VPTAT,VT0,VT80 ─► presco_interp ─ Delta-I into lin A, lin B, nl tails
     ▼
 ┌────────────────────────── presco_osc (SPICE) ───────────────────────────────┐
 │ ota_lin A: -G(V1-VREFF)->V1   ota_lin B: G(V1-V2)->V2   ota_nl: Gh(V1-V2)->V1  │
 │ presco_mcap on V1 and on V2 (gate on the node, S/D/B on VSS)                   │
 └──────────────────────────────┬─────────────────────────────────────────────────┘
                                ▼ V1, V2
                     presco_comp: PMOS pair -> NMOS CS -> NOR with EN -> CLK (200 fF)
```

Leaf cells (xschem, `xschem/`, each .sch is its own source): `presco_sce_core`, `presco_sce_cap`,
`presco_sce_amp`, `presco_mirror`, `presco_interp`, `presco_ota_lin`, `presco_ota_nl`,
`presco_mcap`, `presco_comp`. Levels above them (SPICE, `spice/`): `presco_sce.spice` (core,
filter capacitors and amplifier, with the amplifier output AO as a port), `presco_osc.spice` (two
linear OTAs, the limiter, two MOS capacitors), `presco_top.spice` (ports `VDD VSS EN VPTAT VT0
VT80 CLK`, AO joined to PB). `presco_sce_core` and `presco_sce_amp` are drawn in Magic
(`layout/presco_sce.tcl`, common-centroid arrays with dummies and guard rings, picture in
`doc/layout_sce.png`), and every bench simulates their capacitance-only extraction.

## Results

The datasheet, `doc/datasheet.md`, gives every row with its minimum, typical and maximum, the
curves, the model, the jitter estimate and the porting note. The table below holds each row's
worst figure. Every figure comes from one CI run: `.ci/run` in a fresh clone of commit c47839f
(2026-12-23, empty HOME, no standard input; 23 min 0 s in all on 8 cores, 1200 s for the spec
check; `signoff run signoff/presco.toml` ends `SIGNOFF OPEN` on the row amp alone, which is set
out of reach, and `signoff run signoff/sce.toml` ends `SIGNOFF PASS`). The extractor core and
amplifier are simulated from their extracted layout (capacitance only) in every bench; the
other blocks are schematics with the kit's junction areas and estimated wire loads. The model
rows come from the `model` and `blocks` benches of the same run.
Corners: tt (3.3 V, 27 C), ss_cold (ss, wcs passives, 3.0 V, -20 C), ff_hot (ff, bcs, 3.6 V,
85 C); rows with temperatures run each corner at -20, 27 and 85 C. "Worst" is the figure nearest
its limit, at the place named.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| freq_typ | 0.95-1.05 MHz | 1.0079 MHz | tt, 27 C | met |
| freq_max | <= 1.155 MHz | 1.0116 MHz | ff_hot, 27 C | met |
| freq_min | >= 0.855 MHz | 0.97627 MHz | ss_cold, 85 C | met |
| goal spread_pct | <= 10 % | 3.14 % | all corners and temperatures | met |
| freq_stretch (stretch) | 0.95-1.05 MHz | 0.97627-1.0116 MHz | all | met |
| supply | <= 1.5 % | 0.090 % | tt, 27 C | met |
| sigma | <= 3 % | 1.07 % | tt, 30 samples | met |
| sigma_stretch (stretch) | <= 1.5 % | 1.07 % | tt, 30 samples | met |
| duty | 42-58 % | 48.93-51.20 % | all | met |
| swing | >= 95 % | 100.12 % | ff_hot, -20 C | met |
| idd | <= 50 uA | 43.22 uA | tt, 27 C | met |
| startup | <= 50 us | 7.24 us | ff_hot | met |
| xloop_pm | >= 45 deg | 64.47 deg | tt (65.4 at most) | met |
| xstart | <= 50 us | 5.60 us | ff_hot, 10 us ramp (0 with the 1 ms ramp) | met |
| model_agree | <= 3 % | 0.231 % (0.043-0.231 %) | tt | met |
| duty_mc (project) | 42-58 % in every sample | 47.18-53.41 % | tt, 30 samples | met |
| duty_cold_mean, duty_cold_sigma (project) and goals | mean +- 3 sigma within 42-58 % | mean 51.02 %, sigma 1.51 %: 46.48 to 55.55 % | ss_cold, 30 samples | met |
| sigma_cold (project) | <= 3 % | 1.33 % | ss_cold, 30 samples | met |
| sce_if (project) | 0.8-1.25 | 1.011-1.027 | all | met |
| enable_restart (project) | <= 50 us | 15.8 us | ff_hot | met |
| enable_ioff (project) | <= 1 uA | 0.0127 uA | ff_hot | met |
| amp (project) | <= 100 mV | 138.5-164.1 mV | ff_hot, 27 C worst | unmet, out of reach with four recorded attempts; pending |
| su_off (project) | <= 250 mV | 26.3 mV | ff_hot, -20 C | met |
| sce.toml xloop_pm (project) | >= 45 deg | 64.47 / 65.40 / 64.64 deg at tt / ss_cold / ff_hot | extracted cells alone | met; DRC 0 errors, LVS match |
| blocks_g (project) | 11.33-13.84 uS | 11.806-12.785 uS | ss_cold / ff_hot | met |
| blocks_gh (project) | 26.00-31.77 uS | 26.998-28.886 uS | ss_cold / tt | met |
| blocks_c1 (project) | 2.044-2.497 pF | 2.1945-2.3255 pF | ss_cold / ff_hot | met |
| blocks_c2 (project) | 1.527-1.865 pF | 1.6226-1.7894 pF | ss_cold / ff_hot | met |

The model takes G, Gh, vL, C1, C2, C12 and C21 from the core's describing function at its own
limit cycle (`doc/datasheet.md`, section 6), and the block rows' windows sit 10 % either side
of those figures at tt. Three planted faults are caught: the extractor amplifier's inputs
swapped in `spice/presco_sce.spice` (xloop_pm gives no figure), one weak S4 group's gate on the
wrong net in `layout/presco_sce.tcl` (LVS fails), and presco_mcap with four capacitor units in
place of five (blocks_c1 falls to 1.839-1.958 pF, below its window, at every corner). Areas:
presco_sce_core 35 996 um2, presco_sce_amp 23 734 um2. The crossings outside CI are in
`doc/crossings.md`, the review findings with their runs in `doc/design_review.rst`, the
mismatch shares in `doc/notes/mismatch-shares.md`, and the model's long records and jitter
estimate in `doc/records.md`.

## CI time

The CI run of c47839f took 23 min 0 s on 8 cores (1380 s): 1200 s for the spec check, 88 s for
the two faults of presco.toml, about 95 s for the sce configuration, and the rest for the
netlists, the model, the layout and pytest. The next table gives the simulation time of each
bench, summed over its runs from the run folders' file times.

| bench | runs | time summed over runs | before (CI of 57e3c84) |
|---|---|---|---|
| osc | 69 (9 corner points, 60 mismatch samples) | 103 min | 150 min |
| enable | 3 | 16.0 min | 34 min |
| startup | 3 | 11.8 min | 14 min |
| model | 3 | 5.7 min | 8.6 min |
| xstart | 6 | 5.6 min | 26 min |
| supply | 1 (three supplies in one deck) | 4.3 min | 5.7 min |
| blocks | 3 | 3.9 min | 3.8 min |
| xloop | 3 | 2.7 min | 3.2 min |
| sce | 3 | 2.1 min | 1.9 min |

The sum, 155 min, spread over 8 cores is the 20 min of the spec check, which is bound by
simulation time. The osc and supply records were cut from 50 to 45 us, the enable record from
290 to 230 us, the xstart step was scaled with its ramp, and the transient decks use KLU. Each
change was checked against the record it replaces (`doc/notes/ci-time-records.md`): over the
33 ss_cold osc runs the 45 us record moves f by 0.028 % at most. The osc run at tt, 27 C took
92 s in this run (148 s in the CI of 57e3c84).

## Set-up and use

    make            # netlists and layout, then the osc bench at typical, 27 C; names the rows it misses
    make check      # what CI runs: netlists, model, layout, pytest, `signoff run` on each configuration, the pending list

Other targets: `make netlists`, `make layout` (Magic writes `build/layout/*.gds`), `make test`
(pytest), `make junction` (the junction-area check of `doc/notes/junction-areas.md`), `make
crossings` (each block's shortest bench at the five crossings of `doc/crossings.md`, outside CI),
`make sweep` (the model from -20 to 85 C in 5 C steps and at 27 C at each corner, with the
transistor points, into `doc/model_sweep.csv`), `make long` (10 000 periods of the model at tt and the
jitter estimate, into `doc/records/`) and `make curves` (the supply sweep and the C-V bench into
`build/curves/`, then the datasheet PNGs in `doc/`, reading the sign-off run folder `SPEC_RUN`,
by default the one that `make check` leaves). `make curves-sweep` plots `doc/model_sweep.csv`.
One bench at one corner while designing: `signoff sim signoff/presco.toml BENCH --corner tt
--samples 0`. CI is `.ci/run`: it installs what it uses (Debian `make` and `patch` if missing,
`requirements.txt` with pip) and calls `make check`; it passes with an empty HOME (xschem gets its
own HOME under `build/`).

Tools the project needs: the IHP SG13G2 kit under `$PDK_ROOT` (sg13_hv devices, ngspice models,
the xschem symbols and the Magic technology), xschem, ngspice (45, OSDI PSP models), Magic,
KLayout and netgen (through `signoff`), Python 3.11 with numpy, scipy, pytest and matplotlib
(`requirements.txt`), GNU make, and the machine's sign-off command `signoff`, which runs the
benches at the corners, judges every row and checks the layout. **Only a last line `SIGNOFF
PASS` from `signoff run` is a sign-off**; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which CI prints.

## Repository

| folder | what |
|---|---|
| `xschem/` | the nine leaf cells (`.sch`, `.sym`) |
| `spice/` | the SPICE levels above the leaves |
| `layout/` | `presco_sce.tcl` (Magic), `png.py` (the layout picture) |
| `benches/` | plain ngspice decks: `osc`, `supply`, `startup`, `enable`, `xstart`, `xloop`, `sce` (judged by signoff); `ota`, `mcap`, `core`, `interp`, `comp`, `junction` (block benches); `inputs.inc`, `loads.inc` |
| `presco/` | product Python: `measure.py` (frequency, duty, amplitude, swing, supply change, start-up, phase margin, restart), `wave.py` (strict readers), `acm.py` (ACM equations 2, 10-13 of the reference), `model.py` (the model and blocks benches: the core's describing function at the model's limit cycle), `fit.py` (fundamentals, load split and limiter fit), `sweep.py` (make sweep), `records.py` (long records and jitter estimate), `curves.py` (datasheet curves) |
| `tests/` | pytest for `presco`, `cases/` (the synthetic input records that the tests read, written by `make_cases.py`, rerun with `python3 -m tests.make_cases` and compared byte for byte by a test) and `faults/` (the planted faults). There is no `fixtures/`, because no test input is taken from elsewhere. |
| `signoff/` | `presco.toml` (cells, layout, benches, project rows, faults), `presco.limits.toml` (the locked limits, an equal copy), `sce.toml` (the drawn cells, kind analog), `crossings/` (corners run outside CI), `pending` |
| `model/` | `presco_vdp.va`, the Van der Pol model (OpenVAF, compiled by `make model` into `build/model/`) |
| `doc/` | `datasheet.md`, `design_review.rst` (every review finding, its fix and its run), `crossings.md`, `records.md` and `records/` (long records, jitter estimate), `model_sweep.csv`, `attempts/` (recorded attempts at rows, met or out of reach), `notes/` (design failures, each with cause and fix), `layout_sce.png`; the curves that `make curves` generates: `freq_vdd.png`, `startup.png`, `idd.png`, `freq_mismatch.png`, `mcap_cv.png` (and `freq_temp.png` from `make curves-sweep`) |
