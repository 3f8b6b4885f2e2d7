# Magic's full rules on one layout (Magic Tcl, batch). LAYOUT names the .mag;
# prints a line a rule and the total.

proc drc_count {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    addpath [file join [pwd] layout leaf]
    load [file rootname [file normalize $path]] -silent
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

if {[catch {drc_count $env(LAYOUT)} message]} {
    puts stderr "drc: $message"
    exit 1
}
exit 0
