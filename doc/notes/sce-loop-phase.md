# Extractor loop: phase margin, the VCHW capacitor and the operating point of xloop

**Symptom 1.** `benches/xloop.sp` at tt, 27 C, 3.3 V gave PM = 56.0 deg at 135 kHz with the PB
line loaded only by its gates. Two 10u/10u PMOS capacitors (about 0.9 pF) from the amplifier's
OUT to VDD moved the crossing down to 101 kHz but gave PM = 53.4 deg: the phase at the crossing
got worse, so the second pole is not a fixed high-frequency one.

**Cause 1.** PB also sets the weak branch's two legs. A current step on those legs charges the
weak tapped transistors' large gates (48 units of 18u/3u, about 500 kOhm at 62.5 nA) and moves
VCHW transiently in the same direction as VCHS: a positive-feedback path through INN that is
slow (tens to a hundred kHz) and cancels part of the negative loop near the crossing. An ideal
2 pF from VCHW to ground in a scratch run gave PM = 67.4 deg, 6 pF gave 76.1 deg.

**Symptom 2.** The first whole `signoff run` read PM = 27.8 deg at ff_hot (56.1 at tt, 56.6 at
ss_cold). Its operating point had VCHS = 120 mV against VCHW = 129 mV and PB = 2.849 V, while
the same circuit's transient (`benches/sce.sp`, ff_hot) settles at VCHS = VCHW = 130.0 mV, PB =
2.805 V: ngspice's Newton, gmin and source stepping all fail on this loop, and its default
operating-point transient (10 us) ended before the loop had settled. A `.nodeset` on every
inner net of the loop did not change that.

**Fix.** 16 x 10u/10u NMOS in depletion on VCHW (about 2 pF) in presco_sce_core, and in
`benches/xloop.sp` an operating point found by a 300 us operating-point transient alone
(`optran 0 0 0 100n 300u 0`), with vchs_mv and vchw_mv printed beside the margin. Re-run
(`signoff sim signoff/presco.toml xloop --corner ...`, schematic): VCHS - VCHW under 0.01 mV at
each corner; PM 68.7 / 69.4 / 69.0 deg at tt / ss_cold / ff_hot, DC loop gain +75.7 / +84.7 /
+65.2 dB. The ff_hot margin without the capacitor at the settled operating point was not run.
The capacitor slows VCHW's recovery after EN low: see sce-restart-kick.md.
