# Layout: routing capacitance of V1 and V2 in the top assembly

**Symptom.** The first flat extraction of presco_top ran at 0.99605 MHz at tt, 27 °C, 1.2 %
below the 1.0081 MHz of `signoff/presco.toml` with 10 fF wire loads on V1 and V2.
`presco.wireload` gave that drawing 42.9 fF of routing on V1 and 26.3 fF on V2.

**Cause.** The V1 and V2 risers ran at 1.2 µm pitch between VSS risers, 0.8 µm apart along more
than 200 µm, and the V1 and V2 stubs of lin B, the limiter and the comparator ran side by side
0.4 µm apart. At the R32 sensitivities (0.023 and 0.027 % of f per fF on V1 and V2) the routing
cost about 1.7 % of f.

**Fix.** The risers right of the core column are 3 µm apart, with VSS still between V1 and V2,
and the V1 and V2 stubs of one leaf sit at opposite ends of their spines. The routing fell to
23.0 fF on V1 and 15.7 fF on V2, which `spice/presco_osc.spice` now carries as its wire loads.
The flat top then ran at 1.0033 MHz and `signoff/presco.toml` on the leaves' extractions with
those wire loads at 1.0039 MHz (single osc runs at tt, 27 °C, `signoff sim ... --samples 0`).
