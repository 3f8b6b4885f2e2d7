# The mismatch Monte Carlo of sim/mc.tcl: statistics, result files and seeds
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim mc.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set cases [file join $root tests cases mc]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value, expected $expected within [expr {$tolerance * 100}]%"
}

# Statistics
# 1.0, 1.2 and 1.4: mean 1.2, squares 0.04 + 0 + 0.04 over n - 1 = 2, sigma 0.2
test statistics-point {mean and sigma of three values} -body {
    set stats [mc::statistics {{1 1.0} {2 1.2} {3 1.4}}]
    list [dict get $stats count] [near [dict get $stats mean] 1.2 1e-9] [near [dict get $stats sigma] 0.2 1e-9]
} -result {3 near near}

test statistics-extremes-first {the least and greatest are found when they come first} -body {
    set stats [mc::statistics {{7 0.52} {8 0.61} {9 0.57} {10 0.55}}]
    dict filter $stats key least* greatest*
} -result {least 0.52 least_sample 7 greatest 0.61 greatest_sample 8}

test statistics-extremes-last {the least and greatest are found when they come last} -body {
    set stats [mc::statistics {{7 0.57} {8 0.55} {9 0.61} {10 0.52}}]
    dict filter $stats key least* greatest*
} -result {least 0.52 least_sample 10 greatest 0.61 greatest_sample 9}

test statistics-empty {an empty set is an error} -body {
    catch {mc::statistics {}} message
    set message
} -result {no samples to take statistics of}

test statistics-one {one sample gives no sigma} -body {
    catch {mc::statistics {{1 2.1}}} message
    set message
} -result {one sample gives no sigma}

# Result files
test results-good {three samples read in order with their seeds} -body {
    mc::read_results [file join $cases run step] 3
} -result {{1 1001 2.10} {2 1002 2.25} {3 1003 0.95}}

test results-missing {a missing result file fails and names it} -body {
    catch {mc::read_results [file join $cases run step] 4} message
    set message
} -result "no result file [file join $cases run step 4 result.tsv]"

test results-garbled {a garbled line fails and names its file} -body {
    catch {mc::read_results [file join $cases bad garbled] 1} message
    string match "[file join $cases bad garbled 1 result.tsv]: garbled line 'on_time_us = 2.10'" $message
} -result 1

test results-non-number {a value that is not a number fails and names its file} -body {
    catch {mc::read_results [file join $cases bad non_number] 1} message
    set message
} -result "[file join $cases bad non_number 1 result.tsv]: value 'nan' is not a number"

test results-wrong-sample {another sample's result in a folder fails and names its file} -body {
    catch {mc::read_results [file join $cases bad wrong_sample] 1} message
    set message
} -result "[file join $cases bad wrong_sample 1 result.tsv]: holds sample 2 seed 1002, expected sample 1 seed 1001"

test results-none {no samples at all is an error} -body {
    catch {mc::read_results [file join $cases run step] 0} message
    set message
} -result {RUNS must be a whole number from 1, got '0'}

# Summary
# On-time 2.10, 2.25, 0.95: mean 1.7667, squares 1.01167 / 2, sigma 0.711.
# Threshold 0.569, 0.571, 0.565: mean 0.56833, squares 1.8667e-5 / 2, sigma 0.00306.
test summary-rows {the summary gives both figures with their rows of the specification} -setup {
    set folder [makeDirectory mc_summary]
    file delete -force [file join $folder run]
    file copy [file join $cases run] $folder
} -body {
    set lines [split [mc::collect 3 $folder] \n]
    list [lindex $lines end-1] [lindex $lines end] \
        [file exists [file join $folder summary.md]] [viewFile [file join $folder on_time.tsv]]
} -result [list \
    "| step.on_time_us | 3 | 1.7667 | 0.711 | 0.95 (3) | 2.25 (2) | every sample at least 1.0 us (on_time_mismatch) | no |" \
    "| trip.threshold_v | 3 | 0.56833 | 0.00306 | 0.565 (3) | 0.571 (2) | sigma at most 0.03 V (trip_mismatch, stretch) | yes |" \
    1 "sample\tseed\tvalue\n1\t1001\t2.10\n2\t1002\t2.25\n3\t1003\t0.95"]

test summary-variant {clamp_3v3's summary names its block and leaves the trip figure, which no row of its limits holds, unjudged} -setup {
    set folder [makeDirectory mc_summary_variant]
    file delete -force [file join $folder run]
    file copy [file join $cases run] $folder
} -body {
    mc::use_block clamp_3v3
    set lines [split [mc::collect 3 $folder] \n]
    mc::use_block clamp_1v2
    list [lindex $lines 0] [lindex $lines end-1] [lindex $lines end]
} -result [list "# clamp_3v3 Monte Carlo with device mismatch" \
    "| step.on_time_us | 3 | 1.7667 | 0.711 | 0.95 (3) | 2.25 (2) | every sample at least 1.0 us (on_time_mismatch) | no |" \
    "| trip.threshold_v | 3 | 0.56833 | 0.00306 | 0.565 (3) | 0.571 (2) | no row | - |"]

test unknown-block {an unknown block is refused by name} -body {
    catch {mc::use_block nokit} message
    set message
} -result {unknown block 'nokit', expected one of clamp_1v2, clamp_3v3}

# Seeds, on one small nfet_01v8 under ngspice
proc probe_sample {sample name} {
    set folder [makeDirectory $name]
    mc::run_sample [file join $::cases probe.spice] id_na [file join $::cases nfet.spice] $sample $folder
}

test seed-repeats {the same seed draws the same mismatch} -body {
    set first [probe_sample 1 mc_seed_first]
    set again [probe_sample 1 mc_seed_again]
    expr {$first eq $again ? "equal" : "$first and $again"}
} -result equal

test seed-differs {two seeds draw different mismatch} -body {
    set first [probe_sample 1 mc_seed_first]
    set second [probe_sample 2 mc_seed_second]
    expr {$first ne $second ? "different" : "both $first"}
} -result different

test seed-mismatch-on {a sample moves the current away from the kit's value without mismatch} -body {
    set folder [makeDirectory mc_seed_nominal]
    set nominal [dict get [clampsize::run_bench [file join $cases probe.spice] $mc::corner {vdd 1.2} \
        [file join $cases nfet.spice] $folder id_na] id_na]
    set samples [list [probe_sample 1 mc_seed_first] [probe_sample 2 mc_seed_second]]
    expr {$nominal ni $samples ? "moved" : "$nominal among $samples"}
} -result moved

test seed-result-file {a sample's result file holds its sample, seed and value} -body {
    set value [probe_sample 3 mc_seed_third]
    expr {[viewFile [file join [temporaryDirectory] mc_seed_third result.tsv]] eq "3\t1003\t$value"}
} -result 1

cleanupTests
