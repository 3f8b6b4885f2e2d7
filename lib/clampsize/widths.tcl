# Width ratio of the stack: the square-law optimum, the optimum on the
# tables and the maximum of a width-ratio sweep

namespace eval clampsize {
    # Top-device shares of the study, 0.20 to 0.80
    variable share_first 0.20
    variable share_step 0.05
    variable share_count 13
    # Sign-off corners of the stack and the tables' corners that match them
    variable width_corners {tt tt_27 ss_cold ss_m40 ss_hot ss_125 ff_cold ff_m40 ff_hot ff_125}
    # The corner the clamp is sized at
    variable width_sizing_corner ss_hot
    variable peak_tie 1e-3

    proc width_shares {} {
        variable share_first
        variable share_step
        variable share_count
        set shares {}
        for {set index 0} {$index < $share_count} {incr index} {
            lappend shares [format %.2f [expr {$share_first + $index * $share_step}]]
        }
        return $shares
    }

    # Square law

    # Sum of 1/z over devices that take the given shares of the total width
    proc inverse_width_sum {shares} {
        set sum 0.0
        set total 0.0
        foreach share $shares {
            if {![plain_number $share] || $share <= 0} {
                fail "width shares: '$share' is no share of the total width"
            }
            set sum [expr {$sum + 1.0 / $share}]
            set total [expr {$total + $share}]
        }
        if {![llength $shares] || abs($total - 1.0) > 1e-9} {
            fail "width shares: '$shares' do not add up to the total width"
        }
        return $sum
    }

    # With every gate at the same level a stack of n devices carries
    # (Vgs - Vt)^2 / (2 sum(1/z)). For a fixed total the sum is least at
    # equal widths, where it is n^2, so this is the current at a split
    # over the current at equal widths.
    proc square_law_ratio {shares} {
        set count [llength $shares]
        return [expr {$count * $count / [inverse_width_sum $shares]}]
    }

    proc square_law_optimum {count} {
        if {![string is integer -strict $count] || $count < 1} {
            fail "a stack of '$count' devices"
        }
        return [lrepeat $count [expr {1.0 / $count}]]
    }

    # Drop in percent below the peak of a two-device stack at a top share
    proc square_law_drop_pct {share} {
        return [expr {100.0 * (1.0 - [square_law_ratio [list $share [expr {1.0 - $share}]]])}]
    }

    # Maximum finder

    # Points are share and current pairs in rising share, one step apart.
    # Steps within peak_tie of the greatest current are taken as equal,
    # because the tables' interpolation and a sweep's convergence cannot
    # tell them apart. Of those the step nearest equal widths is the
    # maximum, and of two equally near it the lower share, so the pick
    # never depends on the last digit of a current. The parabola through
    # the greatest step and its neighbours estimates the peak between
    # steps, and the drops are taken below the greatest step.
    proc sweep_peak {points} {
        variable peak_tie
        if {[llength $points] < 3} {
            fail "width sweep: [llength $points] points, the maximum needs at least 3"
        }
        set shares {}
        set currents {}
        foreach point $points {
            if {[llength $point] < 2} {
                fail "width sweep: point '$point' is no share and current"
            }
            lassign $point share current
            if {![plain_number $share] || ![plain_number $current]} {
                fail "width sweep: point '$point' is no share and current"
            }
            lappend shares [expr {double($share)}]
            lappend currents [expr {double($current)}]
        }
        set step [expr {[lindex $shares 1] - [lindex $shares 0]}]
        for {set index 1} {$index < [llength $shares]} {incr index} {
            set here [expr {[lindex $shares $index] - [lindex $shares $index-1]}]
            if {$step <= 0 || abs($here - $step) > 1e-6} {
                fail "width sweep: shares [join $shares { }] are not in equal rising steps"
            }
        }

        set count [llength $currents]
        set greatest 0
        for {set index 1} {$index < $count} {incr index} {
            if {[lindex $currents $index] > [lindex $currents $greatest]} {
                set greatest $index
            }
        }
        set top [lindex $currents $greatest]
        if {$top <= 0} {
            fail "width sweep: no share carries any current (greatest [format %.4g $top] A)"
        }

        set tied {}
        set pick ""
        for {set index 0} {$index < $count} {incr index} {
            set share [lindex $shares $index]
            if {[lindex $currents $index] < $top * (1.0 - $peak_tie)} continue
            lappend tied [format %.2f $share]
            if {$pick eq "" || abs($share - 0.5) < abs([lindex $shares $pick] - 0.5) - 1e-9} {
                set pick $index
            }
        }

        set fit_share [lindex $shares $greatest]
        set fit_current $top
        set fit interior
        if {$greatest == 0 || $greatest == $count - 1} {
            set fit end
        } else {
            set before [lindex $currents $greatest-1]
            set after [lindex $currents $greatest+1]
            set curvature [expr {$before - 2.0 * $top + $after}]
            if {$curvature < 0} {
                set fit_share [expr {$fit_share + $step * ($before - $after) / (2.0 * $curvature)}]
                set fit_current [expr {$top - ($after - $before) ** 2 / (8.0 * $curvature)}]
            } else {
                set fit flat
            }
        }

        return [dict create share [format %.2f [lindex $shares $pick]] current [lindex $currents $pick] \
            greatest_share [format %.2f [lindex $shares $greatest]] greatest_current $top tied $tied \
            fit $fit fit_share $fit_share fit_current $fit_current \
            drop_low_pct [expr {100.0 * (1.0 - [lindex $currents 0] / $top)}] \
            drop_high_pct [expr {100.0 * (1.0 - [lindex $currents end] / $top)}]]
    }

