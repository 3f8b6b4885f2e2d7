# The datasheet generator: its inputs, the worst it picks, misses and derived decks
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim datasheet.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set cases [file join $root tests cases datasheet]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# The good inputs laid out as under build/, with files swapped by
# {path case} pairs relative to build/; a case of "none" deletes the file.
# Every run is made newer than the layout it ran on.
proc inputs {name {swaps {}}} {
    set folder [makeDirectory datasheet_$name]
    file delete -force [file join $folder build]
    file copy [file join $::cases good] [file join $folder build]
    foreach {path case} $swaps {
        set target [file join $folder build $path]
        file delete $target
        if {$case ne "none"} {
            file copy [file join $::cases $case] $target
        }
    }
    set now [clock seconds]
    dict for {input path} $datasheet::inputs {
        if {[file exists [file join $folder $path]]} {
            file mtime [file join $folder $path] $now
        }
    }
    file mtime [file join $folder [dict get $datasheet::inputs layout]] [expr {$now - 600}]
    set datasheet::base $folder
    return $folder
}

proc load_failure {name swaps} {
    inputs $name $swaps
    return [failure {datasheet::load}]
}

proc row {name} {
    return [datasheet::row_named [datasheet::read_rows [file join $::root signoff clamp_1v2.limits.toml]] $name]
}

# Figures of the four waveform runs, as read_wave gives them
proc waves {} {
    return {
        hbm_2kv {row hbm_2kv_peak_vdd corner ss_hot hbm_kv 2 edge_uh {7.5 1.5} vdd_peak_v {2.7 3.3} ipeak_a {1.22 1.30}}
        hbm_4kv {row hbm_4kv_peak_vdd corner ss_hot hbm_kv 4 edge_uh {7.5 1.5} vdd_peak_v {2.9 3.8} ipeak_a {2.44 2.59}}
        step {row on_time corner ff_cold on_time_us 1.5}
        ramp {row ramp_clamp_current corner ff_hot clamp_peak_ma 0.0014}
        speed_model {netlist build/clamp_1v2/clamp_1v2_va.spice corner tt temp 27 vdd 1.2 hbm_kv 4 seconds 2.5 edge_uh {7.5 1.5} vdd_peak_v {2.95 3.36}}
        speed_schematic {netlist build/clamp_1v2/clamp_1v2.spice corner tt temp 27 vdd 1.2 hbm_kv 4 seconds 10 edge_uh {7.5 1.5} vdd_peak_v {2.9 3.3}}
        speed_extracted {netlist build/signoff/clamp_1v2/netlists/clamp_1v2.spice corner tt temp 27 vdd 1.2 hbm_kv 4 seconds 100 edge_uh {7.5 1.5} vdd_peak_v {2.9 3.31}}
    }
}

proc line_of {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    return "no line $pattern"
}

# Good inputs
test load-good {the good inputs give each row's worst with its place} -body {
    inputs good
    set data [datasheet::load]
    lmap name {hbm_2kv_peak_vdd on_time standby_current trip_mismatch area} {
        set entry [datasheet::judged_row $data $name]
        list [dict get $entry value] [dict get $entry where] [dict get $entry verdict]
    }
} -result {{3.3 {ss_hot hbm_kv=2} met} {1.5 ff_cold met} {0.5 {ff_cold temp=125} met} {0.001 {tt, sigma of 3 samples} met} {12122.3 {the bounding box of clamp_1v2} met}}

test load-engine {the engine's on-time, its corner and the tiled box come from its report} -body {
    inputs engine
    set engine [dict get [datasheet::load] engine]
    list [dict get $engine on_time value] [dict get $engine on_time corner] [dict get $engine layout box] [dict get $engine leaf_area]
} -result {1.400 ff_hot {66.46 um x 182.40 um with 4 clamp rows} 9744}

test load-devices {the device rows join the netlist, the sizing and the counts} -body {
    inputs devices
    lmap device [dict get [datasheet::load] devices] {lrange $device 0 4}
} -result {{clamp sky130_fd_pr__nfet_01v8 {VDD, gate, VSS, VSS} {3200 um x 0.15 um (160 x 20.0 um)} {80 clamp_finger}} {{timer resistor} sky130_fd_pr__res_xhigh_po_0p35 {VDD to timer, body VSS} {19.5 um x 0.35 um (3 x 6.5 um)} {3 res_segment}} {{timer capacitor} sky130_fd_pr__nfet_01v8 {VSS, timer, VSS, VSS} {5000 um2 (50 x 10.0 um x 10.0 um)} {50 cap_unit}} {{inverter 1, pfet} sky130_fd_pr__pfet_01v8_lvt {gate, timer, VDD, VDD} {70 um x 1.0 um (14 x 5.0 um)} {7 inv_unit}} {{inverter 1, nfet} sky130_fd_pr__nfet_01v8_lvt {gate, timer, VSS, VSS} {35 um x 0.35 um (7 x 5.0 um)} {the same units}} {restorer sky130_fd_pr__pfet_01v8_lvt {timer, gate, VDD, VDD} {1.0 um x 0.35 um} {1 restorer}}}

