# clamp_3v3: block 1's clamp on the kit's thick-oxide devices, on a 3.3 V
# rail. Limits are the specification's.
# The thick-oxide devices take no length under 0.5 um. The timer's least
# length is the kit's least for res_xhigh_po_0p35.
# The discharge path in series with the clamp is wiring_ohm plus leaf_ohm
# over the number of clamp_finger leaves, fitted to the port-to-port
# resistance of extracted layouts with 80 and 130 leaves. The margins are
# block 1's.
block clamp_3v3
kit sky130
topology single
vdd 3.3
hbm {capacitance_pf 100.0 resistance_ohm 1500.0 inductance_uh {7.5 1.5}}
hbm_rows {
    hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 6.0}
    hbm_4kv_peak_vdd {level_kv 4.0 peak_vdd_max 7.0}
}
on_time_min_us 1.0
leak_ua 1.0
timer_min 3.2
standby_max_ua 5.0
area_max_um2 30000.0
devices {
    clamp     {model sky130_fd_pr__nfet_g5v0d10v5 least_l 0.5}
    inverter  {
        nfet {model sky130_fd_pr__nfet_g5v0d10v5 least_l 0.5}
        pfet {model sky130_fd_pr__pfet_g5v0d10v5 least_l 0.5}
    }
    restorer  {model sky130_fd_pr__pfet_g5v0d10v5 least_l 0.5}
    capacitor {model sky130_fd_pr__nfet_g5v0d10v5 least_l 0.5}
    timer     {model sky130_fd_pr__res_xhigh_po_0p35 least_l 0.5}
}
bus {wiring_ohm 0.0851 leaf_ohm 3.838}
margins {peak_vdd 0.9 on_time 1.3 standby 0.5 restorer_v 0.1 restorer_current 2.0 leak 2.0}
