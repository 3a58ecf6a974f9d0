# Model: the model's decks kept the old wire loads

**Symptom.** With all nine leaves drawn and the wire loads of `spice/presco_osc.spice` set from
the top's routing (23.0 fF on V1, 15.7 fF on V2), model_agree rose from 0.002–0.305 % to
0.41–0.82 % (CI run of commit e8fb996), and the blocks bench still read C1 = 2.2959 pF at tt,
as with the 10 fF estimates.

**Cause.** The `model` and `blocks` benches build the held core from its leaves in
`presco/model.py`, and that file carried its own copy of the two wire loads at 10 fF. The osc
bench, which gives the transistors' frequency, reads `spice/presco_osc.spice`, so the model's C1
and C2 missed 13.0 and 5.7 fF that the transistors saw, and the model ran fast.

**Fix.** `presco/model.py` reads the wire loads of `spice/presco_osc.spice` (V1, V2) and
`spice/presco_top.spice` (T_C2, CLK) from those files and refuses to run when one is missing;
a test checks that both decks carry them.
