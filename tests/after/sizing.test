# Block 1's sizing held equal to the one it had before the leaf sets
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set held [file join $root tests cases sizing clamp_1v2_held]

# Lines of a file, without comment lines
proc body_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -not -regexp $lines {^\s*[#*]}]
}

# equal, or the first line that differs
proc held_equal {expected built} {
    set old [body_lines $expected]
    set new [body_lines $built]
    foreach line $old other $new {
        if {$line ne $other} {
            return "[file tail $built]: '$other' where the held sizing has '$line'"
        }
    }
    return equal
}

test held-counts {block 1's leaf counts are those held} -body {
    held_equal [file join $held counts.tcl] [file join $root build clamp_1v2 counts.tcl]
} -result equal

test held-netlist {block 1's schematic netlist is the one held} -body {
    held_equal [file join $held clamp_1v2.spice] [file join $root build clamp_1v2 clamp_1v2.spice]
} -result equal

test held-differs {one count more is a difference} -body {
    set path [makeFile "" counts_more.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map {"cap_unit 50" "cap_unit 51"} \
        [join [body_lines [file join $held counts.tcl]] \n]]
    close $channel
    held_equal [file join $held counts.tcl] $path
} -result {counts_more.tcl: 'cap_unit 51' where the held sizing has 'cap_unit 50'}

test held-shorter {a netlist that ends early is a difference} -body {
    set path [makeFile "" short.spice]
    set channel [open $path w]
    puts $channel [join [lrange [body_lines [file join $held clamp_1v2.spice]] 0 end-2] \n]
    close $channel
    string match "short.spice: * where the held sizing has '.ends clamp_1v2'" \
        [held_equal [file join $held clamp_1v2.spice] $path]
} -result 1

test held-missing {a missing build fails} -body {
    catch {held_equal [file join $held counts.tcl] [file join $root build no_block counts.tcl]} message
    string match "cannot read *no_block/counts.tcl" $message
} -result 1

cleanupTests
