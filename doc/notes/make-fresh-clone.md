# make: the main job stopped at the osc bench in a fresh clone (fixed)

**Symptom.** `make` in a fresh clone built the netlists, the model and the layouts and then
stopped at the osc bench with "extracted of presco_mirror: there is no file
build/lean/presco_mirror.spice", every row "not measured". `.ci/run` ran only `make check`,
which builds build/lean before its sign-off runs, so CI passed.

**Cause.** `signoff/presco.toml` simulates every drawn leaf from its lean extraction in
build/lean and build/lean_kit, which `make lean` writes. The osc target depended on the
netlists, the model and the layouts but not on `lean`, so it held only in a tree where
`make check` had run before.

**Fix.** `osc` depends on `lean` as well (and so do `crossings`, `long`, `sweep`, `junction` and
`curves`, which read the same configuration). `.ci/run` runs `make` in its clean clone before
`make check`, so a prerequisite that the main job lacks fails CI. In the fresh clone of the CI
run of 1da6eae, `make` ended with the osc figures at tt, 27 °C (freq_mhz 0.98374, duty_pct
50.555, idd_ua 43.245; row amp missed there, as listed in `signoff/pending`) 77 s after the
start, and `make check` followed.
