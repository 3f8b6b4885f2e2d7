# The engine's steps for stack_clamp_3v3: specification, stack current,
# length, stages, bias, standby, closing rounds and netlist
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set stack_spec [file join $root spec stack_clamp_3v3.tcl]
set cases [file join $root tests cases stack]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value, expected $expected within [expr {$tolerance * 100}]%"
}

proc spec_with {args} {
    set spec [clampsize::read_dict_file $::stack_spec]
    foreach {path value} $args {
        dict set spec {*}[split $path .] $value
    }
    return $spec
}

proc spec_error {spec} {
    if {[catch {clampsize::check_spec $spec} message]} {
        return $message
    }
    return accepted
}

proc checked {args} {
    return [clampsize::check_spec [spec_with {*}$args]]
}

# Specification

test stack-spec {spec/stack_clamp_3v3.tcl is read and checked} -body {
    set spec [clampsize::read_spec $stack_spec]
    list [dict get $spec block] [dict get $spec topology] [dict get $spec vdd] [dict get $spec hbm_rows] \
        [dict get $spec nbias_ratio] [dict get $spec oxide_max_v] [dict get $spec standby_max_ua] \
        [dict get $spec on_time_min_us] [dict get $spec hbm inductance_uh]
} -result {stack_clamp_3v3 stack 3.3 {hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 6.0}} {min 0.45 max 0.55} 1.98 5.0 1.0 {7.5 1.5}}

test stack-spec-missing {a missing key of the stack is named} -body {
    set spec [spec_with]
    dict unset spec nbias_ratio max
    spec_error $spec
} -result {spec: missing key nbias_ratio.max}

test stack-spec-missing-margin {a missing margin of the stack is named} -body {
    set spec [spec_with]
    dict unset spec margins nbias_rise
    spec_error $spec
} -result {spec: missing key margins.nbias_rise}

test stack-spec-garbled {a garbled oxide limit is named} -body {
    spec_error [spec_with oxide_max_v 1,98]
} -result {spec: oxide_max_v: expected a number, got '1,98'}

test stack-spec-garbled-ratio {a ratio given as a percentage is refused} -body {
    spec_error [spec_with nbias_ratio.min 45%]
} -result {spec: nbias_ratio.min: expected a number, got '45%'}

test stack-spec-block1-key {a key of block 1's topology is unknown to the stack} -body {
    spec_error [spec_with leak_ua 1.0]
} -result {spec: leak_ua: unknown key}

test stack-spec-no-topology {a specification without a topology is refused} -body {
    set spec [spec_with]
    dict unset spec topology
    spec_error $spec
} -result {spec: missing key topology}

test stack-spec-unknown-topology {an unknown topology is refused} -body {
    spec_error [spec_with topology ring]
} -result {spec: topology: 'ring' is not a topology; the engine knows single, stack}

test stack-spec-wrong-keys {block 1's specification marked as a stack misses the stack's keys} -body {
    set spec [clampsize::read_dict_file [file join $root spec clamp_1v2.tcl]]
    dict set spec topology stack
    spec_error $spec
} -result {spec: leak_ua: unknown key}

test stack-spec-ratio-order {an Nbias window with min above max is refused} -body {
    spec_error [spec_with nbias_ratio {min 0.55 max 0.45}]
} -result {spec: nbias_ratio: min 0.55 must lie below max 0.45}

test stack-spec-ratio-bound {a ratio of 1 is refused} -body {
    spec_error [spec_with nbias_ratio.max 1.0]
} -result {spec: nbias_ratio.max: 1.0 is out of range (it must be < 1)}

# Half of 3.96 V is 1.98 V, the most that an oxide may see; half of
# 3.98 V is 1.99 V, which no divider can keep within the limit
test stack-spec-oxide-at-limit {an oxide limit of half the supply is taken} -body {
    spec_error [spec_with vdd 3.96]
} -result accepted

test stack-spec-oxide-past-limit {a supply whose half is 1.99 V is refused against 1.98 V} -body {
    spec_error [spec_with vdd 3.98]
} -result {spec: oxide_max_v: 1.98 V lies below the 1.990 V that an Nbias within its ratio leaves at best}

test stack-spec-shares {standby shares of more than the whole target are refused} -body {
    spec_error [spec_with margins.clamp_standby 0.3]
} -result {spec: margins: clamp_standby and divider_standby take 1.1 of the standby target together, more than all of it}

test stack-spec-cli {the front end exits 1 and names a garbled key of the stack} -body {
    set path [makeFile [spec_with oxide_max_v 1,98] garbled_stack.tcl]
    set status [catch {exec tclsh [file join $root bin clampsize] $path --out [makeDirectory garbled_stack]} message]
    list $status [string match "*oxide_max_v: expected a number, got '1,98'*" $message]
} -result {1 1}

