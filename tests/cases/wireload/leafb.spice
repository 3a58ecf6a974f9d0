.subckt leafb P G
Cw0 P G 4.5f
.ends leafb
