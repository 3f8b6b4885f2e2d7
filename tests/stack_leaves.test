# Leaf cells of the stack clamp: boxes, bands, extracted devices and a test tiling
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases stack_leaves]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# draw.tcl holds the bands; it needs Magic only inside its procs
source [file join $root layout draw.tcl]

# Magic runs
proc magic_run {script args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec env {*}$args magic -dnull -noconsole -rcfile $rcfile $script \
        </dev/null 2>@1} output]
    return [list $status $output]
}

# Devices that Magic extracts from a .mag, parsed from its netlist
proc leaf_devices {path} {
    set out [makeDirectory extract_[file rootname [file tail $path]]]
    lassign [magic_run [file join tests cases stack_leaves extract_leaf.tcl] \
        LEAF_MAG=$path TILE_OUT=$out] status output
    set lines [lsearch -all -inline [split $output \n] {extract_leaf: *}]
    if {$status} {
        error [expr {[llength $lines] ? [lindex $lines end] : "magic failed on $path"}]
    }
    return [devices [file join $out [file rootname [file tail $path]].spice]]
}

# Device lines of a netlist as dicts of model, w, l and the terminals d g s b
proc devices {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^[XM]} $line]} {
            continue
        }
        set nodes {}
        set parameters {}
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters $key $value
            } elseif {![dict size $parameters]} {
                lappend nodes $word
            } else {
                error "$path: unparsed device line: $line"
            }
        }
        if {[llength $nodes] != 5 || ![dict exists $parameters w] || ![dict exists $parameters l]
                || ![string is double -strict [dict get $parameters w]]
                || ![string is double -strict [dict get $parameters l]]} {
            error "$path: unparsed device line: $line"
        }
        lassign $nodes drain gate source body model
        lappend found [dict create model $model w [dict get $parameters w] l [dict get $parameters l] \
            d $drain g $gate s $source b $body]
    }
    return $found
}

# Devices against an entry of leaves.tcl: one device a finger, of its
# model, width and drawn length to 1e-6 um
proc match_entry {found entry} {
    set length [dict get $entry [expr {[dict exists $entry drawn_l] ? "drawn_l" : "l"}]]
    if {[llength $found] != [dict get $entry fingers]} {
        return "[llength $found] devices, expected [dict get $entry fingers]"
    }
    foreach device $found {
        if {[dict get $device model] ne [dict get $entry model]} {
            return "model [dict get $device model], expected [dict get $entry model]"
        }
        if {abs([dict get $device w] - [dict get $entry w]) > 1e-6} {
            return "w [dict get $device w] um, expected [dict get $entry w] um"
        }
        if {abs([dict get $device l] - $length) > 1e-6} {
            return "l [dict get $device l] um, expected $length um"
        }
    }
    return match
}

proc finger_entry {} {
    return [clampsize::leaf stack_finger clamp]
}

# Boxes and bands
test stack_leaves-1.1 {stack_finger is 1.77 um by 20.84 um, as tall as clamp_finger} -body {
    list [clampsize::leaf_box stack_finger] [lindex [clampsize::leaf_box clamp_finger] 1]
} -result {{1.77 20.84} 20.84}

test stack_leaves-1.2 {stack_tap is 1.5 um wide and as tall as stack_finger} -body {
    clampsize::leaf_box stack_tap
} -result {1.5 20.84}

test stack_leaves-1.3 {the n+ ring pieces are as long and wide as their bands say} -body {
    list [clampsize::leaf_box nring_straight] \
        [list [band nring_straight length] [band nring_straight width]] \
        [clampsize::leaf_box nring_corner] [list [band nring_corner width] [band nring_corner width]]
} -result {{2.0 1.0} {2.0 1.0} {1.0 1.0} {1.0 1.0}}

test stack_leaves-1.4 {stack_finger and stack_tap share their bands, the gate band at the top} -body {
    set height [lindex [clampsize::leaf_box stack_finger] 1]
    list [expr {[lindex [band stack_finger gate] 1] == $height}] \
        [lmap name {source drain gate} {expr {[band stack_finger $name] eq [band stack_tap $name]}}]
} -result {1 {1 1 1}}

# Devices of each leaf
test stack_leaves-2.1 {stack_finger extracts the devices of its entry in leaves.tcl} -body {
    match_entry [leaf_devices layout/leaf/stack_finger.mag] [finger_entry]
} -result match

test stack_leaves-2.2 {both fingers share the gate, and the source and drain strips} -body {
    lassign [leaf_devices layout/leaf/stack_finger.mag] first second
    set ends [lsort [list [dict get $first d] [dict get $first s]]]
    list [expr {[dict get $first g] eq [dict get $second g]}] \
        [expr {$ends eq [lsort [list [dict get $second d] [dict get $second s]]]}] \
        [llength [lsort -unique [concat $ends [dict get $first g]]]]
} -result {1 1 3}