# Synthetic tables
# Every corner: the clamp pfet carries a x vgs x vds per um (a = 2e-5,
# 1.5e-5, 1e-5 and 5e-6 A/V2 at l 0.15, 0.18, 0.25 and 0.5), which
# bilinear interpolation gives exactly; its off current is 1 nA/um,
# 0.1 nA/um, 1 pA/um and 1 pA/um, its gate 2 fF/um; the chain nfet carries 1e-4 x vgs x vds; the chain devices are
# off at 1 pA/um; cap_unit and pcap_unit are a flat 1 pF; the first stages
# switch at 0.6 and 1.2 V (upper) and 0.7 and 1.4 V (lower) on 1.65 and
# 3.3 V; segments are 40, 50 and 60 kOhm at res low, nom and high.
# Overrides are corner -> table -> column -> value (or l -> value for a
# summary column).
proc write_tsv {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# synthetic table of tests/stack.test"
    puts $channel [join $header \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}

proc override {overrides corner table column default} {
    if {[dict exists $overrides $corner $table $column]} {
        return [dict get $overrides $corner $table $column]
    }
    return $default
}

proc stack_tables {name {overrides {}}} {
    set folder [makeDirectory $name]
    foreach corner [clampsize::table_corners] {
        set here [file join $folder $corner]
        set rows {}
        foreach {l a} {0.15 2e-5 0.18 1.5e-5 0.25 1e-5 0.5 5e-6} {
            foreach vgs {0 6} {
                foreach vds {0 6} {
                    lappend rows [list $l $vgs $vds [expr {$a * $vgs * $vds}]]
                }
            }
        }
        write_tsv [file join $here stack_clamp.tsv] {l vgs vds id_per_um} $rows
        set rows {}
        foreach vgs {0 6} {
            foreach vds {0 6} {
                lappend rows [list 0.25 $vgs $vds [expr {1e-4 * $vgs * $vds}]]
            }
        }
        write_tsv [file join $here stack_nfet.tsv] {l vgs vds id_per_um} $rows
        set ioff [dict merge {0.15 1e-9 0.18 1e-10 0.25 1e-12 0.5 1e-12} \
            [override $overrides $corner stack_clamp ioff {}]]
        set cgg [override $overrides $corner stack_clamp cgg 2e-15]
        write_tsv [file join $here stack_clamp_summary.tsv] {l vth ioff_per_um cgg_per_um} \
            [lmap l {0.15 0.18 0.25 0.5} {list $l 0.9 [dict get $ioff $l] $cgg}]
        foreach {key l} {stack_nfet 0.25 stack_pfet 0.25 weak_nfet 1.0 weak_pfet 1.0} {
            write_tsv [file join $here ${key}_summary.tsv] {l vth ioff_per_um cgg_per_um} \
                [list [list $l 0.6 [override $overrides $corner chain ioff 1e-12] 2e-15]]
        }
        set flat [override $overrides $corner capacitor c 1e-12]
        write_tsv [file join $here capacitor.tsv] {vg c_farad} [list [list 0 $flat] [list 1.2 $flat]]
        write_tsv [file join $here pcap.tsv] {vwg c_farad} {{0 1e-12} {3.3 1e-12}}
        write_tsv [file join $here stack_inverter.tsv] {stage supply vm} [list \
            {upper_first 1.65 0.6} {upper_first 3.3 1.2} \
            {lower_first 1.65 0.7} [list lower_first 3.3 [override $overrides $corner lower_first vm 1.4]]]
    }
    set rows {}
    foreach {res r} {low 40000 nom 50000 high 60000} {
        foreach temp {-40 27 125} {
            lappend rows [list $res $temp $r]
        }
    }
    write_tsv [file join $folder rescap resistor.tsv] {res temp r_ohm} $rows
    return $folder
}

proc with_tables {folder script} {
    set saved [clampsize::use_tables]
    clampsize::use_tables $folder
    set status [catch {uplevel 1 $script} result options]
    clampsize::use_tables $saved
    return -options $options $result
}

# Stack current
# With a x vgs x vds in both devices and both gates on VSS, equal widths
# give drop (drop - mid) = mid^2, so mid = drop (sqrt 5 - 1) / 2 and the
# current a mid^2; a bottom device twice as wide puts mid at drop / 2.
test stack-current-equal {equal widths against the closed form} -body {
    with_tables [stack_tables current_equal] {
        lassign [clampsize::stack_current tt_27 0.25 5.0] current mid
    }
    set expected [expr {5.0 * (sqrt(5.0) - 1) / 2}]
    list [near $mid $expected 1e-9] [near $current [expr {1e-5 * $expected * $expected}] 1e-9]
} -result {near near}

test stack-current-unequal {a bottom device twice as wide against the closed form} -body {
    with_tables [stack_tables current_unequal] {
        lassign [clampsize::stack_current tt_27 0.25 5.0 1.0 2.0] current mid
    }
    list [near $mid 2.5 1e-9] [near $current [expr {1e-5 * 5.0 * 2.5}] 1e-9]
} -result {near near}

test stack-current-no-drop {a drop of 0 V is refused} -body {
    catch {clampsize::stack_current tt_27 0.25 0} message
    set message
} -result {sizing: stack current: a drop of '0' V}

# The solve on the real table of tt_27 against an ngspice op of two 20 um
# pfets at l 0.25 with their gates on VSS, at equal widths and with the
# bottom device twice as wide
proc real_stack_table {} {
    global root real_stack
    if {![info exists real_stack]} {
        set real_stack [makeDirectory real_stack]
        exec [info nameofexecutable] [file join $root sim table.tcl] tt_27 stack_clamp \
            [file join $real_stack tt_27 stack_clamp.tsv] [file join $real_stack run] 2>@1
    }
    return $real_stack
}

proc stack_op {name drop top bottom} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "two clamp pfets of stack_clamp_3v3 at one point" \
        [clampsize::model_header tt nom nom 27] \
        "Vdd vdd 0 $drop" "Vsense vdd top 0" \
        "Xtop mid 0 top top sky130_fd_pr__pfet_01v8 w=$top l=0.25" \
        "Xbottom 0 0 mid mid sky130_fd_pr__pfet_01v8 w=$bottom l=0.25" \
        ".control" "set num_threads=1" "op" "let stack_a = i(vsense)" "let mid_v = v(mid)" \
        {echo "stack_a = $&stack_a"} {echo "mid_v = $&mid_v"} ".endc" ".end"] \n]
    close $channel
    exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} ngspice $folder
    return [clampsize::bench_result $folder {stack_a mid_v}]
}

