# model: DC slopes and one-node C tables left the model 3.5-6 % fast (fixed)

**Symptom.** With G from the DC slopes of lin A and lin B, Gh and vL from a cubic fit of the
limiter's DC curve, and C1, C2, C12, C21 from AC steps of one core node at a time, the model ran
5.24 / 6.01 / 3.54 % above the transistors at tt / ss_cold / ff_hot, always high
(`doc/attempts/model_agree-2.md`).

**Cause.** The core runs at 1 MHz with both nodes moving. There, G of the two linear OTAs lies
about 2 % below its DC slope, and the limiter's excess phase, a function of V1 - V2, adds to C1
as the two nodes move together, which a table stepped over V1 alone averages away. Both errors
raise the model's frequency.

**Fix.** Every parameter now comes from the core's describing function at the model's own limit
cycle: the held core is driven by sinusoids at the model's fundamentals, phase and frequency, each
element's current is read by its own ammeter, and its fundamental is fitted against that
element's own input. Four passes alternate with the model. The model then agrees with the
transistors within 0.07-0.21 % at the three corners (`doc/attempts/model_agree-4.md`). Driven at
its own limit cycle, the core's node currents nearly cancel, so the node sums cannot give the
admittances and serve only as the residual of the fixed point (1.2-1.4 % of the capacitor
current at V1).
