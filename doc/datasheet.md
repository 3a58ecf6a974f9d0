# PRESCO 1 MHz untrimmed frequency reference, IHP SG13G2

## 1. Description

PRESCO is an on-chip 1 MHz clock for the serial LVDS address-event link of an event-based vision
sensor. It needs no crystal and no trim. The clock comes from an OTA-C Van der Pol oscillator
whose transconductors run at inversion levels fixed by a specific-current extractor, so that the
frequency f = G / (2π·C) is set by mobility, thermal voltage and size ratios. No threshold voltage
and no resistor sets it. The capacitors are sg13_hv NMOS devices biased near the gate voltage of
the extractor's strong branch. A current interpolator, steered by the sensor's PTAT voltage,
corrects the remaining temperature drift. A two-stage comparator squares the core's output into a
rail-to-rail clock.

The block diagram below shows the five analog blocks and the nets between them.

```
 EN ─────────┬──────────────────────┬─────────────────────────┬─────────────────┐
             ▼                      ▼                         ▼                 ▼
 ┌──────────────────┐ VCHS,VCHW ┌────────────────┐ PB,PBC,NB,NBC ┌───────────────┐ tails
 │ presco_sce_core  │──────────►│ presco_sce_amp │──────────────►│ presco_mirror │───────►
 │ tapped branches, │◄── PB ────│ folded cascode │               │ cascode copies│ PBL leg
 │ start-up         │           └────────────────┘               └───────────────┘
 └───┬──────────────┘
     │ VREF ─► pass device ─► VREFF (presco_sce_cap)
     ▼                                VPTAT, VT0, VT80 ─► presco_interp ─► ΔI into the tails
 ┌────────────────────────────── presco_osc ───────────────────────────────────────┐
 │ lin A: −G·(V1 − VREFF) → V1    lin B: G·(V1 − V2) → V2    limiter: Gh(V1 − V2) → V1 │
 │ presco_mcap on V1 and on V2                                                       │
 └──────────────────────────────────┬────────────────────────────────────────────────┘
                                    ▼ V1, V2
                         presco_comp: PMOS pair, NMOS CS stage, NOR with EN ─► CLK
```

## 2. Pins

The pins of `presco_top` are listed in port order.

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0–3.6 V | supply |
| VSS | ground | 0 V | the only ground, every substrate tie |
| EN | input | CMOS, 0 / VDD, rising within 10 ns | high runs; low turns the bias off, holds CLK low and leaves leakage only |
| VPTAT | input | 4.0 mV/K · T (1.013 V at −20 °C, 1.433 V at 85 °C) | temperature channel of the sensor, gate input |
| VT0 | input | 1.0926 V | VPTAT at 0 °C, lower crossover of the correction, gate input |
| VT80 | input | 1.4126 V | VPTAT at 80 °C, upper crossover of the correction, gate input |
| CLK | output | rail to rail | clock, rated for a 200 fF load |

## 3. Operating conditions

The figures of this datasheet hold under the conditions in the next table.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| temperature | −20 | 27 | 85 | °C |
| CLK load | | 200 | | fF |
| source resistance of EN, VPTAT, VT0, VT80 | | 10 | | kΩ |
| VDD ramp from 0 V | 10 µs | | 1 ms | |
| EN rise time, 0 to VDD | | | 10 | ns |

The restart is shown for EN edges of 10 ns. Slower EN edges were seen to fail: the core can stay
at its rest point while CLK gives short irregular pulses, and the clock does not restart.

Three corners are judged: tt (typical devices, 3.3 V, 27 °C), ss_cold (slow devices with wcs
passives, 3.0 V, −20 °C) and ff_hot (fast devices with bcs passives, 3.6 V, 85 °C). Rows over
temperature run each corner at −20, 27 and 85 °C. Five further crossings of process, supply,
passives and temperature were run once outside CI (`doc/crossings.md`).

## 4. Electrical characteristics

Every figure in the next table comes from one CI run: `.ci/run` in a fresh clone of commit
1da6eae (`signoff run signoff/presco.toml`, which also runs the `model` and `blocks` benches).
All nine leaf cells are simulated from their extracted layout (capacitance only, the inert
dummies left out and the parallel units of each array joined into one device, section 9) in
every bench, and the SPICE levels above them carry the wire loads of the top's routing. The
extraction leaves out the gate-area term of the kit's rules (section 9.5), but for presco_mcap
and presco_sce_cap, which signoff takes only under the kit's rules. The frequencies here
therefore read about 1.8 % below those of the flat top, whose figures section 9.4 gives and on
which freq_typ is centred. Min and max are taken over the corners and temperatures that each
row names, and typ is tt at 27 °C.

