# Engine pieces that need no device tables: HBM current, resistor
# temperature factor, charge time and picking the worst of named values
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value, expected $expected within [expr {$tolerance * 100}]%"
}

# HBM peak current
# Overdamped series RLC: alpha = R/2L = 1e8 /s, omega0 = 1/sqrt(LC) =
# 3.651e7 /s, roots -6.897e6 and -1.931e8 /s; the peak falls at
# ln(s2/s1)/(s1-s2) = 17.9 ns and is V/(L(s1-s2)) (e^s1t - e^s2t) = 1.2205 A,
# about 8% under V/R.
test hbm-2kv {2 kV through 1.5 kOhm and 7.5 uH peaks at 1.2205 A at 17.9 ns} -body {
    lassign [clampsize::hbm_peak 2000 1500 7.5e-6 100e-12] current time
    list [near $current 1.2205 0.001] [near $time 17.89e-9 0.002]
} -result {near near}

test hbm-no-inductance {without inductance the peak is V/R at once} -body {
    clampsize::hbm_peak 2000 1500 0 100e-12
} -result {1.3333333333333333 0.0}

test hbm-critical {the branches meet at critical damping} -body {
    set critical [expr {2 * sqrt(7.5e-6 / 100e-12)}]
    set below [lindex [clampsize::hbm_peak 2000 [expr {$critical * 0.9999}] 7.5e-6 100e-12] 0]
    set at [lindex [clampsize::hbm_peak 2000 $critical 7.5e-6 100e-12] 0]
    set above [lindex [clampsize::hbm_peak 2000 [expr {$critical * 1.0001}] 7.5e-6 100e-12] 0]
    list [near $below $at 0.001] [near $above $at 0.001]
} -result {near near}

test hbm-spec {the specification's network gives the 2 kV figure} -body {
    set spec [clampsize::read_spec [file join $root spec clamp_1v2.tcl]]
    near [lindex [clampsize::hbm_current $spec] 0] 1.2205 0.001
} -result near

test hbm-simulated {ngspice's transient of the same network peaks within 0.5%} -body {
    set folder [makeDirectory hbm_rlc]
    file copy -force [file join $root tests cases hbm rlc.spice] $folder
    exec sh -c {cd "$1" && exec ngspice -b rlc.spice > run.log 2>&1} ngspice $folder
    set figures [clampsize::bench_result $folder ipeak_a]
    near [dict get $figures ipeak_a] [lindex [clampsize::hbm_peak 2000 1500 7.5e-6 100e-12] 0] 0.005
} -result near

# Resistor over temperature, from the model card
test resistor-hot {R at 125 C is 0.78 of R at 25 C, res nom} -body {
    near [clampsize::resistor_temperature_factor nom 125] 0.780 0.002
} -result near

test resistor-cold {R at -40 C is 1.172 of R at 25 C, res nom} -body {
    near [clampsize::resistor_temperature_factor nom -40] 1.1720 0.002
} -result near

test resistor-tnom {R at 25 C is the ngspice value} -body {
    clampsize::resistor_temperature_factor high 25
} -result 1.0

# Charge time with a constant capacitance: R C ln(vdd / (vdd - vth))
test charge-time-constant {a flat C gives the RC logarithm} -setup {
    rename clampsize::capacitance saved_capacitance
    proc clampsize::capacitance {corner v} {return 1e-12}
} -body {
    set time [clampsize::charge_time tt_27 1e6 1.2 0.6]
    near $time [expr {1e6 * 1e-12 * log(2.0)}] 0.001
} -cleanup {
    rename clampsize::capacitance {}
    rename saved_capacitance clampsize::capacitance
} -result near

# Worst of named values, both orders
test worst-max-first {the greatest is found when it comes first} -body {
    clampsize::worst_of max {ss_hot 3.4 ff_hot 2.9}
} -result {3.4 ss_hot}

