# Sizing engine of the ankle-clamp supply clamps
package require Tcl 8.6
package provide clampsize 0.1

namespace eval clampsize {
    variable here [file dirname [file normalize [info script]]]
}

source [file join $clampsize::here leaves.tcl]
source [file join $clampsize::here sizing.tcl]
source [file join $clampsize::here netlist.tcl]
