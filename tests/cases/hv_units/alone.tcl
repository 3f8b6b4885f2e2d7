# One leaf alone with a labelled pin on each band; LEAF names it (Magic Tcl, batch)

source [file join [pwd] tests cases hv_units tiling.tcl]

# Band group, and the net and layer of each band
set groups {
    hv_inv_unit {hv_inverter {vss {VSS metal1} out {out metal2} in {in metal2} vdd {VDD metal1}}}
    hv_restorer {hv_inverter {vss {VSS metal1} out {out metal2} in {in metal2} vdd {VDD metal1}}}
    hv_cap_unit {hv_cap_unit {timer {timer metal1} vss {VSS metal1}}}
}

set leaf $env(LEAF)
finish alone_$leaf {
    if {![dict exists $groups $leaf]} {
        error "no bands listed for $leaf"
    }
    open_cell alone_$leaf
    place $leaf 0 2.0 2.0
    lassign [dict get $groups $leaf] group pins
    dict for {name pin} $pins {
        lassign $pin net layer
        lassign [band $group $name] low high
        pin $net $layer 2.0 [expr {2.0 + $low}] 2.5 [expr {2.0 + $high}]
    }
}
