# Floorplan of stack_clamp_3v3 (Magic Tcl, batch); sizes in um

source [file join [pwd] layout draw.tcl]

# Spacing and sizes chosen for the tiling
set edge 0.3
set trunk_width 6.0
set spine_width 0.5
set gate_width 3.0
set nbias_width 3.0
set well_clearance 0.5
set well_enclosure 0.3
set well_gap 4.5
set ring_clearance 1.0
set gate_clearance 1.5
set section_gap 1.0
set deep_gap 5.0
set pwell_margin 0.4
set stage_gap 1.0
set block_fingers 14
set row_fingers 26

# The clamp pair
# Each clamp device is an array of stack_finger rows in its own n-well
# with an n+ ring, the top one left and the bottom one right, and one p+
# ring on VSS goes around both wells. Returns the sizes of one device's
# array, ring and well, with the well's lower-left corner at the origin.
proc device_plan {count} {
    set pairs [expr {max(1, int(ceil($count / (2.0 * $::row_fingers))))}]
    set rows [expr {2 * $pairs}]
    set per_row [expr {int(ceil(double($count) / $rows))}]
    if {($rows - 1) * $per_row >= $count} {
        error "stack_finger $count leaves the last of $rows rows empty"
    }
    set length [lindex [finger_slots stack_finger stack_tap $per_row $::block_fingers] 2]
    set height [lindex [fixed_size stack_finger] 1]
    set ring_width [band nring_straight width]
    set ring_length [band nring_straight length]

    set ring_x0 $::well_enclosure
    set array_x0 [expr {$ring_x0 + $ring_width + $::gate_clearance}]
    set array_y0 [expr {$ring_x0 + $ring_width + $::ring_clearance}]
    set array_x1 [expr {$array_x0 + $length}]
    set array_y1 [expr {$array_y0 + $rows * $height}]
    set columns [expr {int(ceil(($array_x1 + $::ring_clearance - $ring_x0 - $ring_width) / $ring_length))}]
    set ring_rows [expr {int(ceil(($array_y1 + $::ring_clearance - $ring_x0 - $ring_width) / $ring_length))}]
    set ring_x1 [expr {$ring_x0 + 2 * $ring_width + $columns * $ring_length}]
    set ring_y1 [expr {$ring_x0 + 2 * $ring_width + $ring_rows * $ring_length}]
    return [dict create rows $rows per_row $per_row ring_x0 $ring_x0 array_x0 $array_x0 array_y0 $array_y0 \
        columns $columns ring_rows $ring_rows ring_x1 $ring_x1 ring_y1 $ring_y1 \
        well_x1 [expr {$ring_x1 + $::well_enclosure}] well_y1 [expr {$ring_y1 + $::well_enclosure}]]
}

# One device at the well's lower-left corner: the well, its n+ ring and the
# finger rows. Returns the gate bus heights and the painted end of every row.
proc clamp_device {plan count x y} {
    dict with plan {}
    paint_box nwell $x $y [expr {$x + $well_x1}] [expr {$y + $well_y1}]
    guard_ring nring_corner nring_straight [expr {$x + $ring_x0}] [expr {$y + $ring_x0}] $columns $ring_rows
    lassign [finger_array stack_finger stack_tap $count $rows $::block_fingers \
        [expr {$x + $array_x0}] [expr {$y + $array_y0}]] - - - - - gates ends
    return [list $gates $ends]
}

# Rows of a device: their source bands, which face the next pair, run to
# the left, and the drain bands of a pair, joined over its gate bus, to the
# right. The n+ ring is tied to the source bands on its left side, where
# the gate stubs cross it between them.
proc device_stripes {plan x y gates ends source_left drain_right} {
    dict with plan {}
    set x0 [expr {$x + $array_x0}]
    set y0 [expr {$y + $array_y0}]
    set ring_left [expr {$x + $ring_x0}]
    set ring_width [band nring_straight width]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_band stack_finger source $row $y0] low high
        paint_box {metal3 metal4} $source_left $low [lindex $ends $row] $high
        via_stack $ring_left $low [expr {$ring_left + $ring_width}] $high 1 3
    }
    for {set row 0} {$row < $rows} {incr row 2} {
        set low [lindex [row_band stack_finger drain $row $y0] 0]
        set high [lindex [row_band stack_finger drain [expr {$row + 1}] $y0] 1]
        paint_box {metal3 metal4} $x0 $low $drain_right $high
    }
}

