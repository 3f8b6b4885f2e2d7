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

test hbm-spec {the specification's network gives the 2 kV figure at 7.5 uH} -body {
    set spec [clampsize::read_spec [file join $root spec clamp_1v2.tcl]]
    near [lindex [clampsize::hbm_current $spec 2.0 7.5] 0] 1.2205 0.001
} -result near

# Every row at every edge; at 4 kV the current doubles
test hbm-currents {the currents of each row and edge} -body {
    set spec [clampsize::read_spec [file join $root spec clamp_1v2.tcl]]
    set currents [clampsize::hbm_currents $spec]
    list [dict keys $currents] [dict keys [dict get $currents hbm_4kv_peak_vdd]] \
        [near [lindex [dict get $currents hbm_4kv_peak_vdd 7.5] 0] [expr {2 * 1.2205}] 0.001] \
        [near [lindex [dict get $currents hbm_2kv_peak_vdd 1.5] 0] \
            [lindex [clampsize::hbm_peak 2000 1500 1.5e-6 100e-12] 0] 1e-9]
} -result {{hbm_2kv_peak_vdd hbm_4kv_peak_vdd} {7.5 1.5} near near}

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
# the restorer gives 5 uA/um but 2 uA/um at ss_125, the inverter pfet is
# off at 10 nA/um but 30 nA/um at fs_125, the clamp 1 mA/um per
# volt of VDS at any VGS, and the resistor segment is 85, 100 and 115 kOhm
# at res low, nom and high at every temperature.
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
        set rows {}
        foreach vgs {0 4} {
            foreach vds {0 4} {
                lappend rows [list 0.15 $vgs $vds [expr {1e-3 * $vds}]]
            }
        }
        write_tsv [file join $here clamp.tsv] {l vgs vds id_per_um} $rows
        write_tsv [file join $here clamp_summary.tsv] {l vth ioff_per_um cgg_per_um} {{0.15 0.5 1e-11 1.5e-15}}
        set pfet_off [expr {$corner eq "fs_125" ? 3e-8 : 1e-8}]
        write_tsv [file join $here inv_pfet_summary.tsv] {l vth ioff_per_um cgg_per_um} [list [list 1.0 0.4 $pfet_off 1.5e-15]]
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

# Timer resistor against the leak: 0.45 V of room over 136 kOhm a segment
# takes 3 segments at 1 uA, but 1 at twice that (DR13)
test timer-segments {1 uA without its margin leaves room for 3 segments below the fs_125 threshold} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set timer [clampsize::size_timer [spec_with margins.leak 1.0]]
    list [dict get $timer segments] [dict get $timer threshold] [dict get $timer threshold_corner]
} -cleanup {
    clampsize::use_tables $saved
} -result {3 0.65 fs_125}

test timer-twice-leak {twice the leak leaves room for one segment} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set timer [clampsize::size_timer [spec_with]]
    list [dict get $timer segments] [format %.1e [dict get $timer leak]]
} -cleanup {
    clampsize::use_tables $saved
} -result {1 2.0e-06}

test timer-one-segment {a leak just under the limit of one segment leaves one} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set edge [expr {(1.2 - 0.65 - 0.1) / $cold_segment * 1e6 / 2.0}]
    dict get [clampsize::size_timer [spec_with leak_ua [expr {$edge * 0.999}]]] segments
} -cleanup {
    clampsize::use_tables $saved
} -result 1

test timer-no-segment {a leak just past the limit of one segment is refused} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set edge [expr {(1.2 - 0.65 - 0.1) / $cold_segment * 1e6 / 2.0}]
    catch {clampsize::size_timer [spec_with leak_ua [expr {$edge * 1.001}]]} message
    string match "sizing: the leak of * uA times 2.0 leaves no room for one timer resistor segment*fs_125" $message
} -cleanup {
    clampsize::use_tables $saved
} -result 1

# Capacitor units: t = R C ln(vdd / (vdd - vm)) per unit at ff_125, res low
test timer-units {the capacitor takes the units the on-time needs at ff_125} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set hot [expr {85e3 * [clampsize::resistor_temperature_factor low 125]}]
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

# The check takes the worst corner, fs_125 here: 20 nA of clamp and 20 um
# of pfet at 30 nA/um give 0.62 uA, against 5 uA x 0.5
test standby-at-limit {a standby budget just above the worst corner's prediction passes} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set counts {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit 2 restorer 1}
    lassign [clampsize::check_standby [spec_with standby_max_ua 1.2401] $counts] standby corner
    list [format %.4g $standby] $corner
} -cleanup {
    clampsize::use_tables $saved
} -result {6.2e-07 fs_125}

