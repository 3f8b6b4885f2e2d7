# Rows of the stack's inverter units for the test tilings (Magic Tcl, batch); sizes in um

source [file join [pwd] layout draw.tcl]

set stage_gap 1.0
set out_folder [file join $root build stack_leaves tilings]

# Band edges in the row, the same for all four units
proc unit_band {name y0} {
    lassign [band upper_inv $name] low high
    return [list [expr {$y0 + $low}] [expr {$y0 + $high}]]
}

# Stages from left to right, each a list of leaves that abut; the out band
# of a stage goes into the next stage's in band across the gap, where the
# source bands and the n-well carry on. Returns the row's right end.
proc stage_row {stages x0 y0} {
    lassign [unit_band out $y0] out_low out_high
    lassign [unit_band in $y0] in_low in_high
    set x $x0
    set index 0
    foreach stage $stages {
        if {$index > 0} {
            set left $x
            set x [expr {$x + $::stage_gap}]
            paint_box metal2 $left $out_low [expr {$left + 0.7}] $out_high
            paint_box metal2 [expr {$left + 0.3}] $out_low [expr {$left + 0.7}] $in_high
            paint_box metal2 [expr {$left + 0.3}] $in_low $x $in_high
            label_at stage$index metal2 [expr {$left + 0.3}] $out_high [expr {$left + 0.7}] $in_low
            foreach name {nsrc psrc} {
                lassign [unit_band $name $y0] low high
                paint_box metal1 $left $low $x $high
            }
            lassign [unit_band nwell $y0] low high
            paint_box nwell $left $low $x $high
        }
        foreach leaf $stage {
            place $leaf 0 $x $y0
            set x [expr {$x + [lindex [fixed_size $leaf] 0]}]
        }
        incr index
    }
    return $x
}

# A label names a net only over paint of its own cell, so each one gets a
# piece of metal in the top cell over the leaf's band
proc pin {text layer x0 y0 x1 y1} {
    paint_box $layer $x0 $y0 $x1 $y1
    label_at $text $layer $x0 $y0 $x1 $y1
}

# Input, output and the two source bands
proc row_labels {x0 x1 y0 nsrc psrc} {
    lassign [unit_band in $y0] low high
    pin in metal2 $x0 $low [expr {$x0 + 0.5}] $high
    lassign [unit_band out $y0] low high
    pin out metal2 [expr {$x1 - 0.5}] $low $x1 $high
    lassign [unit_band nsrc $y0] low high
    pin $nsrc metal1 $x0 $low [expr {$x0 + 0.5}] $high
    lassign [unit_band psrc $y0] low high
    pin $psrc metal1 $x0 $low [expr {$x0 + 0.5}] $high
}

proc finish {cell body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    # The GDS goes first: saving under a path renames the cell after it
    box 0 0 0 0
    file mkdir $::out_folder
    gds write [file join $::out_folder $cell.gds]
    save [file join $::out_folder $cell]
    puts "$cell: written to [file join $::out_folder $cell].mag and .gds"
    exit 0
}
