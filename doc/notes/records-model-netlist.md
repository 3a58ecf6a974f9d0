# records: the model-only long bench was voided (fixed)

**Symptom.** The first `signoff sim signoff/records/presco_records.toml long --corner tt
--samples 0` ran both records and wrote long.csv, but signoff printed no figure and said that
the command of bench long never read `$SIGNOFF_NETLIST`, so its figures were not this circuit's.

**Cause.** The bench listed `presco_ota_lin`, `presco_ota_nl` and `presco_mcap` in `cell`, while
its decks hold only the Van der Pol model. Its parameters come from the blocks bench's lines in a
file, so no cell is simulated there.

**Fix.** The bench lists no cell and says `no_corners`, with the file as the reason. Once
`presco.records` takes the parameters from `presco.model` at the corner, the bench will list the
cells that `presco.model` simulates in place of `no_corners`.
