# A block beyond its sign-off corners, clamp_1v2 on the extracted layout by default:
# tclsh sim/cross.tcl ?-block NAME? netlist ?SCHEMATIC?|run BENCH CORNER|judge

set cross_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $cross_root lib]
package require clampsize
package require sha1

namespace eval cross {
    variable root $::cross_root

    # Settings of each block; use_block sets the variables of the same names.
    # A check is judged against one row on the runs of its bench. Where a
    # bench prints several figures, the first check's goes in result.tsv
    # and every other in FIGURE.tsv next to it. The extra idd_ma of
    # clamp_1v2 is the supply_figure that its twice-leak deck prints.
    variable blocks {
        clamp_1v2 {
            top clamp_1v2
            benches {standby leak leak_twice step}
            checks {standby leak leak_twice step}
            rows {standby standby_current leak timer_with_leak step on_time}
            check_benches {}
            extras {leak_twice idd_ma}
            processes {sf fs}
            resistances {high low}
            temperatures {m40 -40 27 27 125 125}
            supplies {}
            vdd 1.2
            netlist_kind extracted
            netlist_keys {source extracted}
            layout build/layout/clamp_1v2.mag
            extracted build/extracted/clamp_1v2.spice
            schematic ""
            config signoff/clamp_1v2.toml
            limits signoff/clamp_1v2.limits.toml
            folder build/cross
            report doc/cross_clamp_1v2.md
            report_command report
            twice_bench leak_twice
        }
        clamp_3v3 {
            top clamp_3v3
            benches {standby leak leak_twice step}
            checks {standby leak leak_twice step}
            rows {standby standby_current leak timer_with_leak step on_time}
            check_benches {}
            extras {leak_twice idd_ma}
            processes {sf fs}
            resistances {high low}
            temperatures {m40 -40 27 27 125 125}
            supplies {}
            vdd 3.3
            netlist_kind extracted
            netlist_keys {source extracted}
            layout build/layout/clamp_3v3.mag
            extracted build/extracted/clamp_3v3.spice
            schematic ""
            config signoff/clamp_3v3.toml
            limits signoff/clamp_3v3.limits.toml
            folder build/cross_clamp_3v3
            report doc/cross_clamp_3v3.md
            report_command report
            twice_bench leak_twice
        }
        stack_clamp_3v3 {
            top stack_clamp_3v3
            benches {bias}
            checks {nbias_ratio oxide_stress}
            rows {nbias_ratio nbias_ratio oxide_stress oxide_stress}
            check_benches {nbias_ratio bias oxide_stress bias}
            extras {nbias_ratio {mid_ratio vds_max_v body_max_v}}
            processes {sf fs}
            resistances {high low}
            temperatures {m40 -40 125 125}
            supplies {3v0 3.0 3v6 3.6}
            vdd 3.3
            netlist_kind schematic
            netlist_keys {source written sha1 first_line}
            layout ""
            extracted ""
            schematic build/stack_clamp_3v3/stack_clamp_3v3.spice
            config signoff/stack_clamp_3v3.toml
            limits signoff/stack_clamp_3v3.limits.toml
            folder build/cross_stack_clamp_3v3
            report doc/cross_stack_clamp_3v3.md
            report_command stack_report
            twice_bench ""
        }
    }
    variable block ""

    proc use_block {name} {
        variable blocks
        clampsize::use_block [namespace current] $blocks $name
    }

    # The leak bench again at twice the specification's leak, for DR13 of
    # the design review. Its deck is made in the run folder from the signed-off
    # one, which must keep the 1 uA of the timer_with_leak row.
    variable twice_source leak
    variable twice_corners {sf_high_m40 fs_high_m40}
    variable leak_line {Ileak xdut.timer 0 1u}
    variable twice_line {Ileak xdut.timer 0 2u}

    # The supply current is the mean of the last 10 us, because at a single
    # time point the trapezoidal rule's ringing adds several uA of either sign.
    # Each line is replaced by its list of lines.
    variable supply_figure idd_ma
    variable supply_edits {
        {save v(xdut.timer)} {
            {save v(xdut.timer) i(vdd)}
        }
        .endc {
            {let supply_end = time[length(time) - 1]}
            {let supply_start = supply_end - 10u}
            {meas tran supply_mean avg i(vdd) from=$&supply_start to=$&supply_end}
            {let idd_ma = -supply_mean * 1e3}
            {echo "idd_ma = $&idd_ma"}
            .endc
        }
    }

