# CI time: records and solver of the transient benches (fixed)

**Symptom.** `.ci/run` took 2053 s in a fresh clone on 8 cores, against the 30 minutes that CI
aims at. The spec check alone took 1871 s, and its runs summed to 247 minutes, 150 of them in
the 69 osc runs, 34 in the three enable runs and 26 in the six xstart runs. The check is bound
by simulation time, so the span follows the sum.

**Cause.** Much of each record is simulated where no row reads it. The osc and supply benches
read only the last 20 clock periods of a 50 us record, whose core settles by 17.2 us in the
slowest of 33 ss_cold runs. The enable bench waited 70 us before its first EN pulse and 60 us
after each restart, which takes 16 us at most. The xstart bench ran its 1 ms ramp at the 20 ns
step of the 10 us ramp, so 52 000 steps for a supply that moves 3.3 mV between them. One osc run
spends 3.2 ms on each of its 34 000 Newton iterations, most of it in the 546 PSP devices, so
fewer steps are the only large saving.

**Tried and rejected.** The largest step of osc raised from 10 ns to 20 ns and 40 ns
(tt, 27 C): only 10 and 14 % fewer iterations, and f moved by -0.20 and -0.93 %. The record cut
to 42 us and 44 us: the 42 us window left f up to 0.068 % off in the ss_cold runs, and 44 us left
the slowest-settling seed at +0.048 %, too near the 0.05 % that a changed record may move f. The
startup record cut from 90 to 50 us: its final amplitude then comes from a window in which VREFF
still drifts, and t_start moved by -0.81 us (tt) and +0.91 us (ss_cold), a whole period either
way. startup kept its 90 us record then; it was later cut to 40 us (`ci-time-table.md`).

**Fix.** Each change below was checked against the record it replaces, at tt, 27 C on the osc
bench and at the slowest-settling ss_cold seed. The osc figures of a shorter record come from
the first part of the 50 us record, cut and measured again with `presco.measure`, which gives
the same waveform as a shorter run. The next table lists the changes.

| bench | change | evidence | run time |
|---|---|---|---|
| osc, supply | record 50 to 45 us | f within 0.019 % and duty within 0.003 points at tt, 27 C; over the 33 ss_cold runs (3 temperatures, 30 seeds) f within 0.028 % and duty within 0.010 points, and the slowest-settling seed (sample 15, settled at 17.23 us) +0.012 % | 10 % less |
| osc, supply, enable | KLU in place of the sparse solver (`.options klu`) | osc at tt, 27 C: the same 8532 accepted steps, f within 1.5 ppm, duty within 0.0005 points; enable at tt: t_restart 12.556 against 12.550 us, ioff equal to four digits | 110 to 101 s, 9 % less |
| enable | EN pulses at 50 and 90 us in place of 70 and 130 us, record 290 to 230 us | tt: t_restart 12.514 against 12.550 us, pulse 2 11.754 against 11.756 us, ioff 0.00762 against 0.00758 uA | 546 to 355 s, both under load |
| xstart | largest step tramp / 10 000 (100 ns for the 1 ms ramp, 20 ns as before for 10 us) | 1 ms ramp at tt: t_start 0 in both, t_ready 374.696 against 374.691 us, ix_final and the backflow equal to five digits | 1 ms ramp 330 to 85 s, both under load |

The runs were single benches at one corner (`signoff sim signoff/presco.toml BENCH --corner
CORNER --samples 0`, and `--samples 30` for the 33 ss_cold osc runs), on the circuit of commit
b8132fd (schematic with the extracted extractor), and the scratch variants reran each run's
`run.sp` by hand with signoff's `.spiceinit`. The new osc deck at tt, 27 C then gave
1.007841 MHz against 1.008085 MHz for the 50 us record (-0.024 %) in a run of its own, with
the 44 us record that was tried before the 45 us one. The ripple figures of VREFF and PB, which
no row reads, come out larger in the earlier window (2.7 against 2.1 mV and 0.57 against
0.14 mV at tt, 27 C, with 44 us), because VREFF still drifts slowly. The CI time that these
changes give is in the README.
