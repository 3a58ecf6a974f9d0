# Extractor amplifier: a larger load mirror costs phase margin, a narrower one headroom

**Symptom 1.** The load mirror as 3 x 3 units of 3u/4u per side (W/L 0.75, 108 um2), with the
rest of the first cut's amplifier, lowered the `benches/xloop.sp` phase margin at tt from 68.9
to 51.6 deg (schematic, scratch copy). Together with a 16-unit input pair and larger sinks it
read 45.5 deg. The larger sinks alone left it at 68.6 deg, the 16-unit pair alone at 63.4 deg.

**Cause 1.** The load's gates hang on PG, the mirror node of the folded cascode. Nine units per
side put roughly 1 pF there (estimated from the gate area), so the mirror's pole-zero pair comes close to the 100-130 kHz
crossing. The sinks' gates hang on NB, which carries no loop signal.

**Symptom 2.** A load of one string of 2 x 3u/4u per side (W/L 0.375) kept 64.5-67.9 deg at tt,
but at ss_cold and ff_hot the operating-point transient of xloop settled far from balance
(VCHS = 458 mV against VCHW = 125 mV at ss_cold, 486 against 150 mV at ff_hot), so no margin was
printed. With 3 units in series, or with the 16-unit pair, it did so already at tt. The same
amplifier started normally in `benches/xstart.sp` with the 10 us ramp at all three corners
(t_start 6.8, 7.7, 6.8 us).

**Cause 2.** Not isolated. A likely reading is that the narrower load needs a larger VSD than
the PBC bias leaves it, and that the step start of xloop's operating-point transient then ends
in a second stable state of the loop which the slow ramp avoids. It was not run further.

**Fix.** The load at the unit's own W/L, 2 strings of 2 x 3u/4u per side (48 um2), and the input
pair kept at 8 units. Re-run (`signoff sim signoff/presco.toml xloop`, schematic): 67.3 / 68.6 /
67.4 deg at tt / ss_cold / ff_hot, positive DC gain, VCHS = VCHW within 0.01 mV.
