# Specifications of the sizing engine and its front end
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set block_spec [file join $root spec clamp_1v2.tcl]

proc spec_with {path value} {
    set spec [clampsize::read_dict_file $::block_spec]
    dict set spec {*}[split $path .] $value
    return $spec
}

proc spec_error {spec} {
    if {[catch {clampsize::check_spec $spec} message]} {
        return $message
    }
    return accepted
}

# The block's own specification
test block-spec {spec/clamp_1v2.tcl is read and checked} -body {
    set spec [clampsize::read_spec $block_spec]
    list [dict get $spec block] [dict get $spec vdd] [dict get $spec hbm level_kv] [dict get $spec peak_vdd_max]
} -result {clamp_1v2 1.2 2.0 4.0}

# Kit names
test unknown-kit {a kit that is not on this machine is refused} -body {
    spec_error [spec_with kit nokit]
} -result {spec: kit: no kit 'nokit' on this machine; the engine knows sky130}

# Missing, garbled and wrongly typed keys
test missing-key {a missing key is named} -body {
    set spec [clampsize::read_dict_file $block_spec]
    dict unset spec leak_ua
    spec_error $spec
} -result {spec: missing key leak_ua}

test missing-inner-key {a missing key inside a group is named} -body {
    set spec [clampsize::read_dict_file $block_spec]
    dict unset spec hbm inductance_uh
    spec_error $spec
} -result {spec: missing key hbm.inductance_uh}

test garbled-number {a number that is not one is named} -body {
    spec_error [spec_with vdd 1,2]
} -result {spec: vdd: expected a number, got '1,2'}

test group-not-dict {a group given as a number is refused} -body {
    spec_error [spec_with margins 0.9]
} -result {spec: margins: expected a dict, got '0.9'}

test unknown-key {a misspelt margin is refused} -body {
    spec_error [spec_with margins.peak 0.9]
} -result {spec: margins.peak: unknown key}

test bad-block-name {a block name with a dash is refused} -body {
    spec_error [spec_with block clamp-1v2]
} -result {spec: block: 'clamp-1v2' is not a cell name}

# Bounds: a value at a closed bound passes, one just past it fails
test hbm-level-at-bound {8 kV is the highest HBM level taken} -body {
    spec_error [spec_with hbm.level_kv 8]
} -result accepted

test hbm-level-past-bound {8.01 kV is refused} -body {
    spec_error [spec_with hbm.level_kv 8.01]
} -result {spec: hbm.level_kv: 8.01 is out of range (it must be <= 8)}

test margin-at-bound {a peak margin of 1 is taken} -body {
    spec_error [spec_with margins.peak_vdd 1.0]
} -result accepted

test margin-past-bound {a peak margin above 1 is refused} -body {
    spec_error [spec_with margins.peak_vdd 1.001]
} -result {spec: margins.peak_vdd: 1.001 is out of range (it must be <= 1)}

test on-time-margin-below {an on-time margin below 1 is refused} -body {
    spec_error [spec_with margins.on_time 0.99]
} -result {spec: margins.on_time: 0.99 is out of range (it must be >= 1)}

test zero-leak {no leak at all is a valid specification} -body {
    spec_error [spec_with leak_ua 0]
} -result accepted

test negative-leak {a negative leak is refused} -body {
    spec_error [spec_with leak_ua -0.1]
} -result {spec: leak_ua: -0.1 is out of range (it must be >= 0)}

test timer-at-vdd {a timer limit at the supply is refused} -body {
    spec_error [spec_with timer_min 1.2]
} -result {spec: timer_min: 1.2 V must lie below vdd}

test peak-below-vdd {a peak limit below the supply is refused} -body {
    spec_error [spec_with peak_vdd_max 1.1]
} -result {spec: peak_vdd_max: 1.1 V must lie above vdd}

# Files and the front end
test missing-file {a missing specification file is named} -body {
    catch {clampsize::read_spec [file join $root tests cases spec no_such.tcl]} message
    string match "spec: cannot read *no_such.tcl" $message
} -result 1

test cli-nokit {the front end exits 1 on an unknown kit} -body {
    set spec [makeFile "" nokit.tcl]
    set channel [open $spec w]
    puts $channel [spec_with kit nokit]
    close $channel
    set status [catch {exec tclsh [file join $root bin clampsize] $spec --out [makeDirectory nokit]} message]
    list $status [string match "*kit: no kit 'nokit'*" $message]
} -result {1 1}

test cli-usage {the front end exits 1 on a spec and a sizing together} -body {
    set status [catch {exec tclsh [file join $root bin clampsize] $block_spec --sizing x.tcl --out y} message]
    list $status [string match "usage:*" $message]
} -result {1 1}

cleanupTests
