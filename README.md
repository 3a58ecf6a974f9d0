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
                     presco_comp: PMOS pair -> NMOS CS with a cascode -> NOR with EN -> CLK (200 fF)
```

Leaf cells (xschem, `xschem/`, each .sch is its own source): `presco_sce_core`, `presco_sce_cap`,
`presco_sce_amp`, `presco_mirror`, `presco_interp`, `presco_ota_lin`, `presco_ota_nl`,
`presco_mcap`, `presco_comp`. Levels above them (SPICE, `spice/`): `presco_sce.spice` (core,
filter capacitors and amplifier, with the amplifier output AO as a port), `presco_osc.spice` (two
linear OTAs, the limiter, two MOS capacitors, and the wire loads of V1 and V2),
`presco_top.spice` (ports `VDD VSS EN VPTAT VT0 VT80 CLK`, AO joined to PB, and the wire loads of
T_C2 and CLK). All nine leaves are drawn in Magic, each by a short script in `layout/` that
sources the drawing procedures of `layout/draw.tcl` (`presco_sce.tcl` draws the extractor core
and amplifier, the others one cell each), with common-centroid or interdigitated rows, dummies
and guard rings. `layout/presco_top.tcl` places the nine leaves' GDS and joins them with
straight metal4 and metal5 tracks into `presco_top`, with a VSS and a VDD ring and the seven
ports on the boundary, and Magic writes its LEF abstract. Pictures are in `doc/layout_*.png`.
Every bench simulates the capacitance-only extraction of the leaves; the wire loads in the SPICE
levels stand for the top's routing and come from its flat extraction (datasheet, section 9).

## Results

The datasheet, `doc/datasheet.md`, gives every row with its minimum, typical and maximum, the
curves, the model, the layout, the jitter estimate and the porting note. The table below holds
each row's worst figure. Every figure comes from one CI run: `.ci/run` in a fresh clone of commit
1da6eae (2026-12-25, empty HOME, no standard input; exit 0 after 1385 s on an otherwise idle
8-core machine, section CI time). `signoff run signoff/presco.toml` ends `SIGNOFF OPEN` on the row amp
alone, which is set out of reach, and the ten configurations of kind analog (the top and the nine
leaves) each end `SIGNOFF PASS`. Every simulated netlist is extracted under a copy of the kit's
Magic rules that leaves out the gate-area capacitance which the device models already hold
(datasheet, section 9.5). In every bench of `signoff/presco.toml` the leaves are simulated from
their extraction (capacitance only, the inert dummies left out and parallel units joined, `make
lean`) and the SPICE levels
add the wire loads of the top's routing. signoff refuses presco_mcap and presco_sce_cap under the
corrected rules, so `signoff/presco.toml` simulates those two under the kit's rules, about 38 fF
too much on each core node, and its frequencies read about 1.8 % below the flat top's
(`signoff/pending`). `signoff/top.toml` simulates the flat extraction of the whole block under the
corrected rules, and the frequency is centred there. The model rows come from the `model` and
`blocks` benches of the same run. Corners: tt (3.3 V, 27 C), ss_cold (ss, wcs passives, 3.0 V,
-20 C), ff_hot (ff, bcs, 3.6 V, 85 C); rows with temperatures run each corner at -20, 27 and
85 C. "Worst" is the figure nearest its limit, at the place named.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| freq_typ | 0.95-1.05 MHz | 0.9837 MHz (1.0019 MHz on the flat top) | tt, 27 C | met |
| freq_max | <= 1.155 MHz | 0.98946 MHz | ff_hot, 27 C | met |
| freq_min | >= 0.855 MHz | 0.94962 MHz | ss_cold, 85 C | met |
| goal spread_pct | <= 10 % | 3.47 % | all corners and temperatures | met |
| freq_stretch (stretch) | 0.95-1.05 MHz | 0.94962-0.98946 MHz (0.96825-1.00639 MHz on the flat top) | ss_cold, 85 C | missed here by 0.04 %, because presco_mcap carries the kit's gate-area term; met on the flat top |
| supply | <= 1.5 % | 0.080 % | tt, 27 C | met |
| sigma | <= 3 % | 0.89 % | tt, 30 samples | met |
| sigma_stretch (stretch) | <= 1.5 % | 0.89 % | tt, 30 samples | met |
| duty | 42-58 % | 49.42-51.30 % | all | met |
| swing | >= 95 % | 100.18 % | ff_hot, 85 C | met |
| idd | <= 50 uA | 43.25 uA | tt, 27 C | met |
| startup | <= 50 us | 7.28 us | ff_hot | met |
| xloop_pm | >= 45 deg | 65.81 deg | tt (66.79 at most) | met |
| xstart | <= 50 us | 5.34 us | ff_hot, 10 us ramp (0 with the 1 ms ramp) | met |
| model_agree | <= 3 % | 0.283 % (0.024-0.283 %) | tt | met |
| duty_mc (project) | 42-58 % in every sample | 48.39-52.69 % | tt, 30 samples | met |
| duty_cold_mean, duty_cold_sigma (project) and goals | mean +- 3 sigma within 42-58 % | mean 51.19 %, sigma 0.96 %: 48.31 to 54.08 % | ss_cold, 30 samples | met |
| sigma_cold (project) | <= 3 % | 1.08 % | ss_cold, 30 samples | met |
| sce_if (project) | 0.8-1.25 | 1.011-1.027 | all | met |
| enable_restart (project) | <= 50 us | 16.10 us | 10 ns EN edges, ff_hot at most | met |
| enable_ioff (project) | <= 1 uA | 0.0117 uA | ff_hot | met |
| amp (project) | <= 100 mV | 138.3-163.8 mV | ff_hot, 27 C worst | unmet, out of reach with four recorded attempts; pending |
| su_off (project) | <= 250 mV | 26.3 mV | ff_hot, -20 C | met |
| blocks_g (project) | 11.29-13.80 uS | 11.760-12.744 uS | ss_cold / ff_hot | met |
| blocks_gh (project) | 25.86-31.60 uS | 26.85-28.73 uS | ss_cold / tt | met |
| blocks_c1 (project) | 2.112-2.581 pF | 2.2717-2.4092 pF | ss_cold / ff_hot | met |
| blocks_c2 (project) | 1.530-1.870 pF | 1.6290-1.7885 pF | ss_cold / ff_hot | met |

The top's own configuration runs the frequency, duty, swing, start-up, current, su_off and PB
ripple rows on the flat extraction of presco_top, routing included, with DRC, LVS and the LEF
abstract (datasheet, section 9).

| row (signoff/top.toml) | limit | worst figure | where | status |
|---|---|---|---|---|
| freq_typ | 0.95-1.05 MHz | 1.00190 MHz | tt, 27 C | met |
| freq_max / freq_min | <= 1.155 / >= 0.855 MHz | 1.00639 / 0.96825 MHz | ff_hot 27 C / ss_cold 85 C | met |
| goal spread_pct (from the top's own three) | <= 10 % | 3.36 % | all | met |
| freq_stretch (stretch) | 0.95-1.05 MHz | 0.96825-1.00639 MHz | all | met |
| duty | 42-58 % | 49.47-51.40 % | all | met |
| swing | >= 95 % | 100.18 % | ff_hot, 85 C | met |
| idd | <= 50 uA | 43.26 uA | tt, 27 C | met |
| startup | <= 50 us | 7.43 us | ff_hot | met |
| su_off (project) | <= 250 mV | 26.4 mV | ff_hot, -20 C | met |
| pb_ripple (project, per-period PB ripple that moves f by 0.1 %) | <= 0.7 mV | 0.104 mV | ss_cold, 85 C | met |

Each leaf's own configuration judges DRC, LVS and rows on the cell alone at every corner, on its
extraction, with the bias chain and loads from their netlists.

| configuration | rows | limit | figures at tt / ss_cold / ff_hot | status |
|---|---|---|---|---|
| sce | xloop_pm, on the extracted core, amplifier, filter and mirror | >= 45 deg | 65.81 deg to 66.80 deg | met; DRC 0 errors, LVS match |
| mirror | each tail's current per unit over the lin tails' unit current | lin tails +-0.5 %, T_NL, T_AMP +-1 %, T_I0, T_I80 +-1.5 %, T_C1, T_C2 +-3 % | T_C1 and T_C2 1.0106-1.0125, the others within 0.001 % | met; DRC 0 errors, LVS match |
| interp | steered current DIA at VPTAT = VT0 and VT80, and the span | +-10 % about each corner's design figure | at VT0 0.695 / 0.500 / 0.946 uA, at VT80 1.986 / 1.466 / 2.515 uA | met; DRC 0 errors, LVS match |
| sce_cap (kit rules) | c_vreff, c_vchw | 5.815-7.106 pF, 2.081-2.543 pF | 6.263-6.666 pF, 2.276-2.362 pF | met; DRC 0 errors, LVS match |
| ota_lin | g_lin (G at its design tail) | 11.6-14.1 uS | 12.128-12.999 uS | met; DRC 0 errors, LVS match |
| ota_nl | gh (Gh at its design tail) | 27.0-32.9 uS | 27.413-29.995 uS | met; DRC 0 errors, LVS match |
| mcap (kit rules) | c_vreff (C at VREFF, 150 mV at 1 MHz) | 1.565-1.913 pF | 1.6803-1.7978 pF | met; DRC 0 errors, LVS match |
| comp | comp_duty (quadrature sines into 200 fF) | 48-52 % | 49.709 / 50.037 / 49.481 % | met; DRC 0 errors, LVS match |

The comparator holds its duty row at least 1.48 points inside the window and the cold duty under
mismatch 3.18 points inside (`doc/notes/comp-duty-margin.md`). No coupling from CLK or T_C2 onto
V1, V2, PB or VREFF is extracted in the flat top, nor onto INP or INN inside presco_comp
(budgets 0.3, 0.3, 0.5 and 2.5 fF, `make couplings`). The top's routing adds 23.2 fF to V1,
15.8 fF to V2, 9.2 fF to T_C2 and 3.6 fF to CLK (`make wireload`, CI run of 1da6eae). The SPICE
levels carry 23.0, 15.7, 10.6 and 3.6 fF, the T_C2 load from before the comparator's cascode.

The model takes G, Gh, vL, C1, C2, C12 and C21 from the core's describing function at its own
limit cycle (`doc/datasheet.md`, section 6), and the block rows' windows sit 10 % either side
of those figures at tt in the schematic design. Six planted faults are caught: the extractor
amplifier's inputs swapped in `spice/presco_sce.spice` (xloop_pm gives no figure), presco_mcap
drawn with four capacitor units in place of five in `layout/presco_mcap.tcl` (blocks_c1 falls
below its window at every corner), one weak S4 group's gate on the wrong net in
`layout/presco_sce.tcl` (LVS fails), one limiter input unit's gate on INP in
`layout/presco_ota_nl.tcl` (LVS fails), the presco_mcap schematic with four units against the
drawn five (LVS fails), and in `layout/presco_top.tcl` the T_LINA riser landed on lin B's tail
spine, which joins two tails and opens a third (the top's LVS fails). Areas: presco_top
237 936 um2 (618.4 x 384.8 um), presco_mirror 43 230 um2, presco_sce_core 35 996 um2,
presco_sce_amp 23 734 um2, presco_sce_cap 11 414 um2, presco_interp 5 554 um2, presco_mcap
3 659 um2 (twice), presco_comp 3 497 um2, presco_ota_lin 3 265 um2 (twice), presco_ota_nl
2 545 um2. The crossings outside CI are in `doc/crossings.md`, the review findings with their
runs in `doc/design_review.rst`, the mismatch shares in `doc/notes/mismatch-shares.md`, and the
model's long records and jitter estimate in `doc/records.md`.

## CI time

`.ci/run` runs `make` and then `make check`. `make check` runs every configuration at once: the
spec check of `signoff/presco.toml` on JOBS - 2 jobs (6 on 8 cores), and beside it one lane on 3
that runs `signoff/top.toml` and then the eight leaves' configurations one after another. The
CI run of cf5c329 took 1144 s (19 min 4 s) in a fresh clone with an empty HOME on an otherwise
idle 8-core machine: `make` 85 s, the spec check of presco.toml 964 s of rows and 86 s of faults,
ending 1142 s after the start, the lane at 967 s. The same machine runs a third slower at times:
the run of e665992, with the lane still on 2 jobs, took 1790 s, its osc runs 71.3 s each against
52.4 s in the run of 1da6eae (1385 s, the figures above) and 57.5 s in that of cf5c329. Two
changes brought CI there from 1892 s, each checked against the record it replaces at tt, ss_cold
and ff_hot (`doc/notes/ci-time-table.md`, section 5): the whole-circuit decks (osc, supply,
startup, enable) integrate by the trapezoidal rule at a 20 ns largest step, which gives the f of
the Gear rule at 10 ns within 0.01 % in 38 % fewer time points, and the lean netlists join each
array's parallel units into one device with m, 505 MOS devices into 283. A faster supply ramp
and a start from the operating point were tried and rejected there. No row, corner, sample count
or temperature was cut. The three runs printed the same figures.

## Set-up and use

    make            # netlists, layout and the lean extractions, then the osc bench at typical, 27 C;
                    # names the rows it misses
    make check      # what CI runs: netlists, model, layout, the lean netlists, the extraction rules'
                    # check on one capacitor unit, pytest, `signoff run` on
                    # each configuration, the couplings from CLK and T_C2 inside presco_comp and in the
                    # top, the top's routing capacitance, the pending list

Other targets: `make netlists`, `make layout` (Magic writes `build/layout/*.gds`, and the top's
LEF abstract `build/layout/presco_top.lef`), `make rules` (a copy of the kit's Magic folder in
`build/magic/` whose gate poly area and well overlap lines leave out the FET types, whose
capacitance the device models hold), `make lean` (every drawn cell and the top matched by
`signoff extract`, extracted again under those rules, and copied without their inert dummies and
with the parallel units of each array joined into one device with m into
`build/lean/`, which the configurations simulate; `build/lean_kit/` holds presco_mcap and
presco_sce_cap under the kit's rules, which signoff takes instead), `make gatecap` (one
presco_mcap unit under both rule sets), `make wireload` (the routing capacitance of V1, V2, T_C2
and CLK: the top's extraction less the leaves'), `make test`
(pytest), `make junction` (the junction-area check of `doc/notes/junction-areas.md`), `make
crossings` (each block's shortest bench at the five crossings of `doc/crossings.md`, outside CI),
`make sweep` (the model from -20 to 85 C in 5 C steps and at 27 C at each corner, with the
transistor points, into `doc/model_sweep.csv`), `make long` (10 000 periods of the model at tt and the
jitter estimate, into `doc/records/`) and `make curves` (the supply sweep, the start-up and the
supply current on the flat top of `signoff/top.toml` and the C-V bench on the presco_mcap
schematic into `build/curves/`, then the datasheet PNGs in `doc/`; the mismatch histograms and
the C-V markers read the sign-off run folder `SPEC_RUN`, by default the one that `make check`
leaves). `make layout` and `make lean` run again only when a layout script, a netlist, the
rules or their scripts change. `make curves-sweep` plots `doc/model_sweep.csv`, and `make pictures` draws the layout
pictures in `doc/` from the GDS.
One bench at one corner while designing: `signoff sim signoff/presco.toml BENCH --corner tt
--samples 0`. CI is `.ci/run`: it installs what it uses (Debian `make` and `patch` if missing,
`requirements.txt` with pip), then runs `make` and `make check` in that order, so that a
prerequisite that the main job lacks fails CI; it passes with an empty HOME (xschem gets its own
HOME under `build/`).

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
| `layout/` | `draw.tcl` (the drawing procedures), `extract_flat.tcl` (Magic's flat extraction under the corrected rules), `presco_sce.tcl`, `presco_mirror.tcl`, `presco_interp.tcl`, `presco_sce_cap.tcl`, `presco_ota_lin.tcl`, `presco_ota_nl.tcl`, `presco_mcap.tcl`, `presco_comp.tcl` (Magic, a script a leaf), `presco_top.tcl` (the top assembly and its abstract), `png.py` (the layout pictures) |
| `benches/` | plain ngspice decks: `osc`, `supply`, `startup`, `enable`, `xstart`, `xloop`, `sce` (judged by signoff); `ota`, `mcap_vreff`, `comp`, `mirror_tails`, `interp_steer`, `sce_cap` (judged in the leaves' configurations); `osc` and `startup` also run on the top in `signoff/top.toml`; `mcap`, `core`, `interp`, `junction` (block benches); `inputs.inc`, `loads.inc` |
| `presco/` | product Python: `couplings.py` (couplings between nets of an extracted cell, against their budgets), `wireload.py` (routing capacitance of a top net: the flat top extraction less each leaf's own), `lean.py` (extracted netlists without their inert dummies, parallel units joined), `rules.py` (the kit's extraction rules without the gate-area term), `recap.py` (the named netlists with the capacitors of those rules, each net pair checked against its gates' area), `measure.py` (frequency, duty, amplitude, swing, supply change, start-up, phase margin, restart), `wave.py` (strict readers), `acm.py` (ACM equations 2, 10-13 of the reference), `model.py` (the model and blocks benches: the core's describing function at the model's limit cycle), `fit.py` (fundamentals, load split and limiter fit), `sweep.py` (make sweep), `records.py` (long records and jitter estimate), `curves.py` (datasheet curves) |
| `tests/` | pytest for `presco`, `cases/` (the synthetic input records that the tests read, written by `make_cases.py`, rerun with `python3 -m tests.make_cases` and compared byte for byte by a test) and `faults/` (the planted faults). There is no `fixtures/`, because no test input is taken from elsewhere. |
| `signoff/` | `presco.toml` (cells, layout, benches, project rows, faults), `presco.limits.toml` (the locked limits, an equal copy), `top.toml` (the top assembly, kind analog), `sce.toml`, `mirror.toml`, `interp.toml`, `sce_cap.toml`, `ota_lin.toml`, `ota_nl.toml`, `mcap.toml`, `comp.toml` (the leaves, kind analog, one configuration a drawn block), `extract/` (the extraction-only configuration of `make lean`), `crossings/` and `records/` (run outside CI), `pending` |
| `model/` | `presco_vdp.va`, the Van der Pol model (OpenVAF, compiled by `make model` into `build/model/`) |
| `doc/` | `datasheet.md`, `design_review.rst` (every review finding, its fix and its run), `crossings.md`, `records.md` and `records/` (long records, jitter estimate), `model_sweep.csv`, `attempts/` (recorded attempts at rows, met or out of reach), `notes/` (design failures, each with cause and fix), the layout pictures `layout_top.png`, `layout_sce.png`, `layout_mirror.png`, `layout_interp.png`, `layout_sce_cap.png`, `layout_ota_lin.png`, `layout_ota_nl.png`, `layout_mcap.png`, `layout_comp.png` (`make pictures`); the curves that `make curves` generates: `freq_vdd.png`, `startup.png`, `idd.png`, `freq_mismatch.png`, `mcap_cv.png` (and `freq_temp.png` from `make curves-sweep`) |
