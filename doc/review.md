# PRESCO design review: findings and what shows them fixed

The design review of the plan (findings DR1-DR12) and what in this project answers each: a test,
a bench, a row of `signoff/presco.toml`, or what is still open and why. Figures name the run that
made them; all come from the schematic (no layout is drawn yet); unless named otherwise, the run is
the CI run of the README's results table (`signoff run signoff/presco.toml`, commit b49de8c). The second review's cases are in
`doc/design_review.rst`.

| id | finding | shown by | status |
|---|---|---|---|
| DR1 | start-up figures negative; a clamp at 0 hides a dead circuit | `presco/measure.py` (`startup`, `xstart`): t_start = max(0, t_ready - t(VDD >= 2.999 V)), t_ready the last entry into the settled band, no figure with a reason for a dead core, a start-up current that has not let go, or a CLK that is not toggling. pytest: `test_startup_settled_before_3v_gives_zero`, `test_startup_final_vdd_exactly_3v0`, `test_startup_dead_core_with_clock`, `test_startup_dead_flat`, `test_startup_stuck_startup_current`, `test_startup_clock_not_toggling`, and the `test_xstart_*` set. Rows `startup`, `xstart` | measurement fixed; rows met: startup 9.55 us worst (ss_cold), xstart 4.25 us worst (ss_cold, 10 us ramp) |
| DR2 | model C cannot be read with the core live | the model bench (C1, C2 each with the other node AC-grounded) | open: the Verilog-A model is not built yet (pending `model`, `presco:spec:model_agree`) |
| DR3 | MOS capacitor leaves inversion at the planned swing | strong branch at if = 47 (eq. 10 = eq. 12; 70 by eq. 13), VREFF = 814 mV at tt; osc prints `amp_mv`; row `amp` (<= 100 mV); C-V in `doc/notes/osc-amplitude.md` | open: V1 swings 177 mV at tt, 27 C and 130-222 mV over corners and temperature (row `amp` pending); the frequency follows the amplitude |
| DR4 | OTA A injects the oscillation into VREF | VREFF = VREF through a 0.6u/30u pass device onto 16 x 10u/10u NMOS (about 6 pF, tau ~ 1.5 us) in `presco_sce_core`; osc prints `vreff_ripple_mv` (2.2 mV p-p at tt, 27 C); `xloop` carries the filter | fixed in the circuit; ripple printed |
| DR5 | duty budget leaves out lin B's offset | project rows `duty_mc` (every one of 30 samples at tt within 42-58 %) and `duty_cold_mean`, `duty_cold_sigma` with two goals (mean +- 3 sigma at ss_cold, second review case 1); lin B offset sigma ~1.6 mV and comparator ~1 mV by Pelgrom estimate (osc_cells.py comments) | met: every tt sample 51.6-55.3 %; ss_cold mean 54.55 %, sigma 1.12 %, mean + 3 sigma 57.92 % |
| DR6 | re-enable deadlock through the cascode gates | `presco_mirror` EN low: PB, PBL, NBC to VDD; NB, PBC to VSS; the start-up pulls PB down and is released by a mirrored PMOS current (second review case 2). Bench `enable` (EN low 200 ns and 100 us): rows `enable_restart` (<= 50 us) and `enable_ioff` (< 1 uA) at every corner. A second deadlock of the same kind (PBC and NB legs waiting for each other) was found and fixed: `doc/notes/sce-pbc-deadlock.md` | met at every corner: worst restart 22.3 us (ss_cold, after 100 us of EN low), EN-low current at most 14.9 nA (ff_hot) |
| DR7 | comparator kicks PB every edge | separate PBL leg for T_C1, T_C2 in `presco_mirror`; osc prints `pb_ripple_mv` (0.14 mV p-p at tt, 27 C) and `istart_na`; row `istart_off` (< 1 nA): worst 0.003 nA (ff_hot, 85 C) | met |
| DR8 | xloop phase margin can pass a latching loop | `presco/measure.py` (`xloop`): complex T(f), unwrapped phase, T(f_min) real and positive, one 0 dB crossing, DC gain printed with its sign. pytest: `test_xloop_stable_known_margin`, `test_xloop_unstable_negative_margin`, `test_xloop_wrapped_phase_no_false_pass`, `test_xloop_positive_feedback_no_figure`. The Tian probe's sign was checked on a known inverting loop while `benches/xloop.sp` was written; its operating point comes from a 300 us operating-point transient and VCHS, VCHW are printed beside the margin (a default operating point had read 27.8 deg at ff_hot off the balance: doc/notes/sce-loop-phase.md). Row `xloop_pm`: 68.9 deg worst (tt) | measurement fixed; the planted fault that swaps the amplifier's inputs is not built yet (pending `faults`) |
| DR9 | the interpolator cannot span the drift | `presco_interp` into both lin tails and the nl tail: lin tails 6 uA + 1.5 S, nl 3 uA + S/8; rows `freq_max`, `freq_min` at -20, 27, 85 C; `doc/notes/osc-temp-correction-span.md` | f from 0.938 MHz (ss_cold, -20 C) to 1.075 MHz (ff_hot, 85 C) against 1.014 MHz at tt, 27 C: spread 7.5 % (limit 10 %); the model's 5 C sweep is not built yet |
| DR10 | CI time and the weak branch's instance count | weak branch 48 units (<= 64); one osc run at tt, 27 C takes 140 s on one core (`make`, schematic, doc/notes/osc-run-time.md); the whole spec check took 1548 s on 8 cores | met |
| DR11 | extractor amplifier headroom; pair wells on VDD | PBC is a port of `presco_sce_amp` (wide-swing cascode load, PB = 2.44 V at tt); every pair's n-well on its own common source (ota_lin, ota_nl, comp, interp, sce_amp); row `supply`: 0.17 % from 3.0 to 3.6 V at tt, 27 C | met |
| DR12 | budget arithmetic | supply current 40.45 uA at tt, 27 C (row `idd`, limit 50); eps window 0.35-0.55 is the target, the small-signal eps in the whole circuit is not yet held there over temperature (`doc/notes/osc-amplitude.md`) | current met at tt; eps open |
