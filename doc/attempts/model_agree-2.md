# model_agree, attempt 2: transfer capacitances C12 and C21

**Tried.** As attempt 1, with the model given C12 = Im(Y12)/omega and C21 = Im(Y21)/omega from
the same AC steps (`model/presco_vdp.va`, parameters c12 and c21). C1 and C21 are taken as first
harmonics at V1's amplitude, C2 and C12 at V2's, and the swing comes from the model in seven
passes, each at the mean of the amplitudes used before and those just simulated. This is the
model bench as it stands.

**Figure.** `signoff sim signoff/presco.toml model --corner C --samples 0` (schematic, extracted
extractor):

| corner | model f (MHz) | transistor f (MHz) | freq_err_pct | model V1 (mV) | transistor V1 (mV) |
|---|---|---|---|---|---|
| tt | 1.0609 | 1.0081 | 5.24 | 167.0 | 159.1 |
| ss_cold | 1.0402 | 0.9812 | 6.01 | 142.8 | 138.0 |
| ff_hot | 1.0291 | 0.9939 | 3.54 | 173.3 | 152.1 |

The swing now agrees within 6 % at tt and ss_cold and 14 % at ff_hot, and the model's frequency
is 3.5-6 % high at every corner, always on the same side.