test stack-current-op {the mid solve on the tables against an ngspice op at 5 V, equal widths} -body {
    set op [stack_op stack_op_equal 5.0 20 20]
    with_tables [real_stack_table] {
        lassign [clampsize::stack_current tt_27 0.25 5.0 20 20] current mid
    }
    list [near $current [dict get $op stack_a] 0.02] [expr {abs($mid - [dict get $op mid_v]) < 0.02}]
} -result {near 1}

test stack-current-op-unequal {the same with the bottom device twice as wide} -body {
    set op [stack_op stack_op_unequal 5.0 20 40]
    with_tables [real_stack_table] {
        lassign [clampsize::stack_current tt_27 0.25 5.0 20 40] current mid
    }
    list [near $current [dict get $op stack_a] 0.02] [expr {abs($mid - [dict get $op mid_v]) < 0.02}]
} -result {near 1}

# Clamp length and width
# Without a bus, 2 kV at 1.5 uH (1.2975 A) at 5.4 V needs a mid of 3.3373 V
# and 1.1138e-4 A/um at l 0.25: 11,650 um, 292 leaves of 40 um, which leak
# 11.7 nA at 1 pA/um. At l 0.15 the clamp is half as wide and leaks 5.8 uA,
# at l 0.18 it takes 195 leaves and leaks 0.78 uA, more than 0.5 uA.
proc stack_clamp_spec {args} {
    return [checked bus.wiring_ohm 0 bus.leaf_ohm 0 {*}$args]
}

test stack-width {the widest row and edge at l 0.25, without a bus} -body {
    with_tables [stack_tables width] {
        set clamp [clampsize::stack_clamp_rows [stack_clamp_spec] 0.25]
    }
    list [dict get $clamp leaves] [dict get $clamp inductance_uh] [format %.4f [dict get $clamp drop]]
} -result {292 1.5 5.4000}

test stack-length {the shortest length within the clamp's share of standby} -body {
    with_tables [stack_tables length] {
        set clamp [clampsize::stack_length [stack_clamp_spec]]
    }
    list [dict get $clamp l] [dict get $clamp leaves] [format %.4g [dict get $clamp leak]] \
        [lmap entry [dict get $clamp tried] {dict get $entry l}]
} -result {0.25 292 1.168e-08 {0.15 0.18 0.25}}

# The worst corner's off current decides, early or late in the corner order
test stack-length-worst-first {the leakiest corner is found when it comes first} -body {
    with_tables [stack_tables length_first {tt_m40 {stack_clamp {ioff {0.25 3e-12}}}}] {
        set clamp [clampsize::stack_length [stack_clamp_spec]]
    }
    list [dict get $clamp leak_corner] [format %.4g [dict get $clamp leak]]
} -result {tt_m40 3.504e-08}

test stack-length-worst-last {the leakiest corner is found when it comes last} -body {
    with_tables [stack_tables length_last {fs_125 {stack_clamp {ioff {0.25 3e-12}}}}] {
        set clamp [clampsize::stack_length [stack_clamp_spec]]
    }
    list [dict get $clamp leak_corner] [format %.4g [dict get $clamp leak]]
} -result {fs_125 3.504e-08}

# The budget is 5 uA x 0.5 x the clamp's share; 11.68 nA is 0.004672 of
# 2.5 uA
test stack-length-at-budget {a budget just above the leak of l 0.25 takes it} -body {
    with_tables [stack_tables length_budget] {
        set clamp [clampsize::stack_length [stack_clamp_spec margins.clamp_standby 0.00468]]
    }
    dict get $clamp l
} -result 0.25

test stack-length-past-budget {a budget just below it leaves no length} -body {
    with_tables [stack_tables length_none] {
        catch {clampsize::stack_length [stack_clamp_spec margins.clamp_standby 0.00467]} message
    }
    set message
} -result {sizing: no clamp length leaks within 1.17e-08 A of standby (0.15 um: 5.84e-06 A at tt_m40, 0.18 um: 7.8e-07 A at tt_m40, 0.25 um: 1.17e-08 A at tt_m40, 0.5 um: 2.33e-08 A at tt_m40)}

