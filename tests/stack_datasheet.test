# The datasheet generator on stack_clamp_3v3: its inputs, the bias of each device, the worst it picks and its limits
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim datasheet.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
datasheet::use_block stack_clamp_3v3

set cases [file join $root tests cases stack_datasheet]
set case_folder tests/cases/stack_datasheet

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# FILE under the inputs with each OLD NEW pair replaced; every old must be there
proc edit {folder file args} {
    set edits $args
    set path [file join $folder build $file]
    set text [read_file $path]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "$file has no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    put $path $text
}

# A sign-off report in the form that signoff writes, recording the files
# of INPUTS (path -> sha256) and the items the generator reads
proc report_json {inputs {fault_status pass}} {
    set items {}
    foreach row {sweep_peak_ratio sweep_drop_narrow_top sweep_drop_wide_top nbias_ratio oxide_stress} {
        lappend items "{\"name\": \"$row\", \"status\": \"fail\", \"text\": \"stack_clamp_3v3 has no layout yet; met on the schematic\"}"
        lappend items "{\"name\": \"$row/schematic\", \"status\": \"pass\", \"text\": \"met\"}"
    }
    set recorded [lmap {path sha} $inputs {format {"%s": "%s"} $path $sha}]
    set notes "\"notes\": \[\"no cell has a layout yet, so no row of spec can be met\"\]"
    return [join [list "{\"verdict\": \"OPEN\"," \
        "\"inputs\": {[join $recorded {, }]}," \
        "\"checks\": {\"drc\": {\"status\": \"n/a\", \"items\": \[\], $notes}," \
        "\"lvs\": {\"status\": \"n/a\", \"items\": \[\], $notes}," \
        "\"pex\": {\"status\": \"n/a\", \"items\": \[\], $notes}," \
        "\"spec\": {\"status\": \"open\", \"items\": \[[join $items {, }]\], \"notes\": \[\"mismatch was not simulated\"\]}," \
        "\"faults\": {\"status\": \"$fault_status\", \"items\": \[{\"name\": \"sweep_max_at_wrong_end\", \"status\": \"$fault_status\", \"text\": \"caught by spec:sweep_peak_ratio/schematic: 0.8\"}\]}}}"] \n]
}

proc sha {folder file} {
    return [sha2::sha256 -hex -file [file join $folder build $file]]
}

# The good inputs laid out as under build/, from the files of one build,
# sign-off, make cross and bias runs, and a sign-off report of them. The
# sweep's logs are kept as command.txt, since git ignores *.log.
proc inputs {name {config config_schematic.toml}} {
    set folder [makeDirectory stack_datasheet_$name]
    file delete -force [file join $folder build]
    file copy [file join $::cases good] [file join $folder build]
    foreach log [glob [file join $folder build signoff stack_clamp_3v3 spec sweep * command.txt]] {
        file rename $log [file join [file dirname $log] command.log]
    }
    put [file join $folder build signoff stack_clamp_3v3 report.json] \
        [report_json [list build/stack_clamp_3v3/stack_clamp_3v3.spice [sha $folder stack_clamp_3v3/stack_clamp_3v3.spice]]]
    set datasheet::base $folder
    set datasheet::folder [file join $folder build datasheet_stack_clamp_3v3]
    set datasheet::config [file join $::case_folder $config]
    return $folder
}

proc load_failure {name script} {
    set folder [inputs $name]
    uplevel 1 [list set folder $folder]
    uplevel 1 $script
    return [string map [list $folder FOLDER] [failure {datasheet::load}]]
}

proc row {name} {
    set rows [concat [datasheet::read_rows [file join $::root signoff stack_clamp_3v3.limits.toml]] \
        [datasheet::read_rows [file join $::cases config_schematic.toml]]]
    return [datasheet::row_named $rows $name]
}

proc line_of {text pattern} {
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    return "no line $pattern"
}

