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
        return [check_counts [read_dict_file $path]]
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
    proc netlist {counts {source ""} {bus 0}} {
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
            set devices {}
            foreach line [lrange $lines $first end] {
                if {[string match X* $line]} {
                    set line [regsub -all {\mVDD\M} $line vdd_devices]
                    set line [regsub -all {\mVSS\M} $line vss_devices]
                }
                lappend devices $line
            }
            set lines [concat [lrange $lines 0 $first-1] $devices]
        }
        lappend lines ".ends $cell" ""
        return [join $lines \n]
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