test standby-past-limit {a standby budget just below the worst corner's prediction fails} -setup {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
} -body {
    set counts {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit 2 restorer 1}
    catch {clampsize::check_standby [spec_with standby_max_ua 1.2399] $counts} message
    string match "sizing: standby current 6.2e-07 A at fs_125 exceeds *" $message
} -cleanup {
    clampsize::use_tables $saved
} -result 1

# Clamp width: a bus that takes the whole allowed peak is refused
test clamp-bus-too-high {3 ohm of wiring leaves no drop for the clamp at 1.22 A} -body {
    catch {clampsize::size_clamp [spec_with bus.wiring_ohm 3.0] 3.6 1.221} message
    set message
} -result {sizing: the bus alone takes more than the allowed peak of 3.600 V at 1.221 A}

# First clamp width of every row. Without a bus the synthetic clamp takes
# current / (1 mA/um x target x 40 um) leaves: 2 kV at 1.5 uH gives
# 1.297 A / 3.6 V, 9 leaves; 4 kV at 1.5 uH gives 2.595 A / 4.05 V, 17.
proc first_clamp {args} {
    set saved [clampsize::use_tables]
    clampsize::use_tables [synthetic_tables]
    set clamp [clampsize::size_clamp_rows [spec_with bus.wiring_ohm 0 bus.leaf_ohm 0 {*}$args]]
    clampsize::use_tables $saved
    return [list [dict get $clamp leaves] [dict get $clamp row] [dict get $clamp inductance_uh]]
}

test clamp-rows-4kv {the 4 kV row at the fast edge sets the first width} -body {
    first_clamp
} -result {17 hbm_4kv_peak_vdd 1.5}

test clamp-rows-4kv-first {the same with the 4 kV row listed first} -body {
    first_clamp hbm_rows {hbm_4kv_peak_vdd {level_kv 4.0 peak_vdd_max 4.5} hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 4.0}}
} -result {17 hbm_4kv_peak_vdd 1.5}

# With 1.5 V allowed at 2 kV: 1.297 A / 1.35 V takes 25 leaves
test clamp-rows-2kv {a tight 2 kV row sets the first width} -body {
    first_clamp hbm_rows.hbm_2kv_peak_vdd.peak_vdd_max 1.5
} -result {25 hbm_2kv_peak_vdd 1.5}

test clamp-rows-2kv-last {the same with the 2 kV row listed last} -body {
    first_clamp hbm_rows {hbm_4kv_peak_vdd {level_kv 4.0 peak_vdd_max 4.5} hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 1.5}}
} -result {25 hbm_2kv_peak_vdd 1.5}

test clamp-rows-slow-edge {with the fast edge first, the fast edge still sets the width} -body {
    first_clamp hbm.inductance_uh {1.5 7.5}
} -result {17 hbm_4kv_peak_vdd 1.5}

# Area of the leaf cells
# FIXED_BBOX of layout/leaf in um: clamp_finger 1.57 x 20.84, res_segment
# 1.27 x 11.26, cap_unit 11.64 x 11.60, inv_unit 3.56 x 12.52 and restorer
# 1.60 x 12.52. 50 x 32.7188 + 3 x 14.3002 + 10 x 135.024 + 2 x 44.5712
# + 20.032 = 3138.255 um2, and a chain of 1, 2 and 4 units adds 5 x 44.5712.
test area-hand-sum {the leaf area against a hand sum of the leaf boxes} -body {
    list [near [clampsize::leaf_area {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit 2 restorer 1}] \
            3138.255 1e-9] \
        [near [clampsize::leaf_area {cell clamp_1v2 clamp_finger 50 res_segment 3 cap_unit 10 inv_unit {1 2 4} restorer 1}] \
            [expr {3138.255 + 5 * 44.5712}] 1e-9]
} -result {near near}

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

# Figures of one round: the worst 2 kV and 4 kV peaks land at ss_hot with
# the fast edge, every other place 0.5 V lower
proc round_figures {peak_2kv peak_4kv {on_times {ss_hot 2.0 ff_hot 1.4 ff_cold 1.8}}} {
    set peaks {}
    foreach {row peak} [list hbm_2kv_peak_vdd $peak_2kv hbm_4kv_peak_vdd $peak_4kv] {
        foreach corner {ss_hot ff_hot ff_cold} {
            foreach edge {7.5 1.5} {
                dict set peaks $row "$corner $edge" \
                    [expr {$corner eq "ss_hot" && $edge eq "1.5" ? $peak : $peak - 0.5}]
            }
        }
    }
    return [dict create peaks $peaks timer_peaks $peaks on_times $on_times]
}

