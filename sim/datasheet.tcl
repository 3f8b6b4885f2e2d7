# Datasheet of a block from its sign-off, its sizing and the runs around it:
# tclsh sim/datasheet.tcl ?-block NAME? check | run RUN | write

set datasheet_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $datasheet_root lib]
package require clampsize
package require csv
package require json
package require sha1
package require sha256
source [file join $datasheet_root sim mc.tcl]
source [file join $datasheet_root sim compare_va.tcl]

namespace eval datasheet {
    variable root $::datasheet_root
    variable base $::datasheet_root
    variable generator sim/datasheet.tcl

    # Settings of each block; use_block sets the variables of the same
    # names. inputs are relative to the project's root, with the target
    # that makes each in makers. The document is its sections in order,
    # each written by section_NAME, and load reads every input of the block.
    variable blocks {
        clamp_1v2 {
            inputs {
                values build/signoff/clamp_1v2/spec/values.csv
                table build/signoff/clamp_1v2/spec/table.md
                signoff build/signoff/clamp_1v2/report.json
                extracted build/signoff/clamp_1v2/netlists/clamp_1v2.spice
                report build/clamp_1v2/report.md
                sizing build/clamp_1v2/sizing.tcl
                counts build/clamp_1v2/counts.tcl
                predicted build/clamp_1v2/predicted.tcl
                schematic build/clamp_1v2/clamp_1v2.spice
                layout build/layout/clamp_1v2.mag
                cross build/cross/results.tsv
                mc build/mc/summary.md
                mc_on_time build/mc/on_time.tsv
                mc_threshold build/mc/threshold.tsv
                model build/clamp_1v2/clamp_1v2_va.spice
                compare build/compare_va/compare.md
            }
            makers {
                values {make test} table {make test} signoff {make test} extracted {make test}
                report {make test} sizing {make test} counts {make test} predicted {make test}
                schematic {make test} layout {make test}
                cross {make cross} mc {make mc RUNS=N} mc_on_time {make mc RUNS=N} mc_threshold {make mc RUNS=N}
                model {make test} compare {make compare-va}
            }
            limits signoff/clamp_1v2.limits.toml
            config signoff/clamp_1v2.toml
            folder build/datasheet
            output doc/clamp_1v2.md
            plots doc/clamp_1v2
            pictures {hbm.png step.png ramp.png standby.png on_time_mismatch.png trip_mismatch.png}
            nets {
                VDD {port "supply; clamp drain, resistor, inverter and restorer sources"}
                VSS {port "ground; clamp source, capacitor, inverter nfet source, resistor and nfet bodies"}
                timer {inner "RC timer node: resistor from VDD, capacitor to VSS, inverter input, restorer drain"}
                gate {inner "clamp gate: output of the last inverter stage, restorer gate"}
            }
            kept layout
            topology clamp
            leaf_set thin
            command {make datasheet}
            made_of "the kit's own devices"
            mc_figures {
                mc_on_time {bench step figure on_time_us row on_time_mismatch}
                mc_threshold {bench trip figure threshold_v row trip_mismatch}
            }
            waves {
                hbm_2kv {
                    bench hbm row hbm_2kv_peak_vdd series {edge_uh vdd_peak_v ipeak_a timer_peak_v}
                    edits {
                        {tran 0.1n 1u 0 1n uic} {{tran 0.1n 1u 0 1n uic} {wrdata hbm_{$henry}.txt v(vdd) i(Lhbm) v(xdut.timer)}}
                        {foreach henry 7.5u 1.5u} {{foreach henry 7.5u 1.5u}}
                    }
                }
                hbm_4kv {
                    bench hbm row hbm_4kv_peak_vdd series {edge_uh vdd_peak_v ipeak_a timer_peak_v}
                    edits {
                        {tran 0.1n 1u 0 1n uic} {{tran 0.1n 1u 0 1n uic} {wrdata hbm_{$henry}.txt v(vdd) i(Lhbm) v(xdut.timer)}}
                        {foreach henry 7.5u 1.5u} {{foreach henry 7.5u 1.5u}}
                    }
                }
                step {
                    bench step row on_time series {on_time_us}
                    edits {
                        {save v(vdd) v(xdut.gate)} {{save v(vdd) v(xdut.gate) v(xdut.timer)}}
                        {tran 5n 4u 0 10n} {{tran 5n 4u 0 10n} {wrdata step.txt v(vdd) v(xdut.timer) v(xdut.gate)}}
                    }
                }
                ramp {
                    bench ramp row ramp_clamp_current series {clamp_peak_ma}
                    edits {
                        {save i(Vdd)} {{save i(Vdd) v(vdd)}}
                        {tran 0.5u 110u 0 0.5u} {{tran 0.5u 110u 0 0.5u} {wrdata ramp.txt v(vdd) i(Vdd)}}
                    }
                }
            }
            speeds {
                speed_model {netlist model words "Verilog-A view"}
                speed_schematic {netlist schematic words schematic}
                speed_extracted {netlist extracted words "extracted block"}
            }
            sections {opening devices nets signoff specification standby on_time hbm step_ramp mismatch cross area view not_run}
        }
        clamp_3v3 {
            inputs {
                values build/signoff/clamp_3v3/spec/values.csv
                table build/signoff/clamp_3v3/spec/table.md
                signoff build/signoff/clamp_3v3/report.json
                hbm_logs build/signoff/clamp_3v3/spec/hbm
                extracted build/signoff/clamp_3v3/netlists/clamp_3v3.spice
                report build/clamp_3v3/report.md
                sizing build/clamp_3v3/sizing.tcl
                counts build/clamp_3v3/counts.tcl
                predicted build/clamp_3v3/predicted.tcl
                schematic build/clamp_3v3/clamp_3v3.spice
                layout build/layout/clamp_3v3.mag
                cross build/cross_clamp_3v3/results.tsv
                mc build/mc_clamp_3v3/summary.md
                mc_on_time build/mc_clamp_3v3/on_time.tsv
                mc_threshold build/mc_clamp_3v3/threshold.tsv
                stack_values build/signoff/stack_clamp_3v3/spec/values.csv
                stack_table build/signoff/stack_clamp_3v3/spec/table.md
                stack_signoff build/signoff/stack_clamp_3v3/report.json
                stack_hbm_logs build/signoff/stack_clamp_3v3/spec/hbm
            }
            makers {
                values {signoff run signoff/clamp_3v3.toml} table {signoff run signoff/clamp_3v3.toml}
                signoff {signoff run signoff/clamp_3v3.toml} hbm_logs {signoff run signoff/clamp_3v3.toml}
                extracted {signoff run signoff/clamp_3v3.toml}
                report {make build BLOCKS=clamp_3v3} sizing {make build BLOCKS=clamp_3v3}
                counts {make build BLOCKS=clamp_3v3} predicted {make build BLOCKS=clamp_3v3}
                schematic {make build BLOCKS=clamp_3v3} layout {make build BLOCKS=clamp_3v3}
                cross {make cross BLOCK=clamp_3v3}
                mc {make mc BLOCK=clamp_3v3 RUNS=N} mc_on_time {make mc BLOCK=clamp_3v3 RUNS=N}
                mc_threshold {make mc BLOCK=clamp_3v3 RUNS=N}
                stack_values {signoff run signoff/stack_clamp_3v3.toml} stack_table {signoff run signoff/stack_clamp_3v3.toml}
                stack_signoff {signoff run signoff/stack_clamp_3v3.toml} stack_hbm_logs {signoff run signoff/stack_clamp_3v3.toml}
            }
            limits signoff/clamp_3v3.limits.toml
            config signoff/clamp_3v3.toml
            folder build/datasheet_clamp_3v3
            output doc/clamp_3v3.md
            plots doc/clamp_3v3
            pictures {hbm.png step.png ramp.png standby.png on_time_mismatch.png trip_mismatch.png}
            nets {
                VDD {port "supply; clamp drain, resistor, inverter and restorer sources"}
                VSS {port "ground; clamp source, capacitor, inverter nfet source, resistor and nfet bodies"}
                timer {inner "RC timer node: resistor from VDD, capacitor to VSS, inverter input, restorer drain"}
                gate {inner "clamp gate: output of the last inverter stage, restorer gate"}
            }
            kept layout
            topology clamp
            leaf_set thick
            command {make datasheet BLOCK=clamp_3v3}
            made_of "the kit's thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5)"
            mc_figures {
                mc_on_time {bench step figure on_time_us row on_time_mismatch}
                mc_threshold {bench trip figure threshold_v row "" unit V}
            }
            waves {
                hbm_2kv {
                    bench hbm row hbm_2kv_peak_vdd series {edge_uh vdd_peak_v ipeak_a timer_peak_v}
                    edits {
                        {tran 0.1n 300n 0 1n uic} {{tran 0.1n 300n 0 1n uic} {wrdata hbm_{$henry}.txt v(vdd) i(Lhbm) v(xdut.timer)}}
                        {foreach henry 7.5u 1.5u} {{foreach henry 7.5u 1.5u}}
                    }
                }
                hbm_4kv {
                    bench hbm row hbm_4kv_peak_vdd series {edge_uh vdd_peak_v ipeak_a timer_peak_v}
                    edits {
                        {tran 0.1n 300n 0 1n uic} {{tran 0.1n 300n 0 1n uic} {wrdata hbm_{$henry}.txt v(vdd) i(Lhbm) v(xdut.timer)}}
                        {foreach henry 7.5u 1.5u} {{foreach henry 7.5u 1.5u}}
                    }
                }
                step {
                    bench step row on_time series {on_time_us}
                    edits {
                        {save v(vdd) v(xdut.gate)} {{save v(vdd) v(xdut.gate) v(xdut.timer)}}
                        {tran 5n 5u 0 10n} {{tran 5n 5u 0 10n} {wrdata step.txt v(vdd) v(xdut.timer) v(xdut.gate)}}
                    }
                }
                ramp {
                    bench ramp row ramp_clamp_current series {clamp_peak_ma}
                    edits {
                        {save i(Vdd)} {{save i(Vdd) v(vdd)}}
                        {tran 0.5u 110u 0 0.5u} {{tran 0.5u 110u 0 0.5u} {wrdata ramp.txt v(vdd) i(Vdd)}}
                    }
                }
            }
            speeds {}
            sections {opening devices nets signoff specification standby on_time hbm step_ramp mismatch cross area comparison views not_run}
        }
        stack_clamp_3v3 {
            inputs {
                values build/signoff/stack_clamp_3v3/spec/values.csv
                table build/signoff/stack_clamp_3v3/spec/table.md
                signoff build/signoff/stack_clamp_3v3/report.json
                sweeps build/signoff/stack_clamp_3v3/spec/sweep
                extracted build/signoff/stack_clamp_3v3/netlists/stack_clamp_3v3.spice
                report build/stack_clamp_3v3/report.md
                sizing build/stack_clamp_3v3/sizing.tcl
                counts build/stack_clamp_3v3/counts.tcl
                predicted build/stack_clamp_3v3/predicted.tcl
                schematic build/stack_clamp_3v3/stack_clamp_3v3.spice
                layout build/layout/stack_clamp_3v3.mag
                cross build/cross_stack_clamp_3v3/results.tsv
                cross_netlist build/cross_stack_clamp_3v3/netlist.tsv
            }
            makers {
                values {signoff run signoff/stack_clamp_3v3.toml} table {signoff run signoff/stack_clamp_3v3.toml}
                signoff {signoff run signoff/stack_clamp_3v3.toml} sweeps {signoff run signoff/stack_clamp_3v3.toml}
                extracted {signoff run signoff/stack_clamp_3v3.toml}
                report {make build BLOCKS=stack_clamp_3v3} sizing {make build BLOCKS=stack_clamp_3v3}
                counts {make build BLOCKS=stack_clamp_3v3} predicted {make build BLOCKS=stack_clamp_3v3}
                schematic {make build BLOCKS=stack_clamp_3v3} layout {make build BLOCKS=stack_clamp_3v3}
                cross {make cross BLOCK=stack_clamp_3v3} cross_netlist {make cross BLOCK=stack_clamp_3v3}
            }
            limits signoff/stack_clamp_3v3.limits.toml
            config signoff/stack_clamp_3v3.toml
            folder build/datasheet_stack_clamp_3v3
            output doc/stack_clamp_3v3.md
            plots doc/stack_clamp_3v3
            pictures {sweep.png}
            nets {
                VDD {port "supply; top clamp source and body, timer resistor, upper chain pfets, bias divider"}
                VSS {port "ground; bottom clamp drain, lower predriver nfets, bias divider, Nbias capacitor, resistor bodies"}
                mid {inner "between the clamp devices: top drain, bottom source and body, lower predriver pfet sources, tie to Nbias"}
                timer {inner "RC timer node: timer resistor from VDD, timer capacitor to Nbias, input of the upper chain"}
                nbias {inner "half the rail from the divider: timer capacitor, upper chain nfet sources, lower predriver input, tie from mid, Nbias capacitor"}
                gate_top {inner "top clamp gate, output of the upper chain"}
                gate_bottom {inner "bottom clamp gate, output of the lower predriver"}
                upper1 {inner "output of the first stage of the upper chain"}
                upper2 {inner "output of the second stage of the upper chain"}
                upper3 {inner "output of the third stage of the upper chain"}
                lower1 {inner "output of the first stage of the lower predriver"}
            }
            kept {}
            topology stack
            sections {stack_opening stack_devices stack_nets stack_signoff stack_specification stack_bias stack_sweep stack_cross stack_area stack_not_run stack_runs}
        }
    }
    variable block ""

    proc use_block {name} {
        variable blocks
        clampsize::use_block [namespace current] $blocks $name
    }

    # Benches of make cross and the rows they are judged against
    variable cross_benches {
        standby {row standby_current words "standby current"}
        leak {row timer_with_leak words "timer node with the specification's leak"}
        leak_twice {row timer_with_leak words "timer node with twice the specification's leak"}
        step {row on_time words "on-time after a supply step"}
    }

    # Waveform runs of the plots, each block's in its waves. Each deck line
    # named in edits must be found exactly once in the bench, trimmed, and
    # is replaced by its list of lines, so that a changed bench stops the
    # run. The hbm files are named after the foreach variable, so that line
    # must stay too.
    variable wr_setup {{set num_threads=1} {set wr_singlescale} {set wr_vecnames}}

    # Verilog-A view: its source, and what each of its parameters is
    variable source models/rc_clamp.va
    variable model_words {
        r_flat {Ohm "timer resistor without its temperature terms, the tables' R of its segments at res nom"}
        tc1 {1/C "first-order temperature coefficient of the timer resistor, from the model card"}
        tc2 {1/C2 "second-order temperature coefficient of the timer resistor, from the model card"}
        tnom {C "temperature at which tc1 and tc2 leave R unchanged"}
        cap_units {- "timer capacitor units in parallel"}
        cap_floor {F "C(v) of one timer capacitor unit below its step"}
        cap_step {F "rise of one unit's C(v) as its channel forms"}
        cap_v0 {V "timer voltage at the middle of the step"}
        cap_width {V "width of the step"}
        timer_load {F "gate capacitance of the first stage on the timer node"}
        trip_offset {V "first stage threshold extrapolated to a VDD of 0"}
        trip_slope {- "rise of the threshold per volt of VDD"}
        trip_width {V "width of the switch around its threshold, set and not fitted"}
        vtherm {V "thermal voltage of the device fits, at 27 C"}
        gate_floor {F "clamp gate to VSS, C(v) below its step"}
        gate_step {F "rise of the gate's C(v)"}
        gate_v0 {V "gate voltage at the middle of the step"}
        gate_width {V "width of the step"}
        gate_vdd {F "clamp gate to VDD, the coupling"}
        supply {F "VDD to VSS besides the gate"}
    }
    # Device fits, one column a device and one row a parameter
    variable model_devices {
        up {last stage pull-up}
        down {last stage pull-down}
        restorer restorer
        clamp clamp
    }
    variable device_words {
        w {um "total width"}
        is {A/um "current scale of the fit"}
        vt {V "threshold"}
        n {- "subthreshold slope factor"}
        theta1 {1/V "mobility reduction"}
        theta2 {1/V2 "mobility reduction, second order"}
        sigma {- "threshold shift per volt of VDS"}
        lambda {1/V "output conductance"}
        kappa {- "shortening of the saturation voltage"}
        vlambda {V "overdrive over which the output conductance falls"}
    }

    # Rows of the engine's fits in its report section, as the engine words them
    variable view_section "Verilog-A view"
    variable view_fits {
        clamp {clamp ID table}
        up {last stage pull-up ID table}
        down {last stage pull-down ID table}
        restorer {restorer ID table}
        capacitor {timer capacitor unit C(v) table}
        gate {clamp gate C(v), AC runs of the schematic}
        trip {first stage threshold, trip runs of the schematic}
    }

    # Timed runs of the hbm bench, each block's in its speeds, information only
    variable speed_bench {bench hbm hbm_kv 4 corner tt}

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

    # Inputs

    proc shown {name} {
        variable inputs
        return [dict get $inputs $name]
    }

    proc path {name} {
        variable base
        return [file join $base [shown $name]]
    }

    proc need {name} {
        variable makers
        if {![file isfile [path $name]]} {
            error "no [shown $name]; run [dict get $makers $name] first"
        }
        return [path $name]
    }

    proc need_folder {name} {
        variable makers
        if {![file isdirectory [path $name]]} {
            error "no [shown $name]; run [dict get $makers $name] first"
        }
        return [path $name]
    }

