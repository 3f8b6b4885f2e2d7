# Every ordered pair of inverter units abutted in one row, and pcap units
# in three rows that meet at both band kinds (Magic Tcl, batch)

source [file join [pwd] tests cases stack_leaves row.tcl]

finish abut {
    open_cell abut
    set units {upper_first upper_inv lower_first lower_inv}
    # 17 units that hold each of the 16 ordered pairs once
    set order {0 0 1 1 2 2 3 3 0 2 0 3 1 3 2 1 0}
    set x 2.0
    foreach index $order {
        set leaf [lindex $units $index]
        place $leaf 0 $x 2.0
        set x [expr {$x + [lindex [fixed_size $leaf] 0]}]
    }

    lassign [fixed_size pcap_unit] width height
    set x [expr {$x + 3.0}]
    foreach row {0 1 2} orientation {0 v 0} {
        for {set column 0} {$column < 2} {incr column} {
            place pcap_unit $orientation [expr {$x + $column * $width}] [expr {2.0 + $row * $height}]
        }
    }
}
