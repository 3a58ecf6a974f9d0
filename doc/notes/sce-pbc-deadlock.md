# Extractor: the cascode bias legs deadlocked at power-up

**Symptom.** First `benches/sce.sp` run at tt, 27 C, 3.3 V (VDD ramp from 0 with uic): after
60 us PB sat at 0 V with the start-up device on, PBC at 3.09 V, NB at 38 mV and no current in any
branch.

**Cause.** The NB leg's PMOS copy was cascoded by PBC, while PBC's own leg is a PMOS diode fed by
an NMOS sink on NB. During the ramp the PBC diode, carrying no current, followed VDD (3.09 V =
VDD less a subthreshold drop), so every PB/PBC cascode was off and NB, which would have pulled
PBC down, never got current: a loop of two bias lines each waiting for the other, the same kind
of deadlock as design-review DR6. The start-up pulled PB to 0 V to no effect, since its sense
copy is cascoded by the same PBC.

**Fix.** The NB and NBC legs of `presco_mirror` take their PMOS copy on PB alone (no PBC
cascode), so NB and NBC follow PB only, and PBC's leg (sink on NB under an NBC cascode) follows
them. The order of dependence is now PB -> NB, NBC -> PBC, with no loop. The cost is the
channel-length modulation of the two uncascoded legs (Vsd about 2.2 V against about 0.35 V in
the copies), a few percent in the NB/NBC leg currents, which only set the amplifier's folding
sinks and the bias of the cascodes. Re-run: I_X = 0.91 uA (with the sizes of that run), every
line at its level.
