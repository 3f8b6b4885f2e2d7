# clamp_1v2: 1.2 V clamp with a level restorer. Limits are the
# specification's; margins and the bus model are the engine's own.
# The HBM network runs with each of its inductances, the slow and the fast
# end of the rise times that the test standard allows, and each HBM row
# is named as in the limits.
# The discharge path in series with the clamp is wiring_ohm plus leaf_ohm
# over the number of clamp_finger leaves, fitted to the port-to-port
# resistance of extracted layouts with 80 and 130 leaves.
# Each device role names its kit device and the least length the engine
# may give it. These are the lengths that block 1's leaf cells draw.
block clamp_1v2
kit sky130
topology single
vdd 1.2
hbm {capacitance_pf 100.0 resistance_ohm 1500.0 inductance_uh {7.5 1.5}}
hbm_rows {
    hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 4.0}
    hbm_4kv_peak_vdd {level_kv 4.0 peak_vdd_max 4.5}
}
on_time_min_us 1.0
leak_ua 1.0
timer_min 1.1
standby_max_ua 5.0
area_max_um2 30000.0
devices {
    clamp     {model sky130_fd_pr__nfet_01v8 least_l 0.15}
    inverter  {
        nfet {model sky130_fd_pr__nfet_01v8_lvt least_l 0.35}
        pfet {model sky130_fd_pr__pfet_01v8_lvt least_l 1.0}
    }
    restorer  {model sky130_fd_pr__pfet_01v8_lvt least_l 0.35}
    capacitor {model sky130_fd_pr__nfet_01v8 least_l 10.0}
    timer     {model sky130_fd_pr__res_xhigh_po_0p35 least_l 6.5}
}
bus {wiring_ohm 0.0752 leaf_ohm 4.195}
margins {peak_vdd 0.9 on_time 1.3 standby 0.5 restorer_v 0.1 restorer_current 2.0 leak 2.0}
