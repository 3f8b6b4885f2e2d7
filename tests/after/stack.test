# The engine's predictions for stack_clamp_3v3 against ngspice runs of the
# schematic that `make build` wrote and against its sign-off on the
# extracted layout. Runs after `signoff run signoff/stack_clamp_3v3.toml`.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require clampsize
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set built [file join $root build stack_clamp_3v3]
set schematic [file join $built stack_clamp_3v3.spice]
set benches [file join $root benches stack_clamp_3v3]
set signed [file join $root build signoff stack_clamp_3v3]
set extracted [file join $signed netlists stack_clamp_3v3.spice]
set clamp_device {sky130_fd_pr__pfet_01v8 .*\mw=20\M.*\ml=0\.25\M}
set ss_hot {process ss res high cap high temp 125}
set typical {process tt res nom cap nom temp 27}

proc predicted {name} {
    set predicted [clampsize::read_dict_file [file join $::built predicted.tcl]]
    if {![dict exists $predicted $name]} {
        error "build/stack_clamp_3v3/predicted.tcl has no $name"
    }
    return [dict get $predicted $name]
}

proc near {value expected tolerance} {
    puts "[format %.4g $value] against [format %.4g $expected]"
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value, expected $expected within [expr {$tolerance * 100}]%"
}

# Peak VDD of the hbm bench on a netlist at the corner and edge of the
# engine's worst 2 kV peak
proc worst_peak {netlist folder} {
    variable ::clampsize::closing_corners
    lassign [dict get [predicted peak_worst] hbm_2kv_peak_vdd] peak where
    lassign $where corner edge
    clampsize::run_bench [file join $::benches hbm.spice] [dict get $::clampsize::closing_corners $corner] \
        {vdd 3.3 hbm_kv 2} $netlist $folder {}
    set series [clampsize::bench_series $folder {edge_uh vdd_peak_v}]
    set index [lsearch -exact -real [dict get $series edge_uh] $edge]
    if {$index < 0} {
        error "the hbm bench in $folder ran no edge of $edge uH"
    }
    return [list [lindex [dict get $series vdd_peak_v] $index] $peak]
}

# Nbias in steady state at tt: an op of the sized schematic against the
# divider's ratio of segments from the leaf counts, a hand calculation, which the engine's
# prediction must equal
test nbias-typical {Nbias of the sized schematic at tt against the divider's ratio of segments} -body {
    set counts [clampsize::read_counts [file join $built counts.tcl]]
    set hand [expr {3.3 * [dict get $counts divider_lower] \
        / double([dict get $counts divider_upper] + [dict get $counts divider_lower])}]
    set folder [makeDirectory stack_nbias]
    set channel [open [file join $folder op.spice] w]
    puts $channel [join {
        "stack_clamp_3v3 steady state"
        "Xdut vdd 0 stack_clamp_3v3"
        "Vdd vdd 0 {vdd}"
        ".control"
        "set num_threads=1"
        "op"
        "let nbias_v = v(xdut.nbias)"
        "let mid_v = v(xdut.mid)"
        {echo "nbias_v = $&nbias_v"}
        {echo "mid_v = $&mid_v"}
        ".endc"
        ".end"
    } \n]
    close $channel
    set figures [clampsize::run_bench [file join $folder op.spice] $typical {vdd 3.3} $schematic \
        [file join $folder run] {nbias_v mid_v}]
    list [near [dict get $figures nbias_v] $hand 0.02] [near [predicted nbias_v] $hand 1e-9]
} -result {near near}

# The closing runs put the bus model in series, which the written
# schematic leaves out, so the bench on the schematic reads somewhat lower
test peak-worst {the predicted 2 kV peak against the hbm bench on the schematic at the worst corner} -body {
    lassign [worst_peak $schematic [makeDirectory stack_peak]] bench peak
    near $bench $peak 0.10
} -result near

# The written schematic with the bus put back as the engine's runs have it
# must give the engine's own figure
test peak-worst-bus {the hbm bench on the schematic with the bus model gives the predicted peak} -body {
    set channel [open $schematic r]
    set lines [split [read $channel] \n]
    close $channel
    set bus [predicted bus_ohm]
    set split {}
    foreach line $lines {
        if {[string match X* $line]} {
            set line [regsub -all {\mVSS\M} [regsub -all {\mVDD\M} $line vdd_devices] vss_devices]
        }
        lappend split $line
        if {[string match .subckt* $line]} {
            lappend split "Rbus_vdd VDD vdd_devices [expr {$bus / 2.0}]" "Rbus_vss vss_devices VSS [expr {$bus / 2.0}]"
        }
    }
    set folder [makeDirectory stack_peak_bus]
    set netlist [file join $folder stack_clamp_3v3.spice]
    set channel [open $netlist w]
    puts $channel [join $split \n]
    close $channel
    lassign [worst_peak $netlist [file join $folder run]] bench peak
    near $bench $peak 0.01
} -result near

