# The Verilog-A view: its fits and bounds, the compiled model against the closed form, and the wrapper
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set source_va [file join $root models rc_clamp.va]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, got '$message'"
    }
    return $message
}

# "ok", or the two figures and how far apart they are
proc agrees {name value reference tolerance} {
    set off [expr {abs($value / $reference - 1)}]
    if {$off <= $tolerance} {
        return "$name ok"
    }
    return [format "%s: %.6g against %.6g, off by %.3g%%" $name $value $reference [expr {100 * $off}]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined]
}

# Clamp and capacitor tables at tt_27 built by sim/table.tcl
proc real_tables {} {
    global root real_folder
    if {[info exists real_folder]} {
        return $real_folder
    }
    set folder [makeDirectory model_tables]
    foreach table {clamp clamp_summary capacitor} {
        exec [info nameofexecutable] [file join $root sim table.tcl] tt_27 $table \
            [file join $folder tt_27 $table.tsv] [file join $folder run tt_27 $table] 2>@1
    }
    set real_folder $folder
    return $folder
}

# models/rc_clamp.va compiled by OpenVAF into a folder of the tests
proc compiled_model {} {
    global source_va compiled_osdi
    if {[info exists compiled_osdi]} {
        return $compiled_osdi
    }
    set osdi [file join [makeDirectory model_osdi] rc_clamp.osdi]
    file delete $osdi
    exec openvaf $source_va -o $osdi 2>@1
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi"
    }
    set compiled_osdi $osdi
    return $osdi
}

# Runs BODY in a folder of its own, after a pre_osdi of the compiled model
# unless LOAD is 0 (a wrapper has its own). Returns the figures printed as
# "name = value" and the log.
proc model_run {name body {load 1}} {
    set folder [makeDirectory $name]
    write_text [file join $folder .spiceinit] "set num_threads=1\nset numdgt=12\n"
    set load [expr {$load ? ".control\npre_osdi [compiled_model]\n.endc\n" : ""}]
    write_text [file join $folder deck.spice] "$name\n$load$body\n.end\n"
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=[pwd] ngspice -b deck.spice 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice failed in $folder: $line"
        }
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $figures $output]
}

# Defaults of every parameter the .va declares
proc va_defaults {} {
    global source_va
    set defaults {}
    foreach {-> name value} [regexp -all -inline -line \
            {^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)} [read_text $source_va]] {
        dict set defaults $name $value
    }
    return $defaults
}

# A fit that reports MEASURE at VALUE and every other measure of KEY at
# half its bound
proc fit_with {key measure value} {
    set fit {}
    dict for {name bound} [dict get $clampsize::fit_bounds $key] {
        dict set fit $name [expr {$name eq $measure ? $value : 0.5 * $bound}]
    }
    return $fit
}

# Hand-chosen closed form of an n-channel device, every term in use
set hand_mos {is 2e-6 vt 0.55 n 1.35 theta1 0.3 theta2 0.05 sigma 0.04 lambda 0.08
    kappa 0.7 vlambda 0.4}

# Timer capacitor curve of known parameters, 0 to 1.2 V in 50 mV steps
set tanh_parameters {floor 2e-13 step 5.5e-13 v0 0.42 width 0.23}
proc tanh_curve {{count 25}} {
    set curve {}
    for {set index 0} {$index < $count} {incr index} {
        set v [expr {0.05 * $index}]
        lappend curve [list $v [clampsize::capacitor_form $::tanh_parameters $v]]
    }
    return $curve
}

# Bounds

test fit-bounds {each fit's bounds} -body {
    dict map {key bounds} $clampsize::fit_bounds {set bounds}
} -result {clamp {rms 0.10 max 0.40} inv_pfet {rms 0.15 max 0.40} inv_nfet {rms 0.10 max 0.40} restorer {rms 0.20 max 0.60} capacitor {max 0.05} gate {max 0.05} trip {max 0.01}}

