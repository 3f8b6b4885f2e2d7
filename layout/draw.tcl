# Drawing code shared by the floorplans in layout/floorplan (Magic Tcl, batch); sizes in um

set root [pwd]
lappend auto_path [file join $root lib]
package require clampsize

# Leaf bands
# Band edges of the leaves, from the leaf cells in layout/leaf. A band runs
# the full width of its leaf; x ranges are given only for strips and pads.
# stack_inverter gives the four stack inverter units' bands by the names
# that inverter_row reads: vss is their nsrc and vdd their psrc.
# hv_clamp_finger and hv_clamp_tap carry a MASKHINTS_HVI property over their
# whole paint. The thick-oxide marker that Magic grows from the diffusion
# would end across the gate strap, and the kit's deck refuses poly that
# straddles the marker (hvpoly.14). The finger's marker reaches 0.185 um past
# its paint on both sides, as far as the marker grown from its diffusion, so
# that a row ending short of its neighbour leaves no notch under the 0.7 um
# marker spacing (hvi.2a). A row of thick-oxide fingers may hold 12
# between two tap columns (LU.2). A block that ends at the ring holds 12 only
# while the ring's inner edge is at most 1.6 um from its paint, and LU.2 fails
# at 1.75 um.
# hv_inverter gives the bands of clamp_3v3's thick-oxide inverter unit and
# restorer, hv_inv_unit and hv_restorer.
set bands {
    clamp_finger {
        vss {0.0 10.04} vdd {10.44 20.24} gate {20.47 20.84} overhang 0.635
    }
    ring_straight {width 1.0 length 2.0}
    hv_clamp_finger {
        vss {0.0 10.04} vdd {10.44 20.24} gate {20.47 20.84} overhang 0.62
    }
    hv_clamp_tap {vss {0.0 10.04} vdd {10.44 20.24} gate {20.47 20.84} tap_x {1.0 1.31}}
    hv_ring_straight {width 1.0 length 2.0}
    res_segment {pad_x {0.38 0.89} bottom_pad {0.33 2.43} top_pad {8.83 10.93}}
    cap_unit {timer {11.00 11.60} vss {0.0 0.60}}
    inverter {vss {0.0 0.60} out {2.80 3.28} in {5.96 6.44} vdd {11.92 12.52} nwell {6.20 12.52}}
    stack_finger {
        source {0.0 10.04} drain {10.44 20.24} gate {20.47 20.84} overhang 0.635
    }
    stack_tap {source {0.0 10.04} drain {10.44 20.24} gate {20.47 20.84} tap_x {0.905 1.23}}
    nring_straight {width 1.0 length 2.0 nwell {-0.18 1.18}}
    nring_corner {width 1.0 nwell {-0.18 1.18}}
    upper_first {nsrc {0.0 0.60} out {2.80 3.28} in {5.90 6.38} psrc {12.70 13.30} nwell {6.20 13.30}}
    upper_inv {nsrc {0.0 0.60} out {2.80 3.28} in {5.90 6.38} psrc {12.70 13.30} nwell {6.20 13.30}}
    lower_first {nsrc {0.0 0.60} out {2.80 3.28} in {5.90 6.38} psrc {12.70 13.30} nwell {6.20 13.30}}
    lower_inv {nsrc {0.0 0.60} out {2.80 3.28} in {5.90 6.38} psrc {12.70 13.30} nwell {6.20 13.30}}
    pcap_unit {body {0.0 0.60} gate {10.95 11.45}}
    stack_inverter {vss {0.0 0.60} out {2.80 3.28} in {5.90 6.38} vdd {12.70 13.30} nwell {6.20 13.30}}
    hv_inverter {vss {0.0 0.60} out {2.80 3.28} in {5.90 6.38} vdd {11.85 12.50} nwell {6.20 12.50}}
    hv_cap_unit {timer {21.00 21.60} vss {0.0 0.60}}
}

proc band {leaf name} {
    return [dict get $::bands $leaf $name]
}

# Boxes and vias
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[grid $value]um"
}

