.subckt leafa P Q G
Cw0 P G 10f
Cw1 P Q 1f
Cw2 P n1 0.5f
Cw3 Q G 2f
.ends leafa
