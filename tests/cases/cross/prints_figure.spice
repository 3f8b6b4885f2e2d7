cross test deck that prints timer_v

Xdut vdd 0 clamp_1v2
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
let timer_v = v(vdd)
echo "timer_v = $&timer_v"
.endc
.end
