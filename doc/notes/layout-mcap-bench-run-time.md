# Layout: the mcap bench took 2 min a corner

**Symptom.** The first `benches/mcap_vreff.sp` (sine from 30 us, C taken over 32-40 us, 2 ns
steps) took 1 min 54 s at tt on one thread, most of it in the extractor's start-up.

**Cause.** The step was finer than a 1 MHz sine needs, and the record ran 10 us past the point
where VREFF has settled.

**Fix.** The sine starts at 24 us, C is taken over the six periods 26-32 us, and the step is
5 ns (200 points a period). At tt C moved from 1.7661 pF to 1.7666 pF (0.03 %) and VREFF from
813.04 mV to 813.01 mV, with 0.05 mV of VREFF ripple over the window (0.22 mV at ss_cold). The
three corners then ran in 1 min 18 s on two threads.
