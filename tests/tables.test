# Device tables: the reader, and the tables against hand calculations and fresh ngspice runs
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set cases [file join $root tests cases tables]
set good [file join $cases good]
set bad [file join $cases bad]

proc table_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, got '$message'"
    }
    return $message
}

# "ok", or the two figures and how far apart they are
proc agrees {name value reference tolerance} {
    set off [expr {abs($value / $reference - 1)}]
    if {$off <= $tolerance} {
        return "$name ok"
    }
    return [format "%s: %.6g against %.6g, off by %.3g%%" $name $value $reference [expr {100 * $off}]]
}

proc kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tables built by sim/table.tcl

proc real_tables {} {
    global root real_folder
    if {[info exists real_folder]} {
        return $real_folder
    }
    set folder [makeDirectory real_tables]
    foreach {corner table spec} {rescap resistor clamp_1v2 tt_27 capacitor clamp_1v2 ff_m40 inv_pfet_summary clamp_1v2
            tt_27 hv_capacitor clamp_3v3 ff_m40 hv_inv_pfet_summary clamp_3v3 tt_27 hv_inverter clamp_3v3} {
        exec [info nameofexecutable] [file join $root sim table.tcl] $corner $table \
            [file join $folder $corner $table.tsv] [file join $folder run $corner $table] \
            [file join $root spec $spec.tcl] 2>@1
    }
    set real_folder $folder
    return $folder
}

# A second simulation on the kit's own library section of the continuous
# models (a quarter of the load time of the full library), with figures
# printed as "name = value"
proc fresh_ngspice {name corner temp body} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10"
    close $channel
    set channel [open [file join $folder deck.spice] w]
    puts $channel "$name\n.lib [file join [kit] continuous sky130.lib.spice] $corner\n.temp $temp\n$body\n.end"
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=[pwd] ngspice -b deck.spice 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# Reader on hand-made tables

test tables-corners {the corners are the five processes at -40, 27 and 125 C} -body {
    clampsize::table_corners
} -result {tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125 sf_m40 sf_27 sf_125 fs_m40 fs_27 fs_125}

test tables-read-good {a good table reads as columns} -body {
    clampsize::read_table [file join $good tt_27 inverter.tsv] inverter
} -result {lp {0.35 1.0} vm {0.66 0.57}}

test tables-read-words {the resistor table keeps res as a word} -body {
    set table [clampsize::read_table [file join $good rescap resistor.tsv] resistor]
    list [dict get $table res] [dict get $table temp]
} -result {{low nom high low nom high} {27.0 27.0 27.0 -40.0 -40.0 -40.0}}

test tables-interpolation {bilinear current at one point, worked by hand} -body {
    clampsize::use_tables $good
    # At l 0.35, vgs 0.6 is a fifth of the way from 0.5 to 1.0 and vds 0.65
    # halfway from 0.1 to 1.2: 0.8 x 0.5 x (1e-6 + 3e-6) + 0.2 x 0.5 x (2e-5 + 6e-5)
    # = 9.6e-6. With the axes swapped it would be 1.47e-5.
    list [agrees l0.35 [clampsize::current inv_pfet tt_27 0.35 0.6 0.65] 9.6e-6 1e-9] \
        [agrees l1.0 [clampsize::current inv_pfet tt_27 1.0 0.6 0.65] 2.88e-6 1e-9]
} -result {{l0.35 ok} {l1.0 ok}}

test tables-grid-corner {the far corner of the grid is the tabulated value} -body {
    clampsize::use_tables $good
    clampsize::current inv_pfet tt_27 0.35 1.0 1.2
} -result 6e-5

# An axis with one point: the upper index must stay on it
test tables-one-vgs {a table with one VGS point interpolates in VDS alone} -body {
    clampsize::use_tables [file join $cases single]
    # vds 0.65 is halfway from 0.1 to 1.2: (2e-5 + 6e-5) / 2
    agrees one-vgs [clampsize::current inv_pfet tt_27 0.35 1.0 0.65] 4e-5 1e-9
} -result {one-vgs ok}

