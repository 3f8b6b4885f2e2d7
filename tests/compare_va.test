# The Verilog-A comparison: its refusals, its tolerances and the runs it cannot read
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim compare_va.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set cases [file join $root tests cases compare_va]
set locked [file join $root signoff clamp_1v2.limits.toml]
set ramp [compare_va::ramp_limit $locked]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, got '$message'"
    }
    return $message
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Inputs: a schematic, a wrapper naming an .osdi, the .va and the .osdi,
# with the .va TIMES seconds newer than the .osdi; "none" leaves a file out
proc inputs {name {va_after -10} {leave {}}} {
    set folder [makeDirectory $name]
    set files [dict create schematic [file join $folder clamp_1v2.spice] \
        wrapper [file join $folder clamp_1v2_va.spice] \
        va [file join $folder rc_clamp.va] osdi [file join $folder rc_clamp.osdi]]
    dict for {key path} $files {
        file delete -force $path
    }
    write_file [dict get $files schematic] ".subckt clamp_1v2 VDD VSS\n.ends clamp_1v2\n"
    write_file [dict get $files wrapper] [string map [list OSDI [dict get $files osdi]] \
        [read_file [file join $::cases wrapper_template.spice]]]
    write_file [dict get $files va] "module rc_clamp;\nendmodule\n"
    write_file [dict get $files osdi] "osdi\n"
    file mtime [dict get $files osdi] 1000000000
    file mtime [dict get $files va] [expr {1000000000 + $va_after}]
    foreach key $leave {
        file delete [dict get $files $key]
    }
    return $files
}

proc check {files} {
    compare_va::check_inputs [dict get $files schematic] [dict get $files wrapper] [dict get $files va]
}

# Values of every figure of both views, as read from good runs
proc views {} {
    set base [case_runs views_base]
    return [list [compare_va::read_view $base schematic] [compare_va::read_view $base model]]
}

# One view's value of a figure changed
proc change {view name value} {
    dict set view values $name $value
    return $view
}

proc verdict_of {records name} {
    foreach record $records {
        if {[dict get $record name] eq $name} {
            return [dict get $record verdict]
        }
    }
    return "no record of $name"
}

# The verdict of NAME with the schematic at LOW and the model at HIGH
proc judged {name low high {limit ""}} {
    lassign [views] schematic model
    set row $::ramp
    if {$limit ne ""} {
        set row [compare_va::ramp_limit $limit]
    }
    verdict_of [compare_va::compare [change $schematic $name $low] [change $model $name $high] $row] $name
}

