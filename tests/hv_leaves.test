# Thick-oxide leaf cells of clamp_3v3: boxes, bands, extracted devices, tap reach and a test tiling
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join tests cases hv_leaves]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# draw.tcl holds the bands and loads clampsize; it needs Magic only inside its procs
source [file join $root layout draw.tcl]

# Magic runs
proc magic {script args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec env {*}$args magic -dnull -noconsole -rcfile $rcfile $script \
        </dev/null 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "magic did not run: $output"
    }
    return [list $status $output]
}

# Devices of one leaf from layout/leaf_devices.tcl, as dicts of model, w, l
# and the terminals d g s b. A refusal is raised as the error.
proc leaf_devices {path} {
    set folder [makeDirectory extract_[file rootname [file tail $path]]]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile layout/leaf_devices.tcl $path $folder \
        </dev/null 2>/dev/null} output]
    set lines [split $output \n]
    if {$status} {
        set refusal [lsearch -inline $lines {leaf_devices: *}]
        error [expr {$refusal ne "" ? $refusal : "magic failed on $path"}]
    }
    set found {}
    foreach line $lines {
        if {[regexp {^device (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> model w l d g s b]} {
            lappend found [dict create model $model w $w l $l d $d g $g s $s b $b]
        }
    }
    return $found
}

# Device lines of an ext2spice netlist, in the same form
proc netlist_devices {path} {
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
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] != 5 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
            error "$path: unparsed device line: $line"
        }
        lassign $nodes d g s b model
        lappend found [dict create model $model w [dict get $parameters w] l [dict get $parameters l] \
            d $d g $g s $s b $b]
    }
    return $found
}

# Devices against an entry of leaves.tcl: the entry's fingers, each of its
# model, width and length to 1e-6 um
proc match_entry {found entry} {
    if {[llength $found] != [dict get $entry fingers]} {
        return "[llength $found] devices, expected [dict get $entry fingers]"
    }
    foreach device $found {
        if {[dict get $device model] ne [dict get $entry model]} {
            return "model [dict get $device model], expected [dict get $entry model]"
        }
        foreach key {w l} {
            if {abs([dict get $device $key] - [dict get $entry $key]) > 1e-6} {
                return "$key [dict get $device $key] um, expected [dict get $entry $key] um"
            }
        }
    }
    return match
}

proc finger_entry {} {
    return [dict get $clampsize::leaf_sets thick leaves clamp_finger clamp]
}

# Rectangles of some layers of a leaf, in um from a file in 5 nm units
proc leaf_rects {leaf layers} {
    set channel [open [file join layout leaf $leaf.mag] r]
    set lines [split [read $channel] \n]
    close $channel
    if {"magscale 1 2" ni $lines} {
        error "$leaf.mag: not in 5 nm units"
    }
    set section ""
    set rects {}
    foreach line $lines {
        regexp {^<< (\S+) >>$} $line -> section
        if {$section in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend rects [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * 0.005}}]
        }
    }
    return $rects
}

# Merged y spans of rectangles, in um to the grid
proc y_spans {rects} {
    set spans {}
    foreach rect [lsort -real -index 1 $rects] {
        lassign $rect - low - high
        if {[llength $spans] && $low <= [lindex $spans end 1] + 1e-9} {
            lset spans end 1 [expr {max($high, [lindex $spans end 1])}]
        } else {
            lappend spans [list $low $high]
        }
    }
    return [lmap span $spans {lmap value $span {grid $value}}]
}

proc extent {rects index function} {
    return [grid [tcl::mathfunc::$function {*}[lmap rect $rects {lindex $rect $index}]]]
}

# Boxes and bands
test hv_leaves-1.1 {hv_clamp_finger is 2.24 um by 20.84 um, as tall as clamp_finger} -body {
    list [clampsize::leaf_box hv_clamp_finger] [lindex [clampsize::leaf_box clamp_finger] 1]
} -result {{2.24 20.84} 20.84}

test hv_leaves-1.2 {hv_clamp_tap is 1.69 um wide and as tall as hv_clamp_finger} -body {
    clampsize::leaf_box hv_clamp_tap
} -result {1.69 20.84}

test hv_leaves-1.3 {the hv ring pieces are as long and wide as their bands say} -body {
    list [clampsize::leaf_box hv_ring_straight] \
        [list [band hv_ring_straight length] [band hv_ring_straight width]] \
        [clampsize::leaf_box hv_ring_corner] [lrepeat 2 [band hv_ring_straight width]]
} -result {{2.0 1.0} {2.0 1.0} {1.0 1.0} {1.0 1.0}}

test hv_leaves-1.4 {finger and tap share their bands, the gate band at the top of the box} -body {
    set height [lindex [clampsize::leaf_box hv_clamp_finger] 1]
    list [expr {[lindex [band hv_clamp_finger gate] 1] == $height}] \
        [lmap name {vss vdd gate} {expr {[band hv_clamp_finger $name] eq [band hv_clamp_tap $name]}}]
} -result {1 {1 1 1}}