# Good inputs
test stack-load-good {each row's worst, its place and its netlist, within a range the value nearest an end, without a limit the greatest} -body {
    inputs good
    set data [datasheet::load]
    lmap name {nbias_ratio oxide_stress hbm_2kv_peak_vdd ramp_clamp_current} {
        set entry [datasheet::judged_row $data $name]
        list [dict get $entry value] [dict get $entry where] [dict get $entry netlist] [dict get $entry verdict]
    }
} -result {{0.500215 ff_cold schematic met} {1.65883 ff_hot schematic met} {5.34519 {ss_hot hbm_kv=2} schematic met} {0.0023065 ff_hot schematic measured}}

test stack-render-good {the document pairs the tables with the sweep, gives each device's bias and says there is no layout} -body {
    inputs render
    set data [datasheet::load]
    set text [datasheet::render $data abc1234 [datasheet::stack_figures $data]]
    list [string match "Generated by `make datasheet BLOCK=stack_clamp_3v3` with sim/datasheet.tcl from commit abc1234, *" $text] \
        [line_of $text "| tt | 0.50 / 0.50 |*"] \
        [line_of $text "| nbias_ratio | Nbias over VDD*"] \
        [line_of $text "| XMtop | clamp, top |*"] \
        [line_of $text "stack_clamp_3v3 has no layout yet*"] \
        [regexp {faults check passed: caught by spec:sweep_peak_ratio/schematic} $text]
} -result {1 {| tt | 0.50 / 0.50 | 0.511 / 0.511 | 1.493 / 1.495 | 44.7 / 44.6 | 41.5 / 41.5 | +0.08% |} {| nbias_ratio | Nbias over VDD in steady state | at least 0.45 and at most 0.55 | 0.5002 | ff_cold | schematic | 0.04979 (9%) | met | met on the schematic |} {| XMtop | clamp, top | mid, gate_top, VDD, VDD | 1.649 | 1.649 | 1.656 | 1.649 | 1.659 |} {stack_clamp_3v3 has no layout yet. Its sign-off configuration names none, so there is no area to give.} 1}

test stack-render-no-path {the document prints no path of this machine} -body {
    set folder [inputs no_path]
    set data [datasheet::load]
    set text [datasheet::render $data abc1234 [datasheet::stack_figures $data]]
    list [string first $root $text] [string first $folder $text]
} -result {-1 -1}

test stack-fault-missed {a fault the sign-off did not catch is written so} -body {
    set folder [inputs fault_missed]
    put [file join $folder build signoff stack_clamp_3v3 report.json] \
        [report_json [list build/stack_clamp_3v3/stack_clamp_3v3.spice [sha $folder stack_clamp_3v3/stack_clamp_3v3.spice]] fail]
    set data [datasheet::load]
    regexp {faults check did not pass: } [datasheet::render $data abc1234 [datasheet::stack_figures $data]]
} -result 1

# Bias of each device against a hand calculation: the divider's 26 and 26
# segments put Nbias at 3.3 V * 26 / 52 = 1.65 V; mid and the bottom gate
# sit at 1.6 V, so the top clamp has 3.3 - 1.6 = 1.7 V across its gate and
# channel, and the bottom clamp 1.6 V
test stack-bias-hand {the gate oxide and drain-source voltage of every device at one point} -body {
    inputs hand
    set data [datasheet::load]
    set counts [dict get $data engine counts]
    set nbias [expr {3.3 * [dict get $counts divider_lower] / double([dict get $counts divider_upper] + [dict get $counts divider_lower])}]
    set voltages [dict create vdd 3.3 vss 0.0 nbias $nbias mid 1.6 timer 3.3 gate_top 3.3 gate_bottom 1.6 \
        upper1 $nbias upper2 3.3 upper3 $nbias lower1 0.0]
    set biases [datasheet::device_bias [dict get $data mos] $voltages]
    list [format %.3f $nbias] [lmap bias $biases {format "%s %.3f %.3f" {*}$bias}] [lmap value [datasheet::largest_bias $biases] {format %.3f $value}]
} -result {1.650 {{XMtop 1.700 1.700} {XMbottom 1.600 1.600} {XMcap 1.650 0.000} {XMpu1 1.650 1.650} {XMnu1 1.650 0.000} {XMpu2 1.650 0.000} {XMnu2 1.650 1.650} {XMpu3 1.650 1.650} {XMnu3 1.650 0.000} {XMpu4 1.650 0.000} {XMnu4 1.650 1.650} {XMpl1 1.650 1.600} {XMnl1 1.650 0.000} {XMpl2 1.600 0.000} {XMnl2 1.600 1.600} {XMnbias 1.650 0.000}} {1.700 1.700}}

