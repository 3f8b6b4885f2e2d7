# Sizing engine of the ankle-clamp supply clamps
package require Tcl 8.6
package provide clampsize 0.1

namespace eval clampsize {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
}

foreach part {leaves sizing netlist spec hbm simulate tables limits engine stack widths report model} {
    source [file join $clampsize::here $part.tcl]
}