# Gate buses into a spine left of the device's ring
proc gate_stubs {plan x gates spine_x} {
    set x0 [expr {$x + [dict get $plan array_x0]}]
    foreach y $gates {
        paint_box metal1 [expr {$x0 - 1.1}] [expr {$y - 0.3}] $x0 [expr {$y + 0.3}]
        via_stack [expr {$x0 - 1.1}] [expr {$y - 0.3}] [expr {$x0 - 0.5}] [expr {$y + 0.3}] 1 2
        paint_box metal2 $spine_x [expr {$y - 0.3}] [expr {$x0 - 0.5}] [expr {$y + 0.3}]
    }
}

# Inverter rows
proc upper_stages {counts} {
    set stages [list [list upper_first [dict get $counts upper_first]]]
    foreach count [dict get $counts upper_inv] {
        lappend stages [list upper_inv $count]
    }
    return $stages
}

proc lower_stages {counts} {
    return [list [list lower_first [dict get $counts lower_first]] [list lower_inv [dict get $counts lower_inv]]]
}

proc row_names {prefix stages} {
    set names {}
    for {set stage 1} {$stage < [llength $stages]} {incr stage} {
        lappend names $prefix$stage
    }
    return $names
}

# Width of a row's first stage
proc first_width {stages} {
    lassign [lindex $stages 0] leaf count
    return [expr {$count * [lindex [fixed_size $leaf] 0]}]
}

# Via stack from metal 1 to 3 at a box, and a metal 3 strap from it to x
proc strap {x0 y0 x1 y1 to} {
    via_stack $x0 $y0 $x1 $y1 1 3
    paint_box metal3 [expr {min($x0, $to)}] $y0 [expr {max($x1, $to)}] $y1
}

