# The stack's steady-state benches: the bias bench's device lines against a netlist, its arithmetic and its op
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require clampsize
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set benches [file join $root benches stack_clamp_3v3]
set bias [file join $benches bias.spice]
set cases [file join $root tests cases stack]
set prototype [file join $cases prototype.spice]
set typical {process tt res nom cap nom temp 27}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, got '$message'"
    }
    return $message
}

# Bench and netlist readers

# The bench's MOS devices as {drain gate source body}. Every net must be
# read from the net of its own name, VDD from the supply and VSS as 0.
proc bench_devices {deck} {
    if {![file readable $deck]} {
        error "cannot read $deck"
    }
    set read {}
    set devices {}
    foreach line [split [read_file $deck] \n] {
        set line [string trim $line]
        if {$line eq {let v_vdd = v(vdd)}} {
            lappend read vdd
        } elseif {$line eq {let v_vss = 0}} {
            lappend read vss
        } elseif {[regexp {^let v_(\w+) = v\(xdut\.(\w+)\)$} $line -> name net]} {
            if {$name ne $net} {
                error "$deck: v_$name is read from $net"
            }
            lappend read $net
        } elseif {[string match {let worst = *} $line] && $line ne {let worst = vector(3) * 0}} {
            if {![regexp {^let worst = larger\(worst, device\(v_(\w+), v_(\w+), v_(\w+), v_(\w+)\)\)$} $line -> drain gate source body]} {
                error "$deck: cannot read '$line'"
            }
            lappend devices [list $drain $gate $source $body]
        }
    }
    if {![llength $devices]} {
        error "$deck: no device lines"
    }
    foreach device $devices {
        foreach net $device {
            if {$net ni $read} {
                error "$deck: a device line uses v_$net, which is never read"
            }
        }
    }
    return $devices
}

# Kit devices of subcircuit CELL as dicts of instance, model, kind and nets,
# with nets in lower case and the two ports as vdd and vss.
proc netlist_devices {path cell} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set lines {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [string tolower $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $words -> name ports]} {
            if {$inside} {
                error "$path: subcircuit $name inside $cell"
            }
            if {$name eq $cell} {
                if {[llength $ports] != 2} {
                    error "$path: $cell has ports '$ports', expected VDD and VSS"
                }
                set inside 1
                set found 1
                set rename [dict create [lindex $ports 0] vdd [lindex $ports 1] vss]
            }
            continue
        }
        if {!$inside} continue
        if {[regexp {^\.ends} $words]} {
            set inside 0
            continue
        }
        set tokens [regexp -all -inline {\S+} $words]
        set first [lsearch -regexp $tokens =]
        set names [expr {$first < 0 ? $tokens : [lrange $tokens 0 $first-1]}]
        set instance [lindex $names 0]
        if {[string index $instance 0] ne "x"} {
            error "$path: '$line' is not a kit device"
        }
        set model [lindex $names end]
        set nets [lmap net [lrange $names 1 end-1] {
            expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}
        }]
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            set kind mos
            set count 4
        } elseif {[regexp {^sky130_fd_pr__res_} $model]} {
            set kind resistor
            set count 3
        } else {
            error "$path: $instance is a $model, which the bias bench has no rule for"
        }
        if {[llength $nets] != $count} {
            error "$path: $instance has [llength $nets] nets, a $kind has $count"
        }
        lappend devices [dict create instance $instance model $model kind $kind nets $nets]
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {$inside} {
        error "$path: no .ends of $cell"
    }
    return $devices
}

# Drain and source swap without changing any figure
proc device_key {nets} {
    lassign $nets drain gate source body
    return [list {*}[lsort [list $drain $source]] $gate $body]
}

proc terminals {nets} {
    lassign $nets drain gate source body
    return "drain $drain, gate $gate, source $source, body $body"
}

# Every MOS device of the netlist against the bench's lines; empty when they agree
proc coverage {deck netlist} {
    set lines [bench_devices $deck]
    set keys [lmap nets $lines {device_key $nets}]
    set problems {}
    set matched {}
    foreach device [netlist_devices $netlist stack_clamp_3v3] {
        if {[dict get $device kind] ne "mos"} continue
        set key [device_key [dict get $device nets]]
        if {$key ni $keys} {
            lappend problems "[dict get $device instance] on [terminals [dict get $device nets]] has no line in the bench"
        }
        lappend matched $key
    }
    foreach nets $lines key $keys {
        if {$key ni $matched} {
            lappend problems "the line on [terminals $nets] matches no device"
        }
    }
    return $problems
}

