# ==============================================================================
# presco_ota_nl.tcl   Van der Pol limiter layout, Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   layout/presco_ota_nl.tcl   (run in build/layout, writes presco_ota_nl.gds)

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Unit sizes (build/netlist/presco_ota_nl.spice)
# ------------------------------------------------------------------------------
set input_w   10.0 ;  set input_l   0.5  ;  set input_n       2
set load_w    4.0  ;  set load_l    4.0  ;  set load_series   4

group PA  p $input_w $input_l TAIL INP  DA
group PB  p $input_w $input_l TAIL INN  OUT
group DI  p $input_w $input_l TAIL TAIL TAIL
group NA  n $load_w  $load_l  VSS  DA   DA   $load_series
group NB  n $load_w  $load_l  VSS  DA   OUT  $load_series
group DN  n $load_w  $load_l  VSS  VSS  VSS

# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------
# input pair        DI PA PB PB PA DI          ABBA, both centroids at the row centre
# load mirror       DN A B B A A B B A DN      interdigitated, both centroids at the centre
# The input units sit in one well tied to TAIL; the dummies' gates are on
# their sources, so that they are off and drop out of LVS.
set input_row [row in [concat DI [abba PA PB [expr {2 * $input_n}]] DI]]
set load_row  [row ld [concat DN [abba NA NB [expr {2 * $load_series}]] DN]]

# OUT and the inputs take the spines nearest the devices.
set spine_order {OUT INN INP}

draw_cell presco_ota_nl [list \
    [list VSS  ""    [list $load_row]] \
    [list TAIL nwell [list $input_row]]] \
    {VSS INP INN OUT TAIL} {}

# No device uses VDD here; the level above runs its VDD through the cell.
draw_pin_strip VDD 6

gds write presco_ota_nl.gds

quit -noprompt
