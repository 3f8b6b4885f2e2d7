# One device table of one corner: tclsh sim/table.tcl CORNER TABLE OUTPUT RUN_FOLDER ?SPEC?

set sim [file dirname [file normalize [info script]]]

# Finger widths are the leaf cells' own, because off current depends on the
# model bin of the width (lib/clampsize/leaves.tcl).
set devices {
    clamp    {model sky130_fd_pr__nfet_01v8     polarity 1  w 20 lengths {0.15 0.18 0.25 0.5}}
    inv_nfet {model sky130_fd_pr__nfet_01v8_lvt polarity 1  w 5  lengths {0.35 0.5 1.0 2.0}}
    inv_pfet {model sky130_fd_pr__pfet_01v8_lvt polarity -1 w 5  lengths {0.35 0.5 1.0 2.0}}
    restorer {model sky130_fd_pr__pfet_01v8_lvt polarity -1 w 1  lengths {0.35 0.5 1.0}}
}

# Devices of stack_clamp_3v3, swept to 6 V and summarised at half the
# 3.3 V rail, which every device sees in steady state
set stack_device {deck device_3v3.spice summary summary_3v3.spice rail 6.0 bias 1.65
    vds {0 0.05 0.1 0.3 0.6 1.0 1.65 2.0 2.5 3.0 3.5 4.0 5.0 6.0} vgs_count 61}
foreach {key device} {
    stack_clamp {model sky130_fd_pr__pfet_01v8 polarity -1 w 20 lengths {0.15 0.18 0.25 0.5}}
    stack_nfet  {model sky130_fd_pr__nfet_01v8 polarity 1  w 5  lengths {0.25}}
    stack_pfet  {model sky130_fd_pr__pfet_01v8 polarity -1 w 5  lengths {0.25}}
    weak_nfet   {model sky130_fd_pr__nfet_01v8 polarity 1  w 1  lengths {1.0}}
    weak_pfet   {model sky130_fd_pr__pfet_01v8 polarity -1 w 1  lengths {1.0}}
} {
    dict set devices $key [dict merge $stack_device $device]
}

# Thick-oxide devices of clamp_3v3, at the widths of its leaves, swept as
# the stack's and summarised on its 3.3 V rail
foreach {key device} {
    hv_clamp    {model sky130_fd_pr__nfet_g5v0d10v5 polarity 1  w 20 lengths {0.5 0.6 0.8 1.0}}
    hv_inv_nfet {model sky130_fd_pr__nfet_g5v0d10v5 polarity 1  w 5  lengths {0.5 1.0 2.0}}
    hv_inv_pfet {model sky130_fd_pr__pfet_g5v0d10v5 polarity -1 w 5  lengths {0.5 1.0 2.0}}
    hv_restorer {model sky130_fd_pr__pfet_g5v0d10v5 polarity -1 w 1  lengths {0.5 1.0 2.0}}
} {
    dict set devices $key [dict merge $stack_device $device {bias 3.3}]
}

# Roles of a block's specification that name the model of each table. The
# decks of the inverter, capacitor and resistor tables name their devices
# in lines of their own, which are rewritten to the specification's models
# when a specification is given.
set table_roles {
    clamp clamp inv_nfet inverter.nfet inv_pfet inverter.pfet restorer restorer
    hv_clamp clamp hv_inv_nfet inverter.nfet hv_inv_pfet inverter.pfet hv_restorer restorer
}
set deck_roles {
    capacitor    {Xcapacitor capacitor}
    hv_capacitor {Xcapacitor capacitor}
    inverter     {Xpfet inverter.pfet Xnfet inverter.nfet}
    hv_inverter  {Xpfet inverter.pfet Xnfet inverter.nfet}
    resistor     {Xsegment timer}
}
set chosen {}

