# ==============================================================================
# presco_comp.tcl   V1 - V2 comparator layout, Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/presco_comp.tcl   (run in build/layout, writes presco_comp.gds)

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes (build/netlist/presco_comp.spice)
# ------------------------------------------------------------------------------
set pair_w   16.0  ;  set pair_l    1.0  ;  set pair_n 2
set mirror_w  1.0  ;  set mirror_l  3.5
set cs_w      0.6  ;  set cs_l      1.0  ;  set cs_n   2
set casc_w    1.0  ;  set casc_l    0.5
set pull_w    1.0  ;  set pull_l    1.0
set down_w    1.0  ;  set down_l    0.5
set enp_w     1.0  ;  set enp_l     0.5
set enn_w     0.5  ;  set enn_l     0.5

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
group A    p $pair_w   $pair_l   T_C1 INP  CD
group B    p $pair_w   $pair_l   T_C1 INN  Y1
group DP   p $pair_w   $pair_l   T_C1 T_C1 T_C1
group MNA  n $mirror_w $mirror_l VSS  CD   CD
group MNB  n $mirror_w $mirror_l VSS  CD   Y1
group DM   n $mirror_w $mirror_l VSS  VSS  VSS
group MNC  n $cs_w     $cs_l     VSS  Y1   Z
group MPC  p $casc_w   $casc_l   T_C2 CD   Z
group MPO1 p $pull_w   $pull_l   VDD  ENB  no
group MPO2 p $pull_w   $pull_l   no   Z    CLK
group MNO1 n $down_w   $down_l   VSS  Z    CLK
group MNO2 n $down_w   $down_l   VSS  ENB  CLK
group MPE  p $enp_w    $enp_l    VDD  EN   ENB
group MNE  n $enn_w    $enn_l    VSS  EN   ENB

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Keep every row within about 20 um: the top places the cell against the core
# column's supply risers, and a wider cell puts its VDD spine onto them.
# Input pair ABBA about the row centre, an off dummy at each end; the mirror
# alternates A, B between two VSS dummies, so both halves see the same edges.
# The cascode MPC shares the VDD well of the NOR pull-up.
set pair_row   [row pr [concat DP [centroid [list A $pair_n B $pair_n]] DP]]
set mirror_row [row mr [list DM MNA MNB DM]]
set cs_row     [row cs [lrepeat $cs_n MNC]]
set pull_row   [row po [list MPO1 MPO2 MPC]]
set down_row   [row no [list MNO1 MNO2]]
set enp_row    [row ep [list MPE]]
set enn_row    [row en [list MNE]]

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# Shielding: the output stage sits at the bottom and the input pair at the top,
# with the CS block and the mirror block between them, each in its own VSS
# ring. The CLK, Z and T_C2 spines then end below the mirror and never share
# a height with the INP and INN spines, and spine_order puts the VSS spine
# between the two sets.
set spine_order {CD Y1 T_C1 INN INP VSS T_C2 Z CLK ENB EN VDD}

draw_cell presco_comp [list \
    [list VDD nwell [list $enp_row $pull_row]] \
    [list VSS "" [list $down_row $enn_row]] \
    [list VSS "" [list $cs_row]] \
    [list VSS "" [list $mirror_row]] \
    [list T_C1 nwell [list $pair_row]]] \
    {VDD VSS EN INP INN CLK T_C1 T_C2} {}
gds write presco_comp.gds

quit -noprompt
