cross test deck that prints a figure of another name

Xdut vdd 0 clamp_1v2
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
let other_v = v(vdd)
echo "other_v = $&other_v"
.endc
.end
