# =============================================================================
# centroid_extract.tcl
# Flat device extraction of one drawn cell
# =============================================================================

# The GDS file and its top cell come in CENTROID_GDS and CENTROID_CELL, and
# CELL_flat.ext is written to the current folder.
foreach name {CENTROID_GDS CENTROID_CELL} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "centroid_extract: $name is not set"
        quit -noprompt
    }
}
set gds $env(CENTROID_GDS)
set top $env(CENTROID_CELL)
if {![file isfile $gds]} {
    puts stderr "centroid_extract: no GDS file '$gds'"
    quit -noprompt
}

gds read $gds
if {$top ni [cellname list allcells]} {
    puts stderr "centroid_extract: $gds holds no cell $top"
    quit -noprompt
}

# Flatten keeps a subcell's labels behind its instance name (XBUF.in), so
# they are erased first, and every net is named by the top cell's labels.
foreach cell [cellname list allcells] {
    if {$cell eq $top || [string match (*) $cell]} continue
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    erase labels
}

# flat copy, devices only
load $top
flatten ${top}_flat
load ${top}_flat
# The si variant writes the scale in centimicrons. The kit's default variant
# scales it by 1e6 for its SPICE models.
extract style ngspice(si)
extract no all
extract all
quit -noprompt
