# Layout: tap rings alone leave the array centre too far from a tie

**Symptom.** `signoff run signoff/sce.toml --only drc` on the first clean LVS gave 6 LU.b
errors in presco_sce_core ("Max. space from any portion of N+Activ inside PWell to an pSD-PWell
tie is 20.0 um"), all in the middle of the weak rows.

**Cause.** The weak rows are 121 um long (26 units of 18u/3u with dummies), with substrate ties
only in the ring round the array, so their middle units lie some 60 um from a tie.

**Fix.** A tap stripe (the ring's diffusion, contacts and Metal1, joined to the ring at both
ends) is drawn between every two rows of a block: substrate ties in the NMOS blocks, well ties
in the PMOS wells. The next DRC run had no LU.b error.