test load-nets {ports and labelled inner nets of the extracted netlist} -body {
    inputs nets
    lmap net [dict get [datasheet::load] nets] {lrange $net 0 1}
} -result {{VDD port} {VSS port} {timer {labelled inner net}} {gate {labelled inner net}}}

# Verdicts, a value just past and just inside each limit
test render-fault-not-caught {a fault that was not caught is named apart from those caught} -body {
    inputs fault_error {signoff/clamp_1v2/report.json report_fault_error.json}
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    list [line_of $text "| faults |*"] [string match {*ended in SIGNOFF FAIL.} [line_of $text "The figures of this section*"]]
} -result {{| faults | error | 1 of 2 planted faults caught: restorer_removed. Not caught: clamp_width_tenth (error) |} 1}

test verdict-max {a 2 kV peak just above 4.0 V misses, on and below the limit meet} -body {
    set row [row hbm_2kv_peak_vdd]
    list [datasheet::verdict $row 4.001] [datasheet::verdict $row 4.0] [datasheet::verdict $row 3.999]
} -result {miss met met}

test verdict-min {an on-time just below 1.0 us misses, on and above the limit meet} -body {
    set row [row on_time]
    list [datasheet::verdict $row 0.999] [datasheet::verdict $row 1.0] [datasheet::verdict $row 1.001]
} -result {miss met met}

test margin-past {the margin past a limit is negative} -body {
    lassign [datasheet::margin [row hbm_2kv_peak_vdd] 4.4] margin share
    list [format %.3f $margin] [format %.1f $share]
} -result {-0.400 -10.0}

test render-miss {a 2 kV peak and an on-time just past their limits are shown as misses} -body {
    inputs miss {signoff/clamp_1v2/spec/values.csv values_past_limits.csv signoff/clamp_1v2/spec/table.md table_past_limits.md}
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    list [line_of $text "| hbm_2kv_peak_vdd | peak VDD*"] [line_of $text "| on_time | clamp*"] \
        [line_of $text "| hbm_2kv_peak_vdd | at most*"] [line_of $text "| on_time | at least*"]
} -result {{| hbm_2kv_peak_vdd | peak VDD under a 2 kV HBM pulse (100 pF, 1.5 kOhm) | at most 4.0 V | 4.001 V | ss_hot hbm_kv=2 | -0.001 V (-0.025%) | miss |} {| on_time | clamp on-time after a 10 ns supply step | at least 1.0 us | 0.999 us | ff_cold | -0.001 us (-0.1%) | miss |} {| hbm_2kv_peak_vdd | at most 4.0 V | 2.9 | 2.9 | 3 | 3.2 | 4.001 miss | 2.6 | 2.6 |} {| on_time | at least 1.0 us | 1.9 | 1.7 | 2.2 | 1.8 | 2.6 | 0.999 miss | 1.75 |}}

test render-first-line {the first line names the target, generator, commit and the four runs} -body {
    inputs first_line
    set text [datasheet::render [datasheet::load] abc1234+changes [waves]]
    regexp {^Generated by `make datasheet` with sim/datasheet\.tcl from commit abc1234\+changes, from the `signoff run` of \d{4}-\d\d-\d\d \d\d:\d\d UTC, the `make cross` run of \d{4}-\d\d-\d\d \d\d:\d\d UTC, the `make mc` run of \d{4}-\d\d-\d\d \d\d:\d\d UTC and the `make compare-va` run of 2026-12-24 15:26 UTC\. Edit the generator, not this file\.\n} $text
} -result 1

test render-unchanged {the good inputs give the document of tests/cases/datasheet/good_render.md, dates aside} -body {
    inputs unchanged
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    set expected [datasheet::read_text [file join $cases good_render.md]]
    expr {[regsub -all {\d{4}-\d\d-\d\d \d\d:\d\d UTC} $text DATE] eq $expected}
} -result 1

test render-no-path {the datasheet prints no path of this machine} -body {
    set folder [inputs no_path]
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    list [string first $root $text] [string first $folder $text]
} -result {-1 -1}

# Worst picks, unequal values in both orders
test worst-max-orders {the greatest is found first and last} -body {
    list [datasheet::worst max {{a 1.0} {b 2.0}}] [datasheet::worst max {{b 2.0} {a 1.0}}]
} -result {{2.0 b} {2.0 b}}

