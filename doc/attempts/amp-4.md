# amp, attempt 4: capacitance moved from V1 to V2

## 1. What was tried

The split of capacitance between V1 and V2 was changed at the same C1·C2, with the limiter
scaled to the new balance. The model's equations (`model/presco_vdp.va`) give the limit cycle by
harmonic balance. With A the amplitude of u = V1 − V2, the limiter's describing function
Gh·(1 − 3A²/(16vL²)) settles at the balance

    Gb = G·(C1 + C2 − C12) / (C2 − C21),    so    A = 4vL·√((1 − Gb/Gh) / 3)

and V1 follows u as

    V1 / u = √(C1·C2 − C12·C21 + C2²) / (C2 − C21)

which is √(1 + C1/C2) without the transfer capacitances. A split with C2 > C1 lowers V1/u
toward 1, but it also lowers Gb. A limiter held as it is then runs with a larger Gh/Gb and A
grows, so the limiter must be scaled with Gb to hold its overdrive Gh/Gb. A then stays as it is,
and V1 can fall only as far as A.

The next table gives the design's parameters and the balance worked from them. The ff_hot, 27 °C
figures come from one run of the blocks bench (`signoff sim signoff/presco.toml blocks --corner
ff_hot --samples 0 --at temp=27`, commit b8132fd, schematic with the extracted extractor), the
others from the CI run of commit 57e3c84. The transistor V1 is the osc bench's amp_mv of the
same CI run.

