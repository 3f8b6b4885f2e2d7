# Predicted figures of the engine, written by bin/clampsize from spec/clamp_3v3.tcl
hbm_current_a {hbm_2kv_peak_vdd {7.5 1.2205312646338597 1.5 1.2974755833652505} hbm_4kv_peak_vdd {7.5 2.4410625292677195 1.5 2.594951166730501}}
peak_ss_hot_v {hbm_2kv_peak_vdd 4.60178 hbm_4kv_peak_vdd 6.27377}
peak_worst {hbm_2kv_peak_vdd {4.60178 {ss_hot 1.5}} hbm_4kv_peak_vdd {6.27377 {ss_hot 1.5}}}
on_time_tt_us 1.8717426783781779
standby_tt_ua 0.002615371751
standby_ff_hot_ua 1.0215443300000002
bus_ohm 0.12254705882352941
