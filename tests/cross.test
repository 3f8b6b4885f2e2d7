# The cross runner: its judge, its worst pick and the runs it cannot read
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim cross.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set cases [file join $root tests cases cross]
set limits [cross::read_limits [file join $root signoff clamp_1v2.limits.toml]]

proc row {bench} {
    return [dict get $::limits $bench]
}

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

# A cross folder with a passing figure at every corner, changed by
# {bench corner value} triples; a value of "none" leaves the result out.
proc synthetic_runs {name changes} {
    set folder [makeDirectory $name]
    write_file [file join $folder netlist.tsv] "source\tbuild/extracted/clamp_1v2.spice\nextracted\t2026-01-01 00:00 UTC\n"
    set values {standby 0.5 leak 1.19 step 2.0}
    foreach bench $cross::benches {
        foreach corner [cross::corners] {
            dict set table $bench $corner [dict get $values $bench]
        }
    }
    foreach {bench corner value} $changes {
        dict set table $bench $corner $value
    }
    dict for {bench corners} $table {
        dict for {corner value} $corners {
            if {$value ne "none"} {
                write_file [file join $folder run $bench $corner result.tsv] \
                    "[dict get $::limits $bench figure]\t$value\n"
            }
        }
    }
    return $folder
}

# The judge on a synthetic folder, with the report written next to it
proc judge_folder {folder} {
    set saved [list $cross::folder $cross::report]
    set cross::folder $folder
    set cross::report [file join $folder report.md]
    set status [catch {cross::command_judge} message]
    lassign $saved cross::folder cross::report
    return [list $status $message]
}

proc verdicts {folder} {
    set found {}
    foreach line [lrange [split [string trim [read_file [file join $folder results.tsv]]] \n] 1 end] {
        lassign [split $line \t] bench corner figure value limit verdict
        if {$verdict ne "pass"} {
            lappend found $bench $corner $verdict
        }
    }
    return $found
}

# A PATH with sh and find alone, so that ngspice and signoff are missing
proc bare_path {} {
    set folder [makeDirectory bare_path]
    foreach tool {sh find} {
        file delete -force [file join $folder $tool]
        file link -symbolic [file join $folder $tool] [auto_execok $tool]
    }
    return $folder
}

# Specification rows
test limits-rows {the three rows come from the locked limits} -body {
    lmap bench {standby leak step} {
        dict with limits $bench {list $row $figure $sense $limit $unit}
    }
} -result {{standby_current idd_ua max 5 uA} {timer_with_leak timer_v min 1.1 V} {on_time on_time_us min 1.0 us}}

test limits-missing-row {a limits file without the on_time row fails, naming the file} -body {
    failure {cross::read_limits [file join $cases limits_no_on_time.toml]}
} -result "[file join $cases limits_no_on_time.toml]: expected one \[\[spec\]\] row on_time, found 0"

test limits-word {a limit that is not a number fails, naming the file and row} -body {
    string match "[file join $cases limits_word.toml] line *, row standby_current: expected a number in one of max and min" \
        [failure {cross::read_limits [file join $cases limits_word.toml]}]
} -result 1

test limits-missing-file {a missing limits file fails} -body {
    failure {cross::read_limits [file join $cases no_such_limits.toml]}
} -result "[file join $cases no_such_limits.toml]: cannot read the limits"

# Judge, a value just past and just inside each limit
test judge-standby {idd_ua just above 5 uA misses and just below passes} -body {
    list [cross::judge [row standby] 5.001] [cross::judge [row standby] 4.999] [cross::judge [row standby] 5]
} -result {miss pass pass}

test judge-leak {timer_v just below 1.1 V misses and just above passes} -body {
    list [cross::judge [row leak] 1.0999] [cross::judge [row leak] 1.1001] [cross::judge [row leak] 1.1]
} -result {miss pass pass}

test judge-step {on_time_us just below 1.0 us misses and just above passes} -body {
    list [cross::judge [row step] 0.9999] [cross::judge [row step] 1.0001] [cross::judge [row step] 1.0]
} -result {miss pass pass}

test judge-not-number {the judge refuses a value that is not a number} -body {
    failure {cross::judge [row leak] nan}
} -result {'nan' is not a number}

test judge-folder-pass {a folder of passing figures passes} -body {
    set folder [synthetic_runs all_pass {}]
    list {*}[judge_folder $folder] [verdicts $folder]
} -result {0 {} {}}

test judge-folder-misses {a figure just past each row fails the judge and is listed} -body {
    set folder [synthetic_runs misses {standby fs_high_125 5.001 leak fs_high_m40 1.0999 step sf_low_125 0.9999}]
    lassign [judge_folder $folder] status message
    set report [read_file [file join $folder report.md]]
    list $status $message [verdicts $folder] \
        [string match "*- leak timer_v at fs_high_m40: 1.0999 V, at least 1.1 V*" $report]
} -result {1 {3 of 36 figures missed or failed} {standby fs_high_125 miss leak fs_high_m40 miss step sf_low_125 miss} 1}

