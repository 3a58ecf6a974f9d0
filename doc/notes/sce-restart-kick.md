# Extractor: restart after EN low kicks VCHW below ground

**Symptom.** Scratch run of the second review's case 2 (doc/design_review.rst; tt, 27 C, 3.3 V: VDD up, EN low from 40 us
to 140 us, then high): the start-up pulled PB and let go within 0.3 us, but I_X overshot to
17 uA, VCHW went to -163 mV while VCHS was +314 mV, and I_X reached 90 % of its final value
only 6.5 us after EN rose. With a 2 pF capacitor on VCHW and a weak start-up device
(0.3u/20u) the same case stayed near 0.2 uA to the end of the run (40 us): a near-latch.

**Cause.** With EN low the mirror holds NBC at VDD (DR6), so the amplifier's NMOS cascodes
conduct and carry PG (pulled to VDD by the amplifier's EN switch) and OUT (= PB = VDD) down onto
the folding nodes and, through the input pair, onto TAIL: all three sit at about 2.37 V. When
EN rises the folding sinks pull them to 0.3 V within a few hundred ns, and the large input pair
(8 x 4u/4u a side, strongly inverted while its gates sit near 0 V) couples that swing onto VCHS
and VCHW. VCHS is held by the strong branch; VCHW, a weak-inversion node, is not, and takes
microseconds to climb back, during which the amplifier sees INP > INN and holds the current
low.

**Fix (first cut).** The start-up device was kept strong (1u/1u) and the VCHW capacitor left
out: the restart completes in 6.5 us (plan budget 15 us, project row 50 us). Left to
do: keep the amplifier's inner nodes near their running levels while EN is low (a switch that
holds TAIL and the folding nodes low needs the PG pull-up and the cascode paths opened at the
same time, or the EN-low current rises), then put the VCHW capacitor back for PM >= 60 deg.

**Since.** The VCHW capacitor is now in (sce-loop-phase.md), with the strong 1u/1u start-up
device. `benches/enable.sp` (EN low 200 ns and 100 us, restart to 90 % amplitude with CLK
toggling), `signoff sim signoff/presco.toml enable --corner ss_cold`: 8.7 us and 24.8 us, the
slower after the 100 us pulse (21.0 us before the capacitor); EN-low current 5.6 nA. The other
corners are run by CI (row `enable_restart`, 50 us).
