# ==============================================================================
# presco_sce.tcl   extractor core and amplifier layout, Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/presco_sce.tcl   (run in build/layout, writes presco_sce_core.gds, presco_sce_amp.gds)

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Unit counts and sizes (build/netlist/presco_sce_core.spice, presco_sce_amp.spice)
# A count is of units, a series is the units in one string.
# ------------------------------------------------------------------------------
set strong_w   5.0  ;  set strong_l   10.0
set s1_n       4    ;  set s1_series   2
set s2_n       12   ;  set s2_series   2
set weak_w     18.0 ;  set weak_l     3.0
set s4_n       16   ;  set s4_series   2
set s5_n       20   ;  set s5_series   1
set weak_rows  2    ;  set strong_rows 2
set branch_w   3.0  ;  set branch_l   4.0
set xp_n       8    ;  set xp_series   2
set xc_n       2    ;  set xc_series   1
set weak_series 8
set sense_w    2.0  ;  set sense_l    5.0
set sink_n     4
set pullup_w   0.3  ;  set pullup_l   20.0
set pullup_n   4
set pass_w     0.6  ;  set pass_l     30.0
set inv_w      1.0  ;  set inv_l      0.5
set start_w    1.0  ;  set start_l    1.0

set pair_w     4.0  ;  set pair_l     4.0
set pair_n     8    ;  set pair_rows_n 2
set fold_w     4.0  ;  set fold_l     20.0
set fold_n     16   ;  set fold_series 2   ;  set fold_rows_n 8
set cas_w      2.0  ;  set cas_l      5.0
set load_w     3.0  ;  set load_l     4.0
set load_n     4    ;  set load_series 2
set en_w       1.0  ;  set en_l       0.5

# ------------------------------------------------------------------------------
# presco_sce_core
# ------------------------------------------------------------------------------
group S1  n $strong_w $strong_l VSS  VREF VCHS $s1_series
group S2  n $strong_w $strong_l VCHS VREF VREF $s2_series
group S4A n $weak_w   $weak_l   VSS  WG1  TAP1 $s4_series
group S5A n $weak_w   $weak_l   TAP1 WG1  WG1  $s5_series
group S4B n $weak_w   $weak_l   TAP1 WG2  VCHW $s4_series
group S5B n $weak_w   $weak_l   VCHW WG2  WG2  $s5_series
group DS  n $strong_w $strong_l VSS  VSS  VSS
group DW  n $weak_w   $weak_l   VSS  VSS  VSS

group XP  p $branch_w $branch_l VDD  PB   xs_a $xp_series
group XC  p $branch_w $branch_l xs_a PBC  VREF $xc_series
group W1P p $branch_w $branch_l VDD  PB   w1_a $weak_series
group W1C p $branch_w $branch_l w1_a PBC  WG1  $weak_series
group W2P p $branch_w $branch_l VDD  PB   w2_a $weak_series
group W2C p $branch_w $branch_l w2_a PBC  WG2  $weak_series
group SCP p $branch_w $branch_l VDD  PB   sc_a
group SCC p $branch_w $branch_l sc_a PBC  SNS
group DP  p $branch_w $branch_l VDD  VDD  VDD

group PASS n $pass_w  $pass_l  VREFF VDD VREF
group INN  n $inv_w   $inv_l   VSS   EN  ENB
group OFF  n $inv_w   $inv_l   VSS   ENB SU
group ST   n $start_w $start_l VSS   SU  PB
group SD   n $sense_w $sense_l VSS   SNS SNS
group SK   n $sense_w $sense_l VSS   SNS SU
group INP  p $inv_w    $inv_l    VDD EN  ENB
group PU   p $pullup_w $pullup_l VDD ENB SU $pullup_n

