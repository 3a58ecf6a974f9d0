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
| EN | input | CMOS, 0 / VDD | high runs; low turns the bias off, holds CLK low and leaves leakage only |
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

Three corners are judged: tt (typical devices, 3.3 V, 27 °C), ss_cold (slow devices with wcs
passives, 3.0 V, −20 °C) and ff_hot (fast devices with bcs passives, 3.6 V, 85 °C). Rows over
temperature run each corner at −20, 27 and 85 °C. Five further crossings of process, supply,
passives and temperature were run once outside CI (`doc/crossings.md`).

## 4. Electrical characteristics

Every figure in the next table comes from one CI run: `.ci/run` in a fresh clone of commit
024f25f (`signoff run signoff/presco.toml`, which also runs the `model` and `blocks` benches).
All nine leaf cells are simulated from their extracted layout (capacitance only, the inert
dummies left out, section 9) in every bench, and the SPICE levels above them carry the wire
loads of the top's routing. Min and max are taken over the corners and temperatures that each row
names, and typ is tt at 27 °C. The rows that the top's own configuration runs on the flat
extraction of the whole block, routing included, are compared with these in section 9.4.

| parameter | row | limit | min | typ | max | unit | where min / max |
|---|---|---|---|---|---|---|---|
| frequency, typical | freq_typ | 0.95–1.05 | | 1.0039 | | MHz | tt, 27 °C |
| frequency over corners and temperature | freq_min, freq_max | 0.855–1.155 | 0.96916 | 1.0039 | 1.0100 | MHz | ss_cold 85 °C / ff_hot 27 °C |
| spread about typical | goal spread_pct | ≤ 10 | | | 3.46 | % | ss_cold 85 °C |
| frequency within ±5 % (stretch) | freq_stretch | 0.95–1.05 | 0.96916 | 1.0039 | 1.0100 | MHz | ss_cold 85 °C / ff_hot 27 °C |
| frequency change, 3.0–3.6 V | supply | ≤ 1.5 | | 0.088 | | % | tt, 27 °C |
| frequency sigma/mean, 30 samples | sigma, sigma_stretch | ≤ 3, ≤ 1.5 | | 0.86 | | % | tt, 27 °C |
| frequency sigma/mean, 30 samples, cold | sigma_cold | ≤ 3 | | | 1.08 | % | ss_cold |
| duty cycle | duty | 42–58 | 48.99 | 50.74 | 51.88 | % | ff_hot 85 °C / ss_cold −20 °C |
| duty cycle, 30 samples | duty_mc | 42–58 | 47.98 | | 54.10 | % | tt, 27 °C |
| duty cycle, 30 samples, cold, mean ± 3σ | duty_cold_mean, duty_cold_sigma | 42–58 | 47.02 | 52.00 | 56.97 | % | ss_cold |
| CLK swing as a share of VDD | swing | ≥ 95 | 100.12 | 100.12 | | % | ff_hot 27 °C |
| supply current | idd | < 50 | | 43.50 | | µA | tt, 27 °C |
| start-up, VDD = 3.0 V to 90 % amplitude with CLK toggling | startup | ≤ 50 | 6.74 | 6.74 | 7.41 | µs | tt / ss_cold |
| extractor start-up, 10 µs ramp | xstart | ≤ 50 | 1.10 | 4.42 | 5.63 | µs | ss_cold / ff_hot |
| extractor start-up, 1 ms ramp | xstart | ≤ 50 | | 0 | | µs | every corner |
| extractor loop phase margin | xloop_pm | ≥ 45 | 65.44 | 65.44 | 66.40 | deg | tt / ss_cold |
| restart after EN low | enable_restart | ≤ 50 | 12.36 | 12.74 | 15.82 | µs | ss_cold / ff_hot |
| supply current, EN low | enable_ioff | ≤ 1 | 0.0033 | 0.0070 | 0.0119 | µA | ss_cold / ff_hot |
| strong-branch inversion level, simulated over predicted | sce_if | 0.8–1.25 | 1.011 | 1.019 | 1.027 | | ff_hot / ss_cold |
| start-up gate over the settled window | su_off | ≤ 250 | 9.2 | 15.3 | 26.3 | mV | ss_cold 85 °C / ff_hot −20 °C |
| V1 peak about VREFF | amp | ≤ 100 | 138.7 | 158.9 | 163.8 | mV | not met, see section 10 |
| model frequency against transistors | model_agree | ≤ 3 | 0.002 | 0.315 | 0.315 | % | ff_hot / tt |
| G of lin A and lin B, model parameter | blocks_g | 11.33–13.84 | 11.734 | 12.519 | 12.724 | µS | ss_cold / ff_hot |
| Gh of the limiter, model parameter | blocks_gh | 26.00–31.77 | 26.729 | 28.622 | 28.622 | µS | ss_cold / tt |
| C1, model parameter | blocks_c1 | 2.044–2.497 | 2.2361 | 2.3108 | 2.3660 | pF | ss_cold / ff_hot |
| C2, model parameter | blocks_c2 | 1.527–1.865 | 1.5795 | 1.6527 | 1.7441 | pF | ss_cold / ff_hot |

