# The three rows of the cross runs, with on_time left out
kind = "analog"

[[spec]]
name = "standby_current"
figure = "standby.idd_ua"
max = 5
unit = "uA"
at = {temp = [-40, 0, 27, 85, 125]}

[[spec]]
name = "on_time_mismatch"
figure = "step.on_time_us"
min = 1.0
unit = "us"
samples = 30

[[spec]]
name = "timer_with_leak"
figure = "leak.timer_v"
min = 1.1
unit = "V"