test stack_leaves-2.3 {the tap column and the n+ ring pieces extract no device} -body {
    lmap leaf {stack_tap nring_straight nring_corner} {llength [leaf_devices layout/leaf/$leaf.mag]}
} -result {0 0 0}

test stack_leaves-2.4 {the entry's drawn length is one of the lengths that the engine picks from} -body {
    expr {[lsearch -real [dict get [finger_entry] lengths] [dict get [finger_entry] drawn_l]] >= 0}
} -result 1

# Leaves that cannot be read
test stack_leaves-3.1 {a garbled .mag is refused} -body {
    leaf_devices $cases/garbled.mag
} -returnCodes error -match glob -result {*garbled.mag: paint * does not cover the FIXED_BBOX*}

test stack_leaves-3.2 {a .mag cut off before its properties is refused} -body {
    leaf_devices $cases/truncated.mag
} -returnCodes error -match glob -result {*truncated.mag: no FIXED_BBOX read}

test stack_leaves-3.3 {a missing .mag is refused} -body {
    leaf_devices $cases/no_such_leaf.mag
} -returnCodes error -match glob -result {extract_leaf: cannot read *no_such_leaf.mag}

# The match against leaves.tcl
test stack_leaves-4.1 {both fingers as drawn match} -body {
    match_entry [devices $cases/exact.spice] [finger_entry]
} -result match

test stack_leaves-4.2 {a finger one grid step long fails} -body {
    match_entry [devices $cases/long.spice] [finger_entry]
} -result {l 0.255 um, expected 0.25 um}

test stack_leaves-4.3 {a finger one grid step narrow fails} -body {
    match_entry [devices $cases/narrow.spice] [finger_entry]
} -result {w 19.995 um, expected 20.0 um}

test stack_leaves-4.4 {a finger of another model fails} -body {
    match_entry [devices $cases/lvt.spice] [finger_entry]
} -result {model sky130_fd_pr__pfet_01v8_lvt, expected sky130_fd_pr__pfet_01v8}

test stack_leaves-4.5 {one finger and three fingers fail} -body {
    list [match_entry [devices $cases/one.spice] [finger_entry]] \
        [match_entry [devices $cases/three.spice] [finger_entry]]
} -result {{1 devices, expected 2} {3 devices, expected 2}}

test stack_leaves-4.6 {a device line short of its terminals fails} -body {
    devices $cases/garbled.spice
} -returnCodes error -match glob -result {*garbled.spice: unparsed device line: X1 *}

test stack_leaves-4.7 {a device without w fails} -body {
    devices $cases/no_width.spice
} -returnCodes error -match glob -result {*no_width.spice: unparsed device line: X0 *}

test stack_leaves-4.8 {a missing netlist fails} -body {
    devices $cases/no_such.spice
} -returnCodes error -match glob -result {cannot read *no_such.spice}

# Test tiling: two blocks of 4 fingers a row, three rows, both rings
set tiling [makeDirectory finger_array]
set tiled [magic_run [file join tests cases stack_leaves finger_array.tcl] TILE_OUT=$tiling]

test stack_leaves-5.1 {the tiling runs and writes its layout, GDS and netlist} -body {
    list [lindex $tiled 0] [lmap name {finger_array.mag finger_array.gds finger_array.spice} {
        file exists [file join $tiling $name]
    }]
} -result {0 {1 1 1}}

test stack_leaves-5.2 {the tiling extracts two fingers a leaf, each of the leaf's entry} -body {
    set found [devices [file join $tiling finger_array.spice]]
    set entry [dict replace [finger_entry] fingers [expr {3 * 8 * [dict get [finger_entry] fingers]}]]
    match_entry $found $entry
} -result match

test stack_leaves-5.3 {every finger has its gate on gate_top, source and well on VDD, drain on mid} -body {
    lsort -unique [lmap device [devices [file join $tiling finger_array.spice]] {
        list [dict get $device g] [lsort [list [dict get $device d] [dict get $device s]]] [dict get $device b]
    }]
} -result {{gate_top {VDD mid} VDD}}

test stack_leaves-5.4 {the flat extraction holds four nets, the p+ ring on VSS, none joined} -body {
    set channel [open [file join $tiling finger_array_flat.ext] r]
    set text [read $channel]
    close $channel
    list [lsort [regexp -all -inline -line {^(?:node|substrate) "[^"]+"} $text]] \
        [regexp -all -line {^equiv } $text]
} -result {{{node "VDD"} {node "gate_top"} {node "mid"} {substrate "VSS"}} 0}

cleanupTests