test hv_leaves-1.5 {the finger's paint overhangs its box by the overhang band, one source wide} -body {
    set diffusion [leaf_rects hv_clamp_finger {mvndiff mvndiffc}]
    set right [lindex [clampsize::leaf_box hv_clamp_finger] 0]
    set gates [leaf_rects hv_clamp_finger mvnmos]
    list [expr {abs([extent $diffusion 2 max] - $right - [band hv_clamp_finger overhang]) < 1e-9}] \
        [expr {abs([extent $gates 0 min] - [band hv_clamp_finger overhang]) < 1e-9}]
} -result {1 1}

test hv_leaves-1.6 {metal 2 to 4 fill the vss and vdd bands, metal 1 the gate band} -body {
    set spans [lmap layer {metal2 metal3 metal4} {y_spans [leaf_rects hv_clamp_finger $layer]}]
    set bus [lmap rect [leaf_rects hv_clamp_finger metal1] {
        if {[lindex $rect 1] < [lindex [band hv_clamp_finger vdd] 1]} continue
        set rect
    }]
    list [lsort -unique $spans] [list [band hv_clamp_finger vss] [band hv_clamp_finger vdd]] \
        [y_spans $bus] [list [band hv_clamp_finger gate]]
} -result {{{{0.0 10.04} {10.44 20.24}}} {{0.0 10.04} {10.44 20.24}} {{20.47 20.84}} {{20.47 20.84}}}

test hv_leaves-1.7 {the tap band of hv_clamp_tap is its tap diffusion} -body {
    set tap [leaf_rects hv_clamp_tap {mvpsubdiff mvpsubdiffcont}]
    expr {[list [extent $tap 0 min] [extent $tap 2 max]] eq [band hv_clamp_tap tap_x]}
} -result 1

test hv_leaves-1.8 {the ring pieces are thick-oxide p+ tap as wide as the ring band} -body {
    lmap leaf {hv_ring_straight hv_ring_corner} {
        set tap [leaf_rects $leaf {mvpsubdiff mvpsubdiffcont}]
        list [extent $tap 3 max] [llength [leaf_rects $leaf {psubdiff psubdiffcont}]]
    }
} -result {{1.0 0} {1.0 0}}

test hv_leaves-1.9 {the thick set draws its clamp finger with hv_clamp_finger} -body {
    dict get $clampsize::leaf_sets thick cells clamp_finger
} -result hv_clamp_finger

# Devices of each leaf
test hv_leaves-2.1 {hv_clamp_finger extracts the devices of the thick set's clamp_finger entry} -body {
    match_entry [leaf_devices layout/leaf/hv_clamp_finger.mag] [finger_entry]
} -result match

test hv_leaves-2.2 {both devices share the gate, and the source and drain strips} -body {
    lassign [leaf_devices layout/leaf/hv_clamp_finger.mag] first second
    set ends [lsort [list [dict get $first d] [dict get $first s]]]
    list [expr {[dict get $first g] eq [dict get $second g]}] \
        [expr {$ends eq [lsort [list [dict get $second d] [dict get $second s]]]}] \
        [llength [lsort -unique [concat $ends [dict get $first g]]]]
} -result {1 1 3}

test hv_leaves-2.3 {the tap column and the ring pieces extract no device} -body {
    lmap leaf {hv_clamp_tap hv_ring_straight hv_ring_corner} {
        catch {leaf_devices layout/leaf/$leaf.mag} message
        set message
    }
} -result {{leaf_devices: Magic extracted no devices from hv_clamp_tap.spice} {leaf_devices: Magic extracted no devices from hv_ring_straight.spice} {leaf_devices: Magic extracted no devices from hv_ring_corner.spice}}

# Leaves that cannot be read
test hv_leaves-3.1 {a missing .mag is refused} -body {
    leaf_devices $cases/no_such_leaf.mag
} -returnCodes error -match glob -result {leaf_devices: *no_such_leaf.mag: no such readable file}

test hv_leaves-3.2 {a .mag with a line that lost its keyword is refused} -body {
    leaf_devices $cases/garbled.mag
} -returnCodes error -match glob -result {leaf_devices: *garbled.mag: garbled line 12: 0 60 11 4036}

test hv_leaves-3.3 {a .mag cut off before its end is refused} -body {
    leaf_devices $cases/truncated.mag
} -returnCodes error -match glob -result {leaf_devices: *truncated.mag: truncated (no closing "<< end >>")}

test hv_leaves-3.4 {a file of another tool is refused} -body {
    leaf_devices $cases/not_magic.mag
} -returnCodes error -match glob -result {leaf_devices: *not_magic.mag: not a Magic layout*}

