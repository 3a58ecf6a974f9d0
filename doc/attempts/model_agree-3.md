# model_agree, attempt 3: the comparator's switching load, read at the swing

**Analysis first.** Scratch runs at tt, 27 C split the whole-circuit frequency (1.0081 MHz):

| run (transistors unless named) | f (MHz) | V1 (mV) |
|---|---|---|
| whole circuit, osc bench | 1.0081 | 159.1 |
| core, mirror and interpolator at the held bias, with the comparator | 1.0115 | 158.9 |
| the same without the comparator | 1.0427 | 164.7 |
| model, attempt 2 | 1.0609 | 167.0 |

The held bias (ideal VREFF and PB, no ripple) accounts for 0.3 %, so the error lies in the core.
Taking the comparator off the transistors raised f by 3.1 %, which looked like a load that the
DC points of the C-V tables do not show.

**Tried.** The comparator taken off the C-V tables (its tails held at their loop values) and
read instead from a 3-period transient on the held core, V1 and V2 driven by sinusoids at the
model's amplitudes, frequency and phase. The fundamentals of its two input currents were split
into the model's four capacitances (k11 V1 - k12 V2 at V1, k22 V2 - k21 V1 at V2) and added, in
every pass after the first.

**Figure.** tt, 27 C: the comparator gave 25 fF on C1, 115 fF on C2, 24 fF on C12 and 121 fF on
C21. Model 1.0570 MHz against 1.0081 MHz, 4.85 % (from 5.24 %). A model with no comparator at
all would sit near 1.09 MHz against 1.0427 MHz, so the comparator's share was already in the
tables and the 4.5-5 % gap is in the core itself. The change added 30 s to the blocks bench for
0.3 %, and was reverted.

**Where the gap is, by scratch checks at tt (not in the bench).**
- The DC Jacobian of the core at VREFF matches the model's form within 0.5 % (V2 swept as well
  as V1: lin B's output conductance is 0.05 uS).
- The core's Y at 1 MHz against DC: Re(Y21) (G of lin B) is 1.3 % lower, G of lin A 0.5 %
  lower and Re(Y12) (Gh) 4.1 % lower. In G alone that is about 0.9 % of f, and a smaller Gh
  also lowers the swing, which raises the large-signal C.
- C read along the model's own limit cycle (AC at 24 points of one period, both nodes moved
  together, each coefficient split from the fundamentals) gave C1 = 2.28 pF in place of 2.18 pF
  and moved the model to 1.036 MHz (-2.3 %). The 1-D tables step one node with the other at
  VREFF, so the limiter's excess phase, a function of V1 - V2, is averaged over V1's larger
  swing.

Together these two account for most of the 5 %, but neither has been put in the bench yet: the
first asks for G and Gh at the oscillation frequency rather than DC slopes, the second for an AC
deck per pass (about 60 s each). The row stays pending with its best figure, 3.54 % at ff_hot
and 6.01 % at ss_cold in the bench as it stands.
