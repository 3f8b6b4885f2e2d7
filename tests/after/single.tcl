# The engine's predictions against the benches on an extracted block of
# the single topology. The caller sets block, vdd, clamp_device (a pattern
# of the clamp's device lines) and prefix (of the test names).
set signed [file join $root build signoff $block]
set extracted [file join $signed netlists $block.spice]
set schematic [file join $root build $block $block.spice]
set benches [file join $root benches $block]
set ss_hot {process ss res high cap high temp 125}
set typical {process tt res nom cap nom temp 27}

proc predicted {name} {
    set predicted [clampsize::read_dict_file [file join $::root build $::block predicted.tcl]]
    if {![dict exists $predicted $name]} {
        error "build/$::block/predicted.tcl has no $name"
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

# HBM peak current: the closed form against the hbm bench on the layout,
# edge by edge
test ${prefix}hbm-current {the closed-form peak current of each edge against the hbm bench at tt, 2 kV} -body {
    set folder [makeDirectory hbm_tt]
    clampsize::run_bench [file join $benches hbm.spice] $typical [list vdd $vdd hbm_kv 2] $extracted $folder {}
    set series [clampsize::bench_series $folder {edge_uh ipeak_a}]
    set results {}
    foreach edge [dict get $series edge_uh] current [dict get $series ipeak_a] {
        set edge [format %g $edge]
        lappend results $edge [near $current [dict get [predicted hbm_current_a] hbm_2kv_peak_vdd $edge] 0.02]
    }
    set results
} -result {7.5 near 1.5 near}

# On-time at tt: the engine's charge-time estimate against the step bench
test ${prefix}on-time-typical {the predicted on-time against the step bench at tt} -body {
    near [signed_value on_time tt] [predicted on_time_tt_us] 0.25
} -result near

# Standby: the tables against the standby bench. At 27 C the bench's
# default gmin of 1e-12 adds a few pA per junction, which the tables run
# without, so the typical point is held to 40% and the hot one to 25%.
test ${prefix}standby-typical {the predicted standby current against the bench at tt, 27 C} -body {
    near [signed_value standby_current "tt temp=27"] [predicted standby_tt_ua] 0.40
} -result near

# The same bench at the tables' gmin of 1e-15, so that only the prediction
# is held
test ${prefix}standby-typical-gmin {the predicted standby current against the bench at tt, 27 C and gmin 1e-15} -body {
    set channel [open [file join $benches standby.spice] r]
    set text [read $channel]
    close $channel
    if {[regsub -all -line {^\.options klu$} $text ".options klu gmin=1e-15" text] != 1} {
        error "standby bench: no single '.options klu' line"
    }
    set folder [makeDirectory standby_gmin]
    set deck [file join $folder standby.spice]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set figures [clampsize::run_bench $deck $typical [list vdd $vdd] $extracted [file join $folder run] {idd_ua}]
    near [dict get $figures idd_ua] [predicted standby_tt_ua] 0.05
} -result near

test ${prefix}standby-hot {the predicted standby current against the bench at ff_hot, 125 C (DR8)} -body {
    near [signed_value standby_current "ff_hot temp=125"] [predicted standby_ff_hot_ua] 0.25
} -result near

# Peak VDD at ss_hot, the worse edge of each row: the engine's closing run
# on the schematic with its bus model against the hbm bench on the layout
# (DR11, DR12)
test ${prefix}peak-ss-hot-2kv {the predicted 2 kV peak VDD against the hbm bench at ss_hot} -body {
    near [greatest [signed_values hbm_2kv_peak_vdd "ss_hot hbm_kv=2"]] \
        [dict get [predicted peak_ss_hot_v] hbm_2kv_peak_vdd] 0.10
} -result near

test ${prefix}peak-ss-hot-4kv {the predicted 4 kV peak VDD against the hbm bench at ss_hot} -body {
    near [greatest [signed_values hbm_4kv_peak_vdd "ss_hot hbm_kv=4"]] \
        [dict get [predicted peak_ss_hot_v] hbm_4kv_peak_vdd] 0.10
} -result near

# Bus resistance: the engine's model against the extracted block (DR1)
test ${prefix}bus-resistance {the engine's bus model against the extracted port-to-port resistance} -body {
    near [bus_resistance $extracted $block $clamp_device [makeDirectory bus]] [predicted bus_ohm] 0.20
} -result near

# Peak VDD as the clamp's drop on the schematic plus the peak current
# through the extracted bus, against the hbm bench on the layout, at the
# slow edge (DR1). At the fast edge the peak comes in the first
# nanosecond, before the current has built up, so the bus adds little there.
test ${prefix}peak-from-bus {clamp drop plus peak current times bus resistance at ss_hot, 7.5 uH} -body {
    set bus [bus_resistance $extracted $block $clamp_device [makeDirectory bus_again]]
    set folder [makeDirectory hbm_schematic]
    clampsize::run_bench [file join $benches hbm.spice] $ss_hot [list vdd $vdd hbm_kv 2] $schematic $folder {}
    set series [clampsize::bench_series $folder {edge_uh vdd_peak_v ipeak_a}]
    set slow [lsearch -exact -real [dict get $series edge_uh] 7.5]
    set estimate [expr {[lindex [dict get $series vdd_peak_v] $slow] + [lindex [dict get $series ipeak_a] $slow] * $bus}]
    near [lindex [signed_values hbm_2kv_peak_vdd "ss_hot hbm_kv=2"] $slow] $estimate 0.10
} -result near

# Area: the tiler's line in the engine's report against the sign-off's area row
test ${prefix}tiled-area {the tiled area in the report against the area row of the sign-off} -body {
    set channel [open [file join $root build $block report.md] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\| cell area, .* \| (\d+) um2 \| at most} $text -> area]} {
        error "build/$block/report.md has no tiled cell area"
    }
    near $area [signed_value area "the bounding box of $block"] 0.001
} -result near

