# CI time: where it goes, and the records cut to shorten it

`.ci/run` runs `make` and then `make check`, which runs the spec check of `signoff/presco.toml`
on 6 jobs beside one lane on 3 jobs (2 before cf5c329) that runs `signoff/top.toml` and then the
eight leaf configurations one after another. Every configuration is bound by ngspice time, and the
whole-circuit osc runs were about two thirds of it: 69 in presco.toml, 9 in top.toml and 3 more
inside the model bench. `.ci/run` took 1450 s in the CI run of 024f25f, 1992 s and 2003 s in two
later runs of the same work (the machine's other load moves it by a third), 1892 s in the CI run
of a9a6bf9, and 1385 s, 1790 s and 1144 s in the CI runs of 1da6eae, e665992 and cf5c329, after
the changes of section 5 and with the lane on 3 jobs in the last (section 9).

## 1. Benches and runs

The next table gives each bench's record (its `.tran` length and largest step), its runs in
each configuration (points times samples) and the wall time of one run at one corner, before
and after the changes of section 4. The wall times are single runs made for this note
(`signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`, on 569657b with and without the
new decks), two of them at a time, with one to four ngspice runs of other work beside them on
the 8 cores; they scatter by about 15 % with that load. Runs are named by their folders under
`build/scratch/` of that work (osc_tt, enable_new_sscold and so on). The largest steps are
those of the Gear rule; section 5 moved the osc, supply, startup and enable decks to the
trapezoidal rule at 20 ns.

| configuration | bench | record / largest step | runs | one run before (s) | one run after (s) |
|---|---|---|---|---|---|
| presco | osc | 45 us / 10 ns | 9 + 30 + 30 = 69 (3 corners x -20, 27, 85 C; 30 samples at tt and at ss_cold) | 84.8 tt, 94.4 ss_cold, 103.3 ff_hot | same |
| presco | supply | 3 x 45 us / 10 ns | 1 (tt) | 261.0 | same |
| presco | startup | 90 us, now 40 us / 10 ns | 3 | 228.1 tt, 204.4 ss_cold | 111.4 tt, 106.4 ss_cold |
| presco | enable | 230 us, now 195 us / 10 ns | 3 | 346.4 tt, 327.9 ss_cold, 317.6 ff_hot | 282.9 tt, 278.4 ss_cold, 286.7 ff_hot |
| presco | xloop | operating-point transient 300 us, now 100 us / 100 ns, run 3 times | 3, and 3 in its fault | 56.7 tt, 59.4 ss_cold | 24.0 tt, 24.7 ss_cold |
| presco | xstart | ramp + 40 us / 20 ns (10 us ramp); 100 ns, now 500 ns (1 ms ramp) | 6 (3 corners x 2 ramps) | 29.9 and 76.3 tt | 29.1 and 21.8 tt |
| presco | sce | 60 us / 20 ns | 3 | 32.6 | same |
| presco | model | osc.sp beside the describing-function decks, 2 to 3 processes | 3 | 92.3 | same |
| presco | blocks | describing-function decks, 2 processes | 3, and 3 in its fault | 70.4 | same |
| top | osc | 45 us / 10 ns | 9 | 88.9 tt | same |
| top | startup | 90 us, now 40 us / 10 ns | 3 | 186.3 tt, 195.2 ss_cold | 96.6 tt, 81.3 ss_cold |
| comp | comp | 32 us / 2 ns | 3 | 98.3 tt, 119.8 ss_cold | same |
| interp | steer | 40 us / 50 ns | 3 | 9.7 | same |
| mcap | mcap | 32 us / 5 ns | 3 | 41.7 | same |
| mirror | tails | 30 us / 20 ns | 3 | 12.7 | same |
| ota_lin, ota_nl | ota | 82 us / 20 ns | 3 each | 25.4, 23.8 | same |
| sce | xloop | as in presco | 3 | 52.1 | 24 (as presco's) |
| sce_cap | sce_cap | 32 us / 5 ns | 3 | 43.7 | same |

Summed over every run and fault, the simulations took 213 core-minutes before and take 194
after, of which the osc runs are 123 (63 %).

## 2. Configurations

The next table sets each configuration's time in the CI records beside the time that the
schedule model of section 6 gives from the single runs, in the schedule of `make check`.

| configuration | jobs | CI record | model before | model after |
|---|---|---|---|---|
| presco.toml, rows and faults | 6 | 1347 s and 81 s (024f25f), 1844 s in all (the 1992 s run) | 1660 s | 1533 s |
| top.toml | 2 | 655 s (024f25f); DRC 107 s, spec 788 s (e8fb996) | 829 s | 637 s |
| the eight leaves after it | 2 | 691 s (024f25f); comp 255 s, sce 121 s, sce_cap 100 s (e8fb996) | 752 s | 700 s |
| the lane | 2 | 1346 s (024f25f) | 1581 s | 1337 s |

The leaves, run whole one after another with the new decks (`signoff run signoff/NAME.toml
-j 2`, runs in `build/scratch/lane/`), took comp 201 s, interp 20 s, mcap 113 s, mirror 40 s,
ota_lin 68 s, ota_nl 89 s, sce 101 s and sce_cap 130 s, 12.7 min together. Of comp's 201 s,
its DRC took 117 s, nearly all of it waiting for one of the two cores that the spec runs held:
signoff gives each KLayout run of the DRC a core of the configuration's own pool, so a cell's
DRC under load is a wait, not work.

## 3. Critical path

The spec check of presco.toml is the critical path. Its 94 runs go to 6 cores in the order of
its rows, and it ends with the 30 ss_cold osc samples, the blocks runs and then the two faults,
which rerun xloop and blocks at the three corners (about 100 s with most cores idle). What sets
it is the 69 osc runs that its rows need, each 45 us long: the slowest ss_cold seed settles by
about 21 us and the rows read the 20 periods after it (`doc/notes/ci-time-records.md`). One osc
run spends 85 % of its time evaluating devices, with 3.25 Newton iterations per time point and
21 % of its 10 287 time points rejected (run var/osc_tt_acct, `rusage all`, Gear at 10 ns), so
no solver option that keeps the accuracy shortens it; the integration rule does (section 5). The lane ends 1.4 min (024f25f) to 3.3 min (model, new
decks) before presco.toml.

## 4. Changes kept

Each change was checked against the record it replaces at tt and at ss_cold, the slowest point
of these benches, and at ff_hot where that corner is the slowest. The next table gives the
figures that the rows read, before and after.

| bench | change | figures, before and after | run time |
|---|---|---|---|
| startup (presco and top) | record 90 to 40 us, KLU in place of the sparse solver | t_start, presco: 6.744 to 6.757 us at tt, 7.408 to 7.424 us at ss_cold, 7.290 to 7.250 us at ff_hot; top: 6.865 to 6.910 us at tt, 7.502 to 7.515 us at ss_cold | about half |
| enable | EN pulses at 35 and 65 us in place of 50 and 90 us, 30 us for each restart, record 230 to 195 us | t_restart1 / t_restart2: 12.744 / 11.774 to 12.759 / 11.778 us at tt, 12.357 / 11.536 to 12.312 / 11.502 us at ss_cold, 15.326 / 15.823 to 15.294 / 15.827 us at ff_hot; ioff 0.00704 to 0.00702, 0.00330 to 0.00323, 0.01194 to 0.01193 uA | 15 to 18 % less |
| xloop (presco and sce) | operating-point transient 300 to 100 us | pm_deg 65.441110 to 65.441110 at tt, 66.401088 to 66.401088 at ss_cold; VCHS and VCHW equal to 1 uV | 57 to 24 s |
| xstart | largest step tramp / 10 000 to tramp / 2000 (500 ns for the 1 ms ramp, 20 ns kept for 10 us), KLU | 1 ms ramp: t_start 0 in both, t_ready 374.871 to 374.899 us at tt and 407.246 to 407.263 us at ss_cold, ix_final, su_end and backflow equal to six digits; 10 us ramp: every figure equal to eight digits | 1 ms ramp 76 to 22-26 s |

Runs: startup_tt, startup_sscold, var/startup_ff_hot_90sparse, top_startup_tt and
top_startup_sscold (before); startup40_tt, startup40_sscold, startup_new_ffhot cut at 40 us,
top_startup40_tt and top_startup40_sscold (after). enable_tt, enable_sscold,
var/enable_ff_hot_230 (before); enable_new_tt, enable_new_sscold, enable_new_ffhot (after).
xloop_tt, xloop_sscold (before); var/xloop_tt_100, var/xloop_ss_cold_100 and the whole
`signoff run signoff/sce.toml` (after). xstart1m_tt, xstart1m_sscold, xstart10u_tt,
xstart10u_sscold (before) and the same names with _new (after).

A restart still gets about twice the slowest seen (15.8 us at ff_hot). One longer than 30 us
is now reported as not measured, and fails its row, where 40 us was the bound before; the row's
limit is 50 us either way. The planted fault with the amplifier's inputs swapped still leaves
xloop_pm unmeasured at every corner with the shorter operating-point transient (DC loop gain
-29 to -32 dB, negative; run fault_xloop on a patched copy).

The startup figure moves by a whole period with the record length at some corners, because the
final amplitude is a time average of the envelope over the last 5 us and V1 swings unequally
about VREFF: at ss_cold the 90 us record's waveform cut at 55, 60 and 70 us gives 6.44 to
6.46 us, and cut at 35 to 50 us or 80 to 90 us gives 7.40 to 7.43 us. Records of 35 to 50 us
give the 90 us figure within 0.05 us at every point checked, so 40 us was taken. The KLU runs
give the sparse solver's waveform: cut at 35 to 45 us they match it to four digits.

## 5. Integration rule and largest step (kept)

The whole-circuit transients of the osc, supply, enable and startup benches now integrate by the
trapezoidal rule with a 20 ns largest step, in place of the Gear rule of `[spice] options` with
a 10 ns step (`.options klu method=trap` in each deck, which comes after signoff's options line;
reltol stays 1e-4). The Gear rule's numerical damping shifts the phase of each step, so its f
depends on the step: at tt, 27 °C Gear at 10 ns gives 0.983603 MHz and Gear at 5 ns 0.98425 MHz
(+0.066 %), and the trapezoidal rule gives 0.98426 MHz at 10 ns and 0.98369 MHz at 20 ns. The
trapezoidal rule at 20 ns thus carries the error of Gear at 10 ns, in 38 % fewer time points.
Each bench was checked against the record that it replaces at tt, ss_cold and ff_hot, and the
osc bench also at ss_cold, 85 °C and over six ss_cold mismatch seeds (runs on the netlist of
a9a6bf9, `signoff sim` with a scratch copy of presco.toml naming the new deck; folders
build/scratch/e1_*, ent_*, stt_*, supt_* and the references ref_*, enref_*, stref_*, sup_gear,
t_gear of that work):

| bench | point | before (Gear, 10 ns) | after (trapezoidal, 20 ns) | time points | wall time |
|---|---|---|---|---|---|
| osc | tt, 27 °C | f 0.983603 MHz, duty 50.555 %, idd 43.236 uA | 0.98369 MHz (+0.009 %), 50.542 %, 43.247 uA | 7833 to 4830 | 137 to 108.5 s, run side by side on an idle machine |
| osc | ss_cold, -20 °C | 0.95549 MHz, 51.306 % | 0.95558 MHz (+0.009 %), 51.285 % | | |
| osc | ss_cold, 85 °C | 0.949520 MHz | 0.94959 MHz (+0.007 %) | | |
| osc | ff_hot, 27 °C | 0.98933 MHz, 50.574 % | 0.98940 MHz (+0.007 %), 50.577 % | | |
| osc | ss_cold, -20 °C, seeds 1-6 | f 0.937732-0.954905 MHz, duty 51.035-53.089 %, t_settle 11.60-16.22 us | f +0.007 to +0.009 % each, duty -0.001 to -0.014 points, t_settle within 0.03 us | | |
| supply | tt | f 0.98327 / 0.98360 / 0.98407 MHz at 3.0 / 3.3 / 3.6 V, fchange 0.08129 % | 0.98337 / 0.98369 / 0.98417 MHz, 0.08147 % | | 506 to 346 s under changing load |
| enable | tt | t_restart 12.917 / 11.814 us, ioff 0.007030 uA | 12.919 / 11.815 us, 0.007084 uA | 27427 to 15931 | 541 to 403 s, six runs side by side |
| enable | ss_cold | 12.176 / 11.059 us, 0.003327 uA | 12.171 / 11.071 us, 0.003351 uA | 27115 to 15652 | 524 to 413 s |
| enable | ff_hot | 15.548 / 16.103 us, 0.011721 uA | 15.550 / 16.114 us, 0.011745 uA | 26487 to 15182 | 516 to 381 s |
| startup | tt / ss_cold / ff_hot | t_start 6.0065 / 6.6389 / 7.2784 us | 6.0093 / 6.6427 / 7.2753 us | | 163 / 158 / 161 s to 130 / 129 / 120 s, six runs side by side |

The osc and supply windows still open after the envelope has settled: t_settle is unchanged to
0.03 us wherever it was read. The enable bench gains most, because its 100 us stretch with EN
low runs at the largest step.

### 5.1 Parallel units joined (kept)

The lean netlists now join the units of each drawn array that share their four nets and every
parameter into one instance with m (presco.lean, `make lean`): 505 MOS devices of the whole
circuit become 283 (sce_core 146 to 104, mirror 166 to 56, sce_cap 32 to 3, interp 35 to 22,
sce_amp 61 to 47, comp 15 to 12, ota_nl 12 to 10, each presco_mcap 5 to 1; the flat top 505 to
283). The kit's model scales every current and charge by m and its mismatch sigma by
1/sqrt(m W L), which is the spread of the mean of m units, so a joined device stands for its m
units in the nominal runs and draws the same spread in the mismatch runs, one draw in place of
m (the samples are new draws, not the same ones). presco_mcap in presco.toml is signoff's own
extraction and keeps its units. Against the unjoined lean netlists, with the trapezoidal decks
(runs mg_* and nm_*):

| point | unjoined | joined | wall time |
|---|---|---|---|
| tt, 27 °C | f 0.98369 MHz, duty 50.542 %, idd 43.247 uA | 0.98374 MHz (+0.005 %), 50.555 %, 43.245 uA | 95.8 to 57.9 s, side by side |
| ss_cold, -20 °C | 0.95558 MHz, 51.285 % | 0.95562 MHz (+0.004 %), 51.299 % | 78-83 to 44-49 s, seven runs side by side |
| ff_hot, 27 °C | 0.98940 MHz, 50.577 %, swing 100.23 % | 0.98946 MHz (+0.006 %), 50.563 %, 100.20 % | |

The figures move by no more than the step pattern moves them (f within 0.006 %, duty within
0.014 points). The leaves' configurations mirror, ota_nl and sce_cap ran whole on the joined
netlists and ended SIGNOFF PASS (DRC, LVS and rows, and ota_nl's planted fault caught).

## 6. Tried and rejected

- comp: CLK read from 22 us in place of 25 us, record 32 to 28.5 us. Duty moved by -0.009
  points at tt and +0.003 at ss_cold, but from 48.003 to 47.992 % at ff_hot (runs
  var/comp_tt_win, var/comp_ss_cold_win, var/comp_ff_hot_win and the whole comp.toml run), under
  the 48 % floor, which the row meets there by 0.003 points (`layout-comp-duty-margin.md`).
- supply: record 45 to 40 us. f at 3.3 V moved by +0.065 % and fchange from 0.0875 to 0.0467 %
  (supply_tt's waveforms cut and measured again). 42 us stays within 0.012 % but saves 18 s.
- startup records of 55 to 70 us: a period early at ss_cold, as above.
- The job split of `make check`. In the schedule model, presco.toml on 7 jobs beside the lane on
  2 ends 50 s sooner, but the lane then becomes the critical path, and with lane runs 15 %
  slower than their single runs it ends 130 s later than the present split. The lane on 3 jobs,
  the top and the leaves in two lanes of their own, and the leaves ahead of the top all came out
  longer or the same. The split stays at 6 and 2.
- The enable bench's 100 us EN-low stretch still takes about 10 000 steps of 10 ns: ngspice holds
  one largest step for a whole transient, and the stretch must stay 100 us long.

- A faster supply ramp in the osc bench, 1, 3 and 5 us in place of 10 us (tt, 27 °C; ss_cold at
  -20 and 85 °C; ff_hot, 27 °C; runs of the earlier work on this netlist, folders not kept).
  The envelope does not settle sooner: after a 1 us ramp the core falls to 24 mV and grows
  again, and after 3 or 5 us records cut at 40-42 us still leave f 0.05-0.13 % off its 45 us
  value. What sets the record is a slow ringing of the envelope with VREFF and PB, about 12 us
  in period, which the violent start excites: at tt the envelope runs to 1.66 V during the ramp,
  falls to 123 mV at 12 us, rises to 152 mV at 18 us and holds 147.6 mV within 0.1 % only from
  about 28 us (run build/signoff/presco.sim.osc of `make`, Gear at 10 ns). Records of 38-40 us
  moved f by +0.08 to +0.21 %.
- A start from the operating point, with no `uic` and an `.ic` on V1 as the kick. Gmin and
  source stepping fail and ngspice falls back to a transient operating point, which drops the
  `.ic`; the envelope then settles by about 16 us and a 34 us record lies within 0.02 % of its
  own 45 us record (tt, 27 °C: 0.983896 MHz; ss_cold, 85 °C: 0.949615 MHz at 45 us), but the
  operating point alone took 28-41 s, so a run took 143-159 s for 45 us (earlier work, folders
  not kept).
- The transient operating point alone (`optran 0 0 0 100n 10u 0`, VDD at its value from the
  start, a 350 fC kick into V1): at tt the core already oscillates at the start of the record
  and its envelope holds 0.1 % from about 16 us (f 0.98375 MHz at 45 us), but the 10 us of the
  operating-point transient cost more than the record they save (260 s at tt against 174-189 s
  for the Gear records at ss_cold and ff_hot run beside it), and at ss_cold, -20 °C the operating point failed with
  "Transient op failed, timestep too small" (runs a_tt_27, a_ff_hot_27, a_ss_cold_-20).
- The trapezoidal rule at 10 ns (0.98426 MHz, the converged f of Gear at 5 ns, but only 14 %
  fewer points and f +0.067 %) and at 15 ns (0.98400 MHz, +0.04 %, 5447 points): the change that
  keeps f where the record it replaces put it is the 20 ns step.
- reltol raised with the trapezoidal rule at 20 ns: 3e-4 gave CLK's swing 103.19 % (overshoot at
  its edges), 1e-3 the duty 50.068 % against 50.555 % and the swing 103.91 %, in 3490 and 2636
  points (runs r3_tt, r10_tt). reltol stays 1e-4.
- The enable bench with Gear and a larger largest step: 50 ns moved t_restart by +0.06 us at tt
  (12.979 / 11.873 us) in 13938 points, and 100 ns stopped at 183 us with "Timestep too small
  ... trouble with node en" (runs en50_tt, en100_tt).

## 7. Estimated CI time (before section 5)

The estimate comes from a schedule model of `make signoff`: every run of section 1 as a process
of its single-run wall time, the 8 cores shared equally among the processes that run, each
configuration's runs taking cores from its own pool in the order of its rows, DRC as three
single-core KLayout runs, and the faults after the rest of their configuration. On the old
decks the model gives 1660 s for presco.toml against 1428 s in the CI run of 024f25f and 1844 s
in the 1992 s run, and 1581 s for the lane against 1346 s in 024f25f. On the new decks it gives
1533 s for presco.toml and 1337 s for the lane, 8 % less. Scaled by the same ratios, with the
time that each CI run spent outside presco.toml (22 s and 148 s), `.ci/run` takes about
1340 s (22 min 20 s) on the 8 cores as they were in the run of 024f25f, within the 25 minutes,
and about 1850 s (31 min) under the load of the 1992 s run. The osc runs alone, at 123
core-minutes, fill the 8 cores for 15 min, so that load can only be met by fewer or shorter
osc runs, which the rows and the settling of the core set.

## 8. CI run with the shorter decks

`.ci/run` in a fresh clone of 2de69b3 (empty HOME, no standard input) passed in 2576 s. Three
ngspice runs of other work ran beside it for its first 15 minutes and a 4-job model sweep for
its last 17, so the run is no measure of CI on a free machine. The spec check of presco.toml
took 2399 s of rows and 129 s of faults, the top's rows 922 s. CI within 25 minutes on a free
machine has not been shown; the estimate of section 6 stands unchecked.

## 9. CI runs with the trapezoidal decks and the joined units

Both runs are `.ci/run` in a fresh clone with an empty HOME and no standard input, nothing else
running on the 8 cores; both exit 0, with presco.toml SIGNOFF OPEN on the row amp alone and
the top and the eight leaves SIGNOFF PASS.

| run | change | `.ci/run` | `make` | presco.toml rows / faults | presco.toml ends | lane ends |
|---|---|---|---|---|---|---|
| 03ce184 | trapezoidal decks, `make` first in CI, layout and lean as stamped targets | 2153 s | 147 s (osc 107 s) | 1859 s / 132 s | 2150 s | 2102 s |
| 1da6eae | and the joined units | 1385 s | 77 s (osc 49 s) | 907 s / 84 s | 1076 s | 1384 s |
| e665992 | documents only, same decks and netlists | 1790 s | 117 s | 1217 s / 97 s | 1444 s | 1788 s |
| cf5c329 | the lane on 3 jobs, the spec check on 6 | 1144 s | 85 s | 964 s / 86 s | 1142 s | 967 s |

In the run of 03ce184 the osc runs of presco.toml took 103 s each on average under the full
load (57 of them timed from their folders), and the spec check 1859 s of rows against 1715 s in
the run of a9a6bf9: the trapezoidal rule, 21 % faster than Gear in runs side by side, did not
show under the full load of that machine, whose speed also moved between the runs of this work
(the same Gear run at tt, 27 °C took 137 to 189 s by the load beside it). Joining the units cut
each run by 40 % in runs side by side and halved the spec check. With presco.toml ending at
1076 s, the lane is now the critical path: its leaves after the top ran from 366 s (top done) to
1384 s, comp taking 408 s of it with its DRC waiting for cores, the others 35 to 160 s each. `make check` after `make` no longer redraws or re-extracts (`make layout` 17 s and `make lean`
46 s measured under load before the stamps).

The run of e665992 simulated the same decks and netlists as that of 1da6eae and printed the
same figures to the last digit, but its osc runs took 71.3 s on average against 52.4 s, and
`make` 117 s against 77 s: the machine ran about a third slower throughout, and `.ci/run` took
1790 s, over the 25 minutes. In both runs a leaf's three corners took two rounds on the lane's
2 jobs while cores that presco.toml had freed stood idle. The lane now runs on 3 jobs beside
the spec check on JOBS - 2 = 6, nine processes on 8 cores while both run; a leaf's corners then
take one round. The run of cf5c329 took 1144 s (osc runs 57.5 s on average, the machine between
the two speeds above), with the lane done at 967 s and presco.toml, the critical path again, at
1142 s; every figure equal to those of 1da6eae. Scaled by the osc runs' time to the speed of the
run of e665992, it would take about 1420 s (an estimate, not run).

