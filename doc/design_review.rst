PRESCO design review
====================

The table holds every finding of the plan reviews (DR1-DR12 and the two cases P1, P2 of the
second plan review), of the review of the first cut (R1-R14) and of the review of the drawn
extractor, the model and the datasheet with its two follow-ups (R15-R26), and of the review of
the whole-IP drawing plan with its follow-up (R27-R32), of the review of the whole IP drawn
(R33-R37), of the plan of the modes (R38-R45, not built yet), of the review of the extraction
re-centred and the comparator's margins (R46-R48) and of the datasheet's EN edge and CLK pin
(R49), with its severity, the fix and the test or run that covers it. "In CI" names rows judged
by ``signoff run`` in ``.ci/run``. Figures marked schematic or by hand come from single bench
runs named in the notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR1
     - Start-up time negative for a slow ramp, and a clamp at 0 would pass a dead circuit
     - serious
     - t_start = max(0, t_ready - t(VDD >= 2.999 V)), t_ready the last entry into the settled band; no figure, with its reason, for a dead core, a stopped CLK or a start-up that has not let go
     - pytest test_startup_* and test_xstart_* (settled before 3.0 V, final VDD of 3.0 V, dead circuit, stuck start-up); rows startup and xstart in CI
   * - DR2
     - The model's C read with the core live is wrong by about a quarter
     - serious
     - C1 and C2 each from Im(Y)/omega with both core nodes held by sources that follow VREFF, every load attached, stepped over the swing; the transfer terms C12 and C21 taken from the same steps (doc/notes/model-c-cross-terms.md)
     - model bench prints c1_pf, c2_pf, c12_ff, c21_ff at every corner; row model_agree in CI, met at 0.002-0.315 % in the CI run of 024f25f (3.5-6.0 % with these one-node tables, before R15)
   * - DR3
     - The MOS capacitor leaves inversion at the planned swing
     - serious
     - strong branch at if = 47; V1 printed as amp_mv with the project row amp (100 mV)
     - row amp missed, 138.4-163.6 mV in the CI run of 8b86aa9; out of reach with four recorded attempts, pending
   * - DR4
     - OTA A injects the oscillation into VREF
     - serious
     - VREFF = VREF through a 0.6u/30u pass device onto 6 pF of presco_sce_cap
     - osc prints vreff_ripple_mv (2.2 mV p-p at tt, 27 C, first cut); xloop carries the filter
   * - DR5
     - Duty budget leaves out lin B's offset
     - serious
     - offsets budgeted together; project rows duty_mc and duty_cold_* over 30 samples
     - rows duty_mc, duty_cold_mean, duty_cold_sigma and their goals in CI
   * - DR6
     - Re-enable deadlock through the cascode gates
     - serious
     - EN low opens the cascodes (PBC to VSS, NBC to VDD); the start-up pulls PB down
     - bench enable, rows enable_restart and enable_ioff at every corner in CI
   * - DR7
     - Comparator kicks PB every edge
     - serious
     - comparator tails from the separate PBL leg; PB ripple and the start-up gate printed
     - osc figures pb_ripple_mv and su_mv; row su_off (R9)
   * - DR8
     - xloop phase margin can pass a latching loop
     - serious
     - margin from the complex T(f), unwrapped, only with T(0) real and positive and one 0 dB crossing
     - pytest test_xloop_*; fault tests/faults/sce_amp_inputs_swapped.patch on xloop_pm (at tt by hand: VCHS 576 mV, VCHW 147 mV, DC gain -33 dB with sign -1, no pm_deg)
   * - DR9
     - The interpolator cannot span the drift
     - serious
     - correction into both lin tails and the nl tail (slope reset in R2)
     - rows freq_max and freq_min at -20, 27, 85 C in CI
   * - DR10
     - CI time and the weak branch's instance count
     - serious
     - weak branch at I_X/16 with 40 weak units per leg; osc record cut to 50 us (R8), then 45 us (R18)
     - CI of c47839f: 23 min 0 s on 8 cores, spec check 1200 s (57e3c84: 34 min 0 s)
   * - DR11
     - Extractor amplifier headroom; pair wells on VDD
     - serious
     - PBC port on presco_sce_amp (wide-swing load); pair wells on their own sources
     - row supply in CI; xloop operating point
   * - DR12
     - Budget arithmetic
     - moderate
     - current 39 uA and the eps window 0.35-0.55 in the plan
     - row idd in CI
   * - P1
     - Duty under mismatch in the cold (second plan review, case 1)
     - serious
     - offset budget against the smallest V1 - V2; mean +- 3 sigma at ss_cold within 42-58 %
     - rows duty_cold_mean, duty_cold_sigma and their two goals in CI
   * - P2
     - Start-up into the strong branch drives the extractor off (second plan review, case 2)
     - serious
     - the start-up pulls PB down and a mirrored PMOS current releases it
     - bench enable, row enable_restart at every corner in CI
   * - R1
     - xstart and sce ended every tail on a 1.8 V source, which back-drove VDD (6.3 mA at VDD = 0.17 V)
     - serious
     - tails load their real next stages (benches/loads.inc), inputs ramp with the supply; xstart prints vdd_backflow_ua
     - xstart by hand, schematic: backflow -0.062 uA at tt and -0.059 uA at ss_cold (none); ss_cold 4.50 us with the 10 us ramp, 0 with 1 ms; row xstart at both ramps and every corner in CI. xloop keeps its 1.8 V tail source: its supply is DC at 3.3 V, above it
   * - R2
     - The spread is nearly all temperature and the correction overshoots
     - serious
     - lin tails 15 units + 0.625 S, limiter 7 units - 0.25 S (doc/notes/osc-temp-correction-slope.md)
     - CI run of 11187c9: 0.97632-1.0116 MHz over corners and -20, 27, 85 C, spread 3.15 %, freq_stretch met
   * - R3
     - Mismatch margin is thin, worse in the cold
     - serious
     - extractor amplifier's folding sinks, load and input pair enlarged (doc/notes/mismatch-shares.md, sce-amp-offset.md)
     - share table in doc/notes/mismatch-shares.md; CI run of 11187c9: sigma 1.06 % at tt and 1.34 % at ss_cold, 30 samples each (2.76 and 3.48 % before)
   * - R4
     - Duty 53-54.6 % everywhere, ss_cold window reaching 57.92 %
     - moderate
     - comparator delays equalised (doc/notes/osc-comp-skew.md)
     - CI run of 11187c9: duty 48.93-51.20 % at every corner and temperature; ss_cold mean 51.02 %, sigma 1.51 %, mean +- 3 sigma 46.49-55.55 %
   * - R5
     - make failed on a missed row although every figure printed
     - moderate
     - make osc exits 0 when the bench ran, and names the rows it misses; a void run still fails
     - make osc against a logged run with a missed row (exit 0) and a void run (exit 2)
   * - R6
     - Leaf schematics written by a Python writer, labels only
     - style
     - writer removed; every leaf drawn with wires in xschem
     - all nine ``xschem/*.sch``; mcap, ota_lin and ota_nl redrawn last with netlists equal to the ones before, device for device
   * - R7
     - Multi-line file summaries, long comments
     - style
     - one ruled banner per file, bare-label comments, no file summaries
     - style pass over ``presco/``, ``tests/``, ``.ci/run``, ``pytest.ini``, ``requirements.txt`` and ``.gitignore``; benches and SPICE levels in the earlier pass
   * - R8
     - CI time grows past 30 minutes
     - moderate
     - osc and supply records cut from 85 to 50 us, from the slowest envelope settling over 84 runs (20.8 us) plus 20 periods
     - osc prints t_settle_us (worst 16.2 us over the crossings); CI of 11187c9 took 23 min 14 s on 8 cores, CI of 57e3c84 with the model benches 34 min 0 s, over the 30 min target; 23 min 0 s for c47839f after R18 (see README)
   * - R9
     - Benches sensed the start-up through a device probe that extraction renumbers
     - serious
     - start-up sensed on its gate net SU, labelled in the layout; release at SU <= 250 mV (MST passes 0.74 nA there at ff, 85 C)
     - pytest test_startup_stuck_startup_gate, test_startup_gate_just_below_release, test_xstart_stuck_startup; row su_off on the extracted extractor in CI
   * - R10
     - The DR8 fault could not reach xloop
     - serious
     - presco_sce brings the amplifier output out as AO, joined to PB in presco_top; xloop and xstart instance presco_sce
     - the DR8 fault caught on xloop_pm in the CI run of 11187c9
   * - R11
     - The model needs the extractor's settled operating point, and C read with V2 grounded latches
     - serious
     - the model and blocks benches take the bias from the 300 us operating-point transient, print vchs_mv and vchw_mv and give no figure when they differ by more than 0.2 mV; C read with both core nodes held, half a step off VREFF (doc/notes/model-cv-metastable-point.md)
     - model and blocks benches in CI (VCHS - VCHW within 0.01 mV at every corner)
   * - R12
     - A shorter osc record can measure a growing oscillation
     - serious
     - settled test on each polarity of the core envelope over the window; no figure otherwise
     - pytest test_osc_growing_core_gives_no_figure, test_osc_decaying_core_gives_no_figure, test_osc_offset_core_is_settled, test_osc_offset_core_growing_gives_no_figure, test_osc_envelope_within_band_is_settled
   * - R13
     - R3's resize lands in the drawn cells; a whole-circuit share table is too costly
     - serious
     - shares from short benches (sce, ota, mcap), whole circuit only to confirm; extractor frozen before it was drawn
     - doc/notes/mismatch-shares.md; layout/presco_sce.tcl takes the frozen sizes
   * - R14
     - A fault in a block the model reads cannot fail model_agree
     - moderate
     - blocks bench (G, Gh, vL, C1, C2, C12, C21 only) with project rows blocks_g, blocks_gh, blocks_c1, blocks_c2 on 10 % windows about their tt values
     - fault tests/faults/mcap_unit_missing.patch (presco_mcap with four units) on blocks_c1 in CI; by hand at tt C1 fell from 2.17 to 1.81 pF (1.91 pF on the describing function of R15)
   * - R15
     - The model's parameters were DC slopes and one-node C tables; the model ran 3.5-6.0 % above the transistors, always high
     - serious
     - every parameter from the core's describing function at the model's own limit cycle, in four passes with the model; the last pass's move printed and the figures void above 0.1 % (doc/notes/model-describing-function.md, doc/attempts/model_agree-4.md)
     - row model_agree in CI: 0.231 / 0.206 / 0.043 % at tt / ss_cold / ff_hot in the CI run of c47839f (3.54-6.01 % before); make sweep: model within 0.23 % of the transistor points at -20, 27 and 85 C at every corner on that design, and 0.002-0.31 % above them with the six drawn cells extracted (make sweep in the fresh clone of 8b86aa9, doc/model_sweep.csv)
   * - R16
     - The amplitude row's attempts all worked on the limiter, not on the split of capacitance
     - moderate
     - fourth attempt with C2/C1 = 5.2 and the limiter scaled to its balance, on a scratch netlist; not kept; row amp given out_of_reach with the four records
     - doc/attempts/amp-4.md: osc at ff_hot, 27 C, 119.05 mV against 164.0 mV, f 5.9 % low; row amp printed as unmet in CI (138.5-164.1 mV in the CI run of c47839f)
   * - R17
     - The project's own test inputs were synthesised inside the tests; tests/cases/ did not exist
     - moderate
     - tests/make_cases.py writes every record that the tests read into tests/cases/ (small synthetic wrdata-shaped files, each saying what generated it); no file is taken from elsewhere, so there is no tests/fixtures/
     - pytest test_make_cases.py regenerates the cases and compares them byte for byte, and holds each file under 100 kB
   * - R18
     - CI time over its budget (2053 s in a fresh clone)
     - moderate
     - osc and supply records 45 us, enable record 230 us, xstart steps scaled with the ramp, KLU in the transient decks, each checked against the record it replaces (doc/notes/ci-time-records.md)
     - CI run of c47839f: 1380 s (23 min 0 s) in a fresh clone on 8 cores, spec check 1200 s, runs summed 155 min (247 before)
   * - R19
     - The supply current follows CLK, with spikes at each edge
     - minor
     - no circuit change; the datasheet shows the supply current over two settled periods with its peak and 1 MHz component (make curves, doc/idd.png)
     - doc/idd.png from the CI run of 8b86aa9 at tt, 27 C: 40.2 uA with CLK low, 46.4 uA high, peak 90.7 uA, 4.66 uA at 1.008 MHz
   * - R20
     - A split C2 > C1 with the limiter held drives the limiter past its balance
     - serious
     - the split worked from the model's balance with the limiter scaled; the model gives 127 mV at 3.7:1 and no split alone below 117 mV at ff_hot, 27 C; one confirming run; the split not kept
     - doc/attempts/amp-4.md
   * - R21
     - Driven at its own limit cycle, the core's node currents give no admittance
     - serious
     - an ammeter on every pin that sits on V1 or V2, each element's fundamental fitted against its own input; node sums printed as residual_1_pct, residual_2_pct, void above 2 % of the capacitor current; ammeters checked against the drive current to 0.1 %
     - model and blocks benches in CI (residual 1.17-1.39 % at V1 and 0.13-0.98 % at V2, last pass 0.008 % at most, CI run of c47839f); pytest test_model_df.py on a synthetic core
   * - R22
     - Drawing presco_mcap would disarm the fault that moves a model figure
     - serious
     - the missing unit planted in layout/presco_mcap.tcl (tests/faults/mcap_unit_missing.patch, build = "make layout"), still aimed at blocks_c1, and presco.toml keeps Magic's own extraction of presco_mcap so that the blocks bench sees the redrawn cell; the schematic patch kept as an LVS fault of signoff/mcap.toml; the top's planted fault is in layout/presco_top.tcl (a T_LINA riser landed on lin B's tail spine, tests/faults/top_tail_short.patch)
     - faults in CI (CI run of 024f25f): mcap_unit_missing caught by blocks_c1; mcap_unit_missing_sch caught by LVS; top_tail_short caught by the top's LVS
   * - R23
     - The amplitude attempt's keep branch would gate the model work
     - serious
     - the amplitude settled first by analysis and one run and never kept; transient changes shown on the slowest-settling ss_cold seed
     - doc/attempts/amp-4.md; doc/notes/ci-time-records.md (sample 15 at ss_cold, settled at 17.23 us, +0.012 %)
   * - R24
     - The drawing plan eased its own bars (CI 40 min, a moved row to pending)
     - serious
     - the leaves' and the top's configurations run beside the spec check under one job limit (make check); the frequency drop of each drawing step traced and mended in the layout (doc/notes/layout-core-frequency-shift.md, layout-top-core-routing.md), so that no met row moved to pending
     - CI run of 024f25f: 1450 s (24 min 10 s) in a fresh clone on 8 cores; every row met before is met with the nine leaves drawn; signoff/pending holds only amp
   * - R25
     - A test case cut from a real osc record would be a committed waveform, absent in a fresh clone
     - minor
     - the cases are synthetic files from a committed generator, none cut from a simulation
     - tests/cases/README; pytest test_make_cases.py
   * - R26
     - The osc bench's settled test passes a window in which VREFF and the envelope still settle
     - moderate
     - the 45 us record checked against each run's own 50 us record at tt, 27 C and over 33 ss_cold runs, the slowest-settling seed included; the settled test is unchanged
     - doc/notes/ci-time-records.md: f within 0.019 % at tt and 0.028 % over the ss_cold runs, duty within 0.010 points
   * - R27
     - Wire loads taken from the flat top extraction would count each leaf's own wiring twice
     - serious
     - python3 -m presco.wireload (make wireload): a net's routing capacitance is its capacitance in the flat top extraction less its capacitance inside each leaf's own extraction, through the SPICE levels' instances; coupling to CLK or T_C2 listed apart; the results are the wire loads of spice/presco_osc.spice (V1 23.0 fF, V2 15.7 fF) and spice/presco_top.spice (T_C2 10.6 fF, CLK 3.6 fF), none in the top's LVS schematic (make netlists drops every cparasitic)
     - make wireload in CI (CI run of 024f25f, top.toml and presco.toml extractions): V1 148.77 - 125.73 = 23.04 fF, V2 15.66 fF, T_C2 10.65 fF, CLK 3.63 fF, CLK-T_C2 routing 0.04 fF; pytest test_wireload.py; flat top at tt 1.00330 MHz against 1.00393 MHz on the leaves with these wire loads (datasheet 9.4)
   * - R28
     - Frequency rows copied into the top's configuration as absolute bounds would ease the ±10 % row
     - serious
     - signoff/top.toml carries freq_typ, freq_max, freq_min at every corner and -20, 27, 85 C, the goal spread_pct from its own three, freq_stretch as a stretch row, swing, duty, startup, idd, su_off and pb_ripple, each at the specification's limit
     - signoff run signoff/top.toml in CI (CI run of 024f25f): SIGNOFF PASS, spread_pct 3.39 %, freq 0.96931-1.00855 MHz, swing 100.12 % at least, duty 49.04-51.93 %
   * - R29
     - The comparator's rail-to-rail node T_C2 sits in the mirror's row, and its routing never reaches the duty rows
     - serious
     - the PBL group (T_C1, the PBL diode, the decoupling, T_C2 last) at the mirror's far end in its own VDD ring; in the top T_C1 and T_C2 leave the mirror at that height and drop into the comparator from above, CLK leaves at the right edge, VSS risers between V1 and V2; T_C2 and CLK routing as wire loads in spice/presco_top.spice; duty_mc and the duty_cold rows rerun; su_off and a PB ripple row (0.7 mV, the per-period ripple that moves f by 0.1 %, derived from 5 and 10 fF of T_C2 onto PB) on the top
     - CI run of 024f25f: T_C2 onto PB, PBC and every tail 0 fF in the mirror and in the top; duty_mc 47.98-54.10 %, duty_cold mean +- 3 sigma 47.02-56.97 % (1.03 points inside the limit, 54.89 % before; the same circuit gave 56.34 % with its dummies simulated, other draws of the same seeds); top su_off 26.3 mV at most, pb_ripple 0.111 mV at most
   * - R30
     - The top's rows and CI time disagree with the done-when
     - serious
     - the top carries the frequency, spread, swing, duty, start-up, current, su_off and PB ripple rows; mismatch, supply, enable, loop and model rows stay in signoff/presco.toml; one flat-top osc run (154 s) and the top's DRC (22-25 s alone) timed before the rows; configurations concurrent under one job limit (presco.toml on 6 jobs, the top and then the leaves on 2); the 152 dummies whose four terminals are one net left out of every simulated netlist (make lean, doc/notes/ci-time-lean-netlists.md), which no row reads; a faster supply ramp in the osc bench tried and rejected
     - CI run of a6c0495 with the dummies simulated: 2486 s; CI run of e8fb996: 1710 s; CI run of 17f1ecf: 1649 s; CI run of 024f25f: 1450 s (24 min 10 s), spec check 1347 s, the top's rows 640 s; doc/notes/ci-time-configurations.md
   * - R31
     - The filter's row and the extractor's loop would miss the drawn filter and mirror
     - minor
     - presco_sce_cap drawn with both rows, c_vreff and c_vchw, at every corner in signoff/sce_cap.toml; presco_mirror and presco_sce_cap listed as drawn cells in signoff/sce.toml, so xloop sees their extraction
     - CI run of 024f25f: sce_cap SIGNOFF PASS (c_vreff 6.26-6.67 pF, c_vchw 2.28-2.36 pF); sce SIGNOFF PASS, xloop_pm 65.44-66.40 deg on the extracted core, amplifier, filter and mirror
   * - R32
     - A few femtofarads from a rail-to-rail net onto the core's nodes or PB move the frequency by percents
     - serious
     - budgets of 0.3 fF from CLK or T_C2 onto V1 or V2, 0.5 fF onto PB and 2.5 fF onto VREFF, held by placement (the comparator's input pair behind two VSS rings, the PBL group behind its own VDD ring, the rail-to-rail tracks at the top right away from the core column, the channel and VREFF); the couplings listed from presco_comp's and the flat top's extraction against their budgets, failing CI when over (make couplings)
     - make couplings in CI (CI run of 024f25f): CLK and T_C2 onto V1, V2, PB and VREFF 0 fF in the flat top, and onto INP and INN 0 fF in presco_comp (beyond Magic's 8 um coupling halo); doc/datasheet.md section 9.3
   * - R33
     - The frequency was centred on a capacitance that the silicon does not have: the kit's Magic rules give every MOS gate the gate poly's field-oxide area capacitance and its well overlap, on top of the model's gate capacitance
     - serious
     - make rules writes build/magic/, a copy of the kit's Magic folder whose nine gate-poly area and well overlap lines name allpolynonfet (perimeter lines kept, devices written with pre_layout=0); make lean extracts every matched flat layout again under it and presco.recap gives the named netlists those capacitors, failing unless each net pair lost exactly its gates' W L times 87.433 aF/um2 and nothing else; presco_mcap units 8.4 to 8.66 um; signoff refuses presco_mcap and presco_sce_cap without the term (under half of Magic's capacitance), so presco.toml, mcap.toml, sce_cap.toml and sce.toml simulate those two under the kit's rules, listed in signoff/pending with the reason 'tool:'; doc/notes/layout-extraction-rules.md
     - make gatecap in CI: one 10u/8.66u unit 11.3031 fF under the kit's rules, 3.7577 fF under the corrected ones, 7.5454 fF apart against 7.5455 fF from its gate area, nothing else moved; make lean in CI, every cell and the flat top (1387.5 fF left out of 6552.2 fF); freq_typ on the flat top under the corrected rules 1.00176 MHz (CI run of 2de69b3, top.toml SIGNOFF PASS; 0.97959 MHz under the kit's rules, single run); datasheet section 9.5
   * - R34
     - The comparator's duty row had no margin and the binding duty figure little
     - serious
     - presco_comp redrawn: pair 2 x 16u/1u a side (gate area kept), mirror load 1u/3.5u in strong inversion (its offset share 3.7 to 1.5 mV), CS 2 x 0.6u/1u on a new node Z, a 1u/0.5u PMOS cascode from T_C2 to Z with its gate on CD so that the heavy T_C2 net stays at 2.3-2.5 V; comp_duty window unchanged; doc/notes/comp-duty-margin.md
     - comp.toml in the CI run of 2de69b3: SIGNOFF PASS, comp_duty 49.709 / 50.037 / 49.481 % at tt / ss_cold / ff_hot (48.890 / 49.563 / 48.003 % before); presco.toml in the same run: duty_cold mean 51.58 %, sigma 1.08 %, mean +- 3 sigma 48.35-54.82 % (3.18 points inside 58 %; 47.02-56.97 % before), duty_mc 48.14-52.51 %, duty 49.42-51.32 % at the nine points
   * - R35
     - CI passed its 30-minute aim before the modes add to it
     - moderate
     - doc/notes/ci-time-table.md: each bench's record, runs and wall time, each configuration's time, the critical path (the 69 osc runs of presco.toml, 63 % of the simulation); cuts, each checked against the record it replaces: startup 90 to 40 us with KLU (t_start within 0.045 us), enable's pulses 15 us sooner and 35 us less record (restart within 0.045 us), xloop's operating-point transient 300 to 100 us (phase margin equal to 1e-7 deg), xstart's 1 ms ramp at 500 ns steps (t_ready within 0.03 us); a shorter comp and supply record and other job splits tried and rejected; no row, corner, sample count or temperature cut
     - .ci/run in a fresh clone of 2de69b3, empty HOME: green, 2576 s, with three ngspice runs of other work beside it; then within 25 min on a free machine by R48: .ci/run in fresh clones of 1da6eae and cf5c329, empty HOME, idle machine, green in 1385 s and 1144 s (1790 s for e665992, the machine a third slower, the lane still on 2 jobs)
   * - R36
     - The model's temperature sweep was made on an older netlist
     - moderate
     - make sweep rerun on the netlist that CI simulates; the datasheet's model section and doc/freq_temp.png from it
     - make sweep SWEEP_JOBS=4 on the sources of 2de69b3 (doc/model_sweep.csv, doc/freq_temp.png; datasheet sections 5 and 6): the model 0.03-0.31 % above the transistor points at -20, 27 and 85 C at every corner, the transistor points equal to the CI run's
   * - R37
     - The supply-ripple path grew with the drawing (2.45 ns p-p period on the flat top from 50 mV at 100 kHz on VDD, against 648 ps on the schematic-level core)
     - minor
     - none yet; no repair was asked, and the figure is a goal for the supply-rejection work
     - not rerun
   * - R38
     - ENL as the logic's reset would cut the last pulse and leave no power-on reset
     - serious
     - in the plan of the modes: ENL synchronised as data, a power-on reset from VDDL (presco_sup), bench and co-simulation with ENL high from power-up
     - not built yet
   * - R39
     - A dead or stuck clock could not be seen, and a clock stuck high would deadlock the stop
     - serious
     - in the plan of the modes: a missing-clock detector in presco_sup (no CLKD edge for 3-10 us) that clears RDY, closes the gate and lets ENA follow ENL; the co-simulation drops VDD with VDDL up
     - not built yet
   * - R40
     - Through d_cosim the logic would never see VDDL
     - serious
     - in the plan of the modes: the synthesised netlist simulated as transistors on the kit's cell SPICE, on the VDDL node, with no bridge
     - not built yet
   * - R41
     - The flow's stock report times one typical corner with no derate
     - serious
     - in the plan of the modes: setup timed at the slow and hold at the fast library, one corner at a time, 5 % derate, slacks, routing violations and antenna count printed as figures of command benches
     - not built yet
   * - R42
     - The plan of the modes had no CI line
     - serious
     - in the plan of the modes: one co-simulation run and the flow timed before rows are written, only simulated time that a row reads, the flow beside the spec check; CI within 25 min first (R35)
     - not built yet; R35 above
   * - R43
     - ENL falling just before the edge that raises RDY is a race that can pulse EN
     - minor
     - in the plan of the modes: ENA never pulses while ENL is steady; the bench sweeps ENL's fall across the RDY edge
     - not built yet
   * - R44
     - The down-shifter's trip point spends the duty budget
     - minor
     - in the plan of the modes: its duty measured with presco_comp's output stage driving it, against CLK's VDD/2 crossings, over VDDL and VDD
     - not built yet
   * - R45
     - The stop bound held only at divide by one
     - minor
     - in the plan of the modes: the bound per ratio (2^DIV periods plus the synchroniser), the stop exercised at divide by eight
     - not built yet
   * - R46
     - The README's main job failed in a fresh clone: make stopped at the osc bench for want of build/lean, which only make check built
     - serious
     - osc (and crossings, long, sweep, junction, curves) depends on lean; .ci/run runs make in its clean clone before make check; layout and lean are stamped file targets, so make check does not redo them; doc/notes/make-fresh-clone.md
     - .ci/run in a fresh clone of 1da6eae, empty HOME: make ended 77 s after the start with the osc figures at tt, 27 C (freq_mhz 0.98374, duty 50.555 %, idd 43.245 uA; amp missed, pending), then make check; green
   * - R47
     - The datasheet's curves were from an older netlist (before the corrected rules, the 8.66 um units and the redrawn comparator)
     - moderate
     - make curves takes the top's curves (supply, start-up from the startup bench, supply current) from the flat top of signoff/top.toml, the mismatch histograms and C-V markers from the sign-off run of signoff/presco.toml, the C-V curve from the presco_mcap schematic (--schematic, which its caption had claimed before); each caption names its run and its netlist; datasheet section 5
     - make curves in the clone of the CI run of 1da6eae: flat top 1.0019 MHz at 3.3 V, 0.082 % over 3.0-3.6 V; start-up 6.94 us from VDD = 3.0 V; 43.26 uA mean (40.2 / 46.2 uA with CLK low / high); mismatch sigma 0.89 % (tt) and 1.08 % (ss_cold); the temperature sweep stays that of 2de69b3 (transistor points 0.01-0.02 % below this run's), not rerun
   * - R48
     - CI could not reach 25 minutes by packing: 1892 s, 194 core-minutes, the osc runs 63 % of them
     - moderate
     - the whole-circuit decks (osc, supply, startup, enable) by the trapezoidal rule at a 20 ns largest step (the f of Gear at 10 ns within 0.01 %, 38 % fewer points); the lean netlists join each array's parallel units into one device with m (505 MOS devices into 283, f within 0.006 %, 40 % less time a run); a faster ramp, the operating-point start, the transient operating point, other steps and reltol tried and rejected; no row, corner, sample count or temperature cut; doc/notes/ci-time-table.md sections 5, 6 and 9
     - single runs against the records they replace at tt, ss_cold (-20 and 85 C, six mismatch seeds) and ff_hot, named in the table; .ci/run in a fresh clone of 1da6eae, empty HOME, idle 8-core machine: green in 1385 s (make 77 s, presco.toml 907 s of rows, the lane last at 1384 s); the same decks in the run of e665992 took 1790 s on the machine a third slower (osc runs 71.3 s against 52.4 s), so the lane went to 3 jobs beside the spec check on 6: .ci/run in a fresh clone of cf5c329, green in 1144 s, the same figures
   * - R49
     - A 20 us EN edge left the core resting, held by comparator kickback; CLK pin row missed the abstract
     - moderate
     - datasheet: EN rise within 10 ns; CLK row from the abstract
     - enable bench (10 ns edges) in CI; presco_top.lef
