package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file join [pwd] [info script]]]]
cd $root
set cases tests/cases/guard_ring
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Magic run

proc run_check {layout} {
    global env runs
    if {[info exists runs($layout)]} {
        return $runs($layout)
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile layout/check_guard_ring.tcl $layout \
            </dev/null 2>/dev/null} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines {}
    foreach line [split $output "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    set runs($layout) [list $status [lindex $lines end] $output]
    return $runs($layout)
}

proc outcome {layout} {
    lassign [run_check $layout] status last
    return [list $status $last]
}

# Tap width of the ring leaf

# Lambda of sky130A is 10 nm; a magscale line puts the file on a finer grid.
proc leaf_tap_width_um {path} {
    set lambda_um 0.01
    set numerator 1
    set denominator 1
    set section ""
    set xs {}
    set ys {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator
        regexp {^<<\s*(\S+)\s*>>} $line -> section
        if {$section in {psubdiff psubdiffcont}
                && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    close $channel
    if {[llength $xs] == 0} {
        error "$path: no p+ tap drawn"
    }
    set unit_um [expr {$lambda_um * $numerator / $denominator}]
    set width [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set height [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    return [expr {min($width, $height) * $unit_um}]
}

# Cases

test guard_ring-1.1 {fingers inside a closed ring tied to VSS pass} -body {
    outcome $cases/good.mag
} -result {0 {guard ring: PASS}}

test guard_ring-1.2 {every finger is reported inside the ring} -body {
    lassign [run_check $cases/good.mag] status last output
    regexp -all -line {^clamp_finger_\d+ .*: inside the ring$} $output
} -result 3

test guard_ring-2.1 {a ring with one piece left out fails} -body {
    outcome $cases/gap_one_piece.mag
} -match glob -result {1 {guard ring: FAIL *not inside a closed p+ ring*}}

test guard_ring-3.1 {a side one grid step narrower than the ring width fails} -body {
    outcome $cases/narrow_side.mag
} -match glob -result {1 {guard ring: FAIL *narrower than*}}

test guard_ring-3.2 {a side painted exactly the ring width passes} -body {
    outcome $cases/exact_side.mag
} -result {0 {guard ring: PASS}}

test guard_ring-4.1 {a ring without a VSS label fails} -body {
    outcome $cases/unlabelled.mag
} -match glob -result {1 {guard ring: FAIL *not tied to VSS*}}

test guard_ring-4.2 {a ring whose net misses the VSS label fails} -body {
    outcome $cases/vss_elsewhere.mag
} -match glob -result {1 {guard ring: FAIL *not tied to VSS*}}

test guard_ring-5.1 {a layout without clamp fingers fails} -body {
    outcome $cases/no_finger.mag
} -match glob -result {1 {guard ring: FAIL no clamp_finger instance*}}

test guard_ring-5.2 {a missing layout fails naming the file} -body {
    outcome $cases/does_not_exist.mag
} -match glob -result "1 {guard ring: FAIL $cases/does_not_exist.mag: no such file}"

test guard_ring-5.3 {a layout of junk text fails} -body {
    outcome $cases/garbled.mag
} -match glob -result {1 {guard ring: FAIL *garbled.mag: not a Magic layout*}}

test guard_ring-5.4 {a layout cut off before its end fails} -body {
    outcome $cases/truncated.mag
} -match glob -result {1 {guard ring: FAIL *truncated.mag: truncated or garbled*}}

test guard_ring-6.1 {the required width is the tap width of ring_straight} -body {
    lassign [run_check $cases/good.mag] status last output
    if {![regexp -line {^required ring width: ([0-9.]+) um} $output -> required]} {
        error "no required width in the check output"
    }
    set drawn [leaf_tap_width_um layout/leaf/ring_straight.mag]
    expr {abs($required - $drawn) < 1e-6 ? "equal" : "required $required um, drawn $drawn um"}
} -result equal

test guard_ring-7.1 {the layout built from the first sizing passes} -body {
    set out [makeDirectory built]
    exec tclsh bin/clampsize --sizing tests/cases/sizing/first_sizing.tcl --out $out
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec env TILE_COUNTS=[file join $out counts.tcl] TILE_OUT=$out \
        magic -dnull -noconsole -rcfile $rcfile layout/floorplan/clamp_1v2.tcl </dev/null >/dev/null 2>@1
    outcome [file join $out clamp_1v2.mag]
} -result {0 {guard ring: PASS}}

test guard_ring-7.2 {the layout built from the 130-leaf sizing passes} -body {
    set out [makeDirectory built_130]
    exec tclsh bin/clampsize --sizing tests/cases/sizing/clamp_130.tcl --out $out
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec env TILE_COUNTS=[file join $out counts.tcl] TILE_OUT=$out \
        magic -dnull -noconsole -rcfile $rcfile layout/floorplan/clamp_1v2.tcl </dev/null >/dev/null 2>@1
    outcome [file join $out clamp_1v2.mag]
} -result {0 {guard ring: PASS}}

tcltest::cleanupTests
