# Lower row: the first stage of 2 and the second of 3 units, no deep n-well (Magic Tcl, batch)

source [file join [pwd] tests cases stack_leaves row.tcl]

finish lower_row {
    open_cell lower_row
    set x0 2.0
    set y0 2.0
    set x1 [stage_row [list [lrepeat 2 lower_first] [lrepeat 3 lower_inv]] $x0 $y0]
    row_labels $x0 $x1 $y0 VSS mid
}
