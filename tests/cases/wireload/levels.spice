* wireload case: SPICE levels
.subckt presco_osc V1 CLK VSS
xa V1 CLK VSS leafa
xw V1 VSS cparasitic C=10f
.ends presco_osc
.subckt presco_top V1 CLK VSS
xosc V1 CLK VSS presco_osc
xb V1 VSS leafb
.ends presco_top
