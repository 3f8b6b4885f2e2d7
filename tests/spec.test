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

# Device roles
set variant_spec [file join $root spec clamp_3v3.tcl]

proc variant_with {path value} {
    set spec [clampsize::read_dict_file $::variant_spec]
    dict set spec {*}[split $path .] $value
    return $spec
}

test variant-spec {spec/clamp_3v3.tcl is read and checked} -body {
    set spec [clampsize::read_spec $variant_spec]
    list [dict get $spec block] [dict get $spec topology] [dict get $spec vdd] [dict get $spec timer_min] \
        [dict get $spec hbm_rows] [dict get $spec devices]
} -result {clamp_3v3 single 3.3 3.2 {hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 6.0} hbm_4kv_peak_vdd {level_kv 4.0 peak_vdd_max 7.0}} {clamp {model sky130_fd_pr__nfet_g5v0d10v5 least_l 0.5} inverter {nfet {model sky130_fd_pr__nfet_g5v0d10v5 least_l 0.5} pfet {model sky130_fd_pr__pfet_g5v0d10v5 least_l 0.5}} restorer {model sky130_fd_pr__pfet_g5v0d10v5 least_l 0.5} capacitor {model sky130_fd_pr__nfet_g5v0d10v5 least_l 0.5} timer {model sky130_fd_pr__res_xhigh_po_0p35 least_l 0.5}}}

test block-devices-are-leaves {block 1's device choices are what its leaf cells draw} -body {
    set devices [dict get [clampsize::read_spec $block_spec] devices]
    set differ {}
    foreach {name part} {clamp_finger clamp res_segment resistor cap_unit capacitor
            inv_unit pfet inv_unit nfet restorer restorer} {
        set drawn [dict get $clampsize::leaf_sets thin leaves $name $part]
        set choice [dict get $devices {*}[split [dict get $drawn role] .]]
        if {[dict get $choice model] ne [dict get $drawn model]
                || [dict get $choice least_l] != [dict get $drawn l]} {
            lappend differ $name.$part
        }
    }
    list $differ [llength [dict keys [dict get $clampsize::leaf_sets thin leaves]]]
} -result {{} 5}

test variant-devices-are-leaves {the variant's models are what the thick leaves draw, at no less than each least length} -body {
    set devices [dict get [clampsize::read_spec $variant_spec] devices]
    set differ {}
    dict for {name parts} [dict get $clampsize::leaf_sets thick leaves] {
        dict for {part drawn} $parts {
            set choice [dict get $devices {*}[split [dict get $drawn role] .]]
            if {[dict get $choice model] ne [dict get $drawn model]
                    || [dict get $drawn l] < [dict get $choice least_l]} {
                lappend differ $name.$part
            }
        }
    }
    list $differ [dict keys [dict get $clampsize::leaf_sets thick cells]]
} -result {{} {clamp_finger res_segment cap_unit inv_unit restorer}}

test device-nokit {a role naming a device the kit lacks fails naming the key} -body {
    spec_error [variant_with devices.clamp.model sky130_fd_pr__nokit]
} -result {spec: devices.clamp.model: the kit has no device 'sky130_fd_pr__nokit'}

test device-nokit-inner {an inverter device the kit lacks is named with its part} -body {
    spec_error [spec_with devices.inverter.pfet.model sky130_fd_pr__nokit]
} -result {spec: devices.inverter.pfet.model: the kit has no device 'sky130_fd_pr__nokit'}

test device-nokit-timer {a timer resistor the kit lacks is refused} -body {
    spec_error [spec_with devices.timer.model sky130_fd_pr__res_nokit]
} -result {spec: devices.timer.model: the kit has no device 'sky130_fd_pr__res_nokit'}