set start {cell clamp_1v2 clamp_finger 30 res_segment 3 cap_unit 20 inv_unit 4 restorer 1}

test closing-converged {figures within the margins end the rounds at once} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.5 4.0]]
} -body {
    set closed [clampsize::close_sizing [spec_with] $start [makeDirectory closing]]
    list [dict get $closed counts] [llength [dict get $closed history]] \
        [dict get [lindex [dict get $closed history] 0] binding]
} -cleanup {
    restore_closing
} -result {{cell clamp_1v2 clamp_finger 30 res_segment 3 cap_unit 20 inv_unit 4 restorer 1} 1 hbm_4kv_peak_vdd}

test closing-at-limits {peaks exactly at 4.0 x 0.9 and 4.5 x 0.9 V are met} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.6 4.05]]
} -body {
    llength [dict get [clampsize::close_sizing [spec_with] $start [makeDirectory closing]] history]
} -cleanup {
    restore_closing
} -result 1

# After a miss every round tries the clamp grown with the last stage kept
# and with it grown, in that order, and keeps the lower peak ratio
test closing-4kv-grows {a 4 kV peak just past 4.5 x 0.9 V grows the clamp} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.0 4.051] [round_figures 3.0 3.9] [round_figures 3.0 3.95]]
} -body {
    set closed [clampsize::close_sizing [spec_with] $start [makeDirectory closing]]
    set history [dict get $closed history]
    set first [lindex $history 0]
    list [dict get $closed counts clamp_finger] [dict get $closed counts inv_unit] [llength $history] \
        [dict get $first binding] [dict get $first rows hbm_4kv_peak_vdd where] \
        [dict get $first rows hbm_4kv_peak_vdd met] [dict get $first rows hbm_2kv_peak_vdd met] \
        [lmap counts $::closing_seen {dict get $counts inv_unit}]
} -cleanup {
    restore_closing
} -result {36 4 2 hbm_4kv_peak_vdd {ss_hot 1.5} 0 1 {4 4 5}}

test closing-stage-helps {the grown stage is kept when its peak ratio is the lower} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.0 4.051] [round_figures 3.0 3.95] [round_figures 3.0 3.9]]
} -body {
    set closed [clampsize::close_sizing [spec_with] $start [makeDirectory closing]]
    list [dict get $closed counts clamp_finger] [dict get $closed counts inv_unit] \
        [lmap tried [dict get [lindex [dict get $closed history] 1] tried] {dict get $tried counts inv_unit}]
} -cleanup {
    restore_closing
} -result {36 5 {4 5}}

test closing-tie {on equal peak ratios the stage is kept as it was} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.0 4.051] [round_figures 3.0 3.9] [round_figures 3.0 3.9]]
} -body {
    dict get [clampsize::close_sizing [spec_with] $start [makeDirectory closing]] counts inv_unit
} -cleanup {
    restore_closing
} -result 4

test closing-2kv-grows {a 2 kV peak just past 4.0 x 0.9 V grows the clamp} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.601 3.5] [round_figures 3.3 3.5] [round_figures 3.4 3.5]]
} -body {
    set closed [clampsize::close_sizing [spec_with] $start [makeDirectory closing]]
    set first [lindex [dict get $closed history] 0]
    list [dict get $closed counts clamp_finger] [dict get $first binding] \
        [dict get $first rows hbm_2kv_peak_vdd met] [dict get $first rows hbm_4kv_peak_vdd met]
} -cleanup {
    restore_closing
} -result {36 hbm_2kv_peak_vdd 0 1}

# The binding row is the least margin, whichever row the specification lists first
test closing-binding-2kv-first {the 2 kV row binds at 3.55 of 3.6 V against 3.9 of 4.05 V} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.55 3.9]]
} -body {
    dict get [lindex [dict get [clampsize::close_sizing [spec_with] $start [makeDirectory closing]] history] 0] binding
} -cleanup {
    restore_closing
} -result hbm_2kv_peak_vdd

test closing-binding-2kv-last {the same with the 4 kV row listed first} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.55 3.9]]
} -body {
    set spec [spec_with hbm_rows {hbm_4kv_peak_vdd {level_kv 4.0 peak_vdd_max 4.5} hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 4.0}}]
    dict get [lindex [dict get [clampsize::close_sizing $spec $start [makeDirectory closing]] history] 0] binding
} -cleanup {
    restore_closing
} -result hbm_2kv_peak_vdd