test tables-one-vds {a table with one VDS point interpolates in VGS alone} -body {
    clampsize::use_tables [file join $cases single]
    # vgs 0.5 is halfway from 0 to 1.0: (1e-9 + 4e-5) / 2
    agrees one-vds [clampsize::current inv_nfet tt_27 0.35 0.5 0.6] 2.00005e-5 1e-9
} -result {one-vds ok}

# Reach of a current table: the lesser of its greatest VGS and VDS
test tables-reach-vgs {the reach is the greatest VGS where it lies below the greatest VDS} -body {
    clampsize::use_tables $good
    clampsize::current_reach inv_pfet tt_27 0.35
} -result 1.0

test tables-reach-vds {the reach is the greatest VDS where it lies below the greatest VGS} -body {
    clampsize::use_tables [file join $cases single]
    clampsize::current_reach inv_nfet tt_27 0.35
} -result 0.6

# Prefix of the leaf set's tables
test tables-prefix {the thick set's prefix names the hv_ files of the single topology's tables only} -body {
    clampsize::use_tables $good
    clampsize::use_table_prefix hv_
    set names [lmap name {inverter clamp_summary capacitor stack_clamp pcap} {
        file tail [clampsize::table_path tt_27 $name]
    }]
    clampsize::use_table_prefix ""
    lappend names [file tail [clampsize::table_path tt_27 inverter]]
} -result {hv_inverter.tsv hv_clamp_summary.tsv hv_capacitor.tsv stack_clamp.tsv pcap.tsv inverter.tsv}

test tables-prefix-missing {a prefixed table that is missing is named by its file} -body {
    clampsize::use_tables $good
    clampsize::use_table_prefix hv_
    set message [table_error {clampsize::switching_threshold tt_27 0.35}]
    clampsize::use_table_prefix ""
    set message
} -match glob -result "tables: cannot read */good/tt_27/hv_inverter.tsv"

test tables-prefix-garbled {a prefix that is not a word and an underscore is refused} -body {
    table_error {clampsize::use_table_prefix hv}
} -result {tables: 'hv' is not a table prefix}

test tables-summary {a summary field at a tabulated length} -body {
    clampsize::use_tables $good
    list [clampsize::summary inv_pfet tt_27 1.0 ioff_per_um] [clampsize::summary inv_pfet tt_27 0.35 vth]
} -result {4.5e-12 0.4}

test tables-capacitance {capacitance and charge of the hand-made curve} -body {
    clampsize::use_tables $good
    # C(0.9) = 6e-13 + 0.5 x 2e-13; Q(0.9) = 0.6 x 4e-13 + 0.3 x 6.5e-13 = 4.35e-13
    list [agrees c [clampsize::capacitance tt_27 0.9] 7e-13 1e-9] \
        [agrees q [clampsize::charge tt_27 0.9] 4.35e-13 1e-9] \
        [agrees q_end [clampsize::charge tt_27 1.2] 6.6e-13 1e-9] \
        [clampsize::charge tt_27 0]
} -result {{c ok} {q ok} {q_end ok} 0.0}

test tables-resistance {a segment resistance by res and temp} -body {
    clampsize::use_tables $good
    list [clampsize::segment_resistance high -40] [clampsize::segment_resistance nom 27]
} -result {110000.0 95000.0}

# Refused tables

test tables-missing-file {a missing file is named} -body {
    table_error {clampsize::read_table [file join $bad no_such.tsv] inverter}
} -match glob -result "tables: cannot read */tests/cases/tables/bad/no_such.tsv"

test tables-missing-corner {a corner without its table is named by file} -body {
    clampsize::use_tables $good
    table_error {clampsize::switching_threshold ff_125 1.0}
} -match glob -result "tables: cannot read */tests/cases/tables/good/ff_125/inverter.tsv"