# Inverter and capacitor tables of each leaf set: the deck, the supply
# or the top of the bias, and the lengths or the step. The unit and the
# text name what the deck draws.
set inverters {
    inverter {deck inverter.spice supply 1.2 lengths {0.35 0.5 1.0 2.0}
        text "sky130_fd_pr__pfet_01v8_lvt 2 x w 5 at l lp, sky130_fd_pr__nfet_01v8_lvt w 5 l 0.35"}
    hv_inverter {deck hv_inverter.spice supply 3.3 lengths {0.5 1.0 2.0}
        text "sky130_fd_pr__pfet_g5v0d10v5 2 x w 5 at l lp, sky130_fd_pr__nfet_g5v0d10v5 w 5 l 0.5"}
}
set capacitors {
    capacitor {deck capacitor.spice step 0.05 count 25 text "sky130_fd_pr__nfet_01v8 w 10 l 10"}
    hv_capacitor {deck hv_capacitor.spice step 0.1 count 34 text "sky130_fd_pr__nfet_g5v0d10v5 w 20 l 10"}
}

# First stages of stack_clamp_3v3: pfet and nfet as w l m, each on the
# supply of its half in steady state and on the whole rail
set stack_stages {
    upper_first {pfet {1 1.0 1} nfet {1 1.0 1}}
    lower_first {pfet {5 0.25 2} nfet {5 0.25 1}}
}
set stack_supplies {1.65 3.3}
set processes {tt ss ff sf fs}
set temperatures {m40 -40 27 27 125 125}
set resistor_options {low nom high}

# Grids as the decks sweep them
set vds_grid {0.05 0.1 0.3 0.6 1.2 2.0 3.0 4.0}
set vgs_count 41
set vgs_step 0.1
set threshold_step 0.001
set threshold_count 2001

# Below this a drain current is at ngspice's numerical floor and its sign means nothing
set current_floor 1e-12

proc fail {message} {
    puts stderr "table: $message"
    exit 1
}

# Plain decimals only; the tests run this script from a copy, away from lib/
proc number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Corner names

proc parse_corner {corner} {
    global processes temperatures
    if {![regexp {^([a-z]+)_([a-z0-9]+)$} $corner -> process temp_name]
            || $process ni $processes || ![dict exists $temperatures $temp_name]} {
        fail "unknown corner '$corner'"
    }
    return [list $process [dict get $temperatures $temp_name]]
}

# The kit's rescap files move res and cap together and hold legacy discrete
# values that res_xhigh_po and the MOS devices do not use, so res low and
# high take res_low__cap_low and res_high__cap_high. Cap stays nominal.
proc setup_text {process temp res extra} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $kit]} {
        fail "no combined sky130 models under $kit"
    }
    set rescap_name [dict get {low low nom typical high high} $res]
    set rescap res_${rescap_name}__cap_$rescap_name
    set cap nom

    set text "* $process at $temp C, res $res, cap $cap\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $name=0\n"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    set includes [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice]
    foreach include $includes {
        set path [file join $kit $include]
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        append text ".include $path\n"
    }
    append text ".temp $temp\n"
    # The default gmin of 1e-12 S across each junction would add 1.2 pA per
    # device at 1.2 V, more than the cold off current of most of them.
    append text ".option gmin=1e-15\n"
    append text $extra
    return $text
}

# One ngspice run

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Models of a specification's devices entry, by role
proc read_devices {path} {
    if {![file readable $path]} {
        fail "cannot read specification $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set spec [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $spec}] || [llength $spec] % 2 || ![dict exists $spec devices]} {
        fail "$path: no devices entry in a Tcl dict"
    }
    set models {}
    foreach role {clamp inverter.nfet inverter.pfet restorer capacitor timer} {
        set keys [split $role .]
        if {![dict exists [dict get $spec devices] {*}$keys model]} {
            fail "$path: no model for devices.$role"
        }
        dict set models $role [dict get [dict get $spec devices] {*}$keys model]
    }
    return $models
}

