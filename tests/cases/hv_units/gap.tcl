# Two hv_inv_unit half a micron apart with no well between them, which the rules must refuse (Magic Tcl, batch)

source [file join [pwd] tests cases hv_units tiling.tcl]

finish gap {
    open_cell gap
    set width [lindex [fixed_size hv_inv_unit] 0]
    place hv_inv_unit 0 2.0 2.0
    place hv_inv_unit 0 [expr {2.0 + $width + 0.5}] 2.0
}
