# osc: comparator delay 200-250 ns gave 55-58 % duty

**Symptom.** benches/comp.sp at tt, 27 C, 3.3 V (70.7 mV-peak 1 MHz input): CLK rose 200 ns
after the rising crossing and fell 249 ns after the falling one, duty 54.9 %; in the whole circuit
(`signoff sim ... osc --corner tt --at temp=-20,27,85`) the duty read 58.1 % at -20 C, over the
58 % limit.

**Cause.** The first stage (1 uA a side) slewed the 0.15 pF gate of the CS stage (4 units of
2u/4u); the CS output, loaded by 2 uA, rose slowly into a NOR whose input pair (8u/0.5u PMOS,
3u/0.5u NMOS) added another 30 fF. The slow edge is the current-limited rising one, so the two
delays differ.

**Fix.** Tails T_C1 and T_C2 raised to 4 uA (8 PBL units each); load and CS units no longer in
series (2u/4u, CS = 2 units in parallel, 16 um^2 on Y1 instead of 32); NOR devices 2u/0.5u and
1u/0.5u. Whole circuit, same command: duty 54.4 / 53.5 / 52.9 % at -20 / 27 / 85 C. Cost: 4 uA of
supply current and a larger load offset (sigma(dVT) ~ 2.5 mV, about 1 mV at the input).

The skew that remained (53-55 % duty) was removed later, see osc-comp-skew.md, which replaces
these sizes.
