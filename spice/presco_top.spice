* ============================================================================
* presco_top.spice   PRESCO 1 MHz OTA-C frequency reference, top level
* ============================================================================
* The amplifier output of presco_sce joins PB here.
.subckt presco_top VDD VSS EN VPTAT VT0 VT80 CLK
xsce VDD VSS EN PB PB PBC NB NBC T_AMP VREF VREFF presco_sce
xmir VDD VSS EN PB PBC NB NBC PBL T_AMP T_LINA T_LINB T_NL T_I0 T_I80 T_C1 T_C2 presco_mirror
xint VDD VSS VPTAT VT0 VT80 T_I0 T_I80 T_LINA T_LINB T_NL presco_interp
xosc VDD VSS VREFF V1 V2 T_LINA T_LINB T_NL presco_osc
xcmp VDD VSS EN V1 V2 CLK T_C1 T_C2 presco_comp

* wire loads: the top's routing of the comparator's two rail-to-rail nets, its
* flat extraction less each leaf's own, grounded parts only (their coupling to
* each other, 0.04 fF, is listed in the datasheet)
XWC2 T_C2 VSS cparasitic C=10.6f
XWCK CLK VSS cparasitic C=3.6f
.ends presco_top
