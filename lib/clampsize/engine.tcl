# Sizing of clamp_1v2 from its specification and the device tables

namespace eval clampsize {
    # Corners of the engine's closing runs: the slow hot corner for the
    # peak, the fast hot one for the on-time, and the fast cold one, where
    # a clamp too small for 4 kV switched off in the middle of the pulse
    variable closing_corners {
        ss_hot {process ss res high cap high temp 125}
        ff_hot {process ff res low cap low temp 125}
        ff_cold {process ff res low cap low temp -40}
    }
    variable closing_rounds 8
    variable growth 1.2

    # Resistance of the xhigh_po body over temperature from its model card
    # (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C). ngspice leaves
    # this out, so the engine applies it to the tables' flat R.
    proc resistor_temperature_factor {res temp} {
        set sheet [dict get {low 1700.0 nom 2000.0 high 2300.0} $res]
        set tc1 [expr {-1.47e-3 - 5e-7 * $sheet}]
        set tc2 2.7e-6
        set delta [expr {$temp - 25.0}]
        return [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
    }

    proc segment_resistance_at {res temp} {
        return [expr {[segment_resistance $res $temp] * [resistor_temperature_factor $res $temp]}]
    }

    # Time for the timer node to charge from 0 to a threshold through R:
    # t = R * integral of C(v) / (vdd - v) dv, with C(v) of one capacitor unit.
    proc charge_time {corner resistance vdd threshold} {
        set steps 200
        set sum 0.0
        for {set index 0} {$index < $steps} {incr index} {
            set v [expr {($index + 0.5) * $threshold / $steps}]
            set sum [expr {$sum + [capacitance $corner $v] / ($vdd - $v)}]
        }
        return [expr {$resistance * $sum * $threshold / $steps}]
    }

    # Timer resistor and capacitor
    # R: the leak across the capacitor, times its margin, must leave the
    # unrestored timer node above the highest first-stage threshold, with R
    # at res high and -40 C.
    # C: the on-time at ff, res low and 125 C must meet the specification.
    proc size_timer {spec} {
        set vdd [dict get $spec vdd]
        set margins [dict get $spec margins]
        set leak [expr {[dict get $spec leak_ua] * [dict get $margins leak] * 1e-6}]
        set pfet_length [dict get [leaf inv_unit pfet] l]

        lassign [worst max [list switching_threshold] $pfet_length] threshold threshold_corner
        set room [expr {$vdd - $threshold - [dict get $margins restorer_v]}]
        set cold [segment_resistance_at high -40]
        if {$leak > 0} {
            set segments [expr {int(floor($room / ($leak * $cold)))}]
        } else {
            set segments 20
        }
        if {$segments < 1} {
            fail "the leak of [dict get $spec leak_ua] uA times [dict get $margins leak] leaves no room for one timer resistor segment ([format %.0f $cold] ohm at res high, -40 C) below the [format %.3f $threshold] V threshold at $threshold_corner"
        }

        set hot_corner ff_125
        set hot [expr {$segments * [segment_resistance_at low 125]}]
        set switching [switching_threshold $hot_corner $pfet_length]
        set unit_time [charge_time $hot_corner $hot $vdd $switching]
        set target [expr {[dict get $spec on_time_min_us] * 1e-6 * [dict get $margins on_time]}]
        set units [expr {int(ceil($target / $unit_time))}]

        return [dict create segments $segments units $units leak $leak \
            threshold $threshold threshold_corner $threshold_corner \
            resistance_cold [expr {$segments * $cold}] resistance_hot $hot \
            timer_drop [expr {$leak * $segments * $cold}] \
            on_time_estimate [expr {$units * $unit_time}]]
    }

    # Restorer: enough pull-up at every corner to hold the timer node within
    # the specification's drop while the leak flows
    proc size_restorer {spec} {
        set vdd [dict get $spec vdd]
        set drop [expr {$vdd - [dict get $spec timer_min]}]
        set need [expr {[dict get $spec leak_ua] * 1e-6 * [dict get $spec margins restorer_current]}]
        set device [leaf restorer restorer]
        set width [expr {[dict get $device w] * [dict get $device fingers]}]
        lassign [worst min [list current restorer] [dict get $device l] $vdd $drop] per_um corner
        set count [expr {max(1, int(ceil($need / ($per_um * $width))))}]
        return [dict create count $count current [expr {$count * $width * $per_um}] corner $corner]
    }

    # Discharge path in series with the clamp for a number of leaves
    proc bus_resistance {spec leaves} {
        return [expr {[dict get $spec bus wiring_ohm] + [dict get $spec bus leaf_ohm] / double($leaves)}]
    }

    # Clamp width from its drive at ss and 125 C: the peak current at the
    # allowed drop, less what the bus takes
    proc size_clamp {spec target current} {
        set device [leaf clamp_finger clamp]
        set leaves 1
        # The bus depends on the leaf count, so a few passes settle both
        for {set pass 0} {$pass < 5} {incr pass} {
            set drop [expr {$target - $current * [bus_resistance $spec $leaves]}]
            if {$drop <= 0} {
                set leaves [expr {$leaves * 2}]
                continue
            }
            set reach [expr {min($drop, [current_reach clamp ss_125 [dict get $device l]])}]
            set per_um [current clamp ss_125 [dict get $device l] $reach $reach]
            set leaves [whole [expr {$current / $per_um}] [leaf_width clamp_finger clamp]]
        }
        if {$drop <= 0} {
            fail "the bus alone takes more than the allowed peak of [format %.3f $target] V at [format %.3f $current] A"
        }
        return [dict create leaves $leaves per_um $per_um drop $drop]
    }

    # First clamp width: the widest of every HBM row at each edge, each row
    # at its own peak limit times the margin
    proc size_clamp_rows {spec} {
        set widest {}
        dict for {row currents} [hbm_currents $spec] {
            set target [expr {[dict get $spec hbm_rows $row peak_vdd_max] * [dict get $spec margins peak_vdd]}]
            dict for {inductance peak} $currents {
                set current [lindex $peak 0]
                set clamp [size_clamp $spec $target $current]
                if {![dict size $widest] || [dict get $clamp leaves] > [dict get $widest leaves]} {
                    set widest [dict merge $clamp [dict create row $row inductance_uh $inductance \
                        current $current target $target]]
                }
            }
        }
        return $widest
    }

    # Last stage: the clamp gate charged within 2 ns at ss and 125 C, to the
    # leaf set's gate voltage from its pull-up's drive
    proc size_stage {clamp_leaves} {
        set clamp [leaf clamp_finger clamp]
        set pfet [leaf inv_unit pfet]
        set gate [expr {$clamp_leaves * [leaf_width clamp_finger clamp] \
            * [summary clamp ss_125 [dict get $clamp l] cgg_per_um]}]
        set drive [leaf_setting stage]
        dict with drive {}
        set per_um [current inv_pfet ss_125 [dict get $pfet l] $vgs $vds]
        set width [expr {$gate * $gate_v / ($per_um * 2e-9)}]
        return [whole $width [leaf_width inv_unit pfet]]
    }

    # Standby current at a corner: in steady state the chain's pfets and
    # nfets alternate off, and the clamp is off with the supply across it
    proc standby_current {counts {corner ff_125}} {
        set clamp [leaf clamp_finger clamp]
        set pfet [leaf inv_unit pfet]
        set nfet [leaf inv_unit nfet]
        set total [expr {[dict get $counts clamp_finger] * [leaf_width clamp_finger clamp] \
            * [summary clamp $corner [dict get $clamp l] ioff_per_um]}]
        set stage 0
        foreach units [dict get $counts inv_unit] {
            incr stage
            if {$stage % 2} {
                set off [expr {$units * [leaf_width inv_unit pfet] * [summary inv_pfet $corner [dict get $pfet l] ioff_per_um]}]
            } else {
                set off [expr {$units * [leaf_width inv_unit nfet] * [summary inv_nfet $corner [dict get $nfet l] ioff_per_um]}]
            }
            set total [expr {$total + $off}]
        }
        return $total
    }

    # The edges that an hbm run printed must be the specification's
    proc check_edges {spec printed folder} {
        set edges [dict get $spec hbm inductance_uh]
        set same [expr {[llength $printed] == [llength $edges]}]
        foreach value $printed edge $edges {
            if {$same && abs($value - $edge) > 1e-6 * $edge} {
                set same 0
            }
        }
        if {!$same} {
            fail "the hbm bench in $folder ran edges of [join $printed {, }] uH, the specification lists [join $edges {, }] uH"
        }
        return $edges
    }

    # Peak VDD of each HBM row at every edge, the timer's peak, and the
    # on-time, of one sizing at the closing corners, from the hbm and step
    # benches on the schematic with the bus model in series. Keys of the
    # peaks are the corner and the edge's inductance in uH.
    # The hbm runs of every HBM row and the step run at each closing corner
    proc closing_jobs {spec cell netlist folder} {
        variable closing_corners
        variable root
        set benches [file join $root benches $cell]
        set jobs {}
        dict for {name corner} $closing_corners {
            dict for {row values} [dict get $spec hbm_rows] {
                lappend jobs [dict create bench [file join $benches hbm.spice] corner $corner \
                    parameters [dict create vdd [dict get $spec vdd] hbm_kv [dict get $values level_kv]] \
                    netlist $netlist folder [file join $folder hbm_${row}_$name]]
            }
            lappend jobs [dict create bench [file join $benches step.spice] corner $corner \
                parameters [dict create vdd [dict get $spec vdd]] netlist $netlist folder [file join $folder step_$name]]
        }
        return $jobs
    }

    proc closing_figures {spec counts folder} {
        variable closing_corners
        file mkdir $folder
        set netlist [file join $folder [dict get $counts cell].spice]
        write_text $netlist [netlist $counts "" [bus_resistance $spec [dict get $counts clamp_finger]]]
        run_benches [closing_jobs $spec [dict get $counts cell] $netlist $folder]

        set peaks {}
        set timer_peaks {}
        set on_times {}
        dict for {name corner} $closing_corners {
            dict for {row values} [dict get $spec hbm_rows] {
                set run [file join $folder hbm_${row}_$name]
                set series [bench_series $run {edge_uh vdd_peak_v timer_peak_v}]
                set edges [check_edges $spec [dict get $series edge_uh] $run]
                foreach edge $edges peak [dict get $series vdd_peak_v] timer [dict get $series timer_peak_v] {
                    dict set peaks $row "$name $edge" $peak
                    dict set timer_peaks $row "$name $edge" $timer
                }
            }
            set step [bench_result [file join $folder step_$name] {on_time_us}]
            # ngspice's R is flat over temperature; the model card's is not
            set factor [resistor_temperature_factor [dict get $corner res] [dict get $corner temp]]
            dict set on_times $name [expr {[dict get $step on_time_us] * $factor}]
        }
        return [dict create peaks $peaks timer_peaks $timer_peaks on_times $on_times]
    }

    # Worst peak of each HBM row against its limit times the margin, and
    # the row with the least margin
    proc judge_rows {spec peaks} {
        set rows {}
        set ratios {}
        dict for {row values} [dict get $spec hbm_rows] {
            if {![dict exists $peaks $row]} {
                fail "no closing figures of the HBM row $row"
            }
            set limit [expr {[dict get $values peak_vdd_max] * [dict get $spec margins peak_vdd]}]
            lassign [worst_of max [dict get $peaks $row]] peak where
            dict set rows $row [dict create peak $peak where $where limit $limit met [expr {$peak <= $limit}]]
            dict set ratios $row [expr {$peak / $limit}]
        }
        lassign [worst_of max $ratios] - binding
        return [list $rows $binding]
    }

    # One closing evaluation of a sizing, judged, with the peak ratio of its
    # binding row
    proc closing_round {spec counts folder} {
        return [judge_round $spec $counts [closing_figures $spec $counts $folder]]
    }

    proc judge_round {spec counts figures} {
        lassign [judge_rows $spec [dict get $figures peaks]] rows binding
        lassign [worst_of min [dict get $figures on_times]] on_time on_corner
        set ratio [expr {[dict get $rows $binding peak] / [dict get $rows $binding limit]}]
        set peaks_met [dict get $rows $binding met]
        dict for {row result} $rows {
            set peaks_met [expr {$peaks_met && [dict get $result met]}]
        }
        set met [expr {$peaks_met && $on_time >= [on_time_target $spec]}]
        return [dict create counts $counts rows $rows binding $binding ratio $ratio \
            peaks_met $peaks_met met $met \
            peaks [dict get $figures peaks] timer_peaks [dict get $figures timer_peaks] \
            on_times [dict get $figures on_times] on_time $on_time on_corner $on_corner tried {}]
    }

    proc on_time_target {spec} {
        return [expr {[dict get $spec on_time_min_us] * [dict get $spec margins on_time]}]
    }

    # Sizings to try after a round that missed. A peak too high grows the
    # clamp, once with the last stage as it is and once with the stage grown
    # too, because a larger stage loads the clamp gate with its drain and
    # can raise the peak of a fast edge. An on-time too short grows the
    # capacitor in each.
    proc closing_candidates {spec entry} {
        variable growth
        set counts [dict get $entry counts]
        if {[dict get $entry peaks_met]} {
            set candidates [list $counts]
        } else {
            dict set counts clamp_finger [expr {int(ceil([dict get $counts clamp_finger] * $growth))}]
            set stages [dict get $counts inv_unit]
            set grown [dict replace $counts inv_unit \
                [lreplace $stages end end [expr {int(ceil([lindex $stages end] * $growth))}]]]
            set candidates [list $counts $grown]
        }
        set on_time [dict get $entry on_time]
        if {$on_time < [on_time_target $spec]} {
            set candidates [lmap counts $candidates {
                dict replace $counts cap_unit \
                    [expr {int(ceil([dict get $counts cap_unit] * [on_time_target $spec] / $on_time * 1.05))}]
            }]
        }
        return $candidates
    }

    # Closing rounds: after a round that misses, every candidate sizing is
    # simulated and the one with the least peak ratio is kept, the first on
    # a tie. A kind of stack_ takes the stack's rounds and candidates.
    proc close_sizing {spec counts folder {kind ""}} {
        variable closing_rounds
        set entry [${kind}closing_round $spec $counts [file join $folder round1]]
        dict set entry round 1
        set history [list $entry]
        for {set round 2} {![dict get $entry met] && $round <= $closing_rounds} {incr round} {
            set best {}
            set tried {}
            set index 0
            foreach candidate [${kind}closing_candidates $spec $entry] {
                set result [${kind}closing_round $spec $candidate [file join $folder round${round}_[incr index]]]
                lappend tried [dict create counts $candidate ratio [dict get $result ratio]]
                if {$best eq "" || [dict get $result ratio] < [dict get $best ratio]} {
                    set best $result
                }
            }
            set entry [dict replace $best round $round tried $tried]
            lappend history $entry
        }
        if {[dict get $entry met]} {
            return [dict create counts [dict get $entry counts] history $history]
        }
        fail "closing runs did not converge in $closing_rounds rounds: [join [${kind}closing_missed $spec $entry] {, }]"
    }

    proc closing_missed {spec entry} {
        set missed {}
        dict for {row result} [dict get $entry rows] {
            if {![dict get $result met]} {
                lappend missed "$row [format %.3f [dict get $result peak]] V at [dict get $result where] uH (at most [format %.3f [dict get $result limit]])"
            }
        }
        if {[dict get $entry on_time] < [on_time_target $spec]} {
            lappend missed "on-time [format %.3f [dict get $entry on_time]] us at [dict get $entry on_corner] (at least [on_time_target $spec])"
        }
        return $missed
    }

    # Standby at the worst of the fifteen corners of the tables. The
    # inverter's off pfet leaks most at fs and 125 C, where the sign-off
    # does not run.
    proc check_standby {spec counts} {
        lassign [worst max [list standby_current $counts]] standby corner
        set limit [expr {[dict get $spec standby_max_ua] * 1e-6 * [dict get $spec margins standby]}]
        if {$standby > $limit} {
            fail "standby current [format %.4g $standby] A at $corner exceeds [format %.4g $limit] A"
        }
        return [list $standby $corner]
    }

    proc check_area {spec counts} {
        set area [leaf_area $counts]
        if {$area > [dict get $spec area_max_um2]} {
            fail "the leaf cells alone take [format %.0f $area] um2, more than [format %.0f [dict get $spec area_max_um2]] um2"
        }
        return $area
    }

    # Least or greatest of a dict of named values, with its name
    proc worst_of {sense values} {
        if {![dict size $values]} {
            error "no values to pick the $sense of"
        }
        return [worst_over [dict keys $values] $sense [list dict get $values]]
    }

    # Figures the engine predicts for the sized block, for comparison with
    # the benches on the extracted layout. Peaks are each row's worst over
    # the edges, at ss_hot and at its worst closing corner.
    # Peak current of each HBM row and edge into a short, and the peaks of
    # the last closing round: at ss_hot, and the worst with its place
    proc predicted_peaks {spec closing} {
        set currents {}
        dict for {row edges} [hbm_currents $spec] {
            dict for {inductance peak} $edges {
                dict set currents $row $inductance [lindex $peak 0]
            }
        }
        set ss_hot {}
        set worst {}
        dict for {row result} [dict get $closing rows] {
            set here [dict filter [dict get $closing peaks $row] key "ss_hot *"]
            dict set ss_hot $row [lindex [worst_of max $here] 0]
            dict set worst $row [list [dict get $result peak] [dict get $result where]]
        }
        return [dict create hbm_current_a $currents peak_ss_hot_v $ss_hot peak_worst $worst]
    }

    proc predictions {spec counts closing} {
        set pfet_length [dict get [leaf inv_unit pfet] l]
        set typical [expr {[dict get $counts res_segment] * [segment_resistance_at nom 27]}]
        set on_time [expr {[dict get $counts cap_unit] * [charge_time tt_27 $typical [dict get $spec vdd] \
            [switching_threshold tt_27 $pfet_length]]}]
        return [dict create {*}[predicted_peaks $spec $closing] \
            on_time_tt_us [expr {$on_time * 1e6}] \
            standby_tt_ua [expr {[standby_current $counts tt_27] * 1e6}] \
            standby_ff_hot_ua [expr {[standby_current $counts ff_125] * 1e6}] \
            bus_ohm [bus_resistance $spec [dict get $counts clamp_finger]]]
    }

    proc size_block {spec folder} {
        if {[dict get $spec topology] eq "stack"} {
            return [size_stack_block $spec $folder]
        }
        use_devices [dict get $spec devices]
        set timer [size_timer $spec]
        set restorer [size_restorer $spec]
        set clamp [size_clamp_rows $spec]
        set stage [size_stage [dict get $clamp leaves]]

        set counts [dict create cell [dict get $spec block] \
            clamp_finger [dict get $clamp leaves] res_segment [dict get $timer segments] \
            cap_unit [dict get $timer units] inv_unit [list $stage] restorer [dict get $restorer count]]
        set closed [close_sizing $spec $counts [file join $folder closing]]
        set counts [dict get $closed counts]

        set standby [check_standby $spec $counts]
        set area [check_area $spec $counts]
        return [dict create counts $counts timer $timer restorer $restorer clamp $clamp \
            standby $standby area $area history [dict get $closed history] \
            predicted [predictions $spec $counts [lindex [dict get $closed history] end]]]
    }
}
