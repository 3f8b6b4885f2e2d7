# Magic's full rules on one test tiling (Magic Tcl, batch). DRC_LAYOUT names the .mag.

# Magic makes an empty cell of a file that it cannot read, and an empty
# cell has no errors, so the layout must load as its own cell with paint
proc full_drc {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set name [file rootname [file tail $path]]
    addpath [file join [pwd] layout leaf]
    load [file rootname [file normalize $path]] -silent
    if {[cellname list self] ne $name} {
        error "$path: read as [cellname list self], not $name"
    }
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$path: nothing drawn"
    }
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "Magic has no style drc(full)"
    }
    drc check
    drc catchup
    set total 0
    set lines {}
    foreach {why boxes} [drc listall why] {
        incr total [llength $boxes]
        lappend lines "why [llength $boxes] $why"
    }
    puts "drc $total"
    foreach line $lines {
        puts $line
    }
}

if {[catch {full_drc $env(DRC_LAYOUT)} message]} {
    puts "drc_check: $message"
    exit 1
}
exit 0
