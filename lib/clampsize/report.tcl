# Sizing report and sizing dict of a sized block

namespace eval clampsize {
    proc leaf_area {counts} {
        set area 0.0
        foreach leaf {clamp_finger res_segment cap_unit restorer} {
            lassign [leaf_box [leaf_cell $leaf]] width height
            set area [expr {$area + [dict get $counts $leaf] * $width * $height}]
        }
        lassign [leaf_box [leaf_cell inv_unit]] width height
        foreach units [dict get $counts inv_unit] {
            set area [expr {$area + $units * $width * $height}]
        }
        return $area
    }

    # FIXED_BBOX of a leaf in um, read from its .mag file; loading the cell
    # in Magic would make it the edit cell. Magic writes the property
    # unscaled into a file saved in lambda, so only internal units are taken.
    proc leaf_box {leaf} {
        variable root
        set path [file join $root layout leaf $leaf.mag]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^magscale 1 2$} $text]
                || ![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x0 y0 x1 y1]} {
            error "$path: no FIXED_BBOX in internal units"
        }
        return [list [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
    }

    # The quantised sizing, in the form the netlist writer reads back
    proc sizing_dict {counts} {
        if {[counts_topology $counts] eq "stack"} {
            return [stack_sizing_dict $counts]
        }
        set sizes [quantised_sizes $counts]
        set clamp [leaf clamp_finger clamp]
        set chain {}
        foreach stage [dict get $sizes stages] {
            lappend chain [list pfet [list w [dict get $stage pfet_w] l [dict get [leaf inv_unit pfet] l]] \
                nfet [list w [dict get $stage nfet_w] l [dict get [leaf inv_unit nfet] l]]]
        }
        return [dict create cell [dict get $counts cell] \
            clamp [list w [dict get $sizes clamp_w] l [dict get $clamp l]] \
            resistor [list w [dict get [leaf res_segment resistor] w] l [dict get $sizes resistor_l]] \
            capacitor [list area [dict get $sizes capacitor_area]] \
            chain $chain \
            restorer [list w [dict get $sizes restorer_w] l [dict get [leaf restorer restorer] l]]]
    }

    # Where a closing figure was taken, as "ss_hot, 1.5 uH"
    proc closing_place {where} {
        lassign $where corner edge
        return "$corner, $edge uH"
    }

    # Rows of the predicted figures: each HBM row's current into a short at
    # each edge, and its peak VDD in the last closing round
    proc hbm_rows_text {spec last} {
        set lines {}
        dict for {row currents} [hbm_currents $spec] {
            dict for {inductance peak} $currents {
                lassign $peak current time
                lappend lines "| HBM peak current into a short, closed form | [format %.3f $current] A at [format %.1f [expr {$time * 1e9}]] ns | | $row, [dict get $spec hbm_rows $row level_kv] kV, $inductance uH |"
            }
        }
        dict for {row judged} [dict get $last rows] {
            lappend lines "| peak VDD, $row | [format %.3f [dict get $judged peak]] V | at most [dict get $spec hbm_rows $row peak_vdd_max] V, the engine's target [format %.3f [dict get $judged limit]] V | [closing_place [dict get $judged where]], closing run [dict get $last round] |"
        }
        return $lines
    }

    proc report {spec result source} {
        variable closing_corners
        if {[dict get $spec topology] eq "stack"} {
            return [stack_report $spec $result $source]
        }
        set counts [dict get $result counts]
        set sizes [quantised_sizes $counts]
        set timer [dict get $result timer]
        set restorer [dict get $result restorer]
        set clamp [dict get $result clamp]
        set history [dict get $result history]
        set last [lindex $history end]
        set cell [dict get $counts cell]
        set stage [lindex [dict get $sizes stages] end]
        set binding [dict get $last binding]
        set bound [dict get $last rows $binding]
        set edges [dict get $spec hbm inductance_uh]

        set lines [list "# $cell sizing report" "" \
            "Written by bin/clampsize from $source and the device tables. The engine's closing runs simulate the schematic with [format %.3f [bus_resistance $spec [dict get $counts clamp_finger]]] ohm of bus in series; they are not a sign-off." "" \
            "| value | chosen | set by |" "|---|---|---|"]
        lappend lines "| clamp | [format %.0f [dict get $sizes clamp_w]] um x [dict get [leaf clamp_finger clamp] l] um, [dict get $counts clamp_finger] [leaf_cell clamp_finger] leaves | first [dict get $clamp leaves] leaves from the drive at ss_125 for [dict get $clamp row] at [dict get $clamp inductance_uh] uH ([format %.3f [dict get $clamp current]] A), then $binding at [closing_place [dict get $bound where]], the least margin in closing run [dict get $last round] |"
        lappend lines "| timer resistor | [dict get $counts res_segment] [leaf_cell res_segment] ([format %.1f [dict get $sizes resistor_l]] um x 0.35 um), [format %.0f [expr {[dict get $timer resistance_cold] / 1e3}]] kOhm at res high and -40 C | [format %.2f [expr {[dict get $timer leak] * 1e6}]] uA of leak (the specification's [dict get $spec leak_ua] uA times [dict get $spec margins leak]) across the capacitor against the [format %.3f [dict get $timer threshold]] V threshold at [dict get $timer threshold_corner] |"
        lappend lines "| timer capacitor | [dict get $counts cap_unit] [leaf_cell cap_unit] ([format %.0f [dict get $sizes capacitor_area]] um2) | on-time at ff_125 with res low, then the closing runs |"
        lappend lines "| inverter | [llength [dict get $counts inv_unit]] stage of [dict get $counts inv_unit] [leaf_cell inv_unit]: pfet [format %.0f [dict get $stage pfet_w]] um x [dict get [leaf inv_unit pfet] l] um, nfet [format %.0f [dict get $stage nfet_w]] um x [dict get [leaf inv_unit nfet] l] um | clamp gate charge at ss_125, then kept or grown with the clamp in the closing runs, whichever gave the lower peak |"
        lappend lines "| restorer | [format %.1f [dict get $sizes restorer_w]] um x [dict get [leaf restorer restorer] l] um | drive against the leak at [dict get $restorer corner] |"

        lappend lines "" "| figure | predicted | limit | where |" "|---|---|---|---|"
        lappend lines {*}[hbm_rows_text $spec $last]
        lappend lines "| on-time, model card R over temperature | [format %.3f [dict get $last on_time]] us | at least [dict get $spec on_time_min_us] us | [dict get $last on_corner], closing run [dict get $last round] |"
        lassign [dict get $result standby] standby standby_corner
        lappend lines "| standby current, worst of the tables' corners | [format %.3f [expr {$standby * 1e6}]] uA | at most [dict get $spec standby_max_ua] uA, the engine's target [format %.2f [expr {[dict get $spec standby_max_ua] * [dict get $spec margins standby]}]] uA | $standby_corner, tables |"
        lappend lines "| timer drop with [format %.2f [expr {[dict get $timer leak] * 1e6}]] uA of leak, no restorer | [format %.3f [dict get $timer timer_drop]] V | below [format %.3f [expr {[dict get $spec vdd] - [dict get $timer threshold]}]] V | res high, -40 C |"
        lappend lines "| restorer current at [format %.2f [expr {[dict get $spec vdd] - [dict get $spec timer_min]}]] V drop | [format %.2f [expr {[dict get $restorer current] * 1e6}]] uA | at least [dict get $spec leak_ua] uA | [dict get $restorer corner] |"
        lappend lines "| leaf cell area, without wiring and ring | [format %.0f [dict get $result area]] um2 | at most [format %.0f [dict get $spec area_max_um2]] um2 (area row) | leaves of layout/leaf |"

        # Every row at every closing corner and edge, last round
        set header "| HBM row | limit |"
        set rule "|---|---|"
        dict for {corner values} $closing_corners {
            foreach edge $edges {
                append header " $corner, $edge uH |"
                append rule "---|"
            }
        }
        lappend lines "" "## HBM rows at the closing corners" "" \
            "Peak VDD in V of closing run [dict get $last round], with the peak of the timer node during the pulse in brackets. The engine's target is the limit times [dict get $spec margins peak_vdd]." "" \
            $header $rule
        dict for {row values} [dict get $spec hbm_rows] {
            set line "| $row ([dict get $values level_kv] kV) | [dict get $values peak_vdd_max] V |"
            dict for {corner -} $closing_corners {
                foreach edge $edges {
                    append line " [format %.3f [dict get $last peaks $row "$corner $edge"]] ([format %.3f [dict get $last timer_peaks $row "$corner $edge"]]) |"
                }
            }
            lappend lines $line
        }

        set header "| round | clamp_finger | inv_unit | cap_unit |"
        set rule "|---|---|---|---|"
        dict for {row values} [dict get $spec hbm_rows] {
            append header " $row (V) |"
            append rule "---|"
        }
        append header " on-time (us) | tried |"
        append rule "---|---|"
        lappend lines "" "## Closing runs" "" "Each row's worst peak over the closing corners and edges, and the shortest on-time, of the sizing kept in each round. After a round that misses a peak, the clamp is grown once with the last stage as it was and once with the stage grown too, and the sizing with the lower peak ratio of its binding row is kept; the tried column gives both as clamp_finger/inv_unit=ratio." "" $header $rule
        foreach entry $history {
            set here [dict get $entry counts]
            set line "| [dict get $entry round] | [dict get $here clamp_finger] | [dict get $here inv_unit] | [dict get $here cap_unit] |"
            dict for {row judged} [dict get $entry rows] {
                append line " [format %.3f [dict get $judged peak]] at [closing_place [dict get $judged where]][expr {[dict get $judged met] ? "" : ", over"}] |"
            }
            set tried [lmap candidate [dict get $entry tried] {
                format "%d/%s=%.3f" [dict get $candidate counts clamp_finger] \
                    [join [dict get $candidate counts inv_unit] ,] [dict get $candidate ratio]
            }]
            append line " [format %.3f [dict get $entry on_time]] at [dict get $entry on_corner] | [join $tried {, }] |"
            lappend lines $line
        }
        return [join $lines \n]\n
    }
}

