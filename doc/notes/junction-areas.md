# Junction areas in the schematics: the kit computes them

**Question.** The leaf schematics give sg13_hv devices only w, l and ng. Does the simulation then
carry drain and source junctions, or none?

**Check.** `benches/junction.sp`: three off NMOS and three PMOS (w = 10u, l = 1u, ng = 1, drain
reverse-biased at 3.3 V): one with as = ad = 0 as our schematics write them, one with the areas
written out by hand from the kit subcircuit's formula (as = ad = w * z1 = 3.4 um^2, ps = pd =
20.68 um), one with areas far too small. Run here with plain ngspice at tt, 85 C, 3.3 V
(`make junction` runs it through signoff):

| device | areas | drain leakage | drain capacitance at 1 MHz |
|---|---|---|---|
| NMOS | 0 (kit computes) | 6.33344 pA | 5.25894 fF |
| NMOS | by hand | 6.33344 pA | 5.25894 fF |
| NMOS | 1e-15 m^2 | 6.1831 pA | 3.18848 fF |
| PMOS | 0 (kit computes) | 20.8057 pA | 3.7406 fF |
| PMOS | by hand | 20.8057 pA | 3.7406 fF |
| PMOS | 1e-15 m^2 | 20.6846 pA | 1.85361 fF |

**Finding.** With as = 0 the kit's subcircuit computes the junction areas and perimeters from w
and ng (equal to the hand values to six digits); without them the drain capacitance would be 40
to 50 % low. The schematics therefore keep as = 0 and carry their junctions. Wire loads are
separate: each leaf adds the kit's `cparasitic` on its inner nets.
