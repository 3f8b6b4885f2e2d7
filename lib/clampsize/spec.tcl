# Block specifications: reading and checking

namespace eval clampsize {
    # Kits this engine has device tables for
    variable kits {sky130}

    # Topologies and the keys of each: single is clamp_1v2's clamp with a
    # level restorer, stack the two-stack clamp of stack_clamp_3v3
    variable topologies {single stack}

    # Key, kind and bounds of every specification entry
    variable spec_keys {
        block                    name    {}
        kit                      kit     {}
        topology                 topology {}
        vdd                      number  {> 0 < 5}
        hbm.capacitance_pf       number  {> 0}
        hbm.resistance_ohm       number  {> 0}
        hbm.inductance_uh        numbers {>= 0 < 100}
        hbm_rows                 rows    {}
        on_time_min_us           number  {> 0 < 100}
        leak_ua                  number  {>= 0 < 1000}
        timer_min                number  {> 0 < 5}
        standby_max_ua           number  {> 0}
        area_max_um2             number  {> 0}
        devices                  devices {}
        bus.wiring_ohm           number  {>= 0 < 10}
        bus.leaf_ohm             number  {>= 0 < 1000}
        margins.peak_vdd         number  {> 0 <= 1}
        margins.on_time          number  {>= 1 < 10}
        margins.standby          number  {> 0 <= 1}
        margins.restorer_v       number  {>= 0 < 1}
        margins.restorer_current number  {>= 1 < 100}
        margins.leak             number  {>= 1 < 100}
    }

    variable stack_spec_keys {
        block                    name    {}
        kit                      kit     {}
        topology                 topology {}
        vdd                      number  {> 0 < 5}
        hbm.capacitance_pf       number  {> 0}
        hbm.resistance_ohm       number  {> 0}
        hbm.inductance_uh        numbers {>= 0 < 100}
        hbm_rows                 rows    {}
        on_time_min_us           number  {> 0 < 100}
        standby_max_ua           number  {> 0}
        nbias_ratio.min          number  {> 0 < 1}
        nbias_ratio.max          number  {> 0 < 1}
        oxide_max_v              number  {> 0 < 5}
        bus.wiring_ohm           number  {>= 0 < 10}
        bus.leaf_ohm             number  {>= 0 < 1000}
        margins.peak_vdd         number  {> 0 <= 1}
        margins.on_time          number  {>= 1 < 10}
        margins.standby          number  {> 0 <= 1}
        margins.clamp_standby    number  {> 0 <= 1}
        margins.divider_standby  number  {> 0 <= 1}
        margins.nbias_rise       number  {> 0 <= 1}
    }

    # Keys and bounds of each HBM row, one a level with its peak limit
    variable hbm_row_keys {
        level_kv                 number  {> 0 <= 8}
        peak_vdd_max             number  {> 0 < 20}
    }

    # Roles of the single topology's devices, each with the kit device it
    # uses and the least length the engine may give it
    variable device_roles {clamp inverter.nfet inverter.pfet restorer capacitor timer}
    variable device_keys {model least_l}

    # Kit files that declare the devices and their least lengths, under
    # PDK_ROOT, read once a process
    variable kit_model_files {
        sky130A/libs.tech/combined/continuous/models_fet.spice
        sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
    }
    variable kit_device_file sky130A/libs.tech/magic/sky130A.tcl
    variable kit_subcircuits {}
    variable kit_generators {}

    proc spec_fail {message} {
        return -code error -errorcode {CLAMPSIZE SPEC} "spec: $message"
    }

    proc spec_value {spec path} {
        set keys [split $path .]
        set group $spec
        set where ""
        foreach key $keys {
            if {[catch {dict size $group}]} {
                spec_fail "$where: expected a dict, got '$group'"
            }
            if {![dict exists $group $key]} {
                spec_fail "missing key $path"
            }
            set group [dict get $group $key]
            set where [join [lrange $keys 0 [lsearch $keys $key]] .]
        }
        return $group
    }

    # Keys the schema does not know are refused, so a misspelt margin
    # cannot pass unnoticed.
    proc spec_unknown {spec prefix known} {
        if {[catch {dict size $spec}]} {
            spec_fail "[string trimright $prefix .]: expected a dict, got '$spec'"
        }
        dict for {key value} $spec {
            set path $prefix$key
            if {[lsearch -glob $known "$path.*"] >= 0} {
                spec_unknown $value $path. $known
            } elseif {$path ni $known} {
                spec_fail "$path: unknown key"
            }
        }
    }