# The prototype with each {old new} replaced once
proc edited_prototype {name edits} {
    set text [read_file $::prototype]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "the prototype has no '$old'"
        }
        set at [string first $old $text]
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join [makeDirectory netlists] $name.spice]
    write_file $path $text
    return $path
}

proc edited_bench {name old new} {
    set text [read_file $::bias]
    if {[string first $old $text] < 0} {
        error "the bias bench has no '$old'"
    }
    set path [file join [makeDirectory decks] $name.spice]
    write_file $path [string map [list $old $new] $text]
    return $path
}

# Device lines against netlists
test bias-covers-prototype {the bias bench has a line for every MOS device of the prototype} -body {
    list [coverage $bias $prototype] [llength [bench_devices $bias]]
} -result {{} 16}

test bias-prototype-kinds {the prototype holds 16 MOS devices and 33 resistors and nothing else} -body {
    set counts {}
    foreach device [netlist_devices $prototype stack_clamp_3v3] {
        dict incr counts [dict get $device kind]
    }
    set counts
} -result {mos 16 resistor 33}

test bias-split-device {a clamp split into parallel instances of other names is still covered} -body {
    coverage $bias [edited_prototype split {
        {XMtop mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 m=160}
        "XMtop_a mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 m=80\nXMtop_b mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 m=80"
    }]
} -result {}

test bias-swapped-drain {a device with drain and source swapped is still covered} -body {
    coverage $bias [edited_prototype swapped {
        {XMbottom VSS gate_bottom mid mid} {XMbottom mid gate_bottom VSS mid}
    }]
} -result {}

test bias-continuation {a device written over a continuation line is read} -body {
    coverage $bias [edited_prototype continued {
        {XMl2n gate_bottom lower1 VSS VSS sky130_fd_pr__nfet_01v8} "XMl2n gate_bottom lower1\n+ VSS VSS sky130_fd_pr__nfet_01v8"
    }]
} -result {}

test bias-port-names {other port names of the subcircuit stand for VDD and VSS} -body {
    set path [file join [makeDirectory netlists] ports.spice]
    write_file $path [string map {VDD vpwr VSS vgnd} [read_file $prototype]]
    coverage $bias $path
} -result {}

test bias-body-moved {an nfet of the upper chain moved from its p-well on Nbias to a body on VSS is named, and so is its line} -body {
    coverage $bias [edited_prototype body_moved {
        {XMu2n upper2 upper1 nbias nbias} {XMu2n upper2 upper1 nbias VSS}
    }]
} -result {{xmu2n on drain upper2, gate upper1, source nbias, body vss has no line in the bench} {the line on drain upper2, gate upper1, source nbias, body nbias matches no device}}

test bias-extra-stage {a fifth stage on a new net is named, device by device} -body {
    coverage $bias [edited_prototype extra_stage {
        {* lower predriver} "XMu5p upper4 gate_top VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25\nXMu5n upper4 gate_top nbias nbias sky130_fd_pr__nfet_01v8 W=1 L=0.25\n* lower predriver"
    }]
} -result {{xmu5p on drain upper4, gate gate_top, source vdd, body vdd has no line in the bench} {xmu5n on drain upper4, gate gate_top, source nbias, body nbias has no line in the bench}}

test bias-device-removed {a line whose device has gone is named} -body {
    coverage $bias [edited_prototype removed {
        {XMl2n gate_bottom lower1 VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=0.25 m=4} {}
    }]
} -result {{the line on drain gate_bottom, gate lower1, source vss, body vss matches no device}}

test bias-unknown-kind {a device kind the bench has no rule for fails, naming it} -body {
    set path [edited_prototype mim {
        {* lower predriver} "XCmim mid VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n* lower predriver"
    }]
    failure {coverage $bias $path}
} -result "[file join [temporaryDirectory] netlists mim.spice]: xcmim is a sky130_fd_pr__cap_mim_m3_1, which the bias bench has no rule for"