test length-under-thick {a thick-oxide length one grid step under 0.5 um fails} -body {
    spec_error [variant_with devices.clamp.least_l 0.495]
} -result {spec: devices.clamp.least_l: 0.495 um lies under 0.50 um, the kit's least length of sky130_fd_pr__nfet_g5v0d10v5}

test length-under-restorer {a thick-oxide restorer under 0.5 um fails} -body {
    spec_error [variant_with devices.restorer.least_l 0.495]
} -result {spec: devices.restorer.least_l: 0.495 um lies under 0.50 um, the kit's least length of sky130_fd_pr__pfet_g5v0d10v5}

test length-under-thin {a thin-oxide clamp one grid step under 0.15 um fails} -body {
    spec_error [spec_with devices.clamp.least_l 0.145]
} -result {spec: devices.clamp.least_l: 0.145 um lies under 0.15 um, the kit's least length of sky130_fd_pr__nfet_01v8}

test length-under-lvt-pfet {an lvt pfet one grid step under 0.35 um fails} -body {
    spec_error [spec_with devices.inverter.pfet.least_l 0.345]
} -result {spec: devices.inverter.pfet.least_l: 0.345 um lies under 0.35 um, the kit's least length of sky130_fd_pr__pfet_01v8_lvt}

test length-under-timer {a timer segment under the resistor's least length fails} -body {
    spec_error [variant_with devices.timer.least_l 0.495]
} -result {spec: devices.timer.least_l: 0.495 um lies under 0.50 um, the kit's least length of sky130_fd_pr__res_xhigh_po_0p35}

test length-at-least {the kit's least length itself is taken} -body {
    spec_error [spec_with devices.inverter.pfet.least_l 0.35]
} -result accepted

test length-garbled {a length that is not a number is named} -body {
    spec_error [variant_with devices.clamp.least_l 0,5]
} -result {spec: devices.clamp.least_l: expected a number, got '0,5'}

test role-missing {a missing role is named} -body {
    set spec [clampsize::read_dict_file $variant_spec]
    dict unset spec devices restorer
    spec_error $spec
} -result {spec: missing key devices.restorer}

test role-missing-part {an inverter without its pfet is named} -body {
    set spec [clampsize::read_dict_file $block_spec]
    dict unset spec devices inverter pfet
    spec_error $spec
} -result {spec: missing key devices.inverter.pfet}

test role-unknown {a role the engine does not know is refused} -body {
    spec_error [variant_with devices.buffer {model sky130_fd_pr__nfet_g5v0d10v5 least_l 0.5}]
} -result {spec: devices.buffer: unknown role; the roles are clamp, inverter.nfet, inverter.pfet, restorer, capacitor, timer}

test role-unknown-part {an inverter part the engine does not know is refused} -body {
    spec_error [variant_with devices.inverter.tail {model sky130_fd_pr__nfet_g5v0d10v5 least_l 0.5}]
} -result {spec: devices.inverter.tail: unknown role; the roles are clamp, inverter.nfet, inverter.pfet, restorer, capacitor, timer}

test role-unknown-key {a key a role does not have is refused} -body {
    spec_error [variant_with devices.clamp.w 20]
} -result {spec: devices.clamp.w: unknown key}

test role-missing-model {a role without its model is named} -body {
    spec_error [variant_with devices.capacitor {least_l 0.5}]
} -result {spec: missing key devices.capacitor.model}

test devices-missing {a single-topology specification without devices is refused} -body {
    set spec [clampsize::read_dict_file $block_spec]
    dict unset spec devices
    spec_error $spec
} -result {spec: missing key devices}

test devices-garbled {devices given as a word is refused} -body {
    spec_error [spec_with devices nfet]
} -result {spec: devices: expected a dict, got 'nfet'}

test kit-models-missing {a kit without its model files fails naming the file} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory empty_kit]
    set message [spec_error [clampsize::read_dict_file $variant_spec]]
    set ::env(PDK_ROOT) $saved
    string match "spec: cannot read the kit's *empty_kit/sky130A/libs.tech/combined/continuous/models_fet.spice" $message
} -result 1

test kit-root-unset {without PDK_ROOT the devices cannot be checked} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set message [spec_error [clampsize::read_dict_file $variant_spec]]
    set ::env(PDK_ROOT) $saved
    set message
} -result {spec: PDK_ROOT is not set}

test leaves-take-variant {the variant's thick-oxide devices take the thick leaf set and its tables} -body {
    clampsize::use_devices [dict get [clampsize::read_spec $variant_spec] devices]
    set result [list $clampsize::leaf_set [clampsize::leaf_cell clamp_finger] [clampsize::leaf_cell res_segment] \
        [dict get [clampsize::leaf inv_unit pfet] model] [file tail [clampsize::table_path tt_27 clamp]] \
        [file tail [clampsize::table_path tt_27 stack_clamp]] [file tail [clampsize::table_path rescap resistor]]]
    clampsize::use_devices [dict get [clampsize::read_spec $block_spec] devices]
    lappend result $clampsize::leaf_set [clampsize::leaf_cell clamp_finger] [file tail [clampsize::table_path tt_27 clamp]]
} -result {thick hv_clamp_finger res_segment sky130_fd_pr__pfet_g5v0d10v5 hv_clamp.tsv stack_clamp.tsv resistor.tsv thin clamp_finger clamp.tsv}

test leaves-refuse-mixed {a thin clamp with a thick-oxide inverter has no leaf set} -body {
    set devices [dict get [clampsize::read_spec $block_spec] devices]
    dict set devices inverter pfet model sky130_fd_pr__pfet_g5v0d10v5
    catch {clampsize::use_devices $devices} message
    set message
} -result {devices.inverter.pfet.model: sky130_fd_pr__pfet_g5v0d10v5 has no leaf cell; inv_unit draws sky130_fd_pr__pfet_01v8_lvt}

test leaves-refuse-mixed-thick {a thick clamp with a thin restorer names the thick leaf} -body {
    set devices [dict get [clampsize::read_spec $variant_spec] devices]
    dict set devices restorer model sky130_fd_pr__pfet_01v8_lvt
    catch {clampsize::use_devices $devices} message
    set message
} -result {devices.restorer.model: sky130_fd_pr__pfet_01v8_lvt has no leaf cell; hv_restorer draws sky130_fd_pr__pfet_g5v0d10v5}

test leaves-refuse-clamp {a clamp that no set draws names every set's clamp} -body {
    set devices [dict get [clampsize::read_spec $block_spec] devices]
    dict set devices clamp model sky130_fd_pr__nfet_01v8_lvt
    catch {clampsize::use_devices $devices} message
    set message
} -result {devices.clamp.model: sky130_fd_pr__nfet_01v8_lvt has no leaf cell; clamp_finger draws sky130_fd_pr__nfet_01v8 or sky130_fd_pr__nfet_g5v0d10v5}

test leaves-refuse-longer-least-thick {a least length above the thick clamp finger's 0.5 um is refused} -body {
    set devices [dict get [clampsize::read_spec $variant_spec] devices]
    dict set devices clamp least_l 0.6
    catch {clampsize::use_devices $devices} message
    set message
} -result {devices.clamp.least_l: hv_clamp_finger draws 0.5 um, under 0.6 um}

test leaves-refuse-longer-least {a least length above a leaf's drawn length is refused} -body {
    set devices [dict get [clampsize::read_spec $block_spec] devices]
    dict set devices clamp least_l 0.18
    catch {clampsize::use_devices $devices} message
    set message
} -result {devices.clamp.least_l: clamp_finger draws 0.15 um, under 0.18 um}

test leaves-take-block {block 1's devices give the leaves their models} -body {
    clampsize::use_devices [dict get [clampsize::read_spec $variant_spec] devices]
    clampsize::use_devices [dict get [clampsize::read_spec $block_spec] devices]
    dict get [clampsize::leaf inv_unit pfet] model
} -result sky130_fd_pr__pfet_01v8_lvt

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