test tables-garbled-line {a line joined by a space is refused with its number} -body {
    table_error {clampsize::read_table [file join $bad garbled_line.tsv] inverter}
} -match glob -result "tables: */garbled_line.tsv line 4: expected 2 tab-separated fields, got 1: '1.0 0.57'"

test tables-missing-column {a missing column is named} -body {
    table_error {clampsize::read_table [file join $bad missing_column.tsv] inverter}
} -match glob -result "tables: */missing_column.tsv line 2: missing column vm (header: lp vx)"

test tables-empty {a table without rows is refused} -body {
    table_error {clampsize::read_table [file join $bad empty.tsv] inverter}
} -match glob -result "tables: */empty.tsv: no rows after the header on line 2"

test tables-nan {a NaN is refused with its line} -body {
    table_error {clampsize::read_table [file join $bad nan.tsv] inverter}
} -match glob -result "tables: */nan.tsv line 4: vm is NaN"

test tables-repeated-row {a grid point given twice is refused} -body {
    table_error {clampsize::read_table [file join $bad repeated_row.tsv] inverter}
} -match glob -result "tables: */repeated_row.tsv line 5: repeats the row of line 3 (lp 0.35)"

test tables-incomplete-grid {a grid with a point left out is refused} -body {
    table_error {clampsize::read_table [file join $bad incomplete_grid.tsv] current}
} -match glob -result "tables: */incomplete_grid.tsv: grid incomplete, no row for l 0.35 vgs 0.5 vds 1.2"

test tables-length-not-tabulated {a length between the tabulated ones is refused} -body {
    clampsize::use_tables $good
    table_error {clampsize::current inv_pfet tt_27 0.5 0.6 0.65}
} -match glob -result "tables: */good/tt_27/inv_pfet.tsv: l 0.5 is not tabulated; the table has l 0.35 1.0"

test tables-outside-grid {a bias past the grid is refused, not extrapolated} -body {
    clampsize::use_tables $good
    table_error {clampsize::current inv_pfet tt_27 0.35 1.2 0.65}
} -match glob -result "tables: */good/tt_27/inv_pfet.tsv: vgs 1.2 is outside the table (0.0 to 1.0)"

test tables-unknown-corner {a corner outside the fifteen is refused} -body {
    table_error {clampsize::switching_threshold ff_hot 1.0}
} -match glob -result "tables: unknown corner 'ff_hot'*"

# Worst over corners

test tables-max-first {the highest threshold, listed first} -body {
    clampsize::use_tables $good
    clampsize::worst_over {fs_m40 tt_27 ss_m40} max switching_threshold 1.0
} -result {0.63 fs_m40}

test tables-max-last {the highest threshold, listed last} -body {
    clampsize::use_tables $good
    clampsize::worst_over {tt_27 ss_m40 fs_m40} max switching_threshold 1.0
} -result {0.63 fs_m40}

test tables-min-first {the lowest threshold, listed first} -body {
    clampsize::use_tables $good
    clampsize::worst_over {ss_m40 fs_m40 tt_27} min switching_threshold 1.0
} -result {0.54 ss_m40}

test tables-min-last {the lowest threshold, listed last} -body {
    clampsize::use_tables $good
    clampsize::worst_over {fs_m40 tt_27 ss_m40} min switching_threshold 1.0
} -result {0.54 ss_m40}

test tables-worst-command-words {the corner goes in after the command's leading words} -body {
    clampsize::use_tables $good
    clampsize::worst_over {tt_27} min {current inv_pfet} 0.35 1.0 1.2
} -result {6e-5 tt_27}

test tables-worst-all-corners {over all fifteen corners, a corner without its table fails} -body {
    clampsize::use_tables $good
    table_error {clampsize::worst max switching_threshold 1.0}
} -match glob -result "tables: cannot read */good/tt_m40/inverter.tsv"

test tables-worst-direction {a direction other than max or min is refused} -body {
    table_error {clampsize::worst_over {tt_27} highest switching_threshold 1.0}
} -result {tables: worst: expected max or min, got 'highest'}