test worst-max-last {the greatest is found when it comes last} -body {
    clampsize::worst_of max {ff_hot 2.9 ss_hot 3.4}
} -result {3.4 ss_hot}

test worst-min-first {the least is found when it comes first} -body {
    clampsize::worst_of min {ff_hot 1.1 ss_hot 1.6}
} -result {1.1 ff_hot}

test worst-min-last {the least is found when it comes last} -body {
    clampsize::worst_of min {ss_hot 1.6 ff_hot 1.1}
} -result {1.1 ff_hot}

test worst-empty {nothing to pick from is an error} -body {
    catch {clampsize::worst_of max {}} message
    set message
} -result {no values to pick the max of}

# Synthetic tables
# A folder of tables with round values: every inverter switches at 0.55 V
# but fs_125 (0.65 V) and fs_m40 (0.60 V), the capacitor unit is a flat 1 pF,
# the restorer gives 5 uA/um but 2 uA/um at ss_125, and the resistor segment
# is 85, 100 and 115 kOhm at res low, nom and high at every temperature.
proc write_tsv {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# synthetic table of tests/engine.test"
    puts $channel [join $header \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}

proc synthetic_tables {} {
    set folder [makeDirectory synthetic_tables]
    foreach corner [clampsize::table_corners] {
        set here [file join $folder $corner]
        set vm 0.55
        if {$corner in {fs_125 fs_m40}} {
            set vm [dict get {fs_125 0.65 fs_m40 0.60} $corner]
        }
        write_tsv [file join $here inverter.tsv] {lp vm} [list [list 1.0 $vm]]
        write_tsv [file join $here capacitor.tsv] {vg c_farad} {{0 1e-12} {1.2 1e-12}}
        set drive [expr {$corner eq "ss_125" ? 2e-6 : 5e-6}]
        set rows {}
        foreach vgs {0 4} {
            foreach vds {0.05 4} {
                lappend rows [list 0.35 $vgs $vds $drive]
            }
        }
        write_tsv [file join $here restorer.tsv] {l vgs vds id_per_um} $rows
        write_tsv [file join $here clamp_summary.tsv] {l vth ioff_per_um cgg_per_um} {{0.15 0.5 1e-11 1.5e-15}}
        write_tsv [file join $here inv_pfet_summary.tsv] {l vth ioff_per_um cgg_per_um} {{1.0 0.4 1e-8 1.5e-15}}
        write_tsv [file join $here inv_nfet_summary.tsv] {l vth ioff_per_um cgg_per_um} {{0.35 0.4 1e-10 1.5e-15}}
    }
    set rows {}
    foreach {res r} {low 85000 nom 100000 high 115000} {
        foreach temp {-40 27 125} {
            lappend rows [list $res $temp $r]
        }
    }
    write_tsv [file join $folder rescap resistor.tsv] {res temp r_ohm} $rows
    return $folder
}

proc spec_with {args} {
    set spec [clampsize::read_spec [file join $::root spec clamp_1v2.tcl]]
    foreach {path value} $args {
        dict set spec {*}[split $path .] $value
    }
    return $spec
}

# Cold segment at res high: 115 kOhm x (1 + 2.62e-3 x 65 + 2.7e-6 x 65^2)
set cold_segment [expr {115e3 * [clampsize::resistor_temperature_factor high -40]}]

# Timer resistor against the leak
test timer-segments {1 uA leaves room for 3 segments below the fs_125 threshold} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set timer [clampsize::size_timer [spec_with]]
    list [dict get $timer segments] [dict get $timer threshold] [dict get $timer threshold_corner]
} -cleanup {
    clampsize::use_tables $saved
} -result {3 0.65 fs_125}

test timer-one-segment {a leak just under the limit of one segment leaves one} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set edge [expr {(1.2 - 0.65 - 0.1) / $cold_segment * 1e6}]
    dict get [clampsize::size_timer [spec_with leak_ua [expr {$edge * 0.999}]]] segments
} -cleanup {
    clampsize::use_tables $saved
} -result 1

