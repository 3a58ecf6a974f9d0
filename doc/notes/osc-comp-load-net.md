# osc: comparator CLK stuck high (fixed)

Symptom: benches/comp.sp, first run: CLK never toggled; the CS stage's drain stayed at ~0 V.

Cause: in presco_comp the CS drain was labelled Y2 while the load current arrives on the port
T_C2, so the CS stage had no load and the NOR input saw a dead node.

Fix: the CS drain and the NOR input are the net T_C2 itself (the mirror's 2 uA source is the load).
