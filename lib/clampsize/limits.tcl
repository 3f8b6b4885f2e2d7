# [[spec]] rows of a signoff limits file

namespace eval clampsize {
    # Only the flat keys of a row are read as values: strings, numbers and
    # booleans. Inline tables and arrays (at, corners) are kept as their text.
    proc spec_rows {path} {
        if {![file readable $path]} {
            error "$path: cannot read the limits"
        }
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel

        set rows {}
        set row ""
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
                if {$row ne ""} {
                    lappend rows $row
                }
                set row [expr {$table eq "spec" ? [dict create line $number] : ""}]
                continue
            }
            if {$row eq ""} continue
            if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
                error "$path line $number: cannot read '$line'"
            }
            if {[regexp {^"([^"]*)"\s*(#.*)?$} $value -> text]} {
                dict set row $key $text
            } elseif {[regexp {^([^#\s]+)\s*(#.*)?$} $value -> word] && ([plain_number $word] || $word in {true false})} {
                dict set row $key $word
            } else {
                dict set row $key [string trim $value]
            }
        }
        if {$row ne ""} {
            lappend rows $row
        }
        return $rows
    }

    proc spec_row {path name} {
        set found {}
        foreach row [spec_rows $path] {
            if {[dict exists $row name] && [dict get $row name] eq $name} {
                lappend found $row
            }
        }
        if {[llength $found] != 1} {
            error "$path: expected one \[\[spec\]\] row $name, found [llength $found]"
        }
        return [lindex $found 0]
    }
}