# Sizing dict and report of stack_clamp_3v3
namespace eval clampsize {
    proc device_size {leafname part units {l ""}} {
        set device [leaf $leafname $part]
        if {$l eq ""} {
            set l [dict get $device l]
        }
        return [list w [expr {$units * [leaf_width $leafname $part]}] l $l]
    }

    proc stage_size {leafname units} {
        return [list pfet [device_size $leafname pfet $units] nfet [device_size $leafname nfet $units]]
    }

    proc resistor_size {segments} {
        set segment [leaf res_segment resistor]
        return [list w [dict get $segment w] l [expr {$segments * [dict get $segment l]}]]
    }

    proc unit_area {leafname units} {
        set device [leaf $leafname capacitor]
        return [expr {$units * [dict get $device w] * [dict get $device l] * [dict get $device fingers]}]
    }

    # Device sizes of the stack for the record; widths are each device's
    # total. bin/clampsize --sizing reads block 1's form only.
    proc stack_sizing_dict {counts} {
        set upper [list [stage_size upper_first [dict get $counts upper_first]]]
        foreach units [dict get $counts upper_inv] {
            lappend upper [stage_size upper_inv $units]
        }
        return [dict create cell [dict get $counts cell] topology stack \
            clamp [device_size stack_finger clamp [dict get $counts stack_finger] [dict get $counts stack_l]] \
            resistor [resistor_size [dict get $counts res_segment]] \
            capacitor [list area [unit_area pcap_unit [dict get $counts pcap_unit]]] \
            upper $upper \
            lower [list [stage_size lower_first [dict get $counts lower_first]] \
                [stage_size lower_inv [dict get $counts lower_inv]]] \
            divider [list upper [resistor_size [dict get $counts divider_upper]] \
                lower [resistor_size [dict get $counts divider_lower]]] \
            tie [resistor_size [dict get $counts tie_segment]] \
            nbias_capacitor [list area [unit_area cap_unit [dict get $counts cap_unit]]]]
    }