| parameter | row | limit | min | typ | max | unit | where min / max |
|---|---|---|---|---|---|---|---|
| frequency, typical | freq_typ | 0.95–1.05 | | 0.9837 | | MHz | tt, 27 °C |
| frequency over corners and temperature | freq_min, freq_max | 0.855–1.155 | 0.94962 | 0.9837 | 0.98946 | MHz | ss_cold 85 °C / ff_hot 27 °C |
| spread about typical | goal spread_pct | ≤ 10 | | | 3.47 | % | ss_cold 85 °C |
| frequency within ±5 % (stretch) | freq_stretch | 0.95–1.05 | 0.94962 | 0.9837 | 0.98946 | MHz | missed at ss_cold 85 °C, met on the flat top (0.96825) |
| frequency change, 3.0–3.6 V | supply | ≤ 1.5 | | 0.080 | | % | tt, 27 °C |
| frequency sigma/mean, 30 samples | sigma, sigma_stretch | ≤ 3, ≤ 1.5 | | 0.89 | | % | tt, 27 °C |
| frequency sigma/mean, 30 samples, cold | sigma_cold | ≤ 3 | | | 1.08 | % | ss_cold |
| duty cycle | duty | 42–58 | 49.42 | 50.55 | 51.30 | % | ss_cold 85 °C / tt −20 °C |
| duty cycle, 30 samples | duty_mc | 42–58 | 48.39 | | 52.69 | % | tt, 27 °C |
| duty cycle, 30 samples, cold, mean ± 3σ | duty_cold_mean, duty_cold_sigma | 42–58 | 48.31 | 51.19 | 54.08 | % | ss_cold |
| CLK swing as a share of VDD | swing | ≥ 95 | 100.18 | | 100.43 | % | ff_hot 85 °C |
| supply current | idd | < 50 | | 43.25 | | µA | tt, 27 °C |
| start-up, VDD = 3.0 V to 90 % amplitude with CLK toggling | startup | ≤ 50 | 6.02 | | 7.28 | µs | ff_hot at most |
| extractor start-up, 10 µs ramp | xstart | ≤ 50 | | | 5.34 | µs | ff_hot |
| extractor start-up, 1 ms ramp | xstart | ≤ 50 | | 0 | | µs | every corner |
| extractor loop phase margin | xloop_pm | ≥ 45 | 65.81 | 65.81 | 66.79 | deg | tt |
| restart after EN low | enable_restart | ≤ 50 | 12.18 | | 16.10 | µs | 10 ns EN edges, ff_hot at most |
| supply current, EN low | enable_ioff | ≤ 1 | 0.0034 | | 0.0117 | µA | ff_hot at most |
| strong-branch inversion level, simulated over predicted | sce_if | 0.8–1.25 | 1.011 | | 1.027 | | ff_hot / ss_cold |
| start-up gate over the settled window | su_off | ≤ 250 | 9.3 | | 26.3 | mV | ff_hot −20 °C at most |
| V1 peak about VREFF | amp | ≤ 100 | 138.3 | | 163.8 | mV | not met, see section 10 |
| model frequency against transistors | model_agree | ≤ 3 | 0.024 | 0.283 | 0.283 | % | ff_hot / tt |
| G of lin A and lin B, model parameter | blocks_g | 11.29–13.80 | 11.760 | 12.541 | 12.744 | µS | ss_cold / ff_hot |
| Gh of the limiter, model parameter | blocks_gh | 25.86–31.60 | 26.85 | 28.73 | 28.73 | µS | ss_cold / tt |
| C1, model parameter | blocks_c1 | 2.112–2.581 | 2.2717 | 2.3465 | 2.4092 | pF | ss_cold / ff_hot |
| C2, model parameter | blocks_c2 | 1.530–1.870 | 1.6290 | 1.7000 | 1.7885 | pF | ss_cold / ff_hot |

The frequency over temperature is, in MHz:

| corner | −20 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | 0.96546 | 0.98374 | 0.96055 |
| ss_cold | 0.95562 | 0.97323 | 0.94962 |
| ff_hot | 0.97027 | 0.98946 | 0.96991 |

The osc bench reads the last 20 clock periods of a 45 µs record, integrated by the trapezoidal
rule at a 20 ns largest step (`doc/notes/ci-time-table.md`, section 5). The blocks windows sit
10 % either side of the tt values of this design. The comparator was redrawn for duty margin
(`doc/notes/comp-duty-margin.md`): the cold duty under mismatch reaches 54.08 % at mean + 3σ in
this run, 3.92 points inside its limit (56.97 % before the redraw). The mismatch samples of this
run are new draws: the joined units draw one spread for their m units (section 9.1), so the
sample-by-sample figures differ from earlier runs, while their spread is that of the m units.

## 5. Typical curves

