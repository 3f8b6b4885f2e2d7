# Mismatch Monte Carlo of a block, clamp_1v2 by default: tclsh sim/mc.tcl ?-block NAME? sample|collect ...

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize

namespace eval mc {
    variable root $::root
    # Settings of each block; use_block sets the variables of the same
    # names. A bench whose row is empty is summarised but judged by no row.
    variable blocks {
        clamp_1v2 {
            benches {
                step {deck benches/clamp_1v2/step.spice figure on_time_us table on_time.tsv row on_time_mismatch}
                trip {deck benches/clamp_1v2/trip.spice figure threshold_v table threshold.tsv row trip_mismatch}
            }
            vdd 1.2
            limits signoff/clamp_1v2.limits.toml
        }
        clamp_3v3 {
            benches {
                step {deck benches/clamp_3v3/step.spice figure on_time_us table on_time.tsv row on_time_mismatch}
                trip {deck benches/clamp_3v3/trip.spice figure threshold_v table threshold.tsv row ""}
            }
            vdd 3.3
            limits signoff/clamp_3v3.limits.toml
        }
    }
    variable block ""
    variable corner {process tt res nom cap nom temp 27}

    proc use_block {name} {
        variable blocks
        clampsize::use_block [namespace current] $blocks $name
    }

    proc seed {sample} {
        return [expr {1000 + $sample}]
    }

    # One sample of one deck. model_header switches mismatch off, and a later
    # .param wins in ngspice. The mismatch is drawn while ngspice reads the
    # deck, so the seed is an .option; "set rndseed" in .control comes too late.
    proc run_sample {deck figure netlist sample folder} {
        variable corner
        variable vdd
        if {![string is integer -strict $sample] || $sample < 1} {
            error "sample must be a whole number from 1, got '$sample'"
        }
        file mkdir $folder
        set result [file join $folder result.tsv]
        file delete $result

        set seed [seed $sample]
        set channel [open [file join $folder sample.spice] w]
        puts $channel "* mismatch sample $sample, seed $seed"
        puts $channel ".option seed=$seed"
        puts $channel ".include [file normalize $netlist]"
        close $channel

        set figures [clampsize::run_bench $deck $corner [list vdd $vdd MC_MM_SWITCH 1] \
            [file join $folder sample.spice] $folder [list $figure]]
        set value [dict get $figures $figure]
        if {![clampsize::plain_number $value]} {
            error "ngspice printed $figure = $value in $folder"
        }

        set channel [open $result.part w]
        puts $channel [join [list $sample $seed $value] \t]
        close $channel
        file rename -force $result.part $result
        return $value
    }

    # Results
    proc read_result {path sample} {
        if {![file readable $path]} {
            error "no result file $path"
        }
        set channel [open $path r]
        set text [string trim [read $channel]]
        close $channel
        if {![regexp {^(\S+)\t(\S+)\t(\S+)$} $text -> found_sample found_seed value]} {
            error "$path: garbled line '[string range $text 0 80]'"
        }
        if {$found_sample ne $sample || $found_seed ne [seed $sample]} {
            error "$path: holds sample $found_sample seed $found_seed, expected sample $sample seed [seed $sample]"
        }
        if {![clampsize::plain_number $value]} {
            error "$path: value '$value' is not a number"
        }
        return $value
    }

    # Rows of {sample seed value} from FOLDER/1/result.tsv to FOLDER/RUNS/result.tsv
    proc read_results {folder runs} {
        if {![string is integer -strict $runs] || $runs < 1} {
            error "RUNS must be a whole number from 1, got '$runs'"
        }
        set rows {}
        for {set sample 1} {$sample <= $runs} {incr sample} {
            set value [read_result [file join $folder $sample result.tsv] $sample]
            lappend rows [list $sample [seed $sample] $value]
        }
        return $rows
    }

