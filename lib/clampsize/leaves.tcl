# Devices drawn in each leaf cell of layout/leaf

namespace eval clampsize {
    # Sizes are in um, as the kit's models take them. A leaf's device list
    # must match what Magic extracts from the .mag, because the netlist and
    # the tiled layout are both built from these counts. The role names the
    # entry of the specification's devices that the leaf draws.
    # The single topology has one set of leaves for each oxide. A set maps
    # each leaf to the cell that draws it and puts a prefix on the names of
    # its device tables. The thick set draws its own cells with the
    # thick-oxide marker, but for the timer resistor: a poly resistor has no
    # gate oxide, so it keeps block 1's res_segment and its table. The
    # stage entry starts the last stage's sizing: the clamp gate is to reach
    # gate_v in 2 ns from the pull-up's drive at vgs and vds.
    variable leaf_sets {
        thin {
            tables ""
            stage {gate_v 2.0 vgs 2.0 vds 1.0}
            cells {clamp_finger clamp_finger res_segment res_segment cap_unit cap_unit
                inv_unit inv_unit restorer restorer}
            leaves {
                clamp_finger {
                    clamp {role clamp model sky130_fd_pr__nfet_01v8 w 20.0 l 0.15 fingers 2}
                }
                res_segment {
                    resistor {role timer model sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 6.5}
                }
                cap_unit {
                    capacitor {role capacitor model sky130_fd_pr__nfet_01v8 w 10.0 l 10.0 fingers 1}
                }
                inv_unit {
                    pfet {role inverter.pfet model sky130_fd_pr__pfet_01v8_lvt w 5.0 l 1.0 fingers 2}
                    nfet {role inverter.nfet model sky130_fd_pr__nfet_01v8_lvt w 5.0 l 0.35 fingers 1}
                }
                restorer {
                    restorer {role restorer model sky130_fd_pr__pfet_01v8_lvt w 1.0 l 0.35 fingers 1}
                }
            }
        }
        thick {
            tables hv_
            stage {gate_v 4.0 vgs 5.0 vds 1.0}
            cells {clamp_finger hv_clamp_finger res_segment res_segment cap_unit hv_cap_unit
                inv_unit hv_inv_unit restorer hv_restorer}
            leaves {
                clamp_finger {
                    clamp {role clamp model sky130_fd_pr__nfet_g5v0d10v5 w 20.0 l 0.5 fingers 2}
                }
                res_segment {
                    resistor {role timer model sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 6.5}
                }
                cap_unit {
                    capacitor {role capacitor model sky130_fd_pr__nfet_g5v0d10v5 w 20.0 l 10.0 fingers 1}
                }
                inv_unit {
                    pfet {role inverter.pfet model sky130_fd_pr__pfet_g5v0d10v5 w 5.0 l 0.5 fingers 2}
                    nfet {role inverter.nfet model sky130_fd_pr__nfet_g5v0d10v5 w 5.0 l 0.5 fingers 1}
                }
                restorer {
                    restorer {role restorer model sky130_fd_pr__pfet_g5v0d10v5 w 1.0 l 1.0 fingers 1}
                }
            }
        }
    }

    # Leaves of the set in use, thin until use_devices picks another
    variable leaf_set thin
    variable leaves [dict get $leaf_sets thin leaves]

    # Leaves of stack_clamp_3v3. The engine picks the clamp finger's length
    # from lengths by the off current, but the stack_finger cell draws
    # drawn_l only, so its layout holds for that length alone. The tap
    # column and the n+ ring pieces of the clamp wells draw no device.
    # Upper inverters have their pfets in the VDD well and their nfets in a
    # p-well on nbias over a deep n-well, lower ones their pfets in a well
    # on mid and their nfets on VSS. The first upper stage is weak, because
    # its shoot-through goes into nbias; the lower first stage has the
    # stronger pfet, so that nbias may rise further before it switches.
    # The timer capacitor is pcap_unit, a pfet in its own well on timer
    # with its gate on nbias. The timer resistor, the divider and the tie
    # are block 1's res_segment leaves and the nbias capacitor its cap_unit.
    variable stack_leaves {
        stack_finger {
            clamp {model sky130_fd_pr__pfet_01v8 w 20.0 lengths {0.15 0.18 0.25 0.5} drawn_l 0.25 fingers 2}
        }
        upper_first {
            pfet {model sky130_fd_pr__pfet_01v8 w 1.0 l 1.0 fingers 1}
            nfet {model sky130_fd_pr__nfet_01v8 w 1.0 l 1.0 fingers 1}
        }
        upper_inv {
            pfet {model sky130_fd_pr__pfet_01v8 w 5.0 l 0.25 fingers 1}
            nfet {model sky130_fd_pr__nfet_01v8 w 5.0 l 0.25 fingers 1}
        }
        lower_first {
            pfet {model sky130_fd_pr__pfet_01v8 w 5.0 l 0.25 fingers 2}
            nfet {model sky130_fd_pr__nfet_01v8 w 5.0 l 0.25 fingers 1}
        }
        lower_inv {
            pfet {model sky130_fd_pr__pfet_01v8 w 5.0 l 0.25 fingers 1}
            nfet {model sky130_fd_pr__nfet_01v8 w 5.0 l 0.25 fingers 2}
        }
        pcap_unit {
            capacitor {model sky130_fd_pr__pfet_01v8 w 10.0 l 10.0 fingers 1}
        }
    }