Each curve names its run and its netlist in its caption line. `make curves`
(`presco/curves.py`) made them on commit 1da6eae, in the clone of its CI run: the curves of the
top (supply, start-up, supply current) from single `signoff sim` runs of `signoff/top.toml`,
that is the flat extraction of presco_top with its routing under the corrected rules, on which
freq_typ is centred; the mismatch histograms from that CI run of `signoff/presco.toml`, the one
configuration with mismatch samples (the leaves' extractions with the wire loads, presco_mcap and
presco_sce_cap under the kit's rules, so about 1.8 % below the flat top); and the C–V curve from
the presco_mcap schematic. The temperature sweep comes from `make sweep` (below).

Frequency against temperature at each corner, from the model (block parameters from the
describing function at every 5 °C and at 27 °C, `doc/model_sweep.csv`), with the transistor
points of the osc bench. The sweep (`make sweep SWEEP_JOBS=4`, 36 min with other work beside
it) ran on the sources of commit 2de69b3, with presco_mcap under the kit's rules as in every
bench of `signoff/presco.toml`. Its transistor points equal those of the CI run of 2de69b3 to
the printed digits; the trapezoidal decks and the joined units since then move them by +0.01 to
+0.02 % (section 4 against that run), which the plot does not show. The model lies
0.03–0.31 % above them at −20, 27 and 85 °C at every corner:

![frequency against temperature](freq_temp.png)

Frequency against supply at tt, 27 °C on the flat top, with the ±1.5 % window of the supply
row: 1.0019 MHz at 3.3 V, 0.082 % change from 3.0 to 3.6 V:

![frequency against supply](freq_vdd.png)

Start-up of the flat top at tt, 27 °C, from a 10 µs supply ramp (the startup bench): VDD
reaches 3.0 V at 9.09 µs, and the core holds 90 % of its amplitude with CLK toggling 6.94 µs
later:

![start-up](startup.png)

Supply current of the flat top over two settled periods at tt, 27 °C. The comparator's
common-source stage conducts while CLK is high, so the current steps from 40.2 µA with CLK low
to 46.2 µA with it high, with spikes up to 91.4 µA at the rising edges. The mean is 43.26 µA and
the component at the clock frequency 4.34 µA peak:

![supply current](idd.png)

Frequency under mismatch, 30 fixed-seed samples at tt (mean 0.9829 MHz, sigma 0.89 %) and at
ss_cold (mean 0.9546 MHz, sigma 1.08 %):

![mismatch histogram](freq_mismatch.png)

C–V curve of presco_mcap (schematic, tt, 27 °C) with the bias point VREFF (813 mV, sce bench)
and the V1 swing at tt, 27 °C (row amp) of the CI run:

![MOS capacitor](mcap_cv.png)

## 6. Model

The model `model/presco_vdp.va` (OpenVAF) holds the core's state equations about VREFF, with
u = V1 − V2:

    C1·dV1/dt − C12·dV2/dt = −G·V1 + Gh·u·(1 − (u / 2vL)²)
    C2·dV2/dt − C21·dV1/dt = G·u

The transfer capacitances C12 and C21 carry the limiter's excess phase, which acts at V1 like a
capacitor to V2. Without them the model's damping and so its swing come out nine times too
small (`doc/notes/model-c-cross-terms.md`). The model has no comparator, and its deck measures
the frequency from the crossings of V1 − V2.

The `model` bench takes every parameter from the core's describing function at the model's own
limit cycle, at the corner. The extractor's operating point comes from a 300 µs
operating-point transient, and the figures are void when VCHS and VCHW differ by more than
0.2 mV. The mirror and interpolator are held at that bias, so the blocks carry their in-circuit
tails. The core (lin A, lin B, the limiter, both presco_mcap, the wire loads, the comparator and
its clock load) is then driven on V1 and V2 by sinusoids at the model's fundamentals, relative
phase and frequency for two periods, and every pin on V1 or V2 is read by its own ammeter. The
fundamental of each element's current over the second period is fitted against that element's
own input, as the next table shows.

| element | current into its node | model parameter |
|---|---|---|
| lin A, at V1 | −Y_A·V1 | Re(Y_A) is G_A, Im(Y_A)/ω adds to C1 |
| lin B, at V2 | Y_B·(V1 − V2) | Re(Y_B) is G_B, Im(Y_B)/ω adds to C2 and C21 |
| limiter, at V1 | Y_N·(V1 − V2) | Re(Y_N) at two amplitudes gives Gh and vL, Im(Y_N)/ω takes from C1 and C12 |
| other pins on V1 | −jω·(k11·V1 − k12·V2) | k11 adds to C1, k12 to C12 |
| other pins on V2 | −jω·(k22·V2 − k21·V1) | k22 adds to C2, k21 to C21 |

G is the geometric mean of G_A and G_B, which keeps the linear frequency. The limiter's
fundamental is read at the model's amplitude and at 0.8 of it, and Re(Y_N) =
Gh·(1 − 3A²/(16vL²)) gives Gh and vL. The describing function and the model alternate in four
passes, starting from the design's swing. The bench prints how far the last pass moved f, V1
and V2 (void above 0.1 %), and the sum of the element currents at each node as a share of the
capacitor current there (void above 2 %). That sum is the residual of the fixed point, since at
its own limit cycle the core's node currents cancel. The next table gives the parameters and
the agreement at each corner (CI run of commit 1da6eae, every leaf extracted, presco_mcap under
the kit's rules as in every bench of `signoff/presco.toml`; ff_hot at 85 °C).

| corner | G (µS) | G_A / G_B (µS) | Gh (µS) | vL (mV) | C1 (pF) | C2 (pF) | C12 (fF) | C21 (fF) | model f (MHz) | transistor f (MHz) | error (%) | residual V1 / V2 (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12.541 | 12.622 / 12.461 | 28.730 | 111.0 | 2.3465 | 1.7000 | 726.4 | −57.9 | 0.98652 | 0.98374 | 0.283 | 1.49 / 0.66 |
| ss_cold | 11.760 | 11.812 / 11.708 | 26.849 | 95.3 | 2.2717 | 1.6290 | 717.9 | −74.6 | 0.95800 | 0.95562 | 0.250 | 1.40 / 0.46 |
| ff_hot | 12.744 | 12.907 / 12.583 | 28.415 | 119.2 | 2.4092 | 1.7885 | 712.2 | −30.1 | 0.97015 | 0.96991 | 0.024 | 1.64 / 1.29 |

The last pass moved f, V1 and V2 by 0.009 % at most.

The model agrees with the transistors within 0.29 % at the three corners, against the 3 % of
the row model_agree. It runs 0.25–0.28 % fast at tt and ss_cold and agrees to 0.03 % at ff_hot. The earlier parameters, DC slopes and C-V tables
stepped over one node at a time, left it 3.5–6.0 % fast (`doc/attempts/model_agree-1.md` to
`-4.md`, `doc/notes/model-describing-function.md`). The model's decks take the wire loads of the
SPICE levels from those files (`doc/notes/model-wire-load-copy.md`). Over temperature the model
holds the transistors' points within 0.31 % at −20, 27 and 85 °C at every corner (section 5).

The `blocks` bench prints the parameters alone and carries the project rows blocks_g,
blocks_gh, blocks_c1 and blocks_c2 on windows of 10 % about their tt values. A capacitor unit
missing from presco_mcap moves the model's frequency and the transistors' alike, so model_agree
cannot catch it. Drawn with four units, the cell drops C1 below the window of blocks_c1 at every corner, which
the planted fault shows in every CI run.

## 7. Period jitter

The period jitter is an estimate, not a transient noise result. The output noise current of
each OTA was taken from `.noise` at its operating point (extracted OTA cells, tt, 27 °C, sparse solver),
with the output held at VREFF. The white levels at 1 MHz were replayed in the model as seeded
gaussian `trrandom` current sources, lin A and the limiter on V1 and lin B on V2, over a record
of 10 000 periods (`make long` on the sources of commit 8b86aa9, the OTA cells extracted,
`doc/records.md`). The next table gives the result.

| quantity | value |
|---|---|
| output noise current at 1 MHz, lin A and lin B | 1.03 pA/√Hz |
| output noise current at 1 MHz, limiter | 1.04 pA/√Hz |
| flicker corner, lin A and lin B / limiter | 9.8 kHz / 26 kHz |
| rms period jitter (estimate) | 684 ps (692 ppm of the period) |
| rms cycle-to-cycle jitter (estimate) | 961 ps |
| numerical floor of the record | 3.0 ps |

Flicker noise is not replayed, so wander over many periods is not in these figures. The
estimate was 601 ps on the earlier DC-slope parameters and 679 ps with the OTA, capacitor and
comparator cells still schematics. The part of each change due to each parameter was not
separated.

## 8. Inversion level

The strong branch of the extractor is set by size ratios alone (S2/S1 = 3, S5/S4 = 5). The
exact balance of the channel-voltage equations with the ACM interpolation function predicts an
inversion level of 46.9; the strong-inversion asymptote of the reference (eq. 13) gives 70.2.
The `sce` bench reads the simulated level from VCHS, as in the next table (CI run of 024f25f,
every leaf extracted).

| corner | simulated i_f | simulated / predicted | VCHW simulated | VCHW predicted | I_X |
|---|---|---|---|---|---|
| tt | 47.79 | 1.019 | 109.18 mV | 108.37 mV | 1.007 µA |
| ss_cold | 48.17 | 1.027 | 92.38 mV | 91.40 mV | 0.738 µA |
| ff_hot | 47.42 | 1.011 | 129.87 mV | 129.31 mV | 1.301 µA |

VCHS equals VCHW within 0.01 mV at every corner.

## 9. Layout

### 9.1 Leaf cells

All nine leaf cells are drawn in Magic, each by a short Tcl script in `layout/` that places unit
devices in straight rows with source/drain and gate tracks in the channels between them, tap
rings and tap stripes, and metal3 spines that carry the nets out of the rows. The drawing
procedures are shared (`layout/draw.tcl`), and each script holds its cell's placement, matching
and ports. The leaves use metal1 to metal3 only. The next table lists the cells with their
matching, their areas and their wiring capacitance from the CI run of commit 2de69b3, under the
corrected rules but for presco_sce_cap and presco_mcap (kit rules, section 9.5).

| cell | script | matching | area (µm²) | wiring (fF) |
|---|---|---|---|---|
| presco_sce_core | `presco_sce.tcl` | both branches in one common-centroid array, dummies at the row ends | 35 996 | 1 391 |
| presco_sce_amp | `presco_sce.tcl` | input pair and folding sinks ABBA, dummies | 23 734 | 728 |
| presco_mirror | `presco_mirror.tcl` | all 49 PB-gated copies of I_X (both reference legs, T_AMP, T_LINA, T_LINB, T_NL, T_I0, T_I80) in one row, mirror-symmetric about its centre with a dummy at each end, the cascodes in a row of their own in the same order; the PBL group (T_C1, the PBL diode, the decoupling, T_C2 last) in its own VDD ring at the far end | 43 230 | 1 676 |
| presco_interp | `presco_interp.tcl` | each input pair common-centroid (A1 A2 A1 A2 A2 A1 A2 A1 between dummies), the output mirrors interdigitated in two rows, the NMOS mirror mirror-symmetric | 5 554 | 186 |
| presco_sce_cap | `presco_sce_cap.tcl` | 4 rows of 8 units inside a ring of dummies, VCHW in the lower two rows and VREFF in the upper two with a VSS tap stripe between them | 11 414 | 455 |
| presco_ota_lin (lin A, lin B) | `presco_ota_lin.tcl` | input strings ABBA, degeneration pair side by side between dummies, load mirror ABBA with dummies | 3 265 | 97 |
| presco_ota_nl | `presco_ota_nl.tcl` | input pair ABBA, load mirror ABBA with dummies | 2 545 | 65 |
| presco_mcap (on V1, on V2) | `presco_mcap.tcl` | five units in a row between dummies, a row of dummies above and below, all inside one VSS ring | 3 659 | 63 |
| presco_comp | `presco_comp.tcl` | input pair common-centroid in its own T_C1 well, mirror side by side between dummies, CS, cascode and output stage in blocks of their own behind VSS rings | 3 497 | 85 |

Every leaf has its own configuration of kind analog (`signoff/sce.toml`, `mirror.toml`,
`interp.toml`, `sce_cap.toml`, `ota_lin.toml`, `ota_nl.toml`, `mcap.toml`, `comp.toml`), which
judges DRC (0 errors), LVS (match) and rows on the cell alone at every corner (README,
Results). `signoff/sce.toml` judges the extractor's loop on the core, the amplifier, the filter
and the mirror, all four extracted. Every bench of `signoff/presco.toml` simulates the nine
extractions. The simulated netlists leave out the inert dummies and join the units of each
array that share their four nets and sizes into one device with m, 505 devices into 283 for
the whole circuit (`make lean`); the kit scales a device's currents and charges by m and its
mismatch sigma by 1/sqrt(m W L), the spread of the mean of m units, so nominal figures move by
no more than the simulator's step pattern moves them (f within 0.006 %) and the mismatch
runs draw one spread for the m units (`doc/notes/ci-time-table.md`, section 5.1).

### 9.2 Top assembly

`layout/presco_top.tcl` places the nine leaves' GDS as instances and joins their metal3 spines
with straight metal4 (horizontal) and metal5 (vertical) tracks, drawn by hand, with no router.
Each track shape is checked against the other nets' shapes on its layer as it is drawn, so a
crossing stops the script. The floorplan is shown below.

- The bias cells stand in a row along the bottom, left to right: the extractor core, its
  amplifier, and the interpolator with the filter capacitors above it.
- A channel over the bias row carries PB, PBC, NB, NBC, T_AMP, VCHS, VCHW, T_I0, T_I80, EN and
  the three core tails to the mirror, which lies above the channel. The tails leave the mirror as
  currents and reach the core on metal5 risers left of it.
- The OTA-C core stands as a column right of the bias row, from the bottom: presco_mcap on V1,
  lin A, the limiter, lin B and presco_mcap on V2 (turned over). V1 and V2 rise right of the
  column, 3 µm apart with a VSS riser between them and VSS on either side.
- The comparator, turned over so that its inputs face the core, sits on top of the column at the
  right edge, where CLK leaves the block. The mirror's PBL group (T_C1, T_C2) is the top row of
  the mirror, next to the comparator, and T_C1 and T_C2 run from it at that height and drop into
  the comparator from above, away from the core, the channel and VREFF.
- VREFF runs along the bottom edge from the extractor and its filter to lin A. A VSS ring on the
  boundary and a VDD ring inside it take every leaf's supply.

The block measures 618.4 × 384.8 µm (237 936 µm², against 139 468 µm² for the nine leaves; the upper
left corner is empty). Its abstract is written by Magic's `lef write -hide`: each pin on its
own net's metal and every other layer as one obstruction. The next table gives the pins from the
abstract (`build/layout/presco_top.lef`), with the origin at the lower left corner.

| pin | layer | position (µm) | edge |
|---|---|---|---|
| VDD | Metal4 | (0, 191.38) to (6.40, 193.38) | left |
| VSS | Metal5 | (0, 2.40) to (3.00, 382.36), the left side of the VSS ring | left |
| EN | Metal4 | (0, 222.03) to (179.46, 222.43) | left |
| VPTAT | Metal5 | (428.39, 0) to (428.79, 48.42) | bottom |
| VT0 | Metal5 | (427.19, 0) to (427.59, 49.22) | bottom |
| VT80 | Metal5 | (429.59, 0) to (429.99, 67.09) | bottom |
| CLK | Metal4 | (579.25, 338.425) to (618.40, 338.825) | right |

![layout of presco_top](layout_top.png)

### 9.3 Routing capacitance and coupling

The wire loads that the SPICE levels add for the top's routing (`spice/presco_osc.spice` on V1
and V2, `spice/presco_top.spice` on T_C2 and CLK) are each net's capacitance in the flat top
extraction less its capacitance inside each leaf's own extraction (`make wireload`,
`presco/wireload.py`). Coupling between the two rail-to-rail nets is listed apart. The next
table gives them from the CI run of commit 024f25f (top from `signoff/top.toml`, leaves from
`signoff/presco.toml`).

| net | flat top (fF) | inside the leaves (fF) | routing (fF) | coupling apart (fF) | wire load in the SPICE level |
|---|---|---|---|---|---|
| V1 | 148.77 | 125.73 | 23.04 | 0 to CLK, 0 to T_C2 | 23.0 fF (`presco_osc.spice`, XW1) |
| V2 | 113.03 | 97.38 | 15.66 | 0 to CLK, 0 to T_C2 | 15.7 fF (`presco_osc.spice`, XW2) |
| T_C2 | 52.94 | 42.29 | 10.65 | 0.04 to CLK | 10.6 fF (`presco_top.spice`, XWC2) |
| CLK | 10.99 | 7.36 | 3.63 | 0.04 to T_C2 | 3.6 fF (`presco_top.spice`, XWCK) |

A rail-to-rail net coupled onto a core node moves the frequency by 0.33–0.39 % per fF onto V1 or
V2, 0.17–0.18 % per fF onto PB and 0.04 % per fF onto VREFF, so the layout keeps these
couplings within the budgets of the next table (`make couplings`, flat top extraction of the CI
run of commit 024f25f, leaves' own wiring included).

| coupling | extracted | budget |
|---|---|---|
| CLK onto V1 | 0 fF | 0.3 fF |
| CLK onto V2 | 0 fF | 0.3 fF |
| CLK onto PB | 0 fF | 0.5 fF |
| CLK onto VREFF | 0 fF | 2.5 fF |
| T_C2 onto V1 | 0 fF | 0.3 fF |
| T_C2 onto V2 | 0 fF | 0.3 fF |
| T_C2 onto PB | 0 fF | 0.5 fF |
| T_C2 onto VREFF | 0 fF | 2.5 fF |
| T_C2 onto CLK, and onto T_C1 (not budgeted) | 1.05 fF, 0.18 fF | |

Magic extracts coupling within 8 µm, and no CLK or T_C2 shape comes that near V1, V2, PB or
VREFF in the top, so these couplings are zero in the extraction rather than small. Inside
presco_comp the input pair sits more than 27 µm from any CLK or T_C2 shape behind two VSS rings
(INP and INN are V1 and V2 there), and in presco_mirror the T_C2 row is the last row of the PBL
group, behind the group's own VDD ring (T_C2 onto PB, PBC and every tail 0 fF; onto PBL 2.5 fF,
on 4 pF of decoupling).

### 9.4 Fully extracted top against the leaves

`signoff/top.toml` runs the frequency, duty, swing, start-up, current, su_off and PB ripple rows
on the flat extraction of presco_top, routing included, under the corrected rules.
`signoff/presco.toml` runs them on the leaves' extractions with the wire loads above, with
presco_mcap and presco_sce_cap under the kit's rules (section 9.5). The next table sets the two
side by side (CI run of commit 1da6eae).

| row | limit | presco_top, flat | presco.toml, leaves | difference |
|---|---|---|---|---|
| freq_typ | 0.95–1.05 MHz | 1.00190 | 0.98374 | −1.81 % |
| freq_max, at ff_hot 27 °C | ≤ 1.155 MHz | 1.00639 | 0.98946 | −1.68 % |
| freq_min, at ss_cold 85 °C | ≥ 0.855 MHz | 0.96825 | 0.94962 | −1.92 % |
| goal spread_pct | ≤ 10 % | 3.36 | 3.47 | |
| freq_stretch (stretch) | 0.95–1.05 MHz | 0.96825–1.00639 | 0.94962–0.98946 | missed on the leaves |
| duty | 42–58 % | 49.47–51.40 | 49.42–51.30 | |
| swing | ≥ 95 % | 100.18–100.43 | 100.18–100.43 | |
| idd | ≤ 50 µA | 43.26 | 43.25 | |
| startup | ≤ 50 µs | 6.70–7.43 | 6.02–7.28 | |
| su_off | ≤ 250 mV | 9.3–26.4 | 9.3–26.3 | |
| pb_ripple | ≤ 0.7 mV | 0.046–0.104 | not a row | |

The frequencies differ by the 38 fF of gate-area term that each presco_mcap carries in
`signoff/presco.toml` and not in the flat top. Before the corrected rules the two agreed within
0.16 % (CI run of 024f25f), so the wire loads still stand for the routing. The stretch row
freq_stretch misses on the leaves at ss_cold, 85 °C by 0.04 % for that reason alone, and holds on
the flat top. The top's routing of T_C2 now extracts 9.2 fF against the 10.6 fF that
`spice/presco_top.spice` carries, since the comparator's cascode changed T_C2's wiring.

### 9.5 Extraction rules

The kit's Magic rules give each MOS gate the gate poly's field-oxide area capacitance to the
substrate or its well (87.433 aF/µm²) on top of the gate capacitance that the device model
holds. Every simulated netlist is therefore extracted under a copy of those rules in which the
area and well overlap lines of the gate poly skip the FET types (`make rules`, `make lean`,
`doc/notes/layout-extraction-rules.md`). Each net pair loses exactly the area of the gates between
its nets and nothing else moves, which `make lean` checks on every cell and the flat top and
`make gatecap` shows on one presco_mcap unit (TOP to VSS 11.337 fF under the kit's rules and
3.765 fF under the corrected ones, 7.572 fF apart, the unit's 86.6 µm² times 87.433 aF/µm²).
The presco_mcap unit is 8.66 µm long, so that the frequency is centred on the flat top under
the corrected rules. The next table gives freq_typ at tt, 27 °C on both rule sets.

| netlist | rules | freq_typ (MHz) | run |
|---|---|---|---|
| presco_top, flat | corrected | 1.00190 | CI run of 1da6eae, `signoff/top.toml` |
| presco_top, flat | kit | 0.97959 | single `signoff sim` run of the osc bench on the flat top of 2de69b3 under the kit's rules (Gear at 10 ns, units not joined) |
| leaves with wire loads | corrected, presco_mcap and presco_sce_cap under the kit's rules | 0.98374 | CI run of 1da6eae, `signoff/presco.toml` |

The rows of the specification use both configurations. signoff refuses the extraction of
presco_mcap and presco_sce_cap under the corrected rules, because nearly all that the kit's rules
give those capacitor arrays is the gate-area term and signoff takes the term for wiring
("it holds 25.12 fF of wiring, under half of the 62.98 fF that Magic finds"). In
`signoff/presco.toml` both cells are therefore simulated under the kit's rules, about 38 fF more
on each core node than the silicon holds, so its frequencies read about 1.8 % below the flat
top's. The item stands in `signoff/pending`.

## 10. Open rows

The V1 peak (row amp, 100 mV) is missed with 138.3–163.8 mV (CI run of 1da6eae). The MOS capacitor leaves strong
inversion on the low half-cycle, so the frequency and the duty follow the amplitude. Three
recorded attempts at the limiter (`doc/attempts/amp-1.md` to `amp-3.md`) reached 103.7 mV at
tt, 27 °C at best, and each moved the frequency by about 6 %. A fourth moved capacitance from
V1 to V2 (C2/C1 = 5.2) with the limiter scaled to its new balance (`doc/attempts/amp-4.md`).
On a scratch netlist at ff_hot, 27 °C it gave 119.1 mV with the frequency 5.9 % low, because V1
then falls only toward V1 − V2, which the limiter holds near 117 mV. The row is set out of
reach with the four records and is printed as unmet. Holding the swing needs an amplitude loop
on the limiter's tail. The split was not kept.

signoff refuses the extraction of presco_mcap and presco_sce_cap under the corrected rules
(section 9.5), so `signoff/presco.toml`, `mcap.toml`, `sce_cap.toml` and `sce.toml` simulate those
two cells under the kit's rules. This item stands in `signoff/pending` with a reason that starts
with "tool:". In `signoff/presco.toml` it takes every frequency about 1.8 % low, and the stretch
row freq_stretch reads 0.94962 MHz at ss_cold, 85 °C, 0.04 % under its 0.95 MHz (CI run of
1da6eae). The flat top, simulated whole under the corrected rules, holds that row with
0.96825 MHz.

## 11. Porting note

PRESCO ports the oscillator of "OTA-C oscillator with low frequency variations for on-chip clock
generation in serial LVDS-AER links" (Zamarreño-Ramos, Serrano-Gotarredona, Linares-Barranco)
from a 90 nm process with 2.5 V devices to IHP SG13G2 sg13_hv devices at 3.3 V. The model
follows the method of "Designing SRCOs by combining SPICE and Verilog-A", section 4, with state
equations in place of followers. The next table lists each change and its reason.

| change | reason |
|---|---|
| sg13_hv devices, PSP models, 3.3 V supply | the process kit on hand; the thick-oxide devices keep the dynamic range, as the 2.5 V devices did |
| 1 MHz in place of 226 kHz and 136 kHz | the sensor's link; G is about four times larger and C is about 1.7 pF a node |
| strong branch at i_f ≈ 47 (S2/S1 = 3) | keeps the MOS capacitor in inversion with VREF − VT0 well above the swing |
| capacitors on VREFF, VREF through a long-L pass device onto 6 pF | lin A's gate capacitance would inject the oscillation into VREF |
| folded-cascode amplifier with a wide-swing PMOS cascode load (PBC) | the amplifier's output must sit near VDD − 0.8 V |
| 2 pF on VCHW | the weak branch's positive-feedback path through the amplifier's INN cost phase margin |
| start-up device gated by EN, release sensed on its gate SU | the extractor has a dead DC solution; EN low must not deadlock the cascodes |
| n-wells of every pair on its source | a well on VDD makes G follow VDD through the slope factor |
| source degeneration only (the reference's implementation I) | implementation I had the tighter corner spread and the lower power of the two in the reference |
| correction steered by the sensor's VPTAT input, with VT0 and VT80 from the bench | the sensor provides the temperature channel; the reference senses temperature in the extractor and takes V0 and V80 from a bandgap |
| correction into lin A, lin B (+0.625 S) and out of the limiter (−0.25 S) | G of the degenerated pair follows the tail current with an exponent of about 0.3, so the tails must span about 2 times, and the limiter's eps must hold |
| two-stage comparator with its own bias leg PBL, delays equalised | rail-to-rail clock into 200 fF, with no kick on PB at each edge |

The claims of the reference were checked as follows.

| claim of the reference | figure there | here | reproduced |
|---|---|---|---|
| corner spread, Table I | −1.6 to +0.1 % (implementation I), −3.5 to +3.1 % (implementation II) | −3.36 to +0.54 % over three corners and three temperatures | yes, within implementation II's range, not as tight as implementation I |
| frequency sigma under mismatch | 2.57 % and 2.14 % | 1.11 % at tt, 1.38 % at ss_cold (30 samples); 2.76 % in the first cut | yes, and lower after the extractor amplifier was resized |
| power | 86.3 µW and 105.9 µW at 2.5 V (34.5 and 42.3 µA) | 142.9 µW at 3.3 V (43.3 µA), with a comparator that drives 200 fF | yes in current; the power is higher by the supply ratio |
| supply sensitivity | ±0.18 % and ±0.44 % | −0.037 % and +0.054 % about 3.3 V over 3.0–3.6 V | yes |
| residual after temperature correction | −0.62 to +0.09 % and −0.66 to +0.29 % | −2.3 % at tt over −20 to 85 °C | no: f(T) here is concave with its peak near 27 °C, and the two-crossover correction removes only its slope; the range here is also wider |
| V1 amplitude | 96.7 to 152.7 mV | 138.4 to 163.6 mV | yes, and like the reference it exceeds 100 mV |
| model agreement | described as good, with no figure | within 0.31 % of the transistors, parameters from the describing function at the limit cycle | not comparable: the reference gives no figure; the 3 % here is met |
