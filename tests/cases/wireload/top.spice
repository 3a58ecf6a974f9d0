.subckt presco_top V1 CLK VSS
Cw0 V1 VSS 19.5f
Cw1 V1 CLK 1.5f
Cw2 V1 xosc_xa_n1 0.5f
Cw3 CLK VSS 2.25f
.ends presco_top
