# ==============================================================================
# presco_mcap.tcl   core MOS capacitor array layout, Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/presco_mcap.tcl   (run in build/layout, writes presco_mcap.gds)

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Units and sizes (build/netlist/presco_mcap.spice)
# ------------------------------------------------------------------------------
set units    5
set unit_w   10.0  ;  set unit_l   8.66

# ------------------------------------------------------------------------------
# presco_mcap
# ------------------------------------------------------------------------------
group C n $unit_w $unit_l VSS TOP VSS
group D n $unit_w $unit_l VSS VSS VSS

# One row of units with a dummy at each end, between two rows of dummies, so
# that every unit has the same neighbours on all four sides:
#   D D D D D D D
#   D C C C C C D
#   D D D D D D D
# The array is closed on itself by the VSS ring, so the instances on V1 and V2
# see the same surroundings wherever the core places them.
set dummies [lrepeat [expr {$units + 2}] D]
set array_rows [list \
    [row db $dummies] \
    [row cr [concat D [lrepeat $units C] D]] \
    [row dt $dummies]]

# TOP's spine nearest the array keeps its track short.
set spine_order {TOP VSS}

draw_cell presco_mcap [list [list VSS "" $array_rows]] {TOP VSS} {}
gds write presco_mcap.gds

quit -noprompt
