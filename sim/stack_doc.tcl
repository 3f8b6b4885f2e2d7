# Document of stack_clamp_3v3 from its sizing and sign-off: tclsh sim/stack_doc.tcl collect | write

set stack_doc_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $stack_doc_root lib]
package require clampsize
package require json
package require sha256

namespace eval stack_doc {
    variable root $::stack_doc_root
    # Inputs are read under base, outputs written under root
    variable base $::stack_doc_root
    variable cell stack_clamp_3v3

    # Inputs, relative to the project's root
    variable inputs {
        signoff build/signoff/stack_clamp_3v3/report.json
        predicted build/stack_clamp_3v3/predicted.tcl
        counts build/stack_clamp_3v3/counts.tcl
        schematic build/stack_clamp_3v3/stack_clamp_3v3.spice
    }
    variable sweeps build/signoff/stack_clamp_3v3/spec/sweep
    variable limits signoff/stack_clamp_3v3.limits.toml
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable rows {sweep_peak_ratio sweep_drop_narrow_top sweep_drop_wide_top}
    variable fault sweep_max_at_wrong_end
    variable folder build/stack_doc
    variable output doc/stack_clamp_3v3.md
    variable plot doc/stack_clamp_3v3/sweep.png
    variable generator sim/stack_doc.tcl

