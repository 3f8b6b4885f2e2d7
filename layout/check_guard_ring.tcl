# Guard-ring check of a built layout against its block's ring table, run under Magic

namespace eval guard_ring {
    variable tap_layers {p+ {psubdiff psubdiffcont} n+ {nsubdiff nsubdiffcont}}
    variable thick_tap_layers {p+ {mvpsubdiff mvpsubdiffcont} n+ {mvnsubdiff mvnsubdiffcont}}
    variable ring_keys {layer net surrounds width}
    variable work_folder ""
}

proc guard_ring::report {text} {
    puts $text
    flush stdout
}

proc guard_ring::finish {failures} {
    variable work_folder
    if {$work_folder ne "" && [file isdirectory $work_folder]} {
        file delete -force $work_folder
    }
    if {[llength $failures] == 0} {
        report "guard ring: PASS"
        exit 0
    }
    report "guard ring: FAIL [join $failures {; }]"
    exit 1
}

# Arguments

# Magic leaves its whole command line in argv; the table and the layout are the words
# after this script.
proc guard_ring::arguments {} {
    global argv
    set script [file tail [info script]]
    set position -1
    for {set i 0} {$i < [llength $argv]} {incr i} {
        if {[file tail [lindex $argv $i]] eq $script} {
            set position $i
        }
    }
    if {$position < 0} {
        error "cannot find [file tail [info script]] on the Magic command line"
    }
    set words [lrange $argv [expr {$position + 1}] end]
    if {[llength $words] != 2} {
        error "expected a ring table and a layout after the script, got [llength $words]: $words"
    }
    return $words
}

# Tap types of a layer, thin oxide first. A ring may be of either kind or of both
# joined, so the thick-oxide types count as the same layer. Messages name the
# thin types only, so that the check prints the same as ever on thin blocks.
proc guard_ring::tap_types {layer} {
    variable tap_layers
    variable thick_tap_layers
    return [concat [dict get $tap_layers $layer] [dict get $thick_tap_layers $layer]]
}

# Ring table

# One entry a ring: its name, then the tap layer, the net that the ring is labelled with,
# the cells whose every instance it must surround and its drawn width in um. An entry
# may name several nets, for rings of one layer on different nets around the same cells.
proc guard_ring::read_table {path} {
    variable tap_layers
    variable ring_keys
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path r]
    set body ""
    foreach line [split [read $channel] "\n"] {
        if {![string match #* [string trim $line]]} {
            append body $line "\n"
        }
    }
    close $channel
    if {[catch {llength $body} count] || $count % 2} {
        error "$path: not a table of rings"
    }
    if {$count == 0} {
        error "$path: names no ring"
    }
    set rings [dict create {*}$body]
    if {[dict size $rings] * 2 != $count} {
        error "$path: names a ring twice"
    }
    dict for {name ring} $rings {
        if {[catch {llength $ring} words] || $words % 2 || [dict size [dict create {*}$ring]] * 2 != $words} {
            error "$path: ring $name is not a list of keys and values"
        }
        foreach key [dict keys $ring] {
            if {$key ni $ring_keys} {
                error "$path: ring $name has an unknown key $key"
            }
        }
        foreach key $ring_keys {
            if {![dict exists $ring $key]} {
                error "$path: ring $name has no $key"
            }
        }
        if {[dict get $ring layer] ni [dict keys $tap_layers]} {
            error "$path: ring $name: layer [dict get $ring layer] is not one of [join [dict keys $tap_layers] {, }]"
        }
        set nets [dict get $ring net]
        if {[catch {llength $nets} count]} {
            error "$path: ring $name: net is not a list of labels"
        }
        if {$count == 0} {
            error "$path: ring $name names no net"
        }
        foreach net $nets {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_.!<>\[\]/-]*$} $net]} {
                error "$path: ring $name: net \"$net\" is not a label"
            }
        }
        foreach net [lsort -unique $nets] {
            if {[llength [lsearch -all -exact $nets $net]] > 1} {
                error "$path: ring $name names net $net twice"
            }
        }
        if {[llength [dict get $ring surrounds]] == 0} {
            error "$path: ring $name surrounds no cell"
        }
        set width [dict get $ring width]
        if {![string is double -strict $width] || $width <= 0} {
            error "$path: ring $name: width must be a positive number of um, got \"$width\""
        }
    }
    return $rings
}