test closing-binding-4kv {the 4 kV row binds at 3.5 of 3.6 V against 4.0 of 4.05 V} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.5 4.0]]
} -body {
    dict get [lindex [dict get [clampsize::close_sizing [spec_with] $start [makeDirectory closing]] history] 0] binding
} -cleanup {
    restore_closing
} -result hbm_4kv_peak_vdd

test closing-missing-row {figures without a row of the specification fail} -setup {
    set ::closing_seen {}
    set figures [round_figures 3.0 3.5]
    dict unset figures peaks hbm_4kv_peak_vdd
    scripted_closing [list $figures]
} -body {
    catch {clampsize::close_sizing [spec_with] $start [makeDirectory closing]} message
    set message
} -cleanup {
    restore_closing
} -result {sizing: no closing figures of the HBM row hbm_4kv_peak_vdd}

test closing-on-time {an on-time just short of 1.3 us grows the capacitor alone} -setup {
    set ::closing_seen {}
    scripted_closing [list [round_figures 3.5 3.9 {ff_hot 1.299 ss_hot 2.0 ff_cold 1.8}] [round_figures 3.5 3.9]]
} -body {
    set closed [clampsize::close_sizing [spec_with] $start [makeDirectory closing]]
    list [dict get $closed counts cap_unit] [dict get $closed counts clamp_finger] \
        [dict get [lindex [dict get $closed history] 0] on_corner] [llength $::closing_seen]
} -cleanup {
    restore_closing
} -result {22 30 ff_hot 2}

test closing-gives-up {rounds that never meet the 4 kV peak end in an error naming it} -setup {
    set ::closing_seen {}
    scripted_closing [lrepeat 15 [round_figures 3.0 4.5]]
} -body {
    catch {clampsize::close_sizing [spec_with] $start [makeDirectory closing]} message
    list [llength $::closing_seen] $message
} -cleanup {
    restore_closing
} -result {15 {sizing: closing runs did not converge in 8 rounds: hbm_4kv_peak_vdd 4.500 V at ss_hot 1.5 uH (at most 4.050)}}

# Edges printed by the hbm bench against the specification's
test edges-same {the specification's edges come back in its own spelling} -body {
    clampsize::check_edges [spec_with] {7.50000e+00 1.5} run
} -result {7.5 1.5}

test edges-swapped {edges in the other order are refused} -body {
    catch {clampsize::check_edges [spec_with] {1.5 7.5} run} message
    set message
} -result {sizing: the hbm bench in run ran edges of 1.5, 7.5 uH, the specification lists 7.5, 1.5 uH}

test edges-one-missing {one edge too few is refused} -body {
    catch {clampsize::check_edges [spec_with] {7.5} run} message
    set message
} -result {sizing: the hbm bench in run ran edges of 7.5 uH, the specification lists 7.5, 1.5 uH}

# Bench runs: every printed value, and several runs at once
set typical {process tt res nom cap nom temp 27}
set resistor [file join $root tests cases cross one_resistor.spice]

proc bench_job {deck netlist folder} {
    return [dict create bench [file join $::root tests cases simulate $deck] corner $::typical \
        parameters {vdd 1.2} netlist $netlist folder $folder]
}

test printed-series {a name printed twice keeps both values in order, the figures the last} -body {
    set output "edge_uh = 7.5\nvdd_peak_v = 3.1\n  noise\nedge_uh = 1.5\nvdd_peak_v = 3.6\n"
    list [clampsize::printed_series $output] [clampsize::printed_figures $output]
} -result {{edge_uh {7.5 1.5} vdd_peak_v {3.1 3.6}} {edge_uh 1.5 vdd_peak_v 3.6}}

test series-uneven {a name printed fewer times than another is refused} -body {
    set folder [makeDirectory uneven]
    makeFile "edge_uh = 7.5\nvdd_peak_v = 3.1\nedge_uh = 1.5\n" [file join $folder run.log]
    catch {clampsize::bench_series $folder {edge_uh vdd_peak_v}} message
    string match "ngspice printed 1 values of vdd_peak_v in *uneven, expected 2" $message
} -result 1

test series-not-number {a printed value that is no number is refused} -body {
    set folder [makeDirectory garbled]
    makeFile "edge_uh = 7.5\nvdd_peak_v = 3.1V\n" [file join $folder run.log]
    catch {clampsize::bench_series $folder {edge_uh vdd_peak_v}} message
    string match "ngspice printed vdd_peak_v = 3.1V in *garbled" $message
} -result 1