    # Count, mean, sample sigma (n - 1, as signoff takes it) and extremes
    # of a list of {sample value}; the first sample wins a tie.
    proc statistics {pairs} {
        set count [llength $pairs]
        if {$count == 0} {
            error "no samples to take statistics of"
        }
        if {$count == 1} {
            error "one sample gives no sigma"
        }
        lassign [lindex $pairs 0] least_sample least
        set greatest_sample $least_sample
        set greatest $least
        set sum 0.0
        foreach pair $pairs {
            lassign $pair sample value
            set sum [expr {$sum + $value}]
            if {$value < $least} {
                set least $value
                set least_sample $sample
            }
            if {$value > $greatest} {
                set greatest $value
                set greatest_sample $sample
            }
        }
        set mean [expr {$sum / $count}]
        set squares 0.0
        foreach pair $pairs {
            set squares [expr {$squares + ([lindex $pair 1] - $mean) ** 2}]
        }
        return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
            least $least least_sample $least_sample greatest $greatest greatest_sample $greatest_sample]
    }

    # A [[spec]] row of the locked limits file, with signoff's defaults
    proc spec_row {path name} {
        return [dict merge {statistic worst stretch false} [clampsize::spec_row $path $name]]
    }

    # The row's limit next to the figure; worst rows bind every sample
    proc judge {row stats} {
        set statistic [dict get $row statistic]
        set bounds {}
        foreach bound {min max} {
            if {![dict exists $row $bound]} {
                continue
            }
            set limit [dict get $row $bound]
            switch -- $statistic {
                worst {
                    set value [dict get $stats [expr {$bound eq "min" ? "least" : "greatest"}]]
                    set words "every sample"
                }
                mean - sigma {
                    set value [dict get $stats $statistic]
                    set words $statistic
                }
                default {
                    error "row [dict get $row name] takes statistic $statistic, which this summary does not judge"
                }
            }
            set met [expr {$bound eq "min" ? $value >= $limit : $value <= $limit}]
            lappend bounds [list "$words [expr {$bound eq "min" ? "at least" : "at most"}] $limit [dict get $row unit]" $met]
        }
        if {![llength $bounds]} {
            error "row [dict get $row name] has no min or max"
        }
        return $bounds
    }

    proc write_table {path rows} {
        set channel [open $path.part w]
        puts $channel [join {sample seed value} \t]
        foreach row $rows {
            puts $channel [join $row \t]
        }
        close $channel
        file rename -force $path.part $path
    }

    proc collect {runs folder} {
        variable benches
        variable root
        variable limits
        variable corner
        variable vdd
        set setting [format "Extracted netlist (parasitics rc), %s, %s C, VDD %s V, res and cap nominal;\
            %s samples, seed %d + sample." [dict get $corner process] [dict get $corner temp] $vdd $runs [seed 0]]
        variable block
        set lines [list "# $block Monte Carlo with device mismatch" "" $setting "" \
            "| figure | count | mean | sigma | least (sample) | greatest (sample) | specification | met |" \
            "|---|---|---|---|---|---|---|---|"]
        dict for {bench setup} $benches {
            set rows [read_results [file join $folder run $bench] $runs]
            write_table [file join $folder [dict get $setup table]] $rows
            set pairs {}
            foreach row $rows {
                lappend pairs [list [lindex $row 0] [lindex $row 2]]
            }
            set stats [statistics $pairs]
            set figures [format "| %s.%s | %d | %.5g | %.3g | %.5g (%d) | %.5g (%d) |" \
                $bench [dict get $setup figure] [dict get $stats count] \
                [dict get $stats mean] [dict get $stats sigma] \
                [dict get $stats least] [dict get $stats least_sample] \
                [dict get $stats greatest] [dict get $stats greatest_sample]]
            if {[dict get $setup row] eq ""} {
                lappend lines "$figures no row | - |"
                continue
            }
            set row [spec_row [file join $root $limits] [dict get $setup row]]
            set name [dict get $row name]
            if {[dict get $row stretch] eq "true"} {
                append name ", stretch"
            }
            foreach bound [judge $row $stats] {
                lassign $bound words met
                lappend lines "$figures $words ($name) | [expr {$met ? "yes" : "no"}] |"
            }
        }
        set summary [join $lines \n]
        set channel [open [file join $folder summary.md] w]
        puts $channel $summary
        close $channel
        return $summary
    }

    proc main {arguments} {
        variable benches
        variable root
        set arguments [lassign $arguments command]
        switch -- $command {
            sample {
                if {[llength $arguments] != 4} {
                    error "usage: tclsh sim/mc.tcl sample BENCH SAMPLE NETLIST RUN_FOLDER"
                }
                lassign $arguments bench sample netlist folder
                if {![dict exists $benches $bench]} {
                    error "unknown bench '$bench', expected one of [dict keys $benches]"
                }
                if {![file readable $netlist]} {
                    error "no netlist $netlist"
                }
                run_sample [file join $root [dict get $benches $bench deck]] \
                    [dict get $benches $bench figure] $netlist $sample $folder
            }
            collect {
                if {[llength $arguments] != 2} {
                    error "usage: tclsh sim/mc.tcl collect RUNS MC_FOLDER"
                }
                puts [collect {*}$arguments]
            }
            default {
                error "usage: tclsh sim/mc.tcl sample|collect ..."
            }
        }
    }
}

mc::use_block clamp_1v2

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set block clamp_1v2
    if {[lindex $argv 0] eq "-block"} {
        set block [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[catch {mc::use_block $block; mc::main $argv} message]} {
        puts stderr "mc: $message"
        exit 1
    }
}