proc paint_box {layers x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    foreach layer $layers {
        paint $layer
    }
}

# Metal from one level to another with vias between, each via area inset so
# the metal above encloses it.
proc via_stack {x0 y0 x1 y1 from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    paint_box [lrange $metals $from-1 $to-1] $x0 $y0 $x1 $y1
    for {set level $from} {$level < $to} {incr level} {
        paint_box [lindex $vias $level-1] [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] \
            [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    }
}

# Supply trunk on metal 3 and 4 with a via3 array over its whole length
proc trunk {x0 y0 x1 y1} {
    paint_box {metal3 metal4} $x0 $y0 $x1 $y1
    paint_box via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

proc label_at {text layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $text c $layer
}

# Deep n-well
# A dnwell under a p-well box, with the n-well ring that the kit asks for
# around it: the ring covers the dnwell edge from 1.03 um inside to 0.4 um
# outside (nwell.6, nwell.5), so its inner edge is the box. Returns the
# ring's outer box. No p+ implant may cross the dnwell edge (dnwell.5), so
# the pfets of the stack's inverter units start 1.25 um above their n-well
# band's lower edge, past a box that ends there.
set deep_inside 1.03
set deep_outside 0.4

proc deep_well {x0 y0 x1 y1} {
    set inside $::deep_inside
    set ring [deep_well_margin]
    if {min($x1 - $x0, $y1 - $y0) + 2 * $inside < 3.0 - 1e-9} {
        error "a p-well box of [expr {$x1 - $x0}] um by [expr {$y1 - $y0}] um gives a dnwell under 3 um wide (dnwell.2)"
    }
    paint_box dnwell [expr {$x0 - $inside}] [expr {$y0 - $inside}] [expr {$x1 + $inside}] [expr {$y1 + $inside}]
    set outer [lmap value [list [expr {$x0 - $ring}] [expr {$y0 - $ring}] [expr {$x1 + $ring}] [expr {$y1 + $ring}]] {
        grid $value
    }]
    lassign $outer left bottom right top
    paint_box nwell $left $bottom $right $y0
    paint_box nwell $left $y1 $right $top
    paint_box nwell $left $y0 $x0 $y1
    paint_box nwell $x1 $y0 $right $y1
    return $outer
}

# Width of the ring that deep_well draws round its p-well box
proc deep_well_margin {} {
    return [expr {$::deep_inside + $::deep_outside}]
}

# Leaves
proc fixed_size {leaf} {
    variable sizes
    if {![info exists sizes($leaf)]} {
        set sizes($leaf) [clampsize::leaf_box $leaf]
    }
    return $sizes($leaf)
}

# Places a leaf so that its FIXED_BBOX, after the orientation, has its
# lower-left corner at (x, y). Magic's getcell refpoints are in lambda unless
# given in um, and a leaf's paint may not reach its FIXED_BBOX.
proc place {leaf orientation x y} {
    lassign [fixed_size $leaf] width height
    switch -- $orientation {
        0 {set child [list 0 0]}
        v {set child [list 0 $height]}
        h {set child [list $width 0]}
        90 {set child [list $width 0]}
        180 {set child [list $width $height]}
        270 {set child [list 0 $height]}
        default {error "unknown orientation $orientation"}
    }
    lassign $child cx cy
    getcell $leaf $orientation child [um $cx] [um $cy] parent [um $x] [um $y]
}

# Band of a leaf in a row of mirrored row pairs, in top coordinates
proc row_band {leaf name row y0} {
    lassign [fixed_size $leaf] width height
    lassign [band $leaf $name] low high
    set base [expr {$y0 + $row * $height}]
    if {$row % 2} {
        return [list [expr {$base + $height - $high}] [expr {$base + $height - $low}]]
    }
    return [list [expr {$base + $low}] [expr {$base + $high}]]
}

# Finger array
# A row is blocks of at most per_block fingers with a tap column between
# blocks, so no finger is further than LU.2 allows from a p+ tap. Returns the
# x offsets of the finger and tap slots of a full row and the row's length.
proc finger_slots {finger tap count per_block} {
    set pitch [lindex [fixed_size $finger] 0]
    set tap_width [lindex [fixed_size $tap] 0]
    set blocks [expr {int(ceil(double($count) / $per_block))}]
    set fingers {}
    set taps {}
    set x 0.0
    for {set block 0} {$block < $blocks} {incr block} {
        set size [expr {$count / $blocks + ($block < $count % $blocks)}]
        for {set index 0} {$index < $size} {incr index} {
            lappend fingers $x
            set x [expr {$x + $pitch}]
        }
        if {$block < $blocks - 1} {
            lappend taps $x
            set x [expr {$x + $tap_width}]
        }
    }
    return [list $fingers $taps [expr {$x + [band $finger overhang]}]]
}

# Rows come in pairs: the second row of a pair is mirrored about the shared
# gate bus, the next pair meets it at the VSS bands. Returns the array box,
# the row count, the y of every gate bus and the painted end of every row.
proc finger_array {finger tap count rows per_block x0 y0} {
    lassign [fixed_size $finger] pitch height
    set per_row [expr {int(ceil(double($count) / $rows))}]
    lassign [finger_slots $finger $tap $per_row $per_block] fingers taps length
    set overhang [band $finger overhang]

    set left $count
    set gates {}
    set ends {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $height}]
        set orientation [expr {$row % 2 ? "v" : "0"}]
        set here [expr {min($per_row, $left)}]
        foreach x [lrange $fingers 0 $here-1] {
            place $finger $orientation [expr {$x0 + $x}] $y
        }
        set last [lindex $fingers $here-1]
        foreach x $taps {
            if {$x < $last} {
                place $tap $orientation [expr {$x0 + $x}] $y
            }
        }
        incr left -$here
        lappend ends [expr {$x0 + $last + $pitch + $overhang}]
        if {$row % 2 == 0} {
            lappend gates [expr {$y + $height}]
        }
    }
    return [list $x0 $y0 [expr {$x0 + $length}] [expr {$y0 + $rows * $height}] $rows $gates $ends]
}

