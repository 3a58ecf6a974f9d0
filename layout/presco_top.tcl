# ==============================================================================
# presco_top.tcl   PRESCO top assembly of the nine leaves, Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/presco_top.tcl   (run in build/layout after the leaves, writes presco_top.gds)

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Tracks (um)
# ------------------------------------------------------------------------------
set signal_width 0.4
set power_width  3.0
set pitch        1.2

# ------------------------------------------------------------------------------
# Placement and joining
# ------------------------------------------------------------------------------
# A leaf is placed by its origin; "v" turns it upside down. Its pin file gives
# each labelled spine (x ylo yhi), kept here in top coordinates.
proc place {inst cell x y {orient ""}} {
    global pin extent
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    if {$orient eq "v"} { getcell $cell v child 0 0 } else { getcell $cell child 0 0 }
    identify $inst
    set sign [expr {$orient eq "v" ? -1 : 1}]
    set file [open $cell.pins r]
    foreach line [split [read $file] \n] {
        if {[llength $line] != 4} continue
        lassign $line net px ylo yhi
        set a [expr {$y + $sign * $ylo}] ; set b [expr {$y + $sign * $yhi}]
        set pin($inst.$net) [list [expr {$x + $px}] [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    close $file
    lassign $extent($cell) x1 y1 x2 y2
    if {$orient eq "v"} { lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2 }
    set extent($inst) [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc edge {inst side} {
    global extent
    return [lindex $extent($inst) [lsearch {left bottom right top} $side]]
}

# A straight trunk on metal4 (horizontal, y = at) or metal5 (vertical, x = at).
# Each end is a leaf pin, inst.NET, or inst.NET@c to take the spine at c; a
# leaf pin reaches a metal4 trunk by a metal5 drop and a metal5 trunk by a
# metal4 stub. A bare number is a place on another track of the net (a ring
# side, another trunk) that this trunk runs to and joins with via4.
proc track {net layer at ends {width ""}} {
    global pin signal_width
    if {$width eq ""} { set width $signal_width }
    set h [expr {$width / 2.0}] ; set s [expr {$signal_width / 2.0}]
    set lo 1e9 ; set hi -1e9
    foreach end $ends {
        if {[string is double -strict $end]} {
            if {$layer eq "m4"} { draw_via via4 $end $at } else { draw_via via4 $at $end }
            set lo [expr {min($lo, $end)}] ; set hi [expr {max($hi, $end)}]
            continue
        }
        lassign [split $end @] key pick
        if {![info exists pin($key)]} { error "track $net: no pin $key" }
        lassign $pin($key) xs ylo yhi
        if {$layer eq "m4"} {
            set yp [expr {$pick ne "" ? $pick : min(max($at, $ylo + 0.4), $yhi - 0.4)}]
            draw_via via3 $xs $yp
            if {abs($yp - $at) > 0.001} {
                draw_via via4 $xs $yp
                draw_rect metal5 [expr {$xs - $s}] [expr {min($yp, $at) - 0.15}] [expr {$xs + $s}] [expr {max($yp, $at) + 0.15}]
                draw_via via4 $xs $at
            }
            set lo [expr {min($lo, $xs)}] ; set hi [expr {max($hi, $xs)}]
        } else {
            set yp [expr {$pick ne "" ? $pick : ($ylo + $yhi) / 2.0}]
            draw_via via3 $xs $yp
            draw_rect metal4 [expr {min($xs, $at) - 0.15}] [expr {$yp - $s}] [expr {max($xs, $at) + 0.15}] [expr {$yp + $s}]
            draw_via via4 $at $yp
            set lo [expr {min($lo, $yp)}] ; set hi [expr {max($hi, $yp)}]
        }
    }
    if {$layer eq "m4"} {
        draw_rect metal4 [expr {$lo - 0.25}] [expr {$at - $h}] [expr {$hi + 0.25}] [expr {$at + $h}]
    } else {
        draw_rect metal5 [expr {$at - $h}] [expr {$lo - 0.25}] [expr {$at + $h}] [expr {$hi + 0.25}]
    }
}

# A port of the top: a labelled square of metal on the track's end at the boundary
proc boundary_pin {net index layer x1 y1 x2 y2} {
    draw_rect $layer $x1 $y1 $x2 $y2
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $net c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
set leaves {presco_sce_core presco_sce_amp presco_ota_lin presco_ota_nl presco_mcap presco_comp}
gds readonly true
foreach cell $leaves {
    gds read $cell.gds
    load $cell -silent
    select top cell
    set extent($cell) [box values]
}
load presco_top -silent
cellname delete presco_top
load presco_top -silent

# trial
place mcap1 presco_mcap   0   0
place lina  presco_ota_lin 0  52
place nl    presco_ota_nl  0 104
place linb  presco_ota_lin 0 146
place mcap2 presco_mcap   0 244 v
place comp  presco_comp  90 100
track V1 m5 55 {mcap1.TOP lina.OUT lina.INN nl.INP nl.OUT linb.INP comp.INP}
track V2 m5 57.4 {mcap2.TOP linb.INN linb.OUT nl.INN comp.INN}
track VSS m5 56.2 {mcap1.VSS lina.VSS nl.VSS linb.VSS mcap2.VSS}
save presco_top
gds write presco_top.gds
quit -noprompt
