package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file join [pwd] [info script]]]]
cd $root
set cases tests/cases/guard_ring
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Magic run

proc run_check {layout {table layout/rings/clamp_1v2.tcl}} {
    global env runs
    if {[info exists runs($table,$layout)]} {
        return $runs($table,$layout)
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile layout/check_guard_ring.tcl $table $layout \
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
    set runs($table,$layout) [list $status [lindex $lines end] $output]
    return $runs($table,$layout)
}

proc outcome {layout {table layout/rings/clamp_1v2.tcl}} {
    lassign [run_check $layout $table] status last
    return [list $status $last]
}

# Tap width of a ring leaf

# Lambda of sky130A is 10 nm; a magscale line puts the file on a finer grid.
proc leaf_tap_width_um {path {types {psubdiff psubdiffcont}}} {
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
        if {$section in $types
                && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    close $channel
    if {[llength $xs] == 0} {
        error "$path: no [join $types {, }] drawn"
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

test guard_ring-3.3 {a table one grid step wider than the drawn ring fails} -body {
    outcome $cases/good.mag $cases/rings_wider.tcl
} -match glob -result {1 {guard ring: FAIL *narrower than 1.005 um*}}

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

test guard_ring-6.1 {the width in the table of clamp_1v2 is the tap width of ring_straight} -body {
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

# Rings in the table that the layout does not draw
test guard_ring-8.1 {a table naming an n+ ring that the layout does not draw fails} -body {
    outcome $cases/good.mag $cases/rings_nwell.tcl
} -match glob -result {1 {guard ring: FAIL no n+ tap (nsubdiff, nsubdiffcont) in good (ring well)}}

test guard_ring-8.2 {the drawn ring still passes when the undrawn one fails} -body {
    lassign [run_check $cases/good.mag $cases/rings_nwell.tcl] status last output
    list [regexp -all -line {^clamp_finger_\d+ .*: inside the ring$} $output] \
        [regexp -line {^ring at .*: on the net labelled VSS$} $output]
} -result {3 1}

test guard_ring-8.3 {a table naming a p+ ring on VDD around the fingers fails} -body {
    outcome $cases/good.mag $cases/rings_vdd.tcl
} -match glob -result {1 {guard ring: FAIL *rings not tied to VDD (ring supply)}}

test guard_ring-8.4 {a table naming a ring around a cell that the layout lacks fails} -body {
    outcome $cases/good.mag $cases/rings_restorer.tcl
} -match glob -result {1 {guard ring: FAIL no restorer instance in good (ring inner)}}

# Tables that cannot be read
test guard_ring-9.1 {a missing table fails naming the file} -body {
    outcome $cases/good.mag $cases/no_such_rings.tcl
} -result "1 {guard ring: FAIL $cases/no_such_rings.tcl: no such file}"

test guard_ring-9.2 {a table with unbalanced braces fails} -body {
    outcome $cases/good.mag $cases/rings_garbled.tcl
} -match glob -result {1 {guard ring: FAIL *rings_garbled.tcl: not a table of rings}}

test guard_ring-9.3 {a table of comments only fails} -body {
    outcome $cases/good.mag $cases/rings_empty.tcl
} -match glob -result {1 {guard ring: FAIL *rings_empty.tcl: names no ring}}

test guard_ring-9.4 {a table naming a ring twice fails} -body {
    outcome $cases/good.mag $cases/rings_twice.tcl
} -match glob -result {1 {guard ring: FAIL *rings_twice.tcl: names a ring twice}}

test guard_ring-9.5 {a ring without a net fails} -body {
    outcome $cases/good.mag $cases/rings_no_net.tcl
} -match glob -result {1 {guard ring: FAIL *rings_no_net.tcl: ring guard has no net}}

test guard_ring-9.6 {a ring with a key of its own fails} -body {
    outcome $cases/good.mag $cases/rings_unknown_key.tcl
} -match glob -result {1 {guard ring: FAIL *rings_unknown_key.tcl: ring guard has an unknown key spacing}}

test guard_ring-9.7 {a ring on a layer other than p+ or n+ tap fails} -body {
    outcome $cases/good.mag $cases/rings_poly.tcl
} -match glob -result {1 {guard ring: FAIL *rings_poly.tcl: ring guard: layer poly is not one of p+, n+}}

test guard_ring-9.8 {a ring of zero width fails} -body {
    outcome $cases/good.mag $cases/rings_zero_width.tcl
} -match glob -result {1 {guard ring: FAIL *rings_zero_width.tcl: ring guard: width must be a positive number of um, got "0"}}

test guard_ring-9.9 {a width half a grid step off the grid fails} -body {
    outcome $cases/good.mag $cases/rings_off_grid.tcl
} -match glob -result {1 {guard ring: FAIL required width 1.0025 um is off the internal grid of 0.0050 um (ring guard)}}

test guard_ring-9.10 {a ring that surrounds no cell fails} -body {
    outcome $cases/good.mag $cases/rings_no_cell.tcl
} -match glob -result {1 {guard ring: FAIL *rings_no_cell.tcl: ring guard surrounds no cell}}

test guard_ring-9.11 {a ring with a key and no value fails} -body {
    outcome $cases/good.mag $cases/rings_odd.tcl
} -match glob -result {1 {guard ring: FAIL *rings_odd.tcl: ring guard is not a list of keys and values}}

# Rings of stack_clamp_3v3

# The stack's table with clamp_finger standing in for stack_finger, whose leaf is
# drawn elsewhere
proc stack_rings {} {
    set channel [open layout/rings/stack_clamp_3v3.tcl r]
    set text [read $channel]
    close $channel
    if {![regsub -all {\mstack_finger\M} $text clamp_finger text]} {
        error "the table of stack_clamp_3v3 names no stack_finger"
    }
    return [makeFile $text rings_stack.tcl]
}
set stack_rings [stack_rings]

proc table_rings {path} {
    set channel [open $path r]
    set body ""
    foreach line [split [read $channel] "\n"] {
        if {![string match #* [string trim $line]]} {
            append body $line "\n"
        }
    }
    close $channel
    return $body
}

test guard_ring-10.1 {two arrays in n+ rings on VDD and mid inside a p+ ring on VSS pass} -body {
    outcome $cases/stack_good.mag $stack_rings
} -result {0 {guard ring: PASS}}

test guard_ring-10.2 {every finger is inside both rings and each n+ ring is on its own net} -body {
    lassign [run_check $cases/stack_good.mag $stack_rings] status last output
    list [regexp -all -line {^clamp_finger_\S+ .*: inside the ring$} $output] \
        [regexp -all -inline -line {^ring at .*: on the net labelled .*$} $output]
} -result {12 {{ring at (0.000 1.000) um: on the net labelled VSS} {ring at (3.000 4.000) um: on the net labelled VDD} {ring at (20.000 4.000) um: on the net labelled mid}}}

test guard_ring-10.3 {the rings on VDD and mid swapped pass} -body {
    outcome $cases/stack_swapped.mag $stack_rings
} -result {0 {guard ring: PASS}}

test guard_ring-10.4 {the nets listed the other way round pass} -body {
    outcome $cases/stack_good.mag $cases/rings_nets_reversed.tcl
} -result {0 {guard ring: PASS}}

test guard_ring-10.5 {the rings swapped and the nets listed the other way round pass} -body {
    outcome $cases/stack_swapped.mag $cases/rings_nets_reversed.tcl
} -result {0 {guard ring: PASS}}

test guard_ring-11.1 {a gap in the n+ ring on VDD fails} -body {
    outcome $cases/stack_gap_vdd.mag $stack_rings
} -result {1 {guard ring: FAIL 3 of 6 instances not inside a closed n+ ring (ring wells); no n+ ring around clamp_finger tied to VDD (ring wells)}}

test guard_ring-11.2 {a gap in the n+ ring on mid fails} -body {
    outcome $cases/stack_gap_mid.mag $stack_rings
} -result {1 {guard ring: FAIL 3 of 6 instances not inside a closed n+ ring (ring wells); no n+ ring around clamp_finger tied to mid (ring wells)}}

test guard_ring-11.3 {a side of the n+ ring on VDD one grid step narrower than the table fails} -body {
    outcome $cases/stack_narrow_vdd.mag $stack_rings
} -result {1 {guard ring: FAIL 3 of 6 instances inside a ring narrower than 1.0 um (ring wells)}}

test guard_ring-11.4 {a side of the n+ ring on mid one grid step narrower than the table fails} -body {
    outcome $cases/stack_narrow_mid.mag $stack_rings
} -result {1 {guard ring: FAIL 3 of 6 instances inside a ring narrower than 1.0 um (ring wells)}}

test guard_ring-11.5 {the narrow side is found in the ring on VDD and not in the one on mid} -body {
    lassign [run_check $cases/stack_narrow_vdd.mag $stack_rings] status last output
    regexp -all -inline -line {^clamp_finger_\S+} [join [regexp -all -inline -line {^.*: ring narrower than .*$} $output] \n]
} -result {clamp_finger_0 clamp_finger_1 clamp_finger_2}

test guard_ring-12.1 {both n+ rings on VDD fail for want of a ring on mid} -body {
    outcome $cases/stack_both_vdd.mag $stack_rings
} -result {1 {guard ring: FAIL no n+ ring around clamp_finger tied to mid (ring wells)}}

test guard_ring-12.2 {both n+ rings on mid fail for want of a ring on VDD} -body {
    outcome $cases/stack_both_mid.mag $stack_rings
} -result {1 {guard ring: FAIL no n+ ring around clamp_finger tied to VDD (ring wells)}}

test guard_ring-12.3 {an n+ ring on VSS in place of the one on VDD fails} -body {
    outcome $cases/stack_vss_not_vdd.mag $stack_rings
} -result {1 {guard ring: FAIL 1 of 2 rings not tied to any of VDD, mid (ring wells); no n+ ring around clamp_finger tied to VDD (ring wells)}}

test guard_ring-12.4 {an n+ ring on VSS in place of the one on mid fails} -body {
    outcome $cases/stack_vss_not_mid.mag $stack_rings
} -result {1 {guard ring: FAIL 1 of 2 rings not tied to any of VDD, mid (ring wells); no n+ ring around clamp_finger tied to mid (ring wells)}}

test guard_ring-12.5 {an n+ ring labelled both VDD and mid fails} -body {
    outcome $cases/stack_shorted.mag $stack_rings
} -result {1 {guard ring: FAIL 1 of 2 rings tied to more than one of VDD, mid (ring wells); no n+ ring around clamp_finger tied to VDD (ring wells)}}

test guard_ring-12.6 {an entry of one net still wants every ring on that net} -body {
    outcome $cases/stack_good.mag $cases/rings_nets_one.tcl
} -result {1 {guard ring: FAIL 1 of 2 rings not tied to VDD (ring wells)}}

test guard_ring-13.1 {a finger outside every n+ ring fails} -body {
    outcome $cases/stack_outside.mag $stack_rings
} -result {1 {guard ring: FAIL 1 of 7 instances not inside a closed n+ ring (ring wells)}}

test guard_ring-13.2 {the finger outside the n+ rings is the stray one} -body {
    lassign [run_check $cases/stack_outside.mag $stack_rings] status last output
    regexp -all -inline -line {^clamp_finger_\S+(?= .*: not enclosed)} $output
} -result clamp_finger_4

test guard_ring-14.1 {a missing layout fails against the stack's table} -body {
    outcome $cases/does_not_exist.mag $stack_rings
} -result "1 {guard ring: FAIL $cases/does_not_exist.mag: no such file}"

test guard_ring-14.2 {a layout of junk text fails against the stack's table} -body {
    outcome $cases/garbled.mag $stack_rings
} -match glob -result {1 {guard ring: FAIL *garbled.mag: not a Magic layout*}}

test guard_ring-14.3 {a layout cut off before its end fails against the stack's table} -body {
    outcome $cases/truncated.mag $stack_rings
} -match glob -result {1 {guard ring: FAIL *truncated.mag: truncated or garbled*}}

test guard_ring-15.1 {an empty net list fails} -body {
    outcome $cases/stack_good.mag $cases/rings_nets_empty.tcl
} -match glob -result {1 {guard ring: FAIL *rings_nets_empty.tcl: ring wells names no net}}

test guard_ring-15.2 {a net list holding a word with a space fails} -body {
    outcome $cases/stack_good.mag $cases/rings_nets_spaced.tcl
} -match glob -result {1 {guard ring: FAIL *rings_nets_spaced.tcl: ring wells: net "m id" is not a label}}

test guard_ring-15.3 {a net list holding a number fails} -body {
    outcome $cases/stack_good.mag $cases/rings_nets_number.tcl
} -match glob -result {1 {guard ring: FAIL *rings_nets_number.tcl: ring wells: net "1.0" is not a label}}

test guard_ring-15.4 {a net named twice fails} -body {
    outcome $cases/stack_good.mag $cases/rings_nets_twice.tcl
} -match glob -result {1 {guard ring: FAIL *rings_nets_twice.tcl: ring wells names net VDD twice}}

test guard_ring-15.5 {a net list with an unbalanced brace fails} -body {
    outcome $cases/stack_good.mag $cases/rings_nets_unbalanced.tcl
} -match glob -result {1 {guard ring: FAIL *rings_nets_unbalanced.tcl: ring wells: net is not a list of labels}}

test guard_ring-16.1 {the stack's table asks for a p+ ring on VSS and n+ rings on VDD and mid around stack_finger} -body {
    set rings [table_rings layout/rings/stack_clamp_3v3.tcl]
    lmap name [lsort [dict keys $rings]] {
        set ring [dict get $rings $name]
        list $name [dict get $ring layer] [dict get $ring net] [dict get $ring surrounds] [dict get $ring width]
    }
} -result {{guard p+ VSS stack_finger 1.0} {wells n+ {VDD mid} stack_finger 1.0}}

test guard_ring-16.2 {the p+ width in the stack's table is the tap width of ring_straight} -body {
    set width [dict get [table_rings layout/rings/stack_clamp_3v3.tcl] guard width]
    set drawn [leaf_tap_width_um layout/leaf/ring_straight.mag]
    expr {abs($width - $drawn) < 1e-6 ? "equal" : "table $width um, drawn $drawn um"}
} -result equal

# The stack built from a fixed set of the engine's leaf counts, once
set stack_counts tests/cases/stack_datasheet/good/stack_clamp_3v3/counts.tcl

proc built_stack {} {
    set out [makeDirectory built_stack]
    if {![file exists [file join $out stack_clamp_3v3.mag]]} {
        set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        exec env TILE_COUNTS=$::stack_counts TILE_OUT=$out \
            magic -dnull -noconsole -rcfile $rcfile layout/floorplan/stack_clamp_3v3.tcl </dev/null >/dev/null 2>@1
    }
    return [file join $out stack_clamp_3v3.mag]
}

test guard_ring-7.3 {the layout of stack_clamp_3v3 built from the engine's counts passes its table} -body {
    outcome [built_stack] layout/rings/stack_clamp_3v3.tcl
} -result {0 {guard ring: PASS}}

test guard_ring-7.4 {both rings of the built stack see every stack_finger of both devices} -body {
    lassign [run_check [built_stack] layout/rings/stack_clamp_3v3.tcl] status last output
    set counts [dict create {*}[table_rings $::stack_counts]]
    set wanted [expr {2 * [dict get $counts stack_finger]}]
    set seen [regexp -all -inline -line {^stack_finger instances in stack_clamp_3v3: \d+$} $output]
    expr {$seen eq [lrepeat 2 "stack_finger instances in stack_clamp_3v3: $wanted"] ? "all" : $seen}
} -result all

test guard_ring-16.3 {the n+ width in the stack's table is the tap width of nring_straight} -body {
    set width [dict get [table_rings layout/rings/stack_clamp_3v3.tcl] wells width]
    set drawn [leaf_tap_width_um layout/leaf/nring_straight.mag {nsubdiff nsubdiffcont}]
    expr {abs($width - $drawn) < 1e-6 ? "equal" : "table $width um, drawn $drawn um"}
} -result equal

# Rings of thick-oxide tap, drawn by tests/cases/guard_ring/draw_hv_cases.tcl
test guard_ring-17.1 {thick-oxide fingers in a closed ring of the hv ring pieces on VSS pass} -body {
    outcome $cases/hv_good.mag $cases/rings_hv.tcl
} -result {0 {guard ring: PASS}}

test guard_ring-17.2 {every thick-oxide finger is inside the ring and the ring is on VSS} -body {
    lassign [run_check $cases/hv_good.mag $cases/rings_hv.tcl] status last output
    list [regexp -all -line {^hv_clamp_finger_\d+ .*: inside the ring$} $output] \
        [regexp -all -inline -line {^ring at .*: on the net labelled .*$} $output]
} -result {3 {{ring at (0.000 1.000) um: on the net labelled VSS}}}

test guard_ring-17.3 {the hv ring with one piece left out fails} -body {
    outcome $cases/hv_gap.mag $cases/rings_hv.tcl
} -result {1 {guard ring: FAIL 3 of 3 instances not inside a closed p+ ring (ring guard)}}

test guard_ring-17.4 {the hv ring with a side one grid step narrower fails} -body {
    outcome $cases/hv_narrow.mag $cases/rings_hv.tcl
} -result {1 {guard ring: FAIL 3 of 3 instances inside a ring narrower than 1.0 um (ring guard)}}

test guard_ring-17.5 {the width in the hv table is the tap width of hv_ring_straight} -body {
    set width [dict get [table_rings $cases/rings_hv.tcl] guard width]
    set drawn [leaf_tap_width_um layout/leaf/hv_ring_straight.mag {mvpsubdiff mvpsubdiffcont}]
    expr {abs($width - $drawn) < 1e-6 ? "equal" : "table $width um, drawn $drawn um"}
} -result equal

test guard_ring-17.6 {an n+ ring of thick-oxide tap on VDD counts as n+} -body {
    outcome $cases/hv_nring.mag $cases/rings_hv_n.tcl
} -result {0 {guard ring: PASS}}

test guard_ring-17.7 {a p+ table on the n+ ring of thick-oxide tap fails} -body {
    outcome $cases/hv_nring.mag $cases/rings_hv.tcl
} -result {1 {guard ring: FAIL no p+ tap (psubdiff, psubdiffcont) in hv_nring (ring guard)}}

tcltest::cleanupTests