test hv_leaves-3.5 {a leaf without a .mag has no box} -body {
    clampsize::leaf_box hv_no_such_leaf
} -returnCodes error -match glob -result {couldn't open *hv_no_such_leaf.mag*}

# The match against leaves.tcl
set drawn [dict create model sky130_fd_pr__nfet_g5v0d10v5 w 20 l 0.5 d a g b s c b VSUBS]

test hv_leaves-4.1 {two devices as drawn match} -body {
    match_entry [list $drawn $drawn] [finger_entry]
} -result match

test hv_leaves-4.2 {a gate one grid step short fails} -body {
    match_entry [list $drawn [dict replace $drawn l 0.495]] [finger_entry]
} -result {l 0.495 um, expected 0.5 um}

test hv_leaves-4.3 {a thin-oxide device fails} -body {
    match_entry [list [dict replace $drawn model sky130_fd_pr__nfet_01v8] $drawn] [finger_entry]
} -result {model sky130_fd_pr__nfet_01v8, expected sky130_fd_pr__nfet_g5v0d10v5}

test hv_leaves-4.4 {one device or three fail} -body {
    list [match_entry [list $drawn] [finger_entry]] [match_entry [lrepeat 3 $drawn] [finger_entry]]
} -result {{1 devices, expected 2} {3 devices, expected 2}}

# Tap reach
# Magic's LU.2 wants every n+ diffusion within 15 um of a p+ tap contact
proc reach {fingers taps} {
    lassign [magic [file join tests cases hv_leaves tap_reach.tcl] FINGERS=$fingers TAPS=$taps] status output
    if {$status || ![regexp -line {^drc: total (\d+)$} $output -> total]} {
        error "tap_reach did not run: $output"
    }
    return [list $total [regexp -all -line {^drc: \d+ .*\(LU\.2\)$} $output]]
}

test hv_leaves-5.1 {twelve fingers between two tap columns are clean} -body {
    reach 12 1
} -result {0 0}

test hv_leaves-5.2 {thirteen fingers between two tap columns break LU.2 and nothing else} -body {
    reach 13 1
} -result {1 1}

test hv_leaves-5.3 {a lone finger breaks LU.2 only, for want of a tap} -body {
    reach 1 0
} -result {3 1}

# Test tiling: three rows of two blocks of 11 fingers with a tap column
# between, in a ring of the hv ring pieces
set tiling [makeDirectory hv_finger_array]
set tiled [magic [file join tests cases hv_leaves finger_array.tcl] TILE_OUT=$tiling]

test hv_leaves-6.1 {the tiling runs and writes its layout, GDS and netlist} -body {
    list [lindex $tiled 0] [lmap name {finger_array.mag finger_array.gds finger_array.spice} {
        file exists [file join $tiling $name]
    }]
} -result {0 {1 1 1}}

test hv_leaves-6.2 {the tiling extracts two devices a finger, each of the entry} -body {
    set entry [dict replace [finger_entry] fingers [expr {3 * 22 * [dict get [finger_entry] fingers]}]]
    match_entry [netlist_devices [file join $tiling finger_array.spice]] $entry
} -result match

test hv_leaves-6.3 {every device has its gate on gate, drain and source on VDD and VSS, body on VSS} -body {
    lsort -unique [lmap device [netlist_devices [file join $tiling finger_array.spice]] {
        list [dict get $device g] [lsort [list [dict get $device d] [dict get $device s]]] [dict get $device b]
    }]
} -result {{gate {VDD VSS} VSS}}

test hv_leaves-6.4 {the flat extraction holds three nets, the sources and the ring on the substrate VSS} -body {
    set channel [open [file join $tiling finger_array_flat.ext] r]
    set text [read $channel]
    close $channel
    list [lsort [regexp -all -inline -line {^(?:node|substrate) "[^"]+"} $text]] \
        [regexp -all -line {^equiv } $text]
} -result {{{node "VDD"} {node "gate"} {substrate "VSS"}} 0}

test hv_leaves-6.5 {the tiling is clean in Magic's full rules} -body {
    lassign [magic [file join tests cases hv_leaves drc.tcl] LAYOUT=[file join $tiling finger_array.mag]] status output
    lsearch -all -inline [split $output \n] {drc: *}
} -result {{drc: total 0}}

test hv_leaves-6.6 {every finger of the tiling is inside the p+ ring on VSS} -body {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rcfile layout/check_guard_ring.tcl \
        tests/cases/guard_ring/rings_hv.tcl [file join $tiling finger_array.mag] </dev/null 2>/dev/null} output
    list [regexp -all -line {^hv_clamp_finger_\d+ .*: inside the ring$} $output] \
        [lindex [split [string trim $output] \n] end]
} -result {66 {guard ring: PASS}}

cleanupTests
