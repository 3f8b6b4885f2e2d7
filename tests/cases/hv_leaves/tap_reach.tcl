# A row of FINGERS thick-oxide fingers, between two tap columns unless TAPS
# is 0, under Magic's full rules (Magic Tcl, batch)

source [file join [pwd] layout draw.tcl]

proc row {fingers taps} {
    open_cell tap_reach
    lassign [fixed_size hv_clamp_finger] pitch
    set x 0.0
    if {$taps} {
        place hv_clamp_tap 0 $x 0
        set x [lindex [fixed_size hv_clamp_tap] 0]
    }
    for {set index 0} {$index < $fingers} {incr index} {
        place hv_clamp_finger 0 $x 0
        set x [expr {$x + $pitch}]
    }
    if {$taps} {
        place hv_clamp_tap 0 $x 0
    }
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    foreach {why boxes} [drc listall why] {
        puts "drc: [llength $boxes] $why"
        incr total [llength $boxes]
    }
    puts "drc: total $total"
}

if {[catch {row $env(FINGERS) $env(TAPS)} message]} {
    puts stderr "tap_reach: $message"
    exit 1
}
exit 0
