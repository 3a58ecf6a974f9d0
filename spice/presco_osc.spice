* presco_osc: OTA-C Van der Pol core (ref. "OTA-C oscillator with low frequency variations ...",
* section III, eq. 4), voltages from VREFF:
*   C1 dV1/dt = -G V1 + Gh (V1-V2)(1-((V1-V2)/(2 vL))^2),   C2 dV2/dt = G (V1-V2)
*   f = G/(2 pi sqrt(C1 C2)),  eps = Gh/G - 2
* Tails are sourced by presco_mirror (T_LINA, T_LINB: 6 uA; T_NL: 3 uA at tt) plus the
* interpolator's currents (DIA, DIB = 1.5*S, DIN = S/8), joined on these ports one level up.
.subckt presco_osc VDD VSS VREFF V1 V2 T_LINA T_LINB T_NL
* lin A: INP = VREFF, INN = OUT = V1: the -G*V1 term (sets the DC of V1 to VREFF)
XLA VDD VSS VREFF V1 V1 T_LINA presco_ota_lin
* lin B: INP = V1, INN = OUT = V2: the integrator G*(V1-V2) into C2
XLB VDD VSS V1 V2 V2 T_LINB presco_ota_lin
* nl: INP = V1, INN = V2, OUT = V1: negative resistance with cubic limiting, Gh ~ 2.45 G
XNL VDD VSS V1 V2 V1 T_NL presco_ota_nl
* MOS capacitors, ~2 pF each at VREFF = 0.92 V (gate on the node, S/D/B on VSS)
XC1 V1 VSS presco_mcap
XC2 V2 VSS presco_mcap
* estimated wire loads of the two core nets (kit cparasitic)
XW1 V1 VSS cparasitic C=10f
XW2 V2 VSS cparasitic C=10f
.ends presco_osc
