# Shared by the test tilings of the thick-oxide leaves (Magic Tcl, batch); sizes in um

source [file join [pwd] layout draw.tcl]

set out_folder [file join $root build hv_units tilings]

# A label names a net only over paint of its own cell, so each one gets a
# piece of metal in the top cell over the leaf's band
proc pin {text layer x0 y0 x1 y1} {
    paint_box $layer $x0 $y0 $x1 $y1
    label_at $text $layer $x0 $y0 $x1 $y1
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
