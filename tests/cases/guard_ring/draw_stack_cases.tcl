# Draws the stack_*.mag cases of the guard ring check, with clamp_finger standing in for
# stack_finger (Magic Tcl, batch, run from the repository root). Coordinates are
# internal units of 5 nm.

set folder tests/cases/guard_ring
set generator $folder/draw_stack_cases.tcl
addpath layout/leaf
snap internal

proc paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Tap frame of width 200 with a contact strip along its middle; sides lists the
# widths of the left, bottom, right and top sides, so one of them can be drawn
# narrower.
proc tap_frame {diffusion contact x1 y1 x2 y2 {sides {200 200 200 200}}} {
    lassign $sides left bottom right top
    paint_rect $diffusion $x1 $y1 [expr {$x1 + $left}] $y2
    paint_rect $diffusion $x1 $y1 $x2 [expr {$y1 + $bottom}]
    paint_rect $diffusion [expr {$x2 - $right}] $y1 $x2 $y2
    paint_rect $diffusion $x1 [expr {$y2 - $top}] $x2 $y2
    paint_rect $contact [expr {$x1 + 50}] [expr {$y1 + 50}] [expr {$x1 + 150}] [expr {$y2 - 50}]
    paint_rect $contact [expr {$x1 + 50}] [expr {$y1 + 50}] [expr {$x2 - 50}] [expr {$y1 + 150}]
    paint_rect $contact [expr {$x2 - 150}] [expr {$y1 + 50}] [expr {$x2 - 50}] [expr {$y2 - 50}]
    paint_rect $contact [expr {$x1 + 50}] [expr {$y2 - 150}] [expr {$x2 - 50}] [expr {$y2 - 50}]
}

proc tap_label {text layer x y} {
    box values $x $y $x $y
    label $text c $layer
}

proc finger {x y} {
    box values $x $y $x $y
    getcell clamp_finger
}

# One device: its n-well, its n+ ring with the labels given and three fingers, placed
# one by one or as an array. The ring can have a gap in its bottom side or a narrow side.
proc device {x0 labels ring_sides gap arrayed} {
    paint_rect nwell $x0 400 [expr {$x0 + 2200}] 6000
    tap_frame nsubdiff nsubdiffcont [expr {$x0 + 200}] 600 [expr {$x0 + 2000}] 5800 $ring_sides
    if {$gap} {
        box values [expr {$x0 + 900}] 600 [expr {$x0 + 1300}] 800
        erase nsubdiff
        erase nsubdiffcont
    }
    set offset 0
    foreach text $labels {
        tap_label $text nsubdiff [expr {$x0 + 300 + $offset}] 5775
        incr offset 100
    }
    if {$arrayed} {
        # Magic takes the element pitch of an array from the box
        finger [expr {$x0 + 645}] 1016
        box values [expr {$x0 + 645}] 1016 [expr {$x0 + 879}] 5184
        array 3 1
    } else {
        foreach x {645 879 1113} {
            finger [expr {$x0 + $x}] 1016
        }
    }
}

# A case: the left device at x 400, the right one at x 3800, a p+ ring on VSS
# around both, and a stray finger between the wells if asked for
proc draw_case {name left right args} {
    set options [dict merge {
        left_sides {200 200 200 200} right_sides {200 200 200 200}
        left_gap 0 right_gap 0 stray 0
    } $args]
    global folder generator
    load $name
    device 400 $left [dict get $options left_sides] [dict get $options left_gap] 0
    device 3800 $right [dict get $options right_sides] [dict get $options right_gap] 1
    tap_frame psubdiff psubdiffcont 0 0 6400 6400
    tap_label VSS psubdiff 3200 25
    if {[dict get $options stray]} {
        finger 2980 1016
    }
    property generator $generator
    select clear
    save $folder/$name

    # Magic writes the leaf path from the working folder, the loader looks from the case's own
    set path $folder/$name.mag
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^(use clamp_finger\s+\S+) layout/leaf$} $text {\1 ../../../layout/leaf}]
    close $channel
}

draw_case stack_good VDD mid
draw_case stack_swapped mid VDD
draw_case stack_gap_vdd VDD mid left_gap 1
draw_case stack_gap_mid VDD mid right_gap 1
draw_case stack_narrow_vdd VDD mid left_sides {199 200 200 200}
draw_case stack_narrow_mid VDD mid right_sides {200 200 199 200}
draw_case stack_both_vdd VDD VDD
draw_case stack_both_mid mid mid
draw_case stack_vss_not_vdd VSS mid
draw_case stack_vss_not_mid VDD VSS
draw_case stack_shorted {VDD mid} mid
draw_case stack_outside VDD mid stray 1
quit -noprompt
