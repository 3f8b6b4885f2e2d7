# ngspice runs of the engine: model headers, decks and printed figures

namespace eval clampsize {
    variable processes {tt ss ff sf fs}

    proc pdk_root {} {
        if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
            return $::env(PDK_ROOT)
        }
        error "PDK_ROOT is not set"
    }

    # Models of one corner, composed from the combined sky130 library the
    # way its .lib sections do, with res and cap chosen apart from process.
    proc model_header {process res cap temp} {
        variable processes
        if {$process ni $processes} {
            error "unknown process corner '$process'"
        }
        if {$res ni {low nom high} || $cap ni {low nom high}} {
            error "res and cap must be low, nom or high, got '$res' and '$cap'"
        }
        set res_file [dict get {low low nom typical high high} $res]
        set cap_file [dict get {low low nom typical high high} $cap]
        set base [file join [pdk_root] sky130A libs.tech combined]
        set lines {
            ".param MC_MM_SWITCH=0"
            ".param MC_PR_SWITCH=0"
            ".param corner_factor=1"
            ".param process_mc_factor=1"
            ".param mismatch_factor=1"
        }
        foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
                models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
            lappend lines ".include [file join $base continuous $file.spice]"
        }
        lappend lines ".include [file join $base corners $process.spice]"
        lappend lines ".include [file join $base corners $process specialized_cells.spice]"
        lappend lines ".include [file join $base rescap res_${res_file}__cap_${cap_file}.spice]"
        lappend lines ".include [file join $base rescap res_${res_file}__cap_${cap_file}__lin.spice]"
        lappend lines ".temp $temp"
        return [join $lines \n]
    }

    # Figures printed as "name = number"; a name printed twice keeps the last
    proc printed_figures {output} {
        set figures {}
        dict for {name values} [printed_series $output] {
            dict set figures $name [lindex $values end]
        }
        return $figures
    }

    # Every value printed under each name, in the order printed
    proc printed_series {output} {
        set series {}
        foreach line [split $output \n] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
                dict lappend series $name $value
            }
        }
        return $series
    }

    # Deck of a bench at a corner in its own folder. The bench's title line
    # stays first; models, parameters and the netlist go in after it.
    proc write_deck {bench corner parameters netlist folder} {
        set channel [open $bench r]
        set lines [split [read $channel] \n]
        close $channel

        set deck [list [lindex $lines 0] \
            [model_header [dict get $corner process] [dict get $corner res] \
                [dict get $corner cap] [dict get $corner temp]]]
        dict for {name value} $parameters {
            lappend deck ".param $name=$value"
        }
        lappend deck ".include [file normalize $netlist]"
        lappend deck {*}[lrange $lines 1 end]

        file mkdir $folder
        set channel [open [file join $folder run.sp] w]
        puts $channel [join $deck \n]
        close $channel
    }

    proc ngspice_command {folder} {
        return [list sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} ngspice $folder]
    }

    proc run_bench {bench corner parameters netlist folder expected} {
        write_deck $bench $corner $parameters $netlist $folder
        if {[catch {exec {*}[ngspice_command $folder]} message]} {
            error "ngspice failed in $folder: $message"
        }
        return [bench_result $folder $expected]
    }

    # Runs that may go on at once: CLAMPSIZE_JOBS, or the cores this
    # process may use. nproc answers OMP_NUM_THREADS when it is set, and
    # the runners set it to 1 for ngspice, so it is left out here.
    proc parallel_width {} {
        if {[info exists ::env(CLAMPSIZE_JOBS)]} {
            set width $::env(CLAMPSIZE_JOBS)
        } elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} width]} {
            set width 2
        }
        if {![string is integer -strict $width] || $width < 1} {
            error "cannot run '$width' benches at once"
        }
        return $width
    }

    # Runs a list of jobs, each a dict of bench corner parameters netlist
    # folder, each ngspice single-threaded in its own folder, at most
    # parallel_width at a time. A job may also name a file under seconds,
    # which gets the run's wall time. A failed run leaves its reason in
    # error.txt in its folder. Returns the folders in job order, or an
    # error naming every run that failed.
    proc run_benches {jobs} {
        variable pool
        set width [parallel_width]
        set queue {}
        set timed {}
        foreach job $jobs {
            set folder [dict get $job folder]
            write_deck [dict get $job bench] [dict get $job corner] [dict get $job parameters] \
                [dict get $job netlist] $folder
            file delete [file join $folder error.txt]
            if {[dict exists $job seconds]} {
                file delete [dict get $job seconds]
                dict set timed $folder [dict get $job seconds]
            }
            lappend queue $folder
        }
        set folders $queue
        set running 0
        set failed {}
        set started {}
        while {[llength $queue] || $running} {
            while {$running < $width && [llength $queue]} {
                set queue [lassign $queue folder]
                dict set started $folder [clock milliseconds]
                set channel [open |[ngspice_command $folder] r]
                fconfigure $channel -blocking 0
                fileevent $channel readable [list [namespace current]::pool_readable $channel $folder]
                incr running
            }
            vwait [namespace current]::pool
            lassign $pool channel folder
            fconfigure $channel -blocking 1
            set status [catch {close $channel} message]
            set seconds [expr {([clock milliseconds] - [dict get $started $folder]) / 1000.0}]
            if {[dict exists $timed $folder]} {
                write_text [dict get $timed $folder] "$seconds\n"
            }
            if {$status} {
                write_text [file join $folder error.txt] "$message\n"
                lappend failed "$folder: $message"
            }
            incr running -1
        }
        if {[llength $failed]} {
            error "ngspice failed in [join $failed {; }]"
        }
        return $folders
    }

    proc pool_readable {channel folder} {
        variable pool
        read $channel
        if {[eof $channel]} {
            fileevent $channel readable {}
            set pool [list $channel $folder]
        }
    }

    proc bench_log {folder {name run.log}} {
        set log [file join $folder $name]
        if {![file readable $log]} {
            error "no ngspice log in $folder"
        }
        set channel [open $log r]
        set output [read $channel]
        close $channel
        foreach line [split $output \n] {
            if {[regexp -nocase {^\s*(error|fatal)} $line]} {
                error "ngspice failed in $folder: [string trim $line]"
            }
        }
        return $output
    }

    # Every value of each expected name, which must all be numbers and
    # equal in count
    proc bench_series {folder expected} {
        set series [printed_series [bench_log $folder]]
        set count ""
        foreach name $expected {
            if {![dict exists $series $name]} {
                error "ngspice printed no $name in $folder"
            }
            foreach value [dict get $series $name] {
                if {![plain_number $value]} {
                    error "ngspice printed $name = $value in $folder"
                }
            }
            if {$count eq ""} {
                set count [llength [dict get $series $name]]
            } elseif {[llength [dict get $series $name]] != $count} {
                error "ngspice printed [llength [dict get $series $name]] values of $name in $folder, expected $count"
            }
        }
        return [dict filter $series script {name values} {expr {$name in $expected}}]
    }

    proc bench_result {folder expected} {
        set figures [printed_figures [bench_log $folder]]
        foreach name $expected {
            if {![dict exists $figures $name]} {
                error "ngspice printed no $name in $folder"
            }
            if {![plain_number [dict get $figures $name]]} {
                error "ngspice printed $name = [dict get $figures $name] in $folder"
            }
        }
        return $figures
    }
}