    proc stage_text {leafname units} {
        lassign [device_size $leafname pfet $units] - pw - pl
        lassign [device_size $leafname nfet $units] - nw - nl
        return "$units $leafname (pfet [format %g $pw] um x $pl um, nfet [format %g $nw] um x $nl um)"
    }

    proc stack_report {spec result source} {
        variable closing_corners
        set counts [dict get $result counts]
        set clamp [dict get $result clamp]
        set timer [dict get $result timer]
        set divider [dict get $result divider]
        set nbias [dict get $result nbias]
        set bias [dict get $result bias]
        set stages [dict get $result stages]
        lassign [dict get $result rise] rise rise_threshold rise_corner
        set history [dict get $result history]
        set last [lindex $history end]
        set cell [dict get $counts cell]
        set binding [dict get $last binding]
        set bound [dict get $last rows $binding]
        set edges [dict get $spec hbm inductance_uh]
        set vdd [dict get $spec vdd]
        set l [dict get $counts stack_l]
        set width [expr {[dict get $counts stack_finger] * [leaf_width stack_finger clamp]}]
        set segment [segment_resistance nom 27]

        set lines [list "# $cell sizing report" "" \
            "Written by bin/clampsize from $source and the device tables. The engine's closing runs simulate the schematic with [format %.3f [stack_bus $spec [dict get $counts stack_finger]]] ohm of bus in series, from the bus model of clamp_1v2 with its leaf part counted for each of the two clamp devices, since the stack has no layout yet; they are not a sign-off." "" \
            "| value | chosen | set by |" "|---|---|---|"]
        set tried [lmap entry [dict get $clamp tried] {
            format "%s um: %.3g uA at %s" [dict get $entry l] [expr {[dict get $entry leak] * 1e6}] [dict get $entry corner]
        }]
        lappend lines "| clamp length | $l um | the shortest whose clamp leaks within [format %.3g [expr {[dict get $clamp budget] * 1e6}]] uA at its worst corner, with half the rail across the top device ([join $tried {; }]) |"
        lappend lines "| clamp, each of the two devices | [format %.0f $width] um x $l um, [dict get $counts stack_finger] stack_finger leaves | first [dict get $clamp leaves] leaves from the stack current at ss_125 with both gates on VSS and mid solved, for [dict get $clamp row] at [dict get $clamp inductance_uh] uH ([format %.3f [dict get $clamp current]] A, [format %.3f [dict get $clamp drop]] V on the stack), then $binding at [closing_place [dict get $bound where]], the least margin in closing run [dict get $last round] |"
        lappend lines "| timer resistor | [dict get $counts res_segment] res_segment ([format %.1f [dict get [resistor_size [dict get $counts res_segment]] l]] um x [dict get [leaf res_segment resistor] w] um), [format %.0f [expr {[dict get $counts res_segment] * $segment / 1e3}]] kOhm at res nom in ngspice | the least leaf area of resistor and capacitor for the on-time at ff_125 with res low and the model card's R, cap_unit's box standing in for the pfet unit's |"
        lappend lines "| timer capacitor | [dict get $counts pcap_unit] pcap_unit ([format %.0f [unit_area pcap_unit [dict get $counts pcap_unit]]] um2), timer to nbias | the on-time from nbias to the first stage's [format %.3f [dict get $timer switching]] V threshold on [format %.3f [dict get $timer supply]] V at ff_125, then the closing runs |"
        set upper [list [stage_text upper_first [dict get $counts upper_first]]]
        foreach units [dict get $counts upper_inv] {
            lappend upper [stage_text upper_inv $units]
        }
        lappend lines "| upper chain, VDD to nbias | [join $upper {; }] | last stage first [lindex [dict get $stages upper_inv] end] units, sinking the top gate's coupling current at [format %.2f [expr {[dict get $stages slew] * 1e-9}]] V/ns at ss_125, then the closing runs; stages before it a taper of 4 smaller |"
        lappend lines "| lower predriver, mid to VSS | [stage_text lower_first [dict get $counts lower_first]]; [stage_text lower_inv [dict get $counts lower_inv]] | last stage first [dict get $stages lower_inv] units for the bottom gate from mid at half that slew, then the closing runs |"
        lappend lines "| bias divider | [dict get $counts divider_upper] and [dict get $counts divider_lower] res_segment, VDD to nbias and nbias to VSS, [format %.0f [expr {[dict get $counts divider_upper] * $segment / 1e3}]] kOhm each at res nom | [format %.2f [expr {[dict get $divider current] * 1e6}]] uA with R at res low and [dict get $divider temp] C, within its [format %.2f [expr {[dict get $divider budget] * 1e6}]] uA share of the standby target |"
        lappend lines "| tie, mid to nbias | [dict get $counts tie_segment] res_segment | as large as a divider half |"
        lappend lines "| nbias capacitor | [dict get $counts cap_unit] cap_unit ([format %.0f [unit_area cap_unit [dict get $counts cap_unit]]] um2) | first [dict get $nbias units] units: [format %.1f [expr {[dict get $nbias gate_charge] * 1e12}]] pC of top gate charge and [format %.1f [expr {[dict get $nbias feed_charge] * 1e12}]] pC fed over the on-time, within a rise of [format %.3f $rise] V ([dict get $spec margins nbias_rise] of the lower first stage's [format %.3f $rise_threshold] V threshold at $rise_corner), [format %.3f [expr {[dict get $nbias unit_charge] * 1e12}]] pC a unit at [dict get $nbias unit_corner]; grown with the clamp in the closing runs |"

        lappend lines "" "| figure | predicted | limit | where |" "|---|---|---|---|"
        lappend lines {*}[hbm_rows_text $spec $last]
        lappend lines "| on-time, model card R over temperature | [format %.3f [dict get $last on_time]] us | at least [dict get $spec on_time_min_us] us, the engine's target [format %.2f [on_time_target $spec]] us | [dict get $last on_corner], closing run [dict get $last round] |"
        lassign [worst_of min [dict get $last bottom_times]] bottom bottom_corner
        lappend lines "| bottom device on-time | [format %.3f $bottom] us | at least the on-time's target at each corner where it ends ahead of the top device | $bottom_corner, closing run [dict get $last round] |"
        lassign [dict get $result standby] standby standby_corner
        lappend lines "| standby current, worst of the tables' corners | [format %.3f [expr {$standby * 1e6}]] uA | at most [dict get $spec standby_max_ua] uA, the engine's target [format %.2f [expr {[standby_target $spec] * 1e6}]] uA | $standby_corner, tables, divider at res low and the model card's R |"
        lappend lines "| Nbias over VDD, the divider's ratio of segments | [format %.4f [dict get $bias ratio]] ([format %.3f [expr {$vdd * [dict get $bias ratio]}]] V) | [dict get $spec nbias_ratio min] to [dict get $spec nbias_ratio max] | [dict get $counts divider_lower] over [expr {[dict get $counts divider_upper] + [dict get $counts divider_lower]}] segments |"
        lappend lines "| Nbias over VDD with the upper chain's leak | [format %.4f [dict get $bias least]] to [format %.4f [dict get $bias greatest]] | [dict get $spec nbias_ratio min] to [dict get $spec nbias_ratio max] | [dict get $bias least_corner] and [dict get $bias greatest_corner], tables, res high |"
        lappend lines "| largest gate-source or gate-drain voltage in steady state | [format %.3f [dict get $bias oxide]] V | at most [dict get $spec oxide_max_v] V | nbias or VDD less nbias, mid tied to nbias |"

        lappend lines {*}[width_report [dict get $result study] [dict get $result split] [dict get $clamp leaves]]

        set header "| HBM row | limit |"
        set rule "|---|---|"
        dict for {corner values} $closing_corners {
            foreach edge $edges {
                append header " $corner, $edge uH |"
                append rule "---|"
            }
        }
        lappend lines "" "## HBM rows at the closing corners" "" \
            "Peak VDD in V of closing run [dict get $last round], with the peaks of mid and nbias during the pulse in brackets. The engine's target is the limit times [dict get $spec margins peak_vdd]." "" \
            $header $rule
        dict for {row values} [dict get $spec hbm_rows] {
            set line "| $row ([dict get $values level_kv] kV) | [dict get $values peak_vdd_max] V |"
            dict for {corner -} $closing_corners {
                foreach edge $edges {
                    set where "$corner $edge"
                    append line " [format %.3f [dict get $last peaks $row $where]] ([format %.2f [dict get $last mid_peaks $row $where]], [format %.2f [dict get $last nbias_peaks $row $where]]) |"
                }
            }
            lappend lines $line
        }
        set line "| on-time of the top and bottom devices (us) | |"
        dict for {corner -} $closing_corners {
            append line " [format %.3f [dict get $last on_times $corner]] and [format %.3f [dict get $last bottom_times $corner]] |"
            foreach edge [lrange $edges 1 end] {
                append line " |"
            }
        }
        lappend lines $line

        set header "| round | stack_finger | upper_inv | lower_inv | cap_unit | pcap_unit |"
        set rule "|---|---|---|---|---|---|"
        dict for {row values} [dict get $spec hbm_rows] {
            append header " $row (V) |"
            append rule "---|"
        }
        append header " on-time (us) | tried |"
        append rule "---|---|"
        lappend lines "" "## Closing runs" "" "Each row's worst peak over the closing corners and edges, and the shortest on-time, of the sizing kept in each round. After a round that misses a peak, the clamp is grown once by itself and the last stages once by themselves, and the sizing with the lower peak ratio of its binding row is kept; the tried column gives both as stack_finger/upper_inv/lower_inv=ratio." "" $header $rule
        foreach entry $history {
            set here [dict get $entry counts]
            set line "| [dict get $entry round] | [dict get $here stack_finger] | [dict get $here upper_inv] | [dict get $here lower_inv] | [dict get $here cap_unit] | [dict get $here pcap_unit] |"
            dict for {row judged} [dict get $entry rows] {
                append line " [format %.3f [dict get $judged peak]] at [closing_place [dict get $judged where]][expr {[dict get $judged met] ? "" : ", over"}] |"
            }
            set tried [lmap candidate [dict get $entry tried] {
                format "%d/%s/%d=%.3f" [dict get $candidate counts stack_finger] \
                    [join [dict get $candidate counts upper_inv] ,] [dict get $candidate counts lower_inv] [dict get $candidate ratio]
            }]
            append line " [format %.3f [dict get $entry on_time]] at [dict get $entry on_corner] | [join $tried {, }] |"
            lappend lines $line
        }
        return [join $lines \n]\n
    }

