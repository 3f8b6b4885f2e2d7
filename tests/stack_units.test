# The stack's inverter units and timer capacitor unit: boxes, bands, the
# devices Magic extracts against leaves.tcl, and the nets of the test tilings
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require clampsize
source [file join $root layout draw.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set cases [file join tests cases stack_leaves]
set inverters {upper_first upper_inv lower_first lower_inv}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value, expected $expected within [expr {$tolerance * 100}]%"
}

# Magic runs
proc magic {script args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script {*}$args </dev/null 2>/dev/null} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "magic did not run: $output"
    }
    return [list $status $output]
}

# Exit status, the refusal if any, and the device lines
proc extracted {layout} {
    set folder [makeDirectory extract_[file rootname [file tail $layout]]]
    lassign [magic layout/leaf_devices.tcl $layout $folder] status output
    set refusal [lsearch -inline [split $output \n] {leaf_devices: *}]
    set devices {}
    foreach line [split $output \n] {
        if {[regexp {^device (.*)$} $line -> device]} {
            lappend devices $device
        }
    }
    return [list $status $refusal $devices]
}

proc tiling {name} {
    lassign [magic [file join $::cases $name.tcl]] status output
    if {$status} {
        error "the $name tiling failed: $output"
    }
    lassign [extracted [file join build stack_leaves tilings $name.mag]] status refusal devices
    if {$status} {
        error $refusal
    }
    return $devices
}

# Device lists
# Model, W and L of every finger that leaves.tcl gives a leaf, in a fixed
# order so that two lists compare as strings
proc listed {leaf} {
    set devices {}
    dict for {part device} [dict get $clampsize::stack_leaves $leaf] {
        set size [list [dict get $device model] [format %.4f [dict get $device w]] [format %.4f [dict get $device l]]]
        lappend devices {*}[lrepeat [dict get $device fingers] $size]
    }
    return [lsort $devices]
}

proc mismatch {leaf devices} {
    set drawn [lsort [lmap device $devices {
        lassign $device model w l
        list $model [format %.4f $w] [format %.4f $l]
    }]]
    set wanted [listed $leaf]
    if {$drawn eq $wanted} {
        return ""
    }
    return "drawn {$drawn}, leaves.tcl {$wanted}"
}

# Nets at one terminal (drain gate source body) of every device of a model
proc nets {devices model terminal} {
    set index [expr {[lsearch -exact {drain gate source body} $terminal] + 3}]
    set nets {}
    foreach device $devices {
        if {[lindex $device 0] eq $model} {
            lappend nets [lindex $device $index]
        }
    }
    return [lsort -unique $nets]
}

# Boxes and bands
# 1.05 um for one finger of L 0.25, 1.58 um for two; upper_first has its
# gates across, 1 um wide
test stack_units-box {FIXED_BBOX of every leaf in um} -body {
    set result {}
    foreach {leaf width height} {upper_first 1.565 13.3 upper_inv 1.05 13.3 lower_first 1.58 13.3
            lower_inv 1.58 13.3 pcap_unit 10.89 11.45} {
        lassign [clampsize::leaf_box $leaf] drawn_width drawn_height
        lappend result $leaf [near $drawn_width $width 1e-9] [near $drawn_height $height 1e-9]
    }
    set result
} -result {upper_first near near upper_inv near near lower_first near near lower_inv near near pcap_unit near near}

test stack_units-bands-shared {the four inverter units have one set of band edges} -body {
    lsort -unique [lmap leaf $inverters {dict get $bands $leaf}]
} -result {{nsrc {0.0 0.60} out {2.80 3.28} in {5.90 6.38} psrc {12.70 13.30} nwell {6.20 13.30}}}

