# Sizing of stack_clamp_3v3 from its specification and the device tables

namespace eval clampsize {
    # Each stage before the last drives one this many times its size
    variable stack_taper 4.0
    variable stack_stage_growth 1.5
    # Timer resistor segments tried for the least leaf area
    variable stack_timer_most 200
    # Clamp devices in series
    variable stack_devices 2

    # Counts of the stack have stack_finger leaves; anything else is left
    # to block 1's checks
    proc counts_topology {counts} {
        if {![catch {dict exists $counts stack_finger} found] && $found} {
            return stack
        }
        return single
    }

    proc corner_temperature {corner} {
        return [dict get {m40 -40 27 27 125 125} [lindex [split $corner _] end]]
    }

    # Lowest segment R over the tables' temperatures at res low, with the
    # model card's temperature coefficient, and its temperature
    proc lowest_segment {} {
        set best {}
        foreach temp {-40 27 125} {
            set value [segment_resistance_at low $temp]
            if {![llength $best] || $value < [lindex $best 0]} {
                set best [list $value $temp]
            }
        }
        return $best
    }

    # Stack current

    # Current in A through the two clamp pfets of widths w_top and w_bottom
    # in um with drop across them and the gates at gate_top and gate_bottom
    # over VSS, and the mid node at which both carry it. Both bodies sit on
    # their sources, as the tables do. The top device's current falls and
    # the bottom one's rises as mid goes up, so mid is found by bisection.
    proc stack_current {corner l drop {w_top 1.0} {w_bottom 1.0} {gate_top 0.0} {gate_bottom 0.0}} {
        if {![string is double -strict $drop] || $drop <= 0} {
            fail "stack current: a drop of '$drop' V"
        }
        set low 0.0
        set high $drop
        for {set step 0} {$step < 60} {incr step} {
            set mid [expr {0.5 * ($low + $high)}]
            set top [expr {$w_top * [current stack_clamp $corner $l \
                [expr {max(0.0, $drop - $gate_top)}] [expr {$drop - $mid}]]}]
            set bottom [expr {$w_bottom * [current stack_clamp $corner $l \
                [expr {max(0.0, $mid - $gate_bottom)}] $mid]}]
            if {$top > $bottom} {
                set low $mid
            } else {
                set high $mid
            }
        }
        return [list [expr {0.5 * ($top + $bottom)}] $mid]
    }

    # Discharge path in series with the stack: the current passes the
    # contacts of both devices, so the leaf part counts once for each
    proc stack_bus {spec leaves} {
        variable stack_devices
        return [expr {[dict get $spec bus wiring_ohm] + $stack_devices * [dict get $spec bus leaf_ohm] / double($leaves)}]
    }

    # Leaves of each clamp device for a peak current at the allowed peak,
    # at ss and 125 C with both gates on VSS, less what the bus takes
    proc stack_clamp_leaves {spec l target current} {
        set unit [leaf_width stack_finger clamp]
        set leaves 1
        set previous 0
        for {set pass 0} {$pass < 30 && $leaves != $previous} {incr pass} {
            set previous $leaves
            set drop [expr {$target - $current * [stack_bus $spec $leaves]}]
            if {$drop <= 0} {
                set leaves [expr {$leaves * 2}]
                continue
            }
            set per_um [lindex [stack_current ss_125 $l $drop] 0]
            set leaves [whole [expr {$current / $per_um}] $unit]
        }
        if {$drop <= 0} {
            fail "the bus alone takes more than the allowed peak of [format %.3f $target] V at [format %.3f $current] A"
        }
        return [dict create leaves $leaves per_um $per_um drop $drop]
    }

