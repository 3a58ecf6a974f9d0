# ==============================================================================
# presco_sce_cap.tcl   extractor filter capacitor array layout, Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/presco_sce_cap.tcl   (run in build/layout, writes presco_sce_cap.gds)

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Units and sizes (build/netlist/presco_sce_cap.spice)
# ------------------------------------------------------------------------------
set vreff_units  16
set vchw_units   16
set columns      8
set unit_w       10.0  ;  set unit_l   10.0

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
group F n $unit_w $unit_l VSS VREFF VSS
group W n $unit_w $unit_l VSS VCHW  VSS
group D n $unit_w $unit_l VSS VSS   VSS

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# The two nets sit in blocks of whole rows, VCHW below and VREFF above, inside
# one ring of dummies:
#   D D D D D D D D D D
#   D F F F F F F F F D
#   D F F F F F F F F D
#   D W W W W W W W W D
#   D W W W W W W W W D
#   D D D D D D D D D D
# Neither capacitor is matched to anything, so interleaving would buy nothing
# and would put VCHW gate tracks beside VREFF gates. In blocks no channel holds
# both nets, and a VSS tap stripe and source/drain track lie between them.
proc unit_rows {prefix name units} {
    global columns
    set rows {}
    for {set i 0} {$i < $units / $columns} {incr i} {
        lappend rows [row $prefix$i [concat D [lrepeat $columns $name] D]]
    }
    return $rows
}

set dummies [lrepeat [expr {$columns + 2}] D]
set array_rows [concat \
    [list [row db $dummies]] \
    [unit_rows w W $vchw_units] \
    [unit_rows f F $vreff_units] \
    [list [row dt $dummies]]]

# VSS spine between the two signal spines; each signal spine spans its own rows
set spine_order {VREFF VSS VCHW}

draw_cell presco_sce_cap [list [list VSS "" $array_rows]] {VREFF VCHW VSS} {}
gds write presco_sce_cap.gds

quit -noprompt
