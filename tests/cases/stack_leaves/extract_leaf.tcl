# Extraction of one leaf cell (Magic Tcl, batch). LEAF_MAG names the .mag
# and TILE_OUT the folder for NAME.ext and NAME.spice.

# Magic makes an empty cell of a file that it cannot read and skips lines
# it cannot parse without a word, so a leaf is refused before extraction
# unless its file is readable, it holds a FIXED_BBOX and its paint covers
# that box, as the paint of every stack leaf does.
proc extract_leaf {path out} {
    set name [file rootname [file tail $path]]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    load [file normalize $path] -silent
    if {[cellname list self] ne $name} {
        error "$path: read as [cellname list self], not $name"
    }
    if {[catch {property FIXED_BBOX} box] || [llength $box] != 4} {
        error "$path: no FIXED_BBOX read"
    }
    select top cell
    lassign [box values] x0 y0 x1 y1
    lassign $box left bottom right top
    if {$x0 > $left || $y0 > $bottom || $x1 < $right || $y1 < $top} {
        error "$path: paint $x0 $y0 $x1 $y1 does not cover the FIXED_BBOX $box"
    }
    file mkdir $out
    cd $out
    extract path .
    extract all
    ext2spice lvs
    ext2spice -o $name.spice
}

if {[catch {extract_leaf $env(LEAF_MAG) $env(TILE_OUT)} message]} {
    puts stderr "extract_leaf: $message"
    exit 1
}
exit 0