# The deck of a table, with its device lines on the specification's models
proc deck_text {deck table} {
    global sim chosen deck_roles
    set channel [open [file join $sim $deck] r]
    set text [read $channel]
    close $channel
    if {![dict size $chosen] || ![dict exists $deck_roles $table]} {
        return $text
    }
    set lines [split $text \n]
    dict for {instance role} [dict get $deck_roles $table] {
        set index [lsearch -regexp $lines "^$instance\\s"]
        set line [lindex $lines $index]
        if {$index < 0 || ![regsub {\msky130_fd_pr__\w+} $line [dict get $chosen $role] line]} {
            fail "sim/$deck: no device line $instance to give the model of $role"
        }
        lset lines $index $line
    }
    return [join $lines \n]
}

proc run_ngspice {folder deck setup {table ""}} {
    global sim env
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder $deck] [deck_text $deck $table]
    write_file [file join $folder setup.spice] $setup
    write_file [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    set env(OMP_NUM_THREADS) 1
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        set first ""
        if {[file readable $log]} {
            set channel [open $log r]
            regexp -line {^.*[Ee]rror.*$} [read $channel] first
            close $channel
        }
        fail "ngspice failed in $folder: [expr {$first ne "" ? $first : $message}]; see $log"
    }

    # Anything ngspice complains about fails the table
    set channel [open $log r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp -nocase {error|abort|\mnan\M|\minf\M|too small|singular|converge|stepping failed|warning} $line]} {
            close $channel
            fail "$log line $number: $line"
        }
    }
    close $channel
}