test fit-misses-edges {every measure of every fit passes at its bound and 1% inside, misses 1% past} -body {
    set verdicts {}
    dict for {key bounds} $clampsize::fit_bounds {
        dict for {measure bound} $bounds {
            lappend verdicts [list $key $measure \
                [llength [clampsize::fit_misses $key [fit_with $key $measure [expr {0.99 * $bound}]]]] \
                [llength [clampsize::fit_misses $key [fit_with $key $measure $bound]]] \
                [llength [clampsize::fit_misses $key [fit_with $key $measure [expr {1.01 * $bound}]]]]]
        }
    }
    set verdicts
} -result {{clamp rms 0 0 1} {clamp max 0 0 1} {inv_pfet rms 0 0 1} {inv_pfet max 0 0 1} {inv_nfet rms 0 0 1} {inv_nfet max 0 0 1} {restorer rms 0 0 1} {restorer max 0 0 1} {capacitor max 0 0 1} {gate max 0 0 1} {trip max 0 0 1}}

test fit-misses-message {a miss names the fit, the measure, the value and the bound} -body {
    clampsize::fit_misses clamp {rms 0.101 max 0.2}
} -result {{clamp rms residual 0.101 is past its bound 0.10}}

test fit-misses-both-orders {rms past and max inside, and the other way, in either order of the fit} -body {
    list [clampsize::fit_misses inv_pfet {rms 0.16 max 0.39}] [clampsize::fit_misses inv_pfet {max 0.39 rms 0.16}] \
        [clampsize::fit_misses inv_pfet {rms 0.14 max 0.41}] [clampsize::fit_misses inv_pfet {max 0.41 rms 0.14}]
} -result {{{inv_pfet rms residual 0.16 is past its bound 0.15}} {{inv_pfet rms residual 0.16 is past its bound 0.15}} {{inv_pfet max residual 0.41 is past its bound 0.40}} {{inv_pfet max residual 0.41 is past its bound 0.40}}}

test fit-misses-missing {a fit that reports no rms, or no max, fails} -body {
    list [failure {clampsize::fit_misses clamp {max 0.1}}] [failure {clampsize::fit_misses restorer {rms 0.1}}] \
        [failure {clampsize::fit_misses trip {points 3}}]
} -result {{the fit of clamp reports no rms residual} {the fit of restorer reports no max residual} {the fit of trip reports no max residual}}

test fit-misses-not-number {a residual that is a word, empty, NaN or infinite misses} -body {
    lmap value {abc {} NaN nan -nan Inf 0.1V} {
        llength [clampsize::fit_misses capacitor [list max $value]]
    }
} -result {1 1 1 1 1 1 1}

# A residual is a magnitude, so a negative one is garbled
test fit-misses-negative {a negative or minus infinite residual misses} -body {
    lmap value {-0.01 -Inf} {
        llength [clampsize::fit_misses clamp [list rms 0.05 max $value]]
    }
} -result {1 1}

test fit-misses-unknown-key {a fit without a bound fails} -body {
    failure {clampsize::fit_misses pfet {rms 0.01 max 0.01}}
} -result {no residual bound for the fit of pfet}

# Device fits

# Thirty points of the hand-made form, the first ones off in ln by ERRORS
proc off_points {errors} {
    set points {}
    foreach vgs {1.2 0.6 0.3 1.8 0.9 1.5} {
        foreach vds {0.05 1.2 2.0 0.3 4.0} {
            set errors [lassign $errors error]
            if {$error eq ""} {
                set error 0.0
            }
            lappend points [list $vgs $vds [expr {[clampsize::mos_per_um $::hand_mos $vgs $vds] * exp(-$error)}]]
        }
    }
    return $points
}

test mos-residual-hand {rms and largest ln error of the form against points off by known amounts} -body {
    # errors 0.1, -0.2, 0.05 and 0.1 among 30 points: rms sqrt(0.0625 / 30), largest 0.2
    lassign [clampsize::mos_residual $hand_mos [off_points {0.1 -0.2 0 0.05 0.1}]] rms largest
    list [agrees rms $rms [expr {sqrt(0.0625 / 30)}] 1e-9] [agrees max $largest 0.2 1e-9]
} -result {{rms ok} {max ok}}

test mos-residual-largest-order {the largest error is found first or last in the points} -body {
    list [agrees first [lindex [clampsize::mos_residual $hand_mos [off_points {0.3 0.1}]] 1] 0.3 1e-9] \
        [agrees last [lindex [clampsize::mos_residual $hand_mos [off_points [concat [lrepeat 28 0] {0.1 -0.3}]]] 1] 0.3 1e-9]
} -result {{first ok} {last ok}}