The supply current at the other corners is 30.2 µA (ss_cold, −20 °C, 3.0 V) to 60.0 µA (ff_hot,
85 °C, 3.6 V). The idd row applies at tt, 27 °C only. The frequency over temperature is, in MHz:

| corner | −20 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | 0.98565 | 1.00393 | 0.98086 |
| ss_cold | 0.97555 | 0.99313 | 0.96916 |
| ff_hot | 0.99061 | 1.00999 | 0.99124 |

The osc bench reads the last 20 clock periods of a 45 µs record. On an earlier design, with
four of these cells still schematics, the nine points lay within 0.034 % of those of a 50 µs
record (`doc/notes/ci-time-records.md`). The duty under mismatch in the cold reaches 56.97 % at
mean + 3σ, 1.03 points inside its limit. The same circuit gave 56.34 % in a run that kept the
inert dummies (CI run of a6c0495): each sample's draws fall on other devices when the device
list changes, and a sigma of 30 samples moves by about 13 % from one set of draws to another.

## 5. Typical curves

Each curve names its run and its source in its caption line. They are generated by
`make curves` (`presco/curves.py`) from the CI run of commit e8fb996 and single runs at the same
commit, with all nine leaves extracted, and the temperature sweep by `make sweep`.

Frequency against temperature at each corner, from the model (block parameters from the
describing function at every 5 °C and at 27 °C, `doc/model_sweep.csv`), with the transistor
points of the osc bench. The sweep (`make sweep SWEEP_JOBS=6`, 24 min) ran in a fresh clone of
commit 8b86aa9, with six leaves drawn and extracted and the mirror, the interpolator and the
filter from their schematics. It was not rerun with the nine leaves drawn. On that design the
model lay 0.002–0.31 % above the transistor points at −20, 27 and 85 °C at every corner:

![frequency against temperature](freq_temp.png)

Frequency against supply at tt, 27 °C, with the ±1.5 % window of the supply row:

![frequency against supply](freq_vdd.png)

Start-up at tt, 27 °C, from a 10 µs supply ramp:

![start-up](startup.png)

Supply current over two settled periods at tt, 27 °C. The comparator's common-source stage
conducts while CLK is high, so the current steps from 40.6 µA with CLK low to 46.3 µA with it
high, with spikes up to 93.9 µA at the rising edges. The mean is 43.50 µA and the component at
the clock frequency 4.48 µA peak:

![supply current](idd.png)

Frequency under mismatch, 30 fixed-seed samples at tt and at ss_cold:

![mismatch histogram](freq_mismatch.png)

C–V curve of presco_mcap with the bias point and the swing:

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
the agreement at each corner (CI run of commit 024f25f, every leaf extracted).