# The good runs copied to a folder of their own, their logs named as
# ngspice leaves them; LOGS replaces the log of {view run case}
proc case_runs {name {logs {}} {remove {}}} {
    set folder [makeDirectory $name]
    file delete -force $folder
    file copy [file join $::cases runs] $folder
    foreach output [glob -directory $folder */*/output.txt] {
        file rename $output [file join [file dirname $output] run.log]
    }
    foreach {view run log} $logs {
        file copy -force [file join $::cases logs $log.txt] [file join $folder $view $run run.log]
    }
    foreach path $remove {
        file delete -force [file join $folder $path]
    }
    return $folder
}

proc judge_case {folder {limits ""}} {
    if {$limits eq ""} {
        set limits $::locked
    }
    lassign [compare_va::judge_runs $folder $limits "2026-01-01 00:00 UTC" abc1234] lines passed
    return [list $passed [lindex $lines end]]
}

# Refusals
test check-good {fresh inputs give the .osdi the wrapper names} -body {
    set files [inputs good]
    expr {[check $files] eq [dict get $files osdi]}
} -result 1

test check-same-time {an .osdi as old as the .va is not older and is taken} -body {
    set files [inputs same_time 0]
    expr {[check $files] eq [dict get $files osdi]}
} -result 1

test check-no-schematic {a missing schematic netlist is refused, naming it} -body {
    set files [inputs no_schematic -10 schematic]
    failure {check $files}
} -result "no schematic netlist [file join [temporaryDirectory] no_schematic clamp_1v2.spice]; run make build first"

test check-no-wrapper {a missing wrapper is refused, naming it} -body {
    set files [inputs no_wrapper -10 wrapper]
    failure {check $files}
} -result "no model netlist [file join [temporaryDirectory] no_wrapper clamp_1v2_va.spice]; run make build first"

test check-no-va {a missing Verilog-A source is refused, naming it} -body {
    set files [inputs no_va -10 va]
    failure {check $files}
} -result "no [file join [temporaryDirectory] no_va rc_clamp.va], the Verilog-A source of the model"

test check-no-pre-osdi {a wrapper without a pre_osdi line is refused, naming it} -body {
    set files [inputs no_pre_osdi]
    file copy -force [file join $cases wrapper_no_pre_osdi.spice] [dict get $files wrapper]
    failure {check $files}
} -result "[file join [temporaryDirectory] no_pre_osdi clamp_1v2_va.spice]: no pre_osdi line, so ngspice would not load the model"

test check-two-pre-osdi {a wrapper with two pre_osdi lines is refused} -body {
    set files [inputs two_pre_osdi]
    set text [read_file [dict get $files wrapper]]
    write_file [dict get $files wrapper] [string map [list ".endc" "pre_osdi [dict get $files osdi]\n.endc"] $text]
    failure {check $files}
} -result "[file join [temporaryDirectory] two_pre_osdi clamp_1v2_va.spice]: 2 pre_osdi lines, expected one"

test check-relative-osdi {a pre_osdi path that is not absolute is refused} -body {
    set files [inputs relative_osdi]
    write_file [dict get $files wrapper] [string map {OSDI build/osdi/rc_clamp.osdi} \
        [read_file [file join $cases wrapper_template.spice]]]
    failure {check $files}
} -result "[file join [temporaryDirectory] relative_osdi clamp_1v2_va.spice]: pre_osdi names build/osdi/rc_clamp.osdi, which is not an absolute path"

test check-osdi-missing {an .osdi that is missing is refused, naming it} -body {
    set files [inputs osdi_missing -10 osdi]
    failure {check $files}
} -result "[file join [temporaryDirectory] osdi_missing clamp_1v2_va.spice]: pre_osdi names [file join [temporaryDirectory] osdi_missing rc_clamp.osdi], which does not exist; run make build first"

test check-osdi-older {an .osdi a second older than the .va is refused, naming both} -body {
    set files [inputs osdi_older 1]
    failure {check $files}
} -result "[file join [temporaryDirectory] osdi_older rc_clamp.osdi] is older than [file join [temporaryDirectory] osdi_older rc_clamp.va]; run make build first"

# Ramp limit
# Fits of the view's parameters
proc fits_file {name text} {
    set path [file join [makeDirectory fits_$name] model_fits.tcl]
    write_file $path $text
    return $path
}

test fits-none-missed {a view whose fits all hold is taken} -body {
    compare_va::check_fits [fits_file held "# fits\nfits {clamp {rms 0.06 max 0.3}}\nmisses {}\n"]
} -result {}

test fits-missed {a view with a fit past its bound is refused, naming the fit} -body {
    set path [fits_file missed "fits {gate {max 0.088}}\nmisses {{gate max residual 0.088 is past its bound 0.05}}\n"]
    failure {compare_va::check_fits $path}
} -result {*: the fits miss their bounds: gate max residual 0.088 is past its bound 0.05} -match glob

test fits-missing {no fits file is refused} -body {
    failure {compare_va::check_fits [file join [makeDirectory fits_none] model_fits.tcl]}
} -result {no *model_fits.tcl, the fits of the model's parameters; run make build first} -match glob

test fits-garbled {a fits file without its list of misses, or no dict, is refused} -body {
    list [failure {compare_va::check_fits [fits_file no_list "fits {}\n"]}] \
        [failure {compare_va::check_fits [fits_file odd "fits {} misses\n"]}]
} -result {{*: no list of the fits that miss their bounds} {*: no list of the fits that miss their bounds}} -match glob

test ramp-limit-locked {the ramp limit is the max of the locked ramp row} -body {
    set ramp
} -result {name ramp_clamp_current limit 1.0 unit mA}

test ramp-limit-other {a ramp row of 0.5 mA fails a model at 0.6 mA that 1 mA passes} -body {
    list [compare_va::ramp_limit [file join $cases limits_ramp_half.toml]] \
        [judged ramp.clamp_peak_ma 0.01 0.6 [file join $cases limits_ramp_half.toml]] \
        [judged ramp.clamp_peak_ma 0.01 0.6]
} -result {{name ramp_clamp_current limit 0.5 unit mA} miss pass}

test ramp-limit-missing {a limits file without the ramp row fails, naming the file} -body {
    failure {compare_va::ramp_limit [file join $cases limits_no_ramp.toml]}
} -result "[file join $cases limits_no_ramp.toml]: expected one \[\[spec\]\] row of ramp.clamp_peak_ma, found 0"

test ramp-limit-word {a ramp row without a number under max fails} -body {
    string match "[file join $cases limits_ramp_min.toml] line *: the row of ramp.clamp_peak_ma has no number under max" \
        [failure {compare_va::ramp_limit [file join $cases limits_ramp_min.toml]}]
} -result 1

test ramp-limit-no-file {a missing limits file fails} -body {
    failure {compare_va::ramp_limit [file join $cases no_such_limits.toml]}
} -result "[file join $cases no_such_limits.toml]: cannot read the limits"

test judge-no-ramp-row {the judge fails on a limits file without the ramp row} -body {
    set folder [case_runs no_ramp_row]
    failure {judge_case $folder [file join $cases limits_no_ramp.toml]}
} -result "[file join $cases limits_no_ramp.toml]: expected one \[\[spec\]\] row of ramp.clamp_peak_ma, found 0"

# Tolerances, just inside and just past
test on-time-high {an on-time 9.9% above the schematic's passes, 10.1% misses} -body {
    list [judged step.on_time_us 2.0 2.198] [judged step.on_time_us 2.0 2.202]
} -result {pass miss}

test on-time-zero {a schematic on-time of 0 is an error, even with the model at 0 too} -body {
    list [judged step.on_time_us 0 0] [judged step.on_time_us 0 0.1]
} -result {error error}

test on-time-low {an on-time 9.9% below the schematic's passes, 10.1% misses} -body {
    list [judged step.on_time_us 2.0 1.802] [judged step.on_time_us 2.0 1.798]
} -result {pass miss}

test peak-each {peak VDD 0.149 V apart passes and 0.151 V misses at each level and edge, either way} -body {
    set verdicts {}
    foreach name {hbm_2kv.vdd_peak_v@7.5uH hbm_2kv.vdd_peak_v@1.5uH hbm_4kv.vdd_peak_v@7.5uH hbm_4kv.vdd_peak_v@1.5uH} {
        lappend verdicts [list [judged $name 3.0 3.149] [judged $name 3.0 3.151] \
            [judged $name 3.0 2.851] [judged $name 3.0 2.849]]
    }
    set verdicts
} -result {{pass miss pass miss} {pass miss pass miss} {pass miss pass miss} {pass miss pass miss}}

test leak-level {a timer level 19 mV apart passes and 21 mV misses, either way} -body {
    list [judged leak.timer_v 1.19 1.209] [judged leak.timer_v 1.19 1.211] \
        [judged leak.timer_v 1.19 1.171] [judged leak.timer_v 1.19 1.169]
} -result {pass miss pass miss}

test ramp-model {a model ramp current of 0.99 mA passes and 1.01 mA misses} -body {
    list [judged ramp.clamp_peak_ma 0.01 0.99] [judged ramp.clamp_peak_ma 0.01 1.01] [judged ramp.clamp_peak_ma 0.01 1.0]
} -result {pass miss pass}

test ramp-schematic {a schematic ramp current of 0.99 mA passes and 1.01 mA misses} -body {
    list [judged ramp.clamp_peak_ma 0.99 0.01] [judged ramp.clamp_peak_ma 1.01 0.01] [judged ramp.clamp_peak_ma 1.0 0.01]
} -result {pass miss pass}

test ramp-not-difference {ramp currents far apart pass while both are under the limit} -body {
    judged ramp.clamp_peak_ma 0.001 0.9
} -result pass

test timer-peak-info {timer peaks a volt apart are information and never miss} -body {
    judged hbm_4kv.timer_peak_v@1.5uH 0.2 1.2
} -result info

test value-not-number {a value that is not a finite number is an error, not a pass} -body {
    list [judged step.on_time_us 2.0 nan] [judged leak.timer_v Inf 1.19] [judged leak.timer_v 1.19 1e400]
} -result {error error error}

test value-missing {a figure a view did not give is an error} -body {
    lassign [views] schematic model
    dict unset model values leak.timer_v
    verdict_of [compare_va::compare $schematic $model $ramp] leak.timer_v
} -result error

test last-line-misses {the last line names every miss} -body {
    lassign [views] schematic model
    set model [change $model step.on_time_us 9]
    set model [change $model hbm_4kv.vdd_peak_v@1.5uH 9]
    compare_va::last_line [compare_va::compare $schematic $model $ramp]
} -result {compare-va: FAIL (2 misses: step.on_time_us, hbm_4kv.vdd_peak_v@1.5uH)}

# Run folders
test folder-good {good runs pass, with every figure in the table and compare.md} -body {
    set folder [case_runs good]
    lassign [compare_va::judge_runs $folder $locked "2026-01-01 00:00 UTC" abc1234+changes] lines passed
    set report [read_file [file join $folder compare.md]]
    list $passed [lindex $lines end] [llength [lsearch -all -regexp $lines {\s(pass|info)$}]] \
        [lindex [split $report \n] 0] \
        [string match "*| hbm_2kv.vdd_peak_v@1.5uH | V | 3.02 | 3.1 | +0.08 | within 0.15 V | pass |*" $report] \
        [string match "*| hbm_4kv.wall_s | s | 41.5 | 2.3 | -39.2 | - | info |*" $report] \
        [string match "*Result: `compare-va: PASS`*" $report]
} -result [list 1 {compare-va: PASS} 12 \
    {Generated by sim/compare_va.tcl (`make compare-va`) on 2026-01-01 00:00 UTC from commit abc1234+changes.} 1 1 1]

test folder-table {the printed table gives figure, schematic, model, difference, tolerance and verdict} -body {
    set folder [case_runs table]
    lassign [compare_va::judge_runs $folder $locked "2026-01-01 00:00 UTC" abc1234] lines passed
    list [lindex $lines 0] [regexp -all -inline {\S+} [lindex $lines 1]] [regexp -all -inline {\S+} [lindex $lines 2]] \
        [regexp -all -inline {\S+} [lindex $lines 4]]
} -result {{compare-va: tt with res nom and cap nom, 27 C and a VDD of 1.2 V (from spec/clamp_1v2.tcl)} {figure schematic model difference tolerance verdict} {step.on_time_us 2.4 2.35 -0.05 within 10% (0.24 us) pass} {leak.timer_v 1.194 1.19 -0.004 within 20 mV pass}}

test folder-missing-run {a missing run folder is an error and fails the judge} -body {
    judge_case [case_runs missing_run {} model/leak]
} -result {0 {compare-va: FAIL (1 errors: leak.timer_v)}}

test folder-run-failed {a run that left error.txt is an error even with its figures printed} -body {
    set folder [case_runs run_failed]
    write_file [file join $folder schematic step error.txt] "child process exited abnormally\n"
    judge_case $folder
} -result {0 {compare-va: FAIL (1 errors: step.on_time_us)}}

test folder-error-line {a log with an error line is an error} -body {
    judge_case [case_runs error_line {model leak leak_error}]
} -result {0 {compare-va: FAIL (1 errors: leak.timer_v)}}

test folder-garbled {a garbled figure fails every figure of its run} -body {
    judge_case [case_runs garbled {model hbm_2kv hbm_garbled}]
} -result {0 {compare-va: FAIL (2 errors: hbm_2kv.vdd_peak_v@7.5uH, hbm_2kv.vdd_peak_v@1.5uH)}}

test folder-nan {an on-time printed as nan is an error} -body {
    judge_case [case_runs nan {schematic step step_nan}]
} -result {0 {compare-va: FAIL (1 errors: step.on_time_us)}}

test folder-not-printed {an on-time never printed is an error} -body {
    judge_case [case_runs not_printed {model step step_none}]
} -result {0 {compare-va: FAIL (1 errors: step.on_time_us)}}

test folder-printed-twice {an on-time printed twice is an error} -body {
    judge_case [case_runs printed_twice {model step step_twice}]
} -result {0 {compare-va: FAIL (1 errors: step.on_time_us)}}

test folder-unknown-parameter {a run whose log says ngspice ignored a model parameter is an error} -body {
    judge_case [case_runs unknown_parameter {model step step_unrecognized}]
} -result {0 {compare-va: FAIL (1 errors: step.on_time_us)}}

test folder-unknown-parameter-reason {the ignored parameter's line is named} -body {
    set folder [case_runs unknown_parameter_reason {model step step_unrecognized}]
    catch {compare_va::read_run [file join $folder model step] step} message
    string map [list [file join $folder model step] RUN] $message
} -result {RUN: ngspice ignored a model parameter: unrecognized parameter (trip_widht) - ignored}

test folder-no-conditions {runs without their conditions are refused} -body {
    set folder [case_runs no_conditions {} conditions.tsv]
    failure {judge_case $folder}
} -result "[file join [temporaryDirectory] no_conditions conditions.tsv]: no record of the runs' conditions; make compare-va writes it"

test folder-no-seconds {a missing wall time is shown as a dash and gates nothing} -body {
    set folder [case_runs no_seconds {} model/hbm_4kv/seconds.txt]
    list [judge_case $folder] [string match "*| hbm_4kv.wall_s | s | 41.5 | - | - | - | info |*" \
        [read_file [file join $folder compare.md]]]
} -result {{1 {compare-va: PASS}} 1}

# HBM edges
proc hbm_error {name log} {
    set folder [case_runs $name [list model hbm_4kv $log]]
    catch {compare_va::read_run [file join $folder model hbm_4kv] hbm_4kv} message
    return [string map [list [file join $folder model hbm_4kv] RUN] $message]
}

test edges-good {each peak is paired with its edge} -body {
    compare_va::read_run [file join [case_runs edges_good] model hbm_2kv] hbm_2kv
} -result {hbm_2kv.vdd_peak_v@7.5uH 2.75 hbm_2kv.vdd_peak_v@1.5uH 3.1 hbm_2kv.timer_peak_v@7.5uH 0.4 hbm_2kv.timer_peak_v@1.5uH 0.55}

test edges-once {figures printed once where two edges are expected are refused} -body {
    hbm_error edges_once hbm_once
} -result {RUN: the hbm bench ran edges of 7.5 uH, expected 7.5 and 1.5 uH in that order}

test edges-swapped {edges in the other order are refused} -body {
    hbm_error edges_swapped hbm_swapped
} -result {RUN: the hbm bench ran edges of 1.5, 7.5 uH, expected 7.5 and 1.5 uH in that order}

test edges-other {an edge of another inductance is refused} -body {
    hbm_error edges_other hbm_other_edge
} -result {RUN: the hbm bench ran edges of 7.5, 2 uH, expected 7.5 and 1.5 uH in that order}

test edges-peak-once {a peak printed once beside two edges is refused} -body {
    hbm_error edges_peak_once hbm_peak_once
} -result {ngspice printed 1 values of vdd_peak_v in RUN, expected 2}

test edges-judge {a run of the wrong edges fails the judge on each of its peaks} -body {
    judge_case [case_runs edges_judge {schematic hbm_4kv hbm_swapped}]
} -result {0 {compare-va: FAIL (2 errors: hbm_4kv.vdd_peak_v@7.5uH, hbm_4kv.vdd_peak_v@1.5uH)}}

# Runs
test jobs-all {ten runs, each view and bench in its own folder, only the 4 kV runs timed} -body {
    lmap job [compare_va::jobs 1.2] {
        list [file tail [dict get $job bench]] [dict get $job folder] [dict get $job parameters] \
            [expr {[dict exists $job seconds] ? [dict get $job seconds] : "-"}]
    }
} -result {{step.spice build/compare_va/schematic/step {vdd 1.2} -} {ramp.spice build/compare_va/schematic/ramp {vdd 1.2} -} {leak.spice build/compare_va/schematic/leak {vdd 1.2} -} {hbm.spice build/compare_va/schematic/hbm_2kv {vdd 1.2 hbm_kv 2} -} {hbm.spice build/compare_va/schematic/hbm_4kv {vdd 1.2 hbm_kv 4} build/compare_va/schematic/hbm_4kv/seconds.txt} {step.spice build/compare_va/model/step {vdd 1.2} -} {ramp.spice build/compare_va/model/ramp {vdd 1.2} -} {leak.spice build/compare_va/model/leak {vdd 1.2} -} {hbm.spice build/compare_va/model/hbm_2kv {vdd 1.2 hbm_kv 2} -} {hbm.spice build/compare_va/model/hbm_4kv {vdd 1.2 hbm_kv 4} build/compare_va/model/hbm_4kv/seconds.txt}}

test jobs-netlists-corner {the schematic and the wrapper run at tt, res and cap nom, 27 C} -body {
    lsort -unique [lmap job [compare_va::jobs 1.2] {list [dict get $job netlist] [dict get $job corner]}]
} -result {{build/clamp_1v2/clamp_1v2.spice {process tt res nom cap nom temp 27}} {build/clamp_1v2/clamp_1v2_va.spice {process tt res nom cap nom temp 27}}}

test vdd-spec {VDD comes from the specification through the engine's reader} -body {
    compare_va::vdd [file join $root spec clamp_1v2.tcl]
} -result 1.2

test make-steps {make compare-va starts clean, checks, runs past a failed run and judges} -body {
    set steps [exec make --no-print-directory -n -C $root -f sim/compare_va.mk compare-va]
    lmap line [split $steps \n] {string map {"tclsh " ""} $line}
} -result {{rm -rf build/compare_va} {sim/compare_va.tcl check} {sim/compare_va.tcl run} {sim/compare_va.tcl judge}}

cleanupTests
