* presco_demo, extracted by Magic
.subckt presco_demo VDD VSS A Y
X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u
X1 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u
X2 vdd VDD VDD VDD sg13_hv_pmos ad=1p pd=4u
+ as=1p ps=4u w=1u l=0.5u
X3 Y A Y VDD sg13_hv_pmos w=1u l=0.5u
Cw0 A VSS 1.5e-15
.ends presco_demo
