# Layout: a second copy of the core column in the top assembly

**Symptom.** The top's GDS grew to start at x = −36.85 µm, with a column of OTAs and capacitors
overlapping the extractor.

**Cause.** A trial version of `layout/presco_top.tcl` saved presco_top.mag in `build/layout`.
The script clears the cell with `load`, `cellname delete`, `load`, and the second `load` read
that file back, so the trial placement stayed under the new one.

**Fix.** The script no longer saves a .mag; it writes only presco_top.gds and presco_top.lef,
and Magic's own file was deleted. `make clean` removes any such file with `build`.