test timer-no-segment {a leak just past the limit of one segment is refused} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set edge [expr {(1.2 - 0.65 - 0.1) / $cold_segment * 1e6}]
    catch {clampsize::size_timer [spec_with leak_ua [expr {$edge * 1.001}]]} message
    string match "sizing: the leak of * leaves no room for one timer resistor segment*fs_125" $message
} -cleanup {
    clampsize::use_tables $saved
} -result 1

# Capacitor units: t = R C ln(vdd / (vdd - vm)) per unit at ff_125, res low
test timer-units {the capacitor takes the units the on-time needs at ff_125} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set hot [expr {3 * 85e3 * [clampsize::resistor_temperature_factor low 125]}]
    set unit [expr {$hot * 1e-12 * log(1.2 / (1.2 - 0.55))}]
    set expected [expr {int(ceil(1.0e-6 * 1.3 / $unit))}]
    set units [dict get [clampsize::size_timer [spec_with]] units]
    expr {$units == $expected ? "equal" : "$units, expected $expected"}
} -cleanup {
    clampsize::use_tables $saved
} -result equal

# Restorer drive, least at ss_125
test restorer-one {one restorer gives the 2 uA that twice the leak needs} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set restorer [clampsize::size_restorer [spec_with]]
    list [dict get $restorer count] [dict get $restorer corner]
} -cleanup {
    clampsize::use_tables $saved
} -result {1 ss_125}

test restorer-two {a current margin just past one restorer's drive takes two} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    dict get [clampsize::size_restorer [spec_with margins.restorer_current 2.01]] count
} -cleanup {
    clampsize::use_tables $saved
} -result 2

# Standby at ff_125: 2000 um of clamp at 10 pA/um and 20 um of pfet at
# 10 nA/um give 0.22 uA, against 5 uA x 0.5 in the specification's file
test standby-sum {standby adds the clamp and the off pfet of a one-stage chain} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set counts {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit 2 restorer 1}
    format %.4g [clampsize::standby_current $counts]
} -cleanup {
    clampsize::use_tables $saved
} -result 2.2e-07

test standby-three-stages {the second stage's nfet is the one off} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set counts {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit {1 2 4} restorer 1}
    format %.4g [clampsize::standby_current $counts]
} -cleanup {
    clampsize::use_tables $saved
} -result 5.21e-07

test standby-at-limit {a standby budget just above the prediction passes} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set counts {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit 2 restorer 1}
    format %.4g [clampsize::check_standby [spec_with standby_max_ua 0.4401] $counts]
} -cleanup {
    clampsize::use_tables $saved
} -result 2.2e-07

test standby-past-limit {a standby budget just below the prediction fails} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set counts {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit 2 restorer 1}
    catch {clampsize::check_standby [spec_with standby_max_ua 0.4399] $counts} message
    string match "sizing: standby current 2.2e-07 A at ff_125 exceeds *" $message
} -cleanup {
    clampsize::use_tables $saved
} -result 1

# Clamp width: a bus that takes the whole allowed peak is refused
test clamp-bus-too-high {3 ohm of wiring leaves no drop for the clamp at 1.22 A} -body {
    catch {clampsize::size_clamp [spec_with bus.wiring_ohm 3.0] 1.221} message
    set message
} -result {sizing: the bus alone takes more than the allowed peak of 3.600 V at 1.221 A}

# Area of the leaf cells
test area-limits {the area limit passes just above the leaf area and fails just below} -body {
    set counts {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit 2 restorer 1}
    set area [clampsize::leaf_area $counts]
    set above [catch {clampsize::check_area [spec_with area_max_um2 [expr {$area + 1}]] $counts}]
    set below [catch {clampsize::check_area [spec_with area_max_um2 [expr {$area - 1}]] $counts} message]
    list $above $below [string match "sizing: the leaf cells alone take *" $message]
} -result {0 1 1}