# Magic reads junk as an empty cell without an error, so the file is looked at first.
proc guard_ring::problem_in_mag_file {path} {
    if {![file exists $path]} {
        return "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        return "$path: not a readable file"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {[string trim [lindex $lines 0]] ne "magic"} {
        return "$path: not a Magic layout (first line is not \"magic\")"
    }
    set keywords {magic tech magscale timestamp << rect tri use array transform box
        rlabel flabel label port string #}
    set last ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set last $line
        set keyword [lindex [split $line] 0]
        if {$keyword ni $keywords && [string index $line 0] ne "#"} {
            return "$path: garbled line $number: [string range $line 0 59]"
        }
        if {[regexp {^tech\s+(\S+)$} $line -> technology] && $technology ne [tech name]} {
            return "$path: drawn in technology $technology, not [tech name]"
        }
    }
    if {$last ne "<< end >>"} {
        return "$path: truncated or garbled (no closing \"<< end >>\")"
    }
    return ""
}

# Rectangles of a saved layout

# Coordinates come back in Magic internal units, whatever magscale the file was written with.
proc guard_ring::read_rectangles {path types} {
    lassign [tech lambda] lambda_units internal_units
    set numerator 1
    set denominator 1
    set section ""
    set rectangles {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            continue
        }
        if {[regexp {^<<\s*(\S+)\s*>>} $line -> section]} {
            continue
        }
        if {$section in $types && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x1 y1 x2 y2]} {
            foreach coordinate {x1 y1 x2 y2} {
                set scaled [expr {[set $coordinate] * $internal_units * $numerator}]
                set divisor [expr {$lambda_units * $denominator}]
                if {$scaled % $divisor != 0} {
                    close $channel
                    error "$path: coordinate [set $coordinate] is off the internal grid"
                }
                set $coordinate [expr {$scaled / $divisor}]
            }
            lappend rectangles [list $x1 $y1 $x2 $y2]
        } elseif {$section in $types && [string trim $line] ne ""} {
            close $channel
            error "$path: cannot parse \"$line\" in section $section"
        }
    }
    close $channel
    return $rectangles
}

# Erosion by a square

# The square is the product of two segments, so the union is eroded across, then up.
proc guard_ring::merge_intervals {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $merged] > 0 && $low <= [lindex $merged end 1]} {
            if {$high > [lindex $merged end 1]} {
                lset merged end 1 $high
            }
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

proc guard_ring::erode_across {rectangles half} {
    set edges {}
    foreach rectangle $rectangles {
        lappend edges [lindex $rectangle 1] [lindex $rectangle 3]
    }
    set edges [lsort -integer -unique $edges]
    set eroded {}
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set bottom [lindex $edges $k]
        set top [lindex $edges [expr {$k + 1}]]
        set intervals {}
        foreach rectangle $rectangles {
            lassign $rectangle x1 y1 x2 y2
            if {$y1 <= $bottom && $y2 >= $top} {
                lappend intervals [list $x1 $x2]
            }
        }
        foreach interval [merge_intervals $intervals] {
            lassign $interval low high
            if {$low + $half < $high - $half} {
                lappend eroded [list [expr {$low + $half}] $bottom [expr {$high - $half}] $top]
            }
        }
    }
    return $eroded
}

proc guard_ring::transpose {rectangles} {
    set flipped {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        lappend flipped [list $y1 $x1 $y2 $x2]
    }
    return $flipped
}

proc guard_ring::erode {rectangles half} {
    set across [erode_across $rectangles $half]
    return [transpose [erode_across [transpose $across] $half]]
}

# Enclosure on a compressed grid

