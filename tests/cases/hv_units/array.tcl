# Capacitor array of 8 hv_cap_unit in 3 columns, so 3 rows with a short top row (Magic Tcl, batch)

source [file join [pwd] tests cases hv_units tiling.tcl]

finish array {
    open_cell array
    lassign [fixed_size hv_cap_unit] width height
    set right [expr {2.0 + 3 * $width}]
    lassign [capacitor_array 8 3 $right 2.0 hv_cap_unit {timer vss}] timers grounds top

    # Timer spine over the right column into every timer strap, VSS spine
    # beside it into every VSS strap
    set timer_x [expr {$right - $width + 1.0}]
    set vss_x [expr {$right - 2.0}]
    foreach {x straps} [list $timer_x $timers $vss_x $grounds] {
        set low [tcl::mathfunc::min {*}[lmap strap $straps {lindex $strap 1}]]
        set high [tcl::mathfunc::max {*}[lmap strap $straps {lindex $strap 2}]]
        paint_box metal2 $x $low [expr {$x + 0.5}] $high
        foreach strap $straps {
            lassign $strap - low high
            via_stack $x $low [expr {$x + 0.5}] $high 1 2
        }
    }

    lassign [lindex $timers 0] - low high
    pin timer metal2 $timer_x $low [expr {$timer_x + 0.5}] $high
    lassign [lindex $grounds 0] - low high
    pin VSS metal2 $vss_x $low [expr {$vss_x + 0.5}] $high
}