proc floorplan {counts out} {
    set cell [dict get $counts cell]
    open_cell $cell

    set drawn [dict get [clampsize::leaf stack_finger clamp] drawn_l]
    if {abs([dict get $counts stack_l] - $drawn) > 1e-9} {
        error "the engine picked a clamp length of [dict get $counts stack_l] um, and stack_finger is drawn at $drawn um"
    }
    set fingers [dict get $counts stack_finger]
    set device [device_plan $fingers]
    set p_width [band ring_straight width]
    set p_length [band ring_straight length]
    set row_height [lindex [fixed_size upper_inv] 1]
    lassign [fixed_size res_segment] segment_width segment_height
    lassign [fixed_size cap_unit] cap_width cap_height
    lassign [fixed_size pcap_unit] pcap_width pcap_height
    set base $::edge

    # Pair: x positions
    set trunk $::trunk_width
    set top_spine [expr {$trunk + 0.6}]
    set ring_x0 [expr {$top_spine + $::gate_width + 0.7}]
    set top_x [expr {$ring_x0 + $p_width + $::well_clearance}]
    set bottom_x [expr {$top_x + [dict get $device well_x1] + $::well_gap}]
    set ring_columns [expr {int(ceil(($bottom_x + [dict get $device well_x1] + $::well_clearance - $ring_x0 - $p_width) / $p_length))}]
    set ring_x1 [expr {$ring_x0 + 2 * $p_width + $ring_columns * $p_length}]

    # Pair: y positions
    set well_y [expr {$base + $p_width + $::well_clearance}]
    set ring_rows [expr {int(ceil(($well_y + [dict get $device well_y1] + $::well_clearance - $base - $p_width) / $p_length))}]
    set ring_y1 [expr {$base + 2 * $p_width + $ring_rows * $p_length}]

    # Clamp devices in their wells, the p+ ring round both
    lassign [clamp_device $device $fingers $top_x $well_y] top_gates top_ends
    lassign [clamp_device $device $fingers $bottom_x $well_y] bottom_gates bottom_ends
    guard_ring ring_corner ring_straight $ring_x0 $base $ring_columns $ring_rows
    set array_y0 [expr {$well_y + [dict get $device array_y0]}]
    set array_y1 [expr {$array_y0 + [dict get $device rows] * [lindex [fixed_size stack_finger] 1]}]

    # mid bus between the devices, the VSS trunk right of the pair
    set mid_left [expr {[tcl::mathfunc::max {*}$top_ends] + 0.4}]
    set bottom_array_x0 [expr {$bottom_x + [dict get $device array_x0]}]
    set mid_right [expr {$bottom_array_x0 - 0.4}]
    set bottom_spine [expr {$bottom_x + [dict get $device ring_x0] - 0.3 - $::gate_width}]

    # Lower row above the pair: its last stage at the left next to the
    # gate_bottom spine, its first stage under the nbias spine, which stays
    # clear of the VSS trunk
    set lower [lower_stages $counts]
    set lower_y [expr {$ring_y1 + $::section_gap}]
    set lower_x [expr {$bottom_spine + $::gate_width + 0.8}]
    set lower_length [inverter_row_width $lower 0 $::stage_gap]
    set nbias_x [expr {$lower_x + $lower_length - [first_width $lower] / 2.0 - $::nbias_width / 2.0}]
    set vss_left [expr {max([tcl::mathfunc::max {*}$bottom_ends] + 0.4, $nbias_x + $::nbias_width + 0.5)}]
    device_stripes $device $top_x $well_y $top_gates $top_ends $trunk $mid_left
    device_stripes $device $bottom_x $well_y $bottom_gates $bottom_ends $mid_left $vss_left
    gate_stubs $device $top_x $top_gates $top_spine
    gate_stubs $device $bottom_x $bottom_gates $bottom_spine

    # p+ ring tied to VSS along its right side
    via_stack [expr {$ring_x1 - $p_width}] [expr {$base + $p_width}] $ring_x1 [expr {$ring_y1 - $p_width}] 1 3

    # Lower row
    set ::frame [list $lower_x $lower_y $row_height 0]
    lassign [inverter_row $lower 0 $::stage_gap stack_inverter [row_names lower $lower]] - lower_last
    set lower_end [expr {$lower_x + $lower_length}]
    set vss_via [expr {max($vss_left + 0.3, $lower_end + 0.5, $nbias_x + $::nbias_width + 0.5)}]
    set lower_top [expr {$lower_y + max($row_height, [lindex [fixed_size res_segment] 1])}]

    # Tie of mid to nbias left of the lower row, its mid end under the bus
    lassign [band res_segment pad_x] pad_left pad_right
    set tie_count [dict get $counts tie_segment]
    set tie_x [expr {$mid_left + 0.5 - ($tie_count - 1) * $segment_width - $pad_left}]
    lassign [resistor_chain $tie_count $tie_x $lower_y] tie_nbias tie_mid
    via_stack {*}$tie_mid 1 3

    # Upper row in its deep well above, its last stage at the left next to
    # the gate_top spine
    set upper [upper_stages $counts]
    set upper_length [inverter_row_width $upper 0 $::stage_gap]
    lassign [band stack_inverter nwell] well_low well_high
    set margin [expr {[deep_well_margin] + $::pwell_margin}]
    set upper_x [expr {$top_spine + $::gate_width + 0.5 + $margin}]
    set upper_y [expr {$lower_top + $::deep_gap + $margin}]
    lassign [deep_well [expr {$upper_x - $::pwell_margin}] [expr {$upper_y - $::pwell_margin}] \
        [expr {$upper_x + $upper_length + $::pwell_margin}] [expr {$upper_y + $well_low}]] \
        deep_x0 deep_y0 deep_x1 deep_y1
    set ::frame [list $upper_x $upper_y $row_height 0]
    lassign [inverter_row $upper 0 $::stage_gap stack_inverter [row_names upper $upper]] - upper_last
    set upper_end [expr {$upper_x + $upper_length}]
    set timer_x [expr {$nbias_x - 0.9}]
    if {$upper_end + 1.0 > $timer_x} {
        error "the upper row reaches past the timer spine"
    }
    set top [expr {max($deep_y1, $upper_y + $row_height)}]

    # nbias capacitor right above the upper row, whose nfets' charge it takes
    # up at the start of a discharge; its gate spine over the right column
    # on the nbias spine
    set cap_right [expr {$nbias_x - 1.0 + $cap_width}]
    set cap_columns [expr {int(floor(($cap_right - $::edge) / $cap_width))}]
    set cap_y [expr {$top + $::section_gap}]
    lassign [capacitor_array [dict get $counts cap_unit] $cap_columns $cap_right $cap_y] cap_gates cap_grounds cap_top

    # Levels above: the timer chain with the timer capacitor, then the divider
    set chain_y [expr {$cap_top + $::section_gap}]
    set chain_x 1.5
    lassign [resistor_chain [dict get $counts res_segment] $chain_x $chain_y] timer_start timer_end
    set pcap_right [expr {$nbias_x - 1.0 + $pcap_width}]
    set pcap_columns [expr {min([dict get $counts pcap_unit], \
        int(floor(($pcap_right - [lindex $timer_end 2] - 1.0) / $pcap_width)))}]
    if {$pcap_columns < 1} {
        error "no room for the timer capacitor right of the timer chain"
    }
    lassign [capacitor_array [dict get $counts pcap_unit] $pcap_columns $pcap_right $chain_y pcap_unit {gate body}] \
        pcap_gates pcap_bodies pcap_top

    set divider_y [expr {max($pcap_top, $chain_y + $segment_height) + $::section_gap}]
    set upper_count [dict get $counts divider_upper]
    if {$upper_count % 2} {
        error "the divider's nbias joint is a top pad only for an even upper half, not $upper_count segments"
    }
    set divider_count [expr {$upper_count + [dict get $counts divider_lower]}]
    set divider_x [expr {$nbias_x - ($upper_count + 0.5 * ([dict get $counts divider_lower] - 1)) * $segment_width}]
    lassign [resistor_chain $divider_count $divider_x $divider_y] divider_start divider_end
    set divider_top [expr {$divider_y + $segment_height}]

    set width [expr {max($ring_x1, $vss_left + $trunk, $cap_right, $pcap_right, $vss_via + 1.4) + $::edge}]
    set height [expr {$divider_top + $::edge}]

    # Trunks: metal 3 and 4 beside the pair, where the clamp current flows,
    # and metal 3 alone above it
    trunk 0 0 $trunk $ring_y1
    trunk $vss_left 0 $width $ring_y1
    paint_box metal3 0 $ring_y1 $trunk $divider_top
    paint_box metal3 $vss_left $ring_y1 $width $height
    paint_box metal3 [expr {$cap_right - 3.6}] $cap_y $width $cap_top

    # mid bus from the pair up over the lower row's start and the tie's end
    paint_box {metal3 metal4} $mid_left $array_y0 $mid_right $lower_top
    lassign [band stack_inverter vdd] vdd_low vdd_high
    lassign [band stack_inverter vss] vss_low vss_high
    lassign [band stack_inverter out] out_low out_high
    lassign [band stack_inverter in] in_low in_high
    via_stack $lower_x [expr {$lower_y + $vdd_low}] [expr {min($lower_x + 1.4, $mid_right - 0.2)}] \
        [expr {$lower_y + $vdd_high}] 1 3

    # VSS: the lower row's rail, the divider's end and the capacitor units
    paint_box metal1 $lower_end [expr {$lower_y + $vss_low}] [expr {$vss_via + 1.4}] [expr {$lower_y + $vss_high}]
    via_stack $vss_via [expr {$lower_y + $vss_low}] [expr {$vss_via + 1.4}] [expr {$lower_y + $vss_high}] 1 3
    strap {*}$divider_end $vss_left
    foreach range $cap_grounds {
        lassign $range right low high
        via_stack [expr {$right - 3.5}] $low [expr {$right - 0.3}] $high 1 3
    }

    # VDD: the upper row's rail, the timer chain's and the divider's starts
    paint_box metal1 0.3 [expr {$upper_y + $vdd_low}] $upper_x [expr {$upper_y + $vdd_high}]
    via_stack 0.3 [expr {$upper_y + $vdd_low}] [expr {$trunk - 0.3}] [expr {$upper_y + $vdd_high}] 1 3
    lassign $timer_start x0 y0 x1 y1
    paint_box metal1 [expr {$chain_x - 1.2}] $y0 $x1 $y1
    via_stack [expr {$chain_x - 1.2}] $y0 [expr {$chain_x + 0.2}] $y1 1 3
    strap {*}$divider_start 0

    # Gate spines
    set gate_low [expr {[lindex $top_gates 0] - 0.3}]
    set top_stub [expr {$upper_y + ($out_low + $out_high) / 2.0}]
    paint_box metal2 $top_spine $gate_low [expr {$top_spine + $::gate_width}] [expr {$top_stub + 0.25}]
    paint_box metal2 $top_spine [expr {$top_stub - 0.25}] [expr {$upper_x + 0.5}] [expr {$top_stub + 0.25}]
    set bottom_stub [expr {$lower_y + ($out_low + $out_high) / 2.0}]
    paint_box metal2 $bottom_spine $gate_low [expr {$bottom_spine + $::gate_width}] [expr {$bottom_stub + 0.25}]
    paint_box metal2 $bottom_spine [expr {$bottom_stub - 0.25}] [expr {$lower_x + 0.5}] [expr {$bottom_stub + 0.25}]

    # Metal 3 over the rows, so that the last stages reach the clamp gates
    # and the upper row's nfets reach the nbias capacitor through little
    # resistance: over each last stage's output, under the upper row's
    # nbias rail, and under the lower row's VSS rail into the VSS trunk.
    # The lower row's start lies under the mid bus, which its straps keep
    # clear of.
    set clear [expr {$mid_right + 0.4}]
    lassign $upper_last x0 x1
    paint_box metal3 $top_spine [expr {$upper_y + $out_low - 0.6}] [expr {$upper_x + $x1}] [expr {$upper_y + $out_high + 0.6}]
    via_stack [expr {$upper_x + $x0}] [expr {$upper_y + $out_low}] [expr {$upper_x + $x1}] [expr {$upper_y + $out_high}] 2 3
    via_stack $top_spine [expr {$upper_y + $out_low}] [expr {$top_spine + $::gate_width}] [expr {$upper_y + $out_high}] 2 3
    lassign $lower_last x0 x1
    paint_box metal3 $clear [expr {$lower_y + $out_low - 0.6}] [expr {$lower_x + $x1}] [expr {$lower_y + $out_high + 0.6}]
    via_stack $clear [expr {$lower_y + $out_low}] [expr {$lower_x + $x1}] [expr {$lower_y + $out_high}] 2 3
    paint_box metal3 $upper_x [expr {$upper_y - 2.5}] [expr {$nbias_x + $::nbias_width}] [expr {$upper_y + $vss_high}]
    via_stack $upper_x [expr {$upper_y + $vss_low}] $upper_end [expr {$upper_y + $vss_high}] 1 3
    via_stack $nbias_x [expr {$upper_y - 2.5}] [expr {$nbias_x + $::nbias_width}] [expr {$upper_y + $vss_high}] 2 3
    paint_box metal3 $clear [expr {$lower_y - 0.5}] $vss_left [expr {$lower_y + $vss_high}]
    via_stack $clear [expr {$lower_y + $vss_low}] $lower_end [expr {$lower_y + $vss_high}] 1 3

    lassign [band res_segment top_pad] pad_low pad_high
    set nbias_top [expr {$divider_y + $pad_high}]

    # nbias: spine from the lower row's first stage up over the right
    # columns of both capacitors, into the upper row's rail, the divider's
    # middle joint and the tie's end
    paint_box metal2 $nbias_x [expr {$lower_y + $in_low}] [expr {$nbias_x + $::nbias_width}] $nbias_top
    foreach range [concat $cap_gates $pcap_gates] {
        lassign $range right low high
        via_stack $nbias_x $low [expr {$nbias_x + $::nbias_width}] $high 1 2
    }
    paint_box metal1 $upper_end [expr {$upper_y + $vss_low}] [expr {$nbias_x + $::nbias_width}] [expr {$upper_y + $vss_high}]
    via_stack $nbias_x [expr {$upper_y + $vss_low}] [expr {$nbias_x + $::nbias_width}] [expr {$upper_y + $vss_high}] 1 2
    set joint_x [expr {$divider_x + ($upper_count - 1) * $segment_width + $pad_left}]
    via_stack $joint_x [expr {$divider_y + $pad_low}] [expr {$joint_x + 0.5}] [expr {$divider_y + $pad_high}] 1 2
    paint_box metal2 $joint_x [expr {$divider_y + $pad_low}] [expr {$nbias_x + $::nbias_width}] [expr {$divider_y + $pad_high}]
    lassign $tie_nbias x0 y0 x1 y1
    if {$x0 < $upper_x + 0.5 || $x1 > $upper_end - 0.5} {
        error "the tie's nbias end is not under the upper row's rail"
    }
    via_stack $x0 $y0 $x1 $y1 1 2
    paint_box metal2 $x0 $y0 $x1 [expr {$upper_y + $vss_high}]
    via_stack $x0 [expr {$upper_y + $vss_low}] $x1 [expr {$upper_y + $vss_high}] 1 2

    # Timer: spine over the timer capacitor's bodies, down into the upper
    # row's first stage and across to the timer chain's end
    set body_low [tcl::mathfunc::min {*}[lmap range $pcap_bodies {lindex $range 1}]]
    set body_high [tcl::mathfunc::max {*}[lmap range $pcap_bodies {lindex $range 2}]]
    set timer_stub [expr {$upper_y + ($in_low + $in_high) / 2.0}]
    paint_box metal2 $timer_x [expr {$timer_stub - 0.25}] [expr {$timer_x + $::spine_width}] $body_high
    paint_box metal2 [expr {$upper_end - 0.5}] [expr {$timer_stub - 0.25}] $timer_x [expr {$timer_stub + 0.25}]
    foreach range $pcap_bodies {
        lassign $range right low high
        via_stack $timer_x $low [expr {$timer_x + $::spine_width}] $high 1 2
    }
    lassign $timer_end x0 y0 x1 y1
    via_stack $x0 $y0 $x1 $y1 1 2
    paint_box metal2 $x0 $y0 $timer_x $y1

    # Labels: the ports on metal 4 at the outer edges of the trunks, level
    # with the middle of the clamp arrays, and the inner nets on their spines
    set middle [expr {($array_y0 + $array_y1) / 2.0}]
    label_at VDD metal4 0 [expr {$middle - 1.0}] 1.0 [expr {$middle + 1.0}]
    label_at VSS metal4 [expr {$width - 1.0}] [expr {$middle - 1.0}] $width [expr {$middle + 1.0}]
    label_at mid metal4 $mid_left [expr {$middle - 1.0}] $mid_right [expr {$middle + 1.0}]
    label_at gate_top metal2 $top_spine $middle [expr {$top_spine + $::gate_width}] [expr {$middle + 0.5}]
    label_at gate_bottom metal2 $bottom_spine $middle [expr {$bottom_spine + $::gate_width}] [expr {$middle + 0.5}]
    label_at nbias metal2 $nbias_x [expr {$timer_stub + 1.0}] [expr {$nbias_x + $::nbias_width}] [expr {$timer_stub + 1.5}]
    label_at timer metal2 $timer_x [expr {$timer_stub + 1.0}] [expr {$timer_x + $::spine_width}] [expr {$timer_stub + 1.5}]

    write_cell $cell $out
    return [list $width $height [dict get $device rows]]
}

tile stack_clamp_3v3
