# Timer capacitor units, 3 by 2, the upper row mirrored (Magic Tcl, batch)

source [file join [pwd] tests cases stack_leaves row.tcl]

finish pcap_array {
    open_cell pcap_array
    lassign [fixed_size pcap_unit] width height
    lassign [band pcap_unit body] body_low body_high
    lassign [band pcap_unit gate] gate_low gate_high
    set x0 2.0
    set y0 2.0
    foreach row {0 1} orientation {0 v} {
        for {set column 0} {$column < 3} {incr column} {
            place pcap_unit $orientation [expr {$x0 + $column * $width}] [expr {$y0 + $row * $height}]
        }
    }

    # The two body bands, at the bottom and the top, joined on metal2 over
    # the right column
    set right [expr {$x0 + 3 * $width}]
    set top [expr {$y0 + 2 * $height}]
    via_stack [expr {$right - 1.0}] [expr {$y0 + $body_low}] [expr {$right - 0.5}] [expr {$y0 + $body_high}] 1 2
    via_stack [expr {$right - 1.0}] [expr {$top - $body_high}] [expr {$right - 0.5}] [expr {$top - $body_low}] 1 2
    paint_box metal2 [expr {$right - 1.0}] [expr {$y0 + $body_low}] [expr {$right - 0.5}] [expr {$top - $body_low}]

    pin timer metal1 $x0 [expr {$y0 + $body_low}] [expr {$x0 + 0.5}] [expr {$y0 + $body_high}]
    pin nbias metal1 $x0 [expr {$y0 + $gate_low}] [expr {$x0 + 0.5}] [expr {$y0 + $gate_high}]
}