test worst-min-orders {the least is found first and last} -body {
    list [datasheet::worst min {{a 1.0} {b 2.0}}] [datasheet::worst min {{b 2.0} {a 1.0}}]
} -result {{1.0 a} {1.0 a}}

test worst-tie {on a tie the first place wins} -body {
    datasheet::worst max {{a 2.0} {b 2.0}}
} -result {2.0 a}

test worst-empty {no values is an error} -body {
    failure {datasheet::worst max {}}
} -result {worst: no values}

test worst-corner-first-edge {the highest peak as the first edge at ff_cold makes ff_cold the worst corner} -body {
    inputs ff_cold {signoff/clamp_1v2/spec/values.csv values_peak_ff_cold_first.csv signoff/clamp_1v2/spec/table.md table_peak_3v5.md}
    set data [datasheet::load]
    list [datasheet::worst_corner $data hbm_2kv_peak_vdd] [dict get [datasheet::judged_row $data hbm_2kv_peak_vdd] corners ff_cold]
} -result {ff_cold {3.5 {ff_cold hbm_kv=2}}}

test worst-corner-second-edge {the highest peak as the second edge at ff_hot makes ff_hot the worst corner} -body {
    inputs ff_hot {signoff/clamp_1v2/spec/values.csv values_peak_ff_hot_second.csv signoff/clamp_1v2/spec/table.md table_peak_3v5.md}
    set data [datasheet::load]
    list [datasheet::worst_corner $data hbm_2kv_peak_vdd] [dict get [datasheet::judged_row $data hbm_2kv_peak_vdd] corners ff_hot]
} -result {ff_hot {3.5 {ff_hot hbm_kv=2}}}

test worst-corner-min {the shortest on-time picks its corner} -body {
    inputs on_time
    datasheet::worst_corner [datasheet::load] on_time
} -result ff_cold

test cross-worst-orders {make cross's worst of each bench does not hang on the order of its runs} -body {
    inputs cross_orders
    set rows [datasheet::read_rows [file join $root signoff clamp_1v2.limits.toml]]
    set records [datasheet::read_cross]
    lmap order [list $records [lreverse $records]] {
        set summary [datasheet::cross_summary $order $rows]
        lmap bench {standby leak step} {dict get $summary $bench worst}
    }
} -result {{{1.3 fs_high_125} {1.19 sf_high_125} {1.16 sf_low_m40}} {{1.3 fs_high_125} {1.19 sf_high_125} {1.16 sf_low_m40}}}

test standby-orders {the standby table takes the worst corner of a process in either order} -body {
    set corners {ff_cold {process ff} ff_hot {process ff}}
    lmap pairs {
        {{{ff_cold temp=125} 0.4} {{ff_hot temp=125} 0.5}}
        {{{ff_hot temp=125} 0.5} {{ff_cold temp=125} 0.4}}
    } {
        set data [dict create corners $corners judged [list [dict create row [row standby_current] pairs $pairs]]]
        datasheet::standby_rows $data
    }
} -result {{{ff 125 0.5 ff_cold,ff_hot}} {{ff 125 0.5 ff_hot,ff_cold}}}

# Missing and garbled sign-off values
test values-missing {a missing values.csv fails and names it} -body {
    load_failure values_missing {signoff/clamp_1v2/spec/values.csv none}
} -result {no build/signoff/clamp_1v2/spec/values.csv; run make test first}

test values-empty {an empty values.csv fails on its header} -body {
    load_failure values_empty {signoff/clamp_1v2/spec/values.csv values_empty.csv}
} -result {build/signoff/clamp_1v2/spec/values.csv: expected the header 'row,where,value,unit,netlist', found ''}

test values-header {another header fails} -body {
    load_failure values_header {signoff/clamp_1v2/spec/values.csv values_header.csv}
} -result {build/signoff/clamp_1v2/spec/values.csv: expected the header 'row,where,value,unit,netlist', found 'row;where;value;unit;netlist'}

test values-short-line {a line of four fields fails with its number} -body {
    load_failure values_short {signoff/clamp_1v2/spec/values.csv values_short_line.csv}
} -result {build/signoff/clamp_1v2/spec/values.csv line 5: garbled line 'standby_current,tt temp=125,0.16,uA'}

test values-not-number {a value that is not a number fails} -body {
    load_failure values_nan {signoff/clamp_1v2/spec/values.csv values_not_number.csv}
} -result {build/signoff/clamp_1v2/spec/values.csv line 41: on_time at 'ss_hot' is 'nan', not a number}

test values-no-row {a row without values fails and names it} -body {
    load_failure values_no_row {signoff/clamp_1v2/spec/values.csv values_no_leak.csv}
} -result {build/signoff/clamp_1v2/spec/values.csv has no value of timer_with_leak after extraction}