# Built tables against hand calculations and second simulations

test tables-resistor-hand {segment R at tt, res nom, 27 C against the model card and an op} -body {
    clampsize::use_tables [real_tables]
    set table [clampsize::segment_resistance nom 27]

    # Model card of res_xhigh_po at w 0.35, l 6.5, rs 2000 ohm per square:
    # two heads of 188.2 / (weff' + 1.41) and a body of rs x leff / weff',
    # where weff' = w - 0.056 - 0.0672 x (0.69 - w) takes the current crowding.
    set leff [expr {6.5 - 0.0592}]
    set crowded [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set head [expr {188.2 / ($crowded + 1.41)}]
    set body [expr {2000.0 * $leff / $crowded}]
    set low_bias [expr {2 * $head + $body}]

    # With 1 V across, the body's voltage coefficient takes off 0.058 %:
    # 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with bp2 -0.1228 and bq2 1.304.
    set efac [expr {(1 - 0.2874 / 0.35 + 0.5252 * 0.2 * log($leff / 0.35)) / $leff}]
    set volts [expr {$body / $low_bias}]
    set at_one_volt [expr {2 * $head + $body * (1.1228 - 0.1228 * sqrt(1 + pow(1.304 * $volts * $efac, 2)))}]

    set fresh [fresh_ngspice resistor_op tt 27 {
Vtop top 0 1
Xsegment top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=6.5
.control
op
let r_ohm = -1 / i(vtop)
print r_ohm
.endc}]

    # Swapping r0 and r1 would move the table by 0.05 %.
    list [format %.0f $low_bias] [format %.0f $at_one_volt] \
        [agrees hand $table $at_one_volt 1e-4] \
        [agrees op $table [dict get $fresh r_ohm] 1e-5]
} -result {47731 47703 {hand ok} {op ok}}

test tables-resistor-temperature {ngspice R is flat over temperature; the model card's tc1 and tc2 are not} -body {
    clampsize::use_tables [real_tables]
    set room [clampsize::segment_resistance nom 27]
    set cold [clampsize::segment_resistance nom -40]
    set hot [clampsize::segment_resistance nom 125]

    set card [read_text [file join [kit] continuous models_resistors.spice]]
    if {![regexp {\.model resbody r tc1 = \{([^\}]*)\} tc2 = (\S+) tnom = (\S+)} $card -> tc1_text tc2 tnom]} {
        error "no resbody model line in models_resistors.spice"
    }
    set parameters [read_text [file join [kit] continuous parameters_res_nom.spice]]
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs = \{([0-9.]+)\+corner_factor\*([-0-9.]+)\}} $parameters -> rs shift]} {
        error "no xhigh_po sheet resistance in parameters_res_nom.spice"
    }
    # tc1 on the card is an expression of the sheet resistance
    set tc1 [expr [string map [list sw_sky130_fd_pr__res_xhigh_po_rs ($rs+$shift)] $tc1_text]]
    set factor_cold [expr {1 + $tc1 * (-40 - $tnom) + $tc2 * pow(-40 - $tnom, 2)}]
    set factor_hot [expr {1 + $tc1 * (125 - $tnom) + $tc2 * pow(125 - $tnom, 2)}]

    list [agrees cold_flat $cold $room 0.005] [agrees hot_flat $hot $room 0.005] \
        [format "tc1 %.3g tc2 %.3g tnom %g" $tc1 $tc2 $tnom] \
        [agrees card_cold $factor_cold 1.17 0.01] [agrees card_hot $factor_hot 0.78 0.01]
} -result {{cold_flat ok} {hot_flat ok} {tc1 -0.00247 tc2 2.7e-06 tnom 25} {card_cold ok} {card_hot ok}}

