# Upper row: the first stage, a stage of 3 and one of 5 units in a deep n-well (Magic Tcl, batch)

source [file join [pwd] tests cases stack_leaves row.tcl]

finish upper_row {
    open_cell upper_row
    set x0 2.0
    set y0 2.0
    set x1 [stage_row [list upper_first [lrepeat 3 upper_inv] [lrepeat 5 upper_inv]] $x0 $y0]
    row_labels $x0 $x1 $y0 nbias VDD

    # The p-well box keeps the ring 0.34 um from the units' n+ diffusion,
    # which sits 0.135 um inside their ends
    lassign [unit_band nwell $y0] well_low
    deep_well [expr {$x0 - 0.25}] $y0 [expr {$x1 + 0.25}] $well_low
}