test mos-residual-past-max {one point of thirty 0.401 off in ln misses the clamp's max bound only; 0.399 passes} -body {
    lmap error {0.399 0.401} {
        lassign [clampsize::mos_residual $hand_mos [off_points [list $error]]] rms largest
        clampsize::fit_misses clamp [list rms $rms max $largest]
    }
} -match glob -result {{} {{clamp max residual 0.401* is past its bound 0.40}}}

test mos-residual-past-rms {every point 0.101 off in ln misses the clamp's rms bound only; 0.099 passes} -body {
    set verdicts {}
    foreach error {0.099 0.101} {
        lassign [clampsize::mos_residual $hand_mos [off_points [lrepeat 30 $error]]] rms largest
        lappend verdicts [llength [clampsize::fit_misses clamp [list rms $rms max $largest]]]
    }
    set verdicts
} -result {0 1}

test mos-residual-no-current {a form that gives no current at a point is infinitely off} -body {
    clampsize::mos_residual $hand_mos {{1.2 0.0 1e-4} {1.2 1.2 1e-3}}
} -result {Inf Inf}

test fit-real-clamp {the clamp at l 0.15 from tt_27 fits within its bounds, its residual recomputed} -body {
    clampsize::use_tables [real_tables]
    set fit [clampsize::fit_mos clamp 0.15]

    # The log error over the table's points above the floor, done apart
    lassign [clampsize::current_grid clamp tt_27 0.15] path vgs_axis vds_axis grid
    set sum 0.0
    set largest 0.0
    set count 0
    dict for {vgs row} $grid {
        dict for {vds id} $row {
            if {$id <= $clampsize::fit_floor} {
                continue
            }
            set error [expr {log([clampsize::mos_per_um [dict get $fit parameters] $vgs $vds] / $id)}]
            set sum [expr {$sum + $error * $error}]
            set largest [expr {max($largest, abs($error))}]
            incr count
        }
    }
    list [clampsize::fit_misses clamp $fit] [expr {[dict get $fit points] == $count}] \
        [agrees rms [dict get $fit rms] [expr {sqrt($sum / $count)}] 1e-9] \
        [agrees max [dict get $fit max] $largest 1e-9]
} -result {{} 1 {rms ok} {max ok}}

# Capacitance fits

test fit-capacitance-tanh {a tanh curve of known parameters is recovered} -body {
    set fit [clampsize::fit_capacitance [tanh_curve] synthetic]
    set parameters [dict get $fit parameters]
    list [agrees floor [dict get $parameters floor] 2e-13 0.01] [agrees step [dict get $parameters step] 5.5e-13 0.01] \
        [expr {abs([dict get $parameters v0] - 0.42) <= 0.005}] [agrees width [dict get $parameters width] 0.23 0.02] \
        [expr {[dict get $fit max] < 1e-3}] [dict get $fit points] [clampsize::fit_misses capacitor $fit]
} -result {{floor ok} {step ok} 1 {width ok} 1 25 {}}

test fit-capacitance-residual {the reported largest error is that of the returned form over the curve} -body {
    # A curve with a shoulder the form cannot follow
    set curve [lmap pair [tanh_curve] {
        lassign $pair v c
        list $v [expr {$v >= 0.6 && $v <= 0.8 ? 1.15 * $c : $c}]
    }]
    set fit [clampsize::fit_capacitance $curve shoulder]
    set largest 0.0
    foreach pair $curve {
        lassign $pair v c
        dict with fit parameters {
            set form [expr {$floor + 0.5 * $step * (1.0 + tanh(($v - $v0) / $width))}]
        }
        set largest [expr {max($largest, abs($form / $c - 1.0))}]
    }
    list [agrees max [dict get $fit max] $largest 1e-9] [llength [clampsize::fit_misses capacitor $fit]]
} -result {{max ok} 1}

test fit-real-capacitor {the capacitor unit from tt_27 fits within its bound, its residual recomputed} -body {
    clampsize::use_tables [real_tables]
    set fit [clampsize::fit_capacitor]
    lassign [clampsize::capacitor_curve tt_27] path curve
    set largest 0.0
    foreach pair $curve {
        lassign $pair v c
        dict with fit parameters {
            set form [expr {$floor + 0.5 * $step * (1.0 + tanh(($v - $v0) / $width))}]
        }
        set largest [expr {max($largest, abs($form / $c - 1.0))}]
    }
    list [clampsize::fit_misses capacitor $fit] [dict get $fit points] [agrees max [dict get $fit max] $largest 1e-9]
} -result {{} 25 {max ok}}