    proc read_text {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {path text} {
        file mkdir [file dirname $path]
        set partial $path.partial
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $path
    }

    # Corners

    # A supply label follows the temperature where the block runs at more than one VDD
    proc corners {} {
        variable processes
        variable resistances
        variable temperatures
        variable supplies
        set names {}
        foreach process $processes {
            foreach res $resistances {
                foreach {label temp} $temperatures {
                    if {![llength $supplies]} {
                        lappend names ${process}_${res}_$label
                        continue
                    }
                    foreach {supply volts} $supplies {
                        lappend names ${process}_${res}_${label}_$supply
                    }
                }
            }
        }
        return $names
    }

    proc bench_corners {bench} {
        variable twice_bench
        variable twice_corners
        if {$bench eq $twice_bench} {
            return $twice_corners
        }
        return [corners]
    }

    # Every run as {bench corner}
    proc points {} {
        variable benches
        set points {}
        foreach bench $benches {
            foreach corner [bench_corners $bench] {
                lappend points [list $bench $corner]
            }
        }
        return $points
    }

    # Cap follows res, as in the sign-off's corners
    proc corner {name} {
        variable processes
        variable resistances
        variable temperatures
        if {[lindex [corner_parts $name] 0] ne $name} {
            error "unknown corner '$name'"
        }
        lassign [lrange [corner_parts $name] 1 3] process res label
        return [dict create process $process res $res cap $res temp [dict get $temperatures $label]]
    }

    proc corner_vdd {name} {
        variable supplies
        variable vdd
        corner $name
        if {![llength $supplies]} {
            return $vdd
        }
        return [dict get $supplies [lindex [corner_parts $name] 4]]
    }

    # {name process res temperature supply}, or {} for a name of no corner
    proc corner_parts {name} {
        variable processes
        variable resistances
        variable temperatures
        variable supplies
        set pattern {^([a-z]+)_([a-z]+)_([a-z0-9]+)$}
        if {[llength $supplies]} {
            set pattern {^([a-z]+)_([a-z]+)_([a-z0-9]+)_([a-z0-9]+)$}
        }
        if {![regexp $pattern $name -> process res label supply]
                || $process ni $processes || $res ni $resistances || ![dict exists $temperatures $label]
                || ([llength $supplies] && ![dict exists $supplies $supply])} {
            return {}
        }
        return [list $name $process $res $label $supply]
    }

    # Checks and the benches they read
    proc check_bench {check} {
        variable check_benches
        if {[dict exists $check_benches $check]} {
            return [dict get $check_benches $check]
        }
        return $check
    }

    proc bench_checks {bench} {
        variable checks
        return [lmap check $checks {expr {[check_bench $check] eq $bench ? $check : [continue]}}]
    }

    # Every figure a run of BENCH must print: each check's, then the others
    proc bench_figures {limits bench} {
        set figures {}
        foreach check [bench_checks $bench] {
            lappend figures [dict get [bench_row $limits $check] figure]
        }
        foreach check [bench_checks $bench] {
            lappend figures {*}[extra_figures $check]
        }
        return $figures
    }

    # The file of one figure in a run folder
    proc figure_file {limits bench folder figure} {
        if {$figure eq [lindex [bench_figures $limits $bench] 0]} {
            return [file join $folder result.tsv]
        }
        return [file join $folder $figure.tsv]
    }

    # Specification rows

    # Only the keys of [[spec]] tables that the judge needs are read.
    # Inline tables and arrays are skipped. A row with both max and min has
    # the sense range and the limit {min max}.
    proc read_limits {path} {
        variable rows
        set limits {}
        foreach {check name} $rows {
            set bench [check_bench $check]
            set spec [clampsize::spec_row $path $name]
            set where "$path line [dict get $spec line], row $name"
            if {![dict exists $spec figure] || ![regexp {^([a-z_]+)\.([A-Za-z0-9_]+)$} [dict get $spec figure] -> row_bench figure]} {
                error "$where: no figure of the form bench.name"
            }
            if {$row_bench ne $bench} {
                error "$where: figure [dict get $spec figure] is not of the $bench bench"
            }
            set senses {}
            set garbled {}
            foreach sense {max min} {
                if {![dict exists $spec $sense]} continue
                if {[clampsize::plain_number [dict get $spec $sense]]} {
                    lappend senses $sense
                } else {
                    lappend garbled $sense
                }
            }
            if {![llength $senses]} {
                error "$where: expected a number in one of max and min"
            }
            if {[llength $garbled]} {
                error "$where: $garbled is not a number"
            }
            set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
            if {[llength $senses] == 2} {
                set sense range
                set limit [list [dict get $spec min] [dict get $spec max]]
                if {[lindex $limit 0] > [lindex $limit 1]} {
                    error "$where: min [lindex $limit 0] is above max [lindex $limit 1]"
                }
            } else {
                set sense [lindex $senses 0]
                set limit [dict get $spec $sense]
            }
            dict set limits $check [dict create row $name figure $figure sense $sense \
                limit $limit unit $unit]
        }
        return $limits
    }

    # The twice-leak runs are judged against the leak bench's row
    proc bench_row {limits bench} {
        variable twice_bench
        variable twice_source
        if {$bench eq $twice_bench} {
            return [dict get $limits $twice_source]
        }
        return [dict get $limits $bench]
    }

    # Figures printed besides the judged one, read with the check's records
    proc extra_figures {check} {
        variable extras
        if {[dict exists $extras $check]} {
            return [dict get $extras $check]
        }
        return {}
    }

    # A value on the limit passes
    proc judge {row value} {
        if {![clampsize::plain_number $value]} {
            error "'$value' is not a number"
        }
        set limit [dict get $row limit]
        switch [dict get $row sense] {
            max {
                return [expr {$value <= $limit ? "pass" : "miss"}]
            }
            min {
                return [expr {$value >= $limit ? "pass" : "miss"}]
            }
            range {
                lassign $limit low high
                return [expr {$value >= $low && $value <= $high ? "pass" : "miss"}]
            }
        }
        error "unknown sense '[dict get $row sense]'"
    }

    # The corner furthest toward the limit, as {value corner}. Within a
    # range that is the corner nearest either end.
    proc worst {row values} {
        if {[dict get $row sense] ne "range"} {
            return [clampsize::worst_of [dict get $row sense] $values]
        }
        lassign [dict get $row limit] low high
        set margins [dict map {corner value} $values {
            expr {min($value - $low, $high - $value)}
        }]
        set corner [lindex [clampsize::worst_of min $margins] 1]
        return [list [dict get $values $corner] $corner]
    }

    proc limit_text {row} {
        set limit [dict get $row limit]
        if {[dict get $row sense] eq "range"} {
            return [string trim "at least [lindex $limit 0] and at most [lindex $limit 1] [dict get $row unit]"]
        }
        set words [dict get {max "at most" min "at least"} [dict get $row sense]]
        return [string trim "$words $limit [dict get $row unit]"]
    }

    # Extracted netlist

    proc newer {path reference} {
        return [expr {[exec find $path -prune -newer $reference] ne ""}]
    }

    # Extracts again when the netlist is missing or not newer than the layout.
    proc check_netlist {netlist layout command} {
        if {![file exists $layout]} {
            error "no layout $layout; run make build first"
        }
        if {[file exists $netlist] && [newer $netlist $layout]} {
            return fresh
        }
        puts "cross: $netlist is missing or older than $layout, running $command"
        if {[catch {exec {*}$command >@stdout 2>@stderr} message]} {
            error "$command failed: $message"
        }
        if {![file exists $netlist]} {
            error "$command wrote no $netlist"
        }
        if {![newer $netlist $layout]} {
            error "$netlist is still not newer than $layout after $command"
        }
        return extracted
    }

    # The runs read a copy, so that an extraction during the runs cannot mix two layouts.
    proc take_netlist {netlist layout command folder} {
        variable top
        set state [check_netlist $netlist $layout $command]
        file mkdir $folder
        file copy -force $netlist [file join $folder $top.spice]
        set extracted [clock format [file mtime $netlist] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
        write_text [file join $folder netlist.tsv] "source\t$netlist\nextracted\t$extracted\n"
        return $state
    }

    # Schematic

    # A block without a layout runs on a schematic netlist, the engine's or a
    # stand-in. The record keeps its checksum and first line, so the report
    # says which netlist it was.
    proc take_schematic {source folder} {
        variable top
        if {![file readable $source]} {
            error "cannot read the schematic $source"
        }
        set text [read_text $source]
        if {![regexp -nocase -line "^\\.subckt\\s+$top\\s" $text]} {
            error "$source: no subcircuit $top"
        }
        file mkdir $folder
        file copy -force $source [file join $folder $top.spice]
        set written [clock format [file mtime $source] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
        set first [string trim [string trimleft [lindex [split $text \n] 0] "* \t"]]
        set first [string map {\t " "} $first]
        write_text [file join $folder netlist.tsv] [join [list "source\t$source" "written\t$written" \
            "sha1\t[sha1::sha1 -hex -file $source]" "first_line\t$first"] \n]\n
    }

    proc netlist_record {folder} {
        variable netlist_keys
        set path [file join $folder netlist.tsv]
        if {![file readable $path]} {
            error "$path: no record of the netlist the runs used"
        }
        set record {}
        foreach line [split [string trim [read_text $path]] \n] {
            set fields [split $line \t]
            if {[llength $fields] != 2} {
                error "$path: garbled line '$line'"
            }
            dict set record {*}$fields
        }
        foreach key $netlist_keys {
            if {![dict exists $record $key]} {
                error "$path: no $key"
            }
        }
        return $record
    }

    # Twice-leak deck

    # Writes the leak deck with twice its leak and the supply current printed.
    # Every edited line must be found exactly once, so that a changed deck
    # stops the run instead of doubling the wrong source.
    proc twice_deck {source target} {
        variable leak_line
        variable twice_line
        variable supply_edits
        if {![file readable $source]} {
            error "cannot read $source"
        }
        set lines [split [read_text $source] \n]
        set edits [list $leak_line [list $twice_line] {*}$supply_edits]
        dict for {line replacement} $edits {
            set found [llength [lsearch -all -exact $lines $line]]
            if {$found != 1} {
                error "$source: expected the line '$line' once, found it $found times"
            }
        }
        set edited {}
        foreach line $lines {
            if {[dict exists $edits $line]} {
                lappend edited {*}[dict get $edits $line]
            } else {
                lappend edited $line
            }
        }
        write_text $target [join $edited \n]
        return $target
    }

    # One run

    # FIGURES is the judged figure and any printed besides it, each kept in
    # FIGURE.tsv. DERIVE, when given, is called with the deck and a path in
    # the run folder and makes the deck that is run. Leaves result.tsv only
    # when ngspice printed every figure as a finite number; otherwise
    # error.txt holds the reason.
    proc run_point {deck figures corner netlist folder {derive {}}} {
        file delete -force $folder
        file mkdir $folder
        set result [file join $folder result.tsv]
        set status [catch {
            foreach needed [list $deck $netlist] {
                if {![file readable $needed]} {
                    error "cannot read $needed"
                }
            }
            if {[llength $derive]} {
                set deck [{*}$derive $deck [file join $folder deck.spice]]
            }
            set ::env(OMP_NUM_THREADS) 1
            set printed [clampsize::run_bench $deck [corner $corner] [dict create vdd [corner_vdd $corner]] \
                $netlist $folder $figures]
            foreach figure $figures {
                set value [dict get $printed $figure]
                if {![clampsize::plain_number $value]} {
                    error "[file join $folder run.log]: $figure = $value is not a finite number"
                }
            }
            foreach figure [lrange $figures 1 end] {
                write_text [file join $folder $figure.tsv] "$figure\t[dict get $printed $figure]\n"
            }
            dict get $printed [lindex $figures 0]
        } message]
        if {$status} {
            set log [file join $folder run.log]
            if {[file readable $log] && [regexp -nocase -line {^.*error.*$} [read_text $log] first]} {
                append message " ($log: [string trim $first])"
            }
            write_text [file join $folder error.txt] $message\n
            error $message
        }
        write_text $result "[lindex $figures 0]\t$message\n"
        return $message
    }

    # Results

    proc read_result {path figure} {
        if {![file exists $path]} {
            set reason [file join [file dirname $path] error.txt]
            if {[file readable $reason]} {
                error "$path: no result, the run failed: [string trim [read_text $reason]]"
            }
            error "$path: no result"
        }
        set lines [lsearch -all -inline -not -exact [split [read_text $path] \n] ""]
        if {[llength $lines] != 1} {
            error "$path: expected one line, found [llength $lines]"
        }
        set fields [split [lindex $lines 0] \t]
        if {[llength $fields] != 2 || [lindex $fields 0] ne $figure} {
            error "$path: garbled line '[lindex $lines 0]', expected $figure and a value"
        }
        set value [lindex $fields 1]
        if {![clampsize::plain_number $value]} {
            error "$path: $figure = '$value' is not a number"
        }
        return $value
    }

    # One record a check at each corner of its bench: check corner figure
    # value limit verdict message extra, where extra is a dict of the figures
    # printed besides the judged one. A run whose extra figures cannot be
    # read has failed.
    proc collect {runs limits} {
        variable checks
        set records {}
        foreach check $checks {
            set bench [check_bench $check]
            set row [bench_row $limits $check]
            set figure [dict get $row figure]
            foreach corner [bench_corners $bench] {
                set folder [file join $runs $bench $corner]
                if {[catch {
                    set value [read_result [figure_file $limits $bench $folder $figure] $figure]
                    set extra {}
                    foreach name [extra_figures $check] {
                        dict set extra $name [read_result [figure_file $limits $bench $folder $name] $name]
                    }
                } message]} {
                    regsub -all {\s+} [string trim $message] " " message
                    lappend records [list $check $corner $figure - [limit_text $row] failed $message {}]
                    continue
                }
                lappend records [list $check $corner $figure $value [limit_text $row] [judge $row $value] "" $extra]
            }
        }
        return $records
    }

    proc results_table {records} {
        set lines [list [join {bench corner figure value limit verdict} \t]]
        foreach record $records {
            lappend lines [join [lrange $record 0 5] \t]
        }
        return [join $lines \n]\n
    }

    # Worst of each check over the runs that gave a figure: check -> {value corner verdict}
    proc worst_of_benches {records limits} {
        variable checks
        set worst {}
        foreach bench $checks {
            set values {}
            set verdicts {}
            foreach record $records {
                lassign $record name corner figure value limit verdict
                if {$name eq $bench && $verdict ne "failed"} {
                    dict set values $corner $value
                    dict set verdicts $corner $verdict
                }
            }
            if {![dict size $values]} {
                dict set worst $bench {}
                continue
            }
            lassign [worst [bench_row $limits $bench] $values] value corner
            dict set worst $bench [list $value $corner [dict get $verdicts $corner]]
        }
        return $worst
    }

    proc misses {records limits} {
        set lines {}
        foreach record $records {
            lassign $record bench corner figure value limit verdict message
            set unit [dict get [bench_row $limits $bench] unit]
            if {$verdict eq "miss"} {
                lappend lines "$bench $figure at $corner: [string trim "$value $unit"], $limit"
            } elseif {$verdict eq "failed"} {
                lappend lines "$bench at $corner failed: $message"
            }
        }
        return $lines
    }

    # Report

    proc cell {records bench corner} {
        foreach record $records {
            lassign $record name place figure value limit verdict
            if {$name eq $bench && $place eq $corner} {
                if {$verdict eq "failed"} {
                    return "run failed"
                }
                return "$value $verdict"
            }
        }
        return "no run"
    }

    proc twice_section {records row} {
        variable top
        variable twice_bench
        variable twice_source
        variable twice_line
        variable leak_line
        variable supply_figure
        set specified [string map {u " uA"} [lindex $leak_line end]]
        set twice [string map {u " uA"} [lindex $twice_line end]]
        set lines [list "## $twice_bench: [dict get $row figure] ([dict get $row unit]) at twice the specification's leak, [limit_text $row]" ""]
        lappend lines "The [dict get $row row] row specifies $specified of leak across the timer capacitor. DR13 of the design review asks what happens if that estimate is off by a factor of two, so the leak bench is run once more with $twice, twice the specification's leak, to show the margin. It runs at sf and fs with res and cap high at -40 C. This is a margin run and not a row of the specification, but its timer node is judged against the same limit. The deck is made in the run folder from benches/$top/$twice_source.spice with the leak source at $twice. It also prints the supply current averaged over the last 10 us of the run, because a clamp that stays on draws a large current from VDD, while one that is off draws little more than the leak. The figures below come from the `make cross` run named in the first line." ""
        lappend lines "| corner | [dict get $row figure] ([dict get $row unit]) | verdict | supply current, last 10 us ($supply_figure, mA) |" "|---|---|---|---|"
        foreach record $records {
            lassign $record bench corner figure value limit verdict message extra
            if {$bench ne $twice_bench} continue
            if {$verdict eq "failed"} {
                lappend lines "| $corner | - | run failed | - |"
                continue
            }
            lappend lines "| $corner | $value | $verdict | [dict get $extra $supply_figure] |"
        }
        return $lines
    }

    proc report {records limits worst netlist date} {
        variable top
        variable benches
        variable processes
        variable resistances
        variable temperatures
        variable vdd
        variable twice_bench

        set lines [list "Generated by sim/cross.tcl on $date from [dict get $netlist source], extracted [dict get $netlist extracted]." ""]
        lappend lines "# $top at sf and fs" ""
        lappend lines "The sign-off of $top runs tt, ss and ff. DR9 of the design review asks for the corners it leaves out, where the first inverter's threshold is highest and the restorer is hardest to engage. `make cross[expr {$top eq "clamp_1v2" ? "" : " BLOCK=$top"}]` runs the leak, standby and step benches of benches/$top on the extracted block, with its wiring resistance and capacitance, at sf and fs with res and cap both high or both low, at -40, 27 and 125 C and a VDD of $vdd V. A corner is named process_res_temperature, so fs_high_m40 is fs with res and cap high at -40 C. Each figure is judged against its binding row of signoff/$top.limits.toml. The leak bench also runs at twice its leak at two of these corners, as described in its own section below." ""
        lappend lines "| bench | figure | row | limit | worst corner | worst value | verdict |" "|---|---|---|---|---|---|---|"
        foreach bench $benches {
            set row [bench_row $limits $bench]
            set pick [dict get $worst $bench]
            if {$pick eq ""} {
                set pick {- - "no run gave a figure"}
            } else {
                lset pick 0 "[lindex $pick 0] [dict get $row unit]"
            }
            lassign $pick value corner verdict
            set name [dict get $row row]
            if {$bench eq $twice_bench} {
                append name " at twice the specification's leak"
            }
            lappend lines "| $bench | [dict get $row figure] | $name | [limit_text $row] | $corner | $value | $verdict |"
        }
        lappend lines ""

        lappend lines "ngspice leaves the timer resistor's temperature coefficient out, so its simulated R is flat over temperature, while the kit's model card gives about 1.17 times the 27 C value at -40 C and 0.78 times at 125 C. The leak figures at -40 C and the on-times at 125 C below leave that out. At -40 C the real R is higher, which lowers the timer node for as long as the restorer has not latched, and at 125 C the real on-time is shorter."
        set hot {}
        foreach record $records {
            lassign $record bench corner figure value limit verdict
            if {$bench eq "step" && $verdict ne "failed" && [string match *_125 $corner]} {
                set res [dict get [corner $corner] res]
                dict set hot $corner [expr {$value * [clampsize::resistor_temperature_factor $res 125]}]
            }
        }
        if {[dict size $hot]} {
            lassign [clampsize::worst_of min $hot] value corner
            lappend lines "" "Scaled by the model card's factor for its res corner, the shortest on-time at 125 C becomes [format %.3g $value] us at $corner, to first order in R. That is an estimate, not a run."
        }
        lappend lines ""

        foreach bench $benches {
            set row [bench_row $limits $bench]
            if {$bench eq $twice_bench} {
                lappend lines {*}[twice_section $records $row] ""
                continue
            }
            lappend lines "## $bench: [dict get $row figure] ([dict get $row unit]), [limit_text $row]" ""
            set header "| process, res and cap |"
            set rule "|---|"
            foreach {label temp} $temperatures {
                append header " $temp C |"
                append rule "---|"
            }
            lappend lines $header $rule
            foreach process $processes {
                foreach res $resistances {
                    set line "| $process, $res |"
                    foreach {label temp} $temperatures {
                        append line " [cell $records $bench ${process}_${res}_$label] |"
                    }
                    lappend lines $line
                }
            }
            lappend lines ""
        }

        lappend lines "## Misses" ""
        set missed [misses $records $limits]
        if {[llength $missed]} {
            foreach line $missed {
                lappend lines "- $line"
            }
        } else {
            lappend lines "Every figure of all [llength $records] runs meets its row."
        }
        return [join $lines \n]\n
    }

    # Report of a schematic block at several supplies

    # A figure printed besides a judged one, from whichever record holds it
    proc extra_value {records corner figure} {
        foreach record $records {
            lassign $record name place judged value limit verdict message extra
            if {$place eq $corner && [dict exists $extra $figure]} {
                return [dict get $extra $figure]
            }
        }
        return ""
    }

    proc supply_table {records cell_command} {
        variable processes
        variable resistances
        variable temperatures
        variable supplies
        set header "| process, res and cap |"
        set rule "|---|"
        foreach {label temp} $temperatures {
            foreach {supply volts} $supplies {
                append header " $temp C, $volts V |"
                append rule "---|"
            }
        }
        set lines [list $header $rule]
        foreach process $processes {
            foreach res $resistances {
                set line "| $process, $res |"
                foreach {label temp} $temperatures {
                    foreach {supply volts} $supplies {
                        append line " [{*}$cell_command ${process}_${res}_${label}_$supply] |"
                    }
                }
                lappend lines $line
            }
        }
        return $lines
    }

    proc extra_cell {records figure corner} {
        set value [extra_value $records $corner $figure]
        return [expr {$value eq "" ? "run failed" : $value}]
    }

    # ROWS are the limits read from the file that the variable limits names
    proc stack_report {records rows worst netlist date} {
        variable checks
        variable schematic
        variable supplies
        variable top
        variable limits
        set volts [lmap {label value} $supplies {set value}]
        set source [dict get $netlist source]

        set lines [list "Generated by sim/cross.tcl on $date from $source, sha1 [dict get $netlist sha1], modified [dict get $netlist written]." ""]
        lappend lines "# $top at sf and fs" ""
        lappend lines "The sign-off of $top runs tt, ss and ff at 3.3 V. `make cross BLOCK=$top` runs its bias bench at the corners it leaves out: sf and fs with res and cap both high or both low, at -40 and 125 C, with VDD at [join $volts { and }] V. A corner is named process_res_temperature_supply, so fs_high_m40_3v6 is fs with res and cap high at -40 C and [lindex $volts end] V. Each figure is judged against its row of $limits." ""
        if {[string match "*extracted by Magic*" [dict get $netlist first_line]]} {
            lappend lines "The runs use the extracted layout, $source, whose first line reads \"[dict get $netlist first_line]\"." ""
        } else {
            set stand_in ""
            if {$source ne $schematic} {
                set stand_in " It is a stand-in for the engine's netlist ($schematic), so the figures below belong to the stand-in's sizes."
            }
            lappend lines "The runs use a schematic netlist, $source, whose first line reads \"[dict get $netlist first_line]\".$stand_in" ""
        }

        lappend lines "| row | figure | limit | worst corner | worst value | verdict |" "|---|---|---|---|---|---|"
        foreach check $checks {
            set row [bench_row $rows $check]
            set pick [dict get $worst $check]
            if {$pick eq ""} {
                set pick {- - "no run gave a figure"}
            } else {
                lset pick 0 [string trim "[lindex $pick 0] [dict get $row unit]"]
            }
            lassign $pick value corner verdict
            lappend lines "| [dict get $row row] | [check_bench $check].[dict get $row figure] | [limit_text $row] | $corner | $value | $verdict |"
        }
        lappend lines ""
        lappend lines "ngspice leaves the resistors' temperature coefficient out, so R is flat over temperature in these runs. The divider and the tie from mid to Nbias are all res_xhigh_po, so the coefficient leaves their ratio alone and only changes how stiff the divider is against the devices' leakage. The model card's R at 125 C is about [format %.2f [clampsize::resistor_temperature_factor nom 125]] times the flat one, which makes the divider stiffer there than these runs show." ""

        foreach check $checks {
            set row [bench_row $rows $check]
            set unit [dict get $row unit]
            lappend lines "## [dict get $row row]: [check_bench $check].[dict get $row figure][expr {$unit eq "" ? "" : " ($unit)"}], [limit_text $row]" ""
            lappend lines {*}[supply_table $records [list cell $records $check]] ""
        }

        lappend lines "## mid and the other voltages across devices" ""
        lappend lines "mid is held only by leakage, of the two clamp devices and of the lower predriver that it supplies, and by its tie to Nbias, so mid_ratio (mid over VDD) is given at every corner. The bias bench also prints the largest drain-source voltage (vds_max_v) and the largest voltage from a body to any other terminal (body_max_v) of any MOS device. No row judges them."
        set limit [expr {[dict exists $rows oxide_stress] ? [dict get $rows oxide_stress limit] : ""}]
        set text ""
        foreach figure {vds_max_v body_max_v} {
            set values {}
            foreach corner [corners] {
                set value [extra_value $records $corner $figure]
                if {$value ne ""} {
                    dict set values $corner $value
                }
            }
            if {![dict size $values] || $limit eq ""} continue
            lassign [clampsize::worst_of max $values] value corner
            set side [expr {$value > $limit ? "above" : "within"}]
            append text " The greatest $figure is $value V at $corner, $side the $limit V that the oxide_stress row allows across gate oxide."
        }
        lset lines end "[lindex $lines end]$text"
        lappend lines ""
        foreach {figure words} {mid_ratio "mid over VDD" vds_max_v "largest drain-source voltage (V)" body_max_v "largest body voltage (V)"} {
            lappend lines "### $figure: $words" ""
            lappend lines {*}[supply_table $records [list extra_cell $records $figure]] ""
        }

        lappend lines "## Misses" ""
        set missed [misses $records $rows]
        if {[llength $missed]} {
            foreach line $missed {
                lappend lines "- $line"
            }
        } else {
            lappend lines "Each of the [llength $records] figures of the [llength [points]] runs meets its row."
        }
        return [join $lines \n]\n
    }

    # Commands

    # A schematic block may name a stand-in for its netlist
    proc command_netlist {args} {
        variable extracted
        variable layout
        variable config
        variable folder
        variable netlist_kind
        variable schematic
        variable top
        variable block
        if {$netlist_kind eq "extracted"} {
            if {[llength $args]} {
                error "$block runs on its extracted layout, not on [lindex $args 0]"
            }
            set state [take_netlist $extracted $layout [list signoff extract $config] $folder]
            puts "cross: $extracted $state, copied to $folder/$top.spice"
            return
        }
        if {[llength $args] > 1} {
            error "expected at most one schematic, got $args"
        }
        set source [expr {[llength $args] ? [lindex $args 0] : $schematic}]
        take_schematic $source $folder
        puts "cross: schematic $source copied to $folder/$top.spice"
    }

    proc command_run {bench corner} {
        variable benches
        variable limits
        variable folder
        variable twice_bench
        variable twice_source
        if {$bench ni $benches} {
            error "unknown bench '$bench'"
        }
        corner $corner
        if {$corner ni [bench_corners $bench]} {
            error "$bench does not run at $corner"
        }
        variable top
        set figures [bench_figures [read_limits $limits] $bench]
        set run [file join $folder run $bench $corner]
        set derive {}
        set deck [file join benches $top $bench.spice]
        if {$bench eq $twice_bench} {
            set deck [file join benches $top $twice_source.spice]
            set derive twice_deck
        }
        set value [run_point $deck $figures $corner [file join $folder $top.spice] $run $derive]
        set printed [list "[lindex $figures 0] = $value"]
        foreach figure [lrange $figures 1 end] {
            lappend printed "$figure = [read_result [file join $run $figure.tsv] $figure]"
        }
        puts "cross: $bench $corner [join $printed {, }]"
    }

    proc command_judge {} {
        variable checks
        variable limits
        variable folder
        variable report
        variable report_command
        set rows [read_limits $limits]
        set netlist [netlist_record $folder]
        set records [collect [file join $folder run] $rows]
        write_text [file join $folder results.tsv] [results_table $records]
        set worst [worst_of_benches $records $rows]
        set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
        write_text $report [$report_command $records $rows $worst $netlist $date]

        foreach record $records {
            lassign $record bench corner figure value limit verdict message extra
            if {[dict size $extra]} {
                set printed [lmap {name number} $extra {string cat $name " = " $number}]
                puts "cross: $bench $corner $figure = $value, [join $printed {, }], $verdict"
            }
        }
        foreach bench $checks {
            set row [bench_row $rows $bench]
            if {[dict get $worst $bench] eq ""} {
                puts "cross: $bench worst: no run gave [dict get $row figure]"
                continue
            }
            lassign [dict get $worst $bench] value corner verdict
            puts "cross: $bench worst [dict get $row figure] = [string trim "$value [dict get $row unit]"] at $corner, $verdict ([limit_text $row])"
        }
        set missed [misses $records $rows]
        foreach line $missed {
            puts "cross: MISS $line"
        }
        puts "cross: wrote $folder/results.tsv and $report"
        if {[llength $missed]} {
            error "[llength $missed] of [llength $records] figures missed or failed"
        }
        puts "cross: all [llength $records] figures pass"
    }
}

cross::use_block clamp_1v2

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set block clamp_1v2
    if {[lindex $argv 0] eq "-block"} {
        set block [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    set usage "usage: tclsh sim/cross.tcl ?-block NAME? netlist ?SCHEMATIC? | run BENCH CORNER | judge"
    if {!(($command eq "judge" && [llength $arguments] == 0)
            || ($command eq "netlist" && [llength $arguments] <= 1)
            || ($command eq "run" && [llength $arguments] == 2))} {
        puts stderr $usage
        exit 2
    }
    cd $cross::root
    if {[catch {cross::use_block $block; cross::command_$command {*}$arguments} message]} {
        puts stderr "cross: $message"
        exit 1
    }
}
