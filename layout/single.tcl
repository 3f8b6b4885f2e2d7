# Floorplan of the single topology (Magic Tcl, batch); sizes in um. The
# block's floorplan sets the spacings below and the cell array, which names
# the leaf cells that draw each part, then sources this file.

# Sizes
# The clamp array sits in its guard ring between the inverter column on the
# left and a column of capacitor units on the right; the VDD and VSS trunks
# lie over these two columns, so their width costs no area. The rest of the
# capacitor units fill rows above, full width. Only sizes are worked out
# here, for a given number of clamp row pairs.
proc plan {counts pairs} {
    set clamp [dict get $counts clamp_finger]
    set rows [expr {2 * $pairs}]
    set per_row [expr {int(ceil(double($clamp) / $rows))}]
    set length [lindex [finger_slots $::cell(finger) $::cell(tap) $per_row $::block_fingers] 2]
    lassign [fixed_size $::cell(finger)] - finger_height
    lassign [fixed_size $::cell(inverter)] - row_height
    lassign [fixed_size $::cell(segment)] segment_width segment_height
    lassign [fixed_size $::cell(capacitor)] cap_width cap_height
    set ring_width [band $::cell(ring_straight) width]
    set ring_length [band $::cell(ring_straight) length]
    lassign [band $::cell(inverter_bands) in] in_low in_high
    set restorers [dict get $counts restorer]

    # The kit's implants reach past the taps, so nothing is placed closer
    # than edge to the bottom
    set base $::edge

    # Left column: VDD strip, inverter column, resistor chain above it left
    # of the timer riser, and the chain's VDD via stack left of the chain
    set chain_x 1.5
    set chain_width [expr {[dict get $counts res_segment] * $segment_width}]
    set column_x [expr {max(0.5, $chain_x + $chain_width + 0.5 - ($row_height - $in_high))}]
    set column_length [inverter_row_width [stages $counts] $restorers $::stage_gap $::cell(restorer)]
    set chain_y [expr {$base + $column_length + $::section_gap}]
    set chain_top [expr {$chain_y + $segment_height}]

    # Clamp array in its ring
    set ring_x0 [expr {$column_x + $row_height + $::column_gap}]
    set array_x0 [expr {$ring_x0 + $ring_width + $::gate_clearance}]
    set array_y0 [expr {$base + $ring_width + $::ring_clearance}]
    set array_x1 [expr {$array_x0 + $length}]
    set array_y1 [expr {$array_y0 + $rows * $finger_height}]
    set ring_columns [expr {int(ceil(($array_x1 + $::ring_clearance - $ring_x0 - $ring_width) / $ring_length))}]
    set ring_rows [expr {int(ceil(($array_y1 + $::ring_clearance - $base - $ring_width) / $ring_length))}]
    set ring_x1 [expr {$ring_x0 + 2 * $ring_width + $ring_columns * $ring_length}]
    set ring_y1 [expr {$base + 2 * $ring_width + $ring_rows * $ring_length}]

    # Capacitor units: the right column, the left column above the chain,
    # and at least one unit in the rows above
    set cap_right [expr {$ring_x1 + $::cap_gap + $cap_width}]
    set right_edge [expr {$cap_right + $::edge}]
    set lower_top [expr {max($ring_y1, $chain_top)}]
    set upper_y [expr {$lower_top + $::section_gap}]
    set units [dict get $counts cap_unit]
    set side [expr {min(int(floor(($lower_top - $base) / $cap_height)), $units - 1)}]
    set left_y [expr {$chain_top + $::section_gap}]
    set left [expr {min(int(floor(($lower_top - $left_y) / $cap_height)), $units - 1 - $side)}]
    set upper [expr {$units - $side - $left}]
    set columns [expr {min($upper, max(1, int(floor(($cap_right - $::edge) / $cap_width))))}]
    set top [expr {$upper_y + int(ceil(double($upper) / $columns)) * $cap_height + $::edge}]

    return [dict create rows $rows per_row $per_row restorers $restorers base $base \
        column_x $column_x column_length $column_length chain_x $chain_x chain_y $chain_y \
        ring_x0 $ring_x0 ring_columns $ring_columns ring_rows $ring_rows ring_x1 $ring_x1 ring_y1 $ring_y1 \
        array_x0 $array_x0 array_y0 $array_y0 lower_top $lower_top upper_y $upper_y \
        cap_right $cap_right side $side left $left left_y $left_y upper $upper columns $columns \
        width $right_edge height $top area [expr {$right_edge * $top}]]
}

# Inverter stages, all of the inverter unit
proc stages {counts} {
    return [lmap count [dict get $counts inv_unit] {list $::cell(inverter) $count}]
}