# Last stages: 292 leaves at 2 fF/um are 23.36 pF. The rail climbs to
# 5.4 V in 1.5 uH / 1.5 kOhm = 1 ns, so the upper stage sinks 126.1 mA at
# 1e-4 x 3.3 x 1.65 A/um (232 um, 47 units of 5 um) and the lower one
# 63.07 mA at 1e-4 x 1.65 x 0.825 A/um (463 um, 47 units of 10 um)
test stack-stages {last stages from the gate's coupling current, the others tapered by 4} -body {
    with_tables [stack_tables stages] {
        set stages [clampsize::stack_stages [checked] 0.25 292]
    }
    list [dict get $stages upper_inv] [dict get $stages lower_first] [dict get $stages lower_inv] \
        [format %.4g [dict get $stages slew]]
} -result {{3 12 47} 12 47 5.4e+09}

test stack-stages-no-inductance {an edge without inductance leaves no slew to size the stages for} -body {
    catch {clampsize::stack_slew [checked hbm.inductance_uh {7.5 0}]} message
    set message
} -result {sizing: the stack's last stages are sized against the rise of the fastest HBM edge, and an edge without inductance has none}

# nbias rise: 0.6 of the lower first stage's least threshold on 3.3 V
test nbias-rise-first {the lowest threshold is found when it comes first} -body {
    with_tables [stack_tables rise_first {tt_m40 {lower_first {vm 1.0}}}] {
        clampsize::nbias_rise [checked]
    }
} -result {0.6 1.0 tt_m40}

test nbias-rise-last {the lowest threshold is found when it comes last} -body {
    with_tables [stack_tables rise_last {fs_125 {lower_first {vm 1.0}}}] {
        clampsize::nbias_rise [checked]
    }
} -result {0.6 1.0 fs_125}

# Divider: 2.5 uA x 0.8 with 40 kOhm x 0.7953 (res low at 125 C from the
# model card) takes 3.3 / (2 x 2 uA x 31.81 kOhm) = 25.93, 26 segments
test stack-divider {the divider halves from their share of standby at res low and 125 C} -body {
    with_tables [stack_tables divider] {
        set divider [clampsize::stack_divider [checked]]
    }
    list [dict get $divider upper] [dict get $divider lower] [dict get $divider tie] [dict get $divider temp] \
        [format %.4g [dict get $divider current]]
} -result {26 26 26 125 1.996e-06}

set small [clampsize::read_dict_file [file join $cases counts_small.tcl]]
set sized {cell stack_clamp_3v3 stack_finger 100 stack_l 0.25 res_segment 50 pcap_unit 6 upper_first 1
    upper_inv {2 8 30} lower_first 6 lower_inv 25 divider_upper 26 divider_lower 26 tie_segment 26 cap_unit 100}

# Nbias capacitor: 4,000 um at 2 fF/um (3 fF/um at one corner) across
# 3.3 V, and 1.3 us x 3.3 V over 26, 26 and 50 segments of 31.81 kOhm,
# within 0.84 V of a flat 1 pF (0.6 pF at one corner)
proc nbias_units {cgg unit} {
    set segment [expr {40000 * [clampsize::resistor_temperature_factor low 125]}]
    set gate [expr {4000 * $cgg * 3.3}]
    set feed [expr {1.3e-6 * 3.3 * (2.0 / (26 * $segment) + 1.0 / (50 * $segment))}]
    return [expr {int(ceil(($gate + $feed) / ($unit * 0.84)))}]
}

test nbias-cap {nbias capacitor units against a hand sum} -body {
    with_tables [stack_tables nbias] {
        set nbias [clampsize::stack_nbias_cap [checked] $sized 0.84]
    }
    expr {[dict get $nbias units] == [nbias_units 2e-15 1e-12] ? "equal" : "[dict get $nbias units], expected [nbias_units 2e-15 1e-12]"}
} -result equal

test nbias-cap-worst-first {the greatest gate and the least unit are found when they come first} -body {
    with_tables [stack_tables nbias_first {tt_m40 {stack_clamp {cgg 3e-15} capacitor {c 0.6e-12}}}] {
        set nbias [clampsize::stack_nbias_cap [checked] $sized 0.84]
    }
    list [expr {[dict get $nbias units] == [nbias_units 3e-15 0.6e-12]}] \
        [dict get $nbias cgg_corner] [dict get $nbias unit_corner]
} -result {1 tt_m40 tt_m40}

test nbias-cap-worst-last {the same when they come last} -body {
    with_tables [stack_tables nbias_last {fs_125 {stack_clamp {cgg 3e-15} capacitor {c 0.6e-12}}}] {
        set nbias [clampsize::stack_nbias_cap [checked] $sized 0.84]
    }
    list [expr {[dict get $nbias units] == [nbias_units 3e-15 0.6e-12]}] \
        [dict get $nbias cgg_corner] [dict get $nbias unit_corner]
} -result {1 fs_125 fs_125}

# The lift that the on-time prediction takes: 4,000 um at 2 fF/um across
# 3.3 V is 26.4 pC, which lifts 100 flat 1 pF units by 0.264 V and would
# lift 10 of them past the table's 1.2 V
test nbias-lift {the top gate's charge lifts nbias by Q / C} -body {
    with_tables [stack_tables lift] {
        format %.6f [clampsize::nbias_lift [checked] $sized tt_27]
    }
} -result 0.264000

test nbias-lift-past-table {a lift past the capacitor table is refused} -body {
    with_tables [stack_tables lift_past] {
        catch {clampsize::nbias_lift [checked] [dict replace $sized cap_unit 10] tt_27} message
    }
    string match "sizing: the top gate's charge would lift nbias past the 1.2 V of *capacitor.tsv" $message
} -result 1

# Standby of the small counts at 1 pA/um everywhere, at 27 C: the divider
# 3.3 V / (4 x 40 kOhm), 80 um of clamp, the upper chain's off devices
# (1 + 5 + 10 + 20 um) and the lower chain's (10 + 30 um)
test stack-standby-sum {standby current against a hand sum} -body {
    with_tables [stack_tables standby] {
        set standby [clampsize::stack_standby [checked] $small tt_27]
    }
    set segment [expr {40000 * [clampsize::resistor_temperature_factor low 27]}]
    near $standby [expr {3.3 / (4 * $segment) + (80 + 36 + 40) * 1e-12}] 1e-9
} -result near

# 4,000 um of clamp at 1 nA/um adds 4 uA at one corner, more than the
# divider's hot gain over -40 C, so that corner leads whatever its
# temperature; the limit is raised to take it
proc standby_at {name overrides} {
    with_tables [stack_tables $name $overrides] {
        return [clampsize::check_stack_standby [checked standby_max_ua 20] $::sized]
    }
}

test stack-standby-worst-first {the worst standby corner is found when it comes first} -body {
    lindex [standby_at standby_first {tt_m40 {stack_clamp {ioff {0.25 1e-9}}}}] 1
} -result tt_m40

test stack-standby-worst-last {the worst standby corner is found when it comes last} -body {
    lindex [standby_at standby_last {fs_125 {stack_clamp {ioff {0.25 1e-9}}}}] 1
} -result fs_125

test stack-standby-limits {a standby limit just above the worst corner passes and just below fails} -body {
    with_tables [stack_tables standby_limit] {
        lassign [clampsize::check_stack_standby [checked] $sized] standby corner
        set limit [expr {$standby * 1e6 / 0.5}]
        set above [catch {clampsize::check_stack_standby [checked standby_max_ua [expr {$limit * 1.0001}]] $sized}]
        set below [catch {clampsize::check_stack_standby [checked standby_max_ua [expr {$limit * 0.9999}]] $sized} message]
    }
    list $above $below [string match "sizing: standby current * A at * exceeds *" $message]
} -result {0 1 1}

# Nbias: the divider's ratio within 0.45 to 0.55, with no leak into nbias
proc bias_of {name upper lower {overrides {}}} {
    set counts [dict replace $::sized divider_upper $upper divider_lower $lower]
    set quiet [dict create]
    foreach corner [clampsize::table_corners] {
        dict set quiet $corner chain ioff 0
    }
    with_tables [stack_tables $name [dict merge $quiet $overrides]] {
        set status [catch {clampsize::check_bias [checked] $counts} result]
    }
    if {$status} {
        return $result
    }
    return [list [format %.4f [dict get $result ratio]] [format %.4f [dict get $result oxide]]]
}

test bias-low-past {a divider of 14 over 11 segments, 0.44 of VDD, is refused} -body {
    bias_of bias_044 14 11
} -result {sizing: the divider of 14 and 11 segments holds Nbias at 0.4400 of VDD, outside 0.45 to 0.55}

test bias-low-at {a divider of 11 over 9 segments, 0.45 of VDD, is taken} -body {
    bias_of bias_045 11 9
} -result {0.4500 1.8150}

test bias-high-past {a divider of 11 over 14 segments, 0.56 of VDD, is refused} -body {
    bias_of bias_056 11 14
} -result {sizing: the divider of 11 and 14 segments holds Nbias at 0.5600 of VDD, outside 0.45 to 0.55}

test bias-high-at {a divider of 9 over 11 segments, 0.55 of VDD, is taken} -body {
    bias_of bias_055 9 11
} -result {0.5500 1.8150}

# The upper chain's leak lifts nbias by I x R/2 at the worst corner: the
# off devices of the sized chain are 1 + 10 + 40 + 150 um, 20.1 nA at
# 0.1 nA/um, into 26 segments of 60 kOhm each way, with the model card's
# temperature factor of res high
proc leaky {corner} {
    return [dict create $corner {chain {ioff 1e-10}}]
}

proc lifted {corner} {
    set segment [expr {60000 * [clampsize::resistor_temperature_factor high [clampsize::corner_temperature $corner]]}]
    return [format %.6f [expr {0.5 + 201e-10 * 26 * $segment / 2 / 3.3}]]
}

test bias-leak-first {the leakiest corner lifts nbias, found when it comes first} -body {
    with_tables [stack_tables leak_first [leaky tt_m40]] {
        set bias [clampsize::check_bias [checked] $sized]
    }
    list [dict get $bias greatest_corner] [format %.6f [dict get $bias greatest]]
} -result [list tt_m40 [lifted tt_m40]]

test bias-leak-last {the leakiest corner lifts nbias, found when it comes last} -body {
    with_tables [stack_tables leak_last [leaky fs_125]] {
        set bias [clampsize::check_bias [checked] $sized]
    }
    list [dict get $bias greatest_corner] [format %.6f [dict get $bias greatest]]
} -result [list fs_125 [lifted fs_125]]

test bias-leak-past {a leak that lifts a 0.55 divider past its window is refused} -body {
    set overrides [dict create]
    foreach corner [clampsize::table_corners] {
        dict set overrides $corner chain ioff 0
    }
    dict set overrides sf_27 chain ioff 1e-10
    bias_of bias_leak 9 11 $overrides
} -result {sizing: Nbias sits at 0.5518 of VDD at sf_27 with the leak of the upper chain, outside 0.45 to 0.55}

test oxide-at-limit {1.98 V across an oxide is taken} -body {
    clampsize::check_oxide [checked] 1.98
} -result 1.98

test oxide-past-limit {1.99 V across an oxide is refused} -body {
    catch {clampsize::check_oxide [checked] 1.99} message
    set message
} -result {sizing: 1.990 V across an oxide in steady state exceeds 1.98 V}

test oxide-garbled {an oxide figure that is no number is refused} -body {
    catch {clampsize::check_oxide [checked] nan} message
    set message
} -result {sizing: oxide voltage 'nan' is no number}

# First stage thresholds between the tabulated supplies
test stage-threshold {the threshold is linear in the supply between the rows} -body {
    with_tables [stack_tables threshold] {
        list [format %.6f [clampsize::stage_threshold tt_27 upper_first 2.475]] \
            [format %.6f [clampsize::stage_threshold tt_27 lower_first 3.3]]
    }
} -result {0.900000 1.400000}

test stage-threshold-outside {a supply past the table is refused} -body {
    with_tables [stack_tables threshold_outside] {
        catch {clampsize::stage_threshold tt_27 upper_first 3.4} message
    }
    string match "tables: *stack_inverter.tsv: supply 3.4 is outside the table (1.65 to 3.3)" $message
} -result 1

test stage-threshold-unknown {a stage the table does not have is refused} -body {
    with_tables [stack_tables threshold_unknown] {
        catch {clampsize::stage_threshold tt_27 middle 3.3} message
    }
    string match "tables: *stack_inverter.tsv: no stage middle; the table has lower_first upper_first" $message
} -result 1

# Tables as sim/table.tcl makes them, against the leaves
test stack-tables-leaves {the first stages and the clamp are swept as the leaves draw them} -body {
    set folder [makeDirectory stack_tables_real]
    foreach table {stack_inverter stack_clamp_summary} {
        exec [info nameofexecutable] [file join $root sim table.tcl] tt_27 $table \
            [file join $folder tt_27 $table.tsv] [file join $folder run $table] 2>@1
    }
    set channel [open [file join $folder tt_27 stack_inverter.tsv] r]
    set text [read $channel]
    close $channel
    set found {}
    foreach stage {upper_first lower_first} {
        set pfet [clampsize::leaf $stage pfet]
        set nfet [clampsize::leaf $stage nfet]
        set drawn [format "%s pfet {%g %s %d} nfet {%g %s %d}" $stage [dict get $pfet w] [dict get $pfet l] \
            [dict get $pfet fingers] [dict get $nfet w] [dict get $nfet l] [dict get $nfet fingers]]
        lappend found [expr {[string first $drawn $text] >= 0}]
    }
    set channel [open [file join $folder tt_27 stack_clamp_summary.tsv] r]
    regexp {^# stack_clamp (\S+) w (\S+) } [read $channel] -> model width
    close $channel
    set clamp [clampsize::leaf stack_finger clamp]
    lappend found [expr {$model eq [dict get $clamp model] && $width == [dict get $clamp w]}]
    with_tables $folder {
        lappend found [lmap l [dict get $clamp lengths] {
            clampsize::plain_number [clampsize::summary stack_clamp tt_27 $l ioff_per_um]
        }]
    }
} -result {1 1 1 {1 1 1 1}}

# Leaf counts and the netlist
proc device_lines {netlist} {
    return [lsearch -all -inline -regexp [split $netlist \n] {^X}]
}

test stack-netlist {device lines of the small counts} -body {
    lrange [device_lines [clampsize::netlist $small]] 0 9
} -result [list \
    {XMtop mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 W=20.0 L=0.25 m=4} \
    {XMbottom VSS gate_bottom mid mid sky130_fd_pr__pfet_01v8 W=20.0 L=0.25 m=4} \
    {XR1 VDD res1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR2 res1 timer VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XMcap timer nbias timer timer sky130_fd_pr__pfet_01v8 W=10.0 L=10.0 m=3} \
    {XMpu1 upper1 timer VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=1.0} \
    {XMnu1 upper1 timer nbias nbias sky130_fd_pr__nfet_01v8 W=1.0 L=1.0} \
    {XMpu2 upper2 upper1 VDD VDD sky130_fd_pr__pfet_01v8 W=5.0 L=0.25} \
    {XMnu2 upper2 upper1 nbias nbias sky130_fd_pr__nfet_01v8 W=5.0 L=0.25} \
    {XMpu3 upper3 upper2 VDD VDD sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=2}]

test stack-netlist-rest {the last stages, the predriver and the bias network} -body {
    lrange [device_lines [clampsize::netlist $small]] 10 end
} -result [list \
    {XMnu3 upper3 upper2 nbias nbias sky130_fd_pr__nfet_01v8 W=5.0 L=0.25 m=2} \
    {XMpu4 gate_top upper3 VDD VDD sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=4} \
    {XMnu4 gate_top upper3 nbias nbias sky130_fd_pr__nfet_01v8 W=5.0 L=0.25 m=4} \
    {XMpl1 lower1 nbias mid mid sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=2} \
    {XMnl1 lower1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.25} \
    {XMpl2 gate_bottom lower1 mid mid sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=3} \
    {XMnl2 gate_bottom lower1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.25 m=6} \
    {XRbu1 VDD bias_upper1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XRbu2 bias_upper1 nbias VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XRbl1 nbias bias_lower1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XRbl2 bias_lower1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XRtie1 mid nbias VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XMnbias VSS nbias VSS VSS sky130_fd_pr__nfet_01v8 W=10.0 L=10.0 m=5}]

test stack-netlist-nets {every net the benches probe is named, and only kit devices carry m=} -body {
    set netlist [clampsize::netlist $small]
    set nets {}
    foreach line [device_lines $netlist] {
        foreach word [lrange $line 1 end] {
            if {![string match *=* $word] && ![string match sky130_* $word]} {
                lappend nets $word
            }
        }
    }
    set missing [lmap net {VDD VSS mid timer nbias gate_top gate_bottom upper1 upper2 upper3 lower1} {
        if {$net in $nets} continue
        set net
    }]
    set multiples [lsearch -all -inline -regexp [split $netlist \n] {\mm=}]
    list $missing [llength [lsearch -all -inline -not -regexp $multiples { sky130_fd_pr__\S+ .*m=}]] \
        [regexp -inline -line {^\.subckt .*$} $netlist]
} -result {{} 0 {{.subckt stack_clamp_3v3 VDD VSS}}}

test stack-netlist-bus {the bus splits both rails and every device sits on the inner side} -body {
    set lines [split [clampsize::netlist $small "" 0.2] \n]
    list [lsearch -all -inline -regexp $lines {^Rbus}] \
        [llength [lsearch -all -inline -regexp [lsearch -all -inline -regexp $lines {^X}] {\m(VDD|VSS)\M}]]
} -result {{{Rbus_vdd VDD vdd_devices 0.1} {Rbus_vss vss_devices VSS 0.1}} 0}

test stack-counts-missing {counts without the nbias capacitor are refused} -body {
    catch {clampsize::netlist [dict remove $small cap_unit]} message
    set message
} -result {sizing: missing key cap_unit}

test stack-counts-length {a clamp length with no leaf is refused} -body {
    catch {clampsize::netlist [dict replace $small stack_l 0.3]} message
    set message
} -result {sizing: stack_l: '0.3' um has no leaf cell; stack_finger draws 0.15, 0.18, 0.25, 0.5 um}

test stack-counts-stages {an upper chain of two stages after the first is refused} -body {
    catch {clampsize::netlist [dict replace $small upper_inv {2 4}]} message
    set message
} -result {sizing: upper_inv: expected the units of the second, third and last upper stages, got '2 4'}

test stack-counts-fraction {a fractional count is refused} -body {
    catch {clampsize::netlist [dict replace $small lower_inv 2.5]} message
    set message
} -result {sizing: lower_inv: expected a whole number of at least 1, got '2.5'}

test stack-counts-unknown {a key of block 1's counts is refused} -body {
    catch {clampsize::netlist [dict replace $small restorer 1]} message
    set message
} -result {sizing: restorer: unknown key}

test stack-counts-file {counts.tcl of the stack reads back through read_counts} -body {
    clampsize::read_counts [file join $cases counts_small.tcl]
} -result $small

# Closing rounds with scripted figures
proc scripted_stack {rounds} {
    set ::scripted $rounds
    set ::closing_seen {}
    rename clampsize::stack_closing_figures saved_stack_figures
    proc clampsize::stack_closing_figures {spec counts folder} {
        set ::scripted [lassign $::scripted figures]
        lappend ::closing_seen $counts
        return $figures
    }
}

proc restore_stack {} {
    rename clampsize::stack_closing_figures {}
    rename saved_stack_figures clampsize::stack_closing_figures
}

# The worst peak at ss_hot with the fast edge, every other place 0.5 V lower
proc stack_figures {peak {on_times {ss_hot 2.0 ff_hot 1.4 ff_cold 1.6}} {bottom_times {}}} {
    set figures {}
    foreach corner {ss_hot ff_hot ff_cold} {
        foreach edge {7.5 1.5} {
            set value [expr {$corner eq "ss_hot" && $edge eq "1.5" ? $peak : $peak - 0.5}]
            foreach key {peaks timer_peaks mid_peaks nbias_peaks} {
                dict set figures $key hbm_2kv_peak_vdd "$corner $edge" $value
            }
        }
    }
    dict set figures on_times $on_times
    dict set figures bottom_times [dict merge $on_times $bottom_times]
    return $figures
}

test stack-closing-met {peaks, on-time and bottom on-time within their targets end at once} -setup {
    scripted_stack [list [stack_figures 5.4]]
} -body {
    set closed [clampsize::close_sizing [checked] $sized [makeDirectory stack_closing] stack_]
    list [expr {[dict get $closed counts] eq $sized}] [llength [dict get $closed history]]
} -cleanup {
    restore_stack
} -result {1 1}

# A peak just past 6.0 x 0.9 V tries the clamp grown by a fifth with the
# nbias capacitor in proportion, then the last stages grown by half with
# the stages before them tapered
test stack-closing-candidates {a peak miss tries a wider clamp, then larger stages} -setup {
    scripted_stack [list [stack_figures 5.401] [stack_figures 5.3] [stack_figures 5.2]]
} -body {
    set closed [clampsize::close_sizing [checked] $sized [makeDirectory stack_closing] stack_]
    lassign $::closing_seen - wider staged
    list [lmap key {stack_finger cap_unit upper_inv lower_first lower_inv} {dict get $wider $key}] \
        [lmap key {stack_finger cap_unit upper_inv lower_first lower_inv} {dict get $staged $key}] \
        [dict get $closed counts upper_inv]
} -cleanup {
    restore_stack
} -result {{120 120 {2 8 30} 6 25} {100 100 {3 12 45} 10 38} {3 12 45}}

test stack-closing-tie {on equal peak ratios the wider clamp is kept} -setup {
    scripted_stack [list [stack_figures 5.401] [stack_figures 5.3] [stack_figures 5.3]]
} -body {
    dict get [clampsize::close_sizing [checked] $sized [makeDirectory stack_closing] stack_] counts stack_finger
} -cleanup {
    restore_stack
} -result 120

# The bottom device turning off at 1.2 us at ff_cold, short of the 1.3 us
# target, grows the nbias capacitor by the growth of 1.2, which is more
# than 1.05 x 1.3 / 1.2
test stack-closing-bottom {a bottom device that turns off before the on-time's target grows the nbias capacitor} -setup {
    scripted_stack [list [stack_figures 5.3 {ss_hot 2.0 ff_hot 1.4 ff_cold 1.6} {ff_cold 1.2}] [stack_figures 5.3]]
} -body {
    set closed [clampsize::close_sizing [checked] $sized [makeDirectory stack_closing] stack_]
    set first [lindex [dict get $closed history] 0]
    list [dict get $first bottom_short] [dict get $first met] [dict get $closed counts cap_unit] \
        [dict get $closed counts stack_finger]
} -cleanup {
    restore_stack
} -result {{ff_cold 1.2} 0 120 100}

test stack-closing-bottom-target {a bottom device on for the 1.3 us target is met, and one 1 ns short of it and of the top one is not} -setup {
    scripted_stack [list [stack_figures 5.3 {ss_hot 2.0 ff_hot 1.4 ff_cold 1.6} {ff_cold 1.299}] \
        [stack_figures 5.3 {ss_hot 2.0 ff_hot 1.4 ff_cold 1.6} {ff_cold 1.3}]]
} -body {
    llength [dict get [clampsize::close_sizing [checked] $sized [makeDirectory stack_closing] stack_] history]
} -cleanup {
    restore_stack
} -result 2

test stack-closing-on-time {an on-time just short of 1.3 us grows the timer capacitor, and the bottom device that ends with it grows nothing} -setup {
    scripted_stack [list [stack_figures 5.3 {ss_hot 2.0 ff_hot 1.299 ff_cold 1.6}] [stack_figures 5.3]]
} -body {
    set closed [clampsize::close_sizing [checked] $sized [makeDirectory stack_closing] stack_]
    list [dict get $closed counts pcap_unit] [dict get $closed counts cap_unit]
} -cleanup {
    restore_stack
} -result {7 100}

test stack-closing-gives-up {rounds that never hold the bottom device end in an error naming it} -setup {
    scripted_stack [lrepeat 8 [stack_figures 5.3 {ss_hot 2.0 ff_hot 1.4 ff_cold 1.6} {ss_hot 1.2}]]
} -body {
    catch {clampsize::close_sizing [checked] $sized [makeDirectory stack_closing] stack_} message
    list [llength $::closing_seen] $message
} -cleanup {
    restore_stack
} -result {8 {sizing: closing runs did not converge in 8 rounds: bottom on-time 1.200 us at ss_hot, short of the target of 1.300 us}}

cleanupTests