    # The widest clamp over every HBM row and edge
    proc stack_clamp_rows {spec l} {
        set widest {}
        dict for {row currents} [hbm_currents $spec] {
            set target [expr {[dict get $spec hbm_rows $row peak_vdd_max] * [dict get $spec margins peak_vdd]}]
            dict for {inductance peak} $currents {
                set current [lindex $peak 0]
                set clamp [stack_clamp_leaves $spec $l $target $current]
                if {![dict size $widest] || [dict get $clamp leaves] > [dict get $widest leaves]} {
                    set widest [dict merge $clamp [dict create row $row inductance_uh $inductance \
                        current $current target $target]]
                }
            }
        }
        return $widest
    }

    proc standby_target {spec} {
        return [expr {[dict get $spec standby_max_ua] * 1e-6 * [dict get $spec margins standby]}]
    }

    # Clamp length: the shortest whose clamp, sized at that length, leaks
    # within its share of the standby target at the worst corner. In
    # steady state the top device has half the rail across it and the
    # bottom one carries the same current.
    proc stack_length {spec} {
        set budget [expr {[standby_target $spec] * [dict get $spec margins clamp_standby]}]
        set unit [leaf_width stack_finger clamp]
        set tried {}
        foreach l [lsort -real [dict get [leaf stack_finger clamp] lengths]] {
            set clamp [stack_clamp_rows $spec $l]
            set width [expr {[dict get $clamp leaves] * $unit}]
            lassign [worst max [list summary stack_clamp] $l ioff_per_um] per_um corner
            set leak [expr {$per_um * $width}]
            lappend tried [dict create l $l leaves [dict get $clamp leaves] leak $leak corner $corner]
            if {$leak <= $budget} {
                return [dict merge $clamp [dict create l $l leak $leak leak_corner $corner \
                    budget $budget tried $tried]]
            }
        }
        set text [lmap entry $tried {
            format "%s um: %.3g A at %s" [dict get $entry l] [dict get $entry leak] [dict get $entry corner]
        }]
        fail "no clamp length leaks within [format %.3g $budget] A of standby ([join $text {, }])"
    }

    # Stages

    # Units of a last stage whose nfet sinks a current at ss and 125 C
    proc stack_last_stage {leafname current vgs vds} {
        set nfet [leaf $leafname nfet]
        set per_um [current stack_nfet ss_125 [dict get $nfet l] $vgs $vds]
        return [whole [expr {$current / $per_um}] [leaf_width $leafname nfet]]
    }

    # Each stage before the last is a taper smaller than the one it drives
    proc stack_tapered {upper lower} {
        variable stack_taper
        set third [whole [expr {$upper / $stack_taper}] 1]
        set second [whole [expr {$third / $stack_taper}] 1]
        set first [whole [expr {$lower / $stack_taper}] 1]
        return [dict create upper_inv [list $second $third $upper] lower_first $first lower_inv $lower]
    }

    # Both clamp gates sit in wells on their sources, so a rising rail
    # drags them along, and the 2 kV peak of a fast edge comes before
    # the gates have been pulled down. Each last stage must sink the
    # gate's coupling current while the rail climbs to the row's target in
    # L/R of the fastest edge: the upper stage with the whole rail on its
    # gate, the lower one from mid, which climbs half as fast and sits at
    # half the rail in steady state.
    proc stack_slew {spec} {
        set fastest [tcl::mathfunc::min {*}[dict get $spec hbm inductance_uh]]
        set time [expr {$fastest * 1e-6 / [dict get $spec hbm resistance_ohm]}]
        if {$time <= 0} {
            fail "the stack's last stages are sized against the rise of the fastest HBM edge, and an edge without inductance has none"
        }
        set target 0.0
        dict for {row values} [dict get $spec hbm_rows] {
            set target [expr {max($target, [dict get $values peak_vdd_max] * [dict get $spec margins peak_vdd])}]
        }
        return [expr {$target / $time}]
    }

