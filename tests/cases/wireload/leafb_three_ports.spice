.subckt leafb P G H
.ends leafb