# On-time at tt: the engine's charge-time estimate against the step bench
test on-time-typical {the predicted on-time against the step bench on the schematic at tt} -body {
    set figures [clampsize::run_bench [file join $benches step.spice] $typical {vdd 3.3} $schematic \
        [makeDirectory stack_step] {on_time_us}]
    near [dict get $figures on_time_us] [predicted on_time_tt_us] 0.25
} -result near

# The engine's width study at tt against the sweep bench, run as signoff
# runs it at tt on the sized schematic: the stack current at a share of
# 0.50 and the step at the maximum
test sweep-typical {the tables' stack current at equal widths and share at the maximum against the sweep at tt} -body {
    set folder [makeDirectory stack_sweep]
    set header [file join $folder header.spice]
    clampsize::write_text $header "[clampsize::model_header tt nom nom 27]\n"
    set output [exec env SIGNOFF_DIR=[file join $folder run] SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$schematic \
        [info nameofexecutable] [file join $root sim sweep.tcl]]
    set figures [clampsize::printed_figures $output]
    set counts [clampsize::read_counts [file join $built counts.tcl]]
    set total [expr {2 * [dict get $counts stack_finger] * [clampsize::leaf_width stack_finger clamp]}]
    set optimum [dict get [predicted width_optimum] tt]
    set index [lsearch -exact [predicted sweep_shares] 0.50]
    set engine [expr {[lindex [dict get $optimum current_a_per_um] $index] * $total}]
    puts "share at the maximum [dict get $figures peak_ratio] in the sweep, [dict get $optimum share] on the tables"
    list [expr {[dict get $figures total_um] == $total}] [near [dict get $figures equal_a] $engine 0.05] \
        [expr {[dict get $figures peak_ratio] eq [dict get $optimum share]}]
} -result {1 near 1}

# The extracted block. The hbm bench prints the slow edge (7.5 uH) first.

# Bus resistance: the engine's model against the extracted block
test bus-resistance {the engine's bus model against the extracted port-to-port resistance} -body {
    near [bus_resistance $extracted stack_clamp_3v3 $clamp_device [makeDirectory bus]] [predicted bus_ohm] 0.20
} -result near

# At the slow edge the peak comes with the peak current, so it is the
# stack's drop on the schematic plus that current through the extracted bus
test peak-from-bus {stack drop plus peak current times bus resistance at ss_hot, 7.5 uH} -body {
    set bus [bus_resistance $extracted stack_clamp_3v3 $clamp_device [makeDirectory bus_again]]
    set folder [makeDirectory hbm_schematic]
    clampsize::run_bench [file join $benches hbm.spice] $ss_hot {vdd 3.3 hbm_kv 2} $schematic $folder {}
    set series [clampsize::bench_series $folder {edge_uh vdd_peak_v ipeak_a}]
    set slow [lsearch -exact -real [dict get $series edge_uh] 7.5]
    set estimate [expr {[lindex [dict get $series vdd_peak_v] $slow] + [lindex [dict get $series ipeak_a] $slow] * $bus}]
    near [lindex [signed_values hbm_2kv_peak_vdd "ss_hot hbm_kv=2"] $slow] $estimate 0.10
} -result near

# At the fast edge the peak comes in the first nanosecond, while the
# predrivers pull the clamp gates down through the extracted wiring, which
# the engine's closing runs leave out
test peak-fast-edge {the predicted 2 kV peak against the extracted block at the engine's worst corner and edge} -body {
    lassign [dict get [predicted peak_worst] hbm_2kv_peak_vdd] peak where
    lassign $where corner edge
    set index [lsearch -exact -real {7.5 1.5} $edge]
    near [lindex [signed_values hbm_2kv_peak_vdd "$corner hbm_kv=2"] $index] $peak 0.10
} -result near

# Nbias of the extracted block at tt against the divider's ratio of segments
test nbias-extracted {the sign-off's Nbias ratio at tt against the divider's ratio of segments} -body {
    set counts [clampsize::read_counts [file join $built counts.tcl]]
    set hand [expr {[dict get $counts divider_lower] / double([dict get $counts divider_upper] + [dict get $counts divider_lower])}]
    near [signed_value nbias_ratio tt] $hand 0.02
} -result near

cleanupTests
