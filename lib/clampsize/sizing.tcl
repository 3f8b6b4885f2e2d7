# Sizing dicts: reading, checking and quantising to whole leaf cells

namespace eval clampsize {
    variable device_keys {w l}

    proc fail {message} {
        return -code error -errorcode {CLAMPSIZE SIZING} "sizing: $message"
    }

    # Lines starting with # are comments; the rest must be one Tcl dict.
    proc read_dict_file {path} {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        set body {}
        foreach line [split $text \n] {
            if {[string match #* [string trim $line]]} continue
            append body $line \n
        }
        if {[catch {llength $body} count] || $count % 2} {
            fail "$path is not a Tcl dict"
        }
        set result [dict create {*}$body]
        if {[dict size $result] * 2 != $count} {
            fail "$path names a key twice"
        }
        return $result
    }

    proc positive {value key} {
        if {![plain_number $value] || $value <= 0} {
            fail "$key: expected a positive number, got '$value'"
        }
        return [expr {double($value)}]
    }

    proc take {sizing key} {
        if {![dict exists $sizing $key]} {
            fail "missing key $key"
        }
        return [dict get $sizing $key]
    }

    proc check_keys {group allowed where} {
        if {[catch {dict size $group}]} {
            fail "$where: expected a dict, got '$group'"
        }
        foreach key [dict keys $group] {
            if {$key ni $allowed} {
                fail "$where.$key: unknown key"
            }
        }
        foreach key $allowed {
            if {![dict exists $group $key]} {
                fail "missing key $where.$key"
            }
        }
    }

    proc check_device {group where} {
        check_keys $group {w l} $where
        set device {}
        foreach key {w l} {
            dict set device $key [positive [dict get $group $key] $where.$key]
        }
        return $device
    }

    proc check_sizing {sizing} {
        check_keys $sizing {cell clamp resistor capacitor chain restorer} sizing
        set cell [dict get $sizing cell]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            fail "cell: '$cell' is not a cell name"
        }

        set checked [dict create cell $cell]
        foreach part {clamp resistor restorer} {
            dict set checked $part [check_device [dict get $sizing $part] $part]
        }
        set capacitor [dict get $sizing capacitor]
        check_keys $capacitor {area} capacitor
        dict set checked capacitor area [positive [dict get $capacitor area] capacitor.area]

        set chain [dict get $sizing chain]
        if {[catch {llength $chain} count] || $count == 0} {
            fail "chain: expected a list of stages, got '$chain'"
        }
        if {$count % 2 == 0} {
            fail "chain: $count stages; the chain needs an odd stage count"
        }
        set stages {}
        set index 0
        foreach stage $chain {
            incr index
            check_keys $stage {pfet nfet} chain.$index
            lappend stages [dict create \
                pfet [check_device [dict get $stage pfet] chain.$index.pfet] \
                nfet [check_device [dict get $stage nfet] chain.$index.nfet]]
        }
        dict set checked chain $stages
        return $checked
    }

    proc read_sizing {path} {
        return [check_sizing [read_dict_file $path]]
    }

    # Leaf count that covers a width; a hair of slack keeps 2000/40 at 50
    proc whole {amount unit} {
        return [expr {max(1, int(ceil($amount / $unit - 1e-9)))}]
    }

    proc same_length {device leafname part where} {
        set drawn [dict get [leaf $leafname $part] l]
        if {abs([dict get $device l] - $drawn) > 1e-6} {
            fail "$where.l: [dict get $device l] um has no leaf cell; $leafname draws $drawn um"
        }
    }

    # Counts of each leaf cell, the form that the netlist writer and the
    # tiler both read
    proc quantise {sizing} {
        set clamp [dict get $sizing clamp]
        same_length $clamp clamp_finger clamp clamp
        set counts [dict create cell [dict get $sizing cell]]
        dict set counts clamp_finger [whole [dict get $clamp w] [leaf_width clamp_finger clamp]]

        set resistor [dict get $sizing resistor]
        set drawn [dict get [leaf res_segment resistor] w]
        if {abs([dict get $resistor w] - $drawn) > 1e-6} {
            fail "resistor.w: [dict get $resistor w] um has no leaf cell; res_segment draws $drawn um"
        }
        dict set counts res_segment [whole [dict get $resistor l] [dict get [leaf res_segment resistor] l]]

        set unit [leaf cap_unit capacitor]
        dict set counts cap_unit [whole [dict get $sizing capacitor area] \
            [expr {[dict get $unit w] * [dict get $unit l]}]]

        set units {}
        set index 0
        foreach stage [dict get $sizing chain] {
            incr index
            same_length [dict get $stage pfet] inv_unit pfet chain.$index.pfet
            same_length [dict get $stage nfet] inv_unit nfet chain.$index.nfet
            lappend units [expr {max(
                [whole [dict get $stage pfet w] [leaf_width inv_unit pfet]],
                [whole [dict get $stage nfet w] [leaf_width inv_unit nfet]])}]
        }
        dict set counts inv_unit $units

        set restorer [dict get $sizing restorer]
        same_length $restorer restorer restorer restorer
        dict set counts restorer [whole [dict get $restorer w] [leaf_width restorer restorer]]
        return $counts
    }

    # Device sizes that the counts stand for, for reports
    proc quantised_sizes {counts} {
        set clamp [leaf clamp_finger clamp]
        set sizes [dict create \
            clamp_w [expr {[dict get $counts clamp_finger] * [leaf_width clamp_finger clamp]}] \
            clamp_l [dict get $clamp l] \
            resistor_l [expr {[dict get $counts res_segment] * [dict get [leaf res_segment resistor] l]}] \
            capacitor_area [expr {[dict get $counts cap_unit] * [dict get [leaf cap_unit capacitor] w] \
                * [dict get [leaf cap_unit capacitor] l]}] \
            restorer_w [expr {[dict get $counts restorer] * [leaf_width restorer restorer]}]]
        set stages {}
        foreach units [dict get $counts inv_unit] {
            lappend stages [list \
                pfet_w [expr {$units * [leaf_width inv_unit pfet]}] \
                nfet_w [expr {$units * [leaf_width inv_unit nfet]}]]
        }
        dict set sizes stages $stages
        return $sizes
    }
}