test stack-bias-no-voltage {a device on a net without a voltage fails, naming both} -body {
    failure {datasheet::device_bias {{XMtop {mid gate_top vdd vdd}}} {mid 1.6 vdd 3.3}}
} -result {no voltage of gate_top, a net of XMtop}

# Worst picks, unequal values in both orders
test stack-largest-orders {the largest oxide and drain-source voltages do not hang on the order of the devices} -body {
    set biases {{a 1.0 2.0} {b 1.5 0.5}}
    list [datasheet::largest_bias $biases] [datasheet::largest_bias [lreverse $biases]]
} -result {{1.5 2.0} {1.5 2.0}}

test stack-pick-range-orders {within a range the value nearest either end wins in both orders, and one past an end before any inside} -body {
    set row [row nbias_ratio]
    list [datasheet::pick $row {{a 0.47} {b 0.54}}] [datasheet::pick $row {{b 0.54} {a 0.47}}] \
        [datasheet::pick $row {{a 0.44} {b 0.54}}] [datasheet::pick $row {{b 0.54} {a 0.44}}]
} -result {{0.54 b} {0.54 b} {0.44 a} {0.44 a}}

test stack-pick-max-min-orders {the greatest oxide voltage and the shortest on-time win in both orders} -body {
    set oxide [row oxide_stress]
    set on_time [row on_time]
    list [datasheet::pick $oxide {{a 1.6} {b 1.7}}] [datasheet::pick $oxide {{b 1.7} {a 1.6}}] \
        [datasheet::pick $on_time {{a 1.4} {b 1.9}}] [datasheet::pick $on_time {{b 1.9} {a 1.4}}]
} -result {{1.7 b} {1.7 b} {1.4 a} {1.4 a}}

test stack-pick-none-orders {a row without a limit gives its greatest in both orders} -body {
    set row [row ramp_clamp_current]
    list [datasheet::pick $row {{a 0.0018} {b 0.0023}}] [datasheet::pick $row {{b 0.0023} {a 0.0018}}]
} -result {{0.0023 b} {0.0023 b}}

test stack-corner-edges-orders {the higher of two HBM edges at a corner is its worst, whichever edge comes first} -body {
    set row [row hbm_2kv_peak_vdd]
    set corners {ss_hot {}}
    lmap order {{4.7 5.3} {5.3 4.7}} {
        set values [lmap value $order {dict create row hbm_2kv_peak_vdd where "ss_hot hbm_kv=2" value $value unit V netlist schematic}]
        dict get [datasheet::corner_worsts $values $row $corners] ss_hot
    }
} -result {{5.3 {ss_hot hbm_kv=2}} {5.3 {ss_hot hbm_kv=2}}}

test stack-cross-worst-orders {the worst of make cross does not hang on the order of its runs} -body {
    inputs cross_orders
    set data [datasheet::load]
    set cross [dict get $data cross]
    lmap records [list [dict get $cross records] [lreverse [dict get $cross records]]] {
        set summary [datasheet::stack_cross_summary [dict create records $records] [dict get $data rows]]
        list [dict get $summary nbias_ratio worst] [dict get $summary oxide_stress worst]
    }
} -result {{{0.499507 sf_high_125_3v0} {1.81767 sf_high_125_3v6}} {{0.499507 sf_high_125_3v0} {1.81767 sf_high_125_3v6}}}

# Limits, a value just past and on each
test stack-verdict-nbias {Nbias just outside 0.45 and 0.55 misses, on either end meets} -body {
    set row [row nbias_ratio]
    lmap value {0.4499 0.45 0.55 0.5501} {datasheet::verdict $row $value}
} -result {miss met met miss}

