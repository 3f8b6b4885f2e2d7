# Test tiling of the thick-oxide clamp leaves (Magic Tcl, batch); TILE_OUT names the output folder

source [file join [pwd] layout draw.tcl]

set rows 3
set per_block 11
set ring_clearance 1.0
set gate_clearance 1.5
set trunk_width 4.0

# A row pair and the first row of the next pair, each row two full blocks
# of fingers with a tap column between, in one p+ ring. A block may hold 12
# between taps, but the ring of whole pieces ends up to 3 um past the row,
# too far for a block of 12 at the row's end, so the blocks hold 11.
proc draw {} {
    global rows per_block ring_clearance gate_clearance trunk_width
    open_cell finger_array
    set width [band hv_ring_straight width]
    set length [band hv_ring_straight length]
    set height [lindex [fixed_size hv_clamp_finger] 1]
    lassign [finger_slots hv_clamp_finger hv_clamp_tap [expr {2 * $per_block}] $per_block] - - row_length

    # Ring from the origin, its inner sides whole pieces long
    set array_x0 [expr {$width + $gate_clearance}]
    set array_y0 [expr {$width + $ring_clearance}]
    set columns [expr {int(ceil(($gate_clearance + $row_length + $ring_clearance) / $length))}]
    set ring_rows [expr {int(ceil((2 * $ring_clearance + $rows * $height) / $length))}]

    lassign [finger_array hv_clamp_finger hv_clamp_tap [expr {2 * $per_block * $rows}] $rows $per_block \
        $array_x0 $array_y0] - - - - - gates ends
    lassign [guard_ring hv_ring_corner hv_ring_straight 0 0 $columns $ring_rows] - - x1 y1

    # Trunks: VDD on the left over the ring and past it, VSS on the right
    # with the ring tied to it. sky130A.lydrc flags a trunk of 3 um or less
    # where a stripe meets it (m3.3ab, m4.5ab), so both are 4 um wide.
    set vdd_right [expr {$array_x0 - 0.4}]
    set vdd_left [expr {min(0.0, $vdd_right - $trunk_width)}]
    set vss_left [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
    set vss_right [expr {max($x1, $vss_left + $trunk_width)}]
    trunk $vdd_left 0 $vdd_right $y1
    trunk $vss_left 0 $vss_right $y1
    via_stack [expr {$x1 - $width}] $width $x1 [expr {$y1 - $width}] 1 3

    # Stripes: the VDD bands of a row pair as one, every VSS band
    for {set row 0} {$row < $rows} {incr row 2} {
        set low [lindex [row_band hv_clamp_finger vdd $row $array_y0] 0]
        set high [lindex [row_band hv_clamp_finger vdd [expr {min($row + 1, $rows - 1)}] $array_y0] 1]
        paint_box {metal3 metal4} $vdd_right $low [lindex $ends $row] $high
    }
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_band hv_clamp_finger vss $row $array_y0] low high
        paint_box {metal3 metal4} [lindex $ends $row] $low $vss_left $high
    }

    # Gate buses to a spine left of the array
    set spine_x0 [expr {$array_x0 - 1.1}]
    set spine_x1 [expr {$array_x0 - 0.5}]
    foreach y $gates {
        paint_box metal1 $spine_x0 [expr {$y - 0.3}] $array_x0 [expr {$y + 0.3}]
        via_stack $spine_x0 [expr {$y - 0.3}] $spine_x1 [expr {$y + 0.3}] 1 2
    }
    paint_box metal2 $spine_x0 [expr {[lindex $gates 0] - 0.3}] $spine_x1 [expr {[lindex $gates end] + 0.3}]

    # Labels
    set middle [expr {$y1 / 2.0}]
    label_at VDD metal4 $vdd_left [expr {$middle - 1.0}] [expr {$vdd_left + 1.0}] [expr {$middle + 1.0}]
    label_at VSS metal4 [expr {$vss_right - 1.0}] [expr {$middle - 1.0}] $vss_right [expr {$middle + 1.0}]
    label_at gate metal2 $spine_x0 [expr {[lindex $gates 0] - 0.3}] $spine_x1 [expr {[lindex $gates 0] + 0.3}]

    puts [format "finger_array: %.3f um by %.3f um, ring %.3f by %.3f, array from %.3f %.3f" \
        [expr {$vss_right - $vdd_left}] $y1 $x1 $y1 $array_x0 $array_y0]
}

# Layout, GDS and a flat extraction in out. Magic names a cell saved
# under a path by that path, which would reach the GDS, so it is saved
# from out; the extraction runs on a flat copy, so that no leaf's .ext is
# written next to the leaf.
proc write_out {out} {
    set here [pwd]
    file mkdir $out
    cd $out
    box 0 0 0 0
    save finger_array
    gds write finger_array.gds
    flatten finger_array_flat
    load finger_array_flat
    extract path .
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o finger_array.spice
    cd $here
}

if {[catch {
    set out $env(TILE_OUT)
    draw
    write_out $out
} message]} {
    puts stderr "finger_array: $message"
    exit 1
}
exit 0
