# model: the core's C read as C1 and C2 alone left the model nearly undamped (fixed)

**Symptom.** First run of the model bench at tt, 27 C (`signoff sim signoff/presco.toml blocks
--corner tt --samples 0`, then the model passes on its tables): with C1 = 2.41 pF and C2 = 1.71
pF, each from Im(Y)/omega with the other node AC-grounded, the model settled at 19 mV of V1 and
12 mV of V1 - V2, where the transistors swing 159 mV and 110 mV. Its frequency (1.010 MHz)
sat near the transistors' 1.008 MHz only because C stayed at its small-signal value.

**Cause.** Im(Y12)/omega of the core is 0.80 pF at VREFF and falls to 0.03 pF once the limiter's
pair is fully switched, so it is the limiter's excess phase (its mirror node) and not a wire
capacitance. The limiter's output sits on V1, so that term acts like a capacitor from V1 to V2
seen at V1 only. Folded into C1 it keeps the linear frequency but cancels the model's negative
damping: C1 G - C2 (Gh - G) came out at +0.02 pF uS against about -11 pF uS for the matrix.

**Fix.** `model/presco_vdp.va` takes two transfer capacitances, c12 = Im(Y12)/omega and
c21 = Im(Y21)/omega, read from the same AC steps as C1 and C2 (the other source's current), and
the node equations become C1 dV1/dt - C12 dV2/dt and C2 dV2/dt - C21 dV1/dt. Both default to
zero, so earlier instances are unchanged. The model then swings 167 mV on V1 and 115 mV on
V1 - V2 at tt, close to the transistors. The frequency error that remains is in
`doc/attempts/model_agree-2.md`.
