# Comparator: duty margin in the bench and in the cold whole circuit

## 1. Symptom

On the extracted presco_comp of commit 569657b, the comp_duty row read 48.890 / 49.562 /
48.003 % at tt / ss_cold / ff_hot (`signoff sim signoff/comp.toml comp --corner tt,ss_cold,ff_hot
--samples 0 -j 3`), with the CLK rise 20 ns behind the fall at ff_hot. The whole circuit pulled
the other way. Its nominal duty was highest at ss_cold, -20 C (51.88 %, `signoff sim
signoff/presco.toml osc` at the nine points), and the CI run of 024f25f gave a mean of 52.00 % and
a sigma of 1.66 % over the 30 mismatch samples there, so the mean plus three sigma stood at
56.97 %. Moving one edge could help one of the two and would hurt the other.

## 2. Cause

The comparator's delays were compared on a scratch replay bench. It holds the extracted
presco_comp and presco_mirror at the bias of the comp bench's chain and drives the comparator
either with the comp bench's sines or with V1 and V2 replayed from the whole-circuit run, with
the top's wire loads on T_C2 and CLK. At the three points checked it gave the whole circuit's
duty within 0.03 points (51.91, 50.75 and 48.99 % against 51.88, 50.75 and 49.00 %). Three
effects were found.

- The falling CLK edge waits for Y1 to come down from the tail voltage, which follows the input
  common mode. In the whole circuit V1 and V2 swing together, and at the falling crossing their
  mean sits about 103 mV above VREFF (ss_cold, -20 C), against about 35 mV in the bench. Y1 then
  starts near 1.8 V, and the fall takes longer than in the bench although V1 - V2 is larger
  (93 mV against 71 mV peak).
- T_C2 carries about 70 fF in the whole circuit (the tail's twelve drains and the top's 10.6 fF
  wire), which the tail alone charges on the falling CLK edge, 4.4 uA at ss_cold, -20 C. T_C2
  crossed mid-rail 18-28 ns after Y1 crossed the CS threshold. The bench's T_C2 is lighter.
- Both skews scale with the delays themselves (50-90 ns), which the integration of the pair's
  current on Y1 sets.

The duty spread under mismatch came mostly from the mirror load. A scratch DC bench with ideal
6 uA tails (ss_cold, seeds 1 to 30) gave an input offset sigma of 3.05 mV for the whole
comparator, 3.74 mV with only the mirror mismatched and 1.32 mV with only the pair. The 4u/2u
mirror ran at a gm close to the pair's, so its dVT reached the input almost undivided. Replayed
on the same seeds at ss_cold, -20 C, the comparator and its tails gave a duty sigma of 1.14 %.

## 3. Attempts

The next table gives the replay bench's duty on the old cell's wiring: the comp bench at ff_hot
against the replayed whole circuit at ss_cold, -20 C. Both must move toward 50 % together. The
rows after the second keep its 2u/8u mirror, but for the one that replaces the mirror.

| change | comp bench, ff_hot (%) | whole circuit, ss_cold -20 C (%) |
|--------|------------------------|----------------------------------|
| first cut | 47.99 | 51.91 |
| mirror 2u/8u (two 2u/4u in series), offset 1.27 mV | 49.17 | 52.29 |
| two stacked NMOS diodes clamping Y1 | 47.34-48.83 | 51.44-52.15 |
| diode and cross-coupled load, CS ratioed to it | 48.06-48.25 | 48.65-49.07 |
| NOR pull-down 2u-4u, pull-up 1u/0.5u | 48.75-49.45 | 51.84-52.60 |
| PMOS cascode on T_C2, gate on T_C1 | 48.98 | 51.44 |
| PMOS cascode on T_C2, gate on CD | 48.95 | 51.17 |

The diode clamp conducts only when hot, where Y1's high level is already lowest, so it speeds the
fall at ff_hot, the edge that was early there. The diode and cross-coupled load limits Y1's swing but leaves too little gain, so the edges
came later. The NOR moves both figures by the same amount. The cascode keeps T_C2 still, and with
its gate on T_C1 it leaves the tail only 0.1-0.2 V at ss_cold, which a gate on CD avoids.

The first drawing of the fix, with four 8u/1u pair units a side and the mirror as two 2u/4u in
series, came out 53 um wide against 40.6 um. The top places the comparator against the core
column's risers, and its script then stopped with VDD and VSS meeting on Metal5. The widest row
must stay within about 20 um, so the pair units became 16u/1u and the mirror a single 1u/3.5u a
side, which gave 50.2 and 51.5 % on the replay bench. On the new cell's own extraction both read
about 0.5 points higher, and the CS units went from 1u/1u to 0.6u/1u to bring them back.

## 4. Fix

The cell is redrawn with the sizes below. The pair's gate area on INP and INN stays 32 um2 a side.

| device | before | after | reason |
|--------|--------|-------|--------|
| MPA, MPB | 2 x 8u/2u a side | 2 x 16u/1u a side | more gm at 3 uA, faster Y1 |
| MNA, MNB | 4u/2u | 1u/3.5u | strong inversion, the load's offset share from 3.7 to 1.5 mV |
| MNC | 2 x 1u/2u | 2 x 0.6u/1u | less gate on Y1, W/L balances the two delays |
| MPC | none | 1u/0.5u, T_C2 to Z, gate CD | T_C2 held at 2.3-2.5 V, only Z swings |

The NOR and the ENB inverter are unchanged and take Z in place of T_C2. T_C2 no longer swings
rail to rail. It stays between about 2.3 V and VDD and reaches VDD only after the CLK fall, so its
kick into PBL is smaller as well.

The next table gives the extracted cell at commit dfd8a79. The comp bench figures come from
`signoff sim signoff/comp.toml comp --corner tt,ss_cold,ff_hot --samples 0 -j 3`, the whole
circuit from `signoff sim signoff/presco.toml osc --corner tt,ss_cold,ff_hot --samples 0
--at temp=-20,27,85 -j 3`, and the mismatch rows from `signoff sim signoff/presco.toml osc
--corner ss_cold --samples 30 -j 3` and `--corner tt --samples 30 -j 3`.

| figure | before | after |
|--------|--------|-------|
| input offset sigma, scratch DC bench, ss_cold (mV) | 3.05 | 1.53 |
| comp_duty, tt / ss_cold / ff_hot (%) | 48.890 / 49.562 / 48.003 | 49.707 / 50.037 / 49.478 |
| comp delays rise / fall at ff_hot (ns) | 77.4 / 57.1 | 49.0 / 43.8 |
| duty over the nine points (%) | 48.99-51.88 | 49.38-51.30 |
| duty_cold mean / sigma (%), before from the CI run of 024f25f | 52.00 / 1.66 | 51.56 / 1.08 |
| duty_cold mean +- 3 sigma (%) | 47.02-56.97 | 48.33-54.79 |
| duty_mc, 30 samples at tt (%), before from the same CI run | 47.98-54.10 | 48.11-52.48 |
| freq at tt, 27 C (MHz) | 1.0039 | 1.0060 |
| idd at tt, 27 C (uA) | 43.50 | 43.26 |

The whole circuit's comparator delays now lie within 41-60 ns, and the rise and fall differ by
7.1 ns at most. The frequency rose by 0.04-0.23 % over the nine points, as if about
8 fF had left V1 and V2. The capacitor cell's re-centring takes this up. CLK and T_C2 still couple
nothing onto INP or INN inside the cell (`make couplings`, 0.3 fF budget each).
