# ==============================================================================
# presco_mirror.tcl   cascoded tail copies and PBL leg layout, Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/presco_mirror.tcl   (run in build/layout, writes presco_mirror.gds)

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Unit counts and sizes (build/netlist/presco_mirror.spice)
# ------------------------------------------------------------------------------
set punit_w    3.0  ;  set punit_l    4.0
set nunit_w    2.0  ;  set nunit_l    5.0
set decap_w   10.0  ;  set decap_l   10.0
set switch_w   1.0  ;  set switch_l   0.5

set amp_n      2
set lina_n    15
set linb_n    15
set nl_n       7
set i0_n       4
set i80_n      4
set nbc_series 12
set pbc_series 10
set comp_n    12
set decap_n    8

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
# PB sources and PBC cascodes
group NBP   p $punit_w $punit_l VDD      PB  NB
group NBCP  p $punit_w $punit_l VDD      PB  NBC
group AMP   p $punit_w $punit_l VDD      PB  t_amp_a
group LINA  p $punit_w $punit_l VDD      PB  t_lina_a
group LINB  p $punit_w $punit_l VDD      PB  t_linb_a
group NL    p $punit_w $punit_l VDD      PB  t_nl_a
group I0    p $punit_w $punit_l VDD      PB  t_i0_a
group I80   p $punit_w $punit_l VDD      PB  t_i80_a
group AMPC  p $punit_w $punit_l t_amp_a  PBC T_AMP
group LINAC p $punit_w $punit_l t_lina_a PBC T_LINA
group LINBC p $punit_w $punit_l t_linb_a PBC T_LINB
group NLC   p $punit_w $punit_l t_nl_a   PBC T_NL
group I0C   p $punit_w $punit_l t_i0_a   PBC T_I0
group I80C  p $punit_w $punit_l t_i80_a  PBC T_I80
group DP    p $punit_w $punit_l VDD      VDD VDD

# PBC diode string
group PBCP  p $punit_w $punit_l pbc_sw   PBC PBC $pbc_series

# enable switches
group OFFPB  p $switch_w $switch_l VDD EN  PB
group OFFNBC p $switch_w $switch_l VDD EN  NBC
group OFFPBL p $switch_w $switch_l VDD EN  PBL
group INP    p $switch_w $switch_l VDD EN  ENB
group PBCSW  p $switch_w $switch_l VDD ENB pbc_sw
group OFFNB  n $switch_w $switch_l VSS ENB NB
group OFFPBC n $switch_w $switch_l VSS ENB PBC
group INN    n $switch_w $switch_l VSS EN  ENB
group NBCSW  n $switch_w $switch_l VSS EN  nbc_sw

# NMOS legs: NB sinks under their NBC cascodes
group NBN   n $nunit_w $nunit_l VSS   NB  nb_b
group PBCN  n $nunit_w $nunit_l VSS   NB  pbc_b
group PBLN  n $nunit_w $nunit_l VSS   NB  pbl_b
group NBNC  n $nunit_w $nunit_l nb_b  NBC NB
group PBCNC n $nunit_w $nunit_l pbc_b NBC PBC
group PBLNC n $nunit_w $nunit_l pbl_b NBC PBL
group NBCN  n $nunit_w $nunit_l nbc_sw NBC NBC $nbc_series
group DN    n $nunit_w $nunit_l VSS   VSS VSS

# PBL leg and the comparator's sources
group PBLP  p $punit_w $punit_l VDD PBL PBL
group C1    p $punit_w $punit_l VDD PBL T_C1
group C2    p $punit_w $punit_l VDD PBL T_C2
group DEC   p $decap_w $decap_l VDD PBL VDD
group DD    p $decap_w $decap_l VDD VDD VDD

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Copy array: the 49 PB units in one row, mirror-symmetric about its centre,
# so every tail has its centroid there and a linear gradient leaves its ratio
# alone; the odd unit of each odd tail and the two reference legs sit in the
# middle. The cascode row repeats the sequence column by column, with dummies
# over the reference legs, which have no cascode. A dummy closes each end.
set sources [centroid [list NBP 1 NBCP 1 AMP $amp_n LINA $lina_n LINB $linb_n \
                            NL $nl_n I0 $i0_n I80 $i80_n]]
set cascodes {}
foreach name $sources {
    if {$name in {NBP NBCP}} { lappend cascodes DP } else { lappend cascodes ${name}C }
}
set source_row  [row ps [concat DP $sources DP OFFPB OFFNBC INP]]
set cascode_row [row pc [concat DP $cascodes DP]]
set pbc_row     [row pd [concat DP [lrepeat $pbc_series PBCP] PBCSW DP]]

# NMOS legs: the three NB sinks side by side, the reference diode in the
# middle, their cascodes above in the same order.
set sink_row  [row ns [list DN PBCN NBN PBLN DN OFFNB OFFPBC INN]]
set ncas_row  [row nc [list DN PBCNC NBNC PBLNC DN]]
set nbc_row   [row nd [concat DN [lrepeat $nbc_series NBCN] NBCSW DN]]

# PBL group: the T_C1 copies about the PBL diode, the decoupling row, and the
# T_C2 copies in the last row, at the cell's far end.
set half [expr {$comp_n / 2}]
set c1_row    [row c1 [concat DP [lrepeat $half C1] PBLP [lrepeat $half C1] DP]]
set decap_row [row dc [concat DD [lrepeat $decap_n DEC] DD OFFPBL]]
set c2_row    [row c2 [concat DP [lrepeat $comp_n C2] DP]]

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# Shielding: the copy array sits at the bottom and the PBL group at the top,
# with the NMOS block in its VSS ring between them, so the T_C2 and T_C1
# spines end above the NMOS block and never share a height with PB or PBC.
# The VDD spine stands between those two spines and the quiet ones.
set spine_order {T_C2 T_C1 VDD VSS}

draw_cell presco_mirror [list \
    [list VDD nwell [list $source_row $cascode_row $pbc_row]] \
    [list VSS "" [list $sink_row $ncas_row $nbc_row]] \
    [list VDD nwell [list $c1_row $decap_row $c2_row]]] \
    {VDD VSS EN PB PBC NB NBC PBL T_AMP T_LINA T_LINB T_NL T_I0 T_I80 T_C1 T_C2} {}
gds write presco_mirror.gds

quit -noprompt