    # Devices of the block being sized, from its specification
    variable devices {}

    # The set of leaves whose clamp is the specification's clamp. A leaf
    # draws one model at one length, so the specification must name that
    # model for every leaf's role and no least length above it.
    proc use_devices {chosen} {
        variable leaf_sets
        variable devices
        if {![dict exists $chosen clamp model]} {
            error "devices: no role clamp"
        }
        set model [dict get $chosen clamp model]
        set found ""
        set drawn {}
        dict for {name entry} $leaf_sets {
            set clamp [dict get $entry leaves clamp_finger clamp model]
            lappend drawn $clamp
            if {$clamp eq $model} {
                set found $name
                break
            }
        }
        if {$found eq ""} {
            error "devices.clamp.model: $model has no leaf cell; clamp_finger draws [join $drawn { or }]"
        }
        dict for {name parts} [dict get $leaf_sets $found leaves] {
            set cell [dict get $leaf_sets $found cells $name]
            dict for {part device} $parts {
                set role [split [dict get $device role] .]
                if {![dict exists $chosen {*}$role]} {
                    error "devices: no role [dict get $device role] for leaf cell $cell"
                }
                set choice [dict get $chosen {*}$role]
                if {[dict get $choice model] ne [dict get $device model]} {
                    error "devices.[dict get $device role].model: [dict get $choice model] has no leaf cell; $cell draws [dict get $device model]"
                }
                if {[dict get $device l] < [dict get $choice least_l] - 1e-6} {
                    error "devices.[dict get $device role].least_l: $cell draws [dict get $device l] um, under [dict get $choice least_l] um"
                }
            }
        }
        use_leaf_set $found
        set devices $chosen
    }

    # Leaves and device tables of one set
    proc use_leaf_set {name} {
        variable leaf_sets
        variable leaf_set
        variable leaves
        if {![dict exists $leaf_sets $name]} {
            error "no leaf set '$name'; the sets are [join [dict keys $leaf_sets] {, }]"
        }
        set leaf_set $name
        set leaves [dict get $leaf_sets $name leaves]
        use_table_prefix [dict get $leaf_sets $name tables]
    }

    # A setting of the set in use
    proc leaf_setting {key} {
        variable leaf_sets
        variable leaf_set
        return [dict get $leaf_sets $leaf_set $key]
    }

    # Cell that draws a leaf of the set in use
    proc leaf_cell {name} {
        variable leaf_sets
        variable leaf_set
        if {[dict exists $leaf_sets $leaf_set cells $name]} {
            return [dict get $leaf_sets $leaf_set cells $name]
        }
        return $name
    }

    proc leaf {name part} {
        variable leaves
        variable stack_leaves
        variable devices
        if {[dict exists $leaves $name $part]} {
            set device [dict get $leaves $name $part]
            set role [split [dict get $device role] .]
            if {[dict exists $devices {*}$role model]} {
                dict set device model [dict get $devices {*}$role model]
            }
            return $device
        }
        if {[dict exists $stack_leaves $name $part]} {
            return [dict get $stack_leaves $name $part]
        }
        error "no leaf cell $name with a device $part"
    }

    # Width one leaf adds to a device
    proc leaf_width {name part} {
        set device [leaf $name $part]
        return [expr {[dict get $device w] * [dict get $device fingers]}]
    }
}