    proc width_report {study split leaves} {
        set low [lindex [width_shares] 0]
        set high [lindex [width_shares] end]
        set lines [list "" "## Width ratio" "" \
            "The square law puts the maximum of a stack of fixed total width at equal widths. A top share of $low or $high gives a sum of 1/z of [format %.2f [inverse_width_sum [list $low [expr {1.0 - $low}]]]] against [format %.0f [inverse_width_sum [square_law_optimum 2]]], so [format %.2f [square_law_ratio [list $low [expr {1.0 - $low}]]]] of the peak current, a drop of [format %.0f [square_law_drop_pct $low]]%." "" \
            "On the tables the stack current is found at every top share from $low to $high in steps of 0.05 with mid solved, each body on its source and both gates on VSS. The share at the maximum takes steps within 0.1% of the greatest as equal and picks the one nearest equal widths. The peak between steps is the vertex of the parabola through the greatest step and its neighbours, and the drops are below the greatest step." "" \
            "| corner | VDD | share at the maximum | peak between steps | stack current at the peak | drop at $low | drop at $high |" \
            "|---|---|---|---|---|---|---|"]
        dict for {supply corners} $study {
            dict for {name peak} $corners {
                lappend lines "| $name ([dict get $peak table_corner]) | [format %.3f [dict get $peak vdd_v]] V | [dict get $peak share] | [format %.3f [dict get $peak fit_share]] | [format %.3f [expr {[dict get $peak fit_current] * 1e6}]] uA/um | [format %.1f [dict get $peak drop_low_pct]]% | [format %.1f [dict get $peak drop_high_pct]]% |"
            }
        }
        lappend lines "" "The clamp takes its widths from the maximum at [dict get $split corner] at the clamping drop, a top share of [dict get $split share]: [dict get $split top] and [dict get $split bottom] of [expr {2 * $leaves}] leaves, equal widths, before the closing runs."
        return $lines
    }
}
