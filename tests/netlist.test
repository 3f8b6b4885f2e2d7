# Sizing dicts, quantisation and the netlist writer
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set first [file join $root tests cases sizing first_sizing.tcl]
set cases [file join $root tests cases sizing]

proc first_sizing {} {
    return [clampsize::read_dict_file $::first]
}

proc sizing_error {sizing} {
    catch {clampsize::quantise [clampsize::check_sizing $sizing]} message
    return $message
}

proc device_lines {netlist} {
    return [lsearch -all -inline -regexp [split $netlist \n] {^X}]
}

# First sizing
test first-counts {the first sizing fills whole leaf cells} -body {
    clampsize::quantise [clampsize::read_sizing $first]
} -result {cell clamp_1v2 clamp_finger 50 res_segment 10 cap_unit 10 inv_unit 2 restorer 1}

test first-sizes {the counts stand for the first sizing's devices} -body {
    set sizes [clampsize::quantised_sizes [clampsize::quantise [clampsize::read_sizing $first]]]
    list [dict get $sizes clamp_w] [dict get $sizes resistor_l] [dict get $sizes capacitor_area] \
        [dict get $sizes stages] [dict get $sizes restorer_w]
} -result {2000.0 65.0 1000.0 {{pfet_w 20.0 nfet_w 10.0}} 1.0}

test first-netlist {device lines of the first sizing} -body {
    device_lines [clampsize::netlist [clampsize::quantise [clampsize::read_sizing $first]]]
} -result [list \
    {XMclamp VDD gate VSS VSS sky130_fd_pr__nfet_01v8 W=20.0 L=0.15 m=100} \
    {XR1 VDD res1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR2 res1 res2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR3 res2 res3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR4 res3 res4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR5 res4 res5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR6 res5 res6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR7 res6 res7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR8 res7 res8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR9 res8 res9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XR10 res9 timer VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5} \
    {XMcap VSS timer VSS VSS sky130_fd_pr__nfet_01v8 W=10.0 L=10.0 m=10} \
    {XMp1 gate timer VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.0 L=1.0 m=4} \
    {XMn1 gate timer VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.0 L=0.35 m=2} \
    {XMrestorer timer gate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35}]

test netlist-ports {the subcircuit has ports VDD and VSS only} -body {
    regexp -inline -line {^\.subckt .*$} [clampsize::netlist [clampsize::quantise [clampsize::read_sizing $first]]]
} -result {{.subckt clamp_1v2 VDD VSS}}

# Three stages
test three-stage-nets {stage outputs are stage1, stage2 and gate; the restorer sits on stage1} -body {
    set lines [device_lines [clampsize::netlist [clampsize::quantise [clampsize::read_sizing [file join $cases three_stages.tcl]]]]]
    lsearch -all -inline -regexp $lines {^XM(p|n|restorer)}
} -result [list \
    {XMp1 stage1 timer VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.0 L=1.0 m=2} \
    {XMn1 stage1 timer VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.0 L=0.35} \
    {XMp2 stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.0 L=1.0 m=4} \
    {XMn2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.0 L=0.35 m=2} \
    {XMp3 gate stage2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.0 L=1.0 m=12} \
    {XMn3 gate stage2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.0 L=0.35 m=6} \
    {XMrestorer timer stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35}]

# Quantisation at leaf boundaries
test clamp-whole-leaves {2000 um is exactly 50 leaves} -body {
    set sizing [first_sizing]
    dict set sizing clamp w 2000.0
    dict get [clampsize::quantise [clampsize::check_sizing $sizing]] clamp_finger
} -result 50

test clamp-just-past {a hair past 50 leaves takes a 51st} -body {
    set sizing [first_sizing]
    dict set sizing clamp w 2000.1
    dict get [clampsize::quantise [clampsize::check_sizing $sizing]] clamp_finger
} -result 51

test resistor-whole-segments {65 um is exactly ten 6.5 um segments} -body {
    set sizing [first_sizing]
    dict set sizing resistor l 65.0
    dict get [clampsize::quantise [clampsize::check_sizing $sizing]] res_segment
} -result 10

test resistor-just-past {a hair past ten segments takes an eleventh} -body {
    set sizing [first_sizing]
    dict set sizing resistor l 65.01
    dict get [clampsize::quantise [clampsize::check_sizing $sizing]] res_segment
} -result 11

test resistor-three-segments {19.5 um, the timer of the 4 kV sizings, is three segments} -body {
    clampsize::quantise [clampsize::read_sizing [file join $cases clamp_120.tcl]]
} -result {cell clamp_1v2 clamp_finger 120 res_segment 3 cap_unit 56 inv_unit 14 restorer 1}

test stage-larger-side {a stage takes the units its wider side needs, pfet first} -body {
    set sizing [first_sizing]
    dict set sizing chain [list {pfet {w 30.0 l 1.0} nfet {w 5.0 l 0.35}}]
    dict get [clampsize::quantise [clampsize::check_sizing $sizing]] inv_unit
} -result 3

test stage-larger-side-reversed {a stage takes the units its wider side needs, nfet first} -body {
    set sizing [first_sizing]
    dict set sizing chain [list {pfet {w 10.0 l 1.0} nfet {w 15.0 l 0.35}}]
    dict get [clampsize::quantise [clampsize::check_sizing $sizing]] inv_unit
} -result 3

