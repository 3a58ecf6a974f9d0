PRESCO: cases from the second review of the plan
================================================

Two cases found by reading the plan and the specification (nothing was simulated in that review).
Each is entered here in the project's words, with the run or row that now answers it.

1. Duty cycle under mismatch in the cold
----------------------------------------

The plan budgeted the duty error against the largest differential swing, 70 mV of V1 - V2, which
is the swing's upper bound (V1 is capped at 100 mV peak), not its lower one. At fixed inversion
the limiter's linear range follows the thermal voltage, so the swing shrinks in the cold and with
a small Van der Pol parameter: about 59 mV at 27 C and 50 mV at -20 C if it is 70 mV at 85 C, and
near 41 mV with eps = 0.35. An input-referred offset of 8 mV (lin B and comparator together, 3
sigma) then moves the duty by asin(8/41)/pi = 6.2 %, and with 2 % edge skew and 1 % from C(V) the
duty leaves 42-58 %. The locked duty row has no mismatch, and the project's mismatch duty row ran
at typical only, so such a part would pass.

Answer: the offset budget is taken against the smallest V1 - V2 over temperature and eps (about
5 mV at 3 sigma); the project's configuration carries a mismatch duty row at ss_cold whose mean
plus and minus three sigma must lie within 42-58 % (rows ``duty_cold_mean``, ``duty_cold_sigma``
and the two goals built on them in ``signoff/presco.toml``).

2. Start-up into the strong branch drives the extractor towards off
-------------------------------------------------------------------

With EN low for a while, PB sits at VDD and neither branch of the extractor carries current.
A start-up that injects current into the strong branch when EN rises lifts VCHS while VCHW stays
at 0 V; with INP = VCHS and INN = VCHW the amplifier answers by raising PB, which holds the PMOS
sources off, and its own tail, a copy from PB, is dead too. The injected current also lifts VREF,
so a release sensed on VREF can let go with the loop still dead. A power-up from 0 V begins with
PB low and hides the fault, so xstart and startup alone would not show it.

Answer: the start-up pulls PB down, so that both branches, every mirror and the amplifier's tail
conduct, and it is released by a mirrored PMOS branch current, not by a voltage that it raises
itself. The ``enable`` bench (EN low for 200 ns and for 100 us with VDD up, restart within 50 us)
runs at every corner as the project row ``enable_restart``.