    proc stack_stages {spec l leaves} {
        set vdd [dict get $spec vdd]
        set slew [stack_slew $spec]
        set gate [expr {$leaves * [leaf_width stack_finger clamp] * [summary stack_clamp ss_125 $l cgg_per_um]}]
        set upper [stack_last_stage upper_inv [expr {$gate * $slew}] $vdd [expr {$vdd / 2.0}]]
        set lower [stack_last_stage lower_inv [expr {$gate * $slew / 2.0}] [expr {$vdd / 2.0}] [expr {$vdd / 4.0}]]
        return [dict merge [stack_tapered $upper $lower] [dict create gate $gate slew $slew]]
    }

    # Nbias and the timer

    # How far nbias may rise during an event: a share of the lower first
    # stage's threshold on the whole rail at the corner where it is least.
    # mid, the stage's supply, lies between half the rail and the rail
    # while the stack conducts.
    proc nbias_rise {spec} {
        lassign [worst min [list stage_threshold] lower_first [dict get $spec vdd]] threshold corner
        return [list [expr {$threshold * [dict get $spec margins nbias_rise]}] $threshold $corner]
    }

    # Time for the timer node to charge from nbias to the first stage's
    # threshold through R, with the pfet unit's C(v) and supply volts
    # between VDD and nbias
    proc pcap_charge_time {corner resistance supply threshold} {
        set steps 200
        set sum 0.0
        for {set index 0} {$index < $steps} {incr index} {
            set v [expr {($index + 0.5) * $threshold / $steps}]
            set sum [expr {$sum + [capacitance $corner $v pcap] / ($supply - $v)}]
        }
        return [expr {$resistance * $sum * $threshold / $steps}]
    }

    # Timer: the on-time at ff, res low and 125 C must meet the target,
    # with nbias risen as far as it may. Any product of R and C that does
    # so will, so the segment count is the one with the least leaf area.
    # The pfet unit has no drawn leaf yet; cap_unit's box stands in for it.
    proc stack_timer {spec rise} {
        variable stack_timer_most
        set vdd [dict get $spec vdd]
        set supply [expr {$vdd - $rise}]
        set corner ff_125
        set switching [stage_threshold $corner upper_first $supply]
        set segment [segment_resistance_at low 125]
        set unit_time [pcap_charge_time $corner $segment $supply $switching]
        set target [expr {[on_time_target $spec] * 1e-6}]
        lassign [leaf_box res_segment] width height
        set segment_area [expr {$width * $height}]
        lassign [leaf_box cap_unit] width height
        set unit_area [expr {$width * $height}]

        set best {}
        for {set segments 1} {$segments <= $stack_timer_most} {incr segments} {
            set units [expr {int(ceil($target / ($segments * $unit_time) - 1e-9))}]
            set area [expr {$segments * $segment_area + $units * $unit_area}]
            if {![llength $best] || $area < [lindex $best 0]} {
                set best [list $area $segments $units]
            }
        }
        lassign $best area segments units
        return [dict create segments $segments units $units area $area switching $switching supply $supply \
            resistance_hot [expr {$segments * $segment}] \
            on_time_estimate [expr {$segments * $units * $unit_time}]]
    }

    # Divider: the two halves take their share of the standby target with
    # R at its lowest, res low and hot. The tie is as large as a half.
    proc stack_divider {spec} {
        lassign [lowest_segment] segment temp
        set budget [expr {[standby_target $spec] * [dict get $spec margins divider_standby]}]
        set half [expr {int(ceil([dict get $spec vdd] / (2.0 * $budget * $segment) - 1e-9))}]
        return [dict create upper $half lower $half tie $half budget $budget \
            current [expr {[dict get $spec vdd] / (2.0 * $half * $segment)}] temp $temp]
    }

