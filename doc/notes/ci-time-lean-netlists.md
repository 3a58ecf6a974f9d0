# CI time: inert dummies in the simulated netlists

**Symptom.** With all nine leaves drawn and the top's configuration added, `.ci/run` took
2486 s (41 min 26 s) in a fresh clone of commit a6c0495 on 8 cores, with up to four other
ngspice runs (the scratch runs below) beside it for about ten minutes. The spec check of
`signoff/presco.toml` took 2329 s on 6 jobs, its runs summing to about 237 core-minutes (osc
157, enable 23, startup 14, supply 8). `signoff/top.toml` took 1204 s of rows on 2 jobs (osc 23,
startup 15 core-minutes) and the eight leaf configurations 16 min after it on the same 2 jobs.
One osc run on the leaves' extractions took 141 s under that load, against 115 s with six
leaves drawn.

**Cause.** Of the 656 MOS devices of the whole circuit, 152 are dummies whose drain, gate,
source and bulk are one net: the ends of matched rows, the rings round the capacitor arrays
(16 of the 21 devices of each presco_mcap, 28 of the 60 of presco_sce_cap). Such a device
carries no current and charges no node, but ngspice evaluates its PSP model at every Newton
iteration like any other, and the model evaluation is most of a run's time.

**Fix.** `make lean` extracts every drawn cell and the top with Magic
(`signoff extract signoff/extract/presco_extract.toml`, a configuration that names no netlist of
the project's, so the extraction is Magic's own) and writes a copy of each netlist without those
devices (`presco/lean.py`) to `build/lean/`. Every configuration names that copy as its
`extracted` netlist, which signoff checks against the schematic as it checks its own
extraction. `signoff/presco.toml` keeps Magic's own extraction of presco_mcap, because its
planted fault redraws the capacitor and the blocks bench must simulate the redrawn layout; a
redrawn cell that no longer matches its schematic gives no extraction to copy. The osc bench at
tt, 27 °C on the lean netlist gave 1.003928448 MHz and duty 50.74458 % against 1.003928423 MHz and
50.745 % on Magic's (the difference is the solver's rounding), in 84 s against 119 s. The lean
copy keeps every capacitor of the extraction, so the routing capacitance and the couplings read
from it are Magic's.

**Tried and rejected.** A 2 µs supply ramp in place of the 10 µs one in the osc bench, to reach
the settled window sooner: the envelope settled later (16.55 against 14.93 µs at tt, 27 °C),
because VREFF overshoots to about 1 V during a fast ramp and the oscillation dies and restarts.
