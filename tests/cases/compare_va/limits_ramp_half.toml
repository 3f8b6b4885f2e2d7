# The limits of clamp_1v2 with the ramp row at 0.5 mA
kind = "analog"
kit = "sky130"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.2
temp = -40

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.2
temp = 125

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
res = "low"
cap = "low"

# Binding rows
[[spec]]
name = "standby_current"
figure = "standby.idd_ua"
max = 5
unit = "uA"
about = "supply current in steady state at 1.2 V, -40 to 125 C"
at = {temp = [-40, 0, 27, 85, 125]}

[[spec]]
name = "hbm_2kv_peak_vdd"
figure = "hbm.vdd_peak_v"
max = 4.0
unit = "V"
about = "peak VDD under a 2 kV HBM pulse (100 pF, 1.5 kOhm)"
at = {hbm_kv = 2}

[[spec]]
name = "on_time"
figure = "step.on_time_us"
min = 1.0
unit = "us"
about = "clamp on-time after a 10 ns supply step"

[[spec]]
name = "on_time_mismatch"
figure = "step.on_time_us"
min = 1.0
unit = "us"
about = "clamp on-time over 30 mismatch samples"
samples = 30
corners = ["tt"]
reason = "mismatch runs at the typical corner; the six extreme corners hold the process spread"

[[spec]]
name = "ramp_clamp_current"
figure = "ramp.clamp_peak_ma"
max = 0.5
unit = "mA"
about = "peak clamp current during a 100 us power-up ramp"

[[spec]]
name = "timer_with_leak"
figure = "leak.timer_v"
min = 1.1
unit = "V"
about = "timer node with 1 uA added across the timer capacitor, at least VDD - 0.1 V"

[[spec]]
name = "area"
figure = "clamp_1v2.area_um2"
max = 30000
unit = "um2"
about = "cell area, at most 0.03 mm2"

# Stretch rows
[[spec]]
name = "standby_current_typical"
figure = "standby.idd_ua"
max = 1
unit = "uA"
about = "supply current in steady state at tt, 27 C"
corners = ["tt"]
reason = "the stretch row names tt at 27 C only"
stretch = true

[[spec]]
name = "hbm_4kv_peak_vdd"
figure = "hbm.vdd_peak_v"
max = 4.5
unit = "V"
about = "peak VDD under a 4 kV HBM pulse"
at = {hbm_kv = 4}
stretch = true

[[spec]]
name = "trip_mismatch"
figure = "trip.threshold_v"
max = 0.03
unit = "V"
about = "sigma of the timer inverter switching threshold over 30 mismatch samples"
samples = 30
statistic = "sigma"
corners = ["tt"]
reason = "mismatch runs at the typical corner"
stretch = true