test stack_units-bands-top {the top bands end at each leaf's box} -body {
    set result {}
    foreach leaf $inverters {
        set height [lindex [clampsize::leaf_box $leaf] 1]
        lappend result [near [lindex [band $leaf psrc] 1] $height 1e-9] [near [lindex [band $leaf nwell] 1] $height 1e-9]
    }
    lappend result [near [lindex [band pcap_unit gate] 1] [lindex [clampsize::leaf_box pcap_unit] 1] 1e-9]
    lsort -unique $result
} -result near

# Deep n-well
# Magic's box and paint stand in as recorders, so the proc runs here
proc box {args} {
    set ::last_box $args
}

proc paint {layer} {
    lappend ::painted [list $layer {*}$::last_box]
}

proc painted_well {x0 y0 x1 y1} {
    set ::painted {}
    set outer [deep_well $x0 $y0 $x1 $y1]
    return [list $outer $::painted]
}

test stack_units-deep-well {dnwell 1.03 um past the p-well box and a ring 1.43 um wide around it} -body {
    painted_well 0 0 10 6.2
} -result {{-1.43 -1.43 11.43 7.63} {{dnwell -1.03um -1.03um 11.03um 7.23um} {nwell -1.43um -1.43um 11.43um 0.0um} {nwell -1.43um 6.2um 11.43um 7.63um} {nwell -1.43um 0.0um 0.0um 6.2um} {nwell 10.0um 0.0um 11.43um 6.2um}}}

test stack_units-deep-well-narrowest {a box 0.94 um high or wide gives the narrowest dnwell, 3 um} -body {
    list [lindex [painted_well 0 0 10 0.94] 0] [lindex [painted_well 0 0 0.94 10] 0]
} -result {{-1.43 -1.43 11.43 2.37} {-1.43 -1.43 2.37 11.43}}

test stack_units-deep-well-too-narrow {a box 0.935 um high or wide fails} -body {
    list [catch {painted_well 0 0 10 0.935} low] [catch {painted_well 0 0 0.935 10} thin] $low
} -result {1 1 {a p-well box of 10 um by 0.935 um gives a dnwell under 3 um wide (dnwell.2)}}

# Extracted devices against leaves.tcl
foreach leaf [concat $inverters pcap_unit] {
    test stack_units-devices-$leaf "Magic extracts the devices that leaves.tcl lists for $leaf" -body {
        lassign [extracted layout/leaf/$leaf.mag] status refusal devices
        list $status $refusal [mismatch $leaf $devices]
    } -result {0 {} {}}
}

test stack_units-devices-other-leaf {upper_inv's devices are not those of lower_inv} -body {
    lassign [extracted layout/leaf/upper_inv.mag] status refusal devices
    expr {[mismatch lower_inv $devices] ne ""}
} -result 1

# The comparison on made-up lists
set upper_inv_devices {{sky130_fd_pr__pfet_01v8 5 0.25} {sky130_fd_pr__nfet_01v8 5 0.25}}

test stack_units-compare-order {the order of the devices does not matter} -body {
    list [mismatch upper_inv $upper_inv_devices] [mismatch upper_inv [lreverse $upper_inv_devices]]
} -result {{} {}}

test stack_units-compare-width {a W a nanometre off either way fails} -body {
    list [expr {[mismatch upper_inv {{sky130_fd_pr__pfet_01v8 5.001 0.25} {sky130_fd_pr__nfet_01v8 5 0.25}}] ne ""}] \
        [expr {[mismatch upper_inv {{sky130_fd_pr__pfet_01v8 4.999 0.25} {sky130_fd_pr__nfet_01v8 5 0.25}}] ne ""}]
} -result {1 1}

test stack_units-compare-length {an L a nanometre off either way fails} -body {
    list [expr {[mismatch upper_inv {{sky130_fd_pr__pfet_01v8 5 0.251} {sky130_fd_pr__nfet_01v8 5 0.25}}] ne ""}] \
        [expr {[mismatch upper_inv {{sky130_fd_pr__pfet_01v8 5 0.249} {sky130_fd_pr__nfet_01v8 5 0.25}}] ne ""}]
} -result {1 1}

