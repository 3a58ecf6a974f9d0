# model: a sweep point lost the PSP models when two decks started together (fixed)

**Symptom.** `make sweep`, ss_cold at -10 C: the describing-function deck `df0.sp` stopped with
"Unable to find definition of model xmir.xminp:sg13g2_hv_pmos_psp" after "Unknown model type
psp103va - ignored". The point gave no figures and the bench exited non-zero. The 65 other
points of the same sweep ran.

**Cause.** The model bench starts the full drive and the 0.8 drive of each pass side by side in
one run folder, and each start rewrote the folder's `.spiceinit`. A plain rewrite truncates the
file first, so the second ngspice could read it empty and load no OSDI model.

**Fix.** `presco/model.py` leaves an equal `.spiceinit` alone and replaces a different one
whole (`os.replace` of a file written beside it), so no ngspice can read it half written. The
point was run again on its own (`signoff sim signoff/records/presco_records.toml sweep
--corner ss_cold --at temp=-10`).