test stack-verdict-oxide {a gate oxide voltage just above 1.98 V misses, on it meets} -body {
    set row [row oxide_stress]
    lmap value {1.9801 1.98 1.9799} {datasheet::verdict $row $value}
} -result {miss met met}

test stack-margin-range {the margin within a range is to the nearer end, negative past it} -body {
    set row [row nbias_ratio]
    lmap value {0.46 0.54 0.56} {
        lassign [datasheet::margin $row $value] margin share
        format "%.3f %.1f" $margin $share
    }
} -result {{0.010 2.2} {0.010 1.8} {-0.010 -1.8}}

test stack-render-past {a device and an Nbias ratio just past their limits are shown as misses} -body {
    inputs past
    set data [datasheet::load]
    set figures [datasheet::stack_figures $data]
    set biases [dict get $figures ff_hot biases]
    lset biases 0 1 1.9801
    dict set figures ff_hot biases $biases
    dict set figures tt nbias_ratio 0.5501
    set lines [datasheet::section_stack_bias $data [dict merge [datasheet::stack_common $data] [dict create waves $figures]]]
    list [line_of [join $lines \n] "| XMtop |*"] [line_of [join $lines \n] "| tt |*"]
} -result {{| XMtop | clamp, top | mid, gate_top, VDD, VDD | 1.649 | 1.649 | 1.656 | 1.649 | 1.980 miss |} {| tt | 3.3 V | 1.651 V | 0.5501 | 0.5002 (schematic) | 1.651 V | 0.5002 | miss |}}

test stack-render-row-past {an oxide voltage just past 1.98 V in the sign-off is shown as a miss} -body {
    set folder [inputs row_past]
    set figures [datasheet::stack_figures [datasheet::load]]
    edit $folder signoff/stack_clamp_3v3/spec/values.csv oxide_stress,ff_hot,1.65883 oxide_stress,ff_hot,1.9801
    edit $folder signoff/stack_clamp_3v3/spec/table.md {| 1.6588 | V | ff_hot | 1.6507 | 1.6588 |} {| 1.9801 | V | ff_hot | 1.6507 | 1.9801 |}
    set text [datasheet::render [datasheet::load] abc1234 $figures]
    list [line_of $text "| oxide_stress | largest*"] [line_of $text "| oxide_stress | at most*"]
} -result {{| oxide_stress | largest gate-source or gate-drain voltage of any device in steady state, 1.8 V devices plus 10% | at most 1.98 V | 1.98 V | ff_hot | schematic | -0.0001 V (-0.0051%) | miss | met on the schematic |} {| oxide_stress | at most 1.98 V | schematic | 1.651 | 1.651 | 1.656 | 1.651 | 1.98 miss |}}

# Missing and garbled inputs
test stack-values-missing {a missing values.csv fails and names it with its maker} -body {
    load_failure values_missing {file delete [file join $folder build signoff stack_clamp_3v3 spec values.csv]}
} -result {no build/signoff/stack_clamp_3v3/spec/values.csv; run signoff run signoff/stack_clamp_3v3.toml first}

test stack-values-no-netlist {a value without its netlist fails} -body {
    load_failure values_no_netlist {edit $folder signoff/stack_clamp_3v3/spec/values.csv nbias_ratio,tt,0.500212,,schematic nbias_ratio,tt,0.500212,,}
} -result {build/signoff/stack_clamp_3v3/spec/values.csv line 17: nbias_ratio at 'tt' names no netlist}

test stack-values-not-number {a value that is not a number fails} -body {
    load_failure values_nan {edit $folder signoff/stack_clamp_3v3/spec/values.csv oxide_stress,tt,1.6507, oxide_stress,tt,nan,}
} -result {build/signoff/stack_clamp_3v3/spec/values.csv line 22: oxide_stress at 'tt' is 'nan', not a number}

