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

# A cross folder with a passing figure at every run, changed by
# {bench corner value} triples; a value of "none" leaves the result out.
# EXTRA changes the figures printed besides, by {bench corner figure value}.
proc synthetic_runs {name changes {extra {}}} {
    set folder [makeDirectory $name]
    write_file [file join $folder netlist.tsv] "source\tbuild/extracted/clamp_1v2.spice\nextracted\t2026-01-01 00:00 UTC\n"
    set values {standby 0.5 leak 1.19 leak_twice 1.18 step 2.0}
    set table {}
    set extras {}
    foreach point [cross::points] {
        lassign $point bench corner
        dict set table $bench $corner [dict get $values $bench]
        foreach figure [cross::extra_figures $bench] {
            dict set extras $bench $corner $figure 0.00200008
        }
    }
    foreach {bench corner value} $changes {
        dict set table $bench $corner $value
    }
    foreach {bench corner figure value} $extra {
        dict set extras $bench $corner $figure $value
    }
    dict for {bench corners} $table {
        dict for {corner value} $corners {
            if {$value ne "none"} {
                write_file [file join $folder run $bench $corner result.tsv] \
                    "[dict get [cross::bench_row $::limits $bench] figure]\t$value\n"
            }
        }
    }
    dict for {bench corners} $extras {
        dict for {corner figures} $corners {
            dict for {figure value} $figures {
                if {$value ne "none"} {
                    write_file [file join $folder run $bench $corner $figure.tsv] "$figure\t$value\n"
                }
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

test variant-rows {clamp_3v3 judges its own limits: its 3.2 V timer row just past and inside, at 3.3 V} -body {
    cross::use_block clamp_3v3
    set rows [cross::read_limits $cross::limits]
    set leak [dict get $rows leak]
    set result [list [dict get $leak limit] $cross::vdd [cross::judge $leak 3.1999] [cross::judge $leak 3.2001] \
        [llength [cross::points]] [lindex [cross::points] 0] $cross::report]
    cross::use_block clamp_1v2
    set result
} -result {3.2 3.3 miss pass 38 {standby sf_high_m40} doc/cross_clamp_3v3.md}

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
} -result {1 {3 of 38 figures missed or failed} {standby fs_high_125 miss leak fs_high_m40 miss step sf_low_125 miss} 1}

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
} -result {1 {1 of 38 figures missed or failed} {1.5 fs_low_125 pass} {step sf_high_m40 failed}}

test results-failed-line {a failed run's line in results.tsv has no value, only a dash} -body {
    set folder [synthetic_runs failed_line {step sf_high_m40 none}]
    judge_folder $folder
    lsearch -inline [split [read_file [file join $folder results.tsv]] \n] "step\tsf_high_m40\t*"
} -result "step\tsf_high_m40\ton_time_us\t-\tat least 1.0 us\tfailed"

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
} -result {failed 38}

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

test run-nan {a run that printed nan fails, naming its run folder} -body {
    set folder [file join [makeDirectory runs] nan]
    list [failure {cross::run_point [file join $cases prints_nan.spice] timer_v fs_high_27 \
        [file join $cases one_resistor.spice] $folder}] [file exists [file join $folder result.tsv]]
} -result [list "ngspice printed timer_v = nan in [file join [temporaryDirectory] runs nan]" 0]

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

# Twice the specification's leak
test points-twice {the runs are every bench at the twelve corners and leak_twice at sf and fs, res high, -40 C} -body {
    set counts {}
    foreach point [cross::points] {
        dict incr counts [lindex $point 0]
    }
    set twice [lmap point [cross::points] {
        if {[lindex $point 0] ne "leak_twice"} continue
        lindex $point 1
    }]
    list [llength [cross::points]] $counts $twice [lmap corner $twice {cross::corner $corner}]
} -result {38 {standby 12 leak 12 leak_twice 2 step 12} {sf_high_m40 fs_high_m40} {{process sf res high cap high temp -40} {process fs res high cap high temp -40}}}

test points-make {make cross asks for a result of exactly the runs the judge reads} -body {
    set listed [exec make --no-print-directory -s -C $root -f sim/cross.mk \
        {--eval=cross-list: ; @echo $(CROSS_RESULTS)} cross-list]
    set expected [lmap point [cross::points] {
        lassign $point bench corner
        string cat build/cross/run/ $bench / $corner /result.tsv
    }]
    list [llength $listed] [expr {[lsort $listed] eq [lsort $expected]}]
} -result {38 1}

test twice-row {leak_twice is judged against the timer_with_leak row} -body {
    set twice [cross::bench_row $limits leak_twice]
    dict with twice {list $row $figure $sense $limit $unit}
} -result {timer_with_leak timer_v min 1.1 V}

test twice-deck-good {the signed-off leak deck gets 2 uA and the supply current, and is itself left at 1 uA} -body {
    set source [file join $root benches clamp_1v2 leak.spice]
    set before [read_file $source]
    set target [file join [makeDirectory twice_good] deck.spice]
    cross::twice_deck $source $target
    set lines [split [read_file $target] \n]
    set end [lsearch -exact $lines .endc]
    set supply [lrange $lines $end-5 $end-1]

    # Reversing each edit must give the signed-off deck back
    set back [lreplace $lines $end-5 $end-1]
    lset back [lsearch -exact $back {Ileak xdut.timer 0 2u}] {Ileak xdut.timer 0 1u}
    lset back [lsearch -exact $back {save v(xdut.timer) i(vdd)}] {save v(xdut.timer)}
    list [llength [lsearch -all -exact $lines {Ileak xdut.timer 0 2u}]] \
        [llength [lsearch -all -exact $lines {Ileak xdut.timer 0 1u}]] $supply \
        [expr {[join $back \n] eq $before}] [expr {[read_file $source] eq $before}]
} -result {1 0 {{let supply_end = time[length(time) - 1]} {let supply_start = supply_end - 10u} {meas tran supply_mean avg i(vdd) from=$&supply_start to=$&supply_end} {let idd_ma = -supply_mean * 1e3} {echo "idd_ma = $&idd_ma"}} 1 1}

test twice-deck-no-source {a deck without the leak source fails and writes no deck} -body {
    set target [file join [makeDirectory twice_no_source] deck.spice]
    list [failure {cross::twice_deck [file join $cases leak_no_source.spice] $target}] [file exists $target]
} -result [list "[file join $cases leak_no_source.spice]: expected the line 'Ileak xdut.timer 0 1u' once, found it 0 times" 0]

test twice-deck-source-twice {a deck with the leak source twice fails and writes no deck} -body {
    set target [file join [makeDirectory twice_source_twice] deck.spice]
    list [failure {cross::twice_deck [file join $cases leak_source_twice.spice] $target}] [file exists $target]
} -result [list "[file join $cases leak_source_twice.spice]: expected the line 'Ileak xdut.timer 0 1u' once, found it 2 times" 0]

test twice-deck-other-value {a deck whose leak is not 1 uA fails rather than being doubled} -body {
    set target [file join [makeDirectory twice_other_value] deck.spice]
    list [failure {cross::twice_deck [file join $cases leak_other_value.spice] $target}] [file exists $target]
} -result [list "[file join $cases leak_other_value.spice]: expected the line 'Ileak xdut.timer 0 1u' once, found it 0 times" 0]

test twice-deck-no-endc {a deck without .endc fails and writes no deck} -body {
    set target [file join [makeDirectory twice_no_endc] deck.spice]
    list [failure {cross::twice_deck [file join $cases leak_no_endc.spice] $target}] [file exists $target]
} -result [list "[file join $cases leak_no_endc.spice]: expected the line '.endc' once, found it 0 times" 0]

test twice-deck-no-save {a deck without the save line fails and writes no deck} -body {
    set target [file join [makeDirectory twice_no_save] deck.spice]
    list [failure {cross::twice_deck [file join $cases leak_no_save.spice] $target}] [file exists $target]
} -result [list "[file join $cases leak_no_save.spice]: expected the line 'save v(xdut.timer)' once, found it 0 times" 0]

test twice-deck-missing {a missing deck fails} -body {
    failure {cross::twice_deck [file join $cases no_such_leak.spice] [file join [makeDirectory twice_missing] deck.spice]}
} -result "cannot read [file join $cases no_such_leak.spice]"

# 100 kOhm to the timer node: 1.1 V at the deck's 1 uA, 1.0 V at 2 uA
test twice-run {a twice-leak run on a resistor draws 2 uA and keeps the supply current} -body {
    set folder [file join [makeDirectory runs] twice]
    set value [cross::run_point [file join $cases leak_small.spice] {timer_v idd_ma} fs_high_m40 \
        [file join $cases timer_resistor.spice] $folder cross::twice_deck]
    set supply [cross::read_result [file join $folder idd_ma.tsv] idd_ma]
    list [format %.4f $value] [format %.6f $supply] \
        [expr {[cross::read_result [file join $folder result.tsv] timer_v] eq $value}] \
        [file exists [file join $folder deck.spice]]
} -result {1.0000 0.002000 1 1}

test twice-run-bad-deck {a twice-leak run whose deck cannot be made fails and leaves no result} -body {
    set folder [file join [makeDirectory runs] twice_bad_deck]
    set message [failure {cross::run_point [file join $cases leak_source_twice.spice] {timer_v idd_ma} fs_high_m40 \
        [file join $cases timer_resistor.spice] $folder cross::twice_deck}]
    list $message [file exists [file join $folder result.tsv]] [string trim [read_file [file join $folder error.txt]]]
} -result [list "[file join $cases leak_source_twice.spice]: expected the line 'Ileak xdut.timer 0 1u' once, found it 2 times" 0 \
    "[file join $cases leak_source_twice.spice]: expected the line 'Ileak xdut.timer 0 1u' once, found it 2 times"]

test twice-run-no-supply {a run that printed its figure but not the supply current fails and leaves no result} -body {
    set folder [file join [makeDirectory runs] twice_no_supply]
    set message [failure {cross::run_point [file join $cases prints_figure.spice] {timer_v idd_ma} fs_high_m40 \
        [file join $cases one_resistor.spice] $folder}]
    list $message [file exists [file join $folder result.tsv]] [file exists [file join $folder idd_ma.tsv]]
} -result [list "ngspice printed no idd_ma in [file join [temporaryDirectory] runs twice_no_supply]" 0 0]

test twice-run-other-corner {leak_twice is refused at a corner it does not run at} -body {
    list [failure {cross::command_run leak_twice fs_low_m40}] [failure {cross::command_run leak_twice fs_high_27}] \
        [failure {cross::command_run leak_twice tt_nom_27}]
} -result {{leak_twice does not run at fs_low_m40} {leak_twice does not run at fs_high_27} {unknown corner 'tt_nom_27'}}

test judge-twice {a twice-leak timer_v just below 1.1 V misses and just above passes} -body {
    set row [cross::bench_row $limits leak_twice]
    list [cross::judge $row 1.0999] [cross::judge $row 1.1001] [cross::judge $row 1.1]
} -result {miss pass pass}

test judge-folder-twice-miss {a twice-leak result just below 1.1 V fails the judge and is reported in its section} -body {
    set folder [synthetic_runs twice_miss {leak_twice fs_high_m40 1.0999} {leak_twice fs_high_m40 idd_ma 184.2}]
    lassign [judge_folder $folder] status message
    set report [read_file [file join $folder report.md]]
    list $status $message [verdicts $folder] \
        [string match "*| leak_twice | timer_v | timer_with_leak at twice the specification's leak | at least 1.1 V | fs_high_m40 | 1.0999 V | miss |*" $report] \
        [string match "*| fs_high_m40 | 1.0999 | miss | 184.2 |*" $report] \
        [string match "*- leak_twice timer_v at fs_high_m40: 1.0999 V, at least 1.1 V*" $report]
} -result {1 {1 of 38 figures missed or failed} {leak_twice fs_high_m40 miss} 1 1 1}

test judge-folder-twice-pass {a twice-leak result just above 1.1 V passes the judge} -body {
    set folder [synthetic_runs twice_pass {leak_twice fs_high_m40 1.1001}]
    lassign [judge_folder $folder] status message
    set report [read_file [file join $folder report.md]]
    list $status $message [verdicts $folder] \
        [string match "*| leak_twice | timer_v | timer_with_leak at twice the specification's leak | at least 1.1 V | fs_high_m40 | 1.1001 V | pass |*" $report] \
        [string match "*| fs_high_m40 | 1.1001 | pass | 0.00200008 |*" $report]
} -result {0 {} {} 1 1}

test judge-folder-twice-no-supply {a twice-leak run without its supply current fails the judge} -body {
    set folder [synthetic_runs twice_no_supply {} {leak_twice sf_high_m40 idd_ma none}]
    lassign [judge_folder $folder] status message
    set report [read_file [file join $folder report.md]]
    list $status $message [verdicts $folder] [string match "*| sf_high_m40 | - | run failed | - |*" $report]
} -result {1 {1 of 38 figures missed or failed} {leak_twice sf_high_m40 failed} 1}

test judge-folder-twice-garbled-supply {a supply current that is not a number fails the judge} -body {
    set folder [synthetic_runs twice_garbled_supply {} {leak_twice fs_high_m40 idd_ma 184mA}]
    lassign [judge_folder $folder] status message
    set records [cross::collect [file join $folder run] $limits]
    set record [lsearch -inline -index 1 [lsearch -all -inline -index 0 $records leak_twice] fs_high_m40]
    list $status $message [lindex $record 5] [string match "*idd_ma = '184mA' is not a number" [lindex $record 6]]
} -result {1 {1 of 38 figures missed or failed} failed 1}

test worst-twice-first {the lower twice-leak timer node is found when it comes first} -body {
    cross::worst [cross::bench_row $limits leak_twice] {fs_high_m40 0.54 sf_high_m40 1.19}
} -result {0.54 fs_high_m40}

test worst-twice-last {the lower twice-leak timer node is found when it comes last} -body {
    cross::worst [cross::bench_row $limits leak_twice] {sf_high_m40 1.19 fs_high_m40 0.54}
} -result {0.54 fs_high_m40}

# stack_clamp_3v3: the bias bench on its schematic at sf and fs, 3.0 and 3.6 V

# Runs SCRIPT with the stack's settings and goes back to clamp_1v2's
proc stack {script} {
    cross::use_block stack_clamp_3v3
    set status [catch {uplevel 1 $script} result options]
    cross::use_block clamp_1v2
    return -options $options $result
}

set stack_limits [stack {cross::read_limits [file join $root signoff stack_clamp_3v3.limits.toml]}]

proc stack_row {check} {
    return [dict get $::stack_limits $check]
}

# A stack folder with passing figures at every corner, changed by
# {figure corner value} triples; a value of "none" leaves the file out.
proc stack_runs {name changes {source build/stack_clamp_3v3/stack_clamp_3v3.spice} {first "stack_clamp_3v3 from a test"}} {
    set folder [makeDirectory $name]
    write_file [file join $folder netlist.tsv] [join [list "source\t$source" "written\t2026-01-01 00:00 UTC" \
        "sha1\t0123456789abcdef0123456789abcdef01234567" "first_line\t$first"] \n]\n
    set table {}
    foreach corner [stack {cross::corners}] {
        foreach {figure value} {nbias_ratio 0.5 oxide_max_v 1.65 mid_ratio 0.5 vds_max_v 1.65 body_max_v 3.3} {
            dict set table $corner $figure $value
        }
    }
    foreach {figure corner value} $changes {
        dict set table $corner $figure $value
    }
    dict for {corner figures} $table {
        dict for {figure value} $figures {
            if {$value eq "none"} continue
            set path [stack {cross::figure_file $::stack_limits bias [file join $folder run bias $corner] $figure}]
            write_file $path "$figure\t$value\n"
        }
    }
    return $folder
}

proc stack_judge {folder} {
    return [stack {judge_folder $folder}]
}

test stack-block-unknown {an unknown block is refused, naming the blocks there are} -body {
    failure {cross::use_block nokit}
} -result {unknown block 'nokit', expected one of clamp_1v2, clamp_3v3, stack_clamp_3v3}

test stack-block-back {block 1's settings come back whole after the stack's} -body {
    stack {cross::corners}
    list [llength [cross::points]] $cross::folder $cross::report [cross::corner_vdd fs_high_m40]
} -result {38 build/cross doc/cross_clamp_1v2.md 1.2}

test stack-limits-rows {the two rows come from the locked limits, Nbias with both ends} -body {
    lmap check {nbias_ratio oxide_stress} {
        dict with stack_limits $check {list $row $figure $sense $limit $unit}
    }
} -result {{nbias_ratio nbias_ratio range {0.45 0.55} {}} {oxide_stress oxide_max_v max 1.98 V}}

test stack-limits-half-word {a row with one number and one word fails, naming the word's key} -body {
    string match "[file join $cases limits_stack_half_word.toml] line *, row nbias_ratio: max is not a number" \
        [failure {stack {cross::read_limits [file join $cases limits_stack_half_word.toml]}}]
} -result 1

test stack-limits-inverted {a row whose min lies above its max fails} -body {
    string match "[file join $cases limits_stack_inverted.toml] line *, row nbias_ratio: min 0.55 is above max 0.45" \
        [failure {stack {cross::read_limits [file join $cases limits_stack_inverted.toml]}}]
} -result 1

# Corners
test stack-points {the bias bench runs at sixteen corners, each with its own supply} -body {
    stack {
        set names [lmap point [cross::points] {lindex $point 1}]
        list [llength $names] [lsort -unique [lmap point [cross::points] {lindex $point 0}]] [lrange $names 0 3] \
            [cross::corner fs_high_m40_3v6] [cross::corner_vdd fs_high_m40_3v6] [cross::corner_vdd sf_low_125_3v0]
    }
} -result {16 bias {sf_high_m40_3v0 sf_high_m40_3v6 sf_high_125_3v0 sf_high_125_3v6} {process fs res high cap high temp -40} 3.6 3.0}

test stack-corner-unknown {corners outside the stack's list are refused, and block 1 refuses the stack's} -body {
    list [stack {failure {cross::corner fs_high_27_3v0}}] [stack {failure {cross::corner fs_high_m40_3v3}}] \
        [stack {failure {cross::corner fs_high_m40}}] [stack {failure {cross::corner_vdd tt_nom_m40_3v0}}] \
        [failure {cross::corner fs_high_m40_3v6}]
} -result {{unknown corner 'fs_high_27_3v0'} {unknown corner 'fs_high_m40_3v3'} {unknown corner 'fs_high_m40'} {unknown corner 'tt_nom_m40_3v0'} {unknown corner 'fs_high_m40_3v6'}}

test stack-points-make {make cross BLOCK=stack_clamp_3v3 asks for a result of exactly the runs the judge reads} -body {
    set listed [exec make --no-print-directory -s -C $root -f sim/cross.mk BLOCK=stack_clamp_3v3 \
        {--eval=cross-list: ; @echo $(CROSS_RESULTS)} cross-list]
    set expected [stack {lmap point [cross::points] {
        lassign $point bench corner
        string cat build/cross_stack_clamp_3v3/run/ $bench / $corner /result.tsv
    }}]
    list [llength $listed] [expr {[lsort $listed] eq [lsort $expected]}]
} -result {16 1}

test stack-make-commands {make cross keeps block 1's commands and gives the stack its own} -body {
    set block1 [exec make --no-print-directory -n -C $root cross]
    set stack [exec make --no-print-directory -n -C $root cross BLOCK=stack_clamp_3v3 CROSS_NETLIST=tests/cases/stack/prototype.spice]
    list [lrange [split $block1 \n] 0 1] [lindex [split $block1 \n] end] \
        [lrange [split $stack \n] 0 1] [lindex [split $stack \n] end]
} -result {{{rm -rf build/cross} {tclsh sim/cross.tcl netlist}} {tclsh sim/cross.tcl judge} {{rm -rf build/cross_stack_clamp_3v3} {tclsh sim/cross.tcl -block stack_clamp_3v3 netlist tests/cases/stack/prototype.spice}} {tclsh sim/cross.tcl -block stack_clamp_3v3 judge}}

# Judge, just past and just inside each end
test stack-judge-nbias-low {nbias_ratio just below 0.45 misses and just above passes} -body {
    list [cross::judge [stack_row nbias_ratio] 0.4499] [cross::judge [stack_row nbias_ratio] 0.4501] [cross::judge [stack_row nbias_ratio] 0.45]
} -result {miss pass pass}

test stack-judge-nbias-high {nbias_ratio just above 0.55 misses and just below passes} -body {
    list [cross::judge [stack_row nbias_ratio] 0.5501] [cross::judge [stack_row nbias_ratio] 0.5499] [cross::judge [stack_row nbias_ratio] 0.55]
} -result {miss pass pass}

test stack-judge-oxide {oxide_max_v just above 1.98 V misses and just below passes} -body {
    list [cross::judge [stack_row oxide_stress] 1.9801] [cross::judge [stack_row oxide_stress] 1.9799] [cross::judge [stack_row oxide_stress] 1.98]
} -result {miss pass pass}

test stack-judge-not-number {the judge refuses an Nbias ratio that is not a number} -body {
    failure {cross::judge [stack_row nbias_ratio] inf}
} -result {'inf' is not a number}

# Worst, in both orders
test stack-worst-low-first {the Nbias ratio nearest the lower end is found when it comes first} -body {
    cross::worst [stack_row nbias_ratio] {sf_high_125_3v0 0.46 fs_low_m40_3v6 0.52}
} -result {0.46 sf_high_125_3v0}

test stack-worst-low-last {the Nbias ratio nearest the lower end is found when it comes last} -body {
    cross::worst [stack_row nbias_ratio] {fs_low_m40_3v6 0.52 sf_high_125_3v0 0.46}
} -result {0.46 sf_high_125_3v0}

test stack-worst-high-first {the Nbias ratio nearest the upper end is found when it comes first} -body {
    cross::worst [stack_row nbias_ratio] {fs_high_125_3v6 0.54 sf_low_m40_3v0 0.48}
} -result {0.54 fs_high_125_3v6}

test stack-worst-high-last {the Nbias ratio nearest the upper end is found when it comes last} -body {
    cross::worst [stack_row nbias_ratio] {sf_low_m40_3v0 0.48 fs_high_125_3v6 0.54}
} -result {0.54 fs_high_125_3v6}

test stack-worst-outside {an Nbias ratio outside the range is worse than one inside near the other end} -body {
    list [cross::worst [stack_row nbias_ratio] {a 0.4499 b 0.5499}] [cross::worst [stack_row nbias_ratio] {b 0.5499 a 0.4499}]
} -result {{0.4499 a} {0.4499 a}}

test stack-worst-oxide-first {the largest oxide voltage is found when it comes first} -body {
    cross::worst [stack_row oxide_stress] {sf_high_125_3v6 1.81 fs_low_m40_3v0 1.50}
} -result {1.81 sf_high_125_3v6}

test stack-worst-oxide-last {the largest oxide voltage is found when it comes last} -body {
    cross::worst [stack_row oxide_stress] {fs_low_m40_3v0 1.50 sf_high_125_3v6 1.81}
} -result {1.81 sf_high_125_3v6}

# Judge on folders
test stack-judge-folder-pass {a stack folder of passing figures passes} -body {
    set folder [stack_runs stack_pass {}]
    list {*}[stack_judge $folder] [verdicts $folder]
} -result {0 {} {}}

test stack-judge-folder-misses {a figure just past each end and each row fails the judge and is listed} -body {
    set folder [stack_runs stack_misses {nbias_ratio sf_high_125_3v0 0.4499 nbias_ratio fs_low_m40_3v6 0.5501 oxide_max_v sf_high_125_3v6 1.9801}]
    lassign [stack_judge $folder] status message
    set report [read_file [file join $folder report.md]]
    list $status $message [verdicts $folder] \
        [string match "*- oxide_stress oxide_max_v at sf_high_125_3v6: 1.9801 V, at most 1.98 V*" $report] \
        [string match "*- nbias_ratio nbias_ratio at sf_high_125_3v0: 0.4499, at least 0.45 and at most 0.55*" $report]
} -result {1 {3 of 32 figures missed or failed} {nbias_ratio sf_high_125_3v0 miss nbias_ratio fs_low_m40_3v6 miss oxide_stress sf_high_125_3v6 miss} 1 1}

test stack-judge-folder-inside {figures just inside each end pass the judge} -body {
    set folder [stack_runs stack_inside {nbias_ratio sf_high_125_3v0 0.4501 nbias_ratio fs_low_m40_3v6 0.5499 oxide_max_v sf_high_125_3v6 1.9799}]
    list {*}[stack_judge $folder] [verdicts $folder]
} -result {0 {} {}}

test stack-result-missing {a run without its oxide figure fails that row only} -body {
    set folder [stack_runs stack_no_oxide {oxide_max_v fs_high_m40_3v0 none}]
    list {*}[stack_judge $folder] [verdicts $folder]
} -result {1 {1 of 32 figures missed or failed} {oxide_stress fs_high_m40_3v0 failed}}

test stack-result-garbled {an oxide figure with its unit glued on fails} -body {
    set folder [stack_runs stack_garbled {oxide_max_v fs_high_m40_3v0 1.8V}]
    lassign [stack_judge $folder] status message
    set records [stack {cross::collect [file join $folder run] $::stack_limits}]
    set record [lsearch -inline -index 1 [lsearch -all -inline -index 0 $records oxide_stress] fs_high_m40_3v0]
    list $status $message [lindex $record 5] [string match "*oxide_max_v = '1.8V' is not a number" [lindex $record 6]]
} -result {1 {1 of 32 figures missed or failed} failed 1}

test stack-extra-missing {a run without mid_ratio fails its Nbias row, since the report must show mid} -body {
    set folder [stack_runs stack_no_mid {mid_ratio sf_low_125_3v6 none}]
    list {*}[stack_judge $folder] [verdicts $folder]
} -result {1 {1 of 32 figures missed or failed} {nbias_ratio sf_low_125_3v6 failed}}

test stack-no-results {a folder without any run fails every figure} -body {
    set folder [makeDirectory stack_none]
    set records [stack {cross::collect $folder $::stack_limits}]
    list [lsort -unique [lmap record $records {lindex $record 5}]] [llength $records]
} -result {failed 32}

test stack-no-netlist-record {the judge fails without the record of the schematic} -body {
    set folder [stack_runs stack_no_record {}]
    file delete [file join $folder netlist.tsv]
    stack_judge $folder
} -result [list 1 "[file join [temporaryDirectory] stack_no_record netlist.tsv]: no record of the netlist the runs used"]

test stack-record-no-sha1 {a record of the schematic without its checksum fails} -body {
    set folder [stack_runs stack_no_sha1 {}]
    set path [file join $folder netlist.tsv]
    write_file $path [join [lsearch -all -inline -not [split [read_file $path] \n] sha1*] \n]
    stack_judge $folder
} -result [list 1 "[file join [temporaryDirectory] stack_no_sha1 netlist.tsv]: no sha1"]

# Report
test stack-report-engine {the report names the engine's schematic and its checksum and calls it no stand-in} -body {
    set folder [stack_runs stack_engine {}]
    stack_judge $folder
    set report [read_file [file join $folder report.md]]
    list [string match "Generated by sim/cross.tcl on * UTC from build/stack_clamp_3v3/stack_clamp_3v3.spice, sha1 0123456789abcdef0123456789abcdef01234567, modified 2026-01-01 00:00 UTC." \
        [lindex [split $report \n] 0]] [string match "*stand-in*" $report] \
        [string match "*first line reads \"stack_clamp_3v3 from a test\"*" $report]
} -result {1 0 1}

test stack-report-stand-in {a report on another netlist says it is a stand-in} -body {
    set folder [stack_runs stack_stand_in {} tests/cases/stack/prototype.spice]
    stack_judge $folder
    set report [read_file [file join $folder report.md]]
    list [string match "*from tests/cases/stack/prototype.spice, sha1*" [lindex [split $report \n] 0]] \
        [string match "*It is a stand-in for the engine's netlist (build/stack_clamp_3v3/stack_clamp_3v3.spice)*" $report]
} -result {1 1}

test stack-report-extracted {a report on an extracted netlist calls it the extracted layout and no stand-in} -body {
    set folder [stack_runs stack_extracted {} build/signoff/stack_clamp_3v3/netlists/stack_clamp_3v3.spice "* stack_clamp_3v3, extracted by Magic"]
    stack_judge $folder
    set report [read_file [file join $folder report.md]]
    list [string match "*The runs use the extracted layout, build/signoff/stack_clamp_3v3/netlists/stack_clamp_3v3.spice,*" $report] \
        [string match "*stand-in*" $report]
} -result {1 0}

test stack-report-body {the report gives the greatest body voltage against the oxide row's limit, in both orders} -body {
    set above [stack_runs stack_body_above {body_max_v fs_low_125_3v6 3.6 body_max_v sf_high_m40_3v0 1.2}]
    set within [stack_runs stack_body_within [concat {*}[lmap corner [stack {cross::corners}] {list body_max_v $corner 1.5}] {body_max_v sf_high_m40_3v0 1.9}]]
    stack_judge $above
    stack_judge $within
    list [string match "*The greatest body_max_v is 3.6 V at fs_low_125_3v6, above the 1.98 V*" [read_file [file join $above report.md]]] \
        [string match "*The greatest body_max_v is 1.9 V at sf_high_m40_3v0, within the 1.98 V*" [read_file [file join $within report.md]]]
} -result {1 1}

test stack-report-mid {the report gives mid over VDD at every corner} -body {
    set folder [stack_runs stack_mid {mid_ratio fs_high_125_3v6 0.4987}]
    stack_judge $folder
    set report [read_file [file join $folder report.md]]
    set start [string first "### mid_ratio" $report]
    set table [string range $report $start [string first "### vds_max_v" $report]]
    list [regexp -all {\| 0\.5 } $table] [string match "*| fs, high | 0.5 | 0.5 | 0.5 | 0.4987 |*" $table]
} -result {15 1}

# Schematic netlist
test stack-schematic-record {the schematic is copied with its checksum and first line} -body {
    set folder [makeDirectory stack_take]
    stack {cross::take_schematic [file join $root tests cases stack prototype.spice] $folder}
    set record [stack {cross::netlist_record $folder}]
    list [dict get $record sha1] [dict get $record first_line] \
        [expr {[read_file [file join $folder stack_clamp_3v3.spice]] eq [read_file [file join $root tests cases stack prototype.spice]]}]
} -result [list [exec sha1sum [file join $root tests cases stack prototype.spice] | cut -d " " -f 1] \
    {stack_clamp_3v3 prototype, hand-written: the topology the engine sizes, with sizes chosen over trial runs at tt} 1]

test stack-schematic-missing {a missing schematic fails, naming it} -body {
    failure {stack {cross::take_schematic [file join $cases no_such_schematic.spice] [makeDirectory stack_take_missing]}}
} -result "cannot read the schematic [file join $cases no_such_schematic.spice]"

test stack-schematic-other-cell {a netlist without the stack's subcircuit fails} -body {
    set folder [makeDirectory stack_take_other]
    list [failure {stack {cross::take_schematic [file join $cases stack_no_subcircuit.spice] $folder}}] \
        [file exists [file join $folder netlist.tsv]]
} -result [list "[file join $cases stack_no_subcircuit.spice]: no subcircuit stack_clamp_3v3" 0]

test stack-netlist-argument {block 1 refuses a schematic in place of its extracted layout} -body {
    failure {cross::command_netlist tests/cases/stack/prototype.spice}
} -result {clamp_1v2 runs on its extracted layout, not on tests/cases/stack/prototype.spice}

# ngspice on a divider at half the rail: every figure is half the corner's supply
test stack-run-supply {a run takes its supply from the corner and keeps every figure} -body {
    set folder [file join [makeDirectory runs] stack_supply]
    set deck [file join $root benches stack_clamp_3v3 bias.spice]
    set figures [stack {cross::bench_figures $::stack_limits bias}]
    set high [stack {cross::run_point $deck $figures fs_high_m40_3v6 [file join $cases stack_divider.spice] $folder}]
    set kept [lmap figure [lrange $figures 1 end] {
        format %.4f [cross::read_result [file join $folder $figure.tsv] $figure]
    }]
    set low [stack {cross::run_point $deck $figures sf_low_125_3v0 [file join $cases stack_divider.spice] [file join [makeDirectory runs] stack_supply_low]}]
    list $figures [format %.4f $high] $kept [format %.4f $low] \
        [format %.4f [cross::read_result [file join [temporaryDirectory] runs stack_supply_low oxide_max_v.tsv] oxide_max_v]]
} -result {{nbias_ratio oxide_max_v mid_ratio vds_max_v body_max_v} 0.5000 {1.8000 0.5000 1.8000 1.8000} 0.5000 1.5000}

test stack-run-no-netlist {a stack run on a missing netlist fails and leaves no result} -body {
    set folder [file join [makeDirectory runs] stack_no_netlist]
    set deck [file join $root benches stack_clamp_3v3 bias.spice]
    list [failure {stack {cross::run_point $deck {nbias_ratio} fs_high_m40_3v6 [file join $cases no_such_netlist.spice] $folder}}] \
        [file exists [file join $folder result.tsv]]
} -result [list "cannot read [file join $cases no_such_netlist.spice]" 0]

cleanupTests