test bias-element-line {a device that is no kit subcircuit fails, naming the line} -body {
    set path [edited_prototype element {{* lower predriver} "C1 mid VSS 1p\n* lower predriver"}]
    failure {coverage $bias $path}
} -result "[file join [temporaryDirectory] netlists element.spice]: 'C1 mid VSS 1p' is not a kit device"

test bias-garbled-device {a MOS device with three nets fails, naming it} -body {
    set path [edited_prototype garbled {{XMtop mid gate_top VDD VDD} {XMtop mid gate_top VDD}}]
    failure {coverage $bias $path}
} -result "[file join [temporaryDirectory] netlists garbled.spice]: xmtop has 3 nets, a mos has 4"

test bias-no-subcircuit {a netlist without the subcircuit fails} -body {
    failure {coverage $bias [file join $cases .. cross one_resistor.spice]}
} -result "[file join $cases .. cross one_resistor.spice]: no subcircuit stack_clamp_3v3"

test bias-missing-netlist {a missing netlist fails} -body {
    failure {coverage $bias [file join $cases no_such_netlist.spice]}
} -result "cannot read [file join $cases no_such_netlist.spice]"

test bias-garbled-line {a device line of the bench that cannot be read fails} -body {
    set deck [edited_bench garbled_line {device(v_mid, v_gate_top, v_vdd, v_vdd)} {device(v_mid, v_gate_top, v_vdd)}]
    failure {bench_devices $deck}
} -result "[file join [temporaryDirectory] decks garbled_line.spice]: cannot read 'let worst = larger(worst, device(v_mid, v_gate_top, v_vdd))'"

test bias-unread-net {a device line on a net the bench never reads fails} -body {
    set deck [edited_bench unread {let v_lower1 = v(xdut.lower1)} {}]
    failure {bench_devices $deck}
} -result "[file join [temporaryDirectory] decks unread.spice]: a device line uses v_lower1, which is never read"

test bias-wrong-net {a net read from another net's voltage fails} -body {
    set deck [edited_bench wrong {let v_upper2 = v(xdut.upper2)} {let v_upper2 = v(xdut.upper3)}]
    failure {bench_devices $deck}
} -result "[file join [temporaryDirectory] decks wrong.spice]: v_upper2 is read from upper3"

# The bench's arithmetic on stand-ins that hold each named net with a source

proc source_stand_in {name voltages} {
    set lines [list "* stand-in for stack_clamp_3v3: sources on the named nets" ".subckt stack_clamp_3v3 VDD VSS"]
    # Each net through 1 ohm, since ngspice cannot start an op from a
    # nodeset on a node that a source holds
    dict for {net volts} $voltages {
        lappend lines "V$net ${net}_source VSS $volts" "R$net ${net}_source $net 1"
    }
    lappend lines ".ends stack_clamp_3v3"
    set path [file join [makeDirectory stand_ins] $name.spice]
    write_file $path [join $lines \n]\n
    return $path
}

# Largest oxide, drain-source and body voltages of the prototype's devices at VOLTAGES
proc prototype_figures {voltages} {
    dict set voltages vdd 3.3
    dict set voltages vss 0.0
    set worst {0.0 0.0 0.0}
    foreach device [netlist_devices $::prototype stack_clamp_3v3] {
        if {[dict get $device kind] ne "mos"} continue
        lassign [lmap net [dict get $device nets] {dict get $voltages $net}] drain gate source body
        set figures [list \
            [expr {max(abs($gate - $drain), abs($gate - $source))}] \
            [expr {abs($drain - $source)}] \
            [expr {max(abs($body - $drain), abs($body - $gate), abs($body - $source))}]]
        set worst [lmap old $worst new $figures {expr {max($old, $new)}}]
    }
    return [lmap value $worst {format %.4f $value}]
}

proc bias_figures {netlist {corner {}} {vdd 3.3}} {
    if {$corner eq ""} {
        set corner $::typical
    }
    set folder [file join [makeDirectory runs] [file rootname [file tail $netlist]]_[dict get $corner process]_[dict get $corner temp]]
    set printed [clampsize::run_bench $::bias $corner [dict create vdd $vdd] $netlist $folder \
        {nbias_ratio mid_ratio oxide_max_v vds_max_v body_max_v}]
    return [lmap name {nbias_ratio mid_ratio oxide_max_v vds_max_v body_max_v} {format %.4f [dict get $printed $name]}]
}

