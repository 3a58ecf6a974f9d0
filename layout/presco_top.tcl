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
# A leaf is placed by the lower left corner of its extent; "v" turns it upside
# down. Its pin file gives each labelled spine (x ylo yhi), kept here in top
# coordinates.
proc place {inst cell left bottom {orient ""}} {
    global pin extent
    lassign $extent($cell) x1 y1 x2 y2
    set x [expr {$left - $x1}]
    set y [expr {$orient eq "v" ? $bottom + $y2 : $bottom - $y1}]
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
    if {$orient eq "v"} { lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2 }
    set extent($inst) [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc edge {inst side} {
    global extent
    return [lindex $extent($inst) [lsearch {left bottom right top} $side]]
}

# Every metal4 and metal5 shape goes through shape, which refuses one that
# touches or comes nearer than the spacing rule to another net's shape on the
# same layer: the tracks are drawn by hand, so a crossing of two nets on one
# layer stops the script rather than shorting them.
set spacing 0.25
proc shape {net layer x1 y1 x2 y2} {
    global shapes spacing
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    if {[info exists shapes($layer)]} {
        foreach other $shapes($layer) {
            lassign $other onet ox1 oy1 ox2 oy2
            if {$onet ne $net && $x1 < $ox2 + $spacing && $ox1 < $x2 + $spacing
                && $y1 < $oy2 + $spacing && $oy1 < $y2 + $spacing} {
                error "$net and $onet meet on $layer near ([snapped $x1], [snapped $y1])"
            }
        }
    }
    lappend shapes($layer) [list $net $x1 $y1 $x2 $y2]
    draw_rect $layer $x1 $y1 $x2 $y2
}

# via3 lands on a leaf's metal3 spine; metal4 and metal5 pads of 0.4 um meet
# the minimum area
proc cut {net kind x y} {
    draw_rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$kind eq "via3"} {
        draw_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        set layers metal4
    } else {
        set layers {metal4 metal5}
    }
    foreach layer $layers {
        shape $net $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# A straight trunk on metal4 (horizontal, y = at) or metal5 (vertical, x = at).
# Each end is a leaf pin, inst.PIN, which a metal4 trunk reaches by a metal5
# drop from the spine's nearest end and a metal5 trunk by a metal4 stub from
# the spine's middle; inst.PIN@f takes the spine at the fraction f of its
# height instead. A bare number is a place on another track of the net (a
# ring side, another trunk) that the trunk runs to and joins with via4; to:N
# runs the trunk on to N with no via (a port on the boundary).
proc track {net layer at ends {width ""}} {
    global pin signal_width
    if {$width eq ""} { set width $signal_width }
    set h [expr {$width / 2.0}] ; set s [expr {$signal_width / 2.0}]
    set lo 1e9 ; set hi -1e9
    foreach end $ends {
        if {[string match to:* $end]} {
            set end [string range $end 3 end]
            set lo [expr {min($lo, $end)}] ; set hi [expr {max($hi, $end)}]
            continue
        }
        if {[string is double -strict $end]} {
            if {$layer eq "m4"} { cut $net via4 $end $at } else { cut $net via4 $at $end }
            set lo [expr {min($lo, $end)}] ; set hi [expr {max($hi, $end)}]
            continue
        }
        lassign [split $end @] key pick
        if {![info exists pin($key)]} { error "track $net: no pin $key" }
        lassign $pin($key) xs ylo yhi
        if {$pick ne ""} { set pick [expr {$ylo + 0.4 + $pick * ($yhi - $ylo - 0.8)}] }
        if {$layer eq "m4"} {
            set yp [expr {$pick ne "" ? $pick : min(max($at, $ylo + 0.4), $yhi - 0.4)}]
            cut $net via3 $xs $yp
            if {abs($yp - $at) > 0.001} {
                cut $net via4 $xs $yp
                shape $net metal5 [expr {$xs - $s}] $yp [expr {$xs + $s}] $at
                cut $net via4 $xs $at
            }
            set lo [expr {min($lo, $xs)}] ; set hi [expr {max($hi, $xs)}]
        } else {
            set yp [expr {$pick ne "" ? $pick : ($ylo + $yhi) / 2.0}]
            cut $net via3 $xs $yp
            shape $net metal4 $xs [expr {$yp - $s}] $at [expr {$yp + $s}]
            cut $net via4 $at $yp
            set lo [expr {min($lo, $yp)}] ; set hi [expr {max($hi, $yp)}]
        }
    }
    if {$layer eq "m4"} {
        shape $net metal4 [expr {$lo - 0.2}] [expr {$at - $h}] [expr {$hi + 0.2}] [expr {$at + $h}]
    } else {
        shape $net metal5 [expr {$at - $h}] [expr {$lo - 0.2}] [expr {$at + $h}] [expr {$hi + 0.2}]
    }
}

# A port of the top: a labelled square of metal on the track's end at the boundary
proc boundary_pin {net index layer x1 y1 x2 y2} {
    shape $net $layer $x1 $y1 $x2 $y2
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $net c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
set leaves {presco_sce_core presco_sce_amp presco_sce_cap presco_mirror presco_interp
            presco_ota_lin presco_ota_nl presco_mcap presco_comp}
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


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bias cells in the bottom tier, left to right; the channel above them carries
# the bias nets and tails to the mirror, whose PBL group (top) faces the
# comparator. The core column stands right of the bias cells with its tails
# left of it and V1, V2 right of it between VSS tracks; the comparator, turned
# over so that its inputs face the core, sits on the column at the CLK edge.
set gap    8.0
set inside 20.0

place xcore presco_sce_core $inside $inside
place xamp  presco_sce_amp  [expr {[edge xcore right] + $gap}] $inside
place xint  presco_interp   [expr {[edge xamp right] + $gap}] $inside
place xcap  presco_sce_cap  [expr {[edge xamp right] + $gap}] [expr {[edge xint top] + $gap}]

# tails and VREFF rise left of the core column
set left_x [expr {max([edge xint right], [edge xcap right]) + 4.0}]
foreach net {T_NL T_LINB T_LINA VREFF} { set riser($net) $left_x ; set left_x [expr {$left_x + $pitch}] }

set core_right [expr {$left_x + 4.0 + 77.6}]
set y $inside
foreach {inst cell orient} {xc1 presco_mcap "" xla presco_ota_lin "" xnl presco_ota_nl "" \
                            xlb presco_ota_lin "" xc2 presco_mcap v} {
    lassign $extent($cell) x1 y1 x2 y2
    place $inst $cell [expr {$core_right - ($x2 - $x1)}] $y $orient
    set y [expr {[edge $inst top] + 6.0}]
}
set column_top [expr {$y - 6.0}]

# supplies, V1 and V2 right of the core column, VSS between each; 3 um apart,
# as a closer shield would only trade routing capacitance for coupling to VSS
set x [expr {$core_right + 3.0}]
foreach net {VDD VSS_A V1 VSS_B V2 VSS_C} { set riser($net) $x ; set x [expr {$x + 3.0}] }
set width [expr {$x + 12.0}]

# bias channel over the bottom tier
set channel [expr {max([edge xcore top], [edge xamp top], [edge xcap top]) + 4.0}]
set k 0
foreach net {EN PB PBC NB NBC T_AMP VCHS VCHW T_I0 T_I80 T_LINA T_LINB T_NL} {
    set lane($net) [expr {$channel + $k * $pitch}] ; incr k
}
set channel_top [expr {$channel + $k * $pitch}]

# mirror above the channel, its spines over the column's tail risers
lassign $extent(presco_mirror) x1 y1 x2 y2
place xmir presco_mirror [expr {$riser(T_NL) - 6.0 - ($x2 - $x1)}] [expr {$channel_top + 3.0}]
place xcmp presco_comp   [expr {$core_right - 42.0}] [expr {$column_top + 8.0}] v
set height [expr {max([edge xmir top], [edge xcmp top]) + 14.0}]

# ------------------------------------------------------------------------------
# Supply rings
# ------------------------------------------------------------------------------
# VSS outside on the boundary, VDD inside it; sides on metal4 (bottom, top)
# and metal5 (left, right), via4 where they meet
proc ring {net inset w} {
    global width height
    set x1 $inset ; set y1 $inset
    set x2 [expr {$width - $inset}] ; set y2 [expr {$height - $inset}]
    shape $net metal4 $x1 $y1 $x2 [expr {$y1 + $w}]
    shape $net metal4 $x1 [expr {$y2 - $w}] $x2 $y2
    shape $net metal5 $x1 $y1 [expr {$x1 + $w}] $y2
    shape $net metal5 [expr {$x2 - $w}] $y1 $x2 $y2
    foreach cx [list [expr {$x1 + $w / 2.0}] [expr {$x2 - $w / 2.0}]] {
        foreach cy [list [expr {$y1 + $w / 2.0}] [expr {$y2 - $w / 2.0}]] {
            foreach dx {-0.8 0 0.8} { foreach dy {-0.8 0 0.8} { cut $net via4 [expr {$cx + $dx}] [expr {$cy + $dy}] } }
        }
    }
    return [list [expr {$x1 + $w / 2.0}] [expr {$y1 + $w / 2.0}] [expr {$x2 - $w / 2.0}] [expr {$y2 - $w / 2.0}]]
}
lassign [ring VSS 0.0 $power_width] vss_left vss_bottom vss_right vss_top
lassign [ring VDD 5.0 $power_width] vdd_left vdd_bottom vdd_right vdd_top

# ------------------------------------------------------------------------------
# Supplies of the leaves
# ------------------------------------------------------------------------------
track VSS m4 $vss_bottom {xcore.VSS xamp.VSS xint.VSS xcap.VSS} $power_width
track VDD m4 $vdd_bottom {xcore.VDD xamp.VDD xint.VDD} $power_width
track VSS m4 $vss_top    {xmir.VSS xcmp.VSS} $power_width
track VDD m4 $vdd_top    {xmir.VDD xcmp.VDD} $power_width

track VDD m5 $riser(VDD)   [list xla.VDD@0.9 xnl.VDD@0.75 xlb.VDD@0.9 $vdd_bottom $vdd_top]
track VSS m5 $riser(VSS_A) [list xc1.VSS@0.1 xla.VSS@0.1 xnl.VSS xlb.VSS@0.1 xc2.VSS@0.1 $vss_bottom $vss_top]
track VSS m5 $riser(VSS_B) [list $vss_bottom $vss_top]
track VSS m5 $riser(VSS_C) [list $vss_bottom $vss_top]

# ------------------------------------------------------------------------------
# Bias channel
# ------------------------------------------------------------------------------
track EN    m4 $lane(EN)    [list xcore.EN xamp.EN xmir.EN to:0.2]
track PB    m4 $lane(PB)    {xcore.PB xamp.OUT xmir.PB}
track PBC   m4 $lane(PBC)   {xcore.PBC xamp.PBC xmir.PBC}
track NB    m4 $lane(NB)    {xamp.NB xmir.NB}
track NBC   m4 $lane(NBC)   {xamp.NBC xmir.NBC}
track T_AMP m4 $lane(T_AMP) {xamp.TAIL xmir.T_AMP}
track VCHS  m4 $lane(VCHS)  {xcore.VCHS xamp.INP}
track VCHW  m4 $lane(VCHW)  {xcore.VCHW xamp.INN xcap.VCHW}
track T_I0  m4 $lane(T_I0)  {xint.T_I0 xmir.T_I0}
track T_I80 m4 $lane(T_I80) {xint.T_I80 xmir.T_I80}
foreach net {T_LINA T_LINB T_NL} {
    track $net m4 $lane($net) [list xmir.$net $riser($net)]
}

# ------------------------------------------------------------------------------
# Core column
# ------------------------------------------------------------------------------
# Tails arrive as currents from the mirror and the interpolator, left of the
# column; VREFF comes along the bottom edge from the extractor and its filter.
track T_LINA m5 $riser(T_LINA) [list xla.TAIL xint.DIA@0.2 $lane(T_LINA)]
track T_LINB m5 $riser(T_LINB) [list xlb.TAIL xint.DIB@0.7 $lane(T_LINB)]
track T_NL   m5 $riser(T_NL)   [list xnl.TAIL xint.DIN $lane(T_NL)]
set vreff_y [expr {$vdd_bottom + $power_width / 2.0 + 3.0}]
track VREFF m4 $vreff_y [list xcore.VREFF xcap.VREFF $riser(VREFF)]
track VREFF m5 $riser(VREFF) [list xla.INP $vreff_y]

# the V1 and V2 stubs of one leaf at opposite ends of their spines
track V1 m5 $riser(V1) {xc1.TOP xla.OUT xla.INN xnl.INP@0.1 xnl.OUT xlb.INP@0.1 xcmp.INP@0.9}
track V2 m5 $riser(V2) {xc2.TOP xlb.INN@0.9 xlb.OUT xnl.INN@0.9 xcmp.INN@0.1}

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# T_C1 and T_C2 leave the mirror's PBL group at its own height and drop into
# the comparator from above, far from the core and the channel.
lassign $pin(xmir.T_C2) x ylo yhi
track T_C2 m4 [expr {($ylo + $yhi) / 2.0}] {xmir.T_C2 xcmp.T_C2}
lassign $pin(xmir.T_C1) x ylo yhi
track T_C1 m4 [expr {($ylo + $yhi) / 2.0}] {xmir.T_C1 xcmp.T_C1}
track EN   m4 [expr {$vdd_top - $power_width / 2.0 - 3.0}] {xmir.EN xcmp.EN}
lassign $pin(xcmp.CLK) x ylo yhi
track CLK  m4 [expr {($ylo + $yhi) / 2.0}] [list xcmp.CLK to:[expr {$width - 0.2}]]

# ------------------------------------------------------------------------------
# Ports on the boundary
# ------------------------------------------------------------------------------
set mid [expr {$height / 2.0}]
cut VDD via4 $vdd_left $mid
shape VDD metal4 0 [expr {$mid - 1.0}] $vdd_left [expr {$mid + 1.0}]
boundary_pin VDD 1 metal4 0 [expr {$mid - 1.0}] 2.0 [expr {$mid + 1.0}]
boundary_pin VSS 2 metal5 0 [expr {$mid + 4.0}] $power_width [expr {$mid + 6.0}]
lassign $pin(xcore.EN) x
boundary_pin EN 3 metal4 0 [expr {$lane(EN) - 0.2}] 2.0 [expr {$lane(EN) + 0.2}]
set index 4
foreach net {VPTAT VT0 VT80} {
    lassign $pin(xint.$net) x ylo yhi
    cut $net via3 $x [expr {$ylo + 0.4}]
    cut $net via4 $x [expr {$ylo + 0.4}]
    shape $net metal5 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$ylo + 0.4}]
    boundary_pin $net $index metal5 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 2.0
    incr index
}
lassign $pin(xcmp.CLK) x ylo yhi
set y [expr {($ylo + $yhi) / 2.0}]
boundary_pin CLK 7 metal4 [expr {$width - 2.0}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]

gds write presco_top.gds
lef write presco_top.lef -hide
quit -noprompt
