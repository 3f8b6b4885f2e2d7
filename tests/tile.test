# The floorplan of clamp_1v2 on leaf counts of our own: row pairs, refused counts, the 4 kV sizings
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases tile]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Exit status and the tiler's last line
proc tile {counts name} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set out [makeDirectory tile_$name]
    set status [catch {exec env TILE_COUNTS=$counts TILE_OUT=$out \
        magic -dnull -noconsole -rcfile $rcfile layout/floorplan/clamp_1v2.tcl </dev/null 2>@1} output]
    set lines [lsearch -all -inline [split $output \n] {tile: *}]
    return [list $status [lindex $lines end] $out]
}

proc rows {counts name} {
    lassign [tile $counts $name] status line
    if {$status || ![regexp {with (\d+) clamp rows$} $line -> rows]} {
        error "the tiler failed on $counts: $line"
    }
    return $rows
}

proc sized_counts {name} {
    set out [makeDirectory sizing_$name]
    exec tclsh bin/clampsize --sizing [file join tests cases sizing $name.tcl] --out $out
    return [file join $out counts.tcl]
}

# Rows of at most 34 fingers
test tile-rows-at-limit {68 leaves fill two rows of 34} -body {
    rows [file join $cases rows_68.tcl] rows_68
} -result 2

test tile-rows-past-limit {69 leaves take four rows} -body {
    rows [file join $cases rows_69.tcl] rows_69
} -result 4

test tile-rows-130 {the 130-leaf sizing stays in four rows of 33} -body {
    rows [sized_counts clamp_130] clamp_130
} -result 4

# Refused counts
test tile-one-finger {a clamp that cannot fill two rows fails} -body {
    lrange [tile [file join $cases one_finger.tcl] one_finger] 0 1
} -result {1 {tile: clamp_finger 1 leaves the last of 2 rows empty}}

test tile-garbled {counts that are no dict fail} -body {
    lassign [tile [file join $cases garbled.tcl] garbled] status line
    list $status [string match "tile: sizing: *garbled.tcl is not a Tcl dict" $line]
} -result {1 1}

test tile-missing {a missing counts file fails} -body {
    lassign [tile [file join $cases no_such_counts.tcl] missing] status line
    list $status [string match "tile: sizing: cannot read *no_such_counts.tcl" $line]
} -result {1 1}

test tile-other-cell {the counts of another cell fail} -body {
    lassign [tile [file join $cases other_cell.tcl] other_cell] status line
    list $status [string match "tile: *other_cell.tcl holds the counts of clamp_2v5, not of clamp_1v2" $line]
} -result {1 1}

# Outputs
test tile-writes {the 80-leaf sizing writes the layout and its GDS} -body {
    lassign [tile [sized_counts clamp_80] writes] status line out
    list $status [file exists [file join $out clamp_1v2.mag]] [file exists [file join $out clamp_1v2.gds]]
} -result {0 1 1}

cleanupTests
