# model: block tables took 100 s (fixed)

**Symptom.** The first `blocks` bench at tt took 2 min: 30 s for the extractor's operating-point
transient and 100 s for the block deck, against about a minute for the bench that a planted
fault reruns at every corner.

**Cause.** Every `ac` step in ngspice solves its operating point again from scratch, and on the
held core Newton fails and falls back to gmin stepping: 0.7-1.7 s a step (the longest with V1
low), over 31 steps on each node. Raising itl1 to 500, one gmin step or KLU did not help.

**Fix.** The tables keep 12 steps a node (40 mV, half a step off VREFF) and the first harmonic
is taken by linear interpolation, which agreed with the 20 mV table within 0.05 %. The block
deck now takes about 40 s. The 300 us operating-point transient stays, because a shorter one
left PB off its balance.