test stack-table-disagrees {a worst in table.md that no netlist's values give fails} -body {
    load_failure table_wrong {edit $folder signoff/stack_clamp_3v3/spec/table.md {| 1.6588 | V | ff_hot |} {| 1.7588 | V | ff_hot |}}
} -result {build/signoff/stack_clamp_3v3/spec/values.csv gives 1.65883 as the worst of oxide_stress, build/signoff/stack_clamp_3v3/spec/table.md 1.7588}

test stack-report-missing {a missing engine report fails and names its maker} -body {
    load_failure report_missing {file delete [file join $folder build stack_clamp_3v3 report.md]}
} -result {no build/stack_clamp_3v3/report.md; run make build BLOCKS=stack_clamp_3v3 first}

test stack-no-sweep {a missing sweep file of a corner fails} -body {
    load_failure no_sweep {file delete [file join $folder build signoff stack_clamp_3v3 spec sweep ss_hot sweep.tsv]}
} -result {no build/signoff/stack_clamp_3v3/spec/sweep/ss_hot/sweep.tsv; run signoff run signoff/stack_clamp_3v3.toml first}

test stack-sweep-disagrees {a printed share at the maximum that its sweep file does not give fails} -body {
    load_failure disagrees {edit $folder signoff/stack_clamp_3v3/spec/sweep/tt/command.log {peak_ratio = 0.50} {peak_ratio = 0.55}}
} -result {build/signoff/stack_clamp_3v3/spec/sweep/tt/command.log: peak_ratio does not agree with the sweep file beside it (0.50)}

