# model: C-V step at V1 = V2 read the comparator's metastable point (fixed)

**Symptom.** The first C-V tables, stepped every 20 mV from VREFF, showed one point at
V1 = V2 with C2 at 1.886 pF against 1.74 and 1.68 pF beside it, and Im(Y21)/omega jumping from
-0.09 to +0.13 pF. With the cos^2 weight that point carries the most weight at small swings.

**Cause.** With both inputs equal, the comparator's DC point is its metastable balance, where
its input pair sees the full Miller gain of the next stage. A passing swing crosses that point
in a few ns and never charges that capacitance.

**Fix.** The steps sit half a step off VREFF (+-20, +-60 ... +-220 mV at 40 mV), so no step
lands on the balance. The first harmonic of the 20 mV table without that point and of a 30 mV
half-step table agree within 0.05 % at amplitudes of 100-200 mV.