    # A sweep file: one line a share of width_shares, in order, with the
    # share, the ngspice plot of its op, the stack current in A and mid in
    # V. Every op makes a plot of its own, so a repeated plot name is an op
    # that failed and left the one before it to be printed again.
    proc read_sweep {path} {
        if {![file isfile $path] || [catch {open $path r} channel]} {
            fail "width sweep: cannot read $path"
        }
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set shares [width_shares]
        if {$lines eq {} || $lines eq {{}}} {
            fail "width sweep: $path is empty"
        }
        if {[llength $lines] != [llength $shares]} {
            fail "width sweep: $path has [llength $lines] lines, expected one for each of the [llength $shares] shares [join $shares { }]"
        }
        set points {}
        set plots {}
        for {set index 0} {$index < [llength $lines]} {incr index} {
            set line [lindex $lines $index]
            set share [lindex $shares $index]
            set where "$path line [expr {$index + 1}]"
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4} {
                fail "width sweep: $where: expected share, plot, current and mid, got '$line'"
            }
            lassign $fields read plot current mid
            if {![plain_number $read] || abs($read - $share) > 1e-9} {
                fail "width sweep: $where: share '$read', expected $share"
            }
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $plot]} {
                fail "width sweep: $where: plot '$plot' is not a plot name"
            }
            if {$plot in $plots} {
                fail "width sweep: $where: plot $plot again, so the op at share $share did not run"
            }
            lappend plots $plot
            foreach name {current mid} {
                if {![plain_number [set $name]]} {
                    fail "width sweep: $where: $name '[set $name]' is not a number"
                }
            }
            lappend points [list $share [expr {double($current)}] [expr {double($mid)}]]
        }
        return $points
    }

    # Optimum on the tables

    # Stack current per um of total width at each share, from the tables,
    # with mid solved, each body on its source and both gates on VSS
    proc width_sweep {corner l drop} {
        set points {}
        foreach share [width_shares] {
            lassign [stack_current $corner $l $drop $share [expr {1.0 - $share}]] current mid
            lappend points [list $share $current $mid]
        }
        return $points
    }

    # The tables' sweep and its maximum at every sign-off corner, with VDD
    # at the clamping drop and at the rail
    proc width_study {l drop rail} {
        variable width_corners
        set study {}
        foreach {name corner} $width_corners {
            foreach {supply volts} [list clamping $drop rail $rail] {
                set points [width_sweep $corner $l $volts]
                dict set study $supply $name [dict merge [sweep_peak $points] \
                    [dict create table_corner $corner vdd_v $volts points $points]]
            }
        }
        return $study
    }

    # Leaves of each device at the share that the sizing corner's maximum
    # gives, out of twice the leaves that equal widths would take. The leaf
    # counts hold one count for both devices, so a split off equal widths
    # is refused rather than rounded away.
    proc stack_width_split {study leaves} {
        variable width_sizing_corner
        set peak [dict get $study clamping $width_sizing_corner]
        set share [dict get $peak share]
        set total [expr {2 * $leaves}]
        set top [expr {int(round($share * $total))}]
        set bottom [expr {$total - $top}]
        if {$top != $bottom} {
            fail "the stack current at $width_sizing_corner peaks at a top share of $share, which puts $top of $total leaves on the top device and $bottom on the bottom one; the leaf counts take one count for both devices"
        }
        return [dict create share $share top $top bottom $bottom corner $width_sizing_corner]
    }
}
