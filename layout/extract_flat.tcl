# ==============================================================================
# extract_flat.tcl   flat capacitance-only extraction of one cell, Magic
# ==============================================================================
# Reads GDS and CELL from the environment and writes flat.spice in the working
# folder, with the settings of the kit extraction that the configurations match.
crashbackups stop
drc off
gds read $env(GDS)
load $env(CELL)

# a cell read from the project's GDS is flattened first, as the match flattens it
if {$env(CELL) ne "flat"} {
    flatten flat
    load flat
}
select top cell
expand

# capacitance only, every value kept
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt
