# Predicted figures of the engine, written by bin/clampsize from spec/clamp_1v2.tcl
hbm_current_a {hbm_2kv_peak_vdd {7.5 1.22 1.5 1.30} hbm_4kv_peak_vdd {7.5 2.44 1.5 2.59}}
peak_ss_hot_v {hbm_2kv_peak_vdd 3.4 hbm_4kv_peak_vdd 3.9}
peak_worst {hbm_2kv_peak_vdd {3.4 {ss_hot 1.5}} hbm_4kv_peak_vdd {3.9 {ss_hot 1.5}}}
on_time_tt_us 1.8
standby_tt_ua 0.0005
standby_ff_hot_ua 0.5
bus_ohm 0.13