test fit-capacitance-past {a capacitance residual 1% past 0.05 misses for the timer and the gate} -body {
    list [clampsize::fit_misses capacitor {max 0.0505 points 25}] [clampsize::fit_misses gate {max 0.0495 points 11}]
} -result {{{capacitor max residual 0.0505 is past its bound 0.05}} {}}

test fit-capacitance-five {five points are fitted} -body {
    dict get [clampsize::fit_capacitance [tanh_curve 5] five] points
} -result 5

test fit-capacitance-four {four points fail} -body {
    failure {clampsize::fit_capacitance [tanh_curve 4] four}
} -result {four: only 4 points to fit}

test fit-capacitance-falling {a curve that falls, or ends where it starts, fails} -body {
    set falling [lmap pair [tanh_curve] {list [lindex $pair 0] [expr {1e-12 - [lindex $pair 1]}]}]
    set flat [lmap pair [tanh_curve] {list [lindex $pair 0] 3e-13}]
    list [failure {clampsize::fit_capacitance $falling falling}] [failure {clampsize::fit_capacitance $flat flat}]
} -result {{falling: C does not rise over v, so it is no MOS capacitance going into inversion} {flat: C does not rise over v, so it is no MOS capacitance going into inversion}}

test fit-capacitance-garbled {a pair without C, a word and a NaN fail} -body {
    set verdicts {}
    foreach pair {{0.3} {0.3 abc} {0.3 NaN} {x 3e-13}} {
        set curve [lreplace [tanh_curve] 6 6 $pair]
        lappend verdicts [failure {clampsize::fit_capacitance $curve garbled}]
    }
    set verdicts
} -result {{garbled: '0.3' is no voltage and positive capacitance} {garbled: '0.3 abc' is no voltage and positive capacitance} {garbled: '0.3 NaN' is no voltage and positive capacitance} {garbled: 'x 3e-13' is no voltage and positive capacitance}}

test fit-capacitance-order {a curve whose voltages do not rise, or repeat one, fails} -body {
    set curve [tanh_curve]
    set swapped [lreplace $curve 3 4 [lindex $curve 4] [lindex $curve 3]]
    set repeated [lreplace $curve 4 4 [list [lindex $curve 3 0] [lindex $curve 4 1]]]
    list [string match "swapped: the voltages are not in rising order at *" [failure {clampsize::fit_capacitance $swapped swapped}]] \
        [string match "repeated: the voltages are not in rising order at *" [failure {clampsize::fit_capacitance $repeated repeated}]]
} -result {1 1}

test fit-capacitance-not-positive {a zero or negative C fails} -body {
    list [failure {clampsize::fit_capacitance [lreplace [tanh_curve] 3 3 {0.15 0}] zero}] \
        [failure {clampsize::fit_capacitance [lreplace [tanh_curve] 3 3 {0.15 -2e-13}] negative}]
} -result {{zero: '0.15 0' is no voltage and positive capacitance} {negative: '0.15 -2e-13' is no voltage and positive capacitance}}

# Switching threshold

test fit-trip-line {a line through three points: offset 0.16 V and slope 1/3} -body {
    set fit [clampsize::fit_trip {{0.72 0.40} {0.96 0.48} {1.2 0.56}}]
    list [agrees offset [dict get $fit parameters offset] 0.16 1e-9] \
        [agrees slope [dict get $fit parameters slope] [expr {1.0 / 3}] 1e-9] \
        [expr {[dict get $fit max] < 1e-12}] [dict get $fit points]
} -result {{offset ok} {slope ok} 1 3}

# With the middle supply off the line by d, the slope stays and the offset
# moves by d / 3, so the middle point is 2 d / 3 from the fitted line
test fit-trip-off-line {a middle point 15 mV off leaves 10 mV, in any order of the points} -body {
    set verdicts {}
    foreach order {{0 1 2} {1 0 2} {0 2 1}} {
        set points {{0.72 0.40} {0.96 0.495} {1.2 0.56}}
        set fit [clampsize::fit_trip [lmap index $order {lindex $points $index}]]
        lappend verdicts [agrees max [dict get $fit max] 0.010 1e-9] \
            [agrees offset [dict get $fit parameters offset] 0.165 1e-9]
    }
    set verdicts
} -result {{max ok} {offset ok} {max ok} {offset ok} {max ok} {offset ok}}

