# Layout: the schematics' wire loads fail layout versus schematic

**Symptom.** The first whole `signoff run signoff/sce.toml` failed lvs on both cells: "the
schematic holds ideal elements, which can't be drawn: XCW0, XCW1 ...".

**Cause.** The leaf schematics carry estimated wire loads (the kit's `cparasitic`), which the
sign-off tool takes as ideal capacitors. A drawn cell gets its wiring capacitance from
extraction instead.

**Fix.** The wire-load capacitors, their pins and their caption were removed from
`xschem/presco_sce_core.sch` and `xschem/presco_sce_amp.sch`; no device or size changed. The
next run matched both cells. These two cells must be simulated from their extracted netlists
from then on, or their schematics run without wire loads.