# Guard ring
# Corners and straight pieces around an inner box whose sides are whole
# pieces long. Returns the outer box.
proc guard_ring {corner straight x0 y0 columns rows} {
    set width [band $straight width]
    set length [band $straight length]
    set x1 [expr {$x0 + $width + $columns * $length}]
    set y1 [expr {$y0 + $width + $rows * $length}]

    foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
        place $corner 0 $x $y
    }
    for {set index 0} {$index < $columns} {incr index} {
        set x [expr {$x0 + $width + $index * $length}]
        place $straight 0 $x $y0
        place $straight 0 $x $y1
    }
    for {set index 0} {$index < $rows} {incr index} {
        set y [expr {$y0 + $width + $index * $length}]
        place $straight 90 $x0 $y
        place $straight 90 $x1 $y
    }
    return [list $x0 $y0 [expr {$x1 + $width}] [expr {$y1 + $width}]]
}

# Frames
# A row drawn in a turned frame (turned 1) is a column: the frame is turned
# a quarter left, so row x runs up the column and row y from the column's
# right side to its left. An unturned frame (turned 0) only moves the row.
# The frame is the lower-left corner, the row height and the turn.
set frame {0 0 0 1}

proc frame_x {y} {
    lassign $::frame left bottom height
    return [expr {$left + $height - $y}]
}

proc frame_point {x y} {
    lassign $::frame left bottom height turned
    if {$turned} {
        return [list [frame_x $y] [expr {$bottom + $x}]]
    }
    return [list [expr {$left + $x}] [expr {$bottom + $y}]]
}

proc frame_box {layers x0 y0 x1 y1} {
    paint_box $layers {*}[frame_point $x0 $y0] {*}[frame_point $x1 $y1]
}