| corner, temp | G (µS) | Gh (µS) | vL (mV) | C1 (pF) | C2 (pF) | C12 (fF) | C21 (fF) | Gb (µS) | Gh/Gb | A (mV) | V1/u | V1, balance (mV) | V1, transistors (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 °C     | 12.887 | 26.371 | 155.0  | 2.1746 | 1.6944 | 660    | −54     | 23.65 | 1.115 | 114.9 | 1.468 | 168.8 | 159.1 |
| ff_hot, 27 °C | 13.377 | 27.445 | 157.46 | 2.2462 | 1.7591 | 675.96 | −52.558 | 24.58 | 1.116 | 117.4 | 1.469 | 172.5 | 164.0 |
| ff_hot, 85 °C | 13.056 | 26.810 | 165.4  | 2.2797 | 1.7689 | 686    | −42     | 24.24 | 1.106 | 118.2 | 1.481 | 175.0 | 152.1 |

## 2. The split in the model

The model was run for several splits at the ff_hot, 27 °C parameters, with C1·C2 held at its
design value (3.951 pF²) and the limiter either held or scaled to the same Gh/Gb. The scaled
limiter's transfer capacitance C12 was scaled with it, because C12 is mostly the limiter's own
excess phase. The runs used `presco.model.run_model` from a scratch script, with the model
compiled by `make model`. The next table gives the results.

| C2/C1 | C1 (pF) | limiter | Gb (µS) | Gh (µS) | V1 (mV) | u (mV) | f (MHz) |
|---|---|---|---|---|---|---|---|
| 0.78 (design) | 2.246 | as designed | 24.58 | 27.45 | 170.6 | 117.4 | 1.0638 |
| 3   | 1.148 | held   | 14.98 | 27.45 | 271.2 | 247.1 | 0.9268 |
| 3.7 | 1.033 | held   | 14.43 | 27.45 | 271.3 | 252.8 | 0.8927 |
| 2   | 1.406 | scaled | 17.46 | 19.49 | 138.5 | 117.5 | 1.0645 |
| 3   | 1.148 | scaled | 15.90 | 17.75 | 130.4 | 117.5 | 1.0640 |
| 3.7 | 1.033 | scaled | 15.31 | 17.09 | 127.3 | 117.5 | 1.0636 |
| 5   | 0.889 | scaled | 14.67 | 16.37 | 123.6 | 117.5 | 1.0627 |
| 10  | 0.629 | scaled | 13.79 | 15.40 | 118.3 | 117.5 | 1.0587 |

With the limiter held, a 3:1 split doubles u and slows f by 13 %. With the limiter scaled,
V1 falls from 171 to 127 mV at 3.7:1 and then only toward A, which is 117 mV in the model
(117.1 mV in the transistors at the split of section 3). No split alone therefore reaches
100 mV. The design review's estimate of about 3.7:1 for 100 mV is not
borne out by the model, which gives 127 mV at 3.7:1.

Below 100 mV needs the split and a smaller overdrive together. The next table gives the model
at the split of section 3 (2 units on V1, 12.63 on V2) with the limiter cut below the scaled
size.

| Gh/Gb | V1 (mV) | u (mV) | f (MHz) |
|---|---|---|---|
| 1.116 (scaled) | 123.3 | 117.5 | 1.0578 |
| 1.09           | 110.3 | 104.5 | 1.0659 |
| 1.08           | 104.7 | 99.0  | 1.0688 |
| 1.07           | 98.6  | 93.0  | 1.0717 |

The limiter's excess over its balance must fall from 11.6 % to about 7 % at the worst point,
and it must stay above the start-up margin at the slowest, coldest point.

## 3. Scratch netlist and result

The split was built in an uncommitted copy of the tree and is not kept. In the copy of
`spice/presco_osc.spice` the presco_mcap instances were replaced by their unit devices
(10u/8.8u), 2 on V1 and 12 on V2 plus one 6.3u/8.8u on V2, that is 2 and 12.63 units. A unit is
0.365 pF (mcap bench at ff_hot, 27 °C, 100 mV swing average of 1.8236 pF for five units). C1
loses three units and the part of C12 that leaves with the limiter, so the units on V2 were set
for the design's C1·C2 − C12·C21 (3.987 pF²). The model parameters of this split are C1 = 0.878
pF, C2 = 4.542 pF and C12 = 402 fF (C2/C1 = 5.2), and Gb falls to 14.61 µS, so the limiter was
scaled by 0.594 at the same current density. The pair widths, the NMOS load widths, the seven
T_NL mirror units and the interpolator's sink on T_NL were all set to 0.579 of their widths in
the copy's netlists, because 0.594 of the widths gave 0.609 of Gh. The next table gives the ota
bench for the limiter at ff_hot, 27 °C (`signoff sim signoff/presco.toml ota --corner ff_hot
--samples 0 --at temp=27`, schematic). Its Gh is the cubic fit over ±140 mV, which differs from
the blocks bench's fit, so only the ratio is used.

| limiter | Gh (µS) | Gh at 0 (µS) | vL (mV) | Gh over design |
|---|---|---|---|---|
| design                    | 31.610 | 32.849 | 119.29 | 1 |
| widths × 0.594            | 19.249 | 19.992 | 119.56 | 0.609 |
| widths × 0.579 (run)      | 18.792 | 19.516 | 119.58 | 0.5945 |

The confirming run was the whole circuit at the row's worst point in the copy
(`signoff sim signoff/presco.toml osc --corner ff_hot --samples 0 --at temp=27`, scratch
netlist, schematic with the extracted extractor, 2 min 14 s). The next table compares it with
the design's figures from the CI run of commit 57e3c84. That run's duty and V1 − V2 at this
point are not in the datasheet.

| figure | design | split, scratch netlist | model prediction for the split |
|---|---|---|---|
| amp_mv (V1 peak)     | 164.0   | 119.05          | 118.5 (123.3 × 164.0 / 170.6) |
| v12_mv (V1 − V2)     |         | 117.14          | 117.5 |
| freq_mhz             | 1.01162 | 0.95240 (−5.85 %) | −0.56 % |
| duty_pct             |         | 50.49           | |
| idd_ua               |         | 44.10           | |
| t_settle_us          |         | 14.09           | |

The row amp is missed by 19 mV at this point. Every other row judged there was met (freq_typ
with 0.9524 MHz against its 0.95 MHz floor).

## 4. Reading

The run agrees with the model on the swing. V1 sits within 2 mV of V1 − V2, so the split has
taken out all that it can, and what remains is the limiter's A. Reaching 100 mV needs the
limiter's excess over its balance cut from 11.6 % to about 7 % on top of the split, which is
the lever of attempts 1 to 3, with its start-up margin at ss_cold to hold.

The frequency fell by 5.9 % where the model predicted 0.6 %, about the share that each of
attempts 1 to 3 lost when the swing fell. C1 is now 0.73 pF of MOS capacitance beside the
limiter's phase term of 0.40 pF and −0.25 pF of other loads and lin A's phase (the remainder of
the blocks figure less the mcap bench), against 1.82 of 2.25 pF of MOS capacitance in the
design. The frequency at V1 would then follow the OTAs' delays more than the MOS capacitors,
and the split was run at one corner and temperature only.

The split is not kept, and the design of commit 11187c9 stays. Attempts 1 to 4 together show
that the row needs the swing itself held, for example by an amplitude loop on the limiter's tail.
