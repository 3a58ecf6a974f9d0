X0 Y A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u
X1 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u