| corner | G (µS) | G_A / G_B (µS) | Gh (µS) | vL (mV) | C1 (pF) | C2 (pF) | C12 (fF) | C21 (fF) | model f (MHz) | transistor f (MHz) | error (%) | model V1 (mV) | transistor V1 (mV) | residual V1 / V2 (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12.519 | 12.602 / 12.437 | 28.622 | 110.7 | 2.3108 | 1.6527 | 747.2 | −50.6 | 1.00709 | 1.00393 | 0.315 | 158.7 | 158.9 | 1.46 / 0.68 |
| ss_cold | 11.734 | 11.787 / 11.681 | 26.729 | 95.2 | 2.2361 | 1.5795 | 737.6 | −71.3 | 0.97848 | 0.97555 | 0.300 | 138.1 | 138.7 | 1.38 / 0.47 |
| ff_hot | 12.724 | 12.891 / 12.559 | 28.311 | 118.5 | 2.3660 | 1.7441 | 730.9 | −15.1 | 0.99125 | 0.99124 | 0.002 | 152.3 | 151.2 | 1.61 / 1.31 |

The last pass moved f, V1 and V2 by 0.011 % at most.

The model agrees with the transistors within 0.32 % at the three corners, against the 3 % of
the row model_agree. It runs 0.3 % fast at tt and ss_cold and agrees to 0.002 % at ff_hot, and
its V1 is within 0.8 % of the transistors'. The earlier parameters, DC slopes and C-V tables
stepped over one node at a time, left it 3.5–6.0 % fast (`doc/attempts/model_agree-1.md` to
`-4.md`, `doc/notes/model-describing-function.md`). The model's decks take the wire loads of the
SPICE levels from those files (`doc/notes/model-wire-load-copy.md`). Over temperature the model
held the transistors' points within 0.23 % at −20, 27 and 85 °C at every corner on the earlier
design (section 5).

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
matching, their areas and their wiring capacitance from the CI run of commit 024f25f.

| cell | script | matching | area (µm²) | wiring (fF) |
|---|---|---|---|---|
| presco_sce_core | `presco_sce.tcl` | both branches in one common-centroid array, dummies at the row ends | 35 996 | 1 855 |
| presco_sce_amp | `presco_sce.tcl` | input pair and folding sinks ABBA, dummies | 23 734 | 987 |
| presco_mirror | `presco_mirror.tcl` | all 49 PB-gated copies of I_X (both reference legs, T_AMP, T_LINA, T_LINB, T_NL, T_I0, T_I80) in one row, mirror-symmetric about its centre with a dummy at each end, the cascodes in a row of their own in the same order; the PBL group (T_C1, the PBL diode, the decoupling, T_C2 last) in its own VDD ring at the far end | 43 230 | 1 900 |
| presco_interp | `presco_interp.tcl` | each input pair common-centroid (A1 A2 A1 A2 A2 A1 A2 A1 between dummies), the output mirrors interdigitated in two rows, the NMOS mirror mirror-symmetric | 5 554 | 216 |
| presco_sce_cap | `presco_sce_cap.tcl` | 4 rows of 8 units inside a ring of dummies, VCHW in the lower two rows and VREFF in the upper two with a VSS tap stripe between them | 11 414 | 455 |
| presco_ota_lin (lin A, lin B) | `presco_ota_lin.tcl` | input strings ABBA, degeneration pair side by side between dummies, load mirror ABBA with dummies | 3 265 | 115 |
| presco_ota_nl | `presco_ota_nl.tcl` | input pair ABBA, load mirror ABBA with dummies | 2 545 | 78 |
| presco_mcap (on V1, on V2) | `presco_mcap.tcl` | five units in a row between dummies, a row of dummies above and below, all inside one VSS ring | 3 575 | 61 |
| presco_comp | `presco_comp.tcl` | input pair ABBA in its own T_C1 well, mirror side by side between dummies, output stage in blocks of its own behind VSS rings | 3 315 | 80 |

Every leaf has its own configuration of kind analog (`signoff/sce.toml`, `mirror.toml`,
`interp.toml`, `sce_cap.toml`, `ota_lin.toml`, `ota_nl.toml`, `mcap.toml`, `comp.toml`), which
judges DRC (0 errors), LVS (match) and rows on the cell alone at every corner (README,
Results). `signoff/sce.toml` judges the extractor's loop on the core, the amplifier, the filter
and the mirror, all four extracted. Every bench of `signoff/presco.toml` simulates the nine
extractions.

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
| CLK | Metal4 | (580.18, 333.03) to (618.40, 333.43) | right |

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
on the flat extraction of presco_top, routing included. `signoff/presco.toml` runs them on the
leaves' extractions with the wire loads above. The next table sets the two side by side (CI run
of commit 024f25f).

