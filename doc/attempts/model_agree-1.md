# model_agree, attempt 1: C1 and C2 alone, as first planned

**Tried.** Block parameters as first planned: bias from the extractor's 300 us operating-point
transient, G from the DC slopes of lin A and lin B at zero, Gh and vL from the odd cubic fit of
the limiter over +-2x the amplitude of V1 - V2, C1 and C2 from Im(Y)/omega of each core node
with the other AC-grounded, first-harmonic over the model's own swing. The model had only C1
and C2.

**Figure.** tt, 27 C (schematic, extracted extractor): model 1.0101 MHz against 1.0081 MHz,
0.2 %. The model swung 19 mV on V1 and 12 mV on V1 - V2, against 159 mV and 110 mV on
transistors, so the frequency matched only because C stayed at its small-signal value. At the
transistors' swing the same C tables give C1 = 2.19 pF and the model 1.056 MHz (4.8 %). The
other corners were not run with this model.

**Why it was dropped.** Im(Y12)/omega is 0.80 pF at VREFF (the limiter's excess phase, see
`doc/notes/model-c-cross-terms.md`). Folded into C1 it cancels the model's negative damping, so
its amplitude, and with it every large-signal C, is set by a near-zero difference. An agreement
that rests on a swing nine times too small was not kept.
