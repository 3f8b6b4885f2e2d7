# Draws the hv_*.mag cases of the guard ring check: three thick-oxide fingers in a p+ ring
# of the thick-oxide ring pieces or an n+ ring (Magic Tcl, batch, run from the repository root)

source [file join [pwd] layout draw.tcl]

set folder tests/cases/guard_ring
set generator $folder/draw_hv_cases.tcl
set columns 5
set rows 12

# Ring pieces round an inner box of columns by rows pieces, as guard_ring in
# draw.tcl lays them, less the right-side piece that skip names. A narrow
# ring has its right side painted one grid step under the ring width.
proc ring {skip narrow} {
    global columns rows
    set width [band hv_ring_straight width]
    set length [band hv_ring_straight length]
    set x1 [expr {$width + $columns * $length}]
    set y1 [expr {$width + $rows * $length}]
    foreach {x y} [list 0 0 $x1 0 0 $y1 $x1 $y1] {
        place hv_ring_corner 0 $x $y
    }
    for {set index 0} {$index < $columns} {incr index} {
        set x [expr {$width + $index * $length}]
        place hv_ring_straight 0 $x 0
        place hv_ring_straight 0 $x $y1
    }
    for {set index 0} {$index < $rows} {incr index} {
        set y [expr {$width + $index * $length}]
        place hv_ring_straight 90 0 $y
        if {$narrow} {
            continue
        }
        if {$index != $skip} {
            place hv_ring_straight 90 $x1 $y
        }
    }
    if {$narrow} {
        paint_box mvpsubdiff [expr {$x1 + 0.005}] $width [expr {$x1 + $width}] $y1
    }
}

# An n+ ring of thick-oxide tap painted in one piece, 1 um wide, on VDD
proc painted_nring {} {
    global columns rows
    set x1 [expr {2.0 + $columns * 2.0}]
    set y1 [expr {2.0 + $rows * 2.0}]
    foreach {x0 y0 x2 y2} [list 0 0 $x1 1.0 0 [expr {$y1 - 1.0}] $x1 $y1 0 0 1.0 $y1 [expr {$x1 - 1.0}] 0 $x1 $y1] {
        paint_box mvnsubdiff $x0 $y0 $x2 $y2
        paint_box mvnsubdiffcont [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    }
    label_at VDD mvnsubdiff 1.9 0.05 2.1 0.15
}

proc draw_case {name skip narrow {layer p+}} {
    global folder generator
    open_cell $name
    for {set index 0} {$index < 3} {incr index} {
        place hv_clamp_finger 0 [expr {2.5 + $index * [lindex [fixed_size hv_clamp_finger] 0]}] 2.0
    }
    if {$layer eq "n+"} {
        painted_nring
    } else {
        ring $skip $narrow
        label_at VSS metal1 1.9 0.05 2.1 0.15
    }
    property generator $generator
    select clear
    box 0 0 0 0
    save $folder/$name

    # Magic writes the leaf path as open_cell added it, the loader looks from the case's own folder
    set path $folder/$name.mag
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^(use hv_\S+\s+\S+) \S*layout/leaf$} $text {\1 ../../../layout/leaf}]
    close $channel
}

draw_case hv_good -1 0
draw_case hv_gap 5 0
draw_case hv_narrow -1 1
draw_case hv_nring -1 0 n+
quit -noprompt