    # Nbias capacitor: it takes the charge of the top gate, which the last
    # upper stage pushes into nbias as the gate is held down while VDD
    # rises, and what the divider, the tie and the timer feed into nbias
    # over the on-time, each with the whole rail across it, within the
    # allowed rise. Both overstate what reaches nbias.
    proc stack_nbias_cap {spec counts rise} {
        set vdd [dict get $spec vdd]
        set l [dict get $counts stack_l]
        set width [expr {[dict get $counts stack_finger] * [leaf_width stack_finger clamp]}]
        lassign [worst max [list summary stack_clamp] $l cgg_per_um] cgg cgg_corner
        set gate [expr {$width * $cgg * $vdd}]
        set segment [lindex [lowest_segment] 0]
        set conductance 0.0
        foreach key {divider_upper tie_segment res_segment} {
            set conductance [expr {$conductance + 1.0 / ([dict get $counts $key] * $segment)}]
        }
        set feed [expr {[on_time_target $spec] * 1e-6 * $vdd * $conductance}]
        lassign [worst min [list charge] $rise] per_unit unit_corner
        set units [expr {int(ceil(($gate + $feed) / $per_unit - 1e-9))}]
        return [dict create units $units gate_charge $gate feed_charge $feed cgg_corner $cgg_corner \
            unit_charge $per_unit unit_corner $unit_corner]
    }

    # Steady state

    # Standby current at a corner: the divider with R at res low, the top
    # clamp device off with half the rail across it, and every off device
    # of the chains (the upper chain's off devices all leak into nbias)
    proc stack_standby {spec counts corner} {
        set vdd [dict get $spec vdd]
        set segment [segment_resistance_at low [corner_temperature $corner]]
        set divider [expr {$vdd / (([dict get $counts divider_upper] + [dict get $counts divider_lower]) * $segment)}]
        set clamp [expr {[dict get $counts stack_finger] * [leaf_width stack_finger clamp] \
            * [summary stack_clamp $corner [dict get $counts stack_l] ioff_per_um]}]
        return [expr {$divider + $clamp + [upper_leak $counts $corner] + [lower_leak $counts $corner]}]
    }

    proc off_current {key corner leafname part units} {
        set device [leaf $leafname $part]
        return [expr {$units * [leaf_width $leafname $part] * [summary $key $corner [dict get $device l] ioff_per_um]}]
    }

    # In steady state timer is high: the first and third stages' pfets and
    # the second and last stages' nfets are off
    proc upper_leak {counts corner} {
        lassign [dict get $counts upper_inv] second third last
        return [expr {[off_current weak_pfet $corner upper_first pfet [dict get $counts upper_first]]
            + [off_current stack_nfet $corner upper_inv nfet $second]
            + [off_current stack_pfet $corner upper_inv pfet $third]
            + [off_current stack_nfet $corner upper_inv nfet $last]}]
    }

    # nbias high: the first stage's pfet and the last stage's nfet are off
    proc lower_leak {counts corner} {
        return [expr {[off_current stack_pfet $corner lower_first pfet [dict get $counts lower_first]]
            + [off_current stack_nfet $corner lower_inv nfet [dict get $counts lower_inv]]}]
    }

    proc check_stack_standby {spec counts} {
        lassign [worst max [list stack_standby $spec $counts]] standby corner
        set limit [standby_target $spec]
        if {$standby > $limit} {
            fail "standby current [format %.4g $standby] A at $corner exceeds [format %.4g $limit] A"
        }
        return [list $standby $corner]
    }

    # Nbias over VDD from the divider alone, as a hand calculation gives it
    proc divider_ratio {counts} {
        set upper [dict get $counts divider_upper]
        set lower [dict get $counts divider_lower]
        return [expr {double($lower) / ($upper + $lower)}]
    }

    # Nbias over VDD at a corner, with the upper chain's leak into nbias
    # across the two halves in parallel at res high
    proc nbias_ratio_at {spec counts corner} {
        set vdd [dict get $spec vdd]
        set segment [segment_resistance_at high [corner_temperature $corner]]
        set upper [expr {[dict get $counts divider_upper] * $segment}]
        set lower [expr {[dict get $counts divider_lower] * $segment}]
        set shift [expr {[upper_leak $counts $corner] * $upper * $lower / ($upper + $lower)}]
        return [expr {[divider_ratio $counts] + $shift / $vdd}]
    }

