# Width-ratio sweep of the stack's clamp pfets, a signoff bench in command form: tclsh sim/sweep.tcl | read SWEEP_FILE

set sweep_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $sweep_root lib]
package require clampsize

namespace eval sweep {
    variable root $::sweep_root
    variable built [file join $root build stack_clamp_3v3]
    variable cell stack_clamp_3v3

    proc fail {message} {
        return -code error "sweep: $message"
    }

    proc setting {name} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; signoff sets it for a bench in command form"
        }
        return $::env($name)
    }

    proc read_text {path} {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # Total width and length of the engine's clamp, and its clamping drop
    proc engine_stack {} {
        variable built
        set counts [clampsize::read_counts [file join $built counts.tcl]]
        set predicted [clampsize::read_dict_file [file join $built predicted.tcl]]
        if {![dict exists $predicted sweep_vdd_v] || ![clampsize::plain_number [dict get $predicted sweep_vdd_v]]} {
            fail "[file join $built predicted.tcl] gives no clamping drop sweep_vdd_v"
        }
        set device [clampsize::leaf stack_finger clamp]
        set each [expr {[dict get $counts stack_finger] * [clampsize::leaf_width stack_finger clamp]}]
        return [dict create model [dict get $device model] finger [dict get $device w] \
            l [dict get $counts stack_l] each_um $each total_um [expr {2.0 * $each}] \
            vdd_v [dict get $predicted sweep_vdd_v]]
    }

    # Magic's resistance extraction splits a labelled net into pieces named
    # NET__labelKxtN or NET__labelKxnN, so a piece is taken as its net
    proc net_name {node} {
        regsub {__label[0-9]+x[a-z][0-9]+$} $node {} net
        return $net
    }

    # SPICE lines with their continuations joined
    proc joined_lines {text} {
        set lines {}
        foreach line [split $text \n] {
            if {[string match +* $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        return $lines
    }

    # The clamp pfets of the netlist under test: the top one between VDD
    # and mid with its body on VDD, the bottom one between mid and VSS with
    # its body on mid. An extraction may name drain and source either way.
    # Their widths add up over every MOS device on those nets.
    proc netlist_stack {path} {
        variable cell
        set sides {mid.VDD {top VDD} VDD.mid {top VDD} VSS.mid {bottom mid} mid.VSS {bottom mid}}
        set inside 0
        set found {}
        foreach line [joined_lines [read_text $path]] {
            set words [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $words 0] .subckt]} {
                set inside [expr {[lindex $words 1] eq $cell}]
                continue
            }
            if {[string equal -nocase [lindex $words 0] .ends]} {
                set inside 0
                continue
            }
            if {!$inside || ![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} continue
            lassign $words name drain gate source body model
            if {![string match -nocase *fet* $model]} {
                continue
            }
            lassign [lmap node [list $drain $source $body] {net_name $node}] drain source body
            if {![dict exists $sides $drain.$source]} {
                continue
            }
            lassign [dict get $sides $drain.$source] side well
            if {$body ne $well} {
                fail "$path: $name has its body on $body, not on $well"
            }
            set values {m 1}
            foreach word [lrange $words 6 end] {
                if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                    dict set values [string tolower $key] $value
                }
            }
            foreach key {w l m} {
                if {![dict exists $values $key] || ![clampsize::plain_number [dict get $values $key]]} {
                    fail "$path: $name has no number for $key"
                }
            }
            dict lappend found $side [list $model [dict get $values w] [dict get $values l] [dict get $values m]]
        }
        set stack {}
        foreach side {top bottom} {
            if {![dict exists $found $side]} {
                fail "$path: no clamp pfet of $cell on the $side side of mid"
            }
            set width 0.0
            foreach device [dict get $found $side] {
                lassign $device model w l m
                dict set stack models $model 1
                dict set stack lengths [expr {double($l)}] 1
                set width [expr {$width + $w * $m}]
            }
            dict set stack $side $width
        }
        return $stack
    }

    # The netlist's clamp must be the engine's, or the sweep would study a
    # width that the circuit does not have
    proc check_stack {engine netlist path} {
        set models [dict keys [dict get $netlist models]]
        set lengths [dict keys [dict get $netlist lengths]]
        if {$models ne [list [dict get $engine model]]} {
            fail "$path: the clamp pfets are [join $models {, }], the engine's are [dict get $engine model]"
        }
        if {[llength $lengths] != 1 || abs([lindex $lengths 0] - [dict get $engine l]) > 1e-9} {
            fail "$path: the clamp pfets have l [join $lengths {, }] um, the engine's [dict get $engine l] um"
        }
        foreach side {top bottom} {
            if {abs([dict get $netlist $side] - [dict get $engine each_um]) > 1e-6} {
                fail "$path: the $side clamp pfet is [dict get $netlist $side] um wide, the engine's [dict get $engine each_um] um"
            }
        }
    }

    # The two clamp pfets alone at a fixed total width, each in its own well
    # on its source and both gates on VSS, one op a share. The share's
    # parameter must not be named like one of the kit's subcircuit
    # parameters (mult is one), which would shadow it.
    proc deck {engine header} {
        set total [dict get $engine total_um]
        set finger [dict get $engine finger]
        set model [dict get $engine model]
        set l [dict get $engine l]
        set lines [list \
            "$::sweep::cell width-ratio sweep: the two clamp pfets alone at [format %g $total] um in total" \
            ".include $header" \
            ".param total_um=$total top_share=0.5" \
            "Vdd vdd 0 [dict get $engine vdd_v]" \
            "Vsense vdd top 0" \
            "Xtop mid 0 top top $model w=$finger l=$l m={top_share * total_um / $finger}" \
            "Xbottom 0 0 mid mid $model w=$finger l=$l m={(1 - top_share) * total_um / $finger}" \
            ".control" \
            "set num_threads=1" \
            "foreach share [clampsize::width_shares]" \
            "  alterparam top_share=\$share" \
            "  reset" \
            "  op" \
            "  let stack_a = i(vsense)" \
            "  let mid_v = v(mid)" \
            {  echo "$share $curplot $&stack_a $&mid_v" >> sweep.tsv} \
            "end" \
            ".endc" \
            ".end"]
        return [join $lines \n]\n
    }

    proc run {} {
        set folder [setting SIGNOFF_DIR]
        set header [setting SIGNOFF_HEADER]
        set netlist [setting SIGNOFF_NETLIST]
        set engine [engine_stack]
        check_stack $engine [netlist_stack $netlist] $netlist

        file mkdir $folder
        set sweep [file join $folder sweep.tsv]
        file delete $sweep
        set channel [open [file join $folder sweep.spice] w]
        puts -nonewline $channel [deck $engine $header]
        close $channel
        if {[catch {exec sh -c {cd "$1" && exec ngspice -b sweep.spice > sweep.log 2>&1} ngspice $folder} message]} {
            fail "ngspice failed in $folder: $message"
        }
        clampsize::bench_log $folder sweep.log

        return [concat [figures $sweep] [list sweep_vdd_v [dict get $engine vdd_v] \
            total_um [format %g [dict get $engine total_um]]]]
    }

    # Figures of a sweep file, all of them or an error
    proc figures {path} {
        set points [clampsize::read_sweep $path]
        set peak [clampsize::sweep_peak $points]
        set middle [lsearch -exact -index 0 $points 0.50]
        return [list \
            peak_ratio [dict get $peak share] \
            drop_low_pct [format %.3f [dict get $peak drop_low_pct]] \
            drop_high_pct [format %.3f [dict get $peak drop_high_pct]] \
            fit_ratio [format %.4f [dict get $peak fit_share]] \
            peak_a [format %.6g [dict get $peak greatest_current]] \
            fit_peak_a [format %.6g [dict get $peak fit_current]] \
            equal_a [format %.6g [lindex $points $middle 1]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        set command sweep::run
    } elseif {[llength $argv] == 2 && [lindex $argv 0] eq "read"} {
        set command [list sweep::figures [file normalize [lindex $argv 1]]]
    } else {
        puts stderr "usage: tclsh sim/sweep.tcl | read SWEEP_FILE"
        exit 2
    }
    cd $sweep::root
    if {[catch $command figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