proc frame_label {text layer x0 y0 x1 y1} {
    lassign [frame_point $x0 $y0] ax ay
    lassign [frame_point $x1 $y1] bx by
    label_at $text $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

proc frame_place {leaf x} {
    lassign $::frame left bottom height turned
    if {$turned} {
        place $leaf 270 $left [expr {$bottom + $x}]
    } else {
        place $leaf 0 [expr {$left + $x}] $bottom
    }
}

# Inverter row
# Stages are {leaf count} pairs, all leaves of one band group. They are
# placed from the row's far end back, so the first stage with its
# restorers sits at the far end (the top of a turned column) and the last
# at the start. Each stage's output joins the next stage's input across
# the gap and is labelled with the stage's name. restorer names the leaf
# of the restorers. Returns the row x spans of the first and last stage.
proc inverter_row {stages restorers gap group names {restorer restorer}} {
    set row_height [lindex [fixed_size [lindex $stages 0 0]] 1]
    set restorer_width [lindex [fixed_size $restorer] 0]
    lassign [band $group out] out_low out_high
    lassign [band $group in] in_low in_high
    lassign [band $group vdd] vdd_low vdd_high
    lassign [band $group vss] vss_low vss_high

    set x [inverter_row_width $stages $restorers $gap $restorer]
    set stage 0
    foreach pair $stages {
        lassign $pair leaf count
        incr stage
        set stage_right $x
        if {$stage == 1} {
            for {set index 0} {$index < $restorers} {incr index} {
                set x [expr {$x - $restorer_width}]
                frame_place $restorer $x
            }
        }
        set unit_width [lindex [fixed_size $leaf] 0]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$x - $unit_width}]
            frame_place $leaf $x
        }
        if {$stage == 1} {
            set first [list $x $stage_right]
        }
        set last [list $x $stage_right]

        # Output of this stage into the input of the next, across the gap
        if {$stage < [llength $stages]} {
            set next [expr {$x - $gap}]
            set jumper_left [expr {$x - 0.7}]
            set jumper_right [expr {$x - 0.3}]
            frame_box metal2 $jumper_left $out_low $x $out_high
            frame_box metal2 $jumper_left $out_low $jumper_right $in_high
            frame_box metal2 $next $in_low $jumper_right $in_high
            frame_label [lindex $names $stage-1] metal2 $jumper_left $out_high $jumper_right $in_low
            lassign [band $group nwell] well_low well_high
            frame_box nwell $next $well_low $x $well_high
            frame_box metal1 $next $vdd_low $x $vdd_high
            frame_box metal1 $next $vss_low $x $vss_high
            set x $next
        }
    }
    return [list $first $last]
}

proc inverter_row_width {stages restorers gap {restorer restorer}} {
    set width [expr {$restorers * [lindex [fixed_size $restorer] 0] + ([llength $stages] - 1) * $gap}]
    foreach pair $stages {
        lassign $pair leaf count
        set width [expr {$width + $count * [lindex [fixed_size $leaf] 0]}]
    }
    return $width
}

# Resistor chain
# Segments in series, joined alternately at the bottom and the top.
# Returns the start pad and the end pad as boxes.
proc resistor_chain {count x0 y0} {
    set pitch [lindex [fixed_size res_segment] 0]
    lassign [band res_segment pad_x] pad_left pad_right
    lassign [band res_segment bottom_pad] bottom_low bottom_high
    lassign [band res_segment top_pad] top_low top_high
    for {set index 0} {$index < $count} {incr index} {
        place res_segment 0 [expr {$x0 + $index * $pitch}] $y0
    }
    for {set index 1} {$index < $count} {incr index} {
        if {$index % 2} {
            lassign [list $bottom_low $bottom_high] low high
        } else {
            lassign [list $top_low $top_high] low high
        }
        paint_box metal1 [expr {$x0 + ($index - 1) * $pitch + $pad_left}] [expr {$y0 + $low}] \
            [expr {$x0 + $index * $pitch + $pad_right}] [expr {$y0 + $high}]
    }
    set start [list [expr {$x0 + $pad_left}] [expr {$y0 + $top_low}] \
        [expr {$x0 + $pad_right}] [expr {$y0 + $top_high}]]
    set last [expr {$x0 + ($count - 1) * $pitch}]
    if {$count % 2} {
        lassign [list $bottom_low $bottom_high] low high
    } else {
        lassign [list $top_low $top_high] low high
    }
    set end [list [expr {$last + $pad_left}] [expr {$y0 + $low}] [expr {$last + $pad_right}] [expr {$y0 + $high}]]
    return [list $start $end]
}