# Refused sizings
test missing-top-key {a missing restorer is named} -body {
    set sizing [first_sizing]
    dict unset sizing restorer
    sizing_error $sizing
} -result {sizing: missing key sizing.restorer}

test missing-inner-key {a missing clamp width is named} -body {
    set sizing [first_sizing]
    dict unset sizing clamp w
    sizing_error $sizing
} -result {sizing: missing key clamp.w}

test garbled-width {a clamp width that is no number is named} -body {
    set sizing [first_sizing]
    dict set sizing clamp w 2k0
    sizing_error $sizing
} -result {sizing: clamp.w: expected a positive number, got '2k0'}

test nan-width {a clamp width of nan or inf is refused, since every comparison with nan is false} -body {
    lmap value {nan inf} {
        set sizing [first_sizing]
        dict set sizing clamp w $value
        sizing_error $sizing
    }
} -result {{sizing: clamp.w: expected a positive number, got 'nan'} {sizing: clamp.w: expected a positive number, got 'inf'}}

test negative-length {a negative length is refused} -body {
    set sizing [first_sizing]
    dict set sizing restorer l -0.35
    sizing_error $sizing
} -result {sizing: restorer.l: expected a positive number, got '-0.35'}

test unknown-key {a key the engine does not know is refused} -body {
    set sizing [first_sizing]
    dict set sizing clamp m 2
    sizing_error $sizing
} -result {sizing: clamp.m: unknown key}

test device-not-dict {a device that is no dict is refused} -body {
    set sizing [first_sizing]
    dict set sizing clamp {w 2000.0 l}
    sizing_error $sizing
} -result {sizing: clamp: expected a dict, got 'w 2000.0 l'}

test even-chain {an even stage count is refused} -body {
    set sizing [first_sizing]
    dict set sizing chain [lrepeat 2 {pfet {w 20.0 l 1.0} nfet {w 10.0 l 0.35}}]
    sizing_error $sizing
} -result {sizing: chain: 2 stages; the chain needs an odd stage count}

test length-without-leaf {a clamp length that no leaf draws is refused} -body {
    set sizing [first_sizing]
    dict set sizing clamp l 0.18
    sizing_error $sizing
} -result {sizing: clamp.l: 0.18 um has no leaf cell; clamp_finger draws 0.15 um}

test resistor-width-without-leaf {a resistor width that no leaf draws is refused} -body {
    set sizing [first_sizing]
    dict set sizing resistor w 0.69
    sizing_error $sizing
} -result {sizing: resistor.w: 0.69 um has no leaf cell; res_segment draws 0.35 um}

test bad-cell-name {a cell name with a space is refused} -body {
    set sizing [first_sizing]
    dict set sizing cell {clamp 1v2}
    sizing_error $sizing
} -result {sizing: cell: 'clamp 1v2' is not a cell name}

test unbalanced-file {a file that is no dict is refused} -body {
    catch {clampsize::read_sizing [file join $cases unbalanced.tcl]} message
    string match "sizing: *unbalanced.tcl is not a Tcl dict" $message
} -result 1

test missing-file {a missing file is named} -body {
    catch {clampsize::read_sizing [file join $cases no_such_sizing.tcl]} message
    string match "sizing: cannot read *no_such_sizing.tcl" $message
} -result 1

# Leaf counts as the tiler reads them
test counts-missing {counts without cap_unit are refused} -body {
    catch {clampsize::check_counts {cell clamp_1v2 clamp_finger 50 res_segment 5 inv_unit 2 restorer 1}} message
    set message
} -result {sizing: missing key cap_unit}

test counts-fraction {a fractional leaf count is refused} -body {
    catch {clampsize::check_counts {cell clamp_1v2 clamp_finger 50.5 res_segment 5 cap_unit 10 inv_unit 2 restorer 1}} message
    set message
} -result {sizing: clamp_finger: expected a whole number of at least 1, got '50.5'}

test counts-zero {a zero leaf count is refused} -body {
    catch {clampsize::check_counts {cell clamp_1v2 clamp_finger 50 res_segment 0 cap_unit 10 inv_unit 2 restorer 1}} message
    set message
} -result {sizing: res_segment: expected a whole number of at least 1, got '0'}

# Command line
test cli-garbled {the front end exits 1 and names the key} -body {
    set status [catch {exec tclsh [file join $root bin clampsize] --sizing [file join $cases garbled_width.tcl] \
        --out [makeDirectory cli-garbled]} message]
    list $status [string match "*clamp.w: expected a positive number*" $message]
} -result {1 1}

test cli-missing-key {the front end exits 1 on a missing key} -body {
    set status [catch {exec tclsh [file join $root bin clampsize] --sizing [file join $cases missing_restorer.tcl] \
        --out [makeDirectory cli-missing]} message]
    list $status [string match "*missing key sizing.restorer*" $message]
} -result {1 1}

test cli-writes {the front end writes the netlist and the counts} -body {
    set out [makeDirectory cli-writes]
    exec tclsh [file join $root bin clampsize] --sizing $first --out $out
    list [file exists [file join $out clamp_1v2.spice]] [clampsize::read_counts [file join $out counts.tcl]]
} -result {1 {cell clamp_1v2 clamp_finger 50 res_segment 10 cap_unit 10 inv_unit 2 restorer 1}}

cleanupTests