# The top clamp, the first line, sees the most of each figure
set first_voltages {mid 0.1 timer 1.7 nbias 1.65 gate_top 0.2 gate_bottom 0.5 upper1 1.6 upper2 1.8 upper3 1.5 lower1 1.0}

# The last line (oxide) and the last but two (drain-source, body) see the most
set last_voltages {mid 1.65 timer 3.0 nbias 1.65 gate_top 2.8 gate_bottom 1.0 upper1 1.7 upper2 2.8 upper3 1.7 lower1 3.1}

test bias-largest-first {the largest voltages come from the first device line} -body {
    list [bias_figures [source_stand_in first $first_voltages]] [prototype_figures $first_voltages]
} -result {{0.5000 0.0303 3.1000 3.2000 3.2000} {3.1000 3.2000 3.2000}}

test bias-largest-last {the largest voltages come from the last device lines} -body {
    list [bias_figures [source_stand_in last $last_voltages]] [prototype_figures $last_voltages]
} -result {{0.5000 0.5000 3.1000 3.1000 3.1000} {3.1000 3.1000 3.1000}}

test bias-missing-net {a netlist without a named net voids the run} -body {
    set voltages [dict remove $first_voltages lower1]
    string match "ngspice failed in *: Error: RHS \"v(xdut.lower1)\" invalid" \
        [failure {bias_figures [source_stand_in no_lower1 $voltages]}]
} -result 1

# The op against a power-up, at the corners of the leakiest and the slowest devices
proc powerup {corner} {
    set folder [file join [makeDirectory runs] powerup_[join [dict values $corner] _]]
    set printed [clampsize::run_bench [file join $::cases bias_powerup.spice] $corner {vdd 3.3} \
        $::prototype $folder {nbias_ratio mid_ratio}]
    return [list [dict get $printed nbias_ratio] [dict get $printed mid_ratio]]
}

foreach {name corner} {
    tt {process tt res nom cap nom temp 27}
    ff-hot {process ff res low cap low temp 125}
    ss-cold {process ss res high cap high temp -40}
    fs-hot {process fs res high cap high temp 125}
} {
    test bias-op-powerup-$name "the op's Nbias and mid lie within 1 mV of a power-up's at $name" -body {
        lassign [bias_figures $prototype $corner] nbias mid
        lassign [powerup $corner] settled_nbias settled_mid
        set apart [expr {3.3 * max(abs($nbias - $settled_nbias), abs($mid - $settled_mid))}]
        expr {$apart < 1e-3 ? "within 1 mV" : "op $nbias $mid, power-up $settled_nbias $settled_mid"}
    } -result {within 1 mV}
}

# Standby and ramp on stand-ins
test standby-resistor {the standby bench reads 3.3 uA through 1 MOhm} -body {
    set folder [makeDirectory runs_standby]
    format %.4f [dict get [clampsize::run_bench [file join $benches standby.spice] $typical {vdd 3.3} \
        [file join $cases resistor_load.spice] $folder idd_ua] idd_ua]
} -result 3.3000

test ramp-peak-during {the ramp bench takes the peak during the ramp, where 200 pF draws 6.6 uA} -body {
    set folder [makeDirectory runs_ramp_rc]
    format %.5f [dict get [clampsize::run_bench [file join $benches ramp.spice] $typical {vdd 3.3} \
        [file join $cases rc_load.spice] $folder clamp_peak_ma] clamp_peak_ma]
} -result 0.00693

test ramp-peak-held {the ramp bench takes the peak held after the ramp through 1 MOhm} -body {
    set folder [makeDirectory runs_ramp_r]
    format %.5f [dict get [clampsize::run_bench [file join $benches ramp.spice] $typical {vdd 3.3} \
        [file join $cases resistor_load.spice] $folder clamp_peak_ma] clamp_peak_ma]
} -result 0.00330

test standby-no-netlist {the standby bench on a netlist without the block voids the run} -body {
    set folder [makeDirectory runs_standby_none]
    string match "ngspice failed in *" [failure {clampsize::run_bench [file join $benches standby.spice] $typical {vdd 3.3} \
        [file join $cases .. cross one_resistor.spice] $folder idd_ua}]
} -result 1

cleanupTests