test stack-sweep-other-vdd {a sweep at another VDD than the engine's clamping drop fails} -body {
    load_failure other_vdd {edit $folder signoff/stack_clamp_3v3/spec/sweep/tt/command.log {sweep_vdd_v = 5.197758488588295} {sweep_vdd_v = 5.0}}
} -result {the sweep at tt ran at vdd_v 5.0, the engine's is 5.197758488588295}

test stack-schematic-changed {a schematic changed since the sign-off run fails} -body {
    string match "build/stack_clamp_3v3/stack_clamp_3v3.spice has changed since the sign-off run of *; run signoff run signoff/stack_clamp_3v3.toml again" \
        [load_failure changed {edit $folder stack_clamp_3v3/stack_clamp_3v3.spice m=208 m=207}]
} -result 1

test stack-bench-changed {a bench other than the one the sign-off read fails} -body {
    set folder [inputs bench_changed]
    put [file join $folder build signoff stack_clamp_3v3 report.json] [report_json [list \
        build/stack_clamp_3v3/stack_clamp_3v3.spice [sha $folder stack_clamp_3v3/stack_clamp_3v3.spice] \
        benches/stack_clamp_3v3/bias.spice [string repeat 0 64]]]
    string match "benches/stack_clamp_3v3/bias.spice has changed since the sign-off run of *" [failure {datasheet::load}]
} -result 1

test stack-signoff-missing {a missing sign-off report fails} -body {
    load_failure no_report {file delete [file join $folder build signoff stack_clamp_3v3 report.json]}
} -result {no build/signoff/stack_clamp_3v3/report.json; run signoff run signoff/stack_clamp_3v3.toml first}

test stack-signoff-garbled {a sign-off report that is not JSON fails} -body {
    string match "build/signoff/stack_clamp_3v3/report.json: not JSON *" \
        [load_failure garbled_report {put [file join $folder build signoff stack_clamp_3v3 report.json] "verdict open\n"}]
} -result 1

test stack-device-extra {a device of the schematic in no part of the table fails} -body {
    set folder [inputs device_extra]
    edit $folder stack_clamp_3v3/stack_clamp_3v3.spice .ends "XMextra mid VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.25\n.ends"
    put [file join $folder build signoff stack_clamp_3v3 report.json] \
        [report_json [list build/stack_clamp_3v3/stack_clamp_3v3.spice [sha $folder stack_clamp_3v3/stack_clamp_3v3.spice]]]
    failure {datasheet::load}
} -result {build/stack_clamp_3v3/stack_clamp_3v3.spice: XMextra belongs to no part of the datasheet's device table}

test stack-device-sizing {a sizing that disagrees with the schematic fails} -body {
    load_failure sizing {edit $folder stack_clamp_3v3/sizing.tcl {clamp {w 4160.0 l 0.25}} {clamp {w 4000.0 l 0.25}}}
} -result {build/stack_clamp_3v3/stack_clamp_3v3.spice gives 4160.0 for the width of the clamp, top device, build/stack_clamp_3v3/sizing.tcl 4000.0}

test stack-cross-missing {missing results of make cross fail and name their maker} -body {
    load_failure cross_missing {file delete [file join $folder build cross_stack_clamp_3v3 results.tsv]}
} -result {no build/cross_stack_clamp_3v3/results.tsv; run make cross BLOCK=stack_clamp_3v3 first}

test stack-cross-garbled {a verdict other than pass, miss or failed fails} -body {
    load_failure cross_garbled {edit $folder cross_stack_clamp_3v3/results.tsv "0.500192\tat least 0.45 and at most 0.55\tpass\n" "0.500192\tat least 0.45 and at most 0.55\tpassed\n"}
} -result "build/cross_stack_clamp_3v3/results.tsv line 2: garbled line 'nbias_ratio\tsf_high_m40_3v0\tnbias_ratio\t0.500192\tat least 0.45 and at most 0.55\tp'"

test stack-cross-other-limit {a run judged against another limit than the locked row fails} -body {
    load_failure cross_limit {edit $folder cross_stack_clamp_3v3/results.tsv {at most 1.98 V} {at most 2.2 V}}
} -result {build/cross_stack_clamp_3v3/results.tsv: oxide_stress at sf_high_m40_3v0 is judged 'at most 2.2 V', the row oxide_stress says 'at most 1.98 V'}

test stack-cross-other-netlist {make cross on another netlist than the sign-off's fails} -body {
    load_failure cross_netlist {edit $folder cross_stack_clamp_3v3/netlist.tsv "sha1\t13da0e3a" "sha1\t03da0e3a"}
} -result {build/cross_stack_clamp_3v3/results.tsv ran on build/stack_clamp_3v3/stack_clamp_3v3.spice (sha1 03da0e3aa2e24c26cf4035a5ea2ffa3a659b1012), not on the netlist of the sign-off (sha1 13da0e3aa2e24c26cf4035a5ea2ffa3a659b1012); run make cross BLOCK=stack_clamp_3v3 again}

test stack-config-garbled {a layout of the sign-off configuration that is no string fails} -body {
    inputs config_garbled config_garbled.toml
    failure {datasheet::load}
} -result {tests/cases/stack_datasheet/config_garbled.toml: cannot read the layout 'build/layout/stack_clamp_3v3.mag'}

# Once the configuration names a layout, the layout is an input
test stack-layout-required {a named layout that is not built fails and names it} -body {
    inputs layout_required config_layout.toml
    failure {datasheet::load}
} -result {no build/layout/stack_clamp_3v3.mag; run make build BLOCKS=stack_clamp_3v3 first}

test stack-layout-extracted-required {a named layout without the sign-off's extraction fails} -body {
    set folder [inputs extracted_required config_layout.toml]
    put [file join $folder build layout stack_clamp_3v3.mag] "magic\n"
    failure {datasheet::load}
} -result {no build/signoff/stack_clamp_3v3/netlists/stack_clamp_3v3.spice; run signoff run signoff/stack_clamp_3v3.toml first}

# The inputs of a sign-off on the layout: an extracted netlist whose nets
# carry labels, values on the layout, runs and make cross on that netlist,
# and the tiler's area in the engine's report
proc layout_inputs {name} {
    set folder [inputs $name config_layout.toml]
    set build [file join $folder build]
    put [file join $build layout stack_clamp_3v3.mag] "magic\n"
    set text [read_file [file join $build stack_clamp_3v3 stack_clamp_3v3.spice]]
    set index 0
    foreach net {mid gate_top gate_bottom timer nbias upper1 upper2 upper3 lower1} {
        incr index
        set text [regsub -all "(\[ \])${net}(\[ \n\])" $text "\\1${net}__label$index\\2"]
        set text [regsub -all "(\[ \])${net}(\[ \n\])" $text "\\1${net}__label$index\\2"]
    }
    set extracted [file join $build signoff stack_clamp_3v3 netlists stack_clamp_3v3.spice]
    put $extracted $text
    set sha1 [sha1::sha1 -hex -file $extracted]
    foreach file [glob [file join $build datasheet_stack_clamp_3v3 run * figures.tsv]] {
        set text [regsub {sha1\t\S+} [read_file $file] "sha1\t$sha1"]
        put $file [regsub {netlist\t\S+} $text "netlist\tbuild/signoff/stack_clamp_3v3/netlists/stack_clamp_3v3.spice"]
    }
    set file [file join $build cross_stack_clamp_3v3 netlist.tsv]
    put $file [regsub {sha1\t\S+} [read_file $file] "sha1\t$sha1"]
    set file [file join $build signoff stack_clamp_3v3 spec values.csv]
    put $file [string map {,schematic\n ,layout\n} [read_file $file]]
    set file [file join $build stack_clamp_3v3 report.md]
    put $file "[read_file $file]\n## Layout\n\n| figure | tiled | limit |\n|---|---|---|\n| cell area, 150.00 um x 120.00 um with 2 clamp rows | 18000 um2 | at most 30000 um2 (area row) |\n"
    put [file join $build signoff stack_clamp_3v3 report.json] [report_json [list \
        build/stack_clamp_3v3/stack_clamp_3v3.spice [sha $folder stack_clamp_3v3/stack_clamp_3v3.spice] \
        build/layout/stack_clamp_3v3.mag [sha $folder layout/stack_clamp_3v3.mag]]]
    return $folder
}

test stack-layout-present {with a layout the figures, bias runs and nets are of the extracted netlist and the area is given} -body {
    layout_inputs layout_present
    set data [datasheet::load]
    set text [datasheet::render $data abc1234 [datasheet::stack_figures $data]]
    list [dict get $data netlist_name] [line_of $text "| oxide_stress | at most*"] [line_of $text "| nbias | labelled inner net |*"] \
        [string match "The tiled block measures 150.00 um x 120.00 um with 2 clamp rows, 18000 um2 (the engine's report, section Layout, of *)." [line_of $text "The tiled block measures*"]] \
        [string match "*build/signoff/stack_clamp_3v3/netlists/stack_clamp_3v3.spice (sha1 *" [line_of $text "For the figures below*"]]
} -result {extracted {| oxide_stress | at most 1.98 V | layout | 1.651 | 1.651 | 1.656 | 1.651 | 1.659 |} {| nbias | labelled inner net | half the rail from the divider: timer capacitor, upper chain nfet sources, lower predriver input, tie from mid, Nbias capacitor |} 1 1}

test stack-layout-unlabelled {an extracted netlist without a label of an inner net the bias bench reads fails} -body {
    set folder [layout_inputs layout_unlabelled]
    edit $folder signoff/stack_clamp_3v3/netlists/stack_clamp_3v3.spice lower1__label9 lower1_x
    failure {datasheet::load}
} -result {build/signoff/stack_clamp_3v3/netlists/stack_clamp_3v3.spice has no label of the net lower1}

# Bias runs
test stack-run-missing {the document cannot be written without the run of a corner} -body {
    set folder [inputs run_missing]
    file delete [file join $folder build datasheet_stack_clamp_3v3 run bias_ss_hot figures.tsv]
    string map [list $folder FOLDER] [failure {datasheet::stack_figures [datasheet::load]}]
} -result {no FOLDER/build/datasheet_stack_clamp_3v3/run/bias_ss_hot/figures.tsv; the waveform run bias_ss_hot did not finish}

test stack-run-garbled {a node voltage that is not a number fails} -body {
    set folder [inputs run_garbled]
    edit $folder datasheet_stack_clamp_3v3/run/bias_tt/figures.tsv "v_mid\t1.65053" "v_mid\t1.65O53"
    string map [list $folder FOLDER] [failure {datasheet::stack_figures [datasheet::load]}]
} -result {FOLDER/build/datasheet_stack_clamp_3v3/run/bias_tt/figures.tsv: v_mid is '1.65O53', not a number}

test stack-run-other-netlist {a run on another netlist than the sign-off's fails} -body {
    set folder [inputs run_netlist]
    edit $folder datasheet_stack_clamp_3v3/run/bias_ff_hot/figures.tsv "sha1\t13da0e3a" "sha1\t03da0e3a"
    failure {datasheet::stack_figures [datasheet::load]}
} -result {the run bias_ff_hot was made on another netlist (sha1 03da0e3aa2e24c26cf4035a5ea2ffa3a659b1012) than the sign-off's (sha1 13da0e3aa2e24c26cf4035a5ea2ffa3a659b1012); run make datasheet again}

test stack-run-bench-lines {a run whose largest device voltage is not the bench's own fails, since the bench's device lines and the schematic differ} -body {
    set folder [inputs run_lines]
    edit $folder datasheet_stack_clamp_3v3/run/bias_tt/figures.tsv "v_gate_top\t3.3" "v_gate_top\t3.4"
    failure {datasheet::stack_figures [datasheet::load]}
} -result {at tt the devices of build/stack_clamp_3v3/stack_clamp_3v3.spice give 1.74947 V, the bias bench's oxide_max_v 1.6507 V; its device lines and the schematic differ}

test stack-run-signoff {a run whose Nbias ratio is not the sign-off's at its corner fails} -body {
    set folder [inputs run_signoff]
    edit $folder datasheet_stack_clamp_3v3/run/bias_ss_hot/figures.tsv "nbias_ratio\t0.499978" "nbias_ratio\t0.500024"
    failure {datasheet::stack_figures [datasheet::load]}
} -result {at ss_hot the run bias_ss_hot gives nbias_ratio 0.500024, the sign-off 0.499978 on the same netlist}

test stack-run-unknown {an unknown run fails before anything runs} -body {
    failure {datasheet::bias_corner bias_nokit {tt {} ss_hot {}}}
} -result {unknown run 'bias_nokit', expected one of bias_tt, bias_ss_hot}

test stack-run-deck {the derived bias deck prints every net the bench reads before its control block ends} -body {
    set folder [makeDirectory stack_deck]
    set bench [file join $root benches stack_clamp_3v3 bias.spice]
    set nets [datasheet::bench_nets $bench]
    set lines [split [datasheet::read_text [datasheet::derive_deck $bench [file join $folder deck.spice] [datasheet::bias_edits $nets]]] \n]
    set end [lsearch -exact $lines .endc]
    list $nets [lrange $lines [expr {$end - 2}] $end] [llength [lsearch -all $lines {set num_threads=1}]]
} -result {{vdd vss mid timer nbias gate_top gate_bottom upper1 upper2 upper3 lower1} {{echo "v_upper3 = $&v_upper3"} {echo "v_lower1 = $&v_lower1"} .endc} 1}

test stack-run-tt {one bias run at tt on the good schematic takes the kit's compatibility mode and gives the sign-off's Nbias ratio} -body {
    set folder [inputs run_tt]
    file delete [file join $folder build datasheet_stack_clamp_3v3 run bias_tt figures.tsv]
    datasheet::run_bias bias_tt
    set run [datasheet::read_wave bias_tt]
    list [dict get $run nbias_ratio] [dict get $run oxide_max_v] [dict get $run v_nbias]
} -result {0.500212 1.6507 1.6507}

test stack-unknown-block {an unknown block is refused by name} -body {
    set message [failure {datasheet::use_block nokit}]
    datasheet::use_block stack_clamp_3v3
    set message
} -result {unknown block 'nokit', expected one of clamp_1v2, clamp_3v3, stack_clamp_3v3}

cleanupTests
