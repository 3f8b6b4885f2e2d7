# clamp_1v2's Verilog-A view against its schematic at tt: tclsh sim/compare_va.tcl check|run|judge

set compare_va_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $compare_va_root lib]
package require clampsize

namespace eval compare_va {
    variable root $::compare_va_root
    variable views {
        schematic build/clamp_1v2/clamp_1v2.spice
        model build/clamp_1v2/clamp_1v2_va.spice
    }
    variable source models/rc_clamp.va
    variable fits build/clamp_1v2/model_fits.tcl
    variable spec spec/clamp_1v2.tcl
    variable limits signoff/clamp_1v2.limits.toml
    variable folder build/compare_va
    variable corner {process tt res nom cap nom temp 27}

    # Run folders, each a bench and its parameters besides vdd
    variable runs {
        step {bench step}
        ramp {bench ramp}
        leak {bench leak}
        hbm_2kv {bench hbm hbm_kv 2}
        hbm_4kv {bench hbm hbm_kv 4}
    }
    variable timed hbm_4kv

    # The hbm bench prints its figures once an edge, the slow edge first
    variable edges {7.5 1.5}
    variable hbm_series {edge_uh vdd_peak_v timer_peak_v}
    variable printed {step on_time_us ramp clamp_peak_ma leak timer_v}

    # Tolerances of the model against the schematic
    variable on_time_share 0.10
    variable peak_volts 0.15
    variable timer_volts 0.020
    variable ramp_figure ramp.clamp_peak_ma