test fit-trip-past {a middle point 14.7 mV off passes the 10 mV bound and 15.3 mV off misses} -body {
    lmap threshold {0.4947 0.4953} {
        set fit [clampsize::fit_trip [list {0.72 0.40} [list 0.96 $threshold] {1.2 0.56}]]
        list [format %.4f [dict get $fit max]] [llength [clampsize::fit_misses trip $fit]]
    }
} -result {{0.0098 0} {0.0102 1}}

test fit-trip-one-supply {one supply, or none, fails} -body {
    list [failure {clampsize::fit_trip {{1.2 0.56}}}] [failure {clampsize::fit_trip {}}]
} -result {{a line through the switching threshold needs two supplies, got 1} {a line through the switching threshold needs two supplies, got 0}}

test fit-trip-equal-supplies {two or three runs at one supply fail} -body {
    list [failure {clampsize::fit_trip {{1.2 0.56} {1.2 0.57}}}] \
        [failure {clampsize::fit_trip {{0.96 0.48} {0.96 0.48} {0.96 0.49}}}] \
        [failure {clampsize::fit_trip {{1.2 0.56} {1.2 0.56} {1.2 0.57}}}]
} -result [lrepeat 3 {a line through the switching threshold needs two different supplies}]

test fit-trip-garbled {a word, a NaN, an empty value or a unit fails} -body {
    lmap pair {{0.96 abc} {0.96 NaN} {0.96 {}} {0.96V 0.48} {0.96}} {
        failure {clampsize::fit_trip [list {0.72 0.40} $pair {1.2 0.56}]}
    }
} -result {{switching threshold 'abc' at '0.96' is not a number} {switching threshold 'NaN' at '0.96' is not a number} {switching threshold '' at '0.96' is not a number} {supply '0.96V' of a trip run is not a number} {switching threshold '' at '0.96' is not a number}}

# Compiled model against the closed form

# Op of the bare model with VDD and the gate forced. The timer is forced to
# VDD, so the resistor and the restorer see no VDS, and the first stage's
# threshold is put 3 V below any timer voltage, so the pull-up is off.
# Only the clamp carries VDD's current; the pull-down's goes to the gate's
# source.
proc clamp_op {name vdd gate} {
    set values [list trip_offset=-3 trip_slope=0 vtherm=[format %.17g $clampsize::model_vtherm] clamp_w=100]
    dict for {key value} $::hand_mos {
        lappend values clamp_$key=$value
    }
    lassign [model_run $name "Vdd vdd 0 $vdd
Vgate gate 0 $gate
Vtimer timer 0 $vdd
Nclamp vdd 0 timer gate probe
.model probe rc_clamp [join $values]
.control
op
let idd = -i(vdd)
let itimer = i(vtimer)
print idd itimer
.endc"] figures
    return $figures
}

test model-clamp-on {VDD 2 V, gate 1.5 V: the model's current is W times the closed form} -body {
    set figures [clamp_op clamp_on 2.0 1.5]
    list [agrees idd [dict get $figures idd] [expr {100 * [clampsize::mos_per_um $hand_mos 1.5 2.0]}] 1e-4] \
        [expr {abs([dict get $figures itimer]) < 1e-15}]
} -result {{idd ok} 1}

test model-clamp-weak {VDD 2 V, gate 0.3 V below threshold: W times the closed form} -body {
    set figures [clamp_op clamp_weak 2.0 0.3]
    list [agrees idd [dict get $figures idd] [expr {100 * [clampsize::mos_per_um $hand_mos 0.3 2.0]}] 1e-4] \
        [expr {abs([dict get $figures itimer]) < 1e-15}]
} -result {{idd ok} 1}

test model-clamp-reverse {VDD -0.5 V, gate 1.5 V: the drain is the source, current flows back} -body {
    set figures [clamp_op clamp_reverse -0.5 1.5]
    set reference [expr {100 * [clampsize::mos_per_um $hand_mos 1.5 -0.5]}]
    list [expr {$reference < 0}] [agrees idd [dict get $figures idd] $reference 1e-4] \
        [expr {abs([dict get $figures itimer]) < 1e-15}]
} -result {1 {idd ok} 1}

test model-unknown-parameter-warning {ngspice runs past an unknown model parameter with the warning compare-va looks for} -body {
    lassign [model_run unknown_parameter "Vdd vdd 0 1.2
Vtimer timer 0 1.2
Nclamp vdd 0 timer gate probe
.model probe rc_clamp r_flatt=1e5
.control
op
.endc"] figures output
    llength [lsearch -all -glob [split $output \n] "*unrecognized parameter (r_flatt) - ignored*"]
} -result 1

# DR17: the timer resistor over temperature

# tc1, tc2 and tnom of resbody in the kit's model card at res nom
proc card_resistor {} {
    set card [read_text [file join [kit] continuous models_resistors.spice]]
    if {![regexp {\.model resbody r tc1 = \{([^\}]*)\} tc2 = (\S+) tnom = (\S+)} $card -> tc1_text tc2 tnom]} {
        error "no resbody model line in models_resistors.spice"
    }
    set parameters [read_text [file join [kit] continuous parameters_res_nom.spice]]
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs = \{([0-9.]+)\+corner_factor\*([-0-9.]+)\}} $parameters -> rs shift]} {
        error "no xhigh_po sheet resistance in parameters_res_nom.spice"
    }
    set tc1 [expr [string map [list sw_sky130_fd_pr__res_xhigh_po_rs ($rs+$shift)] $tc1_text]]
    return [dict create tc1 $tc1 tc2 $tc2 tnom $tnom]
}

