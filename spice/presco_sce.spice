* ============================================================================
* presco_sce.spice   specific-current extractor with its amplifier
* ============================================================================
* AO is the amplifier's output, joined to PB one level up, so that the loop
* can be opened between the two in a testbench.
.subckt presco_sce VDD VSS EN PB AO PBC NB NBC T_AMP VREF VREFF
xcore VDD VSS EN PB PBC VCHS VCHW VREF VREFF presco_sce_core
xcap  VREFF VCHW VSS presco_sce_cap
xamp  VDD VSS EN VCHS VCHW AO T_AMP NB NBC PBC presco_sce_amp
.ends presco_sce
