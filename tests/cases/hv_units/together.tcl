# The test tilings side by side in one cell, for one run of the kit's KLayout deck (Magic Tcl, batch)

source [file join [pwd] tests cases hv_units tiling.tcl]

# TILINGS names them in order, each placed 20 um right of the last
finish together {
    open_cell together
    addpath $::out_folder
    set x 0.0
    foreach cell $env(TILINGS) {
        if {![file readable [file join $::out_folder $cell.mag]]} {
            error "no tiling $cell in $::out_folder"
        }
        box [um $x] 0um [um $x] 0um
        getcell $cell
        lassign [box values] x0 y0 x1 y1
        puts [format "placed %s at %.3f %.3f %.3f %.3f" $cell [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
            [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        set x [expr {$x1 * 0.005 + 20.0}]
    }
}
