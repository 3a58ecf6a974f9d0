# osc: comparator delay 200-250 ns, 5 % duty skew (open)

Symptom: benches/comp.sp at tt, 27 C, 3.3 V (70.7 mV-peak 1 MHz input): CLK rises 200 ns after
the rising crossing and falls 249 ns after the falling one; duty 54.9 %, current 10.0 uA with the
4 uA of tails.

Cause: the first stage (1 uA per side) slews the 0.15 pF gate of the CS stage (2 x 2u/8u) over
~0.7 V, and the CS output (2 uA load) rises slowly into the NOR, which also draws shoot-through
current on that slow edge.

Fix (not done): shorter load and CS units (2u/2u), a minimum inverter between T_C2 and the NOR,
and a little hysteresis; aim for < 50 ns and < 20 ns of skew (duty budget, architecture.md 5).
