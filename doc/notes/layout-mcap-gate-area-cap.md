# Layout: presco_mcap extraction adds the gate area to TOP's wiring capacitance

**Symptom.** The first `signoff extract signoff/mcap.toml` gave TOP 63.9 fF to VSS (`Cw0`), and
the mcap bench at tt read 1.7666 pF on the extraction against 1.7192 pF on the schematic
(+2.8 %). Dropping the two dummy rows left 63.4 fF, so the dummy rows' VSS tracks beside TOP's
gate track are not the cause.

**Cause.** The capacitance grows with the units (13.98 fF with one unit, 125.3 fF with ten,
12.4 fF a unit). A single 10u/8.8u unit extracted alone in Magic has 9.34 fF from gate to
substrate, and a 10u/4.4u unit 4.70 fF, so the figure follows the gate area. The kit's Magic
extraction rules apply the gate poly's field-oxide area cap (87.4 aF/um^2) and perimeter cap
(44.5 aF/um) to the transistor gate too, because their layer class `allpoly` includes the FET
types. That gives 7.7 fF + 1.7 fF a unit, although the device model already holds the gate
capacitance. Of the 63.9 fF, about 46.7 fF is this term and about 4.3 fF is the fringe from gate
poly to the source/drain Metal1. The remaining 13 fF is the gate heads, tracks and spine.
Post-layout devices are also written with `pre_layout=0`, which takes the model's own gate
fringe out, so the net rise in C is 47 fF rather than 64 fF.

**Fix.** None in the layout, because the term is fixed by the gate area that the cell needs.
The row's window is centred on the extracted tt value, so the figures include this term.
With the cell extracted in the whole circuit, C1 and C2 rose by 48 fF each in the blocks bench
at tt, which with the OTAs' wiring on V1 took f 3.9 % low; the unit length was then cut to
8.4 um (`layout-core-frequency-shift.md`). The extractor's cells carry the same term on their
gates.

The extraction now leaves the gate-area term out (`layout-extraction-rules.md`), and the unit
was lengthened to 8.66 um to centre f on the flat top again.