test judge-folder-inside {figures just inside each row pass the judge} -body {
    set folder [synthetic_runs inside {standby fs_high_125 4.999 leak fs_high_m40 1.1001 step sf_low_125 1.0001}]
    list {*}[judge_folder $folder] [verdicts $folder]
} -result {0 {} {}}

test judge-report-first-line {the report says where it came from on its first line} -body {
    set folder [synthetic_runs first_line {}]
    judge_folder $folder
    string match "Generated by sim/cross.tcl on * UTC from build/extracted/clamp_1v2.spice, extracted 2026-01-01 00:00 UTC." \
        [lindex [split [read_file [file join $folder report.md]] \n] 0]
} -result 1

# Worst of each bench, in both orders
test worst-standby-first {the greatest standby current is found when it comes first} -body {
    cross::worst [row standby] {fs_high_125 0.74 sf_high_125 0.05}
} -result {0.74 fs_high_125}

test worst-standby-last {the greatest standby current is found when it comes last} -body {
    cross::worst [row standby] {sf_high_125 0.05 fs_high_125 0.74}
} -result {0.74 fs_high_125}

test worst-leak-first {the lowest timer node is found when it comes first} -body {
    cross::worst [row leak] {fs_high_m40 1.12 sf_low_27 1.19}
} -result {1.12 fs_high_m40}

test worst-leak-last {the lowest timer node is found when it comes last} -body {
    cross::worst [row leak] {sf_low_27 1.19 fs_high_m40 1.12}
} -result {1.12 fs_high_m40}

test worst-step-first {the shortest on-time is found when it comes first} -body {
    cross::worst [row step] {sf_low_m40 1.24 fs_high_27 2.77}
} -result {1.24 sf_low_m40}

test worst-step-last {the shortest on-time is found when it comes last} -body {
    cross::worst [row step] {fs_high_27 2.77 sf_low_m40 1.24}
} -result {1.24 sf_low_m40}

test worst-skips-failed {a failed run is left out of the worst and still fails the judge} -body {
    set folder [synthetic_runs worst_failed {step sf_high_m40 none step fs_low_125 1.5}]
    lassign [judge_folder $folder] status message
    set records [cross::collect [file join $folder run] $limits]
    list $status $message [dict get [cross::worst_of_benches $records $limits] step] [verdicts $folder]
} -result {1 {1 of 36 figures missed or failed} {1.5 fs_low_125 pass} {step sf_high_m40 failed}}

# Results that cannot be read
test result-good {a result file gives its value} -body {
    cross::read_result [file join $cases result_good.tsv] timer_v
} -result 1.19

test result-missing {a missing result fails, naming the file} -body {
    failure {cross::read_result [file join $cases no_such_result.tsv] timer_v}
} -result "[file join $cases no_such_result.tsv]: no result"

test result-garbled {a garbled line fails, naming the file} -body {
    failure {cross::read_result [file join $cases result_garbled.tsv] timer_v}
} -result "[file join $cases result_garbled.tsv]: garbled line 'timer_v 1.19', expected timer_v and a value"

test result-other-figure {a result of another figure fails, naming the file} -body {
    failure {cross::read_result [file join $cases result_good.tsv] on_time_us}
} -result "[file join $cases result_good.tsv]: garbled line 'timer_v\t1.19', expected on_time_us and a value"

test result-not-number {a value that is not a number fails, naming the file} -body {
    failure {cross::read_result [file join $cases result_not_number.tsv] timer_v}
} -result "[file join $cases result_not_number.tsv]: timer_v = '1.19V' is not a number"

test result-none-at-all {a folder without any result fails every figure} -body {
    set folder [makeDirectory no_results]
    set verdicts [lsort -unique [lmap record [cross::collect $folder $limits] {lindex $record 5}]]
    list $verdicts [llength [cross::collect $folder $limits]]
} -result {failed 36}

# ngspice runs on a resistor in place of the block
test run-figure {a run that prints its figure leaves it in result.tsv} -body {
    set folder [file join [makeDirectory runs] figure]
    set value [cross::run_point [file join $cases prints_figure.spice] timer_v fs_high_27 \
        [file join $cases one_resistor.spice] $folder]
    list $value [cross::read_result [file join $folder result.tsv] timer_v]
} -result {1.2 1.2}

test run-no-figure {a run that printed no figure fails, naming its folder, and leaves no result} -body {
    set folder [file join [makeDirectory runs] no_figure]
    set message [failure {cross::run_point [file join $cases prints_other.spice] timer_v fs_high_27 \
        [file join $cases one_resistor.spice] $folder}]
    set result [file join $folder result.tsv]
    list $message [file exists $result] [failure {cross::read_result $result timer_v}]
} -result [list "ngspice printed no timer_v in [file join [temporaryDirectory] runs no_figure]" 0 \
    "[file join [temporaryDirectory] runs no_figure result.tsv]: no result, the run failed: ngspice printed no timer_v in [file join [temporaryDirectory] runs no_figure]"]