# Rows of numbers that a deck wrote with wrdata
proc read_data {path columns count} {
    if {![file readable $path]} {
        fail "ngspice wrote no $path"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $channel
            fail "$path line $number: expected $columns columns: $line"
        }
        foreach field $fields {
            if {![number $field]} {
                close $channel
                fail "$path line $number: '$field' is not a finite number"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] != $count} {
        fail "$path: expected $count rows, got [llength $rows]"
    }
    return $rows
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

# Current of a device in its own direction, as a magnitude
proc magnitude {current polarity where} {
    global current_floor
    set oriented [expr {$polarity * $current}]
    if {$oriented < 0 && abs($oriented) > $current_floor} {
        fail "$where: drain current $current flows against the device"
    }
    return [expr {abs($current)}]
}

# A key of a device's entry, or the default of block 1's devices
proc device_option {device key default} {
    if {[dict exists $device $key]} {
        return [dict get $device $key]
    }
    return $default
}

proc device_setup {process temp device l} {
    set polarity [dict get $device polarity]
    set rail [expr {$polarity > 0 ? 0 : [device_option $device rail 4.0]}]
    set extra ".param polarity=$polarity rail=$rail\n"
    if {[dict exists $device bias]} {
        append extra ".param bias=[dict get $device bias]\n"
    }
    append extra ".subckt dut drain gate source body\n"
    append extra "X0 drain gate source body [dict get $device model] w=[dict get $device w] l=$l\n"
    append extra ".ends dut\n"
    return [setup_text $process $temp nom $extra]
}

# Tables

proc current_table {corner key run} {
    global devices vds_grid vgs_count vgs_step
    lassign [parse_corner $corner] process temp
    set device [dict get $devices $key]
    set w [dict get $device w]
    set deck [device_option $device deck device.spice]
    set vds_grid [device_option $device vds $vds_grid]
    set vgs_count [device_option $device vgs_count $vgs_count]
    set rows {}
    foreach l [dict get $device lengths] {
        set folder [file join $run l$l]
        run_ngspice $folder $deck [device_setup $process $temp $device $l]
        set data [read_data [file join $folder current.data] 3 [expr {[llength $vds_grid] * $vgs_count}]]
        set index 0
        foreach vds $vds_grid {
            for {set step 0} {$step < $vgs_count} {incr step} {
                lassign [lindex $data $index] vgs applied current
                incr index
                if {![near $vgs [expr {$step * $vgs_step}]] || ![near $applied $vds]} {
                    fail "$folder/current.data row $index: expected vgs [expr {$step * $vgs_step}] vds $vds, got $vgs $applied"
                }
                set id [magnitude $current [dict get $device polarity] "$folder vgs $vgs vds $vds"]
                lappend rows [format "%s\t%.2f\t%.2f\t%.6e" $l $vgs $vds [expr {$id / $w}]]
            }
        }
    }
    return [list \
        "# $key [dict get $device model] w $w corner $corner, from sim/$deck" \
        "# |ID|/W in A/um over |VGS| and |VDS| in V, l in um" \
        "# source and body on the rail, $process at $temp C, res nom, cap nom, ngspice gmin 1e-15" \
        "l\tvgs\tvds\tid_per_um" {*}$rows]
}

# Constant-current threshold: |ID|/W = 0.1 uA x (1 um / L), interpolated in log |ID|
proc threshold {data w l where} {
    set target [expr {1e-7 / $l}]
    set previous ""
    foreach row $data {
        lassign $row vgs current
        set density [expr {abs($current) / $w}]
        if {$previous ne "" && $density >= $target} {
            lassign $previous vgs_low density_low
            if {$density_low <= 0} {
                fail "$where: zero current at vgs $vgs_low"
            }
            set fraction [expr {log($target / $density_low) / log($density / $density_low)}]
            return [expr {$vgs_low + $fraction * ($vgs - $vgs_low)}]
        }
        if {$previous eq "" && $density >= $target} {
            fail "$where: |ID|/W is above [format %.3g $target] A/um already at vgs 0"
        }
        set previous [list $vgs $density]
    }
    fail "$where: |ID|/W stays below [format %.3g $target] A/um up to vgs $vgs"
}

proc summary_table {corner key run} {
    global devices threshold_count threshold_step
    lassign [parse_corner $corner] process temp
    set device [dict get $devices $key]
    set w [dict get $device w]
    set deck [device_option $device summary summary.spice]
    set bias [device_option $device bias 1.2]
    set rows {}
    foreach l [dict get $device lengths] {
        set folder [file join $run l$l]
        run_ngspice $folder $deck [device_setup $process $temp $device $l]

        set sweep [read_data [file join $folder threshold.data] 2 $threshold_count]
        set index 0
        foreach row $sweep {
            if {![near [lindex $row 0] [expr {$index * $threshold_step}]]} {
                fail "$folder/threshold.data row [expr {$index + 1}]: expected vgs [expr {$index * $threshold_step}]"
            }
            magnitude [lindex $row 1] [dict get $device polarity] "$folder vgs [lindex $row 0]"
            incr index
        }
        set vth [threshold $sweep $w $l "$folder/threshold.data"]

        set off [lindex [read_data [file join $folder off.data] 2 1] 0 1]
        set ioff [expr {[magnitude $off [dict get $device polarity] "$folder off"] / $w}]

        set cgg [lindex [read_data [file join $folder gate.data] 2 1] 0 1]
        if {$cgg <= 0} {
            fail "$folder/gate.data: gate capacitance $cgg is not positive"
        }
        lappend rows [format "%s\t%.4f\t%.4e\t%.4e" $l $vth $ioff [expr {$cgg / $w}]]
    }
    return [list \
        "# $key [dict get $device model] w $w corner $corner, from sim/$deck" \
        "# vth in V where |ID|/W = 0.1 uA x (1 um / L) at |VDS| 0.05 V, interpolated in log |ID|" \
        "# ioff_per_um in A/um at VGS 0 and |VDS| $bias V" \
        "# cgg_per_um in F/um from an AC run at 1 MHz, |VGS| $bias V and VDS 0" \
        "# source and body on the rail, $process at $temp C, res nom, cap nom, ngspice gmin 1e-15" \
        "l\tvth\tioff_per_um\tcgg_per_um" {*}$rows]
}

proc inverter_table {corner table run} {
    global inverters
    lassign [parse_corner $corner] process temp
    dict with inverters $table {}
    set half [expr {$supply / 2.0}]
    set points [expr {int(round($supply / 0.001)) + 1}]
    set rows {}
    foreach lp $lengths {
        set folder [file join $run lp$lp]
        run_ngspice $folder $deck [setup_text $process $temp nom ".param lp=$lp\n"] $table
        set data [read_data [file join $folder transfer.data] 2 $points]
        set crossings {}
        set previous ""
        foreach row $data {
            lassign $row vin vout
            if {$previous ne ""} {
                lassign $previous vin_low vout_low
                if {($vout_low >= $half) != ($vout >= $half)} {
                    lappend crossings [expr {$vin_low + ($vout_low - $half) / ($vout_low - $vout) * ($vin - $vin_low)}]
                }
            }
            set previous $row
        }
        if {[llength $crossings] != 1} {
            fail "$folder/transfer.data: output crosses $half V [llength $crossings] times"
        }
        if {[lindex $data 0 1] < $half} {
            fail "$folder/transfer.data: output starts low"
        }
        lappend rows [format "%s\t%.4f" $lp [lindex $crossings 0]]
    }
    return [list \
        "# inverter unit cell corner $corner, from sim/$deck" \
        "# $text, unloaded, on $supply V" \
        "# vm in V is the input at which the output crosses $half V" \
        "# $process at $temp C, res nom, cap nom, ngspice gmin 1e-15" \
        "lp\tvm" {*}$rows]
}

proc capacitor_table {corner table run} {
    global capacitors
    lassign [parse_corner $corner] process temp
    dict with capacitors $table {}
    run_ngspice $run $deck [setup_text $process $temp nom ""] $table
    set data [read_data [file join $run capacitance.data] 3 $count]
    set rows {}
    set index 0
    foreach row $data {
        lassign $row frequency vg capacitance
        if {![near $vg [expr {$index * $step}]]} {
            fail "$run/capacitance.data row [expr {$index + 1}]: expected vg [expr {$index * $step}], got $vg"
        }
        if {$capacitance <= 0} {
            fail "$run/capacitance.data row [expr {$index + 1}]: capacitance $capacitance is not positive"
        }
        lappend rows [format "%.2f\t%.5e" $vg $capacitance]
        incr index
    }
    return [list \
        "# capacitor unit $text corner $corner, from sim/$deck" \
        "# small-signal C in F at 1 MHz over gate bias in V, drain, source and body tied to ground" \
        "# $process at $temp C, res nom, cap nom, ngspice gmin 1e-15" \
        "vg\tc_farad" {*}$rows]
}

proc pcap_table {corner run} {
    lassign [parse_corner $corner] process temp
    run_ngspice $run pcap.spice [setup_text $process $temp nom ""]
    set data [read_data [file join $run capacitance.data] 3 34]
    set rows {}
    set index 0
    foreach row $data {
        lassign $row frequency bias capacitance
        if {![near $bias [expr {$index * 0.1}]]} {
            fail "$run/capacitance.data row [expr {$index + 1}]: expected vwg [expr {$index * 0.1}], got $bias"
        }
        if {$capacitance <= 0} {
            fail "$run/capacitance.data row [expr {$index + 1}]: capacitance $capacitance is not positive"
        }
        lappend rows [format "%.2f\t%.5e" $bias $capacitance]
        incr index
    }
    return [list \
        "# timer capacitor unit of stack_clamp_3v3, sky130_fd_pr__pfet_01v8 w 10 l 10 corner $corner, from sim/pcap.spice" \
        "# small-signal C in F at 1 MHz over vwg, the well (with drain and source) over the gate in V" \
        "# $process at $temp C, res nom, cap nom, ngspice gmin 1e-15" \
        "vwg\tc_farad" {*}$rows]
}

# Input at which the output of a first stage crosses half its supply
proc stack_inverter_table {corner run} {
    global stack_stages stack_supplies
    lassign [parse_corner $corner] process temp
    set rows {}
    dict for {stage devices} $stack_stages {
        lassign [dict get $devices pfet] wp lp mp
        lassign [dict get $devices nfet] wn ln mn
        foreach supply $stack_supplies {
            set folder [file join $run ${stage}_$supply]
            set parameters ".param supply=$supply pw=$wp pl=$lp pm=$mp nw=$wn nl=$ln nm=$mn\n"
            run_ngspice $folder stack_inverter.spice [setup_text $process $temp nom $parameters]
            set data [read_data [file join $folder transfer.data] 2 3301]
            set half [expr {$supply / 2.0}]
            set crossings {}
            set previous ""
            foreach row $data {
                lassign $row vin vout
                if {$previous ne ""} {
                    lassign $previous vin_low vout_low
                    if {($vout_low >= $half) != ($vout >= $half)} {
                        lappend crossings [expr {$vin_low + ($vout_low - $half) / ($vout_low - $vout) * ($vin - $vin_low)}]
                    }
                }
                set previous $row
            }
            if {[llength $crossings] != 1} {
                fail "$folder/transfer.data: output crosses $half V [llength $crossings] times"
            }
            if {[lindex $data 0 1] < $half} {
                fail "$folder/transfer.data: output starts low"
            }
            lappend rows [format "%s\t%s\t%.4f" $stage $supply [lindex $crossings 0]]
        }
    }
    return [list \
        "# first stages of stack_clamp_3v3 corner $corner, from sim/stack_inverter.spice" \
        "# sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8 as [join [lmap {stage devices} $stack_stages {format "%s %s" $stage $devices}] {, }] (w l m), unloaded" \
        "# vm in V is the input at which the output crosses half the supply, both over the nfet's source" \
        "# $process at $temp C, res nom, cap nom, ngspice gmin 1e-15" \
        "stage\tsupply\tvm" {*}$rows]
}

proc resistor_table {run} {
    global resistor_options temperatures
    set rows {}
    foreach res $resistor_options {
        foreach {name temp} $temperatures {
            set folder [file join $run ${res}_$name]
            run_ngspice $folder resistor.spice [setup_text tt $temp $res ""] resistor
            set current [lindex [read_data [file join $folder resistor.data] 2 1] 0 1]
            if {$current >= 0} {
                fail "$folder/resistor.data: supply current $current does not flow into the segment"
            }
            lappend rows [format "%s\t%s\t%.2f" $res $temp [expr {-1.0 / $current}]]
        }
    }
    return [list \
        "# resistor segment sky130_fd_pr__res_xhigh_po_0p35 l 6.5 corner rescap, from sim/resistor.spice" \
        "# r_ohm is 1 V over the op current with r1 and the substrate at 0 V, at tt with cap nom" \
        "# ngspice leaves the model card's tc1 and tc2 of the body out, so r_ohm is nearly flat over temp" \
        "res\ttemp\tr_ohm" {*}$rows]
}

# Command line

if {[llength $argv] ni {4 5}} {
    fail "usage: tclsh sim/table.tcl CORNER TABLE OUTPUT RUN_FOLDER ?SPEC?"
}
lassign $argv corner table output run spec
file delete -force $output $output.partial

# Without a specification the models above stand. A specification gives
# the model of the device that this table sweeps.
if {$spec ne ""} {
    set chosen [read_devices $spec]
    set swept $table
    regexp {^(.+)_summary$} $table -> swept
    if {[dict exists $table_roles $swept] && [dict exists $devices $swept]} {
        dict set devices $swept model [dict get $chosen [dict get $table_roles $swept]]
    }
}

if {$corner eq "rescap"} {
    if {$table ne "resistor"} {
        fail "corner rescap has only the resistor table, not '$table'"
    }
    set lines [resistor_table $run]
} elseif {[dict exists $inverters $table]} {
    set lines [inverter_table $corner $table $run]
} elseif {[dict exists $capacitors $table]} {
    set lines [capacitor_table $corner $table $run]
} elseif {$table eq "pcap"} {
    set lines [pcap_table $corner $run]
} elseif {$table eq "stack_inverter"} {
    set lines [stack_inverter_table $corner $run]
} elseif {[dict exists $devices $table]} {
    set lines [current_table $corner $table $run]
} elseif {[regexp {^(.+)_summary$} $table -> key] && [dict exists $devices $key]} {
    set lines [summary_table $corner $key $run]
} else {
    fail "unknown table '$table'"
}

# Written under a temporary name so that a failed run never leaves a table
file mkdir [file dirname $output]
set partial $output.partial
write_file $partial "[join $lines \n]\n"
file rename -force $partial $output