    # The divider and the worst corners both ways must keep Nbias within
    # its ratio; in steady state mid follows nbias through the tie, so every
    # gate-source and gate-drain voltage is nbias or VDD less nbias
    proc check_bias {spec counts} {
        set low [dict get $spec nbias_ratio min]
        set high [dict get $spec nbias_ratio max]
        set ratio [divider_ratio $counts]
        if {$ratio < $low || $ratio > $high} {
            fail "the divider of [dict get $counts divider_upper] and [dict get $counts divider_lower] segments holds Nbias at [format %.4f $ratio] of VDD, outside $low to $high"
        }
        lassign [worst max [list nbias_ratio_at $spec $counts]] greatest greatest_corner
        lassign [worst min [list nbias_ratio_at $spec $counts]] least least_corner
        foreach {value corner} [list $greatest $greatest_corner $least $least_corner] {
            if {$value < $low || $value > $high} {
                fail "Nbias sits at [format %.4f $value] of VDD at $corner with the leak of the upper chain, outside $low to $high"
            }
        }
        set vdd [dict get $spec vdd]
        set oxide [expr {$vdd * max($greatest, 1.0 - $least)}]
        check_oxide $spec $oxide
        return [dict create ratio $ratio greatest $greatest greatest_corner $greatest_corner \
            least $least least_corner $least_corner oxide $oxide]
    }

    proc check_oxide {spec volts} {
        if {![plain_number $volts]} {
            fail "oxide voltage '$volts' is no number"
        }
        if {$volts > [dict get $spec oxide_max_v]} {
            fail "[format %.3f $volts] V across an oxide in steady state exceeds [dict get $spec oxide_max_v] V"
        }
        return $volts
    }

    # Closing runs

    proc stack_closing_figures {spec counts folder} {
        variable closing_corners
        file mkdir $folder
        set netlist [file join $folder [dict get $counts cell].spice]
        write_text $netlist [stack_netlist $counts "" [stack_bus $spec [dict get $counts stack_finger]]]
        run_benches [closing_jobs $spec [dict get $counts cell] $netlist $folder]

        set figures {}
        dict for {name corner} $closing_corners {
            dict for {row values} [dict get $spec hbm_rows] {
                set run [file join $folder hbm_${row}_$name]
                set series [bench_series $run {edge_uh vdd_peak_v timer_peak_v mid_peak_v nbias_peak_v}]
                set edges [check_edges $spec [dict get $series edge_uh] $run]
                foreach edge $edges peak [dict get $series vdd_peak_v] timer [dict get $series timer_peak_v] \
                        mid [dict get $series mid_peak_v] nbias [dict get $series nbias_peak_v] {
                    dict set figures peaks $row "$name $edge" $peak
                    dict set figures timer_peaks $row "$name $edge" $timer
                    dict set figures mid_peaks $row "$name $edge" $mid
                    dict set figures nbias_peaks $row "$name $edge" $nbias
                }
            }
            set step [bench_result [file join $folder step_$name] {on_time_us bottom_on_us}]
            # ngspice's R is flat over temperature; the model card's is not
            set factor [resistor_temperature_factor [dict get $corner res] [dict get $corner temp]]
            dict set figures on_times $name [expr {[dict get $step on_time_us] * $factor}]
            dict set figures bottom_times $name [expr {[dict get $step bottom_on_us] * $factor}]
        }
        return $figures
    }

