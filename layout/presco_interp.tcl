# ==============================================================================
# presco_interp.tcl   PTAT-steered correction layout, Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/presco_interp.tcl   (run in build/layout, writes presco_interp.gds)

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Unit sizes (build/netlist/presco_interp.spice)
# ------------------------------------------------------------------------------
set pair_w    4.0  ;  set pair_l    2.0  ;  set pair_series 2
set sink_w    4.0  ;  set sink_l    4.0  ;  set half_w      2.0
set source_w  4.0  ;  set source_l  4.0

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
group A1  p $pair_w   $pair_l   T_I0  VPTAT VSS  $pair_series
group A2  p $pair_w   $pair_l   T_I0  VT0   SUM  $pair_series
group DA  p $pair_w   $pair_l   T_I0  T_I0  T_I0
group B1  p $pair_w   $pair_l   T_I80 VPTAT VSS  $pair_series
group B2  p $pair_w   $pair_l   T_I80 VT80  SUM  $pair_series
group DB  p $pair_w   $pair_l   T_I80 T_I80 T_I80
group MND n $sink_w   $sink_l   VSS   SUM   SUM
group MNO n $sink_w   $sink_l   VSS   SUM   PD
group MNN n $half_w   $sink_l   VSS   SUM   DIN
group DN  n $sink_w   $sink_l   VSS   VSS   VSS
group MPD p $source_w $source_l VDD   PD    PD
group MPA p $half_w   $source_l VDD   PD    DIA
group MPB p $half_w   $source_l VDD   PD    DIB
group DP  p $source_w $source_l VDD   VDD   VDD

# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------
# pair 0            DA A1 A2 A1 A2 A2 A1 A2 A1 DA     mirror-symmetric ABAB BABA
# pair 80           DB B1 B2 B1 B2 B2 B1 B2 B1 DB
# NMOS mirror       DN MND MNO MNN MNO MND DN         every group centred
# PMOS mirror       DP MPD MPA MPB MPA MPB MPA MPD DP
#                   DP MPD MPB MPA MPB MPA MPB MPD DP
# Each mirror row is symmetric about the cell axis. MPA and MPB have five
# units each, three in one row and two in the other, so their centroids sit
# a fifth of a row pitch apart in y and coincide in x.
# A leg takes its units in row order, top unit first. Both sides of a pair
# then have their top units centred on one point and their bottom units on
# another, so the units at equal source voltage are the matched ones.
set pair0_row  [row p0 [concat DA [centroid {A1 4 A2 4}] DA]]
set pair80_row [row p8 [concat DB [centroid {B1 4 B2 4}] DB]]
set sink_row   [row nm [concat DN [centroid {MND 2 MNO 2 MNN 1}] DN]]
set source_row [row pa [list DP MPD MPA MPB MPA MPB MPA MPD DP]]
set mirror_row [row pb [list DP MPD MPB MPA MPB MPA MPB MPD DP]]

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# The pairs sit next to each other, so the VPTAT spine is short, and the three
# 10 kOhm inputs take the spines nearest the devices. VSS runs between them
# and the mirror nets.
set spine_order {VT0 VPTAT VT80 VSS SUM PD T_I0 T_I80}

draw_cell presco_interp [list \
    [list VSS   ""    [list $sink_row]] \
    [list T_I0  nwell [list $pair0_row]] \
    [list T_I80 nwell [list $pair80_row]] \
    [list VDD   nwell [list $source_row $mirror_row]]] \
    {VDD VSS VPTAT VT0 VT80 T_I0 T_I80 DIA DIB DIN} {}
gds write presco_interp.gds

quit -noprompt
