* presco_sce: the specific-current extractor, core branches plus their amplifier.
* The amplifier forces the strong tapped transistor's channel voltage VCHS onto the weak
* branch's VCHW; its output is PB, the gate line of every PMOS current source. The mirror
* (presco_mirror) that makes PBC, NB, NBC and the tails is instanced above this level.
* Inner nets: VCHS (strong tap, amplifier INP), VCHW (weak tap, amplifier INN).
.subckt presco_sce VDD VSS EN PB PBC NB NBC T_AMP VREF VREFF
xcore VDD VSS EN PB PBC VCHS VCHW VREF VREFF presco_sce_core
xamp  VDD VSS EN VCHS VCHW PB T_AMP NB NBC PBC presco_sce_amp
.ends presco_sce
