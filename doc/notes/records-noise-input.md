# records: .noise stopped on the input source (fixed)

**Symptom.** The first noise deck of the jitter bench ran the operating-point transient and the
`op`, then ngspice warned that the noise input source `vdd` had no AC value, ran no noise
analysis, and `setplot noise1` failed with "no such plot".

**Cause.** ngspice's `noise` needs an input source with an AC value, even where only the output
density is read.

**Fix.** VDD carries `ac 1` in the noise deck. The input-referred density that results is not
used. `presco.records` also treats any `Error` line of an ngspice log as a failed simulation,
so a noise plot that was never made can not be read as zero.