    proc read_text {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {path text} {
        file mkdir [file dirname $path]
        set channel [open $path.partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.partial $path
    }

    # A number ngspice printed: no nan, inf or overflow
    proc finite {value} {
        return [expr {[clampsize::plain_number $value] && abs(double($value)) <= 1.7976931348623157e308}]
    }

    # Inputs

    proc newer {path reference} {
        return [expr {[exec find $path -prune -newer $reference] ne ""}]
    }

    proc osdi_path {wrapper} {
        set found {}
        foreach line [split [read_text $wrapper] \n] {
            if {[regexp {^\s*pre_osdi\s+(\S+)\s*$} $line -> path]} {
                lappend found $path
            }
        }
        if {![llength $found]} {
            error "$wrapper: no pre_osdi line, so ngspice would not load the model"
        }
        if {[llength $found] > 1} {
            error "$wrapper: [llength $found] pre_osdi lines, expected one"
        }
        set path [lindex $found 0]
        # Every run starts in a folder of its own
        if {[file pathtype $path] ne "absolute"} {
            error "$wrapper: pre_osdi names $path, which is not an absolute path"
        }
        return $path
    }

    # Refuses to run on a missing netlist or model source, or on an .osdi
    # that is missing or older than its source. Returns the .osdi.
    proc check_inputs {schematic wrapper source} {
        foreach {view netlist} [list schematic $schematic model $wrapper] {
            if {![file isfile $netlist]} {
                error "no $view netlist $netlist; run make build first"
            }
        }
        if {![file isfile $source]} {
            error "no $source, the Verilog-A source of the model"
        }
        set osdi [osdi_path $wrapper]
        if {![file isfile $osdi]} {
            error "$wrapper: pre_osdi names $osdi, which does not exist; run make build first"
        }
        if {[newer $source $osdi]} {
            error "$osdi is older than $source; run make build first"
        }
        return $osdi
    }

    # The engine writes the view even when a fit misses its bound, so that
    # a build of a broken sizing still goes on to the sign-off; the
    # comparison refuses such a view here.
    proc check_fits {path} {
        if {![file isfile $path]} {
            error "no $path, the fits of the model's parameters; run make build first"
        }
        if {[catch {clampsize::read_dict_file $path} fits] || ![dict exists $fits misses]} {
            error "$path: no list of the fits that miss their bounds"
        }
        if {[llength [dict get $fits misses]]} {
            error "$path: the fits miss their bounds: [join [dict get $fits misses] {; }]"
        }
    }

    # The ramp row of the limits, found by its figure
    proc ramp_limit {path} {
        variable ramp_figure
        set found {}
        foreach row [clampsize::spec_rows $path] {
            if {[dict exists $row figure] && [dict get $row figure] eq $ramp_figure} {
                lappend found $row
            }
        }
        if {[llength $found] != 1} {
            error "$path: expected one \[\[spec\]\] row of $ramp_figure, found [llength $found]"
        }
        set row [lindex $found 0]
        set where "$path line [dict get $row line]"
        if {![dict exists $row max] || ![finite [dict get $row max]]} {
            error "$where: the row of $ramp_figure has no number under max"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set name [expr {[dict exists $row name] ? [dict get $row name] : ""}]
        return [dict create name $name limit [dict get $row max] unit $unit]
    }

    # Runs

    proc figure_name {run figure {edge ""}} {
        if {$edge eq ""} {
            return $run.$figure
        }
        return $run.$figure@${edge}uH
    }

    # The engine's own reading of the specification, as it sized the block
    proc vdd {path} {
        return [dict get [clampsize::read_spec $path] vdd]
    }

    proc jobs {vdd} {
        variable root
        variable views
        variable runs
        variable timed
        variable corner
        variable folder
        set jobs {}
        foreach {view netlist} $views {
            foreach {run setup} $runs {
                set parameters [dict merge [dict create vdd $vdd] [dict remove $setup bench]]
                set job [dict create bench [file join $root benches clamp_1v2 [dict get $setup bench].spice] \
                    corner $corner parameters $parameters netlist $netlist folder [file join $folder $view $run]]
                if {$run eq $timed} {
                    dict set job seconds [file join $folder $view $run seconds.txt]
                }
                lappend jobs $job
            }
        }
        return $jobs
    }

    # The figures of one run folder, by figure name. A run that failed,
    # printed a figure other than once (once an edge for hbm), printed no
    # number, ran other edges or ignored a model parameter is refused.
    proc read_run {path run} {
        variable runs
        variable edges
        variable hbm_series
        variable printed
        if {![file isdirectory $path]} {
            error "no run folder $path"
        }
        set reason [file join $path error.txt]
        if {[file exists $reason]} {
            error "$path: the run failed: [string trim [read_text $reason]]"
        }
        set bench [dict get $runs $run bench]
        set names [expr {$bench eq "hbm" ? $hbm_series : [list [dict get $printed $bench]]}]
        set series [clampsize::bench_series $path $names]

        # ngspice warns of a model parameter it does not know and runs the
        # model on that parameter's default
        foreach line [split [read_text [file join $path run.log]] \n] {
            if {[string match -nocase "*unrecognized parameter*" $line]} {
                error "$path: ngspice ignored a model parameter: [string trim $line]"
            }
        }
        dict for {name values} $series {
            foreach value $values {
                if {![finite $value]} {
                    error "ngspice printed $name = $value in $path"
                }
            }
        }

        set figures {}
        if {$bench ne "hbm"} {
            set name [lindex $names 0]
            set values [dict get $series $name]
            if {[llength $values] != 1} {
                error "ngspice printed $name [llength $values] times in $path, expected once"
            }
            dict set figures [figure_name $run $name] [lindex $values 0]
            return $figures
        }

        set ran [dict get $series edge_uh]
        set same [expr {[llength $ran] == [llength $edges]}]
        foreach value $ran edge $edges {
            if {$same && abs($value - $edge) > 1e-6 * $edge} {
                set same 0
            }
        }
        if {!$same} {
            error "$path: the hbm bench ran edges of [join $ran {, }] uH, expected [join $edges { and }] uH in that order"
        }
        foreach name [lrange $names 1 end] {
            foreach edge $edges value [dict get $series $name] {
                dict set figures [figure_name $run $name $edge] $value
            }
        }
        return $figures
    }

    # Figures of every run of a view, and the reason of each run that gave none
    proc read_view {base view} {
        variable runs
        set values {}
        set errors {}
        foreach run [dict keys $runs] {
            if {[catch {read_run [file join $base $view $run] $run} figures]} {
                regsub -all {\s+} [string trim $figures] " " figures
                dict set errors $run $figures
                continue
            }
            set values [dict merge $values $figures]
        }
        return [dict create values $values errors $errors]
    }

    # Wall time of a run, information only
    proc read_seconds {path} {
        if {![file readable $path]} {
            return ""
        }
        set text [string trim [read_text $path]]
        return [expr {[finite $text] ? $text : ""}]
    }

    # Judge

    # Every figure of the table in order, each a dict of name run unit
    # kind bound. Kinds: share (of the schematic's value), volts (apart),
    # limit (both at most) and info (not judged).
    proc figures {ramp} {
        variable on_time_share
        variable peak_volts
        variable timer_volts
        variable edges
        set rows [list \
            [dict create name step.on_time_us run step unit us kind share bound $on_time_share] \
            [dict create name ramp.clamp_peak_ma run ramp unit [dict get $ramp unit] kind limit bound [dict get $ramp limit]] \
            [dict create name leak.timer_v run leak unit V kind volts bound $timer_volts]]
        foreach figure {vdd_peak_v timer_peak_v} {
            foreach run {hbm_2kv hbm_4kv} {
                foreach edge $edges {
                    set judged [expr {$figure eq "vdd_peak_v"}]
                    lappend rows [dict create name [figure_name $run $figure $edge] run $run unit V \
                        kind [expr {$judged ? "volts" : "info"}] bound [expr {$judged ? $peak_volts : ""}]]
                }
            }
        }
        return $rows
    }

    proc tolerance_text {row schematic} {
        set bound [dict get $row bound]
        set unit [dict get $row unit]
        switch -- [dict get $row kind] {
            share {
                set allowed [format %.3g [expr {$bound * abs($schematic)}]]
                return "within [format %g [expr {$bound * 100}]]% ($allowed $unit)"
            }
            volts {
                if {$bound < 0.1} {
                    return "within [format %g [expr {$bound * 1000}]] mV"
                }
                return "within [format %g $bound] V"
            }
            limit {
                return "each at most [format %g $bound] $unit"
            }
        }
        return "-"
    }

    # A difference on the tolerance or a value on the limit passes
    proc verdict {row schematic model} {
        foreach value [list $schematic $model] {
            if {![finite $value]} {
                error "'$value' is not a number"
            }
        }
        set bound [dict get $row bound]
        set difference [expr {abs($model - $schematic)}]
        switch -- [dict get $row kind] {
            share {
                # A schematic that gives no figure leaves no share to judge by
                if {$schematic <= 0} {
                    error "the schematic's figure $schematic leaves no share to compare with"
                }
                set pass [expr {$difference <= $bound * $schematic}]
            }
            volts {
                set pass [expr {$difference <= $bound}]
            }
            limit {
                set pass [expr {$schematic <= $bound && $model <= $bound}]
            }
            info {
                return info
            }
            default {
                error "unknown kind '[dict get $row kind]'"
            }
        }
        return [expr {$pass ? "pass" : "miss"}]
    }

    # One record a figure: name unit schematic model difference tolerance
    # verdict message, from the read views. A judged figure that a view
    # did not give is an error; an informative one is shown as a dash.
    proc compare {schematic model ramp} {
        set records {}
        foreach row [figures $ramp] {
            set name [dict get $row name]
            set values {}
            set reasons {}
            foreach {view read} [list schematic $schematic model $model] {
                if {[dict exists $read values $name]} {
                    dict set values $view [dict get $read values $name]
                } elseif {[dict exists $read errors [dict get $row run]]} {
                    lappend reasons "$view: [dict get $read errors [dict get $row run]]"
                } else {
                    lappend reasons "$view: no $name"
                }
            }
            set record [dict create name $name unit [dict get $row unit] schematic - model - difference - \
                tolerance - verdict error message ""]
            foreach view [dict keys $values] {
                dict set record $view [dict get $values $view]
            }
            if {[llength $reasons]} {
                if {[dict get $row kind] eq "info"} {
                    dict set record verdict info
                } else {
                    dict set record message [join $reasons "; "]
                }
                lappend records $record
                continue
            }
            set low [dict get $values schematic]
            set high [dict get $values model]
            if {[catch {verdict $row $low $high} verdict]} {
                dict set record message "$name: $verdict"
                lappend records $record
                continue
            }
            dict set record verdict $verdict
            dict set record tolerance [tolerance_text $row $low]
            dict set record difference [format %+.3g [expr {$high - $low}]]
            lappend records $record
        }
        return $records
    }

    proc seconds_record {base} {
        variable timed
        set record [dict create name $timed.wall_s unit s schematic - model - difference - tolerance - \
            verdict info message ""]
        foreach view {schematic model} {
            set seconds [read_seconds [file join $base $view $timed seconds.txt]]
            if {$seconds ne ""} {
                dict set record $view $seconds
            }
        }
        if {[finite [dict get $record schematic]] && [finite [dict get $record model]]} {
            dict set record difference [format %+.3g [expr {[dict get $record model] - [dict get $record schematic]}]]
        }
        return $record
    }

    proc shown {value} {
        if {[finite $value]} {
            return [format %.5g $value]
        }
        return $value
    }

    proc names_with {records verdict} {
        set names {}
        foreach record $records {
            if {[dict get $record verdict] eq $verdict} {
                lappend names [dict get $record name]
            }
        }
        return $names
    }

    proc last_line {records} {
        set misses [names_with $records miss]
        set errors [names_with $records error]
        if {![llength $misses] && ![llength $errors]} {
            return "compare-va: PASS"
        }
        set parts {}
        if {[llength $misses]} {
            lappend parts "[llength $misses] misses: [join $misses {, }]"
        }
        if {[llength $errors]} {
            lappend parts "[llength $errors] errors: [join $errors {, }]"
        }
        return "compare-va: FAIL ([join $parts {; }])"
    }

    proc table_rows {records} {
        set rows {}
        foreach record $records {
            dict with record {
                lappend rows [list $name [shown $schematic] [shown $model] $difference $tolerance $verdict]
            }
        }
        return $rows
    }

    proc text_table {records} {
        set header {figure schematic model difference tolerance verdict}
        set rows [linsert [table_rows $records] 0 $header]
        set widths [lmap column $header {string length $column}]
        foreach row $rows {
            set index 0
            foreach cell $row {
                lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
                incr index
            }
        }
        set lines {}
        foreach row $rows {
            set cells {}
            foreach cell $row width $widths {
                lappend cells [format %-${width}s $cell]
            }
            lappend lines [string trimright [join $cells "  "]]
        }
        return $lines
    }

    proc conditions_text {conditions} {
        dict with conditions {
            return "$process with res $res and cap $cap, $temp C and a VDD of $vdd V (from $vdd_source)"
        }
    }

    proc markdown {records conditions ramp date commit} {
        variable views
        set lines [list "Generated by sim/compare_va.tcl (`make compare-va`) on $date from commit $commit." ""]
        lappend lines "# clamp_1v2: Verilog-A view against the schematic" ""
        lappend lines "The step, ramp, leak and hbm benches of benches/clamp_1v2 ran at [conditions_text $conditions] on the schematic ([dict get $views schematic]) and on the Verilog-A view ([dict get $views model]), the hbm bench at 2 and 4 kV with both edges (7.5 and 1.5 uH). A figure is named run.figure, with the edge after an @. The difference is the model's value less the schematic's. The ramp current of both views is held under the [dict get $ramp name] row of signoff/clamp_1v2.limits.toml. The timer peaks and the wall time of the 4 kV runs are shown for information and are not judged." ""
        lappend lines "| figure | unit | schematic | model | difference | tolerance | verdict |" "|---|---|---|---|---|---|---|"
        foreach record $records row [table_rows $records] {
            lassign $row name schematic model difference tolerance verdict
            lappend lines "| $name | [dict get $record unit] | $schematic | $model | $difference | $tolerance | $verdict |"
        }
        set failed [lmap record $records {
            if {[dict get $record message] eq ""} continue
            string cat "- " [dict get $record name] ": " [dict get $record message]
        }]
        if {[llength $failed]} {
            lappend lines "" "Figures that could not be judged:" "" {*}$failed
        }
        lappend lines "" "Result: `[last_line $records]`"
        return [join $lines \n]\n
    }

    proc read_conditions {path} {
        if {![file readable $path]} {
            error "$path: no record of the runs' conditions; make compare-va writes it"
        }
        set conditions {}
        foreach line [split [string trim [read_text $path]] \n] {
            set fields [split $line \t]
            if {[llength $fields] != 2} {
                error "$path: garbled line '$line'"
            }
            dict set conditions {*}$fields
        }
        foreach key {process res cap temp vdd vdd_source} {
            if {![dict exists $conditions $key]} {
                error "$path: no $key"
            }
        }
        return $conditions
    }

    # Commit of the tree, with +changes when a tracked file differs from it
    proc source_state {} {
        variable root
        if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
            error "git rev-parse failed: $commit"
        }
        if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
            error "git status failed: $changes"
        }
        return [expr {$changes eq "" ? $commit : "$commit+changes"}]
    }

    # Judges the runs under BASE and writes compare.md there. Returns the
    # lines to print and whether every judged figure passed.
    proc judge_runs {base limits date commit} {
        set ramp [ramp_limit $limits]
        set conditions [read_conditions [file join $base conditions.tsv]]
        set records [compare [read_view $base schematic] [read_view $base model] $ramp]
        lappend records [seconds_record $base]

        set lines [list "compare-va: [conditions_text $conditions]"]
        lappend lines {*}[text_table $records]
        foreach record $records {
            if {[dict get $record message] ne ""} {
                lappend lines "compare-va: [dict get $record name]: [dict get $record message]"
            }
        }
        write_text [file join $base compare.md] [markdown $records $conditions $ramp $date $commit]
        lappend lines "compare-va: wrote [file join $base compare.md]"
        set last [last_line $records]
        lappend lines $last
        return [list $lines [expr {$last eq "compare-va: PASS"}]]
    }

    # Commands

    proc command_check {} {
        variable views
        variable source
        variable fits
        set osdi [check_inputs [dict get $views schematic] [dict get $views model] $source]
        check_fits $fits
        puts "compare-va: both netlists found, [file tail $osdi] is not older than $source"
    }

    proc command_run {} {
        variable views
        variable source
        variable spec
        variable corner
        variable folder
        variable fits
        check_inputs [dict get $views schematic] [dict get $views model] $source
        check_fits $fits
        set vdd [vdd $spec]
        file delete -force $folder
        set lines [lmap {key value} $corner {string cat $key \t $value}]
        lappend lines "vdd\t$vdd" "vdd_source\t$spec"
        write_text [file join $folder conditions.tsv] [join $lines \n]\n
        set jobs [jobs $vdd]
        set ::env(OMP_NUM_THREADS) 1
        puts "compare-va: [llength $jobs] runs, [clampsize::parallel_width] at a time"
        clampsize::run_benches $jobs
        puts "compare-va: every run finished"
    }

    proc command_judge {} {
        variable folder
        variable limits
        set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
        lassign [judge_runs $folder $limits $date [source_state]] lines passed
        puts [join $lines \n]
        if {!$passed} {
            exit 1
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[llength $argv] != 1 || $command ni {check run judge}} {
        puts stderr "usage: tclsh sim/compare_va.tcl check | run | judge"
        exit 2
    }
    cd $compare_va::root
    if {[catch {compare_va::command_$command} message]} {
        puts stderr "compare-va: $message"
        exit 1
    }
}
