# Inverter row of three stages of 2, 3 and 4 hv_inv_unit, two hv_restorer at the first stage (Magic Tcl, batch)

source [file join [pwd] tests cases hv_units tiling.tcl]

finish row {
    open_cell row
    set x0 2.0
    set y0 2.0
    set stages {{hv_inv_unit 2} {hv_inv_unit 3} {hv_inv_unit 4}}
    set ::frame [list $x0 $y0 [lindex [fixed_size hv_inv_unit] 1] 0]
    inverter_row $stages 2 1.0 hv_inverter {stage1 stage2} hv_restorer
    set x1 [expr {$x0 + [inverter_row_width $stages 2 1.0 hv_restorer]}]

    # The first stage's input at the far end, the last stage's output and
    # the supplies at the start
    lassign [band hv_inverter in] low high
    pin timer metal2 [expr {$x1 - 0.5}] [expr {$y0 + $low}] $x1 [expr {$y0 + $high}]
    lassign [band hv_inverter out] low high
    pin gate metal2 $x0 [expr {$y0 + $low}] [expr {$x0 + 0.5}] [expr {$y0 + $high}]
    lassign [band hv_inverter vss] low high
    pin VSS metal1 $x0 [expr {$y0 + $low}] [expr {$x0 + 0.5}] [expr {$y0 + $high}]
    lassign [band hv_inverter vdd] low high
    pin VDD metal1 $x0 [expr {$y0 + $low}] [expr {$x0 + 0.5}] [expr {$y0 + $high}]
}