    # A round as block 1's, and the corners at which the bottom device
    # turned off before the on-time's target and ahead of the top one. The
    # stack conducts only while both devices are on, so the bottom device is
    # held to the same target. Once the top one turns off, mid falls and the
    # bottom gate's measure ends with it, a few ns either side of the top's,
    # so a bottom device within 1% of the top one has not ended it first.
    proc stack_closing_round {spec counts folder} {
        set figures [stack_closing_figures $spec $counts $folder]
        set entry [judge_round $spec $counts $figures]
        set target [on_time_target $spec]
        set short {}
        dict for {name bottom} [dict get $figures bottom_times] {
            if {$bottom < $target && $bottom < 0.99 * [dict get $figures on_times $name]} {
                dict set short $name $bottom
            }
        }
        foreach key {mid_peaks nbias_peaks bottom_times} {
            dict set entry $key [dict get $figures $key]
        }
        dict set entry bottom_short $short
        dict set entry met [expr {[dict get $entry met] && ![dict size $short]}]
        return $entry
    }

    # After a peak miss: the clamp grown, with the nbias capacitor in
    # proportion, since it takes the clamp's gate charge, or both last
    # stages grown with the stages before them tapered. The stages are a
    # small part of the block and set the fast edge's peak as much as the
    # clamp does, so they grow faster. A short on-time grows the timer
    # capacitor and a bottom device that turns off before the on-time's
    # target grows the nbias capacitor.
    proc stack_closing_candidates {spec entry} {
        variable growth
        variable stack_stage_growth
        set counts [dict get $entry counts]
        if {[dict get $entry peaks_met]} {
            set candidates [list $counts]
        } else {
            set leaves [dict get $counts stack_finger]
            set grown_leaves [expr {int(ceil($leaves * $growth))}]
            set wider [dict replace $counts stack_finger $grown_leaves \
                cap_unit [expr {int(ceil([dict get $counts cap_unit] * $grown_leaves / double($leaves)))}]]
            set stages [stack_tapered \
                [expr {int(ceil([lindex [dict get $counts upper_inv] end] * $stack_stage_growth))}] \
                [expr {int(ceil([dict get $counts lower_inv] * $stack_stage_growth))}]]
            set candidates [list $wider [dict merge $counts $stages]]
        }
        set on_time [dict get $entry on_time]
        if {$on_time < [on_time_target $spec]} {
            set candidates [lmap counts $candidates {
                dict replace $counts pcap_unit \
                    [expr {int(ceil([dict get $counts pcap_unit] * [on_time_target $spec] / $on_time * 1.05))}]
            }]
        }
        if {[dict size [dict get $entry bottom_short]]} {
            set factor $growth
            set target [on_time_target $spec]
            dict for {name bottom} [dict get $entry bottom_short] {
                set factor [expr {$bottom > 0 ? max($factor, 1.05 * $target / $bottom) : max($factor, 2.0)}]
            }
            set candidates [lmap counts $candidates {
                dict replace $counts cap_unit [expr {int(ceil([dict get $counts cap_unit] * $factor))}]
            }]
        }
        return $candidates
    }

    proc stack_closing_missed {spec entry} {
        set missed [closing_missed $spec $entry]
        dict for {name bottom} [dict get $entry bottom_short] {
            lappend missed "bottom on-time [format %.3f $bottom] us at $name, short of the target of [format %.3f [on_time_target $spec]] us"
        }
        return $missed
    }

    # Predicted figures

    # How far the top gate's charge lifts nbias at a corner, with the
    # nbias capacitor's C(v) from 0 V. The sizing assumes the whole allowed
    # rise; a prediction takes this one.
    proc nbias_lift {spec counts corner} {
        set width [expr {[dict get $counts stack_finger] * [leaf_width stack_finger clamp]}]
        set gate [expr {$width * [summary stack_clamp $corner [dict get $counts stack_l] cgg_per_um] * [dict get $spec vdd]}]
        set units [dict get $counts cap_unit]
        lassign [capacitor_curve $corner] path curve
        set top [lindex $curve end 0]
        if {$units * [charge $corner $top] < $gate} {
            fail "the top gate's charge would lift nbias past the $top V of $path"
        }
        set low 0.0
        set high $top
        for {set step 0} {$step < 50} {incr step} {
            set v [expr {0.5 * ($low + $high)}]
            if {$units * [charge $corner $v] < $gate} {
                set low $v
            } else {
                set high $v
            }
        }
        return [expr {0.5 * ($low + $high)}]
    }

