# Width ratio of stack_clamp_3v3: the square law, the maximum finder, the
# sweep file and the sweep bench's reading of the netlist
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize
source [file join $root sim sweep.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set cases [file join $root tests cases widths]

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Points at every share of the sweep from a current of each share
proc points {formula} {
    return [lmap share [clampsize::width_shares] {
        list $share [apply [list share $formula] $share]
    }]
}

# A parabola with its vertex at a share and a peak of 1. The sweeps of
# the stack fall by about 44% at 0.20, a curvature of about 4.6; these
# fall faster, so that no two steps come within 0.1% of each other.
proc parabola {vertex {curvature 40.0}} {
    return [points "expr {1.0 - $curvature * (\$share - $vertex) ** 2}"]
}

# The currents of a sweep with some shares given other values
proc with_currents {points changes} {
    return [lmap point $points {
        lassign $point share current
        if {[dict exists $changes $share]} {
            set current [dict get $changes $share]
        }
        list $share $current
    }]
}

proc peak_of {points args} {
    set peak [clampsize::sweep_peak $points]
    return [lmap key $args {
        set value [dict get $peak $key]
        if {$key in {fit_share fit_current drop_low_pct drop_high_pct current greatest_current}} {
            set value [format %.4f $value]
        }
        set value
    }]
}

# Square law

test square-law-ends {shares of 0.2 and 0.8 give a sum of 1/z of 6.25 against 4, and 0.64 of the peak} -body {
    list [format %.4f [clampsize::inverse_width_sum {0.2 0.8}]] \
        [format %.4f [clampsize::inverse_width_sum [clampsize::square_law_optimum 2]]] \
        [format %.4f [clampsize::square_law_ratio {0.2 0.8}]] [format %.4f [clampsize::square_law_ratio {0.8 0.2}]] \
        [format %.2f [clampsize::square_law_drop_pct 0.2]] [format %.2f [clampsize::square_law_drop_pct 0.8]]
} -result {6.2500 4.0000 0.6400 0.6400 36.00 36.00}

test square-law-optimum {the square law's currents over the sweep peak at equal widths} -body {
    set points [points {clampsize::square_law_ratio [list $share [expr {1.0 - $share}]]}]
    peak_of $points share fit_share drop_low_pct drop_high_pct
} -result {0.50 0.5000 36.0000 36.0000}

# Shares of a quarter, a quarter and a half give a sum of 1/z of 10
# against 9
test square-law-three {three equal devices take a third each} -body {
    list [clampsize::square_law_optimum 3] [format %.4f [clampsize::square_law_ratio {0.25 0.25 0.5}]]
} -result {{0.3333333333333333 0.3333333333333333 0.3333333333333333} 0.9000}

test square-law-not-total {shares that do not make up the total width are refused} -body {
    failure {clampsize::inverse_width_sum {0.2 0.7}}
} -result {sizing: width shares: '0.2 0.7' do not add up to the total width}

test square-law-zero {a device of no width is refused} -body {
    failure {clampsize::inverse_width_sum {0 1}}
} -result {sizing: width shares: '0' is no share of the total width}

# Maximum finder

test peak-unequal-low {of 1.00 at 0.45 and 0.99 at 0.55 the maximum is at 0.45} -body {
    peak_of [with_currents [points {expr {0.5}}] {0.45 1.00 0.50 0.98 0.55 0.99}] share greatest_share
} -result {0.45 0.45}

test peak-unequal-high {of 0.99 at 0.45 and 1.00 at 0.55 the maximum is at 0.55} -body {
    peak_of [with_currents [points {expr {0.5}}] {0.45 0.99 0.50 0.98 0.55 1.00}] share greatest_share
} -result {0.55 0.55}

test peak-low-end {a current falling all the way puts the maximum at 0.20, with no drop there} -body {
    peak_of [points {expr {2.0 - $share}}] share fit fit_share drop_low_pct drop_high_pct
} -result {0.20 end 0.2000 0.0000 33.3333}

test peak-high-end {a current rising all the way puts the maximum at 0.80, with no drop there} -body {
    peak_of [points {expr {1.0 + $share}}] share fit fit_share drop_low_pct drop_high_pct
} -result {0.80 end 0.8000 33.3333 0.0000}

test peak-tied {two equal steps at 0.50 and 0.55 give 0.50} -body {
    peak_of [with_currents [points {expr {0.5}}] {0.50 1.0 0.55 1.0}] share tied
} -result {0.50 {0.50 0.55}}

test peak-tied-within {0.55 higher than 0.50 by 0.09% is a tie, and 0.50 is kept} -body {
    peak_of [with_currents [points {expr {0.5}}] {0.50 1.0 0.55 1.0009}] share greatest_share tied
} -result {0.50 0.55 {0.50 0.55}}

test peak-tied-past {0.55 higher than 0.50 by 0.11% is no tie, and 0.55 is the maximum} -body {
    peak_of [with_currents [points {expr {0.5}}] {0.50 1.0 0.55 1.0011}] share tied
} -result {0.55 0.55}

test peak-tied-either-side {steps equally near equal widths take the lower share} -body {
    peak_of [with_currents [points {expr {0.5}}] {0.45 1.0 0.50 0.9 0.55 1.0}] share tied
} -result {0.45 {0.45 0.55}}

test peak-fit-past {a vertex at 0.551 is found between steps, and the step at the maximum is 0.55} -body {
    peak_of [parabola 0.551] share fit fit_share fit_current
} -result {0.55 interior 0.5510 1.0000}

test peak-fit-under {a vertex at 0.449 is found between steps, and the step at the maximum is 0.45} -body {
    peak_of [parabola 0.449] share fit_share
} -result {0.45 0.4490}

test peak-step-past {a vertex at 0.576 puts the maximum at 0.60, past 0.55} -body {
    peak_of [parabola 0.576] share fit_share
} -result {0.60 0.5760}

test peak-step-under {a vertex at 0.424 puts the maximum at 0.40, under 0.45} -body {
    peak_of [parabola 0.424] share fit_share
} -result {0.40 0.4240}

# With the sweeps' own curvature, a vertex within about 0.002 of the middle
# between two steps leaves them within 0.1%, and the step nearer equal
# widths is kept
test peak-step-tie-band {a vertex at 0.576 on the sweeps' curvature ties 0.55 with 0.60 and gives 0.55} -body {
    peak_of [parabola 0.576 4.6] share tied fit_share
} -result {0.55 {0.55 0.60} 0.5760}

test peak-drops-under {ends at 0.901 of the greatest step drop by 9.9%} -body {
    set points [with_currents [points {expr {0.95}}] {0.20 0.901 0.50 1.0 0.80 0.901}]
    lmap value [peak_of $points drop_low_pct drop_high_pct] {format %.3f $value}
} -result {9.900 9.900}

test peak-drops-past {ends at 0.899 of the greatest step drop by 10.1%} -body {
    set points [with_currents [points {expr {0.95}}] {0.20 0.899 0.50 1.0 0.80 0.899}]
    lmap value [peak_of $points drop_low_pct drop_high_pct] {format %.3f $value}
} -result {10.100 10.100}

test peak-drops-apart {each end's drop is its own} -body {
    set points [with_currents [points {expr {0.95}}] {0.20 0.899 0.50 1.0 0.80 0.901}]
    lmap value [peak_of $points drop_low_pct drop_high_pct] {format %.3f $value}
} -result {10.100 9.900}

test peak-too-few {two points are refused} -body {
    failure {clampsize::sweep_peak {{0.45 1.0} {0.50 1.1}}}
} -result {sizing: width sweep: 2 points, the maximum needs at least 3}

test peak-uneven {shares out of order are refused} -body {
    failure {clampsize::sweep_peak {{0.45 1.0} {0.55 1.1} {0.50 1.0}}}
} -result {sizing: width sweep: shares 0.45 0.55 0.5 are not in equal rising steps}

test peak-garbled {a current that is no number is refused} -body {
    failure {clampsize::sweep_peak {{0.45 1.0} {0.50 nan} {0.55 1.0}}}
} -result {sizing: width sweep: point '0.50 nan' is no share and current}

test peak-no-current {a sweep in which nothing conducts is refused} -body {
    failure {clampsize::sweep_peak {{0.45 0} {0.50 0} {0.55 0}}}
} -result {sizing: width sweep: no share carries any current (greatest 0 A)}

# Widths of the sizing from the maximum at ss_hot at the clamping drop
proc study_at {ss_hot other} {
    set study {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        dict set study clamping $corner share [if {$corner eq "ss_hot"} {set ss_hot} else {set other}]
        dict set study rail $corner share $other
    }
    return $study
}

test width-split-equal {a maximum at 0.50 at ss_hot keeps equal widths, whatever the other corners give} -body {
    clampsize::stack_width_split [study_at 0.50 0.55] 104
} -result {share 0.50 top 104 bottom 104 corner ss_hot}

test width-split-off {a maximum at 0.55 at ss_hot is refused rather than rounded to equal widths} -body {
    failure {clampsize::stack_width_split [study_at 0.55 0.50] 104}
} -result {sizing: the stack current at ss_hot peaks at a top share of 0.55, which puts 114 of 208 leaves on the top device and 94 on the bottom one; the leaf counts take one count for both devices}

# Sweep files
# sweep_tt.tsv is the sweep file of sim/sweep.tcl at tt on the engine's
# clamp of 2 x 4,160 um at 5.198 V; the others are edits of it.
test sweep-file {the sweep file of a run at tt is read and its maximum found} -body {
    set points [clampsize::read_sweep [file join $cases sweep_tt.tsv]]
    list [llength $points] [lindex $points 6] [peak_of $points share drop_low_pct drop_high_pct]
} -result {13 {0.50 1.49451 3.23541} {0.50 44.6178 41.4538}}

foreach {name file message} {
    missing sweep_missing.tsv {cannot read CASES/sweep_missing.tsv}
    empty sweep_empty.tsv {CASES/sweep_empty.tsv is empty}
    short sweep_short.tsv {CASES/sweep_short.tsv has 12 lines, expected one for each of the 13 shares 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}
    garbled sweep_garbled.tsv {CASES/sweep_garbled.tsv line 8: current 'nan' is not a number}
    fields sweep_fields.tsv {CASES/sweep_fields.tsv line 9: expected share, plot, current and mid, got '0.60 op9 1.42834'}
    repeated sweep_repeated.tsv {CASES/sweep_repeated.tsv line 8: plot op7 again, so the op at share 0.55 did not run}
    order sweep_order.tsv {CASES/sweep_order.tsv line 7: share '0.55', expected 0.50}
} {
    test sweep-file-$name "a sweep file that is $name is refused" -body {
        string map [list $cases CASES] [failure {clampsize::read_sweep [file join $cases $file]}]
    } -result "sizing: width sweep: $message"
}

# The script prints every figure of a good file and none of a bad one
proc read_command {file} {
    set status [catch {exec [info nameofexecutable] [file join $::root sim sweep.tcl] read \
        [file join $::cases $file] 2>@1} output]
    return [list $status $output]
}

test sweep-read {tclsh sim/sweep.tcl read prints the figures of a good sweep file} -body {
    lassign [read_command sweep_tt.tsv] status output
    list $status [split $output \n]
} -result {0 {{peak_ratio = 0.50} {drop_low_pct = 44.618} {drop_high_pct = 41.454} {fit_ratio = 0.5105} {peak_a = 1.49451} {fit_peak_a = 1.49545} {equal_a = 1.49451}}}

foreach file {sweep_missing.tsv sweep_empty.tsv sweep_short.tsv sweep_garbled.tsv sweep_repeated.tsv} {
    test sweep-read-[file rootname $file] "tclsh sim/sweep.tcl read exits 1 on $file and prints no figure" -body {
        lassign [read_command $file] status output
        list $status [regexp -line {^\w+ = } $output]
    } -result {1 0}
}

test sweep-bench-no-settings {the bench exits 1 outside signoff, where nothing sets SIGNOFF_DIR} -body {
    set status [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $root sim sweep.tcl] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {sweep: SIGNOFF_DIR is not set; signoff sets it for a bench in command form}}

# The netlist's clamp
set engine {model sky130_fd_pr__pfet_01v8 finger 20.0 l 0.25 each_um 3200.0 total_um 6400.0 vdd_v 5.2}

test sweep-netlist-split {clamp pfets split over several devices add up, and other pfets on mid are left out} -body {
    set stack [sweep::netlist_stack [file join $cases clamp_split.spice]]
    list [dict get $stack top] [dict get $stack bottom] [dict keys [dict get $stack models]] \
        [dict keys [dict get $stack lengths]] [sweep::check_stack $engine $stack split]
} -result {3200.0 3200.0 sky130_fd_pr__pfet_01v8 0.25 {}}

test sweep-netlist-prototype {the hand-written prototype's clamp is read} -body {
    set stack [sweep::netlist_stack [file join $root tests cases stack prototype.spice]]
    list [dict get $stack top] [dict get $stack bottom]
} -result {3200.0 3200.0}

test sweep-netlist-extracted {an extracted netlist with split nets, swapped ends and continuation lines is read} -body {
    set stack [sweep::netlist_stack [file join $cases clamp_extracted.spice]]
    list [dict get $stack top] [dict get $stack bottom] [sweep::check_stack $engine $stack extracted]
} -result {3200.0 3200.0 {}}

test sweep-netlist-extracted-body {an extracted top clamp pfet with its body on mid is refused} -body {
    string map [list $cases CASES] [failure {sweep::netlist_stack [file join $cases clamp_extracted_body.spice]}]
} -result {sweep: CASES/clamp_extracted_body.spice: X1 has its body on mid, not on VDD}

test sweep-netlist-wider {a top device wider than the engine's is refused} -body {
    failure {sweep::check_stack [dict replace $engine each_um 3180.0] \
        [sweep::netlist_stack [file join $cases clamp_split.spice]] split}
} -result {sweep: split: the top clamp pfet is 3200.0 um wide, the engine's 3180.0 um}

test sweep-netlist-bottom-wider {a bottom device wider than the top one is refused} -body {
    set stack [dict replace [sweep::netlist_stack [file join $cases clamp_split.spice]] bottom 3220.0]
    failure {sweep::check_stack $engine $stack split}
} -result {sweep: split: the bottom clamp pfet is 3220.0 um wide, the engine's 3200.0 um}

test sweep-netlist-length {a clamp of another length is refused} -body {
    failure {sweep::check_stack [dict replace $engine l 0.18] \
        [sweep::netlist_stack [file join $cases clamp_split.spice]] split}
} -result {sweep: split: the clamp pfets have l 0.25 um, the engine's 0.18 um}

test sweep-netlist-body {a clamp pfet with its body off its source is refused} -body {
    string map [list $cases CASES] [failure {sweep::netlist_stack [file join $cases clamp_body_vss.spice]}]
} -result {sweep: CASES/clamp_body_vss.spice: XMbottom has its body on VSS, not on mid}

test sweep-netlist-no-bottom {a netlist without the bottom clamp pfet is refused} -body {
    string map [list $cases CASES] [failure {sweep::netlist_stack [file join $cases clamp_no_bottom.spice]}]
} -result {sweep: CASES/clamp_no_bottom.spice: no clamp pfet of stack_clamp_3v3 on the bottom side of mid}

test sweep-netlist-other-cell {a clamp in a subcircuit of another name is not the block's} -body {
    string map [list $cases CASES] [failure {sweep::netlist_stack [file join $cases clamp_other_cell.spice]}]
} -result {sweep: CASES/clamp_other_cell.spice: no clamp pfet of stack_clamp_3v3 on the top side of mid}

# The deck holds the total width at every share
test sweep-deck-total {the two devices of the deck add up to the total at every share} -body {
    set deck [sweep::deck $engine header.spice]
    regexp -line {^Xtop .* m=\{(.*)\}$} $deck -> top
    regexp -line {^Xbottom .* m=\{(.*)\}$} $deck -> bottom
    set widths {}
    foreach share [clampsize::width_shares] {
        set values [list top_share $share total_um 6400.0]
        set sum [expr "20.0 * ([string map $values $top] + [string map $values $bottom])"]
        set upper [expr "20.0 * ([string map $values $top])"]
        lappend widths [format %.1f $sum]/[format %.1f $upper]
    }
    list [lsort -unique [lmap width $widths {lindex [split $width /] 0}]] [lindex $widths 0] [lindex $widths end] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^\.include header\.spice$} $deck]
} -result {6400.0 6400.0/1280.0 6400.0/5120.0 1 1}

cleanupTests
