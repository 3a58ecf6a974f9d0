# Layout: the kit's MOS generator draws at the origin

**Symptom.** The first `make layout` placed every device of both cells on one spot near the
origin. `signoff extract signoff/sce.toml` then found no NMOS in presco_sce_core, one PMOS, and
two sg13_hv_svaricap devices where NMOS gates overlapped the PMOS well.

**Cause.** `sg13g2::mos_draw` begins with `box values 0 0 0 0`, so it paints about the edit
cell's origin whatever the box was. It is written to fill a cell of its own.

**Fix.** The script draws each device size once into its own cell (`sce_nmos_w18p0_l3p0` and so
on) and places it with `getcell NAME child 0 0`, which puts the cell's origin (the gate centre)
at the box. The device cell is made before the box is set: loading another cell moves the box
with it, and `getcell` then fails with "The box is in cell ..., not in the edit cell". After
both changes `signoff extract` matched both cells.
