# osc: OTA prototype sweeps read G twice too high (fixed)

Symptom: first sizing sweeps of the linear and limiter OTAs gave G and Gh twice the hand estimate
(gm/Id of 47 /V for a PMOS pair, above the weak-inversion ceiling 1/(n phit) ~ 25 /V).

Cause: the sweep drove INP = VCM + vd and INN = VCM - vd, so the differential input was 2 vd, but
G was taken as dIout/dvd.

Fix: benches/ota.sp drives INP = VREFF + vd/2, INN = VREFF - vd/2 and reads G = dIout/dvd; the
prototype figures were redone before the sizes were fixed (pair 8u/2u x 2, degeneration 2u/2u).
