# Layout: two tails joined by stubs at one height in the top assembly

**Symptom.** The first LVS of presco_top failed: "sg13_hv_pmos: 131 in the layout, 132 in the
schematic", with t_lina and t_linb unmatched and the interpolator's PD net one PMOS gate short.

**Cause.** The interpolator's DIA and DIB spines span nearly the same heights (55.4–68.7 and
56.2–67.9 µm in the cell), and each reached its riser by a metal4 stub from the middle of its
spine. Both stubs were drawn at one height, so DIA's stub ran over DIB's spine via and joined the
two outputs, T_LINA and T_LINB.

**Fix.** Every metal4 and metal5 shape of the top now goes through one procedure that refuses a
shape nearer than 0.25 µm to another net's shape on the same layer, naming both nets and the
place, so a crossing stops `layout/presco_top.tcl` before any GDS is written. A pin may take its
spine at a fraction of its height (`xint.DIA@0.2`, `xint.DIB@0.7`), and the V1 and V2 stubs of
one leaf sit at opposite ends of their spines. LVS then matched. The same check found the supply
stubs of the OTAs drawn at one height and the minimum metal4 area at via stacks (0.4 µm pads).