# The wrapper as bin/clampsize writes it, with the engine's resistor terms
# on the .va's defaults. Held at VDD 1.2 V with the timer forced to 0 V,
# the pull-up holds the gate at VDD and the restorer is off, so the timer
# source carries the resistor's current. A second model of a 1 Pohm
# resistor gives the restorer's own current.
set timer_r_flat 500e3
proc timer_resistance {temp} {
    set parameters [dict merge [va_defaults] [dict create r_flat $::timer_r_flat] $clampsize::model_card_resistor]
    set folder [makeDirectory timer_r_$temp]
    set wrapper [file join $folder clamp_1v2_va.spice]
    write_text $wrapper [clampsize::model_netlist clamp_1v2 $parameters [compiled_model] test \
        [clampsize::model_declared $::source_va]]
    lassign [model_run timer_r_run_$temp ".include $wrapper
.temp $temp
Vdd vdd 0 1.2
Vtimer x1.timer 0 0
X1 vdd 0 clamp_1v2
Vlone_timer lone_timer 0 0
Nlone vdd 0 lone_timer lone_gate lone
.model lone rc_clamp r_flat=1e15
.control
op
let r_ohm = 1.2 / i(vtimer)
let restorer_a = i(vlone_timer)
let gate_v = v(x1.gate)
print r_ohm restorer_a gate_v
.endc" 0] figures output
    if {[string match -nocase "*unrecognized parameter*" $output]} {
        error "ngspice ignored a model parameter at $temp C"
    }
    return $figures
}

test model-card-resistor {the engine's tc1, tc2 and tnom are the kit card's at res nom} -body {
    set card [card_resistor]
    list [agrees tc1 [dict get $clampsize::model_card_resistor tc1] [dict get $card tc1] 1e-6] \
        [agrees tc2 [dict get $clampsize::model_card_resistor tc2] [dict get $card tc2] 1e-6] \
        [expr {[dict get $clampsize::model_card_resistor tnom] == [dict get $card tnom]}]
} -result {{tc1 ok} {tc2 ok} 1}

test model-timer-temperature {DR17: the model's timer R at -40, 27 and 125 C follows the kit card within 2%} -body {
    set card [card_resistor]
    set verdicts {}
    foreach temp {-40 27 125} {
        set figures [timer_resistance $temp]
        set delta [expr {$temp - [dict get $card tnom]}]
        set factor [expr {1 + [dict get $card tc1] * $delta + [dict get $card tc2] * $delta * $delta}]
        set share [expr {[dict get $figures restorer_a] * [dict get $figures r_ohm] / 1.2}]
        lappend verdicts [agrees r_$temp [dict get $figures r_ohm] [expr {$timer_r_flat * $factor}] 0.02] \
            [expr {abs($share) < 1e-4}] [expr {[dict get $figures gate_v] > 1.19}]
    }
    set verdicts
} -result {{r_-40 ok} 1 1 {r_27 ok} 1 1 {r_125 ok} 1 1}

# Wrapper

test model-declared-source {the .va declares every parameter on a line of its own, r_flat first and supply last} -body {
    set declared [clampsize::model_declared $source_va]
    set statements [regexp -all -inline -line {^\s*parameter\M} [read_text $source_va]]
    list [expr {[llength $declared] == [llength $statements]}] [lindex $declared 0] [lindex $declared end] \
        [llength [lsort -unique $declared]] [llength $declared]
} -result {1 r_flat supply 60 60}

test model-declared-missing {a missing .va fails, naming it} -body {
    set path [file join [temporaryDirectory] no_such_model.va]
    failure {clampsize::model_declared $path}
} -result "cannot read the Verilog-A source [file join [temporaryDirectory] no_such_model.va]"

test model-declared-none {a .va that declares no parameter fails} -body {
    set path [makeFile "module rc_clamp(VDD, VSS);\n    inout VDD, VSS;\nendmodule" no_parameter.va]
    failure {clampsize::model_declared $path}
} -result "[file join [temporaryDirectory] no_parameter.va] declares no parameter"

test model-declared-other-forms {two parameters on a line, an integer parameter or one split over lines fail} -body {
    lmap {name text} {
        comma "parameter real a = 1.0, b = 2.0;"
        integer "parameter integer stages = 1;"
        split "parameter real a =\n    1.0;"
    } {
        set path [makeFile "module rc_clamp(VDD, VSS);\n    $text\nendmodule" declared_$name.va]
        string match "*cannot read the declaration*" [failure {clampsize::model_declared $path}]
    }
} -result {1 1 1}

test model-netlist-unknown {a parameter the .va does not declare is refused} -body {
    failure {clampsize::model_netlist clamp_1v2 {r_flat 1e5 tc1 0 r_flatt 1e5} rc_clamp.osdi test {r_flat tc1}}
} -result {the model declares no parameter r_flatt}

test model-netlist-missing {a declared parameter with no value is refused} -body {
    failure {clampsize::model_netlist clamp_1v2 {r_flat 1e5} rc_clamp.osdi test {r_flat tc1}}
} -result {no value for the model's parameter tc1}

test model-netlist-nan {a NaN, a word or an empty value is refused} -body {
    lmap value {NaN abc {}} {
        failure {clampsize::model_netlist clamp_1v2 [list r_flat 1e5 tc1 $value] rc_clamp.osdi test {r_flat tc1}}
    }
} -result {{the model's parameter tc1 = 'NaN' is not a number} {the model's parameter tc1 = 'abc' is not a number} {the model's parameter tc1 = '' is not a number}}

test model-netlist-infinite {an infinite value is refused} -body {
    failure {clampsize::model_netlist clamp_1v2 {r_flat Inf tc1 0} rc_clamp.osdi test {r_flat tc1}}
} -result {the model's parameter r_flat = 'Inf' is not a number}

test model-netlist-lines {the subcircuit on VDD and VSS, the instance on VDD VSS timer gate and the pre_osdi line} -body {
    set osdi [file join [temporaryDirectory] osdi rc_clamp.osdi]
    set lines [split [clampsize::model_netlist clamp_1v2 {tc1 -2.47e-3 r_flat 143109.4} $osdi spec/clamp_1v2.tcl {r_flat tc1}] \n]
    lrange $lines 3 end
} -result [list .control "pre_osdi [file join [temporaryDirectory] osdi rc_clamp.osdi]" .endc {} \
    {.subckt clamp_1v2 VDD VSS} {.model clamp_1v2_va rc_clamp} {+ r_flat=143109} {+ tc1=-0.00247} \
    {Nclamp VDD VSS timer gate clamp_1v2_va} {.ends clamp_1v2} {}]

test model-netlist-absolute {a relative .osdi path is written absolute} -body {
    set text [clampsize::model_netlist clamp_1v2 {r_flat 1e5} build/osdi/rc_clamp.osdi test {r_flat}]
    regexp -line {^pre_osdi (\S+)$} $text -> path
    list [file pathtype $path] [expr {$path eq [file normalize build/osdi/rc_clamp.osdi]}]
} -result {absolute 1}

cleanupTests