test tables-capacitor {capacitor unit in inversion at tt 27 against oxide capacitance and an AC run} -body {
    clampsize::use_tables [real_tables]
    set table [clampsize::capacitance tt_27 1.2]

    set models [read_text [file join [kit] continuous models_fet.spice]]
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8 " $models]
    if {$start < 0} {
        error "no sky130_fd_pr__nfet_01v8 in models_fet.spice"
    }
    set device [string range $models $start [string first .ends $models $start]]
    set toxe [lsort -unique -real [lmap {-> value} [regexp -all -inline {toxe = (\S+)} $device] {set value}]]
    set epsrox [lsort -unique -real [lmap {-> value} [regexp -all -inline {epsrox = (\S+)} $device] {set value}]]
    if {[llength $toxe] != 1 || [llength $epsrox] != 1} {
        error "nfet_01v8 bins differ in oxide: toxe $toxe epsrox $epsrox"
    }
    # W x L x eps_ox / tox of the 10 um by 10 um unit
    set oxide [expr {10e-6 * 10e-6 * $epsrox * 8.854187817e-12 / $toxe}]

    set fresh [fresh_ngspice capacitor_ac tt 27 {
Vgate gate 0 dc 1.2 ac 1
Xcapacitor 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10
.control
ac lin 1 1meg 1meg
let c_farad = -imag(i(vgate)) / (2 * pi * 1e6)
print c_farad
.endc}]

    list [format "toxe %g oxide %.4g" $toxe $oxide] [agrees oxide $table $oxide 0.15] \
        [agrees ac $table [dict get $fresh c_farad] 0.005]
} -result {{toxe 4.148e-09 oxide 8.325e-13} {oxide ok} {ac ok}}

test tables-cold-standby {off current of the inverter pfet at ff, -40 C against an op} -body {
    clampsize::use_tables [real_tables]
    set table [clampsize::summary inv_pfet ff_m40 1.0 ioff_per_um]

    # gmin as in the tables; the default would add 1.2 pA across the drain junction.
    set fresh [fresh_ngspice cold_standby ff -40 {
.option gmin=1e-15
Vsupply supply 0 1.2
Vdrain drain 0 0
Xpfet drain supply supply supply sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
.control
op
let ioff_per_um = i(vdrain) / 5
print ioff_per_um
.endc}]

    agrees op $table [dict get $fresh ioff_per_um] 0.01
} -result {op ok}

