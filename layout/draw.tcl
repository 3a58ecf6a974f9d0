# ==============================================================================
# draw.tcl   drawing procedures shared by the cell scripts, Magic
# ==============================================================================
# Sourced by each layout/presco_*.tcl; it draws no cell by itself.

# ------------------------------------------------------------------------------
# Drawing rules (um); a cell script may set its own after sourcing
# ------------------------------------------------------------------------------
set device_gap   1.0    ;# diffusion to diffusion inside a row
set track_pitch  0.8
set track_width  0.3
set channel_edge 0.6    ;# device edge to the nearest track
set ring_gap     1.0    ;# outermost track or device to the tap ring
set block_gap    3.0
set spine_pitch  1.2
set spine_width  0.5

units microns
drc off

proc snapped {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc draw_rect {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

# Square cut with its metal pads; the tracks and verticals give the rest.
proc draw_via {kind x y} {
    draw_rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set n [string index $kind end]
    set low metal$n ; set high metal[expr {$n + 1}]
    draw_rect $low  [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw_rect $high [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# ------------------------------------------------------------------------------
# Placement patterns
# ------------------------------------------------------------------------------
# Even spread of groups {name count ...} over one sequence, largest error first.
proc spread {groups} {
    set total 0
    foreach {name count} $groups { incr total $count }
    set sequence {}
    array set used {}
    foreach {name count} $groups { set used($name) 0 }
    for {set i 0} {$i < $total} {incr i} {
        set best "" ; set lag -1e9
        foreach {name count} $groups {
            if {$used($name) >= $count} continue
            set due [expr {double($count) * ($i + 0.5) / $total - $used($name)}]
            if {$due > $lag} { set lag $due ; set best $name }
        }
        lappend sequence $best
        incr used($best)
    }
    return $sequence
}

# Mirror-symmetric sequence: half spread, odd units in the middle.
proc centroid {groups} {
    set half {} ; set middle {}
    foreach {name count} $groups {
        lappend half $name [expr {$count / 2}]
        if {$count % 2} { lappend middle $name }
    }
    set left [spread $half]
    return [concat $left $middle [lreverse $left]]
}

# ABBA interleave of two groups over a row
proc abba {a b units} {
    set sequence {}
    for {set i 0} {$i < $units / 2} {incr i} {
        if {$i % 2} { lappend sequence $b $a } else { lappend sequence $a $b }
    }
    return $sequence
}

# A group is a set of equal units: {kind w l from gate to series}. Its units
# form legs of `series` units from `from` to `to`, taken in row order, so the
# inner nets of a leg are private to the row.
proc group {name kind w l from gate to {series 1}} {
    global groups
    set groups($name) [list $kind $w $l $from $gate $to $series]
}

proc row {prefix sequence} {
    global groups
    array set index {}
    set slots {}
    foreach name $sequence {
        lassign $groups($name) kind w l from gate to series
        if {![info exists index($name)]} { set index($name) 0 }
        set k $index($name)
        set leg [expr {$k / $series}] ; set position [expr {$k % $series}]
        set left  [expr {$position == 0 ? $from : "${prefix}_${name}_${leg}_$position"}]
        set right [expr {$position == $series - 1 ? $to : "${prefix}_${name}_${leg}_[expr {$position + 1}]"}]
        lappend slots [list $kind $w $l $left $gate $right]
        incr index($name)
    }
    foreach name [array names index] {
        if {$index($name) % [lindex $groups($name) 6]} { error "row $prefix: $name does not fill whole legs" }
    }
    return $slots
}

# ------------------------------------------------------------------------------
# Rows, channels and blocks
# ------------------------------------------------------------------------------
# A slot is {kind w l left gate right}; a row is a list of slots; a block is
# {ring_net well rows}. Each row has a channel of source/drain tracks below it
# and a channel of gate tracks above it; nets that leave a channel run to a
# vertical metal3 spine right of every block.

proc row_width {slots} {
    global device_gap
    set width 0
    foreach slot $slots { set width [expr {$width + [lindex $slot 2] + 0.68 + $device_gap}] }
    return [expr {$width - $device_gap}]
}

proc row_terminals {slots} {
    global device_gap
    set x [expr {-[row_width $slots] / 2.0}]
    set sd {} ; set gates {} ; set centres {}
    foreach slot $slots {
        lassign $slot kind w l left gate right
        set centre [expr {$x + $l / 2.0 + 0.34}]
        lappend centres $centre
        lappend sd    [list $left  [expr {$centre - $l / 2.0 - 0.19}]]
        lappend sd    [list $right [expr {$centre + $l / 2.0 + 0.19}]]
        lappend gates [list $gate $centre]
        set x [expr {$x + $l + 0.68 + $device_gap}]
    }
    return [list $centres $sd $gates]
}

# Greedy interval packing: {net {xmin xmax}} -> dict net track
proc pack {spans} {
    global track_pitch
    set order [lsort -real -index {1 0} $spans]
    set ends {}
    set tracks [dict create]
    foreach span $order {
        lassign $span net extent
        lassign $extent xmin xmax
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $track_pitch < $xmin} { set placed $t ; break }
        }
        if {$placed < 0} { set placed [llength $ends] ; lappend ends $xmax } else { lset ends $placed $xmax }
        dict set tracks $net $placed
    }
    return [list $tracks [llength $ends]]
}

# One generated cell for each device size, placed by its origin (the gate centre).
proc device_cell {kind w l} {
    set name [string map {. p} "unit_${kind}mos_w${w}_l${l}"]
    if {[cellname list exists $name] != 0} { return $name }
    global top_cell
    load $name -silent
    set params [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 doports 0 \
                    viasrc 0 viadrn 0 viagate 0 full_metal 1]
    sg13g2::sg13_hv_${kind}mos_draw [dict merge [sg13g2::sg13_hv_${kind}mos_defaults] $params]
    load $top_cell -silent
    return $name
}

proc draw_cell {cell blocks ports inner} {
    global top_cell
    set top_cell $cell
    set labelled [concat $ports $inner]
    global track_pitch track_width channel_edge ring_gap block_gap spine_pitch spine_width
    load $cell -silent
    cellname delete $cell
    load $cell -silent
    box values 0um 0um 0um 0um

    # channels and nets
    set channels {}
    set uses [dict create]
    foreach block $blocks {
        foreach slots [lindex $block 2] {
            lassign [row_terminals $slots] centres sd gates
            foreach terms [list $sd $gates] {
                set nets [dict create]
                foreach term $terms { dict lappend nets [lindex $term 0] [lindex $term 1] }
                lappend channels $nets
                foreach net [dict keys $nets] { dict incr uses $net }
            }
        }
        dict incr uses [lindex $block 0]
    }
    set spines {}
    dict for {net count} $uses {
        if {$count > 1 || $net in $labelled} { lappend spines $net }
    }
    set spines [lsort $spines]

    # spines named in spine_order come first, left to right, e.g. a VSS shield between two nets
    global spine_order
    if {[info exists spine_order]} {
        set first {}
        foreach net $spine_order { if {$net in $spines} { lappend first $net } }
        set rest {}
        foreach net $spines { if {$net ni $first} { lappend rest $net } }
        set spines [concat $first $rest]
    }

    # spine positions right of the widest block
    set half 0
    foreach block $blocks {
        foreach slots [lindex $block 2] {
            set w [expr {[row_width $slots] / 2.0}]
            if {$w > $half} { set half $w }
        }
    }
    set spine_x0 [expr {$half + $ring_gap + 3.5}]
    set spine_at [dict create]
    set i 0
    foreach net $spines { dict set spine_at $net [expr {$spine_x0 + $i * $spine_pitch}] ; incr i }

    # tracks of every channel
    set packed {}
    foreach nets $channels {
        set spans {}
        dict for {net xs} $nets {
            set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set xmax [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            if {[dict exists $spine_at $net]} { set xmax [expr {[dict get $spine_at $net] + 0.3}] }
            lappend spans [list $net [list $xmin $xmax]]
        }
        lappend packed [pack $spans]
    }

    # draw, bottom up
    set y 0.0
    set channel 0
    set spine_y [dict create]
    foreach block $blocks {
        lassign $block ring_net well rows
        set half 0
        foreach slots $rows { set half [expr {max($half, [row_width $slots] / 2.0)}] }
        set ring_x [expr {$half + $ring_gap + 0.5}]
        if {$well eq ""} {
            set diff hvpsd ; set cont hvpsc ; set half_diff 0.3
        } else {
            set diff hvnsd ; set cont hvnsc ; set half_diff 0.5
        }
        set ring_y0 $y
        set stripes {}
        set first 1
        set y [expr {$y + 0.5 + $ring_gap}]
        foreach slots $rows {
            lassign [row_terminals $slots] centres sd gates

            # tap stripe between rows, so that no device is far from a tie
            if {!$first} {
                lappend stripes [expr {$y + 0.3 + $half_diff}]
                set y [expr {$y + 0.6 + 2 * $half_diff}]
            }
            set first 0

            # source/drain channel below the row
            lassign [lindex $packed $channel] tracks count
            set track_y0 [expr {$y + $channel_edge}]
            set device_y [expr {$track_y0 + ($count - 1) * $track_pitch + $channel_edge + 0.3}]
            set sd_y [dict create]
            dict for {net t} $tracks { dict set sd_y $net [expr {$track_y0 + $t * $track_pitch}] }
            incr channel

            # devices, bottoms aligned
            set top $device_y
            foreach slot $slots centre $centres {
                lassign $slot kind w l
                set master [device_cell $kind $w $l]
                set cy [snapped [expr {$device_y + $w / 2.0 + 0.095}]]
                box values [snapped $centre]um ${cy}um [snapped $centre]um ${cy}um
                getcell $master child 0 0
                if {$device_y + $w + 0.37 > $top} { set top [expr {$device_y + $w + 0.37}] }
            }

            # source/drain verticals and vias
            foreach {left right} $sd slot $slots {
                set w [lindex $slot 1]
                foreach term [list $left $right] {
                    lassign $term net x
                    set ty [dict get $sd_y $net]
                    draw_rect metal1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$device_y + $w / 2.0}]
                    draw_via via1 $x $ty
                }
            }

            # gate channel above the row
            lassign [lindex $packed $channel] tracks count
            set track_g0 [expr {$top + $channel_edge}]
            set g_y [dict create]
            dict for {net t} $tracks { dict set g_y $net [expr {$track_g0 + $t * $track_pitch}] }
            foreach term $gates slot $slots {
                lassign $term net x
                set w [lindex $slot 1]
                set ty [dict get $g_y $net]
                draw_rect metal1 [expr {$x - 0.15}] [expr {$device_y + $w + 0.14}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
                draw_via via1 $x $ty
            }
            incr channel

            # tracks, spines' vias, tap-ring vias
            foreach {ys terms} [list $sd_y $sd $g_y $gates] {
                set nets [dict create]
                foreach term $terms { dict lappend nets [lindex $term 0] [lindex $term 1] }
                dict for {net xs} $nets {
                    set ty [dict get $ys $net]
                    set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                    set xmax [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
                    if {[dict exists $spine_at $net]} {
                        set sx [dict get $spine_at $net]
                        set xmax [expr {$sx + 0.3}]
                        draw_via via2 $sx $ty
                        dict lappend spine_y $net $ty
                    }
                    if {$net eq $ring_net} { draw_via via1 $ring_x $ty }
                    set h [expr {$track_width / 2.0}]
                    draw_rect metal2 $xmin [expr {$ty - $h}] $xmax [expr {$ty + $h}]
                }
            }
            set y [expr {$track_g0 + ($count - 1) * $track_pitch + $channel_edge}]
        }

        # tap ring: substrate ties to VSS round NMOS, well ties round a PMOS well
        set y [expr {$y + $ring_gap}]
        set x1 [expr {-$ring_x}] ; set x2 $ring_x
        set y1 [expr {$ring_y0 + 0.25}] ; set y2 [expr {$y + 0.25}]
        foreach {layer h} [list $diff $half_diff metal1 0.2 $cont 0.1] {
            foreach ys $stripes {
                draw_rect $layer [expr {$x1 - $h}] [expr {$ys - $h}] [expr {$x2 + $h}] [expr {$ys + $h}]
            }
            draw_rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
            draw_rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
            draw_rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
            draw_rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        }
        if {$well ne ""} {
            draw_rect nwell [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.2}]
        }
        set y [expr {$y + 0.5 + $block_gap}]
    }

    # spines and port labels; each labelled spine also goes to CELL.pins (net x ylo yhi),
    # which the top assembly reads to land its tracks
    set pins [open $cell.pins w]
    foreach net $spines {
        set sx [dict get $spine_at $net]
        set ys [dict get $spine_y $net]
        set ylo [tcl::mathfunc::min {*}$ys]
        set yhi [tcl::mathfunc::max {*}$ys]
        if {$yhi - $ylo < 2.0} { set yhi [expr {$ylo + 2.0}] }
        set h [expr {$spine_width / 2.0}]
        draw_rect metal3 [expr {$sx - $h}] [expr {$ylo - 0.3}] [expr {$sx + $h}] [expr {$yhi + 0.3}]
        if {$net in $labelled} {
            box values [snapped [expr {$sx - $h}]]um [snapped [expr {$yhi - 1.0}]]um [snapped [expr {$sx + $h}]]um [snapped [expr {$yhi + 0.3}]]um
            label $net c metal3
            if {$net in $ports} { port make [expr {[lsearch $ports $net] + 1}] }
            puts $pins "$net [snapped $sx] [snapped [expr {$ylo - 0.3}]] [snapped [expr {$yhi + 0.3}]]"
        }
    }
    close $pins
}

# A port that no device of the cell uses (a supply that the level above runs
# through) gets a full-height Metal3 strip right of the cell with its label.
proc draw_pin_strip {net index} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    set x [expr {$x2 + 1.0}]
    draw_rect metal3 $x $y1 [expr {$x + 1.0}] $y2
    box values [snapped $x]um [snapped [expr {$y2 - 1.0}]]um [snapped [expr {$x + 1.0}]]um [snapped $y2]um
    label $net c metal3
    port make $index
    global top_cell
    set pins [open $top_cell.pins a]
    puts $pins "$net [snapped [expr {$x + 0.5}]] [snapped $y1] [snapped $y2]"
    close $pins
}