    proc spec_number {path value range} {
        if {![string is double -strict $value] || ![plain_number [string trim $value]]} {
            spec_fail "$path: expected a number, got '$value'"
        }
        set value [expr {double($value)}]
        foreach {relation bound} $range {
            if {![expr "\$value $relation \$bound"]} {
                spec_fail "$path: $value is out of range (it must be $relation $bound)"
            }
        }
        return $value
    }

    # HBM rows: a name each, as the limits name the row, with a level and
    # the peak VDD allowed at it. Levels must differ.
    proc spec_hbm_rows {path rows vdd} {
        variable hbm_row_keys
        if {[catch {dict size $rows} count] || [llength $rows] % 2} {
            spec_fail "$path: expected a dict of rows, got '$rows'"
        }
        if {$count == 0} {
            spec_fail "$path: no HBM row"
        }
        set checked {}
        set levels {}
        dict for {name row} $rows {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                spec_fail "$path: '$name' is not a row name"
            }
            if {[catch {dict size $row}] || [llength $row] % 2} {
                spec_fail "$path.$name: expected a dict, got '$row'"
            }
            foreach key [dict keys $row] {
                if {$key ni [lmap {known kind range} $hbm_row_keys {set known}]} {
                    spec_fail "$path.$name.$key: unknown key"
                }
            }
            foreach {key kind range} $hbm_row_keys {
                if {![dict exists $row $key]} {
                    spec_fail "missing key $path.$name.$key"
                }
                dict set checked $name $key [spec_number $path.$name.$key [dict get $row $key] $range]
            }
            set level [dict get $checked $name level_kv]
            if {$level in $levels} {
                spec_fail "$path.$name.level_kv: a second row at $level kV"
            }
            lappend levels $level
            if {[dict get $checked $name peak_vdd_max] <= $vdd} {
                spec_fail "$path.$name.peak_vdd_max: [dict get $checked $name peak_vdd_max] V must lie above vdd"
            }
        }
        return $checked
    }

    proc kit_root {} {
        global env
        if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
            spec_fail "PDK_ROOT is not set"
        }
        return $env(PDK_ROOT)
    }

    proc kit_text {path} {
        if {![file readable $path]} {
            spec_fail "cannot read the kit's $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # Subcircuit names of the kit's model files
    proc kit_subcircuits {} {
        variable kit_model_files
        variable kit_subcircuits
        set root [kit_root]
        if {[dict exists $kit_subcircuits $root]} {
            return [dict get $kit_subcircuits $root]
        }
        set names {}
        foreach file $kit_model_files {
            set text [kit_text [file join $root $file]]
            foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
                dict set names $name 1
            }
        }
        dict set kit_subcircuits $root $names
        return $names
    }

    # Least drawn length of a kit device, as the kit's Magic device
    # generator gives it (lmin of its defaults)
    proc kit_least_length {model} {
        variable kit_device_file
        variable kit_generators
        set root [kit_root]
        if {![dict exists $kit_generators $root]} {
            dict set kit_generators $root [kit_text [file join $root $kit_device_file]]
        }
        set text [dict get $kit_generators $root]
        set start [string first "proc sky130::${model}_defaults " $text]
        if {$start < 0} {
            return ""
        }
        set end [string first "\nproc " $text [expr {$start + 1}]]
        set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
        if {![regexp {\mlmin\s+([0-9.]+)} $body -> least]} {
            return ""
        }
        return $least
    }

    # Devices of the single topology: every role once, each a kit
    # subcircuit at no less than the kit's least length
    proc spec_devices {path devices} {
        variable device_roles
        variable device_keys
        if {[catch {dict size $devices}] || [llength $devices] % 2} {
            spec_fail "$path: expected a dict, got '$devices'"
        }
        set groups [lsort -unique [lmap role $device_roles {lindex [split $role .] 0}]]
        dict for {name value} $devices {
            if {$name ni $groups} {
                spec_fail "$path.$name: unknown role; the roles are [join $device_roles {, }]"
            }
            if {$name in $device_roles} continue
            if {[catch {dict size $value}] || [llength $value] % 2} {
                spec_fail "$path.$name: expected a dict, got '$value'"
            }
            foreach part [dict keys $value] {
                if {"$name.$part" ni $device_roles} {
                    spec_fail "$path.$name.$part: unknown role; the roles are [join $device_roles {, }]"
                }
            }
        }

        set subcircuits [kit_subcircuits]
        set checked {}
        foreach role $device_roles {
            set where $path.$role
            if {![dict exists $devices {*}[split $role .]]} {
                spec_fail "missing key $where"
            }
            set device [dict get $devices {*}[split $role .]]
            if {[catch {dict size $device}] || [llength $device] % 2} {
                spec_fail "$where: expected a dict, got '$device'"
            }
            foreach key [dict keys $device] {
                if {$key ni $device_keys} {
                    spec_fail "$where.$key: unknown key"
                }
            }
            foreach key $device_keys {
                if {![dict exists $device $key]} {
                    spec_fail "missing key $where.$key"
                }
            }
            set model [dict get $device model]
            if {![dict exists $subcircuits $model]} {
                spec_fail "$where.model: the kit has no device '$model'"
            }
            set length [spec_number $where.least_l [dict get $device least_l] {> 0 < 100}]
            set least [kit_least_length $model]
            if {$least eq ""} {
                spec_fail "$where.model: the kit gives no least length for '$model'"
            }
            # Lengths sit on the 5 nm grid; the tolerance only absorbs the binary form
            if {$length < $least - 1e-6} {
                spec_fail "$where.least_l: $length um lies under $least um, the kit's least length of $model"
            }
            dict set checked {*}[split $role .] [dict create model $model least_l $length]
        }
        return $checked
    }

    # The topology decides which keys the rest of the file must have
    proc spec_topology {spec} {
        variable topologies
        if {[catch {dict size $spec}] || [llength $spec] % 2} {
            spec_fail "expected a dict, got '$spec'"
        }
        set topology [spec_value $spec topology]
        if {$topology ni $topologies} {
            spec_fail "topology: '$topology' is not a topology; the engine knows [join $topologies {, }]"
        }
        return $topology
    }

    proc check_spec {spec} {
        variable spec_keys
        variable stack_spec_keys
        variable kits
        set topology [spec_topology $spec]
        set keys [expr {$topology eq "stack" ? $stack_spec_keys : $spec_keys}]
        set known {}
        foreach {path kind range} $keys {
            lappend known $path
        }
        spec_unknown $spec "" $known

        set checked {}
        foreach {path kind range} $keys {
            set value [spec_value $spec $path]
            switch -- $kind {
                topology {}
                name {
                    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                        spec_fail "$path: '$value' is not a cell name"
                    }
                }
                kit {
                    if {$value ni $kits} {
                        spec_fail "$path: no kit '$value' on this machine; the engine knows [join $kits {, }]"
                    }
                }
                number {
                    set value [spec_number $path $value $range]
                }
                numbers {
                    if {[catch {llength $value} count] || $count == 0} {
                        spec_fail "$path: expected a list of numbers, got '$value'"
                    }
                    set numbers {}
                    set index 0
                    foreach item $value {
                        incr index
                        lappend numbers [spec_number "$path item $index" $item $range]
                    }
                    set value $numbers
                }
                devices {
                    set value [spec_devices $path $value]
                }
                rows {
                    set value [spec_hbm_rows $path $value [spec_number vdd [spec_value $spec vdd] {}]]
                }
            }
            dict set checked {*}[split $path .] $value
        }

        # Relations between keys
        if {$topology eq "stack"} {
            return [check_stack_relations $checked]
        }
        if {[dict get $checked timer_min] >= [dict get $checked vdd]} {
            spec_fail "timer_min: [dict get $checked timer_min] V must lie below vdd"
        }
        return $checked
    }

    proc check_stack_relations {checked} {
        set vdd [dict get $checked vdd]
        set low [dict get $checked nbias_ratio min]
        set high [dict get $checked nbias_ratio max]
        if {$low >= $high} {
            spec_fail "nbias_ratio: min $low must lie below max $high"
        }
        # With mid tied to nbias every oxide sees nbias or VDD less nbias,
        # so no divider does better than half the supply
        set least [expr {$vdd * max(0.5, $low, 1.0 - $high)}]
        if {[dict get $checked oxide_max_v] < $least} {
            spec_fail "oxide_max_v: [dict get $checked oxide_max_v] V lies below the [format %.3f $least] V that an Nbias within its ratio leaves at best"
        }
        set shares [expr {[dict get $checked margins clamp_standby] + [dict get $checked margins divider_standby]}]
        if {$shares > 1.0} {
            spec_fail "margins: clamp_standby and divider_standby take [format %.3g $shares] of the standby target together, more than all of it"
        }
        return $checked
    }

    proc read_spec {path} {
        if {[catch {read_dict_file $path} spec]} {
            spec_fail [string map {"sizing: " ""} $spec]
        }
        return [check_spec $spec]
    }
}
