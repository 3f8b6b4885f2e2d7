# Leaf counts to the schematic netlist

namespace eval clampsize {
    proc count {counts key {least 1}} {
        if {![dict exists $counts $key]} {
            fail "missing key $key"
        }
        set value [dict get $counts $key]
        if {![string is integer -strict $value] || $value < $least} {
            fail "$key: expected a whole number of at least $least, got '$value'"
        }
        return $value
    }

    proc check_counts {counts} {
        if {[catch {dict size $counts}]} {
            fail "leaf counts are not a Tcl dict"
        }
        set allowed {cell clamp_finger res_segment cap_unit inv_unit restorer}
        foreach key [dict keys $counts] {
            if {$key ni $allowed} {
                fail "$key: unknown key"
            }
        }
        set cell [take $counts cell]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            fail "cell: '$cell' is not a cell name"
        }
        foreach key {clamp_finger res_segment cap_unit restorer} {
            count $counts $key
        }
        set units [take $counts inv_unit]
        if {[catch {llength $units} stages] || $stages % 2 == 0} {
            fail "inv_unit: expected an odd number of stages, got '$units'"
        }
        foreach value $units {
            if {![string is integer -strict $value] || $value < 1} {
                fail "inv_unit: expected whole numbers of at least 1, got '$units'"
            }
        }
        return $counts
    }

    proc read_counts {path} {
        set counts [read_dict_file $path]
        if {[counts_topology $counts] eq "stack"} {
            return [check_stack_counts $counts]
        }
        return [check_counts $counts]
    }

    # Leaf counts of stack_clamp_3v3: stack_finger leaves for each of the
    # two clamp devices at length stack_l, res_segment leaves of the timer,
    # the divider halves and the tie, and the stage units
    proc check_stack_counts {counts} {
        if {[catch {dict size $counts}]} {
            fail "leaf counts are not a Tcl dict"
        }
        set allowed {cell stack_finger stack_l res_segment pcap_unit upper_first upper_inv
            lower_first lower_inv divider_upper divider_lower tie_segment cap_unit}
        foreach key [dict keys $counts] {
            if {$key ni $allowed} {
                fail "$key: unknown key"
            }
        }
        set cell [take $counts cell]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            fail "cell: '$cell' is not a cell name"
        }
        foreach key {stack_finger res_segment pcap_unit upper_first lower_first lower_inv
                divider_upper divider_lower tie_segment cap_unit} {
            count $counts $key
        }
        set lengths [dict get [leaf stack_finger clamp] lengths]
        set l [take $counts stack_l]
        if {![plain_number $l] || [lsearch -real $lengths $l] < 0} {
            fail "stack_l: '$l' um has no leaf cell; stack_finger draws [join $lengths {, }] um"
        }
        set units [take $counts upper_inv]
        if {[catch {llength $units} stages] || $stages != 3} {
            fail "upper_inv: expected the units of the second, third and last upper stages, got '$units'"
        }
        foreach value $units {
            if {![string is integer -strict $value] || $value < 1} {
                fail "upper_inv: expected whole numbers of at least 1, got '$units'"
            }
        }
        return $counts
    }

    proc device_line {name drain gate source body device multiple} {
        set line [format "X%s %s %s %s %s %s W=%s L=%s" $name $drain $gate $source $body \
            [dict get $device model] [dict get $device w] [dict get $device l]]
        if {$multiple > 1} {
            append line " m=$multiple"
        }
        return $line
    }

    # Output net of each inverter stage; the last one drives the clamp
    proc stage_nets {stages} {
        set nets {}
        for {set index 1} {$index < $stages} {incr index} {
            lappend nets stage$index
        }
        lappend nets gate
        return $nets
    }

    # A bus resistance splits each rail into its port and the devices' side,
    # for the engine's own runs on the schematic; signed-off netlists have none.
    # Device lines from FIRST on moved behind the bus resistors, onto
    # vdd_devices and vss_devices
    proc behind_bus {lines first} {
        set devices {}
        foreach line [lrange $lines $first end] {
            if {[string match X* $line]} {
                set line [regsub -all {\mVDD\M} $line vdd_devices]
                set line [regsub -all {\mVSS\M} $line vss_devices]
            }
            lappend devices $line
        }
        return [concat [lrange $lines 0 $first-1] $devices]
    }

    proc netlist {counts {source ""} {bus 0}} {
        if {[counts_topology $counts] eq "stack"} {
            return [stack_netlist $counts $source $bus]
        }
        check_counts $counts
        set cell [dict get $counts cell]
        set lines [list "* $cell: RC-triggered supply clamp"]
        if {$source ne ""} {
            lappend lines "* Written by bin/clampsize from $source; edit the sizing, not this file."
        }
        lappend lines "" ".subckt $cell VDD VSS"
        if {$bus > 0} {
            lappend lines "* bus resistance of the engine's runs" \
                "Rbus_vdd VDD vdd_devices [expr {$bus / 2.0}]" "Rbus_vss vss_devices VSS [expr {$bus / 2.0}]"
            set first [llength $lines]
        }

        lappend lines "* clamp"
        set clamp [leaf clamp_finger clamp]
        lappend lines [device_line Mclamp VDD gate VSS VSS $clamp \
            [expr {[dict get $counts clamp_finger] * [dict get $clamp fingers]}]]

        lappend lines "* timer resistor, VDD to timer"
        set segment [leaf res_segment resistor]
        set segments [dict get $counts res_segment]
        set from VDD
        for {set index 1} {$index <= $segments} {incr index} {
            set to [expr {$index == $segments ? "timer" : "res$index"}]
            lappend lines [format "XR%d %s %s VSS %s L=%s" $index $from $to \
                [dict get $segment model] [dict get $segment l]]
            set from $to
        }

        lappend lines "* timer capacitor"
        set unit [leaf cap_unit capacitor]
        lappend lines [device_line Mcap VSS timer VSS VSS $unit \
            [expr {[dict get $counts cap_unit] * [dict get $unit fingers]}]]

        lappend lines "* inverter chain"
        set units [dict get $counts inv_unit]
        set outputs [stage_nets [llength $units]]
        set input timer
        set pfet [leaf inv_unit pfet]
        set nfet [leaf inv_unit nfet]
        set index 0
        foreach stage $units output $outputs {
            incr index
            lappend lines [device_line Mp$index $output $input VDD VDD $pfet [expr {$stage * [dict get $pfet fingers]}]]
            lappend lines [device_line Mn$index $output $input VSS VSS $nfet [expr {$stage * [dict get $nfet fingers]}]]
            set input $output
        }

        lappend lines "* level restorer"
        set restorer [leaf restorer restorer]
        lappend lines [device_line Mrestorer timer [lindex $outputs 0] VDD VDD $restorer \
            [expr {[dict get $counts restorer] * [dict get $restorer fingers]}]]

        if {$bus > 0} {
            set lines [behind_bus $lines $first]
        }
        lappend lines ".ends $cell" ""
        return [join $lines \n]
    }

    # Segments of one resistor in series from one net to another
    proc segment_lines {name net from to segments} {
        set segment [leaf res_segment resistor]
        set lines {}
        for {set index 1} {$index <= $segments} {incr index} {
            set next [expr {$index == $segments ? $to : "$net$index"}]
            lappend lines [format "XR%s%d %s %s VSS %s L=%s" $name $index $from $next \
                [dict get $segment model] [dict get $segment l]]
            set from $next
        }
        return $lines
    }

    # pfet and nfet of one inverter stage of a leaf, nfet source and body given
    # Each nfet's body is on its source: the upper chain's nfets sit in a
    # p-well on nbias inside a deep n-well, so that no terminal pair of a
    # 1.8 V device sees the whole rail
    proc stage_lines {name leafname units input output high nfet_source} {
        set pfet [leaf $leafname pfet]
        set nfet [leaf $leafname nfet]
        return [list \
            [device_line Mp$name $output $input $high $high $pfet [expr {$units * [dict get $pfet fingers]}]] \
            [device_line Mn$name $output $input $nfet_source $nfet_source $nfet [expr {$units * [dict get $nfet fingers]}]]]
    }

    proc stack_netlist {counts {source ""} {bus 0}} {
        check_stack_counts $counts
        set cell [dict get $counts cell]
        set lines [list "* $cell: two-stack single-RC supply clamp"]
        if {$source ne ""} {
            lappend lines "* Written by bin/clampsize from $source; edit the specification, not this file."
        }
        lappend lines "" ".subckt $cell VDD VSS"
        if {$bus > 0} {
            lappend lines "* bus resistance of the engine's runs" \
                "Rbus_vdd VDD vdd_devices [expr {$bus / 2.0}]" "Rbus_vss vss_devices VSS [expr {$bus / 2.0}]"
        }
        set first [llength $lines]

        lappend lines "* clamp stack, each pfet in its own well on its source"
        set clamp [dict merge [leaf stack_finger clamp] [dict create l [dict get $counts stack_l]]]
        set multiple [expr {[dict get $counts stack_finger] * [dict get $clamp fingers]}]
        lappend lines [device_line Mtop mid gate_top VDD VDD $clamp $multiple]
        lappend lines [device_line Mbottom VSS gate_bottom mid mid $clamp $multiple]

        lappend lines "* timer resistor, VDD to timer, and capacitor, timer to nbias"
        lappend lines {*}[segment_lines "" res VDD timer [dict get $counts res_segment]]
        set unit [leaf pcap_unit capacitor]
        lappend lines [device_line Mcap timer nbias timer timer $unit \
            [expr {[dict get $counts pcap_unit] * [dict get $unit fingers]}]]

        lappend lines "* upper chain, VDD to nbias"
        lassign [dict get $counts upper_inv] second third last
        lappend lines {*}[stage_lines u1 upper_first [dict get $counts upper_first] timer upper1 VDD nbias]
        lappend lines {*}[stage_lines u2 upper_inv $second upper1 upper2 VDD nbias]
        lappend lines {*}[stage_lines u3 upper_inv $third upper2 upper3 VDD nbias]
        lappend lines {*}[stage_lines u4 upper_inv $last upper3 gate_top VDD nbias]

        lappend lines "* lower predriver, mid to VSS"
        lappend lines {*}[stage_lines l1 lower_first [dict get $counts lower_first] nbias lower1 mid VSS]
        lappend lines {*}[stage_lines l2 lower_inv [dict get $counts lower_inv] lower1 gate_bottom mid VSS]

        lappend lines "* bias divider, tie of mid to nbias, nbias capacitor"
        lappend lines {*}[segment_lines bu bias_upper VDD nbias [dict get $counts divider_upper]]
        lappend lines {*}[segment_lines bl bias_lower nbias VSS [dict get $counts divider_lower]]
        lappend lines {*}[segment_lines tie tie mid nbias [dict get $counts tie_segment]]
        set unit [leaf cap_unit capacitor]
        lappend lines [device_line Mnbias VSS nbias VSS VSS $unit \
            [expr {[dict get $counts cap_unit] * [dict get $unit fingers]}]]

        if {$bus > 0} {
            set lines [behind_bus $lines $first]
        }
        lappend lines ".ends $cell" ""
        return [join $lines \n]
    }

    # Sets a script's variables in namespace NS from one block's entry of its
    # table of blocks, and NS's block to the block's name
    proc use_block {ns blocks name} {
        if {![dict exists $blocks $name]} {
            error "unknown block '$name', expected one of [join [dict keys $blocks] {, }]"
        }
        dict for {key value} [dict get $blocks $name] {
            set ${ns}::$key $value
        }
        set ${ns}::block $name
    }

    proc write_text {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # A dict as one key and value a line, under a comment line
    proc write_dict {path values comment} {
        set lines [list "# $comment"]
        dict for {key value} $values {
            lappend lines [list $key $value]
        }
        write_text $path [join $lines \n]\n
    }
}
