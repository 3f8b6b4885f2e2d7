# The datasheet generator on clamp_3v3: its inputs, the comparison with the stack and the kit's clamp, and block 1 after it
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim datasheet.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
datasheet::use_block clamp_3v3

set cases [file join $root tests cases c33_datasheet]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# FILE under the inputs with each OLD NEW pair replaced; every old must be there
proc edit {folder file args} {
    set path [file join $folder build $file]
    set text [read_file $path]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "$file has no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    put $path $text
}

# The good inputs laid out as under build/, from the files of one build,
# both sign-offs, make cross, make mc and the runs of make datasheet. The
# run logs of the hbm bench are kept as run.txt, since git ignores *.log,
# and the runs on the kit's clamp get the sha1 of the kit's netlist as it
# is here. Every run is made newer than the layout it ran on.
proc inputs {name} {
    set folder [makeDirectory c33_datasheet_$name]
    file delete -force [file join $folder build]
    file copy [file join $::cases good] [file join $folder build]
    foreach block {clamp_3v3 stack_clamp_3v3} {
        foreach log [glob [file join $folder build signoff $block spec hbm * run.txt]] {
            file rename $log [file join [file dirname $log] run.log]
        }
    }
    set kit [datasheet::kit_sha1]
    foreach run [glob [file join $folder build datasheet_clamp_3v3 run kit_* figures.tsv]] {
        put $run [string map [list KIT_SHA1 $kit] [read_file $run]]
    }
    set now [clock seconds]
    dict for {input path} $datasheet::inputs {
        if {[file isfile [file join $folder $path]]} {
            file mtime [file join $folder $path] $now
        }
    }
    file mtime [file join $folder [dict get $datasheet::inputs layout]] [expr {$now - 600}]
    set datasheet::base $folder
    set datasheet::folder [file join $folder build datasheet_clamp_3v3]
    return $folder
}

proc load_failure {name script} {
    set folder [inputs $name]
    uplevel 1 [list set folder $folder]
    uplevel 1 $script
    return [string map [list $folder FOLDER] [failure {datasheet::load}]]
}

proc document {} {
    set data [datasheet::load]
    return [datasheet::render $data abc1234 [datasheet::clamp_figures $data]]
}

proc line_of {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    return "no line $pattern"
}

proc rows {path} {
    set rows [datasheet::read_rows [file join $::root $path]]
    if {[string match *stack* $path]} {
        lappend rows {*}[datasheet::read_rows [file join $::root signoff stack_clamp_3v3.toml]]
    }
    return $rows
}

proc row {name {path signoff/clamp_3v3.limits.toml}} {
    return [datasheet::row_named [rows $path] $name]
}

# Good inputs
test c33-load-good {each row's worst and its place, and the leaf cells of the thick set} -body {
    inputs good
    set data [datasheet::load]
    list {*}[lmap name {hbm_2kv_peak_vdd hbm_4kv_peak_vdd on_time timer_with_leak area} {
        set entry [datasheet::judged_row $data $name]
        list [dict get $entry value] [dict get $entry where] [dict get $entry verdict]
    }] [lmap device [dict get $data devices] {lindex $device 4}]
} -result {{4.89695 {ss_hot hbm_kv=2} met} {6.15309 {ss_hot hbm_kv=4} met} {1.62991 ff_cold met} {3.28029 ss_hot met} {11574.46 {the bounding box of clamp_3v3} met} {{102 hv_clamp_finger} {11 res_segment} {12 hv_cap_unit} {11 hv_inv_unit} {the same units} {1 hv_restorer}}}

test c33-render-comparison {the comparison gives each column's worst with its place, what the stack lacks and the misses} -body {
    inputs render
    set text [document]
    lmap pattern {"| area | * (the bounding box*" "| peak VDD at 2 kV*" "| peak VDD at 4 kV*" "| on-time, shortest*" "| standby current at tt*"
            "| standby current at ff*" "| timer node*" "| largest steady-state*"} {
        line_of $text $pattern
    }
} -result {{| area | 11574 um2 (the bounding box of clamp_3v3) | 51745 um2 (the bounding box of stack_clamp_3v3) | 15000 um2 (75 um x 200 um, its LEF) |} {| peak VDD at 2 kV, worst corner and edge | 4.897 V (ss_hot, 1.5 uH) | 6.899 V (ss_hot, 1.5 uH) miss | 5.175 V (ss_hot, 1.5 uH) |} {| peak VDD at 4 kV, worst corner and edge | 6.153 V (ss_hot, 1.5 uH) | none, no 4 kV row | 7.62 V (ss_hot, 1.5 uH) miss |} {| on-time, shortest over the corners | 1.63 us (ff_cold) | 1.697 us (ff_cold) | 0.4829 us (ff_cold) miss |} {| standby current at tt, 27 C | 0.003359 uA (tt, 27 C) | 1.33 uA (tt, 27 C) | 0.001576 uA (tt, 27 C) |} {| standby current at ff, 125 C | 1.038 uA (ff_cold, 125 C) | 1.601 uA (ff_hot, 125 C) | 0.4381 uA (ff_hot, 125 C) |} {| timer node with 1 uA of leak, lowest over the corners | 3.28 V (ss_hot) | none, no leak bench and no leak row | 2.643 V (ss_hot) miss |} {| largest steady-state voltage across a gate oxide | 3.3 V (tt) | 1.664 V (ff_hot) | 3.3 V (tt) |}}

