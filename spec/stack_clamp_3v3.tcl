# stack_clamp_3v3: two-stack clamp of 1.8 V devices on a 3.3 V rail, with
# one RC timer. Limits are the specification's; margins and the bus model
# are the engine's own.
# The bus model is a wiring part plus a leaf part counted once for each of
# the two clamp devices in series, with the leaves of one device. It is
# fitted to the port-to-port resistance of the extracted layouts at 104
# and 156 leaves a device (0.385 and 0.295 ohm).
# The clamp's off current may take clamp_standby of the standby target
# when the engine picks the clamp length, and the divider divider_standby.
# nbias may rise by nbias_rise of the lower first stage's threshold on the
# whole rail while the clamp is on.
block stack_clamp_3v3
kit sky130
topology stack
vdd 3.3
hbm {capacitance_pf 100.0 resistance_ohm 1500.0 inductance_uh {7.5 1.5}}
hbm_rows {
    hbm_2kv_peak_vdd {level_kv 2.0 peak_vdd_max 6.0}
}
on_time_min_us 1.0
standby_max_ua 5.0
nbias_ratio {min 0.45 max 0.55}
oxide_max_v 1.98
bus {wiring_ohm 0.1164 leaf_ohm 13.95}
margins {peak_vdd 0.9 on_time 1.3 standby 0.5 clamp_standby 0.2 divider_standby 0.8 nbias_rise 0.6}
