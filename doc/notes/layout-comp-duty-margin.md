# Layout: the comparator's wiring takes its duty to the edge of the window

**Symptom.** The first whole `signoff run signoff/comp.toml` passed, but the comp_duty row read
48.002 % at ff_hot on the extracted presco_comp, 0.002 points above its 48 % floor. On the
schematic without wire loads (`signoff sim signoff/comp.toml comp --schematic`) the same corner
gave 48.37 %. The CLK rise lags the fall by about 20 ns at ff_hot, which is the whole edge-skew
budget.

**Cause.** The first stage integrates onto Y1 and CD, and the drawn wiring adds 11.9 fF to Y1
and 16.4 fF to CD, mostly Metal2 tracks from the rows to the spines and the spines themselves.
The extra charge delays the CLK rise more than the fall. Scratch copies of the ff_hot run
folder, each with one net's wiring capacitors taken out of `cells.spice`, gave the figures
below (delays in ns, duty in %).

| wiring left out    | rise | fall | duty   |
|--------------------|------|------|--------|
| none (as extracted)| 77.4 | 57.1 | 48.002 |
| Y1                 | 60.5 | 45.8 | 48.55  |
| CD                 | 70.1 | 52.2 | 48.23  |
| T_C2               | 73.7 | 53.6 | 48.02  |
| CLK                | 76.9 | 56.7 | 48.01  |

T_C2 and CLK wiring hardly move the duty, so the shielding does not cost margin.

**Fix.** None applied. The CLK rise is delayed on purpose by the series pull-up MPO1/MPO2 at
1u/1u, which centres the duty of the whole circuit over temperature (`osc-comp-skew.md`). A
scratch copy of the extracted netlist with both at 1u/0.5u gave 48.46 % at ff_hot (rise 72.8 ns,
fall 57.2 ns) and 49.98 % at ss_cold, but the same change raised the whole circuit's duty by
about 0.4 points at tt in the earlier trial, toward the duty_cold goal. The row is met at every
corner with the cell as drawn (CI run of 8b86aa9: 48.890 / 49.563 / 48.002 % at tt / ss_cold /
ff_hot), and the whole circuit's duty reads 48.86-51.26 % over the corners and temperatures in
the same run, where the comparator sees about 109 mV of V1 - V2 rather than the bench's 71 mV. Shorter Y1 and CD tracks would help as well, but the spines
stand right of the widest row (the input pair), and even all of the wiring on Y1 and CD
together is worth less than a point.
