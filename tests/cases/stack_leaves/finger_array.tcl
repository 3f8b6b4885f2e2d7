# Test tiling of the stack leaves (Magic Tcl, batch); TILE_OUT names the output folder

source [file join [pwd] layout draw.tcl]

set rows 3
set per_block 4
set ring_clearance 1.0
set gate_clearance 1.5
set well_enclosure 0.18
set well_to_ptap 0.13

# A row pair and the first row of the next pair, each row two blocks of
# fingers with a tap column between, in an n+ ring and one n-well, and a
# p+ ring around the well
proc draw {} {
    global rows per_block ring_clearance gate_clearance well_enclosure well_to_ptap
    open_cell finger_array
    set width [band nring_straight width]
    set length [band nring_straight length]
    set height [lindex [fixed_size stack_finger] 1]
    lassign [finger_slots stack_finger stack_tap [expr {2 * $per_block}] $per_block] - - row_length

    # Sizes in the n+ ring's frame, its lower-left corner at the origin
    set array_x0 [expr {$width + $gate_clearance}]
    set array_y0 [expr {$width + $ring_clearance}]
    set columns [expr {int(ceil(($gate_clearance + $row_length + $ring_clearance) / $length))}]
    set ring_rows [expr {int(ceil((2 * $ring_clearance + $rows * $height) / $length))}]
    set n_width [expr {2 * $width + $columns * $length}]
    set n_height [expr {2 * $width + $ring_rows * $length}]

    # The p+ ring's inner sides are whole pieces too. The well and both
    # rings are at the kit's limits on the left and at the bottom; on the
    # right and at the top the well fills the p+ ring up to well_to_ptap.
    set margin [expr {$well_enclosure + $well_to_ptap}]
    set p_columns [expr {int(ceil(($n_width + 2 * $margin) / $length))}]
    set p_rows [expr {int(ceil(($n_height + 2 * $margin) / $length))}]
    set n_x0 [expr {$width + $margin}]
    set n_y0 [expr {$width + $margin}]
    set array_x0 [expr {$n_x0 + $array_x0}]
    set array_y0 [expr {$n_y0 + $array_y0}]
    set n_x1 [expr {$n_x0 + $n_width}]
    set n_y1 [expr {$n_y0 + $n_height}]

    # Fingers, rings and the well
    lassign [finger_array stack_finger stack_tap [expr {2 * $per_block * $rows}] $rows $per_block \
        $array_x0 $array_y0] - - - - - gates ends
    guard_ring nring_corner nring_straight $n_x0 $n_y0 $columns $ring_rows
    lassign [guard_ring ring_corner ring_straight 0 0 $p_columns $p_rows] - - p_x1 p_y1
    paint_box nwell [expr {$width + $well_to_ptap}] [expr {$width + $well_to_ptap}] \
        [expr {$p_x1 - $width - $well_to_ptap}] [expr {$p_y1 - $width - $well_to_ptap}]

    # Trunks: mid on the left over both rings, VDD on the right with the n+
    # ring tied to it. Both are at least 3 um wide, because sky130A.lydrc
    # flags a narrower trunk where it meets a stripe (m3.3ab, m4.5ab).
    set mid_right [expr {$array_x0 - 0.4}]
    set vdd_left [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
    trunk 0 0 $mid_right $p_y1
    trunk $vdd_left 0 $p_x1 $p_y1
    via_stack [expr {$n_x1 - $width}] [expr {$n_y0 + $width}] $n_x1 [expr {$n_y1 - $width}] 1 3

    # Stripes: the drain bands of a row pair as one, every source band
    for {set row 0} {$row < $rows} {incr row 2} {
        set low [lindex [row_band stack_finger drain $row $array_y0] 0]
        set high [lindex [row_band stack_finger drain [expr {min($row + 1, $rows - 1)}] $array_y0] 1]
        paint_box {metal3 metal4} $mid_right $low [lindex $ends $row] $high
    }
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_band stack_finger source $row $array_y0] low high
        paint_box {metal3 metal4} [lindex $ends $row] $low $vdd_left $high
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
    set middle [expr {($n_y0 + $n_y1) / 2.0}]
    label_at mid metal4 $n_x0 [expr {$middle - 1.0}] [expr {$n_x0 + 1.0}] [expr {$middle + 1.0}]
    label_at VDD metal4 [expr {$n_x1 - 1.0}] [expr {$middle - 1.0}] $n_x1 [expr {$middle + 1.0}]
    label_at gate_top metal2 $spine_x0 [expr {[lindex $gates 0] - 0.3}] $spine_x1 [expr {[lindex $gates 0] + 0.3}]
    paint_box metal1 [expr {$p_x1 - $width}] 2.0 $p_x1 3.0
    label_at VSS metal1 [expr {$p_x1 - $width}] 2.0 $p_x1 3.0

    puts [format "finger_array: %.3f um by %.3f um, n+ ring %.3f to %.3f, %.3f to %.3f" \
        $p_x1 $p_y1 $n_x0 $n_x1 $n_y0 $n_y1]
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