test stack_units-compare-fingers {a finger too few or too many fails} -body {
    list [expr {[mismatch lower_first {{sky130_fd_pr__pfet_01v8 5 0.25} {sky130_fd_pr__nfet_01v8 5 0.25}}] ne ""}] \
        [expr {[mismatch upper_inv [concat $upper_inv_devices {{sky130_fd_pr__nfet_01v8 5 0.25}}]] ne ""}]
} -result {1 1}

test stack_units-compare-model {an lvt device in place of the listed one fails} -body {
    expr {[mismatch upper_inv {{sky130_fd_pr__pfet_01v8_lvt 5 0.25} {sky130_fd_pr__nfet_01v8 5 0.25}}] ne ""}
} -result 1

# Refused layouts
test stack_units-missing {a missing .mag is refused} -body {
    lrange [extracted $cases/no_such_leaf.mag] 0 1
} -result [list 1 "leaf_devices: $cases/no_such_leaf.mag: no such readable file"]

test stack_units-garbled {a .mag with a line that is no Magic statement is refused} -body {
    lrange [extracted $cases/unit_garbled.mag] 0 1
} -result [list 1 "leaf_devices: $cases/unit_garbled.mag: garbled line 9: 0 1240 219 2660"]

test stack_units-truncated {a .mag cut off before its end is refused} -body {
    lrange [extracted $cases/unit_truncated.mag] 0 1
} -result [list 1 "leaf_devices: $cases/unit_truncated.mag: truncated (no closing \"<< end >>\")"]

test stack_units-not-magic {a file that is no Magic layout is refused} -body {
    lrange [extracted $cases/not_magic.mag] 0 1
} -result [list 1 "leaf_devices: $cases/not_magic.mag: not a Magic layout (first line is not \"magic\")"]

# Devices of a model with the given net at neither source nor drain,
# which Magic may list either way round
proc unfed {devices model net} {
    set count 0
    foreach device $devices {
        lassign $device name - - drain - source
        if {$name eq $model && $net ni [list $drain $source]} {
            incr count
        }
    }
    return $count
}

# Test tilings
test stack_units-upper-row {in the deep n-well every nfet's body is on nbias and every pfet's on VDD} -body {
    set devices [tiling upper_row]
    list [llength $devices] \
        [nets $devices sky130_fd_pr__nfet_01v8 body] [unfed $devices sky130_fd_pr__nfet_01v8 nbias] \
        [nets $devices sky130_fd_pr__pfet_01v8 body] [unfed $devices sky130_fd_pr__pfet_01v8 VDD] \
        [nets $devices sky130_fd_pr__nfet_01v8 gate] [nets $devices sky130_fd_pr__pfet_01v8 gate]
} -result {18 nbias 0 VDD 0 {in stage1 stage2} {in stage1 stage2}}

test stack_units-lower-row {without the deep n-well the nfets' bodies are on VSS and the pfets' on mid} -body {
    set devices [tiling lower_row]
    list [llength $devices] \
        [nets $devices sky130_fd_pr__nfet_01v8 body] [unfed $devices sky130_fd_pr__nfet_01v8 VSS] \
        [nets $devices sky130_fd_pr__pfet_01v8 body] [unfed $devices sky130_fd_pr__pfet_01v8 mid] \
        [nets $devices sky130_fd_pr__pfet_01v8 gate]
} -result {15 VSS 0 mid 0 {in stage1}}

test stack_units-pcap-array {3 by 2 capacitor units with body, source and drain on timer and the gate on nbias} -body {
    set devices [tiling pcap_array]
    set model sky130_fd_pr__pfet_01v8
    list [llength $devices] [nets $devices $model body] [nets $devices $model source] \
        [nets $devices $model drain] [nets $devices $model gate]
} -result {6 timer timer timer nbias}

cleanupTests
