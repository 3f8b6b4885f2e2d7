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
    list [dict get $spec block] [dict get $spec vdd] [dict get $spec hbm inductance_uh] [dict get $spec hbm_rows]
} -result {clamp_1v2 1.2 {7.5 1.5} {hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 4.0} hbm_4kv_peak_vdd {level_kv 4.0 peak_vdd_max 4.5}}}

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

test missing-topology {a specification without its topology is refused} -body {
    set spec [clampsize::read_dict_file $block_spec]
    dict unset spec topology
    spec_error $spec
} -result {spec: missing key topology}

test garbled-topology {a topology the engine does not know is refused} -body {
    spec_error [spec_with topology single_rc]
} -result {spec: topology: 'single_rc' is not a topology; the engine knows single, stack}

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
    spec_error [spec_with hbm_rows.hbm_4kv_peak_vdd.level_kv 8]
} -result accepted

test hbm-level-past-bound {8.01 kV is refused} -body {
    spec_error [spec_with hbm_rows.hbm_4kv_peak_vdd.level_kv 8.01]
} -result {spec: hbm_rows.hbm_4kv_peak_vdd.level_kv: 8.01 is out of range (it must be <= 8)}

# HBM rows and edges
test hbm-row-missing-limit {an HBM row without its peak limit is named} -body {
    set spec [clampsize::read_dict_file $block_spec]
    dict unset spec hbm_rows hbm_4kv_peak_vdd peak_vdd_max
    spec_error $spec
} -result {spec: missing key hbm_rows.hbm_4kv_peak_vdd.peak_vdd_max}

test hbm-row-missing-level {an HBM row without its level is named} -body {
    set spec [clampsize::read_dict_file $block_spec]
    dict unset spec hbm_rows hbm_2kv_peak_vdd level_kv
    spec_error $spec
} -result {spec: missing key hbm_rows.hbm_2kv_peak_vdd.level_kv}

test hbm-row-garbled-level {a garbled level is named with its row} -body {
    spec_error [spec_with hbm_rows.hbm_4kv_peak_vdd.level_kv 4kV]
} -result {spec: hbm_rows.hbm_4kv_peak_vdd.level_kv: expected a number, got '4kV'}

test hbm-row-unknown-key {a misspelt key in an HBM row is refused} -body {
    spec_error [spec_with hbm_rows.hbm_4kv_peak_vdd.peak 4.5]
} -result {spec: hbm_rows.hbm_4kv_peak_vdd.peak: unknown key}

test hbm-row-not-dict {an HBM row given as a number is refused} -body {
    spec_error [spec_with hbm_rows.hbm_4kv_peak_vdd 4.5]
} -result {spec: hbm_rows.hbm_4kv_peak_vdd: expected a dict, got '4.5'}

test hbm-rows-odd {HBM rows that are no dict are refused} -body {
    spec_error [spec_with hbm_rows {hbm_2kv_peak_vdd {level_kv 2 peak_vdd_max 4} stray}]
} -result {spec: hbm_rows: expected a dict of rows, got 'hbm_2kv_peak_vdd {level_kv 2 peak_vdd_max 4} stray'}

test hbm-rows-empty {a specification without an HBM row is refused} -body {
    spec_error [spec_with hbm_rows {}]
} -result {spec: hbm_rows: no HBM row}

test hbm-rows-same-level {two rows at one level are refused} -body {
    spec_error [spec_with hbm_rows.hbm_4kv_peak_vdd.level_kv 2.0]
} -result {spec: hbm_rows.hbm_4kv_peak_vdd.level_kv: a second row at 2.0 kV}

test hbm-row-name {a row name with a dash is refused} -body {
    spec_error [spec_with hbm_rows {hbm-2kv {level_kv 2 peak_vdd_max 4}}]
} -result {spec: hbm_rows: 'hbm-2kv' is not a row name}

test hbm-edges-garbled {a garbled inductance is named by its place} -body {
    spec_error [spec_with hbm.inductance_uh {7.5 1.5uH}]
} -result {spec: hbm.inductance_uh item 2: expected a number, got '1.5uH'}

test hbm-edges-empty {no inductance at all is refused} -body {
    spec_error [spec_with hbm.inductance_uh {}]
} -result {spec: hbm.inductance_uh: expected a list of numbers, got ''}

test hbm-edges-negative {a negative inductance is refused} -body {
    spec_error [spec_with hbm.inductance_uh {7.5 -0.1}]
} -result {spec: hbm.inductance_uh item 2: -0.1 is out of range (it must be >= 0)}

test hbm-edges-zero {no series inductance is a valid edge} -body {
    spec_error [spec_with hbm.inductance_uh {7.5 0}]
} -result accepted

test hbm-edges-past-bound {100 uH is refused} -body {
    spec_error [spec_with hbm.inductance_uh {100}]
} -result {spec: hbm.inductance_uh item 1: 100.0 is out of range (it must be < 100)}

test leak-margin-at-bound {a leak margin of 1 is taken} -body {
    spec_error [spec_with margins.leak 1.0]
} -result accepted

test leak-margin-below {a leak margin below 1 is refused} -body {
    spec_error [spec_with margins.leak 0.99]
} -result {spec: margins.leak: 0.99 is out of range (it must be >= 1)}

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

test peak-at-vdd {an HBM peak limit at the supply is refused} -body {
    spec_error [spec_with hbm_rows.hbm_2kv_peak_vdd.peak_vdd_max 1.2]
} -result {spec: hbm_rows.hbm_2kv_peak_vdd.peak_vdd_max: 1.2 V must lie above vdd}

test peak-above-vdd {an HBM peak limit just above the supply is taken} -body {
    spec_error [spec_with hbm_rows.hbm_2kv_peak_vdd.peak_vdd_max 1.201]
} -result accepted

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