test values-no-corner {a row without a value at one corner fails} -body {
    load_failure values_no_corner {signoff/clamp_1v2/spec/values.csv values_no_on_time_ff_hot.csv}
} -result {build/signoff/clamp_1v2/spec/values.csv has no value of on_time at ff_hot}

test values-unknown-corner {a value at a corner the limits do not have fails} -body {
    load_failure values_unknown {signoff/clamp_1v2/spec/values.csv values_unknown_corner.csv}
} -result {build/signoff/clamp_1v2/spec/values.csv: on_time at 'zz_hot' names no corner of the limits}

test table-missing {a missing table.md fails and names it} -body {
    load_failure table_missing {signoff/clamp_1v2/spec/table.md none}
} -result {no build/signoff/clamp_1v2/spec/table.md; run make test first}

test table-header {a table.md of other columns fails} -body {
    load_failure table_header {signoff/clamp_1v2/spec/table.md table_header.md}
} -result {build/signoff/clamp_1v2/spec/table.md: expected the header Row, Limit, Worst, Unit, Where, Least, Greatest, Status, found '| Row | Bound | Worst | Unit | Where | Least | Greatest | Status |'}

test table-disagrees {a worst in table.md other than that of values.csv fails} -body {
    load_failure table_wrong {signoff/clamp_1v2/spec/table.md table_wrong_worst.md}
} -result {build/signoff/clamp_1v2/spec/values.csv gives 3.3 as the worst of hbm_2kv_peak_vdd, build/signoff/clamp_1v2/spec/table.md 3.4}

# Sign-off report
test signoff-missing {a missing report.json fails and names it} -body {
    load_failure json_missing {signoff/clamp_1v2/report.json none}
} -result {no build/signoff/clamp_1v2/report.json; run make test first}

test signoff-truncated {a truncated report.json fails} -body {
    string match {build/signoff/clamp_1v2/report.json: not JSON (*)} \
        [load_failure json_truncated {signoff/clamp_1v2/report.json report_truncated.json}]
} -result 1

test signoff-layout-changed {a layout other than the signed-off one fails} -body {
    string match {build/layout/clamp_1v2.mag has changed since the sign-off run of *; run make test again} \
        [load_failure layout_changed {layout/clamp_1v2.mag extracted_unknown_net.spice}]
} -result 1

test extracted-unknown-net {a labelled net the generator cannot describe fails} -body {
    load_failure unknown_net {signoff/clamp_1v2/netlists/clamp_1v2.spice extracted_unknown_net.spice}
} -result {build/signoff/clamp_1v2/netlists/clamp_1v2.spice: net stage1 has no description in sim/datasheet.tcl}

# Engine's report and sizing
test report-missing {a missing report.md fails and names it} -body {
    load_failure report_missing {clamp_1v2/report.md none}
} -result {no build/clamp_1v2/report.md; run make test first}

test report-no-layout {a report without its Layout section fails} -body {
    load_failure report_no_layout {clamp_1v2/report.md report_no_layout.md}
} -result {build/clamp_1v2/report.md: expected one row 'cell area,*' in its section 'Layout', found 0}

test report-no-on-time {a report without the on-time with the model card's R fails} -body {
    load_failure report_no_on_time {clamp_1v2/report.md report_no_on_time.md}
} -result {build/clamp_1v2/report.md: expected one row 'on-time, model card R over temperature' in its opening tables, found 0}