    proc run_date {name} {
        return [clock format [file mtime [need $name]] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    }

    # Corners of the locked limits, in file order: name -> process res cap temp vdd
    proc read_corners {path} {
        if {![file readable $path]} {
            error "$path: cannot read the limits"
        }
        set corners {}
        set inside 0
        set number 0
        foreach line [concat [split [read_text $path] \n] {{[end]}}] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[string index $line 0] eq "\["} {
                if {$inside} {
                    foreach key {name process temp vdd} {
                        if {![dict exists $corner $key]} {
                            error "$path: a \[\[corner\]\] has no $key"
                        }
                    }
                    dict set corners [dict get $corner name] [dict merge {res nom cap nom} [dict remove $corner name]]
                }
                set inside [expr {$line eq {[[corner]]}}]
                set corner {}
                continue
            }
            if {!$inside} continue
            if {![regexp {^([a-z_]+)\s*=\s*(.+?)\s*$} $line -> key value]} {
                error "$path line $number: cannot read '$line'"
            }
            regexp {^"([^"]*)"$} $value -> value
            dict set corner $key $value
        }
        if {![dict size $corners]} {
            error "$path: no \[\[corner\]\]"
        }
        return $corners
    }

    # Specification rows of the locked limits, with signoff's defaults
    proc read_rows {path} {
        set rows {}
        foreach row [clampsize::spec_rows $path] {
            set row [dict merge {statistic worst stretch false unit ""} $row]
            set name [expr {[dict exists $row name] ? [dict get $row name] : "at line [dict get $row line]"}]
            foreach key {name figure about} {
                if {![dict exists $row $key]} {
                    error "$path, row $name: no $key"
                }
            }
            set senses {}
            foreach sense {max min} {
                if {[dict exists $row $sense] && [clampsize::plain_number [dict get $row $sense]]} {
                    lappend senses $sense
                }
            }
            if {[llength $senses] == 2} {
                if {[dict get $row min] > [dict get $row max]} {
                    error "$path, row $name: min [dict get $row min] is above max [dict get $row max]"
                }
                dict set row sense range
                dict set row limit [list [dict get $row min] [dict get $row max]]
            } elseif {[llength $senses] == 1} {
                dict set row sense [lindex $senses 0]
                dict set row limit [dict get $row [lindex $senses 0]]
            } elseif {[dict get $row stretch] eq "true" && ![dict exists $row max] && ![dict exists $row min]} {
                # A stretch row of our own may only measure
                dict set row sense none
                dict set row limit ""
            } else {
                error "$path, row $name: expected a number in one of max and min"
            }
            lappend rows $row
        }
        return $rows
    }

    proc row_kind {row} {
        if {[dict exists $row samples]} {
            return mismatch
        }
        if {[string match *.area_um2 [dict get $row figure]]} {
            return area
        }
        return corner
    }

    # Words of a TOML array of strings, as in corners = ["tt"]
    proc toml_words {text} {
        return [lmap {- word} [regexp -all -inline {"([^"]*)"} $text] {set word}]
    }

    # Sign-off values

    # Records {row where value unit netlist} in file order. A block that
    # keeps some netlists drops the records of every other.
    proc read_values {{name values}} {
        variable kept
        set shown [shown $name]
        set lines [split [read_text [need $name]] \n]
        if {[lindex $lines end] eq ""} {
            set lines [lrange $lines 0 end-1]
        }
        set header row,where,value,unit,netlist
        if {[lindex $lines 0] ne $header} {
            error "$shown: expected the header '$header', found '[string range [lindex $lines 0] 0 80]'"
        }
        set records {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
                error "$shown line $number: garbled line '[string range $line 0 80]'"
            }
            lassign $fields row where value unit netlist
            if {![clampsize::plain_number $value]} {
                error "$shown line $number: $row at '$where' is '$value', not a number"
            }
            if {![llength $kept] && $netlist eq ""} {
                error "$shown line $number: $row at '$where' names no netlist"
            }
            if {![llength $kept] || $netlist in $kept} {
                lappend records [dict create row $row where $where value $value unit $unit netlist $netlist]
            }
        }
        if {![llength $records]} {
            error "$shown holds no value[expr {[llength $kept] ? " of the extracted netlist" : ""}]"
        }
        return $records
    }

    # Values of a row as {where value}, in file order
    proc row_values {values row {input values}} {
        set name [dict get $row name]
        set found {}
        foreach record $values {
            if {[dict get $record row] ne $name} continue
            if {[dict get $record unit] ne [dict get $row unit]} {
                error "[shown $input]: $name is in '[dict get $record unit]', its row in '[dict get $row unit]'"
            }
            lappend found [list [dict get $record where] [dict get $record value]]
        }
        if {![llength $found]} {
            error "[shown $input] has no value of $name after extraction"
        }
        return $found
    }

    # The value furthest toward the limit of {place value} pairs, as
    # {value place}; the first wins a tie
    proc worst {sense pairs} {
        if {$sense ni {max min}} {
            error "worst: expected max or min, got '$sense'"
        }
        if {![llength $pairs]} {
            error "worst: no values"
        }
        set best {}
        foreach pair $pairs {
            lassign $pair place value
            if {![llength $best]
                    || ($sense eq "max" && $value > [lindex $best 0])
                    || ($sense eq "min" && $value < [lindex $best 0])} {
                set best [list $value $place]
            }
        }
        return $best
    }

    # The worst of a row's {place value} pairs as {value place}. Within a
    # range that is the value nearest either end, and a row without a limit
    # gives its greatest; the first wins a tie.
    proc pick {row pairs} {
        switch [dict get $row sense] {
            max - min {
                return [worst [dict get $row sense] $pairs]
            }
            none {
                return [worst max $pairs]
            }
            range {
                if {![llength $pairs]} {
                    error "pick: no values"
                }
                set best {}
                foreach pair $pairs {
                    lassign $pair place value
                    set distance [lindex [margin $row $value] 0]
                    if {![llength $best] || $distance < [lindex $best 2]} {
                        set best [list $value $place $distance]
                    }
                }
                return [lrange $best 0 1]
            }
        }
        error "pick: unknown sense '[dict get $row sense]'"
    }

    # Worst of a row at each of its corners: corner -> {value where}
    proc corner_worsts {values row corners} {
        set name [dict get $row name]
        set grouped {}
        foreach pair [row_values $values $row] {
            set corner [lindex [split [lindex $pair 0] " ,"] 0]
            if {![dict exists $corners $corner]} {
                error "[shown values]: $name at '[lindex $pair 0]' names no corner of the limits"
            }
            dict lappend grouped $corner $pair
        }
        set expected [dict keys $corners]
        if {[dict exists $row corners]} {
            set expected [toml_words [dict get $row corners]]
        }
        set worsts {}
        foreach corner [dict keys $corners] {
            if {$corner ni $expected} continue
            if {![dict exists $grouped $corner]} {
                error "[shown values] has no value of $name at $corner"
            }
            dict set worsts $corner [pick $row [dict get $grouped $corner]]
        }
        return $worsts
    }

    # A value on the limit meets it
    proc verdict {row value} {
        set limit [dict get $row limit]
        switch [dict get $row sense] {
            max {
                set met [expr {$value <= $limit}]
            }
            min {
                set met [expr {$value >= $limit}]
            }
            range {
                set met [expr {$value >= [lindex $limit 0] && $value <= [lindex $limit 1]}]
            }
            none {
                return measured
            }
        }
        return [expr {$met ? "met" : "miss"}]
    }

    # Distance to the limit, negative past it, and its share of the limit in
    # percent. Within a range the distance is to the nearer end.
    proc margin {row value} {
        set limit [dict get $row limit]
        switch [dict get $row sense] {
            max {
                set margin [expr {$limit - $value}]
            }
            min {
                set margin [expr {$value - $limit}]
            }
            range {
                lassign $limit low high
                set margin [expr {min($value - $low, $high - $value)}]
                set limit [expr {$value - $low <= $high - $value ? $low : $high}]
            }
            none {
                return {{} {}}
            }
        }
        set share [expr {$limit == 0 ? "" : 100.0 * $margin / abs($limit)}]
        return [list $margin $share]
    }

    # The sign-off's own table, row by its about text
    proc read_signoff_table {{name table}} {
        set shown [shown $name]
        set header {Row Limit Worst Unit Where Least Greatest Status}
        set rows {}
        set seen 0
        foreach line [split [read_text [need $name]] \n] {
            if {![string match |* $line]} continue
            set cells [lmap cell [split [string trim [string trim $line] |] |] {string trim $cell}]
            if {!$seen} {
                if {$cells ne $header} {
                    error "$shown: expected the header [join $header {, }], found '$line'"
                }
                set seen 1
                continue
            }
            if {[regexp {^-+$} [lindex $cells 0]]} continue
            if {[llength $cells] != [llength $header]} {
                error "$shown: garbled row '$line'"
            }
            set row {}
            foreach key $header cell $cells {
                dict set row $key $cell
            }
            dict set rows [lindex $cells 0] $row
        }
        if {!$seen} {
            error "$shown: no table with the header [join $header {, }]"
        }
        return $rows
    }

    # The worst of values.csv must be the one the sign-off printed
    proc check_worst {row pairs table {inputs {values table}}} {
        return [check_worsts $row [list $pairs] $table $inputs]
    }

    # With the values of several netlists, the printed worst must be that of
    # one of them. A row without a limit has no worst to hold it to.
    proc check_worsts {row groups table {inputs {values table}}} {
        lassign $inputs values_input table_input
        set name [dict get $row name]
        set about [dict get $row about]
        if {![dict exists $table $about]} {
            error "[shown $table_input] has no row '$about' ($name)"
        }
        set printed [dict get $table $about Worst]
        if {![clampsize::plain_number $printed]} {
            error "[shown $table_input]: the worst of $name is '$printed', not a number"
        }
        if {[dict get $row sense] eq "none"} {
            return [dict get $table $about Status]
        }
        set values [lmap pairs $groups {lindex [pick $row $pairs] 0}]
        foreach value $values {
            if {abs($value - $printed) <= 1e-4 * max(abs($value), abs($printed))} {
                return [dict get $table $about Status]
            }
        }
        error "[shown $values_input] gives [join $values { or }] as the worst of $name, [shown $table_input] $printed"
    }

    # The sign-off's report, which must have judged the layout and
    # schematic that are built now
    proc read_signoff {} {
        variable makers
        set shown [shown signoff]
        set text [read_text [need signoff]]
        if {[catch {json::json2dict $text} report]} {
            error "$shown: not JSON ($report)"
        }
        foreach key {verdict checks inputs} {
            if {[catch {dict exists $report $key} found] || !$found} {
                error "$shown: no $key"
            }
        }
        foreach check {drc lvs pex spec faults} {
            if {![dict exists $report checks $check status] || ![dict exists $report checks $check items]} {
                error "$shown: no $check check with its status and items"
            }
        }
        foreach name {layout schematic} {
            set key [shown $name]
            if {![dict exists $report inputs $key]} {
                error "$shown does not record $key among its inputs"
            }
            if {[sha2::sha256 -hex -file [need $name]] ne [dict get $report inputs $key]} {
                error "$key has changed since the sign-off run of [run_date signoff]; run [dict get $makers signoff] again"
            }
        }
        return $report
    }

    proc check_text {report check} {
        return [join [lmap item [dict get $report checks $check items] {dict get $item text}] "; "]
    }

    # Engine's report

    # Tables of a markdown text by section: heading -> list of tables, each
    # a list of rows of cells, header first, without the rule
    proc markdown_tables {text} {
        set sections {}
        set section ""
        set table {}
        foreach line [concat [split $text \n] {{}}] {
            if {[string match |* [string trim $line]]} {
                set cells [lmap cell [split [string trim [string trim $line] |] |] {string trim $cell}]
                if {![regexp {^-+$} [lindex $cells 0]]} {
                    lappend table $cells
                }
                continue
            }
            if {[llength $table]} {
                dict lappend sections $section $table
                set table {}
            }
            if {[regexp {^##\s+(.+?)\s*$} $line -> heading]} {
                set section $heading
            }
        }
        return $sections
    }

    proc report_row {sections section first} {
        set found {}
        if {[dict exists $sections $section]} {
            foreach table [dict get $sections $section] {
                foreach row [lrange $table 1 end] {
                    if {[string match $first [lindex $row 0]]} {
                        lappend found $row
                    }
                }
            }
        }
        set place [expr {$section eq "" ? "its opening tables" : "its section '$section'"}]
        if {[llength $found] != 1} {
            error "[shown report]: expected one row '$first' in $place, found [llength $found]"
        }
        return [lindex $found 0]
    }

    proc cell {row index what} {
        if {[llength $row] <= $index} {
            error "[shown report]: the row '[lindex $row 0]' has no $what"
        }
        return [lindex $row $index]
    }

    # "1.406 us" -> 1.406
    proc quantity {text unit what} {
        if {![regexp {^(\S+) (\S+)$} $text -> value found] || $found ne $unit || ![clampsize::plain_number $value]} {
            error "[shown report]: $what reads '$text', expected a number in $unit"
        }
        return $value
    }

    # Messages of the engine's readers name the file as they were given it
    proc dict_input {name reader} {
        set path [need $name]
        if {[catch {{*}$reader $path} result]} {
            set result [string map [list $path [shown $name]] $result]
            if {[string first [shown $name] $result] < 0} {
                set result "[shown $name]: $result"
            }
            error $result
        }
        return $result
    }

    proc read_engine {corners} {
        set text [read_text [need report]]
        set sections [markdown_tables $text]
        set engine [dict create \
            sizing [dict_input sizing clampsize::read_sizing] \
            counts [dict_input counts clampsize::read_counts] \
            predicted [dict_input predicted clampsize::read_dict_file]]
        foreach key {peak_worst hbm_current_a} {
            if {![dict exists $engine predicted $key]} {
                error "[shown predicted] has no $key"
            }
        }

        foreach part {clamp {timer resistor} {timer capacitor} inverter restorer} {
            dict set engine set_by $part [cell [report_row $sections "" $part] 2 "set by"]
        }

        set row [report_row $sections "" "on-time, model card R over temperature"]
        set on_time [quantity [cell $row 1 prediction] us "the on-time with the model card's R"]
        set where [cell $row 3 place]
        set corner [string trim [lindex [split $where ,] 0]]
        if {![dict exists $corners $corner]} {
            error "[shown report]: the on-time with the model card's R is at '$where', no corner of the limits"
        }
        dict set engine on_time [dict create value $on_time corner $corner where $where]

        set row [report_row $sections "" "leaf cell area, without wiring and ring"]
        dict set engine leaf_area [quantity [cell $row 1 prediction] um2 "the leaf cell area"]
        set row [report_row $sections Layout "cell area,*"]
        dict set engine layout [dict create box [string range [lindex $row 0] [string length "cell area, "] end] \
            area [quantity [cell $row 1 "tiled area"] um2 "the tiled cell area"]]
        if {[has_view]} {
            dict set engine view [read_view_fits $text $sections]
        }
        return $engine
    }

    # "rms 0.1, max 0.4" or "max 0.01 V" -> rms 0.1 max 0.4
    proc fit_bound {text what} {
        set bound {}
        foreach part [split $text ,] {
            if {![regexp {^\s*(rms|max) (\S+)( V)?\s*$} $part -> measure value] || ![clampsize::plain_number $value]
                    || [dict exists $bound $measure]} {
                error "[shown report]: the bound of the fit of $what reads '$text'"
            }
            dict set bound $measure $value
        }
        if {![dict size $bound]} {
            error "[shown report]: the fit of $what has no bound"
        }
        return $bound
    }

    # The engine's fits of the Verilog-A view and its trip runs. A residual
    # on its bound is within it.
    proc read_view_fits {text sections} {
        variable view_section
        variable view_fits
        if {![dict exists $sections $view_section]} {
            error "[shown report] has no section '$view_section'; run make test again"
        }
        set fits {}
        dict for {key words} $view_fits {
            set row [report_row $sections $view_section $words]
            if {[llength $row] != 6} {
                error "[shown report]: the fit of $words has [llength $row] cells, expected 6"
            }
            lassign $row - points window rms largest bound
            if {![string is integer -strict $points] || $points < 1} {
                error "[shown report]: the fit of $words reads '$points' points"
            }
            set unit [expr {[regsub { V$} $largest {} largest] ? " V" : ""}]
            foreach {measure value} [list rms $rms largest $largest] {
                if {!($measure eq "rms" && $value eq "-") && ![clampsize::plain_number $value]} {
                    error "[shown report]: the $measure residual of $words reads '$value', not a number"
                }
            }
            set bound [fit_bound $bound $words]
            set within 1
            dict for {measure limit} $bound {
                set value [expr {$measure eq "rms" ? $rms : $largest}]
                if {![clampsize::plain_number $value]} {
                    error "[shown report]: the fit of $words is bound in $measure and reports none"
                }
                if {$value > $limit} {
                    set within 0
                }
            }
            dict set fits $key [dict create words $words points $points window $window rms $rms \
                largest $largest unit $unit bound $bound within $within]
        }

        set found [regexp -all -inline -line {^Switching threshold of the trip runs: (.*)\.$} $text]
        if {[llength $found] != 2} {
            error "[shown report]: expected one line of the switching threshold of the trip runs, found [expr {[llength $found] / 2}]"
        }
        set trips {}
        foreach part [split [lindex $found 1] ,] {
            if {![regexp {^\s*(\S+) V at VDD (\S+) V\s*$} $part -> threshold vdd]
                    || ![clampsize::plain_number $threshold] || ![clampsize::plain_number $vdd]} {
                error "[shown report]: cannot read the trip run '[string trim $part]'"
            }
            lappend trips [list $vdd $threshold]
        }
        return [dict create fits $fits trips $trips]
    }

    # Instances of the engine's netlist: name -> nets model and parameters in lower case
    proc read_schematic {} {
        set devices {}
        foreach line [split [read_text [need schematic]] \n] {
            if {![string match X* $line]} continue
            set words [regexp -all -inline {\S+} $line]
            set nets {}
            set device {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                    dict set device [string tolower $key] $value
                } else {
                    lappend nets $word
                }
            }
            dict set device model [lindex $nets end]
            dict set device nets [lrange $nets 0 end-1]
            dict set devices [lindex $words 0] $device
        }
        if {![dict size $devices]} {
            error "[shown schematic]: no device"
        }
        return $devices
    }

    proc instance {devices name keys} {
        if {![dict exists $devices $name]} {
            error "[shown schematic] has no $name"
        }
        set device [dict get $devices $name]
        foreach key $keys {
            if {![dict exists $device $key] || ![clampsize::plain_number [dict get $device $key]]} {
                error "[shown schematic]: $name has no number $key"
            }
        }
        return $device
    }

    proc same {netlist sizing what} {
        if {abs($netlist - $sizing) > 1e-6 * max(1.0, abs($sizing))} {
            error "[shown schematic] gives $netlist for $what, [shown sizing] $sizing"
        }
    }

    # Cell that draws a leaf of the block's set
    proc leaf_cell {name} {
        variable leaf_set
        return [dict get $clampsize::leaf_sets $leaf_set cells $name]
    }

    # One row per device of the schematic, as {part model nets size leaves set_by}
    proc device_rows {engine devices} {
        set sizing [dict get $engine sizing]
        set counts [dict get $engine counts]
        set set_by [dict get $engine set_by]
        set rows {}

        set device [instance $devices XMclamp {w l m}]
        dict with device {
            set total [expr {$w * $m}]
            same $total [dict get $sizing clamp w] "the clamp's width"
            lappend rows [list clamp $model [join $nets ", "] \
                "[number $total] um x $l um ($m x $w um)" "[dict get $counts clamp_finger] [leaf_cell clamp_finger]" \
                [dict get $set_by clamp]]
        }

        set segments [dict get $counts res_segment]
        set length 0.0
        for {set index 1} {$index <= $segments} {incr index} {
            set device [instance $devices XR$index {l}]
            set length [expr {$length + [dict get $device l]}]
            if {$index == 1} {
                set first [dict get $device nets]
                set segment [dict get $device l]
            }
        }
        same $length [dict get $sizing resistor l] "the timer resistor's length"
        set last [dict get $device nets]
        lappend rows [list "timer resistor" [dict get $device model] \
            "[lindex $first 0] to [lindex $last 1], body [lindex $last 2]" \
            "[number $length] um x [dict get $sizing resistor w] um ($segments x $segment um)" \
            "$segments [leaf_cell res_segment]" [dict get $set_by {timer resistor}]]

        set device [instance $devices XMcap {w l m}]
        dict with device {
            set area [expr {$w * $l * $m}]
            same $area [dict get $sizing capacitor area] "the timer capacitor's area"
            lappend rows [list "timer capacitor" $model [join $nets ", "] \
                "[number $area] um2 ($m x $w um x $l um)" "[dict get $counts cap_unit] [leaf_cell cap_unit]" \
                [dict get $set_by {timer capacitor}]]
        }

        set index 0
        foreach stage [dict get $sizing chain] units [dict get $counts inv_unit] {
            incr index
            foreach type {pfet nfet} letter {p n} {
                set device [instance $devices XM$letter$index {w l m}]
                dict with device {
                    set total [expr {$w * $m}]
                    same $total [dict get $stage $type w] "the width of stage $index's $type"
                    lappend rows [list "inverter $index, $type" $model [join $nets ", "] \
                        "[number $total] um x $l um ($m x $w um)" \
                        [expr {$type eq "pfet" ? "$units [leaf_cell inv_unit]" : "the same units"}] \
                        [expr {$type eq "pfet" ? [dict get $set_by inverter] : "with the pfet"}]]
                }
            }
        }

        set device [instance $devices XMrestorer {w l}]
        dict with device {
            set multiple [expr {[dict exists $device m] ? [dict get $device m] : 1}]
            same [expr {$w * $multiple}] [dict get $sizing restorer w] "the restorer's width"
            lappend rows [list restorer $model [join $nets ", "] "$w um x $l um" \
                "[dict get $counts restorer] [leaf_cell restorer]" [dict get $set_by restorer]]
        }
        return $rows
    }

    # Ports and labelled inner nets of the extracted netlist, with what they connect
    proc net_rows {} {
        variable nets
        variable generator
        set text [read_text [need extracted]]
        if {![regexp -line {^\.subckt\s+\S+\s+(.*?)\s*$} $text -> ports]} {
            error "[shown extracted]: no .subckt line"
        }
        set labelled [lsort -unique [lmap {- net} [regexp -all -inline {(\w+?)__label\d+} $text] {set net}]]
        foreach net [concat $ports $labelled] {
            if {![dict exists $nets $net]} {
                error "[shown extracted]: net $net has no description in $generator"
            }
        }
        set rows {}
        dict for {net description} $nets {
            lassign $description kind words
            if {$net in $ports} {
                lappend rows [list $net port $words]
            } elseif {$net in $labelled} {
                lappend rows [list $net "labelled inner net" $words]
            }
        }
        foreach port $ports {
            if {[lindex [dict get $nets $port] 0] ne "port"} {
                error "[shown extracted]: $port is a port, described as an inner net"
            }
        }
        return $rows
    }

    # make cross and make mc

    proc check_newer {name} {
        variable makers
        if {[file mtime [need $name]] < [file mtime [need layout]]} {
            error "[shown $name] is older than [shown layout]; run [dict get $makers $name] again"
        }
    }

    # An input made from another must not be older than it
    proc check_after {name reference} {
        variable makers
        if {[file mtime [need $name]] < [file mtime [need $reference]]} {
            error "[shown $name] is older than [shown $reference]; run [dict get $makers $name] again"
        }
    }

    # Verilog-A view

    # Parameters of the view's netlist in file order. Each must be declared
    # by the model's source, and each declared one given, because ngspice
    # runs a parameter left out on its default.
    proc read_model {cell} {
        variable root
        variable source
        set shown [shown model]
        set declared [clampsize::model_declared [file join $root $source]]
        set lines [split [read_text [need model]] \n]
        set models {}
        set instances {}
        set parameters {}
        set inside 0
        set number 0
        set subckt 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {[string index $line 0] eq "+" && $inside} {
                if {![regexp {^\+\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]
                        || ![clampsize::plain_number $value]} {
                    error "$shown line $number: cannot read '[string range $line 0 80]'"
                }
                if {[dict exists $parameters $name]} {
                    error "$shown gives $name twice"
                }
                dict set parameters $name $value
                continue
            }
            set inside 0
            if {[regexp -nocase {^\.model\s+(\S+)\s+rc_clamp$} $line -> model]} {
                lappend models $model
                set inside 1
            } elseif {[regexp -nocase {^\.subckt\s+(\S+)\s+VDD\s+VSS$} $line -> name] && $name eq $cell} {
                set subckt 1
            } elseif {[regexp -nocase {^N\S*\s+VDD\s+VSS\s+timer\s+gate\s+(\S+)$} $line -> model]} {
                lappend instances $model
            }
        }
        if {!$subckt} {
            error "$shown: no .subckt $cell VDD VSS"
        }
        if {[llength $models] != 1} {
            error "$shown: expected one .model of rc_clamp, found [llength $models]"
        }
        if {$instances ne $models} {
            error "$shown: expected one instance of [lindex $models 0] on VDD, VSS, timer and gate, found [llength $instances]"
        }
        dict for {name value} $parameters {
            if {$name ni $declared} {
                error "$shown: $source declares no parameter $name"
            }
        }
        foreach name $declared {
            if {![dict exists $parameters $name]} {
                error "$shown has no value of the parameter $name of $source"
            }
        }
        check_after model schematic
        return $parameters
    }

    # Rows of the view's parameters: {scalars devices}, scalars as
    # {name value unit words}, devices as {suffix unit words values...}
    # in the order of model_devices
    proc model_rows {parameters} {
        variable model_words
        variable model_devices
        variable device_words
        variable generator
        set scalars {}
        set grid {}
        set suffixes {}
        dict for {name value} $parameters {
            if {[dict exists $model_words $name]} {
                lassign [dict get $model_words $name] unit words
                lappend scalars [list $name $value $unit $words]
                continue
            }
            if {![regexp {^([a-z]+)_([a-z0-9]+)$} $name -> device suffix]
                    || ![dict exists $model_devices $device] || ![dict exists $device_words $suffix]} {
                error "the parameter $name of [shown model] has no description in $generator"
            }
            dict set grid $suffix $device $value
            if {$suffix ni $suffixes} {
                lappend suffixes $suffix
            }
        }
        set devices {}
        foreach suffix $suffixes {
            lassign [dict get $device_words $suffix] unit words
            set row [list $suffix $unit $words]
            foreach device [dict keys $model_devices] {
                if {![dict exists $grid $suffix $device]} {
                    error "[shown model] has no ${device}_$suffix"
                }
                lappend row [dict get $grid $suffix $device]
            }
            lappend devices $row
        }
        return [list $scalars $devices]
    }

    # make compare-va's table: its date and commit, one record a figure,
    # the reasons of figures that could not be judged, and its result line
    proc read_compare {limits} {
        set shown [shown compare]
        set lines [split [read_text [need compare]] \n]
        if {![regexp {^Generated by sim/compare_va\.tcl \(`make compare-va`\) on (\d{4}-\d\d-\d\d \d\d:\d\d UTC) from commit ([0-9a-f]+(\+changes)?)\.$} \
                [lindex $lines 0] -> date commit]} {
            error "$shown: the first line names no date and commit of its run, found '[string range [lindex $lines 0] 0 80]'"
        }
        set header {figure unit schematic model difference tolerance verdict}
        set records {}
        set reasons {}
        set results {}
        set seen 0
        set number 0
        foreach line $lines {
            incr number
            if {[regexp {^Result: `(.*)`$} $line -> result]} {
                lappend results $result
                continue
            }
            if {[regexp {^- (\S+): (.+)$} $line -> name reason]} {
                dict set reasons $name $reason
                continue
            }
            if {![string match |* $line]} continue
            set cells [lmap cell [split [string trim [string trim $line] |] |] {string trim $cell}]
            if {!$seen} {
                if {$cells ne $header} {
                    error "$shown: expected the header [join $header {, }], found '[string range $line 0 80]'"
                }
                set seen 1
                continue
            }
            if {[regexp {^-+$} [lindex $cells 0]]} continue
            if {[llength $cells] != [llength $header]} {
                error "$shown line $number: garbled row '[string range $line 0 80]'"
            }
            set record {}
            foreach key $header cell $cells {
                dict set record $key $cell
            }
            set verdict [dict get $record verdict]
            set judged [expr {$verdict in {pass miss}}]
            if {$verdict ni {pass miss error info}} {
                error "$shown line $number: [dict get $record figure] has the verdict '$verdict'"
            }
            foreach key {schematic model difference} {
                set value [dict get $record $key]
                if {![clampsize::plain_number $value] && ($judged || $value ne "-")} {
                    error "$shown line $number: the $key of [dict get $record figure] is '$value', not a number"
                }
            }
            if {[dict exists $records [dict get $record figure]]} {
                error "$shown gives [dict get $record figure] twice"
            }
            dict set records [dict get $record figure] $record
        }
        if {!$seen} {
            error "$shown: no table with the header [join $header {, }]"
        }

        set expected [lmap row [compare_va::figures [compare_va::ramp_limit $limits]] {dict get $row name}]
        lappend expected $compare_va::timed.wall_s
        foreach name $expected {
            if {![dict exists $records $name]} {
                error "$shown has no row of $name"
            }
        }
        foreach name [dict keys $records] {
            if {$name ni $expected} {
                error "$shown: $name is no figure of make compare-va"
            }
        }
        if {[llength $results] != 1} {
            error "$shown: expected one result line, found [llength $results]"
        }
        set result [lindex $results 0]
        set follows [compare_va::last_line [lmap record [dict values $records] {
            dict create name [dict get $record figure] verdict [dict get $record verdict]
        }]]
        if {$result ne $follows} {
            error "$shown: its result '$result' does not follow from its table, which gives '$follows'"
        }
        check_after compare schematic
        check_after compare model
        return [dict create date $date commit $commit records $records reasons $reasons result $result]
    }

    # Records {bench corner figure value limit verdict} of make cross
    proc read_cross {} {
        set shown [shown cross]
        set lines [split [string trim [read_text [need cross]]] \n]
        set header [join {bench corner figure value limit verdict} \t]
        if {[lindex $lines 0] ne $header} {
            error "$shown: expected the header '[string map {\t " "} $header]', found '[string range [lindex $lines 0] 0 80]'"
        }
        set records {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [split $line \t]
            lassign $fields bench corner figure value limit verdict
            if {[llength $fields] != 6 || $verdict ni {pass miss failed}
                    || ($verdict ne "failed" && ![clampsize::plain_number $value])} {
                error "$shown line $number: garbled line '[string range $line 0 80]'"
            }
            lappend records [dict create bench $bench corner $corner figure $figure value $value limit $limit verdict $verdict]
        }
        if {![llength $records]} {
            error "$shown holds no run"
        }
        check_newer cross
        return $records
    }

    # Per bench of make cross: row, runs, counts of each verdict and the worst run
    proc cross_summary {records rows} {
        variable cross_benches
        set summary {}
        dict for {bench setup} $cross_benches {
            set row [row_named $rows [dict get $setup row]]
            set words [dict get {max "at most" min "at least"} [dict get $row sense]]
            set expected [string trim "$words [dict get $row limit] [dict get $row unit]"]
            set pairs {}
            set verdicts {pass 0 miss 0 failed 0}
            set figure ""
            set names {}
            foreach record $records {
                if {[dict get $record bench] ne $bench} continue
                lappend names [dict get $record corner]
                if {[dict get $record limit] ne $expected} {
                    error "[shown cross]: $bench at [dict get $record corner] is judged '[dict get $record limit]', the row [dict get $row name] says '$expected'"
                }
                dict incr verdicts [dict get $record verdict]
                set figure [dict get $record figure]
                if {[dict get $record verdict] ne "failed"} {
                    lappend pairs [list [dict get $record corner] [dict get $record value]]
                }
            }
            if {$figure eq ""} {
                error "[shown cross] has no run of $bench"
            }
            set pick {}
            if {[llength $pairs]} {
                set pick [worst [dict get $row sense] $pairs]
            }
            dict set summary $bench [dict create row $row figure $figure words [dict get $setup words] \
                verdicts $verdicts worst $pick corners $names]
        }
        return $summary
    }

    # {sample value} pairs of make mc's table of one figure
    proc read_samples {name} {
        set shown [shown $name]
        set lines [split [string trim [read_text [need $name]]] \n]
        if {[lindex $lines 0] ne [join {sample seed value} \t]} {
            error "$shown: expected the header 'sample seed value', found '[string range [lindex $lines 0] 0 80]'"
        }
        set pairs {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [split $line \t]
            lassign $fields sample seed value
            if {[llength $fields] != 3 || ![string is integer -strict $sample] || ![string is integer -strict $seed]
                    || ![clampsize::plain_number $value]} {
                error "$shown line $number: garbled line '[string range $line 0 80]'"
            }
            lappend pairs [list $sample $value]
        }
        if {[llength $pairs] < 2} {
            error "$shown holds [llength $pairs] samples, too few for a sigma"
        }
        return $pairs
    }

    proc row_named {rows name} {
        foreach row $rows {
            if {[dict get $row name] eq $name} {
                return $row
            }
        }
        error "the limits have no row $name"
    }

    # A block with a Verilog-A view has its netlist among the inputs
    proc has_view {} {
        variable inputs
        return [dict exists $inputs model]
    }

    # A block compared with the other 3.3 V clamps has the stack's sign-off among the inputs
    proc has_comparison {} {
        variable inputs
        return [dict exists $inputs stack_values]
    }

    # All inputs of a block of the clamp topology

    proc clamp_load {} {
        variable root
        variable limits
        variable mc_figures
        set limits_path [file join $root $limits]
        set corners [read_corners $limits_path]
        set rows [read_rows $limits_path]
        set values [read_values]
        set table [read_signoff_table]
        set signoff [read_signoff]

        set judged {}
        foreach row $rows {
            set pairs [row_values $values $row]
            set status [check_worst $row $pairs $table]
            lassign [worst [dict get $row sense] $pairs] value where
            set entry [dict create row $row pairs $pairs value $value where $where status $status \
                kind [row_kind $row] verdict [verdict $row $value] margin [margin $row $value]]
            if {[row_kind $row] eq "corner"} {
                dict set entry corners [corner_worsts $values $row $corners]
            }
            lappend judged $entry
        }

        set engine [read_engine $corners]
        set devices [device_rows $engine [read_schematic]]
        set nets [net_rows]
        set cross [cross_summary [read_cross] $rows]
        set model {}
        set compare {}
        set model_table {}
        if {[has_view]} {
            set model [read_model [dict get $engine counts cell]]
            set compare [read_compare $limits_path]
            set model_table [model_rows $model]
        }

        need mc
        check_newer mc
        set mc {}
        dict for {name setup} $mc_figures {
            dict set mc $name [read_samples $name]
        }
        set dates [dict create signoff [run_date signoff] cross [run_date cross] mc [run_date mc]]
        set data [dict create corners $corners rows $rows judged $judged signoff $signoff engine $engine \
            devices $devices nets $nets cross $cross mc $mc model $model model_table $model_table compare $compare \
            dates $dates]
        if {[has_comparison]} {
            dict set data comparison [comparison_load $corners $rows $values]
            dict set data dates stack [run_date stack_signoff]
        }
        return $data
    }

    proc judged_row {data name} {
        foreach entry [dict get $data judged] {
            if {[dict get $entry row name] eq $name} {
                return $entry
            }
        }
        error "the limits have no row $name"
    }

    # Corner of the row's worst value
    proc worst_corner {data name} {
        set entry [judged_row $data $name]
        set pairs {}
        dict for {corner pick} [dict get $entry corners] {
            lappend pairs [list $corner [lindex $pick 0]]
        }
        return [lindex [worst [dict get $entry row sense] $pairs] 1]
    }

    # Standby current over temperature, worst over the corners of each
    # process: rows of {process temp value corners}
    proc standby_rows {data} {
        set entry [judged_row $data standby_current]
        set corners [dict get $data corners]
        set order {}
        set grouped {}
        set names {}
        foreach pair [dict get $entry pairs] {
            lassign $pair where value
            set corner [lindex [split $where " ,"] 0]
            if {![dict exists $corners $corner] || ![regexp {\mtemp=(\S+)} $where -> temp]} {
                error "[shown values]: standby_current at '$where' names no corner and temperature"
            }
            set process [dict get $corners $corner process]
            set key [list $process $temp]
            if {$key ni $order} {
                lappend order $key
            }
            dict lappend grouped $key [list $corner $value]
            if {![dict exists $names $process] || $corner ni [dict get $names $process]} {
                dict lappend names $process $corner
            }
        }
        set rows {}
        foreach key $order {
            lassign $key process temp
            set value [lindex [worst [dict get $entry row sense] [dict get $grouped $key]] 0]
            lappend rows [list $process $temp $value [join [dict get $names $process] ,]]
        }
        return $rows
    }

    # Waveform runs

    # The bench with each edited line replaced; every one must be found once
    proc derive_deck {source target edits} {
        if {![file readable $source]} {
            error "cannot read $source"
        }
        set lines [split [read_text $source] \n]
        dict for {line replacement} $edits {
            set found 0
            foreach existing $lines {
                if {[string trim $existing] eq $line} {
                    incr found
                }
            }
            if {$found != 1} {
                error "$source: expected the line '$line' once, found it $found times"
            }
        }
        set derived {}
        foreach line $lines {
            if {[dict exists $edits [string trim $line]]} {
                lappend derived {*}[dict get $edits [string trim $line]]
            } else {
                lappend derived $line
            }
        }
        write_text $target [join $derived \n]
        return $target
    }

    # Rows of a wrdata file with vector names, each with as many numbers as its header
    proc check_data {path} {
        if {![file readable $path]} {
            error "ngspice wrote no [file tail $path] in [file dirname $path]"
        }
        set lines [split [string trim [read_text $path]] \n]
        set columns [llength [lindex $lines 0]]
        if {[llength $lines] < 3 || $columns < 2} {
            error "$path: expected a header and rows, found [llength $lines] lines"
        }
        foreach line [lrange $lines 1 end] {
            if {[llength $line] != $columns} {
                error "$path: garbled line '[string range $line 0 80]'"
            }
            foreach word $line {
                if {![string is double -strict $word]} {
                    error "$path: '$word' is not a number"
                }
            }
        }
        return [expr {[llength $lines] - 1}]
    }

    proc run_wave {wave} {
        variable root
        variable block
        variable waves
        variable folder
        variable wr_setup
        if {![dict exists $waves $wave]} {
            error "unknown waveform run '$wave', expected one of [dict keys $waves]"
        }
        set setup [dict get $waves $wave]
        set data [clamp_load]
        set name [dict get $setup row]
        set row [dict get [judged_row $data $name] row]
        set corner [worst_corner $data $name]
        set conditions [dict get $data corners $corner]
        set parameters [dict create vdd [dict get $conditions vdd]]
        if {[dict get $setup bench] eq "hbm"} {
            if {![dict exists $row at] || ![regexp {\mhbm_kv\s*=\s*([0-9.]+)} [dict get $row at] -> level]} {
                error "the row $name names no hbm_kv"
            }
            dict set parameters hbm_kv $level
        }

        set run [file join $folder run $wave]
        file delete -force $run
        file mkdir $run
        set edits [dict merge [list {set num_threads=1} $wr_setup] [dict get $setup edits]]
        set deck [derive_deck [file join $root benches $block [dict get $setup bench].spice] \
            [file join $run deck.spice] $edits]
        set ::env(OMP_NUM_THREADS) 1
        clampsize::run_bench $deck [dict filter $conditions key process res cap temp] $parameters \
            [need extracted] $run {}
        set series [clampsize::bench_series $run [dict get $setup series]]

        if {[dict get $setup bench] eq "hbm"} {
            set files [lmap edge [dict get $series edge_uh] {format "hbm_%gu.txt" $edge}]
        } else {
            set files [list [dict get $setup bench].txt]
        }
        foreach file $files {
            check_data [file join $run $file]
        }

        set lines [list "wave\t$wave" "row\t$name" "corner\t$corner" "limit\t[dict get $row limit]" \
            "unit\t[dict get $row unit]" "files\t$files"]
        dict for {key value} $conditions {
            lappend lines "$key\t$value"
        }
        dict for {key value} $parameters {
            if {$key ne "vdd"} {
                lappend lines "$key\t$value"
            }
        }
        dict for {key values} $series {
            lappend lines "$key\t$values"
        }
        write_text [file join $run figures.tsv] [join $lines \n]\n
        return "$wave at $corner: [join [lmap {key values} $series {string cat $key " = " $values}] {, }]"
    }

    # One timed hbm run on one netlist. Its wall time, start to exit of
    # ngspice, is the runner's and judges nothing; a run that fails or
    # prints no peaks fails all the same.
    proc run_speed {name} {
        variable root
        variable block
        variable speeds
        variable speed_bench
        variable folder
        variable source
        if {![dict exists $speeds $name]} {
            error "unknown timed run '$name', expected one of [dict keys $speeds]"
        }
        set netlist [dict get $speeds $name netlist]
        set data [clamp_load]
        set corner [dict get $speed_bench corner]
        if {![dict exists $data corners $corner]} {
            error "the limits have no corner $corner for the timed runs"
        }
        set conditions [dict get $data corners $corner]
        if {$netlist eq "model"} {
            compare_va::check_inputs [path schematic] [path model] [file join $root $source]
        }

        set run [file join $folder run $name]
        file delete -force $run
        file mkdir $run
        set seconds [file join $run seconds.txt]
        set parameters [dict create vdd [dict get $conditions vdd] hbm_kv [dict get $speed_bench hbm_kv]]
        set ::env(OMP_NUM_THREADS) 1
        clampsize::run_benches [list [dict create \
            bench [file join $root benches $block [dict get $speed_bench bench].spice] \
            corner [dict filter $conditions key process res cap temp] parameters $parameters \
            netlist [need $netlist] folder $run seconds $seconds]]
        set series [clampsize::bench_series $run {edge_uh vdd_peak_v ipeak_a}]
        if {[llength [dict get $series edge_uh]] != 2} {
            error "$run: the hbm bench ran [llength [dict get $series edge_uh]] edges, expected 2"
        }
        set wall [read_seconds $seconds]

        set lines [list "wave\t$name" "netlist\t[shown $netlist]" "corner\t$corner" "seconds\t$wall"]
        dict for {key value} $conditions {
            lappend lines "$key\t$value"
        }
        lappend lines "hbm_kv\t[dict get $speed_bench hbm_kv]"
        dict for {key values} $series {
            lappend lines "$key\t$values"
        }
        write_text [file join $run figures.tsv] [join $lines \n]\n
        return "$name at $corner: $wall s, [join [lmap {key values} $series {string cat $key " = " $values}] {, }]"
    }

    proc read_seconds {path} {
        if {![file readable $path]} {
            error "no $path; the runner recorded no wall time"
        }
        set text [string trim [read_text $path]]
        if {![clampsize::plain_number $text] || $text <= 0} {
            error "$path: the wall time reads '$text', not a positive number"
        }
        return $text
    }

    proc read_wave {wave} {
        variable folder
        set path [file join $folder run $wave figures.tsv]
        if {![file readable $path]} {
            error "no $path; the waveform run $wave did not finish"
        }
        set figures {}
        foreach line [split [string trim [read_text $path]] \n] {
            set fields [split $line \t]
            if {[llength $fields] != 2} {
                error "$path: garbled line '$line'"
            }
            dict set figures {*}$fields
        }
        return $figures
    }

    # Files the plots read besides the waveform runs
    proc write_plot_data {data} {
        variable folder
        set lines [list [join {process temp value corners} \t]]
        foreach row [standby_rows $data] {
            lappend lines [join $row \t]
        }
        write_text [file join $folder standby.tsv] [join $lines \n]\n
        set row [dict get [judged_row $data standby_current] row]
        set lines [list "standby_limit\t[dict get $row limit]" "standby_unit\t[dict get $row unit]"]
        write_text [file join $folder plot.tsv] [join $lines \n]\n
    }

    # Document

    proc number {value} {
        if {abs($value) >= 1000} {
            return [format %.0f $value]
        }
        return [format %.4g $value]
    }

    proc with_unit {value unit} {
        return [string trim "[number $value] $unit"]
    }

    proc limit_words {row} {
        switch [dict get $row sense] {
            none {
                return "no limit"
            }
            range {
                set words "at least [lindex [dict get $row limit] 0] and at most [lindex [dict get $row limit] 1]"
            }
            default {
                set words "[dict get {max "at most" min "at least"} [dict get $row sense]] [dict get $row limit]"
            }
        }
        return [string trim "$words [dict get $row unit]"]
    }

    proc margin_words {entry} {
        lassign [dict get $entry margin] margin share
        if {$margin eq ""} {
            return -
        }
        set text [with_unit $margin [dict get $entry row unit]]
        if {$share ne ""} {
            append text " ([format [expr {abs($share) >= 1 ? "%.0f" : "%.2g"}] $share]%)"
        }
        return $text
    }

    proc verdict_words {entry} {
        set words [dict get $entry verdict]
        if {[dict get $entry row stretch] eq "true"} {
            append words " (stretch)"
        }
        return $words
    }

    proc table {header rows} {
        set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
        foreach row $rows {
            lappend lines "| [join $row { | }] |"
        }
        return $lines
    }

    proc series {words} {
        if {[llength $words] < 2} {
            return [join $words]
        }
        return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
    }

    proc wave_figure {waves wave key} {
        if {![dict exists $waves $wave $key]} {
            error "the waveform run $wave recorded no $key"
        }
        return [dict get $waves $wave $key]
    }

    # Sample numbers of the sign-off's mismatch values, as {sample value}
    proc signed_samples {entry} {
        set pairs {}
        foreach pair [dict get $entry pairs] {
            lassign $pair where value
            if {![regexp {\msample (\d+)$} $where -> sample]} {
                error "[shown values]: [dict get $entry row name] at '$where' names no sample"
            }
            lappend pairs [list $sample $value]
        }
        return $pairs
    }

    proc mismatch_line {figure run row stats} {
        set unit [dict get $row unit]
        set cells [list $figure $run [expr {[dict exists $stats count] ? [dict get $stats count] : "-"}]]
        foreach key {mean sigma} {
            lappend cells [expr {[dict exists $stats $key] ? [with_unit [dict get $stats $key] $unit] : "-"}]
        }
        foreach key {least greatest} {
            if {[dict exists $stats $key]} {
                lappend cells "[with_unit [dict get $stats $key] $unit] ([dict get $stats ${key}_sample])"
            } else {
                lappend cells -
            }
        }
        if {![dict exists $row name]} {
            return [concat $cells {"no row" -}]
        }
        set name [dict get $row name]
        if {[dict get $row stretch] eq "true"} {
            append name ", stretch"
        }
        set bounds [mc::judge $row $stats]
        lappend cells "[join [lmap bound $bounds {lindex $bound 0}] {; }] ($name)"
        lappend cells [expr {[llength [lsearch -all -index 1 -exact $bounds 0]] ? "miss" : "met"}]
        return $cells
    }

    # The section on the Verilog-A view
    proc view_lines {data waves} {
        variable model_devices
        variable speeds
        variable speed_bench
        variable source
        variable view_section
        set cell [dict get $data engine counts cell]
        set model [dict get $data model]
        set view [dict get $data engine view]
        set compare [dict get $data compare]
        lassign [split $clampsize::model_corner _] fit_process fit_temp
        set trips [lmap pair [dict get $view trips] {format "%s V at a VDD of %s V" [number [lindex $pair 1]] [lindex $pair 0]}]
        set lines {}

        lappend lines "## Verilog-A view" ""
        lappend lines "$source is a behavioural view of the block, for runs of a larger circuit in which the transistor-level netlist would be too slow. `make build` compiles it with OpenVAF, and bin/clampsize writes its parameters for $cell into [shown model], a subcircuit with the ports VDD and VSS and the inner nodes timer and gate, so that every bench runs on it as on the schematic. The view holds:" ""
        lappend lines "- the timer resistor, r_flat (1 + tc1 (T - tnom) + tc2 (T - tnom)^2), with the model card's tc1 and tc2, which ngspice leaves out of the transistor-level runs"
        lappend lines "- the timer capacitor, the C(v) fitted to the table of one cap_unit times its [number [dict get $model cap_units]] units, with the first stage's gates as a fixed load"
        lappend lines "- the first stage as a switch whose threshold follows VDD, a line through the trip runs of the schematic ([series $trips])"
        lappend lines "- the last stage's pull-up and pull-down and the restorer, each the fit of its device's ID table scaled by its width"
        lappend lines "- the clamp gate node, with its C(v) to VSS and its coupling to VDD, both from AC runs of the schematic"
        lappend lines "- the clamp, the fit of its ID table scaled by its width of [number [dict get $model clamp_w]] um"
        lappend lines "- the capacitance from VDD to VSS besides the gate" ""
        lappend lines "Every fit is made at $fit_process and $fit_temp C, so the view is a typical-corner view, and only its timer resistor follows temperature. It leaves out every corner other than $fit_process, the clamp's body diode, so it cannot stand for a negative zap on VDD, and mismatch." ""

        lassign [dict get $data model_table] scalars devices
        lappend lines "### Parameters" ""
        lappend lines "The parameters of [shown model] (bin/clampsize, [run_date model]), in the order of $source:" ""
        lappend lines {*}[table {parameter value unit "what it is"} [lmap row $scalars {
            lassign $row name value unit words
            list $name [number $value] $unit $words
        }]] ""
        lappend lines "The last stage, the restorer and the clamp share one closed form of ID per um of width, so their parameters are given by device, each named with the device's prefix (up_is, clamp_vt). Voltages are in the n-channel sense, and a p-channel device takes the magnitudes of VGS and VDS." ""
        set header [list parameter unit "what it is"]
        foreach {prefix words} $model_devices {
            lappend header "$words (${prefix}_)"
        }
        lappend lines {*}[table $header [lmap row $devices {
            concat [list "_[lindex $row 0]"] [lrange $row 1 2] [lmap value [lrange $row 3 end] {number $value}]
        }]] ""

        lappend lines "### Fits" ""
        lappend lines "The engine fits ln(ID) of each device over its table, C of each capacitance and the threshold as a line over VDD. The residuals below are errors in ln(ID), relative errors in C and errors in V for the threshold, with the engine's bounds (the engine's report, section $view_section). A fit past its bound is printed by bin/clampsize and makes `make compare-va` refuse the view." ""
        set rows {}
        dict for {key fit} [dict get $view fits] {
            dict with fit {
                set bounds [join [lmap {measure value} $bound {string cat "$measure $value"}] {, }]
                lappend rows [list $words $points $window $rms $largest$unit $bounds$unit [expr {$within ? "within" : "past"}]]
            }
        }
        lappend lines {*}[table {fit points window rms largest bound verdict} $rows] ""

        lappend lines "### Against the schematic" ""
        set benches {}
        foreach {run setup} $compare_va::runs {
            if {[dict get $setup bench] ni $benches} {
                lappend benches [dict get $setup bench]
            }
        }
        set records [dict get $compare records]
        set judged [lmap record [dict values $records] {expr {[dict get $record verdict] in {pass miss error} ? [dict get $record figure] : [continue]}}]
        set missed [lmap record [dict values $records] {expr {[dict get $record verdict] eq "miss" ? [dict get $record figure] : [continue]}}]
        set errors [lmap record [dict values $records] {expr {[dict get $record verdict] eq "error" ? [dict get $record figure] : [continue]}}]
        lappend lines "`make compare-va` of [dict get $compare date], from commit [dict get $compare commit], ran the [series $benches] benches at [dict get $compare_va::corner process] with res and cap [dict get $compare_va::corner res], [dict get $compare_va::corner temp] C and the specification's VDD, on the schematic and on the view. The difference is the view's value less the schematic's. The timer peaks and the wall time of its [dict get $compare_va::runs $compare_va::timed hbm_kv] kV runs are shown for information. `make compare-va` can make several of its runs at a time, so the section Speed times runs of its own." ""
        set columns {figure unit schematic model difference tolerance verdict}
        lappend lines {*}[table $columns [lmap record [dict values $records] {
            lmap column $columns {dict get $record $column}
        }]] ""
        set words "Every one of the [llength $judged] judged figures is within its tolerance."
        if {[llength $missed] || [llength $errors]} {
            set parts {}
            if {[llength $missed]} {
                lappend parts "[llength $missed] missed ([series $missed])"
            }
            if {[llength $errors]} {
                lappend parts "[llength $errors] could not be judged ([series $errors])"
            }
            set words "Of the [llength $judged] judged figures [join $parts { and }], so the view does not stand for the schematic there."
        }
        lappend lines "$words The run ended in `[dict get $compare result]`." ""
        if {[dict size [dict get $compare reasons]]} {
            dict for {name reason} [dict get $compare reasons] {
                lappend lines "- $name: $reason"
            }
            lappend lines ""
        }

        lappend lines "### Speed" ""
        set first [dict get $waves [lindex [dict keys $speeds] 0]]
        set kv [wave_figure $waves [lindex [dict keys $speeds] 0] hbm_kv]
        set edges [wave_figure $waves [lindex [dict keys $speeds] 0] edge_uh]
        lappend lines "`make datasheet` ran the hbm bench at $kv kV, with both edges, at [dict get $first corner] ([dict get $first temp] C, VDD [dict get $first vdd] V) once on each of three netlists: the view, the schematic and the extracted netlist of the sign-off, which the waveform runs above use. Each run is one single-threaded ngspice, and the three went one at a time after the waveform runs. The wall time is the runner's, from the start of ngspice to its exit, so it includes reading the kit's models." ""
        set base [wave_figure $waves [lindex [dict keys $speeds] 0] seconds]
        set rows {}
        set ratios {}
        dict for {name setup} $speeds {
            set seconds [wave_figure $waves $name seconds]
            set ratio [expr {$seconds / $base}]
            lappend ratios [format %.3g $ratio]
            set row [list [dict get $setup words] [wave_figure $waves $name netlist] "[format %.3g $seconds] s" [format %.3g $ratio]]
            foreach peak [wave_figure $waves $name vdd_peak_v] {
                lappend row "[number $peak] V"
            }
            lappend rows $row
        }
        lappend lines {*}[table [concat {netlist file "wall time" "relative to the view"} [lmap edge $edges {string cat "peak VDD, $edge uH"}]] $rows] ""
        lappend lines "The reader does not know how many cores the machine had nor what else ran on it, so only the ratio carries over: the [series [lmap {name setup} $speeds {dict get $setup words}]] took time in the ratio [join $ratios { : }]. The timing is information only and judges nothing." ""
        return $lines
    }

    # Faults caught by name, and those not caught with their status
    proc fault_words {faults} {
        set caught [lmap item $faults {expr {[dict get $item status] eq "pass" ? [dict get $item name] : [continue]}}]
        set missed [lmap item $faults {expr {[dict get $item status] eq "pass" ? [continue] : "[dict get $item name] ([dict get $item status])"}}]
        set words "[llength $caught] of [llength $faults] planted faults caught"
        if {[llength $caught]} {
            append words ": [join $caught {, }]"
        }
        if {[llength $missed]} {
            append words ". Not caught: [join $missed {, }]"
        }
        return $words
    }

    # Values that several sections of clamp_1v2 use
    proc clamp_common {data} {
        variable command
        variable makers
        set dates [dict get $data dates]
        set engine [dict get $data engine]
        return [dict create dates $dates signoff [dict get $data signoff] corners [dict get $data corners] \
            engine $engine counts [dict get $engine counts] cell [dict get $engine counts cell] \
            signed "`signoff run`, [dict get $dates signoff]" datasheet $command \
            cross_command [dict get $makers cross] mc_command [regsub { RUNS=N$} [dict get $makers mc] {}]]
    }

    # The document: the block's sections in order, each a list of lines
    proc render {data commit waves} {
        variable sections
        variable topology
        set context [dict merge [${topology}_common $data] [dict create commit $commit waves $waves]]
        set lines {}
        foreach section $sections {
            lappend lines {*}[section_$section $data $context]
        }
        return [join $lines \n]\n
    }

    # DRC, LVS, extraction and faults rows of a sign-off report, each result
    # in the words that the given proc makes of its items
    proc check_rows {signoff words} {
        set rows {}
        foreach {name check} {DRC drc LVS lvs extraction pex} {
            lappend rows [list $name [dict get $signoff checks $check status] [$words $signoff $check]]
        }
        lappend rows [list faults [dict get $signoff checks faults status] [fault_words [dict get $signoff checks faults items]]]
        return $rows
    }

    # A row's worst figure at each corner, a dash where the row leaves the
    # corner out and "miss" after a figure past the limit
    proc corner_cells {entry row corners} {
        set cells {}
        dict for {corner -} $corners {
            if {![dict exists $entry corners $corner]} {
                lappend cells -
                continue
            }
            set value [lindex [dict get $entry corners $corner] 0]
            set text [number $value]
            if {[verdict $row $value] eq "miss"} {
                append text " miss"
            }
            lappend cells $text
        }
        return $cells
    }

    proc section_opening {data context} {
        variable generator
        variable makers
        variable made_of
        dict with context {}
        set vdds [lsort -unique [lmap {name corner} $corners {dict get $corner vdd}]]
        set stages [llength [dict get $counts inv_unit]]
        set lines {}
        set sources [list "the `signoff run` of [dict get $dates signoff]" "the `$cross_command` run of [dict get $dates cross]" \
            "the `$mc_command` run of [dict get $dates mc]"]
        if {[has_view]} {
            lappend sources "the `make compare-va` run of [dict get $data compare date]"
        }
        if {[has_comparison]} {
            lappend sources "the `[dict get $makers stack_signoff]` of [dict get $dates stack]" \
                "the runs of `$datasheet` of [join [comparison_dates $waves] { and }]"
        }
        lappend lines "Generated by `$datasheet` with $generator from commit $commit, from [series $sources]. Edit the generator, not this file." ""
        lappend lines "# $cell datasheet" ""
        lappend lines "$cell is an RC-triggered ESD supply clamp with a level restorer, placed between VDD and VSS of a [join $vdds { or }] V supply on SKY130A. It is made of $made_of and needs no bias or enable." ""
        set chain [expr {$stages == 1 ? "The inverter" : "The chain of $stages inverters"}]
        lappend lines "A fast edge on VDD, such as an HBM discharge into the unpowered chip, finds the timer node low, because the timer capacitor holds it at VSS. $chain then drives the clamp gate high, and the wide nfet clamp carries the discharge from VDD to VSS. The timer node charges through the timer resistor, and once it passes the inverter's switching threshold the clamp turns off again. A power-up ramp is slow enough for the timer node to follow VDD, so the clamp stays off. In normal operation the clamp gate is low, and the restorer, a small pfet from VDD to the timer node gated by the clamp gate, holds the timer node at VDD against leakage across the capacitor." ""
        if {[has_view]} {
            lappend lines "Besides its schematic and layout, the block has a Verilog-A view for faster runs at the typical corner, which the section Verilog-A view describes." ""
        }
        if {[has_comparison]} {
            lappend lines "It does the job of stack_clamp_3v3 without a stack, and the section Against the other 3.3 V clamps compares the two point by point, with the kit's own clamp for a high-voltage rail beside them." ""
        }
        return $lines
    }

    proc section_devices {data context} {
        dict with context {}
        set lines {}
        lappend lines "## Devices" ""
        lappend lines "The sizes below are the engine's sizing (bin/clampsize), in whole leaf cells of layout/leaf, and the layout arrays the same leaves. LVS of the sign-off: [check_text $signoff lvs]. Nets are given as drain, gate, source and body, and the last column gives what set each size, as the engine's report states it." ""
        lappend lines {*}[table {part device nets size "leaf cells" "set by"} [dict get $data devices]] ""
        return $lines
    }

    proc section_nets {data context} {
        dict with context {}
        set lines {}
        set inner [lmap row [dict get $data nets] {expr {[lindex $row 1] eq "port" ? [continue] : "v(xdut.[lindex $row 0])"}}]
        lappend lines "## Ports and nets" ""
        lappend lines "The inner nets are labelled in the layout, so a bench can probe them on the extracted netlist as [series $inner]." ""
        lappend lines {*}[table {net kind connects} [dict get $data nets]] ""
        return $lines
    }

    proc section_signoff {data context} {
        dict with context {}
        set lines {}
        lappend lines "## Sign-off" ""
        lappend lines "The figures of this section and the next come from the $signed, which judged the extracted layout and ended in SIGNOFF [dict get $signoff verdict]." ""
        lappend lines {*}[table {check status result} [check_rows $signoff check_text]] ""
        lappend lines "Every row is judged at the corners of the specification:" ""
        lappend lines {*}[table {corner process "res and cap" temperature VDD} [corner_rows $corners]] ""
        return $lines
    }

    proc section_specification {data context} {
        dict with context {}
        set lines {}
        lappend lines "## Specification" ""
        lappend lines "Every row must hold at every corner after extraction, and stretch rows gate nothing. The worst figure is the one furthest toward the limit over the row's corners, temperatures, HBM edges or samples, and the margin is its distance from the limit, with its share of the limit." ""
        set rows {}
        foreach stretch {false true} {
            foreach entry [dict get $data judged] {
                set row [dict get $entry row]
                if {[dict get $row stretch] ne $stretch} continue
                lappend rows [list [dict get $row name] [dict get $row about] [limit_words $row] \
                    [with_unit [dict get $entry value] [dict get $row unit]] [dict get $entry where] \
                    [margin_words $entry] [verdict_words $entry]]
            }
        }
        lappend lines {*}[table {row about limit worst where margin verdict} $rows] ""

        lappend lines "### Worst figure at each corner" ""
        set notes {}
        set hbm_rows {}
        set rows {}
        foreach entry [dict get $data judged] {
            if {[dict get $entry kind] ne "corner"} continue
            set row [dict get $entry row]
            set name [dict get $row name]
            if {[dict get $row stretch] eq "true"} {
                append name " (stretch)"
            }
            lappend rows [concat [list $name [limit_words $row]] [corner_cells $entry $row $corners]]
            if {[dict exists $row at] && [regexp {\mtemp\s*=\s*\[([^\]]*)\]} [dict get $row at] -> temps]} {
                set temps [lmap temp [split $temps ,] {string trim $temp}]
                lappend notes "The [dict get $row name] row runs every corner at [series $temps] C in place of the corner's own temperature, so the corners of one process and res read alike, and each cell gives the worst of them."
            }
            if {[string match hbm.* [dict get $row figure]]} {
                lappend hbm_rows [dict get $row name]
                set per [expr {[llength [dict get $entry pairs]] / max(1, [dict size [dict get $entry corners]])}]
            }
        }
        if {[llength $hbm_rows]} {
            lappend notes "The hbm bench prints its peak once for each HBM edge, so [series $hbm_rows] hold $per figures at each corner, and each cell gives the higher."
        }
        lappend lines {*}[table [concat row limit [dict keys $corners]] $rows] ""
        lappend lines "[join $notes { }] A dash marks a corner that the row leaves out." ""
        return $lines
    }

    proc section_standby {data context} {
        dict with context {}
        set lines {}
        lappend lines "### Standby current over temperature" ""
        set standby [standby_rows $data]
        set temps {}
        set processes {}
        foreach row $standby {
            lassign $row process temp value names
            if {$temp ni $temps} {
                lappend temps $temp
            }
            dict set processes $process $names
            dict set grid $process $temp $value
        }
        set unit [dict get [judged_row $data standby_current] row unit]
        set rows {}
        dict for {process names} $processes {
            set cells [list "$process ([string map {, {, }} $names])"]
            foreach temp $temps {
                lappend cells [expr {[dict exists $grid $process $temp] ? [number [dict get $grid $process $temp]] : "-"}]
            }
            lappend rows $cells
        }
        lappend lines "The supply current of the latched block in uA, the worst over the corners of each process ($signed):" ""
        lappend lines {*}[table [concat process [lmap temp $temps {string cat $temp " C"}]] $rows] ""
        lappend lines "!\[Standby current over temperature at each process corner\]($cell/standby.png)" ""
        return $lines
    }

    proc section_on_time {data context} {
        dict with context {}
        set lines {}
        set plan [dict get $engine on_time]
        set on_entry [judged_row $data on_time]
        set plan_corner [dict get $plan corner]
        set simulated [lindex [dict get $on_entry corners $plan_corner] 0]
        set hot [dict get $corners $plan_corner temp]
        set on_row [dict get $on_entry row]
        lappend lines "## On-time to plan with" ""
        set drift [expr {$hot > 27 ? "lower, so every simulated on-time at $plan_corner reads long" : "higher, so every simulated on-time at $plan_corner reads short"}]
        lappend lines "ngspice leaves out the temperature coefficient of res_xhigh_po (its tc1), so the simulated R of the timer resistor is the same at every temperature. At $hot C the model card's R is $drift. The engine applies the model card's R in its closing runs, and its on-time at $plan_corner is the one to plan with, against [limit_words $on_row]:" ""
        lappend lines {*}[table [list "on-time at $plan_corner" value "made by"] [list \
            [list "engine, model card's R, on the schematic with the engine's bus model" "[number [dict get $plan value]] us" "the engine's report ([dict get $plan where])"] \
            [list "simulated, R without tc1, on the extracted block" [with_unit $simulated [dict get $on_row unit]] $signed]]] ""
        set cross_step [dict get $data cross step worst]
        lappend lines "The shortest simulated on-time of the sign-off is [with_unit [dict get $on_entry value] [dict get $on_row unit]] at [dict get $on_entry where], and that of `$cross_command` [with_unit [lindex $cross_step 0] [dict get $on_row unit]] at [lindex $cross_step 1] ([dict get $dates cross]). Both leave tc1 out as well, which makes the cold on-times read short and the hot ones long." ""
        if {[has_view]} {
            set model [dict get $data model]
            set compare [dict get $data compare]
            set view_on_time [dict get $compare records step.on_time_us]
            lappend lines "The timer R of the Verilog-A view carries the model card's temperature coefficient (tc1 of [number [dict get $model tc1]] /C and tc2 of [number [dict get $model tc2]] /C2 from [number [dict get $model tnom]] C), so the view's on-time falls with temperature as the model card's R does. Every other part of the view is fitted at [lindex [split $clampsize::model_corner _] 0] and [lindex [split $clampsize::model_corner _] 1] C, so the view is still a typical corner. [expr {[clampsize::plain_number [dict get $view_on_time model]] ? "Its on-time of [dict get $view_on_time model] us at [dict get $compare_va::corner process] against the schematic's [dict get $view_on_time schematic] us (`make compare-va`, [dict get $compare date]) is no figure to plan with, and the" : "The"}] figure to plan with stays the engine's at $plan_corner (DR17 of the design review)." ""
        }
        return $lines
    }

    proc section_hbm {data context} {
        dict with context {}
        set lines {}
        lappend lines "## HBM discharge" ""
        lappend lines "The hbm bench discharges the specification's HBM network into VDD of the unpowered block, with VSS grounded, once with each series inductance, which gives the slow and the fast edge of the standard's window. For the plot below, `$datasheet` ran it again at the corner of each row's highest sign-off peak, on the signed-off extracted netlist with the same models, one single-threaded ngspice run for each level." ""
        set predicted [dict get $engine predicted]
        set rows {}
        set remarks {}
        foreach wave {hbm_2kv hbm_4kv} {
            set name [wave_figure $waves $wave row]
            set corner [wave_figure $waves $wave corner]
            set entry [judged_row $data $name]
            set currents [dict get $predicted hbm_current_a $name]
            foreach edge [wave_figure $waves $wave edge_uh] peak [wave_figure $waves $wave vdd_peak_v] \
                    current [wave_figure $waves $wave ipeak_a] {
                set closed -
                dict for {inductance value} $currents {
                    if {abs($inductance - $edge) < 1e-9} {
                        set closed "[number $value] A"
                    }
                }
                lappend rows [list $name "[wave_figure $waves $wave hbm_kv] kV" $corner "$edge uH" "[number $peak] V" "[number $current] A" $closed]
            }
            lassign [dict get $predicted peak_worst $name] engine_peak engine_where
            lappend remarks "For $name the sign-off's highest peak at $corner is [with_unit [lindex [dict get $entry corners $corner] 0] [dict get $entry row unit]], and the engine's closing runs on the schematic with its bus model predicted [number $engine_peak] V at [lindex $engine_where 0], [lindex $engine_where 1] uH."
        }
        lappend lines {*}[table {row level corner edge "peak VDD" "peak current" "closed form, into a short"} $rows] ""
        lappend lines "The closed-form current is the engine's, for the network discharged into a short. [join $remarks { }]" ""
        lappend lines "!\[HBM discharge at the worst corner: VDD and current, both levels and both edges\]($cell/hbm.png)" ""
        return $lines
    }

    proc section_step_ramp {data context} {
        dict with context {}
        set lines {}
        set step_entry [judged_row $data on_time]
        set step_corner [wave_figure $waves step corner]
        set ramp_entry [judged_row $data ramp_clamp_current]
        set ramp_corner [wave_figure $waves ramp corner]
        lappend lines "## Supply step and power-up ramp" ""
        lappend lines "The step bench raises VDD with a fast edge from a stiff source, and the on-time is the time the clamp gate spends above half the supply. `$datasheet` ran it at $step_corner, the corner of the shortest on-time in the sign-off, and measured [with_unit [wave_figure $waves step on_time_us] us] (sign-off: [with_unit [lindex [dict get $step_entry corners $step_corner] 0] [dict get $step_entry row unit]])." ""
        lappend lines "!\[Supply step at $step_corner with the on-time marked\]($cell/step.png)" ""
        lappend lines "The ramp bench raises VDD as slowly as a power-up and takes the whole supply current, which bounds the clamp current from above. At $ramp_corner, the corner of the highest peak in the sign-off, the run of `$datasheet` peaked at [with_unit [wave_figure $waves ramp clamp_peak_ma] mA] (sign-off: [with_unit [lindex [dict get $ramp_entry corners $ramp_corner] 0] [dict get $ramp_entry row unit]], [limit_words [dict get $ramp_entry row]])." ""
        lappend lines "!\[Power-up ramp at $ramp_corner: supply current\]($cell/ramp.png)" ""
        return $lines
    }

    proc section_mismatch {data context} {
        dict with context {}
        set lines {}
        variable mc_figures
        set rows {}
        set places [mismatch_places $data]
        foreach entry [dict get $data judged] {
            if {[dict get $entry kind] ne "mismatch"} continue
            set row [dict get $entry row]
            if {[dict get $row statistic] eq "worst"} {
                set stats [mc::statistics [signed_samples $entry]]
            } else {
                set stats [dict create [dict get $row statistic] [dict get $entry value]]
            }
            lappend rows [mismatch_line [dict get $row figure] $signed $row $stats]
        }
        dict for {name setup} $mc_figures {
            if {[dict get $setup row] eq ""} {
                set row [dict create unit [dict get $setup unit]]
            } else {
                set row [dict get [judged_row $data [dict get $setup row]] row]
            }
            lappend rows [mismatch_line "[dict get $setup bench].[dict get $setup figure]" \
                "`$mc_command`, [dict get $dates mc]" $row [mc::statistics [dict get $data mc $name]]]
        }
        lappend lines "## Mismatch" ""
        lappend lines "Device mismatch runs at [series [lsort -unique $places]] only, on the extracted block. The sign-off draws its own samples, and `$mc_command` draws its samples with fixed seeds on its own extraction of the layout." ""
        lappend lines {*}[table {figure run samples mean sigma "least (sample)" "greatest (sample)" "row" met} $rows] ""
        lappend lines "!\[On-time over the mismatch samples of make mc\]($cell/on_time_mismatch.png)" ""
        lappend lines "!\[Switching threshold over the mismatch samples of make mc\]($cell/trip_mismatch.png)" ""
        return $lines
    }

    # Corners of the mismatch rows, with their temperatures
    proc mismatch_places {data} {
        set places {}
        foreach entry [dict get $data judged] {
            if {[dict get $entry kind] ne "mismatch"} continue
            foreach corner [toml_words [dict get $entry row corners]] {
                lappend places "$corner ([dict get $data corners $corner temp] C)"
            }
        }
        return $places
    }

    # Processes, res and temperatures of the make cross runs, in the order first met
    proc cross_axes {cross} {
        set processes {}
        set resistances {}
        set temps {}
        dict for {bench summary} $cross {
            foreach name [dict get $summary corners] {
                lassign [split $name _] process res temp
                foreach {list value} [list processes $process resistances $res temps [string map {m -} $temp]] {
                    if {$value ni [set $list]} {
                        lappend $list $value
                    }
                }
            }
        }
        return [list $processes $resistances $temps]
    }

    proc section_cross {data context} {
        dict with context {}
        set lines {}
        set cross [dict get $data cross]
        set rows {}
        set total 0
        set bad 0
        dict for {bench summary} $cross {
            set row [dict get $summary row]
            set verdicts [dict get $summary verdicts]
            set runs [tcl::mathop::+ {*}[dict values $verdicts]]
            incr total $runs
            incr bad [expr {$runs - [dict get $verdicts pass]}]
            set words [expr {[dict get $verdicts pass] == $runs ? "all pass" :
                "[dict get $verdicts miss] missed, [dict get $verdicts failed] failed"}]
            lassign [dict get $summary worst] value corner
            if {$value eq ""} {
                set value -
                set corner -
            } else {
                set value [with_unit $value [dict get $row unit]]
            }
            lappend rows [list $bench [dict get $summary words] [dict get $row name] [limit_words $row] $runs $value $corner $words]
        }
        set signed_processes {}
        dict for {name corner} $corners {
            if {[dict get $corner process] ni $signed_processes} {
                lappend signed_processes [dict get $corner process]
            }
        }
        lassign [cross_axes $cross] cross_processes cross_res cross_temps
        lappend lines "## Other corners" ""
        lappend lines "The sign-off runs [series $signed_processes]. `$cross_command` ([dict get $dates cross]) ran the [series [lsort -unique [lmap bench [dict keys $cross] {lindex [split $bench _] 0}]]] benches on the extracted block at [series $cross_processes] with res and cap both [join $cross_res { or }], at [series $cross_temps] C, where the first inverter's threshold is highest and the restorer is hardest to engage. A cross corner is named process_res_temperature, so fs_high_m40 is fs with res and cap high at -40 C. The leak bench ran once more with twice the specification's leak, and is judged against the same row." ""
        lappend lines {*}[table {bench figure row limit runs worst corner verdict} $rows] ""
        lappend lines "[expr {$bad ? "$bad of $total runs missed or failed." : "Every one of the $total runs meets its row."}] The figures of every run are in the document \"$cell at sf and fs\"." ""
        return $lines
    }

    proc section_area {data context} {
        dict with context {}
        set lines {}
        set area [judged_row $data area]
        set layout [dict get $engine layout]
        lappend lines "## Area" ""
        lappend lines "The tiled block measures [dict get $layout box] (the engine's report, section Layout), and the sign-off takes [with_unit [dict get $area value] [dict get $area row unit]] from its bounding box, [limit_words [dict get $area row]] ($signed). The leaf cells alone take [with_unit [dict get $engine leaf_area] um2], and the rest holds the wiring, the trunks and the guard ring." ""
        return $lines
    }

    proc section_view {data context} {
        dict with context {}
        set lines {}
        lappend lines {*}[view_lines $data $waves]
        return $lines
    }

    proc section_not_run {data context} {
        dict with context {}
        set cross [dict get $data cross]
        set plan_corner [dict get $engine on_time corner]
        set cross_processes [lindex [cross_axes $cross] 0]
        set places [mismatch_places $data]
        set lines {}
        set signed_benches [lsort -unique [lmap row [dict get $data rows] {lindex [split [dict get $row figure] .] 0}]]
        set crossed [lsort -unique [lmap bench [dict keys $cross] {lindex [split $bench _] 0}]]
        set uncrossed [lmap bench $signed_benches {expr {$bench in $crossed || $bench eq $cell ? [continue] : $bench}}]
        lappend lines "## Not run" ""
        lappend lines "- No CDM, TLP, latch-up or system-level ESD run, and no HBM pulse of the other polarity or between other pins. The hbm bench discharges into VDD alone, with VSS grounded."
        lappend lines "- No check of the current density in the clamp and its metal during the HBM pulse, nor of the clamp's breakdown."
        if {[has_view]} {
            lappend lines "- Every simulated figure of the schematic and the extracted block leaves out the timer resistor's tc1, as the section On-time to plan with explains. The engine's on-time at $plan_corner includes it, and so does the Verilog-A view, which ran at [dict get $compare_va::corner temp] C only."
            lappend lines "- The Verilog-A view is judged against the schematic alone, at [dict get $compare_va::corner process] and [dict get $compare_va::corner temp] C in `make compare-va`. It never ran at another corner, with mismatch or under a negative zap, and no bench of the sign-off runs on it."
        } else {
            lappend lines "- Every simulated figure of the schematic and the extracted block leaves out the timer resistor's tc1, as the section On-time to plan with explains. The engine's on-time at $plan_corner includes it."
        }
        lappend lines "- [series $cross_processes] run only in `$cross_command`, with the [series $crossed] benches. The [series $uncrossed] benches never ran there."
        lappend lines "- Mismatch runs only at [series [lsort -unique $places]], in the sign-off and in `$mc_command`."
        set notes [dict get $signoff checks drc notes]
        if {[llength $notes]} {
            lappend lines "- DRC of the sign-off: [join $notes {; }]."
        }
        set skipped {}
        dict for {check result} [dict get $signoff checks] {
            if {[dict get $result status] eq "n/a"} {
                lappend skipped "$check ([join [dict get $result notes] {; }])"
            }
        }
        if {[llength $skipped]} {
            lappend lines "- Not applicable in the sign-off: [join $skipped {, }]."
        }
        lappend lines "- The engine's figures (its on-time, predicted peaks and currents) come from its own runs on the schematic with its bus model, not from the extracted block."
        lappend lines "- Each waveform plot shows one corner."
        if {[has_comparison]} {
            lappend lines "- The kit's clamp ran on its schematic alone, at the sign-off's corners, with the hbm, step and leak benches and an op of the standby bench. It never ran with mismatch, at sf or fs, or with its layout's wiring."
        }
        lappend lines "- Nothing here was measured on silicon."
        return $lines
    }

    # Commit of the tree, with +changes when anything but the datasheet differs from it
    proc source_state {} {
        variable root
        variable output
        variable plots
        if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
            error "git rev-parse failed: $commit"
        }
        if {[catch {exec git -C $root status --porcelain -- . ":(exclude)$output" ":(exclude)$plots"} changes]} {
            error "git status failed: $changes"
        }
        return [expr {$changes eq "" ? $commit : "$commit+changes"}]
    }

    # stack_clamp_3v3

    # The layout that the sign-off configuration names, "" for none
    proc config_layout {} {
        variable root
        variable config
        variable block
        set path [file join $root $config]
        if {![file readable $path]} {
            error "$config: cannot read the sign-off configuration"
        }
        set inside 0
        set found {}
        foreach line [split [read_text $path] \n] {
            set line [string trim $line]
            if {[regexp {^\[+([^\]]+)\]+$} $line -> name]} {
                set inside [expr {$name eq "library"}]
                continue
            }
            if {$inside && [regexp {^layout\s*=\s*(.*?)\s*(#.*)?$} $line -> value]} {
                if {![regexp {^"([^"]*)"$} $value -> value]} {
                    error "$config: cannot read the layout '$value'"
                }
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            error "$config: expected one layout in \[library\], found [llength $found]"
        }
        return [string map [list "{cell}" $block] [lindex $found 0]]
    }

    # The netlist that the sign-off simulated: the extracted one once a
    # layout is named, the engine's schematic before
    proc signed_netlist {layout} {
        return [expr {$layout eq "" ? "schematic" : "extracted"}]
    }

    # The sign-off's report. Every file it records must be unchanged, and it
    # must record the schematic, and the layout once one is named.
    proc read_stack_signoff {layout} {
        set needed [list [shown schematic]]
        if {$layout ne ""} {
            lappend needed [shown layout]
        }
        return [read_recorded_signoff signoff $needed]
    }

    # A sign-off report under the input NAME that records the files of
    # NEEDED, every file it records unchanged since
    proc read_recorded_signoff {name needed} {
        variable root
        variable base
        variable makers
        set shown [shown $name]
        set text [read_text [need $name]]
        if {[catch {json::json2dict $text} report]} {
            error "$shown: not JSON ($report)"
        }
        foreach key {verdict checks inputs} {
            if {[catch {dict exists $report $key} found] || !$found} {
                error "$shown: no $key"
            }
        }
        foreach check {drc lvs pex spec faults} {
            if {![dict exists $report checks $check status]} {
                error "$shown: no $check check with its status"
            }
        }
        foreach check {spec faults} {
            if {![dict exists $report checks $check items]} {
                error "$shown: no $check check with its items"
            }
        }
        foreach key $needed {
            if {![dict exists $report inputs $key]} {
                error "$shown does not record $key among its inputs"
            }
        }
        set date [run_date $name]
        dict for {key sha} [dict get $report inputs] {
            set path [file join [expr {[string match build/* $key] ? $base : $root}] $key]
            if {![file isfile $path]} {
                error "$key, which the sign-off run of $date read, is missing"
            }
            if {[sha2::sha256 -hex -file $path] ne $sha} {
                error "$key has changed since the sign-off run of $date; run [dict get $makers $name] again"
            }
        }
        return $report
    }

    # Words of a check: its items, or its notes when it has none
    proc check_words {report check} {
        set items [dict get $report checks $check items]
        if {[llength $items]} {
            return [join [lmap item $items {dict get $item text}] "; "]
        }
        if {[dict exists $report checks $check notes]} {
            return [join [dict get $report checks $check notes] "; "]
        }
        return ""
    }

    # Values of a row by netlist: netlist -> {where value} pairs, in file order
    proc row_groups {values row} {
        set name [dict get $row name]
        set groups {}
        foreach record $values {
            if {[dict get $record row] ne $name} continue
            if {[dict get $record unit] ne [dict get $row unit]} {
                error "[shown values]: $name is in '[dict get $record unit]', its row in '[dict get $row unit]'"
            }
            dict lappend groups [dict get $record netlist] [list [dict get $record where] [dict get $record value]]
        }
        if {![dict size $groups]} {
            error "[shown values] has no value of $name"
        }
        return $groups
    }

    # Engine of the stack

    # The width study of the engine's build: its clamping drop, total width
    # and leaves, and the stack current at each share and corner
    proc read_width_study {predicted counts} {
        foreach key {sweep_vdd_v sweep_shares width_optimum width_optimum_rail} {
            if {![dict exists $predicted $key]} {
                error "[shown predicted] has no $key"
            }
        }
        if {[dict get $predicted sweep_shares] ne [clampsize::width_shares]} {
            error "[shown predicted] has the shares [dict get $predicted sweep_shares], not [clampsize::width_shares]"
        }
        set each [expr {[dict get $counts stack_finger] * [clampsize::leaf_width stack_finger clamp]}]
        return [dict create vdd_v [dict get $predicted sweep_vdd_v] each_um $each total_um [expr {2.0 * $each}] \
            leaves [dict get $counts stack_finger] l [dict get $counts stack_l] \
            clamping [dict get $predicted width_optimum] rail [dict get $predicted width_optimum_rail]]
    }

    proc read_stack_engine {corners} {
        set sections [markdown_tables [read_text [need report]]]
        set counts [dict_input counts clampsize::read_counts]
        set predicted [dict_input predicted clampsize::read_dict_file]
        foreach key {nbias_ratio peak_worst} {
            if {![dict exists $predicted $key]} {
                error "[shown predicted] has no $key"
            }
        }
        set engine [dict create sizing [dict_input sizing clampsize::read_dict_file] counts $counts \
            predicted $predicted width [read_width_study $predicted $counts]]
        foreach part {{clamp length} {clamp, each of the two devices} {timer resistor} {timer capacitor}
                {upper chain, VDD to nbias} {lower predriver, mid to VSS} {bias divider} {tie, mid to nbias}
                {nbias capacitor}} {
            dict set engine set_by $part [cell [report_row $sections "" $part] 2 "set by"]
        }
        set row [report_row $sections "" "Nbias over VDD, the divider's ratio of segments"]
        dict set engine divider_words [cell $row 3 place]
        foreach corner [dict keys $corners] {
            if {![dict exists $engine width clamping $corner]} {
                error "[shown predicted] has no width study at $corner"
            }
        }
        return $engine
    }

    # Devices of the stack

    # A string of resistor segments PREFIX1 to PREFIXcount, each the next's
    # first net: {model from to body length segment}
    proc resistor_string {devices prefix count} {
        set length 0.0
        for {set index 1} {$index <= $count} {incr index} {
            set device [instance $devices $prefix$index {l}]
            if {$index > 1 && [lindex [dict get $device nets] 0] ne $previous} {
                error "[shown schematic]: $prefix$index does not continue the string from $previous"
            }
            set previous [lindex [dict get $device nets] 1]
            set length [expr {$length + [dict get $device l]}]
            if {$index == 1} {
                set from [lindex [dict get $device nets] 0]
                set segment [dict get $device l]
            }
        }
        if {[dict exists $devices $prefix[expr {$count + 1}]]} {
            error "[shown schematic] has more than $count segments $prefix"
        }
        return [list [dict get $device model] $from $previous [lindex [dict get $device nets] 2] $length $segment]
    }

    # "175 um x 0.25 um (35 x 5.0 um)" of a MOS device, and its total width
    proc mos_size {device} {
        dict with device {
            if {[dict exists $device m]} {
                set total [expr {$w * $m}]
                return [list "[number $total] um x $l um ($m x $w um)" $total]
            }
            return [list "$w um x $l um" $w]
        }
    }

    # Rows {part model nets size leaves set_by} of every device of the
    # schematic, and the part of each MOS device: {rows parts}
    proc stack_device_rows {engine devices} {
        set sizing [dict get $engine sizing]
        set counts [dict get $engine counts]
        set set_by [dict get $engine set_by]
        set groups {}
        set parts {}
        set used {}

        foreach name {XMtop XMbottom} part {{clamp, top} {clamp, bottom}} {
            set device [instance $devices $name {w l m}]
            lassign [mos_size $device] size total
            same $total [dict get $sizing clamp w] "the width of the $part device"
            dict lappend groups clamp [list $part [dict get $device model] [join [dict get $device nets] ", "] $size \
                "[dict get $counts stack_finger] stack_finger" \
                [expr {$name eq "XMtop" ? [dict get $set_by {clamp, each of the two devices}] : "as above"}]]
            dict set parts $name $part
            lappend used $name
        }

        foreach {group part prefix key sizing_key words} {
            timer {timer resistor} XR res_segment resistor {timer resistor}
            bias {bias divider, upper half} XRbu divider_upper {divider upper} {bias divider}
            bias {bias divider, lower half} XRbl divider_lower {divider lower} {}
            bias {tie, mid to Nbias} XRtie tie_segment tie {tie, mid to nbias}
        } {
            set count [dict get $counts $key]
            lassign [resistor_string $devices $prefix $count] model from to body length segment
            same $length [dict get $sizing {*}$sizing_key l] "the length of the $part"
            dict lappend groups $group [list $part $model "$from to $to, body $body" \
                "[number $length] um x [dict get $sizing {*}$sizing_key w] um ($count x $segment um)" \
                "$count res_segment" [expr {$words eq "" ? "as above" : [dict get $set_by $words]}]]
            for {set index 1} {$index <= $count} {incr index} {
                lappend used $prefix$index
            }
        }

        foreach {group name part key sizing_key leaf words} {
            timer XMcap {timer capacitor} pcap_unit capacitor pcap_unit {timer capacitor}
            bias XMnbias {Nbias capacitor} cap_unit nbias_capacitor cap_unit {nbias capacitor}
        } {
            set device [instance $devices $name {w l m}]
            dict with device {
                set area [expr {$w * $l * $m}]
            }
            same $area [dict get $sizing $sizing_key area] "the area of the $part"
            dict lappend groups $group [list $part [dict get $device model] [join [dict get $device nets] ", "] \
                "[number $area] um2 ($m x $w um x $l um)" "[dict get $counts $key] $leaf" [dict get $set_by $words]]
            dict set parts $name $part
            lappend used $name
        }

        foreach {chain prefix first_leaf first_key leaf key words} {
            upper u upper_first upper_first upper_inv upper_inv {upper chain, VDD to nbias}
            lower l lower_first lower_first lower_inv lower_inv {lower predriver, mid to VSS}
        } {
            set stages [dict get $sizing $chain]
            set units [concat [list [dict get $counts $first_key]] [dict get $counts $key]]
            if {[llength $units] != [llength $stages]} {
                error "[shown counts] gives [llength $units] stages of the $chain chain, [shown sizing] [llength $stages]"
            }
            set index 0
            foreach stage $stages unit $units {
                incr index
                foreach type {pfet nfet} letter {p n} {
                    set name XM$letter$prefix$index
                    set device [instance $devices $name {w l}]
                    lassign [mos_size $device] size total
                    set part "[expr {$chain eq "upper" ? "upper chain" : "lower predriver"}], stage $index, $type"
                    same $total [dict get $stage $type w] "the width of the $part"
                    set leaves [expr {$type eq "nfet" ? "the same units" : "$unit [expr {$index == 1 ? $first_leaf : $leaf}]"}]
                    dict lappend groups chains [list $part [dict get $device model] [join [dict get $device nets] ", "] $size $leaves \
                        [expr {$index == 1 && $type eq "pfet" ? [dict get $set_by $words] : "as above"}]]
                    dict set parts $name $part
                    lappend used $name
                }
            }
            if {[dict exists $devices XMp$prefix[expr {$index + 1}]] || [dict exists $devices XMn$prefix[expr {$index + 1}]]} {
                error "[shown schematic] has more stages of the $chain chain than [shown sizing]"
            }
        }

        foreach name [dict keys $devices] {
            if {$name ni $used} {
                error "[shown schematic]: $name belongs to no part of the datasheet's device table"
            }
        }
        set rows {}
        foreach group {clamp timer chains bias} {
            lappend rows {*}[dict get $groups $group]
        }
        return [list $rows $parts]
    }

    # MOS devices of the schematic in file order: {instance nets written}
    # with the ports renamed vdd and vss and every net in lower case, and
    # the nets as the schematic writes them
    proc mos_devices {devices} {
        set text [read_text [need schematic]]
        if {![regexp -line {^\.subckt\s+\S+\s+(\S+)\s+(\S+)\s*$} $text -> supply ground]} {
            error "[shown schematic]: no .subckt line with two ports"
        }
        set rename [dict create [string tolower $supply] vdd [string tolower $ground] vss]
        set found {}
        dict for {name device} $devices {
            if {![regexp {^sky130_fd_pr__[np]fet_} [dict get $device model]]} continue
            if {[llength [dict get $device nets]] != 4} {
                error "[shown schematic]: $name has [llength [dict get $device nets]] nets, a MOS device has 4"
            }
            set nets [lmap net [dict get $device nets] {
                set net [string tolower $net]
                expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}
            }]
            lappend found [list $name $nets [dict get $device nets]]
        }
        return $found
    }

    # Ports and inner nets of the schematic, or of the extracted netlist once
    # there is a layout, where every inner net must be labelled
    proc stack_net_rows {layout devices} {
        variable nets
        variable generator
        if {$layout ne ""} {
            set rows [net_rows]
            dict for {net description} $nets {
                if {[lsearch -exact -index 0 $rows $net] < 0} {
                    error "[shown extracted] has no [expr {[lindex $description 0] eq "port" ? "port" : "label of the net"}] $net"
                }
            }
            return $rows
        }
        set text [read_text [need schematic]]
        if {![regexp -line {^\.subckt\s+\S+\s+(.*?)\s*$} $text -> ports]} {
            error "[shown schematic]: no .subckt line"
        }
        set used {}
        dict for {name device} $devices {
            lappend used {*}[dict get $device nets]
        }
        foreach port $ports {
            if {![dict exists $nets $port] || [lindex [dict get $nets $port] 0] ne "port"} {
                error "[shown schematic]: port $port has no description as a port in $generator"
            }
        }
        set rows {}
        dict for {net description} $nets {
            lassign $description kind words
            if {$net in $ports} {
                lappend rows [list $net port $words]
            } elseif {$kind eq "port"} {
                error "[shown schematic]: $net is no port"
            } elseif {$net ni $used} {
                error "[shown schematic] has no net $net"
            } else {
                lappend rows [list $net "inner net" $words]
            }
        }
        return $rows
    }

    # Nets whose voltage the bias bench reads, in its order: the ports as
    # vdd and vss, the others from the block's nets of the same name
    proc bench_nets {bench} {
        if {![file readable $bench]} {
            error "cannot read $bench"
        }
        set found {}
        foreach line [split [read_text $bench] \n] {
            set line [string trim $line]
            if {$line eq {let v_vdd = v(vdd)}} {
                lappend found vdd
            } elseif {$line eq {let v_vss = 0}} {
                lappend found vss
            } elseif {[regexp {^let v_(\w+) = v\(xdut\.(\w+)\)$} $line -> name net]} {
                if {$name ne $net} {
                    error "$bench: v_$name is read from $net"
                }
                lappend found $net
            }
        }
        if {"vdd" ni $found || "vss" ni $found} {
            error "$bench reads no voltage of vdd and vss"
        }
        return $found
    }

    # The sweep file of each corner of the sign-off run, analysed again, and
    # the figures that the bench printed from it, which must agree
    proc read_sweeps {corners} {
        variable makers
        set found {}
        foreach corner $corners {
            set here [file join [shown sweeps] $corner]
            foreach file {sweep.tsv command.log} {
                if {![file isfile [file join [path sweeps] $corner $file]]} {
                    error "no [file join $here $file]; run [dict get $makers sweeps] first"
                }
            }
            set points [clampsize::read_sweep [file join [path sweeps] $corner sweep.tsv]]
            set peak [clampsize::sweep_peak $points]
            set printed [clampsize::printed_figures [read_text [file join [path sweeps] $corner command.log]]]
            foreach {name value} [list peak_ratio [dict get $peak share] \
                    drop_low_pct [format %.3f [dict get $peak drop_low_pct]] \
                    drop_high_pct [format %.3f [dict get $peak drop_high_pct]]] {
                if {![dict exists $printed $name] || [dict get $printed $name] ne $value} {
                    error "[file join $here command.log]: $name does not agree with the sweep file beside it ($value)"
                }
            }
            foreach name {sweep_vdd_v total_um} {
                if {![dict exists $printed $name] || ![clampsize::plain_number [dict get $printed $name]]} {
                    error "[file join $here command.log]: no $name"
                }
            }
            dict set found $corner [dict merge $peak [dict create points $points \
                vdd_v [dict get $printed sweep_vdd_v] total_um [dict get $printed total_um]]]
        }
        return $found
    }

    # make cross of the stack: its records, and the netlist it ran on, which
    # must be the one the sign-off simulated
    proc read_stack_cross {rows netlist} {
        variable makers
        set shown [shown cross]
        set lines [split [string trim [read_text [need cross]]] \n]
        set header [join {bench corner figure value limit verdict} \t]
        if {[lindex $lines 0] ne $header} {
            error "$shown: expected the header '[string map {\t " "} $header]', found '[string range [lindex $lines 0] 0 80]'"
        }
        set records {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [split $line \t]
            lassign $fields check corner figure value limit verdict
            if {[llength $fields] != 6 || $verdict ni {pass miss failed} || [llength [split $corner _]] != 4
                    || ($verdict ne "failed" && ![clampsize::plain_number $value])} {
                error "$shown line $number: garbled line '[string range $line 0 80]'"
            }
            set row [row_named $rows $check]
            if {$limit ne [limit_words $row]} {
                error "$shown: $check at $corner is judged '$limit', the row $check says '[limit_words $row]'"
            }
            lappend records [dict create check $check corner $corner figure $figure value $value limit $limit verdict $verdict]
        }
        if {![llength $records]} {
            error "$shown holds no run"
        }

        set record {}
        foreach line [split [string trim [read_text [need cross_netlist]]] \n] {
            set fields [split $line \t]
            if {[llength $fields] != 2} {
                error "[shown cross_netlist]: garbled line '$line'"
            }
            dict set record {*}$fields
        }
        foreach key {source sha1} {
            if {![dict exists $record $key]} {
                error "[shown cross_netlist]: no $key"
            }
        }
        set sha [sha1::sha1 -hex -file $netlist]
        if {[dict get $record sha1] ne $sha} {
            error "[shown cross] ran on [dict get $record source] (sha1 [dict get $record sha1]), not on the netlist of the sign-off (sha1 $sha); run [dict get $makers cross] again"
        }
        return [dict create records $records source [dict get $record source] sha1 $sha date [run_date cross]]
    }

    # Per check of make cross: row, runs, verdicts, worst and the corners' parts
    proc stack_cross_summary {cross rows} {
        set summary {}
        foreach record [dict get $cross records] {
            set check [dict get $record check]
            if {![dict exists $summary $check]} {
                dict set summary $check [dict create row [row_named $rows $check] figure [dict get $record figure] \
                    verdicts {pass 0 miss 0 failed 0} pairs {}]
            }
            dict with summary $check {
                dict incr verdicts [dict get $record verdict]
                if {[dict get $record verdict] ne "failed"} {
                    lappend pairs [list [dict get $record corner] [dict get $record value]]
                }
            }
        }
        dict for {check entry} $summary {
            set pick {}
            if {[llength [dict get $entry pairs]]} {
                set pick [pick [dict get $entry row] [dict get $entry pairs]]
            }
            dict set summary $check worst $pick
        }
        return $summary
    }

    # Judged entries of the stack, one a row and netlist
    proc judge_rows {rows values table corners} {
        set judged {}
        foreach row $rows {
            set groups [row_groups $values $row]
            set status [check_worsts $row [dict values $groups] $table]
            dict for {netlist pairs} $groups {
                lassign [pick $row $pairs] value where
                set kept [lmap record $values {
                    expr {[dict get $record netlist] eq $netlist ? $record : [continue]}
                }]
                lappend judged [dict create row $row netlist $netlist pairs $pairs value $value where $where \
                    status $status verdict [verdict $row $value] margin [margin $row $value] \
                    corners [corner_worsts $kept $row $corners]]
            }
        }
        return $judged
    }

    # All inputs of stack_clamp_3v3
    proc stack_load {} {
        variable root
        variable generator
        variable limits
        variable config
        variable block
        set layout [config_layout]
        if {$layout ne ""} {
            if {$layout ne [shown layout]} {
                error "$config names the layout $layout, the datasheet reads [shown layout]"
            }
            need layout
            need extracted
        }
        set limits_path [file join $root $limits]
        set corners [read_corners $limits_path]
        set rows [concat [read_rows $limits_path] [read_rows [file join $root $config]]]
        set signoff [read_stack_signoff $layout]
        set values [read_values]
        set table [read_signoff_table]
        set judged [judge_rows $rows $values $table $corners]

        set netlist_name [signed_netlist $layout]
        set netlist [need $netlist_name]
        set engine [read_stack_engine $corners]
        set schematic [read_schematic]
        lassign [stack_device_rows $engine $schematic] devices parts
        set mos [mos_devices $schematic]
        set nets [stack_net_rows $layout $schematic]
        set bench [file join $root benches $block bias.spice]
        set read [bench_nets $bench]
        foreach net $read {
            if {$net ni {vdd vss} && [lsearch -exact -index 0 $nets $net] < 0} {
                error "the bias bench reads $net, which has no description in $generator"
            }
        }
        foreach device $mos {
            foreach net [lindex $device 1] {
                if {$net ni $read} {
                    error "[lindex $device 0] of [shown schematic] is on $net, whose voltage the bias bench does not read"
                }
            }
        }

        set sweeps [read_sweeps [dict keys $corners]]
        set width [dict get $engine width]
        dict for {corner sweep} $sweeps {
            foreach name {vdd_v total_um} {
                if {abs([dict get $sweep $name] - [dict get $width $name]) > 1e-6 * [dict get $width $name]} {
                    error "the sweep at $corner ran at $name [dict get $sweep $name], the engine's is [dict get $width $name]"
                }
            }
        }

        set cross [read_stack_cross $rows $netlist]
        set area {}
        if {$layout ne ""} {
            set row [report_row [markdown_tables [read_text [need report]]] Layout "cell area,*"]
            set area [dict create box [string range [lindex $row 0] [string length "cell area, "] end] \
                area [quantity [cell $row 1 "tiled area"] um2 "the tiled cell area"]]
        }
        return [dict create corners $corners rows $rows judged $judged signoff $signoff layout $layout \
            netlist_name $netlist_name netlist $netlist engine $engine devices $devices parts $parts mos $mos \
            nets $nets bench_nets $read sweeps $sweeps cross $cross \
            cross_summary [stack_cross_summary $cross $rows] area $area \
            dates [dict create signoff [run_date signoff] engine [run_date report] cross [dict get $cross date]]]
    }

    # Bias runs

    proc bias_corner {name corners} {
        if {![regexp {^bias_(.+)$} $name -> corner] || ![dict exists $corners $corner]} {
            error "unknown run '$name', expected one of [join [lmap corner [dict keys $corners] {string cat bias_ $corner}] {, }]"
        }
        return $corner
    }

    # Edits of the bias bench that print the voltage of each net it reads
    # before its control block ends, and keep it single-threaded
    proc bias_edits {nets} {
        set echoes [lmap net $nets {format {echo "v_%s = $&v_%s"} $net $net}]
        return [list {set num_threads=1} {{set num_threads=1}} .endc [concat $echoes .endc]]
    }

    # The bias bench at one corner of the sign-off, on its netlist, with the
    # voltage of every net it reads printed besides its own figures
    proc run_bias {name} {
        variable root
        variable block
        variable folder
        set data [stack_load]
        set corner [bias_corner $name [dict get $data corners]]
        set conditions [dict get $data corners $corner]
        set bench [file join $root benches $block bias.spice]

        set run [file join $folder run $name]
        file delete -force $run
        file mkdir $run
        set deck [derive_deck $bench [file join $run deck.spice] [bias_edits [dict get $data bench_nets]]]
        # The sign-off's runs start ngspice with the kit's initialization, which
        # selects the hsa compatibility mode; without it the op at 125 C moves
        # by about a millivolt, so the runs here take it as well.
        set spinit [file join [clampsize::pdk_root] sky130A libs.tech ngspice spinit]
        if {![file readable $spinit]} {
            error "cannot read the kit's ngspice initialization $spinit"
        }
        file copy $spinit [file join $run .spiceinit]
        set ::env(OMP_NUM_THREADS) 1
        clampsize::run_bench $deck [dict filter $conditions key process res cap temp] \
            [dict create vdd [dict get $conditions vdd]] [dict get $data netlist] $run {}
        if {![regexp -line {^Note: Compatibility modes selected: hs a} [read_text [file join $run run.log]]]} {
            error "$run: ngspice did not take the kit's compatibility mode hsa"
        }
        set figures [concat {nbias_ratio mid_ratio oxide_max_v vds_max_v body_max_v} \
            [lmap net [dict get $data bench_nets] {string cat v_ $net}]]
        set printed [clampsize::bench_series $run $figures]

        set lines [list "run\t$name" "corner\t$corner" "netlist\t[shown [dict get $data netlist_name]]" \
            "sha1\t[sha1::sha1 -hex -file [dict get $data netlist]]" "commit\t[source_state]" \
            "date\t[clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]" "vdd\t[dict get $conditions vdd]"]
        dict for {key values} $printed {
            if {[llength $values] != 1} {
                error "$run: ngspice printed [llength $values] values of $key, expected 1"
            }
            lappend lines "$key\t$values"
        }
        write_text [file join $run figures.tsv] [join $lines \n]\n
        return "$name: nbias_ratio = [dict get $printed nbias_ratio], oxide_max_v = [dict get $printed oxide_max_v]"
    }

    # Gate oxide and drain-source voltage of each MOS device from the node
    # voltages: {instance oxide vds}
    proc device_bias {mos voltages} {
        set found {}
        foreach device $mos {
            lassign $device name nets
            set volts {}
            foreach net $nets {
                if {![dict exists $voltages $net]} {
                    error "no voltage of $net, a net of $name"
                }
                lappend volts [dict get $voltages $net]
            }
            lassign $volts drain gate source body
            lappend found [list $name [expr {max(abs($gate - $drain), abs($gate - $source))}] [expr {abs($drain - $source)}]]
        }
        return $found
    }

    # Greatest of the second and third items of each {instance oxide vds}
    proc largest_bias {biases} {
        set oxide 0.0
        set across 0.0
        foreach bias $biases {
            set oxide [expr {max($oxide, [lindex $bias 1])}]
            set across [expr {max($across, [lindex $bias 2])}]
        }
        return [list $oxide $across]
    }

    # The bias runs of every corner, each made on the netlist of the
    # sign-off. The largest voltages over the schematic's devices must be
    # the bench's own, within what its printed digits allow, or the
    # bench's device lines and the schematic differ.
    proc stack_figures {data} {
        variable folder
        set sha [sha1::sha1 -hex -file [dict get $data netlist]]
        set figures {}
        foreach corner [dict keys [dict get $data corners]] {
            set name bias_$corner
            set run [read_wave $name]
            foreach key [concat {corner sha1 commit date vdd nbias_ratio mid_ratio oxide_max_v vds_max_v} \
                    [lmap net [dict get $data bench_nets] {string cat v_ $net}]] {
                if {![dict exists $run $key]} {
                    error "[file join $folder run $name figures.tsv]: no $key"
                }
            }
            foreach key [concat {vdd nbias_ratio mid_ratio oxide_max_v vds_max_v} \
                    [lmap net [dict get $data bench_nets] {string cat v_ $net}]] {
                if {![clampsize::plain_number [dict get $run $key]]} {
                    error "[file join $folder run $name figures.tsv]: $key is '[dict get $run $key]', not a number"
                }
            }
            if {[dict get $run corner] ne $corner} {
                error "[file join $folder run $name figures.tsv]: a run at [dict get $run corner], not at $corner"
            }
            if {[dict get $run sha1] ne $sha} {
                error "the run $name was made on another netlist (sha1 [dict get $run sha1]) than the sign-off's (sha1 $sha); run make datasheet again"
            }
            set voltages {}
            foreach net [dict get $data bench_nets] {
                dict set voltages $net [dict get $run v_$net]
            }
            set biases [device_bias [dict get $data mos] $voltages]
            lassign [largest_bias $biases] oxide across
            foreach {mine figure} [list $oxide oxide_max_v $across vds_max_v] {
                if {abs($mine - [dict get $run $figure]) > 1e-4} {
                    error "at $corner the devices of [shown schematic] give [format %.5f $mine] V, the bias bench's $figure [dict get $run $figure] V; its device lines and the schematic differ"
                }
            }
            foreach {row figure} {nbias_ratio nbias_ratio oxide_stress oxide_max_v} {
                set signed [signed_value $data $row $corner]
                if {abs($signed - [dict get $run $figure]) > 1e-5 * abs($signed) + 1e-9} {
                    error "at $corner the run $name gives $figure [dict get $run $figure], the sign-off [format %g $signed] on the same netlist"
                }
            }
            dict set figures $corner [dict merge $run [dict create voltages $voltages biases $biases]]
        }
        return $figures
    }

    # The sign-off's worst of ROW at CORNER on the netlist that the bias runs
    # use, which the sign-off's values call schematic or layout
    proc signed_value {data row corner} {
        set netlist [dict get {schematic schematic extracted layout} [dict get $data netlist_name]]
        foreach entry [dict get $data judged] {
            if {[dict get $entry row name] eq $row && [dict get $entry netlist] eq $netlist} {
                if {![dict exists $entry corners $corner]} {
                    error "[shown values] has no value of $row at $corner on the $netlist netlist"
                }
                return [lindex [dict get $entry corners $corner] 0]
            }
        }
        error "[shown values] has no value of $row on the $netlist netlist"
    }

    proc stack_check {} {
        variable folder
        set data [stack_load]
        file mkdir $folder
        write_sweep_data $data
        set dates [dict get $data dates]
        puts "datasheet: inputs read, from the engine's build of [dict get $dates engine], the sign-off run of [dict get $dates signoff] on the [dict get $data netlist_name] and make cross of [dict get $dates cross]"
    }

    proc stack_run {name} {
        puts "datasheet: [run_bias $name]"
    }

    # Plot data: the sweep's and the tables' current at every share
    proc write_sweep_data {data} {
        variable folder
        variable block
        set width [dict get $data engine width]
        set lines [list [join {source corner share current_a} \t] \
            "# $block, [format %.0f [dict get $width total_um]] um in total at [format %.3f [dict get $width vdd_v]] V, gates on VSS"]
        foreach corner [dict keys [dict get $data corners]] {
            foreach point [dict get $data sweeps $corner points] {
                lappend lines [join [list sweep $corner [lindex $point 0] [lindex $point 1]] \t]
            }
            foreach share [clampsize::width_shares] current [dict get $width clamping $corner current_a_per_um] {
                lappend lines [join [list engine $corner $share [expr {$current * [dict get $width total_um]}]] \t]
            }
        }
        write_text [file join $folder plot.tsv] [join $lines \n]\n
    }

    # Sections of stack_clamp_3v3

    proc stack_common {data} {
        variable block
        set dates [dict get $data dates]
        set layout [dict get $data layout]
        return [dict create cell $block dates $dates corners [dict get $data corners] \
            signoff [dict get $data signoff] engine [dict get $data engine] layout $layout \
            signed "`signoff run signoff/$block.toml` of [dict get $dates signoff]" \
            simulated [expr {$layout eq "" ? "the engine's schematic ([shown schematic])" : "the extracted layout ([shown extracted])"}]]
    }

    proc section_stack_opening {data context} {
        variable generator
        dict with context {}
        set counts [dict get $engine counts]
        set stages [expr {1 + [llength [dict get $counts upper_inv]]}]
        set vdds [lsort -unique [lmap {name corner} $corners {dict get $corner vdd}]]
        set dated [lsort -unique [lmap {corner run} $waves {dict get $run date}]]
        set oxide_row [row_named [dict get $data rows] oxide_stress]
        set lines {}
        lappend lines "Generated by `make datasheet BLOCK=$cell` with $generator from commit $commit, from the engine's build of [dict get $dates engine], the `signoff run` of [dict get $dates signoff], the `make cross BLOCK=$cell` run of [dict get $dates cross] and the bias runs of `make datasheet BLOCK=$cell` of [join $dated { and }]. Edit the generator, not this file." ""
        lappend lines "# $cell datasheet" ""
        lappend lines "$cell is a two-stack single-RC ESD supply clamp for a [join $vdds { or }] V rail on SKY130A, made of the kit's 1.8 V devices. It is placed between VDD and VSS and needs no bias or enable." ""
        lappend lines "Two sky130_fd_pr__pfet_01v8 clamp devices are stacked between VDD and VSS, with the node mid between them, and each sits in its own n-well tied to its own source, so neither sees the body effect. A divider of two equal res_xhigh_po halves holds Nbias at half the rail, and a tie of the same resistor holds mid at Nbias, so in steady state every device sees about half the rail. One RC timer sits in the upper half of the rail: its resistor runs from VDD to the timer node and its pfet capacitor from the timer node to Nbias. The upper chain of $stages inverters, between VDD and Nbias, drives the top gate from the timer node, and the lower predriver, between mid and VSS, drives the bottom gate from Nbias." ""
        lappend lines "A fast edge on VDD, such as an HBM discharge into the unpowered chip, finds the timer node near Nbias, and the capacitor from Nbias to VSS holds Nbias low at the start of the event. The upper chain then pulls the top gate down toward Nbias and the lower predriver pulls the bottom gate to VSS, so both devices turn on and carry the discharge. Once the timer node charges toward VDD the top gate rises and the stack turns off. A 100 us power-up ramp is slow enough for the timer node to follow, so the stack stays off, but a 10 us ramp fires it. Nbias lags a power-up, so until it settles the devices between VDD and Nbias and the top clamp device see more than [dict get $oxide_row limit] [dict get $oxide_row unit]. The same holds after a fast step, while mid recovers through the tie." ""
        if {$layout eq ""} {
            lappend lines "The sign-off configuration names no layout yet, so the sign-off and every run below simulate $simulated." ""
        } else {
            lappend lines "The sign-off configuration names the layout [shown layout], and the sign-off and every run below simulate $simulated." ""
        }
        return $lines
    }

    proc section_stack_devices {data context} {
        dict with context {}
        set lines {}
        lappend lines "## Devices" ""
        lappend lines "The sizes below are the engine's sizing (bin/clampsize, `make build BLOCKS=$cell` of [dict get $dates engine]) in whole leaf cells of layout/leaf, read from [shown schematic] and held to [shown sizing] and [shown counts]. Nets are given as drain, gate, source and body, and the last column gives what set each size, as the engine's report states it." ""
        lappend lines {*}[table {part device nets size "leaf cells" "set by"} [dict get $data devices]] ""
        lappend lines "The clamp length of [dict get $engine counts stack_l] um was chosen as [dict get $engine set_by {clamp length}]." ""
        return $lines
    }

    proc section_stack_nets {data context} {
        dict with context {}
        set lines {}
        set read [lmap net [dict get $data bench_nets] {expr {$net in {vdd vss} ? [continue] : $net}}]
        lappend lines "## Ports and nets" ""
        if {$layout eq ""} {
            lappend lines "The nets below are those of the schematic. The bias bench reads the voltages of [series $read] to find the voltage across each device, so the layout must label all of these in its top cell, the outputs of the inner stages as well, or the bias bench cannot run on the extracted netlist." ""
        } else {
            lappend lines "The inner nets are labelled in the layout, so the benches probe them on the extracted netlist as v(xdut.NAME). The bias bench reads the voltages of [series $read]." ""
        }
        lappend lines {*}[table {net kind connects} [dict get $data nets]] ""
        return $lines
    }

    # Corners of the limits as table rows
    proc corner_rows {corners} {
        set rows {}
        dict for {name corner} $corners {
            dict with corner {
                set rescap [expr {$res eq $cap ? $res : "res $res, cap $cap"}]
                lappend rows [list $name $process [string map {nom nominal} $rescap] "$temp C" "$vdd V"]
            }
        }
        return $rows
    }

    proc section_stack_signoff {data context} {
        dict with context {}
        set lines {}
        lappend lines "## Sign-off" ""
        lappend lines "The figures of this section and the next come from the $signed, which simulated $simulated and ended in SIGNOFF [dict get $signoff verdict]. Its report records the SHA-256 of every file it read, and each equals the file of this build." ""
        lappend lines {*}[table {check status result} [check_rows $signoff check_words]] ""
        lappend lines "The items of its spec check:" ""
        lappend lines {*}[table {item status result} [lmap item [dict get $signoff checks spec items] {
            list [dict get $item name] [dict get $item status] [dict get $item text]
        }]] ""
        lappend lines "Every row is judged at the corners of the specification:" ""
        lappend lines {*}[table {corner process "res and cap" temperature VDD} [corner_rows $corners]] ""
        return $lines
    }

    proc section_stack_specification {data context} {
        dict with context {}
        set lines {}
        lappend lines "## Specification" ""
        lappend lines "Stretch rows gate nothing. The worst figure is the one furthest toward the limit over the row's corners and HBM edges, within a range the one nearest either end, and for a row without a limit the greatest. The margin is its distance from the limit, with its share of the limit. The netlist column is the sign-off's own record of the netlist each figure was simulated on, and the last column is the sign-off's status of the row." ""
        set rows {}
        foreach stretch {false true} {
            foreach entry [dict get $data judged] {
                set row [dict get $entry row]
                if {[dict get $row stretch] ne $stretch} continue
                lappend rows [list [dict get $row name] [dict get $row about] [limit_words $row] \
                    [with_unit [dict get $entry value] [dict get $row unit]] [dict get $entry where] \
                    [dict get $entry netlist] [margin_words $entry] [verdict_words $entry] [dict get $entry status]]
            }
        }
        lappend lines {*}[table {row about limit worst where netlist margin verdict sign-off} $rows] ""

        lappend lines "### Worst figure at each corner" ""
        set rows {}
        set hbm_rows {}
        foreach entry [dict get $data judged] {
            set row [dict get $entry row]
            set name [dict get $row name]
            if {[dict get $row stretch] eq "true"} {
                append name " (stretch)"
            }
            lappend rows [concat [list $name [limit_words $row] [dict get $entry netlist]] [corner_cells $entry $row $corners]]
            if {[string match hbm.* [dict get $row figure]]} {
                lappend hbm_rows [dict get $row name]
            }
        }
        lappend lines {*}[table [concat row limit netlist [dict keys $corners]] $rows] ""
        if {[llength $hbm_rows]} {
            lappend lines "The hbm bench prints its peak once for each HBM edge, so each cell of [series $hbm_rows] gives the higher of the two." ""
        }
        return $lines
    }

    proc section_stack_bias {data context} {
        dict with context {}
        set lines {}
        set counts [dict get $engine counts]
        set upper [dict get $counts divider_upper]
        set lower [dict get $counts divider_lower]
        set nbias_row [row_named [dict get $data rows] nbias_ratio]
        set oxide_row [row_named [dict get $data rows] oxide_stress]
        set first [dict get $waves [lindex [dict keys $corners] 0]]
        lappend lines "## Steady-state bias" ""
        lappend lines "The divider has $upper res_segment from VDD to Nbias and $lower from Nbias to VSS, all of one size, so it alone puts Nbias at $lower / [expr {$upper + $lower}] = [format %.4f [expr {double($lower) / ($upper + $lower)}]] of VDD (the engine's report gives [format %.4f [dict get $engine predicted nbias_ratio]] from [dict get $engine divider_words]). The devices' leakage pulls Nbias and mid a little off that. The row nbias_ratio requires [limit_words $nbias_row]." ""
        lappend lines "For the figures below, `make datasheet BLOCK=$cell` ran the op of the bias bench once more at each corner of the sign-off, on [dict get $first netlist] (sha1 [dict get $first sha1]), one single-threaded ngspice each, and printed the voltage of every net the bench reads. Each run starts ngspice with the kit's initialization file, which selects the hsa compatibility mode, as the sign-off's runs do. The sign-off's column is the bias bench's nbias_ratio in the $signed, and the generator stops unless the nbias_ratio and oxide_max_v of each run equal the sign-off's at the same corner within 1e-5 of their value." ""
        set rows {}
        foreach corner [dict keys $corners] {
            set run [dict get $waves $corner]
            set vdd [dict get $run vdd]
            set signed_values {}
            foreach entry [dict get $data judged] {
                if {[dict get $entry row name] eq "nbias_ratio" && [dict exists $entry corners $corner]} {
                    lappend signed_values "[format %.4f [lindex [dict get $entry corners $corner] 0]] ([dict get $entry netlist])"
                }
            }
            set signed_value [expr {[llength $signed_values] ? [join $signed_values ", "] : "-"}]
            set ratio [dict get $run nbias_ratio]
            lappend rows [list $corner "$vdd V" "[format %.3f [dict get $run v_nbias]] V" [format %.4f $ratio] $signed_value \
                "[format %.3f [dict get $run v_mid]] V" [format %.4f [dict get $run mid_ratio]] [verdict $nbias_row $ratio]]
        }
        lappend lines {*}[table {corner VDD Nbias "Nbias over VDD" "sign-off" mid "mid over VDD" "nbias_ratio row"} $rows] ""

        set oxide_rows {}
        set across_rows {}
        foreach device [dict get $data mos] {
            lassign $device name - written
            set oxide_cells [list $name [dict get $data parts $name] [join $written ", "]]
            set across_cells $oxide_cells
            foreach corner [dict keys $corners] {
                set bias [lsearch -inline -index 0 -exact [dict get $waves $corner biases] $name]
                set text [format %.3f [lindex $bias 1]]
                if {[verdict $oxide_row [lindex $bias 1]] eq "miss"} {
                    append text " miss"
                }
                lappend oxide_cells $text
                lappend across_cells [format %.3f [lindex $bias 2]]
            }
            lappend oxide_rows $oxide_cells
            lappend across_rows $across_cells
        }
        set header [concat [list device part "drain, gate, source, body"] [dict keys $corners]]
        lappend lines "### Gate oxide" ""
        lappend lines "The larger of the gate-source and gate-drain voltage of each MOS device of the schematic in V, from its nets' voltages in the runs above. The row oxide_stress requires [limit_words $oxide_row] for every device. The row holds in steady state only. At each corner the largest of the column is the bias bench's oxide_max_v of the same run, and the generator stops when the two differ by more than 0.1 mV." ""
        lappend lines {*}[table $header $oxide_rows] ""
        lappend lines "### Drain-source voltage" ""
        lappend lines "The drain-source voltage of each MOS device in V, from the same runs. No row judges it, and at each corner the largest of the column is the bias bench's vds_max_v. The resistors are poly on field oxide, so no 1.8 V limit applies to them and they are not listed." ""
        lappend lines {*}[table $header $across_rows] ""
        return $lines
    }

    proc section_stack_sweep {data context} {
        dict with context {}
        set width [dict get $engine width]
        set built [dict get $dates engine]
        set signed_date [dict get $dates signoff]
        set low [lindex [clampsize::width_shares] 0]
        set high [lindex [clampsize::width_shares] end]
        set total [format %.0f [dict get $width total_um]]
        set each [format %.0f [dict get $width each_um]]
        set vdd [format %.3f [dict get $width vdd_v]]
        set low_sum [clampsize::inverse_width_sum [list $low [expr {1.0 - $low}]]]
        set lines {}

        lappend lines "## Widths of the clamp devices" ""
        lappend lines "For a fixed total width the stack carries the most current when both devices are equally wide. Section II.b of \"New Considerations for MOSFET Power Clamps\" shows this with the square law: with both gates at the same level, a stack carries (Vgs - Vt)^2 / (2 sum(1/z_i)), where z_i is proportional to the width of device i, and the sum is least at equal widths. With a top share s of the total the sum is 1/s + 1/(1 - s). That is [format %.0f [clampsize::inverse_width_sum [clampsize::square_law_optimum 2]]] at equal widths and [format %.2f $low_sum] at $low or $high, so the square law puts the current at either end at [format %.2f [clampsize::square_law_ratio [list $low [expr {1.0 - $low}]]]] of the peak, a drop of [format %.0f [clampsize::square_law_drop_pct $low]]%." ""
        lappend lines "In our stack the two gates are not at the same level. With both gates on VSS the top device has the whole drop as its VGS, while the bottom one has only mid. The engine therefore also finds the optimum on its pfet_01v8 tables. At each top share from $low to $high in steps of 0.05 it solves for the mid at which both devices carry the same current, with each body on its source and both gates on VSS, at VDD equal to the clamping drop and at 3.3 V. Steps within 0.1% of the greatest current are taken as equal and the one nearest equal widths is kept, so the pick never hangs on the last digit of a current. The peak between steps is the vertex of a parabola through the greatest step and its neighbours, and the drops at the ends are taken below the greatest step. The clamp takes its widths from the maximum at ss_hot at the clamping drop. That maximum is at a share of [dict get $width clamping ss_hot share], so both devices have [dict get $width leaves] stack_finger leaves ($each um at L = [dict get $width l] um, $total um in total)." ""
        lappend lines "The width-ratio sweep (sim/sweep.tcl, the sweep bench of the sign-off) checks this in ngspice at every sign-off corner. It holds the total width at the engine's $total um, puts VDD at the engine's clamping drop of $vdd V, ties both gates to VSS and steps the top share from $low to $high in steps of 0.05, one op a share in a single ngspice run. It simulates the two clamp pfets alone on the kit's models. From the netlist under test it takes only the clamp devices' model, sizes and nets, which must match the engine's counts. It never simulates the extracted netlist, so its figures will be the same before and after the layout. The section Specification gives its three rows." ""
        lappend lines "!\[Stack current against the top share at each sign-off corner\]($cell/sweep.png)" ""
        lappend lines "The plot gives the stack current against the top device's share at the five sign-off corners, from the sweep of the sign-off run of $signed_date (solid) and from the engine's tables in the build of $built (dashed)." ""
        lappend lines "Each cell of the table below gives the engine's figure from the tables (build of $built), then the sweep's (sign-off run of $signed_date), at VDD = $vdd V and $total um in total. The last column is the sweep's current at equal widths over the engine's." ""

        set body {}
        set index [lsearch -exact [clampsize::width_shares] 0.50]
        foreach corner [dict keys $corners] {
            set tables [dict get $width clamping $corner]
            set sweep [dict get $data sweeps $corner]
            set engine_a [expr {[lindex [dict get $tables current_a_per_um] $index] * [dict get $width total_um]}]
            set sweep_a [lindex [dict get $sweep points] $index 1]
            lappend body [list $corner "[dict get $tables share] / [dict get $sweep share]" \
                [pair [dict get $tables fit_share] [dict get $sweep fit_share] %.3f] \
                [pair $engine_a $sweep_a %.3f] \
                [pair [dict get $tables drop_low_pct] [dict get $sweep drop_low_pct] %.1f] \
                [pair [dict get $tables drop_high_pct] [dict get $sweep drop_high_pct] %.1f] \
                [format %+.2f%% [expr {100.0 * ($sweep_a / $engine_a - 1.0)}]]]
        }
        lappend lines {*}[table [list corner "share at the maximum" "peak between steps" "current at 0.50 (A)" \
            "drop at $low (%)" "drop at $high (%)" "sweep over tables at 0.50"] $body] ""

        set body {}
        foreach corner [dict keys $corners] {
            set tables [dict get $width rail $corner]
            lappend body [list $corner [dict get $tables share] [format %.3f [dict get $tables fit_share]] \
                [format %.1f [expr {[dict get $tables fit_current_a_per_um] * 1e6}]] \
                [format %.1f [dict get $tables drop_low_pct]] [format %.1f [dict get $tables drop_high_pct]]]
        }
        lappend lines "At 3.3 V, the rail in steady state, the engine's tables give the same picture (build of $built):" ""
        lappend lines {*}[table [list corner "share at the maximum" "peak between steps" "peak (uA per um of total width)" \
            "drop at $low (%)" "drop at $high (%)"] $body] ""

        foreach item [dict get $signoff checks faults items] {
            if {[dict get $item name] ne "sweep_max_at_wrong_end"} continue
            lappend lines "The fault sweep_max_at_wrong_end (tests/faults/sweep_max_at_wrong_end.patch) makes the sweep grow the top device while it holds the bottom one at half the total, so the current rises all the way to the wide-top end. In the same sign-off run its item of the faults check [expr {[dict get $item status] eq "pass" ? "passed" : "did not pass"}]: [dict get $item text]." ""
        }
        return $lines
    }

    proc pair {engine sweep format} {
        return "[format $format $engine] / [format $format $sweep]"
    }

    proc section_stack_cross {data context} {
        dict with context {}
        set cross [dict get $data cross]
        set processes {}
        set resistances {}
        set temps {}
        set supplies {}
        set rows {}
        set total 0
        set bad 0
        foreach record [dict get $cross records] {
            lassign [split [dict get $record corner] _] process res temp supply
            foreach {list value} [list processes $process resistances $res temps [string map {m -} $temp] \
                    supplies [string map {v .} $supply]] {
                if {$value ni [set $list]} {
                    lappend $list $value
                }
            }
        }
        dict for {check summary} [dict get $data cross_summary] {
            set row [dict get $summary row]
            set verdicts [dict get $summary verdicts]
            set runs [tcl::mathop::+ {*}[dict values $verdicts]]
            incr total $runs
            incr bad [expr {$runs - [dict get $verdicts pass]}]
            set words [expr {[dict get $verdicts pass] == $runs ? "all pass" :
                "[dict get $verdicts miss] missed, [dict get $verdicts failed] failed"}]
            lassign [dict get $summary worst] value corner
            if {$value eq ""} {
                set value -
                set corner -
            } else {
                set value [with_unit $value [dict get $row unit]]
            }
            lappend rows [list $check [dict get $summary figure] [limit_words $row] $runs $value $corner $words]
        }
        set lines {}
        lappend lines "## Other corners" ""
        lappend lines "`make cross BLOCK=$cell` ([dict get $cross date]) ran the bias bench at [series $processes] with res and cap both [join $resistances { or }], at [series $temps] C and at [series $supplies] V, on [dict get $cross source] (sha1 [dict get $cross sha1]), the netlist of the sign-off. A cross corner is named process_res_temperature_supply, so fs_high_m40_3v6 is fs with res and cap high at -40 C and 3.6 V. `make cross` starts ngspice without the kit's initialization file, unlike the sign-off and the bias runs above, so at a corner that both run its figures need not agree with theirs to the last digit." ""
        lappend lines {*}[table {row figure limit runs worst corner verdict} $rows] ""
        lappend lines "[expr {$bad ? "$bad of $total figures missed or failed." : "Every one of the $total figures meets its row."}] The figures of every run are in the document \"$cell at sf and fs\"." ""
        return $lines
    }

    proc section_stack_area {data context} {
        dict with context {}
        set lines {}
        lappend lines "## Area" ""
        if {$layout eq ""} {
            lappend lines "$cell has no layout yet. Its sign-off configuration names none, so there is no area to give." ""
        } else {
            set area [dict get $data area]
            lappend lines "The tiled block measures [dict get $area box], [with_unit [dict get $area area] um2] (the engine's report, section Layout, of [dict get $dates engine])." ""
        }
        return $lines
    }

    proc section_stack_not_run {data context} {
        dict with context {}
        set lines {}
        set netlists [lsort -unique [lmap entry [dict get $data judged] {dict get $entry netlist}]]
        set benches [lsort -unique [lmap row [dict get $data rows] {lindex [split [dict get $row figure] .] 0}]]
        set skipped {}
        dict for {check result} [dict get $signoff checks] {
            if {[dict get $result status] eq "n/a" && $check in {drc lvs pex lef}} {
                lappend skipped "$check ([join [dict get $result notes] {; }])"
            }
        }
        set notes [lmap note [dict get $signoff checks spec notes] {
            expr {[string match "stretch row *" $note] ? [continue] : $note}
        }]
        lappend lines "## Not run" ""
        lappend lines "- No CDM, TLP, latch-up or system-level ESD run, and no HBM pulse of the other polarity or between other pins. The hbm bench discharges into VDD alone, with VSS grounded."
        lappend lines "- Every figure of the sign-off is of the [join $netlists { and }] netlist, as its netlist column says."
        if {[llength $skipped]} {
            lappend lines "- Not applicable in the sign-off: [join $skipped {, }]."
        }
        if {[llength $notes]} {
            lappend lines "- Notes of the sign-off's spec check: [join $notes {; }]."
        }
        lappend lines "- sf and fs run only in `make cross`, with the bias bench. The [series [lmap bench $benches {expr {$bench eq "bias" ? [continue] : $bench}}]] benches never ran there."
        lappend lines "- ngspice leaves out the temperature coefficient of res_xhigh_po, so every simulated R is flat over temperature. The divider and the tie are of one resistor, so their ratio does not depend on it, but the timer's R and so the on-time do, and so does the divider's current, so the simulated standby current at 125 C reads low."
        lappend lines "- The width-ratio sweep simulates the two clamp devices alone, never the whole block."
        lappend lines "- The engine's figures come from its own runs on the schematic with its bus model."
        lappend lines "- Nothing here was measured on silicon." ""
        return $lines
    }

    proc section_stack_runs {data context} {
        variable generator
        dict with context {}
        set cross [dict get $data cross]
        set commits [lsort -unique [lmap {corner run} $waves {dict get $run commit}]]
        set dated [lsort -unique [lmap {corner run} $waves {dict get $run date}]]
        set lines {}
        lappend lines "## Runs" ""
        lappend lines "Each figure above names its run. The engine, the sign-off and `make cross` do not record the commit they ran at. The sign-off's report records the SHA-256 of each file it read, and `make cross` the sha1 of its netlist, and the generator holds both to the files of this build." ""
        lappend lines {*}[table {figures command date commit} [list \
            [list "devices, sizes, Nbias ratio of the divider, width study" "`make build BLOCKS=$cell` (bin/clampsize)" [dict get $dates engine] "not recorded"] \
            [list "sign-off checks, rows and sweep" "`signoff run signoff/$cell.toml`" [dict get $dates signoff] "not recorded"] \
            [list "node voltages and device bias" "`make datasheet BLOCK=$cell` (tclsh $generator -block $cell run bias_CORNER)" [join $dated { and }] [join $commits { and }]] \
            [list "sf and fs" "`make cross BLOCK=$cell`" [dict get $cross date] "not recorded, netlist sha1 [dict get $cross sha1]"] \
            [list "sweep plot" "`make datasheet BLOCK=$cell` (plots/stack_sweep.py)" "with this document" $commit]]]
        return $lines
    }

    # Comparison of the 3.3 V clamps

    # The kit's clamp for a high-voltage rail, which only the comparison
    # simulates. Its netlist and LEF are read from the kit at run time and
    # never copied. The wrapper puts its pins on VDD and VSS and joins the
    # nodes that our benches probe to its timer and clamp gate.
    variable kit {
        cell sky130_fd_io__top_hvclamp
        netlist {sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice}
        lef {sky130A libs.ref sky130_fd_io lef sky130_fd_io.lef}
        wrapper kit_clamp
        pins {drn_hvc VDD ogc_hvc VSS src_bdy_hvc VSS}
        probes {timer g_pdpre gate g_nclamp}
    }

    # Runs of the comparison, each KIND_CORNER at every corner of the limits:
    # an op of the standby bench that prints the voltage of each net it
    # reads, on the block's extracted netlist and on the kit's clamp, and
    # the kit's clamp on our other benches
    variable comparison_runs {
        op {bench standby netlist extracted figures {idd_ua v_vdd v_timer v_gate}}
        kit_op {bench standby netlist kit figures {idd_ua v_vdd v_timer v_gate}}
        kit_hbm_2kv {bench hbm netlist kit hbm_kv 2 figures {edge_uh vdd_peak_v ipeak_a timer_peak_v}}
        kit_hbm_4kv {bench hbm netlist kit hbm_kv 4 figures {edge_uh vdd_peak_v ipeak_a timer_peak_v}}
        kit_step {bench step netlist kit figures {on_time_us}}
        kit_leak {bench leak netlist kit figures {timer_v}}
    }

    # Points of the comparison, the worse way of each, and the row of the
    # block's specification that holds it, which holds the kit's clamp as
    # well. A standby point takes one process at one temperature.
    variable points {
        area {words area unit um2 sense max row area}
        hbm_2kv {words "peak VDD at 2 kV, worst corner and edge" unit V sense max row hbm_2kv_peak_vdd}
        hbm_4kv {words "peak VDD at 4 kV, worst corner and edge" unit V sense max row hbm_4kv_peak_vdd}
        on_time {words "on-time, shortest over the corners" unit us sense min row on_time}
        standby_tt {words "standby current at tt, 27 C" unit uA sense max row standby_current_typical process tt temp 27}
        standby_ff {words "standby current at ff, 125 C" unit uA sense max row standby_current process ff temp 125}
        leak {words "timer node with 1 uA of leak, lowest over the corners" unit V sense min row timer_with_leak}
        oxide {words "largest steady-state voltage across a gate oxide" unit V sense max row ""}
    }

    # Rows of the stack's sign-off for each point, a figure of its report,
    # or what it lacks. A lack must hold in the stack's limits: no row of
    # the figure, or none at the level.
    variable stack_points {
        area {figure area_um2}
        hbm_2kv {row hbm_2kv_peak_vdd}
        hbm_4kv {none {figure hbm.vdd_peak_v hbm_kv 4 words "no 4 kV row"}}
        on_time {row on_time}
        standby_tt {row standby_current}
        standby_ff {row standby_current}
        leak {none {figure leak.timer_v words "no leak bench and no leak row"}}
        oxide {row oxide_stress}
    }

    proc kit_path {key} {
        variable kit
        return [file join [clampsize::pdk_root] {*}[dict get $kit $key]]
    }

    # A kit file as the document gives it
    proc kit_shown {key} {
        variable kit
        return [file join {$PDK_ROOT} {*}[dict get $kit $key]]
    }

    # The kit's files are read and hashed once a process, since its LEF
    # is 4 MB and tcllib takes a second or so for the sha1 of its netlist
    variable kit_files {}

    proc kit_text {key} {
        variable kit_files
        if {![dict exists $kit_files $key text]} {
            set path [kit_path $key]
            if {![file readable $path]} {
                error "cannot read the kit's [kit_shown $key]"
            }
            dict set kit_files $key text [read_text $path]
        }
        return [dict get $kit_files $key text]
    }

    proc kit_sha1 {} {
        variable kit_files
        if {![dict exists $kit_files netlist sha1]} {
            kit_text netlist
            dict set kit_files netlist sha1 [sha1::sha1 -hex -file [kit_path netlist]]
        }
        return [dict get $kit_files netlist sha1]
    }

    # The kit clamp's subcircuit: its pins in order and its devices, each
    # {name nets model parameters} with the nets and parameters in lower case
    proc read_kit_cell {} {
        variable kit
        set cell [dict get $kit cell]
        set shown [kit_shown netlist]
        set text [kit_text netlist]
        if {![regexp -nocase -indices -line "^\\.subckt\\s+$cell\\s" $text found]} {
            error "$shown has no .subckt $cell"
        }
        set lines {}
        foreach line [split [string range $text [lindex $found 0] end] \n] {
            if {[string index $line 0] eq "+" && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        set pins ""
        set devices {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$pins eq ""} {
                if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                    set pins [lmap pin [lrange $words 2 end] {string tolower $pin}]
                }
                continue
            }
            if {$first eq ".ends"} {
                break
            }
            if {![string match x* $first]} continue
            set nets {}
            set parameters {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                    dict set parameters [string tolower $key] $value
                } else {
                    lappend nets [string tolower $word]
                }
            }
            lappend devices [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $parameters]
        }
        if {$pins eq ""} {
            error "$shown has no .subckt $cell"
        }
        if {![llength $devices]} {
            error "$shown: $cell has no device"
        }
        foreach pin $pins {
            if {![dict exists $kit pins $pin]} {
                error "$shown: the pin $pin of $cell has no net of the wrapper"
            }
        }
        return [list $pins $devices]
    }

    # Size of a kit device for the device table, from its parameters
    proc kit_size {name model parameters} {
        set multiple [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        foreach key {w l} {
            if {![dict exists $parameters $key] || ![clampsize::plain_number [dict get $parameters $key]]} {
                error "[kit_shown netlist]: $name has no number $key"
            }
        }
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        if {[regexp {_[np]fet_} $model]} {
            return "[number [expr {$w * $multiple}]] um x [number $l] um ($multiple x [number $w] um)"
        }
        return "[number $l] um x [number $w] um"
    }

    # MOS devices of the kit's clamp as {instance nets written} with the
    # nets of the wrapper in lower case, as mos_devices gives ours
    proc kit_mos {pins devices} {
        variable kit
        set rename {}
        dict for {pin net} [dict get $kit pins] {
            dict set rename $pin [string tolower $net]
        }
        dict for {net node} [dict get $kit probes] {
            dict set rename $node $net
        }
        set found {}
        foreach device $devices {
            lassign $device name nets model
            if {![regexp {^sky130_fd_pr__[np]fet_} $model]} continue
            if {[llength $nets] != 4} {
                error "[kit_shown netlist]: $name has [llength $nets] nets, a MOS device has 4"
            }
            set renamed [lmap net $nets {
                if {![dict exists $rename $net]} {
                    error "[kit_shown netlist]: $name is on $net, whose voltage no run reads"
                }
                dict get $rename $net
            }]
            lappend found [list $name $renamed $nets]
        }
        return $found
    }

    # Width and height in um of a macro of a LEF text. The kit's LEF is
    # large, so the lines are split from the macro on.
    proc lef_size {text cell shown} {
        set start [string first "MACRO $cell\n" $text]
        if {$start < 0} {
            error "$shown has no macro $cell"
        }
        set inside 0
        foreach line [split [string range $text $start end] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq "MACRO"} {
                set inside [expr {[lindex $words 1] eq $cell}]
                if {!$inside} break
            } elseif {$inside && [lindex $words 0] eq "SIZE"} {
                lassign $words - width by height
                if {$by ne "BY" || ![clampsize::plain_number $width] || ![clampsize::plain_number $height]} {
                    error "$shown: cannot read the size of $cell, '[string trim $line]'"
                }
                return [list $width $height]
            }
        }
        error "$shown has no size of $cell"
    }

    # {where value} of an hbm row with the corner and edge of each value.
    # The edges come from the sign-off's run logs, which must print the
    # peaks of values.csv.
    proc hbm_pairs {values row values_input logs_input} {
        variable makers
        set folder [need_folder $logs_input]
        set grouped {}
        foreach pair [row_values $values $row $values_input] {
            dict lappend grouped [lindex $pair 0] [lindex $pair 1]
        }
        set pairs {}
        dict for {where found} $grouped {
            set run [string map {" " _ = _} $where]
            set log [file join $folder $run run.log]
            set shown [file join [shown $logs_input] $run run.log]
            if {![file isfile $log]} {
                error "no $shown; run [dict get $makers $logs_input] again"
            }
            set series [clampsize::printed_series [read_text $log]]
            foreach name {edge_uh vdd_peak_v} {
                if {![dict exists $series $name]} {
                    error "$shown prints no $name"
                }
            }
            set edges [dict get $series edge_uh]
            set peaks [dict get $series vdd_peak_v]
            if {[llength $edges] != [llength $found] || [llength $peaks] != [llength $found]} {
                error "$shown prints [llength $peaks] peaks at [llength $edges] edges, [shown $values_input] has [llength $found] at $where"
            }
            foreach edge $edges peak $peaks value $found {
                if {![clampsize::plain_number $edge] || ![clampsize::plain_number $peak]
                        || abs($peak - $value) > 1e-6 * max(abs($peak), abs($value))} {
                    error "$shown prints $peak V at $edge uH, [shown $values_input] $value at $where"
                }
                lappend pairs [list "[lindex $where 0], $edge uH" $value]
            }
        }
        return $pairs
    }

    # The {where value} pairs of one process at one temperature, each where
    # as "corner, temperature C". The temperature is the run's own, or the
    # corner's when the run names none.
    proc standby_pairs {pairs corners process temp} {
        set found {}
        foreach pair $pairs {
            lassign $pair where value
            set corner [lindex [split $where " ,"] 0]
            if {![dict exists $corners $corner]} {
                error "standby current at '$where' names no corner of the limits"
            }
            if {![regexp {\mtemp=(\S+)} $where -> at]} {
                set at [dict get $corners $corner temp]
            }
            if {[dict get $corners $corner process] eq $process && $at == $temp} {
                lappend found [list "$corner, $temp C" $value]
            }
        }
        if {![llength $found]} {
            error "no standby current at $process and $temp C"
        }
        return $found
    }

    # The worst of a point's {where value} pairs as {value where}; the first wins a tie
    proc point_worst {point pairs} {
        variable points
        return [worst [dict get $points $point sense] $pairs]
    }

    # The stack's sign-off: its rows, the pairs of each point and what it lacks
    proc stack_comparison {} {
        variable root
        variable blocks
        variable stack_points
        set stack [dict get $blocks stack_clamp_3v3]
        set corners [read_corners [file join $root [dict get $stack limits]]]
        set rows [concat [read_rows [file join $root [dict get $stack limits]]] \
            [read_rows [file join $root [dict get $stack config]]]]
        set needed [list [dict get $stack inputs schematic] [dict get $stack inputs layout]]
        set report [read_recorded_signoff stack_signoff $needed]
        set values [read_values stack_values]
        set table [read_signoff_table stack_table]

        set found {}
        dict for {point source} $stack_points {
            switch [lindex $source 0] {
                figure {
                    set key stack_clamp_3v3.[lindex $source 1]
                    if {![dict exists $report figures $key] || ![clampsize::plain_number [dict get $report figures $key]]} {
                        error "[shown stack_signoff] has no figure $key"
                    }
                    dict set found $point [dict create row {} pairs [list [list "the bounding box of stack_clamp_3v3" \
                        [dict get $report figures $key]]]]
                }
                row {
                    set row [row_named $rows [lindex $source 1]]
                    set pairs [row_values $values $row stack_values]
                    check_worst $row $pairs $table {stack_values stack_table}
                    if {[string match hbm.* [dict get $row figure]]} {
                        set pairs [hbm_pairs $values $row stack_values stack_hbm_logs]
                    } elseif {[string match standby_* $point]} {
                        set pairs [standby_pairs $pairs $corners {*}[point_place $point]]
                    }
                    dict set found $point [dict create row $row pairs $pairs]
                }
                none {
                    set lack [lindex $source 1]
                    foreach row $rows {
                        if {[dict get $row figure] ne [dict get $lack figure]} continue
                        if {![dict exists $lack hbm_kv] || ([dict exists $row at]
                                && [regexp {\mhbm_kv\s*=\s*([0-9.]+)} [dict get $row at] -> level]
                                && $level == [dict get $lack hbm_kv])} {
                            error "the stack's row [dict get $row name] gives [dict get $lack figure], which the comparison takes as lacking ([dict get $lack words])"
                        }
                    }
                    dict set found $point [dict create none [dict get $lack words]]
                }
            }
        }
        return [dict create rows $rows report $report points $found]
    }

    # Process and temperature of a standby point
    proc point_place {point} {
        variable points
        return [list [dict get $points $point process] [dict get $points $point temp]]
    }

    # Everything of the comparison that is there before its runs: the
    # block's sign-off figures of each point, the stack's and the kit's clamp
    proc comparison_load {corners rows values} {
        variable points
        variable kit
        set block {}
        dict for {point setup} $points {
            set name [dict get $setup row]
            if {$name eq ""} continue
            set row [row_named $rows $name]
            set pairs [row_values $values $row]
            if {[string match hbm.* [dict get $row figure]]} {
                set pairs [hbm_pairs $values $row values hbm_logs]
            } elseif {[string match standby_* $point]} {
                set pairs [standby_pairs $pairs $corners {*}[point_place $point]]
            }
            dict set block $point [dict create row $row pairs $pairs]
        }

        # Every MOS device of the extracted netlist must be one of the
        # schematic's on the same nets, so that the op's voltages of the
        # schematic's devices stand for all of them
        set schematic [read_schematic]
        set mos [mos_devices $schematic]
        set drawn [lsort -unique [lmap device $mos {
            lassign [lindex $device 1] drain gate source body
            list [dict get $schematic [lindex $device 0] model] $gate $body [lsort [list $drain $source]]
        }]]
        foreach device [extracted_mos] {
            if {$device ni $drawn} {
                error "[shown extracted] has a [lindex $device 0] on gate [lindex $device 1], body [lindex $device 2] and [join [lindex $device 3] { and }], which no device of [shown schematic] is"
            }
        }

        lassign [read_kit_cell] pins devices
        set kit_mos [kit_mos $pins $devices]
        lassign [lef_size [kit_text lef] [dict get $kit cell] [kit_shown lef]] width height
        set devices_used [concat {*}[lmap device $devices {lindex $device 1}]]
        return [dict create block $block mos $mos stack [stack_comparison] \
            kit [dict create pins $pins devices $devices mos $kit_mos width $width height $height \
                unused [lmap pin $pins {expr {$pin in $devices_used ? [continue] : $pin}}]]]
    }

    # Kind and corner of a run of the comparison
    proc comparison_run {name corners} {
        variable comparison_runs
        variable waves
        foreach kind [dict keys $comparison_runs] {
            if {[string match ${kind}_* $name]} {
                set corner [string range $name [string length ${kind}_] end]
                if {[dict exists $corners $corner]} {
                    return [list $kind $corner]
                }
            }
        }
        set names {}
        foreach kind [dict keys $comparison_runs] {
            lappend names ${kind}_CORNER
        }
        error "unknown run '$name', expected one of [join [dict keys $waves] {, }] or [join $names {, }] at a corner of the limits"
    }

    # The wrapper of the kit's clamp, written into a run's folder
    proc kit_wrapper {path pins} {
        variable kit
        set lines [list "* [dict get $kit cell] of the kit, on the ports and nets of our benches" \
            ".include [kit_path netlist]" ".subckt [dict get $kit wrapper] VDD VSS" \
            "Xkit [join [lmap pin $pins {dict get $kit pins $pin}]] [dict get $kit cell]"]
        # A 0 V source would join them as well, but KLU then has no diagonal
        # entry for the nodeset of the standby bench. Only the leak bench's
        # 1 uA flows through them, which drops 1 uV.
        dict for {net node} [dict get $kit probes] {
            lappend lines "R$net $net xkit.$node 1"
        }
        lappend lines ".ends [dict get $kit wrapper]"
        write_text $path [join $lines \n]\n
        return $path
    }

    # Edits of the standby bench that print the voltage of each net of the
    # op before its control block ends
    proc op_edits {} {
        set lines [list {let v_vdd = v(vdd)} {let v_timer = v(xdut.timer)} {let v_gate = v(xdut.gate)}]
        foreach net {vdd timer gate} {
            lappend lines [format {echo "v_%s = $&v_%s"} $net $net]
        }
        return [list .endc [concat $lines .endc]]
    }

    # The kit's ngspice initialization in a run's folder, as the sign-off
    # starts ngspice with it
    proc kit_initialization {run} {
        set spinit [file join [clampsize::pdk_root] sky130A libs.tech ngspice spinit]
        if {![file readable $spinit]} {
            error "cannot read the kit's ngspice initialization $spinit"
        }
        file copy -force $spinit [file join $run .spiceinit]
    }

    proc check_initialization {run} {
        if {![regexp -line {^Note: Compatibility modes selected: hs a} [read_text [file join $run run.log]]]} {
            error "$run: ngspice did not take the kit's compatibility mode hsa"
        }
    }

    # Every figure that a run's ngspice printed, one value each but the
    # hbm bench's one an edge
    proc run_figures {run name expected} {
        set series [clampsize::printed_series [clampsize::bench_log $run]]
        set count [expr {"edge_uh" in $expected ? 2 : 1}]
        foreach figure $expected {
            if {![dict exists $series $figure]} {
                error "the run $name printed no $figure ([file join $run run.log])"
            }
            set values [dict get $series $figure]
            if {[llength $values] != $count} {
                error "the run $name printed [llength $values] values of $figure, expected $count ([file join $run run.log])"
            }
            foreach value $values {
                if {![clampsize::plain_number $value]} {
                    error "the run $name printed $figure = $value ([file join $run run.log])"
                }
            }
        }
        return [dict filter $series script {figure values} {expr {$figure in $expected}}]
    }

    # One run of the comparison at one corner of the sign-off, one
    # single-threaded ngspice with the kit's initialization
    proc run_comparison {name} {
        variable root
        variable block
        variable limits
        variable folder
        variable kit
        variable comparison_runs
        set corners [read_corners [file join $root $limits]]
        lassign [comparison_run $name $corners] kind corner
        set setup [dict get $comparison_runs $kind]
        set conditions [dict get $corners $corner]

        set run [file join $folder run $name]
        file delete -force $run
        file mkdir $run
        set edits [dict create {set num_threads=1} {{set num_threads=1}}]
        if {[dict get $setup bench] eq "standby"} {
            set edits [dict merge $edits [op_edits]]
        }
        if {[dict get $setup netlist] eq "kit"} {
            set netlist [kit_wrapper [file join $run kit.spice] [lindex [read_kit_cell] 0]]
            dict set edits "Xdut vdd 0 $block" [list "Xdut vdd 0 [dict get $kit wrapper]"]
            set shown [kit_shown netlist]
            set sha [kit_sha1]
        } else {
            set netlist [need extracted]
            set shown [shown extracted]
            set sha [sha1::sha1 -hex -file $netlist]
        }
        set deck [derive_deck [file join $root benches $block [dict get $setup bench].spice] \
            [file join $run deck.spice] $edits]
        kit_initialization $run
        set parameters [dict create vdd [dict get $conditions vdd]]
        if {[dict exists $setup hbm_kv]} {
            dict set parameters hbm_kv [dict get $setup hbm_kv]
        }
        set ::env(OMP_NUM_THREADS) 1
        clampsize::run_bench $deck [dict filter $conditions key process res cap temp] $parameters $netlist $run {}
        check_initialization $run
        set printed [run_figures $run $name [dict get $setup figures]]

        set lines [list "run\t$name" "corner\t$corner" "netlist\t$shown" "sha1\t$sha" "commit\t[source_state]" \
            "date\t[clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"]
        dict for {key value} $parameters {
            lappend lines "$key\t$value"
        }
        dict for {key values} $printed {
            lappend lines "$key\t$values"
        }
        write_text [file join $run figures.tsv] [join $lines \n]\n
        return "$name: [join [lmap {key values} $printed {string cat $key " = " $values}] {, }]"
    }

    # The runs of the comparison, each checked against its netlist as it
    # is now: run name -> figures
    proc comparison_figures {corners} {
        variable comparison_runs
        variable folder
        variable command
        set extracted_sha [sha1::sha1 -hex -file [need extracted]]
        set found {}
        dict for {kind setup} $comparison_runs {
            if {[dict get $setup netlist] eq "kit"} {
                set sha [kit_sha1]
                set shown [kit_shown netlist]
            } else {
                set sha $extracted_sha
                set shown [shown extracted]
            }
            foreach corner [dict keys $corners] {
                set name ${kind}_$corner
                set run [read_wave $name]
                set path [file join $folder run $name figures.tsv]
                foreach key [concat {corner sha1 commit date} [dict get $setup figures]] {
                    if {![dict exists $run $key]} {
                        error "$path: no $key"
                    }
                }
                foreach figure [dict get $setup figures] {
                    foreach value [dict get $run $figure] {
                        if {![clampsize::plain_number $value]} {
                            error "$path: $figure is '[dict get $run $figure]', not a number"
                        }
                    }
                }
                if {[dict get $run corner] ne $corner} {
                    error "$path: a run at [dict get $run corner], not at $corner"
                }
                if {[dict get $run sha1] ne $sha} {
                    error "the run $name was made on another $shown (sha1 [dict get $run sha1]) than the one there now (sha1 $sha); run $command again"
                }
                dict set found $name $run
            }
        }
        return $found
    }

    # Dates of the comparison's runs, first to last
    proc comparison_dates {figures} {
        return [lsort -unique [lmap {name run} $figures {
            expr {[dict exists $run date] ? [dict get $run date] : [continue]}
        }]]
    }

    # Voltages of an op run by net, the ports as vdd and vss
    proc op_voltages {run} {
        set voltages [dict create vss 0.0]
        foreach net {vdd timer gate} {
            dict set voltages $net [dict get $run v_$net]
        }
        return $voltages
    }

    # MOS devices of the extracted netlist on the labelled nets, each as
    # {model gate body drain-and-source}; a device on an unlabelled net fails
    proc extracted_mos {} {
        set found {}
        foreach line [split [read_text [need extracted]] \n] {
            if {![string match X* $line]} continue
            set words [regexp -all -inline {\S+} $line]
            set model [lindex [lmap word $words {expr {[string match *=* $word] ? [continue] : $word}}] end]
            if {![regexp {^sky130_fd_pr__[np]fet_} $model]} continue
            set nets [lrange $words 1 4]
            set labelled [lmap net $nets {
                if {![regexp {^(\w+?)__label\d+} $net -> base]} {
                    error "[shown extracted]: [lindex $words 0] is on $net, which has no label, so no op reads its voltage"
                }
                string tolower $base
            }]
            lassign $labelled drain gate source body
            lappend found [list $model $gate $body [lsort [list $drain $source]]]
        }
        if {![llength $found]} {
            error "[shown extracted]: no MOS device"
        }
        return [lsort -unique $found]
    }

    # Every column's pairs of each point, as column -> point -> {row pairs}
    # or {none words}, and the oxide of each MOS device at each corner of
    # our block and of the kit's clamp, as column -> {instance part nets
    # oxide-by-corner}. The op runs of our block must give the sign-off's
    # standby current at the same corner and temperature.
    proc comparison_columns {data figures} {
        variable points
        set corners [dict get $data corners]
        set comparison [dict get $data comparison]
        set rows [dict get $data rows]

        set mos [dict get $comparison mos]
        set standby [dict get [judged_row $data standby_current] pairs]
        set oxide {}
        set biases {}
        foreach corner [dict keys $corners] {
            set run [dict get $figures op_$corner]
            set temp [dict get $corners $corner temp]
            set signed [lsearch -inline -index 0 -exact $standby "$corner temp=$temp"]
            if {$signed eq ""} {
                set signed [lsearch -inline -index 0 -exact $standby $corner]
            }
            if {$signed eq ""} {
                error "[shown values] has no standby current at $corner and $temp C to hold the op run op_$corner to"
            }
            set signed [lindex $signed 1]
            if {abs($signed - [dict get $run idd_ua]) > 1e-5 * abs($signed) + 1e-12} {
                error "the run op_$corner gives idd_ua [dict get $run idd_ua], the sign-off [format %g $signed] at $corner and $temp C on the same netlist"
            }
            set found [device_bias $mos [op_voltages $run]]
            lappend oxide [list $corner [lindex [largest_bias $found] 0]]
            dict set biases block $corner $found
        }
        set block [dict get $comparison block]
        dict set block oxide [dict create row {} pairs $oxide]

        set kit_data [dict get $comparison kit]
        set pairs [dict create area [list [list \
            "[number [dict get $kit_data width]] um x [number [dict get $kit_data height]] um, its LEF" \
            [expr {[dict get $kit_data width] * [dict get $kit_data height]}]]]]
        foreach corner [dict keys $corners] {
            foreach point {hbm_2kv hbm_4kv} {
                set run [dict get $figures kit_${point}_$corner]
                foreach edge [dict get $run edge_uh] peak [dict get $run vdd_peak_v] {
                    dict lappend pairs $point [list "$corner, $edge uH" $peak]
                }
            }
            foreach {point kind figure} {on_time kit_step on_time_us leak kit_leak timer_v} {
                dict lappend pairs $point [list $corner [dict get $figures ${kind}_$corner $figure]]
            }
            set run [dict get $figures kit_op_$corner]
            dict lappend pairs standby [list $corner [dict get $run idd_ua]]
            set found [device_bias [dict get $kit_data mos] [op_voltages $run]]
            dict lappend pairs oxide [list $corner [lindex [largest_bias $found] 0]]
            dict set biases kit $corner $found
        }
        foreach point {standby_tt standby_ff} {
            dict set pairs $point [standby_pairs [dict get $pairs standby] $corners {*}[point_place $point]]
        }
        set kit {}
        dict for {point setup} $points {
            set row {}
            if {[dict get $setup row] ne ""} {
                set row [row_named $rows [dict get $setup row]]
            }
            dict set kit $point [dict create row $row pairs [dict get $pairs $point]]
        }
        return [dict create columns [dict create block $block stack [dict get $comparison stack points] kit $kit] \
            biases $biases]
    }

    # A column's cell of a point: its worst with its place, "miss" after a
    # figure past its row, or what the column lacks
    proc comparison_cell {point entry} {
        variable points
        if {[dict exists $entry none]} {
            return "none, [dict get $entry none]"
        }
        lassign [point_worst $point [dict get $entry pairs]] value where
        set text "[with_unit $value [dict get $points $point unit]] ($where)"
        if {[llength [dict get $entry row]] && [verdict [dict get $entry row] $value] eq "miss"} {
            append text " miss"
        }
        return $text
    }

    # A row of a column as the document names it
    proc row_reference {entry} {
        if {[dict exists $entry none]} {
            return "none, [dict get $entry none]"
        }
        set row [dict get $entry row]
        if {![llength $row]} {
            return "no row"
        }
        set words "[dict get $row name], [limit_words $row]"
        if {[dict get $row stretch] eq "true"} {
            append words " (stretch)"
        }
        return $words
    }

    proc section_comparison {data context} {
        variable makers
        variable points
        variable kit
        dict with context {}
        set comparison [dict get $data comparison]
        set assembled [comparison_columns $data $waves]
        set columns [dict get $assembled columns]
        set biases [dict get $assembled biases]
        set stack [dict get $comparison stack]
        set cell_name [dict get $kit cell]
        set kit_data [dict get $comparison kit]
        set stack_signed "`[dict get $makers stack_signoff]` of [dict get $dates stack]"
        set dated [join [comparison_dates [dict filter $waves key op_* kit_*]] { and }]
        set lines {}

        lappend lines "## Against the other 3.3 V clamps" ""
        lappend lines "stack_clamp_3v3 does the same job with two 1.8 V pfets in a stack, and the kit's $cell_name is the I/O library's own clamp for a high-voltage rail. The kit's clamp is simulated here only for this comparison and is no part of our blocks. The table gives each one's worst figure over the sign-off corners with its place, and marks a figure past the row of its own specification with miss. The kit's clamp is held to the rows of $cell, because it would do the same job on the same rail." ""
        set rows {}
        dict for {point setup} $points {
            set cells [list [dict get $setup words]]
            foreach column {block stack kit} {
                lappend cells [comparison_cell $point [dict get $columns $column $point]]
            }
            lappend rows $cells
        }
        lappend lines {*}[table [list point $cell stack_clamp_3v3 $cell_name] $rows] ""
        lappend lines "The rows that judge each point:" ""
        set rows {}
        dict for {point setup} $points {
            lappend rows [list [dict get $setup words] [row_reference [dict get $columns block $point]] \
                [row_reference [dict get $columns stack $point]]]
        }
        lappend lines {*}[table [list point "$cell and the kit's clamp" stack_clamp_3v3] $rows] ""

        lappend lines "Every figure of $cell but its oxide voltage comes from the sign-off that the rest of this document reads ($signed). Each peak names the edge whose run printed it, from the sign-off's run logs of the hbm bench. The standby current at tt and 27 C is its [dict get $points standby_tt row] row, and the one at ff and 125 C the worst of its [dict get $points standby_ff row] row at 125 C over the ff corners." ""
        lappend lines "Every figure of stack_clamp_3v3 comes from its $stack_signed on its extracted layout, which ended in SIGNOFF [dict get $stack report verdict]. The area is the bounding box that the run measured, as for $cell. Its oxide voltage is the bias bench's oxide_max_v, which the document \"stack_clamp_3v3 datasheet\", section Steady-state bias, gives device by device. The stack has no leak bench and no 4 kV row, so the table gives no figure of either." ""
        lappend lines "The oxide voltage of $cell and every figure of the kit's clamp but its area come from the runs of `$datasheet` of $dated, one single-threaded ngspice each, started with the kit's ngspice initialization as the sign-off starts it and with the sign-off's models at each of its corners. The kit's clamp runs on its schematic, so its figures carry none of the wiring that the extracted netlists of our blocks carry. Its area is the size in its LEF, [kit_shown lef]." ""

        lappend lines "### The kit's clamp" ""
        set device_rows {}
        foreach device [dict get $kit_data devices] {
            lassign $device name nets model parameters
            lappend device_rows [list $name $model [join $nets ", "] [kit_size $name $model $parameters]]
        }
        lappend lines "$cell_name is read from [kit_shown netlist] at run time, and its devices are these (nets as the kit names them, MOS nets as drain, gate, source and body):" ""
        lappend lines {*}[table {device model nets size} $device_rows] ""
        set mapped {}
        set unused {}
        foreach pin [dict get $kit_data pins] {
            if {$pin in [dict get $kit_data unused]} {
                lappend unused "$pin, which no device uses, on [dict get $kit pins $pin]"
            } else {
                lappend mapped "$pin on [dict get $kit pins $pin]"
            }
        }
        set probed [lmap {net node} [dict get $kit probes] {string cat "$net to $node"}]
        lappend lines "Each run includes that file and wraps the subcircuit in [dict get $kit wrapper], with [series [concat $mapped $unused]]. One ohm joins [series $probed], so that the benches probe the timer node and the clamp gate, and inject the leak, as they do on our blocks. Only the leak bench's 1 uA flows through them, which drops 1 uV. It has no restorer, so its timer node sits at VDD less the leak times its timer resistor." ""
        set rows {}
        foreach {label kind figure unit} {
            "peak VDD at 2 kV, the higher edge" kit_hbm_2kv vdd_peak_v V
            "peak VDD at 4 kV, the higher edge" kit_hbm_4kv vdd_peak_v V
            "on-time" kit_step on_time_us us
            "timer node with 1 uA of leak" kit_leak timer_v V
            "standby current" kit_op idd_ua uA
        } {
            set cells [list "$label ($unit)"]
            foreach corner [dict keys $corners] {
                lappend cells [number [tcl::mathfunc::max {*}[dict get $waves ${kind}_$corner $figure]]]
            }
            lappend rows $cells
        }
        lappend lines "Its figures at each corner, one run each:" ""
        lappend lines {*}[table [concat figure [dict keys $corners]] $rows] ""

        lappend lines "### Gate oxide in steady state" ""
        lappend lines "The larger of the gate-source and gate-drain voltage of each MOS device in V, from an op of the standby bench at each corner, with the clamp latched off. The op of $cell runs on its extracted netlist and reads the labelled nets VDD, VSS, timer and gate, on which every MOS device of that netlist sits. That of the kit's clamp reads the same nets through the wrapper. No row of the specification limits the oxide voltage of the thick-oxide devices." ""
        set rows {}
        set schematic [read_schematic]
        foreach device [mos_devices $schematic] {
            lassign $device name - written
            set cells [list $cell $name [dict get $schematic $name model] [join $written ", "]]
            foreach corner [dict keys $corners] {
                set bias [lsearch -inline -index 0 -exact [dict get $biases block $corner] $name]
                lappend cells [format %.3f [lindex $bias 1]]
            }
            lappend rows $cells
        }
        foreach device [dict get $kit_data mos] {
            lassign $device name - written
            set model [lindex [lsearch -inline -index 0 -exact [dict get $kit_data devices] $name] 2]
            set cells [list $cell_name $name $model [join $written ", "]]
            foreach corner [dict keys $corners] {
                set bias [lsearch -inline -index 0 -exact [dict get $biases kit $corner] $name]
                lappend cells [format %.3f [lindex $bias 1]]
            }
            lappend rows $cells
        }
        lappend lines {*}[table [concat [list block device model "drain, gate, source, body"] [dict keys $corners]] $rows] ""
        return $lines
    }

    proc section_views {data context} {
        dict with context {}
        set rows {}
        foreach {view file checks} [list schematic [shown schematic] {lvs} layout [shown layout] {drc pex} \
                "LEF abstract" views/$cell.lef {lef rebuilt}] {
            set statuses {}
            set results {}
            foreach check $checks {
                if {![dict exists $signoff checks $check status] || ![dict exists $signoff checks $check items]} {
                    error "[shown signoff]: no $check check with its status and items"
                }
                lappend statuses "$check [dict get $signoff checks $check status]"
                lappend results [check_text $signoff $check]
            }
            lappend rows [list $view $file [join $statuses ", "] [join $results "; "]]
        }
        lappend rows [list "Verilog-A" "none yet" - -]
        set lines {}
        lappend lines "## Views" ""
        lappend lines "The views of $cell and the checks of the $signed that hold them:" ""
        lappend lines {*}[table {view file check result} $rows] ""
        lappend lines "$cell has no Verilog-A view yet, so every run of it, those of this document included, simulates the transistor-level netlist." ""
        return $lines
    }

    # Commands of the clamp topology

    proc clamp_check {} {
        variable folder
        set data [clamp_load]
        file mkdir $folder
        write_plot_data $data
        set dates [dict get $data dates]
        set sources [list "the sign-off run of [dict get $dates signoff]" "make cross of [dict get $dates cross]" \
            "make mc of [dict get $dates mc]"]
        if {[has_view]} {
            lappend sources "make compare-va of [dict get $data compare date]"
        }
        if {[has_comparison]} {
            lappend sources "the stack's sign-off run of [dict get $dates stack]"
        }
        puts "datasheet: inputs read, from [series $sources]"
    }

    proc clamp_run {name} {
        variable speeds
        variable waves
        if {[dict exists $speeds $name]} {
            puts "datasheet: [run_speed $name]"
        } elseif {[dict exists $waves $name] || ![has_comparison]} {
            puts "datasheet: [run_wave $name]"
        } else {
            puts "datasheet: [run_comparison $name]"
        }
    }

    proc clamp_figures {data} {
        variable waves
        variable speeds
        set figures {}
        foreach wave [concat [dict keys $waves] [dict keys $speeds]] {
            dict set figures $wave [read_wave $wave]
        }
        if {[has_comparison]} {
            set figures [dict merge $figures [comparison_figures [dict get $data corners]]]
        }
        return $figures
    }

    # Every input of the block, read and checked
    proc load {} {
        variable topology
        return [${topology}_load]
    }

    # Commands

    proc command_check {} {
        variable topology
        ${topology}_check
    }

    proc command_run {name} {
        variable topology
        ${topology}_run $name
    }

    proc command_write {} {
        variable topology
        variable folder
        variable plots
        variable pictures
        variable output
        set data [load]
        set figures [${topology}_figures $data]
        set started [file mtime [file join $folder plot.tsv]]
        foreach picture $pictures {
            set path [file join $plots $picture]
            if {![file isfile $path] || [file size $path] == 0 || [file mtime $path] < $started} {
                error "no $path from this run; the plots did not finish"
            }
        }
        write_text $output [render $data [source_state] $figures]
        puts "datasheet: wrote $output"
    }
}

datasheet::use_block clamp_1v2

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set block clamp_1v2
    if {[lindex $argv 0] eq "-block"} {
        set block [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {!(($command in {check write} && [llength $arguments] == 0)
            || ($command eq "run" && [llength $arguments] == 1))} {
        puts stderr "usage: tclsh sim/datasheet.tcl ?-block NAME? check | run RUN | write"
        exit 2
    }
    cd $datasheet::root
    if {[catch {datasheet::use_block $block; datasheet::command_$command {*}$arguments} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