# Capacitor array
# Units in mirrored rows, each row filled from the right so that every gate
# strap reaches a spine over the rightmost column. Returns the ranges of
# the two named straps of every row and the array's top.
proc capacitor_array {count columns right y0 {leaf cap_unit} {straps {timer vss}}} {
    lassign [fixed_size $leaf] width height
    set rows [expr {int(ceil(double($count) / $columns))}]
    set ranges {{} {}}
    set left $count
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $height}]
        set here [expr {min($columns, $left)}]
        for {set index 1} {$index <= $here} {incr index} {
            place $leaf [expr {$row % 2 ? "v" : "0"}] [expr {$right - $index * $width}] $y
        }
        incr left -$here
        foreach name $straps slot {0 1} {
            lassign [band $leaf $name] low high
            if {$row % 2} {
                lassign [list [expr {$height - $high}] [expr {$height - $low}]] low high
            }
            lset ranges $slot [concat [lindex $ranges $slot] [list [list $right [expr {$y + $low}] [expr {$y + $high}]]]]
        }
    }
    return [list {*}$ranges [expr {$y0 + $rows * $height}]]
}

# Top cell
proc open_cell {cell} {
    addpath [file join $::root layout leaf]
    load $cell -silent
    snap internal
}

proc write_cell {cell out} {
    box 0 0 0 0
    file mkdir $out
    save [file join $out $cell]
    gds write [file join $out $cell.gds]
}

# The block's size under the engine's report, next to the area row
proc report_area {report spec block width height rows} {
    set spec [clampsize::read_spec $spec]
    set limit "no area row"
    if {[dict exists $spec area_max_um2]} {
        set limit [format "at most %.0f um2 (area row)" [dict get $spec area_max_um2]]
    }
    # A layout redrawn on an old sizing replaces the section it wrote before
    set channel [open $report r]
    set text [read $channel]
    close $channel
    set start [string first "\n## Layout\n" $text]
    if {$start >= 0} {
        set text [string range $text 0 [expr {$start - 1}]]
    }
    set channel [open $report w]
    puts -nonewline $channel $text
    puts $channel ""
    puts $channel "## Layout"
    puts $channel ""
    puts $channel "Tiled by layout/floorplan/$block.tcl from these counts."
    puts $channel ""
    puts $channel "| figure | tiled | limit |"
    puts $channel "|---|---|---|"
    puts $channel [format "| cell area, %.2f um x %.2f um with %d clamp rows | %.0f um2 | %s |" \
        $width $height $rows [expr {$width * $height}] $limit]
    close $channel
}

# A floorplan defines `floorplan {counts out}`, which draws the block and
# returns its width, height and clamp rows, and ends with `tile BLOCK`.
# TILE_COUNTS names the engine's counts and TILE_OUT the folder for
# NAME.mag and NAME.gds.
proc tile {block} {
    global env
    if {[catch {
        set counts [clampsize::read_counts $env(TILE_COUNTS)]
        if {[dict get $counts cell] ne $block} {
            error "$env(TILE_COUNTS) holds the counts of [dict get $counts cell], not of $block"
        }
        lassign [floorplan $counts $env(TILE_OUT)] width height rows
        puts [format "tile: %s is %.2f um by %.2f um, %.0f um2, with %d clamp rows" \
            $block $width $height [expr {$width * $height}] $rows]
        if {[info exists env(TILE_REPORT)]} {
            report_area $env(TILE_REPORT) $env(TILE_SPEC) $block $width $height $rows
        }
    } message]} {
        puts stderr "tile: $message"
        exit 1
    }
    exit 0
}