test report-garbled-on-time {an on-time that is not a number fails} -body {
    load_failure report_garbled {clamp_1v2/report.md report_garbled_on_time.md}
} -result {build/clamp_1v2/report.md: the on-time with the model card's R reads 'short us', expected a number in us}

test report-unknown-corner {an on-time at a corner the limits do not have fails} -body {
    load_failure report_corner {clamp_1v2/report.md report_unknown_corner.md}
} -result {build/clamp_1v2/report.md: the on-time with the model card's R is at 'nokit_hot, closing run 3', no corner of the limits}

test sizing-missing {a missing sizing fails and names it} -body {
    load_failure sizing_missing {clamp_1v2/sizing.tcl none}
} -result {no build/clamp_1v2/sizing.tcl; run make test first}

test sizing-garbled {a sizing that is no Tcl dict fails and names it} -body {
    load_failure sizing_garbled {clamp_1v2/sizing.tcl sizing_garbled.tcl}
} -result {sizing: build/clamp_1v2/sizing.tcl is not a Tcl dict}

test sizing-against-netlist {a sizing that disagrees with the engine's netlist fails} -body {
    load_failure sizing_narrow {clamp_1v2/sizing.tcl sizing_narrow_clamp.tcl}
} -result {build/clamp_1v2/clamp_1v2.spice gives 3200.0 for the clamp's width, build/clamp_1v2/sizing.tcl 3000.0}

test predicted-missing {a missing predicted.tcl fails and names it} -body {
    load_failure predicted_missing {clamp_1v2/predicted.tcl none}
} -result {no build/clamp_1v2/predicted.tcl; run make test first}

# make cross and make mc
test cross-missing {missing results of make cross fail and name them} -body {
    load_failure cross_missing {cross/results.tsv none}
} -result {no build/cross/results.tsv; run make cross first}

test cross-garbled {a verdict other than pass, miss or failed fails} -body {
    load_failure cross_garbled {cross/results.tsv cross_garbled.tsv}
} -result "build/cross/results.tsv line 3: garbled line 'standby\tfs_high_125\tidd_ua\t1.3\tat most 5 uA\tpassed'"

test cross-other-limit {a run judged against another limit than the locked row fails} -body {
    load_failure cross_limit {cross/results.tsv cross_other_limit.tsv}
} -result {build/cross/results.tsv: standby at sf_high_125 is judged 'at most 6 uA', the row standby_current says 'at most 5 uA'}

test cross-older {results of make cross older than the layout fail} -body {
    set folder [inputs cross_older]
    file mtime [file join $folder build cross results.tsv] [expr {[file mtime [file join $folder build layout clamp_1v2.mag]] - 1}]
    failure {datasheet::load}
} -result {build/cross/results.tsv is older than build/layout/clamp_1v2.mag; run make cross again}

test mc-missing {a missing summary of make mc fails and names it} -body {
    load_failure mc_missing {mc/summary.md none}
} -result {no build/mc/summary.md; run make mc RUNS=N first}

test mc-samples-missing {a missing sample table of make mc fails and names it} -body {
    load_failure mc_samples_missing {mc/threshold.tsv none}
} -result {no build/mc/threshold.tsv; run make mc RUNS=N first}

test mc-garbled {a sample that is not a number fails} -body {
    load_failure mc_garbled {mc/on_time.tsv mc_garbled.tsv}
} -result "build/mc/on_time.tsv line 3: garbled line '2\t1002\t2.o1'"

test mc-one-sample {one sample is too few} -body {
    load_failure mc_one {mc/on_time.tsv mc_one_sample.tsv}
} -result {build/mc/on_time.tsv holds 1 samples, too few for a sigma}

test mc-older {a make mc older than the layout fails} -body {
    set folder [inputs mc_older]
    file mtime [file join $folder build mc summary.md] [expr {[file mtime [file join $folder build layout clamp_1v2.mag]] - 1}]
    failure {datasheet::load}
} -result {build/mc/summary.md is older than build/layout/clamp_1v2.mag; run make mc RUNS=N again}

# Derived decks and waveform files
test deck-hbm {the hbm deck writes each edge's waveform after its transient} -body {
    set folder [makeDirectory deck_hbm]
    set edits [dict merge [list {set num_threads=1} $datasheet::wr_setup] [dict get $datasheet::waves hbm_2kv edits]]
    set lines [split [datasheet::read_text [datasheet::derive_deck [file join $root benches clamp_1v2 hbm.spice] \
        [file join $folder deck.spice] $edits]] \n]
    set tran [lsearch -exact $lines {tran 0.1n 1u 0 1n uic}]
    list [lindex $lines [expr {$tran + 1}]] [llength [lsearch -all $lines {set num_threads=1}]] [llength [lsearch -all $lines {set wr_vecnames}]]
} -result {{wrdata hbm_{$henry}.txt v(vdd) i(Lhbm) v(xdut.timer)} 1 1}

test deck-line-missing {a bench without a line the deck relies on fails} -body {
    set folder [makeDirectory deck_missing]
    failure {datasheet::derive_deck [file join $cases hbm_no_tran.spice] [file join $folder deck.spice] \
        [dict get $datasheet::waves hbm_2kv edits]}
} -result "[file join $cases hbm_no_tran.spice]: expected the line 'tran 0.1n 1u 0 1n uic' once, found it 0 times"

test deck-line-twice {a bench with a relied-on line twice fails} -body {
    set folder [makeDirectory deck_twice]
    failure {datasheet::derive_deck [file join $cases step_save_twice.spice] [file join $folder deck.spice] \
        [dict get $datasheet::waves step edits]}
} -result "[file join $cases step_save_twice.spice]: expected the line 'save v(vdd) v(xdut.gate)' once, found it 2 times"

test data-short-row {a waveform row with a column missing fails} -body {
    failure {datasheet::check_data [file join $cases wave_short_row.txt]}
} -result "[file join $cases wave_short_row.txt]: garbled line ' 1.0e-09  1.2e+00'"

test data-missing {a waveform file that ngspice did not write fails} -body {
    failure {datasheet::check_data [file join $cases no_such_wave.txt]}
} -result "ngspice wrote no no_such_wave.txt in $cases"

test wave-unknown {an unknown waveform run fails before anything runs} -body {
    failure {datasheet::run_wave nokit}
} -result {unknown waveform run 'nokit', expected one of hbm_2kv hbm_4kv step ramp}

test wave-not-run {the document cannot be written from a waveform run that did not finish} -body {
    set saved $datasheet::folder
    set datasheet::folder [makeDirectory wave_not_run]
    set message [failure {datasheet::read_wave step}]
    set datasheet::folder $saved
    set message
} -result "no [file join [temporaryDirectory] wave_not_run run step figures.tsv]; the waveform run step did not finish"

# Verilog-A view
test view-good {the view's parameters, fits and trip runs of the good inputs} -body {
    inputs view_good
    set data [datasheet::load]
    lassign [dict get $data model_table] scalars devices
    list [dict size [dict get $data model]] [lindex $scalars 0] [lindex $devices 2] \
        [dict get $data engine view fits trip] [dict get $data engine view trips]
} -result {60 {r_flat 143109 Ohm {timer resistor without its temperature terms, the tables' R of its segments at res nom}} {vt V threshold 0.608915 0.502544 0.333263 0.666316} {words {first stage threshold, trip runs of the schematic} points 3 window all rms - largest 0.004 unit { V} bound {max 0.01} within 1} {{0.72 0.383} {0.96 0.482} {1.2 0.568}}}

test view-compare-good {the table of make compare-va, its run and result} -body {
    inputs compare_good
    set compare [dict get [datasheet::load] compare]
    list [dict get $compare date] [dict get $compare commit] [dict size [dict get $compare records]] \
        [dict get $compare records step.on_time_us] [dict get $compare result]
} -result {{2026-12-24 15:26 UTC} abc1234 12 {figure step.on_time_us unit us schematic 1.8738 model 1.7699 difference -0.104 tolerance {within 10% (0.187 us)} verdict pass} {compare-va: PASS}}

test view-render {the section names its runs, gives each parameter and the ratio of the timed runs} -body {
    inputs view_render
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    list [line_of $text "| r_flat |*"] [line_of $text "| _vt |*"] [line_of $text "| restorer ID table |*"] \
        [line_of $text "| step.on_time_us | us |*"] [line_of $text "`make compare-va` of*"] \
        [line_of $text "| extracted block |*"] [line_of $text "The reader does not know*"]
} -result {{| r_flat | 143109 | Ohm | timer resistor without its temperature terms, the tables' R of its segments at res nom |} {| _vt | V | threshold | 0.6089 | 0.5025 | 0.3333 | 0.6663 |} {| restorer ID table | 328 | all | 0.147 | 0.443 | rms 0.20, max 0.60 | within |} {| step.on_time_us | us | 1.8738 | 1.7699 | -0.104 | within 10% (0.187 us) | pass |} {`make compare-va` of 2026-12-24 15:26 UTC, from commit abc1234, ran the step, ramp, leak and hbm benches at tt with res and cap nom, 27 C and the specification's VDD, on the schematic and on the view. The difference is the view's value less the schematic's. The timer peaks and the wall time of its 4 kV runs are shown for information. `make compare-va` can make several of its runs at a time, so the section Speed times runs of its own.} {| extracted block | build/signoff/clamp_1v2/netlists/clamp_1v2.spice | 100 s | 40 | 2.9 V | 3.31 V |} {The reader does not know how many cores the machine had nor what else ran on it, so only the ratio carries over: the Verilog-A view, schematic and extracted block took time in the ratio 1 : 4 : 40. The timing is information only and judges nothing.}}

test view-on-time-to-plan {the on-time section says the view carries the temperature coefficient and stays typical} -body {
    inputs view_plan
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    line_of $text "The timer R of the Verilog-A view*"
} -result {The timer R of the Verilog-A view carries the model card's temperature coefficient (tc1 of -0.00247 /C and tc2 of 2.7e-06 /C2 from 25 C), so the view's on-time falls with temperature as the model card's R does. Every other part of the view is fitted at tt and 27 C, so the view is still a typical corner. Its on-time of 1.7699 us at tt against the schematic's 1.8738 us (`make compare-va`, 2026-12-24 15:26 UTC) is no figure to plan with, and the figure to plan with stays the engine's at ff_hot (DR17 of the design review).}

test view-state {the opening and the section Not run name the view and what it leaves out} -body {
    inputs view_state
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    list [line_of $text "Besides its schematic*"] [line_of $text "- Every simulated figure*"] [line_of $text "- The Verilog-A view*"]
} -result {{Besides its schematic and layout, the block has a Verilog-A view for faster runs at the typical corner, which the section Verilog-A view describes.} {- Every simulated figure of the schematic and the extracted block leaves out the timer resistor's tc1, as the section On-time to plan with explains. The engine's on-time at ff_hot includes it, and so does the Verilog-A view, which ran at 27 C only.} {- The Verilog-A view is judged against the schematic alone, at tt and 27 C in `make compare-va`. It never ran at another corner, with mismatch or under a negative zap, and no bench of the sign-off runs on it.}}

test view-fit-past {a fit past its bound is shown as past} -body {
    set folder [inputs view_fit_past]
    set report [file join $folder build clamp_1v2 report.md]
    set text [string map {"| 0.004 V | max 0.01 V |" "| 0.011 V | max 0.01 V |"} [datasheet::read_text $report]]
    datasheet::write_text $report $text
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    line_of $text "| first stage threshold*"
} -result {| first stage threshold, trip runs of the schematic | 3 | all | - | 0.011 V | max 0.01 V | past |}

test compare-missing {a missing compare table fails and names it} -body {
    load_failure compare_missing {compare_va/compare.md none}
} -result {no build/compare_va/compare.md; run make compare-va first}

test compare-garbled-row {a row of the compare table with a cell missing fails with its line} -body {
    load_failure compare_garbled {compare_va/compare.md compare_garbled_row.md}
} -result {build/compare_va/compare.md line 10: garbled row '| ramp.clamp_peak_ma | mA | 0.00048063 | 0.00048067 | +4e-08 | pass |'}

test compare-truncated {a compare table cut off before its result fails} -body {
    load_failure compare_truncated {compare_va/compare.md compare_truncated.md}
} -result {build/compare_va/compare.md has no row of hbm_2kv.timer_peak_v@7.5uH}

test compare-no-result {a compare table without its result line fails} -body {
    load_failure compare_no_result {compare_va/compare.md compare_no_result.md}
} -result {build/compare_va/compare.md: expected one result line, found 0}

test compare-no-run {a compare table that names no date and commit fails} -body {
    load_failure compare_no_run {compare_va/compare.md compare_no_run.md}
} -result {build/compare_va/compare.md: the first line names no date and commit of its run, found '# clamp_1v2: Verilog-A view against the schematic'}

test compare-not-number {a judged figure that is not a number fails} -body {
    load_failure compare_nan {compare_va/compare.md compare_not_number.md}
} -result {build/compare_va/compare.md line 11: the model of leak.timer_v is 'nan', not a number}

test compare-result-disagrees {a PASS over a table with a miss fails} -body {
    load_failure compare_disagrees {compare_va/compare.md compare_pass_with_miss.md}
} -result {build/compare_va/compare.md: its result 'compare-va: PASS' does not follow from its table, which gives 'compare-va: FAIL (1 misses: step.on_time_us)'}

test compare-fail-shown {a compare table that failed on the on-time shows the miss} -body {
    inputs compare_fail {compare_va/compare.md compare_fail_miss.md}
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    list [line_of $text "| step.on_time_us | us |*"] [line_of $text "Of the *"]
} -result {{| step.on_time_us | us | 1.8738 | 2.1012 | +0.227 | within 10% (0.187 us) | miss |} {Of the 7 judged figures 1 missed (step.on_time_us), so the view does not stand for the schematic there. The run ended in `compare-va: FAIL (1 misses: step.on_time_us)`.}}

test compare-error-shown {a figure that could not be judged is shown with its reason} -body {
    inputs compare_error {compare_va/compare.md compare_error.md}
    set text [datasheet::render [datasheet::load] abc1234 [waves]]
    list [line_of $text "| leak.timer_v |*"] [line_of $text "Of the *"] [line_of $text "- leak.timer_v: *"]
} -result {{| leak.timer_v | V | 1.1928 | - | - | - | error |} {Of the 7 judged figures 1 could not be judged (leak.timer_v), so the view does not stand for the schematic there. The run ended in `compare-va: FAIL (1 errors: leak.timer_v)`.} {- leak.timer_v: model: no run folder build/compare_va/model/leak}}

test compare-older-schematic {a compare table older than the schematic fails} -body {
    set folder [inputs compare_older]
    file mtime [file join $folder build compare_va compare.md] [expr {[file mtime [file join $folder build clamp_1v2 clamp_1v2.spice]] - 1}]
    failure {datasheet::load}
} -result {build/compare_va/compare.md is older than build/clamp_1v2/clamp_1v2.spice; run make compare-va again}

test compare-older-model {a compare table older than the view's netlist fails} -body {
    set folder [inputs compare_older_model]
    set model [file join $folder build clamp_1v2 clamp_1v2_va.spice]
    file mtime $model [expr {[file mtime $model] + 1}]
    failure {datasheet::load}
} -result {build/compare_va/compare.md is older than build/clamp_1v2/clamp_1v2_va.spice; run make compare-va again}

test model-missing {a missing netlist of the view fails and names it} -body {
    load_failure model_missing {clamp_1v2/clamp_1v2_va.spice none}
} -result {no build/clamp_1v2/clamp_1v2_va.spice; run make test first}

test model-no-parameter {a netlist of the view without clamp_vt fails and names it} -body {
    load_failure model_no_vt {clamp_1v2/clamp_1v2_va.spice model_no_clamp_vt.spice}
} -result {build/clamp_1v2/clamp_1v2_va.spice has no value of the parameter clamp_vt of models/rc_clamp.va}

test model-garbled {a parameter that is not a number fails with its line} -body {
    load_failure model_garbled {clamp_1v2/clamp_1v2_va.spice model_garbled.spice}
} -result {build/clamp_1v2/clamp_1v2_va.spice line 16: cannot read '+ cap_v0=0.42O169'}

test model-unknown-parameter {a parameter the model does not declare fails} -body {
    load_failure model_unknown {clamp_1v2/clamp_1v2_va.spice model_unknown_parameter.spice}
} -result {build/clamp_1v2/clamp_1v2_va.spice: models/rc_clamp.va declares no parameter body_diode}

test model-older {a netlist of the view older than the schematic fails} -body {
    set folder [inputs model_older]
    set model [file join $folder build clamp_1v2 clamp_1v2_va.spice]
    file mtime $model [expr {[file mtime [file join $folder build clamp_1v2 clamp_1v2.spice]] - 1}]
    failure {datasheet::load}
} -result {build/clamp_1v2/clamp_1v2_va.spice is older than build/clamp_1v2/clamp_1v2.spice; run make test again}

test report-no-view {a report without the section of the view fails} -body {
    load_failure report_no_view {clamp_1v2/report.md report_no_view.md}
} -result {build/clamp_1v2/report.md has no section 'Verilog-A view'; run make test again}

test report-no-trip-runs {a report without the line of the trip runs fails} -body {
    load_failure report_no_trips {clamp_1v2/report.md report_no_trip_runs.md}
} -result {build/clamp_1v2/report.md: expected one line of the switching threshold of the trip runs, found 0}

test fit-bound-edge {a residual on its bound is within it, one just past is not} -body {
    set text [datasheet::read_text [file join $cases good clamp_1v2 report.md]]
    lmap {rms largest} {0.10 0.40 0.101 0.40 0.10 0.401} {
        set changed [string map [list "| 0.063 | 0.295 |" "| $rms | $largest |"] $text]
        dict get [datasheet::read_view_fits $changed [datasheet::markdown_tables $changed]] fits clamp within
    }
} -result {1 0 0}

test fit-bound-garbled {a bound that cannot be read fails} -body {
    set text [string map {"rms 0.10, max 0.40 |" "rms 0.10; max 0.40 |"} \
        [datasheet::read_text [file join $cases good clamp_1v2 report.md]]]
    failure {datasheet::read_view_fits $text [datasheet::markdown_tables $text]}
} -result {build/clamp_1v2/report.md: the bound of the fit of clamp ID table reads 'rms 0.10; max 0.40'}

# Timed runs
test speed-unknown {an unknown timed run fails before anything runs} -body {
    failure {datasheet::run_speed nokit}
} -result {unknown timed run 'nokit', expected one of speed_model speed_schematic speed_extracted}

test speed-seconds-missing {a timed run without its wall time fails} -body {
    failure {datasheet::read_seconds [file join $cases no_such_seconds.txt]}
} -result "no [file join $cases no_such_seconds.txt]; the runner recorded no wall time"

test speed-seconds-garbled {a wall time that is not a positive number fails} -body {
    set folder [makeDirectory seconds_garbled]
    lmap text {abc 0 -1.5 2.5} {
        set path [makeFile $text seconds.txt $folder]
        expr {[catch {datasheet::read_seconds $path} message] ? [string map [list $path PATH] $message] : $message}
    }
} -result {{PATH: the wall time reads 'abc', not a positive number} {PATH: the wall time reads '0', not a positive number} {PATH: the wall time reads '-1.5', not a positive number} 2.5}

test speed-not-run {the document cannot be written from a timed run that did not finish} -body {
    set saved $datasheet::folder
    set datasheet::folder [makeDirectory speed_not_run]
    set message [failure {datasheet::read_wave speed_model}]
    set datasheet::folder $saved
    set message
} -result "no [file join [temporaryDirectory] speed_not_run run speed_model figures.tsv]; the waveform run speed_model did not finish"

cleanupTests