# The fewest row pairs that keep every row within row_fingers, because a
# row's stripes carry its current to the trunks lengthwise
proc row_pairs {clamp} {
    set pairs [expr {max(1, int(ceil($clamp / (2.0 * $::row_fingers))))}]
    set per_row [expr {int(ceil($clamp / (2.0 * $pairs)))}]
    if {(2 * $pairs - 1) * $per_row >= $clamp} {
        error "clamp_finger $clamp leaves the last of [expr {2 * $pairs}] rows empty"
    }
    return $pairs
}

proc floorplan {counts out} {
    set cell [dict get $counts cell]
    open_cell $cell

    set plan [plan $counts [row_pairs [dict get $counts clamp_finger]]]
    dict with plan {}
    set ring_width [band $::cell(ring_straight) width]
    lassign [fixed_size $::cell(inverter)] - row_height
    lassign [fixed_size $::cell(capacitor)] cap_width cap_height

    # Clamp array and guard ring
    lassign [finger_array $::cell(finger) $::cell(tap) [dict get $counts clamp_finger] $rows $::block_fingers \
        $array_x0 $array_y0] - - array_x1 array_y1 - gates ends
    guard_ring $::cell(ring_corner) $::cell(ring_straight) $ring_x0 $base $ring_columns $ring_rows

    # Inverter column, its VSS band on the right
    set ::frame [list $column_x $base $row_height 1]
    set stages [stages $counts]
    set names {}
    for {set stage 1} {$stage < [llength $stages]} {incr stage} {
        lappend names stage$stage
    }
    lassign [inverter_row $stages $restorers $::stage_gap $::cell(inverter_bands) $names $::cell(restorer)] first last
    lassign [band $::cell(inverter_bands) vdd] vdd_low vdd_high
    lassign [band $::cell(inverter_bands) vss] vss_low vss_high
    lassign [band $::cell(inverter_bands) in] in_low in_high
    lassign [band $::cell(inverter_bands) out] out_low out_high
    set riser_x0 [frame_x $in_high]
    set riser_x1 [frame_x $in_low]
    set vss_x0 [frame_x $vss_high]
    set vss_x1 [frame_x $vss_low]
    set column_top [expr {$base + [lindex $first 1]}]

    # Resistor chain above the column
    lassign [resistor_chain [dict get $counts res_segment] $chain_x $chain_y] start end
    if {[lindex $end 2] + 0.5 > $riser_x0} {
        error "the resistor chain reaches past the timer riser"
    }

    # Capacitor units; those of the left column end short of its VSS line
    set side_straps {{} {}}
    if {$side > 0} {
        set side_straps [capacitor_array $side 1 $cap_right $base $::cell(capacitor)]
    }
    set left_right [expr {$vss_x0 - 0.3}]
    set left_straps {{} {}}
    if {$left > 0} {
        set left_straps [capacitor_array $left 1 $left_right $left_y $::cell(capacitor)]
    }
    lassign [capacitor_array $upper $columns $cap_right $upper_y $::cell(capacitor)] upper_timers upper_grounds
    lassign $side_straps side_timers side_grounds
    lassign $left_straps left_timers left_grounds

    # Trunks: VDD over the left column, VSS over the right one
    set vdd_right [expr {$array_x0 - 0.4}]
    set vss_left [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
    trunk 0 0 $vdd_right $lower_top
    trunk $vss_left 0 $width $height

    # Clamp stripes into the trunks
    for {set row 0} {$row < $rows} {incr row 2} {
        set low [lindex [row_band $::cell(finger) vdd $row $array_y0] 0]
        set high [lindex [row_band $::cell(finger) vdd [expr {$row + 1}] $array_y0] 1]
        paint_box {metal3 metal4} $vdd_right $low [lindex $ends $row] $high
    }
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_band $::cell(finger) vss $row $array_y0] low high
        paint_box {metal3 metal4} [lindex $ends $row] $low $vss_left $high
    }

    # Ring tied to VSS along its right side
    via_stack [expr {$ring_x1 - $ring_width}] [expr {$base + $ring_width}] $ring_x1 [expr {$ring_y1 - $ring_width}] 1 3

    # Clamp gate: each gate bus to the gate spine left of the ring, and the
    # spine to the last stage's output across the column's VSS band
    set gate_x [expr {$ring_x0 - 0.8}]
    set stub_y [expr {$base + ([lindex $last 0] + [lindex $last 1]) / 2.0}]
    foreach y $gates {
        paint_box metal1 [expr {$array_x0 - 1.1}] [expr {$y - 0.3}] $array_x0 [expr {$y + 0.3}]
        via_stack [expr {$array_x0 - 1.1}] [expr {$y - 0.3}] [expr {$array_x0 - 0.5}] [expr {$y + 0.3}] 1 2
        paint_box metal2 $gate_x [expr {$y - 0.3}] [expr {$array_x0 - 0.5}] [expr {$y + 0.3}]
    }
    set spine_low [expr {min([lindex $gates 0] - 0.3, $stub_y - 0.25)}]
    set spine_high [expr {max([lindex $gates end] + 0.3, $stub_y + 0.25)}]
    paint_box metal2 $gate_x $spine_low [expr {$gate_x + $::spine_width}] $spine_high
    paint_box metal2 [frame_x $out_high] [expr {$stub_y - 0.25}] $gate_x [expr {$stub_y + 0.25}]

    # VDD: the column's VDD band and the resistor start
    set strip_x0 [expr {$column_x - 0.5}]
    set strip_x1 [frame_x $vdd_low]
    via_stack $strip_x0 $base $strip_x1 $column_top 1 3
    lassign $start x0 y0 x1 y1
    paint_box metal1 [expr {$chain_x - 1.2}] $y0 $x1 $y1
    via_stack [expr {$chain_x - 1.2}] $y0 [expr {$chain_x + 0.2}] $y1 1 3

    # VSS: the right column and the rows above into the trunk; the column's
    # VSS band up into the first row above
    foreach strap [concat $side_grounds $upper_grounds] {
        lassign $strap right low high
        via_stack [expr {$right - 3.5}] $low [expr {$right - 0.3}] $high 1 3
    }
    set first_row_left [expr {$cap_right - min($upper, $columns) * $cap_width}]
    lassign [band $::cell(capacitor) vss] low high
    paint_box metal1 $vss_x0 $column_top $vss_x1 [expr {$upper_y + $high}]
    paint_box metal1 $vss_x0 [expr {$upper_y + $low}] [expr {max($vss_x1, $first_row_left + 0.5)}] \
        [expr {$upper_y + $high}]
    foreach strap $left_grounds {
        lassign $strap right low high
        paint_box metal1 [expr {$right - 0.5}] $low $vss_x1 $high
    }

    # Timer: spine over the right column into every strap, riser from the
    # first stage's input past the resistor end into the first row above
    set spine_x [expr {$cap_right - $cap_width + 1.0}]
    set straps [concat $side_timers $upper_timers]
    set spine_low [tcl::mathfunc::min {*}[lmap strap $straps {lindex $strap 1}]]
    set spine_high [tcl::mathfunc::max {*}[lmap strap $straps {lindex $strap 2}]]
    paint_box metal2 $spine_x $spine_low [expr {$spine_x + $::spine_width}] $spine_high
    foreach strap $straps {
        lassign $strap right low high
        via_stack $spine_x $low [expr {$spine_x + $::spine_width}] $high 1 2
    }
    lassign [band $::cell(capacitor) timer] low high
    set tap_x [expr {max($riser_x0, $first_row_left + 1.0)}]
    paint_box metal2 $riser_x0 [expr {$column_top - 0.5}] $riser_x1 [expr {$upper_y + $high}]
    paint_box metal2 $riser_x0 [expr {$upper_y + $low}] [expr {$tap_x + $::spine_width}] [expr {$upper_y + $high}]
    via_stack $tap_x [expr {$upper_y + $low}] [expr {$tap_x + $::spine_width}] [expr {$upper_y + $high}] 1 2
    foreach strap $left_timers {
        lassign $strap right low high
        via_stack $riser_x0 $low $riser_x1 $high 1 2
    }
    lassign $end x0 y0 x1 y1
    paint_box metal1 $x0 $y0 $riser_x1 $y1
    via_stack $riser_x0 $y0 $riser_x1 $y1 1 2

    # Labels: the ports on metal 4 at the outer edges of the trunks, level
    # with the middle of the clamp array
    set middle [expr {($array_y0 + $array_y1) / 2.0}]
    label_at VDD metal4 0 [expr {$middle - 1.0}] 1.0 [expr {$middle + 1.0}]
    label_at VSS metal4 [expr {$width - 1.0}] [expr {$middle - 1.0}] $width [expr {$middle + 1.0}]
    label_at timer metal2 $riser_x0 [expr {$column_top + 0.5}] $riser_x1 [expr {$column_top + 1.0}]
    label_at gate metal2 $gate_x [expr {$stub_y - 0.25}] [expr {$gate_x + $::spine_width}] [expr {$stub_y + 0.25}]

    write_cell $cell $out
    return [list $width $height $rows]
}

