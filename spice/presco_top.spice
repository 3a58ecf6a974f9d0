* PRESCO top level: untrimmed 1 MHz OTA-C Van der Pol frequency reference, IHP SG13G2 sg13_hv, 3.3 V.
* Hand-written SPICE level above the xschem leaves (build/netlist/*.spice) and the two SPICE
* levels spice/presco_sce.spice and spice/presco_osc.spice. Port order as in the datasheet:
*   VDD VSS EN VPTAT VT0 VT80 CLK
*
* Signal flow: the extractor (presco_sce) fixes the strong branch at a size-ratio inversion level
* and drives PB; presco_mirror copies that current into every tail; presco_interp adds the
* PTAT-steered Delta-I into the two linear tails and the limiter tail (its DIA/DIB/DIN outputs
* join T_LINA/T_LINB/T_NL); presco_osc is the Van der Pol core referenced to VREFF, the filtered
* gate voltage of the strong tapped transistor, so that the MOS capacitors sit at its inversion
* level; presco_comp squares V1 - V2 into CLK. Its tails come from the separate PBL leg.
.subckt presco_top VDD VSS EN VPTAT VT0 VT80 CLK
xsce VDD VSS EN PB PB PBC NB NBC T_AMP VREF VREFF presco_sce
xmir VDD VSS EN PB PBC NB NBC PBL T_AMP T_LINA T_LINB T_NL T_I0 T_I80 T_C1 T_C2 presco_mirror
xint VDD VSS VPTAT VT0 VT80 T_I0 T_I80 T_LINA T_LINB T_NL presco_interp
xosc VDD VSS VREFF V1 V2 T_LINA T_LINB T_NL presco_osc
xcmp VDD VSS EN V1 V2 CLK T_C1 T_C2 presco_comp
.ends presco_top