    # The tables' width study at the clamping drop, for the sweep bench, or
    # at the rail
    proc width_predictions {study {supply clamping}} {
        set corners {}
        dict for {name peak} [dict get $study $supply] {
            dict set corners $name [dict create share [dict get $peak share] \
                fit_share [dict get $peak fit_share] fit_current_a_per_um [dict get $peak fit_current] \
                drop_low_pct [dict get $peak drop_low_pct] drop_high_pct [dict get $peak drop_high_pct] \
                current_a_per_um [lmap point [dict get $peak points] {lindex $point 1}]]
        }
        return $corners
    }

    proc stack_predictions {spec counts closing study} {
        set vdd [dict get $spec vdd]
        set rise [nbias_lift $spec $counts tt_27]
        set supply [expr {$vdd - $rise}]
        set typical [expr {[dict get $counts res_segment] * [segment_resistance_at nom 27]}]
        set on_time [expr {[dict get $counts pcap_unit] * [pcap_charge_time tt_27 $typical $supply \
            [stage_threshold tt_27 upper_first $supply]]}]
        return [dict create {*}[predicted_peaks $spec $closing] \
            on_time_tt_us [expr {$on_time * 1e6}] nbias_lift_tt_v $rise \
            standby_tt_ua [expr {[stack_standby $spec $counts tt_27] * 1e6}] \
            standby_ff_hot_ua [expr {[stack_standby $spec $counts ff_125] * 1e6}] \
            nbias_ratio [divider_ratio $counts] \
            nbias_v [expr {$vdd * [divider_ratio $counts]}] \
            bus_ohm [stack_bus $spec [dict get $counts stack_finger]] \
            sweep_vdd_v [dict get $study clamping tt vdd_v] \
            sweep_shares [width_shares] \
            width_optimum [width_predictions $study] \
            width_optimum_rail [width_predictions $study rail]]
    }

    proc size_stack_block {spec folder} {
        set clamp [stack_length $spec]
        set l [dict get $clamp l]
        set study [width_study $l [dict get $clamp drop] [dict get $spec vdd]]
        set split [stack_width_split $study [dict get $clamp leaves]]
        set stages [stack_stages $spec $l [dict get $clamp leaves]]
        set rise [nbias_rise $spec]
        set timer [stack_timer $spec [lindex $rise 0]]
        set divider [stack_divider $spec]

        set counts [dict create cell [dict get $spec block] \
            stack_finger [dict get $clamp leaves] stack_l $l \
            res_segment [dict get $timer segments] pcap_unit [dict get $timer units] \
            upper_first 1 upper_inv [dict get $stages upper_inv] \
            lower_first [dict get $stages lower_first] lower_inv [dict get $stages lower_inv] \
            divider_upper [dict get $divider upper] divider_lower [dict get $divider lower] \
            tie_segment [dict get $divider tie] cap_unit 1]
        set nbias [stack_nbias_cap $spec $counts [lindex $rise 0]]
        dict set counts cap_unit [dict get $nbias units]
        check_stack_counts $counts

        set closed [close_sizing $spec $counts [file join $folder closing] stack_]
        set counts [dict get $closed counts]
        set standby [check_stack_standby $spec $counts]
        set bias [check_bias $spec $counts]
        return [dict create counts $counts clamp $clamp stages $stages rise $rise timer $timer \
            divider $divider nbias $nbias standby $standby bias $bias history [dict get $closed history] \
            study $study split $split \
            predicted [stack_predictions $spec $counts [lindex [dict get $closed history] end] $study]]
    }
}
