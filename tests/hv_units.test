# Thick-oxide leaves of clamp_3v3
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require clampsize
source [file join $root layout draw.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set cases [file join tests cases hv_units]
set tilings [file join build hv_units tilings]
set thick [dict get $clampsize::leaf_sets thick]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value, expected $expected within [expr {$tolerance * 100}]%"
}

# Magic runs
proc magic {environment script args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec env {*}$environment magic -dnull -noconsole -rcfile $rcfile $script {*}$args \
        </dev/null 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "magic did not run: $output"
    }
    return [list $status $output]
}

# Exit status, the refusal if any, and the device lines
proc extracted {layout} {
    set folder [makeDirectory extract_[file rootname [file tail $layout]]]
    lassign [magic {} layout/leaf_devices.tcl $layout $folder] status output
    set refusal [lsearch -inline [split $output \n] {leaf_devices: *}]
    set devices {}
    foreach line [split $output \n] {
        if {[regexp {^device (.*)$} $line -> device]} {
            lappend devices $device
        }
    }
    return [list $status $refusal $devices]
}

# Test tilings, drawn once for the tests below: the script of each with
# its environment, and how the run ended
file delete -force $tilings
set drawn {}
foreach {name script environment} {
    row row {} array array {} gap gap {}
    alone_hv_inv_unit alone LEAF=hv_inv_unit alone_hv_restorer alone LEAF=hv_restorer
    alone_hv_cap_unit alone LEAF=hv_cap_unit
} {
    dict set drawn $name [magic $environment [file join $cases $script.tcl]]
}

# Devices extracted from a test tiling
proc tiling {name} {
    lassign [dict get $::drawn $name] status output
    if {$status} {
        error "the $name tiling failed: $output"
    }
    lassign [extracted [file join $::tilings $name.mag]] status refusal devices
    if {$status} {
        error $refusal
    }
    return $devices
}

# Count of Magic's full-rule errors in a tiling, with each rule's count
proc magic_drc {name} {
    lassign [magic [list DRC_LAYOUT=[file join $::tilings $name.mag]] [file join $::cases drc.tcl]] status output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(drc |why |drc_check: )}]
    if {$status || ![regexp -line {^drc (\d+)$} $output -> count]} {
        error "Magic's DRC did not run on $name: [join $lines {; }]"
    }
    return [concat $count [lmap line [lsearch -all -inline $lines {why *}] {string range $line 4 end}]]
}

# Device lists
# Model, W and L of every finger that the thick set gives a leaf
proc listed {name} {
    set devices {}
    dict for {part device} [dict get $::thick leaves $name] {
        set size [list [dict get $device model] [format %.4f [dict get $device w]] [format %.4f [dict get $device l]]]
        lappend devices {*}[lrepeat [dict get $device fingers] $size]
    }
    return [lsort $devices]
}

proc mismatch {name devices} {
    set drawn [lsort [lmap device $devices {
        lassign $device model w l
        list $model [format %.4f $w] [format %.4f $l]
    }]]
    set wanted [listed $name]
    if {$drawn eq $wanted} {
        return ""
    }
    return "drawn {$drawn}, leaves.tcl {$wanted}"
}

# Devices of one size as model, W, L, gate, source and drain as a pair
# (Magic may list them either way round) and body, with their count
proc summary {devices} {
    set counts {}
    foreach device $devices {
        lassign $device model w l drain gate source body
        dict incr counts [list $model [format %g $w] [format %g $l] $gate [lsort [list $drain $source]] $body]
    }
    return [lsort [lmap {key count} $counts {list $count {*}$key}]]
}

# Paint of a leaf, read from its .mag: rects of each layer in internal units
proc leaf_paint {leaf} {
    set channel [open [file join layout leaf $leaf.mag] r]
    set paint {}
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend paint $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $channel
    return $paint
}

# Magic keeps a contact's metal under the contact's own name
set layer_types {metal1 {metal1 viali via1} metal2 {metal2 via1 via2} nwell {nwell}}

proc rects_of {paint layer} {
    set rects {}
    foreach type [dict get $::layer_types $layer] {
        if {[dict exists $paint $type]} {
            lappend rects {*}[dict get $paint $type]
        }
    }
    return $rects
}

