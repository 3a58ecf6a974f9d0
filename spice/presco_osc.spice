* ============================================================================
* presco_osc.spice   OTA-C Van der Pol core referenced to VREFF
* ============================================================================
* Tails come from presco_mirror plus the interpolator, joined one level up:
* T_LINA, T_LINB carry 15 units + 0.625 S, T_NL 7 units - 0.25 S.
.subckt presco_osc VDD VSS VREFF V1 V2 T_LINA T_LINB T_NL

* lin A: -G V1, sets the DC of V1 to VREFF
XLA VDD VSS VREFF V1 V1 T_LINA presco_ota_lin

* lin B: integrator G (V1 - V2) into C2
XLB VDD VSS V1 V2 V2 T_LINB presco_ota_lin

* limiter: negative resistance with cubic limiting
XNL VDD VSS V1 V2 V1 T_NL presco_ota_nl

* MOS capacitors
XC1 V1 VSS presco_mcap
XC2 V2 VSS presco_mcap

* wire loads: the top's routing of V1 and V2, its flat extraction less each
* leaf's own (python3 -m presco.wireload, top.toml and presco.toml extractions)
XW1 V1 VSS cparasitic C=23.0f
XW2 V2 VSS cparasitic C=15.7f
.ends presco_osc