test series-nan {a peak printed as nan or inf is refused, not compared} -body {
    set refused {}
    foreach value {nan -nan inf} {
        set folder [makeDirectory not_finite_$value]
        makeFile "edge_uh = 7.5\nvdd_peak_v = $value\n" [file join $folder run.log]
        lappend refused [catch {clampsize::bench_series $folder {edge_uh vdd_peak_v}}] \
            [catch {clampsize::bench_result $folder {vdd_peak_v}}]
    }
    set refused
} -result {1 1 1 1 1 1}

test series-missing {a figure never printed is refused} -body {
    set folder [makeDirectory unprinted]
    makeFile "edge_uh = 7.5\n" [file join $folder run.log]
    catch {clampsize::bench_series $folder {edge_uh timer_peak_v}} message
    string match "ngspice printed no timer_peak_v in *unprinted" $message
} -result 1

test series-no-log {a run without a log is refused} -body {
    catch {clampsize::bench_series [makeDirectory no_log] {edge_uh}} message
    string match "no ngspice log in *no_log" $message
} -result 1

test run-benches {runs at once each leave their own figures} -body {
    set first [makeDirectory pool_first]
    set second [makeDirectory pool_second]
    set ::env(CLAMPSIZE_JOBS) 2
    clampsize::run_benches [list [bench_job prints_twice.spice $resistor $first] \
        [bench_job prints_twice.spice $resistor $second]]
    list [clampsize::bench_series $first {edge_uh supply_v}] [clampsize::bench_series $second {supply_v}]
} -cleanup {
    unset ::env(CLAMPSIZE_JOBS)
} -result {{edge_uh {1.5 3} supply_v {1.2 2.4}} {supply_v {1.2 2.4}}}

test run-benches-failed {a run that exits with an error is named, and the others still run} -body {
    set good [makeDirectory pool_good]
    set bad [makeDirectory pool_bad]
    set ::env(CLAMPSIZE_JOBS) 1
    set status [catch {clampsize::run_benches [list [bench_job prints_twice.spice [file join $good none.spice] $bad] \
        [bench_job prints_twice.spice $resistor $good]]} message]
    list $status [string match "ngspice failed in *pool_bad: *" $message] \
        [dict get [clampsize::bench_series $good {supply_v}] supply_v]
} -cleanup {
    unset ::env(CLAMPSIZE_JOBS)
} -result {1 1 {1.2 2.4}}

test run-benches-seconds {a job that names a seconds file gets its wall time there, and only that job} -body {
    set timed [makeDirectory pool_timed]
    set untimed [makeDirectory pool_untimed]
    set seconds [file join $timed seconds.txt]
    set job [dict merge [bench_job prints_twice.spice $resistor $timed] [list seconds $seconds]]
    clampsize::run_benches [list $job [bench_job prints_twice.spice $resistor $untimed]]
    set text [string trim [tcltest::viewFile $seconds]]
    list [clampsize::plain_number $text] [expr {$text >= 0 && $text < 60}] \
        [glob -nocomplain -tails -directory $untimed seconds.txt]
} -result {1 1 {}}

test run-benches-error-file {a failed run leaves its reason in error.txt and a good one leaves none} -body {
    set good [makeDirectory pool_error_good]
    set bad [makeDirectory pool_error_bad]
    makeFile "stale\n" [file join $good error.txt]
    catch {clampsize::run_benches [list [bench_job prints_twice.spice [file join $good none.spice] $bad] \
        [bench_job prints_twice.spice $resistor $good]]}
    list [file exists [file join $good error.txt]] \
        [string match "child process exited abnormally*" [tcltest::viewFile [file join $bad error.txt]]]
} -result {0 1}

test run-benches-error-in-log {a run whose log holds an error fails when read} -body {
    set folder [makeDirectory pool_log]
    clampsize::run_benches [list [bench_job fails.spice $resistor $folder]]
    catch {clampsize::bench_series $folder {supply_v}} message
    string match "ngspice failed in *pool_log: Error: *" $message
} -result 1

test run-benches-width {a garbled CLAMPSIZE_JOBS is refused} -body {
    set ::env(CLAMPSIZE_JOBS) two
    catch {clampsize::parallel_width} message
    set message
} -cleanup {
    unset ::env(CLAMPSIZE_JOBS)
} -result {cannot run 'two' benches at once}

test run-benches-width-omp {OMP_NUM_THREADS of 1, as the runners set it for ngspice, does not narrow the pool} -body {
    unset -nocomplain ::env(CLAMPSIZE_JOBS)
    set ::env(OMP_NUM_THREADS) 1
    set width [clampsize::parallel_width]
    unset ::env(OMP_NUM_THREADS)
    list [expr {$width == [exec env -u OMP_NUM_THREADS nproc]}] [expr {$width >= 1}]
} -result {1 1}

cleanupTests
