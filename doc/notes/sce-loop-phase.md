# Extractor loop: capacitance on PB did not buy phase margin

**Symptom.** `benches/xloop.sp` at tt, 27 C, 3.3 V gave PM = 56.0 deg at 135 kHz with the PB
line loaded only by its gates. Two 10u/10u PMOS capacitors (about 0.9 pF) from the amplifier's
OUT to VDD moved the crossing down to 101 kHz but gave PM = 53.4 deg: the phase at the crossing
got worse, so the second pole is not a fixed high-frequency one.

**Cause.** PB also sets the weak branch's two legs. A current step on those legs charges the
weak tapped transistors' large gates (48 units of 18u/3u, about 500 kOhm at 62.5 nA) and moves
VCHW transiently in the same direction as VCHS: a positive-feedback path through INN that is
slow (tens to a hundred kHz) and cancels part of the negative loop near the crossing. An ideal
2 pF from VCHW to ground in a scratch run gave PM = 67.4 deg, 6 pF gave 76.1 deg, which
confirms it.

**Fix tried.** 16 x 10u/10u NMOS in depletion on VCHW (about 2 pF): PM = 68.1 deg. It was taken
out again: with it, VCHW recovers from a negative kick slowly (see sce-restart-kick.md), and
with a weak start-up device the restart after 100 us of EN low stayed stuck near 0.2 uA for
35 us. Kept: no added compensation, PM = 56 deg (limit 45). To reach 60 deg the VCHW node wants
its capacitance together with the restart fix of sce-restart-kick.md.
