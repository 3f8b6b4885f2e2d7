# Helpers of the tests that compare the engine with a signed-off block; the
# caller sets ::signed to the block's sign-off folder

# Every figure of a row at one place of the sign-off's values.csv, in the
# order printed (the hbm bench prints one for each edge)
proc signed_values {row where} {
    set path [file join $::signed spec values.csv]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $where && [lindex $fields 4] eq "layout"} {
            lappend found [lindex $fields 2]
        }
    }
    if {![llength $found]} {
        error "$path: no value of $row at '$where'"
    }
    foreach value $found {
        if {![string is double -strict $value]} {
            error "$path: $row at '$where' is '$value'"
        }
    }
    return $found
}

proc signed_value {row where} {
    set found [signed_values $row $where]
    if {[llength [lsort -unique $found]] != 1} {
        error "no single value of $row at '$where' (found: $found)"
    }
    return [lindex $found 0]
}

proc greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Port-to-port resistance of an extracted block with every clamp device
# replaced by 1 milliohm from drain to source and the other devices and the
# capacitors left out, driven with 1 A. A clamp device is an X line whose
# text matches the pattern.
proc bus_resistance {netlist cell pattern folder} {
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set shorted 0
    foreach line $lines {
        if {[string match X* $line]} {
            if {[regexp $pattern $line]} {
                lappend kept "Rshort[incr shorted] [lindex $line 1] [lindex $line 3] 1e-3"
            }
            continue
        }
        if {[string match C* $line]} {
            continue
        }
        lappend kept $line
    }
    if {$shorted == 0} {
        error "$netlist: no clamp device to short"
    }
    file mkdir $folder
    set channel [open [file join $folder shorted.spice] w]
    puts $channel [join $kept \n]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list \
        "$cell port-to-port resistance with the clamp shorted" \
        ".include shorted.spice" \
        "Xdut vdd 0 $cell" \
        "Idrive 0 vdd 1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let bus_ohm = v(vdd)" \
        {echo "bus_ohm = $&bus_ohm"} \
        ".endc" \
        ".end"] \n]
    close $channel
    exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} ngspice $folder
    return [dict get [clampsize::bench_result $folder bus_ohm] bus_ohm]
}
