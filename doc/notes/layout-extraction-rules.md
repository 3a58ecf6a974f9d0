# Layout: the kit's extraction rules count every gate area twice

**Symptom.** The kit's Magic rules give every MOS gate the gate poly's field-oxide area
capacitance (87.433 aF/um^2) to the substrate or to its well, on top of the gate capacitance
that the device model holds. The comment above their capacitance lines says that FET types are
left out for that reason, but the lines name `allpoly`, which holds the FET types. About 37 fF
of it sat on each core node inside presco_mcap, so the frequency was centred on a capacitance
that the silicon does not have (`layout-mcap-gate-area-cap.md`).

**Fix.** `make rules` (`presco/rules.py`) writes `build/magic/`, a copy of the kit's Magic folder
in which the area line (`defaultareacap`) and the two well overlap lines (`defaultoverlap ...
pwell`, `... nwell`) of the gate poly name `allpolynonfet`, in each of the three capacitance
variants, nine lines in all. The copy says which lines it changed and why. The perimeter lines
stay, because the extracted devices are written with `pre_layout=0`, which takes the model's own
gate fringe out. `make lean` extracts the same flat layouts that signoff's match names under
these rules (`layout/extract_flat.tcl`) and `presco/recap.py` gives the named netlists their
capacitors. It fails unless every net pair lost exactly the W L 87.433 aF/um^2 of the gates
between its two nets and nothing else moved. The next table gives what `make lean` printed for
the cells as drawn now.

| cell | kit rules (fF) | corrected (fF) | gate area left out (fF) |
|---|---|---|---|
| presco_top (flat) | 6552.2 | 5164.7 | 1387.5 |
| presco_sce_core | 1855.3 | 1391.0 | 464.3 |
| presco_mirror | 1899.9 | 1676.4 | 223.5 |
| presco_sce_amp | 986.9 | 728.4 | 258.5 |
| presco_sce_cap | 454.8 | 175.0 | 279.8 |
| presco_interp | 216.4 | 186.4 | 30.1 |
| presco_ota_lin | 114.6 | 97.1 | 17.5 |
| presco_ota_nl | 77.9 | 65.0 | 12.9 |
| presco_comp | 79.8 | 72.1 | 7.7 |
| presco_mcap (10u/8.66u units) | 63.0 | 25.1 | 37.9 |

`make gatecap` draws one presco_mcap unit (10u/8.66u) with the cell's own procedures and
extracts it under both rule sets. TOP to VSS reads 11.3031 fF under the kit's rules and 3.7577 fF
under the corrected ones, 7.5454 fF apart, which is 86.6 um^2 times 87.433 aF/um^2 (7.5455 fF).
No other capacitance moves.

**Centring.** The osc bench of `signoff/top.toml` at tt, 27 C on the flat top (single `signoff
sim` runs, working tree) gave the figures below. The units were 8.4 um long before.

| unit length | rules | f (MHz) |
|---|---|---|
| 8.4 um | kit (CI run of 024f25f) | 1.0033 |
| 8.4 um | corrected | 1.0260 |
| 8.63 um | corrected | 1.0027 |
| 8.66 um | corrected | 0.99976 |
| 8.66 um | kit | 0.97769 |

The unit is now 8.66 um long. The frequency follows the unit length with a slope of about
-0.85, a little less than C alone, because the OTAs' and the routing's share of each node does
not scale.

**What signoff refuses.** signoff takes the gate-area term for wiring. It accepts the corrected
flat top (5164.7 of 6552.2 fF) and every leaf but the two capacitor arrays, whose capacitance
is nearly all that term: "build/lean/presco_mcap.spice is not an extraction of this cell: it
holds 25.12 fF of wiring, under half of the 62.98 fF that Magic finds" (presco_sce_cap, 175 of
454.8 fF). `signoff/presco.toml`, `mcap.toml`, `sce_cap.toml` and `sce.toml` therefore simulate
those two cells under the kit's rules (`build/lean_kit`), and the item stays in `signoff/pending`.
The frequency is centred on `signoff/top.toml`, which simulates the whole flat top under the
corrected rules. The spec check of `signoff/presco.toml` carries about 38 fF too much on each core
node and reads about 2 % lower.