# Tapped transistors: one array, rows in point-symmetric pairs about its
# centre (weak, strong | strong, weak), each row mirror-symmetric as far as
# its counts allow, with a dummy at each end.
set weak {}
for {set i 0} {$i < $weak_rows} {incr i} {
    lappend weak [centroid [list S4A [expr {$s4_n / 2 / $weak_rows}] S5A [expr {$s5_n / 2 / $weak_rows}] \
                                 S4B [expr {$s4_n / 2 / $weak_rows}] S5B [expr {$s5_n / 2 / $weak_rows}]]]
}
set strong [centroid [list S1 [expr {$s1_n / $strong_rows}] S2 [expr {$s2_n / $strong_rows}]]]
set array_rows {}
for {set i [expr {$weak_rows - 1}]} {$i >= 0} {incr i -1} {
    lappend array_rows [row wb$i [concat DW [lreverse [lindex $weak $i]] DW]]
}
if {$strong_rows == 2} { lappend array_rows [row sb [concat DS [lreverse $strong] DS]] }
lappend array_rows [row st [concat DS $strong DS]]
for {set i 0} {$i < $weak_rows} {incr i} {
    lappend array_rows [row wt$i [concat DW [lindex $weak $i] DW]]
}

# Branch PMOS: sources in one row, cascodes in the row below, both
# mirror-symmetric with dummies; a weak leg's units are interleaved with the
# other leg's along the row.
set source_row  [row sp [concat DP [centroid [list W1P $weak_series W2P $weak_series XP $xp_n SCP 1]] DP]]
set cascode_row [row sc [concat DP [centroid [list W1C $weak_series W2C $weak_series XC $xc_n SCC 1]] DP]]

set nmisc_row [row nm [concat PASS INN OFF ST SD [lrepeat $sink_n SK]]]
set pmisc_row [row pm [concat INP [lrepeat $pullup_n PU]]]

draw_cell presco_sce_core [list \
    [list VSS "" [concat [list $nmisc_row] $array_rows]] \
    [list VDD nwell [list $cascode_row $source_row $pmisc_row]]] \
    {VDD VSS EN PB PBC VCHS VCHW VREF VREFF} {SU}
gds write presco_sce_core.gds

# ------------------------------------------------------------------------------
# presco_sce_amp
# ------------------------------------------------------------------------------
group A    p $pair_w $pair_l TAIL INP FA
group B    p $pair_w $pair_l TAIL INN FB
group DT   p $pair_w $pair_l TAIL TAIL TAIL
group FA   n $fold_w $fold_l VSS  NB  FA  $fold_series
group FB   n $fold_w $fold_l VSS  NB  FB  $fold_series
group DF   n $fold_w $fold_l VSS  VSS VSS
group CA   n $cas_w  $cas_l  FA   NBC PG
group CB   n $cas_w  $cas_l  FB   NBC OUT
group DC   n $cas_w  $cas_l  VSS  VSS VSS
group LA   p $load_w $load_l VDD  PG  LA  $load_series
group LB   p $load_w $load_l VDD  PG  LB  $load_series
group KA   p $load_w $load_l LA   PBC PG
group KB   p $load_w $load_l LB   PBC OUT
group EN   p $en_w   $en_l   VDD  EN  PG
group DL   p $load_w $load_l VDD  VDD VDD

# Input pair and folding sinks ABBA, a dummy at each end of every row.
set pair_rows {}
for {set i 0} {$i < $pair_rows_n} {incr i} {
    lappend pair_rows [row pr$i [concat DT [abba A B [expr {2 * $pair_n / $pair_rows_n}]] DT]]
}
set sink_rows {}
for {set i 0} {$i < $fold_rows_n} {incr i} {
    lappend sink_rows [row fr$i [concat DF [abba FA FB [expr {2 * $fold_n / $fold_rows_n}]] DF]]
}
set cascode_row [row cr [list DC CA CB DC]]
set load_row    [row lr [concat DL [abba LA LB [expr {2 * $load_n}]] DL]]
set lcas_row    [row kr [list DL KA KB EN DL]]

draw_cell presco_sce_amp [list \
    [list VSS "" [concat $sink_rows [list $cascode_row]]] \
    [list TAIL nwell $pair_rows] \
    [list VDD nwell [list $lcas_row $load_row]]] \
    {VDD VSS EN INP INN OUT TAIL NB NBC PBC} {}
gds write presco_sce_amp.gds

quit -noprompt
