cross test deck that prints timer_v as nan

Xdut vdd 0 clamp_1v2
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
echo "timer_v = nan"
.endc
.end