    proc read_text {path} {
        if {![file readable $path]} {
            error "cannot read $path"
        }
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

    proc need {name} {
        variable inputs
        variable base
        set path [file join $base [dict get $inputs $name]]
        if {![file isfile $path]} {
            error "no [dict get $inputs $name]; run make build BLOCKS=stack_clamp_3v3 and signoff run signoff/stack_clamp_3v3.toml first"
        }
        return $path
    }

    proc date_of {path} {
        return [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    }

    # Sign-off

    # The sign-off's report, which must have judged the schematic built now
    proc read_signoff {} {
        variable rows
        variable fault
        variable inputs
        set path [need signoff]
        set shown [dict get $inputs signoff]
        if {[catch {json::json2dict [read_text $path]} report]} {
            error "$shown: not JSON ($report)"
        }
        set schematic [dict get $inputs schematic]
        if {![dict exists $report inputs $schematic]} {
            error "$shown does not record $schematic among its inputs"
        }
        if {[sha2::sha256 -hex -file [need schematic]] ne [dict get $report inputs $schematic]} {
            error "$schematic has changed since the sign-off run of [date_of $path]; run signoff again"
        }
        set items {}
        foreach check {spec faults} {
            if {![dict exists $report checks $check items]} {
                error "$shown: no $check check with its items"
            }
            foreach item [dict get $report checks $check items] {
                dict set items $check [dict get $item name] $item
            }
        }
        set judged {}
        foreach row $rows {
            foreach name [list $row $row/schematic] {
                if {![dict exists $items spec $name]} {
                    error "$shown: the spec check has no item $name"
                }
                dict set judged $name [dict get $items spec $name]
            }
            set key spec.$row.schematic
            if {![dict exists $report figures $key] || ![clampsize::plain_number [dict get $report figures $key]]} {
                error "$shown: no figure $key"
            }
            dict set judged $row/schematic value [dict get $report figures $key]
        }
        if {![dict exists $items faults $fault]} {
            error "$shown: the faults check has no item $fault"
        }
        return [dict create date [date_of $path] judged $judged fault [dict get $items faults $fault]]
    }

    # Each corner's sweep file of the sign-off run, analysed again, and the
    # figures that the bench printed from it, which must agree
    proc read_sweeps {} {
        variable sweeps
        variable corners
        variable base
        set found {}
        foreach corner $corners {
            set here [file join $base $sweeps $corner]
            set points [clampsize::read_sweep [file join $here sweep.tsv]]
            set peak [clampsize::sweep_peak $points]
            set printed [clampsize::printed_figures [read_text [file join $here command.log]]]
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

    # Engine

    proc read_engine {} {
        set predicted [clampsize::read_dict_file [need predicted]]
        foreach key {sweep_vdd_v sweep_shares width_optimum width_optimum_rail} {
            if {![dict exists $predicted $key]} {
                error "[need predicted] has no $key"
            }
        }
        if {[dict get $predicted sweep_shares] ne [clampsize::width_shares]} {
            error "[need predicted] has the shares [dict get $predicted sweep_shares], not [clampsize::width_shares]"
        }
        set counts [clampsize::read_counts [need counts]]
        set each [expr {[dict get $counts stack_finger] * [clampsize::leaf_width stack_finger clamp]}]
        return [dict create date [date_of [need predicted]] vdd_v [dict get $predicted sweep_vdd_v] \
            each_um $each total_um [expr {2.0 * $each}] leaves [dict get $counts stack_finger] \
            l [dict get $counts stack_l] clamping [dict get $predicted width_optimum] \
            rail [dict get $predicted width_optimum_rail]]
    }

    proc load {} {
        variable corners
        set engine [read_engine]
        set sweeps [read_sweeps]
        foreach corner $corners {
            if {![dict exists $engine clamping $corner]} {
                error "[need predicted] has no width study at $corner"
            }
            foreach name {vdd_v total_um} {
                if {abs([dict get $sweeps $corner $name] - [dict get $engine $name]) > 1e-6 * [dict get $engine $name]} {
                    error "the sweep at $corner ran at $name [dict get $sweeps $corner $name], the engine's is [dict get $engine $name]"
                }
            }
        }
        return [dict create engine $engine sweeps $sweeps signoff [read_signoff]]
    }

    # Plot data: the sweep's and the tables' current at every share
    proc write_plot_data {data} {
        variable folder
        variable corners
        set engine [dict get $data engine]
        set lines [list [join {source corner share current_a} \t] \
            "# $::stack_doc::cell, [format %.0f [dict get $engine total_um]] um in total at [format %.3f [dict get $engine vdd_v]] V, gates on VSS"]
        foreach corner $corners {
            foreach point [dict get $data sweeps $corner points] {
                lappend lines [join [list sweep $corner [lindex $point 0] [lindex $point 1]] \t]
            }
            foreach share [clampsize::width_shares] current [dict get $engine clamping $corner current_a_per_um] {
                lappend lines [join [list engine $corner $share [expr {$current * [dict get $engine total_um]}]] \t]
            }
        }
        write_text [file join $folder plot.tsv] [join $lines \n]\n
    }

    # Rendering

    proc table {header rows} {
        set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
        foreach row $rows {
            lappend lines "| [join $row { | }] |"
        }
        return $lines
    }

    proc pair {engine sweep format} {
        return "[format $format $engine] / [format $format $sweep]"
    }

    # Commit of the tree, with +changes when anything but this document differs from it
    proc source_state {} {
        variable root
        variable output
        variable plot
        if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
            error "git rev-parse failed: $commit"
        }
        if {[catch {exec git -C $root status --porcelain -- . ":(exclude)$output" ":(exclude)$plot"} changes]} {
            error "git status failed: $changes"
        }
        return [expr {$changes eq "" ? $commit : "$commit+changes"}]
    }

    proc render {data commit} {
        variable corners
        variable rows
        variable limits
        variable fault
        variable generator
        set engine [dict get $data engine]
        set signoff [dict get $data signoff]
        set built [dict get $engine date]
        set signed [dict get $signoff date]
        set low [lindex [clampsize::width_shares] 0]
        set high [lindex [clampsize::width_shares] end]
        set total [format %.0f [dict get $engine total_um]]
        set each [format %.0f [dict get $engine each_um]]
        set vdd [format %.3f [dict get $engine vdd_v]]
        set low_sum [clampsize::inverse_width_sum [list $low [expr {1.0 - $low}]]]

        set lines [list "Generated by `make stack-doc` with $generator from commit $commit, from the engine's build of $built (`make build BLOCKS=stack_clamp_3v3`) and the `signoff run signoff/stack_clamp_3v3.toml` of $signed. Edit the generator, not this file." "" \
            "# stack_clamp_3v3" "" \
            "stack_clamp_3v3 is a two-stack single-RC ESD supply clamp for a 3.3 V rail, made of 1.8 V devices. Two sky130_fd_pr__pfet_01v8 clamp devices are placed in series between VDD and VSS, with the node mid between them, and each sits in its own n-well tied to its own source. One RC timer in the upper half of the rail drives the top gate through four inverters, and the bottom gate is driven from Nbias, which a divider holds at half the rail. The block has no layout yet, so every figure below is of the engine's schematic or of the clamp devices alone." "" \
            "## Widths of the clamp devices" "" \
            "For a fixed total width the stack carries the most current when both devices are equally wide. Section II.b of \"New Considerations for MOSFET Power Clamps\" shows this with the square law: with both gates at the same level, a stack carries (Vgs - Vt)^2 / (2 sum(1/z_i)), where z_i is proportional to the width of device i, and the sum is least at equal widths. With a top share s of the total the sum is 1/s + 1/(1 - s). That is [format %.0f [clampsize::inverse_width_sum [clampsize::square_law_optimum 2]]] at equal widths and [format %.2f $low_sum] at $low or $high, so the square law puts the current at either end at [format %.2f [clampsize::square_law_ratio [list $low [expr {1.0 - $low}]]]] of the peak, a drop of [format %.0f [clampsize::square_law_drop_pct $low]]%." "" \
            "In our stack the two gates are not at the same level. With both gates on VSS the top device has the whole drop as its VGS, while the bottom one has only mid. The engine therefore also finds the optimum on its pfet_01v8 tables. At each top share from $low to $high in steps of 0.05 it solves for the mid at which both devices carry the same current, with each body on its source and both gates on VSS, at VDD equal to the clamping drop and at 3.3 V. Steps within 0.1% of the greatest current are taken as equal and the one nearest equal widths is kept, so the pick never hangs on the last digit of a current. The peak between steps is the vertex of a parabola through the greatest step and its neighbours, and the drops at the ends are taken below the greatest step. The clamp takes its widths from the maximum at ss_hot at the clamping drop. That maximum is at a share of [dict get $engine clamping ss_hot share], so both devices have [dict get $engine leaves] stack_finger leaves ($each um at L = [dict get $engine l] um, $total um in total)." "" \
            "The width-ratio sweep (sim/sweep.tcl, the sweep bench of the sign-off) checks this in ngspice at every sign-off corner. It holds the total width at the engine's $total um, puts VDD at the engine's clamping drop of $vdd V, ties both gates to VSS and steps the top share from $low to $high in steps of 0.05, one op a share in a single ngspice run. It simulates the two clamp pfets alone on the kit's models. From the netlist under test it takes only the clamp devices' model, sizes and nets, which must match the engine's counts. It never simulates the extracted netlist, so its figures will be the same before and after the layout. Until the layout exists, the three sweep rows are held on the schematic (ROW/schematic) and the rows themselves stay in signoff/pending." "" \
            "!\[Stack current against the top share at each sign-off corner\](stack_clamp_3v3/sweep.png)" "" \
            "The plot gives the stack current against the top device's share at the five sign-off corners, from the sweep of the sign-off run of $signed (solid) and from the engine's tables in the build of $built (dashed)." "" \
            "Each cell of the table below gives the engine's figure from the tables (build of $built), then the sweep's (sign-off run of $signed), at VDD = $vdd V and $total um in total. The last column is the sweep's current at equal widths over the engine's." ""]

        set body {}
        foreach corner $corners {
            set tables [dict get $engine clamping $corner]
            set sweep [dict get $data sweeps $corner]
            set index [lsearch -exact [clampsize::width_shares] 0.50]
            set engine_a [expr {[lindex [dict get $tables current_a_per_um] $index] * [dict get $engine total_um]}]
            set sweep_a [lindex [dict get $sweep points] $index 1]
            lappend body [list $corner "[dict get $tables share] / [dict get $sweep share]" \
                [pair [dict get $tables fit_share] [dict get $sweep fit_share] %.3f] \
                [pair $engine_a $sweep_a %.3f] \
                [pair [dict get $tables drop_low_pct] [dict get $sweep drop_low_pct] %.1f] \
                [pair [dict get $tables drop_high_pct] [dict get $sweep drop_high_pct] %.1f] \
                [format %+.2f%% [expr {100.0 * ($sweep_a / $engine_a - 1.0)}]]]
        }
        lappend lines {*}[table [list corner "share at the maximum" "peak between steps" "current at 0.50 (A)" \
            "drop at $low (%)" "drop at $high (%)" "sweep over tables at 0.50"] $body]

        set body {}
        foreach corner $corners {
            set tables [dict get $engine rail $corner]
            lappend body [list $corner [dict get $tables share] [format %.3f [dict get $tables fit_share]] \
                [format %.1f [expr {[dict get $tables fit_current_a_per_um] * 1e6}]] \
                [format %.1f [dict get $tables drop_low_pct]] [format %.1f [dict get $tables drop_high_pct]]]
        }
        lappend lines "" "At 3.3 V, the rail in steady state, the engine's tables give the same picture (build of $built):" ""
        lappend lines {*}[table [list corner "share at the maximum" "peak between steps" "peak (uA per um of total width)" \
            "drop at $low (%)" "drop at $high (%)"] $body]

        set body {}
        foreach row $rows {
            set spec [clampsize::spec_row $limits $row]
            set bounds {}
            if {[dict exists $spec min]} {
                lappend bounds "at least [dict get $spec min]"
            }
            if {[dict exists $spec max]} {
                lappend bounds "at most [dict get $spec max]"
            }
            set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
            set held [dict get $signoff judged $row/schematic]
            lappend body [list $row [dict get $spec about] "[join $bounds { and }]$unit" \
                "[dict get $held value]$unit" [dict get $held status] "[dict get $signoff judged $row status], no layout"]
        }
        lappend lines "" "## Sign-off of the sweep rows" "" \
            "The rows of the specification and their items in the sign-off run of $signed. The worst value is over the five corners on the schematic." ""
        lappend lines {*}[table {row "what it holds" limit "worst on the schematic" "ROW/schematic" ROW} $body]
        set caught [dict get $signoff fault]
        lappend lines "" "The fault $fault (tests/faults/$fault.patch) makes the sweep grow the top device while it holds the bottom one at half the total, so the current rises all the way to the wide-top end. In the same sign-off run its item of the faults check [expr {[dict get $caught status] eq "pass" ? "passed" : "did not pass"}]: [dict get $caught text]."
        return [join $lines \n]\n
    }

    # Commands

    proc command_collect {} {
        variable folder
        set data [load]
        file mkdir $folder
        write_plot_data $data
        puts "stack_doc: inputs read, from the engine's build of [dict get $data engine date] and the sign-off run of [dict get $data signoff date]"
    }

    proc command_write {} {
        variable folder
        variable plot
        variable output
        set data [load]
        set started [file join $folder plot.tsv]
        if {![file isfile $started]} {
            error "no $started; run collect first"
        }
        if {![file isfile $plot] || [file size $plot] == 0 || [file mtime $plot] < [file mtime $started]} {
            error "no $plot from this run; the plot did not finish"
        }
        write_text $output [render $data [source_state]]
        puts "stack_doc: wrote $output"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[llength $argv] != 1 || $command ni {collect write}} {
        puts stderr "usage: tclsh sim/stack_doc.tcl collect | write"
        exit 2
    }
    cd $stack_doc::root
    if {[catch {stack_doc::command_$command} message]} {
        puts stderr "stack_doc: $message"
        exit 1
    }
}
