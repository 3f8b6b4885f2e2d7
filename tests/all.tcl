# Runs every tests/*.test file in its own tclsh and sums the results
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Failing cases that signoff/pending lists as tests:NAME rows
proc listed_misses {} {
    set misses {}
    if {![file readable signoff/pending]} {
        return $misses
    }
    set channel [open signoff/pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:([^\s*]+)\s} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
}

set files [lsort [glob -nocomplain -directory tests *.test]]
if {[llength $argv]} {
    set files $argv
}
if {![llength $files]} {
    puts "no test files found"
    exit 1
}

set passed 0
set failed 0
set failures {}
set broken {}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $file
        continue
    }
    if {$skip > 0} {
        # A skipped case is reported as a failure: nothing here may pass by not running
        lappend broken "$file ($skip skipped)"
    }
    incr passed $pass
    incr failed $fail
    set names [regexp -all -inline {==== (\S+) FAILED} $output]
    foreach {-> name} $names {
        lappend failures $name
    }
    if {$fail != [llength $names] / 2} {
        lappend broken "$file (failures without names)"
    }
}

set misses [listed_misses]
set unlisted {}
foreach name $failures {
    if {$name ni $misses} {
        lappend unlisted $name
    }
}
# Cases defined in a set of test files and in the shared bodies that they
# source from beside them. A shared body names its cases after the prefix
# that each sourcing file sets (set prefix NAME, or "" for none).
proc defined_cases {files} {
    set names {}
    foreach file $files {
        set channel [open $file r]
        set text [read $channel]
        close $channel
        set prefixes {}
        foreach {- prefix} [regexp -all -inline -line {^set prefix (\S+)$} $text] {
            lappend prefixes [expr {$prefix eq {""} ? "" : $prefix}]
        }
        set bodies [list $text]
        foreach {- body} [regexp -all -inline -line {^source \[file join \$root (tests after \S+\.tcl)\]$} $text] {
            set path [file join {*}$body]
            if {[file readable $path]} {
                set channel [open $path r]
                lappend bodies [read $channel]
                close $channel
            }
        }
        foreach body $bodies {
            foreach {- name} [regexp -all -inline -line {^test\s+(\S+)\s} $body] {
                if {[string match {${prefix}*} $name]} {
                    foreach prefix $prefixes {
                        lappend names $prefix[string range $name 9 end]
                    }
                } else {
                    lappend names $name
                }
            }
        }
    }
    return $names
}

# A listed miss is stale when its case ran here and passed, or when no
# test file defines it at all
set ran [defined_cases $files]
set everywhere [defined_cases [concat [glob -nocomplain -directory tests *.test] \
    [glob -nocomplain -directory [file join tests after] *.test]]]
set stale {}
foreach name $misses {
    if {($name in $ran && $name ni $failures) || $name ni $everywhere} {
        lappend stale $name
    }
}

foreach name $failures {
    puts "failed: $name[expr {$name in $misses ? " (listed in signoff/pending)" : ""}]"
}
foreach name $stale {
    puts "listed in signoff/pending but not failing: tests:$name"
}
foreach file $broken {
    puts "did not run to its summary: $file"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $stale] || [llength $broken]}]