test c33-render-sections {the document names its runs, has no Verilog-A section and says the block has no view yet} -body {
    inputs sections
    set text [document]
    list [regexp {^Generated by `make datasheet BLOCK=clamp_3v3` with sim/datasheet\.tcl from commit abc1234, from the `signoff run` of \d{4}-\d\d-\d\d \d\d:\d\d UTC, the `make cross BLOCK=clamp_3v3` run of \d{4}-\d\d-\d\d \d\d:\d\d UTC, the `make mc BLOCK=clamp_3v3` run of \d{4}-\d\d-\d\d \d\d:\d\d UTC, the `signoff run signoff/stack_clamp_3v3\.toml` of \d{4}-\d\d-\d\d \d\d:\d\d UTC and the runs of `make datasheet BLOCK=clamp_3v3` of 2026-12-25 03:35 UTC\. Edit} $text] \
        [line_of $text "| Verilog-A |*"] \
        [string match "*clamp_3v3 has no Verilog-A view yet*" $text] [string first "## Verilog-A view" $text] \
        [string first compare-va $text]
} -result {1 {| Verilog-A | none yet | - | - |} 1 -1 -1}

test c33-render-headings {the sections of the document in order} -body {
    inputs headings
    lmap {heading} [regexp -all -inline -line {^##? .*$} [document]] {set heading}
} -result {{# clamp_3v3 datasheet} {## Devices} {## Ports and nets} {## Sign-off} {## Specification} {## On-time to plan with} {## HBM discharge} {## Supply step and power-up ramp} {## Mismatch} {## Other corners} {## Area} {## Against the other 3.3 V clamps} {## Views} {## Not run}}

test c33-render-no-path {the document prints no path of this machine, and the kit's files under $PDK_ROOT} -body {
    set folder [inputs no_path]
    set text [document]
    list [string first $root $text] [string first $folder $text] [string first [clampsize::pdk_root]/ $text] \
        [string match {*$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice*} $text]
} -result {-1 -1 -1 1}

test c33-render-kit {the kit's devices and its figures at each corner} -body {
    inputs kit
    set text [document]
    list [line_of $text "| Xclamp_xtor |*"] [line_of $text "| Xcxtor2 |*"] [line_of $text "| peak VDD at 2 kV, the higher edge*"] \
        [line_of $text "| sky130_fd_io__top_hvclamp | Xnc1 |*"] [string match "*ogc_hvc, which no device uses, on VSS*" $text]
} -result {{| Xclamp_xtor | sky130_fd_pr__nfet_g5v0d10v5 | drn_hvc, g_nclamp, src_bdy_hvc, src_bdy_hvc | 2400 um x 0.5 um (120 x 20 um) |} {| Xcxtor2 | sky130_fd_pr__nfet_g5v0d10v5 | drn_hvc, g_nclamp, src_bdy_hvc, src_bdy_hvc | 220 um x 0.5 um (22 x 10 um) |} {| peak VDD at 2 kV, the higher edge (V) | 4.464 | 4.248 | 5.175 | 4.028 | 4.971 |} {| sky130_fd_io__top_hvclamp | Xnc1 | sky130_fd_pr__nfet_g5v0d10v5 | src_bdy_hvc, g_pdpre, src_bdy_hvc, src_bdy_hvc | 3.300 | 3.300 | 3.300 | 3.300 | 3.300 |} 1}

# Worst picks of the comparison, unequal values in both orders
test c33-point-worst-orders {the highest peak, the lowest timer node and the shortest on-time win in both orders} -body {
    lmap {point pairs} {
        hbm_2kv {{{tt, 7.5 uH} 4.2} {{tt, 1.5 uH} 4.4}}
        leak {{ss_hot 2.64} {ff_cold 2.93}}
        on_time {{ff_cold 0.48} {ss_hot 0.97}}
        oxide {{tt 3.29} {ff_hot 3.3}}
    } {
        list [datasheet::point_worst $point $pairs] [datasheet::point_worst $point [lreverse $pairs]]
    }
} -result {{{4.4 {tt, 1.5 uH}} {4.4 {tt, 1.5 uH}}} {{2.64 ss_hot} {2.64 ss_hot}} {{0.48 ff_cold} {0.48 ff_cold}} {{3.3 ff_hot} {3.3 ff_hot}}}

test c33-hbm-edge-orders {the edge of the higher peak is named whichever edge the sign-off ran first} -body {
    set folder [inputs edge_orders]
    set pairs {}
    foreach order {{7.5 3.64821 1.5 4.89695} {1.5 4.89695 7.5 3.64821}} {
        lassign $order first_edge first_peak second_edge second_peak
        put [file join $folder build signoff clamp_3v3 spec hbm ss_hot_hbm_kv_2 run.log] \
            "edge_uh = $first_edge\nvdd_peak_v = $first_peak\nedge_uh = $second_edge\nvdd_peak_v = $second_peak\n"
        set values [list [dict create row hbm_2kv_peak_vdd where "ss_hot hbm_kv=2" value $first_peak unit V netlist layout] \
            [dict create row hbm_2kv_peak_vdd where "ss_hot hbm_kv=2" value $second_peak unit V netlist layout]]
        lappend pairs [datasheet::point_worst hbm_2kv [datasheet::hbm_pairs $values [row hbm_2kv_peak_vdd] values hbm_logs]]
    }
    set pairs
} -result {{4.89695 {ss_hot, 1.5 uH}} {4.89695 {ss_hot, 1.5 uH}}}

test c33-standby-place-orders {the standby point takes the worst of its process at its temperature in both orders} -body {
    set corners [datasheet::read_corners [file join $root signoff clamp_3v3.limits.toml]]
    set pairs {{{ff_cold temp=125} 1.02} {{ff_hot temp=125} 1.04} {{ff_hot temp=85} 3.0} {{tt temp=125} 4.0}}
    lmap order [list $pairs [lreverse $pairs]] {
        datasheet::point_worst standby_ff [datasheet::standby_pairs $order $corners ff 125]
    }
} -result {{1.04 {ff_hot, 125 C}} {1.04 {ff_hot, 125 C}}}

test c33-standby-none {a standby point with no run at its process and temperature fails} -body {
    set corners [datasheet::read_corners [file join $root signoff clamp_3v3.limits.toml]]
    failure {datasheet::standby_pairs {{{ff_cold temp=27} 0.007}} $corners ff 125}
} -result {no standby current at ff and 125 C}

test c33-largest-oxide-orders {the largest oxide voltage does not hang on the order of the devices} -body {
    set biases {{XMclamp 3.29 3.3} {XMcap 3.3 0.0}}
    list [datasheet::largest_bias $biases] [datasheet::largest_bias [lreverse $biases]]
} -result {{3.3 3.3} {3.3 3.3}}

# Limits the comparison judges, a case just past each
test c33-past-limits {a figure just past each row of clamp_3v3 that judges a point is a miss, on the limit it is not} -body {
    lmap {point row value} {
        area area 30000.01 hbm_2kv hbm_2kv_peak_vdd 6.001 hbm_4kv hbm_4kv_peak_vdd 7.001 on_time on_time 0.999
        standby_tt standby_current_typical 1.001 standby_ff standby_current 5.001 leak timer_with_leak 3.199
    } {
        set entry [dict create row [row $row]]
        set limit [dict get $entry row limit]
        list $point [string match "* miss" [datasheet::comparison_cell $point [dict merge $entry [dict create pairs [list [list tt $value]]]]]] \
            [string match "* miss" [datasheet::comparison_cell $point [dict merge $entry [dict create pairs [list [list tt $limit]]]]]]
    }
} -result {{area 1 0} {hbm_2kv 1 0} {hbm_4kv 1 0} {on_time 1 0} {standby_tt 1 0} {standby_ff 1 0} {leak 1 0}}

test c33-past-limits-stack {a figure just past each row of the stack that judges a point is a miss, on the limit it is not} -body {
    lmap {point row value} {
        hbm_2kv hbm_2kv_peak_vdd 6.001 on_time on_time 0.999 standby_tt standby_current 5.001
        standby_ff standby_current 5.001 oxide oxide_stress 1.981
    } {
        set entry [dict create row [row $row signoff/stack_clamp_3v3.limits.toml]]
        set limit [dict get $entry row limit]
        list $point [string match "* miss" [datasheet::comparison_cell $point [dict merge $entry [dict create pairs [list [list tt $value]]]]]] \
            [string match "* miss" [datasheet::comparison_cell $point [dict merge $entry [dict create pairs [list [list tt $limit]]]]]]
    }
} -result {{hbm_2kv 1 0} {on_time 1 0} {standby_tt 1 0} {standby_ff 1 0} {oxide 1 0}}

test c33-no-row {a point without a row is given without a verdict, and a lack with its reason} -body {
    list [datasheet::comparison_cell oxide {row {} pairs {{tt 9.9}}}] [datasheet::comparison_cell leak {none "no leak bench"}]
} -result {{9.9 V (tt)} {none, no leak bench}}

test c33-render-past {a kit peak, a stack oxide and a clamp_3v3 timer level just past their rows are marked in the document} -body {
    set folder [inputs render_past]
    edit $folder datasheet_clamp_3v3/run/kit_hbm_2kv_ss_hot/figures.tsv "vdd_peak_v\t4.94816 5.17528" "vdd_peak_v\t4.94816 6.001"
    edit $folder signoff/stack_clamp_3v3/spec/values.csv "oxide_stress,ff_hot,1.66391" "oxide_stress,ff_hot,1.981"
    edit $folder signoff/stack_clamp_3v3/spec/table.md "| 1.6639 | V | ff_hot |" "| 1.981 | V | ff_hot |"
    edit $folder signoff/clamp_3v3/spec/values.csv "timer_with_leak,ss_hot,3.28029" "timer_with_leak,ss_hot,3.199"
    edit $folder signoff/clamp_3v3/spec/table.md "| 3.2803 | V | ss_hot | 3.2803 |" "| 3.199 | V | ss_hot | 3.199 |"
    set text [document]
    list [line_of $text "| peak VDD at 2 kV*"] [line_of $text "| largest steady-state*"] [line_of $text "| timer node*"]
} -result {{| peak VDD at 2 kV, worst corner and edge | 4.897 V (ss_hot, 1.5 uH) | 6.899 V (ss_hot, 1.5 uH) miss | 6.001 V (ss_hot, 1.5 uH) miss |} {| largest steady-state voltage across a gate oxide | 3.3 V (tt) | 1.981 V (ff_hot) miss | 3.3 V (tt) |} {| timer node with 1 uA of leak, lowest over the corners | 3.199 V (ss_hot) miss | none, no leak bench and no leak row | 2.643 V (ss_hot) miss |}}

# Inputs of the clamp_3v3 entry
test c33-inputs-missing {every input of the entry that is missing fails, naming it and what makes it} -body {
    set messages {}
    dict for {input path} $datasheet::inputs {
        set folder [inputs missing_$input]
        file delete -force [file join $folder $path]
        lappend messages [string map [list $folder FOLDER] [failure {datasheet::load}]]
    }
    join $messages \n
} -result {no build/signoff/clamp_3v3/spec/values.csv; run signoff run signoff/clamp_3v3.toml first
no build/signoff/clamp_3v3/spec/table.md; run signoff run signoff/clamp_3v3.toml first
no build/signoff/clamp_3v3/report.json; run signoff run signoff/clamp_3v3.toml first
no build/signoff/clamp_3v3/spec/hbm; run signoff run signoff/clamp_3v3.toml first
no build/signoff/clamp_3v3/netlists/clamp_3v3.spice; run signoff run signoff/clamp_3v3.toml first
no build/clamp_3v3/report.md; run make build BLOCKS=clamp_3v3 first
no build/clamp_3v3/sizing.tcl; run make build BLOCKS=clamp_3v3 first
no build/clamp_3v3/counts.tcl; run make build BLOCKS=clamp_3v3 first
no build/clamp_3v3/predicted.tcl; run make build BLOCKS=clamp_3v3 first
no build/clamp_3v3/clamp_3v3.spice; run make build BLOCKS=clamp_3v3 first
no build/layout/clamp_3v3.mag; run make build BLOCKS=clamp_3v3 first
no build/cross_clamp_3v3/results.tsv; run make cross BLOCK=clamp_3v3 first
no build/mc_clamp_3v3/summary.md; run make mc BLOCK=clamp_3v3 RUNS=N first
no build/mc_clamp_3v3/on_time.tsv; run make mc BLOCK=clamp_3v3 RUNS=N first
no build/mc_clamp_3v3/threshold.tsv; run make mc BLOCK=clamp_3v3 RUNS=N first
no build/signoff/stack_clamp_3v3/spec/values.csv; run signoff run signoff/stack_clamp_3v3.toml first
no build/signoff/stack_clamp_3v3/spec/table.md; run signoff run signoff/stack_clamp_3v3.toml first
no build/signoff/stack_clamp_3v3/report.json; run signoff run signoff/stack_clamp_3v3.toml first
no build/signoff/stack_clamp_3v3/spec/hbm; run signoff run signoff/stack_clamp_3v3.toml first}

test c33-values-garbled {a sign-off value that is not a number fails with its line} -body {
    load_failure values_garbled {
        edit $folder signoff/clamp_3v3/spec/values.csv "on_time,ss_hot,2.39535" "on_time,ss_hot,nan"
    }
} -result {build/signoff/clamp_3v3/spec/values.csv line 39: on_time at 'ss_hot' is 'nan', not a number}

test c33-table-disagrees {a worst in the sign-off's table that its values do not give fails} -body {
    load_failure table_disagrees {
        edit $folder signoff/clamp_3v3/spec/table.md "| 4.897 | V | ss_hot hbm_kv=2 |" "| 4.9 | V | ss_hot hbm_kv=2 |"
    }
} -result {build/signoff/clamp_3v3/spec/values.csv gives 4.89695 as the worst of hbm_2kv_peak_vdd, build/signoff/clamp_3v3/spec/table.md 4.9}

test c33-signoff-garbled {a sign-off report that is not JSON fails} -body {
    string match {build/signoff/clamp_3v3/report.json: not JSON (*)} [load_failure signoff_garbled {
        put [file join $folder build signoff clamp_3v3 report.json] "verdict PASS"
    }]
} -result 1

test c33-layout-changed {a layout changed since the sign-off run fails and names the run to make again} -body {
    string match {build/layout/clamp_3v3.mag has changed since the sign-off run of *; run signoff run signoff/clamp_3v3.toml again} \
        [load_failure layout_changed {
            edit $folder layout/clamp_3v3.mag "stand-in" "changed stand-in"
        }]
} -result 1

test c33-hbm-log-missing {a sign-off without the run log of an hbm corner fails} -body {
    load_failure hbm_log_missing {
        file delete [file join $folder build signoff clamp_3v3 spec hbm ff_hot_hbm_kv_4 run.log]
    }
} -result {no build/signoff/clamp_3v3/spec/hbm/ff_hot_hbm_kv_4/run.log; run signoff run signoff/clamp_3v3.toml again}

test c33-hbm-log-garbled {a run log of the hbm bench that prints no edge fails} -body {
    load_failure hbm_log_garbled {
        edit $folder signoff/clamp_3v3/spec/hbm/tt_hbm_kv_2/run.log "edge_uh = 7.5\n" "" "edge_uh = 1.5\n" ""
    }
} -result {build/signoff/clamp_3v3/spec/hbm/tt_hbm_kv_2/run.log prints no edge_uh}

test c33-hbm-log-disagrees {a run log of the hbm bench that prints another peak than the sign-off's values fails} -body {
    load_failure hbm_log_disagrees {
        edit $folder signoff/clamp_3v3/spec/hbm/ss_hot_hbm_kv_2/run.log "vdd_peak_v = 4.89695" "vdd_peak_v = 4.99695"
    }
} -result {build/signoff/clamp_3v3/spec/hbm/ss_hot_hbm_kv_2/run.log prints 4.99695 V at 1.5 uH, build/signoff/clamp_3v3/spec/values.csv 4.89695 at ss_hot hbm_kv=2}

test c33-report-garbled {an engine report whose on-time is not a number fails} -body {
    load_failure report_garbled {
        edit $folder clamp_3v3/report.md "| on-time, model card R over temperature | 1.370 us |" "| on-time, model card R over temperature | 1.37O us |"
    }
} -result {build/clamp_3v3/report.md: the on-time with the model card's R reads '1.37O us', expected a number in us}

test c33-sizing-garbled {a sizing that is no Tcl dict fails and names it} -body {
    load_failure sizing_garbled {
        put [file join $folder build clamp_3v3 sizing.tcl] "cell clamp_3v3\nclamp\n"
    }
} -result {sizing: build/clamp_3v3/sizing.tcl is not a Tcl dict}

test c33-cross-garbled {a make cross verdict other than pass, miss or failed fails} -body {
    load_failure cross_garbled {
        edit $folder cross_clamp_3v3/results.tsv "2.32751\tat most 5 uA\tpass\nstandby\tsf_low_m40" "2.32751\tat most 5 uA\tpassed\nstandby\tsf_low_m40"
    }
} -result "build/cross_clamp_3v3/results.tsv line 4: garbled line 'standby\tsf_high_125\tidd_ua\t2.32751\tat most 5 uA\tpassed'"

test c33-cross-older {results of make cross older than the layout fail} -body {
    load_failure cross_older {
        file mtime [file join $folder build cross_clamp_3v3 results.tsv] [expr {[file mtime [file join $folder build layout clamp_3v3.mag]] - 1}]
    }
} -result {build/cross_clamp_3v3/results.tsv is older than build/layout/clamp_3v3.mag; run make cross BLOCK=clamp_3v3 again}

test c33-mc-garbled {a sample of make mc that is not a number fails} -body {
    load_failure mc_garbled {
        edit $folder mc_clamp_3v3/threshold.tsv "2\t1002\t" "2\t1002\tx"
    }
} -result "build/mc_clamp_3v3/threshold.tsv line 3: garbled line '2\t1002\tx1.54395'"

test c33-mc-older {a make mc older than the layout fails} -body {
    load_failure mc_older {
        file mtime [file join $folder build mc_clamp_3v3 summary.md] [expr {[file mtime [file join $folder build layout clamp_3v3.mag]] - 1}]
    }
} -result {build/mc_clamp_3v3/summary.md is older than build/layout/clamp_3v3.mag; run make mc BLOCK=clamp_3v3 RUNS=N again}

test c33-stack-values-garbled {a value of the stack's sign-off with a field missing fails} -body {
    load_failure stack_values_garbled {
        edit $folder signoff/stack_clamp_3v3/spec/values.csv "on_time,ff_cold,1.69737,us,layout" "on_time,ff_cold,1.69737,us"
    }
} -result {build/signoff/stack_clamp_3v3/spec/values.csv line 45: garbled line 'on_time,ff_cold,1.69737,us'}

test c33-stack-signoff-garbled {a stack sign-off report that is not JSON fails} -body {
    string match {build/signoff/stack_clamp_3v3/report.json: not JSON (*)} [load_failure stack_signoff_garbled {
        put [file join $folder build signoff stack_clamp_3v3 report.json] "\["
    }]
} -result 1

test c33-stack-layout-changed {a stack layout changed since the stack's sign-off fails} -body {
    string match {build/layout/stack_clamp_3v3.mag has changed since the sign-off run of *; run signoff run signoff/stack_clamp_3v3.toml again} \
        [load_failure stack_layout_changed {
            edit $folder layout/stack_clamp_3v3.mag "stand-in" "changed stand-in"
        }]
} -result 1

test c33-stack-no-area {a stack sign-off without its area figure fails} -body {
    load_failure stack_no_area {
        edit $folder signoff/stack_clamp_3v3/report.json "\"stack_clamp_3v3.area_um2\"" "\"stack_clamp_3v3.box_um2\""
    }
} -result {build/signoff/stack_clamp_3v3/report.json has no figure stack_clamp_3v3.area_um2}

test c33-stack-lack-holds {a leak row of the stack fails the comparison that takes it as lacking} -body {
    set saved $datasheet::blocks
    set folder [inputs stack_lack]
    set config [file join $folder stack_leak.toml]
    put $config "\[\[spec\]\]\nname = \"timer_with_leak\"\nfigure = \"leak.timer_v\"\nmin = 3.2\nunit = \"V\"\nabout = \"timer node with 1 uA\"\n"
    dict set datasheet::blocks stack_clamp_3v3 config $config
    set message [failure {datasheet::load}]
    set datasheet::blocks $saved
    set message
} -result {the stack's row timer_with_leak gives leak.timer_v, which the comparison takes as lacking (no leak bench and no leak row)}

test c33-extracted-unlabelled {a device of the extracted netlist on an unlabelled net fails} -body {
    set folder [inputs unlabelled]
    edit $folder signoff/clamp_3v3/netlists/clamp_3v3.spice "X4 gate__label3xt4 timer__label2xt3" "X4 gate__label3xt4 a_12_34#"
    failure {datasheet::load}
} -result {build/signoff/clamp_3v3/netlists/clamp_3v3.spice: X4 is on a_12_34#, which has no label, so no op reads its voltage}

test c33-extracted-other-device {an extracted device that no device of the schematic is fails} -body {
    set folder [inputs other_device]
    edit $folder signoff/clamp_3v3/netlists/clamp_3v3.spice "X5 timer__label2xt4 gate__label3xt5 VDD__label0xt5 VDD__label0xt6" \
        "X5 timer__label2xt4 gate__label3xt5 VDD__label0xt5 VSS__label1xt11"
    failure {datasheet::load}
} -result {build/signoff/clamp_3v3/netlists/clamp_3v3.spice has a sky130_fd_pr__pfet_g5v0d10v5 on gate gate, body vss and timer and vdd, which no device of build/clamp_3v3/clamp_3v3.spice is}

# Runs of the comparison
test c33-kit-run-no-figure {a run of the kit's clamp whose ngspice printed no on-time fails, naming it} -body {
    set run [makeDirectory kit_no_figure]
    put [file join $run run.log] "Circuit: * run at tt\nNo. of Data Rows : 1003\n"
    string map [list $run RUN] [failure {datasheet::run_figures $run kit_step_tt {on_time_us}}]
} -result {the run kit_step_tt printed no on_time_us (RUN/run.log)}

test c33-kit-run-one-edge {a run of the kit's clamp that printed one HBM edge fails} -body {
    set run [makeDirectory kit_one_edge]
    put [file join $run run.log] "edge_uh = 7.5\nvdd_peak_v = 4.9\nipeak_a = 1.2\ntimer_peak_v = 1.1\n"
    string map [list $run RUN] [failure {datasheet::run_figures $run kit_hbm_2kv_tt {edge_uh vdd_peak_v ipeak_a timer_peak_v}}]
} -result {the run kit_hbm_2kv_tt printed 1 values of edge_uh, expected 2 (RUN/run.log)}

test c33-kit-run-recorded-none {the document cannot be written from a kit run that recorded no figure} -body {
    set folder [inputs kit_recorded_none]
    edit $folder datasheet_clamp_3v3/run/kit_leak_ss_hot/figures.tsv "timer_v\t2.64257\n" ""
    string map [list $folder FOLDER] [failure {datasheet::clamp_figures [datasheet::load]}]
} -result {FOLDER/build/datasheet_clamp_3v3/run/kit_leak_ss_hot/figures.tsv: no timer_v}

test c33-kit-run-missing {the document cannot be written without a run of the kit's clamp} -body {
    set folder [inputs kit_run_missing]
    file delete -force [file join $folder build datasheet_clamp_3v3 run kit_step_ff_cold]
    string map [list $folder FOLDER] [failure {datasheet::clamp_figures [datasheet::load]}]
} -result {no FOLDER/build/datasheet_clamp_3v3/run/kit_step_ff_cold/figures.tsv; the waveform run kit_step_ff_cold did not finish}

test c33-kit-run-other-kit {a run on another netlist of the kit fails} -body {
    set folder [inputs kit_other]
    set run [file join $folder build datasheet_clamp_3v3 run kit_op_tt figures.tsv]
    put $run [regsub {sha1\t[0-9a-f]+} [read_file $run] "sha1\t0123456789abcdef0123456789abcdef01234567"]
    string map [list [datasheet::kit_sha1] SHA1] [failure {datasheet::clamp_figures [datasheet::load]}]
} -result {the run kit_op_tt was made on another $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice (sha1 0123456789abcdef0123456789abcdef01234567) than the one there now (sha1 SHA1); run make datasheet BLOCK=clamp_3v3 again}

test c33-op-run-other-netlist {an op run on another extracted netlist fails} -body {
    set folder [inputs op_other]
    edit $folder signoff/clamp_3v3/netlists/clamp_3v3.spice "Rw1 timer timer__label2xt1 1.0" "Rw1 timer timer__label2xt1 1.5"
    string match {the run op_tt was made on another build/signoff/clamp_3v3/netlists/clamp_3v3.spice (sha1 *) than the one there now (sha1 *); run make datasheet BLOCK=clamp_3v3 again} \
        [failure {datasheet::clamp_figures [datasheet::load]}]
} -result 1

test c33-op-run-standby {an op run whose supply current is not the sign-off's at its corner fails} -body {
    set folder [inputs op_standby]
    edit $folder datasheet_clamp_3v3/run/op_ff_hot/figures.tsv "idd_ua\t1.03814" "idd_ua\t1.04"
    set data [datasheet::load]
    failure {datasheet::render $data abc1234 [datasheet::clamp_figures $data]}
} -result {the run op_ff_hot gives idd_ua 1.04, the sign-off 1.03814 at ff_hot and 125 C on the same netlist}

test c33-run-unknown {an unknown run fails before anything runs} -body {
    failure {datasheet::comparison_run kit_zap_tt [datasheet::read_corners [file join $root signoff clamp_3v3.limits.toml]]}
} -result {unknown run 'kit_zap_tt', expected one of hbm_2kv, hbm_4kv, step, ramp or op_CORNER, kit_op_CORNER, kit_hbm_2kv_CORNER, kit_hbm_4kv_CORNER, kit_step_CORNER, kit_leak_CORNER at a corner of the limits}

test c33-run-names {a run's kind and corner, at corners of one and two words} -body {
    set corners [datasheet::read_corners [file join $root signoff clamp_3v3.limits.toml]]
    lmap name {op_tt kit_op_ss_cold kit_hbm_4kv_ff_hot kit_leak_ss_hot} {datasheet::comparison_run $name $corners}
} -result {{op tt} {kit_op ss_cold} {kit_hbm_4kv ff_hot} {kit_leak ss_hot}}

# The kit's clamp, read from the kit
test c33-kit-cell {the kit clamp's pins, its devices and its footprint} -body {
    lassign [datasheet::read_kit_cell] pins devices
    list $pins [lmap device $devices {lindex $device 0}] \
        [lmap device [datasheet::kit_mos $pins $devices] {lrange $device 0 1}] \
        [datasheet::lef_size [datasheet::kit_text lef] sky130_fd_io__top_hvclamp lef]
} -result {{drn_hvc ogc_hvc src_bdy_hvc} {Xpre_p1 XRrc_res XRI38 XRI37 Xclamp_xtor Xpre_n1 Xnc1 Xnc2 Xcxtor2} {{Xpre_p1 {gate timer vdd vdd}} {Xclamp_xtor {vdd gate vss vss}} {Xpre_n1 {gate timer vss vss}} {Xnc1 {vss timer vss vss}} {Xnc2 {vss timer vss vss}} {Xcxtor2 {vdd gate vss vss}}} {75.000 200.000}}

test c33-kit-wrapper {the wrapper includes the kit's file, puts the pins on VDD and VSS and joins the probed nets} -body {
    set folder [makeDirectory kit_wrapper]
    set text [read_file [datasheet::kit_wrapper [file join $folder kit.spice] {drn_hvc ogc_hvc src_bdy_hvc}]]
    string map [list [datasheet::kit_path netlist] KIT] $text
} -result {* sky130_fd_io__top_hvclamp of the kit, on the ports and nets of our benches
.include KIT
.subckt kit_clamp VDD VSS
Xkit VDD VSS VSS sky130_fd_io__top_hvclamp
Rtimer timer xkit.g_pdpre 1
Rgate gate xkit.g_nclamp 1
.ends kit_clamp
}

test c33-kit-device-unread {a kit device on a net that no run reads fails} -body {
    failure {datasheet::kit_mos {drn_hvc ogc_hvc src_bdy_hvc} {{Xpre_p1 {net39 g_pdpre drn_hvc drn_hvc} sky130_fd_pr__pfet_g5v0d10v5 {}}}}
} -result {$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice: Xpre_p1 is on net39, whose voltage no run reads}

test c33-kit-lef-garbled {a LEF without the size of the kit's clamp fails} -body {
    failure {datasheet::lef_size "MACRO sky130_fd_io__top_hvclamp\n  CLASS BLOCK ;\n  SIZE 75.000 200.000 ;\nEND sky130_fd_io__top_hvclamp\n" sky130_fd_io__top_hvclamp lef}
} -result {lef: cannot read the size of sky130_fd_io__top_hvclamp, 'SIZE 75.000 200.000 ;'}

test c33-op-deck {the op deck prints the voltage of each net before its control block ends, and the kit's deck runs the wrapper} -body {
    set folder [makeDirectory op_deck]
    set edits [dict merge [dict create {set num_threads=1} {{set num_threads=1}} {Xdut vdd 0 clamp_3v3} {{Xdut vdd 0 kit_clamp}}] [datasheet::op_edits]]
    set lines [split [read_file [datasheet::derive_deck [file join $root benches clamp_3v3 standby.spice] [file join $folder deck.spice] $edits]] \n]
    list [lsearch -inline $lines Xdut*] [lrange $lines [lsearch $lines {let v_vdd = v(vdd)}] [lsearch $lines .endc]]
} -result {{Xdut vdd 0 kit_clamp} {{let v_vdd = v(vdd)} {let v_timer = v(xdut.timer)} {let v_gate = v(xdut.gate)} {echo "v_vdd = $&v_vdd"} {echo "v_timer = $&v_timer"} {echo "v_gate = $&v_gate"} .endc}}

# Block 1 after clamp_3v3 in the same interpreter
test c33-block1-unchanged {block 1's document from its good inputs is unchanged after clamp_3v3 was loaded, dates aside} -body {
    inputs before_block1
    datasheet::load
    datasheet::use_block clamp_1v2
    set folder [makeDirectory c33_block1]
    file delete -force [file join $folder build]
    file copy [file join $root tests cases datasheet good] [file join $folder build]
    set now [clock seconds]
    dict for {input path} $datasheet::inputs {
        if {[file exists [file join $folder $path]]} {
            file mtime [file join $folder $path] $now
        }
    }
    file mtime [file join $folder [dict get $datasheet::inputs layout]] [expr {$now - 600}]
    set datasheet::base $folder
    set waves {
        hbm_2kv {row hbm_2kv_peak_vdd corner ss_hot hbm_kv 2 edge_uh {7.5 1.5} vdd_peak_v {2.7 3.3} ipeak_a {1.22 1.30}}
        hbm_4kv {row hbm_4kv_peak_vdd corner ss_hot hbm_kv 4 edge_uh {7.5 1.5} vdd_peak_v {2.9 3.8} ipeak_a {2.44 2.59}}
        step {row on_time corner ff_cold on_time_us 1.5}
        ramp {row ramp_clamp_current corner ff_hot clamp_peak_ma 0.0014}
        speed_model {netlist build/clamp_1v2/clamp_1v2_va.spice corner tt temp 27 vdd 1.2 hbm_kv 4 seconds 2.5 edge_uh {7.5 1.5} vdd_peak_v {2.95 3.36}}
        speed_schematic {netlist build/clamp_1v2/clamp_1v2.spice corner tt temp 27 vdd 1.2 hbm_kv 4 seconds 10 edge_uh {7.5 1.5} vdd_peak_v {2.9 3.3}}
        speed_extracted {netlist build/signoff/clamp_1v2/netlists/clamp_1v2.spice corner tt temp 27 vdd 1.2 hbm_kv 4 seconds 100 edge_uh {7.5 1.5} vdd_peak_v {2.9 3.31}}
    }
    set text [datasheet::render [datasheet::load] abc1234 $waves]
    datasheet::use_block clamp_3v3
    expr {[regsub -all {\d{4}-\d\d-\d\d \d\d:\d\d UTC} $text DATE] eq [read_file [file join $root tests cases datasheet good_render.md]]}
} -result 1

cleanupTests