# Finger boxes are cleared of tap first: a ring must enclose the whole box, and tap drawn
# inside a finger must not pass for the ring. Open cells that touch only at a corner count
# as connected, so a ring whose pieces meet at a point is taken as open.
proc guard_ring::enclosure {rectangles fingers} {
    set xs {}
    set ys {}
    foreach rectangle [concat $rectangles $fingers] {
        lassign $rectangle x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 4}] $xs [expr {[lindex $xs end] + 4}]]
    set ys [concat [expr {[lindex $ys 0] - 4}] $ys [expr {[lindex $ys end] + 4}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs {
        set column_of($x) $i
        incr i
    }
    set j 0
    foreach y $ys {
        set row_of($y) $j
        incr j
    }

    # covered cells
    set grid [lrepeat $rows [lrepeat $columns 0]]
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        for {set j $row_of($y1)} {$j < $row_of($y2)} {incr j} {
            for {set i $column_of($x1)} {$i < $column_of($x2)} {incr i} {
                lset grid $j $i 1
            }
        }
    }
    foreach finger $fingers {
        lassign $finger x1 y1 x2 y2
        for {set j $row_of($y1)} {$j < $row_of($y2)} {incr j} {
            for {set i $column_of($x1)} {$i < $column_of($x2)} {incr i} {
                lset grid $j $i 0
            }
        }
    }

    # regions of open cells, the outside first
    set region_count 0
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            if {[lindex $grid $j $i] != 0} {
                continue
            }
            incr region_count
            set label [expr {-$region_count}]
            lset grid $j $i $label
            set stack [list $i $j]
            while {[llength $stack] > 0} {
                set cj [lindex $stack end]
                set ci [lindex $stack end-1]
                set stack [lreplace $stack end-1 end]
                foreach {di dj} {-1 0 1 0 0 -1 0 1 -1 -1 -1 1 1 -1 1 1} {
                    set ni [expr {$ci + $di}]
                    set nj [expr {$cj + $dj}]
                    if {$ni >= 0 && $nj >= 0 && $ni < $columns && $nj < $rows
                            && [lindex $grid $nj $ni] == 0} {
                        lset grid $nj $ni $label
                        lappend stack $ni $nj
                    }
                }
            }
        }
    }

    # result per finger
    set results {}
    foreach finger $fingers {
        lassign $finger x1 y1
        set region [lindex $grid $row_of($y1) $column_of($x1)]
        if {$region == -1} {
            lappend results open
        } else {
            lappend results [ring_point $grid $region $xs $ys]
        }
    }
    return $results
}

# The cell left of the leftmost cell of an enclosed region lies on the region's outer boundary.
proc guard_ring::ring_point {grid region xs ys} {
    set best ""
    set j 0
    foreach row $grid {
        set i [lsearch -exact $row $region]
        if {$i >= 0 && ($best eq "" || $i < [lindex $best 0])} {
            set best [list $i $j]
        }
        incr j
    }
    lassign $best i j
    return [list [lindex $xs [expr {$i - 1}]] [lindex $ys $j]]
}

# Top cell facts from Magic

proc guard_ring::unreadable_cells {} {
    set problems {}
    foreach cell [cellname list allcells] {
        if {$cell eq "(UNNAMED)"} {
            continue
        }
        set flags [cellname list flags $cell]
        if {"not-found" in $flags || "available" ni $flags} {
            lappend problems "cell $cell could not be read"
            continue
        }
        set path [cellname list filepath $cell]
        if {[file extension $path] ne ".mag"} {
            append path .mag
        }
        if {[file exists $path]} {
            set problem [problem_in_mag_file $path]
            if {$problem ne ""} {
                lappend problems $problem
            }
        }
    }
    return $problems
}

# An arrayed use is listed once per selection, so its elements are laid out from its
# count and pitch.
proc guard_ring::instance_boxes {top cell} {
    select clear
    select top cell
    select area subcell
    set uses {}
    foreach use [lindex [what -list] 2] {
        lassign $use identifier used
        if {$used ne $cell} {
            continue
        }
        regsub {\[.*\]$} [string map {\\ {}} $identifier] {} base
        if {$base ni $uses} {
            lappend uses $base
        }
    }
    set boxes {}
    foreach base [lsort -dictionary $uses] {
        select clear
        select cell $base
        set selected [lindex [what -list] 2]
        if {[llength $selected] != 1 || [lindex $selected 0 1] ne $cell} {
            error "cannot select instance $base of $cell in $top"
        }
        lassign [select bbox] x1 y1 x2 y2
        lassign [array -list count] x_low x_high y_low y_high
        lassign [array -list pitch] x_pitch y_pitch
        set columns [expr {abs($x_high - $x_low) + 1}]
        set rows [expr {abs($y_high - $y_low) + 1}]
        if {$columns * $rows == 1} {
            lappend boxes $base [list $x1 $y1 $x2 $y2]
            continue
        }
        set x_pitch [expr {abs($x_pitch)}]
        set y_pitch [expr {abs($y_pitch)}]
        set width [expr {$x2 - $x1 - ($columns - 1) * $x_pitch}]
        set height [expr {$y2 - $y1 - ($rows - 1) * $y_pitch}]
        for {set j 0} {$j < $rows} {incr j} {
            for {set i 0} {$i < $columns} {incr i} {
                set left [expr {$x1 + $i * $x_pitch}]
                set bottom [expr {$y1 + $j * $y_pitch}]
                lappend boxes "$base\[$i,$j\]" \
                    [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]]
            }
        }
    }
    select clear
    return $boxes
}