# Whether the rects cover a box: every piece of the grid that their edges
# cut the box into must lie in one of them
proc covers {rects x0 y0 x1 y1} {
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    foreach rect $rects {
        lassign $rect a b c d
        foreach value [list $a $c] {
            if {$value > $x0 && $value < $x1} {
                lappend xs $value
            }
        }
        foreach value [list $b $d] {
            if {$value > $y0 && $value < $y1} {
                lappend ys $value
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
            set x [expr {($left + $right) / 2.0}]
            set y [expr {($bottom + $top) / 2.0}]
            set inside 0
            foreach rect $rects {
                lassign $rect a b c d
                if {$x > $a && $x < $c && $y > $b && $y < $d} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

# Band layers of each leaf
set leaf_bands {
    hv_inv_unit {hv_inverter {vss metal1 out metal2 in metal2 vdd metal1 nwell nwell}}
    hv_restorer {hv_inverter {vss metal1 out metal2 in metal2 vdd metal1 nwell nwell}}
    hv_cap_unit {hv_cap_unit {timer metal1 vss metal1}}
}

# Boxes and bands
test hv_units-box {FIXED_BBOX of every leaf in um} -body {
    set result {}
    foreach {leaf width height} {hv_inv_unit 2.53 12.5 hv_restorer 2.24 12.5 hv_cap_unit 11.65 21.6} {
        lassign [clampsize::leaf_box $leaf] drawn_width drawn_height
        lappend result $leaf [near $drawn_width $width 1e-9] [near $drawn_height $height 1e-9]
    }
    set result
} -result {hv_inv_unit near near hv_restorer near near hv_cap_unit near near}

test hv_units-cells {the thick set draws its inverter, restorer and capacitor with these leaves} -body {
    lmap name {inv_unit restorer cap_unit} {dict get $thick cells $name}
} -result {hv_inv_unit hv_restorer hv_cap_unit}

test hv_units-bands-ends {the bottom bands start at 0 and the top ones end at each leaf's box} -body {
    set result {}
    foreach {leaf bottom tops} {hv_inv_unit vss {vdd nwell} hv_restorer vss {vdd nwell} hv_cap_unit vss timer} {
        set group [lindex [dict get $leaf_bands $leaf] 0]
        set height [lindex [clampsize::leaf_box $leaf] 1]
        lappend result [expr {[lindex [band $group $bottom] 0] == 0.0}]
        foreach name $tops {
            lappend result [near [lindex [band $group $name] 1] $height 1e-9]
        }
    }
    lsort -unique $result
} -result {1 near}

test hv_units-bands-paint {each band is painted on its layer across its leaf's full width} -body {
    set result {}
    dict for {leaf entry} $leaf_bands {
        lassign $entry group layers
        set paint [leaf_paint $leaf]
        set width [internal [lindex [clampsize::leaf_box $leaf] 0]]
        dict for {name layer} $layers {
            lassign [band $group $name] low high
            lappend result $leaf $name [covers [rects_of $paint $layer] 0 [internal $low] $width [internal $high]]
        }
    }
    set result
} -result {hv_inv_unit vss 1 hv_inv_unit out 1 hv_inv_unit in 1 hv_inv_unit vdd 1 hv_inv_unit nwell 1 hv_restorer vss 1 hv_restorer out 1 hv_restorer in 1 hv_restorer vdd 1 hv_restorer nwell 1 hv_cap_unit timer 1 hv_cap_unit vss 1}

test hv_units-bands-check {the coverage check finds a band that its layer leaves short} -body {
    set paint [leaf_paint hv_inv_unit]
    list [covers [rects_of $paint metal2] 0 [internal 2.80] 506 [internal 3.28]] \
        [covers [rects_of $paint metal2] 0 [internal 2.80] 506 [internal 3.40]] \
        [covers [rects_of $paint metal1] 0 [internal 2.80] 506 [internal 3.28]]
} -result {1 0 0}

test hv_units-paint-inside {no leaf paints outside its FIXED_BBOX, which the tiler abuts} -body {
    set result {}
    foreach leaf [dict keys $leaf_bands] {
        lassign [lmap value [clampsize::leaf_box $leaf] {internal $value}] width height
        set outside 0
        dict for {layer rects} [leaf_paint $leaf] {
            if {$layer eq "checkpaint"} {
                continue
            }
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} {
                    incr outside
                }
            }
        }
        lappend result $leaf $outside
    }
    set result
} -result {hv_inv_unit 0 hv_restorer 0 hv_cap_unit 0}

# The restorer leaf of inverter_row
# Magic's commands stand in as recorders, so the proc runs here
proc box {args} {}
proc paint {layer} {}
proc label {args} {}
proc getcell {leaf orientation args} {
    lappend ::placed [list $leaf [lindex $args end-1]]
}

proc placed_row {args} {
    set ::placed {}
    set ::frame [list 0 0 12.5 0]
    inverter_row {*}$args
    return $::placed
}

test hv_units-row-restorer {inverter_row places the restorer leaf it is given at the far end} -body {
    placed_row {{hv_inv_unit 1}} 2 1.0 hv_inverter {} hv_restorer
} -result {{hv_restorer 4.77um} {hv_restorer 2.53um} {hv_inv_unit 0.0um}}

test hv_units-row-default {without a restorer leaf inverter_row places restorer, as clamp_1v2 has it} -body {
    placed_row {{inv_unit 1}} 1 1.0 inverter {}
} -result {{restorer 3.56um} {inv_unit 0.0um}}

test hv_units-row-width {the row's width counts the restorer leaf it is given} -body {
    list [near [inverter_row_width {{hv_inv_unit 2} {hv_inv_unit 3}} 2 1.0 hv_restorer] 18.13 1e-9] \
        [near [inverter_row_width {{inv_unit 2}} 1 1.0] [expr {2 * 3.56 + 1.6}] 1e-9]
} -result {near near}

test hv_units-row-missing-leaf {a restorer leaf with no .mag stops the row} -body {
    placed_row {{hv_inv_unit 1}} 1 1.0 hv_inverter {} no_such_restorer
} -returnCodes error -match glob -result {*no_such_restorer.mag*}

test hv_units-no-box {a leaf without FIXED_BBOX stops the tiler} -setup {
    set saved $clampsize::root
    set clampsize::root [file join $root $cases no_box]
} -body {
    clampsize::leaf_box hv_inv_unit
} -cleanup {
    set clampsize::root $saved
} -returnCodes error -match glob -result {*hv_inv_unit.mag: no FIXED_BBOX in internal units}

rename getcell {}
rename label {}
rename paint {}
rename box {}

# Extracted devices against the thick set
foreach name {inv_unit restorer cap_unit} {
    set leaf [dict get $thick cells $name]
    test hv_units-devices-$leaf "Magic extracts from $leaf the model, W, L and fingers that the thick set lists for $name" -body {
        lassign [extracted layout/leaf/$leaf.mag] status refusal devices
        list $status $refusal [mismatch $name $devices]
    } -result {0 {} {}}
}

# Each part's gate, source and drain, and body, on the nets of the bands
# that the lone tiling labels
set terminals {
    inv_unit {pfet {in {VDD out} VDD} nfet {in {VSS out} VSS}}
    restorer {restorer {out {VDD in} VDD}}
    cap_unit {capacitor {timer {VSS VSS} VSS}}
}

foreach name {inv_unit restorer cap_unit} {
    set leaf [dict get $thick cells $name]
    test hv_units-terminals-$leaf "$leaf alone has each device of $name on the nets of its bands" -body {
        set wanted {}
        dict for {part nets} [dict get $terminals $name] {
            set device [dict get $thick leaves $name $part]
            lappend wanted [list [dict get $device fingers] [dict get $device model] [format %g [dict get $device w]] \
                [format %g [dict get $device l]] {*}$nets]
        }
        set found [summary [tiling alone_$leaf]]
        expr {$found eq [lsort $wanted] ? "match" : "found {$found}, wanted {[lsort $wanted]}"}
    } -result match
}

# The comparison on made-up lists
set inv_devices {{sky130_fd_pr__pfet_g5v0d10v5 5 0.5} {sky130_fd_pr__pfet_g5v0d10v5 5 0.5}
    {sky130_fd_pr__nfet_g5v0d10v5 5 0.5}}

test hv_units-compare-order {the order of the devices does not matter} -body {
    list [mismatch inv_unit $inv_devices] [mismatch inv_unit [lreverse $inv_devices]]
} -result {{} {}}

test hv_units-compare-size {a W or an L a nanometre off fails} -body {
    list [expr {[mismatch inv_unit [lreplace $inv_devices 0 0 {sky130_fd_pr__pfet_g5v0d10v5 5.001 0.5}]] ne ""}] \
        [expr {[mismatch inv_unit [lreplace $inv_devices 2 2 {sky130_fd_pr__nfet_g5v0d10v5 5 0.499}]] ne ""}]
} -result {1 1}

test hv_units-compare-fingers {a pfet finger too few fails} -body {
    expr {[mismatch inv_unit [lrange $inv_devices 1 end]] ne ""}
} -result 1

test hv_units-compare-model {a thin-oxide device in place of the thick one fails} -body {
    expr {[mismatch restorer {{sky130_fd_pr__pfet_01v8 1 1}}] ne ""}
} -result 1

# Refused layouts
test hv_units-missing {a missing .mag is refused} -body {
    lrange [extracted $cases/no_such_leaf.mag] 0 1
} -result [list 1 "leaf_devices: $cases/no_such_leaf.mag: no such readable file"]

test hv_units-garbled {a .mag with a line that is no Magic statement is refused} -body {
    lrange [extracted $cases/garbled.mag] 0 1
} -result [list 1 "leaf_devices: $cases/garbled.mag: garbled line 10: 124 1310 324 1510"]

test hv_units-truncated {a .mag cut off before its end is refused} -body {
    lrange [extracted $cases/truncated.mag] 0 1
} -result [list 1 "leaf_devices: $cases/truncated.mag: truncated (no closing \"<< end >>\")"]

test hv_units-alone-unknown {the lone tiling refuses a leaf whose bands it does not know} -body {
    lindex [magic {LEAF=no_such_leaf} [file join $cases alone.tcl]] 0
} -result 1

# Test tilings
test hv_units-row {three stages of 2, 3 and 4 units with two restorers: each stage drives the next, the restorers pull the timer up from stage1} -body {
    summary [tiling row]
} -result {{2 sky130_fd_pr__nfet_g5v0d10v5 5 0.5 timer {VSS stage1} VSS} {2 sky130_fd_pr__pfet_g5v0d10v5 1 1 stage1 {VDD timer} VDD} {3 sky130_fd_pr__nfet_g5v0d10v5 5 0.5 stage1 {VSS stage2} VSS} {4 sky130_fd_pr__nfet_g5v0d10v5 5 0.5 stage2 {VSS gate} VSS} {4 sky130_fd_pr__pfet_g5v0d10v5 5 0.5 timer {VDD stage1} VDD} {6 sky130_fd_pr__pfet_g5v0d10v5 5 0.5 stage1 {VDD stage2} VDD} {8 sky130_fd_pr__pfet_g5v0d10v5 5 0.5 stage2 {VDD gate} VDD}}

test hv_units-array {8 capacitor units in 3 rows, every gate on timer and source, drain and body on VSS} -body {
    summary [tiling array]
} -result {{8 sky130_fd_pr__nfet_g5v0d10v5 20 10 timer {VSS VSS} VSS}}

# DRC
set clean {row array alone_hv_inv_unit alone_hv_restorer alone_hv_cap_unit}
foreach name $clean {
    test hv_units-drc-magic-$name "Magic's full rules find no error in the $name tiling" -body {
        magic_drc $name
    } -result 0
}

test hv_units-drc-magic-gap {two units half a micron apart break the well rules} -body {
    list [lindex [dict get $drawn gap] 0] [magic_drc gap]
} -result {0 {5 {1 N-well spacing < 1.27um (nwell.2a)} {2 HVI to HVI or LV nwell spacing < 0.7um (hvi.5)} {2 Spacing of HV nwell to HV nwell < 2.0um (nwell.8)}}}

test hv_units-drc-magic-missing {Magic's DRC of a missing layout fails} -body {
    magic_drc no_such_tiling
} -returnCodes error -result {Magic's DRC did not run on no_such_tiling: drc_check: cannot read build/hv_units/tilings/no_such_tiling.mag}

# The kit's KLayout deck on the GDS that Magic writes, where the implants
# and the thick-oxide marker grow back. One run takes every tiling side by
# side, and the deck names the cell of each violation.
proc klayout_drc {names} {
    global env
    lassign [magic [list TILINGS=$names] [file join $::cases together.tcl]] status output
    set placed [regexp -all -inline -line {^placed (\S+) at} $output]
    if {$status || [lmap {- name} $placed {set name}] ne $names} {
        error "the side by side tiling failed: $output"
    }

    set deck [file join $env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set report [file normalize [file join [makeDirectory klayout] together.lyrdb]]
    file delete $report
    set log [exec klayout -b -r $deck -rd input=[file normalize [file join $::tilings together.gds]] \
        -rd report=$report -rd top_cell=together -rd topcell=together \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 -rd threads=1 2>@1]
    if {![regexp {\nrelease 20} $log] || ![file readable $report]} {
        error "the kit's deck stopped early: [string range $log end-400 end]"
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {![regexp {<top-cell>together</top-cell>} $text] || ![regexp {<name>hvntm.2</name>} $text]} {
        error "$report is no report of the kit's deck on together"
    }

    set found {}
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>'?([^<']+?)'?</category>} $item -> rule] || ![regexp {<cell>([^<]*)</cell>} $item -> cell]} {
            error "unread item in $report: $item"
        }
        lappend found [list $cell $rule]
    }
    return [lsort -unique $found]
}

test hv_units-drc-klayout {the kit's deck finds the gap tiling's well spacing and nothing in the others} -body {
    klayout_drc [concat $clean gap]
} -result {{gap nwell.2a}}

cleanupTests
