# Device tables from sim/table.tcl: reading, checks and look-ups

namespace eval clampsize {
    variable table_folder [file join [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]] build tables]
    variable table_cache {}
    variable current_grids {}

    # Columns of each kind of table and the columns that span its grid
    variable table_kinds {
        current   {columns {l vgs vds id_per_um} grid {l vgs vds} words {}}
        summary   {columns {l vth ioff_per_um cgg_per_um} grid {l} words {}}
        inverter  {columns {lp vm} grid {lp} words {}}
        capacitor {columns {vg c_farad} grid {vg} words {}}
        pcap      {columns {vwg c_farad} grid {vwg} words {}}
        threshold {columns {stage supply vm} grid {stage supply} words {stage}}
        resistor  {columns {res temp r_ohm} grid {res temp} words {res}}
    }
    variable table_devices {clamp inv_nfet inv_pfet restorer
        stack_clamp stack_nfet stack_pfet weak_nfet weak_pfet}
    # Tables of the single topology's leaves, whose file names take the
    # prefix of the leaf set in use (lib/clampsize/leaves.tcl)
    variable prefixed_tables {clamp inv_nfet inv_pfet restorer clamp_summary inv_nfet_summary
        inv_pfet_summary restorer_summary inverter capacitor}
    variable table_prefix ""
    # Capacitor tables: their kind and the column of the bias
    variable capacitor_tables {capacitor {capacitor vg} pcap {pcap vwg}}
    variable summary_fields {vth ioff_per_um cgg_per_um}

    proc table_fail {message} {
        return -code error -errorcode {CLAMPSIZE TABLES} "tables: $message"
    }

    proc table_corners {} {
        set corners {}
        foreach process {tt ss ff sf fs} {
            foreach temp {m40 27 125} {
                lappend corners ${process}_$temp
            }
        }
        return $corners
    }

    # Folder of the tables; a new folder empties the cache
    proc use_tables {{folder ""}} {
        variable table_folder
        variable table_cache
        variable current_grids
        if {$folder ne ""} {
            set table_folder $folder
            set table_cache {}
            set current_grids {}
        }
        return $table_folder
    }

    proc use_table_prefix {prefix} {
        variable table_prefix
        if {![regexp {^([a-z][a-z0-9]*_)?$} $prefix]} {
            table_fail "'$prefix' is not a table prefix"
        }
        set table_prefix $prefix
    }

    proc table_path {corner name} {
        variable table_folder
        variable prefixed_tables
        variable table_prefix
        if {$corner ni [table_corners] && $corner ne "rescap"} {
            table_fail "unknown corner '$corner'; the corners are [table_corners] and rescap"
        }
        if {$name in $prefixed_tables} {
            set name $table_prefix$name
        }
        return [file join $table_folder $corner $name.tsv]
    }

    # Plain decimals only: Tcl's string is double also takes nan, inf and padding
    proc plain_number {text} {
        return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
    }

    # Reading and checks

    # Returns a dict of column name to the list of its values, in file order.
    proc read_table {path kind} {
        variable table_kinds
        if {![dict exists $table_kinds $kind]} {
            table_fail "unknown table kind '$kind'"
        }
        set columns [dict get $table_kinds $kind columns]
        set grid [dict get $table_kinds $kind grid]
        set words [dict get $table_kinds $kind words]

        if {![file isfile $path] || [catch {open $path r} channel]} {
            table_fail "cannot read $path"
        }
        set lines [split [read $channel] \n]
        close $channel

        # header
        set number 0
        set header {}
        foreach line $lines {
            incr number
            if {[string trim $line] eq "" || [string match #* $line]} continue
            set header [split $line \t]
            set header_line $number
            break
        }
        if {![llength $header]} {
            table_fail "$path: no header line"
        }
        foreach name $header {
            if {[llength [lsearch -all -exact $header $name]] > 1} {
                table_fail "$path line $header_line: column $name appears twice"
            }
        }
        foreach name $columns {
            if {$name ni $header} {
                table_fail "$path line $header_line: missing column $name (header: [join $header { }])"
            }
        }

        # rows
        set table [dict create]
        foreach name $header {
            dict set table $name {}
        }
        set rows 0
        set seen [dict create]
        foreach line [lrange $lines $header_line end] {
            incr number
            if {[string trim $line] eq "" || [string match #* $line]} continue
            set fields [split $line \t]
            if {[llength $fields] != [llength $header]} {
                table_fail "$path line $number: expected [llength $header] tab-separated fields, got [llength $fields]: '$line'"
            }
            set key {}
            foreach name $header field $fields {
                if {$name in $words} {
                    if {![regexp {^[A-Za-z0-9_.+-]+$} $field]} {
                        table_fail "$path line $number: $name: '$field' is not a word"
                    }
                    set value $field
                } elseif {[regexp -nocase {^[-+]?nan} $field]} {
                    table_fail "$path line $number: $name is NaN"
                } elseif {![plain_number $field]} {
                    table_fail "$path line $number: $name: '$field' is not a number"
                } else {
                    set value [expr {double($field)}]
                }
                dict lappend table $name $value
                if {$name in $grid} {
                    dict set key $name $value
                }
            }
            set key [lmap name $grid {dict get $key $name}]
            if {[dict exists $seen $key]} {
                table_fail "$path line $number: repeats the row of line [dict get $seen $key] ([table_grid_text $grid $key])"
            }
            dict set seen $key $number
            incr rows
        }
        if {$rows == 0} {
            table_fail "$path: no rows after the header on line $header_line"
        }

        # grid
        set axes {}
        set points 1
        foreach name $grid {
            set axis [lsort -unique [dict get $table $name]]
            lappend axes $axis
            set points [expr {$points * [llength $axis]}]
        }
        if {$points != $rows} {
            set missing [table_first_missing $axes $seen]
            table_fail "$path: grid incomplete, no row for [table_grid_text $grid $missing]"
        }
        return $table
    }

    proc table_grid_text {names values} {
        set text {}
        foreach name $names value $values {
            lappend text $name $value
        }
        return [join $text { }]
    }

    # First point of the full grid with no row
    proc table_first_missing {axes seen {prefix {}}} {
        if {![llength $axes]} {
            return [expr {[dict exists $seen $prefix] ? "" : $prefix}]
        }
        foreach value [lindex $axes 0] {
            set missing [table_first_missing [lrange $axes 1 end] $seen [concat $prefix [list $value]]]
            if {$missing ne ""} {
                return $missing
            }
        }
        return ""
    }

    proc load_table {corner name kind} {
        variable table_cache
        set path [table_path $corner $name]
        if {![dict exists $table_cache $path]} {
            dict set table_cache $path [read_table $path $kind]
        }
        return [list $path [dict get $table_cache $path]]
    }

    # Look-up helpers

    # Tabulated value of a column equal to value, to rounding
    proc table_entry {path table column value} {
        if {![string is double -strict $value]} {
            table_fail "$path: $column '$value' is not a number"
        }
        foreach entry [lsort -unique -real [dict get $table $column]] {
            if {abs($entry - $value) <= 1e-9 * max(1.0, abs($value))} {
                return $entry
            }
        }
        table_fail "$path: $column $value is not tabulated; the table has $column [lsort -unique -real [dict get $table $column]]"
    }

    # Index i and fraction t with axis(i) <= x <= axis(i+1)
    proc table_bracket {path name axis x} {
        if {![string is double -strict $x] || [regexp -nocase nan $x]} {
            table_fail "$path: $name '$x' is not a number"
        }
        set first [lindex $axis 0]
        set last [lindex $axis end]
        set slack [expr {1e-9 * max(1.0, abs($last - $first))}]
        if {$x < $first - $slack || $x > $last + $slack} {
            table_fail "$path: $name $x is outside the table ($first to $last)"
        }
        set count [llength $axis]
        if {$count == 1} {
            return {0 0.0}
        }
        for {set i 0} {$i < $count - 2} {incr i} {
            if {$x <= [lindex $axis [expr {$i + 1}]]} break
        }
        set low [lindex $axis $i]
        set high [lindex $axis [expr {$i + 1}]]
        set t [expr {($x - $low) / ($high - $low)}]
        return [list $i [expr {min(1.0, max(0.0, $t))}]]
    }

    proc table_device {key} {
        variable table_devices
        if {$key ni $table_devices} {
            table_fail "unknown device '$key'; the devices are $table_devices"
        }
    }

    # Queries

    proc lengths {key corner} {
        table_device $key
        lassign [load_table $corner $key current] path table
        return [lsort -unique -real [dict get $table l]]
    }

    # Grid of one length as vgs and vds axes and a nested dict, kept per file
    proc current_grid {key corner l} {
        variable current_grids
        lassign [load_table $corner $key current] path table
        set l [table_entry $path $table l $l]
        if {![dict exists $current_grids $path $l]} {
            set grid [dict create]
            foreach row_l [dict get $table l] row_vgs [dict get $table vgs] row_vds [dict get $table vds] \
                    value [dict get $table id_per_um] {
                if {$row_l == $l} {
                    dict set grid $row_vgs $row_vds $value
                }
            }
            set vgs_axis [lsort -real [dict keys $grid]]
            set vds_axis [lsort -real [dict keys [dict get $grid [lindex $vgs_axis 0]]]]
            dict set current_grids $path $l [list $vgs_axis $vds_axis $grid]
        }
        return [list $path {*}[dict get $current_grids $path $l]]
    }

    # |ID|/W in A/um, bilinear in vgs and vds at a tabulated l
    proc current {key corner l vgs vds} {
        table_device $key
        lassign [current_grid $key $corner $l] path vgs_axis vds_axis grid
        lassign [table_bracket $path vgs $vgs_axis $vgs] i s
        lassign [table_bracket $path vds $vds_axis $vds] j t
        set g0 [lindex $vgs_axis $i]
        set g1 [lindex $vgs_axis [expr {min($i + 1, [llength $vgs_axis] - 1)}]]
        set d0 [lindex $vds_axis $j]
        set d1 [lindex $vds_axis [expr {min($j + 1, [llength $vds_axis] - 1)}]]
        return [expr {(1 - $s) * (1 - $t) * [dict get $grid $g0 $d0]
            + (1 - $s) * $t * [dict get $grid $g0 $d1]
            + $s * (1 - $t) * [dict get $grid $g1 $d0]
            + $s * $t * [dict get $grid $g1 $d1]}]
    }

    # Greatest VGS and VDS at which a current table holds both, at a length
    proc current_reach {key corner l} {
        table_device $key
        lassign [current_grid $key $corner $l] path vgs_axis vds_axis
        return [expr {min([lindex $vgs_axis end], [lindex $vds_axis end])}]
    }

    proc summary {key corner l field} {
        variable summary_fields
        table_device $key
        if {$field ni $summary_fields} {
            table_fail "unknown summary field '$field'; the fields are $summary_fields"
        }
        lassign [load_table $corner ${key}_summary summary] path table
        set l [table_entry $path $table l $l]
        return [lindex [dict get $table $field] [lsearch -exact -real [dict get $table l] $l]]
    }

    proc switching_threshold {corner lp} {
        lassign [load_table $corner inverter inverter] path table
        set lp [table_entry $path $table lp $lp]
        return [lindex [dict get $table vm] [lsearch -exact -real [dict get $table lp] $lp]]
    }

    # A capacitor unit's C over its bias as pairs sorted by the bias: the
    # gate of block 1's cap_unit, or the well over the gate of the pfet
    # unit of stack_clamp_3v3 (pcap)
    proc capacitor_curve {corner {name capacitor}} {
        variable capacitor_tables
        if {![dict exists $capacitor_tables $name]} {
            table_fail "unknown capacitor table '$name'; the tables are [dict keys $capacitor_tables]"
        }
        lassign [dict get $capacitor_tables $name] kind column
        lassign [load_table $corner $name $kind] path table
        set pairs {}
        foreach vg [dict get $table $column] c [dict get $table c_farad] {
            lappend pairs [list $vg $c]
        }
        return [list $path [lsort -real -index 0 $pairs]]
    }

    proc capacitance {corner vg {name capacitor}} {
        lassign [capacitor_curve $corner $name] path curve
        lassign [table_bracket $path vg [lmap pair $curve {lindex $pair 0}] $vg] i t
        set c0 [lindex $curve $i 1]
        set c1 [lindex $curve [expr {min($i + 1, [llength $curve] - 1)}] 1]
        return [expr {$c0 + $t * ($c1 - $c0)}]
    }

    # Integral of the interpolated capacitance from 0 to v, in coulombs
    proc charge {corner v {name capacitor}} {
        lassign [capacitor_curve $corner $name] path curve
        set axis [lmap pair $curve {lindex $pair 0}]
        if {[lindex $axis 0] != 0} {
            table_fail "$path: the table starts at vg [lindex $axis 0], not at 0"
        }
        lassign [table_bracket $path vg $axis $v] i t
        set total 0.0
        for {set k 0} {$k < $i} {incr k} {
            lassign [lindex $curve $k] v0 c0
            lassign [lindex $curve [expr {$k + 1}]] v1 c1
            set total [expr {$total + 0.5 * ($c0 + $c1) * ($v1 - $v0)}]
        }
        lassign [lindex $curve $i] v0 c0
        set c_end [capacitance $corner $v $name]
        return [expr {$total + 0.5 * ($c0 + $c_end) * ($v - $v0)}]
    }

    # Switching threshold of a first stage of stack_clamp_3v3 over its
    # nfet's source, linear in the supply between the tabulated ones
    proc stage_threshold {corner stage supply} {
        lassign [load_table $corner stack_inverter threshold] path table
        set pairs {}
        foreach row_stage [dict get $table stage] row_supply [dict get $table supply] vm [dict get $table vm] {
            if {$row_stage eq $stage} {
                lappend pairs [list $row_supply $vm]
            }
        }
        if {![llength $pairs]} {
            table_fail "$path: no stage $stage; the table has [lsort -unique [dict get $table stage]]"
        }
        set pairs [lsort -real -index 0 $pairs]
        lassign [table_bracket $path supply [lmap pair $pairs {lindex $pair 0}] $supply] i t
        set v0 [lindex $pairs $i 1]
        set v1 [lindex $pairs [expr {min($i + 1, [llength $pairs] - 1)}] 1]
        return [expr {$v0 + $t * ($v1 - $v0)}]
    }

    # Segment R as ngspice gives it, without the model card's temperature coefficient
    proc segment_resistance {res temp} {
        lassign [load_table rescap resistor resistor] path table
        if {$res ni [dict get $table res]} {
            table_fail "$path: res $res is not tabulated; the table has res [lsort -unique [dict get $table res]]"
        }
        set temp [table_entry $path $table temp $temp]
        foreach row_res [dict get $table res] row_temp [dict get $table temp] value [dict get $table r_ohm] {
            if {$row_res eq $res && $row_temp == $temp} {
                return $value
            }
        }
        table_fail "$path: no row for res $res temp $temp"
    }

    # Corners

    # Greatest (max) or least (min) value of a look-up over the 15 corners,
    # with the corner that gave it. The corner goes in after the command's
    # leading words: worst max {current restorer} 0.35 1.2 0.1 calls
    # current restorer CORNER 0.35 1.2 0.1. On a tie the first corner wins.
    proc worst {direction command args} {
        return [worst_over [table_corners] $direction $command {*}$args]
    }

    proc worst_over {corners direction command args} {
        if {$direction ni {max min}} {
            table_fail "worst: expected max or min, got '$direction'"
        }
        if {![llength $corners]} {
            table_fail "worst: no corners"
        }
        set best {}
        foreach corner $corners {
            set value [{*}$command $corner {*}$args]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                table_fail "worst: $command gave '$value' at corner $corner"
            }
            if {![llength $best]
                    || ($direction eq "max" && $value > [lindex $best 0])
                    || ($direction eq "min" && $value < [lindex $best 0])} {
                set best [list $value $corner]
            }
        }
        return $best
    }
}