test run-nan {a run that printed nan fails, naming its log} -body {
    set folder [file join [makeDirectory runs] nan]
    list [failure {cross::run_point [file join $cases prints_nan.spice] timer_v fs_high_27 \
        [file join $cases one_resistor.spice] $folder}] [file exists [file join $folder result.tsv]]
} -result [list "[file join [temporaryDirectory] runs nan run.log]: timer_v = nan is not a finite number" 0]

# Checks that cannot run
test run-no-ngspice {without ngspice on the PATH a run fails and leaves no result} -body {
    set folder [file join [makeDirectory runs] no_ngspice]
    set saved $env(PATH)
    set env(PATH) [bare_path]
    set status [catch {cross::run_point [file join $cases prints_figure.spice] timer_v fs_high_27 \
        [file join $cases one_resistor.spice] $folder} message]
    set env(PATH) $saved
    list $status [string match "ngspice failed in $folder:*" $message] [file exists [file join $folder result.tsv]]
} -result {1 1 0}

test run-no-kit {without PDK_ROOT a run fails} -body {
    set folder [file join [makeDirectory runs] no_kit]
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    set status [catch {cross::run_point [file join $cases prints_figure.spice] timer_v fs_high_27 \
        [file join $cases one_resistor.spice] $folder} message]
    array set env $saved
    list $status $message [file exists [file join $folder result.tsv]]
} -result {1 {PDK_ROOT is not set} 0}

test run-no-netlist {a missing netlist fails the run, naming it} -body {
    set folder [file join [makeDirectory runs] no_netlist]
    failure {cross::run_point [file join $cases prints_figure.spice] timer_v fs_high_27 \
        [file join $cases no_such_netlist.spice] $folder}
} -result "cannot read [file join $cases no_such_netlist.spice]"

test run-unknown-corner {a corner outside sf and fs with res high and low is refused} -body {
    failure {cross::corner tt_nom_27}
} -result {unknown corner 'tt_nom_27'}

test judge-no-netlist-record {the judge fails without the record of the netlist} -body {
    set folder [synthetic_runs no_record {}]
    file delete [file join $folder netlist.tsv]
    judge_folder $folder
} -result [list 1 "[file join [temporaryDirectory] no_record netlist.tsv]: no record of the netlist the runs used"]

# Extracted netlist against the layout
proc extraction_case {name layout_time netlist_time} {
    set folder [makeDirectory $name]
    set layout [file join $folder clamp_1v2.mag]
    set netlist [file join $folder clamp_1v2.spice]
    file delete -force $netlist
    if {$layout_time ne ""} {
        write_file $layout "magic\n"
        file mtime $layout $layout_time
    }
    if {$netlist_time ne ""} {
        write_file $netlist "* netlist\n"
        file mtime $netlist $netlist_time
    }
    return [list $layout $netlist]
}

test netlist-fresh {a netlist newer than the layout is used without extracting} -body {
    lassign [extraction_case fresh 1000000000 1000000010] layout netlist
    cross::check_netlist $netlist $layout no_such_extractor
} -result fresh

test netlist-no-layout {without the layout the check fails} -body {
    lassign [extraction_case no_layout "" 1000000010] layout netlist
    failure {cross::check_netlist $netlist $layout no_such_extractor}
} -result "no layout [file join [temporaryDirectory] no_layout clamp_1v2.mag]; run make build first"

test netlist-stale-no-signoff {a stale netlist and no signoff on the PATH fail} -body {
    lassign [extraction_case stale_no_signoff 1000000010 1000000000] layout netlist
    set saved $env(PATH)
    set env(PATH) [bare_path]
    set status [catch {cross::check_netlist $netlist $layout {signoff extract signoff/clamp_1v2.toml}} message]
    set env(PATH) $saved
    list $status [string match "signoff extract signoff/clamp_1v2.toml failed: *" $message]
} -result {1 1}

test netlist-equal-time {a netlist as old as the layout is extracted again} -body {
    lassign [extraction_case equal_time 1000000000 1000000000] layout netlist
    list [catch {cross::check_netlist $netlist $layout true} message] $message
} -result [list 1 "[file join [temporaryDirectory] equal_time clamp_1v2.spice] is still not newer than [file join [temporaryDirectory] equal_time clamp_1v2.mag] after true"]

test netlist-missing-extracted {an extraction that writes nothing fails} -body {
    lassign [extraction_case writes_nothing 1000000000 ""] layout netlist
    failure {cross::check_netlist $netlist $layout true}
} -result "true wrote no [file join [temporaryDirectory] writes_nothing clamp_1v2.spice]"

test netlist-extracted {a stale netlist is extracted again} -body {
    lassign [extraction_case extracted 1000000010 1000000000] layout netlist
    cross::check_netlist $netlist $layout [list touch $netlist]
} -result extracted

cleanupTests