| row | limit | presco_top, flat | presco.toml, leaves | difference |
|---|---|---|---|---|
| freq_typ | 0.95–1.05 MHz | 1.00330 | 1.00393 | −0.063 % |
| freq_max, at ff_hot 27 °C | ≤ 1.155 MHz | 1.00855 | 1.00999 | −0.142 % |
| freq_min, at ss_cold 85 °C | ≥ 0.855 MHz | 0.96931 | 0.96916 | +0.015 % |
| goal spread_pct | ≤ 10 % | 3.39 | 3.46 | |
| freq_stretch (stretch) | 0.95–1.05 MHz | 0.96931–1.00855 | 0.96916–1.00999 | |
| duty | 42–58 % | 49.04–51.93 | 48.99–51.88 | +0.05 to +0.08 points |
| swing | ≥ 95 % | 100.12–100.17 | 100.12–100.17 | within 0.011 % |
| idd | ≤ 50 µA | 43.50 | 43.50 | +0.003 % |
| startup | ≤ 50 µs | 6.87–7.50 | 6.74–7.41 | +0.09 to +0.18 µs |
| su_off | ≤ 250 mV | 9.3–26.3 | 9.2–26.3 | +0.01 to +0.06 mV |
| pb_ripple | ≤ 0.7 mV | 0.047–0.111 | 0.043–0.106 | see below |

The frequency, duty, swing and current agree within 0.2 % (the frequency within 0.16 %, the
flat top slightly slower at ff_hot), so the wire loads of section 9.3 stand for the routing.
Three figures differ by more:

- Start-up is 0.09–0.18 µs (1.3–2.5 %) later on the flat top, a tenth of a clock period against
  a limit of 50 µs. The routing capacitance of the bias nets, which the leaves' runs do not
  carry, is not the cause: the tt start-up deck of the leaves' run rerun by hand with that
  capacitance added to VSS (PB 55, PBC 46, NB 30, NBC 33, VREFF 46, T_AMP 23, T_I0 30, T_I80 27,
  VCHS 35, VCHW 50, EN 59 fF, the three core tails 30–36 fF, from `presco.wireload` on every
  net) gave 6.7442 µs against 6.7443 µs. The rest of the difference lies in what the flat
  extraction holds and the leaves with their wire loads do not, the routing's couplings between
  nets; it was not separated further.
- su_off is up to 0.06 mV (0.23 %) higher at ff_hot, −20 °C, on a figure of 26.3 mV against a
  limit of 250 mV. Its cause was not separated.
- The per-period PB ripple is 0.04–0.11 mV in both, and the two runs differ point by point by up
  to 0.045 mV in both directions, as much as the figure itself, so the two cannot be told
  apart at this level. The row's limit (0.7 mV) is six times the largest figure. The leaves' figure is printed by the osc bench of `signoff/presco.toml`, which
  has no row on it.

The extraction gives each MOS gate the gate poly's field capacitance on top of the device's own,
about 47 fF on each presco_mcap (`doc/notes/layout-mcap-gate-area-cap.md`). The presco_mcap unit
length was set to 8.4 µm so that the frequency is centred on the extracted core. A core without
that extraction term would run about 2.3 % faster than the figures here (an estimate, not run),
inside every frequency row.

## 10. Open rows

The V1 peak (row amp, 100 mV) is missed with 138.7–163.8 mV (CI run of 024f25f). The MOS capacitor leaves strong
inversion on the low half-cycle, so the frequency and the duty follow the amplitude. Three
recorded attempts at the limiter (`doc/attempts/amp-1.md` to `amp-3.md`) reached 103.7 mV at
tt, 27 °C at best, and each moved the frequency by about 6 %. A fourth moved capacitance from
V1 to V2 (C2/C1 = 5.2) with the limiter scaled to its new balance (`doc/attempts/amp-4.md`).
On a scratch netlist at ff_hot, 27 °C it gave 119.1 mV with the frequency 5.9 % low, because V1
then falls only toward V1 − V2, which the limiter holds near 117 mV. The row is set out of
reach with the four records and is printed as unmet. Holding the swing needs an amplitude loop
on the limiter's tail. The split was not kept.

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