test tables-leaf-width {the inverter pfet table is swept at the inverter leaf's finger width} -body {
    set path [file join [real_tables] ff_m40 inv_pfet_summary.tsv]
    if {![regexp {^# inv_pfet (\S+) w (\S+) corner (\S+),} [read_text $path] -> model width corner]} {
        error "$path: no device line"
    }
    set leaf [clampsize::leaf inv_unit pfet]
    list [expr {$model eq [dict get $leaf model]}] [expr {$width == [dict get $leaf w]}] $corner
} -result {1 1 ff_m40}

# Thick-oxide tables of clamp_3v3
test tables-hv-capacitor {thick-oxide capacitor unit in inversion at tt 27 against oxide capacitance and an AC run} -body {
    clampsize::use_tables [real_tables]
    clampsize::use_table_prefix hv_
    set table [clampsize::capacitance tt_27 3.3]
    clampsize::use_table_prefix ""

    set models [read_text [file join [kit] continuous models_fet.spice]]
    set start [string first ".subckt  sky130_fd_pr__nfet_g5v0d10v5 " $models]
    if {$start < 0} {
        error "no sky130_fd_pr__nfet_g5v0d10v5 in models_fet.spice"
    }
    set device [string range $models $start [string first .ends $models $start]]
    set toxe [lsort -unique -real [lmap {-> value} [regexp -all -inline {toxe = (\S+)} $device] {set value}]]
    set epsrox [lsort -unique -real [lmap {-> value} [regexp -all -inline {epsrox = (\S+)} $device] {set value}]]
    if {[llength $toxe] != 1 || [llength $epsrox] != 1} {
        error "nfet_g5v0d10v5 bins differ in oxide: toxe $toxe epsrox $epsrox"
    }
    # W x L x eps_ox / tox of the 20 um by 10 um unit
    set oxide [expr {20e-6 * 10e-6 * $epsrox * 8.854187817e-12 / $toxe}]

    set fresh [fresh_ngspice hv_capacitor_ac tt 27 {
Vgate gate 0 dc 3.3 ac 1
Xcapacitor 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10
.control
ac lin 1 1meg 1meg
let c_farad = -imag(i(vgate)) / (2 * pi * 1e6)
print c_farad
.endc}]

    list [format "toxe %g oxide %.4g" $toxe $oxide] [agrees oxide $table $oxide 0.15] \
        [agrees ac $table [dict get $fresh c_farad] 0.005]
} -result {{toxe 1.16e-08 oxide 5.954e-13} {oxide ok} {ac ok}}

test tables-hv-cold-standby {off current of the thick-oxide inverter pfet at ff, -40 C and 3.3 V against an op} -body {
    clampsize::use_tables [real_tables]
    clampsize::use_table_prefix hv_
    set table [clampsize::summary inv_pfet ff_m40 0.5 ioff_per_um]
    clampsize::use_table_prefix ""

    set fresh [fresh_ngspice hv_cold_standby ff -40 {
.option gmin=1e-15
Vsupply supply 0 3.3
Vdrain drain 0 0
Xpfet drain supply supply supply sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.control
op
let ioff_per_um = i(vdrain) / 5
print ioff_per_um
.endc}]

    agrees op $table [dict get $fresh ioff_per_um] 0.01
} -result {op ok}

test tables-hv-inverter {the thick-oxide inverter's threshold at tt 27 against a DC run of the unit on 3.3 V} -body {
    clampsize::use_tables [real_tables]
    clampsize::use_table_prefix hv_
    set table [clampsize::switching_threshold tt_27 0.5]
    clampsize::use_table_prefix ""

    set fresh [fresh_ngspice hv_inverter_dc tt 27 {
Vdd vdd 0 3.3
Vin in 0 0
Xpfet out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=2
Xnfet out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.control
dc vin 0 3.3 0.0005
meas dc vm_v when v(out)=1.65
print vm_v
.endc}]

    list [expr {$table > 1.0 && $table < 2.3}] [agrees dc $table [dict get $fresh vm_v] 0.002]
} -result {1 {dc ok}}

test tables-hv-leaf-width {the thick-oxide pfet table is swept at the thick inverter leaf's model and finger width} -body {
    set path [file join [real_tables] ff_m40 hv_inv_pfet_summary.tsv]
    if {![regexp {^# hv_inv_pfet (\S+) w (\S+) corner (\S+),} [read_text $path] -> model width corner]} {
        error "$path: no device line"
    }
    set leaf [dict get $clampsize::leaf_sets thick leaves inv_unit pfet]
    list [expr {$model eq [dict get $leaf model]}] [expr {$width == [dict get $leaf w]}] $corner
} -result {1 1 ff_m40}

test tables-failed-run {an ngspice error leaves no table behind} -body {
    set folder [makeDirectory failed_run]
    set sim [file join $folder sim]
    file mkdir $sim
    foreach path [glob [file join $root sim *.spice] [file join $root sim table.tcl]] {
        file copy -force $path $sim
    }
    set channel [open [file join $sim capacitor.spice] w]
    puts $channel "Capacitor deck with an unknown device\n.include setup.spice\nXcapacitor 0 gate 0 0 no_such_device\n.end"
    close $channel
    set output [file join $folder tt_27 capacitor.tsv]
    file mkdir [file dirname $output]
    close [open $output w]

    set status [catch {exec [info nameofexecutable] [file join $sim table.tcl] tt_27 capacitor \
        $output [file join $folder run] 2>@1} message]
    list $status [file exists $output] [file exists $output.partial] [string match "*ngspice failed*" $message]
} -result {1 0 0 1}

cleanupTests
