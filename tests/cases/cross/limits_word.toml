# The three rows of the cross runs, with a word for the standby limit
kind = "analog"

[[spec]]
name = "standby_current"
figure = "standby.idd_ua"
max = "five"
unit = "uA"

[[spec]]
name = "on_time"
figure = "step.on_time_us"
min = 1.0
unit = "us"

[[spec]]
name = "timer_with_leak"
figure = "leak.timer_v"
min = 1.1
unit = "V"