# Closing rounds, with the benches replaced by scripted figures
proc scripted_closing {rounds} {
    set ::scripted $rounds
    rename clampsize::closing_figures saved_closing_figures
    proc clampsize::closing_figures {spec counts folder} {
        set ::scripted [lassign $::scripted figures]
        lappend ::closing_seen $counts
        return $figures
    }
}

proc restore_closing {} {
    rename clampsize::closing_figures {}
    rename saved_closing_figures clampsize::closing_figures
}

test closing-converged {figures within the margins end the rounds at once} -setup {
    set ::closing_seen {}
    scripted_closing {{peaks {ss_hot 3.5 ff_hot 3.0} on_times {ss_hot 2.0 ff_hot 1.4}}}
} -body {
    set counts {cell clamp_1v2 clamp_finger 30 res_segment 3 cap_unit 20 inv_unit 4 restorer 1}
    set closed [clampsize::close_sizing [spec_with] $counts [makeDirectory closing]]
    list [dict get $closed counts] [llength [dict get $closed history]]
} -cleanup {
    restore_closing
} -result {{cell clamp_1v2 clamp_finger 30 res_segment 3 cap_unit 20 inv_unit 4 restorer 1} 1}

test closing-peak {a peak just past 4.0 x 0.9 V grows the clamp and its last stage} -setup {
    set ::closing_seen {}
    scripted_closing {
        {peaks {ff_hot 3.0 ss_hot 3.601} on_times {ss_hot 2.0 ff_hot 1.4}}
        {peaks {ss_hot 3.4 ff_hot 3.0} on_times {ss_hot 2.0 ff_hot 1.4}}
    }
} -body {
    set counts {cell clamp_1v2 clamp_finger 30 res_segment 3 cap_unit 20 inv_unit 4 restorer 1}
    set closed [clampsize::close_sizing [spec_with] $counts [makeDirectory closing]]
    set last [dict get $closed counts]
    list [dict get $last clamp_finger] [dict get $last inv_unit] [dict get $last cap_unit] \
        [dict get [lindex [dict get $closed history] 0] peak_corner]
} -cleanup {
    restore_closing
} -result {36 5 20 ss_hot}

test closing-on-time {an on-time just short of 1.3 us grows the capacitor} -setup {
    set ::closing_seen {}
    scripted_closing {
        {peaks {ss_hot 3.5 ff_hot 3.0} on_times {ff_hot 1.299 ss_hot 2.0}}
        {peaks {ss_hot 3.5 ff_hot 3.0} on_times {ff_hot 1.4 ss_hot 2.0}}
    }
} -body {
    set counts {cell clamp_1v2 clamp_finger 30 res_segment 3 cap_unit 20 inv_unit 4 restorer 1}
    set closed [clampsize::close_sizing [spec_with] $counts [makeDirectory closing]]
    list [dict get $closed counts cap_unit] [dict get $closed counts clamp_finger] \
        [dict get [lindex [dict get $closed history] 0] on_corner]
} -cleanup {
    restore_closing
} -result {22 30 ff_hot}

test closing-gives-up {rounds that never meet the peak end in an error} -setup {
    set ::closing_seen {}
    scripted_closing [lrepeat 8 {peaks {ss_hot 4.5 ff_hot 3.0} on_times {ss_hot 2.0 ff_hot 1.4}}]
} -body {
    set counts {cell clamp_1v2 clamp_finger 30 res_segment 3 cap_unit 20 inv_unit 4 restorer 1}
    catch {clampsize::close_sizing [spec_with] $counts [makeDirectory closing]} message
    list [llength $::closing_seen] [string match "sizing: closing runs did not converge in 8 rounds: peak VDD 4.500 V at ss_hot*" $message]
} -cleanup {
    restore_closing
} -result {8 1}

cleanupTests