proc guard_ring::labels_on_net {x y types} {
    select clear
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select net [join $types ,]
    set labels {}
    foreach label [lindex [what -list] 1] {
        lappend labels [lindex $label 0]
    }
    select clear
    return [lsort -unique $labels]
}

# Tap of one layer

# Magic merges the tap as it paints it back, so contacts no longer cut it into thousands
# of pieces.
proc guard_ring::merged_tap {flat_path types name} {
    variable work_folder
    set tap [read_rectangles $flat_path $types]
    if {[llength $tap] == 0} {
        return {}
    }
    set merge_cell guard_ring_tap${name}_[pid]
    set channel [open [file join $work_folder $merge_cell.mag] w]
    puts $channel "magic\ntech [tech name]\nmagscale [join [tech lambda]]\ntimestamp [file mtime $flat_path]"
    puts $channel "<< [lindex $types 0] >>"
    foreach rectangle $tap {
        puts $channel "rect [join $rectangle]"
    }
    puts $channel "<< end >>"
    close $channel
    load [file join $work_folder $merge_cell]
    save [file join $work_folder ${merge_cell}_merged]
    return [read_rectangles [file join $work_folder ${merge_cell}_merged.mag] [lindex $types 0]]
}

# One ring

# Returns the ring's failures. The flat cell must be the loaded cell.
proc guard_ring::check_ring {name ring top boxes tap micron_per_unit} {
    variable tap_layers
    set layer [dict get $ring layer]
    set nets [dict get $ring net]
    set cells [dict get $ring surrounds]
    set width_um [dict get $ring width]
    set types [dict get $tap_layers $layer]
    report "ring $name: $layer tap on [join $nets {, }] around [join $cells {, }]"

    # units
    set required_units [expr {round($width_um / $micron_per_unit)}]
    if {abs($required_units * $micron_per_unit - $width_um) > 1e-6} {
        return [list [format "required width %s um is off the internal grid of %.4f um (ring %s)" \
            $width_um $micron_per_unit $name]]
    }
    report [format "required ring width: %.3f um (%d internal units of %.4f um)" \
        $width_um $required_units $micron_per_unit]

    # instances
    set failures {}
    foreach cell $cells {
        set count [expr {[llength [dict get $boxes $cell]] / 2}]
        report "$cell instances in $top: $count"
        if {$count == 0} {
            lappend failures "no $cell instance in $top (ring $name)"
        }
    }
    if {[llength $tap] == 0} {
        lappend failures "no $layer tap ([join $types {, }]) in $top (ring $name)"
    }
    if {[llength $failures] > 0} {
        return $failures
    }
    set instance_boxes {}
    foreach cell $cells {
        lappend instance_boxes {*}[dict get $boxes $cell]
    }
    set instance_count [expr {[llength $instance_boxes] / 2}]

    # eroded tap
    # In quarter units the erosion square is a hair (half a grid step) under the required width.
    set tap_quarters {}
    foreach rectangle $tap {
        lappend tap_quarters [lmap value $rectangle {expr {4 * $value}}]
    }
    set instance_quarters {}
    foreach {identifier bounds} $instance_boxes {
        lappend instance_quarters [lmap value $bounds {expr {4 * $value}}]
    }
    set half [expr {2 * $required_units - 1}]
    set eroded [erode $tap_quarters $half]

    # enclosure per instance
    set drawn [enclosure $tap_quarters $instance_quarters]
    set wide [enclosure $eroded $instance_quarters]
    set open_count 0
    set narrow_count 0
    set ring_points {}
    foreach {identifier bounds} $instance_boxes drawn_ring $drawn wide_ring $wide {
        set where [format "(%.3f %.3f) to (%.3f %.3f) um" \
            {*}[lmap value $bounds {expr {$value * $micron_per_unit}}]]
        if {$drawn_ring eq "open"} {
            report "$identifier $where: not enclosed by a closed ring of $layer tap"
            incr open_count
            continue
        }
        if {$wide_ring eq "open"} {
            report "$identifier $where: ring narrower than $width_um um"
            incr narrow_count
        } else {
            report "$identifier $where: inside the ring"
        }
        if {$drawn_ring ni $ring_points} {
            lappend ring_points $drawn_ring
        }
    }
    if {$open_count > 0} {
        lappend failures "$open_count of $instance_count instances not inside a closed $layer ring (ring $name)"
    }
    if {$narrow_count > 0} {
        lappend failures "$narrow_count of $instance_count instances inside a ring narrower than $width_um um (ring $name)"
    }

    # tie to the nets
    # A ring on more than one of the nets shorts them, so it counts for none.
    set untied 0
    set shorted 0
    set tied {}
    foreach point $ring_points {
        lassign [lmap value $point {expr {$value / 4}}] x y
        set labels [labels_on_net $x $y [tap_types $layer]]
        set where [format "(%.3f %.3f) um" [expr {$x * $micron_per_unit}] [expr {$y * $micron_per_unit}]]
        set matched {}
        foreach net $nets {
            if {$net in $labels} {
                lappend matched $net
            }
        }
        if {[llength $matched] == 1} {
            report "ring at $where: on the net labelled [lindex $matched 0]"
            lappend tied [lindex $matched 0]
        } elseif {[llength $matched] == 0} {
            set others [expr {[llength $labels] ? "labels on its net: [join $labels {, }]" : "no label on its net"}]
            report "ring at $where: not on the net labelled [join $nets { or }] ($others)"
            incr untied
        } else {
            report "ring at $where: on one net labelled [join $matched { and }]"
            incr shorted
        }
    }
    if {[llength $nets] == 1} {
        set wanted [lindex $nets 0]
    } else {
        set wanted "any of [join $nets {, }]"
    }
    if {$untied > 0} {
        lappend failures "$untied of [llength $ring_points] rings not tied to $wanted (ring $name)"
    }
    if {$shorted > 0} {
        lappend failures "$shorted of [llength $ring_points] rings tied to more than one of [join $nets {, }] (ring $name)"
    }
    if {[llength $nets] > 1} {
        foreach net $nets {
            if {$net ni $tied} {
                lappend failures "no $layer ring around [join $cells {, }] tied to $net (ring $name)"
            }
        }
    }
    return $failures
}

