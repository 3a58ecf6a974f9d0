# osc: run time of one whole-circuit transient (design review DR10)

One run of `benches/osc.sp` (whole circuit as transistors, 85 us from the supply ramp, 10 ns
largest step) at tt, 27 C, 3.3 V: 140 s wall time on one core, ngspice single-threaded (`make`,
that is `signoff sim signoff/presco.toml osc --corner tt --samples 0 --at temp=27`, 2026-12-23
04:06 UTC, schematic, first cut). DR10 holds it at 3 minutes or less. Whole `signoff run` of
the configuration on 8 cores: 1356 s for the spec check (2026-12-23 04:36 UTC, 69 osc runs, the
others short), within the 30 minutes that CI aims at.
