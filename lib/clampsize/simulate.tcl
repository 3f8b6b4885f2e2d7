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
        foreach line [split $output \n] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
                dict set figures $name $value
            }
        }
        return $figures
    }

    # Runs a bench deck at a corner in its own folder. The bench's title line
    # stays first; models, parameters and the netlist go in after it.
    proc run_bench {bench corner parameters netlist folder expected} {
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
        set path [file join $folder run.sp]
        set channel [open $path w]
        puts $channel [join $deck \n]
        close $channel

        if {[catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} ngspice $folder} message]} {
            error "ngspice failed in $folder: $message"
        }
        return [bench_result $folder $expected]
    }

    proc bench_result {folder expected} {
        set log [file join $folder run.log]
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
        set figures [printed_figures $output]
        foreach name $expected {
            if {![dict exists $figures $name]} {
                error "ngspice printed no $name in $folder"
            }
            if {![string is double -strict [dict get $figures $name]]} {
                error "ngspice printed $name = [dict get $figures $name] in $folder"
            }
        }
        return $figures
    }
}