# Check

proc guard_ring::check {} {
    variable tap_layers
    variable work_folder

    lassign [arguments] table layout
    report "rings: $table"
    report "layout: $layout"
    if {[catch {read_table $table} rings]} {
        return [list $rings]
    }
    if {[file extension $layout] ne ".mag"} {
        return [list "$layout: not a .mag file"]
    }
    set problem [problem_in_mag_file $layout]
    if {$problem ne ""} {
        return [list $problem]
    }
    if {![file isdirectory layout/leaf]} {
        return [list "layout/leaf not found under [pwd]; run from the repository root"]
    }

    # work folder
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set work_folder [file join $base guard_ring.[pid]]
    file delete -force $work_folder
    file mkdir $work_folder

    # load and read every cell
    addpath layout/leaf
    units internal
    set top [file rootname [file tail $layout]]
    load [file rootname $layout]
    if {[cellname list self] ne $top} {
        return [list "Magic did not load $layout as cell $top"]
    }
    # Expanded instances drop out of area selections, so the instances are listed first.
    set boxes [dict create]
    dict for {name ring} $rings {
        foreach cell [dict get $ring surrounds] {
            if {![dict exists $boxes $cell]} {
                dict set boxes $cell [instance_boxes $top $cell]
            }
        }
    }
    select top cell
    expand
    set problems [unreadable_cells]
    if {[llength $problems] > 0} {
        return $problems
    }
    set micron_per_unit [cif scale out]

    # flat copy and merged tap of every layer named
    set flat_cell guard_ring_flat_[pid]
    flatten $flat_cell
    load $flat_cell
    save [file join $work_folder $flat_cell]
    set flat_path [file join $work_folder $flat_cell.mag]
    set taps [dict create]
    dict for {name ring} $rings {
        set layer [dict get $ring layer]
        if {![dict exists $taps $layer]} {
            set tap [merged_tap $flat_path [tap_types $layer] [dict size $taps]]
            report "$layer tap rectangles after merging: [llength $tap]"
            dict set taps $layer $tap
        }
    }
    load [file join $work_folder $flat_cell]

    # every ring
    set failures {}
    dict for {name ring} $rings {
        lappend failures {*}[check_ring $name $ring $top $boxes [dict get $taps [dict get $ring layer]] \
            $micron_per_unit]
    }
    return $failures
}

# An error escaping a Magic script still exits 0, so nothing may escape.
if {[catch {guard_ring::check} result]} {
    set result [list "check error: $result"]
}
if {[catch {guard_ring::finish $result} message]} {
    puts "guard ring: FAIL check error: $message"
    exit 1
}
